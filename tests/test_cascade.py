import numpy as np
import pytest

from model import allpass, cascade
from model.calibration import Grid, Table, search, search_pair, yield_pct

C = 4e-12
FREQUENCY = 2e6
OMEGA = 2 * np.pi * FREQUENCY
GM = OMEGA * C


def linear_curves(gm1, gm2, cases=1):
    voltage = np.arange(0.5, 1.5001, 0.01)
    gm1 = np.broadcast_to(gm1, (cases,))
    gm2 = np.broadcast_to(gm2, (cases,))
    sink_vin = gm1[:, None] * (voltage - allpass.VCM)[None, :]
    sink_z = gm2[:, None] * (voltage - allpass.VCM)[None, :]
    return allpass.Curves(voltage, sink_vin, sink_z, gm1, gm2)


def apf_table(codes=(0, 32, 63)):
    codes = np.array(codes)
    gm = GM * (0.5 + codes / 63)
    return {"code": codes, "bias": 1e-6 * (10 + codes), "gm1": gm * 1.1, "c": np.full(len(codes), C),
            "gm2": gm, "gm2_total": gm * 1.03 + 1e-7, "c_total": np.full(len(codes), 1.04 * C + 32e-15),
            "g_star": gm * 0.03 + 1e-7, "c_star": np.full(len(codes), 0.04 * C + 32e-15),
            "load_conductance": 1e-7, "load_capacitance": 32e-15}


def test_driven_steady_state_with_one_harmonic_is_the_sine_drive():
    curves = linear_curves(GM, GM)
    time, vin, z = allpass.steady_state(curves, [C], [C], FREQUENCY, 0.15)
    drive = np.array([[allpass.VCM, -0.15j]])
    driven_time, driven_vin, driven_z = allpass.driven_steady_state(curves, [C], [C], FREQUENCY, drive)
    assert driven_time == pytest.approx(time)
    assert driven_vin == pytest.approx(vin, abs=1e-12)
    assert driven_z == pytest.approx(z, abs=1e-9)


def test_harmonics_recover_a_tone_and_its_third():
    time = np.arange(1601) / (800 * FREQUENCY)
    value = 1.0 + 0.15 * np.cos(OMEGA * time + 0.3) + 0.01 * np.sin(3 * OMEGA * time)
    amplitudes = allpass.harmonics(time, value, FREQUENCY, 4)[0]
    assert amplitudes[0] == pytest.approx(1.0, abs=1e-12)
    assert amplitudes[1] == pytest.approx(0.15 * np.exp(0.3j), abs=1e-12)
    assert amplitudes[2] == pytest.approx(0, abs=1e-12)
    assert amplitudes[3] == pytest.approx(-0.01j, abs=1e-12)


def test_buffer_of_unity_gain_and_no_lag_passes_its_input():
    drive = np.array([[1.002, 0.1 - 0.05j, 0.002j]])
    assert cascade.buffered(drive, 1.0, 0.0, 1.0) == pytest.approx(drive)


def test_buffer_lag_delays_every_harmonic_and_gain_scales_it_about_vcm():
    drive = np.array([[1.01, -0.15j, 0.0, 0.003]])
    out = cascade.buffered(drive, 0.99, 3.0, 0.999)[0]
    assert out[0] == pytest.approx(0.999 + 0.99 * 0.01)
    assert np.angle(out[1] / drive[0, 1], deg=True) == pytest.approx(-3.0)
    assert np.angle(out[3] / drive[0, 3], deg=True) == pytest.approx(-9.0)
    assert abs(out[1]) == pytest.approx(0.99 * 0.15)


def test_section_tables_equal_apf_when_the_cell_reads_as_apf_at_the_reference_code():
    apf = apf_table()
    index = 1
    from_vin = apf["gm1"][index] - 1j * OMEGA * apf["c"][index]
    from_z = apf["gm2_total"][index] - 1e-7 + 1j * OMEGA * (apf["c_total"][index] - 32e-15)
    cell = cascade.section_tables(apf, from_vin, from_z)
    for key in ("gm1", "c", "gm2_total", "c_total", "g_star", "c_star"):
        assert cell[key] == pytest.approx(apf[key], rel=1e-12)


def test_section_tables_move_c_and_the_load_at_every_code():
    apf = apf_table()
    index = 1
    from_vin = apf["gm1"][index] - 1j * OMEGA * 0.95 * C
    from_z = apf["gm2_total"][index] - 1e-7 + 1j * OMEGA * (apf["c_total"][index] - 32e-15 - 0.05 * C)
    extra = 0.2e-6 + 1j * OMEGA * 60e-15
    cell = cascade.section_tables(apf, from_vin, from_z, extra)
    assert cell["c"] == pytest.approx(np.full(3, 0.95 * C))
    assert cell["gm1"] == pytest.approx(apf["gm1"])
    assert cell["c_total"] - apf["c_total"] == pytest.approx(np.full(3, 60e-15 - 0.05 * C))
    assert cell["c_star"] - apf["c_star"] == pytest.approx(np.full(3, 60e-15))
    assert cell["g_star"] - apf["g_star"] == pytest.approx(np.full(3, 0.2e-6))
    assert cell["gm2"] is apf["gm2"]


