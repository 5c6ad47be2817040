import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(BENCHES))
import function_post  # noqa: E402
from meishift import measure  # noqa: E402
from function_post import PostError, figures, load, window_tones, wrdata_names  # noqa: E402

VDD = 1.2
TONE_HZ = 16.8e9
WINDOWS_NS = (210, 307.5, 367.5, 427.5, 487.5)
CODES = (0b1111, 0b1001, 0b1010, 0b1100, 0b0000)
EN_NS, OFF_NS = 52.05, 702.05
END_NS = 905
APPLY_NS = 142.05
HANDOFF_NS = 177.05     # the start-up divider lets go
CLOCK_NS = (255.05, 315.05, 375.05, 435.05)     # code register edges after the four changes
READY_NS = (194.05, 306.05, 366.05, 426.05, 486.05)
REFERENCE_DEG = 30.0
MID_V = 0.3
TONE_V = 20e-3      # EMF amplitude of -30 dBm behind 50 ohm
COST_POINTS, COST_SECONDS = 15656, 605.7     # rusage lines of cases/function_run.log

MID = "xdut.xrf.xcore.mid"
ISLAND = "xdut.xrf.n1"
GATE_A = "xdut.xrf.xcore.xb180.xs_hpa.gate"
GATE_B = "xdut.xrf.xcore.xb90_xs_hpa_gate"     # extracted core names
GATE_C = "xdut.xrf.xcore.xb45_xm1_gate"

# segments as (start ns, value there, final value, time constant ns)
SEGMENTS = {
    MID: [(EN_NS, 0.0, MID_V, 10.0)],
    ISLAND: [(EN_NS, 0.0, MID_V, 10.0), (APPLY_NS, 0.36, MID_V, 10.0),
             (CLOCK_NS[0], 0.324, MID_V, 20.0), (OFF_NS, MID_V, 0.001, 5.0)],
    GATE_A: [(APPLY_NS, 0.0, VDD, 2.5), (CLOCK_NS[3], VDD, 0.0, 2.5)],
    GATE_B: [(APPLY_NS, 0.0, VDD, 3.0), (CLOCK_NS[0], VDD, 0.0, 4.0),
             (CLOCK_NS[2], 0.0, VDD, 3.0), (CLOCK_NS[3], VDD, 0.0, 3.0)],
    GATE_C: [(APPLY_NS, 0.0, VDD, 2.0), (CLOCK_NS[0], VDD, 0.0, 3.0),
             (CLOCK_NS[1], 0.0, VDD, 6.0), (CLOCK_NS[2], VDD, 0.0, 3.0)],
}
HEAD_V = {GATE_C: -0.004}     # power-down level before enable


# SYNTHETIC RECORD

def grid(window_step_ps=1, windows=WINDOWS_NS):
    coarse = np.arange(0, 1000 * END_NS + 1, 100)
    fine = [np.arange(1000 * start, 1000 * start + 1301, window_step_ps) for start in windows]
    return np.union1d(coarse, np.concatenate(fine)) * 1e-12


def relax(tn, initial, segments):
    v = np.full_like(tn, initial)
    for start, value, final, tau in sorted(segments):
        after = tn >= start
        v[after] = final + (value - final) * np.exp(-(tn[after] - start) / tau)
    return v


