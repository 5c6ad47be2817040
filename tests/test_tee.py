import numpy as np
import pytest

from meishift import tee

CASE = "tests/cases/tee_core.spice"


# FIGURES OF ONE BIT

def two_states(lead_deg, loss_db=(1.0, 2.0), match=(0.1, 0.01)):
    nfreq = len(tee.FREQS)
    s = np.zeros((2, nfreq, 2, 2), dtype=complex)
    reference = 10 ** (-loss_db[0] / 20) * np.exp(-1j * np.radians(30.0))
    s[0, :, 1, 0] = s[0, :, 0, 1] = reference
    s[1, :, 1, 0] = s[1, :, 0, 1] = 10 ** (-loss_db[1] / 20) * np.exp(-1j * np.radians(30.0 - lead_deg))
    for state, gamma in enumerate(match):
        s[state, :, 0, 0] = gamma
        s[state, :, 1, 1] = gamma / 2
    return s


def test_figures_known_step_match_and_loss():
    fig = tee.figures(two_states(47.0), "bit45")
    assert np.allclose(fig["error"], 2.0)
    assert fig["match"] == pytest.approx([-20.0, -40.0])
    assert fig["loss"] == pytest.approx([1.0, 2.0])
    assert fig["slope"] == pytest.approx(0.0, abs=1e-9)


def test_a_lag_is_not_a_lead():
    fig = tee.figures(two_states(-22.5), "bit22")
    assert np.allclose(fig["error"], -45.0)


def test_slope_of_a_step_that_grows_with_frequency():
    s = two_states(45.0)
    s[1, :, 1, 0] *= np.exp(1j * np.radians((tee.FREQS - 16.8e9) / 1e9))
    assert tee.figures(s, "bit45")["slope"] == pytest.approx(1.0, rel=1e-6)


# SIZES IN THE NETLIST

def test_drawn_sizes():
    sizes = tee.drawn_sizes(open(CASE).read())
    assert sizes["bit45"] == {"m1": 19, "m2": 21, "c1": 7.1}
    assert sizes["bit22"] == {"m1": 6, "m2": 30, "c1": 5.33}


def test_resized_scales_the_switch_and_its_wiring():
    text = open(CASE).read()
    sizes = {"bit45": dict(m1=38, m2=21, c1=8.0), "bit22": dict(m1=6, m2=15, c1=5.33)}
    out = tee.resized(text, sizes)
    assert tee.drawn_sizes(out) == {"bit45": dict(m1=38, m2=21, c1=8.0), "bit22": dict(m1=6, m2=15, c1=5.33)}
    lines = {line.split()[0]: line for line in out.splitlines() if line.startswith(("C", "X"))}
    assert float(lines["Cw170"].split()[3]) == pytest.approx(16e-15)
    assert float(lines["Cw173"].split()[3]) == pytest.approx(2.4e-15)
    assert float(lines["Cw440"].split()[3]) == pytest.approx(12e-15)
    # M2 of bit45 kept its size, and wiring of no switch stays
    assert float(lines["Cw45"].split()[3]) == pytest.approx(9e-15)
    assert float(lines["Cw47"].split()[3]) == pytest.approx(6e-15)
    assert float(lines["Cw500"].split()[3]) == pytest.approx(2e-15)
    assert "w=8u" in lines["X496"] and "l=8u" in lines["X496"]


def test_netlist_without_a_switch_fails():
    text = "\n".join(line for line in open(CASE).read().splitlines() if not line.startswith("X38"))
    with pytest.raises(tee.TeeError, match="bit45"):
        tee.drawn_sizes(text)


def test_cmim_known_answers():
    assert tee.cmim_farad(10.0, "tt") == pytest.approx(151.6e-15)
    assert tee.cmim_farad(10.0, "ss_cold") == pytest.approx(166.6e-15)
    assert tee.cmim_farad(10.0, "ff_hot") == pytest.approx(136.6e-15)


def test_sized_adds_the_change_per_finger_and_the_capacitor():
    shape = (2, len(tee.FREQS), 25, 25)
    y = np.full(shape, 1.0 + 0j)
    per_m1 = np.full(shape, 0.1 + 0j)
    per_m2 = np.full(shape, 0.01j)
    sens = dict(y=y, m1=per_m1, m2=per_m2, drawn=dict(m1=10, m2=20, c1=10.0), c1=tee.cmim_farad(10.0, "tt"),
                corner="tt")
    total, shunt = tee.sized(sens, 12, 17, 11.0)
    assert np.allclose(total, 1.2 - 0.03j)
    assert shunt == pytest.approx(1.5e-15 * 21 + 4 * 40e-18)
    same, none = tee.sized(sens, 10, 20, 10.0)
    assert np.allclose(same, y) and none == 0.0
