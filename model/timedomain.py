# Cycle-by-cycle loop model

import itertools
import math
from dataclasses import dataclass, field

import numpy as np

from model import bands, loop

F_REF = 100e6
VC_MIN = 0.26
VC_MAX = 0.39
LOCK_TOLERANCE = 5e-12
WAIT_CYCLES = 8
COUNT_CYCLES = 128
RESET_PULSE = 60e-12
RELEASE_PERIODS = (-4, -3, -2, -1, 0, 1, 2, 3, 4)
HOLD_WAIT_TAUS = 5
HOLD_WAIT_MIN = 3e-6

# Points along a ramp at which the closed-loop bandwidth is taken
RAMP_POINTS = 24

# The pump loses its current within this distance of either rail
PUMP_HEADROOM = 0.12


@dataclass
class Trace:
    ref: list = field(default_factory=list)
    fb: list = field(default_factory=list)
    vc: list = field(default_factory=list)
    vt: list = field(default_factory=list)
    temp: list = field(default_factory=list)


class Ring:
    """Band frequency against vc and temperature, from the block figures.

    Inside the window each band is the parabola through its three measured
    points; outside it continues along the tangent at the nearer edge. The
    temperature scales every band alike by the measured band's own drift.
    """

    def __init__(self, params, code, vdd):
        self.code = code
        self.vdd = vdd
        self.curve = [float(c) for c in loop.band_curve(params, code)]
        self.low, self.high = params["vc_min_v"], params["vc_max_v"]
        temps = params.get("ring_temp_hz")
        self.corner_temp = float(params.get("temp_c", 25.0))
        if temps:
            points = sorted((float(key), float(value)) for key, value in temps.items())
            if len(points) < 2 or any(not (math.isfinite(f) and f > 0) for _, f in points):
                raise ValueError("ring temperature figures are garbled")
            self.temps = [t for t, _ in points]
            self.temp_freqs = [f for _, f in points]
            self.corner_freq = self._interpolate(self.corner_temp)
        else:
            self.temps = None

    def _interpolate(self, temp):
        temps, freqs = self.temps, self.temp_freqs
        if temp <= temps[0]:
            return freqs[0]
        for k in range(1, len(temps)):
            if temp <= temps[k]:
                share = (temp - temps[k - 1]) / (temps[k] - temps[k - 1])
                return freqs[k - 1] + share * (freqs[k] - freqs[k - 1])
        return freqs[-1]

    def scale(self, temp):
        """Ring frequency at temp over that at the corner's temperature, the same vc."""
        if self.temps is None or temp is None or temp == self.corner_temp:
            return 1.0
        return self._interpolate(temp) / self.corner_freq

    def frequency(self, vc, temp=None):
        """Frequency and its slope against vc."""
        vc = min(max(vc, 0.0), self.vdd)
        edge = min(max(vc, self.low), self.high)
        a, b, c = self.curve
        value = (a * edge + b) * edge + c + (2 * a * edge + b) * (vc - edge)
        slope = 2 * a * edge + b
        scale = self.scale(temp)
        return value * scale, slope * scale


