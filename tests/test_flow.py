"""Readers of the decimator flow's reports."""

import importlib.util
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)

SDC = """create_clock -name sclk -period 10.0000 [get_ports {sclk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""


def section(corner, check, *slacks):
    lines = [f"corner {corner} path_delay {check}"]
    for index, slack in enumerate(slacks):
        state = "MET" if slack >= 0 else "VIOLATED"
        lines.append(f"cell[{index}]/D (sky130_fd_sc_hd__dfxtp_1)   10.00    9.00    {slack:.2f} ({state})")
    return "\n".join(lines)


def full_report(**worst):
    parts = []
    for corner in ("slow", "fast"):
        for check in ("max", "min"):
            parts.append(section(corner, check, *worst.get(f"{corner}_{check}", (1.0,))))
    return "\n".join(parts) + "\n"


def test_recorded_report():
    figures = flow_run.read_corner_slacks((CASES / "corner_slack.rpt").read_text())
    assert figures == {"setup_slack_slow_ns": 0.57, "hold_slack_slow_ns": 0.52,
                       "setup_slack_fast_ns": 6.58, "hold_slack_fast_ns": 0.09}


@pytest.mark.parametrize("order", [(0.30, -0.12), (-0.12, 0.30)])
def test_worst_group_in_both_orders(order):
    figures = flow_run.read_corner_slacks(full_report(fast_min=order))
    assert figures["hold_slack_fast_ns"] == pytest.approx(-0.12)
    assert figures["setup_slack_slow_ns"] == pytest.approx(1.0)


def test_corners_kept_apart():
    figures = flow_run.read_corner_slacks(full_report(slow_max=(0.2,), fast_max=(3.0,)))
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.2)
    assert figures["setup_slack_fast_ns"] == pytest.approx(3.0)


def test_missing_corner_fails():
    text = "\n".join([section("slow", "max", 1.0), section("slow", "min", 1.0), section("fast", "max", 1.0)])
    with pytest.raises(flow_run.ReportError):
        flow_run.read_corner_slacks(text)


def test_garbled_report_fails():
    with pytest.raises(flow_run.ReportError):
        flow_run.read_corner_slacks("corner slow path_delay max\nno endpoints here\n")
    with pytest.raises(flow_run.ReportError):
        flow_run.read_corner_slacks("")


def test_period_and_derate():
    assert flow_run.read_period(SDC) == pytest.approx(10.0)
    assert flow_run.read_derate(SDC) == pytest.approx(5.0)


def test_smaller_derate_side_wins():
    text = SDC.replace("-late 1.0500", "-late 1.0200")
    assert flow_run.read_derate(text) == pytest.approx(2.0)


def test_missing_constraints_fail():
    with pytest.raises(flow_run.ReportError):
        flow_run.read_period("set_timing_derate -early 0.95\n")
    with pytest.raises(flow_run.ReportError):
        flow_run.read_derate("create_clock -name sclk -period 10 [get_ports {sclk}]\n")


def test_route_violations():
    log = "Number of violations = 12\nNumber of violations = 0\n"
    assert flow_run.read_route_violations(log) == 0
    with pytest.raises(flow_run.ReportError):
        flow_run.read_route_violations("detailed routing finished\n")


def process_gone(pid):
    for attempt in range(50):
        try:
            state = Path(f"/proc/{pid}/stat").read_text().split()[2]
        except FileNotFoundError:
            return True
        if state == "Z":
            return True
        time.sleep(0.1)
    return False


def test_time_limit_stops_the_whole_group(tmp_path):
    marker = tmp_path / "grandchild.pid"
    script = (f"import subprocess, time; child = subprocess.Popen(['sleep', '60']); "
              f"open({str(marker)!r}, 'w').write(str(child.pid)); time.sleep(60)")
    with pytest.raises(flow_run.FlowTimeout, match="did not finish within 2 s"):
        flow_run.run_bounded([sys.executable, "-c", script], tmp_path / "make.log", 2)
    assert process_gone(int(marker.read_text()))


def test_finished_command_keeps_status_and_log(tmp_path):
    command = [sys.executable, "-c", "print('routing done'); raise SystemExit(3)"]
    assert flow_run.run_bounded(command, tmp_path / "make.log", 30) == 3
    assert "routing done" in (tmp_path / "make.log").read_text()


def abc_echo(tmp_path, columns):
    folder = tmp_path / ("deep_folder_name_" * 6)
    folder.mkdir()
    script = folder / "abc.script"
    script.write_text('echo "YOSYS_ABC_DONE"\n')
    environment = {key: value for key, value in os.environ.items() if key not in ("TERM", "COLUMNS")}
    if columns:
        environment["COLUMNS"] = columns
    result = subprocess.run(["yosys-abc", "-s"], input=f"source {script}\nquit\n", capture_output=True,
                            text=True, env=environment, timeout=60)
    assert "YOSYS_ABC_DONE" in result.stdout
    return f"source {script}" in result.stdout


def test_abc_echo_keeps_long_commands(tmp_path):
    columns = re.findall(r"^export COLUMNS = (\d+)$", flow_run.CONFIG.read_text(), re.M)
    assert len(columns) == 1
    assert abc_echo(tmp_path, columns[0])


def test_abc_echo_without_columns_loses_the_command(tmp_path):
    # Checks that the test above can see the hazard that the flow's COLUMNS setting avoids.
    assert not abc_echo(tmp_path, None)
