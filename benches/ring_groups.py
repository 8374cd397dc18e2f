#!/usr/bin/env python3
# Ring spread by device group

import fnmatch
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

import ring
from model import bands, mismatch, spice

# Device groups of the ring bench's netlist, by instance path. A device that
# matches no pattern falls into "rest".
GROUPS = {
    "vco diode": ["n.xvco.nbias_diode*"],
    "fixed source": ["n.xvco.nfixed*"],
    "bias sum diode": ["n.xbias.nsum*"],
    "bias ring outputs": ["n.xbias.nring*"],
    "centring share": ["n.xbias.ntcopy*", "n.xbias.ntdiode*", "n.xbias.ntail*", "n.xbias.npair_*"],
    "threshold reference": ["n.xbias.nref*", "n.xbias.nfeed*", "n.xbias.nfollow*", "n.xbias.nstart*",
                            "n.xbias.nfast*"],
    "regulator": ["n.xldo.*"],
    "tuning pmos": ["n.xvco.ntune*"],
    "ring stages": ["n.xvco.nstage*"],
}


def group_of(path):
    for name, patterns in GROUPS.items():
        if any(fnmatch.fnmatch(path, pattern) for pattern in patterns):
            return name
    return "rest"


def group_lines(paths, members, seed, sigma):
    """Offsets of the group's devices from the seed, every other device at zero."""
    drawn = mismatch.alter_lines(members, seed, sigma)
    zeroed = [f"alter @{path}[delvtrand]=0" for path in sorted(set(paths) - set(members))]
    return drawn + zeroed


def main():
    corner = spice.Corner.from_env()
    print(f"ring spread by device group at {corner.name}", file=sys.stderr, flush=True)
    vmid = ring.hold_level(corner)
    text = ring.body(corner, vmid, ring.SWEEP_OPTIONS)
    paths = mismatch.device_paths(corner.cells(), text)

    # Sort the devices into groups
    members = {name: [] for name in [*GROUPS, "rest"]}
    for path in paths:
        members[group_of(path)].append(path)
    for name, group in members.items():
        print(f"  {name}: {len(group)} devices", file=sys.stderr, flush=True)
        if not group:
            raise spice.SimulationError(f"group {name} matches no device")

    # One run for nominal devices, then every seed with all devices and each group alone
    high, low = bands.estimate(ring.SPREAD_BAND)
    step = min(1 / (ring.POINTS_PER_CYCLE * high), ring.MAX_STEP)
    stop = ring.SPREAD_SETTLE + ring.SPREAD_CYCLES / low
    levels = ring.level_lines(corner, ring.SPREAD_BAND, vmid) + [f"alter Vvt dc={spice.vt_preset(corner.vdd):.6g}"]
    cases = [("nominal", None, [])]
    for seed in ring.SPREAD_SEEDS:
        cases.append(("all", seed, paths))
        cases += [(name, seed, group) for name, group in members.items()]
    runs = [(group_lines(paths, group, seed, corner.sigma_vt) if seed else
             [f"alter @{path}[delvtrand]=0" for path in paths]) + levels
            for _, seed, group in cases]
    print(f"  {len(runs)} runs in band {ring.SPREAD_BAND} at vmid {vmid:.4f} V", file=sys.stderr, flush=True)
    results = ring.session(corner, "groups", text, [(lines, step, stop) for lines in runs], ["v(ring)"],
                           seed=None)
    values = [ring.frequency(columns, ring.SPREAD_SETTLE, step, f"group run {index}")
              for index, columns in enumerate(results)]

    # Spread of each group, and how well the groups add seed by seed
    nominal = values[0]
    table = {}
    for (name, seed, _), value in zip(cases[1:], values[1:]):
        table.setdefault(name, []).append(value / nominal - 1)
    shares = {name: np.asarray(rows) for name, rows in table.items()}
    print(f"nominal_ghz = {nominal / 1e9:.4f}")
    for name, share in shares.items():
        spread = bands.spread_pct(nominal * (1 + share))
        print(f"{name.replace(' ', '_')}_spread_pct = {spread:.3f}")
    summed = sum(shares[name] for name in [*GROUPS, "rest"])
    residual = np.max(np.abs(summed - shares["all"])) * 100
    print(f"sum_of_groups_spread_pct = {bands.spread_pct(nominal * (1 + summed)):.3f}")
    print(f"largest_additivity_error_pct = {residual:.3f}")
    mirrors = sum(shares[name] for name in ("vco diode", "fixed source", "bias sum diode", "bias ring outputs"))
    print(f"mirror_halves_spread_pct = {bands.spread_pct(nominal * (1 + mirrors)):.3f}")
    others = summed - mirrors
    print(f"other_groups_spread_pct = {bands.spread_pct(nominal * (1 + others)):.3f}")
    print(f"cpu_s = {ring.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"ring group bench failed: {error}", file=sys.stderr)
        sys.exit(1)
