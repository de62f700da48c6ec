KAYCOL datasheet
================

KAYCOL is one column of a column-parallel CMOS image sensor readout in SKY130. A 4T pixel drives the column
line, a switched-capacitor CDS stage amplifies the difference between its reset and signal levels by 4, or by
1 when the static input GAIN is high, and a 6-bit current DAC, set by a successive-approximation search at
power-up, trims the op-amp's offset. The rows that name a gain of 1 or the gain-1 loop run with GAIN high,
and the gain-1 phase margin is taken with OUT at VCM, VCM + 0.4 V and VCM + 0.8 V, so it shows a range.

This page is written by scripts/datasheet.py on 2026-12-26 from the sign-off runs of
5e0b16b on signoff/kaycol.toml, signoff/kaycol_crossings.toml and signoff/kaycol_core.toml.
The channel's benches simulate the extracted core (capacitance only) with the schematic pixel, column load, sampler and latch.
The From column of each table and the caption of each figure say what a figure was simulated on.
A range gives the least and greatest of the mismatch samples. A blank cell is a corner at which the row
is not judged, and "no value" marks a corner at which the run gave none.

Corners: tt, 1.8 V, 3.3 V, 27 C; ss, 1.62 V, 3.0 V, -40 C; ff, 1.98 V, 3.6 V, 85 C.

