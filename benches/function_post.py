#!/usr/bin/env python3
"""Figures of the function bench from its waveforms."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meishift import measure  # noqa: E402

TONE_HZ = 16.8e9
BAND = 0.02
MEASURE_DELAY = 0.8e-9      # after mid-ramp, so the fit starts 0.65 ns after the ramp ends
MEASURE_GUARD = 0.1e-9      # before it shuts
FIT_STEP = 1.5e-12          # largest median time step in a fit
STEADY = 200e-9             # active current is averaged over 20 clock periods of steady code
PD_SETTLE = 150e-9          # power-down current and level are read after this
PD_PERIODS = 5              # least whole clock periods in the power-down average
CLOCK = 10e-9
WINDOW_GUARD = 0.5e-9       # the tone ramps before a window's mid-point and rings after it shuts
QUIET = 2e-9                # each settling interval ends this long before the next event
DRIFT = 5e-4                # largest movement of a settled node, as a fraction of its value
DRIFT_SPAN = 40e-9          # over the end of the steady stretch before power-down
LEVEL_TOL_DB = 0.05


class PostError(RuntimeError):
    pass


# WAVEFORMS

def wrdata_names(deck_text):
    """Vector names of the 'wrdata waves.txt' line of the deck, continuations joined."""
    joined = re.sub(r"\n\+", " ", deck_text)
    match = re.search(r"^wrdata\s+waves\.txt\s+(.+)$", joined, re.MULTILINE)
    if not match:
        raise PostError("deck has no 'wrdata waves.txt' line")
    return match.group(1).split()


def load(run_dir):
    deck = run_dir / "run.sp"
    if not deck.is_file():
        raise PostError(f"{deck} does not exist")
    names = wrdata_names(deck.read_text())
    data = measure.read_wrdata(run_dir / "waves.txt", 2 * len(names))
    time = data[:, 0]
    waves = {name: data[:, 2 * k + 1] for k, name in enumerate(names)}
    return time, waves


def deck_level(run_dir):
    """The tone level in dBm and the source resistance that the deck states."""
    text = (run_dir / "run.sp").read_text()
    return measure.deck_param(text, "pin_dbm"), measure.deck_param(text, "rport")


def crossings(t, v, level, rising):
    """Every crossing of level in one direction, interpolated."""
    above = v >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    return [t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]) for k in index]


def mean_between(t, v, t0, t1):
    if not t[0] <= t0 < t1 <= t[-1]:
        raise PostError(f"average window {t0:g} to {t1:g} is outside the record")
    grid = np.union1d(t[(t > t0) & (t < t1)], [t0, t1])
    return float(np.trapezoid(np.interp(grid, t, v), grid) / (t1 - t0))


def hold_through(t, v, windows):
    """Hold each node at its value before a tone window until the tone has died."""
    held = v.copy()
    for start, end in windows:
        inside = (t >= start - WINDOW_GUARD) & (t <= end + WINDOW_GUARD)
        held[inside] = np.interp(start - WINDOW_GUARD, t, v)
    return held


# FIGURES

def tone_windows(t, waves):
    opens = crossings(t, waves["win"], 0.5, True)
    shuts = crossings(t, waves["win"], 0.5, False)
    if len(opens) != len(shuts) or len(opens) < 2:
        raise PostError("tone windows are not paired")
    return list(zip(opens, shuts))


def window_tones(t, waves, rport=50.0):
    """Phase from tone to rf_out and the tone's available power, for each window."""
    result = []
    for start, end in tone_windows(t, waves):
        fit = (start + MEASURE_DELAY, end - MEASURE_GUARD)

        # At the 2.4 ps steps that the tone alone gives, gear puts up to 1 deg of
        # error on the phase per code, so a coarse record is refused.
        inside = t[(t >= fit[0]) & (t <= fit[1])]
        step = float(np.median(np.diff(inside))) if inside.size > 1 else fit[1] - fit[0]
        if step > FIT_STEP:
            raise PostError(f"the window at {start * 1e9:.1f} ns is sampled every {step * 1e12:.2f} ps, "
                            f"more than {FIT_STEP * 1e12:g} ps")
        phase = measure.phase_shift_deg(t, waves["tone"], waves["rf_out"], TONE_HZ, *fit)
        result.append((start, end, phase, measure.tone_dbm(t, waves["tone"], TONE_HZ, *fit, r=rport)))
    return result


