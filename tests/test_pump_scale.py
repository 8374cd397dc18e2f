# Pump current following the bias copy

import json
import math
from pathlib import Path

import pytest

from model import loop

ROOT = Path(__file__).resolve().parents[1]


def params(amps):
    return {"temp_c": 25.0, "center": {"vt0_v": 0.325},
            "bias_copy": {"temps_c": [-40.0, 25.0, 105.0], "vt_v": [0.2, 0.325, 0.5], "icp_a": amps}}


# Rows by temperature, columns by vt; I_CP doubles from 25 to -40 C and halves from 25 to 105 C
TABLE = [[80e-6, 128e-6, 160e-6], [40e-6, 64e-6, 80e-6], [20e-6, 32e-6, 40e-6]]


def test_corner_at_vt0_is_unity():
    scale = loop.pump_interpolator(params(TABLE))
    assert scale() == pytest.approx(1.0)
    assert scale(25.0, 0.325) == pytest.approx(1.0)


def test_temperature_ends_give_the_table_ratio():
    scale = loop.pump_interpolator(params(TABLE))
    assert scale(-40.0) == pytest.approx(2.0)
    assert scale(105.0) == pytest.approx(0.5)


def test_vt_moves_the_current_both_ways():
    scale = loop.pump_interpolator(params(TABLE))
    assert scale(25.0, 0.5) == pytest.approx(80 / 64)
    assert scale(25.0, 0.2) == pytest.approx(40 / 64)
    assert scale(25.0, 0.2) < 1 < scale(25.0, 0.5)


def test_interpolates_linearly_and_holds_at_the_ends():
    scale = loop.pump_interpolator(params(TABLE))
    assert scale(65.0) == pytest.approx(0.5 * (1.0 + 0.5))
    assert scale(150.0) == pytest.approx(0.5)
    assert scale(25.0, 0.7) == pytest.approx(80 / 64)


def test_corner_away_from_25_c_is_its_own_reference():
    table = params(TABLE)
    table["temp_c"] = 105.0
    assert loop.pump_interpolator(table)(-40.0) == pytest.approx(4.0)


def test_without_a_table_the_pump_keeps_its_current():
    assert loop.pump_interpolator({"temp_c": 25.0}) is None
    assert loop.pump_scale({"temp_c": 25.0}, -40.0, 0.2) == 1.0
    assert loop.pump_scale(params(TABLE)) == 1.0


@pytest.mark.parametrize("amps", [
    [[40e-6, 64e-6], [20e-6, 32e-6]],
    [[80e-6, 128e-6, 160e-6], [40e-6, -64e-6, 80e-6], [20e-6, 32e-6, 40e-6]],
    [[80e-6, 128e-6, 160e-6], [40e-6, math.nan, 80e-6], [20e-6, 32e-6, 40e-6]],
])
def test_garbled_tables_fail(amps):
    with pytest.raises(ValueError):
        loop.pump_interpolator(params(amps))


def test_unordered_points_fail():
    table = params(TABLE)
    table["bias_copy"]["vt_v"] = [0.5, 0.325, 0.2]
    with pytest.raises(ValueError):
        loop.pump_interpolator(table)


def test_loop_parameters_follow_the_copy():
    committed = json.loads((ROOT / "rtl" / "models" / "params_tt.json").read_text())
    committed["bias_copy"] = params(TABLE)["bias_copy"]
    committed["center"]["vt0_v"] = 0.325
    own = loop.from_measured(committed, 32).icp_a
    assert loop.from_measured(committed, 32, temp=-40.0).icp_a == pytest.approx(2 * own)
    assert loop.from_measured(committed, 32, temp=105.0, vt=0.5).icp_a == pytest.approx(own * 40 / 64)


def test_ring_gains_go_as_one_over_the_copied_current_away_from_vt0():
    from model import timedomain
    committed = json.loads((ROOT / "rtl" / "models" / "params_tt.json").read_text())
    committed["bias_copy"] = params(TABLE)["bias_copy"]
    committed["center"]["vt0_v"] = 0.325
    committed.pop("kvco_temp_hz_per_v", None)
    code = committed["band_code"]
    base = timedomain.linear_at(committed, 32, code, 25.0, 0.325)
    high = timedomain.linear_at(committed, 32, code, 25.0, 0.5)
    low = timedomain.linear_at(committed, 32, code, 25.0, 0.2)
    # The copy rises 80/64 at the upper point and falls to 40/64 at the lower one
    assert high.icp_a == pytest.approx(base.icp_a * 80 / 64)
    assert high.kvco_hz_per_v == pytest.approx(base.kvco_hz_per_v * 64 / 80)
    assert low.kvco_hz_per_v == pytest.approx(base.kvco_hz_per_v * 64 / 40)
    assert low.kvl_hz_per_v == pytest.approx(base.kvl_hz_per_v * 64 / 40)
    assert high.icp_a * high.kvco_hz_per_v == pytest.approx(base.icp_a * base.kvco_hz_per_v)


def test_band_slope_is_taken_at_the_given_vc():
    import numpy as np
    committed = json.loads((ROOT / "rtl" / "models" / "params_tt.json").read_text())
    code = committed["band_code"]
    curve = loop.band_curve(committed, code)
    reference = np.polyval(np.polyder(curve), committed["vmid_v"])
    for vc in (committed["vc_min_v"] + 0.01, committed["vc_max_v"] - 0.01):
        linear = loop.from_measured(committed, 32, code, vc=vc)
        expected = committed["kvco_hz_per_v"] * np.polyval(np.polyder(curve), vc) / reference
        assert linear.kvco_hz_per_v == pytest.approx(expected, rel=1e-9)
    low = loop.from_measured(committed, 32, code, vc=committed["vc_min_v"] + 0.01).kvco_hz_per_v
    high = loop.from_measured(committed, 32, code, vc=committed["vc_max_v"] - 0.01).kvco_hz_per_v
    assert low != pytest.approx(high, rel=0.05)
