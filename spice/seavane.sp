* Seavane channel

.subckt seavane_split CLK VINP_M3 VINN_M3 VINP_M2 VINN_M2 VINP_M1 VINN_M1 VINP_Z0 VINN_Z0 VINP_P1 VINN_P1 VINP_P2 VINN_P2 VINP_P3 VINN_P3 VINP VINN REFP REFN IBIAS MODE100 T0 T1 T2 T3 T4 T5 T6 CLKO VDD VSS
xbias IBIAS MODE100 vbn VDD VSS bias
xclkgen CLK phi1 phi1b phi1s phi1sb phi1d phi1db phi2 phi2b phi2d phi2db phi3 phi3b phi4 CLKO MODE100 VDD VSS clkgen
xboost phi1d phi1db phi2d phi2db VINP VINN REFP REFN g1p g1n g2p g2n VDD VSS boost

xs_m3 VINP_M3 VINN_M3 REFP REFN g1p g1n g2p g2n phi1 phi1b phi1s phi1sb phi4 phi3 phi3b vbn T0 tb0 VDD VSS slice_m3
xs_m2 VINP_M2 VINN_M2 REFP REFN g1p g1n g2p g2n phi1 phi1b phi1s phi1sb phi4 phi3 phi3b vbn T1 tb1 VDD VSS slice_m2
xs_m1 VINP_M1 VINN_M1 REFP REFN g1p g1n g2p g2n phi1 phi1b phi1s phi1sb phi4 phi3 phi3b vbn T2 tb2 VDD VSS slice_m1
xs_z0 VINP_Z0 VINN_Z0 REFP REFN g1p g1n g2p g2n phi1 phi1b phi1s phi1sb phi4 phi3 phi3b vbn T3 tb3 VDD VSS slice_z0
xs_p1 VINP_P1 VINN_P1 REFP REFN g1p g1n g2p g2n phi1 phi1b phi1s phi1sb phi4 phi3 phi3b vbn T4 tb4 VDD VSS slice_p1
xs_p2 VINP_P2 VINN_P2 REFP REFN g1p g1n g2p g2n phi1 phi1b phi1s phi1sb phi4 phi3 phi3b vbn T5 tb5 VDD VSS slice_p2
xs_p3 VINP_P3 VINN_P3 REFP REFN g1p g1n g2p g2n phi1 phi1b phi1s phi1sb phi4 phi3 phi3b vbn T6 tb6 VDD VSS slice_p3

* Estimated wire loads: lines that run along the seven slices (about 250 um on
* Metal2 at 0.12 fF/um with their neighbours) and the outputs to the encoder
cw_g1p g1p VSS 60f
cw_g1n g1n VSS 60f
cw_g2p g2p VSS 60f
cw_g2n g2n VSS 60f
cw_phi1 phi1 VSS 30f
cw_phi1b phi1b VSS 30f
cw_phi1s phi1s VSS 30f
cw_phi1sb phi1sb VSS 30f
cw_phi3 phi3 VSS 30f
cw_phi3b phi3b VSS 30f
cw_phi4 phi4 VSS 30f
cw_vbn vbn VSS 30f
cw_clko CLKO VSS 20f
cw_t0 T0 VSS 10f
cw_t1 T1 VSS 10f
cw_t2 T2 VSS 10f
cw_t3 T3 VSS 10f
cw_t4 T4 VSS 10f
cw_t5 T5 VSS 10f
cw_t6 T6 VSS 10f
.ends

.subckt seavane CLK VINP VINN REFP REFN IBIAS MODE100 T0 T1 T2 T3 T4 T5 T6 CLKO VDD VSS
xchannel CLK VINP VINN VINP VINN VINP VINN VINP VINN VINP VINN VINP VINN VINP VINN VINP VINN REFP REFN IBIAS MODE100 T0 T1 T2 T3 T4 T5 T6 CLKO VDD VSS seavane_split
.ends
