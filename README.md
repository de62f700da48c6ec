# KAYCOL

KAYCOL is a self-trimming column readout channel for a column-parallel CMOS image sensor in SKY130.
A 4T pixel on the 3.3 V pixel supply drives the column line, and a 1.8 V switched-capacitor CDS
stage amplifies the difference between the reset and signal levels by 4. The CDS op-amp is a
two-stage Miller amplifier whose nulling resistor is a triode transistor biased from a replica, so
that its conductance tracks the second stage's transconductance over process, supply and
temperature. A 6-bit current DAC in the first-stage load trims the op-amp's offset. At power-up a
successive-approximation search in SystemVerilog sets the DAC code while the op-amp runs open loop
with its inputs shorted and a StrongARM latch reads the sign of its output.

```
 VDDPIX 3.3 V                                          VDD 1.8 V
   |                                                       |
 [kaycol_pixel]--PIX--(column wire)--COL--+--[kaycol_sampler]--INN--+
   PD  TX RSTB SEL                        |   Scol, Cs = 4Cu, Cf = Cu  |
                                    [kaycol_colload]  Srst, Scal       |
                                          ^ IBCOL          OUT <-------+--[kaycol_core]--OUT--+-- 2 pF
                                          +-------------------------------| op-amp, nulling  |  |
                                                                          | bias, trim DAC   |  |
              S1..S7 B0..B2 CAL ------------------------------------------|                  |  |
                       ^                                                                         |
             [kaycol_trimlogic] <--Q-- [kaycol_latch] <------------------------------------------+
               SystemVerilog           ^ VREF = VDD/2, CLK 2 kHz in calibration, 10 MHz in rows
```

## Results

Every figure below comes from the run `signoff run signoff/kaycol.toml` on commit 359000c
(2026-12-25), on the schematic with estimated wire loads and junction areas; no layout is drawn
yet. Offsets come from 20 fixed-seed mismatch samples at ss and ff, given as least to greatest.
`doc/datasheet.rst` has the same run in full, with its curves.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| Whole-channel CDS gain, with calibration | 3.96 to 4.04 | 3.993 | 3.989 | 3.994 |
| Channel power, latch at 10 MHz (uW) | at most 470 | 145.5 | | |
| Settling to 1 mV after a 0.25 V pixel step (us) | at most 1.5 | 1.245 | 1.408 | 1.107 |
| Phase margin, gain-4 loop, 2 pF (deg) | at least 55 | 111.3 | 117.8 | 109.0 |
| Phase margin, unity-feedback reset phase, 2 pF (deg) | at least 45 | 67.6 | 71.6 | 60.1 |
| Closed-loop gain | 3.96 to 4.04 | 3.997 | 3.998 | 3.997 |
| Read noise at the column, estimate from .noise plus kT/C (uV rms) | at most 400 | 313 | 280 | 351 |
| Op-amp offset in the loop after trim (mV) | at most 1 | | 0.017 to 0.226 | 0.023 to 0.377 |
| Trim range less the offset before trim (mV) | at least 0 | | 4.26 to 13.40 | 9.70 to 18.68 |
| Offset before trim, printed (mV) | | | 0.04 to 8.49 | 0.05 to 8.41 |
| Trim DAC range, each polarity (mV) | at least 12 | 15.85 | 12.57 | 17.97 |
| Largest trim DAC step (mV) | at most 1 | 0.510 | 0.406 | 0.577 |
| Bias within 2% after a 10 us supply ramp (us) | at most 5 | 0 | 0 | 0 |
| Gain mismatch, sigma over mean (stretch) | at most 0.001 | | 0.00033 | 0.00034 |

A bias time of 0 means that the bias current is already within 2% of its final value when the
ramp ends. The power leaves out the trim logic, which draws no current while it is co-simulated.
The model, the logic's own bench and flow, and the core's layout are not built yet, so their rows
are open; `signoff/pending` lists them with every other open item.

## Using the channel

| Mode | Scol | Srst | Scal (CAL) | Op-amp | Latch clock |
|---|---|---|---|---|---|
| Power-up | open | closed | open | unity feedback | idle |
| Calibration | open | open | closed | open loop, inputs at VCM | 2 kHz, one decision a clock |
| Row reset | closed | closed | open | unity feedback, OUT = VCM + Vos | 10 MHz |
| Amplify | closed | open | open | gain of -4 | 10 MHz |

A rising START, sampled on a falling clock edge, raises CAL and starts a search at code 0. The
search keeps each trial bit that leaves Q at 0 and ends after 7 falling edges (3.5 ms at 2 kHz),
when CAL falls and DONE rises. Keep Scol and Srst open while CAL is high. The code then holds
until the next START or reset. The trim step follows nkT/q while the pair's offset does not, so
you must calibrate again (a new rising START) after the die temperature has moved by 4 C since the
last calibration.

After power-up, the bias current is within 2% of its final value by the end of a 10 us supply
ramp, but the column sink current follows its gate filter (2 MOhm and 3.3 pF, about 7 us), so
allow 50 us before the first row. The calibration covers this.

In a row, SEL and RSTB are active and Srst is closed. RSTB releases at 1.0 us, Srst opens at
1.55 us, and TX pulses for 200 ns at 1.6 us. OUT is valid 1.5 us after the TX rising edge, at
VCM + 4 (Vreset - Vsignal).

| Level | Value |
|---|---|
| VCM (bench reference through 1 kOhm) | 0.35 V |
| VREF (bench reference through 1 kOhm) | VDD/2 |
| OUT span | VCM to VCM + 1.0 V |
| Column wire (bench model) | 2 kOhm, 2 pF |
| Load on OUT | 2 pF |

## Building and testing

The project needs the sky130A kit under `PDK_ROOT`, ngspice with d_cosim and Icarus Verilog,
xschem, Yosys and `signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off; `SIGNOFF OPEN` means that every failing item is on the open list in
`signoff/pending`.

Read out one row with calibration at the typical corner (the main job):

    make channel

Install what the checks need, build everything from source, sign off every configuration in
`signoff/` and run the unit tests:

    bash .ci/run

`make datasheet` writes `doc/datasheet.rst` and its curves from the last `signoff run`.

| Path | Contents |
|---|---|
| `xschem/` | leaf cells, typed out by `scripts/gen_cells.py` and `scripts/gen_trimdac.py` |
| `spice/` | hand-written levels `kaycol_core` and `kaycol_channel` |
| `rtl/` | trim search, decoder and the co-simulation wrapper |
| `benches/` | ngspice decks of every row, with shared stimulus in `benches/include/` |
| `scripts/` | read-noise estimate, datasheet and schematic writers |
| `signoff/` | configuration, locked rows and the open list |
| `doc/` | datasheet, design review and design failures |
| `tests/` | unit tests, planted faults and test cases |
