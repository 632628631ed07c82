#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

MAX_PNG_BYTES = 100_000
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ENERGY_ITEM = re.compile(r"^(\w+)_(vdd|vpp)_pj$")

# ACCESS BENCH NODES
WORD_LINES = {"zero": "xgroup.wl2", "one": "xgroup.wl4"}
BITLINES = ["bl0", "blb0", "vbl"]
LATCH_NODES = ["xgroup.xstrip.san0", "xgroup.xstrip.sap0"]
OUTPUT_NODES = ["strobe", "data_out0"]
SUPPLIES = ["vdd", "vpp"]


class PlotError(Exception):
    pass


# PARSING
def printed_figures(log, names):
    """Figures that ngspice printed as 'name = value' in a run.log."""
    if not log.is_file():
        raise PlotError(f"{log}: no such file")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = PRINTED.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise PlotError(f"{log}: {name} is '{text}', not a number") from None
        if not math.isfinite(value):
            raise PlotError(f"{log}: {name} is {text}")
        if name in found and found[name] != value:
            raise PlotError(f"{log}: {name} is printed twice with different values")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{log}: {', '.join(missing)} not printed")
    return found


def energy_items(log):
    """Every '<block>_<supply>_pj' item that the power bench printed, as {block: {supply: pJ}}."""
    if not log.is_file():
        raise PlotError(f"{log}: no such file")
    names = []
    for line in log.read_text(errors="replace").splitlines():
        match = PRINTED.match(line)
        if match and ENERGY_ITEM.match(match.group(1)) and match.group(1) not in names:
            names.append(match.group(1))
    if not names:
        raise PlotError(f"{log}: no energy items printed")
    values = printed_figures(log, names + ["total_pj", "total_uw", "unmetered_pj"])

    items = {}
    for name in names:
        block, supply = ENERGY_ITEM.match(name).groups()
        items.setdefault(block, {})[supply] = values[name]
    items["unmetered"] = {"vdd": values["unmetered_pj"]}

    # The unmetered rest closes the sum, so a mismatch means an item was not read.
    itemized = sum(sum(supplies.values()) for supplies in items.values())
    if abs(itemized - values["total_pj"]) > 1e-3 * max(1.0, abs(values["total_pj"])):
        raise PlotError(f"{log}: items add up to {itemized:.4g} pJ, total_pj is {values['total_pj']:.4g} pJ")
    return items, values["total_pj"], values["total_uw"]


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    lines = path.read_text(errors="replace").split("\n")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise PlotError(f"{path}: no 'time' header")
    wanted = ["time"] + [f"v({name})" for name in names]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)}")
    columns = {name: [] for name in header}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise PlotError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise PlotError(f"{path}:{number}: not a number") from None
        for name, value in zip(header, row):
            columns[name].append(value)
    if len(columns["time"]) < 2:
        raise PlotError(f"{path}: fewer than two time points")
    return {name: columns[name] for name in wanted}


# RUN FOLDER
def sample_folders(bench_folder, corner):
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    numbered = {}
    for folder in bench_folder.iterdir() if bench_folder.is_dir() else []:
        match = pattern.match(folder.name)
        if match and folder.is_dir():
            numbered[int(match.group(1))] = folder
    if not numbered:
        raise PlotError(f"{bench_folder}: no {corner}_sample_N folders")
    gaps = sorted(set(range(1, max(numbered) + 1)) - set(numbered))
    if gaps:
        raise PlotError(f"{bench_folder}: samples {gaps} missing")
    return [numbered[number] for number in sorted(numbered)]


def corner_folder(run, bench, corner):
    folder = run / "spec" / bench / corner
    if not (folder / "run.log").is_file():
        raise PlotError(f"{folder}: no run.log (was the {bench} bench run at {corner}?)")
    return folder


def netlist_source(folder):
    """Which cells a run simulated from an extracted layout, from the headers of its cells.spice."""
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise PlotError(f"{cells}: no such file")
    extracted = re.findall(r"^\* (\w+), extracted by (\w+)", cells.read_text(errors="replace"), re.MULTILINE)
    if not extracted:
        return "schematic"
    names = ", ".join(f"{cell} extracted by {tool}" for cell, tool in extracted)
    return f"{names}, other cells schematic"


def sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def relative(path, run):
    return str(path.relative_to(run))


def save(figure, path, run_label, note, bottom=0.04):
    """Footnote naming the run, then the PNG, held under its size limit."""
    figure.text(0.01, 0.01, f"{run_label}, {note}", fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, bottom, 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)
    size = path.stat().st_size
    if size > MAX_PNG_BYTES:
        raise PlotError(f"{path}: {size} bytes, over {MAX_PNG_BYTES}")




