"""Synthetic two-frame column runs for the overrange measurement."""

from pathlib import Path

import numpy as np

import column_waves

FRAME = 128
LEAD = 0.5e-6
STEP = 1e-9
PD_LEVELS = {0: (0.18, 0.27), 98: (0.45, 0.45), 99: (0.38, 0.38)}


def simulate(first, second):
    """Names, data and the two frames' known answers for benches run back to back."""
    names, data, truth_first = column_waves.simulate(first)
    second_names, second_data, truth_second = column_waves.simulate(second)
    if second_names != names:
        raise ValueError("both frames need the same rows")

    # Shift the second run behind the first and drop its opening points
    # The second run's first pulses start at time zero, where the ideal
    # waveforms have no settled edges, and lie in its reset anyway.
    offset = first.cycles * column_waves.CYCLE
    second_data = second_data[second_data[:, 0] > LEAD].copy()
    second_data[:, 0] += offset
    return names, np.vstack([data, second_data]), (truth_first, truth_second), offset


def photodiodes(end, offset):
    """PD nodes that step once at the frame boundary, with row 0 recovering."""
    times = np.array([0.0, offset, offset + STEP, end])
    columns = [times]
    for row, (before, after) in PD_LEVELS.items():
        columns.append(np.array([before, before, after, after]))
    return ["time"] + [f"v(pd_{row})" for row in PD_LEVELS], np.column_stack(columns)


def make(folder, first, second):
    """Write column.dat and pd.dat into a folder; returns the two frames' answers and the offset."""
    folder = Path(folder)
    names, data, truths, offset = simulate(first, second)
    column_waves.write(folder / "column.dat", names, data)
    pd_names, pd_data = photodiodes(data[-1, 0], offset)
    column_waves.write(folder / "pd.dat", pd_names, pd_data)
    return truths, offset
