# Transistor loop bench

import argparse
import dataclasses
import multiprocessing
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import bands, measure, mismatch, spice, tables  # noqa: E402

SEED = "loop"
F_REF = 100e6
F_TARGET = 3.2e9
RATIO_CODE = 4                    # M = 8, N = 32
N_DIV = 4 * (RATIO_CODE + 4)
T_REF = 1 / F_REF

# open-loop runs on the regulator, filter and ring
SEARCH_SETTLE = 5e-9
SEARCH_STOP = 8e-9
FIRST_SETTLE = 60e-9              # six bank-node time constants from the operating point
WARM_SETTLE = 20e-9               # after a step of vc from a settled state
MEASURE = 10e-9
VC_STEP = 0.015
FFX_PERTURB = 0.5e-6              # current into ffx for the ring's gain from vl
# Trap's ring frequency depends on the step (0.028% lower at 5 ps than at 2 ps
# at tt), so the open-loop runs take the transistor run's step.
OPEN_STEP = 5e-12

# settling run with the fitted ring
SETTLE_STEP = 50e-12              # reference behind the feedback edges
FIRST_FB = 3e-9
SETTLE_TAUS = 4.0
SETTLE_MAX_STEP = 100e-12
FITTED_VL_STOP = 20e-9
LOCK_CYCLES = 20

# charge balance of the phase detector and pump, C1 forced to the lock point
BALANCE_DELAYS = (0.0, 25e-12, 50e-12)      # reference source behind the feedback source
BALANCE_FIRST = 8e-9                         # a whole cycle's window after the start
BALANCE_CYCLES = 3                           # at each delay, the last one measured
BALANCE_AGREEMENT = 2e-12

# ten cycles on transistors
T_RELEASE = 1e-9
PRESET_SETTLE = 10e-9
PRESET_STOP = 25e-9
CLOSED_FROM = 2e-9                # ring edges after the start's own settling
CLOSED_GUARD = 0.5e-9             # and before the dividers' first edge loads it
PREDICT_AFTER = 1e-9              # the first edge comes 9.8 ns after the release at 3.2 GHz
CHECK_CYCLES = 10
STEP_CYCLE = 5
CHECK_STEP = 50e-12
# Start of the spur's record before the first reference edge, in periods: a
# little over half, so the record holds five whole periods of the clock's edges
SPUR_LEAD = 0.6
SIGN_DEAD_BAND = 1e-12
SPREAD_LIMIT = 5e-12
MAX_STEP = 5e-12

# Phase error records for the datasheet, in each branch's own folder
SETTLE_FILE = "settle_errors.csv"
TRANSISTOR_FILE = "transistor_errors.csv"

# long transistor settle
LONG_STEP = 50e-12
LONG_CYCLES = 60

# The PFD's set nodes are dynamic and have no DC value of their own, so the
# operating point starts them precharged, as they are between edges.
PFD_SET = ("xpll.xpfd.xup.set", "xpll.xpfd.xdn.set")
PRESCALER_START = ("q1", "q2", "mid1", "mid2", "sample", "armed")
FILTER_C1 = "xpll.xlpf.nc1"
OPEN_C1 = "xpll.filter_c1"
RING_KICK = "xpll.xvco.s1"
SETTLED_NETS = ("xpll.vc", FILTER_C1, "xpll.ffx", "xpll.vl0")

# ngspice's default charge tolerance exceeds the charge on the smallest nodes,
# and trap then rings on the reference input. At ff the operating point only
# converges with a 1 Gohm shunt on every node, which draws under a nanoampere.
OPTIONS = ".option method=trap chgtol=1e-18 rshunt=1e9"

# The whole deck's trap runs still stopped at ff on the reference's inverter
# nodes, so they damp trap slightly with xmu = 0.45. The open-loop runs keep
# plain trap, because the damping moved the regulator's settled vl in the
# fit runs and the fitted parameters then left the settling run's operating
# point unsolved at ss.
CLOSED_OPTIONS = OPTIONS + " xmu=0.45"

# The settling run steps up to 100 ps between edges, where the default
# truncation tolerance stalled the step at the reference input.
SETTLE_OPTIONS = ".option method=trap chgtol=1e-18 rshunt=1e9 trtol=1"

FIXTURE = """
* supplies: the IP's own, and the bench's for its drivers
Vdd vdd 0 {vdd}
Vbench vddb 0 {vdd}

* reference through 100 ohm and an inverter pair
* The node capacitors stand for the wire. Without them trap stopped at ff on
* the bare inverter nodes.
Rref_src refsrc refin 100
Cref_in refin 0 2f
Cref_mid refmid 0 1f
Nref_p1 refmid refin vddb vddb pmos_lvt l=20n nfin=4
Nref_n1 refmid refin 0 0 nmos_lvt l=20n nfin=4
Nref_p2 refclk refmid vddb vddb pmos_lvt l=20n nfin=4
Nref_n2 refclk refmid 0 0 nmos_lvt l=20n nfin=4

* clock-tree root on clkout
Ctree_near clkout 0 0.3p
Rtree clkout tree 25
Ctree_far tree 0 0.7p
"""

PORTS = (f"vdd 0 refclk ibias {bands.ports('band')} ratio0 ratio1 ratio2 "
         "ff_en hold track en oe divrstb clkout fbclk range_flag")


class Top:
    """The top level's header and instance lines, to be rewired for each run."""

    def __init__(self):
        text = (ROOT / "blocks" / "tomrel_pll.sp").read_text()
        header, self.instances = None, {}
        for line in mismatch.logical_lines(text):
            head = line.split()[0].lower()
            if head == ".subckt":
                header = line
            elif head.startswith("x"):
                self.instances[head] = line
        if header is None or not self.instances:
            raise spice.SimulationError("blocks/tomrel_pll.sp has no subcircuit")
        self.header = header

    def line(self, name, **rename):
        words = self.instances[name].split()
        return " ".join([words[0]] + [rename.get(word, word) for word in words[1:-1]] + [words[-1]])

    def text(self, body_lines):
        return "\n".join([self.header, *body_lines, ".ends tomrel_pll", ""])


