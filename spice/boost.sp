* Bootstrapped gate drivers

* One bootstrapped line (Abo and Gray type). The PMOS devices sit in their own n-well on TOP,
* because TOP reaches pin + VDD while on and a well at VDD would forward-bias their junctions.
.subckt boost_line EN ENB BOTOFF PIN G VDD VSS

* Bootstrap capacitor, 3.2 pF: about 16 times the line load, so charge sharing keeps G - pin
* above 0.9 VDD at 0.767 V and 1.08 V. MINUS (Metal5) faces the pin side.
XC1 TOP BOT cap_cmim w=46u l=46u

* Recharge to VDD while off; 4.1 pF at cap_wcs refills within the 9 ns off time
XM1 VDD G TOP TOP sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ with XM2, RC about 1.5 ns at ss_hot
XM2 BOT BOTOFF VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ holds BOT within 50 mV of VSS while the line charges

* Connect TOP to the line
XM3 G X TOP TOP sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ line at 90 % within 1 ns; wider only lengthens the turn-off fight with XM9

* Precharge the line from VDD to VDD - VT, so less of the charge comes from the capacitor
XM11 VDD EN G VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Lift the bottom plate to the pin
XM4 BOT G PIN VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ passes the line's charge from the pin in about 0.3 ns

* Gate of XM3: held at TOP while off, at BOT while on
XM5 X G TOP TOP sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ weak, XM7 must override it
XM6 X G BOT VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Start the turn-on; XM7 overrides XM5 until G rises
XM7 X EN BOT VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Discharge the line. XM8 keeps the drain of XM9 below VDD while G is at pin + VDD, and it is
* twice as wide as XM9 so MID falls no faster than G (else XM8 sees G - MID above VDD).
XM8 G VDD MID VSS sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XM9 MID ENB VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
.ends boost_line

* Bottom-plate switch drive, ENB delayed on both edges. At turn-on XM2 holds BOT at VSS
* while the line takes its charge from TOP (released at once, BOT is pulled below VSS and
* XM7 sees 1.6 V); at turn-off it waits until XM4 is off, so no current runs from the pin.
.subckt boost_release EN BOTOFF VDD VSS
XM1 ENB1 EN VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XM2 ENB1 EN VDD VDD sg13_lv_pmos w=0.6u l=0.5u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XM3 END ENB1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.10p ad=0.10p ps=1.28u pd=1.28u
XM4 END ENB1 VDD VDD sg13_lv_pmos w=0.6u l=0.5u as=0.20p ad=0.20p ps=1.88u pd=1.88u

* Driver for the XM2 gates of two lines
XM5 BOTOFF END VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM6 BOTOFF END VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends boost_release

.subckt boost PHI1D PHI1DB PHI2D PHI2DB VINP VINN REFP REFN G1P G1N G2P G2N VDD VSS
XR1 PHI1D BOTOFF1 VDD VSS boost_release
XR2 PHI2D BOTOFF2 VDD VSS boost_release
XL1 PHI1D PHI1DB BOTOFF1 VINP G1P VDD VSS boost_line
XL2 PHI1D PHI1DB BOTOFF1 VINN G1N VDD VSS boost_line
XL3 PHI2D PHI2DB BOTOFF2 REFP G2P VDD VSS boost_line
XL4 PHI2D PHI2DB BOTOFF2 REFN G2N VDD VSS boost_line
.ends boost