Specification rows
------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - tt
     - ss
     - ff
     - From
   * - Whole-channel CDS gain, typical corner
     - at least 3.96, at most 4.04
     - 
     - 3.991
     - 
     - 
     - extracted core, schematic front end
   * - Whole-channel CDS gain
     - at least 3.96, at most 4.04
     - 
     - 3.991
     - 3.991
     - 3.991
     - extracted core, schematic front end
   * - Channel power, latch clocked at 10 MHz
     - at most 470
     - uW
     - 159.8
     - 
     - 
     - extracted core, schematic front end
   * - Settling to 1 mV after a 0.25 V pixel step
     - at most 1.5
     - us
     - 0.9261
     - 1.051
     - 0.8376
     - extracted core, schematic front end
   * - Phase margin, gain-4 loop, 2 pF load
     - at least 55
     - deg
     - 106.6
     - 112.6
     - 104.6
     - extracted core, schematic front end
   * - Phase margin, unity-feedback reset phase, 2 pF load
     - at least 45
     - deg
     - 67.14
     - 75.76
     - 60.84
     - extracted core, schematic front end
   * - Closed-loop gain
     - at least 3.96, at most 4.04
     - 
     - 3.992
     - 3.993
     - 3.991
     - extracted core, schematic front end
   * - Read noise at the column line (estimate from .noise plus kT/C)
     - at most 400
     - uV
     - 301.4
     - 262.7
     - 338.8
     - extracted core, schematic front end
   * - Op-amp offset in the loop after trim
     - at most 1
     - mV
     - 
     - 0.01764 to 0.2828
     - 0.03316 to 0.351
     - extracted core, schematic front end
   * - Trim range less the offset before trim
     - at least 0
     - mV
     - 
     - 10.38 to 17.45
     - 16.99 to 24.05
     - extracted core, schematic front end
   * - Op-amp offset in the loop before trim (printed) (stretch)
     - printed
     - mV
     - 
     - 0.02307 to 6.744
     - 0.06133 to 6.857
     - extracted core, schematic front end
   * - Trim DAC range, each polarity, input-referred
     - at least 12
     - mV
     - 19.93
     - 15.96
     - 22.73
     - extracted core
   * - Largest trim DAC step, input-referred
     - at most 1
     - mV
     - 0.6457
     - 0.5193
     - 0.7352
     - extracted core
   * - Bias current within 2% after a 10 us supply ramp
     - at most 5
     - us
     - 0
     - 0
     - 0
     - extracted core, schematic front end
   * - Model against transistors, settled output
     - at most 2
     - mV
     - 0.0787
     - 0.0168
     - 0.0714
     - extracted core, schematic front end
   * - INL over a 0.8 V output span, on the model (stretch)
     - at most 0.05
     - %
     - 0.00352
     - 0.0021
     - 0.00535
     - extracted core, schematic front end
   * - Gain mismatch, sigma over mean (stretch)
     - at most 0.001
     - 
     - 
     - 0.0003126
     - 0.0003154
     - extracted core, schematic front end
   * - Self-checking bench failures
     - at most 0
     - 
     - 0
     - 
     - 
     - extracted core, schematic front end
   * - Unknown outputs after reset
     - at most 0
     - 
     - 0
     - 
     - 
     - extracted core, schematic front end
   * - Worst setup slack, slow and fast, 5% derate
     - at least 0
     - ns
     - 21.65
     - 
     - 
     - extracted core
   * - Worst hold slack, slow and fast, 5% derate
     - at least 0
     - ns
     - 0.2008
     - 
     - 
     - extracted core
   * - Routing violations
     - at most 0
     - 
     - 0
     - 
     - 
     - extracted core
   * - Sigma of the offset before trim (printed) (stretch)
     - printed
     - mV
     - 
     - 2.747
     - 2.777
     - extracted core, schematic front end
   * - Closed-loop gain at a gain of 1, 0.64 V column step
     - at least 0.99, at most 1.01
     - 
     - 0.9994
     - 0.9995
     - 0.9993
     - extracted core, schematic front end
   * - Whole-channel CDS gain at a gain of 1, 0.8 V pixel step, with calibration
     - at least 0.99, at most 1.01
     - 
     - 0.9994
     - 0.9994
     - 0.9994
     - extracted core, schematic front end
   * - Settling to 1 mV after a 0.8 V pixel step at a gain of 1
     - at most 1.5
     - us
     - 0.8334
     - 1.014
     - 0.7058
     - extracted core, schematic front end
   * - Largest change of OUT between 2 and 12 us after TX, strobe-period averages, both gains
     - at most 0.25
     - mV
     - 0.01026 to 0.04551
     - 0.00944 to 0.03948
     - 0.02997 to 0.1349
     - extracted core, schematic front end
   * - Phase margin, gain-1 loop, 2 pF load, OUT at VCM, VCM + 0.4 V and VCM + 0.8 V
     - at least 55
     - deg
     - 92.29 to 92.96
     - 94.23 to 98.93
     - 86.22 to 86.51
     - extracted core, schematic front end
   * - CDS gain of the first row after a change from a gain of 4 to a gain of 1
     - at least 0.99, at most 1.01
     - 
     - 0.9993
     - 
     - 
     - extracted core, schematic front end
   * - Read noise at the column line at a gain of 1 (estimate from .noise plus kT/C) (stretch)
     - at most 400
     - uV
     - 433.9
     - 367.9
     - 489.1
     - extracted core, schematic front end
   * - Gain mismatch at a gain of 1, sigma over mean (stretch)
     - at most 0.001
     - 
     - 
     - 0.0002345
     - 0.0002385
     - extracted core, schematic front end
   * - Change of a dark row's CDS step on OUT after a 0.25 V row of another pixel on the column
     - at most 0.25
     - mV
     - 0.0047
     - 0.0067
     - 0.0036
     - extracted core, schematic front end
   * - Op-amp DC gain into 2 pF
     - at least 70
     - dB
     - 75.59
     - 78.04
     - 73.21
     - extracted core
   * - Op-amp unity-gain frequency into 2 pF
     - at least 25
     - MHz
     - 34.47
     - 31.64
     - 40.69
     - extracted core
   * - Op-amp slew rate, the slower edge of a 0.8 V inverting step into 2 pF
     - at least 7
     - V/us
     - 14.08
     - 9.62
     - 20.23
     - extracted core
   * - Gain from VDD to OUT at 10 kHz, amplify phase (stretch)
     - printed
     - dB
     - -29.66
     - -31
     - -27.47
     - extracted core, schematic front end
   * - Gain from VDD to OUT at 1 MHz, amplify phase (stretch)
     - printed
     - dB
     - -44.73
     - -45.89
     - -50.22
     - extracted core, schematic front end
   * - Gain from VDDPIX to OUT at 10 kHz, amplify phase (stretch)
     - printed
     - dB
     - -1.828
     - -2.416
     - -1.136
     - extracted core, schematic front end
   * - Gain from VDDPIX to OUT at 1 MHz, amplify phase (stretch)
     - printed
     - dB
     - -3.719
     - -4.929
     - -2.558
     - extracted core, schematic front end
   * - Gain from VDD to the CDS difference at 10 kHz (stretch)
     - printed
     - dB
     - -49.89
     - -51.23
     - -47.7
     - extracted core, schematic front end
   * - Gain from VDD to the CDS difference at 1 MHz (stretch)
     - printed
     - dB
     - -38.82
     - -39.98
     - -44.3
     - extracted core, schematic front end
   * - Gain from VDDPIX to the CDS difference at 10 kHz (stretch)
     - printed
     - dB
     - -22.06
     - -22.65
     - -21.37
     - extracted core, schematic front end
   * - Gain from VDDPIX to the CDS difference at 1 MHz (stretch)
     - printed
     - dB
     - 2.194
     - 0.9836
     - 3.355
     - extracted core, schematic front end
   * - Column step of a dark row of the bench pixel, its junction photodiode charged through TX (stretch)
     - printed
     - mV
     - 4.919
     - 4.01
     - 15.31
     - extracted core, schematic front end
   * - Largest trimmed offset at -40 and 85 C, code found at 27 C (stretch)
     - at most 1
     - mV
     - 0.1852 to 1.062
     - 
     - 
     - extracted core, schematic front end
   * - Column current within 2% of its reset-level value down to this column level, column load alone
     - at most 0.65
     - V
     - 0.3305
     - 0.3
     - 0.4158
     - extracted core, schematic front end
   * - Model CDS gain at the 0.25 V step
     - at least 3.96, at most 4.04
     - 
     - 3.993
     - 3.993
     - 3.991
     - extracted core, schematic front end
   * - Model CDS gain at a gain of 1, 0.8 V step
     - at least 0.99, at most 1.01
     - 
     - 0.9994
     - 0.9995
     - 0.9993
     - extracted core, schematic front end
   * - Trim logic power through a row, clock gated
     - at most 5
     - uW
     - 0.1416
     - 
     - 
     - extracted core, schematic front end
   * - Trim DAC range, each polarity, at least 5 sigma of the offset before trim
     - at least 15
     - mV
     - 19.93
     - 15.96
     - 22.73
     - extracted core
   * - Decision error of a 250 us calibration trial, input-referred
     - at most 50
     - uV
     - 6.653
     - 15.76
     - 1.641
     - extracted core, schematic front end

