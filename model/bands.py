# Ring band figures

import numpy as np

# The ring's capacitor bank: BITS binary-weighted banks a stage, code 0 fastest
BITS = 7
COUNT = 1 << BITS


# Bounds on any band's frequency over the window, corners and crossings. The
# period grows about linearly with the code, 1.9 to 2.5% of band 0's a code.
F_CODE0_HIGH = 6.5e9
SLOPE_HIGH = 0.018
F_CODE0_LOW = 2.8e9
SLOPE_LOW = 0.03


def estimate(code):
    """Upper and lower bound on a band's frequency, used only to size a run's step and length."""
    if not 0 <= code < COUNT:
        raise ValueError(f"band code {code} outside 0 to {COUNT - 1}")
    return F_CODE0_HIGH / (1 + SLOPE_HIGH * code), F_CODE0_LOW / (1 + SLOPE_LOW * code)


def ports(prefix="b"):
    """The band ports of the vco, bit 0 first, as a netlist writes them."""
    return " ".join(f"{prefix}{bit}" for bit in range(BITS))


def levels(code, vdd):
    """Level of each band bit for a code, bit 0 first."""
    if not 0 <= code < COUNT:
        raise ValueError(f"band code {code} outside 0 to {COUNT - 1}")
    return [vdd if code >> bit & 1 else 0.0 for bit in range(BITS)]


def sources(code, vdd, name="Vband", node="b"):
    """Voltage sources that hold each band bit of a code, one line a bit."""
    return [f"{name}{bit} {node}{bit} 0 {level:.6g}" for bit, level in enumerate(levels(code, vdd))]


def alters(code, vdd, name="Vband"):
    """ngspice alter lines that set each band bit's source to a code."""
    return [f"alter {name}{bit} dc={level:.6g}" for bit, level in enumerate(levels(code, vdd))]



def _frequencies(values, minimum, what):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < minimum:
        raise ValueError(f"{what}: {values.size} bands, at least {minimum} needed")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError(f"{what}: frequencies must be finite and positive")

    # Code 0 switches in no capacitance, so the list must start at the fast end
    if values.size > 1 and values[0] <= values[-1]:
        raise ValueError(f"{what}: band 0 is not faster than the last band, order reversed")
    return values


def _window(fast, slow):
    fast = _frequencies(fast, 1, "fast edge")
    slow = _frequencies(slow, 1, "slow edge")
    if fast.size != slow.size:
        raise ValueError(f"{fast.size} bands at the fast edge but {slow.size} at the slow edge")

    # The ring speeds up as vc falls, so every band must be faster at the fast edge
    if np.any(fast <= slow):
        raise ValueError("a band is not faster at the fast edge, window edges swapped")
    return fast, slow


def tuning_range(fast, slow):
    """Lowest frequency at the slow edge and highest at the fast edge, in Hz."""
    fast, slow = _window(fast, slow)
    return float(slow.min()), float(fast.max())


def overlap_pct(fast, slow):
    """Smallest overlap of adjacent bands in percent.

    Band k + 1 at the fast edge must reach above band k at the slow edge; the
    overlap is that margin over band k's slow-edge frequency.
    """
    fast, slow = _window(fast, slow)
    if fast.size < 2:
        raise ValueError("overlap needs at least 2 bands")
    return float(100 * min((fast[k + 1] - slow[k]) / slow[k] for k in range(fast.size - 1)))


def max_step_pct(mid):
    """Largest frequency step between adjacent bands in percent of the lower one."""
    mid = _frequencies(mid, 2, "vmid")
    return float(100 * max(abs(mid[k] - mid[k + 1]) / min(mid[k], mid[k + 1])
                           for k in range(mid.size - 1)))


def nearest_band(mid, target):
    """Code of the band nearest target; the lower code wins a tie."""
    mid = _frequencies(mid, 1, "vmid")
    if not (np.isfinite(target) and target > 0):
        raise ValueError("target frequency must be finite and positive")
    return int(np.argmin([abs(value - target) for value in mid]))


def span_ends(ends):
    """Slowest fastest band and fastest slowest band over seeds, in Hz.

    ends holds each seed's (band 0, last band) frequency at its own vmid. The
    bank spans the range at vmid only if every seed's band 0 is fast enough and
    every seed's last band slow enough, so the worst of each end is taken.
    """
    ends = np.asarray(ends, dtype=float)
    if ends.ndim != 2 or ends.shape[1] != 2 or ends.shape[0] < 1:
        raise ValueError("span needs a (band 0, last band) pair for each seed")
    if not np.all(np.isfinite(ends)) or np.any(ends <= 0):
        raise ValueError("span: frequencies must be finite and positive")
    if np.any(ends[:, 0] <= ends[:, 1]):
        raise ValueError("span: band 0 is not faster than the last band, order reversed")
    return float(ends[:, 0].min()), float(ends[:, 1].max())


def kvco(f_below, f_above, delta):
    """Gain around a control point from frequencies at delta below and above it.

    Returns the gain in Hz/V, positive when the ring slows as vc rises, and the
    same gain over the mean of the two frequencies, in 1/V.
    """
    f_below, f_above = float(f_below), float(f_above)
    if not (np.isfinite(f_below) and np.isfinite(f_above) and f_below > 0 and f_above > 0):
        raise ValueError("frequencies must be finite and positive")
    if not (np.isfinite(delta) and delta > 0):
        raise ValueError("delta must be finite and positive")
    gain = (f_below - f_above) / (2 * delta)
    return gain, gain / (0.5 * (f_below + f_above))


def spread_pct(frequencies):
    """One sigma of the seeds' frequencies over their mean, in percent."""
    values = np.asarray(frequencies, dtype=float)
    if values.ndim != 1 or values.size < 3:
        raise ValueError(f"spread needs at least three seeds, got {values.size}")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("spread: frequencies must be finite and positive")
    return float(100 * values.std(ddof=1) / values.mean())


def reach_pct(cold, hot, half_step_pct=2.0, count_pct=0.78):
    """Reach from vt0 to each flag at both temperature ends, and its margin over the drift.

    cold and hot hold the ring's frequency with vt at vt0, at the lower flag and
    at the upper flag. The reach down is given as a positive slowing. The margin
    is the smallest reach less the drift's size, half a band step and one count.
    """
    figures = {}
    rows = {"cold": cold, "hot": hot}
    for name, row in rows.items():
        row = np.asarray(row, dtype=float)
        if row.shape != (3,) or not np.all(np.isfinite(row)) or np.any(row <= 0):
            raise ValueError(f"reach {name}: three positive frequencies needed")
        centre, low, high = row
        if not low < centre < high:
            raise ValueError(f"reach {name}: the ring must speed up as vt rises")
        figures[f"reach_up_{name}_pct"] = float(100 * (high / centre - 1))
        figures[f"reach_down_{name}_pct"] = float(100 * (1 - low / centre))
    drift = 100 * (rows["hot"][0] / rows["cold"][0] - 1)
    figures["drift_pct"] = float(drift)
    figures["reach_margin_pct"] = float(min(value for key, value in figures.items() if key.startswith("reach_"))
                                        - abs(drift) - half_step_pct - count_pct)
    return figures
