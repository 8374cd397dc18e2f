# Centring path model tests

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from model import bands, bench, blocks, loop, timedomain

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
from model_figures import figures  # noqa: E402

GM, CT, KVT_SHARE = 0.8e-6, 80e-12, 2.0
RAMP = 2e-4


def with_centre(drift=0.0, gm=GM, ct=CT, offset=0.0, kvt_share=KVT_SHARE, table=True):
    params = figures(drift=drift)
    kvt = kvt_share * params["kvco_hz_per_v"]
    params["center"] = {"gm_s": gm, "ct_f": ct, "vt0_v": 0.325, "vt_low_v": 0.10,
                        "vt_high_v": 0.56, "flag_low_v": 0.15, "flag_high_v": 0.51,
                        "offset_v": offset}
    params["bias_filters_s"] = [3.2e-6, 16e-6]
    params["kvt_hz_per_v"] = kvt
    if table:
        params["kvt_temp_hz_per_v"] = {"-40": kvt, "25": kvt, "105": kvt}
        params["kvco_temp_hz_per_v"] = {"-40": params["kvco_hz_per_v"], "25": params["kvco_hz_per_v"],
                                        "105": params["kvco_hz_per_v"]}
    return params


# Linear loop

def test_centring_ugf_of_known_figures():
    print("centring unity-gain frequency against its closed form")
    p = loop.from_measured(with_centre(), 32)
    expected = GM * KVT_SHARE / (2 * math.pi * CT)
    assert loop.centring_ugf(p) == pytest.approx(expected, rel=1e-9)
    doubled = loop.from_measured(with_centre(ct=2 * CT), 32)
    assert loop.centring_ugf(doubled) == pytest.approx(expected / 2, rel=1e-9)


def test_centring_adds_an_integrator_of_the_ring_gain_sign():
    p = loop.from_measured(with_centre(), 32)
    bare = loop.with_options(p, kvt_hz_per_v=0.0)
    s = 2j * math.pi * 100.0
    extra = loop.ring_gain(p, s) - loop.ring_gain(bare, s)
    assert extra == pytest.approx(-p.kvt_hz_per_v * GM / (s * CT), rel=1e-9)


def test_centring_costs_little_phase_at_a_few_khz():
    p = loop.from_measured(with_centre(), 32)
    cost = loop.centring_cost_deg(p)
    assert 0 < cost < 0.5
    fast = loop.from_measured(with_centre(ct=CT / 100), 32)
    assert loop.centring_cost_deg(fast) > 5 * cost


def test_loop_without_centring_figures_is_unchanged():
    p = loop.from_measured(figures(), 32)
    assert p.kvt_hz_per_v == 0.0
    with pytest.raises(ValueError, match="no centring path"):
        loop.centring_ugf(p)


@pytest.mark.parametrize("key, value", [("gm_s", -1e-6), ("ct_f", math.nan), ("gm_s", None)])
def test_garbled_centring_figures_fail(key, value):
    params = with_centre()
    params["center"][key] = value
    with pytest.raises(ValueError):
        loop.from_measured(params, 32)


def test_temperature_table_interpolates_and_holds():
    params = {"k": {"-40": 1.0, "25": 2.0, "105": 4.0}}
    assert loop.temperature_table(params, "k", 65.0) == pytest.approx(3.0)
    assert loop.temperature_table(params, "k", -60.0) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        loop.temperature_table({"k": {"25": 1.0}}, "k", 25.0)
    with pytest.raises(ValueError):
        loop.temperature_table({"k": {"25": 1.0, "105": -1.0}}, "k", 25.0)


# Ramps with the centring path

def test_centring_holds_vc_near_vmid_through_a_ramp_that_leaves_the_window_without_it():
    print("ramp with 20% drift, centring path on and off")
    bare = timedomain.ramp(figures(drift=0.2), 24, -40.0, 105.0, 1e-3)
    centred = timedomain.ramp(with_centre(drift=0.2), 24, -40.0, 105.0, 1e-3)
    assert bare.margin < 0
    assert centred.margin > 0.040
    assert math.isnan(centred.flag_temp)
    assert centred.vt_end < 0.325


def test_centring_drives_vt_up_on_the_cooling_ramp():
    centred = timedomain.ramp(with_centre(drift=0.2), 24, 105.0, -40.0, 1e-3)
    assert centred.margin > 0.040
    assert centred.vt_end > 0.325


