"""Channel model runs and the model bench."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from ladcol import dark
from ladcol import params as parameters

ROOT = Path(__file__).resolve().parents[1]
CHANNEL = ROOT / "model" / "ladcol_channel.sv"
FRAME_BENCH = ("ladcol_channel_tb", ROOT / "benches" / "model" / "channel_tb.sv")
DARK_BENCH = ("ladcol_dark_row_tb", ROOT / "benches" / "model" / "dark_row_tb.sv")
MODEL_PARAMETERS = {"c_int": "C_INT", "q_pkt": "Q_PKT", "v_os": "V_OS", "vref": "VREF", "vrst": "VRST"}

# The model's channel sits in row 50, halfway along the column, so its pulse is
# clear of the PIX_RST edge at slot 0.
BENCH_ROW = 50
RATIO_FRAME = 512
RATIO_CURRENTS_NA = (10, 20, 30, 40, 50, 60)
LOW_CURRENT_NA = 4
REFERENCE_NA = 60
INL_FRAME = 4096
INL_STEPS = 16

# The dark row sits in row 1, as the decimator's DARK_ROW has it by default,
# and the host's window spans 64 frames of the ratio frame's length.
DARK_ROW = 1
DARK_FRAMES = 64
DARK_READ = re.compile(r"^dark_read\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


class ModelError(Exception):
    """A model run that failed or printed something unreadable."""


# Runs

def write_band(params, path):
    """The mirror band as the channel model reads it, one point a line."""
    band = parameters.check_band(params.get(parameters.BAND))
    lines = [" ".join(f"{point[key]:.12e}" for key in parameters.BAND_KEYS) for point in band]
    path.write_text("\n".join(lines) + "\n")
    return path


def compile_model(params, bench, run_dir, name, settings, dark_current=0.0):
    """Compile the channel and one of its benches with these parameters."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise ModelError("iverilog and vvp are needed for the channel model")
    missing = [key for key in list(MODEL_PARAMETERS) + [parameters.BAND] if key not in params]
    if missing:
        raise ModelError(f"parameters missing: {', '.join(missing)}")
    try:
        table = write_band(params, Path(run_dir) / f"{name}_band.txt")
    except parameters.ParameterError as error:
        raise ModelError(str(error)) from error
    if '"' in str(table):
        raise ModelError(f"run folder {run_dir} holds a quote, which iverilog cannot pass")

    top, source = bench
    image = Path(run_dir) / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), f'-P{top}.MIRROR_TABLE="{table}"']
    for key, name_in_model in MODEL_PARAMETERS.items():
        command.append(f"-P{top}.{name_in_model}={float(params[key]):.12e}")
    command.append(f"-P{top}.I_DARK={float(dark_current):.12e}")
    command += [f"-P{top}.{key}={int(value)}" for key, value in settings.items()]
    command += [str(CHANNEL), str(source)]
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


def run_frames(params, currents_a, frame, run_dir, row=0, dark_current=0.0):
    """(count, N*) of the model for each photocurrent over FRAME counted cycles.

    N* = N + dV_int / (Q_pkt / C_int), with dV_int from the row's sample point
    in the guard cycle to the same point in the last counted cycle. Every
    photodiode draws DARK_CURRENT on top of its light.
    """
    if not 0 <= int(row) < 100:
        raise ModelError(f"row {row} outside 0..99")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    name = f"channel_f{frame}_r{row}" + ("_dark" if dark_current else "")
    image = compile_model(params, FRAME_BENCH, run_dir, name, {"FRAME": frame, "ROW": row}, dark_current)
    try:
        parameters.write(params, run_dir, os.environ.get("SIGNOFF_CORNER", "none"))
    except (KeyError, parameters.ParameterError) as error:
        raise ModelError(f"parameters incomplete: {error}") from error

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


def parse_dark_row(text, frames, source="dark row"):
    """The dark row's register copies, one read a frame, as the read port gives them."""
    if "dark_done = 1" not in text or re.search(r"^error", text, re.MULTILINE):
        raise ModelError(f"{source}: the dark row bench did not finish: {text.strip()[-200:]}")
    reads = []
    for line in text.splitlines():
        if not line.startswith("dark_read"):
            continue
        match = DARK_READ.match(line)
        if not match or not all(re.fullmatch(r"\d+", word) for word in match.groups()):
            raise ModelError(f"{source}: garbled line '{line.strip()}'")
        index, ones, cycles = (int(word) for word in match.groups())
        if index != len(reads):
            raise ModelError(f"{source}: read {index} where read {len(reads)} was due")
        reads.append({"rd_dark": ones, "rd_cycles": cycles})
    if len(reads) != frames + 1:
        raise ModelError(f"{source}: {len(reads)} reads, {frames + 1} expected")
    return reads


