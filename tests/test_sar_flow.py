# Tests of the column logic's flow bench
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
worst slack max 1.0606
worst slack min 0.2008
clock slack clk max 21.6515
clock slack clk min 0.8913
clock slack cclk max 1.0606
clock slack cclk min 0.2008
register paths clk cclk 0
register paths cclk clk 0
register paths clk clk 14
"""

CONFIG = """\
PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export DESIGN_NAME = kaycol_demo
export PLATFORM = sky130hd
export WORK_HOME = $(PROJECT_ROOT)/build/flow
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/a.sv \\
  $(PROJECT_ROOT)/rtl/b.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SLOW_LIB_FILES = $(PROJECT_ROOT)/lib/slow.lib
export FAST_LIB_FILES = $(PROJECT_ROOT)/lib/fast.lib
"""


def test_slacks_are_read():
    assert sar_flow.parse_slacks(SESSION) == (1.0606, 0.2008)


def test_clock_slacks_are_read():
    assert sar_flow.parse_clocks(SESSION) == {"clk": (21.6515, 0.8913), "cclk": (1.0606, 0.2008)}


@pytest.mark.parametrize("old, new", [
    ("clock slack cclk min 0.2008\n", ""),
    ("clock slack clk max 21.6515", "clock slack clk max none"),
    ("clock slack clk max 21.6515", "clock slack clk max 1e+30"),
    ("clock slack cclk max 1.0606", "clock slack cclk max 1.06.06"),
    ("clock slack clk min 0.8913\n", "clock slack clk min 0.8913\nclock slack clk min 0.5\n"),
])
def test_garbled_clock_slacks_fail(old, new):
    with pytest.raises(sar_flow.FlowError):
        sar_flow.parse_clocks(SESSION.replace(old, new))


def test_separate_clocks_pass():
    sar_flow.parse_crossings(SESSION)


@pytest.mark.parametrize("old, new", [
    ("paths clk cclk 0", "paths clk cclk 3"),
    ("paths cclk clk 0", "paths cclk clk 1"),
    ("paths clk clk 14", "paths clk clk 0"),
    ("register paths cclk clk 0\n", ""),
])
def test_clock_crossing_fails(old, new):
    with pytest.raises(sar_flow.FlowError):
        sar_flow.parse_crossings(SESSION.replace(old, new))


def test_negative_slack_is_read():
    setup, hold = sar_flow.parse_slacks(SESSION.replace("min 0.2008", "min -0.0350"))
    assert hold == -0.035


@pytest.mark.parametrize("old, new", [
    ("worst slack min 0.2008\n", ""),
    ("slack max 1.0606", "slack max 1.06.06"),
    ("slack max 1.0606", "slack max 1e+30"),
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

    # Follow the design into the Makefile's paths
    results, _, _ = sar_flow.flow_folders(config)
    assert config["DESIGN_NAME"] == "kaycol_collogic"
    flow_results = re.search(r"^FLOW_RESULTS := (.*)$", makefile, re.M).group(1)
    assert results == ROOT / flow_results
    assert re.search(r"^FLOW_GATES := build/flow/kaycol_collogic_gates\.spice$", makefile, re.M)


def test_missing_design_name_fails(tmp_path):
    path = tmp_path / "config.mk"
    path.write_text(CONFIG.replace("export DESIGN_NAME = kaycol_demo\n", ""))
    with pytest.raises(sar_flow.FlowError, match="DESIGN_NAME"):
        sar_flow.read_config(path)


# A fake project with a routed design newer than its sources
RESULTS = Path("build/flow/results/sky130hd/kaycol_demo/base")
REPORTS = Path("build/flow/reports/sky130hd/kaycol_demo/base")
LOGS = Path("build/flow/logs/sky130hd/kaycol_demo/base")


@pytest.fixture
def project(tmp_path, monkeypatch):
    for name in ("rtl/a.sv", "rtl/b.sv", "flow/constraint.sdc", "lib/slow.lib", "lib/fast.lib"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text("source\n")
    (tmp_path / "flow" / "config.mk").write_text(CONFIG)
    outputs = [RESULTS / "6_final.odb", RESULTS / "6_final.v", RESULTS / "6_final.spef", REPORTS / "5_route_drc.rpt"]
    for path in outputs:
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / path).write_text("")
    log = tmp_path / LOGS / "5_2_route.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    for path in tmp_path.rglob("*"):
        if path.is_file():
            stamp = 2000 if "build" in path.parts else 1000
            os.utime(path, (stamp, stamp))
    monkeypatch.setattr(sar_flow, "ROOT", tmp_path)
    return tmp_path


def corners(slacks):
    """A stand-in for OpenSTA that gives each Liberty file its own slacks, clock by clock."""
    def time_corner(sta, liberty, design, netlist, sdc, spef):
        assert design == "kaycol_demo"
        clocks = slacks[liberty.stem]
        return (min(setup for setup, _ in clocks.values()), min(hold for _, hold in clocks.values()), clocks)
    return time_corner


def figures(capsys):
    lines = capsys.readouterr().out.strip().splitlines()
    assert len(lines) == 7
    return dict((name, float(value)) for name, value in (line.split(" = ") for line in lines))


def test_worst_corner_slow_first(project, monkeypatch, capsys):
    monkeypatch.setattr(sar_flow, "time_corner", corners({
        "slow": {"clk": (20.0, 0.9), "cclk": (1.5, 1.1)},
        "fast": {"clk": (22.0, 0.3), "cclk": (4.0, 0.4)},
    }))
    assert sar_flow.main([]) == 0
    assert figures(capsys) == {
        "setup_slack_ns": 1.5, "hold_slack_ns": 0.3, "route_violations": 0,
        "clk_setup_slack_ns": 20.0, "clk_hold_slack_ns": 0.3,
        "cclk_setup_slack_ns": 1.5, "cclk_hold_slack_ns": 0.4,
    }


def test_worst_corner_fast_first(project, monkeypatch, capsys):
    monkeypatch.setattr(sar_flow, "time_corner", corners({
        "slow": {"clk": (22.0, 0.3), "cclk": (4.0, 0.4)},
        "fast": {"clk": (20.0, 0.9), "cclk": (1.5, 1.1)},
    }))
    assert sar_flow.main([]) == 0
    assert figures(capsys) == {
        "setup_slack_ns": 1.5, "hold_slack_ns": 0.3, "route_violations": 0,
        "clk_setup_slack_ns": 20.0, "clk_hold_slack_ns": 0.3,
        "cclk_setup_slack_ns": 1.5, "cclk_hold_slack_ns": 0.4,
    }


EVEN = {corner: {"clk": (1.0, 1.0), "cclk": (1.0, 1.0)} for corner in ("slow", "fast")}


def test_missing_report_fails(project, monkeypatch, capsys):
    monkeypatch.setattr(sar_flow, "time_corner", corners(EVEN))
    (project / REPORTS / "5_route_drc.rpt").unlink()
    assert sar_flow.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "5_route_drc.rpt: missing" in captured.err


def test_missing_routed_design_fails(project, monkeypatch, capsys):
    monkeypatch.setattr(sar_flow, "time_corner", corners(EVEN))
    (project / RESULTS / "6_final.odb").unlink()
    assert sar_flow.main([]) == 1
    assert "6_final.odb: missing" in capsys.readouterr().err


def test_stale_report_fails(project, monkeypatch, capsys):
    monkeypatch.setattr(sar_flow, "time_corner", corners(EVEN))
    os.utime(project / "rtl" / "b.sv", (3000, 3000))
    assert sar_flow.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "older than" in captured.err and "b.sv" in captured.err


def test_stale_flow_file_fails(project, monkeypatch, capsys):
    monkeypatch.setattr(sar_flow, "time_corner", corners(EVEN))
    os.utime(project / "flow" / "constraint.sdc", (3000, 3000))
    assert sar_flow.main([]) == 1
    assert "constraint.sdc" in capsys.readouterr().err


# One OpenSTA session replaced by a recorded output
def session(monkeypatch, text):
    monkeypatch.setattr(sar_flow.shutil, "which", lambda name: "/usr/bin/" + name)
    monkeypatch.setattr(sar_flow.subprocess, "run",
                        lambda *args, **kwargs: sar_flow.subprocess.CompletedProcess(args, 0, text, ""))
    return sar_flow.time_corner("sta", Path("slow.lib"), "kaycol_demo", Path("a.v"), Path("a.sdc"), Path("a.spef"))


def test_session_gives_both_clocks(monkeypatch):
    setup, hold, clocks = session(monkeypatch, SESSION)
    assert (setup, hold) == (1.0606, 0.2008)
    assert clocks == {"clk": (21.6515, 0.8913), "cclk": (1.0606, 0.2008)}


def test_clocks_short_of_the_design_fail(monkeypatch):
    with pytest.raises(sar_flow.FlowError, match="differ"):
        session(monkeypatch, SESSION.replace("worst slack max 1.0606", "worst slack max 0.5000"))


def test_crossing_in_session_fails(monkeypatch):
    with pytest.raises(sar_flow.FlowError, match="join clk and cclk"):
        session(monkeypatch, SESSION.replace("paths clk cclk 0", "paths clk cclk 2"))
