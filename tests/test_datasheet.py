import math
import pathlib
import subprocess
import sys

import pytest

import datasheet
from datasheet import DatasheetError

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "scripts" / "datasheet.py"
CORNERS = {"tt": 27, "slow_hot": 125, "slow_cold": -40, "fast_cold": -40}

LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.62
temp = 125

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.62
temp = -40

[[corner]]
name = "fast_cold"
process = "ff"
vdd = 1.98
temp = -40
"""

MAIN = """
include = "signoff/bhira_phase.limits.toml"

[[bench]]
name = "cal"
deck = "benches/cal.sp"

[[bench]]
name = "sar"
command = "true"

[[bench]]
name = "tuning"
deck = "benches/tuning.sp"

[[spec]]
name = "phase"
about = "Phase after calibration"
figure = "cal.phase_deg"
min = 85
max = 95
unit = "deg"

[[spec]]
name = "thd"
about = "THD"
figure = "cal.thd_pct"
max = 3
unit = "%"

[[spec]]
name = "psrr"
about = "PSRR"
figure = "cal.psrr_db"
min = 26
unit = "dB"

[[spec]]
name = "psrr60"
about = "PSRR at 60 degrees"
figure = "cal.psrr_db"
min = 26
unit = "dB"
at = {target_high = 1}

[[spec]]
name = "gain_mismatch"
about = "Gain, mismatch samples"
figure = "cal.gain_db"
min = -1
max = 1
unit = "dB"
samples = 2

[[spec]]
name = "model_agreement"
about = "Model against transistors"
figure = "model.track_err_deg"
max = 2
unit = "deg"
corners = ["tt"]
reason = "at typical"

[[spec]]
name = "logic_bench"
about = "SAR logic failures"
figure = "sar.failures"
max = 0
corners = ["tt"]
reason = "logic"

[[spec]]
name = "landing_code"
about = "Landing code (recorded)"
figure = "tuning.code"
stretch = true
"""

APF = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[bench]]
name = "loop"
deck = "benches/apf_loop.sp"

[[spec]]
name = "stability"
about = "Phase margin, apf alone"
figure = "loop.pm_deg"
min = 60
unit = "deg"
"""

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"

MAIN_TABLE = HEADER + """\
| Phase after calibration | at least 85, at most 95 | 89.5 | deg | fast_cold | 89.5 | 90.4 | met on the schematic |
| THD | at most 3 | 3.4 | % | fast_cold | 1.5 | 3.4 | missed on the schematic |
| PSRR | at least 26 | 20 | dB | slow_hot | 20 | 30 | missed on the schematic |
| PSRR at 60 degrees | at least 26 | 28 | dB | slow_hot target_high=1.0 | 28 | 31 | met on the schematic |
| Gain, mismatch samples | at least -1, at most 1 | 0.3 | dB | tt sample 2 | 0.1 | 0.3 | met on the schematic |
| Model against transistors | at most 2 |  | deg |  |  |  | not measured |
| SAR logic failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Landing code (recorded) | no limit | 20 |  | tt | 13 | 44 | measured on the schematic (stretch) |
"""

MAIN_VALUES = """\
row,where,value,unit,netlist
phase,tt,90.1,deg,schematic
phase,slow_hot,90.4,deg,schematic
phase,slow_cold,90.2,deg,schematic
phase,fast_cold,89.5,deg,schematic
thd,tt,1.5,%,schematic
thd,fast_cold,3.4,%,schematic
psrr,tt,30,dB,schematic
psrr,slow_hot,20,dB,schematic
psrr60,tt target_high=1.0,31,dB,schematic
psrr60,slow_hot target_high=1.0,28,dB,schematic
gain_mismatch,tt sample 1,0.1,dB,schematic
gain_mismatch,tt sample 2,0.3,dB,schematic
logic_bench,tt,0.0,,configured
landing_code,tt,20.0,,schematic
landing_code,slow_hot,44.0,,schematic
landing_code,slow_cold,38.0,,schematic
landing_code,fast_cold,13.0,,schematic
"""

APF_TABLE = HEADER + "| Phase margin, apf alone | at least 60 | 90.8 | deg | tt | 90.8 | 90.8 | met |\n"
APF_VALUES = "row,where,value,unit,netlist\nstability,tt,90.8,deg,layout\n"


