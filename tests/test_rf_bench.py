import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import rf  # noqa: E402
from rf import BenchError  # noqa: E402
from meishift import centre, measure, model  # noqa: E402

CASES = Path(__file__).parent / "cases"
NFREQ = 31
F0_INDEX = 15     # 16.8 GHz in 15.3 to 18.3 GHz
STATES = np.arange(16)


def two_port(s11, s21, s12, s22):
    s = np.empty((NFREQ, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = (np.broadcast_to(x, NFREQ) for x in (s11, s21, s12, s22))
    return s


def from_db(db, deg=0.0):
    return 10 ** (np.asarray(db) / 20) * np.exp(1j * np.radians(deg))


# HEADERS

def test_typical_header_of_slow_corner():
    text = (CASES / "rf_header_ss_cold.spice").read_text()
    lines = rf.typical_header(text).splitlines()
    assert [line.split()[-1] for line in lines[1:7]] == ["mos_tt", "mos_tt", "res_typ", "cap_typ",
                                                          "hbt_typ", "dio_tt"]
    assert lines[0] == "* ss_cold"
    assert lines[8] == ".option seed=1 method=gear reltol=1e-4"
    assert lines[9:] == [".temp 27", ".param vdd=1.2"]


def test_typical_header_keeps_mismatch():
    text = (CASES / "rf_header_ss_mismatch.spice").read_text()
    typical = rf.typical_header(text)
    lines = typical.splitlines()
    assert [line.split()[-1] for line in lines[1:7]] == ["mos_tt_mismatch", "mos_tt_mismatch",
                                                          "res_typ_mismatch", "cap_typ_mismatch",
                                                          "hbt_typ_mismatch", "dio_tt"]
    assert ".option seed=3 method=gear reltol=1e-4" in lines
    assert ".temp 27" in lines and ".temp 85" not in lines
    assert rf.header_vdd(typical) == 1.2
    assert rf.typical_header(typical) == typical


@pytest.mark.parametrize("missing", ["cornerCAP", "cornerMOS", ".temp", ".param vdd"])
def test_typical_header_fails_without_a_line(missing):
    text = (CASES / "rf_header_ss_cold.spice").read_text()
    cut = "\n".join(line for line in text.splitlines() if missing not in line)
    with pytest.raises(BenchError, match="no line matching"):
        rf.typical_header(cut)


def test_header_vdd():
    assert rf.header_vdd((CASES / "rf_header_ss_cold.spice").read_text()) == 1.14
    assert rf.header_vdd("* ff\n.temp 85\n.param vdd = 1.26\n.param vddio=3.3\n") == 1.26
    with pytest.raises(BenchError, match="vdd"):
        rf.header_vdd("* tt\n.temp 27\n.param vddio=1.2\n")


# STATE DRIVE

def test_control_levels_of_1001():
    levels = rf.control_levels(0b1001, 6, 1)
    assert set(levels) == set(rf.CONTROLS)
    assert levels == {
        "sel_hp3": True, "sel_hp2": False, "sel_hp1": False, "sel_hp0": True,
        "sel_lp3": False, "sel_lp2": True, "sel_lp1": True, "sel_lp0": False,
        "trim180_2": True, "trim180_1": True, "trim180_0": False,
        "trim90_2": False, "trim90_1": False, "trim90_0": True,
        "steady_n": False, "boost_n": True, "sink": False,
    }


def test_control_levels_bit_order():
    levels = rf.control_levels(0b0011, 4, 4)
    assert [levels[f"sel_hp{bit}"] for bit in range(4)] == [True, True, False, False]
    assert [levels[f"sel_lp{bit}"] for bit in range(4)] == [False, False, True, True]


# SWEEP FILES

def test_read_sweep_columns(tmp_path):
    rows = []
    for f in (15.3e9, 15.4e9):
        rows.append(f"{f} 0.1 0.2 {f} 0.3 -0.4 {f} 0.5 0.6 {f} -0.7 0.8")
    path = tmp_path / "state00.txt"
    path.write_text("\n".join(rows) + "\n")
    freqs, s = rf.read_sweep(path)
    assert list(freqs) == [15.3e9, 15.4e9]
    assert s.shape == (2, 2, 2)
    assert s[1, 0, 0] == 0.1 + 0.2j
    assert s[1, 1, 0] == 0.3 - 0.4j
    assert s[1, 0, 1] == 0.5 + 0.6j
    assert s[1, 1, 1] == -0.7 + 0.8j


def test_read_sweep_fails_on_short_row_or_missing_file(tmp_path):
    path = tmp_path / "state00.txt"
    path.write_text("15.3e9 0.1 0.2 15.3e9 0.3 -0.4 15.3e9 0.5 0.6 15.3e9 -0.7\n")
    with pytest.raises(ValueError, match="11 columns"):
        rf.read_sweep(path)
    with pytest.raises(ValueError, match="no such file"):
        rf.read_sweep(tmp_path / "state01.txt")


# STATE FIGURES

def test_tone_index_of_the_sweep():
    assert rf.SWEEP == "sp lin 31 15.3g 18.3g"
    _, _, points, start, stop = rf.SWEEP.split()
    freqs = np.linspace(float(start.rstrip("g")), float(stop.rstrip("g")), int(points))
    assert freqs[rf.F0_INDEX] == pytest.approx(16.8)
    assert int(points) == NFREQ


def states(loss_state, spare_state, match_first, match_second):
    """S21 at 22.5 deg a state with planted errors, known losses and known matches."""
    slope = -np.linspace(0, 60, NFREQ)
    phase = 50.0 + 22.5 * STATES[:, None] + slope[None, :]
    phase[5] += 4.0
    phase[12, 20] += 8.0
    loss_db = np.where(STATES % 2, -9.0, -8.0)[:, None] * np.ones(NFREQ)
    loss_db[7, 3] = -14.0
    loss_db[loss_state, F0_INDEX] = -10.0
    loss_db[spare_state, F0_INDEX] = -7.0
    s11_db = np.full((16, NFREQ), -20.0)
    s11_db[match_first, 30] = -12.0
    s11_db[match_second, 0] = -13.0
    s22_db = np.full((16, NFREQ), -18.0)
    s22_db[11, 7] = -14.0
    sweeps = np.empty((16, NFREQ, 2, 2), dtype=complex)
    sweeps[:, :, 0, 0] = from_db(s11_db, 30.0)
    sweeps[:, :, 1, 0] = from_db(loss_db, phase)
    sweeps[:, :, 0, 1] = from_db(-30.0, -phase)
    sweeps[:, :, 1, 1] = from_db(s22_db, -70.0)
    return sweeps


@pytest.mark.parametrize("order", [(2, 13, 4, 9), (13, 2, 9, 4)])
def test_state_figures(order):
    figures = rf.state_figures(states(*order))
    assert figures["phase_rms"] == pytest.approx(math.sqrt(5.0), abs=1e-9)
    assert figures["il_worst"] == pytest.approx(10.0, abs=1e-9)
    assert figures["gain_rms"] == pytest.approx(math.sqrt(0.5), abs=1e-9)
    assert figures["s11_worst"] == pytest.approx(-12.0, abs=1e-9)
    assert figures["s22_worst"] == pytest.approx(-14.0, abs=1e-9)
    assert figures["il_band_worst"] == pytest.approx(14.0, abs=1e-9)
    assert figures["il_band_state"] == 7
    assert figures["il_band_ghz"] == pytest.approx(15.6, abs=1e-9)


def test_state_figures_fail_on_a_missing_state():
    with pytest.raises(ValueError, match="16 states"):
        rf.state_figures(states(2, 13, 4, 9)[:15])


# BAND SHAPE

def test_phase_rms_by_freq():
    rms = rf.phase_rms_by_freq(states(2, 13, 4, 9))
    expected = np.ones(NFREQ)
    expected[20] = math.sqrt(5.0)
    assert rms == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("low, high, excess", [(3.0, 2.5, 2.0), (2.5, 3.0, 2.0), (0.5, 0.8, -0.2)])
def test_band_shape(low, high, excess):
    rms = np.full(NFREQ, 1.5)
    rms[rf.F0_INDEX] = 1.0
    rms[0], rms[-1] = low, high
    centre, edge = rf.band_shape(rms)
    assert centre == 1.0
    assert edge == pytest.approx(excess)


@pytest.mark.parametrize("rms", [np.ones(30), np.where(np.arange(NFREQ) == 3, np.nan, 1.0)])
def test_band_shape_fails_on_garbled_input(rms):
    with pytest.raises(BenchError, match="31 finite"):
        rf.band_shape(rms)


def test_read_band_fails_on_another_grid(tmp_path):
    row = "{f} 0.1 0.2 {f} 0.3 -0.4 {f} 0.5 0.6 {f} -0.7 0.8"
    path = tmp_path / "bit90_ref.txt"
    path.write_text("\n".join(row.format(f=f) for f in np.linspace(15.3e9, 18.3e9, NFREQ)) + "\n")
    assert rf.read_band(path).shape == (NFREQ, 2, 2)
    path.write_text("\n".join(row.format(f=f) for f in np.linspace(15.3e9, 18.3e9, 21)) + "\n")
    with pytest.raises(BenchError, match="21 points"):
        rf.read_band(path)
    path.write_text("\n".join(row.format(f=f) for f in np.linspace(15.0e9, 18.0e9, NFREQ)) + "\n")
    with pytest.raises(BenchError, match="expected 31"):
        rf.read_band(path)


# JOINT TRIM SEARCH

PINS = len(centre.PINS)
BARE = dict(pins=centre.PINS, elements=[])


def planted_core(best180, best90):
    """A core whose 16 states step by exactly 22.5 deg, each bank loading one port away from its best code."""
    states = np.zeros((16, NFREQ, PINS, PINS), dtype=complex)
    for k in range(PINS):
        states[:, :, k, k] = 1.0
    for state in range(16):
        s21 = 0.5 * np.exp(1j * np.radians(22.5 * state - 10))
        y = s21 / (1 - s21) / 100
        states[state, :, 0, 0] = states[state, :, 1, 1] = y
        states[state, :, 0, 1] = states[state, :, 1, 0] = -y

    def bank(pin, best):
        deltas = {}
        for code in range(8):
            delta = np.zeros((NFREQ, PINS, PINS), dtype=complex)
            delta[:, pin, pin] = 2e-3j * (code - best)
            deltas[code] = delta
        return deltas

    return dict(states=states, trim180=bank(0, best180), trim90=bank(1, best90))


@pytest.mark.parametrize("best", [(1, 6), (6, 1), (0, 7), (7, 0), (4, 4)])
def test_joint_search_finds_a_planted_pair(best):
    table = model.transistor_table(planted_core(*best), BARE)
    assert measure.best_pair(table) == best
    assert table[best] == pytest.approx(0.0, abs=1e-6)
    others = np.delete(table.ravel(), best[0] * 8 + best[1])
    assert others.min() > 0.05


def test_search_table_fails_on_a_garbled_core():
    core = planted_core(4, 4)
    core["states"][3, 7, 0, 0] = np.nan
    with pytest.raises((ValueError, np.linalg.LinAlgError)):
        model.transistor_table(core, BARE)
    core = planted_core(4, 4)
    del core["trim90"][5]
    with pytest.raises(KeyError):
        model.transistor_table(core, BARE)


def test_best_pair_tie_in_both_banks():
    table = np.full((8, 8), 5.0)
    table[2, 6] = table[6, 2] = table[3, 3] = table[5, 7] = 1.0
    assert measure.best_pair(table) == (3, 3)
    table[4, 5] = 1.0 + 1e-3
    assert measure.best_pair(table) == (3, 3)
    table[4, 5] = 1.0 - 1e-3
    assert measure.best_pair(table) == (4, 5)


@pytest.mark.parametrize("bad", ["nan", "short", "shape"])
def test_best_pair_fails_on_garbled_table(bad):
    table = np.ones((8, 8))
    if bad == "nan":
        table[3, 3] = np.nan
    elif bad == "short":
        table = table[:7]
    else:
        table = table.ravel()
    with pytest.raises(ValueError, match="square"):
        measure.best_pair(table)


def test_nominal_header_drops_mismatch_only():
    text = (CASES / "rf_header_ss_mismatch.spice").read_text()
    nominal = rf.nominal_header(text)
    assert "_mismatch" not in nominal
    assert "cornerMOSlv.lib mos_ss\n" in nominal and "cornerCAP.lib cap_wcs\n" in nominal
    assert ".option seed=3" in nominal and ".temp 85" in nominal
    plain = (CASES / "rf_header_ss_cold.spice").read_text()
    assert rf.nominal_header(plain) == plain
