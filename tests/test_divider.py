# Divider release check tests

import numpy as np
import pytest

from model import divider

# Ring edges every period from 0 to 120, release between edges 10 and 11
CLOCK = np.arange(0.0, 121.0)
WINDOW = (2.2, 10.3, 60.0)
RETIMED = [11.02]


def prescaled(synchronised=11.0, stop=60.0):
    return np.arange(synchronised + 2.05, stop, 4.0)


def divided(first, ratio, count):
    return first + ratio * np.arange(count)


def case(divided_edges, ratio=16, lead=2, intervals=1, retimed=RETIMED, steps=None, window=WINDOW):
    steps = prescaled() if steps is None else steps
    return divider.release_case(CLOCK, retimed, steps, divided_edges, window, ratio, lead, intervals)


# Good releases

def test_first_edge_counts_from_the_synchronised_release():
    result = case(divided(25.1, 16, 2))
    assert result["first"] == 14
    assert result["counts"] == [16]
    assert set(result["prescale"]) == {4}
    assert result["early"] == 0
    assert result["good"]


@pytest.mark.parametrize("ratio", [16, 20, 24, 28, 32])
def test_every_ratio(ratio):
    result = case(divided(11.1 + ratio - 2, ratio, 1), ratio=ratio, intervals=0,
                  window=(2.2, 10.3, 11.0 + ratio + 3))
    assert result["first"] == ratio - 2
    assert result["good"]


def test_release_just_before_an_edge_moves_the_synchronised_edge():
    # the retiming flop missed edge 11 and took edge 12
    result = case(divided(26.1, 16, 2), retimed=[12.02], steps=prescaled(12.0))
    assert result["first"] == 14
    assert result["good"]


# Miscounts

def test_first_edge_one_cycle_late_fails():
    result = case(divided(26.1, 16, 2))
    assert result["first"] == 15
    assert not result["good"]


def test_first_edge_without_the_lead_fails():
    result = case(divided(27.1, 16, 2))
    assert result["first"] == 16
    assert not result["good"]


def test_interval_of_half_the_ratio_fails():
    result = case(np.array([25.1, 33.1]))
    assert result["counts"] == [8]
    assert not result["good"]


def test_missing_interval_fails():
    assert not case(divided(25.1, 16, 1))["good"]


def test_extra_divided_edge_fails():
    assert not case(divided(25.1, 16, 3))["good"]


def test_divided_edge_before_the_synchronised_release_fails():
    result = case(np.concatenate([[6.1], divided(25.1, 16, 2)]))
    assert result["early"] == 1
    assert not result["good"]


def test_prescaler_step_of_three_fails():
    steps = np.concatenate([prescaled(11.0, 30.0), prescaled(11.0, 60.0)[5:] - 1])
    steps = np.unique(steps)
    result = case(divided(25.1, 16, 2), steps=steps)
    assert 3 in result["prescale"]
    assert not result["good"]


def test_no_prescaled_edges_fails():
    assert not case(divided(25.1, 16, 2), steps=np.array([]))["good"]


def test_no_retimed_edge_fails():
    result = case(divided(25.1, 16, 2), retimed=[])
    assert result["first"] is None
    assert not result["good"]


def test_retimed_edge_before_the_release_is_not_taken():
    result = case(divided(25.1, 16, 2), retimed=[9.02])
    assert not result["good"]


# Garbled input

@pytest.mark.parametrize("edges", [[1.0, np.nan, 3.0], [3.0, 2.0, 4.0], [[1.0, 2.0]]])
def test_garbled_edges_raise(edges):
    with pytest.raises(ValueError):
        divider.release_case(CLOCK, RETIMED, prescaled(), edges, WINDOW, 16, 2, 1)
    with pytest.raises(ValueError):
        divider.release_case(edges, RETIMED, prescaled(), divided(25.1, 16, 2), WINDOW, 16, 2, 1)


@pytest.mark.parametrize("window", [(10.3, 2.2, 60.0), (2.2, 60.0, 10.3), (2.2, 2.2, 60.0)])
def test_unordered_window_raises(window):
    with pytest.raises(ValueError):
        case(divided(25.1, 16, 2), window=window)


def test_lead_as_large_as_the_ratio_raises():
    with pytest.raises(ValueError):
        case(divided(25.1, 16, 2), lead=16)


# Release instants

def test_releases_land_on_their_phases():
    phases = [(index % 4) + index / 20 for index in range(20)]
    times = divider.release_times(2.0, 0.5, [3.0] * 20, phases)
    offsets = [((time - 2.0) / 0.5) % 4 for time in times]
    assert offsets == pytest.approx(phases, abs=1e-9)
    assert np.all(np.diff(times) >= 3.0 - 1e-12)
    assert len({round(offset % 1, 6) for offset in offsets}) == 20


def test_release_waits_whole_prescaled_cycles_for_its_gap():
    assert divider.release_times(0.0, 1.0, [0.0, 5.0], [0.0, 1.0]) == pytest.approx([0.0, 5.0])
    assert divider.release_times(0.0, 1.0, [0.0, 5.5], [0.0, 1.0]) == pytest.approx([0.0, 9.0])


def test_release_exactly_at_its_gap_does_not_wait():
    assert divider.release_times(0.0, 1.0, [0.0, 4.0], [0.0, 0.0]) == pytest.approx([0.0, 4.0])


@pytest.mark.parametrize("period, gaps, phases", [
    (0.0, [1.0], [0.0]),
    (1.0, [1.0], [4.0]),
    (1.0, [1.0], [-0.5]),
    (1.0, [-1.0], [0.0]),
    (1.0, [1.0, 1.0], [0.0]),
])
def test_bad_release_plans_raise(period, gaps, phases):
    with pytest.raises(ValueError):
        divider.release_times(0.0, period, gaps, phases)
