# Loop with chosen blocks on transistors

"""Development run of the loop at typical with any set of blocks on transistors.

The rest stay behavioural, fitted to the block benches at tt. Run from the
project root, for example:

    python3 benches/behavioural/swap.py pfd cp lpf ldo

It prints the phase error every ten reference cycles and the spread of the
last twenty. Not part of CI.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import measure, spice  # noqa: E402

HERE = Path(__file__).resolve().parent
PDK_ROOT = spice.PDK_ROOT
BLOCKS = ("pfd", "cp", "lpf", "ldo")

HEADER = f"""* typical corner
.include {PDK_ROOT}/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rspread=1.0 cspread=1.0 cwire=0.15e-15 sigma_vt=0.02
"""

BEHAVIOURAL = {
    "pfd": "Xpfd refclk fbclk hold up upb dn dnb vdd 0 pfd_behavioural",
    "cp": "Xcp dn dnb up upb vc vdd 0 cp_behavioural",
    "lpf": "Xlpf vc ffx vl0 0 lpf_behavioural",
    "ldo": "Xldo ffx vl0 ff_en vl 0 ldo_behavioural",
}
TRANSISTOR = {
    "pfd": "Xpfd refclk fbclk hold up upb dn dnb vdd 0 pfd",
    "cp": "Xbias vt 0 ibias isum icp vdd 0 bias\nVvt vt 0 {vdd*0.325/0.70}\nVisum isum 0 0.15\n"
          "Xcp dn dnb up upb icp vc vdd 0 cp",
    "lpf": "Xlpf vc ffx vl0 ibias hold ff_en vmid vdd 0 lpf",
    "ldo": "Xldo ffx vl0 ff_en vl ibias en vdd 0 ldo",
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("blocks", nargs="*", help="any of " + ", ".join(BLOCKS))
    parser.add_argument("--f0", type=float, default=3.2e9, help="ring at vmid, Hz")
    parser.add_argument("--kvc", type=float, default=-2.9e9, help="Hz/V on vc")
    parser.add_argument("--kvl", type=float, default=2.9e9, help="Hz/V on vl")
    parser.add_argument("--iring", type=float, default=2e-3)
    parser.add_argument("--tstop", type=float, default=1.2e-6)
    parser.add_argument("--folder", default="build/swap")
    parser.add_argument("--maxstep", default="5p")
    parser.add_argument("--options", default=".option method=trap chgtol=1e-18")
    args = parser.parse_args()
    chosen = set(args.blocks)
    if chosen - set(BLOCKS):
        parser.error("unknown block: " + ", ".join(sorted(chosen - set(BLOCKS))))
    folder = ROOT / args.folder
    folder.mkdir(parents=True, exist_ok=True)

    includes = [HERE / name for name in ("vco_divider.sp", "pfd_cp.sp", "lpf.sp", "ldo.sp")]
    includes += [ROOT / "blocks" / f"{name}.sp" for name in sorted(chosen)]
    lines = [f".include {path}" for path in includes]
    lines += [
        "Vdd vdd 0 {vdd}",
        "Vref refsrc 0 PULSE(0 {vdd} 0.55n 20p 20p 4.98n 10n)",
        "Rref refsrc refclk 100",
        "Cref refclk 0 5f",
        "Vffen ff_en 0 {vdd}",
        "Ven en 0 {vdd}",
        "Vhold hold 0 0",
    ]
    if chosen & {"cp", "lpf", "ldo"}:
        lines.append("Ibias 0 ibias {10u/rspread}")
        lines.append("Rbias_leak ibias 0 1meg")
        if "ldo" not in chosen:
            lines.append("Nbias ibias ibias 0 0 nmos_lvt l=60n nfin=1")
    for name in BLOCKS:
        lines.append((TRANSISTOR if name in chosen else BEHAVIOURAL)[name])
    lines.append("Rfb fbsrc fbclk 100")
    lines.append("Cfb fbclk 0 5f")
    lines.append(f"Xvco vl vc ck fbsrc vdd 0 vco_divider_behavioural f0={args.f0} "
                 f"kvc={args.kvc} kvl={args.kvl} iring={args.iring} phase0=-1.6")
    filter_node = "xlpf.nc1"
    lines.append(f".ic v(vc)=0.325 v({filter_node})=0.325")
    if "pfd" in chosen:
        # the flip-flops' set nodes are dynamic and have no DC value of their own
        lines.append(".ic v(xpfd.xup.set)={vdd} v(xpfd.xdn.set)={vdd}")
    lines.append(args.options)
    text = HEADER + "\n".join(lines) + "\n"
    name = "swap_" + ("_".join(sorted(chosen)) or "none")
    columns = spice.run(text, name, folder, tstop=args.tstop,
                        vectors=["v(refclk)", "v(fbclk)", "v(vc)", "v(vl)"],
                        analysis=f"tran 2p {args.tstop:.4e} 0 {args.maxstep}")
    t = columns["time"]
    ref = measure.rising_edges(t, columns["v(refclk)"], 0.35)
    fb = measure.rising_edges(t, columns["v(fbclk)"], 0.35)
    _, errors = measure.phase_errors(ref, fb)
    print("transistor blocks:", ", ".join(sorted(chosen)) or "none")
    print("phase error every 10 cycles, ps:", np.round(errors[::10] * 1e12, 2))
    print(f"spread of the last 20 cycles: {measure.lock_error(errors, 20) * 1e12:.3f} ps")
    print(f"vc at the end: {columns['v(vc)'][-1]:.4f} V, vl {columns['v(vl)'][-1]:.4f} V")


if __name__ == "__main__":
    main()
