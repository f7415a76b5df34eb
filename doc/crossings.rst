Crossing corners
================

The four signed-off corners pair slow transistors with slow passives and fast
transistors with fast passives, at the temperature and supply that hurt each
most. The specification's ranges also allow the crossings below, and each
block's shortest bench runs there once, outside CI, with ``make crossings``
(configuration crossings/crossings.toml). The slow and cold crossing is
ss_cold itself.

.. list-table::
   :header-rows: 1

   * - Name
     - Transistors
     - Passives
     - VDD
     - Temperature
   * - ff_hot_low
     - ff
     - bcs
     - 1.08 V
     - 125 C
   * - ss_bcs
     - ss
     - bcs
     - 1.08 V
     - 125 C
   * - ff_wcs
     - ff
     - wcs
     - 1.32 V
     - -40 C

Results
-------

Every figure below comes from the run of ``make crossings`` on the work tree
of commit 5bdf657, with the schematics of the blocks and the drawn latch
extracted. That circuit held the top-plate short about 3 ns longer (PHI1S
from a 100 um delay resistor) and drove PHI3 at full strength, and it
predates the clearing window (PHI4 and the output equaliser), the 1 um latch
precharge and MODE100. None of the crossings has been run again on the
shipped circuit. Of the figures below only alpha_gain at ff_hot_low is also
a row, alpha_gain_hot_low, which read 3.65 in the clean-clone CI of commit
c32825a.

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - Limit
     - ff_hot_low
     - ss_bcs
     - ff_wcs
   * - phi1_first (clkgen)
     - 0.15 ns or more
     - 0.43
     - 0.57
     - 0.25
   * - no_overlap (clkgen)
     - 0 ns or more
     - 0.30
     - 0.52
     - 0.22
   * - short_window (clkgen)
     - 1.5 ns or more
     - 3.43
     - 3.64
     - 5.05
   * - latch_window (clkgen)
     - 3.5 ns or more
     - 16.1
     - 15.4
     - 15.3
   * - strobe_width (clkgen)
     - 3.5 ns or more
     - 5.95
     - 5.28
     - 5.28
   * - gate_margin (switches)
     - 0.9 or more
     - 0.911
     - 0.911
     - 0.930
   * - switch_tau (switches)
     - 0.5 ns or less
     - 0.64, missed
     - 0.66, missed
     - 0.71, missed
   * - switch_settle (switches)
     - 10 uV or less
     - 1.4e-6
     - 6.9e-6
     - 1.2e-6
   * - switch_stress (switches)
     - 1.6 V or less
     - 1.32
     - 1.36
     - 1.52
   * - switch_tau_spread (switches)
     - 10 % or less
     - 0.11
     - 0.14
     - 0.05
   * - preamp_pm (stability)
     - 60 deg or more
     - 94.2
     - 93.1
     - 86.6
   * - preamp_cm_pm (stability)
     - 60 deg or more
     - 138
     - 138
     - 116
   * - alpha (preamp)
     - 0.85 or more
     - 0.893
     - 0.901
     - 0.916
   * - alpha_gain (preamp)
     - 5 or more
     - 3.67, missed
     - 4.84, missed
     - 7.43
   * - overdrive_settled (preamp)
     - 90 % or more
     - 94.7
     - 92.4
     - 91.7
   * - latch_delay (latch)
     - 3 ns or less
     - 1.46
     - 2.02
     - 0.76
   * - latch_zero (latch)
     - 1
     - 1
     - 1
     - 1
   * - memory (memory)
     - 100 uV or less
     - 49
     - 316, missed
     - 8

Misses
------

switch_tau misses at every corner, as it does at the signed-off ones: the
100 Ohm port alone with its 5.6 pF gives 0.56 ns. The row stays listed, and
switch_settle, which is what the time constant guards, is met everywhere.

alpha_gain falls to 3.67 with fast transistors at 125 C and 1.08 V, and to
4.84 with slow transistors and bcs passives at 125 C. The rppd loads are at
their low end in both, and the pair runs hot. The first case is kept as the row
alpha_gain_hot_low on ff_cold with temp = 125 and vdd = 1.08, and is listed in
signoff/pending with its figure. The second cannot be expressed on a
signed-off corner, because the passives' corner is not a parameter of the
row, and is listed in signoff/pending under the same row.

The memory of the last sample reaches 316 uV with slow transistors and bcs
passives at 125 C. The top-plate short is timed by an rppd and a MIM
capacitor, which are at their low end there, so it ends 1.9 ns sooner after
the input lines rise than at ss_hot (3.64 against 5.50 ns) while the slow phi1
loop still needs the time. The memory row is met at the four signed-off
corners of the shipped circuit, so it is not in signoff/pending, and this
crossing has not been measured with the clearing window. A short timed from
the clock's half period, or from the same kind of devices as the loop, would
follow the loop better.

None of these blocks is mended yet.
