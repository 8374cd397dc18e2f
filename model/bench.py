# Loop model bench

import json
import math
import multiprocessing
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from model import bands, bias, blocks, loop, spice, timedomain

ROOT = Path(__file__).resolve().parents[1]
RATIOS = loop.RATIOS
RAMP_SECONDS = 1e-3
RAMPS = ((-40.0, 105.0), (105.0, -40.0))
LOCK_CYCLES = 800

# The loop's crossover, above which the bias block's noise reaches the ring unsuppressed
F_CROSSOVER = 1.9e6


def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(u.ru_utime + u.ru_stime for u in usage)


def feed_forward_residual_db(params, n=32):
    """Ring gain from vc at the reference with feed-forward on, against K_VCO alone.

    Negative is cancellation; positive means the path over-cancels.
    """
    linear = loop.from_measured(params, n)
    s = 2j * math.pi * loop.F_REF
    return float(20 * math.log10(abs(loop.ring_gain(linear, s)) / linear.kvco_hz_per_v))


def ratio_figures(params, n):
    """Every model figure of one ratio."""
    search = timedomain.band_search(params, n)
    margin = timedomain.search_margin_pct(params, n, search.code)
    linear = loop.from_measured(params, n, search.code)
    figures = loop.figures(linear)
    try:
        lock, release = timedomain.lock_time(params, n, search, cycles=LOCK_CYCLES)
        lock_us = lock * 1e6
    except ValueError as error:
        # A loop that does not settle in the run is reported at the run's length
        print(f"  N = {n}: {error}", file=sys.stderr, flush=True)
        lock_us, release = LOCK_CYCLES / timedomain.F_REF * 1e6, None
    ramps = [timedomain.ramp(params, n, start, stop, RAMP_SECONDS) for start, stop in RAMPS]
    worst_ramp = min(ramps, key=lambda item: item.margin)
    ramp_pm = min(r.pm_min_deg for r in ramps)
    cost = loop.centring_cost_deg(linear)
    print(f"  N = {n}: band {search.code} (counts {search.counts}), "
          f"margin {margin:.2f}%, PM {figures['pm_deg']:.1f} deg, "
          f"bandwidth {figures['bw_mhz']:.3f} MHz, crossover {figures['fc_mhz']:.3f} MHz, "
          f"K_VCO {linear.kvco_hz_per_v / 1e9:.3f} GHz/V, lock {lock_us:.3f} us "
          f"(release {release} ring periods), ramp margins "
          + ", ".join(f"{1e3 * r.margin:.1f} mV (band {r.code}, worst at {r.worst_temp:.0f} C, "
                      f"left the window at {r.exit_temp:.0f} C, needs vc = {r.needed_vc:.3f} V "
                      f"at the ramp's end with vt at vt0, flag at {r.flag_temp:.0f} C, "
                      f"vt ends at {r.vt_end:.3f} V)" for r in ramps)
          + f", ramp PM {ramp_pm:.1f} deg, ramp bandwidth "
          f"{min(r.bw_min_mhz for r in ramps):.2f} to {max(r.bw_max_mhz for r in ramps):.2f} MHz, "
          f"centring costs {cost:.2f} deg",
          file=sys.stderr, flush=True)
    return {"pm_deg": figures["pm_deg"], "bw_mhz": figures["bw_mhz"], "ramp_pm_deg": ramp_pm,
            "search_margin_pct": margin, "lock_us": lock_us,
            "ramp_margin_mv": 1e3 * worst_ramp.margin, "end_code": search.end_code,
            "ramp_bw_min_mhz": min(r.bw_min_mhz for r in ramps),
            "ramp_bw_max_mhz": max(r.bw_max_mhz for r in ramps),
            "ramp_need_mv": 1e3 * min(min(r.needed_vc - timedomain.VC_MIN, timedomain.VC_MAX - r.needed_vc)
                                      for r in ramps)}


def current_sensitivity(params):
    """d ln f / d ln I of the ring, from K_vt and the bias copy's slope in vt about vt0."""
    table = params["bias_copy"]
    points = np.asarray(table["vt_v"], dtype=float)
    temps = np.asarray(table["temps_c"], dtype=float)
    amps = np.asarray(table["icp_a"], dtype=float)
    row = [np.interp(params["temp_c"], temps, amps[:, index]) for index in range(points.size)]
    vt0 = float(params["center"]["vt0_v"])
    slope = (row[-1] - row[0]) / (points[-1] - points[0]) / np.interp(vt0, points, row)
    f_band = float(params["band_mid_hz"][params["band_code"]])
    if not slope > 0:
        raise ValueError(f"bias copy does not rise with vt: {slope:.4g} /V")
    return float(params["kvt_hz_per_v"] / f_band / slope)


