Design notes
============

Each entry records a design failure met while building the channel: what
failed, its cause and the fix. Figures come from schematic simulations of the
named bench and corner.

Preamplifier
------------

alpha times gain below 5 with plain rppd loads
   At ss_hot no pair width, length or load gave more than 4.4 to 4.9 from VIN
   to the latch input. The pair runs at gm/Id near 18 at 125 C and has an Early
   voltage near 0.7 V at the 0.3 V drain-source voltage left at ss_cold, and the
   ss_cold headroom caps the load drop near 0.4 V. A PMOS mirror now draws 20 uA
   of each side's 33 uA, so the rppd load is 28 kOhm for a 0.36 V drop at tt.
   alpha times gain was then 5.8 at ss_hot (``preamp`` bench). With the later
   changes to the preamplifier and the latch it is 5.24 at ss_hot in the CI of
   b264f20.

alpha of 0.848 at ff_cold
   The pair's gate-drain overlap, multiplied by a gain of 8, loaded the top
   plate on top of the smaller cap_bcs units. Each input now also drives a
   half-width NMOS whose drain and source sit on the opposite output, so its
   overlap cancels most of the Miller charge. alpha was then 0.91 or more at
   every corner, and is 0.898 at ff_cold in the CI of b264f20.

The series resistor does not set the phi1 loop's speed
   The phase margin stayed near 90 degrees for any series rppd from 2 to
   8 kOhm, and halving 4 kOhm raised the ss_hot crossover only from 62 to
   71 MHz while it needed a 40 um switch. The loop's speed is set by gm over the
   top-plate capacitance. 4 kOhm was kept. The memory of the last sample is
   removed by the PHI1S short instead.

The phi1 loop cannot be broken at a top plate
   The loop closes inside the preamplifier, where the series rppd and the gate
   share the input node. The ``stability`` bench uses Tian's method with the
   probe between the outputs and the preamplifier's internal feedback nodes.

Supply current of a block cannot come from the operating point
   In ``.op`` the latch sits metastable and draws crowbar current. Currents are
   taken from transients or from a block's own supply source.

Tail mirror ran 7 to 17 percent high
   With L = 1 um bias units in weak inversion, drain-induced barrier lowering
   raised the tail current. The unit is now W = 4 um, L = 2 um.

Memory of 150 uV at tt and 366 uV at ss_cold, from start-up
   The top plates start at 0 V, and their only common-mode path in phase 1
   was the 28 kOhm loads, about 22 ns while PHI1 is high. Their common mode
   still rose by 25 to 40 mV a cycle in the conversions that the ``memory``
   bench compares. Common-mode feedback now acts in phase 1: the bleed's gates
   are tied to the tail node while PHI1 is high, so a high top common mode cuts
   the bleed and pulls the outputs down. The bleed's own reference branch was
   removed, which saves 10 uA a slice. The memory fell to 20 uV at tt and
   52 uV at ss_cold, and stayed at 850 uV at ss_hot.

Memory of 450 to 520 uV at ss_hot, read at PHI3
   The last sample's residue on the top plates reached the shared input pins
   when the short and the input lines turned on, and the pins were still
   settling when a 4 ns PHI1S ended. A 4 um short, about 2 kOhm at ss_hot, let
   the top plates follow the pins. The short is now 16 um PMOS and 4 um NMOS,
   and PHI1 ends after CLK falls through two slow inverters of the phase
   generator. A PHI1S that lasted until the pins had settled (52 kOhm and
   100 fF) brought the memory to 5 uV at tt and 70 uV at ss_hot
   (schematic), but it broke the threshold rows, as the next note shows. The
   analysis and the attempts are in doc/attempts/memory.rst.

Threshold sigma of 1.0 to 1.4 mV at ss_hot with the longest short
   A short that ends 3.4 ns before PHI1 falls at ss_hot leaves the loop too
   little time to store the preamplifier's own offset. With 10 mV planted at
   one input gate, 3.2 mV reached the threshold at ss_hot against 1.9 mV
   before (nominal staircase runs of the channel, schematic). In the
   clean-clone CI run of commit da12a32 the 20 samples scattered by 1.0 to
   1.4 mV sigma at ss_hot and 0.8 to 1.2 mV at ss_cold, so mean plus or minus
   3 sigma passed 4 mV on five slices at ss_hot and one at ss_cold. PHI1S is
   back to 27 kOhm and 100 fF, and the memory row misses at ss_hot and
   ss_cold again (519 and 115 uV, drawn slice and latch extracted). With it,
   20 samples at ss_hot (``signoff sim`` of the thresholds bench, drawn slice
   and latches extracted) scatter by 0.58 to 0.91 mV sigma, every sample
   gives a threshold, and the worst mean plus or minus 3 sigma is +3.39 mV
   (-24 mV slice), against +4.66 mV with the longer short; with the latch
   pair at 20 um it is +3.18 mV (-24 mV slice, same bench and corner). At ss_cold 18
   of 20 samples gave a worst of +2.38 mV; the other two stopped in the
   solver (see "Timestep too small at ff_cold" below). doc/attempts/memory.rst has the
   trade.

