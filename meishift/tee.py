"""Bits 45 and 22.5 solved alone on the extracted core.

Each tee bit is taken between 50 ohm ports with its own core pins from the
extracted netlist, its tracks, its inductors and their leads, as
model.transistor_bits cuts it. Sizes inside the core are tried by
superposition on the core admittance of the drawn bits and of a copy with
wider switches, so that sizes and inductors can be searched in numpy.

Run as ``python3 -m meishift.tee NETLIST`` for the figures of the drawn bits.
"""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import differential_evolution, minimize

from meishift import alone, centre, model, network

FREQS = centre.FREQS
F0_INDEX = int(np.argmin(np.abs(FREQS - centre.F0)))
EDGES = (0, F0_INDEX, len(FREQS) - 1)
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
FINGER_UM = 2.5

# core pins of each tee: ports, the tank node c and the shunt node t
TEE_NETS = {"bit22": dict(a="b22_a", b="b22_b", c="b22_c", t="b22_t", gate="xb22_xm{}_gate"),
            "bit45": dict(a="b45_a", b="b45_b", c="b45_c", t="b45_t", gate="xb45_xm{}_gate")}
PINS = [TEE_NETS[bit][k] for bit in TEE_NETS for k in "abct"]


class TeeError(RuntimeError):
    pass


# SIZES IN THE EXTRACTED NETLIST

def drawn_sizes(text):
    """Fingers of M1 and M2 and the side of C1 of each tee, from a merged extracted netlist."""
    sizes = {}
    for bit, nets in TEE_NETS.items():
        found = {}
        for line in text.splitlines():
            words = line.split()
            if len(words) > 5 and words[0].upper().startswith("X") and words[5] == "sg13_lv_nmos":
                for k in (1, 2):
                    if words[2] == nets["gate"].format(k):
                        params = dict(w.split("=", 1) for w in words[6:] if "=" in w)
                        if model.micron(params["w"]) != FINGER_UM:
                            raise TeeError(f"{words[0]}: fingers of {params['w']}, expected {FINGER_UM}u")
                        found[f"m{k}"] = int(params.get("m", 1))
            elif len(words) > 3 and words[3] == "cap_cmim" and {words[1], words[2]} == {nets["t"], "vss"}:
                params = dict(w.split("=", 1) for w in words[4:] if "=" in w)
                found["c1"] = model.micron(params["w"])
        if set(found) != {"m1", "m2", "c1"}:
            raise TeeError(f"{bit}: found {sorted(found)} of m1, m2 and c1 in the netlist; is it merged?")
        sizes[bit] = found
    return sizes


def resized(text, sizes):
    """The netlist with each tee's switches and C1 at new sizes.

    Wiring that belongs to a switch (the comb between its terminals and the
    coupling of each terminal and vss to its gate) scales with its width.
    """
    old = drawn_sizes(text)
    ratio, lines = {}, []
    for bit, nets in TEE_NETS.items():
        for k, ends in ((1, (nets["a"], nets["b"])), (2, (nets["c"], nets["t"]))):
            scale = sizes[bit][f"m{k}"] / old[bit][f"m{k}"]
            gate = nets["gate"].format(k)
            ratio[frozenset(ends)] = scale
            for end in ends + ("vss",):
                ratio[frozenset((end, gate))] = scale
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[0].upper().startswith("X") and words[5] == "sg13_lv_nmos":
            for bit, nets in TEE_NETS.items():
                for k in (1, 2):
                    if words[2] == nets["gate"].format(k):
                        line = re.sub(r"\bm=\d+", f"m={sizes[bit][f'm{k}']}", line)
        elif len(words) > 3 and words[3] == "cap_cmim":
            for bit, nets in TEE_NETS.items():
                if {words[1], words[2]} == {nets["t"], "vss"}:
                    side = sizes[bit]["c1"]
                    line = re.sub(r"\bw=\S+", f"w={side:g}u", re.sub(r"\bl=\S+", f"l={side:g}u", line))
        elif len(words) == 4 and words[0].upper().startswith("C"):
            scale = ratio.get(frozenset(words[1:3]))
            if scale is not None:
                line = f"{words[0]} {words[1]} {words[2]} {float(words[3]) * scale:.6g}"
        lines.append(line)
    return "\n".join(lines) + "\n"


# CORE ADMITTANCE AT THE TEE PINS

