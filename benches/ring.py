#!/usr/bin/env python3
# Ring oscillator bench

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from model import bands, blocks, divider, measure, mismatch, spice, tables

SEED = "ring"
LOOP_SEED = "loop"
VC_FAST = 0.26
VC_SLOW = 0.39
KVCO_DELTA = 0.01
F_TARGET = 3.2e9
CODES = range(bands.COUNT)
RATIO_CODES = range(5)

# Time base of the frequency runs. The estimate only sizes the step and the stop time;
# every frequency is measured from the run itself.
# A band is measured from 0.5 ns after the kick, because the ring runs within
# 0.3 ns. The regulator then still moves it by about 0.15% over 3 ns, so a band
# comes out up to about 0.2% below the mean from 2 ns on that the sweep used to
# take. Switching in the largest bank pulls the ring node 0.2 V below ground,
# and its first cycle after that ran 17% short at tt, so a switched band is
# measured one cycle of its lower bound plus 0.3 ns after the switch.
SETTLE = 0.5e-9
KVCO_SETTLE = 2e-9
SWITCH_SETTLE = 0.3e-9
CYCLES = 3
SLOW_MARGIN = 0.9
KVCO_CYCLES = 12
POINTS_PER_CYCLE = 50
MIN_POINTS_PER_CYCLE = 40

# Cap the step. Without a charge tolerance, 8 and 13 ps steps aborted some bands
# with a timestep too small at the regulator's ibias node. Up to 7 ps the band
# and K_VCO runs hold with the default tolerance, which keeps the step on its
# cap, so the two K_VCO runs share one time grid. With chgtol=1e-18 each run
# picks its own points, and K_VCO moved by 0.8% at ff between steps 0.07% apart.
# A run that still stops early is repeated at 4 ps with chgtol=1e-18.
# The divider runs take 5 ps, as at tt and ss, or 3.5 ps at a fast or cold
# corner. At ff the release run stopped with a timestep too small at 4 to 7 ps,
# also with chgtol=1e-17, gear or looser tolerances. A divider run that stops
# is repeated with chgtol=1e-18.
MAX_STEP = 7e-12
SWEEP_OPTIONS = ""
RETRY_STEP = 4e-12
DIVIDER_MAX_STEP = 5e-12
FAST_DIVIDER_MAX_STEP = 3.5e-12

# Divider runs, sized from the frequencies the sweep measured
STEP_MARGIN = 1.1
RELEASE = 2e-9
DIVIDER_POINTS_PER_CYCLE = 40
CALIBRATION_START = 12e-9
CALIBRATION_CYCLES = 20

# Release cases, all in one transient. Release k uses ratio code k mod 5 and
# lands 3.55 k ring periods, modulo one ck4 period, after the first, so the
# twenty releases cover the ck4 period and twenty places in the ring period.
# Each case's count is a whole number of ck4 periods and its reset 3.5 ring
# periods, so a release waits only 0.05 of a period for its place. The prescaler
# is flushed 3 periods after the reset at the latest. The last case runs one
# more interval, through the counter's own reload.
RELEASES = 20
RELOADS = 1
RESET_CYCLES = 3.5
PHASE_STEP = 3.55
RELEASE_LEAD = 2
EDGE = 20e-12

# Tuning curves for the datasheet, one row a band and control level
TUNING_FILE = "tuning.csv"
TUNING_COLUMNS = ("band", "vc_v", "frequency_hz")

# Node of the prescaler's first retiming flop, which marks the synchronised release
RETIMED = "xpre.sample"

# Prescaler nodes set at the operating point, all to 0 V
PRESCALER_START = ("xpre.q1", "xpre.q2", "xpre.mid1", "xpre.mid2", "xpre.sample", "xpre.armed")

