* Control lines of a two-pass thresholds run, included inside .control by the thresholds
* and common-mode benches. The including deck sets pass (1, 2, ...) before each run and
* writes the vectors made at the end (vdd, phi3, and t_, vin_ and od_ of each slice).

* Run the coarse levels and stop once all but the last are decided
save v(vdd) v(xdut.phi3) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(srcp_m3) v(srcn_m3) v(xdut.xs_m3.outp) v(xdut.xs_m3.outn) v(srcp_m2) v(srcn_m2) v(xdut.xs_m2.outp) v(xdut.xs_m2.outn) v(srcp_m1) v(srcn_m1) v(xdut.xs_m1.outp) v(xdut.xs_m1.outn) v(srcp_z0) v(srcn_z0) v(xdut.xs_z0.outp) v(xdut.xs_z0.outn) v(srcp_p1) v(srcn_p1) v(xdut.xs_p1.outp) v(xdut.xs_p1.outn) v(srcp_p2) v(srcn_p2) v(xdut.xs_p2.outp) v(xdut.xs_p2.outn) v(srcp_p3) v(srcn_p3) v(xdut.xs_p3.outp) v(xdut.xs_p3.outn)
stop when time > $&fine_decide
tran 0.25n $&fine_stop

* Count each slice's coarse levels that decided 0 so far
let half = 0.5 * v(vdd)[length(v(vdd)) - 1]
let zeros_m3 = 0
let zeros_m2 = 0
let zeros_m1 = 0
let zeros_z0 = 0
let zeros_p1 = 0
let zeros_p2 = 0
let zeros_p3 = 0
let cycle = start_cycles
while cycle < start_cycles + coarse_count - 1
  let read = clock_delay + (cycle + 1.45) * period
  meas tran m3_$&pass$&cycle find v(t0) at=$&read
  meas tran m2_$&pass$&cycle find v(t1) at=$&read
  meas tran m1_$&pass$&cycle find v(t2) at=$&read
  meas tran z0_$&pass$&cycle find v(t3) at=$&read
  meas tran p1_$&pass$&cycle find v(t4) at=$&read
  meas tran p2_$&pass$&cycle find v(t5) at=$&read
  meas tran p3_$&pass$&cycle find v(t6) at=$&read
  let zeros_m3 = zeros_m3 + (m3_$&pass$&cycle lt half)
  let zeros_m2 = zeros_m2 + (m2_$&pass$&cycle lt half)
  let zeros_m1 = zeros_m1 + (m1_$&pass$&cycle lt half)
  let zeros_z0 = zeros_z0 + (z0_$&pass$&cycle lt half)
  let zeros_p1 = zeros_p1 + (p1_$&pass$&cycle lt half)
  let zeros_p2 = zeros_p2 + (p2_$&pass$&cycle lt half)
  let zeros_p3 = zeros_p3 + (p3_$&pass$&cycle lt half)
  let cycle = cycle + 1
end

* Start each fine window a coarse step and a margin below the first level above the flip
let start_m3 = nominal_m3 + coarse_first + (zeros_m3 - 1) * coarse_step - fine_margin
alter @eoffset_m3[gain] = $&start_m3
let start_m2 = nominal_m2 + coarse_first + (zeros_m2 - 1) * coarse_step - fine_margin
alter @eoffset_m2[gain] = $&start_m2
let start_m1 = nominal_m1 + coarse_first + (zeros_m1 - 1) * coarse_step - fine_margin
alter @eoffset_m1[gain] = $&start_m1
let start_z0 = nominal_z0 + coarse_first + (zeros_z0 - 1) * coarse_step - fine_margin
alter @eoffset_z0[gain] = $&start_z0
let start_p1 = nominal_p1 + coarse_first + (zeros_p1 - 1) * coarse_step - fine_margin
alter @eoffset_p1[gain] = $&start_p1
let start_p2 = nominal_p2 + coarse_first + (zeros_p2 - 1) * coarse_step - fine_margin
alter @eoffset_p2[gain] = $&start_p2
let start_p3 = nominal_p3 + coarse_first + (zeros_p3 - 1) * coarse_step - fine_margin
alter @eoffset_p3[gain] = $&start_p3

* Resolve each flip on its fine levels, in the same transient
delete all
resume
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
