"""Print the README's table of results, at both targets and for the multiphase reference, from a sign-off run.

Each line of the table is one row of signoff/bhira_phase.toml (or a figure that a bench printed
beside its rows, such as the landing code, or that the model printed, such as its cascade yields),
read from the run's spec/values.csv and the benches' logs, one column a corner. The README's
Results section is this script's output, pasted.
"""

import argparse
import pathlib
import sys

from datasheet import (BOTH_AT_90, CASCADE_PAIRS, DatasheetError, TARGET_HIGH, pair_tag, pair_words, printed,
                       read_run, run_folder, values_at)

CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")
HEADER = "| row | limit | tt | slow_hot | slow_cold | fast_cold | bench |\n|---|---|---|---|---|---|---|"


# (label, limit, source, digits); a source is a row name, ("samples", row), ("statistic", row),
# ("at", row, changes), ("printed", bench, figure, places), ("joined", [sources]), ("range", [low, high])
# or ("merged", [sources]); a place is a corner or (corner, changes)
PLAN_90 = [
    ("phase after calibration", "85 to 95 deg (stretch 88 to 92)", "phase", 2),
    ("phase, 8 mismatch samples", "85 to 95 deg", ("samples", "phase_mismatch"), 2),
    ("code after calibration", "recorded", ("printed", "cal", "code", CORNERS), 0),
    ("distance of the phase from 90", "recorded (own)", "landing_error", 2),
    ("phase before calibration (code 32)", "recorded", "phase_uncalibrated", 2),
    ("gain at the calibrated code", "-1 to 1 dB", "gain", 2),
    ("gain, 8 mismatch samples", "-1 to 1 dB", ("samples", "gain_mismatch"), 2),
    ("THD at 150 mV", "at most 3 % (own budget 2 % at fast_cold)", "thd", 2),
    ("calibration time from `en`", "at most 150 us", "cal_time", 1),
    ("supply current", "at most 350 uA at 1.8 V, tt", "supply_current", 1),
    ("ripple on `vcm` after calibration", "at most 0.2 mV (own)", "vcm_ripple", 3),
    ("strobes latched against `filt - ref` by more than 10 mV", "0 (own)", "strobe_decisions", 0),
    ("the same, 8 mismatch samples", "0 (own)", ("samples", "strobe_decisions_mismatch"), 0),
]

PLAN_60 = [
    ("phase after calibration", "55 to 65 deg (stretch 58 to 62, own)", "phase60", 2),
    ("code after calibration", "recorded", ("printed", "cal60", "code", CORNERS), 0),
    ("distance of the phase from 60", "recorded (own)", "landing_error60", 2),
    ("gain at the calibrated code", "-1 to 1 dB (own)", "gain60", 2),
    ("THD at 150 mV", "at most 3 % (own budget 2.5 %)", "thd60", 2),
    ("calibration time from `en`", "at most 150 us (own)", "cal_time60", 1),
    ("supply current", "at most 350 uA at 1.8 V, tt (own)", "supply_current60", 1),
    ("strobes latched against `filt - ref` by more than 10 mV", "0 (own)", "strobe_decisions60", 0),
    ("phase at a held code, die at the far end of the range", "55 to 65 deg (own)",
     ("at", "held_code_far60", TARGET_HIGH), 2),
    ("PSRR at 1 MHz, no signal", "at least 26 dB (own)", ("at", "psrr60", TARGET_HIGH), 1),
    ("series switch, R_on x C of a unit", "at most 1.5 ns (own)", "switch_rc", 2),
    ("series switch, lowest overdrive at the `vin` trough", "recorded, mV (own)", "switch_overdrive", 0),
    ("detector trip point, transient edge phase", "recorded, deg (own)", "detector_zero60", 2),
    ("detector chain alone, decisions at 58 and 62 degrees", "1 and 0 (own)",
     ("joined", ["detector_below60", "detector_above60"]), 0),
    ("model, phase at its own code", "recorded, deg (own)", "model_phase60", 2),
    ("model, draws within 55 to 65 deg", "at least 99.9 % (own)", "model_yield60", 1),
    ("model, draws within 58 to 62 deg", "stretch, 99.9 % (own)", "model_yield60_stretch", 1),
    ("model, draws within 55 to 65 deg with the code held over -40 to 125 C", "at least 99.9 % (own)",
     "model_held_yield60", 1),
    ("model, the same within 58 to 62 deg", "stretch, 99.9 % (own)", "model_held_yield60_stretch", 1),
    ("model, `track` high, resting and probed codes within 55 to 65 deg", "at least 99.9 % (own)",
     "model_tracked_yield60", 1),
    ("model, worst calibrated draw and worst held draw", "recorded, deg (own)",
     ("joined", ["model_worst60", "model_held_worst60"]), 2),
    ("model, lowest and highest code of the draws", "10 to 53 (own)",
     ("joined", ["model_code60_low", "model_code60_high"]), 0),
    ("model, C*/C and G*/gm2 at `z`", "recorded, % (own)", ("joined", ["model_c_star60", "model_g_star60"]), 2),
]

