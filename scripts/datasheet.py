#!/usr/bin/env python3
# KAYCOL datasheet from a sign-off run
import argparse
import csv
import datetime
import hashlib
import json
import math
import os
import re
import shlex
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import noise_post  # noqa: E402

CORNERS = ["tt", "ss", "ff"]
CONDITIONS = {"tt": "tt, 1.8 V, 3.3 V, 27 C", "ss": "ss, 1.62 V, 3.0 V, -40 C", "ff": "ff, 1.98 V, 3.6 V, 85 C"}
CROSSINGS = ["ss_hot", "ff_lowv", "ff_cold", "ss_passlow", "ff_passhigh"]
CROSSING_CONDITIONS = {
    "ss_hot": "ss, 1.62 V, 3.0 V, 85 C, high passives",
    "ff_lowv": "ff, 1.62 V, 3.0 V, 85 C, low passives",
    "ff_cold": "ff, 1.98 V, 3.6 V, -40 C, low passives",
    "ss_passlow": "ss, 1.62 V, 3.0 V, -40 C, low passives",
    "ff_passhigh": "ff, 1.98 V, 3.0 V, 85 C, high passives",
}
TRACKING = [("gm7_ms", "gm7 (mS)"), ("rz_kohm", "Rz (kOhm)"), ("rz_gm7", "Rz times gm7")]
STEPS = (50, 150, 250)
STEPS1 = (200, 500, 800)
MODEL_FIGURES = ([f"out_{kind}_{step}" for step in STEPS for kind in ("model", "transistor")]
                 + [f"out_{kind}_g1_{step}" for step in STEPS1 for kind in ("model", "transistor")]
                 + ["agree_mv", "agree4_mv", "agree1_mv", "gain", "gain1", "inl_pct"])
CONVERSION_FIGURES = ["adc_agree_counts", "adc_dnl", "adc_inl", "comparator_delay0_ns", "comparator_delay05_ns",
                      "comparator_delay1_ns"]
CONVERSION_ROWS = [("adc_gain", "Gain against Cs/Cf over the count size"), ("adc_zero", "Result with TX held low (counts)"),
                   ("comp_delay_skew", "Delay skew, signal against reset conversion (counts)"),
                   ("adc_fpn", "Fixed-pattern sigma, 20 samples (counts)"),
                   ("adc_read_noise", "Read noise at the column, estimate (uV rms)"),
                   ("adc_dnl", "DNL, model (counts)"), ("adc_inl", "INL, model (counts)"),
                   ("comp_decision", "Wrong decisions 1 count from the trip")]
ADC_SUPPLY_ROWS = [("adc_supply_vdd_10k", "VDD, 10 kHz"), ("adc_supply_vdd_1meg", "VDD, 1 MHz"),
                   ("adc_supply_vddpix_10k", "VDDPIX, 10 kHz"), ("adc_supply_vddpix_1meg", "VDDPIX, 1 MHz")]
# A count at the column in gain 4: the ramp's 1.1 V over 1,024 counts, over the CDS gain
COUNT_AT_COLUMN_MV = 1.1 / 1024 / 4 * 1e3
OPAMP_ROWS = [("opamp_dc_gain", "DC gain (dB)"), ("opamp_ugf", "Unity-gain frequency (MHz)"),
              ("opamp_slew", "Slew rate (V/us)")]
PSRR_ROWS = [("psrr_vdd_10k", "VDD, 10 kHz"), ("psrr_vdd_1meg", "VDD, 1 MHz"),
             ("psrr_vddpix_10k", "VDDPIX, 10 kHz"), ("psrr_vddpix_1meg", "VDDPIX, 1 MHz")]
PSRR_CDS_ROWS = [("psrr_cds_vdd_10k", "VDD, 10 kHz"), ("psrr_cds_vdd_1meg", "VDD, 1 MHz"),
                 ("psrr_cds_vddpix_10k", "VDDPIX, 10 kHz"), ("psrr_cds_vddpix_1meg", "VDDPIX, 1 MHz")]
PIXEL_ROWS = [("pixel_dark_step", "Column step of a dark row (mV)")]
# Qualify the loop margins: the loop bench drives the column from a source
LOOP_ROWS = ("phase_margin", "reset_phase_margin", "gain1_phase_margin")
SOURCE_DRIVEN = ", column driven by a bench source through the column wire, not the pixel"
# The channel bench holds its row until 20 us after TX
# The channel bench's row plotted from its start, and its run's end after that start
ROW_US = 22.6
RUN_AFTER_ROW_US = 22.6
DRIFT_FIGURES = ["code27", "vos27_mv", "vos_cold_mv", "vos_hot_mv", "step27_mv"]
COLD, HOT, ROOM = -40.0, 85.0, 27.0
WORST_UNTRIMMED_MV = 15.0
OFFSET_ROWS = ("offset_trimmed", "offset_untrimmed")
NOISE_ROWS = 15
NOISE_BARS = 10
COLORS = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}
# Curves are drawn at 6 by 4 inches and 100 dpi, which keeps each PNG near 600 by 400 pixels and small
SIZE = (6, 4)
DPI = 100


class Bad(Exception):
    pass


def read_table(path):
    """Rows of signoff's values.csv: row, where, value, unit, netlist."""
    if not path.is_file():
        raise Bad(f"{path} is missing: run 'signoff run signoff/kaycol.toml' first")
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows or not {"row", "where", "value", "unit", "netlist"} <= set(rows[0]):
        raise Bad(f"{path} has no rows of row, where, value, unit, netlist")
    for number, row in enumerate(rows, 2):
        try:
            float(row["value"])
        except (TypeError, ValueError):
            raise Bad(f"{path}:{number}: cannot read the value '{row['value']}'") from None
        if not row["where"]:
            raise Bad(f"{path}:{number}: no corner")
    return rows


def read_columns(path, count):
    """Columns of an ngspice wrdata file, which repeats the scale before each vector."""
    if not path.is_file():
        raise Bad(f"{path} is missing")
    columns = [[] for _ in range(count + 1)]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise Bad(f"{path}:{number}: cannot read '{line.strip()}'") from None
        if len(values) != 2 * count:
            raise Bad(f"{path}:{number}: {len(values)} columns, not {2 * count}")
        columns[0].append(values[0])
        for index in range(count):
            columns[index + 1].append(values[2 * index + 1])
    if len(columns[0]) < 2:
        raise Bad(f"{path} has fewer than two points")
    return columns


