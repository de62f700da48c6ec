#!/usr/bin/env python3
# KAYCOL datasheet from a sign-off run
import argparse
import csv
import math
import datetime
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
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
    """Each row's limit and description, from the configuration files named."""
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
        found[row["name"]] = (row.get("about", row["name"]), ", ".join(bound) or "printed", row.get("unit", ""),
                              row.get("stretch", False))
    return found


def summary(rows):
    """The worst value of each row at each corner, with the netlist it came from."""
    values = {}
    for row in rows:
        corner = row["where"].split()[0].rstrip(",").split("_sample")[0]
        key = (row["row"], corner)
        values.setdefault(key, []).append(float(row["value"]))
        values[(row["row"], "netlist")] = [row["netlist"]]
    return values


def read_prints(path, names):
    """Figures that a bench printed as 'name = number' in an ngspice log."""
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


def core_drawn():
    """True when the channel's configuration simulates the core from its layout."""
    import tomllib

    cells = tomllib.loads((ROOT / "signoff/include/benches.toml").read_text()).get("cell", [])
    return any(cell["name"] == "kaycol_core" and cell.get("layout") for cell in cells)


def source(netlist, drawn):
    """What a row was simulated on, in the datasheet's words."""
    if netlist == "configured":
        return "extracted core" if drawn else "schematic"
    if netlist == "schematic" and drawn:
        return "extracted core, schematic front end"
    return netlist


def corner_cell(values, name, corner):
    found = values.get((name, corner))
    if not found:
        return ""
    if len(found) == 1:
        return f"{found[0]:.4g}"
    return f"{min(found):.4g} to {max(found):.4g}"


def finish(figure, axis, xlabel, ylabel, title):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title)
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()


def plots(spec, folder):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder.mkdir(parents=True, exist_ok=True)
    made = []

    # Draw the row readout at tt
    time, out, col = read_columns(spec / "channel/tt/channel_row.txt", 2)
    start = max(time) - 5e-6
    keep = [i for i, t in enumerate(time) if t >= start]
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot([(time[i] - start) * 1e6 for i in keep], [out[i] for i in keep], label="OUT")
    axis.plot([(time[i] - start) * 1e6 for i in keep], [col[i] for i in keep], label="COL")
    finish(figure, axis, "time in the row (us)", "V", "One row after calibration, tt")
    figure.savefig(folder / "channel_row.png")
    made.append("channel_row.png")
    plt.close(figure)

    # Draw the DAC transfer at each corner
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner in CORNERS:
        codes, vos = read_columns(spec / f"dac/{corner}/dac_transfer.txt", 1)
        axis.plot(codes, [v * 1e3 for v in vos], marker=".", label=corner)
    finish(figure, axis, "trim code k", "offset in the loop (mV)", "Trim DAC transfer")
    figure.savefig(folder / "dac_transfer.png")
    made.append("dac_transfer.png")
    plt.close(figure)

    # Draw the loop gain at tt
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True)
    for name, label in (("loop_amplify", "amplify, gain 4"), ("loop_reset", "reset, unity feedback")):
        frequency, gain, angle = read_columns(spec / f"loop/tt/{name}.txt", 2)
        magnitude.semilogx(frequency, [20 * math.log10(max(g, 1e-12)) for g in gain], label=label)
        phase.semilogx(frequency, angle, label=label)
    magnitude.set_ylabel("|T| (dB)")
    magnitude.axhline(0, color="grey", linewidth=0.5)
    magnitude.grid(True, alpha=0.3)
    magnitude.legend()
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(True, alpha=0.3)
    magnitude.set_title("Loop gain at the core output, tt")
    figure.tight_layout()
    figure.savefig(folder / "loop_gain.png")
    made.append("loop_gain.png")
    plt.close(figure)
    return made


def revision():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc", ":!README.md"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown revision"
    return f"commit {head}" + (" with uncommitted changes" if dirty else "")


