#!/usr/bin/env python3
"""Records on the bit models that are too long for CI: trim map, wide band and trim statistics."""

import argparse
import re
import subprocess
import sys
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import rf  # noqa: E402
from meishift import centre, measure, model  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "meishift_core.spice"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
WIDE = np.linspace(14e9, 20e9, 61)


class RecordError(RuntimeError):
    pass


def corner_folder(base, corner):
    folder = Path(base) / corner
    folder.mkdir(parents=True, exist_ok=True)
    text, vdd = centre.corner_header(corner)
    (folder / "header.spice").write_text(text)
    centre.write_spiceinit(folder)
    return folder, vdd


def nominal_trim(base):
    """The nominal part's fit and codes at tt, by the rf bench's own search."""
    folder, _ = corner_folder(base, "tt")
    return rf.trim_search(folder, folder / "header.spice", NETLIST)


def corner_parts(base, corner):
    folder, vdd = corner_folder(base, corner)
    return folder, model.corner_parts(folder, folder / "header.spice", NETLIST, vdd)


# TRIM MAP

def trim_map(base, jobs):
    trim = nominal_trim(base)

    def one(corner):
        folder, parts = corner_parts(base, corner)
        table, best = model.search(folder, parts["design"], parts["primitives"], parts["layout"], trim["scales"])
        return corner, table, best

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, CORNERS))
    code180, code90 = trim["codes"]
    print(f"nominal part, codes chosen on the model at tt: trim180 {code180:03b}, trim90 {code90:03b}")
    for corner, table, best in results:
        print(f"{corner}: {table[code180, code90]:.2f} deg at the tt codes, least {table[best]:.2f} deg "
              f"at {best[0]:03b} {best[1]:03b}, {table[4, 4]:.2f} deg at 100 100")
        for code in range(8):
            print(f"  trim180 {code:03b}: " + " ".join(f"{x:5.2f}" for x in table[code]))
    plot_trim_map(results, trim["codes"], ROOT / "doc" / "trim_map.png")


def plot_trim_map(results, codes, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(results), figsize=(2.3 * len(results), 2.9), sharey=True)
    low = min(table.min() for _, table, _ in results)
    high = max(table.max() for _, table, _ in results)
    for axis, (corner, table, best) in zip(axes, results):
        image = axis.imshow(table, origin="lower", vmin=low, vmax=high, cmap="viridis")
        axis.plot(codes[1], codes[0], "wx", ms=8)
        axis.plot(best[1], best[0], "r+", ms=8)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("trim90 code", fontsize=8)
        axis.set_xticks(range(8))
        axis.set_yticks(range(8))
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("trim180 code", fontsize=8)
    bar = figure.colorbar(image, ax=axes, shrink=0.8)
    bar.set_label("RMS phase error (deg)", fontsize=8)
    figure.suptitle("model, nominal part: x tt codes, + least at the corner (make trim-map)", fontsize=9)
    figure.savefig(path, dpi=80, bbox_inches="tight")
    print(f"plot: {path}")


# WIDE BAND

def band_figures(s):
    """RMS phase error over the 16 states and the worst state's loss, at each frequency of S (16, nfreq, 2, 2)."""
    s = np.asarray(s)
    if s.ndim != 4 or s.shape[0] != 16 or s.shape[2:] != (2, 2) or not np.all(np.isfinite(s)):
        raise RecordError(f"sweeps need shape (16, nfreq, 2, 2) and finite values, got {s.shape}")
    rms = np.sqrt(np.mean(measure.phase_errors_deg(model.phases(s)) ** 2, axis=0))
    loss = (-20 * np.log10(np.abs(s[..., 1, 0]))).max(axis=0)
    return rms, loss


