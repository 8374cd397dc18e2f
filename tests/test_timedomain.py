# Cycle-by-cycle loop model tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

from model import bands, loop, timedomain

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
from model_figures import figures  # noqa: E402

F_REF = timedomain.F_REF


def with_band(values, code, mid):
    """Figures with one band moved to mid at vmid, its edges kept in proportion."""
    values = dict(values)
    for key in ("band_mid_hz", "band_fast_hz", "band_slow_hz"):
        values[key] = list(values[key])
    share = mid / values["band_mid_hz"][code]
    for key in ("band_mid_hz", "band_fast_hz", "band_slow_hz"):
        values[key][code] *= share
    return values


# Band search

@pytest.mark.parametrize("n", loop.RATIOS)
def test_search_finds_the_band_nearest_the_target(n):
    print(f"band search at N = {n}")
    values = figures()
    search = timedomain.band_search(values, n)
    # Counts of 128 cycles resolve 1/128, so a band up to one count farther may win a tie
    error = np.abs(np.array(values["band_mid_hz"]) / (n * F_REF) - 1)
    assert error[search.code] <= error.min() + 1 / 128
    assert search.code in (int(np.argmin(error)), int(np.argmin(error)) - 1, int(np.argmin(error)) + 1)
    assert not search.end_code
    assert abs(search.counts[search.code] - 128) <= 3
    assert search.time == pytest.approx((bands.BITS + 1) * 136 / F_REF)


def test_neighbour_compare_keeps_the_nearer_count_in_both_orders():
    values = figures()
    target = 32 * F_REF

    # Band 12 three counts fast and band 13 one count slow: band 13 wins
    moved = with_band(with_band(values, 12, target * (1 + 3.2 / 128)), 13, target * (1 - 1.2 / 128))
    assert timedomain.band_search(moved, 32).code == 13

    # Band 12 one count fast and band 13 three counts slow: band 12 stays
    moved = with_band(with_band(values, 12, target * (1 + 1.2 / 128)), 13, target * (1 - 3.2 / 128))
    assert timedomain.band_search(moved, 32).code == 12


def test_search_past_the_slowest_band_ends_at_an_end_code():
    values = figures()
    values["band_mid_hz"] = [f * 2 for f in values["band_mid_hz"]]
    values["band_fast_hz"] = [f * 2 for f in values["band_fast_hz"]]
    values["band_slow_hz"] = [f * 2 for f in values["band_slow_hz"]]
    search = timedomain.band_search(values, 16)
    assert search.code == bands.COUNT - 1
    assert search.end_code


def test_search_margin_toward_the_nearer_edge():
    values = figures()
    target = 32 * F_REF
    values["band_fast_hz"][12], values["band_slow_hz"][12] = 1.05 * target, 0.97 * target
    assert timedomain.search_margin_pct(values, 32, 12) == pytest.approx(3.0)
    values["band_fast_hz"][12], values["band_slow_hz"][12] = 1.02 * target, 0.93 * target
    assert timedomain.search_margin_pct(values, 32, 12) == pytest.approx(2.0)
    values["band_fast_hz"][12], values["band_slow_hz"][12] = 0.99 * target, 0.93 * target
    assert timedomain.search_margin_pct(values, 32, 12) == pytest.approx(-1.0)


# Lock judgement

def test_settle_time_of_a_halving_error_with_an_offset():
    times = np.arange(60) * 1e-8
    error = 3e-12 + 100e-12 * 0.5 ** np.arange(60)
    assert timedomain.settle(times, error) == pytest.approx(times[5])


def test_settle_judges_against_the_settled_value_not_zero():
    times = np.arange(60) * 1e-8
    error = np.full(60, -9e-12)
    error[:3] = [40e-12, 20e-12, -5e-12]
    assert timedomain.settle(times, error) == pytest.approx(times[2])


def test_settle_refuses_a_tail_still_moving_or_too_short():
    times = np.arange(60) * 1e-8
    with pytest.raises(ValueError):
        timedomain.settle(times, 30e-12 * np.exp(-np.arange(60) / 40))
    with pytest.raises(ValueError):
        timedomain.settle(times[:10], np.zeros(10))
    with pytest.raises(ValueError):
        timedomain.settle(times, np.full(60, np.nan))


# Closed loop

