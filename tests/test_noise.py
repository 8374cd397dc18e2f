# Phase noise and jitter tests

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from model import loop, noise

ROOT = Path(__file__).resolve().parents[1]
F_OUT = 3.2e9
PERIOD = 1 / F_OUT


def bench_module():
    spec = importlib.util.spec_from_file_location("bench_noise", ROOT / "benches" / "noise.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def params(**changes):
    values = dict(icp_a=16e-6, kvco_hz_per_v=3.5e9, kvl_hz_per_v=3.8e9, r1_ohm=7.5e3, c1_f=54e-12,
                  c2_f=0.4e-12, chf_f=0.8e-12, rhf_ohm=13.6e3, cphf_f=0.02e-12, fldo_hz=630e6, n=32)
    values.update(changes)
    return loop.LoopParams(**values)


def clock(count, shifts=()):
    """Rising edges of an ideal clock, each moved by the sum of the shifts (time, seconds) before it."""
    edges = np.arange(count) * PERIOD + 0.3 * PERIOD
    for at, shift in shifts:
        edges = np.where(edges > at, edges + shift, edges)
    return edges


# Jitter from phase noise

def test_white_frequency_noise_gives_its_known_jitter():
    # S_phi = h / f^2 over 10 kHz to 50 MHz is h (1/f1 - 1/f2) by hand
    h = 1e2
    frequency = np.geomspace(1e3, 1e8, 51)
    expected = math.sqrt(h * (1 / 1e4 - 1 / 5e7)) / (2 * math.pi * F_OUT)
    assert noise.rms_jitter(frequency, h / frequency ** 2, F_OUT) == pytest.approx(expected, rel=1e-3)
    assert noise.rms_jitter(frequency, 4 * h / frequency ** 2, F_OUT) == pytest.approx(2 * expected, rel=1e-3)


def test_flat_phase_noise_gives_its_known_jitter():
    frequency = np.geomspace(1e3, 1e8, 11)
    expected = math.sqrt(1e-12 * (5e7 - 1e4)) / (2 * math.pi * F_OUT)
    assert noise.rms_jitter(frequency, np.full(11, 1e-12), F_OUT) == pytest.approx(expected, rel=1e-3)


def test_jitter_band_outside_the_table_fails():
    frequency = np.geomspace(1e5, 1e8, 11)
    with pytest.raises(ValueError):
        noise.rms_jitter(frequency, np.full(11, 1e-12), F_OUT)


def test_shares_add_up_and_total_is_root_sum_of_squares():
    total, shares = noise.total_and_shares({"ring": 3e-12, "pump": 4e-12})
    assert total == pytest.approx(5e-12)
    assert shares == pytest.approx({"ring": 36.0, "pump": 64.0})
    assert sum(shares.values()) == pytest.approx(100.0)


def test_a_garbled_jitter_fails():
    with pytest.raises(ValueError):
        noise.total_and_shares({"ring": float("nan")})
    with pytest.raises(ValueError):
        noise.total_and_shares({})


# ISF from kicks

def test_a_known_kick_gives_its_phase_step_and_position():
    # An edge 0.2 ps earlier after the first kick is a phase advance, 0.1 ps later after the second a delay
    kicks = [10.25 * PERIOD, 20.5 * PERIOD]
    still = clock(30)
    kicked = clock(30, [(kicks[0], -0.2e-12), (kicks[1], 0.1e-12)])
    positions, phases, period = noise.kick_phases(kicked, still, kicks, 1.5 * PERIOD)
    assert period == pytest.approx(PERIOD)
    assert phases[0] == pytest.approx(2 * math.pi * 0.2e-12 / PERIOD, rel=1e-6)
    assert phases[1] == pytest.approx(-2 * math.pi * 0.1e-12 / PERIOD, rel=1e-6)
    assert positions == pytest.approx([0.95, 0.2], abs=1e-3)


def test_isf_is_phase_per_charge_sorted_by_position():
    where, gamma = noise.isf([0.5, 0.1, 0.3, 0.7], [2e-3, -1e-3, 0, 4e-3], 2e-15)
    assert list(where) == [0.1, 0.3, 0.5, 0.7]
    assert gamma == pytest.approx([-0.5e12, 0, 1e12, 2e12])


def test_a_kick_without_edges_after_it_fails():
    still = clock(12)
    with pytest.raises(ValueError):
        noise.kick_phases(still, still, [11.5 * PERIOD], 1.5 * PERIOD)


def test_edges_too_far_apart_fail():
    still = clock(12)
    with pytest.raises(ValueError):
        noise.kick_phases(still + 0.3 * PERIOD, still, [5.2 * PERIOD], PERIOD)


# Cyclostationary noise

def test_constant_isf_and_noise_give_their_plain_product():
    positions = np.arange(8) / 8
    frequency = np.array([1e4, 1e6])
    white, flicker = noise.cyclostationary(positions, np.full(8, 3e12), positions, np.full(8, 2e-24),
                                           np.full((8, 2), [1e-20, 1e-22]))
    assert white == pytest.approx(9e24 * 2e-24)
    assert flicker == pytest.approx([9e24 * 1e-20, 9e24 * 1e-22])
    phase = noise.ring_phase_noise(frequency, white, flicker)
    assert phase == pytest.approx((white + flicker) / (2 * math.pi * frequency) ** 2)


def test_an_isf_of_zero_mean_rejects_flicker_but_not_white():
    positions = np.arange(64) / 64
    gamma = 1e12 * np.sin(2 * math.pi * positions)
    white, flicker = noise.cyclostationary(positions, gamma, positions, np.full(64, 1e-24), np.full((64, 1), 1e-20))
    assert white == pytest.approx(0.5e24 * 1e-24, rel=0.01)
    assert flicker[0] < 1e-4 * 1e24 * 1e-20


def test_noise_only_where_the_isf_is_zero_does_nothing():
    positions = np.arange(8) / 8
    gamma = np.array([1e12, 1e12, 0, 0, 0, 0, 1e12, 1e12], dtype=float)
    white_noise = np.array([0, 0, 0, 1, 1, 0, 0, 0], dtype=float) * 1e-24
    white, _ = noise.cyclostationary(positions, gamma, positions, white_noise, np.zeros((8, 1)))
    assert white == pytest.approx(0, abs=1e-30)


def test_a_steady_isf_matches_a_current_sensitivity():
    # A node whose every coulomb advances the phase by 2 pi K is a current moving the ring by K Hz/A
    frequency = np.geomspace(1e4, 1e7, 4)
    k = 5e13
    density = 1e-22
    node = noise.ring_phase_noise(frequency, (2 * math.pi * k) ** 2 * density, np.zeros(4))
    assert node == pytest.approx(noise.current_phase_noise(frequency, np.full(4, density), k))


# Loop shaping

def test_input_noise_passes_at_low_frequency_and_is_cut_at_high():
    p = params()
    assert noise.input_transfer(p, [1e3])[0] == pytest.approx(32 ** 2, rel=0.01)
    assert noise.input_transfer(p, [1e9])[0] < 1e-3 * 32 ** 2


def test_vco_noise_passes_at_high_frequency_and_is_cut_at_low():
    p = params()
    assert noise.vco_transfer(p, [1e3])[0] < 1e-4
    assert noise.vco_transfer(p, [1e9])[0] == pytest.approx(1, rel=0.01)


def test_current_into_vc_sees_the_filter_impedance():
    p = params()
    frequency = np.array([1e4, 1e6, 1e8])
    into_vc, _ = noise.node_impedances(p, frequency)
    assert into_vc[0] == pytest.approx(loop.filter_impedance(p, 2j * math.pi * frequency))
    assert into_vc[1] / into_vc[0] == pytest.approx(loop.high_pass(p, 2j * math.pi * frequency))


def test_r1_noise_at_low_frequency_is_its_voltage_across_c1():
    # Below the zero the series branch's current is v_n s C1 and its voltage at vc v_n (C1 / C_all)
    p = params(chf_f=0.0, cphf_f=0.0, kvl_hz_per_v=0.0)
    frequency = np.array([1e3])
    thermal = 4 * noise.BOLTZMANN * 300 * p.r1_ohm
    current = thermal * (2 * math.pi * frequency * p.c1_f) ** 2
    phase = noise.filter_phase_noise(p, frequency, current, np.zeros(1))
    share = p.c1_f / (p.c1_f + p.c2_f)
    assert phase[0] == pytest.approx(thermal * (share * p.kvco_hz_per_v / frequency[0]) ** 2, rel=0.01)


def test_pump_noise_is_gated_by_its_duty():
    full = noise.pump_phase_noise(1e-24, 1e-22, 1.0, 16e-6)
    part = noise.pump_phase_noise(1e-24, 0.0, 0.1, 16e-6)
    slow = noise.pump_phase_noise(0.0, 1e-22, 0.1, 16e-6)
    assert full == pytest.approx((2 * math.pi / 16e-6) ** 2 * 1.01e-22)
    assert part == pytest.approx(0.1 * (2 * math.pi / 16e-6) ** 2 * 1e-24)
    assert slow == pytest.approx(0.01 * (2 * math.pi / 16e-6) ** 2 * 1e-22)
    with pytest.raises(ValueError):
        noise.pump_phase_noise(1e-24, 0, 0.0, 16e-6)


def test_edge_jitter_spreads_to_half_the_reference():
    frequency = np.array([1e4, 1e6])
    phase = noise.edge_phase_noise(frequency, (100e-15) ** 2, np.zeros(2), 1e8)
    assert phase == pytest.approx((2 * math.pi * 1e8) ** 2 * 2 * (100e-15) ** 2 / 1e8)
    # Integrated over the whole Nyquist band it gives back the edge's own variance
    assert phase[0] * 0.5e8 == pytest.approx((2 * math.pi * 1e8 * 100e-15) ** 2)


# Noise tables

def table(**columns):
    frequency = np.array([1e4, 1e6, 1e8, 1e10])
    return {"frequency": frequency, **{key: np.asarray(value, dtype=float) for key, value in columns.items()}}


def test_groups_add_their_generators_in_power():
    columns = table(**{"onoise_n.x.na": [4e-12, 2e-12, 1e-12, 1e-12], "onoise_n.x.na_1overf": [3.9e-12, 1.7e-12, 0, 0],
                       "onoise_r.x.r1": [1e-12] * 4})
    frequency, groups = noise.group_densities(columns, {"both": ["n.x.na", "r.x.r1"], "one": ["r.x.r1"]})
    assert groups["both"][0] == pytest.approx([17e-24, 5e-24, 2e-24, 2e-24])
    assert groups["one"][1] == pytest.approx([0] * 4)
    white, flicker = noise.white_and_flicker(frequency, *groups["both"], [1e4, 1e6], 1e10)
    assert white == pytest.approx(2e-24)
    assert flicker == pytest.approx([3.9e-12 ** 2, 1.7e-12 ** 2])


def test_a_missing_generator_fails():
    with pytest.raises(ValueError):
        noise.group_densities(table(**{"onoise_r.x.r1": [1e-12] * 4}), {"ring": ["r.x.r2"]})
    with pytest.raises(ValueError):
        noise.group_densities(table(**{"onoise_n.x.na": [1e-12] * 4}), {"ring": ["n.x.na"]})


def test_a_garbled_table_fails():
    with pytest.raises(ValueError):
        noise.group_densities(table(**{"onoise_r.x.r1": [1e-12, float("nan"), 1e-12, 1e-12]}), {"r": ["r.x.r1"]})
    with pytest.raises(ValueError):
        noise.group_densities(table(**{"onoise_r.x.r1": [1e-12] * 3}), {"r": ["r.x.r1"]})
    with pytest.raises(ValueError):
        noise.group_densities({"onoise_r.x.r1": np.ones(4)}, {"r": ["r.x.r1"]})


def test_a_noise_file_that_is_not_numbers_fails(tmp_path):
    from model import spice
    path = tmp_path / "ring_noise.dat"
    path.write_text("frequency onoise_spectrum\n1e4 1e-12\n1e5 garbled\n")
    with pytest.raises(spice.SimulationError):
        spice.read_columns(path)
    with pytest.raises(spice.SimulationError):
        spice.read_columns(tmp_path / "missing.dat")


def test_every_generator_needs_a_source():
    bench = bench_module()
    rules = [(r"r\.xpll\.xlpf\.r1", "r1"), (r"n\.xpll\.xcp\..*", "pump")]
    groups = bench.grouped(["r.xpll.xlpf.r1", "n.xpll.xcp.nup"], rules)
    assert groups == {"r1": ["r.xpll.xlpf.r1"], "pump": ["n.xpll.xcp.nup"]}
    with pytest.raises(bench.BenchError):
        bench.grouped(["r.xpll.xlpf.r1", "n.xpll.xldo.nx"], rules)
    with pytest.raises(bench.BenchError):
        bench.grouped(["r.xpll.xlpf.r1"], rules)


def test_generators_are_named_as_the_noise_analysis_names_them():
    bench = bench_module()
    cells = ".subckt inv a y vdd\nNn y a 0 0 nmos_lvt nfin=2\nRload y 0 1k\n.ends inv\n"
    body = "Rsrc in a 100\nXpll a y vdd inv\n"
    assert bench.generators(cells, body) == ["rsrc", "n.xpll.nn", "r.xpll.rload"]


def test_the_pump_pulse_is_read_from_the_last_edge():
    bench = bench_module()
    time = np.linspace(0, 4e-9, 4001)
    vdd = 0.7

    def pulse(start, width):
        return np.where((time > start) & (time < start + width), vdd, 0.0)

    columns = {"time": time, "v(xpll.up)": pulse(1e-9, 60e-12) + pulse(3e-9, 60e-12),
               "v(xpll.dn)": pulse(1e-9, 80e-12) + pulse(3e-9, 80e-12),
               "v(refclk)": np.clip((time - 3e-9) / 20e-12, 0, 1) * vdd, "v(ref_in)": np.full(time.size, 0.3)}
    figures = bench.pulse_figures(columns, vdd, 2e-9)
    assert figures["on_s"] == pytest.approx(70e-12, abs=2e-12)
    assert figures["slew_v_per_s"] == pytest.approx(vdd / 20e-12, rel=0.05)
    columns["v(xpll.dn)"] = pulse(1e-9, 80e-12)
    with pytest.raises(bench.BenchError):
        bench.pulse_figures(columns, vdd, 2e-9)


def test_a_current_from_the_supply_node_takes_the_supply_term_off_the_isf():
    positions = np.arange(8) / 8
    gamma = np.full(8, 2e12)
    white, flicker = noise.cyclostationary(positions, gamma, positions, np.full(8, 1e-24), np.full((8, 1), 1e-20),
                                           supply=2e12)
    assert white == pytest.approx(0, abs=1e-30)
    assert flicker[0] == pytest.approx(0, abs=1e-30)
    white, _ = noise.cyclostationary(positions, gamma, positions, np.full(8, 1e-24), np.zeros((8, 1)),
                                     supply=-1e12)
    assert white == pytest.approx(9e24 * 1e-24)


def test_ring_gains_come_from_the_vc_runs_and_the_current_ratio():
    bench = bench_module()
    kvco, ratio, delta = 3e9, 1.2, bench.KVCO_DELTA
    vl_move = 2e-3
    below = (3.2e9 + kvco * delta - ratio * kvco * vl_move / 2, 0.5 - vl_move / 2)
    above = (3.2e9 - kvco * delta + ratio * kvco * vl_move / 2, 0.5 + vl_move / 2)
    found = bench.ring_gains([(3.2e9, 0.5), below, above], ratio)
    assert found == pytest.approx((kvco, ratio * kvco))
    with pytest.raises(bench.BenchError):
        bench.ring_gains([(3.2e9, 0.5), above, below], ratio)
