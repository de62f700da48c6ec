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

Every figure below comes from the runs of `signoff run` on commit 37c51dc (2026-12-25), made by
`bash .ci/run` on a clean clone in 17.4 minutes on 8 cores. All three configurations end in
`SIGNOFF PASS`, and all four planted faults are caught. Every row simulates the core (op-amp, bias
and trim DAC) extracted from its layout, capacitance only, with the schematic pixel, column load,
sampler and latch around it. The schematics carry junction areas and estimated wire loads. The
channel bench runs the routed trim logic as the kit's standard cells with its routed wire
capacitance. Offsets come from 20 fixed-seed mismatch samples at ss and ff, given as least to
greatest. `doc/datasheet.rst` has the same runs in full, with their curves.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| Whole-channel CDS gain, with calibration | 3.96 to 4.04 | 3.991 | 3.991 | 3.991 |
| Channel power, latch at 10 MHz, trim logic included (uW) | at most 470 | 160.4 | | |
| Settling to 1 mV after a 0.25 V pixel step (us) | at most 1.5 | 0.944 | 1.051 | 0.851 |
| Phase margin, gain-4 loop, 2 pF (deg) | at least 55 | 106.7 | 112.7 | 104.7 |
| Phase margin, unity-feedback reset phase, 2 pF (deg) | at least 45 | 67.3 | 76.0 | 61.0 |
| Closed-loop gain | 3.96 to 4.04 | 3.992 | 3.993 | 3.991 |
| Read noise at the column, estimate from .noise plus kT/C (uV rms) | at most 400 | 302 | 262 | 341 |
| Op-amp offset in the loop after trim (mV) | at most 1 | | 0.011 to 0.256 | 0.003 to 0.416 |
| Trim range less the offset before trim (mV) | at least 0 | | 11.16 to 16.60 | 18.04 to 23.26 |
| Offset before trim, printed (mV) | | | 0.15 to 4.79 | 0.11 to 4.92 |
| Trim DAC range, each polarity (mV) | at least 12 | 19.93 | 15.96 | 22.73 |
| Largest trim DAC step (mV) | at most 1 | 0.646 | 0.519 | 0.735 |
| Bias within 2% after a 10 us supply ramp (us) | at most 5 | 0 | 0 | 0 |
| Model against transistors, settled OUT (mV) | at most 2 | 0.080 | 0.017 | 0.206 |
| Model INL over a 0.8 V span (%, stretch) | at most 0.05 | 0.0035 | 0.0021 | 0.0053 |
| Gain mismatch, sigma over mean (stretch) | at most 0.001 | | 0.00031 | 0.00031 |
| Trim logic bench failures, and unknown outputs after reset | 0 | 0 and 0 | | |
| Trim logic setup and hold slack, slow and fast, 5% derate (ns) | at least 0 | 21.65 and 0.20 | | |
| Trim logic routing violations | 0 | 0 | | |
| Model CDS gain at the 0.25 V step | 3.96 to 4.04 | 3.993 | 3.993 | 3.991 |
| Trim logic power through a row, clock gated (uW) | at most 5 | 0.141 | | |
| Trim DAC range, at least 5 sigma of the offset (mV) | at least 15 | 19.93 | 15.96 | 22.73 |
| Decision error of a 250 us calibration trial (uV) | at most 50 | 6.7 | 15.8 | 1.6 |

The last four rows are the project's own. The logic rows are judged once: the bench runs in Icarus
around the model with its tt parameters, and the flow times its own slow and fast corners. A bias
time of 0 means that the bias current is already within 2% of its final value when the ramp ends.
The trim logic draws 0.141 uW of the 160.4 uW, because its clock is gated off outside a search.
`signoff/pending` is empty.

The five crossings of the specification's ranges (`signoff/kaycol_crossings.toml`) hold the short
rows at the same limits. Their worst figures are below; every row is met.

