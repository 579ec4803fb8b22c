"""Glitches on the clock generator's lines over reset and a whole frame, from the clkgen_frame bench."""

import os
from pathlib import Path

import numpy as np

LINES = ("c1", "c1b", "c2", "c2b", "p1a", "p1ab", "p2a", "p2ab", "p1d", "p1db", "ptd", "ptdb",
         "pta", "ptab", "pcv", "pcvb", "dacp", "dacpb", "dacn", "dacnb", "dacz", "daczb", "sel", "selb", "strobe")
LOW_RAIL = 0.2        # fraction of the supply
HIGH_RAIL = 0.8
MIN_PULSE = 20e-9     # the shortest legitimate pulse is a strobe of about 60 ns


def read(path):
    """Time and one column a line, in the order of LINES."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no phase table at {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path} is not a table of numbers: {error}")
    names = LINES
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


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    high = float(os.environ.get("SIGNOFF_VDD", "0"))
    if high <= 0:
        raise SystemExit("phases: SIGNOFF_VDD is not set")
    try:
        time, lines = read(folder / "phases.txt")
        counts = {name: glitches(time, lines[name], high) for name in LINES}
    except ValueError as error:
        raise SystemExit(f"phases: {error}")
    for name, count in counts.items():
        if count:
            print(f"# {name} glitches {count} times")
    print(f"glitches = {sum(counts.values())}")


if __name__ == "__main__":
    main()
