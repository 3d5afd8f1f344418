"""Lag, gain, THD and supply current of phase_buffer from the transients of benches/buffer.sp."""

import cmath
import math
import os
import pathlib
import sys

from measure import harmonics, mean, read_wrdata, report, transfer

FUNDAMENTAL = 2e6
START = 0.9e-6
CYCLES = 4
TARGETS = {"90": "buffer90_wave.txt", "60": "buffer60_wave.txt"}


def own_distortion_pct(inputs, outputs):
    """THD that the buffer adds, in % of its output's fundamental.

    The input is section a's z, which carries a's own harmonics. Each harmonic k of the input is
    passed with the fundamental's gain G and delay, G exp(jk arg(G)), and what the output holds
    beyond that is the buffer's:  sqrt(sum |out_k - G^(1) exp(jk phi) in_k|^2) / |out_1|.
    """
    ratio = outputs[0] / inputs[0]
    gain, phase = abs(ratio), cmath.phase(ratio)
    added = [output - gain * cmath.exp(1j * order * phase) * source
             for order, (source, output) in enumerate(zip(inputs[1:], outputs[1:]), start=2)]
    return 100 * math.sqrt(sum(abs(tone) ** 2 for tone in added)) / abs(outputs[0])


def figures(wave):
    """Lag (degrees), gain (dB), THD that the buffer adds (%), and the buffer's supply current (uA)."""
    time = wave["time"]
    result = transfer(time, wave["v(in)"], wave["v(out)"], FUNDAMENTAL, START, CYCLES)
    inputs = harmonics(time, wave["v(in)"], FUNDAMENTAL, START, CYCLES)
    outputs = harmonics(time, wave["v(out)"], FUNDAMENTAL, START, CYCLES)
    current = -mean(time, wave["i(vbuffer_supply)"], START, START + CYCLES / FUNDAMENTAL)
    return -result["phase_deg"], result["gain_db"], own_distortion_pct(inputs, outputs), 1e6 * current


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))

    def compute():
        results = {target: figures(read_wrdata(folder / name)) for target, name in TARGETS.items()}
        printed = {}
        for target, (lag, gain, thd, current) in results.items():
            printed.update({f"lag{target}_deg": lag, f"gain{target}_db": gain, f"thd{target}_pct": thd,
                            f"idd{target}_ua": current})
        printed["thd_pct"] = max(result[2] for result in results.values())
        printed["idd_ua"] = results["90"][3]
        return printed

    return report("buffer_post", compute)

if __name__ == "__main__":
    sys.exit(main())
