#!/usr/bin/env python3
# Feed-forward cancellation bench

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from model import measure, mismatch, spice, tone

F_REF = 100e6
VC_HOLD = 0.325
INJECT_AMPS = 0.35e-6
INJECT_OHMS = 1e6
F_TARGET = 3.2e9
SEARCH_STOP = 14e-9
SEARCH_SETTLED = 6e-9
STEP = 6e-12
SETTLE = 60e-9
PERIODS = 20
SENSE_POLE = 400e6
SENSE_C = 1 / (2 * np.pi * SENSE_POLE * 1e3)
TOGGLE_FALL = 40e-9
TOGGLE_RISE = 120e-9
TOGGLE_STOP = 200e-9
SMOOTH = 1e-9


def logic_driver(name, node, levels):
    """A bench pulse source with 20 ps edges, 100 ohm and an inverter pair."""
    knots = " ".join(f"{t:.6g} {v:.6g}" for t, v in levels)
    return (f"V{name} {name}_src 0 pwl({knots})\n"
            f"R{name} {name}_src {name}_a 100\n"
            f"N{name}1p {name}_b {name}_a vdd vdd pmos_lvt l=20n nfin=2\n"
            f"N{name}1n {name}_b {name}_a 0 0 nmos_lvt l=20n nfin=1\n"
            f"N{name}2p {node} {name}_b vdd vdd pmos_lvt l=20n nfin=4\n"
            f"N{name}2n {node} {name}_b 0 0 nmos_lvt l=20n nfin=2\n")


def ff_en_levels(corner, mode):
    """Time and voltage knots for ff_en: 'on', 'off' or 'toggle'."""
    high, edge = corner.vdd, 20e-12
    if mode == "on":
        return [(0, high), (1, high)]
    if mode == "off":
        return [(0, 0), (1, 0)]
    return [(0, high), (TOGGLE_FALL, high), (TOGGLE_FALL + edge, 0),
            (TOGGLE_RISE, 0), (TOGGLE_RISE + edge, high)]


def body(corner, mode, inject, code=0):
    """Regulator, filter and ring with the ring current metered and sensed."""
    band = "\n".join(f"Vb{bit} b{bit} 0 {corner.vdd * (code >> bit & 1):.6g}" for bit in range(6))
    amplitude = INJECT_AMPS * INJECT_OHMS if inject else 0.0

    return f"""
Vdd vdd 0 {{vdd}}
{spice.ibias_source("ibias", corner)}
Ven en_src 0 {{vdd}}
Ren en_src en 100
Vhold hold_src 0 0
Rhold hold_src hold 100
{logic_driver("ffe", "ff_en", ff_en_levels(corner, mode))}
{band}

* ripple into the filter through a real resistor, DC at vmid
Vinj inj 0 dc {VC_HOLD} sin({VC_HOLD} {amplitude:.6g} {F_REF:.6g})
Rinj inj vc {INJECT_OHMS:.6g}

* cells
Xldo ffx vl0 ff_en vlr ibias en vdd 0 ldo
Vmeter vlr vl 0
Xlpf vc ffx vl0 ibias hold ff_en vdd 0 lpf
Xvco vl vc ibias b0 b1 b2 b3 b4 b5 ring ck vdd 0 vco

* next stages
Cload_ring ring 0 2f
Cload_ck ck 0 2f

* current sense, a two-pole filter on a copy of the meter current that keeps
* the ring's own supply tones out of the 100 MHz fit in both modes
Fsense 0 s1 Vmeter 1
Rs1 s1 0 1k
Rs2 s1 s2 1k
Cs2 s2 0 {SENSE_C:.6g}
Rs3 s2 s3 10k
Cs3 s3 0 {SENSE_C / 10:.6g}

.ic v(ring)=0
.option method=trap
"""


def sense_gain():
    """Transimpedance of the sense filter at F_REF in ohms, from its element values."""
    s = 2j * np.pi * F_REF
    g1, g2, g3 = 1 / 1e3, 1 / 1e3, 1 / 10e3
    admittance = np.array([
        [g1 + g2, -g2, 0],
        [-g2, g2 + s * SENSE_C + g3, -g3],
        [0, -g3, g3 + s * SENSE_C / 10]])
    return abs(np.linalg.solve(admittance, [1, 0, 0])[2])


def transient(corner, mode, inject, stop, alters, code, name=None):
    text = spice.deck(corner, f"ff bench, ff_en {mode}", body(corner, mode, inject, code))
    return spice.run(text, name or f"ff_{mode}", corner.workdir,
                     vectors=["v(s3)", "v(vc)", "v(vl)", "v(ring)", "v(ffx)"],
                     analysis=f"tran {STEP:.4g} {stop:.6g} 0 {STEP:.4g}",
                     tstop=stop, pre=alters)


