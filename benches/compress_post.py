#!/usr/bin/env python3
"""Largest phase move from -30 dBm to 0 dBm over the 16 states."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meishift import measure  # noqa: E402

TONE_HZ = 16.8e9
WINDOW = (0.6e-9, 1.4e-9)


def state_phase(path):
    data = measure.read_wrdata(path, 4)
    return measure.phase_shift_deg(data[:, 0], data[:, 1], data[:, 3], TONE_HZ, *WINDOW)


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("compress post failed: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    moves, small = {}, {}
    for state in range(16):
        small[state] = state_phase(Path(run_dir) / f"small_{state}")
        large = state_phase(Path(run_dir) / f"large_{state}")
        moves[state] = abs(measure.wrap_deg(large - small[state]))
    for state in range(1, 16):
        # a state whose code did not reach the switches sits a whole step off
        error = measure.wrap_deg(small[state] - small[0] - measure.STEP_DEG * state)
        if abs(error) > measure.STEP_DEG / 2:
            raise ValueError(f"state {state} is {error:.1f} deg from its step, so its code was not applied")
    state, worst = measure.worst_of(moves, "max")
    print(f"phase_shift_deg = {worst:.4f}")
    print(f"phase_shift_state = {state}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, OSError) as error:
        print(f"compress post failed: {error}", file=sys.stderr)
        sys.exit(1)
