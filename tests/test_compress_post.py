import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import compress_post  # noqa: E402

TONE_HZ = 16.8e9
TIME = np.arange(351) * 4e-12     # 0 to 1.4 ns


def write_state(path, phase_deg, amplitude):
    ramp = np.minimum(TIME / 0.3e-9, 1.0)
    tone = amplitude * ramp * np.sin(2 * math.pi * TONE_HZ * TIME)
    out = 0.4 * amplitude * ramp * np.sin(2 * math.pi * TONE_HZ * TIME + math.radians(phase_deg))
    np.savetxt(path, np.column_stack((TIME, tone, TIME, out)), fmt="%.10e")


def write_run(folder, moves):
    for state in range(16):
        phase = 170.0 + 22.5 * state
        write_state(folder / f"small_{state}", phase, 63.2e-3)
        write_state(folder / f"large_{state}", phase + moves.get(state, 0.0), 632e-3)


def run(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert compress_post.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return float(figures["phase_shift_deg"]), int(figures["phase_shift_state"])


@pytest.mark.parametrize("moves, worst", [({3: 5.0, 11: -7.0}, (7.0, 11)),
                                          ({3: -8.0, 11: 7.0}, (8.0, 3))])
def test_largest_phase_move(tmp_path, monkeypatch, capsys, moves, worst):
    write_run(tmp_path, moves)
    shift, state = run(tmp_path, monkeypatch, capsys)
    assert shift == pytest.approx(worst[0], abs=1e-3)
    assert state == worst[1]


def test_state_phase_reads_tone_and_output_columns(tmp_path):
    write_state(tmp_path / "small_0", -100.0, 63.2e-3)
    assert compress_post.state_phase(tmp_path / "small_0") == pytest.approx(-100.0, abs=1e-6)


def test_missing_state_fails(tmp_path, monkeypatch):
    for name in ("small_0", "large_0", "small_1"):
        write_state(tmp_path / name, 0.0, 63.2e-3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="large_1: no such file"):
        compress_post.main()


def test_short_record_fails(tmp_path):
    path = tmp_path / "small_0"
    write_state(path, 0.0, 63.2e-3)
    rows = path.read_text().splitlines()
    path.write_text("\n".join(rows[:300]) + "\n")
    with pytest.raises(ValueError, match="outside the record"):
        compress_post.state_phase(path)


def test_main_needs_its_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert compress_post.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_state_left_in_reference_fails(tmp_path, monkeypatch):
    write_run(tmp_path, {})
    write_state(tmp_path / "small_6", 170.0, 63.2e-3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="state 6"):
        compress_post.main()
