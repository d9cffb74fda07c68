"""Figures of the LADCOL dark bench."""

import argparse
import sys

import numpy as np

from ladcol import column
from ladcol.waveforms import WaveformError, Waveforms

DARK_ROW = 97
DIODE_ROW = 98
CLEAN_ROW = 99
OWN_PACKETS_MIN = 2
ESTIMATE_SHARE = 0.02
ESTIMATE_FLOOR = 2e-12
CORRECTED_LIMIT = 0.01
DIODE_CURRENT_MIN = 0.1e-12
PD_CAPACITANCE = 17e-12
VSG_SHIFT_MAX = 0.25e-3
PD_CHARGE_SHARE = 0.25
LIT_CHARGE_SHARE = 0.5
COLUMNS = ["time", "vdd", "pix_rst", "pix_rst_dark", "vref", "vrst", "vbd", "vcas",
           f"idiode_{DARK_ROW}", f"idiode_{DIODE_ROW}"]


def row_columns(row):
    return [f"clk_{row}", f"vint_{row}", f"ipkt_{row}", f"pd_{row}", f"vsg_{row}"]


def check_dark_reset(waves):
    """Refuse a run in which the dark pixel's own reset line ever rose."""
    high = np.flatnonzero(waves.signal("pix_rst_dark") > 0.5 * waves.signal("vdd"))
    if high.size:
        time = waves.time[high[0]]
        raise WaveformError(f"{waves.source}: pix_rst_dark is high at {time * 1e6:.4f} us, the dark pixel was "
                            f"reset")


def check_pd(waves, result, frame, allowed_charge, report):
    """Refuse a pixel whose mirror did not carry the current of its operating point.

    The operating point at the start puts PD where M1 carries the diode's
    current and the light. Averaged over the window, M1's Vsg must stay
    within VSG_SHIFT_MAX of that point, and the charge that PD's move from the
    first to the last cycle took from the mirror must stay within the
    charge allowed.
    """
    start, stop = result.samples[0], result.samples[frame]
    vsg = f"vsg_{result.row}"
    pd = f"pd_{result.row}"
    shift = waves.mean(vsg, start, stop) - float(waves.signal(vsg)[0])
    drift = waves.mean(pd, stop - column.CYCLE, stop) - waves.mean(pd, start, start + column.CYCLE)
    charge = PD_CAPACITANCE * abs(drift)
    report(f"dark: row {result.row} Vsg {float(waves.signal(vsg)[0]):.5f} V at the operating point, "
           f"{shift * 1e6:+.1f} uV from it over the window, PD {drift * 1e6:+.2f} uV from the first to the last cycle")
    if abs(shift) > VSG_SHIFT_MAX:
        raise WaveformError(f"{waves.source}: row {result.row}'s Vsg sits {shift * 1e3:+.3f} mV from its operating "
                            f"point over the window, more than {VSG_SHIFT_MAX * 1e3:g} mV, so its mirror does not "
                            f"carry the diode's current")
    if charge > allowed_charge:
        raise WaveformError(f"{waves.source}: row {result.row}'s PD moves {drift * 1e6:+.2f} uV over the window, "
                            f"{charge * 1e15:.3f} fC on {PD_CAPACITANCE * 1e12:g} pF against "
                            f"{allowed_charge * 1e15:.3f} fC allowed")


