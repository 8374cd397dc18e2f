# Noise bench

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402

from model import bands, blocks, loop, measure, mismatch, noise, spice  # noqa: E402
from model.bench import cpu_seconds  # noqa: E402

N = 32
F_OUT = N * loop.F_REF
LABEL = ("estimate from simulated device noise and impulse sensitivity, not a transient. Every device "
         "carries BSIM-CMG's default noise parameters, as the kit's noise section is empty")

# ISF runs. Kicks go in turn into the three ring nodes, three cycles and a
# 36th of a cycle apart, so each node gets twelve positions a twelfth of a
# cycle apart. Four more go into the supply node vr a quarter cycle apart, as
# a check on the ring's gain from the current into vr. A kick of 2 fC moves a
# ring node by about 10 mV, a few percent of the swing, and shifts the edges
# by up to 3 ps at ss, where the edges of one quiet window agree within 0.1 ps.
STAGES = ("xpll.xvco.s1", "xpll.xvco.s2", "ring")
SUPPLY = "xpll.xvco.vr"
KICKS = 36
SUPPLY_KICKS = 4
KICK_CYCLES = 3
KICK_CHARGE = 2e-15
KICK_RAMP = 1e-12
KICK_FLAT = 2e-12
ISF_START = 3e-9
ISF_TAIL_CYCLES = 3
ISF_POINTS_PER_CYCLE = 80
ISF_SETTLE_CYCLES = 1.4

# Noise runs. The ring's gain from ffx is read at 3 MHz, above the fixed
# source's 10 kHz gate filter and the bias pole, where the loop's crossover sees it.
BIAS_POINTS = 8
GAIN_HZ = 3e6
GAIN_AMPS = 1e-6
GAIN_CYCLES = 12
KVCO_DELTA = 0.01
SWEEP = "dec 3 1e4 1e10"
REF_SWEEP = "dec 3 1e4 1e11"
NOISE_OPTIONS = ["option itl1=1000 gminsteps=100"]

# Offsets at which the output's phase noise is printed
OFFSETS = {"pn_100khz_dbc": 1e5, "pn_1mhz_dbc": 1e6, "pn_10mhz_dbc": 1e7}

# The PFD's pulse run: both inputs from one source through equal drivers. The
# flip-flops' set nodes are dynamic, so the run starts them precharged, and
# takes the loop bench's options, without which the operating point at ff
# stopped on the reference input.
PFD_SET = ("xpll.xpfd.xup.set", "xpll.xpfd.xdn.set")
PFD_OPTIONS = ".option method=trap chgtol=1e-18 rshunt=1e9 xmu=0.45"
PFD_PERIOD = 2e-9
PFD_EDGES = 3
EDGE = 20e-12

FORCED = {"xpll.xvco.s1": "s1", "xpll.xvco.s2": "s2", "ring": "ring", "xpll.xvco.vr": "vr"}

RING_DECK = """
{bands}
Vvc vc 0 dc {vc:.6g} ac 1
Vvt vt 0 dc {vt:.6g} ac 0
Iffx 0 ffx dc 0 ac 0
Rhf ffx vl0 {rhf:.6g}
Chf ffx 0 {chf:.6g}
Xpll vc vt ffx vl0 vl ff_en ibias en {ports} ring ck vdd 0 model_ring
Cload_ring ring 0 2f
Cload_ck ck 0 1.5f
{forced}
.option rshunt=1e9
"""

WRAPPERS = {
    "filter": """
.subckt noise_filter vc ffx vt hold track ibias en ff_en vdd vss
Xldo ffx vl0 ff_en vl ibias en vdd vss ldo
Xlpf vc ffx vl0 ibias hold ff_en vmid vdd vss lpf
Xcenter vc vmid hold track ibias vt range_flag vdd vss center
.ends noise_filter
""",
    "pfd": """
.subckt noise_pfd ref fb hold vc ibias en ff_en vdd vss
Xpfd ref fb hold up upb dn dnb vdd vss pfd
Xbias vt vss ibias isum icp vdd vss bias
Vvt vt vss {vdd*0.325/0.70}
Visum isum vss 0.15
Xldo ffx vl0 ff_en vl ibias en vdd vss ldo
Xlpf vc ffx vl0 ibias hold ff_en vmid vdd vss lpf
Xcp dn dnb up upb icp vc vdd vss cp
.ends noise_pfd
""",
}

DRIVER = """
Rref_src{tag} refsrc ref_in{tag} 100
Cref_in{tag} ref_in{tag} 0 2f
Cref_mid{tag} ref_mid{tag} 0 1f
Nref_p1{tag} ref_mid{tag} ref_in{tag} vddb vddb pmos_lvt l=20n nfin=4
Nref_n1{tag} ref_mid{tag} ref_in{tag} 0 0 nmos_lvt l=20n nfin=4
Nref_p2{tag} {out} ref_mid{tag} vddb vddb pmos_lvt l=20n nfin=4
Nref_n2{tag} {out} ref_mid{tag} 0 0 nmos_lvt l=20n nfin=4
"""


