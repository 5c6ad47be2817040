"""Verilog-A model of meishift_rf: parameters, runs, fits and the trim search.

The bit modules in model/ hold each bit's ideal network, its inductors and
tracks, and each switch as Ron or Coff with its junctions. Their sizes are
read from the SPICE netlists, the switch and kit figures are fitted from
simulations of one drawn switch, two cap_cmim and one rppd at the run's
corner, and the drawn core's wiring capacitance is read from the extracted
netlist and reduced onto the model's nodes.
"""

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from meishift import centre, measure, network

ROOT = Path(__file__).resolve().parent.parent
CIR = ROOT / "cir"
OSDI = ROOT / "build" / "model"
MODULES = ["bit180", "bit45", "bit22", "bit90", "dcblock"]
FREQS = centre.FREQS
F0_INDEX = int(np.argmin(np.abs(FREQS - centre.F0)))
SWEEP = f"sp lin {len(FREQS)} {FREQS[0] / 1e9:g}g {FREQS[-1] / 1e9:g}g"
NOMINAL = centre.NOMINAL
Z0 = centre.Z0

# the switch whose drawn fingers are fitted, and its gate net in the extracted core
FITTED_SWITCH = ("bit180", "xs_lpa")
FITTED_GATE = "xb180_xs_lpa_gate"
CMIM_SIDES = (10.0, 30.0)  # um, two sizes separate area and edge
RPPD_SIZE = (0.5, 20.0)    # um, the island feed

# nets of the extracted core that are AC ground at the band, and the bodies
# of resistors, which float there
GROUND_NETS = re.compile(r"^(vss|vdd|mid|sel_(hp|lp)\d|trim(180|90)_\d|steady_n|boost_n|sink|xbias_\w+)$")
FLOATING_NETS = re.compile(r"^net_\w+$")

def gates(bit):
    """Gate nets of the six switches of a two-path bit, by module port."""
    names = dict(g_hpa="xs_hpa", g_hpb="xs_hpb", g_lpa="xs_lpa", g_lpb="xs_lpb",
                 g_t0="xtrim_xs0", g_t1="xtrim_xs1", g_t2="xtrim_xs2")
    return {port: f"{bit}_{switch}_gate" for port, switch in names.items()}


# model node of each core net, per module; outside nodes end in _o, and n1 to
# n3 are the outside nodes between bits
BITS = {
    "bit180": dict(nodes=dict(a="n_in_o", b="n1", ca="b180_ca", cb="b180_cb", hpa="xb180_hp_a", hpb="xb180_hp_b",
                              hpm="b180_hpm", lpa="b180_lpa", lpm="b180_lpm", lpb="b180_lpb",
                              t0="xb180_xtrim_n0", t1="xb180_xtrim_n1", t2="xb180_xtrim_n2", sel="sel3",
                              **gates("xb180"),
                              trim2="trim180_2", trim1="trim180_1", trim0="trim180_0"),
                   core=["rf_in", "n_in", "b180_ca", "b180_cb", "xb180_hp_a", "xb180_hp_b", "b180_hpm", "b180_lpa",
                         "b180_lpm", "b180_lpb", "xb180_xtrim_n0", "xb180_xtrim_n1", "xb180_xtrim_n2", "n1"],
                   ports=("rf_in_o", "n1"), inductors="l180_", blocks=["dcblock_in"]),
    "bit45": dict(nodes=dict(a_o="n1", a="b45_a", b="b45_b", b_o="n2", c="b45_c", t="b45_t", sel="sel1",
                             g_bypass="xb45_xm1_gate", g_tank="xb45_xm2_gate"),
                  core=["b45_a", "b45_b", "b45_c", "b45_t"], ports=("n1", "n2"), inductors="l45_"),
    "bit22": dict(nodes=dict(a_o="n2", a="b22_a", b="b22_b", b_o="n3", c="b22_c", t="b22_t", sel="sel0",
                             g_bypass="xb22_xm1_gate", g_tank="xb22_xm2_gate"),
                  core=["b22_a", "b22_b", "b22_c", "b22_t"], ports=("n2", "n3"), inductors="l22_"),
    "bit90": dict(nodes=dict(a="n3", b="n_out_o", ca="b90_ca", cb="b90_cb", hpa="xb90_hp_a", hpb="xb90_hp_b",
                             hpm="b90_hpm", lpa="b90_lpa", lpm="b90_lpm", lpb="b90_lpb",
                             t0="xb90_xtrim_n0", t1="xb90_xtrim_n1", t2="xb90_xtrim_n2", sel="sel2",
                             **gates("xb90"),
                             trim2="trim90_2", trim1="trim90_1", trim0="trim90_0"),
                  core=["b90_ca", "b90_cb", "xb90_hp_a", "xb90_hp_b", "b90_hpm", "b90_lpa", "b90_lpm", "b90_lpb",
                        "xb90_xtrim_n0", "xb90_xtrim_n1", "xb90_xtrim_n2", "n_out", "rf_out"],
                  ports=("n3", "rf_out_o"), inductors="l90_", blocks=["dcblock_out"]),
}
PORT_ORDER = {
    "bit22": ["a_o", "a", "b", "b_o", "c", "t", "g_bypass", "g_tank", "sel"],
    "bit45": ["a_o", "a", "b", "b_o", "c", "t", "g_bypass", "g_tank", "sel"],
    "bit180": ["a", "b", "ca", "cb", "hpa", "hpb", "hpm", "lpa", "lpm", "lpb", "t0", "t1", "t2",
               "g_hpa", "g_hpb", "g_lpa", "g_lpb", "g_t0", "g_t1", "g_t2", "sel", "trim2", "trim1", "trim0"],
}
PORT_ORDER["bit90"] = PORT_ORDER["bit180"]
DC_BLOCKS = {"in": dict(o="rf_in_o", p="rf_in", n="n_in", n_o="n_in_o"),
             "out": dict(o="rf_out_o", p="rf_out", n="n_out", n_o="n_out_o")}
