#!/usr/bin/env python3
# Settling time of a pixel-driven row
import argparse
import bisect
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from noise_post import Bad, read_columns, read_values  # noqa: E402

BAND = 1e-3
SHORT = 0.95
RUN_AFTER_TX = 22e-6
STOP_SPAN = 2e-6
STOP_MOVE = 0.1e-3
CREEP_FROM = 2e-6
CREEP_TO = 12e-6
EDGE = 1e-3
NAMES = ("ttx_us", "tpd_us", "gain_nominal", "step_nominal_mv", "tstrobe_us", "strobe_ns")


def read_row(path):
    """The deck's row parameters, as ngspice's print writes them."""
    values = read_values(path)
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise Bad(f"{path.name} has no {', '.join(missing)}")
    if not all(math.isfinite(values[name]) for name in NAMES):
        raise Bad(f"{path.name} has a value that is not a number")
    return values


def read_wave(path):
    """Time, OUT, column and photodiode from a wrdata file of v(out) v(col) v(pd)."""
    rows = read_columns(path, (0, 1, 3, 5), strict=False)
    if not all(math.isfinite(value) for row in rows for value in row):
        raise Bad(f"{path.name} has a value that is not a number")
    return rows


def value_at(rows, column, when):
    """Linear interpolation of one column at a time inside the run."""
    if not rows[0][0] <= when <= rows[-1][0]:
        raise Bad(f"{when:g} s lies outside the run")
    index = bisect.bisect_left(rows, when, key=lambda row: row[0])
    after = rows[index]
    if after[0] == when or index == 0:
        return after[column]
    before = rows[index - 1]
    return before[column] + (after[column] - before[column]) * (when - before[0]) / (after[0] - before[0])


def average(rows, column, start, stop):
    """Time average of one column over a window, trapezoidal."""
    first = bisect.bisect_right(rows, start, key=lambda row: row[0])
    last = bisect.bisect_left(rows, stop, key=lambda row: row[0])
    points = [(start, value_at(rows, column, start))]
    points += [(row[0], row[column]) for row in rows[first:last]]
    points.append((stop, value_at(rows, column, stop)))
    area = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))
    return area / (stop - start)


def strobe_periods(rows, first_edge, period):
    """The whole strobe periods inside the run, as (start, stop)."""
    begin, end = rows[0][0], rows[-1][0]
    low = max(0, math.ceil((begin - first_edge) / period - EDGE))
    high = math.floor((end - first_edge) / period + EDGE)

    # Clip edges that miss the run by a rounding error of the written time
    return [(max(begin, first_edge + n * period), min(end, first_edge + (n + 1) * period))
            for n in range(low, high)]


def spread(means):
    return max(means) - min(means)


def last_exit(rows, start, final):
    """Time of the last crossing into the band about final after start, or None with no crossing."""
    inside = [abs(row[1] - final) <= BAND for row in rows]
    last = None
    for i in range(1, len(rows)):
        if rows[i][0] > start and inside[i] and not inside[i - 1]:
            a, b = rows[i - 1], rows[i]
            edge = final + BAND if a[1] > final else final - BAND
            last = a[0] + (b[0] - a[0]) * (edge - a[1]) / (b[1] - a[1])
    if last is not None and not all(inside[i] for i in range(len(rows)) if rows[i][0] >= last):
        raise Bad("OUT leaves the band again after its last crossing")
    return last


def settle(row, wave):
    """Figures of one row, and the reasons it fails."""
    ttx = 1e-6 * row["ttx_us"]
    tpd = 1e-6 * row["tpd_us"]
    first_edge = 1e-6 * row["tstrobe_us"]
    period = 1e-9 * row["strobe_ns"]
    end = wave[-1][0]
    if not wave[0][0] <= tpd < ttx < end:
        raise Bad("the run does not cover the row")
    if end < ttx + RUN_AFTER_TX - EDGE * period:
        raise Bad(f"the run ends {1e6 * (end - ttx):.2f} us after TX, before {1e6 * RUN_AFTER_TX:.0f} us")
    if not period > 0:
        raise Bad(f"the strobe period is {row['strobe_ns']:g} ns")

    # Average OUT over each whole strobe period, which removes the latch's kickback
    periods = strobe_periods(wave, first_edge, period)
    means = [(start, stop, average(wave, 1, start, stop)) for start, stop in periods]
    slack = EDGE * period
    last = [mean for start, _, mean in means if start >= end - STOP_SPAN - slack]
    creep = [mean for start, stop, mean in means
             if start >= ttx + CREEP_FROM - slack and stop <= ttx + CREEP_TO + slack]
    if len(last) < 2 or len(creep) < 2:
        raise Bad("too few whole strobe periods in the last 2 us or from 2 to 12 us after TX")

    # Final values over the last strobe period, and the steps
    final = means[-1][2]
    column_final = average(wave, 2, *periods[-1])
    out_step = final - value_at(wave, 1, ttx)
    column_step = value_at(wave, 2, ttx) - column_final
    pd_min = min(row_[3] for row_ in wave if row_[0] >= tpd)
    figures = {"out_step_mv": 1e3 * out_step, "column_step_mv": 1e3 * column_step, "pd_min_v": pd_min,
               "out_move_mv": 1e3 * spread(last), "out_creep_mv": 1e3 * spread(creep)}

    # Refuse a row that did not happen or has not stopped
    faults = []
    if pd_min < 0:
        faults.append(f"the photodiode went to {pd_min:.3f} V, below 0 V")
    if column_step < SHORT * 1e-3 * row["step_nominal_mv"]:
        faults.append(f"the column step is {1e3 * column_step:.1f} mV, more than 5% short of "
                      f"{row['step_nominal_mv']:.0f} mV")
    if out_step < SHORT * row["gain_nominal"] * column_step:
        faults.append(f"OUT stepped {1e3 * out_step:.1f} mV, more than 5% short of "
                      f"{row['gain_nominal']:g} times the column step")
    if spread(last) > STOP_MOVE:
        faults.append(f"OUT still moves {1e3 * spread(last):.3f} mV over the last 2 us, "
                      f"more than {1e3 * STOP_MOVE:g} mV")
    crossing = last_exit(wave, ttx, final)
    if crossing is None:
        faults.append("OUT never crosses into its 1 mV band after TX")
    else:
        figures["settle_us"] = 1e6 * (crossing - ttx)
    return figures, faults


def main(argv=None):
    parser = argparse.ArgumentParser(description="Settling of a pixel-driven row to 1 mV")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="folder the deck wrote into")
    args = parser.parse_args(argv)
    folder = Path(args.dir)
    try:
        figures, faults = settle(read_row(folder / "settle_row.txt"), read_wave(folder / "settle_wave.txt"))
    except Bad as error:
        print(f"settle_post: {error}", file=sys.stderr)
        return 1

    # Print the figures, then refuse a row that failed
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    for fault in faults:
        print(f"settle_post: {fault}", file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
