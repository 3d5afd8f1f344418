import math
import pathlib
import shutil

import numpy as np
import pytest

import datasheet
import plot_multiphase
from datasheet import DatasheetError
from plot_datasheet import PlotError
from test_datasheet import CORNERS, build, model_files, project  # noqa: F401 (the fixture of a small sign-off run)

ROOT = pathlib.Path(__file__).resolve().parents[1]
VDD = 1.8

MULTI = """
[[bench]]
name = "cal_multi"
deck = "benches/cal_multi.sp"

[[bench]]
name = "held_multi"
deck = "benches/held_multi.sp"

[[bench]]
name = "buffer"
deck = "benches/buffer.sp"

[[spec]]
name = "multi_phase_a"
about = "Multiphase, phase of vout_a"
figure = "cal_multi.phase_a_deg"
min = 55
max = 65
unit = "deg"
corners = ["tt"]
reason = "the mixed pair at tt"

[[spec]]
name = "multi_phase_ba"
about = "Multiphase, phase of vout_b against vout_a"
figure = "cal_multi.phase_ba_deg"
min = 85
max = 95
unit = "deg"
corners = ["tt"]
reason = "the mixed pair at tt"

[[spec]]
name = "multi90_phase_b"
about = "Multiphase, both at 90 degrees: phase of vout_b"
figure = "cal_multi.phase_b_deg"
min = 175
max = 185
unit = "deg"
corners = ["slow_hot"]
at = {targets = 9090}
reason = "both at 90 where the codes are tightest"

[[spec]]
name = "multi_psrr"
about = "Multiphase, PSRR of vout_b"
figure = "held_multi.psrr_b_db"
min = 26
unit = "dB"

[[spec]]
name = "buffer_lag90"
about = "Buffer lag, 90 degrees"
figure = "buffer.lag90_deg"
max = 3
unit = "deg"

[[spec]]
name = "buffer_offset"
about = "Buffer input offset"
figure = "buffer.offset_mv"
max = 5
unit = "mV"
samples = 8
statistic = "sigma"
"""

MULTI_TABLE = """\
| Multiphase, phase of vout_a | at least 55, at most 65 | 59.5 | deg | tt | 59.5 | 59.5 | met on the schematic |
| Multiphase, phase of vout_b against vout_a | at least 85, at most 95 | 89.6 | deg | tt | 89.6 | 89.6 \
| met on the schematic |
| Multiphase, both at 90 degrees: phase of vout_b | at least 175, at most 185 | 181.7 | deg | slow_hot targets=9090 \
| 181.7 | 181.7 | met on the schematic |
| Multiphase, PSRR of vout_b | at least 26 | 33 | dB | slow_hot | 33 | 35.4 | met on the schematic |
| Buffer lag, 90 degrees | at most 3 | 1.97 | deg | tt | 1.97 | 1.97 | met on the schematic |
| Buffer input offset | at most 5 | 2.1 | mV | tt, sigma of 8 samples | 2.1 | 2.1 | met on the schematic |
"""

MULTI_VALUES = """\
multi_phase_a,tt,59.5,deg,schematic
multi_phase_ba,tt,89.6,deg,schematic
multi90_phase_b,slow_hot targets=9090,181.7,deg,schematic
multi_psrr,tt,35.4,dB,schematic
multi_psrr,slow_hot,33,dB,schematic
buffer_lag90,tt,1.97,deg,schematic
buffer_offset,"tt, sigma of 8 samples",2.1,mV,schematic
"""

SOURCES = (datasheet.MULTIPHASE_CIRCUIT, datasheet.MULTIPHASE_LOGIC, datasheet.MULTIPHASE_BENCH)


