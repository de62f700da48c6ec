#!/usr/bin/env python3
# KAYCOL conversion results from the comparator's edges
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from noise_post import Bad, read_values  # noqa: E402

COUNT_S = 10e-9
COUNT_V = 1.1 / 1024
CDS_GAIN = 4.0
ROW_FIELDS = ("tres", "tsig", "edge_reset", "edge_signal")


def fine_result(values, row):
    """Signal less reset crossing time, each against its ramp's start, in counts."""
    missing = [f"{name}{row}" for name in ROW_FIELDS if f"{name}{row}" not in values]
    if missing:
        raise Bad(f"row {row} has no {', '.join(missing)}")
    tres, tsig, reset, signal = (values[f"{name}{row}"] for name in ROW_FIELDS)
    if not (reset > tres and signal > tsig):
        raise Bad(f"row {row}: a comparator edge comes before its ramp's start")
    return ((signal - tsig) - (reset - tres)) / COUNT_S


def gain(results, steps):
    """Counts a volt at the column over the two rows, against Cs/Cf over the count size."""
    if steps[1] == steps[0]:
        raise Bad("the two rows stepped the column alike")
    return (results[1] - results[0]) / (steps[1] - steps[0]) * COUNT_V / CDS_GAIN


def report(values):
    """Figures of one run: the zero of a one-row run, or the gain of a two-row run.

    The gain comes from the counter's results. The edges' gain is printed beside it when every
    edge was found; a one-row run without both edges fails.
    """
    rows = 2 if any(name.endswith("2") and name[:-1] in ROW_FIELDS for name in values) else 1
    figures = {}
    if rows == 1:
        figures["fine_zero"] = fine_result(values, 1)
        return figures
    for name in ("result1", "result2", "step1", "step2"):
        if name not in values:
            raise Bad(f"a two-row run has no {name}")
    steps = (values["step1"], values["step2"])
    figures["step1_mv"], figures["step2_mv"] = 1e3 * steps[0], 1e3 * steps[1]
    figures["adc_gain"] = gain((values["result1"], values["result2"]), steps)
    try:
        fine = [fine_result(values, row) for row in (1, 2)]
    except Bad as error:
        print(f"conv_post: {error}; the gain is the counter's alone", file=sys.stderr)
        return figures
    figures["fine1"], figures["fine2"] = fine
    figures["adc_gain_fine"] = gain(fine, steps)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Conversion results from the comparator's interpolated edges")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="folder the deck wrote into")
    args = parser.parse_args(argv)
    try:
        figures = report(read_values(Path(args.dir) / "conv_rows.txt"))
    except Bad as error:
        print(f"conv_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