def table(lines, rows, about, corners, drawn):
    values = summary(rows)
    lines += [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit", "     - Unit"]
    lines += [f"     - {corner}" for corner in corners]
    lines.append("     - From")
    for name, (text, bound, unit, stretch) in about.items():
        netlist = values.get((name, "netlist"), ["not measured"])[0]
        lines += [f"   * - {text}" + (" (stretch)" if stretch else ""), f"     - {bound}", f"     - {unit}"]
        lines += [f"     - {corner_cell(values, name, corner)}" for corner in corners]
        lines.append(f"     - {source(netlist, drawn) if netlist != 'not measured' else netlist}")
    lines.append("")


def tracking(lines, runs):
    lines += [".. list-table::", "   :header-rows: 1", "", "   * - Corner"]
    lines += [f"     - {label}" for _, label in TRACKING]
    for corner, path in runs:
        found = read_prints(path, [name for name, _ in TRACKING])
        lines.append(f"   * - {corner}")
        lines += [f"     - {found[name]:.3g}" for name, _ in TRACKING]
    lines.append("")


def write(rows, output, images, revision_text, crossings=None, core=None, runs=()):
    drawn = core_drawn()
    stamp = datetime.date.today().isoformat()
    built = "on the extracted core (capacitance only) with the schematic pixel, column load, sampler and latch"
    lines = [
        "KAYCOL datasheet",
        "================",
        "",
        f"This page is generated by scripts/datasheet.py on {stamp}, at {revision_text}, from the last runs",
        "of `signoff run` on signoff/kaycol.toml, signoff/kaycol_crossings.toml and signoff/kaycol_core.toml.",
        "Every figure below comes from those runs, " + (built if drawn else "on the schematic with estimated wire loads") + ",",
        "as the From column says. Rows with a range give the least and greatest of the mismatch samples.",
        "",
        "Corners: " + "; ".join(CONDITIONS[c] for c in CORNERS) + ".",
        "",
    ]
    table(lines, rows, limits("signoff/kaycol.limits.toml", "signoff/kaycol.toml", "signoff/include/benches.toml"),
          CORNERS, drawn)
    if crossings is not None:
        lines += ["Crossings", "---------", "", "The run of signoff/kaycol_crossings.toml holds the short rows at five more corners:",
                  "; ".join(CROSSING_CONDITIONS[c] for c in CROSSINGS) + ".", ""]
        table(lines, crossings, limits("signoff/kaycol_crossings.toml", "signoff/include/benches.toml"), CROSSINGS, drawn)
    if core is not None:
        lines += ["Core alone", "----------", "", "The run of signoff/kaycol_core.toml checks the core's layout (DRC, LVS and",
                  "extraction) and holds the trim DAC step on the extracted core alone, with IBCOL into a bench source.", ""]
        table(lines, core, limits("signoff/kaycol_core.toml"), CORNERS, drawn)
    if runs:
        lines += ["Tracking of the nulling device", "------------------------------", "",
                  "The loop bench prints gm7 and Rz from net voltages and bench currents: Rz is the TRA to NZ time constant",
                  "over a reference capacitor of Cc's size, so it includes the wiring capacitance on NZ.", ""]
        tracking(lines, runs)
    lines += ["Curves", "------", ""]
    for image in images:
        lines += [f".. image:: img/{image}", ""]
    output.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.rst and its plots from the sign-off runs")
    parser.add_argument("--spec", default=str(ROOT / "build/signoff/kaycol/spec"))
    parser.add_argument("--crossings", default=str(ROOT / "build/signoff/kaycol_crossings/spec"))
    parser.add_argument("--core", default=str(ROOT / "build/signoff/kaycol_core/spec"))
    parser.add_argument("--out", default=str(ROOT / "doc/datasheet.rst"))
    args = parser.parse_args(argv)
    spec, output = Path(args.spec), Path(args.out)
    crossings, core = Path(args.crossings), Path(args.core)
    try:
        rows = read_table(spec / "values.csv")
        crossing_rows = read_table(crossings / "values.csv")
        core_rows = read_table(core / "values.csv")
        runs = [(c, spec / f"loop/{c}/run.log") for c in CORNERS]
        runs += [(c, crossings / f"loop/{c}/run.log") for c in CROSSINGS]
        revision_text = revision()
        print("datasheet: drawing curves")
        images = plots(spec, output.parent / "img")
        if (output.parent / "img/kaycol_core_layout.png").is_file():
            images.append("kaycol_core_layout.png")
        print("datasheet: writing the tables")
        write(rows, output, images, revision_text, crossing_rows, core_rows, runs)
    except Bad as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
