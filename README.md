# KAYCOL

KAYCOL is a self-trimming column readout channel for a column-parallel CMOS image sensor in SKY130.
A 4T pixel on the 3.3 V pixel supply drives the column line, and a 1.8 V switched-capacitor CDS
stage amplifies the difference between the reset and signal levels by 4, or by 1 for bright scenes
when the static input GAIN is high. The CDS op-amp is a two-stage Miller amplifier whose nulling
resistor is a triode transistor biased from a replica, so that its conductance tracks the second
stage's transconductance over process, supply and temperature. A 6-bit current DAC in the
first-stage load trims the op-amp's offset. At power-up a successive-approximation search in
SystemVerilog sets the DAC code while the op-amp runs open loop with its inputs shorted and a
StrongARM latch reads the sign of its output. Each column also converts its CDS output with a
single-slope converter and digital CDS: a comparator sums OUT and a global falling ramp on one
gate of its first stage, and a counter in the column logic counts the 100 MHz conversion clock
down through the reset conversion and up through the signal conversion, so that the comparator's
offset and delay, the op-amp's residual offset and Srst's charge injection cancel.

```
 VDDPIX 3.3 V                                          VDD 1.8 V
   |                                                       |
 [kaycol_pixel]--PIX--(column wire)--COL--+--[kaycol_sampler]--INN--+
   PD  TX RSTB SEL                        |   Scol, Cs = 4Cu, Cf = Cu, |
                                          |   3Cu more in Cf at GAIN   |
                                    [kaycol_colload]  Srst, Scal       |
                                          ^ IBCOL          OUT <-------+--[kaycol_core]--OUT--+-- 2 pF
                                          +-------------------------------| op-amp, nulling  |  |
                                                          IBCMP <---------| bias, trim DAC   |  |
              S1..S7 B0..B2 CAL ------------------------------------------|                  |  |
                       ^                    |                                                    |
                       |                    v                                                    |
                       |              [kaycol_sscomp]<--- RAMP (global, falling) -----------------+
                       |               AZ   | CMP             summing gate: OUT and RAMP        |
   [kaycol_collogic]   |                    v                                                    |
     kaycol_trimlogic -+           kaycol_count --DATA[10:0]    CCLK 100 MHz, RUN, UP             |
     ^ Q                                                                                         |
     +------------------ [kaycol_latch] <--------------------------------------------------------+
                           ^ VREF = VDD/2, CLK 2 kHz in calibration, 10 MHz in rows
```

## Results

