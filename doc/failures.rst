Design failures
===============

Each failure met while designing and verifying the channel is kept here with its cause and fix.

Core
----

- A pfet_01v8 of W = 5 um in five 1 um fingers at L = 1 fell in a kit bin whose mobility goes
  negative at -40 C, a fatal ngspice error. The bias PMOS devices now use 2 um fingers.
- The start-up pull-up, one pfet_01v8 of W = 0.42 L = 20, fell in a bin with a negative Pclm at
  ss. It is now three L = 8 devices in series.
- A start-up injector from VBP to VBN shorted the two nodes at ss and -40 C, and the bias locked
  at 0.26 uA because the pull-down gated by VBN never released it. The injector now pulls VBP to
  VSS.
- The first replica of the nulling device (LVT, W = 1) put VBC at 1.49 V at ss with only 0.13 V
  across the feeding PMOS. A wider replica (W = 8) and the M7 replica at L = 0.75 give 1.35 V.
- A single W = 1 PMOS as the DAC reference carried 1.85 times the current per width of the
  tail's 2 um fingers (narrow-width effect), and the step came out at 1.2 mV. The reference is
  now two series fingers of the tail's geometry into a 19-unit diode.
- With M7 at L = 0.5 the DC gain at OUT = 0.35 V was 70.8 dB at ff. M7, M3, M4 and the M7
  replica moved to L = 0.75, which gives 74.8 dB. The nulling device was narrowed from W = 20 to
  14 to restore the phase margin.
- The pfet_01v8 pair reaches only about 17 per volt of gm1/I1 at 27 C and 15.4 at ff and 85 C
  (its subthreshold slope factor is near 2), short of the plan's 20. The unit current was set to
  about I1/200 instead of I1/120, so the step stays at or below 0.75 mV at ff and the range at or
  above 12.5 mV at ss.
- Settling missed its limit at two crossings of the ranges on the schematic (1.53 us at ss,
  1.62 V, 85 C, high passives; 1.61 us at ff, 1.98 V, 85 C, high passives), and read 1.41 us at
  ss. The column set it: a 5 uA sink copied from the constant-gm current, which falls as the
  resistor rises. MC1 is now two 2 um fingers of the VBP family into five sink units, about
  10 uA in the column, and the worst crossing settles in 1.13 us on the schematic.
- The trim range was 12.36 mV at ss with low passives, 4.1 sigma of the offset before trim. The
  step follows nkT/q, so the range at -40 C and the largest step at 85 C pull against each other
  within a window of about 5%. A 16-unit diode gave 14.7 mV of range and a 15-unit one left a
  0.746 mV step. The reference is now three tail fingers in series with one, into 23 diode
  units: 15.6 mV or more of range and 0.74 mV or less of step at every corner and crossing.
- The nulling device's stated reason gave Rz as about 7/gm7. The operating point gives Rz times
  gm7 of about 15 at every corner, so the zero lies near the unity-gain frequency. The reason
  beside M16 now says so.

Layout of the core
------------------

- The first extracted core lost 10 to 12 degrees of reset-phase margin against the schematic and
  read 46.7 degrees at ff, 1.98 V, -40 C, 1.7 above the limit. Removing the wiring capacitors
  net by net showed TRA and TRB as the largest shares: both ran 145 um over the DAC array to its
  switch row at the bottom (25 fF each). The switch row and the reference now sit at the top of
  the DAC, next to the op-amp (TRA and TRB about 27 um, 7 fF), and Cc grew from 15 x 15 um to
  17 x 17 um. The reset-phase margin is now 54.3 degrees there.
- The first Rz figure, from the current into OUT, read 27 kOhm on the extracted core where the
  schematic gave 16 kOhm. M6 answers VBP, which the layout couples to TRA and OUT, and that
  current flows into OUT too. Rz now comes from the TRA-to-NZ time constant over a reference
  capacitor of Cc's size in the bench.
- Settling on the extracted core read 1.50 us at ff and 1.60 us at ff, -40 C, against 0.90 us on
  the schematic. OUT crept by 0.4 mV/us after the step. Each output step couples into VBP
  through 17 fF of wiring capacitance in the op-amp's layout, IBCOL follows VBP for about 1 us, and
  the 7 us filter of the sink gates gives that charge back slowly. Splitting the li plate of
  the M6 gates took 2 fF off, and the filter resistor went from 2 to 4 MOhm, which halves what
  the filter passes and slows its return: 0.80 us at ff, -40 C.
