# Tone amplitude

import numpy as np


def _window(t, x, frequency, periods):
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or x.ndim != 1:
        raise ValueError("time and value must be one-dimensional")
    if t.size != x.size:
        raise ValueError(f"time has {t.size} samples but value has {x.size}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise ValueError("waveform contains NaN or infinity")
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    if not (np.isfinite(frequency) and frequency > 0):
        raise ValueError("frequency must be positive")

    # Keep the last whole periods of the record
    span = t[-1] - t[0]
    whole = int(np.floor(span * frequency * (1 + 1e-9)))
    if periods is not None:
        if periods > whole:
            raise ValueError(f"record holds {whole} periods, {periods} asked")
        whole = periods
    if whole < 2:
        raise ValueError(f"record holds {whole} whole periods, at least 2 needed")
    start = t[-1] - whole / frequency
    inside = t > start
    times = np.concatenate([[start], t[inside]])
    values = np.concatenate([[np.interp(start, t, x)], x[inside]])

    # Refuse a record too coarse to resolve the tone
    if times.size < 8 * whole:
        raise ValueError(f"{times.size} samples over {whole} periods, at least 8 a period needed")
    return times, values


def fit(t, x, frequency, periods=None):
    """Fit offset, slope and a sinusoid of known frequency over whole periods.

    The fit is a continuous least-squares fit, with the inner products taken by
    the trapezoid rule on the given samples, so uneven time steps are weighted
    by their length. A Hann taper weights the fit, because a ring's supply
    current can carry tones a hundred times larger than the one sought, and
    their leakage through a plain rectangular window would swamp it. The taper
    leaves the fit of a pure tone on an offset and slope exact. Returns
    (amplitude, phase in radians, offset), where the tone is
    amplitude * cos(2 pi f t + phase).
    """
    times, values = _window(t, x, frequency, periods)
    centre = 0.5 * (times[0] + times[-1])
    angle = 2 * np.pi * frequency * times
    basis = np.stack([np.ones_like(times), times - centre, np.cos(angle), np.sin(angle)])

    # Solve the normal equations built from tapered trapezoid integrals
    weights = np.zeros_like(times)
    steps = np.diff(times)
    weights[:-1] += 0.5 * steps
    weights[1:] += 0.5 * steps
    weights *= 0.5 - 0.5 * np.cos(2 * np.pi * (times - times[0]) / (times[-1] - times[0]))
    gram = (basis * weights) @ basis.T
    right = (basis * weights) @ values
    offset, _, a, b = np.linalg.solve(gram, right)
    return float(np.hypot(a, b)), float(np.arctan2(-b, a)), float(offset)


def amplitude(t, x, frequency, periods=None):
    """Peak amplitude of the tone at frequency over the record's last whole periods."""
    return fit(t, x, frequency, periods)[0]
