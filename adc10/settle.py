"""Settling time of the residue after a step, from a waveform written by the mdac_settle bench."""

import os
import sys
from pathlib import Path

import numpy as np

BAND = 0.78e-3        # half an LSB, V
MIN_STEP = 1.4        # V; the benches step 1.5 to 1.6 V, so less means the force let go early
FINAL_WINDOW = 10e-9
EDGE_GUARD = 1e-9     # the opening switch disturbs the residue before the phase line crosses mid-rail


def read(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"settle: no waveform at {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SystemExit(f"settle: {path} is not a table of numbers: {error}")
    if data.shape[0] < 10 or data.shape[1] < 4:
        raise SystemExit(f"settle: {path} needs columns time, residue, time, phase and at least 10 rows")
    return data[:, 0], data[:, 1], data[:, 3]


def crossing(time_before, time_after, value_before, value_after, level):
    """Time at which a straight line between two points passes the level."""
    return time_before + (value_before - level) / (value_before - value_after) * (time_after - time_before)


def settling(time, residue, phase, high):
    """(start, settle time) of the amplification window that the phase line marks."""
    on = phase > high / 2
    rises = np.flatnonzero(~on[:-1] & on[1:])
    if not len(rises):
        raise ValueError("the phase line never rises")
    start_index = rises[-1] + 1
    start = crossing(time[start_index - 1], time[start_index], phase[start_index - 1], phase[start_index], high / 2)
    falls = np.flatnonzero(on[start_index:-1] & ~on[start_index + 1:])
    if not len(falls):
        raise ValueError("the phase line never falls after its last rise")
    end_index = start_index + falls[0]
    end = time[end_index] - EDGE_GUARD
    window = (time >= end - FINAL_WINDOW) & (time <= end)
    final = residue[window].mean()
    inside = (time >= start) & (time <= end)
    span = time[inside]
    wave = residue[inside]
    if abs(final - wave[0]) < MIN_STEP:
        raise ValueError(f"the residue moved only {abs(final - wave[0]):.3f} V, so no step was applied")
    error = np.abs(wave - final)
    outside = np.flatnonzero(error > BAND)
    index = outside[-1]
    if index + 1 < len(span):
        last = crossing(span[index], span[index + 1], error[index], error[index + 1], BAND)
    else:
        last = span[-1]
    return start, last - start


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    high = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    time, residue, phase = read(folder / "settle.txt")
    try:
        start, settle = settling(time, residue, phase, high)
    except ValueError as error:
        raise SystemExit(f"settle: {error}")
    print(f"settle_ns = {settle * 1e9:.3f}")


if __name__ == "__main__":
    main()
