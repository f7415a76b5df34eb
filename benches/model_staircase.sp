Seavane model staircase: each slice on a short staircase around its threshold

.include $ROOT/spice/slice.sp
.include $ROOT/spice/seavane.sp
.include $ROOT/benches/stimulus/model_staircase.inc

.param cm=0.6 period=20n
.include $ROOT/benches/fixture.inc

.include $ROOT/benches/staircase.inc

.tran 0.25n {tstop}

.control
save v(vdd) v(xdut.phi3) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(srcp_m3) v(srcn_m3) v(xdut.xs_m3.outp) v(xdut.xs_m3.outn) v(srcp_m2) v(srcn_m2) v(xdut.xs_m2.outp) v(xdut.xs_m2.outn) v(srcp_m1) v(srcn_m1) v(xdut.xs_m1.outp) v(xdut.xs_m1.outn) v(srcp_z0) v(srcn_z0) v(xdut.xs_z0.outp) v(xdut.xs_z0.outn) v(srcp_p1) v(srcn_p1) v(xdut.xs_p1.outp) v(xdut.xs_p1.outn) v(srcp_p2) v(srcn_p2) v(xdut.xs_p2.outp) v(xdut.xs_p2.outn) v(srcp_p3) v(srcn_p3) v(xdut.xs_p3.outp) v(xdut.xs_p3.outn)
run

* Write the staircase record for the threshold measurement
set wr_singlescale
set wr_vecnames
linearize
let vdd = v(vdd)
let phi3 = v(xdut.phi3)
let t_m3 = v(t0)
let vin_m3 = v(srcp_m3) - v(srcn_m3)
let od_m3 = v(xdut.xs_m3.outn) - v(xdut.xs_m3.outp)
let t_m2 = v(t1)
let vin_m2 = v(srcp_m2) - v(srcn_m2)
let od_m2 = v(xdut.xs_m2.outn) - v(xdut.xs_m2.outp)
let t_m1 = v(t2)
let vin_m1 = v(srcp_m1) - v(srcn_m1)
let od_m1 = v(xdut.xs_m1.outn) - v(xdut.xs_m1.outp)
let t_z0 = v(t3)
let vin_z0 = v(srcp_z0) - v(srcn_z0)
let od_z0 = v(xdut.xs_z0.outn) - v(xdut.xs_z0.outp)
let t_p1 = v(t4)
let vin_p1 = v(srcp_p1) - v(srcn_p1)
let od_p1 = v(xdut.xs_p1.outn) - v(xdut.xs_p1.outp)
let t_p2 = v(t5)
let vin_p2 = v(srcp_p2) - v(srcn_p2)
let od_p2 = v(xdut.xs_p2.outn) - v(xdut.xs_p2.outp)
let t_p3 = v(t6)
let vin_p3 = v(srcp_p3) - v(srcn_p3)
let od_p3 = v(xdut.xs_p3.outn) - v(xdut.xs_p3.outp)
wrdata thresholds.dat vdd phi3 t_m3 vin_m3 od_m3 t_m2 vin_m2 od_m2 t_m1 vin_m1 od_m1 t_z0 vin_z0 od_z0 t_p1 vin_p1 od_p1 t_p2 vin_p2 od_p2 t_p3 vin_p3 od_p3
.endc
.end
