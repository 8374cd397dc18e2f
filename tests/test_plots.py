# Datasheet plot and bench table tests

import importlib.util
import json
import struct
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


def bench_module(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


ring = bench_module("ring")
loop_bench = bench_module("loop")

from model import bench, blocks, loop, plots, tables, timedomain  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
from model_figures import figures  # noqa: E402

VMID = 0.3314


def tuning_table():
    """Bands 3.6% apart, each 20% faster at 0.26 V and 10% slower at 0.39 V than at vmid."""
    table = {}
    for code in ring.CODES:
        mid = 3.9e9 / (1 + 0.0357 * code)
        table[code, ring.VC_FAST] = 1.2 * mid
        table[code, VMID] = mid
        table[code, ring.VC_SLOW] = 0.9 * mid
    return table


def phase_errors():
    times = 3e-9 + np.arange(10) * 1e-8
    errors = np.array([-14.0, -13.5, -13.9, -14.1, -14.0, 36.0, 20.1, 8.3, 1.2, -4.0]) * 1e-12
    early = np.where(np.arange(10) >= 5, 50e-12, 0.0)
    return times, errors, early


def with_centre(params):
    params = dict(params)
    params["center"] = {"gm_s": 0.8e-6, "ct_f": 80e-12, "vt0_v": 0.325, "vt_low_v": 0.10,
                        "vt_high_v": 0.56, "flag_low_v": 0.15, "flag_high_v": 0.51, "offset_v": 0.0}
    params["bias_filters_s"] = [3.2e-6, 16e-6]
    params["kvt_hz_per_v"] = 2 * params["kvco_hz_per_v"]
    return params


FF_LOG = """band 4: 3.2064 GHz, vc 0.3314 V
band = 4
cancel_db = 17.53
cancel_50_db = 11.05
cancel_100_db = 17.53
cancel_200_db = 23.83
cpu_s = 438.3
"""


def write_noise(path):
    frequency = np.geomspace(1e4, 1e8, 9)
    flicker = -60 - 30 * np.log10(frequency / 1e4)
    thermal = -100 - 20 * np.log10(frequency / 1e4)
    total = 10 * np.log10(10 ** (flicker / 10) + 10 ** (thermal / 10))
    tables.write_table(path, ("frequency_hz", "ring", "bias", "total"),
                       zip(frequency, flicker, thermal, total))


def synthetic_run(folder, noise=True):
    """A run folder at tt with every file the plots read."""
    run = folder / "spec"
    for bench_name in ("ring", "loop", "model", "ff"):
        (run / bench_name / "tt").mkdir(parents=True)
    ring.write_tuning(SimpleNamespace(workdir=run / "ring" / "tt"), VMID, tuning_table())
    times, errors, early = phase_errors()
    for name, file in (("settling", loop_bench.SETTLE_FILE), ("transistor", loop_bench.TRANSISTOR_FILE)):
        (run / "loop" / "tt" / name).mkdir()
        loop_bench.write_errors(run / "loop" / "tt" / name / file, times, errors,
                                early if name == "transistor" else None)
    (run / "model" / "tt" / "model_params.json").write_text(json.dumps(with_centre(figures())))
    (run / "ff" / "tt" / "command.log").write_text(FF_LOG)
    if noise:
        (run / "noise" / "tt").mkdir(parents=True)
        write_noise(run / "noise" / "tt" / "phase_noise.csv")
    return run


def png_size_and_text(path):
    """Width, height and text chunks of a PNG."""
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = struct.unpack(">II", data[16:24])
    texts, offset = {}, 8
    while offset < len(data):
        length = struct.unpack(">I", data[offset:offset + 4])[0]
        kind = data[offset + 4:offset + 8]
        if kind == b"tEXt":
            key, value = data[offset + 8:offset + 8 + length].split(b"\0", 1)
            texts[key.decode()] = value.decode("latin-1")
        offset += 12 + length
    return width, height, texts


# Bench tables

def test_tuning_table_reads_back_equal(tmp_path):
    print("ring bench tuning table")
    table = tuning_table()
    ring.write_tuning(SimpleNamespace(workdir=tmp_path), VMID, table)
    curves = plots.read_tuning(tmp_path / ring.TUNING_FILE)
    assert sorted(curves) == list(ring.CODES)
    for code, points in curves.items():
        assert [vc for vc, _ in points] == [ring.VC_FAST, VMID, ring.VC_SLOW]
        assert [frequency for _, frequency in points] == [table[code, vc] for vc, _ in points]
    assert curves[0][0][1] == pytest.approx(4.68e9)


def test_phase_errors_read_back_equal_in_ps(tmp_path):
    print("loop bench phase error table")
    times, errors, early = phase_errors()
    path = tmp_path / "errors.csv"
    loop_bench.write_errors(path, times, errors, early)
    columns = plots.read_errors(path)
    assert list(columns["cycle"]) == list(range(10))
    assert list(columns["time_s"]) == list(times)
    assert columns["error_ps"][0] == pytest.approx(-14.0)
    assert columns["error_ps"][5] == pytest.approx(36.0)
    assert list(columns["reference_early_ps"]) == pytest.approx([0] * 5 + [50] * 5)


def test_a_missing_table_fails_naming_it(tmp_path):
    for reader in (plots.read_tuning, plots.read_errors, plots.read_phase_noise, plots.read_cancellation,
                   plots.read_params):
        with pytest.raises(ValueError, match="nothing.csv"):
            reader(tmp_path / "nothing.csv")


@pytest.mark.parametrize("text", [
    "",
    "band,vc_v,frequency_hz\n",
    "band,vc_v\n0,0.26\n",
    "band,vc_v,frequency_hz\n0,0.26,3.2e9\n0,0.39,oops\n",
    "band,vc_v,frequency_hz\n0,0.26,3.2e9\n0,0.39\n",
    "band,vc_v,frequency_hz\n0,0.26,3.2e9\n0,0.39,nan\n",
    "band,vc_v,frequency_hz\n0,0.26,3.2e9\n0,0.39,-2.9e9\n",
    "band,vc_v,frequency_hz\n0,0.26,3.2e9\n0,0.39,2.9e9\n1,0.26,3.1e9\n",
    "band,vc_v,frequency_hz\n0.5,0.26,3.2e9\n0.5,0.39,2.9e9\n",
])
def test_a_garbled_tuning_table_fails(tmp_path, text):
    path = tmp_path / "tuning.csv"
    path.write_text(text)
    with pytest.raises(ValueError, match="tuning.csv"):
        plots.read_tuning(path)


@pytest.mark.parametrize("text", [
    "cycle,time_s,error_ps\n0,3e-9,1.0\n2,2.3e-8,1.0\n",
    "cycle,time_s,error_ps\n0,3e-9,1.0\n1,3e-9,1.0\n",
    "cycle,error_ps\n0,1.0\n",
    "cycle,time_s,error_ps\n0,3e-9,\n",
])
def test_a_garbled_error_table_fails(tmp_path, text):
    path = tmp_path / "errors.csv"
    path.write_text(text)
    with pytest.raises(ValueError, match="errors.csv"):
        plots.read_errors(path)


def test_measured_cancellation_is_read_by_tone(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(FF_LOG)
    assert plots.read_cancellation(path) == {50e6: 11.05, 100e6: 17.53, 200e6: 23.83}
    path.write_text(FF_LOG.replace("cancel_db = 17.53\n", ""))
    with pytest.raises(ValueError, match="cancel_db"):
        plots.read_cancellation(path)


def test_phase_noise_needs_its_total_and_a_source(tmp_path):
    path = tmp_path / "phase_noise.csv"
    write_noise(path)
    frequency, sources = plots.read_phase_noise(path)
    assert list(sources) == ["ring", "bias", "total"]
    assert sources["ring"][0] == pytest.approx(-60.0)
    path.write_text("frequency_hz,ring\n1e4,-60\n")
    with pytest.raises(ValueError, match="total"):
        plots.read_phase_noise(path)
    path.write_text("frequency_hz,total\n1e4,-60\n")
    with pytest.raises(ValueError, match="source"):
        plots.read_phase_noise(path)


# Model curves

def test_ramp_trace_leaves_the_result_unchanged():
    print("ramp trace")
    values = figures(drift=0.03)
    plain = timedomain.ramp(values, 32, -40, 105, 20e-6)
    result, trace = timedomain.ramp(values, 32, -40, 105, 20e-6, keep_trace=True)
    assert result == plain
    assert len(trace.temp) == len(trace.ref) == len(trace.vc)
    assert trace.temp[0] == -40 and trace.temp[-1] == pytest.approx(105)
    assert np.all(np.diff(trace.temp) >= 0)


def test_ramp_without_drift_keeps_vc_at_its_lock_point(monkeypatch):
    values = figures(drift=0.0)
    monkeypatch.setattr(bench, "RAMP_SECONDS", 20e-6)
    traces = plots.ramp_traces(values)
    assert [(start, stop) for start, stop, *_ in traces] == list(bench.RAMPS)
    for start, stop, temp, vc, vt in traces:
        code = timedomain.ramp(values, 32, start, stop, 20e-6).code
        assert temp[0] == start and temp[-1] == pytest.approx(stop)
        assert np.max(np.abs(vc - loop.lock_point(values, code, 32 * timedomain.F_REF))) < 2e-3
        assert vt is None


def test_cancellation_of_known_figures():
    print("feed-forward cancellation against frequency")
    frequency = np.array([1e6, 100e6])
    half = plots.cancellation_db(figures(kvl_share=0.5), frequency)
    assert abs(half[0]) < 0.5
    assert 5.0 < half[1] < 7.0
    assert plots.cancellation_db(figures(kvl_share=1.0), frequency)[1] > 15.0


# Whole script

def test_plots_of_a_synthetic_run(tmp_path, monkeypatch, capsys):
    print("plots of a synthetic run")
    monkeypatch.setattr(bench, "RAMP_SECONDS", 20e-6)
    run = synthetic_run(tmp_path)
    written = plots.make_plots(run, tmp_path / "plots", corners=("tt",))
    names = sorted(path.name for path in written)
    assert names == ["cancellation.png", "lock.png", "phase_noise_tt.png", "ramp_tt.png", "tuning_tt.png"]
    for path in written:
        width, height, texts = png_size_and_text(path)
        assert (width, height) == (640, 420)
        assert texts["Description"] == f"Generated by make plots from the run in {run}"


def test_a_run_without_the_noise_bench_skips_its_plot_aloud(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bench, "RAMP_SECONDS", 20e-6)
    run = synthetic_run(tmp_path, noise=False)
    written = plots.make_plots(run, tmp_path / "plots", corners=("tt",), plots=("noise", "tuning"),
                               name="development run of commit abc1234 at tt")
    assert [path.name for path in written] == ["tuning_tt.png"]
    description = png_size_and_text(written[0])[2]["Description"]
    assert description == f"Generated by make plots from development run of commit abc1234 at tt, in {run}"
    assert "no noise bench folder" in capsys.readouterr().out


@pytest.mark.parametrize("missing", [("ring", "tt", "tuning.csv"), ("loop", "tt", "settling", "settle_errors.csv"),
                                     ("loop", "tt", "transistor", "transistor_errors.csv"),
                                     ("model", "tt", "model_params.json"), ("ff", "tt", "command.log"),
                                     ("noise", "tt", "phase_noise.csv")])
def test_a_missing_input_fails_the_script(tmp_path, monkeypatch, capsys, missing):
    monkeypatch.setattr(bench, "RAMP_SECONDS", 20e-6)
    run = synthetic_run(tmp_path)
    run.joinpath(*missing).unlink()
    status = plots.main(["--run", str(run), "--out", str(tmp_path / "plots"), "--corners", "tt"])
    assert status == 1
    assert str(run.joinpath(*missing)) in capsys.readouterr().err


def test_a_corner_missing_from_the_run_fails(tmp_path, monkeypatch, capsys):
    run = synthetic_run(tmp_path)
    status = plots.main(["--run", str(run), "--out", str(tmp_path / "plots"), "--plots", "tuning"])
    assert status == 1
    assert str(run / "ring" / "ss" / "tuning.csv") in capsys.readouterr().err


def square(edges, times, vdd):
    """A clock with 20 ps rising edges at edges and 50% duty, sampled at times."""
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge - 10e-12, 0.0), (edge + 10e-12, vdd),
                   (edge + 5e-9 - 10e-12, vdd), (edge + 5e-9 + 10e-12, 0.0)]
    when, level = zip(*points)
    return np.interp(times, when, level)


