import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import figures  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
STA = (CASES / "flow_sta.log").read_text()
ROUTE = (CASES / "flow_route.log").read_text()


def printed(lines):
    return dict(line.split(" = ") for line in lines if not line.startswith("#"))


def with_slacks(slow, fast):
    text = STA.replace("slack slow setup 5.3970 hold 0.2144", f"slack slow setup {slow[0]} hold {slow[1]}")
    return text.replace("slack fast setup 5.6309 hold 0.1134", f"slack fast setup {fast[0]} hold {fast[1]}")


def test_known_report():
    values = printed(figures.figures(STA, ROUTE))
    assert float(values["setup_slack_ns"]) == pytest.approx(5.397, abs=1e-3)
    assert float(values["hold_slack_ns"]) == pytest.approx(0.113, abs=1e-3)
    assert values["route_violations"] == "0"
    assert float(values["area_um2"]) == pytest.approx(1923.3, abs=0.1)
    assert float(values["power_uw"]) == pytest.approx(2.091, abs=1e-3)


def test_corners_as_comments():
    comments = [line for line in figures.figures(STA, ROUTE) if line.startswith("#")]
    assert "# slow corner: setup slack 5.397 ns, hold slack 0.214 ns" in comments
    assert "# fast corner: setup slack 5.631 ns, hold slack 0.113 ns" in comments
    assert all("=" not in line for line in comments)


@pytest.mark.parametrize("slow, fast", [((1.25, -0.03), (2.5, 0.08)), ((2.5, 0.08), (1.25, -0.03))])
def test_worst_of_both_corners(slow, fast):
    values = printed(figures.figures(with_slacks(slow, fast), ROUTE))
    assert float(values["setup_slack_ns"]) == pytest.approx(1.25)
    assert float(values["hold_slack_ns"]) == pytest.approx(-0.03)


def test_violations_left():
    assert figures.route_violations((CASES / "flow_route_left.log").read_text()) == 3


@pytest.mark.parametrize("text", [(CASES / "flow_route_unfinished.log").read_text(),
                                  (CASES / "empty.txt").read_text(),
                                  ROUTE.replace("= 0.", "= none.")])
def test_unread_route_fails(text):
    with pytest.raises(figures.FlowError):
        figures.route_violations(text)


@pytest.mark.parametrize("text", [
    (CASES / "flow_sta_garbled.log").read_text(),
    (CASES / "empty.txt").read_text(),
    STA.replace("slack fast setup 5.6309 hold 0.1134\n", ""),
    with_slacks((5.397, 0.2144), ("1e+30", 0.1134)),
    with_slacks((5.397, "nan"), (5.6309, 0.1134)),
    STA.replace("area_um2 1923.26\n", ""),
    STA.replace("power_w active 2.091127e-06\n", ""),
    STA.replace("u_gate sg13g2_lgcp_1", "u_gate sg13g2_slgcp_1"),
    STA.replace("cell u_clk_and sg13g2_and2_1\n", ""),
])
def test_unread_timing_fails(text):
    with pytest.raises(figures.FlowError):
        figures.read_sta(text)


def test_missing_report_exits_non_zero(tmp_path, capsys):
    assert figures.main(["figures.py", str(tmp_path / "sta.log"), str(CASES / "flow_route.log")]) == 1
    assert capsys.readouterr().out == ""
