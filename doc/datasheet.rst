Seavane datasheet
=================

Seavane is a 3-bit windowed flash error ADC for the digital control loop of a
multiphase buck converter. It converts VIN = VINP - VINN, the sensed output
less the loop reference, at 50 MS/s with an 8 mV LSB, and tells the loop
whether the error lies inside a window of +/-28 mV or at or beyond its edge.
It is built on the sg13_lv devices of IHP SG13G2 and runs from one supply of
1.08 to 1.32 V over -40 to 125 C.

Seven fully differential slices compare VIN with thresholds at -24, -16, -8,
0, +8, +16 and +24 mV. Each threshold is set by a capacitor ratio, k/8 of the
64 mV span between REFP and REFN for k = -3 to +3, so it needs no trim and
scales with the reference span. Every slice samples on the bottom plates of
its capacitors and stores its preamplifier's offset on the top plates, so
the switches' signal-dependent charge finds no path to the comparison. A
SystemVerilog encoder turns the slices' thermometer word into a 3-bit code
with window flags.

Block diagram
-------------

::

   CLK ──► clkgen ──► PHI1, PHI1S, PHI1D, PHI2, PHI2D, PHI3 (and complements), PHI4, CLKO
              └─────► boost ──► G1P, G1N (PHI1D, bootstrapped on VINP, VINN)
                                G2P, G2N (PHI2D, bootstrapped on REFP, REFN)
   IBIAS ► bias ────► VBN (tail bias, shared; MODE100 raises it for 100 MS/s)

   VINP/VINN/REFP/REFN ─► capdac_k ─► preamp ─► latch ─► T[k+3]     slice_k, k = -3..+3
                          32 MIM,     offset     PHI3,
                          8 NMOS      storage    SR hold
   T[6:0], CLKO, RST_N ──► seavane_enc (SystemVerilog) ──► CODE[2:0], OVER, UNDER

Each side of a slice holds 16 MIM units of 50 fF. Group A has 8 + k units and
group B 8 - k, so both sides carry 800 fF. In the sampling half both groups
sit on VINP (VINN on the other side). In the comparison half group A goes to
REFP and group B to REFN (swapped on the other side), and the preamplifier
sees VIN less k times 8 mV, scaled by the top plate's attenuation alpha. The
latch then decides the sign and holds it as T[k+3], which is 1 when VIN lies
above the threshold. The switches are NMOS on bootstrapped gate lines, one
line for each pin, and each group's switches are sized with its units, so
every bottom plate settles with one time constant.

The channel is spice/seavane.sp (subcircuit ``seavane``), whose slices are in
spice/slice.sp. The encoder is rtl/seavane_enc.sv.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 10 26 48

   * - Port
     - Direction
     - Level
     - Notes
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
     - One supply for the channel and the encoder.
   * - CLK
     - input
     - CMOS, 50 MS/s, 50 % duty
     - High is the sampling half. The pin is one inverter of the phase
       generator. The benches drive it through 50 Ohm with 100 ps edges and
       20 fF of pin and wire.
   * - VINP, VINN
     - input
     - common mode 0.45 to 0.75 V, VIN within +/-34 mV
     - Source of 100 Ohm or less. Each pin switches the 5.6 pF of seven
       slices' bottom plates every cycle.
   * - REFP, REFN
     - input
     - 0.632 V and 0.568 V
     - Source of 50 Ohm or less. Each pin switches 5.6 pF every cycle.
   * - IBIAS
     - input
     - 10 uA sunk
     - From the chip's bias block. The benches feed it from a 10 uA source
       with 1 MOhm in parallel.
   * - MODE100
     - input
     - CMOS, static
     - Low for 50 MS/s, high for 100 MS/s (Modes). Hold it while you
       convert.
   * - RST_N
     - input
     - CMOS, active low
     - Encoder reset. It is asserted asynchronously and must be released
       within 2 ns after a rising edge of CLKO.
   * - CLKO
     - output
     - CMOS
     - Encoder clock, the complement of PHI1 from a driver of its own. It
       rises as PHI1 falls. Register CODE, OVER and UNDER on its next rising
       edge.
   * - CODE[2:0], OVER, UNDER
     - output
     - CMOS
     - Registered on CLKO one cycle after the sample. The encoder is timed
       with 20 fF on each output.
   * - T[6:0]
     - internal
     - CMOS
     - Thermometer word (T0 to T6 in the SPICE netlist), T0 from the
       -24 mV slice to T6 from the +24 mV slice. Each bit holds a decision until the next one. The channel
       loads each bit with an estimated 10 fF of wire.

