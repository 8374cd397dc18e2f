# Linear loop model

import bisect
import math
from dataclasses import dataclass, replace

import numpy as np

from model import bands

F_REF = 100e6
RATIOS = (16, 20, 24, 28, 32)
SAMPLING = ("delay", "hold", "none")

# Keys of the measured figures that the loop needs, all positive
MEASURED = ("icp_up_a", "icp_dn_a", "kvco_hz_per_v", "kvl_hz_per_v", "vmid_v",
            "vc_min_v", "vc_max_v", "band_mid_hz", "band_fast_hz", "band_slow_hz",
            "fldo_hz", "fhf_hz", "r1_ohm", "c1_f", "c2_f", "chf_f", "rhf_ohm")


@dataclass(frozen=True)
class LoopParams:
    icp_a: float
    kvco_hz_per_v: float
    kvl_hz_per_v: float
    r1_ohm: float
    c1_f: float
    c2_f: float
    chf_f: float
    rhf_ohm: float
    fldo_hz: float
    n: int
    cphf_f: float = 0.0
    kvl_slow_hz_per_v: float = 0.0
    vl_bias_tau_s: float = 0.0
    f_ref: float = F_REF
    sampling: str = "delay"
    feed_forward: bool = True
    kvt_hz_per_v: float = 0.0
    gm_t_s: float = 0.0
    ct_f: float = 0.0

    def __post_init__(self):
        for name in ("icp_a", "kvco_hz_per_v", "r1_ohm", "c1_f", "fldo_hz", "f_ref"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"{name} must be finite and positive, got {value!r}")
        for name in ("kvl_hz_per_v", "c2_f", "chf_f", "rhf_ohm", "cphf_f", "vl_bias_tau_s",
                     "kvt_hz_per_v", "gm_t_s", "ct_f"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value >= 0):
                raise ValueError(f"{name} must be finite and not negative, got {value!r}")

        # The slow part may take the vl gain down toward DC, never below zero
        slow = self.kvl_slow_hz_per_v
        if not (math.isfinite(slow) and self.kvl_hz_per_v + slow >= 0):
            raise ValueError(f"kvl_slow_hz_per_v must be finite and leave a DC vl gain, got {slow!r}")
        if self.chf_f > 0 and self.rhf_ohm <= 0:
            raise ValueError("C_HF needs R_HF to its AC ground")
        if int(self.n) != self.n or self.n < 1:
            raise ValueError(f"divider ratio must be a positive integer, got {self.n!r}")
        if self.kvl_slow_hz_per_v != 0 and self.vl_bias_tau_s <= 0:
            raise ValueError("a slow vl gain needs its time constant")
        if self.kvt_hz_per_v * self.gm_t_s > 0 and self.ct_f <= 0:
            raise ValueError("the centring path needs its capacitor C_T")
        if self.sampling not in SAMPLING:
            raise ValueError(f"sampling must be one of {SAMPLING}, got {self.sampling!r}")


def _figure(params, key):
    if key not in params:
        raise ValueError(f"block figure {key} is missing")
    value = params[key]
    values = np.asarray(value, dtype=float) if not isinstance(value, str) else None
    if values is None or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError(f"block figure {key} is garbled: {value!r}")
    return value


def band_curve(params, code):
    """Band frequency against vc as a parabola through vc_min, vmid and vc_max."""
    points = np.array([_figure(params, "vc_min_v"), _figure(params, "vmid_v"),
                       _figure(params, "vc_max_v")], dtype=float)
    if not points[0] < points[1] < points[2]:
        raise ValueError("vmid must lie inside the control window")
    table = [np.asarray(_figure(params, key), dtype=float)
             for key in ("band_fast_hz", "band_mid_hz", "band_slow_hz")]
    if any(column.shape != (bands.COUNT,) for column in table):
        raise ValueError(f"band tables must hold {bands.COUNT} frequencies")
    values = np.array([column[code] for column in table])
    if not values[0] > values[1] > values[2]:
        raise ValueError(f"band {code} does not slow down as vc rises")
    return np.polyfit(points, values, 2)


