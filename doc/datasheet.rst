KAYCOL datasheet
================

KAYCOL is one column of a column-parallel CMOS image sensor readout in SKY130. A 4T pixel drives the column
line, a switched-capacitor CDS stage amplifies the difference between its reset and signal levels by 4, and a
6-bit current DAC, set by a successive-approximation search at power-up, trims the op-amp's offset.

This page is written by scripts/datasheet.py on 2026-12-25 from the sign-off runs of
commit 37c51dc on signoff/kaycol.toml, signoff/kaycol_crossings.toml and signoff/kaycol_core.toml.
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
     - 160.4
     - 
     - 
     - extracted core, schematic front end
   * - Settling to 1 mV after a 0.25 V pixel step
     - at most 1.5
     - us
     - 0.9438
     - 1.051
     - 0.8505
     - extracted core, schematic front end
   * - Phase margin, gain-4 loop, 2 pF load
     - at least 55
     - deg
     - 106.7
     - 112.7
     - 104.7
     - extracted core, schematic front end
   * - Phase margin, unity-feedback reset phase, 2 pF load
     - at least 45
     - deg
     - 67.34
     - 75.97
     - 61.02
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
     - 302.2
     - 262.4
     - 340.6
     - extracted core, schematic front end
   * - Op-amp offset in the loop after trim
     - at most 1
     - mV
     - 
     - 0.01084 to 0.2557
     - 0.003114 to 0.4162
     - extracted core, schematic front end
   * - Trim range less the offset before trim
     - at least 0
     - mV
     - 
     - 11.16 to 16.6
     - 18.04 to 23.26
     - extracted core, schematic front end
   * - Op-amp offset in the loop before trim (printed) (stretch)
     - printed
     - mV
     - 
     - 0.1537 to 4.79
     - 0.1102 to 4.919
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
     - 0.08
     - 0.0169
     - 0.2064
     - extracted core, schematic front end
   * - INL over a 0.8 V output span, on the model (stretch)
     - at most 0.05
     - %
     - 0.00351
     - 0.0021
     - 0.00534
     - extracted core, schematic front end
   * - Gain mismatch, sigma over mean (stretch)
     - at most 0.001
     - 
     - 
     - 0.0003101
     - 0.0003142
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
     - 2.647
     - 2.701
     - extracted core, schematic front end
   * - Model CDS gain at the 0.25 V step
     - at least 3.96, at most 4.04
     - 
     - 3.993
     - 3.993
     - 3.991
     - extracted core, schematic front end
   * - Trim logic power through a row, clock gated
     - at most 5
     - uW
     - 0.1411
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
     - 6.652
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
     - 3.99
     - 3.992
     - 3.992
     - 3.99
     - extracted core, schematic front end
   * - Settling to 1 mV after a 0.25 V pixel step
     - at most 1.5
     - us
     - 1.205
     - 0.8506
     - 0.8028
     - 0.7616
     - 1.204
     - extracted core, schematic front end
   * - Phase margin, gain-4 loop, 2 pF load
     - at least 55
     - deg
     - 112.5
     - 107.1
     - 103
     - 118.5
     - 105.4
     - extracted core, schematic front end
   * - Phase margin, unity-feedback reset phase, 2 pF load
     - at least 45
     - deg
     - 77.53
     - 63.01
     - 54.25
     - 63.26
     - 75.06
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
     - 322.5
     - 342.7
     - 272.4
     - 289.5
     - 314.2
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
     - 11.96
     - extracted core, schematic front end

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

Loop gain
---------

The loop is broken at the core's OUT port, in the amplify phase (gain 4) and in the reset phase (unity
feedback), each with 2 pF on OUT.

.. figure:: img/loop_gain.png

   Loop gain at tt, ss and ff. Run of commit 37c51dc, extracted core with the schematic sampler.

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

   gm7 and 1/Rz relative to tt, and Rz times gm7, at the corners (left of the line) and the crossings. Run of commit 37c51dc, extracted core.

Trim DAC
--------

The offset in the loop is V(OUT) - V(VCM) at each forced code k, with the core as a follower at VCM.

.. figure:: img/dac_transfer.png

   Trim DAC transfer at tt, ss and ff. Run of commit 37c51dc, extracted core.

Row readout
-----------

The channel bench runs the routed trim logic as the kit's standard cells, on their own supply
source, through calibration and the row.

