# Tests of the trim logic bench's summary
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import sar_tb  # noqa: E402

KNOWN = (CASES / "sar_tb_known.log").read_text()
SUMMARY = "SUMMARY offsets=379 checks=21261 failures=3 unknown_outputs=3"


def edited(old, new):
    assert old in KNOWN
    return KNOWN.replace(old, new)


def test_known_answer():
    figures = sar_tb.parse_log(KNOWN)
    assert figures == {"offsets": 379, "checks": 21261, "failures": 3, "unknown_outputs": 3}


def test_missing_summary():
    with pytest.raises(sar_tb.BenchError, match="no summary"):
        sar_tb.parse_log(edited(SUMMARY + "\n", ""))


@pytest.mark.parametrize("line", [
    "SUMMARY offsets=379 checks=21261 failures=three unknown_outputs=3",
    "SUMMARY offsets=379 checks=21261 failures=3",
    "SUMMARY offsets=379 checks=21261 failures=-3 unknown_outputs=3",
    "SUMMARY checks=21261 offsets=379 failures=3 unknown_outputs=3",
])
def test_garbled_summary(line):
    with pytest.raises(sar_tb.BenchError, match="garbled"):
        sar_tb.parse_log(edited(SUMMARY, line))


def test_two_summaries():
    with pytest.raises(sar_tb.BenchError, match="2 summary lines"):
        sar_tb.parse_log(KNOWN + SUMMARY + "\n")


def test_zero_checks():
    text = "sar_tb: reset test\nSUMMARY offsets=379 checks=0 failures=0 unknown_outputs=0\n"
    with pytest.raises(sar_tb.BenchError, match="no checks"):
        sar_tb.parse_log(text)


def test_too_few_offsets():
    with pytest.raises(sar_tb.BenchError, match="fewer than 200"):
        sar_tb.parse_log(edited("offsets=379", "offsets=199"))
    assert sar_tb.parse_log(edited("offsets=379", "offsets=200"))["offsets"] == 200


def test_failures_against_lines():
    with pytest.raises(sar_tb.BenchError, match="4 failures"):
        sar_tb.parse_log(edited("failures=3", "failures=4"))
    with pytest.raises(sar_tb.BenchError, match="2 failures"):
        sar_tb.parse_log(edited("failures=3", "failures=2"))


def test_unknown_outputs_against_lines():
    with pytest.raises(sar_tb.BenchError, match="6 unknown"):
        sar_tb.parse_log(edited("unknown_outputs=3", "unknown_outputs=6"))
    with pytest.raises(sar_tb.BenchError, match="garbled unknown"):
        sar_tb.parse_log(edited("2 outputs x or z", "some outputs x or z"))


def test_missing_parameter_file(tmp_path, capsys):
    assert sar_tb.main(["--params", str(tmp_path / "absent.txt"), "--out", str(tmp_path)]) == 1
    assert "no parameter file" in capsys.readouterr().out


def test_refused_parameter_file(tmp_path, capsys):
    params = CASES / "sar_params_incomplete.txt"
    assert sar_tb.main(["--params", str(params), "--out", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "vvp failed" in out
    assert "failures =" not in out


def test_new_case_failure_counted():
    line = ("FAIL at 2077.6250 ms: START 1 ns after a rising edge: CAL or DONE changed at the first falling edge "
            "after START (cal 1 done 0)\n")
    with pytest.raises(sar_tb.BenchError, match="3 failures but the bench printed 2"):
        sar_tb.parse_log(edited(line, ""))


# The whole bench on a hand-written parameter file, START while CLK is high included
def test_bench_on_centred_parameters(tmp_path, capsys):
    assert sar_tb.main(["--params", str(CASES / "sar_params_centred.txt"), "--out", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "sar_tb: START while CLK is high" in out
    assert "failures = 0" in out and "unknown_outputs = 0" in out
