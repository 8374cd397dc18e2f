# Pump and hold bench measurement tests

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model import spice

BENCHES = Path(__file__).resolve().parents[1] / "benches"


def load(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


cp = load("cp")
hold = load("hold")


def pump_waveform(up, down, step=5e-12):
    """Bench current with plateaus of up during each up pulse and -down during each down pulse."""
    t = np.arange(0.0, len(cp.LEVELS) * cp.PERIOD, step)
    current = np.zeros_like(t)
    for index in range(len(cp.LEVELS)):
        for at, value in ((cp.UP_AT, up[index]), (cp.DN_AT, -down[index])):
            start = index * cp.PERIOD + at
            current[(t >= start) & (t < start + cp.PULSE)] = value
    return t, current


def test_pulse_currents_read_each_level():
    up = 16e-6 + 0.1e-6 * np.arange(len(cp.LEVELS))
    down = 15e-6 - 0.05e-6 * np.arange(len(cp.LEVELS))
    i_up, i_dn = cp.pulse_currents(*pump_waveform(up, down))
    assert i_up == pytest.approx(up, rel=1e-3)
    assert i_dn == pytest.approx(down, rel=1e-3)


def test_pulse_currents_refuse_swapped_pulses():
    t, current = pump_waveform(np.full(len(cp.LEVELS), 16e-6), np.full(len(cp.LEVELS), 16e-6))
    with pytest.raises(ValueError):
        cp.pulse_currents(t, -current)


def test_pulse_currents_refuse_a_short_record():
    t, current = pump_waveform(np.full(len(cp.LEVELS), 16e-6), np.full(len(cp.LEVELS), 16e-6))
    keep = t < cp.PERIOD * (len(cp.LEVELS) - 1)
    with pytest.raises(ValueError):
        cp.pulse_currents(t[keep], current[keep])


def test_pump_inputs_pulse_inside_their_level():
    knots = cp.pulses(type("Corner", (), {"vdd": 0.7})(), cp.UP_AT, False)
    times, levels = zip(*knots)
    for index, level in enumerate(cp.LEVELS):
        middle = index * cp.PERIOD + cp.UP_AT + cp.PULSE / 2
        assert np.interp(middle, times, levels) == pytest.approx(0.7)
        stair_times, stair = zip(*cp.staircase())
        assert np.interp(middle, stair_times, stair) == pytest.approx(level)


@pytest.mark.parametrize("order", [("corner", "cold", "hot"), ("hot", "cold", "corner")])
def test_worst_case_picks_the_largest_in_either_order(order):
    values = {"corner": 1.2, "cold": 3.4, "hot": 0.5}
    assert cp.worst_case({name: values[name] for name in order}) == ("cold", 3.4)


@pytest.mark.parametrize("figures", [{}, {"corner": 1.0, "hot": None}, {"corner": float("nan"), "hot": 0.4}])
def test_worst_case_refuses_a_missing_figure(figures):
    with pytest.raises(ValueError):
        cp.worst_case(figures)


def test_pump_current_is_the_mean_of_both_sides_at_vmid():
    vc = cp.LEVELS
    up = 20e-6 - 10e-6 * (vc - 0.26)
    down = 10e-6 + 20e-6 * (vc - 0.26)
    expected = (20e-6 - 10e-6 * 0.065 + 10e-6 + 20e-6 * 0.065) / 2
    assert cp.pump_current(vc, up, down) == pytest.approx(expected, rel=1e-9)
    assert cp.pump_current(vc, down, up) == pytest.approx(expected, rel=1e-9)


def test_pump_current_refuses_a_wrong_sign_or_garbled_sweep():
    vc = cp.LEVELS
    current = np.full(len(vc), 16e-6)
    with pytest.raises(ValueError):
        cp.pump_current(vc, current, -current)
    garbled = current.copy()
    garbled[3] = np.nan
    with pytest.raises(ValueError):
        cp.pump_current(vc, garbled, current)


def test_cases_take_their_own_supply_temperature_and_vt():
    corner = type("Corner", (), {"vdd": 0.735, "temp": -40.0})()
    own = cp.case_of(corner, "corner")
    assert (own.vdd, own.temp) == (0.735, -40.0)
    assert own.vt == pytest.approx(0.735 * 0.325 / 0.70)
    cold, hot = cp.case_of(corner, "cold"), cp.case_of(corner, "hot")
    assert (cold.vdd, cold.temp, cold.vt) == (0.665, -40.0, 0.525)
    assert (hot.vdd, hot.temp, hot.vt) == (0.665, 105.0, 0.195)
    with pytest.raises(ValueError):
        cp.case_of(corner, "warm")


def test_check_conditions_refuses_another_temperature_or_supply():
    case = cp.Case("cold", 0.665, -40.0, 0.525)
    log = "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"
    cp.check_conditions(log, case, np.full(5, 0.665))
    with pytest.raises(spice.SimulationError):
        cp.check_conditions(log.replace("-40.000000", "25.000000"), case, np.full(5, 0.665))
    with pytest.raises(spice.SimulationError):
        cp.check_conditions("", case, np.full(5, 0.665))
    with pytest.raises(spice.SimulationError):
        cp.check_conditions(log, case, np.full(5, 0.70))


def test_body_sets_the_case_after_the_header():
    corner = type("Corner", (), {"vdd": 0.70, "temp": 25.0, "rspread": 1.0})()
    text = cp.body(corner, case=cp.Case("hot", 0.665, 105.0, 0.195))
    assert ".temp 105" in text and ".param vdd=0.665" in text
    assert "Vvt vt 0 0.195" in text
    assert "Iicp" not in text
    assert "Iicp icp 0 4.4e-05" in cp.body(corner, icp=44e-6)


def exponential(final, start, tau, stop=5e-6, step=1e-9):
    t = np.arange(0.0, stop, step)
    v = np.where(t < hold.T_ASSERT, start,
                 final + (start - final) * np.exp(-(t - hold.T_ASSERT) / tau))
    return t, v


@pytest.mark.parametrize("start", [0.0, 0.6])
def test_settle_of_an_exponential(start):
    tau = 0.5e-6
    t, v = exponential(0.325, start, tau)
    expected = tau * np.log(abs(start - 0.325) / hold.TOLERANCE)
    assert hold.settle(t, v, 0.325) == pytest.approx(expected, abs=2e-9)


def test_settle_orders_two_time_constants():
    fast = hold.settle(*exponential(0.55, 0.0, 0.3e-6), 0.55)
    slow = hold.settle(*exponential(0.55, 0.0, 0.6e-6), 0.55)
    assert slow == pytest.approx(2 * fast, rel=0.01)


def test_settle_refuses_a_run_short_of_its_final_value():
    t, v = exponential(0.325, 0.0, 2e-6)
    with pytest.raises(spice.SimulationError):
        hold.settle(t, v, 0.325)


def test_settle_refuses_garbled_samples():
    t, v = exponential(0.325, 0.0, 0.5e-6)
    v[100] = np.nan
    with pytest.raises(ValueError):
        hold.settle(t, v, 0.325)


def test_levels_up_to_bracket_the_voltage():
    assert cp.levels_up_to(0.26) == 1
    assert cp.levels_up_to(0.3307) == 9
    assert cp.LEVELS[cp.levels_up_to(0.3307) - 1] >= 0.3307 > cp.LEVELS[cp.levels_up_to(0.3307) - 2]
    assert cp.levels_up_to(0.5) == len(cp.LEVELS)


def test_pulse_currents_of_the_first_levels_match_the_whole_staircase():
    up = 16e-6 + 0.1e-6 * np.arange(len(cp.LEVELS))
    down = 15e-6 - 0.05e-6 * np.arange(len(cp.LEVELS))
    t, current = pump_waveform(up, down)
    keep = t < 9 * cp.PERIOD
    i_up, i_dn = cp.pulse_currents(t[keep], current[keep], 9)
    assert i_up == pytest.approx(up[:9], rel=1e-3)
    assert i_dn == pytest.approx(down[:9], rel=1e-3)
    with pytest.raises(ValueError):
        cp.pulse_currents(t[keep], current[keep], 10)
    with pytest.raises(ValueError, match="levels"):
        cp.pulse_currents(t, current, 0)