def test_swapped_centring_raises_the_flag_and_fails_the_ramp():
    # A negative gm_T cannot be measured, so the swap is given as a rate of the wrong sign
    params = with_centre(drift=0.2)
    model = timedomain.Centre(params)
    model.rate = -model.rate
    flagged = False
    for _ in range(2000):
        flagged = model.integrate(params["vmid_v"] + 0.01, 1e-6)
        if flagged:
            break
    assert flagged and model.vt >= model.flag_high


def test_range_too_small_for_the_drift_raises_the_flag():
    params = with_centre(drift=0.2, kvt_share=0.1)
    result = timedomain.ramp(params, 24, -40.0, 105.0, 1e-3)
    assert not math.isnan(result.flag_temp)
    assert result.margin == pytest.approx(-(timedomain.VC_MAX - timedomain.VC_MIN) / 2)


def test_centring_offset_moves_the_lock_point_by_itself():
    params = with_centre(offset=0.02)
    model = timedomain.Centre(params)
    assert model.integrate(params["vmid_v"] + 0.02, 1e-6) is False
    assert model.vt == pytest.approx(0.325)


def test_out_of_order_range_fails():
    params = with_centre()
    params["center"]["flag_low_v"] = 0.4
    with pytest.raises(ValueError, match="out of order"):
        timedomain.Centre(params)


def test_ramp_phase_margin_is_the_worst_held_point():
    print("phase margin along a ramp against the loop figures at the ramp's ends")
    params = with_centre()
    flat = timedomain.ramp(params, 32, -40.0, 105.0, RAMP)
    assert flat.pm_min_deg == pytest.approx(loop.figures(loop.from_measured(params, 32, flat.code))["pm_deg"],
                                            abs=0.2)

    # A K_VCO that doubles hot lowers the margin, in either ramp direction
    hot = dict(params, kvco_temp_hz_per_v={"-40": 0.5 * params["kvco_hz_per_v"], "25": params["kvco_hz_per_v"],
                                           "105": 2.0 * params["kvco_hz_per_v"]})
    cold = dict(params, kvco_temp_hz_per_v={"-40": 2.0 * params["kvco_hz_per_v"], "25": params["kvco_hz_per_v"],
                                            "105": 0.5 * params["kvco_hz_per_v"]})
    warming = timedomain.ramp(hot, 32, -40.0, 105.0, RAMP)
    cooling = timedomain.ramp(cold, 32, 105.0, -40.0, RAMP)
    assert warming.pm_min_deg < flat.pm_min_deg - 0.5
    assert cooling.pm_min_deg < flat.pm_min_deg - 0.5
    gain = timedomain.linear_at(hot, 32, warming.code, 105.0)
    assert warming.pm_min_deg <= loop.figures(gain)["pm_deg"] + 0.5


# Bench figures

def test_centring_ugf_khz_is_the_highest_over_temperature():
    params = with_centre()
    params["temp_c"] = 25.0
    base = bench.centring_ugf_khz(params)
    assert base == pytest.approx(GM * KVT_SHARE / (2 * math.pi * CT) / 1e3, rel=1e-6)
    params["kvt_temp_hz_per_v"] = dict(params["kvt_temp_hz_per_v"], **{"105": 3 * params["kvt_hz_per_v"]})
    assert bench.centring_ugf_khz(params) == pytest.approx(3 * base, rel=1e-6)


def test_deviation_of_a_committed_set():
    own = {"corner": "tt", "a": 2.0, "table": [1.0, 4.0], "nested": {"x": 10.0}}
    assert bench.deviation_pct(own, {"corner": "tt", "a": 2.0, "table": [1.0, 4.0],
                                     "nested": {"x": 10.0}}) == 0.0
    assert bench.deviation_pct(own, {"a": 2.2, "table": [1.0, 4.0]}) == pytest.approx(10.0)
    assert bench.deviation_pct(own, {"a": 2.0, "table": [1.0, 3.0]}) == pytest.approx(25.0)
    assert bench.deviation_pct(own, {"a": 2.0, "nested": {"x": 5.0}}) == pytest.approx(50.0)


@pytest.mark.parametrize("committed", [{"b": 1.0}, {"table": [1.0]}, {"a": math.nan}])
def test_deviation_of_a_garbled_set_fails(committed):
    with pytest.raises(ValueError):
        bench.deviation_pct({"a": 2.0, "table": [1.0, 4.0]}, committed)


