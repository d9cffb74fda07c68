"""Model parameter parsers on synthetic deck outputs."""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tests" / "cases")]

import model_decks  # noqa: E402
from ladcol import params  # noqa: E402
from ladcol.params import ParameterError  # noqa: E402


# Mirror

def band_values(result, key):
    return [point[key] for point in result[params.BAND]]


def test_mirror_known_answer():
    result = params.parse_mirror(model_decks.mirror_text(gain=1.0004, early_v=1200.0, v_zero=0.62))
    print("mirror band", result[params.BAND])
    assert band_values(result, "current") == pytest.approx([current * 1e-9 for current in params.MIRROR_CURRENTS_NA])
    assert band_values(result, "gain") == pytest.approx([1.0004] * len(params.MIRROR_CURRENTS_NA), rel=1e-9)
    assert band_values(result, "early_v") == pytest.approx([1200.0] * len(params.MIRROR_CURRENTS_NA), rel=1e-6)
    assert band_values(result, "v_zero") == pytest.approx([0.62] * len(params.MIRROR_CURRENTS_NA), abs=1e-9)


def test_mirror_band_covers_the_range():
    for current in (4, 10, 20, 30, 40, 50, 60, 80):
        assert current in params.MIRROR_CURRENTS_NA


def test_mirror_half_early_voltage():
    result = params.parse_mirror(model_decks.mirror_text(early_v=600.0))
    assert band_values(result, "early_v") == pytest.approx([600.0] * len(params.MIRROR_CURRENTS_NA), rel=1e-6)


def test_mirror_each_current_its_own():
    result = params.parse_mirror(model_decks.mirror_text(gain=lambda na: 1 + na * 1e-4,
                                                         early_v=lambda na: 500 + 10 * na,
                                                         v_zero=lambda na: 0.8 - na * 4e-3))
    for point, current in zip(result[params.BAND], params.MIRROR_CURRENTS_NA):
        assert point["gain"] == pytest.approx(1 + current * 1e-4, rel=1e-9)
        assert point["early_v"] == pytest.approx(500 + 10 * current, rel=1e-6)
        assert point["v_zero"] == pytest.approx(0.8 - current * 4e-3, abs=1e-9)


def test_rising_gain_deck():
    text = model_decks.RISING_GAIN.read_text()
    assert text == model_decks.rising_gain_text(), "regenerate with python3 tests/cases/model_decks.py"
    band = params.parse_mirror(text)[params.BAND]
    gains = {round(point["current"] * 1e9): point["gain"] for point in band}
    print("rising gain", gains)
    assert gains[4] == pytest.approx(0.95, rel=1e-9)
    assert gains[60] == pytest.approx(1.05, rel=1e-9)
    assert sum(gains[current] for current in (4, 10, 20, 30, 40, 50, 60)) / 7 == pytest.approx(1.0, abs=0.02)


# Interpolation on log I

def test_mirror_point_on_log_current():
    band = params.parse_mirror(model_decks.mirror_text(gain=model_decks.rising_gain))[params.BAND]
    for current_na in (4, 7.3, 15, 33, 60):
        gain = params.mirror_point(band, current_na * 1e-9)[0]
        assert gain == pytest.approx(model_decks.rising_gain(current_na), rel=1e-9)


def test_mirror_point_held_at_ends():
    band = params.parse_mirror(model_decks.mirror_text(gain=model_decks.rising_gain))[params.BAND]
    assert params.mirror_point(band, 20e-12) == params.mirror_point(band, 1e-9)
    assert params.mirror_point(band, 200e-9) == params.mirror_point(band, 80e-9)


