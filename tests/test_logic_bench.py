import pytest

from bench import logic

LOCKED = """\
train status locked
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


def test_every_case_has_a_verdict_in_the_testbench():
    source = (logic.ROOT / "tb/tb_cases.c").read_text()
    for case in logic.CASES:
        assert f'{{"{case.name}",' in source