FIXTURE = """
.option method=trap {options} rshunt=1e9

* supplies and bias
Vdd vdd 0 {{vdd}}
{ibias}
Ven en_src 0 {{vdd}}
Ren en_src en 100
Vffe ffe_src 0 {{vdd}}
Rffe ffe_src ff_en 100

* regulator, input held at vl0 through the filter's R_HF
Xldo ffx vl0 ff_en vl ibias en vdd 0 ldo
Rhf ffx vl0 {rhf:.6g}

* control voltages and band levels
Vc vc 0 {vmid}
Vvt vt 0 {vt}
{bands}

* ring and its loads
Xbias vt 0 ibias isum icp vdd 0 bias
Vicp icp 0 0.45
Xvco vl vc isum 0 {ports} ring ck vdd 0 vco
Cload_ring ring 0 2f

* temperature probe, a diode whose Vgs falls with temperature at a fixed current
Itemp 0 tprobe 1u
Ntemp tprobe tprobe 0 0 nmos_lvt l=20n nfin=1
{divider}
{kick}
"""

HOLD_FIXTURE = """
.option method=trap chgtol=1e-18 rshunt=1e9

* supplies, bias and controls
Vdd vdd 0 {{vdd}}
{ibias}
Ven en_src 0 {{vdd}}
Ren en_src en 100
Vffe ffe_src 0 {{vdd}}
Rffe ffe_src ff_en 100
Vhold hold_src 0 {{vdd}}
Rhold hold_src hold 100

* regulator and filter with hold asserted, so vc sits on the vmid buffer
Xldo ffx vl0 ff_en vl ibias en vdd 0 ldo
Xlpf vc ffx vl0 ibias hold ff_en vmid vdd 0 lpf
"""

# Kick the first stage at t = 0, because from its balanced operating point a
# slow band can take 4 ns to build up at the slow corner. The divider runs hold
# ck low instead and start the prescaler where its reset leaves it. With ck low
# the TSPC outputs and evaluate stacks have no DC path, and with ck at the
# restorer's mid-rail level the static flops' operating point failed to
# converge at tt and ff.
KICK = ".ic v(xvco.s1)=0"
DIVIDER_START = ".ic v(ck)=0 " + " ".join(f"v({node})=0" for node in PRESCALER_START)

DIVIDER = """
* prescaler and counter
Xpre ck rstb ck4 vdd 0 prescaler
Xcnt ck4 m0 m1 m2 rstb fb vdd 0 counter
Cload_fb fb 0 1f

* ratio code through 100 ohm
{ratios}

* divider reset through 100 ohm and an inverter pair
Vrst rst_src 0 {reset}
Rrst rst_src rst_in 100
Nrst_p1 rst_mid rst_in vdd vdd pmos_lvt l=20n nfin=2
Nrst_n1 rst_mid rst_in 0 0 nmos_lvt l=20n nfin=1
Nrst_p2 rstb rst_mid vdd vdd pmos_lvt l=20n nfin=2
Nrst_n2 rstb rst_mid 0 0 nmos_lvt l=20n nfin=1
"""

# Spread and reach runs. The flags are the centring path's edges as shares of
# the supply (model bench, centring block at tt, ss and ff). The reach must
# cover the drift plus half a band step and one count of the search.
SPREAD_SEEDS = tuple(f"spread{index:02d}" for index in range(12))
SPREAD_BAND = 7
SPREAD_SETTLE = 1e-9
SPREAD_CYCLES = 4
FLAG_SHARES = (0.293, 0.721)
REACH_TEMPS = (-40.0, 105.0)

# The probe diode falls about 0.3 mV/K (ss, -40 to 105 C); a setting that took moves it by more than this a kelvin
PROBE_FALL = 0.1e-3
HALF_STEP_PCT = 2.0
COUNT_PCT = 0.78

PRESCALER_LOAD = """
* prescaler input load
Cload_ck ck 0 1.5f
"""


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {level}" for time, level in points) + ")"


