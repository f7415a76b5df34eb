* Seavane bias

.subckt bias IBIAS MODE100 VBN VDD VSS

* Diode
XMD VBN GD VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ bias unit, the tails repeat it, long for output resistance

* Port link
* No filter capacitor on VBN. With 1 pF behind 10 kOhm, VBN took about 60 ns to settle after
* power-up and the tail currents were still moving in the fourth conversion. The 42 tail
* gates give VBN about 1.7 pF on their own.
XRF IBIAS VBN VSS rppd w=0.5u l=0.96u $ 500 Ohm, joins the two ports

* Diode for 100 MS/s
* In MODE100 IBIAS flows in XMF, half a bias unit, so VBN rises and each tail carries about
* 2.2 times its current. XMD is switched at its gate, so no switch carries its current and VBN
* at 50 MS/s stays within 10 ppm of XMD alone. The mode devices take no mismatch draw, so the
* 50 MS/s channel keeps the draws of its fixed seeds.
XMF DF VBN VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u mm_ok=0 $ half a unit, loop crossover 88 MHz at ss_hot
XSF VBN MODE100 DF VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u mm_ok=0 $ drain switch, leaks 9 ppm of IBIAS at ss_hot, less than XMF would with its gate low

* Gate of XMD
XSDN GD MODEB VBN VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u mm_ok=0 $ carries only the gate charge
XSDP GD MODE100 VBN VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u mm_ok=0 $ helps where XSDN is weak, VBN 0.44 V at ss_cold
XKD GD MODE100 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u mm_ok=0 $ holds XMD off in MODE100, minimum for leakage

* Mode inverter
XMMN MODEB MODE100 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u mm_ok=0 $ static, minimum
XMMP MODEB MODE100 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u mm_ok=0 $ static, minimum

.ends bias
