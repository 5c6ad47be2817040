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


def test_collector_lead_adds_its_strip():
    comb = ("Metal1", 1.85, 0.16, 10)
    bare = layout.track_row("n1", "pin n1", "xm1 lower bus", "TopMetal2", 4.0, 4.0, {"TopVia2": 8}, comb)
    led = layout.track_row("n1", "pin n1", "xm1 lower bus", "TopMetal2", 4.0, 4.0, {"TopVia2": 8}, comb,
                           ("Metal1", 2.2, 11.0))
    assert led["ohm"] - bare["ohm"] == pytest.approx(0.022, abs=1e-4)
    assert "Metal1 2.20/11.00 um" in led["comb"]
    with pytest.raises(ValueError):
        layout.track_row("n1", "a", "b", "TopMetal2", 4.0, 4.0, {}, comb, ("Metal1", 2.2, 0.0))


# DRAWN CORE
GDS = SCRIPT.parent.parent / "build" / "gds" / "meishift_core.gds"
RF_FINGER_UM = 2.5  # every RF switch, and no other device, has 2.5 um fingers
RF_SWITCHES = 12  # two a tee bit, four a two-path bit
CUTS = {"Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0), "TopVia1": (125, 0),
        "TopVia2": (133, 0)}


def rf_active_areas(cell, layout_db):
    import klayout.db as db

    active = db.Region(cell.begin_shapes_rec(layout_db.layer(1, 0))).merged()
    poly = db.Region(cell.begin_shapes_rec(layout_db.layer(5, 0)))
    finger = round(RF_FINGER_UM / layout_db.dbu)
    return db.Region([p for p in active.interacting(poly).each()
                      if min(p.bbox().width(), p.bbox().height()) == finger])


def test_no_cut_over_an_rf_switch():
    import klayout.db as db

    if not GDS.is_file():
        pytest.fail(f"{GDS} is missing; make layout draws it")
    layout_db = db.Layout()
    layout_db.read(str(GDS))
    top = layout_db.top_cell()
    areas = rf_active_areas(top, layout_db)
    assert areas.count() == RF_SWITCHES
    over = {name: db.Region(top.begin_shapes_rec(layout_db.layer(*number))).interacting(areas).count()
            for name, number in CUTS.items()}
    assert over == {name: 0 for name in CUTS}


def test_cut_over_an_rf_switch_is_found():
    import klayout.db as db

    layout_db = db.Layout()
    layout_db.dbu = 0.001
    cell = layout_db.create_cell("switch")
    cell.shapes(layout_db.layer(1, 0)).insert(db.DBox(0, 0, 10.5, 2.5))
    cell.shapes(layout_db.layer(5, 0)).insert(db.DBox(0.34, -0.18, 0.47, 2.68))
    cell.shapes(layout_db.layer(1, 0)).insert(db.DBox(20, 0, 30.5, 2.0))  # a trim switch's fingers
    cell.shapes(layout_db.layer(5, 0)).insert(db.DBox(20.34, -0.18, 20.47, 2.18))
    cell.shapes(layout_db.layer(19, 0)).insert(db.DBox(5.0, 1.0, 5.19, 1.19))
    cell.shapes(layout_db.layer(19, 0)).insert(db.DBox(25.0, 1.0, 25.19, 1.19))
    areas = rf_active_areas(cell, layout_db)
    assert areas.count() == 1
    assert db.Region(cell.begin_shapes_rec(layout_db.layer(19, 0))).interacting(areas).count() == 1
