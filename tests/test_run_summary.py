import math
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import run_summary  # noqa: E402
from run_summary import SummaryError  # noqa: E402

CASES = Path(__file__).parent / "cases"


def run_folder(tmp_path, case, name="run", edit=None):
    folder = tmp_path / name
    (folder / "spec").mkdir(parents=True)
    text = (CASES / case).read_text()
    (folder / "spec" / "values.csv").write_text(edit(text) if edit else text)
    return folder


def parsed(lines):
    return {tuple(line.split()[:2]): line.split()[2:] for line in lines[1:]}


# MISMATCH

def test_mismatch_statistics(tmp_path):
    table = parsed(run_summary.mismatch_table([run_folder(tmp_path, "mismatch_values.csv")], samples=4))
    assert len(table) == 7
    n, mean, sigma, worst, sample = table[("tt", "phase_rms_deg")]
    assert (n, float(mean), float(sigma), float(worst), sample) == ("4", 4.0, pytest.approx(math.sqrt(8 / 3), abs=5e-4), 6.0, "4")
    assert float(table[("tt", "phase_rms_untrimmed_deg")][1]) == pytest.approx(4.25, abs=5e-4)


@pytest.mark.parametrize("figure, worst, sample", [
    ("phase_rms_untrimmed_deg", 7.0, "1"), ("il_worst_db", 9.75, "3"), ("gain_rms_db", 0.9, "4"),
    ("s11_worst_db", -9.5, "1"), ("s22_worst_db", -9.5, "4"), ("trim_delta_deg", 0.1, "2")])
def test_mismatch_worst_in_both_orders(tmp_path, figure, worst, sample):
    table = parsed(run_summary.mismatch_table([run_folder(tmp_path, "mismatch_values.csv")]))
    assert float(table[("tt", figure)][3]) == worst
    assert table[("tt", figure)][4] == sample


def test_sample_statistics_of_known_values():
    mean, sigma, worst, sample = run_summary.sample_statistics({1: 1.0, 2: 3.0, 3: 5.0})
    assert (mean, sigma, worst, sample) == (3.0, 2.0, 5.0, 3)
    assert run_summary.sample_statistics({1: -2.0, 2: -4.0})[2:] == (-2.0, 1)
    with pytest.raises(SummaryError, match="at least 2"):
        run_summary.sample_statistics({1: 1.0})


def test_mismatch_counts_samples(tmp_path):
    folder = run_folder(tmp_path, "mismatch_values.csv")
    with pytest.raises(SummaryError, match="expected 1 to 30"):
        run_summary.mismatch_table([folder], samples=30)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("tt sample 3,9.75", "tt sample 3,9.7.5"), "no number"),
    (lambda text: text.replace("tt sample 3,9.75", "tt sample 3,nan"), "not finite"),
    (lambda text: text.replace("tt sample 3,9.75", "tt sample 3,"), "no number"),
    (lambda text: text.replace("tt sample 2,0.7", "tt sample x,0.7"), "cannot read where"),
    (lambda text: text.replace("row,where,value", "row,where,number"), "no column value"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("s22_samples")), "no s22_samples"),
    (lambda text: text + "trim_gain,tt sample 2,0.0,deg,schematic\n", "appears twice"),
    (lambda text: text.replace("tt sample 2,0.7,dB,schematic", "tt sample 2,0.7"), "5 fields expected"),
])
def test_mismatch_fails_on_garbled_values(tmp_path, edit, message):
    folder = run_folder(tmp_path, "mismatch_values.csv", edit=edit)
    with pytest.raises(SummaryError, match=message):
        run_summary.mismatch_table([folder])


def test_mismatch_fails_on_missing_folder_or_file(tmp_path):
    with pytest.raises(SummaryError, match="no such run folder"):
        run_summary.mismatch_table([tmp_path / "absent"])
    (tmp_path / "empty" / "spec").mkdir(parents=True)
    with pytest.raises(SummaryError, match="no such file"):
        run_summary.mismatch_table([tmp_path / "empty"])


def test_mismatch_fails_without_samples(tmp_path):
    folder = run_folder(tmp_path, "crossed_values.csv")
    with pytest.raises(SummaryError, match="no mismatch samples"):
        run_summary.mismatch_table([folder])


# CROSSED CORNERS

def test_crossed_table(tmp_path):
    folder = run_folder(tmp_path, "crossed_values.csv")
    lines, missing = run_summary.crossed_table([folder], ["ff_wcs_cold", "ss_bcs_hot"])
    assert lines[0].split() == ["row", "unit", "ff_wcs_cold", "ss_bcs_hot"]
    assert lines[1].split() == ["il", "dB", "8.250", "12.500"]
    assert lines[2].split() == ["s11", "dB", "-8.500", "-10.500"]
    assert lines[3].split()[-2:] == ["missing", "1900.000"]
    assert missing == [("crossed_ron_w10", "ff_wcs_cold")]


def test_crossed_exit_status(tmp_path, capsys):
    folder = run_folder(tmp_path, "crossed_values.csv")
    assert run_summary.main(["crossed", str(folder), "--corners", "ff_wcs_cold,ss_bcs_hot"]) == 1
    assert "1 values missing: crossed_ron_w10 at ff_wcs_cold" in capsys.readouterr().out
    assert run_summary.main(["crossed", str(folder), "--corners", "ss_bcs_hot,ff_wcs_cold"]) == 1


def test_crossed_fails_on_garbled_or_unknown(tmp_path):
    folder = run_folder(tmp_path, "crossed_values.csv", "one")
    with pytest.raises(SummaryError, match="not one of"):
        run_summary.crossed_table([folder], ["ss_bcs_hot"])
    folder = run_folder(tmp_path, "crossed_values.csv", "two", edit=lambda text: text.replace("8.25", "8,25"))
    with pytest.raises(SummaryError, match="5 fields expected"):
        run_summary.crossed_table([folder], ["ff_wcs_cold", "ss_bcs_hot"])
    with pytest.raises(SummaryError, match="needs --corners"):
        run_summary.main(["crossed", str(folder)])


def test_crossed_complete_table_passes(tmp_path, capsys):
    folder = run_folder(tmp_path, "crossed_values.csv",
                        edit=lambda text: text + "crossed_ron_w10,ff_wcs_cold,950,ohm um,schematic\n")
    assert run_summary.main(["crossed", str(folder), "--corners", "ff_wcs_cold,ss_bcs_hot"]) == 0
    assert "missing" not in capsys.readouterr().out
