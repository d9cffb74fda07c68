# LADCOL pixel LVS netlist
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BLOCKS = ["ladcol_clkbuf", "ladcol_integrator", "ladcol_comparator", "ladcol_dac", "ladcol_coldrv", "ladcol_pixel_core"]
TOPS = ["ladcol_pixel", "ladcol_pixel_dark"]
OUTPUT = ROOT / "build" / "lvs"


def strip_wire_loads(text):
    # drop estimated wire loads, which the extraction brings instead
    kept = [line for line in text.splitlines() if not re.match(r"\s*Cw_", line, re.IGNORECASE)]
    return "\n".join(kept) + "\n"


def main():
    OUTPUT.mkdir(parents=True, exist_ok=True)
    for top in TOPS:
        parts = [f"* LADCOL {top} for LVS, built from cells/ without estimated wire loads\n"]
        for block in BLOCKS + [top]:
            source = ROOT / "cells" / f"{block}.spice"
            print(f"lvs_netlist: reading {source.relative_to(ROOT)}")
            parts.append(strip_wire_loads(source.read_text()))
        output = OUTPUT / f"{top}.spice"
        output.write_text("\n".join(parts))
        print(f"lvs_netlist: wrote {output.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