def measure(waves, frame, light, report=print):
    """All figures of one frame, in print order."""
    rows = (DARK_ROW, DIODE_ROW, CLEAN_ROW)
    waves.require(COLUMNS + [name for row in rows for name in row_columns(row)])
    check_dark_reset(waves)
    report("dark: pix_rst_dark low over the whole run")

    falls = waves.edges("pix_rst", rising=False)
    if falls.size == 0:
        raise WaveformError(f"{waves.source}: pix_rst never falls, no frame")
    frame_start = float(falls[0])
    report(f"dark: frame starts at {frame_start * 1e6:.4f} us, {frame} counted cycles")

    # Measure the three rows and find packets over all of them
    results = {row: column.measure_row(waves, row, 0.0, frame, frame_start) for row in rows}
    threshold = column.packet_threshold(np.concatenate([result.charges for result in results.values()]))
    report(f"dark: packet threshold {threshold * 1e15:.2f} fC")
    lit = [results[DIODE_ROW], results[CLEAN_ROW]]
    for result in lit:
        column.score_row(result, frame, threshold)
        column.check_frame(waves, result, frame)
    packet = float(np.median(np.concatenate([result.charges[1:][result.packets[1:]] for result in lit])))

    # Score the dark pixel, on its own packet step where it has packets enough
    # It is never reset, so a packet in its guard pulse is allowed.
    dark = results[DARK_ROW]
    own = int(np.count_nonzero(dark.charges[1:] > threshold))
    if own >= OWN_PACKETS_MIN:
        column.score_row(dark, frame, threshold)
        source = "its own"
    else:
        column.score_row(dark, frame, threshold, dvpkt=np.mean([result.dvpkt for result in lit]))
        source = "the lit pixels' mean"
    column.check_frame(waves, dark, frame, packet=packet, guard=False)
    report(f"dark: row {DARK_ROW} has {dark.n} packets, dV_pkt {dark.dvpkt * 1e3:.3f} mV from {source}")
    for result in results.values():
        report(f"dark: row {result.row} V_int {result.vint.min():.4f} V to {result.vint.max():.4f} V, in its band")

    # Read the diodes at the operating point
    # The ammeters also carry the junctions' displacement currents at every
    # rail bounce, which a window average of the saved points does not cancel
    # to a picoampere, so the level of the operating point is taken.
    diode = float(waves.signal(f"idiode_{DARK_ROW}")[0])
    diode_lit = float(waves.signal(f"idiode_{DIODE_ROW}")[0])
    if diode < DIODE_CURRENT_MIN:
        raise WaveformError(f"{waves.source}: the dark pixel's diode carries {diode * 1e12:.3f} pA, no dark "
                            f"current to estimate")

    # Check that every mirror sat at its operating point
    # Both lit pixels settle alike from the start of the run, and that share
    # cancels in the corrected figure, so they are allowed more than the dark one.
    dark_window = dark.samples[frame] - dark.samples[0]
    tolerance = ESTIMATE_SHARE * diode + ESTIMATE_FLOOR
    check_pd(waves, dark, frame, PD_CHARGE_SHARE * tolerance * dark_window, report)
    for result in lit:
        window = result.samples[frame] - result.samples[0]
        check_pd(waves, result, frame, LIT_CHARGE_SHARE * CORRECTED_LIMIT * light * window, report)

    # Charge of a packet from the dark-free pixel's known current
    clean, lit_diode = results[CLEAN_ROW], results[DIODE_ROW]
    clean_window = clean.samples[frame] - clean.samples[0]
    charge = light * clean_window / clean.nstar
    estimate = dark.nstar * charge / dark_window
    corrected = lit_diode.nstar - dark.nstar

    figures = {
        "dark_packets": dark.n,
        "nstar_dark": dark.nstar,
        "nstar_diode_4na": lit_diode.nstar,
        "nstar_dark_free_4na": clean.nstar,
        "qpkt_fc": charge * 1e15,
        "dark_current_pa": estimate * 1e12,
        "diode_current_pa": diode * 1e12,
        "diode_current_4na_pa": diode_lit * 1e12,
        "dark_estimate_error": abs(estimate - diode) / tolerance,
        "nstar_corrected_4na": corrected,
        "corrected_error_pct": 100 * abs(corrected / clean.nstar - 1),
        "uncorrected_error_pct": 100 * abs(lit_diode.nstar / clean.nstar - 1),
    }
    for result in results.values():
        figures[f"dvint_mv_{result.row}"] = result.dvint * 1e3
        figures[f"dvpkt_mv_{result.row}"] = result.dvpkt * 1e3
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ladcol.dark_bench", description=__doc__)
    parser.add_argument("file", help="waveform file written by wrdata")
    parser.add_argument("--frame", type=int, default=128, help="counted cycles F")
    parser.add_argument("--light", type=float, default=4.0, help="light current of rows 98 and 99, nA")
    arguments = parser.parse_args(argv)
    if arguments.frame < 2:
        parser.error("--frame must be 2 or more")

    try:
        print(f"dark: reading {arguments.file}", flush=True)
        waves = Waveforms.read(arguments.file)
        print(f"dark: {waves.time.size} points to {waves.end * 1e6:.3f} us", flush=True)
        figures = measure(waves, arguments.frame, arguments.light * 1e-9)
    except WaveformError as error:
        print(f"dark: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {column.format_value(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