# state bit of each bit's select line, as in meishift_core
SELECT = {"sel0": 0, "sel1": 1, "sel2": 2, "sel3": 3}


class ModelError(RuntimeError):
    pass


# DESIGN VALUES FROM THE NETLISTS

def subckt_instances(path, name):
    """Instances of one subcircuit as {instance: (nodes, cell, {parameter: text})}."""
    text = Path(path).read_text()
    body = re.search(rf"^\.subckt\s+{name}\b.*?\n(.*?)^\.ends", text, re.S | re.M | re.I)
    if not body:
        raise ModelError(f"{path}: no subcircuit {name}")
    lines = re.sub(r"\n\+", " ", body.group(1)).splitlines()
    instances = {}
    for line in lines:
        line = line.split(";")[0].strip()
        if not line.lower().startswith("x"):
            continue
        words = line.split()
        positional = [w for w in words[1:] if "=" not in w]
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        instances[words[0]] = (positional[:-1], positional[-1], params)
    return instances


def micron(text, defaults=None):
    """A size such as 12.72u, or {wu} or {2*wu} of a subcircuit default, in um."""
    text = text.strip()
    match = re.fullmatch(r"\{(?:(\d+)\*)?(\w+)\}", text)
    if match:
        if not defaults or match.group(2) not in defaults:
            raise ModelError(f"size {text} refers to an unknown parameter")
        return float(match.group(1) or 1) * micron(defaults[match.group(2)])
    match = re.fullmatch(r"([0-9.]+(?:e-?\d+)?)u", text)
    if not match:
        raise ModelError(f"size {text!r} is not in um")
    return float(match.group(1))


def square_side(instance):
    nodes, cell, params = instance
    if cell != "cap_cmim":
        raise ModelError(f"expected a cap_cmim, found {cell}")
    w, l = micron(params["w"]), micron(params["l"])
    if abs(w - l) > 1e-9:
        raise ModelError(f"cap_cmim of {w} by {l} um: the model draws square capacitors")
    return w


def squares(instance):
    nodes, cell, params = instance
    if cell != "rppd":
        raise ModelError(f"expected an rppd, found {cell}")
    return micron(params["l"]) / micron(params["w"])


def width(instance, defaults=None):
    nodes, cell, params = instance
    if cell != "rfsw":
        raise ModelError(f"expected an rfsw, found {cell}")
    return micron(params["w"], defaults)


def same(values, what):
    if max(values) - min(values) > 1e-9:
        raise ModelError(f"{what} differ ({', '.join(f'{v:g}' for v in values)}), the model takes them equal")
    return values[0]


def trim_sizes(cir=CIR):
    text = (Path(cir) / "trimcap.sp").read_text()
    header = re.search(r"^\.subckt\s+trimcap\s+.*$", text, re.M)
    defaults = dict(re.findall(r"(\w+)=(\S+)", header.group(0))) if header else {}
    bank = subckt_instances(Path(cir) / "trimcap.sp", "trimcap")
    units = [square_side(bank[name]) for name in ("xc0a", "xc1a", "xc1b", "xc2a", "xc2b", "xc2c", "xc2d")]
    unit_widths = [width(bank[f"xs{k}"], defaults) / 2 ** k for k in range(3)]
    feeds = [squares(bank[f"xr{k}"]) for k in range(3)]
    return dict(side_unit=same(units, "trim unit capacitors"), w_unit=same(unit_widths, "trim switch widths a unit"),
                feed_squares=same(feeds, "trim feeds"))