def test_the_settling_run_writes_its_phase_errors(tmp_path, monkeypatch):
    print("settling run's phase error table")
    monkeypatch.setattr(blocks, "filter_values", lambda corner: {"r1": 7.5e3, "c1": 60e-12})
    ref = loop_bench.FIRST_FB + loop_bench.SETTLE_STEP + np.arange(40) * 1e-8
    lag = 50e-12 * 0.8 ** np.arange(40) - 14e-12
    fb = ref + lag
    times = np.unique(np.concatenate([np.arange(0, ref[-1] + 6e-9, 1e-9), ref - 10e-12, ref + 10e-12,
                                      fb - 10e-12, fb + 10e-12]))
    columns = {"time": times, "v(refclk)": square(ref, times, 0.7), "v(fbclk)": square(fb, times, 0.7)}
    fake = SimpleNamespace(corner=SimpleNamespace(workdir=tmp_path, vdd=0.7), top=loop_bench.Top(),
                           fitted_params=loop_bench.Loop.fitted_params,
                           simulate=lambda *args, **options: (columns, {"xpll.vc": 0.33}))
    fit = {key: 1.0 for key in ("f0", "vc0", "kvc", "kvc2", "kvl", "i0", "gvc", "gvl")}
    errors, _, _ = loop_bench.Loop.settle(fake, 6, fit, 1e-15, 0.52)
    table = plots.read_errors(tmp_path / loop_bench.SETTLE_FILE)
    assert table["error_ps"] == pytest.approx(errors * 1e12)
    assert table["error_ps"][:3] == pytest.approx(lag[:3] * 1e12, abs=1e-3)
    assert table["time_s"] == pytest.approx(ref, abs=1e-15)
