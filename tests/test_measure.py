import math
import pathlib

import numpy as np
import pytest

import measure
from measure import MeasureError

CASES = pathlib.Path(__file__).resolve().parent / "cases"
FREQUENCY = 2e6


def tone(time, amplitude, degrees, frequency=FREQUENCY, offset=1.0):
    return offset + amplitude * np.cos(2 * math.pi * frequency * time + math.radians(degrees))


def uneven_time(stop, seed=7):
    # variable steps, as a transient with a step control writes them
    steps = np.random.default_rng(seed).uniform(0.5e-9, 4e-9, size=int(stop / 1e-9))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


# phase sense

@pytest.mark.parametrize("degrees", [90.0, 45.0, 135.0, 170.0, 3.0])
def test_output_leading_gives_positive_phase(degrees):
    time = uneven_time(6e-6)
    result = measure.transfer(time, tone(time, 0.15, 0), tone(time, 0.15, degrees), FREQUENCY, 1e-6, 8)
    assert result["phase_deg"] == pytest.approx(degrees, abs=0.02)


@pytest.mark.parametrize("degrees", [90.0, 30.0])
def test_output_lagging_gives_negative_phase(degrees):
    time = uneven_time(6e-6)
    result = measure.transfer(time, tone(time, 0.15, 0), tone(time, 0.15, -degrees), FREQUENCY, 1e-6, 8)
    assert result["phase_deg"] == pytest.approx(-degrees, abs=0.02)


def test_swapped_edges_flip_the_sign():
    time = uneven_time(6e-6)
    vin, vout = tone(time, 0.15, 10), tone(time, 0.15, 97)
    forward = measure.transfer(time, vin, vout, FREQUENCY, 1e-6, 8)["phase_deg"]
    backward = measure.transfer(time, vout, vin, FREQUENCY, 1e-6, 8)["phase_deg"]
    assert forward == pytest.approx(87.0, abs=0.02)
    assert backward == pytest.approx(-87.0, abs=0.02)


def test_inverted_output_reads_180_not_minus_180():
    time = uneven_time(6e-6)
    result = measure.transfer(time, tone(time, 0.15, 0), tone(time, -0.15, 0), FREQUENCY, 1e-6, 8)
    assert result["phase_deg"] == pytest.approx(180.0, abs=0.02)


def test_phase_ignores_the_start_of_the_window():
    time = uneven_time(8e-6)
    vin, vout = tone(time, 0.15, 33), tone(time, 0.15, 123)
    early = measure.transfer(time, vin, vout, FREQUENCY, 0.3e-6, 8)["phase_deg"]
    late = measure.transfer(time, vin, vout, FREQUENCY, 2.77e-6, 8)["phase_deg"]
    assert early == pytest.approx(90.0, abs=0.02)
    assert late == pytest.approx(90.0, abs=0.02)


# gain

@pytest.mark.parametrize("ratio, decibels", [(2.0, 6.0206), (0.5, -6.0206), (1.0, 0.0)])
def test_gain_catches_a_factor_of_two(ratio, decibels):
    time = uneven_time(6e-6)
    result = measure.transfer(time, tone(time, 0.1, 0), tone(time, 0.1 * ratio, 90), FREQUENCY, 1e-6, 8)
    assert result["gain_db"] == pytest.approx(decibels, abs=0.01)


# distortion

def test_thd_of_known_harmonics():
    time = uneven_time(6e-6)
    vout = tone(time, 0.15, 90) + 0.003 * np.cos(2 * math.pi * 3 * FREQUENCY * time + 0.4)
    vout += 0.004 * np.cos(2 * math.pi * 2 * FREQUENCY * time)
    result = measure.transfer(time, tone(time, 0.15, 0), vout, FREQUENCY, 1e-6, 8)
    assert result["thd_pct"] == pytest.approx(100 * 0.005 / 0.15, rel=0.01)


def test_thd_of_a_pure_tone_is_small():
    time = np.linspace(0, 6e-6, 6001)
    result = measure.transfer(time, tone(time, 0.15, 0), tone(time, 0.15, 90), FREQUENCY, 1e-6, 8)
    assert result["thd_pct"] < 0.01


def test_harmonics_do_not_move_the_fitted_phase():
    time = uneven_time(6e-6)
    vout = tone(time, 0.15, 90) + 0.01 * np.cos(2 * math.pi * 3 * FREQUENCY * time)
    result = measure.transfer(time, tone(time, 0.15, 0), vout, FREQUENCY, 1e-6, 8)
    assert result["phase_deg"] == pytest.approx(90.0, abs=0.02)


# other tones

def test_one_megahertz_ripple_beside_the_signal():
    time = uneven_time(8e-6)
    value = tone(time, 0.15, 90) + tone(time, 0.002, 17, frequency=1e6, offset=0.0)
    amplitude = measure.tone_amplitude(time, value, 1e6, 1e-6, 5, 1e6, others=[2e6, 4e6, 6e6])
    assert amplitude == pytest.approx(0.002, rel=0.01)