class BenchError(RuntimeError):
    pass


# Netlist helpers

def generators(cells, body):
    """ngspice names of every FinFET and resistor, as the noise analysis labels them."""
    return mismatch.element_paths(cells, body, kinds="nr", top_level=True)


def grouped(names, rules):
    """Generators sorted into groups by the first rule whose pattern they match.

    A generator that no rule takes fails, so no device is silently left out.
    Rules whose group is None drop what they match.
    """
    groups = {group: [] for _, group in rules if group}
    for name in names:
        for pattern, group in rules:
            if re.fullmatch(pattern, name):
                if group:
                    groups[group].append(name)
                break
        else:
            raise BenchError(f"noise generator {name} belongs to no source")
    empty = [group for group, members in groups.items() if not members]
    if empty:
        raise BenchError(f"no noise generators for {', '.join(empty)}")
    return groups


def element_value(corner, cell, element):
    """Value of a passive scaled by its spread, from the cell's netlist."""
    block = re.search(rf"^\.subckt\s+{cell}\b(.*?)^\.ends", corner.cells(), re.S | re.M | re.I)
    if not block:
        raise spice.SimulationError(f"no {cell} subcircuit in the netlist")
    line = re.search(rf"^{element}\s+\S+\s+\S+\s+\{{([^}}*]+)\*(rspread|cspread)\}}", block.group(1), re.M | re.I)
    if not line:
        raise spice.SimulationError(f"{cell} element {element} not found or not scaled by a spread")
    spread = {"rspread": corner.rspread, "cspread": corner.cspread}[line.group(2).lower()]
    return blocks.spice_number(line.group(1)) * spread


def offsets(corner, body):
    paths = mismatch.device_paths(corner.cells(), body)
    if not paths:
        raise spice.SimulationError("no devices found for the mismatch draw")
    return mismatch.alter_lines(paths, blocks.SEED, corner.sigma_vt)


def noise_lines(output, source, sweep, gens, name=None):
    """Control lines of one noise run, writing every generator's density to name.dat.

    The last run of a deck leaves name out, and spice.run writes it. After a
    noise run the current plot holds the integrated noise, and the plot before
    it the densities.
    """
    vectors = ["onoise_spectrum"] + [f"onoise_{gen}" for gen in gens]
    vectors += [f"onoise_{gen}_1overf" for gen in gens if gen.split(".")[-1].startswith("n")]
    lines = [f"noise v({output}) {source} {sweep} 1", "setplot previous"]
    if name:
        lines += [f"wrdata {name}.dat " + " ".join(vectors), "destroy all"]
    return lines, vectors


def noise_runs(corner, title, body, runs, gens, *, before=(), tail=None):
    """Noise runs in one ngspice, and each run's table by its name.

    runs holds (name, lines before the run, output, input source, sweep). A
    tail of (name, lines, vectors) ends the session with an analysis of its
    own, and without one the last noise run ends it.
    """
    analysis = list(before)
    for index, (name, setup, output, source, sweep) in enumerate(runs):
        last = index == len(runs) - 1 and tail is None
        lines, vectors = noise_lines(output, source, sweep, gens, None if last else name)
        analysis += list(setup) + lines
    if tail:
        final, lines, vectors = tail
        analysis += list(lines)
    else:
        final = runs[-1][0]
    columns = spice.run(spice.deck(corner, title, body), final, corner.workdir, vectors=vectors,
                        analysis="\n".join(analysis), pre=NOISE_OPTIONS + offsets(corner, body))
    tables = {final: columns}
    for name, *_ in runs:
        if name != final:
            tables[name] = spice.read_columns(Path(corner.workdir) / f"{name}.dat")
    return tables


# Ring: band, ISF runs and bias points

def ring_body(corner, code, vc, kicks=None):
    """The ring's deck of the model bench with a current kick source on each stage node."""
    body = blocks._ring_body(corner, code, vc)
    for index, node in enumerate(STAGES + (SUPPLY,)):
        times = [0.0]
        values = [0.0]
        for start, amps in (kicks or {}).get(node, []):
            times += [start, start + KICK_RAMP, start + KICK_RAMP + KICK_FLAT, start + 2 * KICK_RAMP + KICK_FLAT]
            values += [0.0, amps, amps, 0.0]
        pairs = " ".join(f"{t:.6g} {v:.6g}" for t, v in zip(times, values))
        body += f"Ikick{index} 0 {node} pwl({pairs})\n"
    return body


def kick_schedule(f_band):
    """Time of each kick and the node it goes into."""
    period = 1 / f_band
    spacing = (KICK_CYCLES + 1 / KICKS) * period
    schedule = [(ISF_START + index * spacing, STAGES[index % len(STAGES)]) for index in range(KICKS)]
    last = schedule[-1][0]
    for index in range(1, SUPPLY_KICKS + 1):
        schedule.append((last + index * (KICK_CYCLES + 1 / SUPPLY_KICKS) * period, SUPPLY))
    return schedule


