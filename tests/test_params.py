"""Model parameter parsers on synthetic deck outputs."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tests" / "cases")]

import model_decks  # noqa: E402
from ladcol import params  # noqa: E402
from ladcol.params import ParameterError  # noqa: E402


# Mirror

def test_mirror_known_answer():
    result = params.parse_mirror(model_decks.mirror_text(gain=1.0004, early_v=1200.0, v_zero=0.62))
    print("mirror", {key: result[key] for key in ("mirror_gain", "early_v", "v_zero")})
    assert result["mirror_gain"] == pytest.approx(1.0004, rel=1e-9)
    assert result["early_v"] == pytest.approx(1200.0, rel=1e-6)
    assert result["v_zero"] == pytest.approx(0.62, abs=1e-9)


def test_mirror_half_early_voltage():
    result = params.parse_mirror(model_decks.mirror_text(early_v=600.0))
    assert result["early_v"] == pytest.approx(600.0, rel=1e-6)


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
    text, mirror = model_decks.packet_text(c_int=560e-15, q_pkt=82e-15, vref=0.757, vrst=0.682)
    result = params.parse_packet(text, mirror)
    print("packet", result)
    assert result["c_int"] == pytest.approx(560e-15, rel=1e-6)
    assert result["q_pkt"] == pytest.approx(82e-15, rel=1e-6)
    assert result["q_pkt"] / result["c_int"] == pytest.approx(82 / 560, rel=1e-6)
    assert result["vref"] == pytest.approx(0.757)
    assert result["vrst"] == pytest.approx(0.682)


def test_packet_double_charge():
    text, mirror = model_decks.packet_text(q_pkt=164e-15)
    assert params.parse_packet(text, mirror)["q_pkt"] == pytest.approx(164e-15, rel=1e-6)


def test_packet_swapped_sign_fails():
    text, mirror = model_decks.packet_text(q_pkt=-82e-15)
    with pytest.raises(ParameterError, match="packet"):
        params.parse_packet(text, mirror)


def test_packet_missing_value_fails():
    text, mirror = model_decks.packet_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith("vint_3"))
    with pytest.raises(ParameterError, match="vint_3"):
        params.parse_packet(text, mirror)


def test_packet_garbled_value_fails():
    text, mirror = model_decks.packet_text()
    text = text.replace("vref_v              =  7.57", "vref_v              =  nan7.57")
    with pytest.raises(ParameterError):
        params.parse_packet(text, mirror)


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
    params.write(values, tmp_path, "tt")
    assert params.read(tmp_path) == values


def test_packet_gain_sets_deck_current():
    text, mirror = model_decks.packet_text(mirror={"mirror_gain": 8.0, "early_v": 1e12, "v_zero": 0.75})
    assert params.packet_current(mirror) == pytest.approx(7.5e-9)
    assert params.parse_packet(text, mirror)["c_int"] == pytest.approx(560e-15, rel=1e-6)