Operating conditions
--------------------

The rows in this document are judged over the conditions below. The four
sign-off corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 125 C) and ss_cold
(1.08 V, -40 C), both with slow transistors and worst-case resistors,
capacitors and bipolars, and ff_cold (1.32 V, -40 C) with fast transistors
and best-case passives.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Notes
   * - Supply VDD
     - 1.08 to 1.32 V
     -
   * - Temperature
     - -40 to 125 C
     -
   * - Input common mode (VINP + VINN)/2
     - 0.45 to 0.75 V
     - the thresholds move by at most 1 mV over it
   * - Differential input VIN
     - +/-34 mV
     - codes 0 and 7 cover everything beyond +/-24 mV
   * - REFP, REFN
     - 0.632 V and 0.568 V
     - a span of 64 mV about 0.600 V, which sets the 8 mV LSB
   * - IBIAS
     - 10 uA
     - sunk by the pin
   * - Clock
     - 50 MS/s, 50 % duty
     - 100 MS/s (MODE100) is a stretch goal: its ramp produces every code,
       and its storage window misses at ss_hot (Known misses)
   * - Source impedance
     - 100 Ohm or less on VINP and VINN, 50 Ohm or less on REFP and REFN
     -

No block is self-biased, so the channel needs no start-up circuit. The
bootstrap capacitors charge in the first two cycles after the clock starts.
Discard the codes of the first three cycles, as every bench does.

Timing at 50 MS/s
-----------------

The cycle is 20 ns. CLK high is the sampling half and CLK low the comparison
half. The phase generator makes every phase from CLK in this order:

#. PHI1 rises once the reference lines (PHI2D) and PHI3 are low. The
   preamplifier sits in unity feedback and stores its offset on the top
   plates. PHI1S, which has tied the top plates together since the clearing
   window opened, holds them through the input lines' turn-on and falls
   about 3 ns after PHI1 rises at tt (27 kOhm and 100 fF in the clkgen
   schematic).
#. PHI1D raises the input lines G1P and G1N, which connect every bottom
   plate to VINP or VINN.
#. CLK falls, and PHI1 falls after it through the phase generator's gates.
   That edge is the sampling instant. The input lines fall after PHI1
   (row phi1_first), so their charge finds no path to the top plates. CLKO
   rises as PHI1 falls.
#. After a gap (row no_overlap), PHI2D raises the reference lines G2P and
   G2N, and the preamplifier amplifies the difference between VIN and the
   slice's threshold.
#. PHI3 rises about 4 ns after the reference lines at tt (42 kOhm and
   100 fF in the clkgen schematic, design notes, Channel), once the
   overdrive has settled, and strobes the latch. The latch decides and its
   SR stage holds T (row latch_delay; Measured performance says how it is
   measured).
#. PHI4 rises once the latch has decided (a further 12.5 kOhm and 100 fF
   after PHI3) and clears the slice for the next sample: it closes an
   equaliser across the preamplifier outputs and, through the PHI1S line,
   ties the top plates together while the bottom plates still sit on the
   reference lines.
#. CLK rises and ends PHI3 at once, so the latch's dynamic stage resets
   inside the clearing window while its SR stage keeps T until the next
   decision. PHI2D falls two slow gate delays after PHI3, once the top
   plates are equal, and PHI4 falls after PHI1 has risen. The rows
   clear_margin, clear_lead and reset_in_clear guard these three edges.
#. In the next cycle CLKO rises again as PHI1 falls and the encoder registers
   T. CODE, OVER and UNDER change after the encoder's clock-to-output delay,
   one cycle after their sample.

