import re
from pathlib import Path

import gen_cal_dac

ROOT = Path(__file__).resolve().parents[1]


def test_committed_dac_matches_its_generator():
    assert (ROOT / "circuit" / "cal_dac.spice").read_text() == gen_cal_dac.netlist()


def test_units_of_each_group():
    counts = {}
    for line in gen_cal_dac.netlist().splitlines():
        match = re.match(r"^x(\w+) .* m=(\d+) mult=(\d+)$", line)
        if match:
            assert match.group(2) == match.group(3), "m and mult differ, so the mismatch would not follow the units"
            counts[match.group(1)] = int(match.group(2))
    assert counts == {"diode": 18, "base": 18, **{f"bit{bit}": 2 ** bit for bit in range(6)}}
