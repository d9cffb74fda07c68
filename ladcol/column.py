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
RAIL_MARGIN = 0.1
FULL_SCALE_CROSSING = 0.5e-6
SKEW_MAX = 0.25e-9
PIXEL_COLUMNS = ["time", "vdd", "pix_rst", "i_foot", "vbd", "vcas", "vrst", "vref"]
SHARED_COLUMNS = PIXEL_COLUMNS + ["slot_mark", "col", "sample", "frame_done"]
READ_COLUMNS = [f"rd_row_{bit}" for bit in range(7)] + ["rd_col_0"] + [f"rd_count_{bit}" for bit in range(13)]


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


@dataclass
class Neighbour:
    """One row of column B, driven with a fixed bit; index k of each array is pulse k."""

    row: int
    bit: int
    expected: np.ndarray
    driven: np.ndarray = field(default=None)
    line: np.ndarray = field(default=None)
    levels: np.ndarray = field(default=None)
    decimator_count: int = 0
    slot_errors: int = 0

    @property
    def expected_count(self):
        return int(np.count_nonzero(self.expected[1:]))


def row_columns(row):
    return [f"clk_{row}", f"vint_{row}", f"ipkt_{row}", f"ivdd_{row}"]


def neighbour_columns(row):
    return [f"bit_b_{row}", f"clk_far_{row}"]


def parse_pairs(text, convert, name):
    """A dict of row: value from "row:value" pairs separated by commas, each row once."""
    pairs = {}
    for item in text.split(","):
        try:
            row_text, value_text = item.split(":")
            row, value = int(row_text), convert(value_text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"bad row:{name} pair '{item}'") from None
        if not 0 <= row < ROWS:
            raise argparse.ArgumentTypeError(f"row {row} outside 0..{ROWS - 1}")
        if row in pairs:
            raise argparse.ArgumentTypeError(f"row {row} given twice")
        pairs[row] = value
    return pairs


def parse_rows(text):
    """Row currents from "row:current_nA" pairs separated by commas."""
    return parse_pairs(text, float, "current")


def parse_bits(text):
    """Column B's bits from "row:bit" pairs separated by commas."""
    bits = parse_pairs(text, int, "bit")
    for row, bit in bits.items():
        if bit not in (0, 1):
            raise argparse.ArgumentTypeError(f"bit {bit} of row {row} is neither 0 nor 1")
    return bits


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


def sample_edges(waves, rises, falls, sclk_rises, label, first_pulse=0):
    """The one slot clock edge inside each pulse."""
    first = np.searchsorted(sclk_rises, rises, side="left")
    last = np.searchsorted(sclk_rises, falls, side="right")
    held = last - first
    if np.any(held != 1):
        index = int(np.flatnonzero(held != 1)[0])
        raise WaveformError(f"{waves.source}: {label} pulse {index + first_pulse} holds {held[index]} sclk "
                            f"rising edges, not exactly one")
    return sclk_rises[first]


def check_counts(waves, result, frame, sclk_rises):
    """Compare the packet, the column line and the decimator sample in each counted pulse."""
    edges = sample_edges(waves, result.rises[1:], result.falls[1:], sclk_rises, f"row {result.row}", first_pulse=1)

    column_bits = waves.logic("col", edges)
    sample_bits = waves.logic("sample", edges + DECIMATOR_SAMPLE_DELAY)
    packet_bits = result.packets[1:frame + 1]
    disagree = (column_bits != packet_bits) | (sample_bits != column_bits)
    result.slot_errors = int(np.count_nonzero(disagree))
    result.column_count = int(np.count_nonzero(column_bits))


def read_decimator(waves, results, frame_start, column=0):
    """Counts read back from rd_count while rd_row and rd_col name each row after frame_done."""
    done = waves.edges("frame_done", rising=True, after=frame_start)
    if done.size == 0:
        raise WaveformError(f"{waves.source}: frame_done never rises after the frame start")
    after_done = waves.time > done[0]

    half_supply = 0.5 * waves.signal("vdd")
    rd_row = sum((waves.signal(f"rd_row_{bit}") > half_supply).astype(int) << bit for bit in range(7))
    rd_col = (waves.signal("rd_col_0") > half_supply).astype(int)

    for result in results:
        selected = np.concatenate(([False], after_done & (rd_row == result.row) & (rd_col == column), [False]))
        changes = np.flatnonzero(np.diff(selected.astype(int)))
        starts, stops = changes[0::2], changes[1::2] - 1
        lengths = waves.time[stops] - waves.time[starts] if starts.size else np.array([])
        if lengths.size == 0 or lengths.max() < READ_WINDOW_MIN:
            raise WaveformError(f"{waves.source}: no rd_row window of {READ_WINDOW_MIN * 1e9:.0f} ns or more "
                                f"for row {result.row} of column {column} after frame_done")
        longest = int(np.argmax(lengths))
        read_time = waves.time[stops[longest]] - READ_MARGIN
        result.decimator_count = sum(int(waves.logic(f"rd_count_{bit}", read_time)) << bit for bit in range(13))


def expected_bits(falls, bit, frame, frame_start):
    """Bits that a pixel converting 0 or full scale drives in pulses 0..F.

    The guard pulse carries the decision taken in reset, 0. A pixel at full
    scale passes VREF about 0.5 us after PIX_RST falls, so a row whose guard
    pulse ends sooner decides 0 there and drives it in pulse 1.
    """
    expected = np.full(frame + 1, bit, dtype=bool)
    expected[0] = False
    if falls[0] - frame_start < FULL_SCALE_CROSSING:
        expected[1] = False
    return expected


