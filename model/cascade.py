"""Two cascaded sections: A on the input, and B driven from A's z through phase_buffer."""

import sys
from pathlib import Path

import numpy as np

from model import allpass, blocks
from model.calibration import FREQUENCY, Grid, Table, dac_current, independent_draws, search_pair, yield_pct

# target pairs (A, B)
PAIRS = ((90, 90), (60, 60), (60, 90), (90, 60))
# one of the tabulated codes, at which apf_a and apf_b are compared with apf
REFERENCE_CODE = 32
BUFFER_CODES = (0, 16, 32, 48, 63)
HARMONICS = 7
# the pair that the transistors check at tt
AGREEMENT_PAIR = (90, 90)
OMEGA = 2 * np.pi * FREQUENCY


def section_tables(apf, from_vin, from_z, extra=0j, reference_code=REFERENCE_CODE):
    """apf's tables for a cell that differs from apf only in its capacitor units, with `extra` more at z.

    The capacitor units, their switches and keepers meet the transistors only at vin and z, which
    the admittance decks force, and extraction gives the cells the same parasitics on every other
    net, so at every code
        Y_cell(code) = Y_apf(code) + Y_cell(c0) - Y_apf(c0)
    for the admittance from vin (gm1 - jwC) and for the one at z (gm2 + G* + jw(C + C*)), both
    measured at one code c0. The static curves, the bias and gm2 alone are apf's: the transistors
    are the same, and the capacitors carry no dc.
    """
    index = list(apf["code"]).index(reference_code)
    apf_vin = apf["gm1"][index] - 1j * OMEGA * apf["c"][index]
    apf_z = (apf["gm2_total"][index] - apf["load_conductance"]
             + 1j * OMEGA * (apf["c_total"][index] - apf["load_capacitance"]))
    delta_vin = from_vin - apf_vin
    delta_z = from_z - apf_z + extra
    cell = dict(apf)
    cell["gm1"] = apf["gm1"] + delta_vin.real
    cell["c"] = apf["c"] - delta_vin.imag / OMEGA
    cell["gm2_total"] = apf["gm2_total"] + delta_z.real
    cell["c_total"] = apf["c_total"] + delta_z.imag / OMEGA
    cell["g_star"] = cell["gm2_total"] - cell["gm2"]
    cell["c_star"] = cell["c_total"] - cell["c"]
    if np.any(cell["gm1"] <= 0) or np.any(cell["c"] <= 0):
        raise ValueError("a section's gm1 or C is not positive")
    return cell


def buffered(drive, gain, lag_deg, level):
    """Harmonics at B's input: V_0 = level + g (V_0 - vcm) and V_k = g exp(-jkL) V_k.

    The buffer's lag L at 2 MHz is taken as a delay, so harmonic k lags by k L; level is the buffer's
    output with its input at vcm.
    """
    drive = np.atleast_2d(np.asarray(drive, dtype=complex))
    gain = np.broadcast_to(np.asarray(gain, dtype=float), (len(drive),))
    lag = np.radians(np.broadcast_to(np.asarray(lag_deg, dtype=float), (len(drive),)))
    order = np.arange(drive.shape[1])
    shifted = gain[:, None] * np.exp(-1j * lag[:, None] * order[None, :]) * drive
    shifted[:, 0] = level + gain * (drive[:, 0].real - allpass.VCM)
    return shifted


def section_draws(generator, count, target, dac_samples, mismatch, strongarm):
    """One section's dies: the dac's bit currents, divider, squarers and StrongARM, each drawn on its own."""
    dac = independent_draws(dac_samples, count, generator)
    mean = dac_samples.mean(axis=0)
    codes = np.arange(64)

    def one(samples):
        return independent_draws(samples, count, generator)[:, 0]

    return {"relative": (dac_current(codes[None, :], dac[:, :1], dac[:, None, 1:])
                         / dac_current(codes, mean[0], mean[1:])),
            "ratio": one([draw["ratio"][target] for draw in mismatch]),
            "offset_in": one([draw["offset_in"] for draw in mismatch]),
            "offset_out": one([draw["offset_out"] for draw in mismatch]),
            "skew": one([draw["delay_out"] - draw["delay_in"] for draw in mismatch]),
            "strongarm": one([offset[target] for offset in strongarm])}


