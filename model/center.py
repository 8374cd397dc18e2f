# Centring path figures

import re
import sys

import numpy as np

from model import blocks, mismatch, spice

SEED = "loop"
SEEDS = tuple(f"center{index:02d}" for index in range(20))

# The output stage's range ends where its current, with the input fully
# unbalanced, falls to this share of its value at vt0.
RANGE_SHARE = 0.8
OVERDRIVE = 0.1
OFFSET_SPAN = 0.03
OFFSET_STEP = 0.01
OFFSET_START = 0.003
GRID_SHIFT = 0.003
PRESET_STEP = 0.02
VT_STEP = 0.02
SOURCE_FROM = 0.4
FLAG_STEP = 0.007

WRAPPER = """
.subckt model_center vc vmid hold track ibias vt flag vdd vss
Xcenter vc vmid hold track ibias vt flag vdd vss center
.ends model_center
"""

# The master ibias diode sits in the regulator, so a bare copy of it stands in here
FIXTURE = """
Vdd vdd 0 {vdd}
{ibias}Nbias_master ibias ibias 0 0 nmos_lvt l=60n nfin=1
Vvmid vmid 0 {vmid:.6g}
Vvc vc 0 {vmid:.6g}
Vhold hold 0 0
Vtrack track 0 0
Vvt vt 0 {half:.6g}
Xpll vc vmid hold track ibias vt flag vdd 0 model_center
"""


def _block(text, cell):
    block = re.search(rf"^\.subckt\s+{cell}\b(.*?)^\.ends", text, re.S | re.M | re.I)
    if not block:
        raise spice.SimulationError(f"no {cell} subcircuit in the netlist")
    return block.group(1)


def _element(block, name, spread_name):
    line = re.search(rf"^{name}\s+\S+\s+\S+\s+\{{([^}}*]+)\*{spread_name}\}}", block, re.M | re.I)
    if not line:
        raise spice.SimulationError(f"element {name} not found or not scaled by {spread_name}")
    return blocks.spice_number(line.group(1))


def capacitance(corner):
    """C_T of the centring block at the corner, in farads."""
    return _element(_block(corner.cells(), "center"), "Ct", "cspread") * corner.cspread


def divider_vmid(corner):
    """The filter's vmid divider output, which the centring block compares vc with."""
    block = _block(corner.cells(), "lpf")
    top = _element(block, "Rmidtop", "rspread")
    bottom = _element(block, "Rmid", "rspread")
    return corner.vdd * bottom / (top + bottom)


# Measurements on swept currents