def steps(levels, times):
    """Waveform that holds levels[0], then moves to each next level at its time."""
    points = [(0, levels[0])]
    for level, time in zip(levels[1:], times):
        points += [(time, points[-1][1]), (time + EDGE, level)]
    return pwl(points)


def divider_body(corner, vmid, reset, ratios, options=""):
    """Ring and dividers; reset and ratios are the sources' waveforms."""
    ratio_lines = "\n".join(f"Vratio{bit} m{bit}_src 0 {ratios[bit]}\nRratio{bit} m{bit}_src m{bit} 100"
                           for bit in range(3))
    divider = DIVIDER.format(ratios=ratio_lines, reset=reset)
    return FIXTURE.format(options=options, ports=bands.ports(), ibias=spice.ibias_source("ibias", corner).rstrip(), vmid=vmid,
                          vt=spice.vt_preset(corner.vdd),
                          rhf=blocks.filter_values(corner)["rhf"], bands=band_sources(), divider=divider,
                          kick=DIVIDER_START)


def band_sources(switched=False):
    level = "pwl(0 0 1 0)" if switched else "0"
    return "\n".join(f"Vband{bit} b{bit} 0 {level}" for bit in range(bands.BITS))


def body(corner, vmid, options="chgtol=1e-18", sources=None):
    return FIXTURE.format(options=options, ports=bands.ports(), ibias=spice.ibias_source("ibias", corner).rstrip(),
                          vmid=vmid, vt=spice.vt_preset(corner.vdd), rhf=blocks.filter_values(corner)["rhf"], bands=sources or band_sources(),
                          divider=PRESCALER_LOAD, kick=KICK)


def level_lines(corner, code, vc):
    return bands.alters(code, corner.vdd) + [f"alter Vc dc={vc}"]


def offsets(corner, body_text, seed=SEED):
    """Threshold offsets of every device in a body, keyed on its own name."""
    paths = mismatch.device_paths(corner.cells(), body_text)
    return mismatch.alter_lines(paths, seed, corner.sigma_vt)


def session(corner, name, body_text, runs, vectors, seed=SEED):
    """One ngspice over many transients; returns each run's columns.

    With seed None the runs' own alter lines must set every offset.
    """
    pre = ["save " + " ".join(vectors)]
    if seed is not None:
        pre += offsets(corner, body_text, seed)
    runs = [(levels, float(f"{step:.4g}"), float(f"{stop:.4g}")) for levels, step, stop in runs]
    text = spice.deck(corner, f"Ring bench, {name}", body_text)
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


def segment_frequency(columns, begin, end, step, what):
    """Mean frequency of the ring node from begin up to end, over whole cycles."""
    keep = columns["time"] <= end
    return frequency({name: values[keep] for name, values in columns.items()}, begin, step, what)


def finished(path, stop):
    """Columns of a run that reached its stop time, or None."""
    try:
        columns = spice.read_columns(path)
    except spice.SimulationError:
        return None
    return columns if columns["time"][-1] >= float(f"{stop:.4g}") * (1 - 1e-6) else None


def hold_level(corner, seed=SEED, name="vmid"):
    """vmid as the filter's buffer drives it onto vc with hold asserted."""
    body_text = HOLD_FIXTURE.format(ibias=spice.ibias_source("ibias", corner).rstrip())
    print(f"vmid from the filter's buffer with hold asserted, seed {seed}", file=sys.stderr, flush=True)
    columns = session(corner, name, body_text, [([], 20e-12, 200e-12)],
                      ["v(xlpf.bo)", "v(vmid)"], seed=seed)[0]
    level = float(np.mean(columns["v(xlpf.bo)"]))
    divided = float(np.mean(columns["v(vmid)"]))
    print(f"vmid {level:.4f} V from the buffer, {divided:.4f} V at its input",
          file=sys.stderr, flush=True)
    if not 0 < level < corner.vdd:
        raise spice.SimulationError(f"vmid {level:.4f} V outside the supply")
    if not VC_FAST < level < VC_SLOW:
        print(f"vmid {level:.4f} V lies outside the control window", file=sys.stderr, flush=True)
    return level


