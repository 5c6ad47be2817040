#!/usr/bin/env python3
"""S-parameters of meishift_rf over the 16 states, after a trim search at typical."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meishift import centre, measure, model  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
BAND_START, BAND_STOP, BAND_POINTS = 15.3e9, 18.3e9, 31
SWEEP = f"sp lin {BAND_POINTS} {BAND_START / 1e9:g}g {BAND_STOP / 1e9:g}g"
F0_INDEX = 15
TRIM_NOMINAL = 4

# control pins of meishift_rf, in order, after rf_in rf_out
CONTROLS = ["sel_hp3", "sel_hp2", "sel_hp1", "sel_hp0", "sel_lp3", "sel_lp2", "sel_lp1", "sel_lp0",
            "trim180_2", "trim180_1", "trim180_0", "trim90_2", "trim90_1", "trim90_0",
            "steady_n", "boost_n", "sink"]


class BenchError(RuntimeError):
    pass


# HEADERS

TYPICAL = [
    (r"(cornerMOS(?:lv|hv)\.lib\s+)mos_(?:ss|ff|sf|fs|tt)", r"\1mos_tt"),
    (r"(cornerRES\.lib\s+)res_(?:wcs|bcs|typ)", r"\1res_typ"),
    (r"(cornerCAP\.lib\s+)cap_(?:wcs|bcs|typ)", r"\1cap_typ"),
    (r"(cornerHBT\.lib\s+)hbt_(?:wcs|bcs|typ)", r"\1hbt_typ"),
    (r"(cornerDIO\.lib\s+)dio_(?:ss|ff|sf|fs|tt)", r"\1dio_tt"),
    (r"^\.temp\s+\S+", ".temp 27"),
    (r"^\.param\s+vdd\s*=\s*\S+", ".param vdd=1.2"),
]


def typical_header(text):
    """The run's header with typical process, 1.2 V and 27 C, mismatch kept."""
    for pattern, replacement in TYPICAL:
        text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
        if count == 0:
            raise BenchError(f"header has no line matching {pattern!r}")
    return text


# STATE DRIVE

def control_levels(state, trim180, trim90):
    levels = {}
    for bit in range(4):
        shifted = bool(state >> bit & 1)
        levels[f"sel_hp{bit}"] = shifted
        levels[f"sel_lp{bit}"] = not shifted
    for name, code in (("trim180", trim180), ("trim90", trim90)):
        for bit in range(3):
            levels[f"{name}_{bit}"] = bool(code >> bit & 1)
    levels.update(steady_n=False, boost_n=True, sink=False)
    return levels


def header_vdd(text):
    match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", text, re.MULTILINE)
    if not match:
        raise BenchError("header sets no vdd")
    return float(match.group(1))


