import numpy as np
import pytest

from meishift import centre

NPIN = len(centre.PINS)
NFREQ = len(centre.FREQS)
IN, OUT = centre.PINS.index("rf_in"), centre.PINS.index("rf_out")


def bare(elements=()):
    return dict(pins=centre.PINS, elements=list(elements))


def series_core(impedance):
    """Core admittance of one series impedance from rf_in to rf_out, other pins shorted to vss."""
    y = np.zeros((NFREQ, NPIN, NPIN), dtype=complex)
    for k in range(NPIN):
        y[:, k, k] = 1.0
    admittance = 1.0 / np.broadcast_to(impedance, NFREQ)
    y[:, IN, IN] = admittance
    y[:, OUT, OUT] = admittance
    y[:, IN, OUT] = -admittance
    y[:, OUT, IN] = -admittance
    return y


# NODAL SOLUTION

def test_series_resistor_known_answer():
    s = centre.macro_sparams(series_core(50.0), bare())
    assert np.allclose(s[:, 1, 0], 2 / 3, atol=1e-9)
    assert np.allclose(s[:, 0, 0], 1 / 3, atol=1e-9)


def test_outside_inductor_across_an_open_core():
    henry = 500e-12
    s = centre.macro_sparams(series_core(1e12), bare([("L", "rf_in", "rf_out", henry, 2.0)]))
    z = 2.0 + 1j * 2 * np.pi * centre.FREQS * henry
    assert np.allclose(s[:, 1, 0], 100 / (100 + z), atol=1e-6)


def test_batch_of_states_matches_single_runs():
    cores = np.array([series_core(r) for r in (10.0, 80.0)])
    batch = centre.macro_sparams(cores, bare())
    assert np.allclose(batch[1], centre.macro_sparams(series_core(80.0), bare()))
    assert abs(batch[0, 0, 1, 0]) > abs(batch[1, 0, 1, 0])


def test_unknown_element_fails():
    with pytest.raises(centre.CentreError):
        centre.macro_sparams(series_core(50.0), bare([("K", "rf_in", "0", 1.0)]))


# ADMITTANCE FILES

def write_column(path, currents):
    rows = []
    for k, f in enumerate(centre.FREQS):
        fields = [f"{f:.10e}"] + [f"{x:.10e}" for c in currents[k] for x in (c.real, c.imag)]
        rows.append(" ".join(fields))
    path.write_text("\n".join(rows) + "\n")


def test_read_admittance_takes_the_negative_source_current(tmp_path):
    y = np.zeros((NFREQ, NPIN, NPIN), dtype=complex)
    y[:, 0, 0], y[:, 1, 0] = 0.02 + 0.01j, -0.02
    for column in range(NPIN):
        write_column(tmp_path / f"t_{column + 1}.txt", -y[:, :, column])
    read = centre.read_admittance(tmp_path, "t")
    assert np.allclose(read, y)
    assert read[0, 1, 0].real < 0 < read[0, 0, 0].real


def test_read_admittance_fails_on_missing_or_garbled_file(tmp_path):
    with pytest.raises(ValueError):
        centre.read_admittance(tmp_path, "t")
    for column in range(NPIN):
        write_column(tmp_path / f"t_{column + 1}.txt", np.zeros((NFREQ, NPIN), dtype=complex))
    (tmp_path / "t_5.txt").write_text("1.53e10 nan\n")
    with pytest.raises(ValueError):
        centre.read_admittance(tmp_path, "t")


# NETLIST AND CORNERS

def test_rf_netlist_is_read():
    rf = centre.read_rf_netlist()
    assert len(rf["inductors"]) == 20
    assert all(name in rf["values"] for _, _, name in rf["inductors"])
    assert 50e-12 < rf["values"]["l22_1"] < 300e-12
    assert len(rf["pins"]) == len(centre.PINS) and rf["pins"][9] == "n1"


def test_track_between_pin_and_port():
    # a 10 ohm track from the core's rf_out pin to the macro's rf_out port
    outside = dict(pins=["rf_in", "rf_out_pin"] + centre.PINS[2:],
                   elements=[("L", "rf_out_pin", "rf_out", 1e-18, 10.0)])
    s = centre.macro_sparams(series_core(40.0), outside)
    assert np.allclose(s[:, 1, 0], 100 / 150, atol=1e-6)