Latch output read before it had resolved
   In the same run three samples at ss_hot gave no threshold: T read 0.64 to
   0.97 V at the decision's read time, 0.5 ns before CLK rose. The longer
   phase 1 and the later PHI3 leave a decision near the threshold less time
   before CLK rises at ss_hot. The measurement now reads T in the next
   cycle's sampling half, near the time CLKO registers it.

Phase generator and bootstrapped lines
--------------------------------------

CLKO rose before the latch had room
   With phase 1 longer, PHI3 rose later, and CLKO, which followed PHI1's start,
   left less than 3.5 ns for the decision at the slow corners. CLKO now rises
   as PHI1 falls, near the middle of the interval in which T holds a
   sample's decision, and the encoder's code appears in the second half of
   the next cycle. The clkgen bench prints the window (clko_lead_ns, 13.6 ns
   or more in the CI of b264f20) and the time PHI3 stays high before the latch resets
   (phi3_width_ns, row strobe_width).

Gate margin 0.855
   A 1.5 pF bootstrap capacitor was too small for the line load and was not
   fully recharged at ss_hot (36 mV short). It is now 3.2 pF with wider
   recharge devices, and the margin is 0.915 or more at every corner
   (``switches`` bench).

Charge drawn from the pin at turn-off
   The bottom-plate pull-down turned on while the pin switch still tied the
   bottom plate to the pin, so 0.27 pC a cycle came from the pin. A release
   driver now delays the pull-down on both edges.

Charge lost in the turn-off fight
   The PMOS that connects the capacitor to the line fought the discharge path
   for 0.27 pC a line. Narrowing it from 6 to 4 um brought the boost power from
   0.157 to 0.11 mW at tt.

Bottom plate pulled below ground at turn-on
   The bottom plate reached -0.3 V, which put 1.6 V across a gate. The
   pull-down now holds it until the line has started to rise, and the line is
   precharged from VDD.

Bootstrap bottom plate below ground at turn-off
   The note above once claimed about 50 mV of undershoot. The ``switches``
   bench (undershoot_v, schematic, clean-clone CI of commit c32825a) shows the
   bootstrap capacitor's bottom plate at -0.26 to -0.27 V at tt, ss_hot and
   ff_cold and -0.34 V at ss_cold, at turn-off: the line falls through 1.0 V
   0.36 ns before the release driver turns the bottom-plate pull-down on, and
   the plate floats meanwhile. The n+ regions on that node (XM2 and XM4
   drains, XM6 and XM7 sources) are then forward-biased into the substrate for
   about 0.2 ns. The array plates themselves never go below VSS (lowest
   +0.21 V at ff_cold). This is not mended yet.

