#!/usr/bin/env python3
"""Plot of wake-up from one function run: mid-bias, islands, switch gates and ready after enable."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import function_post  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", help="a function run folder with run.sp and waves.txt")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)

    t, waves = function_post.load(Path(args.run_dir))
    rise = function_post.crossings(t, waves["en"], args.vdd / 2, True)
    if len(rise) != 1:
        raise function_post.PostError("expected one enable edge")
    start = rise[0]
    span = (t >= start - 10e-9) & (t <= start + 200e-9)
    time = (t[span] - start) * 1e9

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    mid = [n for n in waves if n.endswith(".mid")][0]
    for name in waves:
        if name.endswith("_gate"):
            bottom.plot(time, waves[name][span], lw=0.8, color="tab:blue", alpha=0.6)
        elif name.startswith("xdut.") and name != mid:
            top.plot(time, waves[name][span], lw=0.8, color="tab:green", alpha=0.6)
    top.plot(time, waves[mid][span], lw=1.5, color="k", label="mid-bias")
    top.plot([], [], color="tab:green", label="islands")
    bottom.plot([], [], color="tab:blue", label="switch gates")
    bottom.plot(time, waves["ready"][span], lw=1.5, color="tab:red", label="ready")
    top.set_ylabel("V")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time after en rises (ns)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8, loc="center right")
    top.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.png, dpi=80)
    print(f"plot: {args.png}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (function_post.PostError, ValueError, OSError, IndexError) as error:
        print(f"wakeup plot failed: {error}", file=sys.stderr)
        sys.exit(1)