PLAN_SHARED = [
    ("phase with the input 70 us after `en`", "85 to 95 deg (own)", "late_input_phase", 2),
    ("`cal_error` with the input 70 us after `en`", "0 (own)", "late_input_flag", 0),
    ("strobes latched wrong with the input 70 us after `en`", "0 (own)", "strobe_decisions_late_input", 0),
    ("phase with a 50 mV supply step before the last strobe", "85 to 95 deg (own)", "supply_step_cal", 2),
    ("no input: `cal_error` raised", "1 (own)", "no_input_flagged", 0),
    ("`track` high, phase after `iref` steps up 6 % following `done`", "85 to 95 deg (own)", "track_phase", 2),
    ("`track` high, code steps after the `iref` step", "at least 1 (own)", "track_steps", 0),
    ("`track` high, phase back from the calibrated one", "at most 1.5 deg (own)", "track_return", 2),
    ("`track` high, gain, THD and supply current with the detector running",
     "-1 to 1 dB, at most 3 %, at most 350 uA (own)", ("joined", ["track_gain", "track_thd", "track_supply"]), 2),
    ("PSRR at 1 MHz, no signal", "at least 26 dB (stretch 40)", "psrr", 1),
    ("PSRR at 1 MHz with the 150 mV signal present", "at least 26 dB (own)", "psrr_signal", 1),
    ("input-referred noise, 10 kHz to 10 MHz, with the 1 kOhm source resistance", "at most 200 uVrms", "noise", 1),
    ("phase margin of the z-node loop", "at least 60 deg", "stability", 1),
    ("tails above saturation at the troughs", "at least 100 mV (own)",
     ("joined", ["tail1_headroom", "tail2_headroom"]), 0),
    ("sources and mirror outputs above saturation", "at least 100 mV (own)", "source_headroom", 0),
    ("x+ pair above saturation at the `z` crest", "at least 0 mV (own)", "xp_pair_headroom", 0),
    ("landing code of the tuning search", "recorded", "landing_code", 0),
    ("phase at code 2 and at code 61", "at most 90 and at least 90 deg (own)",
     ("joined", ["range_low_end", "range_high_end"]), 1),
    ("phase at a held code, die at 125 C and at -40 C", "85 to 95 deg (own)",
     ("joined", ["held_code_hot", "held_code_cold"]), 2),
    ("phase at a held code, die at the far end of the range", "85 to 95 deg (own)", "held_code_far", 2),
    ("StrongARM offset, sigma of 8 samples", "at most 3 mV (own)", ("statistic", "strongarm_offset"), 2),
    ("squarer offset on `vin`, sigma of 8 samples", "at most 2 mV (own)", ("statistic", "squarer_in_offset"), 2),
    ("squarer offset on `vout`, sigma of 8 samples", "at most 2 mV (own)", ("statistic", "squarer_out_offset"), 2),
    ("filter residue 14 us after a step", "at most 0.5 % (own), out of reach", "filter_residue", 2),
    ("detector trip point at 90 degrees, transient edge phase", "recorded, deg (own)", "detector_zero", 2),
    ("detector chain alone, decisions at 88 and 92 degrees", "0 and 1 (own)",
     ("joined", ["detector_below", "detector_above"]), 0),
    ("model against transistors, 0.5 to 8 MHz at the model's code", "at most 2 deg", "model_agreement", 2),
    ("model, phase at its own code", "85 to 95 deg at tt (own)", "model_phase", 2),
    ("model, draws within 85 to 95 deg", "at least 99.9 % (own)", "model_yield", 1),
    ("model, draws within 88 to 92 deg", "stretch, 99.9 % (own)", "model_yield_stretch", 1),
    ("model, draws within 85 to 95 deg with the code held over -40 to 125 C", "at least 99.9 % (own)",
     "model_held_yield", 1),
    ("model, the same within 88 to 92 deg", "stretch, 99.9 % (own)", "model_held_yield_stretch", 1),
    ("model, `track` high, resting and probed codes within 85 to 95 deg over -40 to 125 C", "at least 99.9 % (own)",
     "model_tracked_yield", 1),
    ("model, the same within 88 to 92 deg", "stretch, 99.9 % (own)", "model_tracked_yield_stretch", 1),
    ("model, worst calibrated draw, worst held draw and worst with `track` high", "recorded, deg (own)",
     ("joined", ["model_worst", "model_held_worst", "model_tracked_worst"]), 2),
    ("model, lowest and highest code of the draws", "10 to 53 (own)",
     ("joined", ["model_code_low", "model_code_high"]), 0),
    ("model, alpha = gm1/I_B and beta = gm2/I_B", "recorded, 1/V", ("joined", ["model_alpha", "model_beta"]), 2),
    ("model, C*/C and G*/gm2 at `z`", "recorded, %", ("joined", ["model_c_star", "model_g_star"]), 2),
    ("model, input-referred noise of `apf` and its DAC", "recorded, uVrms", "model_noise", 1),
    ("search logic, self-checking bench failures and unknown outputs after reset", "0 and 0",
     ("joined", ["logic_bench", "logic_reset"]), 0),
    ("search logic through the flow: routing and antenna violations", "0", "flow_violations", 0),
    ("search logic through the flow: setup and hold slack with 5 % derate", "at least 0 ns each",
     ("joined", ["flow_setup_slack", "flow_hold_slack"]), 4),
    ("search logic through the flow: cell area", "recorded, um2", "flow_area", 2),
    ("search logic through the flow: cells", "recorded", "flow_cells", 0),
]


