"""The column bench's slot-clock wrapper shows the decimator's own sample, and stops if it does not."""

import shutil
import subprocess
from pathlib import Path

from planting import ROOT, plant

WRAPPER = Path("benches") / "cosim" / "ladcol_decimator_sclk_cosim.sv"
BENCH = ROOT / "tests" / "cases" / "cosim" / "sclk_wrapper_tb.sv"
SLOT0_DROPPED = ROOT / "tests" / "cases" / "cosim" / "slot0_dropped.patch"


def simulate(folder, patch=None):
    """Compile the wrapper, patched or not, with the decimator and run the testbench."""
    (folder / WRAPPER.parent).mkdir(parents=True)
    shutil.copy(ROOT / WRAPPER, folder / WRAPPER)
    if patch:
        plant(folder, patch)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", "tb.vvp", str(ROOT / "rtl" / "ladcol_decimator.sv"),
                               str(WRAPPER), str(BENCH)], cwd=folder, capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=folder, capture_output=True, text=True, timeout=120)
    print(run.stdout, run.stderr)
    return run


def test_shown_bit_follows_the_decimator(tmp_path):
    run = simulate(tmp_path)
    assert run.returncode == 0
    assert "shown bit matched" in run.stdout


def test_stale_bit_in_slot_0_stops_the_run(tmp_path):
    run = simulate(tmp_path, SLOT0_DROPPED)
    assert run.returncode != 0
    assert "cosim: shown column bit" in run.stdout + run.stderr
