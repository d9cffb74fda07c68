"""The pixel layout script builds, and refuses a mirror step that is not A B B A or a tap its implant
does not enclose."""

import shutil
import subprocess
import sys

from planting import ROOT, plant

SCRIPT = ROOT / "layout" / "ladcol_pixel.py"
SWAP = ROOT / "tests" / "faults" / "mirror_swap.patch"
IMPLANT = ROOT / "tests" / "faults" / "implant_tap.patch"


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
    assert "layout: every diffusion and tap 0.125 um inside its implant" in run.stdout
    assert (tmp_path / "build" / "gds" / "ladcol_pixel.gds").stat().st_size > 0
    assert "layout: drawing ladcol_pixel_dark, reset tracks tapped from RST_DARK" in run.stdout
    assert (tmp_path / "build" / "gds" / "ladcol_pixel_dark.gds").stat().st_size > 0


def test_swapped_mirror_step_fails_the_centroid_check(tmp_path):
    run = build(tmp_path, SWAP)
    assert run.returncode != 0
    assert "centroid: mirror step B" in run.stderr
    assert not (tmp_path / "build" / "gds" / "ladcol_pixel.gds").exists()


def test_tap_wider_than_its_implant_fails_the_implant_check(tmp_path):
    run = build(tmp_path, IMPLANT)
    assert run.returncode != 0
    # two p rows (nsdm taps) and one n row (psdm tap), each strip short on both sides
    assert "implant: 6 places where diffusion or tap lies less than 0.125 um inside its implant" in run.stderr
    assert "nsdm at (58.165, 50.385)" in run.stderr
    assert "psdm at (56.515, 7.600)" in run.stderr
    assert not (tmp_path / "build" / "gds" / "ladcol_pixel.gds").exists()
