# Linear loop model tests

import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from model import bands, blocks, loop

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
from model_figures import REFERENCE, figures  # noqa: E402

T_REF = 1 / loop.F_REF

# Textbook type-II loop: R1 in series with C1, nothing else
I_CP, K_VCO, N, R1, C1 = 16e-6, 3e9, 32, 7.5e3, 60e-12


def textbook(**changes):
    values = dict(icp_a=I_CP, kvco_hz_per_v=K_VCO, kvl_hz_per_v=0.0, r1_ohm=R1, c1_f=C1,
                  c2_f=0.0, chf_f=0.0, rhf_ohm=0.0, fldo_hz=700e6, n=N,
                  sampling="none", feed_forward=False)
    values.update(changes)
    return loop.LoopParams(**values)


def textbook_closed_form(icp=I_CP, kvco=K_VCO):
    """Crossover, phase margin, -3 dB bandwidth and natural frequency in closed form."""
    a = icp * kvco / (N * C1)
    rc = R1 * C1
    wc = math.sqrt((a * a * rc * rc + math.sqrt(a ** 4 * rc ** 4 + 4 * a * a)) / 2)
    wn = math.sqrt(a)
    zeta = rc * wn / 2
    w3 = wn * math.sqrt(1 + 2 * zeta ** 2 + math.sqrt((1 + 2 * zeta ** 2) ** 2 + 1))
    return wc / (2 * math.pi), math.degrees(math.atan(wc * rc)), w3 / (2 * math.pi), wn, zeta


# Textbook loop in the frequency domain

def test_textbook_crossover_margin_and_bandwidth():
    print("textbook type-II loop against its closed form")
    fc, pm, f3, _, _ = textbook_closed_form()
    p = textbook()
    assert loop.crossover(p) == pytest.approx(fc, rel=1e-4)
    assert loop.phase_margin(p) == pytest.approx(pm, abs=0.01)
    assert loop.bandwidth(p) == pytest.approx(f3, rel=1e-4)


@pytest.mark.parametrize("field", ["icp_a", "kvco_hz_per_v"])
def test_a_factor_of_two_in_pump_or_ring_moves_the_figures(field):
    fc, pm, f3, _, _ = textbook_closed_form()
    doubled = textbook(**{field: 2 * getattr(textbook(), field)})
    assert abs(loop.crossover(doubled) / fc - 1) > 0.3
    assert abs(loop.bandwidth(doubled) / f3 - 1) > 0.3
    assert abs(loop.phase_margin(doubled) - pm) > 1.0


def test_sampling_delay_costs_its_phase_at_crossover():
    fc, pm, _, _, _ = textbook_closed_form()
    delayed = textbook(sampling="delay")
    assert loop.crossover(delayed) == pytest.approx(fc, rel=1e-4)
    assert loop.phase_margin(delayed) == pytest.approx(pm - 180 * fc * T_REF, abs=0.01)
    assert pm - loop.phase_margin(delayed) > 0.5


def test_zero_order_hold_costs_the_same_phase_as_the_delay():
    delayed = loop.phase_margin(textbook(sampling="delay"))
    held = loop.phase_margin(textbook(sampling="hold"))
    assert held == pytest.approx(delayed, abs=0.2)


def test_third_order_loop_peaks_its_margin_at_the_designed_crossover():
    # Crossover at 1/sqrt(tau_z tau_p) gives atan((b - 1) / (2 sqrt(b))), b = 1 + C1/C2
    c1, c2, wc = 60e-12, 6e-12, 2 * math.pi * 1.9e6
    b = 1 + c1 / c2
    r1 = math.sqrt(b) / (wc * c1)
    gain = N * (c1 + c2) * wc ** 2 / math.sqrt(b)
    p = textbook(r1_ohm=r1, c1_f=c1, c2_f=c2, icp_a=gain / K_VCO)
    assert loop.crossover(p) == pytest.approx(wc / (2 * math.pi), rel=1e-4)
    assert loop.phase_margin(p) == pytest.approx(math.degrees(math.atan((b - 1) / (2 * math.sqrt(b)))),
                                                 abs=0.01)


