KAYCOL datasheet
================

KAYCOL is one column of a column-parallel CMOS image sensor readout in SKY130. A 4T pixel drives the column
line, a switched-capacitor CDS stage amplifies the difference between its reset and signal levels by 4, or by
1 when the static input GAIN is high, and a 6-bit current DAC, set by a successive-approximation search at
power-up, trims the op-amp's offset. The rows that name a gain of 1 or the gain-1 loop run with GAIN high,
and the gain-1 phase margin is taken with OUT at VCM, VCM + 0.4 V and VCM + 0.8 V, so it shows a range.

This page is written by scripts/datasheet.py on 2026-12-26 from the sign-off runs of
b520395 on signoff/kaycol.toml, signoff/kaycol_crossings.toml and signoff/kaycol_core.toml.
The channel's benches simulate the extracted core (capacitance only) with the schematic pixel, column load, sampler, latch and comparator.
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
     - 284.8
     - 
     - 
     - extracted core, schematic front end
   * - Settling to 1 mV after a 0.25 V pixel step
     - at most 1.5
     - us
     - 0.918
     - 1.048
     - 0.8316
     - extracted core, schematic front end
   * - Phase margin, gain-4 loop, 2 pF load, column driven by a bench source through the column wire, not the pixel
     - at least 55
     - deg
     - 106.1
     - 112.1
     - 104.1
     - extracted core, schematic front end
   * - Phase margin, unity-feedback reset phase, 2 pF load, column driven by a bench source through the column wire, not the pixel
     - at least 45
     - deg
     - 66.46
     - 74.94
     - 60.23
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
     - 298.1
     - 259
     - 335.9
     - extracted core, schematic front end
   * - Op-amp offset in the loop after trim
     - at most 1
     - mV
     - 
     - 0.02078 to 0.2772
     - 0.03108 to 0.4471
     - extracted core, schematic front end
   * - Trim range less the offset before trim
     - at least 0
     - mV
     - 
     - 10.37 to 16.4
     - 17.26 to 23.26
     - extracted core, schematic front end
   * - Op-amp offset in the loop before trim (printed) (stretch)
     - printed
     - mV
     - 
     - 0.0468 to 4.558
     - 0.01227 to 4.623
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
     - extracted core, schematic front end, model bench run apart
   * - INL over a 0.8 V output span, on the model (stretch)
     - at most 0.05
     - %
     - 0.00352
     - 0.0021
     - 0.00535
     - extracted core, schematic front end, model bench run apart
   * - Gain mismatch, sigma over mean (stretch)
     - at most 0.001
     - 
     - 
     - 0.0003107
     - 0.0003136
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
     - 1.046
     - 
     - 
     - extracted core
   * - Worst hold slack, slow and fast, 5% derate
     - at least 0
     - ns
     - 0.1938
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
     - 2.12
     - 2.162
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
     - 0.8351
     - 1.017
     - 0.7062
     - extracted core, schematic front end
   * - Settling to 1 mV after a 0.25 V pixel step in the first row after an idle column, SEL low until the row starts
     - at most 1.5
     - us
     - 0.9079
     - 1.029
     - 0.8096
     - extracted core, schematic front end
   * - Largest change of OUT between 2 and 12 us after TX, strobe-period averages, both gains
     - at most 0.25
     - mV
     - 0.00403 to 0.02191
     - 0.004178 to 0.02164
     - 0.02232 to 0.1035
     - extracted core, schematic front end
   * - Phase margin, gain-1 loop, 2 pF load, OUT at VCM, VCM + 0.4 V and VCM + 0.8 V, column driven by a bench source through the column wire, not the pixel
     - at least 55
     - deg
     - 91.85 to 92.33
     - 94.08 to 98.2
     - 85.63 to 86.1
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
     - 429
     - 362.6
     - 484.4
     - extracted core, schematic front end
   * - Gain mismatch at a gain of 1, sigma over mean (stretch)
     - at most 0.001
     - 
     - 
     - 0.0002326
     - 0.0002378
     - extracted core, schematic front end
   * - Change of a dark row's CDS step on OUT after a 0.25 V row of another pixel on the column
     - at most 0.25
     - mV
     - 0.0044
     - 0.007
     - 0.0026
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
     - 34.48
     - 31.66
     - 40.71
     - extracted core
   * - Op-amp slew rate, the slower edge of a 0.8 V inverting step into 2 pF
     - at least 7
     - V/us
     - 14.1
     - 9.631
     - 20.25
     - extracted core
   * - Gain from VDD to OUT at 10 kHz, amplify phase (stretch)
     - printed
     - dB
     - -38.05
     - -39.19
     - -35.92
     - extracted core, schematic front end
   * - Gain from VDD to OUT at 1 MHz, amplify phase (stretch)
     - printed
     - dB
     - -45.97
     - -46.37
     - -51.67
     - extracted core, schematic front end
   * - Gain from VDDPIX to OUT at 10 kHz, amplify phase (stretch)
     - printed
     - dB
     - -1.827
     - -2.415
     - -1.135
     - extracted core, schematic front end
   * - Gain from VDDPIX to OUT at 1 MHz, amplify phase (stretch)
     - printed
     - dB
     - -3.719
     - -4.926
     - -2.561
     - extracted core, schematic front end
   * - Gain from VDD to the CDS difference at 10 kHz (stretch)
     - printed
     - dB
     - -58.28
     - -59.42
     - -56.15
     - extracted core, schematic front end
   * - Gain from VDD to the CDS difference at 1 MHz (stretch)
     - printed
     - dB
     - -40.06
     - -40.45
     - -45.76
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
     - 0.9874
     - 3.352
     - extracted core, schematic front end
   * - Column step of a dark row of the bench pixel, its junction photodiode charged through TX (stretch)
     - printed
     - mV
     - 4.916
     - 4.005
     - 15.31
     - extracted core, schematic front end
   * - Largest trimmed offset at -40 and 85 C, code found at 27 C (stretch)
     - at most 1
     - mV
     - 0.08016 to 1.023
     - 
     - 
     - extracted core, schematic front end
   * - Column current within 2% of its reset-level value down to this column level, column load alone
     - at most 0.65
     - V
     - 0.4639
     - 0.3414
     - 0.5935
     - extracted core, schematic front end
   * - Counts a volt at the column from 0.05 and 0.25 V steps, against Cs/Cf over the count size
     - at least 0.99, at most 1.01
     - 
     - 0.999
     - 0.9977
     - 0.9977
     - extracted core, schematic front end
   * - Result of a row with TX held low
     - at least -2, at most 2
     - counts
     - 0
     - 0
     - 6
     - extracted core, schematic front end
   * - Signal less reset crossing time with no step, from the interpolated comparator edges
     - at most 0.3
     - counts
     - 
     - 0.03882
     - 0.006467
     - extracted core, schematic front end
   * - Comparator delay at the ramp's slope, signal conversion against reset conversion
     - at most 1
     - counts
     - 0.0325 to 0.0726
     - 0.0614 to 0.0882
     - 0.0016 to 0.007
     - extracted core, schematic front end
   * - Read noise of the converted result at the column (estimate from .noise plus quantisation)
     - at most 400
     - uV
     - 270.4
     - 232.4
     - 320.1
     - extracted core, schematic front end
   * - Result's change with 10 mV of VDD ripple at 10 kHz, worst of four phases (stretch)
     - printed
     - counts
     - 0.0171 to 0.1037
     - 
     - 
     - extracted core, schematic front end
   * - Result's change with 10 mV of VDD ripple at 1 MHz, worst of four phases (stretch)
     - printed
     - counts
     - 0.1048 to 0.1568
     - 
     - 
     - extracted core, schematic front end
   * - Result's change with 10 mV of VDDPIX ripple at 10 kHz, worst of four phases (stretch)
     - printed
     - counts
     - 1.06 to 4.904
     - 
     - 
     - extracted core, schematic front end
   * - Result's change with 10 mV of VDDPIX ripple at 1 MHz, worst of four phases (stretch)
     - printed
     - counts
     - 4.467 to 8.443
     - 
     - 
     - extracted core, schematic front end
   * - DNL of the model's conversion over every code, comparator delay from block runs
     - at most 0.5
     - counts
     - 0.00024
     - 0.00013
     - 0.00038
     - extracted core, schematic front end, model bench run apart
   * - INL of the model's conversion over every code, end-point line
     - at most 1
     - counts
     - 0.02164
     - 0.0086
     - 0.03664
     - extracted core, schematic front end, model bench run apart
   * - Wrong comparator decisions after auto-zero, the ramp stopped 1 count either side of the trip, OUT stepped by 0 and 1.0 V
     - at most 0
     - 
     - 0 to 0
     - 0 to 0
     - 0 to 0
     - extracted core, schematic front end
   * - Model CDS gain at the 0.25 V step
     - at least 3.96, at most 4.04
     - 
     - 3.993
     - 3.993
     - 3.991
     - extracted core, schematic front end, model bench run apart
   * - Model CDS gain at a gain of 1, 0.8 V step
     - at least 0.99, at most 1.01
     - 
     - 0.9994
     - 0.9995
     - 0.9993
     - extracted core, schematic front end, model bench run apart
   * - Failures of the counter bench around the comparator model
     - at most 0
     - 
     - 0
     - 0
     - 0
     - extracted core, schematic front end
   * - Unknown or floating counter outputs after reset
     - at most 0
     - 
     - 0
     - 0
     - 0
     - extracted core, schematic front end
   * - Setup slack of the CCLK paths in the routed column logic, slow and fast, 5% derate
     - at least 0
     - ns
     - 1.046
     - 1.046
     - 1.046
     - extracted core
   * - Hold slack of the CCLK paths in the routed column logic, slow and fast, 5% derate
     - at least 0
     - ns
     - 0.1938
     - 0.1938
     - 0.1938
     - extracted core
   * - Trim logic power through a row, clock gated
     - at most 5
     - uW
     - 0.1346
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
     - 6.66
     - 15.77
     - 1.644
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
     - 3.989
     - extracted core, schematic front end
   * - Settling to 1 mV after a 0.25 V pixel step
     - at most 1.5
     - us
     - 1.604
     - 0.8357
     - 0.7185
     - 0.71
     - 1.206
     - extracted core, schematic front end
   * - Phase margin, gain-4 loop, 2 pF load, column driven by a bench source through the column wire, not the pixel
     - at least 55
     - deg
     - 111.9
     - 106.5
     - 102.4
     - 117.6
     - 104.8
     - extracted core, schematic front end
   * - Phase margin, unity-feedback reset phase, 2 pF load, column driven by a bench source through the column wire, not the pixel
     - at least 45
     - deg
     - 76.44
     - 62.2
     - 53.77
     - 62.72
     - 74.02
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
     - 317.8
     - 337.8
     - 268.9
     - 285.4
     - 309.6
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
     - 0.00025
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
     - 1.016
     - 0.7057
     - 0.7044
     - 0.6435
     - 1.019
     - extracted core, schematic front end
   * - Settling to 1 mV after a 0.25 V pixel step in the first row after an idle column, SEL low until the row starts
     - at most 1.5
     - us
     - 1.405
     - 0.8126
     - 0.7075
     - 0.7031
     - 1.165
     - extracted core, schematic front end
   * - Largest change of OUT between 2 and 12 us after TX, strobe-period averages, both gains
     - at most 0.25
     - mV
     - 0.1044 to 0.4084
     - 0.02241 to 0.09711
     - 0.004444 to 0.02402
     - 0.003712 to 0.01981
     - 0.01629 to 0.08526
     - extracted core, schematic front end
   * - Phase margin, gain-1 loop, 2 pF load, OUT at VCM, VCM + 0.4 V and VCM + 0.8 V, column driven by a bench source through the column wire, not the pixel
     - at least 55
     - deg
     - 94.39 to 96.19
     - 85.06 to 85.41
     - 82.65 to 83.57
     - 76.68 to 82.9
     - 98.29 to 100.8
     - extracted core, schematic front end
   * - Column current within 2% of its reset-level value down to this column level, column load alone
     - at most 0.65
     - V
     - 0.5173
     - 0.5732
     - 0.394
     - 0.3785
     - 0.5293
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
     - 11.87
     - 1.345
     - 3.249
     - 4.326
     - 11.98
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

