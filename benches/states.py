#!/usr/bin/env python3
"""The 16 states of meishift_rf on the extracted core at typical: table and plot of phase and loss."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import rf  # noqa: E402
from meishift import measure  # noqa: E402

MODELS = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice")
HEADER = f"""* typical, 1.2 V, 27 C
.lib {MODELS}/models/cornerMOSlv.lib mos_tt
.lib {MODELS}/models/cornerMOShv.lib mos_tt
.lib {MODELS}/models/cornerRES.lib res_typ
.lib {MODELS}/models/cornerCAP.lib cap_typ
.lib {MODELS}/models/cornerHBT.lib hbt_typ
.lib {MODELS}/models/cornerDIO.lib dio_tt
.option seed=1 method=gear reltol=1e-4
.temp 27
.param vdd=1.2
"""
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\n" + "".join(
    f"osdi {MODELS}/osdi/{name}.osdi\n" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")
) + f"setcs sourcepath = ( $sourcepath {rf.ROOT} )\n"


def plot(freqs, sweeps, path, trims):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    s21 = sweeps[:, :, 1, 0]
    relative = measure.wrap_deg(np.degrees(np.angle(s21 / s21[0])))
    relative[relative < -11.25] += 360
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 6), sharex=True)
    for state in range(16):
        top.plot(freqs / 1e9, relative[state], lw=1)
        bottom.plot(freqs / 1e9, -20 * np.log10(np.abs(s21[state])), lw=1)
    top.set_ylabel("phase relative to state 0 (deg)")
    top.set_yticks(np.arange(0, 361, 45))
    bottom.set_ylabel("insertion loss (dB)")
    bottom.set_xlabel("frequency (GHz)")
    top.grid(alpha=0.3)
    bottom.grid(alpha=0.3)
    top.set_title(f"extracted core, tt, 27 C, trims {trims} (make states)")
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main():
    workdir = rf.ROOT / "build" / "states"
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "header.spice"
    header.write_text(HEADER)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    netlist = rf.ROOT / "build" / "extracted" / "meishift_core.spice"
    if not netlist.is_file():
        raise rf.BenchError(f"{netlist} does not exist: run make extract first")
    code180, code90 = rf.best_pair(rf.trim_table(workdir, header, netlist))
    runs = [(f"state{s:02d}", s, code180, code90) for s in range(16)]
    rf.run_ngspice(rf.rf_deck(header, netlist, runs), "states", workdir)
    sweeps, freqs = [], None
    for tag, *_ in runs:
        freqs, s = rf.read_sweep(workdir / f"{tag}.txt")
        sweeps.append(s)
    sweeps = np.array(sweeps)

    s21 = sweeps[:, rf.F0_INDEX, 1, 0]
    relative = measure.wrap_deg(np.degrees(np.angle(s21 / s21[0])))
    print(f"meishift_rf on the extracted core, tt, 27 C, trims {code180:03b} and {code90:03b}, "
          f"{freqs[rf.F0_INDEX] / 1e9:.1f} GHz")
    print("state  code  phase_deg  error_deg  loss_db")
    for state in range(16):
        error = measure.wrap_deg(relative[state] - measure.STEP_DEG * state)
        print(f"{state:5d}  {state:04b}  {relative[state] % 360:9.1f}  {error:9.2f}  "
              f"{-20 * np.log10(abs(s21[state])):7.2f}")
    figures = rf.state_figures(sweeps)
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    plot(freqs, sweeps, rf.ROOT / "doc" / "phase_loss.png", f"{code180:03b} and {code90:03b}")
    print(f"plot: {rf.ROOT / 'doc' / 'phase_loss.png'}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (rf.BenchError, rf.centre.CentreError, ValueError, OSError) as error:
        print(f"states failed: {error}", file=sys.stderr)
        sys.exit(1)