Devices beyond 1.6 V across gate and bulk or a junction
   The switches bench takes all six pairs of the kit's list (VGS, VGD, VDS,
   VGB, VDB and VSB) into stress_v, row switch_stress. It took the first
   three before and read 1.52 V at ff_cold while 72 pairs reached 1.98 V.
   Over an inverted channel the oxide sees VGS and VGD, so a gate more than
   1.6 V above its bulk counts as those at instants when both clear the
   kit's highest threshold (ss, -40 C, 0.57 V and 0.135 V per volt of body
   bias) by 0.1 V. This covers the array switches and XM4 and XM6 of each
   line while the line is high.

   The drain of XM8 and the source of XM11 are n+ on the line and reach
   1.98 V to the substrate at ff_cold, so the row switch_stress is missed and
   listed. A thick-oxide device does not help, because the kit's sg13_hv
   models also limit VDB and VSB to 1.6 V, and a cascode cannot move a
   junction that sits on the line. Both were moved into an isolated p-well
   in each line (the kit's isolbox, nBuLay under an NWell ring on VDD) tied
   to MID, which brought their junctions to 1.34 V. That circuit is not
   kept: with it the first 100 ns of a nominal thresholds run at ss_hot took
   24,000 solver iterations against 6,300 without it, and the memory run at
   ss_cold found no operating point.

   The n-wells of XM1, XM3 and XM5 sit on TOP and reach 1.98 V above the
   substrate at ff_cold (clean-clone CI of commit c32825a). They are not
   mended. The kit lists no limit for a well to the substrate, and a line that
   meets gate_margin at a 0.767 V pin and 1.32 V rises to at least 1.96 V
   through a PMOS whose well is as high. An sg13_hv_pmos is drawn in the same
   NWell and would not change this.

PHI1 opened only 0.14 ns ahead of the input lines at ff_cold
   Faster turn-off of the lines ate the gap. Two inverters of L = 0.4 um in the
   PHI1D chain restored it to 0.24 ns.

Operating point fails at ss_cold
   The phase generator and the bootstrapped lines have no convergent operating
   point at ss_cold with VDD applied at once, so every transient bench ramps
   VDD from zero in 1 ns. Without a node shunt, ngspice fell back to its
   transient operating point at ss_cold in every bench that runs the phase
   generator (clkgen, switches, thresholds, cm, memory, ramp, ramp100, the
   model's decks and the drawn slice's own bench, in the clean-clone CI of
   commit c32825a). With the 1 pS shunt on every node that both
   configurations now set (CI time, below), the clean-clone CI of commit
   aab212d found every bench's operating point without the fallback. A start
   in phase 1 at full supply (CLK held high until its first fall, every node
   shunted with 1 TOhm, T0 to T6 set low) converged without the fallback and
   left the nominal thresholds at tt and ss_cold where they were, but with the
   clearing window in place the first 100 ns of a nominal thresholds run at
   ss_hot took 47,000 solver iterations against 6,300 from the ramped start,
   so the ramped start is kept. No thresholds run from two starts has been
   compared on the final circuit.

PHI3 delay spreads from 2.7 to 5.0 ns
   The rppd and MIM spread alone is -20 to +23 percent, and the detecting
   inverter is slow at ss_cold. A two-stage RC and an NMOS-heavy detector were
   both worse. The single stage is kept, because the latch window stayed at
   5.1 ns or more at every corner with CLKO of that time (``clkgen`` bench,
   clko_lead_ns). CLKO now rises as PHI1 falls, and the window is 13.6 ns or
   more in the CI of b264f20.

Latch
-----

Hysteresis of more than 1 mV
   The SR stage was driven straight from the regenerating nodes, so the held
   state loaded them unequally and +/-1 mV always gave T = 1. Inverters now
   buffer the regenerating nodes, and the hysteresis is below 0.1 mV
   (``latch`` bench).

Offset above 10 mV with the strobe switch above the pair
   Moving the strobe switch above the input pair, to cut kickback, left the
   pair in triode with almost no gain. The switch stays in the tail.

Offset near 6 mV sigma with precharged pair sources
   Precharging the pair's sources to VDD let about 0.57 of the cross-coupled
   NMOS mismatch reach the input. Without that precharge and with a weak tail
   the share is about 0.25.

Double-tail latch
   The first stage discharged before the second regenerated, so the second
   stage's PMOS mismatch reached the input almost whole. The single-stage
   latch was kept.

Offset read low from the operating point
   The offset bench started from the operating point, where the pair's
   sources had not yet been pulled down by earlier strobes. An equaliser on
   PHI3B now resets them, and the bench judges the second strobe at the
   channel's timing (2.45 against 2.17 mV sigma before).

Overdrive 88 percent settled at ss_cold once the latch was extracted
   The clean-clone CI of commit e44e70d gave overdrive_settled 87.97 percent
   at ss_cold against 90 (``preamp`` bench, schematic preamplifier, latch
   extracted). Read in that bench's waveforms at ss_cold: the top plates'
   difference is 98.9 percent settled 1 ns after the reference lines rise
   and 99.8 percent at 3.5 ns, so the error sits on the preamplifier
   outputs, which settle with one time constant of 1.54 ns (11.8 percent
   left at 3.5 ns, 6.1 percent at 4.5 ns). 10 fF more on each output adds
   0.11 ns, so the outputs carry about 140 fF behind about 11 kOhm. With
   the latch taken off they settle 98.2 percent, with the schematic latch
   90.65 percent, with the extracted one 87.97 percent: the latch input
   pair's gate (40 um by 0.5 um a side) is more than half of the load, and
   the drawn gate rows add about 10 fF. With the schematic latch its share
   fell with the pair's width: 92.5 percent with 30 um, 94.4 with 20 um. The pair is now 20 um (2 um fingers, same order and
   dummies), which gives 92.4 percent at ss_cold with the latch extracted.
   30 um would have left too little room once extracted. The pair's offset rises by about the square root
   of two; the latch_offset row keeps its 2.5 mV limit. In the clean-clone
   CI of commit b264f20 the row reads 92.4 percent at ss_cold, latch_offset
   1.39 mV, latch_delay 2.02 ns and the worst threshold +3.18 mV (ss_hot).
   The memory row moved from 519, 115, 60 and 6 uV (ss_hot, ss_cold, tt,
   ff_cold) to 507, 135, 83 and 39 uV; how the lighter output load moves
   the memory at each corner was not traced.

Late output from half-switched buffers
   The common-mode dip of the regenerating nodes half-switched both buffers.
   Their threshold is now skewed low.

0 mV case resolved at 3.02 ns at ss_hot
   A wider cross-coupled PMOS and a 3 um tail bring it to 2.41 ns. The figure
   is a metastability result and moves with small asymmetries.

Encoder
-------

Outputs never changed in d_cosim
   Icarus loaded the compiled encoder without a timescale, gave no error, and
   the outputs stayed at their reset values. The source now carries a
   timescale.

Codes one sample late
   The first encoder registered the thermometer word and then the code, so a
   code appeared two clock edges after its decision. The ramp check tolerates
   one code of error, and a slow ramp hid the extra cycle. The code is now
   decoded from the registered word, one cycle after the sample.

Synthesis timed against a clock of zero
   The flow reads the clock period for ABC from a line ``set clk_period`` or
   from a number after ``-period``. An SDC that gave the period through a
   variable of another name passed 0 ps to ABC without a warning. The SDC now
   sets ``clk_period`` (``encoder_flow`` bench).

Fifteen DRC items on a clean layout
   The flow's KLayout DRC reported 15 items on the routed encoder, all of them
   die-level density rules (Activ, GatPoly, Metal1 to Metal5 and TopMetal
   density and fill). They hold for the finished chip and its fill, and a
   95 um block fails them whatever it contains. The flow's metal fill
   (USE_FILL) cleared the two TopMetal items and left the other 13, so it is
   not used. The flow script counts every other item as a violation and prints
   the density items apart as ``drc_density_items``.