# the multiphase reference runs A at 60 and B at 90 degrees at tt, and both at 90 at slow_hot, so the
# lines whose limit is the same at both merge the two runs into one
MULTI_RUNS = ("tt", ("slow_hot", BOTH_AT_90))
PLAN_MULTI = [
    ("A at 60 and B at 90 degrees: phase of `vout_a` against `vin`, of `vout_b` against `vout_a` and of `vout_b` "
     "against `vin`", "55 to 65, 85 to 95 and 145 to 155 deg (own)",
     ("joined", ["multi_phase_a", "multi_phase_ba", "multi_phase_b"]), 2),
    ("both at 90 degrees: the same", "85 to 95, 85 to 95 and 175 to 185 deg (own)",
     ("joined", [("at", "multi90_phase_a", BOTH_AT_90), ("at", "multi90_phase_ba", BOTH_AT_90),
                 ("at", "multi90_phase_b", BOTH_AT_90)]), 2),
    ("codes of A and of B after calibration", "recorded",
     ("joined", [("printed", "cal_multi", "code_a", MULTI_RUNS), ("printed", "cal_multi", "code_b", MULTI_RUNS)]), 0),
    ("B's code less A's", "recorded at tt, -2 to 2 at slow_hot (own)",
     ("merged", ["multi_code_difference", ("at", "multi90_code_difference", BOTH_AT_90)]), 0),
    ("gain of `vout_a` and of `vout_b` against `vin`", "-1 to 1 dB (own)",
     ("merged", [("joined", ["multi_gain_a", "multi_gain_b"]),
                 ("joined", [("at", "multi90_gain_a", BOTH_AT_90), ("at", "multi90_gain_b", BOTH_AT_90)])]), 2),
    ("THD of `vout_b` at 150 mV", "at most 3 % (own)",
     ("merged", ["multi_thd_b", ("at", "multi90_thd_b", BOTH_AT_90)]), 2),
    ("calibration time of both sections from `en`", "at most 150 us (own)",
     ("merged", ["multi_cal_time", ("at", "multi90_cal_time", BOTH_AT_90)]), 1),
    ("supply current of both sections and the buffer", "at most 450 uA at 1.8 V, tt (own)", "multi_supply_current", 1),
    ("`cal_error` after calibration", "0 (own)", ("merged", ["multi_flag", ("at", "multi90_flag", BOTH_AT_90)]), 0),
    ("strobes of A and of B latched against `filt - ref` by more than 10 mV", "0 (own)",
     ("merged", [("joined", ["multi_strobe_decisions_a", "multi_strobe_decisions_b"]),
                 ("joined", [("at", "multi90_strobe_decisions_a", BOTH_AT_90),
                             ("at", "multi90_strobe_decisions_b", BOTH_AT_90)])]), 0),
    ("no input: `cal_error` of A, of B and of the pair", "1 (own)",
     ("joined", ["multi_no_input_a", "multi_no_input_b", "multi_no_input_flag"]), 0),
    ("vcm ripple below 20 MHz after calibration, peak to peak", "at most 0.2 mV (own)",
     ("merged", ["multi_vcm_ripple", ("at", "multi90_vcm_ripple", BOTH_AT_90)]), 3),
    ("PSRR of `vout_b` and of `vout_a` at 1 MHz, both at 90 degrees at the codes of an AC search, no signal",
     "at least 26 dB (own)", ("joined", ["multi_psrr", "multi_psrr_a"]), 1),
    ("THD of `vout_b` and of `vout_a` at 150 mV, both at 90 degrees at those codes", "at most 3 % for `vout_b` (own)",
     ("joined", ["multi_held_thd_b", "multi_held_thd_a"]), 2),
    ("buffer lag into B's input at 90 and at 60 degrees", "at most 3 deg, within 0.5 of tt (own)",
     ("joined", ["buffer_lag90", "buffer_lag60"]), 2),
    ("buffer output impedance at 2.000 MHz", "at most 150 Ohm (own)", "buffer_zout", 1),
    ("buffer gain into B's input at 90 and at 60 degrees", "-0.2 to 0.2 dB (own)",
     ("joined", ["buffer_gain90", "buffer_gain60"]), 3),
    ("buffer THD at 150 mV, the worse target", "at most 0.3 % (own)", "buffer_thd", 3),
    ("phase margin of the buffer's loop, the worse target", "at least 60 deg (own)", "buffer_pm", 1),
    ("buffer input offset, sigma of 8 samples", "at most 5 mV (own)", ("statistic", "buffer_offset"), 2),
    ("buffer supply current with the signal", "at most 60 uA at 1.8 V, tt (own)", "buffer_current_corners", 1),
    ("buffer output with its input at A's `z`, near 1.0 V", "recorded, V (own)", "buffer_out_dc", 4),
    ("buffer input capacitance at 2.000 MHz", "recorded, fF (own)", "buffer_input_capacitance", 1),
]


