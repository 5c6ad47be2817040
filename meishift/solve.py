"""Element values of one bit, solved over the three capacitor corners.

Run as ``python3 -m meishift.solve BIT``; it prints the values that the bit's
SPICE file is drawn from. It takes about ten minutes for a two-path bit.
"""

import json
import sys

import numpy as np
from scipy.optimize import differential_evolution

from meishift.network import BAND, BIT_STEP_DEG, Corner, Switch, bit_sparams

# switch figures of benches/rfsw.sp, per corner
SWITCH = {
    "ff": Switch(946, 0.173, 0.28),
    "tt": Switch(1284, 0.165, 0.30),
    "ss": Switch(1895, 0.157, 0.32),
}
CORNERS = {
    "ff": Corner(0.9, switch=SWITCH["ff"]),
    "tt": Corner(1.0, switch=SWITCH["tt"]),
    "ss": Corner(1.1, switch=SWITCH["ss"]),
}
SOLVE_FREQS = np.linspace(15.3e9, 18.3e9, 7)
MATCH_TARGET_DB = -17.0

# phase-step error allowed before it is penalised, deg
ERROR_BUDGET = {"bit180": 3.0, "bit90": 2.0, "bit45": 1.5, "bit22": 1.0}

BOUNDS = {
    "bit180": dict(l_port=(20e-12, 700e-12), c_hp=(100e-15, 800e-15), l_hp=(150e-12, 800e-12),
                   c_end=(1e-15, 150e-15), c_mid=(5e-15, 400e-15), l_lp=(150e-12, 600e-12),
                   w_hp=(20, 160), w_lp=(20, 160)),
    "bit90": dict(l_port=(20e-12, 700e-12), c_hp=(150e-15, 800e-15), l_hp=(150e-12, 1200e-12),
                  c_end=(1e-15, 150e-15), c_mid=(5e-15, 300e-15), l_lp=(80e-12, 500e-12),
                  w_hp=(20, 160), w_lp=(20, 160)),
    "bit45": dict(l1=(60e-12, 400e-12), c1=(30e-15, 300e-15), l2=(200e-12, 2500e-12),
                  c2=(1e-15, 300e-15), w_m1=(5, 100), w_m2=(10, 120)),
    "bit22": dict(l1=(30e-12, 300e-12), c1=(15e-15, 200e-15), l2=(300e-12, 3000e-12),
                  c2=(1e-15, 200e-15), w_m1=(3, 60), w_m2=(5, 120)),
}
# trim bank of cir/trimcap.sp: unit cap_cmim of 1.75 um and 4 um of switch per unit
TRIM = dict(c_unit=4.87e-15, w_trim=4.0)


def db(x):
    return 20 * np.log10(np.abs(x))


def figures(name, values, freqs=SOLVE_FREQS):
    """Worst step error (deg), worst match (dB) and loss at tt and ss (dB, mean)."""
    target = BIT_STEP_DEG[name]
    error, match, loss = 0.0, -99.0, 0.0
    middle = len(freqs) // 2
    for corner_name, corner in CORNERS.items():
        ref = bit_sparams(name, values, corner, False, freqs)
        shifted = bit_sparams(name, values, corner, True, freqs)
        step = np.degrees(np.angle(shifted[:, 1, 0] / ref[:, 1, 0]))
        error = max(error, np.abs((step - target + 180) % 360 - 180).max())
        for s in (ref, shifted):
            match = max(match, db(s[:, 0, 0]).max(), db(s[:, 1, 1]).max())
        if corner_name in ("tt", "ss"):
            loss += max(-db(ref[middle, 1, 0]), -db(shifted[middle, 1, 0])) / 2
    return error, match, loss


def solve(name, seed=1):
    keys = list(BOUNDS[name])
    low = np.log([BOUNDS[name][k][0] for k in keys])
    high = np.log([BOUNDS[name][k][1] for k in keys])

    def unpack(x):
        values = {k: float(np.exp(v)) for k, v in zip(keys, x)}
        if name in ("bit180", "bit90"):
            values.update(TRIM)
        return values

    def cost(x):
        error, match, loss = figures(name, unpack(x))
        return loss + 2 * max(0.0, error - ERROR_BUDGET[name]) + 2 * max(0.0, match - MATCH_TARGET_DB)

    result = differential_evolution(cost, list(zip(low, high)), seed=seed, popsize=20,
                                    maxiter=250, tol=1e-7, polish=True)
    return unpack(result.x)


def main(argv):
    if len(argv) != 2 or argv[1] not in BOUNDS:
        print(f"usage: python3 -m meishift.solve {{{','.join(BOUNDS)}}}", file=sys.stderr)
        return 2
    name = argv[1]
    values = solve(name)
    error, match, loss = figures(name, values, BAND)
    print(f"{name}: step error {error:.2f} deg, match {match:.2f} dB, loss {loss:.2f} dB")
    print(json.dumps({k: round(v * 1e15, 1) if k.startswith("c") else round(v * 1e12, 1)
                      if k.startswith("l") else round(v, 1) for k, v in values.items()}))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
