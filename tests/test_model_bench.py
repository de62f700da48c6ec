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
    with pytest.raises(RunError):
        model_bench.agreement_mv([], [])


# agree_mv is the worst over both gain settings, whichever holds it
def test_agreement_both_settings():
    model4 = [(1.7, 1.65, 0.35, 0.5500), (1.7, 1.45, 0.35, 1.3500)]
    transistor4 = [(1.7, 1.65, 0.5490), (1.7, 1.45, 1.3497)]
    model1 = [(1.7, 0.9, 0.35, 1.1500)]
    for error, worst in ((0.0002, 1.0), (0.0030, 3.0)):
        transistor1 = [(1.7, 0.9, 1.1500 + error)]
        agree = model_bench.agreements_mv({0: model4, 1: model1}, {0: transistor4, 1: transistor1})
        assert agree[0] == pytest.approx(1.0)
        assert agree[1] == pytest.approx(1e3 * error)
        assert max(agree.values()) == pytest.approx(worst)
    with pytest.raises(RunError):
        model_bench.agreements_mv({0: model4, 1: []}, {0: transistor4, 1: transistor1})
    with pytest.raises(RunError):
        model_bench.agreements_mv({0: model4}, {0: transistor4})


# Gain is OUT's move over the column's, not its inverse
def test_cds_gain():
    assert model_bench.cds_gain((1.7, 1.45, 0.35, 1.35)) == pytest.approx(4.0)
    assert model_bench.cds_gain((1.7, 0.9, 0.35, 1.15)) == pytest.approx(1.0)


# INL of a straight line is zero, and a bow of 1 mV over 0.8 V reads 0.125 %
def test_inl_known():
    straight = [(1.7, 1.7 - 0.005 * i, 0.35, 0.35 + 0.02 * i) for i in range(41)]
    assert model_bench.inl_pct(straight) == pytest.approx(0.0, abs=1e-9)
    bowed = [row[:3] + (row[3] + (1e-3 if i == 20 else 0.0),) for i, row in enumerate(straight)]
    assert model_bench.inl_pct(bowed) == pytest.approx(0.125, rel=1e-6)


def test_inl_falling_span_fails():
    with pytest.raises(RunError):
        model_bench.inl_pct([(1.7, 1.7, 0.35, 0.35), (1.7, 1.6, 0.35, 0.35), (1.7, 1.5, 0.35, 0.30)])


# The model bench's lines, grouped by gain setting
SPAN = "span 1.7 1.7 0.35 0.35\nspan 1.7 1.6 0.35 0.75\nspan 1.7 1.5 0.35 1.15\n"


def test_model_output_read():
    text = "gain 0\nreadout 1.7 1.65 0.35 0.55\n" + SPAN + "done 1\n"
    readouts, span = model_bench.read_model_output(text)
    assert readouts == {0: [(1.7, 1.65, 0.35, 0.55)], 1: []}
    assert len(span) == 3


def test_model_output_both_settings_either_order():
    lines = ["gain 0\nreadout 1.7 1.65 0.35 0.55", "gain 1\nreadout 1.7 0.9 0.35 1.15",
             "gain 0\nreadout 1.7 1.45 0.35 1.35"]
    for order in (lines, lines[::-1]):
        readouts, _ = model_bench.read_model_output("\n".join(order) + "\n" + SPAN + "done 3\n")
        assert sorted(readouts[0]) == [(1.7, 1.45, 0.35, 1.35), (1.7, 1.65, 0.35, 0.55)]
        assert readouts[1] == [(1.7, 0.9, 0.35, 1.15)]


@pytest.mark.parametrize("text", [
    "",
    "gain 0\nreadout 1.7 1.65 0.35 0.55\n" + SPAN,
    "gain 0\nreadout 1.7 1.65 0.35\n" + SPAN + "done 1\n",
    "gain 0\nreadout 1.7 1.65 0.35 x\n" + SPAN + "done 1\n",
    "gain 0\nreadout 1.7 1.65 0.35 0.55\nspan 1.7 1.7 0.35 0.35\ndone 1\n",
    "readout 1.7 1.65 0.35 0.55\n" + SPAN + "done 1\n",
    "gain 2\nreadout 1.7 1.65 0.35 0.55\n" + SPAN + "done 1\n",
    "gain\nreadout 1.7 1.65 0.35 0.55\n" + SPAN + "done 1\n",
    "gain 0\nreadout 1.7 1.65 0.35 0.55\nreadout 1.7 0.9 0.35 1.15\n" + SPAN + "done 2\n",
    "gain 0\nreadout 1.7 1.65 0.35 0.55\ngain 1\nreadout 1.7 0.9 0.35 1.15\n" + SPAN + "done 1\n",
    "gain 0\nreadout 0 1.7 1.65 0.35 0.55\n" + SPAN + "done 1\n",
])
def test_model_output_garbled_fails(text):
    with pytest.raises((RunError, ValueError)):
        model_bench.read_model_output(text)