def isf_run(corner, code, mid, f_band, kicked):
    """One ISF transient, kicked or not. Both runs carry the same breakpoints."""
    schedule = kick_schedule(f_band)
    amps = KICK_CHARGE / (KICK_RAMP + KICK_FLAT) if kicked else 0.0
    kicks = {}
    for start, node in schedule:
        kicks.setdefault(node, []).append((start, amps))
    body = ring_body(corner, code, mid, kicks)
    period = 1 / f_band
    stop = float(f"{schedule[-1][0] + ISF_TAIL_CYCLES * period:.6g}")
    step = period / ISF_POINTS_PER_CYCLE
    vectors = ["v(ring)", "v(xpll.xvco.s1)", "v(xpll.xvco.s2)", "v(xpll.xvco.vr)", "v(vl)"]
    name = "isf_kicked" if kicked else "isf_still"
    columns = spice.run(spice.deck(corner, f"Noise bench, ISF run {'kicked' if kicked else 'still'}", body),
                        name, corner.workdir, vectors=vectors,
                        analysis=f"tran {step:.4g} {stop:.6g} 0 {step:.4g}", tstop=stop,
                        pre=["save " + " ".join(vectors)] + offsets(corner, body))
    keep = np.concatenate(([True], np.diff(columns["time"]) > 0))
    return {key: values[keep] for key, values in columns.items()}, schedule


def ring_edges(columns, level):
    return measure.rising_edges(columns["time"], columns["v(ring)"], level)


def ring_isf(kicked, still, schedule):
    """Every kicked node's ISF in rad/C, and the ring's period and mid level."""
    level = isf_level(still)
    still_edges = ring_edges(still, level)
    kicked_edges = ring_edges(kicked, level)
    count = min(still_edges.size, kicked_edges.size)
    times = np.array([start for start, _ in schedule])
    period = float(np.median(np.diff(still_edges)))
    positions, phases, period = noise.kick_phases(kicked_edges[:count], still_edges[:count], times,
                                                  ISF_SETTLE_CYCLES * period)
    result = {}
    for node in STAGES + (SUPPLY,):
        chosen = np.array([target == node for _, target in schedule])
        result[node] = noise.isf(positions[chosen], phases[chosen], KICK_CHARGE)
    return result, period, level


def bias_points(still, level):
    """Node voltages at BIAS_POINTS evenly over one steady cycle before the first kick."""
    edges = ring_edges(still, level)
    edges = edges[edges < ISF_START - 0.1e-9]
    if edges.size < 2:
        raise BenchError("no whole cycle before the first kick")
    start, period = edges[-2], edges[-1] - edges[-2]
    positions = np.arange(BIAS_POINTS) / BIAS_POINTS
    times = start + positions * period
    points = []
    for at in times:
        points.append({node: float(np.interp(at, still["time"], still[f"v({node})"])) for node in FORCED})
    return positions, points


def ring_noise(corner, code, mid, points):
    """Current noise into every forced ring node at each bias point, and the gains into vr from vc and vt."""
    values = blocks.filter_values(corner)
    forced = []
    for node, tag in FORCED.items():
        forced += [f"Vforce_{tag} {node} 0 {points[0][node]:.6g}", f"Hsense_{tag} sense_{tag} 0 Vforce_{tag} 1"]
    body = blocks._body(corner, "ring", [])
    body += RING_DECK.format(bands="\n".join(bands.sources(code, corner.vdd)), ports=bands.ports(), vc=mid,
                             vt=spice.vt_preset(corner.vdd), rhf=values["rhf"], chf=values["chf"],
                             forced="\n".join(forced))
    gens = generators(corner.cells(), body)
    runs = []
    for index, point in enumerate(points):
        setup = [f"alter Vforce_{tag} dc={point[node]:.6g}" for node, tag in FORCED.items()]
        for tag in FORCED.values():
            runs.append((f"ring_noise_{tag}_{index}", setup, f"sense_{tag}", "Vvc", SWEEP))
            setup = []

    # Gains into vr from vc and vt at 10 kHz, and from ffx at 3 MHz, above the fixed source's gate filter
    gain = ["vr(sense_vr)", "vi(sense_vr)", "vr(ffx)", "vi(ffx)"]
    tail = ("ring_gain_ffx", [
        "ac lin 3 1e4 2e4", "wrdata ring_gain_vc.dat " + " ".join(gain), "destroy all",
        "alter @Vvc[acmag]=0", "alter @Vvt[acmag]=1", "ac lin 3 1e4 2e4",
        "wrdata ring_gain_vt.dat " + " ".join(gain), "destroy all",
        "alter @Vvt[acmag]=0", f"alter @Iffx[acmag]={GAIN_AMPS:.6g}", f"ac lin 3 {GAIN_HZ:.6g} {1.5 * GAIN_HZ:.6g}"], gain)
    tables = noise_runs(corner, "Noise bench, ring nodes at the cycle's bias points", body, runs, gens, tail=tail)
    gains = {tag: spice.read_columns(Path(corner.workdir) / f"ring_gain_{tag}.dat") for tag in ("vc", "vt")}
    gains["ffx"] = tables.pop("ring_gain_ffx")
    return {"tables": tables, "generators": gens, "gvc_s": gain_at(gains["vc"], "sense_vr"),
            "gvt_s": gain_at(gains["vt"], "sense_vr"),
            "gffx_s": gain_at(gains["ffx"], "sense_vr") / gain_at(gains["ffx"], "ffx")}