Crossings
---------

The run of signoff/kaycol_crossings.toml holds the short rows at five more corners:
ss, 1.62 V, 3.0 V, 85 C, high passives; ff, 1.62 V, 3.0 V, 85 C, low passives; ff, 1.98 V, 3.6 V, -40 C, low passives; ss, 1.62 V, 3.0 V, -40 C, low passives; ff, 1.98 V, 3.0 V, 85 C, high passives.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - ss_hot
     - ff_lowv
     - ff_cold
     - ss_passlow
     - ff_passhigh
     - From
   * - Whole-channel CDS gain
     - at least 3.96, at most 4.04
     - 
     - 3.989
     - 3.991
     - 3.992
     - 3.992
     - 3.99
     - extracted core, schematic front end
   * - Settling to 1 mV after a 0.25 V pixel step
     - at most 1.5
     - us
     - 1.803
     - 0.841
     - 0.7258
     - 0.7153
     - 1.207
     - extracted core, schematic front end
   * - Phase margin, gain-4 loop, 2 pF load
     - at least 55
     - deg
     - 112.4
     - 107
     - 102.9
     - 118.3
     - 105.3
     - extracted core, schematic front end
   * - Phase margin, unity-feedback reset phase, 2 pF load
     - at least 45
     - deg
     - 77.29
     - 62.81
     - 54.12
     - 63.07
     - 74.9
     - extracted core, schematic front end
   * - Closed-loop gain
     - at least 3.96, at most 4.04
     - 
     - 3.993
     - 3.991
     - 3.991
     - 3.992
     - 3.992
     - extracted core, schematic front end
   * - Read noise at the column line (estimate from .noise plus kT/C)
     - at most 400
     - uV
     - 321.8
     - 340.8
     - 271.3
     - 289
     - 313.4
     - extracted core, schematic front end
   * - Trim DAC range, each polarity, input-referred
     - at least 12
     - mV
     - 22.87
     - 22.9
     - 15.58
     - 15.8
     - 22.76
     - extracted core
   * - Largest trim DAC step, input-referred
     - at most 1
     - mV
     - 0.7409
     - 0.7414
     - 0.5047
     - 0.5147
     - 0.7364
     - extracted core
   * - Bias current within 2% after a 10 us supply ramp
     - at most 5
     - us
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted core, schematic front end
   * - Closed-loop gain at a gain of 1, 0.64 V column step
     - at least 0.99, at most 1.01
     - 
     - 0.9994
     - 0.9993
     - 0.9994
     - 0.9994
     - 0.9994
     - extracted core, schematic front end
   * - Settling to 1 mV after a 0.8 V pixel step at a gain of 1
     - at most 1.5
     - us
     - 1.014
     - 0.7052
     - 0.7039
     - 0.6419
     - 1.017
     - extracted core, schematic front end
   * - Largest change of OUT between 2 and 12 us after TX, strobe-period averages, both gains
     - at most 0.25
     - mV
     - 0.1095 to 0.4268
     - 0.02958 to 0.1245
     - 0.01193 to 0.05295
     - 0.01193 to 0.04845
     - 0.02096 to 0.1029
     - extracted core, schematic front end
   * - Phase margin, gain-1 loop, 2 pF load, OUT at VCM, VCM + 0.4 V and VCM + 0.8 V
     - at least 55
     - deg
     - 94.61 to 96.79
     - 85.33 to 85.89
     - 82.86 to 83.98
     - 76.45 to 83.29
     - 99.18 to 101.6
     - extracted core, schematic front end
   * - Column current within 2% of its reset-level value down to this column level, column load alone
     - at most 0.65
     - V
     - 0.3619
     - 0.4023
     - 0.3
     - 0.3
     - 0.3579
     - extracted core, schematic front end
   * - Trim DAC range, each polarity, at least 5 sigma of the offset before trim
     - at least 15
     - mV
     - 22.87
     - 22.9
     - 15.58
     - 15.8
     - 22.76
     - extracted core
   * - Decision error of a 250 us calibration trial, input-referred
     - at most 50
     - uV
     - 11.86
     - 1.342
     - 3.245
     - 4.323
     - 11.97
     - extracted core, schematic front end

