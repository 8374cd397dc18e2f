# Transistor loop bench

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import measure, mismatch, spice  # noqa: E402

SEED = "loop"
F_REF = 100e6
F_TARGET = 3.2e9
RATIO_CODE = 4                    # M = 8, N = 32
N_DIV = 4 * (RATIO_CODE + 4)
VMID = 0.325
VC_PRESET = (0.30, 0.35)          # open-loop points around vmid
PHASE_STEP = 50e-12
T_RELEASE = 12e-9                 # divider reset release
RING_SETTLED = 8e-9               # ring and regulator settled after the kick
SEARCH_STOP = 16e-9               # band search runs
CYCLES_AFTER_STEP = 50
LOCK_CYCLES = 20
MAX_STEP = 5e-12                  # over 60 points a ring cycle
RING_KICK = "xpll.xvco.s1"        # first stage output, pulled low at the start
FILTER_C1 = "xpll.xlpf.nc1"       # R1-C1 node of the loop filter

# The PFD's set nodes are dynamic and have no DC value of their own, so the
# operating point starts them precharged, as they are between edges.
PFD_SET = ("xpll.xpfd.xup.set", "xpll.xpfd.xdn.set")

# ngspice's default charge tolerance exceeds the charge on the smallest nodes,
# and trap then rings on the reference input. At ff the operating point only
# converges with a 1 Gohm shunt on every node, which draws under a nanoampere.
OPTIONS = ".option method=trap chgtol=1e-18 rshunt=1e9"

FIXTURE = """
* supplies: the IP's own, and the bench's for its drivers
Vdd vdd 0 {vdd}
Vbench vddb 0 {vdd}

* reference through 100 ohm and an inverter pair
Rref_src refsrc refin 100
Nref_p1 refmid refin vddb vddb pmos_lvt l=20n nfin=4
Nref_n1 refmid refin 0 0 nmos_lvt l=20n nfin=4
Nref_p2 refclk refmid vddb vddb pmos_lvt l=20n nfin=4
Nref_n2 refclk refmid 0 0 nmos_lvt l=20n nfin=4

* clock-tree root on clkout
Ctree_near clkout 0 0.3p
Rtree clkout tree 25
Ctree_far tree 0 0.7p
"""


def levels(band):
    lines = []
    for bit in range(6):
        level = "{vdd}" if band >> bit & 1 else "0"
        lines.append(f"Vband{bit} band{bit} 0 {level}")
    for bit in range(3):
        level = "{vdd}" if RATIO_CODE >> bit & 1 else "0"
        lines.append(f"Vratio{bit} ratio{bit} 0 {level}")
    for name in ("ff_en", "en", "oe"):
        lines.append(f"V{name} {name} 0 {{vdd}}")
    lines.append("Vhold hold 0 0")
    lines.append(f"Vdivrstb divrstb 0 PWL(0 0 {T_RELEASE:.4g} 0 {T_RELEASE + 20e-12:.4g} {{vdd}})")
    return "\n".join(lines)


def ref_source(edges, tstop):
    """PWL reference with rising edges at the given times and 50% duty, 20 ps edges."""
    points = [(0.0, 0.0)]
    half = 0.5 / F_REF
    for edge in edges:
        if edge - 10e-12 <= points[-1][0] or edge + half + 10e-12 > tstop + half:
            continue
        points += [(edge - 10e-12, 0.0), (edge + 10e-12, "vdd"),
                   (edge + half - 10e-12, "vdd"), (edge + half + 10e-12, 0.0)]
    if len(points) == 1:
        points.append((tstop, 0.0))
    text = " ".join(f"{t:.6e} {{vdd}}" if v == "vdd" else f"{t:.6e} 0" for t, v in points)
    return f"Vref refsrc 0 PWL({text})"


PORTS = ("vdd 0 refclk ibias band0 band1 band2 band3 band4 band5 ratio0 ratio1 ratio2 "
         "ff_en hold en oe divrstb clkout fbclk")


