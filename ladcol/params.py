"""Channel model parameters from block decks."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
PARAMS_FILE = "model_params.json"
KEYS = ("c_int", "q_pkt", "v_os", "vref", "vrst", "dark_current")
BAND = "mirror_band"
BAND_KEYS = ("current", "gain", "early_v", "v_zero")

# The band reaches down to 1 nA for the dark row, which draws 1.28 nA at 70 C.
MIRROR_CURRENTS_NA = (1, 4, 10, 20, 30, 40, 50, 60, 80)
MIRROR_LEVELS_V = (0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 1.0, 1.05)
PACKET_COPY_A = 60e-9
CYCLE_S = 1e-6
OFFSET_CYCLES = 70

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|\berror\s*:|measure.*fail|failed", re.IGNORECASE)


class ParameterError(Exception):
    """A parameter deck that failed or printed something unreadable."""


def finite(value, what):
    value = float(value)
    if not math.isfinite(value):
        raise ParameterError(f"{what} is {value}")
    return value


def check_text(text, marker, source):
    bad = [line for line in text.splitlines() if ERROR_LINE.search(line)]
    if bad:
        raise ParameterError(f"{source}: simulator reports an error: {bad[0].strip()}")
    if f"{marker} = 1" not in text:
        raise ParameterError(f"{source}: no '{marker} = 1' line, the run did not finish")


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1).lower()] = finite(match.group(2), match.group(1))
    return figures


def read_rows(text, tag, fields, source):
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != fields + 1:
            raise ParameterError(f"{source}: garbled line '{line.strip()}'")
        try:
            rows.append([finite(word, f"{source}: '{line.strip()}'") for word in words[1:]])
        except ValueError as error:
            raise ParameterError(f"{source}: garbled line '{line.strip()}'") from error
    return rows


def fit_line(xs, ys):
    count = len(xs)
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    sxx = sum((x - mean_x) ** 2 for x in xs)
    sxy = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys))
    slope = sxy / sxx
    return mean_y - slope * mean_x, slope


# Parsers

def parse_mirror(text, source="mirror"):
    """Mirror gain, Early voltage and V_0 at each current of the band.

    V_0 is the diode's own voltage V(PD), where M2's drain sits at M1's and a
    matched pair has no error current. The copy is fitted as a line in V_int
    over the swing at each current, and read at V_0 for the gain.
    """
    check_text(text, "mirror_done", source)
    rows = read_rows(text, "mirror", 4, source)
    expected = {(current, level) for current in MIRROR_CURRENTS_NA for level in MIRROR_LEVELS_V}
    found = {(round(row[0]), round(row[1], 3)) for row in rows}
    if len(rows) != len(expected) or found != expected:
        raise ParameterError(f"{source}: {len(rows)} mirror points, {len(expected)} expected")

    band = []
    for current_na in MIRROR_CURRENTS_NA:
        points = [row for row in rows if round(row[0]) == current_na]
        current = current_na * 1e-9
        intercept, slope = fit_line([row[1] for row in points], [row[2] for row in points])
        if slope >= 0:
            raise ParameterError(f"{source}: copy at {current_na} nA does not fall with V_int")
        v_zero = sum(row[3] for row in points) / len(points)
        copy = intercept + slope * v_zero
        if copy <= 0:
            raise ParameterError(f"{source}: copy at {current_na} nA is {copy:.3e} A")
        band.append({"current": current, "gain": copy / current, "early_v": -copy / slope,
                     "v_zero": v_zero})
    return {BAND: band}


def check_band(band, source="mirror band"):
    """The band as the model takes it: rising currents and a positive gain and Early voltage at each."""
    if not isinstance(band, (list, tuple)) or len(band) < 2:
        raise ParameterError(f"{source}: {band!r} is not a band of two or more points")
    checked = []
    for point in band:
        if not isinstance(point, dict) or any(key not in point for key in BAND_KEYS):
            raise ParameterError(f"{source}: point {point!r} lacks one of {', '.join(BAND_KEYS)}")
        values = {key: finite(point[key], f"{source}: {key}") for key in BAND_KEYS}
        if values["current"] <= 0 or values["gain"] <= 0 or values["early_v"] <= 0:
            raise ParameterError(f"{source}: point {values} has a current, gain or Early voltage not above zero")
        checked.append(values)
    currents = [point["current"] for point in checked]
    if any(later <= earlier for earlier, later in zip(currents, currents[1:])):
        raise ParameterError(f"{source}: currents {currents} do not rise")
    return checked


def mirror_point(band, current):
    """Gain, Early voltage and V_0 at CURRENT, linear in log I and held at the band's ends."""
    if current <= band[0]["current"]:
        point = band[0]
    elif current >= band[-1]["current"]:
        point = band[-1]
    else:
        upper = next(index for index, point in enumerate(band) if point["current"] > current)
        below, above = band[upper - 1], band[upper]
        weight = math.log(current / below["current"]) / math.log(above["current"] / below["current"])
        return tuple(below[key] + weight * (above[key] - below[key]) for key in ("gain", "early_v", "v_zero"))
    return point["gain"], point["early_v"], point["v_zero"]