def decisions(die, detector, strongarm_nominal, strongarm, noise_deg, supply, generator):
    """Trip point, ripple and noise of each draw's decisions, and its squarer terms, as in one section.

    threshold = trip + (ratio - mean) VDD/slope + (StrongARM offset - mean + nominal)/slope + ripple,
    and each of the six decisions adds its own noise.
    """
    count = len(die["ratio"])
    slope = detector["slope_v_per_deg"]
    ratio_shift = (die["ratio"] - die["ratio"].mean()) * supply / slope
    strongarm_shift = (die["strongarm"] - np.mean(strongarm) + strongarm_nominal) / slope
    ripple = generator.uniform(-0.5, 0.5, count) * detector["ripple_v"] / abs(slope)
    noise = generator.standard_normal((6, count)) * noise_deg
    threshold = detector["trip_deg"] + ratio_shift + strongarm_shift + ripple
    return {"threshold": lambda step: threshold + noise[step], "trip": threshold,
            "offset_in": die["offset_in"] - die["offset_in"].mean(),
            "offset_out": die["offset_out"] - die["offset_out"].mean(),
            "skew_deg": 360 * FREQUENCY * (die["skew"] - die["skew"].mean())}


def _curves(tables, columns=None):
    """One Curves of the chosen cases of several tables on their common voltage grid, and their 2 MHz terms."""
    voltage = tables[0]["voltage"]
    if any(not np.allclose(table["voltage"], voltage) for table in tables):
        raise ValueError("the static curves of the cascade do not share one voltage grid")
    if columns is None:
        columns = [np.arange(len(table["code"])) for table in tables]

    def stack(key):
        return np.concatenate([np.asarray(table[key])[index] for table, index in zip(tables, columns)])

    curves = allpass.Curves(voltage, stack("sink_vin"), stack("sink_z"), stack("gm1"), stack("gm2_total"))
    return curves, {key: stack(key) for key in ("c", "c_total", "c_star", "gm1", "gm2", "g_star")}


def input_waves(tables, amplitude, resistance):
    """A's steady state at every code of each table, driven as apf is in allpass_figures."""
    curves, terms = _curves(tables)
    response = allpass.transfer(FREQUENCY, terms["c"], terms["c_star"], terms["gm1"], terms["gm2"],
                                terms["g_star"])
    at_vin = allpass.source_amplitude_at_vin(amplitude, resistance, FREQUENCY, terms["c"], response)
    time, vin, z = allpass.steady_state(curves, terms["c"], terms["c_total"], FREQUENCY, at_vin)
    bounds = np.cumsum([0] + [len(table["code"]) for table in tables])
    return time, [(vin[low:high], z[low:high]) for low, high in zip(bounds[:-1], bounds[1:])]


def driven_waves(jobs):
    """B's steady state for each job: every pair of A's chosen waves (rows) and B's chosen codes (columns).

    Each job holds B's table, its column indices, the harmonics of A's z for each row, and the buffer's
    gain and lag at each column.
    """
    tables = [job["table"] for job in jobs for _ in job["rows"]]
    columns = [job["columns"] for job in jobs for _ in job["rows"]]
    curves, terms = _curves(tables, columns)
    drive = np.vstack([buffered(np.repeat(job["harmonics"][[row]], len(job["columns"]), axis=0),
                                job["gain"][job["columns"]], job["lag"][job["columns"]], job["level"])
                       for job in jobs for row in range(len(job["rows"]))])
    time, _, z = allpass.driven_steady_state(curves, terms["c"], terms["c_total"], FREQUENCY, drive)
    waves = []
    start = 0
    for job in jobs:
        size = len(job["rows"]) * len(job["columns"])
        waves.append(z[start:start + size].reshape(len(job["rows"]), len(job["columns"]), -1))
        start += size
    return time, waves


