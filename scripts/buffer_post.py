"""Lag, gain, THD and supply current of phase_buffer from the transients of benches/buffer.sp."""

import os
import pathlib
import sys

from measure import MeasureError, mean, read_wrdata, transfer

FUNDAMENTAL = 2e6
START = 0.9e-6
CYCLES = 4
TARGETS = {"90": "buffer90_wave.txt", "60": "buffer60_wave.txt"}


def figures(wave):
    """Lag (degrees), gain (dB), THD (%) of out against in, and the buffer's supply current (uA)."""
    time = wave["time"]
    result = transfer(time, wave["v(in)"], wave["v(out)"], FUNDAMENTAL, START, CYCLES)
    current = -mean(time, wave["i(vbuffer_supply)"], START, START + CYCLES / FUNDAMENTAL)
    return -result["phase_deg"], result["gain_db"], result["thd_pct"], 1e6 * current


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    results = {}
    try:
        for target, name in TARGETS.items():
            results[target] = figures(read_wrdata(folder / name))
    except MeasureError as error:
        print(f"buffer_post: {error}", file=sys.stderr)
        return 1
    except KeyError as error:
        print(f"buffer_post: the waveform has no vector {error}", file=sys.stderr)
        return 1

    for target, (lag, gain, thd, current) in results.items():
        print(f"lag{target}_deg = {lag:.6g}")
        print(f"gain{target}_db = {gain:.6g}")
        print(f"thd{target}_pct = {thd:.6g}")
        print(f"idd{target}_ua = {current:.6g}")
    print(f"thd_pct = {max(result[2] for result in results.values()):.6g}")
    print(f"idd_ua = {results['90'][3]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