def node_groups(waves):
    """The settling nodes: mid-bias, islands and switch gates."""
    mid = [n for n in waves if n.endswith(".mid")]
    gates = [n for n in waves if re.search(r"[._]gate$", n)]
    islands = [n for n in waves if n not in mid + gates and n.startswith("xdut.")]
    if not mid or not gates or not islands:
        raise PostError("waveforms lack the mid-bias, an island or a gate")
    return mid, islands, gates


def settled_values(t, names, waves, end):
    """Each node's value at end, after a check that it has stopped moving over the DRIFT_SPAN before."""
    settled = {}
    span = (t >= end - DRIFT_SPAN) & (t <= end)
    for name in names:
        value = float(np.interp(end, t, waves[name]))
        if value <= 0:
            raise PostError(f"{name} has no settled value ({value * 1e3:.3f} mV before power-down)")
        stretch = np.append(waves[name][span], value)
        drift = float(np.max(stretch) - np.min(stretch))
        if drift > DRIFT * value:
            raise PostError(f"{name} is not settled before power-down: it moves {drift * 1e3:.3f} mV "
                            f"over the last {DRIFT_SPAN * 1e9:g} ns, more than {DRIFT:.2%} of "
                            f"{value * 1e3:.2f} mV")
        settled[name] = value
    return settled


