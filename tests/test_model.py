import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from meishift import centre, measure, model

ROOT = Path(__file__).resolve().parent.parent
NFREQ = len(model.FREQS)
OMEGA = 2 * np.pi * model.FREQS


# MODEL AGAINST TRANSISTORS

def ideal_phases(errors):
    return 22.5 * np.arange(16)[:, None] + np.asarray(errors, dtype=float)[:, None] + np.zeros(NFREQ)


def test_equal_rms_of_opposite_sign_is_not_agreement():
    # every shifted state errs by -1.6 deg on the transistors and +1.6 deg on the model
    transistor = ideal_phases([0] + [-1.6] * 15)
    plain = ideal_phases([0] + [1.6] * 15)
    assert measure.phase_rms_deg(transistor)[0] == pytest.approx(measure.phase_rms_deg(plain)[0])
    assert model.delta_rms_deg(plain, transistor) == pytest.approx(3.2, abs=1e-9)
    assert model.delta_rms_deg(transistor, plain) == pytest.approx(3.2, abs=1e-9)


def test_states_with_bit90_set_disagree():
    errors = np.array([1.6 if state & 4 else 0.0 for state in range(16)])
    delta = model.delta_rms_deg(ideal_phases(errors), ideal_phases(-errors))
    assert delta == pytest.approx(3.2 * np.sqrt(8 / 15), abs=1e-9)


def test_each_state_against_its_own_state0():
    # a common offset, even one that wraps, is no disagreement
    transistor = ideal_phases(np.zeros(16))
    assert model.delta_rms_deg(transistor + 170.0, transistor - 175.0) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("bad", ["nan", "states", "shapes"])
def test_delta_fails_on_garbled_phases(bad):
    good = ideal_phases(np.zeros(16))
    other = good.copy()
    if bad == "nan":
        other[4, 3] = np.nan
    elif bad == "states":
        good, other = good[:15], other[:15]
    else:
        other = other[:, :-1]
    with pytest.raises(model.ModelError):
        model.delta_rms_deg(good, other)


def ideal_bits(errors):
    """Matched bits alone, each a pure delay with its nominal step plus an error (deg)."""
    bits = np.zeros((4, 2, NFREQ, 2, 2), dtype=complex)
    for k, bit in enumerate(model.BITS):
        lag = 30.0 + 10 * k
        step = {"bit22": 22.5, "bit45": 45.0, "bit90": 90.0, "bit180": 180.0}[bit] + errors[bit]
        for state, phase in ((0, -lag), (1, step - lag)):
            bits[k, state, :, 1, 0] = bits[k, state, :, 0, 1] = np.exp(1j * np.radians(phase))
    return bits


def test_step_errors_of_bits_alone():
    errors = {"bit22": 0.5, "bit180": -2.0, "bit90": 3.0, "bit45": -1.0}
    found = model.step_errors_deg(ideal_bits(errors))
    assert found == pytest.approx(np.array([[errors[bit]] * NFREQ for bit in model.BITS]), abs=1e-9)


def test_cascade_alone_sets_each_bit_by_its_state_bit():
    errors = {"bit22": 1.0, "bit180": 0.0, "bit90": 0.0, "bit45": -4.0}
    phase_errors = measure.phase_errors_deg(model.phases(model.cascade_alone(ideal_bits(errors))))
    expected = [(1.0 if state & 1 else 0.0) + (-4.0 if state & 2 else 0.0) for state in range(16)]
    assert phase_errors[:, 0] == pytest.approx(expected, abs=1e-9)


def test_matched_cascade_follows_the_bit_arithmetic():
    errors = {"bit22": -1.1, "bit180": -3.2, "bit90": -3.6, "bit45": -5.3}
    cascade = measure.phase_rms_deg(model.phases(model.cascade_alone(ideal_bits(errors))))[0]
    assert cascade == pytest.approx(float(measure.cascade_rms_deg(list(errors.values()))), abs=1e-9)


