"""Channel model runs in Icarus and the model bench's figures."""

import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tests" / "cases")]

import model_decks  # noqa: E402
from ladcol import model, params  # noqa: E402
from ladcol.model import ModelError  # noqa: E402

IDEAL = {"mirror_band": model_decks.flat_band(), "c_int": 530e-15, "q_pkt": 80e-15,
         "v_os": 0.0, "vref": 0.75, "vrst": 0.675, "dark_current": 0.0}


def with_changes(**changes):
    values = dict(IDEAL)
    values.update(changes)
    return values


def test_icarus_present():
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog is needed for the model tests"


# Model runs

@pytest.mark.parametrize("current", [7e-9, 30e-9, 61e-9])
def test_count_without_leak(tmp_path, current):
    frame = 256
    (count, nstar), = model.run_frames(IDEAL, [current], frame, tmp_path, row=3)
    ideal = frame * current * 1e-6 / IDEAL["q_pkt"]
    print(f"running {current * 1e9:.0f} nA: N {count}, N* {nstar:.4f}, ideal {ideal:.4f}")
    assert abs(count - ideal) <= 2
    assert nstar == pytest.approx(ideal, abs=1e-3)


def test_gain_scales_count(tmp_path):
    unity, doubled = (model.run_frames(values, [20e-9], 200, tmp_path)[0][0]
                      for values in (IDEAL, with_changes(mirror_band=model_decks.flat_band(gain=2.0))))
    assert doubled == pytest.approx(2 * unity, abs=2)


def test_sign_more_light_more_ones(tmp_path):
    results = model.run_frames(IDEAL, [40e-9, 10e-9], 128, tmp_path, row=5)
    assert results[0][0] > 3 * results[1][0]


def test_zero_current_counts_nothing(tmp_path):
    (count, nstar), = model.run_frames(IDEAL, [0.0], 128, tmp_path)
    assert count == 0
    assert nstar == pytest.approx(0.0, abs=1e-9)


def test_reset_level_sets_first_bits(tmp_path):
    # VRST above VREF gives a packet in the first counted cycle even in the dark
    (count, _), = model.run_frames(with_changes(vrst=0.80), [0.0], 16, tmp_path, row=1)
    assert count == 1


def test_leak_toward_v_zero(tmp_path):
    # A short Early voltage with V_0 above the swing adds current, and one below it removes current
    high, low = (model.run_frames(with_changes(mirror_band=model_decks.flat_band(early_v=20.0, v_zero=level)),
                                  [30e-9], 512, tmp_path)[0][0]
                 for level in (1.5, 0.0))
    assert high >= 197 and low <= 187


def test_gain_taken_at_each_current(tmp_path):
    band = [{"current": current * 1e-9, "gain": gain, "early_v": 1e12, "v_zero": 0.75}
            for current, gain in ((10, 1.0), (40, 1.1))]
    frame = 512
    results = model.run_frames(with_changes(mirror_band=band), [5e-9, 20e-9, 60e-9], frame, tmp_path)
    for (count, nstar), current, gain in zip(results, (5e-9, 20e-9, 60e-9), (1.0, 1.05, 1.1)):
        ideal = frame * gain * current * 1e-6 / IDEAL["q_pkt"]
        print(f"running {current * 1e9:.0f} nA: N* {nstar:.4f}, expected {ideal:.4f}")
        assert nstar == pytest.approx(ideal, abs=1e-3)


def test_dark_current_adds_to_light(tmp_path):
    frame = 512
    (dark_only, _), (lit, _) = model.run_frames(IDEAL, [0.0, 30e-9], frame, tmp_path, dark_current=8e-9)
    print(f"dark only {dark_only}, 30 nA with dark {lit}")
    assert abs(dark_only - frame * 8 / 80) <= 1
    assert abs(lit - frame * 38 / 80) <= 1


def test_ideal_mirror_without_table(tmp_path):
    image = tmp_path / "plain.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(model.CHANNEL), str(model.FRAME_BENCH[1])],
                   check=True)
    output = subprocess.run(["vvp", "-n", str(image), "+iph=30e-9"], capture_output=True, text=True).stdout
    count, _, _ = model.parse_frame(output)
    assert count == 48


