import pytest

from adc10 import codes, convert


def test_inputs_change_only_after_their_frame_is_sampled():
    text = convert.input_source((-0.6, 0.05, 0.65))
    numbers = [float(word) for word in text.split()]
    times, levels = numbers[0::2], numbers[1::2]
    first_sample = convert.frame_start(1) + convert.PERIOD / 2
    second_sample = convert.frame_start(2) + convert.PERIOD / 2
    change = times[levels.index(0.05)]
    assert first_sample < change < second_sample - 1e-6
    assert levels[0] == -0.6 and levels[-1] == 0.65


def test_reset_is_held_1_us_and_released_in_a_low_half():
    # the source clock rises at every multiple of the period and falls half a period later
    assert convert.RELEASE >= 1e-6
    edges_before = convert.FIRST_EDGE / convert.PERIOD
    assert edges_before == pytest.approx(round(edges_before))
    assert convert.FIRST_EDGE - convert.PERIOD / 2 < convert.RELEASE < convert.FIRST_EDGE - 10e-9
    deck = convert.deck(convert.Path("/project"), "h", "n", (0.2,), "cosim", 17, 1.8, "w")
    assert "vrst rs 0 pwl(0 0 1.18e-06 0 1.182e-06 {vdd})" in deck


def test_one_input_on_transistors_simulates_one_frame_and_a_whole_power_window():
    start, end = convert.power_window((0.2,), "transistors")
    assert end - start == pytest.approx(convert.FRAME)
    assert start == pytest.approx(0.75e-6)
    assert end > convert.frame_start(1) + 11 * convert.PERIOD
    deck = convert.deck(convert.Path("/project"), "h", "n", (0.2,), "transistors", 17, 1.8)
    tran = [line for line in deck.splitlines() if line.startswith(".tran")]
    assert len(tran) == 1 and float(tran[0].split()[2]) == pytest.approx(4.8e-6)
    assert "meas tran power_w avg power from=7.5e-07 to=4.75e-06" in deck
    assert deck.count("rise=") == 1


def test_one_input_under_cosim_stops_once_its_code_is_read():
    start, end = convert.power_window((0.2,), "cosim")
    assert start == pytest.approx(0.75e-6)
    assert end == pytest.approx(convert.frame_start(1) + 11 * convert.PERIOD)
    deck = convert.deck(convert.Path("/project"), "h", "n", (0.2,), "cosim", 17, 1.8, "w")
    tran = [line for line in deck.splitlines() if line.startswith(".tran")]
    stop = float(tran[0].split()[2])
    # valid rises at frame_start + 11 periods and the code is read 100 ns later
    assert convert.frame_start(1) + 11 * convert.PERIOD + 100e-9 < stop < 4.8e-6


def test_power_window_of_several_inputs_is_their_second_frame():
    start, end = convert.power_window((0.1, 0.2, 0.3), "cosim")
    assert end - start == pytest.approx(convert.FRAME)
    assert start == pytest.approx(convert.frame_start(1) + 11 * convert.PERIOD)
    deck = convert.deck(convert.Path("/project"), "h", "n", (0.1, 0.2, 0.3), "cosim", 17, 1.8, "w")
    stop = float([line for line in deck.splitlines() if line.startswith(".tran")][0].split()[2])
    assert stop == pytest.approx(convert.frame_start(3) + 11 * convert.PERIOD + 200e-9)


def test_decision_edges_follow_each_decision():
    edges = convert.decision_edges(1)
    assert len(edges) == 10
    assert edges[0] == pytest.approx(convert.FIRST_EDGE + convert.PERIOD)
    assert edges[9] == pytest.approx(convert.FIRST_EDGE + 10 * convert.PERIOD)
    assert convert.decision_edges(2)[0] == pytest.approx(edges[0] + convert.FRAME)
    deck = convert.deck(convert.Path("/project"), "h", "n", (0.2,), "cosim", 17, 1.8, "w")
    assert "meas tran frame1_dp1 find v(dp) at=1.499e-06" in deck
    assert "meas tran frame1_dn10 find v(dn) at=3.749e-06" in deck
    assert " v(dp) v(dn) " in deck


