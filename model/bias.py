# Bias block noise

import numpy as np

from model import spice

NOISE_DECK = """
Vdd vdd 0 {{vdd}}
{ibias}Nibias ibias ibias 0 0 nmos_lvt l=60n nfin=1
Vvt vt 0 dc {vt:.6g} ac 1
Visum isum_src 0 {isum:.6g}
Vsense isum_src isum 0
Vicp icp 0 {icp:.6g}
Hsense sense 0 Vsense 1
Xbias vt ibias isum icp vdd 0 bias
.option rshunt=1e12
"""

# The noise analysis solves its operating point again without the dynamic gmin
# stepping of op, so it needs source stepping and a longer iteration count.
NOISE_OPTIONS = ["option itl1=1000 gminsteps=100"]


def noise_body(corner, vt, isum=0.28, icp=0.45):
    """Bias block with its ring output held by a sense source, mirrored onto node sense at 1 V/A."""
    return NOISE_DECK.format(ibias=spice.ibias_source("ibias", corner), vt=vt, isum=isum, icp=icp)


def ring_current(corner, body, pre=()):
    """Current the bias block sinks from its ring output, in A."""
    # Sweep the pump's level over three points, because wrdata of a lone op is too short to read back
    columns = spice.run(spice.deck(corner, "Bias block, operating point", body), "bias_op", corner.workdir,
                        vectors=["v(sense)"], analysis="dc Vicp 0.44 0.46 0.01", pre=list(pre))
    value = float(columns["v(sense)"][1]) if "v(sense)" in columns and columns["v(sense)"].size == 3 else float("nan")
    if not np.isfinite(value) or value <= 0:
        raise spice.SimulationError(f"bias block sinks {value:.4g} A from the ring output")
    return value


def noise_density(corner, body, start=1e3, stop=1e8, points=20, pre=()):
    """Frequencies and output noise density of the ring output current, in A/sqrt(Hz)."""
    analysis = f"noise v(sense) Vvt dec {points} {start:.4g} {stop:.4g}\nsetplot noise1"
    columns = spice.run(spice.deck(corner, "Bias block, noise", body), "bias_noise", corner.workdir,
                        vectors=["onoise_spectrum"], analysis=analysis, pre=NOISE_OPTIONS + list(pre))
    return parse_noise(columns)


def parse_noise(columns):
    """Frequency and density columns of a noise run, checked."""
    if "frequency" not in columns or "onoise_spectrum" not in columns:
        raise ValueError("noise data needs frequency and onoise_spectrum columns")
    frequency = np.asarray(columns["frequency"], dtype=float)
    density = np.asarray(columns["onoise_spectrum"], dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("noise data: columns of unequal length or too short")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError("noise data: values must be finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise ValueError("noise data: frequencies must rise and densities be non-negative")
    return frequency, density


def relative_density(frequency, density, current, at):
    """Density over the DC current at the given frequencies, interpolated on log axes."""
    frequency, density = parse_noise({"frequency": frequency, "onoise_spectrum": density})
    if not (np.isfinite(current) and current > 0):
        raise ValueError("the DC current must be positive")
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if np.any(at < frequency[0]) or np.any(at > frequency[-1]):
        raise ValueError("a frequency lies outside the noise run")
    floor = np.maximum(density, 1e-300)
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(floor))) / current


def worst_above(frequency, density, current, corner_hz):
    """Highest relative density at or above corner_hz."""
    frequency, density = parse_noise({"frequency": frequency, "onoise_spectrum": density})
    if not frequency[0] <= corner_hz < frequency[-1]:
        raise ValueError("the corner frequency lies outside the noise run")
    above = np.concatenate((relative_density(frequency, density, current, corner_hz),
                            density[frequency > corner_hz] / current))
    return float(np.max(above))


def jitter_rms(frequency, relative, transfer, low, high):
    """rms seconds from a relative density through a transfer in seconds per unit, between low and high."""
    frequency = np.asarray(frequency, dtype=float)
    relative = np.asarray(relative, dtype=float)
    transfer = np.abs(np.asarray(transfer, dtype=complex))
    if not frequency.shape == relative.shape == transfer.shape or frequency.size < 2:
        raise ValueError("frequency, density and transfer must be arrays of one length")
    if not (np.all(np.isfinite(relative)) and np.all(np.isfinite(transfer))) or np.any(relative < 0):
        raise ValueError("density and transfer must be finite, density non-negative")
    if np.any(np.diff(frequency) <= 0) or not frequency[0] <= low < high <= frequency[-1]:
        raise ValueError("the band must lie inside rising frequencies")
    grid = np.geomspace(low, high, 2000)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum((relative * transfer) ** 2, 1e-300))))
    return float(np.sqrt(np.trapezoid(power, grid)))
