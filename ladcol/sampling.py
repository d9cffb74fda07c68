"""Figures of the LADCOL column sampling bench."""

import argparse
import sys
from dataclasses import dataclass

from ladcol.column import CYCLE, SLOT, format_value
from ladcol.waveforms import WaveformError, Waveforms

SAMPLE_AT = 7.5e-9
SAMPLE_TOLERANCE = 20e-12
CLOCK_WINDOW = 2e-9
BIT_HELD = (0.5e-9, 9.5e-9)
Q_READ = 2e-9
RAIL_MARGIN = 0.1
MIN_EDGES = 1
PROBE_WINDOW = (90e-9, 250e-9)
LOAD_TOLERANCE = 0.05


@dataclass
class Edge:
    """A slot in which a column line swings from one rail to the other."""

    column: str
    row: int
    cycle: int
    rising: bool
    opposed: bool
    valid: float
    margin: float


def parse_list(text, kind=str):
    try:
        items = [kind(item) for item in text.split(",") if item]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of {kind.__name__}: {text}") from None
    if not items:
        raise argparse.ArgumentTypeError("empty list")
    return items


def one_edge(waves, name, start, stop, rising=True):
    """The single rising or falling crossing of half supply between start and stop."""
    times = waves.edges(name, rising=rising, after=start)
    times = times[times < stop]
    if times.size != 1:
        raise WaveformError(f"{waves.source}: {name} crosses half supply {times.size} times "
                            f"from {start * 1e9:.2f} ns to {stop * 1e9:.2f} ns, not once")
    return float(times[0])


def first_edge(waves, name, start, stop, rising):
    times = waves.edges(name, rising=rising, after=start)
    times = times[times < stop]
    return float(times[0]) if times.size else None


def load_ratio(waves):
    """The extracted cell's charge on COL over the probe's ramp against the load model's."""
    start, stop = PROBE_WINDOW
    cell = waves.integral("i_probe_cell", start, stop)
    model = waves.integral("i_probe_load", start, stop)
    if abs(model) < 1e-18:
        raise WaveformError(f"{waves.source}: the load probe drew no charge")
    return cell / model