def rf_deck(header, netlist, runs):
    """One deck that runs an sp sweep for each (tag, state, trim180, trim90)."""
    lines = ["meishift_rf s-parameters", f".include {header}", f".include {netlist}",
             f".include {ROOT}/cir/meishift_rf.sp", f".include {STDCELLS}", ".option method=gear reltol=1e-4", "",
             "vdd vdd 0 {vdd}", "vss vss 0 0"]
    for pin in CONTROLS:
        # control lines at DC through a kit buffer, as the sequencer drives them
        lines.append(f"v{pin} in_{pin} 0 0")
        lines.append(f"xbuf_{pin} {pin} in_{pin} vdd vss sg13g2_buf_1")
    lines += ["xdut rf_in rf_out " + " ".join(CONTROLS) + " vdd vss meishift_rf",
              "vp1 rf_in 0 dc 0 ac 1 portnum=1 z0=50",
              "vp2 rf_out 0 dc 0 ac 1 portnum=2 z0=50", "", ".control", "set num_threads=1"]
    vdd = header_vdd(Path(header).read_text())
    for tag, state, trim180, trim90 in runs:
        for pin, high in control_levels(state, trim180, trim90).items():
            lines.append(f"alter v{pin} dc = {vdd if high else 0}")
        lines.append(SWEEP)
        lines.append(f"wrdata {tag}.txt S_1_1 S_2_1 S_1_2 S_2_2")
    lines += ["quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(path):
    """Frequencies and S (nfreq, 2, 2) from a wrdata file of S11 S21 S12 S22."""
    data = measure.read_wrdata(path, 12)
    s = np.empty((data.shape[0], 2, 2), dtype=complex)
    for column, (i, j) in enumerate(((0, 0), (1, 0), (0, 1), (1, 1))):
        s[:, i, j] = data[:, 3 * column + 1] + 1j * data[:, 3 * column + 2]
    return data[:, 0], s


def read_band(path):
    """S (nfreq, 2, 2) of a sweep over exactly the bench's band."""
    freqs, s = read_sweep(path)
    expected = np.linspace(BAND_START, BAND_STOP, BAND_POINTS)
    if freqs.shape != expected.shape or not np.allclose(freqs, expected, rtol=1e-9, atol=0):
        raise BenchError(f"{path}: {freqs.size} points from {freqs[0]:g} Hz, expected "
                         f"{BAND_POINTS} from {BAND_START:g} to {BAND_STOP:g} Hz")
    return s


# FIGURES

def phase_rms_by_freq(sweeps):
    """RMS over the 16 states of the phase error at each frequency, from S (16, nfreq, 2, 2)."""
    errors = measure.phase_errors_deg(np.degrees(np.angle(sweeps[:, :, 1, 0])))
    return np.sqrt(np.mean(errors ** 2, axis=0))


def band_shape(rms):
    """RMS at the centre and the excess of the worse band edge over it."""
    rms = np.asarray(rms, dtype=float)
    if rms.shape != (BAND_POINTS,) or not np.all(np.isfinite(rms)):
        raise BenchError(f"RMS by frequency needs {BAND_POINTS} finite values, got shape {rms.shape}")
    return float(rms[F0_INDEX]), float(max(rms[0], rms[-1]) - rms[F0_INDEX])


def state_figures(sweeps):
    """Figures over the 16 states from S (16, nfreq, 2, 2)."""
    s21 = sweeps[:, :, 1, 0]
    phase = np.degrees(np.angle(s21))
    s21_db = 20 * np.log10(np.abs(s21))
    rms, _ = measure.phase_rms_deg(phase)
    loss, _ = measure.worst_loss_db(s21_db[:, F0_INDEX])
    band_loss, band_state, band_index = measure.worst_band_loss_db(s21_db)
    s11, _, _ = measure.worst_match_db(20 * np.log10(np.abs(sweeps[:, :, 0, 0])))
    s22, _, _ = measure.worst_match_db(20 * np.log10(np.abs(sweeps[:, :, 1, 1])))
    return dict(phase_rms=rms, il_worst=loss, gain_rms=measure.gain_rms_db(s21_db[:, F0_INDEX]),
                s11_worst=s11, s22_worst=s22, il_band_worst=band_loss, il_band_state=band_state,
                il_band_ghz=np.linspace(BAND_START, BAND_STOP, BAND_POINTS)[band_index] / 1e9)


def corner_sweeps(workdir, header, netlist, trims):
    runs = []
    for state in range(16):
        runs.append((f"state{state:02d}", state, trims["bit180"], trims["bit90"]))
        runs.append((f"untrimmed{state:02d}", state, TRIM_NOMINAL, TRIM_NOMINAL))
    centre.run_deck(rf_deck(header, netlist, runs), "states", workdir)
    trimmed = np.array([read_band(workdir / f"state{s:02d}.txt") for s in range(16)])
    untrimmed = np.array([read_band(workdir / f"untrimmed{s:02d}.txt") for s in range(16)])
    return trimmed, untrimmed


# TRIM SEARCH

def nominal_header(text):
    """A header with the same corner and no mismatch, for the model's primitive fits."""
    return re.sub(r"^(\.lib\s+\S+\s+\w+?)_mismatch\b", r"\1", text, flags=re.MULTILINE)


def trim_search(workdir, header, netlist):
    """Trim codes of this sample on the model, and the transistors' own table for the record.

    The sample's core is simulated at typical as a 25-port (centre.core_set),
    its bits alone are fitted by the model, and the codes come from the
    model's joint search. The transistors' table at every pair is built from
    the same core by nodal analysis.
    """
    vdd = header_vdd(Path(header).read_text())
    core = centre.core_set(workdir, header, netlist, vdd, "trim")
    nominal = workdir / "typical_nominal_header.sp"
    nominal.write_text(nominal_header(Path(header).read_text()))
    parts = model.corner_parts(workdir, nominal, netlist, vdd)
    trim = model.trim_on_model(workdir, parts, core)
    trim["transistor_table"] = model.transistor_table(core, centre.outside_elements(centre.read_rf_netlist()))
    trim.update(core=core, parts=parts)
    return trim


# MAIN

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def main():
    workdir = Path(environment("SIGNOFF_DIR")).resolve()
    header_path = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    for path in (header_path, netlist, Path(STDCELLS)):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    header_text = header_path.read_text()
    typical = workdir / "typical_header.sp"
    typical.write_text(typical_header(header_text))

    trim = trim_search(workdir, typical, netlist)
    code180, code90 = trim["codes"]
    table = trim["transistor_table"]
    chosen180, chosen90 = measure.best_pair(table, (TRIM_NOMINAL, TRIM_NOMINAL))
    trims = {"bit180": code180, "bit90": code90}
    for code in range(8):
        print(f"# trim search on the model, rms at trim180 {code}, trim90 0 to 7: "
              + " ".join(f"{x:.3f}" for x in trim["table"][code]))
    for code in range(8):
        print(f"# transistors, rms at trim180 {code}, trim90 0 to 7: " + " ".join(f"{x:.3f}" for x in table[code]))
    for bit, scales in trim["scales"].items():
        print(f"# {bit} fitted " + " ".join(f"{k} {v:.4f}" for k, v in scales.items())
              + f", step error left {trim['fit_errors'][bit]:.3f} deg")

    trimmed, untrimmed = corner_sweeps(workdir, header_path, netlist, trims)
    after = state_figures(trimmed)
    before = state_figures(untrimmed)
    by_freq = phase_rms_by_freq(trimmed)
    center_rms, edge_excess = band_shape(by_freq)

    print(f"phase_rms_deg = {after['phase_rms']:.3f}")
    print(f"phase_rms_untrimmed_deg = {before['phase_rms']:.3f}")
    print(f"trim_delta_deg = {after['phase_rms'] - before['phase_rms']:.3f}")
    print("# phase_rms_by_freq_deg " + " ".join(f"{f / 1e9:.1f}:{x:.2f}" for f, x in
                                                  zip(np.linspace(BAND_START, BAND_STOP, BAND_POINTS), by_freq)))
    print(f"phase_rms_center_deg = {center_rms:.3f}")
    print(f"phase_rms_edge_excess_deg = {edge_excess:.3f}")
    print(f"il_worst_db = {after['il_worst']:.3f}")
    print(f"il_band_worst_db = {after['il_band_worst']:.3f}")
    print(f"il_band_worst_ghz = {after['il_band_ghz']:.1f}")
    print(f"il_band_worst_state = {after['il_band_state']}")
    print(f"gain_rms_db = {after['gain_rms']:.3f}")
    print(f"s11_worst_db = {after['s11_worst']:.3f}")
    print(f"s22_worst_db = {after['s22_worst']:.3f}")
    print(f"trim180_code = {code180}")
    print(f"trim90_code = {code90}")
    print(f"trim180_transistor_code = {chosen180}")
    print(f"trim90_transistor_code = {chosen90}")
    print(f"trim_codes_differ = {int((code180, code90) != (chosen180, chosen90))}")
    print(f"trim_model_rms_deg = {trim['table'][code180, code90]:.3f}")
    print(f"trim_search_rms_deg = {table[code180, code90]:.3f}")
    print(f"trim_choice_cost_deg = {table[code180, code90] - table[chosen180, chosen90]:.3f}")
    print(f"trim_search_nominal_rms_deg = {table[TRIM_NOMINAL, TRIM_NOMINAL]:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, centre.CentreError, model.ModelError, ValueError, OSError,
            subprocess.TimeoutExpired) as error:
        print(f"rf bench failed: {error}", file=sys.stderr)
        sys.exit(1)
