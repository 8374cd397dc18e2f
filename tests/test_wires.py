# Wire-load table tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import wires

SPUR = {"name": "spur", "figure": "loop.spur_dbc", "max": -35, "unit": "dBc", "corners": ["ss"]}
WINDOW = {"name": "bandwidth", "figure": "model.bw_mhz", "min": 2.1, "max": 3.9, "unit": "MHz",
          "corners": ["tt", "ss", "ff"]}


def write_values(folder, lines):
    path = folder / "spec" / "values.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return path


def test_margin_takes_the_nearer_limit():
    assert wires.margin(WINDOW, 3.0) == pytest.approx(0.9)
    assert wires.margin(WINDOW, 3.5) == pytest.approx(0.4)
    assert wires.margin(WINDOW, 2.3) == pytest.approx(0.2)
    assert wires.margin(WINDOW, 4.2) == pytest.approx(-0.3)
    assert wires.margin(SPUR, -77.0) == pytest.approx(42.0)
    assert wires.margin(SPUR, -30.0) == pytest.approx(-5.0)


def test_values_read_by_row_and_corner(tmp_path):
    path = write_values(tmp_path, ["spur,ss cwire=3e-16,-77.05,dBc,schematic",
                                   "bandwidth,tt,3.1,MHz,schematic"])
    found = wires.read_values(path)
    assert found["spur", "ss"] == (-77.05, "dBc")
    assert found["bandwidth", "tt"] == (3.1, "MHz")


def test_garbled_or_missing_values_fail(tmp_path):
    with pytest.raises(wires.WiresError):
        wires.read_values(tmp_path / "absent.csv")
    path = write_values(tmp_path, ["spur,ss,n/a,dBc,schematic"])
    with pytest.raises(wires.WiresError):
        wires.read_values(path)
    path.write_text("name,value\nspur,-77\n")
    with pytest.raises(wires.WiresError):
        wires.read_values(path)


def test_table_keeps_each_row_at_its_own_corners():
    estimated = {("spur", "ss"): (-77.0, "dBc"), ("bandwidth", "tt"): (3.0, "MHz"),
                 ("bandwidth", "ss"): (2.8, "MHz"), ("bandwidth", "ff"): (3.6, "MHz")}
    doubled = {("spur", "ss"): (-70.0, "dBc"), ("spur", "tt"): (-80.0, "dBc"),
               ("bandwidth", "tt"): (2.9, "MHz"), ("bandwidth", "ss"): (2.0, "MHz")}
    lines = wires.table_lines([SPUR, WINDOW], estimated, doubled, {"loop", "model"})
    assert [line[2] for line in lines] == ["ss", "tt", "ss", "ff"]
    assert lines[0][3:] == ["-77", "+42", "-70", "+35"]
    assert lines[2][3:] == ["2.8", "+0.7", "2", "-0.1"]
    assert lines[3][5] == "no figure"


def test_table_leaves_out_benches_not_run():
    lines = wires.table_lines([SPUR, WINDOW], {}, {("spur", "ss"): (-70.0, "dBc")}, {"loop"})
    assert len(lines) == 1
    with pytest.raises(wires.WiresError):
        wires.table_lines([SPUR], {}, {}, {"cp"})


def test_rows_of_the_project_carry_corners():
    rows = wires.spec_rows(ROOT / wires.CONFIG)
    names = [row["name"] for row in rows]
    assert "spur" in names and "ring_spread" in names
    spur = next(row for row in rows if row["name"] == "spur")
    assert spur["corners"] == ["ss"]
    spread = next(row for row in rows if row["name"] == "ring_spread")
    assert spread["corners"] == ["tt", "ss", "ff"]
