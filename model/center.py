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
PRESET_STEP = 0.02
VT_STEP = 0.02
FLAG_STEP = 0.01

# Preset and hold runs. The sequencer holds for 2000 reference cycles before
# the search, so the preset is judged over 20 us; the hold is judged over
# 1 ms at 105 C, where the switches leak most, from just inside both flag
# thresholds, the ends of vt's range in use.
PRESET_TIME = 20e-6
PRESET_TOLERANCE = 1e-3
HOLD_TIME = 1e-3
HOLD_TEMP = 105.0
HOLD_INSIDE = 0.02                # hold runs start this far inside the flag thresholds
# The flag's comparators switch on tens of nanoamperes as vt crosses a
# threshold. Steps of 10 ns with trap and 100 ns with gear stopped there at
# tt; 2 ns with gear passed.
PRESET_MAX_STEP = 2e-9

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

def _sweep(x, y, what="sweep"):
    """x and y as arrays, checked: a sweep of a voltage, or a record in time."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 3:
        raise ValueError(f"{what} must be two equal one-dimensional arrays of three points or more")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError(f"{what} contains NaN or infinity")
    if np.any(np.diff(x) <= 0):
        raise ValueError(f"{what} is not strictly increasing")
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


def settle_time(t, v, target, tolerance, until):
    """Time from the record's start after which v stays within tolerance of target up to until."""
    t, v = _sweep(t, v, "record")
    if not t[0] < until <= t[-1]:
        raise ValueError("until lies outside the record")
    inside = t <= until
    t, v = t[inside], v[inside]
    outside = np.flatnonzero(np.abs(v - target) > tolerance)
    if outside.size == 0:
        return 0.0
    k = int(outside[-1])
    if k == t.size - 1:
        raise ValueError(f"v is still {v[-1] - target:+.4g} from its target at the end")
    # where the last excursion crosses back inside the tolerance
    edge = target + np.sign(v[k] - target) * tolerance
    share = (edge - v[k]) / (v[k + 1] - v[k])
    return float(t[k] + share * (t[k + 1] - t[k]) - t[0])


def drift(t, v, start, stop):
    """Change of v from start to stop, linear between the record's points."""
    t, v = _sweep(t, v, "record")
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError("start and stop must lie in order inside the record")
    return float(np.interp(stop, t, v) - np.interp(start, t, v))


def largest(values):
    """The value of largest size, with its sign."""
    values = [float(v) for v in values]
    if not values or not all(np.isfinite(values)):
        raise ValueError("need one or more finite values")
    return max(values, key=abs)


