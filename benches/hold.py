# Hold and cold-start bench

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import bands, measure, mismatch, spice  # noqa: E402

SEEDS = [f"hold{index:02d}" for index in range(20)]
STARTS = (0.0, 0.6)
F_REF = 100e6
T_ASSERT = 20e-9
WAIT = 3e-6
FIRST_COUNT = T_ASSERT + WAIT + 8 / F_REF
REF_CYCLES = 20
STOP = 5e-6
TOLERANCE = 2e-3
MAX_STEP = 2e-9
FILTER_C1 = "xpll.xlpf.nc1"

# The PFD's set nodes are dynamic and have no DC value of their own, so the
# operating point starts them precharged, as they are between edges.
PFD_SET = ("xpll.xpfd.xup.set", "xpll.xpfd.xdn.set")

WRAPPER = f"""
.subckt hold_path refclk fbclk hold en ff_en ibias vc vl vl0 ring {bands.ports()} vdd vss
Xldo ffx vl0 ff_en vl ibias en vdd vss ldo
Xlpf vc ffx vl0 ibias hold ff_en vmid vdd vss lpf
Xpfd refclk fbclk hold up upb dn dnb vdd vss pfd
Xcp dn dnb up upb icp vc vdd vss cp
Xbias vt vss ibias isum icp vdd vss bias
Xvco vl vc isum vss {bands.ports()} ring ck vdd vss vco
Vvt vt vss {{vdd*{spice.VT_SHARE:.6g}}}
Cload_ck ck vss 2f
.ends hold_path
"""

# The ring is held still with its output clamped low through 10 ohm, so a run of
# microseconds needs no picosecond steps. Its sources still draw their current
# from vl, through the third stage's PMOS into the clamp.
FIXTURE = """
Vdd vdd 0 {{vdd}}
{ibias}
* reference at 100 MHz, 20 ps edges behind 100 ohm; the divider stays in reset
Vref refsrc 0 pwl({reference})
Rref refsrc refclk 100
Vfb fbsrc 0 0
Rfb fbsrc fbclk 100

* hold and en rise together, ff_en high, slowest band
Vhold holdsrc 0 {step}
Rhold holdsrc hold 100
Ven ensrc 0 {step}
Ren ensrc en 100
Vffen ffensrc 0 {{vdd}}
Rffen ffensrc ff_en 100
{bands}

Xpll refclk fbclk hold en ff_en ibias vc vl vl0 ring {ports} vdd 0 hold_path
Rclamp ring 0 10

* At ff the operating point converges only with a 1 Gohm shunt on every node,
* which draws under a nanoampere.
.option method=gear chgtol=1e-18 rshunt=1e9
"""

VECTORS = ["v(vc)", "v(vl)", "v(vl0)", "v(xpll.xlpf.bo)", "v(xpll.vmid)"]


def reference():
    """Knots of the reference's first cycles after hold is asserted, then low.

    The cycles show the phase detector held in reset. Each costs about 70 time points,
    and later ones would only repeat them, so the reference then stops.
    """
    knots = [(0.0, "0")]
    for cycle in range(REF_CYCLES):
        rise = T_ASSERT + 2e-9 + cycle / F_REF
        knots += [(rise, "0"), (rise + 20e-12, "{vdd}"),
                  (rise + 0.5 / F_REF, "{vdd}"), (rise + 0.5 / F_REF + 20e-12, "0")]
    return " ".join(f"{t:.6g} {v}" for t, v in knots)


def body(corner, start):
    """Deck body; start is the initial vc, or None for the steady state with hold high."""
    slowest = "\n".join(bands.sources(bands.COUNT - 1, corner.vdd, "Vb"))
    if start is None:
        step = "{vdd}"
        initial = " ".join(f"v({node})={{vdd}}" for node in PFD_SET)
    else:
        step = f"pwl(0 0 {T_ASSERT:.4g} 0 {T_ASSERT + 20e-12:.4g} {{vdd}})"
        initial = (f"v(vc)={start} v({FILTER_C1})={start} v(vl0)=0 "
                   + " ".join(f"v({node})={{vdd}}" for node in PFD_SET))
    return WRAPPER + FIXTURE.format(ibias=spice.ibias_source("ibias", corner), step=step, bands=slowest,
                                    ports=bands.ports(), reference=reference()) + f".ic {initial}\n"


