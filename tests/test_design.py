import numpy as np
import pytest

from meishift import measure, network
from meishift.solve import SWITCH

# element values as drawn in cir/ and cir/meishift_rf.sp
DRAWN = {
    "bit22": dict(l1=143e-12, c1=32e-15, l2=2313e-12, c2=0.0, w_m1=15, w_m2=75),
    "bit180": dict(l_port=394e-12, c_hp=245e-15, l_hp=525e-12, c_end=21e-15, c_mid=111e-15,
                   l_lp=592e-12, w_hp=110, w_lp=145, c_unit=4.87e-15, w_trim=4.0),
    "bit90": dict(l_port=227e-12, c_hp=1630e-15, l_hp=415e-12, c_end=0.0, c_mid=0.0,
                  l_lp=190e-12, w_hp=117.5, w_lp=122.5, c_unit=4.87e-15, w_trim=4.0),
    "bit45": dict(l1=168e-12, c1=70e-15, l2=1648e-12, c2=0.0, w_m1=47.5, w_m2=52.5),
}
ORDER = [("bit180", 3), ("bit22", 0), ("bit45", 1), ("bit90", 2)]


def states_phase(corner):
    bits = {name: {shifted: network.bit_sparams(name, DRAWN[name], corner, shifted)
                   for shifted in (False, True)} for name, _ in ORDER}
    phase = []
    for state in range(16):
        chain = network.cascade([bits[name][bool(state >> bit & 1)] for name, bit in ORDER])
        phase.append(np.degrees(np.angle(chain[:, 1, 0])))
    return np.array(phase)


# R4: held trims over the capacitor corners, against the 7 deg worst-corner budget

@pytest.mark.parametrize("scale, switch", [(0.9, "ff"), (1.0, "tt"), (1.1, "ss")])
def test_capacitor_corners_stay_in_budget(scale, switch):
    corner = network.Corner(cap_scale=scale, switch=SWITCH[switch])
    rms, _ = measure.phase_rms_deg(states_phase(corner))
    assert rms < 7.0