@pytest.mark.parametrize("table", ["", "4e-9 1.0 900 0.7\n", "4e-9 1.0 900 0.7\n2e-9 1.0 900 0.7\n",
                                   "4e-9 1.0 900 0.7\n8e-9 1.0 9x0 0.7\n", "4e-9 1.0 900 0.7\n8e-9 -1 900 0.7\n"])
def test_garbled_mirror_table_fails(tmp_path, table):
    image = model.compile_model(IDEAL, model.FRAME_BENCH, tmp_path, "garbled", {"FRAME": 16, "ROW": 0})
    (tmp_path / "garbled_band.txt").write_text(table)
    output = subprocess.run(["vvp", "-n", str(image), "+iph=30e-9"], capture_output=True, text=True).stdout
    print(output)
    with pytest.raises(ModelError):
        model.parse_frame(output)


def test_missing_mirror_table_fails(tmp_path):
    image = model.compile_model(IDEAL, model.FRAME_BENCH, tmp_path, "missing", {"FRAME": 16, "ROW": 0})
    (tmp_path / "missing_band.txt").unlink()
    output = subprocess.run(["vvp", "-n", str(image), "+iph=30e-9"], capture_output=True, text=True).stdout
    with pytest.raises(ModelError, match="did not finish"):
        model.parse_frame(output)


def test_missing_band_fails(tmp_path):
    values = dict(IDEAL)
    del values["mirror_band"]
    with pytest.raises(ModelError, match="mirror_band"):
        model.run_frames(values, [10e-9], 16, tmp_path)


def test_missing_parameter_fails(tmp_path):
    values = dict(IDEAL)
    del values["q_pkt"]
    with pytest.raises(ModelError, match="q_pkt"):
        model.run_frames(values, [10e-9], 16, tmp_path)


def test_missing_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model.shutil, "which", lambda name: None)
    with pytest.raises(ModelError, match="iverilog"):
        model.run_frames(IDEAL, [10e-9], 16, tmp_path)


@pytest.mark.parametrize("text", ["count = 3\nv_guard = 0.7\n", "count = 3\nv_last = 0.7\nframe_done = 1\n",
                                  "error: no +iph=CURRENT given\nframe_done = 1\n"])
def test_garbled_frame_fails(text):
    with pytest.raises(ModelError):
        model.parse_frame(text)


# Dark row

def test_dark_row_known_density(tmp_path):
    reads = model.run_dark_row(IDEAL, 8e-9, 512, 8, tmp_path)
    ones = reads[-1]["rd_dark"] - reads[0]["rd_dark"]
    cycles = reads[-1]["rd_cycles"] - reads[0]["rd_cycles"]
    print(f"dark row: {len(reads)} reads, {ones} ones in {cycles} cycles")
    assert len(reads) == 9
    assert cycles == 8 * 516
    assert abs(ones - cycles * 8 / 80) <= 1
    assert all(later["rd_cycles"] - earlier["rd_cycles"] == 516 for earlier, later in zip(reads, reads[1:]))


def test_dark_row_without_dark_counts_nothing(tmp_path):
    reads = model.run_dark_row(IDEAL, 0.0, 128, 4, tmp_path)
    assert all(read["rd_dark"] == 0 for read in reads)


def dark_output(reads):
    return "\n".join(f"dark_read {index} {ones} {cycles}" for index, ones, cycles in reads) + "\ndark_done = 1\n"


@pytest.mark.parametrize("text", [
    dark_output([(0, 5, 513), (1, 12, 1029)]).replace("dark_done = 1", ""),
    dark_output([(0, 5, 513)]),
    dark_output([(0, 5, 513), (2, 12, 1029)]),
    dark_output([(0, 5, 513), (1, 12, 1029), (2, 19, 1545)]),
    dark_output([(0, 5, 513), (1, -12, 1029)]),
    dark_output([(0, 5, 513), (1, 12.5, 1029)]),
    dark_output([(0, 5, 513), (1, 12, 1029)]).replace("dark_read 1 12 1029", "dark_read 1 12"),
    "error: dark bit unknown in cycle 3\n" + dark_output([(0, 5, 513), (1, 12, 1029)]),
])
def test_garbled_dark_row_fails(text):
    with pytest.raises(ModelError):
        model.parse_dark_row(text, 1)