def gain_at(columns, node):
    """Magnitude of an AC node voltage at the sweep's first frequency."""
    value = abs(complex(columns[f"vr({node})"][0], columns[f"vi({node})"][0]))
    if not (math.isfinite(value) and value > 0):
        raise BenchError(f"no AC response at {node}")
    return value


# Filter, centring, pump and reference

def filter_noise(corner, mid):
    """Noise currents into vc, ffx and vt from the filter block, the centring block and the regulator.

    vc and vt are held by sources, and ffx by a 1 F capacitor, so ffx keeps its
    own DC while every noise current into it is read at AC.
    """
    vt = spice.vt_preset(corner.vdd)
    lines = [f"Vvc vc 0 dc {mid:.6g} ac 1", f"Vvt vt 0 {vt:.6g}", "Vffx_sense ffx_short 0 0",
             "Cshort ffx ffx_short 1", "Vhold hold 0 0", "Vtrack track 0 {vdd}",
             "Xpll vc ffx vt hold track ibias en ff_en vdd 0 noise_filter",
             "Hsense_vc sense_vc 0 Vvc 1", "Hsense_ffx sense_ffx 0 Vffx_sense 1", "Hsense_vt sense_vt 0 Vvt 1",
             ".option rshunt=1e9"]
    body = WRAPPERS["filter"] + blocks.SUPPLIES.format(ibias=spice.ibias_source("ibias", corner).rstrip()) \
        + "\n".join(lines) + "\n"
    gens = generators(corner.cells(), body)
    runs = [(f"filter_noise_{tag}", [], f"sense_{tag}", "Vvc", SWEEP) for tag in ("vc", "ffx", "vt")]
    tables = noise_runs(corner, "Noise bench, filter and centring block", body, runs, gens)
    return {"tables": tables, "generators": gens}


def pump_noise(corner, mid):
    """Noise current into vc with both pump switches on, the sink's held gate kept at its idle value.

    The sink's gate holds through a pulse, so the operating point is first
    found idle, and the gate is then held there by a source.
    """
    lines = ["Vup up 0 0", "Vupb upb 0 {vdd}", "Vdn dn 0 0", "Vdnb dnb 0 {vdd}", "Vhold hold 0 0",
             f"Vvc vc 0 dc {mid:.6g} ac 1", "Hsense sense 0 Vvc 1",
             "Vgn gn_hold 0 0", "Rgn gn_hold xpll.xcp.gn 1e12",
             "Xpll vc ffx vl0 up upb dn dnb hold ff_en ibias en vdd 0 model_pump",
             ".option rshunt=1e9"]
    body = blocks._body(corner, "pump", lines)
    gens = generators(corner.cells(), body)
    before = ["op", "let held = v(xpll.xcp.gn)", "set held = \"$&held\"", "destroy all", "alter Vgn dc=$held",
              "alter Rgn=1e-3", f"alter Vup dc={corner.vdd:.6g}", "alter Vupb dc=0",
              f"alter Vdn dc={corner.vdd:.6g}", "alter Vdnb dc=0"]
    tables = noise_runs(corner, "Noise bench, pump with both switches on", body,
                        [("pump_noise", [], "sense", "Vvc", SWEEP)], gens, before=before)
    return {"tables": tables, "generators": gens}