| Row | Worst | Where |
|---|---|---|
| Whole-channel CDS gain | 3.989 | ss, 1.62 V, 3.0 V, 85 C, high passives |
| Settling (us) | 1.205 | ss, 1.62 V, 3.0 V, 85 C, high passives |
| Phase margin, gain-4 loop (deg) | 103.0 | ff, 1.98 V, 3.6 V, -40 C, low passives |
| Phase margin, reset phase (deg) | 54.3 | ff, 1.98 V, 3.6 V, -40 C, low passives |
| Closed-loop gain | 3.991 | ff, 1.62 V, 3.0 V, 85 C, low passives |
| Read noise (uV rms, estimate) | 343 | ff, 1.62 V, 3.0 V, 85 C, low passives |
| Trim DAC range (mV) | 15.58 | ff, 1.98 V, 3.6 V, -40 C, low passives |
| Largest trim DAC step (mV) | 0.741 | ff, 1.62 V, 3.0 V, 85 C, low passives |
| Bias start-up (us) | 0 | every crossing |
| Calibration decision error (uV) | 12.0 | ff, 1.98 V, 3.0 V, 85 C, high passives |

The core's layout (`signoff/kaycol_core.toml`) passes DRC (the kit's KLayout deck and Magic's full
rules) and LVS (netgen), and its trim DAC, extracted and alone with IBCOL into a bench source, has
a largest step of 0.646, 0.519 and 0.735 mV at tt, ss and ff. The core is a strip of 58.0 um by
194.6 um (11,286 um2): the trim DAC at the bottom, the op-amp above it and the bias on top.

The 100-sample mismatch runs of the trim bench at ss and ff, outside CI, are recorded in
`doc/long_runs.rst`. Every sample meets the offset rows there, with 0.47 mV after trim at worst.

## Using the channel

| Mode | Scol | Srst | Scal (CAL) | Op-amp | Latch clock |
|---|---|---|---|---|---|
| Power-up | open | closed | open | unity feedback | idle |
| Calibration | open | open | closed | open loop, inputs at VCM | 2 kHz, one decision a clock |
| Row reset | closed | closed | open | unity feedback, OUT = VCM + Vos | 10 MHz |
| Amplify | closed | open | open | gain of -4 | 10 MHz |

A rising START, sampled on a falling clock edge, raises CAL and starts a search at code 0. The
search keeps each trial bit that leaves Q at 0 and ends after 7 falling edges (3.5 ms at 2 kHz),
when CAL falls and DONE rises. Keep Scol and Srst open while CAL is high. The logic's clock is
gated off outside a search, so raise START while CLK is low: a START that rises while CLK is high
is seen one falling edge later. The code then holds
until the next START or reset. The trim step follows nkT/q while the pair's offset does not, so
you must calibrate again (a new rising START) after the die temperature has moved by 3 C since the
last calibration.

After power-up, the bias current is within 2% of its final value by the end of a 10 us supply
ramp, but the column sink current follows its gate filter (4 MOhm and 3.3 pF, about 14 us), so
allow 100 us before the first row. The calibration covers this.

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

## Model

`model/kaycol_model.sv` is a real-number model of the channel from the column to OUT. In the
amplify phase it solves the charge balance on INN with the op-amp's large-signal DC transfer
Vin(OUT), so that its gain is the chord gain from the reset level:

    OUT - OUT0 = (Cs/Cf) (Vreset - Vsignal) - (1 + (Cs + Cin)/Cf) (Vin(OUT) - Vin(OUT0))

OUT0 is the unity-feedback level at the code in use. With CAL high the model runs open loop with
INN at VCM: OUT moves toward the level that the offset at the code, less the half-step shift,
sets on the same transfer, with the calibration trial's time constant, and Q is the sign of OUT
against VREF at each rising strobe.

The model takes its parameters from block runs at each corner (`benches/model/` and the dac bench),
through `scripts/model_params.py`:

| Parameter | Block run |
|---|---|
| Vin(OUT) | DC sweep of the core with INP at VCM and OUT shifted onto INN, 20 mV steps |
| Offset at each code, and the half-step shift under CAL | dac bench, and the core as a follower with CAL high |
| Cs, Cf, Cin | AC charge into INN of the sampler and core in the amplify phase |
| Trial time constant | open-loop pole of the sampler and core with OUT at VREF |

