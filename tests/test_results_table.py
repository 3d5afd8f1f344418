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