def pfd_pulse(corner, mid):
    """The pump's on time in lock, from in-phase reference and feedback edges, and the driver's edge."""
    stop = PFD_EDGES * PFD_PERIOD
    lines = [f"Vsrc refsrc 0 pulse(0 {corner.vdd:.6g} {0.5 * PFD_PERIOD:.6g} {EDGE:.4g} {EDGE:.4g} "
             f"{0.5 * PFD_PERIOD - EDGE:.6g} {PFD_PERIOD:.6g})", "Vbench vddb 0 {vdd}", "Vhold hold 0 0",
             f"Vvc vc 0 {mid:.6g}",
             DRIVER.format(tag="", out="refclk"), DRIVER.format(tag="_fb", out="fbclk"),
             "Xpll refclk fbclk hold vc ibias en ff_en vdd 0 noise_pfd", PFD_OPTIONS,
             ".ic " + " ".join(f"v({node})={corner.vdd:.6g}" for node in PFD_SET)]
    body = WRAPPERS["pfd"] + blocks.SUPPLIES.format(ibias=spice.ibias_source("ibias", corner).rstrip()) \
        + "\n".join(lines) + "\n"
    vectors = ["v(xpll.up)", "v(xpll.dn)", "v(refclk)", "v(ref_in)"]
    columns = spice.run(spice.deck(corner, "Noise bench, PFD pulse in lock", body), "pfd_pulse", corner.workdir,
                        vectors=vectors, analysis=f"tran 2p {stop:.6g} 0 2p", tstop=stop,
                        pre=offsets(corner, body))
    return pulse_figures(columns, corner.vdd, PFD_PERIOD * (PFD_EDGES - 1))


def pulse_figures(columns, vdd, after):
    """Mean width of the up and dn pulses of the last edge after a time, and the reference edge's slew and trip."""
    time = columns["time"]
    half = 0.5 * vdd
    widths = []
    for node in ("v(xpll.up)", "v(xpll.dn)"):
        rises = measure.rising_edges(time, columns[node], half)
        rises = rises[rises > after]
        if rises.size != 1:
            raise BenchError(f"{node} gives {rises.size} pulses on the last edge, not one")
        falls = measure.falling_edges(time, columns[node], half)
        falls = falls[falls > rises[0]]
        if falls.size == 0:
            raise BenchError(f"{node} does not fall after its last pulse")
        widths.append(float(falls[0] - rises[0]))
    edges = measure.rising_edges(time, columns["v(refclk)"], half)
    edges = edges[edges > after]
    if edges.size != 1:
        raise BenchError("no single reference edge in the last period")
    slew = float(np.interp(edges[0], time, np.gradient(columns["v(refclk)"], time)))
    trip = float(np.interp(edges[0], time, columns["v(ref_in)"]))
    if not slew > 0:
        raise BenchError("the reference edge does not rise")
    return {"on_s": float(np.mean(widths)), "widths_s": widths, "slew_v_per_s": slew, "trip_v": trip}


def reference_noise(corner, pulse):
    """Output noise of the reference driver with its input at the trip, loaded by the PFD in reset."""
    lines = [f"Vsrc refsrc 0 dc {pulse['trip_v']:.6g} ac 1", "Vbench vddb 0 {vdd}",
             "Vhold hold 0 {vdd}", "Vfb fbclk 0 0", f"Vvc vc 0 {spice.vt_preset(corner.vdd):.6g}",
             DRIVER.format(tag="", out="refclk"), "Xpll refclk fbclk hold vc ibias en ff_en vdd 0 noise_pfd",
             ".option rshunt=1e9"]
    body = WRAPPERS["pfd"] + blocks.SUPPLIES.format(ibias=spice.ibias_source("ibias", corner).rstrip()) \
        + "\n".join(lines) + "\n"
    gens = [gen for gen in generators(corner.cells(), body) if re.fullmatch(r"[nr]ref_.*", gen)]
    tables = noise_runs(corner, "Noise bench, reference driver at its trip", body,
                        [("reference_noise", [], "refclk", "Vsrc", REF_SWEEP)], gens)
    return {"tables": tables, "generators": gens}


# Band and loop parameters

def band_choice(corner, mid, estimate):
    """The band nearest 3.2 GHz at vmid and its frequency, from runs about the estimate's nearest."""
    tried = {}
    code = blocks.nearest_band(estimate)
    codes = [c for c in (code - 1, code, code + 1) if 0 <= c < len(estimate)]
    while codes:
        found = blocks.band_mid_part(corner, mid, estimate, codes, f"noise_bands{len(tried)}")
        tried.update(zip(codes, found))
        best = min(tried, key=lambda c: abs(tried[c] - blocks.F_TARGET))
        step = -1 if tried[best] < blocks.F_TARGET else 1
        beyond = best + step
        codes = [beyond] if 0 <= beyond < len(estimate) and beyond not in tried else []
    best = min(tried, key=lambda c: abs(tried[c] - blocks.F_TARGET))
    print(f"  band {best} at {tried[best] / 1e9:.4f} GHz at vmid, nearest 3.2 GHz of bands {sorted(tried)}",
          file=sys.stderr, flush=True)
    return best, tried[best]


def vc_runs(corner, code, mid, f_band):
    """The band at vmid and vc either side of it: frequency and mean vl of each."""
    session = blocks.RingSession(corner, "noise_gain")
    for vc in (mid, mid - KVCO_DELTA, mid + KVCO_DELTA):
        session.add(code, vc, cycles=GAIN_CYCLES, f_guess=f_band)
    return session.run()


