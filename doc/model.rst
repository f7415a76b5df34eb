Threshold model
===============

The model describes each slice's threshold as its ideal value k x 8 mV plus a
mean error, a random part under mismatch, and a noise that every conversion
draws anew. It is written in seavane/model.py. The ``model`` bench fits it at
one corner from short block simulations and then checks it against a
staircase of the seven slices on the transistors, so the model's parameters
never come from the figure it is judged on. Records too long for a transient,
such as DNL and INL over a million samples, are run through the model
(``make linearity``).

Run it at one corner as any bench:

    signoff sim signoff/seavane.toml model --corner tt --samples 0

Mean error
----------

The mean error of slice k (k = -3 to +3) is

    e_k = e_inj - c k 8 mV + V_latch / (alpha A) + mu (v_prev - k 8 mV)

where v_prev is the previous sample. The drawn +24 mV slice has its own c,
alpha A and mu, because its extracted preamplifier is slower than the
schematic one that the six other slices use. Its injection is taken as the
schematic's, so any difference in it is counted in its c.

.. list-table::
   :header-rows: 1

   * - Term
     - What it is
     - Simulation that sets it
   * - e_inj
     - charge injection of the feedback switches and the PHI1S short, and the
       preamplifier's own offset left after storage
     - slices deck, 0 mV slice held at its threshold
   * - c
     - compression of the reference span: the slices draw charge through the
       50 Ohm sources when PHI2D rises, and the span has not recovered when
       PHI3 strikes
     - slices deck, -24 mV slice (and the drawn +24 mV slice) against the
       0 mV slice
   * - alpha A
     - gain from VIN to the latch input at PHI3
     - slices deck, a 1 mV step at each slice's threshold
   * - V_latch
     - latch offset with its kickback through 11 kOhm of preamplifier output
     - latch deck, nominal instance
   * - mu
     - memory of the last sample
     - slices deck, the threshold after -34 mV against after +34 mV

The slices deck (benches/model_slices.sp) holds the -24 mV, 0 mV and drawn
+24 mV slices and two more 0 mV slices on the channel's phase generator,
bootstrapped lines and bias. Each slice draws from its own 350 Ohm share of a
stiff reference, which gives it the sag of seven slices on the 50 Ohm sources
without coupling the slices to each other, and from 700 Ohm per input pin, as
in the thresholds bench. Each slice sees its threshold, its threshold plus
1 mV, -34 mV, its threshold, +34 mV and its threshold, one level a conversion
after the three start-up cycles. The error is read from the overdrive 0.25 ns
before PHI3 divided by the slope of the 1 mV step.

Random part
-----------

The threshold sigma of slice k is

    sigma_k^2 = (sigma_latch / (alpha A))^2 + (r_pair sigma_pair)^2
                + (r_switch sigma_switch)^2 + sigma_cap,k^2

Each pair's sigma is the kit's threshold mismatch of a device, 3.9 mV um for
sg13_lv_nmos and 2.2 mV um for sg13_lv_pmos over the square root of W L,
times the square root of two. The latch's sigma adds its input pair, its
cross-coupled NMOS and its cross-coupled PMOS, each times the share of a
shift on that pair that reaches the latch input.

.. list-table::
   :header-rows: 1

   * - Term
     - Simulation that sets it
   * - shares of the latch pairs
     - latch deck (written by the bench): four latch instances bisected
       together, with 2 mV planted on every finger of one input device and
       5 mV on one cross-coupled NMOS and one cross-coupled PMOS. The input
       pair's share is a check of the method and reads 0.98 to 1.01.
   * - W L of the latch pairs
     - the configuration's latch netlist (extracted)
   * - r_pair, r_switch
     - slices deck: 10 mV planted on the preamplifier's input device XM1 and
       on its feedback switch XSP1 of a 0 mV slice, against the 0 mV slice
   * - sigma_cap,k
     - the kit's cap_cmim mismatch, 1 % over the square root of the unit's
       area (read from the netlist), through (Ca - Cb)/(Ca + Cb) on both sides
   * - noise
     - noise bench, input-referred with kT/C, an estimate from .noise

The random part leaves out the kit's current-factor mismatch and the
mismatch of the preamplifier's loads, bleed and tail and of the latch's other
devices. CI does not compare the model's sigma with the transistors.

Agreement and cost
------------------

The bench's own staircase (benches/model_staircase.sp) runs the seven slices
with the fixture and sources of the thresholds bench, over +/-1.5 mV around
each ideal threshold in 0.25 mV steps, in one pass, and measures each flip with the threshold measurement of the
thresholds bench. It is nominal, so the model's mean error stands in for the
mean of the mismatch samples. agree_mv is the largest difference over the
seven slices (row model_agree, 1 mV).

