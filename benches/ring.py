#!/usr/bin/env python3
# Ring oscillator bench

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from model import bands, measure, mismatch, spice

SEED = "ring"
VC_FAST = 0.26
VMID = 0.325
VC_SLOW = 0.39
KVCO_DELTA = 0.01
F_TARGET = 3.2e9
CODES = range(64)
RATIO_CODES = range(5)

# Time base of the frequency runs. The estimate only sizes the step and the stop time;
# every frequency is measured from the run itself.
SETTLE = 2e-9
CYCLES = 5
KVCO_CYCLES = 12
POINTS_PER_CYCLE = 50
MIN_POINTS_PER_CYCLE = 40
F_CODE0_HIGH = 5.0e9
F_CODE0_LOW = 2.8e9
BAND_SLOPE = 0.0357

# Cap the step. At 8 and 13 ps some bands aborted with a timestep too small at
# the regulator's ibias node (tt and ff corners), while 4 ps ran through.
MAX_STEP = 4e-12

# Divider runs, sized from the frequencies the sweep measured
STEP_MARGIN = 1.1
RELEASE = 2e-9
FB_INTERVALS = 2
DIVIDER_POINTS_PER_CYCLE = 40

FIXTURE = """
.option method=trap rshunt=1e9

* supplies and bias
Vdd vdd 0 {{vdd}}
{ibias}
Ven en_src 0 {{vdd}}
Ren en_src en 100
Vffe ffe_src 0 {{vdd}}
Rffe ffe_src ff_en 100

* regulator, input held at vl0 through the filter's R_HF
Xldo ffx vl0 ff_en vl ibias en vdd 0 ldo
Rhf ffx vl0 {{13.9k*rspread}}

* control voltage and band levels
Vc vc 0 {vmid}
{bands}

* ring and its loads
Xvco vl vc ibias b0 b1 b2 b3 b4 b5 ring ck vdd 0 vco
Cload_ring ring 0 2f
{divider}
{kick}
"""

# Kick the first stage at t = 0, because from its balanced operating point a
# slow band can take 4 ns to build up at the slow corner. The divider runs start
# with ck held low instead: at the restorer's mid-rail operating point both
# latches of each prescaler stage conduct, the toggle loop has only a metastable
# DC solution, and the operating point failed to converge at tt and ff.
KICK = ".ic v(xvco.s1)=0"
DIVIDER_START = ".ic v(ck)=0"

DIVIDER = """
* prescaler and counter
Xpre ck ck4 vdd 0 prescaler
{ratios}
Xcnt ck4 m0 m1 m2 rstb fb vdd 0 counter
Cload_fb fb 0 1f

* divider reset released through 100 ohm and an inverter pair
Vrst rst_src 0 pwl(0 0 {release:.4g} 0 {edge:.4g} {{vdd}})
Rrst rst_src rst_in 100
Nrst_p1 rst_mid rst_in vdd vdd pmos_lvt l=20n nfin=2
Nrst_n1 rst_mid rst_in 0 0 nmos_lvt l=20n nfin=1
Nrst_p2 rstb rst_mid vdd vdd pmos_lvt l=20n nfin=2
Nrst_n2 rstb rst_mid 0 0 nmos_lvt l=20n nfin=1
"""

PRESCALER_LOAD = """
* prescaler input load
Cload_ck ck 0 1.5f
"""


def body(corner, with_divider):
    bands = "\n".join(f"Vband{bit} b{bit} 0 0" for bit in range(6))
    if with_divider:
        ratios = "\n".join(f"Vratio{bit} m{bit} 0 0" for bit in range(3))
        divider = DIVIDER.format(ratios=ratios, release=RELEASE, edge=RELEASE + 20e-12)
    else:
        divider = PRESCALER_LOAD
    return FIXTURE.format(ibias=spice.ibias_source("ibias", corner).rstrip(), vmid=VMID,
                          bands=bands, divider=divider, kick=DIVIDER_START if with_divider else KICK)


