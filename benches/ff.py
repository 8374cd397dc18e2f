#!/usr/bin/env python3
# Feed-forward cancellation bench

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from model import bands, blocks, measure, mismatch, spice
from model.tone import closed_loop_bandwidth, loop_margin, tone_phasors, tone_sources

F_REF = 100e6
VC_START = 0.325
INJECT_AMPS = 0.35e-6
INJECT_OHMS = 1e6
F_TARGET = 3.2e9
STEP = 6e-12

# The search runs read the ring from 2 to 4 ns, which puts every band about
# 0.08% below its 6 to 12 ns figure. That shifts each band alike, so the
# nearest band is the same unless two lie within that of the target.
SEARCH_STOP = 4e-9
SEARCH_SETTLED = 2e-9

# Ripple tones into the filter, each near 0.5 mV on vc, fitted together after
# SETTLE. Only tt's row asks for the tones beside 100 MHz, so the other
# corners inject 100 MHz alone over a shorter record.
SETTLE = 10e-9
RIPPLE_TONES = (50e6, 70e6, 100e6, 140e6, 200e6)
RIPPLE_RECORD = 50e-9
SINGLE_TONE = (F_REF,)
SINGLE_RECORD = 30e-9

# Baseline of the ripple fit. Over a 50 ns record a line leaves the slow
# settling of vc and the high-pass path in the 50 and 70 MHz tones, off by up
# to 0.85 dB from a 100 ns record's figure, where a cubic stays within 0.1 dB
# at tt and 0.2 dB at ss and ff.
BASELINE_DEGREE = 3

# The regulator probe is the model bench's, so the two f_LDO figures share a method
REGULATOR_TONES, REGULATOR_VOLTS, REGULATOR_CAP = blocks.REGULATOR_TONES, blocks.REGULATOR_VOLTS, blocks.REGULATOR_CAP
REGULATOR_SETTLE, REGULATOR_RECORD, REGULATOR_STEP = (blocks.REGULATOR_SETTLE, blocks.REGULATOR_RECORD,
                                                      blocks.REGULATOR_STEP)
SENSE_POLE = 400e6

# Ring gain from vl beyond vl - vc. Each run starts from its own operating
# point, so only the ring's start and the tones need to settle before a record
# of two 100 MHz periods. At tt an 8 ns settle at a 10 ps step gave the
# figures of a 20 ns settle at 6 ps within half a point, but the 10 ps step
# stopped at ff on its time step, so the runs keep the bench's own step.
GAIN_SETTLE = 8e-9
GAIN_RECORD = 20e-9
GAIN_VC_STEP = 5e-3
GAIN_FFX_AMPS = 0.5e-6
SENSE_C = 1 / (2 * np.pi * SENSE_POLE * 1e3)

# The largest move comes within 1.5 ns of the rise, so the run ends 5 ns after
# it. Keep the rise at 80 ns: the averaged vl still carries about 0.1 mV of
# the ring's own ripple, so its peak moved from 0.27 to 0.17 mV at tt with
# the rise at 60 ns.
TOGGLE_FALL = 30e-9
TOGGLE_RISE = 80e-9
TOGGLE_STOP = 85e-9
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




def ripple_plan(corner):
    """Ripple tones and record length of the ripple runs at a corner."""
    if corner.name == "tt":
        return RIPPLE_TONES, RIPPLE_RECORD
    return SINGLE_TONE, SINGLE_RECORD


