"""The drift bench refuses a pixel whose cascode switch is gated from VCAS."""

from planting import ROOT, bench_log, plant, source_copy

FAULT = ROOT / "tests" / "faults" / "cascode_vcas.patch"


def test_cascode_gate_fault_leaves_the_band(tmp_path):
    copy = source_copy(tmp_path)
    plant(copy, FAULT)
    log = bench_log(copy, "drift", "ff", tmp_path / "sim")

    # V_int must leave its band, and no figure may be printed
    assert "in_band = 0" in log
    assert "the pixels did not sit where the drift is measured" in log
    assert "leakage_na =" not in log
