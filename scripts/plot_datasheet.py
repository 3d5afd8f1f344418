"""Figures of the datasheet, drawn from the model bench's tables and the sign-off values."""

import csv
import math
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402

FIGURE_SIZE = (5.0, 3.5)
DPI = 100
SIZE_LIMIT = 100_000
CORNER_COLOURS = {"tt": "tab:blue", "slow_hot": "tab:red", "slow_cold": "tab:purple", "fast_cold": "tab:green"}
TOLERANCE = 5.0


class PlotError(Exception):
    pass


class MissingModelFile(PlotError):
    def __init__(self, path):
        super().__init__(f"{path}: no such file")
        self.path = pathlib.Path(path)


def read_columns(path, columns, optional=()):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MissingModelFile(path)
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in columns if name not in (reader.fieldnames or [])]
        if missing:
            raise PlotError(f"{path}: missing column {', '.join(missing)}")
        table = {name: [] for name in columns}
        for line, record in enumerate(reader, start=2):
            for name in columns:
                text = (record[name] or "").strip()
                if not text and name in optional:
                    table[name].append(math.nan)
                    continue
                try:
                    value = float(text)
                except ValueError:
                    raise PlotError(f"{path}, line {line}: {name} is not a number ({text!r})") from None
                if not math.isfinite(value):
                    raise PlotError(f"{path}, line {line}: {name} is not finite")
                table[name].append(value)
    if not table[columns[0]]:
        raise PlotError(f"{path}: no data lines")
    return table


def colour(corner):
    return CORNER_COLOURS.get(corner, "black")


def new_figure():
    return plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)


def save(figure, output):
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)
    size = pathlib.Path(output).stat().st_size
    if size >= SIZE_LIMIT:
        raise PlotError(f"{output}: {size} bytes, over the {SIZE_LIMIT} byte limit of a datasheet figure")


def finish(figure, axis, output):
    axis.grid(True, linewidth=0.3)
    save(figure, output)


def phase_limits(target):
    return target - TOLERANCE, target + TOLERANCE


def target_words(target):
    return f"{target:g} degrees"


def mark_limits(axis, target):
    for limit in phase_limits(target):
        axis.axhline(limit, color="grey", linewidth=0.8, linestyle=":")
    axis.axhline(target, color="grey", linewidth=0.8, linestyle="--")


def tracking(path, output, target=90.0):
    table = read_columns(path, ("frequency_mhz", "model_deg", "transistor_deg"), optional=("transistor_deg",))
    figure, axis = new_figure()
    axis.plot(table["frequency_mhz"], table["model_deg"], color="tab:blue", label="model")
    axis.plot(table["frequency_mhz"], table["transistor_deg"], "o", color="tab:red", markersize=4,
              label="transistors")
    axis.set_xscale("log")
    axis.xaxis.set_major_locator(matplotlib.ticker.FixedLocator([0.5, 1, 2, 4, 8]))
    axis.xaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axis.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.axvline(2.0, color="grey", linewidth=0.8, linestyle="--")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("phase (deg)")
    axis.set_title(f"Phase at the code calibrated to {target_words(target)}, tt", fontsize=10)
    axis.legend(fontsize=8)
    finish(figure, axis, output)


def model_with_points(paths, points, column, limits, label, title, output, target):
    """Model lines of each corner against `column`, with the transistor points as dots."""
    tables = {corner: read_columns(path, (column, "phase_deg")) for corner, path in paths.items()}
    figure, axis = new_figure()
    for corner, table in tables.items():
        axis.plot(table[column], table["phase_deg"], color=colour(corner), linewidth=1.2, label=corner)
        axis.plot([x for x, _ in points.get(corner, [])], [phase for _, phase in points.get(corner, [])],
                  "o", color=colour(corner), markersize=4)
    mark_limits(axis, target)
    axis.set_xlim(*limits)
    axis.set_xlabel(label)
    axis.set_ylabel("phase (deg)")
    axis.set_title(title + ", lines model, dots transistors", fontsize=10)
    axis.legend(fontsize=8)
    finish(figure, axis, output)


def phase_against_code(paths, points, output, target=90.0):
    model_with_points(paths, points, "code", (0, 63), "code", f"Phase against code, {target:g} deg", output,
                      target)


def held_code(paths, points, output, target=90.0):
    model_with_points(paths, points, "temp_c", (-40, 125), "die temperature (C)",
                      f"Held code, {target:g} deg", output, target)


def tracked(paths, output, target=90.0):
    """Band of each corner from the lowest resting phase to the highest probe phase of its draws."""
    columns = ("temp_c", "median_code", "settled_min_deg", "probe_max_deg")
    tables = {corner: read_columns(path, columns) for corner, path in paths.items()}
    figure, axis = new_figure()
    for corner, table in tables.items():
        axis.fill_between(table["temp_c"], table["settled_min_deg"], table["probe_max_deg"], color=colour(corner),
                          alpha=0.25, linewidth=0)
        axis.plot(table["temp_c"], table["settled_min_deg"], color=colour(corner), linewidth=1.0, label=corner)
        axis.plot(table["temp_c"], table["probe_max_deg"], color=colour(corner), linewidth=1.0, linestyle="--")
    mark_limits(axis, target)
    axis.set_xlim(-40, 125)
    axis.set_xlabel("die temperature (C)")
    axis.set_ylabel("phase (deg)")
    axis.set_title(f"Phase with track high, {target_words(target)}, model", fontsize=10)
    axis.legend(fontsize=8)
    finish(figure, axis, output)


def amplitude(path, output, target=90.0):
    table = read_columns(path, ("amplitude_mv", "model_deg", "transistor_deg"), optional=("transistor_deg",))
    figure, axis = new_figure()
    axis.plot(table["amplitude_mv"], table["model_deg"], color="tab:blue", label="model")
    axis.plot(table["amplitude_mv"], table["transistor_deg"], "o", color="tab:red", markersize=4,
              label="transistors")
    axis.axvline(150.0, color="grey", linewidth=0.8, linestyle="--")
    for limit in phase_limits(target):
        axis.axhline(limit, color="grey", linewidth=0.8, linestyle=":")
    axis.set_xlabel("input amplitude (mV)")
    axis.set_ylabel("phase (deg)")
    axis.set_title(f"Held code calibrated to {target_words(target)}, tt", fontsize=10)
    axis.legend(fontsize=8)
    finish(figure, axis, output)


def draws(paths, output, target=90.0):
    columns = ("draw", "code", "phase_deg", "held_min_deg", "held_max_deg")
    tables = {corner: read_columns(path, columns) for corner, path in paths.items()}
    phases = [phase for table in tables.values() for phase in table["phase_deg"]]
    limits = phase_limits(target)
    low = min(min(phases), limits[0]) - 0.5
    high = max(max(phases), limits[1]) + 0.5
    bins = [low + (high - low) * index / 80 for index in range(81)]
    figure, axis = new_figure()
    for corner, table in tables.items():
        axis.hist(table["phase_deg"], bins=bins, histtype="step", color=colour(corner),
                  label=f"{corner} ({len(table['phase_deg'])})")
    for limit in limits:
        axis.axvline(limit, color="grey", linewidth=0.8, linestyle=":")
    axis.set_xlabel("phase after calibration (deg)")
    axis.set_ylabel("draws")
    axis.set_title(f"Calibrated to {target_words(target)}, mismatch draws, model", fontsize=10)
    axis.legend(fontsize=8)
    finish(figure, axis, output)