class Centre:
    """The centring path: vt integrates vc's distance from vmid plus the block's offset.

    vt is clamped to the output stage's range, and integrate() reports the
    flag, raised when vt passes either flag threshold. K_vt follows the die
    temperature where the figures give it by temperature.
    """

    def __init__(self, params):
        block = params["center"]
        for key in ("gm_s", "ct_f", "vt0_v", "vt_low_v", "vt_high_v", "flag_low_v", "flag_high_v"):
            value = block.get(key)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ValueError(f"centring figure {key} is missing or garbled: {value!r}")
        offset = block.get("offset_v")
        if not (isinstance(offset, (int, float)) and math.isfinite(offset)):
            raise ValueError(f"centring figure offset_v is missing or garbled: {offset!r}")
        if not (block["vt_low_v"] < block["flag_low_v"] < block["vt0_v"] < block["flag_high_v"]
                < block["vt_high_v"]):
            raise ValueError("centring range, flag thresholds and vt0 are out of order")
        lags = params.get("bias_filters_s")
        if not (isinstance(lags, (list, tuple)) and len(lags) == 2
                and all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0
                        for value in lags)):
            raise ValueError(f"bias filter time constants are missing or garbled: {lags!r}")
        self.rate = block["gm_s"] / block["ct_f"]
        self.target = params["vmid_v"] + offset
        self.vt0 = self.vt = float(block["vt0_v"])
        self.lags = [float(value) for value in lags]
        self.vt_pump = self.vt_ring = self.vt
        self.low, self.high = block["vt_low_v"], block["vt_high_v"]
        self.flag_low, self.flag_high = block["flag_low_v"], block["flag_high_v"]
        self.params = params
        self.kvt_at = None
        if "kvt_temp_hz_per_v" in params:
            self.kvt_at = loop.temperature_interpolator(params, "kvt_temp_hz_per_v")
        else:
            loop.centring_options(params)

    def kvt(self, temp):
        if temp is not None and self.kvt_at is not None:
            return self.kvt_at(temp)
        return float(self.params["kvt_hz_per_v"])

    def integrate(self, vc, h):
        """Move vt over h with vc's mean over that time; True once the flag is raised.

        The pump's copy follows vt behind the bias block's filter, and the ring
        behind that and the fixed source's gate filter as well.
        """
        self.vt = min(max(self.vt - self.rate * (vc - self.target) * h, self.low), self.high)
        self.vt_pump += (self.vt - self.vt_pump) * -math.expm1(-h / self.lags[0])
        self.vt_ring += (self.vt_pump - self.vt_ring) * -math.expm1(-h / self.lags[1])
        return self.vt <= self.flag_low or self.vt >= self.flag_high