Conversion
----------

Each column converts OUT with a single-slope converter and digital CDS. The comparator sums OUT and
a global falling ramp on one gate of its first stage and trips where that gate is back at its
auto-zero level. The counter counts CCLK (100 MHz) down from the reset ramp's start until the
comparator trips, then up from the signal ramp's start, so the result is 4 (Vreset - Vsignal) in
counts of 1.1 V / 1,024 at OUT, 269 uV at the column in gain 4. The
comparator's offset and delay, the op-amp's residual offset and Srst's charge injection are in
both conversions and cancel.

.. list-table::
   :header-rows: 1

   * - Instant in the row
     - Event
   * - 0 to 1.45 us
     - pixel reset, Srst closed, auto-zero (AZ) with the ramp at its start level
   * - 1.45 us
     - AZ opens; the ramp steps 20 counts up so that the first stage clips
   * - 1.55 us
     - Srst opens
   * - 1.6 to 2.24 us
     - reset conversion, 64 counts, counting down
   * - 2.45 us
     - TX pulses for 200 ns
   * - 4.0 to 14.24 us
     - signal conversion, 1,024 counts, counting up
   * - 14.5 us
     - next row; DATA holds the result until the next signal conversion ends

The table gives the conversion's rows at each corner, the worst value where a row is run at
several settings. The DNL and INL come from the model over every code, with the comparator's
delay from block runs at OUT steps of 0, 0.5 and 1.0 V at the corner. The read noise is weighted
by the interval between the two crossings (2.4 us with no signal, 11.7 us at full scale) and
counts the comparator and the quantisation of both conversions.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Gain against Cs/Cf over the count size
     - 0.999
     - 0.9977
     - 0.9977
   * - Result with TX held low (counts)
     - 0
     - 0
     - 6
   * - Delay skew, signal against reset conversion (counts)
     - 0.0325 to 0.0726
     - 0.0614 to 0.0882
     - 0.0016 to 0.007
   * - Fixed-pattern sigma, 20 samples (counts)
     - no value
     - 0.03882
     - 0.006467
   * - Read noise at the column, estimate (uV rms)
     - 270.4
     - 232.4
     - 320.1
   * - DNL, model (counts)
     - 0.00024
     - 0.00013
     - 0.00038
   * - INL, model (counts)
     - 0.02164
     - 0.0086
     - 0.03664
   * - Wrong decisions 1 count from the trip
     - 0 to 0
     - 0 to 0
     - 0 to 0

