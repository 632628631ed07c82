#!/usr/bin/env python3
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import equations
import netlist
import waveforms

ROOT = os.getcwd()
MODEL = os.path.join(ROOT, "model")
MISMATCH = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"

# READ TIMING (s)
BEFORE_WORD_LINE = 10.2e-9
BEFORE_SENSE = 12.2e-9
FIRST_ACCESS = 404e-9
SECOND_ACCESS = 5424e-9
RESTORED = 19e-9  # after the start of the access

# CHARGE STEPS
STEP_LENGTH = 0.45e-9  # each pwl pulse: 0.4 ns flat and two 50 ps edges
STORAGE_CURRENT = 4e-6
LINE_CURRENT = 10e-6
STEP_BEFORE = 1.95e-9
STEP_AFTER = 2.6e-9

# THRESHOLD SHIFT (V)
THRESHOLD_SHIFT = 5e-3


class BenchError(Exception):
    pass


def write_deck(name, parameters=None, replacements=None):
    with open(os.path.join(MODEL, f"{name}.sp")) as handle:
        title, body = handle.read().split("\n", 1)
    for key, text in (replacements or {}).items():
        body = body.replace(key, text)
    lines = []
    for line in body.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not os.path.isabs(words[1]):
            line = f".include {os.path.join(ROOT, words[1])}"
        lines.append(line)
    header = [title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    header += [f".param {key}={value:.9g}" for key, value in (parameters or {}).items()]
    path = os.path.join(os.environ["SIGNOFF_DIR"], f"model_{name}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(header + lines + [".end", ""]))
    return path


def simulate(name, output, parameters=None, replacements=None):
    run_dir = os.environ["SIGNOFF_DIR"]
    deck = write_deck(name, parameters, replacements)
    data = os.path.join(run_dir, output)
    if os.path.exists(data):
        os.remove(data)
    log = os.path.join(run_dir, f"model_{name}.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=run_dir, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        errors = [line.strip() for line in handle if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors or not os.path.exists(data):
        raise BenchError(f"{name} deck failed (exit {result.returncode}): {'; '.join(errors[:3]) or 'no data'}; see {log}")
    return data


def main():
    figures = {}

    # READ
    # Row 0 of group 0 read as the macro reads it (model/read.sp), with a weak one in column 0 and a
    # weak zero in column 1. The first read gives the transfer fit and the restored levels, the
    # hold model the levels after 5 us, and the read after the hold the transistor figure.
    lines = ["v(bl0)", "v(blb0)", "v(bl1)", "v(blb1)"]
    cells = ["v(xgroup.xcolumn0.s0)", "v(xgroup.xcolumn1.s0)"]
    read = waveforms.read_table(simulate("read", "read.txt"), lines + cells)

    def signal(column, start):
        return waveforms.pair_signal(read, f"v(bl{column})", f"v(blb{column})",
                                     start + BEFORE_WORD_LINE, start + BEFORE_SENSE)

    def relative_level(column, start):
        time = start + BEFORE_WORD_LINE
        return waveforms.value_at(read, cells[column], time) - waveforms.value_at(read, f"v(bl{column})", time)

    k, coupling = equations.transfer_fit(relative_level(0, FIRST_ACCESS), signal(0, FIRST_ACCESS),
                                         relative_level(1, FIRST_ACCESS), signal(1, FIRST_ACCESS))
    one_ref = waveforms.value_at(read, "v(bl0)", SECOND_ACCESS + BEFORE_WORD_LINE)
    zero_ref = waveforms.value_at(read, "v(bl1)", SECOND_ACCESS + BEFORE_WORD_LINE)
    one_transistor = signal(0, SECOND_ACCESS)
    zero_transistor = -signal(1, SECOND_ACCESS)

    # HOLD
    restored = FIRST_ACCESS + RESTORED
    hold = waveforms.read_table(
        simulate("hold", "hold.txt", {
            "one_start": waveforms.value_at(read, cells[0], restored),
            "zero_start": waveforms.value_at(read, cells[1], restored),
            "hold_time": SECOND_ACCESS + BEFORE_WORD_LINE - restored}),
        ["v(xone.s4)", "v(xzero.s4)"])
    held_one = hold["v(xone.s4)"][-1]
    held_zero = hold["v(xzero.s4)"][-1]

    one_model = equations.bitline_signal(k, held_one, one_ref, coupling)
    zero_model = -equations.bitline_signal(k, held_zero, zero_ref, coupling)
    errors = {"one": abs(one_model - one_transistor) / abs(one_transistor),
              "zero": abs(zero_model - zero_transistor) / abs(zero_transistor)}
    figures["signal_error_pct"] = 100 * waveforms.worst(errors)[1]
    figures["min_signal_mv"] = 1e3 * waveforms.worst({"one": one_model, "zero": zero_model}, largest=False)[1]
    figures.update(one_model_mv=1e3 * one_model, zero_model_mv=1e3 * zero_model,
                   one_transistor_mv=1e3 * one_transistor, zero_transistor_mv=1e3 * zero_transistor)

    # CHARGE STEPS
    storage = "\n".join(netlist.storage_devices(os.environ["SIGNOFF_NETLIST"]))
    latch = "\n".join(netlist.shifted_latch(os.environ["SIGNOFF_NETLIST"]))
    charge = waveforms.read_table(
        simulate("charge", "charge.txt",
                 {"i_storage": STORAGE_CURRENT, "i_line": LINE_CURRENT, "threshold_shift": THRESHOLD_SHIFT},
                 {"CELL_DEVICES": storage, "LATCH_COPY": latch}),
        ["v(bl0)", "v(blb0)", "v(bl3)", "v(blb3)", "v(closed_bl)", "v(open_bl)", "v(storage)"])
    c_s = equations.capacitance_from_step(
        STORAGE_CURRENT * STEP_LENGTH, waveforms.change(charge, "v(storage)", STEP_BEFORE, STEP_AFTER))
    c_b = equations.capacitance_from_step(
        LINE_CURRENT * STEP_LENGTH, waveforms.change(charge, "v(closed_bl)", STEP_BEFORE, STEP_AFTER))
    c_b_open = equations.capacitance_from_step(
        LINE_CURRENT * STEP_LENGTH, waveforms.change(charge, "v(open_bl)", STEP_BEFORE, STEP_AFTER))
    c_n = c_b - c_b_open

    # STORED THRESHOLD DIFFERENCE
    # Latches 0 and 3 carry opposite threshold shifts, so an offset common to both cancels. The
    # difference is read where the signal starts, which lies on the rising edge of iso at the latches.
    spread = (waveforms.pair_difference(charge, "v(bl0)", "v(blb0)", BEFORE_WORD_LINE)
              - waveforms.pair_difference(charge, "v(bl3)", "v(blb3)", BEFORE_WORD_LINE))
    stored = equations.stored_fraction(spread, 2 * THRESHOLD_SHIFT)

    # OFFSET
    width, length = netlist.driver_size(os.environ["SIGNOFF_NETLIST"])
    a_vt = netlist.kit_parameter(os.path.join(os.environ["PDK_ROOT"], MISMATCH), "sg13g2_lv_nmos_delvto_mm")
    sigma_vt = equations.pelgrom_sigma(a_vt, width, length)
    offset_comp = equations.compensated_offset(stored, sigma_vt)
    offset_redistribution = equations.redistribution_offset(k, c_n, c_s, sigma_vt)
    offset_uncomp = equations.uncompensated_offset(k, c_b_open, c_n, c_s, sigma_vt)

    # NOISE
    spectrum = waveforms.read_table(simulate("noise", "noise.txt"), ["onoise_spectrum"])
    noise = waveforms.integrated_rms(spectrum, "onoise_spectrum")

    figures.update(
        c_s_ff=1e15 * c_s, c_b_ff=1e15 * c_b, c_n_ff=1e15 * c_n, transfer_ratio=k,
        charge_ratio=equations.charge_ratio(c_s, c_b), coupling_mv=1e3 * coupling,
        ref_level_mv=1e3 * one_ref, held_one_v=held_one, held_zero_v=held_zero,
        stored_fraction=stored, sigma_vt_mv=1e3 * sigma_vt,
        offset_comp_mv=1e3 * offset_comp, offset_redistribution_mv=1e3 * offset_redistribution,
        offset_uncomp_mv=1e3 * offset_uncomp, noise_uv=1e6 * noise,
        fail_log10=equations.log10_tail(min(one_model, zero_model),
                                        equations.combined_sigma(offset_comp, noise)))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("note: noise_uv is an estimate from .noise, because ngspice has no periodic noise analysis")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waveforms.WaveformError, netlist.NetlistError, ValueError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