def limits(*files):
    """Each row's description, limit, unit, stretch flag and corners, from the configuration files named."""
    import tomllib

    rows = []
    for name in files or ("signoff/kaycol.limits.toml",):
        rows += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    found = {}
    for row in rows:
        bound = []
        if "min" in row:
            bound.append(f"at least {row['min']:g}")
        if "max" in row:
            bound.append(f"at most {row['max']:g}")
        about = row.get("about", row["name"]) + (SOURCE_DRIVEN if row["name"] in LOOP_ROWS else "")
        found[row["name"]] = (about, ", ".join(bound) or "printed", row.get("unit", ""),
                              row.get("stretch", False), row.get("corners"))
    return found


def corner_of(where):
    """The corner of a values.csv place: 'ss sample 2' and 'ss, sigma of 20 samples' are at ss."""
    return where.split()[0].rstrip(",").split("_sample")[0]


def summary(rows):
    """Every value of each row at each corner, with the netlist it came from."""
    values = {}
    for row in rows:
        key = (row["row"], corner_of(row["where"]))
        values.setdefault(key, []).append(float(row["value"]))
        values[(row["row"], "netlist")] = [row["netlist"]]
    return values


def read_prints(path, names):
    """Figures that a bench printed as 'name = number' in its log."""
    if not path.is_file():
        raise Bad(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in names:
            try:
                found[words[0]] = float(words[2])
            except ValueError:
                raise Bad(f"{path}: cannot read '{line.strip()}'") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise Bad(f"{path} does not print {', '.join(missing)}")
    return found


def project_of(spec):
    """The project folder of a run's spec folder, which signoff writes as build/signoff/NAME/spec."""
    parents = spec.resolve().parents
    return parents[3] if len(parents) > 3 else spec


def core_drawn(run):
    """True when a run simulated the core from its layout, as the run's netlists folder shows."""
    folder = run / "netlists"
    if (folder / "kaycol_core.spice").is_file():
        return True
    if (folder / "kaycol_core.schematic.spice").is_file():
        return False
    raise Bad(f"{folder} holds no netlist of kaycol_core, so the core's source is unknown")


def with_model_rows(rows, model_rows, drawn):
    """The sign-off rows with the model bench's rows taken from its own run."""
    names = {row["row"] for row in model_rows}
    kept = [row for row in rows if row["row"] not in names]
    return kept + [dict(row, netlist=f"{source(row['netlist'], drawn)}, model bench run apart") for row in model_rows]


def source(netlist, drawn):
    """What a row was simulated on, in the datasheet's words."""
    if netlist == "configured":
        return "extracted core" if drawn else "schematic"
    if netlist == "schematic" and drawn:
        return "extracted core, schematic front end"
    if netlist == "layout":
        return "extracted core alone"
    return netlist


def corner_cell(values, name, corner):
    found = values.get((name, corner))
    if not found:
        return ""
    if len(found) == 1:
        return f"{found[0]:.4g}"
    return f"{min(found):.4g} to {max(found):.4g}"


def revision(folder):
    """The commit of a project folder, and whether its sources differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=folder, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc", ":!README.md"],
                               cwd=folder, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown revision"
    return f"commit {head}" + (" with uncommitted changes" if dirty else "")


# Read the noise bench's outputs

def read_temperature(path):
    """The temperature of a deck as it ran, from its one .temp line."""
    if not path.is_file():
        raise Bad(f"{path} is missing")
    found = [line.split() for line in path.read_text().splitlines() if line.lower().split()[:1] == [".temp"]]
    if len(found) != 1 or len(found[0]) != 2:
        raise Bad(f"{path} has no single '.temp VALUE' line")
    try:
        return float(found[0][1])
    except ValueError:
        raise Bad(f"{path}: cannot read '{' '.join(found[0])}'") from None


def post_arguments(path):
    """The noise post's arguments, from the command that the run recorded beside its log."""
    if not path.is_file():
        raise Bad(f"{path} is missing")
    try:
        words = shlex.split(path.read_text())
        # The post runs inside 'bash -c', so its own words are one quoted word
        for word in words:
            if "noise_post.py" in word and " " in word.strip():
                words = shlex.split(word)
                break
    except ValueError as error:
        raise Bad(f"{path}: {error}") from None
    start = next((i for i, word in enumerate(words) if word.endswith("noise_post.py")), None)
    if start is None:
        raise Bad(f"{path} does not run noise_post.py")
    given = []
    for word in words[start + 1:]:
        if word in ("&&", "||", ";", "|"):
            break
        given.append(word)
    try:
        return noise_post.arguments().parse_args(given)
    except SystemExit:
        raise Bad(f"{path}: noise_post.py cannot read '{' '.join(given)}'") from None


def join_lines(text):
    """SPICE lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_netlist(*paths):
    """Instances of each subcircuit, and of the deck's top level under '', as their nets with the cell last."""
    cells = {"": {}}
    for path in paths:
        if not path.is_file():
            raise Bad(f"{path} is missing")
        scope = ""
        for line in join_lines(path.read_text()):
            words = re.sub(r"'[^']*'|\{[^}]*\}", "", line).split()
            if not words or words[0].startswith(("*", "$")):
                continue
            key = words[0].lower()
            if key == ".subckt":
                if len(words) < 2:
                    raise Bad(f"{path}: cannot read '{line.strip()}'")
                scope = words[1].lower()
                cells[scope] = {}
            elif key == ".ends":
                scope = ""
            elif not key.startswith("."):
                # Nets and the cell come before the first parameter
                count = next((i for i, word in enumerate(words) if "=" in word), len(words))
                cells[scope][key] = words[1:count]
    return cells


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def device_of(name, cells):
    """The kit device behind one noise share: its block, instance, nets and model."""
    path = name.split(".")[1:] if "." in name else [name]
    scope, block = "", "bench"
    for part in path:
        instance = cells.get(scope, {}).get(part.lower())
        if instance is None:
            raise Bad(f"the noise share {name} names no instance {part} in {scope or 'the deck'}")
        cell = instance[-1].lower() if part[0] in "xX" else ""
        if cell and cell in cells:
            scope, block = cell, cell.removeprefix("kaycol_")
            continue
        return block, part.lower(), instance[:-1], cell.removeprefix("sky130_fd_pr__")
    raise Bad(f"the noise share {name} ends in a subcircuit, not a device")


def device_groups(shares, cells):
    """Noise power of each device, with the fingers of one extracted device added together."""
    groups, members = {}, {}
    for _, name, volts in shares:
        if name.startswith("kT/C"):
            key, instance = ("sampled",), None
        else:
            device, _, note = name.partition(" (")
            block, instance, nets, model = device_of(device, cells)
            note = f" ({note}" if note else ""
            if "fet" in model and len(nets) == 4:
                drain, gate, source_net = nets[:3]
                key = (block, model, gate, tuple(sorted((drain, source_net))), note)
            else:
                key = (block, instance, model, note)
        groups[key] = groups.get(key, 0.0) + volts * volts
        members.setdefault(key, set()).add(instance)
    return {device_label(key, members[key]): power for key, power in groups.items()}


def device_label(key, members):
    """Words for one device or group of fingers in the noise table."""
    if key == ("sampled",):
        return "sampled kT/C on Cs and Cf"
    if len(key) == 4:
        block, instance, model, note = key
        return f"{block} {instance.upper()}" + (f" ({model})" if model else "") + note
    names = sorted(members, key=natural)
    block, model, gate, (low, high), note = key
    if not any(re.fullmatch(r"x\d+", name) for name in names):
        who = names[0].upper() if len(names) == 1 else f"{names[0].upper()} to {names[-1].upper()}"
        return f"{block} {who} ({model}){note}"
    fingers = f", {len(names)} fingers" if len(names) > 1 else ""
    return f"{block} {model}, gate {gate}, {low} to {high}{fingers}{note}"


def noise_shares(folder):
    """Read noise and each device's share at one corner, recomputed as the noise bench's post did."""
    arguments = post_arguments(folder / "post.log.cmd")
    kelvin = read_temperature(folder / "run.sp") + noise_post.KELVIN
    try:
        # Take the worst interval, as the post does
        volts, shares = max((noise_post.estimate(folder, arguments.phase, arguments.replace,
                                                 [device.lower() for device in arguments.drop], arguments.sampled,
                                                 kelvin, arguments.bands, interval)
                             for interval in (arguments.cds or [None])), key=lambda result: result[0])
    except noise_post.Bad as error:
        raise Bad(f"{folder}: {error}") from None
    printed = read_prints(folder / "post.log", [arguments.figure])[arguments.figure]
    if abs(volts * 1e6 - printed) > 0.01 + 1e-4 * printed:
        raise Bad(f"{folder}: the shares add up to {volts * 1e6:.2f} uV, but the run printed {printed:g} uV")
    groups = device_groups(shares, read_netlist(folder / "cells.spice", folder / "run.sp"))
    return volts, groups


# Read the trim runs and the model bench

def offsets(rows):
    """Trimmed and untrimmed offset of each mismatch sample, by corner."""
    found = {}
    for row in rows:
        if row["row"] not in OFFSET_ROWS:
            continue
        match = re.fullmatch(r"(\w+) sample (\d+)", row["where"].strip())
        if not match:
            raise Bad(f"{row['row']} at '{row['where']}' is not at a mismatch sample")
        samples = found.setdefault(match[1], {})
        pair = samples.setdefault(int(match[2]), {})
        if row["row"] in pair:
            raise Bad(f"{row['row']} is given twice at {row['where']}")
        pair[row["row"]] = float(row["value"])
    table = {}
    for corner, samples in found.items():
        short = [number for number, pair in samples.items() if set(pair) != set(OFFSET_ROWS)]
        if short:
            raise Bad(f"samples {', '.join(map(str, sorted(short)))} at {corner} lack the offset before or after trim")
        table[corner] = [(number, pair["offset_trimmed"], pair["offset_untrimmed"]) for number, pair in sorted(samples.items())]
    return table


def offset_figures(samples):
    """Largest and mean offset after trim, and largest before trim, of one corner's samples."""
    trimmed = [value for _, value, _ in samples]
    return max(trimmed), sum(trimmed) / len(trimmed), max(untrimmed for _, _, untrimmed in samples)


def read_model_span(path):
    """The model bench's span lines: column signal level and OUT, from 'span VRESET VSIGNAL OUT0 OUT'."""
    if not path.is_file():
        raise Bad(f"{path} is missing")
    span, readouts, done = [], 0, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0] not in ("readout", "span", "done"):
            continue
        try:
            if words[0] == "done":
                if len(words) != 2:
                    raise ValueError
                done = int(words[1])
                continue
            if len(words) != 5:
                raise ValueError
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise Bad(f"{path}:{number}: cannot read '{line.strip()}'") from None
        if words[0] == "span":
            span.append((values[1], values[3]))
        else:
            readouts += 1
    if done is None or done != readouts:
        raise Bad(f"{path} does not end with 'done {readouts}'")
    if len(span) < 3:
        raise Bad(f"{path} has fewer than three span points")
    return span