Removal of RST_N at the fast corner
   RST_N is released at a CLKO edge. The flow repaired hold without the 5 %
   derates, and sign-off timing with them left 0.09 ns on the removal check of
   RST_N at the fast corner. The SDC now sets the derates too, so the flow adds
   a hold buffer on RST_N and the slack is 0.32 ns.

Channel
-------

Phase 1 started from the last sample
   The memory of a +/-34 mV sample was 507 uV at ss_hot after nine attempts
   on phase 1, because the preamplifier outputs still held the last
   decision (360 mV apart between histories when PHI1 rose) and coupled it
   onto the top plates. A clearing window, PHI4, now opens when the latch
   has decided (PHI3 plus a 12.5 kOhm and 100 fF delay) and lasts until
   phase 1 has begun. It closes an output equaliser and, through the PHI1S
   line, the top-plate short. PHI3 ends as soon as CLK rises, so the latch
   resets inside the window, and the reference lines stay on until two slow
   gate delays after PHI3 has ended, so the top plates are equal before
   their bottom plates float. The clkgen bench guards the window with three
   rows (clear_margin, clear_lead and reset_in_clear). The trials and their
   mechanisms are in doc/attempts/memory.rst.

PMOS equaliser off while the latch holds its decision
   The latch's kickback pulls the preamplifier outputs down to about 0.5 V
   while PHI3 is high, where a PMOS with its body at VDD has no overdrive at
   ss_hot. The equaliser is NMOS.

Latch reset kicked the preamplifier after the window
   With 0.5 um precharge devices the low latch output rose over 4 ns, and
   the pair's drains followed one after the other, kicking the outputs by
   about 7 mV after the equaliser had opened. The precharge devices are
   1 um. At 2 um the reset was faster, but the 0 mV decision of the
   schematic latch took 3.18 ns at ss_hot (row latch_zero, 3 ns), against
   2.91 ns at 1 um.

One equaliser device across the outputs made the thresholds run slow
   A single NMOS from OUTP to OUTN sits at zero drain-source voltage through
   phase 1. A 60 ns run of the thresholds deck at ss_hot then took 149,000
   solver iterations, 30,000 with the device held off, and 5,000 without it
   or with the same device from each output to ground. The equaliser is two
   halves that meet at EQM, which a 0.5 um PMOS holds at VDD while the
   window is closed. The 60 ns run takes 3,400 iterations, and a nominal
   thresholds run at ss_hot 6.5 minutes against 8 minutes for the circuit
   before the change (one core each, schematic slices).

Short line driven too weakly
   When the short's PHI1SB line was first shared with the window, a 0.8 um
   inverter drove its seven 16 um PMOS gates (about 300 fF) and it fell over
   1 ns, so the short did not conduct until the window ended. A NOR gate of
   1.2 um and 2.4 um devices drives it now.

Preamplifier loop too slow for 100 MS/s
   MODE100 switches out part of the PHI1S and PHI3 delay capacitors and
   moves IBIAS from the bias diode to a half-size diode, so each tail carries
   about 2.2 times its current. The phase-1 loop's time constant falls from
   2.43 to 1.80 ns at ss_hot and to 1.11 ns at ss_cold, with at least 85
   degrees of phase margin. It cannot fall further through the bias alone,
   because at ss_hot the output common mode drops from 0.655 to 0.51 V and
   the tail node to 0.16 V. The mode devices take no mismatch draw, so the
   50 MS/s channel keeps the draws of its fixed seeds. The clearing delay
   keeps its whole capacitor in both modes, because the latch decides as
   slowly at 100 MS/s.

Thresholds compressed by 2.4 percent
   At tt the zero of the overdrive (a line fitted to the latch input against
   VIN, finer than the 0.25 mV staircase) lay at +0.59 mV for the -24 mV slice
   and -0.55 mV for the +24 mV slice with the 50 Ohm reference sources, and at
   -0.10 and +0.12 mV with 5 Ohm sources. With the reference lines'
   bootstrap charge drawn from separate stiff sources it stayed at -0.57 mV,
   so that charge is not the cause. When the reference switches close, the
   bottom plates of all seven slices draw 5.6 pF times 32 mV from each
   reference pin, REFP down and REFN up, and the span sags by 27 mV for about
   0.4 ns. Each slice's top plates see k/4 of that sag, and the preamplifier,
   still settling when PHI3 strikes, keeps a part of it. A 20 pF capacitor
   between REFP and REFN doubled the error, because it spreads the same sag
   over a longer time. PHI3 now strikes 4 ns after the reference lines rise
   at tt (42 kOhm and 100 fF in place of 36 kOhm), which the longer strobe
   window allows. The +24 mV slice's zero moved to -0.33 mV at tt, -0.49 mV at
   ff_cold and -0.23 mV at ss_hot (from -0.57, -0.73 and -0.35 mV), from
   nominal runs of a short staircase of the channel (schematic). The rest is
   inside the budget's systematic allowance. Removing it would need a later
   strobe than ss_cold's PHI3 width allows, or a faster preamplifier.