def record(ready=READY_NS, planted=None, mid_residual=0.002, code1_lag_ns=0.0, tone_v=TONE_V, window_step_ps=1,
           extra=None, held_deg=None):
    """A run of the deck's schedule; extra adds segments to a node, held_deg adds a window before ready."""
    windows = WINDOWS_NS if held_deg is None else (127,) + WINDOWS_NS
    t = grid(window_step_ps, windows)
    tn = t * 1e9

    def ramp(at, width=0.1):
        return np.clip((tn - at) / width, 0.0, 1.0)

    waves = {
        "en": VDD * (ramp(52) - ramp(702)),
        "code3": VDD * (1 - ramp(432)),
        "code2": VDD * (1 - ramp(252) + ramp(372) - ramp(432)),
        "code1": VDD * (1 - ramp(252 + code1_lag_ns) + ramp(312) - ramp(372)),
        "code0": VDD * (1 - ramp(312)),
    }
    edges = [ramp(rise - 0.05) - ramp(fall) for rise, fall in zip(ready, (255, 315, 375, 435, 702.2))]
    waves["ready"] = VDD * sum(edges)

    # tone windows, rf_out leads the tone by the reference phase plus 22.5 deg a step
    planted = planted or {}
    omega = 2 * math.pi * TONE_HZ
    phases = [REFERENCE_DEG + 22.5 * code + planted.get(code, 0.0) for code in CODES]
    if held_deg is not None:
        phases = [REFERENCE_DEG + held_deg] + phases
    gates = [ramp(start, 0.3) - ramp(start + 1.18) for start in windows]
    waves["win"] = sum(gates)
    levels = tone_v if np.ndim(tone_v) else [tone_v] * len(windows)
    waves["tone"] = sum(level * gate for level, gate in zip(levels, gates)) * np.sin(omega * t)
    waves["rf_out"] = sum(0.4 * level * gate * np.sin(omega * t + math.radians(phase))
                          for level, gate, phase in zip(levels, gates, phases))

    # 20 uA with a 100 uA pulse of 1 ns every 10 ns averages 30 uA
    supply = np.full_like(t, 0.3e-6)
    supply[(tn >= 52.1) & (tn < 490)] = 150e-6
    steady = (tn >= 490) & (tn < 695)
    slot = np.mod(np.round(tn * 10).astype(int), 100)
    supply[steady] = 20e-6 + 100e-6 * ((slot >= 1) & (slot <= 10))[steady]
    supply[(tn >= 695) & (tn < OFF_NS)] = 500e-6
    supply[(tn >= OFF_NS) & (tn < 820)] = 40e-6
    supply[tn >= 820] = 0.75e-6
    waves["i(vdd)"] = -supply

    segments = {name: list(parts) for name, parts in SEGMENTS.items()}
    segments[MID] += [(OFF_NS, MID_V, mid_residual, 5.0)]
    segments[GATE_A] += [(OFF_NS, VDD, 0.0, 2.0)]
    for name, parts in (extra or {}).items():
        segments[name] += parts
    for name, parts in segments.items():
        waves[name] = relax(tn, HEAD_V.get(name, 0.0), parts)
    return t, waves


def settle_ns(start, value, final, tau, tol):
    """Last exit of one exponential segment from final +/- tol."""
    return start + tau * math.log(abs(value - final) / tol)


@pytest.fixture(scope="module")
def nominal():
    t, waves = record(planted={0b1010: 4.0, 0b1001: -2.5})
    return figures(t, waves, VDD)


# FIGURES

def test_wakeup_counts_mid_and_gates_but_not_islands(nominal):
    gate_b = settle_ns(*SEGMENTS[GATE_B][0], 0.02 * VDD)
    assert nominal["wakeup_ns"] == pytest.approx(gate_b - EN_NS, abs=0.01)
    assert nominal["wakeup_ns"] == pytest.approx(90 + 3 * math.log(50), abs=0.01)


def test_ready_margin_is_the_worst_event(nominal):
    island_kick = settle_ns(*SEGMENTS[ISLAND][2], 0.02 * MID_V)
    assert island_kick == pytest.approx(CLOCK_NS[0] + 20 * math.log(4), abs=1e-9)
    assert nominal["ready_margin_ns"] == pytest.approx(READY_NS[1] - island_kick, abs=0.01)


def test_ready_before_gate_settles_is_negative():
    t, waves = record(ready=(194.05, 306.05, 330.05, 426.05, 486.05), planted={0b1001: -5.0, 0b1010: 4.0},
                      mid_residual=0.006)
    result = figures(t, waves, VDD)
    gate_c = settle_ns(*SEGMENTS[GATE_C][2], 0.02 * VDD)
    assert result["ready_margin_ns"] == pytest.approx(330.05 - gate_c, abs=0.01)
    assert result["ready_margin_ns"] < -8
    assert result["phase_error_deg"] == pytest.approx(5.0, abs=1e-3)
    assert result["phase_error_1001_deg"] == pytest.approx(5.0, abs=1e-3)
    assert result["pd_level_mv"] == pytest.approx(6.0, abs=1e-3)


