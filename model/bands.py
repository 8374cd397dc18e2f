# Ring band figures

import numpy as np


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