def multiphase_wave(path, phase_a=60.4, phase_ba=89.6, codes=(18, 21), enable=5e-6, done=40e-6, stop=60e-6):
    """A calibration run: phases 6 degrees high at code 32, then the given ones at the final codes from 20 us."""
    time = np.arange(0, stop, 10e-9)
    omega = 2 * math.pi * 2e6
    settled = time >= 20e-6
    lead_a = np.radians(np.where(settled, phase_a, phase_a + 6))
    lead_b = lead_a + np.radians(np.where(settled, phase_ba, phase_ba + 6))
    columns = {"time": time, "v(vin)": 1 + 0.15 * np.cos(omega * time),
               "v(vout_a)": 1 + 0.15 * np.cos(omega * time + lead_a),
               "v(vout_b)": 1 + 0.15 * np.cos(omega * time + lead_b),
               "v(en)": np.where(time >= enable, VDD, 0.0), "v(done)": np.where(time >= done, VDD, 0.0)}
    for section, code in zip("ab", codes):
        for bit in range(6):
            final = VDD * (code >> bit & 1)
            columns[f"v(code_{section}{bit})"] = np.where(settled, final, VDD * (32 >> bit & 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, np.column_stack(list(columns.values())), header=" ".join(columns), comments="", fmt="%.9e")


def cascade_log(folder, skip=()):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["phase_deg = 90.5"]
    for index, name in enumerate(datasheet.cascade_names()):
        if name not in skip:
            lines.append(f"{name} = {index % 50 + 0.25}")
    (folder / "command.log").write_text("\n".join(lines) + "\n")


@pytest.fixture
def multiphase(project):  # noqa: F811
    config = project / "signoff" / "bhira_phase.toml"
    config.write_text(config.read_text() + MULTI)
    spec = project / "run" / "bhira_phase" / "spec"
    (spec / "table.md").write_text((spec / "table.md").read_text() + MULTI_TABLE)
    (spec / "values.csv").write_text((spec / "values.csv").read_text() + MULTI_VALUES)
    multiphase_wave(spec / "cal_multi" / "tt" / "cal_multi_wave.txt")
    for corner in CORNERS:
        cascade_log(spec / "model" / corner)
    for source in SOURCES:
        (project / source).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / source, project / source)
    return project


def section(text, start, stop):
    return text[text.index(start):text.index(stop, text.index(start))]


def test_multiphase_section_follows_the_single_section(multiphase):
    _, figures = build(multiphase)
    text = (multiphase / "doc" / "datasheet.md").read_text()
    assert text.index("## Curves") < text.index("## Multiphase reference") < text.index("## Not characterised")
    whole = section(text, "### Whole circuit", "### Allpass cells alone")
    assert "(`multi_phase_a`)" not in whole and "(`buffer_lag90`)" not in whole and "(`phase`)" in whole
    rows = section(text, "### Characteristics of the multiphase reference", "### phase_buffer")
    assert "| Multiphase, phase of vout_a (`multi_phase_a`) | deg | 55 to 65 | tt | 59.50 | +4.50 | met |" in rows
    assert "| slow_hot | 33.00 | +7.00 | met |" in rows
    buffer = section(text, "### phase_buffer", "### Cascade in the model")
    assert "(`buffer_offset`) | mV | at most 5 | tt, sigma of 8 samples | 2.100 | +2.900 | met |" in buffer
    numbers = [figure.file for figure in figures if figure.part == "multiphase"]
    assert numbers == ["multiphase_cal_tt.png", "multiphase_waves_tt.png"]
    assert "Figure 16. Calibration of the multiphase reference at tt with A at 60 and B at 90 degrees" in text


def test_multiphase_sources(multiphase):
    runs, _ = build(multiphase)
    sources = {row.name: row.source for row in runs["bhira_phase"]["rows"]}
    assert sources["multi_phase_a"] == "transistors, apf_a and apf_b extracted (C), other blocks schematic"
    assert sources["multi_psrr"] == sources["multi_phase_a"]
    assert sources["buffer_lag90"] == "transistors, apf_b extracted (C), other blocks schematic"
    assert sources["phase"] == datasheet.TRANSISTORS