- With Cc at 17 x 17 um and the layout's capacitance, the unity-gain frequency in unity feedback
  is 16 to 35 MHz over the corners and crossings, under the op-amp target of 25 MHz at four of
  them (16.1 MHz at ff, 1.98 V, 3.0 V, 85 C, high passives). Settling, which that target served,
  is met everywhere (1.21 us at worst), so the target was not restored.
- The bias start-up fault first seemed to leave the extracted bias starting by itself. `make
  layout` depended only on the top script, so the faulted copy kept the old GDS. The GDS now
  depends on every script in layout/.
- A decap of 1 to 4 pF from VBP to VDD was tried against the creep above and did not shorten
  the settling; 20 pF did, which is too large for the strip.

Front end
---------

- SEL set the column level at first, since a 1/0.5 SEL saturated at the reset level and the
  follower-to-column gain was 0.62. SEL is now 8/0.5 and the follower keeps W/L = 2.
- The column drifted 0.7 mV/us at tt, and the settling bench read 4.3 us. ngspice's default gmin
  of 1e-12 S puts 3 pA on the 4 fF floating diffusion, which is not the kit's leakage. All
  benches now run with gmin = 1e-15.
- With 4 um2 of junction diode as the bench photodiode, 12% of the signal stayed behind after a
  200 ns transfer. The diode is now 1 um2, which leaves 2.3% at tt.
- The read-noise estimate first missed its limit (441 uV at tt, 507 uV at ff). Split by band, the
  source follower's share was 1/f noise of a 1/0.5 gate, and the bias shares were noise up to a
  few MHz copied into the column sink, which the follower turns into column voltage. The follower
  is now 4/1, the sink units 4/8 for half the gm, and the sink gates sit behind a 2 MOhm
  res_high_po and 3.3 pF filter with a pole near 25 kHz. The estimate is now 313, 280 and 351 uV
  at tt, ss and ff.
- An 8/2 follower first tried for the noise added about 12 fF to the floating diffusion, so the
  0.25 V step needed about 4 fC, which forward-biases the bench photodiode at ss. A 2/1 one had
  0.3 V more Vgs and 17% less gm at ff, which raised the sink's share. The follower is 4/1.
- A 1 MOhm sink-gate filter resistor put about 60 uV of its own noise on the column. It is 2 MOhm,
  with the sinks' gm halved.
- Srst alone injected -0.68 mV at OUT, and with a full-size dummy +0.71 mV. A 0.84 um switch
  with a 0.42 um dummy gives 0.05 mV at tt.

Second gain setting
-------------------

- The first gain switches at OUT were a transmission gate of standard devices (nfet_01v8 W = 4,
  pfet_01v8 W = 12). At ss, 1.62 V and -40 C both devices turn off near OUT = 0.9 V, where the
  gate measured 184 kOhm against 0.32 kOhm at VCM. With OUT held there, the gain-1 loop crossed
  over at 3.8 MHz instead of 13.8 MHz, because the three units hung from OUT through that
  resistance, and a row ending there would settle slowly. The loop bench took its margin only
  at OUT = VCM, so no row saw it. The gate is now nfet_01v8_lvt W = 8 and pfet_01v8_lvt W = 24,
  L = 0.35, at most 1.2 kOhm over the span at ss and -40 C, and the gain-1 margin is taken at
  OUT = VCM, VCM + 0.4 V and VCM + 0.8 V.
- With the 4 um2 bench photodiode and 6.2 fC, the gain-1 column step was 756 mV at ss, 1.62 V,
  85 C and at ff, 1.62 V, 85 C, more than 5% short of 0.8 V. The new step check also caught the
  gain-4 row: 1.95 fC gave 236.4 mV at ss, 1.62 V, 85 C. The charges are now 6.3 and 1.98 fC,
  which give at least 768 and 240 mV at every corner and crossing.
- The op-amp's slew bench first ran the core as a follower with a 0.8 V step. The PMOS pair's
  input range ends near 1.0 V at tt and 0.66 V at ss, so OUT went to the rail. The slew rate is
  now taken through an inverting stage of one unit each way, with both inputs at VCM.
- The read noise at a gain of 1 misses its stretch limit of 400 uV at tt and ff. The first
  stage's load devices dominate, at a noise gain of 2 and with 2.5 times the gain-4 loop's
  bandwidth, and the core is unchanged by this work. At the 0.8 V step the photon shot noise is
  several millivolts, so the figure is printed as a miss.