Timestep too small at ff_cold
   The memory bench at ff_cold stopped at the first PHI3 with "timestep too
   small" on node refp, where seven latches fire at once and pull REFP down
   by 19 mV through the preamplifiers and the arrays. Every simulation now
   runs with abstol = 1e-11 (10 pA), which cured it and left the tt result
   and run time unchanged (5.46 uV in 93 s against 92 s). PHI3's driver is
   now half as strong, which cured the same stop at the ff_wcs crossing.
   Three thresholds runs of 120 still stopped the same way, at ss_cold
   (samples 5 and 8 of the final circuit) and at ff_cold (sample 18 of the CI
   run of da12a32), on node clk, whose only load was one inverter's gate
   behind the 50 Ohm source. The bench fixture now gives the CLK pin 20 fF of
   pin and wire capacitance, and both ss_cold samples then ran through (in
   319 and 405 s). Sample 1 of a later ff_cold run still stopped on node
   refp with it, and ran through with reltol = 7e-4 (344 s, four runs side
   by side). Every simulation now runs with reltol = 7e-4, which is tighter
   than before, so it moves no figure the wrong way, and costs about 15
   percent of run time. The thresholds staircase spans +/-4.5 mV to pay for
   it: a sample beyond that never flips and fails the row, which it would
   fail anyway.

A thresholds run took 3.8 minutes on one core
   With reltol = 1e-4 a 1 us transient of the channel took 227 s at tt. With
   reltol = 1e-3 (gear kept) a 200 ns segment took 20.9 s against 49.6 s, the
   whole run gave the same flips on every slice at tt, and a whole run at
   ss_cold took 138 s on a pinned core. In the full sign-off, with eight runs
   side by side, a thresholds run at ss_cold takes 225 to 235 s, still over the
   2-minute aim.

Thresholds found in two passes
   With the drawn slice and latch extracted, a thresholds run took 333 s on
   average in the CI of b264f20, and the 80 runs made 26,637 core-seconds of
   that CI's 40,074. The bench now runs 22 cycles in place of 40. A coarse
   staircase of 1.5 mV steps over +/-4.5 mV brackets each slice's flip, the
   control section moves each slice's PWL to nine 0.25 mV steps from 0.25 mV
   below that bracket to 0.25 mV above it (alterparam and reset keep the
   mismatch sample), and the fine pass resolves the flip. The post checks
   each fine flip against its coarse bracket and gives no figure where they
   disagree. At tt (nominal) every slice's error was the same as with the
   single staircase, in 183 s against 319 s with three runs side by side. On
   samples 1 to 4 at ff_cold 27 of 28 flips were the same as in the CI of
   b264f20 and one (+8 mV slice, sample 3) moved by one step, from +0.375 to
   +0.125 mV.

   The two passes now share one transient, so the fine pass needs no
   start-up cycles of its own (19 cycles in place of 22). The control section
   stops the transient at 190.5 ns, once every coarse level but the last is
   decided, counts each slice's levels that decided 0, and sets the gain of a
   VCVS that adds the fine window's start to a fixed staircase of 0.25 mV
   steps. The unit step that the gain scales rises at 194.5 ns with the
   staircase's 100 ps edge, so no level moves while the transient is stopped.
   The last coarse level (4.5 mV above the nominal threshold) is still
   converted and checked by the post, and a slice that has not flipped 3 mV
   above its nominal threshold gets the top window. At
   the four corners (nominal, ``signoff sim ... thresholds --samples 0``)
   every slice gave the same error as with the reset between the passes. The
   first fine level now follows the last coarse level in place of the
   start-up, and its latch input moved by 0.3 mV at tt (0.05 mV at the
   input), inside the 0.25 mV margin below the bracket that holds it. A
   nominal run at tt in the work tree took 156 s against 181 s, with other
   runs beside both.

   The common-mode bench finds its thresholds the same way at each of its
   three common modes, in place of a single staircase of 21 levels over
   +/-2.5 mV (57 cycles in place of 72). At tt its 21 errors were the same
   as with the single staircase, and the shift stayed 0.5 mV.

Drawn slice
-----------

The +24 mV slice, its preamplifier and its latch are drawn by layout/slice.py
and pass DRC and LVS (``signoff run signoff/slice_p3.toml``). Figures below
come from ``signoff extract`` of that layout (capacitance only) and from runs
of the extracted netlist where a bench is named.

Top plates
   Each top plate carries its 16 MIM units, which extract as cap_cmim devices
   with the drawn 5.72 um sides and no element of their own to the substrate,
   so the top plate is not counted twice. The wiring adds 34.9 fF to either
   plate: 16.0 fF to VSS (the dummy ring's TopMetal1 beside the straps and the
   Metal4 shield under the route to the preamplifier), 8.4 fF to its group A
   bottom plate and 4.0 fF to group B (0.77 and 0.80 fF a unit, so the ratio
   moves the threshold by -0.02 mV), 4.0 fF to the other top plate, 1.2 fF to
   the preamplifier outputs, 0.19 and 0.34 fF to PHI1S and PHI1SB, and 0.03 fF
   or less to every other net. The two plates differ by 0.06 fF in total.

