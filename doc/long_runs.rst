Long runs
=========

These runs are too long for CI. Each is a make target, and its results are kept here as they
came out, misses included, with the command and the commit that made them.

Trim over 100 mismatch samples
------------------------------

`make mismatch` runs the trim bench, with the co-simulated search, over 100 fixed-seed mismatch
samples at ss and at ff:

    signoff sim signoff/kaycol.toml trim --corner ss,ff --samples 100 --out build/mismatch

It was last run on commit af0511d (2026-12-25), in a clean clone after its CI run, on the extracted
core with the schematic sampler (its gain-1 units included, GAIN low), column load and latch, and
took 6 min 12 s on 8 cores. Every sample meets the specification's offset rows at both corners.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss, 100 samples
     - ff, 100 samples
   * - Op-amp offset in the loop after trim (mV)
     - at most 1
     - 0.005 to 0.316
     - 0.003 to 0.435
   * - Trim range less the offset before trim (mV)
     - at least 0
     - 8.49 to 18.37
     - 15.21 to 24.74
   * - Offset before trim, magnitude (mV, printed)
     -
     - 0.018 to 6.85
     - 0.049 to 6.96
   * - Sigma of the offset before trim (mV, printed)
     -
     - 2.66
     - 2.70
   * - Code found
     -
     - -12 to 14
     - -9 to 9

The trim range at ss (15.96 mV on the nominal core) is 6.0 times the sigma of the offset before
trim, and the worst sample keeps 8.5 mV of it unused. The largest trimmed offset, 0.44 mV at ff,
leaves 0.56 mV of the 1 mV limit. The sampler's new devices take their own mismatch draws, so each
seed gives another sample than in the run below.

Earlier run on b38f780
~~~~~~~~~~~~~~~~~~~~~~

This run was made before the clock gate, the gates in the channel bench and the gain-1 units.

It was run on commit b38f780 (2026-12-25), in a clean clone, on the extracted core with the
schematic sampler, column load and latch, and took 7 min 46 s on 8 cores. Every sample meets the
specification's offset rows at both corners.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss, 100 samples
     - ff, 100 samples
   * - Op-amp offset in the loop after trim (mV)
     - at most 1
     - 0.004 to 0.304
     - 0.003 to 0.472
   * - Trim range less the offset before trim (mV)
     - at least 0
     - 8.69 to 17.94
     - 15.61 to 24.37
   * - Offset before trim, magnitude (mV, printed)
     -
     - 0.0005 to 5.18
     - 0.03 to 5.35
   * - Sigma of the offset before trim (mV, printed)
     -
     - 2.34
     - 2.39
   * - Code found
     -
     - -12 to 8
     - -8 to 6

The trim range at ss (15.96 mV on the nominal core) is 6.8 times the sigma of the offset before
trim, and the worst sample keeps 8.7 mV of it unused. The largest trimmed offset, 0.47 mV at ff,
leaves 0.53 mV of the 1 mV limit.

Channel row with the column logic as gates
------------------------------------------

`make power-gates` runs one channel row at tt, after calibration, with the routed column logic as
the kit's standard cells through both conversions, CCLK at 100 MHz in the two windows:

    signoff sim signoff/kaycol.toml channel_gates --corner tt --out build/power_gates

It was run twice on the design of commit 8222fcc, on 8 cores shared with other runs. The first
run, with the same row in the channel bench, stopped at the bench's 30-minute limit. The second,
through `benches/channel_gates.sp` with a 120-minute limit, ended without a result after 46.5
minutes, when ngspice was killed (exit code -9). Neither gave a figure. One row with 1,088 CCLK
cycles on 310 cells is therefore beyond a CI run, and the power row uses the split of the
channel bench's post script: the logic in a row and the counter's energy a cycle from a 128-cycle
burst, both as gates, added to the channel's co-simulated row.