def mirror_copy(band, current, level):
    gain, early_v, v_zero = mirror_point(band, current)
    return gain * current * (1 + (v_zero - level) / early_v)


def packet_current(band):
    """Photocurrent whose copy at V_0 is PACKET_COPY_A, with the gain taken at that photocurrent."""
    current = PACKET_COPY_A / mirror_point(band, PACKET_COPY_A)[0]
    for _ in range(50):
        following = PACKET_COPY_A / mirror_point(band, current)[0]
        if abs(following - current) <= 1e-9 * current:
            return following
        current = following
    raise ParameterError(f"packet current does not settle against the mirror gain (last {current:.4e} A)")


def parse_packet(text, band, source="packet"):
    """C_int, Q_pkt, VREF and VRST from five pulses with bits 0 1 0 1 0.

    The packet step is scored as the column scores dV_pkt, the mean step
    without a packet minus the mean step with one. C_int is the copy over the
    step without a packet, so Q_pkt / C_int is that step exactly. The deck's
    photocurrent is set for a 60 nA copy, so V_int stays in its swing even
    when the mirror's gain is far from unity.
    """
    check_text(text, "packet_done", source)
    figures = read_figures(text)
    names = [f"vint_{pulse}" for pulse in range(5)] + ["vref_v", "vrst_v"]
    missing = [name for name in names if name not in figures]
    if missing:
        raise ParameterError(f"{source}: no value for {', '.join(missing)}")

    vint = [figures[f"vint_{pulse}"] for pulse in range(5)]
    steps = [later - earlier for earlier, later in zip(vint, vint[1:])]
    with_packet = (steps[0] + steps[2]) / 2
    without_packet = (steps[1] + steps[3]) / 2
    step = without_packet - with_packet
    if without_packet <= 0 or step <= 0:
        raise ParameterError(f"{source}: steps {steps} do not show a rising ramp and a falling packet")

    level = (vint[1] + vint[2] + vint[3] + vint[4]) / 4
    c_int = mirror_copy(band, packet_current(band), level) * CYCLE_S / without_packet
    result = {"c_int": c_int, "q_pkt": c_int * step, "vref": figures["vref_v"], "vrst": figures["vrst_v"]}
    limits = {"c_int": (100e-15, 2e-12), "q_pkt": (10e-15, 500e-15), "vref": (0.3, 1.5), "vrst": (0.3, 1.5)}
    for key, (low, high) in limits.items():
        if not low <= result[key] <= high:
            raise ParameterError(f"{source}: {key} = {result[key]:.4g} outside {low:g} to {high:g}")
    return result


def parse_offset(text, source="offset"):
    """Comparator offset from a slow ramp of V_int past VREF.

    Each line holds V_int - VREF at a latch and the bit that latch gave. The
    threshold is halfway between the highest input read as 0 and the lowest
    read as 1. Those two must not cross, because a clean ramp flips the bit once.
    """
    check_text(text, "offset_done", source)
    rows = read_rows(text, "decision", 3, source)
    if len(rows) != OFFSET_CYCLES:
        raise ParameterError(f"{source}: {len(rows)} decisions, {OFFSET_CYCLES} expected")
    high = max(row[2] for row in rows)
    zeros = [row[1] for row in rows if row[2] < high / 2]
    ones = [row[1] for row in rows if row[2] >= high / 2]
    if not zeros or not ones or high < 0.5:
        raise ParameterError(f"{source}: the bit never changes over the ramp, offset outside its span")
    if max(zeros) >= min(ones):
        raise ParameterError(f"{source}: decisions cross over the ramp ({max(zeros):.2e} V read as 0, "
                             f"{min(ones):.2e} V read as 1)")
    return {"v_os": (max(zeros) + min(ones)) / 2}


