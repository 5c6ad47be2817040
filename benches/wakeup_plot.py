#!/usr/bin/env python3
"""Plot of wake-up from one function run: mid-bias and the last island against their settled band, gates and ready."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import function_post  # noqa: E402
from meishift import measure  # noqa: E402


def last_island(t, waves, settled, islands, start, end, windows):
    """The island that enters its band last between start and end, and that time."""
    times = {}
    for name in islands:
        value = settled[name]
        held = function_post.hold_through(t, waves[name], windows)
        inside = t <= end
        times[name] = measure.settle_time(t[inside], held[inside], value, function_post.BAND * value, start)
    return max(times.items(), key=lambda item: item[1])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", help="a function run folder with run.sp and waves.txt")
    parser.add_argument("png")
    parser.add_argument("--title", default="", help="a \\n in it breaks the line")
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)

    t, waves = function_post.load(Path(args.run_dir))
    half = args.vdd / 2
    rise = function_post.crossings(t, waves["en"], half, True)
    fall = function_post.crossings(t, waves["en"], half, False)
    if len(rise) != 1 or len(fall) != 1:
        raise function_post.PostError("expected one enable pulse")
    start, off = rise[0], fall[0]
    changes = [c for bit in range(4) for rising in (True, False)
               for c in function_post.crossings(t, waves[f"code{bit}"], half, rising) if c > start]
    if not changes:
        raise function_post.PostError("no code change after enable")
    first_change = min(changes)

    # SETTLED VALUES AND THE LAST ISLAND
    (mid,), islands, gates = function_post.node_groups(waves)
    settled = function_post.settled_values(t, [mid] + islands, waves, off - function_post.QUIET)
    windows = [(a, b) for a, b, _, _ in function_post.window_tones(t, waves)]
    island, island_in = last_island(t, waves, settled, islands, start, first_change - function_post.QUIET, windows)
    ready = [r for r in function_post.crossings(t, waves["ready"], half, True) if r > start][0]

    span = (t >= start - 10e-9) & (t <= start + 200e-9)
    time = (t[span] - start) * 1e9

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True, height_ratios=(3, 2))
    value = settled[mid]
    top.axhspan(value * (1 - function_post.BAND) * 1e3, value * (1 + function_post.BAND) * 1e3,
                color="0.85", label="settled mid-bias, 2% band")
    top.axhline(value * 1e3, color="0.4", lw=0.8, ls="--")
    # held through the tone windows, as the bench reads them
    for name, width, colour, label in ((mid, 1.5, "k", "mid-bias"),
                                       (island, 1.0, "tab:green", f"last island ({island.split('.')[-1]})")):
        held = function_post.hold_through(t, waves[name], windows)
        top.plot(time, held[span] * 1e3, lw=width, color=colour, label=label)
    top.axvline((ready - start) * 1e9, color="tab:red", lw=1.0, label="ready rises")
    top.set_ylim(value * 0.9 * 1e3, value * 1.06 * 1e3)
    top.set_ylabel("mV")

    for name in gates:
        bottom.plot(time, waves[name][span], lw=0.8, color="tab:blue", alpha=0.6)
    bottom.plot([], [], color="tab:blue", label="switch gates")
    bottom.plot(time, waves["ready"][span], lw=1.5, color="tab:red", label="ready")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time after en rises (ns)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, loc="lower right")
    top.set_title(args.title.replace("\\n", "\n"), fontsize=8)
    figure.tight_layout()
    figure.savefig(args.png, dpi=80)
    print(f"plot: {args.png}")
    print(f"settled mid-bias {value * 1e3:.2f} mV, last island {island} in its band "
          f"{(island_in - start) * 1e9:.1f} ns after en, ready at {(ready - start) * 1e9:.1f} ns")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (function_post.PostError, ValueError, OSError, IndexError) as error:
        print(f"wakeup plot failed: {error}", file=sys.stderr)
        sys.exit(1)
