"""Figures of the LADCOL column bench."""

import argparse
import sys
from dataclasses import dataclass, field

import numpy as np

from ladcol.waveforms import WaveformError, Waveforms

ROWS = 100
SLOT = 10e-9
CYCLE = ROWS * SLOT
SAMPLE_DELAY = 20e-9
PACKET_LEAD = 2e-9
PACKET_TAIL = 10e-9
CLEARLY_NONZERO = 0.25
CHARGE_FLOOR = 5e-15
DECIMATOR_SAMPLE_DELAY = 5e-9
READ_MARGIN = 1e-9
READ_WINDOW_MIN = 20e-9
MARK_DELAY = 0.2e-9
MARK_TOLERANCE = 0.1e-9
BAND_MARGIN = 0.02
STRAY_CHARGE_MAX = 0.25
STRAY_BIN = 20e-9
BIAS_LINES = ("vbd", "vcas", "vrst")
PIXEL_COLUMNS = ["time", "vdd", "pix_rst", "i_foot", "vbd", "vcas", "vrst", "vref"]
SHARED_COLUMNS = PIXEL_COLUMNS + ["slot_mark", "col", "sample", "frame_done"]
READ_COLUMNS = [f"rd_row_{bit}" for bit in range(7)] + [f"rd_count_{bit}" for bit in range(13)]


@dataclass
class Row:
    """One active row over one frame; index k of each array is pulse k."""

    row: int
    current_na: float
    rises: np.ndarray
    falls: np.ndarray
    samples: np.ndarray
    vint: np.ndarray
    charges: np.ndarray
    packets: np.ndarray = field(default=None)
    n: int = 0
    dvint: float = 0.0
    dvpkt: float = 0.0
    nstar: float = 0.0
    column_count: int = 0
    decimator_count: int = 0
    slot_errors: int = 0


def row_columns(row):
    return [f"clk_{row}", f"vint_{row}", f"ipkt_{row}", f"ivdd_{row}"]


def parse_rows(text):
    """Row currents from "row:current_nA" pairs separated by commas."""
    rows = {}
    for item in text.split(","):
        try:
            row_text, current_text = item.split(":")
            row, current = int(row_text), float(current_text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"bad row:current pair '{item}'") from None
        if not 0 <= row < ROWS:
            raise argparse.ArgumentTypeError(f"row {row} outside 0..{ROWS - 1}")
        if row in rows:
            raise argparse.ArgumentTypeError(f"row {row} given twice")
        rows[row] = current
    return rows


def find_pulses(waves, row, frame, frame_start):
    """Rising and falling edges of pulses 0..F of a row after the frame start."""
    clock = f"clk_{row}"
    rises = waves.edges(clock, rising=True, after=frame_start)
    if rises.size < frame + 1:
        raise WaveformError(f"{waves.source}: row {row} has {rises.size} pulses after the frame start, "
                            f"{frame + 1} needed (record truncated at {waves.end * 1e6:.3f} us?)")
    rises = rises[:frame + 1]

    all_falls = waves.edges(clock, rising=False, after=frame_start)
    after_rise = np.searchsorted(all_falls, rises, side="right")
    if after_rise[-1] >= all_falls.size:
        raise WaveformError(f"{waves.source}: row {row} pulse {frame} never falls "
                            f"(record truncated at {waves.end * 1e6:.3f} us)")
    return rises, all_falls[after_rise]


def measure_row(waves, row, current_na, frame, frame_start):
    rises, falls = find_pulses(waves, row, frame, frame_start)
    samples = falls + SAMPLE_DELAY

    # Check the record and the reset at the sample points
    if samples[-1] > waves.end:
        raise WaveformError(f"{waves.source}: record ends at {waves.end * 1e6:.4f} us, before row {row}'s "
                            f"last sample point at {samples[-1] * 1e6:.4f} us")
    for pulse in (0, frame):
        if waves.logic("pix_rst", samples[pulse]):
            raise WaveformError(f"{waves.source}: pix_rst is high at row {row}'s sample point after pulse "
                                f"{pulse} ({samples[pulse] * 1e6:.4f} us)")

    charges = np.array([waves.integral(f"ipkt_{row}", rise - PACKET_LEAD, fall + PACKET_TAIL)
                        for rise, fall in zip(rises, falls)])
    vint = waves.value(f"vint_{row}", samples)
    return Row(row, current_na, rises, falls, samples, vint, charges)