def driven_job(section, rows, columns):
    """B's waves of a pair at one temperature, driven by a's z at the cases `rows`, at b's cases `columns`."""
    return {"table": section["b"], "rows": rows, "columns": columns, "harmonics": section["harmonics"][rows],
            "gain": section["gain"], "lag": section["lag"], "level": section["level"]}


def worst(phases, target):
    phases = np.asarray(phases).flatten()
    return float(phases[np.argmax(np.abs(phases - target))])


def bracket(bias, drawn, spare=1):
    """Indices of the tabulated cases whose bias currents span the drawn ones, with one more at each end."""
    low = np.searchsorted(bias, np.min(drawn), side="right") - 1 - spare
    high = np.searchsorted(bias, np.max(drawn), side="left") + spare
    return np.arange(max(low, 0), min(high, len(bias) - 1) + 1)


def build_sections(tables_at, admittance, link, single):
    """Both sections' tables at each pair and temperature, and the buffer's gain and lag at b's codes.

    A's z carries, besides apf's own load, b's input squarer (the same cell as the output squarer,
    so the same admittance) and the buffer's input. The buffer's input admittance moves by under 1 %
    over b's codes, so a's load takes it at the single section's code.
    """
    sections = {}
    for pair in PAIRS:
        target_a, target_b = pair
        for temp, tables in tables_at.items():
            buffer = link[temp][target_b]
            single_code = single[target_b]["code"]
            buffer_input = complex(np.interp(single_code, buffer["code"], buffer["admittance"].real),
                                   np.interp(single_code, buffer["code"], buffer["admittance"].imag))
            squarer = tables[target_a]["load_conductance"] + 1j * OMEGA * tables[target_a]["load_capacitance"]
            bias = tables[target_b]["bias"]
            buffer_bias = bias[[list(tables[target_b]["code"]).index(code) for code in buffer["code"]]]
            shape = Table(buffer_bias, gain=np.abs(buffer["transfer"]), lag=-np.angle(buffer["transfer"], deg=True))
            sections[pair, temp] = {
                "a": section_tables(tables[target_a], *admittance[temp][target_a]["a"], squarer + buffer_input),
                "b": section_tables(tables[target_b], *admittance[temp][target_b]["b"]),
                "gain": shape("gain", bias), "lag": shape("lag", bias), "level": link[temp]["level"],
                "buffer": shape, "load": squarer + buffer_input}
    return sections


def add_input_waves(sections, amplitude, resistance):
    """A's waves at every code, pair and temperature in one integration, and a's table of each."""
    keys = list(sections)
    time, waves = input_waves([sections[key]["a"] for key in keys], amplitude, resistance)
    for key, (vin, z) in zip(keys, waves):
        section = sections[key]
        section["z"] = z
        section["harmonics"] = allpass.harmonics(time, z, FREQUENCY, HARMONICS)
        figures = {"fundamental": allpass.fundamental_phase_deg(time, vin, z, FREQUENCY)}
        figures.update(allpass.edge_figures(time, vin, z, FREQUENCY))
        section["table_a"] = Table(section["a"]["bias"], **figures)
    return time