def open_top(top, dividers=False, vmid_only=False, gate_only=False):
    """Regulator, filter, ring and output buffer, with the filter's C1 node forced from outside.

    Forcing C1 rather than vc leaves vc on R1 and C2, so the ring's own ripple
    on vc is there as in the loop, and every net keeps its loop name.
    """
    if vmid_only:
        lines = [top.line("xlpf"), "Rvl0_tie vl0 vss 1meg", "Rffx_tie ffx vl0 1meg"]
        return top.text(lines + ["Rfb_tie fbclk vss 1meg", "Rclk_tie clkout vss 1meg"])
    lines = [top.line("xldo", vl="vl_reg"), "Vring_meter vl_reg vl 0", top.line("xbias"), top.line("xvco"),
             "Iffx_inject vss ffx {ffx_inject}", f"Vvt_preset vt vss {{vdd*{spice.VT_SHARE:.6g}}}",
             "Vicp_tie icp vss 0.45"]
    if gate_only:
        lines += filter_passives(("rhf",))
    else:
        lines += filter_passives()
    lines += [top.line("xobuf")]
    if dividers:
        lines += [top.line("xpre"), top.line("xcnt")]
    else:
        lines += ["Cload_ck ck vss 1.5f", "Rfb_tie fbclk vss 1meg"]
    return top.text(lines)


def filter_passives(names=("r1", "c1", "c2", "chf", "rhf")):
    """The filter's R1, C1, C2, C_HF and R_HF, or some of them, copied from its block.

    The open-loop runs take these alone, because the powered-down vmid buffer
    has no part in them and would double their cost.
    """
    wanted = set(names)
    lines = []
    for raw in (ROOT / "blocks" / "lpf.sp").read_text().splitlines():
        words = raw.split(" $ ")[0].split()
        if words and words[0].lower() in wanted:
            nets = ["filter_c1" if word.lower() == "nc1" else word for word in words[1:3]]
            lines.append(" ".join([f"{words[0]}_copy", *nets, *words[3:]]))
    if len(lines) != len(wanted):
        raise spice.SimulationError(f"blocks/lpf.sp: filter passives {sorted(wanted)} not all found")
    return lines


def fitted_top(top):
    """Transistor phase detector, pump, filter and regulator around the fitted ring."""
    lines = [top.line(name) for name in ("xldo", "xlpf", "xpfd", "xcp", "xbias")]
    lines += [fitted_ring_line(), "Rclk_tie clkout vss 1meg", "Visum_tie isum vss 0.15",
              f"Vvt_preset vt vss {{vdd*{spice.VT_SHARE:.6g}}}"]
    return top.text(lines)


def balance_top(top):
    """Phase detector, pump, bias and filter, with a still fitted ring driving fbclk.

    The fitted ring keeps its input stage and tuning gate, so the feedback
    edge reaches the detector through the settling run's own devices. The
    pump's output current passes a zero-volt probe.
    """
    lines = [top.line("xlpf"), top.line("xpfd"), top.line("xcp", vc="vc_pump"), top.line("xbias"),
             "Vpump_probe vc_pump vc 0", fitted_ring_line(), "Rclk_tie clkout vss 1meg",
             "Visum_tie isum vss 0.15", f"Vvt_preset vt vss {{vdd*{spice.VT_SHARE:.6g}}}",
             "Vvl_force vl vss {vl_force}", "Vvl0_force vl0 vss {vl0_force}"]
    return top.text(lines)


def fitted_open_top(top):
    """Regulator and filter passives around the fitted ring, with C1 forced from outside."""
    lines = [top.line("xldo", vl="vl_reg"), "Vring_meter vl_reg vl 0", fitted_ring_line(),
             "Iffx_inject vss ffx {ffx_inject}", *filter_passives(), "Rclk_tie clkout vss 1meg"]
    return top.text(lines)


def fitted_ring_line():
    return ("Xvco vl vc fbclk vdd vss ring_divider_fit fnom={fnom} ndiv={ndiv} f0={f0} "
            "vc0={vc0} vl0={vlnom} kvc={kvc} kvc2={kvc2} kvl={kvl} i0={i0} gvc={gvc} "
            "gvl={gvl} cgate={cgate}")


def transistor_top(top):
    """The whole loop, with a zero-volt probe on the pump's output current."""
    lines = []
    for name, line in top.instances.items():
        lines.append(top.line(name, vc="vc_pump") if name == "xcp" else line)
    return top.text(lines + ["Vpump_probe vc_pump vc 0"])


def levels(band, hold=False, divrstb_release=None):
    lines = [f"Vband{bit} band{bit} 0 {'{vdd}' if level else '0'}"
             for bit, level in enumerate(bands.levels(band, 1.0))]
    for bit in range(3):
        level = "{vdd}" if RATIO_CODE >> bit & 1 else "0"
        lines.append(f"Vratio{bit} ratio{bit} 0 {level}")
    for name in ("ff_en", "en", "oe"):
        lines.append(f"V{name} {name} 0 {{vdd}}")
    lines.append(f"Vhold hold 0 {'{vdd}' if hold else '0'}")
    lines.append("Vtrack track 0 0")
    if divrstb_release is None:
        lines.append("Vdivrstb divrstb 0 0")
    else:
        edge = divrstb_release + 20e-12
        lines.append(f"Vdivrstb divrstb 0 PWL(0 0 {divrstb_release:.4g} 0 {edge:.4g} {{vdd}})")
    return "\n".join(lines)


def ref_source(edges, tstop):
    """PWL reference with rising edges at the given times and 50% duty, 20 ps edges."""
    points = [(0.0, 0.0)]
    half = 0.5 / F_REF
    for edge in edges:
        if edge - 10e-12 <= points[-1][0] or edge > tstop:
            continue
        points += [(edge - 10e-12, 0.0), (edge + 10e-12, "vdd"),
                   (edge + half - 10e-12, "vdd"), (edge + half + 10e-12, 0.0)]
    if len(points) == 1:
        points.append((tstop, 0.0))
    text = " ".join(f"{t:.9e} {{vdd}}" if v == "vdd" else f"{t:.9e} 0" for t, v in points)
    return f"Vref refsrc 0 PWL({text})"


def kicked_start(ring_state, settled):
    """Filter nodes for the whole deck from the settled loop and the open ring's last instant.

    The ring's gate charge holds vc and ffx up to 2 mV off their averages at
    any instant. Both therefore keep the open ring's offset at the instant its
    nodes were taken. ffx is the open ring's own, which already sits at the
    steady offset from vl0 that the settled loop shows, so that offset is not
    added again. A start at the averages leaves both nodes about half a
    millivolt of charge that ffx loses only over tens of nanoseconds.
    """
    try:
        ic = {net: value for net, value in ring_state.items() if net != OPEN_C1}
        ic[FILTER_C1] = settled[FILTER_C1]
        ic["xpll.vc"] = settled["xpll.vc"] + ring_state["xpll.vc"] - ring_state[OPEN_C1]
        ic["xpll.ffx"] = ring_state["xpll.ffx"]
    except KeyError as missing:
        raise spice.SimulationError(f"no start value of {missing}") from None
    return ic