def tee_set(workdir, corner, netlist, limits=centre.LIMITS):
    """Core admittance (2 states, nfreq, 25, 25) of each tee, the other pins held, at one corner."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    text, vdd = centre.corner_header(corner, limits)
    header = workdir / "header.spice"
    header.write_text(text)
    centre.write_spiceinit(workdir)
    runs = [("tee_base", 0, centre.NOMINAL, centre.NOMINAL, PINS)]
    runs += [(f"tee_{bit}", 1 << model.STATE_BIT[bit], centre.NOMINAL, centre.NOMINAL,
              centre.BIT_PINS[model.STATE_BIT[bit]]) for bit in TEE_NETS]
    centre.run_deck(centre.core_deck(header, Path(netlist).resolve(), vdd, runs), "tee", workdir, timeout=600)
    base = centre.read_admittance(workdir, "tee_base", PINS)
    result = {}
    for bit in TEE_NETS:
        driven = centre.BIT_PINS[model.STATE_BIT[bit]]
        block = np.ix_(*[[centre.PINS.index(p) for p in driven]] * 2)
        shifted = base.copy()
        shifted[:, block[0], block[1]] = read = centre.read_admittance(workdir, f"tee_{bit}", driven)[:, block[0], block[1]]
        if not np.all(np.isfinite(read)):
            raise TeeError(f"{bit}: admittance of the shifted state is incomplete")
        result[bit] = np.array([base, shifted])
    return result


def corner_sets(workdir, netlist, corners=CORNERS, jobs=2, limits=centre.LIMITS):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        sets = pool.map(lambda c: tee_set(Path(workdir) / c, c, netlist, limits), corners)
        return dict(zip(corners, sets))


# THE BIT ALONE

def bit_sparams(states, rf, bit, values=None, shunt=0.0):
    """model.bit_sparams of one tee, with shunt (F) added from its shunt node t to vss."""
    extra = []
    if shunt:
        extra.append(("C", rf["pins"][centre.PINS.index(TEE_NETS[bit]["t"])], "0", shunt))
    return model.bit_sparams(states, rf, bit, values, extra)


def figures(s, bit):
    """alone.bit_figures of one tee, with the slope of its step error over 16.8 GHz +- 0.3 GHz (deg/GHz)."""
    fig = alone.bit_figures(s, network.BIT_STEP_DEG[bit])
    error = fig["error"]
    slope = float(np.polyfit(FREQS[F0_INDEX - 3:F0_INDEX + 4] / 1e9, error[F0_INDEX - 3:F0_INDEX + 4], 1)[0])
    return dict(error=error, match=[float(m) for m in fig["match_states"]], loss=[float(x) for x in fig["loss"]],
                slope=slope)


# SOLVE

def inductor_names(bit, rf=None):
    """L1 and L2 of a tee, and its port inductors where the netlist has them."""
    prefix = model.BITS[bit]["inductors"]
    ports = [f"{prefix}{side}" for side in ("pa", "pb") if rf is not None and f"{prefix}{side}" in rf["values"]]
    return [f"{prefix}1", f"{prefix}2"] + ports


# SIZES BY SUPERPOSITION
# A switch of m fingers is m devices in parallel and its wiring scales with m
# in resized(), so the core admittance is linear in each switch's fingers.

CMIM_AREA = 1.5e-15   # F/um2 at typical, times 0.9 and 1.1 at bcs and wcs
CMIM_EDGE = 40e-18    # F/um, the same at every corner
CAP_SCALE = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}


def cmim_farad(side, corner="tt", limits=centre.LIMITS):
    text, _ = centre.corner_header(corner, limits)
    passive = re.search(r"cornerCAP\.lib\s+cap_(\w+)", text).group(1)
    return CMIM_AREA * CAP_SCALE[passive] * side ** 2 + 4 * CMIM_EDGE * side


def sensitivities(workdir, netlist, corners=CORNERS, step=4):
    """Core admittance of the drawn tees and its change per finger of M1 and of M2, at each corner."""
    text = Path(netlist).read_text()
    drawn = drawn_sizes(text)
    wider = {bit: dict(s, m1=s["m1"] + step, m2=s["m2"] + step) for bit, s in drawn.items()}
    trial = Path(workdir) / "wider.spice"
    trial.parent.mkdir(parents=True, exist_ok=True)
    trial.write_text(resized(text, wider))
    base = corner_sets(Path(workdir) / "drawn", netlist, corners)
    more = corner_sets(Path(workdir) / "wider", trial, corners)
    result = {}
    for corner in corners:
        result[corner] = {}
        for bit, nets in TEE_NETS.items():
            change = (more[corner][bit] - base[corner][bit]) / step
            parts = []
            for ends in ((nets["a"], nets["b"]), (nets["c"], nets["t"])):
                index = [centre.PINS.index(p) for p in ends]
                part = np.zeros_like(change)
                part[:, :, np.ix_(index, index)[0], np.ix_(index, index)[1]] = \
                    change[:, :, np.ix_(index, index)[0], np.ix_(index, index)[1]]
                parts.append(part)
            result[corner][bit] = dict(y=base[corner][bit], m1=parts[0], m2=parts[1], drawn=drawn[bit],
                                       c1=cmim_farad(drawn[bit]["c1"], corner), corner=corner)
    return result


def sized(sens, m1, m2, side):
    """Core admittance (2, nfreq, 25, 25) and the C1 change (F) of one tee at new sizes."""
    drawn = sens["drawn"]
    y = sens["y"] + (m1 - drawn["m1"]) * sens["m1"] + (m2 - drawn["m2"]) * sens["m2"]
    return y, cmim_farad(side, sens["corner"]) - sens["c1"]


def design_figures(sens_bit, rf, bit, m1, m2, side, values):
    """figures() of one tee at new sizes and inductances, by corner."""
    out = {}
    for corner, sens in sens_bit.items():
        y, shunt = sized(sens, m1, m2, side)
        out[corner] = figures(bit_sparams(y, rf, bit, values, shunt), bit)
    return out


def cost(figs, match_bound, tt_error=1.0, balance=0.3, loss_weight=0.5):
    """One number for a tee: its worst step error at any corner, with steep penalties.

    The penalties are on a step at tt further than tt_error from nominal, a
    match of either state above match_bound at any corner, and losses of the
    two states at tt more than balance apart; loss_weight adds the worst loss
    at the ss corners.
    """
    tt = figs["tt"]
    total = max(np.abs(f["error"]).max() for f in figs.values())
    total += 4 * max(0.0, np.abs(tt["error"]).max() - tt_error)
    total += 4 * max(0.0, max(max(f["match"]) for f in figs.values()) - match_bound)
    total += 4 * max(0.0, abs(tt["loss"][0] - tt["loss"][1]) - balance)
    total += loss_weight * max(max(f["loss"]) for c, f in figs.items() if c.startswith("ss"))
    return total


def solve(sens_bit, rf, bit, bounds, match_bound, tt_error=1.0, iterations=60, seed=1, popsize=12):
    """Fingers of M1 and M2, the side of C1 and L1, L2 of one tee, by differential evolution.

    bounds holds (low, high) for m1, m2, side (um), l1 and l2 (H), and pa
    and pb (H) for port inductors; the fingers are rounded, the side to
    10 nm so that the capacitor's centre stays on the 5 nm grid.
    """
    names = inductor_names(bit, rf)
    keys = ["m1", "m2", "side", "l1", "l2", "pa", "pb"][:3 + len(names)]

    def unpack(x):
        return (int(round(x[0])), int(round(x[1])), round(x[2] / 0.01) * 0.01,
                {name: float(value) for name, value in zip(names, x[3:])})

    def objective(x):
        m1, m2, side, values = unpack(x)
        return cost(design_figures(sens_bit, rf, bit, m1, m2, side, values), match_bound, tt_error)

    result = differential_evolution(objective, [bounds[k] for k in keys], seed=seed, popsize=popsize,
                                    maxiter=iterations, tol=1e-8, polish=False)
    return unpack(result.x), float(result.fun)


def solve_inductors(sens_bit, rf, bit, sizes, match_bound, tt_error=1.4, evaluations=300, start=None):
    """Inductors (H, whole pH) of one drawn tee, by Nelder-Mead from start (pH) or the netlist's values."""
    names = inductor_names(bit, rf)

    def objective(x):
        figs = design_figures(sens_bit, rf, bit, *sizes, dict(zip(names, np.asarray(x) * 1e-12)))
        return cost(figs, match_bound, tt_error, loss_weight=0.0)

    start = start or [rf["values"][n] * 1e12 for n in names]
    result = minimize(objective, start, method="Nelder-Mead", options=dict(maxfev=evaluations))
    return dict(zip(names, np.round(result.x) * 1e-12))


