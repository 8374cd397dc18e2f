# Waveform measurement tests

import numpy as np
import pytest

from model import measure

F_REF = 100e6
F_OUT = 3.2e9
VDD = 0.7


def modulated_clock(beta, f_mod=F_REF, points=50, duration=1e-6):
    """Sampled clock at F_OUT whose phase carries beta sin(2 pi f_mod t)."""
    t = np.arange(0.0, duration, 1 / (F_OUT * points)) + 1.7e-12
    phase = 2 * np.pi * F_OUT * t + beta * np.sin(2 * np.pi * f_mod * t + 0.4)
    return t, VDD / 2 * (1 + np.tanh(3 * np.sin(phase)))


def pulse_train(period, high, edge, cycles, step):
    """Piecewise-linear clock with edges of exactly known crossing times."""
    knots, levels = [], []
    for cycle in range(cycles):
        start = cycle * period
        knots += [start, start + edge, start + high, start + high + edge]
        levels += [0.0, VDD, VDD, 0.0]
    t = np.arange(0.0, cycles * period, step)
    return t, np.interp(t, knots, levels)


# Spur

@pytest.mark.parametrize("beta", [0.01, 0.001])
def test_spur_of_known_modulation(beta):
    t, v = modulated_clock(beta)
    edges = measure.rising_edges(t, v, VDD / 2)
    assert measure.spur_dbc(edges, F_REF, F_OUT) == pytest.approx(20 * np.log10(beta / 2), abs=0.3)


def test_spur_ignores_other_frequencies():
    t, v = modulated_clock(0.01, f_mod=2 * F_REF, duration=1.045e-6)
    edges = measure.rising_edges(t, v, VDD / 2)
    assert measure.spur_dbc(edges, F_REF, F_OUT) < -120


def test_spur_with_trend_removed():
    # Ten reference periods on the tail of a 20 ps step, with a known tone on top
    beta = 0.006
    edges = np.arange(321) / F_OUT + 3e-12
    edges = edges + 20e-12 * np.exp(-edges / 30e-9)
    edges = edges + beta / (2 * np.pi * F_OUT) * np.sin(2 * np.pi * F_REF * edges + 0.3)
    assert measure.spur_dbc(edges, F_REF, F_OUT, trend=3) == pytest.approx(20 * np.log10(beta / 2), abs=0.5)
    assert abs(measure.spur_dbc(edges, F_REF, F_OUT) - 20 * np.log10(beta / 2)) > 1
    with pytest.raises(ValueError):
        measure.spur_dbc(edges, F_REF, F_OUT, trend=7)


def test_spur_of_clean_clock_is_low():
    edges = np.arange(3200) / F_OUT + 3e-12
    assert measure.spur_dbc(edges, F_REF, F_OUT) < -150


def two_tone_edges(beta_ref, beta_floor, periods=5):
    """Edges of a clock over whole reference periods with tones at f_ref and 1.4 f_ref."""
    edges = np.arange(periods * 32 + 1) / F_OUT + 3e-12
    shift = (beta_ref * np.sin(2 * np.pi * F_REF * edges + 0.3)
             + beta_floor * np.sin(2 * np.pi * 1.4 * F_REF * edges + 1.1))
    return edges + shift / (2 * np.pi * F_OUT)


def test_floor_lies_below_the_spur_by_the_known_amount():
    edges = two_tone_edges(0.004, 0.00004)
    spur = measure.spur_dbc(edges, F_REF, F_OUT, trend=3)
    floor = measure.spur_floor_dbc(edges, F_REF, F_OUT, trend=3)
    assert spur == pytest.approx(20 * np.log10(0.004 / 2), abs=0.3)
    assert spur - floor == pytest.approx(40.0, abs=0.5)


def test_floor_keeps_its_own_tone():
    only_ref = two_tone_edges(0.004, 0.0)
    assert measure.spur_floor_dbc(only_ref, F_REF, F_OUT, trend=3) < -120
    only_floor = two_tone_edges(0.0, 0.004)
    assert measure.spur_floor_dbc(only_floor, F_REF, F_OUT, trend=3) == pytest.approx(20 * np.log10(0.004 / 2),
                                                                                      abs=0.3)


def test_floor_of_clean_clock_is_low():
    edges = np.arange(161) / F_OUT + 3e-12
    assert measure.spur_floor_dbc(edges, F_REF, F_OUT, trend=3) < -150


def test_floor_needs_five_whole_periods():
    with pytest.raises(ValueError):
        measure.spur_floor_dbc(two_tone_edges(0.004, 0.0, periods=4), F_REF, F_OUT)
    with pytest.raises(ValueError):
        measure.spur_floor_dbc(np.array([1e-9, np.nan, 2e-9]), F_REF, F_OUT)


def test_spur_rejects_short_or_wrong_clock():
    edges = np.arange(int(3.5 * 32)) / F_OUT
    with pytest.raises(ValueError):
        measure.spur_dbc(edges, F_REF, F_OUT)
    edges = np.arange(640) / F_OUT
    with pytest.raises(ValueError):
        measure.spur_dbc(edges, F_REF, 1.6e9)
    with pytest.raises(ValueError):
        measure.spur_dbc(np.delete(edges, 300), F_REF, F_OUT)
    edges[100] = np.nan
    with pytest.raises(ValueError):
        measure.spur_dbc(edges, F_REF, F_OUT)


# Frequency

