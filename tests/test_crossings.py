# Crossing table tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import crossings

CASES = ROOT / "tests" / "cases" / "crossings"


def test_figures_read_in_order():
    found = crossings.figures((CASES / "ring_bench.log").read_text())
    assert list(found) == ["fmin_ghz", "fmax_ghz", "fvmid_hi_ghz", "max_step_pct", "cpu_s"]
    assert found["fvmid_hi_ghz"] == pytest.approx(3.1653)
    assert found["fmin_ghz"] < found["fmax_ghz"]


def test_rows_keep_status_value_and_limit():
    found = crossings.rows((CASES / "signoff_sim.log").read_text())
    assert found["range_low"] == ("met", 0.8464, "GHz", "at most 1.6")
    assert found["band_overlap"] == ("missed", 0.882, "%", "at least 5")
    assert found["divider_at_fastest_band"] == ("met", 0.0, "", "at most 0")


def test_garbled_row_fails():
    text = (CASES / "signoff_sim.log").read_text().replace("missed on the schematic: 0.882", "missed: n/a")
    with pytest.raises(crossings.CrossingError):
        crossings.rows(text)


def test_missing_output_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.figures("ngspice stopped\n")
    with pytest.raises(crossings.CrossingError):
        crossings.rows("ring ss temp=-40.0: fmin_ghz=0.8464\n")


def test_document_states_a_failed_run():
    good = (crossings.figures((CASES / "ring_bench.log").read_text()),
            crossings.rows((CASES / "signoff_sim.log").read_text()))
    results = {(name, bench): good for name in crossings.CROSSINGS for bench in crossings.BENCHES}
    results["ss_cold", "cp"] = "ss_cold cp: 0 bench logs"
    text = crossings.document(results, dict.fromkeys(crossings.BENCHES, "abc1234"))
    assert "At ss_cold the run gave no figures: ss_cold cp: 0 bench logs" in text
    assert "0.882 % (missed, at least 5)" in text
    assert "from the runs of commit abc1234." in text


def test_document_names_each_bench_commit():
    print("benches run on two commits are named under each bench")
    good = (crossings.figures((CASES / "ring_bench.log").read_text()),
            crossings.rows((CASES / "signoff_sim.log").read_text()))
    results = {(name, bench): good for name in crossings.CROSSINGS for bench in crossings.BENCHES}
    commits = dict.fromkeys(crossings.BENCHES, "abc1234")
    commits["model"] = "def5678"
    text = crossings.document(results, commits)
    assert "from the runs of the commits named under each bench." in text
    model = text.index("model bench (")
    assert text.index("Runs of commit", model) == text.index("Runs of commit def5678.")
    assert text.index("Runs of commit def5678.") > model
    assert text.count("Runs of commit abc1234.") == 3