# RE-FIT IN THE MACRO

def macro_inductors(rf):
    return inductor_names("bit22", rf) + inductor_names("bit45", rf)


def refit_macro(cores, sens, rf, sizes, starts, trims=(1, 2), tt_error=1.5, tt_rms=5.1, match=-10.5,
                bit_match=None, evaluations=250, avoid=()):
    """The four inductors of the tees for the macro's worst RMS over the corners, each tee's step held at tt.

    cores are centre.core_set results by corner, sens the tees' sensitivities
    and sizes the drawn (m1, m2, side) of each tee. Penalties hold the
    macro's RMS at tt under tt_rms and its match under match, each tee's step
    at tt within tt_error and its match under bit_match; a third of a
    tee's worst corner error is added, and a penalty unless the held trims
    beat every pair in avoid by 0.3 deg at tt. Nelder-Mead from each start
    (pH), trims held. Returns the values (pH, whole) and the cost.
    """
    bit_match = bit_match or {"bit22": -12.0, "bit45": -11.0}
    names = macro_inductors(rf)

    def objective(x):
        values = dict(rf["values"], **dict(zip(names, np.asarray(x) * 1e-12)))
        outside = centre.outside_elements(rf, values)
        macro = {c: centre.figures(centre.sweeps(core, outside, *trims)) for c, core in cores.items()}
        total = max(m["rms"] for m in macro.values())
        total += 5 * max(0.0, macro["tt"]["rms"] - tt_rms)
        total += 5 * max(0.0, max(m["match"] for m in macro.values()) - match)
        if avoid:
            other = min(centre.figures(centre.sweeps(cores["tt"], outside, *pair))["rms"] for pair in avoid)
            total += 5 * max(0.0, macro["tt"]["rms"] - other + 0.3)
        for bit in TEE_NETS:
            figs = design_figures({c: sens[c][bit] for c in sens}, rf, bit, *sizes[bit], values)
            total += 5 * max(0.0, np.abs(figs["tt"]["error"]).max() - tt_error)
            total += 2 * max(0.0, max(max(f["match"]) for f in figs.values()) - bit_match[bit])
            total += 0.3 * max(np.abs(f["error"]).max() for f in figs.values())
        return total

    best = None
    for start in starts:
        result = minimize(objective, start, method="Nelder-Mead",
                          options=dict(maxfev=evaluations, xatol=0.5, fatol=1e-3))
        if best is None or result.fun < best.fun:
            best = result
    return dict(zip(names, np.round(best.x))), float(best.fun)