def test_ready_pulse_before_settling_counts():
    t, waves = record()
    tn = t * 1e9
    waves["ready"] = waves["ready"] + VDD * ((tn >= 262) & (tn <= 264))
    island_kick = settle_ns(*SEGMENTS[ISLAND][2], 0.02 * MID_V)
    result = figures(t, waves, VDD)
    assert result["ready_margin_ns"] == pytest.approx(261.95 - island_kick, abs=0.01)


# SETTLED VALUES

TAIL_NS = 175.0


def tail(at, step):
    """A step down by step at a hand-off, back with the steady divider's time constant."""
    return [(at, MID_V - step, MID_V, TAIL_NS)]


def test_a_tail_at_power_down_fails_naming_the_node():
    # the last hand-off 45 ns after the last change, 6 mV down, is 2.1 mV off at the end
    t, waves = record(extra={MID: tail(477.05, 0.006), ISLAND: tail(477.05, 0.006)})
    with pytest.raises(PostError, match=r"xdut\.xrf\.xcore\.mid is not settled before power-down: "
                                        r"it moves 0\.4\d\d mV over the last 40 ns"):
        figures(t, waves, VDD)


@pytest.mark.parametrize("at_ns, settles", [(292.05, True), (414.05, False)])
def test_drift_limit_is_a_twentieth_of_a_percent(at_ns, settles):
    # a 4 mV step back with 175 ns moves 0.10 or 0.20 mV over the last 40 ns, against 0.15 mV allowed
    step = 0.004
    end = OFF_NS - 2
    drift = step * (math.exp(-(end - 40 - at_ns) / TAIL_NS) - math.exp(-(end - at_ns) / TAIL_NS))
    assert drift == pytest.approx(0.10e-3 if settles else 0.20e-3, abs=0.01e-3)
    t, waves = record(extra={MID: tail(at_ns, step)})
    if settles:
        figures(t, waves, VDD)
    else:
        with pytest.raises(PostError, match=r"mid is not settled .* 0\.2\d\d mV over the last 40 ns"):
            figures(t, waves, VDD)


def test_a_tail_on_one_island_names_that_island():
    t, waves = record(extra={ISLAND: tail(477.05, 0.006)})
    with pytest.raises(PostError, match=r"xdut\.xrf\.n1 is not settled"):
        figures(t, waves, VDD)


def test_a_step_that_settles_passes():
    # the same 6 mV step back with 20 ns leaves nothing at the end
    step = [(477.05, MID_V - 0.006, MID_V, 20.0)]
    t, waves = record(extra={MID: step, ISLAND: step})
    result = figures(t, waves, VDD)
    assert result["ready_margin_ns"] == pytest.approx(READY_NS[1] - settle_ns(*SEGMENTS[ISLAND][2], 0.02 * MID_V),
                                                      abs=0.01)


def test_ready_ahead_of_a_slow_tail_is_read_against_the_settled_value():
    # 7.2 mV down at the wake-up hand-off and back with 175 ns: the tail is too
    # small at the end for the drift check, but ready leads the settled band
    step = 0.0072
    t, waves = record(extra={MID: tail(HANDOFF_NS, step)})
    settled = MID_V - step * math.exp(-(OFF_NS - 2 - HANDOFF_NS) / TAIL_NS)
    band = 0.02 * settled
    enters = HANDOFF_NS - TAIL_NS * math.log((MID_V - settled + band) / step)
    assert enters == pytest.approx(198.9, abs=0.1)
    result = figures(t, waves, VDD)
    assert result["ready_margin_ns"] == pytest.approx(READY_NS[0] - enters, abs=0.01)
    assert result["wakeup_ns"] == pytest.approx(enters - EN_NS, abs=0.01)


