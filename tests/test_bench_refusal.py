"""The match and supply benches give no figure when V_int is held below VREF."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
HOLD_LOW = ROOT / "tests" / "cases" / "benches" / "hold_below_vref.patch"


@pytest.fixture(scope="module")
def patched(tmp_path_factory):
    """A copy of the sources with V_int held below VREF in both benches."""
    copy = tmp_path_factory.mktemp("hold_low") / "ladcol"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", "build", "__pycache__", ".pytest_cache"))
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(HOLD_LOW)], cwd=copy,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    return copy


@pytest.mark.parametrize("bench, options, refusal, figure", [
    ("supply", [], "the channel did not convert where the gain is measured", "gain_shift_pct ="),
    ("match", ["--samples", "2"], "a channel did not convert where the match is measured", "gain_diff_pct ="),
])
def test_held_below_vref_gives_no_figure(patched, bench, options, refusal, figure):
    print(f"bench refusal: running {bench} at tt on the patched copy")
    out = patched.parent / f"sim_{bench}"
    run = subprocess.run(["signoff", "sim", "signoff/ladcol.toml", bench, "--corner", "tt", "-j", "1", *options,
                          "--out", str(out)], cwd=patched, capture_output=True, text=True, timeout=600)
    print(run.stdout, run.stderr)
    logs = list(out.rglob("run.log"))
    assert logs, f"the {bench} bench left no log"
    log = "\n".join(path.read_text() for path in logs)
    assert refusal in log
    assert figure not in log
