# Channel model in Icarus

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SOURCES = [ROOT / "model" / "kaycol_model.sv", ROOT / "tb" / "kaycol_model_tb.sv"]
LINEAR = CASES / "model_linear_params.txt"


def run_model(tmp_path, params, readouts="1.7 1.45 0\n"):
    binary = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "kaycol_model_tb", "-o", str(binary), *map(str, SOURCES)], check=True)
    steps = tmp_path / "readouts.txt"
    steps.write_text(readouts)
    result = subprocess.run(["vvp", "-n", str(binary), f"+kaycol_params={params}", f"+readouts={steps}"],
                            capture_output=True, text=True)
    return result.stdout + result.stderr


def readout_lines(text):
    """(gain setting, vreset, vsignal, out0, out) of each readout line, from the gain line before it."""
    rows, setting = [], None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["gain"]:
            setting = int(words[1])
        elif words[:1] == ["readout"]:
            assert len(words) == 5 and setting is not None, text
            rows.append((setting, *map(float, words[1:])))
            setting = None
    return rows


def edited_params(tmp_path, old, new):
    text = LINEAR.read_text()
    assert old in text
    params = tmp_path / "params.txt"
    params.write_text(text.replace(old, new))
    return params


# Solve the charge balance with a gain of 1000
#   OUT - OUT0 = 4 * 0.25 / (1 + 5 / 1000)
def test_linear_known_answer(tmp_path):
    print("model: linear transfer, A = 1000, Cs/Cf = 4")
    text = run_model(tmp_path, LINEAR)
    lines = readout_lines(text)
    assert len(lines) == 1, text
    gain, vreset, vsignal, out0, out = lines[0]
    assert gain == 0
    assert out0 == pytest.approx(0.35, abs=1e-6)
    assert out - out0 == pytest.approx(1.0 / 1.005, abs=2e-5)


# GAIN high with Cf1 = Cs reads a gain of about 1
#   OUT - OUT0 = 1 * 0.8 / (1 + 2 / 1000)
def test_gain1_known_answer(tmp_path):
    print("model: linear transfer, A = 1000, Cs/Cf1 = 1")
    text = run_model(tmp_path, LINEAR, "1.7 0.9 1\n")
    lines = readout_lines(text)
    assert len(lines) == 1, text
    gain, vreset, vsignal, out0, out = lines[0]
    assert gain == 1
    assert out0 == pytest.approx(0.35, abs=1e-6)
    assert (out - out0) / (vreset - vsignal) == pytest.approx(1.0 / 1.002, abs=2e-5)
    assert (out - out0) / (vreset - vsignal) == pytest.approx(1.0, abs=0.01)


# Each readout takes its own gain setting, in either order
def test_gain_settings_either_order(tmp_path):
    first = readout_lines(run_model(tmp_path, LINEAR, "1.7 1.45 0\n1.7 0.9 1\n"))
    second = readout_lines(run_model(tmp_path, LINEAR, "1.7 0.9 1\n1.7 1.45 0\n"))
    assert len(first) == 2 and len(second) == 2
    assert first == second[::-1]
    assert first[0][4] - first[0][3] == pytest.approx(1.0 / 1.005, abs=2e-5)
    assert first[1][4] - first[1][3] == pytest.approx(0.8 / 1.002, abs=2e-5)


# Cin1 counts at GAIN high only
#   OUT - OUT0 = 1 * 0.8 / (1 + (1 + 8 / 4) / 1000) at GAIN high, unchanged at GAIN low
def test_gain1_input_load(tmp_path):
    params = edited_params(tmp_path, "cin1 0\n", "cin1 4e-12\n")
    lines = readout_lines(run_model(tmp_path, params, "1.7 1.45 0\n1.7 0.9 1\n"))
    assert lines[0][4] - lines[0][3] == pytest.approx(1.0 / 1.005, abs=2e-5)
    assert lines[1][4] - lines[1][3] == pytest.approx(0.8 / 1.003, abs=2e-5)


# Refuse a parameter file with a code missing or repeated
def test_incomplete_parameters_fail(tmp_path):
    params = edited_params(tmp_path, "vos 5 0\n", "vos 4 0\n")
    assert "FATAL" in run_model(tmp_path, params)


# Refuse a parameter file without the GAIN-high pair
@pytest.mark.parametrize("line", ["cf1 4e-12\n", "cin1 0\n"])
def test_missing_gain1_parameter_fails(tmp_path, line):
    params = edited_params(tmp_path, line, "")
    text = run_model(tmp_path, params)
    assert "FATAL" in text and "incomplete parameters" in text
    assert not readout_lines(text)


def test_falling_transfer_fails(tmp_path):
    params = edited_params(tmp_path, "vin 1.0000 6.500000000e-04", "vin 1.0000 -6.5e-04")
    assert "FATAL" in run_model(tmp_path, params)


# Refuse a readout line without its gain setting, or with a garbled one
@pytest.mark.parametrize("readouts", ["1.7 1.45\n", "1.7 1.45 2\n", "1.7 1.45 0.5\n", "1.7 1.45 0 1\n",
                                      "1.7 1.45 0\n1.7 x 1\n"])
def test_garbled_readouts_fail(tmp_path, readouts):
    text = run_model(tmp_path, LINEAR, readouts)
    assert "FATAL" in text and "cannot read" in text
    assert "done" not in text
