"""Inductors of meishift_rf re-solved against the core's own admittance.

The core (schematic or extracted) is simulated once per corner, state and trim
code as a 25-port: every RF pin is held by a voltage source and driven in turn,
so each AC run gives one column of its admittance matrix. The inductors, their
leads and the track branches outside the core are then added by nodal analysis,
which is fast enough for a search over the inductances.

Run as ``python3 -m meishift.centre NETLIST`` (``make centre``).
"""

import argparse
import json
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from meishift import measure

ROOT = Path(__file__).resolve().parent.parent
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice"
LIMITS = ROOT / "signoff" / "meishift.limits.toml"
RF_NETLIST = ROOT / "cir" / "meishift_rf.sp"
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FREQS = np.linspace(15.3e9, 18.3e9, 31)
F0 = 16.8e9
Z0 = 50.0
NOMINAL = 4

PINS = ["rf_in", "rf_out", "n_in", "b180_ca", "b180_cb", "b180_hpm", "b180_lpa", "b180_lpm", "b180_lpb", "n1",
        "b22_a", "b22_b", "b22_c", "b22_t", "b45_a", "b45_b", "b45_c", "b45_t",
        "b90_ca", "b90_cb", "b90_hpm", "b90_lpa", "b90_lpm", "b90_lpb", "n_out"]
CONTROLS = ["sel_hp3", "sel_hp2", "sel_hp1", "sel_hp0", "sel_lp3", "sel_lp2", "sel_lp1", "sel_lp0",
            "trim180_2", "trim180_1", "trim180_0", "trim90_2", "trim90_1", "trim90_0", "steady_n", "boost_n", "sink"]

# core pins of each bit, by state bit; a switch or trim bank of a bit changes
# the admittance among these pins alone
BIT_PINS = {3: ["b180_ca", "b180_cb", "b180_hpm", "b180_lpa", "b180_lpm", "b180_lpb"],
            0: ["b22_a", "b22_b", "b22_c", "b22_t"],
            1: ["b45_a", "b45_b", "b45_c", "b45_t"],
            2: ["b90_ca", "b90_cb", "b90_hpm", "b90_lpa", "b90_lpm", "b90_lpb"]}
TRIM_PINS = {"trim180": BIT_PINS[3], "trim90": BIT_PINS[2]}

# pins with no DC path inside the core: the ports outside the DC blocks and the
# high-pass centres, which reach vss through their inductors
AT_GROUND = {"rf_in", "rf_out", "b180_hpm", "b90_hpm"}


class CentreError(RuntimeError):
    pass


# NETWORK OUTSIDE THE CORE

def read_rf_netlist(path=RF_NETLIST):
    """Inductor values, inductor branches, island loads, tracks and core pin nodes of meishift_rf."""
    text = Path(path).read_text()
    values = {}
    for match in re.finditer(r"^\.param\s+(.*)$", text, re.M):
        for name, value in re.findall(r"(\w+)=([0-9.]+p)", match.group(1)):
            values[name] = float(value[:-1]) * 1e-12
    inductors = re.findall(r"^x\w+\s+(\w+)\s+(\w+)\s+vss\s+ind_wired\s+l=\{(\w+)\}", text, re.M)
    islands = re.findall(r"^cw_\w+\s+(\w+)\s+vss", text, re.M)
    tracks = re.findall(r"^x\w+\s+(\w+)\s+(\w+)\s+track\s+r=([0-9.eE+-]+)\s+l=([0-9.eE+-]+)p", text, re.M)
    core = re.search(r"^xcore\s+((?:.|\n\+)*?)\s+meishift_core\s*$", text, re.M)
    if not values or not inductors or not core:
        raise CentreError(f"{path}: no inductor parameters, ind_wired instances or core instance found")
    for _, _, name in inductors:
        if name not in values:
            raise CentreError(f"{path}: inductor parameter {name} is not set")
    nodes = core.group(1).replace("\n+", " ").split()[:len(PINS)]
    if len(nodes) != len(PINS):
        raise CentreError(f"{path}: the core instance has {len(nodes)} nodes, expected {len(PINS)} RF pins first")
    return dict(values=values, inductors=inductors, islands=islands, pins=nodes, leads=read_leads(text, path),
                tracks=[(a, b, float(r), float(l) * 1e-12) for a, b, r, l in tracks])


