"""Two-channel match spread and its split by device group."""

import argparse
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
CONFIG = "benches/match/match.toml"
RUNS = Path("build/sim")

# C_int mismatch, 0.1% sigma for 16 x 16 um, two channels independent
CINT_SIGMA_PCT = 0.1 * math.sqrt(2)

# kit devices whose mismatch a group removes
FET = re.compile(r"^(X\w+)\s.*\bsky130_fd_pr__[np]fet_01v8\w*\s")
NO_MISMATCH = " mult=1e6"

# device groups of one channel: cell and instance pattern
GROUPS = {
    "mirror": [("ladcol_integrator", r"XM[12][A-H][LR]")],
    "sinks": [("ladcol_dac", r"XMS[A-C]")],
    "cascode": [("ladcol_dac", r"XMC")],
    "gate_drivers": [("ladcol_dac", r"XD[PN]|XG[PN][12]")],
    "clock_buffer": [("ladcol_clkbuf", r"X\w+")],
    "comparator": [("ladcol_comparator", r"X\w+")],
    "rest": [
        ("ladcol_dac", r"XIE[PN]|XN\w+|XP\w+|XB[PN][12]"),
        ("ladcol_integrator", r"XM[FDR]"),
        ("ladcol_coldrv", r"X\w+"),
        ("ladcol_pixel_core", r"X\w+"),
    ],
    "all": [(path.stem, r"X\w+") for path in sorted(CELLS.glob("*.spice"))],
}

FIGURES = ("gain_diff_signed_pct", "mirror_a", "mirror_b", "packet_a_fc", "packet_b_fc")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$")
SAMPLE_DIR = re.compile(r"^(\w+)_sample_(\d+)$")


class MatchError(Exception):
    """A run that gave no figure for some sample."""


def remove_mismatch(text, patterns, cell):
    """Return the cell text with mult=1e6 on the fets the patterns name."""
    matchers = [re.compile(rf"^(?:{pattern})$") for pattern in patterns]
    lines = []
    changed = 0
    for line in text.splitlines():
        found = FET.match(line)
        if found and any(m.match(found.group(1)) for m in matchers):
            if "mult=" in line:
                raise MatchError(f"{cell}: {found.group(1)} already carries mult")
            line += NO_MISMATCH
            changed += 1
        lines.append(line)
    return "\n".join(lines) + "\n", changed