# Sweep the bands in chains, switching them in one run without a new operating
# point and kick. A chain only ever switches a bank in, because a bank switched
# out leaves its node near ground and its switch partly on until the pull-up
# recharges it, about 10 ns.
def chains(bits):
    """Band codes in chains that switch one more bank on at each step, every code once."""
    result = [[0]]
    for bit in range(bits):
        weight = 1 << bit
        grown = []
        for chain in result:
            grown.append(chain + [chain[-1] | weight])
            if len(chain) > 1:
                grown.append([code | weight for code in chain[:-1]])
        result = grown
    return result


def chain_run(corner, chain, vc, lows):
    """Alter lines, step, stop, switch times and measurement starts of one chain of bands at one vc."""
    starts, begins, time = [], [], 0.0
    for code in chain:
        starts.append(time)
        begins.append(time + (SETTLE if code == chain[0] else SWITCH_SETTLE + 1 / lows[code]))
        time = begins[-1] + CYCLES / lows[code]
    high, _ = bands.estimate(chain[0])
    step = min(1 / (POINTS_PER_CYCLE * high), MAX_STEP)
    lines = []
    for bit in range(bands.BITS):
        levels = [bands.levels(code, corner.vdd)[bit] for code in chain]
        points = [(0, levels[0])]
        for level, start in zip(levels[1:], starts[1:]):
            if level != points[-1][1]:
                points += [(start, points[-1][1]), (start + EDGE, level)]
        points.append((1, levels[-1]))
        lines.append(f"alter @vband{bit}[pwl] = [ " + " ".join(f"{t:.6g} {v}" for t, v in points) + " ]")
    lines.append(f"alter Vc dc={vc}")
    return lines, step, time, starts, begins


def band_sweep(corner, vmid, name, plan, seed=SEED):
    """Band frequencies of each (vc, chain, lower bounds) in plan, one chain a run."""
    runs = [chain_run(corner, chain, vc, lows) for vc, chain, lows in plan]
    print(f"sweeping {sum(len(chain) for _, chain, _ in plan)} band and control points in {len(plan)} runs",
          file=sys.stderr, flush=True)
    text = body(corner, vmid, SWEEP_OPTIONS, band_sources(switched=True))
    try:
        results = session(corner, name, text, [run[:3] for run in runs], ["v(ring)"], seed=seed)
    except spice.SimulationError:
        print(f"some band runs stopped before their end (see {name}.log)", file=sys.stderr, flush=True)
        results = [finished(corner.workdir / (f"{name}_{index}.dat" if index < len(runs) - 1 else f"{name}.dat"),
                            run[2]) for index, run in enumerate(runs)]

    # Repeat each run that stopped early with the divider runs' step and a charge tolerance
    again = [index for index, columns in enumerate(results) if columns is None]
    if again:
        print(f"repeating {len(again)} band runs with a {RETRY_STEP * 1e12:.0f} ps step and chgtol=1e-18",
              file=sys.stderr, flush=True)
        retry = [(run[0], min(run[1], RETRY_STEP)) + run[2:] for run in (runs[index] for index in again)]
        text = body(corner, vmid, "chgtol=1e-18", band_sources(switched=True))
        for index, columns, run in zip(again, session(corner, f"{name}_retry", text, [run[:3] for run in retry],
                                                      ["v(ring)"], seed=seed), retry):
            results[index], runs[index] = columns, run

    # Measure each band from its settling time to the next switch
    table = {}
    for (vc, chain, _), columns, (_, step, stop, starts, begins) in zip(plan, results, runs):
        ends = starts[1:] + [stop]
        for code, begin, end in zip(chain, begins, ends):
            table[code, vc] = segment_frequency(columns, begin, end, step, f"band {code} at vc {vc} V")
    return table


