#!/usr/bin/env python3

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "rtl" / "bhira_sar.sv"
BENCH = ROOT / "tests" / "sar" / "bhira_sar_tb.sv"
RESET_BENCH = ROOT / "tests" / "sar" / "bhira_sar_reset_tb.sv"
MULTI_DESIGN = ROOT / "rtl" / "bhira_multi_sar.sv"
MULTI_BENCH = ROOT / "tests" / "sar" / "bhira_multi_sar_tb.sv"

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(-?\d+)\s*$")


def run(command, log_path, cwd):
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=cwd, stdout=log, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        print(Path(log_path).read_text()[-3000:])
        sys.exit(f"{command[0]} failed with exit code {result.returncode}, see {log_path}")
    return Path(log_path).read_text()


def figure(output, name, log_path):
    values = [m.group(2) for m in map(FIGURE.match, output.splitlines()) if m and m.group(1) == name]
    if not values:
        sys.exit(f"no figure {name} in {log_path}")
    return int(values[-1])


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sarwork" / "bench").resolve()
    run_dir.mkdir(parents=True, exist_ok=True)

    # design lint, every warning fatal
    run(["verilator", "--lint-only", "-Wall", "--top-module", "bhira_sar", str(DESIGN)],
        run_dir / "lint.log", run_dir)

    # self-checking testbench
    run(["verilator", "--binary", "-j", "1", "--no-sched-zero-delay",
         "--top-module", "bhira_sar_tb", "--Mdir", "verilator", "-o", "bhira_sar_tb",
         str(BENCH), str(DESIGN)],
        run_dir / "verilator_build.log", run_dir)
    bench_log = run_dir / "bench.log"
    bench_output = run([str(run_dir / "verilator" / "bhira_sar_tb")], bench_log, run_dir)
    failures = figure(bench_output, "failures", bench_log)

    # the pair of searches of the multiphase reference
    run(["verilator", "--lint-only", "-Wall", "--top-module", "bhira_multi_sar", str(MULTI_DESIGN), str(DESIGN)],
        run_dir / "lint_multi.log", run_dir)
    run(["verilator", "--binary", "-j", "1", "--no-sched-zero-delay",
         "--top-module", "bhira_multi_sar_tb", "--Mdir", "verilator_multi", "-o", "bhira_multi_sar_tb",
         str(MULTI_BENCH), str(MULTI_DESIGN), str(DESIGN)],
        run_dir / "verilator_multi_build.log", run_dir)
    multi_log = run_dir / "multi_bench.log"
    multi_output = run([str(run_dir / "verilator_multi" / "bhira_multi_sar_tb")], multi_log, run_dir)
    failures_multi = figure(multi_output, "failures_multi", multi_log)

    # reset test in a four-state simulator
    run(["iverilog", "-g2012", "-s", "bhira_sar_reset_tb", "-o", "reset.vvp",
         str(RESET_BENCH), str(DESIGN)],
        run_dir / "iverilog_build.log", run_dir)
    reset_log = run_dir / "reset.log"
    reset_output = run(["vvp", "-n", "reset.vvp"], reset_log, run_dir)
    reset_unknowns = figure(reset_output, "reset_unknowns", reset_log)

    for line in bench_output.splitlines() + multi_output.splitlines():
        if line.startswith("FAIL"):
            print(line)
    print(f"failures = {failures}")
    print(f"failures_multi = {failures_multi}")
    print(f"reset_unknowns = {reset_unknowns}")


if __name__ == "__main__":
    main()