Every figure below comes from the runs of `signoff run` on commit b520395 (2026-12-26), made by
`make signoff` in the working copy on 8 cores, with the three configurations side by side, in 64
minutes of rows and 18.5 minutes of faults (`signoff/kaycol.toml`), 31 minutes
(`signoff/kaycol_crossings.toml`) and 2 minutes (`signoff/kaycol_core.toml`). In that run the
model bench ran past its 10-minute time-out at every corner, inside its conversion deck, while
the other configurations shared the cores, so `signoff/kaycol.toml` ended in `SIGNOFF FAIL`: the
model rows had no value and the two faults judged on them were not run. The model's rows below
come from the model bench run alone on b520395 at each corner (`signoff sim`), 6.6 minutes at
tt. A clean-clone run of `bash .ci/run` on 4655336 with an empty HOME passed in 109 minutes,
far over the 25-minute CI budget, with the same figures: `signoff/kaycol_core.toml` ended in
`SIGNOFF PASS` and the other two in `SIGNOFF OPEN` on the rows in `signoff/pending`. Its model
bench, with a 20-minute time-out, finished just under 20 minutes at each corner, so the time-out
is now 30 minutes; that change has had no clean-clone run. `signoff/kaycol.toml` is expected to end in
`SIGNOFF OPEN`: one conversion row is missed at ff, and two rows at one crossing, as described
below, and they stand in `signoff/pending`. Seven planted faults are run as ten entries, and
each entry catches its fault except the counter fault's entry on adc_zero, which stands in the
pending list while adc_zero is open (its entry on the counter bench catches it). Every row
simulates the core (op-amp, bias and trim DAC) extracted from its layout, capacitance only, with
the schematic pixel, column load, sampler, latch and comparator around it. The schematics carry
junction areas and estimated wire loads. The channel bench co-simulates the column logic, and at
tt its post script runs the routed column logic as the kit's standard cells with their routed wire
capacitance. Offsets come from 20 fixed-seed mismatch samples at ss and ff, given as least to
greatest. `doc/datasheet.rst` has the same runs in full, with their curves.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| Whole-channel CDS gain, with calibration | 3.96 to 4.04 | 3.991 | 3.991 | 3.991 |
| Channel power, latch at 10 MHz, converter and column logic included (uW) | at most 470 | 284.8 | | |
| Settling to 1 mV after a 0.25 V pixel step (us) | at most 1.5 | 0.918 | 1.048 | 0.832 |
| Settling to 1 mV after a 0.25 V pixel step, first row after an idle column (us) | at most 1.5 | 0.908 | 1.029 | 0.810 |
| Phase margin, gain-4 loop, 2 pF and the comparator, column from a bench source (deg) | at least 55 | 106.1 | 112.1 | 104.1 |
| Phase margin, unity-feedback reset phase, 2 pF and the comparator, column from a bench source (deg) | at least 45 | 66.5 | 74.9 | 60.2 |
| Closed-loop gain | 3.96 to 4.04 | 3.992 | 3.993 | 3.991 |
| Read noise at the column, estimate from .noise plus kT/C (uV rms) | at most 400 | 298 | 259 | 336 |
| Op-amp offset in the loop after trim (mV) | at most 1 | | 0.021 to 0.277 | 0.031 to 0.447 |
| Trim range less the offset before trim (mV) | at least 0 | | 10.37 to 16.40 | 17.26 to 23.26 |
| Offset before trim, printed (mV) | | | 0.05 to 4.56 | 0.01 to 4.62 |
| Trim DAC range, each polarity (mV) | at least 12 | 19.93 | 15.96 | 22.73 |
| Largest trim DAC step (mV) | at most 1 | 0.646 | 0.519 | 0.735 |
| Bias within 2% after a 10 us supply ramp (us) | at most 5 | 0 | 0 | 0 |
| Model against transistors, settled OUT, both gains (mV) | at most 2 | 0.079 | 0.017 | 0.071 |
| Model INL over a 0.8 V span (%, stretch) | at most 0.05 | 0.0035 | 0.0021 | 0.0054 |
| Gain mismatch, sigma over mean (stretch) | at most 0.001 | | 0.00031 | 0.00031 |
| Trim logic bench failures, and unknown outputs after reset | 0 | 0 and 0 | | |
| Column logic setup and hold slack, both clocks, slow and fast, 5% derate (ns) | at least 0 | 1.05 and 0.19 | | |
| Column logic routing violations | 0 | 0 | | |
| Conversion gain, 0.05 and 0.25 V column steps, against Cs/Cf over the count size | 0.99 to 1.01 | 0.9990 | 0.9977 | 0.9977 |
| Conversion result with TX held low (counts) | -2 to 2 | 0 | 0 | 6, missed |
| Fixed-pattern sigma of the edge difference, no step, 20 samples (counts) | at most 0.3 | | 0.039 | 0.006 |
| Comparator delay skew, signal against reset conversion, zero and full signal (counts) | at most 1 | 0.073 | 0.088 | 0.007 |
| Conversion read noise at the column, estimate (uV rms) | at most 400 | 270 | 232 | 320 |
| Conversion DNL and INL over every code, model (counts) | at most 0.5 and 1 | 0.0002 and 0.022 | 0.0001 and 0.009 | 0.0004 and 0.037 |
| Wrong comparator decisions 1 count either side, OUT stepped by 0 and 1.0 V | 0 | 0 | 0 | 0 |
| Counter bench failures, and unknown outputs after reset | 0 | 0 and 0 | | |
| Column logic power through a row, clock gated (uW) | at most 5 | 0.135 | | |
| Model CDS gain at the 0.25 V step | 3.96 to 4.04 | 3.993 | 3.993 | 3.991 |
| Trim DAC range, at least 5 sigma of the offset (mV) | at least 15 | 19.93 | 15.96 | 22.73 |
| Decision error of a 250 us calibration trial (uV) | at most 50 | 6.7 | 15.8 | 1.6 |
| Gain-1 closed-loop gain, 0.64 V column step | 0.99 to 1.01 | 0.9994 | 0.9995 | 0.9993 |
| Gain-1 whole-channel CDS gain, 0.8 V pixel step, with calibration | 0.99 to 1.01 | 0.9994 | 0.9994 | 0.9994 |
| Gain-1 settling to 1 mV after a 0.8 V pixel step (us) | at most 1.5 | 0.835 | 1.017 | 0.706 |
| Change of OUT from 2 to 12 us after TX, gain 4 and gain 1 (mV) | at most 0.25 | 0.022 and 0.004 | 0.022 and 0.004 | 0.104 and 0.022 |
| Gain-1 phase margin, 2 pF, OUT at VCM to VCM + 0.8 V, column from a bench source (deg) | at least 55 | 91.8 | 94.1 | 85.6 |
| Gain-1 first row after a change from gain 4 | 0.99 to 1.01 | 0.9993 | | |
| Gain-1 read noise, estimate (uV rms, stretch) | at most 400 | 429, missed | 363 | 484, missed |
| Gain-1 gain mismatch, sigma over mean (stretch) | at most 0.001 | | 0.00023 | 0.00024 |
| Dark row's CDS step after another pixel's 0.25 V row, less after a dark row (mV) | at most 0.25 | 0.004 | 0.007 | 0.003 |
| Column load alone: lowest column level with the current within 2% (V) | at most 0.65 | 0.464 | 0.341 | 0.594 |
| Model CDS gain at a gain of 1, 0.8 V step | 0.99 to 1.01 | 0.9994 | 0.9995 | 0.9993 |
| Op-amp DC gain into 2 pF (dB) | at least 70 | 75.6 | 78.0 | 73.2 |
| Op-amp unity-gain frequency into 2 pF (MHz) | at least 25 | 34.5 | 31.7 | 40.7 |
| Op-amp slew rate, slower edge of a 0.8 V step (V/us) | at least 7 | 14.1 | 9.6 | 20.2 |
| Trimmed offset at -40 and 85 C, code found at 27 C (mV, stretch) | at most 1 | 0.08 to 1.02, 1 of 20 missed | | |

