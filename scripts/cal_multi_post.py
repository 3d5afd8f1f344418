"""Figures of a calibration run of the multiphase reference, read from the waveform file that its bench writes."""

import argparse
import os
import pathlib
import sys

from cal_post import (AFTER_CYCLES, AFTER_SETTLE, CODE_BITS, FREQUENCY, RIPPLE_BANDWIDTH, SEARCH_START,
                      wrong_decisions)
from measure import band_limited_peak_to_peak, crossing, mean, read_wrdata, report, transfer

SECTIONS = ("a", "b")


def section_view(wave, section):
    """The vectors of one section under the names that cal_post's strobe check reads."""
    view = {"time": wave["time"], "v(en)": wave["v(en)"], "v(clk)": wave["v(clk)"],
            "v(cmp)": wave[f"v(cmp_{section})"],
            "v(xdut.filt)": wave[f"v(xdut.xsection_{section}.filt)"],
            "v(xdut.ref)": wave[f"v(xdut.xsection_{section}.ref)"]}
    return view


def section_code(wave, section, half):
    code = 0
    for bit in range(CODE_BITS):
        if wave[f"v(code_{section}{bit})"][-1] > half:
            code |= 1 << bit
    return code


def figures(wave, vdd, with_input=True):
    time = wave["time"]
    half = vdd / 2
    result = {}

    enable = crossing(time, wave["v(en)"], half)
    done = crossing(time, wave["v(done)"], half, after=enable)
    result["cal_time_us"] = (done - enable) * 1e6
    result["cal_error"] = int(wave["v(cal_error)"][-1] > half)
    for section in SECTIONS:
        result[f"code_{section}"] = section_code(wave, section, half)
        result[f"cal_error_{section}"] = int(wave[f"v(cal_error_{section})"][-1] > half)
        result[f"done_{section}_us"] = (crossing(time, wave[f"v(done_{section})"], half, after=enable) - enable) * 1e6
    result["code_difference"] = result["code_b"] - result["code_a"]
    result["idd_ua"] = -mean(time, wave["i(vdd)"], enable + SEARCH_START, done) * 1e6
    if not with_input:
        return result

    for section in SECTIONS:
        checked, wrong = wrong_decisions(section_view(wave, section), vdd, done)
        result[f"strobes_checked_{section}"] = checked
        result[f"wrong_decisions_{section}"] = wrong

    # a against vin, b against a, and b against vin, over the same cycles after done
    start = done + AFTER_SETTLE
    pairs = {"a": ("v(vin)", "v(vout_a)"), "ba": ("v(vout_a)", "v(vout_b)"), "b": ("v(vin)", "v(vout_b)")}
    for name, (reference, output) in pairs.items():
        after = transfer(time, wave[reference], wave[output], FREQUENCY, start, AFTER_CYCLES)
        # read in [0, 360), so that both sections at 90 degrees give 180 and not its wrap at -180
        result[f"phase_{name}_deg"] = after["phase_deg"] % 360
        result[f"gain_{name}_db"] = after["gain_db"]
        result[f"thd_{name}_pct"] = after["thd_pct"]
    result["vcm_ripple_mv"] = band_limited_peak_to_peak(
        time, wave["v(vcm)"], FREQUENCY, start, AFTER_CYCLES, RIPPLE_BANDWIDTH) * 1e3
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-input", action="store_true", help="the run had no signal at vin")
    parser.add_argument("--wave", required=True, help="waveform file, in the run folder")
    arguments = parser.parse_args()

    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("cal_multi_post: SIGNOFF_VDD is not set to a number", file=sys.stderr)
        return 2
    return report("cal_multi_post",
                  lambda: figures(read_wrdata(folder / arguments.wave), vdd, with_input=not arguments.no_input))


if __name__ == "__main__":
    sys.exit(main())