def initial(values):
    """One .ic line from a mapping of net to voltage."""
    if not values:
        return ""
    return ".ic " + " ".join(f"v({net})={value:.9g}" for net, value in values.items())


class Loop:
    def __init__(self, corner):
        self.corner = corner
        self.top = Top()
        self.cells = corner.cells()
        self.runs = 0
        self.closed_options = CLOSED_OPTIONS
        self.top_path = corner.workdir / "tomrel_top.sp"
        self.fit_model = ROOT / "benches" / "behavioural" / "ring_divider_fit.sp"

    def simulate(self, name, top_text, body, analysis, vectors, tstop=None, snapshot=(), params=None,
                 options=OPTIONS):
        """One ngspice run of a rewired top; returns its columns and the last value of each snapshot net."""
        top_path = self.corner.workdir / f"{name}_top.sp"
        top_path.write_text(top_text)
        lines = [FIXTURE, spice.ibias_source("ibias", self.corner), body, options]
        if params:
            lines.append(".param " + " ".join(f"{key}={value:.9g}" for key, value in params.items()))
        body_text = "\n".join(lines)
        includes = [top_path, self.fit_model]
        text = spice.deck(self.corner, name, body_text, extra_includes=includes)
        paths = mismatch.device_paths(self.cells + self.fit_model.read_text() + top_text, body_text)
        # The settling run's step once fell under 1e-16 s near 1.4 us, where ten
        # digits wrote equal times, so the columns carry fifteen
        pre = ["set numdgt=15", "save " + " ".join(list(vectors) + [f"v({net})" for net in snapshot])]
        pre += mismatch.alter_lines(paths, SEED, self.corner.sigma_vt)
        post = [f"print v({net})[length(time)-1]" for net in snapshot]
        def run(text, name):
            return spice.run(text, name, self.corner.workdir, tstop=tstop, vectors=vectors,
                             analysis=analysis, pre=pre, post=post)

        try:
            columns = run(text, name)
        except spice.SimulationError as error:
            message = str(error).lower()
            if "timestep too small" not in message or "method=trap" not in options:
                raise

            # Repeat a failed operating point with a 10 Gohm shunt, which solved
            # the whole deck at ff where 1 Gohm did not for one set of start values
            columns = None
            if "initial timepoint" in message and "rshunt=1e9" in options:
                print(f"  {name} found no operating point, repeated with a 10 Gohm shunt",
                      file=sys.stderr, flush=True)
                shunted = options.replace("rshunt=1e9", "rshunt=1e10")
                text = text.replace(options, shunted)
                options = shunted
                name = f"{name}_shunt"
                try:
                    columns = run(text, name)
                except spice.SimulationError as second:
                    if "timestep too small" not in str(second).lower():
                        raise

            # Repeat once with gear, which the whole transistor deck at ff needed
            # to pass the first feedback edge without a reference edge
            if columns is None:
                print(f"  {name} stopped on its time step, repeated with gear", file=sys.stderr, flush=True)
                text = text.replace(options, options.replace("method=trap", "method=gear"))
                name = f"{name}_gear"
                columns = run(text, name)
        self.runs += 1
        self.last_name = name
        last = {}
        if snapshot:
            log = (self.corner.workdir / f"{name}.log").read_text(errors="replace")
            for net in snapshot:
                match = re.search(rf"^v\({re.escape(net)}\)\[length\(time\)-1\]\s*=\s*(\S+)", log,
                                  re.MULTILINE | re.IGNORECASE)
                if not match:
                    raise spice.SimulationError(f"{name}: no final value of {net}")
                last[net] = float(match.group(1))
        return columns, last

    # Open loop

    def vmid(self):
        """The filter's own vmid: the buffer output on vc with hold high."""
        body = "\n".join([levels(0, hold=True), "Vref refsrc 0 0", f"Xpll {PORTS} tomrel_pll"])
        columns, _ = self.simulate("vmid", open_top(self.top, vmid_only=True), body,
                                   "tran 1n 20n 0 1n", ["v(xpll.vc)"], tstop=20e-9)
        return float(columns["v(xpll.vc)"][-1])

    def open_run(self, name, band, vc, stop, settle, start=None, ffx_inject=0.0, dividers=False,
                 release=None, snapshot=True):
        """Ring frequency, regulator output and ring current with vc forced."""
        nets = self.ring_nets() if snapshot else ()
        ic = dict(start or {})
        forced = ic.pop(OPEN_C1, None)

        # Keep the ring's kickback on vc from the start state
        if start:
            ic["xpll.vc"] = vc + start["xpll.vc"] - forced
        if not start:
            ic[RING_KICK] = 0.0
        if dividers:
            ic.update(self.divider_start())
        body = "\n".join([levels(band, divrstb_release=release), "Vref refsrc 0 0",
                          f"Xpll {PORTS} tomrel_pll", f"Vvc_force {OPEN_C1} 0 {{vc_force}}",
                          initial(ic)])
        vectors = ["v(xpll.ring)", "v(xpll.vl)", "i(v.xpll.vring_meter)"]
        if dividers:
            vectors += ["v(fbclk)", "v(xpll.ck)"]
        columns, last = self.simulate(
            name, open_top(self.top, dividers), body,
            f"tran {OPEN_STEP:.4g} {stop:.6e} 0 {OPEN_STEP:.4g}", vectors, tstop=stop,
            snapshot=nets, params={"vc_force": vc, "ffx_inject": ffx_inject})
        t = columns["time"]
        try:
            edges = measure.swing_edges(t, columns["v(xpll.ring)"], settle, 0.1)
            freq = measure.frequency(edges)
        except ValueError as error:
            raise spice.SimulationError(f"{name}: ring {error}") from None

        # Average over whole ring periods
        span = (edges[0], edges[-1])
        if last:
            last[OPEN_C1] = vc
        result = {"vc": vc, "freq": freq,
                  "vl": measure.time_average(t, columns["v(xpll.vl)"], *span),
                  "current": measure.time_average(t, columns["i(v.xpll.vring_meter)"], *span),
                  "state": last}
        if dividers:
            half = self.corner.vdd / 2
            result["fb"] = measure.rising_edges(t, columns["v(fbclk)"], half)
        print(f"  {name}: vc {vc:.4f} V, {freq / 1e9:.5f} GHz, vl {result['vl']:.4f} V, "
              f"ring {result['current'] * 1e3:.3f} mA", file=sys.stderr, flush=True)
        return result

    def ring_nets(self):
        nets = ["xpll.vl", "xpll.vc", "xpll.ffx", "xpll.vl0", "xpll.isum", "xpll.ring", "xpll.ck", "clkout", "tree"]
        for name, cell in (("xldo", "ldo"), ("xbias", "bias"), ("xvco", "vco"), ("xobuf", "obuf")):
            nets += mismatch.internal_nodes(self.cells, cell, f"xpll.{name}")
        return nets

    def divider_start(self):
        """Prescaler's dynamic nodes and retiming flops, with ck low, for a defined operating point."""
        return {"xpll.ck": 0.0, **{f"xpll.xpre.{node}": 0.0 for node in PRESCALER_START}}

    def search_band(self, vmid):
        """Binary search of the bank at vmid, as the logic will, then the nearer neighbour."""
        results = {}

        def freq(code):
            if code not in results:
                run = self.open_run(f"search_{code}", code, vmid, SEARCH_STOP, SEARCH_SETTLE,
                                    snapshot=False)
                results[code] = run["freq"]
            return results[code]

        code = 0
        for bit in reversed(range(bands.BITS)):
            if freq(code | 1 << bit) >= F_TARGET:
                code |= 1 << bit
        if code < bands.COUNT - 1 and abs(freq(code + 1) - F_TARGET) < abs(freq(code) - F_TARGET):
            code += 1
        return code, freq(code)

    def fit(self, band, vmid, alongside=None):
        """Frequency and ring current against vc and vl, anchored where the ring makes 3.2 GHz.

        The two gain runs start from the same state and run side by side, as
        do the anchor run and alongside(vc_lock, first), whose result is
        returned with the fit.
        """
        first = self.open_run("fit_a", band, vmid, FIRST_SETTLE + MEASURE, FIRST_SETTLE)
        warm = first["state"]
        stop = WARM_SETTLE + MEASURE
        runs = side_by_side({
            "fit_b": lambda loop: loop.open_run("fit_b", band, vmid + VC_STEP, stop, WARM_SETTLE, start=warm),
            "fit_c": lambda loop: loop.open_run("fit_c", band, vmid, stop, WARM_SETTLE, start=warm,
                                                ffx_inject=FFX_PERTURB)}, self)
        second, third = runs["fit_b"], runs["fit_c"]

        # Solve the linear gains, then step to 3.2 GHz along the A-B line
        d_vc = np.array([second["vc"] - first["vc"], third["vc"] - first["vc"]])
        d_vl = np.array([second["vl"] - first["vl"], third["vl"] - first["vl"]])
        d_f = np.array([second["freq"] - first["freq"], third["freq"] - first["freq"]])
        kvc, kvl = np.linalg.solve(np.column_stack([d_vc, d_vl]), d_f)
        slope = d_f[0] / d_vc[0]
        if slope >= 0 or kvc >= 0:
            raise spice.SimulationError("ring frequency does not fall as vc rises")
        vc_lock = first["vc"] + (F_TARGET - first["freq"]) / slope
        if not 0.15 < vc_lock < 0.5:
            raise spice.SimulationError(f"3.2 GHz needs vc = {vc_lock:.3f} V in band {band}")
        works = {"fit_d": lambda loop: loop.open_run("fit_d", band, vc_lock, stop, WARM_SETTLE, start=warm)}
        if alongside:
            works["alongside"] = lambda loop: alongside(loop, vc_lock, first)
        runs = side_by_side(works, self)
        anchor = runs["fit_d"]

        # Refit about the anchor with a square term in vc
        others = (first, second, third)
        rows = [[run["vc"] - anchor["vc"], (run["vc"] - anchor["vc"]) ** 2, run["vl"] - anchor["vl"]]
                for run in others]
        kvc, kvc2, kvl = np.linalg.solve(np.array(rows), [run["freq"] - anchor["freq"] for run in others])
        loads = np.array([[run["vc"] - anchor["vc"], run["vl"] - anchor["vl"]] for run in others])
        gvc, gvl = np.linalg.lstsq(loads, [run["current"] - anchor["current"] for run in others],
                                   rcond=None)[0]
        return {"f0": anchor["freq"], "vc0": anchor["vc"], "vlnom": anchor["vl"], "kvc": kvc,
                "kvc2": kvc2, "kvl": kvl, "i0": anchor["current"], "gvc": gvc, "gvl": gvl,
                "state": anchor["state"], "alongside": runs.get("alongside")}

    def gate_capacitance(self, band, vc):
        """Capacitance of the ring's tuning gate on vc, from an AC run at the operating point."""
        body = "\n".join([levels(band), "Vref refsrc 0 0", f"Xpll {PORTS} tomrel_pll",
                          "Vvc_force xpll.vc 0 dc {vc_force} ac 1"])
        columns, _ = self.simulate("gate", open_top(self.top, gate_only=True), body,
                                   f"ac lin 3 {F_REF:.4g} {3 * F_REF:.4g}", ["imag(i(vvc_force))"],
                                   params={"vc_force": vc, "ffx_inject": 0.0})
        current = columns["imag(i(vvc_force))"]
        return float(np.mean(np.abs(current) / (2 * np.pi * columns["frequency"])))

    def fitted_vl(self, band, fit, cgate):
        """Regulator output with the fitted ring as its load, vc forced at the anchor.

        The fitted ring's steady current and the ring's own edges load the
        regulator differently, so the fitted ring takes its vl reference from
        this run and the settling run starts where the transistor ring would
        make 3.2 GHz.
        """
        # Start the regulator where the anchor run left it, because at ff its
        # operating point does not converge from scratch
        shared = ("xpll.vl", "xpll.vc", "xpll.ffx", "xpll.vl0")
        ic = {net: value for net, value in fit["state"].items()
              if net in shared or net.startswith("xpll.xldo.")}

        # The fitted ring has no kickback, so vc and ffx start at their averages
        ic["xpll.vc"] = fit["vc0"]
        ic["xpll.ffx"] = fit["state"]["xpll.vl0"]
        ic["xpll.xvco.dev"] = -F_TARGET / N_DIV * FIRST_FB
        body = "\n".join([levels(band), "Vref refsrc 0 0", f"Xpll {PORTS} tomrel_pll",
                          f"Vvc_force {OPEN_C1} 0 {{vc_force}}", initial(ic)])
        params = self.fitted_params(fit, cgate, fit["vlnom"])
        params.update({"vc_force": fit["vc0"], "ffx_inject": 0.0})
        columns, _ = self.simulate("fitted_vl", fitted_open_top(self.top), body,
                                   f"tran 10p {FITTED_VL_STOP:.4g} 0 {SETTLE_MAX_STEP:.4g}",
                                   ["v(xpll.vl)"], tstop=FITTED_VL_STOP, params=params,
                                   options=SETTLE_OPTIONS)
        return measure.time_average(columns["time"], columns["v(xpll.vl)"], FITTED_VL_STOP / 2,
                                    FITTED_VL_STOP)

    @staticmethod
    def fitted_params(fit, cgate, vl_reference):
        params = {key: fit[key] for key in ("f0", "vc0", "kvc", "kvc2", "kvl", "i0", "gvc", "gvl")}
        params.update({"vlnom": vl_reference, "fnom": F_TARGET, "ndiv": N_DIV, "cgate": cgate})
        return params

    # Settling run

    def settle(self, band, fit, cgate, vl_reference):
        corner = self.corner
        from model import blocks
        values = blocks.filter_values(corner)
        tau = values["r1"] * values["c1"]
        cycles = int(np.ceil(SETTLE_TAUS * tau / T_REF))
        # End half a cycle after the last edges, where the filter is quiet, so
        # its final state is a fair start for the transistor run
        tstop = FIRST_FB + (cycles + 0.5) * T_REF
        # The fitted divider drives fbclk through the same inverter pair as the
        # reference, so equal source times give equal edges at the detector.
        fb = FIRST_FB + np.arange(cycles + 1) * T_REF
        body = "\n".join([levels(band), ref_source(fb + SETTLE_STEP, tstop),
                          f"Xpll {PORTS} tomrel_pll",
                          initial({"xpll.vc": fit["vc0"], FILTER_C1: fit["vc0"],
                                   "xpll.xvco.dev": -F_TARGET / N_DIV * FIRST_FB,
                                   **{node: corner.vdd for node in PFD_SET}})])
        params = self.fitted_params(fit, cgate, vl_reference)
        print(f"  settling run, {cycles} reference cycles", file=sys.stderr, flush=True)
        columns, last = self.simulate(
            "settle", fitted_top(self.top), body,
            f"tran 10p {tstop:.6e} 0 {SETTLE_MAX_STEP:.4g}",
            ["v(refclk)", "v(fbclk)", "v(xpll.vc)", "v(xpll.vl)"], tstop=tstop,
            snapshot=SETTLED_NETS, params=params, options=SETTLE_OPTIONS)
        t = columns["time"]
        half = corner.vdd / 2
        ref = measure.rising_edges(t, columns["v(refclk)"], half)
        fb = measure.rising_edges(t, columns["v(fbclk)"], half)
        ref_times, errors = measure.phase_errors(ref, fb)
        write_errors(corner.workdir / SETTLE_FILE, ref_times, errors)
        return errors, last, columns

    def charge_balance(self, band, lock, cgate):
        """Static phase offset: the phase error at which the pump's net charge per cycle is zero.

        C1 is forced to the lock point, so every cycle sees the same vc. The
        reference steps through the delays in groups of cycles, and the last
        cycle of each group is measured, once the pump's own nodes have
        followed the new delay. lock gives vc0, vlnom and an open ring's
        state, whose vl0 ties the filter's R_HF.
        """
        corner = self.corner
        count = BALANCE_CYCLES * len(BALANCE_DELAYS)
        tstop = BALANCE_FIRST + (count - 0.5) * T_REF + 1e-9
        fb = BALANCE_FIRST + np.arange(count) * T_REF
        delays = np.repeat(BALANCE_DELAYS, BALANCE_CYCLES)
        body = "\n".join([levels(band), ref_source(fb + delays, tstop), f"Xpll {PORTS} tomrel_pll",
                          f"Vc1_force {FILTER_C1} 0 {{vc_force}}",
                          initial({"xpll.vc": lock["vc0"], "xpll.xvco.dev": -F_TARGET / N_DIV * BALANCE_FIRST,
                                   **{node: corner.vdd for node in PFD_SET}})])

        # Hold the fitted ring at exactly the reference rate, with no load on vl
        still = {"f0": F_TARGET, "vc0": lock["vc0"], "kvc": 0.0, "kvc2": 0.0, "kvl": 0.0, "i0": 0.0,
                 "gvc": 0.0, "gvl": 0.0}
        params = self.fitted_params(still, cgate, lock["vlnom"])
        params.update({"vc_force": lock["vc0"], "vl_force": lock["vlnom"], "vl0_force": lock["state"]["xpll.vl0"]})
        print(f"  charge balance at vc {lock['vc0']:.4f} V, {count} reference cycles", file=sys.stderr, flush=True)
        columns, _ = self.simulate("balance", balance_top(self.top), body,
                                   f"tran 10p {tstop:.6e} 0 {SETTLE_MAX_STEP:.4g}",
                                   ["v(refclk)", "v(fbclk)", "i(v.xpll.vpump_probe)"], tstop=tstop,
                                   params=params, options=SETTLE_OPTIONS)
        t = columns["time"]
        half = corner.vdd / 2
        ref = measure.rising_edges(t, columns["v(refclk)"], half)
        fb_edges = measure.rising_edges(t, columns["v(fbclk)"], half)
        ref_times, errors = measure.phase_errors(ref, fb_edges)
        if errors.size != count:
            raise spice.SimulationError(f"balance: {errors.size} phase errors, {count} expected")
        charges = measure.charge_per_cycle(t, columns["i(v.xpll.vpump_probe)"], ref_times, T_REF)
        print("  cycle  phase error (ps)  pump charge (fC)", file=sys.stderr)
        for index, (error, charge) in enumerate(zip(errors, charges)):
            print(f"  {index:5d}  {error * 1e12:16.3f}  {charge * 1e15:16.4f}", file=sys.stderr)
        last = np.arange(BALANCE_CYCLES - 1, count, BALANCE_CYCLES)
        try:
            offset = measure.zero_charge_error(errors[last], charges[last])
        except ValueError as error:
            raise spice.SimulationError(f"balance: {error}") from None
        return offset

    def measure_reference_delay(self):
        """Delay of the bench's reference driver, from a short run of the fixture alone."""
        body = ref_source([1e-9], 3e-9)
        text = spice.deck(self.corner, "reference driver", "\n".join([FIXTURE, body, OPTIONS]))
        text = text.replace(f".include {self.corner.netlist}\n", "")
        columns = spice.run(text, "reference", self.corner.workdir, tstop=3e-9,
                            vectors=["v(refsrc)", "v(refclk)"], analysis="tran 1p 3n 0 1p")
        half = self.corner.vdd / 2
        src = measure.rising_edges(columns["time"], columns["v(refsrc)"], half)
        ref = measure.rising_edges(columns["time"], columns["v(refclk)"], half)
        if len(src) != 1 or len(ref) != 1:
            raise spice.SimulationError("reference driver gave no single edge")
        self.reference_delay = float(ref[0] - src[0])
        return self.reference_delay

    # Transistors

    def start_state(self, ring_state, settled):
        ic = kicked_start(ring_state, settled)
        ic.update({node: self.corner.vdd for node in PFD_SET})
        ic.update(self.divider_start())

        # Hold vt where the open-loop runs forced it, as the centring path
        # does with track low
        ic["xpll.vt"] = spice.vt_preset(self.corner.vdd)
        return ic

    def closed(self, name, band, ic, ref_edges, tstop):
        body = "\n".join([levels(band, divrstb_release=T_RELEASE), ref_source(ref_edges, tstop),
                          f"Xpll {PORTS} tomrel_pll", initial(ic)])
        vectors = ["v(refclk)", "v(fbclk)", "v(clkout)", "v(xpll.ck)", "v(xpll.vc)",
                   "i(vdd)", "i(v.xpll.vpump_probe)"]
        # A whole deck that needed gear once needs it again, so later runs
        # start with gear rather than repeat a long trap run that stops
        columns, _ = self.simulate(name, transistor_top(self.top), body,
                                   f"tran 2p {tstop:.6e} 0 {MAX_STEP:.4g}", vectors, tstop=tstop,
                                   options=self.closed_options)
        if self.last_name.endswith("_gear"):
            self.closed_options = CLOSED_OPTIONS.replace("method=trap", "method=gear")
        return columns

    def predict(self, name, band, ic):
        """First feedback edge of the whole transistor loop, with no reference edge yet, and its ring frequency.

        The run starts from exactly the state of the transistor run, so the
        first feedback edge lands where it will land there. The ring is timed
        over whole prescaler periods, because the prescaler's load changes
        from one ring cycle to the next.
        """
        tstop = T_RELEASE + N_DIV / F_TARGET + PREDICT_AFTER
        columns = self.closed(name, band, ic, [], tstop)
        t = columns["time"]
        half = self.corner.vdd / 2
        fb = measure.rising_edges(t, columns["v(fbclk)"], half)
        fb = fb[fb > T_RELEASE]
        if len(fb) < 1:
            raise spice.SimulationError(f"{name}: no feedback edge")
        ck = measure.rising_edges(t, columns["v(xpll.ck)"], half)
        ck = ck[(ck > CLOSED_FROM) & (ck < fb[0] - CLOSED_GUARD)]
        periods = (ck.size - 1) // 4 * 4
        if periods < 16:
            raise spice.SimulationError(f"{name}: {ck.size} ring edges before the first feedback edge")
        freq = periods / (ck[periods] - ck[0])
        print(f"  {name}: first fbclk edge {fb[0] * 1e9:.4f} ns, ring {freq / 1e9:.5f} GHz",
              file=sys.stderr, flush=True)
        return fb[0], freq

    def transistor(self, band, ic, first_fb, step, cycles, step_cycle, name="transistor"):
        """The whole loop on transistors in lock at start_error, the reference stepped early at step_cycle."""
        tstop = first_fb + cycles * T_REF + 0.4e-9
        index = np.arange(cycles + 1)
        edges = (first_fb + index * T_REF - self.start_error - self.reference_delay
                 - np.where(index >= step_cycle, step, 0.0))
        print(f"  {name} run, {cycles} reference cycles", file=sys.stderr, flush=True)
        return self.closed(name, band, ic, edges, tstop)


