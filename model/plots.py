# Datasheet plots

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from model import loop, tables, timedomain

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss", "ff")
PLOTS = ("tuning", "lock", "ramp", "cancellation", "noise")

# Bench files, each under RUN/BENCH/CORNER
TUNING = ("ring", "tuning.csv")
SETTLE = ("loop", "settling/settle_errors.csv")
CYCLES = ("loop", "transistor/transistor_errors.csv")
PARAMS = ("model", "model_params.json")
FF_LOG = ("ff", "command.log")
NOISE = ("noise", "phase_noise.csv")

# Figure size, 640 x 420 pixels
SIZE = (6.4, 4.2)
DPI = 100
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}

N_RAMP = 32
CANCEL_SPAN = (1e6, 1e9)
CANCEL_POINTS = 400
F_REF = 100e6
NOISE_NOTE = "kit noise section empty: BSIM-CMG default flicker and thermal parameters"


class PlotError(ValueError):
    pass


def bench_file(run, corner, where):
    bench, name = where
    return Path(run) / bench / corner / name


def required(path):
    if not path.is_file():
        raise PlotError(f"missing {path}")
    return path


# Readers

def read_tuning(path):
    """Band codes, and each band's (vc, frequency) points in rising vc."""
    columns = tables.read_table(required(path), ("band", "vc_v", "frequency_hz"))
    curves = {}
    for code, vc, frequency in zip(columns["band"], columns["vc_v"], columns["frequency_hz"]):
        if code != int(code) or code < 0:
            raise PlotError(f"{path}: band code {code} is not a whole number")
        if frequency <= 0:
            raise PlotError(f"{path}: band {int(code)} at vc {vc} V has frequency {frequency}")
        curves.setdefault(int(code), []).append((vc, frequency))
    counts = {len(points) for points in curves.values()}
    if len(counts) != 1 or min(counts) < 2:
        raise PlotError(f"{path}: bands have {sorted(counts)} points each, the same number of two or more needed")
    return {code: sorted(points) for code, points in sorted(curves.items())}


def read_errors(path):
    """Phase errors per reference cycle of one loop run, checked to count up from 0."""
    columns = tables.read_table(required(path), ("cycle", "time_s", "error_ps"))
    cycles = np.asarray(columns["cycle"])
    if not np.array_equal(cycles, np.arange(cycles.size)):
        raise PlotError(f"{path}: cycles do not count up from 0")
    if np.any(np.diff(columns["time_s"]) <= 0):
        raise PlotError(f"{path}: reference times do not rise")
    return {name: np.asarray(values) for name, values in columns.items()}


def read_params(path):
    try:
        return json.loads(required(path).read_text())
    except json.JSONDecodeError as error:
        raise PlotError(f"{path}: {error}") from None


def read_cancellation(path):
    """Measured cancellation in dB by tone frequency in Hz, from the ff bench's log."""
    text = required(path).read_text()
    tones = {float(match[1]) * 1e6: float(match[2])
             for match in re.finditer(r"^cancel_(\d+)_db = (-?[\d.]+)$", text, re.MULTILINE)}
    reference = re.search(r"^cancel_db = (-?[\d.]+)$", text, re.MULTILINE)
    if reference is None:
        raise PlotError(f"{path}: no cancel_db line")
    tones[F_REF] = float(reference[1])
    return dict(sorted(tones.items()))


def read_phase_noise(path):
    """Offset frequency, and each source's phase noise in dBc/Hz with the total last."""
    columns = tables.read_table(required(path), ("frequency_hz", "total"))
    frequency = np.asarray(columns.pop("frequency_hz"))
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise PlotError(f"{path}: frequencies must be positive and rising")
    if len(columns) < 2:
        raise PlotError(f"{path}: no source column beside the total")
    total = columns.pop("total")
    return frequency, {**{name: np.asarray(values) for name, values in columns.items()},
                       "total": np.asarray(total)}


# Model curves

def ramp_traces(params, n=N_RAMP):
    """Die temperature, vc and vt along the model bench's two ramps, from the ramp's start on."""
    from model import bench
    traces = []
    for start, stop in bench.RAMPS:
        _, trace = timedomain.ramp(params, n, start, stop, bench.RAMP_SECONDS, keep_trace=True)
        temp = np.asarray(trace.temp)

        # Drop the lock before the ramp, where the die sits at its first temperature
        moved = np.flatnonzero(temp != start)
        if moved.size == 0:
            raise PlotError(f"the ramp from {start:g} C never left its first temperature")
        first = max(moved[0] - 1, 0)
        vt = np.asarray(trace.vt)[first:] if trace.vt else None
        traces.append((start, stop, temp[first:], np.asarray(trace.vc)[first:], vt))
    return traces


