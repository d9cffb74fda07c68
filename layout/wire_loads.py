# LADCOL pixel wire loads against extraction
import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
PIXEL = "ladcol_pixel"
CORE = "ladcol_pixel_core"
TOLERANCE = 0.2


class NetlistError(Exception):
    pass


def value(text):
    """SPICE number with an optional scale letter."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum]?)", text.lower())
    if not match:
        raise NetlistError(f"not a capacitance: {text}")
    return float(match.group(1)) * scales.get(match.group(2), 1.0)


def subcircuits(text):
    """Ports and body lines of every subcircuit in a netlist."""
    blocks = {}
    name = None
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            name = fields[1].lower()
            blocks[name] = {"ports": [port.lower() for port in fields[2:]], "lines": []}
        elif fields[0].lower() == ".ends":
            name = None
        elif name:
            blocks[name]["lines"].append(fields)
    return blocks


def estimates(cells):
    """Estimated loads of the pixel, keyed by the flat net names of its extraction."""
    if PIXEL not in cells:
        raise NetlistError(f"no {PIXEL} subcircuit in cells/")
    if CORE not in cells:
        raise NetlistError(f"no {CORE} subcircuit in cells/")
    loads = {}

    # walk down from the drawn cell, naming a block's own nets by the path of instances (xcore_xint_n)
    def visit(block, path, ports, where):
        def rename(net):
            return ports.get(net.lower(), f"{path}{net.lower()}")

        for fields in cells[block]["lines"]:
            name = fields[0].lower()
            if name.startswith("cw_"):
                for net in fields[1:3]:
                    flat = rename(net)
                    if flat not in ("vss", "vdd", "vdds", "vsss", "dgnd"):
                        loads.setdefault(flat, []).append((f"{where}{fields[0]}", value(fields[3])))
            elif name.startswith("x") and fields[-1].lower() in cells:
                child = fields[-1].lower()
                nets = [rename(net) for net in fields[1:-1] if "=" not in net]
                if len(nets) != len(cells[child]["ports"]):
                    raise NetlistError(f"{where}{fields[0]} gives {len(nets)} nets to {child}'s {len(cells[child]['ports'])} ports")
                visit(child, f"{path}{name}_", dict(zip(cells[child]["ports"], nets)), f"{where}{name}.")

    visit(PIXEL, "", {port: port for port in cells[PIXEL]["ports"]}, "")
    return loads


def extracted(text):
    """Total extracted capacitance on every net of the pixel."""
    blocks = subcircuits(text)
    if PIXEL not in blocks:
        raise NetlistError(f"no {PIXEL} subcircuit in the extracted netlist")
    totals = {}
    for fields in blocks[PIXEL]["lines"]:
        if fields[0][0].lower() != "c":
            continue
        if len(fields) < 4:
            raise NetlistError(f"unparsed capacitor: {' '.join(fields)}")
        amount = value(fields[3])
        for net in fields[1:3]:
            totals[net.lower()] = totals.get(net.lower(), 0.0) + amount
    if not totals:
        raise NetlistError("the extracted netlist holds no capacitors")
    return totals


def compare(loads, totals):
    rows = []
    for net in sorted(loads):
        if net not in totals:
            raise NetlistError(f"net {net} of the estimates is not in the extracted netlist")
        estimate = sum(amount for _, amount in loads[net])
        rows.append((net, estimate, totals[net], totals[net] / estimate - 1.0))
    return rows


def main():
    parser = argparse.ArgumentParser(description="compare the pixel's estimated wire loads with an extraction")
    parser.add_argument("netlist", type=pathlib.Path, help="extracted ladcol_pixel netlist")
    arguments = parser.parse_args()

    # read the block files and the extraction
    try:
        text = "\n".join(path.read_text() for path in sorted((ROOT / "cells").glob("*.spice")))
        rows = compare(estimates(subcircuits(text)), extracted(arguments.netlist.read_text()))
    except (OSError, NetlistError) as error:
        print(f"wire_loads: {error}", file=sys.stderr)
        return 1

    # print one row a net, flagging differences over the tolerance
    print(f"{'net':<22}{'estimate fF':>12}{'extracted fF':>14}{'difference':>12}")
    outside = 0
    for net, estimate, total, difference in rows:
        flag = "" if abs(difference) <= TOLERANCE else "  outside"
        outside += bool(flag)
        print(f"{net:<22}{estimate * 1e15:>12.2f}{total * 1e15:>14.2f}{difference * 100:>11.0f}%{flag}")
    print(f"wire_loads: {outside} of {len(rows)} nets differ from the extraction by more than {TOLERANCE:.0%}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
