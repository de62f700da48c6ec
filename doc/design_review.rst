Design review
=============

The channel plan was reviewed before design work by working concrete cases through it by hand:
headroom, range, stability and start-up at the worst corner, the trim search's sequence, and the
CPU time of the longest run. No simulation was run for the review. A second review of the plan and
the specification added cases S1 to S3. A review of the first cut, measured on the schematic at
the crossings of the specification's ranges, added C1 to C5, and a review of the plan for the
layout, model, logic flow and crossings added F1 to F5. A review of the finished channel, run on a
clean clone with more crossings and another draw of samples, added D1 to D4, and a review of the
plan for the second gain setting, the conversion and the drawn front end added G1 to G10. A review
of the channel at two gains, with held-out runs of copied configurations, added E1 to E4, and a
review by reading and hand calculation of the plan for the column's settling and the changed
conversion rows added H1 to H5. Each case below is kept with the test or run that now covers it,
or with the work that will cover it. The figures of D1 to G10 are from the sign-off runs on commit
af0511d, and those of E1 to H5 from the sign-off runs on commit 5e0b16b, unless a case names
another run. The conversion's figures in G1, G2, G5 to G8, G10, E3, E4 and H2 to H4 are from the
sign-off runs on commit 8222fcc. A run of the first row after an idle column added I1, whose
figure is from the sign-off runs on commit b520395.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A calibration trial of a few 10 MHz strobes is far shorter than the open-loop time
       constant A0/wu (tens of us). OUT cannot reach VREF for small offsets, Q stays 0 and the
       search drifts to about k = +16.
     - serious
     - CLK runs at 2 kHz in calibration with one decision a clock, so a trial lasts 250 us.
     - loop bench finds the input that puts OUT at VREF in the calibration set-up and prints the
       open-loop time constant there, the trial's ratio to it and the decision error it leaves;
       the row calibration_decision holds that error to 50 uV (15.8 uV at ss, a ratio of 1.7);
       trim bench at ss and ff over 20 samples; channel bench at every corner; sar_tb checks
       one decision a clock.
   * - R2
     - A body-affected nfet_01v8 replica stacked on Vgs7 needs about 1.67 V at ss, 1.62 V and
       -40 C, so the PMOS that feeds it leaves saturation and the nulling resistance stops
       tracking 1/gm7.
     - serious
     - Nulling transistor and its replica are nfet_01v8_lvt. VBC stays at or below 1.40 V with at
       least 0.15 V across the feeding PMOS.
     - loop bench prints VBC and the feeding PMOS's Vsd at every corner and stops with an error
       outside those bounds (1.31 V and 0.31 V at ss); phase_margin and reset_phase_margin at
       every corner.
   * - R3
     - Moving one unit from TRB to TRA changes the imbalance by 2Iu, so a step sized as Iu/gm1
       doubles, and the end codes would carry more than the branch current.
     - serious
     - Step = 2Iu/gm1 with Iu a fixed fraction of I1, total DAC current under 60% of I1.
     - dac bench, trim_step and trim_range at every corner.
   * - R4
     - The trimmed-offset budget had no DNL term, and a one-sided residual of a whole step
       plus the mid-code carry of a binary DAC exceeds 1 mV at ff.
     - serious
     - Calibration unit switched in by CAL centres the residual within half a step. The upper
       three bits are thermometer segments.
     - trim bench at ss and ff, 20 samples; dac bench step_mv at every corner; sar_tb checks
       the decoder at all 64 codes.
   * - R5
     - SEL and the nfet of Scol are fully-on nfet_g5v0d10v5 in the amplify phase, and the
       kit gives such a device negative or nan thermal noise, so .noise reads low.
     - serious
     - The noise post script replaces those two shares with 4kT gds from the operating point
       and fails on any other negative or missing share.
     - noise bench; unit test of a lone switch into 1 pF at -40 C and 85 C, which must give
       kT/C within 3%.
   * - R6
     - In the amplify phase INN has no DC path, so .op rails OUT and the AC decks measure a
       saturated amplifier.
     - serious
     - OUT is closed to INN through a 1 GH inductor, DC only. The decks print OUT at the
       operating point and stop unless it is within 10 mV of the reset-phase OUT (VCM + Vos).
     - loop and noise benches at every corner.
   * - R7
     - With the latch at 10 MHz through calibration, each trim run needs thousands of latch
       cycles, and 40 trim runs plus 40 gain runs overrun the CI time.
     - serious (CI time)
     - The latch is strobed once a trial in calibration, so ngspice takes long steps.
     - One trim run at ss is timed, and the CI run time is reported with each landing (17.4
       minutes on 8 cores on commit 37c51dc, with the gates in the channel bench).
   * - R8
     - With the input pair in weak inversion SR/wu = 2nkT/q, so a 15 MHz unity-gain frequency
       gives only 4.9 V/us at -40 C and the settling share grows.
     - minor
     - Unity-gain frequency of at least 25 MHz and slew rate of at least 7 V/us at every corner.
     - settle bench at every corner.
   * - R9
     - Srst opening and the settle point fell on multiples of the 100 ns strobe period, so up
       to 0.3 mV of kickback lands in 1 mV figures.
     - minor
     - Srst opens midway between strobes, and OUT is averaged over one strobe period where a
       level is taken.
     - settle, gain, channel and trim benches.
   * - R10
     - The co-simulated logic draws no supply current, so power_uw leaves it out.
     - minor
     - The channel bench runs the routed netlist on the kit's standard cells, from its own
       supply source.
     - channel bench power_uw at tt (160.4 uW, of which the logic draws 0.141 uW).
   * - S1
     - One power-up trim does not hold 1 mV over temperature. The step follows nkT/q while the
       pair's offset does not, so a 6 mV offset trimmed at -40 C is left 3.2 mV off at 85 C.
       Every trim run calibrates and measures at one temperature, so no offset row sees it.
     - serious
     - A START after DONE runs a fresh search, and the datasheet requires a new calibration
       after a change in die temperature. The first bound, 3 C from a hand estimate, was
       replaced by a rule derived from the drift runs (D4).
     - sar_tb checks that a second START after DONE runs a fresh search from k = 0.
   * - S2
     - The noise estimate covered only the amplify phase. The op-amp and column noise sampled
       on Cs when Srst opens stay in the output, about 3.2 times the op-amp's amplify-phase
       power, so a design at the budget can print 300 uV and really read about 510 uV.
     - serious
     - The noise bench runs .noise in the reset phase too, on INN against the column, which is
       the charge that Srst traps referred to the column, and adds its power to the amplify
       phase and to kT/C.
     - noise bench at every corner.
   * - S3
     - A half-size calibration unit moves the search by a quarter step, not half, so the
       residual spans -3/4 to +1/4 step and reaches 1.14 mV with DNL, systematic offset and
       decision error.
     - serious
     - The calibration unit is one full Iu sink that CAL switches onto TRB, 64 units in all,
       and Iu/I1 is set so that the step stays within 0.75 mV at the lowest gm1/I1.
     - trim bench at ss and ff over 20 samples, dac bench at every corner.
   * - C1
     - Settling missed at two crossings on the schematic (1.53 us at ss, 1.62 V, 85 C, high
       passives; 1.61 us at ff, 1.98 V, 85 C, high passives) and read 1.41 us at ss. The column
       set it, and its 5 uA sink fell as the bias resistor rose.
     - serious
     - Five sink units on a 2 uA copy, about 10 uA in the column: 1.13 us at the worst crossing
       on the schematic before layout. On the extracted core an output step disturbed the sink
       gates through VBP, so the gate filter resistor went from 2 to 4 MOhm.
     - settle bench at every corner and crossing on the extracted core: 1.05 us at ss, 1.21 us at
       ss, 1.62 V, 85 C, high passives.
   * - C2
     - The trim range was 12.57 mV at ss and 12.36 mV at ss with low passives, 4.2 sigma of the
       offset before trim.
     - serious
     - DAC reference of three tail fingers in series with one, into 23 diode units.
     - dac bench, trim_range and the row trim_range_5sigma (at least 15 mV) at every corner and
       crossing: 15.58 mV at ff, -40 C; trim_step 0.74 mV at ff, 1.62 V, 85 C; the 100-sample
       mismatch runs.
   * - C3
     - The loop bench took the trial's time constant in the reset phase at OUT = 0.35 V (38 us at
       tt), not where the search works (about 73 us near VREF).
     - minor
     - The loop bench takes it open loop in the calibration set-up with OUT at VREF, and gives
       the decision error that a 250 us trial leaves.
     - loop bench at every corner and crossing; row calibration_decision, 15.8 uV at worst.
   * - C4
     - Six leaf schematics were typed out by a writer as sheets of labelled devices with no
       wires.
     - minor
     - The schematics are drawn in xschem with wires and a reason beside each device, and the
       writer is gone. Only the trim DAC's regular array keeps one, beside its output.
     - make xschem; a unit test compares the DAC writer's output with the committed sheet; the
       bias start-up fault patches the schematic and the layout script.
   * - C5
     - The nulling device's reason gave Rz as about 7/gm7, where the operating point gives
       about 15, and no bench showed the tracking.
     - minor
     - Reason corrected. The loop bench prints gm7, Rz and their product.
     - loop bench at every corner and crossing on the extracted core: Rz times gm7 from 16.1 to
       17.5, with Rz including the wiring capacitance on NZ.
   * - F1
     - The channel bench was to run the flow's gate netlist, which no build step would make.
     - serious
     - The flow becomes a build step (make flow, in CI before signoff run) that writes the
       routed design, the gate netlist and its SPICE form. sar_flow fails on a missing report or
       one older than the RTL or the flow's files.
     - channel bench at every corner and crossing with the gates; one channel run at ss took
       4.5 minutes against 1 minute co-simulated, and CI took 17.4 minutes on commit 37c51dc.
   * - F2
     - The model's gain used the small-signal gain at the final OUT, about 9 mV off the
       transistors at ss.
     - serious
     - The model solves the charge balance with the op-amp's large-signal DC transfer, taken
       from a DC run of the extracted core at each corner.
     - model bench at every corner: agreement 0.08, 0.017 and 0.21 mV at tt, ss and ff, and
       the project's model_gain row.
   * - F3
     - The model had no calibration mode, so a search around it would end at k = 31.
     - serious
     - The model gets a calibration mode from the same block runs: the offset at every code,
       the half-step shift under CAL, the trial's time constant and the latch's sign.
     - sar_tb at tt: the search around the model over 379 offsets, each found code against the
       nearest code.
   * - F4
     - Rz times gm7 from device probes would void the loop bench on the extracted core.
     - serious
     - gm7 comes from the current into OUT, held at AC ground, against v(TRA), and Rz from the
       TRA-to-NZ time constant over a reference capacitor in the bench. No deck probes a
       device inside the core.
     - loop bench on the extracted core at every corner and crossing.
   * - F5
     - The trim logic's 10 MHz clock through every row would draw about 7 uW.
     - minor
     - The kit's clock gate passes CLK only while CAL is high or START has changed.
     - channel bench at tt: the logic draws 0.141 uW of the 160.4 uW, from its own supply
       source (the project's logic_power row, at most 5 uW).
   * - D1
     - The settle bench started both band crossings at 0 and allowed either to fail, so an OUT
       that never left its 1 mV band printed a negative time, which met the row.
     - serious
     - The bench hands the row to scripts/settle_post.py, which finds the last entry into the
       band after TX and fails with no crossing, with an OUT step more than 5% short of the
       nominal gain times the column step, or with a short column step.
     - settle bench at every corner and crossing at both gains; unit tests with known time
       constants, a late ring on either band edge, short steps and garbled files, and the test
       case tests/cases/settle_flat.sp, a flat OUT that the script must fail.
   * - D2
     - The 100-sample mismatch record was made before the clock gate and the gates in the
       channel.
     - minor
     - make mismatch was run again on the current design.
     - make mismatch, recorded in doc/long_runs.rst with its commit.
   * - D3
     - A START that rises while CLK is high is seen one falling edge later, and no bench
       covered it.
     - minor
     - sar_tb runs 15 searches with START raised in the high phase.
     - sar_tb: CAL rises at the second falling edge, and each search ends on the right code
       with DONE (0 failures in 22,625 checks).
   * - D4
     - The datasheet asked for a new calibration after a 3 C change, a hand estimate, and a code
       found at 27 C left over 1 mV at -40 C in one of 20 samples.
     - serious
     - The drift bench finds the code nearest zero at 27 C and holds it at -40 and 85 C. The
       datasheet derives the recalibration rule from its 20 samples.
     - drift bench over 20 samples at tt, stretch row drift_trimmed: 0.19 to 1.06 mV, two
       samples over 1 mV at -40 C; the rule in the datasheet and the README.
   * - G1
     - The analog row leaves OUT at its reset level for 50 ns, so auto-zero and a reset
       conversion cannot fit, and a conversion placed after the CDS settling reads near 0.
     - serious
     - The conversion row is stated by its instants, with TX at 2.45 us.
     - adc_gain at every corner (0.9977 to 0.9991); adc_zero at every corner (0, 0 and 6 counts,
       the last missed at ff by the bench pixel's reset level and open in the pending list);
       adc_read_noise at every corner (272, 233 and 322 uV).
   * - G2
     - With OUT and the ramp on separate gates, both trip about 1 V above their auto-zero level
       at full signal, and gain and delay move with the signal.
     - serious
     - A summing input: OUT and the ramp reach one gate through equal coupling capacitors.
     - comp_decision (sscomp_decision bench, the ramp stopped 1 count either side of the trip
       after OUT steps of 0 and 1.0 V): no wrong decision at any corner; comp_delay_skew at zero
       and full signal at every corner, 0.089 counts at worst.
   * - G3
     - The 0.8 V step of a gain of 1 needs about 6.2 fC, which forward-biases the 1 um2 bench
       photodiode at ss.
     - serious
     - The gain-1 benches use a 4 um2 photodiode with 6.3 fC. Every pixel-driven bench prints
       the photodiode's lowest voltage and the column step, and fails below 0 V or more than 5%
       short. The check also moved the gain-4 charge from 1.95 to 1.98 fC.
     - channel, settle and change benches at every corner, settle at every crossing: the
       photodiode stays at 0.28 V or above, and the steps at 240 mV and 768 mV or more.
   * - G4
     - The latch's block row asked for decisions at 0.35 V of common mode, where its pair is
       below threshold.
     - serious
     - The latch's row holds at VREF's level.
     - open: kaycol_latch.toml with the drawn latch.
   * - G5
     - The column logic as standard cells through 1,088 CCLK cycles at every corner would take
       20 to 40 minutes a run.
     - serious
     - Gates with CCLK run at tt only; the other corners co-simulate the column logic.
     - The channel bench co-simulates the column logic at every corner, and its post script
       runs the routed gates at tt in a deck of their own; the CI time is in the README.
   * - G6
     - Each sample's zero-signal result is an integer set by where its crossings fall, so a
       sigma over 20 samples says nothing of the comparators.
     - serious
     - adc_fpn comes from the interpolated CMP edge times.
     - adc_fpn over 20 samples at ss and ff: sigma 0.076 and 0.008 counts; unit tests of the
       conversion script with the two edges 0.1 ns either side of a CCLK edge in both orders.
   * - G7
     - The reset conversion trips from the balanced auto-zero state and a large signal from the
       clipped state, so their delays differ by several counts.
     - minor
     - The ramp steps 20 counts above its start before each ramp.
     - comp_delay_skew at zero and full signal at every corner: 0.003 to 0.089 counts.
   * - G8
     - Halving the ramp's coupling capacitor moves the ADC gain by under 1%, so that planted
       fault would not be caught.
     - minor
     - The planted fault wires OUT's coupling capacitor to the reference gate.
     - the fault comp_reference_gate fails adc_gain.
   * - G9
     - The loop offset is taken with Srst closed, where Cf is shorted in either setting, so a
       gain-1 offset row would repeat offset_trimmed.
     - minor
     - No gain-1 offset row.
     - none needed; the channel bench at a gain of 1 calibrates and reads out at every corner.
   * - G10
     - A model with one comparator delay spaces its codes evenly, so its DNL and INL cannot fail.
     - minor
     - The model takes the comparator's delay against the OUT step from block runs.
     - model bench at every corner: adc_dnl 0.0004 and adc_inl 0.037 counts at worst, the model's
       result within 0.11 counts of the transistors' at two steps.
   * - E1
     - The settle bench takes its final value 4.4 us after TX, inside a slow tail: a column step
       kicks the sinks' gates behind their 13 us filter. Held to 26 us after TX, the column
       settles to 1 mV of its end value in 4.4 to 10.0 us at a gain of 4, and OUT moves by 0.63
       to 1.11 mV from 2 to 12 us after TX.
     - serious
     - Cascodes hold the sinks' drains still, and the filter (13 pF, now 37 pF) spreads the
       charge of IBCOL's dip at each OUT step. The settle bench takes its final value 22 us after
       TX and fails when OUT, averaged over each strobe period, moves by more than 0.1 mV over
       the last 2 us. The row out_creep holds the change from 2 to 12 us after TX to 0.25 mV.
     - settle bench at every corner and crossing, both gains: settling 0.84 to 1.05 us at the
       corners; out_creep 0.135 mV at worst at the corners. Missed at ss, 1.62 V, 3.0 V, 85 C,
       high passives (1.80 us, 0.43 mV) by the bench pixel's FD leakage, and open in the
       pending list with three attempts. Tests of the settle script: a 10 mV tail of 13 us fails
       the stop check, a 1 mV tail gives its known creep, a clean step passes.
   * - E2
     - The same tail carries a row's column step into the next row: 0.07 to 0.17 mV at OUT for a
       dark row after a 0.25 V row of another pixel.
     - minor
     - The fix of E1. The row row_memory holds it to 0.25 mV.
     - memory bench at every corner: 0.005, 0.007 and 0.004 mV at tt, ss and ff.
   * - E3
     - With no signal charge the bench pixel still steps the column by 5 to 16 mV at TX, 20 to 60
       counts at a gain of 4, so a converter zero with TX pulsed fails for the pixel.
     - serious
     - adc_zero will hold TX low. The datasheet gives the bench pixel's dark step as the pixel's
       figure.
     - memory bench at every corner, printed, read 20 us after TX: 4.9, 4.0 and 15.3 mV at tt,
       ss and ff (18, 15 and 57 counts). adc_zero with TX held low: 0, 0 and 6 counts; the ff
       figure is the bench pixel's reset level, 0.16 V above VDDPIX after RSTB's release, which
       discharges at 85 C, and stays open.
   * - E4
     - The datasheet's supply table is the amplify-phase transfer to OUT and leaves out what CDS
       removes.
     - minor
     - The psrr bench also prints that transfer weighted by 2 sin(pi f 1.55 us), and the
       datasheet gives both.
     - psrr bench at every corner: VDD to the CDS result -49.9 dB at 10 kHz at tt, VDDPIX
       -22.1 dB. adc_supply at tt: 0.18 and 0.28 counts for VDD, 4.9 and 8.4 counts for VDDPIX
       (10 kHz and 1 MHz, 10 mV).
   * - H1
     - Nothing held the column load's compliance, and the gain-1 table gave an early 0.5 V for
       the lowest column level, so a cascode could leave the sinks in triode unseen.
     - serious
     - The plan gives the measured 0.84 V. The row colload_compliance holds the column current
       within 2% of its reset-level value down to 0.65 V.
     - colload bench at every corner and crossing: the current stays within 2% down to 0.42 V
       at worst (ff).
   * - H2
     - One gate-level channel run through 1,088 CCLK cycles may take 20 to 40 minutes.
     - serious
     - Time the run at tt first, and split the power row above 10 minutes.
     - The whole row as gates did not finish in 30 or in 46 minutes; the channel's post script
       adds the logic in a row and the counter's energy a cycle from a 128-cycle gate-level
       burst; `make power-gates` keeps the whole row (doc/long_runs.rst).
   * - H3
     - A supply row read from the whole-count result cannot show an error below one count.
     - minor
     - adc_supply uses the interpolated CMP edges, worst of four phases.
     - adcsupply bench at tt, five columns on one ramp, four with ripple at quarter phases, at
       zero and full signal.
   * - H4
     - With CLK derived from CCLK the latch idles between conversions; free-running, ramps 2.35 us
       apart put the kickback 5 counts apart.
     - minor
     - CLK runs through the whole row, and the ramps start 24 strobe periods apart.
     - every conversion bench strobes the latch at 10 MHz from the row's start; comp_delay_skew
       0.089 counts at worst.
   * - H5
     - A check that OUT has stopped, read on the raw waveform, fails a healthy column on the
       latch's 0.1 mV kickback.
     - minor
     - The stop check and out_creep use averages over each strobe period.
     - settle script test with 0.2 mV kickback at the strobe rate on a settled OUT, which
       passes; the settle bench at every corner (out_move_mv 0.024 mV at worst at the corners).
   * - I1
     - An idle column falls to 0 V; the sinks' gate charge then kicks their filter, and the first
       row settles in 19 us.
     - serious
     - A clamp holds an idle column; filter 37 pF.
     - idle_settling at every corner and crossing: 1.41 us at worst.
