import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from denharm import measure

CASES = Path(__file__).resolve().parent / "cases"

# ideal 50% square wave: Hn = 1/n for odd n, so H3 is 20 log10(1/3)
SQUARE_H3_DBC = 20 * math.log10(1 / 3)
SQUARE_THD_DBC = 10 * math.log10(sum(1 / n**2 for n in (3, 5, 7, 9, 11, 13)))


def figures(name):
    time, columns, _ = measure.read_wave(CASES / name)
    return measure.top_figures(time, columns[:, 0], columns[:, 1])


def test_square_wave_harmonics():
    result = figures("square.txt")
    assert result["h3_i_dbc"] == pytest.approx(-9.54, abs=0.02)
    assert result["h3_i_dbc"] == pytest.approx(SQUARE_H3_DBC, abs=0.02)
    assert result["thd_i_dbc"] == pytest.approx(-7.03, abs=0.02)
    assert result["thd_i_dbc"] == pytest.approx(SQUARE_THD_DBC, abs=0.02)
    assert result["h5_i_dbc"] == pytest.approx(20 * math.log10(1 / 5), abs=0.02)
    assert result["hd2_i_dbc"] < -100
    # levels -0.1 V and 0.9 V: the fundamental is 4/pi of the 0.5 V half swing
    assert result["fund_i_mv"] == pytest.approx(4 / math.pi * 500, rel=1e-3)


def test_square_wave_quadrature():
    result = figures("square.txt")
    assert result["iq_phase_error_deg"] == pytest.approx(0.0, abs=0.01)


def test_phase_error_sign():
    assert figures("lag_90p7_i_worse.txt")["iq_phase_error_deg"] == pytest.approx(0.7, abs=0.01)
    assert figures("lag_89p3_q_worse.txt")["iq_phase_error_deg"] == pytest.approx(-0.7, abs=0.01)


def test_swapped_pins_read_as_half_a_turn_out():
    # Q leads I by 90.7 degrees here, so the error is 180 - 0.7
    error = figures("swapped.txt")["iq_phase_error_deg"]
    assert error == pytest.approx(179.3, abs=0.01)
    assert abs(error) > 1


def test_worst_thd_takes_either_pin():
    i_worse = figures("lag_90p7_i_worse.txt")
    assert i_worse["thd_i_dbc"] == pytest.approx(-40.0, abs=0.02)
    assert i_worse["thd_q_dbc"] == pytest.approx(-55.0, abs=0.02)
    assert i_worse["thd_worst_dbc"] == i_worse["thd_i_dbc"]

    q_worse = figures("lag_89p3_q_worse.txt")
    assert q_worse["thd_i_dbc"] == pytest.approx(-58.0, abs=0.02)
    assert q_worse["thd_q_dbc"] == pytest.approx(-45.0, abs=0.02)
    assert q_worse["thd_worst_dbc"] == q_worse["thd_q_dbc"]
    assert q_worse["hd2_i_dbc"] == pytest.approx(-58.0, abs=0.02)


def test_fundamental_amplitudes():
    result = figures("lag_89p3_q_worse.txt")
    assert result["fund_i_mv"] == pytest.approx(200.0, abs=0.1)
    assert result["fund_q_mv"] == pytest.approx(210.0, abs=0.1)


def test_truncated_record_fails():
    with pytest.raises(measure.MeasureError, match="whole periods"):
        figures("truncated.txt")


def test_garbled_record_fails():
    with pytest.raises(measure.MeasureError, match="not a number"):
        figures("garbled.txt")


def test_missing_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such"):
        measure.read_wave(tmp_path / "wave.txt")


@pytest.mark.parametrize("name", ["truncated.txt", "garbled.txt"])
def test_command_exits_nonzero_on_bad_record(name):
    run = subprocess.run(
        [sys.executable, "-m", "denharm.measure", "top", str(CASES / name)],
        capture_output=True, text=True, cwd=CASES.parent.parent,
    )
    assert run.returncode != 0
    assert "measure:" in run.stderr
    assert " = " not in run.stdout


def test_command_prints_figures():
    run = subprocess.run(
        [sys.executable, "-m", "denharm.measure", "top", str(CASES / "square.txt")],
        capture_output=True, text=True, cwd=CASES.parent.parent, check=True,
    )
    lines = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(lines["thd_worst_dbc"]) == pytest.approx(-7.03, abs=0.02)


