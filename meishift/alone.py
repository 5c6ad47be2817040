"""Each bit of the core alone between 50 ohm ports, and the cascade of the bits alone.

A bit alone is cut from the core's admittance (centre.core_set) at its own
pins, with its own inductors, leads and track branches outside and every
other core pin shorted, as in model.transistor_bits. Its inductors can be
re-solved for that bit alone at the five corners.

Run as ``python3 -m meishift.alone NETLIST [--bit BIT --solve l180_port,l180_hp,l180_lp]``,
with ``--output-match`` for the bit at rf_out.
"""

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, minimize

from meishift import centre, measure, model, network

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
EDGES = (0, model.F0_INDEX, len(centre.FREQS) - 1)

# targets of a bit alone: match at every corner and at tt, step error and
# loss balance at tt
MATCH_DB = -16.0
MATCH_TT_DB = -20.0
STEP_ERROR_DEG = 1.5
BALANCE_DB = 0.4


class AloneError(RuntimeError):
    pass


def bit_figures(s, step_deg):
    """Step error over the band (deg), worst match of each state and of both (dB), loss of each state at 16.8 GHz (dB)."""
    s = np.asarray(s)
    if s.shape != (2, len(centre.FREQS), 2, 2):
        raise AloneError(f"a bit alone needs S of shape (2, {len(centre.FREQS)}, 2, 2), got {s.shape}")
    if not np.all(np.isfinite(s)) or np.any(s[:, :, 1, 0] == 0):
        raise AloneError("S of a bit alone is not finite, or passes nothing")
    step = np.degrees(np.angle(s[1, :, 1, 0] / s[0, :, 1, 0]))
    error = measure.wrap_deg(step - step_deg)
    match_states = 20 * np.log10(np.abs(s[:, :, [0, 1], [0, 1]]).max(axis=(1, 2)))
    loss = -20 * np.log10(np.abs(s[:, model.F0_INDEX, 1, 0]))
    return dict(error=error, match=float(match_states.max()), match_states=match_states, loss=loss)


def corner_table(cores, rf, values=None, trims=(centre.NOMINAL, centre.NOMINAL)):
    """Figures of every bit alone at every corner, and the cascade of the bits alone, tt trims held."""
    table = {}
    for corner, core in cores.items():
        rows = {bit: bit_figures(model.transistor_bit(core, rf, bit, trims, values), network.BIT_STEP_DEG[bit])
                for bit in model.BITS}
        errors = np.array([rows[bit]["error"] for bit in model.BITS])
        table[corner] = dict(bits=rows, cascade=float(measure.cascade_rms_deg(errors).max()))
    return table


def print_table(table, bits=tuple(model.BITS)):
    for corner, row in table.items():
        for bit in bits:
            f = row["bits"][bit]
            edges = " / ".join(f"{f['error'][k]:+.2f}" for k in EDGES)
            print(f"{corner:8s} {bit:6s} match {f['match_states'][0]:6.2f} / {f['match_states'][1]:6.2f} dB, "
                  f"step error {edges} deg, "
                  f"loss {f['loss'][0]:.2f} / {f['loss'][1]:.2f} dB")
        print(f"{corner:8s} cascade of the bits alone {row['cascade']:.2f} deg")


# SEARCH

def check_inductors(rf, bit, names):
    unknown = [n for n in names if n not in rf["values"] or not n.startswith(model.BITS[bit]["inductors"])]
    if unknown:
        raise AloneError(f"not inductors of {bit}: {', '.join(unknown)}")


