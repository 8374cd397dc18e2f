#!/usr/bin/env python3
# Model parameter writer

import argparse
import json
import math
import sys
from pathlib import Path

FOLDER = Path(__file__).resolve().parent
ROOT = FOLDER.parents[1]

# Band count of the ring's bank
if str(ROOT) not in sys.path:
    sys.path.append(str(ROOT))
from model.bands import COUNT as BANDS  # noqa: E402

SETS = ("tt", "ss", "ff")

SCALARS = [
    ("temp_c", "TEMP_C"),
    ("vdd_v", "VDD_V"),
    ("icp_up_a", "ICP_UP_A"),
    ("icp_dn_a", "ICP_DN_A"),
    ("kvco_hz_per_v", "KVCO_HZ_PER_V"),
    ("kvl_hz_per_v", "KVL_HZ_PER_V"),
    ("kvt_hz_per_v", "KVT_HZ_PER_V"),
    ("vmid_v", "VMID_V"),
    ("vc_min_v", "VC_MIN_V"),
    ("vc_max_v", "VC_MAX_V"),
    ("fldo_hz", "FLDO_HZ"),
    ("fhf_hz", "FHF_HZ"),
    ("r1_ohm", "R1_OHM"),
    ("c1_f", "C1_F"),
    ("c2_f", "C2_F"),
    ("chf_f", "CHF_F"),
    ("rhf_ohm", "RHF_OHM"),
    ("hold_tau_s", "HOLD_TAU_S"),
    ("vl_v", "VL_V"),
]

CENTER = [
    ("gm_s", "CENTER_GM_S"),
    ("ct_f", "CENTER_CT_F"),
    ("vt_low_v", "VT_LOW_V"),
    ("vt_high_v", "VT_HIGH_V"),
    ("vt0_v", "VT0_V"),
    ("flag_low_v", "FLAG_LOW_V"),
    ("flag_high_v", "FLAG_HIGH_V"),
    ("offset_v", "CENTER_OFFSET_V"),
]

# Die temperatures of the ring's drift table, as the model bench names them
TEMPERATURES = [("-40", -40.0, "RING_COLD_HZ"), ("25", 25.0, "RING_ROOM_HZ"), ("105", 105.0, "RING_HOT_HZ")]

TABLES = [
    ("band_mid_hz", "band_mid_hz"),
    ("band_fast_hz", "band_fast_hz"),
    ("band_slow_hz", "band_slow_hz"),
]

# Centring path until a model-bench run measures it
CENTER_PLACEHOLDER = {
    "gm_s": 2e-7, "ct_f": 5e-11, "vt_low_v": 0.15, "vt_high_v": 0.5, "vt0_v": 0.325,
    "flag_low_v": 0.2, "flag_high_v": 0.45, "offset_v": 0.0,
}
KVT_PLACEHOLDER = 4e9


