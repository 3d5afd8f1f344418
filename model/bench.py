"""The model bench: block simulations at the corner, the model built from them, and its figures."""

import csv
import sys
from pathlib import Path

import numpy as np

from model import allpass, blocks
from model.calibration import FREQUENCY, Table, dac_current, independent_draws, search, sigma_bound, yield_pct

AMPLITUDE = 0.15
SOURCE_RESISTANCE = 1e3
DRAWS = 1000
SEED = 20261
MISMATCH_SEEDS = range(1, 9)
TABLE_CODES = list(range(0, 64, 4)) + [63]
HELD_TEMPS = (-40, 0, 40, 85, 125)
TRACK_FREQUENCIES = (0.5e6, 0.7e6, 1e6, 1.4e6, 2e6, 2.8e6, 4e6, 5.6e6, 8e6)
TRACK_AMPLITUDES = (0.05, 0.1, 0.15, 0.2, 0.25)


def allpass_figures(apf, frequency=FREQUENCY, amplitude=AMPLITUDE):
    """Fundamental and edge phase, gain and offset sensitivities of each tabulated case.

    The 150 mV source drives vin through the 1 kOhm pin resistance into C, so vin itself
    swings a little less, by the small-signal transfer at each case.
    """
    curves = allpass.Curves(apf["voltage"], apf["sink_vin"], apf["sink_z"], apf["gm1"], apf["gm2_total"])
    response = allpass.transfer(frequency, apf["c"], apf["c_star"], apf["gm1"], apf["gm2"], apf["g_star"])
    at_vin = allpass.source_amplitude_at_vin(amplitude, SOURCE_RESISTANCE, frequency, apf["c"], response)
    time, vin, z = allpass.steady_state(curves, apf["c"], apf["c_total"], frequency, at_vin)
    figures = {"fundamental": allpass.fundamental_phase_deg(time, vin, z, frequency),
               "gain": allpass.fundamental_gain_db(time, vin, z, frequency),
               "edge": [], "per_offset_in": [], "per_offset_out": []}
    step = 1e-3
    for case in range(curves.cases):
        edge = allpass.edge_phase_deg(time, vin[case], z[case], frequency)
        figures["edge"].append(edge)
        figures["per_offset_in"].append(
            (allpass.edge_phase_deg(time, vin[case], z[case], frequency, offset_in=step) - edge) / step)
        figures["per_offset_out"].append(
            (allpass.edge_phase_deg(time, vin[case], z[case], frequency, offset_out=step) - edge) / step)
    return {name: np.asarray(value) for name, value in figures.items()}


def nominal_bias(apf, codes):
    """I_B at every code, linear in the code between the tabulated ones, as the dac is."""
    return np.interp(codes, apf["code"], apf["bias"])


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{value:.6g}" if isinstance(value, float) else value for value in row])


