"""Lumped two-port networks of the four bits, solved by nodal analysis."""

import numpy as np

Z0 = 50.0
F0 = 16.8e9
BAND = np.arange(15.3e9, 18.3e9 + 1.0, 0.1e9)
BIT_STEP_DEG = {"bit180": 180.0, "bit90": 90.0, "bit45": 45.0, "bit22": 22.5}


# SWITCH AND PASSIVE MODELS

class Switch:
    """sg13_lv_nmos switch reduced to Ron, Coff and junction capacitance per um."""

    def __init__(self, ron_ohm_um=1282.0, coff_ff_um=0.165, cj_ff_um=0.28):
        self.ron_ohm_um = ron_ohm_um
        self.coff_ff_um = coff_ff_um
        self.cj_ff_um = cj_ff_um

    def stamp(self, elements, a, b, width_um, on):
        if on:
            elements.append(("R", a, b, self.ron_ohm_um / width_um))
        else:
            elements.append(("C", a, b, self.coff_ff_um * width_um * 1e-15))
        junction = self.cj_ff_um * width_um * 1e-15
        elements.append(("C", a, "0", junction))
        elements.append(("C", b, "0", junction))


class Corner:
    """Capacitor scale, inductor Q and the switch of one corner."""

    def __init__(self, cap_scale=1.0, q=12.0, switch=None, wire=True):
        self.cap_scale = cap_scale
        self.q = q
        self.switch = switch or Switch()
        self.wire = wire


def inductor(elements, a, b, henry, corner, name):
    """ind_q12 with its two estimated wire connections (15 fF and 20 pH each)."""
    resistance = 2 * np.pi * F0 * henry / corner.q if corner.q else 0.0
    if not corner.wire:
        elements.append(("L", a, b, henry, resistance))
        return
    left, right = name + "_l", name + "_r"
    elements.append(("L", a, left, 20e-12, 0.0))
    elements.append(("L", left, right, henry, resistance))
    elements.append(("L", right, b, 20e-12, 0.0))
    for node in (a, b):
        if node != "0":
            elements.append(("C", node, "0", 15e-15))


def capacitor(elements, a, b, farad, corner):
    elements.append(("C", a, b, farad * corner.cap_scale))


def island(elements, node, corner):
    if corner.wire:
        elements.append(("C", node, "0", 5e-15))


# NODAL SOLUTION

def sparams(elements, ports, freqs):
    """S-parameters (nfreq, 2, 2) of a network between two port nodes, 50 ohm."""
    nodes = sorted({n for e in elements for n in e[1:3]} - {"0"})
    order = list(ports) + [n for n in nodes if n not in ports]
    index = {n: i for i, n in enumerate(order)}
    size = len(order)
    result = np.zeros((len(freqs), 2, 2), dtype=complex)
    for k, f in enumerate(freqs):
        omega = 2 * np.pi * f
        y = np.zeros((size, size), dtype=complex)
        for element in elements:
            kind, a, b = element[:3]
            if kind == "R":
                admittance = 1.0 / element[3]
            elif kind == "C":
                admittance = 1j * omega * element[3]
            elif kind == "L":
                admittance = 1.0 / (element[4] + 1j * omega * element[3])
            else:
                raise ValueError(f"unknown element kind {kind}")
            for p, q, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                if p != "0" and q != "0":
                    y[index[p], index[q]] += sign * admittance
        yaa, yab = y[:2, :2], y[:2, 2:]
        yba, ybb = y[2:, :2], y[2:, 2:]
        yport = yaa - yab @ np.linalg.solve(ybb, yba) if size > 2 else yaa
        identity = np.eye(2)
        result[k] = (identity - Z0 * yport) @ np.linalg.inv(identity + Z0 * yport)
    return result


def cascade(s_list):
    """Cascade two-ports given as S (nfreq, 2, 2) through T-parameters."""
    def to_t(s):
        t = np.empty_like(s)
        s21 = s[:, 1, 0]
        det = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
        t[:, 0, 0] = -det / s21
        t[:, 0, 1] = s[:, 0, 0] / s21
        t[:, 1, 0] = -s[:, 1, 1] / s21
        t[:, 1, 1] = 1 / s21
        return t

    def to_s(t):
        s = np.empty_like(t)
        s[:, 0, 0] = t[:, 0, 1] / t[:, 1, 1]
        s[:, 0, 1] = (t[:, 0, 0] * t[:, 1, 1] - t[:, 0, 1] * t[:, 1, 0]) / t[:, 1, 1]
        s[:, 1, 0] = 1 / t[:, 1, 1]
        s[:, 1, 1] = -t[:, 1, 0] / t[:, 1, 1]
        return s

    total = to_t(s_list[0])
    for s in s_list[1:]:
        total = total @ to_t(s)
    return to_s(total)


