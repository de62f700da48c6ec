#!/usr/bin/env python3
# KAYCOL column logic gate netlist in SPICE

import argparse
import os
import re
import sys
from pathlib import Path

SUBCIRCUIT = "kaycol_collogic_gates"

# Verilog port bits and the SPICE ports of the co-simulated subcircuit
PORTS = [
    ("clk", "CLK"), ("cclk", "CCLK"), ("rst_n", "RSTN"), ("start", "START"), ("q", "Q"),
    ("run", "RUN"), ("up", "UP"), ("cmp", "CMP"),
    *((f"seg[{bit}]", f"S{bit}") for bit in range(1, 8)),
    *((f"bin[{bit}]", f"B{bit}") for bit in range(3)),
    ("cal", "CAL"), ("done", "DONE"),
    *((f"data[{bit}]", f"D{bit}") for bit in range(11)),
]
SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}


class NetlistError(Exception):
    pass


def say(text):
    print(text, file=sys.stderr, flush=True)


def read_cells(path):
    """Pin order of every subcircuit in the cell library."""
    cells = {}
    text = Path(path).read_text().replace("\n+", " ")
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)$", text, re.M | re.I):
        cells[match.group(1)] = [pin for pin in match.group(2).split() if "=" not in pin]
    if not cells:
        raise NetlistError(f"{path}: no subcircuits")
    return cells


def read_ports(path, name):
    """Port list of one subcircuit in a SPICE file."""
    text = Path(path).read_text().replace("\n+", " ")
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.M | re.I)
    if not match:
        raise NetlistError(f"{path}: no .subckt {name}")
    return match.group(1).split()


def net_name(expression):
    """The plain name of one Verilog net expression, or None for an empty connection."""
    expression = expression.strip()
    if not expression:
        return None
    if expression.startswith("\\"):
        name = expression[1:]
        if re.search(r"\s", name.strip()):
            raise NetlistError(f"unreadable net {expression!r}")
        return name.strip()
    if re.fullmatch(r"[A-Za-z_][\w$]*(\[\d+\])?", expression):
        return expression
    raise NetlistError(f"unsupported net expression {expression!r}")


def split_statements(text):
    """Split Verilog into statements, keeping escaped names whole."""
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    statements, current, index = [], [], 0
    while index < len(text):
        character = text[index]
        if character == "\\":
            end = index
            while end < len(text) and not text[end].isspace():
                end += 1
            current.append(text[index:end] + " ")
            index = end
            continue
        if character == ";":
            statements.append("".join(current).strip())
            current = []
        else:
            current.append(character)
        index += 1
    rest = "".join(current).strip()
    if rest:
        statements.append(rest)
    return statements


def read_verilog(path):
    """The top module's name, port bits and instances (cell, name, {pin: net})."""
    statements = split_statements(Path(path).read_text())
    module, ports, instances = None, [], []
    for statement in statements:
        words = statement.split()
        if not words:
            continue
        keyword = words[0]
        if keyword == "module":
            if module is not None:
                raise NetlistError(f"{path}: more than one module")
            module = re.match(r"module\s+(\S+?)\s*\(", statement + "(").group(1)
        elif keyword == "endmodule":
            if words[1:]:
                raise NetlistError(f"{path}: text after endmodule: {' '.join(words[1:])}")
        elif keyword in ("input", "output", "inout"):
            match = re.fullmatch(r"(input|output|inout)\s+(?:wire\s+)?(?:\[(\d+):(\d+)\]\s+)?(.+)", statement, re.S)
            if not match:
                raise NetlistError(f"{path}: unreadable port {statement!r}")
            for name in match.group(4).split(","):
                name = net_name(name)
                if match.group(2) is None:
                    ports.append(name)
                else:
                    high, low = int(match.group(2)), int(match.group(3))
                    step = 1 if high >= low else -1
                    ports += [f"{name}[{bit}]" for bit in range(low, high + step, step)]
        elif keyword == "wire":
            continue
        elif keyword == "assign":
            raise NetlistError(f"{path}: assign is not supported: {statement!r}")
        else:
            match = re.fullmatch(r"(\S+)\s+(\\\S+ |[^\s(]+)\s*\((.*)\)", statement, re.S)
            if not match:
                raise NetlistError(f"{path}: unreadable statement {statement!r}")
            cell, name, body = match.groups()
            connections = {}
            for pin, net in re.findall(r"\.(\w+)\s*\(\s*((?:\\\S+ )?[^()]*?)\s*\)", body):
                connections[pin] = net_name(net)
            if not connections and body.strip():
                raise NetlistError(f"{path}: unreadable connections of {name.strip()}")
            instances.append((cell, net_name(name), connections))
    if module is None:
        raise NetlistError(f"{path}: no module")
    return module, ports, instances


def read_spef(path):
    """Total capacitance in farads of every net in a SPEF file."""
    text = Path(path).read_text()
    unit = re.search(r"^\*C_UNIT\s+(\d+(?:\.\d*)?)\s+(\w+)", text, re.M)
    scales = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6}
    if not unit or unit.group(2).upper() not in scales:
        raise NetlistError(f"{path}: no readable *C_UNIT")
    scale = float(unit.group(1)) * scales[unit.group(2).upper()]
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", text, re.M))
    totals = {}
    for reference, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        name = names.get(reference, reference).replace("\\", "")
        try:
            totals[name] = float(value) * scale
        except ValueError:
            raise NetlistError(f"{path}: unreadable capacitance {value!r} of {name}") from None
    if not totals:
        raise NetlistError(f"{path}: no *D_NET")
    return totals