def check_neighbour(waves, bits, frame, frame_start, sclk_rises):
    """Compare column B's driven bits and line with the bits claimed, pulse by pulse.

    The bits are read at the decimator's sample edges. B's line must end every
    pulse, while its driver is still on, within a tenth of the supply of a
    rail, and end pulses at both rails in the counted cycles when the claim
    has rows of both bits, or the bench gives no figure.
    """
    results = []
    for row, bit in sorted(bits.items()):
        rises, falls = find_pulses(waves, row, frame, frame_start)
        edges = sample_edges(waves, rises, falls, sclk_rises, f"column B row {row}")
        result = Neighbour(row, bit, expected_bits(falls, bit, frame, frame_start))
        result.levels = waves.value("col_b", falls)
        supply = waves.value("vdd", falls)
        off_rail = np.flatnonzero((result.levels > RAIL_MARGIN * supply) & (result.levels < (1 - RAIL_MARGIN) * supply))
        if off_rail.size:
            pulse = int(off_rail[0])
            raise WaveformError(f"{waves.source}: column B's line ends row {row}'s pulse {pulse} at "
                                f"{result.levels[pulse]:.3f} V, not within {RAIL_MARGIN:.0%} of a rail")
        result.line = waves.logic("col_b", edges)
        result.driven = waves.logic(f"bit_b_{row}", edges)
        result.slot_errors = int(np.count_nonzero((result.line != result.expected) | (result.driven != result.expected)))
        results.append(result)

    # Require the swing in the counted cycles after the first
    if len({result.bit for result in results}) == 2:
        counted = np.concatenate([result.levels[2:] for result in results])
        supply = float(np.mean(waves.signal("vdd")))
        if counted.min() > RAIL_MARGIN * supply or counted.max() < (1 - RAIL_MARGIN) * supply:
            raise WaveformError(f"{waves.source}: column B's line did not swing, {counted.min():.3f} V to "
                                f"{counted.max():.3f} V at the ends of the pulses of rows "
                                f"{', '.join(str(result.row) for result in results)}")
    return results


def row_skew(waves, rows, frame_start):
    """Largest delay of a row clock from A and B's cells to the two far columns' cells."""
    worst = 0.0
    for row in rows:
        for rising in (True, False):
            near = waves.edges(f"clk_{row}", rising=rising, after=frame_start)
            far = waves.edges(f"clk_far_{row}", rising=rising, after=frame_start)
            if near.size == 0 or far.size == 0:
                raise WaveformError(f"{waves.source}: row {row}'s clock has no edge at one end of its row line")
            following = np.searchsorted(far, near - SLOT / 2)
            paired = following < far.size
            worst = max(worst, float(np.max(np.abs(far[following[paired]] - near[paired]))))
    if worst > SKEW_MAX:
        raise WaveformError(f"{waves.source}: the row clock reaches the far columns {worst * 1e12:.0f} ps after "
                            f"columns A and B, more than {SKEW_MAX * 1e12:.0f} ps")
    return worst


def row_at(results, current_na):
    for result in results:
        if abs(result.current_na - current_na) < 1e-9:
            return result
    return None


def measure(waves, rows, frame, report=print, alone=False, neighbour=None):
    """All figures of one frame, in print order.

    With alone set, the bench has pixels on their bias and reset driver with
    no column line and no decimator, so the count check and the read-back are
    left out and no count_errors figure is given. With neighbour, the bits
    that column B drives in its rows, B's line and counts are checked as well.
    """
    shared = PIXEL_COLUMNS if alone else SHARED_COLUMNS + READ_COLUMNS
    waves.require(shared + [name for row in rows for name in row_columns(row)])
    if neighbour:
        missing = sorted(set(neighbour) - set(rows))
        if missing:
            raise WaveformError(f"column B's row(s) {', '.join(map(str, missing))} have no clock in the bench")
        waves.require(["col_b"] + [name for row in neighbour for name in neighbour_columns(row)])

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

    # Check column B beside A, and the row clocks' skew along the row
    neighbour_errors, skew, neighbours = None, None, []
    if neighbour and not alone:
        neighbours = check_neighbour(waves, neighbour, frame, frame_start, sclk_rises)
        read_decimator(waves, neighbours, frame_start, column=1)
        neighbour_errors = sum(result.slot_errors + int(result.decimator_count != result.expected_count)
                               for result in neighbours)
        for result in neighbours:
            report(f"column: column B row {result.row} driving {result.bit}: {result.expected_count} ones expected, "
                   f"line {int(np.count_nonzero(result.line[1:]))}, decimator {result.decimator_count}, "
                   f"{result.slot_errors} disagreeing slots")
        skew = row_skew(waves, sorted(neighbour), frame_start)
        report(f"column: row clocks reach the far columns at most {skew * 1e12:.1f} ps after A and B")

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
    if neighbour_errors is not None:
        figures["neighbour_count_errors"] = neighbour_errors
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
    for result in neighbours:
        figures[f"neighbour_count_{result.row}"] = result.decimator_count
    if skew is not None:
        figures["row_skew_ps"] = skew * 1e12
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
    parser.add_argument("--neighbour", type=parse_bits,
                        help="column B's rows as row:bit pairs, the bit a pixel at 0 or full scale holds")
    arguments = parser.parse_args(argv)
    if arguments.frame < 2:
        parser.error("--frame must be 2 or more")

    try:
        print(f"column: reading {arguments.file}", flush=True)
        waves = Waveforms.read(arguments.file)
        print(f"column: {waves.time.size} points to {waves.end * 1e6:.3f} us", flush=True)
        figures = measure(waves, arguments.rows, arguments.frame, alone=arguments.alone,
                          neighbour=arguments.neighbour)
    except WaveformError as error:
        print(f"column: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {format_value(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
