import numpy as np
import pytest

from bench import logic

LOCKED = """\
train status locked
train ctle_held 1
train code ctle_code 9
train code dfe_tap 14
train code dlev 38
train code fe_offset -3
train code trim_de 2
train code trim_ee -1
train code trim_do 0
train code trim_eo 5
case train PASS status locked, expected locked
case train FAIL rails dfe_tap=63
case train PASS prbs_errors 0 in 1028 words
train time_us 27.125
case train PASS lock_time 27.125 us, limit 50.0 us
"""


def test_parse_reads_status_time_codes_and_verdicts():
    run = logic.parse_output(LOCKED, "train")
    assert run.status == "locked"
    assert run.time_us == pytest.approx(27.125)
    assert run.codes["fe_offset"] == -3
    assert run.codes["dfe_tap"] == 14
    assert run.codes["trim_eo"] == 5
    assert run.checks[1] == ("FAIL", "rails dfe_tap=63")
    assert len(run.checks) == 4
    assert run.ctle_held == 1


def test_failures_count_fail_verdicts_and_a_bad_exit():
    run = logic.parse_output(LOCKED, "train")
    assert logic.failures(run, 0) == 1
    assert logic.failures(run, 134) == 2


def test_a_run_without_verdicts_is_a_failure():
    run = logic.parse_output("", "unmapped")
    assert logic.failures(run, 0) == 1
    assert logic.failures(run, 3) == 2


def test_a_timeout_case_needs_no_lock_time():
    text = LOCKED.replace("status locked", "status cal_fail").replace("train time_us 27.125\n", "")
    run = logic.parse_output(text, "train")
    assert run.status == "cal_fail"
    assert run.time_us is None


@pytest.mark.parametrize("broken", [
    LOCKED.replace("train code dlev 38\n", ""),
    LOCKED.replace("train time_us 27.125\n", ""),
    LOCKED.replace("train status locked\n", ""),
    LOCKED.replace("status locked\n", "status lockd\n", 1),
    LOCKED.replace("dfe_tap 14", "dfe_tap 1x"),
    LOCKED.replace("case train PASS prbs", "case train MAYBE prbs"),
    LOCKED.replace("case train PASS prbs", "case prbs31 PASS prbs"),
    LOCKED + "train code dlev 40\n",
    LOCKED.replace("train ctle_held 1\n", ""),
    LOCKED.replace("ctle_held 1", "ctle_held 2"),
    LOCKED + "train ctle_held 0\n",
    "train ctle_held 0\n",
    LOCKED + "- tb/tb_train.sv:300: Verilog $finish\n",
    LOCKED + "\n",
    LOCKED + "case train FAIL\n",
])
def test_garbled_or_incomplete_output_is_refused(broken):
    with pytest.raises(ValueError):
        logic.parse_output(broken, "train")


def test_planted_params_replace_one_line():
    text = "# tt\nplanted_fe_offset 0  # V\nslicer_offset 0.0015\n"
    changed = logic.planted_params(text, {"planted_fe_offset": 0.132})
    assert "planted_fe_offset 0.132\n" in changed
    assert "slicer_offset 0.0015\n" in changed
    assert logic.planted_params(text, {}) == text


def test_planted_params_refuse_a_missing_name():
    with pytest.raises(logic.BenchError):
        logic.planted_params("slicer_offset 0.0015\n", {"planted_fe_offset": 0.132})


def test_plants_scale_the_step_of_their_own_dac():
    values = {"fe_step": 0.004, "trim_step": 0.0025}
    case = logic.Case("both", planted=(("planted_fe_offset", "fe_step", 33), ("planted_offset_de", "trim_step", -2)))
    planted = logic.plants(case, values)
    assert planted["planted_fe_offset"] == pytest.approx(0.132)
    assert planted["planted_offset_de"] == pytest.approx(-0.005)
    with pytest.raises(logic.BenchError):
        logic.plants(case, {"fe_step": 0.004})


