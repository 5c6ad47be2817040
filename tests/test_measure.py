import itertools
import math
from pathlib import Path

import numpy as np
import pytest

from meishift.measure import (
    cascade_rms_deg,
    available_dbm,
    deck_param,
    emf_amplitude,
    gain_rms_db,
    phase_errors_deg,
    phase_rms_deg,
    phase_shift_deg,
    read_wrdata,
    rise_time,
    read_run_cost,
    run_cost,
    settle_time,
    tone_dbm,
    tone_phase_deg,
    trim_span_steps,
    worst_band_loss_db,
    worst_loss_db,
    worst_match_db,
    worst_of,
    wrap_deg,
)

CASES = Path(__file__).parent / "cases"
STATES = np.arange(16)


def ideal_phase(offset, nfreq=1):
    return np.tile((offset + 22.5 * STATES)[:, None], (1, nfreq))


def rc_step(tau, stop, rising=True):
    # non-uniform steps, fine near the start and coarse later
    t = np.concatenate((np.linspace(0, tau, 400), np.linspace(tau, stop, 3000)[1:]))
    v = np.exp(-t / tau)
    return t, (1 - v if rising else v)


# WRAP

def test_wrap_range():
    assert wrap_deg(180.0) == -180.0
    assert wrap_deg(-180.0) == -180.0
    assert wrap_deg(190.0) == pytest.approx(-170.0)
    assert wrap_deg(-190.0) == pytest.approx(170.0)
    assert wrap_deg(np.nextafter(-180.0, -181.0)) == -180.0
    assert np.allclose(wrap_deg(np.array([359.0, -359.0, 720.5])), [-1.0, 1.0, 0.5])


def test_wrap_rejects_nan():
    with pytest.raises(ValueError):
        wrap_deg(np.array([1.0, np.nan]))


# PHASE ERROR

def test_phase_error_planted_lead():
    phase = ideal_phase(10.0)
    phase[5] += 3.0
    errors = phase_errors_deg(phase)
    assert errors[5, 0] == pytest.approx(3.0)
    assert np.allclose(np.delete(errors[:, 0], 5), 0.0)
    assert phase_rms_deg(phase) == pytest.approx((0.75, 0))


def test_phase_error_lag_is_not_ideal():
    lag = -ideal_phase(0.0)
    assert phase_rms_deg(lag)[0] > 50.0


def test_phase_error_wraps_near_180():
    phase = ideal_phase(170.0)
    phase = wrap_deg(phase)
    phase[8] -= 2.0
    errors = phase_errors_deg(phase)
    assert errors[8, 0] == pytest.approx(-2.0)
    assert np.all(np.abs(errors) < 2.1)


def test_phase_rms_worst_frequency_both_orders():
    phase = ideal_phase(-40.0, nfreq=3)
    phase[3, 0] += 4.0
    phase[7, 2] -= 8.0
    assert phase_rms_deg(phase) == pytest.approx((2.0, 2))
    assert phase_rms_deg(phase[:, ::-1]) == pytest.approx((2.0, 0))


def test_phase_error_bad_shape():
    with pytest.raises(ValueError):
        phase_errors_deg(np.zeros((15, 3)))
    with pytest.raises(ValueError):
        phase_errors_deg(np.zeros(16))
    with pytest.raises(ValueError):
        phase_errors_deg(np.zeros((16, 0)))
    phase = ideal_phase(0.0)
    phase[2, 0] = np.nan
    with pytest.raises(ValueError):
        phase_rms_deg(phase)


# GAIN, LOSS AND MATCH

def test_gain_rms_population():
    gain = np.where(STATES < 8, -3.0, -5.0)
    assert gain_rms_db(gain) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        gain_rms_db(gain[:15])


def test_worst_loss_both_orders():
    s21 = np.full(16, -4.0)
    s21[3] = -5.0
    s21[9] = -7.0
    assert worst_loss_db(s21) == (7.0, 9)
    assert worst_loss_db(s21[::-1]) == (7.0, 6)


