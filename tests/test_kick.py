import pytest

from adc10 import codes, kick

HIGH = 1.8


def level(steps, time):
    current = steps[0][1]
    for moment, value in steps:
        if moment <= time:
            current = value
    return current


def test_enables_follow_the_logic_over_a_short_frame():
    cycles = list(kick.TRACKING_CYCLES) + list(kick.CASE_CYCLES)
    steps = kick.enables(cycles)
    start = len(kick.TRACKING_CYCLES) * kick.PERIOD
    high_half, low_half = 0.25 * kick.PERIOD, 0.75 * kick.PERIOD
    # cycle 0: tracking, first low
    assert level(steps["trk"], start + low_half) == 1 and level(steps["first"], start + high_half) == 0
    # cycle 1: first high, tracking ends at its falling edge, en2 rises there
    assert level(steps["first"], start + kick.PERIOD + high_half) == 1
    assert level(steps["trk"], start + kick.PERIOD + high_half) == 1
    assert level(steps["trk"], start + kick.PERIOD + low_half) == 0
    assert level(steps["en2"], start + kick.PERIOD + low_half) == 1
    # last conversion cycle: amplifies in its high half, holds in its low half
    last = start + 2 * kick.PERIOD
    assert level(steps["en1"], last + high_half) == 1 and level(steps["en2"], last + high_half) == 1
    assert level(steps["en1"], last + low_half) == 1 and level(steps["en2"], last + low_half) == 0
    assert level(steps["trk"], last + low_half) == 0


def test_no_enable_meets_tracking():
    cycles = list(kick.TRACKING_CYCLES) + 4 * list(kick.CASE_CYCLES)
    steps = kick.enables(cycles)
    for k in range(len(cycles) * 8):
        time = (k + 0.5) * kick.PERIOD / 8
        if level(steps["trk"], time):
            assert not level(steps["en1"], time)


def test_inputs_give_the_first_digit_and_residue_asked_for():
    for previous, name, side, residue in kick.cases(0.2027, -0.1993, ("upper", "lower")):
        vin = kick.input_for(residue, previous)
        assert codes.digit(vin) == previous
        assert 2 * vin - previous * codes.VREF == pytest.approx(residue)


def test_expected_decisions():
    assert kick.expected("upper", 1) == 1 and kick.expected("upper", -1) == 0
    assert kick.expected("lower", -1) == -1 and kick.expected("lower", 1) == 0


def log(found, residues, decisions, commons=None):
    lines = []
    commons = commons or [0.915] * len(residues)
    for index, (residue, decision, common) in enumerate(zip(residues, decisions, commons), start=1):
        lines.append(f"case{index}_residue = {residue}")
        lines.append(f"case{index}_cm = {common}")
        lines.append(f"case{index}_dp = {HIGH if decision > 0 else 0.0}")
        lines.append(f"case{index}_dn = {HIGH if decision < 0 else 0.0}")
    return "\n".join(lines) + "\n"


def test_wrong_decision_is_counted():
    found = kick.cases(0.2, -0.2)
    residues = [target for _, _, _, target in found]
    right = [kick.expected(name, side) for _, name, side, _ in found]
    assert kick.judge(log(found, residues, right), found, HIGH)[0] == 0
    wrong = list(right)
    wrong[1] = 1 - wrong[1]
    assert kick.judge(log(found, residues, wrong), found, HIGH)[0] == 1


def test_least_margin_is_read_from_the_residues():
    found = kick.cases(0.2, -0.2)
    residues = [target for _, _, _, target in found]
    residues[2] -= 0.004          # above the threshold, so 4 mV closer
    right = [kick.expected(name, side) for _, name, side, _ in found]
    assert kick.judge(log(found, residues, right), found, HIGH)[1] == pytest.approx(0.026)


def test_common_mode_spread_is_read_from_the_cases():
    found = kick.cases(0.2, -0.2)
    residues = [target for _, _, _, target in found]
    right = [kick.expected(name, side) for _, name, side, _ in found]
    commons = [0.915, 0.918, 0.913, 0.916]
    assert kick.judge(log(found, residues, right, commons), found, HIGH)[2] == pytest.approx(0.005)


def test_unsettled_common_mode_fails():
    found = kick.cases(0.2, -0.2)
    residues = [target for _, _, _, target in found]
    right = [kick.expected(name, side) for _, name, side, _ in found]
    commons = [1.033, 0.948, 0.924, 0.917]
    with pytest.raises(SystemExit):
        kick.judge(log(found, residues, right, commons), found, HIGH)


def test_deck_starts_the_cmfb_at_its_balance():
    deck, found = kick.case_deck("header.spice", "cells.spice", "/root", 16, 0.2, -0.2)
    assert f".ic v(xanalog.outp)=0.9 v(xanalog.outn)=0.9 v({kick.CMC_NODE})={{cmc_start}}" in deck
    assert deck.index("alterparam cmc_start") < deck.index("\nrun\n")
    assert deck.count("_cm find common") == len(found)


def test_cmc_must_start_at_vbn():
    assert kick.started("cmc_initial = 0.7869\nvbn_initial = 0.7869\n") == pytest.approx(0.7869)
    with pytest.raises(SystemExit):
        kick.started("cmc_initial = 0.8\nvbn_initial = 0.7869\n")


def test_misplaced_residue_fails():
    found = kick.cases(0.2, -0.2)
    residues = [target for _, _, _, target in found]
    residues[0] += 0.02
    right = [kick.expected(name, side) for _, name, side, _ in found]
    with pytest.raises(SystemExit):
        kick.judge(log(found, residues, right), found, HIGH)


def test_missing_or_garbled_figure_fails():
    found = kick.cases(0.2, -0.2)
    residues = [target for _, _, _, target in found]
    right = [kick.expected(name, side) for _, name, side, _ in found]
    text = log(found, residues, right)
    with pytest.raises(SystemExit):
        kick.judge(text.replace("case3_dp", "case3_xx"), found, HIGH)
    with pytest.raises(SystemExit):
        kick.judge(text.replace("case2_residue = ", "case2_residue = nan"), found, HIGH)
