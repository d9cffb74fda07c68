# LADCOL pixel layout
import pathlib
import re
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "ladcol_pixel.gds"
PNG = ROOT / "layout" / "ladcol_pixel.png"

CELL_WIDTH = 160.0
CELL_HEIGHT = 100.0
GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "li": (67, 20),
    "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "via4": (71, 44), "m5": (72, 20),
    "capm": (89, 44), "rpm": (86, 20), "polyres": (66, 13), "boundary": (235, 4),
    "m2label": (69, 5), "m3label": (70, 5), "m4label": (71, 5), "m5label": (72, 5),
}

# vertical lines of the column: name, layer, left edge, width
COLUMN_LINES = [
    ("VBD", "m3", 1.0, 0.8),
    ("VCAS", "m3", 3.0, 0.8),
    ("VBN", "m3", 5.0, 0.8),
    ("VREF", "m3", 7.0, 0.8),
    ("VRST", "m3", 9.0, 2.0),
    ("RST", "m3", 81.6, 0.8),
    ("COL", "m3", 156.0, 2.5),
    ("DGND", "m4", 1.5, 10.0),
]

# metal 5 supply strips: net, left edge, right edge
SUPPLY_STRIPS = [
    ("VSS", 19.1, 41.1), ("VDD", 42.7, 57.5), ("VSS", 59.1, 79.0),
    ("VDDS", 80.6, 99.4), ("VDDS", 101.0, 131.0), ("VSSS", 132.6, 159.5),
]

# met4 jumpers between channels: net, x
JUMPERS = {
    "xint.mirror": 14.2, "xdac.tail": 53.0,
    "xcmp.pre_a": 83.4, "xcmp.pre_b": 84.2, "xdac.gateb": 85.0, "STB": 85.8,
    "EN": 86.6, "BIT": 87.4, "OUTP": 88.2, "OUTN": 89.0,
}

# vertical tabs from the MIM plates down to the quiet channel; DGND is on metal 3 and
# stays outside the others, since capm.11 keeps other metal 3 1.34 um from a MIM
TABS = {"DGND": 58.6, "VBD": 59.4, "VCAS": 60.2, "VINT": 61.0}
SUPPLIES = ("VDD", "VSS", "VDDS", "VSSS")

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ladcol_pixel")
layer_index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x0, y0, x1, y1):
    box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    top.shapes(layer_index[layer]).insert(box)
    return box


def square(layer, x, y, size):
    return rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, text, x, y):
    top.shapes(layer_index[layer]).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


# read the schematic
def read_subcircuits():
    subcircuits = {}
    for path in sorted((ROOT / "cells").glob("*.spice")):
        lines = []
        for raw in path.read_text().splitlines():
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
        current = None
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = {"ports": words[2:], "devices": {}}
                subcircuits[words[1]] = current
            elif keyword == ".ends":
                current = None
            elif current is not None and words[0][0] in "Xx":
                params = dict(w.split("=") for w in words if "=" in w)
                nodes = [w for w in words[1:] if "=" not in w]
                current["devices"][words[0]] = {"nets": nodes[:-1], "model": nodes[-1], "params": params}
    return subcircuits


SUBCIRCUITS = read_subcircuits()
PIXEL = SUBCIRCUITS["ladcol_pixel_core"]


def net_map(instance):
    if instance == "":
        return {port: port for port in PIXEL["ports"]}
    entry = PIXEL["devices"][instance]
    child = SUBCIRCUITS[entry["model"]]
    return dict(zip(child["ports"], entry["nets"]))


def device(instance, name):
    block = PIXEL if instance == "" else SUBCIRCUITS[PIXEL["devices"][instance]["model"]]
    entry = block["devices"][name]
    ports = net_map(instance)
    prefix = "" if instance == "" else instance.lower() + "."
    nets = [ports.get(n, prefix + n) for n in entry["nets"]]
    return {
        "name": f"{instance}/{name}", "nets": nets, "model": entry["model"],
        "w": float(entry["params"].get("w", 0)), "l": float(entry["params"].get("l", 0)),
    }