class Loop:
    """The loop's analog state and its event-driven run, one band and ratio at a time.

    The filter, high-pass and regulator are kept in their own modes, so each
    step between events is exact for a constant pump current.
    """

    def __init__(self, params, n, code, *, temperature=None, reset_pulse=RESET_PULSE):
        self.params = params
        self.n = n
        self.vdd = float(params.get("vdd_v", 0.7))
        self.reset_pulse = reset_pulse
        self.i_up = float(params["icp_up_a"])
        self.i_dn = float(params["icp_dn_a"])
        self.temperature = temperature or (lambda t: None)

        # I_CP follows the bias copy at each reference edge, once the die or vt can move
        self.pump_scale = 1.0
        self.follow_bias = loop.pump_interpolator(params)
        self.set_band(code)

        # Split the linear system into its modes
        linear = loop.from_measured(params, n, code)
        a, b, _ = loop.state_space(linear)
        rates, vectors = np.linalg.eig(a)
        if np.max(np.abs(rates.imag)) > 1e-6 * np.max(np.abs(rates)):
            raise ValueError("filter state space has complex rates")
        vectors = vectors.real
        self.vectors = vectors
        self.inverse = np.linalg.inv(vectors)
        self.rates = [float(rate) for rate in rates.real]
        self.input = [float(value) for value in self.inverse @ b]
        self.vc_row = [float(value) for value in vectors[0]]
        self.vl_row = [float(value) for value in vectors[3]]
        self.slow_row = [float(value) for value in vectors[4]]
        self.kvl_base = linear.kvl_hz_per_v / linear.kvco_hz_per_v
        self.kvl_slow = linear.kvl_slow_hz_per_v / linear.kvco_hz_per_v

        self.centre = Centre(params) if params.get("center") else None
        self.tracking = False
        self.flag_time = None

        self.time = 0.0
        self.state = [params["vmid_v"], params["vmid_v"], 0.0, 0.0, 0.0]
        self.phase = 0.0
        self.ref_lead = False
        self.fb_lead = False
        self.reset_end = math.inf
        self.trace = Trace()

    @property
    def state(self):
        return self.vectors @ np.array(self.modes)

    @state.setter
    def state(self, value):
        self.modes = [float(z) for z in self.inverse @ np.asarray(value, dtype=float)]

    def set_band(self, code):
        self.code = code
        self.ring = Ring(self.params, code, self.vdd)

    def _voltages(self, modes):
        """vc, vl and vl behind the bias pole."""
        m0, m1, m2, m3, m4 = modes
        a, b, c = self.vc_row, self.vl_row, self.slow_row
        return (a[0] * m0 + a[1] * m1 + a[2] * m2 + a[3] * m3 + a[4] * m4,
                b[0] * m0 + b[1] * m1 + b[2] * m2 + b[3] * m3 + b[4] * m4,
                c[0] * m0 + c[1] * m1 + c[2] * m2 + c[3] * m3 + c[4] * m4)

    def frequency(self, modes, temp):
        """Ring frequency, its gains from the three voltages, and the voltages."""
        voltages = self._voltages(modes)
        vc, vl, slow = voltages
        value, slope = self.ring.frequency(vc, temp)
        if self.centre:
            value += self.centre.kvt(temp) * (self.centre.vt_ring - self.centre.vt0)

            # Scale the ring's gains as 1/I, its current following the bias copy in vt
            if self.follow_bias and temp is not None and self.centre.vt_ring != self.centre.vt0:
                slope *= self.follow_bias(temp, self.centre.vt0) / self.follow_bias(temp, self.centre.vt_ring)

        # The ring's vl gains follow its vc gain across bands
        gains = (slope, -slope * self.kvl_base, -slope * self.kvl_slow)
        return value + gains[1] * vl + gains[2] * slow, gains, voltages

    def pump(self):
        vc = self._voltages(self.modes)[0]
        source = self.i_up * self.pump_scale * min(1.0, max(0.0, (self.vdd - vc) / PUMP_HEADROOM))
        sink = self.i_dn * self.pump_scale * min(1.0, max(0.0, vc / PUMP_HEADROOM))
        return source * self.fb_lead - sink * self.ref_lead

    def _advance(self, h, current, start):
        """Modes after h, and ring cycles gained over h, from start = frequency(...)."""
        f0, gains, voltages = start
        modes, integral = [], []
        exp = math.exp
        for rate, z, w in zip(self.rates, self.modes, self.input):
            x = rate * h
            drive = w * current
            if abs(x) < 1e-4:
                e = 1 + x + x * x / 2
                phi1 = h * (1 + x / 2 + x * x / 6)
                phi2 = h * h * (0.5 + x / 6 + x * x / 24)
            else:
                e = exp(x)
                phi1 = (e - 1) / rate
                phi2 = (e - 1 - x) / (rate * rate)
            modes.append(e * z + phi1 * drive)
            integral.append(phi1 * z + phi2 * drive)
        vc_area, vl_area, slow_area = self._voltages(integral)
        vc, vl, slow = voltages
        self.vc_mean = vc_area / h if h > 0 else vc
        cycles = (f0 * h + gains[0] * (vc_area - vc * h) + gains[1] * (vl_area - vl * h)
                  + gains[2] * (slow_area - slow * h))
        return modes, cycles

    def run(self, until, ref_edges, fb_target, record_vc=False):
        """Run the closed loop to time until.

        ref_edges yields reference edge times; fb_target is the ring phase, in
        cycles, of the next divider edge. Returns the next reference edge and
        the next divider target.
        """
        next_ref = next(ref_edges)
        while self.time < until:
            temp = self.temperature(self.time)
            end = min(next_ref, self.reset_end, until)
            current = self.pump()
            start = self.frequency(self.modes, temp)
            h = end - self.time
            modes, cycles = self._advance(h, current, start)
            if self.phase + cycles >= fb_target:
                # Find the divider edge inside the step by Newton's method
                guess = min(h, max(0.0, (fb_target - self.phase) / start[0]))
                for _ in range(8):
                    modes, cycles = self._advance(guess, current, start)
                    change = (fb_target - self.phase - cycles) / self.frequency(modes, temp)[0]
                    guess = min(h, max(0.0, guess + change))
                    if abs(change) < 1e-14:
                        break
                modes, cycles = self._advance(guess, current, start)
                self.time += guess
                self.modes = modes
                flagged = self.tracking and self.centre.integrate(self.vc_mean, guess)
                self.phase = fb_target
                fb_target += self.n
                self.trace.fb.append(self.time)
                self.fb_lead = True
                if self.ref_lead:
                    self.reset_end = self.time + self.reset_pulse
                if flagged:
                    self.flag_time = self.time
                    return next_ref, fb_target
                continue
            self.time = end
            self.modes = modes
            self.phase += cycles
            if self.tracking and self.centre.integrate(self.vc_mean, h):
                self.flag_time = self.time
                return next_ref, fb_target
            if end == self.reset_end:
                self.ref_lead = self.fb_lead = False
                self.reset_end = math.inf
            if end == next_ref:
                self.trace.ref.append(end)
                if record_vc:
                    self.trace.vc.append(self._voltages(self.modes)[0])
                    if self.centre:
                        self.trace.vt.append(self.centre.vt)
                if self.follow_bias:
                    self.pump_scale = self.follow_bias(self.temperature(self.time),
                                                       self.centre.vt_pump if self.centre else None)
                self.ref_lead = True
                if self.fb_lead:
                    self.reset_end = self.time + self.reset_pulse
                next_ref = next(ref_edges)
        return next_ref, fb_target