def test_worst_match_both_orders():
    s = np.full((16, 4), -20.0)
    s[4, 2] = -9.0
    s[11, 0] = -12.0
    assert worst_match_db(s) == (-9.0, 4, 2)
    assert worst_match_db(s[::-1, ::-1]) == (-9.0, 11, 1)
    with pytest.raises(ValueError):
        worst_match_db(np.full((16, 4), np.nan))


# WRDATA FILES

def test_read_sp_pairs():
    data = read_wrdata(CASES / "sp_s11_s21.txt", 6)
    assert data.shape == (4, 6)
    assert np.array_equal(data[:, 0], data[:, 3])

    # series 10 ohm, shunt 1 pF, series 10 ohm between 50 ohm ports
    omega = 2 * np.pi * data[:, 0]
    a = 1 + 10j * omega * 1e-12
    b = 10 + 10 * a
    c = 1j * omega * 1e-12
    total = a + b / 50 + c * 50 + a
    s11 = (b / 50 - c * 50) / total
    s21 = 2 / total
    assert np.allclose(data[:, 1] + 1j * data[:, 2], s11, atol=1e-6)
    assert np.allclose(data[:, 4] + 1j * data[:, 5], s21, atol=1e-6)


@pytest.mark.parametrize("name, ncols", [
    ("missing.txt", 6),
    ("empty.txt", 6),
    ("sp_garbled.txt", 6),
    ("sp_short_row.txt", 6),
    ("sp_s11_s21.txt", 3),
    ("tran_nan.txt", 2),
])
def test_read_bad_files(name, ncols):
    with pytest.raises(ValueError):
        read_wrdata(CASES / name, ncols)


# TONES

def test_tone_non_uniform():
    rng = np.random.default_rng(7)
    f = 16.8e9
    t = np.sort(rng.uniform(0, 1e-9, 600))
    v = 0.3 * np.cos(2 * np.pi * f * t + math.radians(40.0)) + 0.05
    amplitude, phase = tone_phase_deg(t, v, f, 0.2e-9, 0.9e-9)
    assert amplitude == pytest.approx(0.3, rel=1e-6)
    assert phase == pytest.approx(40.0, abs=1e-4)

    amplitude, phase = tone_phase_deg(t, np.sin(2 * np.pi * f * t), f, 0.1e-9, 0.5e-9)
    assert amplitude == pytest.approx(1.0, rel=1e-6)
    assert phase == pytest.approx(-90.0, abs=1e-4)


def test_tone_window_limits():
    f = 1e9
    t = np.linspace(0, 10e-9, 1001)
    v = np.cos(2 * np.pi * f * t)
    with pytest.raises(ValueError):
        tone_phase_deg(t, v, f, 1e-9, 2.5e-9)
    sparse = np.linspace(0, 10e-9, 51)
    with pytest.raises(ValueError):
        tone_phase_deg(sparse, np.cos(2 * np.pi * f * sparse), f, 1e-9, 9e-9)
    with pytest.raises(ValueError):
        tone_phase_deg(t, v, f, 5e-9, 12e-9)


def test_phase_shift_rc_lowpass():
    data = read_wrdata(CASES / "rc_tone.txt", 4)
    t, vin, vout = data[:, 0], data[:, 1], data[:, 3]
    assert np.any(np.abs(np.diff(np.diff(t))) > 1e-12)

    # 1 kohm and 100 pF at 1 MHz
    x = 2 * np.pi * 1e6 * 1e-7
    assert phase_shift_deg(t, vin, vout, 1e6, 1e-6, 3e-6) == pytest.approx(-math.degrees(math.atan(x)), abs=0.3)
    assert tone_phase_deg(t, vout, 1e6, 1e-6, 3e-6)[0] == pytest.approx(1 / math.hypot(1, x), abs=0.005)


