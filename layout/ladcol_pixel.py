# LADCOL pixel layout
import pathlib
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS_DIR = ROOT / "build" / "gds"
PNG = ROOT / "layout" / "ladcol_pixel.png"

CELL_WIDTH = 160.0
CELL_HEIGHT = 100.0
GRID = 0.005
CENTROID_TOLERANCE = 0.1
IMPLANT_ENCLOSURE = 0.125  # n/psd.5a and 5b

# matched and sized devices, w and l in um
# Each mirror segment (w = 3 in the schematic) is drawn as two parallel halves, so that every
# step of both stacks can sit A B B A about the row centre.
MIRROR_HALF = (1.5, 18.75)
SINK_UNIT = (2.37, 5.0)
CASCODE = (2.0, 0.35)
CASCODE_DRIVER_P = (1.5, 0.15)
CASCODE_DRIVER_N = (0.84, 0.15)
GATE_NAND_P = (0.84, 0.15)
GATE_NAND_N = (1.68, 0.15)
C_INT = 16.0
C_BIAS = 14.0
C_DELAY = 2.5
R_DELAY = (0.35, 23.25)

NFET, NFET_LVT = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt"
PFET, PFET_LVT = "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt"
MIM, RES = "sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__res_high_po"

# devices: model, w, l (a MIM's side in both)
DEVICES = {
    # integrator
    "xint.M1A": (PFET, *MIRROR_HALF), "xint.M1B": (PFET, *MIRROR_HALF), "xint.M1C": (PFET, *MIRROR_HALF),
    "xint.M1D": (PFET, *MIRROR_HALF), "xint.M1E": (PFET, *MIRROR_HALF), "xint.M1F": (PFET, *MIRROR_HALF),
    "xint.M1G": (PFET, *MIRROR_HALF), "xint.M1H": (PFET, *MIRROR_HALF),
    "xint.M2A": (PFET, *MIRROR_HALF), "xint.M2B": (PFET, *MIRROR_HALF), "xint.M2C": (PFET, *MIRROR_HALF),
    "xint.M2D": (PFET, *MIRROR_HALF), "xint.M2E": (PFET, *MIRROR_HALF), "xint.M2F": (PFET, *MIRROR_HALF),
    "xint.M2G": (PFET, *MIRROR_HALF), "xint.M2H": (PFET, *MIRROR_HALF),
    "xint.MR": (NFET, 0.42, 0.5), "xint.MF": (PFET_LVT, 0.42, 0.5), "xint.MD": (PFET, 0.42, 0.5),
    "xint.CI": (MIM, C_INT, C_INT),
    # hold stage and DAC
    "xdac.MSA": (NFET, *SINK_UNIT), "xdac.MSB": (NFET, *SINK_UNIT), "xdac.MSC": (NFET, *SINK_UNIT),
    "xdac.MC": (NFET, *CASCODE), "xdac.DN": (NFET, *CASCODE_DRIVER_N), "xdac.DP": (PFET, *CASCODE_DRIVER_P),
    "xdac.IEN": (NFET, 0.42, 0.15), "xdac.NIP": (NFET, 1, 0.15), "xdac.NEP": (NFET, 1, 0.15),
    "xdac.NIN": (NFET, 1, 0.15), "xdac.NEN": (NFET, 1, 0.15), "xdac.NHP": (NFET, 0.42, 0.15),
    "xdac.NKP": (NFET, 0.42, 0.15), "xdac.NHN": (NFET, 0.42, 0.15), "xdac.NKN": (NFET, 0.42, 0.15),
    "xdac.BN1": (NFET, 0.42, 0.15), "xdac.BN2": (NFET, 0.42, 0.15), "xdac.GN1": (NFET, *GATE_NAND_N),
    "xdac.GN2": (NFET, *GATE_NAND_N), "xdac.IEP": (PFET, 0.84, 0.15), "xdac.PLP": (PFET, 0.42, 0.15),
    "xdac.PLN": (PFET, 0.42, 0.15), "xdac.BP1": (PFET, 1, 0.15), "xdac.BP2": (PFET, 1, 0.15),
    "xdac.GP1": (PFET, *GATE_NAND_P), "xdac.GP2": (PFET, *GATE_NAND_P),
    # comparator
    "xcmp.M0": (NFET, 4, 4), "xcmp.M1": (NFET_LVT, 4, 0.5), "xcmp.M2": (NFET_LVT, 4, 0.5),
    "xcmp.M3": (PFET_LVT, 1, 1), "xcmp.M4": (PFET_LVT, 1, 1), "xcmp.M5": (NFET, 1, 0.5),
    "xcmp.M6": (NFET, 1, 0.5), "xcmp.M7": (NFET, 0.42, 1), "xcmp.M8": (PFET_LVT, 1, 0.5),
    "xcmp.M9": (PFET_LVT, 1, 0.5), "xcmp.M10": (NFET, 0.42, 0.15), "xcmp.M11": (PFET, 1, 0.15),
    "xcmp.M12": (NFET, 0.42, 0.15), "xcmp.M13": (PFET, 1, 0.15), "xcmp.M14": (NFET, 0.42, 0.5),
    "xcmp.M15": (PFET, 1, 0.5), "xcmp.M16": (NFET, 0.42, 0.15), "xcmp.M17": (PFET, 1, 0.15),
    "xcmp.M18": (NFET, 0.42, 0.15), "xcmp.M19": (NFET, 0.42, 0.15), "xcmp.M20": (PFET, 0.42, 0.15),
    "xcmp.M21": (PFET, 0.42, 0.15), "xcmp.M22": (NFET, 0.42, 0.15), "xcmp.M23": (NFET, 0.42, 0.15),
    "xcmp.M24": (PFET, 1.5, 0.15), "xcmp.M25": (PFET, 1.5, 0.15), "xcmp.M26": (NFET, 0.42, 0.15),
    "xcmp.M27": (PFET, 1, 0.15), "xcmp.M28": (PFET_LVT, 1, 0.35), "xcmp.M29": (PFET_LVT, 1, 0.35),
    "xcmp.M30": (PFET, 1, 0.15), "xcmp.M31": (PFET, 1, 0.15), "xcmp.M32": (PFET, 1, 0.15),
    "xcmp.M33": (NFET, 0.5, 0.15), "xcmp.M34": (NFET, 0.5, 0.15), "xcmp.M35": (NFET, 0.5, 0.15),
    "xcmp.M36": (NFET, 0.42, 0.15), "xcmp.M37": (NFET, 0.42, 0.15), "xcmp.M38": (PFET, 1, 0.15),
    "xcmp.M39": (PFET, 1, 0.15), "xcmp.M40": (NFET, 0.42, 0.15), "xcmp.M41": (NFET, 0.42, 0.15),
    "xcmp.M42": (PFET, 1, 0.15), "xcmp.M43": (PFET, 1, 0.15), "xcmp.M44": (NFET, 1, 0.15),
    "xcmp.M45": (NFET, 1, 0.15), "xcmp.M46": (NFET, 1, 0.15), "xcmp.M47": (NFET, 1, 0.15),
    # clock buffer
    "xclk.N1": (NFET, 0.42, 0.15), "xclk.P1": (PFET, 1, 0.15), "xclk.N2": (NFET, 1, 0.15),
    "xclk.P2": (PFET, 2.4, 0.15), "xclk.N3": (NFET, 0.42, 0.5), "xclk.P3": (PFET, 1, 0.15),
    "xclk.N4": (NFET, 0.84, 0.15), "xclk.P4": (PFET, 2, 0.15),
    "xclk.R1": (RES, *R_DELAY), "xclk.C1": (MIM, C_DELAY, C_DELAY),
    # column driver
    "xdrv.N1": (NFET, 0.84, 0.15), "xdrv.N2": (NFET, 0.84, 0.15), "xdrv.N3": (NFET, 1.8, 0.15),
    "xdrv.N4": (NFET, 1.8, 0.15), "xdrv.N5": (NFET, 1.8, 0.15), "xdrv.N6": (NFET, 0.42, 0.15),
    "xdrv.N7": (NFET, 0.42, 0.15), "xdrv.N8": (NFET_LVT, 3.5, 0.15), "xdrv.N9": (NFET_LVT, 3.5, 0.15),
    "xdrv.P1": (PFET, 0.42, 0.15), "xdrv.P2": (PFET, 0.42, 0.15), "xdrv.P3": (PFET, 0.84, 0.15),
    "xdrv.P4": (PFET, 0.84, 0.15), "xdrv.P5": (PFET, 0.84, 0.15), "xdrv.P6": (PFET, 3, 0.15),
    "xdrv.P7": (PFET, 3, 0.15), "xdrv.P8": (PFET, 10, 0.15), "xdrv.P9": (PFET, 10, 0.15),
    # pixel level
    "MRP": (PFET, 0.84, 0.15), "MRN": (NFET, 0.42, 0.15), "CQ1": (NFET, 5, 5), "CQ2": (NFET, 5, 5),
    "CCAS": (MIM, C_BIAS, C_BIAS), "CBD": (MIM, C_BIAS, C_BIAS),
}

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "li": (67, 20),
    "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "via4": (71, 44), "m5": (72, 20),
    "capm": (89, 44), "rpm": (86, 20), "polyres": (66, 13), "boundary": (235, 4),
    "m2label": (69, 5), "m3label": (70, 5), "m4label": (71, 5), "m5label": (72, 5),
}