def test_a_gate_off_its_rail_before_the_next_change_fails():
    # held 0.1 V short of vdd after the change at 312 ns
    t, waves = record(extra={GATE_C: [(CLOCK_NS[1] + 0.01, 0.0, VDD - 0.1, 6.0)]})
    with pytest.raises(PostError, match=r"xdut\.xrf\.xcore\.xb45_xm1_gate is outside its 2% band .* "
                                        r"the event at 372\.\d ns"):
        figures(t, waves, VDD)


def test_a_change_inside_the_settled_stretch_fails():
    t, waves = record()
    tn = t * 1e9
    waves["code0"] = VDD * np.clip((tn - 690) / 0.1, 0.0, 1.0) + waves["code0"]
    with pytest.raises(PostError, match="no 40 ns of steady code before power-down"):
        figures(t, waves, VDD)


def test_no_settled_value_fails():
    t, waves = record()
    waves[ISLAND] = -waves[ISLAND]
    with pytest.raises(PostError, match=r"xdut\.xrf\.n1 has no settled value"):
        figures(t, waves, VDD)


# PHASE REFERENCE

def test_phase_error_names_the_planted_code(nominal):
    assert nominal["phase_error_deg"] == pytest.approx(4.0, abs=1e-3)
    assert nominal["phase_error_1010_deg"] == pytest.approx(4.0, abs=1e-3)
    assert nominal["phase_error_1001_deg"] == pytest.approx(2.5, abs=1e-3)
    assert nominal["phase_error_1111_deg"] == pytest.approx(0.0, abs=1e-3)
    assert nominal["phase_error_1100_deg"] == pytest.approx(0.0, abs=1e-3)


def test_phase_lag_is_not_a_match():
    t, waves = record()
    waves["tone"], waves["rf_out"] = waves["rf_out"], waves["tone"]
    result = figures(t, waves, VDD)
    assert result["phase_error_1001_deg"] == pytest.approx(45.0, abs=1e-3)
    assert result["phase_error_1010_deg"] == pytest.approx(90.0, abs=1e-3)


def test_reference_is_the_applied_0000_and_not_the_held_state():
    # the held state reads 1.22 deg off the applied 0000, as at ss_cold
    t, waves = record(held_deg=1.22, planted={0b1001: -2.5})
    phases = [phase for _, _, phase, _ in window_tones(t, waves)]
    assert phases[0] - phases[-1] == pytest.approx(1.22, abs=1e-3)
    with pytest.raises(PostError, match=r"window at 127\.\d ns opens while ready is low"):
        figures(t, waves, VDD)

    # without the held window every code reads against the applied 0000
    tn = t * 1e9
    held = (tn >= 126) & (tn <= 129)
    for name in ("win", "tone", "rf_out"):
        waves[name][held] = 0.0
    result = figures(t, waves, VDD)
    assert result["phase_error_1001_deg"] == pytest.approx(2.5, abs=1e-3)
    assert result["phase_error_1111_deg"] == pytest.approx(0.0, abs=1e-3)
    assert result["phase_error_1100_deg"] == pytest.approx(0.0, abs=1e-3)


def test_an_offset_reference_moves_every_code():
    # 0000 read 1.22 deg late puts 1.22 deg on every other code, with the sign of each
    t, waves = record(planted={0b0000: -1.22, 0b1001: -2.5})
    result = figures(t, waves, VDD)
    assert result["phase_error_1111_deg"] == pytest.approx(1.22, abs=1e-3)
    assert result["phase_error_1100_deg"] == pytest.approx(1.22, abs=1e-3)
    assert result["phase_error_1001_deg"] == pytest.approx(1.28, abs=1e-3)
    assert "phase_error_0000_deg" not in result


def test_no_window_on_0000_fails():
    t, waves = record()
    tn = t * 1e9
    last = (tn >= 487) & (tn <= 490)
    for name in ("win", "tone", "rf_out"):
        waves[name][last] = 0.0
    with pytest.raises(PostError, match="one window on code 0000, found 0"):
        figures(t, waves, VDD)


# CURRENTS