def add_grids(sections, corner_temp, time):
    """B's waves at the corner for every code of a and of b, and b's figures against a's z on that grid."""
    jobs = []
    for pair in PAIRS:
        section = sections[pair, corner_temp]
        jobs.append({"table": section["b"], "rows": np.arange(len(section["a"]["code"])),
                     "columns": np.arange(len(section["b"]["code"])), "harmonics": section["harmonics"],
                     "gain": section["gain"], "lag": section["lag"], "level": section["level"]})
    time_b, waves = driven_waves(jobs)
    if not np.allclose(time_b, time):
        raise ValueError("the two sections' waves do not share one time grid")
    for pair, z_b in zip(PAIRS, waves):
        section = sections[pair, corner_temp]
        rows, columns = z_b.shape[:2]
        reference = np.repeat(section["z"], columns, axis=0)
        flat = z_b.reshape(rows * columns, -1)
        figures = {"fundamental": allpass.fundamental_phase_deg(time, reference, flat, FREQUENCY)}
        figures.update(allpass.edge_figures(time, reference, flat, FREQUENCY))
        section["grid"] = Grid(section["a"]["bias"], section["b"]["bias"],
                               **{name: value.reshape(rows, columns) for name, value in figures.items()})


def calibrate_pair(pair, section, bias, detectors, strongarm_nominal, strongarm, mismatch, dac_samples, single,
                   supply, seed, count):
    """Both searches of the pair without mismatch, and over the draws of both sections."""
    target_a, target_b = pair
    table_a, grid = section["table_a"], section["grid"]
    detector_a, detector_b = detectors[target_a], detectors[target_b]
    sense_a, sense_b = blocks.SENSE[target_a], blocks.SENSE[target_b]

    # nominal pair, no mismatch and no noise
    def nominal_a(trial, previous):
        settled = table_a("edge", bias[trial])
        return settled + detector_a["residue"] * (table_a("edge", bias[previous]) - settled)

    def nominal_b(trial, previous, trial_a, previous_a):
        settled = grid("edge", bias[trial_a], bias[trial])
        return settled + detector_b["residue"] * (grid("edge", bias[previous_a], bias[previous]) - settled)

    trip_a = detector_a["trip_deg"] + strongarm_nominal[target_a] / detector_a["slope_v_per_deg"]
    trip_b = detector_b["trip_deg"] + strongarm_nominal[target_b] / detector_b["slope_v_per_deg"]
    nominal = search_pair(nominal_a, lambda step: np.full(1, trip_a), nominal_b, lambda step: np.full(1, trip_b),
                          sense_a, sense_b)
    code_a, code_b = int(nominal[0][0]), int(nominal[1][0])

    # draws of both sections, each from a stream of its own
    dies, rules = [], []
    for index, target in enumerate(pair):
        generator = np.random.default_rng([seed, target_a, target_b, index + 1])
        die = section_draws(generator, count, target, dac_samples, mismatch, strongarm)
        dies.append(die)
        rules.append(decisions(die, detectors[target], strongarm_nominal[target],
                               [offset[target] for offset in strongarm], single[target]["noise_deg"], supply,
                               generator))
    rows = np.arange(count)
    drawn_a = bias[None, :] * dies[0]["relative"]
    drawn_b = bias[None, :] * dies[1]["relative"]
    rule_a, rule_b = rules

    def detected_a(trial, previous):
        settled = table_a("edge", drawn_a[rows, trial])
        before = table_a("edge", drawn_a[rows, previous])
        shift = (table_a("per_offset_in", drawn_a[rows, trial]) * rule_a["offset_in"]
                 + table_a("per_offset_out", drawn_a[rows, trial]) * rule_a["offset_out"])
        return settled + detector_a["residue"] * (before - settled) + shift - rule_a["skew_deg"]

    def detected_b(trial, previous, trial_a, previous_a):
        at_a, at_b = drawn_a[rows, trial_a], drawn_b[rows, trial]
        settled = grid("edge", at_a, at_b)
        before = grid("edge", drawn_a[rows, previous_a], drawn_b[rows, previous])
        shift = (grid("per_offset_in", at_a, at_b) * rule_b["offset_in"]
                 + grid("per_offset_out", at_a, at_b) * rule_b["offset_out"])
        return settled + detector_b["residue"] * (before - settled) + shift - rule_b["skew_deg"]

    codes = search_pair(detected_a, rule_a["threshold"], detected_b, rule_b["threshold"], sense_a, sense_b)
    at_a, at_b = drawn_a[rows, codes[0]], drawn_b[rows, codes[1]]
    return {"code_a": code_a, "code_b": code_b, "phase_a": float(table_a("fundamental", bias[code_a])),
            "phase_ba": float(grid("fundamental", bias[code_a], bias[code_b])), "dies": dies, "rules": rules,
            "codes": codes, "phases": (table_a("fundamental", at_a), grid("fundamental", at_a, at_b)), "held": {},
            "tracked": {}}


