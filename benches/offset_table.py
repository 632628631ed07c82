#!/usr/bin/env python3

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim", "rhigh", "rppd", "rsil"}
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# DEVICE GROUPS
# Each group names the devices, by cell and instance, that keep their mismatch.
GROUPS = {
    "drivers": {"comp_latch": r"XMN[12]"},
    "iso switches": {"comp_latch": r"XMI[12]"},
    "oc switches": {"comp_latch": r"XMO[12]"},
    "equalizer": {"bitline_eq": r"XME\d+"},
    "restore pair": {"comp_latch": r"XMP[12]"},
    "header and footer": {"comp_latch": r"XM[HF]"},
    "cells and dummy cells": {"cell_column": r"X(MA|CS|MD|CD)\d+"},
}


def slug(name):
    return name.replace(" ", "_")


def device_model(line):
    tokens = line.split()
    for token in tokens[1:]:
        if "=" in token:
            break
        if token in KIT_DEVICES:
            return token
    return None


def without_mismatch(text, keep=None):
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped[:1].upper() == "X" and device_model(stripped):
            name = stripped.split()[0]
            if not (keep and re.fullmatch(keep, name)):
                line = line + " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def write_group(group, cells, source_folder, folder):
    netlists = folder / "netlists"
    netlists.mkdir(parents=True, exist_ok=True)
    keep = GROUPS[group]
    for cell in cells:
        source = source_folder / f"{cell}.spice"
        if not source.exists():
            continue
        text = source.read_text()
        (netlists / f"{cell}.spice").write_text(without_mismatch(text, keep.get(cell)))


def write_config(group, folder, stdcells):
    config = (ROOT / "signoff" / "kappa.toml").read_text()
    netlists = (folder / "netlists").relative_to(ROOT)
    config = config.replace('schematic = "build/xschem/{cell}.spice"', f'schematic = "{netlists}/{{cell}}.spice"')
    config = config.replace(STDCELLS, str(stdcells.relative_to(ROOT)))
    deck = (folder.parent / "offset_compensated.sp").relative_to(ROOT)
    config = config.replace('deck = "benches/offset.sp"', f'deck = "{deck}"')

    # A group with little mismatch can print an offset below 0.1 mV, which the unit check would reject.
    config = config.replace(f'deck = "{deck}"\n', f'deck = "{deck}"\nas_printed = ["compensated_mv", "compensated_stored_mv"]\n')
    path = folder / "kappa.toml"
    path.write_text(config)
    return path


def figures(log):
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        match = re.match(r"^(compensated_mv|compensated_stored_mv|compensated_runs)\s*=\s*(\S+)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def collect(runs, corner):
    logs = sorted((runs / "spec" / "offset").glob(f"{corner}_sample_*/run.log"))
    samples = [figures(log) for log in logs]
    return [sample for sample in samples if "compensated_mv" in sample and "compensated_stored_mv" in sample]


def sigma(values):
    mean = sum(values)/len(values)
    return math.sqrt(sum((value - mean)**2 for value in values)/(len(values) - 1))


def main():
    parser = argparse.ArgumentParser(description="offset sigma of the latch with mismatch on one device group at a time")
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--groups", help="comma-separated subset of the groups")
    parser.add_argument("--out", default="build/offset_table")
    parser.add_argument("--netlists", default="build/xschem", help="folder of the schematic netlists to copy")
    parser.add_argument("--keep", action="store_true", help="reuse a group's runs where all samples are there")
    arguments = parser.parse_args()

    out = ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)
    groups = list(GROUPS) if not arguments.groups else [name.strip() for name in arguments.groups.split(",")]
    source_folder = ROOT / arguments.netlists
    cells = [path.stem for path in source_folder.glob("*.spice")]

    # SHARED INPUTS
    # Standard cells and the remaining schematic cells run without mismatch in every group.
    stdcells = out / "sg13g2_stdcell.spice"
    library = Path(os.path.expandvars(STDCELLS))
    stdcells.write_text(without_mismatch(library.read_text()))
    deck = (ROOT / "benches" / "offset.sp").read_text()
    deck, count = re.subn(r"^let modes = 2$", "let modes = 1", deck, flags=re.M)
    if count != 1:
        sys.exit("offset_table: offset.sp has no 'let modes = 2' line")
    (out / "offset_compensated.sp").write_text(deck)

    # GROUP NETLISTS
    # All copies are written before the first run, so a rebuild during the runs cannot mix circuits.
    configs = {}
    for group in groups:
        if group not in GROUPS:
            sys.exit(f"offset_table: unknown group {group}")
        folder = out / slug(group)
        write_group(group, cells, source_folder, folder)
        configs[group] = write_config(group, folder, stdcells)

    # GROUP RUNS
    rows = []
    for group in groups:
        folder = out / slug(group)
        config = configs[group]
        runs = folder / "runs"
        samples = collect(runs, arguments.corner) if arguments.keep else []
        if len(samples) != arguments.samples:
            command = ["signoff", "sim", "-j", str(arguments.jobs), str(config.relative_to(ROOT)), "offset",
                       "--corner", arguments.corner, "--samples", str(arguments.samples),
                       "--out", str(runs.relative_to(ROOT))]
            print(" ".join(command), flush=True)
            subprocess.run(command, cwd=ROOT)
            samples = collect(runs, arguments.corner)

        # The uncompensated row has no figure here, so signoff's exit code says nothing; the count does.
        if len(samples) != arguments.samples:
            sys.exit(f"offset_table: group {group} gave {len(samples)} of {arguments.samples} samples")
        offset = sigma([sample["compensated_mv"] for sample in samples])
        stored = sigma([sample["compensated_stored_mv"] for sample in samples])
        transients = sum(sample.get("compensated_runs", 0) for sample in samples)/len(samples)
        rows.append((group, offset, stored, transients))

    # TABLE
    lines = [f"| group ({arguments.corner}, compensated, {arguments.samples} samples) | offset sigma (mV) "
             "| stored pair difference sigma (mV) | transients a sample |",
             "|---|---|---|---|"]
    for group, offset, stored, transients in rows:
        lines.append(f"| {group} | {offset:.2f} | {stored:.2f} | {transients:.1f} |")
    total = math.sqrt(sum(row[1]**2 for row in rows))
    lines.append(f"| root sum of squares | {total:.2f} | | |")
    table = "\n".join(lines) + "\n"
    (out / "table.md").write_text(table)
    print(table)


if __name__ == "__main__":
    main()
