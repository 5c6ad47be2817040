import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import handoff  # noqa: E402
from function_post import PostError  # noqa: E402

VDD = 1.2
MID_V = 0.3
EDGE_NS = 175.15
OFF_NS = 702.05
MID = "xdut.xrf.xcore.mid"
PORT = "xdut.xrf.n1"
INNER = "xdut.xrf.b180_lpm"
GATE = "xdut.xrf.xcore.xb45_xm1_gate"
DECK = """meishift whole macro
.param tedge=0.3n tin=0.1n ftone=16.8g
vclk clk_src 0 pulse(0 {vdd} 5n {tedge} {tedge} 4.7n 10n)
"""


def dip(tn, before, lowest):
    """Flat at before until 1.5 ns after the edge, down to lowest for 8.5 ns, then back with 20 ns."""
    v = np.full_like(tn, MID_V * (1 + before))
    down = tn >= EDGE_NS + 1.5
    v[down] = MID_V * (1 + lowest)
    back = tn >= EDGE_NS + 10
    v[back] = MID_V * (1 + lowest * np.exp(-(tn[back] - EDGE_NS - 10) / 20))
    return v


def record(port=(-0.002, -0.005), inner=(-0.003, -0.008)):
    tn = np.arange(0, 800001, 100) * 1e-3
    waves = {
        "en": VDD * np.clip((tn - 52) / 0.1, 0, 1) * (tn < OFF_NS),
        MID: dip(tn, -0.004, -0.007),
        PORT: dip(tn, *port),
        INNER: dip(tn, *inner),
        GATE: VDD * (tn > 140),
    }
    return tn * 1e-9, waves


def test_mid_and_lowest_island():
    t, waves = record()
    result, island = handoff.figures(t, waves, EDGE_NS * 1e-9, (OFF_NS - 2) * 1e-9)
    assert result["mid_before_pct"] == pytest.approx(-0.4, abs=1e-6)
    assert result["mid_after_pct"] == pytest.approx(-0.7, abs=1e-6)
    assert result["step_mv"] == pytest.approx(0.9, abs=1e-6)
    assert result["mid_settled_mv"] == pytest.approx(300.0, abs=1e-6)
    assert island == INNER
    assert result["island_before_pct"] == pytest.approx(-0.3, abs=1e-6)
    assert result["island_after_pct"] == pytest.approx(-0.8, abs=1e-6)


def test_lowest_island_in_either_order():
    t, waves = record(port=(-0.003, -0.008), inner=(-0.002, -0.005))
    result, island = handoff.figures(t, waves, EDGE_NS * 1e-9, (OFF_NS - 2) * 1e-9)
    assert island == PORT
    assert result["island_after_pct"] == pytest.approx(-0.8, abs=1e-6)


def test_boost_edge_counts_from_the_synchroniser():
    assert handoff.boost_edge(DECK, 52.05e-9, 11) == pytest.approx(175.15e-9, abs=1e-15)
    assert handoff.boost_edge(DECK, 52.05e-9, 13) == pytest.approx(195.15e-9, abs=1e-15)
    assert handoff.boost_edge(DECK, 57.0e-9, 11) == pytest.approx(185.15e-9, abs=1e-15)


def test_rtl_count():
    text = "  parameter int N_APPLY = 7,\n  parameter int N_BOOST = 12,\n"
    assert handoff.rtl_count(text, "N_BOOST") == 12
    with pytest.raises(PostError, match="N_READY"):
        handoff.rtl_count(text, "N_READY")


def test_deck_without_clock_fails():
    with pytest.raises(PostError, match="vclk"):
        handoff.boost_edge("meishift\nvdd vdd 0 1.2\n", 52e-9, 11)
    with pytest.raises(PostError, match="not a number"):
        handoff.boost_edge(DECK.replace("5n", "{late}"), 52e-9, 11)


def test_record_without_the_hand_off_fails():
    t, waves = record()
    with pytest.raises(PostError, match="hand-off"):
        handoff.figures(t, waves, 900e-9, (OFF_NS - 2) * 1e-9)


def test_missing_run_fails(tmp_path, capsys):
    with pytest.raises(PostError):
        handoff.main([str(tmp_path / "none"), "--vdd", "1.2"])
