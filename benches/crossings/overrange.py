# LADCOL overrange figures

import argparse
import sys

import numpy as np

from ladcol.column import (BIAS_LINES, READ_COLUMNS, READ_MARGIN, READ_WINDOW_MIN, SHARED_COLUMNS, check_counts,
                           measure_row, packet_threshold, row_columns, score_row)
from ladcol.waveforms import WaveformError, Waveforms

ROWS = {0: (100, 60), 98: (4, 4), 99: (10, 10)}
NEIGHBOURS = (98, 99)
FRAME = 128
FULL_SCALE_NA = 80


def decode_rows(waves):
    half_supply = 0.5 * waves.signal("vdd")
    return sum((waves.signal(f"rd_row_{bit}") > half_supply).astype(int) << bit for bit in range(7))


def decode_column(waves):
    return (waves.signal("rd_col_0") > 0.5 * waves.signal("vdd")).astype(int)


def read_counts(waves, frame_done, next_done):
    """Counts on the read port at the end of each row's first selection in column A after frame_done."""
    rd_row = decode_rows(waves)
    window = (waves.time > frame_done) & (waves.time < next_done) & (decode_column(waves) == 0)
    counts = {}
    for row in ROWS:
        selected = np.concatenate(([False], window & (rd_row == row), [False]))
        changes = np.flatnonzero(np.diff(selected.astype(int)))
        starts, stops = changes[0::2], changes[1::2] - 1
        lengths = waves.time[stops] - waves.time[starts]
        long_enough = np.flatnonzero(lengths >= READ_WINDOW_MIN)
        if long_enough.size == 0:
            raise WaveformError(f"{waves.source}: row {row} is never read for {READ_WINDOW_MIN * 1e9:.0f} ns "
                                f"between {frame_done * 1e6:.3f} and {next_done * 1e6:.3f} us")

        # Read while rd_row still names the row, one margin before it changes
        read_time = waves.time[stops[long_enough[0]]] - READ_MARGIN
        counts[row] = sum(int(waves.logic(f"rd_count_{bit}", read_time)) << bit for bit in range(13))
    return counts


def measure_frame(waves, photodiodes, index, frame_start, frame_done, next_done, figures):
    print(f"overrange: frame {index} starts at {frame_start * 1e6:.4f} us", flush=True)

    # Find packets in every row
    results = [measure_row(waves, row, currents[index - 1], FRAME, frame_start)
               for row, currents in sorted(ROWS.items())]
    threshold = packet_threshold(np.concatenate([result.charges for result in results]))
    sclk_rises = waves.edges("sclk", rising=True)
    counts = read_counts(waves, frame_done, next_done)
    print(f"overrange: frame {index} packet threshold {threshold * 1e15:.2f} fC", flush=True)

    for result in results:
        result.packets = result.charges > threshold
        check_counts(waves, result, FRAME, sclk_rises)
        result.decimator_count = counts[result.row]
        tag = f"f{index}_{result.row}"
        start, stop = result.samples[0], result.samples[FRAME]
        if stop > photodiodes.end:
            raise WaveformError(f"{photodiodes.source}: record ends at {photodiodes.end * 1e6:.4f} us, before "
                                f"row {result.row}'s last sample point in frame {index}")
        counted = result.packets[1:]
        figures[f"n_{tag}"] = int(np.count_nonzero(counted))
        figures[f"decimator_{tag}"] = result.decimator_count
        figures[f"count_errors_{tag}"] = result.slot_errors + int(result.decimator_count != result.column_count)
        figures[f"vint_start_{tag}"] = float(result.vint[0])
        figures[f"vint_end_{tag}"] = float(result.vint[FRAME])
        figures[f"vint_max_{tag}"] = float(waves.window(f"vint_{result.row}", start, stop).max())
        figures[f"pd_start_{tag}"] = float(photodiodes.value(f"pd_{result.row}", start))
        figures[f"pd_end_{tag}"] = float(photodiodes.value(f"pd_{result.row}", stop))

        # Score rows in range, and count the gaps of an overranged one
        # The first counted pulse carries the decision taken in the guard
        # cycle, so only pulses 2 to F tell whether the loop saturates.
        if result.current_na < FULL_SCALE_NA:
            score_row(result, FRAME, threshold)
            figures[f"nstar_{tag}"] = result.nstar
            figures[f"dvpkt_{tag}"] = result.dvpkt
        else:
            figures[f"empty_pulses_after_first_{tag}"] = int(np.count_nonzero(~counted[1:]))
        print(f"overrange: frame {index} row {result.row} at {result.current_na:g} nA: "
              f"{figures[f'n_{tag}']} packets, column {result.column_count}, decimator {result.decimator_count}, "
              f"{result.slot_errors} disagreeing slots", flush=True)

    figures[f"count_errors_f{index}"] = sum(figures[f"count_errors_f{index}_{row}"] for row in ROWS)

    # Form the ratios where every row converts in range
    nstar = {row: figures.get(f"nstar_f{index}_{row}") for row in ROWS}
    if None not in nstar.values():
        figures[f"nstar_ratio_60_10_f{index}"] = nstar[0] / nstar[99]
        figures[f"nstar_ratio_4_60_f{index}"] = nstar[98] / nstar[0]

    # Check the shared lines over the earliest row's frame
    earliest = min(results, key=lambda result: result.samples[0])
    start, stop = earliest.samples[0], earliest.samples[FRAME]
    for line in BIAS_LINES:
        values = waves.window(line, start, stop)
        figures[f"{line}_excursion_mv_f{index}"] = float(values.max() - values.min()) * 1e3


