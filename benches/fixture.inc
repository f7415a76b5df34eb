* Seavane bench fixture

* Supply and clock (CLK through 50 Ohm with 100 ps edges, 20 fF of pin and wire)
* Start at full supply with CLK held high until its first fall, so that the operating
* point is phase 1. The offset feedback then sets the top plates, which have no DC path
* in phase 2, where that operating point fails. From VDD at zero it needed ngspice's
* transient fallback at ss_cold.
Vdd vdd 0 {vdd}
Vclk clk_source 0 pulse({vdd} 0 {period/2+0.5n} 100p 100p {period/2-100p} {period})
Rclk clk_source clk 50
Cclk clk 0 20f

* Shunt every node with 1 TOhm. At ss_cold many nodes of the operating point are held
* only by leakage far below gmin (switches that are off, and the input lines on without
* bootstrap charge), and without the shunt the thresholds deck found no operating point.
.option gshunt=1e-12

* References through 50 Ohm
Vrefp refp_source 0 0.632
Rrefp refp_source refp 50
Vrefn refn_source 0 0.568
Rrefn refn_source refn 50

* Bias current from a 1 MOhm source
Ibias vdd ibias 10u
Rbias vdd ibias 1Meg

* Input common mode
Vcm cm 0 {cm}
