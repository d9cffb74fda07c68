# LADCOL coupling between neighbouring columns
import argparse
import collections
import os
import pathlib
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parent.parent
ROW_GDS = ROOT / "build" / "gds" / "ladcol_row.gds"
WORK = ROOT / "build" / "wide"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAGICRC = PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
DRC_DECK = PDK_ROOT / "sky130A" / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"
TIME_LIMIT_S = 600

CELL_WIDTH_UM = 160.0
ROWS = 100
COLUMNS = "ABC"
EDGES = {("A", "B"): "switching edges, B mirrored", ("B", "C"): "quiet edges, B mirrored"}
PORTS = ("PD", "CLK", "RST", "RST_DARK", "COL", "VREF", "VRST", "VBN", "VBD", "VCAS",
         "VDD", "VSS", "DGND", "VDDS", "VSSS")

# net pairs that the two-column bench carries as capacitors over the whole column
BENCH_PARAMETERS = {("A_COL", "B_COL"): "cc_col"}
BENCH_TOLERANCE = 0.05


class ExtractionError(Exception):
    pass


def run(command, log_path):
    print(f"wide_extract: {' '.join(map(str, command[:3]))} ...")
    with open(log_path, "w") as log:
        try:
            done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, cwd=WORK,
                                  timeout=TIME_LIMIT_S)
        except subprocess.TimeoutExpired:
            raise ExtractionError(f"{command[0]} did not finish within {TIME_LIMIT_S} s, see {log_path}")
    if done.returncode != 0:
        raise ExtractionError(f"{command[0]} exited {done.returncode}, see {log_path}")


# run the kit's DRC deck on the row, so that both abutments are checked
def drc(gds):
    report = WORK / "ladcol_row_drc.xml"
    report.unlink(missing_ok=True)
    run(["klayout", "-b", "-rd", f"input={gds}", "-rd", "top_cell=ladcol_row", "-rd", f"report={report}",
         "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", "thr=1", "-r", str(DRC_DECK)],
        WORK / "drc.log")
    if not report.exists():
        raise ExtractionError("the DRC deck wrote no report")
    items = ElementTree.parse(report).getroot().find("items")
    if items is None:
        raise ExtractionError("the DRC report has no items section")
    found = collections.Counter(item.findtext("category", "?").strip("'") for item in items)
    return found


# extract the row flat with Magic, capacitance only
def extract(gds):
    script = WORK / "extract.tcl"
    script.write_text(
        f"gds read {gds}\n"
        "load ladcol_row\n"
        "select top cell\n"
        f"extract path {WORK}\n"
        "extract all\n"
        "ext2spice lvs\n"
        "ext2spice cthresh 0\n"
        f"ext2spice -p {WORK} -o {WORK / 'ladcol_row.spice'}\n"
        "quit -noprompt\n")
    for stale in ("ladcol_row.ext", "ladcol_row.spice"):
        (WORK / stale).unlink(missing_ok=True)
    run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)], WORK / "magic.log")
    for made in ("ladcol_row.ext", "ladcol_row.spice"):
        if not (WORK / made).exists():
            raise ExtractionError(f"Magic wrote no {made}")
    return (WORK / "ladcol_row.ext").read_text(), (WORK / "ladcol_row.spice").read_text()


def value(text):
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}
    try:
        if text[-1].lower() in scale:
            return float(text[:-1]) * scale[text[-1].lower()]
        return float(text)
    except (ValueError, IndexError):
        raise ExtractionError(f"unparsed capacitance {text!r}")


def column_sets(ext_text):
    """Columns of each labelled net, from the labels that Magic found on one node."""
    scale = re.search(r"^scale\s+\S+\s+\S+\s+(\S+)", ext_text, re.M)
    if not scale:
        raise ExtractionError("no scale line in the .ext file")
    unit_um = float(scale.group(1)) * 1e-8
    columns = {f"{column}_{port}": {column} for column in COLUMNS for port in PORTS}
    equivalences = re.findall(r'^equiv\s+"(\S+)"\s+"(\S+)"', ext_text, re.M)

    # join the columns of labels on one node, over chains of equivalences
    changed = True
    while changed:
        changed = False
        for first, second in equivalences:
            union = columns.setdefault(first, set()) | columns.setdefault(second, set())
            if columns[first] != union or columns[second] != union:
                columns[first] = columns[second] = set(union)
                changed = True
    return columns, unit_um