def bias_jitter_ps(params, n=32, low=1e4, high=5e7):
    """rms jitter from the bias block's current noise through the loop's high-pass, 10 kHz to 50 MHz."""
    noise = params["bias_noise"]
    frequency = np.asarray(noise["frequency_hz"], dtype=float)
    relative = np.asarray(noise["relative_per_rthz"], dtype=float)
    linear = loop.from_measured(params, n)
    error = 1 - loop.closed_loop(linear, frequency)
    transfer = current_sensitivity(params) * error / (2 * np.pi * frequency)
    return 1e12 * bias.jitter_rms(frequency, relative, transfer, low, high)


def centring_ugf_khz(params):
    """Largest unity-gain frequency of the centring loop over the measured temperatures."""
    temps = [float(t) for t in params.get("kvt_temp_hz_per_v", {})] or [params["temp_c"]]
    highest = 0.0
    for temp in temps:
        options = loop.centring_options(params, temp if len(temps) > 1 else None)
        kvco = params["kvco_hz_per_v"]
        if "kvco_temp_hz_per_v" in params:
            kvco *= (loop.temperature_table(params, "kvco_temp_hz_per_v", temp)
                     / loop.temperature_table(params, "kvco_temp_hz_per_v", float(params["temp_c"])))
        ugf = (options["gm_t_s"] * options["kvt_hz_per_v"]) / (2 * math.pi * options["ct_f"] * kvco)
        highest = max(highest, ugf)
    return highest / 1e3


def deviation_pct(own, committed, key="figures"):
    """Largest deviation in percent of the committed figures from the bench's own.

    Numbers, lists and tables present in both are compared; strings are left out.
    """
    if isinstance(own, dict) and isinstance(committed, dict):
        common = [name for name in own if name in committed and not isinstance(own[name], str)]
        if not common:
            raise ValueError(f"{key}: no figures in common")
        found = [deviation_pct(own[name], committed[name], name) for name in common]
        return max(found)
    if isinstance(own, (list, tuple)):
        if not isinstance(committed, (list, tuple)) or len(own) != len(committed) or not own:
            raise ValueError(f"{key}: committed table differs in length")
        return max(deviation_pct(a, b, key) for a, b in zip(own, committed))
    if isinstance(own, bool) or isinstance(committed, bool):
        return 0.0 if own == committed else 100.0
    own, committed = float(own), float(committed)
    if not (math.isfinite(own) and math.isfinite(committed)):
        raise ValueError(f"{key}: figure is not finite")
    if own == 0:
        return 0.0 if committed == 0 else math.inf
    return abs(committed / own - 1) * 100


def committed_deviation(params, folder=ROOT / "rtl" / "models"):
    """Deviation of the committed parameter set for the corner, or None when it is missing or made for another bank."""
    path = folder / f"params_{params['corner']}.json"
    if not path.is_file():
        print(f"no committed parameter set {path.name}, so no deviation is given",
              file=sys.stderr, flush=True)
        return None

    # Skip a set made for a bank of another size, which the logic bench refuses
    committed = json.loads(path.read_text())
    count = len(committed.get("band_mid_hz", []))
    if count != bands.COUNT:
        print(f"committed parameter set {path.name} holds {count} bands, not the bank's {bands.COUNT}, "
              f"so no deviation is given", file=sys.stderr, flush=True)
        return None
    return deviation_pct(params, committed)


def cold_start(params):
    """Power up with vc at ground, the hold wait, search and lock at N = 32."""
    start = timedomain.cold_start(params, 32, vc_start=0.0)
    print(f"  cold start at N = 32: search ends at {start['search_end_us']:.2f} us in band "
          f"{start['code']}, locked at {start['lock_us']:.2f} us", file=sys.stderr, flush=True)
    return start


def run_model(params, workers=spice.WORKERS):
    """Worst figure over the ratios and the ratio that set each.

    The ratios and the cold start run side by side in their own processes.
    """
    context = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(max_workers=workers, mp_context=context) as pool:
        jobs = {n: pool.submit(ratio_figures, params, n) for n in RATIOS}
        starting = pool.submit(cold_start, params)
        by_ratio = {n: job.result() for n, job in jobs.items()}
        start = starting.result()
    rows = {}
    rows["pm_deg"] = loop.worst({n: f["pm_deg"] for n, f in by_ratio.items()})
    rows["bw_mhz"] = loop.worst({n: f["bw_mhz"] for n, f in by_ratio.items()}, target=3.0)
    rows["search_margin_pct"] = loop.worst({n: f["search_margin_pct"] for n, f in by_ratio.items()})
    rows["lock_us"] = loop.worst({n: f["lock_us"] for n, f in by_ratio.items()}, lower_is_worse=False)
    rows["ramp_margin_mv"] = loop.worst({n: f["ramp_margin_mv"] for n, f in by_ratio.items()})
    rows["ramp_need_mv"] = loop.worst({n: f["ramp_need_mv"] for n, f in by_ratio.items()})
    rows["ramp_pm_deg"] = loop.worst({n: f["ramp_pm_deg"] for n, f in by_ratio.items()})
    rows["ramp_bw_min_mhz"] = loop.worst({n: f["ramp_bw_min_mhz"] for n, f in by_ratio.items()})
    rows["ramp_bw_max_mhz"] = loop.worst({n: f["ramp_bw_max_mhz"] for n, f in by_ratio.items()},
                                         lower_is_worse=False)
    end_codes = [n for n, f in by_ratio.items() if f["end_code"]]
    rows["cold_start_us"] = (start["lock_us"], 32)
    return rows, end_codes


