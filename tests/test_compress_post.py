import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import compress_post  # noqa: E402

TONE_HZ = 16.8e9
TIME = np.arange(351) * 4e-12     # 0 to 1.4 ns
SMALL, LARGE = 20e-3, 632.456e-3  # EMF amplitudes of -30 and 0 dBm behind 50 ohm
DECK = "compress\n.param ftone=16.8g\n.param pin_dbm=-30 plarge_dbm=0 rport=50\n" \
       ".func emf(dbm) {sqrt(8 * rport * pow(10, (dbm - 30) / 10))}\n.end\n"


def write_state(path, phase_deg, amplitude):
    ramp = np.minimum(TIME / 0.3e-9, 1.0)
    tone = amplitude * ramp * np.sin(2 * math.pi * TONE_HZ * TIME)
    out = 0.4 * amplitude * ramp * np.sin(2 * math.pi * TONE_HZ * TIME + math.radians(phase_deg))
    np.savetxt(path, np.column_stack((TIME, tone, TIME, out)), fmt="%.10e")


def write_run(folder, moves, small=SMALL, deck=DECK):
    (folder / "run.sp").write_text(deck)
    for state in range(16):
        phase = 170.0 + 22.5 * state
        write_state(folder / f"small_{state}", phase, small)
        write_state(folder / f"large_{state}", phase + moves.get(state, 0.0), LARGE)


def run(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert compress_post.main() == 0
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


@pytest.mark.parametrize("moves, worst", [({3: 5.0, 11: -7.0}, (7.0, 11)),
                                          ({3: -8.0, 11: 7.0}, (8.0, 3))])
def test_largest_phase_move(tmp_path, monkeypatch, capsys, moves, worst):
    write_run(tmp_path, moves)
    figures = run(tmp_path, monkeypatch, capsys)
    assert float(figures["phase_shift_deg"]) == pytest.approx(worst[0], abs=1e-3)
    assert int(figures["phase_shift_state"]) == worst[1]


def test_levels_are_printed(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, {})
    figures = run(tmp_path, monkeypatch, capsys)
    assert float(figures["tone_dbm"]) == pytest.approx(-30.0, abs=0.01)
    assert float(figures["large_dbm"]) == pytest.approx(0.0, abs=0.01)


def test_read_state_phase_and_level(tmp_path):
    write_state(tmp_path / "small_0", -100.0, SMALL)
    write_state(tmp_path / "small_1", -100.0, 63.2e-3)
    phase, dbm = compress_post.read_state(tmp_path / "small_0", 50.0)
    assert phase == pytest.approx(-100.0, abs=1e-6)
    assert dbm == pytest.approx(-30.0, abs=0.01)
    assert compress_post.read_state(tmp_path / "small_1", 50.0)[1] == pytest.approx(-20.0, abs=0.01)


def test_tone_ten_db_above_the_deck_fails(tmp_path, monkeypatch):
    write_run(tmp_path, {}, small=63.2e-3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="small_0 drives -20.01 dBm where the deck states -30 dBm"):
        compress_post.main()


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
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match=message):
        compress_post.main()


def test_missing_state_fails(tmp_path, monkeypatch):
    (tmp_path / "run.sp").write_text(DECK)
    for name, amplitude in (("small_0", SMALL), ("large_0", LARGE), ("small_1", SMALL)):
        write_state(tmp_path / name, 0.0, amplitude)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="large_1: no such file"):
        compress_post.main()


def test_short_record_fails(tmp_path):
    path = tmp_path / "small_0"
    write_state(path, 0.0, SMALL)
    rows = path.read_text().splitlines()
    path.write_text("\n".join(rows[:300]) + "\n")
    with pytest.raises(ValueError, match="outside the record"):
        compress_post.read_state(path, 50.0)


def test_main_needs_its_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert compress_post.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_state_left_in_reference_fails(tmp_path, monkeypatch):
    write_run(tmp_path, {})
    write_state(tmp_path / "small_6", 170.0, SMALL)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="state 6"):
        compress_post.main()