A row missed at a crossing stays open in signoff/pending, with its reason.

Core alone
----------

The run of signoff/kaycol_core.toml checks the core's layout (DRC, LVS and extraction) and holds the
trim DAC step on the extracted core alone, with IBCOL into a bench source.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - tt
     - ss
     - ff
     - From
   * - Largest trim DAC step, input-referred, extracted core alone
     - at most 1
     - mV
     - 0.6457
     - 0.5193
     - 0.7352
     - extracted core alone

Op-amp
------

The op-amp's own figures come from the opamp bench on the core alone, into 2 pF: the open-loop
gain and unity-gain frequency at the unity-feedback operating point, and the slew rate of a
0.8 V step through an inverting stage of one unit each way, which keeps the inputs at VCM. The
slew rate is the slower of the rising and falling edges.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - DC gain (dB)
     - 75.59
     - 78.04
     - 73.21
   * - Unity-gain frequency (MHz)
     - 34.47
     - 31.64
     - 40.69
   * - Slew rate (V/us)
     - 14.08
     - 9.62
     - 20.23

Supply rejection
----------------

The psrr bench gives the gain from each supply to OUT in the amplify phase at a gain of 4, with the
pixel selected, the column load, sampler, extracted core and latch, and OUT closed to INN at DC only.
The control lines come from quiet sources, so ripple on them is not included. VDDPIX moves the
floating diffusion through its capacitance, and the source follower and the CDS gain carry that to
OUT. The first table is the continuous-time gain of the amplify phase.