def reference(start, step=0.0, step_at=math.inf):
    """Reference edges every period from start, later by step from step_at on."""
    k = 0
    while True:
        edge = start + k / F_REF
        yield edge + (step if edge >= step_at else 0.0)
        k += 1


def errors(trace):
    """Feedback minus reference time of each edge pair, in the order both came."""
    count = min(len(trace.ref), len(trace.fb))
    if count == 0:
        raise ValueError("no edge pairs in the run")
    ref = np.array(trace.ref[:count])
    return ref, np.array(trace.fb[:count]) - ref


def settle(times, error, tolerance=LOCK_TOLERANCE, tail=20):
    """Time after which every error stays within tolerance of the settled value."""
    times = np.asarray(times, dtype=float)
    error = np.asarray(error, dtype=float)
    if error.size < 2 * tail or not np.all(np.isfinite(error)):
        raise ValueError("too few phase errors to judge lock")
    final = error[-tail:]
    if final.max() - final.min() > tolerance / 5:
        raise ValueError(f"phase error still moves {1e12 * (final.max() - final.min()):.2f} ps "
                         "at the end of the run")
    outside = np.flatnonzero(np.abs(error - final.mean()) > tolerance)
    if outside.size == 0:
        return float(times[0])
    if outside[-1] >= error.size - tail:
        raise ValueError("phase error not settled within the run")
    return float(times[outside[-1] + 1])


# Band search with hold asserted

@dataclass
class Search:
    code: int
    counts: dict
    end_code: bool
    time: float
    vc: float


def band_search(params, n, *, start_vc=None, start_time=0.0, temp=None, phase=0.0):
    """Binary search of the band bits at the held vc, the slower neighbour, then the end-code flag.

    vc settles toward vmid with the hold time constant from start_vc; the
    divider runs freely through the whole search.
    """
    vmid = params["vmid_v"]
    tau = params["hold_tau_s"]
    vc0 = vmid if start_vc is None else start_vc
    target = COUNT_CYCLES
    time = start_time
    vdd = float(params.get("vdd_v", 0.7))
    counts = {}

    def held(t):
        return vmid + (vc0 - vmid) * math.exp(-(t - start_time) / tau)

    def measure(code):
        nonlocal time, phase
        ring = Ring(params, code, vdd)

        # Step through the wait and count cycles a reference period at a time
        for _ in range(WAIT_CYCLES):
            phase += ring.frequency(held(time), temp)[0] / F_REF
            time += 1 / F_REF
        start = phase
        for _ in range(COUNT_CYCLES):
            phase += ring.frequency(held(time), temp)[0] / F_REF
            time += 1 / F_REF
        counts[code] = int(math.floor(phase / n) - math.floor(start / n))
        return counts[code]

    code = 0
    for bit in reversed(range(bands.BITS)):
        trial = code | 1 << bit
        if measure(trial) >= target:
            code = trial
    if code not in counts:
        measure(code)
    if code < bands.COUNT - 1:
        neighbour = measure(code + 1)
        if abs(neighbour - target) < abs(counts[code] - target):
            code += 1
    end_code = code in (0, bands.COUNT - 1) and abs(counts[code] - target) > 1
    return Search(code, counts, end_code, time, held(time))


