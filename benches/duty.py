#!/usr/bin/env python3
# Output duty bench

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from model import bands, blocks, measure, mismatch, spice
from model.bench import cpu_seconds

F_TARGET = 3.2e9
SEEDS = tuple(mismatch.DUTY_SEEDS)

# Band runs: a kick, then a few cycles with the bank nodes still settling. They
# only pick the band, whose steps are 2 to 2.5%.
BAND_SETTLE = 0.4e-9
BAND_CYCLES = 3
LINE_BAND = 24

# Duty runs. With the step at 5.6 ps trap moved the duty by up to 0.2 points
# from window to window, at 4 ps by 0.04 and at 2.8 ps by 0.015 against a 1 ps
# run (tt, nominal devices), so the runs take 4 ps. From the start state the
# 1 ps run came within 0.01 points of its settled duty 3 ns after the kick.
POINTS_PER_CYCLE = 50
STEP_MARGIN = 1.1
BAND_MAX_STEP = 6e-12
MAX_STEP = 4e-12
PILOT_SETTLE = 4e-9
SETTLE = 3e-9
LATE = 4e-9
CYCLES = 6
SLOW_SHARE = 0.8
MIN_SWING_SHARE = 0.8
START_TOLERANCE = 0.1
KICK = ".ic v(xvco.s1)=0"
VECTORS = ["v(clkout)", "v(ring)", "v(xobuf.rin)", "i(vobuf_meter)"]

# Nodes set at the start of the short runs
RIN = "xobuf.rin"
R1 = "xobuf.r1"
STAGE_NODES = ("xvco.s1", "xvco.s2", "ring")
STAGES = [f"v({node})" for node in STAGE_NODES[:2]]
BANKS = [f"v(xvco.bank{stage}_{bit})" for stage in (1, 2, 3) for bit in range(bands.BITS)]

FIXTURE = """
.option method=trap rshunt=1e9

* supplies and bias
Vdd vdd 0 {{vdd}}
{ibias}
Ven en 0 {{vdd}}
Vffe ff_en 0 {{vdd}}
Voe oe 0 {{vdd}}

* regulator, input held at vl0 through the filter's R_HF
Xldo ffx vl0 ff_en vl ibias en vdd 0 ldo
Rhf ffx vl0 {rhf:.6g}

* control voltages and band levels
Vc vc 0 {vmid:.6g}
Vvt vt 0 {vt:.6g}
{bands}

* ring, its bias and the prescaler's input load
Xbias vt 0 ibias isum icp vdd 0 bias
Vicp icp 0 0.45
Xvco vl vc isum 0 {ports} ring ck vdd 0 vco
Cload_ck ck 0 1.5f

* output buffer into the clock-tree root
Xobuf ring oe clkout vddo 0 obuf
Vobuf_meter vddo vdd 0
Ctree_near clkout 0 0.3p
Rtree clkout tree 25
Ctree_far tree 0 0.7p

{start}
"""

HOLD_FIXTURE = """
.option method=trap chgtol=1e-18 rshunt=1e9
Vdd vdd 0 {{vdd}}
{ibias}
Ven en 0 {{vdd}}
Vffe ff_en 0 {{vdd}}
Vhold hold 0 {{vdd}}
Xldo ffx vl0 ff_en vl ibias en vdd 0 ldo
Xlpf vc ffx vl0 ibias hold ff_en vmid vdd 0 lpf
"""


def body(corner, vmid, start):
    return FIXTURE.format(ibias=spice.ibias_source("ibias", corner).rstrip(),
                          rhf=blocks.filter_values(corner)["rhf"], vmid=vmid,
                          vt=spice.vt_preset(corner.vdd), bands="\n".join(bands.sources(0, corner.vdd)),
                          ports=bands.ports(), start=start)


def nominal_lines(paths):
    return [f"alter @{path}[delvtrand]=0" for path in sorted(paths)]


def session(corner, name, text, runs, vectors):
    """Transients in one ngspice, each after its own alter lines; the columns of each."""
    runs = [(alters, float(f"{step:.4g}"), float(f"{stop:.4g}")) for alters, step, stop in runs]
    lines, files = [], []
    for index, (alters, step, stop) in enumerate(runs):
        files.append(corner.workdir / f"{name}_{index}.dat")
        files[-1].unlink(missing_ok=True)
        lines += alters
        lines.append(f"tran {step:.4g} {stop:.4g} 0 {step:.4g}")
        lines.append(f"wrdata {files[-1].name} " + " ".join(vectors))
        if index < len(runs) - 1:
            lines.append("destroy all")
    spice.run(spice.deck(corner, f"Duty bench, {name}", text), name, corner.workdir, vectors=vectors,
              analysis="\n".join(lines), tstop=runs[-1][2], pre=["save " + " ".join(vectors)])
    results = []
    for index, (path, (_, _, stop)) in enumerate(zip(files, runs)):
        columns = spice.read_columns(path)
        if columns["time"][-1] < stop * (1 - 1e-6):
            raise spice.SimulationError(f"{name} run {index} stopped at {columns['time'][-1]:.4g} s")

        # Drop a point written twice, as ngspice can at a breakpoint
        keep = np.concatenate(([True], np.diff(columns["time"]) > 0))
        results.append({key: values[keep] for key, values in columns.items()})
    return results


