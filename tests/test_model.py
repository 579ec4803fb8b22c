import numpy as np
import pytest

from adc10 import blocks, codes, dnl, model

CARRIES = (384, 640)          # the first digit's transitions at -Vref/4 and +Vref/4


def test_ideal_model_codes_sit_within_decode_error():
    vin = np.linspace(-0.79, 0.79, 4001)
    found = model.convert(model.ideal(), vin)
    assert np.max(np.abs(found - codes.centre(vin))) <= 0.75


def test_ideal_model_agrees_with_digit_arithmetic():
    for vin in (-0.781, -0.407, -0.2, -0.023, 0.012, 0.2, 0.509, 0.779):
        assert model.code(model.ideal(), vin) == codes.code(codes.digits(vin))


def test_ideal_model_has_zero_dnl_and_radix_two():
    assert dnl.peak(model.ramp_dnl(model.ideal())) == 0
    assert model.radix(model.ideal()) == pytest.approx(2, abs=1e-6)


@pytest.mark.parametrize("ratio, sign", [(1.002, 1), (0.998, -1)])
def test_radix_error_shows_at_the_major_carries(ratio, sign):
    values = model.ramp_dnl(model.ideal(ratio))
    largest = sorted(np.argsort(-np.abs(values))[:2] + 1)
    assert tuple(largest) == CARRIES
    for carry in CARRIES:
        assert sign * values[carry - 1] == pytest.approx(0.25, abs=0.03)


def test_twice_the_radix_error_doubles_the_carry_dnl():
    values = model.ramp_dnl(model.ideal(1.004))
    assert values[CARRIES[0] - 1] == pytest.approx(0.5, abs=0.03)


def test_finite_gain_lowers_the_radix():
    gain = 1e3
    parameters = model.Parameters(1.0, ((-0.8, 0.0, 0.8), (-0.8 / gain, 0.0, 0.8 / gain)))
    beta = 1 / (2 + model.PARASITIC_RATIO)
    assert model.radix(parameters) == pytest.approx(2 / (1 + 1 / (gain * beta)), rel=1e-6)


def test_redundancy_absorbs_threshold_shifts_but_the_last_digit():
    shifted = model.Parameters(1.0, thresholds=(-0.15, 0.26))
    vin = np.linspace(-0.79, 0.79, 501)
    moved = np.abs(model.convert(shifted, vin) - model.convert(model.ideal(), vin))
    assert moved.max() == 1


def test_trim_choice_takes_the_ratio_nearest_two_in_either_order():
    ratios = [0.996, 1.0007, 0.9995, 1.003]
    code, _ = model.trim_choice(model.ideal, ratios)
    assert code == 2
    code, _ = model.trim_choice(model.ideal, ratios[::-1])
    assert code == 1


def test_noise_lowers_sndr():
    quiet = model.sndr(model.ideal())
    noisy = model.sndr(model.Parameters(1.0, sampled_sigma=500e-6))
    assert 61 < quiet < 62.5
    assert noisy < quiet - 2


# BLOCK RUNS

def test_ratios_are_read_and_bits_add():
    text = "ratio 0 0.99 0.99\n" + "".join(f"ratio {1 << bit} {0.99 + 0.0005 * 2**bit} {0.99 + 0.0005 * 2**bit}\n"
                                             for bit in range(5))
    found = blocks.read_ratios(text, blocks.BITS_CODES)
    ratios = blocks.all_codes(found)
    assert ratios[31] == pytest.approx(0.99 + 0.0005 * 31)
    assert ratios[16] == pytest.approx(0.998)


@pytest.mark.parametrize("text", [
    "",
    "ratio 16 0.999\n",
    "ratio 16 nan 0.999\n",
    "ratio 16 0.999 1.0e\n",
    "ratio 16 2.5 2.5\n",
])
def test_garbled_ratio_lines_fail(text):
    with pytest.raises(blocks.BlockError):
        blocks.read_ratios(text, [16])