# Feed-forward path

def test_feed_forward_leaves_the_notch_at_the_reference():
    print("feed-forward notch at sqrt(f_HF f_LDO)")
    p = textbook(chf_f=0.8e-12, rhf_ohm=13.9e3, kvl_hz_per_v=K_VCO, feed_forward=True)
    w_hf = 1 / (13.9e3 * 0.8e-12)
    w_ldo = 2 * math.pi * 700e6
    s = 2j * math.pi * np.array([1e5, 1.9e6, 14e6, 100e6, 1e9])
    expected = (s * s + s * w_hf + w_ldo * w_hf) / ((s + w_ldo) * (s + w_hf))
    assert np.allclose(loop.ring_gain(p, s) / -K_VCO, expected, rtol=1e-9)

    grid = np.linspace(50e6, 200e6, 15001)
    residual = np.abs(loop.ring_gain(p, 2j * math.pi * grid))
    notch = grid[np.argmin(residual)]
    assert notch == pytest.approx(math.sqrt(w_hf * w_ldo) / (2 * math.pi), rel=2e-3)
    assert notch == pytest.approx(100e6, rel=0.01)


def test_feed_forward_costs_phase_and_off_mode_keeps_the_branch():
    on = textbook(c2_f=0.4e-12, chf_f=0.8e-12, rhf_ohm=13.9e3, kvl_hz_per_v=K_VCO, feed_forward=True)
    off = loop.with_options(on, feed_forward=False)
    bare = loop.with_options(off, chf_f=0.0, rhf_ohm=0.0)
    assert loop.phase_margin(on) < loop.phase_margin(off) - 3
    assert loop.phase_margin(off) != pytest.approx(loop.phase_margin(bare), abs=0.01)


# Phase step

def textbook_steps(cycles, step):
    """The impulse-sampled textbook loop solved as its own two-state recursion."""
    f_out = N * loop.F_REF
    transition = np.array([
        [1 - K_VCO * I_CP * (R1 + T_REF / C1) / f_out, K_VCO * T_REF / f_out],
        [-I_CP / C1, 1.0]])
    state = np.array([-step, 0.0])
    errors = []
    for _ in range(cycles):
        errors.append(state[0])
        state = transition @ state
    return np.array(errors)


def test_phase_step_follows_the_sampled_recursion():
    print("phase step of the textbook loop")
    step = 50e-12
    errors = loop.phase_step_errors(textbook(), step, 200)
    assert errors[0] == -step
    assert np.allclose(errors, textbook_steps(200, step), atol=1e-4 * step)


def test_phase_step_is_near_the_continuous_response():
    step = 50e-12
    _, _, _, wn, zeta = textbook_closed_form()
    roots = np.roots([1, 2 * zeta * wn, wn * wn]).astype(complex)
    t = np.arange(200) * T_REF
    continuous = -step * ((roots[0] * np.exp(roots[0] * t) - roots[1] * np.exp(roots[1] * t))
                          / (roots[0] - roots[1])).real
    errors = loop.phase_step_errors(textbook(), step, 200)
    assert np.max(np.abs(errors - continuous)) < 0.08 * step


@pytest.mark.parametrize("field", ["icp_a", "kvco_hz_per_v"])
def test_phase_step_catches_a_factor_of_two(field):
    step = 50e-12
    doubled = textbook(**{field: 2 * getattr(textbook(), field)})
    errors = loop.phase_step_errors(doubled, step, 100)
    assert np.max(np.abs(errors - textbook_steps(100, step))) > 0.05 * step


def test_phase_step_refuses_bad_arguments():
    with pytest.raises(ValueError):
        loop.phase_step_errors(textbook(), math.nan, 10)
    with pytest.raises(ValueError):
        loop.phase_step_errors(textbook(), 50e-12, 0)


# Worst over ratios

def test_worst_takes_the_lowest_in_both_orders():
    assert loop.worst({16: 60.0, 32: 50.0}) == (50.0, 32)
    assert loop.worst({16: 50.0, 32: 60.0}) == (50.0, 16)