# vertical lines of the column: name, layer, left edge, width, x of the vias from the tracks
# RST_DARK runs through every cell to the dark row; it sits 1.5 um right of C_int's
# plate, since capm.11 keeps other metal 3 1.34 um from a MIM.
COLUMN_LINES = [
    ("VBD", "m3", 1.0, 0.8, 1.4),
    ("VCAS", "m3", 3.0, 0.8, 3.4),
    ("VBN", "m3", 5.0, 0.8, 5.4),
    ("VREF", "m3", 7.0, 0.8, 7.4),
    ("VRST", "m3", 9.0, 2.0, 10.0),
    ("RST_DARK", "m3", 80.5, 0.6, 80.8),
    ("RST", "m3", 81.6, 0.8, 82.0),
    ("COL", "m3", 156.0, 2.5, 157.25),
    ("DGND", "m4", 1.5, 10.0, 2.4),
]
LINE_VIA = {name: (layer, via_x) for name, layer, _, _, via_x in COLUMN_LINES}

# abutment with the neighbouring columns
# Every second column is mirrored, so a cell meets its neighbour quiet edge to quiet edge or
# switching edge to switching edge. The row clock runs on metal 2 across the whole cell,
# over the empty band above the quiet side, and joins the neighbours' at both edges. PD ends
# short of the quiet edge, where the mirrored neighbour's PD ends too.
ROW_CLOCK_Y = 95.0
ROW_CLOCK_RISER = 152.0
PD_END = 0.8

# the two cells and the reset line each taps
# The reset tracks cross both reset lines in both cells, so the cells differ
# only in the via that taps one of them.
RESET_LINES = ("RST", "RST_DARK")
CELLS = {"ladcol_pixel": "RST", "ladcol_pixel_dark": "RST_DARK"}

# metal 5 supply strips: net, left edge, right edge
# VSSS reaches the switching edge, so that it merges with the mirrored neighbour's.
SUPPLY_STRIPS = [
    ("VSS", 19.1, 41.1), ("VDD", 42.7, 57.5), ("VSS", 59.1, 79.0),
    ("VDDS", 80.6, 99.4), ("VDDS", 101.0, 131.0), ("VSSS", 132.6, CELL_WIDTH),
]

# met4 jumpers joining one net's tracks in different channels: net, x
# The mirror output's jumper rises 5 um right of the mirror's centre, just past the reset complement's
# stubs. At 40.0 it met the RSTB stub once the wider cascode driver moved the quiet PMOS row.
JUMPERS = {
    "xint.mirror": 42.4, "xdac.tail": 53.0,
    "xcmp.pre_a": 83.4, "xcmp.pre_b": 84.2, "xdac.gateb": 85.0, "STB": 85.8,
    "EN": 86.6, "BIT": 87.4, "OUTP": 88.2, "OUTN": 89.0,
}

# vertical tabs from the quiet channel to the MIM plates: plate, x
# The DGND tab is on metal 3 and stays outside the others, since capm.11 keeps other metal 3
# 1.34 um from a MIM.
TABS = {"CBD.bottom": 58.6, "CBD.top": 59.4, "CCAS.top": 60.2, "xint.CI.top": 61.0}
SUPPLIES = ("VDD", "VSS", "VDDS", "VSSS")

# Connections. A row segment is (rail net, rail stub into the channel, devices left to right with
# "-" for a 2 um gap, pins on the rail). A track is (net, pins it joins, reach), bottom to top;
# reach names the x positions it runs to: "line" for its column line, "jumper" for its met4 jumper
# to another channel, or a number. "rail" joins the stub of the row segment on the track's net.

# quiet block: preamp, reset switch, steering, cascode switch and its driver
# The nets that swing rail to rail (RST, RSTB and the DAC's gate drive, cgate and gateb) run
# together, with VCAS and VRST between them and V_int and VDD between them and the mirror output.
# VCAS runs the whole length of V_int's track, and the mirror output's stubs from the PMOS row
# cross only quiet tracks.
QUIET = {
    "n": [("VSS", True, "xcmp.M0 xcmp.M1 xcmp.M2 xint.MR MRN xdac.DN xdac.MC CQ1 CQ2",
           "xcmp.M0.s xcmp.M0.b xcmp.M1.b xcmp.M2.b xint.MR.b MRN.s MRN.b xdac.DN.s xdac.DN.b xdac.MC.b "
           "CQ1.s CQ1.b CQ2.s CQ2.b")],
    "p": [("VCAS", False, "xdac.DP", "xdac.DP.s xdac.DP.b"),
          ("VDD", True, "xcmp.M3 xcmp.M4 xint.MF xint.MD MRP - - - -",
           "xcmp.M3.s xcmp.M3.b xcmp.M4.s xcmp.M4.b xint.MF.b xint.MD.b MRP.s MRP.b")],
    "tracks": [
        ("VSS", "rail CQ1.d CQ2.d xint.MD.d", []),
        ("xdac.tail", "xdac.MC.s", ["jumper"]),
        ("xcmp.tail", "xcmp.M0.d xcmp.M1.s xcmp.M2.s", []),
        ("VBN", "xcmp.M0.g", ["line"]),
        ("VREF", "xcmp.M2.g", ["line"]),
        ("xcmp.pre_a", "xcmp.M1.d xcmp.M3.d xcmp.M3.g", ["jumper"]),
        ("xcmp.pre_b", "xcmp.M2.d xcmp.M4.d xcmp.M4.g", ["jumper"]),
        ("VINT", "xcmp.M1.g xint.MR.d xint.MF.d xdac.MC.d xint.CI.top", [TABS["xint.CI.top"]]),
        ("VCAS", "xdac.DP.s CCAS.top", ["line", TABS["CCAS.top"]]),
        ("VRST", "xint.MR.s", ["line"]),
        ("RST", "xint.MR.g xint.MF.g MRN.g MRP.g", ["line"]),
        ("RSTB", "MRN.d MRP.d xint.MD.g", []),
        ("xdac.cgate", "xdac.DN.d xdac.DP.d xdac.MC.g", []),
        ("xdac.gateb", "xdac.DN.g xdac.DP.g", ["jumper"]),
        ("VDD", "rail CQ1.g CQ2.g", []),
        ("xint.mirror", "xint.MF.s xint.MD.s", ["jumper"]),
        ("DGND", "CBD.bottom", ["line", TABS["CBD.bottom"]]),
        ("VBD", "CBD.top", ["line", TABS["CBD.top"]]),
    ],
}

# DAC sinks in one row between dummies on DGND: device, terminal on the low side, on the high side
SINK_ROW = ["dummy", ("xdac.MSA", "s", "d"), ("xdac.MSB", "s", "d"), ("xdac.MSC", "s", "d"), "dummy"]
SINK_BELOW = [
    ("VBD", "xdac.MSA.g xdac.MSB.g xdac.MSC.g", ["line"]),
    ("DGND", "dummy xdac.MSA.s xdac.MSB.s xdac.MSC.s", ["line"]),
    ("VSS", "tap xdac.MSA.b xdac.MSB.b xdac.MSC.b", [36.0]),
]
SINK_ABOVE = [("xdac.tail", "xdac.MSA.d xdac.MSB.d xdac.MSC.d", ["jumper"])]

# mirror halves in two rows under one n-well, both read left to right between end dummies
# Every step of the two stacks (M1x and M2x, x = A to H) sits A B B A about the row centre:
# steps A to D in the lower row, E to H in the upper row, each terminal on the channel of its node.
# The M2H halves meet at the centre, which keeps the mirror output short.
MIRROR_LOWER = [
    "dummy",
    ("xint.M1D", "s", "d"), ("xint.M2D", "s", "d"), ("xint.M1C", "d", "s"), ("xint.M2C", "d", "s"),
    ("xint.M1B", "s", "d"), ("xint.M2B", "s", "d"), ("xint.M1A", "d", "s"), ("xint.M2A", "d", "s"),
    ("xint.M2A", "d", "s"), ("xint.M1A", "d", "s"), ("xint.M2B", "s", "d"), ("xint.M1B", "s", "d"),
    ("xint.M2C", "d", "s"), ("xint.M1C", "d", "s"), ("xint.M2D", "s", "d"), ("xint.M1D", "s", "d"),
    "dummy",
]
MIRROR_UPPER = [
    "dummy",
    ("xint.M1E", "s", "d"), ("xint.M2E", "s", "d"), ("xint.M1F", "d", "s"), ("xint.M2F", "d", "s"),
    ("xint.M1G", "s", "d"), ("xint.M2G", "s", "d"), ("xint.M1H", "d", "s"), ("xint.M2H", "d", "s"),
    ("xint.M2H", "d", "s"), ("xint.M1H", "d", "s"), ("xint.M2G", "s", "d"), ("xint.M1G", "s", "d"),
    ("xint.M2F", "d", "s"), ("xint.M1F", "d", "s"), ("xint.M2E", "s", "d"), ("xint.M1E", "s", "d"),
    "dummy",
]
MIRROR_STEPS = "ABCDEFGH"
MIRROR_BELOW = [
    ("xint.m1a", "xint.M1A.d xint.M1B.s", []),
    ("xint.m2a", "xint.M2A.d xint.M2B.s", []),
    ("xint.m1c", "xint.M1C.d xint.M1D.s", []),
    ("xint.m2c", "xint.M2C.d xint.M2D.s", []),
]
MIRROR_BETWEEN = [
    ("VDD", "dummy tap xint.M1A.s xint.M2A.s "
            "xint.M1A.b xint.M1B.b xint.M1C.b xint.M1D.b xint.M1E.b xint.M1F.b xint.M1G.b xint.M1H.b "
            "xint.M2A.b xint.M2B.b xint.M2C.b xint.M2D.b xint.M2E.b xint.M2F.b xint.M2G.b xint.M2H.b", []),
    ("PD", "xint.M1H.d "
           "xint.M1A.g xint.M1B.g xint.M1C.g xint.M1D.g xint.M1E.g xint.M1F.g xint.M1G.g xint.M1H.g "
           "xint.M2A.g xint.M2B.g xint.M2C.g xint.M2D.g xint.M2E.g xint.M2F.g xint.M2G.g xint.M2H.g", [PD_END]),
    ("xint.m1b", "xint.M1B.d xint.M1C.s", []),
    ("xint.m2b", "xint.M2B.d xint.M2C.s", []),
    ("xint.m1d", "xint.M1D.d xint.M1E.s", []),
    ("xint.m2d", "xint.M2D.d xint.M2E.s", []),
    ("xint.m1f", "xint.M1F.d xint.M1G.s", []),
    ("xint.m2f", "xint.M2F.d xint.M2G.s", []),
    ("xint.mirror", "xint.M2H.d", ["jumper"]),
]
MIRROR_ABOVE = [
    ("xint.m1e", "xint.M1E.d xint.M1F.s", []),
    ("xint.m2e", "xint.M2E.d xint.M2F.s", []),
    ("xint.m1g", "xint.M1G.d xint.M1H.s", []),
    ("xint.m2g", "xint.M2G.d xint.M2H.s", []),
]

