# Block figures for the loop model

import importlib.util
import json
import re
import sys
from pathlib import Path

import numpy as np

from model import bands, bias, center, loop, measure, mismatch, spice, tone

ROOT = Path(__file__).resolve().parents[1]

SEED = "loop"
VC_FAST = 0.26
VC_SLOW = 0.39
F_TARGET = 3.2e9
TEMPERATURES = (-40.0, 25.0, 105.0)

# Ring runs: a kick at the start, a short settle, then whole cycles. With the
# bank nodes still settling, 3 cycles after 1 ns read a band within 0.15% of a
# 20-cycle run after 3 ns (tt, bands 0, 31 and 63 of the former six-bit bank),
# well inside the search margin. The seven-bit bank's nodes have the same RC,
# and the check has not been repeated on it.
SETTLE = 1e-9
CYCLES = 3
GAIN_CYCLES = 12
POINTS_PER_CYCLE = 50
MAX_STEP = 4e-12
KVCO_DELTA = 0.01
KVT_DELTA = 0.02
TEMPERATURE_CYCLES = 6
FFX_CURRENT = 1e-6
FFX_STEP = 2e-6
STEP_CYCLES = 10
STEP_SETTLE = 1.5e-9
STEP_SPAN = 40e-9
STEP_WINDOW = 4e-9
NEAR_DC = 0.15

# Band table runs. The ring runs within 0.3 ns of its kick, and reading from
# 0.4 ns instead of 1 ns moved a band by at most 0.06% (tt and ss, bands 0 and
# 63 of the former six-bit bank), where the search margin is a few percent.
# Each run is sized from its own band's estimate at 50 points a cycle, with a
# 6 ps cap in place of the 4 ps of the gain runs, which cost at most 0.08% more
# in that bank's slowest bands. Steps from 7.3 ps at ff and 11 ps at tt stopped
# some runs with "timestep too small". None of these figures has been measured
# again on the seven-bit bank.
BAND_SETTLE = 0.4e-9
BAND_CYCLES = 3.0
BAND_SPREAD = 0.05
BAND_MAX_STEP = 6e-12
EDGE_SPAN = {VC_FAST: (1.0, 1.25), VC_SLOW: (0.75, 1.0)}
MID_CODES = tuple(range(0, bands.COUNT, 2)) + (bands.COUNT - 1,)
EDGE_CODES = tuple(range(0, bands.COUNT, 16)) + (bands.COUNT - 1,)
BAND_PORTS = bands.ports()

# Tones into ffx for the regulator's closed-loop response, about 0.7 mV each
# there, through a small capacitor so that ffx keeps its DC and impedance. With
# the tones fitted together, f_LDO from 6 ns on came within 0.2% of its figure
# from 16 ns on at every corner (ff bench).
REGULATOR_TONES = tuple(f * 1e6 for f in (100, 200, 300, 400, 500, 600, 800, 1000,
                                          1200, 1500, 2000))
REGULATOR_VOLTS = 3e-3
REGULATOR_CAP = 0.1e-12
REGULATOR_SETTLE = 6e-9
REGULATOR_RECORD = 20e-9
REGULATOR_STEP = 5e-12

# Filter elements, read from the filter block with their corner spread
FILTER = {"r1": "R1", "c1": "C1", "c2": "C2", "chf": "Chf", "rhf": "Rhf"}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# Only the blocks under test are instantiated, under the loop's own instance
# names inside Xpll, so every device draws the loop's own offset.
WRAPPERS = {
    "pump": """
.subckt model_pump vc ffx vl0 up upb dn dnb hold ff_en ibias en vdd vss
Xbias vt vss ibias isum icp vdd vss bias
Vvt vt vss {vdd*0.325/0.70}
Visum isum vss 0.15
Xldo ffx vl0 ff_en vl ibias en vdd vss ldo
Xlpf vc ffx vl0 ibias hold ff_en vmid vdd vss lpf
Xcp up upb dn dnb icp vc vdd vss cp
.ends model_pump
""",
    "ring": f"""
.subckt model_ring vc vt ffx vl0 vl ff_en ibias en {BAND_PORTS} ring ck vdd vss
Xldo ffx vl0 ff_en vl ibias en vdd vss ldo
Xbias vt vss ibias isum icp vdd vss bias
Vicp icp vss 0.45
Xvco vl vc isum vss {BAND_PORTS} ring ck vdd vss vco
.ends model_ring
""",
    "bias": """
.subckt model_bias vt ibias en ff_en vdd vss
Xldo ffx vl0 ff_en vl ibias en vdd vss ldo
Rhf ffx vl0 10k
Xbias vt vss ibias isum icp vdd vss bias
Visum isum vss 0.15
Vicp icp vss 0.45
.ends model_bias
""",
    "path": f"""
.subckt model_path vc vt ffx vl0 vl hold ff_en ibias en {BAND_PORTS} ring ck vdd vss
Xldo ffx vl0 ff_en vl ibias en vdd vss ldo
Xlpf vc ffx vl0 ibias hold ff_en vmid vdd vss lpf
Xbias vt vss ibias isum icp vdd vss bias
Vicp icp vss 0.45
Xvco vl vc isum vss {BAND_PORTS} ring ck vdd vss vco
.ends model_path
""",
}

SUPPLIES = """
Vdd vdd 0 {{vdd}}
{ibias}
Ven en 0 {{vdd}}
Vffe ff_en 0 {{vdd}}
"""