def parse_dark(text, source="dark"):
    """Dark current of the kit photodiode at a 4 nA pixel's PD voltage."""
    check_text(text, "dark_done", source)
    figures = read_figures(text)
    missing = [name for name in ("dark_current", "pd_voltage") if name not in figures]
    if missing:
        raise ParameterError(f"{source}: no value for {', '.join(missing)}")
    if not 0 < figures["dark_current"] < PACKET_COPY_A:
        raise ParameterError(f"{source}: dark current {figures['dark_current']:.4g} A is not a reverse leak "
                             f"below {PACKET_COPY_A:g} A")
    if not 0.2 <= figures["pd_voltage"] <= 1.5:
        raise ParameterError(f"{source}: PD sits at {figures['pd_voltage']:.4g} V, outside 0.2 to 1.5 V")
    return {"dark_current": figures["dark_current"]}


# Runs

def run_deck(name, run_dir, report=print, values=None):
    """Run benches/model/NAME.sp on the corner's header and netlist, return its output.

    VALUES replaces the deck's own .param lines of those names.
    """
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ParameterError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run as a signoff command bench)")

    lines = (DECKS / f"{name}.sp").read_text().splitlines()
    for key, value in (values or {}).items():
        found = [index for index, line in enumerate(lines) if re.match(rf"\.param\s+{key}\s*=", line)]
        if len(found) != 1:
            raise ParameterError(f"{name}: deck has {len(found)} '.param {key}' lines, one expected")
        lines[found[0]] = f".param {key} = {value:.9e}"
    deck = [lines[0], f".include {header}", f".include {netlist}"] + lines[1:]
    deck_path = Path(run_dir) / f"{name}.sp"
    deck_path.write_text("\n".join(deck) + "\n")

    report(f"running {name} deck")
    log_path = Path(run_dir) / f"{name}.log"
    with open(log_path, "w") as log:
        process = subprocess.run(["ngspice", "-b", deck_path.name], cwd=run_dir, stdout=log,
                                 stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    if process.returncode != 0:
        raise ParameterError(f"{name}: ngspice exited with {process.returncode}, see {log_path}")
    return text


def extract(run_dir, corner):
    """Run the parameter decks in RUN_DIR and return the model's parameters."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    corner_now = os.environ.get("SIGNOFF_CORNER")
    if corner_now is not None and corner_now != corner:
        raise ParameterError(f"asked for corner {corner}, but the header is for {corner_now}")

    params = parse_mirror(run_deck("mirror", run_dir), "mirror")
    packet_text = run_deck("packet", run_dir, values={"ipd": packet_current(params[BAND])})
    params.update(parse_packet(packet_text, params[BAND], "packet"))
    params.update(parse_offset(run_deck("offset", run_dir), "offset"))
    params.update(parse_dark(run_deck("dark", run_dir), "dark"))
    write(params, run_dir, corner)
    return params


def write(params, run_dir, corner):
    record = {"corner": corner}
    record.update({key: params[key] for key in KEYS})
    record[BAND] = check_band(params[BAND])
    (Path(run_dir) / PARAMS_FILE).write_text(json.dumps(record, indent=2) + "\n")


def read(run_dir):
    source = f"{run_dir}/{PARAMS_FILE}"
    try:
        record = json.loads((Path(run_dir) / PARAMS_FILE).read_text())
    except ValueError as error:
        raise ParameterError(f"{source}: not readable, {error}") from error
    missing = [key for key in KEYS + (BAND,) if key not in record]
    if missing:
        raise ParameterError(f"{source}: no {', '.join(missing)}")
    params = {key: finite(record[key], key) for key in KEYS}
    params[BAND] = check_band(record[BAND], source)
    return params


def describe(params):
    """The parameters as figure lines, one a value and the band's points by current."""
    lines = [f"param_{key} = {params[key]:.6e}" for key in KEYS]
    for point in params[BAND]:
        label = f"{point['current'] * 1e9:.0f}na"
        lines += [f"param_{key}_{label} = {point[key]:.6e}" for key in ("gain", "early_v", "v_zero")]
    return lines


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    try:
        params = extract(run_dir, corner)
    except (ParameterError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in describe(params):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
