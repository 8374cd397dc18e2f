# Synthetic block figures for the model tests

import numpy as np

from model import bands

VMID = 0.32
GAIN_PER_HZ = 0.9

# Band nearest 3.2 GHz at vmid, 3.21 GHz
REFERENCE = 12


def figures(*, drift=0.0, kvl_share=1.0, icp=16e-6, mismatch=0.0):
    """Block figures with bands 2% of band 0's period apart and K_VCO/f of 0.9 /V, linear in vc.

    drift is the ring's rise from -40 to 105 C, spread evenly over the range.
    """
    codes = np.arange(bands.COUNT)
    mid = 3.98e9 / (1 + 0.02 * codes)
    fast = mid * (1 + GAIN_PER_HZ * (VMID - 0.26))
    slow = mid * (1 - GAIN_PER_HZ * (0.39 - VMID))
    per_degree = (1 + drift) ** (1 / 145)
    return {
        "corner": "tt", "temp_c": 25.0, "vdd_v": 0.7,
        "icp_up_a": icp * (1 + mismatch / 2), "icp_dn_a": icp * (1 - mismatch / 2),
        "kvco_hz_per_v": GAIN_PER_HZ * mid[REFERENCE], "kvl_hz_per_v": kvl_share * GAIN_PER_HZ * mid[REFERENCE],
        "vmid_v": VMID, "vc_min_v": 0.26, "vc_max_v": 0.39,
        "band_mid_hz": list(mid), "band_fast_hz": list(fast), "band_slow_hz": list(slow),
        "fldo_hz": 700e6, "fhf_hz": 14.3e6, "r1_ohm": 7.5e3, "c1_f": 60e-12,
        "c2_f": 0.4e-12, "chf_f": 0.8e-12, "rhf_ohm": 13.9e3,
        "ring_temp_hz": {"-40": mid[REFERENCE] * per_degree ** -65, "25": mid[REFERENCE],
                         "105": mid[REFERENCE] * per_degree ** 80},
        "hold_tau_s": 520e-9, "vl_v": 0.52, "band_code": REFERENCE,
    }
