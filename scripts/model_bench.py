# KAYCOL model against the transistors

import argparse
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_params  # noqa: E402

ROOT = model_params.ROOT
# Column steps in mV of each gain setting: GAIN low (a gain of 4) and GAIN high (a gain of 1)
STEPS = {0: (50, 150, 250), 1: (200, 500, 800)}
NAMES = {0: "out_{kind}_{step}", 1: "out_{kind}_g1_{step}"}
MODEL_SOURCES = [ROOT / "model" / "kaycol_model.sv", ROOT / "tb" / "kaycol_model_tb.sv"]


def transistor_readouts(values, gain=0):
    """Column levels and settled OUT of readouts 1 to 3, from one readout run."""
    readouts = []
    for readout in range(1, len(STEPS[gain]) + 1):
        names = [f"col_reset_{readout}", f"col_signal_{readout}", f"out_{readout}"]
        missing = [name for name in names if name not in values]
        if missing:
            raise model_params.RunError(f"readout at gain setting {gain} printed no {', '.join(missing)}")
        readouts.append(tuple(values[name] for name in names))
    return readouts


def check_steps(readouts, gain):
    """Hold each readout's column step to the setting's, within 5 %, so that a run at the wrong setting fails."""
    for (vreset, vsignal, _), step in zip(readouts, STEPS[gain]):
        if abs((vreset - vsignal) - 1e-3 * step) > 0.05e-3 * step:
            raise model_params.RunError(f"readout at gain setting {gain} stepped the column by "
                                        f"{1e3 * (vreset - vsignal):.1f} mV, not {step} mV")


def read_model_output(text):
    """Readout and span lines of the model bench, (vreset, vsignal, out0, out) each.

    A 'gain 0' or 'gain 1' line comes before each readout line, and the readouts come back grouped by
    that setting; span lines are at setting 0.
    """
    readouts, span, done, setting = {0: [], 1: []}, [], None, None
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "gain":
            if len(words) != 2 or words[1] not in ("0", "1"):
                raise model_params.RunError(f"model bench: cannot read {line!r}")
            setting = int(words[1])
        elif words and words[0] in ("readout", "span"):
            if len(words) != 5:
                raise model_params.RunError(f"model bench: cannot read {line!r}")
            row = tuple(float(word) for word in words[1:])
            if words[0] == "span":
                span.append(row)
                continue
            if setting is None:
                raise model_params.RunError(f"model bench: no gain line before {line!r}")
            readouts[setting].append(row)
            setting = None
        elif words and words[0] == "done":
            done = int(words[1])
    count = sum(len(rows) for rows in readouts.values())
    if done is None or done != count or not count or len(span) < 3:
        raise model_params.RunError("model bench: missing or short output")
    return readouts, span


def agreement_mv(model_readouts, transistor):
    """Largest difference of the settled OUT, model against transistors."""
    if len(model_readouts) != len(transistor) or not transistor:
        raise model_params.RunError("model and transistor readouts differ in number or are missing")
    return 1e3 * max(abs(model[3] - measured[2]) for model, measured in zip(model_readouts, transistor))


def agreements_mv(model_readouts, transistor):
    """Agreement at each gain setting; a setting missing on either side is an error."""
    if sorted(model_readouts) != [0, 1] or sorted(transistor) != [0, 1]:
        raise model_params.RunError("model and transistor readouts need both gain settings")
    return {gain: agreement_mv(model_readouts[gain], transistor[gain]) for gain in (0, 1)}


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
    """Replay the readouts of each gain setting on the model in Icarus."""
    folder = Path(folder)
    steps = folder / "readouts.txt"
    steps.write_text("".join(f"{vreset:.9e} {vsignal:.9e} {gain}\n"
                             for gain in sorted(readouts) for vreset, vsignal, _ in readouts[gain]))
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

        # Read out on transistors at each gain setting
        transistor = {}
        for gain in (0, 1):
            values = model_params.run_deck(ROOT / "benches" / "model" / "readout.sp", folder,
                                           "readout" if gain == 0 else "readout_g1", header, netlist,
                                           {"gainsel": gain})
            transistor[gain] = transistor_readouts(values, gain)
            check_steps(transistor[gain], gain)

        # Read out on the model
        model_readouts, span = run_model(folder, transistor)
        agree = agreements_mv(model_readouts, transistor)
    except model_params.RunError as error:
        print(f"model: {error}")
        return 1

    # Compare and print
    for gain in (0, 1):
        for step, model, measured in zip(STEPS[gain], model_readouts[gain], transistor[gain]):
            print(f"{NAMES[gain].format(kind='model', step=step)} = {model[3]:.6f}")
            print(f"{NAMES[gain].format(kind='transistor', step=step)} = {measured[2]:.6f}")
    print(f"cs_over_cf = {parameters['cs'] / parameters['cf']:.5f}")
    print(f"cs_over_cf1 = {parameters['cs'] / parameters['cf1']:.5f}")
    print(f"tau_trial_us = {1e6 * parameters['tau_trial']:.3f}")
    print(f"half_step_mv = {1e3 * parameters['half_step']:.4f}")
    print(f"agree4_mv = {agree[0]:.4f}")
    print(f"agree1_mv = {agree[1]:.4f}")
    print(f"agree_mv = {max(agree.values()):.4f}")
    print(f"gain = {cds_gain(model_readouts[0][-1]):.5f}")
    print(f"gain1 = {cds_gain(model_readouts[1][-1]):.5f}")
    print(f"inl_pct = {inl_pct(span):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
