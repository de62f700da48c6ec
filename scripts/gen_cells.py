# Leaf cell schematic generator

import argparse
import os

import gen_trimdac
from schematic import Schematic, generated_note, out_folder

NOTE = generated_note("gen_cells.py")
HV_N = "nfet_g5v0d10v5"
HV_P = "pfet_g5v0d10v5"

# Device arguments: model, name, x, y, W, L, nf, drain, gate, source, body, reason


def pixel():
    sheet = Schematic(NOTE, at=(-400, -700))
    sheet.ports([("iopin", "VDDPIX"), ("iopin", "VSS"), ("iopin", "PD"), ("ipin", "TX"),
                 ("ipin", "RSTB"), ("ipin", "SEL"), ("opin", "PIX")], -400, -600)

    sheet.mos(HV_P, "MRST", 0, -400, 0.42, 1.0, 1, "FD", "RSTB", "VDDPIX", "VDDPIX",
              "hard reset to VDDPIX, L = 1 for low off leakage into FD at ff")
    sheet.mos(HV_N, "MTX", 0, -200, 0.42, 0.5, 1, "FD", "TX", "PD", "VSS",
              "minimum size for low feedthrough onto FD")
    sheet.mos(HV_N, "MSF", 400, -400, 4, 1, 1, "VDDPIX", "FD", "SFS", "VSS",
              "W=4 L=1: gate area for low 1/f noise, small enough for the FD swing; W/L = 4 for gm")
    sheet.mos(HV_N, "MSEL", 400, -200, 8, 0.5, 1, "SFS", "SEL", "PIX", "VSS",
              "wide so SEL stays in triode at the reset level")
    sheet.wire_load("CFD", 0, 0, "2f", "FD", "VSS")
    return sheet


def colload():
    sheet = Schematic(NOTE, at=(-400, -700))
    sheet.ports([("iopin", "COL"), ("iopin", "IBCOL"), ("iopin", "VSS")], -400, -600)

    # Diode and two sink units
    sheet.mos(HV_N, "MREF", 0, -300, 4, 8, 1, "IBCOL", "IBCOL", "VSS", "VSS",
              "2.5 uA at Vgs 1.06 to 1.17 V, W/L = 1/2 for low gm and noise current")
    sheet.mos(HV_N, "MSINK1", 400, -300, 4, 8, 1, "COL", "NG", "VSS", "VSS",
              "sink unit 1 of 2, same as MREF, gate on the filtered NG")
    sheet.mos(HV_N, "MSINK2", 800, -300, 4, 8, 1, "COL", "NG", "VSS", "VSS",
              "sink unit 2 of 2, same as MREF")

    # Gate filter
    sheet.poly("RF", 0, 0, 0.35, 2200, "IBCOL", "NG", "VSS",
               "about 2 MOhm, no DC current: 25 kHz pole with CF keeps bias noise off the column")
    sheet.mim("CF", 400, 0, 40, 40, "NG", "VSS",
              "40x40 um, about 3.3 pF: filter cap of the sink gates")
    return sheet


