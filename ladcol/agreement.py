"""Channel model against a transistor pixel on N*(30 nA)."""

import math
import numbers
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from ladcol.column import measure_row, packet_threshold, score_row
from ladcol.waveforms import WaveformError, Waveforms

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "model" / "agreement_pixel.sp"
WAVES = "agreement.dat"
CURRENT = 30e-9
FRAME = 128
ROW = 0
FIRST_PULSE_WINDOW = 20e-9
RESIDUE_MAX = 2.0
SIGNALS = ["vdd", "clk_0", "pix_rst", "vint_0", "ipkt_0"]
LOG_ERRORS = re.compile(r"^\s*(error|fatal)|timestep too small|simulation\(s\) aborted|"
                        r"could not find include file|unknown subckt|no such file", re.IGNORECASE | re.MULTILINE)


class AgreementError(Exception):
    """A run or a result that cannot be scored."""


def error_pct(transistor, model):
    """Absolute difference of the model's N* from the transistor pixel's, in percent of the latter."""
    for name, value in (("transistor", transistor), ("model", model)):
        if not isinstance(value, numbers.Real) or isinstance(value, bool) or not math.isfinite(value):
            raise AgreementError(f"{name} N* is {value!r}, not a finite number")
    if transistor <= 0:
        raise AgreementError(f"transistor N* is {transistor:g}, not positive")
    return abs(100.0 * (model / transistor - 1.0))


def score_transistor(path, frame=FRAME, report=print):
    """N* of the row-0 pixel in a waveform file written by the agreement deck."""
    waves = Waveforms.read(path)
    waves.require(SIGNALS)

    falls = waves.edges("pix_rst", rising=False)
    if falls.size == 0:
        raise WaveformError(f"{waves.source}: pix_rst never falls, no frame")
    frame_start = float(falls[0])
    result = measure_row(waves, ROW, CURRENT * 1e9, frame, frame_start)

    # Check that pulse 0 is the guard cycle's, right after the release
    lag = result.rises[0] - frame_start
    if lag > FIRST_PULSE_WINDOW:
        raise WaveformError(f"{waves.source}: first pulse {lag * 1e9:.1f} ns after pix_rst falls, "
                            f"not in slot 0 of the guard cycle")

    # Score the row as the column bench does
    threshold = packet_threshold(result.charges)
    score_row(result, frame, threshold)
    report(f"agreement: frame starts at {frame_start * 1e6:.4f} us, packet threshold {threshold * 1e15:.2f} fC")
    report(f"agreement: {result.n} packets, dV_int {result.dvint * 1e3:.3f} mV, dV_pkt {result.dvpkt * 1e3:.3f} mV")
    return result


def model_nstar(results):
    """N* of the one current given to the model."""
    if not isinstance(results, (list, tuple)) or len(results) != 1:
        raise AgreementError(f"model returned {results!r}, not one (count, nstar) pair")
    pair = results[0]
    if not isinstance(pair, (list, tuple)) or len(pair) != 2:
        raise AgreementError(f"model returned {pair!r}, not a (count, nstar) pair")
    count, nstar = pair
    if isinstance(nstar, bool) or not isinstance(nstar, numbers.Real) or not math.isfinite(nstar):
        raise AgreementError(f"model N* is {nstar!r}, not a finite number")
    if isinstance(count, bool) or not isinstance(count, numbers.Integral) or not 0 <= count <= FRAME:
        raise AgreementError(f"model count is {count!r}, not a whole number from 0 to {FRAME}")
    # Reject a residue of more than two packets, which only a swapped or garbled pair gives
    if abs(nstar - count) > RESIDUE_MAX:
        raise AgreementError(f"model N* {nstar:g} is more than {RESIDUE_MAX:g} away from its count {count}")
    return float(nstar)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise AgreementError(f"{name} is not set; run through signoff")
    return value


def write_deck(run_dir, header, netlist):
    text = DECK.read_text()
    for name, value in (("$SIGNOFF_HEADER", header), ("$SIGNOFF_NETLIST", netlist), ("$ROOT", str(ROOT))):
        text = text.replace(name, value)
    path = run_dir / "agreement_pixel.sp"
    path.write_text(text)
    return path


def run_transistor(run_dir, header, netlist):
    """Run the deck in run_dir and return its waveform file."""
    deck = write_deck(run_dir, header, netlist)
    waves = run_dir / WAVES
    if waves.exists():
        waves.unlink()

    # Simulate
    log = run_dir / "agreement_pixel.log"
    print(f"agreement: running {deck}", flush=True)
    start = time.monotonic()
    with log.open("w") as stream:
        completed = subprocess.run(["ngspice", "-b", str(deck)], cwd=run_dir, stdout=stream,
                                   stderr=subprocess.STDOUT)
    print(f"agreement: ngspice took {(time.monotonic() - start) / 60:.1f} min", flush=True)

    # Check the log and the output
    text = log.read_text(errors="replace")
    if completed.returncode != 0:
        raise AgreementError(f"ngspice exited with {completed.returncode}, see {log}")
    found = LOG_ERRORS.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:text.find("\n", found.end())]
        raise AgreementError(f"ngspice reports '{line.strip()}', see {log}")
    if not waves.is_file():
        raise AgreementError(f"ngspice wrote no {WAVES}, see {log}")
    return waves


def run_model(run_dir, corner):
    """Model N*(30 nA) from parameters taken at this corner."""
    from ladcol import model, params

    # Extract the parameters at this corner
    params_dir = run_dir / "params"
    params_dir.mkdir(exist_ok=True)
    print(f"agreement: extracting model parameters at {corner}", flush=True)
    try:
        values = params.extract(params_dir, corner)
    except Exception as error:
        raise AgreementError(f"parameter extraction failed: {error}") from error
    for name, value in sorted(values.items()):
        if name == params.BAND:
            for point in value:
                print(f"agreement: mirror at {point['current'] * 1e9:.4g} nA, gain {point['gain']:.6g}, "
                      f"Early voltage {point['early_v']:.6g} V, V_0 {point['v_zero']:.6g} V", flush=True)
        else:
            print(f"agreement: parameter {name} {value:.6g}", flush=True)

    # Run one frame of the model
    model_dir = run_dir / "model"
    model_dir.mkdir(exist_ok=True)
    print(f"agreement: running the model, {FRAME} cycles at {CURRENT * 1e9:g} nA", flush=True)
    try:
        results = model.run_frames(values, [CURRENT], FRAME, model_dir, row=ROW)
    except Exception as error:
        raise AgreementError(f"model run failed: {error}") from error
    return model_nstar(results)


def main():
    try:
        run_dir = Path(environment("SIGNOFF_DIR"))
        corner = environment("SIGNOFF_CORNER")
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")

        # Score the transistor pixel
        waves = run_transistor(run_dir, header, netlist)
        transistor = score_transistor(waves).nstar
        print(f"nstar_30_transistor = {transistor:.6g}", flush=True)

        # Score the model and compare
        model = run_model(run_dir, corner)
        print(f"nstar_30_model = {model:.6g}")
        print(f"nstar_30_error_pct = {error_pct(transistor, model):.6g}")
    except (AgreementError, WaveformError, ImportError, OSError) as error:
        print(f"agreement: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