def test_summer_hd3():
    time, columns, _ = measure.read_wave(CASES / "lag_90p7_i_worse.txt")
    result = measure.summer_figures(time, columns[:, 0], columns[:, 1])
    assert result["hd3_i_dbc"] == pytest.approx(-40.0, abs=0.02)
    assert result["hd3_q_dbc"] == pytest.approx(-55.0, abs=0.02)
    assert result["hd3_worst_dbc"] == result["hd3_i_dbc"]


def test_one_period_gives_the_same_square_harmonics():
    run = subprocess.run(
        [sys.executable, "-m", "denharm.measure", "top", "--periods", "1", str(CASES / "square.txt")],
        capture_output=True, text=True, cwd=CASES.parent.parent, check=True,
    )
    lines = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(lines["h3_i_dbc"]) == pytest.approx(-9.54, abs=0.02)


def settle(name, early_end=2.0e-6, late_end=None):
    time, columns, _ = measure.read_wave(CASES / name)
    return measure.settle_figures(
        time, columns[:, 0], columns[:, 1], early_end=early_end, late_end=late_end or time[-1]
    )


def test_settle_windows_see_each_side_of_the_change():
    result = settle("settling_i_worse.txt")
    assert result["early_h2_i_dbc"] == pytest.approx(-50.0, abs=0.02)
    assert result["late_h2_i_dbc"] == pytest.approx(-60.0, abs=0.02)
    assert result["early_h4_q_dbc"] == pytest.approx(-70.0, abs=0.02)
    assert result["late_h4_q_dbc"] == pytest.approx(-64.0, abs=0.02)
    assert result["early_fund_i_mv"] == pytest.approx(200.0, rel=1e-3)


def test_settle_change_is_the_difference_phasor():
    # H2 of I falls from -50 to -60 dBc in phase, so it loses 10^-2.5 - 10^-3 of the fundamental
    result = settle("settling_i_worse.txt")
    lost = 20 * math.log10(10 ** -2.5 - 10 ** -3)
    assert result["change_h2_i_dbc"] == pytest.approx(lost, abs=0.05)
    assert result["harmonic_change_dbc"] == pytest.approx(lost, abs=0.05)
    gained = 20 * math.log10(10 ** -2.5 - 10 ** -3.1)
    assert settle("settling_q_worse.txt")["harmonic_change_dbc"] == pytest.approx(gained, abs=0.05)


def test_settle_window_past_the_record_fails():
    with pytest.raises(measure.MeasureError):
        settle("settling_i_worse.txt", late_end=5.0e-6)


def test_settle_command_needs_both_windows():
    run = subprocess.run(
        [sys.executable, "-m", "denharm.measure", "settle", "--early-end", "2e-6", str(CASES / "settling_i_worse.txt")],
        capture_output=True, text=True, cwd=CASES.parent.parent,
    )
    assert run.returncode != 0


def compare(reference_name, record_name, **windows):
    records = []
    for name, end in ((reference_name, windows.get("reference_end")), (record_name, windows.get("end"))):
        time, columns, _ = measure.read_wave(CASES / name)
        records.append((time, columns[:, 0], columns[:, 1], windows.get("periods", 2), end))
    return measure.compare_figures(*records)


def test_compare_matches_the_settle_change():
    result = compare("settling_i_worse.txt", "settling_i_worse.txt", reference_end=2.0e-6)
    lost = 20 * math.log10(10 ** -2.5 - 10 ** -3)
    assert result["change_h2_i_dbc"] == pytest.approx(lost, abs=0.05)
    assert result["harmonic_change_dbc"] == pytest.approx(lost, abs=0.05)


def test_compare_signs_follow_the_order():
    # I: 200 mV in both, Q: 190 then 210 mV; the I/Q error goes from +0.7 to -0.7 degree
    forward = compare("lag_90p7_i_worse.txt", "lag_89p3_q_worse.txt")
    assert forward["fund_change_i_mv"] == pytest.approx(0.0, abs=0.05)
    assert forward["fund_change_q_mv"] == pytest.approx(20.0, abs=0.05)
    assert forward["fund_change_mv"] == pytest.approx(20.0, abs=0.05)
    assert forward["iq_phase_change_deg"] == pytest.approx(-1.4, abs=0.01)
    backward = compare("lag_89p3_q_worse.txt", "lag_90p7_i_worse.txt")
    assert backward["fund_change_q_mv"] == pytest.approx(-20.0, abs=0.05)
    assert backward["fund_change_mv"] == pytest.approx(20.0, abs=0.05)
    assert backward["iq_phase_change_deg"] == pytest.approx(1.4, abs=0.01)