def report_design(figs, bit, out=sys.stdout):
    for corner, fig in figs.items():
        e = fig["error"]
        print(f"{bit} {corner:8s} match {fig['match'][0]:6.1f} {fig['match'][1]:6.1f} dB, step error "
              f"{e[EDGES[0]]:+.2f} {e[EDGES[1]]:+.2f} {e[EDGES[2]]:+.2f} deg "
              f"(band {e.min():+.2f} to {e.max():+.2f}, slope {fig['slope']:+.2f} deg/GHz), "
              f"loss {fig['loss'][0]:.2f} {fig['loss'][1]:.2f} dB", file=out)


def report(sets, rf, bits=TEE_NETS, values=None, out=sys.stdout):
    for bit in bits:
        for corner, states in sets.items():
            fig = figures(bit_sparams(states[bit], rf, bit, values), bit)
            e = fig["error"]
            print(f"{bit} {corner:8s} match {fig['match'][0]:6.1f} {fig['match'][1]:6.1f} dB, step error "
                  f"{e[EDGES[0]]:+.2f} {e[EDGES[1]]:+.2f} {e[EDGES[2]]:+.2f} deg "
                  f"(band {e.min():+.2f} to {e.max():+.2f}, slope {fig['slope']:+.2f} deg/GHz), "
                  f"loss {fig['loss'][0]:.2f} {fig['loss'][1]:.2f} dB", file=out)


