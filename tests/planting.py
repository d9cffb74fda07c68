"""Planting a deliberate test bug in a copy of the sources, and running a bench there."""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def source_copy(folder):
    """Copy the sources, without the build, into folder/ladcol."""
    copy = folder / "ladcol"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", "build", "__pycache__", ".pytest_cache"))
    return copy


def plant(folder, patch):
    """Apply a patch of tests/ to the copy in folder, and fail the test if it does not apply."""
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=folder,
                             capture_output=True, text=True)
    print(applied.stdout, applied.stderr)
    assert applied.returncode == 0, f"{Path(patch).name} does not apply"


def bench_log(copy, bench, corner, out, options=(), config="signoff/ladcol.toml"):
    """Run one bench of a configuration in copy, the column's unless told, and return its run and post logs."""
    print(f"planting: running {bench} at {corner} on the patched copy")
    run = subprocess.run(["signoff", "sim", config, bench, "--corner", corner, "-j", "1", *options,
                          "--out", str(out)], cwd=copy, capture_output=True, text=True, timeout=900)
    print(run.stdout, run.stderr)
    logs = sorted(Path(out).rglob("run.log"))
    assert logs, f"the {bench} bench left no log"
    logs += sorted(Path(out).rglob("post.log"))
    return "\n".join(path.read_text() for path in logs)