def spice_number(text):
    """Value of a SPICE number such as 7.5k or 0.4p."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def filter_values(corner):
    """R1, C1, C2, C_HF and R_HF of the filter block at the corner, in ohms and farads."""
    text = corner.cells()
    block = re.search(r"^\.subckt\s+lpf\b(.*?)^\.ends", text, re.S | re.M | re.I)
    if not block:
        raise spice.SimulationError("no lpf subcircuit in the netlist")
    spread = {"rspread": corner.rspread, "cspread": corner.cspread}
    values = {}
    for key, name in FILTER.items():
        line = re.search(rf"^{name}\s+\S+\s+\S+\s+\{{([^}}*]+)\*(rspread|cspread)\}}", block.group(1),
                         re.M | re.I)
        if not line:
            raise spice.SimulationError(f"filter element {name} not found or not scaled by a spread")
        values[key] = spice_number(line.group(1)) * spread[line.group(2).lower()]
    return values


def bias_filters(corner):
    """Time constants of the bias block's gate filter and the fixed source's gate filter, in seconds."""
    text = corner.cells()
    spread = {"rspread": corner.rspread, "cspread": corner.cspread}
    taus = []
    for cell, resistor, capacitor in (("bias", "Rfilter", "Cfilter"), ("vco", "Rgate", "Cgate")):
        block = re.search(rf"^\.subckt\s+{cell}\b(.*?)^\.ends", text, re.S | re.M | re.I)
        if not block:
            raise spice.SimulationError(f"no {cell} subcircuit in the netlist")
        values = []
        for name in (resistor, capacitor):
            line = re.search(rf"^{name}\s+\S+\s+\S+\s+\{{([^}}*]+)\*(rspread|cspread)\}}", block.group(1),
                             re.M | re.I)
            if not line:
                raise spice.SimulationError(f"{cell} element {name} not found or not scaled by a spread")
            values.append(spice_number(line.group(1)) * spread[line.group(2).lower()])
        taus.append(values[0] * values[1])
    return taus


def _body(corner, wrapper, lines):
    text = SUPPLIES.format(ibias=spice.ibias_source("ibias", corner).rstrip())
    return WRAPPERS[wrapper] + text + "\n".join(lines) + "\n"


def _offsets(corner, body):
    paths = mismatch.device_paths(corner.cells(), body)
    if not paths:
        raise spice.SimulationError("no devices found for the mismatch draw")
    return mismatch.alter_lines(paths, SEED, corner.sigma_vt)


# Pump and hold reference

def _pump_body(corner, hold, force_vc):
    lines = ["Vup up 0 0", "Vupb upb 0 {vdd}", "Vdn dn 0 0", "Vdnb dnb 0 {vdd}",
             f"Vhold hold 0 {corner.vdd if hold else 0}",
             "Xpll vc ffx vl0 up upb dn dnb hold ff_en ibias en vdd 0 model_pump"]
    if force_vc:
        lines.append(f"Vvc vc 0 {force_vc:.6g}")
    else:
        lines.append("Itest 0 vc 0")
    lines.append(".option rshunt=1e9")
    return _body(corner, "pump", lines)


def vmid(corner):
    """Hold buffer output on vc with hold high, and the buffer's output resistance."""
    body = _pump_body(corner, True, None)
    pre = _offsets(corner, body)
    # Keep each operating point in a shell variable, because every op opens a new plot
    analysis = "\n".join([
        "op", "let point = v(vc)", "set vmid0 = \"$&point\"",
        "alter Itest dc=1e-6", "op", "let point = v(vc)", "set vmid1 = \"$&point\"",
        "alter Itest dc=-1e-6", "op", "let point = v(vc)", "set vmid2 = \"$&point\"",
        "let data = vector(3)", "let data[0] = $vmid0", "let data[1] = $vmid1",
        "let data[2] = $vmid2", "setscale data"])
    columns = spice.run(spice.deck(corner, "Model bench, hold reference", body),
                        "model_vmid", corner.workdir, vectors=["data"], analysis=analysis,
                        pre=pre)
    values = list(columns.values())[-1]
    if values.size != 3:
        raise spice.SimulationError("hold reference run returned no operating points")
    mid, above, below = (float(value) for value in values)
    resistance = (above - below) / 2e-6
    if not (VC_FAST < mid < VC_SLOW) or not resistance > 0:
        raise spice.SimulationError(f"hold reference {mid:.4f} V, {resistance:.0f} ohm")
    return mid, resistance


def hold_tau(values, resistance):
    """Slowest time constant of vc toward vmid through the hold gate and R1 into C1."""
    r1, c1, c2, chf, rhf = (values[key] for key in ("r1", "c1", "c2", "chf", "rhf"))
    conductance = np.array([[1 / resistance + 1 / r1, -1 / r1, 0],
                            [-1 / r1, 1 / r1, 0],
                            [0, 0, 1 / rhf]])
    capacitance = np.array([[c2 + chf, 0, -chf], [0, c1, 0], [-chf, 0, chf]])
    rates = np.linalg.eigvals(np.linalg.solve(capacitance, conductance)).real
    return float(1 / rates.min())


def pump_current(corner, at):
    """Up and down pump currents from the window's low edge to at, and both at the voltage at.

    The sink copies the source between pulses onto a held gate, so its current
    exists only in a transient. The cp bench's pulse deck measures it, here with
    the loop's instance path and seed, and stops at the first level above at.
    """
    spec = importlib.util.spec_from_file_location("bench_cp", ROOT / "benches" / "cp.py")
    bench_cp = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench_cp)
    body = bench_cp.body(corner, nested=True)
    alters = mismatch.alter_lines(mismatch.device_paths(corner.cells(), body), SEED, corner.sigma_vt)
    try:
        vc, up, down = bench_cp.currents(corner, "model", alters, nested=True,
                                         count=bench_cp.levels_up_to(at))
    except ValueError as error:
        raise spice.SimulationError(f"pump: {error}") from None
    return {"vc": vc, "up": up, "dn": down,
            "icp_up_a": measure.interpolate(vc, up, at),
            "icp_dn_a": measure.interpolate(vc, down, at)}


# Ring runs

def _ring_body(corner, code, vc, ffx_step=None):
    if ffx_step:
        amps, at = ffx_step
        source = f"Iffx 0 ffx pwl(0 0 {at:.4g} 0 {at + 20e-12:.4g} {amps:.4g})"
    else:
        source = "Iffx 0 ffx 0"
    lines = bands.sources(code, corner.vdd) + [
        f"Vvc vc 0 {vc:.6g}",
        f"Rhf ffx vl0 {filter_values(corner)['rhf']:.6g}",
        source,
        f"Vvt vt 0 {spice.vt_preset(corner.vdd):.6g}",
        f"Xpll vc vt ffx vl0 vl ff_en ibias en {BAND_PORTS} ring ck vdd 0 model_ring",
        "Cload_ring ring 0 2f", "Cload_ck ck 0 1.5f",
        ".ic v(xpll.xvco.s1)=0",
        ".option method=trap rshunt=1e9"]
    return _body(corner, "ring", lines)


