# Ripple runs of the ff bench

import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from model import bands, spice

spec = importlib.util.spec_from_file_location(
    "ff_bench", Path(__file__).resolve().parents[1] / "benches" / "ff.py")
ff = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ff)


def corner(name):
    return spice.Corner(name=name, process=name, vdd=0.7, temp=25.0, rspread=1.0, cspread=1.0,
                        cwire=0.15e-15, sigma_vt=0.02, header=Path("header.spice"),
                        netlist=Path("cells.spice"), workdir=Path("."))


def sources(text):
    return re.findall(r"^Vinj\d+ (\S+) (\S+) dc (\S+) sin\((\S+) (\S+) (\S+)\)$", text, re.MULTILINE)


def test_typical_corner_keeps_five_tones_apart():
    print("checking the tt ripple plan")
    tones, record = ff.ripple_plan(corner("tt"))
    assert tones == (50e6, 70e6, 100e6, 140e6, 200e6)
    assert min(tones) * record >= 2
    assert min(np.diff(tones)) * record >= 1


@pytest.mark.parametrize("name", ["ss", "ff"])
def test_other_corners_inject_100_mhz_alone(name):
    print(f"checking the {name} ripple plan")
    tones, record = ff.ripple_plan(corner(name))
    assert tones == (100e6,)
    assert 100e6 * record == pytest.approx(3)


def test_single_tone_source_sits_on_ground_at_vc():
    print("checking the single ripple source")
    text = ff.body(corner("ss"), "on", True, vc=0.315, tones=(100e6,))
    found = sources(text)
    assert len(found) == 1
    top, bottom, dc, offset, amplitude, frequency = found[0]
    assert (top, bottom) == ("inj", "0")
    assert float(dc) == pytest.approx(0.315) and float(offset) == pytest.approx(0.315)
    assert float(amplitude) == pytest.approx(ff.INJECT_AMPS * ff.INJECT_OHMS / 2)
    assert float(frequency) == pytest.approx(100e6)


def test_five_tone_sources_scale_with_frequency():
    print("checking the five ripple sources")
    found = sources(ff.body(corner("tt"), "off", True, vc=0.33))
    assert [float(row[5]) for row in found] == pytest.approx(list(ff.RIPPLE_TONES))
    assert [float(row[4]) for row in found] == pytest.approx(
        [ff.INJECT_AMPS * ff.INJECT_OHMS * f / ff.F_REF / 2 for f in ff.RIPPLE_TONES])
    assert found[-1][1] == "0" and [float(row[2]) for row in found][1:] == [0, 0, 0, 0]


def test_still_deck_has_the_source_the_high_pass_run_drives():
    print("checking the high-pass run's source")
    text = ff.body(corner("ff"), "on", False, vc=0.347)
    assert "Vinj0 inj inj_0 dc 0.347 sin" in text


def run_grid(stop, seed=3):
    """Uneven time points near the bench step, ending exactly at stop."""
    steps = ff.STEP * np.random.default_rng(seed).uniform(0.5, 1.0, int(2 * stop / ff.STEP))
    t = np.concatenate([[0], np.cumsum(steps)])
    t = t[t < stop]
    return np.append(t, stop)


def settling(t):
    """A slow drift and an 11 ns tail, like vc and the high-pass path after start."""
    return 0.3 + 2e-3 * t / 1e-6 - 40 * (t / 1e-6) ** 2 + 1e-3 * np.exp(-t / 11e-9)


def tones_of(t, frequencies, amplitudes, phases):
    return sum(a * np.cos(2 * np.pi * f * t + p) for f, a, p in zip(frequencies, amplitudes, phases))


@pytest.mark.parametrize("amplitudes", [(0.1e-3, 0.2e-3, 0.4e-3, 0.05e-3, 0.3e-3),
                                        (0.3e-3, 0.05e-3, 0.4e-3, 0.2e-3, 0.1e-3)])
def test_five_tones_come_back_with_their_amplitudes_and_phases(amplitudes):
    print(f"fitting five tones of {amplitudes}")
    t = run_grid(ff.SETTLE + ff.RIPPLE_RECORD)
    phases = (0.3, -1.2, 2.0, -2.8, 1.0)
    wave = settling(t) + tones_of(t, ff.RIPPLE_TONES, amplitudes, phases)
    found = ff.tone_phasors(t, wave, ff.RIPPLE_TONES, ff.RIPPLE_RECORD)
    assert np.abs(found) == pytest.approx(amplitudes, rel=0.01)
    assert np.angle(found) == pytest.approx(phases, abs=0.05)


def test_a_line_baseline_misses_the_settling_that_the_cubic_takes():
    print("fitting 50 MHz over a settling tail with a line and with a cubic")
    t = run_grid(ff.SETTLE + ff.RIPPLE_RECORD)
    wave = settling(t) + tones_of(t, ff.RIPPLE_TONES, [0.1e-3] * 5, [0] * 5)
    line = abs(ff.tone_phasors(t, wave, ff.RIPPLE_TONES, ff.RIPPLE_RECORD, degree=1)[0])
    cubic = abs(ff.tone_phasors(t, wave, ff.RIPPLE_TONES, ff.RIPPLE_RECORD)[0])
    assert cubic == pytest.approx(0.1e-3, rel=0.01)
    assert abs(line / 0.1e-3 - 1) > 0.05