def test_offsets_are_planted_in_volts():
    case = logic.Case("offset", offset=(("planted_fe_offset", -0.093),))
    assert logic.plants(case, {"planted_fe_offset": 0.0}) == {"planted_fe_offset": -0.093}
    with pytest.raises(logic.BenchError):
        logic.plants(case, {"fe_step": 0.004})


# A pulse whose cursors sit exactly on the samples of an offset of 5 steps
def sampled_pulse(cursors, offset=5, steps=16):
    time = np.arange(steps * (len(cursors) + 4))
    instants = offset + steps * np.arange(len(cursors))
    return np.interp(time, instants, cursors, left=0.0, right=0.0)


def test_cursors_take_the_main_cursor_and_the_two_after_it():
    pulse = sampled_pulse([0.0, 0.01, 0.08, -0.004, 0.002, 0.001])
    main, first, second = logic.cursors(pulse, 5)
    assert main == pytest.approx(0.08)
    assert first == pytest.approx(-0.004)
    assert second == pytest.approx(0.002)
    # half a step late interpolates between the samples
    assert logic.cursors(pulse, 5.5)[0] == pytest.approx(0.08 + (-0.004 - 0.08) / 32)


@pytest.mark.parametrize("pulse", [np.zeros(10), np.full(100, np.nan), sampled_pulse([0.0, 0.01, 0.08])[:40]])
def test_cursors_refuse_a_short_or_broken_pulse(pulse):
    with pytest.raises(logic.BenchError):
        logic.cursors(pulse, 5)


def test_h2_pair_puts_the_zero_half_way_below_the_nearest_code():
    main = [0.07, 0.072, 0.074, 0.076, 0.078, 0.08]
    second = [0.003, 0.002, 0.001, 0.0002, -0.0008, -0.0018]
    pair, alpha = logic.h2_pair(main, second)
    assert pair == (2, 3)
    assert alpha == pytest.approx(-0.0012 / 0.15)
    moved = [s + alpha * m for m, s in zip(main, second)]
    assert moved[2] == pytest.approx(-moved[3])
    assert moved[2] > 0


def test_h2_pair_follows_an_h2_that_rises_with_the_code():
    main = [0.08, 0.08, 0.08, 0.08]
    second = [-0.0021, -0.0011, -0.0001, 0.0009]
    pair, alpha = logic.h2_pair(main, second)
    assert pair == (1, 2)
    assert alpha == pytest.approx(0.0012 / 0.16)


@pytest.mark.parametrize("main, second", [
    ([0.08, 0.08, 0.08], [0.003, 0.002, 0.001]),
    ([0.08, 0.08], [0.001]),
    ([0.08, float("nan")], [0.001, -0.001]),
    ([0.08, 0.0], [0.001, -0.001]),
])
def test_h2_pair_refuses_one_sign_or_broken_cursors(main, second):
    with pytest.raises(logic.BenchError):
        logic.h2_pair(main, second)


def test_delayed_copy_adds_a_scaled_pulse_two_ui_late():
    pulse = {f"channel_pulse[{index}]": float(index + 1) for index in range(40)}
    values = dict(pulse, channel_tail_gain=0.5, channel_tail_pole=0.5)
    changed = logic.delayed_copy(values, -0.1)
    assert "channel_pulse[31]" not in changed
    assert changed["channel_pulse[32]"] == pytest.approx(33 - 0.1 * 1)
    assert changed["channel_pulse[39]"] == pytest.approx(40 - 0.1 * 8)
    assert changed["channel_tail_gain"] == pytest.approx(0.5 * (1 - 0.1 * 2.0 ** 32))
    with pytest.raises(ValueError):
        logic.delayed_copy({"channel_tail_gain": 0.5, "channel_tail_pole": 0.5}, -0.1)


def linear_transfer(name, gain, span=0.2, points=41):
    inputs = np.linspace(-span, span, points)
    values = {f"{name}_dc_start": inputs[0], f"{name}_dc_step": inputs[1] - inputs[0]}
    values.update({f"{name}_dc[{k}]": gain * x for k, x in enumerate(inputs)})
    return values