def band_estimates(first, last, count=bands.COUNT):
    """Frequency of every band from the two ends of the table.

    The bank adds the same capacitance for each step of the code, so the period
    grows linearly with it.
    """
    if not (first > last > 0):
        raise ValueError(f"band 0 at {first:.4g} Hz is not faster than the last at {last:.4g} Hz")
    return [1 / (1 / first + (1 / last - 1 / first) * code / (count - 1)) for code in range(count)]


def fill_bands(codes, frequencies, count=bands.COUNT):
    """Every band's frequency from bands run at most two codes apart, both ends among them.

    The bank adds the same capacitance a code, so over two codes the period is
    close to linear in the code. A band not run takes the period interpolated
    linearly between its two neighbours. The bands run keep their own figure.
    At tt the even bands' period rose by 2.35 to 2.65% of band 0's a code, and
    its curvature puts an odd band within 0.03% of the line (development run
    of the model bench at tt on the seven-bit bank, loop's seed). The odd
    bands themselves were not run.
    """
    codes = np.asarray(codes)
    frequencies = np.asarray(frequencies, dtype=float)
    if codes.ndim != 1 or codes.shape != frequencies.shape:
        raise ValueError(f"{codes.size} band codes against {frequencies.size} frequencies")
    if codes.size < 2 or codes[0] != 0 or codes[-1] != count - 1:
        raise ValueError(f"the bands run must include both ends, 0 and {count - 1}")
    steps = np.diff(codes)
    if np.any(codes != np.round(codes)) or np.any(steps <= 0) or np.any(steps > 2):
        raise ValueError("band codes must be whole, increasing and at most two apart")
    if not (np.all(np.isfinite(frequencies)) and np.all(frequencies > 0)):
        raise ValueError("band frequencies must be finite and positive")
    if np.any(np.diff(frequencies) >= 0):
        raise ValueError("a band is not slower than the one below it, neighbours swapped")
    table = 1 / np.interp(np.arange(count), codes, 1 / frequencies)
    table[codes.astype(int)] = frequencies
    return [float(value) for value in table]


class RingSession:
    """Many short ring transients in one ngspice, each with its own settings."""

    def __init__(self, corner, name, ffx_step=None):
        self.corner = corner
        self.name = name
        self.body = _ring_body(corner, 0, 0.325, ffx_step)
        self.runs = []
        self.columns = []

    def add(self, code, vc, *, cycles=CYCLES, ffx_amps=0.0, temp=None, f_guess=None,
            span=None, settle=SETTLE, max_step=MAX_STEP, vt=None):
        high, low = bands.estimate(code)
        if f_guess:
            high, low = 1.3 * f_guess, 0.75 * f_guess
        if span:
            low, high = span
        step = 1 / (POINTS_PER_CYCLE * high)
        if max_step:
            step = min(step, max_step)
        stop = settle + cycles / low
        if vt is None:
            vt = spice.vt_preset(self.corner.vdd)
        lines = bands.alters(code, self.corner.vdd) + [f"alter Vvc dc={vc:.6g}", f"alter Vvt dc={vt:.6g}",
                                                       f"alter Iffx dc={ffx_amps:.6g}"]
        if temp is not None:
            lines.append(f"option temp={temp:g}")
        self.runs.append((lines, float(f"{step:.3g}"), float(f"{stop:.4g}"), settle))
        return len(self.runs) - 1

    def _session(self, name, runs):
        """Run transients in one ngspice; the columns of each, or None where it stopped short."""
        vectors = ["v(ring)", "v(vl)"]
        files = [self.corner.workdir / f"{name}_{index}.dat" for index in range(len(runs))]
        lines = []
        for index, (levels, step, stop, _) in enumerate(runs):
            files[index].unlink(missing_ok=True)
            lines += levels
            lines.append(f"tran {step:.3g} {stop:.4g} 0 {step:.3g}")
            lines.append(f"wrdata {files[index].name} " + " ".join(vectors))
            if index < len(runs) - 1:
                lines.append("destroy all")
        pre = ["save " + " ".join(vectors)] + _offsets(self.corner, self.body)
        text = spice.deck(self.corner, f"Model bench, {self.name}", self.body)
        print(f"  {len(runs)} ring runs in one session", file=sys.stderr, flush=True)
        error = None
        try:
            spice.run(text, name, self.corner.workdir, vectors=vectors,
                      analysis="\n".join(lines), tstop=runs[-1][2], pre=pre)
        except spice.SimulationError as failure:
            if "timestep too small" not in str(failure).lower():
                raise
            error = failure

        # ngspice goes on after a run that stopped, so judge every run by its own data
        done = []
        for path, (_, _, stop, _) in zip(files, runs):
            try:
                data = spice.read_columns(path)
            except spice.SimulationError:
                data = None
            if data is None or data["time"][-1] < stop * (1 - 1e-6):
                done.append(None)
                continue

            # Drop a point written twice, as ngspice can at the stop time
            keep = np.concatenate(([True], np.diff(data["time"]) > 0))
            done.append({key: values[keep] for key, values in data.items()})
        return done, error

    def run(self):
        """Every transient's ring frequency and mean vl after its settle.

        A run that stops on its time step is repeated once at half the step in
        a new ngspice, where the same run passes. Every other run keeps its data
        and its own step.
        """
        runs = list(self.runs)
        columns = [None] * len(runs)
        repeated = set()
        name = self.name
        while True:
            pending = [index for index, data in enumerate(columns) if data is None]
            done, error = self._session(name, [runs[index] for index in pending])
            for index, data in zip(pending, done):
                columns[index] = data
            missing = [index for index in pending if columns[index] is None]
            if not missing:
                break
            if error is None:
                raise spice.SimulationError(f"{self.name}: runs {missing} ended before their stop")
            if repeated.intersection(missing):
                raise error
            for index in missing:
                levels, step, stop, settle = runs[index]
                runs[index] = (levels, step / 2, stop, settle)
                print(f"  {self.name} run {index} stopped on its time step, repeated at "
                      f"{step / 2:.3g} s", file=sys.stderr, flush=True)
            repeated.update(missing)
            name = f"{self.name}_repeat{len(repeated)}"

        results = []
        for index, ((_, step, stop, settle), data) in enumerate(zip(runs, columns)):
            time = data["time"]
            if time[-1] < stop * (1 - 1e-6):
                raise spice.SimulationError(f"{self.name} run {index} stopped at {time[-1]:.4g} s")
            try:
                edges = measure.swing_edges(time, data["v(ring)"], settle, 0.1)
                frequency = measure.average_frequency(edges)
            except ValueError as error:
                raise spice.SimulationError(f"{self.name} run {index}: ring {error}") from None
            if frequency * step > 1 / 40:
                raise spice.SimulationError(f"{self.name} run {index}: too few points a cycle")
            # vl by time over whole ring periods, as the simulator crowds its
            # points around the ring's edges
            vl = measure.time_average(time, data["v(vl)"], edges[0], edges[-1])
            results.append((frequency, vl))
            self.columns.append(data)
        return results