T of a sample is therefore valid from its decision until the next decision,
about one cycle later, and CLKO rises near the middle of that interval. Row
latch_window gives the time from PHI3 rising to CLKO rising. The encoder's
constraints assume that T is valid 0.5 ns before CLKO rises (3.5 ns from
PHI3 to CLKO less the 3 ns decision) and holds for 3 ns after it, because
PHI3 to CLKO is at most 16.6 ns over the corners and the next PHI3 rises
3.4 ns or more after CLKO. They also assume that the control loop registers
CODE, OVER and UNDER on the next rising edge of CLKO and keeps half the
period for its own logic, so the codes settle within 10 ns of CLKO.

The table gives the phase generator's rows in the order of the cycle, each at
its worst corner, from the clkgen, switches and latch benches. The
latch_delay figure comes from the latch bench, whose strobe is faster than
the channel's (Measured performance).

.. include:: datasheet_rows.rst
   :start-after: .. part: timing
   :end-before: .. part: rows

Modes
-----

The channel converts at 50 MS/s with MODE100 low and at 100 MS/s with MODE100
high. MODE100 switches out part of the capacitors that time PHI1S and PHI3
and moves IBIAS to a half-size bias diode, so each preamplifier tail carries
about 2.2 times its current and the phase-1 loop is faster. The clearing
window keeps its delay in both modes, because the latch decides as fast in
either. The specification's limits hold in the 50 MS/s mode. In the 100 MS/s
mode the ramp100 bench's row ramp_100 (a stretch row) counts the codes that
are never produced, and its power is printed as power_100. The thresholds in
MODE100 have not been characterised, and a change of mode while converting
has not been simulated.

.. list-table::
   :header-rows: 1

   * - MODE100
     - Rate
     - Tail bias
     - PHI1S and PHI3 delay at tt
     - Phase-1 loop at ss_hot
   * - low
     - 50 MS/s
     - 10 uA a unit
     - about 3 ns and 4 ns
     - 2.45 ns
   * - high
     - 100 MS/s
     - about 22 uA a unit
     - about 1.5 ns each
     - 1.81 ns

The loop time constants are printed by the stability bench (schematic
preamplifier) in the clean-clone CI of commit aab212d, and the power at each
rate is in the rows tables.

Encoder
-------

On each rising edge of CLKO the encoder registers T[6:0]. It then replaces
each bit by the majority of the bit and its two neighbours, with a 1 below T0
and a 0 above T6, so a single bubble in the word (one slice that disagrees
with both neighbours) is removed. The ones of the corrected word are counted
into CODE. OVER is asserted exactly with code 7 and UNDER exactly with code
0. Codes 0 and 7 stand for -28 and +28 mV, the edges of the window.

.. list-table::
   :header-rows: 1
   :widths: 15 45 20 20

   * - CODE
     - VIN
     - OVER
     - UNDER
   * - 0
     - below -24 mV
     - 0
     - 1
   * - 1
     - -24 to -16 mV
     - 0
     - 0
   * - 2
     - -16 to -8 mV
     - 0
     - 0
   * - 3
     - -8 to 0 mV
     - 0
     - 0
   * - 4
     - 0 to +8 mV
     - 0
     - 0
   * - 5
     - +8 to +16 mV
     - 0
     - 0
   * - 6
     - +16 to +24 mV
     - 0
     - 0
   * - 7
     - above +24 mV
     - 1
     - 0

While RST_N is low the register holds the mid-scale word 0001111, so the
encoder shows code 4 with both flags low. RST_N is asserted asynchronously.
You must release it within 2 ns after a rising edge of CLKO, for example from
a reset synchroniser on CLKO, because its recovery and removal are timed
against that edge.

The encoder is placed and routed by the stock OpenROAD flow of the
ihp-sg13g2 platform (flow/encoder/flow.py) on a die of 95 by 95 um with a
60 um core. The flow times the routed block at the slow and fast Liberty
corners with 5 % derates against a 20 ns CLKO, repairs hold with the same
derates, and adds a hold buffer on RST_N. Its power comes from the routed
netlist and its parasitics, with CLKO at 50 MHz, each bit of T switching as
it does in the ramp (one transition in 69 samples) and RST_N held high.

