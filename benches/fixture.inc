* Seavane bench fixture

* Supply and clock (CLK through 50 Ohm with 100 ps edges, 20 fF of pin and wire)
* Ramp VDD from zero, because the operating point of the phase generator and
* the bootstrapped lines does not converge at ss_cold
Vdd vdd 0 pwl(0 0 1n {vdd})
Vclk clk_source 0 pulse(0 {vdd} 0.5n 100p 100p {period/2-100p} {period})
Rclk clk_source clk 50
Cclk clk 0 20f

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