def design_parameters(cir=CIR, rf_netlist=centre.RF_NETLIST):
    """Parameters of every module instance, by instance name, from the SPICE netlists."""
    cir = Path(cir)
    rf = centre.read_rf_netlist(rf_netlist)
    values = rf["values"]
    tracks = {core.removesuffix("_pin"): (r, l) for core, _, r, l in rf["tracks"]}
    core = subckt_instances(cir / "meishift_core.sp", "meishift_core")
    leads = lead_values(rf_netlist)

    def track(pin, name):
        if pin not in tracks:
            raise ModelError(f"core pin {pin} has no track branch in {rf_netlist}")
        r, l = tracks[pin]
        return {f"r_{name}": r, f"l_{name}": l}

    params = {}
    for name in ("bit180", "bit90"):
        bit = subckt_instances(cir / f"{name}.sp", name)
        prefix = name[3:]
        p = dict(w_hp=same([width(bit["xs_hpa"]), width(bit["xs_hpb"])], f"{name} high-pass switches"),
                 w_lp=same([width(bit["xs_lpa"]), width(bit["xs_lpb"])], f"{name} low-pass switches"),
                 side_hp=same([square_side(bit["xc_hpa"]), square_side(bit["xc_hpb"])], f"{name} high-pass capacitors"),
                 side_lpa=same([square_side(bit["xc_lpa"]), square_side(bit["xc_lpb"])], f"{name} end capacitors"),
                 l_port=values[f"l{prefix}_port"], l_hp=values[f"l{prefix}_hp"], l_lp=values[f"l{prefix}_lp"],
                 **trim_sizes(cir))
        if name == "bit180":
            p["side_lpm"] = square_side(bit["xc_lpm"])
            p["island_squares"] = squares(core["xri_1"])
            p["feed_squares"] = same([squares(bit[n]) for n in ("xr_hpa", "xr_hpb", "xr_lp")] + [p["feed_squares"]],
                                     "bit180 feeds")
        else:
            p["hp_feed_squares"] = same([squares(bit["xr_hpa"]), squares(bit["xr_hpb"])], "bit90 high-pass feeds")
            p["feed_squares"] = same([squares(bit["xr_lp"]), p["feed_squares"]], "bit90 feeds")
        for pin in ("ca", "cb", "hpm", "lpa", "lpm", "lpb"):
            p.update(track(f"b{prefix}_{pin}", pin))
        params[name] = p
    for name in ("bit22", "bit45"):
        bit = subckt_instances(cir / f"{name}.sp", name)
        prefix = name[3:]
        p = dict(w_bypass=width(bit["xm1"]), w_tank=width(bit["xm2"]), side_shunt=square_side(bit["xc1"]),
                 l_series=values[f"l{prefix}_1"], l_tank=values[f"l{prefix}_2"])
        for side in ("a", "b"):
            coil = f"l{prefix}_p{side}"
            if coil not in values:
                raise ModelError(f"{rf_netlist}: port inductor {coil} of {name} is not set")
            p[f"l_port_{side}"] = values[coil]
        for pin in ("a", "b", "c", "t"):
            p.update(track(f"b{prefix}_{pin}", pin))
        params[name] = p
    for end, instance, island in (("in", "xcb_in", "xri_in"), ("out", "xcb_out", "xri_out")):
        params[f"dcblock_{end}"] = dict(side=square_side(core[instance]), island_squares=squares(core[island]),
                                        **track(f"rf_{end}", "o"), **track(f"n_{end}", "n"))
    for p in params.values():
        p.update(leads)
    return params


def lead_values(rf_netlist=centre.RF_NETLIST):
    """Capacitance and inductance of the connections in ind_wired, at wire=1, from its end a.

    The bit modules take both ends equal.
    """
    try:
        leads = centre.read_leads(Path(rf_netlist).read_text(), rf_netlist)
    except centre.CentreError as error:
        raise ModelError(str(error)) from None
    return dict(c_lead=leads["c_a"], l_lead=leads["l_a"])


# LAYOUT CAPACITANCE

def core_nodes():
    """Core nets of the model: RF nodes and switch gates."""
    nodes = [n for bit in BITS.values() for n in bit["core"]]
    return nodes + [n for bit in BITS.values() for port, n in bit["nodes"].items() if port.startswith("g_")]


def layout_capacitance(netlist):
    """Wiring capacitance of an extracted core, reduced onto the model's core nodes.

    Nets that float at the band (gates behind their rppd, resistor bodies)
    are eliminated from the capacitance matrix, and AC-ground nets merge into
    vss. Returns {(a, b): farad}, with b = "0" for the capacitance to vss, and
    an empty dict for a schematic netlist, which has no wiring capacitance.
    """
    text = Path(netlist).read_text()
    caps = []
    for line in text.splitlines():
        if re.match(r"^C\w*\s", line):
            words = line.split()
            if len(words) < 4:
                raise ModelError(f"{netlist}: capacitor line {line!r} is short")
            try:
                caps.append((words[1], words[2], float(words[3])))
            except ValueError:
                raise ModelError(f"{netlist}: capacitor line {line!r} has no value") from None
    if not caps:
        return {}
    kept = core_nodes()

    nets = sorted({n for a, b, _ in caps for n in (a, b)})
    floating = [n for n in nets if n not in kept and FLOATING_NETS.match(n)]
    unknown = [n for n in nets if n not in kept and n not in floating and not GROUND_NETS.match(n)]
    if unknown:
        raise ModelError(f"{netlist}: nets the model does not place: {', '.join(unknown[:8])}")
    order = kept + floating
    index = {n: i for i, n in enumerate(order)}
    matrix = np.zeros((len(order), len(order)))
    for a, b, farad in caps:
        for p, q, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if p in index and q in index:
                matrix[index[p], index[q]] += sign * farad
    k = len(kept)
    reduced = matrix[:k, :k] - matrix[:k, k:] @ np.linalg.solve(matrix[k:, k:], matrix[k:, :k])
    result = {}
    for i, a in enumerate(kept):
        ground = reduced[i].sum()
        if abs(ground) > 1e-19:
            result[(a, "0")] = float(ground)
        for j in range(i + 1, k):
            if abs(reduced[i, j]) > 1e-19:
                result[(a, kept[j])] = float(-reduced[i, j])
    return result


