"""Column A's figures beside a quiet and a switching column B."""

import argparse
import sys
from pathlib import Path

LIMIT_PCT = 0.3
COMPARED = ("nstar_ratio_60_10", "nstar_ratio_4_60", "nstar_0", "nstar_98", "nstar_99")
COUNTED = ("count_errors", "neighbour_count_errors")
RUNS = {"quiet": "column_quiet", "switching": "column_switching"}


class CompareError(Exception):
    """A run that cannot be compared."""


def read_figures(path):
    """Figures printed as "name = value" lines by the column measurement."""
    if not path.is_file():
        raise CompareError(f"{path}: no such log, the run did not finish")
    figures = {}
    for line in path.read_text().splitlines():
        if " = " not in line or line.startswith("column:"):
            continue
        name, value = line.split(" = ", 1)
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            raise CompareError(f"{path}: unparsed figure line '{line}'") from None
    missing = [name for name in COMPARED + COUNTED if name not in figures]
    if missing:
        raise CompareError(f"{path}: no figure {', '.join(missing)}, the measurement refused the run")
    return figures


def compare(out, corner="tt"):
    """Rows of (figure, quiet, switching, change in %) and the largest change of the compared ones."""
    runs = {label: read_figures(Path(out) / "spec" / bench / corner / "post.log") for label, bench in RUNS.items()}
    rows, largest = [], 0.0
    for name in COMPARED:
        quiet, switching = runs["quiet"][name], runs["switching"][name]
        change = 100 * (switching / quiet - 1)
        largest = max(largest, abs(change))
        rows.append((name, quiet, switching, change))
    for name in COUNTED:
        rows.append((name, runs["quiet"][name], runs["switching"][name], None))
    return rows, largest


def table(rows):
    lines = ["| Figure of column A | B quiet | B switching | change |", "|---|---|---|---|"]
    for name, quiet, switching, change in rows:
        moved = "" if change is None else f"{change:+.4f}%"
        lines.append(f"| {name} | {quiet:.6g} | {switching:.6g} | {moved} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ladcol.wide_compare", description=__doc__)
    parser.add_argument("out", help="folder of the signoff sim run of benches/wide/wide.toml")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args(argv)

    print(f"wide_compare: reading the quiet and switching runs in {arguments.out}", flush=True)
    try:
        rows, largest = compare(arguments.out, arguments.corner)
    except CompareError as error:
        print(f"wide_compare: error: {error}", file=sys.stderr)
        return 1

    print(table(rows))
    errors = [name for name, quiet, switching, change in rows if change is None and (quiet or switching)]
    print(f"largest_change_pct = {largest:.6g}")
    if errors:
        print(f"wide_compare: count errors in {', '.join(errors)}", file=sys.stderr)
        return 1
    if largest > LIMIT_PCT:
        print(f"wide_compare: column A moved by {largest:.4f}%, more than {LIMIT_PCT}%", file=sys.stderr)
        return 1
    print(f"wide_compare: column A moved by at most {largest:.4f}%, within {LIMIT_PCT}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
