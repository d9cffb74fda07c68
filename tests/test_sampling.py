"""Sampling bench measurement on synthetic waveforms."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tests" / "cases")]

import sampling_waves  # noqa: E402
from column_waves import read_figures  # noqa: E402
from ladcol import sampling  # noqa: E402


def run(path, capsys, cycles="1:2"):
    code = sampling.main([str(path), "--rows", "96,97,98,99", "--cycles", cycles])
    captured = capsys.readouterr()
    return code, read_figures(captured.out), captured.err


def write(tmp_path, name="sampling.txt", **options):
    drop = options.pop("drop", ())
    garble = options.pop("garble", False)
    bench = sampling_waves.SamplingBench(**options)
    path = tmp_path / name
    sampling_waves.make(path, bench, drop=drop, garble=garble)
    return path


# Known answers

def test_known_answers(tmp_path, capsys):
    code, figures, error = run(write(tmp_path, load_ratio=1.02), capsys)
    assert code == 0, error
    assert figures["wrong_bits"] == 0
    assert figures["slots"] == 16
    # rows 97 and 99 of both columns in both cycles, every line at its rail when taken over
    assert figures["edges"] == 8
    assert figures["col_valid_a_rise_ns"] == pytest.approx(5.5, abs=2e-3)
    assert figures["col_valid_a_fall_ns"] == pytest.approx(6.0, abs=2e-3)
    assert figures["col_valid_b_rise_ns"] == pytest.approx(5.7, abs=2e-3)
    assert figures["col_valid_b_fall_ns"] == pytest.approx(6.2, abs=2e-3)
    assert figures["col_valid_ns"] == pytest.approx(6.2, abs=2e-3)
    assert figures["setup_margin_ns"] == pytest.approx(1.3, abs=2e-3)
    assert figures["col_load_ratio"] == pytest.approx(1.02, abs=1e-3)


def test_late_swing_is_caught_wrong(tmp_path, capsys):
    late = {("a", 99, 2): 7.8e-9}
    code, figures, error = run(write(tmp_path, late=late), capsys)
    assert code == 0, error
    assert figures["wrong_bits"] == 1
    assert figures["wrong_bits_a"] == 1
    assert figures["wrong_bits_b"] == 0
    assert figures["col_valid_ns"] == pytest.approx(7.8, abs=2e-3)
    assert figures["setup_margin_ns"] == pytest.approx(-0.3, abs=2e-3)


@pytest.mark.parametrize("late, column", [
    ({("a", 97, 2): 7.9e-9, ("b", 99, 1): 7.7e-9}, "a"),
    ({("a", 97, 2): 7.7e-9, ("b", 99, 1): 7.9e-9}, "b"),
])
def test_worst_of_unequal_swings_in_both_orders(tmp_path, capsys, late, column):
    code, figures, error = run(write(tmp_path, late=late), capsys)
    assert code == 0, error
    assert figures["wrong_bits_a"] == 1
    assert figures["wrong_bits_b"] == 1
    assert figures["col_valid_ns"] == pytest.approx(7.9, abs=2e-3)
    assert figures["setup_margin_ns"] == pytest.approx(-0.4, abs=2e-3)
    worst = max(figures[f"col_valid_{name}_ns"] for name in ("a_rise", "a_fall", "b_rise", "b_fall"))
    assert worst == pytest.approx(7.9, abs=2e-3)
    assert max(figures[f"col_valid_{column}_rise_ns"], figures[f"col_valid_{column}_fall_ns"]) == worst


# No figure

def refused(capsys, path, text, cycles="1:2"):
    code, figures, error = run(path, capsys, cycles)
    assert code == 1
    assert "wrong_bits" not in figures
    assert text in error


def test_sample_edge_moved_gives_no_figure(tmp_path, capsys):
    refused(capsys, write(tmp_path, sample_at=7.3e-9), "the flip-flops sample 7.300 ns")


def test_sample_on_the_wrong_clock_edge_gives_no_figure(tmp_path, capsys):
    refused(capsys, write(tmp_path, sample_at=2.5e-9), "the flip-flops sample 2.500 ns")


def test_load_unlike_the_extraction_gives_no_figure(tmp_path, capsys):
    refused(capsys, write(tmp_path, load_ratio=0.5), "loads COL 0.500 times")


def test_quiet_neighbour_gives_no_figure(tmp_path, capsys):
    bits = {"a": (0, 1, 1, 0), "b": (0, 0, 0, 0)}
    refused(capsys, write(tmp_path, bits=bits), "column a has 0 rising swings")


def test_bit_changing_in_its_slot_gives_no_figure(tmp_path, capsys):
    refused(capsys, write(tmp_path, bit_glitch=("b", 98, 2)), "row 98's bit in column b changes inside its slot")


def test_run_too_short_gives_no_figure(tmp_path, capsys):
    refused(capsys, write(tmp_path), "before cycle 3 is over", cycles="1:3")


def test_missing_column_gives_no_figure(tmp_path, capsys):
    refused(capsys, write(tmp_path, drop=("q_b",)), "missing column(s) q_b")


def test_garbled_file_gives_no_figure(tmp_path, capsys):
    refused(capsys, write(tmp_path, garble=True), "unreadable value")


def test_missing_file_gives_no_figure(tmp_path, capsys):
    refused(capsys, tmp_path / "none.txt", "no such waveform file")
