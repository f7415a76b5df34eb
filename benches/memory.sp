Seavane memory of the previous sample

.include $ROOT/spice/slice.sp
.include $ROOT/spice/seavane.sp
.include $ROOT/benches/stimulus/memory.inc

.param cm=0.6
.include $ROOT/benches/fixture.inc

* Shared input pins through 100 Ohm
Rinp srcp_in inp 100
Rinn srcn_in inn 100

xdut clk inp inn refp refn ibias 0 t0 t1 t2 t3 t4 t5 t6 clko vdd 0 seavane
cload0 t0 0 2f
cload1 t1 0 2f
cload2 t2 0 2f
cload3 t3 0 2f
cload4 t4 0 2f
cload5 t5 0 2f
cload6 t6 0 2f

.tran 0.25n {tstop}

.control
save v(vdd) v(xdut.xchannel.phi3) v(xdut.xchannel.xs_p3.outp) v(xdut.xchannel.xs_p3.outn) v(xdut.xchannel.xs_m3.outp) v(xdut.xchannel.xs_m3.outn)
run
let odp = v(xdut.xchannel.xs_p3.outn) - v(xdut.xchannel.xs_p3.outp)
let odm = v(xdut.xchannel.xs_m3.outn) - v(xdut.xchannel.xs_m3.outp)
let half = 0.5 * v(vdd)[length(v(vdd)) - 1]

* Find PHI3 in the comparison half of each compared cycle
meas tran strobe_pa when v(xdut.xchannel.phi3)=$&half rise=1 from=90.5n
meas tran strobe_pb when v(xdut.xchannel.phi3)=$&half rise=1 from=130.5n
meas tran strobe_pc when v(xdut.xchannel.phi3)=$&half rise=1 from=170.5n
meas tran strobe_ma when v(xdut.xchannel.phi3)=$&half rise=1 from=210.5n
meas tran strobe_mb when v(xdut.xchannel.phi3)=$&half rise=1 from=250.5n
meas tran strobe_mc when v(xdut.xchannel.phi3)=$&half rise=1 from=290.5n

* Read each overdrive just ahead of its own strobe, as the latch sees it
* Slice +24 mV: +24 after -34 (A), +24 after +34 (B), +25 after +34 (C)
let read_pa = strobe_pa - 0.25n
let read_pb = strobe_pb - 0.25n
let read_pc = strobe_pc - 0.25n
meas tran pa find odp at=$&read_pa
meas tran pb find odp at=$&read_pb
meas tran pc find odp at=$&read_pc
* Slice -24 mV: -24 after +34 (A), -24 after -34 (B), -23 after -34 (C)
let read_ma = strobe_ma - 0.25n
let read_mb = strobe_mb - 0.25n
let read_mc = strobe_mc - 0.25n
meas tran ma find odm at=$&read_ma
meas tran mb find odm at=$&read_mb
meas tran mc find odm at=$&read_mc

* Refer the difference to the input by the 1 mV calibration step
let memory_p3 = 1000 * abs(pa - pb) / abs(pc - pb)
let memory_m3 = 1000 * abs(ma - mb) / abs(mc - mb)
let residual = memory_p3
if memory_m3 > memory_p3
  let residual = memory_m3
end
echo "memory_p3_uv = $&memory_p3"
echo "memory_m3_uv = $&memory_m3"
echo "residual_uv = $&residual"
.endc
.end