def test_worst_takes_the_highest_in_both_orders():
    assert loop.worst({16: 2.0, 32: 2.5}, lower_is_worse=False) == (2.5, 32)
    assert loop.worst({16: 2.5, 32: 2.0}, lower_is_worse=False) == (2.5, 16)


def test_worst_takes_the_farthest_from_target_in_both_orders():
    assert loop.worst({16: 2.5, 32: 3.8}, target=3.0) == (3.8, 32)
    assert loop.worst({16: 3.8, 32: 2.5}, target=3.0) == (3.8, 16)
    assert loop.worst({16: 1.9, 32: 3.8}, target=3.0) == (1.9, 16)


def test_worst_refuses_nothing_or_nan():
    with pytest.raises(ValueError):
        loop.worst({})
    with pytest.raises(ValueError):
        loop.worst({16: math.nan, 32: 1.0})


# Parameters from block figures

def test_measured_gain_is_scaled_to_each_band():
    values = figures()
    reference = loop.from_measured(values, 32, code=REFERENCE)
    assert reference.kvco_hz_per_v == pytest.approx(values["kvco_hz_per_v"], rel=1e-9)
    assert reference.icp_a == pytest.approx(16e-6)
    slower = loop.from_measured(values, 16, code=74)
    share = values["band_mid_hz"][74] / values["band_mid_hz"][REFERENCE]
    assert slower.kvco_hz_per_v == pytest.approx(values["kvco_hz_per_v"] * share, rel=1e-6)
    assert slower.kvl_hz_per_v == pytest.approx(values["kvl_hz_per_v"] * share, rel=1e-6)


def test_measured_high_pass_corner_sets_the_ffx_load():
    values = figures()
    values["fhf_hz"] = 10e6
    p = loop.from_measured(values, 32)
    assert 1 / (2 * math.pi * p.rhf_ohm * (p.chf_f + p.cphf_f)) == pytest.approx(10e6, rel=1e-9)


@pytest.mark.parametrize("key", ["icp_up_a", "kvco_hz_per_v", "fldo_hz", "fhf_hz", "band_mid_hz", "c1_f"])
def test_a_missing_block_figure_fails(key):
    values = figures()
    del values[key]
    with pytest.raises(ValueError):
        loop.from_measured(values, 32)


@pytest.mark.parametrize("key, value", [
    ("kvco_hz_per_v", "fast"), ("icp_dn_a", math.nan), ("icp_up_a", -16e-6),
    ("fldo_hz", 0.0), ("band_fast_hz", [3e9] * (bands.COUNT - 1)), ("vmid_v", 0.45)])
def test_a_garbled_block_figure_fails(key, value):
    values = figures()
    values[key] = value
    with pytest.raises(ValueError):
        loop.from_measured(values, 32)


def test_band_that_does_not_slow_with_vc_fails():
    values = figures()
    values["band_fast_hz"], values["band_slow_hz"] = values["band_slow_hz"], values["band_fast_hz"]
    with pytest.raises(ValueError):
        loop.from_measured(values, 32)


def test_bad_loop_parameters_fail():
    with pytest.raises(ValueError):
        textbook(icp_a=0.0)
    with pytest.raises(ValueError):
        textbook(n=20.5)
    with pytest.raises(ValueError):
        textbook(sampling="sample")
    with pytest.raises(ValueError):
        textbook(chf_f=1e-12, rhf_ohm=0.0)


# Block figures from simulator results

def test_low_pass_corner_of_a_single_pole():
    print("regulator corner from a single-pole response")
    frequency = np.logspace(5, 10, 251)
    response = 1 / (1 + 1j * frequency / 700e6)
    assert blocks.low_pass_corner(frequency, response) == pytest.approx(700e6, rel=2e-3)
    halved = 1 / (1 + 1j * frequency / 350e6)
    assert blocks.low_pass_corner(frequency, halved) == pytest.approx(350e6, rel=2e-3)


