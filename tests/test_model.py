"""Channel model runs in Icarus and the model bench's figures."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT)]

from ladcol import model  # noqa: E402
from ladcol.model import ModelError  # noqa: E402

IDEAL = {"mirror_gain": 1.0, "early_v": 1e12, "v_zero": 0.75, "c_int": 530e-15, "q_pkt": 80e-15,
         "v_os": 0.0, "vref": 0.75, "vrst": 0.675}


def with_changes(**changes):
    values = dict(IDEAL)
    values.update(changes)
    return values


def test_icarus_present():
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog is needed for the model tests"


# Model runs

@pytest.mark.parametrize("current", [7e-9, 30e-9, 61e-9])
def test_count_without_leak(tmp_path, current):
    frame = 256
    (count, nstar), = model.run_frames(IDEAL, [current], frame, tmp_path, row=3)
    ideal = frame * current * 1e-6 / IDEAL["q_pkt"]
    print(f"running {current * 1e9:.0f} nA: N {count}, N* {nstar:.4f}, ideal {ideal:.4f}")
    assert abs(count - ideal) <= 2
    assert nstar == pytest.approx(ideal, abs=1e-3)


def test_gain_scales_count(tmp_path):
    unity, doubled = (model.run_frames(values, [20e-9], 200, tmp_path)[0][0]
                      for values in (IDEAL, with_changes(mirror_gain=2.0)))
    assert doubled == pytest.approx(2 * unity, abs=2)


def test_sign_more_light_more_ones(tmp_path):
    results = model.run_frames(IDEAL, [40e-9, 10e-9], 128, tmp_path, row=5)
    assert results[0][0] > 3 * results[1][0]


def test_zero_current_counts_nothing(tmp_path):
    (count, nstar), = model.run_frames(IDEAL, [0.0], 128, tmp_path)
    assert count == 0
    assert nstar == pytest.approx(0.0, abs=1e-9)


def test_reset_level_sets_first_bits(tmp_path):
    # VRST above VREF gives a packet in the first counted cycle even in the dark
    (count, _), = model.run_frames(with_changes(vrst=0.80), [0.0], 16, tmp_path, row=1)
    assert count == 1


def test_leak_toward_v_zero(tmp_path):
    # A short Early voltage with V_0 above the swing adds current, and one below it removes current
    high, low = (model.run_frames(with_changes(early_v=20.0, v_zero=level), [30e-9], 512, tmp_path)[0][0]
                 for level in (1.5, 0.0))
    assert high >= 197 and low <= 187


def test_missing_parameter_fails(tmp_path):
    values = dict(IDEAL)
    del values["q_pkt"]
    with pytest.raises(ModelError, match="q_pkt"):
        model.run_frames(values, [10e-9], 16, tmp_path)


def test_missing_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model.shutil, "which", lambda name: None)
    with pytest.raises(ModelError, match="iverilog"):
        model.run_frames(IDEAL, [10e-9], 16, tmp_path)


@pytest.mark.parametrize("text", ["count = 3\nv_guard = 0.7\n", "count = 3\nv_last = 0.7\nframe_done = 1\n",
                                  "error: no +iph=CURRENT given\nframe_done = 1\n"])
def test_garbled_frame_fails(text):
    with pytest.raises(ModelError):
        model.parse_frame(text)


# Figures

def test_ratio_errors_known_answer():
    errors = model.ratio_errors([(10, 66), (30, 192)], (60, 384))
    assert errors == pytest.approx([3.125, 0.0])


@pytest.mark.parametrize("order", [1, -1])
def test_ratio_worst_in_both_orders(order):
    counts = [(10, 62), (20, 131)][::order]
    assert max(model.ratio_errors(counts, (60, 384))) == pytest.approx(3.125)


def test_endpoint_inl_known_answer():
    currents = [4, 8, 12, 16]
    counts = [100, 200, 304, 400]
    assert model.endpoint_inl(currents, counts, 4096) == pytest.approx(4 / 4096 * 100)


@pytest.mark.parametrize("order", [1, -1])
def test_endpoint_inl_both_orders(order):
    counts = [100, 196, 300, 400][::order]
    currents = [4, 8, 12, 16][::order]
    assert model.endpoint_inl(currents, counts, 1000) == pytest.approx(0.4)


def test_endpoint_inl_needs_points():
    with pytest.raises(ModelError):
        model.endpoint_inl([4, 60], [10, 100], 4096)


def test_bench_needs_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main() == 1