def test_frequency_within_1ppm():
    f_true = 3.2e9 * (1 + 37e-6)
    rng = np.random.default_rng(11)
    edges = 5e-12 + np.arange(3000) / f_true + rng.normal(0, 0.2e-12, 3000)
    assert measure.frequency(edges) / f_true - 1 == pytest.approx(0, abs=1e-6)


def test_frequency_from_sampled_clock():
    t, v = modulated_clock(0.0)
    edges = measure.rising_edges(t, v, VDD / 2)
    assert measure.frequency(edges) / F_OUT - 1 == pytest.approx(0, abs=1e-6)


def test_frequency_needs_three_edges():
    with pytest.raises(ValueError):
        measure.frequency([0.0, 1e-9])
    with pytest.raises(ValueError):
        measure.frequency([0.0, 1e-9, np.nan])
    with pytest.raises(ValueError):
        measure.frequency([0.0, 2e-9, 1e-9])
    with pytest.raises(ValueError):
        measure.frequency([0.0, 1e-9, 2e-9, 4e-9, 5e-9])


# Edges

def test_rising_and_falling_edges_of_30_percent_duty():
    period, edge = 1 / F_OUT, 20e-12
    t, v = pulse_train(period, 0.3 * period, edge, cycles=8, step=period / 200)
    cycles = np.arange(8)
    rising = measure.rising_edges(t, v, VDD / 2)
    falling = measure.falling_edges(t, v, VDD / 2)
    assert rising == pytest.approx(cycles * period + edge / 2, abs=1e-16)
    assert falling == pytest.approx(cycles * period + 0.3 * period + edge / 2, abs=1e-16)


def test_edge_on_a_sample_counts_once():
    t = np.arange(6.0)
    v = np.array([0.0, 0.35, 0.7, 0.35, 0.0, 0.0])
    assert list(measure.rising_edges(t, v, 0.35)) == [1.0]
    assert list(measure.falling_edges(t, v, 0.35)) == [3.0]


@pytest.mark.parametrize("t, v", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, np.nan], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([], []),
    ([0.0], [1.0]),
    ([[0.0, 1.0], [2.0, 3.0]], [[0.0, 1.0], [0.0, 1.0]]),
])
def test_garbled_waveform_raises(t, v):
    with pytest.raises(ValueError):
        measure.rising_edges(t, v, 0.5)
    with pytest.raises(ValueError):
        measure.falling_edges(t, v, 0.5)


# Phase error

@pytest.mark.parametrize("offset", [50e-12, -30e-12])
def test_phase_error_sign(offset):
    ref = 1e-9 + np.arange(40) / F_REF
    fb = ref + offset
    times, errors = measure.phase_errors(ref, fb)
    assert times == pytest.approx(ref, abs=0)
    assert errors == pytest.approx(np.full(40, offset), abs=1e-16)


def test_phase_error_from_waveforms():
    t = np.arange(0.0, 200e-9, 2e-12)
    ref = VDD / 2 * (1 + np.tanh(5 * np.sin(2 * np.pi * F_REF * t)))
    fb = VDD / 2 * (1 + np.tanh(5 * np.sin(2 * np.pi * F_REF * (t - 80e-12))))
    times, errors = measure.phase_errors(measure.rising_edges(t, ref, VDD / 2),
                                         measure.rising_edges(t, fb, VDD / 2))
    assert errors.size >= 19
    assert errors == pytest.approx(np.full(errors.size, 80e-12), abs=0.1e-12)


def test_phase_error_keeps_only_covered_reference_edges():
    ref = np.arange(30) / F_REF
    fb = ref[10:25] - 20e-12
    times, errors = measure.phase_errors(ref, fb)
    assert times == pytest.approx(ref[10:25], abs=0)
    assert errors == pytest.approx(np.full(15, -20e-12), abs=1e-16)


def test_phase_error_rejects_unpairable_edges():
    ref = np.arange(30) / F_REF
    with pytest.raises(ValueError):
        measure.phase_errors(ref, [])
    with pytest.raises(ValueError):
        measure.phase_errors([], ref)
    with pytest.raises(ValueError):
        measure.phase_errors(ref, ref + 1e-6)
    with pytest.raises(ValueError):
        measure.phase_errors(ref, np.delete(ref + 10e-12, 12))
    with pytest.raises(ValueError):
        measure.phase_errors(ref, np.sort(np.append(ref + 10e-12, ref[12] + 4e-9)))
    with pytest.raises(ValueError):
        measure.phase_errors(ref, np.arange(60) / (2 * F_REF))


# Lock error and settling

def two_pole_tail(cycles, settled, slow_left, slow_tau, fast_tau=8.0):
    """Errors of a loop after a step: two decaying poles around a settled value."""
    k = np.arange(cycles, dtype=float)
    slow = slow_left * np.exp((cycles - 1 - k) / slow_tau)
    fast = -3 * slow_left * np.exp(-k / fast_tau)
    return settled + slow + fast


def test_lock_error_fails_a_tail_still_out():
    # 6 ps out at the end of a 50-cycle record with a 2 ps spread over the last 20
    slow_tau = 19 / np.log(8 / 6)
    errors = two_pole_tail(50, -12e-12, 6e-12, slow_tau, fast_tau=4.0)
    tail = errors[-20:]
    assert tail.max() - tail.min() == pytest.approx(2e-12, abs=0.05e-12)
    assert measure.lock_error(errors, 20) > 5e-12
    assert measure.lock_error(errors, 20) == pytest.approx(8e-12, abs=1.2e-12)