def held_plans(sections, results, corner_temp):
    """The tabulated codes of a and b that the held codes span at each other temperature, and B's waves there."""
    codes = np.arange(64)
    plans = []
    for (pair, temp), held in sections.items():
        if temp == corner_temp:
            continue
        result = results[pair]
        rows = np.arange(len(result["codes"][0]))
        bias = np.interp(codes, held["a"]["code"], held["a"]["bias"])
        held_a = bias[result["codes"][0]] * result["dies"][0]["relative"][rows, result["codes"][0]]
        held_b = bias[result["codes"][1]] * result["dies"][1]["relative"][rows, result["codes"][1]]
        above = np.union1d(bracket(held["a"]["bias"], held_a), bracket(held["a"]["bias"], bias[[result["code_a"]]]))
        across = bracket(held["b"]["bias"], np.concatenate([held_b, bias[[result["code_b"]]]]))
        plans.append({"pair": pair, "temp": temp, "above": above, "across": across, "held_a": held_a,
                      "held_b": held_b, "bias": bias, "job": driven_job(held, above, across)})
    return plans


def add_held(sections, results, plans, time):
    """Phases of both sections with their codes held at each other temperature, iref and the buffer following it.

    B's waves are integrated only over the tabulated codes of a and b that the held codes span.
    """
    for plan in plans:
        pair, temp, above, across = plan["pair"], plan["temp"], plan["above"], plan["across"]
        held_a, held_b, bias = plan["held_a"], plan["held_b"], plan["bias"]
        held = sections[pair, temp]
        reference = np.repeat(held["z"][above], len(across), axis=0)
        z_b = plan["waves"].reshape(len(above) * len(across), -1)
        fundamental = allpass.fundamental_phase_deg(time, reference, z_b, FREQUENCY).reshape(len(above), len(across))
        grid = Grid(held["a"]["bias"][above], held["b"]["bias"][across], fundamental=fundamental)
        result = results[pair]
        code_a, code_b = result["code_a"], result["code_b"]
        result["held"][temp] = {
            "a": held["table_a"]("fundamental", held_a), "ba": grid("fundamental", held_a, held_b),
            "nominal_a": float(held["table_a"]("fundamental", bias[code_a])),
            "nominal_ba": float(grid("fundamental", bias[code_a], bias[code_b])),
            "lag": float(held["buffer"]("lag", bias[code_b])), "gain": float(held["buffer"]("gain", bias[code_b]))}


def resting_codes(below):
    """With track high, the highest code that reads below the trip point, and the code above it.

    below[draw, code] tells whether the detected phase at that code reads below the draw's trip
    point. The code rests on the highest such code (0 if none) and probes the one above (at most 63).
    """
    below = np.asarray(below, dtype=bool)
    settled = np.where(below.any(axis=1), below.shape[1] - 1 - np.argmax(below[:, ::-1], axis=1), 0)
    return settled, np.minimum(settled + 1, below.shape[1] - 1)


def detected_phase(figure, offsets, *bias):
    """Edge phase that a section's detector reads at rest, with each draw's squarer offsets and skew.

    figure is the section's Table or Grid, and every bias array has one row per draw.
    """
    return (figure("edge", *bias) + figure("per_offset_in", *bias) * offsets["offset_in"][:, None]
            + figure("per_offset_out", *bias) * offsets["offset_out"][:, None] - offsets["skew_deg"][:, None])