The rows from the model's CDS gain at the 0.25 V step down, and the conversion rows, are the
project's own. The logic rows are judged once: the benches run in Icarus around the model with its
tt parameters, and the flow times its own slow and fast corners. The column logic's slack is the
worst of its two clocks; the conversion clock (10 ns) sets it, where the trim logic's 100 ns clock
leaves 20.87 ns. A bias time of 0 means that the bias current is already within 2% of its final
value when the ramp ends.

The power row adds three parts. The channel deck gives the analog channel over one row with
conversion, comparator included: 167.9 uW. The post script's gate-level deck gives the
column logic in a row with the latch strobed at 10 MHz and the clocks gated, 0.135 uW, and the
counter's energy a CCLK cycle from a 128-cycle burst, 1,555 fJ, which over the row's 1,088 cycles
of 14.5 us is 116.7 uW. The comparator draws about 8 uW of the analog part (its block run at
tt, 1.84 uA into IBCMP). A whole row with the counter as gates through both conversions did not
finish in a bench run: `make power-gates` was stopped after 30 and after 46 minutes, so the power
row uses the split, as `doc/long_runs.rst` records.

The supply rows of the conversion are printed at tt, as the change of the result against a column
without ripple, from the interpolated comparator edges, worst of four phases at zero and full
signal, with 10 mV of ripple: 0.18 counts (VDD, 10 kHz), 0.28 (VDD, 1 MHz), 4.9 (VDDPIX, 10 kHz)
and 8.4 (VDDPIX, 1 MHz). VDDPIX reaches the floating diffusion through its capacitance, and the
conversion's longer interval between its crossings (2.4 us with no signal, 11.7 us at full scale)
keeps more of it than the analog row's 1.55 us.

The conversion's zero is missed at ff. With TX held low, RSTB's release leaves the bench pixel's
floating diffusion 0.16 V above VDDPIX, and at 85 C it discharges through the reset PMOS's drain
junction at 0.87 mV/us, 2.1 mV between the crossings, which the converter reads as 6 counts. The
converter alone, with the column from a source, reads 0.02 counts at ff (the fixed-pattern bench's
mean). The row stands in `signoff/pending` with its cause.

Two stretch rows are missed and printed. The read noise at a gain of 1 is 429 and 485 uV at tt and
ff, against 400 uV. The first stage's load devices dominate it at a noise gain of 2. At the 0.8 V
step that gain 1 is for, the photon shot noise is about 4 mV at the column. A trim code found at
27 C leaves 1.02 mV at -40 C in one of the 20 drift samples, which sets the recalibration rule
under "Using the channel".

### Margins against the last sign-off

The table gives each signed-off row's worst figure at the three corners and the five crossings,
on commit 8222fcc (the last sign-off) and on b520395. The settling row is given at the three
corners and, apart, at the crossings. The last three rows are the project's own rows that the
column load's idle clamp moved.