def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(u.ru_utime + u.ru_stime for u in usage)


def write_errors(path, ref_times, errors, early=None):
    """Write the phase error of each reference cycle, and how far the reference was moved early."""
    columns = ["cycle", "time_s", "error_ps"]
    values = [range(len(errors)), ref_times, np.asarray(errors) * 1e12]
    if early is not None:
        columns.append("reference_early_ps")
        values.append(np.asarray(early) * 1e12)
    rows = [(index, *(float(column[index]) for column in values[1:])) for index in values[0]]
    tables.write_table(path, columns, rows)
    print(f"  phase errors written to {path}", file=sys.stderr, flush=True)


def shared_stages(loop, with_balance=True):
    """vmid, band, ring fit, gate capacitance, reference delay and charge-balance offset."""
    corner = loop.corner
    print(f"loop bench at {corner.name}: vmid and band search", file=sys.stderr, flush=True)
    vmid = loop.vmid()
    print(f"  vmid {vmid:.4f} V", file=sys.stderr, flush=True)
    band, f_band = loop.search_band(vmid)

    # Fit the ring, and beside its anchor run find the charge-balance offset
    # at the same vc, which the anchor run does not change
    def balance(balance_loop, vc_lock, first):
        cgate = balance_loop.gate_capacitance(band, vc_lock)
        lock = {"vc0": vc_lock, "vlnom": first["vl"], "state": first["state"]}
        return {"cgate": cgate, "offset": balance_loop.charge_balance(band, lock, cgate)}

    print(f"  ring fit in band {band}", file=sys.stderr, flush=True)
    fit = loop.fit(band, vmid, alongside=balance if with_balance else None)
    if with_balance:
        cgate, offset = fit["alongside"]["cgate"], fit["alongside"]["offset"]
        print(f"  charge-balance offset {offset * 1e12:.3f} ps", file=sys.stderr, flush=True)
    else:
        cgate, offset = loop.gate_capacitance(band, fit["vc0"]), None
    reference_delay = loop.measure_reference_delay()
    return {"vmid": vmid, "band": band, "f_band": f_band, "fit": fit, "cgate": cgate,
            "reference_delay": reference_delay, "offset": offset}