def packet_threshold(charges):
    """Charge above which a pulse holds a packet.

    Charges above a quarter of the largest one (and above a small floor) are
    clearly packets; the threshold is half of their median.
    """
    largest = np.max(charges) if charges.size else 0.0
    clear = charges[charges > max(CLEARLY_NONZERO * largest, CHARGE_FLOOR)]
    if clear.size == 0:
        return np.inf
    return 0.5 * float(np.median(clear))


def score_row(result, frame, threshold, dvpkt=None):
    """N, dV_int, dV_pkt and N* of a row.

    A row with too few packets of its own to measure dV_pkt takes it from
    other rows through dvpkt.
    """
    result.packets = result.charges > threshold
    counted = result.packets[1:]
    result.n = int(np.count_nonzero(counted))
    result.dvint = float(result.vint[frame] - result.vint[0])
    if dvpkt is not None:
        result.dvpkt = float(dvpkt)
        result.nstar = result.n + result.dvint / result.dvpkt
        return

    # Step k runs from sample point k to k + 1 and holds pulse k + 1's packet
    steps = np.diff(result.vint)
    with_packet, without_packet = steps[counted], steps[~counted]
    if with_packet.size == 0 or without_packet.size == 0:
        raise WaveformError(f"row {result.row}: dV_pkt needs cycles with and without a packet "
                            f"({with_packet.size} with, {without_packet.size} without)")
    result.dvpkt = float(np.mean(without_packet) - np.mean(with_packet))
    if result.dvpkt <= 0:
        raise WaveformError(f"row {result.row}: dV_pkt is {result.dvpkt * 1e3:.2f} mV, not positive")
    result.nstar = result.n + result.dvint / result.dvpkt


def check_frame(waves, result, frame, packet=None, guard=True):
    """Refuse a row whose loop did not run where the frame claims.

    The guard pulse must carry no packet, and between the two sample points
    no 20 ns outside the pulses may carry a quarter packet. V_int at every
    sample point must lie in the integrator band at full scale, VREF - dV_pkt
    to VREF + 2 dV_pkt, with a margin. A row with no packets of its own is
    judged against the packet charge given, and a row that is never reset
    may carry a packet in its guard pulse (guard False). Returns the largest
    charge found outside the pulses.
    """
    if guard and result.packets[0]:
        raise WaveformError(f"{waves.source}: row {result.row} has a packet in its guard pulse "
                            f"({result.charges[0] * 1e15:.2f} fC), the frame is not where pix_rst puts it")

    # Look for packet-sized charge between the pulses
    # Only short bins are compared, because the displacement current of the
    # pixel's wiring to DGND adds up to tens of fC over a frame but little in 20 ns.
    starts = np.arange(result.samples[0], result.samples[frame] - STRAY_BIN, STRAY_BIN / 2)
    charges = waves.integral(f"ipkt_{result.row}", starts, starts + STRAY_BIN)
    opens, closes = result.rises - PACKET_LEAD, result.falls + PACKET_TAIL
    latest = np.searchsorted(opens, starts + STRAY_BIN) - 1
    in_pulse = (latest >= 0) & (closes[np.maximum(latest, 0)] > starts)
    between = np.abs(np.where(in_pulse, 0.0, charges))
    largest = int(np.argmax(between))
    stray = float(between[largest])
    if packet is None:
        if not np.any(result.packets[1:]):
            raise WaveformError(f"{waves.source}: row {result.row} has no packet to judge its stray charge by")
        packet = float(np.median(result.charges[1:][result.packets[1:]]))
    if stray > STRAY_CHARGE_MAX * packet:
        raise WaveformError(f"{waves.source}: row {result.row}'s packet ammeter carries {stray * 1e15:.2f} fC "
                            f"in 20 ns at {starts[largest] * 1e6:.4f} us, outside its pulses, against a "
                            f"{packet * 1e15:.2f} fC packet")

    vref = waves.mean("vref", result.samples[0], result.samples[frame])
    low = vref - result.dvpkt - BAND_MARGIN
    high = vref + 2 * result.dvpkt + BAND_MARGIN
    outside = np.flatnonzero((result.vint < low) | (result.vint > high))
    if outside.size:
        pulse = int(outside[0])
        raise WaveformError(f"{waves.source}: row {result.row}'s V_int is {result.vint[pulse]:.4f} V at the sample "
                            f"point after pulse {pulse}, outside its band {low:.4f} V to {high:.4f} V")
    return stray


