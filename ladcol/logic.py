"""Figures of the LADCOL logic bench and reset test."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "ladcol_decimator.sv"
CHANNEL = ROOT / "model" / "ladcol_channel.sv"
LOGIC_BENCH = ROOT / "benches" / "logic" / "ladcol_logic_tb.sv"
RESET_BENCH = ROOT / "benches" / "logic" / "ladcol_reset_tb.sv"
DEFAULT_OUT = ROOT / "build" / "sim" / "logic" / "standalone"

FRAMES = 6
OUTPUT_BITS = 75

SUMMARY = re.compile(r"^logic_tb: (\d+) frames, (\d+) checks$")
SAMPLES = re.compile(r"^reset_tb: (\d+) samples of (\d+) output bits, (\d+) frames done$")


class LogicError(Exception):
    """A bench that did not run to its end or printed no readable figure."""


def read_count(text, name):
    """Return the one non-negative integer printed as `name = N`."""
    values = []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith(name + " ") and not line.startswith(name + "="):
            continue
        match = re.fullmatch(re.escape(name) + r"\s*=\s*(\S+)", line)
        if match is None or not re.fullmatch(r"\d+", match.group(1)):
            raise LogicError(f"unreadable line: {line!r}")
        values.append(int(match.group(1)))
    if not values:
        raise LogicError(f"no '{name} = N' line")
    if len(values) > 1:
        raise LogicError(f"{len(values)} '{name} = N' lines")
    return values[0]


def parse_logic(text):
    """Failed checks of the logic bench, from its output."""
    summaries = [SUMMARY.match(line.strip()) for line in text.splitlines()]
    summaries = [match for match in summaries if match]
    if len(summaries) != 1:
        raise LogicError("the logic bench printed no summary line; it did not finish")
    frames, checks = (int(value) for value in summaries[0].groups())
    failures = read_count(text, "failures")
    if checks == 0:
        raise LogicError("the logic bench made no checks")
    if frames != FRAMES and failures == 0:
        raise LogicError(f"the logic bench finished {frames} frames of {FRAMES} and counted no failure")
    return failures


def parse_reset(text):
    """Output bits of the decimator seen unknown after reset, from the reset test's output."""
    summaries = [SAMPLES.match(line.strip()) for line in text.splitlines()]
    summaries = [match for match in summaries if match]
    if len(summaries) != 1:
        raise LogicError("the reset test printed no summary line; it did not finish")
    samples, bits, frames = (int(value) for value in summaries[0].groups())
    if bits != OUTPUT_BITS:
        raise LogicError(f"the reset test sampled {bits} output bits, not {OUTPUT_BITS}")
    if samples == 0 or frames == 0:
        raise LogicError(f"the reset test took {samples} samples over {frames} frames")
    unknown = read_count(text, "unknown_outputs")
    if unknown > OUTPUT_BITS:
        raise LogicError(f"{unknown} unknown outputs of {OUTPUT_BITS}")
    return unknown


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} not found: Icarus Verilog is needed")
    return path


def simulate(name, sources, out):
    """Compile and run one bench, and return its output."""
    for source in sources:
        if not source.is_file():
            raise LogicError(f"missing source {source}")
    image = out / f"{name}.vvp"
    log = out / f"{name}.log"
    command = [tool("iverilog"), "-g2012", "-Wall", "-o", str(image)] + [str(source) for source in sources]
    print(f"logic: compiling {name}: {' '.join(command)}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    (out / f"{name}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"iverilog failed on {name}:\n{result.stdout}{result.stderr}")

    print(f"logic: running {name}, output in {log}", flush=True)
    # Run with no wall-clock limit, because each bench ends on its own watchdog in simulated time
    result = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"vvp exited {result.returncode} on {name}:\n{result.stderr}")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, help="folder for images and logs (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    out = args.out or Path(os.environ.get("SIGNOFF_DIR", DEFAULT_OUT))
    out.mkdir(parents=True, exist_ok=True)

    # Run both benches, then report what each gave
    errors = []
    figures = []
    runs = [
        ("logic_tb", [LOGIC_BENCH, CHANNEL, RTL], parse_logic, "failures"),
        ("reset_tb", [RESET_BENCH, RTL], parse_reset, "unknown_outputs"),
    ]
    for name, sources, parse, figure in runs:
        try:
            figures.append((figure, parse(simulate(name, sources, out))))
        except LogicError as error:
            errors.append(f"{name}: {error}")

    for figure, value in figures:
        print(f"{figure} = {value}")
    for error in errors:
        print(f"logic: error: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
