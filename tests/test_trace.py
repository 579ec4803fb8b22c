import numpy as np
import pytest

from adc10 import codes, trace


def converter(vin, amplify_gain=2.0, amplify_step=0.8, hold_gain=1.0, per_digit=0.0, offset=0.0):
    """Cycles of a converter whose transfers have the given terms."""
    rows, held = [], vin
    for k in range(1, codes.BITS + 1):
        if k == 1:
            amplified = held = vin
        else:
            amplified = amplify_gain * held - digit * amplify_step + offset
            held = hold_gain * amplified + per_digit * digit
        digit = codes.digit(held)
        rows.append({"cycle": k, "digit": digit, "held": held, "amplified": amplified})
    return rows


INPUTS = (-0.781, -0.407, -0.2, -0.023, 0.012, 0.2, 0.509, 0.779)


def steps_of(**terms):
    return [step for vin in INPUTS for step in trace.transitions(converter(vin, **terms))]


def test_fit_recovers_known_terms():
    terms = trace.fit(steps_of(amplify_gain=1.9976, amplify_step=0.8001, hold_gain=0.9982, per_digit=1.7e-3,
                               offset=0.2e-3))
    assert terms["amplify_gain"] == pytest.approx(1.9976, abs=1e-6)
    assert terms["amplify_step"] == pytest.approx(0.8001, abs=1e-6)
    assert terms["hold_gain"] == pytest.approx(0.9982, abs=1e-6)
    assert terms["hold_per_digit"] == pytest.approx(1.7e-3, abs=1e-8)
    assert terms["radix"] == pytest.approx(1.9976 * 0.9982, abs=1e-6)


def test_ideal_converter_has_radix_two_and_no_shares():
    terms = trace.fit(steps_of())
    assert terms["radix"] == pytest.approx(2.0, abs=1e-9)
    shares = trace.input_referred(converter(0.3), terms, 1.0)
    assert all(abs(value) < 1e-9 for value in shares.values())


def test_shares_add_up_to_the_transfer_error():
    rows = converter(0.509, amplify_gain=1.996, hold_gain=0.998, per_digit=2e-3)
    terms = trace.fit(steps_of(amplify_gain=1.996, hold_gain=0.998, per_digit=2e-3))
    shares = trace.input_referred(rows, terms, 1.0)
    total = sum((rows[k - 1]["held"] - (2 * rows[k - 2]["held"] - rows[k - 2]["digit"] * codes.VREF))
                / 2**(k - 1) / codes.LSB for k in range(2, codes.BITS + 1))
    assert sum(shares.values()) == pytest.approx(total, abs=1e-9)
    assert abs(shares["unexplained"]) < 1e-6
    assert shares["hold, per digit"] != 0


def test_residue_held_high_reads_a_higher_code():
    rows = converter(0.1, offset=0.5e-3)
    shares = trace.input_referred(rows, trace.fit(steps_of(offset=0.5e-3)), 1.0)
    assert sum(shares.values()) == pytest.approx(0.5e-3 * (1 - 2**-9) / codes.LSB, rel=1e-3)


def test_too_few_transitions_fail():
    with pytest.raises(ValueError):
        trace.fit(steps_of()[:3])


def test_strobe_that_rises_too_rarely_fails():
    time = np.linspace(0, 5e-6, 5000)
    strobe = np.zeros_like(time)
    with pytest.raises(ValueError):
        trace.cycles(time, np.zeros_like(time), strobe, 0.1, [0] * codes.BITS, 1.8)