def search_margin_pct(params, n, code):
    """Tuning left in the band toward the nearer window edge, in percent of the target."""
    target = n * F_REF
    fast = params["band_fast_hz"][code]
    slow = params["band_slow_hz"][code]
    return 100 * min(fast - target, target - slow) / target


# Lock after the search

def acquire(params, n, search, release_periods, *, cycles=800, temperature=None):
    """Release hold after the search and run the loop; returns the loop and its errors.

    The divider restarts on a reference edge, and the prescaler's release puts
    its first edge release_periods ring periods late (early when negative).
    """
    model = Loop(params, n, search.code, temperature=temperature)
    model.time = search.time
    model.state = [search.vc, search.vc, 0.0, 0.0, 0.0]
    model.phase = 0.0
    start = search.time
    edges = reference(start + 1 / F_REF)
    model.run(start + cycles / F_REF, edges, n + release_periods * 1.0)
    times, error = errors(model.trace)
    return model, times - start, error


def lock_time(params, n, search, release_periods=RELEASE_PERIODS, cycles=800):
    """Worst lock time over the release phases, from the end of the search."""
    worst = (0.0, None)
    for periods in release_periods:
        _, times, error = acquire(params, n, search, periods, cycles=cycles)
        settled = settle(times, error)
        if settled > worst[0]:
            worst = (settled, periods)
    return worst


# Phase step from lock

def phase_step(params, n, code, step_s, cycles, vc=None):
    """Phase errors at each reference edge after the reference steps step_s later.

    The run without the step is taken off, so the pump's static offset and
    any drift of the start leave the response alone; the first error is -step_s.
    """
    target = n * F_REF
    vc = loop.lock_point(params, code, target) if vc is None else vc
    runs = []
    for step in (step_s, 0.0):
        model = Loop(params, n, code)
        model.state = [vc, vc, 0.0, 0.0, 0.0]
        edges = reference(1 / F_REF, step, 1.5 / F_REF)
        model.run((cycles + 1.6) / F_REF, edges, float(n))
        _, error = errors(model.trace)
        if error.size < cycles + 1:
            raise ValueError("run ended before the last cycle")
        runs.append(error[1:cycles + 1])
    return runs[0] - runs[1]


# Temperature ramps after calibration

@dataclass
class Ramp:
    margin: float
    code: int
    worst_temp: float
    exit_temp: float
    needed_vc: float
    flag_temp: float = math.nan
    vt_end: float = math.nan
    bw_min_mhz: float = math.nan
    bw_max_mhz: float = math.nan
    pm_min_deg: float = math.nan