# OFFSET HISTOGRAM
def offset_samples(run):
    folders = sample_folders(run / "spec" / "offset", "tt")
    if len(folders) < 2:
        raise PlotError(f"{run / 'spec' / 'offset'}: one sample gives no sigma")
    compensated, uncompensated = [], []
    for folder in folders:
        figures = printed_figures(folder / "run.log", ["compensated_mv", "uncompensated_mv"])
        compensated.append(figures["compensated_mv"])
        uncompensated.append(figures["uncompensated_mv"])
    return folders, compensated, uncompensated


def plot_offset(run, out, run_label):
    folders, compensated, uncompensated = offset_samples(run)
    source = netlist_source(folders[0])
    low = min(compensated + uncompensated)
    high = max(compensated + uncompensated)
    bins = [low + (high - low) * step / 20 for step in range(21)]

    figure, axes = plt.subplots(figsize=(6, 3.6))
    axes.hist(uncompensated, bins=bins, histtype="stepfilled", alpha=0.45, color="tab:red",
              label=f"uncompensated, sigma {sigma(uncompensated):.2f} mV")
    axes.hist(compensated, bins=bins, histtype="stepfilled", alpha=0.6, color="tab:blue",
              label=f"compensated, sigma {sigma(compensated):.2f} mV")
    axes.set_xlabel("input-referred offset (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"Latch offset, {len(folders)} mismatch samples at tt")
    axes.legend(fontsize=8)

    path = out / "offset_histogram.png"
    save(figure, path, run_label, f"offset bench, {source}")
    print(f"{path}: run {run}, {len(folders)} samples, "
          f"{relative(folders[0] / 'run.log', run)} to {relative(folders[-1] / 'run.log', run)}, {source}")


# READ WAVEFORMS
def waveform_deck(deck, nodes, data_file):
    """The access deck with the plotted nodes saved and written out after its transient."""
    lines = deck.splitlines()
    transients = [index for index, line in enumerate(lines) if re.match(r"^\s*tran\b", line, re.IGNORECASE)]
    if len(transients) != 1:
        raise PlotError(f"access deck has {len(transients)} tran lines, expected one")
    index = transients[0]
    vectors = " ".join(f"v({node})" for node in nodes)
    return "\n".join(lines[:index]
                     + [f"save {vectors}", lines[index],
                        "set wr_singlescale", "set wr_vecnames", f"wrdata {data_file} {vectors}"]
                     + lines[index + 1:]) + "\n"


def crossing(time, values, level, rising, start):
    for step in range(1, len(time)):
        if time[step] < start:
            continue
        before, after = values[step - 1], values[step]
        if (before < level <= after) if rising else (before > level >= after):
            return time[step - 1] + (level - before) / (after - before) * (time[step] - time[step - 1])
    raise PlotError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g} V after {start * 1e9:.1f} ns")


def simulate_access(run, scratch):
    folder = corner_folder(run, "access", "tt")
    init = run / "spice" / ".spiceinit"
    if not (folder / "run.sp").is_file():
        raise PlotError(f"{folder}: no run.sp")
    if not init.is_file():
        raise PlotError(f"{init}: no such file")

    copy = scratch / "access"
    shutil.copytree(folder, copy)
    (scratch / "init").mkdir()
    shutil.copy(init, scratch / "init" / ".spiceinit")
    nodes = list(WORD_LINES.values()) + BITLINES + LATCH_NODES + OUTPUT_NODES + SUPPLIES
    data_file = copy / "waveforms.txt"
    (copy / "run.sp").write_text(waveform_deck((folder / "run.sp").read_text(), nodes, data_file))

    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(scratch / "init"))
    with open(copy / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(copy / "run.sp")], cwd=copy, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = (copy / "run.log").read_text(errors="replace").splitlines()[-15:]
        raise PlotError("ngspice failed on the access deck:\n" + "\n".join(tail))
    # ngspice warns of an unknown vector and still exits 0, so its complaints go with any error here.
    try:
        figures = printed_figures(copy / "run.log", ["zero_ns", "one_ns", "wl_to_dout_ns", "zero_read_ns",
                                                     "one_read_ns"])
        data = read_wrdata(data_file, nodes)
    except PlotError as error:
        complaints = [line for line in (copy / "run.log").read_text(errors="replace").splitlines()
                      if re.search(r"error|no such|not found|unknown", line, re.IGNORECASE)]
        raise PlotError("\n".join([f"rerun of {folder / 'run.sp'}: {error}"] + complaints[-10:])) from None
    return folder, figures, data


