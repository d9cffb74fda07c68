"""Synthetic sampling bench waveforms: two column lines, receivers and ideal flip-flops."""

from dataclasses import dataclass, field

import numpy as np

CYCLE = 1e-6
SLOT = 10e-9
VDD = 1.8
CLOCK_EDGE = 0.5e-9
LOGIC_EDGE = 0.2e-9
LINE_EDGE = 2e-9
OUT_EDGE = 0.1e-9
BIT_CHANGE = 15e-9
Q_DELAY = 0.3e-9
PROBE_RAMP = (100e-9, 120e-9)
PROBE_CHARGE = 40e-15 * VDD


@dataclass
class SamplingBench:
    """Rows 96 to 99 of two columns; bits[column][k] is the bit of rows[k] from cycle 1 on."""

    rows: tuple = (96, 97, 98, 99)
    bits: dict = field(default_factory=lambda: {"a": (0, 1, 1, 0), "b": (1, 0, 0, 1)})
    valid: dict = field(default_factory=lambda: {("a", True): 5.5e-9, ("a", False): 6.0e-9,
                                                 ("b", True): 5.7e-9, ("b", False): 6.2e-9})
    late: dict = field(default_factory=dict)
    cycles: int = 3
    sample_at: float = 7.5e-9
    load_ratio: float = 1.0
    bit_glitch: tuple = None

    def clock(self, row, cycle):
        return cycle * CYCLE + row * SLOT

    def bit(self, column, row, cycle):
        return self.bits[column][self.rows.index(row)] if cycle >= 1 else 0

    def valid_time(self, column, row, cycle, rising):
        return self.late.get((column, row, cycle), self.valid[(column, rising)])


def pwl(times, values, axis):
    order = np.argsort(times, kind="stable")
    return np.interp(axis, np.asarray(times)[order], np.asarray(values)[order])


def step_points(changes, start_level, edge):
    """Breakpoints of a level that moves to each new level around each change time."""
    times, values, level = [0.0], [start_level], start_level
    for time, new in sorted(changes):
        if new == level:
            continue
        times += [time - edge / 2, time + edge / 2]
        values += [level, new]
        level = new
    return times, values


def make(path, bench, drop=(), garble=False):
    """Write the bench's waveforms to path as wrdata would."""
    end = bench.cycles * CYCLE
    signals, breaks = {}, [0.0, end]

    # Row clocks and the flip-flops' clock
    for row in bench.rows:
        changes = []
        for cycle in range(bench.cycles):
            start = bench.clock(row, cycle)
            changes += [(start, VDD), (start + SLOT, 0.0)]
        signals[f"clk_{row}"] = step_points(changes, 0.0, CLOCK_EDGE)
    changes = []
    for cycle in range(bench.cycles):
        for row in bench.rows:
            start = bench.clock(row, cycle) + bench.sample_at
            changes += [(start, VDD), (start + SLOT / 2, 0.0)]
    signals["sclk"] = step_points(changes, 0.0, LOGIC_EDGE)

    # Bits, lines, receivers and flip-flops of each column
    for column in bench.bits:
        bit_levels = {}
        for row in bench.rows:
            changes = [(bench.clock(row, cycle) + BIT_CHANGE, VDD * bench.bit(column, row, cycle + 1))
                       for cycle in range(bench.cycles)]
            if bench.bit_glitch and bench.bit_glitch[:2] == (column, row):
                cycle = bench.bit_glitch[2]
                level = VDD * (1 - bench.bit(column, row, cycle))
                changes += [(bench.clock(row, cycle) + 3e-9, level),
                            (bench.clock(row, cycle) + 4e-9, VDD * bench.bit(column, row, cycle))]
                changes.sort()
            bit_levels[row] = step_points(changes, 0.0, LOGIC_EDGE)
            signals[f"bit_{column}_{row}"] = bit_levels[row]

        line, out, q = [], [], []
        level = 0
        for cycle in range(bench.cycles):
            for row in bench.rows:
                bit = bench.bit(column, row, cycle)
                clock = bench.clock(row, cycle)
                if bit != level:
                    valid = bench.valid_time(column, row, cycle, bool(bit))
                    line.append((clock + valid - 0.5e-9, VDD * bit))
                    out.append((clock + valid, VDD * bit))
                    level = bit
        signals[f"col_{column}_0"] = step_points(line, 0.0, LINE_EDGE)
        signals[f"out_{column}"] = step_points(out, 0.0, OUT_EDGE)
        out_times, out_values = signals[f"out_{column}"]
        for cycle in range(bench.cycles):
            for row in bench.rows:
                sample = bench.clock(row, cycle) + bench.sample_at
                caught = float(np.interp(sample, out_times, out_values) > VDD / 2)
                q.append((sample + Q_DELAY, VDD * caught))
        signals[f"q_{column}"] = step_points(q, 0.0, OUT_EDGE)

    # Load probe currents over the ramp
    ramp = PROBE_RAMP[1] - PROBE_RAMP[0]
    for name, charge in (("i_probe_load", PROBE_CHARGE), ("i_probe_cell", PROBE_CHARGE * bench.load_ratio)):
        current = -charge / ramp
        signals[name] = ([0.0, PROBE_RAMP[0], PROBE_RAMP[0] + 0.1e-9, PROBE_RAMP[1] - 0.1e-9, PROBE_RAMP[1]],
                         [0.0, 0.0, current, current, 0.0])
    signals["vdd"] = ([0.0], [VDD])

    # One time axis through every breakpoint, with a point each nanosecond
    for times, _ in signals.values():
        breaks += list(times)
    axis = np.unique(np.concatenate([np.asarray(breaks), np.arange(0.0, end, 1e-9)]))
    axis = axis[(axis >= 0) & (axis <= end)]

    names = ["time"] + [name for name in signals if name not in drop]
    columns = [axis] + [pwl(*signals[name], axis) for name in names[1:]]
    data = np.column_stack(columns)
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        for index, row in enumerate(data):
            text = " ".join(f"{value:.9e}" for value in row)
            if garble and index == len(data) // 2:
                text = text.replace("e", "x", 1)
            stream.write(text + "\n")
    return bench
