"""Reader of the logic bench and reset test."""

import shutil
import subprocess
from pathlib import Path

import pytest

from ladcol import logic
from ladcol.logic import LogicError, parse_logic, parse_reset

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"
COPIED_RESET_LINE = "copied      <= 1'b0;"
DARK_RESET_LINE = "stored_ones   <= '0;"


def case(name):
    return (CASES / name).read_text()


# Read known answers
def test_clean_logic_bench_reads_zero():
    assert parse_logic(case("logic_clean.log")) == 0


def test_slot_late_failures_are_read():
    assert parse_logic(case("logic_slot_late.log")) == 1027655


def test_clean_reset_test_reads_zero():
    assert parse_reset(case("reset_clean.log")) == 0


def test_unreset_copy_flag_reads_thirteen():
    assert parse_reset(case("reset_copied_unreset.log")) == 13


def test_figures_are_not_swapped():
    with pytest.raises(LogicError):
        parse_logic(case("reset_clean.log"))
    with pytest.raises(LogicError):
        parse_reset(case("logic_clean.log"))


# Reject missing and garbled output
@pytest.mark.parametrize("text", [
    "",
    "failures = 0\n",
    "logic_tb: 6 frames, 2059042 checks\n",
    "logic_tb: 6 frames, 2059042 checks\nfailures = \n",
    "logic_tb: 6 frames, 2059042 checks\nfailures = x3\n",
    "logic_tb: 6 frames, 2059042 checks\nfailures = -1\n",
    "logic_tb: 6 frames, 2059042 checks\nfailures = 2.5\n",
    "logic_tb: 6 frames, 2059042 checks\nfailures = 0\nfailures = 0\n",
    "logic_tb: 6 frames, 0 checks\nfailures = 0\n",
    "logic_tb: 3 frames, 1000 checks\nfailures = 0\n",
    "logic_tb: 6 frames, 2059042 checks\nlogic_tb: 6 frames, 2059042 checks\nfailures = 0\n",
])
def test_bad_logic_output_fails(text):
    with pytest.raises(LogicError):
        parse_logic(text)


def test_short_run_with_failures_is_read():
    assert parse_logic("logic_tb: 2 frames, 900 checks\nfailures = 7\n") == 7


@pytest.mark.parametrize("text", [
    "",
    "unknown_outputs = 0\n",
    "reset_tb: 13759 samples of 75 output bits, 1 frames done\n",
    "reset_tb: 13759 samples of 75 output bits, 1 frames done\nunknown_outputs = none\n",
    "reset_tb: 13759 samples of 74 output bits, 1 frames done\nunknown_outputs = 0\n",
    "reset_tb: 0 samples of 75 output bits, 1 frames done\nunknown_outputs = 0\n",
    "reset_tb: 13759 samples of 75 output bits, 0 frames done\nunknown_outputs = 0\n",
    "reset_tb: 13759 samples of 75 output bits, 1 frames done\nunknown_outputs = 76\n",
])
def test_bad_reset_output_fails(text):
    with pytest.raises(LogicError):
        parse_reset(text)


def test_truncated_logs_fail():
    for name, parse in (("logic_clean.log", parse_logic), ("reset_clean.log", parse_reset)):
        lines = case(name).splitlines()
        with pytest.raises(LogicError):
            parse("\n".join(lines[:-2]))


# Print no figure when a bench cannot run
def test_missing_source_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic, "RTL", tmp_path / "missing.sv")
    assert logic.main(["--out", str(tmp_path)]) != 0
    assert "failures =" not in capsys.readouterr().out


def test_broken_rtl_prints_no_figure(tmp_path, monkeypatch, capsys):
    broken = tmp_path / "ladcol_decimator.sv"
    broken.write_text((ROOT / "rtl" / "ladcol_decimator.sv").read_text().replace("endmodule", ""))
    monkeypatch.setattr(logic, "RTL", broken)
    assert logic.main(["--out", str(tmp_path)]) != 0
    out = capsys.readouterr().out
    assert "failures =" not in out and "unknown_outputs =" not in out


def test_missing_icarus_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main(["--out", str(tmp_path)]) != 0
    assert "=" not in capsys.readouterr().out


# Catch a read port shown before the first copy, or a dark copy without reset
@pytest.mark.parametrize("line, unknown", [(COPIED_RESET_LINE, 13), (DARK_RESET_LINE, 24)], ids=["copied", "dark_copy"])
def test_reset_test_finds_unreset_register(tmp_path, line, unknown):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is needed for the reset test")
    text = (ROOT / "rtl" / "ladcol_decimator.sv").read_text()
    assert line in text, "register reset changed; update the mutation"
    unreset = tmp_path / "ladcol_decimator.sv"
    unreset.write_text(text.replace(line, ""))
    output = logic.simulate("reset_tb", [logic.RESET_BENCH, unreset], tmp_path)
    print(output)
    assert parse_reset(output) == unknown
