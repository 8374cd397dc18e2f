# Charge-pump current bench

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import measure, mismatch, spice  # noqa: E402

SEED = "cp"
WINDOW = (0.26, 0.39)
VMID = 0.325
STEP = 0.0025

FIXTURE = """
Vdd vdd 0 {{vdd}}

* ibias pin and the regulator's master diode
{ibias}Nbias ibias ibias 0 0 nmos_lvt l=60n nfin=1

* switch inputs as DC levels
Vup up 0 {up}
Vupb upb 0 {upb}
Vdn dn 0 {dn}
Vdnb dnb 0 {dnb}

Vvc vc 0 {vmid}
Xcp up upb dn dnb ibias vc vdd 0 cp
"""


def body(corner, direction):
    high, low = "{vdd}", "0"
    up_on = direction == "up"
    return FIXTURE.format(
        ibias=spice.ibias_source("ibias", corner),
        up=high if up_on else low, upb=low if up_on else high,
        dn=low if up_on else high, dnb=high if up_on else low,
        vmid=VMID)


def sweep(corner, direction, tag, pre=()):
    """Current that the pump delivers into vc over the window, positive when it works."""
    text = spice.deck(corner, f"cp {direction} current", body(corner, direction))
    columns = spice.run(
        text, f"cp_{direction}_{tag}", corner.workdir,
        vectors=["i(vvc)"],
        analysis=f"dc vvc {WINDOW[0]} {WINDOW[1] + STEP / 2} {STEP}",
        pre=list(pre))
    names = list(columns)
    vc, current = columns[names[0]], columns[names[1]]
    if vc[0] > WINDOW[0] + 1e-6 or vc[-1] < WINDOW[1] - 1e-6:
        raise spice.SimulationError(f"sweep {tag} {direction} covered {vc[0]:.4f} to {vc[-1]:.4f} V only")

    # Vvc takes the up current into its positive terminal, so up is positive and down negative.
    return vc, current if direction == "up" else -current


def currents(corner, tag, pre=()):
    vc, i_up = sweep(corner, "up", tag, pre)
    vc_dn, i_dn = sweep(corner, "dn", tag, pre)
    if len(vc) != len(vc_dn) or np.max(np.abs(vc - vc_dn)) > 1e-9:
        raise spice.SimulationError(f"up and down sweeps of {tag} differ in their points")
    if np.any(i_up <= 0) or np.any(i_dn <= 0):
        raise spice.SimulationError(f"pump current of {tag} has the wrong sign somewhere in the window")
    return vc, i_up, i_dn


def main():
    corner = spice.Corner.from_env()

    # sweep nominal devices
    print(f"cp bench at corner {corner.name}: nominal devices", file=sys.stderr)
    vc, i_up, i_dn = currents(corner, "nominal")
    nominal = measure.mismatch_pct(vc, i_up, i_dn, WINDOW)

    # sweep the named mismatch seed
    print(f"cp bench at corner {corner.name}: mismatch seed {SEED}", file=sys.stderr)
    paths = mismatch.device_paths(corner.cells(), body(corner, "up"))
    if not paths:
        raise spice.SimulationError("no pump devices found for the mismatch seed")
    alters = mismatch.alter_lines(paths, SEED, corner.sigma_vt)
    vc_seed, i_up_seed, i_dn_seed = currents(corner, "seed", alters)
    seeded = measure.mismatch_pct(vc_seed, i_up_seed, i_dn_seed, WINDOW)

    print(f"mismatch_pct = {nominal:.3f}")
    print(f"iup_ua = {1e6 * measure.interpolate(vc, i_up, VMID):.3f}")
    print(f"idn_ua = {1e6 * measure.interpolate(vc, i_dn, VMID):.3f}")
    print(f"mismatch_seed_pct = {seeded:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as err:
        print(f"cp bench failed: {err}", file=sys.stderr)
        sys.exit(1)