def test_cascade_order_moves_a_reflection():
    # two mismatched bits next to each other differ from the same bits apart
    bits = ideal_bits({"bit22": 0.0, "bit180": 0.0, "bit90": 0.0, "bit45": 0.0})
    bits[1, :, :, 0, 0] = bits[1, :, :, 1, 1] = 0.3
    bits[2, :, :, 0, 0] = bits[2, :, :, 1, 1] = 0.3
    together = model.phases(model.cascade_alone(bits))
    apart = model.phases(model.cascade_alone(bits, ("bit22", "bit180", "bit45", "bit90")))
    assert np.abs(measure.wrap_deg(together - apart)).max() > 1.0
    with pytest.raises(model.ModelError):
        model.cascade_alone(bits, ("bit22", "bit22", "bit90", "bit45"))


def test_bank_errors_follow_their_own_bank(monkeypatch):
    # bit180 steps 0.4 deg a trim180 code, bit90 0.3 deg a trim90 code, both nulled at code 3
    def bit_alone(core, rf, bit, trims):
        errors = {"bit22": 0.0, "bit45": 0.0, "bit180": 0.4 * (trims[0] - 3), "bit90": -0.3 * (trims[1] - 3)}
        return ideal_bits(errors)[list(model.BITS).index(bit)]

    monkeypatch.setattr(model, "transistor_bit", bit_alone)
    assert model.bank_errors_deg(None, None, "trim180", (5, 1)) == pytest.approx(0.4 * (np.arange(8) - 3))
    assert model.bank_errors_deg(None, None, "trim90", (5, 1)) == pytest.approx(-0.3 * (np.arange(8) - 3))
    with pytest.raises(model.ModelError):
        model.bank_errors_deg(None, None, "trim45")


def test_bits_alone_fail_on_a_wrong_shape():
    with pytest.raises(model.ModelError):
        model.cascade_alone(np.zeros((3, 2, NFREQ, 2, 2), dtype=complex))
    with pytest.raises(model.ModelError):
        model.step_errors_deg(np.zeros((4, 1, NFREQ, 2, 2), dtype=complex))


def test_bit_delta_of_a_step_offset():
    s = np.zeros((2, NFREQ, 2, 2), dtype=complex)
    s[0, :, 1, 0] = 0.5
    s[1, :, 1, 0] = 0.5 * np.exp(1j * np.radians(-90.0))
    shifted = s.copy()
    shifted[1, :, 1, 0] *= np.exp(1j * np.radians(2.0))
    assert model.bit_delta_deg(shifted, s) == pytest.approx(2.0, abs=1e-9)
    assert model.bit_delta_deg(s, shifted) == pytest.approx(2.0, abs=1e-9)


# SWITCH FIT

def switch_sparams(ron, coff, cj, cg, cb, on):
    """Three-port S of an ideal switch: channel, terminals to gate and to vss, gate to vss."""
    y = np.zeros((NFREQ, 3, 3), dtype=complex)
    channel = 1 / ron if on else 1j * OMEGA * coff
    branches = [(0, 1, channel), (0, 2, 1j * OMEGA * cg), (1, 2, 1j * OMEGA * cg)]
    shunts = [1j * OMEGA * cj, 1j * OMEGA * cj, 1j * OMEGA * cb]
    for i, j, admittance in branches:
        y[:, i, i] += admittance
        y[:, j, j] += admittance
        y[:, i, j] -= admittance
        y[:, j, i] -= admittance
    for i, admittance in enumerate(shunts):
        y[:, i, i] += admittance
    identity = np.eye(3)
    return (identity - model.Z0 * y) @ np.linalg.inv(identity + model.Z0 * y)


def test_switch_fit_known_answer():
    width = 100.0
    on = switch_sparams(8.0, 0.0, 25e-15, 70e-15, 2e-15, True)
    off = switch_sparams(8.0, 3e-15, 20e-15, 45e-15, 7e-15, False)
    figures = model.fit_switch(on, off, width)
    meter = width * 1e-6
    assert figures["ron_w"] == pytest.approx(8.0 * meter, rel=1e-6)
    assert figures["coff_w"] == pytest.approx(3e-15 / meter, rel=1e-6)
    assert figures["cjon_w"] == pytest.approx(25e-15 / meter, rel=1e-6)
    assert figures["cjoff_w"] == pytest.approx(20e-15 / meter, rel=1e-6)
    assert figures["cgon_w"] == pytest.approx(70e-15 / meter, rel=1e-6)
    assert figures["cgoff_w"] == pytest.approx(45e-15 / meter, rel=1e-6)
    assert figures["cboff_w"] == pytest.approx(7e-15 / meter, rel=1e-6)