def tracked_phases(phase_a, phase_ba):
    """Phases of a, ba and b over the states that the pair can show with both sections tracking.

    phase_a[i] is A's phase at its resting (i = 0) or probed (i = 1) code, and phase_ba[i][j] is B's
    phase against A's z with A at code i and B at its resting or probed code j. Each section probes on
    its own schedule, so all four combinations occur, and vout_b against vin is the sum of the two.
    """
    a = np.vstack(phase_a)
    ba = np.vstack([phase_ba[i][j] for i in range(2) for j in range(2)])
    b = np.vstack([phase_a[i] + phase_ba[i][j] for i in range(2) for j in range(2)])
    return {"a": a, "ba": ba, "b": b}


def tracked_plans(sections, results, corner_temp):
    """A's resting and probed codes with track high at each temperature, and the cases of B's waves they need.

    At the corner the grid of add_grids serves B. At the other temperatures B's waves are integrated
    over the cases of a that span A's resting and probed codes and over all the tabulated codes of b.
    """
    codes = np.arange(64)
    plans = []
    for (pair, temp), section in sections.items():
        result = results[pair]
        rule_a = result["rules"][0]
        drawn_a = np.interp(codes, section["a"]["code"], section["a"]["bias"])[None, :] * result["dies"][0]["relative"]
        rows = np.arange(len(drawn_a))
        resting_a = resting_codes(detected_phase(section["table_a"], rule_a, drawn_a) <= rule_a["trip"][:, None])
        at_a = [drawn_a[rows, code] for code in resting_a]
        plan = {"pair": pair, "temp": temp, "at_a": at_a, "job": None}
        if temp != corner_temp:
            plan["above"] = bracket(section["a"]["bias"], np.concatenate(at_a), spare=0)
            plan["job"] = driven_job(section, plan["above"], np.arange(len(section["b"]["code"])))
        plans.append(plan)
    return plans


def add_tracked(sections, results, plans, time):
    """Phases of both sections with track high at each temperature, at their resting and probed codes.

    A rests on the highest code whose edge phase against vin, with A's squarer offsets and skew,
    reads below A's trip point and ripple, and probes the code above. B's detector compares A's z
    with B's z, so B rests on the highest code whose edge phase against A's z reads below B's trip
    point, with A at its resting code and the buffer's lag at the temperature, and probes the code
    above.
    """
    codes = np.arange(64)
    for plan in plans:
        pair, temp, at_a = plan["pair"], plan["temp"], plan["at_a"]
        section = sections[pair, temp]
        result = results[pair]
        rule_b = result["rules"][1]
        if plan["job"] is None:
            grid = section["grid"]
        else:
            above = plan["above"]
            columns = plan["waves"].shape[1]
            reference = np.repeat(section["z"][above], columns, axis=0)
            flat = plan["waves"].reshape(len(above) * columns, -1)
            figures = {"fundamental": allpass.fundamental_phase_deg(time, reference, flat, FREQUENCY)}
            figures.update(allpass.edge_figures(time, reference, flat, FREQUENCY))
            grid = Grid(section["a"]["bias"][above], section["b"]["bias"],
                        **{name: value.reshape(len(above), columns) for name, value in figures.items()})
        drawn_b = np.interp(codes, section["b"]["code"], section["b"]["bias"])[None, :] * result["dies"][1]["relative"]
        rows = np.arange(len(drawn_b))
        resting_b = resting_codes(detected_phase(grid, rule_b, at_a[0][:, None], drawn_b) <= rule_b["trip"][:, None])
        at_b = [drawn_b[rows, code] for code in resting_b]
        result["tracked"][temp] = tracked_phases(
            [section["table_a"]("fundamental", bias) for bias in at_a],
            [[grid("fundamental", bias_a, bias_b) for bias_b in at_b] for bias_a in at_a])