| Row | Limit | Worst on 8222fcc | Worst on b520395 | Margin on b520395 |
|---|---|---|---|---|
| Whole-channel CDS gain | 3.96 to 4.04 | 3.989 | 3.989 | 0.029 |
| Channel power (uW) | at most 470 | 284.8 | 284.8 | 185.2 |
| Settling, three corners (us) | at most 1.5 | 1.051 | 1.048 | 0.452 |
| Settling, crossings (us) | at most 1.5 | 1.705, missed | 1.604, missed | -0.104 |
| Phase margin, gain-4 loop, column from a bench source (deg) | at least 55 | 102.4 | 102.4 | 47.4 |
| Phase margin, reset phase, column from a bench source (deg) | at least 45 | 53.8 | 53.8 | 8.8 |
| Closed-loop gain | 3.96 to 4.04 | 3.991 | 3.991 | 0.031 |
| Read noise (uV rms, estimate) | at most 400 | 338 | 338 | 62 |
| Offset after trim (mV) | at most 1 | 0.447 | 0.447 | 0.553 |
| Trim range less the offset before trim (mV) | at least 0 | 10.37 | 10.37 | 10.37 |
| Trim DAC range (mV) | at least 12 | 15.58 | 15.58 | 3.58 |
| Largest trim DAC step (mV) | at most 1 | 0.741 | 0.741 | 0.259 |
| Bias start-up (us) | at most 5 | 0 | 0.00025 | 5.00 |
| Model agreement (mV) | at most 2 | 0.079 | 0.079 | 1.921 |
| Logic slack, setup and hold (ns) | at least 0 | 1.05 and 0.19 | 1.05 and 0.19 | 0.19 |
| Calibration decision error (uV) | at most 50 | 15.8 | 15.8 | 34.2 |
| Gain-1 settling (us) | at most 1.5 | 1.017 | 1.019 | 0.481 |
| Settling, first row after an idle column (us) | at most 1.5 | no value: OUT still moves (51d023c) | 1.405 | 0.095 |
| Change of OUT from 2 to 12 us after TX, corners (mV) | at most 0.25 | 0.135 | 0.104 | 0.146 |
| Column load compliance (V) | at most 0.65 | 0.416 | 0.594 | 0.056 |

The bias start-up of 0.00025 us is at ff, 1.98 V, 3.6 V, -40 C, low passives, where the bias
current crosses into its 2% band 0.25 ns after the supply ramp ends. The same deck with the
former column load gives 0.43 ns, so the figure is the time step at the band's edge. The settling row at ss,
1.62 V, 3.0 V, 85 C, high passives is missed on the settle bench, as on 8222fcc. The bench
pixel's floating diffusion leaks 85 fA through the TX drain junction at 85 C, and the reset PMOS
returns only 13 fA at ss, so FD falls and OUT rises by about 0.036 mV/us. The same leakage gives
the crossing's out_creep of 0.41 mV. The column itself has stopped there: with the leakage
returned by a shorter reset PMOS, out_creep is 0.028 mV and settling 1.14 us at that crossing,
but that PMOS leaks far too much at ff. The design failures, under Column settling, record the
three attempts, and both rows stay open in `signoff/pending`.

The five crossings of the specification's ranges (`signoff/kaycol_crossings.toml`) hold the short
rows at the same limits. Their worst figures are below.

| Row | Worst | Where |
|---|---|---|
| Whole-channel CDS gain | 3.989 | ss, 1.62 V, 3.0 V, 85 C, high passives |
| Settling (us) | 1.604, missed | ss, 1.62 V, 3.0 V, 85 C, high passives |
| Settling, first row after an idle column (us) | 1.405 | ss, 1.62 V, 3.0 V, 85 C, high passives |
| Change of OUT from 2 to 12 us after TX (mV) | 0.408, missed | ss, 1.62 V, 3.0 V, 85 C, high passives, gain 4 |
| Phase margin, gain-4 loop, column from a bench source (deg) | 102.4 | ff, 1.98 V, 3.6 V, -40 C, low passives |
| Phase margin, reset phase, column from a bench source (deg) | 53.8 | ff, 1.98 V, 3.6 V, -40 C, low passives |
| Closed-loop gain | 3.991 | ff, 1.62 V, 3.0 V, 85 C, low passives |
| Read noise (uV rms, estimate) | 338 | ff, 1.62 V, 3.0 V, 85 C, low passives |
| Trim DAC range (mV) | 15.58 | ff, 1.98 V, 3.6 V, -40 C, low passives |
| Largest trim DAC step (mV) | 0.741 | ff, 1.62 V, 3.0 V, 85 C, low passives |
| Bias start-up (us) | 0.00025 | ff, 1.98 V, 3.6 V, -40 C, low passives |
| Calibration decision error (uV) | 12.0 | ff, 1.98 V, 3.0 V, 85 C, high passives |
| Gain-1 closed-loop gain | 0.9993 | ff, 1.62 V, 3.0 V, 85 C, low passives |
| Gain-1 settling (us) | 1.019 | ff, 1.98 V, 3.0 V, 85 C, high passives |
| Gain-1 phase margin, column from a bench source (deg) | 76.7 | ss, 1.62 V, 3.0 V, -40 C, low passives, OUT at VCM |
| Column load compliance (V) | 0.573 | ff, 1.62 V, 3.0 V, 85 C, low passives |