def main():
    try:
        corner = spice.Corner.from_env()
        params = blocks.measure_all(corner)
        blocks.write_params(params, corner.workdir / "model_params.json")
        print(f"block figures written to {corner.workdir / 'model_params.json'}",
              file=sys.stderr, flush=True)
        print(f"model at {corner.name}, die ramps over {RAMP_SECONDS * 1e3:g} ms",
              file=sys.stderr, flush=True)
        rows, end_codes = run_model(params)
    except (spice.SimulationError, ValueError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)

    deviation = committed_deviation(params)
    for name, (value, ratio) in rows.items():
        print(f"{name} = {value:.4f}")
        print(f"{name.rsplit('_', 1)[0]}_ratio = {ratio}")
    print(f"end_code_ratios = {len(end_codes)}")
    print(f"icp_up_ua = {params['icp_up_a'] * 1e6:.4f}")
    print(f"icp_dn_ua = {params['icp_dn_a'] * 1e6:.4f}")
    print(f"kvco_ghz_per_v = {params['kvco_hz_per_v'] / 1e9:.4f}")
    print(f"kvl_ghz_per_v = {params['kvl_hz_per_v'] / 1e9:.4f}")
    print(f"kvl_dc_ghz_per_v = {params['kvl_dc_hz_per_v'] / 1e9:.4f}")
    print(f"vl_bias_tau_ns = {params['vl_bias_tau_s'] * 1e9:.1f}")
    print(f"band_n32 = {params['band_code']}")
    print(f"vmid_v = {params['vmid_v']:.5f}")
    print(f"vl_v = {params['vl_v']:.5f}")
    print(f"fldo_mhz = {params['fldo_hz'] / 1e6:.2f}")
    print(f"fldo_static_mhz = {params['fldo_static_hz'] / 1e6:.2f}")
    print(f"ldo_peaking_db = {params['ldo_peaking_db']:.2f}")
    print(f"fhf_mhz = {params['fhf_hz'] / 1e6:.3f}")
    print(f"hold_tau_ns = {params['hold_tau_s'] * 1e9:.1f}")
    temps = params["ring_temp_hz"]
    print(f"ring_drift_pct = {100 * (temps['105'] / temps['-40'] - 1):.2f}")
    for key, value in temps.items():
        print(f"ring_{key.replace('-', 'm')}c_ghz = {value / 1e9:.4f}")
    print(f"ramp_ms = {RAMP_SECONDS * 1e3:g}")
    print(f"ff_residual_db = {feed_forward_residual_db(params):.2f}")
    noise = params["bias_noise"]
    print(f"bias_noise_per_rthz = {bias.worst_above(noise['frequency_hz'], np.asarray(noise['relative_per_rthz']) * noise['current_a'], noise['current_a'], F_CROSSOVER):.4g}")
    print(f"ring_current_sensitivity = {current_sensitivity(params):.3f}")
    print(f"bias_jitter_ps = {bias_jitter_ps(params):.3f}")
    centre = params["center"]
    print(f"center_ugf_khz = {centring_ugf_khz(params):.3f}")
    print(f"center_gm_ns = {centre['gm_s'] * 1e9:.2f}")
    print(f"center_ct_pf = {centre['ct_f'] * 1e12:.2f}")
    print(f"center_vt0_v = {centre['vt0_v']:.4f}")
    print(f"center_vt_low_v = {centre['vt_low_v']:.4f}")
    print(f"center_vt_high_v = {centre['vt_high_v']:.4f}")
    print(f"center_flag_low_v = {centre['flag_low_v']:.4f}")
    print(f"center_flag_high_v = {centre['flag_high_v']:.4f}")
    print(f"center_offset_mv = {centre['offset_v'] * 1e3:.3f}")
    print(f"center_offset_3sigma_mv = {centre['offset_3sigma_v'] * 1e3:.3f}")
    print(f"center_preset_us = {centre['preset_settling_s'] * 1e6:.3f}")
    print(f"center_hold_drift_mv_per_ms = {centre['hold_drift_v_per_s']:.4f}")
    if "kvt_hz_per_v" in params:
        print(f"kvt_ghz_per_v = {params['kvt_hz_per_v'] / 1e9:.4f}")
    if deviation is not None:
        print(f"params_deviation_pct = {deviation:.2f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
