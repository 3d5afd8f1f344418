import numpy as np
import pytest

from model import allpass, blocks
from model.calibration import Table, chi_square_quantile, dac_current, independent_draws, search, sigma_bound, yield_pct

C = 4e-12
FREQUENCY = 2e6
GM = 2 * np.pi * FREQUENCY * C
GM60 = GM * np.tan(np.radians(30))


def linear_curves(gm1, gm2, cases=1):
    voltage = np.arange(0.5, 1.5001, 0.01)
    sink_vin = np.tile(gm1 * (voltage - allpass.VCM), (cases, 1))
    sink_z = np.tile(gm2 * (voltage - allpass.VCM), (cases, 1))
    return allpass.Curves(voltage, sink_vin, sink_z, np.full(cases, gm1), np.full(cases, gm2))


def test_ideal_vdta_gives_90_degrees_at_gm_equal_to_2_pi_f_c():
    response = allpass.transfer(FREQUENCY, C, 0, GM, GM, 0)
    assert allpass.phase_deg(response) == pytest.approx(90, abs=1e-9)
    assert abs(response) == pytest.approx(1, abs=1e-12)


def test_ideal_vdta_in_time_domain_gives_90_degrees_fundamental_and_edges():
    curves = linear_curves(GM, GM)
    time, vin, z = allpass.steady_state(curves, [C], [C], FREQUENCY, 0.15)
    assert allpass.fundamental_phase_deg(time, vin, z, FREQUENCY)[0] == pytest.approx(90, abs=0.01)
    assert allpass.fundamental_gain_db(time, vin, z, FREQUENCY)[0] == pytest.approx(0, abs=0.01)
    assert allpass.edge_phase_deg(time, vin[0], z[0], FREQUENCY) == pytest.approx(90, abs=0.05)


def test_ideal_vdta_gives_60_degrees_at_gm_equal_to_2_pi_f_c_tan_30():
    response = allpass.transfer(FREQUENCY, C, 0, GM60, GM60, 0)
    assert allpass.phase_deg(response) == pytest.approx(60, abs=1e-9)
    assert abs(response) == pytest.approx(1, abs=1e-12)


def test_seven_units_for_four_give_about_60_degrees_at_the_gm_of_90():
    response = allpass.transfer(FREQUENCY, 1.75 * C, 0, GM, GM, 0)
    assert allpass.phase_deg(response) == pytest.approx(180 - 2 * np.degrees(np.arctan(1.75)), abs=1e-9)
    assert allpass.phase_deg(response) == pytest.approx(60, abs=1)


def test_ideal_vdta_in_time_domain_gives_60_degrees_fundamental_and_edges():
    curves = linear_curves(GM60, GM60)
    time, vin, z = allpass.steady_state(curves, [C], [C], FREQUENCY, 0.15)
    assert allpass.fundamental_phase_deg(time, vin, z, FREQUENCY)[0] == pytest.approx(60, abs=0.01)
    assert allpass.fundamental_gain_db(time, vin, z, FREQUENCY)[0] == pytest.approx(0, abs=0.01)
    assert allpass.edge_phase_deg(time, vin[0], z[0], FREQUENCY) == pytest.approx(60, abs=0.05)


def test_phase_rises_with_gm_and_halving_gm_is_not_missed():
    low = allpass.phase_deg(allpass.transfer(FREQUENCY, C, 0, GM / 2, GM / 2, 0))
    assert low == pytest.approx(180 - 2 * np.degrees(np.arctan(2)), abs=1e-9)
    assert low < 90


def test_parasitic_capacitance_lowers_phase_and_gain():
    plain = allpass.transfer(FREQUENCY, C, 0, GM, GM, 0)
    loaded = allpass.transfer(FREQUENCY, C, 0.3e-12, GM, GM, 0)
    assert allpass.phase_deg(loaded) < allpass.phase_deg(plain)
    assert abs(loaded) < abs(plain)

    curves = linear_curves(GM, GM, cases=2)
    time, vin, z = allpass.steady_state(curves, [C, C], [C, 1.08 * C], FREQUENCY, 0.15)
    phase = allpass.fundamental_phase_deg(time, vin, z, FREQUENCY)
    gain = allpass.fundamental_gain_db(time, vin, z, FREQUENCY)
    assert phase[1] < phase[0] - 1
    assert gain[1] < gain[0]


