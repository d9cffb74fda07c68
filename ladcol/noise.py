"""LADCOL noise estimate"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

ELECTRON = 1.602176634e-19
BOLTZMANN = 1.380649e-23
PACKET = 80e-15
CYCLE = 1e-6
FULL_SCALE = 80e-9


class NoiseError(Exception):
    pass


def read_spectrum(path, column=1):
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such noise output")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise NoiseError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
        if len(values) < 2 * column or len(values) % 2:
            raise NoiseError(f"{path}:{number}: expected frequency and density pairs")
        rows.append((values[0], values[2 * column - 1]))
    if len(rows) < 3:
        raise NoiseError(f"{path}: fewer than three points")
    frequency, density = np.array(rows).T
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError(f"{path}: frequencies not rising")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise NoiseError(f"{path}: density not finite and positive")
    return frequency, density


def boxcar_charge_variance(frequency, density, frame):
    """Charge variance (C2) of a current noise density (A/rtHz, one-sided) integrated over one frame."""
    low, high = frequency[0], frequency[-1]

    # resolve every lobe of sinc^2 above a few nulls, log spacing below
    knee = min(high, 10.0 / frame)
    grid = np.geomspace(low, knee, 4000)
    if high > knee:
        grid = np.concatenate([grid, np.arange(knee, high, 1.0 / (64 * frame))[1:], [high]])

    # interpolate the density in log-log
    log_density = np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300)))
    power = np.exp(2 * log_density)
    weight = (frame * np.sinc(grid * frame)) ** 2
    return float(np.trapezoid(power * weight, grid))


def shot_density(current):
    return math.sqrt(2 * ELECTRON * current)


def ktc_counts(capacitance, temperature):
    return math.sqrt(BOLTZMANN * temperature * capacitance) / PACKET


def comparator_counts(input_rms, capacitance):
    # first and last decisions of the frame
    return math.sqrt(2) * input_rms * capacitance / PACKET


def mean_count(current, cycles):
    return current / FULL_SCALE * cycles


def ratio_deviation(low_mean, low_sigma, high_mean, high_sigma):
    ratio = low_mean / high_mean
    return ratio * math.hypot(low_sigma / low_mean, high_sigma / high_mean)


def shot_floor(low_current, high_current, frame):
    ratio = low_current / high_current
    return ratio * math.sqrt(ELECTRON / (low_current * frame) + ELECTRON / (high_current * frame))


def input_rms(frequency, input_density, output_density):
    """Input-referred rms from the output density and the low-frequency gain."""
    gain = output_density[0] / input_density[0]
    total = np.trapezoid(output_density ** 2, frequency)
    return math.sqrt(total) / gain


def estimate(run, comparator, currents=(4, 10, 60), cycles=512, capacitance=522e-15, temperature=300.15):
    frame = cycles * CYCLE
    figures = {}

    # comparator input noise
    frequency, input_density = read_spectrum(comparator, 1)
    _, output_density = read_spectrum(comparator, 2)
    comparator_rms = input_rms(frequency, input_density, output_density)
    figures["comparator_input_rms_uv"] = comparator_rms * 1e6

    # reset and comparator terms
    reset = ktc_counts(capacitance, temperature)
    decision = comparator_counts(comparator_rms, capacitance)
    figures["ktc_sigma_counts"] = reset
    figures["comparator_sigma_counts"] = decision

    # mirror noise and photodiode shot noise per current
    sigmas = {}
    for current in currents:
        frequency, density = read_spectrum(Path(run) / f"integrator_noise_{current}na.dat")
        amps = current * 1e-9
        mirror = boxcar_charge_variance(frequency, density, frame) / PACKET ** 2
        shot = boxcar_charge_variance(frequency, np.full_like(density, shot_density(amps)), frame) / PACKET ** 2
        total = math.sqrt(mirror + shot + reset ** 2 + decision ** 2)
        sigmas[current] = total
        figures[f"mirror_sigma_counts_{current}na"] = math.sqrt(mirror)
        figures[f"shot_sigma_counts_{current}na"] = math.sqrt(shot)
        figures[f"count_sigma_{current}na"] = total
        figures[f"count_mean_{current}na"] = mean_count(amps, cycles)

    # ratio of the lowest to the highest current
    low, high = min(currents), max(currents)
    ratio = mean_count(low * 1e-9, cycles) / mean_count(high * 1e-9, cycles)
    deviation = ratio_deviation(mean_count(low * 1e-9, cycles), sigmas[low], mean_count(high * 1e-9, cycles), sigmas[high])
    floor = shot_floor(low * 1e-9, high * 1e-9, frame)
    figures[f"ratio_{low}_{high}"] = ratio
    figures[f"ratio_sigma_{low}_{high}"] = deviation
    figures[f"ratio_sigma_{low}_{high}_ppm"] = deviation / ratio * 1e6
    figures[f"ratio_shot_floor_{low}_{high}"] = floor
    figures[f"ratio_shot_floor_{low}_{high}_ppm"] = floor / ratio * 1e6
    figures["bandwidth_low_hz"] = frequency[0]
    figures["bandwidth_high_hz"] = frequency[-1]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="count noise from ngspice .noise runs")
    parser.add_argument("run", help="folder holding integrator_noise_<I>na.dat")
    parser.add_argument("comparator", help="comparator_noise.dat")
    parser.add_argument("--cycles", type=int, default=512)
    parser.add_argument("--temperature", type=float, default=27.0, help="C")
    args = parser.parse_args(argv)
    try:
        figures = estimate(args.run, args.comparator, cycles=args.cycles, temperature=args.temperature + 273.15)
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