# plates and bodies joined to the metal 5 strips or the substrate
STRIPS = {"VSS": "xint.CI.bottom CCAS.bottom xclk.R1.body", "VSSS": "xclk.C1.bottom"}

# switching side: column driver, hold stage with the clock buffer, latch
DRIVER = {
    "n": [("VSS", False, "xdrv.N1 xdrv.N2 xdrv.N3 xdrv.N4 xdrv.N5 xdrv.N6 xdrv.N7 xdrv.N8 xdrv.N9",
           "xdrv.N1.b xdrv.N2.b xdrv.N3.b xdrv.N4.b xdrv.N5.b xdrv.N6.b xdrv.N7.b xdrv.N8.b xdrv.N9.b")],
    "p": [("VDDS", False, "xdrv.P1 xdrv.P2 xdrv.P3 xdrv.P4 xdrv.P5 xdrv.P6 xdrv.P7 xdrv.P8 xdrv.P9",
           "xdrv.P1.s xdrv.P1.b xdrv.P2.s xdrv.P2.b xdrv.P3.s xdrv.P3.b xdrv.P4.s xdrv.P4.b xdrv.P5.s xdrv.P5.b "
           "xdrv.P6.b xdrv.P7.s xdrv.P7.b xdrv.P8.s xdrv.P8.b xdrv.P9.s xdrv.P9.b")],
    "tracks": [
        ("VSSS", "xdrv.N2.s xdrv.N5.s xdrv.N6.s xdrv.N7.s xdrv.N8.s xdrv.N9.s", [134.5]),
        ("", "", []),
        ("EN", "xdrv.N1.g xdrv.N4.g xdrv.P1.g xdrv.P4.g", ["jumper"]),
        ("STB", "xdrv.N2.g xdrv.N5.g xdrv.P2.g xdrv.P5.g", ["jumper"]),
        ("BIT", "xdrv.N3.g xdrv.N6.g xdrv.P3.g xdrv.P6.g", ["jumper"]),
        ("xdrv.enable_mid", "xdrv.N1.s xdrv.N2.d", []),
        ("xdrv.enable_b", "xdrv.N1.d xdrv.N7.g xdrv.P1.d xdrv.P2.d xdrv.P7.g", []),
        ("xdrv.up_mid1", "xdrv.N3.s xdrv.N4.d", []),
        ("xdrv.up_mid2", "xdrv.N4.s xdrv.N5.d", []),
        ("xdrv.up_g", "xdrv.N3.d xdrv.P3.d xdrv.P4.d xdrv.P5.d xdrv.P8.g xdrv.P9.g", []),
        ("xdrv.down_mid", "xdrv.P6.s xdrv.P7.d", []),
        ("xdrv.down_g", "xdrv.N6.d xdrv.N7.d xdrv.N8.g xdrv.N9.g xdrv.P6.d", []),
        ("COL", "xdrv.N8.d xdrv.N9.d xdrv.P8.d xdrv.P9.d", ["line"]),
    ],
}

RESISTOR_X = 139.5
HOLD = {
    "n": [("VSS", False, "xdac.IEN xdac.NIP xdac.NEP xdac.NIN xdac.NEN xdac.NHP xdac.NKP xdac.NHN xdac.NKN "
                         "xdac.BN1 xdac.BN2 xdac.GN1 xdac.GN2 xclk.N1 xclk.N2 xclk.N3 xclk.N4",
           "xdac.IEN.b xdac.NIP.b xdac.NEP.b xdac.NIN.b xdac.NEN.b xdac.NHP.b xdac.NKP.b xdac.NHN.b xdac.NKN.b "
           "xdac.BN1.b xdac.BN2.b xdac.GN1.b xdac.GN2.b xclk.N1.b xclk.N2.b xclk.N3.b xclk.N4.b")],
    "p": [("VDDS", False, "xdac.IEP xdac.PLP xdac.PLN xdac.BP1 xdac.BP2 xdac.GP1 xdac.GP2 "
                          "xclk.P1 xclk.P2 xclk.P3 xclk.P4",
           "xdac.IEP.s xdac.IEP.b xdac.PLP.s xdac.PLP.b xdac.PLN.s xdac.PLN.b xdac.BP1.s xdac.BP1.b xdac.BP2.b "
           "xdac.GP1.s xdac.GP1.b xdac.GP2.s xdac.GP2.b xclk.P1.s xclk.P1.b xclk.P2.s xclk.P2.b "
           "xclk.P3.s xclk.P3.b xclk.P4.s xclk.P4.b")],
    "tracks": [
        ("VSSS", "xdac.IEN.s xdac.NEP.s xdac.NEN.s xdac.NKP.s xdac.NKN.s xdac.BN1.s xdac.BN2.s xdac.GN2.s "
                 "xclk.N1.s xclk.N2.s xclk.N3.s xclk.N4.s", [134.5]),
        ("", "", []),
        ("CLK", "xclk.N1.g xclk.P1.g", [ROW_CLOCK_RISER]),
        ("xclk.clk_b", "xclk.N1.d xclk.N2.g xclk.P1.d xclk.P2.g", []),
        ("EN", "xdac.IEN.g xdac.NKP.g xdac.NKN.g xdac.GN1.g xclk.N2.d xdac.IEP.g xdac.GP1.g xclk.P2.d xclk.R1.a",
         ["jumper", RESISTOR_X - 1.0]),
        ("xclk.dly", "xclk.N3.g xclk.P3.g xclk.R1.b xclk.C1.top", [RESISTOR_X + 5.0]),
        ("xclk.dly_b", "xclk.N3.d xclk.N4.g xclk.P3.d xclk.P4.g", []),
        ("STB", "xclk.N4.d xclk.P4.d", ["jumper"]),
        ("xdac.enb", "xdac.IEN.d xdac.NEP.g xdac.NEN.g xdac.IEP.d", []),
        ("OUTP", "xdac.NIP.g", ["jumper"]),
        ("OUTN", "xdac.NIN.g", ["jumper"]),
        ("xdac.nip", "xdac.NIP.s xdac.NEP.d", []),
        ("xdac.nin", "xdac.NIN.s xdac.NEN.d", []),
        ("xdac.qn", "xdac.NIP.d xdac.NHP.d xdac.NHN.g xdac.BN1.g xdac.PLP.d xdac.PLN.g xdac.BP1.g", []),
        ("xdac.qp", "xdac.NIN.d xdac.NHP.g xdac.NHN.d xdac.PLP.g xdac.PLN.d", []),
        ("xdac.nhp", "xdac.NHP.s xdac.NKP.d", []),
        ("xdac.nhn", "xdac.NHN.s xdac.NKN.d", []),
        ("xdac.nbit", "xdac.BP1.d xdac.BP2.s", []),
        ("BIT", "xdac.BN1.d xdac.BN2.d xdac.GN2.g xdac.BP2.d xdac.GP2.g", ["jumper"]),
        ("RST", "xdac.BN2.g xdac.BP2.g", ["line"]),
        ("xdac.ngate", "xdac.GN1.s xdac.GN2.d", []),
        ("xdac.gateb", "xdac.GN1.d xdac.GP1.d xdac.GP2.d", ["jumper"]),
    ],
}