def test_multiphase_run_on_the_schematic_says_so(multiphase):
    netlists = multiphase / "run" / "bhira_phase" / "netlists"
    netlists.mkdir()
    for cell in ("apf_a", "apf_b"):
        (netlists / f"{cell}.schematic.spice").write_text(f"* {cell}\n")
    runs, figures = build(multiphase)
    sources = {row.name: row.source for row in runs["bhira_phase"]["rows"]}
    assert sources["multi_phase_a"] == sources["buffer_lag90"] == datasheet.SCHEMATIC
    assert sources["phase"] == datasheet.TRANSISTORS
    caption = next(figure.caption for figure in figures if figure.file == "multiphase_cal_tt.png")
    assert "(transistors, every block schematic)" in caption


def test_row_under_both_targets_names_them(multiphase):
    runs, _ = build(multiphase)
    row = next(row for row in runs["bhira_phase"]["rows"] if row.name == "multi90_phase_b")
    assert row.part == "multiphase"
    assert datasheet.row_lines(row) == [("slow_hot, A and B at 90 degrees", "181.7", "+3.3", "met")]


def test_multiphase_figures_are_small_and_name_run_and_source(multiphase):
    _, figures = build(multiphase)
    for figure in (figure for figure in figures if figure.part == "multiphase"):
        size = (multiphase / "doc" / figure.file).stat().st_size
        assert 0 < size < 100_000
        assert "Cal_multi bench of the bhira_phase sign-off run of" in figure.caption
        assert "apf_a and apf_b extracted" in figure.caption


@pytest.mark.parametrize("damage, message", [
    (lambda wave: wave.unlink(), "cal_multi_wave.txt: no such file"),
    (lambda wave: wave.write_text(wave.read_text().replace("v(code_b3)", "v(code_x3)")), "no vector v\\(code_b3\\)"),
    (lambda wave: multiphase_wave(wave, stop=41e-6), "before 3 cycles after done"),
    (lambda wave: multiphase_wave(wave, done=70e-6), "done cannot be found"),
], ids=["no wave", "no code bit", "short run", "no done"])
def test_damaged_wave_fails_and_writes_nothing(multiphase, damage, message):
    damage(multiphase / "run" / "bhira_phase" / "spec" / "cal_multi" / "tt" / "cal_multi_wave.txt")
    with pytest.raises(DatasheetError, match=message):
        build(multiphase)
    assert not (multiphase / "doc" / "datasheet.md").exists()
    assert not (multiphase / "doc" / "multiphase_cal_tt.png").exists()


def test_cascade_table_at_every_corner(multiphase):
    build(multiphase)
    text = (multiphase / "doc" / "datasheet.md").read_text()
    tables = section(text, "### Cascade in the model", "### Curves of the multiphase reference")
    names = datasheet.cascade_names()
    first = names.index("multi_6090_code_a") % 50 + 0.25
    second = names.index("multi_6090_code_b") % 50 + 0.25
    pair = section(tables, "A at 60 and B at 90 degrees (figures `multi_6090_...`)", "A at 90 and B at 60")
    cell = f"{first:.0f}, {second:.0f}"
    assert f"| code of A and of B, no mismatch |  | {cell} | {cell} | {cell} | {cell} | model |" in pair
    assert "not measured" not in tables


def test_missing_cascade_figures_fail_unless_allowed(multiphase):
    model_files(multiphase / "run" / "bhira_phase" / "spec")
    cascade_log(multiphase / "run" / "bhira_phase" / "spec" / "model" / "slow_cold", skip=datasheet.cascade_names())
    with pytest.raises(DatasheetError, match="slow_cold/command.log: no cascade figures"):
        build(multiphase, allow_missing_model=False)

    build(multiphase)
    text = (multiphase / "doc" / "datasheet.md").read_text()
    assert "printed no cascade figures at slow_cold (not measured in this run)" in text
    line = next(line for line in text.splitlines() if line.startswith("| codes of B's draws |"))
    assert line.split(" | ")[4] == "not measured in this run"


def test_cascade_figure_missing_at_one_corner_fails_even_when_allowed(multiphase):
    cascade_log(multiphase / "run" / "bhira_phase" / "spec" / "model" / "tt", skip=["multi_9060_held_worst_b_deg"])
    with pytest.raises(DatasheetError, match="the model printed no multi_9060_held_worst_b_deg"):
        build(multiphase)


