# Waveform measurements

import numpy as np


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("time and value must be one-dimensional")
    if t.size != v.size:
        raise ValueError(f"time has {t.size} samples but value has {v.size}")
    if t.size < 2:
        raise ValueError(f"too few samples ({t.size})")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform contains NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    return t, v


def _edges(edges, minimum, what="edges"):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise ValueError(f"{what} must be one-dimensional")
    if edges.size < minimum:
        raise ValueError(f"{edges.size} {what}, at least {minimum} needed")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{what} contain NaN or infinity")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{what} are not strictly increasing")
    return edges


def _steady(edges):
    periods = np.diff(edges)
    typical = np.median(periods)
    if np.any(np.abs(periods / typical - 1) > 0.5):
        raise ValueError("clock edges are missing or doubled")
    return typical


def _crossings(t, v, level, rising):
    t, v = _waveform(t, v)
    if not np.isfinite(level):
        raise ValueError("crossing level is not finite")
    before, after = v[:-1], v[1:]
    if rising:
        index = np.flatnonzero((before < level) & (after >= level))
    else:
        index = np.flatnonzero((before > level) & (after <= level))
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def rising_edges(t, v, level):
    """Times where v crosses level upwards, interpolated between samples."""
    return _crossings(t, v, level, rising=True)


def falling_edges(t, v, level):
    """Times where v crosses level downwards, interpolated between samples."""
    return _crossings(t, v, level, rising=False)


def frequency(edges):
    """Mean frequency in Hz from the least-squares period of same-direction edges."""
    edges = _edges(edges, 3)
    _steady(edges)

    # Fit time against edge index, because the noise is in the times
    index = np.arange(edges.size, dtype=float)
    index -= index.mean()
    period = np.dot(index, edges - edges.mean()) / np.dot(index, index)
    return float(1.0 / period)


def phase_errors(ref_edges, fb_edges):
    """Pair each reference edge with its nearest feedback edge.

    Returns the paired reference times and the errors fb minus ref in seconds,
    positive when the feedback lags. Reference edges more than half a reference
    period outside the feedback record are left out.
    """
    ref = _edges(ref_edges, 2, "reference edges")
    fb = _edges(fb_edges, 1, "feedback edges")
    half = 0.5 * np.median(np.diff(ref))

    # Keep reference edges that the feedback record covers
    inside = (ref >= fb[0] - half) & (ref <= fb[-1] + half)
    ref = ref[inside]
    if ref.size == 0:
        raise ValueError("reference and feedback edges do not overlap")

    # Find the nearest feedback edge
    right = np.minimum(np.searchsorted(fb, ref), fb.size - 1)
    left = np.maximum(right - 1, 0)
    nearest = np.where(np.abs(fb[left] - ref) <= np.abs(fb[right] - ref), left, right)
    errors = fb[nearest] - ref

    # Refuse a skipped or repeated feedback edge, which is a wrong count and not a phase error
    if np.any(np.abs(errors) > half) or np.any(np.diff(nearest) != 1):
        raise ValueError("feedback edges do not pair one to one with reference edges")
    return ref, errors


def _errors(errors, minimum):
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < minimum:
        raise ValueError(f"{errors.size} phase errors, at least {minimum} needed")
    if not np.all(np.isfinite(errors)):
        raise ValueError("phase errors contain NaN or infinity")
    return errors


