"""Write the bhira-phase datasheet from a sign-off run."""

import argparse
import csv
import datetime
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass, field

import plot_datasheet
import plot_multiphase
from plot_datasheet import MissingModelFile, PlotError

CONFIGURATIONS = ("bhira_phase", "apf")
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_COLUMNS = ["row", "where", "value", "unit", "netlist"]
NOT_MEASURED = "not measured in this run"
NOT_IN_RUN = "not in the table of this run"
TRANSISTORS = "transistors, apf extracted (C), other blocks schematic"
SCHEMATIC = "transistors, every block schematic"
EXTRACTED = "extracted layout"

# values.csv says "schematic" for every bhira_phase row, although each transistor bench there
# simulates the extracted apf, so the source of a row is taken from its bench
NAMED_SOURCES = {
    "bhira_phase": {"model": "model", "sar": "logic simulation", "flow": "OpenROAD flow"},
    "apf": {},
}
CONFIGURED_SOURCE = {"bhira_phase": TRANSISTORS, "apf": EXTRACTED}

# the multiphase reference and its buffer: their benches, and the drawn cells that those benches simulate
PART_BENCHES = {"multiphase": ("cal_multi", "cal_multi_noinput", "held_multi"), "buffer": ("buffer",)}
PART_CELLS = {"single": ("apf",), "multiphase": ("apf_a", "apf_b"), "buffer": ("apf_b",)}
CASCADE_FIGURE = "model.multi_"

# signoff names a place as the corner, then each condition of the row's `at` as NAME=VALUE, then either
# "sample SEED" or ", STATISTIC of N samples"
PLACE = re.compile(r"(?P<corner>[^\s,=]+)(?P<changes>(?: [A-Za-z_]\w*=[^\s,]+)*)"
                   r"(?: sample (?P<seed>\d+)|, (?P<statistic>\S+ of \d+ samples))?")
CONDITION_WORDS = {
    "target_high": {0.0: "target low (90 degrees)", 1.0: "target high (60 degrees)"},
    "targets": {9090.0: "A and B at 90 degrees", 6060.0: "A and B at 60 degrees",
                6090.0: "A at 60 and B at 90 degrees", 9060.0: "A at 90 and B at 60 degrees"},
}
TARGET_HIGH = (("target_high", 1.0),)
BOTH_AT_90 = (("targets", 9090.0),)
RELATIVE_TOLERANCE = 1e-4


class DatasheetError(Exception):
    pass


@dataclass(frozen=True)
class Place:
    corner: str
    changes: tuple = ()
    seed: int | None = None
    statistic: str = ""


@dataclass
class Value:
    where: str
    value: float
    unit: str
    netlist: str
    place: Place | None = None


@dataclass
class Row:
    configuration: str
    name: str
    about: str
    low: float | None
    high: float | None
    unit: str
    verdict: str
    stretch: bool
    bench: str
    source: str
    values: list = field(default_factory=list)
    figure: str = ""

    @property
    def part(self):
        if self.figure.startswith(CASCADE_FIGURE):
            return "multiphase"
        for part, benches in PART_BENCHES.items():
            if self.bench in benches:
                return part
        return "single"


@dataclass
class Configuration:
    specs: dict
    benches: set
    corners: list
    transistors: str = ""
    part_sources: dict = field(default_factory=dict)


@dataclass
class Figure:
    title: str
    file: str
    caption: str
    missing: str = ""
    part: str = "single"


# sign-off output

def split_cells(line, path, number):
    text = line.strip()
    if not (text.startswith("|") and text.endswith("|")):
        raise DatasheetError(f"{path}, line {number}: not a table line")
    return [cell.strip() for cell in text[1:-1].split("|")]


def number_or_none(text, path, number, column):
    if text == "":
        return None
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{path}, line {number}: {column} is not a number ({text!r})") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{path}, line {number}: {column} is not finite")
    return value


def read_table(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; run signoff first")
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), start=1) if line.strip()]
    if len(lines) < 2 or split_cells(lines[0][1], path, lines[0][0]) != TABLE_COLUMNS:
        raise DatasheetError(f"{path}: the header is not | {' | '.join(TABLE_COLUMNS)} |")
    if any(set(cell) - set("-: ") for cell in split_cells(lines[1][1], path, lines[1][0])):
        raise DatasheetError(f"{path}, line {lines[1][0]}: the header's separator line is missing")

    records = []
    for number, line in lines[2:]:
        cells = split_cells(line, path, number)
        if len(cells) != len(TABLE_COLUMNS):
            raise DatasheetError(f"{path}, line {number}: {len(cells)} cells where the header has {len(TABLE_COLUMNS)}")
        record = dict(zip(TABLE_COLUMNS, cells))
        for column in ("Worst", "Least", "Greatest"):
            record[column] = number_or_none(record[column], path, number, column)
        record["line"] = number
        records.append(record)
    if not records:
        raise DatasheetError(f"{path}: the table has no rows")
    return records


def read_values(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; run signoff first")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_COLUMNS:
            raise DatasheetError(f"{path}: the header is not {','.join(VALUES_COLUMNS)}")
        for number, cells in enumerate(reader, start=2):
            if not cells:
                continue
            if len(cells) != len(VALUES_COLUMNS):
                raise DatasheetError(f"{path}, line {number}: {len(cells)} fields where the header has {len(VALUES_COLUMNS)}")
            name, where, text, unit, netlist = cells
            if not name or not where:
                raise DatasheetError(f"{path}, line {number}: the row or its place is empty")
            value = number_or_none(text, path, number, "value")
            if value is None:
                raise DatasheetError(f"{path}, line {number}: the value is empty")
            if name in values and list(values)[-1] != name:
                raise DatasheetError(f"{path}, line {number}: the lines of row {name} are not together")
            values.setdefault(name, []).append(Value(where, value, unit, netlist))
    return values


def read_verdict(folder):
    path = folder / "report.json"
    if not path.is_file():
        return ""
    try:
        return str(json.loads(path.read_text())["verdict"])
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: no verdict can be read ({error})") from None


# configuration

def load_toml(path, root, seen):
    path = pathlib.Path(path)
    if path in seen:
        raise DatasheetError(f"{path}: included twice")
    seen.add(path)
    try:
        document = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    parts = []
    includes = document.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        parts += load_toml(root / include, root, seen)
    return parts + [document]


def read_configuration(path, root):
    specs, benches, corners = {}, set(), []
    for document in load_toml(path, root, set()):
        for spec in document.get("spec", []):
            if "name" not in spec or "figure" not in spec:
                raise DatasheetError(f"{path}: a [[spec]] lacks its name or figure")
            specs[spec["name"]] = spec
        benches.update(bench["name"] for bench in document.get("bench", []))
        corners += document.get("corner", [])
    return Configuration(specs, benches, corners)


def source_of(configuration_name, bench, configuration):
    named = NAMED_SOURCES[configuration_name]
    if bench in named:
        return named[bench]
    if bench in configuration.benches:
        for part, benches in PART_BENCHES.items():
            if bench in benches and part in configuration.part_sources:
                return configuration.part_sources[part]
        return configuration.transistors or CONFIGURED_SOURCE[configuration_name]
    raise DatasheetError(f"{configuration_name}: bench {bench!r} is neither configured nor known to the datasheet")


# rows

def parse_limit(text, where):
    if text == "no limit":
        return None, None
    bounds = {}
    for part in text.split(", "):
        match = re.fullmatch(r"at (least|most) (\S+)", part)
        try:
            bounds[match[1]] = float(match[2])
        except (TypeError, ValueError):
            raise DatasheetError(f"{where}: limit {text!r} cannot be read") from None
    return bounds.get("least"), bounds.get("most")


def parse_status(text, limited, where):
    if text.startswith("not measured"):
        return "not measured", False
    stretch = text.endswith("(stretch)")
    if not limited:
        if text.startswith("measured"):
            return "recorded", stretch
        raise DatasheetError(f"{where}: status {text!r} on a row without a limit")
    if text.startswith("met"):
        return "met", stretch
    if text.startswith("missed"):
        return "unmet", stretch
    raise DatasheetError(f"{where}: status {text!r} is not known to the datasheet")


def number_of_condition(text):
    try:
        return float(text)
    except ValueError:
        return text


def parse_place(text, corners, where):
    match = PLACE.fullmatch(text)
    if match is None or match["corner"] not in corners:
        raise DatasheetError(f"{where}: place {text!r} is not a corner of the configuration with optional "
                             f"NAME=VALUE conditions and a sample")
    changes = tuple((name, number_of_condition(value))
                    for name, value in (change.split("=", 1) for change in match["changes"].split()))
    seed = int(match["seed"]) if match["seed"] else None
    return Place(match["corner"], changes, seed, match["statistic"] or "")


def condition_text(name, value):
    words = CONDITION_WORDS.get(name, {}).get(value)
    if words:
        return words
    return f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}"


def place_text(place):
    return ", ".join([place.corner, *(condition_text(name, value) for name, value in place.changes)]
                     + [place.statistic] * bool(place.statistic))


def close(first, second):
    return abs(first - second) <= RELATIVE_TOLERANCE * max(abs(first), abs(second)) + 1e-12


def check_placement(record, name, values, where):
    numbers = [value.value for value in values]
    units = {value.unit for value in values}
    if units != {record["Unit"]}:
        raise DatasheetError(f"{where}: unit {record['Unit']!r} against {sorted(units)} of values row {name}")
    if record["Least"] is None or record["Greatest"] is None:
        raise DatasheetError(f"{where}: a measured row without its least and greatest values")
    if not (close(record["Least"], min(numbers)) and close(record["Greatest"], max(numbers))):
        raise DatasheetError(f"{where}: least and greatest do not match values row {name}")
    if record["Where"] not in {value.where for value in values}:
        raise DatasheetError(f"{where}: worst case at {record['Where']!r}, which values row {name} does not hold")