BOUNDS = {"bit22": dict(m1=(2, 40), m2=(6, 60), side=(2, 12), l1=(30e-12, 300e-12), l2=(300e-12, 4000e-12),
                       pa=(1e-12, 600e-12), pb=(1e-12, 600e-12)),
          "bit45": dict(m1=(6, 70), m2=(6, 60), side=(3, 14), l1=(60e-12, 400e-12), l2=(300e-12, 3000e-12),
                        pa=(1e-12, 600e-12), pb=(1e-12, 600e-12))}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="merged extracted core")
    parser.add_argument("--workdir", default=str(centre.ROOT / "build" / "tee"))
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--limits", default=str(centre.LIMITS), help="file whose [[corner]] tables name the corners")
    parser.add_argument("--search", choices=list(TEE_NETS), help="search the sizes and inductors of one tee")
    parser.add_argument("--inductors", choices=list(TEE_NETS), help="solve the inductors of one drawn tee")
    parser.add_argument("--refit", action="store_true", help="re-fit the four tee inductors in the macro")
    parser.add_argument("--match", type=float, default=-11.0, help="bound on a tee's match alone, dB")
    parser.add_argument("--tt-error", type=float, default=1.0, help="bound on a tee's step error at tt, deg")
    parser.add_argument("--generations", type=int, default=60)
    parser.add_argument("--trims", default="1,2", help="trim codes held in the re-fit")
    parser.add_argument("--avoid", default="", help="trim pairs the held codes must beat, as a,b;a,b")
    parser.add_argument("--evaluations", type=int, default=250, help="Nelder-Mead evaluations of the re-fit")
    parser.add_argument("--bit-match", default="-12,-11", help="bounds on bit22's and bit45's match in the re-fit, dB")
    parser.add_argument("--starts", default="", help="start values in pH: L1,L2 of a tee, or a,b,c,d;a,b,c,d of the re-fit")
    args = parser.parse_args(argv)
    netlist = Path(args.netlist)
    if not netlist.is_file():
        raise TeeError(f"{netlist} does not exist")
    rf = centre.read_rf_netlist()
    corners = args.corners.split(",")
    if not (args.search or args.inductors or args.refit):
        report(corner_sets(args.workdir, netlist, corners, limits=Path(args.limits)), rf)
        return 0

    sens = sensitivities(args.workdir, netlist, corners)
    drawn = drawn_sizes(netlist.read_text())
    sizes = {bit: (s["m1"], s["m2"], s["c1"]) for bit, s in drawn.items()}
    if args.search or args.inductors:
        bit = args.search or args.inductors
        sens_bit = {c: sens[c][bit] for c in corners}
        if args.search:
            (m1, m2, side, values), value = solve(sens_bit, rf, bit, BOUNDS[bit], args.match, args.tt_error,
                                                  iterations=args.generations)
            print(f"{bit}: m1 {m1} fingers, m2 {m2} fingers, C1 side {side:g} um, "
                  + ", ".join(f"{k} {v * 1e12:.1f} pH" for k, v in values.items()) + f", cost {value:.3f}")
        else:
            m1, m2, side = sizes[bit]
            start = [float(v) for v in args.starts.split(";")[0].split(",")] if args.starts else None
            values = solve_inductors(sens_bit, rf, bit, sizes[bit], args.match, args.tt_error, start=start)
            print(f"{bit}: " + ", ".join(f"{k} {v * 1e12:.0f} pH" for k, v in values.items()))
        report_design(design_figures(sens_bit, rf, bit, m1, m2, side, values), bit)
        return 0

    trims = tuple(int(code) for code in args.trims.split(","))
    bit_match = dict(zip(("bit22", "bit45"), (float(v) for v in args.bit_match.split(","))))
    with ThreadPoolExecutor(max_workers=2) as pool:
        sets = pool.map(lambda c: centre.corner_set(Path(args.workdir) / "core" / c, netlist, c), corners)
        cores = dict(zip(corners, sets))
    starts = [[float(v) for v in start.split(",")] for start in args.starts.split(";") if start] or \
        [[rf["values"][n] * 1e12 for n in macro_inductors(rf)]]
    avoid = [tuple(int(code) for code in pair.split(",")) for pair in args.avoid.split(";") if pair]
    values, value = refit_macro(cores, sens, rf, sizes, starts, trims=trims, bit_match=bit_match,
                                evaluations=args.evaluations, avoid=avoid)
    print(", ".join(f"{k} {v:.0f} pH" for k, v in values.items()) + f", cost {value:.3f}")
    for bit in TEE_NETS:
        report_design(design_figures({c: sens[c][bit] for c in corners}, rf, bit, *sizes[bit],
                                     {k: v * 1e-12 for k, v in values.items()}), bit)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TeeError, alone.AloneError, centre.CentreError, model.ModelError, ValueError, OSError) as error:
        print(f"tee: {error}", file=sys.stderr)
        sys.exit(1)