The encoder's rows come from the clean-clone CI of commit aab212d, like the
other rows, and every one is met. The same figures came from single
``signoff sim`` runs of each bench on the project's tree:

.. list-table::
   :header-rows: 1
   :widths: 22 30 18 30

   * - Row
     - Figure
     - Result
     - Run
   * - ``enc_bench``
     - failed checks of the self-checking testbench
     - 0
     - ``signoff sim signoff/seavane.toml encoder_bench``
   * - ``enc_reset``
     - unknown outputs after reset, in Icarus
     - 0
     - ``signoff sim signoff/seavane.toml encoder_reset``
   * - ``enc_routed``
     - routing and DRC violations
     - 0
     - ``signoff sim signoff/seavane.toml encoder_flow --corner tt``
   * - ``enc_setup_slow``, ``enc_hold_slow``
     - setup and hold slack, slow corner, 5 % derate
     - 0.393 ns and 0.771 ns
     - the same encoder_flow run
   * - ``enc_setup_fast``, ``enc_hold_fast``
     - setup and hold slack, fast corner, 5 % derate
     - 0.461 ns and 0.321 ns
     - the same encoder_flow run
   * - no row
     - power at the ramp's activity (printed by encoder_flow)
     - 22.5 uW slow, 34.4 uW fast
     - the same encoder_flow run

The encoder_flow bench's --corner option selects no analog corner, because
the flow sets its own slow and fast corners. The setup slack is small against
the 20 ns period because the thermometer word arrives only 0.5 ns before
CLKO. The channel's power row power_tt leaves the encoder out, since the
encoder runs in Icarus in the ramp bench, and the encoder adds at most
34.4 uW to it.

The flow's KLayout DRC reports 15 further items on the routed encoder, all of
them die-level density rules: AFil.g/g1, AFil.g2/g3, GFil.g, M1.j/k to
M5.j/k, M1Fil.h/k to M5Fil.h/k, TM1.c/d and TM2.c/d. The flow script sets
them apart as drc_density_items and counts every other item as a violation.
These rules hold for the finished chip with its fill, and a 95 um block fails
them whatever it contains. The flow's own metal fill cleared the two TopMetal
items and left the other 13, so it is not used. The chip's fill must meet
these rules.

Measured performance
--------------------

Every figure in the tables below comes from the clean-clone CI of commit
aab212d, the shipped circuit, which ended SIGNOFF OPEN for
signoff/seavane.toml (47 of 50 items met; switch_stress, switch_tau and
alpha_gain_hot_low missed and pending) and SIGNOFF PASS for
signoff/slice_p3.toml. ``make record`` wrote the run's figures to doc/data
and ``make datasheet`` writes the tables from them, so a later run refreshes
them with::

   make record FROM=build/signoff RUN="clean-clone CI of commit HASH"
   make datasheet

Each figure but those of the model's two rows is a transistor simulation in
ngspice. The drawn +24 mV slice runs extracted whole in every bench that
contains it (thresholds, cm, noise, memory, ramp and ramp100), and every
slice's latch runs extracted. The other six slices' preamplifiers and arrays,
the phase generator, the bootstrapped lines and the bias run as schematics
with estimated wire loads. The Netlist column carries the sign-off tool's
label: "schematic, drawn blocks extracted" is a bench that runs at least one
block from its schematic, "drawn cell extracted" is the latch alone in its
own bench, and "extracted layout" is the drawn slice alone. The clkgen and
switches benches contain no drawn block. The preamp and stability benches
run the preamplifier's schematic, because the six undrawn slices use it, with
the latch extracted. ngspice runs with 1 pS from every node to ground, a
solver aid (design notes, CI time), and with it found every bench's
operating point, at ss_cold too, without its transient fallback.

The row latch_delay comes from the latch bench, which strobes one extracted
latch with a 100 ps edge through 50 Ohm and holds its inputs at VDD - 0.3 V.
The phase generator's own strobe, which drives the tails and precharge
gates of seven latches, rises more slowly, so the decision in the channel
takes longer than the row's figure.

