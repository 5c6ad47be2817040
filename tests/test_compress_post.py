import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import compress_post  # noqa: E402

CASES = Path(__file__).parent / "cases"
COST_LOG = (CASES / "compress_run.log").read_text()
TONE_HZ = 16.8e9
TIME = np.arange(351) * 4e-12     # 0 to 1.4 ns
SMALL, LARGE = 20e-3, 632.456e-3  # EMF amplitudes of -30 and 0 dBm behind 50 ohm
DECK = "compress\n.param ftone=16.8g\n.param pin_dbm=-30 plarge_dbm=0 rport=50\n" \
       ".func emf(dbm) {sqrt(8 * rport * pow(10, (dbm - 30) / 10))}\n.end\n"


def tone(phase_deg, amplitude):
    ramp = np.minimum(TIME / 0.3e-9, 1.0)
    source = amplitude * ramp * np.sin(2 * math.pi * TONE_HZ * TIME)
    out = 0.4 * amplitude * ramp * np.sin(2 * math.pi * TONE_HZ * TIME + math.radians(phase_deg))
    return source, out


def write_state(path, small_phase, large_phase, small=SMALL, large=LARGE):
    columns = (TIME, *tone(small_phase, small), *tone(large_phase, large))
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")


def write_run(folder, moves, small=SMALL, large=LARGE, deck=DECK, log=COST_LOG):
    (folder / "run.sp").write_text(deck)
    (folder / "run.log").write_text(log)
    for state in range(16):
        phase = 170.0 + 22.5 * state
        write_state(folder / f"state_{state}", phase, phase + moves.get(state, 0.0), small, large)


def run(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert compress_post.main() == 0
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def fails(folder, monkeypatch, message):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    with pytest.raises(ValueError, match=message):
        compress_post.main()


# PHASE MOVE

@pytest.mark.parametrize("moves, worst", [({3: 5.0, 11: -7.0}, (7.0, 11)),
                                          ({3: -8.0, 11: 7.0}, (8.0, 3))])
def test_largest_phase_move(tmp_path, monkeypatch, capsys, moves, worst):
    write_run(tmp_path, moves)
    figures = run(tmp_path, monkeypatch, capsys)
    assert float(figures["phase_shift_deg"]) == pytest.approx(worst[0], abs=1e-3)
    assert int(figures["phase_shift_state"]) == worst[1]


def test_move_across_the_wrap(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, {8: 0.6})   # state 8 sits at 350 deg, so its large copy wraps to -9.4
    figures = run(tmp_path, monkeypatch, capsys)
    assert float(figures["phase_shift_deg"]) == pytest.approx(0.6, abs=1e-3)
    assert int(figures["phase_shift_state"]) == 8


def test_read_state_phase_and_level(tmp_path):
    write_state(tmp_path / "state_0", -100.0, -97.5)
    levels = compress_post.read_state(tmp_path / "state_0", 50.0)
    assert levels["small"][0] == pytest.approx(-100.0, abs=1e-6)
    assert levels["large"][0] == pytest.approx(-97.5, abs=1e-6)
    assert levels["small"][1] == pytest.approx(-30.0, abs=0.01)
    assert levels["large"][1] == pytest.approx(0.0, abs=0.01)
    write_state(tmp_path / "state_1", -100.0, -100.0, small=63.2e-3)
    assert compress_post.read_state(tmp_path / "state_1", 50.0)["small"][1] == pytest.approx(-20.0, abs=0.01)


# TONE LEVELS

def test_levels_are_printed(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, {})
    figures = run(tmp_path, monkeypatch, capsys)
    assert float(figures["tone_dbm"]) == pytest.approx(-30.0, abs=0.01)
    assert float(figures["large_dbm"]) == pytest.approx(0.0, abs=0.01)


def test_tone_ten_db_above_the_deck_fails(tmp_path, monkeypatch):
    write_run(tmp_path, {}, small=63.2e-3)
    fails(tmp_path, monkeypatch, "state_0 drives -20.01 dBm on its small copy where the deck states -30 dBm")


def test_swapped_copies_fail(tmp_path, monkeypatch):
    write_run(tmp_path, {}, small=LARGE, large=SMALL)
    fails(tmp_path, monkeypatch, "state_0 drives 0.00 dBm on its small copy")


@pytest.mark.parametrize("deck, message", [
    (None, "run.sp: no such file"),
    ("compress\n.param plarge_dbm=0 rport=50\n.end\n", "no .param pin_dbm"),
    ("compress\n.param pin_dbm=-3O plarge_dbm=0 rport=50\n.end\n", "not a plain number"),
])
def test_missing_or_garbled_level_fails(tmp_path, monkeypatch, deck, message):
    write_run(tmp_path, {})
    if deck is None:
        (tmp_path / "run.sp").unlink()
    else:
        (tmp_path / "run.sp").write_text(deck)
    fails(tmp_path, monkeypatch, message)


# STATES AND RECORDS

def test_missing_state_fails(tmp_path, monkeypatch):
    write_run(tmp_path, {})
    (tmp_path / "state_9").unlink()
    fails(tmp_path, monkeypatch, "state_9: no such file")


def test_one_copy_record_fails(tmp_path):
    path = tmp_path / "state_0"
    np.savetxt(path, np.column_stack((TIME, *tone(0.0, SMALL))), fmt="%.10e")
    with pytest.raises(ValueError, match="3 columns, expected 5"):
        compress_post.read_state(path, 50.0)


def test_short_record_fails(tmp_path):
    path = tmp_path / "state_0"
    write_state(path, 0.0, 0.0)
    rows = path.read_text().splitlines()
    path.write_text("\n".join(rows[:300]) + "\n")
    with pytest.raises(ValueError, match="outside the record"):
        compress_post.read_state(path, 50.0)


def test_state_left_in_reference_fails(tmp_path, monkeypatch):
    write_run(tmp_path, {})
    write_state(tmp_path / "state_6", 170.0, 170.0)
    fails(tmp_path, monkeypatch, "state 6")


def test_main_needs_its_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert compress_post.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# RUN COST

def test_cost_is_the_last_total(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, {})
    figures = run(tmp_path, monkeypatch, capsys)
    assert int(figures["points"]) == 19328
    assert float(figures["cpu_s"]) == pytest.approx(169.0, abs=0.05)


@pytest.mark.parametrize("edit, message", [
    (lambda log: None, "run.log: no such file"),
    (lambda log: "\n".join(line for line in log.splitlines() if not line.startswith("Transient")),
     "0 point counts and 0 analysis times, expected 16"),
    (lambda log: log.replace("Transient timepoints = 19328\n", ""), "15 point counts"),
    (lambda log: log.replace("= 19328", "= 1208"), "point counts .* do not grow"),
    (lambda log: log.replace("= 168.961", "= 10.7"), "analysis times .* do not grow"),
    (lambda log: log.replace("= 168.961", "= nan"), "analysis time that is not a number"),
])
def test_missing_or_garbled_cost_fails(tmp_path, monkeypatch, edit, message):
    write_run(tmp_path, {})
    log = edit(COST_LOG)
    if log is None:
        (tmp_path / "run.log").unlink()
    else:
        (tmp_path / "run.log").write_text(log)
    fails(tmp_path, monkeypatch, message)


def test_script_without_cost_exits_with_a_message(tmp_path):
    write_run(tmp_path, {}, log="Note: Simulation executed from .control section\n")
    done = subprocess.run([sys.executable, str(BENCHES / "compress_post.py")], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 1
    assert "compress post failed" in done.stderr
    assert done.stdout == ""