def lock_point(params, code, target):
    """vc at which a band gives target, from its parabola; may lie outside the window."""
    curve = band_curve(params, code)
    low, high = params["vc_min_v"], params["vc_max_v"]
    span = high - low

    # Take the root on the falling side of the parabola nearest the window
    roots = np.roots(curve - np.array([0, 0, target]))
    roots = roots[np.isreal(roots)].real
    slope = np.polyval(np.polyder(curve), roots)
    roots = roots[(slope < 0) & (roots > low - 2 * span) & (roots < high + 2 * span)]
    if roots.size == 0:
        # Fall back to the chord through the window edges
        chord = np.polyfit([low, high], np.polyval(curve, [low, high]), 1)
        return float((target - chord[1]) / chord[0])
    return float(roots[np.argmin(np.abs(roots - 0.5 * (low + high)))])


def interpolate(x, xp, fp):
    """np.interp of one point, held at the ends, in plain floats.

    The time-domain loop calls this at every event, where numpy's call costs
    ten times the arithmetic. The formula is numpy's, so the figures are the same.
    """
    if x != x:
        return x
    if x <= xp[0]:
        return fp[0]
    last = len(xp) - 1
    if x >= xp[last]:
        return fp[last]
    k = bisect.bisect_right(xp, x) - 1
    slope = (fp[k + 1] - fp[k]) / (xp[k + 1] - xp[k])
    value = slope * (x - xp[k]) + fp[k]
    if value != value:
        value = slope * (x - xp[k + 1]) + fp[k + 1]
        if value != value and fp[k] == fp[k + 1]:
            value = fp[k]
    return value


def pump_interpolator(params):
    """I_CP at a temperature and vt over I_CP at the corner with vt at vt0, or None.

    The pump mirrors the bias block's copy of the ring's bias current, so I_CP
    follows that copy's table, linear in temperature and in vt and held at the
    table's ends. Without the table there is nothing to follow.
    """
    table = params.get("bias_copy")
    if not table:
        return None
    temps = np.asarray(table["temps_c"], dtype=float)
    points = np.asarray(table["vt_v"], dtype=float)
    amps = np.asarray(table["icp_a"], dtype=float)
    if (amps.shape != (temps.size, points.size) or temps.size < 2 or points.size < 2
            or np.any(np.diff(temps) <= 0) or np.any(np.diff(points) <= 0)
            or not np.all(np.isfinite(amps)) or np.any(amps <= 0)):
        raise ValueError("pump bias copy table is garbled")
    own = float(params["temp_c"])
    vt0 = float(_figure(params["center"], "vt0_v"))
    temps, points = [float(t) for t in temps], [float(v) for v in points]
    columns = [[float(value) for value in column] for column in amps.T]

    def current(temp, vt):
        row = [interpolate(temp, temps, column) for column in columns]
        return interpolate(vt, points, row)

    base = current(own, vt0)

    def scale(temp=None, vt=None):
        return current(own if temp is None else temp, vt0 if vt is None else vt) / base

    return scale


def pump_scale(params, temp=None, vt=None):
    """I_CP at temp and vt over I_CP at the corner with vt at vt0."""
    if temp is None and vt is None:
        return 1.0
    interpolate = pump_interpolator(params)
    return 1.0 if interpolate is None else interpolate(temp, vt)


def from_measured(params, n, code=None, **options):
    """Loop parameters for ratio n from the model bench's block figures.

    K_VCO and K_VL are measured in the band nearest 3.2 GHz at vmid; in the band
    the ratio uses they are scaled by the band's own slope at its lock point,
    or at vc where the option gives it.
    C_PHF is the ffx load that the measured f_HF implies beside C_HF. The ring's
    vl gain rises from kvl_hz_per_v just after a step of vl to kvl_dc_hz_per_v
    with vl_bias_tau_s when the block figures give them, or falls to it where the
    fast gain is the larger.
    """
    for key in MEASURED:
        _figure(params, key)
    f_ref = options.pop("f_ref", F_REF)
    target = n * f_ref
    band_mid = np.asarray(params["band_mid_hz"], dtype=float)
    reference = int(params.get("band_code", np.argmin(np.abs(band_mid - 3.2e9))))
    if code is None:
        code = int(np.argmin(np.abs(band_mid - target)))
    reference_slope = np.polyval(np.polyder(band_curve(params, reference)), params["vmid_v"])
    vc = options.pop("vc", None)
    if vc is None:
        vc = lock_point(params, code, target)
    vc = min(max(vc, params["vc_min_v"]), params["vc_max_v"])
    slope = np.polyval(np.polyder(band_curve(params, code)), vc)
    scale = float(slope / reference_slope)
    cphf = max(0.0, 1 / (2 * math.pi * params["rhf_ohm"] * params["fhf_hz"]) - params["chf_f"])
    temp, vt = options.pop("temp", None), options.pop("vt", None)
    icp = 0.5 * (params["icp_up_a"] + params["icp_dn_a"]) * pump_scale(params, temp, vt)
    options = {**centring_options(params, temp, scale), **options}
    slow, tau = 0.0, 0.0
    if params.get("vl_bias_tau_s"):
        tau = float(_figure(params, "vl_bias_tau_s"))
        slow = (float(_figure(params, "kvl_dc_hz_per_v")) - params["kvl_hz_per_v"]) * scale
    return LoopParams(
        icp_a=icp,
        kvco_hz_per_v=params["kvco_hz_per_v"] * scale,
        kvl_hz_per_v=params["kvl_hz_per_v"] * scale,
        r1_ohm=params["r1_ohm"], c1_f=params["c1_f"], c2_f=params["c2_f"],
        chf_f=params["chf_f"], rhf_ohm=params["rhf_ohm"], fldo_hz=params["fldo_hz"],
        cphf_f=cphf, kvl_slow_hz_per_v=slow, vl_bias_tau_s=tau, n=n, f_ref=f_ref, **options)