def cancellation_db(params, frequency, n=N_RAMP):
    """Ring gain from vc with feed-forward off over on, in dB, at each frequency."""
    linear = loop.from_measured(params, n)
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    on = loop.ring_gain(loop.with_options(linear, feed_forward=True), s)
    off = loop.ring_gain(loop.with_options(linear, feed_forward=False), s)
    return 20 * np.log10(np.abs(off) / np.abs(on))


# Figures

def figure(**options):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot.subplots(figsize=SIZE, dpi=DPI, **options)


def save(fig, out, name, source):
    from matplotlib import pyplot
    path = Path(out) / f"{name}.png"
    fig.tight_layout()
    description = f"Generated by make plots from {source}"
    fig.savefig(path, dpi=DPI, metadata={"Description": description, "Software": None})
    pyplot.close(fig)
    print(f"  wrote {path}", flush=True)
    return path


def tuning_plot(run, out, corner, source):
    import matplotlib
    curves = read_tuning(bench_file(run, corner, TUNING))
    fig, axes = figure()
    colours = matplotlib.colormaps["viridis"]
    codes = sorted(curves)
    for code in codes:
        vc, frequency = zip(*curves[code])
        axes.plot(vc, np.asarray(frequency) / 1e9, marker=".", linewidth=0.8, markersize=3,
                  color=colours(code / max(codes[-1], 1)))
    levels = sorted({vc for points in curves.values() for vc, _ in points})
    mapping = matplotlib.cm.ScalarMappable(cmap=colours, norm=matplotlib.colors.Normalize(codes[0], codes[-1]))
    fig.colorbar(mapping, ax=axes, label="band code")
    axes.set_xlabel("vc (V), bands measured at " + ", ".join(f"{vc:.3f}" for vc in levels) + " V")
    axes.set_ylabel("ring frequency (GHz)")
    axes.grid(alpha=0.3)
    return save(fig, out, f"tuning_{corner}", source)


def lock_plot(run, out, corners, source):
    fig, (settling, cycles) = figure(ncols=2, gridspec_kw={"width_ratios": (3, 2)})
    for corner in corners:
        errors = read_errors(bench_file(run, corner, SETTLE))
        settling.plot(errors["cycle"], errors["error_ps"], color=COLOURS.get(corner), linewidth=1, label=corner)
        transistor = read_errors(bench_file(run, corner, CYCLES))
        cycles.plot(transistor["cycle"], transistor["error_ps"], marker="o", markersize=3,
                    color=COLOURS.get(corner), linewidth=1, label=corner)
    if "reference_early_ps" in transistor:
        moved = np.flatnonzero(transistor["reference_early_ps"] > 0)
        if moved.size:
            step = transistor["reference_early_ps"][moved[0]]
            cycles.axvline(moved[0] - 0.5, color="grey", linestyle=":")
            cycles.annotate(f"reference\n{step:.0f} ps early", (moved[0] - 0.4, 0.05),
                            xycoords=("data", "axes fraction"), fontsize=8)
    settling.set_xlabel("reference cycle, fitted-ring settling run")
    cycles.set_xlabel("reference cycle, transistor loop")
    settling.set_ylabel("phase error, fb after ref (ps)")
    for axes in (settling, cycles):
        axes.grid(alpha=0.3)
    settling.legend(fontsize=8)
    return save(fig, out, "lock", source)


def ramp_plot(run, out, corner, source):
    params = read_params(bench_file(run, corner, PARAMS))
    fig, (top, bottom) = figure(nrows=2, sharex=True)
    for (start, stop, temp, vc, vt), style in zip(ramp_traces(params), ("-", "--")):
        label = f"{start:g} to {stop:g} °C"
        top.plot(temp, vc, style, linewidth=1, label=label)
        if vt is not None:
            bottom.plot(temp, vt, style, linewidth=1, label=label)
    for level in (params["vc_min_v"], params["vc_max_v"]):
        top.axhline(level, color="grey", linestyle=":", linewidth=1)
    centre = params.get("center")
    if centre:
        for level in (centre["flag_low_v"], centre["flag_high_v"]):
            bottom.axhline(level, color="grey", linestyle=":", linewidth=1)
    top.set_ylabel("vc (V)")
    bottom.set_ylabel("vt (V)")
    bottom.set_xlabel(f"die temperature (°C), N = {N_RAMP}, window and flags dotted")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    top.legend(fontsize=8)
    return save(fig, out, f"ramp_{corner}", source)


