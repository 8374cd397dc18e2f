# Ring band figure tests

import numpy as np
import pytest

from model import bands

# Three bands, fast edge above slow edge, band 0 fastest
FAST = [3.30e9, 3.00e9, 2.70e9]
SLOW = [2.90e9, 2.65e9, 2.40e9]


# Tuning range

def test_tuning_range_takes_each_edge():
    assert bands.tuning_range(FAST, SLOW) == (2.40e9, 3.30e9)


def test_tuning_range_takes_the_extreme_band_not_the_end_band():
    fast = [3.30e9, 3.35e9, 2.70e9]
    slow = [2.90e9, 2.30e9, 2.35e9]
    assert bands.tuning_range(fast, slow) == (2.30e9, 3.35e9)


def test_swapped_window_edges_raise():
    with pytest.raises(ValueError):
        bands.tuning_range(SLOW, FAST)
    with pytest.raises(ValueError):
        bands.overlap_pct(SLOW, FAST)


# Overlap

def test_overlap_of_known_bands():
    expected = 100 * (2.70e9 - 2.65e9) / 2.65e9
    assert bands.overlap_pct(FAST, SLOW) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("fast, slow, expected", [
    ([3.3e9, 3.0e9, 2.7e9], [2.9e9, 2.65e9, 2.4e9], (2.7 - 2.65) / 2.65),
    ([3.3e9, 3.0e9, 2.7e9], [2.95e9, 2.6e9, 2.4e9], (3.0 - 2.95) / 2.95),
])
def test_overlap_smallest_in_both_orders(fast, slow, expected):
    assert bands.overlap_pct(fast, slow) == pytest.approx(100 * expected, rel=1e-9)


def test_overlap_gap_is_negative():
    fast = [3.3e9, 2.8e9]
    slow = [2.9e9, 2.5e9]
    assert bands.overlap_pct(fast, slow) == pytest.approx(100 * (2.8 - 2.9) / 2.9, rel=1e-9)


def test_reversed_band_order_raises():
    with pytest.raises(ValueError):
        bands.overlap_pct(FAST[::-1], SLOW[::-1])
    with pytest.raises(ValueError):
        bands.tuning_range(FAST[::-1], SLOW[::-1])
    with pytest.raises(ValueError):
        bands.nearest_band(FAST[::-1], 3.2e9)


@pytest.mark.parametrize("fast, slow", [
    ([], []),
    ([3.3e9], [2.9e9]),
    (FAST, SLOW[:2]),
    ([3.3e9, np.nan, 2.7e9], SLOW),
    (FAST, [2.9e9, 2.65e9, -2.4e9]),
    ([[3.3e9, 3.0e9]], [[2.9e9, 2.65e9]]),
])
def test_overlap_rejects_missing_bands(fast, slow):
    with pytest.raises(ValueError):
        bands.overlap_pct(fast, slow)


# Band step

@pytest.mark.parametrize("mid, expected", [
    ([3.1e9, 3.0e9, 2.8e9], 0.2 / 2.8),
    ([3.1e9, 2.9e9, 2.8e9], 0.2 / 2.9),
])
def test_largest_step_in_both_orders(mid, expected):
    assert bands.max_step_pct(mid) == pytest.approx(100 * expected, rel=1e-9)


def test_step_is_over_the_lower_band():
    assert bands.max_step_pct([3.2e9, 3.0e9]) == pytest.approx(100 * 0.2 / 3.0, rel=1e-12)


def test_step_of_a_non_monotonic_bank_counts_the_reversal():
    assert bands.max_step_pct([3.2e9, 3.0e9, 3.05e9, 2.9e9]) == pytest.approx(100 * 0.2 / 3.0, rel=1e-12)
    assert bands.max_step_pct([3.2e9, 3.15e9, 3.25e9, 2.9e9]) == pytest.approx(100 * 0.35 / 2.9, rel=1e-12)


@pytest.mark.parametrize("mid", [[], [3.0e9], [3.1e9, np.nan, 2.8e9], [3.1e9, 0.0, 2.8e9]])
def test_step_rejects_missing_bands(mid):
    with pytest.raises(ValueError):
        bands.max_step_pct(mid)


# Nearest band

@pytest.mark.parametrize("mid, expected", [
    ([3.5e9, 3.25e9, 3.1e9, 2.9e9], 1),
    ([3.5e9, 3.3e9, 3.15e9, 2.9e9], 2),
])
def test_nearest_band_in_both_orders(mid, expected):
    assert bands.nearest_band(mid, 3.2e9) == expected


def test_nearest_band_tie_takes_lower_code():
    assert bands.nearest_band([3.5e9, 3.3e9, 3.1e9], 3.2e9) == 1


@pytest.mark.parametrize("mid, target", [
    ([], 3.2e9), ([3.5e9, np.nan, 2.9e9], 3.2e9), ([3.5e9, 2.9e9], np.nan), ([3.5e9, 2.9e9], -3.2e9),
])
def test_nearest_band_rejects_bad_input(mid, target):
    with pytest.raises(ValueError):
        bands.nearest_band(mid, target)


# K_VCO

def test_kvco_of_known_points():
    gain, relative = bands.kvco(3.21e9, 3.19e9, 0.01)
    assert gain == pytest.approx(1.0e9, rel=1e-9)
    assert relative == pytest.approx(1.0 / 3.2, rel=1e-9)


def test_kvco_swapped_points_change_sign():
    gain, relative = bands.kvco(3.19e9, 3.21e9, 0.01)
    assert gain == pytest.approx(-1.0e9, rel=1e-9)
    assert relative == pytest.approx(-1.0 / 3.2, rel=1e-9)


