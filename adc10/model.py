"""Behavioural model of the converter with its parameters from block runs, and the model bench."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from adc10 import blocks, codes, dnl

# The summing-node parasitic against C2 (amplifier input pair, switches and wiring), from the
# feedback factor of about 0.45 in the amplification phase. It only scales 1/(A beta) and the
# amplifier offset, both far below an LSB, so it is not measured.
PARASITIC_RATIO = 0.22
NOISE_SEED = 1
SINE_POINTS = 4096
SINE_CYCLES = 127
SINE_AMPLITUDE = 0.98 * codes.VREF
RAMP_HITS = 128


@dataclass
class Parameters:
    ratio: float                       # C1/C2 at the trim code held
    transfer: tuple = ((-0.8, 0.8), (-0.8 / 1e9, 0.8 / 1e9))   # vout, amplifier input
    thresholds: tuple = (-codes.THRESHOLD, codes.THRESHOLD)
    sampled_sigma: float = 0.0         # V, across C1 and C2 when they sample
    amplifier_sigma: float = 0.0       # V, at the residue
    bypass: float = 0.0                # share of the feedback charge that passes C2 by


def ideal(ratio=1.0):
    """Ideal thresholds and an amplifier gain of 1e9, so the radix is 1 + ratio to a few ppb."""
    return Parameters(ratio=ratio)


def amplifier_input(parameters, vout):
    """Static amplifier input that holds an output, a quadratic through the measured levels."""
    level, needed = np.asarray(parameters.transfer[0]), np.asarray(parameters.transfer[1])
    coefficients = np.polyfit(level, needed, min(2, len(level) - 1))
    return np.polyval(coefficients, vout)


def residue(parameters, v, d):
    """Output of one amplification: vo + vx(vo)/beta = (1 + C1/C2 - bypass) v - D (C1/C2) Vref.

    C1/C2 is read against C2 with the capacitance that couples the output side straight into the
    summing node. That capacitance held no charge at sampling, so its share comes off the input's gain.
    """
    ratio = parameters.ratio
    beta = 1 / (1 + ratio + PARASITIC_RATIO)
    target = (1 + ratio - parameters.bypass) * v - d * ratio * codes.VREF
    out = target
    for _ in range(4):
        out = target - amplifier_input(parameters, out) / beta
    return out


def radix(parameters):
    """Gain from v to residue about mid-scale, finite amplifier gain included."""
    return (residue(parameters, 0.1, 0) - residue(parameters, -0.1, 0)) / 0.2


def convert(parameters, vin, rng=None):
    """Codes of an array of differential inputs."""
    value = np.atleast_1d(np.asarray(vin, dtype=float))
    low, high = parameters.thresholds
    total = np.zeros(value.shape, dtype=np.int64)
    for cycle in range(codes.BITS):
        if rng is not None and parameters.sampled_sigma:
            value = value + rng.normal(0, parameters.sampled_sigma, value.shape)
        d = np.where(value > high, 1, np.where(value < low, -1, 0))
        total += d * 2**(codes.BITS - 1 - cycle)
        value = residue(parameters, value, d)
        if rng is not None and parameters.amplifier_sigma:
            value = value + rng.normal(0, parameters.amplifier_sigma, value.shape)
    return np.clip(np.floor_divide(total, 2) + codes.MID, 0, 2**codes.BITS - 1)


def code(parameters, vin):
    return int(convert(parameters, [vin])[0])


def ramp_dnl(parameters):
    """Histogram DNL of a slow ramp four codes wider than full scale at each end.

    The points sit half a step off a grid of LSB/RAMP_HITS, so none falls on an ideal code edge
    and an ideal converter gives every code exactly RAMP_HITS hits.
    """
    steps = (2 * codes.MID + 8) * RAMP_HITS
    ramp = (np.arange(steps) + 0.5) * codes.LSB / RAMP_HITS - (codes.MID + 4) * codes.LSB
    return dnl.histogram_dnl(convert(parameters, ramp), codes.BITS)


def sndr(parameters):
    """SNDR of a coherently sampled near full-scale sine, noise drawn with a fixed seed."""
    time = np.arange(SINE_POINTS)
    vin = SINE_AMPLITUDE * np.sin(2 * np.pi * SINE_CYCLES * time / SINE_POINTS + 0.3)
    found = convert(parameters, vin, np.random.default_rng(NOISE_SEED)).astype(float)
    spectrum = np.abs(np.fft.rfft(found - found.mean()))**2
    signal = spectrum[SINE_CYCLES]
    rest = spectrum[1:].sum() - signal
    return 10 * np.log10(signal / rest)


def trim_choice(parameters_at, ratios):
    """The code whose radix, finite amplifier gain included, lies nearest 2 at tt."""
    radices = [radix(parameters_at(ratio)) for ratio in ratios]
    return int(np.argmin([abs(value - 2) for value in radices])), radices


# BENCH

def sample_figures(root, folder, header, netlist):
    """All model figures of one corner and mismatch sample."""
    header_text = header.read_text()
    typical_text = blocks.typical_header(header_text)
    at_typical = typical_text == header_text

    # The production trim is found once at tt, 27 C and 1.8 V and held at every corner, so the
    # header of this sample is rewritten to tt with its seed and mismatch switches kept.
    typical_folder = folder / "typical"
    typical_folder.mkdir(parents=True, exist_ok=True)
    typical_header = typical_folder / "header.spice"
    typical_header.write_text(typical_text)
    typical = blocks.measure(typical_folder, typical_header, netlist, root, blocks.BITS_CODES,
                             noise=at_typical, thresholds=at_typical, parallel=1)
    typical_ratios = blocks.all_codes(typical["ratios"])
    trim, radices = trim_choice(lambda ratio: Parameters(ratio, typical["transfer"], bypass=typical["bypass"]),
                                typical_ratios)
    print(f"# radix at tt from {min(radices):.5f} to {max(radices):.5f}, code {trim} at {radices[trim]:.5f}")

    if at_typical:
        corner, ratios = typical, typical_ratios
    else:
        corner = blocks.measure(folder / "corner", header, netlist, root, sorted({16, trim}), parallel=1)
        ratios = {code_: ratio for code_, ratio in corner["ratios"].items()}

    def at(code_):
        return Parameters(ratios[code_], corner["transfer"], corner["thresholds"],
                          np.sqrt(corner["sampled_v2"]), np.sqrt(corner["amplifier_out_v2"]), corner["bypass"])

    trimmed, untrimmed = at(trim), at(16)
    print(f"# C1/C2 {trimmed.ratio:.6f} at code {trim}, {untrimmed.ratio:.6f} at code 16, C2 bypass {trimmed.bypass:.6f}")
    print(f"# thresholds {trimmed.thresholds[0]:+.4f} and {trimmed.thresholds[1]:+.4f} V")
    print(f"# estimate from .noise: {trimmed.sampled_sigma * 1e6:.1f} uV sampled, "
          f"{trimmed.amplifier_sigma * 1e6:.1f} uV at the residue, rms")
    trimmed_dnl = ramp_dnl(trimmed)
    dnl.write(folder / "dnl.txt", trimmed_dnl)
    print(f"trim_code = {trim}")
    print(f"peak_dnl_lsb = {dnl.peak(trimmed_dnl):.4f}")
    print(f"peak_dnl_untrimmed_lsb = {dnl.peak(ramp_dnl(untrimmed)):.4f}")
    print(f"sndr_db = {sndr(trimmed):.2f}")


def main():
    root = Path.cwd()
    try:
        header, netlist, folder = blocks.environment()
        sample_figures(root, folder, header, netlist)
    except (blocks.BlockError, ValueError) as error:
        raise SystemExit(f"model: {error}")


if __name__ == "__main__":
    main()