def test_currents_and_power_down_level(nominal):
    assert nominal["idd_active_ua"] == pytest.approx(30.0, abs=1e-3)
    assert nominal["idd_pd_ua"] == pytest.approx(0.75, abs=1e-4)
    assert nominal["pd_level_mv"] == pytest.approx(4.0, abs=1e-3)


def test_power_down_current_takes_whole_clock_periods():
    # 20 uA for 1 ns of every 10 ns clock period on 0.75 uA averages 2.75 uA
    t, waves = record()
    tn = t * 1e9
    slot = np.mod(np.round(tn * 10).astype(int), 100)
    supply = -waves["i(vdd)"]
    tail_part = tn >= 820
    supply[tail_part] = 0.75e-6 + 20e-6 * ((slot >= 1) & (slot <= 10))[tail_part]
    waves["i(vdd)"] = -supply
    assert figures(t, waves, VDD)["idd_pd_ua"] == pytest.approx(2.75, abs=0.02)


def test_figure_names(nominal):
    assert set(nominal) == {"wakeup_ns", "ready_margin_ns", "phase_error_deg", "idd_active_ua",
                            "idd_pd_ua", "pd_level_mv", "tone_dbm", "phase_error_1111_deg",
                            "phase_error_1001_deg", "phase_error_1010_deg", "phase_error_1100_deg"}


# TONE LEVEL

def test_tone_level_known_answers(nominal):
    assert nominal["tone_dbm"] == pytest.approx(-30.0, abs=0.01)
    t, waves = record(tone_v=63.2e-3)
    assert figures(t, waves, VDD)["tone_dbm"] == pytest.approx(-20.0, abs=0.01)


def test_window_tones_phase_and_level():
    t, waves = record(planted={0b1010: 4.0})
    tones = window_tones(t, waves)
    assert [start * 1e9 for start, *_ in tones] == pytest.approx([w + 0.15 for w in WINDOWS_NS], abs=1e-6)
    assert [end * 1e9 for _, end, *_ in tones] == pytest.approx([w + 1.23 for w in WINDOWS_NS], abs=1e-6)
    phases = [phase for _, _, phase, _ in tones]
    assert phases[-1] == pytest.approx(REFERENCE_DEG, abs=1e-3)
    assert phases[2] == pytest.approx(measure.wrap_deg(REFERENCE_DEG + 22.5 * 0b1010 + 4.0), abs=1e-3)
    assert all(dbm == pytest.approx(-30.0, abs=0.01) for *_, dbm in tones)


def test_fit_starts_after_the_ring_down():
    # each ramp sets off a ring at 15 GHz that decays with 50 ps, which moves
    # code 1111 by 0.37 deg in a fit starting 0.2 ns after the ramp
    t, waves = record(planted={0b1010: 4.0})
    tn = t * 1e9
    ring = np.zeros_like(t)
    for start in WINDOWS_NS:
        after = tn >= start + 0.3
        ring[after] += 3 * TONE_V * np.exp(-(tn[after] - start - 0.3) / 0.05) * np.sin(2 * math.pi * 15e9 * t[after])
    waves["rf_out"] = waves["rf_out"] + ring
    result = figures(t, waves, VDD)
    assert result["phase_error_1010_deg"] == pytest.approx(4.0, abs=2e-3)
    assert result["phase_error_1001_deg"] == pytest.approx(0.0, abs=2e-3)
    assert result["phase_error_1111_deg"] == pytest.approx(0.0, abs=2e-3)
    assert result["phase_error_1100_deg"] == pytest.approx(0.0, abs=2e-3)


def test_tone_level_that_moves_between_windows_fails():
    t, waves = record(tone_v=[20e-3, 20e-3, 63.2e-3, 20e-3, 20e-3])
    with pytest.raises(PostError, match="differs between windows"):
        figures(t, waves, VDD)


def test_coarse_window_steps_fail():
    t, waves = record(window_step_ps=4)
    with pytest.raises(PostError, match=r"window at 210\.\d ns is sampled every 4\.00 ps"):
        figures(t, waves, VDD)