LATCH = {
    "n": [("VSS", False, "xcmp.M36 xcmp.M37 xcmp.M40 xcmp.M41 xcmp.M33 xcmp.M34 xcmp.M44 xcmp.M45 xcmp.M46 "
                         "xcmp.M47 xcmp.M35 xcmp.M5 xcmp.M6 xcmp.M7 xcmp.M26 xcmp.M22 xcmp.M23 xcmp.M18 "
                         "xcmp.M19 xcmp.M10 xcmp.M12 xcmp.M14 xcmp.M16",
           "xcmp.M36.b xcmp.M37.b xcmp.M40.b xcmp.M41.b xcmp.M33.b xcmp.M34.b xcmp.M44.b xcmp.M45.b xcmp.M46.b "
           "xcmp.M47.b xcmp.M35.b xcmp.M5.b xcmp.M6.b xcmp.M7.b xcmp.M26.b xcmp.M22.b xcmp.M23.b xcmp.M18.b "
           "xcmp.M19.b xcmp.M10.b xcmp.M12.b xcmp.M14.b xcmp.M16.b")],
    "p": [("VDDS", False, "xcmp.M39 xcmp.M38 xcmp.M43 xcmp.M42 xcmp.M31 xcmp.M32 xcmp.M28 xcmp.M29 xcmp.M8 "
                          "xcmp.M9 xcmp.M30 xcmp.M27 xcmp.M24 xcmp.M25 xcmp.M20 xcmp.M21 xcmp.M11 xcmp.M13 "
                          "xcmp.M15 xcmp.M17",
           "xcmp.M39.b xcmp.M38.s xcmp.M38.b xcmp.M43.b xcmp.M42.s xcmp.M42.b xcmp.M31.b xcmp.M32.b xcmp.M28.b "
           "xcmp.M29.b xcmp.M8.s xcmp.M8.b xcmp.M9.s xcmp.M9.b xcmp.M30.s xcmp.M30.b xcmp.M27.s xcmp.M27.b "
           "xcmp.M24.b xcmp.M25.s xcmp.M25.b xcmp.M20.s xcmp.M20.b xcmp.M21.s xcmp.M21.b xcmp.M11.s xcmp.M11.b "
           "xcmp.M13.s xcmp.M13.b xcmp.M15.s xcmp.M15.b xcmp.M17.s xcmp.M17.b")],
    "tracks": [
        ("VSSS", "xcmp.M36.s xcmp.M37.s xcmp.M40.s xcmp.M41.s xcmp.M45.s xcmp.M47.s xcmp.M35.s xcmp.M7.s "
                 "xcmp.M26.s xcmp.M22.s xcmp.M23.s xcmp.M19.s xcmp.M10.s xcmp.M12.s xcmp.M14.s xcmp.M16.s", [134.5]),
        ("", "", []),
        ("xcmp.pre_a", "xcmp.M5.g", ["jumper"]),
        ("xcmp.pre_b", "xcmp.M6.g", ["jumper"]),
        ("xcmp.track", "xcmp.M5.s xcmp.M6.s xcmp.M7.d", []),
        ("xcmp.track_p", "xcmp.M5.d xcmp.M28.s xcmp.M8.g xcmp.M8.d", []),
        ("xcmp.track_n", "xcmp.M6.d xcmp.M29.s xcmp.M9.g xcmp.M9.d", []),
        ("STB", "xcmp.M10.g xcmp.M11.g", ["jumper"]),
        ("xcmp.stb_1", "xcmp.M10.d xcmp.M12.g xcmp.M11.d xcmp.M13.g", []),
        ("xcmp.stb_2", "xcmp.M44.g xcmp.M46.g xcmp.M22.g xcmp.M18.g xcmp.M12.d xcmp.M14.g xcmp.M24.g "
                       "xcmp.M20.g xcmp.M13.d xcmp.M15.g", []),
        ("xcmp.stb_3", "xcmp.M14.d xcmp.M16.g xcmp.M15.d xcmp.M17.g", []),
        ("xcmp.stb_4", "xcmp.M7.g xcmp.M23.g xcmp.M19.g xcmp.M16.d xcmp.M25.g xcmp.M21.g xcmp.M17.d", []),
        ("xcmp.iso_mid", "xcmp.M18.s xcmp.M19.d", []),
        ("xcmp.iso_b", "xcmp.M45.g xcmp.M47.g xcmp.M18.d xcmp.M28.g xcmp.M29.g xcmp.M20.d xcmp.M21.d", []),
        ("xcmp.latch_en", "xcmp.M35.g xcmp.M26.g xcmp.M22.d xcmp.M23.d xcmp.M27.g xcmp.M24.d", []),
        ("xcmp.en_mid", "xcmp.M24.s xcmp.M25.d", []),
        ("xcmp.latch_en_b", "xcmp.M37.g xcmp.M41.g xcmp.M26.d xcmp.M38.g xcmp.M42.g xcmp.M30.g xcmp.M27.d", []),
        ("xcmp.head", "xcmp.M31.s xcmp.M32.s xcmp.M30.d", []),
        ("xcmp.foot", "xcmp.M33.s xcmp.M34.s xcmp.M35.d", []),
        ("xcmp.lat_p", "xcmp.M40.g xcmp.M33.d xcmp.M34.g xcmp.M44.d xcmp.M43.g xcmp.M31.d xcmp.M32.g xcmp.M28.d", []),
        ("xcmp.lat_n", "xcmp.M36.g xcmp.M33.g xcmp.M34.d xcmp.M46.d xcmp.M39.g xcmp.M31.g xcmp.M32.d xcmp.M29.d", []),
        ("xcmp.bufp_mid", "xcmp.M39.s xcmp.M38.d", []),
        ("xcmp.bufn_mid", "xcmp.M43.s xcmp.M42.d", []),
        ("xcmp.rst_p", "xcmp.M44.s xcmp.M45.d", []),
        ("xcmp.rst_n", "xcmp.M46.s xcmp.M47.d", []),
        ("OUTP", "xcmp.M36.d xcmp.M37.d xcmp.M39.d", ["jumper"]),
        ("OUTN", "xcmp.M40.d xcmp.M41.d xcmp.M43.d", ["jumper"]),
    ],
}

layout = None
top = None
layer_index = {}
reset_tap = "RST"

TRACKS = {}
PIN_NET = {}
PIN_TRACK = {}
CHANNELS = {}
MARKERS = ("rail", "dummy", "tap")


# start an empty layout for one cell
def start_cell(name):
    global layout, top, reset_tap
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    layer_index.clear()
    layer_index.update({layer: layout.layer(*spec) for layer, spec in LAYERS.items()})
    for table in (TRACKS, PIN_NET, PIN_TRACK, CHANNELS):
        table.clear()
    reset_tap = CELLS[name]


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x0, y0, x1, y1):
    box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    top.shapes(layer_index[layer]).insert(box)
    return box


def square(layer, x, y, size):
    return rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# tap inside its implant, by IMPLANT_ENCLOSURE on every side
def tap(implant, x0, y0, x1, y1):
    rect(implant, x0 - IMPLANT_ENCLOSURE, y0 - IMPLANT_ENCLOSURE, x1 + IMPLANT_ENCLOSURE, y1 + IMPLANT_ENCLOSURE)
    return rect("tap", x0, y0, x1, y1)


def label(layer, text, x, y):
    top.shapes(layer_index[layer]).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


# record which net each device pin is on
def join(net, pins, where):
    for pin in pins:
        if pin in MARKERS:
            continue
        device, _, terminal = pin.rpartition(".")
        if device not in DEVICES:
            raise SystemExit(f"{where}: {pin} names no device")
        if PIN_NET.setdefault(pin, net) != net:
            raise SystemExit(f"{where}: {pin} is on {PIN_NET[pin]} and on {net}")


def terminals(device):
    model = DEVICES[device][0]
    if model == MIM:
        return ("top", "bottom")
    if model == RES:
        return ("a", "b", "body")
    return ("d", "g", "s", "b")


def check_every_pin():
    missing = [f"{device}.{terminal}" for device in DEVICES for terminal in terminals(device)
               if f"{device}.{terminal}" not in PIN_NET]
    if missing:
        raise SystemExit(f"layout: pins with no connection: {' '.join(missing)}")
    print(f"layout: {len(DEVICES)} devices, {len(PIN_NET)} pins, each on one net")


def merged(name):
    region = db.Region(top.begin_shapes_rec(layer_index[name]))
    region.merge()
    return region


# n/psd.5a and 5b: every diffusion and tap lies IMPLANT_ENCLOSURE inside its implant, except along an
# edge where it butts diffusion or tap under the other implant. The strip of that width outside each
# edge that does not butt must lie in the implant.
def check_implants():
    width = round(IMPLANT_ENCLOSURE / layout.dbu)
    difftap = merged("diff") + merged("tap")
    difftap.merge()
    places = {}
    for implant, other in (("nsdm", "psdm"), ("psdm", "nsdm")):
        own = merged(implant)
        inside = difftap & own
        butting = inside.edges() & (difftap & merged(other)).edges()
        # polygon edges run clockwise, so an edge's outside is on its left
        strip = (inside.edges() - butting).extended(0, 0, width, 0, False)
        places[implant] = [poly.bbox().center() for poly in (strip - own).merged().each()]
    places["none"] = [poly.bbox().center() for poly in (difftap - merged("nsdm") - merged("psdm")).each()]
    misses = [(implant, point) for implant, points in places.items() for point in points]
    if misses:
        where = ", ".join(f"{implant} at ({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f})"
                          for implant, point in misses[:8])
        raise SystemExit(f"implant: {len(misses)} places where diffusion or tap lies less than "
                         f"{IMPLANT_ENCLOSURE} um inside its implant: {where}")
    print(f"layout: every diffusion and tap {IMPLANT_ENCLOSURE} um inside its implant, butting edges aside")


def line_x(net):
    return LINE_VIA[net][1]


def reach_x(net, reach):
    xs = []
    for item in reach:
        if item == "line" and net in RESET_LINES:
            xs += [line_x(line) for line in RESET_LINES]
        elif item == "line":
            xs.append(line_x(net))
        elif item == "jumper":
            xs.append(JUMPERS[net])
        else:
            xs.append(item)
    return xs


# contacts and vias
def licon_row(x0, x1, y):
    span = x1 - x0 - 0.12
    count = max(1, int((span + 0.17 + 1e-6) / 0.34))
    width = count * 0.34 - 0.17
    start = snap(x0 + (x1 - x0 - width) / 2)
    centres = [start + 0.085 + 0.34 * i for i in range(count)]
    for cx in centres:
        square("licon", cx, y, 0.17)
    return centres


def mcon_pad(x, y):
    square("mcon", x, y, 0.17)
    square("m1", x, y, 0.32)


