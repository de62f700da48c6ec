# Tests of the datasheet's readers
import hashlib
import json
import math
import shutil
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
    assert datasheet.source("layout", True) == "extracted core alone"


CASES = Path(__file__).resolve().parent / "cases" / "datasheet"


def copy_case(name, folder):
    target = folder / name
    shutil.copytree(CASES / name, target)
    return target


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nx,tt,1.5x,us,schematic\n")
    with pytest.raises(datasheet.Bad):
        datasheet.read_table(path)


def test_core_source_from_run(tmp_path):
    (tmp_path / "netlists").mkdir()
    with pytest.raises(datasheet.Bad):
        datasheet.core_drawn(tmp_path)
    (tmp_path / "netlists/kaycol_core.schematic.spice").write_text("* core\n")
    assert datasheet.core_drawn(tmp_path) is False
    (tmp_path / "netlists/kaycol_core.spice").write_text("* core\n")
    assert datasheet.core_drawn(tmp_path) is True


def test_noise_post_arguments():
    found = datasheet.post_arguments(CASES / "noise/post.log.cmd")
    assert found.phase == [("amp", 2.0)]
    assert found.sampled == [(2e-12, 0.5e-12)]


def test_noise_shares_by_device(tmp_path):
    # Two fingers of 60 and 80 uV make 100 uV, halved by the amplify phase's gain of 2
    volts, groups = datasheet.noise_shares(copy_case("noise", tmp_path))
    assert volts == pytest.approx(77.395e-6, rel=1e-4)
    assert {name: math.sqrt(power) * 1e6 for name, power in groups.items()} == pytest.approx(
        {"core nfet_01v8, gate trb, VSS to tra, 2 fingers": 50.0, "bench RW1": 30.0, "sampled kT/C on Cs and Cf": 50.892},
        rel=1e-4)


@pytest.mark.parametrize("name", ["post.log.cmd", "post.log", "run.sp", "cells.spice", "amp.noise.txt"])
def test_noise_missing_file_fails(tmp_path, name):
    folder = copy_case("noise", tmp_path)
    (folder / name).unlink()
    with pytest.raises(datasheet.Bad):
        datasheet.noise_shares(folder)


@pytest.mark.parametrize("name, old, new", [
    ("post.log.cmd", "scripts/noise_post.py", "scripts/other.py"),
    ("post.log.cmd", "--phase amp:2", "--phase amp"),
    ("run.sp", ".temp 27", ".temp hot"),
    ("run.sp", ".temp 27", ".temp -27"),
    ("post.log", "read_noise_uv = 77.40", "read_noise_uv = 7x"),
    ("post.log", "read_noise_uv = 77.40", "read_noise_uv = 154.80"),
    ("amp.noise.txt", "onoise_total.rw1 = ", "onoise_total.rw1 ==> "),
    ("cells.spice", "X1 tra", "X7 tra"),
])
def test_noise_garbled_fails(tmp_path, name, old, new):
    folder = copy_case("noise", tmp_path)
    text = (folder / name).read_text()
    assert old in text
    (folder / name).write_text(text.replace(old, new))
    with pytest.raises(datasheet.Bad):
        datasheet.noise_shares(folder)


def test_noise_order_takes_the_largest_share():
    noise = {"tt": (1.0, {"a": 4.0, "b": 1.0}), "ss": (1.0, {"a": 1.0, "b": 9.0})}
    assert datasheet.noise_order(noise) == ["b", "a"]
    noise = {"tt": (1.0, {"a": 9.0, "b": 1.0}), "ss": (1.0, {"a": 1.0, "b": 4.0})}
    assert datasheet.noise_order(noise) == ["a", "b"]


OFFSETS = ("row,where,value,unit,netlist\n"
           "offset_trimmed,ss sample 2,0.4,mV,schematic\noffset_untrimmed,ss sample 2,2.0,mV,schematic\n"
           "offset_trimmed,ss sample 1,0.1,mV,schematic\noffset_untrimmed,ss sample 1,3.0,mV,schematic\n"
           "offset_sigma,\"ss, sigma of 2 samples\",2.6,mV,schematic\nread_noise,ss,262,uV,schematic\n")