def place_rows(configuration_name, records, values, configuration, table_path):
    # table.md names a row only by its about text, which may have changed since the run, so
    # measured rows are paired in order with the rows of values.csv and checked against them
    names = list(values)
    corners = {corner["name"] for corner in configuration.corners}
    values_path = table_path.with_name("values.csv")
    for name in names:
        for value in values[name]:
            value.place = parse_place(value.where, corners, f"{values_path}, row {name}")
    by_about = {spec.get("about", spec["name"]): spec["name"] for spec in configuration.specs.values()}
    rows, position = [], 0

    for record in records:
        where = f"{table_path}, line {record['line']}"
        low, high = parse_limit(record["Limit"], where)
        verdict, stretch = parse_status(record["Status"], low is not None or high is not None, where)

        if verdict == "not measured":
            if record["Worst"] is not None:
                raise DatasheetError(f"{where}: a row not measured has a worst value")
            name = by_about.get(record["Row"])
            if name is None:
                raise DatasheetError(f"{where}: row {record['Row']!r} cannot be placed, no [[spec]] has that about text")
            row_values = []
        else:
            if position >= len(names):
                raise DatasheetError(f"{where}: row {record['Row']!r} cannot be placed, values.csv has no row left for it")
            name = names[position]
            position += 1
            row_values = values[name]
            check_placement(record, name, row_values, where)

        spec = configuration.specs.get(name)
        if spec is None:
            raise DatasheetError(f"{where}: row {name} cannot be placed, the configuration has no [[spec]] of that name")
        bench = str(spec["figure"]).split(".")[0]
        source = source_of(configuration_name, bench, configuration)
        if source == EXTRACTED and any(value.netlist != "layout" for value in row_values):
            raise DatasheetError(f"{where}: row {name} was not simulated on the extracted layout")
        rows.append(Row(configuration_name, name, record["Row"], low, high, record["Unit"],
                        verdict, stretch, bench, source, row_values, str(spec["figure"])))

    if position != len(names):
        raise DatasheetError(f"{table_path}: values rows {', '.join(names[position:])} cannot be placed in the table")

    placed = {row.name for row in rows}
    for name, spec in configuration.specs.items():
        if name in placed:
            continue
        print(f"datasheet: {configuration_name} row {name} is configured but not in this run", file=sys.stderr)
        bench = str(spec["figure"]).split(".")[0]
        rows.append(Row(configuration_name, name, spec.get("about", name), spec.get("min"), spec.get("max"),
                        spec.get("unit", ""), "absent", bool(spec.get("stretch")), bench,
                        source_of(configuration_name, bench, configuration), figure=str(spec["figure"])))
    return rows


def margin(value, low, high):
    distances = []
    if low is not None:
        distances.append(value - low)
    if high is not None:
        distances.append(high - value)
    return min(distances) if distances else None


def decimals(row):
    numbers = [value.value for value in row.values]
    if all(number == int(number) for number in numbers) and row.unit == "":
        return 0
    places = [3 - math.floor(math.log10(abs(number))) for number in numbers if number != 0]
    return min(6, max(0, min(places, default=0)))


def limit_text(row):
    if row.low is not None and row.high is not None:
        return f"{row.low:g} to {row.high:g}"
    if row.low is not None:
        return f"at least {row.low:g}"
    if row.high is not None:
        return f"at most {row.high:g}"
    return "none"


def judged(row, distance):
    if distance is None:
        return "recorded"
    status = "met" if distance >= 0 else "unmet"
    return f"{status} (stretch)" if row.stretch else status


def row_lines(row):
    if row.verdict in ("not measured", "absent"):
        reason = NOT_MEASURED if row.verdict == "not measured" else NOT_IN_RUN
        return [("", reason, "", "not measured")]

    places = decimals(row)
    groups = []
    for value in row.values:
        place = value.place or Place(value.where)
        if place.seed is not None:
            unsampled = Place(place.corner, place.changes)
            if groups and groups[-1][0] == unsampled and groups[-1][1]:
                groups[-1][2].append(value.value)
            else:
                groups.append((unsampled, True, [value.value]))
        else:
            groups.append((place, False, [value.value]))

    lines = []
    for place, samples, numbers in groups:
        distances = [margin(number, row.low, row.high) for number in numbers]
        distance = None if distances[0] is None else min(distances)
        where = place_text(place)
        if samples:
            where = f"{where}, {len(numbers)} mismatch samples"
            shown = f"{min(numbers):.{places}f} to {max(numbers):.{places}f}"
        else:
            shown = f"{numbers[0]:.{places}f}"
        margin_text = "" if distance is None else f"{distance:+.{places}f}"
        lines.append((where, shown, margin_text, judged(row, distance)))

    unmet = any(line[3].startswith("unmet") for line in lines)
    if (row.verdict == "met" and unmet) or (row.verdict == "unmet" and not unmet):
        raise DatasheetError(f"{row.configuration} row {row.name}: the tool says {row.verdict}, the values say otherwise")
    return lines