def test_phase_shift_wraps_and_sign():
    f = 1e9
    t = np.linspace(0, 4e-9, 801)
    vin = np.cos(2 * np.pi * f * t + math.radians(170.0))
    vout = 2 * np.cos(2 * np.pi * f * t + math.radians(-160.0))
    assert phase_shift_deg(t, vin, vout, f, 0, 4e-9) == pytest.approx(30.0, abs=1e-6)
    assert phase_shift_deg(t, vout, vin, f, 0, 4e-9) == pytest.approx(-30.0, abs=1e-6)


# TONE LEVELS

def test_available_power_known_answers():
    assert available_dbm(63.2e-3) == pytest.approx(-20.0, abs=0.01)
    assert available_dbm(20e-3) == pytest.approx(-30.0, abs=0.01)
    assert available_dbm(632.456e-3) == pytest.approx(0.0, abs=0.01)
    assert available_dbm(20e-3, r=25.0) == pytest.approx(-26.99, abs=0.01)


def test_emf_amplitude_known_answers():
    assert emf_amplitude(-30.0) == pytest.approx(20e-3, rel=1e-6)
    assert emf_amplitude(-20.0) == pytest.approx(63.246e-3, rel=1e-4)
    assert emf_amplitude(0.0) == pytest.approx(632.456e-3, rel=1e-5)
    assert emf_amplitude(-30.0, r=200.0) == pytest.approx(40e-3, rel=1e-6)
    for dbm in (-30.0, -20.0, 0.0, 7.5):
        assert available_dbm(emf_amplitude(dbm)) == pytest.approx(dbm, abs=1e-9)


def test_tone_level_of_a_waveform():
    f = 16.8e9
    t = np.arange(0, 1.4e-9, 2e-12)
    for amplitude, dbm in ((20e-3, -30.0), (63.2e-3, -20.0)):
        emf = amplitude * np.sin(2 * np.pi * f * t + 0.3) + 5e-3
        assert tone_dbm(t, emf, f, 0.4e-9, 1.3e-9) == pytest.approx(dbm, abs=0.01)


@pytest.mark.parametrize("call", [
    lambda: available_dbm(0.0),
    lambda: available_dbm(-20e-3),
    lambda: available_dbm(float("nan")),
    lambda: available_dbm("20m"),
    lambda: available_dbm(20e-3, r=0.0),
    lambda: emf_amplitude(float("inf")),
    lambda: emf_amplitude(-30.0, r=-50.0),
])
def test_tone_levels_bad_input(call):
    with pytest.raises(ValueError):
        call()


DECK = """tone deck
.param tedge=0.3n ftone=16.8g
.param pin_dbm=-30 plarge_dbm = 0
+ rport=50
.param famp={sqrt(8 * rport * pow(10, (pin_dbm - 30) / 10))} twin=1.1n
vamp amp 0 {famp}
.end
"""


def test_deck_param_reads_plain_numbers():
    assert deck_param(DECK, "pin_dbm") == -30.0
    assert deck_param(DECK, "plarge_dbm") == 0.0
    assert deck_param(DECK, "RPORT") == 50.0


@pytest.mark.parametrize("deck, name, message", [
    (DECK, "pout_dbm", "no .param pout_dbm"),
    (DECK, "famp", "not a plain number"),
    (DECK, "tedge", "not a plain number"),
    (DECK + ".param pin_dbm=-20\n", "pin_dbm", "2 times"),
    (DECK.replace("-30", "-3O"), "pin_dbm", "not a plain number"),
    (DECK.replace("-30", "nan"), "pin_dbm", "not finite"),
    ("* .param pin_dbm=-30\nvamp amp 0 pin_dbm=-30\n", "pin_dbm", "no .param"),
])
def test_deck_param_missing_or_garbled(deck, name, message):
    with pytest.raises(ValueError, match=message):
        deck_param(deck, name)


# SETTLING AND EDGES

def test_settle_rc_rising_and_falling():
    tau = 10e-9
    expected = tau * math.log(50)
    t, v = rc_step(tau, 100e-9)
    assert settle_time(t, v, 1.0, 0.02, 0.0) == pytest.approx(expected, rel=1e-3)
    t, v = rc_step(tau, 100e-9, rising=False)
    assert settle_time(t, v, 0.0, 0.02, 0.0) == pytest.approx(expected, rel=1e-3)


