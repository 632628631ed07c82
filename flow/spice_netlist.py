"""Routed sequencer as a SPICE subcircuit of kit standard cells, for the power bench.

The flow's final Verilog gives the cells and their nets, clock tree and hold buffers included, and its
SPEF gives each net's routed capacitance, which goes on the net as one lumped cparasitic to vss.
"""
import argparse
import os
import re
import sys

# Macro-side pin names of the sequencer's buses, in the order of spice/sequencer_io.spice
BUS_NAMES = {"address": "addr", "data_in": "din", "write_data": "wd"}
PORTS = (
    ["clk", "reset_n", "enable", "write"]
    + [f"address[{bit}]" for bit in range(5, -1, -1)]
    + [f"data_in[{bit}]" for bit in range(3, -1, -1)]
    + ["uncompensated"]
    + [f"wl[{bit}]" for bit in range(15, -1, -1)]
    + [f"{bus}[{bit}]" for bus in ("eq", "iso", "oc", "fx", "dwl_bl", "dwl_blb", "bias", "sense", "sep", "csel")
       for bit in range(3, -1, -1)]
    + ["write_enable"]
    + [f"write_data[{bit}]" for bit in range(3, -1, -1)]
    + ["strobe", "ready"]
)

INSTANCE = re.compile(r"^\s*(sg13g2_\w+)\s+(\\\S+|\w+)\s*\((.*?)\);", re.S | re.M)
PIN = re.compile(r"\.(\w+)\s*\(\s*(\\\S+\s|[^()\s]+)\s*\)")
ASSIGN = re.compile(r"^\s*assign\s+(\\\S+\s|[^=\s]+)\s*=\s*(\\\S+\s|[^;\s]+)\s*;", re.M)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.I | re.M)
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "Z", "GCLK", "L_HI", "L_LO"}


def verilog_name(text):
    """Net name as the Verilog and the SPEF spell it, without the escape."""
    text = text.strip()
    return text[1:] if text.startswith("\\") else text


def spice_name(net):
    """Port nets take the macro's pin names, the rest a name that SPICE reads as one token."""
    match = re.fullmatch(r"(\w+)\[(\d+)\]", net)
    if match and net in PORTS:
        return f"{BUS_NAMES.get(match.group(1), match.group(1))}{match.group(2)}"
    return re.sub(r"[^A-Za-z0-9_]", "_", net)


def cell_pins(cell_library):
    """Pin order of every kit cell's subcircuit."""
    with open(cell_library) as library:
        return {name: pins.split() for name, pins in SUBCKT.findall(library.read())}


def read_verilog(path):
    with open(path) as netlist:
        text = netlist.read()
    instances = []
    for cell, name, body in INSTANCE.findall(text):
        pins = {pin: verilog_name(net) for pin, net in PIN.findall(body)}
        instances.append((cell, verilog_name(name), pins))
    if not instances:
        raise ValueError(f"{path}: no kit cell instances")
    aliases = [(verilog_name(left), verilog_name(right)) for left, right in ASSIGN.findall(text)]
    return instances, aliases


def read_spef(path):
    """Total routed capacitance of each net in farads."""
    with open(path) as spef:
        text = spef.read()
    units = re.search(r"^\*C_UNIT\s+(\S+)\s+(\w+)", text, re.M)
    if not units:
        raise ValueError(f"{path}: no *C_UNIT")
    scale = float(units.group(1)) * {"PF": 1e-12, "FF": 1e-15, "NF": 1e-9}[units.group(2).upper()]
    name_map = dict(re.findall(r"^\*(\d+)\s+(\S+)\s*$", text.split("*PORTS")[0].split("*D_NET")[0], re.M))
    caps = {}
    for key, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        net = name_map.get(key[1:], key) if key.startswith("*") else key
        caps[verilog_name(net.replace("\\", ""))] = float(value) * scale
    if not caps:
        raise ValueError(f"{path}: no *D_NET")
    return caps


def write_subckt(instances, aliases, caps, pin_orders, out, output_wire=0.0):
    # ASSIGNED NETS
    # An assign ties two nets into one, so both names take the driven side's name.
    alias = {}
    for left, right in aliases:
        while right in alias:
            right = alias[right]
        alias[left] = right
    # A port that is only an alias keeps its own name and is tied to the net through 0 V.
    ties = [(left, right) for left, right in alias.items() if left in PORTS]

    def net_of(net):
        return alias.get(net, net) if net not in PORTS else net

    out.write(f".subckt sequencer_cells {' '.join(spice_name(port) for port in PORTS)} vdd vss\n")
    out.write("\n* CELLS\n")
    used = set()
    for cell, name, pins in instances:
        order = pin_orders.get(cell)
        if order is None:
            raise ValueError(f"{cell}: not in the kit's cell netlist")
        nodes = []
        for pin in order:
            if pin == "VDD":
                nodes.append("vdd")
            elif pin == "VSS":
                nodes.append("vss")
            elif pin in pins:
                net = net_of(pins[pin])
                used.add(net)
                nodes.append(spice_name(net))
            elif pin in OUTPUT_PINS:
                # the clock tree's dummy loads leave their outputs open
                nodes.append(f"open_{spice_name(name)}_{pin}")
            else:
                raise ValueError(f"{name}: pin {pin} of {cell} is not connected")
        out.write(f"x{spice_name(name)} {' '.join(nodes)} {cell}\n")

    out.write("\n* PORT ALIASES\n")
    for index, (port, net) in enumerate(ties):
        out.write(f"valias{index} {spice_name(port)} {spice_name(net_of(net))} 0\n")

    out.write("\n* ROUTED WIRES\n")
    for net in sorted(used):
        if net in caps and caps[net] > 0:
            out.write(f"xwire_{spice_name(net)} {spice_name(net)} vss cparasitic C={caps[net] * 1e15:.3f}f\n")

    if output_wire > 0:
        out.write("\n* WIRES TO THE MACRO'S INPUT BUFFERS\n")
        for port in PORTS[PORTS.index("wl[15]"):]:
            out.write(f"xwire_out_{spice_name(port)} {spice_name(port)} vss cparasitic C={output_wire * 1e15:.3f}f\n")
    out.write(".ends sequencer_cells\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="the flow's final netlist (6_final.v)")
    parser.add_argument("spef", help="the flow's extracted parasitics (6_final.spef)")
    parser.add_argument("cells", help="the kit's standard-cell SPICE netlist")
    parser.add_argument("output")
    parser.add_argument("--output-wire", type=float, default=0.0,
                        help="estimated wire from each output port to the macro, in farads")
    args = parser.parse_args(argv)

    try:
        instances, aliases = read_verilog(args.verilog)
        caps = read_spef(args.spef)
        pin_orders = cell_pins(args.cells)
        with open(args.output, "w") as out:
            out.write("* routed sequencer in kit standard cells, generated by flow/spice_netlist.py from the flow's\n")
            out.write("* final netlist and its SPEF\n")
            write_subckt(instances, aliases, caps, pin_orders, out, args.output_wire)
    except (OSError, ValueError, KeyError) as error:
        if os.path.exists(args.output):
            os.remove(args.output)
        sys.exit(f"flow/spice_netlist.py: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