def report(pair, result, section, bias, corner_temp, held_temps):
    """Figures of one pair, and its curves: the draws, and the nominal codes held over temperature."""
    target_a, target_b = pair
    tag = f"{target_a}{target_b}"
    prefix = f"multi_{tag}_"
    code_a, code_b = result["codes"]
    phase_a, phase_ba = result["phases"]
    phase_b = phase_a + phase_ba
    targets = {"a": target_a, "ba": target_b, "b": target_a + target_b}
    held = {"a": np.vstack([phase_a] + [result["held"].get(temp, {"a": phase_a})["a"] for temp in held_temps]),
            "ba": np.vstack([phase_ba] + [result["held"].get(temp, {"ba": phase_ba})["ba"] for temp in held_temps])}
    held["b"] = held["a"] + held["ba"]

    figures = {prefix + "code_a": result["code_a"], prefix + "code_b": result["code_b"],
               prefix + "code_diff": result["code_b"] - result["code_a"],
               prefix + "phase_a_deg": result["phase_a"], prefix + "phase_ba_deg": result["phase_ba"],
               prefix + "phase_b_deg": result["phase_a"] + result["phase_ba"]}
    for part, phases in (("a", phase_a), ("ba", phase_ba), ("b", phase_b)):
        target = targets[part]
        figures[prefix + f"yield_{part}_pct"] = yield_pct(phases, target - 5, target + 5)
        figures[prefix + f"yield_{part}_stretch_pct"] = yield_pct(phases, target - 2, target + 2)
        figures[prefix + f"worst_{part}_deg"] = worst(phases, target)
    for part, drawn in (("a", code_a), ("b", code_b)):
        figures[prefix + f"code_{part}_min"] = int(drawn.min())
        figures[prefix + f"code_{part}_max"] = int(drawn.max())
    figures[prefix + "cal_error_pct"] = 100 * float(np.mean((code_a % 63 == 0) | (code_b % 63 == 0)))
    for part in ("a", "ba", "b"):
        target = targets[part]
        figures[prefix + f"held_yield_{part}_pct"] = yield_pct(held[part], target - 5, target + 5)
        figures[prefix + f"held_yield_{part}_stretch_pct"] = yield_pct(held[part], target - 2, target + 2)
        figures[prefix + f"held_worst_{part}_deg"] = worst(held[part], target)
    for part in ("a", "ba", "b"):
        target = targets[part]
        tracked = np.vstack([phases[part] for phases in result["tracked"].values()])
        figures[prefix + f"tracked_yield_{part}_pct"] = yield_pct(tracked, target - 5, target + 5)
        figures[prefix + f"tracked_yield_{part}_stretch_pct"] = yield_pct(tracked, target - 2, target + 2)
        figures[prefix + f"tracked_worst_{part}_deg"] = worst(tracked, target)
    figures[prefix + "lag_deg"] = float(section["buffer"]("lag", bias[result["code_b"]]))
    figures[prefix + "buffer_gain_db"] = float(20 * np.log10(section["buffer"]("gain", bias[result["code_b"]])))
    figures[prefix + "c_a_pf"] = float(np.interp(result["code_a"], section["a"]["code"], section["a"]["c"]) * 1e12)
    figures[prefix + "c_b_pf"] = float(np.interp(result["code_b"], section["b"]["code"], section["b"]["c"]) * 1e12)
    figures[prefix + "load_a_ff"] = float(section["load"].imag / OMEGA * 1e15)

    draws = (["draw", "code_a", "code_b", "phase_a_deg", "phase_ba_deg", "phase_b_deg", "held_a_min_deg",
              "held_a_max_deg", "held_ba_min_deg", "held_ba_max_deg", "held_b_min_deg", "held_b_max_deg"],
             [(int(d), int(code_a[d]), int(code_b[d]), float(phase_a[d]), float(phase_ba[d]), float(phase_b[d]),
               float(held["a"][:, d].min()), float(held["a"][:, d].max()), float(held["ba"][:, d].min()),
               float(held["ba"][:, d].max()), float(held["b"][:, d].min()), float(held["b"][:, d].max()))
              for d in range(len(code_a))])
    rows = [(float(corner_temp), result["phase_a"], result["phase_ba"], result["phase_a"] + result["phase_ba"],
             figures[prefix + "lag_deg"], figures[prefix + "buffer_gain_db"])]
    for temp, values in result["held"].items():
        rows.append((float(temp), values["nominal_a"], values["nominal_ba"], values["nominal_a"] + values["nominal_ba"],
                     values["lag"], float(20 * np.log10(values["gain"]))))
    curves = {f"model_multi_{tag}_draws.csv": draws,
              f"model_multi_{tag}_held.csv": (["temp_c", "phase_a_deg", "phase_ba_deg", "phase_b_deg", "lag_deg",
                                               "buffer_gain_db"], sorted(rows))}
    return figures, curves


