#!/usr/bin/env python3
"""Datasheet curves from the run folders of a signoff output."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import datasheet  # noqa: E402
from adc10 import gain, settle  # noqa: E402

CORNERS = ("tt", "ss", "ff", "ff_1v62")
TYPICAL = "tt"
SUPPLY = {"tt": 1.8, "ss": 1.62, "ff": 1.98, "ff_1v62": 1.62}
CELLS = ("bias", "ota", "cmfb", "mdac_array", "comp", "subadc_front", "clkgen", "adc10_logic")
SIZE = (5.2, 3.2)
DPI = 110


class PlotError(Exception):
    pass


def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed (pip install -r requirements.txt)")
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def run_folders(runs, bench, filename):
    """{corner: folder} of the runs of one bench that wrote filename, over the given output folders."""
    found = {}
    for run in runs:
        for corner in CORNERS:
            folder = Path(run) / "spec" / bench / corner
            if (folder / filename).is_file():
                if corner in found:
                    raise PlotError(f"{bench} at {corner} is in both {found[corner]} and {folder}")
                found[corner] = folder
    return found


def source_of(folders, cell):
    labels = set()
    for folder in folders.values():
        held, extracted = datasheet.held_cells(folder, CELLS)
        labels.add(datasheet.source_label(held, extracted, cell))
    if len(labels) != 1 or None in labels:
        raise PlotError(f"the runs hold different netlists: {sorted(map(str, labels))}")
    return labels.pop()


def footer(figure, run, source):
    figure.text(0.01, 0.01, f"{run}, {source}", fontsize=6, color="0.35")


def save(plt, figure, path):
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > 100_000:
        raise PlotError(f"{path} is {size} bytes, over 100 kB")
    print(f"plots: {path} ({size // 1000} kB)")


# RESIDUE SETTLING
def settling_plot(plt, runs, run, out):
    folders = run_folders(runs, "mdac_settle", "settle.txt")
    if TYPICAL not in folders:
        raise PlotError("no mdac_settle run at tt with settle.txt")
    figure, (wave_axes, error_axes) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.5, SIZE[1]))
    for corner, folder in folders.items():
        time, residue, phase = settle.read(folder / "settle.txt")
        try:
            start, settle_time = settle.settling(time, residue, phase, SUPPLY[corner])
        except ValueError as error:
            raise PlotError(f"{folder}: {error}")
        window = (time >= start - 15e-9) & (time <= start + 120e-9)
        after = (time >= start) & (time <= start + 120e-9)
        final = residue[(time >= start + 110e-9) & (time <= start + 120e-9)].mean()
        elapsed = (time - start) * 1e9
        wave_axes.plot(elapsed[window], residue[window], lw=1, label=f"{corner} ({settle_time * 1e9:.1f} ns)")
        error_axes.semilogy(elapsed[after], np.maximum(np.abs(residue[after] - final), 1e-6) * 1e3, lw=1, label=corner)
    wave_axes.set_xlabel("time from start of amplification (ns)")
    wave_axes.set_ylabel("residue, outp - outn (V)")
    wave_axes.legend(title="settle_ns", fontsize=7)
    error_axes.axhline(settle.BAND * 1e3, color="k", ls="--", lw=0.8, label="0.5 LSB")
    error_axes.axvline(100, color="r", ls=":", lw=0.8, label="100 ns")
    error_axes.set_xlabel("time from start of amplification (ns)")
    error_axes.set_ylabel("|residue - final| (mV)")
    error_axes.set_ylim(1e-3, 2e3)
    error_axes.legend(fontsize=7)
    figure.suptitle("Residue settling after a 1.6 V step (mdac_settle)", fontsize=9)
    footer(figure, run, source_of(folders, "mdac_array"))
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(plt, figure, out / "residue_settling.png")


# AMPLIFIER GAIN
def gain_plot(plt, runs, run, out):
    folders = run_folders(runs, "ota_dc", "ota_dc.txt")
    if TYPICAL not in folders:
        raise PlotError("no ota_dc run at tt with ota_dc.txt")
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, folder in folders.items():
        try:
            gains = gain.local_gains(*gain.read(folder / "ota_dc.txt"))
        except ValueError as error:
            raise PlotError(f"{folder}: {error}")
        axes.plot(gain.LEVELS, 20 * np.log10(gains), marker="o", ms=3, lw=1, label=corner)
    axes.axhline(72, color="r", ls="--", lw=0.8, label="72 dB")
    axes.set_xlabel("differential output (V)")
    axes.set_ylabel("local DC gain (dB)")
    axes.set_title("Amplifier gain across the output range (ota_dc)", fontsize=9)
    axes.legend(fontsize=7)
    footer(figure, run, source_of(folders, "ota"))
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(plt, figure, out / "amplifier_gain.png")


# MODEL DNL
# The model bench is expected to write dnl.txt in each of its run folders (one a corner and
# sample), one row a code: code, then DNL in LSB after trim.
def dnl_plot(plt, runs, run, out, pending):
    folders = {folder.name: folder for one in runs for folder in sorted((Path(one) / "spec" / "model").glob("*"))
               if (folder / "dnl.txt").is_file()}
    if not folders:
        if "model" in pending or datasheet.pending_reason(pending, "adc10", "dnl_trimmed"):
            print("plots: no model run wrote dnl.txt, and the model is on the pending list, so no DNL plot is made")
            return
        raise PlotError("no model run wrote dnl.txt, and the model is not on the pending list")
    figure, axes = plt.subplots(figsize=SIZE)
    for name, folder in folders.items():
        try:
            data = np.loadtxt(folder / "dnl.txt", ndmin=2)
        except ValueError as error:
            raise PlotError(f"{folder / 'dnl.txt'} is not a table of numbers: {error}")
        if data.shape[1] < 2 or data.shape[0] < 10:
            raise PlotError(f"{folder / 'dnl.txt'} needs columns code and DNL and at least 10 rows")
        axes.plot(data[:, 0], data[:, 1], lw=0.6, label=name.replace("_", " "))
    axes.axhline(0.5, color="r", ls="--", lw=0.8)
    axes.axhline(-0.5, color="r", ls="--", lw=0.8)
    axes.set_xlabel("code")
    axes.set_ylabel("DNL (LSB)")
    axes.set_title("DNL of the model after trim (model)", fontsize=9)
    axes.legend(fontsize=6, ncol=2)
    footer(figure, run, "model")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(plt, figure, out / "model_dnl.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", nargs="+", required=True, help="signoff output folders that hold spec/BENCH/CORNER")
    parser.add_argument("--run", required=True, help="the run that made the folders, as the figures name it")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--pending", default="signoff/pending")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        plt = pyplot()
        pending = datasheet.read_pending(args.pending)
        settling_plot(plt, args.runs, args.run, out)
        gain_plot(plt, args.runs, args.run, out)
        dnl_plot(plt, args.runs, args.run, out, pending)
    except (PlotError, datasheet.DatasheetError, SystemExit) as error:
        # adc10.settle stops with SystemExit on a missing or garbled waveform
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