def test_section_tables_need_the_reference_code():
    apf = apf_table((0, 16, 63))
    with pytest.raises(ValueError):
        cascade.section_tables(apf, GM, GM)


def test_grid_is_bilinear_in_log_bias_and_holds_its_edges():
    before = np.array([1e-6, 2e-6, 4e-6])
    bias = np.array([1e-6, 3e-6])
    rows, columns = np.meshgrid(np.log(before), np.log(bias), indexing="ij")
    grid = Grid(before, bias, phase=10 * rows + 3 * columns + 7)
    assert grid("phase", 1.5e-6, 2e-6) == pytest.approx(10 * np.log(1.5e-6) + 3 * np.log(2e-6) + 7)
    assert grid("phase", np.array([4e-6, 8e-6]), np.array([3e-6, 9e-6])) == pytest.approx(
        np.full(2, 10 * np.log(4e-6) + 3 * np.log(3e-6) + 7))
    with pytest.raises(ValueError):
        Grid(before, bias, phase=np.zeros((2, 3)))
    with pytest.raises(ValueError):
        Grid(before[::-1], bias, phase=np.zeros((3, 2)))


def test_search_pair_of_independent_sections_is_two_searches():
    phase_a = lambda trial, previous: 2.0 * trial + 0.1 * (previous - trial)
    phase_b = lambda trial, previous: 1.5 * trial
    threshold_a = lambda step: np.array([40.3, 90.5, 120.0])
    threshold_b = lambda step: np.array([60.2, 33.3, 88.8])
    alone_b = lambda trial, previous, trial_a, previous_a: phase_b(trial, previous)
    code_a, code_b = search_pair(phase_a, threshold_a, alone_b, threshold_b, 1, -1)
    assert list(code_a) == list(search(phase_a, threshold_a, 1))
    assert list(code_b) == list(search(phase_b, threshold_b, -1))


def test_search_pair_gives_b_the_trial_code_of_a_at_each_step():
    seen = []

    def phase_b(trial, previous, trial_a, previous_a):
        seen.append((int(trial_a[0]), int(previous_a[0])))
        return 2.0 * trial + 0.05 * trial_a

    code_a, code_b = search_pair(lambda trial, previous: 2.0 * trial, lambda step: np.full(1, 90.5), phase_b,
                                 lambda step: np.full(1, 90.5))
    assert code_a[0] == 45
    assert seen == [(32, 32), (48, 32), (40, 48), (44, 40), (46, 44), (45, 46)]
    assert 2.0 * code_b[0] + 0.05 * 45 <= 90.5 < 2.0 * (code_b[0] + 1) + 0.05 * 45