def net_columns(net, columns, unit_um):
    if net in columns:
        return columns[net]
    position = re.match(r"^a_(-?\d+)_(-?\d+)#$", net)
    if not position:
        raise ExtractionError(f"net {net} is neither a port label nor one of Magic's positional names")
    x_um = int(position.group(1)) * unit_um
    index = int(x_um // CELL_WIDTH_UM)
    if not 0 <= index < len(COLUMNS):
        raise ExtractionError(f"net {net} lies at x {x_um:.1f} um, outside the row")
    return {COLUMNS[index]}


def couplings(ext_text, spice_text):
    """Capacitance between nets of different columns, for nets that belong to one column each."""
    columns, unit_um = column_sets(ext_text)
    missing = [port for port in ("COL", "VBD", "VRST", "CLK") if f"A_{port}" not in spice_text]
    if missing:
        raise ExtractionError(f"no {', '.join(missing)} of column A in the extracted netlist")
    pairs = collections.Counter()
    count = 0
    for line in spice_text.splitlines():
        fields = line.split()
        if not fields or fields[0][0].upper() != "C":
            continue
        if len(fields) < 4:
            raise ExtractionError(f"unparsed capacitor: {line}")
        count += 1
        first, second = fields[1], fields[2]
        first_columns = net_columns(first, columns, unit_um)
        second_columns = net_columns(second, columns, unit_um)
        if len(first_columns) != 1 or len(second_columns) != 1 or first_columns == second_columns:
            continue
        key = tuple(sorted((first, second), key=lambda net: sorted(net_columns(net, columns, unit_um))[0]))
        pairs[key] += value(fields[3])
    if count == 0:
        raise ExtractionError("no capacitor in the extracted netlist")
    shared = sorted(name for name, members in columns.items()
                    if len(members) > 1 and re.search(rf"(?<!\S){re.escape(name)}(?!\S)", spice_text))
    return pairs, shared, columns, unit_um


def harness_parameter(text, name):
    found = re.findall(rf"\b{name}\s*=\s*([0-9.eE+-]+[afpn]?)", text)
    if len(found) != 1:
        raise ExtractionError(f"expected one {name} in the harness, found {len(found)}")
    return value(found[0])


def main():
    parser = argparse.ArgumentParser(description="DRC and coupling of three abutted columns, the middle one mirrored")
    parser.add_argument("--harness", type=pathlib.Path, help="check the bench's coupling parameters in this deck")
    arguments = parser.parse_args()
    WORK.mkdir(parents=True, exist_ok=True)
    try:
        if not ROW_GDS.exists():
            raise ExtractionError(f"no {ROW_GDS.relative_to(ROOT)}, run the layout script with --row")
        violations = drc(ROW_GDS)
        if violations:
            for rule, amount in sorted(violations.items()):
                print(f"wide_extract: DRC {rule}: {amount}")
            raise ExtractionError(f"{sum(violations.values())} DRC violations in the abutted row")
        print("wide_extract: DRC of the abutted row is clean")
        ext_text, spice_text = extract(ROW_GDS)
        pairs, shared, columns, unit_um = couplings(ext_text, spice_text)

        # report each edge's couplings, largest first
        print(f"wide_extract: nets joined across columns: {', '.join(shared)}")
        results = {}
        for (left, right), edge in EDGES.items():
            mine = [(amount, first, second) for (first, second), amount in pairs.items()
                    if net_columns(first, columns, unit_um) | net_columns(second, columns, unit_um) == {left, right}]
            mine.sort(reverse=True)
            total = sum(amount for amount, _, _ in mine)
            print(f"{left}|{right} ({edge}): {total * 1e15:.3f} fF a row between the two columns' own nets")
            for amount, first, second in mine:
                if amount >= 1e-18:
                    print(f"  {first:<24}{second:<24}{amount * 1e18:>9.1f} aF a row"
                          f"{amount * ROWS * 1e15:>10.1f} fF a column")
            results.update({(first, second): amount for amount, first, second in mine})

        # compare the bench's capacitors with the extraction over the whole column
        if arguments.harness:
            text = arguments.harness.read_text()
            for pair, name in BENCH_PARAMETERS.items():
                extracted = results.get(pair, 0.0) * ROWS
                carried = harness_parameter(text, name)
                print(f"wide_extract: {name} in {arguments.harness.name} is {carried * 1e15:.1f} fF, "
                      f"extracted {extracted * 1e15:.1f} fF over {ROWS} rows")
                if extracted <= 0 or abs(carried / extracted - 1) > BENCH_TOLERANCE:
                    raise ExtractionError(f"{name} differs from the extraction by more than "
                                          f"{BENCH_TOLERANCE:.0%}")
    except (OSError, ExtractionError) as error:
        print(f"wide_extract: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
