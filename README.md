# Seavane

Seavane is a 3-bit windowed flash error ADC for the digital control loop of a
multiphase buck converter, built on the sg13_lv devices of IHP SG13G2 for 1.08
to 1.32 V and -40 to 125 C. It converts VIN = VINP - VINN, the sensed output
less the loop reference, at 50 MS/s with an 8 mV LSB. Seven fully differential
slices compare VIN with thresholds at -24, -16, -8, 0, +8, +16 and +24 mV, each
set by a capacitor ratio from a 64 mV reference span. Every slice samples on the
bottom plates of its capacitors and stores its preamplifier's offset on the top
plates, so the switches' signal-dependent charge finds no path to the
comparison. Late in each comparison, once the latch has decided, a clearing
window (PHI4) equalises the preamplifier outputs and ties the top plates
together while the bottom plates still sit on the references, so phase 1
starts from a fixed state and not from the last sample. A MODE100 input
shortens the phase delays and raises the preamplifier bias for 100 MS/s. A SystemVerilog encoder turns the thermometer word into a code with
window flags.

## Block diagram

```
 CLK ──► clkgen ──► PHI1, PHI1S, PHI1D, PHI2, PHI2D, PHI3 (and complements), PHI4, CLKO
            └─────► boost ──► G1P, G1N (PHI1D, bootstrapped on VINP, VINN)
                              G2P, G2N (PHI2D, bootstrapped on REFP, REFN)
 IBIAS ► bias ────► VBN (tail bias, shared; MODE100 raises it for 100 MS/s)

 VINP/VINN/REFP/REFN ─► capdac_k ─► preamp ─► latch ─► T[k+3]     slice_k, k = -3..+3
                        32 MIM,     offset     PHI3,
                        8 NMOS      storage    SR hold
 T[6:0], CLKO, RST_N ──► seavane_enc (SystemVerilog) ──► CODE[2:0], OVER, UNDER
```

## Results

The +24 mV slice (array, switches, preamplifier and latch) is drawn by
layout/slice.py and passes DRC and LVS. In the channel's benches that slice
runs extracted whole and every slice's latch runs extracted; the other six
preamplifiers, the arrays, the phase generator, the bootstrapped lines and the
bias run as schematics. Every figure below comes from the clean-clone
`.ci/run` of commit aab212d ("CI of aab212d" in the run column), the shipped
circuit with its clearing window, 1 um latch precharge and MODE100. That run
took 55.6 minutes on 8 cores and ended SIGNOFF OPEN for signoff/seavane.toml
(47 of 50 items met; switch_stress, switch_tau and alpha_gain_hot_low missed
and on the pending list) and SIGNOFF PASS for signoff/slice_p3.toml, with all
five planted faults caught. ngspice runs with 1 pS from every node to ground
(doc/design_notes.rst, CI time), and with it found every bench's operating
point, at ss_cold too, without its transient fallback.
`signoff/pending` lists every row that is not met.

