import numpy as np
import pytest

from meishift import alone, centre, model


def two_states(s21_ref, s21_shifted, s11=0.01):
    s = np.zeros((2, len(centre.FREQS), 2, 2), dtype=complex)
    s[0, :, 1, 0] = s[0, :, 0, 1] = s21_ref
    s[1, :, 1, 0] = s[1, :, 0, 1] = s21_shifted
    s[..., 0, 0] = s[..., 1, 1] = s11
    return s


# FIGURES OF ONE BIT

def test_step_error_match_and_loss():
    ref = 0.9 * np.exp(-1j * np.radians(30.0))
    shifted = 0.8 * np.exp(1j * np.radians(62.0))
    figures = alone.bit_figures(two_states(ref, shifted, s11=0.1), 90.0)
    assert np.allclose(figures["error"], 2.0)
    assert figures["match"] == pytest.approx(-20.0, abs=1e-9)
    assert figures["match_states"] == pytest.approx([-20.0, -20.0], abs=1e-9)
    assert figures["loss"] == pytest.approx([0.915, 1.938], abs=1e-3)


def test_match_of_each_state():
    s = two_states(0.9, 0.8j, s11=0.01)
    s[1, 7, 1, 1] = 0.1
    figures = alone.bit_figures(s, 90.0)
    assert figures["match_states"] == pytest.approx([-40.0, -20.0], abs=1e-9)
    assert figures["match"] == pytest.approx(-20.0, abs=1e-9)


def test_swapped_states_change_the_sign():
    ref = 0.9 * np.exp(-1j * np.radians(30.0))
    shifted = 0.8 * np.exp(1j * np.radians(62.0))
    figures = alone.bit_figures(two_states(shifted, ref), 90.0)
    assert np.allclose(figures["error"], 178.0)


@pytest.mark.parametrize("s", [np.zeros((2, 31, 2)), np.zeros((1, 31, 2, 2)), two_states(0.0, 1.0),
                               two_states(np.nan, 1.0)])
def test_garbled_bit_fails(s):
    with pytest.raises(alone.AloneError):
        alone.bit_figures(s, 90.0)


def test_unknown_bit_fails():
    with pytest.raises(model.ModelError, match="unknown bit"):
        model.bit_sparams(np.zeros((2, len(centre.FREQS), 25, 25), dtype=complex), {}, "bit11")


# OUTPUT MATCH SEARCH

def test_output_search_takes_only_the_bit_at_rf_out():
    rf = centre.read_rf_netlist()
    with pytest.raises(alone.AloneError, match="not the bit at rf_out"):
        alone.search_output({}, rf, "bit45", ["l45_pb"])
    with pytest.raises(alone.AloneError, match="not inductors of bit90"):
        alone.search_output({}, rf, "bit90", ["l90_port", "l45_pb"])
    with pytest.raises(alone.AloneError, match="not inductors of bit90"):
        alone.search_output({}, rf, "bit90", ["l90_gap"])