def spice_names(names, prefix, taken):
    """Unique SPICE names made of letters, digits and underscores."""
    result = {}
    for name in names:
        base = prefix + re.sub(r"\W", "_", name)
        candidate, count = base, 1
        while candidate.lower() in taken:
            count += 1
            candidate = f"{base}_{count}"
        taken.add(candidate.lower())
        result[name] = candidate
    return result


def physical_only(pins):
    """Taps, fills and decaps have supply pins alone."""
    return all(pin in SUPPLIES for pin in pins)


def write_spice(netlist, spef, library, output, match=None, source=None):
    say(f"Reading {library}")
    cells = read_cells(library)
    say(f"Reading {netlist}")
    module, ports, instances = read_verilog(netlist)
    say(f"Reading {spef}")
    capacitances = read_spef(spef)

    # Order the ports as the co-simulated subcircuit does
    expected = sorted(verilog for verilog, _ in PORTS)
    if sorted(ports) != expected:
        raise NetlistError(f"{netlist}: ports {' '.join(ports)} are not {' '.join(expected)}")
    header = [spice for _, spice in PORTS] + ["VDD", "VSS"]
    if match is not None:
        wanted = read_ports(match, Path(match).stem)
        if sorted(wanted) != sorted(header) or len(set(wanted)) != len(wanted):
            raise NetlistError(f"{match}: ports {' '.join(wanted)} are not {' '.join(header)} in some order")
        header = wanted

    # Name the nodes
    nodes = dict(PORTS)
    taken = {name.lower() for name in header}
    internal = sorted({net for _, _, connections in instances for net in connections.values()
                       if net is not None and net not in nodes})
    nodes.update(spice_names(internal, "n_", taken))
    unknown = sorted(set(capacitances) - set(nodes))
    if unknown:
        raise NetlistError(f"{spef}: nets not in {netlist}: {' '.join(unknown[:5])}")

    # Type out the instances
    lines, dropped, floating = [], 0, 0
    names = spice_names([name for _, name, _ in instances], "X", set())
    for cell, name, connections in instances:
        if cell not in cells:
            raise NetlistError(f"{netlist}: cell {cell} of {name} is not in {library}")
        pins = cells[cell]
        if physical_only(pins):
            dropped += 1
            continue
        extra = set(connections) - set(pins)
        if extra:
            raise NetlistError(f"{netlist}: {name} connects {' '.join(sorted(extra))}, which {cell} lacks")
        words = [names[name]]
        for pin in pins:
            if pin in SUPPLIES:
                words.append(SUPPLIES[pin])
            elif connections.get(pin) is not None:
                words.append(nodes[connections[pin]])
            else:
                # An unconnected pin is allowed only as an output, as on the tree builder's dummy loads.
                if pin not in ("X", "Y", "Q", "Q_N", "GCLK", "HI", "LO", "COUT", "SUM"):
                    raise NetlistError(f"{netlist}: input {pin} of {name} is not connected")
                floating += 1
                words.append(f"{names[name]}_{pin}_open")
        words.append(cell)
        lines.append(" ".join(words))

    # Load each routed net with its capacitance
    loads = []
    for net in sorted(capacitances):
        node = nodes[net]
        loads.append(f"C{node} {node} VSS {capacitances[net]:.4e}")

    # Write the subcircuit
    source = source or {}
    text = [
        "* KAYCOL column logic gates, generated by scripts/gates_spice.py; do not edit",
        f"* from {source.get('netlist', netlist)} and {source.get('spef', spef)} of module {module}",
        f"* on the cells of {source.get('library', library)}",
        f"* Taps, fills and decaps ({dropped} here) are dropped: they carry no signal, and the decaps would",
        "* only add capacitance across the supply. Each routed net's total capacitance from the SPEF is a",
        "* capacitor to VSS. VPWR and VPB are on VDD, VGND and VNB on VSS.",
        "",
        f".subckt {SUBCIRCUIT} {' '.join(header)}",
        *lines,
        "",
        *loads,
        f".ends {SUBCIRCUIT}",
        "",
    ]
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(text))
    say(f"Wrote {output}: {len(lines)} cells, {len(loads)} net capacitors, "
        f"{dropped} physical cells dropped, {floating} open outputs")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Type the routed gate netlist out as one SPICE subcircuit")
    parser.add_argument("--netlist", required=True, help="routed gate netlist (6_final.v)")
    parser.add_argument("--spef", required=True, help="its parasitics (6_final.spef)")
    parser.add_argument("--library", help="the kit's standard cells in SPICE")
    parser.add_argument("--match",
                        help="SPICE file of a subcircuit, named as the file, whose ports and port order the output takes")
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args(argv)
    library = arguments.library or (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
                                    / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

    # Name the sources as given, and the library under $PDK_ROOT
    source = {"netlist": arguments.netlist, "spef": arguments.spef, "library": str(library)}
    pdk = os.environ.get("PDK_ROOT")
    if pdk and str(library).startswith(pdk.rstrip("/") + "/"):
        source["library"] = "$PDK_ROOT" + str(library)[len(pdk.rstrip("/")):]

    try:
        write_spice(arguments.netlist, arguments.spef, library, arguments.output, arguments.match, source)
    except (NetlistError, OSError) as error:
        print(f"gates_spice: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