def test_low_pass_corner_refuses_flat_or_garbled_responses():
    frequency = np.logspace(5, 10, 251)
    with pytest.raises(ValueError):
        blocks.low_pass_corner(frequency, np.ones(251))
    with pytest.raises(ValueError):
        blocks.low_pass_corner(frequency, np.full(251, np.nan))
    with pytest.raises(ValueError):
        blocks.low_pass_corner(frequency[::-1], 1 / (1 + 1j * frequency / 700e6))


def test_spice_numbers():
    assert blocks.spice_number("7.5k") == pytest.approx(7.5e3)
    assert blocks.spice_number("0.4p") == pytest.approx(0.4e-12)
    assert blocks.spice_number("1.2meg") == pytest.approx(1.2e6)
    assert blocks.spice_number("60pF") == pytest.approx(60e-12)
    with pytest.raises(ValueError):
        blocks.spice_number("k7")


LPF = """.subckt lpf vc ffx vl0 ibias hold ff_en vdd vss
R1 vc nc1 {7.5k*rspread}
C1 nc1 vss {60p*cspread}
C2 vc vss {0.4p*cspread}
Chf vc ffx {0.8p*cspread}
Rhf ffx vl0 {13.9k*rspread}
.ends lpf
"""


def fake_corner(text, rspread=1.15, cspread=0.9):
    return SimpleNamespace(cells=lambda: text, rspread=rspread, cspread=cspread)


def test_filter_values_carry_the_spread():
    values = blocks.filter_values(fake_corner(LPF))
    assert values["r1"] == pytest.approx(7.5e3 * 1.15)
    assert values["c1"] == pytest.approx(60e-12 * 0.9)
    assert values["c2"] == pytest.approx(0.4e-12 * 0.9)
    assert values["chf"] == pytest.approx(0.8e-12 * 0.9)
    assert values["rhf"] == pytest.approx(13.9e3 * 1.15)


def test_filter_without_an_element_or_its_spread_fails():
    with pytest.raises(Exception):
        blocks.filter_values(fake_corner(LPF.replace("Chf vc ffx {0.8p*cspread}\n", "")))
    with pytest.raises(Exception):
        blocks.filter_values(fake_corner(LPF.replace("{60p*cspread}", "60p")))
    with pytest.raises(Exception):
        blocks.filter_values(fake_corner("* no filter here\n"))


def test_hold_time_constant_is_c1_through_r1_and_the_gate():
    values = {"r1": 7.5e3, "c1": 60e-12, "c2": 0.4e-12, "chf": 0.8e-12, "rhf": 13.9e3}
    assert blocks.hold_tau(values, 1e3) == pytest.approx(8.5e3 * 60e-12, rel=0.01)
    assert blocks.hold_tau(values, 2e3) == pytest.approx(9.5e3 * 60e-12, rel=0.01)


# Ring gain from vl behind the fixed source's bias pole

def test_vl_gain_rises_to_its_dc_value_below_the_bias_pole():
    p = textbook(chf_f=0.8e-12, rhf_ohm=13.9e3, kvl_hz_per_v=4e9, kvl_slow_hz_per_v=4.6e9,
                 vl_bias_tau_s=72e-9, feed_forward=True)
    s = 2j * math.pi * np.array([1e3, 1 / (2 * math.pi * 72e-9), 1e9])
    gain = loop.vl_gain(p, s)
    assert gain[0].real == pytest.approx(8.6e9, rel=1e-3)
    assert gain[1] == pytest.approx(4e9 + 4.6e9 / (1 + 1j), rel=1e-9)
    assert abs(gain[2]) == pytest.approx(4e9, rel=1e-3)


def test_slow_vl_gain_costs_margin_and_reaches_the_step_response():
    fast = textbook(c2_f=0.4e-12, chf_f=0.8e-12, rhf_ohm=13.9e3, kvl_hz_per_v=4e9, feed_forward=True)
    slow = loop.with_options(fast, kvl_slow_hz_per_v=4.6e9, vl_bias_tau_s=72e-9)
    assert loop.phase_margin(slow) < loop.phase_margin(fast) - 3
    difference = loop.phase_step_errors(slow, 50e-12, 80) - loop.phase_step_errors(fast, 50e-12, 80)
    assert np.max(np.abs(difference)) > 1e-12