def read_leads(text, path):
    """Capacitance and inductance of each end's connection in ind_wired, at wire=1."""
    leads = {}
    for end, outer, inner in (("a", "a", "a1"), ("b", "b", "b1")):
        cap = re.search(rf"^cw{end}\s+{outer}\s+vss\s+\{{wire\*([0-9.]+)f\}}", text, re.M)
        ind = re.search(rf"^lw{end}\s+(?:{outer}\s+{inner}|{inner}\s+{outer})\s+\{{wire\*([0-9.]+)p\+([0-9.]+)f\}}",
                        text, re.M)
        if not cap or not ind:
            raise CentreError(f"{path}: the connections of ind_wired at its end {end} are not found")
        leads[f"c_{end}"] = float(cap.group(1)) * 1e-15
        leads[f"l_{end}"] = float(ind.group(1)) * 1e-12 + float(ind.group(2)) * 1e-15
    return leads


def outside_elements(rf, values=None):
    """Elements (kind, a, b, value[, resistance]) of meishift_rf around the core."""
    values = values or rf["values"]
    leads = rf["leads"]
    elements = []
    for a, b, name in rf["inductors"]:
        henry = values[name]
        resistance = 2 * np.pi * F0 * henry / 12

        # both leads are in series with the coil, so one branch carries all three
        elements += [("C", a, "0", leads["c_a"]), ("C", b, "0", leads["c_b"]),
                     ("L", a, b, henry + leads["l_a"] + leads["l_b"], resistance)]
    elements += [("C", node, "0", 5e-15) for node in rf["islands"]]
    for a, b, resistance, henry in rf["tracks"]:
        elements.append(("L", a, b, henry, resistance))
    return dict(pins=rf["pins"], elements=[(kind, "0" if a == "vss" else a, "0" if b == "vss" else b, *rest)
                                           for kind, a, b, *rest in elements])


def macro_sparams(y_core, outside):
    """S (..., nfreq, 2, 2) at rf_in and rf_out of core admittances (..., nfreq, 25, 25) and the outside network."""
    return nodal_sparams(y_core, outside["pins"], outside["elements"], ("rf_in", "rf_out"))


def nodal_sparams(y_core, pins, elements, ports):
    """S (..., nfreq, 2, 2) between two nodes of core admittances at pins and elements around them."""
    nodes = list(ports)
    nodes += sorted(({n for e in elements for n in e[1:3]} | set(pins)) - set(nodes) - {"0"})
    index = {n: i for i, n in enumerate(nodes)}
    at = np.array([index[pin] for pin in pins])
    size = len(nodes)
    omega = 2 * np.pi * FREQS
    y = np.zeros(y_core.shape[:-2] + (size, size), dtype=complex)
    y[..., at[:, None], at[None, :]] = y_core
    for kind, a, b, value, *rest in elements:
        if kind == "C":
            admittance = 1j * omega * value
        elif kind == "L":
            admittance = 1.0 / (rest[0] + 1j * omega * value)
        else:
            raise CentreError(f"unknown element kind {kind}")
        for p, q, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if p != "0" and q != "0":
                y[..., index[p], index[q]] += sign * admittance
    yport = y[..., :2, :2] - y[..., :2, 2:] @ np.linalg.solve(y[..., 2:, 2:], y[..., 2:, :2])
    identity = np.eye(2)
    return (identity - Z0 * yport) @ np.linalg.inv(identity + Z0 * yport)


# CORE ADMITTANCE

