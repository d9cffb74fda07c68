"""The match and supply benches give no figure when V_int is held below VREF."""

import pytest

from planting import ROOT, bench_log, plant, source_copy

HOLD_LOW = ROOT / "tests" / "cases" / "benches" / "hold_below_vref.patch"


@pytest.fixture(scope="module")
def patched(tmp_path_factory):
    """A copy of the sources with V_int held below VREF in both benches."""
    copy = source_copy(tmp_path_factory.mktemp("hold_low"))
    plant(copy, HOLD_LOW)
    return copy


@pytest.mark.parametrize("bench, options, refusal, figure", [
    ("supply", [], "the channel did not convert where the gain is measured", "gain_shift_pct ="),
    ("match", ["--samples", "2"], "a channel did not convert where the match is measured", "gain_diff_pct ="),
])
def test_held_below_vref_gives_no_figure(patched, bench, options, refusal, figure):
    log = bench_log(patched, bench, "tt", patched.parent / f"sim_{bench}", options)
    assert refusal in log
    assert figure not in log