def ring_frequency(columns, start):
    try:
        edges = measure.swing_edges(columns["time"], columns["v(ring)"], start, 0.1)
    except ValueError as error:
        raise spice.SimulationError(f"ring {error}") from None
    return measure.frequency(edges)


def main():
    # Draw the seed's offsets for every cell device
    corner = spice.Corner.from_env()
    paths = mismatch.device_paths(corner.cells(), body(corner, "on", True))
    alters = mismatch.alter_lines(paths, "ff", corner.sigma_vt)
    stop = SETTLE + PERIODS / F_REF
    gain = sense_gain()

    # Take the band nearest 3.2 GHz at vmid, by the binary search the logic uses
    results = {}

    def search_frequency(trial):
        if trial not in results:
            columns = transient(corner, "on", False, SEARCH_STOP, alters, trial, f"ff_band_{trial}")
            results[trial] = ring_frequency(columns, SEARCH_SETTLED)
            print(f"band {trial}: {results[trial] / 1e9:.4f} GHz", file=sys.stderr, flush=True)
        return results[trial]

    code = 0
    for bit in reversed(range(6)):
        if search_frequency(code | 1 << bit) >= F_TARGET:
            code |= 1 << bit
    if code < 63 and abs(search_frequency(code + 1) - F_TARGET) < abs(search_frequency(code) - F_TARGET):
        code += 1

    # Measure the ring current ripple in each mode
    ripple = {}
    for mode in ("on", "off"):
        print(f"ripple run, feed-forward {mode}", file=sys.stderr, flush=True)
        columns = transient(corner, mode, True, stop, alters, code)
        t = columns["time"]
        current = tone.amplitude(t, columns["v(s3)"], F_REF, PERIODS) / gain
        vc = tone.amplitude(t, columns["v(vc)"], F_REF, PERIODS)
        ring = ring_frequency(columns, SETTLE)
        ripple[mode] = current
        if mode == "on":
            ripple_ring = ring
        settled = t >= SETTLE
        print(f"  ring {ring / 1e9:.3f} GHz, vl {columns['v(vl)'][settled].mean():.4f} V, "
              f"ring current {columns['v(s3)'][settled].mean():.4f} mA, "
              f"vc ripple {vc * 1e3:.3f} mV, ring current ripple {current * 1e6:.4f} uA",
              file=sys.stderr, flush=True)
    if ripple["on"] <= 0:
        raise spice.SimulationError("no ripple found with feed-forward on")

    # Find the high-pass corner of C_HF into R_HF and vl0
    print("high-pass run", file=sys.stderr, flush=True)
    text = spice.deck(corner, "ff bench, high-pass path",
                      body(corner, "on", False, code).replace(f"dc {VC_HOLD} sin", f"dc {VC_HOLD} ac 1 sin"))
    columns = spice.run(text, "ff_hf", corner.workdir,
                        vectors=["vr(ffx)", "vi(ffx)", "vr(vc)", "vi(vc)"],
                        analysis="ac dec 100 1e5 1e9", pre=alters)
    response = ((columns["vr(ffx)"] + 1j * columns["vi(ffx)"])
                / (columns["vr(vc)"] + 1j * columns["vi(vc)"]))
    fhf = measure.high_pass_corner(columns["frequency"], response)
    beta = abs(response[np.argmin(abs(columns["frequency"] - F_REF))])
    print(f"  high-pass gain at 100 MHz {beta:.4f}", file=sys.stderr, flush=True)

    # Toggle ff_en with vc floating on the bench source, as in lock
    print("toggle run", file=sys.stderr, flush=True)
    columns = transient(corner, "toggle", False, TOGGLE_STOP, alters, code)
    t = columns["time"]

    # Average over SMOOTH on a quarter-step grid to remove the ring ripple
    vc_move, vl_move = (measure.excursion(t, columns[name], 10e-9, TOGGLE_FALL, TOGGLE_STOP,
                                          SMOOTH, STEP / 4)
                        for name in ("v(vc)", "v(vl)"))

    # Report
    print(f"band = {code}")
    print(f"ring_ghz = {ripple_ring / 1e9:.4f}")
    print(f"cancel_db = {measure.cancel_db(off=ripple['off'], on=ripple['on']):.2f}")
    print(f"fhf_mhz = {fhf / 1e6:.3f}")
    print(f"toggle_vc_mv = {vc_move * 1e3:.3f}")
    print(f"toggle_vl_mv = {vl_move * 1e3:.3f}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    seconds = sum(u.ru_utime + u.ru_stime for u in usage)
    print(f"CPU {seconds:.1f} s, ngspice included", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as err:
        print(f"ff bench failed: {err}", file=sys.stderr)
        sys.exit(1)
