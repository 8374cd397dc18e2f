# ngspice runs for the benches

import dataclasses
import os
import re
import subprocess
import sys
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import numpy as np

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

# vt at the centring path's preset, a share of the supply as vmid is, for the
# benches that run the ring without it, and the ends of vt's range
VT_SHARE = 0.325 / 0.70
VT_RANGE = (0.15, 0.50)

# Simulations a bench runs side by side, each ngspice on one thread
WORKERS = 3

# Niceness of every bench but the loop bench
BACKGROUND_NICE = 10


def run_in_background():
    """Lower this bench's priority and that of every run it starts.

    The loop bench's transistor branch is the longest chain of a sign-off run,
    and the other benches' runs slowed it by a third when they shared the
    cores at equal priority, so they take what it leaves.
    """
    os.nice(BACKGROUND_NICE)


def vt_preset(vdd):
    return vdd * VT_SHARE
OSDI = f"{PDK_ROOT}/asap7/models/osdi/bsimcmg.osdi"

# Lines that mean ngspice gave up, even when it exits 0
FATAL = re.compile(
    r"(^|\s)(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
    r"no convergence|singular matrix|unknown (subckt|model|parameter)|"
    r"could not find|cannot open",
    re.IGNORECASE,
)
BENIGN = re.compile(r"unrecognized parameter|model issue|warning", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    rspread: float
    cspread: float
    cwire: float
    sigma_vt: float
    header: Path
    netlist: Path
    workdir: Path

    @classmethod
    def from_env(cls):
        """Read the corner that signoff hands a command bench."""
        need = ["CORNER", "PROCESS", "VDD", "TEMP", "RSPREAD", "CSPREAD",
                "CWIRE", "SIGMA_VT", "HEADER", "NETLIST", "DIR"]
        missing = [k for k in need if not os.environ.get("SIGNOFF_" + k)]
        if missing:
            raise SimulationError("not run by signoff, missing: "
                                  + ", ".join("SIGNOFF_" + k for k in missing))
        env = {k: os.environ["SIGNOFF_" + k] for k in need}
        corner = cls(
            name=env["CORNER"], process=env["PROCESS"], vdd=float(env["VDD"]),
            temp=float(env["TEMP"]), rspread=float(env["RSPREAD"]),
            cspread=float(env["CSPREAD"]), cwire=float(env["CWIRE"]),
            sigma_vt=float(env["SIGMA_VT"]), header=Path(env["HEADER"]),
            netlist=Path(env["NETLIST"]), workdir=Path(env["DIR"]))
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise SimulationError(f"missing {path}")
        return corner

    def cells(self):
        return self.netlist.read_text()

    def within(self, name):
        """The same corner working in its own subfolder, for a run beside others."""
        folder = self.workdir / name
        folder.mkdir(parents=True, exist_ok=True)
        return dataclasses.replace(self, workdir=folder)


def run_tasks(tasks, workers=WORKERS):
    """Run named tasks side by side once the tasks they need have finished.

    tasks maps a name to (function, names needed); each function gets the
    results so far and returns its own. Ready tasks start in the order given,
    at most workers at once. The first failure stops new starts and is raised
    once the running tasks end.
    """
    unknown = {need for _, needs in tasks.values() for need in needs} - set(tasks)
    if unknown:
        raise ValueError(f"tasks need unknown tasks: {sorted(unknown)}")
    results, running, pending = {}, {}, dict(tasks)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        while pending or running:
            for name, (function, needs) in list(pending.items()):
                if len(running) >= workers:
                    break
                if all(need in results for need in needs):
                    running[pool.submit(function, results)] = name
                    del pending[name]
            if not running:
                raise ValueError(f"tasks wait on each other: {sorted(pending)}")
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                name = running.pop(future)
                error = future.exception()
                if error is not None:
                    pending.clear()
                    wait(running)
                    raise error
                results[name] = future.result()
    return results


def write_spiceinit(folder):
    Path(folder, ".spiceinit").write_text(
        "set ngbehavior=hsa\nset num_threads=1\n"
        f"osdi {OSDI}\n")


def deck(corner, title, body, *, extra_includes=()):
    """Wrap a bench body with the corner's header and the cells under test."""
    lines = [f"* {title}", f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {path}" for path in extra_includes]
    lines += [body.rstrip(), ""]
    return "\n".join(lines)


def control(analysis, vectors, datafile, *, pre=(), post=()):
    """Control block that runs one analysis and writes the vectors as columns."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=12"]
    lines += list(pre)
    lines += [analysis, f"wrdata {datafile} " + " ".join(vectors)]
    lines += list(post)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_columns(path):
    """Read a wrdata file into named columns; the first column is the scale."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no data written: {path}")
    text = path.read_text().splitlines()
    if len(text) < 3:
        raise SimulationError(f"data file too short: {path}")
    names = text[0].split()
    try:
        data = np.array([[float(x) for x in row.split()] for row in text[1:] if row.strip()])
    except ValueError as err:
        raise SimulationError(f"garbled data in {path}: {err}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SimulationError(f"column count differs from header in {path}")
    return {name: data[:, i] for i, name in enumerate(names)}


def run(text, name, folder, *, vectors, analysis, tstop=None, pre=(), post=(),
        timeout=None):
    """Run one deck and return its vectors; fail on any ngspice error or short run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    datafile = f"{name}.dat"
    (folder / datafile).unlink(missing_ok=True)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(text + control(analysis, vectors, datafile, pre=pre, post=post))
    log_path = folder / f"{name}.log"
    print(f"  ngspice {name} ...", flush=True, file=sys.stderr)
    with open(log_path, "w") as log:
        proc = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
                              stdout=log, stderr=subprocess.STDOUT, timeout=timeout)
    log_text = log_path.read_text(errors="replace")
    bad = [line for line in log_text.splitlines()
           if FATAL.search(line) and not BENIGN.search(line)]
    if proc.returncode != 0 or bad:
        raise SimulationError(f"ngspice {name} failed (exit {proc.returncode}): "
                              + "; ".join(bad[:5]) + f" (log {log_path})")
    columns = read_columns(folder / datafile)
    if tstop is not None:
        scale = next(iter(columns.values()))
        if scale[-1] < tstop * (1 - 1e-6):
            raise SimulationError(f"ngspice {name} stopped at {scale[-1]:.4g} s "
                                  f"before {tstop:.4g} s")
    return columns


def ibias_source(node, corner, amps=10e-6):
    """Bias pin current: a bandgap voltage over an on-chip resistor, with 1 Mohm beside it."""
    return (f"Ibias 0 {node} {amps / corner.rspread:.6g}\n"
            f"Rbias_leak {node} 0 1meg\n")
