"""Histogram DNL of a converter from codes of a slow ramp or a uniform input."""

from pathlib import Path

import numpy as np

LEAST_HITS = 64


def histogram_dnl(found, bits):
    """DNL of every code but the two end codes, in LSB, from the hits each code collects."""
    found = np.asarray(found)
    if found.size == 0:
        raise ValueError("no codes")
    if not np.issubdtype(found.dtype, np.integer):
        if not np.all(np.isfinite(found)) or np.any(found != np.round(found)):
            raise ValueError("codes must be whole numbers")
        found = found.astype(np.int64)
    top = 2**bits - 1
    if found.min() < 0 or found.max() > top:
        raise ValueError(f"codes outside 0 to {top}")
    hits = np.bincount(found, minlength=top + 1)[1:top]
    average = hits.mean()
    if average < LEAST_HITS:
        raise ValueError(f"{average:.1f} hits a code on average, fewer than {LEAST_HITS}")
    return hits / average - 1


def peak(values):
    return float(np.max(np.abs(values)))


def write(path, values):
    """One line a code, the code and its DNL in LSB, for the codes from 1 up that histogram_dnl returns."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("no DNL values")
    if not np.all(np.isfinite(values)):
        raise ValueError("DNL values must be finite")
    lines = [f"{code} {value:.6f}" for code, value in enumerate(values, start=1)]
    Path(path).write_text("\n".join(lines) + "\n")
