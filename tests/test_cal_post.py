import math

import numpy as np
import pytest

import cal_post
from measure import MeasureError

VDD = 1.8


def step(time, at, high=VDD):
    return np.where(time >= at, high, 0.0)


def calibration_wave(code=25, lead_before=70.0, lead_after=90.5, done_at=144e-6, error=0, stop=155e-6,
                     input_start=0.0, first_decision=64e-6):
    time = np.arange(0, stop, 2.5e-9)
    omega = 2 * math.pi * 2e6
    lead = np.where(time < first_decision, lead_before, lead_after)
    present = time >= input_start
    wave = {
        "time": time,
        "v(vin)": np.where(present, 1 + 0.15 * np.cos(omega * time), 1.0),
        "v(vout)": np.where(present, 1 + 0.15 * np.cos(omega * time + np.radians(lead)), 1.0),
        "v(vcm)": 1 + 50e-6 * np.sin(omega * time),
        "i(vdd)": np.where(time >= 20e-6, -210e-6, -150e-6),
        "v(en)": step(time, 20e-6),
        "v(done)": step(time, done_at),
        "v(cal_error)": step(time, done_at, VDD * error),
    }
    for bit in range(6):
        wave[f"v(code{bit})"] = np.full_like(time, VDD if code >> bit & 1 else 0.0)
    add_strobes(wave)
    return wave


def add_strobes(wave, differences=None, flip=()):
    """Clock low for the last 1 us of each 16 us, filt - ref alternating in sign and 20 mV apart,
    and cmp latching its sign at each fall, except at the strobes in flip."""
    time = wave["time"]
    falls = np.arange(15e-6, time[-1], 16e-6)
    if differences is None:
        differences = [0.02 * (-1) ** k for k in range(falls.size)]
    wave["v(clk)"] = np.where((time % 16e-6) >= 15e-6, 0.0, VDD)
    difference = np.zeros_like(time)
    latched = np.zeros_like(time)
    for k, fall in enumerate(falls):
        after = time >= fall - 8e-6
        difference[after] = differences[k]
        high = (differences[k] > 0) != (k in flip)
        latched[time >= fall + 50e-9] = VDD if high else 0.0
    wave["v(xdut.ref)"] = np.full_like(time, VDD / 2)
    wave["v(xdut.filt)"] = VDD / 2 + difference
    wave["v(cmp)"] = latched


def test_figures_of_a_calibration():
    result = cal_post.figures(calibration_wave(), VDD)
    assert result["phase_before_deg"] == pytest.approx(70.0, abs=0.05)
    assert result["phase_deg"] == pytest.approx(90.5, abs=0.05)
    assert result["gain_db"] == pytest.approx(0.0, abs=0.01)
    assert result["thd_pct"] < 0.05
    assert result["cal_time_us"] == pytest.approx(124.0, abs=0.01)
    assert result["code"] == 25
    assert result["cal_error"] == 0
    assert result["idd_ua"] == pytest.approx(210.0, rel=1e-3)
    assert result["vcm_ripple_mv"] == pytest.approx(0.1, rel=0.01)


@pytest.mark.parametrize("lead, error", [(90.5, 0.5), (88.7, -1.3)])
def test_phase_error_is_signed_distance_from_90(lead, error):
    result = cal_post.figures(calibration_wave(lead_after=lead), VDD)
    assert result["phase_error_deg"] == pytest.approx(error, abs=0.05)
    assert result["phase_error_deg"] == pytest.approx(result["phase_deg"] - 90.0, abs=1e-9)


@pytest.mark.parametrize("lead, error", [(60.4, 0.4), (58.9, -1.1)])
def test_phase_error_at_60_is_signed_distance_from_60(lead, error):
    result = cal_post.figures(calibration_wave(lead_after=lead), VDD, target_deg=60.0)
    assert result["phase_deg"] == pytest.approx(lead, abs=0.05)
    assert result["phase_error_deg"] == pytest.approx(error, abs=0.05)


def test_target_other_than_60_or_90_is_refused(monkeypatch, capsys):
    monkeypatch.setattr("sys.argv", ["cal_post.py", "--target", "45"])
    with pytest.raises(SystemExit):
        cal_post.main()
    assert "--target" in capsys.readouterr().err


def test_decisions_that_follow_filt_and_ref_pass():
    result = cal_post.figures(calibration_wave(), VDD)
    assert result["strobes_checked"] == 8
    assert result["wrong_decisions"] == 0


@pytest.mark.parametrize("flip", [(2,), (3, 5)])
def test_decision_against_filt_and_ref_is_counted(flip):
    wave = calibration_wave()
    add_strobes(wave, flip=flip)
    assert cal_post.figures(wave, VDD)["wrong_decisions"] == len(flip)


def test_decision_within_the_margin_is_not_judged():
    wave = calibration_wave()
    add_strobes(wave, differences=[0.002] * 10, flip=(4,))
    with pytest.raises(MeasureError):
        cal_post.figures(wave, VDD)
    add_strobes(wave, differences=[0.002] * 4 + [0.03] + [0.002] * 5, flip=(2,))
    result = cal_post.figures(wave, VDD)
    assert (result["strobes_checked"], result["wrong_decisions"]) == (1, 0)


@pytest.mark.parametrize("code", [0, 1, 32, 63])
def test_code_bits_are_read_in_order(code):
    assert cal_post.figures(calibration_wave(code=code), VDD)["code"] == code


def test_flag_is_read():
    assert cal_post.figures(calibration_wave(code=63, error=1), VDD)["cal_error"] == 1


def test_no_input_run_gives_no_phase():
    wave = calibration_wave()
    wave["v(vin)"] = np.full_like(wave["time"], 1.0)
    result = cal_post.figures(wave, VDD, with_input=False)
    assert "phase_deg" not in result
    assert result["cal_time_us"] == pytest.approx(124.0, abs=0.01)


def test_late_input_is_measured_after_it_starts():
    wave = calibration_wave(done_at=200e-6, stop=215e-6, input_start=90e-6, first_decision=128e-6)
    with pytest.raises(MeasureError, match="no component"):
        cal_post.figures(wave, VDD)
    result = cal_post.figures(wave, VDD, input_start=70e-6)
    assert result["phase_before_deg"] == pytest.approx(70.0, abs=0.05)
    assert result["phase_deg"] == pytest.approx(90.5, abs=0.05)
    assert result["cal_time_us"] == pytest.approx(180.0, abs=0.01)


def test_search_that_never_ends_fails():
    with pytest.raises(MeasureError, match="no rising crossing"):
        cal_post.figures(calibration_wave(done_at=1.0), VDD)


def test_run_cut_short_after_done_fails():
    wave = calibration_wave()
    keep = wave["time"] < 148e-6
    with pytest.raises(MeasureError, match="truncated"):
        cal_post.figures({name: values[keep] for name, values in wave.items()}, VDD)


def test_missing_vector_is_reported(tmp_path, monkeypatch, capsys):
    (tmp_path / "cal_wave.txt").write_text("time v(vin)\n0 1\n1e-9 1\n2e-9 1\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr("sys.argv", ["cal_post.py"])
    assert cal_post.main() == 1
    assert "no vector" in capsys.readouterr().err


def test_missing_supply_setting_is_reported(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setattr("sys.argv", ["cal_post.py"])
    assert cal_post.main() == 2
    assert "SIGNOFF_VDD" in capsys.readouterr().err
