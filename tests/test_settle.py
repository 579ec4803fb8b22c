import numpy as np
import pytest

from adc10 import settle


def step(tau, start=100e-9, end=500e-9, initial=-0.8, final=0.8, slew=None, resolution=0.05e-9):
    time = np.arange(0, 600e-9, resolution)
    wave = np.full_like(time, initial)
    after = time >= start
    wave[after] = final + (initial - final) * np.exp(-(time[after] - start) / tau)
    rise = np.clip((time - start) / 2e-9 + 0.5, 0, 1)
    phase = np.where(time < end, 1.8 * rise, 0.0)
    return time, wave, phase


def test_single_pole_settling_time():
    tau = 8e-9
    expected = tau * np.log(1.6 / settle.BAND)
    start, measured = settle.settling(*step(tau), 1.8)
    assert start == pytest.approx(100e-9, abs=0.1e-9)
    assert measured == pytest.approx(expected, abs=0.2e-9)


def test_coarse_points_read_as_fine_ones():
    _, fine = settle.settling(*step(8e-9), 1.8)
    _, coarse = settle.settling(*step(8e-9, resolution=1.1e-9), 1.8)
    assert coarse == pytest.approx(fine, abs=0.1e-9)


def test_twice_the_time_constant_reads_twice_the_time():
    _, fast = settle.settling(*step(5e-9), 1.8)
    _, slow = settle.settling(*step(10e-9), 1.8)
    assert slow / fast == pytest.approx(2.0, rel=0.02)


def test_falling_step_reads_the_same():
    time, wave, phase = step(8e-9)
    _, rising = settle.settling(time, wave, phase, 1.8)
    _, falling = settle.settling(time, -wave, phase, 1.8)
    assert falling == pytest.approx(rising, abs=0.1e-9)


def test_start_is_the_rising_edge_not_the_falling_one():
    time, wave, phase = step(8e-9)
    start, _ = settle.settling(time, wave, phase, 1.8)
    assert start < 200e-9


def test_no_step_fails():
    time, wave, phase = step(8e-9, initial=0.8)
    with pytest.raises(ValueError):
        settle.settling(time, wave, phase, 1.8)


def test_step_lost_before_amplification_fails():
    time, wave, phase = step(8e-9, initial=-0.25)
    with pytest.raises(ValueError):
        settle.settling(time, wave, phase, 1.8)


def test_phase_that_never_rises_fails():
    time, wave, _ = step(8e-9)
    with pytest.raises(ValueError):
        settle.settling(time, wave, np.zeros_like(time), 1.8)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(SystemExit):
        settle.read(tmp_path / "absent.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1 0 x\n" * 20)
    with pytest.raises(SystemExit):
        settle.read(bad)
    short = tmp_path / "short.txt"
    short.write_text("0 1\n" * 20)
    with pytest.raises(SystemExit):
        settle.read(short)