@pytest.mark.parametrize("text", ["", "thresholds 0.2\n", "thresholds -0.2 0.2\n", "thresholds 0.2 -0.2\nthresholds 0.2 -0.2\n"])
def test_garbled_thresholds_fail(text):
    with pytest.raises(blocks.BlockError):
        blocks.read_thresholds(text)


def test_thresholds_read_low_then_high():
    assert blocks.read_thresholds("thresholds 0.203 -0.199\n") == (-0.199, 0.203)


@pytest.mark.parametrize("text", ["", "sampled_v2 -1e-9\n", "sampled_v2 nan\n", "sampled_v2\n"])
def test_garbled_noise_fails(text):
    with pytest.raises(blocks.BlockError):
        blocks.read_value(text, "sampled_v2")


def test_transfer_is_read_and_sorted():
    vout, vin = blocks.read_transfer("level 1e-13 1e-7\nlevel -0.8 -4.6e-6\nlevel 0.8 4.6e-6\n")
    assert list(vout) == [-0.8, 1e-13, 0.8]
    assert list(vin) == [-4.6e-6, 1e-7, 4.6e-6]


@pytest.mark.parametrize("text", [
    "",
    "level 0 1e-7\nlevel -0.8 -4.6e-6\n",
    "level 0 1e-7\nlevel -0.8 4.6e-6\nlevel 0.8 -4.6e-6\n",
    "level 0 1e-7\nlevel -0.5 -4.6e-6\nlevel 0.5 4.6e-6\n",
    "level 0 1e-7\nlevel -0.8 -4.6e-6\nlevel 0.8 4.6e-\n",
])
def test_garbled_transfer_fails(text):
    with pytest.raises(blocks.BlockError):
        blocks.read_transfer(text)


HEADER = """* run at ss, 1.62 V, -40 C, res high, cap high
.param MC_MM_SWITCH=1
.include /kit/continuous/parameters_fet_ss.spice
.include /kit/continuous/parameters_res_high.spice
.include /kit/continuous/parameters_cap_high.spice
.include /kit/corners/ss.spice
.include /kit/corners/ss/specialized_cells.spice
.include /kit/rescap/res_high__cap_high.spice
.include /kit/rescap/res_high__cap_high__lin.spice
.option seed=4 method=gear
.temp -40
.param vdd=1.62
"""


def test_typical_header_keeps_the_sample():
    text = blocks.typical_header(HEADER)
    assert "parameters_fet_tt.spice" in text and "corners/tt.spice" in text and "corners/tt/specialized" in text
    assert "res_typical__cap_typical.spice" in text and "res_typical__cap_typical__lin.spice" in text
    assert ".temp 27\n" in text and ".param vdd=1.8\n" in text
    assert ".option seed=4 method=gear" in text and "MC_MM_SWITCH=1" in text
    assert blocks.typical_header(text) == text


def test_header_without_a_corner_file_fails():
    with pytest.raises(blocks.BlockError):
        blocks.typical_header(HEADER.replace(".temp -40\n", ""))


def test_bypass_lowers_the_input_gain_alone():
    plain, bypassed = model.ideal(1.0), model.Parameters(1.0, bypass=0.003)
    assert model.radix(bypassed) == pytest.approx(model.radix(plain) - 0.003, abs=1e-6)
    step = model.residue(bypassed, 0.0, 1) - model.residue(plain, 0.0, 1)
    assert step == pytest.approx(0.0, abs=1e-9)


def test_bypass_is_read_as_the_mean_of_both_sides():
    assert blocks.read_bypass("bypass 0.0028 0.0030\n") == pytest.approx(0.0029)


@pytest.mark.parametrize("text", ["", "bypass 0.003\n", "bypass 0.003 x\n", "bypass 0.5 0.5\n",
                                  "bypass 0.003 0.003\nbypass 0.003 0.003\n"])
def test_garbled_bypass_fails(text):
    with pytest.raises(blocks.BlockError):
        blocks.read_bypass(text)


def test_bypass_deck_opens_the_top_plate_switch():
    text = blocks.bypass_deck("header.spice", "cells.spice")
    assert "vp2a p2a 0 0" in text and "vp2ab p2ab 0 {vdd}" in text