@pytest.mark.parametrize("band", [
    [],
    model_decks.flat_band()[:1],
    [{"current": 4e-9, "gain": 1.0, "early_v": 900.0}, {"current": 8e-9, "gain": 1.0, "early_v": 900.0}],
    [{"current": 8e-9, "gain": 1.0, "early_v": 900.0, "v_zero": 0.6},
     {"current": 4e-9, "gain": 1.0, "early_v": 900.0, "v_zero": 0.6}],
    [{"current": 4e-9, "gain": -1.0, "early_v": 900.0, "v_zero": 0.6},
     {"current": 8e-9, "gain": 1.0, "early_v": 900.0, "v_zero": 0.6}],
    [{"current": 4e-9, "gain": 1.0, "early_v": float("nan"), "v_zero": 0.6},
     {"current": 8e-9, "gain": 1.0, "early_v": 900.0, "v_zero": 0.6}],
    None,
])
def test_bad_band_fails(band):
    with pytest.raises(ParameterError):
        params.check_band(band)


def test_mirror_rising_copy_fails():
    with pytest.raises(ParameterError, match="does not fall"):
        params.parse_mirror(model_decks.mirror_text(early_v=-1200.0))


def test_mirror_missing_point_fails():
    text = model_decks.mirror_text()
    lines = [line for line in text.splitlines() if not line.startswith("mirror 30 0.75 ")]
    with pytest.raises(ParameterError, match="mirror points"):
        params.parse_mirror("\n".join(lines))


def test_mirror_garbled_line_fails():
    text = model_decks.mirror_text().replace("mirror 10 0.6 ", "mirror 10 0.6 x", 1)
    with pytest.raises(ParameterError, match="garbled"):
        params.parse_mirror(text)


def test_mirror_unfinished_fails():
    text = model_decks.mirror_text().replace("mirror_done = 1", "")
    with pytest.raises(ParameterError, match="did not finish"):
        params.parse_mirror(text)


def test_mirror_simulator_error_fails():
    text = "Error: unknown subckt ladcol_integrator\n" + model_decks.mirror_text()
    with pytest.raises(ParameterError, match="error"):
        params.parse_mirror(text)


# Packet

def test_packet_known_answer():
    text, band = model_decks.packet_text(c_int=560e-15, q_pkt=82e-15, vref=0.757, vrst=0.682)
    result = params.parse_packet(text, band)
    print("packet", result)
    assert result["c_int"] == pytest.approx(560e-15, rel=1e-6)
    assert result["q_pkt"] == pytest.approx(82e-15, rel=1e-6)
    assert result["q_pkt"] / result["c_int"] == pytest.approx(82 / 560, rel=1e-6)
    assert result["vref"] == pytest.approx(0.757)
    assert result["vrst"] == pytest.approx(0.682)


def test_packet_double_charge():
    text, band = model_decks.packet_text(q_pkt=164e-15)
    assert params.parse_packet(text, band)["q_pkt"] == pytest.approx(164e-15, rel=1e-6)


def test_packet_swapped_sign_fails():
    text, band = model_decks.packet_text(q_pkt=-82e-15)
    with pytest.raises(ParameterError, match="packet"):
        params.parse_packet(text, band)


def test_packet_missing_value_fails():
    text, band = model_decks.packet_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith("vint_3"))
    with pytest.raises(ParameterError, match="vint_3"):
        params.parse_packet(text, band)


def test_packet_garbled_value_fails():
    text, band = model_decks.packet_text()
    text = text.replace("vref_v              =  7.57", "vref_v              =  nan7.57")
    with pytest.raises(ParameterError):
        params.parse_packet(text, band)


# Offset

@pytest.mark.parametrize("reverse", [False, True])
def test_offset_known_answer(reverse):
    result = params.parse_offset(model_decks.offset_text(threshold=0.0012, reverse=reverse))
    print("offset", result)
    assert result["v_os"] == pytest.approx(0.0012, abs=0.11e-3)


def test_offset_negative():
    result = params.parse_offset(model_decks.offset_text(threshold=-0.0011))
    assert result["v_os"] == pytest.approx(-0.0011, abs=0.11e-3)


def test_offset_outside_ramp_fails():
    with pytest.raises(ParameterError, match="never changes"):
        params.parse_offset(model_decks.offset_text(threshold=0.01))