def temperature_table(params, key, temp):
    """A per-temperature figure at temp, interpolated linearly and held beyond the table's ends."""
    return temperature_interpolator(params, key)(temp)


def temperature_interpolator(params, key):
    """The per-temperature figure as a function of temperature, its table checked once.

    Linear between the table's temperatures and held beyond its ends. The
    ramps call it at every loop event, so it reads the table only here.
    """
    table = params.get(key)
    if not isinstance(table, dict) or len(table) < 2:
        raise ValueError(f"block figure {key} needs two temperatures or more")
    try:
        points = sorted((float(t), float(value)) for t, value in table.items())
    except (TypeError, ValueError):
        raise ValueError(f"block figure {key} is garbled: {table!r}") from None
    temps = [t for t, _ in points]
    values = [value for _, value in points]
    if (not all(math.isfinite(v) and v > 0 for v in values)
            or not all(math.isfinite(t) for t in temps)
            or any(b <= a for a, b in zip(temps, temps[1:]))):
        raise ValueError(f"block figure {key} is garbled: {table!r}")

    def at(temp):
        if temp <= temps[0]:
            return values[0]
        k = bisect.bisect_left(temps, temp)
        if k >= len(temps):
            return values[-1]
        share = (temp - temps[k - 1]) / (temps[k] - temps[k - 1])
        return values[k - 1] + share * (values[k] - values[k - 1])

    return at


def centring_options(params, temp=None, scale=1.0):
    """gm_T, C_T and K_vt of the centring path, at temp when the figures have a table.

    Without the centring block's figures the path is left out.
    """
    block = params.get("center")
    if not block:
        return {}
    gm = float(_figure(block, "gm_s"))
    ct = float(_figure(block, "ct_f"))
    if temp is not None and "kvt_temp_hz_per_v" in params:
        kvt = temperature_table(params, "kvt_temp_hz_per_v", temp)
    else:
        kvt = float(_figure(params, "kvt_hz_per_v"))
    return {"kvt_hz_per_v": kvt * scale, "gm_t_s": gm, "ct_f": ct}


# Blocks in s

def filter_impedance(p, s):
    """Impedance at vc: C2, R1 in series with C1, and C_HF into R_HF beside C_PHF."""
    admittance = s * p.c2_f + s * p.c1_f / (1 + s * p.r1_ohm * p.c1_f)
    if p.chf_f > 0:
        branch = p.rhf_ohm / (1 + s * p.rhf_ohm * p.cphf_f)
        admittance = admittance + 1 / (1 / (s * p.chf_f) + branch)
    return 1 / admittance


def high_pass(p, s):
    """ffx over vc through C_HF, with R_HF to the AC ground vl0."""
    if p.chf_f == 0:
        return np.zeros_like(s)
    branch = p.rhf_ohm / (1 + s * p.rhf_ohm * p.cphf_f)
    return branch / (branch + 1 / (s * p.chf_f))


def regulator(p, s):
    """vl over the regulator's input, a single pole at f_LDO."""
    return 1 / (1 + s / (2 * math.pi * p.fldo_hz))