def settling_branch(loop, shared, model_params=True):
    """Fitted ring's vl reference, the settling run, and the model's block parameters."""
    band, fit, cgate = shared["band"], shared["fit"], shared["cgate"]
    vl_fitted = loop.fitted_vl(band, fit, cgate)
    print(f"  regulator under the fitted ring: vl {vl_fitted:.5f} V, "
          f"{(vl_fitted - fit['vlnom']) * 1e3:+.3f} mV from the ring's own", file=sys.stderr, flush=True)
    errors, settled, _ = loop.settle(band, fit, cgate, vl_fitted)
    result = {"vl_fitted": vl_fitted, "errors": errors, "settled": settled,
              "lock": measure.lock_error(errors, LOCK_CYCLES), "settled_error": measure.settled_value(errors)}
    if model_params:
        from model import blocks
        print("  block runs for the model's step response", file=sys.stderr, flush=True)
        result["params"] = blocks.loop_params(loop.corner, N_DIV, band, settled["xpll.vc"])
    return result


def start_in_lock(loop, shared, lock, start_error):
    """Whole-deck start at the lock point's vc and C1, trimmed to the transistor ring, and its first edge."""
    band, fit = shared["band"], shared["fit"]
    loop.reference_delay = shared["reference_delay"]
    loop.start_error = start_error

    # Trim the lock point's vc to the transistor ring, then predict the first
    # feedback edge from the ring's state at that vc
    check = loop.open_run("preset", band, lock["xpll.vc"], PRESET_STOP, PRESET_SETTLE, start=fit["state"])
    shift = (check["freq"] - F_TARGET) / -fit["kvc"]
    ic = loop.start_state(check["state"], lock)
    for net in ("xpll.vc", FILTER_C1):
        ic[net] += shift
    first_fb, f_closed = loop.predict("predict", band, ic)

    # Trim again to the whole deck's own ring, whose dividers and filter load
    # it differently, and move the first edge by the same fraction
    closed_shift = (f_closed - F_TARGET) / -fit["kvc"]
    for net in ("xpll.vc", FILTER_C1):
        ic[net] += closed_shift
    first_fb *= f_closed / F_TARGET
    figures = {"preset_error_pct": (check["freq"] / F_TARGET - 1) * 100, "preset_trim_mv": shift * 1e3,
               "closed_deck_error_pct": (f_closed / F_TARGET - 1) * 100, "closed_trim_mv": closed_shift * 1e3}
    return ic, first_fb, figures