def via1(x, y):
    square("via1", x, y, 0.15)
    rect("m1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    rect("m2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(x, y, pad=True):
    square("via2", x, y, 0.2)
    if pad:
        square("m2", x, y, 0.38)
    square("m3", x, y, 0.5)


def via3(x, y):
    square("via3", x, y, 0.2)
    square("m3", x, y, 0.5)
    square("m4", x, y, 0.4)


# vias landing on a met2 track, which already encloses them
def track_via1(x, y):
    square("via1", x, y, 0.15)
    rect("m1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def supply_stack(x, y, net, from_m1=True):
    # met1 rail up to the metal 5 strip
    if not strip_at(net, x, 0.6):
        raise SystemExit(f"supply stack for {net} at x {x:.2f} lies off its metal 5 strip")
    if from_m1:
        for dx in (-0.2, 0.2):
            square("via1", x + dx, y, 0.15)
    rect("m2", x - 0.5, y - 0.25, x + 0.5, y + 0.25)
    for dx in (-0.2, 0.2):
        square("via2", x + dx, y, 0.2)
    rect("m3", x - 0.5, y - 0.3, x + 0.5, y + 0.3)
    for dx in (-0.2, 0.2):
        square("via3", x + dx, y, 0.2)
    square("m4", x, y, 1.3)
    square("via4", x, y, 0.8)


def strip_at(net, x, margin=0.8):
    for strip_net, left, right in SUPPLY_STRIPS:
        if strip_net == net and left + margin <= x <= right - margin:
            return True
    return False


def met4_keepout(x):
    for jx in list(JUMPERS.values()) + list(TABS.values()):
        if abs(x - jx) < 1.4:
            return True
    for name, layer, left, width, _ in COLUMN_LINES:
        if left - 1.0 < x < left + width + 1.0:
            return True
    return False


def place_stacks(net, x0, x1, y, from_m1=True):
    placed = []
    for strip_net, left, right in SUPPLY_STRIPS:
        if strip_net != net:
            continue
        lo, hi = max(left + 0.9, x0 + 0.6), min(right - 0.9, x1 - 0.6)
        if hi < lo:
            continue
        candidates = [snap((lo + hi) / 2)] + [snap(lo + k * 1.0) for k in range(int(hi - lo) + 1)]
        for x in candidates:
            if lo <= x <= hi and not met4_keepout(x):
                supply_stack(x, y, net, from_m1)
                placed.append(x)
                break
    return placed


# one transistor, gate along x, source and drain rows above and below
# NMOS faces up (rail below), PMOS faces down (rail above). A source or drain listed on the rail
# takes the side next to it.
def transistor(name, x, rail_y, kind, rail_net, rail_pins):
    model, w, l = DEVICES[name]
    near_terminal = "d" if f"{name}.d" in rail_pins and f"{name}.s" not in rail_pins else "s"
    near = f"{name}.{near_terminal}"
    far = f"{name}.{'s' if near_terminal == 'd' else 'd'}"
    gate = f"{name}.g"
    sign = 1 if kind == "n" else -1
    inner = rail_y + sign * 0.67
    outer = inner + sign * (0.6 + l)
    lo, hi = min(inner, outer), max(inner, outer)
    rect("diff", x, lo, x + w, hi)
    gate_lo, gate_hi = lo + 0.3, hi - 0.3
    rect("poly", x - 0.13, gate_lo, x + w + 0.13, gate_hi)
    gate_y = snap((gate_lo + gate_hi) / 2)
    rect("poly", x - 0.765, min(gate_y - 0.165, gate_lo), x - 0.13, max(gate_y + 0.165, gate_hi))
    square("licon", x - 0.6, gate_y, 0.17)
    square("npc", x - 0.6, gate_y, 0.37)
    rect("li", x - 0.765, gate_y - 0.1, x - 0.435, gate_y + 0.1)
    mcon_pad(x - 0.6, gate_y)
    if model.endswith("_lvt"):
        rect("lvtn", x - 0.18, gate_lo - 0.18, x + w + 0.18, gate_hi + 0.18)
    implant = "nsdm" if kind == "n" else "psdm"
    rect(implant, x - 0.125, lo - 0.125, x + w + 0.125, hi + 0.125)

    near_y = inner + sign * 0.15
    far_y = outer - sign * 0.15
    near_x = licon_row(x, x + w, near_y)
    far_x = licon_row(x, x + w, far_y)
    rect("li", far_x[0] - 0.165, far_y - 0.085, far_x[-1] + 0.165, far_y + 0.085)
    mcon_pad(x + w / 2, far_y)
    pads = [(gate, x - 0.6, gate_y), (far, x + w / 2, far_y)]
    side_x = x + w + 0.6
    if near in rail_pins:
        rect("li", near_x[0] - 0.165, min(rail_y, near_y), near_x[-1] + 0.165, max(rail_y, near_y))
        rect("li", near_x[0] - 0.165, near_y - 0.085, near_x[-1] + 0.165, near_y + 0.085)
    if near not in rail_pins or rail_net not in SUPPLIES:
        rect("li", near_x[0] - 0.165, near_y - 0.085, side_x + 0.085, near_y + 0.085)
        mcon_pad(side_x, near_y)
        pads.append((near, side_x, near_y))
    return pads, lo, hi


def tap_strip(x0, x1, y, kind):
    tap("psdm" if kind == "n" else "nsdm", x0, y - 0.17, x1, y + 0.17)
    centres = licon_row(x0 + 0.1, x1 - 0.1, y)
    rect("li", x0, y - 0.17, x1, y + 0.17)
    count = max(1, int((x1 - x0 - 0.2) / 0.38))
    for i in range(count):
        square("mcon", x0 + 0.2 + 0.085 + 0.38 * i, y, 0.17)
    if kind == "n":
        rect("m1", x0, y - 0.6, x1, y + 0.17)
    else:
        rect("m1", x0, y - 0.17, x1, y + 0.6)
    return centres


# a row of one device type, segment by segment, each on its own tap strip
def device_row(segments, x0, rail_y, kind, where):
    pads = []
    x = x0
    for rail_net, stub, names, rail_pins in segments:
        names, rail_pins = names.split(), rail_pins.split()
        join(rail_net, rail_pins, f"{where} rail {rail_net}")
        start = x
        if stub:
            pads.append((f"rail:{rail_net}", x, rail_y - 0.3 if kind == "n" else rail_y + 0.3, "rail_" + kind))
            if kind == "p":
                via1(x, rail_y + 0.3)
            x += 1.6
        bodies = []
        for name in names:
            if name == "-":
                x += 2.0
                continue
            if f"{name}.b" not in rail_pins:
                raise SystemExit(f"{where}: the body of {name} is not on the {rail_net} rail it sits on")
            dev_pads, lo, hi = transistor(name, x, rail_y, kind, rail_net, rail_pins)
            pads += [(pin, px, py, kind) for pin, px, py in dev_pads]
            bodies.append((x, x + DEVICES[name][1], lo, hi))
            x += DEVICES[name][1] + 2.0
        end = x - 1.0
        tap_strip(start - 1.0, end, rail_y, kind)
        if kind == "p":
            low = min(b[2] for b in bodies)
            rect("nwell", start - 1.4, low - 0.4, end + 0.4, rail_y + 0.5)
        if rail_net in SUPPLIES:
            place_stacks(rail_net, start - 1.0, end, rail_y + (-0.3 if kind == "n" else 0.3))
        x += 2.6 if kind == "p" else 1.0
    height = max(0.6 + DEVICES[n][2] for _, _, names, _ in segments for n in names.split() if n != "-") + 0.67
    return pads, height


# which track of a channel each pad key joins
def track_keys(tracks, where):
    keys = {}
    for index, (net, pins, reach) in enumerate(tracks):
        pins = pins.split()
        join(net, pins, where)
        for pin in pins:
            key = f"rail:{net}" if pin == "rail" else pin
            if key in keys:
                raise SystemExit(f"{where}: {pin} is on two tracks")
            keys[key] = index
    return keys


def record_track(net, pins, y, x_lo, x_hi, reach):
    TRACKS.setdefault(net, []).append((y, x_lo, x_hi))
    for pin in pins.split():
        PIN_TRACK.setdefault(pin, []).append(y)
    if "line" in reach:
        layer, x = LINE_VIA[reset_tap if net in RESET_LINES else net]
        via2(x, y)
        if layer == "m4":
            via3(x, y)


# horizontal met2 tracks of a block, one net each, fed by stubs from both rows
def channel(name, pads, y0, tracks):
    keys = track_keys(tracks, name)
    for key, *_ in pads:
        if key not in keys:
            raise SystemExit(f"{name}: {key} has no track")
    for index, (net, pins, reach) in enumerate(tracks):
        y = snap(y0 + 0.6 * index)
        mine = [pad for pad in pads if keys[pad[0]] == index]
        xs = [px for _, px, _, _ in mine] + reach_x(net, reach)
        if not xs:
            continue
        rect("m2", min(xs) - 0.25, y - 0.15, max(xs) + 0.25, y + 0.15)
        record_track(net, pins, y, min(xs), max(xs), reach)
        if net == "VSSS":
            place_stacks("VSSS", min(xs), max(xs) + 0.25, y, from_m1=False)
        for _, px, py, kind in mine:
            if kind in ("n", "rail_n"):
                rect("m1", px - 0.16, py - 0.16, px + 0.16, y + 0.16)
                track_via1(px, y)
            else:
                if kind == "p":
                    via1(px, py)
                via2(px, py)
                rect("m3", px - 0.17, y - 0.2, px + 0.17, py + 0.2)
                via2(px, y, pad=False)
    return y0 + 0.6 * len(tracks)


# a standard block: NMOS row, channel, PMOS row
def block(name, x0, y0, spec):
    rail_n = y0
    pads_n, height_n = device_row(spec["n"], x0, rail_n, "n", name)
    if x0 > 85.0:
        # body taps reach VSS through the substrate ring
        rect("m1", 80.6, rail_n - 0.6, x0 - 1.0, rail_n + 0.17)
    track0 = rail_n + height_n + 0.9
    track_top = track0 + 0.6 * (len(spec["tracks"]) - 1)
    height_p = max(0.6 + DEVICES[n][2] for _, _, names, _ in spec["p"] for n in names.split() if n != "-") + 0.67
    rail_p = track_top + 1.0 + height_p
    pads_p, _ = device_row(spec["p"], x0, rail_p, "p", name)
    channel(name, pads_n + pads_p, track0, spec["tracks"])
    print(f"layout: block {name} from y {y0:.2f} to {rail_p:.2f}")
    return rail_p + 0.6


# matched row: fingers along x under one gate, series or parallel by wiring
# Gate, dummy and tap pads go to the inner side; offset moves the source and drain pads off the
# finger centre. With narrow gaps, only every other gap between fingers is wide enough for gate
# contacts; the pattern is symmetric for an even count of fingers.
def finger_row(x0, diff_lo, kind, units, inner="low", offset=0.0, narrow=False):
    active = [unit for unit in units if unit != "dummy"]
    sizes = {DEVICES[device][1:] for device, _, _ in active}
    if len(sizes) != 1 or units[0] != "dummy" or units[-1] != "dummy":
        raise SystemExit("matched row: one device size between end dummies")
    w, l = sizes.pop()
    last = len(units) - 1
    gaps = [1.0 if index in (0, last - 1) or not narrow or index % 2 else 0.5 for index in range(last)]
    xs = [x0]
    for gap in gaps:
        xs.append(xs[-1] + w + gap)
    implant, tap_implant = ("nsdm", "psdm") if kind == "n" else ("psdm", "nsdm")
    diff_hi = diff_lo + 0.6 + l
    x_end = xs[-1] + w
    gate_lo, gate_hi = diff_lo + 0.3, diff_hi - 0.3
    sheet = rect("poly", xs[1] - 0.13, gate_lo, xs[-2] + w + 0.13, gate_hi)
    pads = []
    for index, unit in enumerate(units):
        x = xs[index]
        diff = rect("diff", x, diff_lo, x + w, diff_hi)
        rows = []
        for y, side in ((diff_lo + 0.15, "low"), (diff_hi - 0.15, "high")):
            centres = licon_row(x, x + w, y)
            rect("li", centres[0] - 0.165, y - 0.085, centres[-1] + 0.165, y + 0.085)
            rows.append(y)
            if unit != "dummy":
                device, low, high = unit
                mcon_pad(x + w / 2 + offset, y)
                pads.append((f"{device}.{low if side == 'low' else high}", x + w / 2 + offset, y, side))
        if unit == "dummy":
            # dummy: own gate, tied to its source and drain
            outer = x - 0.4 if index == 0 else x + w + 0.4
            rect("poly", min(outer - 0.2, x - 0.13), gate_lo, max(outer + 0.2, x + w + 0.13), gate_hi)
            for i in range(max(1, int((l - 0.6) / 0.5))):
                square("licon", outer, gate_lo + 0.4 + 0.5 * i, 0.17)
            rect("npc", outer - 0.185, gate_lo + 0.1, outer + 0.185, gate_hi - 0.1)
            rect("li", outer - 0.165, rows[0] - 0.085, outer + 0.165, rows[1] + 0.085)
            for y in rows:
                rect("li", min(outer - 0.085, x), y - 0.085, max(outer + 0.085, x + w), y + 0.085)
            pad_y = rows[0] if inner == "low" else rows[1]
            mcon_pad(x + w / 2 + offset, pad_y)
            pads.append(("dummy", x + w / 2 + offset, pad_y, inner))
            continue
        device = unit[0]
        if DEVICES[device][0].endswith("_lvt"):
            rect("lvtn", x - 0.18, gate_lo - 0.18, x + w + 0.18, gate_hi + 0.18)
        GATES.setdefault(device, []).append(diff & sheet)
        if index < last - 1 and gaps[index] == 1.0:
            # common gate contacts in the gap to the next finger
            gx = x + w + gaps[index] / 2
            count = max(1, int((l - 1.4) / 0.5))
            for i in range(count):
                square("licon", gx, gate_lo + 0.45 + 0.5 * i, 0.17)
                square("mcon", gx, gate_lo + 0.45 + 0.5 * i, 0.17)
            rect("npc", gx - 0.185, gate_lo + 0.1, gx + 0.185, gate_hi - 0.1)
            rect("li", gx - 0.165, gate_lo + 0.28, gx + 0.165, gate_lo + 0.62 + 0.5 * (count - 1))
            rect("m1", gx - 0.16, gate_lo + 0.29, gx + 0.16, gate_lo + 0.61 + 0.5 * (count - 1))
            pad_y = gate_lo + 0.45 if inner == "low" else gate_lo + 0.45 + 0.5 * (count - 1)
            pads.append((f"{device}.g", gx, pad_y, inner))
    rect(implant, x0 - 0.125, diff_lo - 0.125, x_end + 0.125, diff_hi + 0.125)

    # taps on both sides, li only, joined at the right end
    tap_low = diff_lo - 0.67
    tap_high = diff_hi + 0.67
    for ty in (tap_low, tap_high):
        tap(tap_implant, x0 - 1.6, ty - 0.17, x_end + 1.2, ty + 0.17)
        licon_row(x0 - 1.5, x_end + 1.1, ty)
        rect("li", x0 - 1.6, ty - 0.17, x_end + 1.2, ty + 0.17)
    tap(tap_implant, x_end + 0.8, tap_low, x_end + 1.2, tap_high)
    rect("li", x_end + 0.8, tap_low, x_end + 1.2, tap_high)
    for i in range(int((tap_high - tap_low - 0.6) / 0.34)):
        square("licon", x_end + 1.0, tap_low + 0.4 + 0.34 * i, 0.17)
    tap_y = tap_low + 1.2 if inner == "low" else tap_high - 1.2
    mcon_pad(x_end + 1.0, tap_y)
    pads.append(("tap", x_end + 1.0, tap_y, inner))
    return pads, (x0 + x_end) / 2, x_end, tap_low, tap_high


# one net for each terminal of a matched row: every gate on one track, every body with the tap
def check_row(units, tracks, where):
    nets = {}
    for net, pins, _ in tracks:
        for pin in pins.split():
            nets[pin] = net
    for terminal, marker in (("g", None), ("b", "tap")):
        found = {nets.get(f"{unit[0]}.{terminal}") for unit in units if unit != "dummy"}
        if marker and nets.get(marker) is not None:
            found.add(nets[marker])
        if len(found) != 1 or None in found:
            raise SystemExit(f"{where}: the row's {terminal} pins are on {sorted(map(str, found))}, not on one track")


# horizontal met2 tracks beside a matched row, one net each
def array_tracks(pads, y0, tracks, where):
    keys = track_keys(tracks, where)
    for key, *_ in pads:
        if key not in keys:
            raise SystemExit(f"{where}: {key} has no track")
    for index, (net, pins, reach) in enumerate(tracks):
        y = snap(y0 + 0.6 * index)
        mine = [pad for pad in pads if keys[pad[0]] == index]
        xs = [px for _, px, _ in mine] + reach_x(net, reach)
        if not xs:
            continue
        rect("m2", min(xs) - 0.25, y - 0.15, max(xs) + 0.25, y + 0.15)
        record_track(net, pins, y, min(xs), max(xs), reach)
        for _, px, py in mine:
            rect("m1", px - 0.16, min(y, py) - 0.16, px + 0.16, max(y, py) + 0.16)
            track_via1(px, y)
    return y0 + 0.6 * len(tracks)


def side_pads(pads, side):
    return [(key, px, py) for key, px, py, pad_side in pads if pad_side == side]


# one matched row with its tracks below and above
def finger_array(name, x0, y0, kind, units, below, above):
    diff_lo = y0 + 0.6 * (len(below) - 1) + 1.6
    pads, centre, x_end, tap_low, tap_high = finger_row(x0, diff_lo, kind, units)
    array_tracks(side_pads(pads, "low"), y0, below, f"{name} below")
    top_y = array_tracks(side_pads(pads, "high"), tap_high + 0.9, above, f"{name} above")
    check_row(units, below + above, name)
    print(f"layout: array {name} from y {y0:.2f} to {top_y:.2f}")
    return top_y, centre


# area centroid of the drawn gates of some devices
GATES = {}


def centroid(devices):
    boxes = [box for device in devices for box in GATES[device]]
    area = sum(box.area() for box in boxes)
    return (sum(box.center().x * box.area() for box in boxes) / area,
            sum(box.center().y * box.area() for box in boxes) / area)


def check_centroids(mirror_centre, sink_centre):
    def apart(first, second):
        return ((first[0] - second[0]) ** 2 + (first[1] - second[1]) ** 2) ** 0.5

    for step in MIRROR_STEPS:
        a, b = centroid([f"xint.M1{step}"]), centroid([f"xint.M2{step}"])
        off = max(abs(a[0] - mirror_centre), abs(b[0] - mirror_centre), apart(a, b))
        if off > CENTROID_TOLERANCE:
            raise SystemExit(f"centroid: mirror step {step} has M1 at x {a[0]:.3f} and M2 at x {b[0]:.3f}, "
                             f"{off:.3f} um off the row centre {mirror_centre:.3f}")
    first = centroid([f"xint.M1{step}" for step in MIRROR_STEPS])
    second = centroid([f"xint.M2{step}" for step in MIRROR_STEPS])
    if apart(first, second) > CENTROID_TOLERANCE:
        raise SystemExit(f"centroid: M1 at ({first[0]:.3f}, {first[1]:.3f}) and M2 at "
                         f"({second[0]:.3f}, {second[1]:.3f}) are {apart(first, second):.3f} um apart")
    sinks = centroid([device for device in DEVICES if device.startswith("xdac.MS")])
    if abs(sinks[0] - sink_centre) > CENTROID_TOLERANCE:
        raise SystemExit(f"centroid: the DAC sinks at x {sinks[0]:.3f} are off their row centre {sink_centre:.3f}")
    print(f"layout: centroids of M1 and M2 {apart(first, second):.3f} um apart, each step on the row centre "
          f"x {mirror_centre:.3f}, sinks {abs(sinks[0] - sink_centre):.3f} um off theirs")


def mim(x0, y0, size, stack="right"):
    rect("capm", x0, y0, x0 + size, y0 + size)
    rect("m3", x0 - 0.2, y0 - 0.2, x0 + size + (2.8 if stack == "right" else 0.2), y0 + size + 0.2)
    rect("m4", x0 + 0.2, y0 + 0.2, x0 + size - 0.2, y0 + size - 0.2)
    count = int((size - 0.8) / 0.8) + 1
    for i in range(count):
        for j in range(count):
            square("via3", x0 + 0.5 + 0.8 * i, y0 + 0.5 + 0.8 * j, 0.2)

    # join the bottom plate to the metal 5 strip, beside or below the plate
    if stack == "right":
        rect("m4", x0 + size + 1.4, y0 - 0.2, x0 + size + 2.6, y0 + size + 0.2)
        for j in range(int((size + 0.2) / 0.4)):
            square("via3", x0 + size + 1.7, y0 + 0.1 + 0.4 * j, 0.2)
            square("via3", x0 + size + 2.3, y0 + 0.1 + 0.4 * j, 0.2)
        for j in range(max(1, int((size - 0.99) / 1.6) + 1)):
            square("via4", x0 + size + 2.0, y0 + 0.6 + 1.6 * j, 0.8)
        return x0 + size + 2.0
    if stack == "below":
        rect("m3", x0 - 0.2, y0 - 2.8, x0 + size + 0.2, y0)
        rect("m4", x0 - 0.2, y0 - 2.6, x0 + size + 0.2, y0 - 1.4)
        for i in range(int((size + 0.2) / 0.4)):
            square("via3", x0 + 0.1 + 0.4 * i, y0 - 2.3, 0.2)
            square("via3", x0 + 0.1 + 0.4 * i, y0 - 1.7, 0.2)
        for i in range(max(1, int((size - 0.99) / 1.6) + 1)):
            square("via4", x0 + 0.6 + 1.6 * i, y0 - 2.0, 0.8)
        return x0 + size / 2
    return None


# bottom plate on a supply strip: the plate must be listed there, and the strip must carry that net
def plate_on_strip(device, x):
    for net, pins in STRIPS.items():
        if f"{device}.bottom" in pins.split():
            if not strip_at(net, x, 0.0):
                raise SystemExit(f"{device}: bottom plate stack at x {x:.2f} is off the {net} strip")
            return
    raise SystemExit(f"{device}: bottom plate joined to a strip but not listed in STRIPS")


def resistor(x0, y0, leg_length, legs):
    # high-resistance poly legs with the kit's 0.19 x 2 um contacts
    head = 2.08
    tops, bottoms = [], []
    for index in range(legs):
        x = x0 + 2.0 * index
        lo, hi = y0, y0 + leg_length + 2 * head
        rect("poly", x - 0.175, lo, x + 0.175, hi)
        rect("polyres", x - 0.175, lo + head, x + 0.175, hi - head)
        for cy in (lo + 1.08, hi - 1.08):
            rect("licon", x - 0.095, cy - 1.0, x + 0.095, cy + 1.0)
            rect("li", x - 0.175, cy - 1.08, x + 0.175, cy + 1.08)
            for k in range(6):
                square("mcon", x, cy - 0.9 + 0.36 * k, 0.17)
            rect("m1", x - 0.16, cy - 1.05, x + 0.16, cy + 1.05)
        bottoms.append((x, lo + 1.08))
        tops.append((x, hi - 1.08))
    rect("npc", x0 - 0.27, y0 + 0.0 - 0.095, x0 + 2.0 * (legs - 1) + 0.27, y0 + leg_length + 2 * head + 0.095)
    rect("rpm", x0 - 0.635, y0 - 0.2, x0 + 2.0 * (legs - 1) + 0.635, y0 + leg_length + 2 * head + 0.2)
    rect("psdm", x0 - 0.75, y0 - 0.3, x0 + 2.0 * (legs - 1) + 0.75, y0 + leg_length + 2 * head + 0.3)
    return bottoms, tops


def track_of(pin):
    if pin not in PIN_TRACK:
        raise SystemExit(f"layout: {pin} is on no track")
    return PIN_TRACK[pin][0]


# substrate ring round the switching part, metal 1 on all four sides
RING = (80.5, 0.6, CELL_WIDTH - 0.6, CELL_HEIGHT - 0.6)
# VSS ties of the ring: x of each stack to the metal 5 strip on the bottom and top rails
# They sit at the cell's bottom and top edges, about 40 um from C_int, so the switching part's
# substrate current does not return next to C_int's bottom plate.
RING_TIES = (64.0, 70.0, 76.0)


def ring():
    x0, y0, x1, y1 = RING
    for bx0, by0, bx1, by1 in ((x0, y0, x1, y0 + 0.34), (x0, y1 - 0.34, x1, y1),
                               (x0, y0, x0 + 0.34, y1), (x1 - 0.34, y0, x1, y1)):
        tap("psdm", bx0, by0, bx1, by1)
        rect("li", bx0, by0, bx1, by1)
    for i in range(int((x1 - x0 - 1.2) / 0.34)):
        for y in (y0 + 0.17, y1 - 0.17):
            square("licon", x0 + 0.6 + 0.34 * i, y, 0.17)
    for i in range(int((y1 - y0 - 1.2) / 0.34)):
        for x in (x0 + 0.17, x1 - 0.17):
            square("licon", x, y0 + 0.6 + 0.34 * i, 0.17)
    for i in range(int((x1 - x0 - 1.2) / 0.38)):
        for y in (y0 + 0.17, y1 - 0.17):
            square("mcon", x0 + 0.6 + 0.38 * i, y, 0.17)
    for i in range(int((y1 - y0 - 1.2) / 0.38)):
        for x in (x0 + 0.17, x1 - 0.17):
            square("mcon", x, y0 + 0.6 + 0.38 * i, 0.17)
    rect("m1", x0 - 0.05, y0, x0 + 0.45, y1)
    rect("m1", x1 - 0.45, y0, x1, y1)

    # bottom and top rails, run left over the quiet VSS strip to the ties
    tie_left = min(RING_TIES) - 0.8
    for rail in (y0 + 0.35, y1 - 0.35):
        rect("m1", x0, rail - 0.35, x1, rail + 0.35)
        rect("m1", tie_left, rail - 0.35, x0, rail + 0.35)
        for x in RING_TIES:
            supply_stack(x, rail, "VSS")
    print(f"layout: substrate ring tied to VSS at {2 * len(RING_TIES)} points, x {', '.join(map(str, RING_TIES))} "
          f"at y {y0 + 0.35:.2f} and {y1 - 0.35:.2f}")


def main():
    for name in CELLS:
        draw(name)
    if "--png" in sys.argv:
        write_png(GDS_DIR / "ladcol_pixel.gds")
    if "--row" in sys.argv:
        write_row(GDS_DIR / "ladcol_pixel.gds")
    return 0


# three columns of one row: A, B mirrored about its vertical axis, C
# The copies are flattened and their labels take the column's letter, so that an
# extraction names each column's nets apart.
ROW_COLUMNS = (("A", False), ("B", True), ("C", False))


def write_row(gds):
    row_layout = db.Layout()
    row_layout.read(str(gds))
    pixel = row_layout.cell("ladcol_pixel")
    row = row_layout.create_cell("ladcol_row")
    width = round(CELL_WIDTH / row_layout.dbu)
    for index, (name, mirrored) in enumerate(ROW_COLUMNS):
        if mirrored:
            placement = db.Trans(db.Trans.M90, (index + 1) * width, 0)
        else:
            placement = db.Trans(index * width, 0)
        row.insert(db.CellInstArray(pixel.cell_index(), placement))
    row.flatten(True)

    # prefix each label with its column's letter
    for spec in LAYERS.values():
        shapes = row.shapes(row_layout.layer(*spec))
        for shape in list(shapes.each()):
            if not shape.is_text():
                continue
            column = min(int(shape.text.x // width), len(ROW_COLUMNS) - 1)
            text = shape.text
            text.string = f"{ROW_COLUMNS[column][0]}_{text.string}"
            shape.text = text

    for cell in [c for c in row_layout.each_cell() if c.cell_index() != row.cell_index()]:
        cell.delete()
    output = GDS_DIR / "ladcol_row.gds"
    row_layout.write(str(output))
    print(f"layout: wrote {output.relative_to(ROOT)}, columns {', '.join(n + (' mirrored' if m else '') for n, m in ROW_COLUMNS)}")


def draw(cell_name):
    start_cell(cell_name)
    print(f"layout: drawing {cell_name}, reset tracks tapped from {reset_tap}")
    rect("boundary", 0, 0, CELL_WIDTH, CELL_HEIGHT)

    # column lines and supply strips
    for name, layer, left, width, _ in COLUMN_LINES:
        rect(layer, left, 0, left + width, CELL_HEIGHT)
        label(layer[:2] + "label", name, left + width / 2, CELL_HEIGHT / 2)
    for net, left, right in SUPPLY_STRIPS:
        rect("m5", left, 0, right, CELL_HEIGHT)
    for net, left, right in SUPPLY_STRIPS[::-1]:
        label("m5label", net, (left + right) / 2, CELL_HEIGHT / 2)
    join("VSS", STRIPS["VSS"].split(), "strips")
    join("VSSS", STRIPS["VSSS"].split(), "strips")

    # DAC sinks, dummies at each end on DGND
    sink_top, sink_centre = finger_array("sink", 40.0, 2.0, "n", SINK_ROW, SINK_BELOW, SINK_ABOVE)
    for y, x_lo, x_hi in TRACKS["VSS"]:
        place_stacks("VSS", x_lo - 0.3, min(x_hi, 40.0), y, from_m1=False)

    # quiet block: preamp, reset switch, steering, cascode switch
    quiet_top = block("quiet", 21.0, sink_top + 1.5, QUIET)

    # mirror rows, inner sides facing a shared channel
    # Offset the source and drain pads, left in the lower row and right in the upper:
    # the stubs of both rows then never share an x where their tracks interleave.
    mirror_x = 17.0
    offset = DEVICES["xint.M1A"][1] / 2 - 0.3
    mirror_y = quiet_top + 2.0
    diff_lo = mirror_y + 0.6 * (len(MIRROR_BELOW) - 1) + 1.6
    lower_pads, mirror_centre, mirror_end, well_lo, lower_tap = finger_row(
        mirror_x, diff_lo, "p", MIRROR_LOWER, "high", -offset, narrow=True)
    array_tracks(side_pads(lower_pads, "low"), mirror_y, MIRROR_BELOW, "mirror below")
    middle_y = lower_tap + 0.9
    diff_lo = middle_y + 0.6 * (len(MIRROR_BETWEEN) - 1) + 1.6
    upper_pads, upper_centre, _, _, well_hi = finger_row(
        mirror_x, diff_lo, "p", MIRROR_UPPER, "low", offset, narrow=True)
    array_tracks(side_pads(lower_pads, "high") + side_pads(upper_pads, "low"), middle_y, MIRROR_BETWEEN,
                 "mirror between")
    mirror_top = array_tracks(side_pads(upper_pads, "high"), well_hi + 0.9, MIRROR_ABOVE, "mirror above")
    check_row(MIRROR_LOWER + MIRROR_UPPER, MIRROR_BELOW + MIRROR_BETWEEN + MIRROR_ABOVE, "mirror")
    rect("nwell", mirror_x - 2.0, well_lo - 0.5, mirror_end + 1.6, well_hi + 0.5)
    for y, x_lo, x_hi in TRACKS["VDD"]:
        if y > quiet_top:
            place_stacks("VDD", x_lo - 0.3, x_hi + 0.3, y, from_m1=False)
    label("m2label", "PD", PD_END, TRACKS["PD"][0][0])
    print(f"layout: mirror rows from y {mirror_y:.2f} to {mirror_top:.2f}, "
          f"x {mirror_x - 2.0:.2f} to {mirror_end + 1.6:.2f}")
    if abs(upper_centre - mirror_centre) > GRID:
        raise SystemExit("mirror: the two rows have different centres")
    check_centroids(mirror_centre, sink_centre)

    # stack C_int and the bias decoupling beside the mirror
    mim_x = 63.0
    cint_y = quiet_top + 6.0
    # Leave 4.5 um to the next plate: its via stack below is metal 3 that capm.11 keeps 1.34 um off C_int.
    ccas_y = cint_y + DEVICES["xint.CI"][1] + 4.5
    cbd_y = ccas_y + DEVICES["CCAS"][1] + 2.0
    plates = {"xint.CI": cint_y, "CCAS": ccas_y, "CBD": cbd_y}
    for device, y in plates.items():
        size = DEVICES[device][1]
        stack = mim(mim_x, y, size, stack=None if device == "CBD" else "below")
        if stack is not None:
            plate_on_strip(device, stack)
    print(f"layout: capacitors from y {cint_y:.2f} to {cbd_y + DEVICES['CBD'][1]:.2f}")

    # run the top plate tabs up from the quiet channel, the outer tab to the higher plate
    for device, cap_y in plates.items():
        x = TABS[f"{device}.top"]
        track = track_of(f"{device}.top")
        via2(x, track)
        via3(x, track)
        centre = cap_y + DEVICES[device][1] / 2
        rect("m4", x - 0.2, track - 0.2, x + 0.2, centre + 0.3)
        rect("m4", x - 0.2, centre - 0.3, mim_x + 0.6, centre + 0.3)

    # tie the bottom plate of the VBD decoupling to DGND on metal 3
    x = TABS["CBD.bottom"]
    track = track_of("CBD.bottom")
    via2(x, track)
    rect("m3", x - 0.2, track - 0.2, x + 0.2, cbd_y + 2.0)
    rect("m3", x - 0.2, cbd_y + 0.5, mim_x, cbd_y + 2.0)

    # switching side
    switching_x = 91.0
    drv_top = block("driver", switching_x, 3.0, DRIVER)
    hold_y = drv_top + 2.5
    hold_top = block("hold", switching_x, hold_y, HOLD)

    # row clock line across the whole cell, joined to the clock buffer's track by a metal 3 riser
    rect("m2", 0, ROW_CLOCK_Y - 0.3, CELL_WIDTH, ROW_CLOCK_Y + 0.3)
    clk_track = track_of("xclk.N1.g")
    via2(ROW_CLOCK_RISER, clk_track)
    via2(ROW_CLOCK_RISER, ROW_CLOCK_Y)
    rect("m3", ROW_CLOCK_RISER - 0.2, clk_track - 0.2, ROW_CLOCK_RISER + 0.2, ROW_CLOCK_Y + 0.2)
    label("m2label", "CLK", CELL_WIDTH / 2, ROW_CLOCK_Y)

    # clock delay: poly legs in series, MIM on the delayed node
    legs = 3
    bottoms, tops = resistor(RESISTOR_X, hold_y + 0.5, DEVICES["xclk.R1"][2] / legs, legs)
    rect("m1", bottoms[0][0] - 0.16, bottoms[0][1], bottoms[1][0] + 0.16, bottoms[0][1] + 0.32)
    rect("m1", tops[1][0] - 0.16, tops[1][1] - 0.32, tops[2][0] + 0.16, tops[1][1])
    en_track = track_of("xclk.R1.a")
    rect("m1", tops[0][0] - 0.16, tops[0][1] - 0.16, RESISTOR_X - 0.84, tops[0][1] + 0.16)
    rect("m1", RESISTOR_X - 1.16, en_track - 0.16, RESISTOR_X - 0.84, tops[0][1] + 0.16)
    via1(RESISTOR_X - 1.0, en_track)
    dly_track = track_of("xclk.R1.b")
    dly_x = RESISTOR_X + 5.0
    rect("m1", bottoms[2][0] - 0.16, bottoms[2][1] - 0.16, dly_x + 0.16, bottoms[2][1] + 0.16)
    rect("m1", dly_x - 0.16, bottoms[2][1] - 0.16, dly_x + 0.16, dly_track + 0.16)
    via1(dly_x, dly_track)
    cap_size = DEVICES["xclk.C1"][1]
    cap_x, cap_y = RESISTOR_X + 6.5, track_of("xclk.C1.top") + 2.0
    plate_on_strip("xclk.C1", mim(cap_x, cap_y, cap_size))
    via2(dly_x, dly_track)
    via3(dly_x, dly_track)
    rect("m4", dly_x - 0.2, dly_track - 0.2, dly_x + 0.2, cap_y + cap_size / 2 + 0.3)
    rect("m4", dly_x - 0.2, cap_y + cap_size / 2 - 0.3, cap_x + 0.6, cap_y + cap_size / 2 + 0.3)

    cmp_top = block("latch", switching_x, hold_top + 2.5, LATCH)

    # jumpers between channels
    for net, x in JUMPERS.items():
        ys = [y for y, lo, hi in TRACKS.get(net, []) if lo - 0.01 <= x <= hi + 0.01]
        if len(ys) < 2:
            raise SystemExit(f"jumper {net}: only {len(ys)} ends")
        for y in ys:
            via2(x, y)
            via3(x, y)
        rect("m4", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)

    ring()
    check_every_pin()
    check_implants()

    print(f"layout: top of quiet side {mirror_top:.2f}, switching side {cmp_top:.2f}")
    gds = GDS_DIR / f"{cell_name}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    print(f"layout: wrote {gds.relative_to(ROOT)}")


# picture for the documents, metal 3 and above left out so the devices show
def write_png(gds):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    colours = {"nwell": "#c8c8ff", "diff": "#40a040", "tap": "#80c080", "poly": "#d03030", "li": "#a060c0",
               "m1": "#3070d0", "m2": "#d0a020", "capm": "#606060", "rpm": "#e08080"}
    view.clear_layers()
    for name, colour in colours.items():
        props = lay.LayerPropertiesNode()
        props.source = "%d/%d@1" % LAYERS[name]
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_box(db.DBox(-1, -1, CELL_WIDTH + 1, CELL_HEIGHT + 1))
    view.save_image(str(PNG), 1280, 800)
    mark_generated(PNG)
    print(f"layout: wrote {PNG.relative_to(ROOT)}")


# add a text chunk after the header naming the generator
def mark_generated(path):
    import struct
    import zlib
    data = path.read_bytes()
    text = b"Comment\0generated by layout/ladcol_pixel.py --png, do not edit"
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + text) & 0xFFFFFFFF)
    header_end = 8 + 4 + 4 + 13 + 4
    path.write_bytes(data[:header_end] + chunk + data[header_end:])


if __name__ == "__main__":
    sys.exit(main())