def top_text(open_loop):
    text = (ROOT / "blocks" / "tomrel_pll.sp").read_text()
    if open_loop:
        # Bring vc out as a port so the bench can force it; the instance paths,
        # and so every device's mismatch, stay those of the closed loop.
        text = text.replace(".subckt tomrel_pll ", ".subckt tomrel_pll_open vc ", 1)
        text = text.replace(".ends tomrel_pll", ".ends tomrel_pll_open")
    return text


def write_top(corner, open_loop):
    name = "tomrel_pll_open.sp" if open_loop else "tomrel_pll.sp"
    path = corner.workdir / name
    path.write_text(top_text(open_loop))
    return path


def alters(corner, body, top_path):
    paths = mismatch.device_paths(corner.cells() + top_path.read_text(), body)
    return mismatch.alter_lines(paths, SEED, corner.sigma_vt)


def open_loop(corner, band, vc, ref_edges, tstop):
    """Ring frequency, fbclk and reference edges with vc forced."""
    top = write_top(corner, True)
    body = "\n".join([
        FIXTURE, spice.ibias_source("ibias", corner), levels(band),
        ref_source(ref_edges, tstop),
        f"Vvc vc 0 {vc}",
        f"Xpll vc {PORTS} tomrel_pll_open",
        f".ic v({RING_KICK})=0 " + " ".join(f"v({node})={{vdd}}" for node in PFD_SET),
        OPTIONS,
    ])
    text = spice.deck(corner, f"open loop vc={vc}", body, extra_includes=[top])
    name = f"open_{band}_{int(round(vc * 1000))}"
    vectors = ["v(xpll.ck)", "v(fbclk)", "v(refclk)", "v(refsrc)"]
    columns = spice.run(
        text, name, corner.workdir, tstop=tstop, vectors=vectors,
        analysis=f"tran 2p {tstop:.6e} 0 {MAX_STEP:.6e}",
        pre=["save " + " ".join(vectors)] + alters(corner, body, top))
    t = columns["time"]
    half = corner.vdd / 2
    ck = measure.rising_edges(t, columns["v(xpll.ck)"], half)
    ck = ck[(ck > RING_SETTLED) & (ck < tstop - 0.5e-9)]
    return {
        "freq": measure.frequency(ck),
        "fb": measure.rising_edges(t, columns["v(fbclk)"], half),
        "ref": measure.rising_edges(t, columns["v(refclk)"], half),
        "src": measure.rising_edges(t, columns["v(refsrc)"], half),
    }


def preset_run(corner, band, vc):
    """Open-loop run long enough for the divider's first two edges."""
    run = open_loop(corner, band, vc, [5e-9], T_RELEASE + 2.4 / F_REF)
    fb = run["fb"][run["fb"] > T_RELEASE]
    if len(fb) < 2 or len(run["ref"]) < 1 or len(run["src"]) < 1:
        raise spice.SimulationError(f"open loop at vc={vc}: no fbclk or reference edge")
    run["first_fb"] = fb[0]
    run["ref_delay"] = run["ref"][0] - run["src"][0]
    return run


def search_band(corner):
    """Binary search of the bank at vmid on the open-loop netlist, as the logic would."""
    code = 0
    results = {}

    def freq(trial):
        if trial not in results:
            results[trial] = open_loop(corner, trial, VMID, [], SEARCH_STOP)["freq"]
            print(f"  band {trial}: {results[trial] / 1e9:.4f} GHz at vmid", file=sys.stderr)
        return results[trial]

    for bit in reversed(range(6)):
        trial = code | 1 << bit
        if freq(trial) >= F_TARGET:
            code = trial
    if code < 63 and abs(freq(code + 1) - F_TARGET) < abs(freq(code) - F_TARGET):
        code += 1
    return code


