"""The column bench gives no figure when column B does not drive the bits it is said to."""

import subprocess

from planting import ROOT, bench_log, plant, source_copy

ROW_99_HIGH = ROOT / "tests" / "cases" / "benches" / "neighbour_row99_high.patch"


def test_neighbour_without_swing_gives_no_figure(tmp_path):
    copy = source_copy(tmp_path)
    plant(copy, ROW_99_HIGH)

    # Build the decimator and the pixel's netlists in the copy
    built = subprocess.run(["make", "rtl", "layout"], cwd=copy, capture_output=True, text=True, timeout=300)
    print(built.stdout, built.stderr)
    assert built.returncode == 0

    # Run the column bench, which stops in counted cycle 2
    log = bench_log(copy, "column", "tt", tmp_path / "sim")
    assert "column B's line did not swing in counted cycle 2" in log
    assert "count_errors =" not in log
    assert "nstar_ratio_60_10 =" not in log
