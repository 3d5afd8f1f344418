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


def calibration_wave(path):
    lines = ["time v(vin) v(vout) " + " ".join(f"v(code{bit})" for bit in range(6))]
    for step in range(4000):
        time = step * 5e-9
        angle = 2 * math.pi * 2e6 * time
        code = 32 if time < 10e-6 else 21
        bits = " ".join(f"{1.8 * (code >> bit & 1):g}" for bit in range(6))
        lines.append(f"{time:.6e} {1 + 0.15 * math.cos(angle):.6f} {1 + 0.15 * math.cos(angle + 1.5708):.6f} {bits}")
    path.write_text("\n".join(lines) + "\n")


def model_files(spec):
    for corner, temperature in CORNERS.items():
        folder = spec / "model" / corner
        folder.mkdir(parents=True)
        (folder / "model_code.csv").write_text(
            "code,phase_deg\n" + "".join(f"{code},{60 + code * 0.8:.2f}\n" for code in range(64)))
        (folder / "model_held.csv").write_text(
            "temp_c,phase_deg\n" + "".join(f"{t},{90 + (t - temperature) * 0.02:.2f}\n" for t in range(-40, 130, 5)))
        (folder / "model_tracked.csv").write_text(
            "temp_c,median_code,settled_min_deg,probe_max_deg\n"
            + "".join(f"{t},21,{89 + (t - temperature) * 0.002:.3f},{91.5:.3f}\n" for t in (-40, 0, 40, 85, 125)))
        (folder / "model_draws.csv").write_text(
            "draw,code,phase_deg,held_min_deg,held_max_deg\n"
            + "".join(f"{draw},21,{90 + math.sin(draw) * 1.5:.3f},88,92\n" for draw in range(200)))
    (spec / "model" / "tt" / "model_tracking.csv").write_text(
        "frequency_mhz,model_deg,transistor_deg\n0.5,30.1,30.5\n1.0,55.0,\n2.0,90.0,90.1\n4.0,126.9,127.5\n8.0,151.9,152.0\n")
    (spec / "model" / "tt" / "model_amplitude.csv").write_text(
        "amplitude_mv,model_deg,transistor_deg\n50,90.2,90.3\n100,90.1,\n150,90.0,90.1\n200,89.8,89.7\n")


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
    assert "Figure 1 (phase against frequency) is missing from this run" in text
    assert not (project / "doc" / "datasheet_tracking.png").exists()


def test_figures_from_model_files(project):
    model_files(project / "run" / "bhira_phase" / "spec")
    _, figures = build(project, allow_missing_model=False)
    assert not any(figure.missing for figure in figures)
    for figure in figures[:-1]:
        size = (project / "doc" / figure.file).stat().st_size
        assert 0 < size < 100_000
    text = (project / "doc" / "datasheet.md").read_text()
    assert "![Phase against code](datasheet_phase_code.png)" in text


def test_garbled_model_file_fails_even_when_missing_files_are_allowed(project):
    model_files(project / "run" / "bhira_phase" / "spec")
    (project / "run" / "bhira_phase" / "spec" / "model" / "tt" / "model_code.csv").write_text("code,phase\n1,2\n")
    with pytest.raises(DatasheetError, match="missing column phase_deg"):
        build(project)
