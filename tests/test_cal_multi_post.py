import math

import numpy as np
import pytest

import cal_multi_post
from measure import MeasureError

VDD = 1.8


def step(time, at, high=VDD):
    return np.where(time >= at, high, 0.0)


def strobes(time, section, flip=()):
    """Clock low for the last 1 us of each 16 us, filt - ref 20 mV apart in alternating sign, and cmp
    latching that sign at each fall, except at the strobes in flip."""
    falls = np.arange(15e-6, time[-1], 16e-6)
    difference = np.zeros_like(time)
    latched = np.zeros_like(time)
    for k, fall in enumerate(falls):
        difference[time >= fall - 8e-6] = 0.02 * (-1) ** k
        high = (k % 2 == 0) != (k in flip)
        latched[time >= fall + 50e-9] = VDD if high else 0.0
    return {f"v(xdut.xsection_{section}.ref)": np.full_like(time, VDD / 2),
            f"v(xdut.xsection_{section}.filt)": VDD / 2 + difference,
            f"v(cmp_{section})": latched}


def multiphase_wave(lead_a=60.4, lead_b=89.6, codes=(18, 21), done_at=(144e-6, 144e-6), errors=(0, 0),
                    gain_b=1.0, flip_b=()):
    time = np.arange(0, 155e-6, 2.5e-9)
    omega = 2 * math.pi * 2e6
    wave = {
        "time": time,
        "v(vin)": 1 + 0.15 * np.cos(omega * time),
        "v(vout_a)": 1 + 0.15 * np.cos(omega * time + np.radians(lead_a)),
        "v(vout_b)": 1 + 0.15 * gain_b * np.cos(omega * time + np.radians(lead_a + lead_b)),
        "v(vcm)": 1 + 60e-6 * np.sin(omega * time),
        "i(vdd)": np.where(time >= 20e-6, -414e-6, -300e-6),
        "v(en)": step(time, 20e-6),
        "v(done)": step(time, max(done_at)),
        "v(cal_error)": step(time, max(done_at), VDD * max(errors)),
        "v(clk)": np.where((time % 16e-6) >= 15e-6, 0.0, VDD),
    }
    for section, code, done, error in zip("ab", codes, done_at, errors):
        wave[f"v(done_{section})"] = step(time, done)
        wave[f"v(cal_error_{section})"] = step(time, done, VDD * error)
        for bit in range(6):
            wave[f"v(code_{section}{bit})"] = np.full_like(time, VDD if code >> bit & 1 else 0.0)
    wave.update(strobes(time, "a"))
    wave.update(strobes(time, "b", flip_b))
    return wave


def test_phases_of_both_sections_and_the_sum():
    result = cal_multi_post.figures(multiphase_wave(), VDD)
    assert result["phase_a_deg"] == pytest.approx(60.4, abs=0.05)
    assert result["phase_ba_deg"] == pytest.approx(89.6, abs=0.05)
    assert result["phase_b_deg"] == pytest.approx(150.0, abs=0.05)
    assert result["gain_a_db"] == pytest.approx(0.0, abs=0.01)
    assert result["cal_time_us"] == pytest.approx(124.0, abs=0.01)
    assert (result["code_a"], result["code_b"], result["code_difference"]) == (18, 21, 3)
    assert result["idd_ua"] == pytest.approx(414.0, rel=1e-3)
    assert result["wrong_decisions_a"] == 0 and result["wrong_decisions_b"] == 0
    assert result["vcm_ripple_mv"] == pytest.approx(0.12, rel=0.01)


def test_both_at_90_reads_180_and_not_its_wrap():
    result = cal_multi_post.figures(multiphase_wave(lead_a=90.3, lead_b=90.4), VDD)
    assert result["phase_b_deg"] == pytest.approx(180.7, abs=0.05)
    result = cal_multi_post.figures(multiphase_wave(lead_a=89.6, lead_b=89.9), VDD)
    assert result["phase_b_deg"] == pytest.approx(179.5, abs=0.05)


def test_gain_of_vout_b_against_vin():
    result = cal_multi_post.figures(multiphase_wave(gain_b=10 ** (-0.5 / 20)), VDD)
    assert result["gain_b_db"] == pytest.approx(-0.5, abs=0.01)


def test_pair_done_is_the_later_section():
    result = cal_multi_post.figures(multiphase_wave(done_at=(144e-6, 140e-6)), VDD)
    assert result["cal_time_us"] == pytest.approx(124.0, abs=0.01)
    assert result["done_b_us"] == pytest.approx(120.0, abs=0.01)


def test_a_wrong_strobe_of_b_is_counted():
    result = cal_multi_post.figures(multiphase_wave(flip_b=(3,)), VDD)
    assert result["wrong_decisions_b"] == 1
    assert result["wrong_decisions_a"] == 0


def test_flags_of_each_section():
    result = cal_multi_post.figures(multiphase_wave(errors=(0, 1)), VDD, with_input=False)
    assert (result["cal_error_a"], result["cal_error_b"], result["cal_error"]) == (0, 1, 1)
    assert "phase_b_deg" not in result


def test_no_done_is_an_error():
    wave = multiphase_wave()
    wave["v(done)"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasureError):
        cal_multi_post.figures(wave, VDD)


def test_a_missing_vector_is_an_error():
    wave = multiphase_wave()
    del wave["v(cmp_b)"]
    with pytest.raises(KeyError):
        cal_multi_post.figures(wave, VDD)