# contacts and vias
def licon_row(x0, x1, y, layer_below="diff"):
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
    for name, layer, left, width in COLUMN_LINES:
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
# NMOS faces up (rail below), PMOS faces down (rail above).
def transistor(dev, x, rail_y, kind, rail_net):
    w, l = dev["w"], dev["l"]
    drain, gate, source = dev["nets"][0], dev["nets"][1], dev["nets"][2]
    near, far = source, drain
    if drain == rail_net and source != rail_net:
        near, far = drain, source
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
    if "lvt" in dev["model"]:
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
    if near == rail_net:
        rect("li", near_x[0] - 0.165, min(rail_y, near_y), near_x[-1] + 0.165, max(rail_y, near_y))
        rect("li", near_x[0] - 0.165, near_y - 0.085, near_x[-1] + 0.165, near_y + 0.085)
    if near != rail_net or rail_net not in SUPPLIES:
        rect("li", near_x[0] - 0.165, near_y - 0.085, side_x + 0.085, near_y + 0.085)
        mcon_pad(side_x, near_y)
        pads.append((near, side_x, near_y))
    return pads, lo, hi


def tap_strip(x0, x1, y, kind):
    rect("tap", x0, y - 0.17, x1, y + 0.17)
    rect("psdm" if kind == "n" else "nsdm", x0 - 0.125, y - 0.295, x1 + 0.125, y + 0.295)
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


# a row of one device type: segments of (rail net, devices)
def device_row(segments, x0, rail_y, kind):
    pads = []
    x = x0
    for rail_net, devices, rail_stub in segments:
        start = x
        if rail_stub:
            pads.append((rail_net, x, rail_y - 0.3 if kind == "n" else rail_y + 0.3, "rail_" + kind))
            if kind == "p":
                via1(x, rail_y + 0.3)
            x += 1.6
        bodies = []
        for dev in devices:
            if dev is None:
                x += 2.0
                continue
            dev_pads, lo, hi = transistor(dev, x, rail_y, kind, rail_net)
            pads += [(net, px, py, kind) for net, px, py in dev_pads]
            bodies.append((x, x + dev["w"], lo, hi))
            x += dev["w"] + 2.0
        end = x - 1.0
        tap_strip(start - 1.0, end, rail_y, kind)
        if kind == "p":
            low = min(b[2] for b in bodies)
            rect("nwell", start - 1.4, low - 0.4, end + 0.4, rail_y + 0.5)
        if rail_net in SUPPLIES:
            place_stacks(rail_net, start - 1.0, end, rail_y + (-0.3 if kind == "n" else 0.3))
        x += 2.6 if kind == "p" else 1.0
    height = max(0.6 + d["l"] for _, ds, _ in segments for d in ds if d) + 0.67
    return pads, height


TRACKS = {}


# horizontal met2 tracks, one net each, fed by stubs from the rows
def channel(name, pads, y0, order, extra):
    nets_here = [n for n in order]
    for net, *_ in pads:
        if net not in nets_here:
            raise SystemExit(f"{name}: net {net} has no track")
    for index, net in enumerate(nets_here):
        y = snap(y0 + 0.6 * index)
        xs = [px for pnet, px, _, _ in pads if pnet == net] + extra.get(net, [])
        if net in ("VSSS",) and xs:
            xs.append(134.5)
        if not xs:
            continue
        rect("m2", min(xs) - 0.25, y - 0.15, max(xs) + 0.25, y + 0.15)
        TRACKS.setdefault(net, []).append((y, min(xs), max(xs)))
        if net == "VSSS":
            place_stacks("VSSS", min(xs), max(xs) + 0.25, y, from_m1=False)
        for pnet, px, py, kind in pads:
            if pnet != net:
                continue
            if kind in ("n", "rail_n"):
                rect("m1", px - 0.16, py - 0.16, px + 0.16, y + 0.16)
                track_via1(px, y)
            else:
                via1(px, py) if kind == "p" else None
                via2(px, py)
                rect("m3", px - 0.17, y - 0.2, px + 0.17, py + 0.2)
                via2(px, y, pad=False)
    return y0 + 0.6 * len(nets_here)


# a standard block: NMOS row, channel, PMOS row
def block(name, x0, y0, nmos, pmos, order, extra):
    rail_n = y0
    pads_n, height_n = device_row(nmos, x0, rail_n, "n")
    if x0 > 85.0:
        # body taps reach VSS through the substrate ring
        rect("m1", 80.6, rail_n - 0.6, x0 - 1.0, rail_n + 0.17)
    track0 = rail_n + height_n + 0.9
    track_top = track0 + 0.6 * (len(order) - 1)
    height_p = max(0.6 + d["l"] for _, ds, _ in pmos for d in ds if d) + 0.67
    rail_p = track_top + 1.0 + height_p
    pads_p, _ = device_row(pmos, x0, rail_p, "p")
    channel(name, pads_n + pads_p, track0, order, extra)
    print(f"layout: block {name} from y {y0:.2f} to {rail_p:.2f}")
    return rail_p + 0.6


