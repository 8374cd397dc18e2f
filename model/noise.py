# Phase noise and random jitter

import math

import numpy as np

from model import loop

BOLTZMANN = 1.380649e-23
BAND_HZ = (1e4, 5e7)
GRID_POINTS = 256

# Every density is single-sided, in A^2/Hz for a current and rad^2/Hz for phase.


# Impulse sensitivity from kicks

def pair_edges(kicked, still):
    """Each still edge's partner in the kicked run, and the period of the still run.

    Edges pair by nearest time, and no pair may lie a quarter period apart.
    """
    kicked = np.asarray(kicked, dtype=float)
    still = np.asarray(still, dtype=float)
    if kicked.ndim != 1 or still.ndim != 1 or kicked.size < 4 or still.size < 4:
        raise ValueError("edge lists must hold at least four edges each")
    if not (np.all(np.isfinite(kicked)) and np.all(np.isfinite(still))):
        raise ValueError("edge times must be finite")
    if np.any(np.diff(kicked) <= 0) or np.any(np.diff(still) <= 0):
        raise ValueError("edge times must rise")
    period = float(np.median(np.diff(still)))
    index = np.clip(np.searchsorted(kicked, still), 1, kicked.size - 1)
    nearer = np.where(np.abs(kicked[index - 1] - still) < np.abs(kicked[index] - still), index - 1, index)
    partner = kicked[nearer]
    if np.any(np.abs(partner - still) > period / 4):
        raise ValueError("a kicked edge lies more than a quarter period from its still edge")
    return partner, period


def kick_phases(kicked, still, kicks, settle):
    """Position in the cycle and phase step of each kick, from two runs' edges.

    kicked and still are the same node's rising edges in the kicked and the
    unkicked run, kicks the kick times, settle the time after a kick before
    its edges are read. An edge that comes earlier is a phase advance, which
    is positive. The position is the kick's time after the kicked run's last
    edge, over the period.
    """
    kicks = np.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or kicks.size < 1 or np.any(np.diff(kicks) <= 0):
        raise ValueError("kick times must rise")
    partner, period = pair_edges(kicked, still)
    still = np.asarray(still, dtype=float)
    shift = partner - still
    bounds = np.concatenate(([-np.inf], kicks, [np.inf]))

    # Mean edge shift in each quiet window
    means = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        begin = start + settle if np.isfinite(start) else -np.inf
        inside = (still > begin) & (still < stop)
        if not np.any(inside):
            raise ValueError(f"no edge between {begin:.4g} s and {stop:.4g} s")
        means.append(shift[inside].mean())
    phases = -2 * math.pi * np.diff(means) / period

    # Position of each kick against the kicked run's own cycle
    positions = []
    for kick in kicks:
        before = partner[partner <= kick]
        if before.size == 0:
            raise ValueError(f"no edge before the kick at {kick:.4g} s")
        positions.append(((kick - before[-1]) / period) % 1.0)
    return np.array(positions), phases, period


def isf(positions, phases, charge):
    """Impulse sensitivity in rad per coulomb, sorted by position in the cycle."""
    positions = np.asarray(positions, dtype=float)
    phases = np.asarray(phases, dtype=float)
    if positions.shape != phases.shape or positions.ndim != 1 or positions.size < 4:
        raise ValueError("positions and phases must be equal lists of four or more")
    if not (np.all(np.isfinite(positions)) and np.all(np.isfinite(phases))):
        raise ValueError("positions and phases must be finite")
    if np.any(positions < 0) or np.any(positions >= 1):
        raise ValueError("positions must lie in [0, 1)")
    if not (math.isfinite(charge) and charge != 0):
        raise ValueError("kick charge must be finite and not zero")
    order = np.argsort(positions)
    return positions[order], phases[order] / charge


def periodic(positions, values, grid):
    """Linear interpolation of samples over one cycle, wrapped at its ends."""
    positions = np.asarray(positions, dtype=float)
    values = np.asarray(values, dtype=float)
    if positions.ndim != 1 or positions.size < 2 or values.shape[0] != positions.size:
        raise ValueError("need two samples or more over the cycle")
    if np.any(np.diff(positions) <= 0) or positions[0] < 0 or positions[-1] >= 1:
        raise ValueError("positions must rise inside [0, 1)")
    wrapped = np.concatenate((positions[-1:] - 1, positions, positions[:1] + 1))
    padded = np.concatenate((values[-1:], values, values[:1]), axis=0)
    if padded.ndim == 1:
        return np.interp(grid, wrapped, padded)
    return np.stack([np.interp(grid, wrapped, column) for column in padded.T], axis=1)


# Ring phase noise from the ISF

