"""Dark bench measurement on synthetic waveforms."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tests" / "cases")]

import column_waves  # noqa: E402
from ladcol import dark_bench  # noqa: E402

DARK, DIODE, CLEAN = dark_bench.DARK_ROW, dark_bench.DIODE_ROW, dark_bench.CLEAN_ROW
LIGHT_NA = 4.0
PD_LEVEL = 0.78
VSG_LEVEL = 1.02


def make(path, dark_na, frame, dark_reset=False, pd_ramp=0.0, ramp_row=DARK, vsg_step=0.0, diode_na=None,
         vint_offset=None):
    """Write a dark bench run from ideal loops; returns the known answers."""
    rows = {DARK: dark_na, DIODE: LIGHT_NA + dark_na, CLEAN: LIGHT_NA}
    bench = column_waves.ColumnBench(rows=rows, frame=frame, alone=True, vint_offset=vint_offset or {})
    names, data, truth = column_waves.simulate(bench)
    time = data[:, 0]

    # Add the dark pixel's reset, the diodes and the mirror levels
    extra = {"pix_rst_dark": np.zeros_like(time)}
    if dark_reset:
        extra["pix_rst_dark"] = np.where(time < bench.release, column_waves.VDD, 0.0)
    diode = dark_na if diode_na is None else diode_na
    extra[f"idiode_{DARK}"] = np.full_like(time, diode * 1e-9)
    extra[f"idiode_{DIODE}"] = np.full_like(time, dark_na * 1e-9)
    for row in rows:
        ramp = pd_ramp * time / time[-1] if row == ramp_row else np.zeros_like(time)
        step = np.where(time > 0, vsg_step, 0.0) if row == DARK else np.zeros_like(time)
        extra[f"pd_{row}"] = PD_LEVEL + ramp
        extra[f"vsg_{row}"] = VSG_LEVEL - ramp + step
    names = names + list(extra)
    data = np.column_stack([data] + list(extra.values()))
    column_waves.write(path, names, data)
    return truth


def run(path, frame, capsys):
    code = dark_bench.main([str(path), "--frame", str(frame), "--light", str(LIGHT_NA)])
    captured = capsys.readouterr()
    return code, column_waves.read_figures(captured.out), captured.err


# Known answers

@pytest.mark.parametrize("dark_na, frame, packets", [(0.02, 37, 0), (1.3, 128, 2)])
def test_known_answers(tmp_path, capsys, dark_na, frame, packets):
    path = tmp_path / "dark.txt"
    truth = make(path, dark_na, frame)
    code, figures, error = run(path, frame, capsys)
    assert code == 0, error

    assert figures["dark_packets"] == packets
    assert figures["nstar_dark"] == pytest.approx(truth.nstar[DARK], abs=1e-5)
    assert figures["nstar_diode_4na"] == pytest.approx(truth.nstar[DIODE], abs=1e-5)
    assert figures["nstar_dark_free_4na"] == pytest.approx(truth.nstar[CLEAN], abs=1e-5)
    assert figures["qpkt_fc"] == pytest.approx(column_waves.Q_PKT * 1e15, rel=1e-5)
    assert figures["dark_current_pa"] == pytest.approx(dark_na * 1e3, rel=1e-4)
    assert figures["diode_current_pa"] == pytest.approx(dark_na * 1e3, rel=1e-9)
    assert figures["dark_estimate_error"] < 1e-3
    assert figures["corrected_error_pct"] < 1e-3
    assert figures["uncorrected_error_pct"] == pytest.approx(100 * dark_na / LIGHT_NA, rel=1e-4)


def test_estimate_error_in_units_of_its_tolerance(tmp_path, capsys):
    # The diode reads 10% above the light the dark pixel converts
    path = tmp_path / "dark.txt"
    make(path, 0.1, 37, diode_na=0.11)
    code, figures, error = run(path, 37, capsys)
    assert code == 0, error
    assert figures["dark_estimate_error"] == pytest.approx(10e-12 / (0.02 * 110e-12 + 2e-12), rel=1e-3)


# Refusals

@pytest.mark.parametrize("case, message", [
    ({"dark_reset": True}, "the dark pixel was reset"),
    ({"diode_na": 0.0}, "no dark current to estimate"),
    ({"pd_ramp": 100e-6}, "row 97's PD moves"),
    ({"pd_ramp": 300e-6, "ramp_row": CLEAN}, "row 99's PD moves"),
    ({"vsg_step": 0.5e-3}, "row 97's Vsg sits"),
    ({"vint_offset": {DARK: -0.3}}, "row 97's V_int"),
])
def test_refusals_print_no_figure(tmp_path, capsys, case, message):
    path = tmp_path / "dark.txt"
    make(path, 0.02, 37, **case)
    code, figures, error = run(path, 37, capsys)
    assert code == 1
    assert message in error
    assert not figures