def transistor_branch(loop, shared):
    """Ten cycles of the whole transistor loop started in lock at the charge-balance offset."""
    corner = loop.corner
    band, fit = shared["band"], shared["fit"]
    half = corner.vdd / 2
    offset = shared["offset"]
    lock = {"xpll.vc": fit["vc0"], FILTER_C1: fit["vc0"]}
    ic, first_fb, figures = start_in_lock(loop, shared, lock, offset)
    figures = {"charge_balance_offset_ps": offset * 1e12, **figures}

    # Five cycles in lock, then the reference steps early for five more
    columns = loop.transistor(band, ic, first_fb, CHECK_STEP, CHECK_CYCLES, STEP_CYCLE)
    t = columns["time"]
    ref = measure.rising_edges(t, columns["v(refclk)"], half)
    fb = measure.rising_edges(t, columns["v(fbclk)"], half)
    fb = fb[fb > T_RELEASE]
    ref_times, errors = measure.phase_errors(ref, fb)
    if errors.size < CHECK_CYCLES + 1:
        raise spice.SimulationError(f"{errors.size} phase errors in the transistor run")
    print("  cycle  phase error (ps)", file=sys.stderr)
    for index, error in enumerate(errors):
        print(f"  {index:5d}  {error * 1e12:9.3f}", file=sys.stderr)
    early = np.where(np.arange(errors.size) >= STEP_CYCLE, CHECK_STEP, 0.0)
    write_errors(corner.workdir / TRANSISTOR_FILE, ref_times, errors, early)
    figures["predicted_first_fb_error_ps"] = (fb[0] - first_fb) * 1e12

    # Count the ring cycles in every feedback period
    ck = measure.rising_edges(t, columns["v(xpll.ck)"], half)
    figures["count_errors"] = measure.count_errors(ck, fb, N_DIV, CHECK_CYCLES)

    # Judge the cycles in lock against the offset they started at
    locked = errors[:STEP_CYCLE] - offset
    largest = np.max(np.abs(locked))
    figures["start_from_settled_ps"] = locked[0] * 1e12
    figures["largest_from_settled_ps"] = largest * 1e12
    # Fit the spur and its floor over the five locked periods, both ends clear of the pump's pulses
    t_from, t_step = ref_times[0] - SPUR_LEAD * T_REF, ref_times[STEP_CYCLE] - 0.5 * T_REF
    if t_from < T_RELEASE:
        raise spice.SimulationError(f"the locked record would start at {t_from * 1e9:.2f} ns, "
                                    f"before the dividers' release")
    out = measure.rising_edges(t, columns["v(clkout)"], half)
    locked_out = out[(out > t_from) & (out < t_step)]
    spur = measure.spur_dbc(locked_out, F_REF, F_TARGET, trend=3)
    figures["spur_floor_dbc"] = measure.spur_floor_dbc(locked_out, F_REF, F_TARGET, trend=3)
    if largest <= SPREAD_LIMIT:
        figures["spur_dbc"] = spur
    else:
        print(f"spur not given: the run in lock moved {largest * 1e12:.2f} ps from its start offset "
              f"(its spur would read {spur:.2f} dBc)", file=sys.stderr)
    figures["power_mw"] = measure.power_mw(t, columns["i(vdd)"], corner.vdd, t_from, t[-1])

    # Judge the correction after the step against the last cycle before it
    baseline = errors[STEP_CYCLE - 1]
    response = measure.step_response(errors, STEP_CYCLE)
    figures["locked_drift_ps_per_cycle"] = np.polyfit(np.arange(STEP_CYCLE), errors[:STEP_CYCLE], 1)[0] * 1e12
    charges = measure.charge_per_cycle(t, columns["i(v.xpll.vpump_probe)"],
                                       ref_times[STEP_CYCLE:CHECK_CYCLES], T_REF)
    wrong, judged = measure.sign_errors(errors[STEP_CYCLE:CHECK_CYCLES], baseline, charges, SIGN_DEAD_BAND)
    figures["step_ps"] = response[0] * 1e12
    figures["sign_errors"] = wrong
    figures["sign_cycles_judged"] = judged
    return {"figures": figures, "response": response}