def search(cores, rf, bit, names, iterations=60, balance_weight=5.0):
    """Inductors of one bit re-solved for that bit alone, by least squares over the five corners.

    Residuals: match past its target in both states at every frequency and
    corner, the step error at every frequency at tt and at the band edges
    and centre at the other corners (at a third of the weight), and the
    loss balance past 0.3 dB at tt, times balance_weight.
    """
    check_inductors(rf, bit, names)

    def values(x):
        out = dict(rf["values"])
        out.update({n: rf["values"][n] * float(np.exp(v)) for n, v in zip(names, x)})
        return out

    def residuals(x):
        parts = []
        for corner, core in cores.items():
            s = model.transistor_bit(core, rf, bit, values=values(x))
            f = bit_figures(s, network.BIT_STEP_DEG[bit])
            target = MATCH_TT_DB if corner == "tt" else MATCH_DB - 0.5
            parts.append(np.maximum(0.0, 20 * np.log10(np.abs(s[:, :, [0, 1], [0, 1]])) - target).ravel())
            if corner == "tt":
                parts += [f["error"] / 0.5, [balance_weight * max(0.0, abs(f["loss"][0] - f["loss"][1]) - 0.3)]]
            else:
                parts.append(f["error"][list(EDGES)] / 1.5)
        return np.concatenate([np.ravel(p) for p in parts])

    result = least_squares(residuals, np.zeros(len(names)), bounds=(-0.7, 0.7), diff_step=1e-3,
                           max_nfev=iterations)
    return values(result.x)


def search_output(cores, rf, bit, names, step_deg=2.0, balance_db=0.35, evaluations=120):
    """Inductors of the bit at rf_out re-solved for the macro's output match, the bit's own step held at tt.

    Nelder-Mead on the nodal figures at nominal trims. The cost is the worst
    S22 of the macro over the corners (dB) plus 0.3 of its worst RMS phase
    error (deg), with steep penalties for the bit's step error at tt past
    step_deg at any frequency and for its loss balance at tt past balance_db.
    """
    if model.RF_PORTS[bit][1] != "rf_out":
        raise AloneError(f"{bit} is not the bit at rf_out")
    check_inductors(rf, bit, names)

    def values(x):
        return dict(rf["values"], **{n: float(v) * 1e-12 for n, v in zip(names, x)})

    def cost(x):
        outside = centre.outside_elements(rf, values(x))
        s22 = rms = -np.inf
        for core in cores.values():
            s = centre.sweeps(core, outside)
            s22 = max(s22, 20 * np.log10(np.abs(s[:, :, 1, 1]).max()))
            rms = max(rms, centre.figures(s)["rms"])
        f = bit_figures(model.transistor_bit(cores["tt"], rf, bit, values=values(x)), network.BIT_STEP_DEG[bit])
        penalty = 3 * max(0.0, np.abs(f["error"]).max() - step_deg)
        penalty += 20 * max(0.0, abs(f["loss"][0] - f["loss"][1]) - balance_db)
        return s22 + 0.3 * rms + penalty

    start = [rf["values"][n] * 1e12 for n in names]
    result = minimize(cost, start, method="Nelder-Mead", options=dict(maxfev=evaluations))
    return values(np.round(result.x))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="core netlist (an extracted one, with its fingers merged)")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--workdir", default=str(centre.ROOT / "build" / "alone"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--bit", default="bit180", help="bit whose inductors --solve re-solves")
    parser.add_argument("--solve", default="", help="comma-separated inductor parameters of that bit")
    parser.add_argument("--balance-weight", type=float, default=5.0,
                        help="weight of the loss balance at tt past 0.3 dB in the search of a bit alone")
    parser.add_argument("--output-match", action="store_true",
                        help="solve the bit at rf_out for the macro's output match instead (search_output)")
    args = parser.parse_args(argv)

    netlist = Path(args.netlist).resolve()
    if not netlist.is_file():
        raise AloneError(f"{netlist} does not exist")
    rf = centre.read_rf_netlist()
    names = args.corners.split(",")
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        cores = dict(zip(names, pool.map(lambda c: centre.corner_set(Path(args.workdir) / c, netlist, c), names)))
    print_table(corner_table(cores, rf))
    if args.solve:
        names = args.solve.split(",")
        if args.output_match:
            values = search_output(cores, rf, args.bit, names)
        else:
            values = search(cores, rf, args.bit, names, balance_weight=args.balance_weight)
        print("re-solved for the bit alone:")
        print_table(corner_table(cores, rf, values), (args.bit,))
        print(json.dumps({n: round(values[n] * 1e12, 1) for n in args.solve.split(",")}))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (AloneError, centre.CentreError, model.ModelError, ValueError, OSError) as error:
        print(f"alone: {error}", file=sys.stderr)
        sys.exit(1)