@pytest.mark.parametrize("below, above, delta", [
    (np.nan, 3.19e9, 0.01), (3.21e9, 0.0, 0.01), (3.21e9, 3.19e9, 0.0), (3.21e9, 3.19e9, -0.01),
])
def test_kvco_rejects_bad_input(below, above, delta):
    with pytest.raises(ValueError):
        bands.kvco(below, above, delta)


# Spread over seeds

def test_spread_of_known_seeds():
    values = [0.9e9, 1.0e9, 1.1e9]
    assert bands.spread_pct(values) == pytest.approx(10.0, rel=1e-12)


def test_spread_is_relative_to_the_mean():
    assert bands.spread_pct([1.8e9, 2.0e9, 2.2e9]) == pytest.approx(10.0, rel=1e-12)
    assert bands.spread_pct([2.0e9, 2.0e9, 2.0e9]) == 0.0


@pytest.mark.parametrize("values", [[1e9, 2e9], [1e9, float("nan"), 2e9], [1e9, -1e9, 2e9], [[1e9, 2e9, 3e9]]])
def test_spread_refuses_short_or_garbled_input(values):
    with pytest.raises(ValueError):
        bands.spread_pct(values)


# Reach from vt0 to the flags

def test_reach_of_known_rings():
    figures = bands.reach_pct([3.0e9, 2.7e9, 3.6e9], [3.3e9, 3.0e9, 3.8e9])
    assert figures["reach_up_cold_pct"] == pytest.approx(20.0)
    assert figures["reach_down_cold_pct"] == pytest.approx(10.0)
    assert figures["reach_up_hot_pct"] == pytest.approx(100 * (3.8 / 3.3 - 1))
    assert figures["reach_down_hot_pct"] == pytest.approx(100 * (1 - 3.0 / 3.3))
    assert figures["drift_pct"] == pytest.approx(10.0)
    assert figures["reach_margin_pct"] == pytest.approx(100 * (1 - 3.0 / 3.3) - 10.0 - 2.78)


def test_reach_margin_takes_the_drift_size_and_the_smaller_reach_in_either_order():
    falling = bands.reach_pct([3.3e9, 3.0e9, 3.8e9], [3.0e9, 2.7e9, 3.6e9])
    assert falling["drift_pct"] == pytest.approx(100 * (3.0 / 3.3 - 1))
    smallest = min(value for key, value in falling.items() if key.startswith("reach_") and key != "reach_margin_pct")
    assert falling["reach_margin_pct"] == pytest.approx(smallest - abs(falling["drift_pct"]) - 2.78)
    rising = bands.reach_pct([3.0e9, 2.9e9, 3.6e9], [3.3e9, 2.7e9, 3.4e9])
    assert rising["reach_margin_pct"] == pytest.approx(100 * (3.4 / 3.3 - 1) - 10.0 - 2.78)


def test_reach_refuses_a_ring_that_slows_as_vt_rises():
    with pytest.raises(ValueError):
        bands.reach_pct([3.0e9, 3.6e9, 2.7e9], [3.3e9, 3.0e9, 3.8e9])
    with pytest.raises(ValueError):
        bands.reach_pct([3.0e9, 2.7e9], [3.3e9, 3.0e9, 3.8e9])


# Band codes and their sources

def test_levels_put_bit_zero_first():
    print("code 5 sets bits 0 and 2")
    assert bands.levels(5, 0.7) == [0.7, 0.0, 0.7, 0.0, 0.0, 0.0, 0.0]
    assert bands.levels(64, 0.7) == [0.0] * 6 + [0.7]


@pytest.mark.parametrize("code", [-1, 128])
def test_levels_refuse_a_code_outside_the_bank(code):
    print(f"code {code} is refused")
    with pytest.raises(ValueError):
        bands.levels(code, 0.7)


def test_sources_and_alters_name_every_bit():
    print("sources and alters of code 65")
    assert bands.sources(65, 0.665) == ["Vband0 b0 0 0.665"] + [f"Vband{bit} b{bit} 0 0" for bit in range(1, 6)] \
        + ["Vband6 b6 0 0.665"]
    assert bands.alters(65, 0.665, "Vb") == ["alter Vb0 dc=0.665"] + [f"alter Vb{bit} dc=0" for bit in range(1, 6)] \
        + ["alter Vb6 dc=0.665"]
    assert bands.ports("band") == "band0 band1 band2 band3 band4 band5 band6"


def test_estimate_bounds_a_bank_of_linear_period():
    print("bounds hold for periods growing 1.9 to 2.5% a code from 3.1 to 5.9 GHz")
    for first, slope in ((5.9e9, 0.019), (3.1e9, 0.025)):
        for code in (0, 1, 63, 127):
            high, low = bands.estimate(code)
            assert low < first / (1 + slope * code) < high
    assert bands.estimate(127)[0] < bands.estimate(0)[0] / 2


# Span of the bank over seeds

@pytest.mark.parametrize("ends", [[(3.4e9, 0.80e9), (3.3e9, 0.75e9)], [(3.3e9, 0.75e9), (3.4e9, 0.80e9)],
                                  [(3.3e9, 0.80e9), (3.4e9, 0.75e9)]])
def test_span_takes_the_worst_end_of_each_seed_in_either_order(ends):
    print(f"span over {ends}")
    assert bands.span_ends(ends) == (3.3e9, 0.80e9)


@pytest.mark.parametrize("ends", [[], [(3.3e9,)], [(0.8e9, 3.3e9)], [(3.3e9, float("nan"))], [(3.3e9, -1.0)]])
def test_span_refuses_missing_reversed_or_garbled_ends(ends):
    print(f"span refuses {ends}")
    with pytest.raises(ValueError):
        bands.span_ends(ends)
