Memory of the last sample at ss_hot
===================================

The ``memory`` row limits the threshold's memory of a +/-34 mV sample to
100 uV at VIN. The bench runs the whole channel through -34, +24, +34, +24,
+34, +25 mV (and the mirror for the -24 mV slice) and compares the overdrive of
the +24 mV slice for +24 mV after -34 mV with +24 mV after +34 mV, calibrated by
the 1 mV step. Every overdrive is read 0.25 ns before the PHI3 edge of its own
cycle, as the thresholds bench reads it. All figures below are from the
schematic unless they say extracted, in runs of ``signoff sim
signoff/seavane.toml memory`` or of copies of its run deck with more nodes
saved, which the project does not keep.

First attempts
--------------

Four changes were made before the mechanism was known, each judged at a fixed
time 3 ns after CLK fell, which at ss_hot lies 3 ns ahead of PHI3:

1. A seventh tail unit, for more gm in the loop: 727 uV (p3) and 889 uV (m3),
   against 707 and 850 uV before.
2. PHI1S shortened (rppd of the delay from 52 um to 40 um): 678 and 874 uV.
3. A top-plate short of 16 um: no change.
4. A short of the preamplifier outputs on PHI1S as well: worse at every corner
   (94 uV at tt, 1029 uV at ss_hot).

Read at PHI3, the channel as it stood then gave 448 uV (p3) and 523 uV (m3).

Analysis
--------

The decomposition below compares, for the two histories, the nodes when PHI1
falls at ss_hot. A is the sample after the opposite extreme (-34 mV before
+24 mV, or +34 mV before -24 mV), B the sample after the same extreme. The
columns give A less B, in mV.

.. list-table::
   :header-rows: 1

   * - Node at PHI1 falling
     - +24 mV slice
     - -24 mV slice
   * - input pin, VINP less VINN, against its source
     - -0.096
     - +0.116
   * - bottom plates against the pin
     - -0.022
     - +0.029
   * - top plates, TOPP less TOPN
     - +0.315
     - -0.367
   * - preamplifier outputs
     - -0.637
     - +0.686
   * - top plates when PHI1S fell
     - +2.60
     - -2.93

The top plates carry 80 percent of the memory (0.315 mV / alpha = 0.34 mV of
the 0.45 mV at VIN) and the pin the rest. The top plates left the short with
2.6 to 2.9 mV of the last sample, and the phi1 loop removed it with a time
constant of 2.4 ns in the 4.8 ns that followed. The short did not clear them,
for two reasons seen in the waveforms:

* When the short and the input lines turn on, each slice's top plates move by
  the last residue, alpha times (threshold less last input), up to 53 mV. The
  seven slices push that charge through their bottom plates into the shared
  100 Ohm pins, so the pin swings by about 20 mV one way after -34 mV and by
  about 6 mV the other way after +34 mV, and it settles with a time constant
  near 0.8 ns. A 4 um short (about 2 kOhm at ss_hot, where its gates see only
  0.43 V) let the top plates follow the pin's slope, so they still held 1.2 to
  2 mV when PHI1S fell 4 ns after the input lines rose.
* PHI1S lasted 4.0 ns at ss_hot, which ended it while the pin was still
  settling. A longer short alone (delay resistor 52 um to 70 um) brought the
  memory to 349 and 384 uV, and the short four times wider to 230 and 216 uV.

The common mode of the top plates still rises by 17 mV from the fourth to the
eighth cycle at ss_hot, so the +24 mV slice's histories differ in common mode
as well. That part is start-up, not memory, and it is small beside the
differential residue above.

Attempts after the analysis
---------------------------

5. Longer phase 1 and a longer, wider short. A rising-edge delay on CLK's
   falling edge held PHI1 about 1.3 ns longer, PHI1S lasted until the pin had
   settled (delay resistor 90 um), and the short became 16 um PMOS and 4 um
   NMOS. Memory 62 and 61 uV at ss_hot, 10 uV or less elsewhere. The cost was
   PHI3: it stayed high only 3.1 ns at ss_cold before CLK rose, because the
   RC delays are longest there.
6. Short and feedback started at CLK rising, while the reference lines were
   still on, so that the last residue would flow into the idle reference pins.
   Worse: 757 and 801 uV at ss_hot. The reference lines turned off before the
   short had cleared the top plates, and the bottom plates, floating for the
   non-overlap gap, followed the top plates by up to 80 mV, which then reached
   the input pins.
