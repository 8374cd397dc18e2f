# Start state of the whole transistor loop

import importlib.util
from pathlib import Path

import pytest

from model import spice

spec = importlib.util.spec_from_file_location(
    "loop_bench", Path(__file__).resolve().parents[1] / "benches" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)

SETTLED = {"xpll.vc": 0.3280, loop.FILTER_C1: 0.3281, "xpll.ffx": 0.5499, "xpll.vl0": 0.5502}


def ring_state(vc, forced, ffx, vl0=0.5500):
    return {"xpll.vc": vc, loop.OPEN_C1: forced, "xpll.ffx": ffx, "xpll.vl0": vl0,
            "xpll.vl": 0.5695, "xpll.xvco.fgate": 0.2740}


@pytest.mark.parametrize("kick", [-0.0005, 0.0012])
def test_vc_keeps_the_ring_kickback(kick):
    print(f"checking a ring kickback of {kick * 1e3:+.1f} mV on vc")
    ic = loop.kicked_start(ring_state(0.3270 + kick, 0.3270, 0.5500), SETTLED)
    assert ic["xpll.vc"] == pytest.approx(0.3280 + kick, abs=1e-9)
    assert ic[loop.FILTER_C1] == pytest.approx(0.3281, abs=1e-9)


@pytest.mark.parametrize("ring_ffx", [0.5494, 0.5507])
def test_ffx_is_the_open_ring_own(ring_ffx):
    print(f"checking ffx from a ring value of {ring_ffx:.4f} V")
    ic = loop.kicked_start(ring_state(0.3270, 0.3270, ring_ffx), SETTLED)
    # settled ffx sits 0.3 mV under its own vl0, which the ring's value already carries
    assert ic["xpll.ffx"] == pytest.approx(ring_ffx, abs=1e-9)
    assert ic["xpll.vl0"] == pytest.approx(0.5500, abs=1e-9)


def test_ring_nodes_are_kept_and_the_forced_node_dropped():
    print("checking the ring's own nodes")
    ic = loop.kicked_start(ring_state(0.3270, 0.3270, 0.5500), SETTLED)
    assert ic["xpll.xvco.fgate"] == 0.2740
    assert ic["xpll.vl"] == 0.5695
    assert loop.OPEN_C1 not in ic


@pytest.mark.parametrize("missing", ["xpll.vc", loop.FILTER_C1])
def test_missing_settled_node_fails(missing):
    print(f"checking a settled state without {missing}")
    settled = {net: value for net, value in SETTLED.items() if net != missing}
    with pytest.raises(spice.SimulationError):
        loop.kicked_start(ring_state(0.3270, 0.3270, 0.5500), settled)


def test_ring_state_without_its_forced_vc_fails():
    print("checking a ring state without its forced vc")
    state = ring_state(0.3270, 0.3270, 0.5500)
    del state[loop.OPEN_C1]
    with pytest.raises(spice.SimulationError):
        loop.kicked_start(state, SETTLED)
