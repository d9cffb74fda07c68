"""Dark-current correction from the dark row's reads."""

import numbers

DARK_BITS = 24
CYCLE_BITS = 32
FIELDS = {"rd_dark": DARK_BITS, "rd_cycles": CYCLE_BITS}

# A window longer than one turn of the dark accumulator can hide a whole wrap of
# it, so such a window gives no number. At 1 MHz that is 16.7 s between reads.
LONGEST_WINDOW = 2 ** DARK_BITS


class DarkReadError(ValueError):
    """A read of the dark row that is garbled, missing or cannot give a density."""


def register(read, field):
    """One register of a read, checked against its width."""
    if not hasattr(read, "get"):
        raise DarkReadError(f"read {read!r} is not a set of registers")
    if field not in read:
        raise DarkReadError(f"read has no {field}")
    value = read[field]
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise DarkReadError(f"{field} is {value!r}, not a whole number")
    value = int(value)
    if not 0 <= value < 2 ** FIELDS[field]:
        raise DarkReadError(f"{field} is {value}, outside its {FIELDS[field]} bits")
    return value


def whole(value, what, low, high=None):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise DarkReadError(f"{what} is {value!r}, not a whole number")
    if value < low or (high is not None and value > high):
        raise DarkReadError(f"{what} is {value}, outside {low} to {high if high is not None else 'any'}")
    return int(value)


def window(first, second):
    """Dark ones and cycles between two reads, across the registers' wraps."""
    ones = (register(second, "rd_dark") - register(first, "rd_dark")) % 2 ** DARK_BITS
    cycles = (register(second, "rd_cycles") - register(first, "rd_cycles")) % 2 ** CYCLE_BITS
    if cycles == 0:
        raise DarkReadError("no cycles between the two reads")
    if cycles >= LONGEST_WINDOW:
        raise DarkReadError(f"{cycles} cycles between the reads, the dark count may have wrapped unseen")
    if ones > cycles:
        raise DarkReadError(f"{ones} dark ones in {cycles} cycles, more than one a cycle")
    return ones, cycles


def dark_count(first, second, frame_cycles):
    """n_d, the count that the dark current adds to a row over FRAME_CYCLES counted cycles."""
    frame_cycles = whole(frame_cycles, "frame length", 1)
    ones, cycles = window(first, second)
    return frame_cycles * ones / cycles


def corrected(count, first, second, frame_cycles):
    """A row's count N over FRAME_CYCLES counted cycles, less the dark current's share."""
    frame_cycles = whole(frame_cycles, "frame length", 1)
    count = whole(count, "row count", 0, frame_cycles)
    return count - dark_count(first, second, frame_cycles)