def band_ends(corner, mid):
    """Estimates of every band at vmid from both ends of the table, which size the vmid runs."""
    session = RingSession(corner, "model_bands_ends")
    for code in (0, bands.COUNT - 1):
        session.add(code, mid, cycles=BAND_CYCLES, settle=BAND_SETTLE)
    return band_estimates(*(frequency for frequency, _ in session.run()))


def band_mid_part(corner, mid, estimate, codes, name):
    """Bands at vmid, each run sized from its estimate; both ends are read again with the others."""
    session = RingSession(corner, name)
    for code in codes:
        session.add(code, mid, cycles=BAND_CYCLES, settle=BAND_SETTLE, max_step=BAND_MAX_STEP,
                    span=((1 - BAND_SPREAD) * estimate[code], (1 + BAND_SPREAD) * estimate[code]))
    return [frequency for frequency, _ in session.run()]


def band_edge_part(corner, band_mid, vc, name):
    """Every sixteenth band and the last at one window edge, each sized from its vmid figure.

    Every other band takes its vmid figure times the edge-to-vmid ratio
    interpolated between its neighbours (edge_table). At tt that ratio changed
    by 0.25% at the fast edge and 0.20% at the slow edge across the 128 bands,
    and interpolated from every sixteenth band it gave the eighth bands within
    0.043% (development run of the model bench at tt on the seven-bit bank,
    loop's seed). No other band was run at the edges, and neither figure was
    taken at ss or ff.
    """
    low, high = EDGE_SPAN[vc]
    session = RingSession(corner, name)
    for code in EDGE_CODES:
        session.add(code, vc, cycles=BAND_CYCLES, settle=BAND_SETTLE, max_step=BAND_MAX_STEP,
                    span=(low * band_mid[code], high * band_mid[code]))
    return [frequency for frequency, _ in session.run()]


def edge_table(band_mid, codes, edges):
    """Every band's frequency at a window edge from the bands run there.

    The edge-to-vmid ratio is interpolated linearly in the code between the
    bands run; those bands keep their own figure.
    """
    band_mid = np.asarray(band_mid, dtype=float)
    codes = np.asarray(codes)
    edges = np.asarray(edges, dtype=float)
    if codes.shape != edges.shape or codes.size < 2 or np.any(np.diff(codes) <= 0):
        raise ValueError("edge bands must be increasing and match their figures")
    if codes[0] != 0 or codes[-1] != band_mid.size - 1:
        raise ValueError("edge bands must include both ends of the table")
    if not (np.all(np.isfinite(edges)) and np.all(edges > 0) and np.all(np.isfinite(band_mid))):
        raise ValueError("edge or vmid figures are garbled")
    ratio = np.interp(np.arange(band_mid.size), codes, edges / band_mid[codes])
    table = band_mid * ratio
    table[codes] = edges
    return [float(value) for value in table]


def nearest_band(frequencies, target=F_TARGET):
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.size == 0 or not np.all(np.isfinite(frequencies)):
        raise ValueError("band table is empty or garbled")
    return int(np.argmin(np.abs(frequencies - target)))


def window_frequency(columns, start, stop):
    """Mean ring frequency between two times, and vl averaged by time over its whole periods."""
    time = columns["time"]
    keep = (time >= start) & (time <= stop)
    try:
        edges = measure.swing_edges(time[keep], columns["v(ring)"][keep], start, 0.1)
        frequency = measure.average_frequency(edges)
    except ValueError as error:
        raise spice.SimulationError(f"ring between {start:.3g} and {stop:.3g} s: {error}") from None
    return frequency, measure.time_average(time, columns["v(vl)"], edges[0], edges[-1])


def gain_runs(corner, code, mid, f_band):
    """The band at vmid, vc either side of it, and vl lifted by a bench current into ffx."""
    session = RingSession(corner, "model_gain")
    session.add(code, mid, cycles=GAIN_CYCLES, f_guess=f_band)
    session.add(code, mid - KVCO_DELTA, cycles=GAIN_CYCLES, f_guess=f_band)
    session.add(code, mid + KVCO_DELTA, cycles=GAIN_CYCLES, f_guess=f_band)
    session.add(code, mid, cycles=GAIN_CYCLES, ffx_amps=FFX_CURRENT, f_guess=f_band)
    return session.run()


def step_run(corner, code, mid, f_band, amps, name):
    """Ring and vl through a step of amps into ffx after STEP_CYCLES, over STEP_SPAN."""
    session = RingSession(corner, name, ffx_step=(amps, SETTLE + STEP_CYCLES / f_band))
    session.add(code, mid, cycles=STEP_CYCLES + STEP_SPAN * f_band, f_guess=f_band,
                span=(f_band, 1.3 * f_band))
    session.run()
    return session.columns[0]


def ring_gain(corner, code, mid, f_band):
    """K_VCO from vc and K_VL from vl in one band, and vl at vmid."""
    still = step_run(corner, code, mid, f_band, 0.0, "model_gain_still")
    stepped = step_run(corner, code, mid, f_band, FFX_STEP, "model_gain_step")
    return gain_figures(gain_runs(corner, code, mid, f_band), stepped, still, f_band)