def cyclostationary(gamma_positions, gamma, bias_positions, white, flicker, supply=0.0):
    """Effective ISF terms of one node: <Gamma^2 S_w> and <Gamma sqrt(S_f)>^2 at each frequency.

    white holds the node's white current density at each bias point (A^2/Hz),
    flicker its flicker density at each bias point and frequency. A current
    that a device draws from the ring's supply node into this node also takes
    supply rad/C out of the phase there, so Gamma becomes Gamma - supply. The
    supply node is slow, so that term is steady over the cycle.
    """
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    bias_positions = np.asarray(bias_positions, dtype=float)
    if white.shape != bias_positions.shape or flicker.ndim != 2 or flicker.shape[0] != white.size:
        raise ValueError("one white density and one flicker row are needed at each bias point")
    if np.any(white < 0) or np.any(flicker < 0) or not (np.all(np.isfinite(white))
                                                         and np.all(np.isfinite(flicker))):
        raise ValueError("noise densities must be finite and not negative")
    grid = (np.arange(GRID_POINTS) + 0.5) / GRID_POINTS
    shape = periodic(gamma_positions, gamma, grid) - supply
    white_term = float(np.mean(shape ** 2 * periodic(bias_positions, white, grid)))
    amplitude = np.sqrt(periodic(bias_positions, flicker, grid))
    flicker_term = np.mean(shape[:, None] * amplitude, axis=0) ** 2
    return white_term, flicker_term


def ring_phase_noise(frequency, white_term, flicker_term):
    """Free-running phase noise of one node: (<Gamma^2 S_w> + <Gamma sqrt(S_f)>^2) / (2 pi f)^2."""
    frequency = _frequencies(frequency)
    return (white_term + np.asarray(flicker_term, dtype=float)) / (2 * math.pi * frequency) ** 2


def current_phase_noise(frequency, density, hz_per_amp):
    """Free-running phase noise of a current whose every amp moves the ring by hz_per_amp."""
    frequency = _frequencies(frequency)
    return hz_per_amp ** 2 * np.asarray(density, dtype=float) / frequency ** 2


# Loop shaping

def vco_transfer(p, frequency):
    """|1 - H|^2: what reaches the output of a phase that enters at the ring."""
    return np.abs(1 - loop.closed_loop(p, _frequencies(frequency))) ** 2


def input_transfer(p, frequency):
    """|N H|^2: what reaches the output of a phase that enters at the reference."""
    return np.abs(p.n * loop.closed_loop(p, _frequencies(frequency))) ** 2


def node_impedances(p, frequency):
    """Voltages at vc and ffx per amp into vc, and per amp into ffx, with the loop open.

    The nodes are vc (C2, R1 in series with C1, C_HF to ffx) and ffx (R_HF to
    the AC ground vl0, C_PHF, C_HF to vc).
    """
    s = 2j * math.pi * _frequencies(frequency)
    y_vc = s * p.c2_f + s * p.c1_f / (1 + s * p.r1_ohm * p.c1_f) + s * p.chf_f
    y_ffx = 1 / p.rhf_ohm + s * (p.cphf_f + p.chf_f)
    y_cross = -s * p.chf_f
    determinant = y_vc * y_ffx - y_cross ** 2
    into_vc = (y_ffx / determinant, -y_cross / determinant)
    into_ffx = (-y_cross / determinant, y_vc / determinant)
    return into_vc, into_ffx


def ring_hz_per_volt(p, frequency, vc, ffx):
    """Ring frequency from voltages at vc and ffx: -K_VCO at vc, K_VL through the regulator at ffx."""
    s = 2j * math.pi * _frequencies(frequency)
    return -p.kvco_hz_per_v * vc + loop.vl_gain(p, s) * loop.regulator(p, s) * ffx


def filter_phase_noise(p, frequency, density_vc, density_ffx):
    """Free-running phase noise from noise currents into vc and into ffx, each alone."""
    frequency = _frequencies(frequency)
    into_vc, into_ffx = node_impedances(p, frequency)
    via_vc = np.abs(ring_hz_per_volt(p, frequency, *into_vc)) ** 2
    via_ffx = np.abs(ring_hz_per_volt(p, frequency, *into_ffx)) ** 2
    return (via_vc * np.asarray(density_vc, dtype=float)
            + via_ffx * np.asarray(density_ffx, dtype=float)) / frequency ** 2


def centring_phase_noise(frequency, density, kvt_hz_per_v, ct_f):
    """Free-running phase noise of a current into C_T, which moves the ring through K_vt."""
    frequency = _frequencies(frequency)
    volts = np.asarray(density, dtype=float) / (2 * math.pi * frequency * ct_f) ** 2
    return kvt_hz_per_v ** 2 * volts / frequency ** 2


def pump_phase_noise(white, flicker, duty, icp_a):
    """Reference-referred phase noise of the pump: gated white d S_w, gated flicker d^2 S_f, over I_CP."""
    if not (0 < duty <= 1 and icp_a > 0):
        raise ValueError("the pump's duty must lie in (0, 1] and its current be positive")
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    return (2 * math.pi / icp_a) ** 2 * (duty * white + duty ** 2 * flicker)