def calibration_wave(path, phase=1.5708):
    lines = ["time v(vin) v(vout) " + " ".join(f"v(code{bit})" for bit in range(6))]
    for step in range(4000):
        time = step * 5e-9
        angle = 2 * math.pi * 2e6 * time
        code = 32 if time < 10e-6 else 21
        bits = " ".join(f"{1.8 * (code >> bit & 1):g}" for bit in range(6))
        lines.append(f"{time:.6e} {1 + 0.15 * math.cos(angle):.6f} {1 + 0.15 * math.cos(angle + phase):.6f} {bits}")
    path.write_text("\n".join(lines) + "\n")


def model_files(spec):
    for ending, target in (("", 90), ("60", 60)):
        for corner, temperature in CORNERS.items():
            folder = spec / "model" / corner
            folder.mkdir(parents=True, exist_ok=True)
            (folder / f"model_code{ending}.csv").write_text(
                "code,phase_deg\n" + "".join(f"{code},{target - 30 + code * 0.8:.2f}\n" for code in range(64)))
            (folder / f"model_held{ending}.csv").write_text(
                "temp_c,phase_deg\n"
                + "".join(f"{t},{target + (t - temperature) * 0.02:.2f}\n" for t in range(-40, 130, 5)))
            (folder / f"model_tracked{ending}.csv").write_text(
                "temp_c,median_code,settled_min_deg,probe_max_deg\n"
                + "".join(f"{t},21,{target - 1 + (t - temperature) * 0.002:.3f},{target + 1.5:.3f}\n"
                          for t in (-40, 0, 40, 85, 125)))
            (folder / f"model_draws{ending}.csv").write_text(
                "draw,code,phase_deg,held_min_deg,held_max_deg\n"
                + "".join(f"{draw},21,{target + math.sin(draw) * 1.5:.3f},{target - 2},{target + 2}\n"
                          for draw in range(200)))
        (spec / "model" / "tt" / f"model_tracking{ending}.csv").write_text(
            "frequency_mhz,model_deg,transistor_deg\n0.5,30.1,30.5\n1.0,55.0,\n2.0,90.0,90.1\n4.0,126.9,127.5\n"
            "8.0,151.9,152.0\n")
    (spec / "model" / "tt" / "model_amplitude.csv").write_text(
        "amplitude_mv,model_deg,transistor_deg\n50,92.9,93.0\n100,92.0,\n150,90.2,90.1\n200,87.5,87.4\n250,83.0,83.2\n")
    (spec / "model" / "tt" / "model_amplitude60.csv").write_text(
        "amplitude_mv,model_deg,transistor_deg\n50,62.4,62.4\n100,61.6,61.5\n150,60.1,60.0\n200,57.9,57.8\n"
        "250,54.8,54.6\n")


@pytest.fixture
def project(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "bhira_phase.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "bhira_phase.toml").write_text(MAIN)
    (tmp_path / "signoff" / "apf.toml").write_text(APF)
    for name, table, values in (("bhira_phase", MAIN_TABLE, MAIN_VALUES), ("apf", APF_TABLE, APF_VALUES)):
        spec = tmp_path / "run" / name / "spec"
        spec.mkdir(parents=True)
        (spec / "table.md").write_text(table)
        (spec / "values.csv").write_text(values)
    wave = tmp_path / "run" / "bhira_phase" / "spec" / "cal" / "tt"
    wave.mkdir(parents=True)
    calibration_wave(wave / "cal_wave.txt")
    wave60 = tmp_path / "run" / "bhira_phase" / "spec" / "cal60" / "tt"
    wave60.mkdir(parents=True)
    calibration_wave(wave60 / "cal60_wave.txt", phase=math.radians(60))
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "apf_layout.png").write_bytes(b"\x89PNG\r\n\x1a\n")
    return tmp_path


def build(project, allow_missing_model=True):
    return datasheet.build(project / "run", project / "doc" / "datasheet.md", project, allow_missing_model)


def lines_of(project, name):
    runs, _ = build(project)
    rows = {row.name: row for row in runs["bhira_phase"]["rows"] + runs["apf"]["rows"]}
    return rows[name], datasheet.row_lines(rows[name])


def test_margin_of_a_row_with_a_maximum(project):
    _, lines = lines_of(project, "thd")
    assert lines == [("tt", "1.500", "+1.500", "met"), ("fast_cold", "3.400", "-0.400", "unmet")]


def test_margin_of_a_row_with_a_minimum(project):
    _, lines = lines_of(project, "psrr")
    assert lines == [("tt", "30.00", "+4.00", "met"), ("slow_hot", "20.00", "-6.00", "unmet")]


def test_margin_of_a_window_is_to_the_nearer_limit(project):
    _, lines = lines_of(project, "phase")
    assert [line[2] for line in lines] == ["+4.90", "+4.60", "+4.80", "+4.50"]