def compare_neighbours(figures):
    """Counts and N* of the neighbour rows beside the overranged row, against the frame after it."""
    changed = 0
    for row in NEIGHBOURS:
        changed += int(figures[f"n_f1_{row}"] != figures[f"n_f2_{row}"])
        figures[f"nstar_shift_pct_{row}"] = 100 * (figures[f"nstar_f1_{row}"] / figures[f"nstar_f2_{row}"] - 1)
    figures["neighbour_count_changes"] = changed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/crossings/overrange.py")
    parser.add_argument("file", help="waveform file written by wrdata, the harness's column.dat")
    parser.add_argument("photodiodes", help="waveform file of the photodiode nodes, pd.dat")
    arguments = parser.parse_args(argv)

    try:
        print(f"overrange: reading {arguments.file}", flush=True)
        waves = Waveforms.read(arguments.file)
        waves.require(SHARED_COLUMNS + READ_COLUMNS + [name for row in ROWS for name in row_columns(row)])
        print(f"overrange: {waves.time.size} points to {waves.end * 1e6:.3f} us", flush=True)
        print(f"overrange: reading {arguments.photodiodes}", flush=True)
        photodiodes = Waveforms.read(arguments.photodiodes)
        photodiodes.require([f"pd_{row}" for row in ROWS])

        # Find both frames and the frame_done pulse after each
        starts = waves.edges("pix_rst", rising=False)
        done = waves.edges("frame_done", rising=True)
        if starts.size < 2:
            raise WaveformError(f"{arguments.file}: {starts.size} frame starts, two needed")
        first_done, second_done = done[done > starts[0]], done[done > starts[1]]
        if second_done.size == 0:
            raise WaveformError(f"{arguments.file}: frame_done never rises after the second frame start")
        first_done, second_done = first_done[0], second_done[0]
        if first_done > starts[1]:
            raise WaveformError(f"{arguments.file}: frame_done never rises between the two frame starts")

        figures = {}
        measure_frame(waves, photodiodes, 1, starts[0], first_done, second_done, figures)
        measure_frame(waves, photodiodes, 2, starts[1], second_done, waves.end, figures)
        compare_neighbours(figures)
    except WaveformError as error:
        print(f"overrange: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