| Row | Limit | Worst | Where | Netlist | Run | Status |
|---|---|---|---|---|---|---|
| Threshold error, mean +/- 3 sigma, 20 samples | +/-4 mV | +3.64 mV (-16 mV slice) | ss_hot (tt +2.83, ss_cold +2.43, ff_cold +3.09 mV) | slice p3 and latches extracted | CI of aab212d | met |
| Drawn +24 mV slice alone, nominal | +/-4 mV | -0.875 mV | ff_cold | extracted | CI of aab212d, signoff/slice_p3.toml | met |
| Overdrive settled 3.5 ns after the reference lines rise | 90 % | 91.0 % | ss_cold | preamp schematic, latch extracted | CI of aab212d | met |
| Threshold movement, input common mode 0.45 to 0.75 V | 1 mV | 0.5 mV | every corner | extracted | CI of aab212d | met |
| Input-referred noise with kT/C, estimated from .noise | 400 uV (stretch 250) | 162 uV | ss_hot | schematic | CI of aab212d | met, stretch met |
| Latch valid after PHI3 at 1 mV | 3 ns | 2.12 ns | ss_hot, in the latch bench: 100 ps strobe edge, inputs at VDD - 0.3 V; the phase generator's own strobe is slower, so the decision in the channel takes longer | latch extracted | CI of aab212d | met |
| Ramp at 50 MS/s, code errors and missing codes | 0 | 0 | every corner | extracted | CI of aab212d | met |
| Ramp at 100 MS/s (MODE100), codes never produced (stretch) | 0 | 0 | every corner | extracted | CI of aab212d | stretch met |
| Phase-1 storage window at 100 MS/s, PHI1S falling to PHI1 falling (stretch) | 1.48 ns | 1.23 ns | ss_hot | schematic | CI of aab212d | stretch missed |
| Power at 50 MS/s, channel without the encoder's logic, and the encoder | 1.1 mW | 0.941 mW and 22.5 to 34.4 uW, 0.976 mW at most together | tt (encoder: slow and fast Liberty corners at the ramp's activity) | extracted (encoder: routed) | CI of aab212d | met |
| Phase margin of the phi1 loop, differential and common mode | 60 deg | 87.8 and 114.4 deg | ss_cold | preamp schematic | CI of aab212d | met |
| Memory of a +/-34 mV sample at VIN | 100 uV | 58.0 uV | ss_hot (17.7 ss_cold, 7.1 tt, 15.1 ff_cold) | extracted | CI of aab212d | met |
| Latch offset, sigma over 20 samples | 2.5 mV | 1.99 mV | tt, the one corner the sign-off runs it at | latch extracted | CI of aab212d | met |
| Largest VGS, VGD, VDS, VGB, VDB or VSB of any device in the switches bench | 1.6 V | 1.98 V (n+ on a bootstrapped line to the substrate) | ff_cold (1.77 V or more at every corner) | schematic | CI of aab212d | missed, pending |
| Bottom plates' settling time constant | 0.5 ns | 0.775 ns | ss_hot (0.59 ns or more at every corner) | schematic | CI of aab212d | missed, pending |
| Bottom plate's residual of a 68 mV step | 10 uV | under 0.0001 uV | ss_hot | schematic | CI of aab212d | met |
| alpha times gain at fast transistors, 125 C and 1.08 V | 5 | 3.65 | that crossing alone | preamp schematic | CI of aab212d | missed, pending |
| PHI3 high before the latch resets | 3.5 ns | 3.66 ns | ss_cold | schematic | CI of aab212d | met |
| Clearing window: PHI4 after the decision, PHI4 before the reference lines fall, latch reset inside the window | 0.25, 0.9 and 0.5 ns | 0.476, 1.04 and 0.727 ns | ss_hot, ss_cold and ff_cold | schematic | CI of aab212d | met |
| Model against transistors, mean threshold error of each slice | 1 mV | 0.227 mV (+24 mV slice) | ff_cold (tt 0.125, ss_hot 0.130, ss_cold 0.124 mV) | model; its staircase with slice p3 and latches extracted | CI of aab212d | met |
| Latch offset sigma at VIN, worst slice | 0.5 mV | 0.371 mV | ss_hot | model, from the extracted latch | CI of aab212d | met |
| Encoder testbench failures and unknown outputs after reset | 0 | 0 and 0 | Icarus | RTL | CI of aab212d | met |
| Encoder through the stock flow: violations, setup and hold slack with 5 % derate | 0, 0 ns | 0; setup 0.393 and 0.461 ns, hold 0.771 and 0.321 ns | slow and fast Liberty corners | routed | CI of aab212d | met |