.. figure:: img/channel_row.png

   One row after calibration at tt. Run of commit 37c51dc, the extracted core (capacitance only) with the schematic pixel, column load, sampler and latch, and the routed trim logic on the kit's standard cells.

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
     - 132.9 (19%)
     - 116.4 (20%)
     - 148.0 (19%)
   * - pixel XMSF (nfet_g5v0d10v5)
     - 127.1 (18%)
     - 105.2 (16%)
     - 147.3 (19%)
   * - core nfet_01v8, gate trb, VSS to trb, 2 fingers
     - 117.0 (15%)
     - 98.6 (14%)
     - 130.7 (15%)
   * - core nfet_01v8, gate tra, OUT to VSS, 24 fingers
     - 70.2 (5%)
     - 60.8 (5%)
     - 78.3 (5%)
   * - core pfet_01v8, gate INN, trb to xota_tail, 24 fingers
     - 67.8 (5%)
     - 61.4 (5%)
     - 77.7 (5%)
   * - colload XMSINK1 to XMSINK5 (nfet_g5v0d10v5)
     - 63.3 (4%)
     - 54.3 (4%)
     - 72.1 (4%)
   * - bench RW4
     - 62.2 (4%)
     - 56.6 (5%)
     - 66.5 (4%)
   * - core pfet_01v8, gate INP, tra to xota_tail, 24 fingers
     - 55.0 (3%)
     - 50.0 (4%)
     - 63.7 (4%)
   * - sampler XMCOLP (pfet_g5v0d10v5)
     - 49.1 (3%)
     - 25.5 (1%)
     - 59.6 (3%)
   * - core nfet_01v8_lvt, gate vbc, tra to xota_nz, 2 fingers
     - 55.7 (3%)
     - 53.7 (4%)
     - 59.3 (3%)
   * - sampler XMCOLN (nfet_g5v0d10v5) (4kT.gds)
     - 51.1 (3%)
     - 49.3 (4%)
     - 55.9 (3%)
   * - sampled kT/C on Cs and Cf
     - 50.9 (3%)
     - 44.9 (3%)
     - 55.6 (3%)
   * - core pfet_01v8, gate vbp, OUT to VDD, 60 fingers
     - 41.9 (2%)
     - 39.4 (2%)
     - 45.1 (2%)
   * - core pfet_01v8, gate vbp, VDD to xota_tail, 12 fingers
     - 35.4 (1%)
     - 30.5 (1%)
     - 38.4 (1%)
   * - bench RVCM
     - 27.7 (1%)
     - 23.9 (1%)
     - 33.4 (1%)
   * - 133 other devices
     - 94.4 (10%)
     - 86.0 (11%)
     - 107.6 (10%)
   * - Read noise, estimate
     - 302.2
     - 262.4
     - 340.6

.. figure:: img/read_noise.png

   The 10 largest shares at tt, ss and ff, an estimate from .noise plus kT/C. Run of commit 37c51dc, the extracted core (capacitance only) with the schematic pixel, column load, sampler and latch.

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
     - 0.256
     - 0.158
     - 4.79
     - 2.647
   * - ff
     - 20
     - 0.416
     - 0.165
     - 4.92
     - 2.701

.. figure:: img/trim_offsets.png

   Offsets of the mismatch samples at ss and ff. Run of commit 37c51dc, extracted core with the schematic sampler and latch and the co-simulated trim logic.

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
     - 0.549886
     - 0.080
   * - tt
     - 150
     - 0.949225
     - 0.949152
     - 0.073
   * - tt
     - 250
     - 1.348497
     - 1.348420
     - 0.077
   * - ss
     - 50
     - 0.549964
     - 0.549976
     - -0.012
   * - ss
     - 150
     - 0.949319
     - 0.949334
     - -0.015
   * - ss
     - 250
     - 1.348671
     - 1.348688
     - -0.017
   * - ff
     - 50
     - 0.549940
     - 0.549733
     - 0.207
   * - ff
     - 150
     - 0.949083
     - 0.948877
     - 0.206
   * - ff
     - 250
     - 1.348254
     - 1.348049
     - 0.205

.. list-table::
   :header-rows: 1

   * - Corner
     - Agreement (mV)
     - Model gain at 0.25 V
     - INL over 0.8 V (%)
   * - tt
     - 0.0800
     - 3.99251
     - 0.00351
   * - ss
     - 0.0169
     - 3.99346
     - 0.00210
   * - ff
     - 0.2064
     - 3.99135
     - 0.00534

.. figure:: img/model_agreement.png

   Model less transistors at each step, and the model's deviation from its end-point line over the span. Run of commit 37c51dc, model against transistors (extracted core and schematic sampler).

Core layout
-----------

The core (op-amp, bias and trim DAC) is drawn by layout/kaycol_core.tcl in Magic.

.. figure:: img/kaycol_core_layout.png

   Layout of the core as extracted in the run of commit 37c51dc.