def hold_level(corner):
    """vmid as the filter's buffer drives it onto vc with hold asserted, nominal devices."""
    text = HOLD_FIXTURE.format(ibias=spice.ibias_source("ibias", corner).rstrip())
    columns = session(corner, "vmid", text, [([], 20e-12, 200e-12)], ["v(xlpf.bo)"])[0]
    level = float(np.mean(columns["v(xlpf.bo)"]))
    if not 0.2 * corner.vdd < level < 0.8 * corner.vdd:
        raise spice.SimulationError(f"vmid {level:.4f} V is not near the middle of the supply")
    print(f"vmid {level:.4f} V", file=sys.stderr, flush=True)
    return level


def ring_frequency(columns, start, what):
    try:
        edges = measure.swing_edges(columns["time"], columns["v(ring)"], start, 0.1)
        return measure.average_frequency(edges)
    except ValueError as error:
        raise spice.SimulationError(f"{what}: ring {error}") from None


def band_runs(corner, vmid, paths, codes):
    """Ring frequency of each band at vmid from short runs, nominal devices."""
    text = body(corner, vmid, KICK)
    name = "bands_" + "_".join(str(code) for code in codes)
    runs = []
    for code in codes:
        high, low = bands.estimate(code)
        runs.append((nominal_lines(paths) + bands.alters(code, corner.vdd),
                     min(1 / (POINTS_PER_CYCLE * high), BAND_MAX_STEP),
                     BAND_SETTLE + BAND_CYCLES / low))
    results = session(corner, name, text, runs, ["v(ring)"])
    return [ring_frequency(columns, BAND_SETTLE, f"band {code}") for code, columns in zip(codes, results)]


def find_band(corner, vmid, paths):
    """Band nearest 3.2 GHz at vmid, from a line through two bands' periods, then the pick and its neighbour.

    The bank adds the same capacitance for each step of the code, so the
    period grows linearly with it.
    """
    first, second = band_runs(corner, vmid, paths, (0, LINE_BAND))
    if not first > second > 0:
        raise spice.SimulationError(f"band 0 at {first:.4g} Hz is not faster than band {LINE_BAND} at {second:.4g} Hz")
    slope = (1 / second - 1 / first) / LINE_BAND
    line = [1 / (1 / first + slope * code) for code in range(bands.COUNT)]
    code = blocks.nearest_band(line, F_TARGET)
    neighbour = min(max(code + (1 if line[code] > F_TARGET else -1), 0), bands.COUNT - 1)
    measured = {0: first, LINE_BAND: second}
    missing = tuple(sorted({code, neighbour} - set(measured)))
    if missing:
        measured.update(zip(missing, band_runs(corner, vmid, paths, missing)))
    candidates = {key: measured[key] for key in (code, neighbour)}
    band = min(candidates, key=lambda key: abs(candidates[key] - F_TARGET))
    for key, value in candidates.items():
        print(f"band {key}: {value / 1e9:.4f} GHz at vmid", file=sys.stderr, flush=True)
    return band, candidates[band]


def duty_of(columns, corner, start, what, end):
    keep = columns["time"] <= end
    try:
        return measure.duty_pct(columns["time"][keep], columns["v(clkout)"][keep], start,
                                MIN_SWING_SHARE * corner.vdd, min_cycles=CYCLES)
    except ValueError as error:
        raise spice.SimulationError(f"{what}: clkout {error}") from None


def start_state(columns, start):
    """Node voltages that start a run from the kick with its slow nodes as if settled.

    Each mean is taken by time over the ring's whole cycles from start. rin
    starts so that the coupling capacitor holds its mean voltage. A bank node
    keeps its operating point as its mean, because its capacitor blocks DC,
    and starts displaced with its stage node by the ratio of their swings.
    """
    time = columns["time"]
    edges = measure.swing_edges(time, columns["v(ring)"], start, 0.1)

    def mean(node):
        return measure.time_average(time, columns[f"v({node})"], edges[0], edges[-1])

    def swing(node):
        keep = (time >= edges[0]) & (time <= edges[-1])
        return np.ptp(columns[f"v({node})"][keep])

    state = {RIN: float(columns["v(ring)"][0] - mean("ring") + mean(RIN))}
    for stage, node in enumerate(STAGE_NODES, start=1):
        stage_swing = swing(node)
        if stage_swing < 0.1:
            raise ValueError(f"stage {node} swings {stage_swing:.3f} V, not oscillating")
        displaced = columns[f"v({node})"][0] - mean(node)
        for bit in range(bands.BITS):
            bank = f"xvco.bank{stage}_{bit}"
            state[bank] = float(columns[f"v({bank})"][0] + swing(bank) / stage_swing * displaced)
    return state