def settled_value(errors, fit_cycles=None, slowest=4.0):
    """Settled phase error from a fit of e_inf + a exp(-k / tau) to the tail.

    The fit covers the last fit_cycles errors (by default the last half of the
    record, past the loop's fast pole, and at least 8), with tau
    searched on a log grid from one cycle to slowest times the fit's length.
    A record that has not reached its tail extrapolates to a far value, so the
    lock figure built on it fails, as it should.
    """
    errors = _errors(errors, 8)
    count = max(8, errors.size // 2) if fit_cycles is None else int(fit_cycles)
    if count < 8 or count > errors.size:
        raise ValueError(f"fit over {count} of {errors.size} errors, 8 to all of them allowed")
    tail = errors[-count:]
    k = np.arange(count, dtype=float)

    # Fit the constant alone, then each time constant with its own linear solve
    best_residual = np.sum((tail - tail.mean()) ** 2)
    best_value = tail.mean()
    for tau in np.geomspace(1.0, slowest * count, 400):
        basis = np.column_stack([np.ones(count), np.exp(-k / tau)])
        coefficients, *_ = np.linalg.lstsq(basis, tail, rcond=None)
        residual = np.sum((basis @ coefficients - tail) ** 2)
        if residual < best_residual * (1 - 1e-9):
            best_residual, best_value = residual, coefficients[0]
    return float(best_value)


def lock_error(errors, cycles=20, fit_cycles=None):
    """Largest distance of the last cycles' phase errors from the settled value."""
    if cycles < 2:
        raise ValueError("lock error needs at least 2 cycles")
    errors = _errors(errors, max(cycles, 8))
    settled = settled_value(errors, fit_cycles)
    return float(np.max(np.abs(errors[-cycles:] - settled)))


def count_errors(clock_edges, divided_edges, ratio, intervals):
    """Divided periods, of the first intervals ones, whose clock count is not ratio."""
    clock = _edges(clock_edges, 1, "clock edges")
    divided = _edges(divided_edges, intervals + 1, "divided edges")[:intervals + 1]
    if clock[0] >= divided[0] or clock[-1] < divided[-1]:
        raise ValueError("clock record does not cover the divided periods")
    counts = np.diff(np.searchsorted(clock, divided, side="right"))
    return int(np.count_nonzero(counts != ratio))


def charge_per_cycle(t, current, centres, period):
    """Charge of a current over one period centred on each given time."""
    t, current = _waveform(t, current)
    centres = _edges(centres, 1, "cycle centres")
    if not period > 0:
        raise ValueError("period must be positive")
    if centres[0] - period / 2 < t[0] or centres[-1] + period / 2 > t[-1]:
        raise ValueError("a cycle lies outside the record")
    cumulative = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(t))])
    return np.interp(centres + period / 2, t, cumulative) - np.interp(centres - period / 2, t, cumulative)


