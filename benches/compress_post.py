#!/usr/bin/env python3
"""Largest phase move from -30 dBm to 0 dBm over the 16 states."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meishift import measure  # noqa: E402

TONE_HZ = 16.8e9
WINDOW = (0.6e-9, 1.2e-9)   # 0.3 ns after the tone's ramp to the end of the run
LEVEL_TOL_DB = 0.05
COLUMNS = {"small": 1, "large": 3}   # tone, then output, after the common time column


def read_state(path, rport):
    """Phase from tone to output, and the tone's available power in dBm, at each level."""
    data = measure.read_wrdata(path, 5)
    t = data[:, 0]
    levels = {}
    for tag, column in COLUMNS.items():
        tone, out = data[:, column], data[:, column + 1]
        phase = measure.phase_shift_deg(t, tone, out, TONE_HZ, *WINDOW)
        levels[tag] = phase, measure.tone_dbm(t, tone, TONE_HZ, *WINDOW, r=rport)
    return levels


def deck_levels(run_dir):
    deck = Path(run_dir) / "run.sp"
    if not deck.is_file():
        raise ValueError(f"{deck}: no such file")
    text = deck.read_text()
    levels = {"small": measure.deck_param(text, "pin_dbm"), "large": measure.deck_param(text, "plarge_dbm")}
    return levels, measure.deck_param(text, "rport")


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("compress post failed: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    levels, rport = deck_levels(run_dir)

    # every state at both levels, each tone checked against the deck's level
    phases, drive = {}, {"small": [], "large": []}
    for state in range(16):
        for tag, (phase, dbm) in read_state(Path(run_dir) / f"state_{state}", rport).items():
            if abs(dbm - levels[tag]) > LEVEL_TOL_DB:
                raise ValueError(f"state_{state} drives {dbm:.2f} dBm on its {tag} copy "
                                 f"where the deck states {levels[tag]:g} dBm")
            phases[tag, state] = phase
            drive[tag].append(dbm)

    for state in range(1, 16):
        # a state whose code did not reach the switches sits a whole step off
        error = measure.wrap_deg(phases["small", state] - phases["small", 0] - measure.STEP_DEG * state)
        if abs(error) > measure.STEP_DEG / 2:
            raise ValueError(f"state {state} is {error:.1f} deg from its step, so its code was not applied")
    moves = {state: abs(measure.wrap_deg(phases["large", state] - phases["small", state])) for state in range(16)}
    state, worst = measure.worst_of(moves, "max")
    points, seconds = measure.read_run_cost(Path(run_dir) / "run.log", 16)

    print(f"tone_dbm = {min(drive['small']):.2f}")
    print(f"large_dbm = {min(drive['large']):.2f}")
    print(f"phase_shift_deg = {worst:.4f}")
    print(f"phase_shift_state = {state}")
    print(f"points = {points}")
    print(f"cpu_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, OSError) as error:
        print(f"compress post failed: {error}", file=sys.stderr)
        sys.exit(1)
