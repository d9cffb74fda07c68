"""The four-column bias bench gives no figure when the integrators were never dumped into VRST."""

from planting import ROOT, bench_log, plant, source_copy

NO_RESET = ROOT / "tests" / "cases" / "benches" / "bias_no_reset.patch"


def test_bias_without_reset_gives_no_figure(tmp_path):
    copy = source_copy(tmp_path)
    plant(copy, NO_RESET)
    log = bench_log(copy, "bias", "ss", tmp_path / "sim")

    # The bench must stop at its dump check, before any figure
    assert "no charge reached VRST, no figure" in log
    assert "vrst_error_mv =" not in log
    assert "copy_margin_v =" not in log