The extracted preamplifier, run in its own bench (`signoff sim`, work tree)
with the 40 um latch pair of that time, before the clearing window and its
output equaliser, gave alpha 0.841 at ff_cold and 87 percent settling 3.5 ns
after the reference lines at ss_hot, below the 0.85 and 90 percent that the
budget assumed; it has not been rerun on the shipped preamplifier. The rows
alpha and overdrive_settled judge its schematic, because the six undrawn
slices use it. The encoder's power comes from the flow's power report at the
ramp's activity. doc/datasheet.rst is the user guide, with the error budget of
each slice at each corner, and doc/model.rst describes the threshold model,
its agreement with the transistors and the DNL and INL that it predicts over
long records (worst DNL -0.123 LSB and INL +0.131 LSB at ff_cold, no sample
off by more than one code, model, `make -j3 linearity` with commit fad9ca8,
which predates the clearing window, the 1 um latch precharge and MODE100; not
rerun since).

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | one supply |
| CLK | in | CMOS, 50 MS/s, 50 % | high is the sampling half |
| VINP, VINN | in | common mode 0.45 to 0.75 V, VIN within +/-34 mV | source of 100 Ohm or less |
| REFP, REFN | in | 0.632 V and 0.568 V | source of 50 Ohm or less |
| IBIAS | in | 10 uA sunk | from the chip's bias block |
| MODE100 | in | CMOS, static | low for 50 MS/s, high for 100 MS/s |
| RST_N | in | CMOS, active low | encoder reset, asynchronous |
| CODE[2:0], OVER, UNDER | out | CMOS | registered on CLKO, which rises as PHI1 falls, one cycle after the sample |

OVER is asserted exactly with code 7 (VIN above +24 mV) and UNDER exactly with
code 0 (VIN below -24 mV). During reset the encoder shows code 4 with both flags
low.

## Setting up and running

The project needs ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Icarus
Verilog, Python 3, a Python with KLayout's `klayout` module in `$PYTHON_EXE`
(it draws the layout), and `signoff`, the sign-off tool that judges every
figure against the specification's limits. `make test` makes its own Python
environment with pytest in build/venv. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in
`signoff/pending`.

Run the whole-channel ramp at the typical corner. It prints the code and flags
of every sample:

    make ramp

Run the tests:

    make test

Any bench runs alone at one corner with `make bench BENCH=thresholds
CORNER=ss_cold`. `make layout` draws the latch, the preamplifier and the
+24 mV slice into build/gds, and `make crossings` runs each block's shortest
bench at the crossing corners (doc/crossings.rst). `make -j2 linearity` runs
the model bench at the four corners and writes the DNL and INL of long ramp
and sine records through the model to build/linearity (doc/model.rst). The
whole sign-off is
`make signoff`, and `.ci/run` installs what it needs, builds, tests and signs
off both configurations as CI does.

The datasheet (doc/datasheet.rst) takes its figures and curves from one
sign-off run. `make record FROM=build/signoff RUN="clean-clone CI of commit
HASH"` writes the run's figures to doc/data, `make datasheet` writes the
datasheet's tables from them, and `make plots` draws doc/threshold_error.png,
doc/ramp_transfer.png and doc/linearity.png with matplotlib, which it installs
in build/plotenv. The linearity plot reads build/linearity/linearity.csv from
`make linearity` and fails without it.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one block a file; slice.sp and seavane.sp are the levels above the leaves |
| layout/ | the layout script of the latch, the preamplifier and the +24 mV slice, and its picture |
| rtl/ | the encoder |
| benches/ | ngspice decks, their fixture and phase-1 start, the two-pass control lines that the thresholds and common-mode decks share, and the generated staircases |
| seavane/ | threshold measurement, ramp check, stimulus generator, threshold model and its DNL and INL, and the datasheet's recorder, tables and plots |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossing corners, run outside CI |
| tests/ | tests of the Python code, their cases and the planted faults |
| doc/ | datasheet, design review, design notes, the threshold model, the attempts on a missed row, the crossings, the layout's picture, and the datasheet's recorded figures (doc/data) and plots |