def zero_charge_error(errors, charges):
    """Phase error at which the pump's net charge per cycle is zero.

    errors are fb minus ref, one for each charge. A later feedback edge
    draws more charge out of vc, so the charge must fall as the error rises.
    The zero is interpolated between the two neighbouring errors whose
    charges have opposite signs, and a zero outside them fails.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.ndim != 1 or charges.ndim != 1 or errors.size != charges.size:
        raise ValueError("one charge is needed for each phase error")
    if errors.size < 2:
        raise ValueError(f"{errors.size} charge points, at least 2 needed")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise ValueError("phase errors or charges contain NaN or infinity")

    # Order by error and check the pump's sense
    order = np.argsort(errors)
    errors, charges = errors[order], charges[order]
    if np.any(np.diff(errors) <= 0):
        raise ValueError("two charge points share one phase error")
    if np.any(np.diff(charges) >= 0):
        raise ValueError("the pump's charge does not fall as the feedback edge moves later")

    # Interpolate across the sign change
    crossing = np.flatnonzero((charges[:-1] >= 0) & (charges[1:] <= 0))
    if crossing.size == 0:
        raise ValueError(f"no zero charge between {errors[0] * 1e12:.1f} and {errors[-1] * 1e12:.1f} ps")
    i = crossing[0]
    return float(errors[i] + charges[i] * (errors[i + 1] - errors[i]) / (charges[i] - charges[i + 1]))


def sign_errors(errors, settled, charges, dead_band, minimum_judged=3):
    """Cycles whose pump charge has the wrong sign for their phase error.

    errors are fb minus ref. A feedback edge late against its settled place
    needs a faster ring, so vc must fall and the charge into vc must be
    negative. Cycles within dead_band of the settled error are not judged, and
    fewer than minimum_judged judged cycles fail.
    """
    errors = _errors(errors, 1)
    charges = np.asarray(charges, dtype=float)
    if charges.shape != errors.shape or not np.all(np.isfinite(charges)):
        raise ValueError(f"{charges.size} charges for {errors.size} phase errors")
    if not (np.isfinite(settled) and dead_band > 0):
        raise ValueError("settled error must be finite and the dead band positive")
    offset = errors - settled
    judged = np.abs(offset) >= dead_band
    if np.count_nonzero(judged) < minimum_judged:
        raise ValueError(f"{np.count_nonzero(judged)} cycles outside the dead band, "
                         f"at least {minimum_judged} needed")
    return int(np.count_nonzero(judged & (offset * charges >= 0))), int(np.count_nonzero(judged))


def step_response(errors, step_cycle, minimum_before=3):
    """Phase errors from the step on, less the course the cycles before it were on.

    A residual frequency error makes the locked cycles drift in a straight
    line, and that drift goes on under the step's response, so a line fitted
    to the cycles before the step is carried forward and taken off.
    """
    errors = _errors(errors, step_cycle + 1)
    if step_cycle < minimum_before:
        raise ValueError(f"{step_cycle} cycles before the step, at least {minimum_before} needed")
    before = np.arange(step_cycle)
    slope, offset = np.polyfit(before, errors[:step_cycle], 1)
    after = np.arange(step_cycle, errors.size)
    return errors[step_cycle:] - (offset + slope * after)


def agreement_pct(measured, predicted, step):
    """Largest gap between two phase-step responses, in percent of the step."""
    measured = _errors(measured, 2)
    predicted = _errors(predicted, 2)
    if measured.size != predicted.size:
        raise ValueError(f"{measured.size} measured errors against {predicted.size} predicted")
    if not (np.isfinite(step) and step != 0):
        raise ValueError("step must be finite and non-zero")
    return float(100 * np.max(np.abs(measured - predicted)) / abs(step))


def settle_time(times, errors, tolerance, minimum_settled=3):
    """First time from which every error stays within tolerance of the final one."""
    times, errors = _waveform(times, errors)
    if not tolerance > 0:
        raise ValueError("tolerance must be positive")
    outside = np.flatnonzero(np.abs(errors - errors[-1]) > tolerance)
    first = 0 if outside.size == 0 else outside[-1] + 1

    # Refuse a tail of one or two samples, which is the end of the record and not a settled loop
    if errors.size - first < minimum_settled:
        raise ValueError("the errors do not settle within the record")
    return float(times[first])


# Tone-free frequency of the spur floor, in reference frequencies: over a whole
# number of reference periods that is a multiple of 5, it holds whole cycles and
# is orthogonal to f_ref
FLOOR_TONE = 1.4


def spur_dbc(edge_times, f_ref, f_out, trend=0):
    """First reference spur in dBc from the rising-edge times of a clock.

    The edges are fitted with an ideal clock and a sinusoid at f_ref over a whole
    number of reference periods. The sinusoid's time amplitude, as phase at
    f_out, is the modulation index beta, and the spur is 20 log10(beta / 2).
    A trend of degree 2 or more adds powers of the edge index to the fit, so a
    slow phase drift, such as the tail of a step, is not read as a tone.
    """
    return _tone_dbc(edge_times, f_ref, f_out, trend, (f_ref,))[0]


def spur_floor_dbc(edge_times, f_ref, f_out, trend=0):
    """The spur fit at FLOOR_TONE times f_ref, where the loop puts no tone.

    It reads what the run's time step and truncation leave in the edges beside
    the spur, so a spur near it is not resolved. The reference tone is fitted
    with it, because the trend's columns would otherwise carry part of the spur
    into the floor. The record must hold a multiple of 5 reference periods, or
    the floor tone would not hold whole cycles.
    """
    edges = _edges(edge_times, 2)
    periods = int(np.floor((edges[-1] - edges[0]) * f_ref * (1 + 1e-9)))
    if periods < 5 or periods % 5:
        raise ValueError(f"edges span {periods} reference periods, not a multiple of 5")
    return _tone_dbc(edges, f_ref, f_out, trend, (f_ref, FLOOR_TONE * f_ref))[1]


def _tone_dbc(edge_times, f_ref, f_out, trend, tones):
    """Tones of the edges' timing in dBc, fitted together over whole reference periods."""
    if not (isinstance(trend, int) and 0 <= trend <= 4):
        raise ValueError("trend must be a polynomial degree from 0 to 4")
    if not (f_ref > 0 and f_out > f_ref):
        raise ValueError("need 0 < f_ref < f_out")
    edges = _edges(edge_times, 2)

    # Trim to whole reference periods
    periods = np.floor((edges[-1] - edges[0]) * f_ref * (1 + 1e-9))
    if periods < 4:
        raise ValueError(f"edges span {periods:.0f} reference periods, at least 4 needed")
    edges = edges[edges - edges[0] < periods / f_ref - 0.5 / f_out]

    # Check the edges belong to a clock near f_out
    index = np.arange(edges.size, dtype=float)
    period = _steady(edges)
    if abs(period * f_out - 1) > 0.01:
        raise ValueError(f"edge period {period:.4g} s does not match f_out {f_out:.4g} Hz")

    # Fit offset, period and the sinusoids together
    centred = (index - index.mean()) / max(index.size - 1, 1)
    columns = [np.ones_like(index), centred] + [centred ** power for power in range(2, trend + 1)]
    for tone in tones:
        angle = 2 * np.pi * tone * (edges - edges[0])
        columns += [np.cos(angle), np.sin(angle)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), edges - edges.mean(), rcond=None)
    levels = []
    for k in range(len(tones)):
        cosine, sine = coefficients[len(columns) - 2 * len(tones) + 2 * k:][:2]
        beta = 2 * np.pi * f_out * np.hypot(cosine, sine)
        levels.append(-np.inf if beta == 0 else float(20 * np.log10(beta / 2)))
    return levels