def slot_clock_rises(waves):
    """Rising edges of the decimator's slot clock, placed from its slot-0 mark.

    The co-simulated decimator runs its 10 ns slot clock inside Icarus and
    raises slot_mark at the edge of slot 0 in every cycle, one output delay
    and half a bridge edge before the mark crosses half the supply. Every mark
    must fall on the 1 us cycle grid of the first one.
    """
    marks = waves.edges("slot_mark", rising=True)
    if marks.size < 2:
        raise WaveformError(f"{waves.source}: slot_mark rises {marks.size} time(s), no slot clock to place")
    gaps = np.diff(marks)
    wrong = np.flatnonzero(np.abs(gaps - CYCLE) > MARK_TOLERANCE)
    if wrong.size:
        index = int(wrong[0])
        raise WaveformError(f"{waves.source}: slot_mark rises at {marks[index] * 1e6:.5f} us and "
                            f"{marks[index + 1] * 1e6:.5f} us, not one {CYCLE * 1e6:g} us cycle apart")

    # Extend the grid of the first edge over the whole record
    first = marks[0] - MARK_DELAY
    steps = np.arange(-np.floor(first / SLOT), np.floor((waves.end - first) / SLOT) + 1)
    return first + steps * SLOT


def check_counts(waves, result, frame, sclk_rises):
    """Compare the packet, the column line and the decimator sample in each counted pulse."""
    first = np.searchsorted(sclk_rises, result.rises[1:], side="left")
    last = np.searchsorted(sclk_rises, result.falls[1:], side="right")
    held = last - first
    if np.any(held != 1):
        pulse = int(np.flatnonzero(held != 1)[0]) + 1
        raise WaveformError(f"{waves.source}: row {result.row} pulse {pulse} holds {held[pulse - 1]} sclk "
                            f"rising edges, not exactly one")
    edges = sclk_rises[first]

    column_bits = waves.logic("col", edges)
    sample_bits = waves.logic("sample", edges + DECIMATOR_SAMPLE_DELAY)
    packet_bits = result.packets[1:frame + 1]
    disagree = (column_bits != packet_bits) | (sample_bits != column_bits)
    result.slot_errors = int(np.count_nonzero(disagree))
    result.column_count = int(np.count_nonzero(column_bits))


def read_decimator(waves, results, frame_start):
    """Counts read back from rd_count while rd_row names each row after frame_done."""
    done = waves.edges("frame_done", rising=True, after=frame_start)
    if done.size == 0:
        raise WaveformError(f"{waves.source}: frame_done never rises after the frame start")
    after_done = waves.time > done[0]

    half_supply = 0.5 * waves.signal("vdd")
    rd_row = sum((waves.signal(f"rd_row_{bit}") > half_supply).astype(int) << bit for bit in range(7))

    for result in results:
        selected = np.concatenate(([False], after_done & (rd_row == result.row), [False]))
        changes = np.flatnonzero(np.diff(selected.astype(int)))
        starts, stops = changes[0::2], changes[1::2] - 1
        lengths = waves.time[stops] - waves.time[starts] if starts.size else np.array([])
        if lengths.size == 0 or lengths.max() < READ_WINDOW_MIN:
            raise WaveformError(f"{waves.source}: no rd_row window of {READ_WINDOW_MIN * 1e9:.0f} ns or more "
                                f"for row {result.row} after frame_done")
        longest = int(np.argmax(lengths))
        read_time = waves.time[stops[longest]] - READ_MARGIN
        result.decimator_count = sum(int(waves.logic(f"rd_count_{bit}", read_time)) << bit for bit in range(13))


def row_at(results, current_na):
    for result in results:
        if abs(result.current_na - current_na) < 1e-9:
            return result
    return None