def closed_loop(corner, band, vc_preset, first_fb, ref_delay):
    tstop = first_fb + CYCLES_AFTER_STEP / F_REF + 0.3e-9
    targets = first_fb + PHASE_STEP + np.arange(CYCLES_AFTER_STEP + 1) / F_REF
    top = write_top(corner, False)
    body = "\n".join([
        FIXTURE, spice.ibias_source("ibias", corner), levels(band),
        ref_source(targets - ref_delay, tstop),
        f"Xpll {PORTS} tomrel_pll",
        f".ic v(xpll.vc)={vc_preset:.6f} v({FILTER_C1})={vc_preset:.6f} v({RING_KICK})=0 "
        + " ".join(f"v({node})={{vdd}}" for node in PFD_SET),
        OPTIONS,
    ])
    text = spice.deck(corner, "closed loop", body, extra_includes=[top])
    vectors = ["v(refclk)", "v(fbclk)", "v(clkout)", "v(xpll.ck)", "v(xpll.vc)", "i(vdd)"]
    columns = spice.run(
        text, "closed", corner.workdir, tstop=tstop, vectors=vectors,
        analysis=f"tran 2p {tstop:.6e} 0 {MAX_STEP:.6e}",
        pre=["save " + " ".join(vectors)] + alters(corner, body, top))
    return columns, tstop


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["loop"])
    parser.parse_args()
    corner = spice.Corner.from_env()

    print(f"loop bench at {corner.name}: band search", file=sys.stderr)
    band = search_band(corner)

    print(f"  preset from two open-loop runs in band {band}", file=sys.stderr)
    runs = [preset_run(corner, band, vc) for vc in VC_PRESET]
    (v1, v2), (r1, r2) = VC_PRESET, runs
    slope = (r2["freq"] - r1["freq"]) / (v2 - v1)
    if slope >= 0:
        raise spice.SimulationError("ring frequency does not fall as vc rises")
    vc_preset = v1 + (F_TARGET - r1["freq"]) / slope
    share = (vc_preset - v1) / (v2 - v1)
    first_fb = r1["first_fb"] + share * (r2["first_fb"] - r1["first_fb"])
    ref_delay = 0.5 * (r1["ref_delay"] + r2["ref_delay"])

    print(f"  closed loop from vc = {vc_preset:.4f} V", file=sys.stderr)
    columns, _ = closed_loop(corner, band, vc_preset, first_fb, ref_delay)
    t = columns["time"]
    half = corner.vdd / 2
    ref = measure.rising_edges(t, columns["v(refclk)"], half)
    fb = measure.rising_edges(t, columns["v(fbclk)"], half)
    fb = fb[fb > first_fb - 1e-9]
    _, errors = measure.phase_errors(ref, fb)
    lock = measure.lock_error(errors, LOCK_CYCLES)

    # ngspice may end a few femtoseconds short of tstop, so the window ends at the last point
    t_end = t[-1]
    t_from = t_end - LOCK_CYCLES / F_REF
    out = measure.rising_edges(t, columns["v(clkout)"], half)
    out = out[out > t_from]
    spur = measure.spur_dbc(out, F_REF, F_TARGET)
    power = measure.power_mw(t, columns["i(vdd)"], corner.vdd, t_from, t_end)

    ck = measure.rising_edges(t, columns["v(xpll.ck)"], half)
    early = ck[(ck > first_fb - 1 / F_REF) & (ck < first_fb)]
    preset_error = (measure.frequency(early) / F_TARGET - 1) * 100
    final = measure.frequency(out)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"band = {band}")
    print(f"vc_preset_v = {vc_preset:.5f}")
    print(f"kvco_open_ghz_per_v = {-slope / 1e9:.4f}")
    print(f"preset_error_pct = {preset_error:.4f}")
    print(f"step_ps = {errors[0] * 1e12:.2f}")
    print(f"lock_error_ps = {lock * 1e12:.3f}")
    print(f"final_error_ps = {errors[-1] * 1e12:.3f}")
    print(f"fout_ghz = {final / 1e9:.5f}")
    print(f"vc_final_v = {columns['v(xpll.vc)'][-1]:.5f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"power_mw = {power:.3f}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as err:
        print(f"loop bench failed: {err}", file=sys.stderr)
        sys.exit(1)
