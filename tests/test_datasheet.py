# Tests of the datasheet's readers
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet  # noqa: E402


def test_wrdata_columns(tmp_path):
    path = tmp_path / "a.txt"
    path.write_text(" 1 10 1 20\n 2 11 2 21\n")
    assert datasheet.read_columns(path, 2) == [[1, 2], [10, 11], [20, 21]]


@pytest.mark.parametrize("text", ["", " 1 10 1\n 2 11 2\n", " 1 x 1 20\n 2 11 2 21\n"])
def test_bad_wrdata_fails(tmp_path, text):
    path = tmp_path / "a.txt"
    path.write_text(text)
    with pytest.raises(datasheet.Bad):
        datasheet.read_columns(path, 2)


def test_missing_run_fails(tmp_path):
    with pytest.raises(datasheet.Bad):
        datasheet.read_table(tmp_path / "values.csv")
    assert datasheet.main(["--spec", str(tmp_path), "--out", str(tmp_path / "d.rst")]) == 1


def test_worst_per_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nx,ss sample 2,3.0,mV,schematic\nx,ss sample 1,1.0,mV,schematic\n"
                    "x,tt,2.0,mV,schematic\n")
    values = datasheet.summary(datasheet.read_table(path))
    assert datasheet.corner_cell(values, "x", "ss") == "1 to 3"
    assert datasheet.corner_cell(values, "x", "tt") == "2"
    assert datasheet.corner_cell(values, "x", "ff") == ""


def test_crossing_names_kept(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nx,ss_hot,1.5,us,schematic\nx,ss,1.1,us,schematic\n")
    values = datasheet.summary(datasheet.read_table(path))
    assert datasheet.corner_cell(values, "x", "ss_hot") == "1.5"
    assert datasheet.corner_cell(values, "x", "ss") == "1.1"


def test_prints_read(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Doing analysis\ngm7_ms = 9.7362000000e-01\nrz_kohm              =  1.596e+01\nrz_gm7 = 15.54\n")
    found = datasheet.read_prints(path, ["gm7_ms", "rz_kohm", "rz_gm7"])
    assert found == {"gm7_ms": 0.97362, "rz_kohm": 15.96, "rz_gm7": 15.54}


@pytest.mark.parametrize("text", ["gm7_ms = 1\n", "gm7_ms = 1\nrz_kohm = x\n", ""])
def test_bad_prints_fail(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(datasheet.Bad):
        datasheet.read_prints(path, ["gm7_ms", "rz_kohm"])
    with pytest.raises(datasheet.Bad):
        datasheet.read_prints(tmp_path / "absent.log", ["gm7_ms"])


def test_source_words():
    assert datasheet.source("configured", True) == "extracted core"
    assert datasheet.source("schematic", True) == "extracted core, schematic front end"
    assert datasheet.source("schematic", False) == "schematic"
