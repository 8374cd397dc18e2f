# Bias noise measurement tests

import numpy as np
import pytest

from model import bias

FREQUENCY = np.geomspace(1e3, 1e8, 51)


def test_parse_noise_takes_the_columns():
    frequency, density = bias.parse_noise({"frequency": FREQUENCY, "onoise_spectrum": np.full(51, 1e-12)})
    assert frequency[0] == 1e3 and density[-1] == 1e-12


@pytest.mark.parametrize("columns", [
    {"frequency": FREQUENCY},
    {"frequency": FREQUENCY, "onoise_spectrum": np.ones(50)},
    {"frequency": FREQUENCY[::-1], "onoise_spectrum": np.ones(51)},
    {"frequency": FREQUENCY, "onoise_spectrum": np.r_[np.ones(50), np.nan]},
    {"frequency": FREQUENCY, "onoise_spectrum": -np.ones(51)},
])
def test_parse_noise_refuses_missing_or_garbled_columns(columns):
    with pytest.raises(ValueError):
        bias.parse_noise(columns)


def test_relative_density_interpolates_a_first_order_roll_off():
    density = 1e-12 / np.sqrt(1 + (FREQUENCY / 1e5) ** 2)
    value = bias.relative_density(FREQUENCY, density, 1e-4, [1e7])[0]
    assert value == pytest.approx(1e-8 * 1e5 / np.hypot(1e5, 1e7), rel=1e-3)


def test_relative_density_refuses_a_frequency_outside_the_run_and_a_bad_current():
    with pytest.raises(ValueError):
        bias.relative_density(FREQUENCY, np.ones(51), 1e-4, [2e8])
    with pytest.raises(ValueError):
        bias.relative_density(FREQUENCY, np.ones(51), 0.0, [1e6])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_above_picks_the_highest_density_past_the_corner(order):
    density = np.full(51, 1e-13)
    peak = np.argmin(np.abs(FREQUENCY - 1e7))
    density[peak] = 3e-12
    low = np.argmin(np.abs(FREQUENCY - 1e4))
    density[low] = 9e-12
    if order < 0:
        density[peak], density[peak + 1] = density[peak + 1], density[peak]
    assert bias.worst_above(FREQUENCY, density, 1e-4, 1.9e6) == pytest.approx(3e-8)


def test_worst_above_refuses_a_corner_outside_the_run():
    with pytest.raises(ValueError):
        bias.worst_above(FREQUENCY, np.ones(51), 1e-4, 5e8)


def test_jitter_of_a_flat_density_through_a_flat_transfer():
    relative = np.full(51, 1e-8)
    transfer = np.full(51, 1e-10)
    rms = bias.jitter_rms(FREQUENCY, relative, transfer, 1e6, 2e6)
    assert rms == pytest.approx(1e-8 * 1e-10 * np.sqrt(1e6), rel=1e-4)


def test_jitter_through_a_first_order_low_pass():
    relative = np.full(FREQUENCY.size, 1e-8)
    transfer = 1e-10 / (1 + 1j * FREQUENCY / 1e5)
    rms = bias.jitter_rms(FREQUENCY, relative, transfer, 1e3, 1e8)
    # the integral of 1 / (1 + (f / fc)^2) from 0 to infinity is pi fc / 2
    assert rms == pytest.approx(1e-18 * np.sqrt(np.pi * 1e5 / 2), rel=0.02)


def test_jitter_refuses_a_band_outside_the_data_and_unequal_arrays():
    with pytest.raises(ValueError):
        bias.jitter_rms(FREQUENCY, np.ones(51), np.ones(51), 1e2, 1e6)
    with pytest.raises(ValueError):
        bias.jitter_rms(FREQUENCY, np.ones(50), np.ones(51), 1e4, 1e6)
    with pytest.raises(ValueError):
        bias.jitter_rms(FREQUENCY, -np.ones(51), np.ones(51), 1e4, 1e6)