def run_dark_row(params, dark_current, frame, frames, run_dir, row=DARK_ROW):
    """Reads of a free-running dark row over FRAMES frames of FRAME counted cycles."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    settings = {"FRAME": frame, "FRAMES": frames, "ROW": row}
    image = compile_model(params, DARK_BENCH, run_dir, f"dark_row_f{frame}_r{row}", settings, dark_current)
    process = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=run_dir)
    if process.returncode != 0:
        raise ModelError(f"vvp failed on the dark row: {process.stderr.strip()}")
    return parse_dark_row(process.stdout, frames)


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


def measure_ratios(params, run_dir, report=print):
    """The 512-cycle ratio errors of channels with no dark current, 10 to 60 nA and 4 nA against 60 nA."""
    # Plain counts N. The integrator's residue at both frame ends stays in V_int
    # and is not added back, so each count can be one off the charge balance.
    report(f"running 512-cycle frames in row {BENCH_ROW} without dark current")
    currents = (LOW_CURRENT_NA,) + RATIO_CURRENTS_NA
    frames = run_frames(params, [current * 1e-9 for current in currents], RATIO_FRAME, run_dir, BENCH_ROW,
                        dark_current=0.0)
    counts = {current: frame[0] for current, frame in zip(currents, frames)}
    for current in currents:
        report(f"count_{current}na_512 = {counts[current]}")
    return ratio_figures(counts)


def measure(params, run_dir, report=print):
    """The model bench's figures at one corner.

    The ratio and INL rows take channels with no dark current, and the dark
    figures every photodiode with the corner's dark current.
    """
    ratio, low = measure_ratios(params, run_dir, report)

    report(f"running {INL_STEPS} 4096-cycle records from 4 to 60 nA without dark current")
    span = REFERENCE_NA - LOW_CURRENT_NA
    steps = [LOW_CURRENT_NA + span * index / (INL_STEPS - 1) for index in range(INL_STEPS)]
    records = run_frames(params, [current * 1e-9 for current in steps], INL_FRAME, run_dir, BENCH_ROW,
                         dark_current=0.0)
    inl = endpoint_inl(steps, [record[0] for record in records], INL_FRAME)

    figures = {"ratio_error_pct": ratio, "ratio_error_4na_pct": low, "inl_pct_fs": inl}
    figures.update(measure_dark(params, run_dir, report))
    return figures


def ratio_figures(counts):
    """Worst 10 to 60 nA ratio error and the 4 nA one, both against 60 nA, from counts by current."""
    reference = (REFERENCE_NA, counts[REFERENCE_NA])
    ratio = max(ratio_errors([(current, counts[current]) for current in RATIO_CURRENTS_NA], reference))
    low = ratio_errors([(LOW_CURRENT_NA, counts[LOW_CURRENT_NA])], reference)[0]
    return ratio, low


def measure_dark(params, run_dir, report=print):
    """Ratio errors with the dark current in every photodiode, raw and corrected with n_d."""
    dark_current = params["dark_current"]
    report(f"running 512-cycle frames in row {BENCH_ROW} with {dark_current:.4e} A of dark current")
    currents = (LOW_CURRENT_NA,) + RATIO_CURRENTS_NA
    frames = run_frames(params, [current * 1e-9 for current in currents], RATIO_FRAME, run_dir, BENCH_ROW,
                        dark_current)
    counts = {current: frame[0] for current, frame in zip(currents, frames)}
    for current in currents:
        report(f"count_{current}na_dark_512 = {counts[current]}")

    # Take n_d from the dark row through the host's own correction
    report(f"running the dark row in row {DARK_ROW} for {DARK_FRAMES} frames of {RATIO_FRAME} cycles")
    reads = run_dark_row(params, dark_current, RATIO_FRAME, DARK_FRAMES, run_dir)
    first, last = reads[0], reads[-1]
    for label, read in (("first", first), ("last", last)):
        report(f"dark row, {label} read: rd_dark {read['rd_dark']}, rd_cycles {read['rd_cycles']}")
    try:
        ones, cycles = dark.window(first, last)
        n_d = dark.dark_count(first, last, RATIO_FRAME)
        corrected = {current: dark.corrected(counts[current], first, last, RATIO_FRAME) for current in currents}
    except dark.DarkReadError as error:
        raise ModelError(f"dark row reads give no correction: {error}") from error
    report(f"dark_window_ones = {ones}")
    report(f"dark_window_cycles = {cycles}")
    report(f"dark_count_512 = {n_d:.4f}")

    raw, raw_low = ratio_figures(counts)
    fixed, fixed_low = ratio_figures(corrected)
    return {"raw_ratio_error_pct": raw, "raw_ratio_error_4na_pct": raw_low,
            "dark_ratio_error_pct": fixed, "dark_ratio_error_4na_pct": fixed_low}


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
        for line in parameters.describe(params):
            print(line)
        figures = measure(params, run_dir)
    except (parameters.ParameterError, ModelError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
