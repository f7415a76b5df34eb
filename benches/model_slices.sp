Seavane model: slices held at their ideal thresholds

.include slices.spice
.include model_slices.inc

.param cm=0.6 period=20n
.include $ROOT/benches/fixture.inc

* Phase generator, bootstrapped lines and bias of the channel
xbias ibias 0 vbn vdd 0 bias
xclkgen clk phi1 phi1b phi1s phi1sb phi1d phi1db phi2 phi2b phi2d phi2db phi3 phi3b phi4 clko 0 vdd 0 clkgen
xboost phi1d phi1db phi2d phi2db boostp boostn refp refn g1p g1n g2p g2n vdd 0 boost
Rboostp cm boostp 100
Rboostn cm boostn 100

* Reference shares
* Seven slices draw equal charge from each 50 Ohm reference source, so 350 Ohm from a stiff
* source gives every slice here the channel's sag without coupling the slices to each other.
Vrefp_stiff refp_stiff 0 0.632
Vrefn_stiff refn_stiff 0 0.568

* Slices -24 mV, 0 mV and the drawn +24 mV
Rp_m3 srcp_m3 inp_m3 700
Rn_m3 srcn_m3 inn_m3 700
Rrp_m3 refp_stiff refp_m3 350
Rrn_m3 refn_stiff refn_m3 350
xs_m3 inp_m3 inn_m3 refp_m3 refn_m3 g1p g1n g2p g2n phi1 phi1b phi1s phi1sb phi4 phi3 phi3b vbn t_m3 tb_m3 vdd 0 slice_m3
Ct_m3 t_m3 0 12f

Rp_z0 srcp_z0 inp_z0 700
Rn_z0 srcn_z0 inn_z0 700
Rrp_z0 refp_stiff refp_z0 350
Rrn_z0 refn_stiff refn_z0 350
xs_z0 inp_z0 inn_z0 refp_z0 refn_z0 g1p g1n g2p g2n phi1 phi1b phi1s phi1sb phi4 phi3 phi3b vbn t_z0 tb_z0 vdd 0 slice_z0
Ct_z0 t_z0 0 12f

Rp_p3 srcp_p3 inp_p3 700
Rn_p3 srcn_p3 inn_p3 700
Rrp_p3 refp_stiff refp_p3 350
Rrn_p3 refn_stiff refn_p3 350
xs_p3 inp_p3 inn_p3 refp_p3 refn_p3 g1p g1n g2p g2n phi1 phi1b phi1s phi1sb phi4 phi3 phi3b vbn t_p3 tb_p3 vdd 0 slice_p3
Ct_p3 t_p3 0 12f

* Two more 0 mV slices on the 0 mV staircase, in which the control section plants a threshold
* shift on one input device (pair) and on one feedback switch (switch)
Rp_pair srcp_z0 inp_pair 700
Rn_pair srcn_z0 inn_pair 700
Rrp_pair refp_stiff refp_pair 350
Rrn_pair refn_stiff refn_pair 350
xs_pair inp_pair inn_pair refp_pair refn_pair g1p g1n g2p g2n phi1 phi1b phi1s phi1sb phi4 phi3 phi3b vbn t_pair tb_pair vdd 0 slice_z0
Ct_pair t_pair 0 12f

Rp_switch srcp_z0 inp_switch 700
Rn_switch srcn_z0 inn_switch 700
Rrp_switch refp_stiff refp_switch 350
Rrn_switch refn_stiff refn_switch 350
xs_switch inp_switch inn_switch refp_switch refn_switch g1p g1n g2p g2n phi1 phi1b phi1s phi1sb phi4 phi3 phi3b vbn t_switch tb_switch vdd 0 slice_z0
Ct_switch t_switch 0 12f

* Two absent slices on the shared lines: switch gates on the bootstrapped lines, and the
* preamplifier and latch gates on the phases (the loads of the slice bench, scaled to two)
.subckt two_switch_gates G P
XM1 P G P 0 sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM2 P G P 0 sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
.ends two_switch_gates
xl1 g1p boostp two_switch_gates
xl2 g1n boostn two_switch_gates
xl3 g2p refp two_switch_gates
xl4 g2n refn two_switch_gates
Cl_phi1 phi1 0 20f
Cl_phi1b phi1b 0 110f
Cl_phi1s phi1s 0 17f
Cl_phi1sb phi1sb 0 43f
Cl_phi3 phi3 0 20f
Cl_phi3b phi3b 0 13f
Cl_phi4 phi4 0 120f
Cl_vbn vbn 0 0.5p

* Wire loads of the channel
Cw_g1p g1p 0 60f
Cw_g1n g1n 0 60f
Cw_g2p g2p 0 60f
Cw_g2n g2n 0 60f
Cw_phi1 phi1 0 30f
Cw_phi1b phi1b 0 30f
Cw_phi1s phi1s 0 30f
Cw_phi1sb phi1sb 0 30f
Cw_phi3 phi3 0 30f
Cw_phi3b phi3b 0 30f
Cw_phi4 phi4 0 30f
Cw_vbn vbn 0 30f
Cw_clko clko 0 20f

.tran 0.25n {tstop}

.control
save v(vdd) v(phi3) v(srcp_m3) v(srcn_m3) v(srcp_z0) v(srcn_z0) v(srcp_p3) v(srcn_p3) v(xs_m3.outp) v(xs_m3.outn) v(xs_m3.topp) v(xs_m3.topn) v(xs_z0.outp) v(xs_z0.outn) v(xs_z0.topp) v(xs_z0.topn) v(xs_p3.outp) v(xs_p3.outn) v(xs_p3.topp) v(xs_p3.topn) v(xs_pair.outp) v(xs_pair.outn) v(xs_switch.outp) v(xs_switch.outn)

* Plant the shifts
alter @n.xs_pair.xpreamp.xm1.nsg13_lv_nmos[delvto] = $PAIR_PLANT
alter @n.xs_switch.xpreamp.xsp1.nsg13_lv_pmos[delvto] = $SWITCH_PLANT
run

* Write the record for the fit
set wr_singlescale
set wr_vecnames
linearize
let vdd = v(vdd)
let phi3 = v(phi3)
let vin_m3 = v(srcp_m3) - v(srcn_m3)
let od_m3 = v(xs_m3.outn) - v(xs_m3.outp)
let top_m3 = v(xs_m3.topp) - v(xs_m3.topn)
let vin_z0 = v(srcp_z0) - v(srcn_z0)
let od_z0 = v(xs_z0.outn) - v(xs_z0.outp)
let top_z0 = v(xs_z0.topp) - v(xs_z0.topn)
let vin_p3 = v(srcp_p3) - v(srcn_p3)
let od_p3 = v(xs_p3.outn) - v(xs_p3.outp)
let top_p3 = v(xs_p3.topp) - v(xs_p3.topn)
let vin_pair = v(srcp_z0) - v(srcn_z0)
let od_pair = v(xs_pair.outn) - v(xs_pair.outp)
let vin_switch = v(srcp_z0) - v(srcn_z0)
let od_switch = v(xs_switch.outn) - v(xs_switch.outp)
wrdata model_slices.dat vdd phi3 vin_m3 od_m3 top_m3 vin_z0 od_z0 top_z0 vin_p3 od_p3 top_p3 vin_pair od_pair vin_switch od_switch
.endc
.end