A row holds at every corner unless its corner list is shorter, and the Worst
column gives its figure at the corner with the least margin. Stretch rows
gate nothing. The model's rows (model_agree and model_latch_term) come from
the model, fitted at each corner from block simulations, and model_agree
compares it with a nominal staircase on the transistors.

.. include:: datasheet_rows.rst
   :start-after: .. part: rows
   :end-before: .. part: thresholds

The threshold rows judge mean plus and minus 3 sigma over 20 fixed-seed
mismatch samples, each threshold found on a 0.25 mV staircase. The table gives
each slice at each corner.

.. include:: datasheet_rows.rst
   :start-after: .. part: thresholds
   :end-before: .. part: budget

.. figure:: threshold_error.png
   :width: 100%

   Threshold error of the seven slices at the four corners: the mean of 20
   mismatch samples (dot) and mean plus and minus 3 sigma (bar) against the
   +/-4 mV limit. Clean-clone CI of commit aab212d, transistors, schematic
   with the drawn +24 mV slice and the latches extracted.

.. figure:: ramp_transfer.png
   :width: 100%

   Code and flags of the whole channel with the encoder acting, for a ramp of
   1 mV a sample over +/-34 mV at 50 MS/s and tt, against the ideal
   quantiser. At +8, +16 and +24 mV, each exactly on a threshold, the
   channel gives the code above the ideal's (5, 6 and 7 against 4, 5 and 6).
   Clean-clone CI of commit aab212d, transistors, schematic with the drawn
   +24 mV slice and the latches extracted.

Error budget
------------

The threshold model (doc/model.rst) refers every source of threshold error
to VIN. Its parameters are fitted at each corner by the ``model_budget``
bench from three short block simulations: a deck of three slices on the
channel's phase generator, bootstrapped lines and bias (charge injection,
compression of the reference span, alpha times gain at PHI3, the memory of
the last sample and the residue of a planted preamplifier and switch offset),
a deck of four latches (the latch's own offset with its kickback and the
share of each pair's mismatch at its input), and the noise bench. The
mismatch sigmas take the kit's figures for each pair and capacitor unit.

The systematic term is the sum of charge injection, compression and the
latch's kickback. The memory term is the residue of a previous sample at the
far end of the +/-34 mV input range. The total sigma adds the latch, the
preamplifier, the capacitor ratio and the input-referred noise in quadrature.
The bound is the magnitude of the systematic term plus that of the memory
term plus three total sigmas, and the margin is what is left of the
specification's 4 mV.

.. include:: datasheet_rows.rst
   :start-after: .. part: budget
   :end-before: .. part: model

The ``model`` bench fits the same parameters and then runs a nominal
staircase of the seven slices on the transistors, which the model never
sees. The row model_agree holds the largest difference of the mean threshold
error to 1 mV at every corner.

.. include:: datasheet_rows.rst
   :start-after: .. part: model
   :end-before: .. part: end

DNL and INL over long records come from the model, because a transient of a
million conversions is out of reach. ``make linearity`` runs the model bench
at each corner, draws the seven thresholds from the model's distributions
with a fixed seed, and passes a slow ramp and a sine, both beyond the
+/-28 mV window, of 1,048,576 samples each through them. Its figures and the
run that made them are in doc/model.rst (DNL and INL). That run, with commit
fad9ca8, predates the clearing window (PHI4 and the output equaliser), the
1 um latch precharge and MODE100, and has not been repeated on the shipped
circuit.

.. figure:: linearity.png
   :width: 100%

   DNL and INL of each code at the four corners from the model, for one draw
   of the thresholds and a ramp of 1,048,576 samples (``make linearity`` with
   commit fad9ca8, before the clearing window; see doc/model.rst).

The drawn slice
---------------

The +24 mV slice, with its arrays, switches, preamplifier and latch, is drawn
by layout/slice.py and passes DRC and LVS in signoff/slice_p3.toml. Each
side's 16 units form a 4 by 4 core inside a ring of dummy units, with group
B placed about the core's centre, and the two halves of the slice are mirror
images, so either top plate sees the same wiring. The
extraction finds no coupling from either top plate to a bootstrapped line or
to PHI3 (design notes, Drawn slice). Every part of each NMOS in the drawn
cells lies within 17 um of a substrate tie, inside the 20 um of the kit's
latch-up rule LU.b.

.. figure:: slice_p3.png
   :width: 60%

   Layout of the drawn +24 mV slice: the latch at the top, the preamplifier
   with its rppd loads below it, the two arrays of MIM units with their
   dummies, and the NMOS switches at the bottom beside the bus of pins and
   bootstrapped lines. Drawn by layout/slice.py and pictured by
   layout/plot.py.

Known misses
------------

The rows below are not met and stand in signoff/pending, unless marked as a
stretch. Figures are from the clean-clone CI of commit aab212d unless another
run is named.

switch_stress
   The drain of XM8 and the source of XM11 in each bootstrapped line are n+
   on the line and reach 1.98 V to the substrate at ff_cold (1.77 V or more
   at the other corners) against the kit's 1.6 V (switches bench,
   schematic). A mend with an isolated p-well was measured and not kept
   (design notes, Phase generator and bootstrapped lines).

