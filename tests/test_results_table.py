import pathlib

import pytest

import datasheet
import results_table
from results_table import TableError
from test_datasheet import project  # noqa: F401 (the fixture of a small sign-off run)


def rows_of(project):  # noqa: F811
    return datasheet.read_run(project / "run", project)["bhira_phase"]["rows"]


def spec_of(project):  # noqa: F811
    return project / "run" / "bhira_phase" / "spec"


def test_a_row_gives_one_cell_a_corner(project):  # noqa: F811
    found = results_table.cells(rows_of(project), spec_of(project), "phase", 2)
    assert found == {"tt": "90.10", "slow_hot": "90.40", "slow_cold": "90.20", "fast_cold": "89.50"}


def test_samples_give_their_range(project):  # noqa: F811
    found = results_table.cells(rows_of(project), spec_of(project), ("samples", "gain_mismatch"), 2)
    assert found == {"tt": "0.10 to 0.30"}


def test_a_row_under_a_condition_is_read_there(project):  # noqa: F811
    found = results_table.cells(rows_of(project), spec_of(project), ("at", "psrr60", datasheet.TARGET_HIGH), 1)
    assert found == {"tt": "31.0", "slow_hot": "28.0"}


def test_joined_rows_keep_the_corners_that_both_have(project):  # noqa: F811
    found = results_table.cells(rows_of(project), spec_of(project), ("joined", ["phase", "thd"]), 1)
    assert found == {"tt": "90.1, 1.5", "fast_cold": "89.5, 3.4"}


def test_a_figure_printed_by_a_bench(project):  # noqa: F811
    folder = spec_of(project) / "cal" / "tt"
    (folder / "post.log").write_text("cal_time_us = 124.009\ncode = 21\n")
    found = results_table.cells(rows_of(project), spec_of(project), ("printed", "cal", "code", ("tt",)), 0)
    assert found == {"tt": "21"}


def test_a_figure_not_printed_fails(project):  # noqa: F811
    with pytest.raises(TableError, match="printed no code"):
        results_table.cells(rows_of(project), spec_of(project), ("printed", "cal", "code", ("tt",)), 0)


def test_a_row_not_in_the_run_fails(project):  # noqa: F811
    with pytest.raises(TableError, match="not in the run"):
        results_table.cells(rows_of(project), spec_of(project), "no_such_row", 2)


def test_the_whole_table_fails_on_a_small_run_and_says_why(project, capsys):  # noqa: F811
    import sys
    argv = sys.argv
    sys.argv = ["results_table.py", "--run", str(project / "run"), "--root", str(project)]
    try:
        assert results_table.main() == 1
    finally:
        sys.argv = argv
    assert capsys.readouterr().err.startswith("results_table: ")


def model_logs(spec, skip=None):
    for corner in results_table.CORNERS:
        folder = spec / "model" / corner
        folder.mkdir(parents=True, exist_ok=True)
        lines = []
        for _, name, _ in results_table.BUDGET:
            for target in (90, 60):
                figure = results_table.figure_name(name, target)
                if figure == skip:
                    continue
                value = target + 0.5 if name == "trip_deg" else 0.25
                lines.append(f"{figure} = {value}")
        (folder / "command.log").write_text("\n".join(lines) + "\n")


def test_budget_names_the_60_degree_figures():
    assert results_table.figure_name("sigma_strongarm_deg", 60) == "sigma_strongarm60_deg"
    assert results_table.figure_name("sigma_squarer_skew_deg", 60) == "sigma_squarer_skew_deg"
    assert results_table.figure_name("lsb_deg", 90) == "lsb_deg"


def test_budget_gives_the_trip_point_above_the_target(project):  # noqa: F811
    model_logs(spec_of(project))
    for target in (90, 60):
        lines = results_table.budget_table(spec_of(project), target).splitlines()
        trip = next(line for line in lines if line.startswith("| detector trip point"))
        assert trip.endswith("| 0.50 | 0.50 | 0.50 | 0.50 |")


