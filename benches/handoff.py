#!/usr/bin/env python3
"""Mid-bias and islands at the start-up hand-off of one function run, against their settled values."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import function_post  # noqa: E402
from function_post import PostError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SYNC_EDGES = 2          # synchroniser stages before the count starts
AFTER = (4.5e-9, 26.5e-9)   # after the clock edge that ends the start-up


def rtl_count(text, name):
    match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
    if not match:
        raise PostError(f"the RTL has no parameter {name}")
    return int(match.group(1))


def clock(deck_text):
    """Delay, edge time and period of the deck's clock source, in seconds."""
    match = re.search(r"^vclk\s+\S+\s+\S+\s+pulse\(\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*\)",
                      deck_text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise PostError("deck has no 'vclk ... pulse(...)' line")
    params = dict(re.findall(r"\b(\w+)\s*=\s*([0-9.eE+-]+[a-zA-Z]*)", " ".join(
        line for line in deck_text.splitlines() if line.lower().startswith(".param"))))

    def value(word):
        word = params.get(word.strip("{}"), word.strip("{}"))
        number = re.fullmatch(r"([0-9.]+(?:[eE][+-]?\d+)?)([a-zA-Z]*)", word)
        if not number:
            raise PostError(f"clock parameter {word!r} is not a number")
        scale = {"": 1.0, "s": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
        unit = number.group(2).lower()
        if unit not in scale:
            raise PostError(f"clock parameter {word!r} has an unknown unit")
        return float(number.group(1)) * scale[unit]

    return value(match.group(3)), value(match.group(4)), value(match.group(7))


def boost_edge(deck_text, t_en, n_boost):
    """The clock edge at which the count reaches n_boost and the start-up divider lets go."""
    delay, rise, period = clock(deck_text)
    first = delay + rise / 2
    if t_en > first:
        first += np.ceil((t_en - first) / period) * period
    return first + (SYNC_EDGES - 1 + n_boost) * period


def figures(t, waves, edge, end):
    """Mid at the edge and its lowest value after it, and the same for the island that falls lowest."""
    mid, islands, _ = function_post.node_groups(waves)
    settled = function_post.settled_values(t, mid + islands, waves, end)
    after = (t >= edge + AFTER[0]) & (t <= edge + AFTER[1])
    if not t[0] < edge < t[-1] or np.count_nonzero(after) < 2:
        raise PostError(f"the record does not hold the hand-off at {edge * 1e9:.1f} ns")
    result = {}
    for name in mid + islands:
        before = float(np.interp(edge, t, waves[name])) / settled[name] - 1
        lowest = float(np.min(waves[name][after])) / settled[name] - 1
        result[name] = (before, lowest)
    island = min(islands, key=lambda name: (result[name][1], name))
    return {
        "handoff_ns": edge * 1e9,
        "mid_settled_mv": settled[mid[0]] * 1e3,
        "mid_before_pct": result[mid[0]][0] * 100,
        "mid_after_pct": result[mid[0]][1] * 100,
        "step_mv": (result[mid[0]][0] - result[mid[0]][1]) * settled[mid[0]] * 1e3,
        "island_before_pct": result[island][0] * 100,
        "island_after_pct": result[island][1] * 100,
    }, island


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", help="a function run folder with run.sp and waves.txt")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--rtl", default=str(ROOT / "rtl" / "meishift_ctrl.sv"))
    args = parser.parse_args(argv)

    run_dir = Path(args.run_dir)
    t, waves = function_post.load(run_dir)
    n_boost = rtl_count(Path(args.rtl).read_text(), "N_BOOST")
    half = args.vdd / 2
    rise = function_post.crossings(t, waves["en"], half, True)
    fall = function_post.crossings(t, waves["en"], half, False)
    if len(rise) != 1 or len(fall) != 1:
        raise PostError("expected one enable pulse")
    edge = boost_edge((run_dir / "run.sp").read_text(), rise[0], n_boost)
    result, island = figures(t, waves, edge, fall[0] - function_post.QUIET)
    print(f"# lowest island after the hand-off: {island}")
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PostError, ValueError, OSError) as error:
        print(f"handoff failed: {error}", file=sys.stderr)
        sys.exit(1)
