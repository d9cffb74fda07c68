"""Three abutted columns, the middle one mirrored, are DRC clean and couple only through their column lines."""

import shutil
import subprocess
import sys

import pytest

from planting import ROOT, plant

LAYOUT = ROOT / "layout" / "ladcol_pixel.py"
EXTRACT = ROOT / "layout" / "wide_extract.py"
PD_AT_EDGE = ROOT / "tests" / "cases" / "layout" / "pd_at_edge.patch"


def extract_row(folder, patch=None, harness=None):
    """Draw the row with a copy of the layout script, after patching it, and run the extraction there."""
    (folder / "layout").mkdir()
    shutil.copy(LAYOUT, folder / "layout" / LAYOUT.name)
    shutil.copy(EXTRACT, folder / "layout" / EXTRACT.name)
    if patch:
        plant(folder, patch)
    drawn = subprocess.run([sys.executable, str(folder / "layout" / LAYOUT.name), "--row"], cwd=folder,
                           capture_output=True, text=True, timeout=120)
    print(drawn.stdout, drawn.stderr)
    assert drawn.returncode == 0
    command = [sys.executable, str(folder / "layout" / EXTRACT.name)]
    if harness:
        command += ["--harness", str(harness)]
    run = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    print(run.stdout, run.stderr)
    return run


@pytest.fixture(scope="module")
def row(tmp_path_factory):
    return extract_row(tmp_path_factory.mktemp("row"), harness=ROOT / "benches" / "column_harness.sp")


def test_row_is_clean_and_the_bench_carries_its_coupling(row):
    assert row.returncode == 0
    assert "DRC of the abutted row is clean" in row.stdout
    assert "cc_col in column_harness.sp is" in row.stdout


def test_row_clock_and_switching_rail_join_across_columns(row):
    assert "nets joined across columns: A_CLK, A_VSS, A_VSSS" in row.stdout


def test_column_lines_couple_across_the_switching_edge(row):
    lines = [line for line in row.stdout.splitlines() if line.split()[:2] == ["A_COL", "B_COL"]]
    assert len(lines) == 1
    assert 1.0 < float(lines[0].split()[2]) / 1000 < 4.0


def test_pd_at_the_quiet_edge_fails_drc(tmp_path):
    run = extract_row(tmp_path, PD_AT_EDGE)
    assert run.returncode != 0
    assert "DRC violations in the abutted row" in run.stderr


def test_harness_far_from_the_extraction_is_refused(tmp_path):
    deck = tmp_path / "harness.sp"
    deck.write_text(".param cc_col=100f\n")
    copy = tmp_path / "copy"
    copy.mkdir()
    run = extract_row(copy, harness=deck)
    assert run.returncode != 0
    assert "cc_col differs from the extraction" in run.stderr