def cascade_plan():
    """The model's cascade figures at each pair of targets (A, B), printed beside its rows."""
    def figure(tag, name):
        return ("printed", "model", f"multi_{tag}_{name}", CORNERS)

    plan = []
    for pair in CASCADE_PAIRS:
        tag, words = pair_tag(pair), pair_words(pair)
        plan += [
            (f"{words}: draws with `vout_a`, `vout_b` against `vout_a` and `vout_b` within their targets +/- 5 deg",
             "at least 99.9 % (own)", ("joined", [figure(tag, f"yield_{part}_pct") for part in ("a", "ba", "b")]), 1),
            (f"{words}: the same with both codes held over -40 to 125 C", "at least 99.9 % (own, open)",
             ("joined", [figure(tag, f"held_yield_{part}_pct") for part in ("a", "ba", "b")]), 1),
            (f"{words}: the same with `track` high on both sections over -40 to 125 C", "at least 99.9 % (own)",
             ("joined", [figure(tag, f"tracked_yield_{part}_pct") for part in ("a", "ba", "b")]), 1),
            (f"{words}: worst calibrated draw of each", "recorded, deg",
             ("joined", [figure(tag, f"worst_{part}_deg") for part in ("a", "ba", "b")]), 2),
            (f"{words}: codes of A's draws and of B's", "recorded",
             ("joined", [("range", [figure(tag, f"code_{section}_min"), figure(tag, f"code_{section}_max")])
                         for section in ("a", "b")]), 0),
        ]
    return plan


