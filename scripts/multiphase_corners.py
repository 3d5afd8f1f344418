#!/usr/bin/env python3
"""Judge the cal runs of `make multiphase-corners` and print them as a table for doc/crossings.rst.

Each run folder of cal_multi under the given folders is judged against its own target pair,
which the rows of the configuration cannot do, since they hold one pair each: a's phase within
a's target +/- 5 degrees, b's against a's within b's +/- 5, b's against vin within the sum +/- 5,
both gains within 0 +/- 1 dB, THD of vout_b at most 3 %, ripple on vcm at most 0.2 mV,
calibration within 150 us, and no cal_error. A run without its figures is a failure.
"""

import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
RUN = re.compile(r"^(?P<corner>[a-z_]+?)_targets_(?P<targets>\d{4})(?:\.0)?$")
DEFAULT_TARGETS = 6090
NEEDED = ("phase_a_deg", "phase_ba_deg", "phase_b_deg", "gain_a_db", "gain_b_db", "thd_b_pct", "vcm_ripple_mv",
          "cal_time_us", "cal_error", "code_a", "code_b")


def read_figures(path):
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def split_targets(targets):
    return targets // 100, targets % 100


def misses(figures, targets):
    """The limits that a run misses, each as a short phrase."""
    target_a, target_b = split_targets(targets)
    limits = {
        "phase_a_deg": (target_a - 5, target_a + 5),
        "phase_ba_deg": (target_b - 5, target_b + 5),
        "phase_b_deg": (target_a + target_b - 5, target_a + target_b + 5),
        "gain_a_db": (-1, 1),
        "gain_b_db": (-1, 1),
        "thd_b_pct": (None, 3),
        "vcm_ripple_mv": (None, 0.2),
        "cal_time_us": (None, 150),
        "cal_error": (None, 0),
    }
    found = [f"no {name}" for name in NEEDED if name not in figures]
    for name, (low, high) in limits.items():
        if name not in figures:
            continue
        value = figures[name]
        if (low is not None and value < low) or (high is not None and value > high):
            found.append(f"{name} {value:g}")
    return found


def runs(folders):
    for folder in folders:
        for run in sorted(Path(folder).glob("spec/cal_multi/*")):
            if not run.is_dir():
                continue
            match = RUN.match(run.name)
            if match:
                yield match.group("corner"), int(match.group("targets")), run
            else:
                yield run.name, DEFAULT_TARGETS, run


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="output folders of signoff sim, one a corner")
    arguments = parser.parse_args()

    rows = []
    failed = False
    for corner, targets, run in runs(arguments.folders):
        post = run / "post.log"
        figures = read_figures(post) if post.exists() else {}
        found = misses(figures, targets)
        failed |= bool(found)

        def show(name, form="{:.2f}"):
            return form.format(figures[name]) if name in figures else "--"

        rows.append((corner, f"{targets // 100}/{targets % 100}", show("code_a", "{:.0f}"), show("code_b", "{:.0f}"),
                     show("phase_a_deg"), show("phase_ba_deg"), show("phase_b_deg"), show("gain_b_db"),
                     show("thd_b_pct"), show("vcm_ripple_mv", "{:.3f}"), show("cal_time_us", "{:.1f}"), "met" if not found else "missed: " + ", ".join(found)))
    if not rows:
        print("multiphase_corners: no cal_multi runs under " + " ".join(arguments.folders), file=sys.stderr)
        return 1

    header = ("corner", "a/b", "code a", "code b", "vout_a (deg)", "b vs a (deg)", "vout_b (deg)", "gain b (dB)",
              "THD b (%)", "vcm ripple (mV)", "time (us)", "verdict")
    widths = [max(len(str(row[i])) for row in rows + [header]) for i in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    print(rule)
    print(" ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip())
    print(rule)
    for row in rows:
        print(" ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    print(rule)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
