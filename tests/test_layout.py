import csv
import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "meishift_core.py"
spec = importlib.util.spec_from_file_location("meishift_core_layout", SCRIPT)
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)


def test_strip_of_top_metal():
    # 20 um x 10 um of TopMetal2 at 11 mohm/sq is two squares
    assert layout.strip_ohm("TopMetal2", 20.0, 10.0) == pytest.approx(0.022, rel=1e-6)
    assert layout.strip_ohm("TopMetal2", 10.0, 20.0) == pytest.approx(0.0055, rel=1e-6)


def test_via_array_in_parallel():
    assert layout.cuts_ohm("Via1", 200) == pytest.approx(0.045, rel=1e-6)
    assert layout.cuts_ohm("TopVia2", 10) == pytest.approx(0.11, rel=1e-6)


def test_track_sums_strip_and_levels():
    cuts = {"Via4": 200, "TopVia1": 100, "TopVia2": 20}
    expected = 0.022 + 0.045 + 0.022 + 0.055
    assert layout.track_ohm("TopMetal2", 20.0, 10.0, cuts) == pytest.approx(expected, rel=1e-6)
    assert layout.track_ph(20.0) == pytest.approx(10.0)


def test_report_rows(tmp_path):
    rows = [layout.track_row("b90_ca", "pin b90_ca", "xs_hpa upper bus", "TopMetal2", 20.0, 10.0, {"Via1": 200})]
    path = tmp_path / "tracks.csv"
    layout.write_report(rows, path)
    with open(path) as handle:
        read = list(csv.DictReader(handle))
    assert read[0]["net"] == "b90_ca"
    assert float(read[0]["ohm"]) == pytest.approx(0.067, abs=1e-4)
    assert float(read[0]["ph"]) == pytest.approx(10.0)


@pytest.mark.parametrize("call", [
    lambda: layout.strip_ohm("TopMetal3", 20.0, 10.0),
    lambda: layout.strip_ohm("TopMetal2", 20.0, 0.0),
    lambda: layout.strip_ohm("TopMetal2", -1.0, 10.0),
    lambda: layout.strip_ohm("TopMetal2", "20um", 10.0),
    lambda: layout.cuts_ohm("Via9", 10),
    lambda: layout.cuts_ohm("Via1", 0),
    lambda: layout.cuts_ohm("Via1", 2.5),
    lambda: layout.track_ph(float("nan")),
])
def test_garbled_input_fails(call):
    with pytest.raises((ValueError, TypeError)):
        call()
