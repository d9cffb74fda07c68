"""Dark-current correction on made-up dark row reads."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tests" / "cases")]

import dark_reads as cases  # noqa: E402
from ladcol import dark  # noqa: E402
from ladcol.dark import DarkReadError  # noqa: E402


# Known densities

def test_known_density():
    n_d = dark.dark_count(*cases.PLAIN, cases.FRAME)
    print(f"dark count over {cases.FRAME} cycles: {n_d:.5f}")
    assert n_d == pytest.approx(cases.FRAME * cases.DENSITY, rel=1e-12)
    assert n_d == pytest.approx(8.186047, abs=1e-6)


def test_correction_subtracts_dark_count():
    value = dark.corrected(34, *cases.PLAIN, cases.FRAME)
    assert value == pytest.approx(34 - cases.FRAME * cases.DENSITY, rel=1e-12)


def test_dark_sample_may_go_below_zero():
    assert dark.corrected(7, *cases.PLAIN, cases.FRAME) < 0


@pytest.mark.parametrize("name", ["DARK_WRAP", "CYCLE_WRAP", "BOTH_WRAP"])
def test_wraps(name):
    reads = getattr(cases, name)
    print(f"{name}: {reads}")
    assert dark.window(*reads) == (cases.ONES, cases.WINDOW)
    assert dark.dark_count(*reads, cases.FRAME) == pytest.approx(dark.dark_count(*cases.PLAIN, cases.FRAME))


def test_frame_length_change():
    # Ten short frames and ten long ones: the density is per cycle, so each frame
    # length gets its own share, and counting frames would give neither.
    for frame, expected in ((128, 1.6), (512, 6.4), (4096, 51.2)):
        n_d = dark.dark_count(*cases.MIXED, frame)
        print(f"frame of {frame}: dark count {n_d:.4f}")
        assert n_d == pytest.approx(expected, rel=1e-12)
    assert cases.MIXED_ONES / 20 != pytest.approx(51.2, rel=0.1)


def test_numpy_integers_accepted():
    numpy = pytest.importorskip("numpy")
    first = {key: numpy.uint32(value) for key, value in cases.PLAIN[0].items()}
    second = {key: numpy.int64(value) for key, value in cases.PLAIN[1].items()}
    assert dark.dark_count(first, second, numpy.int32(cases.FRAME)) == pytest.approx(8.186047, abs=1e-6)


# Reads that must fail

@pytest.mark.parametrize("name", sorted(cases.GARBLED))
@pytest.mark.parametrize("position", [0, 1])
def test_garbled_read_fails(name, position):
    reads = [cases.GOOD, {"rd_dark": 1200, "rd_cycles": 60_000}]
    reads[position] = cases.GARBLED[name]
    print(f"checking {name} as read {position}")
    with pytest.raises(DarkReadError):
        dark.dark_count(*reads, cases.FRAME)
    with pytest.raises(DarkReadError):
        dark.corrected(30, *reads, cases.FRAME)


@pytest.mark.parametrize("name", sorted(cases.NO_DENSITY))
def test_no_density_fails(name):
    with pytest.raises(DarkReadError):
        dark.dark_count(*cases.NO_DENSITY[name], cases.FRAME)


@pytest.mark.parametrize("frame", [0, -512, 512.0, "512", None, True])
def test_bad_frame_length_fails(frame):
    with pytest.raises(DarkReadError):
        dark.dark_count(*cases.PLAIN, frame)


@pytest.mark.parametrize("count", [-1, 513, 30.0, "30", None])
def test_bad_count_fails(count):
    with pytest.raises(DarkReadError):
        dark.corrected(count, *cases.PLAIN, cases.FRAME)
