import numpy as np
import pytest

from adc10 import phases

HIGH = 1.8
STEP = 0.1e-9


def square(time, edges):
    """A rail-to-rail line that starts low and toggles at each edge, 0.2 ns ramps."""
    wave = np.zeros_like(time)
    level = 0.0
    for start in edges:
        target = HIGH - level
        ramp = np.clip((time - start) / 0.2e-9, 0, 1)
        wave = np.where(time >= start, level + (target - level) * ramp, wave)
        level = target
    return wave


TIME = np.arange(0, 1000e-9, STEP)


def test_clean_clock_has_no_glitch():
    edges = [100e-9 + 125e-9 * k for k in range(7)]
    assert phases.glitches(TIME, square(TIME, edges), HIGH) == 0


def test_short_full_pulse_counts_once():
    # a 0.9 ns full-swing pulse, as the old tracking decode gave
    edges = [100e-9, 400e-9, 400.9e-9, 700e-9]
    assert phases.glitches(TIME, square(TIME, edges), HIGH) == 1


def test_dip_that_returns_counts_once():
    wave = square(TIME, [100e-9])
    dip = (TIME > 500e-9) & (TIME < 503e-9)
    wave[dip] = 0.5 * HIGH
    assert phases.glitches(TIME, wave, HIGH) == 1


def test_dips_on_both_rails_count_apart():
    wave = square(TIME, [100e-9, 600e-9])
    wave[(TIME > 300e-9) & (TIME < 302e-9)] = 0.6 * HIGH
    wave[(TIME > 800e-9) & (TIME < 801e-9)] = 0.4 * HIGH
    assert phases.glitches(TIME, wave, HIGH) == 2


def test_pulse_length_is_judged_against_its_limit():
    longer = [100e-9, 400e-9, 400e-9 + 2 * phases.MIN_PULSE, 800e-9]
    shorter = [100e-9, 400e-9, 400e-9 + 0.5 * phases.MIN_PULSE, 800e-9]
    assert phases.glitches(TIME, square(TIME, longer), HIGH) == 0
    assert phases.glitches(TIME, square(TIME, shorter), HIGH) == 1


def test_line_that_never_reaches_a_rail_fails():
    with pytest.raises(ValueError):
        phases.glitches(TIME, np.full_like(TIME, 0.5 * HIGH), HIGH)


def test_missing_table_fails(tmp_path):
    with pytest.raises(ValueError):
        phases.read(tmp_path / "phases.txt")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "phases.txt"
    path.write_text("0 0.0 x\n")
    with pytest.raises(ValueError):
        phases.read(path)


def test_short_table_fails(tmp_path):
    path = tmp_path / "phases.txt"
    row = " ".join(["0"] * (2 * len(phases.LINES)))
    path.write_text((row + "\n") * 10)
    with pytest.raises(ValueError):
        phases.read(path)
