#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
CONFIG = FLOW_DIR / "config.mk"
SDC = FLOW_DIR / "constraint.sdc"
STA_SCRIPT = FLOW_DIR / "final_sta.tcl"
DESIGN = "bhira_sar"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
NUM_CORES = 2


class FlowError(Exception):
    pass


def last_int(text, pattern, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise FlowError(f"no line with {what}")
    return int(found[-1])


def route_violations(drc_report, route_log):
    if not drc_report.is_file() or not route_log.is_file():
        raise FlowError(f"missing {drc_report.name} or {route_log.name}")
    report = drc_report.read_text(errors="replace")
    counted = len(re.findall(r"^violation type:", report, re.MULTILINE))
    if report.strip() and counted == 0:
        raise FlowError(f"{drc_report.name} holds no violation that can be read")
    logged = last_int(route_log.read_text(errors="replace"),
                      r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.",
                      f"the violation count in {route_log.name}")
    if logged != counted:
        raise FlowError(f"{route_log.name} gives {logged} violations, {drc_report.name} {counted}")
    return counted


def antenna_violations(antenna_report, route_log):
    if not antenna_report.is_file() or not route_log.is_file():
        raise FlowError(f"missing {antenna_report.name} or {route_log.name}")
    return last_int(route_log.read_text(errors="replace"),
                    r"\[INFO ANT-0002\] Found (\d+) net violations\.",
                    f"the antenna count in {route_log.name}")


def sta_figures(text):
    figures = {}
    for key, pattern in (("setup", r"^worst slack max (\S+)$"),
                         ("hold", r"^worst slack min (\S+)$"),
                         ("cells", r"^cell count (\d+)$"),
                         ("area", r"^cell area (\S+)$")):
        found = re.findall(pattern, text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"timing report: {len(found)} lines for {key}")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"timing report: {key} reads '{found[0]}'") from None
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"timing report: {key} is {found[0]}, no path is constrained")
        figures[key] = value
    return figures


def run(command, log, env=None):
    with open(log, "w") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env)
    if done.returncode != 0:
        tail = "".join(open(log, errors="replace").readlines()[-20:])
        raise FlowError(f"{command[0]} failed (exit {done.returncode}), see {log}\n{tail}")
    return Path(log).read_text(errors="replace")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the ORFS flow folder")
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    for stale in ("logs", "objects", "reports", "results"):
        shutil.rmtree(run_dir / stale, ignore_errors=True)

    # synthesis to final report
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={run_dir}",
            f"NUM_CORES={NUM_CORES}"]
    run(make + ["finish"], run_dir / "flow.log")
    libraries = {}
    for line in run(make + [f"print-{c.upper()}_LIB_FILES" for c in CORNERS],
                    run_dir / "libraries.log").splitlines():
        name, _, value = line.partition(": ")
        if name.endswith("_LIB_FILES"):
            libraries[name.removesuffix("_LIB_FILES").lower()] = value.strip()

    stage = f"{PLATFORM}/{DESIGN}/base"
    results = run_dir / "results" / stage
    reports = run_dir / "reports" / stage
    route_log = run_dir / "logs" / stage / "5_2_route.log"
    violations = (route_violations(reports / "5_route_drc.rpt", route_log)
                  + antenna_violations(reports / "drt_antennas.log", route_log))

    # own timing of the routed block, one corner a session
    setup, hold = [], []
    for corner in CORNERS:
        if not libraries.get(corner) or not Path(libraries[corner]).is_file():
            raise FlowError(f"no Liberty file for the {corner} corner in {CONFIG.name}")
        env = dict(os.environ, FINAL_ODB=str(results / "6_final.odb"),
                   FINAL_SPEF=str(results / "6_final.spef"), FLOW_SDC=str(SDC),
                   CORNER_LIB=libraries[corner])
        for needed in ("FINAL_ODB", "FINAL_SPEF"):
            if not Path(env[needed]).is_file():
                raise FlowError(f"missing {env[needed]}")
        text = run(["openroad", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)],
                   run_dir / f"sta_{corner}.log", env)
        if re.search(r"^\[ERROR", text, re.MULTILINE):
            raise FlowError(f"openroad reported an error, see sta_{corner}.log")
        figures = sta_figures(text)
        setup.append(figures["setup"])
        hold.append(figures["hold"])

    print(f"violations = {violations}")
    print(f"setup_slack_ns = {min(setup):.4f}")
    print(f"hold_slack_ns = {min(hold):.4f}")
    print(f"area_um2 = {figures['area']:.2f}")
    print(f"cells = {int(figures['cells'])}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"run_flow: {error}")