def test_dc_slope_reads_a_known_transfer_and_refuses_a_short_one():
    values = linear_transfer("tra", 2.5)
    assert logic.dc_slope(values, "tra") == pytest.approx(2.5)
    assert logic.dc_slope(values, "tra", at=0.1) == pytest.approx(2.5)
    with pytest.raises(ValueError, match="tra_dc"):
        logic.dc_slope(values, "tra", at=0.25)
    with pytest.raises(Exception):
        logic.dc_slope({}, "tra")


def test_fe_residual_counts_the_summer_offset_and_the_slicer_threshold_behind_the_gain():
    # a summer offset of +1 mV and a threshold of -2 mV put +3 mV behind a gain of 3, which is
    # +1 mV at the tra input and moves a front-end residual of +2.0 to +3.0 mV
    values = {"fe_offset": 0.001, "fe_step": 0.004, "summer_offset": 0.001, "error_offset": -0.002,
              **linear_transfer("tra", 2.0), **linear_transfer("summer", 1.5)}
    plus = logic.Case("plus", offset=(("planted_fe_offset", 0.093),))
    run = logic.Run(status="locked", codes={"fe_offset": -23})
    verdict, reason = logic.fe_residual_check(plus, values, run)
    assert verdict == "PASS" and "+3.00 mV" in reason and "+2.00 mV of it" in reason
    values["error_offset"] = -0.008
    assert logic.fe_residual_check(plus, values, run)[0] == "FAIL"
    values["error_offset"] = 0.016
    assert logic.fe_residual_check(plus, values, run)[0] == "PASS"


def test_fe_residual_is_judged_against_one_step_with_its_sign():
    values = {"fe_offset": 0.001, "fe_step": 0.004, "summer_offset": 0.0, "error_offset": 0.0,
              **linear_transfer("tra", 2.0), **linear_transfer("summer", 1.5)}
    plus = logic.Case("plus", offset=(("planted_fe_offset", 0.093),))
    minus = logic.Case("minus", offset=(("planted_fe_offset", -0.093),))
    run = logic.Run(status="locked", codes={"fe_offset": -23})
    verdict, reason = logic.fe_residual_check(plus, values, run)
    assert verdict == "PASS" and "+2.00 mV" in reason
    assert logic.fe_residual_check(minus, values, run)[0] == "FAIL"
    run.codes["fe_offset"] = 23
    assert logic.fe_residual_check(minus, values, run)[0] == "PASS"
    run.codes["fe_offset"] = 21
    assert logic.fe_residual_check(minus, values, run)[0] == "FAIL"
    assert logic.fe_residual_check(logic.Case("train"), values, run) is None


def test_every_case_has_a_verdict_in_the_testbench():
    source = (logic.ROOT / "tb/tb_cases.c").read_text()
    for case in logic.CASES:
        assert f'{{"{case.run_name}",' in source


TRACE = """\
time_us ctle_code dfe_tap dlev fe_offset trim_de trim_ee trim_do trim_eo phase
0.1600 0 0 0 0 0 0 0 0 1
0.3200 15 16 16 0 0 0 0 0 1
0.4800 15 0 0 -3 1 0 0 0 2
0.6400 15 0 8 -3 1 0 0 0 3
0.8000 14 16 20 -3 1 0 0 0 3
0.9600 14 12 22 -3 1 0 0 0 3
1.1200 13 9 24 -3 1 0 0 0 3
1.2800 14 10 23 -3 1 0 0 0 4
"""


def test_read_trace_takes_codes_by_column():
    rows = logic.read_trace(TRACE)
    assert len(rows) == 8
    assert rows[2]["fe_offset"] == -3
    assert rows[4]["ctle_code"] == 14
    assert rows[4]["dlev"] == 20
    assert rows[7]["phase"] == 4
    assert rows[7]["time_us"] == pytest.approx(1.28)


