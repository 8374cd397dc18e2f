# Runs side by side and their shared inputs

import threading
import time
from types import SimpleNamespace

import numpy as np
import pytest

from model import blocks, center, loop, spice


# Tasks run once their inputs have finished

def test_tasks_get_their_inputs_and_run_in_order():
    print("three tasks in a chain and one beside it")
    started = []

    def task(name, value):
        def run(results):
            started.append(name)
            return value(results)
        return run

    results = spice.run_tasks({
        "a": (task("a", lambda r: 2), ()),
        "b": (task("b", lambda r: r["a"] * 3), ("a",)),
        "c": (task("c", lambda r: r["b"] + r["a"]), ("a", "b")),
        "d": (task("d", lambda r: 7), ()),
    }, workers=2)
    assert results == {"a": 2, "b": 6, "c": 8, "d": 7}
    assert started.index("a") < started.index("b") < started.index("c")


def test_tasks_never_exceed_the_workers():
    print("six sleeping tasks on two workers")
    lock = threading.Lock()
    running, most = [0], [0]

    def sleeper(results):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.05)
        with lock:
            running[0] -= 1
        return True

    spice.run_tasks({f"t{index}": (sleeper, ()) for index in range(6)}, workers=2)
    assert most[0] == 2


def test_a_failed_task_fails_the_run_and_starts_nothing_after_it():
    started = []

    def fails(results):
        raise spice.SimulationError("ngspice t failed")

    def later(results):
        started.append("later")

    with pytest.raises(spice.SimulationError, match="t failed"):
        spice.run_tasks({"fail": (fails, ()), "later": (later, ("fail",))}, workers=2)
    assert not started


def test_unknown_or_circular_inputs_fail():
    with pytest.raises(ValueError, match="unknown"):
        spice.run_tasks({"a": (lambda r: 1, ("b",))})
    with pytest.raises(ValueError, match="wait on each other"):
        spice.run_tasks({"a": (lambda r: 1, ("b",)), "b": (lambda r: 2, ("a",))})


def test_corner_within_works_in_its_own_folder(tmp_path):
    corner = spice.Corner("tt", "tt", 0.7, 25.0, 1.0, 1.0, 0.0, 0.02, tmp_path, tmp_path, tmp_path)
    inner = corner.within("part")
    assert inner.workdir == tmp_path / "part" and inner.workdir.is_dir()
    assert inner.vdd == 0.7 and corner.workdir == tmp_path


# Band table parts

def test_parts_interleave_into_the_table():
    codes = list(range(10))
    parts = [codes[index::3] for index in range(3)]
    assert blocks.interleave(parts) == codes


def test_parts_that_cannot_interleave_fail():
    with pytest.raises(ValueError, match="interleave"):
        blocks.interleave([[0, 3, 6], [1, 4, 7], [2]])


# Temperatures run once

def test_corner_at_a_table_temperature_runs_it_once():
    assert blocks.run_temperatures(SimpleNamespace(temp=105.0)) == (-40.0, 25.0, 105.0)
    assert blocks.run_temperatures(SimpleNamespace(temp=0.0)) == (-40.0, 25.0, 105.0, 0.0)


def five_runs(f, kvco, kvt):
    return [f, f + kvco * blocks.KVCO_DELTA, f - kvco * blocks.KVCO_DELTA,
            f - kvt * blocks.KVT_DELTA, f + kvt * blocks.KVT_DELTA]


def test_corner_takes_its_own_temperature_runs():
    print("ring temperature table with the corner at 105 C")
    corner = SimpleNamespace(temp=105.0, vdd=0.7)
    runs = {-40.0: five_runs(2.5e9, 2.0e9, 5e9), 25.0: five_runs(2.8e9, 2.2e9, 6e9),
            105.0: five_runs(3.1e9, 2.6e9, 7e9)}
    vt0 = spice.vt_preset(0.7)
    table, own = blocks.ring_temperature(corner, runs, 3.1e9, vt0)
    assert own["kvco_hz_per_v"] == pytest.approx(2.6e9)
    assert own["kvt_hz_per_v"] == pytest.approx(7e9)
    assert table["-40"]["f_hz"] == pytest.approx(2.5e9)
    assert table["25"]["kvco_hz_per_v"] == pytest.approx(2.2e9)


def test_corner_temperature_that_misses_the_band_table_fails():
    corner = SimpleNamespace(temp=25.0, vdd=0.7)
    runs = {-40.0: five_runs(2.5e9, 2.0e9, 5e9), 25.0: five_runs(2.8e9, 2.2e9, 6e9),
            105.0: five_runs(3.1e9, 2.6e9, 7e9)}
    with pytest.raises(spice.SimulationError, match="band table"):
        blocks.ring_temperature(corner, runs, 1.4e9, spice.vt_preset(0.7))
    with pytest.raises(KeyError):
        blocks.ring_temperature(SimpleNamespace(temp=0.0, vdd=0.7), runs, 2.8e9, spice.vt_preset(0.7))


# Node voltages for the seeds' nodesets

def test_node_voltages_keep_circuit_nodes_at_the_first_point():
    columns = {"v-sweep": np.array([0.325, 0.335]), "vt": np.array([0.318, 0.318]),
               "xpll.xcenter.tail": np.array([0.41, 0.42]),
               "n.xpll.xcenter.npair_1#di": np.array([0.2, 0.2]), "vvt#branch": np.array([1e-9, -1e-9])}
    assert center.node_voltages(columns) == {"vt": 0.318, "xpll.xcenter.tail": 0.41}


def test_node_voltages_of_nothing_or_garbled_fail():
    with pytest.raises(spice.SimulationError, match="no node voltages"):
        center.node_voltages({"v-sweep": np.array([0.3]), "vvt#branch": np.array([1e-9])})
    with pytest.raises(spice.SimulationError, match="no node voltages"):
        center.node_voltages({"v-sweep": np.array([0.3]), "vt": np.array([np.nan])})


# Bias copy interpolation in plain floats

def test_interpolate_is_numpys_to_the_last_digit():
    print("plain interpolation against np.interp over 2,000 points")
    temps, amps = [-40.0, 25.0, 105.0], [1.234e-5, 0.987e-5, 0.55e-5]
    for temp in np.linspace(-80.0, 150.0, 2000):
        assert loop.interpolate(float(temp), temps, amps) == float(np.interp(temp, temps, amps))


def test_interpolate_of_known_points_holds_at_the_ends():
    assert loop.interpolate(0.5, [0.0, 1.0], [2.0, 4.0]) == 3.0
    assert loop.interpolate(-1.0, [0.0, 1.0], [2.0, 4.0]) == 2.0
    assert loop.interpolate(5.0, [0.0, 1.0], [2.0, 4.0]) == 4.0
    assert loop.interpolate(0.25, [0.0, 1.0], [4.0, 2.0]) == 3.5