# BIT NETWORKS

def two_path(values, corner, shifted):
    """Bits 180 and 90: SPDT at both ends, HP tee against LP double pi."""
    v, sw, e = values, corner.switch, []
    for node in ("a", "b", "hp_m", "lp_a", "lp_m", "lp_b"):
        island(e, node, corner)
    # series port inductors turn the common-node capacitance into a line section
    inductor(e, "a", "ca", v["l_port"], corner, "lpa")
    inductor(e, "cb", "b", v["l_port"], corner, "lpb")
    sw.stamp(e, "ca", "hp_a", v["w_hp"], shifted)
    sw.stamp(e, "hp_b", "cb", v["w_hp"], shifted)
    sw.stamp(e, "ca", "lp_a", v["w_lp"], not shifted)
    sw.stamp(e, "lp_b", "cb", v["w_lp"], not shifted)
    capacitor(e, "hp_a", "hp_m", v["c_hp"], corner)
    capacitor(e, "hp_m", "hp_b", v["c_hp"], corner)
    inductor(e, "hp_m", "0", v["l_hp"], corner, "lhp")
    capacitor(e, "lp_a", "0", v["c_end"], corner)
    capacitor(e, "lp_b", "0", v["c_end"], corner)
    capacitor(e, "lp_m", "0", v["c_mid"], corner)
    inductor(e, "lp_a", "lp_m", v["l_lp"], corner, "llpa")
    inductor(e, "lp_m", "lp_b", v["l_lp"], corner, "llpb")
    trim(e, "lp_m", v, corner)
    port_caps(e, v, corner)
    return e


def trim(e, node, v, corner):
    """Binary trim bank: unit cap_cmim behind a switch, nominal code 4."""
    code = v.get("trim_code", 4)
    if "c_unit" not in v:
        return
    for bit in range(3):
        weight = 1 << bit
        tap = f"trim{bit}"
        corner.switch.stamp(e, node, tap, v["w_trim"] * weight, bool(code & weight))
        capacitor(e, tap, "0", v["c_unit"] * weight, corner)


def port_caps(e, v, corner):
    """Extra shunt capacitance at the bit's ports (DC blocks, absorbed parts)."""
    for port in ("a", "b"):
        extra = v.get("c_" + port, 0.0)
        if extra:
            capacitor(e, port, "0", extra, corner)


def resonant(values, corner, shifted):
    """Bits 45 and 22.5: tee of L1 and shunt C1, tank L2 C2 in series with C1."""
    v, sw, e = values, corner.switch, []
    for node in ("a", "b", "c", "t"):
        island(e, node, corner)
    inductor(e, "a", "c", v["l1"], corner, "l1a")
    inductor(e, "c", "b", v["l1"], corner, "l1b")
    sw.stamp(e, "a", "b", v["w_m1"], shifted)
    inductor(e, "c", "t", v["l2"], corner, "l2")
    capacitor(e, "c", "t", v["c2"], corner)
    sw.stamp(e, "c", "t", v["w_m2"], not shifted)
    capacitor(e, "t", "0", v["c1"], corner)
    port_caps(e, v, corner)
    return e


BUILDERS = {"bit180": two_path, "bit90": two_path, "bit45": resonant, "bit22": resonant}


def bit_sparams(name, values, corner, shifted, freqs=BAND):
    return sparams(BUILDERS[name](values, corner, shifted), ("a", "b"), freqs)


def bit_phase_step_deg(name, values, corner, freqs=BAND):
    """Phase lead of the shifted state over the reference state."""
    ref = bit_sparams(name, values, corner, False, freqs)[:, 1, 0]
    shifted = bit_sparams(name, values, corner, True, freqs)[:, 1, 0]
    return np.degrees(np.angle(shifted / ref))
