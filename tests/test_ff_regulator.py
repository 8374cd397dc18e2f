# Regulator response figures of the ff bench

import importlib.util
from pathlib import Path

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location(
    "ff_bench", Path(__file__).resolve().parents[1] / "benches" / "ff.py")
ff = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ff)

TONES = np.array([100, 200, 300, 400, 500, 600, 800, 1000, 1200, 1500, 2000]) * 1e6


def second_order(f0, zeta, tones=TONES):
    s = 2j * np.pi * tones
    w0 = 2 * np.pi * f0
    return w0 ** 2 / (s ** 2 + 2 * zeta * w0 * s + w0 ** 2)


def margin_of(zeta):
    """Phase margin of the loop w0^2 / (s (s + 2 zeta w0)) in degrees."""
    root = np.sqrt(np.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)
    return np.degrees(np.arctan(2 * zeta / root))


@pytest.mark.parametrize("f0", [500e6, 700e6, 1000e6])
def test_bandwidth_of_a_butterworth_pair(f0):
    corner, peaking = ff.closed_loop_bandwidth(TONES, second_order(f0, 2 ** -0.5))
    assert corner == pytest.approx(f0, rel=0.03)
    assert abs(peaking) < 0.05


def test_peaking_of_a_light_damping():
    _, peaking = ff.closed_loop_bandwidth(TONES, second_order(700e6, 0.3))
    expected = -20 * np.log10(2 * 0.3 * np.sqrt(1 - 0.3 ** 2))
    assert peaking == pytest.approx(expected, abs=0.6)


@pytest.mark.parametrize("zeta", [0.5, 0.707, 1.0])
def test_margin_of_a_second_order_loop(zeta):
    crossover, margin = ff.loop_margin(TONES, second_order(700e6, zeta))
    root = np.sqrt(np.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)
    assert margin == pytest.approx(margin_of(zeta), abs=1.5)
    assert crossover == pytest.approx(700e6 * root, rel=0.05)


def test_margin_tells_damping_apart():
    _, light = ff.loop_margin(TONES, second_order(700e6, 0.3))
    _, heavy = ff.loop_margin(TONES, second_order(700e6, 0.9))
    assert light < 40 < 65 < heavy


def test_response_that_never_falls_fails():
    with pytest.raises(ValueError):
        ff.closed_loop_bandwidth(TONES, second_order(20e9, 0.707))


def test_garbled_sweeps_fail():
    good = second_order(700e6, 0.707)
    with pytest.raises(ValueError):
        ff.closed_loop_bandwidth(TONES[::-1], good)
    with pytest.raises(ValueError):
        ff.loop_margin(TONES, np.where(TONES > 5e8, np.nan, good))
    with pytest.raises(ValueError):
        ff.closed_loop_bandwidth(TONES[:5], good)


def test_sense_gain_falls_with_frequency():
    assert ff.sense_gain(50e6) > ff.sense_gain(100e6) > ff.sense_gain(200e6) > 0
