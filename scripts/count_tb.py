#!/usr/bin/env python3
# KAYCOL conversion counter bench

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [
    "tb/kaycol_count_tb.sv",
    "model/kaycol_model.sv",
    "rtl/kaycol_count.sv",
]
CELL_MODELS = ["primitives.v", "sky130_fd_sc_hd.v"]
MIN_STEPS = 100

SUMMARY = re.compile(r"^SUMMARY rows=(\d+) steps=(\d+) checks=(\d+) failures=(\d+) unknown_outputs=(\d+)$")
UNKNOWN = re.compile(r"^UNKNOWN at [-+0-9.eE]+ us: (\d+) outputs x or z\b")
RUN_ERROR = re.compile(r"VVP ERROR|^\s*(FATAL|ERROR)\b|\berror:|Unable to|cannot open", re.I)


class BenchError(Exception):
    pass


def parse_log(text):
    """Figures of a bench log; a missing, garbled or empty summary is an error."""
    lines = text.splitlines()
    summaries = [line.strip() for line in lines if line.lstrip().startswith("SUMMARY")]
    if not summaries:
        raise BenchError("the bench printed no summary line")
    if len(summaries) > 1:
        raise BenchError(f"the bench printed {len(summaries)} summary lines")
    match = SUMMARY.match(summaries[0])
    if not match:
        raise BenchError(f"garbled summary line: {summaries[0]!r}")
    rows, steps, checks, failures, unknown_outputs = (int(value) for value in match.groups())

    # Hold the summary to the lines above it
    failure_lines = sum(1 for line in lines if line.startswith("FAIL "))
    unknown_lines = 0
    for line in lines:
        if line.startswith("UNKNOWN"):
            found = UNKNOWN.match(line)
            if not found:
                raise BenchError(f"garbled unknown-output line: {line!r}")
            unknown_lines += int(found.group(1))
    if failure_lines != failures:
        raise BenchError(f"the summary counts {failures} failures but the bench printed {failure_lines}")
    if unknown_lines != unknown_outputs:
        raise BenchError(f"the summary counts {unknown_outputs} unknown outputs but the bench printed {unknown_lines}")

    # Refuse a bench that checked nothing
    if checks == 0:
        raise BenchError("the bench made no checks")
    if failures > checks:
        raise BenchError(f"{failures} failures out of {checks} checks")
    if steps < MIN_STEPS:
        raise BenchError(f"the bench checked {steps} signal steps against the ramp, fewer than {MIN_STEPS}")
    return {"rows": rows, "steps": steps, "checks": checks, "failures": failures, "unknown_outputs": unknown_outputs}


def compile_bench(folder):
    """Compile the bench, the comparator model and the counter with the kit's functional cell models."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    missing = [str(path) for path in [ROOT / name for name in SOURCES] + [library / name for name in CELL_MODELS]
               if not path.is_file()]
    if missing:
        raise BenchError(f"missing sources: {', '.join(missing)}")
    program = folder / "kaycol_count_tb.vvp"
    command = ["iverilog", "-g2012", "-s", "kaycol_count_tb", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(program)]
    for name in CELL_MODELS:
        command += ["-l", str(library / name)]
    command += [str(ROOT / name) for name in SOURCES]
    print("count_tb: compiling the bench", flush=True)
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("iverilog is not installed")
    (folder / "compile.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.stdout or result.stderr:
        print(result.stdout + result.stderr, end="", flush=True)
    if result.returncode != 0 or not program.is_file():
        raise BenchError(f"iverilog failed ({result.returncode})")
    return program


def run_bench(program, conv, folder):
    """Run the bench, show its progress, and keep its log."""
    command = ["vvp", "-n", str(program), f"+kaycol_conv={conv}"]
    print(f"count_tb: running the bench with {conv}", flush=True)
    lines = []
    try:
        process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise BenchError("vvp is not installed")
    shown = 0
    held = 0
    for line in process.stdout:
        lines.append(line)
        if line.startswith("count_tb:") or line.startswith("SUMMARY"):
            print(line, end="", flush=True)
        elif shown < 20:
            print(line, end="", flush=True)
            shown += 1
        else:
            held += 1
    code = process.wait()
    text = "".join(lines)
    log = folder / "count_tb.log"
    log.write_text(text)
    if held:
        print(f"count_tb: {held} more lines in {log}", flush=True)
    errors = [line.strip() for line in lines if RUN_ERROR.search(line)]
    errors.sort(key=lambda line: "FATAL" not in line)
    if code != 0 or errors:
        raise BenchError(f"vvp failed ({code}): {'; '.join(errors[:3]) or 'see ' + str(log)}")
    return text


def comparator_delays(conv, folder):
    """The comparator's delays: a given file, or the block runs at this corner."""
    if conv:
        path = (ROOT / conv).resolve()
        if not path.is_file():
            raise BenchError(f"no comparator delay file {path}")
        return path
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("no comparator delays: give --conv, or run under signoff with SIGNOFF_HEADER and SIGNOFF_NETLIST")
    sys.path.insert(0, str(ROOT / "scripts"))
    import model_bench
    import model_params
    print("count_tb: taking the comparator's delays from its block runs", flush=True)
    try:
        delays = model_bench.comparator_runs(folder, header, netlist)
    except model_params.RunError as error:
        raise BenchError(str(error)) from None
    path = folder / "conv_params.txt"
    path.write_text("".join(f"{name} {value:.6f}\n" for name, value in delays.items()))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="KAYCOL conversion counter bench around the comparator model")
    parser.add_argument("--conv", help="comparator delays (delay0, delay05, delay1 in ns), in place of the block runs")
    parser.add_argument("--out", help="work folder (default: $SIGNOFF_DIR, else build/count_tb)")
    args = parser.parse_args(argv)
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "count_tb").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        conv = comparator_delays(args.conv, folder)
        program = compile_bench(folder)
        figures = parse_log(run_bench(program, conv, folder))
    except BenchError as error:
        print(f"count_tb: {error}")
        return 1

    print(f"count_tb: {figures['rows']} rows, {figures['steps']} signal steps, {figures['checks']} checks")
    print(f"failures = {figures['failures']}")
    print(f"unknown_outputs = {figures['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