def main():
    corner = blocks.Corner()
    work = corner.folder
    figures = {}

    # allpass at the corner temperature
    apf = blocks.apf_tables(corner, work / "apf", TABLE_CODES)
    shape = allpass_figures(apf)
    table = Table(apf["bias"], **shape)
    codes = np.arange(64)
    bias = nominal_bias(apf, codes)

    # detector, its noise and the nominal strongarm
    detector = blocks.detector(corner, work / "detector")
    strongarm_nominal = blocks.strongarm_offset(corner, work / "strongarm")

    # nominal part, no mismatch and no noise
    def nominal_detected(trial, previous):
        settled = table("edge", bias[trial])
        return settled + detector["residue"] * (table("edge", bias[previous]) - settled)

    nominal_code = int(search(nominal_detected, lambda step: np.full(1, detector["trip_deg"] + strongarm_nominal / detector["slope_v_per_deg"]))[0])
    nominal_phase = float(table("fundamental", bias[nominal_code]))

    # mismatch of the detector and the dac
    draws = [blocks.mismatch_draw(corner, work / f"mismatch_{seed}", seed, apf["bias_voltage"])
             for seed in MISMATCH_SEEDS]
    strongarm = [blocks.strongarm_offset(corner, work / f"strongarm_{seed}", seed) for seed in MISMATCH_SEEDS]

    # dac bit currents of each seed: base and the six binary bits
    dac_samples = np.array([[draw["dac"][0]] + [draw["dac"][1 << bit] - draw["dac"][0] for bit in range(6)]
                            for draw in draws])

    generator = np.random.default_rng(SEED)
    dac = independent_draws(dac_samples, DRAWS, generator)
    ratio = independent_draws([draw["ratio"] for draw in draws], DRAWS, generator)[:, 0]
    offset_in = independent_draws([draw["offset_in"] for draw in draws], DRAWS, generator)[:, 0]
    offset_out = independent_draws([draw["offset_out"] for draw in draws], DRAWS, generator)[:, 0]
    skew = independent_draws([draw["delay_out"] - draw["delay_in"] for draw in draws], DRAWS, generator)[:, 0]
    strongarm_draw = independent_draws(strongarm, DRAWS, generator)[:, 0]

    # each draw's dac, relative to the mean of the measured ones, scales the tabulated bias
    mean = dac_samples.mean(axis=0)
    relative = (dac_current(codes[None, :], dac[:, :1], dac[:, None, 1:])
                / dac_current(codes, mean[0], mean[1:]))
    drawn_bias = bias[None, :] * relative

    # noise on filt and on the vout edges, per decision
    noise = blocks.noise(corner, work / "noise", nominal_code)
    slope = detector["slope_v_per_deg"]
    jitter_deg = np.degrees(noise["apf_noise_out_v"] / AMPLITUDE)
    decision_noise_deg = float(np.hypot(noise["filter_noise_v"] / slope, jitter_deg))

    # trip point of each draw
    ratio_shift_deg = (ratio - ratio.mean()) * corner.vdd / slope
    strongarm_deg = (strongarm_draw - np.mean(strongarm) + strongarm_nominal) / slope
    threshold_draw = detector["trip_deg"] + ratio_shift_deg + strongarm_deg
    # the bench's clock and input are coherent, so every strobe of a run meets the ripple at one phase
    ripple_draw = generator.uniform(-0.5, 0.5, DRAWS) * detector["ripple_v"] / slope
    noise_draws = generator.standard_normal((6, DRAWS)) * decision_noise_deg
    skew_deg = 360 * FREQUENCY * (skew - skew.mean())
    rows = np.arange(DRAWS)

    def detected(trial, previous):
        settled = table("edge", drawn_bias[rows, trial])
        before = table("edge", drawn_bias[rows, previous])
        shift = (table("per_offset_in", drawn_bias[rows, trial]) * (offset_in - offset_in.mean())
                 + table("per_offset_out", drawn_bias[rows, trial]) * (offset_out - offset_out.mean()))
        return settled + detector["residue"] * (before - settled) + shift - skew_deg

    code = search(detected, lambda step: threshold_draw + ripple_draw + noise_draws[step])
    phase = table("fundamental", drawn_bias[rows, code])

    # with track high the code settles on the highest code that reads below the trip point,
    # and the code above it is visited while it is probed
    def tracked(table_at, drawn_at):
        edge = table_at("edge", drawn_at)
        shift = (table_at("per_offset_in", drawn_at) * (offset_in - offset_in.mean())[:, None]
                 + table_at("per_offset_out", drawn_at) * (offset_out - offset_out.mean())[:, None])
        below = edge + shift - skew_deg[:, None] <= (threshold_draw + ripple_draw)[:, None]
        settled = np.where(below.any(axis=1), 63 - np.argmax(below[:, ::-1], axis=1), 0)
        probe = np.minimum(settled + 1, 63)
        phases = np.vstack([table_at("fundamental", drawn_at[rows, settled]),
                            table_at("fundamental", drawn_at[rows, probe])])
        # a code that reads below under one that reads above is a resting point of its own
        rests = np.sum(below[:, :-1] & ~below[:, 1:], axis=1)
        return settled, phases, rests

    tracked_codes, tracked_phases, tracked_rests = tracked(table, drawn_bias)
    tracked_curve = []
    if corner.temp not in HELD_TEMPS:
        tracked_curve.append((float(corner.temp), float(np.median(tracked_codes)), float(tracked_phases[0].min()),
                              float(tracked_phases[1].max())))

    # held and tracked code over temperature, iref following it
    held = {}
    for temp in HELD_TEMPS:
        apf_temp = blocks.apf_tables(corner, work / f"apf_{temp}", TABLE_CODES, temp=temp)
        shape_temp = allpass_figures(apf_temp)
        table_temp = Table(apf_temp["bias"], **shape_temp)
        bias_temp = np.interp(codes, apf_temp["code"], apf_temp["bias"])
        held[temp] = {"drawn": table_temp("fundamental", bias_temp[code] * relative[rows, code]),
                      "nominal": float(table_temp("fundamental", bias_temp[nominal_code]))}
        codes_temp, phases_temp, rests_temp = tracked(table_temp, bias_temp[None, :] * relative)
        tracked_codes = np.concatenate([tracked_codes, codes_temp])
        tracked_rests = np.concatenate([tracked_rests, rests_temp])
        tracked_phases = np.vstack([tracked_phases, phases_temp])
        tracked_curve.append((float(temp), float(np.median(codes_temp)), float(phases_temp[0].min()),
                              float(phases_temp[1].max())))
    held_phases = np.vstack([phase] + [held[temp]["drawn"] for temp in HELD_TEMPS])

    # parameters at the nominal code
    at_code = blocks.apf_tables(corner, work / "apf_code", [nominal_code])
    figures["code"] = nominal_code
    figures["phase_deg"] = nominal_phase
    figures["alpha_per_v"] = float(at_code["gm1"][0] / at_code["bias"][0])
    figures["beta_per_v"] = float(at_code["gm2"][0] / at_code["bias"][0])
    figures["c_pf"] = float(at_code["c"][0] * 1e12)
    figures["c_star_ff"] = float(at_code["c_star"][0] * 1e15)
    figures["g_star_us"] = float(at_code["g_star"][0] * 1e6)
    figures["c_star_ratio_pct"] = 100 * float(at_code["c_star"][0] / at_code["c"][0])
    figures["g_star_ratio_pct"] = 100 * float(at_code["g_star"][0] / at_code["gm2"][0])
    figures["vn_in_uvrms"] = noise["apf_noise_in_v"] * 1e6
    figures["trip_deg"] = detector["trip_deg"]
    figures["lsb_deg"] = float(table("fundamental", bias[min(nominal_code + 1, 63)]) - nominal_phase)
    figures["harmonic_bias_deg"] = float(table("fundamental", bias[nominal_code]) - table("edge", bias[nominal_code]))
    figures["residue_deg"] = detector["residue"] * 32 * figures["lsb_deg"]
    figures["ripple_deg"] = detector["ripple_v"] / slope
    figures["decision_noise_deg"] = decision_noise_deg
    figures["sigma_strongarm_deg"] = float(sigma_bound(strongarm)[0] / slope)
    figures["sigma_divider_deg"] = float(sigma_bound([draw["ratio"] for draw in draws])[0] * corner.vdd / slope)
    figures["sigma_squarer_skew_deg"] = float(360 * FREQUENCY * sigma_bound(
        [draw["delay_out"] - draw["delay_in"] for draw in draws])[0])
    figures["sigma_squarer_offset_mv"] = float(1e3 * sigma_bound([draw["offset_in"] for draw in draws]
                                                                + [draw["offset_out"] for draw in draws])[0])
    figures["code_min"] = int(code.min())
    figures["code_max"] = int(code.max())
    figures["yield_pct"] = yield_pct(phase, 85, 95)
    figures["yield_stretch_pct"] = yield_pct(phase, 88, 92)
    figures["worst_deg"] = float(phase[np.argmax(np.abs(phase - 90))])
    figures["held_yield_pct"] = yield_pct(held_phases, 85, 95)
    figures["held_yield_stretch_pct"] = yield_pct(held_phases, 88, 92)
    worst_held = held_phases.flatten()[np.argmax(np.abs(held_phases - 90))]
    figures["held_worst_deg"] = float(worst_held)
    figures["cal_error_pct"] = 100 * float(np.mean((code == 0) | (code == 63)))
    figures["tracked_yield_pct"] = yield_pct(tracked_phases, 85, 95)
    figures["tracked_yield_stretch_pct"] = yield_pct(tracked_phases, 88, 92)
    figures["tracked_worst_deg"] = float(tracked_phases.flatten()[np.argmax(np.abs(tracked_phases - 90))])
    figures["tracked_code_min"] = int(tracked_codes.min())
    figures["tracked_code_max"] = int(tracked_codes.max())
    figures["tracked_rests_max"] = int(tracked_rests.max())

    # curves for the datasheet
    write_csv(work / "model_code.csv", ["code", "phase_deg"],
              [(int(c), float(table("fundamental", bias[c]))) for c in codes])
    write_csv(work / "model_held.csv", ["temp_c", "phase_deg"],
              sorted([(float(corner.temp), nominal_phase)] + [(float(t), held[t]["nominal"]) for t in HELD_TEMPS]))
    write_csv(work / "model_tracked.csv", ["temp_c", "median_code", "settled_min_deg", "probe_max_deg"],
              sorted(tracked_curve))
    write_csv(work / "model_draws.csv", ["draw", "code", "phase_deg", "held_min_deg", "held_max_deg"],
              [(int(d), int(code[d]), float(phase[d]), float(held_phases[:, d].min()), float(held_phases[:, d].max()))
               for d in rows])

    # agreement with the transistors at the model's code, over frequency and amplitude
    if corner.name == "tt":
        figures["track_err_deg"] = agreement(corner, work, at_code, nominal_code)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def agreement(corner, work, at_code, code):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
    from measure import transfer

    waves = blocks.tracking(corner, work / "tracking", code, TRACK_FREQUENCIES, TRACK_AMPLITUDES)
    curves = allpass.Curves(at_code["voltage"], at_code["sink_vin"], at_code["sink_z"], at_code["gm1"],
                            at_code["gm2_total"])

    def compare(wave, frequency):
        time, vin, z = wave[:, 0], wave[:, 1], wave[:, 2]
        start = time[-1] - 4 / frequency
        transistors = transfer(time, vin, z, frequency, start, 4)["phase_deg"]
        amplitude = float(np.sqrt(2) * np.std(vin[time >= start]))
        model_time, model_vin, model_z = allpass.steady_state(curves, at_code["c"], at_code["c_total"],
                                                              frequency, amplitude)
        model = float(allpass.fundamental_phase_deg(model_time, model_vin, model_z, frequency)[0])
        return amplitude, model, transistors

    rows = []
    for frequency in TRACK_FREQUENCIES:
        _, model, transistors = compare(waves[("frequency", frequency)], frequency)
        rows.append((frequency / 1e6, model, transistors))
    write_csv(work / "model_tracking.csv", ["frequency_mhz", "model_deg", "transistor_deg"], rows)

    amplitude_rows = []
    for amplitude in TRACK_AMPLITUDES:
        measured, model, transistors = compare(waves[("amplitude", amplitude)], FREQUENCY)
        amplitude_rows.append((1e3 * measured, model, transistors))
    write_csv(work / "model_amplitude.csv", ["amplitude_mv", "model_deg", "transistor_deg"], amplitude_rows)
    return max(abs(model - transistors) for _, model, transistors in rows)


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, ValueError) as error:
        sys.exit(f"model: {error}")