def test_bracket_spans_the_drawn_currents_with_a_spare_case_each_side():
    bias = np.array([1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    assert list(cascade.bracket(bias, [2.5, 3.2])) == [0, 1, 2, 3, 4]
    assert list(cascade.bracket(bias, [3.0])) == [1, 2, 3]
    assert list(cascade.bracket(bias, [0.5, 7.0])) == [0, 1, 2, 3, 4, 5]


def test_decisions_move_the_trip_point_by_divider_and_strongarm_against_the_slope():
    die = {"ratio": np.array([0.5, 0.502]), "strongarm": np.array([0.001, 0.003]),
           "offset_in": np.array([1e-3, 3e-3]), "offset_out": np.zeros(2), "skew": np.array([1e-10, 3e-10])}
    detector = {"slope_v_per_deg": 0.01, "trip_deg": 90.5, "ripple_v": 0.0}
    rules = cascade.decisions(die, detector, 0.002, [0.001, 0.002, 0.003], 0.0, 1.8, np.random.default_rng(1))
    expected = 90.5 + np.array([-0.001, 0.001]) * 1.8 / 0.01 + (np.array([0.001, 0.003]) - 0.002 + 0.002) / 0.01
    assert rules["threshold"](3) == pytest.approx(expected)
    assert rules["offset_in"] == pytest.approx([-1e-3, 1e-3])
    assert rules["skew_deg"] == pytest.approx(360 * FREQUENCY * np.array([-1e-10, 1e-10]))


def test_decisions_trip_point_is_the_threshold_without_noise():
    die = {"ratio": np.array([0.5, 0.502, 0.501]), "strongarm": np.array([0.001, 0.003, 0.002]),
           "offset_in": np.zeros(3), "offset_out": np.zeros(3), "skew": np.zeros(3)}
    detector = {"slope_v_per_deg": -0.01, "trip_deg": 60.2, "ripple_v": 0.002}
    quiet = cascade.decisions(die, detector, 0.0, [0.002], 0.0, 1.8, np.random.default_rng(5))
    noisy = cascade.decisions(die, detector, 0.0, [0.002], 0.1, 1.8, np.random.default_rng(5))
    assert quiet["trip"] == pytest.approx(quiet["threshold"](0), abs=0)
    assert noisy["trip"] == pytest.approx(quiet["trip"], abs=0)
    assert not np.allclose(noisy["threshold"](2), noisy["trip"])


def test_b_scaled_for_the_buffer_lag_reads_its_target_against_a():
    # a at 90 degrees, the buffer lags 3 degrees, and b's gm makes 93 degrees, so b's z leads a's by 90
    lag = 3.0
    gm_b = OMEGA * C * np.tan(np.radians(93 / 2))
    curves_a = linear_curves(GM, GM)
    time, vin, z_a = allpass.steady_state(curves_a, [C], [C], FREQUENCY, 0.15)
    drive = cascade.buffered(allpass.harmonics(time, z_a, FREQUENCY, 3), 1.0, lag, allpass.VCM)
    _, _, z_b = allpass.driven_steady_state(linear_curves(gm_b, gm_b), [C], [C], FREQUENCY, drive)
    assert allpass.fundamental_phase_deg(time, z_a, z_b, FREQUENCY)[0] == pytest.approx(90, abs=0.01)
    assert allpass.edge_phase_deg(time, z_a[0], z_b[0], FREQUENCY) == pytest.approx(90, abs=0.05)
    assert allpass.fundamental_phase_deg(time, vin, z_b, FREQUENCY)[0] == pytest.approx(180, abs=0.02)


def test_resting_code_is_the_highest_that_reads_below_and_the_probe_is_the_one_above():
    below = np.zeros((4, 64), dtype=bool)
    below[0, :23] = True
    below[1, :] = True
    below[3, [5, 6, 40]] = True
    settled, probe = cascade.resting_codes(below)
    assert list(settled) == [22, 63, 0, 40]
    assert list(probe) == [23, 63, 1, 41]


def test_detected_phase_adds_the_squarer_offsets_and_removes_the_skew():
    bias = np.array([1e-6, 2e-6, 4e-6])
    table = Table(bias, edge=[80.0, 90.0, 100.0], per_offset_in=[1.0, 2.0, 3.0], per_offset_out=[-1.0, -1.0, -1.0])
    offsets = {"offset_in": np.array([0.0, 0.01]), "offset_out": np.array([0.0, 0.02]),
               "skew_deg": np.array([0.0, 0.3])}
    drawn = np.array([[1e-6, 2e-6], [2e-6, 4e-6]])
    phase = cascade.detected_phase(table, offsets, drawn)
    assert phase == pytest.approx(np.array([[80.0, 90.0], [90.0 + 0.02 - 0.02 - 0.3, 100.0 + 0.03 - 0.02 - 0.3]]))

    rows, columns = np.meshgrid(np.log(bias), np.log(bias), indexing="ij")
    grid = Grid(bias, bias, edge=5 * rows + 10 * columns, per_offset_in=np.ones((3, 3)),
                per_offset_out=np.zeros((3, 3)))
    phase = cascade.detected_phase(grid, offsets, np.array([[2e-6], [4e-6]]), drawn)
    expected = 5 * np.log([[2e-6], [4e-6]]) + 10 * np.log(drawn) + np.array([[0.0], [0.01 - 0.3]])
    assert phase == pytest.approx(expected)


def test_tracked_phases_cover_every_state_of_the_two_sections_and_b_is_their_sum():
    phase_a = [np.array([90.0, 91.0]), np.array([90.6, 91.6])]
    phase_ba = [[np.array([89.5, 90.0]), np.array([90.2, 90.7])],
                [np.array([89.4, 89.9]), np.array([90.1, 90.6])]]
    tracked = cascade.tracked_phases(phase_a, phase_ba)
    assert tracked["a"].shape == (2, 2) and tracked["ba"].shape == (4, 2) and tracked["b"].shape == (4, 2)
    assert tracked["b"][:, 0] == pytest.approx([179.5, 180.2, 180.0, 180.7])
    assert tracked["b"][:, 1] == pytest.approx([181.0, 181.7, 181.5, 182.2])
    # the second draw leaves 180 +/- 2 only with both sections probing
    assert yield_pct(tracked["b"], 178, 182) == 50.0
    assert yield_pct(tracked["b"][:3], 178, 182) == 100.0


def test_driven_job_drives_b_with_the_harmonics_of_a_at_its_rows():
    section = {"b": {"code": np.arange(3)}, "harmonics": np.arange(12.0).reshape(4, 3), "gain": np.ones(3),
               "lag": np.full(3, 2.0), "level": 1.0}
    job = cascade.driven_job(section, np.array([1, 3]), np.array([0, 2]))
    assert job["harmonics"] == pytest.approx(np.array([[3.0, 4.0, 5.0], [9.0, 10.0, 11.0]]))
    assert job["table"] is section["b"]
    assert list(job["columns"]) == [0, 2] and job["level"] == 1.0
