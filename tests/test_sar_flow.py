# Tests of the trim logic's flow bench
import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import sar_flow  # noqa: E402

SESSION = """\
unannotated_loaded_drivers 0
 time 1ns
 capacitance 1pF
worst slack max 21.6515
worst slack min 0.2008
"""

CONFIG = """\
PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/a.sv \\
  $(PROJECT_ROOT)/rtl/b.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SLOW_LIB_FILES = $(PROJECT_ROOT)/lib/slow.lib
export FAST_LIB_FILES = $(PROJECT_ROOT)/lib/fast.lib
"""


def test_slacks_are_read():
    assert sar_flow.parse_slacks(SESSION) == (21.6515, 0.2008)


def test_negative_slack_is_read():
    setup, hold = sar_flow.parse_slacks(SESSION.replace("min 0.2008", "min -0.0350"))
    assert hold == -0.035


@pytest.mark.parametrize("old, new", [
    ("worst slack min 0.2008\n", ""),
    ("max 21.6515", "max 21.6.515"),
    ("max 21.6515", "max 1e+30"),
    ("time 1ns", "time 1ps"),
    ("drivers 0", "drivers 2"),
    ("unannotated_loaded_drivers 0\n", ""),
])
def test_garbled_session_fails(old, new):
    with pytest.raises(sar_flow.FlowError):
        sar_flow.parse_slacks(SESSION.replace(old, new))


def test_violations_are_counted():
    report = "violation type: Short\n\tsrcs: net:a net:b\nviolation type: Metal Spacing\n\tsrcs: net:c\n"
    log = "[INFO DRT-0199]   Number of violations = 9.\n[INFO DRT-0199]   Number of violations = 2.\n"
    assert sar_flow.parse_violations(report, log) == 2


def test_clean_route_is_zero():
    assert sar_flow.parse_violations("", "[INFO DRT-0199]   Number of violations = 0.\n") == 0


def test_route_log_disagreeing_fails():
    with pytest.raises(sar_flow.FlowError):
        sar_flow.parse_violations("", "[INFO DRT-0199]   Number of violations = 3.\n")


def test_route_log_without_count_fails():
    with pytest.raises(sar_flow.FlowError):
        sar_flow.parse_violations("", "")


def test_flow_configuration_is_read():
    config = sar_flow.read_config(ROOT / "flow" / "config.mk")
    files = [Path(word).relative_to(ROOT).as_posix() for word in config["VERILOG_FILES"].split()]
    makefile = (ROOT / "Makefile").read_text()
    assert files == re.search(r"^FLOW_RTL := (.*)$", makefile, re.M).group(1).split()
    assert Path(config["SDC_FILE"]).is_file()
    assert "ss_" in config["SLOW_LIB_FILES"] and "ff_" in config["FAST_LIB_FILES"]


# A fake project with a routed design newer than its sources
@pytest.fixture
def project(tmp_path, monkeypatch):
    for name in ("rtl/a.sv", "rtl/b.sv", "flow/constraint.sdc", "lib/slow.lib", "lib/fast.lib"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text("source\n")
    (tmp_path / "flow" / "config.mk").write_text(CONFIG)
    outputs = [sar_flow.RESULTS / "6_final.odb", sar_flow.RESULTS / "6_final.v",
               sar_flow.RESULTS / "6_final.spef", sar_flow.REPORTS / "5_route_drc.rpt"]
    for path in outputs:
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / path).write_text("")
    log = tmp_path / sar_flow.LOGS / "5_2_route.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    for path in tmp_path.rglob("*"):
        if path.is_file():
            stamp = 2000 if "build" in path.parts else 1000
            os.utime(path, (stamp, stamp))
    monkeypatch.setattr(sar_flow, "ROOT", tmp_path)
    return tmp_path


def corners(slacks):
    """A stand-in for OpenSTA that gives each Liberty file its own slacks."""
    return lambda sta, liberty, netlist, sdc, spef: slacks[liberty.stem]


def figures(capsys):
    lines = capsys.readouterr().out.strip().splitlines()
    assert len(lines) == 3
    return dict((name, float(value)) for name, value in (line.split(" = ") for line in lines))


def test_worst_corner_slow_first(project, monkeypatch, capsys):
    monkeypatch.setattr(sar_flow, "time_corner", corners({"slow": (1.5, 0.9), "fast": (4.0, 0.3)}))
    assert sar_flow.main([]) == 0
    assert figures(capsys) == {"setup_slack_ns": 1.5, "hold_slack_ns": 0.3, "route_violations": 0}


def test_worst_corner_fast_first(project, monkeypatch, capsys):
    monkeypatch.setattr(sar_flow, "time_corner", corners({"slow": (4.0, 0.3), "fast": (1.5, 0.9)}))
    assert sar_flow.main([]) == 0
    assert figures(capsys) == {"setup_slack_ns": 1.5, "hold_slack_ns": 0.3, "route_violations": 0}


def test_missing_report_fails(project, monkeypatch, capsys):
    monkeypatch.setattr(sar_flow, "time_corner", corners({"slow": (1.0, 1.0), "fast": (1.0, 1.0)}))
    (project / sar_flow.REPORTS / "5_route_drc.rpt").unlink()
    assert sar_flow.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "5_route_drc.rpt: missing" in captured.err


def test_missing_routed_design_fails(project, monkeypatch, capsys):
    monkeypatch.setattr(sar_flow, "time_corner", corners({"slow": (1.0, 1.0), "fast": (1.0, 1.0)}))
    (project / sar_flow.RESULTS / "6_final.odb").unlink()
    assert sar_flow.main([]) == 1
    assert "6_final.odb: missing" in capsys.readouterr().err


def test_stale_report_fails(project, monkeypatch, capsys):
    monkeypatch.setattr(sar_flow, "time_corner", corners({"slow": (1.0, 1.0), "fast": (1.0, 1.0)}))
    os.utime(project / "rtl" / "b.sv", (3000, 3000))
    assert sar_flow.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "older than" in captured.err and "b.sv" in captured.err


def test_stale_flow_file_fails(project, monkeypatch, capsys):
    monkeypatch.setattr(sar_flow, "time_corner", corners({"slow": (1.0, 1.0), "fast": (1.0, 1.0)}))
    os.utime(project / "flow" / "constraint.sdc", (3000, 3000))
    assert sar_flow.main([]) == 1
    assert "constraint.sdc" in capsys.readouterr().err
