import pytest

from ladcol import match


CELL = """* test cell
.subckt cell a b VSS
XMA a b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB a b VSS VSS sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCA a VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1
Xsub a b VSS other
.ends
"""


def sample(signed, mirror_a=1.0, mirror_b=1.0, packet_a=80.0, packet_b=80.0):
    return {"gain_diff_signed_pct": signed, "mirror_a": mirror_a, "mirror_b": mirror_b,
            "packet_a_fc": packet_a, "packet_b_fc": packet_b}


def test_mismatch_removed_on_named_fets_only():
    text, changed = match.remove_mismatch(CELL, [r"XM\w"], "cell")
    assert changed == 2
    lines = text.splitlines()
    assert lines[2].endswith(" mult=1e6") and lines[3].endswith(" mult=1e6")
    assert "mult" not in lines[4] and "mult" not in lines[5]


def test_group_that_matches_nothing_fails(tmp_path, monkeypatch):
    (tmp_path / "ladcol_dac.spice").write_text(CELL)
    monkeypatch.setattr(match, "CELLS", tmp_path)
    with pytest.raises(match.MatchError):
        match.write_cells("sinks", tmp_path / "out")


def test_existing_mult_fails():
    with pytest.raises(match.MatchError):
        match.remove_mismatch(CELL.replace("ps=2.58\nXMB", "ps=2.58 mult=4\nXMB"), ["XMA"], "cell")


def test_summary_figures():
    samples = {1: sample(1.0), 2: sample(-1.0), 3: sample(2.0, mirror_a=1.01)}
    figures = match.summary(samples)
    assert figures["mean"] == pytest.approx(2 / 3)
    assert figures["sigma"] == pytest.approx(1.527525, rel=1e-5)
    assert figures["worst"] == 2.0 and figures["worst_sample"] == 3
    assert figures["sigma_cint"] > figures["sigma"]
    assert figures["mirror_sigma"] > 0 and figures["packet_sigma"] == 0


def test_worst_in_either_order():
    first = match.summary({1: sample(-2.5), 2: sample(1.0), 3: sample(0.5)})
    last = match.summary({1: sample(0.5), 2: sample(1.0), 3: sample(-2.5)})
    assert first["worst"] == 2.5 and first["worst_sample"] == 1
    assert last["worst"] == 2.5 and last["worst_sample"] == 3


def test_cint_term_added_in_quadrature():
    figures = match.summary({1: sample(0.3), 2: sample(-0.3)})
    expected = (0.3 * 2 ** 0.5) ** 2 + 2 * 0.1 ** 2
    assert figures["sigma_cint"] == pytest.approx(expected ** 0.5, rel=1e-9)
    assert figures["three_sigma_cint"] == pytest.approx(3 * expected ** 0.5, rel=1e-9)


def test_packet_and_mirror_parts_have_opposite_senses():
    samples = {1: sample(0.0, mirror_a=1.02, packet_a=81.6), 2: sample(0.0)}
    figures = match.summary(samples)
    assert figures["mirror_sigma"] == pytest.approx(2 / 2 ** 0.5, rel=1e-6)
    assert figures["packet_sigma"] == pytest.approx(100 * (80 / 81.6 - 1) / -(2 ** 0.5), rel=1e-6)


def test_paired_share_is_the_removed_part():
    whole = {1: sample(1.0), 2: sample(-1.0), 3: sample(0.0)}
    without = {1: sample(0.5), 2: sample(-0.5), 3: sample(0.0)}
    assert match.paired_share(whole, without) == pytest.approx(0.5, rel=1e-9)
    assert match.paired_share(whole, whole) == 0


def test_missing_sample_fails(tmp_path, monkeypatch):
    folder = tmp_path / "spec" / "match" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("gain_diff_signed_pct = 1.0\nmirror_a = 1\nmirror_b = 1\n"
                                    "packet_a_fc = 80\npacket_b_fc = 80\n")
    monkeypatch.setattr(match, "ROOT", tmp_path)
    assert match.read_samples(".", "tt", 1)[1]["gain_diff_signed_pct"] == 1.0
    with pytest.raises(match.MatchError):
        match.read_samples(".", "tt", 2)


def test_garbled_log_fails(tmp_path, monkeypatch):
    folder = tmp_path / "spec" / "match" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("error: a channel did not convert where the match is measured\n")
    monkeypatch.setattr(match, "ROOT", tmp_path)
    with pytest.raises(match.MatchError):
        match.read_samples(".", "tt", 1)