# the model's phase budget at each target: (label, printed figure, digits); the 60-degree figures
# carry the suffix 60 before their unit, and the squarer skew serves both targets
BUDGET = [
    ("one LSB of phase at the model's code (quantization)", "lsb_deg", 2),
    ("harmonic bias, fundamental less edge phase", "harmonic_bias_deg", 2),
    ("detector trip point above the target (divider, XOR or XNOR, and squarers)", "trip_deg", 2),
    ("StrongARM offset, sigma", "sigma_strongarm_deg", 2),
    ("squarer delay skew, sigma", "sigma_squarer_skew_deg", 2),
    ("divider ratio, sigma", "sigma_divider_deg", 2),
    ("filter ripple at the strobe, peak to peak", "ripple_deg", 2),
    ("filter residue 15 us after a step of 32 LSB (a bound)", "residue_deg", 2),
    ("noise per decision, sigma (estimate for the clocked parts)", "decision_noise_deg", 2),
    ("phase at the model's code, no mismatch", "phase_deg", 2),
    ("calibrated phase, worst of 1000 draws", "worst_deg", 2),
    ("held code over -40 to 125 C, worst of 1000 draws", "held_worst_deg", 2),
    ("`track` high, over -40 to 125 C, worst of 1000 draws at the resting or probed code", "tracked_worst_deg", 2),
]
SHARED_FIGURES = {"sigma_squarer_skew_deg"}


class TableError(Exception):
    pass


def number(value, digits):
    return f"{value:.{digits}f}" if digits else f"{value:.0f}"


def row_of(rows, name):
    for row in rows:
        if row.name == name:
            return row
    raise TableError(f"row {name} is not in the run's table")


def cells(rows, spec_folder, source, digits):
    """{corner: text} of one source."""
    if isinstance(source, str):
        row = row_of(rows, source)
        found = values_at(rows, source)
        if not found and row.verdict in ("not measured", "absent"):
            raise TableError(f"row {source} was not measured in this run")
        return {corner: number(value, digits) for corner, value in found.items()}
    kind = source[0]
    if kind == "samples":
        row = row_of(rows, source[1])
        by_corner = {}
        for value in row.values:
            if value.place is not None and value.place.seed is not None:
                by_corner.setdefault(value.place.corner, []).append(value.value)
        if not by_corner:
            raise TableError(f"row {source[1]} has no mismatch samples in this run")
        return {corner: (number(min(found), digits) if min(found) == max(found)
                         else f"{number(min(found), digits)} to {number(max(found), digits)}")
                for corner, found in by_corner.items()}
    if kind == "statistic":
        row = row_of(rows, source[1])
        found = {value.place.corner: value.value for value in row.values
                 if value.place is not None and value.place.statistic}
        if not found:
            raise TableError(f"row {source[1]} has no statistic in this run")
        return {corner: number(value, digits) for corner, value in found.items()}
    if kind == "at":
        found = values_at(rows, source[1], source[2])
        if not found:
            raise TableError(f"row {source[1]} has no value at {source[2]} in this run")
        return {corner: number(value, digits) for corner, value in found.items()}
    if kind == "printed":
        _, bench, figure, places = source
        found = {}
        for place in places:
            corner, changes = (place, ()) if isinstance(place, str) else place
            folder = run_folder(spec_folder, bench, corner, changes)
            figures = {**printed(folder / "run.log"), **printed(folder / "post.log"),
                       **printed(folder / "command.log")}
            if figure not in figures:
                raise TableError(f"{folder}: the bench printed no {figure}")
            found[corner] = number(figures[figure], digits)
        return found
    if kind in ("joined", "range"):
        parts = [cells(rows, spec_folder, part, digits) for part in source[1]]
        corners = [corner for corner in CORNERS if all(corner in part for part in parts)]
        joiner = ", " if kind == "joined" else " to "
        return {corner: joiner.join(part[corner] for part in parts) for corner in corners}
    if kind == "merged":
        found = {}
        for part in source[1]:
            for corner, text in cells(rows, spec_folder, part, digits).items():
                if corner in found:
                    raise TableError(f"{corner} has a value in more than one source of {source!r}")
                found[corner] = text
        return found
    raise TableError(f"unknown source {source!r}")


