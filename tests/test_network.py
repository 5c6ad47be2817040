import numpy as np
import pytest

from meishift import network

F = np.array([10e9, 16.8e9])


# KNOWN ANSWERS

def test_series_resistor():
    s = network.sparams([("R", "a", "b", 20.0)], ("a", "b"), F)
    assert np.allclose(s[:, 1, 0], 100 / 120)
    assert np.allclose(s[:, 0, 0], 20 / 120)


def test_shunt_capacitor():
    c = 100e-15
    s = network.sparams([("C", "a", "0", c), ("R", "a", "b", 1e-6)], ("a", "b"), F)
    expected = 2 / (2 + 1j * 2 * np.pi * F * c * 50)
    assert np.allclose(s[:, 1, 0], expected, rtol=1e-5)


def test_inductor_sign_is_a_lag():
    s = network.sparams([("L", "a", "b", 300e-12, 0.0)], ("a", "b"), F)
    assert np.all(np.angle(s[:, 1, 0]) < 0)


def test_cascade_of_two_resistors():
    one = network.sparams([("R", "a", "b", 10.0)], ("a", "b"), F)
    two = network.sparams([("R", "a", "b", 20.0)], ("a", "b"), F)
    assert np.allclose(network.cascade([one, one]), two)


def test_unknown_element():
    with pytest.raises(ValueError):
        network.sparams([("Q", "a", "b", 1.0)], ("a", "b"), F)


def test_q12_inductor_loss():
    corner = network.Corner(wire=False)
    elements = []
    network.inductor(elements, "a", "b", 500e-12, corner, "l")
    resistance = elements[0][4]
    assert resistance == pytest.approx(2 * np.pi * 16.8e9 * 500e-12 / 12)


def test_ideal_45_degree_tee_against_the_cap_corner():
    # matched lossless tee of 45 deg at 16.8 GHz: series X = Z0 tan(22.5 deg), shunt B = sin(45 deg) / Z0
    omega = 2 * np.pi * 16.8e9
    henry = 50 * np.tan(np.radians(22.5)) / omega
    farad = np.sin(np.radians(45)) / 50 / omega
    phase = {}
    for scale in (0.9, 1.0, 1.1):
        corner = network.Corner(cap_scale=scale, q=0, wire=False)
        elements = []
        network.inductor(elements, "a", "c", henry, corner, "l1a")
        network.inductor(elements, "c", "b", henry, corner, "l1b")
        network.capacitor(elements, "c", "0", farad, corner)
        phase[scale] = np.degrees(np.angle(network.sparams(elements, ("a", "b"), [16.8e9])[0, 1, 0]))
    assert phase[1.0] == pytest.approx(-45.0, abs=1e-6)
    assert phase[0.9] == pytest.approx(-42.63, abs=0.01)
    assert phase[1.1] == pytest.approx(-47.37, abs=0.01)
    assert phase[0.9] - phase[1.1] == pytest.approx(4.74, abs=0.01)
