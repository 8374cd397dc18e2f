#!/usr/bin/env python3
# Bias block start-up from a supply ramp

import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np

from model import spice

# Corners and crossings: model file, supply, temperature, resistor and capacitor spread
CASES = {
    "tt": ("TT", 0.70, 25.0, 1.00, 1.00),
    "ss": ("SS", 0.665, 105.0, 1.15, 1.10),
    "ff": ("FF", 0.735, -40.0, 0.85, 0.90),
    "ss_cold": ("SS", 0.665, -40.0, 1.15, 1.10),
    "ff_hot": ("FF", 0.735, 105.0, 0.85, 0.90),
}
RAMP = 1e-6
STOP = 40e-6
STEP = 20e-9
SETTLED = 0.01

FIXTURE = """
.option method=gear rshunt=1e12

* supply and bias pin, both ramped from zero
Vdd vdd 0 pwl(0 0 {ramp:.4g} {{vdd}})
Ibias 0 ibias pwl(0 0 {ramp:.4g} {ibias:.6g})
Rbias_leak ibias 0 1meg
Nibias ibias ibias 0 0 nmos_lvt l=60n nfin=1

* vt at the centring preset's share of the supply, the outputs on their ring and pump levels
Evt vt 0 vdd 0 {vt_share:.6g}
Eisum isum_src 0 vdd 0 {isum_share:.6g}
Visum isum_src isum 0
Eicp icp_src 0 vdd 0 {icp_share:.6g}
Vicp icp_src icp 0

* hold follows the supply, as the sequencer asserts it from reset
Ehold hold 0 vdd 0 1
Xbias vt hold ibias isum icp vdd 0 bias
"""


def header(folder, name):
    model, vdd, temp, rspread, cspread = CASES[name]
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text(f"* {name}\n.include {spice.PDK_ROOT}/asap7/models/ngspice/7nm_{model}.pm\n.temp {temp:g}\n"
                    f".param vdd={vdd}\n.param rspread={rspread}\n.param cspread={cspread}\n"
                    f".param cwire=1.5e-16\n.param sigma_vt=0.02\n")
    return spice.Corner(name=name, process=model.lower(), vdd=vdd, temp=temp, rspread=rspread, cspread=cspread,
                        cwire=1.5e-16, sigma_vt=0.02, header=path, netlist=ROOT / "blocks" / "bias.sp",
                        workdir=folder)


def settling_time(time, current, fraction=SETTLED):
    """Last time the current lies outside fraction of its final value."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 3:
        raise ValueError("time and current must be arrays of one length")
    final = current[-1]
    if not final > 0:
        raise ValueError(f"final current {final:.4g} A is not positive")
    outside = np.flatnonzero(np.abs(current / final - 1) > fraction)
    if outside.size == 0:
        return float(time[0])
    if outside[-1] == time.size - 1:
        raise ValueError("the current has not settled by the end of the run")
    return float(time[outside[-1] + 1])


def run_case(name, folder):
    corner = header(folder, name)
    body = FIXTURE.format(ramp=RAMP, ibias=10e-6 / corner.rspread, vt_share=spice.VT_SHARE,
                          isum_share=0.25 / 0.70, icp_share=0.45 / 0.70)
    print(f"start-up at {name}", file=sys.stderr, flush=True)
    columns = spice.run(spice.deck(corner, f"Bias start-up, {name}", body), "startup", folder,
                        vectors=["i(Visum)", "i(Vicp)"], analysis=f"tran {STEP:.4g} {STOP:.4g}", tstop=STOP)
    time = columns["time"]
    figures = {}
    for port, vector in (("isum", "i(Visum)"), ("icp", "i(Vicp)")):
        current = columns[vector]
        figures[f"{port}_ua"] = 1e6 * current[-1]
        figures[f"{port}_settle_us"] = 1e6 * settling_time(time, current)
    return figures


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/bias_startup")
    for name in CASES:
        figures = run_case(name, out / name)
        for key, value in figures.items():
            print(f"{name}_{key} = {value:.3f}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(item.ru_utime + item.ru_stime for item in usage):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"bias start-up failed: {error}", file=sys.stderr)
        sys.exit(1)