- A code found at 27 C leaves more than 1 mV at -40 C in some of the 20 samples at tt. The trim
  step follows nkT/q while the pair's offset does not, so the trimmed offset drifts in proportion
  to the code. The datasheet's recalibration rule is derived from these runs and replaces the
  3 C rule of the first estimate, which was far too strict.

Column settling
---------------

- The settle bench took its final value 4.4 us after TX, inside a slow tail, and the settling row
  passed on that window. This revision's settle bench, run on the column of af0511d at tt, gives
  6.1 us to 1 mV of the final value at a gain of 4, and OUT moves by 0.79 mV from 2 to 12 us
  after TX (0.63 and 1.11 mV at ss and ff in the review's runs).
  Each column step coupled through the sinks' gate-drain capacitance into their gate filter
  (4 MOhm and 3.3 pF), and the column current came back with the filter's 13 us time constant.
  Cascodes now hold the sinks' drains still, and the settle bench takes its final value 22 us
  after TX and fails while OUT still moves.
- With the cascodes alone, OUT still moved by 0.26 mV from 2 to 12 us after TX at tt. The core's
  IBCOL dips by about 4% for 0.4 us after each OUT step, because the step couples into VBP, and
  the filter turned the charge of that dip into a 13 us tail. A linear filter keeps the dip's
  charge whatever its time constant, so the filter was made slower instead: about 10 pF of
  thin-oxide gate under the MIM capacitor, 13 pF in all, 53 us. The change from 2 to 12 us is
  now 0.046 mV at tt and 0.135 mV at ff in the sign-off run of 5e0b16b.
- At ff and 85 C OUT droops by about 0.0075 mV/us at a gain of 4 after the column has stopped,
  with the column nearly flat, so the charge comes from leakage onto INN, which one unit of Cf
  integrates. The devices that leak were not separated. It is about half of the out_creep
  figure at ff.
- At ss, 1.62 V, 3.0 V, 85 C, high passives, the settling row (1.80 us) and out_creep
  (0.43 mV) are missed at a gain of 4. The bench pixel's floating diffusion leaks 85 fA through
  the TX drain junction at 85 C, and the reset PMOS returns only 13 fA at ss (82 fA at ff), so FD
  falls by about 11 uV/us and OUT rises by 0.036 mV/us. The final value 22 us after TX then lies
  0.8 mV above OUT at 1.5 us. With that leakage returned (the third attempt below) out_creep is
  0.028 mV there, so the column itself has stopped. Three attempts are recorded, each run at that
  crossing with the settle bench of this revision:

  .. list-table::
     :header-rows: 1

     * - Attempt
       - Settling (us)
       - out_creep (mV)
     * - Cascodes, 3.3 pF filter
       - 5.60
       - 0.583
     * - Cascodes, 13 pF filter (the design)
       - 1.80
       - 0.427
     * - As the design, reset PMOS at L = 0.5 to return more of the FD leakage
       - 1.14
       - 0.028

  The third attempt meets both rows at that crossing, but the shorter PMOS leaks far more at ff,
  and at ff, 1.98 V, 3.0 V, 85 C, high passives OUT then still moves by 1.85 mV over the last
  2 us. The PMOS's off current moves by about 6 times from ss to ff while the junction's does
  not, so no size of it balances FD at both, and the pixel keeps L = 1. The rows stay open in
  signoff/pending until the pixel's floating diffusion is designed with its leakage in view.
  With the column load's idle clamp and 37 pF filter (sign-off run on b520395) the crossing gives
  1.60 us and 0.408 mV.

- The first row after an idle column settled in about 19 us at tt. With no row selected nothing
  drives the column, so it fell to 0 V and the load's cascodes and sinks left saturation. When
  SEL rose, the sinks' gate charge stepped their filtered gate by 4.6 mV at tt, and the column
  current came back with the filter's 53 us time constant: OUT changed by 3.5 mV from 2 to 12 us
  after TX and still moved 0.53 mV (tt) to 5.9 mV (ss) over the run's last 2 us. Every row bench
  had started with SEL high. The settle bench now also runs with SEL low until the row starts
  (idle_settling). A clamp from VDDPIX now holds an idle column, its gate on a tap of the
  cascode-bias resistor, and the filter is 37 pF. The clamp's level is bounded from two sides:
  the higher it holds the column, the less the sinks' drains fall, but the sooner the load's
  current leaves its 2% band as the column falls (colload_compliance, 0.65 V). Each attempt was
  run on the settle bench with selidle = 1 at a gain of 4 and on the colload bench, on the
  schematic column:

  .. list-table::
     :header-rows: 1

     * - Attempt
       - NG step at tt (mV)
       - Idle-row settling (us)
       - Compliance at ff (V)
     * - No clamp, 13 pF
       - 4.6
       - none: OUT still moves
       - 0.416
     * - Clamp W = 16 on the cascode gate, 13 pF
       - 0.33
       - 1.25 at worst
       - 0.676, missed
     * - Clamp W = 8 on the cascode gate, 13 pF
       - 0.50
       - 0.85 at tt
       - 0.648
     * - Clamp W = 16 on a tap a third of the way down, 13 pF
       - 0.81
       - 4.5 to 7.9 at five corners and crossings
       - 0.580
     * - Clamp W = 32 on a tap 0.4 of the way down, 37 pF (the design)
       - 0.26
       - 1.41 at worst
       - 0.594

Latch and logic
---------------

- The latch repeated its previous decision at 10 MHz, because the set-reset latch sat directly on
  the regeneration nodes with a state-dependent load. Two minimum inverters now buffer each side.
- An offset of -0.3 to -0.5 mV favoured INP, because the 2 pF on INP held still while the
  kickback moved INN through 1 kOhm. A 10 kOhm and 100 fF filter on each gate makes the kickback
  alike on both sides, and the offset falls below 0.03 mV.
- The d_cosim vectors were first listed least significant bit first, which put the clock on cmp.
  The first node of a d_cosim list is the most significant bit.

Model and flow
--------------

- The first model read its parameter file with a case statement on a string variable, which
  Icarus 13 cannot compare. Every key fell through, and the model stopped on incomplete
  parameters. The key is now read into a bit vector. The reader also counted lines, not codes,
  so a repeated code went unnoticed. It now requires each code once, a rising DC transfer and a
  code of the DC run within range.
- The model's parameter runs first reused the loop bench for the trial's time constant. That
  bench probes nets inside the core, which the extracted netlist renames, and ngspice stopped on
  an invalid vector. The model now runs its own calibration-trial deck with probes on ports only.
- The model's DC transfer in 5 mV steps took 2 minutes a corner on the extracted core. At 20 mV
  steps it takes 40 s, and the linear look-up moves OUT by under 5 uV.

Benches
-------

- The forced codes of the trim bench first ran after alterparam and reset, but the Icarus
  co-simulation cannot start again ("This VVP simulation has already run"). The forced codes now
  follow the search in the same transient, with stop, alter and resume.
- The row first left the photodiode at its power-up level, and the transient stopped on a
  time step too small at TX. TX now pulses once while RSTB is low to empty the photodiode.
- The read-noise estimate first integrated each phase's noise from 1 kHz as if the two CDS
  samples were unrelated, and read 506 uV at tt, most of it 1/f noise of the source follower that
  CDS cancels. Each phase is now run in quarter-decade bands weighted by 2 sin^2(pi f dt), with
  dt = 1.55 us between the samples.
- The calibration search of the loop bench lost its bounds after its first operating point.
  ngspice puts a vector made by let into the current plot, and each op makes a new plot. The
  search keeps its vectors in the const plot.
- The loop bench first took the trial's time constant in the reset phase at OUT = 0.35 V and
  printed 38 us at tt, while the search sees about 73 us with OUT near VREF. It now finds the
  input that puts OUT at VREF in the calibration set-up and takes the open-loop pole there.
- A bench that released the bias from its zero-current state (.ic on VBP, then a transient)
  was tried as a second start-up check. At ss its operating point converged only through
  ngspice's transient fallback, which left the bias already running, so the check was dropped.
- The loop bench first took the voltage-injection ratio the wrong way round, and gave a 32 MHz
  crossover and 31 degrees in the reset phase. With Tv = -V(amplifier side)/V(return side) the
  method matches an exact loop on a hand-solved test circuit.
- In the local sign-off run of b520395 (three configurations side by side on 8 cores) the model
  bench ran past its 10-minute time-out at every corner, inside its conversion deck, so the
  model rows had no value and the model's faults were not judged. Alone, the same bench takes
  6.6 minutes at tt. The model rows of that revision come from the bench run alone at each
  corner. With a 20-minute time-out, the clean-clone run of 4655336 finished it in just under
  20 minutes at each corner, its conversion deck taking about 13 of them, so the time-out is now
  30 minutes.
- With VDDPIX on the column load's clamp, the start-up bench's operating point at ss, 1.62 V,
  3.0 V, -40 C, low passives converges only through ngspice's transient fallback, with both
  supplies at 0 V. The bias still starts: the bias_startup figure there is 0 us. At ff, 1.98 V,
  3.6 V, -40 C, low passives the figure is 0.25 ns (0 on 8222fcc); that run's deck with the
  former column load gives 0.43 ns, so the figure is the time step at the band's edge.

Conversion
----------

- The first comparator used low-threshold pfets in its auto-zero transmission gates. At ff and
  85 C they leaked the summing gate away when it rose near VDD late in a row, so the switches
  now pair an nfet_01v8_lvt with a standard pfet_01v8.
- The core's layout failed Magic's and KLayout's metal-1 spacing once MC2 (IBCMP) joined the
  PMOS row: moving the start-up chain 2.6 um to the right put its NSU via 0.28 um from the strap
  that ties the right NMOS ring to VSS. The strap and its via array were lowered by 0.5 um.
- The column logic routed at 88 um square at the flow's 35% utilisation. At 60% and a placement
  density of 0.75 it is 68 um square with positive slack on both clocks.
- The channel bench first selected the routed gates at 1.8 V and the co-simulated logic
  elsewhere with `.if`. Any `.if` in a deck, even `.if (0)`, left the kit's own model parameters
  undefined in ngspice, and the run stopped. With the gates (310 cells) at every corner, one
  channel run at tt had not finished after 11 minutes, against 8.4 minutes with the 80 cells of
  the trim logic alone. The channel bench now co-simulates the column logic at every corner, and
  its post script runs the routed gates at tt in a deck of their own (a search, an idle row and
  a 128-cycle CCLK burst), which adds the logic's and the counter's power.
- The conversion's read-noise estimate first referred the comparator's noise to OUT band by band,
  through each band's own gain. Above the first stage's 2 MHz pole that gain falls, and the
  estimate read 1,347 uV at tt. The comparator decides on its whole output noise, so the noise
  is now referred through the gain of the lowest band (34 at tt), which gives 272 uV.
- The counter bench first stepped OUT 80 ns before the reset conversion. With the comparator's
  107 ns delay from its block runs, a trip that the bench expected before the window fell inside
  it, and two checks failed. OUT now moves 130 ns before the window, after the ramp's step.
- The ramp's include first held two rows for every deck, so the comparator's decision bench
  closed auto-zero again 14.5 us into its run, in the middle of its hold at one count below the
  trip, and read a wrong decision at ss. Each deck now places its second row, far away when it
  has only one.
- adc_zero reads 6 counts at ff (0 at tt and ss). With TX held low, RSTB's rising edge couples
  the bench pixel's FD 0.16 V above VDDPIX, and at 85 C FD then discharges through the reset
  PMOS's drain junction at 0.87 mV/us, 2.1 mV between the two crossings, which the conversion
  reads as a column step. The converter alone, with the column from a source, reads 0.02 counts
  at ff. A row that pulses TX pulls FD back below VDDPIX, but that row carries the bench pixel's
  dark step. The row stays open in `signoff/pending`; a pixel whose reset level stays below
  VDDPIX (a lower RSTB swing or a smaller reset device) is the fix still to be tried.
- The model bench's conversion deck failed in a clean clone whose folder name has capitals:
  ngspice lowers the case of the deck's text, so the d_cosim path to the compiled counter was not
  found. The bench now copies the compiled logic into its run folder under a lower-case name, as
  signoff does for its own decks.
- Signed-off rows that lost margin with the converter: the gain-4 and reset-phase margins fell by
  0.3 to 0.6 degrees (53.8 degrees at worst against 45, ff, 1.98 V, -40 C), because the
  comparator's coupling capacitor puts about 0.14 pF on OUT beside the 2 pF; and the logic's
  setup slack fell from 21.65 to 1.05 ns, because the column logic's worst path is now on the
  10 ns conversion clock (RUN into the counter's clock gate at the slow corner). The worst offset
  after trim moved from 0.351 to 0.447 mV only because the mismatch samples now also draw the
  comparator's devices, which changes every sample's draw.