The supply rows give the result's change against a column without ripple, from the interpolated
comparator edges, worst of four ripple phases at zero and full-scale signal, with 10 mV of ripple.

.. list-table::
   :header-rows: 1

   * - Ripple
     - tt (counts)
   * - VDD, 10 kHz
     - 0.0171 to 0.1037
   * - VDD, 1 MHz
     - 0.1048 to 0.1568
   * - VDDPIX, 10 kHz
     - 1.06 to 4.904
   * - VDDPIX, 1 MHz
     - 4.467 to 8.443

The bench pixel's dark step (see Bench pixel) in counts of the conversion, at a gain of 4:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Dark step (counts)
     - 18
     - 15
     - 57

.. figure:: img/conversion.png

   Result against the column step at each corner: the model's transfer over every code and the transistor conversions of the convert and adc benches. Run of b520395, the extracted core (capacitance only) with the schematic pixel, column load, sampler, latch and comparator, and the co-simulated counter.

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
     - 34.48
     - 31.66
     - 40.71
   * - Slew rate (V/us)
     - 14.1
     - 9.631
     - 20.25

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
     - -38.05
     - -39.19
     - -35.92
   * - VDD, 1 MHz
     - -45.97
     - -46.37
     - -51.67
   * - VDDPIX, 10 kHz
     - -1.827
     - -2.415
     - -1.135
   * - VDDPIX, 1 MHz
     - -3.719
     - -4.926
     - -2.561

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
     - -58.28
     - -59.42
     - -56.15
   * - VDD, 1 MHz
     - -40.06
     - -40.45
     - -45.76
   * - VDDPIX, 10 kHz
     - -22.06
     - -22.65
     - -21.37
   * - VDDPIX, 1 MHz
     - 2.194
     - 0.9874
     - 3.352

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
     - 4.916
     - 4.005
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
     - 0.286
   * - Largest trimmed offset at -40 C (mV)
     - 1.023
   * - Largest trimmed offset at 85 C (mV)
     - 0.725
   * - Offset slope below 27 C, per code (uV/C)
     - 1.50
   * - Offset slope above 27 C, per code (uV/C)
     - 1.53
   * - Mean trim step at 27 C (mV)
     - 0.624