def test_a_tone_that_is_no_multiple_of_the_base_is_refused():
    time = uneven_time(8e-6)
    with pytest.raises(MeasureError, match="whole multiple"):
        measure.tone_amplitude(time, tone(time, 0.1, 0), 1.5e6, 1e-6, 5, 1e6)


def test_a_window_of_partial_cycles_is_refused():
    time = uneven_time(8e-6)
    with pytest.raises(MeasureError, match="whole number"):
        measure.harmonics(time, tone(time, 0.1, 0), FREQUENCY, 1e-6, 2.5)


# time-domain helpers

def test_crossing_finds_rising_and_falling_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 0.0, 1.8, 1.8, 0.0])
    assert measure.crossing(time, value, 0.9) == pytest.approx(1.5)
    assert measure.crossing(time, value, 0.9, rising=False) == pytest.approx(3.5)
    with pytest.raises(MeasureError, match="no rising crossing"):
        measure.crossing(time, value, 0.9, after=2.5)


def test_mean_of_a_ramp_on_uneven_steps():
    time = np.array([0.0, 0.1, 0.5, 2.0])
    assert measure.mean(time, 3 * time, 0.0, 2.0) == pytest.approx(3.0)
    assert measure.mean(time, 3 * time, 0.2, 1.0) == pytest.approx(1.8)


@pytest.mark.parametrize("order", [1, -1])
def test_peak_to_peak_takes_both_unequal_extremes(order):
    time = np.arange(6.0)
    value = np.array([0.0, 0.7, -0.2, 0.1, -0.5, 0.0])[::order]
    assert measure.peak_to_peak(time, value, 0.0, 5.0) == pytest.approx(1.2)


# bad input

def test_clean_case_file():
    wave = measure.read_wrdata(CASES / "quadrature_2mhz.txt")
    result = measure.transfer(wave["time"], wave["v(vin)"], wave["v(vout)"], FREQUENCY, 0.5e-6, 6)
    assert result["phase_deg"] == pytest.approx(90.0, abs=0.05)
    assert result["gain_db"] == pytest.approx(0.0, abs=0.01)


def test_truncated_waveform_fails():
    wave = measure.read_wrdata(CASES / "truncated_2mhz.txt")
    with pytest.raises(MeasureError, match="truncated"):
        measure.transfer(wave["time"], wave["v(vin)"], wave["v(vout)"], FREQUENCY, 0.5e-6, 6)


def test_garbled_waveform_fails():
    with pytest.raises(MeasureError, match="not a number"):
        measure.read_wrdata(CASES / "garbled_2mhz.txt")


def test_waveform_with_a_short_row_fails():
    with pytest.raises(MeasureError, match="columns"):
        measure.read_wrdata(CASES / "short_row_2mhz.txt")


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        measure.read_wrdata(tmp_path / "absent.txt")


def test_empty_waveform_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(MeasureError, match="0 samples"):
        measure.read_wrdata(path)


def test_nan_in_a_waveform_fails(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text("time v(vout)\n0 1.0\n1e-9 nan\n2e-9 1.0\n")
    with pytest.raises(MeasureError, match="nan"):
        measure.read_wrdata(path)


def test_time_going_back_fails(tmp_path):
    path = tmp_path / "back.txt"
    path.write_text("time v(vout)\n0 1.0\n2e-9 1.0\n1e-9 1.0\n")
    with pytest.raises(MeasureError, match="does not increase"):
        measure.read_wrdata(path)


def test_flat_input_fails():
    time = uneven_time(6e-6)
    flat = np.full_like(time, 1.0)
    with pytest.raises(MeasureError, match="no component"):
        measure.transfer(time, flat, tone(time, 0.15, 90), FREQUENCY, 1e-6, 8)


def test_band_limited_peak_to_peak_keeps_the_tone_and_drops_a_spike():
    time = np.arange(0, 6e-6, 0.1e-9)
    tone = 50e-6 * np.sin(2 * np.pi * 2e6 * time) + 20e-6 * np.sin(2 * np.pi * 6e6 * time)
    spike = np.where(np.abs(time - 1.1e-6) < 0.5e-9, 200e-6, 0.0)
    clean = measure.band_limited_peak_to_peak(time, tone, 2e6, 0.0, 10, 20e6)
    assert clean == pytest.approx(np.ptp(tone), rel=2e-3)
    spiked = measure.band_limited_peak_to_peak(time, tone + spike, 2e6, 0.0, 10, 20e6)
    assert spiked == pytest.approx(clean, rel=0.05)
    assert measure.peak_to_peak(time, tone + spike, 0.0, 5.9e-6) > 2 * clean


def test_band_limited_peak_to_peak_refuses_a_short_waveform():
    time = np.arange(0, 3e-6, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.band_limited_peak_to_peak(time, np.sin(2 * np.pi * 2e6 * time), 2e6, 0.0, 12, 20e6)