7. Attempt 5 with the extension made by two slow inverters in place of the RC
   delay, PHI1S from a 100 um delay resistor, and the 16 um short. Memory
   5 uV at tt, 70 and 61 uV at ss_hot, 13 uV at ss_cold (schematic), and
   87 uV at ss_hot with the drawn slice and latch extracted. PHI3 stays high
   3.7 ns or more at every corner.
8. The same circuit with PHI1S from an 80 um delay resistor. Attempt 7 had
   met this row, but in the clean-clone CI run its threshold rows failed at
   ss_hot and ss_cold: its short ended 3.4 ns before PHI1 fell at ss_hot,
   where it had ended 4.8 ns before, and the loop stored less of the
   preamplifier's own offset. With 10 mV planted at one input gate, 3.2 mV
   reached the threshold at ss_hot against 1.9 mV before, and the 20 samples
   scattered by 1.0 to 1.4 mV sigma at ss_hot and 0.8 to 1.2 mV at ss_cold, so
   mean plus or minus 3 sigma passed 4 mV on several slices. With 80 um the
   planted 10 mV still left 2.5 mV, and the memory rose to 241 uV at ss_hot.
9. PHI1S back to its first delay (52 um of rppd), keeping the 16 um short,
   the longer phase 1, the later PHI3 and the moved CLKO. This is the circuit
   as built. The memory is 467 uV (+24 mV slice) and 519 uV (-24 mV slice) at
   ss_hot, 115 uV at ss_cold, 60 uV at tt and 6 uV at ff_cold, with the drawn
   slice and latch extracted, against 850 uV at ss_hot for the first circuit
   read 3 ns after CLK fell.

Later the latch input pair was narrowed from 40 to 20 um a side, a change
made for the overdrive's settling and not counted as an attempt here. The
memory at ss_hot is then 507 uV (+24 mV slice) and 454 uV (-24 mV slice),
``signoff sim`` of the memory bench with the drawn slice and latch
extracted. The clean-clone CI of commit b264f20, with that pair, gives
507 uV at ss_hot, 135 uV at ss_cold, 83 uV at tt and 39 uV at ff_cold.

The row stays unmet at ss_hot and ss_cold, listed with its figures. Its best figure at ss_hot, 61 uV,
came with attempt 7, which the threshold rows do not allow. Both can hold only
with about 1.5 ns more of phase 1 at ss_hot or a loop faster by a third. The
first would cut PHI3's time before CLK rises below 3.5 ns at ss_cold, where
the RC delays are longest. The second needs more tail current or more gm per
unit of top-plate capacitance, and the power limit leaves about 0.15 mW, one
more tail unit in each slice.

Phase 1 from a fixed state
--------------------------

The attempts above tuned phase 1 and traded memory against stored offset.
The ones below change where the last sample is removed: the array and the
preamplifier are cleared late in phase 2, after the latch has decided and
while the bottom plates still sit on the reference lines. Every figure is
from ``signoff sim`` of the memory bench at ss_hot, or from a copy of its run
deck with more nodes saved (the schematic +24 mV slice and latch where the
figure says schematic, since the drawn ones had not followed the change yet).

Where the last sample sits
~~~~~~~~~~~~~~~~~~~~~~~~~~

The memory deck of the signed-off channel (commit 3c02622, drawn +24 mV slice
and latches extracted, 507 uV on the +24 mV slice and 454 uV on the -24 mV
slice) was rerun with the outputs, top plates, pins, pgate and tail saved. The
table gives the cycle after the opposite extreme less the cycle after the same
extreme, in mV, for the -24 mV slice (cycles after +34 and -34 mV).

.. list-table::
   :header-rows: 1

   * - A less B, mV
     - PHI1 rising
     - PHI1S falling
     - PHI1 falling
     - 0.25 ns before PHI3
   * - preamplifier outputs
     - +360.4
     - +1.57
     - +0.59
     - +2.69
   * - top plates
     - -64.2
     - -1.61
     - -0.33
     - -0.41
   * - shared pins
     - 0.00
     - +0.38
     - +0.10
     - 0.00
   * - pgate
     - +1.86
     - -0.81
     - -0.67
     - -0.63
   * - tail
     - -1.98
     - -0.78
     - -0.65
     - -0.58