def test_offset_crossed_decisions_fail():
    text = model_decks.offset_text(threshold=0.0012)
    lines = text.splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("decision 2 "))
    words = lines[index].split()
    lines[index] = " ".join(words[:3] + ["1.8"])
    with pytest.raises(ParameterError, match="cross"):
        params.parse_offset("\n".join(lines))


def test_offset_short_record_fails():
    text = model_decks.offset_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith("decision 39 "))
    with pytest.raises(ParameterError, match="decisions"):
        params.parse_offset(text)


# Runs

def test_extract_needs_signoff_files(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(ParameterError, match="SIGNOFF_HEADER"):
        params.extract(tmp_path, "tt")


def test_extract_wrong_corner_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    with pytest.raises(ParameterError, match="corner"):
        params.extract(tmp_path, "ff")


def test_parameter_file_round_trip(tmp_path):
    values = {key: float(index + 1) for index, key in enumerate(params.KEYS)}
    values[params.BAND] = params.parse_mirror(model_decks.mirror_text(gain=model_decks.rising_gain))[params.BAND]
    params.write(values, tmp_path, "tt")
    assert params.read(tmp_path) == values


@pytest.mark.parametrize("key", list(params.KEYS) + [params.BAND])
def test_parameter_file_missing_key_fails(tmp_path, key):
    values = {key: float(index + 1) for index, key in enumerate(params.KEYS)}
    values[params.BAND] = model_decks.flat_band()
    params.write(values, tmp_path, "tt")
    path = tmp_path / params.PARAMS_FILE
    record = json.loads(path.read_text())
    del record[key]
    path.write_text(json.dumps(record))
    with pytest.raises(ParameterError, match=key):
        params.read(tmp_path)


def test_parameter_file_garbled_fails(tmp_path):
    (tmp_path / params.PARAMS_FILE).write_text('{"c_int": 5.6e-13, ')
    with pytest.raises(ParameterError):
        params.read(tmp_path)


def test_packet_gain_sets_deck_current():
    text, band = model_decks.packet_text(band=model_decks.flat_band(gain=8.0))
    assert params.packet_current(band) == pytest.approx(7.5e-9)
    assert params.parse_packet(text, band)["c_int"] == pytest.approx(560e-15, rel=1e-6)


def test_packet_takes_the_gain_at_its_own_current():
    band = params.parse_mirror(model_decks.mirror_text(gain=model_decks.rising_gain))[params.BAND]
    current = params.packet_current(band)
    gain = params.mirror_point(band, current)[0]
    print(f"packet deck current {current * 1e9:.4f} nA, gain there {gain:.5f}")
    assert current * gain == pytest.approx(params.PACKET_COPY_A, rel=1e-8)
    assert gain > 1.04

    # check that C_int comes back from a deck run at that current
    text, _ = model_decks.packet_text(c_int=560e-15, band=band)
    assert params.parse_packet(text, band)["c_int"] == pytest.approx(560e-15, rel=1e-6)


# Dark current

def test_dark_known_answer():
    result = params.parse_dark(model_decks.dark_text(current=1.28e-9, pd_voltage=0.78))
    print("dark", result)
    assert result == {"dark_current": pytest.approx(1.28e-9)}


@pytest.mark.parametrize("text", [
    model_decks.dark_text(current=-2e-11),
    model_decks.dark_text(current=0.0),
    model_decks.dark_text(current=2e-7),
    model_decks.dark_text(pd_voltage=0.05),
    model_decks.dark_text().replace("dark_done = 1", ""),
    model_decks.dark_text().replace("dark_current = ", "dark_current = x"),
    "\n".join(line for line in model_decks.dark_text().splitlines() if not line.startswith("pd_voltage")),
    "Error on line 17 or its substitute:\n" + model_decks.dark_text(),
])
def test_dark_garbled_fails(text):
    with pytest.raises(ParameterError):
        params.parse_dark(text)