Substrate ties
   LU.b asks that every part of an NMOS's N+ active lie within 20 um of a
   substrate tie. The kit's KLayout deck, which the sign-off runs, passes an
   N+ active shape when any part of it comes within that reach, so it does
   not find a shape whose far end lies beyond it. The preamplifier's ties are
   the bottom rail, the middle band and a strip beside each equaliser half,
   joined to the VSS drops at its sides. The strips serve the equaliser
   halves, whose upper ends lie 20 to 24 um from the middle band. Every part
   of every N+ active outside the wells lies within 8.4 um of a ptap in the
   latch and within 16.9 um in the preamplifier and in the whole slice: the
   ptaps, grown in KLayout by a 64-sided polygon inside a circle of that
   radius, cover it (the GDS of this layout from ``make layout``, a run
   outside the sign-off, not part of CI).

Couplings to the boosted lines and PHI3
   The extraction finds no element from either top plate to G1P, G1N, G2P,
   G2N, PHI3 or PHI3B. The lines run below the Metal4 VSS band and the phases
   enter the preamplifier and the latch from the sides.

alpha and gain with the extracted preamplifier
   In the ``preamp`` bench alpha falls from 0.918 to 0.873 at ss_hot and from
   0.903 to 0.841 at ff_cold, below the 0.85 that the budget assumed, and
   alpha times gain from 5.25 to 5.10 at ss_hot. The overdrive 3.5 ns after
   the reference lines rise is 87 percent settled at ss_hot against 93
   percent (both with the 40 um latch pair of that time, which the
   narrower pair since makes a lighter load). Magic gives each neutralising device, whose drain and source are
   one net, 10.3 um2 of diffusion and 129 um of edge on the output, which
   slows the output. The loss of alpha is larger than the 7.3 fF of wiring on
   each input explains and is not yet traced to one element.

The +24 mV threshold
   The drawn slice alone on its own staircase (``slice`` bench, nominal,
   ``signoff run signoff/slice_p3.toml``) read -0.875 mV at tt, -0.375 mV at
   ss_hot and ss_cold and -1.125 mV at ff_cold with the 40 um latch pair, and
   -0.625, -0.375, -0.375 and -0.875 mV with the 20 um pair, against
   -0.375 mV at tt for its schematic (with the longer PHI1S). The slower extracted
   output keeps more of the reference sag at PHI3, which is the compression
   described under Channel.

Sensitivity to a top plate's coupling
   With 0.5 fF planted from topp to G1P in the extracted slice, a nominal
   thresholds run at ff_cold moved the +24 mV slice from -0.875 to -1.875 mV
   and no other slice (a copy of that run's deck, extracted slice_p3 and
   latch). The drawn slice has no such coupling, so none of the layout's
   margin is spent on it.

CI time
-------

The table gives the core-seconds of each bench in the channel's sign-off, the
time from a run's deck to its last file summed over its runs, and for the
command benches the time of their decks or the flow's time on its two cores.
It was measured in the clean-clone ``.ci/run`` of commit 086f91d, beside the
clean-clone CI of commit b94ce11, which ran the same benches on ngspice's
Sparse 1.3 solver and on a slower machine (both below).

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Core-seconds, CI of 086f91d
     - Core-seconds, CI of b94ce11
   * - thresholds (two passes)
     - 80
     - 8,778
     - 16,993
   * - ramp
     - 4
     - 1,417
     - 2,621
   * - cm
     - 4
     - 1,175
     - 2,084
   * - ramp100
     - 4
     - 1,017
     - 2,034
   * - model
     - 4
     - 578
     - 1,227
   * - memory
     - 4
     - 261
     - 667
   * - switches
     - 4
     - 230
     - 612
   * - model_budget
     - 4
     - 255
     - 560
   * - latch_offset
     - 20
     - 187
     - 405
   * - preamp, clkgen, noise, latch, stability
     - 21
     - 237
     - 615
   * - encoder_flow, encoder_bench, encoder_reset
     - 3
     - about 115
     - about 220
   * - total
     -
     - about 14,250
     - about 28,000

The CI of commit aab212d, with the substrate ties beside the equaliser
halves, Sparse 1.3 and the 1 pS node shunt (below), took 3,335 s
(55.6 minutes): about 16 s to install, build and test, 3,099 s in the
channel's spec stage and 220 s for its four planted faults, with the drawn
slice's configuration beside it. The CI of commit c32825a, the circuit with
the clearing window and MODE100 on KLU without the shunt, took 3,918 s
(65.3 minutes): about 20 s to install, build and test, 3,663 s in the
channel's spec stage and 236 s for its four planted faults. The CI of commit
9f6ee8c, with the same circuit and benches as c32825a, took 3,250 s
(54.2 minutes). The core-seconds of these three runs have not been summed by
bench, so the table above is of the circuit before the clearing window.

The CI of commit 086f91d took 1,950 s (32.5 minutes): 15 s to install,
build and test, 1,811 s in the channel's spec stage, which kept 7.8 cores
busy, and 124 s for its three planted faults, with the drawn slice's
configuration beside it (its spec stage 133 s). Its thresholds runs took 110 s each on average against 212 s
in the CI of commit b94ce11. KLU accounts for a small part of that (7 to 15
percent, below); the rest is the machine. The nominal thresholds run at tt on
Sparse 1.3 took 94.6 s alone on the machine of the CI of 086f91d and 156 s
alone on the machine of the CI of b94ce11 (both the two-pass deck), and under
the load of eight runs the thresholds runs of the two CIs differ by a factor
of 1.9. The CI time is therefore not a property of the commit alone: on a
machine as slow as that of the CI of b94ce11 this commit's CI would take an
estimated 55 to 60 minutes (64.6 minutes less the 7 to 15 percent that KLU
saves), at the aim rather than under it. The CI of commit 0fc61a5, in which
the thresholds and common-mode benches share their two-pass control lines,
gave every figure of the CI of 086f91d unchanged and took 1,873 s
(31.2 minutes).