def test_100_mhz_alone_beside_its_harmonic_and_a_settling_tail():
    print("fitting 100 MHz over the short record")
    t = run_grid(ff.SETTLE + ff.SINGLE_RECORD)
    wave = settling(t) + tones_of(t, (100e6, 200e6, 3.2e9), (0.2e-3, 5e-3, 20e-3), (0.4, 0, 1))
    found = ff.tone_phasors(t, wave, ff.SINGLE_TONE, ff.SINGLE_RECORD)
    assert abs(found[0]) == pytest.approx(0.2e-3, rel=0.02)
    assert np.angle(found[0]) == pytest.approx(0.4, abs=0.05)


def test_fit_takes_the_record_from_the_end_of_the_run():
    print("fitting a tone that starts late")
    t = run_grid(100e-9)
    wave = np.where(t > 50e-9, 1e-3 * np.cos(2 * np.pi * 100e6 * t), 5e-3 * np.cos(2 * np.pi * 100e6 * t))
    assert abs(ff.tone_phasors(t, wave, (100e6,), 40e-9)[0]) == pytest.approx(1e-3, rel=0.01)


@pytest.mark.parametrize("case", ["nan", "length", "order", "long", "periods", "close", "coarse", "tones"])
def test_fit_refuses_a_bad_record(case):
    print(f"fitting a bad record: {case}")
    t = run_grid(60e-9)
    x = np.cos(2 * np.pi * 100e6 * t)
    tones, record = (50e6, 100e6), 50e-9
    if case == "nan":
        x[100] = np.nan
    elif case == "length":
        x = x[:-1]
    elif case == "order":
        t[[100, 101]] = t[[101, 100]]
    elif case == "long":
        record = 70e-9
    elif case == "periods":
        tones = (30e6, 100e6)
    elif case == "close":
        tones = (100e6, 110e6)
    elif case == "coarse":
        t, x = t[::400], x[::400]
    elif case == "tones":
        tones = ()
    with pytest.raises(ValueError):
        ff.tone_phasors(t, x, tones, record)


def halving_search(frequency_of, target):
    """The bench's former search: binary on the code, then the nearer neighbour."""
    code = 0
    for bit in reversed(range(bands.BITS)):
        if frequency_of(code | 1 << bit) >= target:
            code |= 1 << bit
    if code < bands.COUNT - 1 and abs(frequency_of(code + 1) - target) < abs(frequency_of(code) - target):
        code += 1
    return code


def ladder(period, slope, curve=0.0):
    """Band frequencies whose period grows with the code, linearly or with a bow."""
    return lambda code: 1 / (period + slope * code + curve * code ** 2)


# 3.2 GHz falls between bands 12 and 13 (tt), 5 and 6 (ss) and 26 and 27 (ff), 2 to 2.4% of band 0's period a code
LADDERS = {
    "tt": ladder(0.2520e-9, 0.0049e-9),
    "ss": ladder(0.2778e-9, 0.0066e-9),
    "ff": ladder(0.2030e-9, 0.0041e-9),
    "bowed": ladder(0.2e-9, 0.001e-9, 0.000025e-9),
    "sagging": ladder(0.15e-9, 0.006e-9, -0.0000225e-9),
}


@pytest.mark.parametrize("name", sorted(LADDERS))
def test_band_search_matches_the_halving_search(name):
    print(f"searching the {name} ladder over targets from 1 to 6 GHz")
    frequency_of = LADDERS[name]
    for target in np.linspace(1e9, 6e9, 301):
        calls = []
        code = ff.nearest_band(lambda k: calls.append(k) or frequency_of(k), target)
        assert code == halving_search(frequency_of, target), target
        # At most four runs more than the bank has bits, 10 on the six-bit bank
        assert len(calls) == len(set(calls)) and len(calls) <= bands.BITS + 4


def test_band_search_needs_three_or_four_runs_on_a_straight_ladder():
    print("counting the runs near 3.2 GHz")
    for name in ("tt", "ss", "ff"):
        calls = []
        ff.nearest_band(lambda k: calls.append(k) or LADDERS[name](k), 3.2e9)
        assert len(calls) <= 4


@pytest.mark.parametrize("below, above", [(3.15e9, 3.26e9), (3.19e9, 3.30e9)])
def test_band_search_picks_the_nearer_of_the_pair(below, above):
    print(f"choosing between {above / 1e9} and {below / 1e9} GHz")
    frequency_of = lambda code: above * 1.03 ** (20 - code) if code <= 20 else below * 1.03 ** (21 - code)
    expected = 21 if abs(below - 3.2e9) < abs(above - 3.2e9) else 20
    assert ff.nearest_band(frequency_of, 3.2e9) == expected


def test_band_search_ends_on_the_end_codes():
    print("searching past both ends of the ladder")
    assert ff.nearest_band(LADDERS["tt"], 20e9) == 0
    assert ff.nearest_band(LADDERS["tt"], 0.5e9) == bands.COUNT - 1


def test_regulator_tones_give_back_a_known_response():
    print("fitting the eleven regulator tones over a settling vl")
    t = run_grid(ff.REGULATOR_SETTLE + ff.REGULATOR_RECORD)
    tones = np.array(ff.REGULATOR_TONES)
    response = 1 / (1 + 1j * tones / 700e6)
    phases = np.linspace(-3, 3, tones.size)
    ffx = 0.5 + tones_of(t, tones, [0.7e-3] * tones.size, phases)
    vl = settling(t) + tones_of(t, tones, 0.7e-3 * np.abs(response), phases + np.angle(response))
    ratio = (ff.tone_phasors(t, vl, tones, ff.REGULATOR_RECORD)
             / ff.tone_phasors(t, ffx, tones, ff.REGULATOR_RECORD))
    assert np.abs(ratio) == pytest.approx(np.abs(response), rel=0.01)
    assert np.angle(ratio) == pytest.approx(np.angle(response), abs=0.01)