def needed_vc(ring, target, temp):
    """vc at which the band gives target at temp, along the band's tangents outside the window.

    Where no vc between the rails reaches the target, the nearer rail is returned.
    """
    low, high = 0.0, ring.vdd
    a, b, c = ring.curve

    def frequency(vc):
        edge = min(max(vc, ring.low), ring.high)
        return ((a * edge + b) * edge + c + (2 * a * edge + b) * (vc - edge)) * ring.scale(temp)

    if frequency(high) >= target:
        return high
    if frequency(low) <= target:
        return low
    for _ in range(80):
        middle = 0.5 * (low + high)
        if frequency(middle) > target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def ramp(params, n, temp_from, temp_to, seconds, *, settle_cycles=600, keep_trace=False):
    """Calibrate at temp_from, lock, then ramp the die to temp_to over seconds.

    The margin is the smallest distance of vc from the nearer window edge,
    negative outside it; vc is taken no further than the rails, where the pump
    stops, so a loop that lost lock reads at most one window edge's distance
    to its rail. needed_vc is where the calibrated band would need vc at
    temp_to with vt at vt0, and exit_temp the temperature at which vc first
    left the window.

    With the centring block's figures, track rises at lock and vt integrates
    from vt0. A raised flag ends the ramp as a failure: the margin is then
    minus half the window, as for a loop that must search again.

    With keep_trace the loop's trace comes back beside the result, with the
    die temperature at each reference edge.
    """
    search = band_search(params, n, temp=temp_from)
    ramp_start = search.time + settle_cycles / F_REF

    def temperature(t):
        share = min(max((t - ramp_start) / seconds, 0.0), 1.0)
        return temp_from + (temp_to - temp_from) * share

    model = Loop(params, n, search.code, temperature=temperature)
    model.time = search.time
    model.state = [search.vc, search.vc, 0.0, 0.0, 0.0]
    edges = reference(search.time + 1 / F_REF)
    next_ref, target = model.run(ramp_start, edges, float(n), record_vc=True)

    # Raise track once locked
    model.tracking = model.centre is not None
    model.run(ramp_start + seconds, itertools.chain([next_ref], edges), target, record_vc=True)
    times = np.array(model.trace.ref)
    vc = np.clip(np.array(model.trace.vc), 0.0, model.vdd)
    during = times >= ramp_start
    if not np.any(during):
        raise ValueError("the ramp ended before it began")
    distance = np.minimum(vc[during] - VC_MIN, VC_MAX - vc[during])
    worst = int(np.argmin(distance))
    outside = np.flatnonzero(distance < 0)
    exit_temp = temperature(times[during][outside[0]]) if outside.size else math.nan
    margin = float(distance[worst])
    flag_temp, vt_end = math.nan, math.nan
    if model.centre:
        vt_end = model.centre.vt
        if model.flag_time is not None:
            flag_temp = temperature(model.flag_time)
            margin = -(VC_MAX - VC_MIN) / 2
    # Bandwidth and phase margin where the ramp stands, with vt and vc where the loop held them
    samples = np.unique(np.linspace(0, int(np.sum(during)) - 1, RAMP_POINTS).astype(int))
    ramp_times = times[during][samples]
    vts = np.array(model.trace.vt)[during][samples] if model.centre else [None] * samples.size
    vcs = vc[during][samples]
    held = [loop.figures(linear_at(params, n, search.code, temperature(when), vt, at))
            for when, vt, at in zip(ramp_times, vts, vcs)]
    bandwidths = [figures["bw_mhz"] for figures in held]
    result = Ramp(margin, search.code, temperature(times[during][worst]), exit_temp,
                  needed_vc(model.ring, n * F_REF, temp_to), flag_temp, vt_end,
                  min(bandwidths), max(bandwidths), min(figures["pm_deg"] for figures in held))
    if not keep_trace:
        return result
    model.trace.temp = [temperature(t) for t in model.trace.ref]
    return result, model.trace


def linear_at(params, n, code, temp, vt=None, vc=None):
    """Loop parameters of the calibrated band at a die temperature and vt, K_VCO and I_CP following them.

    The band's slope is taken at vc where it is given, else at its lock point
    at the corner. I_CP follows the bias copy. The ring's gains follow the die through the
    K_VCO table and, away from vt0, go as 1/I with the ring's current following
    the same copy, as the time-domain loop's do.
    """
    linear = loop.from_measured(params, n, code, temp=float(temp), vt=vt, vc=vc)
    drift = 1.0
    if "kvco_temp_hz_per_v" in params:
        drift = (loop.temperature_table(params, "kvco_temp_hz_per_v", float(temp))
                 / loop.temperature_table(params, "kvco_temp_hz_per_v", float(params["temp_c"])))
    current = 1.0
    if vt is not None and params.get("bias_copy"):
        vt0 = float(params["center"]["vt0_v"])
        current = loop.pump_scale(params, float(temp), vt) / loop.pump_scale(params, float(temp), vt0)
    gain = drift / current
    return loop.with_options(linear, kvco_hz_per_v=linear.kvco_hz_per_v * gain,
                             kvl_hz_per_v=linear.kvl_hz_per_v * gain,
                             kvl_slow_hz_per_v=linear.kvl_slow_hz_per_v * gain)


# Cold start

def cold_start(params, n, vc_start=0.0, release_periods=4):
    """Power-up with vc at vc_start: hold wait, search, lock. Returns the times."""
    wait = max(HOLD_WAIT_TAUS * params["hold_tau_s"], HOLD_WAIT_MIN)
    held = params["vmid_v"] + (vc_start - params["vmid_v"]) * math.exp(-wait / params["hold_tau_s"])
    search = band_search(params, n, start_vc=held, start_time=wait)
    _, times, error = acquire(params, n, search, release_periods)
    return {"search_end_us": search.time * 1e6, "code": search.code,
            "lock_us": (search.time + settle(times, error)) * 1e6}