def three_sigma(offsets):
    """Largest expected offset: the mean's size plus three sample deviations."""
    values = np.asarray(offsets, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("need two or more finite offsets")
    return float(abs(values.mean()) + 3 * values.std(ddof=1))


# Block runs

OPTIONS = ".option itl2=1000"
SHUNTED = ".option itl2=1000 rshunt=1e10"


def _body(corner, mid):
    # At ff the sweeps of vt stopped near 0.24 V with the default 50 iterations
    # a point, where the comparators and the nanoampere bias switch over
    return (WRAPPER + FIXTURE.format(vdd="{vdd}", ibias=spice.ibias_source("ibias", corner),
                                     vmid=mid, half=corner.vdd / 2)
            + OPTIONS + "\n")


def _run(text, name, work, **kwargs):
    """One block run, repeated once with a 10 Gohm shunt on every node if it stops.

    With 48 input instances a side the offset sweep's operating point at ff
    failed on one seed, and the preset run stopped where the flag switches.
    Both solved with the shunt. It moved the offsets at ss by up to 5 mV, so it
    is used only where the plain run stops, and the bench says so.
    """
    try:
        return spice.run(text, name, work, **kwargs)
    except spice.SimulationError as error:
        message = str(error).lower()
        if "timestep too small" not in message and "operating point" not in message:
            raise
    print(f"  {name} stopped, repeated with a 10 Gohm shunt on every node "
          "(its figures carry the shunt)", file=sys.stderr, flush=True)
    if OPTIONS + "\n" not in text:
        raise spice.SimulationError(f"{name}: the deck no longer holds its options line")
    return spice.run(text.replace(OPTIONS + "\n", SHUNTED + "\n"), f"{name}_shunt", work, **kwargs)


def _free_body(corner, mid, vt_start, hold):
    """The block with vt free on C_T from vt_start, hold at a fixed level and track low."""
    body = _body(corner, mid)
    forced = f"Vvt vt 0 {corner.vdd / 2:.6g}\n"
    if forced not in body:
        raise spice.SimulationError("the centring fixture no longer forces vt as expected")
    body = body.replace(forced, "").replace("Vhold hold 0 0\n", f"Vhold hold 0 {hold:.6g}\n")
    return body + f".ic v(vt)={vt_start:.6g}\n"


def preset_and_hold(corner, mid, vt0, starts, paths):
    """Preset settling from 0 V with hold high, and the hold drift from each start at 105 C.

    vt starts at 0 V for the preset, beyond the lower range end, where a
    part that lost lock may have left it.
    """
    work = corner.workdir
    pre = mismatch.alter_lines(paths, SEED, corner.sigma_vt)
    text = spice.deck(corner, "Model bench, centring preset", _free_body(corner, mid, 0.0, corner.vdd))
    columns = _run(text, "model_center_preset", work, vectors=["v(vt)"],
                   analysis=f"tran 10n {PRESET_TIME:.4g} 0 {PRESET_MAX_STEP:.4g}",
                   tstop=PRESET_TIME, pre=pre + ["option method=gear"])
    t, vt = columns["time"], columns["v(vt)"]
    try:
        settle = settle_time(t, vt, vt0, PRESET_TOLERANCE, PRESET_TIME)
    except ValueError as error:
        raise spice.SimulationError(f"centring preset: {error}") from None
    drifts = []
    for index, start in enumerate(starts):
        text = spice.deck(corner, "Model bench, centring hold", _free_body(corner, mid, start, 0.0))
        step = HOLD_TIME / 200
        # The corner's header sets its own temperature, so the hold run sets 105 C after it
        columns = _run(text, f"model_center_hold_{index}", work, vectors=["v(vt)"],
                       analysis=f"tran {step:.4g} {HOLD_TIME:.4g} 0 {step:.4g}",
                       tstop=HOLD_TIME,
                       pre=pre + ["option method=gear", f"option temp={HOLD_TEMP:g}"])
        try:
            drifts.append(drift(columns["time"], columns["v(vt)"], 0.0, HOLD_TIME))
        except ValueError as error:
            raise spice.SimulationError(f"centring hold from {start:.3f} V: {error}") from None
    return settle, drifts


def _read(path):
    """Scale and the one vector of a sweep written by wrdata."""
    columns = list(spice.read_columns(path).values())
    if len(columns) != 2:
        raise spice.SimulationError(f"{path} holds {len(columns)} columns, not a scale and one vector")
    return columns[0], columns[1]


def measure(corner):
    """Every figure of the centring block at the corner, with the loop's seed and 20 others."""
    mid = divider_vmid(corner)
    body = _body(corner, mid)
    paths = mismatch.device_paths(corner.cells(), body)
    if not paths:
        raise spice.SimulationError("no devices found for the mismatch draw")
    text = spice.deck(corner, "Model bench, centring block", body)
    vdd = corner.vdd
    work = corner.workdir

    # Preset, range and flag with the loop's seed
    lines = [f"alter Vhold dc={vdd:.6g}",
             f"dc Vvt {0.2 * vdd:.4f} {0.8 * vdd:.4f} {PRESET_STEP}", "wrdata center_preset.dat i(Vvt)",
             "alter Vhold dc=0", f"alter Vtrack dc={vdd:.6g}", f"alter Vvc dc={mid + OVERDRIVE:.6g}",
             f"dc Vvt 0 {vdd:.4f} {VT_STEP}", "wrdata center_sink.dat i(Vvt)",
             f"alter Vvc dc={mid - OVERDRIVE:.6g}",
             f"dc Vvt 0 {vdd:.4f} {VT_STEP}", "wrdata center_source.dat i(Vvt)",
             "alter Vtrack dc=0", f"alter Vvc dc={mid:.6g}", f"dc Vvt 0 {vdd:.4f} {FLAG_STEP}"]
    for name in ("center_preset", "center_sink", "center_source"):
        (work / f"{name}.dat").unlink(missing_ok=True)
    print("  centring block: preset, range and flag", file=sys.stderr, flush=True)
    sweep = _run(text, "model_center", work, vectors=["v(flag)"], analysis="\n".join(lines),
                      pre=mismatch.alter_lines(paths, SEED, corner.sigma_vt))
    try:
        vt0 = zero_crossing(*_read(work / "center_preset.dat"))[0]
        vt_low = range_end(*_read(work / "center_sink.dat"), vt0, -1)
        vt_high = range_end(*_read(work / "center_source.dat"), vt0, +1)
        flag_low, flag_high = flag_edges(*list(sweep.values())[:2], vt0, vdd)
    except ValueError as error:
        raise spice.SimulationError(f"centring block: {error}") from None

    # Offset and gm_T at vt0, the loop's seed first
    names = (SEED,) + SEEDS
    lines = [f"alter Vtrack dc={vdd:.6g}", f"alter Vvt dc={vt0:.6g}"]
    for index, seed in enumerate(names):
        (work / f"center_offset_{index}.dat").unlink(missing_ok=True)
        lines += mismatch.alter_lines(paths, seed, corner.sigma_vt)
        lines.append(f"dc Vvc {mid - OFFSET_SPAN:.6g} {mid + OFFSET_SPAN:.6g} {OFFSET_STEP}")
        lines.append(f"wrdata center_offset_{index}.dat i(Vvt)")
    print(f"  centring block: offset over {len(names)} seeds", file=sys.stderr, flush=True)
    _run(text, "model_center_offset", work, vectors=["i(Vvt)"], analysis="\n".join(lines))
    results = []
    for index, seed in enumerate(names):
        try:
            results.append(zero_crossing(*_read(work / f"center_offset_{index}.dat")))
        except ValueError as error:
            raise spice.SimulationError(f"centring block, seed {seed}: {error}") from None
    gm = results[0][1]
    offsets = [at - mid for at, _ in results]
    print("  centring block: preset and hold", file=sys.stderr, flush=True)
    settle, drifts = preset_and_hold(corner, mid, vt0,
                                     (flag_low + HOLD_INSIDE, flag_high - HOLD_INSIDE), paths)
    return {"gm_s": gm, "ct_f": capacitance(corner), "vt_low_v": vt_low,
            "vt_high_v": vt_high, "vt0_v": vt0, "flag_low_v": flag_low, "flag_high_v": flag_high,
            "offset_v": offsets[0], "offset_seeds_v": offsets[1:],
            "offset_3sigma_v": three_sigma(offsets[1:]), "vmid_divider_v": mid,
            "preset_settle_s": settle, "hold_drift_v": largest(drifts)}