def test_budget_without_a_figure_fails(project):  # noqa: F811
    model_logs(spec_of(project), skip="ripple60_deg")
    results_table.budget_table(spec_of(project), 90)
    with pytest.raises(TableError, match="no ripple60_deg"):
        results_table.budget_table(spec_of(project), 60)


def test_merged_takes_each_corner_from_its_source(project):  # noqa: F811
    place = datasheet.Place("slow_hot", datasheet.BOTH_AT_90)
    value = datasheet.Value("slow_hot targets=9090", 0.5, "", "schematic", place)
    rows = rows_of(project) + [datasheet.Row("bhira_phase", "multi90_flag", "Flag", None, 0.0, "", "unmet", False,
                                             "cal_multi", "", [value])]
    source = ("merged", [("samples", "gain_mismatch"), ("at", "multi90_flag", datasheet.BOTH_AT_90)])
    assert results_table.cells(rows, spec_of(project), source, 2) == {"tt": "0.10 to 0.30", "slow_hot": "0.50"}
    assert results_table.bench_of(rows, source) == "cal"


def test_merged_with_a_corner_twice_fails(project):  # noqa: F811
    with pytest.raises(TableError, match="tt has a value in more than one source"):
        results_table.cells(rows_of(project), spec_of(project), ("merged", ["thd", "psrr"]), 1)


def test_range_joins_low_and_high(project):  # noqa: F811
    found = results_table.cells(rows_of(project), spec_of(project), ("range", ["thd", "phase"]), 1)
    assert found == {"tt": "1.5 to 90.1", "fast_cold": "3.4 to 89.5"}


def test_a_figure_printed_at_a_place_with_conditions(project):  # noqa: F811
    folder = spec_of(project) / "cal_multi" / "slow_hot_targets_9090"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("code_a = 49\n")
    source = ("printed", "cal_multi", "code_a", (("slow_hot", datasheet.BOTH_AT_90),))
    assert results_table.cells(rows_of(project), spec_of(project), source, 0) == {"slow_hot": "49"}
    source = ("printed", "cal_multi", "code_a", ("tt",))
    with pytest.raises(TableError, match="cal_multi/tt: the bench printed no code_a"):
        results_table.cells(rows_of(project), spec_of(project), source, 0)


def test_cascade_lines_read_the_model_log(project):  # noqa: F811
    from test_datasheet_multiphase import cascade_log
    for corner in results_table.CORNERS:
        cascade_log(spec_of(project) / "model" / corner)
    for label, _, source, digits in results_table.cascade_plan():
        found = results_table.cells(rows_of(project), spec_of(project), source, digits)
        assert list(found) == list(results_table.CORNERS), label
    codes = next(source for label, _, source, _ in results_table.cascade_plan()
                 if label == "A at 60 and B at 90 degrees: codes of A's draws and of B's")
    text = results_table.cells(rows_of(project), spec_of(project), codes, 0)["tt"]
    assert len(text.split(", ")) == 2 and all(" to " in part for part in text.split(", "))

    cascade_log(spec_of(project) / "model" / "fast_cold", skip=["multi_9060_worst_ba_deg"])
    with pytest.raises(TableError, match="printed no multi_9060_worst_ba_deg"):
        for _, _, source, digits in results_table.cascade_plan():
            results_table.cells(rows_of(project), spec_of(project), source, digits)


def source_rows(source):
    """(row, changes) of every row that a source reads."""
    if isinstance(source, str):
        return [(source, ())]
    if source[0] in ("joined", "range", "merged"):
        return [found for part in source[1] for found in source_rows(part)]
    if source[0] == "printed":
        return []
    if source[0] == "at":
        return [(source[1], source[2])]
    return [(source[1], ())]


def test_multiphase_lines_are_rows_of_the_configuration():
    root = pathlib.Path(__file__).resolve().parents[1]
    specs = datasheet.read_configuration(root / "signoff" / "bhira_phase.toml", root).specs
    for label, _, source, _ in results_table.PLAN_MULTI:
        for name, changes in source_rows(source):
            assert name in specs, f"{label}: {name}"
            at = tuple((condition, float(value)) for condition, value in specs[name].get("at", {}).items())
            assert at == changes, f"{label}: {name}"