def agreement(corner, work, section, result):
    """Model less transistors, for a's phase against vin and b's against a's z at the pair's nominal codes."""
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
    from measure import transfer

    codes = (result["code_a"], result["code_b"])
    wave = blocks.cascade_wave(corner, work / "cascade_tran", codes, AGREEMENT_PAIR)
    time = wave[:, 0]
    start = time[-1] - 4 / FREQUENCY
    transistor_a = transfer(time, wave[:, 1], wave[:, 2], FREQUENCY, start, 4)["phase_deg"]
    transistor_ba = transfer(time, wave[:, 2], wave[:, 3], FREQUENCY, start, 4)["phase_deg"]
    prefix = "multi_{}{}_".format(*AGREEMENT_PAIR)
    return {prefix + "track_err_a_deg": result["phase_a"] - transistor_a,
            prefix + "track_err_ba_deg": result["phase_ba"] - transistor_ba}


def run(corner, work, apf, held_apf, detectors, strongarm_nominal, strongarm, mismatch, dac_samples, single,
        amplitude, resistance, seed, count):
    """Search, phases and held codes of both sections at each target pair; returns figures and curves.

    single[target] holds the single section's code and decision noise at that target.
    """
    tables_at = {corner.temp: apf, **held_apf}
    temps = list(tables_at)
    admittance = blocks.cascade_admittances(corner, work / "cascade", REFERENCE_CODE, temps)
    link = blocks.buffer_transfer(corner, work / "cascade_buffer", BUFFER_CODES, temps, apf[90]["bias_voltage"])
    sections = build_sections(tables_at, admittance, link, single)
    time = add_input_waves(sections, amplitude, resistance)
    add_grids(sections, corner.temp, time)

    results = {}
    for pair in PAIRS:
        bias = np.interp(np.arange(64), apf[pair[0]]["code"], apf[pair[0]]["bias"])
        results[pair] = calibrate_pair(pair, sections[pair, corner.temp], bias, detectors, strongarm_nominal,
                                       strongarm, mismatch, dac_samples, single, corner.vdd, seed, count)
    held = held_plans(sections, results, corner.temp)
    tracked = tracked_plans(sections, results, corner.temp)
    # one integration for both, since each carries about a second of fixed cost
    driven = [plan for plan in held + tracked if plan["job"] is not None]
    _, waves = driven_waves([plan["job"] for plan in driven])
    for plan, z_b in zip(driven, waves):
        plan["waves"] = z_b
    add_held(sections, results, held, time)
    add_tracked(sections, results, tracked, time)

    figures, curves = {}, {}
    if corner.name == "tt":
        figures.update(agreement(corner, work, sections[AGREEMENT_PAIR, corner.temp], results[AGREEMENT_PAIR]))
    for pair in PAIRS:
        bias = np.interp(np.arange(64), apf[pair[0]]["code"], apf[pair[0]]["bias"])
        pair_figures, pair_curves = report(pair, results[pair], sections[pair, corner.temp], bias, corner.temp,
                                           list(held_apf))
        figures.update(pair_figures)
        curves.update(pair_curves)
    return figures, curves
