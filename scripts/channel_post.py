#!/usr/bin/env python3
# KAYCOL channel power with the routed column logic
import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_params  # noqa: E402

ROOT = model_params.ROOT
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
# CCLK cycles of a row with conversion, and the row's period
ROW_CYCLES = 64 + 1024
ROW_PERIOD = 14.5e-6
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


class Bad(Exception):
    pass


def read_printed(path, names):
    """Figures the deck printed as 'name = number'; a missing one is an error."""
    if not path.is_file():
        raise Bad(f"{path.name} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = VALUE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise Bad(f"{path.name} prints no {', '.join(missing)}")
    return found


def corner_header(folder, header):
    """The corner's models and conditions: signoff's header, or the lines of the deck's run ahead of its cells."""
    if header.is_file():
        return header
    run = folder / "run.sp"
    if not run.is_file():
        raise Bad(f"{header.name} and run.sp are missing")
    lines = run.read_text().splitlines()
    ends = [i for i, line in enumerate(lines) if line.strip().lower() == ".include cells.spice"]
    if not ends or not any(line.lower().startswith(".temp") for line in lines[:ends[0]]):
        raise Bad("run.sp has no corner lines ahead of '.include cells.spice'")
    written = folder / "corner_header.spice"
    written.write_text("\n".join(lines[:ends[0]]) + "\n")
    return written


def total_power(row_uw, logic_uw, cycle_fj):
    """Channel power: the analog row, the logic through it, and the counter's 1,088 cycles of the row."""
    if row_uw <= 0 or logic_uw < 0 or cycle_fj <= 0:
        raise Bad(f"a share is not physical: row {row_uw} uW, logic {logic_uw} uW, {cycle_fj} fJ a cycle")
    counter_uw = cycle_fj * 1e-15 * ROW_CYCLES / ROW_PERIOD * 1e6
    return counter_uw, row_uw + logic_uw + counter_uw


def main(argv=None):
    parser = argparse.ArgumentParser(description="Channel power with the routed column logic as gates")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="folder the deck ran in")
    args = parser.parse_args(argv)
    corner = os.environ.get("SIGNOFF_CORNER")
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if corner != "tt":
        print(f"channel_post: power is stated at tt; no gate-level run at {corner}")
        return 0
    setting = os.environ.get("SIGNOFF_GAINSEL", "0")
    if float(setting) != 0:
        print(f"channel_post: power is stated for the gain-4 row; no gate-level run at gainsel {setting}")
        return 0
    try:
        if not args.dir or not header or not netlist:
            raise Bad("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        folder = Path(args.dir)
        row = read_printed(folder / "run.log", ["power_row_uw"])["power_row_uw"]
        header = corner_header(folder, Path(header))

        # Run the routed gates at this corner on the kit's cells
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
        if not kit.is_file():
            raise Bad(f"{kit} is missing")
        cells = folder / "logic_cells.spice"
        cells.write_text(f"* Kit cells and the run's own\n.include {kit}\n.include {netlist}\n")
        values = model_params.run_deck(ROOT / "benches" / "logicpower.sp", folder, "logicpower", header, cells)
        for name in ("search_code", "burst_count", "logic_power_uw", "cycle_energy_fj"):
            model_params.need(values, name, "logicpower")
        counter, total = total_power(row, values["logic_power_uw"], values["cycle_energy_fj"])
    except (Bad, model_params.RunError) as error:
        print(f"channel_post: {error}")
        return 1

    # Print the shares and the whole
    print(f"search_code = {values['search_code']:.0f}")
    print(f"burst_count = {values['burst_count']:.0f}")
    print(f"cycle_energy_fj = {values['cycle_energy_fj']:.4f}")
    print(f"logic_power_uw = {values['logic_power_uw']:.4f}")
    print(f"counter_power_uw = {counter:.4f}")
    print(f"power_uw = {total:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
