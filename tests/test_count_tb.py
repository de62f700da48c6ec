# Tests of the conversion counter bench's summary
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import count_tb  # noqa: E402

# A hand-written log in the bench's format, with three failures and three unknown outputs
CASE = (CASES / "count_tb_case.log").read_text()
SUMMARY = "SUMMARY rows=138 steps=135 checks=232358 failures=3 unknown_outputs=3"


def edited(old, new):
    assert old in CASE
    return CASE.replace(old, new)


def test_case_is_read():
    figures = count_tb.parse_log(CASE)
    assert figures == {"rows": 138, "steps": 135, "checks": 232358, "failures": 3, "unknown_outputs": 3}


def test_missing_summary():
    with pytest.raises(count_tb.BenchError, match="no summary"):
        count_tb.parse_log(edited(SUMMARY + "\n", ""))


@pytest.mark.parametrize("line", [
    "SUMMARY rows=138 steps=135 checks=232358 failures=three unknown_outputs=3",
    "SUMMARY rows=138 steps=135 checks=232358 failures=3",
    "SUMMARY rows=138 steps=135 checks=232358 failures=-3 unknown_outputs=3",
    "SUMMARY steps=135 rows=138 checks=232358 failures=3 unknown_outputs=3",
])
def test_garbled_summary(line):
    with pytest.raises(count_tb.BenchError, match="garbled"):
        count_tb.parse_log(edited(SUMMARY, line))


def test_two_summaries():
    with pytest.raises(count_tb.BenchError, match="2 summary lines"):
        count_tb.parse_log(CASE + SUMMARY + "\n")


def test_zero_checks():
    text = "count_tb: reset test\nSUMMARY rows=138 steps=135 checks=0 failures=0 unknown_outputs=0\n"
    with pytest.raises(count_tb.BenchError, match="no checks"):
        count_tb.parse_log(text)


def test_too_few_steps():
    with pytest.raises(count_tb.BenchError, match="fewer than 100"):
        count_tb.parse_log(edited("steps=135", "steps=99"))
    assert count_tb.parse_log(edited("steps=135", "steps=100"))["steps"] == 100


def test_failures_against_lines():
    with pytest.raises(count_tb.BenchError, match="4 failures"):
        count_tb.parse_log(edited("failures=3", "failures=4"))
    with pytest.raises(count_tb.BenchError, match="2 failures"):
        count_tb.parse_log(edited("failures=3", "failures=2"))


def test_unknown_outputs_against_lines():
    with pytest.raises(count_tb.BenchError, match="6 unknown"):
        count_tb.parse_log(edited("unknown_outputs=3", "unknown_outputs=6"))
    with pytest.raises(count_tb.BenchError, match="garbled unknown"):
        count_tb.parse_log(edited("2 outputs x or z", "some outputs x or z"))


def test_missing_delay_file(tmp_path, capsys):
    assert count_tb.main(["--conv", str(tmp_path / "absent.txt"), "--out", str(tmp_path)]) == 1
    assert "no comparator delay file" in capsys.readouterr().out


def test_refused_delay_file(tmp_path, capsys):
    conv = CASES / "count_conv_incomplete.txt"
    assert count_tb.main(["--conv", str(conv), "--out", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "vvp failed" in out and "incomplete" in out
    assert "failures =" not in out


def test_delays_need_a_file_or_block_runs(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert count_tb.main(["--out", str(tmp_path)]) == 1
    assert "no comparator delays" in capsys.readouterr().out


def test_missing_delay_file_fails(tmp_path, capsys):
    assert count_tb.main(["--conv", str(tmp_path / "none.txt"), "--out", str(tmp_path)]) == 1
    assert "no comparator delay file" in capsys.readouterr().out