def nominal():
    """Typical corner from the architecture's nominal values.

    These are the architecture's figures and the band ends of the README's
    results table at tt, not values measured by a bench. The model bench
    writes one JSON a corner from its block runs instead.
    """
    kvco = 2.6e9
    vmid, vc_min, vc_max = 0.325, 0.26, 0.39

    # Band ends from the results table at tt (0.997 GHz at 0.39 V, 3.710 GHz at 0.26 V)
    gain = kvco / 3.2e9
    top = 3.710e9 / (1 + gain * (vmid - vc_min))
    bottom = 0.997e9 / (1 - gain * (vc_max - vmid))

    # Spread the steps like a weighted bank, largest step well under 4%
    weights = [1 + 0.25 * math.cos(2 * math.pi * k / 16) for k in range(BANDS - 1)]
    total = math.log(top / bottom)
    scale = total / sum(weights)
    mid = [top]
    for weight in weights:
        mid.append(mid[-1] / math.exp(scale * weight))

    # Drift of the architecture's band 16 at tt (2.54, 2.95, 3.64 GHz), moved to the reference band
    reference = mid[reference_band(mid)]
    ring_temp = {key: reference * f / 2.95e9 for key, f in (("-40", 2.54e9), ("25", 2.95e9), ("105", 3.64e9))}

    fast = [f * (1 + gain * (vmid - vc_min)) for f in mid]
    slow = [f * (1 - gain * (vc_max - vmid)) for f in mid]
    return {
        "corner": "tt",
        "source": "the architecture's nominal values, not a bench's",
        "temp_c": 25.0,
        "vdd_v": 0.7,
        "icp_up_a": 16e-6,
        "icp_dn_a": 16e-6,
        "kvco_hz_per_v": kvco,
        "kvl_hz_per_v": kvco,
        "kvt_hz_per_v": KVT_PLACEHOLDER,
        "vmid_v": vmid,
        "vc_min_v": vc_min,
        "vc_max_v": vc_max,
        "band_mid_hz": mid,
        "band_fast_hz": fast,
        "band_slow_hz": slow,
        "ring_temp_hz": ring_temp,
        "center": dict(CENTER_PLACEHOLDER),
        "fldo_hz": 700e6,
        "fhf_hz": 14.3e6,
        "r1_ohm": 7.5e3,
        "c1_f": 60e-12,
        "c2_f": 0.4e-12,
        "chf_f": 0.8e-12,
        "rhf_ohm": 13.9e3,
        "hold_tau_s": 1.5e-6,
        "vl_v": 0.55,
    }


def reference_band(band_mid):
    """Band nearest 3.2 GHz at vmid, which the vl and vt gains refer to."""
    return min(range(len(band_mid)), key=lambda code: abs(band_mid[code] - 3.2e9))


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def ring_temperature_hz(params, temp_c):
    """Reference band's frequency at vmid at a die temperature, linear between the table's points."""
    points = [(temp, params["ring_temp_hz"][key]) for key, temp, _ in TEMPERATURES]
    if not points[0][0] <= temp_c <= points[-1][0]:
        raise ValueError(f"temperature {temp_c} C outside the ring's drift table")
    for (t0, f0), (t1, f1) in zip(points, points[1:]):
        if temp_c <= t1:
            return f0 + (f1 - f0) * (temp_c - t0) / (t1 - t0)
    return points[-1][1]


def check(params):
    """Refuse a corner with a missing, garbled or disordered entry."""
    missing = [key for key, _ in SCALARS + TABLES if key not in params]
    missing += [key for key in ("corner", "ring_temp_hz", "center") if key not in params]
    if missing:
        raise ValueError(f"missing keys: {', '.join(missing)}")
    if params["corner"] not in SETS:
        raise ValueError(f"corner: one of {', '.join(SETS)} needed ({params['corner']!r})")
    for key, _ in SCALARS:
        if not finite(params[key]):
            raise ValueError(f"{key}: not a finite number ({params[key]!r})")
    for key, _ in TABLES:
        table = params[key]
        if not isinstance(table, list):
            raise ValueError(f"{key}: a list of {BANDS} frequencies needed")
        if len(table) != BANDS:
            raise ValueError(f"{key}: {len(table)} bands, but the bank has {BANDS}. "
                             "Make the set again from a model-bench run of this bank.")
        if any(not (finite(f) and f > 0) for f in table):
            raise ValueError(f"{key}: {BANDS} positive frequencies needed")
        if table[0] <= table[-1]:
            raise ValueError(f"{key}: band 0 must be the fastest")
    if not params["vc_min_v"] < params["vmid_v"] < params["vc_max_v"]:
        raise ValueError("vmid_v is not inside the control window")
    for fast, mid, slow in zip(params["band_fast_hz"], params["band_mid_hz"], params["band_slow_hz"]):
        if not fast > mid > slow:
            raise ValueError("a band is not fastest at vc_min and slowest at vc_max")
    check_centring(params)


