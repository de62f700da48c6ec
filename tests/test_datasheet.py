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