def test_offsets_by_sample(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(OFFSETS)
    trims = datasheet.offsets(datasheet.read_table(path))
    assert trims == {"ss": [(1, 0.1, 3.0), (2, 0.4, 2.0)]}
    assert datasheet.offset_figures(trims["ss"]) == pytest.approx((0.4, 0.25, 3.0))
    assert datasheet.offset_figures(trims["ss"][::-1]) == pytest.approx((0.4, 0.25, 3.0))


@pytest.mark.parametrize("old, new", [
    ("offset_trimmed,ss sample 2", "offset_trimmed,ss"),
    ("offset_untrimmed,ss sample 2,2.0", "offset_untrimmed,ss sample 3,2.0"),
    ("offset_trimmed,ss sample 1", "offset_trimmed,ss sample 2"),
])
def test_offsets_garbled_fail(tmp_path, old, new):
    path = tmp_path / "values.csv"
    path.write_text(OFFSETS.replace(old, new, 1))
    with pytest.raises(datasheet.Bad):
        datasheet.offsets(datasheet.read_table(path))


def test_model_record(tmp_path):
    # The span bows 100 uV below its end-point line at the middle of 0.8 V
    record = datasheet.read_model(copy_case("model", tmp_path))
    assert record["figures"]["agree4_mv"] == pytest.approx(0.3)
    assert record["figures"]["agree_mv"] == pytest.approx(0.4)
    out, deviation = min(record["deviation"], key=lambda point: point[1])
    assert (out, deviation) == pytest.approx((0.7499, -1e-4), abs=1e-9)
    assert record["deviation"][0][1] == pytest.approx(0.0, abs=1e-12)
    assert record["deviation"][-1][1] == pytest.approx(0.0, abs=1e-12)
    assert record["figures"]["adc_inl"] == pytest.approx(0.02164)
    assert record["transfer"][0] == (0, pytest.approx(-1e-4)) and len(record["transfer"]) == 4


@pytest.mark.parametrize("name", ["command.log", "model_tb.log", "conv_transfer.txt"])
def test_model_missing_file_fails(tmp_path, name):
    folder = copy_case("model", tmp_path)
    (folder / name).unlink()
    with pytest.raises(datasheet.Bad):
        datasheet.read_model(folder)


@pytest.mark.parametrize("name, old, new", [
    ("model_tb.log", "span 1.700000000e+00 1.600000000e+00 3.500000000e-01 ", "span 1.700000000e+00 1.600000000e+00 "),
    ("model_tb.log", "7.499000000e-01", "7.49900000Oe-01"),
    ("model_tb.log", "done 3", "done 2"),
    ("command.log", "inl_pct = 0.01250", "inl_pct = 0.02500"),
    ("command.log", "agree_mv = 0.4000", "agree_mv = 0.3000"),
    ("command.log", "agree4_mv = 0.3000", "agree4_mv = 0.6000"),
    ("command.log", "out_transistor_g1_500 = 0.850400", "out_transistor_g1_500 = 0.851400"),
    ("command.log", "gain = 4.00080", "gain = four"),
])
def test_model_garbled_fails(tmp_path, name, old, new):
    folder = copy_case("model", tmp_path)
    text = (folder / name).read_text()
    assert old in text
    (folder / name).write_text(text.replace(old, new))
    with pytest.raises(datasheet.Bad):
        datasheet.read_model(folder)


def test_model_corners_where_present(tmp_path):
    assert datasheet.model_corners(tmp_path) == {}
    copy_case("model", tmp_path / "model")
    (tmp_path / "model/model").rename(tmp_path / "model/ss")
    assert list(datasheet.model_corners(tmp_path)) == ["ss"]
    (tmp_path / "model/ff").mkdir()
    with pytest.raises(datasheet.Bad):
        datasheet.model_corners(tmp_path)


def test_phase_unwrapped():
    assert datasheet.unwrap([170, -170, -150, 175]) == [170, 190, 210, 175]


def test_rows_without_value_said_plainly(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nsar_setup_slack,tt,0.5,ns,configured\n"
                    "logic_power,tt,3.2,uW,schematic\n")
    about = {"sar_setup_slack": ("Setup slack", "at least 0", "ns", False, ["tt"]),
             "model_agreement": ("Model agreement", "at most 2", "mV", False, None)}
    lines = []
    empty = datasheet.table(lines, datasheet.read_table(path), about, ["tt", "ss"], True)
    text = "\n".join(lines)
    assert empty == ["Model agreement"]
    assert "   * - Setup slack\n     - at least 0\n     - ns\n     - 0.5\n     - \n     - extracted core" in text
    assert "   * - Model agreement\n     - at most 2\n     - mV\n     - no value\n     - no value\n" in text
    assert "   * - logic_power\n" in text and "     - 3.2\n" in text
    assert "These rows have no value in this run: Model agreement." in text


def layout_run(folder, digest=None):
    spec = folder / "build/signoff/kaycol/spec"
    spec.mkdir(parents=True)
    gds = folder / "build/layout/kaycol_core.gds"
    gds.parent.mkdir(parents=True)
    gds.write_bytes(b"layout")
    digest = digest or hashlib.sha256(b"layout").hexdigest()
    (spec.parent / "report.json").write_text(json.dumps({"inputs": {"build/layout/kaycol_core.gds": digest}}))
    return spec


def test_layout_of_the_run(tmp_path, monkeypatch):
    spec = layout_run(tmp_path)
    stub = tmp_path / "draw"
    stub.write_text("#!/bin/sh\ncp \"$2\" \"$3\"\n")
    stub.chmod(0o755)
    monkeypatch.setenv("PYTHON_EXE", str(stub))
    datasheet.layout_picture(spec, tmp_path / "core.png")
    assert (tmp_path / "core.png").read_bytes() == b"layout"


def test_changed_or_missing_layout_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PYTHON_EXE", "true")
    spec = layout_run(tmp_path / "changed", digest="0" * 64)
    with pytest.raises(datasheet.Bad):
        datasheet.layout_picture(spec, tmp_path / "core.png")
    spec = layout_run(tmp_path / "missing")
    (spec.parent / "report.json").unlink()
    with pytest.raises(datasheet.Bad):
        datasheet.layout_picture(spec, tmp_path / "core.png")
    (spec.parent / "report.json").write_text("{\"inputs\": {}}")
    with pytest.raises(datasheet.Bad):
        datasheet.layout_picture(spec, tmp_path / "core.png")


def drift_samples(order):
    # Two columns whose offsets move by 2 uV/C per code on either side, in the given order
    samples = [
        {"code27": 9, "vos27_mv": 0.1, "vos_cold_mv": 0.1 - 67 * 9.5 * 0.002, "vos_hot_mv": 0.1 + 58 * 9.5 * 0.002,
         "step27_mv": 0.6},
        {"code27": -11, "vos27_mv": -0.2, "vos_cold_mv": -0.2 + 67 * 10.5 * 0.002,
         "vos_hot_mv": -0.2 - 58 * 10.5 * 0.002, "step27_mv": 0.6},
    ]
    return samples if order else samples[::-1]


@pytest.mark.parametrize("order", [True, False])
def test_drift_rule_known(order):
    fits, residual, step, allowed = datasheet.drift_rule(drift_samples(order))
    assert fits[datasheet.COLD] == pytest.approx(0.002)
    assert fits[datasheet.HOT] == pytest.approx(0.002)
    assert residual == pytest.approx(0.2)
    assert step == pytest.approx(0.6)
    assert allowed[datasheet.COLD] == pytest.approx(0.8 / (0.002 * 25.5))
    assert allowed[datasheet.HOT] == pytest.approx(allowed[datasheet.COLD])


def test_drift_records_read_and_checked(tmp_path):
    with pytest.raises(datasheet.Bad):
        datasheet.read_drift(tmp_path)
    for number, sample in enumerate(drift_samples(True), 1):
        folder = tmp_path / "drift" / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in sample.items()))
    assert [sample["code27"] for sample in datasheet.read_drift(tmp_path)] == [9, -11]
    text = (tmp_path / "drift/tt_sample_2/run.log").read_text()
    (tmp_path / "drift/tt_sample_2/run.log").write_text(text.replace("vos_hot_mv", "vos_hot"))
    with pytest.raises(datasheet.Bad):
        datasheet.read_drift(tmp_path)


def test_model_rows_from_their_own_run():
    rows = [{"row": "settling", "where": "tt", "value": "0.9", "unit": "us", "netlist": "schematic"}]
    model = [{"row": "model_gain", "where": "tt", "value": "3.99", "unit": "", "netlist": "schematic"}]
    merged = datasheet.with_model_rows(rows, model, True)
    assert [row["row"] for row in merged] == ["settling", "model_gain"]
    assert merged[1]["netlist"] == "extracted core, schematic front end, model bench run apart"
    assert merged[0]["netlist"] == "schematic"