The model bench (`scripts/model_bench.py`) compares the model with a transistor readout of the
sampler and core at column steps of 0.05, 0.15 and 0.25 V. The difference is nearly the same at
every step (0.08 mV at tt and 0.21 mV at ff in the run on 37c51dc), which points to the reset level OUT0, where the model
has no term for the charge that Srst injects as it opens.

## Trim logic

`rtl/kaycol_trimlogic.sv` holds the search (`kaycol_sar`) and the decoder (`kaycol_trimdec`). The
search's 15 registers clock on the falling edge of a gated clock. The kit's clock gate
(sky130_fd_sc_hd__dlclkp_1) passes CLK only while CAL is high or START has changed since the last
edge, so the logic draws 0.141 uW through a row at 10 MHz in the run on 37c51dc.

`tb/kaycol_trimlogic_tb.sv` runs the logic around the model in calibration mode with its tt
parameters. It searches 379 offsets across and beyond the trim range, among them offsets just
either side of each of the 63 decision boundaries, and checks the code found against the model's
own decisions and against the nearest code (either neighbour within 0.25 mV of the midpoint). It
also checks one decision a clock, CAL and DONE, the decoder at all 64 codes, a second START after
DONE and a reset in the middle of a search. Its reset test fails on any unknown or floating output
after reset.

`make flow` takes the logic through the stock OpenROAD flow on sky130hd (`flow/config.mk`), with a
10 MHz clock and a 5% derate, repaired at the slow and fast corners. In the run on 37c51dc the
result is 92 cells on a 50 um square. `scripts/gates_spice.py` types the routed netlist out as a subcircuit of the kit's
standard cells with each net's routed capacitance, which the channel bench runs from its own
supply source. The trim bench's mismatch runs keep the logic co-simulated in Icarus.

## Building and testing

The project needs the sky130A kit under `PDK_ROOT`, ngspice with d_cosim and Icarus Verilog,
xschem, Magic, Netgen, KLayout, Yosys, OpenROAD with the OpenROAD flow scripts under `FLOW_HOME`,
and `signoff`, the project's sign-off tool. Only a last line
of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failing item is
on the open list in `signoff/pending`.

Read out one row with calibration at the typical corner (the main job):

    make channel

Install what the checks need, build everything from source, sign off every configuration in
`signoff/` and run the unit tests:

    bash .ci/run

| Target | What it does |
|---|---|
| `make xschem` | netlists the leaf cells into `build/xschem/` |
| `make layout` | draws the core with `layout/kaycol_core.tcl` in batch Magic into `build/layout/kaycol_core.gds` |
| `make rtl` | compiles the trim logic with the kit's cell models for co-simulation |
| `make flow` | takes the trim logic through the stock OpenROAD flow on sky130hd into `build/flow/`, and types the routed gates out as a SPICE subcircuit of the kit's standard cells |
| `make mismatch` | runs the trim bench over 100 mismatch samples at ss and ff (about 8 minutes on 8 cores) |
| `make datasheet` | writes `doc/datasheet.rst`, its curves and the layout picture from the last sign-off runs, or from the recorded runs that `DATASHEET_FLAGS` names |
| `make schematics` | rewrites the trim DAC's regular array from `xschem/gen_trimdac.py` |

| Path | Contents |
|---|---|
| `xschem/` | leaf cells drawn in xschem, and the writer of the trim DAC's regular array |
| `layout/` | the core's Magic script (`kaycol_core.tcl`, run by `make layout`) and the three block scripts that it sources |
| `spice/` | hand-written levels `kaycol_core` and `kaycol_channel` |
| `rtl/` | trim search, decoder and the co-simulation wrapper |
| `model/` | real-number model of the channel in SystemVerilog |
| `tb/` | Icarus benches: the trim logic around the model, and the model's readout |
| `flow/` | the stock OpenROAD flow's configuration and constraints for the trim logic |
| `benches/` | ngspice decks of every row, with shared stimulus in `benches/include/` and the model's block runs in `benches/model/` |
| `scripts/` | model and logic benches, flow timing and gate netlist writer, read-noise estimate, datasheet and layout picture writers |
| `signoff/` | configurations (channel, crossings, core layout), locked rows, shared cells and benches, and the open list |
| `doc/` | datasheet, design review, design failures and long runs |
| `tests/` | unit tests, planted faults and test cases |