def test_missing_committed_set_gives_no_deviation(tmp_path, capsys):
    assert bench.committed_deviation({"corner": "ss"}, folder=tmp_path) is None
    assert "no committed parameter set" in capsys.readouterr().err


def test_committed_set_of_another_bank_gives_no_deviation(tmp_path, capsys):
    print("a set with the six-bit bank's 64 bands is left out, one of this bank is compared")
    own = {"corner": "tt", "a": 2.0, "band_mid_hz": [3e9] * bands.COUNT}
    (tmp_path / "params_tt.json").write_text(json.dumps({"a": 2.0, "band_mid_hz": [3e9] * 64}))
    assert bench.committed_deviation(own, folder=tmp_path) is None
    assert "holds 64 bands" in capsys.readouterr().err
    (tmp_path / "params_tt.json").write_text(json.dumps({"a": 2.2, "band_mid_hz": [3e9] * bands.COUNT}))
    assert bench.committed_deviation(own, folder=tmp_path) == pytest.approx(10.0)
    (tmp_path / "params_tt.json").write_text(json.dumps({"a": math.nan, "band_mid_hz": [3e9] * bands.COUNT}))
    with pytest.raises(ValueError):
        bench.committed_deviation(own, folder=tmp_path)


# Ring gains by temperature

def test_gains_by_temperature_of_known_runs():
    runs = []
    for f, kvco, kvt in ((2.5e9, 2.0e9, 5e9), (3.0e9, 2.5e9, 6e9), (3.0e9, 2.5e9, 6e9)):
        runs += [f, f + kvco * blocks.KVCO_DELTA, f - kvco * blocks.KVCO_DELTA,
                 f - kvt * blocks.KVT_DELTA, f + kvt * blocks.KVT_DELTA]
    table = blocks.gains_by_temperature((-40.0, 25.0, 25.0), runs)
    assert table["-40"]["kvco_hz_per_v"] == pytest.approx(2.0e9)
    assert table["-40"]["kvt_hz_per_v"] == pytest.approx(5e9)
    assert table["corner"]["f_hz"] == pytest.approx(3.0e9)


def test_gains_by_temperature_refuse_a_wrong_sign_or_short_list():
    runs = [3e9, 2.9e9, 3.1e9, 2.9e9, 3.1e9]
    with pytest.raises(ValueError, match="wrong sign"):
        blocks.gains_by_temperature((25.0,), runs)
    with pytest.raises(ValueError):
        blocks.gains_by_temperature((25.0, 105.0), runs)
    with pytest.raises(ValueError):
        blocks.gains_by_temperature((25.0,), [3e9, np.nan, 3e9, 3e9, 3e9])


def test_temperature_interpolator_at_table_points_and_in_any_key_order():
    table = {"105": 3.0, "-40": 1.0, "25": 2.0}
    at = loop.temperature_interpolator({"k": table}, "k")
    assert at(25.0) == pytest.approx(2.0)
    assert at(105.0) == pytest.approx(3.0)
    assert at(-7.5) == pytest.approx(1.5)
    assert at(200.0) == pytest.approx(3.0)
    with pytest.raises(ValueError, match="garbled"):
        loop.temperature_interpolator({"k": {"25": "x", "105": 1.0}}, "k")


def test_ring_follows_vt_behind_both_filters():
    print("vt step through the bias block's and the fixed source's filters")
    params = with_centre()
    model = timedomain.Centre(params)
    model.rate = 0.0
    model.vt = model.vt0 + 0.1
    model.integrate(params["vmid_v"], 3.2e-6)
    # The pump's copy is one time constant in, the ring much less far behind the slower filter
    assert model.vt_pump - model.vt0 == pytest.approx(0.1 * (1 - math.exp(-1)), rel=1e-9)
    assert 0 < model.vt_ring - model.vt0 < 0.1 * (1 - math.exp(-1)) * (1 - math.exp(-0.2)) * 1.001
    for _ in range(1000):
        model.integrate(params["vmid_v"], 1e-6)
    assert model.vt_ring - model.vt0 == pytest.approx(0.1, rel=1e-3)


@pytest.mark.parametrize("lags", [None, [3.2e-6], [3.2e-6, -1.0], [3.2e-6, math.nan]])
def test_missing_or_garbled_bias_filters_fail(lags):
    params = with_centre()
    if lags is None:
        del params["bias_filters_s"]
    else:
        params["bias_filters_s"] = lags
    with pytest.raises(ValueError, match="bias filter"):
        timedomain.Centre(params)