The CI of commit b94ce11 took 3,873 s (64.6 minutes): 24 s to install,
build and test, 3,570 s in the channel's spec stage and 285 s for its three
planted faults. The drawn slice's configuration ran beside the channel's from
the start and ended within its spec stage (its slice runs took 257 s). The
spec stage kept 7.85 cores busy, so it is bound by its work, and the
60 minutes aimed at are missed by 4.6 minutes. The fault stage runs each
fault's four corners two at a time, so the switches and model_budget faults
take two rounds of about 140 s each. The CI of commit d963905, with the first
two changes below and the configurations one after the other, took 3,951 s
(65.9 minutes). The CIs of commits 79e06c4 and 8db1c07 took 72.8 and 79.5
minutes, with the same circuit and benches, their thresholds runs 16,734 and
18,761 core-seconds, so the spread from one CI to the next on that machine
was about 10 percent; the machine of the CI of 086f91d was 1.65 to 1.8 times
faster (above).

Three changes brought the CI from 79.5 to 64.6 minutes:

* The ramp benches took about twice a thresholds run's time a cycle (300 ns
  at tt gave 6,342 timepoints with the encoder and 3,194 without). ngspice
  sets trtol to 1 in place of 7 when a netlist holds any XSPICE instance,
  and prints "Reducing trtol to 1 for xspice 'A' devices", so even one
  adc_bridge on RST_N doubled the timepoints. The ramp decks set
  xtrtol = 7, so the channel runs at the same trtol as in every other bench,
  with the encoder still in d_cosim. At tt 100 ns took 1,069 timepoints
  against 2,101, and the whole ramp gave 0 code errors, 0 missing codes and
  0.907 mW (0.909 mW in the CI of 8db1c07, a 0.2 percent change from the
  coarser time steps). The 100 MS/s ramp at tt still misses its 7 codes.