def body(corner, mode, inject, code=0, vc=VC_START, hold=False, regulator=False,
         tones=RIPPLE_TONES, probe_tones=REGULATOR_TONES, vt=None, ffx_amps=0.0):
    """Regulator, filter and ring with the ring current metered and sensed."""
    vt = spice.vt_preset(corner.vdd) if vt is None else vt
    band = "\n".join(bands.sources(code, corner.vdd, "Vb"))

    # Scale each ripple tone with frequency, since C2 and C_HF set vc's impedance
    amplitudes = [INJECT_AMPS * INJECT_OHMS * (f / F_REF if inject else 0.0) / 2
                  for f in tones]
    ripple = tone_sources("inj", "inj", tones, amplitudes, dc=vc)
    probe = ""
    if regulator:
        probe = (tone_sources("reg", "reg", probe_tones, [REGULATOR_VOLTS] * len(probe_tones))
                 + f"\nCreg reg ffx {REGULATOR_CAP:.6g}")
    if ffx_amps:
        probe += f"\nIffx 0 ffx dc {ffx_amps:.6g}"

    return f"""
Vdd vdd 0 {{vdd}}
{spice.ibias_source("ibias", corner)}
Ven en_src 0 {{vdd}}
Ren en_src en 100
Vhold hold_src 0 {corner.vdd if hold else 0:.6g}
Rhold hold_src hold 100
{logic_driver("ffe", "ff_en", ff_en_levels(corner, mode))}
{band}

* ripple into the filter through a real resistor, DC at vmid
{ripple}
Rinj inj vc {INJECT_OHMS:.6g}

* regulator probe tones into ffx
{probe}

* cells
Xldo ffx vl0 ff_en vlr ibias en vdd 0 ldo
Vmeter vlr vl 0
Xlpf vc ffx vl0 ibias hold ff_en vmid vdd 0 lpf
Xbias vt 0 ibias isum icp vdd 0 bias
Vicp icp 0 0.45
Xvco vl vc isum 0 {bands.ports()} ring ck vdd 0 vco
Vvt vt 0 {vt:.6g}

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


def vl_gain_ratios(corner, alters, code, vc, vt):
    """The ring's gain from vl beyond vl - vc, as a share of its vc gain, at DC and 100 MHz.

    Three runs at one vt: a still one, one with vc moved and a 100 MHz tone
    on vc, and one with vl moved through a DC current into ffx and a 100 MHz
    tone into ffx. The DC figure takes the ring frequency, and the 100 MHz
    figure the sensed ring current, whose ripple is the frequency's.
    """
    stop = GAIN_SETTLE + GAIN_RECORD
    runs = {"still": {}, "vc": {"inject": True, "vc": vc + GAIN_VC_STEP},
            "vl": {"regulator": True, "ffx_amps": GAIN_FFX_AMPS}}
    figures = {}
    for name, options in runs.items():
        options = {"vc": vc, **options}
        columns = transient(corner, "on", options.pop("inject", False), stop, alters, code,
                            f"ff_gain_{name}_{vt * 1e3:.0f}mv", vt=vt, tones=SINGLE_TONE,
                            probe_tones=SINGLE_TONE, **options)
        t = columns["time"]
        record = t >= GAIN_SETTLE
        means = [ring_frequency(columns, GAIN_SETTLE)]
        means += [measure.time_average(t, columns[net], GAIN_SETTLE, stop) for net in ("v(vl)", "v(vc)")]
        phasors = [tone_phasors(t, columns[net], SINGLE_TONE, GAIN_RECORD)[0]
                   for net in ("v(s3)", "v(vl)", "v(vc)")]
        phasors[0] /= sense_gain(F_REF)
        figures[name] = (means, phasors)
        print(f"  vt {vt:.3f} V, {name}: ring {means[0] / 1e9:.4f} GHz, vl {means[1]:.5f} V, "
              f"vc {means[2]:.5f} V, {int(record.sum())} points", file=sys.stderr, flush=True)
    dc = measure.vl_excess_ratio(figures["still"][0], figures["vc"][0], figures["vl"][0])
    tone = measure.vl_excess_ratio(None, figures["vc"][1], figures["vl"][1])
    return dc, tone


def sense_gain(frequency=F_REF):
    """Transimpedance of the sense filter in ohms, from its element values."""
    s = 2j * np.pi * frequency
    g1, g2, g3 = 1 / 1e3, 1 / 1e3, 1 / 10e3
    admittance = np.array([
        [g1 + g2, -g2, 0],
        [-g2, g2 + s * SENSE_C + g3, -g3],
        [0, -g3, g3 + s * SENSE_C / 10]])
    return abs(np.linalg.solve(admittance, [1, 0, 0])[2])


def transient(corner, mode, inject, stop, alters, code, name=None, step=STEP, **options):
    text = spice.deck(corner, f"ff bench, ff_en {mode}", body(corner, mode, inject, code, **options))
    return spice.run(text, name or f"ff_{mode}", corner.workdir,
                     vectors=["v(s3)", "v(vc)", "v(vl)", "v(ring)", "v(ffx)", "v(xldo.inp)"],
                     analysis=f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
                     tstop=stop, pre=alters)


def nearest_band(frequency_of, target, count=bands.COUNT, start=12, step=16):
    """Code of the band nearest target, for band frequencies that fall as the code rises.

    The search holds the highest code known at or above target and the lowest
    known below it, and ends when they are adjacent. The ring's period grows
    almost linearly with the code, so after a probe at tt's band and one a
    step toward the target each round aims where the period line through the
    two known bands nearest the bracket meets the target's period, then tries
    the neighbour across. If that round leaves the bracket open, the search
    halves it from then on.
    """
    known = {}
    above, below = -1, count

    def probe(code):
        nonlocal above, below
        code = int(min(max(code, above + 1), below - 1))
        known[code] = frequency_of(code)
        if known[code] >= target:
            above = code
            return True
        below = code
        return False

    # Start at tt's band and step toward the target
    # The step brackets the band nearest 3.2 GHz at vmid at ss and ff too, about
    # codes 5 and 27 in development runs of the seven-bit bank.
    if probe(start):
        probe(start + step)
    else:
        probe(start - step)

    aimed = False
    while below - above > 1:
        if aimed:
            probe((above + below + 1) // 2)
            continue

        # Aim along the period line, then try the neighbour across the target
        middle = 0.5 * (above + below)
        first, second = sorted(known, key=lambda k: (abs(k - middle), k))[:2]
        slope = (1 / known[second] - 1 / known[first]) / (second - first)
        aimed = True
        if slope <= 0:
            continue
        landed_above = probe(np.floor(first + (1 / target - 1 / known[first]) / slope))
        if below - above > 1:
            probe(above + 1 if landed_above else below - 1)

    if above < 0:
        return 0
    if below >= count:
        return count - 1
    return below if abs(known[below] - target) < abs(known[above] - target) else above


def ring_frequency(columns, start):
    try:
        edges = measure.swing_edges(columns["time"], columns["v(ring)"], start, 0.1)
    except ValueError as error:
        raise spice.SimulationError(f"ring {error}") from None
    return measure.frequency(edges)


def main():
    spice.run_in_background()

    # Draw the seed's offsets for every cell device
    corner = spice.Corner.from_env()
    paths = mismatch.device_paths(corner.cells(), body(corner, "on", True))
    alters = mismatch.alter_lines(paths, "ff", corner.sigma_vt)
    tones, record = ripple_plan(corner)
    stop = SETTLE + record

    # Search with hold high, so vc sits at the filter's own vmid
    results, vmid = {}, {}

    def search_frequency(trial):
        if trial not in results:
            columns = transient(corner, "on", False, SEARCH_STOP, alters, trial, f"ff_band_{trial}",
                                hold=True)
            results[trial] = ring_frequency(columns, SEARCH_SETTLED)
            vmid[trial] = columns["v(vc)"][columns["time"] >= SEARCH_SETTLED].mean()
            print(f"band {trial}: {results[trial] / 1e9:.4f} GHz, vc {vmid[trial]:.4f} V",
                  file=sys.stderr, flush=True)
        return results[trial]

    code = nearest_band(search_frequency, F_TARGET)
    vc = float(np.mean(list(vmid.values())))

    # Measure the ring current ripple in each mode
    ripple = {}
    for mode in ("on", "off"):
        print(f"ripple run, feed-forward {mode}", file=sys.stderr, flush=True)
        columns = transient(corner, mode, True, stop, alters, code, vc=vc, tones=tones)
        t = columns["time"]
        sensed = np.abs(tone_phasors(t, columns["v(s3)"], tones, record))
        ripple[mode] = {f: a / sense_gain(f) for f, a in zip(tones, sensed)}
        vc_ripple = abs(tone_phasors(t, columns["v(vc)"], tones, record)[tones.index(F_REF)])
        ring = ring_frequency(columns, SETTLE)
        if mode == "on":
            ripple_ring = ring
        settled = t >= SETTLE
        vl = columns["v(vl)"][settled].mean()
        current = columns["v(s3)"][settled].mean()
        print(f"  ring {ring / 1e9:.3f} GHz, vl {vl:.4f} V, "
              f"ring current {current:.4f} mA, vc ripple at 100 MHz {vc_ripple * 1e3:.3f} mV, "
              f"ring current ripple at 100 MHz {ripple[mode][F_REF] * 1e6:.4f} uA",
              file=sys.stderr, flush=True)
    if min(ripple["on"].values()) <= 0:
        raise spice.SimulationError("no ripple found with feed-forward on")

    # Probe the regulator with tones into ffx, the ring oscillating as its load.
    # The margin is read from the loop gain H/(1 - H), H being vl over the pair's input.
    print("regulator run", file=sys.stderr, flush=True)
    columns = transient(corner, "on", False, REGULATOR_SETTLE + REGULATOR_RECORD, alters, code,
                        "ff_regulator", REGULATOR_STEP, vc=vc, regulator=True)
    t = columns["time"]
    vl, ffx, inp = (tone_phasors(t, columns[name], REGULATOR_TONES, REGULATOR_RECORD)
                    for name in ("v(vl)", "v(ffx)", "v(xldo.inp)"))
    follow = np.array(vl) / np.array(ffx)
    closed = np.array(vl) / np.array(inp)
    for f, gain, loop in zip(REGULATOR_TONES, follow, closed):
        print(f"  {f / 1e6:6.0f} MHz: vl/ffx {abs(gain):.4f} at {np.degrees(np.angle(gain)):7.1f} deg, "
              f"vl/inp {abs(loop):.4f} at {np.degrees(np.angle(loop)):7.1f} deg",
              file=sys.stderr, flush=True)
    fldo, peaking = closed_loop_bandwidth(REGULATOR_TONES, follow)
    crossover, margin = loop_margin(REGULATOR_TONES, closed)
    print(f"  loop crossover {crossover / 1e6:.0f} MHz", file=sys.stderr, flush=True)

    # Find the high-pass corner of C_HF into R_HF and vl0, and f_LDO on the still ring
    print("high-pass run", file=sys.stderr, flush=True)
    still = body(corner, "on", False, code, vc=vc)
    source = f"Vinj0 inj inj_0 dc {vc:.6g} sin"
    if source not in still:
        raise spice.SimulationError("no ripple source to drive in the high-pass run")
    text = spice.deck(corner, "ff bench, high-pass path",
                      still.replace(source, f"Vinj0 inj inj_0 dc {vc:.6g} ac 1 sin"))
    columns = spice.run(text, "ff_hf", corner.workdir,
                        vectors=["vr(ffx)", "vi(ffx)", "vr(vc)", "vi(vc)", "vr(vl)", "vi(vl)"],
                        analysis="ac dec 100 1e5 1e10", pre=alters)
    ffx_ac = columns["vr(ffx)"] + 1j * columns["vi(ffx)"]
    response = ffx_ac / (columns["vr(vc)"] + 1j * columns["vi(vc)"])
    fhf = measure.high_pass_corner(columns["frequency"], response)
    beta = abs(response[np.argmin(abs(columns["frequency"] - F_REF))])
    print(f"  high-pass gain at 100 MHz {beta:.4f}", file=sys.stderr, flush=True)
    band_pass = columns["frequency"] >= 50e6
    fldo_still, _ = closed_loop_bandwidth(
        columns["frequency"][band_pass],
        ((columns["vr(vl)"] + 1j * columns["vi(vl)"]) / ffx_ac)[band_pass])

    # Toggle ff_en with vc floating on the bench source, as in lock
    print("toggle run", file=sys.stderr, flush=True)
    columns = transient(corner, "toggle", False, TOGGLE_STOP, alters, code, vc=vc)
    t = columns["time"]

    # Average over the whole ring periods nearest SMOOTH to remove the ring ripple
    width = max(1, round(SMOOTH * ripple_ring)) / ripple_ring
    spacing = width / round(width / (STEP / 4))
    vc_move, vl_move = (measure.excursion(t, columns[name], 10e-9, TOGGLE_FALL, TOGGLE_STOP,
                                          width, spacing)
                        for name in ("v(vc)", "v(vl)"))

    # Ring gain from vl beyond vl - vc, with vt at each end of its range
    print("vl gain runs", file=sys.stderr, flush=True)
    ratios = {vt: vl_gain_ratios(corner, alters, code, vc, vt) for vt in spice.VT_RANGE}

    # Report
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    seconds = sum(u.ru_utime + u.ru_stime for u in usage)
    print(f"band = {code}")
    print(f"vmid_v = {vc:.4f}")
    print(f"ring_ghz = {ripple_ring / 1e9:.4f}")
    print(f"cancel_db = {measure.cancel_db(off=ripple['off'][F_REF], on=ripple['on'][F_REF]):.2f}")
    for f in tones:
        print(f"cancel_{f / 1e6:.0f}_db = {measure.cancel_db(off=ripple['off'][f], on=ripple['on'][f]):.2f}")
    print(f"fhf_mhz = {fhf / 1e6:.3f}")
    print(f"fldo_mhz = {fldo / 1e6:.1f}")
    print(f"ldo_peaking_db = {abs(peaking):.2f}")
    print(f"ldo_pm_deg = {margin:.1f}")
    print(f"fldo_still_ring_mhz = {fldo_still / 1e6:.1f}")
    print(f"toggle_vc_mv = {vc_move * 1e3:.3f}")
    print(f"toggle_vl_mv = {vl_move * 1e3:.3f}")
    for vt, (dc, tone) in ratios.items():
        print(f"vl_gain_dc_pct_vt{vt * 1e3:.0f} = {dc * 100:.2f}")
        print(f"vl_gain_100mhz_pct_vt{vt * 1e3:.0f} = {tone * 100:.2f}")
    print(f"vl_gain_pct = {max(max(pair) for pair in ratios.values()) * 100:.2f}")
    print(f"cpu_s = {seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as err:
        print(f"ff bench failed: {err}", file=sys.stderr)
        sys.exit(1)
