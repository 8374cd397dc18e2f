# Charge-pump current bench

import dataclasses
import re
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

# Cases beside the corner itself: the supply's low end with vt at its upper flag cold,
# where icp and I_CP are highest, and with vt at its lower flag hot, where they are lowest.
# The corner's process and passives stay.
CASES = {
    "corner": None,
    "cold": {"vdd": 0.665, "temp": -40.0, "vt": 0.525},
    "hot": {"vdd": 0.665, "temp": 105.0, "vt": 0.195},
}


@dataclasses.dataclass(frozen=True)
class Case:
    name: str
    vdd: float
    temp: float
    vt: float


def case_of(corner, name):
    """Supply, temperature and vt of a named case at the corner."""
    if name not in CASES:
        raise ValueError(f"unknown pump case {name!r}")
    values = CASES[name]
    if values is None:
        return Case(name, corner.vdd, corner.temp, spice.vt_preset(corner.vdd))
    return Case(name, values["vdd"], values["temp"], values["vt"])


# The sink copies the source while both inputs are low, so each pulse starts from the
# idle state the loop spends most of its time in, and the current is read at its end.
FIXTURE = """
* case supply and temperature, after the corner's header
.temp {temp}
.param vdd={vdd}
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


def pulses(supply, at, invert):
    """Knots of a pulse of PULSE at offset at in every period, or its complement."""
    low, high = (supply.vdd, 0.0) if invert else (0.0, supply.vdd)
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
Xbias vt vss ibias isum icp vdd vss bias
Vvt vt vss {vt:.6g}
Visum isum vss 0.15
Xcp up upb dn dnb icp vc vdd vss cp
.ends cp_in_pll
Xpll up upb dn dnb ibias vc vdd 0 cp_in_pll"""

FLAT = """Xbias vt 0 ibias isum icp vdd 0 bias
Vvt vt 0 {vt:.6g}
Visum isum 0 0.15
Xcp up upb dn dnb icp vc vdd 0 cp"""

# An ideal sink on icp in place of the bias block, for development runs
IDEAL = """Iicp icp 0 {icp:.6g}
Xcp up upb dn dnb icp vc vdd 0 cp"""


def body(corner, nested=False, case=None, icp=None):
    """Pulse deck of the pump at a case of the corner, fed by the bias block or by icp amps."""
    case = case or case_of(corner, "corner")
    inputs = {"up": (UP_AT, False), "upb": (UP_AT, True),
              "dn": (DN_AT, False), "dnb": (DN_AT, True)}
    drivers = "".join(f"V{name} {name}_src 0 pwl({pwl(pulses(case, at, invert))})\n"
                      f"R{name} {name}_src {name} 100\n"
                      for name, (at, invert) in inputs.items())
    if icp is not None:
        pump = IDEAL.format(icp=icp)
    else:
        pump = (NESTED if nested else FLAT).format(vt=case.vt)
    return FIXTURE.format(temp=f"{case.temp:g}", vdd=f"{case.vdd:g}",
                          ibias=spice.ibias_source("ibias", corner),
                          drivers=drivers, vc=pwl(staircase()), pump=pump)


def pulse_currents(t, current, count=len(LEVELS)):
    """Up and down currents averaged over the end of each pulse, at the first count vc levels.

    current is the bench source's current, which takes the up current into its
    positive terminal, so both results are positive for a working pump.
    """
    if not 1 <= count <= len(LEVELS):
        raise ValueError(f"{count} levels asked, the staircase has {len(LEVELS)}")
    i_up, i_dn = [], []
    for index in range(count):
        for at, sign, found in ((UP_AT, 1, i_up), (DN_AT, -1, i_dn)):
            end = index * PERIOD + at + PULSE - SAMPLE_END
            _, mean = measure.boxcar(t, current, end - SAMPLE, end, SAMPLE, GRID)
            found.append(sign * float(mean[-1]))
    i_up, i_dn = np.array(i_up), np.array(i_dn)
    if np.any(i_up <= 0) or np.any(i_dn <= 0):
        raise ValueError("pump current has the wrong sign somewhere in the window")
    return i_up, i_dn


# A .temp after the header overrides the header's own, but option temp= there does not,
# so every run's temperature is read back from its log.
def check_conditions(log_text, case, vdd_column):
    """Refuse a run whose temperature or supply is not the case's own."""
    temps = {float(value) for value in re.findall(r"Doing analysis at TEMP = ([-+.0-9eE]+)", log_text)}
    if not temps or any(abs(temp - case.temp) > 1e-6 for temp in temps):
        raise spice.SimulationError(f"case {case.name} ran at {sorted(temps)} C, not {case.temp:g} C")
    vdd = np.asarray(vdd_column, dtype=float)
    if vdd.size == 0 or np.max(np.abs(vdd - case.vdd)) > 1e-6:
        raise spice.SimulationError(f"case {case.name} ran at a supply other than {case.vdd:g} V")