def test_compare_of_a_record_with_itself_is_empty():
    result = compare("lag_90p7_i_worse.txt", "lag_90p7_i_worse.txt")
    assert result["harmonic_change_dbc"] < -250
    assert result["iq_phase_change_deg"] == 0


def test_compare_command_needs_a_reference():
    run = subprocess.run(
        [sys.executable, "-m", "denharm.measure", "compare", str(CASES / "square.txt")],
        capture_output=True, text=True, cwd=CASES.parent.parent,
    )
    assert run.returncode != 0
    assert "reference" in run.stderr


def test_compare_command_fails_on_a_garbled_reference():
    run = subprocess.run(
        [sys.executable, "-m", "denharm.measure", "compare", str(CASES / "square.txt"),
         "--reference", str(CASES / "garbled.txt")],
        capture_output=True, text=True, cwd=CASES.parent.parent,
    )
    assert run.returncode != 0
    assert " = " not in run.stdout


def test_post_periods():
    assert measure.post_periods("python3 -m denharm.measure top --periods 1") == 1
    assert measure.post_periods("python3 -m denharm.measure top --periods=3") == 3
    assert measure.post_periods("python3 -m denharm.measure top") == measure.PERIODS


def test_post_periods_garbled():
    with pytest.raises(IndexError):
        measure.post_periods("python3 -m denharm.measure top --periods")
    with pytest.raises(ValueError):
        measure.post_periods("python3 -m denharm.measure top --periods one")


# BAND PLAN
def write_square(folder, f0, periods=3, points=4096):
    """A 10 kHz-style record: a square wave of 0/0.8 V on I and the same lagging 90 degrees on Q."""
    time = np.arange(points * periods) / (points * f0)
    i_signal = 0.8 * (np.mod(time * f0, 1.0) < 0.5)
    q_signal = 0.8 * (np.mod(time * f0 - 0.25, 1.0) < 0.5)
    rows = ["time v(out_i) v(out_q)"] + [f"{t:.12e} {a:.6e} {b:.6e}" for t, a, b in zip(time, i_signal, q_signal)]
    wave = folder / "wave.txt"
    wave.write_text("\n".join(rows) + "\n")
    return wave


def test_plan_frequency_sets_the_harmonics(tmp_path):
    wave = write_square(tmp_path, 10e3)
    (tmp_path / "plan.txt").write_text("f0_hz 1E+04\n")
    run = subprocess.run([sys.executable, "-m", "denharm.measure", "top", "--periods", "1", "--plan", str(wave)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    found = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(found["h3_i_dbc"]) == pytest.approx(SQUARE_H3_DBC, abs=0.05)
    assert float(found["fund_i_mv"]) == pytest.approx(4 / math.pi * 400, rel=2e-3)
    assert float(found["iq_phase_error_deg"]) == pytest.approx(0.0, abs=0.2)


def test_plan_frequency_twice_too_high_finds_no_fundamental_line(tmp_path):
    wave = write_square(tmp_path, 10e3)
    (tmp_path / "plan.txt").write_text("f0_hz 2E+04\n")
    time, columns, _ = measure.read_wave(wave)
    right = measure.top_figures(time, columns[:, 0], columns[:, 1], periods=1, f0=10e3)
    wrong = measure.top_figures(time, columns[:, 0], columns[:, 1], periods=1, f0=20e3)
    assert wrong["fund_i_mv"] < 0.5 * right["fund_i_mv"]


@pytest.mark.parametrize("text", [None, "", "f0_hz\n", "f0 1e4\n", "f0_hz ten\n", "f0_hz -1e4\n"])
def test_missing_or_garbled_plan_fails(tmp_path, text):
    wave = write_square(tmp_path, 10e3)
    if text is not None:
        (tmp_path / "plan.txt").write_text(text)
    run = subprocess.run([sys.executable, "-m", "denharm.measure", "top", "--periods", "1", "--plan", str(wave)],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "plan" in run.stderr