def gain_figures(results, stepped, still, f_band):
    """K_VCO, K_VL after a step and at DC, the bias pole and vl at vmid, from the gain runs.

    K_VL is taken from a fast step of bench current into ffx, which the
    regulator follows within a nanosecond. A slow change of vl also moves the
    fixed source's gate bias, which its bypass capacitor holds to vl only above
    about a megahertz; the feed-forward path works above f_HF, so the step's
    figure is the one the loop sees. The DC figure is returned beside it.
    K_VCO is corrected for the small move of vl that the vc steps cause.
    """
    (f0, vl0), (f_below, vl_below), (f_above, vl_above), (f_lift, vl_lift) = results
    if not vl_lift - vl0 > 1e-3:
        raise spice.SimulationError(f"vl moved {1e3 * (vl_lift - vl0):.3f} mV for the ffx current")
    kvl_dc = (f_lift - f0) / (vl_lift - vl0)

    # Follow the gain as the bias catches up after the step. The ring's own bias
    # still settles for tens of nanoseconds after its start, so each window is
    # taken against the same window of the run without the step.
    step_at = SETTLE + STEP_CYCLES / f_band
    starts = np.arange(STEP_SETTLE, STEP_SPAN - STEP_WINDOW + 1e-12, STEP_WINDOW)
    gains = []
    for start in starts:
        (f_after, vl_after), (f_still, vl_still) = (
            window_frequency(columns, step_at + start, step_at + start + STEP_WINDOW)
            for columns in (stepped, still))
        if not vl_after - vl_still > 1e-3:
            raise spice.SimulationError(f"vl moved {1e3 * (vl_after - vl_still):.3f} mV for the ffx step")
        gains.append((f_after - f_still) / (vl_after - vl_still))
    kvl, tau = bias_pole(starts + STEP_WINDOW / 2, gains, kvl_dc)
    kvco = -((f_above - f_below) - kvl * (vl_above - vl_below)) / (2 * KVCO_DELTA)
    if not (kvco > 0 and kvl > 0):
        raise spice.SimulationError(f"ring gains have the wrong sign: K_VCO {kvco:.4g}, K_VL {kvl:.4g}")
    return {"kvco_hz_per_v": kvco, "kvl_hz_per_v": kvl, "kvl_dc_hz_per_v": kvl_dc,
            "vl_bias_tau_s": tau, "vl_v": vl0, "f_band_hz": f0}