def test_code_bits_a_fraction_of_a_picosecond_apart():
    t, waves = record(code1_lag_ns=0.0012, planted={0b1010: 4.0, 0b1001: -2.5})
    both = [function_post.crossings(t, waves[name], VDD / 2, False)[0] for name in ("code2", "code1")]
    assert abs(both[1] - both[0]) < 1e-12
    assert round(both[0], 12) != round(both[1], 12)
    result = figures(t, waves, VDD)
    assert result["ready_margin_ns"] == pytest.approx(
        READY_NS[1] - settle_ns(*SEGMENTS[ISLAND][2], 0.02 * MID_V), abs=0.01)


# BAD RECORDS

def test_second_enable_pulse_fails():
    t, waves = record()
    tn = t * 1e9
    waves["en"] = waves["en"] + VDD * ((tn >= 850) & (tn <= 860))
    with pytest.raises(PostError, match="enable"):
        figures(t, waves, VDD)


def test_missing_window_node_fails():
    t, waves = record()
    del waves["win"]
    with pytest.raises((PostError, KeyError), match="win"):
        figures(t, waves, VDD)


def test_missing_gate_fails():
    t, waves = record()
    del waves[GATE_A], waves[GATE_B], waves[GATE_C]
    with pytest.raises(PostError, match="gate"):
        figures(t, waves, VDD)


# WRDATA LINE AND LOADING

def test_wrdata_names_of_the_deck():
    names = wrdata_names((BENCHES / "function.sp").read_text())
    assert names[:10] == ["tone", "win", "rf_out", "ready", "en", "code3", "code2", "code1", "code0", "i(vdd)"]
    assert names[10] == MID
    assert "xdut.xrf.xcore.xb180_hp_a" in names
    assert names[-1] == "xdut.xrf.xcore.xb90_xtrim_xs2_gate"
    assert len(names) == 44


def test_wrdata_names_joins_continuations_only_of_its_line():
    deck = "save a b\n+ c\n.control\nwrdata waves.txt x y\n+ z\n+ w(1)\nwrdata other.txt q\n.endc\n"
    assert wrdata_names(deck) == ["x", "y", "z", "w(1)"]


def test_deck_without_wrdata_fails():
    with pytest.raises(PostError, match="wrdata"):
        wrdata_names("title\n.control\ntran 1n 1u\nwrdata other.txt a b\n.endc\n")


def test_load_maps_names_to_columns(tmp_path):
    (tmp_path / "run.sp").write_text("bench\n.control\nwrdata waves.txt en\n+ i(vdd) ready\n.endc\n")
    (tmp_path / "waves.txt").write_text("0 0.1 0 -2e-6 0 1.2\n1e-9 0.2 1e-9 -3e-6 1e-9 0\n")
    t, waves = load(tmp_path)
    assert list(t) == [0, 1e-9]
    assert list(waves["en"]) == [0.1, 0.2]
    assert list(waves["i(vdd)"]) == [-2e-6, -3e-6]
    assert list(waves["ready"]) == [1.2, 0]


def test_load_fails_on_missing_or_short_files(tmp_path):
    with pytest.raises(PostError, match="run.sp"):
        load(tmp_path)
    (tmp_path / "run.sp").write_text("bench\n.control\nwrdata waves.txt en ready\n.endc\n")
    with pytest.raises(ValueError, match="no such file"):
        load(tmp_path)
    (tmp_path / "waves.txt").write_text("0 0.1 0 1.2\n1e-9 0.2 1e-9\n")
    with pytest.raises(ValueError, match="3 columns"):
        load(tmp_path)


def write_run(folder, deck_params, waves_of=None, log="function_run.log"):
    t, waves = waves_of or record()
    names = list(waves)
    (folder / "run.sp").write_text(f"bench\n.param {deck_params}\n.control\nwrdata waves.txt "
                                   + " ".join(names) + "\n.endc\n.end\n")
    np.savetxt(folder / "waves.txt", np.column_stack([column for name in names for column in (t, waves[name])]),
               fmt="%.9e")
    if log:
        (folder / "run.log").write_text((CASES / log).read_text())