def test_settle_last_exit_and_limits():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    v = np.array([0.0, 1.0, 1.0, 1.2, 1.0, 1.0])
    assert settle_time(t, v, 1.0, 0.1, 0.0) == pytest.approx(3.5)
    assert settle_time(t, np.ones(6), 1.0, 0.1, 2.0) == 2.0
    with pytest.raises(ValueError):
        settle_time(t, v[::-1], 1.0, 0.1, 0.0)
    with pytest.raises(ValueError):
        settle_time(t, v, 1.0, 0.1, 6.0)


def test_rise_rc_and_edge_direction():
    tau = 10e-9
    t, v = rc_step(tau, 100e-9)
    assert rise_time(t, v, 0.5, 0.0) == pytest.approx(tau * math.log(2), rel=1e-3)
    t, v = rc_step(tau, 100e-9, rising=False)
    with pytest.raises(ValueError):
        rise_time(t, v, 0.5, 0.0)


def test_rise_skips_falling_edge():
    t = np.linspace(0, 2, 2001)
    v = np.cos(2 * np.pi * t)
    assert rise_time(t, v, 0.0, 0.0) == pytest.approx(0.75, abs=1e-6)
    assert rise_time(t, v, 0.0, 0.8) == pytest.approx(1.75, abs=1e-6)


# SELECTION

def test_worst_of_both_orders():
    assert worst_of({"ss_cold": 3.0, "ff_hot": 5.0}, "max") == ("ff_hot", 5.0)
    assert worst_of({"ff_hot": 5.0, "ss_cold": 3.0}, "max") == ("ff_hot", 5.0)
    assert worst_of({"ss_cold": 3.0, "ff_hot": 5.0}, "min") == ("ss_cold", 3.0)
    assert worst_of({"ff_hot": 5.0, "ss_cold": 3.0}, "min") == ("ss_cold", 3.0)


def test_worst_of_bad_input():
    with pytest.raises(ValueError):
        worst_of({}, "max")
    with pytest.raises(ValueError):
        worst_of({"tt": 1.0, "ss": float("nan")}, "max")
    with pytest.raises(ValueError):
        worst_of({"tt": 1.0}, "largest")


# RUN COST

COST_LOG = """No. of Data Rows : 1004
Transient timepoints = 1004

Transient analysis time = 3.25
points = 1004
Transient timepoints = 3012

Transient analysis time = 12.5
"""


def test_run_cost_takes_the_totals_of_the_last_report():
    assert run_cost(COST_LOG, 2) == (3012, 12.5)
    assert run_cost(COST_LOG.split("\npoints = 1004")[0], 1) == (1004, 3.25)


def test_run_cost_counts_must_match():
    with pytest.raises(ValueError, match="expected 3"):
        run_cost(COST_LOG, 3)
    with pytest.raises(ValueError):
        run_cost(COST_LOG.replace("Transient analysis time = 3.25", ""), 2)


def test_run_cost_totals_must_grow():
    swapped = COST_LOG.replace("= 1004\n\nTransient analysis", "= 4000\n\nTransient analysis")
    with pytest.raises(ValueError, match="do not grow"):
        run_cost(swapped, 2)
    with pytest.raises(ValueError, match="do not grow"):
        run_cost(COST_LOG.replace("= 12.5", "= 3.0"), 2)


def test_run_cost_garbled_fails():
    with pytest.raises(ValueError):
        run_cost(COST_LOG.replace("= 3.25", "= nan"), 2)
    with pytest.raises(ValueError):
        run_cost("", 1)


def test_worst_band_loss_takes_state_and_frequency():
    s21 = np.full((16, 5), -10.0)
    s21[3, 1] = -12.5
    s21[12, 4] = -13.9
    assert worst_band_loss_db(s21) == (13.9, 12, 4)
    assert worst_band_loss_db(s21[::-1, ::-1]) == (13.9, 3, 0)
    s21[3, 1] = -15.0
    assert worst_band_loss_db(s21) == (15.0, 3, 1)