def test_inductor_leads_come_from_the_netlist(tmp_path):
    text = centre.RF_NETLIST.read_text()
    rf = centre.read_rf_netlist()
    assert rf["leads"] == pytest.approx(dict(c_a=15e-15, l_a=20.001e-12, c_b=15e-15, l_b=20.001e-12))
    path = tmp_path / "rf.sp"
    path.write_text(text.replace("cwa a vss {wire*15f}", "cwa a vss {wire*51f}")
                    .replace("lwb b1 b {wire*20p+1f}", "lwb b1 b {wire*30p+1f}"))
    changed = centre.outside_elements(centre.read_rf_netlist(path))["elements"]
    first = [e for e in changed if e[0] == "C"][:2]
    assert [e[3] for e in first] == pytest.approx([51e-15, 15e-15])
    coil = [e for e in changed if e[0] == "L"][0]
    assert coil[3] == pytest.approx(rf["values"][rf["inductors"][0][2]] + 50.002e-12)
    path.write_text(text.replace("lwb b1 b {wire*20p+1f}\n", ""))
    with pytest.raises(centre.CentreError):
        centre.read_rf_netlist(path)


def test_garbled_rf_netlist_fails(tmp_path):
    path = tmp_path / "rf.sp"
    path.write_text(".param l22_1=143p\nxcore " + " ".join(centre.PINS) + " meishift_core\n"
                    "xl22a b22_a b22_c vss ind_wired l={l22_9} wire={wire}\n")
    with pytest.raises(centre.CentreError):
        centre.read_rf_netlist(path)
    path.write_text("* nothing here\n")
    with pytest.raises(centre.CentreError):
        centre.read_rf_netlist(path)


def test_corner_header():
    text, vdd = centre.corner_header("ss_cold")
    assert vdd == 1.14
    assert "mos_ss" in text and "cap_wcs" in text and ".temp -40" in text
    with pytest.raises(centre.CentreError):
        centre.corner_header("nokit_corner")


# FIGURES

def states_with_errors(errors_deg, loss_db=3.0):
    s = np.zeros((16, NFREQ, 2, 2), dtype=complex)
    phase = -22.5 * np.arange(16)[:, None] + np.asarray(errors_deg)
    s[:, :, 1, 0] = 10 ** (-loss_db / 20) * np.exp(1j * np.radians(-phase))
    s[:, :, 0, 0] = s[:, :, 1, 1] = 0.1
    return s


@pytest.mark.parametrize("low, high", [(1.0, 3.0), (3.0, 1.0)])
def test_figures_known_rms_and_edge_excess(low, high):
    profile = np.interp(centre.FREQS, [centre.FREQS[0], centre.F0, centre.FREQS[-1]], [low, 0.5, high])
    signs = np.where(np.arange(16) % 2, 1.0, -1.0)
    signs[0] = 0.0
    errors = signs[:, None] * profile[None, :]
    fig = centre.figures(states_with_errors(errors))
    expected = np.sqrt(15 / 16) * max(low, high)
    assert fig["rms"] == pytest.approx(expected, abs=1e-6)
    assert fig["edge_excess"] == pytest.approx(np.sqrt(15 / 16) * (max(low, high) - 0.5), abs=1e-6)
    assert fig["il"] == pytest.approx(3.0, abs=1e-9)
    assert fig["match"] == pytest.approx(-20.0, abs=1e-9)


# SUPERPOSITION

def test_trim_delta_from_three_bits():
    base = np.zeros((NFREQ, NPIN, NPIN), dtype=complex)
    y = {"trim180_5": base + 1.0, "trim180_6": base + 2.0, "trim180_0": base - 4.0}
    for code in range(8):
        expected = (code & 1) * 1.0 + (code >> 1 & 1) * 2.0 - (0 if code >> 2 & 1 else 4.0)
        assert np.allclose(centre.trim_delta(y, base, "trim180", code), expected)
    assert np.allclose(centre.trim_delta(y, base, "trim180", 4), 0.0)
    with pytest.raises(KeyError):
        centre.trim_delta(y, base, "trim90", 7)