@pytest.mark.parametrize("pole", [False, True])
def test_phase_step_agrees_with_the_linear_model(pole):
    print("time-domain phase step against the linear model")
    values = figures(kvl_share=1.5)
    if pole:
        values.update(kvl_dc_hz_per_v=3 * values["kvco_hz_per_v"], vl_bias_tau_s=72e-9)
    step = 50e-12
    errors = timedomain.phase_step(values, 32, 12, step, 60)
    linear = loop.phase_step_errors(loop.from_measured(values, 32, code=12), step, 60)
    assert errors[0] == pytest.approx(-step, abs=1e-15)
    assert np.max(np.abs(errors - linear)) < 0.01 * step


@pytest.mark.parametrize("key", ["icp_up_a", "kvco_hz_per_v"])
def test_phase_step_shows_a_factor_of_two(key):
    values = figures()
    step = 50e-12
    linear = loop.phase_step_errors(loop.from_measured(values, 32, code=12), step, 60)
    values[key] *= 2
    if key == "icp_up_a":
        values["icp_dn_a"] *= 2
    else:
        for table in ("band_mid_hz", "band_fast_hz", "band_slow_hz"):
            middle = np.array(values["band_mid_hz"])
            values[table] = list(middle + 2 * (np.array(values[table]) - middle))
    errors = timedomain.phase_step(values, 32, 12, step, 60)
    assert np.max(np.abs(errors - linear)) > 0.05 * step


def test_loop_locks_after_the_search_within_the_row():
    print("acquisition after the search, worst release phase")
    values = figures()
    search = timedomain.band_search(values, 32)
    settled, periods = timedomain.lock_time(values, 32, search, release_periods=(0, 4))
    assert 0.5e-6 < settled < 3e-6
    assert periods in (0, 4)


def test_pump_mismatch_leaves_a_static_offset_of_the_right_sign():
    # Sinking more than sourcing, the loop settles with the feedback leading
    values = figures(mismatch=-0.2)
    search = timedomain.band_search(values, 32)
    _, _, error = timedomain.acquire(values, 32, search, 0)
    reset = timedomain.RESET_PULSE
    offset = -reset * (values["icp_dn_a"] - values["icp_up_a"]) / values["icp_up_a"]
    assert error[-1] == pytest.approx(offset, rel=0.05)
    assert error[-1] < 0


def test_a_larger_release_phase_takes_longer():
    values = figures()
    search = timedomain.band_search(values, 32)
    short, _ = timedomain.lock_time(values, 32, search, release_periods=(0,))
    long, _ = timedomain.lock_time(values, 32, search, release_periods=(8,))
    assert long > short


# Temperature ramps

def test_ramp_without_drift_keeps_vc_where_it_locked():
    print("temperature ramps")
    values = figures(drift=0.0)
    result = timedomain.ramp(values, 32, -40, 105, 20e-6)
    vc = loop.lock_point(values, result.code, 32 * F_REF)
    assert result.margin == pytest.approx(min(vc - 0.26, 0.39 - vc), abs=2e-3)
    assert math.isnan(result.exit_temp)


def test_ramp_with_the_measured_drift_leaves_the_window():
    values = figures(drift=0.46)
    warming = timedomain.ramp(values, 32, -40, 105, 20e-6)
    cooling = timedomain.ramp(values, 32, 105, -40, 20e-6)
    assert warming.margin < 0 and cooling.margin < 0
    assert -40 < warming.exit_temp < 105
    assert -40 < cooling.exit_temp < 105
    assert warming.needed_vc > 0.39
    assert cooling.needed_vc < 0.26


def test_ramp_with_a_small_drift_stays_inside():
    values = figures(drift=0.03)
    for start, stop in ((-40, 105), (105, -40)):
        assert timedomain.ramp(values, 32, start, stop, 20e-6).margin > 0


def test_garbled_ring_temperatures_fail():
    values = figures()
    values["ring_temp_hz"] = {"-40": math.nan, "25": 3.2e9, "105": 4e9}
    with pytest.raises(ValueError):
        timedomain.Ring(values, 12, 0.7)
    values["ring_temp_hz"] = {"25": 3.2e9}
    with pytest.raises(ValueError):
        timedomain.Ring(values, 12, 0.7)


# Cold start

def test_cold_start_waits_for_the_hold_then_locks():
    values = figures()
    result = timedomain.cold_start(values, 32, vc_start=0.0)
    assert result["code"] == 12
    assert result["search_end_us"] == pytest.approx(3.0 + (bands.BITS + 1) * 1.36, abs=0.01)
    assert result["search_end_us"] < result["lock_us"] < result["search_end_us"] + 3
