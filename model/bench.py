"""The model bench: block simulations at the corner, the model built from them, and its figures."""

import csv
import sys
from pathlib import Path

import numpy as np

from model import allpass, blocks, cascade
from model.blocks import TARGETS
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
               "gain": allpass.fundamental_gain_db(time, vin, z, frequency)}
    figures.update(allpass.edge_figures(time, vin, z, frequency))
    return figures


def nominal_bias(apf, codes):
    """I_B at every code, linear in the code between the tabulated ones, as the dac is."""
    return np.interp(codes, apf["code"], apf["bias"])


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{value:.6g}" if isinstance(value, float) else value for value in row])


def name(pattern, target):
    """A figure's name at a target: the 90-degree names stand as they were, 60 adds its number."""
    return pattern.format("" if target == 90 else str(target))


def main():
    corner = blocks.Corner()
    work = corner.folder
    figures = {}
    codes = np.arange(64)

    # block simulations; each target has its own detector run, and the rest serve both
    apf = blocks.apf_tables(corner, work / "apf", TABLE_CODES)
    detectors = {target: blocks.detector(corner, work / f"detector{target}", target) for target in TARGETS}
    strongarm_nominal = blocks.strongarm_offset(corner, work / "strongarm")
    draws = [blocks.mismatch_draw(corner, work / f"mismatch_{seed}", seed, apf[90]["bias_voltage"])
             for seed in MISMATCH_SEEDS]
    strongarm = [blocks.strongarm_offset(corner, work / f"strongarm_{seed}", seed) for seed in MISMATCH_SEEDS]
    # the corner's own temperature is one of the held temperatures at slow_hot and at the cold corners,
    # where the corner's tables serve, since the same deck at the same temperature gives the same tables
    held_apf = {temp: apf if temp == corner.temp else blocks.apf_tables(corner, work / f"apf_{temp}", TABLE_CODES,
                                                                        temp=temp)
                for temp in HELD_TEMPS}

    # dac bit currents of each seed: base and the six binary bits
    dac_samples = np.array([[draw["dac"][0]] + [draw["dac"][1 << bit] - draw["dac"][0] for bit in range(6)]
                            for draw in draws])

    # draws of the die; the 60-degree figures take a second stream, so the 90-degree draws stay as they were
    generator = np.random.default_rng(SEED)
    dac = independent_draws(dac_samples, DRAWS, generator)
    mean = dac_samples.mean(axis=0)
    die = {
        "relative": (dac_current(codes[None, :], dac[:, :1], dac[:, None, 1:])
                     / dac_current(codes, mean[0], mean[1:])),
        "ratio": {90: independent_draws([draw["ratio"][90] for draw in draws], DRAWS, generator)[:, 0]},
        "offset_in": independent_draws([draw["offset_in"] for draw in draws], DRAWS, generator)[:, 0],
        "offset_out": independent_draws([draw["offset_out"] for draw in draws], DRAWS, generator)[:, 0],
        "skew": independent_draws([draw["delay_out"] - draw["delay_in"] for draw in draws], DRAWS, generator)[:, 0],
        "strongarm": {90: independent_draws([offset[90] for offset in strongarm], DRAWS, generator)[:, 0]},
        "generator": {90: generator},
    }
    for target in TARGETS:
        if target == 90:
            continue
        own = np.random.default_rng([SEED, target])
        die["ratio"][target] = independent_draws([draw["ratio"][target] for draw in draws], DRAWS, own)[:, 0]
        die["strongarm"][target] = independent_draws([offset[target] for offset in strongarm], DRAWS, own)[:, 0]
        die["generator"][target] = own

    for target in TARGETS:
        figures.update(judge(corner, work, target, apf[target], {temp: held_apf[temp][target] for temp in HELD_TEMPS},
                             detectors[target], strongarm_nominal[target], [offset[target] for offset in strongarm],
                             draws, die))

    # two sections in cascade at each target pair, on streams of their own
    single = {target: {"code": figures[name("code{}", target)],
                       "noise_deg": figures[name("decision_noise{}_deg", target)]} for target in TARGETS}
    cascaded, curves = cascade.run(corner, work, apf, held_apf, detectors, strongarm_nominal, strongarm, draws,
                                   dac_samples, single, AMPLITUDE, SOURCE_RESISTANCE, SEED, DRAWS)
    figures.update(cascaded)
    for file_name, (header, rows) in curves.items():
        write_csv(work / file_name, header, rows)

    # figures that both targets share
    figures["sigma_squarer_skew_deg"] = float(360 * FREQUENCY * sigma_bound(
        [draw["delay_out"] - draw["delay_in"] for draw in draws])[0])
    figures["sigma_squarer_offset_mv"] = float(1e3 * sigma_bound([draw["offset_in"] for draw in draws]
                                                                + [draw["offset_out"] for draw in draws])[0])

    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")