def test_lock_error_passes_a_settled_offset():
    rng = np.random.default_rng(5)
    errors = two_pole_tail(200, 23e-12, 6e-12 * np.exp(-150 / 20), 20.0)
    errors = errors + rng.normal(0, 0.2e-12, errors.size)
    assert measure.settled_value(errors, 120) == pytest.approx(23e-12, abs=0.3e-12)
    assert measure.lock_error(errors, 20, 120) < 1e-12


def test_lock_error_sign_of_offset_does_not_matter():
    errors = np.full(60, -37e-12) + np.r_[np.zeros(40), np.linspace(0, 3e-12, 20)]
    flipped = -errors
    assert measure.lock_error(errors, 20) == pytest.approx(measure.lock_error(flipped, 20), rel=1e-6)


def test_lock_error_needs_enough_cycles():
    with pytest.raises(ValueError):
        measure.lock_error(np.zeros(19))
    with pytest.raises(ValueError):
        measure.lock_error(np.r_[np.zeros(19), np.nan])
    with pytest.raises(ValueError):
        measure.lock_error([])
    with pytest.raises(ValueError):
        measure.lock_error(np.zeros(40), 20, fit_cycles=50)


# Ten cycles on transistors

def test_count_errors_of_known_edges():
    clock = np.arange(400) / 3.2e9 + 1e-12
    divided = clock[5::32][:11] + 20e-12
    assert measure.count_errors(clock, divided, 32, 10) == 0
    assert measure.count_errors(clock, divided, 16, 10) == 10
    skipped = np.r_[divided[:4], divided[4] + 1 / 3.2e9, divided[5:]]
    assert measure.count_errors(clock, skipped, 32, 10) == 2


def test_count_errors_rejects_short_records():
    clock = np.arange(400) / 3.2e9
    with pytest.raises(ValueError):
        measure.count_errors(clock, clock[5::32][:5], 32, 10)
    with pytest.raises(ValueError):
        measure.count_errors(clock[100:], clock[5::32][:11], 32, 10)


