Seavane thresholds: each slice on its own staircase, coarse then fine

.include $ROOT/spice/slice.sp
.include $ROOT/spice/seavane.sp
.include $ROOT/benches/stimulus/thresholds.inc

.param cm=0.6 period=20n
.include $ROOT/benches/fixture.inc

.include $ROOT/benches/staircase.inc

.tran 0.25n {tstop}

.control
set wr_singlescale
set wr_vecnames

* Bracket each flip with the coarse staircase
save v(vdd) v(xdut.phi3) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(srcp_m3) v(srcn_m3) v(xdut.xs_m3.outp) v(xdut.xs_m3.outn) v(srcp_m2) v(srcn_m2) v(xdut.xs_m2.outp) v(xdut.xs_m2.outn) v(srcp_m1) v(srcn_m1) v(xdut.xs_m1.outp) v(xdut.xs_m1.outn) v(srcp_z0) v(srcn_z0) v(xdut.xs_z0.outp) v(xdut.xs_z0.outn) v(srcp_p1) v(srcn_p1) v(xdut.xs_p1.outp) v(xdut.xs_p1.outn) v(srcp_p2) v(srcn_p2) v(xdut.xs_p2.outp) v(xdut.xs_p2.outn) v(srcp_p3) v(srcn_p3) v(xdut.xs_p3.outp) v(xdut.xs_p3.outn)
tran 0.25n $&coarse_stop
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
wrdata thresholds_coarse.dat vdd phi3 t_m3 vin_m3 od_m3 t_m2 vin_m2 od_m2 t_m1 vin_m1 od_m1 t_z0 vin_z0 od_z0 t_p1 vin_p1 od_p1 t_p2 vin_p2 od_p2 t_p3 vin_p3 od_p3

* Start each fine staircase one coarse step and a margin below the first level that decided 1
let half = 0.5 * v(vdd)[length(v(vdd)) - 1]
meas tran up_m3 when v(t0)=$&half rise=last
meas tran up_m2 when v(t1)=$&half rise=last
meas tran up_m1 when v(t2)=$&half rise=last
meas tran up_z0 when v(t3)=$&half rise=last
meas tran up_p1 when v(t4)=$&half rise=last
meas tran up_p2 when v(t5)=$&half rise=last
meas tran up_p3 when v(t6)=$&half rise=last
let start_m3 = nominal_m3 + coarse_first + (floor((up_m3 - decode_delay) / period) - start_cycles - 1) * coarse_step - fine_margin
let start_m2 = nominal_m2 + coarse_first + (floor((up_m2 - decode_delay) / period) - start_cycles - 1) * coarse_step - fine_margin
let start_m1 = nominal_m1 + coarse_first + (floor((up_m1 - decode_delay) / period) - start_cycles - 1) * coarse_step - fine_margin
let start_z0 = nominal_z0 + coarse_first + (floor((up_z0 - decode_delay) / period) - start_cycles - 1) * coarse_step - fine_margin
let start_p1 = nominal_p1 + coarse_first + (floor((up_p1 - decode_delay) / period) - start_cycles - 1) * coarse_step - fine_margin
let start_p2 = nominal_p2 + coarse_first + (floor((up_p2 - decode_delay) / period) - start_cycles - 1) * coarse_step - fine_margin
let start_p3 = nominal_p3 + coarse_first + (floor((up_p3 - decode_delay) / period) - start_cycles - 1) * coarse_step - fine_margin
alterparam start_m3 = $&start_m3
alterparam step_m3 = $&fine_step
alterparam start_m2 = $&start_m2
alterparam step_m2 = $&fine_step
alterparam start_m1 = $&start_m1
alterparam step_m1 = $&fine_step
alterparam start_z0 = $&start_z0
alterparam step_z0 = $&fine_step
alterparam start_p1 = $&start_p1
alterparam step_p1 = $&fine_step
alterparam start_p2 = $&start_p2
alterparam step_p2 = $&fine_step
alterparam start_p3 = $&start_p3
alterparam step_p3 = $&fine_step

* Resolve each flip on the fine staircase, with the same mismatch sample
reset
save v(vdd) v(xdut.phi3) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(srcp_m3) v(srcn_m3) v(xdut.xs_m3.outp) v(xdut.xs_m3.outn) v(srcp_m2) v(srcn_m2) v(xdut.xs_m2.outp) v(xdut.xs_m2.outn) v(srcp_m1) v(srcn_m1) v(xdut.xs_m1.outp) v(xdut.xs_m1.outn) v(srcp_z0) v(srcn_z0) v(xdut.xs_z0.outp) v(xdut.xs_z0.outn) v(srcp_p1) v(srcn_p1) v(xdut.xs_p1.outp) v(xdut.xs_p1.outn) v(srcp_p2) v(srcn_p2) v(xdut.xs_p2.outp) v(xdut.xs_p2.outn) v(srcp_p3) v(srcn_p3) v(xdut.xs_p3.outp) v(xdut.xs_p3.outn)
tran 0.25n $&fine_stop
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