def bench_of(rows, source):
    if isinstance(source, str):
        return row_of(rows, source).bench
    if source[0] == "printed":
        return source[1]
    if source[0] in ("joined", "range", "merged"):
        return bench_of(rows, source[1][0])
    return row_of(rows, source[1]).bench


def table(rows, spec_folder, plan):
    lines = [HEADER]
    for label, limit, source, digits in plan:
        found = cells(rows, spec_folder, source, digits)
        bench_name = bench_of(rows, source)
        lines.append(f"| {label} | {limit} | " + " | ".join(found.get(corner, "") for corner in CORNERS)
                     + f" | {bench_name} |")
    return "\n".join(lines)


def figure_name(name, target):
    if target == 90 or name in SHARED_FIGURES:
        return name
    stem, unit = name.rsplit("_", 1)
    return f"{stem}60_{unit}"


def budget_table(spec_folder, target):
    printed_at = {}
    for corner in CORNERS:
        path = spec_folder / "model" / corner / "command.log"
        printed_at[corner] = printed(path)
        if not printed_at[corner]:
            raise TableError(f"{path}: the model printed nothing there")
    lines = ["| term, degrees | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for label, name, digits in BUDGET:
        figure = figure_name(name, target)
        cells_text = []
        for corner in CORNERS:
            if figure not in printed_at[corner]:
                raise TableError(f"the model printed no {figure} at {corner}")
            value = printed_at[corner][figure] - (target if name == "trip_deg" else 0)
            cells_text.append(number(value, digits))
        lines.append(f"| {label} | " + " | ".join(cells_text) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, type=pathlib.Path, help="folder of the sign-off run (build/signoff)")
    parser.add_argument("--root", default=pathlib.Path("."), type=pathlib.Path,
                        help="project root that holds signoff/NAME.toml")
    arguments = parser.parse_args()
    try:
        runs = read_run(arguments.run, arguments.root)
        rows = runs["bhira_phase"]["rows"]
        spec_folder = arguments.run / "bhira_phase" / "spec"
        sections = [("At 90 degrees (`target` low)", PLAN_90), ("At 60 degrees (`target` high)", PLAN_60),
                    ("Both targets, and the blocks", PLAN_SHARED),
                    ("Multiphase reference (A at 60 and B at 90 degrees at tt, both at 90 at slow_hot), and its "
                     "buffer", PLAN_MULTI),
                    ("Multiphase reference in the model, 1000 draws of each section at each pair of targets",
                     cascade_plan())]
        text = [f"{title}:\n\n{table(rows, spec_folder, plan)}" for title, plan in sections]
        text += [f"Phase budget at {target} degrees, from the model:\n\n{budget_table(spec_folder, target)}"
                 for target in (90, 60)]
    except (DatasheetError, TableError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    print("\n\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main())