.. list-table::
   :header-rows: 1

   * - Supply to OUT (dB)
     - tt
     - ss
     - ff
   * - VDD, 10 kHz
     - -29.66
     - -31
     - -27.47
   * - VDD, 1 MHz
     - -44.73
     - -45.89
     - -50.22
   * - VDDPIX, 10 kHz
     - -1.828
     - -2.416
     - -1.136
   * - VDDPIX, 1 MHz
     - -3.719
     - -4.929
     - -2.558

The CDS difference weights ripple by 2 sin(pi f T), with T = 1.55 us between Srst opening and
the reading 1.5 us after TX. The second table is the first times that weight, which is the gain
from each supply to the CDS result that you read.

.. list-table::
   :header-rows: 1

   * - Supply to the CDS result (dB)
     - tt
     - ss
     - ff
   * - VDD, 10 kHz
     - -49.89
     - -51.23
     - -47.7
   * - VDD, 1 MHz
     - -38.82
     - -39.98
     - -44.3
   * - VDDPIX, 10 kHz
     - -22.06
     - -22.65
     - -21.37
   * - VDDPIX, 1 MHz
     - 2.194
     - 0.9836
     - 3.355

Bench pixel
-----------

The bench pixel's photodiode is a junction diode, not a pinned one, so TX keeps charging it from
the floating diffusion in subthreshold and a row with no signal charge still steps the column.
The memory bench gives that step for a dark row of a pixel after another pixel's row, read 20 us
after TX, so at 85 C it also holds the floating diffusion's leakage over that time. It is the
bench pixel's own figure, not the column's.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Column step of a dark row (mV)
     - 4.919
     - 4.01
     - 15.31

Temperature and recalibration
-----------------------------

The drift bench finds the code nearest zero offset at 27 C for each of 20 mismatch samples
at tt, then holds that code at -40 C and at 85 C. The trim step follows nkT/q while the input
pair's offset does not, so the trimmed offset drifts in proportion to k + 1/2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Largest trimmed offset at 27 C (mV)
     - 0.353
   * - Largest trimmed offset at -40 C (mV)
     - 1.062
   * - Largest trimmed offset at 85 C (mV)
     - 0.975
   * - Offset slope below 27 C, per code (uV/C)
     - 1.61
   * - Offset slope above 27 C, per code (uV/C)
     - 1.56
   * - Mean trim step at 27 C (mV)
     - 0.621

A column with 15 mV of offset before trim, the 5-sigma bound that the trim range is held to,
trims to about k = 24. Starting from the largest offset at 27 C, it
reaches 1 mV after 16 C of cooling or 17 C of warming. Calibrate
again after the die temperature has moved by 15 C since the last calibration.

Loop gain
---------

The loop is broken at the core's OUT port, in the amplify phase (gain 4) and in the reset phase (unity
feedback), each with 2 pF on OUT.

.. figure:: img/loop_gain.png

   Loop gain at tt, ss and ff. Run of 5e0b16b, extracted core with the schematic sampler.

Tracking of the nulling device
------------------------------

The nulling device's gate bias makes its conductance track the second stage's transconductance gm7, so
Rz times gm7 should stay nearly constant while gm7 moves over the corners. The loop bench takes gm7 and Rz from net voltages
and bench currents, because extraction renames the devices. Rz is the TRA to NZ time constant over a
reference capacitor of Cc's size, so it includes the wiring capacitance on NZ.