def measure(waves, rows, columns, first, last):
    """Bits caught by the flip-flops against the bits driven, cycles first to last."""
    names = ["vdd", "sclk"] + [f"clk_{row}" for row in rows]
    for column in columns:
        names += [f"col_{column}_0", f"out_{column}", f"q_{column}"]
        names += [f"bit_{column}_{row}" for row in rows]
    waves.require(names + ["i_probe_cell", "i_probe_load"])
    if waves.end < (last + 1) * CYCLE:
        raise WaveformError(f"{waves.source}: ends at {waves.end * 1e6:.3f} us, before cycle {last} is over")
    supply = float(waves.signal("vdd")[0])

    # Compare the extracted cell's COL load with the load of the other rows
    ratio = load_ratio(waves)
    if abs(ratio - 1) > LOAD_TOLERANCE:
        raise WaveformError(f"{waves.source}: the extracted cell loads COL {ratio:.3f} times the "
                            f"bench's row load, outside 1 +- {LOAD_TOLERANCE}")

    # Read every slot: the bit driven, the bit caught and where the line stood
    slots = []
    for cycle in range(first, last + 1):
        for row in rows:
            nominal = cycle * CYCLE + row * SLOT
            clock = one_edge(waves, f"clk_{row}", nominal - CLOCK_WINDOW, nominal + CLOCK_WINDOW)
            sample = one_edge(waves, "sclk", clock, clock + SLOT)
            if abs(sample - clock - SAMPLE_AT) > SAMPLE_TOLERANCE:
                raise WaveformError(f"{waves.source}: the flip-flops sample {(sample - clock) * 1e9:.3f} ns "
                                    f"after row {row}'s clock in cycle {cycle}, not {SAMPLE_AT * 1e9:.1f} ns")
            slot = {"row": row, "cycle": cycle, "clock": clock, "sample": sample}
            for column in columns:
                levels = waves.window(f"bit_{column}_{row}", clock + BIT_HELD[0], clock + BIT_HELD[1])
                bits = levels > 0.5 * supply
                if bits.min() != bits.max():
                    raise WaveformError(f"{waves.source}: row {row}'s bit in column {column} changes inside "
                                        f"its slot in cycle {cycle}")
                line = float(waves.value(f"col_{column}_0", [clock])[0])
                caught = bool(waves.logic(f"q_{column}", [sample + Q_READ])[0])
                slot[column] = (bool(bits[0]), caught, line)
            slots.append(slot)

    # Time each swing of a line that starts from a rail
    edges = []
    for previous, slot in zip(slots, slots[1:]):
        for column in columns:
            before, driven = previous[column][0], slot[column][0]
            if driven == before:
                continue
            line = slot[column][2]
            rail = supply if before else 0.0
            if abs(line - rail) > RAIL_MARGIN * supply:
                continue
            opposed = all(slot[other][0] != previous[other][0] and slot[other][0] != driven
                          for other in columns if other != column)
            crossing = first_edge(waves, f"out_{column}", slot["clock"], slot["clock"] + SLOT, driven)
            if crossing is None:
                valid, margin = SLOT, slot["sample"] - slot["clock"] - SLOT
            else:
                valid, margin = crossing - slot["clock"], slot["sample"] - crossing
            edges.append(Edge(column, slot["row"], slot["cycle"], driven, opposed, valid, margin))

    # Require both swings of every line against the opposite swing beside it
    for column in columns:
        for rising in (True, False):
            count = sum(1 for edge in edges if edge.column == column and edge.rising == rising and edge.opposed)
            if count < MIN_EDGES:
                direction = "rising" if rising else "falling"
                raise WaveformError(f"{waves.source}: column {column} has {count} {direction} swings from a rail "
                                    f"against the opposite swing beside it, fewer than {MIN_EDGES}")

    figures = {}
    wrong = {column: sum(1 for slot in slots if slot[column][0] != slot[column][1]) for column in columns}
    figures["wrong_bits"] = sum(wrong.values())
    for column in columns:
        figures[f"wrong_bits_{column}"] = wrong[column]
    figures["slots"] = len(slots) * len(columns)
    figures["edges"] = len(edges)
    figures["col_valid_ns"] = max(edge.valid for edge in edges) * 1e9
    figures["setup_margin_ns"] = min(edge.margin for edge in edges) * 1e9
    for column in columns:
        for rising, name in ((True, "rise"), (False, "fall")):
            own = [edge.valid for edge in edges if edge.column == column and edge.rising == rising]
            figures[f"col_valid_{column}_{name}_ns"] = max(own) * 1e9
    figures["col_load_ratio"] = ratio
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ladcol.sampling", description=__doc__)
    parser.add_argument("file", help="waveform file written by wrdata")
    parser.add_argument("--rows", type=lambda text: parse_list(text, int), required=True,
                        help="active rows in slot order, such as 96,97,98,99")
    parser.add_argument("--columns", type=parse_list, default=["a", "b"], help="column names, such as a,b")
    parser.add_argument("--cycles", required=True, help="first and last cycle judged, such as 1:3")
    arguments = parser.parse_args(argv)
    try:
        first, last = (int(part) for part in arguments.cycles.split(":"))
    except ValueError:
        parser.error(f"--cycles takes first:last, not {arguments.cycles}")
    if not 0 <= first <= last:
        parser.error("--cycles needs 0 <= first <= last")

    try:
        print(f"sampling: reading {arguments.file}", flush=True)
        waves = Waveforms.read(arguments.file)
        print(f"sampling: {waves.time.size} points to {waves.end * 1e6:.3f} us", flush=True)
        figures = measure(waves, arguments.rows, arguments.columns, first, last)
    except WaveformError as error:
        print(f"sampling: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {format_value(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
