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


def tone_sources(name, node, tones, amplitudes, dc=0.0):
    """A chain of sine sources from node down to ground, one a tone."""
    lines, top = [], node
    for index, (frequency, amplitude) in enumerate(zip(tones, amplitudes)):
        bottom = "0" if index == len(tones) - 1 else f"{name}_{index}"
        offset = dc if index == 0 else 0.0
        lines.append(f"V{name}{index} {top} {bottom} dc {offset:.6g} "
                     f"sin({offset:.6g} {amplitude:.6g} {frequency:.6g})")
        top = bottom
    return "\n".join(lines)


def tone_phasors(t, x, frequencies, record, degree=3):
    """Complex amplitudes of known tones fitted together over the last record of a run.

    The tones and a polynomial baseline are fitted by least squares, with the
    inner products taken by the trapezoid rule under a Hann taper, as in
    tone.fit. Fitting the tones together removes their leakage into each
    other, so the record needs to hold only two periods of the lowest tone
    and one period of the closest pair's difference. Returns one phasor a
    tone, amplitude * exp(j phase) for amplitude * cos(2 pi f t + phase).
    """
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if t.ndim != 1 or t.shape != x.shape:
        raise ValueError("time and value must be one-dimensional and of equal length")
    if t.size < 2 or not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise ValueError("waveform is too short or contains NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    if frequencies.ndim != 1 or frequencies.size == 0 or not np.all(frequencies > 0):
        raise ValueError("tones must be positive frequencies")
    if not (record > 0 and record <= (t[-1] - t[0]) * (1 + 1e-9)):
        raise ValueError(f"record of {record:.4g} s does not fit in the run")
    if frequencies.min() * record < 2 * (1 - 1e-9):
        raise ValueError(f"record holds under two periods of {frequencies.min() / 1e6:.4g} MHz")
    spread = np.diff(np.sort(frequencies))
    if spread.size and spread.min() * record < 1 - 1e-9:
        raise ValueError("record is too short to separate the closest tones")

    # Take the record from the end of the run
    start = max(t[-1] - record, t[0])
    inside = t > start
    times = np.concatenate([[start], t[inside]])
    values = np.concatenate([[np.interp(start, t, x)], x[inside]])
    if times.size < 8 * frequencies.max() * record:
        raise ValueError(f"{times.size} samples are under 8 a period of {frequencies.max() / 1e6:.4g} MHz")

    # Build the baseline and tone columns
    scaled = 2 * (times - times[0]) / (times[-1] - times[0]) - 1
    angle = 2 * np.pi * np.outer(frequencies, times)
    basis = np.vstack([scaled ** k for k in range(degree + 1)]
                      + [np.cos(angle), np.sin(angle)])

    # Solve the tapered normal equations
    weights = np.zeros_like(times)
    steps = np.diff(times)
    weights[:-1] += 0.5 * steps
    weights[1:] += 0.5 * steps
    weights *= 0.5 - 0.5 * np.cos(np.pi * (scaled + 1))
    gram = (basis * weights) @ basis.T
    solution = np.linalg.solve(gram, (basis * weights) @ values)
    cosine = solution[degree + 1:degree + 1 + frequencies.size]
    sine = solution[degree + 1 + frequencies.size:]
    return cosine - 1j * sine


def closed_loop_bandwidth(frequency, response):
    """-3 dB frequency and peaking in dB of a low-pass response sampled at tones.

    The response is normalised to its lowest tone, which must lie well inside
    the band. The magnitude is interpolated against log frequency at its first
    fall through -3 dB; a response that never falls that far raises.
    """
    frequency, response = _sweep(frequency, response)
    magnitude = np.abs(response) / abs(response[0])
    below = np.flatnonzero(magnitude < 2 ** -0.5)
    if below.size == 0:
        raise ValueError(f"response stays above -3 dB up to {frequency[-1] / 1e6:.0f} MHz")
    k = below[0]
    if k == 0:
        raise ValueError("response is below -3 dB at its lowest tone")
    decibels = 20 * np.log10(magnitude[k - 1:k + 1])
    corner = 10 ** np.interp(-10 * np.log10(2), decibels[::-1], np.log10(frequency[k - 1:k + 1])[::-1])
    return float(corner), float(20 * np.log10(magnitude.max()))


def loop_margin(frequency, closed):
    """Crossover frequency and phase margin in degrees from a closed-loop response.

    The regulator feeds its whole output back to its pair, so the loop gain is
    L = H / (1 - H) for the response H from the pair's input to vl. |L| is
    interpolated against log frequency at its first fall through 1, and the
    phase of L linearly between the same tones.
    """
    frequency, closed = _sweep(frequency, closed)
    loop = closed / (1 - closed)
    magnitude = np.abs(loop)
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0 or below[0] == 0:
        raise ValueError("loop gain does not fall through 1 between the tones")
    k = below[0]
    logf = np.log10(frequency[k - 1:k + 1])
    logm = np.log10(magnitude[k - 1:k + 1])
    crossing = np.interp(0.0, logm[::-1], logf[::-1])
    phase = np.unwrap(np.angle(loop))
    phase_at = np.interp(crossing, logf, phase[k - 1:k + 1])
    return float(10 ** crossing), float(180 + np.degrees(phase_at))


def _sweep(frequency, response):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or frequency.size < 3:
        raise ValueError("frequency and response must be equal sweeps of at least 3 tones")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise ValueError("response contains NaN or infinity")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency is not positive and strictly increasing")
    if np.any(response == 0):
        raise ValueError("response has a zero tone")
    return frequency, response
