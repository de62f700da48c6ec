# KAYCOL model against the transistors

import argparse
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_params  # noqa: E402

ROOT = model_params.ROOT
STEPS = (50, 150, 250)
MODEL_SOURCES = [ROOT / "model" / "kaycol_model.sv", ROOT / "tb" / "kaycol_model_tb.sv"]


def transistor_readouts(values):
    """Column levels and settled OUT of each step, from the readout run."""
    readouts = []
    for step in STEPS:
        names = [f"col_reset_{step}", f"col_signal_{step}", f"out_{step}"]
        missing = [name for name in names if name not in values]
        if missing:
            raise model_params.RunError(f"readout printed no {', '.join(missing)}")
        readouts.append(tuple(values[name] for name in names))
    return readouts


def read_model_output(text):
    """Readout and span lines of the model bench: (vreset, vsignal, out0, out) each."""
    readouts, span, done = [], [], None
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in ("readout", "span"):
            if len(words) != 5:
                raise model_params.RunError(f"model bench: cannot read {line!r}")
            row = tuple(float(word) for word in words[1:])
            (readouts if words[0] == "readout" else span).append(row)
        elif words and words[0] == "done":
            done = int(words[1])
    if done is None or done != len(readouts) or not readouts or len(span) < 3:
        raise model_params.RunError("model bench: missing or short output")
    return readouts, span


def agreement_mv(model_readouts, transistor):
    """Largest difference of the settled OUT, model against transistors."""
    if len(model_readouts) != len(transistor):
        raise model_params.RunError("model and transistor readouts differ in number")
    return 1e3 * max(abs(model[3] - measured[2]) for model, measured in zip(model_readouts, transistor))


def cds_gain(readout):
    """OUT's move over the column's."""
    vreset, vsignal, out0, out = readout
    return (out - out0) / (vreset - vsignal)


def inl_pct(span):
    """Largest deviation from the end-point line, as a share of the output span."""
    first, last = span[0], span[-1]
    width = last[3] - first[3]
    if width <= 0:
        raise model_params.RunError("the model's output span does not rise")
    slope = width / (last[1] - first[1])
    worst = max(abs(row[3] - (first[3] + slope * (row[1] - first[1]))) for row in span)
    return 100 * worst / width


def run_model(folder, readouts):
    """Replay the readouts on the model in Icarus."""
    folder = Path(folder)
    steps = folder / "readouts.txt"
    steps.write_text("".join(f"{vreset:.9e} {vsignal:.9e}\n" for vreset, vsignal, _ in readouts))
    binary = folder / "kaycol_model_tb.vvp"
    print("model: compiling the model bench", flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, MODEL_SOURCES)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise model_params.RunError(f"iverilog failed: {compiled.stderr.strip()[:300]}")
    print("model: running the model bench", flush=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+kaycol_params={folder / 'model_params.txt'}",
                             f"+readouts={steps}"], capture_output=True, text=True, cwd=folder)
    (folder / "model_tb.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout.upper():
        raise model_params.RunError(f"the model bench failed: {(result.stdout + result.stderr).strip()[-300:]}")
    return read_model_output(result.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description="KAYCOL model against a transistor readout at one corner")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    args = parser.parse_args(argv)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not args.folder or not header or not netlist:
        print("model: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        return 1
    folder = Path(args.folder)
    try:
        # Take the parameters from block runs
        parameters = model_params.block_runs(folder, header, netlist)
        model_params.write_parameters(parameters, folder / "model_params.txt")

        # Read out on transistors
        values = model_params.run_deck(ROOT / "benches" / "model" / "readout.sp", folder, "readout", header, netlist)
        transistor = transistor_readouts(values)

        # Read out on the model
        model_readouts, span = run_model(folder, transistor)
    except model_params.RunError as error:
        print(f"model: {error}")
        return 1

    # Compare and print
    for step, model, measured in zip(STEPS, model_readouts, transistor):
        print(f"out_model_{step} = {model[3]:.6f}")
        print(f"out_transistor_{step} = {measured[2]:.6f}")
    print(f"cs_over_cf = {parameters['cs'] / parameters['cf']:.5f}")
    print(f"tau_trial_us = {1e6 * parameters['tau_trial']:.3f}")
    print(f"half_step_mv = {1e3 * parameters['half_step']:.4f}")
    print(f"agree_mv = {agreement_mv(model_readouts, transistor):.4f}")
    print(f"gain = {cds_gain(model_readouts[-1]):.5f}")
    print(f"inl_pct = {inl_pct(span):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
