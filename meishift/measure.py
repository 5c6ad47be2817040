import math
import re
from pathlib import Path

import numpy as np

STATES = 16
STEP_DEG = 22.5
MIN_PERIODS = 2.0
MIN_SAMPLES_PER_PERIOD = 8


# INPUT CHECKS

def _finite(x, name, ndim=None):
    try:
        array = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not numeric ({error})") from None
    if ndim is not None and array.ndim != ndim:
        raise ValueError(f"{name}: expected {ndim}-D array, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name}: empty array")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: contains NaN or infinity")
    return array


def _scalar(x, name):
    try:
        value = float(x)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: expected a number, got {x!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name}: not finite ({value})")
    return value


def _states(x, name, ndim):
    array = _finite(x, name, ndim)
    if array.shape[0] != STATES:
        raise ValueError(f"{name}: expected {STATES} states in the first axis, got shape {array.shape}")
    return array


def _waveform(t, v, name="v"):
    time = _finite(t, "t", 1)
    values = _finite(v, name, 1)
    if time.shape != values.shape:
        raise ValueError(f"t and {name} differ in length ({time.size} and {values.size})")
    if time.size < 2:
        raise ValueError("waveform needs at least 2 samples")
    if np.any(np.diff(time) < 0):
        raise ValueError("t is not monotonically non-decreasing")
    return time, values


def _from(time, values, t_start):
    """Samples at and after t_start, with an interpolated first point at t_start."""
    if not time[0] <= t_start <= time[-1]:
        raise ValueError(f"t_start {t_start:g} is outside the record [{time[0]:g}, {time[-1]:g}]")
    first = np.searchsorted(time, t_start, side="right")
    start = np.interp(t_start, time, values)
    return np.concatenate(([t_start], time[first:])), np.concatenate(([start], values[first:]))


def _crossing(t0, v0, t1, v1, level):
    if v1 == v0:
        return t1
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


# PHASE AND GAIN FIGURES

def wrap_deg(x):
    array = _finite(x, "angle")
    wrapped = np.mod(array + 180.0, 360.0) - 180.0

    # np.mod can round a value just below -180 up to +180
    wrapped = np.where(wrapped >= 180.0, wrapped - 360.0, wrapped)
    return float(wrapped) if wrapped.ndim == 0 else wrapped


def phase_errors_deg(phase_deg):
    phase = _states(phase_deg, "phase_deg", 2)
    ideal = STEP_DEG * np.arange(STATES)[:, None]
    return wrap_deg(phase - phase[0] - ideal)


def phase_rms_deg(phase_deg):
    errors = phase_errors_deg(phase_deg)
    rms = np.sqrt(np.mean(errors**2, axis=0))
    worst = int(np.argmax(rms))
    return float(rms[worst]), worst


def gain_rms_db(s21_db):
    gain = _states(s21_db, "s21_db", 1)
    return float(np.std(gain, ddof=0))


def worst_loss_db(s21_db):
    loss = -_states(s21_db, "s21_db", 1)
    state = int(np.argmax(loss))
    return float(loss[state]), state


def worst_band_loss_db(s21_db):
    """Largest loss over states and frequencies, with its state and frequency index."""
    loss = -_states(s21_db, "s21_db", 2)
    state, frequency = np.unravel_index(np.argmax(loss), loss.shape)
    return float(loss[state, frequency]), int(state), int(frequency)


def worst_match_db(s_db):
    reflection = _states(s_db, "s_db", 2)
    state, frequency = np.unravel_index(np.argmax(reflection), reflection.shape)
    return float(reflection[state, frequency]), int(state), int(frequency)


def cascade_rms_deg(step_errors_deg):
    """RMS over every state of a cascade, at each frequency, from its bits' own step errors.

    step_errors_deg is (bits,) or (bits, nfreq). A state's error is the sum
    of the errors of the bits it sets, so over all 2^N states the mean square
    is (sum of e^2 + (sum of e)^2) / 4, whatever N. Errors that share a sign
    therefore add, where a root-sum-square would hide them.
    """
    errors = _finite(step_errors_deg, "step_errors_deg")
    if errors.ndim not in (1, 2) or errors.shape[0] < 1:
        raise ValueError(f"step_errors_deg: expected (bits,) or (bits, nfreq), got shape {errors.shape}")
    mean_square = (np.sum(errors ** 2, axis=0) + np.sum(errors, axis=0) ** 2) / 4
    return np.sqrt(mean_square)