# Transistor readouts need every figure
def test_transistor_readouts_missing_fails():
    values = {f"{name}_{readout}": 1.0 for readout in (1, 2) for name in ("col_reset", "col_signal", "out")}
    with pytest.raises(RunError):
        model_bench.transistor_readouts(values)
    with pytest.raises(RunError):
        model_bench.transistor_readouts(values, 1)


def test_transistor_readouts_in_order():
    values = {}
    for readout, step in ((1, 0.2), (2, 0.5), (3, 0.8)):
        values.update({f"col_reset_{readout}": 1.7, f"col_signal_{readout}": 1.7 - step,
                       f"out_{readout}": 0.35 + step})
    readouts = model_bench.transistor_readouts(values, 1)
    assert readouts == [(1.7, 1.7 - 0.2, 0.55), (1.7, 1.7 - 0.5, 0.85), (1.7, 1.7 - 0.8, 1.15)]
    model_bench.check_steps(readouts, 1)
    with pytest.raises(RunError, match="not 50 mV"):
        model_bench.check_steps(readouts, 0)


# A step more than 5 % away from the setting's fails
def test_check_steps_tolerance():
    model_bench.check_steps([(1.7, 1.7 - 0.0524, 0.0), (1.7, 1.7 - 0.1430, 0.0), (1.7, 1.45, 0.0)], 0)
    with pytest.raises(RunError, match="not 250 mV"):
        model_bench.check_steps([(1.7, 1.65, 0.0), (1.7, 1.55, 0.0), (1.7, 1.7 - 0.2370, 0.0)], 0)


# Override parameters land after the deck's own and ahead of its control block
def test_with_parameters():
    body = [".include a.inc", ".param gainsel = 0", "v1 a 0 {gainsel}", ".control", "op", ".endc", ".end"]
    out = model_params.with_parameters(body, {"gainsel": 1})
    assert out == body[:3] + [".param gainsel = 1"] + body[3:]
    assert model_params.with_parameters(body, {}) == body
    assert model_params.with_parameters(body[:3], {"gainsel": 1})[-1] == ".param gainsel = 1"


# The parameter file holds both gain settings' pairs
def test_write_parameters(tmp_path):
    parameters = {"vcm": 0.35, "vref": 0.9, "cs": 1.9e-12, "cf": 0.48e-12, "cin": 0.05e-12, "cf1": 1.9e-12,
                  "cin1": 0.06e-12, "half_step": 3e-4, "tau_trial": 6e-5, "vos_dc_code": 32,
                  "vos": [(k, 1e-3 * k) for k in range(-32, 32)], "vin": [(0.1, -1e-3), (0.2, 1e-3)]}
    path = tmp_path / "params.txt"
    model_params.write_parameters(parameters, path)
    lines = path.read_text().splitlines()
    names = [line.split()[0] for line in lines]
    assert names[:9] == ["vcm", "vref", "cs", "cf", "cin", "cf1", "cin1", "half_step", "tau_trial"]
    assert float(lines[5].split()[1]) == pytest.approx(1.9e-12)
    assert names.count("vos") == 64 and names.count("vin") == 2
    del parameters["cf1"]
    with pytest.raises(KeyError):
        model_params.write_parameters(parameters, path)


# ngspice prints and errors
def test_read_values_and_errors():
    text = "half_step_mv = 3.1e-01\nout_1               =  5.498863e-01 from=  5.4e-06 to=  5.9e-06\nNote: fine\n"
    values = model_params.read_values(text)
    assert values == {"half_step_mv": pytest.approx(0.31), "out_1": pytest.approx(0.5498863)}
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


def test_conversions_read():
    text = ("conversion 5.0e-02 1.99e-01 185.757 186\nconversion 2.5e-01 9.97e-01 928.994 929\n"
            "codes 931\nlsb_uv 269.1\nadc_dnl 0.00043\nadc_inl 0.04649\n")
    rows, figures = model_bench.read_conversions(text)
    assert rows == [(0.05, 0.199, 185.757, 186), (0.25, 0.997, 928.994, 929)]
    assert figures["adc_dnl"] == pytest.approx(0.00043) and figures["adc_inl"] == pytest.approx(0.04649)


@pytest.mark.parametrize("text", ["conversion 0.05 0.2 185.7\nadc_dnl 0\nadc_inl 0\ncodes 931\n",
                                  "conversion 0.05 0.2 185.7 186\nadc_inl 0\ncodes 931\n",
                                  "adc_dnl 0\nadc_inl 0\ncodes 931\n"])
def test_conversions_short_or_garbled_fail(text):
    with pytest.raises(model_params.RunError):
        model_bench.read_conversions(text)


def test_conversion_agreement_worst_step_either_order():
    model = [(0.05, 0.2, 185.8, 186), (0.25, 1.0, 929.1, 929)]
    transistors = [(0.05, 185.9, 186), (0.25, 929.5, 929)]
    assert model_bench.conversion_agreement(model, transistors) == pytest.approx(0.4)
    assert model_bench.conversion_agreement(model[::-1], transistors[::-1]) == pytest.approx(0.4)
    with pytest.raises(model_params.RunError):
        model_bench.conversion_agreement(model[:1], transistors)