def run_branch(name, work, conn):
    """Body of one branch's child process: its own folder, its figures sent back, nothing on stdout."""
    sys.stdout = sys.stderr
    started = time.monotonic()
    try:
        result = work()
    except Exception as error:  # every failure, so the parent can name it
        print(f"  {name} branch failed: {error}", file=sys.stderr, flush=True)
        conn.send({"error": f"{type(error).__name__}: {error}"})
        conn.close()
        sys.exit(1)
    result["cpu_s"] = cpu_seconds()
    result["wall_s"] = time.monotonic() - started
    conn.send(result)
    conn.close()


def run_side_by_side(works):
    """Start each branch as a child process, then wait for every one of them.

    Every child is joined, so RUSAGE_CHILDREN holds its CPU and that of each
    ngspice run it waited for.
    """
    context = multiprocessing.get_context("fork")
    sys.stdout.flush()
    sys.stderr.flush()
    children = {}
    for name, work in works.items():
        receiver, sender = context.Pipe(duplex=False)
        process = context.Process(target=run_branch, args=(name, work, sender), name=name)
        process.start()
        sender.close()
        children[name] = (process, receiver)
    results = {}
    for name, (process, receiver) in children.items():
        try:
            result = receiver.recv()
        except EOFError:
            result = {}
        process.join()
        if "error" not in result and process.exitcode != 0:
            result = {"error": f"ended with exit code {process.exitcode} and no result"}
        results[name] = result
    return results