def sweep(corner, vmid):
    """Every band at both window edges and at vmid."""
    every = chains(bands.BITS)
    longest = max(every, key=len)
    table = band_sweep(corner, vmid, "calibration", [(VC_SLOW, longest, [bands.estimate(code)[1] for code in CODES])])

    # Bound the other slow-edge bands from a line through the measured periods
    fit = np.polyfit(longest, [1 / table[code, VC_SLOW] for code in longest], 1)
    lows = [SLOW_MARGIN / np.polyval(fit, code) for code in CODES]
    table.update(band_sweep(corner, vmid, "slow", [(VC_SLOW, chain, lows) for chain in every
                                                   if chain is not longest]))

    # Bound the other runs by the slow edge, because a band only speeds up as vc falls
    faster = [SLOW_MARGIN * table[code, VC_SLOW] for code in CODES]
    middle = faster if vmid < VC_SLOW else [bands.estimate(code)[1] for code in CODES]
    table.update(band_sweep(corner, vmid, "bands", [(vc, chain, lows) for vc, lows in
                                                    ((VC_FAST, faster), (vmid, middle)) for chain in every]))
    return table


def write_tuning(corner, vmid, table):
    """Write every band's frequency at the three control levels the sweep measured."""
    rows = [(code, vc, table[code, vc]) for code in CODES for vc in (VC_FAST, vmid, VC_SLOW)]
    path = tables.write_table(corner.workdir / TUNING_FILE, TUNING_COLUMNS, rows)
    print(f"tuning curves written to {path}", file=sys.stderr, flush=True)


def loop_seed_ends(corner):
    """Band 0 and the last band at vmid on the loop bench's seed, with that seed's own vmid.

    The search holds vc on the filter's buffer, whose offset moves vmid with
    the seed, so the bank's span at vmid is judged on both benches' seeds.
    """
    vmid = hold_level(corner, LOOP_SEED, "vmid_loop")
    ends = (CODES[0], CODES[-1])
    lows = [bands.estimate(code)[1] for code in CODES]
    plan = [(vmid, [code], lows) for code in ends]
    table = band_sweep(corner, vmid, "span_loop", plan, seed=LOOP_SEED)
    return tuple(table[code, vmid] for code in ends)


def gain(corner, vmid, band, f_band):
    """K_VCO around vmid in one band."""
    step = min(1 / (POINTS_PER_CYCLE * STEP_MARGIN * f_band), MAX_STEP)
    stop = KVCO_SETTLE + KVCO_CYCLES / f_band
    runs = [(level_lines(corner, band, vc), step, stop) for vc in (vmid - KVCO_DELTA, vmid + KVCO_DELTA)]
    print(f"K_VCO in band {band}", file=sys.stderr, flush=True)
    try:
        results = session(corner, "gain", body(corner, vmid, SWEEP_OPTIONS), runs, ["v(ring)", "v(vl)"])
    except spice.SimulationError:
        print("a K_VCO run stopped before its end (see gain.log); repeating both with chgtol=1e-18",
              file=sys.stderr, flush=True)
        results = session(corner, "gain_retry", body(corner, vmid), runs, ["v(ring)", "v(vl)"])
    f_low_vc, f_high_vc = (frequency(columns, KVCO_SETTLE, step, f"band {band} near vmid")
                           for columns in results)
    # by time over whole ring periods, as the points crowd around the edges
    columns = results[0]
    edges = measure.swing_edges(columns["time"], columns["v(ring)"], KVCO_SETTLE, 0.1)
    vl = measure.time_average(columns["time"], columns["v(vl)"], edges[0], edges[-1])
    print(f"vl from the regulator {vl:.4f} V", file=sys.stderr, flush=True)
    return bands.kvco(f_low_vc, f_high_vc, KVCO_DELTA)


