"""Digit arithmetic of the 1.5-bit cyclic converter and code error from a code's centre."""

import math

BITS = 10
VREF = 0.8          # differential reference, V
LSB = 2 * VREF / 2**BITS
MID = 2**(BITS - 1)
THRESHOLD = VREF / 4


def digit(residue, low=-THRESHOLD, high=THRESHOLD):
    if residue > high:
        return 1
    if residue < low:
        return -1
    return 0


def digits(vin, gain=2.0, offsets=(0.0, 0.0)):
    """Ten digits of an input, with an interstage gain and comparator offsets (low, high)."""
    found, residue = [], vin
    for _ in range(BITS):
        d = digit(residue, -THRESHOLD + offsets[0], THRESHOLD + offsets[1])
        found.append(d)
        residue = gain * residue - (gain - 1) * d * VREF
    return found


def weighted_sum(found):
    if len(found) != BITS or any(d not in (-1, 0, 1) for d in found):
        raise ValueError(f"need {BITS} digits of -1, 0 or +1, got {found}")
    return sum(d * 2**(BITS - 1 - k) for k, d in enumerate(found))


def code(found):
    return min(max(math.floor(weighted_sum(found) / 2) + MID, 0), 2**BITS - 1)


def centre(vin):
    """The code an ideal converter centres on at this input."""
    return vin / LSB + MID


def error_lsb(measured, vin):
    return measured - centre(vin)


def logic_level(name, level, high):
    """True for a high level; a level between 20% and 80% of the supply is neither."""
    if not math.isfinite(level) or 0.2 * high < level < 0.8 * high:
        raise ValueError(f"{name} = {level} V is neither low nor high")
    return level > high / 2


def from_bits(levels, high):
    """Code from dout0..dout9 voltages (LSB first); every level must be clearly 0 or 1."""
    if len(levels) != BITS:
        raise ValueError(f"need {BITS} output levels, got {len(levels)}")
    value = 0
    for k, level in enumerate(levels):
        value |= logic_level(f"dout{k}", level, high) << k
    return value
