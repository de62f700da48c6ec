# Trim DAC schematic generator

from schematic import Schematic, generated_note

# Unit sink, sized for matching: sigma(I)/I about 2% (tt_mm, 30 nA)
UNIT_W = 1
UNIT_L = 16
DIODE_UNITS = 19
SEGMENTS = 7
SEGMENT_UNITS = 8
BINARY_UNITS = {"B0": 1, "B1": 2, "B2": 4}


def build():
    sheet = Schematic(generated_note("gen_trimdac.py"))

    # Ports in the order of the subcircuit line
    ports = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "VBP"), ("ipin", "CAL")]
    ports += [("ipin", f"S{index}") for index in range(1, SEGMENTS + 1)]
    ports += [("ipin", bit) for bit in BINARY_UNITS]
    ports += [("iopin", "TRA"), ("iopin", "TRB")]
    sheet.ports(ports, -400, 0)

    # Reference branch: a VBP copy into a diode of unit sinks
    # Two series fingers of the tail's geometry give half a finger's current
    sheet.mos("pfet_01v8", "MPREFA", 0, -100, 2, 1, 1, "NREF", "VBP", "VDD", "VDD",
              "W=2 L=1: one finger of the tail, so the ratio tracks")
    sheet.mos("pfet_01v8", "MPREFB", 0, 0, 2, 1, 1, "NBIAS", "VBP", "NREF", "VDD")
    for index in range(DIODE_UNITS):
        sheet.mos("nfet_01v8", f"MDIODE{index}", 200 * index, 200, UNIT_W, UNIT_L, 1,
                  "NBIAS", "NBIAS", "VSS", "VSS", "diode of 19 units: Iu = I(MPREFB)/19, about I1/200" if index == 0 else None)
    sheet.wire_load("CWBIAS", -200, 200, "20f", "NBIAS", "VSS")

    # Steered groups: thermometer segments, binary bits, calibration unit
    groups = [(f"S{index}", SEGMENT_UNITS) for index in range(1, SEGMENTS + 1)]
    groups += list(BINARY_UNITS.items())
    groups.append(("CAL", 1))
    for row, (bit, units) in enumerate(groups):
        y = 500 + 300 * row
        node = f"N{bit}"
        for index in range(units):
            sheet.mos("nfet_01v8", f"MU{bit}_{index}", 600 + 200 * index, y, UNIT_W, UNIT_L, 1,
                      node, "NBIAS", "VSS", "VSS",
                      "W=1 L=16: unit sink, separate for independent mismatch" if index == 0 else None)

        # Complement from VDD
        sheet.mos("pfet_01v8", f"MPINV{bit}", -400, y - 60, 0.84, 0.15, 1, f"{bit}B", bit, "VDD", "VDD",
                  "minimum inverter" if row == 0 else None)
        sheet.mos("nfet_01v8", f"MNINV{bit}", -400, y + 60, 0.42, 0.15, 1, f"{bit}B", bit, "VSS", "VSS")

        # Steering switches; CAL low sends its unit into VDD
        if bit == "CAL":
            sheet.mos("nfet_01v8", "MSONCAL", 200, y, 0.42, 0.15, 1, "TRB", "CAL", node, "VSS",
                      "CAL high: one full unit onto TRB")
            sheet.mos("nfet_01v8", "MSOFFCAL", 400, y, 0.42, 0.15, 1, "VDD", "CALB", node, "VSS",
                      "CAL low: unit current into VDD, bias unchanged")
        else:
            sheet.mos("nfet_01v8", f"MSA{bit}", 200, y, 0.42, 0.15, 1, "TRA", bit, node, "VSS",
                      "bit high: units onto TRA" if row == 0 else None)
            sheet.mos("nfet_01v8", f"MSB{bit}", 400, y, 0.42, 0.15, 1, "TRB", f"{bit}B", node, "VSS",
                      "bit low: units onto TRB" if row == 0 else None)

    # Long steering lines
    sheet.wire_load("CWTRA", -200, 500, "15f", "TRA", "VSS")
    sheet.wire_load("CWTRB", -200, 800, "15f", "TRB", "VSS")
    return sheet