def test_cascade_pairs_follow_the_model():
    cascade = pytest.importorskip("model.cascade")
    assert datasheet.CASCADE_PAIRS == cascade.PAIRS


def test_pin_tables_come_from_the_sources(multiphase):
    text = datasheet.multiphase_pins(multiphase)
    assert "| code_a0 to code_a5 | input | A's DAC code |" in text
    assert "| code_a, code_b | output | each section's DAC code, to the macro |" in text
    assert "| done | output | both sections done (`done_a` and `done_b`) |" in text


@pytest.mark.parametrize("source, change, message", [
    (datasheet.MULTIPHASE_CIRCUIT, ("clk en track", "clk en track vbias"), "not described: vbias"),
    (datasheet.MULTIPHASE_CIRCUIT, (".subckt bhira_multiphase", ".subckt bhira_other"), "no .subckt bhira_multiphase"),
    (datasheet.MULTIPHASE_LOGIC, ("output logic       done,", "input  logic       done,"),
     "done declared input, described as output"),
    (datasheet.MULTIPHASE_LOGIC, ("output logic       cal_error\n", "output logic cal_error, output logic fault\n"),
     "not described: fault"),
    (datasheet.MULTIPHASE_BENCH, ("iref_a iref_b clk en track\n", "iref_b iref_a clk en track\n"),
     "does not connect each port"),
], ids=["extra port", "no subcircuit", "direction", "extra logic pin", "bench"])
def test_pins_that_do_not_match_the_sources_fail(multiphase, source, change, message):
    path = multiphase / source
    text = path.read_text()
    assert change[0] in text
    path.write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(DatasheetError, match=message):
        datasheet.multiphase_pins(multiphase)


def test_missing_pin_source_fails(multiphase):
    (multiphase / datasheet.MULTIPHASE_LOGIC).unlink()
    with pytest.raises(DatasheetError, match="bhira_multi_sar.sv: no such file"):
        build(multiphase)


def test_targets_come_from_the_phase_rows(multiphase):
    runs, _ = build(multiphase)
    assert datasheet.multiphase_targets(runs["bhira_phase"]["rows"]) == (60.0, 90.0)
    rows = [row for row in runs["bhira_phase"]["rows"] if row.name != "multi_phase_ba"]
    with pytest.raises(DatasheetError, match="multi_phase_ba"):
        datasheet.multiphase_targets(rows)


def test_configuration_without_the_multiphase_reference_has_no_section(project):  # noqa: F811
    _, figures = build(project)
    assert not any(figure.part == "multiphase" for figure in figures)
    assert "## Multiphase reference" not in (project / "doc" / "datasheet.md").read_text()


def test_phase_tracks_of_the_three_phases(tmp_path):
    path = tmp_path / "cal_multi_wave.txt"
    multiphase_wave(path)
    centres, phases = plot_multiphase.phase_tracks(plot_multiphase.load(path))
    late = [index for index, centre in enumerate(centres) if centre > 21]
    for label, expected in (("vout_a against vin", 60.4), ("vout_b against vout_a", 89.6),
                            ("vout_b against vin", 150.0)):
        assert phases[label][0] == pytest.approx(expected + (12 if label == "vout_b against vin" else 6), abs=0.05)
        assert all(phases[label][index] == pytest.approx(expected, abs=0.05) for index in late)


def test_phase_near_180_is_not_wrapped(tmp_path):
    path = tmp_path / "cal_multi_wave.txt"
    multiphase_wave(path, phase_a=90.5, phase_ba=90.2)
    _, phases = plot_multiphase.phase_tracks(plot_multiphase.load(path))
    assert phases["vout_b against vin"][-1] == pytest.approx(180.7, abs=0.05)


def test_plot_of_a_missing_wave_fails(tmp_path):
    with pytest.raises(PlotError, match="no such file"):
        plot_multiphase.waves(tmp_path / "none.txt", tmp_path / "out.png", VDD, "title")