.. list-table::
   :header-rows: 1

   * - Corner
     - gm7 (mS)
     - Rz (kOhm)
     - Rz times gm7
   * - tt
     - 0.968
     - 17.3
     - 16.7
   * - ss
     - 0.817
     - 21.4
     - 17.4
   * - ff
     - 1.15
     - 14.2
     - 16.3
   * - ss_hot
     - 0.84
     - 19.6
     - 16.5
   * - ff_lowv
     - 1.11
     - 15
     - 16.6
   * - ff_cold
     - 1.13
     - 15.3
     - 17.2
   * - ss_passlow
     - 1.19
     - 14.8
     - 17.5
   * - ff_passhigh
     - 0.792
     - 20.4
     - 16.1

.. figure:: img/rz_gm7.png

   gm7 and 1/Rz relative to tt, and Rz times gm7, at the corners (left of the line) and the crossings. Run of 5e0b16b, extracted core.

Trim DAC
--------

The offset in the loop is V(OUT) - V(VCM) at each forced code k, with the core as a follower at VCM.

.. figure:: img/dac_transfer.png

   Trim DAC transfer at tt, ss and ff. Run of 5e0b16b, extracted core.

Row readout
-----------

The channel bench runs the routed trim logic as the kit's standard cells, on their own supply
source, through calibration and the row.

.. figure:: img/channel_row.png

   One row after calibration at tt. Run of 5e0b16b, the extracted core (capacitance only) with the schematic pixel, column load, sampler and latch, and the routed trim logic on the kit's standard cells.

Read noise by device
--------------------

The read noise is an estimate from .noise plus kT/C, referred to the column line. Each share adds the
reset and amplify phases with the CDS weighting of the noise bench's post script. The selection switch
and the column switch are fully on, so their shares are 4kT times gds from the operating point
(marked 4kT.gds). Extraction renumbers the core's devices, so each is named by its block, model, gate
and channel nets, and the fingers of one device are added. Each cell gives the share in uV rms and its
part of the noise power.

.. list-table::
   :header-rows: 1

   * - Device
     - tt (uV)
     - ss (uV)
     - ff (uV)
   * - core nfet_01v8, gate trb, VSS to tra, 2 fingers
     - 132.7 (19%)
     - 116.2 (20%)
     - 147.9 (19%)
   * - pixel XMSF (nfet_g5v0d10v5)
     - 126.9 (18%)
     - 105.1 (16%)
     - 147.2 (19%)
   * - core nfet_01v8, gate trb, VSS to trb, 2 fingers
     - 116.9 (15%)
     - 98.5 (14%)
     - 130.7 (15%)
   * - core nfet_01v8, gate tra, OUT to VSS, 24 fingers
     - 69.9 (5%)
     - 60.4 (5%)
     - 77.9 (5%)
   * - core pfet_01v8, gate INN, trb to xota_tail, 24 fingers
     - 67.7 (5%)
     - 61.3 (5%)
     - 77.7 (5%)
   * - bench RW4
     - 62.2 (4%)
     - 56.6 (5%)
     - 66.5 (4%)
   * - colload XMSINK1 to XMSINK5 (nfet_g5v0d10v5)
     - 57.1 (4%)
     - 47.4 (3%)
     - 66.5 (4%)
   * - core pfet_01v8, gate INP, tra to xota_tail, 24 fingers
     - 54.9 (3%)
     - 49.9 (4%)
     - 63.7 (4%)
   * - sampler XMCOLP (pfet_g5v0d10v5)
     - 48.9 (3%)
     - 25.6 (1%)
     - 59.4 (3%)
   * - core nfet_01v8_lvt, gate vbc, tra to xota_nz, 2 fingers
     - 55.6 (3%)
     - 53.5 (4%)
     - 59.2 (3%)
   * - sampled kT/C on Cs and Cf
     - 50.9 (3%)
     - 44.9 (3%)
     - 55.6 (3%)
   * - sampler XMCOLN (nfet_g5v0d10v5) (4kT.gds)
     - 50.7 (3%)
     - 49.0 (3%)
     - 55.5 (3%)
   * - core pfet_01v8, gate vbp, OUT to VDD, 60 fingers
     - 41.7 (2%)
     - 39.1 (2%)
     - 44.9 (2%)
   * - core pfet_01v8, gate vbp, VDD to xota_tail, 12 fingers
     - 35.2 (1%)
     - 30.3 (1%)
     - 38.1 (1%)
   * - bench RVCM
     - 26.3 (1%)
     - 22.8 (1%)
     - 31.7 (1%)
   * - 145 other devices
     - 97.5 (10%)
     - 92.3 (12%)
     - 107.3 (10%)
   * - Read noise, estimate
     - 301.4
     - 262.7
     - 338.8