def figures(t, waves, vdd, rport=50.0):
    half = vdd / 2
    en_rise = crossings(t, waves["en"], half, True)
    en_fall = crossings(t, waves["en"], half, False)
    if len(en_rise) != 1 or len(en_fall) != 1:
        raise PostError("expected one enable pulse")
    t_en, t_off = en_rise[0], en_fall[0]

    tones = window_tones(t, waves, rport)
    windows = [(start, end) for start, end, _, _ in tones]
    levels = [dbm for _, _, _, dbm in tones]
    if max(levels) - min(levels) > LEVEL_TOL_DB:
        raise PostError("the tone level differs between windows: "
                        + ", ".join(f"{dbm:.2f}" for dbm in levels) + " dBm")

    code_names = [f"code{bit}" for bit in range(4)]
    # Bits that change together cross a fraction of a picosecond apart, so edges
    # within 1 ns of each other count as one change.
    edges = sorted(c for name in code_names
                   for rising in (True, False) for c in crossings(t, waves[name], half, rising))
    changes = [c for k, c in enumerate(edges) if k == 0 or c - edges[k - 1] > 1e-9]
    events = [t_en] + [c for c in changes if t_en < c < t_off]

    def code_at(time):
        return sum(int(np.interp(time, t, waves[f"code{bit}"]) > half) << bit for bit in range(4))

    mid, islands, gates = node_groups(waves)

    # SETTLED VALUES
    # The mid-bias and the islands sit at the same value in every state, so
    # each takes its own from the end of the steady stretch before power-down.
    # A gate settles to the rail it is driven to.
    if t_off - QUIET - DRIFT_SPAN < max([events[-1]] + [end for _, end in windows]):
        raise PostError(f"no {DRIFT_SPAN * 1e9:g} ns of steady code before power-down")
    settled = settled_values(t, mid + islands, waves, t_off - QUIET)

    margins, wakeup = [], None
    ends = events[1:] + [t_off]
    for start, end in zip(events, ends):
        quiet = end - QUIET
        settles = {}
        for name in mid + islands + gates:
            v = hold_through(t, waves[name], windows)
            if name in gates:
                final = vdd if np.interp(quiet, t, v) > half else 0.0
                tol = BAND * vdd
            else:
                final = settled[name]
                tol = BAND * final
            try:
                settles[name] = measure.settle_time(t[t <= quiet], v[t <= quiet], final, tol, start)
            except ValueError as error:
                raise PostError(f"{name} is outside its {BAND:.0%} band {QUIET * 1e9:g} ns before "
                                f"the event at {end * 1e9:.1f} ns ({error})") from None
        last = max(settles.values())
        rises = [r for r in crossings(t, waves["ready"], half, True) if start < r < end]
        ready_at = rises[0] if rises else start
        if np.interp(end - 1e-9, t, waves["ready"]) < half:
            raise PostError(f"ready is low before the event at {end * 1e9:.1f} ns")
        margins.append(ready_at - last)
        if start == t_en:
            wakeup = max(settles[n] for n in mid + gates) - t_en

    # PHASE
    # Every window reads an applied code after ready, and code 0000 in its own
    # window is the reference.
    for start, _, _, _ in tones:
        if np.interp(start, t, waves["ready"]) < half:
            raise PostError(f"the window at {start * 1e9:.1f} ns opens while ready is low")
    reference = [phase for start, _, phase, _ in tones if code_at(start) == 0]
    if len(reference) != 1:
        raise PostError(f"expected one window on code 0000, found {len(reference)}")
    errors = {}
    for start, end, phase, _ in tones:
        code = code_at(start)
        if code == 0:
            continue
        if f"{code:04b}" in errors:
            raise PostError(f"code {code:04b} has two windows")
        shift = measure.wrap_deg(phase - reference[0])
        errors[f"{code:04b}"] = abs(measure.wrap_deg(shift - measure.STEP_DEG * code))
    _, phase_error = measure.worst_of(errors, "max")

    supply = -waves["i(vdd)"]
    steady_end = t_off - 10e-9
    if any(steady_end - STEADY < c for c in changes if c < t_off) or \
            any(steady_end - STEADY < w[1] for w in windows):
        raise PostError(f"less than {STEADY * 1e9:g} ns of steady code before power-down")
    idd_active = mean_between(t, supply, steady_end - STEADY, steady_end)
    # the clock keeps running in power-down and its edges spike the supply, so
    # the average takes whole clock periods
    periods = int((t[-1] - t_off - PD_SETTLE) / CLOCK)
    if periods < PD_PERIODS:
        raise PostError("power-down window too short")
    idd_pd = mean_between(t, supply, t_off + PD_SETTLE, t_off + PD_SETTLE + periods * CLOCK)

    level = 0.0
    for name in mid + islands + gates:
        tail = t >= t_off + PD_SETTLE
        head = (t >= t_en - 50e-9) & (t < t_en)
        level = max(level, float(np.max(np.abs(waves[name][tail]))),
                    float(np.max(np.abs(waves[name][head]))))

    return {
        "wakeup_ns": wakeup * 1e9,
        "ready_margin_ns": min(margins) * 1e9,
        "phase_error_deg": phase_error,
        "idd_active_ua": idd_active * 1e6,
        "idd_pd_ua": idd_pd * 1e6,
        "pd_level_mv": level * 1e3,
        "tone_dbm": levels[0],
    } | {f"phase_error_{code}_deg": value for code, value in errors.items()}


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not run_dir or not vdd:
        raise PostError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    run_dir = Path(run_dir)
    t, waves = load(run_dir)
    stated, rport = deck_level(run_dir)
    points, seconds = measure.read_run_cost(run_dir / "run.log", 1)
    result = figures(t, waves, float(vdd), rport)
    if abs(result["tone_dbm"] - stated) > LEVEL_TOL_DB:
        raise PostError(f"the tone is {result['tone_dbm']:.2f} dBm where the deck states {stated:g} dBm")
    for start, _, phase, dbm in window_tones(t, waves, rport):
        print(f"# window at {start * 1e9:.1f} ns: {phase:.2f} deg from tone to rf_out, {dbm:.2f} dBm")
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    print(f"points = {points}")
    print(f"cpu_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PostError, ValueError, OSError) as error:
        print(f"function post failed: {error}", file=sys.stderr)
        sys.exit(1)