def ring_gains(runs, ratio):
    """K_VCO and K_VL from the vc runs and the ratio of the ring's current gains from ffx and vc.

    The current into vr per volt of ffx over that per volt of vc gives K_VL as
    that ratio times K_VCO. The vc steps also move vl a little, which K_VCO is
    corrected for through K_VL.
    """
    if len(runs) != 3:
        raise BenchError("three vc runs are needed for K_VCO")
    (_, _), (f_below, vl_below), (f_above, vl_above) = runs
    slope = -(f_above - f_below) / (2 * KVCO_DELTA)
    kvco = slope / (1 - ratio * (vl_above - vl_below) / (2 * KVCO_DELTA))
    kvl = ratio * kvco
    if not (kvco > 0 and kvl > 0):
        raise BenchError(f"ring gains have the wrong sign: K_VCO {kvco:.4g}, K_VL {kvl:.4g}")
    return kvco, kvl


def loop_parameters(corner, results):
    """Linear loop at N = 32 in the chosen band at vmid, from the bench's own short runs."""
    values = blocks.filter_values(corner)
    pump = results["pump"]
    ring = results["ring_noise"]
    kvco, kvl = ring_gains(results["gain"], ring["gffx_s"] / ring["gvc_s"])
    path = results["paths"]
    cphf = max(0.0, 1 / (2 * math.pi * values["rhf"] * path["fhf_hz"]) - values["chf"])
    return loop.LoopParams(
        icp_a=0.5 * (pump["icp_up_a"] + pump["icp_dn_a"]), kvco_hz_per_v=kvco, kvl_hz_per_v=kvl,
        r1_ohm=values["r1"], c1_f=values["c1"], c2_f=values["c2"], chf_f=values["chf"],
        rhf_ohm=values["rhf"], fldo_hz=path["fldo_hz"], cphf_f=cphf, n=N), path


# Sources

FREQUENCY = np.geomspace(noise.BAND_HZ[0], noise.BAND_HZ[1], 45)

STAGE_RULES = [(r"n\.xpll\.xvco\.nstage\dp_\d+", "pmos"),
               (r"[nr]\.xpll\.xvco\.(nstage|nswitch|rpull|nrestore|rfeedback).*", "other"), (r".*", None)]
VR_RULES = [(r"[nr]\.xpll\.xvco\.(nstage|nswitch|rpull|nrestore|rfeedback).*", None),
            (r"[nr]\.xpll\.xvco\..*", "ring_source"),
            (r"[nr]\.xpll\.xbias\..*|rbias_leak", "bias"),
            (r"[nr]\.xpll\.xldo\..*", "regulator"),
            (r"rhf", None)]
FILTER_RULES = {
    "vc": [(r"r\.xpll\.xlpf\.r1", "r1"), (r"[nr]\.xpll\.xlpf\..*", "filter"), (r".*", None)],
    "ffx": [(r"r\.xpll\.xlpf\.rhf", "r_hf"), (r"[nr]\.xpll\.xlpf\..*", "filter"), (r".*", None)],
    "vt": [(r"[nr]\.xpll\.(xcenter|xlpf)\..*", "centring"), (r".*", None)],
}
PUMP_RULES = [(r"[nr]\.xpll\.xlpf\..*", None), (r".*", "pump")]
REFERENCE_RULES = [(r"[nr]ref_.*", "reference")]


def densities(table, gens, rules):
    """Total and flicker density of each source in a noise table."""
    return noise.group_densities(table, grouped(gens, rules))


def at_frequencies(frequency, density):
    return np.exp(np.interp(np.log(FREQUENCY), np.log(frequency), np.log(np.maximum(density, 1e-300))))


def ring_sources(ring, isf_by_node, positions, f_band, kvco):
    """Free-running phase noise of the ring nodes, its supply sources, its bias and the regulator.

    The stage nodes go through their ISF. The current into vr moves the ring
    by K_VCO over the tuning device's transconductance into vr, and the stage
    PMOS draw their noise from vr, so their ISF is less that steady term.
    """
    tables, gens = ring["tables"], ring["generators"]
    hz_per_amp = kvco / ring["gvc_s"]
    supply = 2 * math.pi * hz_per_amp
    result = {"ring": np.zeros_like(FREQUENCY)}
    for node in STAGES:
        tag = FORCED[node]
        gamma_positions, gamma = isf_by_node[node]
        for group, offset in (("pmos", supply), ("other", 0.0)):
            white, flicker = [], []
            for point in range(len(positions)):
                frequency, groups = densities(tables[f"ring_noise_{tag}_{point}"], gens, STAGE_RULES)
                level, shape = noise.white_and_flicker(frequency, *groups[group], FREQUENCY, f_band)
                white.append(level)
                flicker.append(shape)
            white_term, flicker_term = noise.cyclostationary(gamma_positions, gamma, positions, np.array(white),
                                                             np.array(flicker), supply=offset)
            result["ring"] = result["ring"] + noise.ring_phase_noise(FREQUENCY, white_term, flicker_term)
    for source in ("ring_source", "bias", "regulator"):
        mean = np.zeros_like(FREQUENCY)
        for point in range(len(positions)):
            frequency, groups = densities(tables[f"ring_noise_vr_{point}"], gens, VR_RULES)
            mean += at_frequencies(frequency, groups[source][0]) / len(positions)
        result[source] = noise.current_phase_noise(FREQUENCY, mean, hz_per_amp)
    return result, hz_per_amp