def end_point_deviation(span):
    """OUT less its end-point line at each span point, and the span's width."""
    (first_in, first_out), (last_in, last_out) = span[0], span[-1]
    width = last_out - first_out
    if width <= 0 or last_in == first_in:
        raise Bad("the model's output span does not rise")
    slope = width / (last_in - first_in)
    return [(out, out - (first_out + slope * (level - first_in))) for level, out in span], width


def read_model(folder):
    """The model bench at one corner: its printed figures and its deviation from the end-point line."""
    figures = read_prints(folder / "command.log", MODEL_FIGURES)
    deviation, width = end_point_deviation(read_model_span(folder / "model_tb.log"))
    inl = 100 * max(abs(value) for _, value in deviation) / width
    if abs(inl - figures["inl_pct"]) > 2e-5:
        raise Bad(f"{folder}: the span gives an INL of {inl:.5f}%, but the bench printed {figures['inl_pct']:g}%")
    agree4 = 1e3 * max(abs(figures[f"out_model_{step}"] - figures[f"out_transistor_{step}"]) for step in STEPS)
    agree1 = 1e3 * max(abs(figures[f"out_model_g1_{step}"] - figures[f"out_transistor_g1_{step}"]) for step in STEPS1)
    for agree, name in ((agree4, "agree4_mv"), (agree1, "agree1_mv"), (max(agree4, agree1), "agree_mv")):
        if abs(agree - figures[name]) > 2e-3:
            raise Bad(f"{folder}: the outputs differ by {agree:.4f} mV, but the bench printed {name} = {figures[name]:g}")
    figures.update(read_prints(folder / "command.log", CONVERSION_FIGURES))
    return {"figures": figures, "deviation": deviation, "transfer": read_transfer(folder / "conv_transfer.txt")}


def read_drift(spec):
    """Each mismatch sample of the drift bench at tt: its code and offsets at 27 C and both ends."""
    folder = spec / "drift"
    samples = sorted(folder.glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1])) if folder.is_dir() else []
    if not samples:
        raise Bad(f"{folder} holds no mismatch sample of the drift bench")
    return [read_prints(sample / "run.log", DRIFT_FIGURES) for sample in samples]


