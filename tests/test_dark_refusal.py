"""The dark bench gives no figure when the dark pixel is reset with the frame."""

from planting import ROOT, bench_log, plant, source_copy

FAULT = ROOT / "tests" / "faults" / "dark_reset_pulsed.patch"


def test_reset_dark_pixel_gives_no_figure(tmp_path):
    copy = source_copy(tmp_path)
    plant(copy, FAULT)
    log = bench_log(copy, "dark", "tt", tmp_path / "sim")

    # The measurement must stop at the reset line, before any figure
    assert "the dark pixel was reset" in log
    assert "dark_estimate_error =" not in log
    assert "corrected_error_pct =" not in log
