import re

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def subcircuits(path):
    """Element lines of every .subckt in a SPICE file, continuation lines joined."""
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.lstrip().startswith("*"):
                lines.append(line.strip())
    blocks = {}
    name = None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1]
            blocks[name] = {"pins": words[2:], "elements": []}
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            blocks[name]["elements"].append(line)
    return blocks


def split_element(line):
    """Name, nodes, model and parameters of an X element."""
    words = line.split()
    first_parameter = next((i for i, word in enumerate(words) if "=" in word), len(words))
    parameters = {}
    for word in words[first_parameter:]:
        key, _, value = word.partition("=")
        parameters[key.lower()] = value
    return words[0], words[1:first_parameter - 1], words[first_parameter - 1], parameters


def driver_size(path):
    """Total width and the length of the NMOS driver whose gate is the latch's bitline, in um."""
    blocks = subcircuits(path)
    if "comp_latch" in blocks:
        block, gate, source = blocks["comp_latch"], "bl", "san"
    elif "sense_strip" in blocks:
        block, gate, source = blocks["sense_strip"], "bl0", "san0"
    else:
        raise NetlistError(f"{path}: neither comp_latch nor sense_strip")
    width = 0.0
    lengths = set()
    for line in block["elements"]:
        name, nodes, model, parameters = split_element(line)
        if "lv_nmos" not in model or len(nodes) != 4:
            continue
        drain, gate_node, source_node, _ = nodes
        if gate_node == gate and source in (drain, source_node) and gate not in (drain, source_node):
            multiplier = spice_number(parameters.get("m", "1"))
            width += spice_number(parameters["w"]) * multiplier * 1e6
            lengths.add(round(spice_number(parameters["l"]) * 1e6, 6))
    if width == 0 or len(lengths) != 1:
        raise NetlistError(f"{path}: no single-length driver on {gate} (lengths {sorted(lengths)})")
    return width, lengths.pop()


def storage_devices(path, row=4):
    """The cell_column elements on one storage node, renamed for a deck: storage node, word line
    at vss and the access device's bitline on vbl."""
    blocks = subcircuits(path)
    if "cell_column" not in blocks:
        raise NetlistError(f"{path}: no cell_column")
    renames = {f"s{row}": "storage", f"wl{row}": "vss", "bl": "vbl", "blb": "vbl"}
    devices = []
    for line in blocks["cell_column"]["elements"]:
        name, nodes, model, parameters = split_element(line)
        if f"s{row}" not in nodes:
            continue
        if any(node not in renames and node != "vss" for node in nodes):
            raise NetlistError(f"{path}: {name} reaches {nodes}, beyond the cell")
        renamed = [renames.get(node, node) for node in nodes]
        settings = " ".join(f"{key}={value}" for key, value in parameters.items())
        devices.append(f"xstorage_{name.lower()} {' '.join(renamed)} {model} {settings}")
    if not devices:
        raise NetlistError(f"{path}: nothing on storage node s{row}")
    return devices


def shifted_latch(path, driver="XMN1", partner="XMN2"):
    """comp_latch copied as shifted_latch, whose last pin is the gate of one driver, taken off its
    bitline so that a source in series can shift the driver's threshold."""
    blocks = subcircuits(path)
    if "comp_latch" not in blocks:
        raise NetlistError(f"{path}: no comp_latch")
    block = blocks["comp_latch"]
    pins = block["pins"]
    if "driver_gate" in pins:
        raise NetlistError(f"{path}: comp_latch already has a pin driver_gate")
    gates = {}
    lines = []
    for line in block["elements"]:
        name, nodes, model, parameters = split_element(line)
        if "driver_gate" in nodes:
            raise NetlistError(f"{path}: comp_latch already has a node driver_gate")
        if name.upper() in (driver, partner):
            if "lv_nmos" not in model or len(nodes) != 4:
                raise NetlistError(f"{path}: {name} of comp_latch is not a four-pin NMOS ({model})")
            gates.setdefault(name.upper(), []).append(nodes[1])
        if name.upper() == driver:
            words = line.split()
            words[2] = "driver_gate"
            line = " ".join(words)
        lines.append(line)
    for name in (driver, partner):
        if len(gates.get(name, [])) != 1:
            raise NetlistError(f"{path}: {len(gates.get(name, []))} lines named {name} in comp_latch, not exactly one")
    if gates[driver][0] not in pins or gates[partner][0] not in pins or gates[driver][0] == gates[partner][0]:
        raise NetlistError(f"{path}: {driver} and {partner} of comp_latch are not a pair with gates on the pins "
                           f"({gates[driver][0]}, {gates[partner][0]})")
    return [f".subckt shifted_latch {' '.join(pins)} driver_gate"] + lines + [".ends shifted_latch"]


def kit_parameter(path, name):
    with open(path) as handle:
        for line in handle:
            match = re.match(rf"\s*\.param\s+{name}\s*=\s*(\S+)", line, re.IGNORECASE)
            if match:
                return spice_number(match.group(1))
    raise NetlistError(f"{path}: no {name}")
