"""Plot a calibration run of the multiphase reference: its three phases and two codes against time,
or vin, vout_a and vout_b over a few cycles after calibration."""

import argparse
import functools
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from cal_post import AFTER_SETTLE, CODE_BITS, FREQUENCY  # noqa: E402
from measure import MeasureError, crossing, read_wrdata, transfer  # noqa: E402
from plot_datasheet import DPI, FIGURE_SIZE as WAVE_SIZE, PlotError, save  # noqa: E402

FIGURE_SIZE = (6.4, 4.2)
WINDOW_CYCLES = 4
AFTER_CYCLES = 3
SECTIONS = ("a", "b")

# (label, reference, output, colour) of each phase
PHASES = (
    ("vout_a against vin", "v(vin)", "v(vout_a)", "tab:blue"),
    ("vout_b against vout_a", "v(vout_a)", "v(vout_b)", "tab:orange"),
    ("vout_b against vin", "v(vin)", "v(vout_b)", "tab:green"),
)
TRACES = (("vin", "v(vin)", "black"), ("vout_a", "v(vout_a)", "tab:blue"), ("vout_b", "v(vout_b)", "tab:green"))
CODE_COLOURS = {"a": "tab:blue", "b": "tab:orange"}


def load(path):
    """The waveform of a cal_multi run; both figures read the same file, so it is read once."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    status = path.stat()
    return read_wave(path, status.st_mtime_ns, status.st_size)


@functools.lru_cache(maxsize=2)
def read_wave(path, modified, size):
    try:
        wave = read_wrdata(path)
    except MeasureError as error:
        raise PlotError(str(error)) from None
    needed = ([name for _, name, _ in TRACES] + ["v(en)", "v(done)"]
              + [f"v(code_{section}{bit})" for section in SECTIONS for bit in range(CODE_BITS)])
    missing = [name for name in needed if name not in wave]
    if missing:
        raise PlotError(f"{path}: the waveform has no vector {', '.join(missing)}")
    return wave


def phase_tracks(wave, step_cycles=WINDOW_CYCLES):
    """Centre of each window in us, and each phase of PHASES over the window, read in [0, 360)."""
    time = wave["time"]
    span = step_cycles / FREQUENCY
    centres = []
    phases = {label: [] for label, _, _, _ in PHASES}
    start = time[0]
    try:
        while start + span <= time[-1]:
            for label, reference, output, _ in PHASES:
                result = transfer(time, wave[reference], wave[output], FREQUENCY, start, step_cycles, count=3)
                phases[label].append(result["phase_deg"] % 360)
            centres.append((start + span / 2) * 1e6)
            start += span
    except MeasureError as error:
        raise PlotError(f"the window at {start * 1e6:.1f} us cannot be read: {error}") from None
    if not centres:
        raise PlotError("the waveform is shorter than one window")
    return centres, phases


def code_track(wave, section, vdd):
    return sum((wave[f"v(code_{section}{bit})"] > vdd / 2).astype(int) << bit for bit in range(CODE_BITS))


def done_time(wave, vdd):
    try:
        enable = crossing(wave["time"], wave["v(en)"], vdd / 2)
        return crossing(wave["time"], wave["v(done)"], vdd / 2, after=enable)
    except MeasureError as error:
        raise PlotError(f"done cannot be found after en: {error}") from None


def calibration(path, output, targets, vdd, title):
    """Three phases in a sliding window, with their targets dashed, and both codes below."""
    wave = load(path)
    centres, phases = phase_tracks(wave)
    target_a, target_b = targets
    lines = {"vout_a against vin": target_a, "vout_b against vout_a": target_b,
             "vout_b against vin": target_a + target_b}

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=FIGURE_SIZE, dpi=DPI)
    for label, _, _, colour in PHASES:
        upper.plot(centres, phases[label], color=colour, label=label)
        upper.axhline(lines[label], color=colour, linewidth=0.8, linestyle="--")
    # room below the lowest target for the legend
    upper.set_ylim(min(lines.values()) - 45, max(lines.values()) + 20)
    upper.set_ylabel("phase (deg)")
    upper.set_title(title, fontsize=10)
    upper.legend(fontsize=7, loc="lower center", ncol=3)
    time = wave["time"] * 1e6
    # A is drawn wider, so that it shows where both codes are the same
    for section, width in zip(SECTIONS, (2.4, 1.2)):
        lower.step(time, code_track(wave, section, vdd), where="post", color=CODE_COLOURS[section], linewidth=width,
                   label=f"code of {section.upper()}")
    lower.set_ylabel("code")
    lower.set_xlabel("time (us)")
    lower.legend(fontsize=7, loc="lower right")
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.3)
    save(figure, output)


def waves(path, output, vdd, title, cycles=AFTER_CYCLES):
    """vin, vout_a and vout_b over `cycles` cycles from the settling time after done."""
    wave = load(path)
    start = done_time(wave, vdd) + AFTER_SETTLE
    stop = start + cycles / FREQUENCY
    time = wave["time"]
    if stop > time[-1]:
        raise PlotError(f"the run ends at {time[-1] * 1e6:.2f} us, before {cycles} cycles after done and "
                        f"{AFTER_SETTLE * 1e6:g} us of settling ({stop * 1e6:.2f} us)")
    inside = (time >= start) & (time <= stop)

    figure, axis = plt.subplots(figsize=WAVE_SIZE, dpi=DPI)
    for label, name, colour in TRACES:
        axis.plot((time[inside] - start) * 1e9, wave[name][inside], color=colour, label=label)
    low = min(wave[name][inside].min() for _, name, _ in TRACES)
    high = max(wave[name][inside].max() for _, name, _ in TRACES)
    # room above the crests for the legend
    axis.set_ylim(low - 0.1 * (high - low), high + 0.35 * (high - low))
    axis.set_xlim(0, (stop - start) * 1e9)
    axis.set_xlabel(f"time from {start * 1e6:.1f} us (ns)")
    axis.set_ylabel("voltage (V)")
    axis.set_title(title, fontsize=10)
    axis.legend(fontsize=7, loc="upper center", ncol=3)
    axis.grid(True, linewidth=0.3)
    save(figure, output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figure", choices=("calibration", "waves"))
    parser.add_argument("wave", help="cal_multi_wave.txt written by benches/cal_multi.sp")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--targets", default="6090", help="A's target and B's in degrees, as the bench's targets")
    parser.add_argument("--title", default="Multiphase reference at tt")
    arguments = parser.parse_args()

    try:
        if arguments.figure == "calibration":
            if len(arguments.targets) != 4 or not arguments.targets.isdigit():
                raise PlotError(f"targets {arguments.targets!r} is not two targets of two digits")
            targets = (float(arguments.targets[:2]), float(arguments.targets[2:]))
            calibration(arguments.wave, arguments.output, targets, arguments.vdd, arguments.title)
        else:
            waves(arguments.wave, arguments.output, arguments.vdd, arguments.title)
    except PlotError as error:
        print(f"plot_multiphase: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