def wideband(base, jobs):
    trim = nominal_trim(base)
    code180, code90 = trim["codes"]
    runs = [(state, code180, code90) for state in range(16)]

    def one(corner):
        folder, parts = corner_parts(base, corner)
        s = model.macro_sweeps(folder, parts["design"], parts["primitives"], parts["layout"], runs,
                               trim["scales"], name="wide", freqs=WIDE)
        return corner, s

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, ["tt", "ss_cold", "ff_hot"]))
    print(f"nominal part, trims {code180:03b} {code90:03b}, 14 to 20 GHz")
    print("corner   GHz: " + " ".join(f"{f / 1e9:5.1f}" for f in WIDE[::6]))
    for corner, s in results:
        rms, loss = band_figures(s)
        print(f"{corner:8s} rms: " + " ".join(f"{x:5.2f}" for x in rms[::6]))
        print(f"{corner:8s}  IL: " + " ".join(f"{x:5.2f}" for x in loss[::6]))
    plot_wideband(results, ROOT / "doc" / "model_wideband.png")


def plot_wideband(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner, s in results:
        rms, loss = band_figures(s)
        top.plot(WIDE / 1e9, rms, label=corner)
        bottom.plot(WIDE / 1e9, loss, label=corner)
    for axis in (top, bottom):
        axis.axvspan(15.3, 18.3, color="0.9")
        axis.grid(alpha=0.3)
    top.set_ylabel("RMS phase error (deg)")
    bottom.set_ylabel("worst-state loss (dB)")
    bottom.set_xlabel("frequency (GHz)")
    top.legend(fontsize=8)
    top.set_title("model, nominal part, tt codes (make wideband)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    print(f"plot: {path}")


# TRIM STATISTICS

FIGURES = ("trim180_code", "trim90_code", "trim180_transistor_code", "trim90_transistor_code",
           "trim_choice_cost_deg", "phase_rms_deg", "trim_delta_deg")


def read_figures(log):
    """The trim figures that one rf run printed."""
    text = Path(log).read_text()
    found = {}
    for name in FIGURES:
        match = re.search(rf"^{name} = (-?[0-9.]+)$", text, re.M)
        if not match:
            raise RecordError(f"{log}: no {name}")
        found[name] = float(match.group(1))
    return found


def trim_stats(folders):
    runs = []
    for folder in folders:
        logs = sorted(Path(folder).glob("spec/rf/*/command.log"))
        if not logs:
            raise RecordError(f"{folder}: no rf runs")
        runs += [read_figures(log) for log in logs]
    model_codes = Counter((int(r["trim180_code"]), int(r["trim90_code"])) for r in runs)
    transistor_codes = Counter((int(r["trim180_transistor_code"]), int(r["trim90_transistor_code"])) for r in runs)
    differ = [r for r in runs if (r["trim180_code"], r["trim90_code"])
              != (r["trim180_transistor_code"], r["trim90_transistor_code"])]
    cost = np.array([r["trim_choice_cost_deg"] for r in runs])
    print(f"{len(runs)} samples")
    print("codes chosen on the model (trim180 trim90: samples): "
          + ", ".join(f"{a:03b} {b:03b}: {n}" for (a, b), n in sorted(model_codes.items())))
    print("codes the transistor search would choose: "
          + ", ".join(f"{a:03b} {b:03b}: {n}" for (a, b), n in sorted(transistor_codes.items())))
    print(f"samples where the two differ: {len(differ)}")
    print(f"cost of the model's choice on the transistors: mean {cost.mean():.3f} deg, worst {cost.max():.3f} deg")
    after = np.array([r["phase_rms_deg"] for r in runs])
    gain = np.array([r["trim_delta_deg"] for r in runs])
    print(f"RMS phase error after trim: mean {after.mean():.2f} deg, worst {after.max():.2f} deg; "
          f"after minus before: worst {gain.max():+.2f} deg")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=["trim-map", "wideband", "trim-stats"])
    parser.add_argument("folders", nargs="*", help="rf run folders, for trim-stats")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "records"))
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    if args.record == "trim-stats":
        if not args.folders:
            raise RecordError("trim-stats needs the rf run folders")
        trim_stats(args.folders)
        return 0
    if not NETLIST.is_file():
        raise RecordError(f"{NETLIST} does not exist: make extract")
    base = Path(args.workdir) / args.record
    (trim_map if args.record == "trim-map" else wideband)(base, args.jobs)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, centre.CentreError, model.ModelError, ValueError, OSError,
            subprocess.TimeoutExpired) as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