def test_dark_figures_at_a_hot_dark_current(tmp_path):
    figures = model.measure_dark(with_changes(dark_current=1.28e-9), tmp_path)
    print(figures)
    assert figures["raw_ratio_error_4na_pct"] == pytest.approx(32, abs=3)
    assert figures["dark_ratio_error_4na_pct"] < 5
    assert figures["dark_ratio_error_pct"] < 1


# A mirror whose gain rises with current

def test_rising_gain_fails_the_ratio_rows(tmp_path):
    band = params.parse_mirror(model_decks.RISING_GAIN.read_text())[params.BAND]
    packet_text, _ = model_decks.packet_text(c_int=530e-15, q_pkt=80e-15, band=band)
    values = params.parse_packet(packet_text, band)
    values.update({"v_os": 0.0, "dark_current": 0.0, params.BAND: band})
    ratio, low = model.measure_ratios(values, tmp_path)

    # The gain alone puts 4 nA 9.5% low against 60 nA, and the plain count's
    # quantization (24 of 24.3 at 4 nA) takes it past 10%.
    limits = {spec["figure"]: spec["max"]
              for spec in tomllib.loads((ROOT / "signoff" / "ladcol.limits.toml").read_text())["spec"]
              if "max" in spec}
    print(f"ratio error {ratio:.3f}% against {limits['model.ratio_error_pct']}%, "
          f"4 nA {low:.3f}% against {limits['model.ratio_error_4na_pct']}%")
    assert ratio > limits["model.ratio_error_pct"]
    assert low > limits["model.ratio_error_4na_pct"]


# Figures

def test_ratio_errors_known_answer():
    errors = model.ratio_errors([(10, 66), (30, 192)], (60, 384))
    assert errors == pytest.approx([3.125, 0.0])


@pytest.mark.parametrize("order", [1, -1])
def test_ratio_worst_in_both_orders(order):
    counts = [(10, 62), (20, 131)][::order]
    assert max(model.ratio_errors(counts, (60, 384))) == pytest.approx(3.125)


def test_endpoint_inl_known_answer():
    currents = [4, 8, 12, 16]
    counts = [100, 200, 304, 400]
    assert model.endpoint_inl(currents, counts, 4096) == pytest.approx(4 / 4096 * 100)


@pytest.mark.parametrize("order", [1, -1])
def test_endpoint_inl_both_orders(order):
    counts = [100, 196, 300, 400][::order]
    currents = [4, 8, 12, 16][::order]
    assert model.endpoint_inl(currents, counts, 1000) == pytest.approx(0.4)


def test_endpoint_inl_needs_points():
    with pytest.raises(ModelError):
        model.endpoint_inl([4, 60], [10, 100], 4096)


def test_bench_needs_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main() == 1


# A dark row that sees a quarter of the photodiodes' dark current

def test_dark_row_short_of_the_leak_fails_the_dark_rows(tmp_path, monkeypatch):
    full_dark_row = model.run_dark_row

    def quarter_dark_row(params, dark_current, *args):
        return full_dark_row(params, dark_current / 4, *args)

    monkeypatch.setattr(model, "run_dark_row", quarter_dark_row)
    figures = model.measure_dark(with_changes(dark_current=1.28e-9), tmp_path)
    limits = {spec["figure"]: spec["max"]
              for spec in tomllib.loads((ROOT / "signoff" / "ladcol.toml").read_text())["spec"] if "max" in spec}
    print(figures)
    assert figures["dark_ratio_error_4na_pct"] > limits["model.dark_ratio_error_4na_pct"]
    assert figures["dark_ratio_error_pct"] > limits["model.dark_ratio_error_pct"]
