"""The drift bench refuses a pixel whose cascode switch is gated from VCAS."""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "cascode_vcas.patch"
REFUSAL = "the pixels did not sit where the drift is measured"


def test_cascode_gate_fault_leaves_the_band(tmp_path):
    # copy the sources, without the build
    copy = tmp_path / "ladcol"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", "build", "__pycache__", ".pytest_cache"))

    # plant the fault
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(FAULT)], cwd=copy,
                             capture_output=True, text=True)
    print(applied.stdout, applied.stderr)
    assert applied.returncode == 0, "the fault does not apply to the DAC"

    # run the drift bench at the row's corner
    print("drift fault: running the drift bench at ff on the patched copy")
    run = subprocess.run(["signoff", "sim", "signoff/ladcol.toml", "drift", "--corner", "ff", "-j", "1",
                          "--out", str(tmp_path / "sim")], cwd=copy, capture_output=True, text=True, timeout=900)
    print(run.stdout, run.stderr)
    logs = list((tmp_path / "sim").rglob("run.log"))
    assert logs, "the drift bench left no log"
    log = "\n".join(path.read_text() for path in logs)

    # V_int must leave its band, and no figure may be printed
    assert "in_band = 0" in log
    assert REFUSAL in log
    assert "leakage_na =" not in log