def run(corner, seed, start, alters):
    if start is None:
        name, stop, step = f"hold_{seed}_final", 1e-9, 0.1e-9
    else:
        name, stop, step = f"hold_{seed}_from{int(round(start * 1000))}", STOP, MAX_STEP
    text = spice.deck(corner, f"hold bench, seed {seed}", body(corner, start))
    columns = spice.run(text, name, corner.workdir, vectors=VECTORS,
                        analysis=f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
                        tstop=stop, pre=alters)
    return columns["time"], {name[2:-1]: columns[name] for name in VECTORS}


def settle(t, v, final):
    """Time after hold is asserted from which v stays within TOLERANCE of final."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2 or not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise ValueError("waveform is empty, uneven or not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    outside = np.flatnonzero(np.abs(v - final) > TOLERANCE)

    # Refuse a run whose last samples are still outside, which has not settled
    if outside.size and outside[-1] >= t.size - 3:
        raise spice.SimulationError(f"run ends {(v[-1] - final) * 1e3:.2f} mV from the steady state")
    if outside.size == 0 or t[outside[-1] + 1] <= T_ASSERT:
        return 0.0

    # Interpolate the last crossing of the tolerance band
    last = outside[-1]
    error = np.abs(v[last:last + 2] - final)
    fraction = (error[0] - TOLERANCE) / (error[0] - error[1])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - T_ASSERT)


def main():
    corner = spice.Corner.from_env()
    offsets, vc_errors, vl_errors, settles, vmids, finals = [], [], [], [], [], []

    for seed in SEEDS:
        paths = mismatch.device_paths(corner.cells(), body(corner, None))
        alters = mismatch.alter_lines(paths, seed, corner.sigma_vt)

        # steady state with hold and en high
        _, final = run(corner, seed, None, alters)
        final = {name: float(values[0]) for name, values in final.items()}
        offsets.append(final["xpll.xlpf.bo"] - final["xpll.vmid"])
        vmids.append(final["xpll.vmid"])
        finals.append(final)

        # cold starts
        for start in STARTS:
            t, wave = run(corner, seed, start, alters)
            at = {name: float(np.interp(FIRST_COUNT, t, values)) for name, values in wave.items()}
            vc_errors.append(at["vc"] - at["xpll.vmid"])
            vl_errors.append(at["vl"] - final["vl"])
            settles.append(max(settle(t, wave["vc"], final["vc"]),
                               settle(t, wave["vl"], final["vl"])))
            print(f"seed {seed} from {start:.1f} V: buffer offset {offsets[-1] * 1e3:+.2f} mV, "
                  f"vc - vmid {vc_errors[-1] * 1e3:+.2f} mV, vl error {vl_errors[-1] * 1e3:+.2f} mV "
                  f"at the first count, settled in {settles[-1] * 1e6:.3f} us",
                  file=sys.stderr, flush=True)

    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    vl_final = np.array([final["vl"] for final in finals])
    print(f"vmid_v = {np.mean(vmids):.4f}")
    print(f"vl_final_v = {np.mean(vl_final):.4f}")
    print(f"buffer_offset_mv = {1e3 * measure.worst_deviation(offsets, 0.0):.2f}")
    print(f"buffer_offset_rms_mv = {1e3 * float(np.sqrt(np.mean(np.square(offsets)))):.2f}")
    print(f"vc_error_mv = {1e3 * measure.worst_deviation(vc_errors, 0.0):.2f}")
    print(f"vl_error_mv = {1e3 * measure.worst_deviation(vl_errors, 0.0):.2f}")
    print(f"settle_us = {1e6 * measure.worst(settles):.3f}")
    print(f"cpu_s = {sum(u.ru_utime + u.ru_stime for u in usage):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as err:
        print(f"hold bench failed: {err}", file=sys.stderr)
        sys.exit(1)
