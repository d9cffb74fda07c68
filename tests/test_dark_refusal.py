"""The dark bench and the dark settling bench give no figure when the pixel did not sit where they claim."""

from planting import ROOT, bench_log, plant, source_copy

FAULT = ROOT / "tests" / "faults" / "dark_reset_pulsed.patch"
SETTLING_GMIN = ROOT / "tests" / "cases" / "benches" / "dark_settling_gmin.patch"


def test_reset_dark_pixel_gives_no_figure(tmp_path):
    copy = source_copy(tmp_path)
    plant(copy, FAULT)
    log = bench_log(copy, "dark", "tt", tmp_path / "sim")

    # The measurement must stop at the reset line, before any figure
    assert "the dark pixel was reset" in log
    assert "dark_estimate_error =" not in log
    assert "corrected_error_pct =" not in log


def test_wrong_settling_reference_gives_no_figure(tmp_path):
    copy = source_copy(tmp_path)
    plant(copy, SETTLING_GMIN)
    log = bench_log(copy, "dark_settling", "ss", tmp_path / "sim", config="benches/blocks/blocks.toml")

    # The bench must stop at the reference's operating point, before the power-up run
    assert "the reference's mirror does not carry its diode's current" in log
    assert "excess_pa_" not in log