def estimate(code):
    """Bounds on a band's frequency, used only to size step and stop time."""
    scale = 1 + BAND_SLOPE * code
    return F_CODE0_HIGH / scale, F_CODE0_LOW / scale


def level_lines(corner, code, vc, ratio=None):
    lines = [f"alter Vband{bit} dc={corner.vdd if code >> bit & 1 else 0}" for bit in range(6)]
    lines.append(f"alter Vc dc={vc}")
    if ratio is not None:
        lines += [f"alter Vratio{bit} dc={corner.vdd if ratio >> bit & 1 else 0}" for bit in range(3)]
    return lines


def offsets(corner):
    """Threshold offsets drawn once over the whole chain, so both sessions share them."""
    paths = mismatch.device_paths(corner.cells(), body(corner, True))
    return mismatch.alter_lines(paths, SEED, corner.sigma_vt)


def session(corner, name, body_text, runs, vectors, fresh=False):
    """ngspice over many transients; returns each run's columns.

    Without fresh the runs share one session. With fresh each run has its own
    ngspice, so its operating point does not start from the last run's
    solution, which failed to converge at ff in the divider runs.
    """
    present = set(mismatch.device_paths(corner.cells(), body_text))
    pre = ["save " + " ".join(vectors)]
    pre += [line for line in offsets(corner) if line.split("@")[1].split("[")[0] in present]
    runs = [(levels, float(f"{step:.4g}"), float(f"{stop:.4g}")) for levels, step, stop in runs]
    text = spice.deck(corner, f"Ring bench, {name}", body_text)
    if fresh:
        results = [spice.run(text, f"{name}_{index}", corner.workdir, vectors=vectors,
                             analysis=f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                             tstop=stop, pre=pre + levels)
                   for index, (levels, step, stop) in enumerate(runs)]
        return results
    lines = []
    for index, (levels, step, stop) in enumerate(runs):
        lines += levels
        lines.append(f"tran {step:.4g} {stop:.4g} 0 {step:.4g}")
        if index < len(runs) - 1:
            lines.append(f"wrdata {name}_{index}.dat " + " ".join(vectors))
            lines.append("destroy all")
    last = spice.run(text, name, corner.workdir, vectors=vectors, analysis="\n".join(lines),
                     tstop=runs[-1][2], pre=pre)
    results = []
    for index, (_, _, stop) in enumerate(runs):
        if index < len(runs) - 1:
            columns = spice.read_columns(corner.workdir / f"{name}_{index}.dat")
        else:
            columns = last
        time = next(iter(columns.values()))
        if time[-1] < stop * (1 - 1e-6):
            raise spice.SimulationError(f"{name} run {index} stopped at {time[-1]:.4g} s")
        results.append(columns)
    return results


def frequency(columns, start, step, what):
    """Mean frequency of the ring node after start, over whole cycles."""
    try:
        edges = measure.swing_edges(columns["time"], columns["v(ring)"], start, 0.1)
        value = measure.average_frequency(edges)
    except ValueError as error:
        raise spice.SimulationError(f"{what}: ring {error}") from None
    if value * step > 1 / MIN_POINTS_PER_CYCLE:
        raise spice.SimulationError(f"{what}: {1 / (value * step):.0f} points a cycle, too coarse")
    return value


def sweep(corner):
    """Every band at both window edges and at vmid."""
    points = [(code, vc) for vc in (VC_FAST, VMID, VC_SLOW) for code in CODES]
    runs = []
    for code, vc in points:
        high, low = estimate(code)
        step = min(1 / (POINTS_PER_CYCLE * high), MAX_STEP)
        runs.append((level_lines(corner, code, vc), step, SETTLE + CYCLES / low))
    print(f"sweeping {len(points)} band and control points", file=sys.stderr, flush=True)
    results = session(corner, "bands", body(corner, False), runs, ["v(ring)"])
    table = {}
    for (code, vc), columns, (_, step, _) in zip(points, results, runs):
        table[code, vc] = frequency(columns, SETTLE, step, f"band {code} at vc {vc} V")
    return table


