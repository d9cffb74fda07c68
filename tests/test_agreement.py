"""Agreement bench scoring on synthetic waveforms and model results."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tests" / "cases")]

import column_waves  # noqa: E402
from ladcol import agreement  # noqa: E402
from ladcol.waveforms import WaveformError  # noqa: E402

FRAME = 37


def make(path, frame=FRAME, current=30, **options):
    bench = column_waves.ColumnBench(rows={0: current}, frame=frame, **options)
    return column_waves.make(path, bench)


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    path = tmp_path_factory.mktemp("nominal") / "agreement.dat"
    return path, make(path)


def rewrite(source, target, edit):
    lines = source.read_text().splitlines()
    target.write_text("\n".join(edit(lines)) + "\n")
    return target


# Transistor half

def test_transistor_known_answer(nominal):
    path, truth = nominal
    print(f"scoring {path}")
    result = agreement.score_transistor(path, FRAME, report=print)
    assert abs(truth.dvint[0]) > 0.01, "choose F so that the row keeps a residue"
    assert result.n == truth.counts[0]
    assert result.nstar == pytest.approx(truth.nstar[0], abs=1e-5)
    assert result.nstar == pytest.approx(FRAME * 30 / 80, abs=1e-5)
    assert result.dvpkt == pytest.approx(truth.dvpkt, abs=1e-6)


def test_frame_of_128_cycles(tmp_path):
    path = tmp_path / "agreement.dat"
    truth = make(path, frame=128)
    result = agreement.score_transistor(path, 128, report=print)
    assert result.nstar == pytest.approx(truth.nstar[0], abs=1e-5)
    assert result.nstar == pytest.approx(48.0, abs=1e-5)


def test_wrong_frame_length_is_seen(nominal):
    path, truth = nominal
    result = agreement.score_transistor(path, FRAME - 1, report=print)
    assert result.nstar != pytest.approx(truth.nstar[0], rel=1e-3)


def test_late_first_pulse_fails(tmp_path):
    # release the frame after slot 0, so the first pulse falls a whole cycle late
    path = tmp_path / "agreement.dat"
    make(path)

    def shift(lines):
        names = lines[0].split()
        column = names.index("pix_rst")
        out = [lines[0]]
        for line in lines[1:]:
            fields = line.split()
            if float(fields[0]) < 2.1e-6:
                fields[column] = f"{column_waves.VDD:.12e}"
            out.append(" ".join(fields))
        return out

    rewrite(path, path, shift)
    with pytest.raises(WaveformError, match="first pulse"):
        agreement.score_transistor(path, FRAME, report=print)


@pytest.mark.parametrize("name", agreement.SIGNALS)
def test_missing_column(nominal, tmp_path, name):
    path, _ = nominal

    def drop(lines):
        column = lines[0].split().index(name)
        return [" ".join(field for index, field in enumerate(line.split()) if index != column) for line in lines]

    target = rewrite(path, tmp_path / "dropped.dat", drop)
    with pytest.raises(WaveformError):
        agreement.score_transistor(target, FRAME, report=print)


def test_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="no such"):
        agreement.score_transistor(tmp_path / "absent.dat", FRAME, report=print)


def test_truncated_record(nominal, tmp_path):
    path, _ = nominal
    end = (2 + FRAME) * 1e-6

    def truncate(lines):
        return [lines[0]] + [line for line in lines[1:] if float(line.split()[0]) < end]

    target = rewrite(path, tmp_path / "short.dat", truncate)
    with pytest.raises(WaveformError):
        agreement.score_transistor(target, FRAME, report=print)


@pytest.mark.parametrize("text", ["nan", "1.0e+", "-"])
def test_garbled_value(nominal, tmp_path, text):
    path, _ = nominal

    def garble(lines):
        fields = lines[50].split()
        fields[3] = text
        return lines[:50] + [" ".join(fields)] + lines[51:]

    target = rewrite(path, tmp_path / "garbled.dat", garble)
    with pytest.raises(WaveformError):
        agreement.score_transistor(target, FRAME, report=print)


def test_no_packets_fails(tmp_path):
    path = tmp_path / "dark.dat"
    make(path, current=0)
    with pytest.raises(WaveformError):
        agreement.score_transistor(path, FRAME, report=print)


# Comparison

@pytest.mark.parametrize("transistor, model, error", [
    (48.0, 48.6, 1.25),
    (48.6, 48.0, 100 * (1 - 48.0 / 48.6)),
    (48.0, 47.4, 1.25),
    (40.0, 40.0, 0.0),
    (48.0, 24.0, 50.0),
    (24.0, 48.0, 100.0),
])
def test_error_known_answers(transistor, model, error):
    assert agreement.error_pct(transistor, model) == pytest.approx(error, abs=1e-9)


def test_error_is_relative_to_the_transistor_pixel():
    assert agreement.error_pct(48.6, 48.0) == pytest.approx(1.234568, abs=1e-6)
    assert agreement.error_pct(48.0, 48.6) != pytest.approx(agreement.error_pct(48.6, 48.0), abs=1e-3)


@pytest.mark.parametrize("transistor, model", [
    (0.0, 48.0), (-48.0, 48.0), (float("nan"), 48.0), (48.0, float("inf")), (48.0, None), ("48", 48.0),
])
def test_error_rejects_bad_values(transistor, model):
    with pytest.raises(agreement.AgreementError):
        agreement.error_pct(transistor, model)


def test_model_result_known_answer():
    assert agreement.model_nstar([(48, 48.25)]) == 48.25
    assert agreement.model_nstar(((47, 47.9),)) == 47.9
    assert agreement.model_nstar([(np.int64(48), np.float64(47.6))]) == 47.6


@pytest.mark.parametrize("results", [
    [], None, [(48, 48.2), (12, 12.1)], [(48,)], [48.2], [(48, float("nan"))], [(48, "48.2")],
    [(48.5, 48.2)], [(-1, 0.2)], [(129, 129.0)], [(20, 48.2)], [(48, 50.5)], [(48.2, 48)], [(True, 1.0)],
    "48 48.2",
])
def test_model_result_rejects_garbled(results):
    with pytest.raises(agreement.AgreementError):
        agreement.model_nstar(results)


def test_command_needs_signoff_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert agreement.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_failed_simulation_exits_nonzero(monkeypatch, tmp_path, capsys):
    # a netlist path that does not exist makes ngspice fail
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent_netlist.spice"))
    assert agreement.main() == 1
    assert "error" in capsys.readouterr().err
    assert not (tmp_path / agreement.WAVES).exists()


def test_deck_takes_the_signoff_netlists(tmp_path):
    deck = agreement.write_deck(tmp_path, "/header/h.spice", "/netlist/n.spice").read_text()
    assert ".include /header/h.spice" in deck
    assert ".include /netlist/n.spice" in deck
    assert "$SIGNOFF" not in deck and "$ROOT" not in deck
    assert "wrdata agreement.dat " + " ".join(agreement.SIGNALS) in deck


def test_model_failure_exits_nonzero(monkeypatch, tmp_path, capsys):
    path = tmp_path / "agreement.dat"
    make(path, frame=128)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_HEADER", "h")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n")
    monkeypatch.setattr(agreement, "run_transistor", lambda *arguments: path)

    def garbled(run_dir, corner):
        raise agreement.AgreementError("model output garbled")

    monkeypatch.setattr(agreement, "run_model", garbled)
    assert agreement.main() == 1
    captured = capsys.readouterr()
    assert "nstar_30_error_pct" not in captured.out
    assert "garbled" in captured.err


def test_command_prints_the_figures(monkeypatch, tmp_path, capsys):
    path = tmp_path / "agreement.dat"
    make(path, frame=128)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_HEADER", "h")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n")
    monkeypatch.setattr(agreement, "run_transistor", lambda *arguments: path)
    monkeypatch.setattr(agreement, "run_model", lambda run_dir, corner: 48.6)
    assert agreement.main() == 0
    figures = column_waves.read_figures(capsys.readouterr().out)
    assert figures["nstar_30_transistor"] == pytest.approx(48.0, abs=1e-4)
    assert figures["nstar_30_model"] == pytest.approx(48.6, abs=1e-6)
    assert figures["nstar_30_error_pct"] == pytest.approx(1.25, abs=1e-3)
    assert np.isfinite(figures["nstar_30_error_pct"])


@pytest.mark.parametrize("extract, frames", [
    ("raise", [(48, 48.6)]),
    ("good", [(48, float("nan"))]),
    ("good", []),
    ("good", "raise"),
])
def test_model_half_failures_exit_nonzero(monkeypatch, tmp_path, capsys, extract, frames):
    from ladcol import model, params

    path = tmp_path / "agreement.dat"
    make(path, frame=128)
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_HEADER", "h"),
                        ("SIGNOFF_NETLIST", "n")):
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(agreement, "run_transistor", lambda *arguments: path)

    def fake_extract(run_dir, corner):
        if extract == "raise":
            raise RuntimeError("mirror deck garbled")
        return {"q_pkt": 80e-15, "c_int": 600e-15}

    def fake_frames(values, currents, frame, run_dir, row=0):
        if frames == "raise":
            raise RuntimeError("vvp failed")
        return frames

    monkeypatch.setattr(params, "extract", fake_extract)
    monkeypatch.setattr(model, "run_frames", fake_frames)
    assert agreement.main() == 1
    captured = capsys.readouterr()
    assert "nstar_30_transistor = 48" in captured.out
    assert "nstar_30_error_pct" not in captured.out
    assert "agreement: error:" in captured.err


def test_model_half_takes_the_mirror_band(monkeypatch, tmp_path, capsys):
    from ladcol import model, params

    band = [{"current": current * 1e-9, "gain": 1.0, "early_v": 900.0, "v_zero": 0.7} for current in (4, 60)]
    values = {"c_int": 598e-15, "q_pkt": 81e-15, "v_os": 7e-5, "vref": 0.757, "vrst": 0.682,
              "dark_current": 2e-11, params.BAND: band}
    seen = {}

    def fake_frames(given, currents, frame, run_dir, row=0, dark_current=0.0):
        seen["dark_current"] = dark_current
        return [(48, 48.1)]

    monkeypatch.setattr(params, "extract", lambda run_dir, corner: values)
    monkeypatch.setattr(model, "run_frames", fake_frames)
    assert agreement.run_model(tmp_path, "tt") == pytest.approx(48.1)
    output = capsys.readouterr().out
    print(output)
    assert "mirror at 4 nA, gain 1, Early voltage 900 V" in output
    assert "parameter dark_current 2e-11" in output
    # the drawn pixel in the agreement deck has no dark current, so neither has the model
    assert seen["dark_current"] == 0.0