def test_source_resistance_lowers_the_swing_at_vin():
    response = allpass.transfer(FREQUENCY, C, 0, GM, GM, 0)
    assert allpass.source_amplitude_at_vin(0.15, 1e3, FREQUENCY, C, response) == pytest.approx(0.14265, abs=2e-5)
    assert allpass.source_amplitude_at_vin(0.15, 0.0, FREQUENCY, C, response) == pytest.approx(0.15)


def test_parasitic_conductance_lowers_gain():
    plain = allpass.transfer(FREQUENCY, C, 0, GM, GM, 0)
    lossy = allpass.transfer(FREQUENCY, C, 0, GM, GM, 0.05 * GM)
    assert abs(lossy) < abs(plain)


def test_edge_phase_is_the_xor_duty_for_a_lead_and_a_lag():
    time = np.linspace(0, 2 / FREQUENCY, 4001)
    vin = allpass.VCM + 0.15 * np.sin(2 * np.pi * FREQUENCY * time)
    lead = allpass.VCM + 0.15 * np.sin(2 * np.pi * FREQUENCY * time + np.radians(60))
    lag = allpass.VCM + 0.15 * np.sin(2 * np.pi * FREQUENCY * time - np.radians(60))
    assert allpass.edge_phase_deg(time, vin, lead, FREQUENCY) == pytest.approx(60, abs=0.1)
    assert allpass.edge_phase_deg(time, vin, lag, FREQUENCY) == pytest.approx(60, abs=0.1)
    wide = allpass.VCM + 0.15 * np.sin(2 * np.pi * FREQUENCY * time + np.radians(120))
    assert allpass.edge_phase_deg(time, vin, wide, FREQUENCY) == pytest.approx(120, abs=0.1)


def test_squarer_offsets_cancel_on_sines():
    time = np.linspace(0, 2 / FREQUENCY, 8001)
    vin = allpass.VCM + 0.15 * np.sin(2 * np.pi * FREQUENCY * time)
    vout = allpass.VCM + 0.15 * np.sin(2 * np.pi * FREQUENCY * time + np.radians(90))
    shifted = allpass.edge_phase_deg(time, vin, vout, FREQUENCY, offset_in=0.005, offset_out=-0.004)
    assert shifted == pytest.approx(90, abs=0.05)


def test_a_node_outside_the_curves_fails():
    curves = linear_curves(GM, GM)
    with pytest.raises(ValueError):
        allpass.steady_state(curves, [C], [C], FREQUENCY, 0.8)


def test_search_lands_on_the_last_code_at_or_below_the_trip_point():
    phase_of_code = lambda trial, previous: 2.0 * trial
    assert search(phase_of_code, lambda step: np.full(1, 90.5))[0] == 45
    assert search(phase_of_code, lambda step: np.full(1, 90.0))[0] == 45
    assert search(phase_of_code, lambda step: np.full(1, -1.0))[0] == 0
    assert search(phase_of_code, lambda step: np.full(1, 1e3))[0] == 63


def test_search_with_the_inverted_sense_lands_on_the_last_code_at_or_below_the_trip_point():
    phase_of_code = lambda trial, previous: 1.5 * trial
    assert search(phase_of_code, lambda step: np.full(1, 60.5), sense=-1)[0] == 40
    assert search(phase_of_code, lambda step: np.full(1, 59.9), sense=-1)[0] == 39
    assert search(phase_of_code, lambda step: np.full(1, -1.0), sense=-1)[0] == 0
    assert search(phase_of_code, lambda step: np.full(1, 1e3), sense=-1)[0] == 63


def test_search_agrees_at_both_senses_on_the_same_part():
    phase_of_code = lambda trial, previous: 1.5 * trial + 0.1 * (trial - previous)
    thresholds = np.array([10.3, 33.3, 60.2, 88.8])
    assert list(search(phase_of_code, lambda step: thresholds, sense=-1)) == list(
        search(phase_of_code, lambda step: thresholds, sense=1))


def test_search_whose_logic_ignores_the_inverted_sense_runs_to_a_rail():
    phase_of_code = lambda trial, previous: 1.5 * trial
    for sense in (1, -1):
        assert search(phase_of_code, lambda step: np.full(1, 60.5), sense=sense, keep_when_high=sense > 0)[0] == 0
        assert search(phase_of_code, lambda step: np.full(1, 20.5), sense=sense, keep_when_high=sense > 0)[0] == 63