def _sweep(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 3:
        raise ValueError("sweep must be two equal one-dimensional arrays of three points or more")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("sweep contains NaN or infinity")
    if np.any(np.diff(x) <= 0):
        raise ValueError("sweep is not strictly increasing")
    return x, y


def zero_crossing(vc, current):
    """vc where the output current crosses zero, and the slope there (positive for a falling current).

    The current into vt must fall as vc rises, and cross zero exactly once.
    """
    vc, current = _sweep(vc, current)
    signs = np.sign(current)
    changes = np.flatnonzero(signs[:-1] * signs[1:] < 0)
    exact = np.flatnonzero(current == 0)
    if changes.size + exact.size != 1:
        raise ValueError(f"output current crosses zero {changes.size + exact.size} times in the sweep")
    if exact.size:
        k = int(exact[0])
        k = min(max(k, 1), vc.size - 1) - 1
        at = vc[exact[0]]
    else:
        k = int(changes[0])
        at = vc[k] - current[k] * (vc[k + 1] - vc[k]) / (current[k + 1] - current[k])
    slope = -(current[k + 1] - current[k]) / (vc[k + 1] - vc[k])
    if not slope > 0:
        raise ValueError("output current rises with vc: the inputs are the wrong way round")
    return float(at), float(slope)


def range_end(vt, current, vt0, direction, share=RANGE_SHARE):
    """First vt from vt0 toward direction (-1 down, +1 up) where |current| falls under share of its vt0 value."""
    vt, current = _sweep(vt, current)
    if direction not in (-1, 1):
        raise ValueError("direction must be -1 or +1")
    if not vt[0] < vt0 < vt[-1]:
        raise ValueError("vt0 lies outside the sweep")
    magnitude = np.abs(current)
    level = share * float(np.interp(vt0, vt, magnitude))
    if not level > 0:
        raise ValueError("no output current at vt0")
    k0 = int(np.searchsorted(vt, vt0))
    order = range(k0, vt.size) if direction > 0 else range(k0 - 1, -1, -1)
    previous = None
    for k in order:
        if magnitude[k] < level:
            if previous is None:
                return float(vt[k])
            a, b = magnitude[previous], magnitude[k]
            return float(vt[previous] + (level - a) * (vt[k] - vt[previous]) / (b - a))
        previous = k
    raise ValueError("output current never falls to its range end within the sweep")


def flag_edges(vt, flag, vt0, vdd):
    """vt where the flag falls below vt0 and rises above it, at half the supply."""
    vt, flag = _sweep(vt, flag)
    half = vdd / 2
    if not vt[0] < vt0 < vt[-1]:
        raise ValueError("vt0 lies outside the sweep")
    if np.interp(vt0, vt, flag) > half:
        raise ValueError("flag is high at vt0")
    if not (flag[0] > half and flag[-1] > half):
        raise ValueError("flag is not high at both ends of the sweep")
    below = np.flatnonzero((vt < vt0) & (flag > half))
    above = np.flatnonzero((vt > vt0) & (flag > half))
    edges = []
    for k, step in ((below[-1], 1), (above[0], -1)):
        j = k + step
        edges.append(float(vt[k] + (half - flag[k]) * (vt[j] - vt[k]) / (flag[j] - flag[k])))
    return edges[0], edges[1]


def hold_current(vt, current, vt0):
    """Current into vt at vt0 while neither hold nor track is high, from a sweep of vt."""
    vt, current = _sweep(vt, current)
    if not vt[0] <= vt0 <= vt[-1]:
        raise ValueError("vt0 lies outside the sweep")
    return float(np.interp(vt0, vt, current))


def preset_settling(vt, current, vt0, ct, within=1e-3):
    """Time for the preset to bring vt from the farther end of the sweep to within 1 mV of vt0.

    current is the preset's current into vt (C_T dvt/dt), so it must be positive
    below vt0 and negative above it. The run is integrated as dt = C_T dvt / i(vt).
    """
    vt, current = _sweep(vt, current)
    if not vt[0] < vt0 - within and vt0 + within < vt[-1]:
        raise ValueError("vt0 lies outside the sweep")
    if not (np.isfinite(ct) and ct > 0 and within > 0):
        raise ValueError("C_T and the settling band must be positive")
    below = vt < vt0 - within
    above = vt > vt0 + within
    if np.any(current[below] <= 0) or np.any(current[above] >= 0):
        raise ValueError("the preset pushes vt away from vt0")

    # Integrate from the farther sweep end, exactly for a current linear between points
    if vt0 - vt[0] >= vt[-1] - vt0:
        stop = vt0 - within
        points = np.append(vt[vt < stop], stop)
    else:
        stop = vt0 + within
        points = np.append(vt[vt > stop][::-1], stop)
    speed = np.abs(np.interp(points, vt, current)) / ct
    if np.any(speed <= 0):
        raise ValueError("the preset current vanishes before vt reaches vt0")
    steps = np.abs(np.diff(points))
    first, second = speed[:-1], speed[1:]
    equal = np.isclose(first, second, rtol=1e-9, atol=0)
    ratio = np.where(equal, 1.0, np.log(second / first) / np.where(equal, 1.0, second - first))
    return float(np.sum(steps * np.where(equal, 1 / first, ratio)))


def three_sigma(offsets):
    """Largest expected offset: the mean's size plus three sample deviations."""
    values = np.asarray(offsets, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("need two or more finite offsets")
    return float(abs(values.mean()) + 3 * values.std(ddof=1))


# Block runs

def _body(corner, mid):
    # At ff the sweeps of vt stopped near 0.24 V with the default 50 iterations
    # a point, where the comparators and the nanoampere bias switch over
    return (WRAPPER + FIXTURE.format(vdd="{vdd}", ibias=spice.ibias_source("ibias", corner),
                                     vmid=mid, half=corner.vdd / 2)
            + ".option itl2=1000\n")


def _read(path):
    """Scale and the one vector of a sweep written by wrdata."""
    columns = list(spice.read_columns(path).values())
    if len(columns) != 2:
        raise spice.SimulationError(f"{path} holds {len(columns)} columns, not a scale and one vector")
    return columns[0], columns[1]


def _joined(work, stem):
    """One rising sweep from the halves swept up and down from the same start."""
    up = _read(work / f"{stem}_up.dat")
    down = _read(work / f"{stem}_down.dat")
    if down[0][0] != up[0][0]:
        raise spice.SimulationError(f"{stem}: the two halves do not start at the same point")
    return (np.concatenate((down[0][:0:-1], up[0])), np.concatenate((down[1][:0:-1], up[1])))


def _setup(corner):
    mid = divider_vmid(corner)
    body = _body(corner, mid)
    paths = mismatch.device_paths(corner.cells(), body)
    if not paths:
        raise spice.SimulationError("no devices found for the mismatch draw")
    return mid, body, paths


def preset_sweep(corner):
    """vt0 and the preset's settling, from a sweep of vt with hold high and the loop's seed.

    The preset, range and flag sweeps each solve their own starting point, so
    they run as two decks side by side.
    """
    mid, body, paths = _setup(corner)
    vdd = corner.vdd
    lines = [f"alter Vhold dc={vdd:.6g}", f"dc Vvt {0.2 * vdd:.4f} {0.8 * vdd:.4f} {PRESET_STEP}"]
    print("  centring block: preset", file=sys.stderr, flush=True)
    columns = spice.run(spice.deck(corner, "Model bench, centring block preset", body), "model_center_preset",
                        corner.workdir, vectors=["i(Vvt)"], analysis="\n".join(lines),
                        pre=mismatch.alter_lines(paths, SEED, corner.sigma_vt))
    preset = list(columns.values())
    if len(preset) != 2:
        raise spice.SimulationError("centring block: the preset sweep holds no current")
    ct = capacitance(corner)
    try:
        vt0 = zero_crossing(*preset)[0]
        settling = preset_settling(*preset, vt0, ct)
    except ValueError as error:
        raise spice.SimulationError(f"centring block: {error}") from None
    return {"vt0_v": vt0, "preset_settling_s": settling, "ct_f": ct, "vmid_divider_v": mid}


def range_sweeps(corner):
    """The sink and source sweeps for the range and the flag and hold sweep, with the loop's seed.

    The source sweep starts at 0.4 vdd, under vt0 but above the lower flag's
    trip, because at ss -40 C a sweep from zero lost its operating point on
    that trip, and only the part above vt0 is used. Every sweep starts 3 mV
    above its grid, because at ff with ss passives the sink sweep lost its
    operating point at vt = 0.22 V, on the lower comparator's threshold, and
    the flag sweep at its first point, vt = 0.
    """
    mid, body, paths = _setup(corner)
    vdd = corner.vdd
    work = corner.workdir
    lines = [f"alter Vtrack dc={vdd:.6g}", f"alter Vvc dc={mid + OVERDRIVE:.6g}",
             f"dc Vvt {GRID_SHIFT:.4f} {vdd:.4f} {VT_STEP}", "wrdata center_sink.dat i(Vvt)",
             f"alter Vvc dc={mid - OVERDRIVE:.6g}",
             f"dc Vvt {SOURCE_FROM * vdd + GRID_SHIFT:.4f} {vdd:.4f} {VT_STEP}", "wrdata center_source.dat i(Vvt)",
             "alter Vtrack dc=0", f"alter Vvc dc={mid:.6g}", f"dc Vvt {GRID_SHIFT:.4f} {vdd:.4f} {FLAG_STEP}"]
    for name in ("center_sink", "center_source"):
        (work / f"{name}.dat").unlink(missing_ok=True)
    print("  centring block: range and flag", file=sys.stderr, flush=True)
    sweep = spice.run(spice.deck(corner, "Model bench, centring block", body), "model_center", work,
                      vectors=["v(flag)", "i(Vvt)"], analysis="\n".join(lines),
                      pre=mismatch.alter_lines(paths, SEED, corner.sigma_vt))
    scale, flag, held = list(sweep.values())
    return {"sink": _read(work / "center_sink.dat"), "source": _read(work / "center_source.dat"),
            "flag": (scale, flag), "held": (scale, held), "vdd": vdd}


def _offset_lines(corner, paths, vt0, mid, seeds):
    # Shunt every node with 1 Tohm, the size of gmin, and sweep out both ways
    # from 3 mV above vmid: at ff some seeds found no operating point at vmid or
    # 30 mV under it without the shunt, and at ss -40 C the loop's seed found
    # none at vmid itself, the transconductor's balance. The shunt's 0.3 pA is
    # far under the output's nanoamperes.
    lines = ["option rshunt=1e12", f"alter Vtrack dc={corner.vdd:.6g}", f"alter Vvt dc={vt0:.6g}"]
    for index, seed in seeds:
        lines += mismatch.alter_lines(paths, seed, corner.sigma_vt)
        for half, sign in (("up", 1), ("down", -1)):
            (corner.workdir / f"center_offset_{index}_{half}.dat").unlink(missing_ok=True)
            lines.append(f"dc Vvc {mid + OFFSET_START:.6g} {mid + sign * OFFSET_SPAN:.6g} {sign * OFFSET_STEP}")
            lines.append(f"wrdata center_offset_{index}_{half}.dat i(Vvt)")
            if index == 0 and half == "up":
                (corner.workdir / "center_nodes.dat").unlink(missing_ok=True)
                lines.append("wrdata center_nodes.dat all")
    return lines


def _crossings(work, seeds):
    results = []
    for index, seed in seeds:
        try:
            results.append(zero_crossing(*_joined(work, f"center_offset_{index}")))
        except ValueError as error:
            raise spice.SimulationError(f"centring block, seed {seed}: {error}") from None
    return results


def loop_offset(corner, vt0):
    """Offset and gm_T of the loop's seed at vt0, and every node's voltage 3 mV above vmid, a start for the other seeds."""
    mid, body, paths = _setup(corner)
    print("  centring block: offset with the loop's seed", file=sys.stderr, flush=True)
    spice.run(spice.deck(corner, "Model bench, centring block offset", body), "model_center_offset",
              corner.workdir, vectors=["i(Vvt)"], analysis="\n".join(_offset_lines(corner, paths, vt0, mid,
                                                                                     [(0, SEED)])))
    (at, gm), = _crossings(corner.workdir, [(0, SEED)])
    return {"offset_v": at - mid, "gm_s": gm,
            "nodes": node_voltages(spice.read_columns(corner.workdir / "center_nodes.dat"))}


def node_voltages(columns):
    """The first point's voltage of every circuit node in a sweep written with wrdata all.

    Device-internal nodes and branch currents, whose names hold '#', are left out.
    """
    names = list(columns)[1:]
    nodes = {name: float(columns[name][0]) for name in names if "#" not in name and "(" not in name}
    if not nodes or not all(np.isfinite(value) for value in nodes.values()):
        raise spice.SimulationError("the offset sweep gave no node voltages")
    return nodes


def spread_offsets(corner, vt0, nodes):
    """Offsets at vt0 over the named seeds.

    Every sweep starts from the loop seed's node voltages as nodesets. Without
    them each start needed dynamic gmin stepping, about 9,000 iterations and
    5 s at tt, and with them it converges directly within a few microvolts of
    the same offsets.
    """
    mid, body, paths = _setup(corner)
    seeds = list(enumerate(SEEDS, start=1))
    nodesets = "\n".join(f".nodeset v({name})={value:.9g}" for name, value in nodes.items())
    print(f"  centring block: offset over {len(SEEDS)} seeds", file=sys.stderr, flush=True)
    spice.run(spice.deck(corner, "Model bench, centring block offset over seeds", body + nodesets + "\n"),
              "model_center_seeds", corner.workdir, vectors=["i(Vvt)"],
              analysis="\n".join(_offset_lines(corner, paths, vt0, mid, seeds)))
    return [at - mid for at, _ in _crossings(corner.workdir, seeds)]


def figures(preset, ranges, loop_seed, spread):
    """Every figure of the centring block from its runs."""
    vt0 = preset["vt0_v"]
    ct = preset["ct_f"]
    try:
        vt_low = range_end(*ranges["sink"], vt0, -1)
        vt_high = range_end(*ranges["source"], vt0, +1)
        flag_low, flag_high = flag_edges(*ranges["flag"], vt0, ranges["vdd"])
        leak = hold_current(*ranges["held"], vt0)
        spread_3sigma = three_sigma(spread)
    except ValueError as error:
        raise spice.SimulationError(f"centring block: {error}") from None
    return {"gm_s": loop_seed["gm_s"], "ct_f": ct, "vt_low_v": vt_low,
            "preset_settling_s": preset["preset_settling_s"], "hold_drift_v_per_s": leak / ct,
            "vt_high_v": vt_high, "vt0_v": vt0, "flag_low_v": flag_low, "flag_high_v": flag_high,
            "offset_v": loop_seed["offset_v"], "offset_seeds_v": list(spread),
            "offset_3sigma_v": spread_3sigma, "vmid_divider_v": preset["vmid_divider_v"]}
