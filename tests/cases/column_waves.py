"""Synthetic column bench waveforms from ideal first-order pixel loops."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

CYCLE = 1e-6
SLOT = 10e-9
ROWS = 100
EDGE = 0.2e-9
SCLK_DELAY = 7.5e-9
LOGIC_DELAY = 0.5e-9
MARK_DELAY = 0.2e-9
DRIVER_DELAY = 1e-9
HOLD_DELAY = 15e-9
FULL_SCALE_CROSSING = 0.5e-6
READ_WINDOW = 100e-9
MAX_STEP = 5e-9

VDD = 1.8
C_INT = 530e-15
Q_PKT = 80e-15
VREF = 0.75
VRST = 0.675
BIAS_LEVELS = {"vbd": 0.55, "vcas": 1.1, "vrst": VRST, "vref": VREF}


@dataclass
class ColumnBench:
    """An ideal column run: reset, guard cycle, F counted cycles, spare cycle, reset and read-back."""

    rows: dict
    frame: int = 32
    guard_cycle: int = 2
    rise_early: bool = False
    flip: tuple = ()
    sample_late: bool = False
    count_offset: dict = field(default_factory=dict)
    read_rows: list = None
    alone: bool = False
    sclk_shift: float = 0.0
    mark_slips: dict = field(default_factory=dict)
    guard_packet: bool = False
    stray_packet: bool = False
    vint_offset: dict = field(default_factory=dict)
    ivdd_base: float = 5e-6
    ivdd_pulse: float = 20e-6
    i_foot: float = 70e-6
    i_foot_reset: float = 1e-3
    bias_bumps: dict = field(default_factory=lambda: {"vbd": 0.4e-3, "vcas": 1e-3, "vrst": 2e-3})
    reset_dip: float = 30e-3
    neighbour: dict = None
    neighbour_flip: tuple = ()
    neighbour_level: float = None
    neighbour_reads: list = None
    neighbour_count_offset: dict = field(default_factory=dict)
    skew: float = 10e-12

    # Place the frame
    @property
    def release(self):
        return self.guard_cycle * CYCLE - SLOT + SCLK_DELAY + LOGIC_DELAY

    @property
    def rerise(self):
        cycle = self.guard_cycle + self.frame + (1 if self.rise_early else 2)
        return cycle * CYCLE - SLOT + SCLK_DELAY + LOGIC_DELAY

    @property
    def cycles(self):
        return self.guard_cycle + self.frame + 4

    @property
    def done_time(self):
        return (self.guard_cycle + self.frame + 1) * CYCLE + 2 * SLOT + SCLK_DELAY + LOGIC_DELAY

    def pulse(self, row, cycle):
        start = cycle * CYCLE + row * SLOT
        return start, start + SLOT

    def in_reset(self, time):
        return time < self.release or time > self.rerise

    def sample_point(self, row, pulse):
        return self.pulse(row, self.guard_cycle + pulse)[1] + 20e-9


@dataclass
class Truth:
    """Known answers of a synthetic run."""

    bits: dict
    counts: dict
    neighbour_counts: dict
    nstar: dict
    vint_start: dict
    dvint: dict
    dvpkt: float
    supply_ua: float
    excursions_mv: dict

    def ones(self, row, first, last):
        return int(sum(self.bits[row][first:last + 1]))


def _digital(changes, initial=0.0, high=VDD):
    """Points of a logic signal from (time, level) changes with finite edges."""
    times, values = [0.0], [initial * high]
    level = initial
    for time, new in sorted(changes):
        if new == level:
            continue
        times += [time - EDGE / 2, time + EDGE / 2]
        values += [level * high, new * high]
        level = new
    return np.array(times), np.array(values)


def _intervals(spans, high=VDD):
    """Points of a logic signal high over (start, stop) spans, merging spans that touch."""
    changes = []
    for start, stop in sorted(spans):
        if changes and abs(changes[-1][0] - start) < 1e-15:
            changes.pop()
        else:
            changes.append((start, 1))
        changes.append((stop, 0))
    return _digital(changes, high=high)


def _pulses(spans, height):
    """Points of a trapezoidal current holding height between each (start, stop)."""
    times, values = [0.0], [0.0]
    for start, stop in spans:
        times += [start, start + EDGE, stop - EDGE, stop]
        values += [0.0, height, height, 0.0]
    return np.array(times), np.array(values)


def simulate(bench):
    """Waveform names, data and known answers of a bench."""
    signals = {}
    end = bench.cycles * CYCLE
    frame, guard = bench.frame, bench.guard_cycle

    # Draw the reset and the decimator's slot-0 mark
    # The mark is high from the slot-0 clock edge to the slot-1 edge of each
    # cycle, delayed as the co-simulation's output and bridge delay it.
    signals["vdd"] = (np.array([0.0, end]), np.array([VDD, VDD]))
    signals["pix_rst"] = _digital([(bench.release, 0), (bench.rerise, 1)], initial=1)
    marks = []
    for cycle in range(bench.cycles):
        rise = cycle * CYCLE + SCLK_DELAY + MARK_DELAY + bench.sclk_shift + bench.mark_slips.get(cycle, 0.0)
        marks.append((rise, rise + SLOT))
    if not bench.alone:
        signals["slot_mark"] = _intervals(marks)
        signals["frame_done"] = _intervals([(bench.done_time, bench.done_time + SLOT)])

        # Draw the slot clock itself for benches/crossings/overrange.py, which reads it
        edges = [cycle * CYCLE + slot * SLOT + SCLK_DELAY for cycle in range(bench.cycles) for slot in range(ROWS)]
        signals["sclk"] = _intervals([(edge, edge + SLOT / 2) for edge in edges])

    # Run the pixel loops
    bits, packets, column_spans, sample_spans = {}, {}, [], []
    for row, current_na in bench.rows.items():
        current = current_na * 1e-9
        bits[row], packets[row] = [], []
        decided, removed = 0, 0
        for cycle in range(bench.cycles):
            start, stop = bench.pulse(row, cycle)
            if bench.in_reset(start):
                decided, removed = 0, 0
                continue
            bit = decided | int(bench.guard_packet and cycle == guard)
            if cycle >= guard:
                bits[row].append(bit)
            if bit:
                packets[row].append((start, stop))
                removed += 1
            vint = VRST + (current * (stop - bench.release) - removed * Q_PKT) / C_INT
            decided = int(vint > VREF)

            # Draw the column line and the decimator's registered sample
            shown = bit ^ int((row, cycle - guard) in bench.flip)
            if shown:
                column_spans.append((start + DRIVER_DELAY, stop + DRIVER_DELAY))
                late = SLOT if bench.sample_late else 0.0
                sample_spans.append((start + SCLK_DELAY + LOGIC_DELAY + late,
                                     stop + SCLK_DELAY + LOGIC_DELAY + late))

        signals[f"clk_{row}"] = _intervals([bench.pulse(row, cycle) for cycle in range(bench.cycles)])
        # A packet's worth of charge half a cycle after the middle pulse's, outside every window
        spans = list(packets[row])
        if bench.stray_packet:
            start = bench.pulse(row, guard + frame // 2)[0] + CYCLE / 2
            spans = sorted(spans + [(start, start + SLOT)])
        signals[f"ipkt_{row}"] = _pulses(spans, Q_PKT / (SLOT - EDGE))
        base = bench.ivdd_base + 0.01e-6 * current_na
        supply_times, supply_pulses = _pulses([bench.pulse(row, cycle) for cycle in range(bench.cycles)],
                                              bench.ivdd_pulse)
        signals[f"ivdd_{row}"] = (supply_times, supply_pulses + base)
    if not bench.alone:
        signals["col"] = _intervals(column_spans)
        signals["sample"] = _intervals(sample_spans)

    # Drive column B's rows as pixels at 0 or full scale would
    # A row's bit changes with its hold stage, 15 ns after its clock rises.
    neighbour_counts = {}
    if bench.neighbour is not None:
        line_spans = []
        for row, bit in bench.neighbour.items():
            changes, driven = [], []
            guard_end = bench.pulse(row, guard)[1]
            for cycle in range(bench.cycles):
                start, stop = bench.pulse(row, cycle)
                value = bit
                if bench.in_reset(start) or cycle == guard:
                    value = 0
                elif cycle == guard + 1 and guard_end - bench.release < FULL_SCALE_CROSSING:
                    value = 0
                value ^= int((row, cycle - guard) in bench.neighbour_flip)
                if cycle >= guard:
                    driven.append(value)
                changes.append((start - CYCLE + HOLD_DELAY, value))
                if value:
                    line_spans.append((start + DRIVER_DELAY, stop + DRIVER_DELAY))
            signals[f"bit_b_{row}"] = _digital(changes)
            signals[f"clk_far_{row}"] = _intervals([(start + bench.skew, stop + bench.skew)
                                                    for start, stop in (bench.pulse(row, cycle)
                                                                        for cycle in range(bench.cycles))])
            neighbour_counts[row] = sum(driven[1:frame + 1])
        if bench.neighbour_level is None:
            signals["col_b"] = _intervals(line_spans)
        else:
            signals["col_b"] = (np.array([0.0, end]), np.full(2, bench.neighbour_level))

    # Draw supply and bias lines
    reset_spans = [(0.0, bench.release), (bench.rerise, end)]
    foot_times, foot_values = _pulses(reset_spans, bench.i_foot_reset)
    signals["i_foot"] = (foot_times, foot_values + bench.i_foot)
    bump_start = bench.sample_point(min(bench.rows), frame // 2)
    for line, level in BIAS_LEVELS.items():
        bump = bench.bias_bumps.get(line, 0.0)
        times, values = _pulses([(bump_start, bump_start + 100e-9)], bump)
        if line == "vrst":
            dip_times, dip_values = _pulses(reset_spans, -bench.reset_dip)
            times, values = _merge(times, values, dip_times, dip_values)
        signals[line] = (times, values + level)

    # Read back the counts, column A's rows and then B's
    counts = {row: sum(bits[row][1:frame + 1]) for row in bench.rows}
    read_rows = list(bench.rows) if bench.read_rows is None else bench.read_rows
    neighbour_reads = list(bench.neighbour or ()) if bench.neighbour_reads is None else bench.neighbour_reads
    reads = [(row, 0) for row in read_rows] + [(row, 1) for row in neighbour_reads]
    first_read = (guard + frame + 2) * CYCLE + READ_WINDOW
    selections = [(first_read + index * READ_WINDOW, row, column) for index, (row, column) in enumerate(reads)]
    selections.append((first_read + len(reads) * READ_WINDOW, 0, 0))
    stores = ({row: count + bench.count_offset.get(row, 0) for row, count in counts.items()},
              {row: count + bench.neighbour_count_offset.get(row, 0) for row, count in neighbour_counts.items()})
    if not bench.alone:
        for bit in range(7):
            signals[f"rd_row_{bit}"] = _digital([(time, (row >> bit) & 1) for time, row, _ in selections])
        signals["rd_col_0"] = _digital([(time, column) for time, _, column in selections])
        for bit in range(13):
            changes = []
            for time, row, column in [(bench.done_time, 0, 0)] + selections:
                value = stores[column].get(row, 0)
                changes.append((time + SCLK_DELAY + LOGIC_DELAY, (value >> bit) & 1))
            signals[f"rd_count_{bit}"] = _digital(changes)

    # Put every breakpoint on one time axis, with at most 5 ns between points as in the bench
    steps = np.arange(0.0, end, MAX_STEP) if bench.alone else []
    grid = np.unique(np.concatenate([times for times, _ in signals.values()] + [steps, [end]]))
    grid = grid[(grid >= 0) & (grid <= end)]
    names = ["time"] + list(signals)
    columns = [grid] + [np.interp(grid, times, values) for times, values in signals.values()]

    # Integrate each row's net current on that axis
    for row, current_na in bench.rows.items():
        pkt_times, pkt_values = signals[f"ipkt_{row}"]
        packet = np.interp(grid, pkt_times, pkt_values)
        charge = np.concatenate(([0.0], np.cumsum(np.diff(grid) * 0.5 * (packet[1:] + packet[:-1]))))
        vint = VRST + (current_na * 1e-9 * (grid - bench.release) - charge) / C_INT
        vint[(grid <= bench.release) | (grid > bench.rerise + EDGE)] = VRST
        vint += bench.vint_offset.get(row, 0.0)
        names.append(f"vint_{row}")
        columns.append(vint)

    truth = _truth(bench, bits, counts, neighbour_counts)
    return names, np.column_stack(columns), truth


def _merge(times_a, values_a, times_b, values_b):
    grid = np.unique(np.concatenate([times_a, times_b]))
    return grid, np.interp(grid, times_a, values_a) + np.interp(grid, times_b, values_b)


def _truth(bench, bits, counts, neighbour_counts):
    frame = bench.frame
    nstar = {row: frame * current * 1e-9 * CYCLE / Q_PKT for row, current in bench.rows.items()}
    vint_start, dvint = {}, {}
    for row, current in bench.rows.items():
        current *= 1e-9
        vint_start[row] = VRST + current * (bench.sample_point(row, 0) - bench.release) / C_INT
        dvint[row] = (current * frame * CYCLE - counts[row] * Q_PKT) / C_INT
    pixel = max(bench.ivdd_base + 0.01e-6 * current + bench.ivdd_pulse * (SLOT - EDGE) / CYCLE
                for current in bench.rows.values())
    supply_ua = (pixel + bench.i_foot / ROWS) * 1e6
    excursions = {line: bench.bias_bumps.get(line, 0.0) * 1e3 for line in ("vbd", "vcas", "vrst")}
    return Truth(bits, counts, neighbour_counts, nstar, vint_start, dvint, Q_PKT / C_INT, supply_ua, excursions)


def write(path, names, data):
    """Write a waveform file as wrdata does with wr_singlescale and wr_vecnames."""
    path = Path(path)
    np.savetxt(path, data, fmt="%.12e", header=" ".join(names), comments="")
    return path


def make(path, bench):
    """Simulate a bench and write its waveform file; returns the known answers."""
    names, data, truth = simulate(bench)
    write(path, names, data)
    return truth


def read_figures(text):
    """Figures printed as "name = value" lines."""
    figures = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures
