# LADCOL pixel LVS netlist
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BLOCKS = ["ladcol_clkbuf", "ladcol_integrator", "ladcol_comparator", "ladcol_dac", "ladcol_coldrv", "ladcol_pixel_core", "ladcol_pixel"]
OUTPUT = ROOT / "build" / "lvs" / "ladcol_pixel.spice"


def strip_wire_loads(text):
    # drop estimated wire loads, which the extraction brings instead
    kept = [line for line in text.splitlines() if not re.match(r"\s*Cw_", line, re.IGNORECASE)]
    return "\n".join(kept) + "\n"


def main():
    parts = ["* LADCOL pixel for LVS, built from cells/ without estimated wire loads\n"]
    for block in BLOCKS:
        source = ROOT / "cells" / f"{block}.spice"
        print(f"lvs_netlist: reading {source.relative_to(ROOT)}")
        parts.append(strip_wire_loads(source.read_text()))
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    OUTPUT.write_text("\n".join(parts))
    print(f"lvs_netlist: wrote {OUTPUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