.. figure:: img/read_noise.png

   The 10 largest shares at tt, ss and ff, an estimate from .noise plus kT/C. Run of 5e0b16b, the extracted core (capacitance only) with the schematic pixel, column load, sampler and latch.

Trimmed offset
--------------

The trim bench runs the search on transistors with the co-simulated trim logic, then holds the loop at
the code found. For each mismatch sample it prints the magnitude of the offset after trim, vos(k) at
the code k found, and of the offset before trim, (vos(0) + vos(-1))/2. The specification's limit
after trim is 1 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples
     - After trim, largest (mV)
     - After trim, mean (mV)
     - Before trim, largest (mV)
     - Before trim, sigma (mV)
   * - ss
     - 20
     - 0.283
     - 0.132
     - 6.74
     - 2.747
   * - ff
     - 20
     - 0.351
     - 0.174
     - 6.86
     - 2.777

.. figure:: img/trim_offsets.png

   Offsets of the mismatch samples at ss and ff. Run of 5e0b16b, extracted core with the schematic sampler and latch and the co-simulated trim logic.

Model against transistors
-------------------------

The model bench replays a transistor readout of the sampler and core at three column steps on the
real-number model, and sweeps the model over a 0.8 V output span. The specification's limit on the
agreement is 2 mV, and the stretch limit on INL is 0.05%.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step (mV)
     - OUT, model (V)
     - OUT, transistors (V)
     - Model less transistors (mV)
   * - tt
     - 50
     - 0.549966
     - 0.549887
     - 0.079
   * - tt
     - 150
     - 0.949225
     - 0.949148
     - 0.077
   * - tt
     - 250
     - 1.348496
     - 1.348420
     - 0.076
   * - ss
     - 50
     - 0.549963
     - 0.549976
     - -0.013
   * - ss
     - 150
     - 0.949319
     - 0.949334
     - -0.015
   * - ss
     - 250
     - 1.348670
     - 1.348687
     - -0.017
   * - ff
     - 50
     - 0.549939
     - 0.549868
     - 0.071
   * - ff
     - 150
     - 0.949082
     - 0.949011
     - 0.071
   * - ff
     - 250
     - 1.348252
     - 1.348182
     - 0.070

.. list-table::
   :header-rows: 1

   * - Corner
     - Agreement (mV)
     - Model gain at 0.25 V
     - INL over 0.8 V (%)
   * - tt
     - 0.0787
     - 3.99251
     - 0.00352
   * - ss
     - 0.0168
     - 3.99346
     - 0.00210
   * - ff
     - 0.0714
     - 3.99134
     - 0.00535

.. figure:: img/model_agreement.png

   Model less transistors at each step, and the model's deviation from its end-point line over the span. Run of 5e0b16b, model against transistors (extracted core and schematic sampler).

Core layout
-----------

The core (op-amp, bias and trim DAC) is drawn by layout/kaycol_core.tcl in Magic.

.. figure:: img/kaycol_core_layout.png

   Layout of the core as extracted in the run of 5e0b16b.

