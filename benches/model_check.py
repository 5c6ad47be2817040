#!/usr/bin/env python3
"""The 16 states of the bit models against the extracted transistors at one corner."""

import itertools
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import rf  # noqa: E402
from meishift import centre, measure, model  # noqa: E402


def main():
    workdir = Path(rf.environment("SIGNOFF_DIR")).resolve()
    header = Path(rf.environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(rf.environment("SIGNOFF_NETLIST")).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise rf.BenchError(f"{path} does not exist")
    text = header.read_text()
    vdd = rf.header_vdd(text)

    # TRIM CODES OF THE NOMINAL PART
    typical = workdir / "typical_header.sp"
    typical.write_text(rf.typical_header(text))
    trim = rf.trim_search(workdir, typical, netlist)
    codes = trim["codes"]

    # THE CORNER
    nominal = workdir / "corner_nominal_header.sp"
    nominal.write_text(rf.nominal_header(text))
    parts = model.corner_parts(workdir, nominal, netlist, vdd)
    if typical.read_text() == text:
        core = trim["core"]
    else:
        core = centre.core_set(workdir, header, netlist, vdd, "corner")
    rf_netlist = centre.read_rf_netlist()
    runs = [(state, *codes) for state in range(16)]
    transistor = centre.sweeps(core, centre.outside_elements(rf_netlist), *codes)
    plain = model.macro_sweeps(workdir, parts["design"], parts["primitives"], parts["layout"], runs, name="plain")
    fitted = model.macro_sweeps(workdir, parts["design"], parts["primitives"], parts["layout"], runs,
                                trim["scales"], name="fitted")

    transistor_phase, plain_phase = model.phases(transistor), model.phases(plain)
    delta = model.delta_rms_deg(plain_phase, transistor_phase)
    fitted_delta = model.delta_rms_deg(model.phases(fitted), transistor_phase)
    model_rms = measure.phase_rms_deg(plain_phase)[0]
    transistor_rms = measure.phase_rms_deg(transistor_phase)[0]
    own = rf.state_figures(plain)

    # EACH BIT ALONE
    transistor_bits = model.transistor_bits(core, rf_netlist)
    model_bits = model.bits_alone(workdir, parts["design"], parts["primitives"], parts["layout"], [None],
                                  name="alone")[0]

    for name, value in parts["primitives"].items():
        print(f"# fitted {name} {value:.5g}")
    relative = measure.wrap_deg((plain_phase - plain_phase[0]) - (transistor_phase - transistor_phase[0]))
    for state in range(16):
        print(f"# state {state:04b}: model minus transistors {np.sqrt(np.mean(relative[state] ** 2)):.3f} deg rms, "
              f"{relative[state][model.F0_INDEX]:+.3f} deg at 16.8 GHz")
    print(f"trim180_code = {codes[0]}")
    print(f"trim90_code = {codes[1]}")
    print(f"delta_rms_deg = {delta:.3f}")
    print(f"fitted_delta_rms_deg = {fitted_delta:.3f}")
    print(f"rms_difference_deg = {model_rms - transistor_rms:.3f}")
    print(f"phase_rms_deg = {model_rms:.3f}")
    print(f"transistor_phase_rms_deg = {transistor_rms:.3f}")
    print(f"il_worst_db = {own['il_worst']:.3f}")
    print(f"gain_rms_db = {own['gain_rms']:.3f}")
    print(f"s11_worst_db = {own['s11_worst']:.3f}")
    print(f"s22_worst_db = {own['s22_worst']:.3f}")
    for k, bit in enumerate(model.BITS):
        print(f"{bit}_alone_deg = {model.bit_delta_deg(model_bits[k], transistor_bits[k]):.3f}")

    # EACH BIT ALONE AND THEIR CASCADE, TRIMS OF THE NOMINAL PART AT TT
    held = model.transistor_bits(core, rf_netlist, codes)
    errors = model.step_errors_deg(held)
    edges = [0, model.F0_INDEX, len(model.FREQS) - 1]
    for k, bit in enumerate(model.BITS):
        loss = -20 * np.log10(np.abs(held[k, :, model.F0_INDEX, 1, 0]))
        match = 20 * np.log10(np.abs(held[k][..., [0, 1], [0, 1]]).max())
        print(f"# {bit} alone: step error " + " / ".join(f"{errors[k, i]:+.2f}" for i in edges)
              + f" deg at 15.3 / 16.8 / 18.3 GHz, loss {loss[0]:.2f} and {loss[1]:.2f} dB at 16.8 GHz")
        print(f"{bit}_match_db = {match:.2f}")
        print(f"{bit}_step_error_deg = {np.abs(errors[k]).max():.3f}")
        print(f"{bit}_loss_balance_db = {abs(loss[1] - loss[0]):.3f}")
    cascade = measure.phase_rms_deg(model.phases(model.cascade_alone(held)))[0]
    for order in itertools.permutations(model.BITS):
        rms = measure.phase_rms_deg(model.phases(model.cascade_alone(held, order)))[0]
        print(f"# order {' '.join(order)}: cascade of the bits alone {rms:.3f} deg")
    print(f"cascade_alone_rms_deg = {cascade:.3f}")
    print(f"cascade_sum_rms_deg = {measure.cascade_rms_deg(errors).max():.3f}")

    # TRIM BANKS AT TT
    for bank in model.BANKS:
        bank_errors = model.bank_errors_deg(trim["core"], rf_netlist, bank, codes)
        print(f"# {bank} at tt, {model.BANKS[bank][0]} alone at 16.8 GHz: step error "
              + " ".join(f"{error:+.2f}" for error in bank_errors) + " deg at codes 0 to 7")
        print(f"{bank}_span_steps = {measure.trim_span_steps(bank_errors, 0.0):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (rf.BenchError, centre.CentreError, model.ModelError, ValueError, OSError,
            subprocess.TimeoutExpired) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