def bias_pole(times, gains, k_dc, flat=0.05, settled=0.02):
    """Gain just after a step and the time constant with which it settles to k_dc.

    The gains are fitted as k_dc - (k_dc - k_fast) exp(-t / tau), from below
    or from above. Gains all within flat of k_dc mean there is no slow part:
    k_dc and zero come back. The log fit takes the gains before the first
    that lies within settled of k_dc, at least three, because the log of so
    small a distance weighs the runs' noise heavily. Gains that reach k_dc
    within two windows come back as k_dc and zero. Gains that pass k_dc by
    more than 1% come back as k_dc and zero if they all lie within NEAR_DC
    of it, and fail otherwise.
    """
    times = np.asarray(times, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if times.size < 3 or times.shape != gains.shape or not np.all(np.isfinite(gains)):
        raise ValueError("too few or garbled gains to fit the bias pole")
    if not (np.isfinite(k_dc) and k_dc > 0):
        raise ValueError("DC gain must be positive")
    distance = k_dc - gains
    if np.all(np.abs(distance) < flat * k_dc):
        return float(k_dc), 0.0
    side = 1.0 if distance[0] > 0 else -1.0
    distance = side * distance
    if np.any(distance < -0.01 * k_dc):
        # A gain that passes its DC value has no single pole. Within NEAR_DC
        # of it everywhere, the loop's crossover, microseconds slow, sees the
        # DC gain.
        if np.all(np.abs(distance) < NEAR_DC * k_dc):
            return float(k_dc), 0.0
        raise ValueError("the gain after the step crosses its DC value")
    near = np.flatnonzero(distance < settled * k_dc)
    rising = near[0] if near.size else times.size
    if rising < 3:
        # Settled within two windows, a few nanoseconds, far faster than the
        # loop's crossover: the loop sees the DC gain
        return float(k_dc), 0.0
    times, distance = times[:rising], distance[:rising]
    slope, intercept = np.polyfit(times, np.log(distance), 1)
    if not slope < 0:
        raise ValueError("the gain after the step does not approach its DC value")
    return float(k_dc - side * np.exp(intercept)), float(-1 / slope)


def temperature_runs(corner, code, mid, f_band, vt0, temp, name):
    """The band at vmid and vt0, vc and vt either side, at one temperature."""
    session = RingSession(corner, name)
    for vc, vt in ((mid, vt0), (mid - KVCO_DELTA, vt0), (mid + KVCO_DELTA, vt0),
                   (mid, vt0 - KVT_DELTA), (mid, vt0 + KVT_DELTA)):
        session.add(code, vc, cycles=TEMPERATURE_CYCLES, f_guess=f_band, temp=temp, vt=vt)
    return [frequency for frequency, _ in session.run()]


def run_temperatures(corner):
    """Temperatures whose runs are needed: the table's, and the corner's own where it is not one of them.

    A corner at one of the table's temperatures takes that temperature's runs,
    which are the same deck and gave the same data to the last digit.
    """
    return TEMPERATURES + (() if corner.temp in TEMPERATURES else (corner.temp,))


def ring_temperature(corner, runs, f_band, vt0):
    """The band's frequency, K_VCO and K_vt at vmid and vt0 at each temperature.

    runs maps each temperature of run_temperatures to its five frequencies.
    K_VCO and K_vt come from steps of vc and vt either side of vmid and vt0.
    The corner's own temperature must give back the band table's figure.
    """
    temps = TEMPERATURES + (corner.temp,)
    table = gains_by_temperature(temps, [frequency for temp in temps for frequency in runs[temp]])
    corner_figures = table.pop("corner")
    if abs(corner_figures["f_hz"] / f_band - 1) > 0.01 + abs(vt0 - spice.vt_preset(corner.vdd)) * corner_figures[
            "kvt_hz_per_v"] / f_band:
        raise spice.SimulationError(f"ring at the corner's temperature {corner_figures['f_hz']:.4g} Hz "
                                    f"against {f_band:.4g} Hz in the band table")
    if len({round(table[f"{temp:g}"]["f_hz"] / 1e6) for temp in TEMPERATURES}) < 3:
        raise spice.SimulationError("the temperature setting did not take effect")
    return table, corner_figures


def gains_by_temperature(temps, frequencies):
    """Frequency, K_VCO and K_vt at each temperature from five runs a temperature.

    The runs of a temperature are the base, vc down and up by KVCO_DELTA, and vt
    down and up by KVT_DELTA. The last temperature is the corner's own, and is
    returned under "corner". The ring must slow as vc rises and speed up as vt rises.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.shape != (5 * len(temps),) or not np.all(np.isfinite(frequencies)):
        raise ValueError("five finite ring frequencies are needed at each temperature")
    table = {}
    for index, temp in enumerate(temps):
        base, vc_down, vc_up, vt_down, vt_up = frequencies[5 * index:5 * index + 5]
        kvco = (vc_down - vc_up) / (2 * KVCO_DELTA)
        kvt = (vt_up - vt_down) / (2 * KVT_DELTA)
        if not (kvco > 0 and kvt > 0):
            raise ValueError(f"ring gains at {temp:g} C have the wrong sign: K_VCO {kvco:.4g}, "
                             f"K_vt {kvt:.4g}")
        key = "corner" if index == len(temps) - 1 else f"{temp:g}"
        table[key] = {"f_hz": float(base), "kvco_hz_per_v": float(kvco), "kvt_hz_per_v": float(kvt)}
    return table


# Pump bias copy

def bias_copy(corner, vt_points):
    """The bias block's pump current at each temperature and vt, from DC sweeps of vt.

    The pump mirrors this current, so I_CP follows it over temperature and
    centring. The regulator is there for the master ibias diode. Returns
    temperatures, vt points and a table of amps, one row a temperature.
    """
    vt_points = sorted(float(vt) for vt in vt_points)
    if len(vt_points) < 2 or vt_points[0] <= 0 or vt_points[-1] >= corner.vdd:
        raise ValueError("vt points must be at least two inside the supply")
    lines = [f"Vvt vt 0 {vt_points[0]:.6g}", "Xpll vt ibias en ff_en vdd 0 model_bias"]
    body = _body(corner, "bias", lines)
    step = 0.005
    lo, hi = vt_points[0] - step, vt_points[-1] + step
    analysis = []
    for index, temp in enumerate(TEMPERATURES):
        analysis += [f"option temp={temp:g}", f"dc Vvt {lo:.4g} {hi:.4g} {step:.4g}"]
        if index < len(TEMPERATURES) - 1:
            analysis += [f"wrdata model_bias_{index}.dat i(v.xpll.vicp)", "destroy all"]
    last = spice.run(spice.deck(corner, "Model bench, pump bias copy", body), "model_bias", corner.workdir,
                     vectors=["i(v.xpll.vicp)"], analysis="\n".join(analysis), pre=_offsets(corner, body))
    table = []
    for index in range(len(TEMPERATURES)):
        columns = last if index == len(TEMPERATURES) - 1 else spice.read_columns(
            corner.workdir / f"model_bias_{index}.dat")
        # The source supplies the current that the copy sinks, so it reads negative
        values = list(columns.values())
        sweep = np.asarray(values[0], dtype=float)
        amps = -np.asarray(values[1], dtype=float)
        if sweep.size < 3 or sweep[0] > vt_points[0] or sweep[-1] < vt_points[-1]:
            raise spice.SimulationError("bias copy sweep does not cover the vt points")
        row = [float(np.interp(vt, sweep, amps)) for vt in vt_points]
        if not all(value > 0 for value in row):
            raise spice.SimulationError(f"bias copy carries no current at {TEMPERATURES[index]:g} C: {row}")
        table.append(row)
    for temp, row in zip(TEMPERATURES, table):
        print(f"  pump bias copy at {temp:g} C: " + ", ".join(f"{1e6 * value:.2f} uA at vt {vt:.3f} V"
                                                          for vt, value in zip(vt_points, row)),
              file=sys.stderr, flush=True)
    return {"temps_c": list(TEMPERATURES), "vt_v": vt_points, "icp_a": table}


def bias_noise(corner, vt0, vl, vc, code):
    """Relative noise density of the ring's bias current at the fixed source's gate, nominal devices, vt at vt0.

    The gate's noise voltage is referred to the bias current through the gate's
    low-frequency gain, so the vco's own fixed source is left to the ring's noise.
    The kit has no noise parameters, so the devices carry BSIM-CMG's defaults.
    """
    body = bias.noise_body(corner, vt0, vl, vc, code)
    current = bias.ring_current(corner, body)
    gain = bias.gate_gain(corner, body, current)
    frequency, density = bias.noise_density(corner, body)
    relative = density / gain
    print(f"  bias ring current {current * 1e6:.2f} uA, gate {gain * 1e3:.2f} mV per unit of current, "
          f"relative noise {np.interp(np.log(1e6), np.log(frequency), relative):.3g} /rtHz at 1 MHz",
          file=sys.stderr, flush=True)
    return {"current_a": current, "gate_v_per_unit": gain, "frequency_hz": [float(f) for f in frequency],
            "relative_per_rthz": [float(value) for value in relative]}


# Small-signal paths

def paths(corner, mid, code):
    """High-pass corner of C_HF into R_HF, and the regulator's response to ffx."""
    lines = bands.sources(code, corner.vdd) + [
        f"Vvc vc 0 dc {mid:.6g} ac 1",
        "Vhold hold 0 0",
        f"Vvt vt 0 {spice.vt_preset(corner.vdd):.6g}",
        f"Xpll vc vt ffx vl0 vl hold ff_en ibias en {BAND_PORTS} ring ck vdd 0 model_path",
        "Cload_ring ring 0 2f", "Cload_ck ck 0 1.5f",
        ".option rshunt=1e9"]
    body = _body(corner, "path", lines)
    columns = spice.run(spice.deck(corner, "Model bench, feed-forward path", body),
                        "model_paths", corner.workdir,
                        vectors=["vr(ffx)", "vi(ffx)", "vr(vl)", "vi(vl)"],
                        analysis="ac dec 50 1e5 1e10", pre=_offsets(corner, body))
    frequency = columns["frequency"]
    ffx = columns["vr(ffx)"] + 1j * columns["vi(ffx)"]
    vl = columns["vr(vl)"] + 1j * columns["vi(vl)"]
    fhf = measure.high_pass_corner(frequency, ffx)
    fldo = low_pass_corner(frequency, vl / ffx)
    return {"fhf_hz": fhf, "fldo_hz": fldo}


def regulator_response(corner, mid, code):
    """f_LDO and peaking from tones into ffx with the ring oscillating as the regulator's load.

    The tones, record and coupling are the ff bench's, so the two figures differ
    only by their seeds and fixtures.
    """
    sources = tone.tone_sources("reg", "reg", REGULATOR_TONES, [REGULATOR_VOLTS] * len(REGULATOR_TONES))
    lines = bands.sources(code, corner.vdd) + [
        f"Vvc vc 0 {mid:.6g}",
        "Vhold hold 0 0",
        f"Vvt vt 0 {spice.vt_preset(corner.vdd):.6g}",
        f"Xpll vc vt ffx vl0 vl hold ff_en ibias en {BAND_PORTS} ring ck vdd 0 model_path",
        "Cload_ring ring 0 2f", "Cload_ck ck 0 1.5f",
        sources, f"Creg reg ffx {REGULATOR_CAP:.6g}",
        ".ic v(xpll.xvco.s1)=0"]
    body = _body(corner, "path", lines)
    stop = REGULATOR_SETTLE + REGULATOR_RECORD
    columns = spice.run(spice.deck(corner, "Model bench, regulator with the ring oscillating", body),
                        "model_regulator", corner.workdir, vectors=["v(vl)", "v(ffx)"],
                        analysis=f"tran {REGULATOR_STEP:.4g} {stop:.6g} 0 {REGULATOR_STEP:.4g}",
                        tstop=stop, pre=_offsets(corner, body))
    t = columns["time"]
    if t[-1] < stop * (1 - 1e-6):
        raise spice.SimulationError(f"regulator run stopped at {t[-1]:.4g} s")
    vl, ffx = (np.array(tone.tone_phasors(t, columns[name], REGULATOR_TONES, REGULATOR_RECORD))
               for name in ("v(vl)", "v(ffx)"))
    fldo, peaking = tone.closed_loop_bandwidth(REGULATOR_TONES, vl / ffx)
    print(f"  f_LDO {fldo / 1e6:.1f} MHz with the ring oscillating, peaking {peaking:.2f} dB",
          file=sys.stderr, flush=True)
    return {"fldo_hz": fldo, "peaking_db": peaking}


def low_pass_corner(frequency, response, reference_hz=1e6):
    """Frequency where a low-pass response falls 3 dB under its value at reference_hz."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.abs(np.asarray(response, dtype=complex))
    if frequency.ndim != 1 or frequency.shape != response.shape or frequency.size < 2:
        raise ValueError("frequency and response must be equal one-dimensional sweeps")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise ValueError("response contains NaN or infinity")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency is not positive and strictly increasing")
    if not frequency[0] <= reference_hz <= frequency[-1]:
        raise ValueError("reference frequency outside the sweep")
    level = np.interp(np.log10(reference_hz), np.log10(frequency), response) / np.sqrt(2)
    above = frequency > reference_hz
    below = np.flatnonzero(above & (response < level))
    if below.size == 0:
        raise ValueError("response never falls 3 dB")
    k = below[0]
    logf = np.log10(frequency[k - 1:k + 1])
    return float(10 ** np.interp(level, response[k - 1:k + 1][::-1], logf[::-1]))


# All figures of one corner

def interleave(parts):
    """One table from parts that took every len(parts)-th entry, part k from entry k."""
    count = sum(len(part) for part in parts)
    table = [None] * count
    for index, part in enumerate(parts):
        if len(table[index::len(parts)]) != len(part):
            raise ValueError("parts do not interleave into one table")
        table[index::len(parts)] = part
    return table


def measure_all(corner, parts=spice.WORKERS):
    """Every block figure of the loop model at the corner.

    The runs go side by side as their inputs come in, each in its own folder.
    A session of ring runs gives each run exactly the data it gives alone, so
    the band table is read in parts and each temperature in its own session.
    The table runs every even band and the last at vmid, 65 runs in place of
    128, and fills the others between them (fill_bands).
    """
    values = filter_values(corner)
    temps = run_temperatures(corner)
    print(f"model bench at {corner.name}: {spice.WORKERS} runs side by side", file=sys.stderr, flush=True)

    # Name the inputs that later runs share
    def mid_of(results):
        return results["vmid"][0]

    def band_mid_of(results):
        return fill_bands(MID_CODES, interleave([results[f"mid{index}"] for index in range(parts)]))

    def code_of(results):
        return nearest_band(band_mid_of(results))

    def f_band_of(results):
        return band_mid_of(results)[code_of(results)]

    def vt0_of(results):
        return results["preset"]["vt0_v"]

    mids = tuple(f"mid{index}" for index in range(parts))
    tasks = {
        "vmid": (lambda r: vmid(corner.within("vmid")), ()),
        "ends": (lambda r: band_ends(corner.within("bands_ends"), mid_of(r)), ("vmid",)),
    }
    for index in range(parts):
        tasks[f"mid{index}"] = (
            lambda r, index=index: band_mid_part(corner.within(f"bands_mid{index}"), mid_of(r), r["ends"],
                                                 MID_CODES[index::parts], f"model_bands_mid{index}"),
            ("vmid", "ends"))
    tasks.update({
        "still": (lambda r: step_run(corner.within("gain_still"), code_of(r), mid_of(r), f_band_of(r), 0.0,
                                     "model_gain_still"), ("vmid",) + mids),
        "step": (lambda r: step_run(corner.within("gain_step"), code_of(r), mid_of(r), f_band_of(r), FFX_STEP,
                                    "model_gain_step"), ("vmid",) + mids),
        "preset": (lambda r: center.preset_sweep(corner.within("center_preset")), ()),
        "loop_offset": (lambda r: center.loop_offset(corner.within("center_offset"), vt0_of(r)), ("preset",)),
        "ranges": (lambda r: center.range_sweeps(corner.within("center")), ()),
        "pump": (lambda r: pump_current(corner.within("pump"), mid_of(r)), ("vmid",)),
        "gain": (lambda r: gain_runs(corner.within("gain"), code_of(r), mid_of(r), f_band_of(r)), ("vmid",) + mids),
    })
    for temp in temps:
        tasks[f"temp{temp:g}"] = (
            lambda r, temp=temp: temperature_runs(corner.within(f"temperature{temp:g}"), code_of(r), mid_of(r),
                                                  f_band_of(r), vt0_of(r), temp, f"model_temperature{temp:g}"),
            ("vmid", "preset") + mids)
    tasks.update({
        "fast": (lambda r: band_edge_part(corner.within("bands_fast"), band_mid_of(r), VC_FAST, "model_bands_fast"),
                 ("vmid",) + mids),
        "slow": (lambda r: band_edge_part(corner.within("bands_slow"), band_mid_of(r), VC_SLOW, "model_bands_slow"),
                 ("vmid",) + mids),
        "spread": (lambda r: center.spread_offsets(corner.within("center_seeds"), vt0_of(r), r["loop_offset"]["nodes"]),
                   ("preset", "loop_offset")),
        "regulator": (lambda r: regulator_response(corner.within("regulator"), mid_of(r), code_of(r)), ("vmid",) + mids),
        "paths": (lambda r: paths(corner.within("paths"), mid_of(r), code_of(r)), ("vmid",) + mids),
        "centre": (lambda r: center.figures(r["preset"], r["ranges"], r["loop_offset"], r["spread"]),
                   ("preset", "ranges", "loop_offset", "spread")),
        "copy": (lambda r: bias_copy(corner.within("bias_copy"), (r["centre"]["flag_low_v"], vt0_of(r),
                                                                 r["centre"]["flag_high_v"])), ("centre",)),
        "noise": (lambda r: bias_noise(corner.within("bias_noise"), vt0_of(r), gain_figures(
            r["gain"], r["step"], r["still"], f_band_of(r))["vl_v"], mid_of(r), code_of(r)),
                  ("preset", "gain", "step", "still", "vmid") + mids),
    })
    results = spice.run_tasks(tasks, parts)

    mid, resistance = results["vmid"]
    pump = results["pump"]
    band_mid = band_mid_of(results)
    code = nearest_band(band_mid)
    band_fast = edge_table(band_mid, EDGE_CODES, results["fast"])
    band_slow = edge_table(band_mid, EDGE_CODES, results["slow"])
    centre = results["centre"]
    print(f"  centring offset over {len(centre['offset_seeds_v'])} seeds: "
          f"{1e3 * centre['offset_3sigma_v']:.2f} mV at 3 sigma", file=sys.stderr, flush=True)
    gain = gain_figures(results["gain"], results["step"], results["still"], band_mid[code])
    ring_temp, ring_corner = ring_temperature(
        corner, {temp: results[f"temp{temp:g}"] for temp in temps}, band_mid[code], centre["vt0_v"])
    copy, noise = results["copy"], results["noise"]
    path, regulator = results["paths"], results["regulator"]
    return {
        "corner": corner.name, "temp_c": corner.temp, "vdd_v": corner.vdd,
        "icp_up_a": pump["icp_up_a"], "icp_dn_a": pump["icp_dn_a"],
        "kvco_hz_per_v": gain["kvco_hz_per_v"], "kvl_hz_per_v": gain["kvl_hz_per_v"],
        "kvl_dc_hz_per_v": gain["kvl_dc_hz_per_v"], "vl_bias_tau_s": gain["vl_bias_tau_s"],
        "vmid_v": mid, "vc_min_v": VC_FAST, "vc_max_v": VC_SLOW,
        "band_mid_hz": list(band_mid), "band_fast_hz": list(band_fast),
        "band_slow_hz": list(band_slow),
        "fldo_hz": regulator["fldo_hz"], "fldo_static_hz": path["fldo_hz"],
        "ldo_peaking_db": regulator["peaking_db"], "fhf_hz": path["fhf_hz"],
        "r1_ohm": values["r1"], "c1_f": values["c1"], "c2_f": values["c2"],
        "chf_f": values["chf"], "rhf_ohm": values["rhf"],
        "ring_temp_hz": {key: value["f_hz"] for key, value in ring_temp.items()},
        "kvco_temp_hz_per_v": {key: value["kvco_hz_per_v"] for key, value in ring_temp.items()},
        "kvt_temp_hz_per_v": {key: value["kvt_hz_per_v"] for key, value in ring_temp.items()},
        "kvt_hz_per_v": ring_corner["kvt_hz_per_v"],
        "hold_tau_s": hold_tau(values, resistance),
        "vl_v": gain["vl_v"],
        "band_code": code,
        "hold_ohm": resistance,
        "center": centre,
        "bias_copy": copy,
        "bias_noise": noise,
        "bias_filters_s": bias_filters(corner),
    }


def write_params(params, path):
    path.write_text(json.dumps(params, indent=1) + "\n")


def loop_params(corner, n, code, vc):
    """Linear loop parameters for ratio n in one band around vc, from a few short runs.

    This is the cheap path for a bench that only needs the phase-step response.
    """
    values = filter_values(corner)
    pump = pump_current(corner, vc)
    gain = ring_gain(corner, code, vc, n * loop.F_REF)
    path = paths(corner, vc, code)
    cphf = max(0.0, 1 / (2 * np.pi * values["rhf"] * path["fhf_hz"]) - values["chf"])
    return loop.LoopParams(
        icp_a=0.5 * (pump["icp_up_a"] + pump["icp_dn_a"]),
        kvco_hz_per_v=gain["kvco_hz_per_v"], kvl_hz_per_v=gain["kvl_hz_per_v"],
        r1_ohm=values["r1"], c1_f=values["c1"], c2_f=values["c2"], chf_f=values["chf"],
        rhf_ohm=values["rhf"], fldo_hz=path["fldo_hz"], cphf_f=cphf, n=n,
        kvl_slow_hz_per_v=gain["kvl_dc_hz_per_v"] - gain["kvl_hz_per_v"] if gain["vl_bias_tau_s"] else 0.0,
        vl_bias_tau_s=gain["vl_bias_tau_s"])
