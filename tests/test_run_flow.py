import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)

DRC_REPORT = """violation type: Short
\tsrcs: net12 net13
\tbbox = ( 20.1, 31.4 ) - ( 20.3, 31.6 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net7 VSS
\tbbox = ( 40.2, 11.0 ) - ( 40.4, 11.1 ) on Layer met2
"""

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 5.
[INFO DRT-0199]   Number of violations = 2.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 4 pin violations.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
"""

STA_LOG = """worst slack max 497.0807
worst slack min 0.1262
cell count 147
cell area 1229.93
"""


def write_case(root, name, drc, route, antenna, sta):
    folder = root / name
    folder.mkdir(parents=True, exist_ok=True)
    for file_name, text in (("5_route_drc.rpt", drc), ("5_2_route.log", route),
                            ("drt_antennas.log", antenna), ("sta_slow.log", sta)):
        path = folder / file_name
        path.unlink(missing_ok=True)
        if text is not None:
            path.write_text(text)
    return folder


def test_good_reports(tmp_path):
    folder = write_case(tmp_path, "good", DRC_REPORT, ROUTE_LOG, "", STA_LOG)
    assert run_flow.route_violations(folder / "5_route_drc.rpt", folder / "5_2_route.log") == 2
    assert run_flow.antenna_violations(folder / "drt_antennas.log", folder / "5_2_route.log") == 1
    figures = run_flow.sta_figures((folder / "sta_slow.log").read_text())
    assert figures == {"setup": 497.0807, "hold": 0.1262, "cells": 147, "area": 1229.93}


def test_garbled_reports_fail(tmp_path):
    folder = write_case(tmp_path, "garbled", DRC_REPORT.replace("violation type", "violation tpye"),
                        ROUTE_LOG.replace("ANT-0002", "ANT-0020"), None,
                        STA_LOG.replace("0.1262", "INF"))
    with pytest.raises(run_flow.FlowError):
        run_flow.route_violations(folder / "5_route_drc.rpt", folder / "5_2_route.log")
    with pytest.raises(run_flow.FlowError):
        run_flow.antenna_violations(folder / "drt_antennas.log", folder / "5_2_route.log")
    with pytest.raises(run_flow.FlowError):
        run_flow.sta_figures((folder / "sta_slow.log").read_text())
    with pytest.raises(run_flow.FlowError):
        run_flow.sta_figures(STA_LOG.replace("cell count 147\n", ""))
