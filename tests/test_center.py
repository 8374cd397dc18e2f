# Centring block measurement tests

from types import SimpleNamespace

import numpy as np
import pytest

from model import center, spice


def transconductor(vc, offset=0.004, gm=0.8e-6, vmid=0.325, full=40e-9):
    """Current into vt of a tanh transconductor that sinks while vc is above vmid + offset."""
    return full * np.tanh(-gm * (vc - vmid - offset) / full)


# Offset and gm_T

def test_zero_crossing_gives_the_offset_and_gm():
    print("offset and gm_T of a known transconductor")
    vc = np.arange(0.285, 0.3651, 0.01)
    at, gm = center.zero_crossing(vc, transconductor(vc))
    assert at - 0.325 == pytest.approx(0.004, abs=2e-4)
    assert gm == pytest.approx(0.8e-6, rel=0.03)


def test_zero_crossing_sees_a_factor_of_two_in_gm():
    vc = np.arange(0.285, 0.3651, 0.01)
    _, gm = center.zero_crossing(vc, transconductor(vc, gm=1.6e-6))
    assert gm == pytest.approx(1.6e-6, rel=0.05)


def test_zero_crossing_refuses_swapped_inputs():
    vc = np.arange(0.285, 0.3651, 0.01)
    with pytest.raises(ValueError, match="wrong way round"):
        center.zero_crossing(vc, -transconductor(vc))


@pytest.mark.parametrize("current", [np.full(9, 1e-9), np.sin(np.linspace(0, 9, 9)) * 1e-9])
def test_zero_crossing_refuses_none_or_many(current):
    with pytest.raises(ValueError, match="crosses zero"):
        center.zero_crossing(np.linspace(0.28, 0.36, 9), current)


@pytest.mark.parametrize("vc, current", [
    ([0.3, 0.31], [1e-9, -1e-9]),
    ([0.3, 0.31, np.nan], [1e-9, 0.5e-9, -1e-9]),
    ([0.3, 0.29, 0.31], [1e-9, 0.5e-9, -1e-9]),
    ([0.3, 0.31, 0.32], [1e-9, -1e-9]),
])
def test_zero_crossing_refuses_garbled_sweeps(vc, current):
    with pytest.raises(ValueError):
        center.zero_crossing(vc, current)


# Range ends

def output_stage(vt, low=0.0, high=0.7, knee=0.03, current=40e-9):
    """Output current that dies within a few knees of low (sink) and high (source)."""
    return current * np.clip((1 - np.exp(-(vt - low) / knee)) * (1 - np.exp(-(high - vt) / knee)), 0, None)


def test_range_end_of_a_known_stage():
    print("range ends of a known output stage")
    vt = np.arange(0, 0.7001, 0.005)
    current = output_stage(vt)
    share = center.RANGE_SHARE
    low = center.range_end(vt, -current, 0.35, -1)
    high = center.range_end(vt, current, 0.35, +1)
    assert low == pytest.approx(-0.03 * np.log(1 - share), abs=2e-3)
    assert high == pytest.approx(0.7 + 0.03 * np.log(1 - share), abs=2e-3)


def test_range_end_moves_with_the_headroom():
    vt = np.arange(0, 0.7001, 0.005)
    narrow = center.range_end(vt, output_stage(vt, high=0.6), 0.35, +1)
    wide = center.range_end(vt, output_stage(vt, high=0.7), 0.35, +1)
    assert wide - narrow == pytest.approx(0.1, abs=3e-3)


def test_range_end_that_never_comes_fails():
    vt = np.arange(0, 0.7001, 0.005)
    with pytest.raises(ValueError, match="never falls"):
        center.range_end(vt, np.full(vt.size, 40e-9), 0.35, +1)


@pytest.mark.parametrize("vt0, direction", [(0.8, 1), (0.35, 0)])
def test_range_end_refuses_bad_arguments(vt0, direction):
    vt = np.arange(0, 0.7001, 0.005)
    with pytest.raises(ValueError):
        center.range_end(vt, output_stage(vt), vt0, direction)


# Flag thresholds

def flag_trace(vt, low=0.16, high=0.52, vdd=0.7):
    return np.where((vt < low) | (vt > high), vdd, 0.0)


def test_flag_edges_of_a_known_flag():
    print("flag thresholds of a known flag")
    vt = np.linspace(0, 0.7, 701)
    low, high = center.flag_edges(vt, flag_trace(vt), 0.35, 0.7)
    assert low == pytest.approx(0.16, abs=2e-3)
    assert high == pytest.approx(0.52, abs=2e-3)


def test_flag_edges_are_not_swapped():
    vt = np.linspace(0, 0.7, 701)
    low, high = center.flag_edges(vt, flag_trace(vt, low=0.2, high=0.45), 0.35, 0.7)
    assert (low, high) == (pytest.approx(0.2, abs=2e-3), pytest.approx(0.45, abs=2e-3))