def test_measured_bias_pole_reaches_the_loop():
    values = figures()
    values.update(kvl_dc_hz_per_v=2 * values["kvl_hz_per_v"], vl_bias_tau_s=70e-9)
    p = loop.from_measured(values, 32, code=REFERENCE)
    assert p.kvl_slow_hz_per_v == pytest.approx(values["kvl_hz_per_v"], rel=1e-6)
    assert p.vl_bias_tau_s == 70e-9
    values["kvl_dc_hz_per_v"] = math.nan
    with pytest.raises(ValueError):
        loop.from_measured(values, 32, code=REFERENCE)
    with pytest.raises(ValueError):
        textbook(kvl_slow_hz_per_v=1e9)


def test_bias_pole_fit_of_an_exponential_rise():
    print("bias pole from a synthetic step of vl")
    times = np.arange(3.5e-9, 40e-9, 4e-9)
    gains = 8.6e9 - 4.6e9 * np.exp(-times / 72e-9)
    fast, tau = blocks.bias_pole(times, gains, 8.6e9)
    assert fast == pytest.approx(4.0e9, rel=1e-6)
    assert tau == pytest.approx(72e-9, rel=1e-6)
    fast, tau = blocks.bias_pole(times, 8.6e9 - 2.3e9 * np.exp(-times / 36e-9), 8.6e9)
    assert fast == pytest.approx(6.3e9, rel=1e-6)
    assert tau == pytest.approx(36e-9, rel=1e-6)


def test_bias_pole_fit_of_a_rise_that_settles_inside_the_record():
    times = np.arange(3.5e-9, 40e-9, 4e-9)
    gains = 5.756e9 - 2.0e9 * np.exp(-times / 8e-9)
    assert (5.756e9 - gains[-1]) / 5.756e9 < 0.01
    fast, tau = blocks.bias_pole(times, gains, 5.756e9)
    assert fast == pytest.approx(3.756e9, rel=1e-6)
    assert tau == pytest.approx(8e-9, rel=1e-6)


def test_bias_pole_fit_of_a_rise_settled_in_two_windows_is_flat():
    times = np.arange(3.5e-9, 40e-9, 4e-9)
    assert blocks.bias_pole(times, 5.756e9 - 2.0e9 * np.exp(-times / 3e-9), 5.756e9) == (5.756e9, 0.0)


def test_bias_pole_fit_of_a_flat_gain_has_no_pole():
    times = np.arange(3.5e-9, 40e-9, 4e-9)
    assert blocks.bias_pole(times, np.full(times.size, 4.0e9), 4.05e9) == (4.05e9, 0.0)


def test_bias_pole_fit_refuses_a_gain_above_dc_or_falling_away():
    times = np.arange(3.5e-9, 40e-9, 4e-9)
    with pytest.raises(ValueError):
        blocks.bias_pole(times, np.full(times.size, 9e9), 4e9)
    with pytest.raises(ValueError):
        blocks.bias_pole(times, 8.6e9 - 4.6e9 * np.exp(times / 72e-9), 8.6e9)
    with pytest.raises(ValueError):
        blocks.bias_pole(times[:2], np.array([4e9, 5e9]), 8.6e9)
    with pytest.raises(ValueError):
        blocks.bias_pole(times, np.full(times.size, np.nan), 8.6e9)


def test_band_estimates_keep_the_period_linear_in_the_code():
    print("band estimates from 200 ps at band 0 to 835 ps at the last, 5 ps a code")
    estimate = blocks.band_estimates(1 / 200e-12, 1 / 835e-12)
    assert len(estimate) == bands.COUNT
    assert estimate[0] == pytest.approx(5e9)
    assert estimate[40] == pytest.approx(2.5e9)
    assert estimate[-1] == pytest.approx(1 / 835e-12)
    assert all(a > b for a, b in zip(estimate, estimate[1:]))


def test_band_estimates_refuse_swapped_or_garbled_ends():
    with pytest.raises(ValueError):
        blocks.band_estimates(1.5e9, 4.8e9)
    with pytest.raises(ValueError):
        blocks.band_estimates(4.8e9, 0.0)
    with pytest.raises(ValueError):
        blocks.band_estimates(float("nan"), 1.5e9)


