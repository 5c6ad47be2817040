import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import records  # noqa: E402

CASES = Path(__file__).parent / "cases"


def ideal_states(loss_db, errors_deg=0.0):
    phase = np.radians(22.5 * np.arange(16)[:, None] + np.asarray(errors_deg) + np.zeros((1, 5)))
    s = np.zeros((16, 5, 2, 2), dtype=complex)
    s[..., 1, 0] = 10 ** (-np.asarray(loss_db, dtype=float)[:, None] / 20) * np.exp(1j * phase)
    return s


def test_band_figures_worst_loss_in_both_orders():
    loss = np.full(16, 8.0)
    loss[3] = 11.0
    assert records.band_figures(ideal_states(loss))[1] == pytest.approx(np.full(5, 11.0))
    assert records.band_figures(ideal_states(loss[::-1]))[1] == pytest.approx(np.full(5, 11.0))


def test_band_figures_rms_known_answer():
    errors = np.zeros((16, 1))
    errors[1:] = 2.0
    rms, _ = records.band_figures(ideal_states(np.full(16, 8.0), -errors))
    assert rms == pytest.approx(np.full(5, 2.0 * np.sqrt(15 / 16)))


def test_band_figures_fail_on_garbled_sweeps():
    s = ideal_states(np.full(16, 8.0))
    s[2, 1, 1, 0] = np.nan
    with pytest.raises(records.RecordError):
        records.band_figures(s)
    with pytest.raises(records.RecordError):
        records.band_figures(s[:15])


def test_read_figures_known_answer():
    found = records.read_figures(CASES / "rf_command.log")
    assert found["trim180_code"] == 3 and found["trim90_transistor_code"] == 2
    assert found["trim_choice_cost_deg"] == pytest.approx(0.031)
    assert found["trim_delta_deg"] == pytest.approx(-0.864)


def test_read_figures_fails_on_missing_figure_or_file(tmp_path):
    text = (CASES / "rf_command.log").read_text().replace("trim90_code = 2\n", "")
    (tmp_path / "command.log").write_text(text)
    with pytest.raises(records.RecordError, match="trim90_code"):
        records.read_figures(tmp_path / "command.log")
    with pytest.raises(OSError):
        records.read_figures(tmp_path / "none.log")


def test_trim_stats_needs_runs(tmp_path, capsys):
    with pytest.raises(records.RecordError, match="no rf runs"):
        records.trim_stats([tmp_path])
    run = tmp_path / "spec" / "rf" / "tt_sample_1"
    run.mkdir(parents=True)
    shutil.copy(CASES / "rf_command.log", run / "command.log")
    records.trim_stats([tmp_path])
    out = capsys.readouterr().out
    assert "1 samples" in out and "011 010: 1" in out and "differ: 1" in out
