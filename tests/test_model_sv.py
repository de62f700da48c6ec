# Channel model in Icarus

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SOURCES = [ROOT / "model" / "kaycol_model.sv", ROOT / "tb" / "kaycol_model_tb.sv"]


def run_model(tmp_path, params, readouts="1.7 1.45\n"):
    binary = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, SOURCES)], check=True)
    steps = tmp_path / "readouts.txt"
    steps.write_text(readouts)
    result = subprocess.run(["vvp", "-n", str(binary), f"+kaycol_params={params}", f"+readouts={steps}"],
                            capture_output=True, text=True)
    return result.stdout + result.stderr


# Solve the charge balance with a gain of 1000
#   OUT - OUT0 = 4 * 0.25 / (1 + 5 / 1000)
def test_linear_known_answer(tmp_path):
    print("model: linear transfer, A = 1000, Cs/Cf = 4")
    text = run_model(tmp_path, CASES / "model_linear_params.txt")
    lines = [line.split() for line in text.splitlines() if line.startswith("readout")]
    assert len(lines) == 1, text
    vreset, vsignal, out0, out = map(float, lines[0][1:])
    assert out0 == pytest.approx(0.35, abs=1e-6)
    assert out - out0 == pytest.approx(1.0 / 1.005, abs=2e-5)


# Refuse a parameter file with a code missing or repeated
def test_incomplete_parameters_fail(tmp_path):
    text = (CASES / "model_linear_params.txt").read_text().replace("vos 5 0\n", "vos 4 0\n")
    params = tmp_path / "params.txt"
    params.write_text(text)
    assert "FATAL" in run_model(tmp_path, params)


def test_falling_transfer_fails(tmp_path):
    text = (CASES / "model_linear_params.txt").read_text().replace("vin 1.0000 6.500000000e-04", "vin 1.0000 -6.5e-04")
    assert text != (CASES / "model_linear_params.txt").read_text()
    params = tmp_path / "params.txt"
    params.write_text(text)
    assert "FATAL" in run_model(tmp_path, params)