def test_charge_per_cycle_of_known_pulses():
    t = np.linspace(0.0, 100e-9, 100001)
    current = np.where((t % 10e-9 > 4e-9) & (t % 10e-9 < 4.1e-9), 16e-6, 0.0)
    centres = 4.05e-9 + np.arange(1, 9) * 10e-9
    charges = measure.charge_per_cycle(t, current, centres, 10e-9)
    assert charges == pytest.approx(np.full(8, 16e-6 * 0.1e-9), rel=2e-3)
    with pytest.raises(ValueError):
        measure.charge_per_cycle(t, current, [95e-9], 10e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_sign_errors_of_right_and_wrong_corrections(sign):
    settled = 7e-12
    errors = settled + sign * 4e-12 * np.exp(-np.arange(10) / 8)
    right = -sign * 64e-18 * np.exp(-np.arange(10) / 8)
    assert measure.sign_errors(errors, settled, right, 1e-12) == (0, 10)
    wrong = right.copy()
    wrong[[2, 6]] *= -1
    assert measure.sign_errors(errors, settled, wrong, 1e-12) == (2, 10)


def test_sign_errors_skip_the_dead_band_and_refuse_too_few():
    errors = np.array([3e-12, 2e-12, 0.5e-12, -0.2e-12, 1.5e-12])
    charges = np.array([-1.0, -1.0, 1.0, -1.0, -1.0])
    assert measure.sign_errors(errors, 0.0, charges, 1e-12) == (0, 3)
    with pytest.raises(ValueError):
        measure.sign_errors(errors, 0.0, charges, 2.5e-12)
    with pytest.raises(ValueError):
        measure.sign_errors(errors, 0.0, charges[:4], 1e-12)
    with pytest.raises(ValueError):
        measure.sign_errors(errors, np.nan, charges, 1e-12)


@pytest.mark.parametrize("drift", [0.0, 1.4e-12, -4e-12])
def test_step_response_removes_the_drift_before_the_step(drift):
    cycles = np.arange(11)
    response = 50e-12 * np.exp(-np.arange(6) / 4.0)
    errors = -10e-12 + drift * cycles + np.r_[np.zeros(5), response]
    assert measure.step_response(errors, 5) == pytest.approx(response, abs=1e-18)


def test_step_response_of_a_step_against_its_sign():
    errors = np.r_[np.full(5, 2e-12), np.full(4, -48e-12)]
    assert measure.step_response(errors, 5) == pytest.approx(np.full(4, -50e-12), abs=1e-18)


def test_step_response_needs_cycles_on_both_sides():
    with pytest.raises(ValueError):
        measure.step_response(np.zeros(3), 2)
    with pytest.raises(ValueError):
        measure.step_response(np.zeros(5), 5)
    with pytest.raises(ValueError):
        measure.step_response(np.r_[np.zeros(8), np.nan], 5)


def test_agreement_in_both_orders():
    measured = np.array([4.0, 3.5, 3.0, 2.4]) * 1e-12
    predicted = np.array([4.0, 3.3, 2.8, 2.4]) * 1e-12
    assert measure.agreement_pct(measured, predicted, 4e-12) == pytest.approx(5.0)
    assert measure.agreement_pct(predicted, measured, -4e-12) == pytest.approx(5.0)
    with pytest.raises(ValueError):
        measure.agreement_pct(measured, predicted[:3], 4e-12)
    with pytest.raises(ValueError):
        measure.agreement_pct(measured, predicted, 0.0)


def test_settle_time_of_exponential():
    step, tau = 10e-9, 450e-9
    times = np.arange(500) * step
    errors = 3e-12 + 50e-12 * np.exp(-times / tau)
    expected = tau * np.log(50 / 1.0)
    settled = measure.settle_time(times, errors, 1e-12)
    assert expected <= settled < expected + step


def test_settle_time_of_settled_and_unsettled_records():
    times = np.arange(100) * 10e-9
    assert measure.settle_time(times, np.full(100, 5e-12), 1e-12) == 0.0
    growing = 1e-12 * np.exp(times / 100e-9)
    with pytest.raises(ValueError):
        measure.settle_time(times, growing, 1e-12)
    with pytest.raises(ValueError):
        measure.settle_time(times[:-1], growing, 1e-12)
    with pytest.raises(ValueError):
        measure.settle_time(times, np.r_[growing[:-1], np.nan], 1e-12)


# Power

def test_time_average_weights_crowded_samples_by_time():
    # Square wave, 0.2 V for 30% of the period and 0.7 V for the rest, with
    # ten times the samples in the low part, as a simulator crowds an edge
    period = 1e-9
    low = np.linspace(0, 0.3 * period, 301)[:-1]
    high = np.linspace(0.3 * period, period, 71)[:-1]
    one = np.concatenate([low, high])
    t = np.concatenate([one + k * period for k in range(5)] + [[5 * period]])
    v = np.where(np.mod(t, period) < 0.3 * period, 0.2, 0.7)
    average = measure.time_average(t, v, 0.0, 5 * period)
    assert average == pytest.approx(0.3 * 0.2 + 0.7 * 0.7, abs=3e-3)
    assert np.mean(v) < 0.4


def test_time_average_of_a_ramp_between_samples():
    t = np.linspace(0, 10e-9, 11)
    v = 2.0 * t / 10e-9
    assert measure.time_average(t, v, 2.5e-9, 7.5e-9) == pytest.approx(1.0, rel=1e-12)
    assert measure.time_average(t, v, 0.0, 5e-9) == pytest.approx(0.5, rel=1e-12)


def test_time_average_rejects_bad_input():
    t = np.linspace(0, 10e-9, 11)
    v = np.ones_like(t)
    with pytest.raises(ValueError):
        measure.time_average(t, v, 9e-9, 1e-9)
    with pytest.raises(ValueError):
        measure.time_average(t, v, 0.0, 11e-9)
    with pytest.raises(ValueError):
        measure.time_average(t, v[:-1], 0.0, 5e-9)
    with pytest.raises(ValueError):
        measure.time_average(t, np.r_[v[:-1], np.nan], 0.0, 5e-9)


def test_power_of_known_current():
    t = np.linspace(0.0, 100e-9, 2001)
    current = -2e-3 * (1 + 0.5 * np.sin(2 * np.pi * F_REF * t))
    assert measure.power_mw(t, current, 0.7, 20e-9, 80e-9) == pytest.approx(1.4, rel=1e-6)


def test_power_window_between_samples():
    t = np.linspace(0.0, 10e-9, 11)
    current = -1e-3 * (1 + t / 10e-9)
    expected = 0.7 * 1e-3 * (1 + (2.5e-9 + 7.25e-9) / 2 / 10e-9) * 1e3
    assert measure.power_mw(t, current, 0.7, 2.5e-9, 7.25e-9) == pytest.approx(expected, rel=1e-12)


def test_power_rejects_bad_input():
    t = np.linspace(0.0, 10e-9, 11)
    current = np.full(11, -1e-3)
    with pytest.raises(ValueError):
        measure.power_mw(t, -current, 0.7, 1e-9, 9e-9)
    with pytest.raises(ValueError):
        measure.power_mw(t, current, 0.7, -1e-9, 9e-9)
    with pytest.raises(ValueError):
        measure.power_mw(t, current, 0.7, 1e-9, 11e-9)
    with pytest.raises(ValueError):
        measure.power_mw(t, current, 0.7, 9e-9, 1e-9)
    with pytest.raises(ValueError):
        measure.power_mw(t, current[:-1], 0.7, 1e-9, 9e-9)
    with pytest.raises(ValueError):
        measure.power_mw(t, np.r_[current[:-1], np.nan], 0.7, 1e-9, 9e-9)


# Duty cycle

def trapezoid(period, high, rise, fall, cycles, step, low_level=0.0, high_level=VDD, delay=3.1e-12):
    """Clock whose mid-swing crossings fall exactly at known times."""
    knots, levels = [], []
    for cycle in range(cycles):
        start = delay + cycle * period
        knots += [start, start + rise, start + high, start + high + fall]
        levels += [low_level, high_level, high_level, low_level]
    t = np.arange(0.0, delay + cycles * period, step)
    return t, np.interp(t, knots, levels)


@pytest.mark.parametrize("share", [0.45, 0.55])
def test_duty_of_known_clock(share):
    print(f"duty of a {100 * share:.0f}% clock")
    period = 312.5e-12
    t, v = trapezoid(period, share * period, 40e-12, 40e-12, 12, 1.3e-12)
    assert measure.duty_pct(t, v, 0.0, 0.3) == pytest.approx(100 * share, abs=0.01)


def test_duty_of_inverted_clock_is_the_complement():
    period = 312.5e-12
    t, v = trapezoid(period, 0.45 * period, 40e-12, 40e-12, 12, 1.3e-12)
    assert measure.duty_pct(t, VDD - v, 0.0, 0.3) == pytest.approx(55.0, abs=0.01)


def test_duty_interpolates_both_edges():
    print("coarse samples, unequal edges: each crossing must be interpolated")
    period = 312.5e-12
    t, v = trapezoid(period, 150e-12, 30e-12, 70e-12, 12, 7.3e-12)
    expected = 100 * (150e-12 + 35e-12 - 15e-12) / period
    assert measure.duty_pct(t, v, 0.0, 0.3) == pytest.approx(expected, abs=0.02)


def test_duty_at_the_middle_of_a_short_swing():
    print("a clock that reaches 0.5 V only is judged at 0.25 V, not half the supply")
    period = 312.5e-12
    t, v = trapezoid(period, 150e-12, 40e-12, 100e-12, 12, 1.1e-12, high_level=0.5)
    expected = 100 * (150e-12 + 50e-12 - 20e-12) / period
    assert measure.duty_pct(t, v, 0.0, 0.3) == pytest.approx(expected, abs=0.02)


def test_duty_counts_only_cycles_after_start():
    period = 312.5e-12
    t1, v1 = trapezoid(period, 0.30 * period, 40e-12, 40e-12, 10, 1e-12)
    t2, v2 = trapezoid(period, 0.52 * period, 40e-12, 40e-12, 10, 1e-12, delay=0.0)
    t = np.concatenate([t1, t2 + t1[-1] + 1e-12])
    v = np.concatenate([v1, v2])
    assert measure.duty_pct(t, v, t1[-1] + 1e-12, 0.3) == pytest.approx(52.0, abs=0.05)


def test_duty_needs_enough_cycles():
    period = 312.5e-12
    t, v = trapezoid(period, 0.5 * period, 40e-12, 40e-12, 3, 1e-12)
    with pytest.raises(ValueError):
        measure.duty_pct(t, v, 0.0, 0.3, min_cycles=3)


def test_duty_rejects_a_flat_record():
    t = np.linspace(0, 5e-9, 1000)
    with pytest.raises(ValueError):
        measure.duty_pct(t, 0.3 + 0.01 * np.sin(2e10 * t), 0.0, 0.3)


def test_duty_rejects_a_glitch_in_the_high_phase():
    period = 312.5e-12
    t, v = trapezoid(period, 0.5 * period, 40e-12, 40e-12, 12, 1e-12)
    glitch = (t > 5 * period + 80e-12) & (t < 5 * period + 90e-12)
    v = np.where(glitch, 0.0, v)
    with pytest.raises(ValueError):
        measure.duty_pct(t, v, 0.0, 0.3)


@pytest.mark.parametrize("garble", ["nan", "length", "backwards"])
def test_duty_rejects_garbled_records(garble):
    period = 312.5e-12
    t, v = trapezoid(period, 0.5 * period, 40e-12, 40e-12, 12, 1e-12)
    if garble == "nan":
        v[500] = np.nan
    elif garble == "length":
        v = v[:-1]
    else:
        t[400], t[401] = t[401], t[400]
    with pytest.raises(ValueError):
        measure.duty_pct(t, v, 0.0, 0.3)


# Worst case

@pytest.mark.parametrize("values", [[-48.0, -36.5], [-36.5, -48.0]])
def test_worst_in_both_orders(values):
    assert measure.worst(values) == -36.5
    assert measure.worst(values, higher_is_worse=False) == -48.0


@pytest.mark.parametrize("values, expected", [
    ([48.5, 52.0], 52.0), ([52.0, 48.5], 52.0),
    ([47.0, 51.5], 47.0), ([51.5, 47.0], 47.0),
    ([45.0, 53.0], 45.0), ([53.0, 45.0], 45.0),
    ([47.0, 55.0], 55.0), ([55.0, 47.0], 55.0),
])
def test_worst_deviation_in_both_orders(values, expected):
    assert measure.worst_deviation(values, 50.0) == expected


@pytest.mark.parametrize("values", [[], [1.0, np.nan], [np.nan, 1.0]])
def test_worst_rejects_missing_values(values):
    with pytest.raises(ValueError):
        measure.worst(values)
    with pytest.raises(ValueError):
        measure.worst_deviation(values, 50.0)


# Ring frequency from a waveform

def test_swing_edges_at_mid_swing_after_start():
    period, edge = 1 / F_OUT, 20e-12
    t, v = pulse_train(period, 0.5 * period, edge, cycles=10, step=period / 100)
    shifted = v + 0.1
    expected = np.arange(4, 10) * period + edge / 2
    for wave in (v, shifted):
        edges = measure.swing_edges(t, wave, 3.6 * period, 0.1)
        assert edges == pytest.approx(expected, abs=1e-16)


def test_swing_edges_refuses_a_dead_ring():
    t = np.linspace(0.0, 10e-9, 1001)
    v = 0.35 + 0.04 * np.sin(2 * np.pi * 1e9 * t)
    with pytest.raises(ValueError):
        measure.swing_edges(t, v, 1e-9, 0.1)
    v = 0.35 + 0.3 * np.sin(2 * np.pi * 1e9 * t)
    with pytest.raises(ValueError):
        measure.swing_edges(t, v, 20e-9, 0.1)
    v[500] = np.nan
    with pytest.raises(ValueError):
        measure.swing_edges(t, v, 1e-9, 0.1)


def test_average_frequency_spans_first_to_last_edge():
    edges = np.array([0.0, 1.0, 2.1, 3.0]) * 1e-9 + 7e-12
    assert measure.average_frequency(edges) == pytest.approx(1e9, rel=1e-12)
    assert measure.frequency(edges) != pytest.approx(1e9, rel=1e-3)


def test_average_frequency_rejects_bad_edges():
    with pytest.raises(ValueError):
        measure.average_frequency([0.0, 1e-9])
    with pytest.raises(ValueError):
        measure.average_frequency([0.0, 1e-9, np.nan])
    with pytest.raises(ValueError):
        measure.average_frequency([0.0, 2e-9, 1e-9])
    with pytest.raises(ValueError):
        measure.average_frequency([0.0, 1e-9, 2e-9, 4e-9, 5e-9])


# Divider counts

def test_divider_counts_of_known_edges():
    clock = np.arange(40.0)
    assert measure.divider_counts(clock, [3.0, 7.0, 11.5], start=0.0) == [4, 4]
    assert measure.divider_counts(clock, [3.0, 7.0, 11.5], start=3.0) == [4]
    assert measure.divider_counts(clock, [2.5, 18.5, 34.5], start=0.0) == [16, 16]
    assert measure.divider_counts(clock, [2.5], start=0.0) == []


def test_divider_counts_reject_garbled_edges():
    with pytest.raises(ValueError):
        measure.divider_counts([], [1.0, 5.0], start=0.0)
    with pytest.raises(ValueError):
        measure.divider_counts([0.0, np.nan, 2.0], [1.0, 5.0], start=0.0)
    with pytest.raises(ValueError):
        measure.divider_counts(np.arange(10.0), [5.0, 1.0], start=0.0)


def test_divider_errors_count_each_bad_ratio_once():
    counts = [[16, 16], [20, 20, 20], [24, 23], [28], []]
    assert measure.divider_errors(counts, [16, 20, 24, 28, 32], 2) == 3
    assert measure.divider_errors(counts[:2], [16, 20], 2) == 0
    assert measure.divider_errors([[16, 16]], [32], 2) == 1
    with pytest.raises(ValueError):
        measure.divider_errors([], [], 2)
    with pytest.raises(ValueError):
        measure.divider_errors(counts, [16, 20], 2)


# Charge-pump sweeps

def pump_sweep(bad_at_low, bad_at_high):
    """Sweep over 0.25 to 0.40 V with up 16 uA and two down currents off nominal."""
    vc = np.round(0.25 + 0.0025 * np.arange(61), 10)
    i_up = np.full(vc.size, 16e-6)
    i_dn = np.full(vc.size, 16e-6)
    i_dn[vc == 0.26] = bad_at_low
    i_dn[vc == 0.39] = bad_at_high

    # Worse points just outside the window, which must not count
    i_dn[vc == 0.2575] = 8e-6
    i_dn[vc == 0.3925] = 8e-6
    return vc, i_up, i_dn


@pytest.mark.parametrize("low, high", [(15.2e-6, 16.4e-6), (16.4e-6, 15.2e-6)])
def test_mismatch_worst_in_both_orders(low, high):
    vc, i_up, i_dn = pump_sweep(low, high)
    expected = 100 * 0.8 / 15.6
    assert measure.mismatch_pct(vc, i_up, i_dn, (0.26, 0.39)) == pytest.approx(expected, rel=1e-12)
    assert measure.mismatch_pct(vc, i_dn, i_up, (0.26, 0.39)) == pytest.approx(expected, rel=1e-12)


def test_mismatch_of_matched_pump_is_zero():
    vc, i_up, _ = pump_sweep(16e-6, 16e-6)
    assert measure.mismatch_pct(vc, i_up, i_up, (0.26, 0.39)) == 0.0


def test_mismatch_rejects_bad_sweeps():
    vc, i_up, i_dn = pump_sweep(15.2e-6, 16e-6)
    window = (0.26, 0.39)
    with pytest.raises(ValueError):
        measure.mismatch_pct(vc, i_up, i_dn, (0.39, 0.26))
    with pytest.raises(ValueError):
        measure.mismatch_pct(vc, i_up, i_dn, (0.26, 0.45))
    with pytest.raises(ValueError):
        measure.mismatch_pct(vc[5:], i_up[5:], i_dn[5:], window)
    with pytest.raises(ValueError):
        measure.mismatch_pct(vc, i_up, i_dn[:-1], window)
    with pytest.raises(ValueError):
        measure.mismatch_pct(vc[::-1], i_up, i_dn, window)
    with pytest.raises(ValueError):
        measure.mismatch_pct(vc, i_up, -i_dn, window)
    i_dn[30] = np.nan
    with pytest.raises(ValueError):
        measure.mismatch_pct(vc, i_up, i_dn, window)
    with pytest.raises(ValueError):
        measure.mismatch_pct([], [], [], window)


def test_interpolate_inside_the_sweep_only():
    x, y = [0.26, 0.32, 0.39], [10.0, 16.0, 30.0]
    assert measure.interpolate(x, y, 0.325) == pytest.approx(17.0, rel=1e-12)
    assert measure.interpolate(x, y, 0.26) == 10.0
    with pytest.raises(ValueError):
        measure.interpolate(x, y, 0.40)
    with pytest.raises(ValueError):
        measure.interpolate(x[::-1], y, 0.325)
    with pytest.raises(ValueError):
        measure.interpolate(x, [10.0, np.nan, 30.0], 0.325)
    with pytest.raises(ValueError):
        measure.interpolate(x, y[:2], 0.325)


# Feed-forward figures

def test_cancel_db_sign_and_size():
    assert measure.cancel_db(off=1.2e-6, on=0.12e-6) == pytest.approx(20.0, abs=1e-12)
    assert measure.cancel_db(off=0.12e-6, on=1.2e-6) == pytest.approx(-20.0, abs=1e-12)
    assert measure.cancel_db(off=2e-6, on=1e-6) == pytest.approx(6.0206, abs=1e-4)


@pytest.mark.parametrize("off, on", [(1e-6, 0.0), (0.0, 1e-6), (1e-6, -1e-7), (np.nan, 1e-7), (1e-6, np.inf)])
def test_cancel_db_rejects_missing_tones(off, on):
    with pytest.raises(ValueError):
        measure.cancel_db(off=off, on=on)


def test_cancel_db_takes_named_amplitudes_only():
    with pytest.raises(TypeError):
        measure.cancel_db(1e-6, 1e-7)


def high_pass(frequency, corner, gain=0.95):
    ratio = 1j * frequency / corner
    return gain * ratio / (1 + ratio)


@pytest.mark.parametrize("corner", [14.3e6, 7.15e6])
def test_high_pass_corner_of_first_order_section(corner):
    frequency = np.logspace(5, 9, 401)
    result = measure.high_pass_corner(frequency, high_pass(frequency, corner))
    assert result == pytest.approx(corner, rel=1e-5)


def test_high_pass_corner_interpolates_on_log_frequency():
    response = np.exp(1j * np.radians([60.0, 30.0]))
    assert measure.high_pass_corner([1e6, 1e8], response) == pytest.approx(1e7, rel=1e-12)


def test_high_pass_corner_rejects_other_responses():
    frequency = np.logspace(5, 9, 401)
    response = high_pass(frequency, 14.3e6)
    with pytest.raises(ValueError):
        measure.high_pass_corner(frequency, 1 / (1 + 1j * frequency / 14.3e6))
    with pytest.raises(ValueError):
        measure.high_pass_corner(frequency[::-1], response[::-1])
    with pytest.raises(ValueError):
        measure.high_pass_corner([1e6, 1e7, 1e8, 1e9], np.exp(1j * np.radians([80.0, 40.0, 50.0, 30.0])))
    with pytest.raises(ValueError):
        measure.high_pass_corner(frequency[:-1], response)
    with pytest.raises(ValueError):
        measure.high_pass_corner(frequency, np.r_[response[:-1], np.nan])
    with pytest.raises(ValueError):
        measure.high_pass_corner([], [])


def toggled(first, second, ripple=5e-3):
    """Level that moves by first at 40 ns and by second at 80 ns, under a 1 GHz ripple."""
    t = np.arange(0.0, 121e-9, 0.5e-12)
    level = 0.3 + first * (t >= 40e-9) + (second - first) * (t >= 80e-9)
    return t, level + ripple * np.sin(2 * np.pi * 1e9 * t)


@pytest.mark.parametrize("first, second", [(1e-3, -2e-3), (-2e-3, 1e-3)])
def test_excursion_largest_move_in_both_orders(first, second):
    t, v = toggled(first, second)
    move = measure.excursion(t, v, 10e-9, 40e-9, 120e-9, 1e-9, 2e-12)
    assert move == pytest.approx(2e-3, abs=1e-8)


def test_excursion_is_from_the_mean_level_before_the_event():
    t, v = toggled(2e-3, 2e-3)
    v[(t >= 20e-9) & (t < 22e-9)] += 1e-3

    # 1000 glitch points of the 2 ps grid spread over 14501 averages before 40 ns
    move = measure.excursion(t, v, 10e-9, 40e-9, 120e-9, 1e-9, 2e-12)
    assert move == pytest.approx(2e-3 - 1e-3 * 1000 / 14501, abs=1e-9)


def test_boxcar_removes_a_ripple_of_one_window():
    t, v = toggled(0.0, 0.0)
    grid, mean = measure.boxcar(t, v, 10e-9, 30e-9, 1e-9, 2e-12)
    assert grid[0] == pytest.approx(10e-9 + 499 * 2e-12, abs=1e-18)
    assert mean == pytest.approx(np.full(mean.size, 0.3), abs=1e-8)


def test_excursion_rejects_bad_windows():
    t, v = toggled(1e-3, 1e-3)
    with pytest.raises(ValueError):
        measure.excursion(t, v, 39e-9, 40e-9, 120e-9, 1e-9, 2e-12)
    with pytest.raises(ValueError):
        measure.excursion(t, v, 10e-9, 40e-9, 125e-9, 1e-9, 2e-12)
    with pytest.raises(ValueError):
        measure.excursion(t, v, -1e-9, 40e-9, 120e-9, 1e-9, 2e-12)
    with pytest.raises(ValueError):
        measure.excursion(t, v, 10e-9, 121e-9, 120e-9, 1e-9, 2e-12)
    with pytest.raises(ValueError):
        measure.excursion(t, v, 10e-9, 40e-9, 120e-9, 1e-12, 2e-12)
    v[1000] = np.nan
    with pytest.raises(ValueError):
        measure.excursion(t, v, 10e-9, 40e-9, 120e-9, 1e-9, 2e-12)


# Ring gain from vl beyond vl - vc

def ring_change(vl, vc, excess=0.08, gain=3.0e9):
    """A ring that follows vl - vc at gain and vl alone at excess times that."""
    return gain * (vl - vc) + excess * gain * vl


def test_vl_excess_of_a_known_ring_at_dc():
    base = (ring_change(0.55, 0.325), 0.55, 0.325)
    vc_run = (ring_change(0.5501, 0.330), 0.5501, 0.330)
    vl_run = (ring_change(0.561, 0.3252), 0.561, 0.3252)
    assert measure.vl_excess_ratio(base, vc_run, vl_run) == pytest.approx(0.08, rel=1e-6)


def test_vl_excess_of_a_known_ring_with_phasors():
    # Tones with phase, as fitted at 100 MHz, and an excess of the other sign
    vc_run = (ring_change(0.1j, 1.0 + 0.2j, excess=-0.05), 0.1j, 1.0 + 0.2j)
    vl_run = (ring_change(1.0, 0.4j, excess=-0.05), 1.0, 0.4j)
    assert measure.vl_excess_ratio(None, vc_run, vl_run) == pytest.approx(0.05, rel=1e-6)


def test_vl_excess_of_a_ring_that_follows_vl_minus_vc_is_zero():
    vc_run = (ring_change(0.0, 1.0, excess=0.0), 0.0, 1.0)
    vl_run = (ring_change(1.0, 0.0, excess=0.0), 1.0, 0.0)
    assert measure.vl_excess_ratio(None, vc_run, vl_run) == pytest.approx(0.0, abs=1e-12)


def test_vl_excess_is_not_fooled_by_swapped_runs():
    # The runs name which voltage moved, so swapping them must keep the figure
    vc_run = (ring_change(0.002, 0.01), 0.002, 0.01)
    vl_run = (ring_change(0.01, 0.003), 0.01, 0.003)
    assert measure.vl_excess_ratio(None, vl_run, vc_run) == pytest.approx(0.08, rel=1e-6)


def test_vl_excess_rejects_runs_that_do_not_separate_vl_and_vc():
    same = (ring_change(0.01, 0.01), 0.01, 0.01)
    with pytest.raises(ValueError):
        measure.vl_excess_ratio(None, same, same)


@pytest.mark.parametrize("run", [(1.0, float("nan"), 0.1), (1.0, 0.1)])
def test_vl_excess_rejects_garbled_runs(run):
    good = (ring_change(0.01, 0.003), 0.01, 0.003)
    with pytest.raises(ValueError):
        measure.vl_excess_ratio(None, run, good)


def test_vl_excess_rejects_a_ring_that_ignores_vc():
    vc_run = (0.0, 0.0, 1.0)
    vl_run = (5.0, 1.0, 0.0)
    with pytest.raises(ValueError):
        measure.vl_excess_ratio(None, vc_run, vl_run)


PUMP_GAIN = 18e-6       # charge per second of phase error, as a pump of 18 uA gives


def pump_charges(errors, offset, gain=PUMP_GAIN, bend=0.0):
    errors = np.asarray(errors)
    return -gain * (errors - offset) - bend * (errors - offset) ** 2


@pytest.mark.parametrize("offset", [-14.0e-12, -24.2e-12, -9.2e-12, 3.0e-12])
def test_zero_charge_error_finds_the_offset(offset):
    print(f"checking a static phase offset of {offset * 1e12:+.1f} ps")
    errors = np.array([5e-12, -20e-12, -45e-12])
    found = measure.zero_charge_error(errors, pump_charges(errors, offset))
    assert found == pytest.approx(offset, abs=1e-15)


def test_zero_charge_error_keeps_its_sign_and_ignores_the_gain():
    print("checking the offset's sign and a pump of half the current")
    errors = np.array([-45e-12, -20e-12, 5e-12])
    full = measure.zero_charge_error(errors, pump_charges(errors, -14e-12))
    half = measure.zero_charge_error(errors, pump_charges(errors, -14e-12, gain=PUMP_GAIN / 2))
    assert full == pytest.approx(-14e-12, abs=1e-15)
    assert half == pytest.approx(-14e-12, abs=1e-15)


def test_zero_charge_error_interpolates_between_neighbours():
    print("checking a bent pump characteristic against its neighbours' chord")
    errors = np.array([-45e-12, -20e-12, 5e-12])
    charges = pump_charges(errors, -14e-12, bend=1.5e5)
    # the chord from -20 ps to +5 ps crosses zero where the line through those two points does
    (q0, q1), (e0, e1) = charges[1:], errors[1:]
    chord = e0 + q0 * (e1 - e0) / (q0 - q1)
    assert measure.zero_charge_error(errors, charges) == pytest.approx(chord, abs=1e-15)
    assert abs(chord + 14e-12) < 2e-12


def test_zero_charge_error_refuses_swapped_edges():
    print("checking that a charge rising with the error fails")
    errors = np.array([-45e-12, -20e-12, 5e-12])
    with pytest.raises(ValueError, match="does not fall"):
        measure.zero_charge_error(errors, -pump_charges(errors, -14e-12))


def test_zero_charge_error_refuses_an_offset_outside_the_delays():
    print("checking that an offset beyond the delays fails")
    errors = np.array([-45e-12, -20e-12, 5e-12])
    with pytest.raises(ValueError, match="no zero charge"):
        measure.zero_charge_error(errors, pump_charges(errors, 30e-12))


@pytest.mark.parametrize("errors, charges", [
    ([], []),
    ([-20e-12], [1e-16]),
    ([-20e-12, 5e-12], [1e-16]),
    ([-20e-12, np.nan, 5e-12], [4e-16, 1e-16, -3e-16]),
    ([-20e-12, -20e-12, 5e-12], [4e-16, 1e-16, -3e-16]),
])
def test_zero_charge_error_refuses_missing_or_garbled_points(errors, charges):
    print(f"checking that {len(errors)} errors and {len(charges)} charges fail")
    with pytest.raises(ValueError):
        measure.zero_charge_error(errors, charges)
