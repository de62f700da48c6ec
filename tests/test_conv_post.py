# Conversion results from the comparator's edges

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import conv_post  # noqa: E402


def write_rows(folder, **values):
    text = "".join(f"{name} = {value!r}\n" for name, value in values.items())
    (folder / "conv_rows.txt").write_text(text)


def one_row(reset_ns, signal_ns):
    """A row whose ramps start at 1.6 and 4.0 us, with its edges that long after them."""
    return {"tres1": 1.6e-6, "tsig1": 4.0e-6, "edge_reset1": 1.6e-6 + reset_ns * 1e-9,
            "edge_signal1": 4.0e-6 + signal_ns * 1e-9}


def test_zero_is_the_edge_difference_in_counts(tmp_path, capsys):
    write_rows(tmp_path, **one_row(312.0, 337.0))
    assert conv_post.main(["--dir", str(tmp_path)]) == 0
    assert "fine_zero = 2.5" in capsys.readouterr().out


@pytest.mark.parametrize("reset_ns, signal_ns, expected", [(304.9, 305.1, 0.02), (305.1, 304.9, -0.02)])
def test_edges_either_side_of_a_clock_edge_in_both_orders(reset_ns, signal_ns, expected):
    # CCLK rises 305 ns after each ramp's start: a counter reads 31 against 30 in one order and 30
    # against 31 in the other, while the edges give the small difference with its sign.
    assert conv_post.report(one_row(reset_ns, signal_ns))["fine_zero"] == pytest.approx(expected, abs=1e-9)


def test_gain_from_two_rows():
    values = {**one_row(200.0, 2062.0), "tres2": 16.1e-6, "tsig2": 18.5e-6, "edge_reset2": 16.3e-6,
              "edge_signal2": 18.5e-6 + 9510e-9, "result1": 186, "result2": 931, "step1": 0.05, "step2": 0.25}
    figures = conv_post.report(values)
    assert figures["fine1"] == pytest.approx(186.2)
    assert figures["fine2"] == pytest.approx(931.0)
    assert figures["adc_gain"] == pytest.approx(745 / 0.2 * (1.1 / 1024) / 4)
    assert figures["adc_gain_fine"] == pytest.approx(744.8 / 0.2 * (1.1 / 1024) / 4)
    assert "fine_zero" not in figures


def test_swapped_rows_give_the_same_gain():
    first = {**one_row(200.0, 2062.0), "tres2": 16.1e-6, "tsig2": 18.5e-6, "edge_reset2": 16.3e-6,
             "edge_signal2": 18.5e-6 + 9510e-9, "result1": 186, "result2": 931, "step1": 0.05, "step2": 0.25}
    swapped = {"tres1": 1.6e-6, "tsig1": 4.0e-6, "edge_reset1": 1.8e-6, "edge_signal1": 4.0e-6 + 9510e-9,
               "tres2": 16.1e-6, "tsig2": 18.5e-6, "edge_reset2": 16.3e-6, "edge_signal2": 18.5e-6 + 2062e-9,
               "result1": 931, "result2": 186, "step1": 0.25, "step2": 0.05}
    assert conv_post.report(swapped)["adc_gain"] == pytest.approx(conv_post.report(first)["adc_gain"])


def test_a_factor_of_two_in_the_steps_shows():
    values = {**one_row(200.0, 2062.0), "tres2": 16.1e-6, "tsig2": 18.5e-6, "edge_reset2": 16.3e-6,
              "edge_signal2": 18.5e-6 + 9510e-9, "result1": 186, "result2": 931, "step1": 0.1, "step2": 0.5}
    assert conv_post.report(values)["adc_gain"] == pytest.approx(0.5, rel=0.01)


@pytest.mark.parametrize("damage", ["missing", "garbled", "edge_first", "no_second_result"])
def test_bad_input_fails(tmp_path, damage, capsys):
    values = one_row(300.0, 300.0)
    if damage == "missing":
        del values["edge_signal1"]
    if damage == "edge_first":
        values["edge_reset1"] = 1.5e-6
    if damage == "no_second_result":
        values.update({"tres2": 16.1e-6, "tsig2": 18.5e-6, "edge_reset2": 16.3e-6, "edge_signal2": 19e-6})
    write_rows(tmp_path, **values)
    if damage == "garbled":
        (tmp_path / "conv_rows.txt").write_text("tres1 = 1.6e-06\nedge_reset1 = nothing\n")
    assert conv_post.main(["--dir", str(tmp_path)]) == 1
    assert "conv_post:" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    assert conv_post.main(["--dir", str(tmp_path)]) == 1
    assert "conv_rows.txt is missing" in capsys.readouterr().err


def test_gain_from_the_counter_when_an_edge_is_missing():
    # A comparator that is already high at the signal ramp's start leaves its edge at 0
    values = {**one_row(200.0, 2062.0), "tres2": 16.1e-6, "tsig2": 18.5e-6, "edge_reset2": 16.3e-6,
              "edge_signal2": 0.0, "result1": 1, "result2": 1, "step1": 0.05, "step2": 0.25}
    figures = conv_post.report(values)
    assert figures["adc_gain"] == pytest.approx(0.0)
    assert "adc_gain_fine" not in figures


def test_zero_without_an_edge_fails():
    values = one_row(300.0, 300.0)
    values["edge_signal1"] = 0.0
    with pytest.raises(conv_post.Bad):
        conv_post.report(values)