def edge_phase_noise(frequency, white_variance, flicker, f_ref):
    """Reference-referred phase noise of an edge sampled once a period.

    white_variance is the edge's white timing variance (s^2), spread evenly
    to f_ref / 2, and flicker its timing density at each frequency (s^2/Hz).
    """
    frequency = _frequencies(frequency)
    if not (white_variance >= 0 and f_ref > 0):
        raise ValueError("timing variance must not be negative and f_ref positive")
    timing = 2 * white_variance / f_ref + np.asarray(flicker, dtype=float)
    return (2 * math.pi * f_ref) ** 2 * timing


# Jitter

def rms_jitter(frequency, phase_noise, f_out, band=BAND_HZ):
    """rms jitter in seconds of phase noise integrated over the band, at f_out.

    The density is interpolated on log axes, as phase noise is near a power law.
    """
    frequency = _frequencies(frequency)
    phase_noise = np.asarray(phase_noise, dtype=float)
    if phase_noise.shape != frequency.shape:
        raise ValueError("phase noise and frequency must be of one length")
    if not np.all(np.isfinite(phase_noise)) or np.any(phase_noise < 0):
        raise ValueError("phase noise must be finite and not negative")
    low, high = band
    if not frequency[0] <= low < high <= frequency[-1]:
        raise ValueError("the band must lie inside the frequencies")
    if not f_out > 0:
        raise ValueError("output frequency must be positive")
    grid = np.geomspace(low, high, 4000)
    logs = np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(phase_noise, 1e-300)))
    power = np.exp(logs)
    variance = float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid)))
    return math.sqrt(variance) / (2 * math.pi * f_out)


def total_and_shares(jitters):
    """Root sum of squares of independent sources, and each one's share of the variance in percent."""
    if not jitters:
        raise ValueError("no sources")
    for name, value in jitters.items():
        if not (math.isfinite(value) and value >= 0):
            raise ValueError(f"jitter of {name} is not a finite positive figure")
    total = math.sqrt(sum(value ** 2 for value in jitters.values()))
    if total == 0:
        raise ValueError("every source is silent")
    return total, {name: 100 * value ** 2 / total ** 2 for name, value in jitters.items()}


def dbc_per_hz(phase_noise):
    """Single-sideband L(f) in dBc/Hz from the single-sided phase density."""
    return 10 * np.log10(np.maximum(np.asarray(phase_noise, dtype=float) / 2, 1e-300))


# Noise tables

def group_densities(columns, groups):
    """Total and flicker current density of each group of noise generators, in A^2/Hz.

    columns are a noise run's per-generator output densities at 1 V/A
    (onoise_NAME and onoise_NAME_1overf, in V/sqrt(Hz)), and groups maps a name
    to its generators. A generator missing from the table fails, and so does a
    FinFET (a name whose last part starts with n) without its flicker part.
    """
    if "frequency" not in columns:
        raise ValueError("noise table has no frequency column")
    frequency = _frequencies(columns["frequency"])
    result = {}
    for group, names in groups.items():
        if not names:
            raise ValueError(f"noise group {group} has no generators")
        total = np.zeros_like(frequency)
        flicker = np.zeros_like(frequency)
        for name in names:
            key = f"onoise_{name}"
            if key not in columns:
                raise ValueError(f"noise table lacks {key}")
            values = np.asarray(columns[key], dtype=float)
            if values.shape != frequency.shape or not np.all(np.isfinite(values)) or np.any(values < 0):
                raise ValueError(f"noise column {key} is garbled")
            total += values ** 2

            # A FinFET's flicker part must be in the table, or its flicker would read as zero
            if name.split(".")[-1].startswith("n") and f"{key}_1overf" not in columns:
                raise ValueError(f"noise table lacks {key}_1overf")
            if f"{key}_1overf" in columns:
                part = np.asarray(columns[f"{key}_1overf"], dtype=float)
                if part.shape != frequency.shape or not np.all(np.isfinite(part)) or np.any(part < 0):
                    raise ValueError(f"noise column {key}_1overf is garbled")
                flicker += part ** 2
        result[group] = (total, np.minimum(flicker, total))
    return frequency, result


def white_and_flicker(frequency, total, flicker, at, white_at):
    """The white density at white_at and the flicker density at each frequency of at.

    White is the total less the flicker part at white_at, and the flicker density
    is read on log axes from the table.
    """
    frequency = _frequencies(frequency)
    at = np.asarray(at, dtype=float)
    if not frequency[0] <= white_at <= frequency[-1] or np.any(at < frequency[0]) or np.any(at > frequency[-1]):
        raise ValueError("a frequency lies outside the noise table")
    white = max(0.0, float(np.interp(np.log(white_at), np.log(frequency), total - flicker)))
    floor = np.maximum(flicker, 1e-300)
    return white, np.exp(np.interp(np.log(at), np.log(frequency), np.log(floor)))


def _frequencies(frequency):
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    if frequency.ndim != 1 or frequency.size < 1 or not np.all(np.isfinite(frequency)):
        raise ValueError("frequencies must be a finite list")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must be positive and rise")
    return frequency
