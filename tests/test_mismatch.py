# Mismatch draw and alter tests

import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from model import mismatch, spice

CASES = Path(__file__).resolve().parent / "cases"
SIGMA = 0.02
NESTED = [
    "n.x1.xfirst.nmp", "n.x1.xfirst.nmn", "n.x1.xsecond.nmp", "n.x1.xsecond.nmn",
    "n.x1.ntail", "n.xb2.nmp", "n.xb2.nmn",
]


# Draws

def test_same_seed_same_draw():
    assert np.array_equal(mismatch.draw("loop", 50, SIGMA), mismatch.draw("loop", 50, SIGMA))
    assert np.array_equal(mismatch.draw("loop", 50, SIGMA), mismatch.draw(mismatch.SEEDS["loop"], 50, SIGMA))
    assert np.array_equal(mismatch.draw("unlisted", 50, SIGMA), mismatch.draw("unlisted", 50, SIGMA))


def test_different_seed_different_draw():
    draws = [mismatch.draw(name, 50, SIGMA) for name in ("loop", "ring", "duty00", "duty01", "unlisted")]
    for first in range(len(draws)):
        for second in range(first + 1, len(draws)):
            assert not np.allclose(draws[first], draws[second])


def test_draw_statistics():
    count = 10_000
    offsets = mismatch.draw("loop", count, SIGMA)
    assert offsets.std(ddof=1) == pytest.approx(SIGMA, abs=3 * SIGMA / np.sqrt(2 * count))
    assert offsets.mean() == pytest.approx(0.0, abs=3 * SIGMA / np.sqrt(count))


def test_offset_statistics_over_devices():
    count = 10_000
    offsets = np.array([mismatch.offset("loop", f"n.x{index}.nm1", SIGMA) for index in range(count)])
    assert offsets.std(ddof=1) == pytest.approx(SIGMA, abs=3 * SIGMA / np.sqrt(2 * count))
    assert offsets.mean() == pytest.approx(0.0, abs=3 * SIGMA / np.sqrt(count))


def test_offset_follows_seed_and_name():
    path = "n.x1.xfirst.nmp"
    assert mismatch.offset("loop", path, SIGMA) == mismatch.offset("loop", path, SIGMA)
    assert mismatch.offset("loop", path, SIGMA) == mismatch.offset(mismatch.SEEDS["loop"], path, SIGMA)
    assert mismatch.offset("loop", path, SIGMA) == mismatch.offset("loop", path.upper(), SIGMA)
    assert mismatch.offset("loop", path, SIGMA) != mismatch.offset("ring", path, SIGMA)
    assert mismatch.offset("loop", path, SIGMA) != mismatch.offset("loop", "n.x1.xfirst.nmn", SIGMA)


# Device names

def test_device_paths_of_nested_cells():
    text = (CASES / "nested_cells.sp").read_text()
    assert mismatch.device_paths(text) == NESTED


def test_device_paths_from_separate_top_level():
    text = (CASES / "nested_cells.sp").read_text()
    cells = text.split("* Top level")[0]
    top = "Nfixture clk 0 0 0 nmos_lvt l=20n nfin=1\nXB9 a b vdd 0 Inv_Cell\n"
    assert mismatch.device_paths(cells, top) == ["n.xb9.nmp", "n.xb9.nmn"]
    assert mismatch.device_paths(cells, "Vdd vdd 0 0.7\n") == []


def test_device_paths_rejects_unknown_cell():
    text = (CASES / "nested_cells.sp").read_text()
    with pytest.raises(ValueError):
        mismatch.device_paths(text, "X7 a b vdd 0 no_such_cell\n")


# Alter lines

def test_alter_lines_one_per_device_in_any_order():
    lines = mismatch.alter_lines(NESTED, "loop", SIGMA)
    assert lines == mismatch.alter_lines(NESTED[::-1], "loop", SIGMA)
    assert len(lines) == len(NESTED)
    pattern = re.compile(r"alter @(n(\.x\w+)+\.n\w+)\[delvtrand\]=(\S+)$")
    matches = [pattern.match(line) for line in lines]
    assert all(matches)
    assert sorted(match.group(1) for match in matches) == sorted(NESTED)
    for match in matches:
        assert float(match.group(3)) == pytest.approx(mismatch.offset("loop", match.group(1), SIGMA), abs=1e-7)
    assert lines != mismatch.alter_lines(NESTED, "ring", SIGMA)


def test_alter_lines_keep_offsets_of_a_subset():
    whole = mismatch.alter_lines(NESTED, "loop", SIGMA)
    part = mismatch.alter_lines(NESTED[2:5], "loop", SIGMA)
    assert set(part) < set(whole)


# Offset in ngspice

def drain_current(folder, name, pre=()):
    text = (f"* Threshold offset check\n"
            f".include {spice.PDK_ROOT}/asap7/models/ngspice/7nm_TT.pm\n.temp 25\n"
            + (CASES / "alter_nmos.sp").read_text())
    columns = spice.run(text, name, folder, vectors=["i(vdrain)"],
                        analysis="dc vgate 0.3 0.4 0.05", pre=pre)
    sweep = columns["v-sweep"]
    row = np.flatnonzero(np.isclose(sweep, 0.35))
    assert row.size == 1
    return -columns["i(vdrain)"][row[0]]


def test_alter_moves_drain_current(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    paths = mismatch.device_paths((CASES / "alter_nmos.sp").read_text())
    assert paths == ["n.xdut.nprobe"]

    # Compare an offset of each sign with the bare device
    nominal = drain_current(tmp_path, "nominal")
    assert 1e-6 < nominal < 1e-4
    offsets = {seed: mismatch.offset(seed, paths[0], SIGMA) for seed in ("loop", "ff")}
    assert min(offsets.values()) < -0.01 and max(offsets.values()) > 0.01
    for seed, offset in offsets.items():
        change = drain_current(tmp_path, seed, mismatch.alter_lines(paths, seed, SIGMA)) / nominal - 1

        # A positive delvtrand raises the current of this model
        assert np.sign(change) == np.sign(offset)
        assert abs(change) > 5 * abs(offset)


# Internal nets

def test_internal_nodes_of_nested_cells():
    text = (CASES / "nested_cells.sp").read_text()
    nodes = mismatch.internal_nodes(text, "buffer_cell", "xtop.x1")
    assert nodes == ["xtop.x1.mid"]
    assert mismatch.internal_nodes(text, "inv_cell", "xb2") == []


def test_internal_nodes_refuse_an_unknown_cell():
    text = (CASES / "nested_cells.sp").read_text()
    with pytest.raises(ValueError):
        mismatch.internal_nodes(text, "no_such_cell", "x1")
