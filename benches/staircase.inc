* Seavane staircase fixture: seven slices on their own sources

* Staircases: 700 Ohm per pin gives each slice the shared pin's time constant
Rboostp cm boostp 100
Rboostn cm boostn 100
Rp_m3 srcp_m3 inp_m3 700
Rn_m3 srcn_m3 inn_m3 700
Rp_m2 srcp_m2 inp_m2 700
Rn_m2 srcn_m2 inn_m2 700
Rp_m1 srcp_m1 inp_m1 700
Rn_m1 srcn_m1 inn_m1 700
Rp_z0 srcp_z0 inp_z0 700
Rn_z0 srcn_z0 inn_z0 700
Rp_p1 srcp_p1 inp_p1 700
Rn_p1 srcn_p1 inn_p1 700
Rp_p2 srcp_p2 inp_p2 700
Rn_p2 srcn_p2 inn_p2 700
Rp_p3 srcp_p3 inp_p3 700
Rn_p3 srcn_p3 inn_p3 700

xdut clk inp_m3 inn_m3 inp_m2 inn_m2 inp_m1 inn_m1 inp_z0 inn_z0 inp_p1 inn_p1 inp_p2 inn_p2 inp_p3 inn_p3 boostp boostn refp refn ibias 0 t0 t1 t2 t3 t4 t5 t6 clko vdd 0 seavane_split

* Encoder inputs: bridges of a few fF
cload0 t0 0 2f
cload1 t1 0 2f
cload2 t2 0 2f
cload3 t3 0 2f
cload4 t4 0 2f
cload5 t5 0 2f
cload6 t6 0 2f