def measure(waves, rows, frame, report=print, alone=False):
    """All figures of one frame, in print order.

    With alone set, the bench has pixels on their bias and reset driver with
    no column line and no decimator, so the count check and the read-back are
    left out and no count_errors figure is given.
    """
    shared = PIXEL_COLUMNS if alone else SHARED_COLUMNS + READ_COLUMNS
    waves.require(shared + [name for row in rows for name in row_columns(row)])

    falls = waves.edges("pix_rst", rising=False)
    if falls.size == 0:
        raise WaveformError(f"{waves.source}: pix_rst never falls, no frame")
    frame_start = float(falls[0])
    report(f"column: frame starts at {frame_start * 1e6:.4f} us, {frame} counted cycles")

    # Measure each row and find packets over all of them
    results = [measure_row(waves, row, current, frame, frame_start) for row, current in sorted(rows.items())]
    threshold = packet_threshold(np.concatenate([result.charges for result in results]))
    report(f"column: packet threshold {threshold * 1e15:.2f} fC")
    for result in results:
        score_row(result, frame, threshold)
        stray = check_frame(waves, result, frame)
        report(f"column: row {result.row} in its band, at most {stray * 1e15:.3f} fC in 20 ns between pulses")

    # Check slots and read the decimator
    count_errors = None
    if alone:
        for result in results:
            report(f"column: row {result.row} at {result.current_na:g} nA: {result.n} packets, no column line")
    else:
        sclk_rises = slot_clock_rises(waves)
        for result in results:
            check_counts(waves, result, frame, sclk_rises)
        read_decimator(waves, results, frame_start)
        count_errors = sum(result.slot_errors + int(result.decimator_count != result.column_count)
                           for result in results)
        for result in results:
            report(f"column: row {result.row} at {result.current_na:g} nA: {result.n} packets, "
                   f"column {result.column_count}, decimator {result.decimator_count}, "
                   f"{result.slot_errors} disagreeing slots")

    # Average over F whole cycles from the earliest first sample point
    earliest = min(results, key=lambda result: result.samples[0])
    start, stop = earliest.samples[0], earliest.samples[frame]

    figures = {}
    sixty, ten, four = row_at(results, 60), row_at(results, 10), row_at(results, 4)
    if sixty and ten:
        figures["nstar_ratio_60_10"] = sixty.nstar / ten.nstar
    if four and sixty:
        figures["nstar_ratio_4_60"] = four.nstar / sixty.nstar
    if count_errors is not None:
        figures["count_errors"] = count_errors
    if sixty:
        figures["full_scale_na"] = 60 * frame / sixty.nstar

    pixel_supply = max(waves.mean(f"ivdd_{result.row}", start, stop) for result in results)
    shared_supply = waves.mean("i_foot", start, stop) / ROWS
    figures["supply_ua_per_channel"] = (pixel_supply + shared_supply) * 1e6

    # Compare rows that convert the same current, nearer row first
    for index, near in enumerate(results):
        for far in results[index + 1:]:
            if abs(near.current_na - far.current_na) < 1e-9:
                figures[f"nstar_diff_pct_{near.row}_{far.row}"] = 100 * (far.nstar / near.nstar - 1)

    for result in results:
        row = result.row
        counted = result.packets[1:]
        figures[f"n_{row}"] = result.n
        figures[f"nstar_{row}"] = result.nstar
        figures[f"dvint_{row}"] = result.dvint
        figures[f"dvpkt_{row}"] = result.dvpkt
        figures[f"vint_start_{row}"] = float(result.vint[0])
        figures[f"qpkt_fc_{row}"] = float(np.mean(result.charges[1:][counted])) * 1e15 if result.n else 0.0
    for line in BIAS_LINES:
        values = waves.window(line, start, stop)
        figures[f"{line}_excursion_mv"] = float(values.max() - values.min()) * 1e3
    return figures


def format_value(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{value:.6g}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ladcol.column", description=__doc__)
    parser.add_argument("file", help="waveform file written by wrdata")
    parser.add_argument("--rows", type=parse_rows, required=True, help="active rows as row:current_nA pairs")
    parser.add_argument("--frame", type=int, default=128, help="counted cycles F")
    parser.add_argument("--alone", action="store_true",
                        help="pixels on their bias and reset driver, with no column line or decimator")
    arguments = parser.parse_args(argv)
    if arguments.frame < 2:
        parser.error("--frame must be 2 or more")

    try:
        print(f"column: reading {arguments.file}", flush=True)
        waves = Waveforms.read(arguments.file)
        print(f"column: {waves.time.size} points to {waves.end * 1e6:.3f} us", flush=True)
        figures = measure(waves, arguments.rows, arguments.frame, alone=arguments.alone)
    except WaveformError as error:
        print(f"column: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {format_value(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