def time_average(t, v, t_from, t_to):
    """Mean of a waveform over a window, weighted by time, not by sample.

    The simulator crowds its points around edges, so a plain mean of the
    samples leans toward the values there.
    """
    t, v = _waveform(t, v)
    if not (t[0] <= t_from < t_to <= t[-1]):
        raise ValueError(f"window {t_from:.4g} to {t_to:.4g} s is outside the data "
                         f"({t[0]:.4g} to {t[-1]:.4g} s)")

    # Integrate over the window with its ends interpolated
    inner = (t > t_from) & (t < t_to)
    times = np.concatenate([[t_from], t[inner], [t_to]])
    values = np.concatenate([[np.interp(t_from, t, v)], v[inner], [np.interp(t_to, t, v)]])
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (t_to - t_from))


def power_mw(t, i_supply, vdd, t_from, t_to):
    """Average power in mW delivered by a supply source over a window.

    i_supply is the source current as ngspice reports it, negative while the
    source delivers power.
    """
    power = -vdd * time_average(t, i_supply, t_from, t_to) * 1e3
    if power < 0:
        raise ValueError("supply absorbs power: check the current's sign")
    return float(power)


def _values(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("no values to pick from")
    if not np.all(np.isfinite(values)):
        raise ValueError("values contain NaN or infinity")
    return values


def worst(values, higher_is_worse=True):
    """Largest value, or smallest when lower is worse."""
    values = _values(values)
    return float(values.max() if higher_is_worse else values.min())


def worst_deviation(values, target):
    """Value farthest from target, with its sign kept."""
    values = _values(values)
    return float(values[np.argmax(np.abs(values - target))])


def swing_edges(t, v, start, min_swing):
    """Rising edges at the middle of the swing, from start to the end of the record."""
    t, v, level = _mid_swing(t, v, start, min_swing)
    return rising_edges(t, v, level)


def _mid_swing(t, v, start, min_swing):
    """The record from start on and the middle of its swing, which must reach min_swing."""
    t, v = _waveform(t, v)
    keep = t >= start
    if np.count_nonzero(keep) < 2:
        raise ValueError(f"fewer than 2 samples from {start:.4g} s on")
    low, high = v[keep].min(), v[keep].max()
    if high - low < min_swing:
        raise ValueError(f"swing {high - low:.3f} V, under {min_swing:.3f} V, not oscillating")
    return t[keep], v[keep], 0.5 * (low + high)


def duty_pct(t, v, start, min_swing, min_cycles=3):
    """High share of whole cycles from start, in percent, at the middle of the swing.

    Both edges are interpolated between samples. The cycles run from the first
    rising edge to the last, and each must hold exactly one falling edge.
    """
    t, v, level = _mid_swing(t, v, start, min_swing)
    rises = rising_edges(t, v, level)
    falls = falling_edges(t, v, level)
    rises = _edges(rises, min_cycles + 1, "rising edges")
    _steady(rises)

    # Pair each cycle with its one falling edge
    inside = falls[(falls > rises[0]) & (falls < rises[-1])]
    cycle_of = np.searchsorted(rises, inside, side="right") - 1
    if inside.size != rises.size - 1 or np.any(cycle_of != np.arange(rises.size - 1)):
        raise ValueError("falling edges do not alternate with rising edges")
    high_time = np.sum(inside - rises[:-1])
    return float(100 * high_time / (rises[-1] - rises[0]))


def average_frequency(edges):
    """Mean frequency in Hz over the span from the first to the last edge."""
    edges = _edges(edges, 3)
    _steady(edges)
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def divider_counts(clock_edges, divided_edges, start):
    """Clock edges within each interval between divided-clock edges after start.

    An interval runs from just after one divided edge up to and including the next.
    """
    clock = _edges(clock_edges, 1, "clock edges")
    divided = _edges(divided_edges, 0, "divided edges")
    divided = divided[divided > start]
    counts = np.searchsorted(clock, divided, side="right")
    return [int(count) for count in np.diff(counts)]


def divider_errors(counts, ratios, minimum_intervals):
    """Number of ratios with too few intervals or any interval off its ratio."""
    if len(counts) == 0 or len(counts) != len(ratios):
        raise ValueError(f"{len(counts)} count lists for {len(ratios)} ratios")
    errors = 0
    for intervals, ratio in zip(counts, ratios):
        good = len(intervals) >= minimum_intervals and all(count == ratio for count in intervals)
        errors += not good
    return errors


def _sweep(x, *columns):
    x = np.asarray(x, dtype=float)
    columns = [np.asarray(column, dtype=float) for column in columns]
    if x.ndim != 1 or x.size < 2:
        raise ValueError("sweep needs at least 2 points")
    for column in columns:
        if column.shape != x.shape:
            raise ValueError(f"sweep has {x.size} points but a column has {column.size}")
    if not all(np.all(np.isfinite(values)) for values in [x, *columns]):
        raise ValueError("sweep contains NaN or infinity")
    if np.any(np.diff(x) <= 0):
        raise ValueError("sweep is not strictly increasing")
    return x, columns


def interpolate(x, y, at):
    """Value of y at x = at by linear interpolation inside the sweep."""
    x, (y,) = _sweep(x, y)
    if not x[0] <= at <= x[-1]:
        raise ValueError(f"{at:.4g} is outside the sweep ({x[0]:.4g} to {x[-1]:.4g})")
    return float(np.interp(at, x, y))


def mismatch_pct(vc, i_up, i_dn, window):
    """Largest |I_up - I_dn| over their mean, in percent, across the control window.

    Both currents are magnitudes and must be positive. The sweep must reach both
    window edges, within 1 nV for the sweep's own rounding.
    """
    vc, (i_up, i_dn) = _sweep(vc, i_up, i_dn)
    low, high = window
    if not low < high:
        raise ValueError(f"window {low:.4g} to {high:.4g} V is empty or reversed")
    if vc[0] > low + 1e-9 or vc[-1] < high - 1e-9:
        raise ValueError(f"sweep covers {vc[0]:.4f} to {vc[-1]:.4f} V, not the window")

    # Judge the points inside the window
    inside = (vc >= low - 1e-9) & (vc <= high + 1e-9)
    if np.any(i_up[inside] <= 0) or np.any(i_dn[inside] <= 0):
        raise ValueError("pump current is not positive throughout the window")
    mean = (i_up + i_dn) / 2
    return 100 * float(np.max(np.abs(i_up - i_dn)[inside] / mean[inside]))


def cancel_db(*, off, on):
    """Cancellation in dB from the tone amplitudes with cancellation off and on."""
    off, on = float(off), float(on)
    if not (np.isfinite(off) and np.isfinite(on) and off > 0 and on > 0):
        raise ValueError(f"tone amplitudes must be positive (off {off:.4g}, on {on:.4g})")
    return float(20 * np.log10(off / on))


def high_pass_corner(frequency, response):
    """Frequency in Hz where a high-pass response's phase falls through 45 degrees.

    The phase is interpolated against log frequency between the two points
    around the crossing. A phase that crosses more than once, or never, raises.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or frequency.size < 2:
        raise ValueError("frequency and response must be equal one-dimensional sweeps")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise ValueError("response contains NaN or infinity")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency is not positive and strictly increasing")

    # Find the single downward crossing
    phase = np.degrees(np.angle(response))
    crossing = np.flatnonzero((phase[:-1] > 45) & (phase[1:] <= 45))
    if crossing.size != 1:
        raise ValueError(f"phase falls through 45 degrees {crossing.size} times, once needed")
    k = crossing[0]
    logf = np.log10(frequency[k:k + 2])
    return float(10 ** np.interp(45, phase[k:k + 2][::-1], logf[::-1]))


def boxcar(t, v, start, stop, width, spacing):
    """Moving average over width on a uniform grid from start to stop.

    Returns the grid time at the end of each window and the average.
    """
    t, v = _waveform(t, v)
    if not (spacing > 0 and width >= spacing):
        raise ValueError("width must cover at least one grid spacing")
    grid = np.arange(start, stop, spacing)
    if grid.size == 0 or grid[0] < t[0] or grid[-1] > t[-1]:
        raise ValueError(f"grid {start:.4g} to {stop:.4g} s is outside the data "
                         f"({t[0]:.4g} to {t[-1]:.4g} s)")
    values = np.interp(grid, t, v)
    count = int(round(width / spacing))
    if count > grid.size:
        raise ValueError("averaging window is longer than the grid")
    kernel = np.ones(count) / count
    return grid[count - 1:], np.convolve(values, kernel, mode="valid")


def excursion(t, v, start, event, stop, width, spacing, minimum_before=10):
    """Largest move of the averaged signal after event from its mean level before it."""
    grid, mean = boxcar(t, v, start, stop, width, spacing)
    before = mean[grid < event]
    after = mean[grid >= event]
    if before.size < minimum_before:
        raise ValueError(f"{before.size} averaged points before the event, "
                         f"at least {minimum_before} needed")
    if after.size == 0:
        raise ValueError("no averaged points after the event")
    return float(np.max(np.abs(after - before.mean())))


def vl_excess_ratio(base, vc_run, vl_run):
    """Ring's gain from vl beyond its gain from vl - vc, as a share of its vc gain.

    Each run is (change, vl, vc): the ring's change (frequency or current)
    and the means or phasors of vl and vc. The DC form takes the runs' means
    against base; for a tone, base is None and the runs carry phasors. The
    change solves change = g_vl vl + g_vc vc from the two runs, and the ring
    that follows vl - vc alone has g_vl = -g_vc, so the figure is
    |g_vl + g_vc| / |g_vc|.
    """
    runs = [vc_run, vl_run]
    if base is not None:
        runs = [tuple(np.asarray(value, dtype=float) - np.asarray(ref, dtype=float)
                      for value, ref in zip(run, base)) for run in runs]
    rows, changes = [], []
    for run in runs:
        if len(run) != 3:
            raise ValueError("each run needs its change, vl and vc")
        change, vl, vc = (complex(value) for value in run)
        if not all(np.isfinite(value) for value in (change, vl, vc)):
            raise ValueError("a run holds NaN or infinity")
        rows.append([vl, vc])
        changes.append(change)
    matrix = np.array(rows, dtype=complex)
    if abs(np.linalg.det(matrix)) < 1e-6 * np.prod(np.linalg.norm(matrix, axis=1)):
        raise ValueError("the two runs do not move vl and vc apart")
    g_vl, g_vc = np.linalg.solve(matrix, np.array(changes, dtype=complex))
    if g_vc == 0:
        raise ValueError("the ring does not follow vc")
    return float(abs(g_vl + g_vc) / abs(g_vc))