def trim_span_steps(step_by_code_deg, nominal_deg):
    """Reach of a trim bank either way of the code that nulls its bit's error, in mean steps of the bank.

    step_by_code_deg is the bit's phase step at each code of the bank, in
    code order. The bank must move the step one way at every code. The
    smaller of the two reaches from the nominal step to the bank's ends is
    returned, negative when the nominal step lies outside the bank.
    """
    steps = _finite(step_by_code_deg, "step_by_code_deg", ndim=1)
    nominal = _scalar(nominal_deg, "nominal_deg")
    if steps.size < 3:
        raise ValueError(f"step_by_code_deg: a bank needs at least 3 codes, got {steps.size}")
    moves = np.diff(steps)
    if not (np.all(moves > 0) or np.all(moves < 0)):
        raise ValueError("step_by_code_deg: the bank does not move the step one way at every code")
    low, high = steps.min(), steps.max()
    step = (high - low) / (steps.size - 1)
    return float(min(nominal - low, high - nominal) / step)


# NGSPICE WRDATA FILES

def read_wrdata(path, ncols_expected):
    """Read an ngspice wrdata file written without wr_vecnames.

    Complex vectors take two columns (real, imaginary), and the scale column is
    repeated before every vector unless wr_singlescale is set.
    """
    if int(ncols_expected) != ncols_expected or ncols_expected < 1:
        raise ValueError(f"ncols_expected must be a positive integer, got {ncols_expected!r}")
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")

    rows = []
    with path.open() as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}:{number}: not a row of numbers: {line.strip()[:80]!r}") from None
            if len(row) != ncols_expected:
                raise ValueError(f"{path}:{number}: {len(row)} columns, expected {ncols_expected}")
            if not all(math.isfinite(value) for value in row):
                raise ValueError(f"{path}:{number}: NaN or infinity in data")
            rows.append(row)

    if not rows:
        raise ValueError(f"{path}: no data rows")
    return np.array(rows, dtype=float)


# TRANSIENT TONES

def tone_phase_deg(t, v, f, t0, t1):
    """Amplitude and phase of v ~ A*cos(2*pi*f*t + phase) + offset within [t0, t1]."""
    time, values = _waveform(t, v)
    frequency = _scalar(f, "f")
    t0 = _scalar(t0, "t0")
    t1 = _scalar(t1, "t1")
    if frequency <= 0:
        raise ValueError(f"f must be positive, got {frequency:g}")
    if t1 <= t0:
        raise ValueError(f"window end {t1:g} is not after its start {t0:g}")
    if t0 < time[0] or t1 > time[-1]:
        raise ValueError(f"window [{t0:g}, {t1:g}] is outside the record [{time[0]:g}, {time[-1]:g}]")

    periods = (t1 - t0) * frequency
    if periods < MIN_PERIODS:
        raise ValueError(f"window holds {periods:.3g} periods, at least {MIN_PERIODS:g} needed")
    inside = (time >= t0) & (time <= t1)
    window_time = time[inside]
    window_values = values[inside]
    if window_time.size < MIN_SAMPLES_PER_PERIOD * periods:
        raise ValueError(
            f"window holds {window_time.size} samples over {periods:.3g} periods, "
            f"at least {MIN_SAMPLES_PER_PERIOD} per period needed")
    largest_step = np.max(np.diff(window_time))
    if largest_step * frequency > 0.25:
        raise ValueError(f"time step of {largest_step:g} in the window exceeds a quarter period")

    # Weight each sample by its share of the window so that dense stretches of a
    # non-uniform record do not dominate the fit.
    spacing = np.diff(window_time)
    weight = np.zeros_like(window_time)
    weight[:-1] += spacing / 2
    weight[1:] += spacing / 2
    root = np.sqrt(weight)

    angle = 2 * np.pi * frequency * (window_time - t0)
    basis = np.column_stack((np.cos(angle), np.sin(angle), np.ones_like(angle)))
    (a, b, _), *_ = np.linalg.lstsq(basis * root[:, None], window_values * root, rcond=None)

    # refer the phase back to t = 0
    amplitude = math.hypot(a, b)
    phase = math.degrees(math.atan2(-b, a)) - 360.0 * math.fmod(frequency * t0, 1.0)
    return amplitude, wrap_deg(phase)


def phase_shift_deg(t, vin, vout, f, t0, t1):
    _waveform(t, vin, "vin")
    _waveform(t, vout, "vout")
    _, phase_in = tone_phase_deg(t, vin, f, t0, t1)
    _, phase_out = tone_phase_deg(t, vout, f, t0, t1)
    return wrap_deg(phase_out - phase_in)


# TONE LEVELS

def emf_amplitude(dbm, r=50.0):
    """EMF amplitude of a sine source that makes dbm of available power into r."""
    power = _scalar(dbm, "dbm")
    resistance = _scalar(r, "r")
    if resistance <= 0:
        raise ValueError(f"r must be positive, got {resistance:g}")
    return math.sqrt(8 * resistance * 10 ** ((power - 30) / 10))


def available_dbm(emf, r=50.0):
    """Available power in dBm of a sine source of EMF amplitude emf behind r."""
    amplitude = _scalar(emf, "emf")
    resistance = _scalar(r, "r")
    if amplitude <= 0:
        raise ValueError(f"emf amplitude must be positive, got {amplitude:g}")
    if resistance <= 0:
        raise ValueError(f"r must be positive, got {resistance:g}")
    return 10 * math.log10(amplitude ** 2 / (8 * resistance)) + 30