The top plates carry most of the 0.45 mV: 0.33 mV when PHI1 falls, 0.41 mV
at the strobe, which is 0.45 mV at VIN through alpha. The pins carry the rest
(0.10 mV when PHI1 falls, which reaches the top plates through the bottom
plates before PHI1D falls). The outputs differ by 360 mV when PHI1 rises
because they still hold the last decision: the latch's kickback drives them
apart by about 290 mV while PHI3 is high, and the pair's gate-drain and
neutralisation capacitances couple 0.21 of that swing back onto the top
plates. On the +24 mV slice the same deck shows the top plates' common mode
17 to 27 mV apart between its two compared cycles (the fifth and seventh),
which is the common-mode loop still settling from power-up, not memory.

Trials of the clearing window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

10. A window from PHI3 plus an RC delay to just before PHI2D falls, with a
    4 um PMOS across the outputs and the top-plate short driven on it:
    273 uV (+24 mV slice) and 199 uV (-24 mV slice), schematic. The
    waveforms showed two faults. The PMOS was off, because the latch's
    kickback holds the outputs near 0.5 V while PHI3 is high, where a PMOS
    with its body at VDD has no overdrive at ss_hot. The top-plate short
    did not conduct until PHI3 fell, because its PHI1SB line was now driven
    by a 0.8 um inverter and fell over 1 ns against about 300 fF.
11. An NMOS equaliser, the short line driven by a NOR gate, PHI3 ending as
    CLK rises and PHI2D held until the window ends: 117 and 83 uV; with the
    stimulus delayed by 200 ns, 79 uV on both slices. The outputs still
    differed by 8.4 mV when the equaliser opened, because the top plates
    were 1.05 mV apart and the preamplifier amplified them again, as U7 of
    the design review predicts.
12. The window held into phase 1 (until PHI1 has risen) and the reference
    lines released at their old time: 346 and 283 uV. The latch's reset was
    the new source. Its 0.5 um precharge devices raised the low output
    over 4 ns, so its pair's drains rose one after the other and kicked the
    preamplifier outputs by 7 mV after the equaliser had opened. The top
    plates then held 1.2 mV when PHI1S fell.
13. The same with 2 um precharge devices: 218 and 149 uV. The top plates
    were still 13.8 mV apart when the reference lines fell, the floating
    bottom plates took that difference, and the pins saw 7.6 mV of it when
    the input lines closed (U8).
14. PHI3 ending as CLK rises, an 8 um equaliser and the window opening
    2.3 ns after PHI3: 104 and 66 uV. The top plates were 5.9 mV apart when
    the reference lines fell.
15. The reference lines held about 0.8 ns past the end of PHI3: 65 and
    37 uV (the +24 mV slice still with its power-up residue). A nominal
    thresholds run at ss_hot with this circuit ran more than five times as
    long as before. The cause was the equaliser itself: a single NMOS across
    the outputs sits at zero drain-source voltage through phase 1, and a
    60 ns run of the thresholds deck took 149,000 solver iterations with it,
    30,000 with it held off, and 5,000 without it or with the same device
    from each output to ground.
16. The equaliser split in two 12 um halves that meet at a node held at VDD
    while the window is closed: 18 and 2 uV at ss_hot. The 60 ns run took
    3,400 iterations, and the whole nominal thresholds run at ss_hot
    6.5 minutes against 8 minutes for the circuit before the change.
17. The strobe ending one slow gate pair later and the reference lines'
    hold made from two L = 0.4 um inverters, which keeps the strobe_width
    row at ss_cold (3.63 ns) and phase 1 starting as before (2.14 ns after
    CLK at ss_hot), and the latch's precharge at 1 um, which keeps the
    latch_zero row (2.91 ns at ss_hot, schematic): 16 and 16 uV at ss_hot,
    6.0 uV at tt, 10.5 uV at ss_cold and 32.4 uV at ff_cold (the worse of
    the two slices, schematic, benches started in phase 1, a start that was
    not kept).
    The nominal thresholds at ss_hot stayed at +/-0.125 mV on every slice,
    as before the change, so nothing moved outward (U1).

The common-mode history of U11 (top plates about 3 mV and pgate 1.3 mV apart)
is mostly the power-up residue of the +24 mV slice's compared cycles. With the
circuit of trial 11 and the stimulus delayed by 200 ns, pgate differs by 0.05
to 0.08 mV between the histories at PHI1 falling, and the two slices'
memories agree (79 uV each).