def rows_table(rows):
    lines = ["| Row | Unit | Limit | Where | Value | Margin | Status | Source |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        for index, (where, shown, margin_text, status) in enumerate(row_lines(row)):
            if index == 0:
                label = f"{row.about} (`{row.name}`)"
                lines.append(f"| {label} | {row.unit} | {limit_text(row)} | {where} | {shown} | {margin_text} "
                             f"| {status} | {row.source} |")
            else:
                lines.append(f"| | | | {where} | {shown} | {margin_text} | {status} | |")
    return "\n".join(lines)


def transistor_source(folder, cells=PART_CELLS["single"]):
    # a run made with --schematic leaves CELL.schematic.spice in place of the extracted CELL.spice
    netlists = folder / "netlists"
    drawn = [cell for cell in cells
             if not ((netlists / f"{cell}.schematic.spice").is_file() and not (netlists / f"{cell}.spice").is_file())]
    if not drawn:
        return SCHEMATIC
    return f"transistors, {' and '.join(drawn)} extracted (C), other blocks schematic"


def run_commit(folder):
    """The commit of the work tree that holds a run folder, as "commit X" or "commit X with uncommitted
    changes", or "" where the folder is in no git work tree."""
    def git(*arguments):
        result = subprocess.run(["git", "-C", str(folder), *arguments], capture_output=True, text=True)
        return result.stdout.strip() if result.returncode == 0 else None

    head = git("rev-parse", "--short", "HEAD")
    if not head:
        return ""
    changed = git("status", "--porcelain", "--untracked-files=no")
    return f"commit {head}" + (" with uncommitted changes" if changed else "")


def read_run(run, configuration_root):
    runs = {}
    for name in CONFIGURATIONS:
        folder = run / name
        table_path = folder / "spec" / "table.md"
        records = read_table(table_path)
        values = read_values(folder / "spec" / "values.csv")
        configuration = read_configuration(configuration_root / "signoff" / f"{name}.toml", configuration_root)
        if name == "bhira_phase":
            configuration.transistors = transistor_source(folder)
            configuration.part_sources = {part: transistor_source(folder, cells) for part, cells in PART_CELLS.items()
                                          if part != "single"}
        rows = place_rows(name, records, values, configuration, table_path)
        stamp = datetime.datetime.fromtimestamp(table_path.stat().st_mtime, datetime.timezone.utc)
        commit = run_commit(folder)
        runs[name] = {
            "rows": rows,
            "configuration": configuration,
            "verdict": read_verdict(folder),
            "stamp": stamp.strftime("%Y-%m-%d %H:%M UTC") + (f" ({commit})" if commit else ""),
            "folder": folder,
        }
    return runs


# figures

TARGETS = (90.0, 60.0)


def ending(target):
    return "" if target == 90.0 else f"{target:g}"


def degrees(target):
    return f"{target:g} degrees"


def values_at(rows, name, changes=()):
    for row in rows:
        if row.name == name:
            return {value.place.corner: value.value for value in row.values
                    if value.place is not None and value.place.seed is None and not value.place.statistic
                    and value.place.changes == changes}
    return {}


def printed(path):
    """Figures that a bench or its post script printed as "name = number" into a log."""
    figures = {}
    if not path.is_file():
        return figures
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                continue
    return figures


def run_folder(spec, bench, corner, changes):
    # signoff names the folder after the place with its spaces and equals signs as underscores, and keeps
    # the value as it was given, so both spellings of a number are tried
    for texts in ((f"{value:g}" for _, value in changes), (str(value) for _, value in changes)):
        name = corner + "".join(f"_{condition}_{text}" for (condition, _), text in zip(changes, texts))
        if (spec / bench / name).is_dir():
            return spec / bench / name
    return spec / bench / corner


def far_end(temperature):
    return -40.0 if temperature > 42.5 else 125.0


def code_points(rows, corners):
    low, middle, high = values_at(rows, "range_low_end"), values_at(rows, "phase_code32"), values_at(rows, "range_high_end")
    landing, phase = values_at(rows, "landing_code"), values_at(rows, "phase")
    points = {}
    for corner in corners:
        marks = [(code, table[corner]) for code, table in ((2, low), (32, middle), (61, high)) if corner in table]
        if corner in landing and corner in phase:
            marks.append((landing[corner], phase[corner]))
        points[corner] = marks
    return points


def code_points60(rows, corners, spec):
    # the tuning run at target high has no rows for codes 2, 32 and 61, so they are read from its log, and only
    # where signoff took a value of that run, because an error voids a run after it has printed
    phase, accepted = values_at(rows, "phase60"), values_at(rows, "held_code_far60", TARGET_HIGH)
    points = {}
    for corner in corners:
        tuning = {}
        if corner in accepted:
            tuning = printed(run_folder(spec, "tuning", corner, TARGET_HIGH) / "run.log")
        marks = [(code, tuning[f"phase_code{code}_deg"]) for code in (2, 32, 61) if f"phase_code{code}_deg" in tuning]
        landing = printed(spec / "cal60" / corner / "post.log").get("code")
        if landing is not None and corner in phase:
            marks.append((landing, phase[corner]))
        points[corner] = marks
    return points


def held_points(rows, corners, temperatures, target):
    if target == 90.0:
        hot, cold, far = (values_at(rows, "held_code_hot"), values_at(rows, "held_code_cold"),
                          values_at(rows, "held_code_far"))
    else:
        hot, cold, far = {}, {}, values_at(rows, "held_code_far60", TARGET_HIGH)
    points = {}
    for corner in corners:
        marks = []
        if corner in hot:
            marks.append((125.0, hot[corner]))
        if corner in cold:
            marks.append((-40.0, cold[corner]))
        if corner in far:
            marks.append((far_end(temperatures[corner]), far[corner]))
        points[corner] = marks
    return points


def figure_plans(runs):
    main = runs["bhira_phase"]
    spec = main["folder"] / "spec"
    corners = [corner["name"] for corner in main["configuration"].corners]
    temperatures = {corner["name"]: float(corner["temp"]) for corner in main["configuration"].corners}
    rows = main["rows"]
    run_name = f"bhira_phase sign-off run of {main['stamp']}"
    transistors = main["configuration"].transistors or TRANSISTORS

    def model(corner, name):
        return spec / "model" / corner / name

    def each(name):
        return {corner: model(corner, name) for corner in corners}

    def tracking(target, end):
        return (f"Phase against frequency, {degrees(target)}", f"datasheet_tracking{end}.png",
                lambda out: plot_datasheet.tracking(model("tt", f"model_tracking{end}.csv"), out, target),
                f"Phase against frequency at the code calibrated to {degrees(target)} at tt, model (line) and "
                f"transistors (dots, {transistors}). Model bench of the {run_name}.")

    def held(target, end):
        return (f"Held-code phase against temperature, {degrees(target)}", f"datasheet_held{end}.png",
                lambda out: plot_datasheet.held_code(each(f"model_held{end}.csv"),
                                                     held_points(rows, corners, temperatures, target), out, target),
                f"Phase with the code calibrated to {degrees(target)} at the corner temperature held while the die "
                f"moves over -40 to 125 C, model (lines) and transistors (dots at the far end of the range, "
                f"{transistors}). Model and tuning benches of the {run_name}.")

    def tracked(target, end):
        return (f"Tracked phase against temperature, {degrees(target)}", f"datasheet_tracked{end}.png",
                lambda out: plot_datasheet.tracked(each(f"model_tracked{end}.csv"), out, target),
                f"Phase with `track` high at {degrees(target)} while the die moves over -40 to 125 C, model only: "
                f"for each corner the lowest phase at the code that tracking rests on (solid) and the highest at "
                f"the code above it while that code is probed (dashed), over the 1000 draws. Model bench of the "
                f"{run_name}.")

    def amplitude(target, end):
        return (f"Phase against input amplitude, {degrees(target)}", f"datasheet_amplitude{end}.png",
                lambda out: plot_datasheet.amplitude(model("tt", f"model_amplitude{end}.csv"), out, target),
                f"Phase against input amplitude at the code calibrated to {degrees(target)} at 150 mV and held, at "
                f"tt, model (line) and transistors (dots, {transistors}). Model bench of the {run_name}.")

    def draws(target, end):
        return (f"Calibrated phase over mismatch draws, {degrees(target)}", f"datasheet_draws{end}.png",
                lambda out: plot_datasheet.draws(each(f"model_draws{end}.csv"), out, target),
                f"Histogram of the phase calibrated to {degrees(target)} over the model's mismatch draws at each "
                f"corner (model only). Model bench of the {run_name}.")

    def at_both_targets(plan):
        return [plan(target, ending(target)) for target in TARGETS]

    plans = at_both_targets(tracking)
    plans += [
        ("Calibration at tt", "cal_tt.png",
         lambda out: calibration(spec / "cal" / "tt" / "cal_wave.txt", out, 90.0, transistors),
         f"Calibration to 90 degrees at tt ({transistors}): the phase of each four-cycle window of vout "
         f"against vin, and the code. Cal bench of the {run_name}."),
        ("Calibration to 60 degrees at tt", "cal60_tt.png",
         lambda out: calibration(spec / "cal60" / "tt" / "cal60_wave.txt", out, 60.0, transistors),
         f"Calibration to 60 degrees at tt with `target` high ({transistors}): the phase of each four-cycle "
         f"window of vout against vin, and the code. Cal60 bench of the {run_name}."),
        ("Phase against code, 90 degrees", "datasheet_phase_code.png",
         lambda out: plot_datasheet.phase_against_code(each("model_code.csv"), code_points(rows, corners), out, 90.0),
         f"Phase against code with `target` low at each corner, model (lines) and transistors (dots at codes 2, "
         f"32, 61 and the landing code, {transistors}). Model, tuning and cal benches of the {run_name}."),
        ("Phase against code, 60 degrees", "datasheet_phase_code60.png",
         lambda out: plot_datasheet.phase_against_code(each("model_code60.csv"), code_points60(rows, corners, spec),
                                                       out, 60.0),
         f"Phase against code with `target` high at each corner, model (lines) and transistors (dots at codes 2, "
         f"32 and 61 from the tuning bench at target high and at the landing code of the cal60 bench, "
         f"{transistors}). Model, tuning and cal60 benches of the {run_name}."),
    ]
    for plan in (held, tracked, amplitude, draws):
        plans += at_both_targets(plan)
    return plans


def missing_model(error, title, allow_missing_model):
    if not allow_missing_model:
        raise DatasheetError(f"{error}; the model bench has not written it "
                             f"(run with --allow-missing-model to leave the figure out)") from None
    print(f"datasheet: {title[0].lower() + title[1:]} left out, {error}", file=sys.stderr)
    return f"model/{error.path.parent.name}/{error.path.name}"


def draw_figures(runs, scratch, allow_missing_model):
    figures = []
    layout = runs["apf"]
    for part, plans in (("single", figure_plans(runs)), ("multiphase", multiphase_figure_plans(runs))):
        for title, name, draw, caption in plans:
            try:
                draw(scratch / name)
            except MissingModelFile as error:
                figures.append(Figure(title, name, caption, missing=missing_model(error, title, allow_missing_model),
                                      part=part))
                continue
            except PlotError as error:
                raise DatasheetError(str(error)) from None
            figures.append(Figure(title, name, caption, part=part))
        if part == "single":
            figures.append(Figure("Layout of apf", "apf_layout.png",
                                  f"The apf cell as drawn by layout/apf.tcl, plotted from its GDS by "
                                  f"scripts/plot_layout.py. The apf sign-off run of {layout['stamp']} checks this "
                                  f"layout with DRC, LVS and extraction and simulates its rows on the extracted "
                                  f"netlist (extracted layout)."))
    return figures


def calibration(wave, output, target, transistors=TRANSISTORS):
    if not wave.is_file():
        raise PlotError(f"{wave}: no such file")
    script = pathlib.Path(__file__).with_name("plot_cal.py")
    title = "Calibration at tt" if target == 90.0 else f"Calibration to {degrees(target)} at tt"
    netlist = "schematic" if transistors == SCHEMATIC else "apf extracted"
    result = subprocess.run([sys.executable, str(script), str(wave), str(output), "--target", f"{target:g}",
                             "--title", f"{title}, {netlist}"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise PlotError(f"plot_cal.py failed on {wave}: {result.stderr.strip()}")
    size = output.stat().st_size
    if size >= plot_datasheet.SIZE_LIMIT:
        raise PlotError(f"{output}: {size} bytes, over the {plot_datasheet.SIZE_LIMIT} byte limit")


# amplitude range

@dataclass
class AmplitudeRange:
    low: float | None
    high: float | None
    low_crossed: bool
    high_crossed: bool
    span: tuple
    reference: tuple


def band_range(amplitudes, phases, target, reference=150.0):
    """Amplitudes about the reference over which the phase stays within the target +/- the tolerance."""
    points = sorted((amplitude, phase) for amplitude, phase in zip(amplitudes, phases) if math.isfinite(phase))
    if len(points) < 2:
        return None
    low_limit, high_limit = plot_datasheet.phase_limits(target)
    inside = [low_limit <= phase <= high_limit for _, phase in points]
    start = min(range(len(points)), key=lambda index: abs(points[index][0] - reference))
    span = (points[0][0], points[-1][0])
    if not inside[start]:
        return AmplitudeRange(None, None, False, False, span, points[start])

    def crossing(inner, outer):
        (amplitude, phase), (next_amplitude, next_phase) = points[inner], points[outer]
        limit = high_limit if next_phase > high_limit else low_limit
        return amplitude + (limit - phase) * (next_amplitude - amplitude) / (next_phase - phase)

    first = start
    while first > 0 and inside[first - 1]:
        first -= 1
    last = start
    while last < len(points) - 1 and inside[last + 1]:
        last += 1
    low = crossing(first, first - 1) if first > 0 else points[0][0]
    high = crossing(last, last + 1) if last < len(points) - 1 else points[-1][0]
    return AmplitudeRange(low, high, first > 0, last < len(points) - 1, span, points[start])


def range_text(found):
    if found is None:
        return "not measured"
    if found.low is None:
        return f"none, {found.reference[1]:.2f} deg at {found.reference[0]:.1f} mV"
    text = f"{found.low:.1f} to {found.high:.1f} mV"
    if found.low_crossed and found.high_crossed:
        return text
    if not (found.low_crossed or found.high_crossed):
        return f"at least {text}, not crossed within the table"
    end = f"below {found.low:.1f} mV" if not found.low_crossed else f"above {found.high:.1f} mV"
    return f"at least {text}, not crossed {end}"


def amplitude_ranges(runs, allow_missing_model):
    spec = runs["bhira_phase"]["folder"] / "spec"
    transistors = runs["bhira_phase"]["configuration"].transistors or TRANSISTORS
    lines = []
    for target in TARGETS:
        path = spec / "model" / "tt" / f"model_amplitude{ending(target)}.csv"
        try:
            table = plot_datasheet.read_columns(path, ("amplitude_mv", "model_deg", "transistor_deg"),
                                                optional=("transistor_deg",))
        except MissingModelFile as error:
            missing = missing_model(error, f"Amplitude range at {degrees(target)}", allow_missing_model)
            lines.append((target, "model and transistors", f"not in this run, no {missing}", ""))
            continue
        except PlotError as error:
            raise DatasheetError(str(error)) from None
        span = f"{min(table['amplitude_mv']):.1f} to {max(table['amplitude_mv']):.1f} mV"
        for column, source in (("model_deg", "model"), ("transistor_deg", transistors)):
            lines.append((target, source, range_text(band_range(table["amplitude_mv"], table[column], target)), span))
    return lines


def amplitude_table(lines):
    table = ["| Target | Source | Input amplitude within the target +/- 5 deg | Table |", "|---|---|---|---|"]
    table += [f"| {target:g} deg | {source} | {text} | {span} |" for target, source, text, span in lines]
    return "\n".join(table)


# multiphase reference

MULTIPHASE_CIRCUIT = pathlib.Path("circuit/bhira_multiphase.spice")
MULTIPHASE_LOGIC = pathlib.Path("rtl/bhira_multi_sar.sv")
MULTIPHASE_BENCH = pathlib.Path("benches/multiphase.inc")
MACRO, LOGIC = "bhira_multiphase", "bhira_multi_sar"

# (pins, direction, function, value on the testbench)
FROM_LOGIC = "from the co-simulated logic through a dac_bridge, 0 V or vdd, 5 ns edges"
TO_LOGIC = "to the co-simulated logic through an adc_bridge at vdd/2"
MACRO_PINS = [
    (("vdd",), "supply", "positive supply of both sections and the buffer", "1.62 to 1.98 V"),
    (("vss",), "supply", "ground", "0 V"),
    (("vin",), "input", "signal input, A's allpass and A's input squarer",
     "2.000 MHz, 150 mV amplitude on 1.0 V, through 1 kOhm"),
    (("vcm",), "input", "reference of the transconductors and squarers of both sections and of B's input, gates only",
     "1.0 V through 1 kOhm"),
    (("vout_a",), "output", "A's output (`z` of A), at A's phase against `vin`, which drives the buffer and B's input "
     "squarer", "50 fF load"),
    (("vout_b",), "output", "B's output, the phases of A and B together against `vin`", "50 fF load"),
    (("iout_a", "iout_b"), "output", "x+ current of each section, a copy of its gm2 (z - vcm)",
     "each into 10 kOhm to its own 1.0 V source"),
    (("iref_a",), "input", "reference current of A, drawn to vss. The buffer's bias copies A's DAC diode and draws "
     "no DC from the pin", "5 uA x T / 300.15 K (PTAT), 10 MOhm parallel 1 pF"),
    (("iref_b",), "input", "reference current of B, drawn to vss", "a PTAT source of its own, as `iref_a`"),
    (("clk",), "input", "calibration clock of both sections, each StrongARM evaluates while it is low",
     "62.5 kHz, low for the last 1 us of each period, 5 ns edges, through 1 kOhm"),
    (("en",), "input", "enable of both sections' detectors (cal_enable), and of both searches",
     "low across the first clk edge, rises at 20 us with a 5 ns edge, through 1 kOhm"),
    (("track",), "input", "high: each section's detector keeps running after its own `done`",
     "static level through 1 kOhm, low on every testbench of the multiphase reference"),
    (("done_a", "done_b"), "input", "the section's search has ended, which stops its detector while `track` is low",
     FROM_LOGIC),
    (tuple(f"code_a{bit}" for bit in range(6)), "input", "A's DAC code", FROM_LOGIC),
    (tuple(f"code_b{bit}" for bit in range(6)), "input", "B's DAC code", FROM_LOGIC),
    (("target_held_a", "target_held_b"), "input", "target of the section's calibration under way or last done, to "
     "`sel`, `sense` and `tap` of that section", FROM_LOGIC),
    (("cmp_a", "cmp_b"), "output", "each section's StrongARM decision", TO_LOGIC),
    (("sq_in_a", "sq_out_a"), "output", "A's squarer outputs of `vin` and `vout_a`, for the activity rule",
     f"2.000 MHz, parked low while A's detector is off, {TO_LOGIC}"),
    (("sq_in_b", "sq_out_b"), "output", "B's squarer outputs of `vout_a` (ahead of the buffer) and `vout_b`, for the "
     "activity rule", f"2.000 MHz, parked low while B's detector is off, {TO_LOGIC}"),
]
CHIP_LOGIC = "CMOS, to the chip's logic; on the testbench through a dac_bridge, 0 V or vdd"
LOGIC_PINS = [
    (("clk", "en", "track"), "input", "as the macro's pins of the same names", "the same nodes, through an adc_bridge "
     "at vdd/2"),
    (("cmp_a", "sq_in_a", "sq_out_a", "cmp_b", "sq_in_b", "sq_out_b"), "input",
     "each section's decision and squarer outputs, from the macro", "from the macro, through an adc_bridge at vdd/2"),
    (("target_a", "target_b"), "input", "low: the section calibrates to 90 degrees; high: to 60 degrees. Taken at "
     "the section's next calibration", "static level through 1 kOhm from the bench's `targets`, high for 60 "
     "degrees. A high and B low on cal_multi at tt (6090), both low at slow_hot and on cal_multi_noinput (9090)"),
    (("code_a", "code_b"), "output", "each section's DAC code, to the macro", FROM_LOGIC),
    (("target_held_a", "target_held_b"), "output", "each section's target held for its calibration, to the macro",
     FROM_LOGIC),
    (("done_a", "done_b"), "output", "each section's search has ended, to the macro and the chip's logic",
     CHIP_LOGIC),
    (("cal_error_a", "cal_error_b"), "output", "each section's flag, as `cal_error` of one section", CHIP_LOGIC),
    (("done",), "output", "both sections done (`done_a` and `done_b`)", CHIP_LOGIC),
    (("cal_error",), "output", "either section in error (`cal_error_a` or `cal_error_b`)", CHIP_LOGIC),
]


def spice_statements(path):
    """Statements of a SPICE file with comments dropped and continuation lines joined."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    statements = []
    for line in path.read_text().splitlines():
        text = line.split("$")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not statements:
                raise DatasheetError(f"{path}: a continuation line opens the file")
            statements[-1] += " " + text[1:].strip()
        else:
            statements.append(text)
    return statements


def subcircuit_ports(path, name):
    for statement in spice_statements(path):
        words = statement.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise DatasheetError(f"{path}: no .subckt {name}")


def bench_connections(path, name):
    """Nodes of the one instance of subcircuit `name` in a testbench file."""
    found = [statement.split() for statement in spice_statements(path)
             if statement[0].lower() == "x" and [word for word in statement.split() if "=" not in word][-1] == name]
    if len(found) != 1:
        raise DatasheetError(f"{path}: {len(found)} instances of {name}, where one is expected")
    return [word for word in found[0][1:] if "=" not in word][:-1]


def module_ports(path, name):
    """(pin, direction) of each port of a SystemVerilog module with an ANSI header."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", path.read_text(), flags=re.S)
    header = re.search(rf"\bmodule\s+{name}\s*(?:#\s*\(.*?\)\s*)?\((.*?)\)\s*;", text, re.S)
    if header is None:
        raise DatasheetError(f"{path}: no module {name}")
    ports = []
    for declaration in header[1].split(","):
        match = re.fullmatch(r"\s*(input|output|inout)\s+(?:logic|wire|reg)?\s*(?:\[[^\]]+\]\s*)?(\w+)\s*",
                             declaration)
        if match is None:
            raise DatasheetError(f"{path}: port declaration {declaration.strip()!r} of {name} cannot be read")
        ports.append((match[2], match[1]))
    return ports


def pin_label(pins):
    if len(pins) > 2 and all(re.fullmatch(r"\w*\d", pin) for pin in pins):
        return f"{pins[0]} to {pins[-1]}"
    return ", ".join(pins)


def pin_table(path, ports, described, directions=None):
    """Table of the described pins, which must be the pins of `ports`, each described once."""
    listed = [pin for pins, _, _, _ in described for pin in pins]
    missing = [port for port in ports if port not in listed]
    unknown = [pin for pin in listed if pin not in ports]
    twice = sorted({pin for pin in listed if listed.count(pin) > 1})
    if missing or unknown or twice:
        raise DatasheetError(f"{path}: the pins of the datasheet do not match the file"
                             + (f"; not described: {', '.join(missing)}" if missing else "")
                             + (f"; not in the file: {', '.join(unknown)}" if unknown else "")
                             + (f"; described twice: {', '.join(twice)}" if twice else ""))
    lines = ["| Pin | Direction | Function | Value on the testbench |", "|---|---|---|---|"]
    for pins, direction, function, value in described:
        if directions is not None:
            declared = {directions[pin] for pin in pins}
            if declared != {direction}:
                raise DatasheetError(f"{path}: {pin_label(pins)} declared {', '.join(sorted(declared))}, "
                                     f"described as {direction}")
        lines.append(f"| {pin_label(pins)} | {direction} | {function} | {value} |")
    return "\n".join(lines)


def multiphase_pins(root):
    circuit, logic, bench = root / MULTIPHASE_CIRCUIT, root / MULTIPHASE_LOGIC, root / MULTIPHASE_BENCH
    ports = subcircuit_ports(circuit, MACRO)
    macro_text = pin_table(circuit, ports, MACRO_PINS)

    # the values in the table are those of the nodes that the shared stimulus drives under each port's name
    nodes = bench_connections(bench, MACRO)
    moved = [f"{port} on {node}" for port, node in zip(ports, nodes) if node != port and (port, node) != ("vss", "0")]
    if len(nodes) != len(ports) or moved:
        raise DatasheetError(f"{bench}: the testbench does not connect each port of {MACRO} to the node of its name"
                             + (f" ({', '.join(moved[:3])}{' and more' if len(moved) > 3 else ''})" if moved
                                else f" ({len(nodes)} nodes, {len(ports)} ports)"))
    declared = module_ports(logic, LOGIC)
    logic_text = pin_table(logic, [pin for pin, _ in declared], LOGIC_PINS, dict(declared))
    return (f"The analog macro `{MACRO}` ({MULTIPHASE_CIRCUIT}) has the ports below. The values are those of the "
            f"testbenches' shared stimulus ({MULTIPHASE_BENCH}).\n\n{macro_text}\n\n"
            f"The search logic `{LOGIC}` ({MULTIPHASE_LOGIC}) holds one bhira_sar for each section. Its pins are "
            f"below, with the direction that the module declares.\n\n{logic_text}")


def corner_vdd(configuration, name):
    for corner in configuration.corners:
        if corner["name"] == name and "vdd" in corner:
            return float(corner["vdd"])
    raise DatasheetError(f"bhira_phase: the configuration has no corner {name} with its supply")


def multiphase_targets(rows):
    """A's and B's targets of the cal_multi run at tt, the middles of the windows of its phase rows."""
    targets = []
    for name in ("multi_phase_a", "multi_phase_ba"):
        row = next((row for row in rows if row.name == name), None)
        if row is None or row.low is None or row.high is None:
            raise DatasheetError(f"bhira_phase: row {name} with both limits is not configured, and the multiphase "
                                 f"figures take their targets from it")
        targets.append((row.low + row.high) / 2)
    return tuple(targets)


def multiphase_figure_plans(runs):
    main = runs["bhira_phase"]
    configuration = main["configuration"]
    if "cal_multi" not in configuration.benches:
        return []
    wave = main["folder"] / "spec" / "cal_multi" / "tt" / "cal_multi_wave.txt"
    targets = multiphase_targets(main["rows"])
    vdd = corner_vdd(configuration, "tt")
    source = configuration.part_sources.get("multiphase", TRANSISTORS)
    netlist = "schematic" if source == SCHEMATIC else "apf_a and apf_b extracted"
    pair = pair_words(targets)
    run_name = f"bhira_phase sign-off run of {main['stamp']}"
    return [
        ("Calibration of the multiphase reference at tt", "multiphase_cal_tt.png",
         lambda out: plot_multiphase.calibration(wave, out, targets, vdd, f"Multiphase calibration at tt, {netlist}"),
         f"Calibration of the multiphase reference at tt with {pair} ({source}): the phase of each four-cycle "
         f"window of vout_a against vin, of vout_b against vout_a and of vout_b against vin, each target dashed, "
         f"and the codes of A and of B. Cal_multi bench of the {run_name}."),
        ("Outputs of the multiphase reference after calibration at tt", "multiphase_waves_tt.png",
         lambda out: plot_multiphase.waves(wave, out, vdd, f"After calibration at tt, {netlist}"),
         f"vin, vout_a and vout_b over three cycles from {plot_multiphase.AFTER_SETTLE * 1e6:g} us after `done`, at "
         f"tt with {pair} ({source}). Cal_multi bench of the {run_name}."),
    ]


# the model's cascade figures, multi_AB_NAME for A's target A and B's target B, in the order of
# model/cascade.py; each line is (label, names, unit, digits, joiner)
CASCADE_PAIRS = ((90, 90), (60, 60), (60, 90), (90, 60))
CASCADE_LINES = [
    ("code of A and of B, no mismatch", ("code_a", "code_b"), "", 0, ", "),
    ("phase of vout_a against vin, no mismatch", ("phase_a_deg",), "deg", 2, ""),
    ("phase of vout_b against vout_a, no mismatch", ("phase_ba_deg",), "deg", 2, ""),
    ("phase of vout_b against vin, no mismatch", ("phase_b_deg",), "deg", 2, ""),
    ("draws within their target +/- 5 degrees: vout_a, vout_b against vout_a, vout_b",
     ("yield_a_pct", "yield_ba_pct", "yield_b_pct"), "%", 1, ", "),
    ("the same within +/- 2 degrees", ("yield_a_stretch_pct", "yield_ba_stretch_pct", "yield_b_stretch_pct"),
     "%", 1, ", "),
    ("worst draw: vout_a, vout_b against vout_a, vout_b", ("worst_a_deg", "worst_ba_deg", "worst_b_deg"), "deg", 2,
     ", "),
    ("codes of A's draws", ("code_a_min", "code_a_max"), "", 0, " to "),
    ("codes of B's draws", ("code_b_min", "code_b_max"), "", 0, " to "),
    ("draws that end on code 0 or 63 in either section", ("cal_error_pct",), "%", 1, ""),
    ("held code over -40 to 125 C, draws within their target +/- 5 degrees: vout_a, vout_b against vout_a, vout_b",
     ("held_yield_a_pct", "held_yield_ba_pct", "held_yield_b_pct"), "%", 1, ", "),
    ("the same within +/- 2 degrees",
     ("held_yield_a_stretch_pct", "held_yield_ba_stretch_pct", "held_yield_b_stretch_pct"), "%", 1, ", "),
    ("held code, worst draw: vout_a, vout_b against vout_a, vout_b",
     ("held_worst_a_deg", "held_worst_ba_deg", "held_worst_b_deg"), "deg", 2, ", "),
    ("track high on both sections over -40 to 125 C, draws within their target +/- 5 degrees: vout_a, vout_b "
     "against vout_a, vout_b", ("tracked_yield_a_pct", "tracked_yield_ba_pct", "tracked_yield_b_pct"), "%", 1, ", "),
    ("the same within +/- 2 degrees",
     ("tracked_yield_a_stretch_pct", "tracked_yield_ba_stretch_pct", "tracked_yield_b_stretch_pct"), "%", 1, ", "),
    ("track high, worst draw: vout_a, vout_b against vout_a, vout_b",
     ("tracked_worst_a_deg", "tracked_worst_ba_deg", "tracked_worst_b_deg"), "deg", 2, ", "),
    ("buffer lag and gain at B's code", ("lag_deg", "buffer_gain_db"), "deg, dB", 3, ", "),
    ("C of A and of B at their codes", ("c_a_pf", "c_b_pf"), "pF", 3, ", "),
    ("load that B's input squarer and the buffer put on A's z", ("load_a_ff",), "fF", 1, ""),
]


def pair_tag(pair):
    return f"{pair[0]}{pair[1]}"


def pair_words(pair):
    return f"A and B at {degrees(pair[0])}" if pair[0] == pair[1] else f"A at {pair[0]:g} and B at {degrees(pair[1])}"


def cascade_names():
    return [f"multi_{pair_tag(pair)}_{name}" for pair in CASCADE_PAIRS for _, names, _, _, _ in CASCADE_LINES
            for name in names]


def cascade_figures(runs, allow_missing_model):
    """{corner: figures} of the model's cascade at each corner where it printed them, and the corners where it
    printed none."""
    main = runs["bhira_phase"]
    spec = main["folder"] / "spec"
    found, missing = {}, []
    for corner in (corner["name"] for corner in main["configuration"].corners):
        path = spec / "model" / corner / "command.log"
        figures = {name: value for name, value in printed(path).items() if name.startswith("multi_")}
        if not figures:
            reason = "no such file" if not path.is_file() else "no cascade figures (multi_...) in it"
            if not allow_missing_model:
                raise DatasheetError(f"{path}: {reason}; the model bench has not printed them "
                                     f"(run with --allow-missing-model to leave them out)")
            print(f"datasheet: the model's cascade figures at {corner} left out, {path}: {reason}", file=sys.stderr)
            missing.append(corner)
            continue
        absent = [name for name in cascade_names() if name not in figures]
        if absent:
            raise DatasheetError(f"{path}: the model printed no {', '.join(absent[:3])}"
                                 + (f" and {len(absent) - 3} more" if len(absent) > 3 else ""))
        found[corner] = figures
    return found, missing


def cascade_tables(found, corners):
    parts = []
    for pair in CASCADE_PAIRS:
        tag = pair_tag(pair)
        lines = ["| Figure | Unit | " + " | ".join(corners) + " | Source |",
                 "|---|---|" + "---|" * len(corners) + "---|"]
        for label, names, unit, digits, joiner in CASCADE_LINES:
            cells = []
            for corner in corners:
                if corner not in found:
                    cells.append(NOT_MEASURED)
                    continue
                cells.append(joiner.join(f"{found[corner][f'multi_{tag}_{name}']:.{digits}f}" for name in names))
            lines.append(f"| {label} | {unit} | " + " | ".join(cells) + " | model |")
        parts.append(f"{pair_words(pair)[0].upper()}{pair_words(pair)[1:]} (figures `multi_{tag}_...`):\n\n"
                     + "\n".join(lines))
    return "\n\n".join(parts)


def multiphase_section(runs, figures, relative, root, cascade, first_figure):
    main = runs["bhira_phase"]
    rows = [row for row in main["rows"] if row.part == "multiphase"]
    buffer_rows = [row for row in main["rows"] if row.part == "buffer"]
    corners = [corner["name"] for corner in main["configuration"].corners]
    found, missing = cascade
    model_note = ""
    if missing:
        places = missing[0] if len(missing) == 1 else f"{', '.join(missing[:-1])} and {missing[-1]}"
        model_note = f" The model bench of this run printed no cascade figures at {places} ({NOT_MEASURED})."
    return [
        "## Multiphase reference",
        MULTIPHASE,
        "```" + MULTIPHASE_DIAGRAM.rstrip() + "\n```",
        "### Pins of bhira_multiphase",
        multiphase_pins(root),
        "### Characteristics of the multiphase reference",
        MULTIPHASE_ROWS,
        summary(rows) if rows else "The configuration has no rows of the multiphase reference.",
        rows_table(rows),
        "### phase_buffer",
        BUFFER,
        summary(buffer_rows) if buffer_rows else "The configuration has no rows of the buffer.",
        rows_table(buffer_rows),
        "### Cascade in the model",
        CASCADE + f" The figures come from the model bench of the bhira_phase sign-off run of {main['stamp']} "
        f"(model only).{model_note}",
        cascade_tables(found, corners),
        "### Curves of the multiphase reference",
        figure_text(figures, relative, first_figure),
    ]


# text

DIAGRAM = r"""
  vin --+----------------------------+
        |                            |
        |      +---------------------+------ apf -----------------+
        |      |  C 3.9 pF, vin to z (4 units)                    |
        |      |  3 more units, joined to vin while sel is high   |
        |      |  gm1: vin against vcm, into z                    +----+---- vout (z)
        |      |  gm2: z against vcm, x- tied to z, x+ out        +----|---- iout (x+)
        |      +---^--------------------^-------------------------+    |
        |      sel |                    | I_B = iref (1 + code/18)     |
        |          |    iref ----> cal_dac (6 bits)                    |
        |          |                    ^ code0 to code5               |
        |          |                bhira_sar <--- clk, en, track,     |
        |          |                 |  |  |       target              |
        |          +-- target_held --+  |  +---> done, cal_error       |
        |          |                    ^ cmp, sq_in, sq_out           |
        |          |     strongarm, filt against ref, clk low          |
        |          |     ^ filt                 ^ ref                  |
        |      tap +---> two RC sections    divider 0.50311 or 0.66533 |
        |          |     ^ duty             (tap), two RC sections     |
        |    sense +---> phase_xor, XOR or XNOR                        |
        |                ^         ^                                   |
        +--> squarer ----+         +---- squarer <---------------------+
             (sq_in)                     (sq_out)
"""

PINS = """| Pin | Direction | Function | Value on the testbench |
|---|---|---|---|
| vdd | supply | positive supply | 1.62 to 1.98 V |
| vss | supply | ground | 0 V |
| vin | input | signal input, bottom plate of C and input of gm1 | 2.000 MHz, 150 mV amplitude on 1.0 V, through 1 kOhm |
| vcm | input | reference of both transconductors and both squarers, gates only, decoupled by 2 pF inside | 1.0 V through 1 kOhm |
| vout | output | allpass output, node z | 50 fF load |
| iout | output | x+ current, a copy of gm2 (z - vcm) | into 10 kOhm to its own 1.0 V source |
| iref | input | reference current, drawn to vss, sets I_B through the DAC | 5 uA x T / 300.15 K (PTAT), 10 MOhm parallel 1 pF |
| clk | input | calibration clock, the StrongARM evaluates while it is low | 62.5 kHz, low for the last 1 us of each period, 5 ns edges, through 1 kOhm |
| en | input | asynchronous enable, low resets the search | low across at least one clk edge after power-up, raised once iref is valid, 5 ns edges, through 1 kOhm |
| track | input | high: the code follows the phase after done; low: the code holds and the detector stops | static CMOS level through 1 kOhm; low on every testbench but cal_track |
| target | input | low: calibrate to 90 degrees; high: calibrate to 60 degrees. Taken by bhira_sar at the next calibration | static CMOS level through 1 kOhm; low on every testbench but cal60 and the 60-degree runs of psrr and tuning |
| done | output | calibration finished; the code then holds, or follows the phase with track high | CMOS, to the chip's logic |
| cal_error | output | calibration ended on code 0 or 63, or without input; with track high, also while tracking holds the code at 0 or 63 | CMOS, to the chip's logic |
| code0 to code5 | output | DAC code, from bhira_sar to cal_dac | CMOS, to the chip's logic |
| target_held | internal | target of the calibration under way or last done, from bhira_sar to `sel` of apf, `sense` of phase_xor and `tap` of phase_filter | CMOS |
| cmp | internal | StrongARM decision, to bhira_sar | CMOS |
| sq_in, sq_out | internal | squarer outputs of vin and vout, to bhira_sar for the input-activity rule | CMOS, 2.000 MHz, parked low while the detector is off |
| vsense | input | what the input squarer senses; tied to vin in one section, and to section A's output ahead of the buffer in section B of the multiphase reference | the node vin |
| run | internal | en and (not done or track), from cal_enable, runs the squarers' output stages, the XOR and the StrongARM | CMOS |"""

DESIGN = """bhira-phase is a self-calibrating first-order allpass phase shifter on SKY130. It calibrates to 90 degrees at 2.000 MHz, or to 60 degrees with its input `target` high. At 90 degrees it makes the quadrature reference for synchronous demodulation in an automotive inductive position sensor, and at 60 degrees the first half of a reference for three receive coils at 120 degrees. It runs from 1.62 to 1.98 V over a die temperature of -40 to 125 C.

One voltage differencing transconductance amplifier (VDTA) and one MIM capacitor of about 3.9 pF form the allpass V0/Vin = (sC - gm1)/(sC + gm2). The capacitor lies between `vin` and the high-impedance node `z`, which is `vout`. The gm1 stage drives `z` from `vin`, and the x- output of gm2 is tied back to `z`. The phase is 90 degrees where gm = 2 pi f C, and 60 degrees where gm = 2 pi f C tan(30 degrees). A copy of gm2 (z - vcm) is brought out at `iout` (the x+ output).

At start-up a successive-approximation search sets the bias current I_B = iref (1 + code/18) of both transconductors through a 6-bit current DAC. Two limiting comparators square `vin` and `vout`, and an XOR of the squared signals has a duty cycle of phase/180 degrees. Two RC sections average the duty cycle into `filt`, and a StrongARM comparator compares `filt` once a clock period with a divider near VDD/2 behind an identical ladder. The search clears a trial bit when the phase is above 90 degrees. After six decisions `done` rises. With `track` low the code then holds and the detector stops. With `track` high the detector keeps running and the code follows the phase one LSB at a time. The 60-degree target uses the same search with more capacitance and an inverted detector, as described below.

The multiphase reference `bhira_multiphase` cascades two such sections, each calibrated to its own target, and is described after the single section."""

REFERENCE = """`iref` must be proportional to absolute temperature, 5 uA x T / 300.15 K (3.88 uA at -40 C, 5.00 uA at 27 C, 6.63 uA at 125 C), drawn from the pin to `vss` by the chip's bias generator. The code is found once, at start-up, and then held. At a held code gm falls with mobility as the die warms, and with a fixed reference the phase drifts by about -0.1 degree per kelvin (80.3 degrees at 125 C and 97.4 degrees at -40 C after calibrating at 27 C, tuning bench of the first release). A PTAT reference raises I_B with temperature about as fast as the current that keeps gm, so at the four corners the phase at a held code stays within 90 +/- 5 degrees while the die moves anywhere in -40 to 125 C (rows `held_code_hot`, `held_code_cold`, `held_code_far` and `model_held_yield`). The DAC then only has to cover the process and capacitor spread. The pin sits on a PMOS diode from `vdd`, so the current through a finite source impedance moves with the supply. The testbench source is 10 MOhm parallel 1 pF, and `iref` must be valid before `en` rises. Every figure is taken with `iref` exactly at its nominal value. At slow_hot each 1 % of I_B moves the landing by about 2.4 codes, so an error of about 3 % on `iref` uses the 8 codes to spare there, and the multiphase reference has that exposure on each of its two pins. At 60 degrees the rows `held_code_far60` and `model_held_yield60` give the held-code phase against 60 +/- 5 degrees.

The held-code phase does not stay within 90 +/- 5 degrees everywhere in the ranges: at ff and 1.62 V, calibrated at 125 C and cooled to -40 C, the phase reads 82.7 degrees on transistors (tuning bench at that crossing, outside the sign-off run), because the PTAT reference over-compensates at ff. Where the die can cool far after start-up, tie `track` high, or recalibrate by taking `en` low and high again."""

TIMING = """The search runs on `clk`, 62.5 kHz (a 16 us period), and the StrongARM evaluates while `clk` is low, during the last 1 us of each period. While `en` is low the search is held at reset, with code 32 (the first trial) and `done` and `cal_error` low. The logic also loads that state on every `clk` edge while `en` is low, so `en` must stay low across at least one `clk` edge after power-up. `en` must rise only once `iref` is valid, because the search measures gm at the current that `iref` sets.

`en` is asynchronous and passes a two-flop synchronizer. The first decision is taken at the first rising `clk` edge after the synchronizer, and each decision keeps or clears one trial bit. `done` rises with the sixth decision. With `track` low the code then holds and the XOR and StrongARM stop. The squarers' input pairs stay biased, so the load on `vout` does not step. With the input present from `en` the time from `en` to `done` is at most 16 + 16 + 6 x 16 = 128 us (row `cal_time`).

A decision is taken only when both squarer outputs (`sq_in` and `sq_out`) have toggled in the period that ends at the edge and in the period before it, so the filter has seen the input for at least 15 us before the strobe. At any other edge after the synchronizer the search waits, and the code holds. Waited periods are counted over the whole search, and the eighth ends the search with `done` and `cal_error` high and the code held. With no input this happens at the tenth rising edge after `en`, at most 160 us after it. The worst case from `en` to `done` is 2 periods of synchronizer and 13 periods of search (seven waits and six decisions, or eight waits and five decisions), 15 periods or 240 us. An input that starts 70 us after `en` gives `done` 188 us after `en`, so the 150 us limit of `cal_time` holds only with the input present from `en`. `cal_error` also rises with `done` when the final code is 0 or 63. A fall of `en` at any time restarts the search from reset.

The input must be continuous from its start until `done`. A gap of a whole period or more is seen and waited out, but a gap that starts after the squarers' first edges in a period and ends before its strobe is not seen, and the decision of that period is then taken on a decayed `filt`.

`target` reaches the analog cells only through bhira_sar, as `target_held`. While `en` is low and until `en` has passed the first synchronizer flop, `target_held` follows the pin. From that rising `clk` edge on, it is held in a register until `en` falls. A change of `target` therefore takes effect at the next calibration, after `en` has been taken low across at least one `clk` edge and raised again, and a search or a tracking loop under way keeps its own target. `target` should be at its level before `en` rises. The search to 60 degrees has the same timing as the search to 90 degrees (row `cal_time60`)."""

TRACKING = """With `track` high the squarers, XOR and StrongARM keep running after `done`, and the logic goes on taking decisions under the same activity rule as the search. Four decisions in a row that read above the trip point step the code down by one LSB, and four that read below step it up by one. After `done` and after every step down, steps up are held off for 60 decisions, because the search ends on the highest code that reads below the trip point and the code above it read above when it was last tried. The code therefore rests where a new search would land, and tries the code above it for four periods (64 us) about once a millisecond, coming back when that code reads above. During that probe the phase lies up to one LSB above the trip point. Steps up that follow a step up are not held off, so the code follows the phase at one LSB per 64 us in either direction.

At code 0 or 63 `cal_error` stays high while the code stays there, and tracking goes on. A search that ended for lack of input is not tracked. While the input is missing no decision is taken, the code holds, and no flag rises. `track` may be tied high or changed at any time. It passes a two-flop synchronizer, so tracking stops at the second rising `clk` edge after `track` falls, while the detector stops at once. A decision in between reads the StrongARM's latch, which holds the previous decision. A code reached by a step up that no decision has yet confirmed goes back to the code below when tracking stops.

With `track` high the phase stays within about one LSB of the trip point while the die moves over -40 to 125 C (rows `model_tracked_yield`, `track_phase`, `track_return` and `track_steps`). The cal_track testbench calibrates at tt with `track` high and then raises `iref` by 6 %, which stands in for a change of die temperature, because a transient cannot change the temperature. Steps up and the probe come about 1 ms after `done` and are shown by the logic testbench and the model, not on transistors."""

TARGET = """With `target` high the search calibrates to 60 degrees at 2.000 MHz. 60 degrees at the same gm needs 1.732 times the capacitance, so `apf` holds three more cap_mim_m3_1 units beside the four fixed ones, each with its top plate on `z` and its bottom plate on a node of its own. With `sel` high a pfet_01v8_lvt switch of 20 um joins each bottom plate to `vin`. The n-well of the switch rides on `vin`, so the switch has no body effect at the `vin` trough, and R_on x C of one unit is judged at 0.85 V against a limit of 1.5 ns (row `switch_rc`). The gate of the switches is driven through a pole near 40 kHz, which keeps the ripple of `vdd` off the gates and out of `z`. With `sel` low a small keeper holds each bottom plate at the DC level of `z`, so a disabled unit loads `z` only with its plate's parasitics. The seven units give about 1.70 C, so a 60-degree landing needs about 2.4 % less gm than a 90-degree one at the same corner, and sits one to three codes lower.

The detector is turned over with the capacitance. phase_xor takes the XNOR of the squared signals (`sense` high), whose duty cycle of 1 - phase/180 is 2/3 at 60 degrees, and phase_filter compares `filt` with a second divider of ratio 0.66533 (`tap` high), which trips the detector at about 60.24 degrees, centred on the 60-degree landings. The divider is chosen by switches at its rail ends, which carry only its DC, so neither RC ladder has a switch in it. The duty cycle now falls as the phase rises, so bhira_sar reads each decision as `cmp` exclusive-or `target_held`. At 60 degrees `filt` above `ref` means that the phase is below the trip point, and the trial bit is kept. Tracking reads its decisions the same way.

`sel`, `sense` and `tap` are all driven by `target_held`, so the capacitance and the sense of the detector cannot change during a search or while tracking. The rows of the 60-degree target carry the suffix 60 (`phase60`, `gain60`, `thd60`, `cal_time60`, `held_code_far60`, `psrr60`, `model_yield60` and others), and their phase limits are 55 to 65 degrees, with 58 to 62 degrees as the stretch."""

AMPLITUDE = """At a held code the phase moves with the input amplitude, because gm falls at large signal. The table gives the range of input amplitude at tt over which the phase at the code calibrated at 150 mV stays within its target +/- 5 degrees. It is read from the model bench's amplitude tables, which hold the model and transistor transients at the same code, and the crossing of a limit is interpolated linearly between their points. Where the phase stays within the limits up to an end of a table, the range reaches at least that end."""

MULTIPHASE = """The multiphase reference `bhira_multiphase` cascades two sections, A and B. Each is a whole section as above, with its own allpass, DAC, detector and search, so each calibrates its own phase, and both calibrate at the same time from the same `clk` and `en`. A takes `vin` and drives `vout_a`. A's output is the high-impedance node `z`, and B's input capacitor would draw more current from it than A's gm1 gives, so a unity-gain buffer, `phase_buffer`, drives B's allpass input from `vout_a`. B's input squarer senses `vout_a` ahead of the buffer. The buffer's lag therefore lies inside B's loop and is calibrated out, and B's loop sets the phase of `vout_b` against `vout_a`. `vout_b` lies at the sum of both targets against `vin`, 150 degrees with A at 60 and B at 90 degrees, and 180 degrees with both at 90.

Each section has its own reference pin, `iref_a` and `iref_b`, fed by a PTAT source of its own, because two DAC diodes on one sink would each get half the current. The buffer is biased by a PMOS copy of A's DAC diode and draws no DC from `iref_a`. B must make its target plus the buffer's lag, so B's capacitor (`apf_b`) is scaled by tan(T/2) / tan((T + L)/2) for target T and lag L, and B lands within two codes of A when both have the same target. A's capacitor (`apf_a`) pays for the load that B's input squarer and the buffer add at A's `z`. Both searches sit in one logic block, `bhira_multi_sar`, which holds one bhira_sar for each section. Each section takes its own target (`target_a`, `target_b`) as a single section takes `target`. `done` rises when both sections are done, and `cal_error` is high when either section's flag is."""

MULTIPHASE_DIAGRAM = r"""
  vin --+---------------------------------+
        |                                 |
        v                                 v
   allpass A (apf_a)                 detector A: squarers on vin and vout_a,
   I_B from cal_dac A and iref_a     XOR or XNOR, filter, StrongARM --> cmp_a
        |
        +-----------------+------------------------------------------------ vout_a
        |                 |
        v                 v
   phase_buffer          detector B: squarers on vout_a and vout_b,
   (bias copied          XOR or XNOR, filter, StrongARM --> cmp_b
   from A's DAC)          ^
        |                 |
        v                 |
   allpass B (apf_b)      |
   I_B from cal_dac B     |
   and iref_b             |
        |                 |
        +-----------------+------------------------------------------------ vout_b

  bhira_multi_sar: bhira_sar for A (cmp_a to code_a) and for B (cmp_b to code_b),
  done = done_a and done_b, cal_error = cal_error_a or cal_error_b
"""

MULTIPHASE_ROWS = """The calibration rows are simulated on transistors with both searches co-simulated, A at 60 and B at 90 degrees at tt, and both at 90 degrees at slow_hot, where the codes are tightest (rows `multi90_...`). The no-input rows are judged at tt. PSRR of `vout_a` and of `vout_b` at 1 MHz and THD of both outputs at 150 mV are judged at every corner with both sections at 90 degrees, at the codes that an AC search of the held-code bench finds. The phase of `vout_b` against `vin` is judged against the sum of both targets +/- 5 degrees. The ripple that reaches `vout_b` is A's, carried through the buffer and B, plus B's own, and at slow_hot the two nearly cancel near 1 MHz: `vout_b` reads 67.9 dB there in the CI run of commit 8012534, but 51.7 dB at 0.6 MHz and 50.1 dB at 1.4 MHz in an AC sweep of the same deck, while `vout_a` reads 39.6 dB, so the PSRR of `vout_a` is the figure to design with."""

BUFFER = """`phase_buffer` is a two-stage unity-gain amplifier with Miller compensation. Its bias is a PMOS copy of A's DAC diode. Its lag at 2.000 MHz into B's allpass input is calibrated out by B's loop, but its spread over the corners costs B codes, so the lag is held within 0.5 degree of its value at tt. Its gain error is not calibrated and adds to B's gain. The buffer testbench drives it alone, from a copy of A's reference into B's allpass input at both targets."""

CASCADE = """The model runs both sections at each pair of targets over 1000 draws of each at every corner, with B driven from A's output through the buffer's gain and lag and B's detector reading `vout_a` against `vout_b`. Each output is judged against its own target, `vout_b` against `vin` against the sum of both. The held-code lines hold both codes while the die moves over -40 to 125 C, with `iref` and the buffer following it, and the tracked lines let each section rest on, and probe above, the code that its own detector reads at each temperature. Each of them is a row of the configuration (`model_multi_<AB>_...`), judged at every corner. With the codes held, `vout_b` against `vin` leaves its limits at slow_hot and fast_cold, because the drifts of the two sections add, so a multiphase reference whose die can move far after start-up runs with `track` high."""

NOT_CHARACTERISED = [
    "The x+ output `iout` has no row of the specification. Its transconductance, linearity and compliance "
    "are not measured, and the benches only terminate it into 10 kOhm; the headroom of its pair is an own row.",
    "The calibration of the multiphase reference is simulated on transistors at tt with A at 60 and B at 90 "
    "degrees and at slow_hot with both at 90 degrees, with `track` low and without mismatch samples. The other "
    "corners and pairs of targets rest on the model, and `make multiphase-corners` runs them on transistors "
    "outside the sign-off run.",
    "Noise, tracking, the late input and the supply step are not simulated on the multiphase reference, and its "
    "PSRR is given at 1 MHz with both sections at 90 degrees at the codes of an AC search only.",
    "The noise row is the input-referred noise of the allpass from `.noise`. ngspice has no periodic noise "
    "analysis and its devices are silent in transient, so the noise of the clocked detector (squarers, XOR, "
    "StrongARM) and its effect on the landing code are an estimate from `.noise` only.",
    "Phase noise and jitter of `vout` are not characterised.",
    "ESD, latch-up and pad behaviour are not characterised. The block has no pads of its own.",
    "Only `apf` and the sections' `apf_a` and `apf_b` are drawn. cal_dac, cal_enable, the squarers, phase_xor, "
    "phase_filter, the StrongARM and phase_buffer are simulated from their schematics with estimated wire loads. "
    "The search logic is placed and routed on its own by the flow, and the two are not joined in one layout.",
    "Mismatch is simulated on transistors with 8 fixed-seed samples at tt only. The spread at the other "
    "corners rests on the model's draws.",
    "With `track` high, PSRR and noise are not measured, and gain, THD and supply current are measured at tt "
    "only (cal_track). The model takes the detector's trip point, offsets and ripple at the corner's "
    "temperature when it finds the tracked code at the other temperatures.",
    "At 60 degrees the transistor benches are cal60 at the four corners, psrr and the held-code phase of "
    "tuning with `target` high, detector60 and switch. Mismatch samples, noise, PSRR with the signal present, "
    "headroom, the phase margin of the `z`-node loop (both loop benches hold `sel` low), the late input, the "
    "supply step and tracking are simulated at 90 degrees only, and the spread at 60 degrees rests on the "
    "model's draws.",
    "PSRR is given at 1 MHz only, supply current at tt only, and the input frequency and amplitude on "
    "transistors only at 2.000 MHz and 150 mV, apart from the model agreement and amplitude figures.",
]


def summary(rows):
    counts = {}
    for row in rows:
        verdict = "not measured" if row.verdict == "absent" else row.verdict
        counts[verdict] = counts.get(verdict, 0) + 1
    words = {"met": "met", "unmet": "unmet", "recorded": "recorded without a limit",
             "not measured": "not measured in this run"}
    if len(rows) == 1:
        return f"Its one row is {words[rows[0].verdict]}."
    parts = []
    for verdict, word in words.items():
        count = counts.get(verdict, 0)
        if count:
            parts.append(f"{count} {'is' if count == 1 else 'are'} {word}")
    text = f"Of its {len(rows)} rows, " + (", ".join(parts[:-1]) + " and " if len(parts) > 1 else "") + parts[-1] + "."
    unmet = [f"`{row.name}`" for row in rows if row.verdict == "unmet"]
    if unmet:
        text += f" The unmet {'row is' if len(unmet) == 1 else 'rows are'} {', '.join(unmet)}."
    return text


def corners_table(configuration):
    lines = ["| Corner | Process | Supply | Temperature | Resistors and capacitors |", "|---|---|---|---|---|"]
    for corner in configuration.corners:
        passives = corner.get("res", "typical")
        if corner.get("cap", passives) != passives:
            passives = f"res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}"
        lines.append(f"| {corner['name']} | {corner.get('process', '')} | {corner.get('vdd', '')} V "
                     f"| {corner.get('temp', '')} C | {passives} |")
    return "\n".join(lines)


def partial_rows_table(runs):
    lines = ["| Row | Judged at | Reason |", "|---|---|---|"]
    for name in CONFIGURATIONS:
        specs = runs[name]["configuration"].specs
        for row in runs[name]["rows"]:
            spec = specs.get(row.name, {})
            if "corners" in spec:
                lines.append(f"| `{row.name}` | {', '.join(spec['corners'])} | {spec.get('reason', '')} |")
    return "\n".join(lines) if len(lines) > 2 else ""


def figure_text(figures, relative, first=1):
    parts = []
    for number, figure in enumerate(figures, start=first):
        if figure.missing:
            parts.append(f"Figure {number} ({figure.title.lower()}) is missing from this run, because the model "
                         f"bench wrote no {figure.missing}.")
            continue
        parts.append(f"![{figure.title}]({relative}{figure.file})\n\nFigure {number}. {figure.caption}")
    return "\n\n".join(parts)


def render(runs, figures, relative, amplitude_lines=(), multiphase=()):
    main, layout = runs["bhira_phase"], runs["apf"]
    single = [row for row in main["rows"] if row.part == "single"]
    verdicts = []
    for name in CONFIGURATIONS:
        run = runs[name]
        verdict = f", ending SIGNOFF {run['verdict']}" if run["verdict"] else ""
        verdicts.append(f"`signoff run signoff/{name}.toml` of {run['stamp']}{verdict}")
    limits_note = ("Every row gives its limit, its value at each corner where it is judged, and its margin to the "
                   "limit, which is positive where the limit is met. Mismatch rows give the least and greatest of "
                   "their samples and the least margin. Rows without a limit are recorded. The source says whether "
                   "a figure comes from the model, from transistors or from the extracted layout.")
    sections = [
        "<!-- generated by scripts/datasheet.py from a sign-off run; do not edit by hand -->",
        "# bhira-phase datasheet",
        DESIGN,
        "## Block diagram",
        "```" + DIAGRAM.rstrip() + "\n```",
        "## Pins",
        PINS,
        "## Reference current",
        REFERENCE,
        "## Enable and clock",
        TIMING,
        "## Tracking",
        TRACKING,
        "## 60-degree target",
        TARGET,
        "## Conditions",
        "The rows are judged at the corners below, which span the supply and temperature ranges. Rows judged at "
        "fewer corners are listed at the end with their reasons. " + (
            "Every block is simulated from its schematic in this run."
            if main["configuration"].transistors == SCHEMATIC else
            "`apf` is simulated from its extracted layout (capacitance only) in every transistor bench of the "
            "whole circuit.") + drawn_sections(main["configuration"]),
        corners_table(main["configuration"]),
        "## Characteristics",
        f"The figures come from {verdicts[0]}, and from {verdicts[1]}. {limits_note}",
        "### Whole circuit",
        summary(single),
        rows_table(single),
        "### Allpass cells alone",
        summary(layout["rows"]),
        rows_table(layout["rows"]),
        "### Input amplitude",
        AMPLITUDE,
        amplitude_table(amplitude_lines),
        "## Curves",
        figure_text([figure for figure in figures if figure.part == "single"], relative),
        *multiphase,
        "## Not characterised",
        "\n".join(f"- {item}" for item in NOT_CHARACTERISED + not_measured_items(runs)),
    ]
    partial = partial_rows_table(runs)
    if partial:
        sections += ["The rows below are judged at fewer corners than the others, for the reason given.", partial]
    return "\n\n".join(sections) + "\n"


def drawn_sections(configuration):
    if "cal_multi" not in configuration.benches:
        return ""
    if configuration.part_sources.get("multiphase") == SCHEMATIC:
        return " The sections' `apf_a` and `apf_b` are simulated from their schematics in this run."
    return (" The sections' `apf_a` and `apf_b` are simulated from their extracted layouts in every transistor bench "
            "of the multiphase reference.")


def not_measured_items(runs):
    items = []
    for name in CONFIGURATIONS:
        missing = [row for row in runs[name]["rows"] if row.verdict in ("not measured", "absent")]
        if missing:
            items.append(f"Rows of {name} not measured in this run: "
                         + ", ".join(f"`{row.name}` ({row.source})" for row in missing) + ".")
    return items


# output

def write(out, text, figures, scratch):
    folder = out.parent
    for figure in figures:
        drawn = scratch / figure.file
        if drawn.is_file():
            os.replace(drawn, folder / figure.file)
        elif figure.missing:
            (folder / figure.file).unlink(missing_ok=True)
    temporary = out.with_name(f".{out.name}.tmp")
    temporary.write_text(text)
    os.replace(temporary, out)


def build(run, out, configuration_root, allow_missing_model):
    runs = read_run(run, configuration_root)
    out.parent.mkdir(parents=True, exist_ok=True)
    scratch = pathlib.Path(tempfile.mkdtemp(prefix=".datasheet-", dir=out.parent))
    try:
        figures = draw_figures(runs, scratch, allow_missing_model)
        amplitude_lines = amplitude_ranges(runs, allow_missing_model)
        layout = out.parent / "apf_layout.png"
        if not layout.is_file():
            raise DatasheetError(f"{layout}: no such file; make layout-png draws it")
        multiphase = []
        if "cal_multi" in runs["bhira_phase"]["configuration"].benches:
            first = 1 + sum(1 for figure in figures if figure.part == "single")
            multiphase = multiphase_section(runs, [figure for figure in figures if figure.part == "multiphase"], "",
                                            configuration_root, cascade_figures(runs, allow_missing_model), first)
        text = render(runs, figures, "", amplitude_lines, multiphase)
        write(out, text, figures, scratch)
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    return runs, figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, type=pathlib.Path, help="folder of the sign-off run (build/signoff)")
    parser.add_argument("--out", required=True, type=pathlib.Path, help="datasheet to write (doc/datasheet.md)")
    parser.add_argument("--root", default=pathlib.Path("."), type=pathlib.Path,
                        help="project root that holds signoff/NAME.toml")
    parser.add_argument("--allow-missing-model", action="store_true",
                        help="leave out a figure whose model file is missing, and say so")
    arguments = parser.parse_args()
    try:
        runs, figures = build(arguments.run, arguments.out, arguments.root, arguments.allow_missing_model)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        print("datasheet: nothing written", file=sys.stderr)
        return 1
    drawn = sum(1 for figure in figures if not figure.missing)
    rows = sum(len(run["rows"]) for run in runs.values())
    print(f"datasheet: wrote {arguments.out}, {rows} rows, {drawn} of {len(figures)} figures")
    return 0


if __name__ == "__main__":
    sys.exit(main())