def frequency_of(columns, start, what):
    try:
        return measure.average_frequency(measure.swing_edges(columns["time"], columns["v(clkout)"], start, 0.1))
    except ValueError as error:
        raise spice.SimulationError(f"{what}: clkout {error}") from None


def clkout_levels(columns, start):
    keep = columns["time"] >= start
    return float(columns["v(clkout)"][keep].min()), float(columns["v(clkout)"][keep].max())


def main():
    spice.run_in_background()
    corner = spice.Corner.from_env()
    print(f"duty bench at {corner.name}", file=sys.stderr, flush=True)
    vmid = hold_level(corner)
    kicked = body(corner, vmid, KICK)
    paths = mismatch.device_paths(corner.cells(), kicked)
    band, f_band = find_band(corner, vmid, paths)
    period = 1 / f_band
    step = min(1 / (POINTS_PER_CYCLE * STEP_MARGIN * f_band), MAX_STEP)
    print(f"{len(paths)} devices drawn, band {band}", file=sys.stderr, flush=True)

    # Run the pilot from the kick alone. Every window is long enough for the
    # whole cycles of a seed whose ring runs a fifth slow.
    record = (CYCLES + 1) * period / SLOW_SHARE
    stop = PILOT_SETTLE + record
    print(f"pilot run, {stop * 1e9:.1f} ns", file=sys.stderr, flush=True)
    levels = bands.alters(band, corner.vdd)
    pilot = session(corner, "pilot", kicked, [(nominal_lines(paths) + levels, step, stop)],
                    VECTORS + STAGES + BANKS)[0]
    try:
        start = start_state(pilot, PILOT_SETTLE)
    except ValueError as error:
        raise spice.SimulationError(f"pilot run: {error}") from None
    start[R1] = corner.vdd
    started = body(corner, vmid, KICK + "\n" + "\n".join(f".ic v({node})={value:.6g}" for node, value in start.items()))

    # Run the nominal devices, long enough for a second window, and every seed
    stop = SETTLE + record
    late = stop + LATE
    cases = [("nominal", nominal_lines(paths), late)]
    cases += [(seed, mismatch.alter_lines(paths, seed, corner.sigma_vt), stop) for seed in SEEDS]
    groups = [cases[index::spice.WORKERS] for index in range(spice.WORKERS)]
    print(f"{len(cases)} runs of {stop * 1e9:.1f} ns from rin at {start[RIN]:.4f} V, {len(groups)} side by side",
          file=sys.stderr, flush=True)

    def task(index, group):
        runs = [(alters + levels, step, end) for _, alters, end in group]
        return lambda results: session(corner.within(f"short{index}"), f"short{index}", started, runs, VECTORS)

    done = spice.run_tasks({f"short{index}": (task(index, group), ()) for index, group in enumerate(groups)})
    figures, runs = {}, {}
    for index, group in enumerate(groups):
        for (name, _, _), columns in zip(group, done[f"short{index}"]):
            runs[name] = columns
            figures[name] = duty_of(columns, corner, SETTLE, name, stop)
            print(f"{name}: duty {figures[name]:.3f}%", file=sys.stderr, flush=True)

    # Check the nominal run's first window against its last
    nominal = runs["nominal"]
    duty_nominal = figures.pop("nominal")
    start_error = duty_nominal - duty_of(nominal, corner, late - record, "nominal run's last window", late)
    if abs(start_error) > START_TOLERANCE:
        raise spice.SimulationError(f"nominal run's first window is {start_error:+.3f} points off its last, "
                                    f"over {START_TOLERANCE}")
    f_clkout = frequency_of(nominal, SETTLE, "nominal run")
    low, high = clkout_levels(nominal, SETTLE)
    power = measure.power_mw(nominal["time"], nominal["i(vobuf_meter)"], corner.vdd, SETTLE, stop)
    seeds = np.array([figures[seed] for seed in SEEDS])

    print(f"duty_pct = {measure.worst_deviation(seeds, 50.0):.3f}")
    print(f"duty_nominal_pct = {duty_nominal:.3f}")
    print(f"duty_spread_pct = {np.std(seeds, ddof=1):.3f}")
    print(f"duty_low_pct = {seeds.min():.3f}")
    print(f"duty_high_pct = {seeds.max():.3f}")
    print(f"duty_start_error_pct = {start_error:.3f}")
    print(f"band = {band}")
    print(f"f_ghz = {f_clkout / 1e9:.4f}")
    print(f"clkout_high_v = {high:.4f}")
    print(f"clkout_low_v = {low:.4f}")
    print(f"obuf_power_mw = {power:.3f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"duty bench failed: {error}", file=sys.stderr)
        sys.exit(1)