# PRIMITIVE FITS AT THE CORNER

def switch_fingers(netlist, gate=FITTED_GATE):
    """Device lines of one drawn switch in an extracted netlist, with its nodes named p, n, g."""
    fingers = []
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) > 5 and words[0].upper().startswith("X") and words[2] == gate and words[5] == "sg13_lv_nmos":
            fingers.append(words)
    if not fingers:
        return None
    terminals = sorted({fingers[0][1], fingers[0][3]})
    rename = {terminals[0]: "p", terminals[1]: "n", gate: "g", "vss": "vss"}
    lines, total = [], 0.0
    for words in fingers:
        if {words[1], words[3]} != set(terminals) or words[4] != "vss":
            raise ModelError(f"finger {words[0]} of {gate} does not join {terminals[0]} and {terminals[1]}")
        params = dict(w.split("=", 1) for w in words[6:] if "=" in w)
        total += micron(params["w"]) * float(params.get("m", 1)) * float(params.get("nf", 1))
        lines.append(" ".join([words[0], rename[words[1]], "g", rename[words[3]], "vss"] + words[5:]))
    return lines, total


def schematic_switch(cir=CIR, bit=FITTED_SWITCH):
    """The same switch from the schematic: one rfsw device line and its width."""
    instance = subckt_instances(Path(cir) / f"{bit[0]}.sp", bit[0])[bit[1]]
    nodes, cell, params = instance
    device = subckt_instances(Path(cir) / "rfsw.sp", "rfsw")["xm"]
    ng = params.get("ng", "1")
    line = f"xm p g n vss sg13_lv_nmos w={params['w']} l={device[2]['l']} ng={ng}"
    return [line], micron(params["w"])


def gate_feed(cir=CIR):
    nodes, cell, params = subckt_instances(Path(cir) / "rfsw.sp", "rfsw")["xrg"]
    return f"xrg ctl g vss rppd w={params['w']} l={params['l']}"


def gate_squares(cir=CIR):
    return squares(subckt_instances(Path(cir) / "rfsw.sp", "rfsw")["xrg"])


# a model card that ngspice does not take is only a warning, so these fail too
MODEL_ERRORS = centre.NGSPICE_ERRORS + r"|could not|unknown (model|subckt|parameter)|unrecognized parameter"


def run(deck_text, name, workdir, timeout=600):
    return centre.run_deck(deck_text, name, workdir, timeout, MODEL_ERRORS)