The core's layout (`signoff/kaycol_core.toml`) passes DRC (the kit's KLayout deck and Magic's full
rules) and LVS (netgen) with the comparator's bias copy (MC2, IBCMP) in its PMOS row, and its trim
DAC, extracted and alone with IBCOL into a bench source, has a largest step of 0.646, 0.519 and
0.735 mV at tt, ss and ff. The core is a strip of 58.0 um by 194.6 um (11,286 um2): the trim DAC
at the bottom, the op-amp above it and the bias on top. The routed column logic is 67.9 um square.
The sampler, column load, latch and comparator are still schematics.

The 100-sample mismatch runs of the trim bench at ss and ff, outside CI, are recorded in
`doc/long_runs.rst`. In the run on af0511d every sample meets the offset rows, with 0.44 mV after
trim at worst. It was not repeated on 8222fcc.

## Using the channel

The channel gives its result two ways. OUT is the analog CDS output, valid 1.5 us after TX and
held for the rest of the row. DATA[10:0] is the converted result, a signed count of 1.1 V / 1,024
at OUT, held from the end of a row's signal conversion to the end of the next one.

| Output | Row | Result | Valid |
|---|---|---|---|
| OUT, analog | TX at 1.6 us | VCM + 4 (Vreset - Vsignal), or + 1 (...) at a gain of 1 | 1.5 us after TX, for the rest of the row |
| DATA[10:0], conversion | TX at 2.45 us, about 14.5 us | 4 (Vreset - Vsignal) / 1.074 mV, signed 11 bits | after the signal conversion, until the next one ends |

| Mode | GAIN | Scol | Srst | Scal (CAL) | Op-amp | Latch clock |
|---|---|---|---|---|---|---|
| Power-up | either | open | closed | open | unity feedback | idle |
| Calibration | either | open | open | closed | open loop, inputs at VCM | 2 kHz, one decision a clock |
| Row reset | either | closed | closed | open | unity feedback, OUT = VCM + Vos | 10 MHz |
| Amplify, gain 4 | low | closed | open | open | gain of -4, Cf = Cu | 10 MHz |
| Amplify, gain 1 | high | closed | open | open | gain of -1, Cf = 4Cu | 10 MHz |

A rising START, sampled on a falling clock edge, raises CAL and starts a search at code 0. The
search keeps each trial bit that leaves Q at 0 and ends after 7 falling edges (3.5 ms at 2 kHz),
when CAL falls and DONE rises. Keep Scol and Srst open while CAL is high. The logic's clock is
gated off outside a search, so raise START while CLK is low: a START that rises while CLK is high
is seen one falling edge later, and the search then runs as usual. The code then holds until the
next START or reset.

GAIN is static and sits on the core supply. Change it only between rows: the change takes effect
at the next reset phase, when Srst closes and discharges every unit connected to Cf. At a gain of
4 the three gain-1 units are disconnected from INN and OUT, with both of their plates held at
VCM, so they carry no charge into the first row after a change. The loop offset is taken with Srst
closed, where Cf is shorted in either setting, so one calibration serves both gains. A
calibration at a gain of 1 works too, with a longer trial time constant: in the loop bench's
gain-1 runs on af0511d its decision error is 41 uV at worst (ss, 1.62 V, 85 C), against 16 uV at
a gain of 4 and the 50 uV of the project's row.

The trim step follows nkT/q while the pair's offset does not, so the trimmed offset drifts in
proportion to the code. You must calibrate again (a new rising START) after the die temperature
has moved by 15 C since the last calibration. The datasheet derives this from the drift runs
of af0511d: a column with 15 mV of offset before trim reaches 1 mV after about 16 C of
cooling or 17 C of warming.

After power-up, the bias current is within 2% of its final value by the end of a 10 us supply
ramp, but the column sink current follows its gate filter (4 MOhm and 37 pF, about 150 us), so
allow 1.2 ms before the first row: eight time constants leave the sinks' gate about 0.35 mV from
its final level, close to the 0.26 mV step that an idle column's first row sees (a hand
estimate). The 3.5 ms calibration covers this, whether or not a row is selected through it.
With no row selected the column load's clamp holds the column (see Column load), so the first
row after an idle column of any length, and so the first row after a calibration with no row
selected, settles as any other row. The row idle_settling holds it at every corner and crossing:
0.81 to 1.03 us at the corners and 0.70 to 1.41 us at the crossings (sign-off run on b520395).
A copy of the channel bench's deck at tt with SEL held low until the row, run once on b520395
from a 10 us supply ramp through the search to one row with conversion, gives a CDS gain of
3.991, with OUT within 0.14 mV of its value 20 us after TX from 1.0 us after TX on.