def test_edge_table_interpolates_the_ratio_between_the_bands_run():
    band_mid = np.array(blocks.band_estimates(4.8e9, 1.5e9))
    codes = np.array(blocks.EDGE_CODES)
    assert list(codes) == list(range(0, 113, 16)) + [bands.COUNT - 1]
    ratio = 1.06 + 0.002 * np.arange(bands.COUNT) / (bands.COUNT - 1)
    edges = band_mid[codes] * ratio[codes]
    table = blocks.edge_table(band_mid, codes, edges)
    assert table == pytest.approx(list(band_mid * ratio), rel=1e-12)

    # A band run keeps its own figure and moves only the bands beside it
    edges[2] *= 2
    table = np.array(blocks.edge_table(band_mid, codes, edges))
    assert table[32] == pytest.approx(2 * band_mid[32] * ratio[32])
    assert table[24] / band_mid[24] == pytest.approx(0.5 * (ratio[16] + 2 * ratio[32]), rel=1e-9)
    assert table[16] == pytest.approx(band_mid[16] * ratio[16])
    assert table[50] == pytest.approx(band_mid[50] * ratio[50])


def test_edge_table_refuses_missing_ends_or_garbled_figures():
    band_mid = blocks.band_estimates(4.8e9, 1.5e9)
    with pytest.raises(ValueError):
        blocks.edge_table(band_mid, [8, bands.COUNT - 1], [3e9, 1.6e9])
    with pytest.raises(ValueError):
        blocks.edge_table(band_mid, [0, 32], [5e9, 2.2e9])
    with pytest.raises(ValueError):
        blocks.edge_table(band_mid, [0, bands.COUNT - 1], [5e9])
    with pytest.raises(ValueError):
        blocks.edge_table(band_mid, [bands.COUNT - 1, 0], [1.6e9, 5e9])
    with pytest.raises(ValueError):
        blocks.edge_table(band_mid, [0, bands.COUNT - 1], [5e9, float("nan")])


def curved(code):
    """A band whose period bows with the code: 200 ps, 5 ps a code and 0.01 ps a code squared."""
    return 1 / (200e-12 + 5e-12 * code + 0.01e-12 * code ** 2)


def test_filled_bands_are_exact_on_a_linear_period():
    print("odd bands filled from the even ones and the last, period linear in the code")
    codes = blocks.MID_CODES
    assert list(codes) == list(range(0, bands.COUNT, 2)) + [bands.COUNT - 1]
    table = blocks.fill_bands(codes, [1 / (200e-12 + 5e-12 * code) for code in codes])
    assert len(table) == bands.COUNT
    assert table == pytest.approx([1 / (200e-12 + 5e-12 * code) for code in range(bands.COUNT)], rel=1e-12)

    # Band 39 lies between 390 and 400 ps, so its period is 395 ps and not that of the mean frequency
    assert table[39] == pytest.approx(1 / 395e-12, rel=1e-12)
    assert abs(table[39] / (0.5 * (1 / 390e-12 + 1 / 400e-12)) - 1) > 5e-5


def test_filled_band_takes_its_own_neighbours():
    print("odd bands on a bowed period take the mean period of their own two neighbours")
    codes = blocks.MID_CODES
    table = blocks.fill_bands(codes, [curved(code) for code in codes])
    for code in (1, 41, 125):
        assert 1 / table[code] == pytest.approx(0.5 * (1 / curved(code - 1) + 1 / curved(code + 1)), rel=1e-12)

    # Neighbours shifted by two codes would move band 41 by far more than the bow
    assert 1 / table[41] != pytest.approx(0.5 * (1 / curved(42) + 1 / curved(44)), rel=1e-2)
    assert 1 / table[41] == pytest.approx(1 / curved(41), rel=1e-4)
    for code in codes:
        assert table[code] == curved(code)


