import numpy as np
import pytest

from adc10 import dnl

BITS = 6
HITS = 100


def ramp_codes(widths):
    """Codes of a slow ramp over codes of the given widths in hits."""
    return np.repeat(np.arange(len(widths)), widths)


def test_ideal_ramp_reads_zero():
    values = dnl.histogram_dnl(ramp_codes([HITS] * 2**BITS), BITS)
    assert len(values) == 2**BITS - 2
    assert dnl.peak(values) == 0


def test_missing_code_reads_minus_one():
    widths = [HITS] * 2**BITS
    widths[20], widths[21] = 0, 2 * HITS
    values = dnl.histogram_dnl(ramp_codes(widths), BITS)
    assert values[20 - 1] == pytest.approx(-1)
    assert values[21 - 1] == pytest.approx(1)


def test_double_width_reads_plus_one_and_ends_are_excluded():
    widths = [HITS] * 2**BITS
    widths[0] = widths[-1] = 10 * HITS
    widths[40] = 2 * HITS
    widths[41] = 0
    values = dnl.histogram_dnl(ramp_codes(widths), BITS)
    assert values[40 - 1] == pytest.approx(1)
    assert dnl.peak(values) == pytest.approx(1)


def test_half_hits_are_caught():
    widths = [HITS] * 2**BITS
    widths[10] = HITS // 2
    widths[11] = HITS + HITS // 2
    values = dnl.histogram_dnl(ramp_codes(widths), BITS)
    assert values[10 - 1] == pytest.approx(-0.5)
    assert values[11 - 1] == pytest.approx(0.5)


def test_peak_takes_the_largest_magnitude_in_either_order():
    assert dnl.peak(np.array([0.2, -0.6, 0.4])) == pytest.approx(0.6)
    assert dnl.peak(np.array([-0.2, 0.6, -0.4])) == pytest.approx(0.6)


@pytest.mark.parametrize("found", [
    [],
    [1.5] * 10000,
    [-1] * 10000,
    [2**BITS] * 10000,
    [float("nan")] * 10000,
])
def test_garbled_codes_fail(found):
    with pytest.raises(ValueError):
        dnl.histogram_dnl(np.array(found), BITS)


def test_too_few_hits_fail():
    with pytest.raises(ValueError):
        dnl.histogram_dnl(ramp_codes([10] * 2**BITS), BITS)


def test_written_table_holds_each_code_and_its_dnl(tmp_path):
    widths = [HITS] * 2**BITS
    widths[10], widths[11] = HITS // 2, HITS + HITS // 2
    values = dnl.histogram_dnl(ramp_codes(widths), BITS)
    dnl.write(tmp_path / "dnl.txt", values)
    table = np.loadtxt(tmp_path / "dnl.txt", ndmin=2)
    assert table.shape == (2**BITS - 2, 2)
    assert list(table[:, 0]) == list(range(1, 2**BITS - 1))
    assert table[10 - 1, 1] == pytest.approx(-0.5)
    assert table[11 - 1, 1] == pytest.approx(0.5)
    assert table[12 - 1, 1] == pytest.approx(0)


@pytest.mark.parametrize("values", [[], [[0.1, 0.2]], [0.1, float("nan")]])
def test_garbled_dnl_is_not_written(tmp_path, values):
    with pytest.raises(ValueError):
        dnl.write(tmp_path / "dnl.txt", np.array(values))
    assert not (tmp_path / "dnl.txt").exists()