def test_decision_decodes_like_the_logic():
    assert convert.decision(1.8, 0.0, 1.8) == 1
    assert convert.decision(0.0, 1.8, 1.8) == -1
    assert convert.decision(0.01, 0.02, 1.8) == 0
    assert convert.decision(1.79, 1.75, 1.8) == 0
    for plus, minus in ((0.9, 0.0), (0.0, 0.9), (float("nan"), 0.0)):
        with pytest.raises(ValueError):
            convert.decision(plus, minus, 1.8)


def run_log(folder, found, code, high=1.8):
    lines = ["trim_code = 17"]
    lines += [f"frame1_bit{bit} = {high if code >> bit & 1 else 0.0}" for bit in range(10)]
    for digit, value in enumerate(found, start=1):
        lines += [f"frame1_dp{digit} = {high if value == 1 else 0.0}",
                  f"frame1_dn{digit} = {high if value == -1 else 0.0}"]
    lines += ["power_w = 9.5e-4", "ivrefp = -1e-7", "ivrefn = 2e-7", "ivcm = 3e-8"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_report_prints_the_digits_of_the_code(tmp_path, capsys):
    found = [1, 0, -1, 0, 0, 1, -1, 0, 1, 0]
    measured = codes.code(found)
    run_log(tmp_path, found, measured)
    convert.report(tmp_path, (0.2,), 1.8)
    text = capsys.readouterr().out
    assert f"code = {measured}\n" in text
    assert "digit1 = 1\ndigit2 = 0\ndigit3 = -1\n" in text
    assert "digit10 = 0\n" in text and "digit11" not in text


def test_report_notes_digits_that_miss_the_code(tmp_path, capsys):
    found = [1, 0, -1, 0, 0, 1, -1, 0, 1, 0]
    run_log(tmp_path, found, codes.code(found) + 1)
    convert.report(tmp_path, (0.2,), 1.8)
    printed = capsys.readouterr().out
    assert f"code = {codes.code(found) + 1}" in printed
    assert "# digits" in printed and "the logic put out" in printed
    run_log(tmp_path, found[::-1], codes.code(found))
    convert.report(tmp_path, (0.2,), 1.8)
    assert "the logic put out" in capsys.readouterr().out
    (tmp_path / "run.log").write_text("frame1_bit0 = 0\n")
    with pytest.raises(SystemExit):
        convert.report(tmp_path, (0.2,), 1.8)


def test_value_reads_the_last_and_fails_when_absent():
    text = "power_w = 1.0e-3\npower_w = 1.2e-3\n"
    assert convert.value(text, "power_w") == pytest.approx(1.2e-3)
    with pytest.raises(SystemExit):
        convert.value(text, "ivrefp")
    with pytest.raises(SystemExit):
        convert.value("ivrefp = failed\n", "ivrefp")


def test_deck_reads_each_valid_frame():
    text = convert.deck(convert.Path("/project"), "h", "n", (0.1, 0.2, 0.3), "transistors", 16, 1.8)
    assert text.count("rise=") == 3
    assert "vtrim4 trim4 0 {vdd}" in text and "vtrim3 trim3 0 0" in text
    assert "adc10_logic_cosim" not in text


def test_deck_starts_the_cmfb_node_only_when_asked():
    plain = convert.deck(convert.Path("/project"), "h", "n", (0.2,), "transistors", 16, 1.8)
    assert ".ic" not in plain and "cmc_initial" not in plain
    low = convert.deck(convert.Path("/project"), "h", "n", (0.2,), "transistors", 16, 1.8, cmc_start=0.0)
    high = convert.deck(convert.Path("/project"), "h", "n", (0.2,), "transistors", 16, 1.8, cmc_start=1.8)
    assert ".ic v(xanalog.xmdac.cmc)=0\n" in low
    assert ".ic v(xanalog.xmdac.cmc)=1.8\n" in high
    assert low.index(".ic") < low.index(".control") < low.index("meas tran cmc_initial")
    assert "uic" not in high


def test_cmc_start_is_checked_against_the_request():
    assert convert.cmc_started("cmc_initial = 1.799\n", 1.8) == pytest.approx(1.799)
    with pytest.raises(SystemExit):
        convert.cmc_started("cmc_initial = 0.9\n", 1.8)
    with pytest.raises(SystemExit):
        convert.cmc_started("cmc_initial = 1.8\n", 0.0)
    with pytest.raises(SystemExit):
        convert.cmc_started("trim_code = 16\n", 0.0)
