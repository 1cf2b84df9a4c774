"""The SystemVerilog model through its waveform testbench, with blocks of known response."""

import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import params

ROOT = Path(__file__).resolve().parent.parent
WAVE = ROOT / "build" / "model" / "Vwave"
STEP = 78.125e-12 / 16
DELAY = 20
PULSE = [0.0, 0.02, 0.05, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.05, 0.02]
TAP_STEP = 1e-3


def unity(name):
    """A block that passes its input: a straight DC transfer and y[n] = u[n]."""
    rows = [(f"{name}_dc_start", -1.0, None), (f"{name}_dc_step", 1.0, None), (f"{name}_dc_length", 3, None),
            (f"{name}_dc[0]", -1.0, None), (f"{name}_dc[1]", 0.0, None), (f"{name}_dc[2]", 1.0, None)]
    if name == "ctle":
        rows.append(("ctle_order", 1, None))
        for code in range(16):
            rows += [(f"ctle_b[{code}][0]", 1.0, None), (f"ctle_b[{code}][1]", 0.0, None),
                     (f"ctle_a[{code}][0]", 1.0, None), (f"ctle_a[{code}][1]", 0.0, None)]
    else:
        rows += [(f"{name}_order", 1, None), (f"{name}_b[0]", 1.0, None), (f"{name}_b[1]", 0.0, None),
                 (f"{name}_a[0]", 1.0, None), (f"{name}_a[1]", 0.0, None)]
    return rows


def model_params(path, trim_step=2.5e-3):
    rows = [("step", STEP, None), ("tx_level", 0.4, None),
            ("channel_delay_steps", DELAY, None), ("channel_length", len(PULSE), None),
            ("channel_tail_gain", 0.0, None), ("channel_tail_pole", 0.5, None), ("coupling_tau", 1.0, None)]
    rows += [(f"channel_pulse[{k}]", value, None) for k, value in enumerate(PULSE)]
    rows += unity("ctle") + unity("tra") + unity("summer")
    rows += [("fe_step", 4e-3, None), ("fe_offset", 0.0, None), ("planted_fe_offset", 0.0, None),
             ("summer_offset", 0.0, None), ("tap_step", TAP_STEP, None),
             ("tap_shape_start", -2e-12, None), ("tap_shape_step", 1e-12, None), ("tap_shape_length", 3, None),
             ("tap_rise[0]", 0.0, None), ("tap_rise[1]", 0.5, None), ("tap_rise[2]", 1.0, None),
             ("tap_fall[0]", 0.0, None), ("tap_fall[1]", 0.5, None), ("tap_fall[2]", 1.0, None),
             ("slicer_offset", 0.0, None), ("trim_step", trim_step, None), ("dlev_step", 2.4e-3, None),
             ("slicer_aperture", 0.0, None), ("slicer_delay_reference", 20e-12, None),
             ("slicer_overdrive_reference", 0.1, None), ("slicer_regeneration_tau", 2e-12, None),
             ("slicer_noise_rms", 0.0, None), ("clk_buf_delay", 0.0, None),
             ("error_offset", 0.0, None), ("error_trim_step", trim_step, None), ("error_dlev_step", 2.4e-3, None)]
    rows += [(f"planted_offset_{name}", 0.0, None) for name in ("de", "ee", "do", "eo")]
    params.write(path, rows, ["made by tests/test_model_wave.py"])


def codes(path, tap=0, trim_de=0):
    path.write_text(f"ctle_code = 0\nfe_offset = 0\ndfe_tap = {tap}\ndlev = 0\ntrim_de = {trim_de}\n"
                    "trim_ee = 0\ntrim_do = 0\ntrim_eo = 0\ncal_en = 0\n")


def run(tmp_path, mode, steps, *extra, tap=0, trim_de=0, trim_step=2.5e-3, bits=None):
    if not WAVE.is_file():
        pytest.fail(f"{WAVE} is missing: run make build first")
    model_params(tmp_path / "params.txt", trim_step)
    codes(tmp_path / "codes.txt", tap, trim_de)
    arguments = [str(WAVE), f"+params={tmp_path / 'params.txt'}", f"+codes={tmp_path / 'codes.txt'}",
                 f"+mode={mode}", "+phase_steps=0", f"+steps={steps}", f"+out={tmp_path / 'out.txt'}",
                 "+start_steps=32", *extra]
    if bits is not None:
        (tmp_path / "bits.txt").write_text("".join(f"{bit}\n" for bit in bits))
        arguments.append(f"+bits={tmp_path / 'bits.txt'}")
    result = subprocess.run(arguments, capture_output=True, text=True, cwd=tmp_path)
    return result, (np.loadtxt(tmp_path / "out.txt") if result.returncode == 0 else None)


def decisions(data, column):
    rows = data[:, column] >= 0
    return data[rows, column].astype(int) if column in (4, 6) else data[rows, column]