def filter_sources(p, filtered, kvt, ct):
    """Free-running phase noise of R1, R_HF, the filter's other devices and the centring block."""
    tables, gens = filtered["tables"], filtered["generators"]
    found = {}
    for tag, rules in FILTER_RULES.items():
        frequency, groups = densities(tables[f"filter_noise_{tag}"], gens, rules)
        found[tag] = {name: at_frequencies(frequency, total) for name, (total, _) in groups.items()}
    zero = np.zeros_like(FREQUENCY)
    return {
        "r1": noise.filter_phase_noise(p, FREQUENCY, found["vc"]["r1"], zero),
        "r_hf": noise.filter_phase_noise(p, FREQUENCY, zero, found["ffx"]["r_hf"]),
        "filter": noise.filter_phase_noise(p, FREQUENCY, found["vc"]["filter"], found["ffx"]["filter"]),
        "centring": noise.centring_phase_noise(FREQUENCY, found["vt"]["centring"], kvt, ct),
    }


def pump_source(pumped, duty, icp):
    """Reference-referred phase noise of the pump current, gated by its on time."""
    frequency, groups = densities(pumped["tables"]["pump_noise"], pumped["generators"], PUMP_RULES)
    total, part = groups["pump"]
    white, flicker = noise.white_and_flicker(frequency, total, part, FREQUENCY, 1e9)
    return noise.pump_phase_noise(white, flicker, duty, icp)


def reference_source(referenced, slew):
    """Reference-referred phase noise of the reference driver's rising edge."""
    frequency, groups = densities(referenced["tables"]["reference_noise"], referenced["generators"],
                                  REFERENCE_RULES)
    total, part = groups["reference"]
    white = np.maximum(total - part, 0)
    variance = float(np.sum(0.5 * (white[1:] + white[:-1]) * np.diff(frequency))) / slew ** 2
    flicker = at_frequencies(frequency, part) / slew ** 2
    return noise.edge_phase_noise(FREQUENCY, variance, flicker, loop.F_REF), math.sqrt(variance)


# Bench

def main():
    spice.run_in_background()
    try:
        corner = spice.Corner.from_env()
        print(f"noise bench at {corner.name}: rj_ps is an {LABEL}", file=sys.stderr, flush=True)
        figures, shaped = run(corner)
    except (spice.SimulationError, BenchError, ValueError, KeyError, OSError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    write_csv(corner.workdir / "phase_noise.csv", shaped)
    print(f"rj_ps is an {LABEL}", file=sys.stderr, flush=True)
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"cpu_s = {cpu_seconds():.1f}")