def line_x(net):
    for name, layer, left, width in COLUMN_LINES:
        if name == net:
            return left + width / 2
    raise KeyError(net)


# matched row: fingers along x under one gate, series or parallel by wiring
# Gate, dummy and tap pads go to the inner side; offset moves the source and drain pads off the finger centre.
def finger_row(x0, diff_lo, kind, units, gate_net, tap_net, inner="low", offset=0.0):
    w, l = units[0]["w"], units[0]["l"]
    pitch = w + 1.0
    implant, tap_implant = ("nsdm", "psdm") if kind == "n" else ("psdm", "nsdm")
    diff_hi = diff_lo + 0.6 + l
    x_end = x0 + pitch * len(units) - 1.0
    gate_lo, gate_hi = diff_lo + 0.3, diff_hi - 0.3
    rect("poly", x0 + pitch - 0.13, gate_lo, x_end - pitch + 0.13, gate_hi)
    pads = []
    last = len(units) - 1
    for index, unit in enumerate(units):
        x = x0 + pitch * index
        rect("diff", x, diff_lo, x + w, diff_hi)
        rows = []
        for y, net in ((diff_lo + 0.15, unit["low"]), (diff_hi - 0.15, unit["high"])):
            centres = licon_row(x, x + w, y)
            rect("li", centres[0] - 0.165, y - 0.085, centres[-1] + 0.165, y + 0.085)
            rows.append(y)
            if index not in (0, last):
                mcon_pad(x + w / 2 + offset, y)
                pads.append((net, x + w / 2 + offset, y, "low" if y < diff_lo + 1 else "high"))
        if unit.get("lvt"):
            rect("lvtn", x - 0.18, gate_lo - 0.18, x + w + 0.18, gate_hi + 0.18)
        if index in (0, last):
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
            pads.append((unit[inner], x + w / 2 + offset, pad_y, inner))
        elif index < last - 1:
            # common gate contacts in the gap to the next finger
            gx = x + w + (pitch - w) / 2
            count = max(1, int((l - 1.4) / 0.5))
            for i in range(count):
                square("licon", gx, gate_lo + 0.45 + 0.5 * i, 0.17)
                square("mcon", gx, gate_lo + 0.45 + 0.5 * i, 0.17)
            rect("npc", gx - 0.185, gate_lo + 0.1, gx + 0.185, gate_hi - 0.1)
            rect("li", gx - 0.165, gate_lo + 0.28, gx + 0.165, gate_lo + 0.62 + 0.5 * (count - 1))
            rect("m1", gx - 0.16, gate_lo + 0.29, gx + 0.16, gate_lo + 0.61 + 0.5 * (count - 1))
            pad_y = gate_lo + 0.45 if inner == "low" else gate_lo + 0.45 + 0.5 * (count - 1)
            pads.append((gate_net, gx, pad_y, inner))
    rect(implant, x0 - 0.125, diff_lo - 0.125, x_end + 0.125, diff_hi + 0.125)

    # taps on both sides, li only, joined at the right end
    tap_low = diff_lo - 0.67
    tap_high = diff_hi + 0.67
    for ty in (tap_low, tap_high):
        rect("tap", x0 - 1.6, ty - 0.17, x_end + 1.2, ty + 0.17)
        rect(tap_implant, x0 - 1.725, ty - 0.295, x_end + 1.325, ty + 0.295)
        licon_row(x0 - 1.5, x_end + 1.1, ty)
        rect("li", x0 - 1.6, ty - 0.17, x_end + 1.2, ty + 0.17)
    rect("tap", x_end + 0.78, tap_low, x_end + 1.22, tap_high)
    rect(tap_implant, x_end + 0.675, tap_low, x_end + 1.325, tap_high)
    rect("li", x_end + 0.8, tap_low, x_end + 1.2, tap_high)
    for i in range(int((tap_high - tap_low - 0.6) / 0.34)):
        square("licon", x_end + 1.0, tap_low + 0.4 + 0.34 * i, 0.17)
    tap_y = tap_low + 1.2 if inner == "low" else tap_high - 1.2
    mcon_pad(x_end + 1.0, tap_y)
    pads.append((tap_net, x_end + 1.0, tap_y, inner))
    return pads, x_end, tap_low, tap_high


