"""Histogram DNL of a converter from codes of a slow ramp or a uniform input."""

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
