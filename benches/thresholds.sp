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

let pass = 1
.include $ROOT/benches/two_pass.inc
wrdata thresholds.dat vdd phi3 t_m3 vin_m3 od_m3 t_m2 vin_m2 od_m2 t_m1 vin_m1 od_m1 t_z0 vin_z0 od_z0 t_p1 vin_p1 od_p1 t_p2 vin_p2 od_p2 t_p3 vin_p3 od_p3
.endc
.end
