Seavane phi1 loop stability

* Supply and pins
Vdd vdd 0 {vdd}
Vinp vinp_source 0 0.6
Rinp vinp_source vinp 100
Vinn vinn_source 0 0.6
Rinn vinn_source vinn 100
Vrefp refp_source 0 0.632
Rrefp refp_source refp 50
Vrefn refn_source 0 0.568
Rrefn refn_source refn 50

* Boosted gate lines, input switches on
Vg1p g1p_source vinp {vdd}
Rg1p g1p_source g1p 100
Vg1n g1n_source vinn {vdd}
Rg1n g1n_source g1n 100
Vg2p g2p_source 0 0
Rg2p g2p_source g2p 100
Vg2n g2n_source 0 0
Rg2n g2n_source g2n 100

* Bias current from a 1 MOhm source, mode pin low for 50 MS/s
Ibias vdd ibias 10u
Rbias vdd ibias 1Meg
Vmode mode100_source 0 0
Rmode mode100_source mode100 1k
Xbias ibias mode100 vbn vdd 0 bias

* Phases
* The loop closes inside the preamp, so no pin can break it. The feedback switches are held
* open and the probe below takes their place. Their resistance, about 10 % of the series rppd,
* is left out of the loop.
Vphi1 phi1_source 0 0
Rphi1 phi1_source phi1 100
Vphi1b phi1b_source 0 {vdd}
Rphi1b phi1b_source phi1b 100
Vphi1s phi1s_source 0 0
Rphi1s phi1s_source phi1s 100
Vphi1sb phi1sb_source 0 {vdd}
Rphi1sb phi1sb_source phi1sb 100
Vphi3 phi3_source 0 0
Rphi3 phi3_source phi3 100
Vphi3b phi3b_source 0 {vdd}
Vphi4 phi4_source 0 0
Rphi3b phi3b_source phi3b 100
Rphi4 phi4_source phi4 100

* Slice front end
Xcapdac vinp vinn refp refn g1p g1n g2p g2n topp topn 0 capdac_z0
Xpreamp topp topn outp outn phi1 phi1b phi1s phi1sb phi4 vbn vdd 0 preamp
Xlatch outn outp phi3 phi3b t tb vdd 0 latch

* Estimated wire loads, as in the slice
Cw_topp topp 0 4f
Cw_topn topn 0 4f
Cw_outp outp 0 3f
Cw_outn outn 0 3f

* Probe in place of the feedback switches, driven differentially
Vprobep xpreamp.fbp outn dc 0 ac 0
Vproben xpreamp.fbn outp dc 0 ac 0
Iprobep 0 xpreamp.fbp dc 0 ac 0
Iproben 0 xpreamp.fbn dc 0 ac 0

.control
save outn xpreamp.fbp vprobep#branch

* Run the voltage injection
echo "stability: voltage injection, 50 MS/s"
alter @vprobep[acmag] = 1
alter @vproben[acmag] = -1
ac dec 40 1e5 1e10
let vreturn = v(outn)
let iforward = -i(vprobep)

* Run the current injection
echo "stability: current injection"
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = -1
ac dec 40 1e5 1e10
let vnode = v(xpreamp.fbp)
let inode = -i(vprobep)

