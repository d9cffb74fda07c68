"""LADCOL noise estimate tests"""

import math

import numpy as np
import pytest

from ladcol import noise


def white(path, density, low=0.1, high=1e7, points=200):
    frequency = np.geomspace(low, high, points)
    path.write_text("".join(f" {f:.10e}  {density:.10e} \n" for f in frequency))
    return path


def test_white_noise_through_boxcar(tmp_path):
    print("white noise, 512 us boxcar")
    frequency, density = noise.read_spectrum(white(tmp_path / "white.dat", 1e-13))
    frame = 512e-6

    # one-sided S times T/2
    expected = 1e-26 * frame / 2
    assert noise.boxcar_charge_variance(frequency, density, frame) == pytest.approx(expected, rel=0.01)


def test_boxcar_scales_with_frame(tmp_path):
    print("white noise, two frames")
    frequency, density = noise.read_spectrum(white(tmp_path / "white.dat", 1e-13))
    short = noise.boxcar_charge_variance(frequency, density, 128e-6)
    long = noise.boxcar_charge_variance(frequency, density, 512e-6)
    assert long / short == pytest.approx(4, rel=0.02)


def test_shot_floor_by_hand():
    print("shot-noise floor of 4 nA against 60 nA")

    # electrons in 512 us at 4 nA and at 60 nA
    low = 4e-9 * 512e-6 / noise.ELECTRON
    high = 60e-9 * 512e-6 / noise.ELECTRON
    relative = math.sqrt(1 / low + 1 / high)
    floor = noise.shot_floor(4e-9, 60e-9, 512e-6)
    assert floor / (4 / 60) == pytest.approx(relative, rel=1e-9)
    assert floor / (4 / 60) == pytest.approx(2.889e-4, rel=1e-3)


def test_shot_counts_at_4na(tmp_path):
    print("shot noise of 4 nA in counts")
    frequency, density = noise.read_spectrum(white(tmp_path / "shot.dat", noise.shot_density(4e-9)))
    sigma = math.sqrt(noise.boxcar_charge_variance(frequency, density, 512e-6)) / noise.PACKET
    assert sigma == pytest.approx(7.16e-3, rel=0.01)


def test_ratio_deviation_is_symmetric():
    print("ratio deviation, both orders")
    one = noise.ratio_deviation(25.6, 0.02, 384, 0.03)
    other = noise.ratio_deviation(25.6, 0.03, 384, 0.02)
    assert one != other
    assert one == pytest.approx(25.6 / 384 * math.hypot(0.02 / 25.6, 0.03 / 384))


def test_ktc_counts():
    print("kT/C of 530 fF in packets")
    assert noise.ktc_counts(530e-15, 300) == pytest.approx(math.sqrt(1.380649e-23 * 300 * 530e-15) / 80e-15)


def test_missing_output_fails(tmp_path):
    print("missing .noise output")
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(tmp_path / "absent.dat")
    assert noise.main([str(tmp_path), str(tmp_path / "absent.dat")]) == 1


def test_garbled_output_fails():
    print("garbled .noise output")
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum("tests/cases/noise/garbled.dat", 2)


def test_empty_output_fails(tmp_path):
    print("empty .noise output")
    path = tmp_path / "empty.dat"
    path.write_text("")
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(path)