def sampler():
    sheet = Schematic(NOTE, at=(-400, -700))
    sheet.ports([("iopin", "VDD"), ("iopin", "VDDPIX"), ("iopin", "VSS"), ("iopin", "COL"),
                 ("iopin", "INN"), ("iopin", "OUT"), ("ipin", "VCM"), ("ipin", "SCOL"),
                 ("ipin", "SCOLB"), ("ipin", "SRST"), ("ipin", "SCAL")], -400, -600)

    # Sampling and feedback capacitors
    sheet.mim("CS1", 0, -400, 15.5, 15.5, "INN", "CSN",
              "Cu = 0.49 pF, kT/C at the column 51 uV of the 100 uV budget")
    sheet.mim("CS2", 300, -400, 15.5, 15.5, "INN", "CSN", "Cs unit 2 of 4, same as CS1")
    sheet.mim("CS3", 600, -400, 15.5, 15.5, "INN", "CSN", "Cs unit 3 of 4, same as CS1")
    sheet.mim("CS4", 900, -400, 15.5, 15.5, "INN", "CSN", "Cs unit 4 of 4, same as CS1")
    sheet.mim("CF", 1200, -400, 15.5, 15.5, "INN", "OUT", "Cf, one unit for a gain of 4")

    # Switches
    sheet.mos(HV_N, "MCOLN", 0, -100, 1, 0.5, 1, "COL", "SCOL", "CSN", "VSS",
              "Scol nfet, TG at most 12 kOhm over 1.0 to 2.6 V, 24 ns with Cs")
    sheet.mos(HV_P, "MCOLP", 400, -100, 2, 0.5, 1, "CSN", "SCOLB", "COL", "VDDPIX",
              "Scol pfet, carries the upper column levels")
    sheet.mos("nfet_01v8", "MRST", 800, -100, 0.84, 0.15, 1, "OUT", "SRST", "INN", "VSS",
              "Srst, twice the dummy")
    sheet.mos("nfet_01v8", "MRSTD", 1200, 100, 0.42, 0.15, 1, "INN", "SRSTB", "INN", "VSS",
              "dummy, half of MRST, cancels its charge on INN")
    sheet.mos("pfet_01v8", "MINVP", 0, 200, 0.84, 0.15, 1, "SRSTB", "SRST", "VDD", "VDD",
              "inverter for SRSTB")
    sheet.mos("nfet_01v8", "MINVN", 0, 400, 0.42, 0.15, 1, "SRSTB", "SRST", "VSS", "VSS",
              "inverter for SRSTB")
    sheet.mos("nfet_01v8", "MCAL", 400, 300, 0.42, 0.15, 1, "VCM", "SCAL", "INN", "VSS",
              "Scal, minimum size, INN and VCM near 0.35 V")

    # Long lines
    sheet.wire_load("CWINN", 1600, -400, "10f", "INN", "VSS")
    sheet.wire_load("CWOUT", 1800, -400, "20f", "OUT", "VSS")
    sheet.wire_load("CWCS", 2000, -400, "20f", "CSN", "VSS")
    return sheet