switch_tau
   The bottom plates settle with a time constant of 0.59 to 0.78 ns against
   0.5 ns (switches bench, schematic). The 100 Ohm source alone with the
   pin's 5.6 pF gives 0.56 ns, so the limit cannot hold with the port
   included. What the row guards is met: a 68 mV input step leaves under
   0.01 uV on the bottom plates when PHI1 falls (switch_settle).

alpha_gain_hot_low
   alpha times gain is 3.65 against 5 with fast transistors at 125 C and
   1.08 V (preamp bench, schematic preamplifier). This crossing of the
   specification's ranges lies outside the four corners and was found by
   ``make crossings`` (Crossing corners). The preamplifier's gain falls with
   the best-case loads where the pair runs hot. It is not mended.

storage_window_100 (stretch)
   In MODE100 the phase-1 storage window (PHI1S falling to PHI1 falling) is
   1.23 ns at ss_hot against 1.48 ns in the clkgen bench (schematic),
   because the clearing window holds the reference lines until after the
   strobe. The ramp at 100 MS/s still produces every code.

Two more crossings miss a row's limit without being rows, because the
passives' corner is not a row parameter. Both come from ``make crossings``
with slow transistors, best-case passives, 125 C and 1.08 V, on the
schematic, measured before the clearing window and not run again on the
final circuit. The memory read 316 uV against 100 uV with an earlier and
longer PHI1S. alpha times gain read 4.84 against 5. Neither has been rerun.

The alpha and overdrive_settled rows judge the preamplifier's schematic. The
extracted preamplifier in its own bench (``signoff sim``, with the 40 um
latch pair of that time, before the clearing window and its output
equaliser) gave alpha 0.841 at ff_cold and 87 percent settled at ss_hot,
below the 0.85 and 90 percent that the budget assumes. It has not been rerun
on the shipped preamplifier.

The switch_stress row takes all six pairs of the kit's 1.6 V list (VGS, VGD,
VDS, VGB, VDB and VSB) of every device in the switches bench. A gate more
than 1.6 V from its bulk counts as its VGS and VGD at the instants when its
channel is inverted from end to end, as for the array switches and XM4 and
XM6 of each bootstrapped line while the line is high (up to 1.98 V at
ff_cold). The bench prints how many device-instants it counted that way. The
n+ regions on each line (the drain of XM8 and the source of XM11) reach
1.98 V to the substrate at ff_cold, so the row is missed and stands in
signoff/pending. Note also two stresses that the rows do not judge (design
notes, Phase generator and bootstrapped lines). At turn-off the bottom plate
of each bootstrap capacitor falls to -0.26 to -0.27 V (-0.34 V at ss_cold)
for about 0.2 ns and forward-biases the n+ regions on that node into the
substrate. The n-wells of the bootstrap PMOS devices follow the capacitor's
top plate and reach 1.98 V above the substrate at ff_cold. The kit lists no
limit for a well to the substrate, and they are not mended, because a line
that meets gate_margin at a 0.767 V pin and 1.32 V rises to at least 1.96 V
and the PMOS that passes it needs its well at least as high.
