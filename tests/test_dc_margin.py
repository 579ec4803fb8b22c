import pytest

from adc10 import codes
from scripts import dc_margin


def log(tmp_path, vin, digits, code, model_code, drop=None):
    lines = [f"vin_v = {vin}", f"code = {code}", "error_lsb = 0.1", f"model_code = {model_code}"]
    lines += [f"digit{k} = {d}" for k, d in enumerate(digits, start=1)]
    lines = [line for line in lines if not (drop and line.startswith(drop))]
    folder = tmp_path / f"tt_vin_{vin}"
    folder.mkdir()
    path = folder / "command.log"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_ideal_stream_is_quantization_alone():
    vin = 0.2
    digits = codes.digits(vin)
    code = codes.code(digits)
    assert "quantization alone" in dc_margin.trace(vin, digits, code, code)
    assert "as the ideal stream" in dc_margin.trace(vin, digits, code, code)


def test_a_moved_decision_near_a_threshold_is_named():
    # 0.509 V leaves a first residue of 0.218 V, 18 mV above the upper threshold
    vin = 0.509
    digits = codes.digits(vin, offsets=(0.0, 0.03))
    assert digits != codes.digits(vin)
    found = dc_margin.trace(vin, digits, codes.code(digits), codes.code(digits))
    assert "D2 differs" in found and "18 mV from a threshold" in found


def test_code_off_the_ideal_is_assigned_by_the_model():
    vin = 0.2
    digits = codes.digits(vin)
    code = codes.code(digits)
    assert "reproduced by the model" in dc_margin.trace(vin, codes.digits(vin + codes.LSB), code + 1, code + 1)
    assert "the model lacks" in dc_margin.trace(vin, codes.digits(vin + codes.LSB), code + 1, code)


def test_digits_that_disagree_with_the_code_are_reported():
    digits = codes.digits(0.1)
    assert "digits give" in dc_margin.trace(0.1, digits, codes.code(digits) + 3, codes.code(digits))


def test_log_is_read(tmp_path):
    digits = codes.digits(-0.407)
    found, read = dc_margin.read(log(tmp_path, -0.407, digits, 251, 251))
    assert read == digits and found["code"] == 251 and found["vin_v"] == -0.407


def test_missing_figure_fails(tmp_path):
    with pytest.raises(ValueError):
        dc_margin.read(log(tmp_path, 0.2, codes.digits(0.2), 640, 640, drop="model_code"))


def test_garbled_digit_fails(tmp_path):
    digits = codes.digits(0.2)
    digits[4] = 2
    with pytest.raises(ValueError):
        dc_margin.read(log(tmp_path, 0.2, digits, 640, 640))


def test_no_runs_fails(tmp_path):
    with pytest.raises(SystemExit):
        dc_margin.main([str(tmp_path), "--run", "none"])
