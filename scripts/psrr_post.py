"""Supply rejection at 1 MHz from the transient of benches/psrr_tran.sp."""

import math
import os
import pathlib
import sys

from measure import MeasureError, SMALLEST, read_wrdata, report, tone_amplitude

RIPPLE = 1e6
SIGNAL = 2e6
START = 3.5e-6
CYCLES = 8
OTHERS = [SIGNAL * order for order in range(1, 4)] + [SIGNAL * order + RIPPLE for order in range(1, 3)]


def rejection(wave):
    """Ripple at the output (V) and supply rejection (dB), both at 1 MHz."""
    time = wave["time"]
    supply = tone_amplitude(time, wave["v(vdd)"], RIPPLE, START, CYCLES, RIPPLE, OTHERS)
    output = tone_amplitude(time, wave["v(vout)"], RIPPLE, START, CYCLES, RIPPLE, OTHERS)
    if supply < SMALLEST or output < SMALLEST / 1000:
        raise MeasureError("no 1 MHz component to compare")
    return output, 20 * math.log10(supply / output)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    def compute():
        output, psrr = rejection(read_wrdata(folder / "psrr_tran_wave.txt"))
        return {"ripple_out_uv": output * 1e6, "psrr_tran_db": psrr}

    return report("psrr_post", compute)

if __name__ == "__main__":
    sys.exit(main())