def test_switch_fit_fails_on_swapped_states():
    on = switch_sparams(8.0, 0.0, 25e-15, 70e-15, 2e-15, True)
    off = switch_sparams(8.0, 3e-15, 20e-15, 45e-15, 7e-15, False)
    with pytest.raises(model.ModelError, match="not resistive"):
        model.fit_switch(off, on, 100.0)


# LAYOUT CAPACITANCE

def test_layout_reduction_known_answer(tmp_path):
    # 2 fF and 6 fF in series through a resistor body, 3 fF from b180_lpa to a select line
    netlist = tmp_path / "core.spice"
    netlist.write_text(".subckt meishift_core b180_ca b180_lpa\n"
                       "C0 b180_ca net_7_n12 2e-15\nC1 net_7_n12 b180_lpa 6e-15\n"
                       "C2 b180_lpa sel_lp3 3e-15\nC3 xb180_xs_lpa_gate b180_ca 1e-15\n.ends\n")
    caps = model.layout_capacitance(netlist)
    assert caps[("b180_ca", "b180_lpa")] == pytest.approx(1.5e-15, rel=1e-9)
    assert caps[("b180_lpa", "0")] == pytest.approx(3e-15, rel=1e-9)
    assert caps[("b180_ca", "xb180_xs_lpa_gate")] == pytest.approx(1e-15, rel=1e-9)
    assert ("b180_ca", "0") not in caps


@pytest.mark.parametrize("line", ["C0 b180_ca strange_net 1e-15", "C0 b180_ca vss", "C0 b180_ca vss 1f5"])
def test_layout_reduction_fails_on_unknown_or_garbled(tmp_path, line):
    netlist = tmp_path / "core.spice"
    netlist.write_text(f".subckt meishift_core b180_ca\n{line}\n.ends\n")
    with pytest.raises(model.ModelError):
        model.layout_capacitance(netlist)


def test_schematic_has_no_layout_capacitance():
    assert model.layout_capacitance(ROOT / "cir" / "meishift_core.sp") == {}


# SIZES FROM THE NETLISTS

def test_design_parameters_read_the_netlists():
    design = model.design_parameters()
    assert design["bit180"]["w_lp"] == pytest.approx(100.0)
    assert design["bit180"]["side_lpm"] == pytest.approx(6.81)
    assert design["bit90"]["w_unit"] == pytest.approx(4.0)
    assert design["bit90"]["hp_feed_squares"] == pytest.approx(20.0)
    assert design["bit22"]["w_tank"] == pytest.approx(25.0)
    assert design["bit45"]["l_tank"] == pytest.approx(2569e-12)
    assert design["bit45"]["l_port_a"] == pytest.approx(270e-12)
    assert design["bit45"]["l_port_b"] == pytest.approx(269e-12)
    assert design["bit22"]["r_a"] == pytest.approx(1.1)
    assert design["dcblock_in"]["side"] == pytest.approx(36.5)
    assert design["dcblock_out"]["island_squares"] == pytest.approx(10.0)
    assert design["dcblock_in"]["r_n"] == pytest.approx(0.3)
    assert design["bit180"]["island_squares"] == pytest.approx(40.0)
    assert design["bit180"]["c_lead"] == pytest.approx(15e-15)


def test_design_parameters_fail_on_unequal_arms(tmp_path):
    cir = tmp_path / "cir"
    shutil.copytree(ROOT / "cir", cir)
    text = (cir / "bit90.sp").read_text()
    drawn = "xs_hpb hp_b cb sel_hp vss rfsw w=40u"
    assert drawn in text
    (cir / "bit90.sp").write_text(text.replace(drawn, "xs_hpb hp_b cb sel_hp vss rfsw w=71.5u"))
    with pytest.raises(model.ModelError, match="bit90 high-pass switches differ"):
        model.design_parameters(cir)


# VERILOG-A AGAINST SPICE