def test_search_follows_each_draw():
    phase_of_code = lambda trial, previous: 2.0 * trial
    codes = search(phase_of_code, lambda step: np.array([40.0, 100.0]))
    assert list(codes) == [20, 50]


def test_dac_current_adds_the_bits_of_the_code():
    bits = np.array([1.0, 2.0, 4.0, 8.0, 16.0, 32.0])
    assert dac_current(np.arange(64), 10.0, bits)[37] == pytest.approx(47.0)


def test_table_interpolates_in_log_bias_and_needs_a_rising_bias():
    table = Table([1e-6, 4e-6], phase=[80.0, 100.0])
    assert table("phase", 2e-6) == pytest.approx(90.0)
    with pytest.raises(ValueError):
        Table([2e-6, 2e-6], phase=[80.0, 100.0])


def test_chi_square_quantiles_match_the_tables():
    assert chi_square_quantile(0.10, 7) == pytest.approx(2.833, abs=0.002)
    assert chi_square_quantile(0.95, 1) == pytest.approx(3.841, abs=0.002)


def test_sigma_bound_lies_above_the_sample_sigma_by_the_right_factor():
    samples = np.array([1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0])
    assert sigma_bound(samples)[0] == pytest.approx(samples.std(ddof=1) * np.sqrt(7 / 2.833), rel=1e-3)


def test_independent_draws_keep_mean_and_bounded_spread():
    generator = np.random.default_rng(1)
    samples = np.array([[1.0, 10.0], [2.0, 10.5], [3.0, 9.5], [4.0, 10.0], [5.0, 10.0]])
    drawn = independent_draws(samples, 40000, generator)
    assert drawn.mean(axis=0) == pytest.approx([3.0, 10.0], abs=0.05)
    assert drawn.std(axis=0) == pytest.approx(sigma_bound(samples), rel=0.03)
    assert abs(np.corrcoef(drawn.T)[0, 1]) < 0.03
    with pytest.raises(ValueError):
        independent_draws([1.0, 2.0], 10, generator)


def test_yield_counts_draws_inside_in_either_order():
    assert yield_pct(np.array([84.0, 90.0, 96.0, 91.0]), 85, 95) == 50.0
    assert yield_pct(np.array([91.0, 96.0, 90.0, 84.0]), 85, 95) == 50.0
    held = np.array([[90.0, 90.0], [94.0, 95.5]])
    assert yield_pct(held, 85, 95) == 50.0


def test_missing_block_result_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.table(tmp_path / "apf_vin_0.txt", 2)


def test_garbled_block_result_fails(tmp_path):
    garbled = tmp_path / "apf_vin_0.txt"
    garbled.write_text(" v-sweep i(vsense_a)\n 6.5e-01 -5.4e-06\n 6.6e-01 nan\n")
    with pytest.raises(blocks.BlockError):
        blocks.table(garbled, 2)
    garbled.write_text(" v-sweep i(vsense_a)\n 6.5e-01 -5.4e-06 oops\n")
    with pytest.raises(blocks.BlockError):
        blocks.table(garbled, 2)
    garbled.write_text(" v-sweep i(vsense_a)\n")
    with pytest.raises(blocks.BlockError):
        blocks.table(garbled, 2)


def test_missing_admittance_at_60_degrees_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.table(tmp_path / "apf_ac_vin_60_16.txt", 3)


def test_strongarm_result_missing_at_one_tap_fails():
    with pytest.raises(blocks.BlockError):
        blocks.echoed({"strongarm_offset90_v": 1e-3}, "strongarm_offset60_v", "strongarm.sp")


def test_missing_echoed_figure_fails():
    with pytest.raises(blocks.BlockError):
        blocks.echoed({"apf_noise_in_v": 1e-4}, "filter_noise_v", "noise.sp")


def test_model_outside_signoff_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.Corner({"SIGNOFF_CORNER": "tt"})
    header = tmp_path / "header.spice"
    header.write_text("* nokit\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* empty\n")
    environment = {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                   "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}
    with pytest.raises(blocks.BlockError):
        blocks.Corner(environment)
