Design review
=============

The plan was reviewed before any design work by working concrete cases through
it at the worst corner. Each fault that held is listed here with its fix and the
bench or run that covers it. Cases R1 to R8 came from the first review, M1 from a
second reading of the plan and the specification, and M2 from the first
simulations of the channel. Cases S1 to S6 and C1 came from a review of the
channel as first built, with measurements of its runs. Cases T2, T4 and T5
came from a review of the channel with its +24 mV slice drawn, and U1 and U6
to U11 from the review of the plan that clears phase 1, with trials of it on
the memory deck.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Transmission gates pass no mid-rail signal at ss_cold and 1.08 V, where
       VTN + abs(VTP) with body effect is about 1.26 V. A gate passing REFN
       (0.568 V) or a 0.6 V input settles with a time constant near 11 ns, so
       the +24 mV threshold moves by tens of millivolts.
     - high
     - NMOS sampling switches on four bootstrapped gate lines (boost), one
       for each pin, so VGS is close to VDD at every level. The switches are
       sized with their group (0.5 um per 50 fF unit), so every bottom plate
       settles with one time constant.
     - ``switches`` bench at every corner (gate_margin, tau_ns,
       tau_spread_pct); ``cm`` at ss_cold
   * - R2
     - The offset and noise budgets left out the top-plate attenuation alpha.
       With alpha near 0.72 the latch term alone becomes 0.93 mV sigma and the
       error reaches 4.5 mV.
     - high
     - Every term is referred to VIN through alpha and the settled gain.
       alpha is at least 0.85 and alpha times gain at least 5, and the latch
       offset sigma at most 2.5 mV.
     - ``thresholds`` prints each slice's gain from VIN to the latch input;
       ``preamp`` prints alpha and alpha_gain; ``latch_offset``; the thr rows
   * - R3
     - The CI time counted only the threshold runs. A fault caught by a
       threshold row would rerun 80 transient runs on 2 cores and hit its
       one-hour limit.
     - high
     - A CPU budget for every bench. Faults are aimed at short benches only.
       One thresholds run must stay under 2 minutes on one core, timed at
       ss_cold first.
     - ``make timing``; the recorded wall time of a whole ``signoff run``
   * - R4
     - The model's agreement had no transistor side, so a model 1.2 mV off
       the transistors would pass.
     - high
     - The model command runs its own nominal seven-slice staircase and
       prints the largest difference; its parameters come from block benches.
     - the ``model`` bench and the row model_agree at every corner; the
       planted preamplifier load fault, caught by the model's latch term
       (row model_latch_term)
   * - R5
     - The feedback switch's resistance moves about six times over the
       corners, so the phi1 loop could not both keep 60 degrees of phase
       margin and settle, and the memory of the last sample was not measured.
     - medium
     - A poly resistor in series with each feedback switch, the switch well
       under a tenth of it. The memory case M1 below moved the value.
     - ``stability`` at every corner (pm_deg, crossover_mhz); ``memory``
   * - R6
     - The flags were ambiguous: +26 mV and +40 mV give the same code.
     - medium
     - OVER is asserted exactly with code 7 (VIN above +24 mV) and UNDER
       exactly with code 0.
     - ``ramp`` (code_errors counts a flag that disagrees with its code);
       the encoder's self-checking bench is not built yet
   * - R7
     - The 100 MS/s stretch cannot close with the 50 MS/s delays: the
       comparison half is 5 ns against about 7 ns of delays.
     - medium (stretch)
     - A PHI3 tap timed from the half period, or the row stays unmet with
       its analysis.
     - ``ramp100``; ``clkgen`` prints the PHI3 width at 50 and 100 MS/s
   * - R8
     - An input exactly on a threshold could reach the encoder as an unknown
       value, and the majority would make the whole word unknown.
     - medium
     - The bridges read T with one threshold at VDD/2, and the latch's SR
       stage holds a valid level while its dynamic stage is undecided.
     - ``latch`` (zero_valid at 0 mV); ``convert_tt``
   * - M1
     - The phi1 loop settles in about 3 time constants, not 7. At ss_hot each
       800 fF top plate sees about 2.9 kOhm with an 8 kOhm series resistor,
       so a sample near +24 mV that follows one at -34 mV reads about 2.5 mV
       low. The threshold rows step by 0.25 mV and do not see it.
     - high
     - A short pulse PHI1S at the start of PHI1 ties the two top plates
       together while the bottom plates step to the new input, so no
       differential from the last sample survives. The series resistor was
       chosen for settling and phase margin together, and the tail current
       was budgeted within the power limit.
     - ``memory`` at every corner (residual_uv, a row of its own). It is met
       at tt and ff_cold. At ss_hot and ss_cold it stays listed with its figures
       and nine recorded attempts (doc/attempts/memory.rst): a short long
       enough to clear the pins leaves the loop too little time to store the
       preamplifier's offset, which the threshold rows need.
   * - M2
     - Found while building: the top plates' only common-mode path in phase 1
       was the 28 kOhm loads, about 22 ns, so their common mode was still
       rising through the first conversions after power-up.
     - medium
     - Common-mode feedback through the load bleed while PHI1 is high.
     - ``memory`` (its figure at tt fell from 150 to 20 uV)
   * - M3
     - Found while mending M1: a longer phase 1 moved PHI3 later, and CLKO,
       which followed PHI1's start, then left the latch under 3.5 ns at the
       slow corners. A PHI3 kept high only until CLK rises also bounds the
       decision.
     - medium
     - CLKO rises as PHI1 falls, near the middle of the time T holds a
       decision. PHI1 ends after CLK falls, through the phase generator's
       gates, and PHI3 strikes 4 ns after the reference lines at tt. The ramp
       check reads each code in the second half of the next cycle.
     - ``clkgen`` (clko_lead_ns, phi3_width_ns as row strobe_width,
       short_after_g1_ns); ``ramp``; ``memory``
   * - S1
     - The top plates float from PHI1 falling to the decision while the
       boosted lines swing about 1.9 V, so 1 fF of unmatched coupling from one
       top plate to a line moves the +24 mV threshold by about 2.4 mV. The
       slice had 0.96 mV of margin at ff_cold.
     - high
     - The drawn slice is mirrored about its axis, the boosted lines and the
       phases run outside the top-plate region, and a Metal4 VSS band lies
       between the switches and the arrays. The extraction finds no element
       from either top plate to any boosted line or to PHI3.
     - the extracted slice's thr_p3 and slice_thr; the couplings in the
       design notes; a nominal ff_cold run with 0.5 fF planted from topp to
       g1p
   * - S2
     - Thresholds are compressed by about 2 percent: when the reference
       switches close, the seven slices' bottom plates draw 5.6 pF times 32 mV
       from each 50 Ohm reference pin, and PHI3 strikes while the
       preamplifier still holds part of that sag.
     - medium
     - The cause was shown with 5 Ohm and 50 Ohm sources and with the
       bootstrap charge removed. PHI3 now strikes about 0.4 ns later at tt
       and 0.35 ns later at ff_cold, which takes 40 percent of the error away.
       The rest stays inside the systematic allowance, because a later strobe
       would cut PHI3's width at ss_cold.
     - nominal thresholds runs at tt; the thr rows
   * - S3
     - Devices see more than the kit's 1.6 V: with the pins at 0.767 V the
       bootstrapped lines reach 1.98 V at ff_cold.
     - medium
     - A stress figure over the cycle at every corner, and each excess
       listed with its reason in the design notes.
     - ``switches`` (stress_v)
   * - S4
     - The phase-1 common-mode loop had no stability evidence: the stability
       bench held PHI1 low, so XMCS was off.
     - medium
     - A common-mode pass with PHI1 high and the feedback NMOS's leak taken
       out of the two-port.
     - ``stability`` (cm_pm_deg, row preamp_cm_pm)
   * - S5
     - The noise figure held a typed latch term of 120 uV.
     - medium
     - The latch term is estimated from the latch's own .noise at the start
       of its regeneration, integrated over the noise bandwidth of its
       integration time and referred to VIN through alpha times gain.
     - ``noise`` (latch_uv, vn_uv)
   * - S6
     - The memory bench read the overdrive 3 ns after CLK fell, which lies
       ahead of PHI3 at ss_hot.
     - medium
     - Every overdrive is read 0.25 ns before the PHI3 edge of its own cycle.
     - ``memory``
   * - C1
     - CI took 75 minutes in a clean clone, 70 percent of it in the 80
       thresholds runs, so the drawn slice and the parts still to come would
       bring it near its 120-minute limit. The README's test command needed
       pytest, which a fresh machine lacks.
     - medium
     - The thresholds and common-mode benches find each flip with a coarse
       pass over +/-4.5 mV and a fine pass of 0.25 mV steps in one
       transient, the ramp benches run at the other benches' trtol, the two
       configurations are signed off side by side, ngspice runs on its
       Sparse 1.3 solver with a 1 pS shunt on every node (design notes, CI
       time), a table of core-seconds for every bench is in the design
       notes, the layout fault is aimed at LVS, and ``make test`` makes its
       own environment. A clean-clone CI took 32.5 minutes (commit 086f91d);
       on the slower machine of the CI of b94ce11 (64.6 minutes on Sparse
       1.3) it would take an estimated 55 to 60 minutes.
     - the recorded wall time of a clean-clone ``.ci/run`` (CIs of 086f91d
       and b94ce11)
   * - T2
     - The stress row took three of the kit's six pairs. It read 1.52 V while
       72 device pairs reached 1.98 V at ff_cold: the array switches and the
       boost's XM4 and XM6 gate to bulk, and the n+ of XM8 and XM11 on the
       line to the substrate.
     - high
     - The switches bench takes all six pairs. A gate more than 1.6 V from
       its bulk counts as VGS and VGD only at instants when the channel is
       inverted from end to end, and the bench prints how many
       device-instants it counted so. XM8 and XM11 of each line sit in an
       isolated p-well on MID (the kit's isolbox), so their junctions see at
       most 1.34 V. The bootstrap n-wells on TOP still reach 1.97 V above the
       substrate (design notes).
     - ``switches`` (stress_v, row switch_stress, every corner)
   * - T4
     - Phase 1 started from a state that held the last sample: the memory of
       a +/-34 mV sample was 507 uV at ss_hot and 132 uV at ss_cold after
       nine attempts that traded memory against stored offset.
     - high
     - The array and the preamplifier are cleared late in phase 2 (U6 to
       U11).
     - ``memory`` (row memory, every corner); thresholds at every corner
   * - T5
     - The 100 MS/s stretch could not close with fixed RC delays. PHI3 never
       reached VDD/2 at ss_hot at 100 MS/s, and seven codes were missing at
       tt, ss_hot and ss_cold.
     - medium (stretch)
     - A MODE100 input switches out part of the PHI1S and PHI3 delay
       capacitors and moves IBIAS to a half-size diode, which raises each
       tail about 2.2 times.
     - ``ramp100`` (row ramp_100, power_100), ``clkgen`` (the _100 rows),
       ``stability`` (preamp_pm_100, preamp_cm_pm_100)
   * - U1
     - A reset that frees the top plates before PHI1D widens every threshold
       by alpha times VIN, which the memory figure, a difference of two
       histories, cannot see.
     - high
     - The top-plate short stays on across PHI1D, and the clearing leaves the
       bottom plates on the reference lines, so the input lines kick the top
       plates by alpha times (VIN less the threshold), which is zero at each
       threshold.
     - nominal thresholds at ss_hot before and after the change (every
       slice +/-0.125 mV both times, schematic); the thr rows
   * - U6
     - The last sample sits mainly in the preamplifier's own state: its
       outputs differ by 360 mV between histories when PHI1 rises, and the
       top plates by 64 mV. Holding the reference lines alone made the
       memory 1,410 uV.
     - high
     - Clear the array and the preamplifier late in phase 2, after the
       decision, with the bottom plates on the references.
     - the decomposition in the attempts note; ``memory``
   * - U7
     - An output equaliser released before the top plates are equal is
       undone, because the preamplifier amplifies the difference again.
     - high
     - The equaliser stays on until phase 1 has begun, and the top-plate
       short continues into PHI1S, so neither is released while the other
       still holds a difference. Two 12 um NMOS halves meeting at a node held
       at VDD, about 1.2 kOhm at ss_hot and about 7 fF a side when off.
     - ``memory``; ``preamp`` (overdrive_settled, alpha)
   * - U8
     - Bottom plates that float while the top plates still move carry the
       history to the pins when the input lines close.
     - high
     - The reference lines stay on until the strobe has ended plus two slow
       gate delays, so the top plates are cleared on the references first.
     - ``clkgen`` (clear_lead_ns, row clear_lead); the planted fault
       reference_hold_from_strobe
   * - U9
     - A clamp steep enough to clip the phase-2 swing costs alpha times gain.
     - medium
     - No clamp.
     - ``preamp`` (alpha_gain)
   * - U10
     - Halved delays alone leave 1.4 ns to store the offset at 100 MS/s with
       a 2.4 ns loop at ss_hot.
     - medium (stretch)
     - MODE100 raises the tails about 2.2 times, which brings the loop to
       1.80 ns at ss_hot (1.11 ns at ss_cold). The bias alone cannot reach
       1.1 ns at ss_hot, because the tail then leaves saturation.
     - ``stability`` (loop_tau_100_ns); ``clkgen`` (storage_window_100,
       a stretch row)
   * - U11
     - Clearing late in phase 2 left a common-mode history and a difference
       that grew while the short was on, and a nominal thresholds run with
       the trial circuit did not finish in 20 minutes.
     - high
     - The common-mode history was the +24 mV slice's power-up residue, and
       the benches now start in phase 1. The difference came from the
       latch's slow reset (0.5 um precharge), now 1 um and inside the window.
       The slow run came from a single equaliser across the outputs at zero
       drain-source voltage, now two halves meeting at a node held at VDD.
     - the trials in the attempts note; the clkgen rows clear_margin,
       clear_lead and reset_in_clear