@pytest.mark.parametrize("broken", [
    "",
    TRACE.replace("time_us ctle_code", "time_us ctle"),
    TRACE.replace("0.9600 14 12 22", "0.9600 14 12"),
    TRACE.replace("0.9600 14 12 22", "0.9600 1x 12 22"),
])
def test_read_trace_refuses_a_garbled_trace(broken):
    with pytest.raises(ValueError):
        logic.read_trace(broken)


def test_start_check_skips_the_first_bias_word_only():
    rows = logic.read_trace(TRACE)
    verdict, reason = logic.start_check(rows, 15)
    assert verdict == "PASS" and "on 2 traced words" in reason
    assert logic.start_check(rows, 0)[0] == "FAIL"
    rows[2]["ctle_code"] = 8
    verdict, reason = logic.start_check(rows, 15)
    assert verdict == "FAIL" and "codes 8 seen" in reason
    assert logic.start_check([row for row in rows if row["phase"] >= 3], 15)[0] == "FAIL"


def test_ctle_path_starts_with_adaptation():
    assert logic.ctle_path(logic.read_trace(TRACE)) == [15, 14, 13, 14]
    assert logic.ctle_path([]) == []


def trained(ctle, status="locked", time_us=13.408):
    codes = dict.fromkeys(logic.CODES, 0)
    codes.update(ctle_code=ctle, dfe_tap=2, dlev=30)
    return logic.Run(status=status, time_us=time_us, ctle_held=1, codes=codes)


@pytest.mark.parametrize("ctle, usual, verdict", [
    (7, 8, "PASS"), (8, 7, "PASS"), (8, 8, "PASS"),
    (6, 8, "FAIL"), (8, 6, "FAIL"), (1, 5, "FAIL"), (15, 11, "FAIL"),
])
def test_hold_check_allows_one_code_either_way(ctle, usual, verdict):
    found, reason = logic.hold_check(trained(ctle, time_us=10.848), trained(usual), "model_tt", [0, 1, ctle])
    assert found == verdict
    assert f"held at {ctle} (path 0 1 {ctle}), {usual} in model_tt" in reason
    assert "10.848 us against 13.408 us" in reason


def test_hold_check_needs_two_locked_trainings():
    assert logic.hold_check(trained(8), None, "model_tt")[0] == "FAIL"
    assert logic.hold_check(trained(8), trained(8, status="adapt_timeout", time_us=None), "model_tt")[0] == "FAIL"
    assert logic.hold_check(trained(8, status="lock_timeout", time_us=None), trained(8), "model_tt")[0] == "FAIL"


def test_ctle_start_cases_cover_both_rails_far_from_the_trained_code_behind_their_reference():
    assert f"settings->ctle_start = {logic.CTLE_START};" in (logic.ROOT / "sw/rx_train.c").read_text()
    names = [case.name for case in logic.CASES]
    rails = {(0, "tt"), (0, "ff_hot"), (0, "ff_cold"), (15, "ss_hot"), (15, "ss_cold"), (15, "ff_cold")}
    starts = {(case.ctle_start, case.corner, case.pattern) for case in logic.CASES if case.reference}
    assert starts == {(start, corner, pattern) for start, corner in rails for pattern in (7, 31)}
    for case in logic.CASES:
        if case.reference:
            reference = logic.CASES[names.index(case.reference)]
            assert names.index(case.reference) < names.index(case.name)
            assert reference.corner == case.corner and reference.ctle_start == logic.CTLE_START
            assert reference.eye_phase == case.eye_phase and reference.pattern == 7


def test_prbs31_rail_cases_check_the_pattern_sent():
    source = (logic.ROOT / "tb/tb_cases.c").read_text()
    cases = [case for case in logic.CASES if case.reference and case.pattern == 31]
    assert {(case.ctle_start, case.corner) for case in cases} >= {(15, "ss_cold"), (0, "ff_cold")}
    for case in cases:
        assert case.name == f"ctle_from_{case.ctle_start}_prbs31_{case.corner}"
        body = source[source.index(f"static void run_{case.run_name}("):]
        body = body[:body.index("\n}\n")]
        assert "tb_tx_pattern == 31" in body and f'{{"{case.run_name}", 0, run_{case.run_name}}}' in source