def test_filled_bands_refuse_swapped_or_garbled_input():
    print("wrong lengths, disordered codes, swapped neighbours and bad figures must fail")
    codes = list(blocks.MID_CODES)
    good = [curved(code) for code in codes]
    with pytest.raises(ValueError, match="against"):
        blocks.fill_bands(codes, good[:-1])
    with pytest.raises(ValueError, match="ends"):
        blocks.fill_bands(codes[:-1], good[:-1])
    with pytest.raises(ValueError, match="ends"):
        blocks.fill_bands(codes[1:], good[1:])
    with pytest.raises(ValueError, match="increasing"):
        blocks.fill_bands(codes[:5] + [codes[6], codes[5]] + codes[7:], good)
    with pytest.raises(ValueError, match="two apart"):
        blocks.fill_bands(codes[:5] + codes[6:], good[:5] + good[6:])
    with pytest.raises(ValueError, match="whole"):
        blocks.fill_bands([0, 1.5, 2] + codes[2:], good[:1] + [curved(1.5)] + good[1:])
    swapped = list(good)
    swapped[20], swapped[21] = swapped[21], swapped[20]
    with pytest.raises(ValueError, match="swapped"):
        blocks.fill_bands(codes, swapped)
    with pytest.raises(ValueError, match="swapped"):
        blocks.fill_bands(codes, good[::-1])
    for bad in (0.0, -1e9, float("nan"), float("inf")):
        garbled = list(good)
        garbled[30] = bad
        with pytest.raises(ValueError, match="positive"):
            blocks.fill_bands(codes, garbled)


def ring_columns(frequency, stop, step):
    time = np.arange(0.0, stop + step / 2, step)
    return {"time": time, "v(ring)": 0.3 + 0.25 * np.sin(2 * np.pi * frequency * time),
            "v(vl)": np.full(time.size, 0.55)}


def fake_session(failures, any_step=False):
    """A ring session whose runs are sine waves, stopping on their step where failures says.

    As in ngspice, the runs after one that stopped still go on.
    """
    session = object.__new__(blocks.RingSession)
    session.name = "fake"
    session.columns = []
    session.runs = [([f"* run {index}"], 4e-12, 2e-9, 0.4e-9) for index in range(5)]
    frequencies = [4e9, 3.5e9, 3e9, 2.5e9, 2e9]
    calls = []

    def run_some(name, runs):
        indices = [int(levels[0].split()[-1]) for levels, _, _, _ in runs]
        calls.append((indices, [step for _, step, _, _ in runs]))
        done, error = [], None
        for index, (_, step, stop, _) in zip(indices, runs):
            if failures.get(index, 0) > 0 and (any_step or step == 4e-12):
                failures[index] -= 1
                error = blocks.spice.SimulationError("ngspice fake failed: timestep too small")
                done.append(None)
            else:
                done.append(ring_columns(frequencies[index], stop, step))
        return done, error

    session._session = run_some
    return session, frequencies, calls


def test_ring_session_repeats_a_run_that_stopped_on_its_step():
    session, frequencies, calls = fake_session({2: 1})
    results = session.run()
    assert [f for f, _ in results] == pytest.approx(frequencies, rel=1e-3)
    assert [indices for indices, _ in calls] == [[0, 1, 2, 3, 4], [2]]
    assert calls[1][1] == [2e-12]
    assert session.runs[2][1] == 4e-12


def test_ring_session_fails_when_a_run_stops_twice():
    session, _, calls = fake_session({3: 2}, any_step=True)
    with pytest.raises(blocks.spice.SimulationError, match="timestep too small"):
        session.run()
    assert [indices for indices, _ in calls] == [[0, 1, 2, 3, 4], [3]]


def test_ring_session_fails_when_a_run_ends_short_without_a_message():
    session, _, _ = fake_session({})
    inner = session._session

    def short(name, runs):
        done, _ = inner(name, runs)
        return [None] + done[1:], None

    session._session = short
    with pytest.raises(blocks.spice.SimulationError, match="before their stop"):
        session.run()


