"""Production trim search: code steps either side of the major carries give the radix error."""

import math
import os
from pathlib import Path

from adc10 import codes, convert

CARRIES = (codes.THRESHOLD, -codes.THRESHOLD)    # nominal first-digit transitions, V
NEAREST = 0.010                                   # V from a carry to the closest input
PER_SIDE = 8                                      # inputs each side of each carry
GAIN_RANGE = (1.98, 2.02)


def inputs(per_side=PER_SIDE, carries=CARRIES):
    """(carry, side, vin) for every forced input.

    The inputs on each side step by a whole code and one part in per_side of a code, so their
    places within a code spread evenly, and the second carry's inputs sit half a part from the
    first one's. The mean step over both carries then resolves about 1/(2 per_side) of a code.
    """
    found = []
    for index, carry in enumerate(carries):
        for side in (-1, 1):
            for k in range(per_side):
                distance = NEAREST + (k * (1 + 1 / per_side) + index / (2 * per_side)) * codes.LSB
                found.append((carry, side, carry + side * distance))
    return found


def check_codes(forced, measured):
    if len(measured) != len(forced):
        raise ValueError(f"need {len(forced)} codes, got {len(measured)}")
    for (_, _, vin), code in zip(forced, measured):
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 2**codes.BITS:
            raise ValueError(f"the code at {vin:.6f} V is {code!r}, not a code")


def carry_step(forced, measured):
    """Mean code error above each carry less that below it, averaged over the carries (LSB)."""
    check_codes(forced, measured)
    steps = []
    for carry in sorted({carry for carry, _, _ in forced}):
        sides = {}
        for side in (-1, 1):
            errors = [codes.error_lsb(code, vin) for (c, s, vin), code in zip(forced, measured)
                      if c == carry and s == side]
            if not errors:
                raise ValueError(f"no input {'above' if side > 0 else 'below'} the carry at {carry} V")
            sides[side] = sum(errors) / len(errors)
        steps.append(sides[1] - sides[-1])
    return sum(steps) / len(steps)


def ideal_step(forced, gain):
    """The carry step that the converter's arithmetic gives at this interstage gain."""
    return carry_step(forced, [codes.code(codes.digits(vin, gain)) for _, _, vin in forced])


def radix(forced, measured, resolution=1e-5):
    """The interstage gain whose carry step matches the measured one.

    The step moves in whole parts of a code, so a band of gains gives the same step; the middle
    of the band nearest the measured step is taken.
    """
    target = carry_step(forced, measured)
    low, high = GAIN_RANGE
    count = round((high - low) / resolution)
    gains = [low + k * resolution for k in range(count + 1)]
    distances = [abs(ideal_step(forced, gain) - target) for gain in gains]
    best = min(distances)
    if best > 0.5:
        raise ValueError(f"a carry step of {target:.3f} LSB lies outside the gains {low} to {high}")
    band = [gain for gain, distance in zip(gains, distances) if distance == best]
    return (band[0] + band[-1]) / 2


def choose(gain, code, ratios):
    """The code whose capacitor ratio brings the gain nearest 2.

    ratios holds C1/C2 at every code; the gain moves with the ratio, so the gain at another code
    is the measured one plus the change of ratio.
    """
    if len(ratios) != 2**5 or not all(isinstance(r, float) and math.isfinite(r) for r in ratios):
        raise ValueError("need C1/C2 at each of the 32 trim codes")
    if not 0 <= code < len(ratios):
        raise ValueError(f"trim code {code} is outside 0 to 31")
    return min(range(len(ratios)), key=lambda other: abs(gain + ratios[other] - ratios[code] - 2))


def nominal_ratios(step=0.0005, middle=16):
    """C1/C2 with the nominal 0.05% steps, equal at code 16."""
    return [1 + (code - middle) * step for code in range(2**5)]


# TESTER ON TRANSISTORS
# Each run converts one side of one carry, FRAMES inputs in consecutive frames, at trim code 16.
FRAMES = 4


def groups(forced, frames=FRAMES):
    """The forced inputs in runs of at most `frames`, each run on one side of one carry."""
    runs = []
    for carry in sorted({carry for carry, _, _ in forced}):
        for side in (-1, 1):
            chosen = [vin for c, s, vin in forced if c == carry and s == side]
            runs += [chosen[k:k + frames] for k in range(0, len(chosen), frames)]
    return runs


def convert_on_transistors(root, folder, forced, trim, high):
    runs = groups(forced)
    jobs = [convert.start(root, folder / f"run{index}", inputs, "cosim", trim, high)
            for index, inputs in enumerate(runs, start=1)]
    returned = [job.wait() for job in jobs]
    found = {}
    for index, (inputs, status) in enumerate(zip(runs, returned), start=1):
        log = folder / f"run{index}" / "run.log"
        if status:
            raise SystemExit(f"trim: ngspice exited with {status}; see {log}")
        text = log.read_text(errors="replace")
        for number, vin in enumerate(inputs, start=1):
            levels = [convert.value(text, f"frame{number}_bit{bit}") for bit in range(codes.BITS)]
            found[vin] = codes.from_bits(levels, high)
    return [found[vin] for _, _, vin in forced]


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    high = float(os.environ["SIGNOFF_VDD"])
    middle = 16
    forced = inputs()
    measured = convert_on_transistors(root, folder, forced, middle, high)
    for (carry, side, vin), code in zip(forced, measured):
        print(f"# carry {carry:+.3f} V, vin {vin:.6f} V, code {code}, error {codes.error_lsb(code, vin):+.3f} LSB")
    gain = radix(forced, measured)
    print(f"carry_step_lsb = {carry_step(forced, measured):.4f}")
    print(f"radix_gain = {gain:.6f}")
    print(f"trim_code = {choose(gain, middle, nominal_ratios())}")


if __name__ == "__main__":
    main()
