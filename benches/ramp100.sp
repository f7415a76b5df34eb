Seavane ramp at 100 MS/s through the whole channel with the encoder acting

.include $ROOT/spice/slice.sp
.include $ROOT/spice/seavane.sp
.include $ROOT/benches/stimulus/ramp100.inc

.param cm=0.6
.include $ROOT/benches/fixture.inc

* Shared input pins through 100 Ohm
Rinp srcp_in inp 100
Rinn srcn_in inn 100

* MODE100 tied high
xdut clk inp inn refp refn ibias vdd t0 t1 t2 t3 t4 t5 t6 clko vdd 0 seavane

* Encoder reset, released in the first cycle
Vrst rst_n 0 pwl(0 0 5n 0 5.1n {vdd})

* Encoder in Icarus; the bridges read T at VDD/2, so an undecided slice is never unknown
.model encoder_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model encoder_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.model encoder_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seavane_enc.vvp"]
aencoder_in [clko rst_n t6 t5 t4 t3 t2 t1 t0] [dclko drst_n dt6 dt5 dt4 dt3 dt2 dt1 dt0] encoder_in
aencoder [dclko drst_n dt6 dt5 dt4 dt3 dt2 dt1 dt0] [dcode2 dcode1 dcode0 dover dunder] encoder_logic
aencoder_out [dcode2 dcode1 dcode0 dover dunder] [code2 code1 code0 over under] encoder_out

.tran 0.25n {tstop}

.control
save v(vdd) vdd#branch v(srcp_in) v(srcn_in) v(code0) v(code1) v(code2) v(over) v(under)
* Keep the other benches' trtol of 7; ngspice cuts it to 1 when an XSPICE
* instance is present, which doubles the timepoints
set xtrtol=7
run

* Average supply power over the conversions; the encoder's own power is not simulated
meas tran supply_current avg i(vdd) from=30.5n to=720.5n
let power = -1e3 * supply_current * v(vdd)[length(v(vdd)) - 1]
echo "power_mw = $&power"

* Write the ramp record for the code check
set wr_singlescale
set wr_vecnames
linearize v(vdd) v(srcp_in) v(srcn_in) v(code0) v(code1) v(code2) v(over) v(under)
let vdd = v(vdd)
let vin = v(srcp_in) - v(srcn_in)
let code0 = v(code0)
let code1 = v(code1)
let code2 = v(code2)
let over = v(over)
let under = v(under)
wrdata ramp.dat vdd vin code0 code1 code2 over under
.endc
.end
