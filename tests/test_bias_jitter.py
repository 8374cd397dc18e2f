# Bias noise through the loop

import json
from pathlib import Path

import numpy as np
import pytest

from model import bench

ROOT = Path(__file__).resolve().parents[1]


def params(slope=2.0, density=1e-8, kvt_per_f=1.0):
    committed = json.loads((ROOT / "rtl" / "models" / "params_tt.json").read_text())
    vt0 = committed["center"]["vt0_v"]
    points = [vt0 - 0.1, vt0, vt0 + 0.1]
    row = [64e-6 * (1 + slope * (vt - vt0)) for vt in points]
    committed["bias_copy"] = {"temps_c": [-40.0, 25.0, 105.0], "vt_v": points, "icp_a": [row, row, row]}
    committed["kvt_hz_per_v"] = kvt_per_f * committed["band_mid_hz"][committed["band_code"]]
    frequency = np.geomspace(1e3, 1e8, 101)
    committed["bias_noise"] = {"current_a": 64e-6, "frequency_hz": list(frequency),
                               "relative_per_rthz": [density] * frequency.size}
    return committed


def test_sensitivity_is_frequency_gain_over_current_gain():
    assert bench.current_sensitivity(params(slope=2.0, kvt_per_f=1.0)) == pytest.approx(0.5)
    assert bench.current_sensitivity(params(slope=1.0, kvt_per_f=1.0)) == pytest.approx(1.0)
    assert bench.current_sensitivity(params(slope=2.0, kvt_per_f=0.5)) == pytest.approx(0.25)


def test_sensitivity_refuses_a_falling_copy():
    with pytest.raises(ValueError):
        bench.current_sensitivity(params(slope=-2.0))


def test_jitter_scales_with_density_and_sensitivity():
    base = bench.bias_jitter_ps(params())
    assert base > 0
    assert bench.bias_jitter_ps(params(density=2e-8)) == pytest.approx(2 * base, rel=1e-6)
    assert bench.bias_jitter_ps(params(slope=1.0)) == pytest.approx(2 * base, rel=1e-6)


def test_jitter_of_a_flat_density_above_the_loop():
    # Well above the loop's bandwidth the error transfer is one, so a flat density r gives
    # alpha * r * sqrt(1 / f_low - 1 / f_high) / (2 pi) from f_low up
    p = params(slope=1.0, density=1e-8, kvt_per_f=1.0)
    high_band = bench.bias_jitter_ps(p, low=4e7, high=5e7)
    expected = 1e-8 * np.sqrt(1 / 4e7 - 1 / 5e7) / (2 * np.pi) * 1e12
    assert high_band == pytest.approx(expected, rel=0.05)


def test_missing_noise_fails():
    p = params()
    del p["bias_noise"]
    with pytest.raises(KeyError):
        bench.bias_jitter_ps(p)


def test_gate_gain_is_gate_volts_over_relative_current():
    from model import bias
    # 2 uA of a 64 uA current (1/32) moving the gate by 4 mV gives 0.128 V per unit
    assert bias.gate_per_relative(4e-3, 2e-6, 64e-6) == pytest.approx(0.128)
    assert bias.gate_per_relative(4e-3j, -2e-6, 64e-6) == pytest.approx(0.128)
    assert bias.gate_per_relative(2e-3, 4e-6, 64e-6) == pytest.approx(0.032)


@pytest.mark.parametrize("gate, sense, current", [(4e-3, 0.0, 64e-6), (0.0, 2e-6, 64e-6),
                                                  (4e-3, 2e-6, 0.0), (np.nan, 2e-6, 64e-6)])
def test_gate_gain_without_a_response_fails(gate, sense, current):
    from model import bias
    with pytest.raises(ValueError):
        bias.gate_per_relative(gate, sense, current)
