# LADCOL pixel couplings on quiet nets
import argparse
import pathlib
import sys

from wire_loads import PIXEL, NetlistError, subcircuits, value

QUIET = {"vint": "V_int", "xcore_xint_mirror": "M2 drain (mirror)", "pd": "PD"}

# nets driven by logic, which swing from rail to rail
RAIL_TO_RAIL = {"clk", "rst", "col", "xcore_rstb", "xcore_en", "xcore_stb", "xcore_bit", "xcore_outp", "xcore_outn"}
RAIL_TO_RAIL_BLOCKS = ("xcore_xclk_", "xcore_xdrv_", "xcore_xdac_", "xcore_xcmp_")
NOT_RAIL_TO_RAIL = {"xcore_xdac_tail", "xcore_xcmp_tail", "xcore_xcmp_pre_a", "xcore_xcmp_pre_b",
                    "xcore_xcmp_track", "xcore_xcmp_track_p", "xcore_xcmp_track_n"}


def swings(net):
    if net in NOT_RAIL_TO_RAIL:
        return False
    # unnamed nets are the legs of the EN delay resistor, between EN and dly
    return net in RAIL_TO_RAIL or net.startswith(RAIL_TO_RAIL_BLOCKS) or net.startswith("net_")


def couplings(text):
    """Capacitance between each quiet net and every other net of the flat pixel."""
    blocks = subcircuits(text)
    if PIXEL not in blocks:
        raise NetlistError(f"no {PIXEL} subcircuit in the extracted netlist")
    table = {net: {} for net in QUIET}
    for fields in blocks[PIXEL]["lines"]:
        if fields[0][0].lower() != "c":
            continue
        if len(fields) < 4:
            raise NetlistError(f"unparsed capacitor: {' '.join(fields)}")
        first, second, amount = fields[1].lower(), fields[2].lower(), value(fields[3])
        for quiet, other in ((first, second), (second, first)):
            if quiet in table:
                table[quiet][other] = table[quiet].get(other, 0.0) + amount
    for net, row in table.items():
        if not row:
            raise NetlistError(f"no capacitance on {net} in the extracted netlist")
    return table


def main():
    parser = argparse.ArgumentParser(description="coupling from nets that swing rail to rail onto the pixel's quiet nets")
    parser.add_argument("netlist", type=pathlib.Path, help="extracted ladcol_pixel netlist")
    arguments = parser.parse_args()
    try:
        table = couplings(arguments.netlist.read_text())
    except (OSError, NetlistError) as error:
        print(f"couplings: {error}", file=sys.stderr)
        return 1

    # one block a quiet net, rail-to-rail nets first
    for quiet, name in QUIET.items():
        row = table[quiet]
        loud = sorted(((amount, net) for net, amount in row.items() if swings(net)), reverse=True)
        print(f"{name} ({quiet}): {sum(row.values()) * 1e15:.2f} fF in all, "
              f"{sum(a for a, _ in loud) * 1e15:.3f} fF to nets that swing rail to rail")
        for amount, net in loud:
            print(f"  {net:<26}{amount * 1e18:>9.0f} aF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
