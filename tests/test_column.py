"""Column bench measurement on synthetic waveforms."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tests" / "cases")]

import column_waves  # noqa: E402
from ladcol import column  # noqa: E402
from ladcol.waveforms import Waveforms  # noqa: E402
ROWS = {97: 4, 98: 60, 99: 10}
ROW_TEXT = "97:4,98:60,99:10"
FRAME = 37


def run(path, rows=ROW_TEXT, frame=FRAME, capsys=None):
    code = column.main([str(path), "--rows", rows, "--frame", str(frame)])
    captured = capsys.readouterr()
    return code, column_waves.read_figures(captured.out), captured.err


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    path = tmp_path_factory.mktemp("nominal") / "column.txt"
    truth = column_waves.make(path, column_waves.ColumnBench(rows=ROWS, frame=FRAME))
    return path, truth


# Known answers

def test_known_answers(nominal, capsys):
    path, truth = nominal
    code, figures, error = run(path, capsys=capsys)
    assert code == 0, error

    assert figures["count_errors"] == 0
    assert figures["nstar_ratio_60_10"] == pytest.approx(6.0, abs=1e-6)
    assert figures["nstar_ratio_4_60"] == pytest.approx(4 / 60, abs=1e-7)
    assert figures["full_scale_na"] == pytest.approx(80.0, abs=1e-5)
    assert figures["supply_ua_per_channel"] == pytest.approx(truth.supply_ua, abs=1e-4)
    for row in ROWS:
        assert abs(truth.dvint[row]) > 0.01, "choose F so that every row keeps a residue"
        assert figures[f"n_{row}"] == truth.counts[row]
        assert figures[f"nstar_{row}"] == pytest.approx(truth.nstar[row], abs=1e-5)
        assert figures[f"dvint_{row}"] == pytest.approx(truth.dvint[row], abs=1e-6)
        assert figures[f"dvpkt_{row}"] == pytest.approx(truth.dvpkt, abs=1e-6)
        assert figures[f"vint_start_{row}"] == pytest.approx(truth.vint_start[row], abs=1e-5)
        assert figures[f"qpkt_fc_{row}"] == pytest.approx(80.0, abs=1e-3)
    for line, excursion in truth.excursions_mv.items():
        assert figures[f"{line}_excursion_mv"] == pytest.approx(excursion, abs=1e-6)


def test_unequal_rows_in_both_orders(tmp_path, capsys):
    for rows in ({98: 60, 99: 10}, {98: 10, 99: 60}):
        path = tmp_path / f"rows_{rows[98]}_{rows[99]}.txt"
        truth = column_waves.make(path, column_waves.ColumnBench(rows=rows, frame=FRAME))
        text = ",".join(f"{row}:{current}" for row, current in rows.items())
        code, figures, error = run(path, rows=text, capsys=capsys)
        assert code == 0, error
        assert figures["nstar_ratio_60_10"] == pytest.approx(6.0, abs=1e-6)
        assert "nstar_ratio_4_60" not in figures
        for row in rows:
            assert figures[f"nstar_{row}"] == pytest.approx(truth.nstar[row], abs=1e-5)


def test_rows_of_equal_current_in_both_orders(tmp_path, capsys):
    # Give one row 1% more light than its label, so the figure's sign and size show
    for near, far, expected in ((30.0, 30.3, 1.0), (30.3, 30.0, 100 * (30.0 / 30.3 - 1))):
        path = tmp_path / f"equal_{near}_{far}.txt"
        truth = column_waves.make(path, column_waves.ColumnBench(rows={97: near, 99: far}, frame=FRAME))
        code, figures, error = run(path, rows="97:30,99:30", capsys=capsys)
        assert code == 0, error
        assert figures["nstar_diff_pct_97_99"] == pytest.approx(100 * (truth.nstar[99] / truth.nstar[97] - 1), abs=1e-6)
        assert figures["nstar_diff_pct_97_99"] == pytest.approx(expected, abs=0.05)
        assert "nstar_ratio_60_10" not in figures


def test_window_follows_a_frame_one_cycle_later(nominal, tmp_path, capsys):
    path = tmp_path / "later.txt"
    truth = column_waves.make(path, column_waves.ColumnBench(rows=ROWS, frame=FRAME, guard_cycle=3))
    code, figures, error = run(path, capsys=capsys)
    assert code == 0, error

    # Pulses 1..F, not 0..F-1 or 2..F+1
    shifted = [row for row in ROWS
               if truth.ones(row, 2, FRAME + 1) != truth.counts[row] or truth.ones(row, 0, FRAME - 1) != truth.counts[row]]
    assert shifted, "no row tells a shifted window from the right one"
    for row in ROWS:
        assert figures[f"n_{row}"] == truth.counts[row]
        assert figures[f"vint_start_{row}"] == pytest.approx(truth.vint_start[row], abs=1e-5)
        assert figures[f"nstar_{row}"] == pytest.approx(truth.nstar[row], abs=1e-5)


def test_frame_of_128_cycles(tmp_path, capsys):
    path = tmp_path / "frame128.txt"
    truth = column_waves.make(path, column_waves.ColumnBench(rows=ROWS, frame=128))
    code, figures, error = run(path, frame=128, capsys=capsys)
    assert code == 0, error
    assert figures["count_errors"] == 0
    assert figures["nstar_ratio_60_10"] == pytest.approx(6.0, abs=1e-6)
    assert figures["nstar_ratio_4_60"] == pytest.approx(4 / 60, abs=1e-7)
    for row in ROWS:
        assert figures[f"n_{row}"] == truth.counts[row]


def test_wrong_frame_length_is_seen(nominal, capsys):
    path, truth = nominal
    code, figures, error = run(path, frame=FRAME - 1, capsys=capsys)
    assert code == 0, error
    assert figures["count_errors"] > 0
    assert figures["nstar_98"] == pytest.approx(truth.nstar[98] * (FRAME - 1) / FRAME, abs=1e-5)


# Count check

@pytest.mark.parametrize("options, errors", [
    ({"flip": ((98, 5),)}, 2),
    ({"count_offset": {99: 1}}, 1),
    ({"count_offset": {97: -1, 98: 2}}, 2),
])
def test_count_errors(tmp_path, capsys, options, errors):
    path = tmp_path / "faulty.txt"
    column_waves.make(path, column_waves.ColumnBench(rows=ROWS, frame=FRAME, **options))
    code, figures, error = run(path, capsys=capsys)
    assert code == 0, error
    assert figures["count_errors"] == errors


def test_late_decimator_sample(tmp_path, capsys):
    path = tmp_path / "late.txt"
    column_waves.make(path, column_waves.ColumnBench(rows=ROWS, frame=FRAME, sample_late=True))
    code, figures, error = run(path, capsys=capsys)
    assert code == 0, error
    assert figures["count_errors"] > 0


# Waveforms that must fail

def test_pix_rst_high_at_last_sample_point(tmp_path, capsys):
    path = tmp_path / "early_reset.txt"
    column_waves.make(path, column_waves.ColumnBench(rows=ROWS, frame=FRAME, rise_early=True))
    code, figures, error = run(path, capsys=capsys)
    assert code == 1
    assert "pix_rst is high" in error and f"after pulse {FRAME}" in error
    assert not figures


def rewrite(source, target, edit):
    lines = Path(source).read_text().splitlines()
    Path(target).write_text("\n".join(edit(lines)) + "\n")
    return target


def drop_column(lines, name):
    index = lines[0].split().index(name)
    return [" ".join(field for number, field in enumerate(line.split()) if number != index) for line in lines]


def truncate(lines, end):
    return [lines[0]] + [line for line in lines[1:] if float(line.split()[0]) <= end]


def replace_field(lines, line_number, column_number, text):
    fields = lines[line_number].split()
    fields[column_number] = text
    return lines[:line_number] + [" ".join(fields)] + lines[line_number + 1:]


def test_missing_file(tmp_path, capsys):
    code, _, error = run(tmp_path / "absent.txt", capsys=capsys)
    assert code == 1
    assert "no such waveform file" in error


def test_empty_file(tmp_path, capsys):
    path = tmp_path / "empty.txt"
    path.write_text("")
    code, _, error = run(path, capsys=capsys)
    assert code == 1
    assert "no header line" in error


def test_missing_column(nominal, tmp_path, capsys):
    path = rewrite(nominal[0], tmp_path / "no_ipkt.txt", lambda lines: drop_column(lines, "ipkt_98"))
    code, _, error = run(path, capsys=capsys)
    assert code == 1
    assert "missing column(s) ipkt_98" in error


def test_truncated_record(nominal, tmp_path, capsys):
    bench = column_waves.ColumnBench(rows=ROWS, frame=FRAME)
    last_sample = bench.sample_point(99, FRAME)
    path = rewrite(nominal[0], tmp_path / "short.txt", lambda lines: truncate(lines, last_sample - 5e-9))
    code, _, error = run(path, capsys=capsys)
    assert code == 1
    assert "record ends" in error and "row 99" in error


def test_truncated_before_last_pulse(nominal, tmp_path, capsys):
    bench = column_waves.ColumnBench(rows=ROWS, frame=FRAME)
    path = rewrite(nominal[0], tmp_path / "shorter.txt",
                   lambda lines: truncate(lines, bench.sample_point(97, FRAME - 3)))
    code, _, error = run(path, capsys=capsys)
    assert code == 1
    assert "pulses after the frame start" in error


@pytest.mark.parametrize("text, phrase", [("abc", "unreadable value"), ("nan", "non-finite value")])
def test_garbled_value(nominal, tmp_path, capsys, text, phrase):
    path = rewrite(nominal[0], tmp_path / "garbled.txt", lambda lines: replace_field(lines, 500, 3, text))
    code, _, error = run(path, capsys=capsys)
    assert code == 1
    assert phrase in error


def test_short_line(nominal, tmp_path, capsys):
    def cut(lines):
        return lines[:700] + [" ".join(lines[700].split()[:-2])] + lines[701:]
    path = rewrite(nominal[0], tmp_path / "short_line.txt", cut)
    code, _, error = run(path, capsys=capsys)
    assert code == 1
    assert "unreadable value" in error


def test_missing_read_window(tmp_path, capsys):
    path = tmp_path / "unread.txt"
    column_waves.make(path, column_waves.ColumnBench(rows=ROWS, frame=FRAME, read_rows=[97, 98]))
    code, _, error = run(path, capsys=capsys)
    assert code == 1
    assert "no rd_row window" in error and "row 99" in error


def test_no_frame(nominal, tmp_path, capsys):
    def hold_reset(lines):
        index = lines[0].split().index("pix_rst")
        return [lines[0]] + [line for line in (replace_field([line], 0, index, "1.8")[0] for line in lines[1:])]
    path = rewrite(nominal[0], tmp_path / "no_frame.txt", hold_reset)
    code, _, error = run(path, capsys=capsys)
    assert code == 1
    assert "pix_rst never falls" in error


# Parts

def test_parse_rows():
    assert column.parse_rows("0:60,98:4,99:10") == {0: 60.0, 98: 4.0, 99: 10.0}
    for text in ("98", "98:x", "100:4", "98:4,98:10"):
        with pytest.raises(Exception):
            column.parse_rows(text)


def test_packet_threshold():
    charges = np.array([0.0, 80e-15, 0.2e-15, 79e-15, 81e-15, -0.1e-15])
    assert column.packet_threshold(charges) == pytest.approx(40e-15)
    assert column.packet_threshold(charges * 0.4) == pytest.approx(16e-15)
    assert column.packet_threshold(np.array([0.0, 1e-16, -1e-16])) == np.inf


def test_edges_interpolate(tmp_path):
    names = ["time", "vdd", "sclk"]
    data = np.array([[0.0, 1.8, 0.0], [1e-9, 1.8, 1.8], [2e-9, 1.8, 1.8], [3e-9, 1.8, 0.0]])
    waves = Waveforms(names, data)
    assert waves.edges("sclk", rising=True) == pytest.approx([0.5e-9])
    assert waves.edges("sclk", rising=False) == pytest.approx([2.5e-9])
    assert waves.integral("sclk", 0.0, 3e-9) == pytest.approx(1.8 * 2e-9)


def test_command_line(nominal):
    path, truth = nominal
    result = subprocess.run([sys.executable, "-m", "ladcol.column", str(path), "--rows", ROW_TEXT,
                             "--frame", str(FRAME)], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    figures = [line for line in lines if " = " in line]
    assert all(line.startswith("column:") for line in lines if " = " not in line)
    assert figures[0].startswith("nstar_ratio_60_10 = ")
    assert f"n_98 = {truth.counts[98]}" in figures


def test_command_line_rejects_bad_rows(nominal):
    result = subprocess.run([sys.executable, "-m", "ladcol.column", str(nominal[0]), "--rows", "98-60"],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 2
    assert "bad row:current pair" in result.stderr


# Slot clock placed from the decimator's mark

def test_slot_clock_half_a_slot_early_is_seen(tmp_path, capsys):
    path = tmp_path / "early_clock.txt"
    column_waves.make(path, column_waves.ColumnBench(rows=ROWS, frame=FRAME, sclk_shift=-5e-9))
    code, figures, error = run(path, capsys=capsys)
    assert code == 0, error
    assert figures["count_errors"] > 0


def test_missing_slot_mark(nominal, tmp_path, capsys):
    path = rewrite(nominal[0], tmp_path / "no_mark.txt", lambda lines: drop_column(lines, "slot_mark"))
    code, _, error = run(path, capsys=capsys)
    assert code == 1
    assert "missing column(s) slot_mark" in error


def test_slipped_slot_mark(tmp_path, capsys):
    path = tmp_path / "slipped.txt"
    column_waves.make(path, column_waves.ColumnBench(rows=ROWS, frame=FRAME, mark_slips={12: 3e-9}))
    code, figures, error = run(path, capsys=capsys)
    assert code == 1
    assert "not one 1 us cycle apart" in error
    assert not figures


def test_slot_clock_rises_on_the_grid(nominal):
    waves = Waveforms.read(nominal[0])
    rises = column.slot_clock_rises(waves)
    assert np.diff(rises) == pytest.approx(np.full(rises.size - 1, 10e-9), abs=1e-15)
    into_slot = (rises - rises[0]) % 10e-9
    assert np.abs(np.minimum(into_slot, 10e-9 - into_slot)).max() < 1e-13
    assert (rises[0] % 10e-9) == pytest.approx(column_waves.SCLK_DELAY, abs=1e-13)
    assert rises[-1] <= waves.end < rises[-1] + 10e-9


# Loops that did not run where the frame claims

@pytest.mark.parametrize("options, phrase", [
    ({"vint_offset": {98: 0.5}}, "outside its band"),
    ({"vint_offset": {99: -0.2}}, "outside its band"),
    ({"guard_packet": True}, "packet in its guard pulse"),
    ({"stray_packet": True}, "outside its pulses"),
])
def test_loop_out_of_place(tmp_path, capsys, options, phrase):
    path = tmp_path / "misplaced.txt"
    column_waves.make(path, column_waves.ColumnBench(rows=ROWS, frame=FRAME, **options))
    code, figures, error = run(path, capsys=capsys)
    assert code == 1
    assert phrase in error
    assert not figures


# Pixels alone, with no column line or decimator

ALONE_ROWS = {0: 60, 98: 4}
ALONE_TEXT = "0:60,98:4"


def run_alone(path, rows=ALONE_TEXT, frame=128, capsys=None):
    code = column.main([str(path), "--rows", rows, "--frame", str(frame), "--alone"])
    captured = capsys.readouterr()
    return code, column_waves.read_figures(captured.out), captured.err


@pytest.fixture(scope="module")
def alone(tmp_path_factory):
    path = tmp_path_factory.mktemp("alone") / "pixel.txt"
    truth = column_waves.make(path, column_waves.ColumnBench(rows=ALONE_ROWS, frame=128, alone=True))
    return path, truth


def test_alone_known_answer(alone, capsys):
    path, truth = alone
    code, figures, error = run_alone(path, capsys=capsys)
    assert code == 0, error
    assert figures["nstar_ratio_4_60"] == pytest.approx(4 / 60, abs=1e-7)
    assert figures["full_scale_na"] == pytest.approx(80.0, abs=1e-5)
    assert "count_errors" not in figures
    for row in ALONE_ROWS:
        assert abs(truth.dvint[row]) > 0.01, "choose F so that every row keeps a residue"
        assert figures[f"n_{row}"] == truth.counts[row]
        assert figures[f"nstar_{row}"] == pytest.approx(truth.nstar[row], abs=1e-5)


def test_alone_sees_twice_the_light(tmp_path, capsys):
    path = tmp_path / "double.txt"
    column_waves.make(path, column_waves.ColumnBench(rows={0: 60, 98: 8}, frame=128, alone=True))
    code, figures, error = run_alone(path, capsys=capsys)
    assert code == 0, error
    assert figures["nstar_ratio_4_60"] == pytest.approx(8 / 60, abs=1e-6)


def test_alone_swapped_clock_edges(alone, tmp_path, capsys):
    def invert(lines):
        index = lines[0].split().index("clk_98")
        edited = [lines[0]]
        for line in lines[1:]:
            fields = line.split()
            fields[index] = f"{column_waves.VDD - float(fields[index]):.12e}"
            edited.append(" ".join(fields))
        return edited
    path = rewrite(alone[0], tmp_path / "swapped.txt", invert)
    code, figures, error = run_alone(path, capsys=capsys)
    assert code == 1 or abs(figures["nstar_ratio_4_60"] - 4 / 60) > 1e-4


def test_alone_needs_no_column_line(alone, capsys):
    # The same file fails the column measurement, which needs the decimator's signals
    code, _, error = run(alone[0], rows=ALONE_TEXT, frame=128, capsys=capsys)
    assert code == 1
    assert "missing column(s) slot_mark" in error


@pytest.mark.parametrize("edit, phrase", [
    (lambda lines: drop_column(lines, "vint_98"), "missing column(s) vint_98"),
    (lambda lines: drop_column(lines, "pix_rst"), "missing column(s) pix_rst"),
    (lambda lines: replace_field(lines, 900, 5, "nan"), "non-finite value"),
    (lambda lines: replace_field(lines, 900, 5, "0.7.5"), "unreadable value"),
])
def test_alone_bad_input(alone, tmp_path, capsys, edit, phrase):
    path = rewrite(alone[0], tmp_path / "bad.txt", edit)
    code, figures, error = run_alone(path, capsys=capsys)
    assert code == 1
    assert phrase in error
    assert not figures


def test_alone_reset_high_at_last_sample(tmp_path, capsys):
    path = tmp_path / "early_reset.txt"
    column_waves.make(path, column_waves.ColumnBench(rows=ALONE_ROWS, frame=128, alone=True, rise_early=True))
    code, figures, error = run_alone(path, capsys=capsys)
    assert code == 1
    assert "pix_rst is high" in error and "after pulse 128" in error


def test_alone_command_line(alone):
    result = subprocess.run([sys.executable, "-m", "ladcol.column", str(alone[0]), "--rows", ALONE_TEXT,
                             "--frame", "128", "--alone"], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    figures = column_waves.read_figures(result.stdout)
    assert figures["nstar_ratio_4_60"] == pytest.approx(4 / 60, abs=1e-7)


# Column B beside A

WIDE_ROWS = {0: 60, 98: 4, 99: 10}
WIDE_TEXT = "0:60,98:4,99:10"
NEIGHBOUR = {0: 1, 98: 1, 99: 0}
NEIGHBOUR_TEXT = "0:1,98:1,99:0"


def run_wide(path, neighbour=NEIGHBOUR_TEXT, capsys=None):
    code = column.main([str(path), "--rows", WIDE_TEXT, "--frame", str(FRAME), "--neighbour", neighbour])
    captured = capsys.readouterr()
    return code, column_waves.read_figures(captured.out), captured.err


def make_wide(path, **options):
    options.setdefault("neighbour", NEIGHBOUR)
    return column_waves.make(path, column_waves.ColumnBench(rows=WIDE_ROWS, frame=FRAME, **options))


@pytest.fixture(scope="module")
def wide(tmp_path_factory):
    path = tmp_path_factory.mktemp("wide") / "column.txt"
    return path, make_wide(path)


def test_neighbour_known_answers(wide, capsys):
    path, truth = wide
    code, figures, error = run_wide(path, capsys=capsys)
    assert code == 0, error
    assert figures["count_errors"] == 0
    assert figures["neighbour_count_errors"] == 0
    assert figures["nstar_ratio_60_10"] == pytest.approx(6.0, abs=1e-6)

    # Row 0 decides 0 in its guard pulse, 12 ns after the release, and drives it in pulse 1
    assert figures["neighbour_count_0"] == FRAME - 1 == truth.neighbour_counts[0]
    assert figures["neighbour_count_98"] == FRAME
    assert figures["neighbour_count_99"] == 0
    assert figures["row_skew_ps"] == pytest.approx(10.0, abs=0.5)


def test_neighbour_quiet(tmp_path, capsys):
    path = tmp_path / "quiet.txt"
    make_wide(path, neighbour={0: 0, 98: 0, 99: 0})
    code, figures, error = run_wide(path, neighbour="0:0,98:0,99:0", capsys=capsys)
    assert code == 0, error
    assert figures["neighbour_count_errors"] == 0
    assert figures["neighbour_count_98"] == 0


@pytest.mark.parametrize("options, errors", [
    ({"neighbour_flip": ((98, 5),)}, 2),
    ({"neighbour_flip": ((0, 1),)}, 2),
    ({"neighbour_flip": ((0, 0),)}, 1),
    ({"neighbour_count_offset": {99: 1}}, 1),
])
def test_neighbour_count_errors(tmp_path, capsys, options, errors):
    path = tmp_path / "faulty.txt"
    make_wide(path, **options)
    code, figures, error = run_wide(path, capsys=capsys)
    assert code == 0, error
    assert figures["neighbour_count_errors"] == errors
    assert figures["count_errors"] == 0


def test_neighbour_bits_other_than_claimed(wide, capsys):
    code, figures, error = run_wide(wide[0], neighbour="0:1,98:0,99:0", capsys=capsys)
    assert code == 0, error
    # Row 98 disagrees in pulses 1 to F and in its count
    assert figures["neighbour_count_errors"] == FRAME + 1


@pytest.mark.parametrize("options, phrase", [
    ({"neighbour_level": column_waves.VDD}, "did not swing"),
    ({"neighbour_level": 0.9}, "not within 10% of a rail"),
    ({"neighbour_reads": [0, 98]}, "row 99 of column 1"),
    ({"skew": 0.4e-9}, "reaches the far columns"),
])
def test_neighbour_refusals(tmp_path, capsys, options, phrase):
    path = tmp_path / "refused.txt"
    make_wide(path, **options)
    code, figures, error = run_wide(path, capsys=capsys)
    assert code == 1
    assert phrase in error
    assert not figures


def test_neighbour_needs_its_columns(wide, tmp_path, capsys):
    path = rewrite(wide[0], tmp_path / "no_line.txt", lambda lines: drop_column(lines, "col_b"))
    code, _, error = run_wide(path, capsys=capsys)
    assert code == 1
    assert "missing column(s) col_b" in error

    code, _, error = run_wide(wide[0], neighbour="0:1,50:1", capsys=capsys)
    assert code == 1
    assert "row(s) 50 have no clock" in error


def test_parse_bits():
    assert column.parse_bits("0:1,98:1,99:0") == {0: 1, 98: 1, 99: 0}
    for text in ("98", "98:2", "100:1", "98:1,98:0"):
        with pytest.raises(Exception):
            column.parse_bits(text)