def release_plan(f_fast):
    """Reset and release instants, ratio codes and case windows for the release run."""
    period = 1 / f_fast
    codes = [index % len(RATIO_CODES) for index in range(RELEASES)]
    phases = [(PHASE_STEP * index) % 4 for index in range(RELEASES)]
    intervals = [int(index >= RELEASES - RELOADS) for index in range(RELEASES)]
    gaps, previous = [], 0
    for code, extra in zip(codes, intervals):
        # the last case's count, then this case's reset
        gaps.append((previous + RESET_CYCLES) * period)
        previous = 4 * (code + 4) * (1 + extra)
    releases = divider.release_times(RELEASE, period, gaps, phases)
    resets = [release - RESET_CYCLES * period for release in releases]
    # No next reset ends the last case, so it runs 3.5 ring periods past its count, where its
    # reload edge can land after the last counted cycle at the fastest band
    stops = resets[1:] + [releases[-1] + (previous + RESET_CYCLES) * period]
    return codes, phases, intervals, list(zip([0.0] + resets[1:], releases, stops))


def divider_step(corner, f_fast):
    """Step of the divider runs in the fastest band."""
    cap = FAST_DIVIDER_MAX_STEP if corner.process == "ff" or corner.temp < 0 else DIVIDER_MAX_STEP
    return min(1 / (DIVIDER_POINTS_PER_CYCLE * STEP_MARGIN * f_fast), cap)


def divider_run(corner, name, body_text, levels, step, stop, vectors):
    """One divider transient, repeated with chgtol=1e-18 if it stops early."""
    try:
        return session(corner, name, body_text(""), [(levels, step, stop)], vectors)[0]
    except spice.SimulationError:
        again = min(step, RETRY_STEP)
        print(f"{name} run stopped before its end with a {step * 1e12:.1f} ps step "
              f"(see {name}.log); repeating it at {again * 1e12:.1f} ps with chgtol=1e-18",
              file=sys.stderr, flush=True)
        return session(corner, f"{name}_retry", body_text("chgtol=1e-18"), [(levels, again, stop)], vectors)[0]


def loaded_frequency(corner, vmid, f_fast):
    """Fastest band with the divider on ck, held in reset.

    The release instants are placed with this frequency, because the divider's
    load moves the ring by several tenths of a percent from the sweep's, which
    walks the later releases off their places in the ring period. It is taken
    after the bank nodes have mostly settled, for the same reason.
    """
    step = divider_step(corner, f_fast)
    stop = CALIBRATION_START + CALIBRATION_CYCLES / f_fast
    ratios = ["dc 0"] * 3
    columns = divider_run(corner, "loaded", lambda options: divider_body(corner, vmid, "dc 0", ratios, options),
                          level_lines(corner, 0, VC_FAST), step, stop, ["v(ring)"])
    value = frequency(columns, CALIBRATION_START, step, "band 0 with the divider")
    print(f"band 0 at vc {VC_FAST} V: {value / 1e9:.4f} GHz with the divider, "
          f"{f_fast / 1e9:.4f} GHz in the sweep", file=sys.stderr, flush=True)
    return value


