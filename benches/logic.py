#!/usr/bin/env python3
# Logic bench in Verilator and Icarus

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
MODELS = RTL / "models"
TB = ROOT / "tb"

sys.path.insert(0, str(MODELS))
import write_params  # noqa: E402

MODEL_FILES = [
    "tomrel_check_pkg.sv",
    "tomrel_params_pkg.sv",
    "pfd_model.sv",
    "cp_model.sv",
    "lpf_model.sv",
    "ldo_model.sv",
    "center_model.sv",
    "vco_model.sv",
    "prescaler_model.sv",
    "counter_model.sv",
    "obuf_model.sv",
    "tomrel_pll_model.sv",
]
RTL_FILES = [
    "tomrel_fbcount.sv",
    "tomrel_lockdet.sv",
    "tomrel_seq.sv",
    "tomrel_regs.sv",
    "tomrel_logic.sv",
]

# Cases that fail on a measured parameter set, kept in and run as listed
# misses. Their failed checks are printed as listed_miss_checks and do not
# count in failures; the reasons stand in the sign-off's pending list.
LISTED_MISSES = set()

# Case name and its plusargs. The ramps run 1 ms of model time, so their
# filter takes 2 ns steps and their regulator 1 ns, instead of 0.5 ns; the
# lock at N = 28 on the ff set ends 2.1 ps from the reference with either.
CASES = [
    ("lock_n16", []),
    ("lock_n20", []),
    ("lock_n24", []),
    ("lock_n28", []),
    ("lock_n32", []),
    ("no_band_slow", []),
    ("no_band_fast", []),
    ("end_out_1pct", []),
    ("end_out_3pct", []),
    ("end_in_3pct", []),
    ("end_in_slow", []),
    ("end_out_slow", []),
    ("end_early_lol", []),
    ("drift_1pct", []),
    ("drift_3pct", []),
    ("slip_ahead", []),
    ("slip_behind", []),
    ("slip_relock", []),
    ("ratio_refused", []),
    ("ff_toggle", []),
    ("oe_before_lock", []),
    ("reset_search", []),
    ("band_override", []),
    ("cold_start", ["+cold"]),
    ("cold_start_high", ["+cold", "+vc_start=0.6"]),
    ("ramp_cold_hot", ["+step_ns=2"]),
    ("ramp_hot_cold", ["+step_ns=2"]),
    ("range_low", []),
    ("range_high", []),
]

CASE_LINE = re.compile(r"^CASE (\S+) checks=(\d+) failures=(\d+)", re.M)
RESET_LINE = re.compile(r"^reset_unknowns = (\d+)", re.M)
RUN_LIMIT_S = 300


class BenchError(Exception):
    pass


def run(command, cwd, log):
    """Run one command, keep its output in a log, and return the output."""
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=RUN_LIMIT_S)
    except FileNotFoundError as error:
        raise BenchError(f"{command[0]} not found: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{command[0]} ran over {RUN_LIMIT_S} s") from error
    output = result.stdout + result.stderr
    Path(log).write_text(output)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command[:3]))} ... exited {result.returncode}, see {log}")
    return output


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def prepare(work):
    """Write the parameter include from the committed sets and check the committed copy."""
    try:
        sets = write_params.committed_sets(MODELS)
    except (OSError, ValueError) as error:
        raise BenchError(f"committed parameter sets: {error}") from error
    text = write_params.render(sets)
    (work / "tomrel_params.svh").write_text(text)
    if (MODELS / "tomrel_params.svh").read_text() != text:
        raise BenchError("rtl/models/tomrel_params.svh is stale: rerun write_params.py include")
    names = [name for name, _, _ in sets]
    print(f"parameter sets {', '.join(names)}, {write_params.BANDS} bands each", flush=True)
    return names


def sources():
    return [str(MODELS / name) for name in MODEL_FILES] + [str(RTL / name) for name in RTL_FILES] + [
        str(TB / "tomrel_tb.sv")
    ]


