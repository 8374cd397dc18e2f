# Tone amplitude tests

import numpy as np
import pytest

from model import tone

F = 100e6


def record(amplitude, periods=20, step=7e-12, jitter=0.0, seed=3):
    """Uneven samples of a tone on a drifting offset with a fast ring component."""
    rng = np.random.default_rng(seed)
    steps = step * (1 + jitter * rng.uniform(-1, 1, int(periods / F / step) + 10))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    t = t[t <= periods / F + 0.3e-9]
    x = (2e-3 + 1e-6 * t / 1e-9
         + amplitude * np.cos(2 * np.pi * F * t + 0.7)
         + 5 * amplitude * np.sin(2 * np.pi * 3.17e9 * t))
    return t, x


@pytest.mark.parametrize("amplitude", [1e-6, 3e-4])
def test_known_tone(amplitude):
    t, x = record(amplitude, jitter=0.6)
    assert tone.amplitude(t, x, F) == pytest.approx(amplitude, rel=0.01)


def test_phase_and_offset():
    t, x = record(1e-3)
    size, phase, _ = tone.fit(t, x, F)
    assert size == pytest.approx(1e-3, rel=0.01)
    assert phase == pytest.approx(0.7, abs=0.02)


def test_factor_of_two_is_seen():
    t, x = record(1e-3)
    _, doubled = record(2e-3)
    ratio = tone.amplitude(t, doubled, F) / tone.amplitude(t, x, F)
    assert ratio == pytest.approx(2.0, rel=0.01)


def test_other_frequency_is_rejected():
    t = np.arange(0, 200e-9, 5e-12)
    x = 1e-3 * np.sin(2 * np.pi * 2 * F * t)
    assert tone.amplitude(t, x, F) < 1e-5


def test_large_ring_tone_is_rejected():
    t, x = record(1e-7, jitter=0.6)
    x += 1e-5 * np.sin(2 * np.pi * 3.31e9 * t)
    assert tone.amplitude(t, x, F) == pytest.approx(1e-7, rel=0.01)


def test_too_short_raises():
    t = np.arange(0, 15e-9, 5e-12)
    with pytest.raises(ValueError):
        tone.amplitude(t, np.sin(2 * np.pi * F * t), F)


def test_too_coarse_raises():
    t = np.arange(0, 100e-9, 2e-9)
    with pytest.raises(ValueError):
        tone.amplitude(t, np.sin(2 * np.pi * F * t), F)


@pytest.mark.parametrize("garble", ["nan", "order", "length", "empty"])
def test_garbled_raises(garble):
    t, x = record(1e-3)
    if garble == "nan":
        x[100] = np.nan
    elif garble == "order":
        t[50], t[51] = t[51], t[50]
    elif garble == "length":
        x = x[:-1]
    else:
        t, x = np.array([]), np.array([])
    with pytest.raises(ValueError):
        tone.amplitude(t, x, F)
