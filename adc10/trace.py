"""Residue trace: conversions with the residue saved, and the error of each cycle's transfer by term."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from adc10 import blocks, codes, convert, oplog

SAVED = ("v(xanalog.outp)", "v(xanalog.outn)", "v(xanalog.strobe)")
HOLD_READ = 1e-9            # before the clock edge that ends the hold phase
AMPLIFY_READ = 1e-9         # before the clock edge that ends the amplification phase
PARALLEL = 4


def deck(root, header, netlist, vin, trim, high, wrapper, period=convert.PERIOD):
    """The converter's own deck for one input, with the residue and strobe written out after the run.

    A period other than the converter's stretches the clock and the frame to test for settling.
    """
    saved = convert.PERIOD, convert.FRAME, convert.RELEASE, convert.FIRST_EDGE
    scale = period / convert.PERIOD
    try:
        convert.PERIOD, convert.FRAME = period, 16 * period
        convert.RELEASE, convert.FIRST_EDGE = saved[2] * scale, saved[3] * scale
        text = convert.deck(root, header, netlist, (vin,), "cosim", trim, high, wrapper)
    finally:
        convert.PERIOD, convert.FRAME, convert.RELEASE, convert.FIRST_EDGE = saved
    anchor = ".control\nrun\n"
    if anchor not in text:
        raise SystemExit("trace: the converter deck has no .control block to extend")
    names = " ".join(SAVED)
    return text.replace(anchor, f".save {names}\n{anchor}wrdata residue.txt {names}\n")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no residue waveform at {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(SAVED) or len(data) < 100:
        raise ValueError(f"{path} holds {data.shape[1]} columns and {len(data)} rows, not the saved residue")
    return data[:, 0], data[:, 1] - data[:, 3], data[:, 5]


def cycles(time, residue, strobe, vin, found, high, period=convert.PERIOD):
    """Per cycle k = 1..10: the digit, the residue held when D(k) was decided and the one amplified before it.

    Cycle 1 decides on vin itself. In cycles 2 to 10 the held residue is read 1 ns before the edge
    that ends the hold, and the amplified one 1 ns before the clock falls, both in the same cycle.
    """
    first = convert.FIRST_EDGE * period / convert.PERIOD
    rises = np.flatnonzero((strobe[:-1] < high / 2) & (strobe[1:] >= high / 2) & (time[1:] > first))
    if len(rises) < codes.BITS:
        raise ValueError(f"the strobe rose {len(rises)} times in the frame, not {codes.BITS}")
    rows = []
    for k in range(1, codes.BITS + 1):
        start = first + (k - 1) * period
        if k == 1:
            held = amplified = vin
        else:
            held = float(np.interp(start + period - HOLD_READ, time, residue))
            amplified = float(np.interp(start + period / 2 - AMPLIFY_READ, time, residue))
        rows.append({"cycle": k, "digit": found[k - 1], "held": held, "amplified": amplified})
    return rows


def transitions(rows):
    """(held before, digit applied, amplified, held after) for cycles 3 to 10.

    Cycle 2 is left out because its amplification starts from the sampled input, not a held residue.
    """
    return [(rows[k - 1]["held"], rows[k - 1]["digit"], rows[k]["amplified"], rows[k]["held"])
            for k in range(2, codes.BITS)]


def fit(steps):
    """Least-squares terms of the two transfers and of the whole cycle.

    amplification: amplified = gain * held - D * step + offset
    hold:          held after = gain * amplified + D * per_digit + offset
    whole cycle:   held after = radix * held - D * step + offset
    """
    steps = np.asarray(steps, dtype=float)
    if len(steps) < 6:
        raise ValueError(f"need at least 6 transitions to fit, got {len(steps)}")
    before, digit, amplified, after = steps.T
    ones = np.ones(len(steps))

    def solve(columns, target):
        matrix = np.column_stack(columns)
        solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
        return solution, float(np.std(target - matrix @ solution))

    amplify, amplify_rms = solve([before, -digit, ones], amplified)
    hold, hold_rms = solve([amplified, digit, ones], after)
    cycle, cycle_rms = solve([before, -digit, ones], after)
    return {
        "amplify_gain": amplify[0], "amplify_step": amplify[1], "amplify_offset": amplify[2],
        "amplify_rms": amplify_rms,
        "hold_gain": hold[0], "hold_per_digit": hold[1], "hold_offset": hold[2], "hold_rms": hold_rms,
        "radix": cycle[0], "cycle_step": cycle[1], "cycle_offset": cycle[2], "cycle_rms": cycle_rms,
    }


def input_referred(rows, terms, ratio):
    """Each term's share of the code error in LSB.

    With r(k) = 2 r(k-1) - D(k) Vref + e(k), the digits weigh vin + sum e(k) / 2^k, so a
    transfer error e(k) moves the code by e(k) / 2^k / LSB. ratio is C1/C2 at the trim code, so
    the radix the capacitors alone give is 1 + ratio. The hold terms apply from cycle 2 on. The
    first amplification starts from the sampled input and lies outside the fit, so its whole error
    is the first sample's.
    """
    shares = {"capacitor ratio": 0.0, "amplification": 0.0, "hold, in proportion": 0.0,
              "hold, per digit": 0.0, "offsets": 0.0, "first sample": 0.0, "unexplained": 0.0}
    for k in range(2, codes.BITS + 1):
        before, digit = rows[k - 2]["held"], rows[k - 2]["digit"]
        amplified, after = rows[k - 1]["amplified"], rows[k - 1]["held"]
        weight = 1 / 2**(k - 1) / codes.LSB
        parts = {
            "hold, in proportion": (terms["hold_gain"] - 1) * amplified,
            "hold, per digit": terms["hold_per_digit"] * digit,
            "offsets": terms["hold_offset"],
        }
        parts["unexplained"] = after - amplified - sum(parts.values())
        amplify_error = amplified - (2 * before - digit * codes.VREF)
        if k == 2:
            parts["first sample"] = amplify_error
        else:
            ratio_part = (ratio - 1) * (before - digit * codes.VREF)
            gain_part = ((terms["amplify_gain"] - 1 - ratio) * before
                         - (terms["amplify_step"] - ratio * codes.VREF) * digit)
            parts["capacitor ratio"] = ratio_part
            parts["amplification"] = gain_part
            parts["offsets"] += terms["amplify_offset"]
            parts["unexplained"] += amplify_error - ratio_part - gain_part - terms["amplify_offset"]
        for name, value in parts.items():
            shares[name] += weight * value
    return shares


def report(folder, vin, high, ratio, period=convert.PERIOD):
    log = folder / "run.log"
    oplog.check(log)
    text = log.read_text(errors="replace")
    found = convert.frame_digits(text, 1, high)
    levels = [convert.value(text, f"frame1_bit{bit}") for bit in range(codes.BITS)]
    measured = codes.from_bits(levels, high)
    rows = cycles(*read(folder / "residue.txt"), vin, found, high, period)
    return measured, found, rows


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: python3 -m adc10.trace (inputs in TRACE_VIN, optional TRACE_PERIOD_NS)")
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    high = float(os.environ["SIGNOFF_VDD"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        inputs = [float(word) for word in os.environ.get("TRACE_VIN", "").split()]
        period = float(os.environ.get("TRACE_PERIOD_NS", convert.PERIOD * 1e9)) * 1e-9
    except ValueError:
        raise SystemExit("trace: TRACE_VIN must list voltages and TRACE_PERIOD_NS be a number")
    if not inputs:
        raise SystemExit("trace: TRACE_VIN lists no input")
    trim = convert.trim_code(root)

    runs = []
    for vin in inputs:
        run = folder / f"vin_{vin:+.4f}"
        run.mkdir(parents=True, exist_ok=True)
        wrapper = convert.cosim_wrapper(root, run)
        (run / "convert.sp").write_text(deck(root, header, netlist, vin, trim, high, wrapper, period))
        runs.append((vin, run))

    # ngspice runs, at most PARALLEL at a time, then the capacitor ratio at this corner
    for start in range(0, len(runs), PARALLEL):
        jobs = []
        for vin, run in runs[start:start + PARALLEL]:
            with open(run / "run.log", "w") as handle:
                jobs.append(subprocess.Popen(["ngspice", "-b", "convert.sp"], cwd=run, stdout=handle,
                                             stderr=subprocess.STDOUT))
        for (vin, run), job in zip(runs[start:start + PARALLEL], jobs):
            if job.wait():
                raise SystemExit(f"trace: ngspice exited with an error; see {run / 'run.log'}")
    ratio = blocks.measure(folder / "model", Path(header), Path(netlist), root, [trim], trim=trim, noise=False,
                           parallel=1)["ratios"][trim]
    print(f"trim_code = {trim}")
    print(f"capacitor_ratio = {ratio:.6f}")
    print(f"period_ns = {period * 1e9:g}")

    steps, traced = [], []
    for vin, run in runs:
        try:
            measured, found, rows = report(run, vin, high, ratio, period)
        except ValueError as error:
            raise SystemExit(f"trace: {run.name}: {error}")
        steps += transitions(rows)
        traced.append((vin, measured, found, rows))
        print(f"# vin {vin:+.4f} V code {measured} digits {' '.join(f'{d:+d}' for d in found)}")
        for row in rows:
            print(f"#   cycle {row['cycle']:2d} D {row['digit']:+d} held {row['held']:+.5f} "
                  f"amplified {row['amplified']:+.5f}")

    try:
        terms = fit(steps)
    except ValueError as error:
        raise SystemExit(f"trace: {error}")
    for name, value in terms.items():
        print(f"{name} = {value:.6g}")
    for vin, measured, _, rows in traced:
        shares = input_referred(rows, terms, ratio)
        error = codes.error_lsb(measured, vin)
        print(f"# vin {vin:+.4f} V: code {measured}, error {error:+.2f} LSB, shares in LSB: "
              + ", ".join(f"{name} {value:+.2f}" for name, value in shares.items()))


if __name__ == "__main__":
    main(sys.argv)
