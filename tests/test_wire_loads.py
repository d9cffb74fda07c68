"""Estimated wire loads against an extracted pixel."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "wire_loads"

spec = importlib.util.spec_from_file_location("wire_loads", ROOT / "layout" / "wire_loads.py")
wire_loads = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wire_loads)


def rows():
    cells = wire_loads.subcircuits((CASES / "cells.spice").read_text())
    totals = wire_loads.extracted((CASES / "extracted.spice").read_text())
    return {net: (estimate, total) for net, estimate, total, _ in wire_loads.compare(wire_loads.estimates(cells), totals)}


def test_nets_take_the_path_of_instances():
    table = rows()
    print("wire loads:", table)
    assert set(table) == {"in", "out", "node", "xcore_inner", "xcore_xone_mid", "xcore_xtwo_mid", "xcore_xthree_mid"}


def test_estimates_sum_ground_and_coupling_capacitors():
    table = rows()
    assert table["xcore_xone_mid"][0] == pytest.approx(3e-15)
    assert table["node"][0] == pytest.approx(4e-15)
    assert table["xcore_xtwo_mid"][0] == pytest.approx(3e-15)
    assert table["xcore_inner"][0] == pytest.approx(1.5e-15)
    assert table["out"][0] == pytest.approx(1e-15)


def test_extraction_counts_couplings_on_both_nets():
    table = rows()
    assert table["xcore_xone_mid"][1] == pytest.approx(5e-15)
    assert table["in"][1] == pytest.approx(1e-15)
    assert table["node"][1] == pytest.approx(3.4e-15)
    assert table["xcore_xtwo_mid"][1] == pytest.approx(3e-15)
    assert table["xcore_xthree_mid"][1] == pytest.approx(2.5e-15)


def test_scale_letters():
    assert wire_loads.value("2.5f") == pytest.approx(2.5e-15)
    assert wire_loads.value("1p") == pytest.approx(1e-12)
    assert wire_loads.value("3e-15") == pytest.approx(3e-15)
    with pytest.raises(wire_loads.NetlistError):
        wire_loads.value("2 fF")


def test_missing_net_fails():
    cells = wire_loads.subcircuits((CASES / "cells.spice").read_text())
    text = (CASES / "extracted.spice").read_text().replace("C2 xcore_xtwo_mid VSS 2.9e-15\n", "")
    text = text.replace("C4 node xcore_xtwo_mid 0.1e-15\n", "")
    with pytest.raises(wire_loads.NetlistError):
        wire_loads.compare(wire_loads.estimates(cells), wire_loads.extracted(text))


def test_cells_without_the_drawn_pixel_fail():
    text = (CASES / "cells.spice").read_text()
    cells = wire_loads.subcircuits(text[:text.index(".subckt ladcol_pixel IN")])
    with pytest.raises(wire_loads.NetlistError):
        wire_loads.estimates(cells)


def test_instance_with_wrong_net_count_fails():
    text = (CASES / "cells.spice").read_text().replace("Xcore IN OUT VSS node", "Xcore IN OUT VSS")
    with pytest.raises(wire_loads.NetlistError):
        wire_loads.estimates(wire_loads.subcircuits(text))


def test_netlist_without_pixel_fails():
    with pytest.raises(wire_loads.NetlistError):
        wire_loads.extracted(".subckt other A B\nC0 A B 1f\n.ends\n")


def test_comparator_bench_carries_the_pixel_wiring():
    """The comparator bench copies the pixel's wire loads on EN, STB, OUTP and OUTN; both must agree."""
    pixel = wire_loads.subcircuits((ROOT / "cells" / "ladcol_pixel_core.spice").read_text())["ladcol_pixel_core"]
    bench = wire_loads.subcircuits((ROOT / "benches" / "blocks" / "comparator.sp").read_text())["channel"]

    def loads(lines):
        return {(f[1].lower(), f[2].lower()): wire_loads.value(f[3]) for f in lines if f[0].lower().startswith("cw_")}

    copied = loads(bench["lines"])
    drawn = {nets: amount for nets, amount in loads(pixel["lines"]).items()
             if set(nets) <= {"en", "stb", "outp", "outn", "vss"}}
    print("bench:", copied, "pixel:", drawn)
    assert copied and copied == drawn