* The thresholds bench runs its two passes in one transient (Thresholds
  found in two passes, above): a run at tt alone took 156 s against 181 s.
  In the CIs the thresholds runs took 16,352 (commit d963905) and 16,993
  core-seconds (commit b94ce11, with the drawn slice's runs beside them),
  within the spread of the CIs before, so the saving does not show there.
  The common-mode bench finds its thresholds the same way (2,084 against
  2,635 core-seconds in the CI of d963905).
* CI signs off the two configurations side by side.

Both configurations then took ngspice's KLU solver in place of its default
Sparse 1.3, with the same tolerances. ngspice's own account of a nominal
thresholds run at tt (``rusage all``, Sparse 1.3) gave 94.4 s, of which
82.1 s loaded the devices' equations, 6.3 s factored the matrix
(2,980 equations) and 2.0 s solved it, over 5,459 timepoints and 22,376
iterations; on KLU the nominal runs at ss_hot, ss_cold and ff_cold factored
in 3.4 to 4.3 s. Alone on the machine the nominal run at tt took 94.6 s with
Sparse 1.3 and 80.4 s with KLU; four mismatch samples at tt, run four at a
time beside the same four on the other solver, took 100.5 to 113.3 s and
93.4 to 98.3 s. The gain stays at 7 to 15 percent because loading the
devices' equations, which the solver does not change, takes nine tenths of a
run. What moved, in ``signoff sim`` runs at tt of commit
402ab82 with the option changed and nothing else:

* thresholds: every decision the same; latch inputs moved by at most
  0.026 mV (under 4 uV at the input);
* ramp and ramp100: the same codes, power 0.906693 against 0.906697 mW and
  1.07945 against 1.07926 mW;
* cm: shift 0.5 mV on both; model: every parameter within 0.3 percent,
  model.agree_mv 0.1348 against 0.1346 mV;
* memory: residual 82.54 against 82.61 uV, but the -24 mV slice's own
  figure 72.3 against 66.5 uV, a spread of the bench's difference of two
  small latch inputs, not of the circuit;
* switches.settle_uv 0.373e-6 against 0.401e-6 uV; latch, preamp, clkgen,
  stability and the drawn slice's bench the same to five digits.

ngspice runs .noise on Sparse 1.3 alone ("Noise simulation is not (yet)
supported with 'option KLU'"), so the noise bench, which the model's noise
deck also reads, selects Sparse 1.3 again, and its figures are unchanged.

With the preamplifier's extraction in all seven slices (its layout key added
to a copy of commit d2dcc47), the nominal thresholds run at tt took 310 s on
KLU and 269 s on Sparse 1.3, against 80 s with the six schematic
preamplifiers. The netlist grew from 2,980 to 4,174 equations. On Sparse 1.3
the matrix factor took 146 s in place of 6.3 s; on KLU it took 16 s, but the
run needed 71,354 iterations over 6,409 timepoints in place of about 22,000
over 5,500, and loading the devices took 278 s. Its thresholds were those of
the schematic run but for the -24 mV slice (+0.625 against +0.375 mV) and
the +16 mV slice on Sparse 1.3 (-0.375 against -0.125 mV). Why KLU needs
three times the iterations on that netlist was not traced. The extracted
preamplifier (``signoff extract signoff/slice_p3.toml preamp``) holds 22 nets
that join nothing but coupling capacitors, each tied to ground
through 1e15 Ohm by the extraction; 20 lie in one row at y = 52.26 um, where
the layout has resistor poly under the salicide block beyond the resistors'
upper heads. They are not the cause: a copy of the KLU run's netlist without
them and their capacitors (in the drawn slice and the preamplifier) still
needed 64,635 iterations over 6,221 timepoints and took 275 s. At 3.4 times the
thresholds bench's 8,778 core-seconds the CI would again pass 60 minutes,
so the six other slices keep the schematic preamplifier.

Both configurations run on Sparse 1.3 with ``rshunt=1e12``, 1 pS from
every node of the matrix to ground, the devices' internal nodes among them.
Without the shunt, two thresholds runs stopped with "Timestep too small ...
trouble with node clk" (time step 3.1e-22 s) and left their rows without a
value: ff_cold, mismatch sample 2, at 194.07 ns on KLU (clean-clone CI of
commit 039039f), and tt, sample 19, at 156.42 ns on Sparse 1.3 (clean-clone
CI of commit 09bc92e). Nothing in the channel moves then (a copy of the
ff_cold deck with the phase generator's nodes saved): CLK fell 3.6 ns
before, every phase and gate output sits within 2 mV of its rail, and only
the RC node D3 of the strobe delay is rising, through 0.18 V. The bench's
clk node sits at 0 V behind 50 Ohm from a source at 0 V, with 20 fF, and it
is the first node of the matrix that no source sets, so the step failed in
the solution as a whole, not at that node. With the transient iteration
limit raised to 100 (``itl4``) the ff_cold deck still stopped there, and
ngspice then reported a singular matrix at the internal gate node GP of
XMBP1 in the -24 mV slice's preamplifier; at the operating point it reports
one at the noise node NOI of a switch in the 0 mV slice's array. The tt deck
on KLU ran through, but needed 102,429 iterations in place of about 26,000
and took 593 s. With the shunt, the ff_cold deck on KLU ran through in 165 s
with 27,276 iterations, and the tt deck on Sparse 1.3 in 176 s with 25,743,
each with the same seven threshold errors as the same deck without the shunt
where that ran through (KLU at tt; Sparse 1.3 at ff_cold). The tt deck on KLU
with the shunt had not finished after ten minutes and was stopped, so the
solver is Sparse 1.3.
The shunt is a solver aid, not a circuit element: on a top plate of about
0.84 pF at 0.6 V it draws 0.6 pA, which moves both plates about 14 uV in a
20 ns cycle, and the two plates by under 1 uV for a 34 mV input.

The layout fault is aimed at LVS, which takes seconds, the logic fault at the
encoder's testbench, and the model fault at the model_budget bench, which
skips the model's staircase. The runs start in the order of the rows, and
the threshold rows come first in the locked limits, so the ramp runs start
only after the thresholds runs. Listing their benches first in the
configuration (commit 8db1c07) did not change that.

A thresholds post in the CI of 79e06c4 gave no figure for the 0 mV slice of
mismatch sample 18 at tt. Its coarse pass decided 0 at 0 mV and 1 at
+1.5 mV, and its fine pass decided 1 at 0 mV, so the threshold lies within a
few microvolts of 0 mV and the fine flip (-0.125 mV) sits at the edge of its
window, 0.875 mV from the bracket's centre, which rounding put past the
0.875 mV that the check allowed. The check now accepts any flip inside the
fine window (1.0 mV from the bracket's centre), which is what the window's
0.25 mV margin is for, and still refuses a window moved by a coarse step.
The single staircase of the CI of b264f20 gave -0.125 mV for that sample.

These ways to make the channel's runs cheaper were measured and not taken:

* chgtol = 1e-13 in place of ngspice's 1e-14 halved a nominal thresholds
  run's timepoints at tt (1,274 against 2,239 in the coarse pass) but moved
  the latch inputs by up to 10 mV, and two slices' flips went the wrong way.
* trtol = 10 for every bench cut a nominal thresholds run at tt by 13
  percent with the same flips, but the latch input of the last fine level
  moved by up to 0.53 mV (0.05 mV in the others), and it would loosen the
  accuracy of every row.
* Two start-up cycles in place of three: at ss_cold the latch input still
  moved by 1.7 mV (0.25 mV at the input) from the third cycle to the fourth
  at the same level, so three stay.
* Merging the extracted fingers of each device into one device of ng fingers
  (latch from 46 to 23 devices, slice from 100 to 48) cut a nominal thresholds
  run at tt from 183 to 140 s, but the kit's PSP model gives a device of ten
  fingers 9 percent less gate capacitance (75.9 against 83.1 fF for 10 x 2 um
  at L = 0.5 um, 0.55 V) than ten separate fingers, and the +24 mV slice's
  threshold moved by one step. The lighter load would flatter the overdrive's
  settling, so the extraction stays finger by finger.
