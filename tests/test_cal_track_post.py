import math

import numpy as np
import pytest

import cal_post
from measure import MeasureError
from test_cal_post import add_strobes

VDD = 1.8
DONE = 144e-6
STEP = 156e-6


def tracking_wave(steps=((208e-6, 20), (272e-6, 19)), first_code=21, leads=(89.6, 92.4, 91.3, 90.1), stop=340e-6):
    """Code first_code at done, then each (time, code) of steps; the output leads by one of leads
    in each stretch: before the iref step, after it, then after each code step."""
    time = np.arange(0, stop, 2.5e-9)
    omega = 2 * math.pi * 2e6
    code = np.full(len(time), first_code)
    lead = np.where(time < STEP, leads[0], leads[1])
    for number, (moment, value) in enumerate(steps):
        code = np.where(time >= moment, value, code)
        lead = np.where(time >= moment, leads[2 + number], lead)
    wave = {
        "time": time,
        "v(vin)": 1 + 0.15 * np.cos(omega * time),
        "v(vout)": 1 + 0.15 * np.cos(omega * time + np.radians(lead)),
        "v(vcm)": 1 + 20e-6 * np.sin(omega * time),
        "i(vdd)": np.where(time >= DONE, -230e-6, -200e-6),
        "v(en)": np.where(time >= 20e-6, VDD, 0.0),
        "v(done)": np.where(time >= DONE, VDD, 0.0),
        "v(cal_error)": np.zeros(len(time)),
    }
    for bit in range(6):
        wave[f"v(code{bit})"] = np.where((code >> bit) & 1, VDD, 0.0)
    add_strobes(wave)
    return wave


def test_figures_of_a_tracking_run():
    result = cal_post.tracking_figures(tracking_wave(), VDD, STEP)
    assert (result["strobes_checked"], result["wrong_decisions"]) == (20, 0)
    assert result["code_at_done"] == 21
    assert result["code"] == 19
    assert result["code_steps"] == 2
    assert result["phase_held_deg"] == pytest.approx(89.6, abs=0.05)
    assert result["phase_stepped_deg"] == pytest.approx(92.4, abs=0.05)
    assert result["phase_deg"] == pytest.approx(90.1, abs=0.05)
    assert result["return_deg"] == pytest.approx(0.5, abs=0.05)
    assert result["last_step_us"] == pytest.approx(128.0, abs=0.01)
    assert result["idd_ua"] == pytest.approx(230.0, rel=1e-3)
    assert result["gain_db"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("held, final", [(89.6, 88.4), (88.4, 89.6)])
def test_return_is_a_distance_either_way(held, final):
    result = cal_post.tracking_figures(tracking_wave(leads=(held, 92.4, 91.3, final)), VDD, STEP)
    assert result["return_deg"] == pytest.approx(1.2, abs=0.05)


def test_a_run_without_steps_counts_none():
    result = cal_post.tracking_figures(tracking_wave(steps=(), leads=(89.6, 92.4)), VDD, STEP)
    assert result["code_steps"] == 0
    assert result["return_deg"] == pytest.approx(2.8, abs=0.05)
    assert "last_step_us" not in result


def test_a_step_inside_a_window_fails():
    with pytest.raises(MeasureError, match="changes within the window"):
        cal_post.tracking_figures(tracking_wave(steps=((189e-6, 20),)), VDD, STEP)


def test_a_jump_of_two_codes_fails():
    with pytest.raises(MeasureError, match="more than one lsb"):
        cal_post.tracking_figures(tracking_wave(steps=((208e-6, 19),)), VDD, STEP)


def test_done_too_late_for_the_held_window_fails():
    wave = tracking_wave()
    wave["v(done)"] = np.where(wave["time"] >= 150e-6, VDD, 0.0)
    with pytest.raises(MeasureError, match="no window before the step"):
        cal_post.tracking_figures(wave, VDD, STEP)


def test_truncated_run_fails():
    wave = {name: value[: len(value) // 3] for name, value in tracking_wave().items()}
    with pytest.raises(MeasureError):
        cal_post.tracking_figures(wave, VDD, STEP)


def test_missing_vector_fails():
    wave = tracking_wave()
    del wave["v(code3)"]
    with pytest.raises(KeyError):
        cal_post.tracking_figures(wave, VDD, STEP)