# horizontal met2 tracks beside a matched row, one net each
def array_tracks(pads, y0, order, extra):
    for index, net in enumerate(order):
        y = snap(y0 + 0.6 * index)
        xs = [px for pnet, px, _ in pads if pnet == net] + extra.get(net, [])
        if not xs:
            continue
        rect("m2", min(xs) - 0.25, y - 0.15, max(xs) + 0.25, y + 0.15)
        TRACKS.setdefault(net, []).append((y, min(xs), max(xs)))
        for pnet, px, py in pads:
            if pnet == net:
                rect("m1", px - 0.16, min(y, py) - 0.16, px + 0.16, max(y, py) + 0.16)
                track_via1(px, y)
    return y0 + 0.6 * len(order)


def side_pads(pads, side):
    return [(net, px, py) for net, px, py, pad_side in pads if pad_side == side]


def unit_nets(units, side):
    return list(dict.fromkeys(unit[side] for unit in units[1:-1]))


# one segment of a series stack, source and drain swapping sides at each step
def stack_unit(dev, step, inner):
    source, drain = dev["nets"][2], dev["nets"][0]
    near, far = (source, drain) if step % 2 == 0 else (drain, source)
    outer = "low" if inner == "high" else "high"
    return {"w": dev["w"], "l": dev["l"], inner: near, outer: far}


# one matched row with its tracks below and above
def finger_array(name, x0, y0, kind, units, gate_net, tap_net, order_low, order_high, extra):
    diff_lo = y0 + 0.6 * (len(order_low) - 1) + 1.6
    pads, x_end, tap_low, tap_high = finger_row(x0, diff_lo, kind, units, gate_net, tap_net)
    array_tracks(side_pads(pads, "low"), y0, order_low, extra)
    top_y = array_tracks(side_pads(pads, "high"), tap_high + 0.9, order_high, extra)
    print(f"layout: array {name} from y {y0:.2f} to {top_y:.2f}")
    return top_y, x_end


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
    elif stack == "below":
        rect("m3", x0 - 0.2, y0 - 2.8, x0 + size + 0.2, y0)
        rect("m4", x0 - 0.2, y0 - 2.6, x0 + size + 0.2, y0 - 1.4)
        for i in range(int((size + 0.2) / 0.4)):
            square("via3", x0 + 0.1 + 0.4 * i, y0 - 2.3, 0.2)
            square("via3", x0 + 0.1 + 0.4 * i, y0 - 1.7, 0.2)
        for i in range(max(1, int((size - 0.99) / 1.6) + 1)):
            square("via4", x0 + 0.6 + 1.6 * i, y0 - 2.0, 0.8)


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