def corner_header(name, limits=LIMITS):
    """Model and condition lines of one corner of the locked limits file."""
    corners = {c["name"]: c for c in tomllib.loads(Path(limits).read_text()).get("corner", [])}
    if name not in corners:
        raise CentreError(f"unknown corner {name!r}; the limits file has {', '.join(corners)}")
    corner = corners[name]
    models = os.path.expandvars(MODELS)
    mos = corner["process"]
    passive = {key: corner.get(key, "typ") for key in ("res", "cap", "hbt")}
    lines = [f"* {name}",
             f".lib {models}/models/cornerMOSlv.lib mos_{mos}",
             f".lib {models}/models/cornerMOShv.lib mos_{mos}",
             f".lib {models}/models/cornerRES.lib res_{passive['res']}",
             f".lib {models}/models/cornerCAP.lib cap_{passive['cap']}",
             f".lib {models}/models/cornerHBT.lib hbt_{passive['hbt']}",
             f".lib {models}/models/cornerDIO.lib dio_{mos}",
             ".option method=gear reltol=1e-4",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n", float(corner["vdd"])


def control_levels(state, trim180, trim90):
    levels = {}
    for bit in range(4):
        levels[f"sel_hp{bit}"] = bool(state >> bit & 1)
        levels[f"sel_lp{bit}"] = not state >> bit & 1
    for name, code in (("trim180", trim180), ("trim90", trim90)):
        for bit in range(3):
            levels[f"{name}_{bit}"] = bool(code >> bit & 1)
    levels.update(steady_n=False, boost_n=True, sink=False)
    return levels


NGSPICE_ERRORS = r"^\s*Error|singular|fatal|timestep too small"


def run_deck(deck_text, name, workdir, timeout=1800, errors=NGSPICE_ERRORS):
    """Write name.sp in workdir, run ngspice on it and keep its output in name.log."""
    workdir = Path(workdir)
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    status = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True,
                            timeout=timeout)
    log = status.stdout + status.stderr
    (workdir / f"{name}.log").write_text(log)
    if status.returncode != 0 or re.search(errors, log, re.I | re.M):
        raise CentreError(f"ngspice failed on {deck}, see {name}.log")
    return log