def plot_read(run, out, run_label):
    with tempfile.TemporaryDirectory(prefix="plots_") as scratch:
        folder, figures, data = simulate_access(run, Path(scratch))
    source = netlist_source(folder)

    # Show the read that sets the access time.
    value = "zero" if figures["zero_ns"] >= figures["one_ns"] else "one"
    word_line = WORD_LINES[value]
    time = data["time"]
    vpp = data["v(vpp)"][0]
    vdd = data["v(vdd)"][0]
    # The deck reads each row once before the counted read, which starts at {value}_read_ns.
    start = crossing(time, data[f"v({word_line})"], vpp / 2, True, figures[f"{value}_read_ns"] * 1e-9)
    end = crossing(time, data["v(data_out0)"], vdd / 2, value == "one", start)
    window = [index for index, moment in enumerate(time) if start - 2e-9 <= moment <= start + 8e-9]

    def trace(axes, node, label):
        axes.plot([time[index] * 1e9 for index in window], [data[f"v({node})"][index] for index in window],
                  label=label, linewidth=1.1)

    figure, panels = plt.subplots(4, 1, figsize=(6.5, 6.5), sharex=True)
    trace(panels[0], word_line, word_line)
    for node, label in zip(BITLINES, ["bl0", "blb0", "vbl"]):
        trace(panels[1], node, label)
    for node, label in zip(LATCH_NODES, ["san0", "sap0"]):
        trace(panels[2], node, label)
    for node in OUTPUT_NODES:
        trace(panels[3], node, node)
    for axes in panels:
        axes.axvline(start * 1e9, color="0.6", linewidth=0.7, linestyle="--")
        axes.axvline(end * 1e9, color="0.6", linewidth=0.7, linestyle="--")
        axes.set_ylabel("V")
        axes.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.0, 0.5))
        axes.grid(linewidth=0.3)
    panels[0].set_title(f"Read of a {value} in column 0 at tt, word line to data_out "
                        f"{figures[f'{value}_ns']:.2f} ns")
    panels[-1].set_xlabel("time (ns)")

    path = out / "read_waveforms.png"
    save(figure, path, run_label, f"access bench rerun from {relative(folder / 'run.sp', run)}, {source}", bottom=0.03)
    print(f"{path}: run {run}, rerun of {relative(folder / 'run.sp', run)} with ngspice, "
          f"read of a {value} ({figures[f'{value}_ns']:.3f} ns), {source}")


# POWER BREAKDOWN
def plot_power(run, out, run_label):
    folder = corner_folder(run, "power", "tt")
    items, total_pj, total_uw = energy_items(folder / "run.log")
    source = netlist_source(folder)
    blocks = sorted(items, key=lambda block: -sum(abs(value) for value in items[block].values()))

    figure, axes = plt.subplots(figsize=(6.5, 4.2))
    rows = range(len(blocks))
    for offset, supply, colour in [(-0.2, "vdd", "tab:blue"), (0.2, "vpp", "tab:orange")]:
        drawn = [row for row in rows if supply in items[blocks[row]]]
        axes.barh([row + offset for row in drawn], [items[blocks[row]][supply] for row in drawn],
                  height=0.4, color=colour, label=supply)
    axes.set_yticks(list(rows), blocks)
    axes.invert_yaxis()
    axes.axvline(0, color="black", linewidth=0.6)
    axes.set_xlabel("energy per access (pJ)")
    axes.set_title(f"Read energy at tt, {total_pj:.2f} pJ per access, {total_uw:.1f} uW at 50 MHz")
    axes.legend(fontsize=8)
    axes.grid(axis="x", linewidth=0.3)

    path = out / "power_breakdown.png"
    save(figure, path, run_label, f"power bench, {source}")
    print(f"{path}: run {run}, {relative(folder / 'run.log', run)}, {len(blocks)} items, {source}")


def main():
    parser = argparse.ArgumentParser(description="Datasheet figures from a signoff run folder.")
    parser.add_argument("run", type=Path, help="run folder, for example build/signoff/kappa")
    parser.add_argument("--out", type=Path, default=Path("doc"), help="folder for the PNG files")
    parser.add_argument("--name", help="the run's name in the footnotes, for example 'CI run at 1a2b3c4'")
    arguments = parser.parse_args()
    run_label = arguments.name or f"run {arguments.run}"

    try:
        if not (arguments.run / "spec").is_dir():
            raise PlotError(f"{arguments.run}: not a signoff run folder (no spec/)")
        arguments.out.mkdir(parents=True, exist_ok=True)
        plot_offset(arguments.run, arguments.out, run_label)
        plot_power(arguments.run, arguments.out, run_label)
        plot_read(arguments.run, arguments.out, run_label)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