def levels_up_to(vc):
    """Number of staircase levels that reach vc, so that a run cut after them still brackets it."""
    reached = np.flatnonzero(LEVELS >= vc)
    return int(reached[0]) + 1 if reached.size else len(LEVELS)


def currents(corner, tag, pre=(), nested=False, case=None, icp=None, count=len(LEVELS)):
    """vc levels and the pump's up and down currents there, from pulses out of idle.

    The run stops after the first count levels, whose pulses it gives exactly
    as the whole staircase would.
    """
    case = case or case_of(corner, "corner")
    stop = count * PERIOD
    name = f"cp_{tag}"
    text = spice.deck(corner, "cp pulse currents", body(corner, nested, case, icp))
    columns = spice.run(text, name, corner.workdir, vectors=["i(vvc)", "v(vdd)"],
                        analysis=f"tran {STEP:.4g} {stop:.6g} 0 {STEP:.4g}",
                        tstop=stop, pre=list(pre))
    check_conditions(Path(corner.workdir, f"{name}.log").read_text(errors="replace"),
                     case, columns["v(vdd)"])
    i_up, i_dn = pulse_currents(columns["time"], columns["i(vvc)"], count)
    return LEVELS[:count], i_up, i_dn


def worst_case(figures):
    """Name and value of the largest figure; every case must have a finite one."""
    if not figures:
        raise ValueError("no pump cases to judge")
    for name, value in figures.items():
        if value is None or not np.isfinite(value):
            raise ValueError(f"pump case {name} has no figure")
    name = max(figures, key=lambda key: figures[key])
    return name, float(figures[name])


def pump_current(vc, i_up, i_dn, at=VMID):
    """I_CP at vc = at, the mean of the up and down currents there."""
    up = measure.interpolate(vc, i_up, at)
    down = measure.interpolate(vc, i_dn, at)
    if up <= 0 or down <= 0:
        raise ValueError("pump current is not positive at the reading point")
    return (up + down) / 2


def main():
    spice.run_in_background()
    corner = spice.Corner.from_env()
    own = case_of(corner, "corner")

    # nominal devices at the corner
    print(f"cp bench at corner {corner.name}: nominal devices", file=sys.stderr, flush=True)
    vc, i_up, i_dn = currents(corner, "nominal", case=own)
    nominal = measure.mismatch_pct(vc, i_up, i_dn, WINDOW)

    # the bench's own mismatch seed, at each case
    paths = mismatch.device_paths(corner.cells(), body(corner, case=own))
    if not paths:
        raise spice.SimulationError("no pump devices found for the mismatch seed")
    alters = mismatch.alter_lines(paths, SEED, corner.sigma_vt)
    results = {}
    for name in CASES:
        case = case_of(corner, name)
        print(f"cp bench at corner {corner.name}: mismatch seed {SEED}, case {name} "
              f"({case.vdd:g} V, {case.temp:g} C, vt {case.vt:.3f} V)", file=sys.stderr, flush=True)
        vc_seed, i_up_seed, i_dn_seed = currents(corner, f"seed_{name}", alters, case=case)
        results[name] = {
            "mismatch": measure.mismatch_pct(vc_seed, i_up_seed, i_dn_seed, WINDOW),
            "up": measure.interpolate(vc_seed, i_up_seed, VMID),
            "down": measure.interpolate(vc_seed, i_dn_seed, VMID),
            "icp": pump_current(vc_seed, i_up_seed, i_dn_seed),
        }
        for level, up, down in zip(vc_seed, i_up_seed, i_dn_seed):
            print(f"  vc {level:.3f} V: up {up * 1e6:.3f} uA, down {down * 1e6:.3f} uA",
                  file=sys.stderr)
        print(f"  case {name}: mismatch {results[name]['mismatch']:.3f}%", file=sys.stderr, flush=True)

    worst, seeded = worst_case({name: result["mismatch"] for name, result in results.items()})
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"mismatch_pct = {seeded:.3f}")
    print(f"mismatch_nominal_pct = {nominal:.3f}")
    print(f"icp_ua = {1e6 * results['corner']['icp']:.3f}")
    print(f"iup_ua = {1e6 * results['corner']['up']:.3f}")
    print(f"idn_ua = {1e6 * results['corner']['down']:.3f}")
    for name, result in results.items():
        print(f"mismatch_{name}_pct = {result['mismatch']:.3f}")
        print(f"iup_{name}_ua = {1e6 * result['up']:.3f}")
        print(f"idn_{name}_ua = {1e6 * result['down']:.3f}")
    print(f"worst case: {worst}", file=sys.stderr)
    print(f"cpu_s = {sum(u.ru_utime + u.ru_stime for u in usage):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as err:
        print(f"cp bench failed: {err}", file=sys.stderr)
        sys.exit(1)
