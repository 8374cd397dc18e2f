# Charge-pump current bench

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import measure, mismatch, spice  # noqa: E402

SEED = "cp"
WINDOW = (0.26, 0.39)
VMID = 0.325
LEVELS = np.round(np.arange(WINDOW[0], WINDOW[1] + 0.005, 0.01), 4)
EDGE = 20e-12
PERIOD = 32e-9
UP_AT = 12e-9
DN_AT = 26e-9
PULSE = 1e-9
SAMPLE = 0.3e-9
SAMPLE_END = 50e-12
GRID = 1e-12
STEP = 20e-12

# The sink copies the source while both inputs are low, so each pulse starts from the
# idle state the loop spends most of its time in, and the current is read at its end.
FIXTURE = """
Vdd vdd 0 {{vdd}}

* ibias pin and the regulator's master diode
{ibias}Nbias ibias ibias 0 0 nmos_lvt l=60n nfin=1

* switch inputs, 20 ps edges behind 100 ohm
{drivers}
Vvc vc 0 pwl({vc})
{pump}
* gear, because trap rings in the current of a capacitor on an ideal source
.option method=gear
"""


def pulses(corner, at, invert):
    """Knots of a pulse of PULSE at offset at in every period, or its complement."""
    low, high = (corner.vdd, 0.0) if invert else (0.0, corner.vdd)
    knots = [(0.0, low)]
    for index in range(len(LEVELS)):
        start = index * PERIOD + at
        knots += [(start, low), (start + EDGE, high),
                  (start + PULSE, high), (start + PULSE + EDGE, low)]
    return knots


def staircase():
    """vc knots: one level a period, moved in 100 ps at the start of each."""
    knots = [(0.0, LEVELS[0])]
    for index, level in enumerate(LEVELS[1:], start=1):
        start = index * PERIOD
        knots += [(start, LEVELS[index - 1]), (start + 100e-12, level)]
    return knots


def pwl(knots):
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in knots)


# The loop's instance path, so that a seed draws the loop's own offsets
NESTED = """
.subckt cp_in_pll up upb dn dnb ibias vc vdd vss
Xbias vt ibias isum icp vdd vss bias
Vvt vt vss {vdd*0.325/0.70}
Visum isum vss 0.15
Xcp up upb dn dnb ibias icp vc vdd vss cp
.ends cp_in_pll
Xpll up upb dn dnb ibias vc vdd 0 cp_in_pll"""


def body(corner, nested=False):
    inputs = {"up": (UP_AT, False), "upb": (UP_AT, True),
              "dn": (DN_AT, False), "dnb": (DN_AT, True)}
    drivers = "".join(f"V{name} {name}_src 0 pwl({pwl(pulses(corner, at, invert))})\n"
                      f"R{name} {name}_src {name} 100\n"
                      for name, (at, invert) in inputs.items())
    pump = NESTED if nested else ("Xbias vt ibias isum icp vdd 0 bias\nVvt vt 0 {vdd*0.325/0.70}\n"
                                   "Visum isum 0 0.15\nXcp up upb dn dnb ibias icp vc vdd 0 cp")
    return FIXTURE.format(ibias=spice.ibias_source("ibias", corner),
                          drivers=drivers, vc=pwl(staircase()), pump=pump)


def pulse_currents(t, current):
    """Up and down currents averaged over the end of each pulse, at every vc level.

    current is the bench source's current, which takes the up current into its
    positive terminal, so both results are positive for a working pump.
    """
    i_up, i_dn = [], []
    for index in range(len(LEVELS)):
        for at, sign, found in ((UP_AT, 1, i_up), (DN_AT, -1, i_dn)):
            end = index * PERIOD + at + PULSE - SAMPLE_END
            _, mean = measure.boxcar(t, current, end - SAMPLE, end, SAMPLE, GRID)
            found.append(sign * float(mean[-1]))
    i_up, i_dn = np.array(i_up), np.array(i_dn)
    if np.any(i_up <= 0) or np.any(i_dn <= 0):
        raise ValueError("pump current has the wrong sign somewhere in the window")
    return i_up, i_dn


def currents(corner, tag, pre=(), nested=False):
    """vc levels and the pump's up and down currents there, from pulses out of idle."""
    stop = len(LEVELS) * PERIOD
    text = spice.deck(corner, "cp pulse currents", body(corner, nested))
    columns = spice.run(text, f"cp_{tag}", corner.workdir, vectors=["i(vvc)"],
                        analysis=f"tran {STEP:.4g} {stop:.6g} 0 {STEP:.4g}",
                        tstop=stop, pre=list(pre))
    i_up, i_dn = pulse_currents(columns["time"], columns["i(vvc)"])
    return LEVELS, i_up, i_dn


def main():
    corner = spice.Corner.from_env()

    # nominal devices
    print(f"cp bench at corner {corner.name}: nominal devices", file=sys.stderr, flush=True)
    vc, i_up, i_dn = currents(corner, "nominal")
    nominal = measure.mismatch_pct(vc, i_up, i_dn, WINDOW)

    # the bench's own mismatch seed
    print(f"cp bench at corner {corner.name}: mismatch seed {SEED}", file=sys.stderr, flush=True)
    paths = mismatch.device_paths(corner.cells(), body(corner))
    if not paths:
        raise spice.SimulationError("no pump devices found for the mismatch seed")
    alters = mismatch.alter_lines(paths, SEED, corner.sigma_vt)
    vc_seed, i_up_seed, i_dn_seed = currents(corner, "seed", alters)
    seeded = measure.mismatch_pct(vc_seed, i_up_seed, i_dn_seed, WINDOW)
    for level, up, down in zip(vc_seed, i_up_seed, i_dn_seed):
        print(f"  vc {level:.3f} V: up {up * 1e6:.3f} uA, down {down * 1e6:.3f} uA",
              file=sys.stderr)

    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"mismatch_pct = {seeded:.3f}")
    print(f"mismatch_nominal_pct = {nominal:.3f}")
    print(f"iup_ua = {1e6 * measure.interpolate(vc_seed, i_up_seed, VMID):.3f}")
    print(f"idn_ua = {1e6 * measure.interpolate(vc_seed, i_dn_seed, VMID):.3f}")
    print(f"cpu_s = {sum(u.ru_utime + u.ru_stime for u in usage):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as err:
        print(f"cp bench failed: {err}", file=sys.stderr)
        sys.exit(1)
