import pytest

from adc10 import codes
from trim import search

FORCED = search.inputs()


def converter(gain, shift=0.0):
    return [codes.code(codes.digits(vin + shift, gain)) for _, _, vin in FORCED]


def test_inputs_lie_either_side_of_both_carries():
    for carry, side, vin in FORCED:
        assert side * (vin - carry) >= search.NEAREST
        assert side * (vin - carry) < search.NEAREST + (search.PER_SIDE + 1) * codes.LSB
    assert len(FORCED) == 2 * 2 * search.PER_SIDE


def test_ideal_gain_keeps_the_middle_code():
    gain = search.radix(FORCED, converter(2.0))
    assert abs(gain - 2.0) < 0.0003
    assert search.choose(gain, 16, search.nominal_ratios()) == 16


@pytest.mark.parametrize("gain, expected", [(2.0015, 13), (1.9975, 21)])
def test_known_radix_error_gives_its_code(gain, expected):
    # 0.05% a code, so a gain 0.0015 high needs three codes less
    found = search.radix(FORCED, converter(gain))
    assert abs(search.choose(found, 16, search.nominal_ratios()) - expected) <= 1


def test_a_shifted_converter_reads_the_same_gain():
    # an offset of about half a code moves where the inputs fall within their codes
    assert abs(search.radix(FORCED, converter(2.0015, shift=0.0007)) - 2.0015) < 0.0004


def test_radix_error_of_the_other_sign_moves_the_other_way():
    assert search.radix(FORCED, converter(1.998)) < 2 < search.radix(FORCED, converter(2.002))


def unequal(lower_step, upper_step):
    """C1/C2 equal at code 16, with one step size below it and another above."""
    return [1 + (code - 16) * (lower_step if code < 16 else upper_step) for code in range(32)]


@pytest.mark.parametrize("lower_step, upper_step, gain, expected", [
    (0.0004, 0.0008, 1.9984, 18),     # 0.0016 low: two wide steps up
    (0.0008, 0.0004, 1.9984, 20),     # the same gain with narrow steps up
    (0.0004, 0.0008, 2.0016, 12),     # 0.0016 high: four narrow steps down
    (0.0008, 0.0004, 2.0016, 14),     # two wide steps down
])
def test_unequal_steps_in_both_orders(lower_step, upper_step, gain, expected):
    assert search.choose(gain, 16, unequal(lower_step, upper_step)) == expected


def test_carry_step_has_the_sign_of_the_jump():
    below = [codes.code(codes.digits(vin, 2.0)) for _, _, vin in FORCED]
    raised = [code + (1 if side > 0 else 0) for (_, side, _), code in zip(FORCED, below)]
    assert search.carry_step(FORCED, raised) == pytest.approx(search.carry_step(FORCED, below) + 1)


def test_missing_code_fails():
    with pytest.raises(ValueError):
        search.radix(FORCED, converter(2.0)[:-1])


@pytest.mark.parametrize("garbled", ["512", 1024, -1, 512.0, None, True])
def test_garbled_code_fails(garbled):
    measured = converter(2.0)
    measured[3] = garbled
    with pytest.raises(ValueError):
        search.carry_step(FORCED, measured)


def test_missing_side_fails():
    forced = [entry for entry in FORCED if entry[1] > 0]
    with pytest.raises(ValueError):
        search.carry_step(forced, [512] * len(forced))


def test_step_beyond_the_gain_range_fails():
    measured = [code + (20 if side > 0 else 0) for (_, side, _), code in zip(FORCED, converter(2.0))]
    with pytest.raises(ValueError):
        search.radix(FORCED, measured)


def test_ratio_table_must_be_whole():
    with pytest.raises(ValueError):
        search.choose(2.0, 16, search.nominal_ratios()[:31])
    ratios = search.nominal_ratios()
    ratios[5] = float("nan")
    with pytest.raises(ValueError):
        search.choose(2.0, 16, ratios)
