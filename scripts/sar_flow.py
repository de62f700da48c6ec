#!/usr/bin/env python3
# KAYCOL column logic slack and routing

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = Path("flow/config.mk")
CORNERS = ("slow", "fast")
CLOCKS = ("clk", "cclk")

# OpenSTA reports an unconstrained design as a slack of about 1e30.
LARGEST_SLACK_NS = 1e6

TIMING_SCRIPT = """\
read_liberty {liberty}
read_verilog {netlist}
link_design {design}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}

# Count loaded drivers without parasitics
# A dummy load that the tree builder adds drives no net, so it is left out.
with_output_to_variable annotation {{ report_parasitic_annotation -report_unannotated }}
set loaded 0
foreach line [split $annotation "\n"] {{
  set name [string trim $line]
  if {{$name eq "" || [string match "Found *" $name]}} continue
  set pin [get_pins -quiet $name]
  if {{$pin eq ""}} {{ set pin [get_ports -quiet $name] }}
  set net [expr {{$pin eq "" ? "" : [get_nets -quiet -of_objects $pin]}}]
  if {{$pin eq "" || $net ni {{"" NULL}}}} {{
    puts "unannotated driver $name"
    incr loaded
  }}
}}
puts "unannotated_loaded_drivers $loaded"

report_units
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Take each clock's worst slack
foreach clock {{{clocks}}} {{
  foreach side {{max min}} {{
    set worst ""
    foreach path [find_timing_paths -path_delay $side -to [get_clocks $clock] -group_path_count 10] {{
      set slack [get_property $path slack]
      if {{$worst eq "" || $slack < $worst}} {{ set worst $slack }}
    }}
    puts "clock slack $clock $side [expr {{$worst eq "" ? "none" : [format %.4f $worst]}}]"
  }}
}}

# Count register paths between the clocks with their groups lifted
# Paths within clk show that the search works.
unset_clock_groups -asynchronous -name domains
foreach {{from to}} {{clk cclk cclk clk clk clk}} {{
  set paths [find_timing_paths -from [all_registers -clock $from] -to [all_registers -clock $to] \\
    -unconstrained -group_path_count 100]
  puts "register paths $from $to [llength $paths]"
}}
"""


class FlowError(Exception):
    pass


def say(text):
    print(text, file=sys.stderr, flush=True)


def read_config(path):
    """Read the exported variables of the flow's config.mk, with the project's root filled in."""
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    values = {}
    text = path.read_text().replace("\\\n", " ")
    for line in text.splitlines():
        match = re.match(r"\s*(?:export\s+)?([A-Z_]+)\s*:?=\s*(.*)$", line)
        if match:
            values[match.group(1)] = match.group(2).split("#")[0].strip()
    words = {"PROJECT_ROOT": str(ROOT), "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk")}
    for name, value in values.items():
        values[name] = re.sub(r"\$\((\w+)\)", lambda found: words.get(found.group(1), found.group(0)), value)
    for name in ("DESIGN_NAME", "PLATFORM", "WORK_HOME", "VERILOG_FILES", "SDC_FILE", "SLOW_LIB_FILES",
                 "FAST_LIB_FILES"):
        if not values.get(name) or "$(" in values[name]:
            raise FlowError(f"{path}: {name} missing or unresolved")
    if not re.fullmatch(r"\w+", values["DESIGN_NAME"]) or not re.fullmatch(r"\w+", values["PLATFORM"]):
        raise FlowError(f"{path}: unreadable DESIGN_NAME or PLATFORM")
    return values


def flow_folders(config):
    """The flow's results, reports and logs of the configured design."""
    home = Path(config["WORK_HOME"])
    tail = Path(config["PLATFORM"]) / config["DESIGN_NAME"] / "base"
    return home / "results" / tail, home / "reports" / tail, home / "logs" / tail


def flow_inputs(config):
    """Every file whose change makes the routed design stale."""
    inputs = [Path(word) for word in config["VERILOG_FILES"].split()]
    inputs += sorted(path for path in (ROOT / "flow").iterdir() if path.is_file())
    return inputs


def check_fresh(outputs, inputs):
    """Fail on a missing output, or one older than the newest input."""
    for path in inputs:
        if not path.is_file():
            raise FlowError(f"{path}: flow input missing")
    newest = max(inputs, key=lambda path: path.stat().st_mtime)
    for path in outputs:
        if not path.is_file():
            raise FlowError(f"{path}: missing; run make flow")
        if path.stat().st_mtime < newest.stat().st_mtime:
            raise FlowError(f"{path}: older than {newest}; run make flow")