def read_s(path, ports):
    """S (nfreq, ports, ports) from a wrdata file of S_i_j in row-major order."""
    count = ports * ports
    data = measure.read_wrdata(path, 3 * count)
    if data.shape[0] != len(FREQS) or not np.allclose(data[:, 0], FREQS, rtol=1e-6):
        raise ModelError(f"{path}: frequencies differ from the sweep")
    s = np.empty((len(FREQS), ports, ports), dtype=complex)
    for k in range(count):
        s[:, k // ports, k % ports] = data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2]
    return s


def s_vectors(ports):
    return " ".join(f"S_{i}_{j}" for i in range(1, ports + 1) for j in range(1, ports + 1))


def to_admittance(s):
    identity = np.eye(s.shape[-1])
    return (identity - s) @ np.linalg.inv(identity + s) / Z0


def fit_switch(s_on, s_off, total_um):
    """Switch figures per width from its three-port S (p, n, gate) on and off.

    With the other ports shorted, each off-diagonal admittance is one branch
    of the switch, and each row's sum is the shunt at that port.
    """
    omega = 2 * np.pi * FREQS
    meter = total_um * 1e-6
    figures = {}
    for state, s in (("on", s_on), ("off", s_off)):
        y = to_admittance(s)
        channel = -(y[:, 0, 1] + y[:, 1, 0]) / 2
        to_gate = -(y[:, 0, 2] + y[:, 2, 0] + y[:, 1, 2] + y[:, 2, 1]) / 4
        junction = (y[:, 0].sum(axis=1) + y[:, 1].sum(axis=1)) / 2
        gate = y[:, 2].sum(axis=1)
        figures[f"cj{state}_w"] = float(np.mean(junction.imag / omega) / meter)
        figures[f"cg{state}_w"] = float(np.mean(to_gate.imag / omega) / meter)
        figures[f"cb{state}_w"] = float(np.mean(gate.imag / omega) / meter)
        if state == "on":
            if np.mean(channel.real) < np.mean(np.abs(channel.imag)):
                raise ModelError("the switch's on channel is not resistive")
            figures["ron_w"] = float(np.mean((1 / channel).real) * meter)
        else:
            figures["coff_w"] = float(np.mean(channel.imag / omega) / meter)
    if min(figures.values()) <= 0:
        raise ModelError(f"switch fit gave a value that is not positive: {figures}")
    return figures


def primitive_fit(workdir, header, netlist, vdd, cir=CIR):
    """Switch, cap_cmim and rppd figures at the header's corner.

    The switch is bit180's low-pass switch as drawn, every finger from the
    extracted netlist, or the schematic rfsw when the netlist is a schematic.
    """
    workdir = Path(workdir)
    drawn = switch_fingers(netlist)
    lines, total = drawn if drawn else schematic_switch(cir)
    # the gate is a port too, held at its control level, with its feed beside it
    deck = ["switch at the corner", f".include {header}", "vss vss 0 0", "vctl ctl 0 0", gate_feed(cir), *lines,
            f"vp1 p 0 dc {vdd / 4:.4f} ac 1 portnum=1 z0=50", f"vp2 n 0 dc {vdd / 4:.4f} ac 1 portnum=2 z0=50",
            "vp3 g 0 dc 0 ac 1 portnum=3 z0=50",
            ".control", "set num_threads=1", f"alter vctl dc = {vdd}", f"alter vp3 dc = {vdd}", SWEEP,
            "wrdata switch_on.txt " + s_vectors(3), "alter vctl dc = 0", "alter vp3 dc = 0", SWEEP,
            "wrdata switch_off.txt " + s_vectors(3), "quit 0", ".endc", ".end"]
    run("\n".join(deck) + "\n", "switch", workdir)
    figures = fit_switch(read_s(workdir / "switch_on.txt", 3), read_s(workdir / "switch_off.txt", 3), total)
    figures["gate_squares"] = gate_squares(cir)
    figures["switch_um"] = total

    small, large = CMIM_SIDES
    rw, rl = RPPD_SIZE
    deck = ["passives at the corner", f".include {header}",
            "vc1 c1 0 dc 0 ac 1", f"xc1 c1 0 cap_cmim w={small}u l={small}u",
            "vc2 c2 0 dc 0 ac 1", f"xc2 c2 0 cap_cmim w={large}u l={large}u",
            "vr r 0 dc 0 ac 1", f"xr r 0 0 rppd w={rw}u l={rl}u",
            ".control", "set num_threads=1", "ac lin 1 100meg 100meg", "wrdata passives.txt i(vc1) i(vc2) i(vr)",
            "quit 0", ".endc", ".end"]
    run("\n".join(deck) + "\n", "passives", workdir)
    data = measure.read_wrdata(workdir / "passives.txt", 9)[0]
    omega = 2 * np.pi * 100e6
    c_small, c_large = abs(data[2]) / omega, abs(data[5]) / omega
    resistance = 1 / abs(complex(data[7], data[8]))
    # C = A w l + P 2 (w + l) at two sizes
    matrix = np.array([[small ** 2 * 1e-12, 4 * small * 1e-6], [large ** 2 * 1e-12, 4 * large * 1e-6]])
    area, perimeter = np.linalg.solve(matrix, [c_small, c_large])
    figures.update(cmim_area=float(area), cmim_perimeter=float(perimeter), rppd_square=resistance / (rl / rw))
    if not (1e-3 < area < 2e-3 and 0 <= perimeter < 1e-10 and 150 < figures["rppd_square"] < 400):
        raise ModelError(f"passive fit out of range: {figures}")
    return figures


# MODEL NETLISTS

PHYSICAL = ("ron_w", "coff_w", "cjon_w", "cjoff_w", "cgon_w", "cgoff_w", "cbon_w", "cboff_w", "gate_squares",
            "cmim_area", "cmim_perimeter", "rppd_square")
PASSIVE = ("cmim_area", "cmim_perimeter", "rppd_square")
SCALES = ("hpscale", "lpscale", "rscale", "kscale")
PRIOR = 0.1


def osdi_lines(osdi=OSDI):
    paths = [Path(osdi) / f"{module}.osdi" for module in MODULES]
    missing = [str(p) for p in paths if not p.is_file()]
    if missing:
        raise ModelError(f"compiled model not found: {', '.join(missing)} (make model)")
    return [f"pre_osdi {p}" for p in paths]


def model_card(name, instance, design, primitives, scales=None):
    module = "dcblock" if instance.startswith("dcblock") else instance
    values = dict(design[instance])
    values.update({k: primitives[k] for k in (PASSIVE if module == "dcblock" else PHYSICAL)})
    if scales and instance in scales:
        values.update(scales[instance])
    return f".model {name} {module} " + " ".join(f"{k}={v:.7g}" for k, v in values.items())


def instance_line(name, instance, model_name, rename=lambda node: node):
    if instance.startswith("dcblock"):
        nodes = DC_BLOCKS[instance.split("_")[1]]
        order = [nodes["o"], nodes["p"], nodes["n"], nodes["n_o"]]
    else:
        nodes = BITS[instance]["nodes"]
        order = [nodes[port] for port in PORT_ORDER[instance]]
    return f"N{name} " + " ".join(rename(n) for n in order) + f" vss {model_name}"


def capacitor_lines(layout, keep=lambda a, b: True, rename=lambda node: node, tag="w"):
    lines = []
    for k, ((a, b), farad) in enumerate(sorted(layout.items())):
        ends = keep(a, b)
        if ends is True:
            lines.append(f"c{tag}{k} {rename(a)} {'0' if b == '0' else rename(b)} {farad:.6g}")
        elif ends:
            lines.append(f"c{tag}{k} {rename(ends)} 0 {farad:.6g}")
    return lines


def levels(state, trim180, trim90, vdd=1.2):
    values = {f"sel{bit}": vdd * (state >> bit & 1) for bit in range(4)}
    for name, code in (("trim180", trim180), ("trim90", trim90)):
        values.update({f"{name}_{bit}": vdd * (code >> bit & 1) for bit in range(3)})
    return values


def macro_deck(design, primitives, layout, scales, runs, output, sweep=SWEEP):
    """One deck that sweeps the macro model at each (state, trim180, trim90), appending to one file."""
    instances = ["dcblock_in", "bit180", "bit45", "bit22", "bit90", "dcblock_out"]
    lines = ["meishift model", "vss vss 0 0"]
    for instance in instances:
        lines.append(model_card(f"m_{instance}", instance, design, primitives, scales))
        lines.append(instance_line(instance, instance, f"m_{instance}"))
    lines += capacitor_lines(layout)
    for pin in levels(0, 0, 0):
        lines.append(f"v{pin} {pin} 0 0")
    lines += ["vp1 rf_in_o 0 dc 0 ac 1 portnum=1 z0=50", "vp2 rf_out_o 0 dc 0 ac 1 portnum=2 z0=50",
              ".control", *osdi_lines(), "set num_threads=1", "set appendwrite"]
    for state, trim180, trim90 in runs:
        lines += [f"alter v{pin} dc = {value}" for pin, value in levels(state, trim180, trim90).items()]
        lines += [sweep, f"wrdata {output} " + s_vectors(2), "destroy all"]
    lines += ["quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_runs(path, count, ports=2, freqs=FREQS):
    """S (count, nfreq, ports, ports) from a file that count sweeps appended to."""
    data = measure.read_wrdata(path, 3 * ports * ports)
    if data.shape[0] != count * len(freqs):
        raise ModelError(f"{path}: {data.shape[0]} rows, expected {count} sweeps of {len(freqs)}")
    s = np.empty((count, len(freqs), ports, ports), dtype=complex)
    for k in range(ports * ports):
        values = data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2]
        s[..., k // ports, k % ports] = values.reshape(count, len(freqs))
    frequencies = data[:, 0].reshape(count, len(freqs))
    if not np.allclose(frequencies, freqs[None, :], rtol=1e-6):
        raise ModelError(f"{path}: frequencies differ from the sweep")
    return s


def macro_sweeps(workdir, design, primitives, layout, runs, scales=None, name="macro", freqs=FREQS):
    """S (len(runs), nfreq, 2, 2) of the macro model at each (state, trim180, trim90)."""
    workdir = Path(workdir)
    output = workdir / f"{name}.txt"
    output.unlink(missing_ok=True)
    sweep = f"sp lin {len(freqs)} {freqs[0]:.6g} {freqs[-1]:.6g}"
    run(macro_deck(design, primitives, layout, scales, runs, output.name, sweep), name, workdir)
    return read_runs(output, len(runs), freqs=freqs)


def bits_deck(design, primitives, layout, scales, bit, outputs):
    """One bit model alone, with its own layout capacitance, swept in the reference and shifted states.

    Capacitance from the bit's nodes to another bit's goes to vss, as the
    other pins of the transistor core are shorted when a bit is taken alone.
    """
    spec = BITS[bit]
    core = set(spec["core"]) | {n for port, n in spec["nodes"].items() if port.startswith("g_")}

    def keep(a, b):
        if a in core and (b in core or b == "0"):
            return True
        return a if a in core else b if b in core else None

    lines = [f"meishift {bit} model alone", "vss vss 0 0"]
    for instance in spec.get("blocks", []) + [bit]:
        lines.append(model_card(f"m_{instance}", instance, design, primitives, scales))
        lines.append(instance_line(instance, instance, f"m_{instance}"))
    lines += capacitor_lines(layout, keep)
    controls = [pin for pin in levels(0, 0, 0) if pin in spec["nodes"].values()]
    lines += [f"v{pin} {pin} 0 0" for pin in controls]
    lines += [f"vp{k} {node} 0 dc 0 ac 1 portnum={k} z0=50" for k, node in enumerate(spec["ports"], start=1)]
    lines += [".control", *osdi_lines(), "set num_threads=1"]
    for state, output in zip((0, 15), outputs):
        values = levels(state, NOMINAL, NOMINAL)
        lines += [f"alter v{pin} dc = {values[pin]}" for pin in controls]
        lines += [SWEEP, f"wrdata {output} " + s_vectors(2), "destroy all"]
    lines += ["quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bits_alone(workdir, design, primitives, layout, variants, name="bits", jobs=2):
    """S (len(variants), 4 bits, 2 states, nfreq, 2, 2) of the bit models alone, at trims 4."""
    workdir = Path(workdir)
    tasks = [(v, k, bit) for v in range(len(variants)) for k, bit in enumerate(BITS)]

    def one(task):
        v, k, bit = task
        tag = f"{name}_{bit}_{v}"
        outputs = [f"{tag}_{state}.txt" for state in (0, 1)]
        run(bits_deck(design, primitives, layout, variants[v], bit, outputs), tag, workdir)
        return [read_s(workdir / output, 2) for output in outputs]

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        sweeps = list(pool.map(one, tasks))
    result = np.empty((len(variants), len(BITS), 2, len(FREQS), 2, 2), dtype=complex)
    for (v, k, _), (off, on) in zip(tasks, sweeps):
        result[v, k, 0], result[v, k, 1] = off, on
    return result


# TRANSISTORS ALONE

RF_PORTS = {"bit180": ("rf_in", "n1"), "bit45": ("n1", "n2"), "bit22": ("n2", "n3"), "bit90": ("n3", "rf_out")}
STATE_BIT = {"bit180": 3, "bit22": 0, "bit45": 1, "bit90": 2}


def bit_sparams(states, rf, bit, values=None, extra=()):
    """S (2 states, nfreq, 2, 2) of one bit alone from core admittances (2 states, nfreq, 25, 25).

    The bit keeps its own core pins, track branches and inductors, and every
    other core pin is shorted. values overrides inductor parameters of
    meishift_rf, and extra adds elements outside the core.
    """
    if bit not in BITS:
        raise ModelError(f"unknown bit {bit!r}; the core has {', '.join(BITS)}")
    spec = BITS[bit]
    index = [centre.PINS.index(p) for p in spec["core"] if p in centre.PINS]
    pins = [rf["pins"][i] for i in index]
    tracks = [t for t in rf["tracks"] if t[0] in pins]
    inductors = [i for i in rf["inductors"] if i[2].startswith(spec["inductors"])]
    outside = dict(rf, inductors=inductors, islands=[], tracks=tracks)
    elements = centre.outside_elements(outside, dict(rf["values"], **(values or {})))["elements"] + list(extra)
    y = np.asarray(states)[:, :, index][:, :, :, index]
    if not np.all(np.isfinite(y)):
        raise ModelError(f"{bit}: core admittance is incomplete at its pins")
    return centre.nodal_sparams(y, pins, elements, RF_PORTS[bit])


def transistor_bit(core, rf, bit, trims=(NOMINAL, NOMINAL), values=None):
    """S (2 states, nfreq, 2, 2) of one bit of a core set alone, reference state first."""
    states = core["states"] + core["trim180"][trims[0]] + core["trim90"][trims[1]]
    return bit_sparams(states[[0, 15]], rf, bit, values)


def transistor_bits(core, rf, trims=(NOMINAL, NOMINAL)):
    """S (4 bits, 2 states, nfreq, 2, 2) of each bit of a core set alone, in the macro's order."""
    return np.array([transistor_bit(core, rf, bit, trims) for bit in BITS])


def cascade_alone(bits, order=tuple(BITS)):
    """S (16, nfreq, 2, 2) of the bits alone in cascade, from S (4 bits in the macro's order, 2 states, ...).

    order names the bits from rf_in to rf_out. bit180 and bit90 alone carry
    the DC blocks at the macro's ports, which stay with them in another order.
    """
    bits = np.asarray(bits)
    if bits.shape[:2] != (len(BITS), 2):
        raise ModelError(f"bits alone need shape ({len(BITS)}, 2, nfreq, 2, 2), got {bits.shape}")
    if sorted(order) != sorted(BITS):
        raise ModelError(f"an order names each of {', '.join(BITS)} once, got {', '.join(order)}")
    index = {bit: k for k, bit in enumerate(BITS)}
    return np.array([network.cascade([bits[index[bit], state >> STATE_BIT[bit] & 1] for bit in order])
                     for state in range(16)])


def step_errors_deg(bits):
    """Phase step of each bit alone against its nominal step, (4 bits, nfreq), from S (4 bits, 2 states, ...)."""
    bits = np.asarray(bits)
    if bits.shape[:2] != (len(BITS), 2):
        raise ModelError(f"bits alone need shape ({len(BITS)}, 2, nfreq, 2, 2), got {bits.shape}")
    steps = phases(bits[:, 1]) - phases(bits[:, 0])
    nominal = np.array([network.BIT_STEP_DEG[bit] for bit in BITS])[:, None]
    return measure.wrap_deg(steps - nominal)


BANKS = {"trim180": ("bit180", 0), "trim90": ("bit90", 1)}


def bank_errors_deg(core, rf, bank, held=(NOMINAL, NOMINAL)):
    """Step error at 16.8 GHz of a bank's bit alone at each of its 8 codes, the other bank held."""
    if bank not in BANKS:
        raise ModelError(f"unknown trim bank {bank!r}; the core has {', '.join(BANKS)}")
    bit, position = BANKS[bank]
    errors = []
    for code in range(8):
        trims = list(held)
        trims[position] = code
        s = transistor_bit(core, rf, bit, tuple(trims))
        step = phases(s[1])[F0_INDEX] - phases(s[0])[F0_INDEX]
        errors.append(measure.wrap_deg(step - network.BIT_STEP_DEG[bit]))
    return np.array(errors)


# FITS AND FIGURES

def bit_residuals(model, transistor):
    """Differences of one bit alone in both states, in degrees or their equivalent.

    S21 phase counts in degrees, S21 magnitude at 0.2 dB a degree and the
    reflections at 0.05 a degree.
    """
    phase = measure.wrap_deg(phases(model) - phases(transistor))
    gain = 20 * np.log10(np.abs(model[..., 1, 0]) / np.abs(transistor[..., 1, 0])) / 0.2
    match = np.concatenate([np.ravel(model[..., i, i] - transistor[..., i, i]) for i in (0, 1)]) / 0.05
    return np.concatenate([np.ravel(phase), np.ravel(gain), match.real, match.imag])


def fit_bits(workdir, design, primitives, layout, transistor, iterations=4, step=0.02, damping=1e-3):
    """Capacitor, Ron and switch capacitance scales of each bit, fitted to its transistors alone.

    Gauss-Newton on the log of the scales, with a forward-difference Jacobian
    from one deck a pass (every bit and perturbation in one circuit).
    """
    x = np.zeros((len(BITS), len(SCALES)))

    def variants(x):
        base = {bit: dict(zip(SCALES, np.exp(x[k]))) for k, bit in enumerate(BITS)}
        out = [base]
        for j, name in enumerate(SCALES):
            out.append({bit: dict(base[bit], **{name: base[bit][name] * np.exp(step)}) for bit in BITS})
        return out

    for iteration in range(iterations):
        s = bits_alone(workdir, design, primitives, layout, variants(x), name=f"fit{iteration}")
        for k in range(len(BITS)):
            r0 = bit_residuals(s[0, k], transistor[k])
            jacobian = np.column_stack([(bit_residuals(s[j + 1, k], transistor[k]) - r0) / step
                                        for j in range(len(SCALES))])
            # a prior of PRIOR on each log scale keeps a scale that the data hardly see near 1
            jacobian = np.vstack([jacobian, np.eye(len(SCALES)) / PRIOR])
            r0 = np.concatenate([r0, x[k] / PRIOR])
            normal = jacobian.T @ jacobian
            delta = np.linalg.solve(normal + damping * np.trace(normal) * np.eye(len(SCALES)), -jacobian.T @ r0)
            x[k] += np.clip(delta, -0.3, 0.3)
    final = bits_alone(workdir, design, primitives, layout, variants(x)[:1], name="fitted")[0]
    scales = {bit: dict(zip(SCALES, np.exp(x[k]))) for k, bit in enumerate(BITS)}
    return scales, final


def phases(s):
    return np.degrees(np.angle(s[..., 1, 0]))


def delta_rms_deg(model_phase, transistor_phase):
    """RMS over states 1 to 15 and the band of model minus transistor phase, each state against its own state 0."""
    model_phase = np.asarray(model_phase, dtype=float)
    transistor_phase = np.asarray(transistor_phase, dtype=float)
    if model_phase.shape != transistor_phase.shape or model_phase.ndim != 2 or model_phase.shape[0] != 16:
        raise ModelError(f"phases need equal shapes (16, nfreq), got {model_phase.shape} and {transistor_phase.shape}")
    if not (np.all(np.isfinite(model_phase)) and np.all(np.isfinite(transistor_phase))):
        raise ModelError("phases are not finite")
    relative = (model_phase - model_phase[0]) - (transistor_phase - transistor_phase[0])
    return float(np.sqrt(np.mean(measure.wrap_deg(relative[1:]) ** 2)))


def bit_delta_deg(model, transistor):
    """RMS over the band of the model's phase step minus the transistors', of one bit alone."""
    step = (phases(model[1]) - phases(model[0])) - (phases(transistor[1]) - phases(transistor[0]))
    return float(np.sqrt(np.mean(measure.wrap_deg(step) ** 2)))


def search(workdir, design, primitives, layout, scales):
    """The macro model's RMS phase error at every trim pair, as an 8 x 8 table, and the best pair."""
    runs = [(state, a, b) for a in range(8) for b in range(8) for state in range(16)]
    s = macro_sweeps(workdir, design, primitives, layout, runs, scales, name="search")
    table = np.empty((8, 8))
    for k, (a, b) in enumerate((a, b) for a in range(8) for b in range(8)):
        table[a, b] = measure.phase_rms_deg(phases(s[16 * k:16 * (k + 1)]))[0]
    return table, measure.best_pair(table, (NOMINAL, NOMINAL))


# PROCEDURES

def corner_parts(workdir, header, netlist, vdd):
    """Everything the model takes at one corner: sizes, fitted primitives and layout capacitance."""
    return dict(design=design_parameters(), primitives=primitive_fit(workdir, header, netlist, vdd),
                layout=layout_capacitance(netlist))


def trim_on_model(workdir, parts, core, rf=None):
    """Trim codes of one part: its bits alone fitted at typical, then the joint search on the model.

    core is the part's transistor core set at typical (centre.core_set), parts
    the model's parts at typical. Returns the codes, the search table and the
    fitted scales with each bit's remaining error.
    """
    rf = rf or centre.read_rf_netlist()
    transistor = transistor_bits(core, rf)
    scales, fitted = fit_bits(workdir, parts["design"], parts["primitives"], parts["layout"], transistor)
    table, codes = search(workdir, parts["design"], parts["primitives"], parts["layout"], scales)
    errors = {bit: bit_delta_deg(fitted[k], transistor[k]) for k, bit in enumerate(BITS)}
    return dict(codes=codes, table=table, scales=scales, fit_errors=errors)


def transistor_table(core, outside):
    """RMS phase error of the transistors at every trim pair, as an 8 x 8 table."""
    return np.array([[centre.figures(centre.sweeps(core, outside, a, b))["rms"] for b in range(8)]
                     for a in range(8)])