The figures below come from the four runs that ``make -j3 linearity`` made
with commit fad9ca8 (``signoff sim ... model``, the drawn +24 mV slice and
every latch extracted, the other preamplifiers and the arrays schematic),
which gave the same figures as the first runs with commit 8767808. Commit
fad9ca8 predates the clearing window (PHI4 and the output equaliser), the
1 um latch precharge and MODE100, and these runs have not been repeated on
the shipped circuit; the model rows of the shipped circuit are in the
datasheet's rows tables, from a clean-clone CI run.
Core-seconds are the sum of the four ngspice runs of the bench, three run
side by side.

.. list-table::
   :header-rows: 1

   * - Corner
     - agree_mv
     - Worst slice
     - latch_term_mv
     - Worst mean +/- 3 sigma (model)
     - Core-seconds
   * - tt
     - 0.135
     - +8 mV
     - 0.310
     - -1.82 mV
     - 210
   * - ss_hot
     - 0.262
     - +8 mV
     - 0.369
     - -2.13 mV
     - 201
   * - ss_cold
     - 0.167
     - +8 mV
     - 0.228
     - -1.37 mV
     - 236
   * - ff_cold
     - 0.235
     - -24 mV
     - 0.289
     - -1.87 mV
     - 212

The ``model_budget`` bench runs the same three block decks without the
staircase and prints each slice's error budget, which the datasheet
tabulates. Its row model_latch_term holds the latch term, the latch's sigma
divided by alpha A of the slowest slice, to the 0.5 mV that the error budget
allows it.

DNL and INL
-----------

``make linearity`` runs the model bench at the four corners into
build/linearity, draws one channel's seven thresholds from the model's means
and sigmas (seed 1), and converts two records of 1,048,576 samples each: a
ramp from -34 to +34 mV and a sine of 34 mV amplitude with 10007 cycles in
the record. Each conversion draws each slice's noise anew and moves each
threshold by its memory of the previous sample. The code is the ones count of
the seven decisions, as in the encoder.

The transition levels come from the code histogram (uniform density for the
ramp, arcsine density for the sine). DNL of codes 1 to 6 is the code's width
against 8 mV less one. INL is the code's centre against its ideal centre,
with no end-point or best-fit line, so the offset and the compression stay in
it. The share off by one counts samples whose code differs by one from the
ideal quantiser's for the same input. The script writes
build/linearity/linearity.csv (corner, record, code, dnl_lsb, inl_lsb) and
build/linearity/summary.csv (corner, record, samples, off_by_one_share,
worst_dnl_lsb, worst_inl_lsb).

The results of the same run (model, ``make -j3 linearity`` with commit
fad9ca8, before the clearing window and not repeated since):

.. list-table::
   :header-rows: 1

   * - Corner
     - Record
     - Off by one
     - Worst DNL
     - Worst INL
   * - tt
     - ramp
     - 5.67 %
     - -0.112 LSB
     - +0.116 LSB
   * - tt
     - sine
     - 4.43 %
     - -0.113 LSB
     - +0.115 LSB
   * - ss_hot
     - ramp
     - 6.81 %
     - -0.110 LSB
     - +0.127 LSB
   * - ss_hot
     - sine
     - 5.22 %
     - -0.109 LSB
     - +0.127 LSB
   * - ss_cold
     - ramp
     - 4.13 %
     - -0.080 LSB
     - +0.086 LSB
   * - ss_cold
     - sine
     - 3.22 %
     - -0.081 LSB
     - +0.086 LSB
   * - ff_cold
     - ramp
     - 6.28 %
     - -0.123 LSB
     - +0.131 LSB
   * - ff_cold
     - sine
     - 4.95 %
     - -0.123 LSB
     - +0.131 LSB

No sample was off by more than one code. The share off by one is set by the
drawn thresholds' distance from their ideal values and by the noise, so it
describes one channel (seed 1), not a population.

Planted fault
-------------

tests/faults/preamp_load_length.patch types both preamplifier loads with
l=5.38u in place of 53.8u, and its [[fault]] entry expects the row
model_latch_term to fail. The row's figure comes from the ``model_budget``
bench, so the fault reruns only the block decks at each corner. In the
clean-clone CI of commit 086f91d the fault was caught at every corner, with
latch_term_mv at 1.118 (tt), 1.330 (ss_hot), 0.881 (ss_cold) and 1.044 mV
(ff_cold) against its 0.5 mV limit (1.104, 1.334, 0.878 and 1.029 mV in the
CI of commit b94ce11, on ngspice's Sparse 1.3 solver). In an earlier nominal model bench at tt
on a copy of commit 8767808 with the patch applied, alpha A of the schematic
slices fell from 6.73 to 1.74 while the model still agreed with the patched
transistors within 0.305 mV. An earlier version of the fault with l=21u
lowered alpha A only to 4.49 and gave 0.427 mV at tt, below the limit, so it
was replaced.
