"""Distortion of both outputs of the multiphase reference at held codes, read from the waveform file of its bench."""

import os
import pathlib
import sys

from measure import read_wrdata, report, transfer

FREQUENCY = 2e6
START = 2e-6    # after the operating point, where the allpass and the buffer have settled
CYCLES = 8


def figures(wave):
    time = wave["time"]
    result = {}
    for name, (reference, output) in {"a": ("v(vin)", "v(vout_a)"), "b": ("v(vin)", "v(vout_b)")}.items():
        after = transfer(time, wave[reference], wave[output], FREQUENCY, START, CYCLES)
        result[f"thd_{name}_pct"] = after["thd_pct"]
        result[f"gain_{name}_db"] = after["gain_db"]
    return result


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    return report("held_multi_post", lambda: figures(read_wrdata(folder / "held_multi_wave.txt")))


if __name__ == "__main__":
    sys.exit(main())