@pytest.mark.parametrize("order", [("0.1", "0.3"), ("0.3", "0.1")])
def test_mismatch_samples_give_their_range_and_least_margin(project, order):
    values = project / "run" / "bhira_phase" / "spec" / "values.csv"
    text = values.read_text().replace("tt sample 1,0.1", f"tt sample 1,{order[0]}")
    values.write_text(text.replace("tt sample 2,0.3", f"tt sample 2,{order[1]}"))
    table = project / "run" / "bhira_phase" / "spec" / "table.md"
    table.write_text(table.read_text().replace("| tt sample 2 |", f"| tt sample {order.index('0.3') + 1} |"))
    _, lines = lines_of(project, "gain_mismatch")
    assert lines == [("tt, 2 mismatch samples", "0.1000 to 0.3000", "+0.7000", "met")]


def test_recorded_row_has_no_margin(project):
    row, lines = lines_of(project, "landing_code")
    assert row.verdict == "recorded"
    assert lines[0] == ("tt", "20", "", "recorded")


def test_sources(project):
    runs, _ = build(project)
    sources = {row.name: row.source for row in runs["bhira_phase"]["rows"]}
    assert sources["phase"] == "transistors, apf extracted (C), other blocks schematic"
    assert sources["model_agreement"] == "model"
    assert sources["logic_bench"] == "logic simulation"
    assert runs["apf"]["rows"][0].source == "extracted layout"


def test_run_on_the_schematic_says_so(project):
    netlists = project / "run" / "bhira_phase" / "netlists"
    netlists.mkdir()
    (netlists / "apf.schematic.spice").write_text("* apf\n")
    runs, figures = build(project)
    sources = {row.name: row.source for row in runs["bhira_phase"]["rows"]}
    assert sources["phase"] == "transistors, every block schematic"
    caption = next(figure.caption for figure in figures if figure.file == "cal_tt.png")
    assert "transistors, every block schematic" in caption
    assert "Every block is simulated from its schematic in this run." in (project / "doc" / "datasheet.md").read_text()


def test_unknown_bench_fails(project):
    config = project / "signoff" / "bhira_phase.toml"
    config.write_text(config.read_text().replace('"cal.thd_pct"', '"fft.thd_pct"'))
    with pytest.raises(DatasheetError, match="bench 'fft'"):
        build(project)


def test_row_not_measured_is_printed_as_such(project):
    build(project)
    text = (project / "doc" / "datasheet.md").read_text()
    assert text.startswith("<!-- generated by scripts/datasheet.py from a sign-off run; do not edit by hand -->")
    line = next(line for line in text.splitlines() if "(`model_agreement`)" in line)
    assert "not measured in this run" in line and "| model |" in line


