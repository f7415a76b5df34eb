* Non-overlapping phase generator

* Gates
.subckt clkgen_inv A Y VDD VSS wn=0.3u wp=0.6u l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w={wn} l={l} as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
XMP Y A VDD VDD sg13_lv_pmos w={wp} l={l} as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
.ends clkgen_inv

.subckt clkgen_nand2 A B Y VDD VSS wn=0.6u wp=0.6u
XMN1 Y A NS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
XMN2 NS B VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
XMP1 Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
XMP2 Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
.ends clkgen_nand2

.subckt clkgen_nor2 A B Y VDD VSS wn=0.3u wp=1.2u
XMN1 Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
XMN2 Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
XMP1 PS A VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
XMP2 Y B PS VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
.ends clkgen_nor2

.subckt clkgen_nor3 A B C Y VDD VSS wn=0.5u wp=1.8u
XMN1 Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
XMN2 Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
XMN3 Y C VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
XMP1 PS1 A VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
XMP2 PS2 B PS1 VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
XMP3 Y C PS2 VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
.ends clkgen_nor3

* Rising-edge delay from a poly resistor and a MIM capacitor. OUT rises about 0.7 RC after
* IN rises and falls two gate delays after IN falls, because XMR empties the capacitor at once.
.subckt clkgen_rcdelay IN OUT OUTB MODE100 VDD VSS rl=80u cw=5.755u cs=5.755u
XI1 IN INB VDD VSS clkgen_inv wn=0.3u wp=0.6u
XMC RT INB VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u $ a few percent of R
XR1 RT CN VSS rppd w=0.5u l={rl}
XC1 CN VSS cap_cmim w={cw} l={cw}
XMR CN INB VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u $ empties 100 fF in 0.1 ns
XMDN OUTB CN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMDP OUTB CN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XI2 OUTB OUT VDD VSS clkgen_inv wn=0.3u wp=0.6u

* Capacitor switched out at 100 MS/s
* XC1 and XC2 together give the 101.2 fF of the former single 8.16 um square at tt, and within
* 0.06 % at the other corners. The mode devices take no mismatch draw, so the 50 MS/s channel
* keeps the draws of its fixed seeds.
XC2 CN CB cap_cmim w={cs} l={cs} mm_ok=0 $ floats at 100 MS/s, leaving the switch junction
XMS CB MODEB VSS VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u mm_ok=0 $ 0.2 % of the delay in series at 50 MS/s
XMMN MODEB MODE100 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u mm_ok=0 $ static, minimum
XMMP MODEB MODE100 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u mm_ok=0 $ static, minimum
.ends clkgen_rcdelay

.subckt clkgen CLK PHI1 PHI1B PHI1S PHI1SB PHI1D PHI1DB PHI2 PHI2B PHI2D PHI2DB PHI3 PHI3B PHI4 CLKO MODE100 VDD VSS

* Clock input
XI1 CLK CLKB VDD VSS clkgen_inv wn=0.5u wp=1u $ 3 fF on the bench clock
XI2 CLKB CLKI VDD VSS clkgen_inv wn=0.5u wp=1u

* Phase 1 starts only once PHI2D and PHI3 are low, and ends after CLK falls through XI14, XI15 and the NOR
XI14 CLKB CLKBX VDD VSS clkgen_inv wn=0.3u wp=0.6u l=0.4u $ delays only the fall of phase 1, the rise waits for PHI2D
XI15 CLKBX CLKBD VDD VSS clkgen_inv wn=0.3u wp=0.6u l=0.4u
XG1 CLKBD PHI2D PHI3 N1 VDD VSS clkgen_nor3
XI3 N1 N1B VDD VSS clkgen_inv wn=0.5u wp=1u
XD1 N1B PHI1 VDD VSS clkgen_inv wn=1u wp=2u $ 40 fF in about 60 ps
XD2 N1 PHI1B VDD VSS clkgen_inv wn=1u wp=2u $ 40 fF in about 60 ps

* Encoder clock, rising as PHI1 falls. The thermometer word of a sample is then held from its
* decision until the next decision, and CLKO lies near the middle of that window.
XI13 N1B N1C VDD VSS clkgen_inv wn=0.3u wp=0.6u
XD3 N1C CLKO VDD VSS clkgen_inv wn=0.5u wp=1u $ 20 fF, own driver so the encoder load stays off PHI1

* Short pulse at the start of phase 1
XR1 N1 D1S D1SB MODE100 VDD VSS clkgen_rcdelay rl=52u cw=5.755u cs=5.755u $ 27 kOhm and 100 fF (50 fF at 100 MS/s), about 3 ns at tt, leaves the loop time to store the offset
XG2 N1 D1SB S1B VDD VSS clkgen_nand2 wn=1.2u wp=1.2u
XI21 S1B S1 VDD VSS clkgen_inv wn=0.5u wp=1u

