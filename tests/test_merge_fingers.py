from pathlib import Path

import pytest

from meishift import merge_fingers
from meishift.merge_fingers import NetlistError, merge, spice_number

CASES = Path(__file__).parent / "cases"


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and "sg13_lv" in line:
            found[words[0]] = (words[1:5], dict(w.split("=", 1) for w in words[6:]))
    return found


def test_parallel_fingers_become_one_device():
    text, before, after = merge((CASES / "fingers.spice").read_text())
    assert (before, after) == (7, 4)
    merged = devices(text)
    assert set(merged) == {"X1", "X4", "X5", "X7"}
    nets, params = merged["X1"]
    assert nets == ["a", "g1", "b", "vss"]
    assert params["m"] == "3" and params["w"] == "2.5u" and params["l"] == "0.13u"
    # X2 is reversed, so its as counts as drain area
    assert spice_number(params["ad"]) == pytest.approx((0.4e-12 + 0.4e-12 + 0.7e-12) / 3)
    assert spice_number(params["as"]) == pytest.approx((0.6e-12 + 0.6e-12 + 0.5e-12) / 3)
    assert spice_number(params["pd"]) == pytest.approx((2.8e-6 + 2.8e-6 + 3.8e-6) / 3)
    assert spice_number(params["ps"]) == pytest.approx((3.2e-6 + 3.2e-6 + 3.0e-6) / 3)


def test_other_gate_or_width_is_not_merged():
    merged = devices(merge((CASES / "fingers.spice").read_text())[0])
    assert merged["X4"][0][1] == "g2" and "m" not in merged["X4"][1]
    assert merged["X5"][1]["w"] == "2u" and "m" not in merged["X5"][1]
    assert merged["X7"][1]["m"] == "2"


def test_other_lines_are_kept():
    source = (CASES / "fingers.spice").read_text()
    text = merge(source)[0]
    for line in ("X6 a vss cap_cmim l=1.75u w=1.75u", "X9 g1 g2 vss rppd l=5u w=1u b=0", "Cw0 a b 1.5e-16",
                 ".ends pair"):
        assert line in text.splitlines()


def test_spice_numbers():
    assert spice_number("0.475p") == pytest.approx(4.75e-13)
    assert spice_number("2.88u") == pytest.approx(2.88e-6)
    assert spice_number("1meg") == pytest.approx(1e6)
    assert spice_number("3e-15") == pytest.approx(3e-15)
    with pytest.raises(NetlistError):
        spice_number("abc")


def test_garbled_device_fails():
    source = (CASES / "fingers.spice").read_text()
    with pytest.raises(NetlistError, match="four nets"):
        merge(source.replace("X5 a g1 b vss sg13_lv_nmos", "X5 a g1 vss sg13_lv_nmos"))
    with pytest.raises(NetlistError, match="no w or l"):
        merge(source.replace("w=2u l=0.13u", "l=0.13u"))
    with pytest.raises(NetlistError, match="not a number"):
        merge(source.replace("ad=0.7p", "ad=0.7q?"))
    with pytest.raises(NetlistError, match="subckt"):
        merge("X1 a g b vss sg13_lv_nmos w=1u l=0.13u\n")


def test_missing_input_fails_and_writes_nothing(tmp_path):
    output = tmp_path / "merged.spice"
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(output)]) == 1
    assert not output.exists()


def test_writes_merged_netlist(tmp_path):
    output = tmp_path / "merged.spice"
    assert merge_fingers.main([str(CASES / "fingers.spice"), str(output)]) == 0
    text = output.read_text()
    assert text.startswith("* written by meishift/merge_fingers.py")
    assert len(devices(text)) == 4
