"""Plot a calibration run: the code and the phase of each 2 MHz cycle against time."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure import MeasureError, read_wrdata, transfer  # noqa: E402

FREQUENCY = 2e6
CODE_BITS = 6


def phase_track(wave, step_cycles=4):
    time = wave["time"]
    period = 1 / FREQUENCY
    starts, phases = [], []
    start = time[0]
    while start + step_cycles * period <= time[-1]:
        result = transfer(time, wave["v(vin)"], wave["v(vout)"], FREQUENCY, start, step_cycles, count=3)
        starts.append((start + step_cycles * period / 2) * 1e6)
        phases.append(result["phase_deg"])
        start += step_cycles * period
    return starts, phases


def code_track(wave, vdd):
    code = sum((wave[f"v(code{bit})"] > vdd / 2).astype(int) << bit for bit in range(CODE_BITS))
    return wave["time"] * 1e6, code


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wave", help="cal_wave.txt written by benches/cal.sp, or cal60_wave.txt by benches/cal60.sp")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--title", default="Calibration at tt, schematic")
    parser.add_argument("--target", type=float, default=90.0, help="target phase in degrees, drawn as a dashed line")
    arguments = parser.parse_args()

    try:
        wave = read_wrdata(arguments.wave)
        starts, phases = phase_track(wave)
    except (MeasureError, KeyError) as error:
        print(f"plot_cal: {error}", file=sys.stderr)
        return 1
    time, code = code_track(wave, arguments.vdd)

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    upper.plot(starts, phases, color="tab:blue")
    upper.axhline(arguments.target, color="grey", linewidth=0.8, linestyle="--")
    upper.set_ylabel("phase (deg)")
    upper.set_title(arguments.title)
    lower.step(time, code, where="post", color="tab:red")
    lower.set_ylabel("code")
    lower.set_xlabel("time (us)")
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(pathlib.Path(arguments.output))
    return 0


if __name__ == "__main__":
    sys.exit(main())