def check_centring(params):
    """Refuse a centring path or ring drift table that the models cannot use."""
    if not params["kvt_hz_per_v"] > 0:
        raise ValueError("kvt_hz_per_v: the ring must speed up as vt rises")

    center = params["center"]
    if not isinstance(center, dict):
        raise ValueError("center: a table of the centring path's figures needed")
    missing = [key for key, _ in CENTER if key not in center]
    if missing:
        raise ValueError(f"center: missing keys: {', '.join(missing)}")
    for key, _ in CENTER:
        if not finite(center[key]):
            raise ValueError(f"center {key}: not a finite number ({center[key]!r})")
    for key in ("gm_s", "ct_f"):
        if not center[key] > 0:
            raise ValueError(f"center {key}: must be positive")
    if not center["vt_low_v"] < center["flag_low_v"] < center["vt0_v"] < center["flag_high_v"] < center["vt_high_v"]:
        raise ValueError("center: vt_low < flag_low < vt0 < flag_high < vt_high needed")

    table = params["ring_temp_hz"]
    keys = [key for key, _, _ in TEMPERATURES]
    if not isinstance(table, dict) or sorted(table) != sorted(keys):
        raise ValueError(f"ring_temp_hz: the temperatures {', '.join(keys)} needed")
    for key in keys:
        if not (finite(table[key]) and table[key] > 0):
            raise ValueError(f"ring_temp_hz {key}: a positive frequency needed ({table[key]!r})")

    # The table's band at the corner's own temperature is the band table's reference band
    reference = params["band_mid_hz"][reference_band(params["band_mid_hz"])]
    own = ring_temperature_hz(params, params["temp_c"])
    if abs(own / reference - 1) > 0.02:
        raise ValueError(f"ring_temp_hz gives {own / 1e9:.4f} GHz at {params['temp_c']:g} C, "
                         f"against {reference / 1e9:.4f} GHz in the band table")


def from_run(run, description):
    """One committed set from a model-bench run, with placeholders where the run measured nothing."""
    placeholders = []
    center = run.get("center")
    if center is None:
        center = dict(CENTER_PLACEHOLDER)
        placeholders.append("center")
    kvt = run.get("kvt_hz_per_v")
    if kvt is None:
        kvt = KVT_PLACEHOLDER
        placeholders.append("kvt_hz_per_v")
    source = f"model bench run: {description}"
    if placeholders:
        source += (f"; {' and '.join(placeholders)} are placeholders, not yet measured, "
                   "because the block is not built")
    params = {"corner": run.get("corner"), "source": source}
    params.update({key: value for key, value in run.items() if key not in params})
    params["center"] = center
    params["kvt_hz_per_v"] = kvt
    check(params)
    return params


def set_choice(values, form):
    """Expression that picks one value a set by the set chosen at run time."""
    *others, last = values
    parts = [f"PARAMS_SET == {index} ? {form(value)} : " for index, value in enumerate(others)]
    return "".join(parts) + form(last)


def number(value):
    return f"{float(value):.6e}"


def table_function(name, tables):
    """Table of one set and code, kept out of line in Verilator, and its lookup in the chosen set."""
    lines = [f"function automatic real {name}_of(input int set, input int code);",
             "  /*verilator no_inline_task*/",
             "  case (set)"]
    for index, values in enumerate(tables):
        label = f"{index}" if index < len(tables) - 1 else "default"
        lines.append(f"    {label}:")
        lines.append("      case (code)")
        for code, value in enumerate(values):
            lines.append(f"        {code}: return {number(value)};")
        lines.append(f"        default: return {number(values[-1])};")
        lines.append("      endcase")
    lines += ["  endcase", "endfunction", "",
              f"function automatic real {name}(input int code);",
              f"  return {name}_of(PARAMS_SET, code);",
              "endfunction"]
    return lines