def drift_rule(samples):
    """Drift rates and the temperature change that keeps a column at 1 mV.

    The trimmed offset drifts as (k + 1/2) times the step's change, because the step follows nkT/q and the
    pair's offset does not, so the rate is fitted as g (k + 1/2) on each side, through the origin.
    """
    fits = {}
    for end, name in ((COLD, "vos_cold_mv"), (HOT, "vos_hot_mv")):
        codes = [sample["code27"] + 0.5 for sample in samples]
        rates = [(sample[name] - sample["vos27_mv"]) / (end - ROOM) for sample in samples]
        fits[end] = sum(c * r for c, r in zip(codes, rates)) / sum(c * c for c in codes)
    residual = max(abs(sample["vos27_mv"]) for sample in samples)
    step = sum(sample["step27_mv"] for sample in samples) / len(samples)
    code = WORST_UNTRIMMED_MV / step + 0.5
    allowed = {end: (1.0 - residual) / (abs(g) * code) for end, g in fits.items()}
    return fits, residual, step, allowed


def model_corners(spec):
    """The model bench's record at each corner where its folder exists."""
    found = {}
    for corner in CORNERS:
        folder = spec / "model" / corner
        if folder.is_dir():
            found[corner] = read_model(folder)
    return found


def layout_picture(spec, picture):
    """Draw the core's layout that the run extracted, after checking it against the run's record."""
    report = spec.parent / "report.json"
    if not report.is_file():
        raise Bad(f"{report} is missing")
    try:
        expected = json.loads(report.read_text())["inputs"]["build/layout/kaycol_core.gds"]
    except (ValueError, KeyError, TypeError):
        raise Bad(f"{report} names no layout of the core") from None
    gds = project_of(spec) / "build/layout/kaycol_core.gds"
    if not gds.is_file():
        raise Bad(f"{gds} is missing")
    if hashlib.sha256(gds.read_bytes()).hexdigest() != expected:
        raise Bad(f"{gds} has changed since the run")
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise Bad("PYTHON_EXE must name a Python with the klayout module")
    result = subprocess.run([python, str(ROOT / "scripts/layout_png.py"), str(gds), str(picture)], capture_output=True,
                            text=True)
    if result.returncode != 0 or not picture.is_file():
        raise Bad(f"layout_png.py failed: {(result.stdout + result.stderr).strip()[-300:]}")


# Draw the curves

def new_figure(rows=1, sharex=True):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=sharex)
    return plt, figure, axes


def save(plt, figure, path, stamp):
    """Name the run and the source in a corner of the picture, and write it."""
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.text(0.995, 0.008, stamp, ha="right", va="bottom", fontsize=7, color="dimgray")
    figure.savefig(path, pil_kwargs={"optimize": True})
    plt.close(figure)
    return path.name


def finish(axis, xlabel, ylabel, title=None):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    if title:
        axis.set_title(title, fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)


def unwrap(degrees):
    """Phase without the jumps of 360 degrees that ngspice's ph() makes."""
    turned, shift = [], 0.0
    for index, value in enumerate(degrees):
        if index and value + shift - turned[-1] > 180:
            shift -= 360
        elif index and value + shift - turned[-1] < -180:
            shift += 360
        turned.append(value + shift)
    return turned


def plot_loop(spec, folder, stamp):
    plt, figure, (magnitude, phase) = new_figure(2)
    for corner in CORNERS:
        for name, style, label in (("loop_amplify", "-", "amplify"), ("loop_reset", "--", "reset")):
            frequency, gain, angle = read_columns(spec / f"loop/{corner}/{name}.txt", 2)
            magnitude.semilogx(frequency, [20 * math.log10(max(g, 1e-12)) for g in gain], style, color=COLORS[corner],
                               label=f"{corner} {label}")
            phase.semilogx(frequency, unwrap(angle), style, color=COLORS[corner])
    magnitude.axhline(0, color="grey", linewidth=0.5)
    magnitude.set_title("Loop gain at the core output, amplify (gain 4) and reset (unity feedback)", fontsize=10)
    magnitude.set_ylabel("|T| (dB)")
    magnitude.grid(True, alpha=0.3)
    magnitude.legend(fontsize=7, ncol=3)
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(True, alpha=0.3)
    return save(plt, figure, folder / "loop_gain.png", stamp)


def plot_tracking(tracked, folder, stamp):
    plt, figure, (conductance, product) = new_figure(2)
    names = [corner for corner, _ in tracked]
    places = range(len(names))
    first = tracked[0][1]
    conductance.plot(places, [found["gm7_ms"] / first["gm7_ms"] for _, found in tracked], "o-", label="gm7")
    conductance.plot(places, [first["rz_kohm"] / found["rz_kohm"] for _, found in tracked], "s--", label="1/Rz")
    conductance.set_ylabel(f"relative to {tracked[0][0]}")
    conductance.set_title("Nulling device against the second stage", fontsize=10)
    conductance.grid(True, alpha=0.3)
    conductance.legend(fontsize=7)
    product.plot(places, [found["rz_gm7"] for _, found in tracked], "o-", color="tab:red", label="Rz times gm7")
    product.set_ylim(0, 1.25 * max(found["rz_gm7"] for _, found in tracked))
    product.set_xticks(list(places), names, fontsize=8)
    finish(product, "corner", "Rz times gm7")
    for axis in (conductance, product):
        axis.axvline(len(CORNERS) - 0.5, color="grey", linewidth=0.5)
    return save(plt, figure, folder / "rz_gm7.png", stamp)


def plot_dac(spec, folder, stamp):
    plt, figure, axis = new_figure()
    for corner in CORNERS:
        codes, vos = read_columns(spec / f"dac/{corner}/dac_transfer.txt", 1)
        axis.plot(codes, [v * 1e3 for v in vos], marker=".", color=COLORS[corner], label=corner)
    finish(axis, "trim code k", "offset in the loop (mV)", "Trim DAC transfer")
    return save(plt, figure, folder / "dac_transfer.png", stamp)


def plot_row(spec, folder, stamp):
    time, out, col, ramp, cmp = read_columns(spec / "channel/tt/channel_row.txt", 4)
    start = max(time) - RUN_AFTER_ROW_US * 1e-6
    keep = [i for i, t in enumerate(time) if start <= t <= start + ROW_US * 1e-6]
    plt, figure, axis = new_figure()
    for values, label in ((out, "OUT"), (col, "COL"), (ramp, "RAMP"), (cmp, "CMP")):
        axis.plot([(time[i] - start) * 1e6 for i in keep], [values[i] for i in keep], label=label)
    finish(axis, "time in the row (us)", "V", "One row with conversion after calibration, tt")
    return save(plt, figure, folder / "channel_row.png", stamp)


