"""Figures of a calibration run, read from the waveform file that a cal bench writes."""

import argparse
import os
import pathlib
import sys

import numpy as np

from measure import MeasureError, crossing, mean, peak_to_peak, read_wrdata, transfer

FREQUENCY = 2e6
TARGET_PHASE = 90.0
BEFORE_START = 4e-6     # after en; the first decision comes 32 us after en at the earliest
BEFORE_CYCLES = 16
AFTER_SETTLE = 3e-6     # after done
AFTER_CYCLES = 12
SEARCH_START = 32e-6    # after en, once the synchronizer has passed it
CODE_BITS = 6
TRACK_CYCLES = 12      # windows of a tracking run, each at one code


def figures(wave, vdd, with_input=True, input_start=0.0):
    time = wave["time"]
    half = vdd / 2
    result = {}

    enable = crossing(time, wave["v(en)"], half)
    done = crossing(time, wave["v(done)"], half, after=enable)
    result["cal_time_us"] = (done - enable) * 1e6

    code = 0
    for bit in range(CODE_BITS):
        if wave[f"v(code{bit})"][-1] > half:
            code |= 1 << bit
    result["code"] = code
    result["cal_error"] = int(wave["v(cal_error)"][-1] > half)
    result["idd_ua"] = -mean(time, wave["i(vdd)"], enable + SEARCH_START, done) * 1e6

    if with_input:
        before_start = enable + input_start + BEFORE_START
        before = transfer(time, wave["v(vin)"], wave["v(vout)"], FREQUENCY, before_start, BEFORE_CYCLES)
        after = transfer(time, wave["v(vin)"], wave["v(vout)"], FREQUENCY, done + AFTER_SETTLE, AFTER_CYCLES)
        result["phase_before_deg"] = before["phase_deg"]
        result["phase_deg"] = after["phase_deg"]
        result["phase_error_deg"] = after["phase_deg"] - TARGET_PHASE
        result["gain_db"] = after["gain_db"]
        result["thd_pct"] = after["thd_pct"]
        stop = done + AFTER_SETTLE + AFTER_CYCLES / FREQUENCY
        result["vcm_ripple_mv"] = peak_to_peak(time, wave["v(vcm)"], done + AFTER_SETTLE, stop) * 1e3
    return result


def code_trace(wave, half):
    code = np.zeros(len(wave["time"]), dtype=int)
    for bit in range(CODE_BITS):
        code |= (wave[f"v(code{bit})"] > half).astype(int) << bit
    return code


def phase_between(wave, start, changes):
    """Phase over TRACK_CYCLES periods from start, which must hold one code throughout."""
    stop = start + TRACK_CYCLES / FREQUENCY
    if any(start - AFTER_SETTLE < moment < stop for moment in changes):
        raise MeasureError(f"the code changes within the window from {start * 1e6:.1f} us")
    return transfer(wave["time"], wave["v(vin)"], wave["v(vout)"], FREQUENCY, start, TRACK_CYCLES)


def tracking_figures(wave, vdd, step_at):
    time = wave["time"]
    half = vdd / 2
    enable = crossing(time, wave["v(en)"], half)
    done = crossing(time, wave["v(done)"], half, after=enable)
    if done + AFTER_SETTLE + TRACK_CYCLES / FREQUENCY > step_at:
        raise MeasureError(f"done at {done * 1e6:.1f} us leaves no window before the step at {step_at * 1e6:.1f} us")

    code = code_trace(wave, half)
    after_done = time > done + 10e-9
    index = np.flatnonzero(after_done)
    moves = index[1:][np.diff(code[index]) != 0]
    changes = [float(time[i]) for i in moves]
    if np.any(np.abs(np.diff(code[index])) > 1):
        raise MeasureError("the code moved by more than one lsb at once after done")

    held = phase_between(wave, done + AFTER_SETTLE, changes)
    stepped_start = step_at + 30e-6
    stepped = phase_between(wave, stepped_start, changes)
    final_start = time[-1] - TRACK_CYCLES / FREQUENCY - 0.1e-6
    final = phase_between(wave, final_start, changes)

    result = {
        "code_at_done": int(code[index[0]]),
        "code": int(code[-1]),
        "code_steps": len(changes),
        "cal_error": int(wave["v(cal_error)"][-1] > half),
        "phase_held_deg": held["phase_deg"],
        "phase_stepped_deg": stepped["phase_deg"],
        "phase_deg": final["phase_deg"],
        "return_deg": abs(final["phase_deg"] - held["phase_deg"]),
        "gain_db": final["gain_db"],
        "thd_pct": final["thd_pct"],
        "vcm_ripple_mv": peak_to_peak(time, wave["v(vcm)"], final_start, time[-1]) * 1e3,
        "idd_ua": -mean(time, wave["i(vdd)"], final_start, time[-1]) * 1e6,
    }
    if changes:
        result["last_step_us"] = (changes[-1] - done) * 1e6
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-input", action="store_true", help="the run had no signal at vin")
    parser.add_argument("--wave", default="cal_wave.txt", help="waveform file, in the run folder")
    parser.add_argument("--input-start", type=float, default=0.0, metavar="US",
                        help="time from en to the start of the signal at vin, in us")
    parser.add_argument("--track-step", type=float, metavar="US",
                        help="a tracking run whose iref steps at this time, in us")
    arguments = parser.parse_args()

    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("cal_post: SIGNOFF_VDD is not set to a number", file=sys.stderr)
        return 2
    try:
        wave = read_wrdata(folder / arguments.wave)
        if arguments.track_step is not None:
            result = tracking_figures(wave, vdd, arguments.track_step * 1e-6)
        else:
            result = figures(wave, vdd, with_input=not arguments.no_input, input_start=arguments.input_start * 1e-6)
    except MeasureError as error:
        print(f"cal_post: {error}", file=sys.stderr)
        return 1
    except KeyError as error:
        print(f"cal_post: the waveform has no vector {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
