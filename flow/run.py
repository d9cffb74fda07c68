#!/usr/bin/env python3
"""LADCOL decimator flow"""

import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "sky130hd"
DESIGN = "ladcol_decimator"
CORNERS = ("slow", "fast")
CHECKS = {"max": "setup", "min": "hold"}

# The whole flow took 1296 s on 3 cores at four columns, so this only bounds a hung tool.
MAKE_LIMIT_S = 3 * 3600


class ReportError(Exception):
    pass


class FlowTimeout(Exception):
    pass


def stop_on_signal(number, frame):
    raise SystemExit(f"flow: stopped by signal {number}")


def run_bounded(command, log_path, limit_s, **options):
    """Run command with its output in log_path, and stop its whole process group after limit_s."""
    # Start the command in a new process group, so that a hung grandchild such as yosys-abc is stopped with it.
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, start_new_session=True,
                                   **options)
        try:
            return process.wait(timeout=limit_s)
        except subprocess.TimeoutExpired:
            raise FlowTimeout(f"{command[0]} did not finish within {limit_s} s, see {log_path}")
        finally:
            if process.returncode is None:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()


def read_period(sdc_text):
    periods = re.findall(r"^create_clock\s.*-period\s+([0-9.]+)\s.*\bsclk\b", sdc_text, re.M)
    if len(periods) != 1:
        raise ReportError(f"expected one sclk clock in the final SDC, found {len(periods)}")
    return float(periods[0])


def read_derate(sdc_text):
    early = re.findall(r"^set_timing_derate\s+-early\s+([0-9.]+)\s*$", sdc_text, re.M)
    late = re.findall(r"^set_timing_derate\s+-late\s+([0-9.]+)\s*$", sdc_text, re.M)
    if len(early) != 1 or len(late) != 1:
        raise ReportError("the final SDC does not hold exactly one early and one late derate")
    early_pct = 100.0 * (1.0 - float(early[0]))
    late_pct = 100.0 * (float(late[0]) - 1.0)
    return round(min(early_pct, late_pct), 4)


def read_route_violations(log_text):
    counts = re.findall(r"Number of violations\s*=\s*(\d+)", log_text)
    if not counts:
        raise ReportError("no violation count in the detailed route log")
    return int(counts[-1])


def read_corner_slacks(report_text):
    """Worst slack of every corner and check in the corner report, all path groups."""
    slacks = {}
    section = None
    for line in report_text.splitlines():
        header = re.match(r"^corner (\w+) path_delay (max|min)$", line)
        if header:
            section = (header.group(1), header.group(2))
            slacks.setdefault(section, [])
            continue
        endpoint = re.match(r"^\S+.*\s(-?[0-9.]+)\s+\((MET|VIOLATED)\)$", line)
        if endpoint:
            if section is None:
                raise ReportError(f"endpoint before any corner header: {line}")
            slacks[section].append(float(endpoint.group(1)))
    figures = {}
    for corner in CORNERS:
        for check, name in CHECKS.items():
            values = slacks.get((corner, check))
            if not values:
                raise ReportError(f"no {name} slack for corner {corner} in the corner report")
            figures[f"{name}_slack_{corner}_ns"] = min(values)
    return figures


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    default_work = Path(run_dir) / "flow" if run_dir else ROOT / "build" / "flow"
    work = Path(os.environ.get("FLOW_WORK", default_work)).resolve()
    temporary = work / "tmp"
    temporary.mkdir(parents=True, exist_ok=True)
    cores = os.environ.get("NUM_CORES") or str(max(1, (os.cpu_count() or 2) // 2))

    # run the stock flow
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        print("flow: FLOW_HOME is not set", file=sys.stderr)
        return 1
    environment = dict(os.environ, TMPDIR=str(temporary), NUM_CORES=cores, WORK_HOME=str(work))
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               "FLOW_VARIANT=base", f"NUM_CORES={cores}"]
    print("flow:", " ".join(command), flush=True)

    # Turn a termination into an exception, so that the flow's process group is stopped too.
    for number in (signal.SIGTERM, signal.SIGHUP):
        signal.signal(number, stop_on_signal)
    start = time.time()
    try:
        status = run_bounded(command, work / "make.log", MAKE_LIMIT_S, cwd=flow_home, env=environment)
    except FlowTimeout as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"flow: make finished in {time.time() - start:.0f} s with status {status}", flush=True)
    if status != 0:
        print(f"flow: make failed, see {work / 'make.log'}", file=sys.stderr)
        return 1

    # read the flow's reports
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"
    try:
        figures = {"route_violations": read_route_violations((logs / "5_2_route.log").read_text())}
        sdc = (results / "6_final.sdc").read_text()
        figures["period_ns"] = read_period(sdc)
        figures["derate_pct"] = read_derate(sdc)
        figures.update(read_corner_slacks((reports / "6_corner_slack.rpt").read_text()))
    except (OSError, ValueError, ReportError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"flow: reports in {reports}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