def tone_dbm(t, emf, f, t0, t1, r=50.0):
    """Available power of the tone of a source's EMF waveform within [t0, t1]."""
    amplitude, _ = tone_phase_deg(t, emf, f, t0, t1)
    return available_dbm(amplitude, r)


def deck_param(deck_text, name):
    """Value of a .param of a SPICE deck that is set to a plain number."""
    joined = re.sub(r"\n\+", " ", deck_text)
    values = []
    for line in joined.splitlines():
        match = re.match(r"\s*\.param\s(.*)", line, re.IGNORECASE)
        if match:
            values += [value for key, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", match.group(1))
                       if key.lower() == name.lower()]
    if not values:
        raise ValueError(f"deck has no .param {name}")
    if len(values) > 1:
        raise ValueError(f"deck sets .param {name} {len(values)} times")
    try:
        value = float(values[0])
    except ValueError:
        raise ValueError(f".param {name} is {values[0]!r}, not a plain number") from None
    return _scalar(value, f".param {name}")


# RUN COST

def run_cost(log_text, runs):
    """Time points and analysis seconds of a whole ngspice run, from its log.

    Each transient is followed by `rusage tranpoints trantime`. ngspice adds
    each transient to the totals before it, so the last report holds the run's
    totals, and a total that does not grow means a report is missing. The
    point count includes rejected steps.
    """
    points = [int(n) for n in re.findall(r"^Transient timepoints\s*=\s*(\d+)\s*$", log_text, re.M)]
    seconds = [float(x) for x in re.findall(r"^Transient analysis time\s*=\s*(\S+)\s*$", log_text, re.M)]
    if len(points) != runs or len(seconds) != runs:
        raise ValueError(f"log reports {len(points)} point counts and {len(seconds)} analysis times, "
                         f"expected {runs} of each")
    if not all(math.isfinite(x) for x in seconds):
        raise ValueError("log reports an analysis time that is not a number")
    for name, totals in (("point counts", [0] + points), ("analysis times", [0.0] + seconds)):
        if any(later <= earlier for earlier, later in zip(totals, totals[1:])):
            raise ValueError(f"{name} {totals[1:]} do not grow from one transient to the next")
    return points[-1], seconds[-1]


def read_run_cost(log_path, runs):
    """run_cost of the ngspice log at log_path."""
    log = Path(log_path)
    if not log.is_file():
        raise ValueError(f"{log}: no such file")
    return run_cost(log.read_text(errors="replace"), runs)


# EDGES AND SETTLING

def settle_time(t, v, final, tol, t_start):
    time, values = _waveform(t, v)
    final = _scalar(final, "final")
    tol = _scalar(tol, "tol")
    t_start = _scalar(t_start, "t_start")
    if tol <= 0:
        raise ValueError(f"tol must be positive, got {tol:g}")
    time, values = _from(time, values, t_start)

    outside = np.abs(values - final) > tol
    if outside[-1]:
        raise ValueError(
            f"record ends at {values[-1]:g}, outside {final:g} +/- {tol:g}")
    if not np.any(outside):
        return t_start

    last = int(np.flatnonzero(outside)[-1])
    edge = final + tol if values[last] > final else final - tol
    return float(_crossing(time[last], values[last], time[last + 1], values[last + 1], edge))


def rise_time(t, v, level, t_start):
    time, values = _waveform(t, v)
    level = _scalar(level, "level")
    t_start = _scalar(t_start, "t_start")
    time, values = _from(time, values, t_start)

    rising = np.flatnonzero((values[:-1] < level) & (values[1:] >= level))
    if rising.size == 0:
        raise ValueError(f"signal never rises through {level:g} after {t_start:g}")
    k = int(rising[0])
    return float(_crossing(time[k], values[k], time[k + 1], values[k + 1], level))


# SELECTION

def worst_of(values_by_name, mode):
    if mode not in ("max", "min"):
        raise ValueError(f"mode must be 'max' or 'min', got {mode!r}")
    if not values_by_name:
        raise ValueError("no values to choose from")
    checked = {name: _scalar(value, f"value of {name}") for name, value in values_by_name.items()}
    pick = max if mode == "max" else min
    name = pick(checked, key=checked.get)
    return name, checked[name]


def best_pair(table, nominal=(4, 4), tie=1e-6):
    """(row, column) of the least value of a square table; within tie of it the pair nearest nominal wins, then the lower."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[0] != table.shape[1] or table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise ValueError(f"trim table needs a square of finite values, got shape {table.shape}")
    least = table.min()
    size = table.shape[0]
    tied = [(a, b) for a in range(size) for b in range(size) if table[a, b] <= least + tie]
    return min(tied, key=lambda pair: ((pair[0] - nominal[0]) ** 2 + (pair[1] - nominal[1]) ** 2, pair))
