"""Glitches on the clock generator's lines and the comparator strobe's place, from the clkgen_phases bench."""

import os
from pathlib import Path

import numpy as np

LINES = ("c1", "c1b", "c2", "c2b", "p1a", "p1ab", "p2a", "p2ab", "p1d", "p1db", "ptd", "ptdb",
         "pta", "ptab", "pcv", "pcvb", "dacp", "dacpb", "dacn", "dacnb", "dacz", "daczb", "sel", "selb", "strobe")
LATCHES = ("evaluate_upper", "evaluate_lower")
LOW_RAIL = 0.2        # fraction of the supply
HIGH_RAIL = 0.8
MIN_PULSE = 20e-9     # the shortest legitimate pulse is a strobe of about 60 ns
STROBES = 10          # D1 in cycle 1, D2 to D10 in the hold phases
HALF = 125e-9


def read(path):
    """Time and one column a line, in the order of LINES then LATCHES."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no phase table at {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path} is not a table of numbers: {error}")
    names = LINES + LATCHES
    if data.shape[1] != 2 * len(names) or data.shape[0] < 100:
        raise ValueError(f"{path} needs {2 * len(names)} columns (time and value of each line) and 100 rows")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds values that are not finite")
    return data[:, 0], {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def glitches(time, wave, high):
    """Excursions that fall back to the rail they left, and full pulses shorter than MIN_PULSE."""
    region = np.where(wave < LOW_RAIL * high, 0, np.where(wave > HIGH_RAIL * high, 2, 1))
    rails = np.flatnonzero(region != 1)
    if not len(rails):
        raise ValueError("the line never reaches a rail")
    count = 0
    last_rail = region[rails[0]]
    last_change = None
    previous = rails[0]
    for index in rails[1:]:
        rail = region[index]
        if rail == last_rail:
            if index != previous + 1:
                count += 1
        else:
            if last_change is not None and time[index] - last_change < MIN_PULSE:
                count += 1
            last_change = time[index]
            last_rail = rail
        previous = index
    return count


def edges(time, wave, level, rising):
    """Interpolated times at which the wave crosses level in one direction."""
    above = wave > level
    index = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def strobe_timing(time, lines, latch, high):
    """Least time from p1d closing and from the end of amplification to the latch evaluating,
    and least time from the latch evaluating to p1d opening, over the hold phases."""
    mid = high / 2
    starts = edges(time, lines[latch], mid, True)
    if len(starts) != STROBES:
        raise ValueError(f"{latch} evaluates {len(starts)} times in the frame, not {STROBES}")
    p1d_on = edges(time, lines["p1d"], mid, True)
    p1d_off = edges(time, lines["p1d"], mid, False)
    p2a_off = edges(time, lines["p2a"], mid, False)
    after_hold, after_amplify, lead = [], [], []
    for start in starts:
        closing = p1d_on[(p1d_on < start) & (p1d_on > start - HALF)]
        if not len(closing):
            continue
        ending = p2a_off[(p2a_off < start) & (p2a_off > start - HALF)]
        opening = p1d_off[p1d_off > start]
        if not len(ending) or not len(opening):
            raise ValueError(f"the hold phase around {start * 1e9:.1f} ns has no amplification before it or no end")
        after_hold.append(start - closing[-1])
        after_amplify.append(start - ending[-1])
        lead.append(opening[0] - start)
    if len(after_hold) != STROBES - 1:
        raise ValueError(f"{latch} evaluates in {len(after_hold)} hold phases, not {STROBES - 1}")
    return min(after_hold), min(after_amplify), min(lead)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    high = float(os.environ.get("SIGNOFF_VDD", "0"))
    if high <= 0:
        raise SystemExit("phases: SIGNOFF_VDD is not set")
    try:
        time, lines = read(folder / "phases.txt")
        counts = {name: glitches(time, lines[name], high) for name in LINES}
        timing = [strobe_timing(time, lines, latch, high) for latch in LATCHES]
    except ValueError as error:
        raise SystemExit(f"phases: {error}")
    for name, count in counts.items():
        if count:
            print(f"# {name} glitches {count} times")
    print(f"glitches = {sum(counts.values())}")
    print(f"strobe_after_hold_ns = {min(t[0] for t in timing) * 1e9:.3f}")
    print(f"strobe_after_amplify_ns = {min(t[1] for t in timing) * 1e9:.3f}")
    print(f"strobe_lead_ns = {min(t[2] for t in timing) * 1e9:.3f}")


if __name__ == "__main__":
    main()