def branch_loop(loop, folder):
    """A copy of the bench that runs its ngspice decks in its own subfolder."""
    corner = dataclasses.replace(loop.corner, workdir=loop.corner.workdir / folder)
    corner.workdir.mkdir(parents=True, exist_ok=True)
    branch = Loop(corner)
    branch.cells = loop.cells
    return branch


def side_by_side(works, loop):
    """Run each work on its own copy of loop, in a subfolder of its name; fail on the first failure."""
    results = run_side_by_side({name: (lambda work=work, name=name: {"value": work(branch_loop(loop, name))})
                                for name, work in works.items()})
    for name, result in results.items():
        if "error" in result:
            raise spice.SimulationError(f"{name}: {result['error']}")
    return {name: result["value"] for name, result in results.items()}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["model", "loop", "loop-long"])
    mode = parser.parse_args().mode
    if mode == "model":
        spice.run_in_background()
        from model import bench
        bench.main()
        return
    corner = spice.Corner.from_env()
    loop = Loop(corner)
    shared = shared_stages(loop, with_balance=mode == "loop")
    if mode == "loop-long":
        long_run(loop, shared)
        return

    # Run the settling run and the transistor cycles side by side
    settling, transistor = branch_loop(loop, "settling"), branch_loop(loop, "transistor")
    print("  settling and transistor branches side by side", file=sys.stderr, flush=True)
    results = run_side_by_side({"settling": lambda: settling_branch(settling, shared),
                                "transistor": lambda: transistor_branch(transistor, shared)})
    failed = {name: result["error"] for name, result in results.items() if "error" in result}
    for name, result in results.items():
        if "error" not in result:
            print(f"  {name} branch: {result['wall_s'] / 60:.1f} minutes, {result['cpu_s']:.1f} CPU-s",
                  file=sys.stderr, flush=True)

    fit = shared["fit"]
    print(f"band = {shared['band']}")
    print(f"vmid_v = {shared['vmid']:.5f}")
    print(f"kvco_ghz_per_v = {-fit['kvc'] / 1e9:.4f}")
    print(f"kvl_ghz_per_v = {fit['kvl'] / 1e9:.4f}")
    print(f"ring_ma = {fit['i0'] * 1e3:.4f}")
    print(f"tuning_gate_ff = {shared['cgate'] * 1e15:.2f}")

    settled = results["settling"]
    if "error" not in settled:
        print(f"fitted_vl_offset_mv = {(settled['vl_fitted'] - fit['vlnom']) * 1e3:.3f}")
        print(f"settle_step_ps = {(settled['errors'][0] - settled['settled_error']) * 1e12:.2f}")
        print(f"settled_error_ps = {settled['settled_error'] * 1e12:.3f}")
        print(f"lock_error_ps = {settled['lock'] * 1e12:.3f}")
        print(f"vc_settled_v = {settled['settled']['xpll.vc']:.5f}")
        print(f"vc_lock_from_settled_mv = {(fit['vc0'] - settled['settled']['xpll.vc']) * 1e3:.3f}")
        print(f"settling_branch_cpu_s = {settled['cpu_s']:.1f}")

    cycles = results["transistor"]
    if "error" not in cycles:
        figures = cycles["figures"]
        print(f"charge_balance_offset_ps = {figures['charge_balance_offset_ps']:.3f}")
        if "error" not in settled:
            difference = figures["charge_balance_offset_ps"] - settled["settled_error"] * 1e12
            print(f"offset_from_settled_ps = {difference:.3f}")
            if abs(difference) > BALANCE_AGREEMENT * 1e12:
                print(f"charge-balance offset is {difference:.2f} ps from the settled error, "
                      f"more than {BALANCE_AGREEMENT * 1e12:.0f} ps", file=sys.stderr)
        formats = {"preset_error_pct": ".4f", "preset_trim_mv": ".4f", "closed_deck_error_pct": ".4f",
                   "closed_trim_mv": ".4f", "predicted_first_fb_error_ps": ".3f", "count_errors": "d",
                   "start_from_settled_ps": ".3f", "largest_from_settled_ps": ".3f", "spur_dbc": ".2f",
                   "spur_floor_dbc": ".2f",
                   "power_mw": ".3f", "locked_drift_ps_per_cycle": ".3f", "step_ps": ".3f",
                   "sign_errors": "d", "sign_cycles_judged": "d"}
        for name, form in formats.items():
            if name in figures:
                print(f"{name} = {figures[name]:{form}}")
        print(f"transistor_branch_cpu_s = {cycles['cpu_s']:.1f}")

    # Compare the model's response to the same step
    if not failed:
        from model import loop as loop_model
        response = cycles["response"]
        predicted = loop_model.phase_step_errors(settled["params"], -CHECK_STEP, response.size)
        print("  cycle  transistor  model (ps after the step)", file=sys.stderr)
        for index, (measured, modelled) in enumerate(zip(response, predicted)):
            print(f"  {index:5d}  {measured * 1e12:10.3f}  {modelled * 1e12:6.3f}", file=sys.stderr)
        print(f"agree_pct = {measure.agreement_pct(response, predicted, CHECK_STEP):.2f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    if failed:
        for name, reason in failed.items():
            print(f"loop bench failed in the {name} branch: {reason}", file=sys.stderr)
        sys.exit(1)


def long_run(loop, shared):
    """The whole transistor loop from the settled state after a 50 ps step, for make loop-long."""
    settled = settling_branch(loop, shared, model_params=False)
    print(f"settled_error_ps = {settled['settled_error'] * 1e12:.3f}")
    print(f"lock_error_ps = {settled['lock'] * 1e12:.3f}")
    lock = {net: settled["settled"][net] for net in ("xpll.vc", FILTER_C1)}
    ic, first_fb, figures = start_in_lock(loop, shared, lock, settled["settled_error"])
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    columns = loop.transistor(shared["band"], ic, first_fb, LONG_STEP, LONG_CYCLES, 0, name="long")
    half = loop.corner.vdd / 2
    t = columns["time"]
    ref = measure.rising_edges(t, columns["v(refclk)"], half)
    fb = measure.rising_edges(t, columns["v(fbclk)"], half)
    _, errors = measure.phase_errors(ref, fb[fb > T_RELEASE])
    for index, error in enumerate(errors):
        print(f"  {index:5d}  {error * 1e12:9.3f}", file=sys.stderr)
    print(f"step_ps = {(errors[0] - settled['settled_error']) * 1e12:.3f}")
    print(f"long_lock_error_ps = {measure.lock_error(errors, LOCK_CYCLES) * 1e12:.3f}")
    print(f"long_settled_error_ps = {measure.settled_value(errors) * 1e12:.3f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as err:
        print(f"loop bench failed: {err}", file=sys.stderr)
        sys.exit(1)
