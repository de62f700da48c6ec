# Model bench measurements

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_bench  # noqa: E402
import model_params  # noqa: E402
from model_params import RunError  # noqa: E402


# Agreement picks the worst step in either order
def test_agreement_worst_step():
    model = [(1.7, 1.65, 0.35, 0.5500), (1.7, 1.45, 0.35, 1.3500)]
    transistor = [(1.7, 1.65, 0.5490), (1.7, 1.45, 1.3497)]
    assert model_bench.agreement_mv(model, transistor) == pytest.approx(1.0)
    assert model_bench.agreement_mv(model[::-1], transistor[::-1]) == pytest.approx(1.0)


def test_agreement_sign():
    model = [(1.7, 1.65, 0.35, 0.548)]
    transistor = [(1.7, 1.65, 0.550)]
    assert model_bench.agreement_mv(model, transistor) == pytest.approx(2.0)


def test_agreement_count_mismatch_fails():
    with pytest.raises(RunError):
        model_bench.agreement_mv([(1.7, 1.65, 0.35, 0.55)], [])


# Gain is OUT's move over the column's, not its inverse
def test_cds_gain():
    assert model_bench.cds_gain((1.7, 1.45, 0.35, 1.35)) == pytest.approx(4.0)


# INL of a straight line is zero, and a bow of 1 mV over 0.8 V reads 0.125 %
def test_inl_known():
    straight = [(1.7, 1.7 - 0.005 * i, 0.35, 0.35 + 0.02 * i) for i in range(41)]
    assert model_bench.inl_pct(straight) == pytest.approx(0.0, abs=1e-9)
    bowed = [row[:3] + (row[3] + (1e-3 if i == 20 else 0.0),) for i, row in enumerate(straight)]
    assert model_bench.inl_pct(bowed) == pytest.approx(0.125, rel=1e-6)


def test_inl_falling_span_fails():
    with pytest.raises(RunError):
        model_bench.inl_pct([(1.7, 1.7, 0.35, 0.35), (1.7, 1.6, 0.35, 0.35), (1.7, 1.5, 0.35, 0.30)])


# The model bench's lines
def test_model_output_read():
    text = ("readout 1.7 1.65 0.35 0.55\nspan 1.7 1.7 0.35 0.35\nspan 1.7 1.6 0.35 0.75\n"
            "span 1.7 1.5 0.35 1.15\ndone 1\n")
    readouts, span = model_bench.read_model_output(text)
    assert readouts == [(1.7, 1.65, 0.35, 0.55)]
    assert len(span) == 3


@pytest.mark.parametrize("text", [
    "",
    "readout 1.7 1.65 0.35 0.55\nspan 1.7 1.7 0.35 0.35\nspan 1.7 1.6 0.35 0.75\nspan 1.7 1.5 0.35 1.15\n",
    "readout 1.7 1.65 0.35\nspan 1.7 1.7 0.35 0.35\nspan 1.7 1.6 0.35 0.75\nspan 1.7 1.5 0.35 1.15\ndone 1\n",
    "readout 1.7 1.65 0.35 x\nspan 1.7 1.7 0.35 0.35\nspan 1.7 1.6 0.35 0.75\nspan 1.7 1.5 0.35 1.15\ndone 1\n",
    "readout 1.7 1.65 0.35 0.55\nspan 1.7 1.7 0.35 0.35\ndone 1\n",
])
def test_model_output_garbled_fails(text):
    with pytest.raises((RunError, ValueError)):
        model_bench.read_model_output(text)


# Transistor readouts need every figure
def test_transistor_readouts_missing_fails():
    values = {f"{name}_{step}": 1.0 for step in (50, 150) for name in ("col_reset", "col_signal", "out")}
    with pytest.raises(RunError):
        model_bench.transistor_readouts(values)


# ngspice prints and errors
def test_read_values_and_errors():
    text = "half_step_mv = 3.1e-01\nout_50              =  5.498863e-01 from=  5.4e-06 to=  5.9e-06\nNote: fine\n"
    values = model_params.read_values(text)
    assert values == {"half_step_mv": pytest.approx(0.31), "out_50": pytest.approx(0.5498863)}
    assert model_params.log_errors(text) == []
    assert model_params.log_errors("Error: no such vector v(x)\n")
    assert model_params.log_errors("meas tran out_50 failed!\n")


# The DC transfer keeps only rising points
def test_rising_transfer():
    rows = [(0.05 + 0.01 * i, -1e-3 + 1e-5 * i) for i in range(30)]
    rows.append((0.40, -2e-3))
    kept = model_params.rising_transfer(rows[::-1])
    assert kept[0][0] == pytest.approx(0.05)
    assert all(b[0] > a[0] and b[1] > a[1] for a, b in zip(kept, kept[1:]))
    assert (0.40, -2e-3) not in kept


def test_rising_transfer_short_fails():
    with pytest.raises(RunError):
        model_params.rising_transfer([(0.1, 0.0), (0.2, 1e-5)])


def test_read_columns(tmp_path):
    path = tmp_path / "transfer.txt"
    path.write_text(" -3.3e-01  2.16e-02 -3.3e-01 -1.62e-03 \n -3.2e-01  3.1e-02 -3.2e-01 -1.15e-03 \n")
    assert model_params.read_columns(path, (1, 3)) == [(0.0216, -0.00162), (0.031, -0.00115)]
    path.write_text(" -3.3e-01  2.16e-02 \n")
    with pytest.raises(RunError):
        model_params.read_columns(path, (1, 3))
    path.write_text("")
    with pytest.raises(RunError):
        model_params.read_columns(path, (1, 3))