def run(corner):
    """Every run of the bench side by side, then the sources through the loop."""
    def mid(results):
        return results["vmid"][0]

    def band(results):
        return results["band"]

    tasks = {
        "vmid": (lambda r: blocks.vmid(corner.within("vmid")), ()),
        "ends": (lambda r: blocks.band_ends(corner.within("bands_ends"), mid(r)), ("vmid",)),
        "band": (lambda r: band_choice(corner.within("bands"), mid(r), r["ends"]), ("vmid", "ends")),
        "isf_kicked": (lambda r: isf_run(corner.within("isf_kicked"), band(r)[0], mid(r), band(r)[1], True),
                       ("vmid", "band")),
        "isf_still": (lambda r: isf_run(corner.within("isf_still"), band(r)[0], mid(r), band(r)[1], False),
                      ("vmid", "band")),
        "pfd": (lambda r: pfd_pulse(corner.within("pfd"), mid(r)), ("vmid",)),
        "gain": (lambda r: vc_runs(corner.within("gain"), band(r)[0], mid(r), band(r)[1]), ("vmid", "band")),
        "pump": (lambda r: blocks.pump_current(corner.within("pump"), mid(r)), ("vmid",)),
        "paths": (lambda r: blocks.paths(corner.within("paths"), mid(r), band(r)[0]), ("vmid", "band")),
        "ring_noise": (lambda r: ring_noise(corner.within("ring_noise"), band(r)[0], mid(r),
                                            bias_points(r["isf_still"][0], isf_level(r["isf_still"][0]))[1]),
                       ("vmid", "band", "isf_still")),
        "filter_noise": (lambda r: filter_noise(corner.within("filter_noise"), mid(r)), ("vmid",)),
        "pump_noise": (lambda r: pump_noise(corner.within("pump_noise"), mid(r)), ("vmid",)),
        "reference": (lambda r: reference_noise(corner.within("reference"), r["pfd"]), ("pfd",)),
    }
    results = spice.run_tasks(tasks, spice.WORKERS)

    code, f_band = results["band"]
    p, path = loop_parameters(corner, results)
    (kicked, schedule), (still, _) = results["isf_kicked"], results["isf_still"]
    isf_by_node, period, level = ring_isf(kicked, still, schedule)
    positions, _ = bias_points(still, level)
    for node, (_, gamma) in isf_by_node.items():
        print(f"  ISF of {node}: rms {1e-15 * np.sqrt(np.mean(gamma ** 2)):.4g} rad/fC, mean "
              f"{1e-15 * np.mean(gamma):.4g} rad/fC over {gamma.size} kicks", file=sys.stderr, flush=True)

    ring = results["ring_noise"]
    free, hz_per_amp = ring_sources(ring, isf_by_node, positions, 1 / period, p.kvco_hz_per_v)
    kvt = hz_per_amp * ring["gvt_s"]
    supply_kicks = float(np.mean(isf_by_node[SUPPLY][1]))
    ct = element_value(corner, "center", "Ct")
    free.update(filter_sources(p, results["filter_noise"], kvt, ct))
    pulse = results["pfd"]
    duty = pulse["on_s"] * p.f_ref
    inputs = {"pump": pump_source(results["pump_noise"], duty, p.icp_a)}
    inputs["reference"], edge_rms = reference_source(results["reference"], pulse["slew_v_per_s"])

    shaped = {name: density * noise.vco_transfer(p, FREQUENCY) for name, density in free.items()}
    shaped.update({name: density * noise.input_transfer(p, FREQUENCY) for name, density in inputs.items()})
    jitters = {name: noise.rms_jitter(FREQUENCY, density, F_OUT) for name, density in shaped.items()}
    total, shares = noise.total_and_shares(jitters)

    # Label the figure in the printed table too
    figures = {"rj_ps": f"{1e12 * total:.4f}", "rj_is_estimate": "1", "noise_parameters_bsimcmg_default": "1"}
    for name in jitters:
        figures[f"rj_{name}_ps"] = f"{1e12 * jitters[name]:.4f}"
        figures[f"share_{name}_pct"] = f"{shares[name]:.2f}"
    figures.update({
        "band_n32": str(code), "f_band_ghz": f"{f_band / 1e9:.4f}", "isf_f_ghz": f"{1 / period / 1e9:.4f}",
        "vmid_v": f"{results['vmid'][0]:.5f}",
        "icp_ua": f"{p.icp_a * 1e6:.4f}", "kvco_ghz_per_v": f"{p.kvco_hz_per_v / 1e9:.4f}",
        "kvl_ghz_per_v": f"{p.kvl_hz_per_v / 1e9:.4f}", "fldo_mhz": f"{p.fldo_hz / 1e6:.2f}",
        "fhf_mhz": f"{path['fhf_hz'] / 1e6:.3f}", "fc_mhz": f"{loop.crossover(p) / 1e6:.3f}",
        "pm_deg": f"{loop.phase_margin(p):.2f}",
        "ring_hz_per_ua": f"{hz_per_amp * 1e-6:.4g}",
        "supply_rad_per_fc": f"{2 * math.pi * hz_per_amp * 1e-15:.5f}",
        "supply_kicks_rad_per_fc": f"{supply_kicks * 1e-15:.5f}", "kvt_ghz_per_v": f"{kvt / 1e9:.4f}",
        "ct_pf": f"{ct * 1e12:.2f}", "pump_on_ps": f"{pulse['on_s'] * 1e12:.2f}",
        "pump_duty_pct": f"{100 * duty:.3f}", "ref_edge_fs": f"{edge_rms * 1e15:.3f}",
        "ref_slew_v_per_ns": f"{pulse['slew_v_per_s'] * 1e-9:.3f}",
    })
    total_density = noise.dbc_per_hz(sum(shaped.values()))
    for name, offset in OFFSETS.items():
        figures[name] = f"{np.interp(np.log(offset), np.log(FREQUENCY), total_density):.2f}"
    return figures, shaped


def isf_level(columns):
    late = columns["time"] > ISF_START - 1e-9
    return 0.5 * (columns["v(ring)"][late].max() + columns["v(ring)"][late].min())


def write_csv(path, shaped):
    """Phase noise by source and in total, dBc/Hz, one row a frequency."""
    names = list(shaped)
    total = sum(shaped.values())
    rows = ["frequency_hz," + ",".join(names) + ",total"]
    for index, frequency in enumerate(FREQUENCY):
        values = [noise.dbc_per_hz(shaped[name][index:index + 1])[0] for name in names]
        values.append(noise.dbc_per_hz(total[index:index + 1])[0])
        rows.append(f"{frequency:.6g}," + ",".join(f"{value:.3f}" for value in values))
    Path(path).write_text("\n".join(rows) + "\n")


if __name__ == "__main__":
    main()
