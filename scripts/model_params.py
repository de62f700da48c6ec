# KAYCOL model parameters from block runs

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(\s|$)")
ERROR = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|"
                   r"unable to open|undefined parameter|no such command|too (few|many) parameters", re.I)
FAILED_MEASURE = re.compile(r"meas.*failed|failed!", re.I)
SCALARS = ("vcm", "vref", "cs", "cf", "cin", "cf1", "cin1", "half_step", "tau_trial")


class RunError(Exception):
    pass


def deck_body(path):
    """A deck's lines after its title, with its includes made absolute.

    An included file that names $ROOT (a co-simulation's compiled logic) is copied in with the
    project's root put in its place, as signoff does for its own decks.
    """
    path = Path(path)
    lines = path.read_text().splitlines()
    body = []
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            target = words[1].strip("\"'")
            if not os.path.isabs(target):
                target = str((path.parent / target).resolve())
            text = Path(target).read_text() if Path(target).is_file() else ""
            if "$ROOT" in text:
                body += text.replace("$ROOT", str(ROOT)).splitlines()
                continue
            line = f".include {target}"
        body.append(line)
    return body


def local_cosim(line, folder):
    """A d_cosim line with its compiled logic copied into the run folder under a lower-case name.

    ngspice lowers the case of the deck's text, so a path with capitals would not be found.
    """
    match = re.search(r'sim_args=\["([^"]+)"\]', line)
    if not match or not Path(match.group(1)).is_file():
        return line
    source = Path(match.group(1))
    target = Path(folder) / f"cosim_{source.stem.lower()}.vvp"
    shutil.copyfile(source, target)
    return line.replace(match.group(1), f"./{target.name}")


def read_values(text):
    """Name = value lines of a log; later lines win, as ngspice's do."""
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def log_errors(text):
    """Lines that make a run's figures worthless."""
    return [line.strip() for line in text.splitlines() if ERROR.search(line) or FAILED_MEASURE.search(line)]


def with_parameters(body, parameters):
    """A deck body with .param lines set ahead of its control block, where they override the deck's own."""
    lines = [f".param {name} = {value}" for name, value in parameters.items()]
    if not lines:
        return list(body)
    words = [line.split()[0].lower() if line.split() else "" for line in body]
    at = next((i for i, word in enumerate(words) if word in (".control", ".end")), len(body))
    return body[:at] + lines + body[at:]


def run_deck(deck, folder, name, header, netlist, parameters=None):
    """Run a bench deck on the corner's models and cells, and return its printed values."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    run = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    lines = [f"* {name}, model parameter run", f".include {header}", f".include {netlist}"]
    body = [local_cosim(line, folder) for line in with_parameters(deck_body(deck), parameters or {})]
    run.write_text("\n".join(lines + body) + "\n")
    print(f"model: running {deck} as {run}", flush=True)
    result = subprocess.run(["ngspice", "-b", run.name], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(text)
    errors = log_errors(text)
    if result.returncode != 0 or errors:
        raise RunError(f"{run}: ngspice failed ({result.returncode}): {'; '.join(errors[:3]) or 'see ' + str(log)}")
    return read_values(text)


def read_columns(path, columns):
    """Rows of a wrdata file, picking the given columns; a short or garbled row is an error."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            rows.append(tuple(float(words[i]) for i in columns))
        except (IndexError, ValueError):
            raise RunError(f"{path}:{number}: cannot read {line!r}")
    if not rows:
        raise RunError(f"{path}: no rows")
    return rows


def rising_transfer(rows):
    """Keep the points where OUT and Vin both still rise, so the model's look-up is monotonic."""
    kept = []
    for out, vin in sorted(rows):
        if not kept or (out > kept[-1][0] + 1e-6 and vin > kept[-1][1]):
            kept.append((out, vin))
    if len(kept) < 20:
        raise RunError(f"the DC transfer has only {len(kept)} rising points")
    return kept


def need(values, name, source):
    if name not in values:
        raise RunError(f"{source} printed no {name}")
    return values[name]


def block_runs(folder, header, netlist):
    """Every parameter of the model at this corner."""
    folder = Path(folder)
    benches = ROOT / "benches"

    # Take the dac transfer
    run_deck(benches / "dac.sp", folder, "dac", header, netlist)
    codes = read_columns(folder / "dac_transfer.txt", (0, 1))
    if len(codes) != 64 or [int(round(code)) for code, _ in codes] != list(range(-32, 32)):
        raise RunError("the dac transfer does not hold codes -32 to 31")

    # Take the DC transfer and the half step
    values = run_deck(benches / "model" / "transfer.sp", folder, "transfer", header, netlist)
    transfer = rising_transfer(read_columns(folder / "transfer.txt", (1, 3)))
    half_step = 1e-3 * need(values, "half_step_mv", "transfer")

    # Take the capacitances
    values = run_deck(benches / "model" / "caps.sp", folder, "caps", header, netlist)
    capacitances = {name: 1e-12 * need(values, f"{name}_pf", "caps") for name in ("cs", "cf", "cin", "cf1", "cin1")}

    # Take the calibration trial's time constant
    values = run_deck(benches / "model" / "trial.sp", folder, "trial", header, netlist)
    tau_trial = 1e-6 * need(values, "tau_trial_us", "trial")

    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise RunError("SIGNOFF_VDD is not set")
    return {
        "vcm": 0.35,
        "vref": vdd / 2,
        **capacitances,
        "half_step": half_step,
        "tau_trial": tau_trial,
        "vos_dc_code": 32,
        "vos": codes,
        "vin": transfer,
    }


def write_parameters(parameters, path):
    """The model's parameter file: one name and value a line, then the tables."""
    lines = [f"{name} {parameters[name]:.9e}" for name in SCALARS]
    lines.append(f"vos_dc_code {parameters['vos_dc_code']}")
    lines += [f"vos {int(round(code))} {vos:.9e}" for code, vos in parameters["vos"]]
    lines += [f"vin {out:.9e} {vin:.9e}" for out, vin in parameters["vin"]]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="KAYCOL model parameters from block runs at one corner")
    parser.add_argument("folder", help="folder for the runs and model_params.txt")
    args = parser.parse_args(argv)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist or not Path(header).is_file() or not Path(netlist).is_file():
        print("model: SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cells")
        return 1
    try:
        parameters = block_runs(args.folder, header, netlist)
    except RunError as error:
        print(f"model: {error}")
        return 1
    write_parameters(parameters, Path(args.folder) / "model_params.txt")
    print(f"model: wrote {Path(args.folder) / 'model_params.txt'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