def ring_gain(p, s):
    """Ring frequency per volt of vc, with vl following ffx when feed-forward is on.

    The ring speeds up as vc falls and as vl rises, so the feed-forward term
    cancels part of the direct one.
    """
    gain = -p.kvco_hz_per_v * np.ones_like(s)
    if p.kvt_hz_per_v * p.gm_t_s > 0:
        # vt integrates vc's distance from vmid and speeds the ring up as it rises
        gain = gain - p.kvt_hz_per_v * p.gm_t_s / (s * p.ct_f)
    if p.feed_forward:
        gain = gain + vl_gain(p, s) * regulator(p, s) * high_pass(p, s)
    return gain


def vl_gain(p, s):
    """Ring frequency per volt of vl: the fast part, and the part behind the bias pole."""
    gain = p.kvl_hz_per_v * np.ones_like(s)
    if p.vl_bias_tau_s > 0:
        gain = gain + p.kvl_slow_hz_per_v / (1 + s * p.vl_bias_tau_s)
    return gain


def sampling(p, s):
    period = 1 / p.f_ref
    if p.sampling == "delay":
        return np.exp(-s * period / 2)
    if p.sampling == "hold":
        return (1 - np.exp(-s * period)) / (s * period)
    return np.ones_like(s)


def open_loop(p, frequency):
    """Loop gain at frequency in Hz, phase error to divided phase.

    The pump sinks current when the reference leads, hence the minus sign; with
    the ring's negative gain the product is positive at low frequency.
    """
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    pump = -p.icp_a / (2 * math.pi)
    ring_phase = 2 * math.pi * ring_gain(p, s) / s
    return pump * filter_impedance(p, s) * ring_phase / p.n * sampling(p, s)


def closed_loop(p, frequency):
    gain = open_loop(p, frequency)
    return gain / (1 + gain)


# Figures

GRID = np.logspace(3, 9.5, 3000)


def _bisect(function, low, high, iterations=80):
    """Root of function between two frequencies, on a log scale."""
    f_low = function(low)
    for _ in range(iterations):
        middle = math.sqrt(low * high)
        value = function(middle)
        if (value > 0) == (f_low > 0):
            low, f_low = middle, value
        else:
            high = middle
    return math.sqrt(low * high)


def crossover(p):
    """First frequency where the loop gain falls through one."""
    magnitude = np.abs(open_loop(p, GRID))
    falls = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if falls.size == 0:
        raise ValueError("loop gain never falls through one")
    k = falls[0]
    return _bisect(lambda f: abs(open_loop(p, f)) - 1, GRID[k], GRID[k + 1])


def phase_margin(p):
    """Phase margin in degrees at the crossover, phase unwrapped from low frequency."""
    fc = crossover(p)
    grid = np.append(GRID[GRID < fc], fc)
    phase = np.unwrap(np.angle(open_loop(p, grid)))

    # A type-II loop starts at -180 degrees
    phase -= 2 * math.pi * round((phase[0] + math.pi) / (2 * math.pi))
    return float(180 + math.degrees(phase[-1]))


def bandwidth(p):
    """Closed-loop -3 dB bandwidth: where the response last falls under 0.707."""
    magnitude = np.abs(closed_loop(p, GRID))
    if magnitude[0] < 1 / math.sqrt(2):
        raise ValueError("closed loop is already 3 dB down at the lowest frequency")
    peak = int(np.argmax(magnitude))
    falls = np.flatnonzero((magnitude[peak:-1] >= 1 / math.sqrt(2))
                           & (magnitude[peak + 1:] < 1 / math.sqrt(2))) + peak
    if falls.size == 0:
        raise ValueError("closed loop never falls 3 dB")
    k = falls[0]
    return _bisect(lambda f: abs(closed_loop(p, f)) - 1 / math.sqrt(2), GRID[k], GRID[k + 1])


# State space of the filter, feed-forward path and regulator

def expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    matrix = np.asarray(matrix, dtype=float)
    norm = np.abs(matrix).sum(axis=1).max()
    squarings = max(0, int(math.ceil(math.log2(norm / 0.25))) if norm > 0.25 else 0)
    scaled = matrix / 2 ** squarings
    result = np.eye(matrix.shape[0])
    term = np.eye(matrix.shape[0])
    for order in range(1, 20):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def state_space(p, c2_floor=1e-9):
    """dx/dt = A x + B i for x = (vc, v1, ffx - vl0, vl, vl behind the bias pole).

    The ring's frequency deviation is the returned row times x. A vc node with
    no capacitance gets c2_floor times C1, which leaves the response the same
    to within that fraction.
    """
    c2 = p.c2_f if p.c2_f + p.chf_f > 0 else c2_floor * p.c1_f
    g1 = 1 / p.r1_ohm
    ghf = 1 / p.rhf_ohm if p.chf_f > 0 else 1.0
    capacitance = np.array([
        [c2 + p.chf_f, 0, -p.chf_f],
        [0, p.c1_f, 0],
        [-p.chf_f, 0, p.chf_f + p.cphf_f + (0 if p.chf_f > 0 else 1e-15)]])
    conductance = np.array([[g1, -g1, 0], [-g1, g1, 0], [0, 0, ghf]])
    wl = 2 * math.pi * p.fldo_hz

    # Without a bias pole the fifth state still runs, at the regulator's rate, unused
    wb = 1 / p.vl_bias_tau_s if p.vl_bias_tau_s > 0 else wl / 3
    a = np.zeros((5, 5))
    a[:3, :3] = -np.linalg.solve(capacitance, conductance)
    a[3, 3] = -wl
    if p.feed_forward:
        a[3, 2] = wl
    a[4, 3], a[4, 4] = wb, -wb
    b = np.zeros(5)
    b[:3] = np.linalg.solve(capacitance, [1.0, 0, 0])
    ring = np.array([-p.kvco_hz_per_v, 0, 0, p.kvl_hz_per_v, p.kvl_slow_hz_per_v])
    return a, b, ring


def cycle_map(p):
    """State and phase over one reference period with no pump current.

    Returns the state transition, and the row that gives the ring cycles gained
    over the period from the state at its start.
    """
    a, _, ring = state_space(p)
    period = 1 / p.f_ref
    size = a.shape[0]
    augmented = np.zeros((2 * size, 2 * size))
    augmented[:size, :size] = a * period
    augmented[:size, size:] = np.eye(size) * period
    exponential = expm(augmented)
    transition = exponential[:size, :size]
    integral = exponential[:size, size:]
    return transition, ring @ integral


def phase_step_errors(p, step_s, cycles):
    """Phase error at each reference edge after the reference steps step_s later.

    The loop is in lock before the step. Errors are feedback minus reference
    edge times in seconds, as the transistor loop reports them, so the first is
    -step_s. The pump's charge lands as an impulse at each reference edge,
    which is exact while the error is short against the filter's fastest time
    constant and gives the sampling delay of the loop by itself.
    """
    if not (math.isfinite(step_s) and int(cycles) == cycles and cycles >= 1):
        raise ValueError("step must be finite and cycles a positive integer")
    _, b, _ = state_space(p)
    transition, phase_row = cycle_map(p)
    f_out = p.n * p.f_ref
    state = np.zeros(b.size)
    error = -step_s
    errors = []
    for _ in range(int(cycles)):
        errors.append(error)

        # Pump sinks when the feedback lags, which speeds the ring up
        state = state + b * (-p.icp_a * error)
        gained = phase_row @ state
        state = transition @ state
        error = error - gained / f_out
    return np.array(errors)


def figures(p):
    return {"pm_deg": phase_margin(p), "bw_mhz": bandwidth(p) / 1e6,
            "fc_mhz": crossover(p) / 1e6}


def centring_ugf(p):
    """Unity-gain frequency of the centring loop, gm_T K_vt / (2 pi C_T K_VCO), in Hz."""
    if not p.kvt_hz_per_v * p.gm_t_s > 0:
        raise ValueError("the loop has no centring path")
    return p.gm_t_s * p.kvt_hz_per_v / (2 * math.pi * p.ct_f * p.kvco_hz_per_v)


def centring_cost_deg(p):
    """Phase margin that the centring path costs."""
    return phase_margin(replace(p, kvt_hz_per_v=0.0)) - phase_margin(p)


def worst(values_by_ratio, lower_is_worse=True, target=None):
    """Worst value over ratios and the ratio that set it.

    With a target the worst is the value farthest from it.
    """
    if not values_by_ratio:
        raise ValueError("no ratios to pick from")
    items = list(values_by_ratio.items())
    for ratio, value in items:
        if not math.isfinite(value):
            raise ValueError(f"figure for ratio {ratio} is not finite")
    if target is not None:
        ratio, value = max(items, key=lambda item: abs(item[1] - target))
    elif lower_is_worse:
        ratio, value = min(items, key=lambda item: item[1])
    else:
        ratio, value = max(items, key=lambda item: item[1])
    return value, ratio


def with_options(p, **changes):
    return replace(p, **changes)
