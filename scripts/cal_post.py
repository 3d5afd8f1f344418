"""Figures of a calibration run, read from the waveform file that a cal bench writes."""

import argparse
import os
import pathlib
import sys

import numpy as np

from measure import MeasureError, band_limited_peak_to_peak, crossing, mean, read_wrdata, report, transfer

FREQUENCY = 2e6
BEFORE_START = 4e-6     # after en; the first decision comes 32 us after en at the earliest
BEFORE_CYCLES = 16
AFTER_SETTLE = 3e-6     # after done
AFTER_CYCLES = 12
SEARCH_START = 32e-6    # after en, once the synchronizer has passed it
CODE_BITS = 6
RIPPLE_BANDWIDTH = 20e6  # ten harmonics of the input; the squarers see nothing faster
STROBE_SETTLE = 0.5e-6  # after the clk fall, for the latch and the bridge to the logic
DECISION_MARGIN = 10e-3  # filt - ref beyond any strongarm offset of the mismatch samples
TRACK_CYCLES = 12      # windows of a tracking run, each at one code


def figures(wave, vdd, with_input=True, input_start=0.0, target_deg=90.0):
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
        result["strobes_checked"], result["wrong_decisions"] = wrong_decisions(wave, vdd, done)

    if with_input:
        before_start = enable + input_start + BEFORE_START
        before = transfer(time, wave["v(vin)"], wave["v(vout)"], FREQUENCY, before_start, BEFORE_CYCLES)
        after = transfer(time, wave["v(vin)"], wave["v(vout)"], FREQUENCY, done + AFTER_SETTLE, AFTER_CYCLES)
        result["phase_before_deg"] = before["phase_deg"]
        result["phase_deg"] = after["phase_deg"]
        result["phase_error_deg"] = after["phase_deg"] - target_deg
        result["gain_db"] = after["gain_db"]
        result["thd_pct"] = after["thd_pct"]
        result["vcm_ripple_mv"] = band_limited_peak_to_peak(
            time, wave["v(vcm)"], FREQUENCY, done + AFTER_SETTLE, AFTER_CYCLES, RIPPLE_BANDWIDTH) * 1e3
    return result


def wrong_decisions(wave, vdd, stop=None):
    """Strobes whose latched decision contradicts filt - ref by more than DECISION_MARGIN.

    The strongarm sets cmp high when filt is above ref. A decision against a difference of
    tens of mV can only come from a time step too coarse for the latch's regeneration, so
    every strobe from en to `stop` (done, or the end of a tracking run) is checked.
    """
    time = wave["time"]
    half = vdd / 2
    enable = crossing(time, wave["v(en)"], half)
    stop = time[-1] - STROBE_SETTLE if stop is None else stop
    checked = wrong = 0
    strobe = enable
    while True:
        try:
            strobe = crossing(time, wave["v(clk)"], half, rising=False, after=strobe)
        except MeasureError:
            break
        if strobe > stop:
            break
        difference = np.interp(strobe, time, wave["v(xdut.filt)"] - wave["v(xdut.ref)"])
        latched = np.interp(strobe + STROBE_SETTLE, time, wave["v(cmp)"]) > half
        if abs(difference) > DECISION_MARGIN:
            checked += 1
            wrong += int(latched != (difference > 0))
        strobe += STROBE_SETTLE
    if checked == 0:
        raise MeasureError("no strobe between en and done had a clear difference between filt and ref")
    return checked, wrong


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
        "vcm_ripple_mv": band_limited_peak_to_peak(
            time, wave["v(vcm)"], FREQUENCY, final_start, TRACK_CYCLES, RIPPLE_BANDWIDTH) * 1e3,
        "idd_ua": -mean(time, wave["i(vdd)"], final_start, time[-1]) * 1e6,
    }
    result["strobes_checked"], result["wrong_decisions"] = wrong_decisions(wave, vdd)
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
    parser.add_argument("--target", type=float, default=90.0, choices=(60.0, 90.0), metavar="DEG",
                        help="the phase that the run calibrates to, 90 or 60 degrees")
    arguments = parser.parse_args()

    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("cal_post: SIGNOFF_VDD is not set to a number", file=sys.stderr)
        return 2

    def compute():
        wave = read_wrdata(folder / arguments.wave)
        if arguments.track_step is not None:
            return tracking_figures(wave, vdd, arguments.track_step * 1e-6)
        return figures(wave, vdd, with_input=not arguments.no_input, input_start=arguments.input_start * 1e-6,
                       target_deg=arguments.target)

    return report("cal_post", compute)

if __name__ == "__main__":
    sys.exit(main())
