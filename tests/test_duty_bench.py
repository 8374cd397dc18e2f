# Start state and figures of the duty bench

import importlib.util
from pathlib import Path

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location(
    "duty_bench", Path(__file__).resolve().parents[1] / "benches" / "duty.py")
duty = importlib.util.module_from_spec(spec)
spec.loader.exec_module(duty)

from model import bands, spice  # noqa: E402  (after the bench put the project on the path)

PERIOD = 312.5e-12


def pilot(ratio=0.8, coupling=-0.19, swing=0.14):
    """Kicked ring: stages start at rail, then swing around 0.14 V; banks ride on them."""
    time = np.arange(0.0, 6e-9, 2e-12)
    columns = {"time": time}
    means = {"xvco.s1": 0.14, "xvco.s2": 0.14, "ring": 0.14}
    kicked = {"xvco.s1": 0.0, "xvco.s2": 0.28, "ring": 0.0}
    for index, node in enumerate(duty.STAGE_NODES):
        wave = means[node] + swing * np.sin(2 * np.pi * time / PERIOD + 2 * np.pi * index / 3)
        wave[0] = kicked[node]
        columns[f"v({node})"] = wave
        for bit in range(bands.BITS):
            # a bank node behind an off switch sits at 0.7 V at the operating point
            bank = 0.7 + ratio * (wave - means[node])
            bank[0] = 0.7
            columns[f"v(xvco.bank{index + 1}_{bit})"] = bank
    columns["v(xobuf.rin)"] = columns["v(ring)"] - coupling
    columns["v(xobuf.rin)"][0] = 0.34
    return columns


def test_start_state_holds_the_coupling_and_displaces_the_banks():
    print("start state from a pilot with known means, coupling and swing ratio")
    state = duty.start_state(pilot(), 1e-9)
    assert state[duty.RIN] == pytest.approx(0.0 + 0.19, abs=2e-3)
    assert state["xvco.bank1_0"] == pytest.approx(0.7 + 0.8 * (0.0 - 0.14), abs=3e-3)
    assert state["xvco.bank2_5"] == pytest.approx(0.7 + 0.8 * (0.28 - 0.14), abs=3e-3)
    assert state["xvco.bank3_3"] == pytest.approx(0.7 + 0.8 * (0.0 - 0.14), abs=3e-3)
    assert state["xvco.bank2_6"] == pytest.approx(0.7 + 0.8 * (0.28 - 0.14), abs=3e-3)
    assert len(state) == 1 + 3 * bands.BITS


def test_start_state_follows_the_coupling_sign():
    state = duty.start_state(pilot(coupling=+0.05), 1e-9)
    assert state[duty.RIN] == pytest.approx(-0.05, abs=2e-3)


def test_start_state_rejects_a_still_ring():
    columns = pilot(swing=0.01)
    with pytest.raises(ValueError):
        duty.start_state(columns, 1e-9)


def test_start_state_rejects_a_missing_node():
    columns = pilot()
    del columns["v(xvco.bank2_4)"]
    with pytest.raises(KeyError):
        duty.start_state(columns, 1e-9)


def test_band_runs_are_sized_from_the_band_bounds(monkeypatch):
    print("band runs at 3.9 and 1.6 GHz, each sized from its own band's bounds")
    last = bands.COUNT - 1
    truth = {0: 3.9e9, last: 1.6e9}
    sized = []

    def session(corner, name, text, runs, vectors):
        sized.extend(runs)
        columns = []
        for (alters, step, stop), code in zip(runs, (0, last)):
            assert alters[-bands.BITS:] == bands.alters(code, corner.vdd)
            time = np.arange(0.0, stop, step)
            columns.append({"time": time, "v(ring)": 0.35 + 0.3 * np.sin(2 * np.pi * truth[code] * time)})
        return columns

    monkeypatch.setattr(duty, "session", session)
    monkeypatch.setattr(duty, "body", lambda corner, vmid, start: "")
    corner = type("Corner", (), {"vdd": 0.7})()
    found = duty.band_runs(corner, 0.33, {"xvco.n1"}, (0, last))
    assert found == pytest.approx([3.9e9, 1.6e9], rel=2e-3)

    # The slow band gets the longer run, and neither run has fewer than its cycles
    (_, step0, stop0), (_, step_last, stop_last) = sized
    high0, low0 = bands.estimate(0)
    high_last, low_last = bands.estimate(last)
    assert high0 > low0 > high_last > low_last > 0
    assert step0 == pytest.approx(min(1 / (duty.POINTS_PER_CYCLE * high0), duty.BAND_MAX_STEP))
    assert stop0 == pytest.approx(duty.BAND_SETTLE + duty.BAND_CYCLES / low0)
    assert stop_last == pytest.approx(duty.BAND_SETTLE + duty.BAND_CYCLES / low_last)
    assert stop_last > stop0


def test_duty_of_reads_only_up_to_the_end():
    print("a run's duty from its window, cycles after the window's end left out")
    time = np.arange(0.0, 8e-9, 1e-12)
    phase = (time / PERIOD) % 1
    clock = np.where(phase < np.where(time < 5e-9, 0.45, 0.60), 0.7, 0.0)
    corner = type("Corner", (), {"vdd": 0.7})()
    columns = {"time": time, "v(clkout)": clock}
    assert duty.duty_of(columns, corner, 1e-9, "test", 5e-9) == pytest.approx(45.0, abs=0.5)
    assert duty.duty_of(columns, corner, 5.2e-9, "test", 8e-9) == pytest.approx(60.0, abs=0.5)
    with pytest.raises(spice.SimulationError):
        duty.duty_of(columns, corner, 4e-9, "test", 5e-9)