* Top-plate short: the start of phase 1 and the clearing window
XG5 S1 P4 PHI1SB VDD VSS clkgen_nor2 wn=1.2u wp=2.4u $ seven 16 um PMOS gates and wire, about 300 fF
XD4 PHI1SB PHI1S VDD VSS clkgen_inv wn=0.8u wp=1.6u $ seven 4 um NMOS gates and wire, about 100 fF

* Delayed phase 1 for the input lines. The chain sets the gap between the reference lines
* falling and the input lines rising, and lets PHI1 open first (0.15 ns at ff_cold).
XI4 N1 A1X VDD VSS clkgen_inv wn=0.3u wp=0.6u l=0.4u
XI5 A1X A1Y VDD VSS clkgen_inv wn=0.3u wp=0.6u l=0.4u
XI11 A1Y A1DB VDD VSS clkgen_inv wn=0.3u wp=0.6u
XI12 A1DB A1D VDD VSS clkgen_inv wn=0.3u wp=0.6u
XI6 A1D A1DDB VDD VSS clkgen_inv wn=0.5u wp=1u
XD5 A1DDB PHI1D VDD VSS clkgen_inv wn=1u wp=2u $ boost turn-on, about 15 fF
XD6 A1D PHI1DB VDD VSS clkgen_inv wn=1u wp=2u $ boost discharge gates, about 20 fF

* Phase 2 starts only once PHI1D is low. Its reference lines stay on until the strobe has
* ended and the clearing window has equalised the top plates, so the bottom plates never
* float with the last decision on them.
XG3 CLKI PHI1D N2 VDD VSS clkgen_nor2
XI7 N2 N2B VDD VSS clkgen_inv wn=0.3u wp=0.6u
XI8 N2B A2 VDD VSS clkgen_inv wn=0.3u wp=0.6u
XI17 P3 P3X VDD VSS clkgen_inv wn=0.3u wp=0.6u l=0.4u $ holds the reference lines about 0.5 ns past PHI3 at ss_hot
XI18 P3X P3L VDD VSS clkgen_inv wn=0.3u wp=0.6u l=0.4u
XG8 A2 P3L A2HB VDD VSS clkgen_nor2
XI16 A2HB A2H VDD VSS clkgen_inv wn=0.3u wp=0.6u
XI9 A2H A2B VDD VSS clkgen_inv wn=0.5u wp=1u
XD7 A2B PHI2D VDD VSS clkgen_inv wn=1u wp=2u $ as PHI1D
XD8 A2H PHI2DB VDD VSS clkgen_inv wn=1u wp=2u $ as PHI1DB
XD9 A2B PHI2 VDD VSS clkgen_inv wn=0.3u wp=0.6u $ no load in the slices
XD10 A2 PHI2B VDD VSS clkgen_inv wn=0.3u wp=0.6u

* Latch strobe late in phase 2
* At 100 MS/s the strobe keeps a fifth of the capacitor, not half. About 1 ns of its delay is
* gates, and with half the capacitor PHI3 rose after CLK at ss_hot.
XR2 A2 D3 D3B MODE100 VDD VSS clkgen_rcdelay rl=80u cw=3.62u cs=7.295u $ 42 kOhm and 100 fF, 4 ns at tt (20 fF and 1.5 ns at 100 MS/s)
XG4 CLKBD D3 P3B VDD VSS clkgen_nand2 wn=1.2u wp=1.2u $ ends the strobe soon after CLK rises, ahead of the reference lines, so the latch resets inside the clearing window
XI10 P3B P3 VDD VSS clkgen_inv wn=0.6u wp=1.2u
* Drive the strobe at half strength. With 110 fF in 80 ps the seven latches fired so sharply
* that ngspice stopped with "timestep too small" at the fast corners.
XD11 P3B PHI3 VDD VSS clkgen_inv wn=1u wp=2u $ 110 fF in about 150 ps
XD12 P3 PHI3B VDD VSS clkgen_inv wn=1u wp=2u $ 110 fF in about 150 ps

* Clearing window, from the latch's decision until phase 1 has begun. It holds across the
* latch's reset and the fall of the reference lines, so neither leaves the last decision on
* the preamplifier outputs.
XR3 P3 D4 D4B VSS VDD VSS clkgen_rcdelay rl=24u cw=5.755u cs=5.755u $ 12.5 kOhm and 100 fF in both modes, the latch decision time at ss_hot
XG6 CLKI N1B HOLDB VDD VSS clkgen_nand2 wn=0.6u wp=0.6u $ CLK high and phase 1 not yet begun
XG7 D4B HOLDB P4 VDD VSS clkgen_nand2 wn=0.6u wp=0.6u
XI19 P4 P4B VDD VSS clkgen_inv wn=0.5u wp=1u
XD13 P4B PHI4 VDD VSS clkgen_inv wn=2u wp=4u $ seven equalisers and wire, about 430 fF
.ends clkgen