@pytest.mark.parametrize("damage", [
    lambda spec: (spec / "table.md").unlink(),
    lambda spec: (spec / "values.csv").unlink(),
    lambda spec: (spec / "table.md").write_text(HEADER + "| Phase after calibration | at least 85 | 89.5 | deg |\n"),
    lambda spec: (spec / "table.md").write_text(MAIN_TABLE.replace("at least 26", "above 26")),
    lambda spec: (spec / "values.csv").write_text(MAIN_VALUES.replace("90.4,deg", "ninety,deg")),
    lambda spec: (spec / "values.csv").write_text(MAIN_VALUES.replace("row,where", "name,where")),
    lambda spec: (spec / "values.csv").write_text(MAIN_VALUES + "extra,tt,1.0,,schematic\n"),
    lambda spec: (spec / "table.md").write_text(MAIN_TABLE.replace("Model against transistors", "Unknown row")),
], ids=["no table", "no values", "short line", "limit", "value", "values header", "extra row", "unplaced"])
def test_damaged_run_fails_and_writes_nothing(project, damage):
    damage(project / "run" / "bhira_phase" / "spec")
    out = project / "doc" / "datasheet.md"
    out.write_text("earlier datasheet\n")
    result = subprocess.run([sys.executable, str(SCRIPT), "--run", str(project / "run"), "--out", str(out),
                             "--root", str(project), "--allow-missing-model"], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stderr.startswith("datasheet: ")
    assert out.read_text() == "earlier datasheet\n"
    assert not (project / "doc" / "cal_tt.png").exists()


def test_missing_model_fails_unless_allowed(project):
    with pytest.raises(DatasheetError, match="model_tracking.csv"):
        build(project, allow_missing_model=False)
    assert not (project / "doc" / "datasheet.md").exists()

    build(project)
    text = (project / "doc" / "datasheet.md").read_text()
    assert "Figure 1 (phase against frequency, 90 degrees) is missing from this run" in text
    assert not (project / "doc" / "datasheet_tracking.png").exists()


def test_figures_from_model_files(project):
    model_files(project / "run" / "bhira_phase" / "spec")
    _, figures = build(project, allow_missing_model=False)
    assert not any(figure.missing for figure in figures)
    for figure in figures[:-1]:
        size = (project / "doc" / figure.file).stat().st_size
        assert 0 < size < 100_000
    text = (project / "doc" / "datasheet.md").read_text()
    assert "![Phase against code, 90 degrees](datasheet_phase_code.png)" in text
    assert "![Phase against code, 60 degrees](datasheet_phase_code60.png)" in text
    assert "![Calibration to 60 degrees at tt](cal60_tt.png)" in text
    for figure in figures:
        assert "run of" in figure.caption
        assert any(word in figure.caption for word in ("model only", "extracted", "schematic"))


def test_garbled_model_file_fails_even_when_missing_files_are_allowed(project):
    model_files(project / "run" / "bhira_phase" / "spec")
    (project / "run" / "bhira_phase" / "spec" / "model" / "tt" / "model_code.csv").write_text("code,phase\n1,2\n")
    with pytest.raises(DatasheetError, match="missing column phase_deg"):
        build(project)


def test_row_with_a_condition_is_placed_and_shown(project):
    row, lines = lines_of(project, "psrr60")
    assert row.verdict == "met"
    assert lines == [("tt, target high (60 degrees)", "31.00", "+5.00", "met"),
                     ("slow_hot, target high (60 degrees)", "28.00", "+2.00", "met")]
    text = (project / "doc" / "datasheet.md").read_text()
    assert "| PSRR at 60 degrees (`psrr60`) | dB | at least 26 | tt, target high (60 degrees) | 31.00 |" in text


@pytest.mark.parametrize("text, place", [
    ("tt", datasheet.Place("tt")),
    ("slow_hot target_high=1", datasheet.Place("slow_hot", (("target_high", 1.0),))),
    ("tt target_high=1.0 sample 30001", datasheet.Place("tt", (("target_high", 1.0),), 30001)),
    ("tt, sigma of 8 samples", datasheet.Place("tt", (), None, "sigma of 8 samples")),
])
def test_places_are_read(text, place):
    assert datasheet.parse_place(text, {"tt", "slow_hot"}, "here") == place


@pytest.mark.parametrize("where", ["typical", "tt at 60 degrees", "tt target_high"])
def test_place_that_cannot_be_read_fails(project, where):
    values = project / "run" / "bhira_phase" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("psrr60,tt target_high=1.0,", f"psrr60,{where},"))
    with pytest.raises(DatasheetError, match="place"):
        build(project)


def test_samples_with_a_condition_are_grouped(project):
    row = datasheet.Row("bhira_phase", "gain60", "Gain", -1.0, 1.0, "dB", "met", False, "cal", "model")
    for seed, value in ((1, 0.2), (2, 0.4)):
        where = f"tt target_high=1 sample {seed}"
        row.values.append(datasheet.Value(where, value, "dB", "schematic", datasheet.parse_place(where, {"tt"}, "")))
    assert datasheet.row_lines(row) == [("tt, target high (60 degrees), 2 mismatch samples", "0.2000 to 0.4000",
                                         "+0.6000", "met")]


@pytest.mark.parametrize("target, phases, low, high", [
    (90.0, [96.0, 93.0, 90.0, 86.0, 83.0], 60.0, 216.667),
    (60.0, [52.0, 57.0, 60.0, 64.0, 67.0], 80.0, 216.667),
])
def test_amplitude_range_is_interpolated_at_both_crossings(target, phases, low, high):
    found = datasheet.band_range([40.0 if target == 90 else 50.0, 100.0, 150.0, 200.0, 250.0], phases, target)
    assert found.low_crossed and found.high_crossed
    assert found.low == pytest.approx(low, abs=1e-3)
    assert found.high == pytest.approx(high, abs=1e-3)
    assert datasheet.range_text(found) == f"{low:.1f} to {high:.1f} mV"