def prepare_main(folder, monkeypatch, deck_params="pin_dbm=-30 rport=50", log="function_run.log"):
    write_run(folder, deck_params, log=log)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))


def test_main_prints_the_level_and_figures(tmp_path, monkeypatch, capsys):
    prepare_main(tmp_path, monkeypatch)
    assert function_post.main() == 0
    lines = capsys.readouterr().out.splitlines()
    printed = dict(line.split(" = ") for line in lines if not line.startswith("#"))
    assert float(printed["tone_dbm"]) == pytest.approx(-30.0, abs=0.01)
    assert float(printed["phase_error_1010_deg"]) == pytest.approx(0.0, abs=1e-3)
    assert sum(line.startswith("# window at") for line in lines) == len(WINDOWS_NS)


def test_main_prints_the_run_cost(tmp_path, monkeypatch, capsys):
    prepare_main(tmp_path, monkeypatch)
    assert function_post.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-2:] == [f"points = {COST_POINTS}", f"cpu_s = {COST_SECONDS}"]


@pytest.mark.parametrize("log, message", [
    (None, "run.log: no such file"),
    ("function_run_garbled.log", "0 point counts"),
    ("function_run_bad_time.log", "could not convert"),
    ("function_run_two.log", "expected 1"),
])
def test_main_fails_without_one_clean_run_cost(tmp_path, monkeypatch, capsys, log, message):
    prepare_main(tmp_path, monkeypatch, log=log)
    with pytest.raises((PostError, ValueError), match=message):
        function_post.main()
    assert capsys.readouterr().out == ""


def test_script_exits_non_zero_on_a_garbled_run_cost(tmp_path):
    write_run(tmp_path, "pin_dbm=-30 rport=50", log="function_run_garbled.log")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    status = subprocess.run([sys.executable, str(BENCHES / "function_post.py")], env=environment,
                            capture_output=True, text=True, timeout=120)
    assert status.returncode == 1
    assert "function post failed" in status.stderr
    assert "points" not in status.stdout and "cpu_s" not in status.stdout


@pytest.mark.parametrize("params, message", [
    ("pin_dbm=-20 rport=50", "the tone is -30.00 dBm where the deck states -20 dBm"),
    ("pin_dbm=-30 rport=5", "the tone is -20.00 dBm where the deck states -30 dBm"),
    ("rport=50", "no .param pin_dbm"),
    ("pin_dbm=minus30 rport=50", "not a plain number"),
])
def test_main_fails_on_a_wrong_missing_or_garbled_level(tmp_path, monkeypatch, params, message):
    prepare_main(tmp_path, monkeypatch, params)
    with pytest.raises((PostError, ValueError), match=message):
        function_post.main()


def test_main_needs_its_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", "/nonexistent")
    with pytest.raises(PostError, match="SIGNOFF_VDD"):
        function_post.main()


# WAKE-UP PLOT

def test_wakeup_plot_reads_the_last_island_against_its_settled_band(tmp_path, capsys):
    import wakeup_plot
    write_run(tmp_path, "pin_dbm=-30 rport=50", log=None)
    assert wakeup_plot.main([str(tmp_path), str(tmp_path / "wakeup.png"), "--vdd", str(VDD)]) == 0
    island_in = settle_ns(*SEGMENTS[ISLAND][1], 0.02 * MID_V) - EN_NS
    assert f"last island {ISLAND} in its band {island_in:.1f} ns after en" in capsys.readouterr().out
    assert (tmp_path / "wakeup.png").stat().st_size > 0


def test_wakeup_plot_refuses_a_record_that_has_not_settled(tmp_path):
    import wakeup_plot
    write_run(tmp_path, "pin_dbm=-30 rport=50", waves_of=record(extra={MID: tail(477.05, 0.006)}), log=None)
    with pytest.raises(PostError, match="mid is not settled"):
        wakeup_plot.main([str(tmp_path), str(tmp_path / "wakeup.png"), "--vdd", str(VDD)])