def test_worst_band_loss_needs_every_state():
    with pytest.raises(ValueError):
        worst_band_loss_db(np.full((15, 5), -10.0))
    with pytest.raises(ValueError):
        worst_band_loss_db(np.full((16, 5), np.nan))


def test_read_run_cost_reads_the_log_and_fails_without_it(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(COST_LOG)
    assert read_run_cost(log, 2) == (3012, 12.5)
    with pytest.raises(ValueError, match="no such file"):
        read_run_cost(tmp_path / "none.log", 2)


# CASCADE OF BITS ALONE

def test_cascade_of_six_bits_each_3_deg_low():
    assert cascade_rms_deg([-3.0] * 6) == pytest.approx(9.721, abs=1e-3)


def test_cascade_of_rev_a_slow_cold_steps():
    # bit22, bit45, bit90, bit180 at 15.3, 16.8 and 18.3 GHz
    errors = [[-1.1, -3.0, -3.1], [-4.4, -5.3, -3.9], [-6.5, -3.6, 1.5], [-0.5, -3.2, -1.6]]
    by_freq = cascade_rms_deg(errors)
    assert by_freq == pytest.approx([7.405, 8.490, 4.473], abs=1e-3)
    assert np.sqrt(np.mean(by_freq ** 2)) == pytest.approx(7.0, abs=0.01)


@pytest.mark.parametrize("errors", [[1.0, -2.0, 0.5, 3.0], [3.0, 0.5, -2.0, 1.0]])
def test_cascade_formula_against_every_state(errors):
    states = [sum(e for e, on in zip(errors, bits) if on) for bits in itertools.product((0, 1), repeat=4)]
    assert cascade_rms_deg(errors) == pytest.approx(np.sqrt(np.mean(np.square(states))), rel=1e-12)


def test_cascade_errors_of_one_sign_add():
    assert cascade_rms_deg([3.0, 3.0]) == pytest.approx(np.sqrt(54 / 4))
    assert cascade_rms_deg([3.0, -3.0]) == pytest.approx(np.sqrt(18 / 4))
    assert cascade_rms_deg([-3.0, 3.0]) == pytest.approx(np.sqrt(18 / 4))


@pytest.mark.parametrize("bad", [[], [[[1.0]]], [1.0, float("nan")], ["a", "b"]])
def test_cascade_fails_on_garbled_errors(bad):
    with pytest.raises(ValueError):
        cascade_rms_deg(bad)


# TRIM SPAN

def test_trim_span_of_a_bank_centred_on_its_error():
    # 0.5 deg a code, error nulled at code 3.5
    steps = [-1.75, -1.25, -0.75, -0.25, 0.25, 0.75, 1.25, 1.75]
    assert trim_span_steps(steps, 0.0) == pytest.approx(3.5)
    assert trim_span_steps(steps[::-1], 0.0) == pytest.approx(3.5)


def test_trim_span_is_the_nearer_end_either_way():
    steps = np.arange(8) * 0.4 - 0.4  # null at code 1, six codes above it
    assert trim_span_steps(steps, 0.0) == pytest.approx(1.0)
    assert trim_span_steps(-steps, 0.0) == pytest.approx(1.0)
    assert trim_span_steps(steps[::-1], 0.0) == pytest.approx(1.0)
    assert trim_span_steps(steps, 2.0) == pytest.approx(0.4 / 0.4)  # 2.4 - 2.0 above


def test_trim_span_outside_the_bank_is_negative():
    assert trim_span_steps(np.arange(8) * 0.5, -1.0) == pytest.approx(-2.0)


@pytest.mark.parametrize("bad", [[0.0, 1.0, 0.5, 2.0], [0.0, 1.0, 1.0, 2.0], [0.0, 1.0], [0.0, float("nan"), 2.0],
                                 "garbled", [[0.0, 1.0, 2.0]]])
def test_trim_span_fails_on_a_garbled_bank(bad):
    with pytest.raises(ValueError):
        trim_span_steps(bad, 0.0)