def release_cases(corner, vmid, f_fast):
    """Release the divider at twenty phases in the fastest band and check every count."""
    codes, phases, intervals, windows = release_plan(f_fast)
    resets = [window[0] for window in windows[1:]]
    releases = [window[1] for window in windows]
    reset = steps([0] + ["{vdd}", 0] * len(resets) + ["{vdd}"],
                  [time for pair in zip(releases, resets) for time in pair] + [releases[-1]])
    # Change the ratio code inside each reset, away from the reset's own edges
    changes = [time + 1.5 / f_fast for time in resets]
    ratios = [steps([corner.vdd if code >> bit & 1 else 0 for code in codes], changes)
              for bit in range(3)]
    stop = windows[-1][2]
    step = divider_step(corner, f_fast)
    print(f"{RELEASES} divider releases in band 0 at vc {VC_FAST} V, {stop * 1e9:.0f} ns",
          file=sys.stderr, flush=True)
    vectors = ["v(ck)", "v(ck4)", "v(fb)", f"v({RETIMED})"]
    columns = divider_run(corner, "release", lambda options: divider_body(corner, vmid, reset, ratios, options),
                          level_lines(corner, 0, VC_FAST), step, stop, vectors)

    # Drop repeated time points, which ngspice writes at some source breakpoints
    time = columns["time"]
    keep = np.concatenate([[True], np.diff(time) > 0])
    level = 0.5 * corner.vdd
    clock, prescaled, divided, retimed = (measure.rising_edges(time[keep], columns[vector][keep], level)
                                          for vector in vectors)
    errors, firsts, places = 0, set(), []
    for code, extra, window in zip(codes, intervals, windows):
        ratio = 4 * (code + 4)
        case = divider.release_case(clock, retimed, prescaled, divided, window, ratio,
                                    RELEASE_LEAD, extra)
        errors += not case["good"]
        if case["first"] is not None:
            firsts.add(case["first"] - ratio)
        placed = clock[clock <= window[1]]
        place = (window[1] - placed[-1]) * f_fast if placed.size else float("nan")
        places.append(place % 1)
        print(f"release at {window[1] * 1e9:.3f} ns ({place:.2f} of a ring period after ck), "
              f"N = {ratio}: first fb after {case['first']} ring cycles, then {case['counts']}, "
              f"ck4 steps {sorted(set(case['prescale']))}, early fb {case['early']}"
              + ("" if case["good"] else "  MISCOUNT"), file=sys.stderr, flush=True)
    spread = np.sort(places)
    gap = max(np.max(np.diff(spread)), 1 - spread[-1] + spread[0])
    print(f"largest gap between release places {gap:.2f} of a ring period", file=sys.stderr, flush=True)
    return errors, firsts


def spread_runs(corner, vmid, body_text):
    """Alter lines, step and stop of the seed runs, then of the reach runs."""
    high, low = bands.estimate(SPREAD_BAND)
    step = min(1 / (POINTS_PER_CYCLE * high), MAX_STEP)
    stop = SPREAD_SETTLE + SPREAD_CYCLES / low
    paths = mismatch.device_paths(corner.cells(), body_text)
    vt0 = spice.vt_preset(corner.vdd)
    runs = []
    for seed in SPREAD_SEEDS:
        lines = mismatch.alter_lines(paths, seed, corner.sigma_vt) + level_lines(corner, SPREAD_BAND, vmid)
        runs.append((lines + [f"alter Vvt dc={vt0:.6g}"], step, stop))

    # Reach runs on the bench's own seed, vt at vt0 and at both flags
    base = mismatch.alter_lines(paths, SEED, corner.sigma_vt) + level_lines(corner, SPREAD_BAND, vmid)
    for temp in REACH_TEMPS:
        for vt in (vt0,) + tuple(share * corner.vdd for share in FLAG_SHARES):
            runs.append((base + [f"option temp={temp:g}", f"alter Vvt dc={vt:.6g}"], step, stop))
    return runs, step


