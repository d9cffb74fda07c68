"""Channel model runs and the model bench."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from ladcol import params as parameters

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / "ladcol_channel.sv", ROOT / "benches" / "model" / "channel_tb.sv"]
TOP = "ladcol_channel_tb"
MODEL_PARAMETERS = {
    "mirror_gain": "MIRROR_GAIN", "early_v": "EARLY_V", "v_zero": "V_ZERO", "c_int": "C_INT",
    "q_pkt": "Q_PKT", "v_os": "V_OS", "vref": "VREF", "vrst": "VRST",
}

# The model's channel sits in row 50, halfway along the column, so its pulse is
# clear of the PIX_RST edge at slot 0.
BENCH_ROW = 50
RATIO_FRAME = 512
RATIO_CURRENTS_NA = (10, 20, 30, 40, 50, 60)
LOW_CURRENT_NA = 4
REFERENCE_NA = 60
INL_FRAME = 4096
INL_STEPS = 16


class ModelError(Exception):
    """A model run that failed or printed something unreadable."""


# Runs

def compile_model(params, frame, run_dir, row):
    """Compile the channel and its frame bench with these parameters."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise ModelError("iverilog and vvp are needed for the channel model")
    missing = [key for key in MODEL_PARAMETERS if key not in params]
    if missing:
        raise ModelError(f"parameters missing: {', '.join(missing)}")

    image = Path(run_dir) / f"channel_f{frame}_r{row}.vvp"
    command = ["iverilog", "-g2012", "-o", str(image)]
    for key, name in MODEL_PARAMETERS.items():
        command.append(f"-P{TOP}.{name}={float(params[key]):.12e}")
    command += [f"-P{TOP}.FRAME={int(frame)}", f"-P{TOP}.ROW={int(row)}"]
    command += [str(source) for source in SOURCES]
    process = subprocess.run(command, capture_output=True, text=True)
    if process.returncode != 0:
        raise ModelError(f"iverilog failed: {process.stderr.strip()}")
    return image


def parse_frame(text, source="frame"):
    """Count and V_int at the guard and last cycles from one frame bench run."""
    if "frame_done = 1" not in text or re.search(r"^error", text, re.MULTILINE):
        raise ModelError(f"{source}: the frame bench did not finish: {text.strip()[-200:]}")
    figures = parameters.read_figures(text)
    missing = [name for name in ("count", "v_guard", "v_last") if name not in figures]
    if missing:
        raise ModelError(f"{source}: no value for {', '.join(missing)}")
    return int(figures["count"]), figures["v_guard"], figures["v_last"]


def run_frames(params, currents_a, frame, run_dir, row=0):
    """(count, N*) of the model for each photocurrent over FRAME counted cycles.

    N* = N + dV_int / (Q_pkt / C_int), with dV_int from the row's sample point
    in the guard cycle to the same point in the last counted cycle.
    """
    if not 0 <= int(row) < 100:
        raise ModelError(f"row {row} outside 0..99")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    image = compile_model(params, frame, run_dir, row)
    parameters.write(params, run_dir, os.environ.get("SIGNOFF_CORNER", "none"))

    step = params["q_pkt"] / params["c_int"]
    results = []
    for current in currents_a:
        process = subprocess.run(["vvp", "-n", str(image), f"+iph={float(current):.12e}"],
                                 capture_output=True, text=True, cwd=run_dir)
        if process.returncode != 0:
            raise ModelError(f"vvp failed at {current:.3e} A: {process.stderr.strip()}")
        count, v_guard, v_last = parse_frame(process.stdout, f"model at {current:.3e} A")
        results.append((count, count + (v_last - v_guard) / step))
    return results


# Figures

def ratio_errors(counts, reference):
    """Ratio error in percent of each (current, count) against the reference pair."""
    reference_current, reference_count = reference
    if reference_count <= 0:
        raise ModelError(f"reference count is {reference_count}")
    return [abs((count / reference_count) / (current / reference_current) - 1) * 100
            for current, count in counts]


def endpoint_inl(currents, counts, full_scale):
    """Largest distance of the counts from the line through both ends, percent of full scale."""
    if len(currents) < 3 or len(currents) != len(counts):
        raise ModelError("endpoint INL needs at least three points")
    slope = (counts[-1] - counts[0]) / (currents[-1] - currents[0])
    return max(abs(count - counts[0] - slope * (current - currents[0]))
               for current, count in zip(currents, counts)) / full_scale * 100


def measure(params, run_dir, report=print):
    """The model bench's figures at one corner."""
    # Plain counts N. The integrator's residue at both frame ends stays in V_int
    # and is not added back, so each count can be one off the charge balance.
    report(f"running 512-cycle frames in row {BENCH_ROW}")
    currents = (LOW_CURRENT_NA,) + RATIO_CURRENTS_NA
    frames = run_frames(params, [current * 1e-9 for current in currents], RATIO_FRAME, run_dir, BENCH_ROW)
    counts = {current: frame[0] for current, frame in zip(currents, frames)}
    for current in currents:
        report(f"count_{current}na_512 = {counts[current]}")
    reference = (REFERENCE_NA, counts[REFERENCE_NA])
    ratio = max(ratio_errors([(current, counts[current]) for current in RATIO_CURRENTS_NA], reference))
    low = ratio_errors([(LOW_CURRENT_NA, counts[LOW_CURRENT_NA])], reference)[0]

    report(f"running {INL_STEPS} 4096-cycle records from 4 to 60 nA")
    span = REFERENCE_NA - LOW_CURRENT_NA
    steps = [LOW_CURRENT_NA + span * index / (INL_STEPS - 1) for index in range(INL_STEPS)]
    records = run_frames(params, [current * 1e-9 for current in steps], INL_FRAME, run_dir, BENCH_ROW)
    inl = endpoint_inl(steps, [record[0] for record in records], INL_FRAME)

    return {"ratio_error_pct": ratio, "ratio_error_4na_pct": low, "inl_pct_fs": inl}


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not run_dir or not corner:
        print("error: run the model bench through signoff (SIGNOFF_DIR and SIGNOFF_CORNER unset)",
              file=sys.stderr)
        return 1
    try:
        params = parameters.extract(run_dir, corner)
        print(f"parameters at corner {corner}, from this run's decks:")
        for key in parameters.KEYS:
            print(f"param_{key} = {params[key]:.6e}")
        figures = measure(params, run_dir)
    except (parameters.ParameterError, ModelError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