In a row, SEL and RSTB are active and Srst is closed. RSTB releases at 1.0 us, Srst opens at
1.55 us, and TX pulses for 200 ns at 1.6 us. OUT is valid 1.5 us after the TX rising edge, at
VCM + 4 (Vreset - Vsignal) at a gain of 4 and VCM + (Vreset - Vsignal) at a gain of 1.
OUT then holds that value for the rest of the row. The gain benches take their figures over one
strobe period 20 us after TX. The settle bench takes its final value over the last strobe period
before 22 us after TX and holds the settling time against that value. OUT has stopped there at
the three corners, but not at ss, 1.62 V, 3.0 V, 85 C, where the bench pixel's FD leakage still
moves it, so that instant sets the settling figure there.

On the benches TX also pulses for 200 ns at 0.2 us while RSTB is low, to reset the bench
photodiode. The table's photodiode charges give the largest steps after that pulse. A photodiode
held in reset for longer, with TX high, starts at FD's level, keeps part of the charge and gives a
smaller step for the same charge.

| Level | Gain 4 | Gain 1 |
|---|---|---|
| VCM (bench reference through 1 kOhm) | 0.35 V | 0.35 V |
| VREF (bench reference through 1 kOhm) | VDD/2 | VDD/2 |
| Largest pixel step | 0.25 V | 0.8 V |
| OUT span | VCM to VCM + 1.0 V | VCM to VCM + 0.8 V |
| Column wire (bench model) | 2 kOhm, 2 pF | 2 kOhm, 2 pF |
| Load on OUT | 2 pF | 2 pF |
| Bench photodiode, charge of the largest step | 1 um2, 1.98 fC | 4 um2, 6.3 fC |

Every pixel-driven bench prints the photodiode's lowest voltage and the column step, and fails when
the photodiode goes below 0 V or the step falls more than 5% short of its nominal size.

## Conversion

A row with conversion keeps the analog row's start and moves TX after the reset conversion. The
ramp (RAMP) is global and falls at 1.074 mV for each 10 ns count. Before each ramp it steps 20
counts up, so that the comparator's first stage clips and both conversions start alike. CCLK runs
at 100 MHz only inside the two windows, with its rising edges 5 ns after each 10 ns boundary, and
RUN and UP change on those boundaries. CLK keeps strobing the latch at 10 MHz through the whole
row, and the ramps start 24 strobe periods apart, so the latch's kickback falls on the same counts
in both conversions.

| Instant in the row | Event |
|---|---|
| 0 to 1.45 us | pixel reset, Srst closed, AZ high with RAMP at its start level (1.25 V on the benches) |
| 1.45 us | AZ falls; RAMP steps 20 counts up 10 ns later |
| 1.55 us | Srst opens |
| 1.6 to 2.24 us | reset conversion: RUN high, UP low, the ramp falls 64 counts, the counter counts down |
| 2.45 us | TX pulses for 200 ns |
| 3.0 us | UP rises |
| 4.0 to 14.24 us | signal conversion: RUN high, the ramp falls 1,024 counts, the counter counts up |
| 14.3 us | RAMP returns to its start level; DATA holds the result |

| Port | Block | Use |
|---|---|---|
| RAMP | kaycol_sscomp | global falling ramp, through the array's line (2 kOhm, 2 pF on the benches) |
| AZ | kaycol_sscomp | auto-zero, high with Srst closed and the ramp at its start level |
| CMP | kaycol_sscomp to the column logic | high once the ramp has passed OUT's level |
| CCLK | column logic | 100 MHz conversion clock, only inside the windows |
| RUN, UP | column logic | conversion window and count direction |
| DATA[10:0] | column logic | result, signed, saturating at -1,024 and 1,023 |

The comparator's summing gate moves by k (OUT - OUTaz) + k (RAMP - RAMPaz), with k about 0.46, so
the comparator trips with that gate back at its auto-zero level whatever the signal, and its delay
(about 90 to 135 ns) is the same in both conversions to a small part of a count. The counter
counts the CCLK edges before the first edge that sees CMP high through its two-flop synchroniser,
plus one, in each window. Its clock is gated by RUN and one more cycle, which loads DATA once a
row.

In co-simulation the column logic's CCLK is made inside the Verilog wrapper from an enable window,
because every analog clock edge forces short time steps on the whole netlist. The routed gates are
run at tt by the channel bench's post script: a search, an idle row and a 128-cycle CCLK burst,
whose energy a cycle is scaled to the row's 1,088 cycles.

## Column load

