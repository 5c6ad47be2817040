#!/usr/bin/env python3
"""The 16 states of meishift_rf on the extracted core at tt and ss_cold: table and datasheet plots."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import rf  # noqa: E402
from meishift import centre, measure, model  # noqa: E402

CORNERS = ["tt", "ss_cold"]
FREQS = np.linspace(rf.BAND_START, rf.BAND_STOP, rf.BAND_POINTS)


def plot_phase_loss(sweeps, path, trims):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, len(sweeps), figsize=(4 * len(sweeps), 5.5), sharex=True, sharey="row")
    for column, (corner, s) in enumerate(sweeps.items()):
        errors = measure.phase_errors_deg(np.degrees(np.angle(s[:, :, 1, 0])))
        loss = -20 * np.log10(np.abs(s[:, :, 1, 0]))
        for state in range(16):
            axes[0, column].plot(FREQS / 1e9, errors[state], lw=1)
            axes[1, column].plot(FREQS / 1e9, loss[state], lw=1)
        axes[1, column].plot(FREQS / 1e9, loss.max(axis=0), color="k", lw=2, label="worst state")
        axes[1, column].legend(fontsize=8, loc="upper left")
        axes[0, column].set_title(f"{corner}, trims {trims}", fontsize=9)
        axes[1, column].set_xlabel("frequency (GHz)")
        for axis in axes[:, column]:
            axis.grid(alpha=0.3)
    axes[0, 0].set_ylabel("phase error of each state (deg)")
    axes[1, 0].set_ylabel("insertion loss (dB)")
    figure.suptitle("extracted core, 16 states (make states)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def plot_match(sweeps, path, trims):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for axis, (index, name) in zip(axes, ((0, "S11"), (1, "S22"))):
        for corner, s in sweeps.items():
            worst = 20 * np.log10(np.abs(s[:, :, index, index])).max(axis=0)
            axis.plot(FREQS / 1e9, worst, label=f"{corner}, worst state")
        axis.axhline(-9, color="k", lw=0.8, ls="--")
        axis.set_title(f"{name}, trims {trims}", fontsize=9)
        axis.set_xlabel("frequency (GHz)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("dB")
    axes[0].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def corner_header(workdir, corner):
    folder = workdir / corner
    folder.mkdir(parents=True, exist_ok=True)
    text, _ = centre.corner_header(corner)
    (folder / "header.spice").write_text(text)
    centre.write_spiceinit(folder)
    return folder, folder / "header.spice"


def main():
    workdir = rf.ROOT / "build" / "states"
    netlist = rf.ROOT / "build" / "extracted" / "meishift_core_merged.spice"
    if not netlist.is_file():
        raise rf.BenchError(f"{netlist} does not exist: run make merged first")
    folder, header = corner_header(workdir, "tt")
    code180, code90 = rf.trim_search(folder, header, netlist)["codes"]
    trims = f"{code180:03b} {code90:03b}"
    sweeps = {}
    for corner in CORNERS:
        folder, header = corner_header(workdir, corner)
        runs = [(f"state{s:02d}", s, code180, code90) for s in range(16)]
        centre.run_deck(rf.rf_deck(header, netlist, runs), "states", folder)
        sweeps[corner] = np.array([rf.read_band(folder / f"{tag}.txt") for tag, *_ in runs])

        s21 = sweeps[corner][:, rf.F0_INDEX, 1, 0]
        relative = measure.wrap_deg(np.degrees(np.angle(s21 / s21[0])))
        print(f"meishift_rf on the extracted core, {corner}, trims {trims}, {FREQS[rf.F0_INDEX] / 1e9:.1f} GHz")
        print("state  code  phase_deg  error_deg  loss_db")
        for state in range(16):
            error = measure.wrap_deg(relative[state] - measure.STEP_DEG * state)
            print(f"{state:5d}  {state:04b}  {relative[state] % 360:9.1f}  {error:9.2f}  "
                  f"{-20 * np.log10(abs(s21[state])):7.2f}")
        for name, value in rf.state_figures(sweeps[corner]).items():
            print(f"{corner} {name} = {value}" if isinstance(value, int) else f"{corner} {name} = {value:.3f}")
    plot_phase_loss(sweeps, rf.ROOT / "doc" / "phase_loss.png", trims)
    plot_match(sweeps, rf.ROOT / "doc" / "match.png", trims)
    print(f"plots: {rf.ROOT / 'doc' / 'phase_loss.png'}, {rf.ROOT / 'doc' / 'match.png'}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (rf.BenchError, centre.CentreError, model.ModelError, ValueError, OSError) as error:
        print(f"states failed: {error}", file=sys.stderr)
        sys.exit(1)