def read_conversions(spec):
    """Transistor conversions at each corner: (column step in mV, result in counts) from the conversion benches."""
    found = {}
    for corner in CORNERS:
        points = []
        for folder in sorted((spec / "convert").glob(f"{corner}_mode_1*")):
            if "sample" not in folder.name and (folder / "conv_rows.txt").is_file():
                values = read_prints(folder / "conv_rows.txt", ["step1", "step2", "result1", "result2"])
                points += [(1e3 * values[f"step{row}"], values[f"result{row}"]) for row in (1, 2)]
        for folder in sorted((spec / "adc").glob(f"{corner}_signal_*")):
            if (folder / "run.log").is_file():
                values = read_prints(folder / "run.log", ["column_step_mv", "result"])
                points.append((values["column_step_mv"], values["result"]))
        if points:
            found[corner] = sorted(points)
    return found


def read_transfer(path):
    """The model's conversion transfer: each code and the column step where it begins."""
    if not path.is_file():
        raise Bad(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        try:
            rows.append((int(words[0]), float(words[1])))
        except (ValueError, IndexError):
            raise Bad(f"{path}:{number}: cannot read '{line.strip()}'") from None
    if len(rows) < 2:
        raise Bad(f"{path} has fewer than two codes")
    return rows


def plot_conversion(models, points, folder, stamp):
    plt, figure, axis = new_figure()
    for corner in CORNERS:
        if corner in models:
            transfer = models[corner]["transfer"]
            axis.plot([1e3 * step for _, step in transfer], [code for code, _ in transfer], color=COLORS[corner],
                      label=f"{corner}, model")
        if corner in points:
            axis.plot([x for x, _ in points[corner]], [y for _, y in points[corner]], "o", color=COLORS[corner],
                      label=f"{corner}, transistors")
    finish(axis, "column step (mV)", "result (counts)", "Conversion result against the column step, gain 4")
    return save(plt, figure, folder / "conversion.png", stamp)


def noise_order(noise):
    """Device names by their largest share at any corner."""
    names = {name for _, groups in noise.values() for name in groups}
    return sorted(names, key=lambda name: -max(groups.get(name, 0.0) for _, groups in noise.values()))


def plot_noise(noise, folder, stamp):
    plt, figure, axis = new_figure()
    shown = noise_order(noise)[:NOISE_BARS]
    height = 0.8 / len(noise)
    for index, (corner, (_, groups)) in enumerate(noise.items()):
        places = [row + index * height for row in range(len(shown))]
        axis.barh(places, [1e6 * math.sqrt(groups.get(name, 0.0)) for name in shown], height, color=COLORS[corner],
                  label=corner)
    axis.set_yticks([row + 0.4 - height / 2 for row in range(len(shown))], shown, fontsize=6)
    axis.invert_yaxis()
    finish(axis, "share at the column (uV rms)", "", "Read noise by device (estimate)")
    return save(plt, figure, folder / "read_noise.png", stamp)


def plot_offsets(trims, folder, stamp):
    plt, figure, (before, after) = new_figure(2, sharex=False)
    widest = max(untrimmed for samples in trims.values() for _, _, untrimmed in samples)
    for corner, samples in trims.items():
        before.hist([untrimmed for _, _, untrimmed in samples], bins=[0.5 * i for i in range(int(widest / 0.5) + 2)],
                    histtype="step", linewidth=1.5, color=COLORS[corner], label=f"{corner}, {len(samples)} samples")
        after.hist([trimmed for _, trimmed, _ in samples], bins=[0.05 * i for i in range(21)], histtype="step",
                   linewidth=1.5, color=COLORS[corner], label=f"{corner}, {len(samples)} samples")
    after.axvline(1.0, color="tab:red", linewidth=1, label="limit")
    finish(before, "offset before trim, magnitude (mV)", "samples", "Offset in the loop before and after trim")
    finish(after, "offset after trim, magnitude (mV)", "samples")
    return save(plt, figure, folder / "trim_offsets.png", stamp)


def plot_model(models, folder, stamp):
    plt, figure, (steps, line) = new_figure(2, sharex=False)
    for corner, record in models.items():
        figures = record["figures"]
        steps.plot(STEPS, [1e3 * (figures[f"out_model_{s}"] - figures[f"out_transistor_{s}"]) for s in STEPS], "o-",
                   color=COLORS[corner], label=corner)
        line.plot([out for out, _ in record["deviation"]], [1e6 * value for _, value in record["deviation"]],
                  color=COLORS[corner], label=corner)
    steps.axhline(0, color="grey", linewidth=0.5)
    finish(steps, "column step (mV)", "difference (mV)", "Settled OUT, model less transistors")
    finish(line, "OUT on the model (V)", "deviation (uV)")
    line.set_title("Model's deviation from its end-point line", fontsize=10)
    return save(plt, figure, folder / "model_agreement.png", stamp)


# Write the page

def table(lines, rows, about, corners, drawn):
    """One row a line with its value at each corner; returns the rows that have no value at all."""
    values = summary(rows)
    about = dict(about)
    for row in rows:
        if row["row"] not in about:
            about[row["row"]] = (row["row"], "printed, no row in the configuration", row["unit"], False, None)
    lines += [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit", "     - Unit"]
    lines += [f"     - {corner}" for corner in corners]
    lines.append("     - From")
    empty = []
    for name, (text, bound, unit, stretch, judged) in about.items():
        netlist = values.get((name, "netlist"), [None])[0]
        if netlist is None:
            empty.append(text)
        lines += [f"   * - {text}" + (" (stretch)" if stretch else ""), f"     - {bound}", f"     - {unit}"]
        for corner in corners:
            cell = corner_cell(values, name, corner)
            if not cell and (judged is None or corner in judged):
                cell = "no value"
            lines.append(f"     - {cell}")
        lines.append(f"     - {source(netlist, drawn) if netlist else 'no value in this run'}")
    lines.append("")
    if empty:
        lines += ["These rows have no value in this run: " + "; ".join(empty) + ".", ""]
    return empty


def list_table(lines, header, body):
    lines += [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + body:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    lines.append("")


def corner_table(lines, title, rows, values):
    """Rows of the run at each main corner, one figure a line."""
    list_table(lines, [title] + CORNERS, [[label] + [corner_cell(values, name, corner) or "no value"
                                                     for corner in CORNERS] for name, label in rows])


def figure_lines(lines, image, caption):
    lines += [f".. figure:: img/{image}", "", f"   {caption}", ""]


def heading(lines, text):
    lines += [text, "-" * len(text), ""]


def write(output, images, run, signoff, model=None):
    """The page: run names the sign-off runs' commit and source, signoff holds their tables and records."""
    drawn = signoff["drawn"]
    core = "extracted core" if drawn else "schematic core"
    front = ("the extracted core (capacitance only) with the schematic pixel, column load, sampler, latch and comparator" if drawn
             else "the schematic with estimated wire loads")
    lines = [
        "KAYCOL datasheet",
        "================",
        "",
        "KAYCOL is one column of a column-parallel CMOS image sensor readout in SKY130. A 4T pixel drives the column",
        "line, a switched-capacitor CDS stage amplifies the difference between its reset and signal levels by 4, or by",
        "1 when the static input GAIN is high, and a 6-bit current DAC, set by a successive-approximation search at",
        "power-up, trims the op-amp's offset. The rows that name a gain of 1 or the gain-1 loop run with GAIN high,",
        "and the gain-1 phase margin is taken with OUT at VCM, VCM + 0.4 V and VCM + 0.8 V, so it shows a range.",
        "",
        f"This page is written by scripts/datasheet.py on {datetime.date.today().isoformat()} from the sign-off runs of",
        f"{run} on signoff/kaycol.toml, signoff/kaycol_crossings.toml and signoff/kaycol_core.toml.",
        f"The channel's benches simulate {front}.",
        "The From column of each table and the caption of each figure say what a figure was simulated on.",
        "A range gives the least and greatest of the mismatch samples. A blank cell is a corner at which the row",
        "is not judged, and \"no value\" marks a corner at which the run gave none.",
        "",
        "Corners: " + "; ".join(CONDITIONS[c] for c in CORNERS) + ".",
        "",
    ]

    # Tabulate the rows of each configuration
    heading(lines, "Specification rows")
    table(lines, signoff["rows"], limits("signoff/kaycol.limits.toml", "signoff/kaycol.toml",
                                         "signoff/include/benches.toml"), CORNERS, drawn)
    heading(lines, "Crossings")
    lines += ["The run of signoff/kaycol_crossings.toml holds the short rows at five more corners:",
              "; ".join(CROSSING_CONDITIONS[c] for c in CROSSINGS) + ".", ""]
    table(lines, signoff["crossings"], limits("signoff/kaycol_crossings.toml", "signoff/include/benches.toml"),
          CROSSINGS, drawn)
    lines += ["A row missed at a crossing stays open in signoff/pending, with its reason.", ""]
    heading(lines, "Core alone")
    lines += ["The run of signoff/kaycol_core.toml checks the core's layout (DRC, LVS and extraction) and holds the",
              "trim DAC step on the extracted core alone, with IBCOL into a bench source.", ""]
    table(lines, signoff["core"], limits("signoff/kaycol_core.toml"), CORNERS, drawn)

    # Tabulate the conversion
    values = summary(signoff["rows"])
    heading(lines, "Conversion")
    lines += ["Each column converts OUT with a single-slope converter and digital CDS. The comparator sums OUT and",
              "a global falling ramp on one gate of its first stage and trips where that gate is back at its",
              "auto-zero level. The counter counts CCLK (100 MHz) down from the reset ramp's start until the",
              "comparator trips, then up from the signal ramp's start, so the result is 4 (Vreset - Vsignal) in",
              f"counts of 1.1 V / 1,024 at OUT, {COUNT_AT_COLUMN_MV * 1e3:.0f} uV at the column in gain 4. The",
              "comparator's offset and delay, the op-amp's residual offset and Srst's charge injection are in",
              "both conversions and cancel.", ""]
    list_table(lines, ["Instant in the row", "Event"], [
        ["0 to 1.45 us", "pixel reset, Srst closed, auto-zero (AZ) with the ramp at its start level"],
        ["1.45 us", "AZ opens; the ramp steps 20 counts up so that the first stage clips"],
        ["1.55 us", "Srst opens"],
        ["1.6 to 2.24 us", "reset conversion, 64 counts, counting down"],
        ["2.45 us", "TX pulses for 200 ns"],
        ["4.0 to 14.24 us", "signal conversion, 1,024 counts, counting up"],
        ["14.5 us", "next row; DATA holds the result until the next signal conversion ends"],
    ])
    lines += ["The table gives the conversion's rows at each corner, the worst value where a row is run at",
              "several settings. The DNL and INL come from the model over every code, with the comparator's",
              "delay from block runs at OUT steps of 0, 0.5 and 1.0 V at the corner. The read noise is weighted",
              "by the interval between the two crossings (2.4 us with no signal, 11.7 us at full scale) and",
              "counts the comparator and the quantisation of both conversions.", ""]
    corner_table(lines, "Figure", CONVERSION_ROWS, values)
    lines += ["The supply rows give the result's change against a column without ripple, from the interpolated",
              "comparator edges, worst of four ripple phases at zero and full-scale signal, with 10 mV of ripple.", ""]
    list_table(lines, ["Ripple", "tt (counts)"], [[label, corner_cell(values, name, "tt") or "no value"]
                                                  for name, label in ADC_SUPPLY_ROWS])
    dark = [(corner, values.get(("pixel_dark_step", corner))) for corner in CORNERS]
    lines += ["The bench pixel's dark step (see Bench pixel) in counts of the conversion, at a gain of 4:", ""]
    list_table(lines, ["Figure"] + CORNERS, [["Dark step (counts)"] + [
        f"{max(found) / COUNT_AT_COLUMN_MV:.0f}" if found else "no value" for _, found in dark]])
    if images.get("conversion"):
        figure_lines(lines, images["conversion"], f"Result against the column step at each corner: the model's transfer "
                     f"over every code and the transistor conversions of the convert and adc benches. Run of {run}, "
                     f"{front}, and the co-simulated counter.")

    # Tabulate the op-amp, the supply rejection and the drift
    heading(lines, "Op-amp")
    lines += ["The op-amp's own figures come from the opamp bench on the core alone, into 2 pF: the open-loop",
              "gain and unity-gain frequency at the unity-feedback operating point, and the slew rate of a",
              "0.8 V step through an inverting stage of one unit each way, which keeps the inputs at VCM. The",
              "slew rate is the slower of the rising and falling edges.", ""]
    corner_table(lines, "Figure", OPAMP_ROWS, values)
    heading(lines, "Supply rejection")
    lines += ["The psrr bench gives the gain from each supply to OUT in the amplify phase at a gain of 4, with the",
              "pixel selected, the column load, sampler, extracted core and latch, and OUT closed to INN at DC only.",
              "The control lines come from quiet sources, so ripple on them is not included. VDDPIX moves the",
              "floating diffusion through its capacitance, and the source follower and the CDS gain carry that to",
              "OUT. The first table is the continuous-time gain of the amplify phase.", ""]
    corner_table(lines, "Supply to OUT (dB)", PSRR_ROWS, values)
    lines += ["The CDS difference weights ripple by 2 sin(pi f T), with T = 1.55 us between Srst opening and",
              "the reading 1.5 us after TX. The second table is the first times that weight, which is the gain",
              "from each supply to the CDS result that you read.", ""]
    corner_table(lines, "Supply to the CDS result (dB)", PSRR_CDS_ROWS, values)
    heading(lines, "Bench pixel")
    lines += ["The bench pixel's photodiode is a junction diode, not a pinned one, so TX keeps charging it from",
              "the floating diffusion in subthreshold and a row with no signal charge still steps the column.",
              "The memory bench gives that step for a dark row of a pixel after another pixel's row, read 20 us",
              "after TX, so at 85 C it also holds the floating diffusion's leakage over that time. It is the",
              "bench pixel's own figure, not the column's.", ""]
    corner_table(lines, "Figure", PIXEL_ROWS, values)
    heading(lines, "Temperature and recalibration")
    drift = signoff["drift"]
    fits, residual, step, allowed = drift_rule(drift)
    cold = max(abs(sample["vos_cold_mv"]) for sample in drift)
    hot = max(abs(sample["vos_hot_mv"]) for sample in drift)
    rule = 5 * int(min(allowed.values()) // 5)
    lines += [f"The drift bench finds the code nearest zero offset at 27 C for each of {len(drift)} mismatch samples",
              "at tt, then holds that code at -40 C and at 85 C. The trim step follows nkT/q while the input",
              "pair's offset does not, so the trimmed offset drifts in proportion to k + 1/2.", ""]
    list_table(lines, ["Figure", "Value"], [
        ["Largest trimmed offset at 27 C (mV)", f"{residual:.3f}"],
        ["Largest trimmed offset at -40 C (mV)", f"{cold:.3f}"],
        ["Largest trimmed offset at 85 C (mV)", f"{hot:.3f}"],
        ["Offset slope below 27 C, per code (uV/C)", f"{1e3 * fits[COLD]:.2f}"],
        ["Offset slope above 27 C, per code (uV/C)", f"{1e3 * fits[HOT]:.2f}"],
        ["Mean trim step at 27 C (mV)", f"{step:.3f}"],
    ])
    lines += [f"A column with {WORST_UNTRIMMED_MV:g} mV of offset before trim, the 5-sigma bound that the trim range is held to,",
              f"trims to about k = {WORST_UNTRIMMED_MV / step:.0f}. Starting from the largest offset at 27 C, it",
              f"reaches 1 mV after {allowed[COLD]:.0f} C of cooling or {allowed[HOT]:.0f} C of warming. Calibrate",
              f"again after the die temperature has moved by {rule} C since the last calibration.", ""]

    # Describe each curve
    heading(lines, "Loop gain")
    lines += ["The loop is broken at the core's OUT port, in the amplify phase (gain 4) and in the reset phase (unity",
              "feedback), each with 2 pF on OUT. The loop bench drives the column from a bench source through the column",
              "wire, not from the selected pixel. With the pixel's source follower on the column, Cs's bottom plate is held",
              "less firmly at the crossover and the margins are lower, most in the reset phase and the gain-1 loop.", ""]
    figure_lines(lines, images["loop"], f"Loop gain at tt, ss and ff. Run of {run}, {core} with the schematic sampler.")

    heading(lines, "Tracking of the nulling device")
    lines += ["The nulling device's gate bias makes its conductance track the second stage's transconductance gm7, so",
              "Rz times gm7 should stay nearly constant while gm7 moves over the corners. The loop bench takes gm7 and Rz from net voltages",
              "and bench currents, because extraction renames the devices. Rz is the TRA to NZ time constant over a",
              "reference capacitor of Cc's size, so it includes the wiring capacitance on NZ.", ""]
    list_table(lines, ["Corner"] + [label for _, label in TRACKING],
               [[corner] + [f"{found[name]:.3g}" for name, _ in TRACKING] for corner, found in signoff["tracking"]])
    figure_lines(lines, images["tracking"], f"gm7 and 1/Rz relative to {signoff['tracking'][0][0]}, and Rz times gm7, "
                 f"at the corners (left of the line) and the crossings. Run of {run}, {core}.")

    heading(lines, "Trim DAC")
    lines += ["The offset in the loop is V(OUT) - V(VCM) at each forced code k, with the core as a follower at VCM.", ""]
    figure_lines(lines, images["dac"], f"Trim DAC transfer at tt, ss and ff. Run of {run}, {core}.")

    heading(lines, "Row readout")
    lines += ["The channel bench runs the routed column logic as the kit's standard cells, on their own supply",
              "source, through calibration and one row with conversion. Its counter idles in the row, where a",
              "co-simulated copy converts, and counts a 128-cycle burst after it, whose energy a cycle gives the",
              "counter's share of the power.", ""]
    figure_lines(lines, images["row"], f"One row with conversion after calibration at tt. Run of {run}, {front}, "
                 "and the routed column logic on the kit's standard cells.")

    heading(lines, "Read noise by device")
    noise = signoff["noise"]
    lines += ["The read noise is an estimate from .noise plus kT/C, referred to the column line. Each share adds the",
              "reset and amplify phases with the CDS weighting of the noise bench's post script. The selection switch",
              "and the column switch are fully on, so their shares are 4kT times gds from the operating point",
              "(marked 4kT.gds). Extraction renumbers the core's devices, so each is named by its block, model, gate",
              "and channel nets, and the fingers of one device are added. Each cell gives the share in uV rms and its",
              "part of the noise power.", ""]
    order = noise_order(noise)
    body = []
    for name in order[:NOISE_ROWS]:
        body.append([name] + [noise_cell(groups.get(name, 0.0), volts) for volts, groups in noise.values()])
    rest = order[NOISE_ROWS:]
    if rest:
        body.append([f"{len(rest)} other devices"] + [noise_cell(sum(groups.get(name, 0.0) for name in rest), volts)
                                                      for volts, groups in noise.values()])
    body.append(["Read noise, estimate"] + [f"{volts * 1e6:.1f}" for volts, _ in noise.values()])
    list_table(lines, ["Device"] + [f"{corner} (uV)" for corner in noise], body)
    figure_lines(lines, images["noise"], f"The {NOISE_BARS} largest shares at tt, ss and ff, an estimate from .noise "
                 f"plus kT/C. Run of {run}, {front}.")

    heading(lines, "Trimmed offset")
    trims = signoff["trims"]
    lines += ["The trim bench runs the search on transistors with the co-simulated trim logic, then holds the loop at",
              "the code found. For each mismatch sample it prints the magnitude of the offset after trim, vos(k) at",
              "the code k found, and of the offset before trim, (vos(0) + vos(-1))/2. The specification's limit",
              "after trim is 1 mV.", ""]
    sigma = summary(signoff["rows"])
    body = []
    for corner, samples in trims.items():
        largest, mean, before = offset_figures(samples)
        body.append([corner, str(len(samples)), f"{largest:.3f}", f"{mean:.3f}", f"{before:.2f}",
                     corner_cell(sigma, "offset_sigma", corner) or "no value"])
    list_table(lines, ["Corner", "Samples", "After trim, largest (mV)", "After trim, mean (mV)",
                       "Before trim, largest (mV)", "Before trim, sigma (mV)"], body)
    figure_lines(lines, images["offsets"], f"Offsets of the mismatch samples at {' and '.join(trims)}. Run of {run}, "
                 f"{core} with the schematic sampler and latch and the co-simulated trim logic.")

    heading(lines, "Model against transistors")
    if model and model["corners"]:
        records = model["corners"]
        lines += ["The model bench replays a transistor readout of the sampler and core at three column steps on the",
                  "real-number model, and sweeps the model over a 0.8 V output span. The specification's limit on the",
                  "agreement is 2 mV, and the stretch limit on INL is 0.05%.", ""]
        if model["apart"]:
            lines += [f"These figures come from a run of the model bench on {model['run']}, apart from the sign-off",
                      "runs above.", ""]
        list_table(lines, ["Corner", "Step (mV)", "OUT, model (V)", "OUT, transistors (V)", "Model less transistors (mV)"],
                   [[corner, str(step), f"{record['figures'][f'out_model_{step}']:.6f}",
                     f"{record['figures'][f'out_transistor_{step}']:.6f}",
                     f"{1e3 * (record['figures'][f'out_model_{step}'] - record['figures'][f'out_transistor_{step}']):.3f}"]
                    for corner, record in records.items() for step in STEPS])
        list_table(lines, ["Corner", "Agreement (mV)", "Model gain at 0.25 V", "INL over 0.8 V (%)"],
                   [[corner, f"{record['figures']['agree_mv']:.4f}", f"{record['figures']['gain']:.5f}",
                     f"{record['figures']['inl_pct']:.5f}"] for corner, record in records.items()])
        absent = [corner for corner in CORNERS if corner not in records]
        if absent:
            lines += [f"The model bench has no record at {', '.join(absent)} in this run.", ""]
        figure_lines(lines, images["model"], f"Model less transistors at each step, and the model's deviation from its "
                     f"end-point line over the span. Run of {model['run']}, model against transistors "
                     f"({model['core']} and schematic sampler).")
    else:
        lines += [f"The model bench has no record in the run of {model['run'] if model else run}, so the model's",
                  "agreement, gain and INL are not shown.", ""]

    heading(lines, "Core layout")
    if images.get("layout"):
        lines += ["The core (op-amp, bias and trim DAC) is drawn by layout/kaycol_core.tcl in Magic.", ""]
        figure_lines(lines, images["layout"], f"Layout of the core as extracted in the run of {run}.")
    else:
        lines += [f"The core has no layout in the run of {run}.", ""]
    output.write_text("\n".join(lines) + "\n")


def noise_cell(power, volts):
    return f"{1e6 * math.sqrt(power):.1f} ({100 * power / volts ** 2:.0f}%)"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.rst and its plots from the sign-off runs")
    parser.add_argument("--spec", default=str(ROOT / "build/signoff/kaycol/spec"))
    parser.add_argument("--crossings", default=str(ROOT / "build/signoff/kaycol_crossings/spec"))
    parser.add_argument("--core", default=str(ROOT / "build/signoff/kaycol_core/spec"))
    parser.add_argument("--model", help="spec folder whose model/CORNER folders hold the model bench (default: --spec)")
    parser.add_argument("--commit", help="the sign-off runs' commit (default: that of the runs' project folder)")
    parser.add_argument("--model-commit", help="the model run's commit (default: that of its project folder)")
    parser.add_argument("--out", default=str(ROOT / "doc/datasheet.rst"))
    args = parser.parse_args(argv)
    spec, output = Path(args.spec), Path(args.out)
    crossings, core = Path(args.crossings), Path(args.core)
    model = Path(args.model) if args.model else spec
    folder = output.parent / "img"
    try:
        # Read the tables
        print(f"datasheet: reading {spec.parent}")
        rows = read_table(spec / "values.csv")
        crossing_rows = read_table(crossings / "values.csv")
        core_rows = read_table(core / "values.csv")
        drawn = core_drawn(spec.parent)
        if model.resolve() != spec.resolve():
            rows = with_model_rows(rows, read_table(model / "values.csv"), drawn)
        run = args.commit or revision(project_of(spec))
        core_words = "extracted core" if drawn else "schematic core"
        stamp = f"{run}, {core_words}"

        # Read the records behind the curves
        print("datasheet: reading the loop, noise, trim and model records")
        tracked = [(c, read_prints(spec / f"loop/{c}/run.log", [name for name, _ in TRACKING])) for c in CORNERS]
        tracked += [(c, read_prints(crossings / f"loop/{c}/run.log", [name for name, _ in TRACKING])) for c in CROSSINGS]
        noise = {}
        for corner in CORNERS:
            print(f"datasheet: noise shares at {corner}")
            noise[corner] = noise_shares(spec / f"noise/{corner}")
        drift = read_drift(spec)
        trims = offsets(rows)
        if not trims:
            raise Bad(f"{spec / 'values.csv'} holds no offset of a mismatch sample")
        models = model_corners(model)
        model_run = args.model_commit or (run if model == spec else revision(project_of(model)))
        model_core = ("extracted core" if core_drawn(model.parent) else "schematic core") if models else core_words

        # Draw the curves
        print("datasheet: drawing curves")
        folder.mkdir(parents=True, exist_ok=True)
        images = {
            "loop": plot_loop(spec, folder, f"{stamp}, schematic sampler"),
            "tracking": plot_tracking(tracked, folder, stamp),
            "dac": plot_dac(spec, folder, stamp),
            "row": plot_row(spec, folder, f"{stamp}, schematic front end"),
            "noise": plot_noise(noise, folder, f"{stamp}, schematic front end"),
            "offsets": plot_offsets(trims, folder, f"{stamp}, schematic front end"),
        }
        if models:
            images["model"] = plot_model(models, folder, f"{model_run}, model against {model_core}")
            images["conversion"] = plot_conversion(models, read_conversions(spec), folder,
                                                   f"{stamp}, schematic front end")
        if drawn:
            print("datasheet: drawing the core's layout")
            layout_picture(spec, folder / "kaycol_core_layout.png")
            images["layout"] = "kaycol_core_layout.png"

        # Write the page
        print("datasheet: writing the tables")
        signoff = {"rows": rows, "crossings": crossing_rows, "core": core_rows, "drawn": drawn, "tracking": tracked,
                   "noise": noise, "trims": trims, "drift": drift}
        write(output, images, run, signoff, {"corners": models, "run": model_run, "core": model_core,
                                             "apart": model.resolve() != spec.resolve()})
    except Bad as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for name in sorted(set(images.values())):
        print(f"datasheet: {folder / name} {(folder / name).stat().st_size} bytes")
    print(f"datasheet: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