The column load sinks five times IBCOL from the column through five sink units (g5v0d10v5,
W = 4, L = 8) under five cascodes (W = 4, L = 1). The cascodes hold the sinks' drains still, so a
column step no longer couples into the sinks' gates. The reference copies one sink and one cascode,
and a resistor in its input lifts the cascode gate, so the reference's drain sits at the sinks'
drain level. The sinks' gates sit behind a 4 MOhm res_high_po and 37 pF (a MIM capacitor over a
thin-oxide gate), which keeps the bias's noise off the column. The op-amp's OUT step dips IBCOL
for about 0.4 us, and the filter spreads the charge of that dip over about 150 us, so the column
current moves by far less than the settling band while the row is read.

With no row selected nothing drives the column. A clamp (g5v0d10v5, W = 32, L = 1) from VDDPIX
then holds it at 0.22 V (ss) to 0.41 V (ff). Its gate sits on a tap 0.4 of the way down the
cascode-bias resistor, so the clamp level follows the cascodes' bias. The cascodes stay on, and
the sinks' drains stay within 0.07 to 0.12 V of their level in a row, so when SEL rises their
gate charge steps the filter by only 0.26 mV at tt. In a row the clamp is off by over 0.4 V. It
draws an idle column's current from VDDPIX, as the pixel does in a row, so the pixel supply's
current hardly changes when a row starts. The clamp sets the load's compliance at ff: the
column current leaves its 2% band below 0.59 V there (0.42 V without the clamp). These figures
are from the settle bench with SEL low until the row starts, its column load probed, and from
the colload bench, both on b520395.

## Model

`model/kaycol_model.sv` is a real-number model of the channel from the column to OUT, with GAIN
as an input. In the amplify phase it solves the charge balance on INN with the op-amp's
large-signal DC transfer Vin(OUT), so that its gain is the chord gain from the reset level:

    OUT - OUT0 = (Cs/Cf) (Vreset - Vsignal) - (1 + (Cs + Cin)/Cf) (Vin(OUT) - Vin(OUT0))

OUT0 is the unity-feedback level at the code in use. Cf and Cin are those of the gain setting,
which the model holds from the start of the amplify phase. With CAL high the model runs open loop with
INN at VCM: OUT moves toward the level that the offset at the code, less the half-step shift,
sets on the same transfer, with the calibration trial's time constant, and Q is the sign of OUT
against VREF at each rising strobe.

The model takes its parameters from block runs at each corner (`benches/model/` and the dac bench),
through `scripts/model_params.py`:

| Parameter | Block run |
|---|---|
| Vin(OUT) | DC sweep of the core with INP at VCM and OUT shifted onto INN, 20 mV steps |
| Offset at each code, and the half-step shift under CAL | dac bench, and the core as a follower with CAL high |
| Cs, and Cf and Cin in both settings | AC charge into INN of the sampler and core in the amplify phase, GAIN low and high |
| Trial time constant | open-loop pole of the sampler and core with OUT at VREF |

The model bench (`scripts/model_bench.py`) compares the model with a transistor readout of the
sampler and core at column steps of 0.05, 0.15 and 0.25 V at a gain of 4, and of 0.2, 0.5 and
0.8 V at a gain of 1, taking OUT 20 us after each step. It prints agree_mv over both settings, and
the model's gain at each. In the run on 5e0b16b the gain-4 difference is 0.079, 0.017 and 0.071 mV
at tt, ss and ff, and the gain-1 difference 0.010, 0.007 and 0.029 mV. The gain-4 difference is nearly the same at every step, which
points to the reset level OUT0, where the model has no term for the charge that Srst injects as it
opens. That charge lands on one unit of Cf at a gain of 4 and on four at a gain of 1.

In its conversion mode the model adds the comparator (`kaycol_sscomp_model`). It stores OUT and
RAMP when AZ falls and trips a delay after (OUT - OUTaz) + (RAMP - RAMPaz) falls through zero. The
delay is interpolated through the comparator's block runs at OUT steps of 0, 0.5 and 1.0 V at the
ramp's slope, so that the codes carry the comparator's level-dependent delay. The conversion bench
(`tb/kaycol_conv_tb.sv`) converts the transistor conversion bench's two column steps and finds the
column step at which each code begins over a 1.0 V OUT span, every code, through the chord transfer
above, for DNL and INL against the end-point line. In the run on 8222fcc the model's result is within
0.06, 0.05 and 0.11 counts of the transistors' interpolated result at tt, ss and ff, and its DNL
and INL are 0.0004 and 0.037 counts at worst.

## Column logic

`rtl/kaycol_collogic.sv` joins the trim logic and the conversion counter in one block, which the
stock flow routes with both clocks.