def run_sp(deck, workdir, ports):
    (workdir / "check.sp").write_text(deck)
    status = subprocess.run(["ngspice", "-b", "check.sp"], cwd=workdir, capture_output=True, text=True, timeout=120)
    assert status.returncode == 0, status.stdout + status.stderr
    return model.read_s(workdir / "check.txt", ports)


def test_coil_against_an_ideal_inductor(tmp_path):
    (tmp_path / "coil.va").write_text(
        '`include "disciplines.vams"\n`include "constants.vams"\n'
        f'`include "{ROOT}/model/elements.vams"\n'
        "module coil(a, b, vss);\n  inout a, b, vss;\n  electrical a, b, vss;\n  `PASSIVE_PARAMETERS\n"
        "  analog begin\n    `COIL(a, b, 500e-12)\n  end\nendmodule\n")
    status = subprocess.run(["openvaf", "coil.va"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert status.returncode == 0, status.stdout + status.stderr
    resistance = 2 * np.pi * 16.8e9 * 500e-12 / 12
    deck = ["coil check", "vss vss 0 0", ".model mcoil coil", "n1 a vss vss mcoil",
            f"l1 b x {500e-12 + 2 * 20.001e-12}", f"r1 x 0 {resistance}",
            "vp1 a 0 dc 0 ac 1 portnum=1 z0=50", "vp2 b 0 dc 0 ac 1 portnum=2 z0=50",
            ".control", "pre_osdi coil.osdi", model.SWEEP, "wrdata check.txt " + model.s_vectors(2), ".endc", ".end"]
    s = run_sp("\n".join(deck) + "\n", tmp_path, 2)
    assert np.allclose(s[:, 0, 0], s[:, 1, 1], atol=1e-9)
    # a 500 pH coil is far from a short, so a factor of 2 would show
    assert abs(s[15, 0, 0]) > 0.3


def test_bit22_module_against_its_spice_network(tmp_path):
    """The compiled bit22 against the same network of SPICE elements, reference state."""
    figures = dict(ron_w=1.25e-3, coff_w=0.02e-9, cjon_w=0.22e-9, cjoff_w=0.2e-9, cgon_w=0.7e-9,
                   cgoff_w=0.47e-9, cbon_w=0.02e-9, cboff_w=0.07e-9, gate_squares=80,
                   cmim_area=1.5e-3, cmim_perimeter=40e-12, rppd_square=257.0)
    design = model.design_parameters()["bit22"]
    card = " ".join(f"{k}={v:.7g}" for k, v in {**design, **figures}.items())
    bypass, tank = design["w_bypass"] * 1e-6, design["w_tank"] * 1e-6
    shunt = 1.5e-3 * design["side_shunt"] ** 2 * 1e-12 + 40e-12 * 4 * design["side_shunt"] * 1e-6
    gate = 1 / (257.0 * 80)

    def coil(name, p, n, henry):
        r = 2 * np.pi * 16.8e9 * henry / 12
        return [f"l{name} {p} x{name} {henry + 2 * design['l_lead']}", f"r{name} x{name} {n} {r}",
                f"c{name}p {p} 0 {design['c_lead']}", f"c{name}n {n} 0 {design['c_lead']}"]

    def track(name, p, n):
        return [f"rt{name} {p} y{name} {design['r_' + name]}", f"lt{name} y{name} {n} {design['l_' + name]}"]

    spice = ["* bypass off, tank switch on",
             f"cm1 a b {figures['coff_w'] * bypass}", f"cga a g1 {figures['cgoff_w'] * bypass}",
             f"cgb b g1 {figures['cgoff_w'] * bypass}", f"cg1 g1 0 {figures['cboff_w'] * bypass}",
             f"rg1 g1 0 {1 / gate}", f"cja a 0 {figures['cjoff_w'] * bypass}",
             f"cjb b 0 {figures['cjoff_w'] * bypass}",
             f"rm2 c t {figures['ron_w'] / tank}", f"cgc c g2 {figures['cgon_w'] * tank}",
             f"cgt t g2 {figures['cgon_w'] * tank}", f"cg2 g2 0 {figures['cbon_w'] * tank}",
             f"rg2 g2 0 {1 / gate}", f"cjc c 0 {figures['cjon_w'] * tank}",
             f"cjt t 0 {figures['cjon_w'] * tank + shunt}",
             *coil("0", "a_o", "a_p", design["l_port_a"]), *coil("1", "a_p", "c_o", design["l_series"]),
             *coil("2", "c_o", "b_p", design["l_series"]), *coil("3", "c_o", "t_o", design["l_tank"]),
             *coil("4", "b_p", "b_o", design["l_port_b"]),
             *track("a", "a_p", "a"), *track("b", "b", "b_p"), *track("c", "c", "c_o"), *track("t", "t", "t_o")]
    deck = ["bit22 check", "vss vss 0 0", "vsel sel 0 0", f".model mbit bit22 {card}",
            "n1 a2_o a2 b2 b2_o c2 t2 g12 g22 sel vss mbit", *spice,
            "vp1 a_o 0 dc 0 ac 1 portnum=1 z0=50", "vp2 b_o 0 dc 0 ac 1 portnum=2 z0=50",
            "vp3 a2_o 0 dc 0 ac 1 portnum=3 z0=50", "vp4 b2_o 0 dc 0 ac 1 portnum=4 z0=50",
            ".control", f"pre_osdi {model.OSDI / 'bit22.osdi'}", model.SWEEP,
            "wrdata check.txt " + model.s_vectors(4), ".endc", ".end"]
    s = run_sp("\n".join(deck) + "\n", tmp_path, 4)
    assert np.allclose(s[:, 3, 2], s[:, 1, 0], atol=1e-6)
    assert np.allclose(s[:, 2, 2], s[:, 0, 0], atol=1e-6)


# TRIM ON THE MODEL

EXTRACTED = ROOT / "build" / "extracted" / "meishift_core.spice"


def trim_codes(workdir, netlist):
    """Codes that the model chooses for a transistor core netlist at tt."""
    workdir.mkdir()
    text, vdd = centre.corner_header("tt")
    (workdir / "header.spice").write_text(text)
    centre.write_spiceinit(workdir)
    core = centre.core_set(workdir, workdir / "header.spice", netlist, vdd)
    parts = model.corner_parts(workdir, workdir / "header.spice", netlist, vdd)
    return model.trim_on_model(workdir, parts, core)["codes"]


def test_a_planted_capacitor_moves_the_chosen_code(tmp_path):
    """bit180's centre capacitor at 62 fF and 78 fF instead of 70 fF, in a copy of the extracted core.

    The model keeps its netlist sizes, so only the fit to the transistors can
    move the code: a smaller capacitor must take more trim, a larger one less.
    """
    assert EXTRACTED.is_file(), "the extracted core is missing: make extract"
    text = EXTRACTED.read_text()
    pattern = r"^(X\w+ b180_lpm vss cap_cmim) l=6.81u w=6.81u"
    assert len(re.findall(pattern, text, re.M)) == 1
    netlists = {}
    for name, side in (("nominal", "6.81u"), ("small", "6.4u"), ("large", "7.2u")):
        netlists[name] = tmp_path / f"{name}.spice"
        netlists[name].write_text(re.sub(pattern, rf"\1 l={side} w={side}", text, flags=re.M))
    with ThreadPoolExecutor(max_workers=3) as pool:
        codes = dict(zip(netlists, pool.map(lambda item: trim_codes(tmp_path / item[0], item[1]),
                                            netlists.items())))
    assert codes["small"][0] > codes["nominal"][0] > codes["large"][0]

    # the transient benches drive the nominal part's codes
    assert deck_trims(ROOT / "benches" / "function.sp") == codes["nominal"]
    assert deck_trims(ROOT / "benches" / "compress.sp") == codes["nominal"]


def deck_trims(path):
    """Trim codes that a bench deck drives: trim pins on vio or a buffer from vdd are high."""
    text = path.read_text()
    codes = []
    for bank, names in (("180", ("t180_{}", "trim180_{}")), ("90", ("t90_{}", "trim90_{}"))):
        code = 0
        for bit in range(3):
            high = [re.search(rf"^r{name.format(bit)} vio {name.format(bit)} ", text, re.M)
                    or re.search(rf"^x\w+ {name.format(bit)} vdd vdd (?:0|vss) sg13g2_buf_1", text, re.M)
                    for name in names]
            code |= int(any(high)) << bit
        codes.append(code)
    return tuple(codes)