def test_ring_session_keeps_the_runs_that_finished_and_drops_a_doubled_point(tmp_path, monkeypatch):
    session = object.__new__(blocks.RingSession)
    session.name = "fake"
    session.corner = SimpleNamespace(workdir=tmp_path)
    session.body = ""
    runs = [([], 4e-12, 2e-9, 0.4e-9), ([], 4e-12, 2e-9, 0.4e-9), ([], 4e-12, 2e-9, 0.4e-9)]

    def write(path, stop):
        data = ring_columns(3e9, stop, 4e-12)
        rows = np.column_stack([data["time"], data["v(ring)"], data["v(vl)"]])
        rows = np.vstack([rows, rows[-1]])
        np.savetxt(path, rows, header="time v(ring) v(vl)", comments="")

    def fake_run(text, name, folder, **options):
        files = [line.split()[1] for line in options["analysis"].splitlines() if line.startswith("wrdata")]
        assert len(files) == 3
        write(folder / files[0], 2e-9)
        write(folder / files[1], 1.2e-9)
        write(folder / files[2], 2e-9)
        raise blocks.spice.SimulationError("ngspice fake failed: Timestep too small; time = 1.2e-9")

    monkeypatch.setattr(blocks, "_offsets", lambda corner, body: [])
    monkeypatch.setattr(blocks.spice, "deck", lambda *args, **options: "")
    monkeypatch.setattr(blocks.spice, "run", fake_run)
    done, error = session._session("fake", runs)
    assert error is not None and len(done) == 3 and done[1] is None
    for data in (done[0], done[2]):
        assert np.all(np.diff(data["time"]) > 0)
        assert data["time"][-1] == pytest.approx(2e-9)

    # Any other ngspice failure is not repeated
    def broken(text, name, folder, **options):
        raise blocks.spice.SimulationError("ngspice fake failed: singular matrix")

    monkeypatch.setattr(blocks.spice, "run", broken)
    with pytest.raises(blocks.spice.SimulationError, match="singular"):
        session._session("fake", runs)


def test_bias_pole_fit_of_an_exponential_fall():
    # A cascoded bias can leave the gain just after the step above its DC value
    times = np.arange(3.5e-9, 40e-9, 4e-9)
    gains = 4.4e9 + 1.2e9 * np.exp(-times / 20e-9)
    fast, tau = blocks.bias_pole(times, gains, 4.4e9)
    assert fast == pytest.approx(5.6e9, rel=1e-6)
    assert tau == pytest.approx(20e-9, rel=1e-6)


def test_bias_pole_fit_refuses_a_gain_that_crosses_dc():
    times = np.arange(3.5e-9, 40e-9, 4e-9)
    gains = 4.4e9 + 3.0e9 * np.exp(-times / 20e-9) - 1.0e9
    with pytest.raises(ValueError):
        blocks.bias_pole(times, gains, 4.4e9)


def test_falling_vl_gain_reaches_the_loop_below_its_fast_value():
    values = figures()
    values.update(kvl_dc_hz_per_v=0.5 * values["kvl_hz_per_v"], vl_bias_tau_s=20e-9)
    p = loop.from_measured(values, 32, code=REFERENCE)
    assert p.kvl_slow_hz_per_v == pytest.approx(-0.5 * p.kvl_hz_per_v, rel=1e-6)
    assert loop.vl_gain(p, 0j) == pytest.approx(0.5 * p.kvl_hz_per_v, rel=1e-6)
    with pytest.raises(ValueError):
        textbook(kvl_hz_per_v=1e9, kvl_slow_hz_per_v=-2e9, vl_bias_tau_s=20e-9)


def test_bias_pole_fit_of_a_gain_that_passes_dc_near_it_is_flat():
    # Below DC at first and above it later, within 15%: the DC gain stands
    times = np.arange(3.5e-9, 40e-9, 4e-9)
    gains = 4.6e9 - 0.6e9 * np.exp(-times / 15e-9)
    assert blocks.bias_pole(times, gains, 4.3e9) == (4.3e9, 0.0)
    with pytest.raises(ValueError):
        blocks.bias_pole(times, 6.0e9 - 2.0e9 * np.exp(-times / 15e-9), 4.3e9)