`rtl/kaycol_trimlogic.sv` holds the search (`kaycol_sar`) and the decoder (`kaycol_trimdec`). The
search's 15 registers clock on the falling edge of a gated clock. The kit's clock gate
(sky130_fd_sc_hd__dlclkp_1) passes CLK only while CAL is high or START has changed since the last
edge.

`rtl/kaycol_count.sv` is the conversion counter: a 12-bit up/down count, saturated to the 11-bit
DATA at its one load a row, behind its own clock gate enabled by RUN and one more cycle. CMP passes
two synchronising flops, which are cleared at the first edge of each window, so that both windows
start alike and the latency cancels. In the gate-level deck at tt the column logic draws
0.135 uW through a row with both clocks gated, and the counter 1,555 fJ a CCLK cycle.

`tb/kaycol_trimlogic_tb.sv` runs the trim logic around the model in calibration mode with its tt
parameters. It searches 396 offsets across and beyond the trim range, among them offsets just
either side of each of the 63 decision boundaries, and checks the code found against the model's
own decisions and against the nearest code (either neighbour within 0.25 mV of the midpoint). It
also checks one decision a clock, CAL and DONE, the decoder at all 64 codes, a second START after
DONE and a reset in the middle of a search. Fifteen of the searches raise START while CLK is high,
and check that CAL rises at the second falling edge, not the first. Its reset test fails on any
unknown or floating output after reset.

`tb/kaycol_count_tb.sv` runs the counter around the model's comparator, with its delays from the
comparator's block runs at tt, through 138 rows: 121 signal steps from 0 past full scale, results
below zero, rows with no crossing, saturation at both ends, a CMP pulse, a reset in the middle of a
conversion, and the clock gated outside the windows. It checks each result against the ramp's
arithmetic (exact, or within one count where a trip falls within 0.5 ns of a CCLK edge), and that
DATA changes at most once a row. Its reset test fails on any unknown output.

`make flow` takes the column logic through the stock OpenROAD flow on sky130hd (`flow/config.mk`),
with CLK at 10 MHz and CCLK at 100 MHz as asynchronous groups, CMP as a false path, and a 5% derate,
repaired at the slow and fast corners. In the run on 8222fcc the result is 310 cells on a 67.9 um
square. `scripts/gates_spice.py` types the routed netlist out as a subcircuit of the kit's standard
cells with each net's routed capacitance. The channel bench's post script runs it at tt from its own
supply source: a search with Q low, which must end at code 31, an idle row, and a 128-cycle CCLK
burst, which must count 128. Every other bench co-simulates the logic in Icarus, with CCLK made
inside the wrapper from an enable window.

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
| `make rtl` | compiles the trim logic, the column logic and the counter with the kit's cell models for co-simulation |
| `make flow` | takes the column logic through the stock OpenROAD flow on sky130hd into `build/flow/`, and types the routed gates out as a SPICE subcircuit of the kit's standard cells |
| `make power-gates` | runs one channel row at tt with the column logic as gates through both conversions (outside CI; see `doc/long_runs.rst`) |
| `make mismatch` | runs the trim bench over 100 mismatch samples at ss and ff (about 6 minutes on 8 cores) |
| `make datasheet` | writes `doc/datasheet.rst`, its curves and the layout picture from the last sign-off runs, or from the recorded runs that `DATASHEET_FLAGS` names |
| `make schematics` | rewrites the trim DAC's regular array from `xschem/gen_trimdac.py` |

| Path | Contents |
|---|---|
| `xschem/` | leaf cells drawn in xschem, and the writer of the trim DAC's regular array |
| `layout/` | the core's Magic script (`kaycol_core.tcl`, run by `make layout`) and the three block scripts that it sources |
| `spice/` | hand-written levels `kaycol_core`, `kaycol_column` and `kaycol_channel` |
| `rtl/` | trim search, decoder, conversion counter, the column logic block and the trim logic's co-simulation wrapper |
| `model/` | real-number model of the channel in SystemVerilog |
| `tb/` | Icarus benches: the trim logic and the counter around the model, and the model's readout and conversion |
| `flow/` | the stock OpenROAD flow's configuration and constraints for the column logic |
| `benches/` | ngspice decks of every row, with shared stimulus in `benches/include/`, the model's block runs in `benches/model/`, and the bench photodiode and co-simulation wrappers in `benches/models/` |
| `scripts/` | model and logic benches, flow timing and gate netlist writer, read-noise estimate, datasheet and layout picture writers |
| `signoff/` | configurations (channel, crossings, core layout), locked rows, shared cells and benches, and the open list |
| `doc/` | datasheet, design review, design failures and long runs |
| `tests/` | unit tests, planted faults and test cases |