# Icarus takes about 75 s of CPU for a 1 ms ramp, so it runs the temperature
# ramps in 0.5 ms; Verilator runs them in 1 ms
ICARUS_RAMP_US = 500


def build_icarus(work):
    print("building the testbench in Icarus", flush=True)
    run(["iverilog", "-g2012", f"-I{work}", "-s", "tomrel_tb", "-o", str(work / "tomrel_tb.vvp")] + sources(),
        work, work / "icarus_build.log")

    def command(case, plusargs):
        if case.startswith("ramp_"):
            plusargs = plusargs + [f"+ramp_us={ICARUS_RAMP_US}"]
        return ["vvp", "-n", str(work / "tomrel_tb.vvp"), f"+case={case}"] + plusargs
    return command


def build_verilator(work):
    print("building the testbench in Verilator", flush=True)
    objects = work / "verilator"
    shutil.rmtree(objects, ignore_errors=True)
    run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style", "--build-jobs", "1", "-CFLAGS", "-O1",
         "-Mdir", str(objects), f"-I{work}", "--top-module", "tomrel_tb", "-o", "tomrel_tb"] + sources(),
        work, work / "verilator_build.log")
    return lambda case, plusargs: [str(objects / "tomrel_tb"), f"+case={case}"] + plusargs


def run_cases(name, command, work, sets):
    """Run every case on every set in one simulator.

    Returns failed checks outside the listed misses, failed checks of listed
    misses, cases run on every set and the failing case names.
    """
    failures, listed, misses = 0, 0, []
    completed = {case: 0 for case, _ in CASES}
    for params in sets:
        for case, plusargs in CASES:
            log = work / f"{name}_{params}_{case}.log"
            started = cpu_seconds()
            output = run(command(case, plusargs + [f"+params={params}"]), work, log)
            used = cpu_seconds() - started
            found = [m for m in CASE_LINE.finditer(output) if m.group(1) == case]
            if len(found) != 1:
                raise BenchError(f"{name} {params} {case}: no result line, see {log}")
            checks, failed = int(found[0].group(2)), int(found[0].group(3))
            if checks == 0:
                raise BenchError(f"{name} {params} {case}: ran no check")
            print(f"{name} {params} {case}: {checks} checks, {failed} failed, {used:.1f} s", flush=True)
            completed[case] += 1
            if (params, case) in LISTED_MISSES:
                listed += failed
            else:
                failures += failed
            if failed:
                misses.append(f"{params} {case}")
    cases = sum(1 for count in completed.values() if count == len(sets))
    return failures, listed, cases, misses


def reset_test(work):
    print("running the reset test in Icarus", flush=True)
    image = work / "tomrel_reset_tb.vvp"
    run(["iverilog", "-g2012", "-s", "tomrel_reset_tb", "-o", str(image)]
        + [str(RTL / name) for name in RTL_FILES] + [str(TB / "tomrel_reset_tb.sv")],
        work, work / "reset_build.log")
    output = run(["vvp", "-n", str(image)], work, work / "reset_run.log")
    found = RESET_LINE.findall(output)
    if len(found) != 1:
        raise BenchError("reset test printed no reset_unknowns line")
    return int(found[0])


def main():
    # Yield the cores to the loop bench, as the spice benches do
    os.nice(10)

    # A build or a run that fails is never a pass, so it ends the bench with an error
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        sets = prepare(work)
        simulators = {"verilator": build_verilator(work), "icarus": build_icarus(work)}
        failures, listed_checks, counts = 0, 0, []
        for name, command in simulators.items():
            failed, listed, cases, misses = run_cases(name, command, work, sets)
            failures += failed
            listed_checks += listed
            counts.append(cases)
            for case in misses:
                print(f"miss: {name} {case}")
        unknowns = reset_test(work)
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"listed_miss_checks = {listed_checks}")
    print(f"cases = {min(counts)}")
    print(f"parameter_sets = {len(sets)}")
    print(f"reset_unknowns = {unknowns}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