def render(sets):
    """Include of every set, the set chosen at run time with +params=NAME (the first by default)."""
    names = [name for name, _, _ in sets]
    lines = ["// Tomrel model parameters",
             f"// Generated by rtl/models/write_params.py from {', '.join(file for _, _, file in sets)}."]
    for name, params, _ in sets:
        lines.append(f"// {name}: {params.get('source', 'no source given')}.")
    lines += ["// Do not edit: rerun the script instead.", ""]

    # Choose the set from the plusarg
    lines += ["localparam int PARAMS_SETS = %d;" % len(sets),
              f"localparam int BAND_COUNT = {BANDS};", "",
              f"// Set chosen with +params=NAME, {names[0]} when none is given",
              "function automatic int params_set();",
              "  string name;",
              "  if (!$value$plusargs(\"params=%s\", name))",
              f"    name = \"{names[0]}\";"]
    for index, name in enumerate(names):
        lines.append(f"  {'if' if index == 0 else 'else if'} (name == \"{name}\") return {index};")
    lines += ["  return -1;", "endfunction", "",
              "function automatic string params_name();",
              "  case (params_set())"]
    for index, name in enumerate(names):
        lines.append(f"    {index}: return \"{name}\";")
    lines += ["    default: return \"unknown\";", "  endcase", "endfunction", "",
              "int PARAMS_SET = params_set();", "",
              "// Each value asks for the set itself, because the order of static",
              "// initialisation is not defined"]

    def scalar(name, values, form=number, kind="real"):
        choice = set_choice(values, form).replace("PARAMS_SET", "params_set()")
        lines.append(f"{kind} {name} = {choice};")

    all_params = [params for _, params, _ in sets]
    for key, name in SCALARS:
        scalar(name, [params[key] for params in all_params])
    for key, name in CENTER:
        scalar(name, [params["center"][key] for params in all_params])
    for key, _, name in TEMPERATURES:
        scalar(name, [params["ring_temp_hz"][key] for params in all_params])

    # Hold path resistance that gives the hold time constant on C1 and C2
    scalar("RHOLD_OHM", [max(p["hold_tau_s"] / (p["c1_f"] + p["c2_f"]) - p["r1_ohm"], 100.0) for p in all_params])

    # Band nearest 3.2 GHz at vmid, which the vl and vt gains refer to
    scalar("REF_BAND", [reference_band(p["band_mid_hz"]) for p in all_params], form=str, kind="int")
    lines.append("")
    for key, name in TABLES:
        lines += table_function(name, [params[key] for params in all_params])
        lines.append("")
    return "\n".join(lines)


def load(path):
    """Read and check one committed set."""
    params = json.loads(Path(path).read_text())
    try:
        check(params)
    except ValueError as error:
        raise ValueError(f"{Path(path).name}: {error}") from error
    return params


def committed_sets(folder=FOLDER):
    sets = []
    for name in SETS:
        params = load(folder / f"params_{name}.json")
        if params["corner"] != name:
            raise ValueError(f"params_{name}.json holds corner {params['corner']}")
        sets.append((name, params, f"params_{name}.json"))
    return sets


def main(argv):
    parser = argparse.ArgumentParser(description="Write the real-number models' parameter sets and their include.")
    commands = parser.add_subparsers(dest="command", required=True)
    include = commands.add_parser("include", help="render the committed tt, ss and ff sets into tomrel_params.svh")
    include.add_argument("--out", type=Path, default=FOLDER / "tomrel_params.svh")
    run = commands.add_parser("from-run", help="make one committed set from a model-bench model_params.json")
    run.add_argument("run_json", type=Path)
    run.add_argument("out_json", type=Path)
    run.add_argument("--run", required=True, help="the run's commit and command, written into the set's source")
    nominal_set = commands.add_parser("nominal", help="write the architecture's nominal values as a set")
    nominal_set.add_argument("out_json", type=Path)
    options = parser.parse_args(argv[1:])

    try:
        if options.command == "include":
            sets = committed_sets()
            options.out.write_text(render(sets))
            print(f"wrote {options.out} from {', '.join(file for _, _, file in sets)}")
        elif options.command == "from-run":
            print(f"reading {options.run_json}")
            params = from_run(json.loads(options.run_json.read_text()), options.run)
            options.out_json.write_text(json.dumps(params, indent=1) + "\n")
            print(f"wrote {options.out_json} (corner {params['corner']})")
        else:
            params = nominal()
            check(params)
            options.out_json.write_text(json.dumps(params, indent=1) + "\n")
            print(f"wrote {options.out_json} (architecture's nominal values)")
    except (OSError, ValueError) as error:
        print(f"write_params: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
