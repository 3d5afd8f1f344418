"""Writes the waveform cases of tests/cases: a clean quadrature pair and three damaged copies."""

import math
import pathlib

HERE = pathlib.Path(__file__).resolve().parent
FREQUENCY = 2e6
STEP = 5e-9


def main():
    lines = ["time v(vin) v(vout)"]
    for index in range(801):
        time = index * STEP
        vin = 1 + 0.15 * math.cos(2 * math.pi * FREQUENCY * time)
        vout = 1 + 0.15 * math.cos(2 * math.pi * FREQUENCY * time + math.pi / 2)
        lines.append(f"{time:.6e} {vin:.6e} {vout:.6e}")

    garbled = list(lines)
    garbled[200] = garbled[200].replace("e-", "x-", 1)
    short_row = list(lines)
    short_row[300] = " ".join(short_row[300].split()[:2])

    cases = {
        "quadrature_2mhz.txt": lines,
        "truncated_2mhz.txt": lines[:301],
        "garbled_2mhz.txt": garbled,
        "short_row_2mhz.txt": short_row,
    }
    for name, content in cases.items():
        (HERE / name).write_text("\n".join(content) + "\n")


if __name__ == "__main__":
    main()