def write_cells(group, folder):
    """Copy every cell into folder, with the group's mismatch removed."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for path in CELLS.glob("*.spice"):
        shutil.copy(path, folder / path.name)

    patterns = {}
    for cell, pattern in GROUPS[group]:
        patterns.setdefault(cell, []).append(pattern)
    total = 0
    for cell, cell_patterns in patterns.items():
        path = folder / f"{cell}.spice"
        text, changed = remove_mismatch(path.read_text(), cell_patterns, cell)
        if changed == 0 and group != "all":
            raise MatchError(f"{cell}: no device matches {cell_patterns}")
        path.write_text(text)
        total += changed
    return total


def run_signoff(config, corners, samples, jobs, out, cells=None):
    command = ["signoff", "sim", config, "match", "--corner", corners,
               "--samples", str(samples), "-j", str(jobs), "--out", str(out)]
    if cells is not None:
        command[2:2] = ["-D", f"cells={cells}"]
    print("running:", " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (ROOT / out).mkdir(parents=True, exist_ok=True)
    (ROOT / out / "signoff.log").write_text(result.stdout + result.stderr)
    print(f"signoff exit {result.returncode}", flush=True)


def read_samples(out, corner, samples):
    """Return the figures of each sample, keyed by sample number."""
    folder = ROOT / out / "spec" / "match"
    found = {}
    for path in folder.iterdir() if folder.is_dir() else []:
        name = SAMPLE_DIR.match(path.name)
        if not name or name.group(1) != corner:
            continue
        log = path / "run.log"
        values = {}
        if log.is_file():
            for line in log.read_text(errors="replace").splitlines():
                figure = FIGURE_LINE.match(line)
                if figure and figure.group(1) in FIGURES:
                    values[figure.group(1)] = float(figure.group(2))
        found[int(name.group(2))] = values
    missing = [n for n in range(1, samples + 1) if set(FIGURES) - set(found.get(n, {}))]
    if missing:
        raise MatchError(f"{out} {corner}: no figures for samples {missing}")
    return {n: found[n] for n in range(1, samples + 1)}


def spread(values):
    count = len(values)
    mean = sum(values) / count
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (count - 1))
    return mean, sigma


def summary(samples):
    signed = [samples[n]["gain_diff_signed_pct"] for n in sorted(samples)]
    mean, sigma = spread(signed)
    worst = max(sorted(samples), key=lambda n: abs(samples[n]["gain_diff_signed_pct"]))
    with_cint = math.hypot(sigma, CINT_SIGMA_PCT)

    # split each difference into the mirror ratio and the packet ratio
    mirror = [100 * (samples[n]["mirror_a"] / samples[n]["mirror_b"] - 1) for n in samples]
    packet = [100 * (samples[n]["packet_b_fc"] / samples[n]["packet_a_fc"] - 1) for n in samples]
    return {
        "mirror_sigma": spread(mirror)[1],
        "packet_sigma": spread(packet)[1],
        "mean": mean,
        "sigma": sigma,
        "sigma_cint": with_cint,
        "three_sigma_cint": 3 * with_cint,
        "worst": abs(samples[worst]["gain_diff_signed_pct"]),
        "worst_sample": worst,
    }


def print_header():
    print(f"{'run':<14} {'corner':<6} {'mean %':>8} {'sigma %':>8} {'+C_int %':>9} "
          f"{'3 sigma %':>10} {'worst %':>8} {'sample':>6} {'mirror %':>9} {'packet %':>9} {'share %':>8}")


def print_row(name, corner, figures, share=None):
    share_text = f"{share:8.3f}" if share is not None else f"{'':>8}"
    print(f"{name:<14} {corner:<6} {figures['mean']:8.3f} {figures['sigma']:8.3f} "
          f"{figures['sigma_cint']:9.3f} {figures['three_sigma_cint']:10.3f} "
          f"{figures['worst']:8.3f} {figures['worst_sample']:6d} {figures['mirror_sigma']:9.3f} "
          f"{figures['packet_sigma']:9.3f} {share_text}", flush=True)


def paired_share(whole, without):
    """Sigma of the part the removed group carried, sample by sample."""
    differences = [whole[n]["gain_diff_signed_pct"] - without[n]["gain_diff_signed_pct"]
                   for n in sorted(whole)]
    return spread(differences)[1]


def split(args):
    base = RUNS / "match_split"
    groups = args.groups.split(",") if args.groups else list(GROUPS)
    unknown = [g for g in groups if g not in GROUPS]
    if unknown:
        raise MatchError(f"unknown groups {unknown}")

    # run the whole channel, then each group without its mismatch
    runs = {}
    for name in ["whole"] + groups:
        out = base / name
        if not args.reuse:
            cells = "cells"
            if name != "whole":
                folder = ROOT / base / "cells" / name
                changed = write_cells(name, folder)
                print(f"{name}: mismatch removed on {changed} devices", flush=True)
                cells = str(folder.relative_to(ROOT))
            run_signoff(CONFIG, args.corner, args.samples, args.jobs, out, cells)
        runs[name] = read_samples(out, args.corner, args.samples)

    # print the spread of each run and the share of each group
    print()
    print_header()
    whole = runs["whole"]
    for name, samples in runs.items():
        share = None if name == "whole" else paired_share(whole, samples)
        print_row(name, args.corner, summary(samples), share)


def spread_runs(args):
    out = Path(args.out)
    corners = args.corners.split(",")
    if not args.reuse:
        run_signoff(CONFIG, args.corners, args.samples, args.jobs, out, args.cells or "cells")
    print()
    print_header()
    failed = []
    for corner in corners:
        figures = summary(read_samples(out, corner, args.samples))
        print_row(out.name, corner, figures)
        if figures["three_sigma_cint"] >= args.target:
            failed.append(corner)
    if failed:
        print(f"three sigma at or above {args.target}% at {', '.join(failed)}")
    else:
        print(f"three sigma under {args.target}% at every corner run")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    split_parser = commands.add_parser("split", help="remove one group's mismatch at a time")
    split_parser.add_argument("--corner", default="tt")
    split_parser.add_argument("--samples", type=int, default=20)
    split_parser.add_argument("--groups", help="groups with commas, default every group")
    split_parser.add_argument("-j", "--jobs", type=int, default=2)
    split_parser.add_argument("--reuse", action="store_true", help="read the last runs again")

    spread_parser = commands.add_parser("spread", help="many samples at several corners")
    spread_parser.add_argument("--corners", default="tt,ss,ff")
    spread_parser.add_argument("--samples", type=int, default=100)
    spread_parser.add_argument("--target", type=float, default=2.5)
    spread_parser.add_argument("-j", "--jobs", type=int, default=3)
    spread_parser.add_argument("--out", default=str(RUNS / "match_spread"))
    spread_parser.add_argument("--cells", help="folder of cell copies to run in place of cells/")
    spread_parser.add_argument("--reuse", action="store_true", help="read the last run again")

    args = parser.parse_args(argv)
    try:
        if args.command == "split":
            split(args)
        else:
            spread_runs(args)
    except MatchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