def divider_and_gain(corner, band, f_band, f_fast):
    """K_VCO around vmid in one band, then every ratio in the fastest band."""
    step = min(1 / (POINTS_PER_CYCLE * STEP_MARGIN * f_band), MAX_STEP)
    runs = [(level_lines(corner, band, vc, 0), step, SETTLE + KVCO_CYCLES / f_band)
            for vc in (VMID - KVCO_DELTA, VMID + KVCO_DELTA)]
    fast_step = min(1 / (DIVIDER_POINTS_PER_CYCLE * STEP_MARGIN * f_fast), MAX_STEP)
    for ratio in RATIO_CODES:
        cycles = 4 * (ratio + 4) * (FB_INTERVALS + 1.5)
        runs.append((level_lines(corner, 0, VC_FAST, ratio), fast_step, RELEASE + cycles / f_fast))
    print(f"K_VCO in band {band}, then {len(RATIO_CODES)} ratios in band 0", file=sys.stderr, flush=True)
    results = session(corner, "divider", body(corner, True), runs, ["v(ring)", "v(ck)", "v(fb)", "v(vl)"],
                      fresh=True)

    gain_runs = results[:2]
    f_low_vc, f_high_vc = (frequency(columns, SETTLE, step, f"band {band} near vmid")
                           for columns in gain_runs)
    gain = bands.kvco(f_low_vc, f_high_vc, KVCO_DELTA)
    vl = np.mean(gain_runs[0]["v(vl)"][gain_runs[0]["time"] >= SETTLE])
    print(f"vl from the regulator {vl:.4f} V", file=sys.stderr, flush=True)

    # Count ck edges in each fb period after the divider's release
    counts, divides = [], []
    for ratio, columns in zip(RATIO_CODES, results[2:]):
        divide = 4 * (ratio + 4)
        time = columns["time"]
        ck_edges = measure.rising_edges(time, columns["v(ck)"], 0.5 * corner.vdd)
        fb_edges = measure.rising_edges(time, columns["v(fb)"], 0.5 * corner.vdd)
        counts.append(measure.divider_counts(ck_edges, fb_edges, RELEASE))
        divides.append(divide)
        print(f"ratio code {ratio}: ck edges between fb edges {counts[-1]}, want {divide}",
              file=sys.stderr, flush=True)
    return gain, measure.divider_errors(counts, divides, FB_INTERVALS)


def main():
    corner = spice.Corner.from_env()
    print(f"ring bench at {corner.name}", file=sys.stderr, flush=True)

    table = sweep(corner)
    fast = [table[code, VC_FAST] for code in CODES]
    mid = [table[code, VMID] for code in CODES]
    slow = [table[code, VC_SLOW] for code in CODES]

    # Judge the bands over the control window
    fmin, fmax = bands.tuning_range(fast, slow)
    overlap = bands.overlap_pct(fast, slow)
    step = bands.max_step_pct(mid)
    band = bands.nearest_band(mid, F_TARGET)

    (kvco, kvco_per_v), errors = divider_and_gain(corner, band, mid[band], fast[0])
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU time {cpu.ru_utime + cpu.ru_stime:.1f} s", file=sys.stderr, flush=True)

    print(f"fmin_ghz = {fmin / 1e9:.4f}")
    print(f"fmax_ghz = {fmax / 1e9:.4f}")
    print(f"overlap_pct = {overlap:.3f}")
    print(f"divider_errors = {errors}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"kvco_per_v = {kvco_per_v:.4f}")
    print(f"band_n32 = {band}")
    print(f"fvmid_lo_ghz = {mid[-1] / 1e9:.4f}")
    print(f"fvmid_hi_ghz = {mid[0] / 1e9:.4f}")
    print(f"max_step_pct = {step:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
