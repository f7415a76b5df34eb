# Seavane

Seavane is a 3-bit windowed flash error ADC for the digital control loop of a
multiphase buck converter, built on the sg13_lv devices of IHP SG13G2 for 1.08
to 1.32 V and -40 to 125 C. It converts VIN = VINP - VINN, the sensed output
less the loop reference, at 50 MS/s with an 8 mV LSB. Seven fully differential
slices compare VIN with thresholds at -24, -16, -8, 0, +8, +16 and +24 mV, each
set by a capacitor ratio from a 64 mV reference span. Every slice samples on the
bottom plates of its capacitors and stores its preamplifier's offset on the top
plates, so the switches' signal-dependent charge finds no path to the
comparison. A SystemVerilog encoder turns the thermometer word into a code with
window flags.

## Block diagram

```
 CLK ──► clkgen ──► PHI1, PHI1S, PHI1D, PHI2, PHI2D, PHI3 (and complements), CLKO
            └─────► boost ──► G1P, G1N (PHI1D, bootstrapped on VINP, VINN)
                              G2P, G2N (PHI2D, bootstrapped on REFP, REFN)
 IBIAS ► bias ────► VBN (tail bias, shared)

 VINP/VINN/REFP/REFN ─► capdac_k ─► preamp ─► latch ─► T[k+3]     slice_k, k = -3..+3
                        32 MIM,     offset     PHI3,
                        8 NMOS      storage    SR hold
 T[6:0], CLKO, RST_N ──► seavane_enc (SystemVerilog) ──► CODE[2:0], OVER, UNDER
```

## Results

Every figure below comes from the schematic (no layout is drawn yet), from the
`signoff run signoff/seavane.toml` that `.ci/run` made on commit a19b4fa in a
fresh clone. It ended SIGNOFF OPEN: every miss is listed in `signoff/pending`.
The worst corner is given, over tt, ss_hot, ss_cold and ff_cold.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Threshold error, mean +/- 3 sigma over 20 mismatch samples, seven slices | +/-4 mV | -3.04 mV (+24 mV slice) | ff_cold | met |
| Threshold movement, input common mode 0.45 to 0.75 V | 1 mV | 0.50 mV | ss_hot | met |
| Input-referred noise with kT/C, estimated from .noise | 400 uV (stretch 250) | 200 uV | ss_hot | met, stretch met |
| Latch valid after PHI3 at 1 mV | 3 ns | 1.93 ns | ss_hot | met |
| Ramp at 50 MS/s, codes off by more than one or wrong flags | 0 | 0 | tt | met |
| Ramp at 50 MS/s, missing codes | 0 | 0 | every corner | met |
| Ramp at 100 MS/s, missing codes (stretch) | 0 | 7 | ss_hot | missed |
| Power at 50 MS/s, without the encoder's logic | 1.1 mW | 0.910 mW | tt | met |
| Phase margin of the phi1 loop | 60 deg | 87.6 deg | ss_cold | met |
| Memory of a +/-34 mV sample at VIN | 100 uV | 850 uV | ss_hot | missed (20 uV at tt) |
| Bottom-plate settling time constant, port included | 0.5 ns | 0.78 ns | ss_hot | missed |
| Bootstrapped gate above its pin, share of VDD | 0.9 | 0.915 | ff_cold | met |
| Latch offset, sigma over 20 samples | 2.5 mV | 2.09 mV | tt | met |

The Python model, the encoder's bench, reset test and flow, and the drawn
slice are not built yet, so their rows are open.

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | one supply |
| CLK | in | CMOS, 50 MS/s, 50 % | high is the sampling half |
| VINP, VINN | in | common mode 0.45 to 0.75 V, VIN within +/-34 mV | source of 100 Ohm or less |
| REFP, REFN | in | 0.632 V and 0.568 V | source of 50 Ohm or less |
| IBIAS | in | 10 uA sunk | from the chip's bias block |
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
bench at the crossing corners (doc/crossings.rst). The whole sign-off is
`make signoff`, and `.ci/run` installs what it needs, builds, tests and signs
off both configurations as CI does.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one block a file; slice.sp and seavane.sp are the levels above the leaves |
| layout/ | the layout script of the latch, the preamplifier and the +24 mV slice, and its picture |
| rtl/ | the encoder |
| benches/ | ngspice decks, their fixture and the generated staircases |
| seavane/ | threshold measurement, ramp check and stimulus generator |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossing corners, run outside CI |
| tests/ | tests of the Python code, their cases and the planted faults |
| doc/ | design review, design notes, the attempts on a missed row, the crossings and the layout's picture |