def spread_and_reach(corner, vmid):
    """Ring spread over the named seeds, and the reach from vt0 to either flag at both temperature ends."""
    text = body(corner, vmid, SWEEP_OPTIONS)
    runs, step = spread_runs(corner, vmid, text)
    print(f"ring spread over {len(SPREAD_SEEDS)} seeds and reach at {len(REACH_TEMPS)} temperatures "
          f"in band {SPREAD_BAND}", file=sys.stderr, flush=True)
    try:
        results = session(corner, "spread", text, runs, ["v(ring)", "v(tprobe)"], seed=None)
    except spice.SimulationError:
        print("a spread run stopped before its end (see spread.log); repeating all with chgtol=1e-18",
              file=sys.stderr, flush=True)
        text = body(corner, vmid)
        results = session(corner, "spread_retry", text, [(lines, min(run_step, RETRY_STEP), stop)
                                                         for lines, run_step, stop in runs], ["v(ring)", "v(tprobe)"],
                          seed=None)
        step = min(step, RETRY_STEP)
    values = [frequency(columns, SPREAD_SETTLE, step, f"spread run {index}") for index, columns in enumerate(results)]
    seeds = values[:len(SPREAD_SEEDS)]
    for seed, value in zip(SPREAD_SEEDS, seeds):
        print(f"{seed}: {value / 1e9:.4f} GHz", file=sys.stderr, flush=True)
    figures = {"spread_pct": bands.spread_pct(seeds)}
    reach = np.reshape(values[len(SPREAD_SEEDS):], (len(REACH_TEMPS), 1 + len(FLAG_SHARES)))

    # The ring is compensated for temperature, so the probe diode shows that each setting took
    probes = [float(np.mean(columns["v(tprobe)"])) for columns in results[len(SPREAD_SEEDS):]]
    probes = np.reshape(probes, reach.shape)
    if not np.all(np.diff(probes[:, 0]) < -PROBE_FALL * np.diff(REACH_TEMPS)):
        raise spice.SimulationError(f"the temperature setting did not take effect in the reach runs: "
                                    f"probe diode at {probes[:, 0]} V")
    figures.update(bands.reach_pct(reach[0], reach[1], HALF_STEP_PCT, COUNT_PCT))
    return figures


def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage)


def main():
    spice.run_in_background()
    corner = spice.Corner.from_env()
    print(f"ring bench at {corner.name}", file=sys.stderr, flush=True)

    vmid = hold_level(corner)
    table = sweep(corner, vmid)
    fast = [table[code, VC_FAST] for code in CODES]
    mid = [table[code, vmid] for code in CODES]
    slow = [table[code, VC_SLOW] for code in CODES]
    write_tuning(corner, vmid, table)

    # Judge the bands over the control window
    fmin, fmax = bands.tuning_range(fast, slow)
    overlap = bands.overlap_pct(fast, slow)
    step = bands.max_step_pct(mid)
    band = bands.nearest_band(mid, F_TARGET)

    kvco, kvco_per_v = gain(corner, vmid, band, mid[band])
    errors, firsts = release_cases(corner, vmid, loaded_frequency(corner, vmid, fast[0]))
    spread = spread_and_reach(corner, vmid)
    loop_ends = loop_seed_ends(corner)
    span_fast, span_slow = bands.span_ends([(mid[0], mid[-1]), loop_ends])
    if len(firsts) != 1:
        print(f"first fb edge after N {sorted(firsts)} ring cycles", file=sys.stderr, flush=True)
        errors += 1

    print(f"fmin_ghz = {fmin / 1e9:.4f}")
    print(f"fmax_ghz = {fmax / 1e9:.4f}")
    print(f"overlap_pct = {overlap:.3f}")
    print(f"divider_errors = {errors}")
    print(f"divider_releases = {RELEASES}")
    print(f"vmid_v = {vmid:.4f}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"kvco_per_v = {kvco_per_v:.4f}")
    print(f"band_n32 = {band}")
    print(f"fvmid_lo_ghz = {mid[-1] / 1e9:.4f}")
    print(f"fvmid_hi_ghz = {mid[0] / 1e9:.4f}")
    print(f"fvmid_hi_loop_ghz = {loop_ends[0] / 1e9:.4f}")
    print(f"fvmid_lo_loop_ghz = {loop_ends[1] / 1e9:.4f}")
    print(f"span_fast_ghz = {span_fast / 1e9:.4f}")
    print(f"span_slow_ghz = {span_slow / 1e9:.4f}")
    print(f"max_step_pct = {step:.3f}")
    for name, value in spread.items():
        print(f"{name} = {value:.3f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