def judge(corner, work, target, apf, held_apf, detector, strongarm_nominal, strongarm, draws, die):
    """Search, held code and tracking at one target over the draws, and its figures."""
    figures = {}
    tag = "" if target == 90 else str(target)
    sense = blocks.SENSE[target]
    window, stretch = (target - 5, target + 5), (target - 2, target + 2)
    shape = allpass_figures(apf)
    table = Table(apf["bias"], **shape)
    codes = np.arange(64)
    bias = nominal_bias(apf, codes)
    slope = detector["slope_v_per_deg"]
    trip_nominal = detector["trip_deg"] + strongarm_nominal / slope

    # nominal part, no mismatch and no noise
    def nominal_detected(trial, previous):
        settled = table("edge", bias[trial])
        return settled + detector["residue"] * (table("edge", bias[previous]) - settled)

    nominal_code = int(search(nominal_detected, lambda step: np.full(1, trip_nominal), sense)[0])
    nominal_phase = float(table("fundamental", bias[nominal_code]))

    # noise on filt and on the vout edges, per decision
    noise = blocks.noise(corner, work / f"noise{tag}", nominal_code, target)
    jitter_deg = np.degrees(noise["apf_noise_out_v"] / AMPLITUDE)
    decision_noise_deg = float(np.hypot(noise["filter_noise_v"] / slope, jitter_deg))

    # trip point of each draw; ref and the strongarm move it against the detector's own slope
    generator = die["generator"][target]
    ratio = die["ratio"][target]
    ratio_shift_deg = (ratio - ratio.mean()) * corner.vdd / slope
    strongarm_deg = (die["strongarm"][target] - np.mean(strongarm) + strongarm_nominal) / slope
    threshold_draw = detector["trip_deg"] + ratio_shift_deg + strongarm_deg
    # the bench's clock and input are coherent, so every strobe of a run meets the ripple at one phase
    ripple_draw = generator.uniform(-0.5, 0.5, DRAWS) * detector["ripple_v"] / abs(slope)
    noise_draws = generator.standard_normal((6, DRAWS)) * decision_noise_deg
    offset_in = die["offset_in"] - die["offset_in"].mean()
    offset_out = die["offset_out"] - die["offset_out"].mean()
    skew_deg = 360 * FREQUENCY * (die["skew"] - die["skew"].mean())
    relative = die["relative"]
    drawn_bias = bias[None, :] * relative
    rows = np.arange(DRAWS)

    def detected(trial, previous):
        settled = table("edge", drawn_bias[rows, trial])
        before = table("edge", drawn_bias[rows, previous])
        shift = (table("per_offset_in", drawn_bias[rows, trial]) * offset_in
                 + table("per_offset_out", drawn_bias[rows, trial]) * offset_out)
        return settled + detector["residue"] * (before - settled) + shift - skew_deg

    code = search(detected, lambda step: threshold_draw + ripple_draw + noise_draws[step], sense)
    phase = table("fundamental", drawn_bias[rows, code])

    # with track high the code settles on the highest code that reads below the trip point,
    # and the code above it is visited while it is probed
    def tracked(table_at, drawn_at):
        edge = table_at("edge", drawn_at)
        shift = (table_at("per_offset_in", drawn_at) * offset_in[:, None]
                 + table_at("per_offset_out", drawn_at) * offset_out[:, None])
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
        apf_temp = held_apf[temp]
        table_temp = Table(apf_temp["bias"], **allpass_figures(apf_temp))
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

    def worst(phases):
        phases = np.asarray(phases).flatten()
        return float(phases[np.argmax(np.abs(phases - target))])

    # parameters at the nominal code
    at_code = blocks.apf_tables(corner, work / f"apf_code{tag}", [nominal_code])[target]
    figures[name("code{}", target)] = nominal_code
    figures[name("phase{}_deg", target)] = nominal_phase
    figures[name("alpha{}_per_v", target)] = float(at_code["gm1"][0] / at_code["bias"][0])
    figures[name("beta{}_per_v", target)] = float(at_code["gm2"][0] / at_code["bias"][0])
    figures[name("c{}_pf", target)] = float(at_code["c"][0] * 1e12)
    figures[name("c_star{}_ff", target)] = float(at_code["c_star"][0] * 1e15)
    figures[name("g_star{}_us", target)] = float(at_code["g_star"][0] * 1e6)
    figures[name("c_star_ratio{}_pct", target)] = 100 * float(at_code["c_star"][0] / at_code["c"][0])
    figures[name("g_star_ratio{}_pct", target)] = 100 * float(at_code["g_star"][0] / at_code["gm2"][0])
    figures[name("vn_in{}_uvrms", target)] = noise["apf_noise_in_v"] * 1e6
    figures[name("trip{}_deg", target)] = detector["trip_deg"]
    figures[name("lsb{}_deg", target)] = float(table("fundamental", bias[min(nominal_code + 1, 63)]) - nominal_phase)
    figures[name("harmonic_bias{}_deg", target)] = float(table("fundamental", bias[nominal_code])
                                                         - table("edge", bias[nominal_code]))
    figures[name("residue{}_deg", target)] = detector["residue"] * 32 * figures[name("lsb{}_deg", target)]
    figures[name("ripple{}_deg", target)] = detector["ripple_v"] / abs(slope)
    figures[name("decision_noise{}_deg", target)] = decision_noise_deg
    figures[name("sigma_strongarm{}_deg", target)] = float(sigma_bound(strongarm)[0] / abs(slope))
    figures[name("sigma_divider{}_deg", target)] = float(
        sigma_bound([draw["ratio"][target] for draw in draws])[0] * corner.vdd / abs(slope))
    figures[name("code{}_min", target)] = int(code.min())
    figures[name("code{}_max", target)] = int(code.max())
    figures[name("yield{}_pct", target)] = yield_pct(phase, *window)
    figures[name("yield{}_stretch_pct", target)] = yield_pct(phase, *stretch)
    figures[name("worst{}_deg", target)] = worst(phase)
    figures[name("held_yield{}_pct", target)] = yield_pct(held_phases, *window)
    figures[name("held_yield{}_stretch_pct", target)] = yield_pct(held_phases, *stretch)
    figures[name("held_worst{}_deg", target)] = worst(held_phases)
    figures[name("cal_error{}_pct", target)] = 100 * float(np.mean((code == 0) | (code == 63)))
    figures[name("tracked_yield{}_pct", target)] = yield_pct(tracked_phases, *window)
    figures[name("tracked_yield{}_stretch_pct", target)] = yield_pct(tracked_phases, *stretch)
    figures[name("tracked_worst{}_deg", target)] = worst(tracked_phases)
    figures[name("tracked_code{}_min", target)] = int(tracked_codes.min())
    figures[name("tracked_code{}_max", target)] = int(tracked_codes.max())
    figures[name("tracked_rests{}_max", target)] = int(tracked_rests.max())

    # curves for the datasheet
    write_csv(work / f"model_code{tag}.csv", ["code", "phase_deg"],
              [(int(c), float(table("fundamental", bias[c]))) for c in codes])
    write_csv(work / f"model_held{tag}.csv", ["temp_c", "phase_deg"],
              sorted([(float(corner.temp), nominal_phase)] + [(float(t), held[t]["nominal"]) for t in HELD_TEMPS]))
    write_csv(work / f"model_tracked{tag}.csv", ["temp_c", "median_code", "settled_min_deg", "probe_max_deg"],
              sorted(tracked_curve))
    write_csv(work / f"model_draws{tag}.csv", ["draw", "code", "phase_deg", "held_min_deg", "held_max_deg"],
              [(int(d), int(code[d]), float(phase[d]), float(held_phases[:, d].min()), float(held_phases[:, d].max()))
               for d in rows])

    # agreement with the transistors at the model's code, over frequency and amplitude
    if corner.name == "tt":
        figures[name("track_err{}_deg", target)] = agreement(corner, work, at_code, nominal_code, target)
    return figures


def agreement(corner, work, at_code, code, target):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
    from measure import transfer

    tag = "" if target == 90 else str(target)
    waves = blocks.tracking(corner, work / f"tracking{tag}", code, target, TRACK_FREQUENCIES, TRACK_AMPLITUDES)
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
    write_csv(work / f"model_tracking{tag}.csv", ["frequency_mhz", "model_deg", "transistor_deg"], rows)

    amplitude_rows = []
    for amplitude in TRACK_AMPLITUDES:
        measured, model, transistors = compare(waves[("amplitude", amplitude)], FREQUENCY)
        amplitude_rows.append((1e3 * measured, model, transistors))
    write_csv(work / f"model_amplitude{tag}.csv", ["amplitude_mv", "model_deg", "transistor_deg"], amplitude_rows)
    return max(abs(model - transistors) for _, model, transistors in rows)


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, ValueError) as error:
        sys.exit(f"model: {error}")
