"""The pixel layout script builds, and refuses a mirror step that is not A B B A."""

import shutil
import subprocess
import sys

from planting import ROOT, plant

SCRIPT = ROOT / "layout" / "ladcol_pixel.py"
SWAP = ROOT / "tests" / "faults" / "mirror_swap.patch"


def build(folder, patch=None):
    """Run a copy of the layout script in folder, after patching it, and return the run."""
    (folder / "layout").mkdir()
    shutil.copy(SCRIPT, folder / "layout" / SCRIPT.name)
    if patch:
        plant(folder, patch)
    run = subprocess.run([sys.executable, str(folder / "layout" / SCRIPT.name)], cwd=folder,
                         capture_output=True, text=True, timeout=120)
    print(run.stdout, run.stderr)
    return run


def test_script_builds_with_common_centroids(tmp_path):
    run = build(tmp_path)
    assert run.returncode == 0
    assert "layout: centroids of M1 and M2" in run.stdout
    assert (tmp_path / "build" / "gds" / "ladcol_pixel.gds").stat().st_size > 0
    assert "layout: drawing ladcol_pixel_dark, reset tracks tapped from RST_DARK" in run.stdout
    assert (tmp_path / "build" / "gds" / "ladcol_pixel_dark.gds").stat().st_size > 0


def test_swapped_mirror_step_fails_the_centroid_check(tmp_path):
    run = build(tmp_path, SWAP)
    assert run.returncode != 0
    assert "centroid: mirror step B" in run.stderr
    assert not (tmp_path / "build" / "gds" / "ladcol_pixel.gds").exists()
