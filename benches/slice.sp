Seavane drawn +24 mV slice alone on its staircase

.include $ROOT/spice/slice.sp
.include $ROOT/spice/bias.sp
.include $ROOT/spice/clkgen.sp
.include $ROOT/spice/boost.sp
.include $ROOT/benches/stimulus/slice.inc

.param cm=0.6 period=20n
.include $ROOT/benches/fixture.inc

* Phase generator, bootstrapped lines and bias of the channel
xbias ibias 0 vbn vdd 0 bias
xclkgen clk phi1 phi1b phi1s phi1sb phi1d phi1db phi2 phi2b phi2d phi2db phi3 phi3b phi4 clko 0 vdd 0 clkgen
xboost phi1d phi1db phi2d phi2db boostp boostn refp refn g1p g1n g2p g2n vdd 0 boost
Rboostp cm boostp 100
Rboostn cm boostn 100

* The slice's share of the shared pins. Seven slices share each 100 Ohm input and 50 Ohm
* reference source, so 700 Ohm and 350 Ohm give this slice the channel's time constants.
Rp srcp_p3 inp 700
Rn srcn_p3 inn 700
Rrp refp refp_slice 300
Rrn refn refn_slice 300
xslice inp inn refp_slice refn_slice g1p g1n g2p g2n phi1 phi1b phi1s phi1sb phi4 phi3 phi3b vbn t tb vdd 0 slice_p3
Ct t 0 2f

* Six more slices on the shared lines: switch gates on the bootstrapped lines, and the
* preamplifier and latch gates on the phases (estimated from the schematics' gate areas)
.subckt six_switch_gates G P
XM1 P G P 0 sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM2 P G P 0 sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM3 P G P 0 sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM4 P G P 0 sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM5 P G P 0 sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM6 P G P 0 sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
.ends six_switch_gates
xl1 g1p boostp six_switch_gates
xl2 g1n boostn six_switch_gates
xl3 g2p refp six_switch_gates
xl4 g2n refn six_switch_gates
Cw_g1p g1p 0 60f
Cw_g1n g1n 0 60f
Cw_g2p g2p 0 60f
Cw_g2n g2n 0 60f
Cl_phi1 phi1 0 60f
Cl_phi1b phi1b 0 330f
Cl_phi1s phi1s 0 50f
Cl_phi1sb phi1sb 0 130f
Cl_phi3 phi3 0 60f
Cl_phi3b phi3b 0 40f
Cl_phi4 phi4 0 380f
Cl_vbn vbn 0 1.5p
Cl_clko clko 0 20f

.tran 0.25n {tstop}

.control
save v(vdd) v(phi3) v(t) v(srcp_p3) v(srcn_p3) v(xslice.outp) v(xslice.outn)
run

* Write the staircase record for the threshold measurement
set wr_singlescale
set wr_vecnames
linearize
let vdd = v(vdd)
let phi3 = v(phi3)
let t_p3 = v(t)
let vin_p3 = v(srcp_p3) - v(srcn_p3)
let od_p3 = v(xslice.outn) - v(xslice.outp)
wrdata slice.dat vdd phi3 t_p3 vin_p3 od_p3
.endc
.end
