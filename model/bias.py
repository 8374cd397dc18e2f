# Bias block noise

import numpy as np

from model import bands, spice

NOISE_DECK = """
Vdd vdd 0 {{vdd}}
{ibias}Nibias ibias ibias 0 0 nmos_lvt l=60n nfin=1
Vvt vt 0 dc {vt:.6g} ac 1
Vvl vl 0 {vl:.6g}
Vvc vc 0 {vc:.6g}
{bands}
Vicp icp 0 {icp:.6g}
Vsense isum isum_bias 0
Hsense sense 0 Vsense 1
Egate gate 0 xvco.fgate vl 1
Xbias vt 0 ibias isum_bias icp vdd 0 bias
Xvco vl vc isum 0 {ports} ring ck vdd 0 vco
Cload_ck ck 0 1.5f
.option rshunt=1e12
"""

# The noise analysis solves its operating point again without the dynamic gmin
# stepping of op, so it needs source stepping and a longer iteration count.
NOISE_OPTIONS = ["option itl1=1000 gminsteps=100"]

# Frequency at which the gate's response to the bias current is taken as its DC gain
GAIN_HZ = 100.0


def noise_body(corner, vt, vl, vc, code, icp=0.45):
    """Bias block feeding the ring's diode, its current mirrored onto node sense at 1 V/A and the fixed source's gate onto node gate."""
    return NOISE_DECK.format(ibias=spice.ibias_source("ibias", corner), vt=vt, vl=vl, vc=vc,
                             bands="\n".join(bands.sources(code, corner.vdd)), ports=bands.ports(), icp=icp)


def ring_current(corner, body, pre=()):
    """Current the bias block sinks from the ring's diode, in A."""
    # Sweep the pump's level over three points, because wrdata of a lone op is too short to read back
    columns = spice.run(spice.deck(corner, "Bias block, operating point", body), "bias_op", corner.workdir,
                        vectors=["v(sense)"], analysis="dc Vicp 0.44 0.46 0.01", pre=list(pre))
    value = float(columns["v(sense)"][1]) if "v(sense)" in columns and columns["v(sense)"].size == 3 else float("nan")
    if not np.isfinite(value) or value <= 0:
        raise spice.SimulationError(f"bias block sinks {value:.4g} A from the ring output")
    return value


def gate_gain(corner, body, current, pre=()):
    """Volts at the fixed source's gate per unit of relative bias current, at GAIN_HZ."""
    columns = spice.run(spice.deck(corner, "Bias block, gate gain", body), "bias_gain", corner.workdir,
                        vectors=["vr(gate)", "vi(gate)", "vr(sense)", "vi(sense)"],
                        analysis=f"ac lin 3 {0.9 * GAIN_HZ:g} {1.1 * GAIN_HZ:g}", pre=NOISE_OPTIONS + list(pre))
    if any(columns.get(name, np.zeros(0)).size != 3 for name in ("vr(gate)", "vi(gate)", "vr(sense)", "vi(sense)")):
        raise spice.SimulationError("the gate gain run gave no three-point sweep")
    # Read the middle point, at GAIN_HZ, of a three-point sweep, because a lone point is too short to read back
    gate = complex(columns["vr(gate)"][1], columns["vi(gate)"][1])
    sense = complex(columns["vr(sense)"][1], columns["vi(sense)"][1])
    return gate_per_relative(gate, sense, current)


def gate_per_relative(gate, sense, current):
    """Gate volts per relative current from the two AC responses and the DC current."""
    if not (np.isfinite(current) and current > 0):
        raise ValueError("the DC current must be positive")
    if not (np.isfinite(abs(gate)) and np.isfinite(abs(sense))) or abs(sense) == 0 or abs(gate) == 0:
        raise ValueError("the gate and current responses must be finite and non-zero")
    return abs(gate) / (abs(sense) / current)


def noise_density(corner, body, start=1e3, stop=1e8, points=20, pre=()):
    """Frequencies and noise density of the fixed source's gate against vl, in V/sqrt(Hz)."""
    analysis = f"noise v(gate) Vvt dec {points} {start:.4g} {stop:.4g}\nsetplot noise1"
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