@pytest.mark.parametrize("flag", [
    lambda vt: np.zeros(vt.size),
    lambda vt: np.full(vt.size, 0.7),
    lambda vt: np.where(vt > 0.52, 0.7, 0.0),
])
def test_flag_that_is_stuck_or_one_sided_fails(flag):
    vt = np.linspace(0, 0.7, 701)
    with pytest.raises(ValueError):
        center.flag_edges(vt, flag(vt), 0.35, 0.7)


# Spread over seeds

def test_three_sigma_of_known_offsets():
    offsets = [-0.002, 0.0, 0.002, 0.004]
    assert center.three_sigma(offsets) == pytest.approx(0.001 + 3 * np.std(offsets, ddof=1))


def test_three_sigma_counts_a_negative_mean():
    assert center.three_sigma([-0.01, -0.012]) == pytest.approx(center.three_sigma([0.01, 0.012]))


@pytest.mark.parametrize("offsets", [[0.01], [0.01, np.nan], []])
def test_three_sigma_refuses_too_few_or_garbled(offsets):
    with pytest.raises(ValueError):
        center.three_sigma(offsets)


# Elements read from the netlist

def netlist(tmp_path, text):
    path = tmp_path / "cells.sp"
    path.write_text(text)
    return SimpleNamespace(cells=path.read_text, cspread=1.1, rspread=1.15, vdd=0.665)


def test_capacitance_carries_the_corner_spread(tmp_path):
    corner = netlist(tmp_path, ".subckt center vt vss\nCt vt vss {80p*cspread}\n.ends center\n")
    assert center.capacitance(corner) == pytest.approx(88e-12)


def test_capacitance_without_its_spread_fails(tmp_path):
    corner = netlist(tmp_path, ".subckt center vt vss\nCt vt vss 80p\n.ends center\n")
    with pytest.raises(spice.SimulationError):
        center.capacitance(corner)


def test_missing_block_fails(tmp_path):
    corner = netlist(tmp_path, ".subckt lpf a b\n.ends lpf\n")
    with pytest.raises(spice.SimulationError, match="no center"):
        center.capacitance(corner)


def test_divider_vmid_from_the_filter(tmp_path):
    corner = netlist(tmp_path, ".subckt lpf vmid vdd vss\nRmidtop vdd vmid {37.5k*rspread}\n"
                               "Rmid vmid vss {32.5k*rspread}\n.ends lpf\n")
    assert center.divider_vmid(corner) == pytest.approx(0.665 * 32.5 / 70)


# Hold drift and preset settling

def preset_current(vt, vt0=0.325, conductance=40e-6):
    """Current into vt of a linear preset, g (vt0 - vt)."""
    return conductance * (vt0 - vt)


def test_preset_settling_of_a_linear_preset():
    print("settling of a known linear preset")
    vt = np.arange(0.14, 0.5601, 0.02)
    ct, vt0 = 80e-12, 0.325
    expected = ct / 40e-6 * np.log((0.56 - vt0) / 1e-3)
    assert center.preset_settling(vt, preset_current(vt), vt0, ct) == pytest.approx(expected, rel=0.01)


def test_preset_settling_sees_a_factor_of_two():
    vt = np.arange(0.14, 0.5601, 0.02)
    fast = center.preset_settling(vt, preset_current(vt, conductance=80e-6), 0.325, 80e-12)
    slow = center.preset_settling(vt, preset_current(vt), 0.325, 80e-12)
    assert slow / fast == pytest.approx(2, rel=0.01)


def test_preset_settling_starts_from_the_farther_end():
    vt = np.arange(0.14, 0.5601, 0.02)
    low = center.preset_settling(vt, preset_current(vt, vt0=0.45), 0.45, 80e-12)
    high = center.preset_settling(vt, preset_current(vt, vt0=0.25), 0.25, 80e-12)
    assert low == pytest.approx(2e-6 * np.log(0.31 / 1e-3), rel=0.01)
    assert high == pytest.approx(2e-6 * np.log(0.31 / 1e-3), rel=0.01)


def test_preset_that_pushes_vt_away_fails():
    vt = np.arange(0.14, 0.5601, 0.02)
    with pytest.raises(ValueError, match="away"):
        center.preset_settling(vt, -preset_current(vt), 0.325, 80e-12)


@pytest.mark.parametrize("vt0, ct", [(0.6, 80e-12), (0.325, 0.0), (0.325, np.nan)])
def test_preset_settling_refuses_bad_arguments(vt0, ct):
    vt = np.arange(0.14, 0.5601, 0.02)
    with pytest.raises(ValueError):
        center.preset_settling(vt, preset_current(vt), vt0, ct)


def test_hold_current_at_vt0():
    vt = np.linspace(0, 0.7, 71)
    leak = 2e-12 + 10e-12 * vt
    assert center.hold_current(vt, leak, 0.325) == pytest.approx(5.25e-12)
    assert center.hold_current(vt, -leak, 0.325) == pytest.approx(-5.25e-12)