A column with 15 mV of offset before trim, the 5-sigma bound that the trim range is held to,
trims to about k = 24. Starting from the largest offset at 27 C, it
reaches 1 mV after 19 C of cooling or 19 C of warming. Calibrate
again after the die temperature has moved by 15 C since the last calibration.

Loop gain
---------

The loop is broken at the core's OUT port, in the amplify phase (gain 4) and in the reset phase (unity
feedback), each with 2 pF on OUT. The loop bench drives the column from a bench source through the column
wire, not from the selected pixel. With the pixel's source follower on the column, Cs's bottom plate is held
less firmly at the crossover and the margins are lower, most in the reset phase and the gain-1 loop.

.. figure:: img/loop_gain.png

   Loop gain at tt, ss and ff. Run of b520395, extracted core with the schematic sampler.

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

   gm7 and 1/Rz relative to tt, and Rz times gm7, at the corners (left of the line) and the crossings. Run of b520395, extracted core.

Trim DAC
--------

The offset in the loop is V(OUT) - V(VCM) at each forced code k, with the core as a follower at VCM.

.. figure:: img/dac_transfer.png

   Trim DAC transfer at tt, ss and ff. Run of b520395, extracted core.

Row readout
-----------

The channel bench runs the routed column logic as the kit's standard cells, on their own supply
source, through calibration and one row with conversion. Its counter idles in the row, where a
co-simulated copy converts, and counts a 128-cycle burst after it, whose energy a cycle gives the
counter's share of the power.