def test_amplitude_range_not_crossed_says_at_least():
    found = datasheet.band_range([50.0, 100.0, 150.0, 200.0, 250.0], [92.9, 92.0, 90.2, 87.5, 83.0], 90.0)
    assert not found.low_crossed and found.high_crossed
    assert datasheet.range_text(found) == "at least 50.0 to 227.8 mV, not crossed below 50.0 mV"
    found = datasheet.band_range([50.0, 150.0, 250.0], [61.0, 60.0, 59.0], 60.0)
    assert datasheet.range_text(found) == "at least 50.0 to 250.0 mV, not crossed within the table"
    found = datasheet.band_range([50.0, 150.0, 250.0], [80.0, 84.0, 86.0], 90.0)
    assert datasheet.range_text(found) == "none, 84.00 deg at 150.0 mV"


def test_amplitude_table_in_the_datasheet(project):
    model_files(project / "run" / "bhira_phase" / "spec")
    build(project, allow_missing_model=False)
    text = (project / "doc" / "datasheet.md").read_text()
    assert "| 90 deg | model | at least 50.0 to 227.8 mV, not crossed below 50.0 mV | 50.0 to 250.0 mV |" in text
    assert "| 60 deg | model | at least 50.0 to 246.8 mV, not crossed below 50.0 mV | 50.0 to 250.0 mV |" in text


@pytest.mark.parametrize("name", ["model_code60.csv", "model_amplitude60.csv"])
def test_missing_60_degree_model_file_fails_unless_allowed(project, name):
    spec = project / "run" / "bhira_phase" / "spec"
    model_files(spec)
    (spec / "model" / "tt" / name).unlink()
    with pytest.raises(DatasheetError, match=name):
        build(project, allow_missing_model=False)
    assert not (project / "doc" / "datasheet.md").exists()

    _, figures = build(project)
    text = (project / "doc" / "datasheet.md").read_text()
    if name == "model_code60.csv":
        missing = [figure for figure in figures if figure.missing]
        assert [figure.file for figure in missing] == ["datasheet_phase_code60.png"]
        assert "(phase against code, 60 degrees) is missing from this run" in text
        assert (project / "doc" / "datasheet_phase_code.png").exists()
    else:
        assert "| 60 deg | model and transistors | not in this run, no model/tt/model_amplitude60.csv |" in text
        assert "| 90 deg | model |" in text


def test_60_degree_code_points_from_tuning_and_cal60(project):
    spec = project / "run" / "bhira_phase" / "spec"
    tuning = spec / "tuning" / "tt_target_high_1"
    tuning.mkdir(parents=True)
    (tuning / "run.log").write_text("code = 12\nphase_code2_deg = 44.1\nphase_code32_deg = 70.5\n"
                                    "phase_code61_deg = 80.2\n")
    (spec / "cal60" / "tt" / "post.log").write_text("code = 13\nphase_deg = 60.4\n")
    rows = [datasheet.Row("bhira_phase", "phase60", "Phase", 55.0, 65.0, "deg", "met", False, "cal60", "",
                          [datasheet.Value("tt", 60.4, "deg", "schematic", datasheet.Place("tt"))])]
    assert datasheet.code_points60(rows, ["tt"], spec) == {"tt": [(13.0, 60.4)]}

    place = datasheet.Place("tt", (("target_high", 1.0),))
    rows.append(datasheet.Row("bhira_phase", "held_code_far60", "Held", 55.0, 65.0, "deg", "met", False, "tuning", "",
                              [datasheet.Value("tt target_high=1", 61.0, "deg", "schematic", place)]))
    points = datasheet.code_points60(rows, ["tt", "slow_hot"], spec)
    assert points == {"tt": [(2, 44.1), (32, 70.5), (61, 80.2), (13.0, 60.4)], "slow_hot": []}


def test_run_commit_names_the_work_tree_of_the_run(tmp_path):
    assert datasheet.run_commit(tmp_path) == ""
    environment = {"GIT_AUTHOR_NAME": "bench", "GIT_AUTHOR_EMAIL": "bench@example.com",
                   "GIT_COMMITTER_NAME": "bench", "GIT_COMMITTER_EMAIL": "bench@example.com", "HOME": str(tmp_path)}
    (tmp_path / "file.txt").write_text("one\n")
    for command in (["git", "init", "-q"], ["git", "add", "file.txt"], ["git", "commit", "-q", "-m", "one"]):
        subprocess.run(command, cwd=tmp_path, check=True, env=environment)
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=tmp_path, capture_output=True,
                          text=True, check=True).stdout.strip()
    (tmp_path / "run").mkdir()
    assert datasheet.run_commit(tmp_path / "run") == f"commit {head}"
    (tmp_path / "file.txt").write_text("two\n")
    assert datasheet.run_commit(tmp_path / "run") == f"commit {head} with uncommitted changes"