@pytest.mark.parametrize("vt, current", [
    (np.linspace(0, 0.3, 31), np.zeros(31)),
    (np.linspace(0, 0.7, 71), np.full(71, np.nan)),
    (np.linspace(0.7, 0, 71), np.zeros(71)),
])
def test_hold_current_refuses_garbled_sweeps(vt, current):
    with pytest.raises(ValueError):
        center.hold_current(vt, current, 0.325)


# Offset sweeps in two halves

def write_half(path, vc, current):
    rows = "\n".join(f"{a:.6e} {b:.6e}" for a, b in zip(vc, current))
    path.write_text(f"v-sweep i(vvt)\n{rows}\n")


def test_halves_join_into_one_rising_sweep(tmp_path):
    up = np.array([0.325, 0.335, 0.345])
    down = np.array([0.325, 0.315, 0.305])
    write_half(tmp_path / "s_up.dat", up, transconductor(up))
    write_half(tmp_path / "s_down.dat", down, transconductor(down))
    vc, current = center._joined(tmp_path, "s")
    assert list(vc) == pytest.approx([0.305, 0.315, 0.325, 0.335, 0.345])
    at, _ = center.zero_crossing(vc, current)
    assert at - 0.325 == pytest.approx(0.004, abs=5e-4)


def test_halves_from_different_starts_fail(tmp_path):
    write_half(tmp_path / "s_up.dat", [0.325, 0.335, 0.345], [1e-9, 0, -1e-9])
    write_half(tmp_path / "s_down.dat", [0.33, 0.315, 0.305], [1e-9, 2e-9, 3e-9])
    with pytest.raises(spice.SimulationError, match="same point"):
        center._joined(tmp_path, "s")


def test_missing_half_fails(tmp_path):
    write_half(tmp_path / "s_up.dat", [0.325, 0.335, 0.345], [1e-9, 0, -1e-9])
    with pytest.raises(spice.SimulationError, match="no data"):
        center._joined(tmp_path, "s")


# Offsets over the seeds from the loop seed's nodes

CELLS = """.subckt lpf vmid vdd vss
Rmidtop vdd vmid {37.5k*rspread}
Rmid vmid vss {32.5k*rspread}
.ends lpf
.subckt center vc vmid hold track ibias vt flag vdd vss
Npair_1 tail vc out vdd pmos_lvt l=1u nfin=2
Ct vt vss {80p*cspread}
.ends center
"""


def seed_corner(tmp_path):
    cells = tmp_path / "cells.sp"
    cells.write_text(CELLS)
    return SimpleNamespace(cells=cells.read_text, cspread=1.0, rspread=1.0, vdd=0.7, sigma_vt=0.02,
                           workdir=tmp_path, header=tmp_path / "header.sp", netlist=cells)


def fake_seed_runs(offsets, decks, skip=None):
    """ngspice stand-in that writes each seed's two halves for a transconductor with the given offset."""
    def run(text, name, folder, *, vectors, analysis, **options):
        decks.append((text, analysis))
        sweep = None
        for line in analysis.splitlines():
            if line.startswith("dc Vvc"):
                start, stop, step = (float(value) for value in line.split()[2:])
                sweep = np.arange(start, stop + step / 2, step)
            if line.startswith("wrdata center_offset_"):
                index = int(line.split("_")[2])
                if index == skip:
                    continue
                rows = "\n".join(f"{v:.9e} {i:.9e}" for v, i in
                                 zip(sweep, transconductor(sweep, offset=offsets[index])))
                (folder / line.split()[1]).write_text(f"v-sweep i(vvt)\n{rows}\n")
        return {}
    return run


def test_seed_offsets_start_from_the_loop_seeds_nodes(tmp_path, monkeypatch):
    print("20 seeds of known offsets through the nodeset deck")
    offsets = {index: 0.001 * (index - 10) for index in range(1, 21)}
    decks = []
    monkeypatch.setattr(center.spice, "run", fake_seed_runs(offsets, decks))
    corner = seed_corner(tmp_path)
    found = center.spread_offsets(corner, 0.32, {"vt": 0.32, "xpll.xcenter.tail": 0.41})
    assert found == pytest.approx([offsets[index] for index in range(1, 21)], abs=3e-4)
    text, analysis = decks[0]
    assert ".nodeset v(xpll.xcenter.tail)=0.41" in text and ".nodeset v(vt)=0.32" in text
    assert "center_offset_0_" not in analysis and "center_offset_20_down" in analysis
    assert "alter Vvt dc=0.32" in analysis


def test_seed_offsets_with_a_missing_sweep_fail(tmp_path, monkeypatch):
    offsets = {index: 0.0 for index in range(1, 21)}
    monkeypatch.setattr(center.spice, "run", fake_seed_runs(offsets, [], skip=7))
    with pytest.raises(spice.SimulationError, match="no data"):
        center.spread_offsets(seed_corner(tmp_path), 0.32, {"vt": 0.32})