def cancellation_plot(run, out, corners, source):
    frequency = np.geomspace(*CANCEL_SPAN, CANCEL_POINTS)
    fig, axes = figure()
    for corner in corners:
        params = read_params(bench_file(run, corner, PARAMS))
        axes.semilogx(frequency, cancellation_db(params, frequency), color=COLOURS.get(corner),
                      linewidth=1, label=f"{corner} model")
        log = bench_file(run, corner, FF_LOG)
        if not log.parent.is_dir():
            print(f"  no ff bench folder {log.parent}, so no measured cancellation at {corner}", flush=True)
            continue
        measured = read_cancellation(log)
        axes.semilogx(list(measured), list(measured.values()), "o", color=COLOURS.get(corner), markersize=4,
                      label=f"{corner} ff bench, ring current")
    axes.axvline(F_REF, color="grey", linestyle=":")
    axes.set_xlabel("frequency (Hz), reference at 100 MHz dotted")
    axes.set_ylabel("cancellation, gain off over on (dB)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8)
    return save(fig, out, "cancellation", source)


def noise_plot(run, out, corner, source):
    frequency, sources = read_phase_noise(bench_file(run, corner, NOISE))
    fig, axes = figure()
    for name, values in sources.items():
        if name == "total":
            axes.semilogx(frequency, values, color="black", linewidth=2, label=name)
        else:
            axes.semilogx(frequency, values, linewidth=1, label=name)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.text(0.01, 0.01, NOISE_NOTE, transform=axes.transAxes, fontsize=7, color="dimgrey")
    axes.grid(alpha=0.3, which="both")
    # the sources fall away at high offsets, which leaves the upper right free and the note clear
    axes.legend(fontsize=7, loc="upper right", ncol=2)
    return save(fig, out, f"phase_noise_{corner}", source)


def make_plots(run, out, corners=CORNERS, plots=PLOTS, name=None):
    """Write the plots; name says which run the folder holds, for each file's description."""
    run, out = Path(run), Path(out)
    if not run.is_dir():
        raise PlotError(f"no run folder {run}")
    source = f"{name}, in {run}" if name else f"the run in {run}"
    unknown = sorted(set(plots) - set(PLOTS)) + sorted(set(corners) - set(CORNERS))
    if unknown:
        raise PlotError(f"unknown plots or corners {unknown}")
    out.mkdir(parents=True, exist_ok=True)
    written = []
    print(f"plots from {run} at {', '.join(corners)}", flush=True)
    if "tuning" in plots:
        written += [tuning_plot(run, out, corner, source) for corner in corners]
    if "lock" in plots:
        written.append(lock_plot(run, out, corners, source))
    if "ramp" in plots:
        written += [ramp_plot(run, out, corner, source) for corner in corners]
    if "cancellation" in plots:
        written.append(cancellation_plot(run, out, corners, source))
    if "noise" in plots:
        folder = run / NOISE[0]
        if not folder.is_dir():
            print(f"  no noise bench folder {folder}, so no phase noise plot", flush=True)
        else:
            present = [corner for corner in corners if (folder / corner).is_dir()]
            if not present:
                raise PlotError(f"{folder} holds none of the corners {', '.join(corners)}")
            written += [noise_plot(run, out, corner, source) for corner in present]
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off run's folder")
    parser.add_argument("--run", default=ROOT / "build/signoff/tomrel/spec", type=Path)
    parser.add_argument("--out", default=ROOT / "doc/plots", type=Path)
    parser.add_argument("--corners", default=" ".join(CORNERS))
    parser.add_argument("--plots", default=" ".join(PLOTS))
    parser.add_argument("--name", help="the run, as in 'CI run of commit HASH'")
    options = parser.parse_args(argv)
    try:
        written = make_plots(options.run, options.out, options.corners.split(), options.plots.split(),
                             options.name)
    except (PlotError, tables.TableError, KeyError, ValueError) as error:
        print(f"plots failed: {error}", file=sys.stderr)
        return 1
    print(f"{len(written)} plots written to {options.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
