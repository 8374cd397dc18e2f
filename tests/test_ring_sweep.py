# Band chains and segment frequencies of the ring bench

import importlib.util
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location(
    "ring_bench", Path(__file__).resolve().parents[1] / "benches" / "ring.py")
ring = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ring)

from model import bands, spice  # noqa: E402  (after the bench put the project on the path)


def switched(before, after):
    return after & before == before and bin(after ^ before).count("1") == 1


def pwl_points(line):
    values = [float(word) for word in line.split("= [")[1].split("]")[0].split()]
    return list(zip(values[0::2], values[1::2]))


def ring_wave(pieces, step=1e-12):
    """Sine of each (frequency, duration) in turn, phase continuous, 0 to 0.3 V."""
    time = np.arange(0, sum(duration for _, duration in pieces), step)
    edges = np.cumsum([0] + [duration for _, duration in pieces])
    rate = np.select([time < edge for edge in edges[1:]], [f for f, _ in pieces], pieces[-1][0])
    phase = 2 * np.pi * np.concatenate([[0], np.cumsum(rate[:-1]) * step])
    return {"time": time, "v(ring)": 0.15 + 0.15 * np.sin(phase)}


def test_two_bits_give_two_chains():
    print("chains of two band bits")
    assert ring.chains(2) == [[0, 1, 3], [2]]


def test_seven_bits_cover_every_code_once():
    print("chains of the seven band bits")
    every = ring.chains(7)
    codes = sorted(code for chain in every for code in chain)
    assert codes == list(range(128))
    assert len(every) == 35
    assert max(len(chain) for chain in every) == 8


def test_every_chain_only_switches_a_bank_in():
    print("each step of a chain switches exactly one bank in")
    for chain in ring.chains(7):
        for before, after in zip(chain, chain[1:]):
            assert switched(before, after), (chain, before, after)

    # A bank switched out, or two at once, is not a chain step
    assert not switched(3, 1)
    assert not switched(0, 3)


def test_chain_run_switches_each_bit_at_its_band():
    print("band sources and times of the chain 0, 1, 3")
    corner = SimpleNamespace(vdd=0.7)
    lows = [1e9] * 128
    lines, step, stop, starts, begins = ring.chain_run(corner, [0, 1, 3], 0.26, lows)
    first = ring.SETTLE + 3e-9
    later = ring.SWITCH_SETTLE + 1e-9 + 3e-9
    assert starts == pytest.approx([0, first, first + later])
    assert begins == pytest.approx([ring.SETTLE, first + ring.SWITCH_SETTLE + 1e-9,
                                    first + later + ring.SWITCH_SETTLE + 1e-9])
    assert stop == pytest.approx(first + 2 * later)
    assert step == pytest.approx(min(1 / (ring.POINTS_PER_CYCLE * bands.estimate(0)[0]), ring.MAX_STEP))
    assert lines[-1] == "alter Vc dc=0.26"

    # Bit 0 goes high at band 1, bit 1 at band 3, the rest stay low
    assert len(lines) == 8
    assert pwl_points(lines[0]) == pytest.approx([(0, 0), (starts[1], 0), (starts[1] + ring.EDGE, 0.7), (1, 0.7)])
    assert pwl_points(lines[1]) == pytest.approx([(0, 0), (starts[2], 0), (starts[2] + ring.EDGE, 0.7), (1, 0.7)])
    for line in lines[2:7]:
        assert pwl_points(line) == [(0, 0), (1, 0)]


def test_chain_run_sizes_each_band_from_its_own_bound():
    print("band windows follow their own lower bounds")
    corner = SimpleNamespace(vdd=0.7)
    lows = [2e9 if code == 1 else 1e9 for code in range(128)]
    _, _, stop, starts, begins = ring.chain_run(corner, [0, 1, 3], 0.39, lows)
    assert begins[1] - starts[1] == pytest.approx(ring.SWITCH_SETTLE + 1 / 2e9)
    assert starts[2] - starts[1] == pytest.approx(ring.SWITCH_SETTLE + 4 / 2e9)
    assert stop - starts[2] == pytest.approx(ring.SWITCH_SETTLE + 4 / 1e9)


@pytest.mark.parametrize("first, second", [(2e9, 3e9), (3e9, 2e9)])
def test_segment_frequency_takes_only_its_own_band(first, second):
    print(f"segments at {first / 1e9:.0f} and {second / 1e9:.0f} GHz")
    columns = ring_wave([(first, 2e-9), (second, 2e-9)])
    assert ring.segment_frequency(columns, 0.2e-9, 2e-9, 1e-12, "first") == pytest.approx(first, rel=1e-3)
    assert ring.segment_frequency(columns, 2.2e-9, 4e-9, 1e-12, "second") == pytest.approx(second, rel=1e-3)


def test_segment_frequency_fails_without_oscillation():
    print("a flat ring node must fail")
    time = np.arange(0, 2e-9, 1e-12)
    columns = {"time": time, "v(ring)": np.full(time.size, 0.3)}
    with pytest.raises(spice.SimulationError):
        ring.segment_frequency(columns, 0.5e-9, 2e-9, 1e-12, "flat")


def test_segment_frequency_fails_when_cut_short():
    print("a window with too few cycles must fail")
    columns = ring_wave([(2e9, 2e-9)])
    with pytest.raises(spice.SimulationError):
        ring.segment_frequency(columns, 0.5e-9, 0.9e-9, 1e-12, "short")


@pytest.mark.parametrize("process, temp, cap", [("tt", 25, 5e-12), ("ss", 105, 5e-12), ("ff", -40, 3.5e-12),
                                                ("ss", -40, 3.5e-12), ("ff", 105, 3.5e-12)])
def test_divider_step_is_smaller_at_a_fast_or_cold_corner(process, temp, cap):
    print(f"divider step at {process}, {temp} C")
    corner = SimpleNamespace(process=process, temp=temp)
    assert ring.divider_step(corner, 1e9) == pytest.approx(cap)
    assert ring.divider_step(corner, 1e12) == pytest.approx(1 / (ring.DIVIDER_POINTS_PER_CYCLE * ring.STEP_MARGIN * 1e12))


def test_offsets_follow_the_seed_asked_for():
    print("the loop's seed draws other offsets than the ring's")
    cells = ".subckt pair a b vss\nN1 a b vss vss nmos_lvt l=20n nfin=1\nN2 b a vss vss nmos_lvt l=20n nfin=1\n.ends pair\n"
    corner = SimpleNamespace(cells=lambda: cells, sigma_vt=0.02)
    body = "Xpair a b 0 pair\n"
    ring_lines = ring.offsets(corner, body)
    assert ring_lines == ring.offsets(corner, body, ring.SEED)
    assert len(ring_lines) == 2
    assert ring.offsets(corner, body, ring.LOOP_SEED) != ring_lines
