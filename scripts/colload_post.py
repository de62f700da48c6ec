#!/usr/bin/env python3
# Compliance of the column load
import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from noise_post import Bad, read_columns, read_values  # noqa: E402

BAND = 0.02
LEVEL = 0.65
SWEEP_END = 0.3
END_TOLERANCE = 5e-3
START_TOLERANCE = 1e-3
STEP_MAX = 10e-3
BIAS_MIN = 0.5e-6


def read_sweep(path):
    """Column level, column current and bias current from a wrdata file of the ramp's level and currents."""
    rows = [row[1:] for row in read_columns(path, (0, 1, 3, 5))]
    if not all(math.isfinite(value) for row in rows for value in row):
        raise Bad(f"{path.name} has a value that is not a number")
    if any(b[0] >= a[0] for a, b in zip(rows, rows[1:])):
        raise Bad(f"{path.name}: the column level does not fall")
    return rows


def read_reset(path):
    """The reset level, as ngspice's print writes it."""
    values = read_values(path)
    level = values.get("reset_level_v")
    if level is None or not math.isfinite(level):
        raise Bad(f"{path.name} has no reset_level_v")
    return level


def current_at(rows, level):
    """Linear interpolation of the column current at a level inside the falling sweep."""
    for a, b in zip(rows, rows[1:]):
        if b[0] <= level <= a[0]:
            return a[1] + (b[1] - a[1]) * (level - a[0]) / (b[0] - a[0])
    raise Bad(f"{level:g} V lies outside the sweep")


def compliance(reset_level, rows):
    """Figures of one sweep, the reasons it fails, and notes."""
    start, reference, bias = rows[0]
    end = rows[-1][0]
    if abs(start - reset_level) > START_TOLERANCE:
        raise Bad(f"the sweep starts at {start:.4f} V, not at the reset level of {reset_level:.4f} V")
    if reset_level <= LEVEL:
        raise Bad(f"the reset level of {reset_level:.3f} V lies below {LEVEL} V")
    if end > SWEEP_END + END_TOLERANCE:
        raise Bad(f"the sweep stops at {end:.3f} V, short of {SWEEP_END} V")
    if max(a[0] - b[0] for a, b in zip(rows, rows[1:])) > STEP_MAX:
        raise Bad(f"the sweep steps by more than {1e3 * STEP_MAX:g} mV")
    if not reference > 0:
        raise Bad(f"the column current at the reset level is {1e6 * reference:.4g} uA, not positive")
    figures = {"reset_level_v": reset_level, "current_ua": 1e6 * reference, "ibcol_ua": 1e6 * bias}
    faults = []
    notes = []
    if bias < BIAS_MIN:
        faults.append(f"the core's bias did not start: IBCOL is {1e6 * bias:.3g} uA")

    # Interpolate the first exit from the band, going down
    # A current that never leaves the band reads as the sweep's end, which is the lowest level shown to hold.
    deviation = [abs(row[1] / reference - 1) for row in rows]
    figures["compliance_v"] = end
    for i in range(1, len(rows)):
        if deviation[i] > BAND:
            a, b = rows[i - 1][0], rows[i][0]
            figures["compliance_v"] = a + (b - a) * (BAND - deviation[i - 1]) / (deviation[i] - deviation[i - 1])
            break
    else:
        notes.append(f"the current stays within {100 * BAND:g}% down to the sweep's end at {end:.3f} V")
    figures["current_065_pct"] = 100 * current_at(rows, LEVEL) / reference
    return figures, faults, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compliance of the column load from a falling sweep")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="folder the deck wrote into")
    args = parser.parse_args(argv)
    folder = Path(args.dir)
    try:
        figures, faults, notes = compliance(read_reset(folder / "colload_reset.txt"), read_sweep(folder / "colload_sweep.txt"))
    except Bad as error:
        print(f"colload_post: {error}", file=sys.stderr)
        return 1

    # Print the figures, then refuse a sweep that failed
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    for note in notes:
        print(f"colload_post: {note}", file=sys.stderr)
    for fault in faults:
        print(f"colload_post: {fault}", file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