def test_pulse_comes_out_after_the_bulk_delay(tmp_path):
    result, data = run(tmp_path, "pulse", 200, "+amplitude=0.5")
    assert result.returncode == 0, result.stderr
    # the pulse leaves at the strobe at step 32 plus half a UI of taking, so at step 48
    response = data[:, 1] - data[0, 1]
    first = 48 + DELAY
    assert np.allclose(response[first:first + len(PULSE)], 0.5 * np.array(PULSE), atol=1e-9)
    assert np.allclose(response[:first], 0.0, atol=1e-9)
    assert np.allclose(data[:, 1], data[:, 2])


def test_bits_come_back_in_order_and_the_tap_pulls_down_after_a_one(tmp_path):
    bits = [1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 0, 1, 0, 1, 0] * 3
    result, data = run(tmp_path, "lane", 48 + DELAY + 16 * len(bits) + 64, tap=20, bits=bits)
    assert result.returncode == 0, result.stderr

    # both paths' decisions in time order hold the bits
    times = np.concatenate([decisions(data, 3), decisions(data, 5)])
    found = np.concatenate([decisions(data, 4), decisions(data, 6)])[np.argsort(times)]
    assert "".join(map(str, bits[2:-2])) in "".join(map(str, found))

    # at each even sample the summer holds the symbol's 0.1 V plus the tap, which is
    # -20 mV after an odd decision of 1 and +20 mV after one of 0
    even_times, even_bits = decisions(data, 3), decisions(data, 4)
    odd_times, odd_bits = decisions(data, 5), decisions(data, 6)
    checked = 0
    arrival = 48 + DELAY
    for when, bit in zip(even_times, even_bits):
        before = np.flatnonzero(odd_times < when)
        if not len(before) or not arrival + 16 < when < arrival + 16 * len(bits):
            continue
        tap = -20 * TAP_STEP if odd_bits[before[-1]] else 20 * TAP_STEP
        level = np.interp(when, data[:, 0], data[:, 1])
        assert level == pytest.approx((0.1 if bit else -0.1) + tap, abs=1e-6)
        checked += 1
    assert checked > 20


@pytest.mark.parametrize("trim_step, expected", [(2.5e-3, 0), (-2.5e-3, 1)])
def test_trim_moves_the_threshold_with_its_sign(tmp_path, trim_step, expected):
    # 31 codes of trim are 78 mV, above the 50 mV signal either way
    bits = [1, 1, 0, 0] * 12
    result, data = run(tmp_path, "lane", 48 + DELAY + 16 * len(bits), "+amplitude=0.5",
                       trim_de=31, trim_step=trim_step, bits=bits)
    assert result.returncode == 0, result.stderr
    assert np.all(decisions(data, 4)[4:-2] == expected)
    assert set(decisions(data, 6)[4:-2]) == {0, 1}


def test_planted_offset_on_the_command_line_moves_one_slicer(tmp_path):
    bits = [1, 1, 0, 0] * 12
    result, data = run(tmp_path, "lane", 48 + DELAY + 16 * len(bits), "+planted_offset_do=-0.2", bits=bits)
    assert result.returncode == 0, result.stderr
    assert np.all(decisions(data, 6)[4:-2] == 1)
    assert set(decisions(data, 4)[4:-2]) == {0, 1}


def test_missing_parameter_file_or_name_stops_the_run(tmp_path):
    result, _ = run(tmp_path, "pulse", 10)
    assert result.returncode == 0
    text = (tmp_path / "params.txt").read_text().replace("channel_tail_pole 0.5\n", "")
    (tmp_path / "params.txt").write_text(text)
    broken = subprocess.run([str(WAVE), f"+params={tmp_path / 'params.txt'}", f"+codes={tmp_path / 'codes.txt'}",
                             "+mode=pulse", "+phase_steps=0", "+steps=10", f"+out={tmp_path / 'out.txt'}"],
                            capture_output=True, text=True)
    assert broken.returncode != 0 and "channel_tail_pole" in broken.stderr
    text = (tmp_path / "params.txt").read_text().replace("error_dlev_step 0.0024\n", "")
    (tmp_path / "params.txt").write_text(text + "channel_tail_pole 0.5\n")
    broken = subprocess.run([str(WAVE), f"+params={tmp_path / 'params.txt'}", f"+codes={tmp_path / 'codes.txt'}",
                             "+mode=pulse", "+phase_steps=0", "+steps=10", f"+out={tmp_path / 'out.txt'}"],
                            capture_output=True, text=True)
    assert broken.returncode != 0 and "error_dlev_step" in broken.stderr
    absent = subprocess.run([str(WAVE), f"+params={tmp_path / 'none.txt'}", f"+codes={tmp_path / 'codes.txt'}",
                             "+mode=pulse", "+phase_steps=0", "+steps=10", f"+out={tmp_path / 'out.txt'}"],
                            capture_output=True, text=True)
    assert absent.returncode != 0 and "cannot open" in absent.stderr
