* Seavane preamplifier

.subckt preamp INP INN OUTP OUTN PHI1 PHI1B PHI1S PHI1SB PHI4 VBN VDD VSS

* Input pair
XM1 OUTN INP tail VSS sg13_lv_nmos w=30u l=0.2u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u $ near weak inversion for gm/Id, 6 um2 for 2.2 mV offset before storage
XM2 OUTP INN tail VSS sg13_lv_nmos w=30u l=0.2u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u $ matched to XM1

* Miller neutralization
* Each input sees the overlap of a half-width device on the opposite output, which cancels most
* of the pair's Cgd times the gain. Without it alpha falls to 0.85 at ff_cold.
XMN1 OUTP INP OUTP VSS sg13_lv_nmos w=15u l=0.13u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u $ half of XM1, overlap only
XMN2 OUTN INN OUTN VSS sg13_lv_nmos w=15u l=0.13u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u $ matched to XMN1

* Loads
XRL1 VDD OUTN VSS rppd w=0.5u l=53.8u $ 28 kOhm, 0.36 V drop at tt
XRL2 VDD OUTP VSS rppd w=0.5u l=53.8u $ matched to XRL1

* Tail, six bias units
XMT1 tail VBN VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ bias unit, 10 uA
XMT2 tail VBN VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ bias unit
XMT3 tail VBN VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ bias unit
XMT4 tail VBN VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ bias unit
XMT5 tail VBN VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ bias unit
XMT6 tail VBN VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ bias unit

* Load bleed
* Two thirds of each side's current comes from the PMOS bleed, so the rppd load can be three
* times larger for the same drop. A plain rppd load leaves alpha*gain below 5 at ss_hot.
XMBP1 OUTN pgate VDD VDD sg13_lv_pmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 10 uA at the tail level, long L keeps gm and noise low
XMBP2 OUTN pgate VDD VDD sg13_lv_pmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ matched to XMBP1
XMBN1 OUTP pgate VDD VDD sg13_lv_pmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ matched to XMBP1
XMBN2 OUTP pgate VDD VDD sg13_lv_pmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ matched to XMBP1

* Common-mode feedback in phase 1
* The top plates have no common-mode path but the 28 kOhm loads, which alone take about
* 50 ns to settle them after power-up. In phase 1 the bleed gates follow the tail, so a high
* common mode cuts the bleed and pulls the outputs down. The gates hold in phase 2, because
* the top plates then move with the reference common mode.
XMCS pgate PHI1 tail VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes the tail, 0.2 to 0.6 V
XRCH tail pgate VSS rhigh w=0.5u l=180u $ 490 kOhm, sets pgate when PHI1 is held low, about 70 ns with the bleed gates

* Offset storage feedback
* The switch sits on the output side, so its junctions load the output and not the top plate.
XSP1 fbp PHI1B OUTN VDD sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u $ about 0.45 kOhm at ss, passing 0.7 V
XSN1 OUTN PHI1 fbp VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ cancels part of the PMOS charge where it conducts
XRS1 fbp INP VSS rppd w=0.5u l=7.7u $ 4 kOhm, settling against phase margin
XSP2 fbn PHI1B OUTP VDD sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u $ matched to XSP1
XSN2 OUTP PHI1 fbn VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matched to XSN1
XRS2 fbn INN VSS rppd w=0.5u l=7.7u $ matched to XRS1

* Top-plate short on PHI1S
XSS1 INP PHI1SB INN VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=3.4p ad=2.72p ps=23.4u pd=18.7u $ about 1 kOhm at ss_hot, so the top plates follow the pins within 0.1 mV
XSS2 INP PHI1S INN VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ helps where the top plates sit low, off at ss_cold

* Output equaliser on the clearing window
* NMOS, because the latch's kickback holds the outputs near 0.5 V while PHI3 is high, where a
* PMOS with its body at VDD is off at ss_hot. Two halves meet at EQM, which XEQG lifts to VDD
* while the window is closed. A single device across the outputs sat at zero VDS through
* phase 1 and made a thresholds run several times slower in ngspice.
XEQP EQM PHI4 OUTP VSS sg13_lv_nmos w=12u l=0.13u ng=2 as=2.28p ad=4.08p ps=12.76u pd=25.36u $ with XEQN about 1.2 kOhm at ss_hot, under 2.9 kOhm; its inner diffusion on the output, about 7 fF off-state
XEQN EQM PHI4 OUTN VSS sg13_lv_nmos w=12u l=0.13u ng=2 as=2.28p ad=4.08p ps=12.76u pd=25.36u $ matched to XEQP
XEQG EQM PHI4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ keeps both halves off with their drains at VDD

.ends preamp