def core_deck(header, netlist, vdd, runs):
    """One deck: for each (tag, state, trim180, trim90, driven pins), one AC run per driven pin."""
    lines = ["meishift_core admittance", f".include {header}", f".include {netlist}",
             f".include {os.path.expandvars(STDCELLS)}", "vdd vdd 0 {vdd}", "vss vss 0 0"]

    # control lines through a kit buffer, in the order of the rf bench, so that
    # a mismatch sample draws the same deviations for the core
    for pin in CONTROLS:
        lines.append(f"v{pin} in_{pin} 0 0")
        lines.append(f"xbuf_{pin} {pin} in_{pin} vdd vss sg13g2_buf_1")
    lines.append("xcore " + " ".join(PINS + CONTROLS) + " vdd vss meishift_core")
    for number, pin in enumerate(PINS, start=1):
        lines.append(f"vp{number} {pin} 0 dc {0 if pin in AT_GROUND else vdd / 4:.4f} ac 0")

    # an extracted core has thousands of nodes, so keep only the port currents
    # and drop each plot once written
    lines += [".control", "set num_threads=1", "set wr_singlescale",
              "save " + " ".join(f"vp{k}#branch" for k in range(1, len(PINS) + 1))]
    currents = " ".join(f"i(vp{k})" for k in range(1, len(PINS) + 1))
    for tag, state, trim180, trim90, driven in runs:
        for pin, high in control_levels(state, trim180, trim90).items():
            lines.append(f"alter v{pin} dc = {vdd if high else 0}")
        for number in [PINS.index(pin) + 1 for pin in driven]:
            lines.append(f"alter vp{number} ac = 1")
            lines.append(f"ac lin {len(FREQS)} {FREQS[0]:.4g} {FREQS[-1]:.4g}")
            lines.append(f"wrdata {tag}_{number}.txt {currents}")
            lines.append("destroy all")
            lines.append(f"alter vp{number} ac = 0")
    lines += ["quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_admittance(workdir, tag, driven=PINS):
    """Y (nfreq, 25, 25) from the current files of one run; columns of pins not driven are NaN."""
    n = len(PINS)
    y = np.full((len(FREQS), n, n), np.nan, dtype=complex)
    for column in [PINS.index(pin) for pin in driven]:
        data = measure.read_wrdata(workdir / f"{tag}_{column + 1}.txt", 1 + 2 * n)
        if data.shape[0] != len(FREQS) or not np.allclose(data[:, 0], FREQS, rtol=1e-6):
            raise CentreError(f"{tag}_{column + 1}.txt: frequencies differ from the sweep")

        # a source's current flows into its + node, so the core draws its negative
        y[:, :, column] = -(data[:, 1::2] + 1j * data[:, 2::2])
    return y


def trim_delta(y, base, bank, code):
    """Admittance change of one bank from code 4, built from its three bits."""
    delta = np.zeros_like(base)
    for bit, step_code in ((0, 5), (1, 6)):
        if code >> bit & 1:
            delta += y[f"{bank}_{step_code}"] - base
    if not code >> 2 & 1:
        delta += y[f"{bank}_0"] - base
    return delta


def core_set(workdir, header, netlist, vdd, name="core"):
    """Core admittances of the 16 states and of every trim code, from 11 settings.

    Switch states and trim bits stamp into separate parts of the core, so the
    states and codes are built by superposition of each state bit and each trim
    bit alone (checked against full runs at tt to 1e-4 deg). A state bit or a
    trim bit changes the admittance among its own bit's pins alone (outside
    them by less than 1e-5 of the change, on the extracted core at tt), so
    only those pins are driven in its setting.
    """
    workdir = Path(workdir).resolve()
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    runs = [("base", 0, NOMINAL, NOMINAL, PINS)]
    runs += [(f"bit{bit}", 1 << bit, NOMINAL, NOMINAL, BIT_PINS[bit]) for bit in range(4)]
    runs += [(f"trim180_{code}", 0, code, NOMINAL, TRIM_PINS["trim180"]) for code in (5, 6, 0)]
    runs += [(f"trim90_{code}", 0, NOMINAL, code, TRIM_PINS["trim90"]) for code in (5, 6, 0)]
    run_deck(core_deck(header, netlist, vdd, [(f"{name}_{tag}", *rest) for tag, *rest in runs]), name, workdir,
             timeout=1200)
    base = read_admittance(workdir, f"{name}_base")
    y = {"base": base}
    for tag, _, _, _, driven in runs[1:]:
        block = np.ix_([PINS.index(pin) for pin in driven], [PINS.index(pin) for pin in driven])
        y[tag] = base.copy()
        y[tag][:, block[0], block[1]] = read_admittance(workdir, f"{name}_{tag}", driven)[:, block[0], block[1]]
    states = []
    for state in range(16):
        total = base.copy()
        for bit in range(4):
            if state >> bit & 1:
                total += y[f"bit{bit}"] - base
        states.append(total)
    return dict(states=np.array(states),
                trim180={code: trim_delta(y, base, "trim180", code) for code in range(8)},
                trim90={code: trim_delta(y, base, "trim90", code) for code in range(8)})


def write_spiceinit(workdir, root=ROOT):
    models = Path(os.path.expandvars(MODELS))
    osdi = [models / "osdi" / f"{name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    missing = [str(path) for path in osdi if not path.is_file()]
    if missing:
        raise CentreError(f"kit models not found: {', '.join(missing)}")
    (Path(workdir) / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(
        f"osdi {path}\n" for path in osdi) + f"setcs sourcepath = ( $sourcepath {root} )\n")


def corner_set(workdir, netlist, corner):
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    text, vdd = corner_header(corner)
    header = workdir / "header.spice"
    header.write_text(text)
    write_spiceinit(workdir)
    return core_set(workdir, header, netlist, vdd)


# FIGURES

def sweeps(core, outside, trim180=NOMINAL, trim90=NOMINAL):
    delta = core["trim180"][trim180] + core["trim90"][trim90]
    return macro_sparams(core["states"] + delta, outside)


def figures(s):
    s21 = s[:, :, 1, 0]
    errors = measure.phase_errors_deg(np.degrees(np.angle(s21)))
    by_freq = np.sqrt(np.mean(errors ** 2, axis=0))
    center = int(np.argmin(np.abs(FREQS - F0)))
    loss = -20 * np.log10(np.abs(s21[:, center]))
    match = 20 * np.log10(np.maximum(np.abs(s[:, :, 0, 0]), np.abs(s[:, :, 1, 1])))
    return dict(rms=float(by_freq.max()), by_freq=by_freq, edge_excess=float(max(by_freq[0], by_freq[-1])
                - by_freq[center]), il=float(loss.max()), gain_rms=float(np.std(-loss)), match=float(match.max()))


# SEARCH

def search(cores, rf, names, loss_target=12.0, match_target=-10.5, gain_target=0.85, iterations=40):
    """Re-solve the named inductors, and shunt capacitors at named core pins, by least squares.

    A name c:PIN (or c:PIN/PIN for a symmetric pair) adds a capacitance to vss
    at that core pin, in units of 10 fF, negative where a drawn capacitor there
    can shrink. Every other name is an inductor parameter, scaled on a log
    scale. The residuals are the squares of the RMS phase error at each
    frequency and corner at nominal trims, so the worst frequencies weigh most.
    Loss, match and gain error past their targets add steep penalties.
    """
    pins = dict(zip(PINS, rf["pins"]))

    def solution(x):
        values, extra = dict(rf["values"]), {}
        for name, step in zip(names, x):
            if name.startswith("c:"):
                for pin in name[2:].split("/"):
                    extra[pin] = float(step) * 10e-15
            else:
                values[name] = rf["values"][name] * float(np.exp(step))
        return values, extra

    def network(x):
        values, extra = solution(x)
        outside = outside_elements(rf, values)
        outside["elements"] += [("C", pins[pin], "0", farad) for pin, farad in extra.items()]
        return outside

    def residuals(x):
        outside = network(x)
        parts = []
        for corner, core in cores.items():
            s = sweeps(core, outside)
            fig = figures(s)

            # the square of each frequency's RMS, so the worst frequencies weigh most,
            # and tt twice, so the trims of a typical part stay near their nominal code
            weight = 2.0 if corner == "tt" else 1.0
            parts.append(weight * fig["by_freq"] ** 2 / (10 * np.sqrt(len(FREQS))))
            parts.append([10 * max(0.0, fig["il"] - loss_target), 5 * max(0.0, fig["match"] - match_target),
                          20 * max(0.0, fig["gain_rms"] - gain_target)])
        return np.concatenate([np.ravel(p) for p in parts])

    low = [-8.0 if n.startswith("c:") else -0.7 for n in names]
    high = [8.0 if n.startswith("c:") else 0.7 for n in names]
    # a finite-difference Jacobian costs len(names) runs of every corner, which
    # max_nfev does not count, so the iterations are bounded here
    result = least_squares(residuals, np.zeros(len(names)), bounds=(low, high), diff_step=1e-3,
                           ftol=1e-4, max_nfev=iterations)
    values, extra = solution(result.x)
    return values, extra, network(result.x)


def report(cores, outside, label):
    for corner, core in cores.items():
        fig = figures(sweeps(core, outside))
        print(f"{label} {corner}: rms {fig['rms']:.2f} deg, edge excess {fig['edge_excess']:+.2f} deg, "
              f"IL {fig['il']:.2f} dB, gain rms {fig['gain_rms']:.2f} dB, match {fig['match']:.2f} dB")
        if corner == "tt":
            print("  rms by frequency: " + " ".join(f"{v:.2f}" for v in fig["by_freq"][::3]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="core netlist (cir/meishift_core.sp or an extracted one)")
    parser.add_argument("--corners", default="tt,ss_cold,ss_hot,ff_cold,ff_hot")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "centre"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--solve", default="", help="comma-separated inductor parameters to re-solve")
    args = parser.parse_args(argv)

    netlist = Path(args.netlist).resolve()
    if not netlist.is_file():
        raise CentreError(f"{netlist} does not exist")
    rf = read_rf_netlist()
    names = args.corners.split(",")
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        sets = pool.map(lambda corner: corner_set(Path(args.workdir) / corner, netlist, corner), names)
        cores = dict(zip(names, sets))
    outside = outside_elements(rf)
    report(cores, outside, "as drawn")
    if "tt" in cores:
        table = [[figures(sweeps(cores["tt"], outside, a, b))["rms"] for b in range(8)] for a in range(8)]
        print("trims chosen at tt (nominal part, no mismatch): %d %d" % measure.best_pair(table, (NOMINAL, NOMINAL)))
    if args.solve:
        names = args.solve.split(",")
        unknown = [n for n in names if n not in rf["values"] and not set(n[2:].split("/")) <= set(PINS)]
        if unknown:
            raise CentreError(f"unknown inductor parameters: {', '.join(unknown)}")
        values, extra, outside = search(cores, rf, names)
        report(cores, outside, "re-solved")
        print(json.dumps({n: round(values[n] * 1e12, 1) for n in names if not n.startswith("c:")}))
        print(json.dumps({pin: round(farad * 1e15, 1) for pin, farad in extra.items()}), "fF added at core pins")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CentreError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"centre: {error}", file=sys.stderr)
        sys.exit(1)
