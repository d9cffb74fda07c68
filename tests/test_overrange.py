"""Overrange measurement on synthetic two-frame waveforms."""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tests" / "cases")]

import column_waves  # noqa: E402
import overrange_waves  # noqa: E402

SPEC = importlib.util.spec_from_file_location("overrange", ROOT / "benches" / "crossings" / "overrange.py")
overrange = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(overrange)

FIRST = {0: 100, 98: 4, 99: 10}
SECOND = {0: 60, 98: 4, 99: 10}


def bench(rows, **options):
    return column_waves.ColumnBench(rows=rows, frame=overrange.FRAME, **options)


def run(folder, capsys, photodiodes="pd.dat"):
    code = overrange.main([str(folder / "column.dat"), str(folder / photodiodes)])
    captured = capsys.readouterr()
    return code, column_waves.read_figures(captured.out), captured.err


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    folder = tmp_path_factory.mktemp("nominal")
    print("overrange test: writing the nominal two-frame run")
    truths, _ = overrange_waves.make(folder, bench(FIRST), bench(SECOND))
    return folder, truths


# Known answers

def test_known_answers(nominal, capsys):
    folder, (first, second) = nominal
    code, figures, error = run(folder, capsys)
    assert code == 0, error

    # Row 0 saturates from pulse 2, since pulse 1 holds the guard cycle's decision
    assert figures["decimator_f1_0"] == 127 == first.counts[0]
    assert figures["n_f1_0"] == 127
    assert figures["empty_pulses_after_first_f1_0"] == 0
    assert "nstar_f1_0" not in figures and "nstar_ratio_60_10_f1" not in figures
    assert figures["count_errors_f1"] == 0 and figures["count_errors_f2"] == 0

    assert figures["nstar_ratio_60_10_f2"] == pytest.approx(6.0, abs=1e-6)
    assert figures["nstar_ratio_4_60_f2"] == pytest.approx(4 / 60, abs=1e-7)
    for row in (98, 99):
        assert figures[f"nstar_f1_{row}"] == pytest.approx(first.nstar[row], abs=1e-5)
        assert figures[f"nstar_f2_{row}"] == pytest.approx(second.nstar[row], abs=1e-5)
        assert figures[f"decimator_f2_{row}"] == second.counts[row]
        assert figures[f"nstar_shift_pct_{row}"] == pytest.approx(0.0, abs=1e-9)
    assert figures["neighbour_count_changes"] == 0

    # PD steps at the frame boundary
    assert figures["pd_start_f1_0"] == pytest.approx(0.18)
    assert figures["pd_end_f2_0"] == pytest.approx(0.27)


# Faults that must show

def test_faults_in_the_overranged_frame(tmp_path, capsys):
    print("overrange test: writing a run with a flipped slot, a short count and a brighter neighbour")
    first = bench(FIRST, flip=((98, 5),), count_offset={0: -1})
    second_rows = {**SECOND, 98: 4.5}
    truths, _ = overrange_waves.make(tmp_path, first, bench(second_rows))
    code, figures, error = run(tmp_path, capsys)
    assert code == 0, error

    assert figures["decimator_f1_0"] == 126
    assert figures["count_errors_f1_0"] == 1
    assert figures["count_errors_f1_98"] == 2
    assert figures["count_errors_f1"] == 3
    assert figures["count_errors_f2"] == 0

    # The neighbour's N* moves by 4/4.5 - 1, with its sign
    assert figures["neighbour_count_changes"] == 1
    assert figures["nstar_shift_pct_98"] == pytest.approx(100 * (4 / 4.5 - 1), abs=1e-4)


# Records that must fail

def test_missing_photodiode_file(nominal, capsys):
    folder, _ = nominal
    code, figures, error = run(folder, capsys, photodiodes="absent.dat")
    assert code == 1
    assert "no such waveform file" in error
    assert not figures


def test_short_photodiode_record(nominal, tmp_path, capsys):
    folder, _ = nominal
    (tmp_path / "column.dat").symlink_to(folder / "column.dat")
    lines = (folder / "pd.dat").read_text().splitlines()
    fields = lines[-1].split()
    fields[0] = "2.0e-04"
    (tmp_path / "pd.dat").write_text("\n".join(lines[:-1] + [" ".join(fields)]) + "\n")
    code, figures, error = run(tmp_path, capsys)
    assert code == 1
    assert "record ends" in error and "frame 2" in error
    assert not figures


def test_one_frame_only(tmp_path, capsys):
    print("overrange test: writing a run of one frame")
    names, data, _ = column_waves.simulate(bench(FIRST))
    column_waves.write(tmp_path / "column.dat", names, data)
    pd_names, pd_data = overrange_waves.photodiodes(data[-1, 0], data[-1, 0] / 2)
    column_waves.write(tmp_path / "pd.dat", pd_names, pd_data)
    code, figures, error = run(tmp_path, capsys)
    assert code == 1
    assert "two needed" in error
    assert not figures


def test_missing_read_of_a_neighbour(tmp_path, capsys):
    print("overrange test: writing a run whose first frame never reads row 99")
    overrange_waves.make(tmp_path, bench(FIRST, read_rows=[0, 98]), bench(SECOND))
    code, figures, error = run(tmp_path, capsys)
    assert code == 1
    assert "row 99 is never read" in error
    assert not figures


def test_photodiode_names():
    names, data = overrange_waves.photodiodes(1e-3, 5e-4)
    assert names == ["time", "v(pd_0)", "v(pd_98)", "v(pd_99)"]
    assert np.all(np.diff(data[:, 0]) > 0)