* Solve the two-port at the break (Tian's method)
let sum_a = -inode/vnode
let sum_b = (1 + inode)/vnode
let y_ab = -ac1.iforward - sum_a*ac1.vreturn
let y_bb = ac1.iforward - sum_b*ac1.vreturn
let y_aa = sum_a - y_ab
let y_ba = sum_b - y_bb
let loop = (y_ab + y_ba)/(y_aa + y_bb)
let loop_db = vdb(loop)
let loop_deg = 180/pi*cph(loop)

* Report the crossover and the margin
meas ac crossover when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=crossover
let pm = 180 + phase_deg
let fc = crossover/1e6
let dc_db = loop_db[0]
echo "loop_gain_db = $&dc_db"
echo "crossover_mhz = $&fc"
echo "pm_deg = $&pm"

* Closed-loop time constant from the crossover
let loop_tau = 1e3/(2*pi*fc)
echo "loop_tau_ns = $&loop_tau"

* Common-mode pass
* PHI1 high closes XMCS as in phase 1 while PHI1B high keeps XSP1/XSP2 open, and the probes are
* driven in common mode. Tian's two-port is solved as above, less the conductance of XSN1/XSN2.
let supply = @vdd[dc]
alter vphi1 dc = $&supply

* Run the common-mode voltage injection
echo "stability: common-mode voltage injection"
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0
alter @vprobep[acmag] = 1
alter @vproben[acmag] = 1
ac dec 40 1e5 1e10
let cm_vreturn = v(outn)
let cm_iforward = -i(vprobep)

* Run the common-mode current injection
echo "stability: common-mode current injection"
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = 1
ac dec 40 1e5 1e10
let cm_vnode = v(xpreamp.fbp)
let cm_inode = -i(vprobep)

* Solve the common-mode two-port
let cm_sum_a = -cm_inode/cm_vnode
let cm_sum_b = (1 + cm_inode)/cm_vnode
let cm_y_ab = -ac3.cm_iforward - cm_sum_a*ac3.cm_vreturn
let cm_y_bb = ac3.cm_iforward - cm_sum_b*ac3.cm_vreturn
let cm_y_aa = cm_sum_a - cm_y_ab
let cm_y_ba = cm_sum_b - cm_y_bb

* Take XSN1/XSN2 out of the two-port
* They share PHI1 with XMCS and conduct below threshold across the probe (8 uS at ss_hot), which
* closes the loop at low frequency and hides 5 dB of gain there. Their conductance is the real part
* of the reverse admittance at 100 kHz. It is removed, so the whole switch is left out as in the
* differential pass.
let switch_leak = -real(cm_y_ba[0])
let cm_loop = (cm_y_ab + cm_y_ba + 2*switch_leak)/(cm_y_aa + cm_y_bb - 2*switch_leak)
let cm_loop_db = vdb(cm_loop)
let cm_loop_deg = 180/pi*cph(cm_loop)

* Report the common-mode crossover and margin
* A loop gain that stays below 0 dB cannot oscillate. It is reported as 180 degrees at 0 MHz.
let cm_dc_db = cm_loop_db[0]
let cm_pm = 180
let cm_fc = 0
if vecmax(cm_loop_db) > 0
  meas ac cm_crossover when cm_loop_db=0 fall=1
  meas ac cm_phase_deg find cm_loop_deg at=cm_crossover
  let cm_pm = 180 + cm_phase_deg
  let cm_fc = cm_crossover/1e6
end
echo "cm_loop_gain_db = $&cm_dc_db"
echo "cm_crossover_mhz = $&cm_fc"
echo "cm_pm_deg = $&cm_pm"

* Same loop in MODE100, with the raised bias
let supply_100 = @vdd[dc]
alter vmode dc = $&supply_100
alter vphi1 dc = 0

* Run the voltage injection
echo "stability: voltage injection, MODE100"
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0
alter @vprobep[acmag] = 1
alter @vproben[acmag] = -1
ac dec 40 1e5 1e10
let vreturn_100 = v(outn)
let iforward_100 = -i(vprobep)

* Run the current injection
echo "stability: current injection, MODE100"
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = -1
ac dec 40 1e5 1e10
let vnode_100 = v(xpreamp.fbp)
let inode_100 = -i(vprobep)

* Solve the two-port
let sum_a_100 = -inode_100/vnode_100
let sum_b_100 = (1 + inode_100)/vnode_100
let y_ab_100 = -ac5.iforward_100 - sum_a_100*ac5.vreturn_100
let y_bb_100 = ac5.iforward_100 - sum_b_100*ac5.vreturn_100
let y_aa_100 = sum_a_100 - y_ab_100
let y_ba_100 = sum_b_100 - y_bb_100
let loop_100 = (y_ab_100 + y_ba_100)/(y_aa_100 + y_bb_100)
let loop_db_100 = vdb(loop_100)
let loop_deg_100 = 180/pi*cph(loop_100)

* Report the crossover and the margin
meas ac crossover_100 when loop_db_100=0 fall=1
meas ac phase_deg_100 find loop_deg_100 at=crossover_100
let pm_100 = 180 + phase_deg_100
let fc_100 = crossover_100/1e6
let dc_db_100 = loop_db_100[0]
let loop_tau_100 = 1e3/(2*pi*fc_100)
echo "loop_gain_100_db = $&dc_db_100"
echo "crossover_100_mhz = $&fc_100"
echo "pm_100_deg = $&pm_100"
echo "loop_tau_100_ns = $&loop_tau_100"

* Common-mode pass in MODE100
let supply_100 = @vdd[dc]
alter vphi1 dc = $&supply_100

* Run the common-mode voltage injection
echo "stability: common-mode voltage injection, MODE100"
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0
alter @vprobep[acmag] = 1
alter @vproben[acmag] = 1
ac dec 40 1e5 1e10
let cm_vreturn_100 = v(outn)
let cm_iforward_100 = -i(vprobep)

* Run the common-mode current injection
echo "stability: common-mode current injection, MODE100"
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = 1
ac dec 40 1e5 1e10
let cm_vnode_100 = v(xpreamp.fbp)
let cm_inode_100 = -i(vprobep)

* Solve the common-mode two-port, less XSN1/XSN2 as above
let cm_sum_a_100 = -cm_inode_100/cm_vnode_100
let cm_sum_b_100 = (1 + cm_inode_100)/cm_vnode_100
let cm_y_ab_100 = -ac7.cm_iforward_100 - cm_sum_a_100*ac7.cm_vreturn_100
let cm_y_bb_100 = ac7.cm_iforward_100 - cm_sum_b_100*ac7.cm_vreturn_100
let cm_y_aa_100 = cm_sum_a_100 - cm_y_ab_100
let cm_y_ba_100 = cm_sum_b_100 - cm_y_bb_100
let switch_leak_100 = -real(cm_y_ba_100[0])
let cm_loop_100 = (cm_y_ab_100 + cm_y_ba_100 + 2*switch_leak_100)/(cm_y_aa_100 + cm_y_bb_100 - 2*switch_leak_100)
let cm_loop_db_100 = vdb(cm_loop_100)
let cm_loop_deg_100 = 180/pi*cph(cm_loop_100)

* Report the common-mode crossover and margin
let cm_dc_db_100 = cm_loop_db_100[0]
let cm_pm_100 = 180
let cm_fc_100 = 0
if vecmax(cm_loop_db_100) > 0
  meas ac cm_crossover_100 when cm_loop_db_100=0 fall=1
  meas ac cm_phase_deg_100 find cm_loop_deg_100 at=cm_crossover_100
  let cm_pm_100 = 180 + cm_phase_deg_100
  let cm_fc_100 = cm_crossover_100/1e6
end
echo "cm_loop_gain_100_db = $&cm_dc_db_100"
echo "cm_crossover_100_mhz = $&cm_fc_100"
echo "cm_pm_100_deg = $&cm_pm_100"
.endc

.end