def ota():
    sheet = Schematic(NOTE, at=(-400, -100))
    sheet.ports([("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "INP"), ("ipin", "INN"),
                 ("opin", "OUT"), ("ipin", "VBP"), ("ipin", "VBC"), ("iopin", "TRA"),
                 ("iopin", "TRB")], -400, 0)

    # First stage
    sheet.mos("pfet_01v8", "M5", 0, 0, 24, 1, 12, "TAIL", "VBP", "VDD", "VDD",
              "W=24 L=1: 11 uA, 2 um fingers of the VBP family")
    sheet.mos("pfet_01v8", "M1", -200, 200, 60, 0.5, 12, "TRB", "INN", "TAIL", "TAIL",
              "W=60 L=0.5: gm/I 17 at 5.6 uA, well tied to TAIL")
    sheet.mos("pfet_01v8", "M2", 200, 200, 60, 0.5, 12, "TRA", "INP", "TAIL", "TAIL",
              "matches M1")
    sheet.mos("nfet_01v8", "M3", -200, 400, 6, 0.75, 1, "TRB", "TRB", "VSS", "VSS",
              "W/L=8: I1 less the DAC share, Eq. 1 with M7")
    sheet.mos("nfet_01v8", "M4", 200, 400, 6, 0.75, 1, "TRA", "TRB", "VSS", "VSS",
              "matches M3")

    # Output stage and compensation
    sheet.mos("pfet_01v8", "M6", 600, 0, 120, 1, 60, "OUT", "VBP", "VDD", "VDD",
              "W=120 L=1: 57 uA, 0.27 V Vsd at ss and OUT=1.35 V")
    sheet.mos("nfet_01v8", "M7", 600, 400, 72, 0.75, 18, "OUT", "TRA", "VSS", "VSS",
              "W/L=96, 12x M4 (Eq. 1), L=0.75 for gain at OUT=0.35 V")
    sheet.mos("nfet_01v8_lvt", "M16", 400, 200, 14, 0.5, 2, "TRA", "VBC", "NZ", "VSS",
              "W=14 L=0.5 triode: Rc about 7x 1/gm7, zero near 1.5 UGF")
    sheet.mim("CC", 800, 200, 15, 15, "NZ", "OUT",
              "15x15 um, 0.46 pF: UGF over 25 MHz at every corner")

    # Long lines
    sheet.wire_load("CWOUT", 1000, 200, "10f", "OUT", "VSS")
    sheet.wire_load("CWTRA", 1000, 400, "5f", "TRA", "VSS")
    return sheet


def bias():
    sheet = Schematic(NOTE, at=(-400, -100))
    sheet.ports([("iopin", "VDD"), ("iopin", "VSS"), ("opin", "VBP"), ("opin", "VBC"),
                 ("opin", "IBCOL")], -400, 0)

    # Constant-gm core
    sheet.mos("pfet_01v8", "MB3", 0, 0, 10, 1, 5, "VBP", "VBP", "VDD", "VDD",
              "W=10 L=1: 4.6 uA, finger of the VBP family")
    sheet.mos("pfet_01v8", "MB4", 200, 0, 10, 1, 5, "VBN", "VBP", "VDD", "VDD",
              "matches MB3")
    sheet.mos("nfet_01v8", "MB2", 0, 200, 8, 2, 4, "VBP", "VBN", "NRB", "VSS",
              "K=4 copies of MB1: gm(MB1) = 1/Rb, Eq. 15")
    sheet.mos("nfet_01v8", "MB1", 200, 200, 2, 2, 1, "VBN", "VBN", "VSS", "VSS",
              "W=2 L=2 reference diode")
    sheet.poly("RB", 0, 400, 0.35, 19, "NRB", "VSS", "VSS",
               "about 18.5 kOhm: IBCOL = 2.5 uA at tt")

    # Start-up
    sheet.mos("pfet_01v8", "MS1A", 400, -300, 0.42, 8, 1, "NSUA", "VSS", "VDD", "VDD",
              "three in series: weak pull-up, under 0.5 uA")
    sheet.mos("pfet_01v8", "MS1B", 400, -200, 0.42, 8, 1, "NSUB", "VSS", "NSUA", "VDD")
    sheet.mos("pfet_01v8", "MS1C", 400, 0, 0.42, 8, 1, "NSU", "VSS", "NSUB", "VDD")
    sheet.mos("nfet_01v8", "MS2", 400, 200, 1, 1, 1, "NSU", "VBN", "VSS", "VSS",
              "W=1 L=1: holds NSU low once VBN is up")
    sheet.mos("nfet_01v8", "MS3", 600, 200, 1, 1, 1, "VBP", "NSU", "VSS", "VSS",
              "W=1 L=1: pulls VBP low until NSU falls")

    # Replica of the nulling device
    sheet.mos("pfet_01v8", "MR1", 800, 0, 4, 1, 2, "VBC", "VBP", "VDD", "VDD",
              "W=4 L=1: 1.8 uA, Eq. 14 ratio with MR3")
    sheet.mos("nfet_01v8_lvt", "MR2", 800, 200, 8, 0.5, 1, "VBC", "VBC", "NREP", "VSS",
              "W=8 L=0.5 LVT: replica of M16 near weak inversion, keeps VBC under 1.4 V")
    sheet.mos("nfet_01v8", "MR3", 800, 400, 2.4, 0.75, 1, "NREP", "NREP", "VSS", "VSS",
              "W=2.4 L=0.75: M7 current density, Eq. 14")

    # Column load current
    sheet.mos("pfet_01v8", "MC1", 1000, 0, 5, 1, 2, "IBCOL", "VBP", "VDD", "VDD",
              "W=5 L=1: 2.5 uA into the column load")

    # Long lines
    sheet.wire_load("CWVBP", 1200, 0, "30f", "VBP", "VSS")
    sheet.wire_load("CWVBC", 1200, 200, "15f", "VBC", "VSS")
    sheet.wire_load("CWCOL", 1200, 400, "30f", "IBCOL", "VSS")
    return sheet


def latch():
    sheet = Schematic(NOTE, at=(-400, -1000))
    sheet.ports([("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "CLK"), ("ipin", "INP"),
                 ("ipin", "INN"), ("opin", "Q"), ("opin", "QB")], -400, -800)
    sheet.text(-400, -900, "StrongARM latch, NMOS input, with a NAND set-reset latch that holds the decision")

    # Input pair and tail
    pair = "minimum gate area for low kickback, and its offset is divided by the op-amp gain in calibration"
    sheet.mos("nfet_01v8", "MTAIL", 0, 600, 1.0, 0.15, 1, "TAIL", "CLK", "VSS", "VSS",
              "tail switch, wider than the pair so TAIL falls within the clock edge")
    sheet.mos("nfet_01v8", "MINP", -200, 450, 0.42, 0.15, 1, "DP", "GP", "TAIL", "VSS", pair)
    sheet.mos("nfet_01v8", "MINN", 200, 450, 0.42, 0.15, 1, "DN", "GN", "TAIL", "VSS", pair)

    # Cross-coupled pairs
    regen = "minimum, light regeneration nodes for speed and power"
    hold = "minimum, holds the decision while CLK is high"
    sheet.mos("nfet_01v8", "MNXP", -200, 300, 0.42, 0.15, 1, "XP", "XN", "DP", "VSS", regen)
    sheet.mos("nfet_01v8", "MNXN", 200, 300, 0.42, 0.15, 1, "XN", "XP", "DN", "VSS", regen)
    sheet.mos("pfet_01v8", "MPXP", -200, 150, 0.42, 0.15, 1, "XP", "XN", "VDD", "VDD", hold)
    sheet.mos("pfet_01v8", "MPXN", 200, 150, 0.42, 0.15, 1, "XN", "XP", "VDD", "VDD", hold)

    # Reset switches
    reset_x = "minimum, resets XP and XN within a few ns, light CLK load"
    reset_d = "minimum, resets DP and DN so no charge of the last decision is kept"
    sheet.mos("pfet_01v8", "MRXP", -600, 150, 0.42, 0.15, 1, "XP", "CLK", "VDD", "VDD", reset_x)
    sheet.mos("pfet_01v8", "MRXN", 600, 150, 0.42, 0.15, 1, "XN", "CLK", "VDD", "VDD", reset_x)
    sheet.mos("pfet_01v8", "MRDP", -600, 400, 0.42, 0.15, 1, "DP", "CLK", "VDD", "VDD", reset_d)
    sheet.mos("pfet_01v8", "MRDN", 600, 400, 0.42, 0.15, 1, "DN", "CLK", "VDD", "VDD", reset_d)

    # Buffers on XP and XN
    equal = "minimum, equal load on XP and XN whatever the latch state"
    sheet.mos("pfet_01v8", "MPIXP", 1000, 150, 0.42, 0.15, 1, "XPI", "XP", "VDD", "VDD", equal)
    sheet.mos("nfet_01v8", "MNIXP", 1000, 350, 0.42, 0.15, 1, "XPI", "XP", "VSS", "VSS", equal)
    sheet.mos("pfet_01v8", "MPOXP", 1300, 150, 0.42, 0.15, 1, "SETB", "XPI", "VDD", "VDD", equal)
    sheet.mos("nfet_01v8", "MNOXP", 1300, 350, 0.42, 0.15, 1, "SETB", "XPI", "VSS", "VSS", equal)
    sheet.mos("pfet_01v8", "MPIXN", 1000, 800, 0.42, 0.15, 1, "XNI", "XN", "VDD", "VDD", equal)
    sheet.mos("nfet_01v8", "MNIXN", 1000, 1000, 0.42, 0.15, 1, "XNI", "XN", "VSS", "VSS", equal)
    sheet.mos("pfet_01v8", "MPOXN", 1300, 800, 0.42, 0.15, 1, "RSTB", "XNI", "VDD", "VDD", equal)
    sheet.mos("nfet_01v8", "MNOXN", 1300, 1000, 0.42, 0.15, 1, "RSTB", "XNI", "VSS", "VSS", equal)

    # NAND set-reset latch
    logic = "minimum, drives one logic input"
    sheet.mos("pfet_01v8", "MPAQ", 1800, 150, 0.42, 0.15, 1, "Q", "SETB", "VDD", "VDD", logic)
    sheet.mos("pfet_01v8", "MPBQ", 2100, 150, 0.42, 0.15, 1, "Q", "QB", "VDD", "VDD", logic)
    sheet.mos("nfet_01v8", "MNAQ", 1800, 400, 0.42, 0.15, 1, "Q", "SETB", "SQ", "VSS", logic)
    sheet.mos("nfet_01v8", "MNBQ", 1800, 600, 0.42, 0.15, 1, "SQ", "QB", "VSS", "VSS", logic)
    sheet.mos("pfet_01v8", "MPAQB", 2400, 150, 0.42, 0.15, 1, "QB", "RSTB", "VDD", "VDD", logic)
    sheet.mos("pfet_01v8", "MPBQB", 2700, 150, 0.42, 0.15, 1, "QB", "Q", "VDD", "VDD", logic)
    sheet.mos("nfet_01v8", "MNAQB", 2400, 400, 0.42, 0.15, 1, "QB", "RSTB", "SQB", "VSS", logic)
    sheet.mos("nfet_01v8", "MNBQB", 2400, 600, 0.42, 0.15, 1, "SQB", "Q", "VSS", "VSS", logic)

    # Kickback filters on the inputs
    series = "about 10 kOhm, 1 ns with the gate capacitor, so kickback lands on the local capacitor on both sides"
    local = "about 100 fF, 0.3 fC of kickback moves both gates alike by about 3 mV"
    sheet.poly("RINP", -1600, 450, None, 8, "INP", "GP", "VSS", series, model="res_high_po_0p35")
    sheet.poly("RINN", -1000, 450, None, 8, "INN", "GN", "VSS", series, model="res_high_po_0p35")
    sheet.mim("CGP", -1600, 650, 7, 7, "GP", "VSS", local)
    sheet.mim("CGN", -1000, 650, 7, 7, "GN", "VSS", local)

    # Lines to the trim logic
    sheet.wire_load("CWQ", 3000, 150, "5f", "Q", "VSS")
    sheet.wire_load("CWQB", 3000, 400, "5f", "QB", "VSS")
    return sheet


CELLS = {
    "kaycol_pixel": pixel,
    "kaycol_colload": colload,
    "kaycol_sampler": sampler,
    "kaycol_ota": ota,
    "kaycol_bias": bias,
    "kaycol_latch": latch,
    "kaycol_trimdac": gen_trimdac.build,
}


def main():
    parser = argparse.ArgumentParser(description="Write the leaf cell schematics.")
    parser.add_argument("--dir", default=os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "xschem"))
    args = parser.parse_args()
    folder = out_folder("gen_cells", args.dir)

    # Write each cell
    for cell, build in CELLS.items():
        path = os.path.join(folder, f"{cell}.sch")
        print(f"gen_cells: writing {path}")
        sheet = build()
        sheet.write(path)
        print(f"gen_cells: {sheet.port_count} ports, {sheet.label_count} labels")


if __name__ == "__main__":
    main()
