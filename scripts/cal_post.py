"""Figures of a calibration run, read from the waveform file that benches/cal.sp writes."""

import argparse
import os
import pathlib
import sys

from measure import MeasureError, crossing, mean, peak_to_peak, read_wrdata, transfer

FREQUENCY = 2e6
TARGET_PHASE = 90.0
BEFORE_START = 4e-6     # after en; the first decision comes 32 us after en at the earliest
BEFORE_CYCLES = 16
AFTER_SETTLE = 3e-6     # after done
AFTER_CYCLES = 12
SEARCH_START = 32e-6    # after en, once the synchronizer has passed it
CODE_BITS = 6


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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-input", action="store_true", help="the run had no signal at vin")
    parser.add_argument("--wave", default="cal_wave.txt", help="waveform file, in the run folder")
    parser.add_argument("--input-start", type=float, default=0.0, metavar="US",
                        help="time from en to the start of the signal at vin, in us")
    arguments = parser.parse_args()

    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("cal_post: SIGNOFF_VDD is not set to a number", file=sys.stderr)
        return 2
    try:
        wave = read_wrdata(folder / arguments.wave)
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
