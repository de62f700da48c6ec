# KAYCOL model against the transistors

import argparse
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import conv_post  # noqa: E402
import model_params  # noqa: E402

ROOT = model_params.ROOT
# Column steps in mV of each gain setting: GAIN low (a gain of 4) and GAIN high (a gain of 1)
STEPS = {0: (50, 150, 250), 1: (200, 500, 800)}
NAMES = {0: "out_{kind}_{step}", 1: "out_{kind}_g1_{step}"}
MODEL_SOURCES = [ROOT / "model" / "kaycol_model.sv", ROOT / "tb" / "kaycol_model_tb.sv"]
CONVERSION_SOURCES = [ROOT / "model" / "kaycol_model.sv", ROOT / "tb" / "kaycol_conv_tb.sv"]
# OUT steps of the comparator's block runs, and their names in the model's parameter file
COMPARATOR_STEPS = ((0.0, "delay0"), (0.5, "delay05"), (1.0, "delay1"))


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
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "kaycol_model_tb", "-o", str(binary), *map(str, MODEL_SOURCES)],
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


def comparator_runs(folder, header, netlist):
    """Comparator delay at the ramp's slope against the OUT step, from block runs."""
    delays = {}
    for step, name in COMPARATOR_STEPS:
        values = model_params.run_deck(ROOT / "benches" / "sscomp.sp", folder, f"sscomp_{name}", header, netlist,
                                       {"ostep": step})
        delay = model_params.need(values, "delay_signal_ns", f"sscomp at {step} V")
        if not delay > 0:
            raise model_params.RunError(f"sscomp at {step} V gave a delay of {delay} ns")
        delays[name] = delay
    return delays


def read_conversions(text):
    """Conversion lines of the conversion bench, (step, OUT step, fine result, counter result) each,
    with its DNL and INL."""
    rows, figures = [], {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "conversion":
            if len(words) != 5:
                raise model_params.RunError(f"conversion bench: cannot read {line!r}")
            rows.append((float(words[1]), float(words[2]), float(words[3]), int(words[4])))
        elif words and words[0] in ("adc_dnl", "adc_inl", "codes", "lsb_uv"):
            if len(words) != 2:
                raise model_params.RunError(f"conversion bench: cannot read {line!r}")
            figures[words[0]] = float(words[1])
    missing = [name for name in ("adc_dnl", "adc_inl", "codes") if name not in figures]
    if not rows or missing:
        raise model_params.RunError(f"conversion bench: no {', '.join(missing) or 'conversions'}")
    return rows, figures


def run_conversion(folder, steps, delays):
    """Convert column steps on the model, and sweep every code for DNL and INL."""
    folder = Path(folder)
    (folder / "conv_params.txt").write_text("".join(f"{name} {value:.6f}\n" for name, value in delays.items()))
    (folder / "conversions.txt").write_text("".join(f"{step:.9e}\n" for step in steps))
    binary = folder / "kaycol_conv_tb.vvp"
    print("model: compiling the conversion bench", flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "kaycol_conv_tb", "-o", str(binary),
                               *map(str, CONVERSION_SOURCES)], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise model_params.RunError(f"iverilog failed: {compiled.stderr.strip()[:300]}")
    print("model: running the conversion bench", flush=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+kaycol_params={folder / 'model_params.txt'}",
                             f"+kaycol_conv={folder / 'conv_params.txt'}", f"+conversions={folder / 'conversions.txt'}"],
                            capture_output=True, text=True, cwd=folder)
    (folder / "conv_tb.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout.upper():
        raise model_params.RunError(f"the conversion bench failed: {(result.stdout + result.stderr).strip()[-300:]}")
    return read_conversions(result.stdout)


def conversion_agreement(model_rows, transistor):
    """Largest difference of the fine result, in counts, model against transistors, step by step."""
    if len(model_rows) != len(transistor) or not transistor:
        raise model_params.RunError("model and transistor conversions differ in number or are missing")
    return max(abs(row[2] - fine) for row, (_, fine, _) in zip(model_rows, transistor))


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

        # Convert on transistors at two column steps, then on the model with the comparator's delays
        delays = comparator_runs(folder, header, netlist)
        model_params.run_deck(ROOT / "benches" / "convert.sp", folder, "convert", header, netlist, {"mode": 1})
        try:
            rows = conv_post.read_values(folder / "conv_rows.txt")
            figures = conv_post.report(rows)
        except conv_post.Bad as error:
            raise model_params.RunError(f"convert: {error}") from None
        if "fine2" not in figures:
            raise model_params.RunError("convert gave one row, not two")
        converted = [(figures[f"step{row}_mv"] * 1e-3, figures[f"fine{row}"], rows[f"result{row}"]) for row in (1, 2)]
        model_rows, conversion = run_conversion(folder, [step for step, _, _ in converted], delays)
        adc_agree = conversion_agreement(model_rows, converted)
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
    for name, value in delays.items():
        print(f"comparator_{name}_ns = {value:.3f}")
    for (step, fine, result), row in zip(converted, model_rows):
        print(f"conversion_transistor_{1e3 * step:.0f}mv = {fine:.3f}")
        print(f"conversion_model_{1e3 * step:.0f}mv = {row[2]:.3f}")
    print(f"adc_agree_counts = {adc_agree:.4f}")
    print(f"adc_dnl = {conversion['adc_dnl']:.5f}")
    print(f"adc_inl = {conversion['adc_inl']:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