def main():
    rect("boundary", 0, 0, CELL_WIDTH, CELL_HEIGHT)

    # column lines and supply strips
    for name, layer, left, width in COLUMN_LINES:
        rect(layer, left, 0, left + width, CELL_HEIGHT)
        label(layer[:2] + "label", name, left + width / 2, CELL_HEIGHT / 2)
    for net, left, right in SUPPLY_STRIPS:
        rect("m5", left, 0, right, CELL_HEIGHT)
    for net, left, right in SUPPLY_STRIPS[::-1]:
        label("m5label", net, (left + right) / 2, CELL_HEIGHT / 2)

    d = device
    # DAC sinks, dummies at each end on DGND
    sinks = [name for name in SUBCIRCUITS["ladcol_dac"]["devices"] if name.startswith("XMS")]
    units = []
    for name in ["dummy"] + sinks + ["dummy"]:
        ref = d("Xdac", sinks[0])
        if name == "dummy":
            units.append({"w": ref["w"], "l": ref["l"], "low": "DGND", "high": "DGND"})
        else:
            unit = d("Xdac", name)
            units.append({"w": unit["w"], "l": unit["l"], "low": unit["nets"][2], "high": unit["nets"][0]})
    sink_extra = {"VBD": [line_x("VBD")], "DGND": [2.4], "VSS": [36.0], "xdac.tail": [JUMPERS["xdac.tail"]]}
    sink_top, sink_end = finger_array("sink", 40.0, 2.0, "n", units, "VBD", "VSS",
                                      ["VBD", "DGND", "VSS"], ["xdac.tail", "DGND"], sink_extra)
    for y, x_lo, x_hi in TRACKS["DGND"]:
        via2(2.4, y)
        via3(2.4, y)
    for y, x_lo, x_hi in TRACKS["VSS"]:
        place_stacks("VSS", x_lo - 0.3, min(x_hi, 40.0), y, from_m1=False)
    for y, x_lo, x_hi in TRACKS["VBD"]:
        via2(line_x("VBD"), y)

    # quiet block: preamp, reset switch, steering, cascode switch
    quiet_nmos = [("VSS", [d("Xcmp", "XM0"), d("Xcmp", "XM1"), d("Xcmp", "XM2"), d("Xint", "XMR"),
                           d("", "XMRN"), d("Xdac", "XDN"), d("Xdac", "XMC"), d("", "XCQ1"),
                           d("", "XCQ2")], True)]
    quiet_pmos = [("VCAS", [d("Xdac", "XDP")], False),
                  ("VDD", [d("Xcmp", "XM3"), d("Xcmp", "XM4"), d("Xint", "XMF"), d("Xint", "XMD"),
                           d("", "XMRP"), None, None, None, None], True)]
    quiet_order = ["VSS", "xdac.tail", "xcmp.tail", "VBN", "VREF", "xcmp.pre_a", "xcmp.pre_b", "VINT",
                   "VRST", "RST", "RSTB", "xdac.cgate", "xdac.gateb", "xint.mirror", "VCAS", "VDD", "VBD", "DGND"]
    quiet_extra = {"VBN": [line_x("VBN")], "VREF": [line_x("VREF")], "VRST": [line_x("VRST")],
                   "RST": [line_x("RST")], "VCAS": [line_x("VCAS"), TABS["VCAS"]],
                   "VBD": [line_x("VBD"), TABS["VBD"]], "DGND": [2.4, TABS["DGND"]],
                   "xdac.tail": [JUMPERS["xdac.tail"]], "VINT": [TABS["VINT"]], "xint.mirror": [JUMPERS["xint.mirror"]],
                   "xcmp.pre_a": [JUMPERS["xcmp.pre_a"]], "xcmp.pre_b": [JUMPERS["xcmp.pre_b"]],
                   "xdac.gateb": [JUMPERS["xdac.gateb"]]}
    quiet_top = block("quiet", 21.0, sink_top + 1.5, quiet_nmos, quiet_pmos, quiet_order, quiet_extra)
    for net in ("VBN", "VREF", "VRST", "RST", "VCAS"):
        for y, _, _ in TRACKS[net]:
            via2(line_x(net), y)
    quiet_track = {net: TRACKS[net][-1][0] for net in ("VINT", "VCAS", "VBD", "DGND")}
    via2(line_x("VBD"), quiet_track["VBD"])
    via2(2.4, quiet_track["DGND"])
    via3(2.4, quiet_track["DGND"])

    # supply straps joining the metal 5 strips of both sides
    strap_vss = quiet_top + 2.0
    rect("m2", 59.5, strap_vss - 0.4, 80.95, strap_vss + 0.4)
    place_stacks("VSS", 59.5, 80.95, strap_vss, from_m1=False)
    via1(80.7, strap_vss)

    # split the mirror stacks over two rows, crossing at the right end
    names = list(SUBCIRCUITS["ladcol_integrator"]["devices"])
    first = [d("Xint", n) for n in names if n.startswith("XM1")]
    second = [d("Xint", n) for n in names if n.startswith("XM2")]
    half = len(first) // 2
    if len(first) % 4 or len(second) != len(first):
        raise SystemExit("mirror: two rows need equal stacks of a multiple of four segments")
    dummy = {"w": first[0]["w"], "l": first[0]["l"], "low": "VDD", "high": "VDD"}
    lower = [dict(dummy)]
    for step in range(half):
        lower += [stack_unit(first[step], step, "high"), stack_unit(second[step], step, "high")]
    lower.append(dict(dummy))
    upper = [dict(dummy)]
    for step in reversed(range(half, 2 * half)):
        upper += [stack_unit(second[step], step, "low"), stack_unit(first[step], step, "low")]
    upper.append(dict(dummy))

    # draw the mirror rows, A B A B below and B A B A above, inner sides facing a shared channel
    # Offset the source and drain pads 0.7 um, left in the lower row and right in the upper:
    # the stubs of both rows then never share an x where their tracks interleave.
    mirror_x = 18.0
    mirror_y = quiet_top + 2.0
    lower_order = unit_nets(lower, "low")
    diff_lo = mirror_y + 0.6 * (len(lower_order) - 1) + 1.6
    lower_pads, mirror_end, well_lo, lower_tap = finger_row(mirror_x, diff_lo, "p", lower, "PD", "VDD", "high", -0.7)
    array_tracks(side_pads(lower_pads, "low"), mirror_y, lower_order, {})
    shared = unit_nets(lower, "high") + unit_nets(upper, "low")
    middle_order = ["VDD", "PD"] + [n for n in dict.fromkeys(shared) if n not in ("VDD", "PD", "xint.mirror")]
    middle_order.append("xint.mirror")
    middle_y = lower_tap + 0.9
    diff_lo = middle_y + 0.6 * (len(middle_order) - 1) + 1.6
    upper_pads, _, _, well_hi = finger_row(mirror_x, diff_lo, "p", upper, "PD", "VDD", "low", 0.7)
    middle_extra = {"PD": [0.3], "xint.mirror": [JUMPERS["xint.mirror"]]}
    array_tracks(side_pads(lower_pads, "high") + side_pads(upper_pads, "low"), middle_y, middle_order, middle_extra)
    mirror_top = array_tracks(side_pads(upper_pads, "high"), well_hi + 0.9, unit_nets(upper, "high"), {})
    rect("nwell", mirror_x - 2.0, well_lo - 0.5, mirror_end + 1.6, well_hi + 0.5)
    for y, x_lo, x_hi in TRACKS["VDD"]:
        place_stacks("VDD", x_lo - 0.3, x_hi + 0.3, y, from_m1=False)
    label("m2label", "PD", 0.3, TRACKS["PD"][0][0])
    print(f"layout: mirror rows from y {mirror_y:.2f} to {mirror_top:.2f}, "
          f"x {mirror_x - 2.0:.2f} to {mirror_end + 1.6:.2f}")

    # stack C_int and the bias decoupling beside the mirror
    cint, ccas, cbd = d("Xint", "XCI"), d("", "XCCAS"), d("", "XCBD")
    mim_x = 63.0
    cint_y = quiet_top + 6.0
    mim(mim_x, cint_y, cint["w"], stack="below")
    # Leave 4.5 um to the next plate: its via stack below is metal 3 that capm.11 keeps 1.34 um off C_int.
    ccas_y = cint_y + cint["w"] + 4.5
    mim(mim_x, ccas_y, ccas["w"], stack="below")
    cbd_y = ccas_y + ccas["w"] + 2.0
    mim(mim_x, cbd_y, cbd["w"], stack=None)
    print(f"layout: capacitors from y {cint_y:.2f} to {cbd_y + cbd['w']:.2f}")

    # run the top plate tabs up from the quiet channel, the outer tab to the higher plate
    for net, cap_y, size in (("VINT", cint_y, cint["w"]), ("VCAS", ccas_y, ccas["w"]), ("VBD", cbd_y, cbd["w"])):
        x, track = TABS[net], quiet_track[net]
        via2(x, track)
        via3(x, track)
        centre = cap_y + size / 2
        rect("m4", x - 0.2, track - 0.2, x + 0.2, centre + 0.3)
        rect("m4", x - 0.2, centre - 0.3, mim_x + 0.6, centre + 0.3)

    # tie the bottom plate of the VBD decoupling to DGND on metal 3
    x = TABS["DGND"]
    via2(x, quiet_track["DGND"])
    rect("m3", x - 0.2, quiet_track["DGND"] - 0.2, x + 0.2, cbd_y + 2.0)
    rect("m3", x - 0.2, cbd_y + 0.5, mim_x, cbd_y + 2.0)

    # switching side
    S = 91.0
    cmp_nmos = [("VSS", [d("Xcmp", n) for n in ("XM36", "XM37", "XM40", "XM41", "XM33", "XM34", "XM44", "XM45", "XM46", "XM47", "XM35", "XM5", "XM6", "XM7", "XM26", "XM22",
                                                   "XM23", "XM18", "XM19", "XM10", "XM12", "XM14", "XM16")], False)]
    cmp_pmos = [("VDDS", [d("Xcmp", n) for n in ("XM39", "XM38", "XM43", "XM42", "XM31", "XM32", "XM28", "XM29", "XM8", "XM9", "XM30", "XM27",
                                                   "XM24", "XM25", "XM20", "XM21", "XM11", "XM13", "XM15",
                                                   "XM17")], False)]
    cmp_order = ["VSSS", "", "xcmp.pre_a", "xcmp.pre_b", "xcmp.track", "xcmp.track_p", "xcmp.track_n", "STB", "xcmp.stb_1",
                 "xcmp.stb_2", "xcmp.stb_3", "xcmp.stb_4", "xcmp.iso_mid", "xcmp.iso_b", "xcmp.latch_en",
                 "xcmp.en_mid", "xcmp.latch_en_b", "xcmp.head", "xcmp.foot", "xcmp.lat_p", "xcmp.lat_n",
                 "xcmp.bufp_mid", "xcmp.bufn_mid", "xcmp.rst_p", "xcmp.rst_n", "OUTP", "OUTN"]
    cmp_extra = {net: [JUMPERS[net]] for net in ("xcmp.pre_a", "xcmp.pre_b", "STB", "OUTP", "OUTN")}

    dac_names_n = ["XIEN", "XNIP", "XNEP", "XNIN", "XNEN", "XNHP", "XNKP", "XNHN", "XNKN", "XBN1", "XBN2",
                   "XGN1", "XGN2"]
    dac_names_p = ["XIEP", "XPLP", "XPLN", "XBP1", "XBP2", "XGP1", "XGP2"]
    clk_nmos = [d("Xclk", n) for n in ("XN1", "XN2", "XN3", "XN4")]
    clk_pmos = [d("Xclk", n) for n in ("XP1", "XP2", "XP3", "XP4")]
    hold_nmos = [("VSS", [d("Xdac", n) for n in dac_names_n] + clk_nmos, False)]
    hold_pmos = [("VDDS", [d("Xdac", n) for n in dac_names_p] + clk_pmos, False)]
    hold_order = ["VSSS", "", "CLK", "xclk.clk_b", "EN", "xclk.dly", "xclk.dly_b", "STB", "xdac.enb", "OUTP", "OUTN",
                  "xdac.nip", "xdac.nin", "xdac.qn", "xdac.qp", "xdac.nhp", "xdac.nhn", "xdac.nbit", "BIT",
                  "RST", "xdac.ngate", "xdac.gateb"]

    drv_nmos = [("VSS", [d("Xdrv", n) for n in ("XN1", "XN2", "XN3", "XN4", "XN5", "XN6", "XN7", "XN8",
                                                   "XN9")], False)]
    drv_pmos = [("VDDS", [d("Xdrv", n) for n in ("XP1", "XP2", "XP3", "XP4", "XP5", "XP6", "XP7", "XP8",
                                                   "XP9")], False)]
    drv_order = ["VSSS", "", "EN", "STB", "BIT", "xdrv.enable_mid", "xdrv.enable_b", "xdrv.up_mid1", "xdrv.up_mid2",
                 "xdrv.up_g", "xdrv.down_mid", "xdrv.down_g", "COL"]
    drv_extra = {"EN": [JUMPERS["EN"]], "STB": [JUMPERS["STB"]], "BIT": [JUMPERS["BIT"]], "COL": [line_x("COL")]}
    drv_top = block("driver", S, 3.0, drv_nmos, drv_pmos, drv_order, drv_extra)
    for y, _, _ in TRACKS["COL"]:
        via2(line_x("COL"), y)

    # clock delay: poly legs in series, MIM on the delayed node
    resistor_x = 139.5
    hold_extra = {"EN": [JUMPERS["EN"], resistor_x - 1.0], "STB": [JUMPERS["STB"]], "BIT": [JUMPERS["BIT"]],
                  "OUTP": [JUMPERS["OUTP"]], "OUTN": [JUMPERS["OUTN"]], "RST": [line_x("RST")],
                  "xdac.gateb": [JUMPERS["xdac.gateb"]], "CLK": [CELL_WIDTH - 0.3], "xclk.dly": [resistor_x + 5.0]}
    hold_y = drv_top + 2.5
    hold_top = block("hold", S, hold_y, hold_nmos, hold_pmos, hold_order, hold_extra)
    for y, _, _ in TRACKS["RST"][1:]:
        via2(line_x("RST"), y)
    label("m2label", "CLK", CELL_WIDTH - 0.3, TRACKS["CLK"][0][0])

    xr = d("Xclk", "XR1")
    legs = 3
    bottoms, tops = resistor(resistor_x, hold_y + 0.5, xr["l"] / legs, legs)
    rect("m1", bottoms[0][0] - 0.16, bottoms[0][1], bottoms[1][0] + 0.16, bottoms[0][1] + 0.32)
    rect("m1", tops[1][0] - 0.16, tops[1][1] - 0.32, tops[2][0] + 0.16, tops[1][1])
    en_track = [y for y, lo, hi in TRACKS["EN"] if hi >= resistor_x - 1.5][0]
    rect("m1", tops[0][0] - 0.16, tops[0][1] - 0.16, resistor_x - 0.84, tops[0][1] + 0.16)
    rect("m1", resistor_x - 1.16, en_track - 0.16, resistor_x - 0.84, tops[0][1] + 0.16)
    via1(resistor_x - 1.0, en_track)
    dly_track = TRACKS["xclk.dly"][0][0]
    dly_x = resistor_x + 5.0
    rect("m1", bottoms[2][0] - 0.16, bottoms[2][1] - 0.16, dly_x + 0.16, bottoms[2][1] + 0.16)
    rect("m1", dly_x - 0.16, bottoms[2][1] - 0.16, dly_x + 0.16, dly_track + 0.16)
    via1(dly_x, dly_track)
    xc = d("Xclk", "XC1")
    cap_x, cap_y = resistor_x + 6.5, dly_track + 2.0
    mim(cap_x, cap_y, xc["w"])
    via2(dly_x, dly_track)
    via3(dly_x, dly_track)
    rect("m4", dly_x - 0.2, dly_track - 0.2, dly_x + 0.2, cap_y + xc["w"] / 2 + 0.3)
    rect("m4", dly_x - 0.2, cap_y + xc["w"] / 2 - 0.3, cap_x + 0.6, cap_y + xc["w"] / 2 + 0.3)

    cmp_y = hold_top + 2.5
    cmp_top = block("latch", S, cmp_y, cmp_nmos, cmp_pmos, cmp_order, cmp_extra)

    # jumpers between channels
    for net, x in JUMPERS.items():
        ys = [y for y, lo, hi in TRACKS.get(net, []) if lo - 0.01 <= x <= hi + 0.01]
        if len(ys) < 2:
            raise SystemExit(f"jumper {net}: only {len(ys)} ends")
        for y in ys:
            via2(x, y)
            via3(x, y)
        rect("m4", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)

    # substrate ring round the switching part
    ring = (80.5, 0.6, CELL_WIDTH - 0.6, CELL_HEIGHT - 0.6)
    x0, y0, x1, y1 = ring
    for bx0, by0, bx1, by1 in ((x0, y0, x1, y0 + 0.34), (x0, y1 - 0.34, x1, y1),
                               (x0, y0, x0 + 0.34, y1), (x1 - 0.34, y0, x1, y1)):
        rect("tap", bx0, by0, bx1, by1)
        rect("psdm", bx0 - 0.125, by0 - 0.125, bx1 + 0.125, by1 + 0.125)
        rect("li", bx0, by0, bx1, by1)
    for i in range(int((x1 - x0 - 1.2) / 0.34)):
        for y in (y0 + 0.17, y1 - 0.17):
            square("licon", x0 + 0.6 + 0.34 * i, y, 0.17)
    for i in range(int((y1 - y0 - 1.2) / 0.34)):
        for x in (x0 + 0.17, x1 - 0.17):
            square("licon", x, y0 + 0.6 + 0.34 * i, 0.17)
    for y, rail in ((y0 + 0.17, y0 + 0.35), (y1 - 0.17, y1 - 0.35)):
        for i in range(int((x1 - x0 - 1.2) / 0.38)):
            square("mcon", x0 + 0.6 + 0.38 * i, y, 0.17)
        rect("m1", x0, rail - 0.35, x1, rail + 0.35)
    for i in range(int((y1 - y0 - 1.2) / 0.38)):
        square("mcon", x0 + 0.17, y0 + 0.6 + 0.38 * i, 0.17)
    rect("m1", x0 - 0.05, y0, x0 + 0.45, y1)

    print(f"layout: top of quiet side {mirror_top:.2f}, switching side {cmp_top:.2f}")
    GDS.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(GDS))
    print(f"layout: wrote {GDS.relative_to(ROOT)}")
    if "--png" in sys.argv:
        write_png()
    return 0


# picture for the documents, metal 3 and above left out so the devices show
def write_png():
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(GDS), True)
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