def parse_slacks(text):
    """Return the setup and hold slack in ns from one OpenSTA session's output."""
    if not re.search(r"^\s*time 1ns\s*$", text, re.M):
        raise FlowError("OpenSTA's time unit is not 1 ns")
    unannotated = re.search(r"^unannotated_loaded_drivers (\d+)\s*$", text, re.M)
    if not unannotated:
        raise FlowError("no parasitic annotation count in the OpenSTA output")
    if int(unannotated.group(1)):
        raise FlowError(f"{unannotated.group(1)} loaded drivers have no parasitics")
    slacks = {}
    for side in ("max", "min"):
        found = re.findall(rf"^worst slack {side} (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"no single worst {side} slack in the OpenSTA output")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"worst {side} slack unreadable: {found[0]}") from None
        if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
            raise FlowError(f"worst {side} slack {found[0]}: nothing is constrained")
        slacks[side] = value
    return slacks["max"], slacks["min"]


def parse_clocks(text, clocks=CLOCKS):
    """Return each clock's setup and hold slack in ns from one OpenSTA session's output."""
    slacks = {}
    for clock in clocks:
        for side in ("max", "min"):
            found = re.findall(rf"^clock slack {clock} {side} (\S+)\s*$", text, re.M)
            if len(found) != 1:
                raise FlowError(f"no single {side} slack of clock {clock} in the OpenSTA output")
            if found[0] == "none":
                raise FlowError(f"clock {clock} times no {side} path")
            try:
                value = float(found[0])
            except ValueError:
                raise FlowError(f"{side} slack of clock {clock} unreadable: {found[0]}") from None
            if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
                raise FlowError(f"{side} slack of clock {clock} {found[0]}: nothing is constrained")
            slacks[clock, side] = value
    return {clock: (slacks[clock, "max"], slacks[clock, "min"]) for clock in clocks}


def parse_crossings(text):
    """Fail when a register path joins the two clocks, or when the search finds no path at all."""
    counts = {}
    for start, end, count in re.findall(r"^register paths (\w+) (\w+) (\d+)\s*$", text, re.M):
        counts[start, end] = int(count)
    for pair in (("clk", "cclk"), ("cclk", "clk"), ("clk", "clk")):
        if pair not in counts:
            raise FlowError(f"no count of register paths from {pair[0]} to {pair[1]} in the OpenSTA output")
    if not counts["clk", "clk"]:
        raise FlowError("the search for register paths found none within clk")
    crossing = counts["clk", "cclk"] + counts["cclk", "clk"]
    if crossing:
        raise FlowError(f"{crossing} register paths join clk and cclk, which the constraints leave untimed")


def parse_violations(report, log):
    """Return the detailed router's violation count from its report, checked against its log."""
    entries = len(re.findall(r"^violation type:", report, re.M))
    counts = re.findall(r"Number of violations = (\d+)", log)
    if not counts:
        raise FlowError("no violation count in the detailed route log")
    if int(counts[-1]) != entries:
        raise FlowError(f"the route report lists {entries} violations, its log {counts[-1]}")
    return entries


def worst(slacks):
    """The smallest slack of all corners."""
    if not slacks:
        raise FlowError("no corner was timed")
    return min(slacks)


def time_corner(sta, liberty, design, netlist, sdc, spef):
    """Time the routed design at one Liberty corner; return the worst setup and hold slack and
    each clock's."""
    if shutil.which(sta) is None:
        raise FlowError(f"{sta}: OpenSTA not found")
    script = TIMING_SCRIPT.format(liberty=liberty, design=design, netlist=netlist, sdc=sdc, spef=spef,
                                  clocks=" ".join(CLOCKS))
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "time.tcl"
        path.write_text(script)
        run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(path)],
                             capture_output=True, text=True, cwd=ROOT)
    output = run.stdout + run.stderr
    if run.returncode != 0 or re.search(r"^Error", output, re.M):
        raise FlowError(f"OpenSTA failed on {liberty.name}:\n{output[-2000:]}")
    setup, hold = parse_slacks(output)
    clocks = parse_clocks(output)
    parse_crossings(output)

    # Hold the clocks' slacks to the design's
    if abs(min(slack for slack, _ in clocks.values()) - setup) > 1e-3 or \
            abs(min(slack for _, slack in clocks.values()) - hold) > 1e-3:
        raise FlowError(f"the clocks' worst slacks on {liberty.name} differ from the design's "
                        f"(setup {setup}, hold {hold}, clocks {clocks})")
    return setup, hold, clocks


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time the routed column logic and count its routing violations")
    parser.add_argument("--sta", default="sta", help="OpenSTA binary")
    arguments = parser.parse_args(argv)

    try:
        # Check the routed design against its sources
        say("Reading the flow's configuration")
        config = read_config(ROOT / CONFIG)
        design = config["DESIGN_NAME"]
        results, reports, logs = flow_folders(config)
        netlist = results / "6_final.v"
        spef = results / "6_final.spef"
        report = reports / "5_route_drc.rpt"
        log = logs / "5_2_route.log"
        check_fresh([results / "6_final.odb", netlist, spef, report, log], flow_inputs(config))

        # Count the router's violations
        say(f"Reading {report.relative_to(ROOT)}")
        violations = parse_violations(report.read_text(), log.read_text())

        # Time each corner in its own session
        setups, holds = [], []
        clock_setups = {clock: [] for clock in CLOCKS}
        clock_holds = {clock: [] for clock in CLOCKS}
        for corner in CORNERS:
            liberty = Path(config[f"{corner.upper()}_LIB_FILES"].split()[0])
            if not liberty.is_file():
                raise FlowError(f"{liberty}: missing")
            say(f"Timing {design} at the {corner} corner ({liberty.name})")
            setup, hold, clocks = time_corner(arguments.sta, liberty, design, netlist, Path(config["SDC_FILE"]), spef)
            say(f"  setup {setup:.4f} ns, hold {hold:.4f} ns")
            setups.append(setup)
            holds.append(hold)
            for clock in CLOCKS:
                say(f"  {clock}: setup {clocks[clock][0]:.4f} ns, hold {clocks[clock][1]:.4f} ns")
                clock_setups[clock].append(clocks[clock][0])
                clock_holds[clock].append(clocks[clock][1])
    except (FlowError, OSError) as error:
        print(f"sar_flow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {worst(setups):.4f}")
    print(f"hold_slack_ns = {worst(holds):.4f}")
    print(f"route_violations = {violations}")
    for clock in CLOCKS:
        print(f"{clock}_setup_slack_ns = {worst(clock_setups[clock]):.4f}")
        print(f"{clock}_hold_slack_ns = {worst(clock_holds[clock]):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