.. figure:: img/channel_row.png

   One row with conversion after calibration at tt. Run of b520395, the extracted core (capacitance only) with the schematic pixel, column load, sampler, latch and comparator, and the routed column logic on the kit's standard cells.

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
   * - pixel XMSF (nfet_g5v0d10v5)
     - 126.9 (18%)
     - 105.0 (16%)
     - 147.1 (19%)
   * - core nfet_01v8, gate trb, VSS to tra, 2 fingers
     - 131.5 (19%)
     - 114.8 (20%)
     - 146.8 (19%)
   * - core nfet_01v8, gate trb, VSS to trb, 2 fingers
     - 116.4 (15%)
     - 98.0 (14%)
     - 130.3 (15%)
   * - core pfet_01v8, gate INN, trb to xota_tail, 24 fingers
     - 67.0 (5%)
     - 60.4 (5%)
     - 77.0 (5%)
   * - core nfet_01v8, gate tra, OUT to VSS, 24 fingers
     - 67.6 (5%)
     - 58.1 (5%)
     - 75.7 (5%)
   * - colload XMSINK1 to XMSINK5 (nfet_g5v0d10v5)
     - 57.1 (4%)
     - 47.4 (3%)
     - 66.4 (4%)
   * - bench RW4
     - 61.1 (4%)
     - 55.6 (5%)
     - 65.4 (4%)
   * - core pfet_01v8, gate INP, tra to xota_tail, 24 fingers
     - 54.6 (3%)
     - 49.4 (4%)
     - 63.5 (4%)
   * - sampler XMCOLP (pfet_g5v0d10v5)
     - 48.5 (3%)
     - 25.3 (1%)
     - 58.9 (3%)
   * - core nfet_01v8_lvt, gate vbc, tra to xota_nz, 2 fingers
     - 54.4 (3%)
     - 52.2 (4%)
     - 58.1 (3%)
   * - sampled kT/C on Cs and Cf
     - 50.9 (3%)
     - 44.9 (3%)
     - 55.6 (3%)
   * - sampler XMCOLN (nfet_g5v0d10v5) (4kT.gds)
     - 50.1 (3%)
     - 48.4 (3%)
     - 55.0 (3%)
   * - core pfet_01v8, gate vbp, OUT to VDD, 60 fingers
     - 40.3 (2%)
     - 37.6 (2%)
     - 43.6 (2%)
   * - core pfet_01v8, gate vbp, VDD to xota_tail, 12 fingers
     - 34.4 (1%)
     - 29.5 (1%)
     - 37.3 (1%)
   * - bench RVCM
     - 26.1 (1%)
     - 22.6 (1%)
     - 31.6 (1%)
   * - 171 other devices
     - 94.9 (10%)
     - 89.0 (12%)
     - 105.1 (10%)
   * - Read noise, estimate
     - 298.1
     - 259.0
     - 335.9

.. figure:: img/read_noise.png

   The 10 largest shares at tt, ss and ff, an estimate from .noise plus kT/C. Run of b520395, the extracted core (capacitance only) with the schematic pixel, column load, sampler, latch and comparator.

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
     - 0.277
     - 0.117
     - 4.56
     - 2.12
   * - ff
     - 20
     - 0.447
     - 0.185
     - 4.62
     - 2.162

.. figure:: img/trim_offsets.png

   Offsets of the mismatch samples at ss and ff. Run of b520395, extracted core with the schematic sampler and latch and the co-simulated trim logic.

Model against transistors
-------------------------

The model bench replays a transistor readout of the sampler and core at three column steps on the
real-number model, and sweeps the model over a 0.8 V output span. The specification's limit on the
agreement is 2 mV, and the stretch limit on INL is 0.05%.

These figures come from a run of the model bench on b520395, apart from the sign-off
runs above.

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
     - 0.949147
     - 0.078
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

   Model less transistors at each step, and the model's deviation from its end-point line over the span. Run of b520395, model against transistors (extracted core and schematic sampler).

Core layout
-----------

The core (op-amp, bias and trim DAC) is drawn by layout/kaycol_core.tcl in Magic.

.. figure:: img/kaycol_core_layout.png

   Layout of the core as extracted in the run of b520395.

