clkgen and boost timing
.param per=20n mode=0

* Supplies, ramped from zero: with the boost lines charged the operating point is ill
* conditioned at ss_cold and fails
VDD VDD 0 PWL(0 0 1n {vdd})
VSS VSS 0 0

* Clock through 50 Ohm, CLK high is the sampling half
VCLK CLKS 0 PULSE(0 {vdd} 2n 100p 100p {per/2-100p} {per})
RCLK CLKS CLK 50

* Pins: input lines at both ends of the common-mode range, references nominal
VINP VINPS 0 0.767
VINN VINNS 0 0.433
VREFP VREFPS 0 0.632
VREFN VREFNS 0 0.568
RINP VINPS VINP 100
RINN VINNS VINN 100
RREFP VREFPS REFP 50
RREFN VREFNS REFN 50

* Mode pin, low for 50 MS/s, through 1 kOhm as from a CMOS gate
VMODE MODES 0 PWL(0 0 1n {mode*vdd})
RMODE MODES MODE100 1k

XCG CLK PHI1 PHI1B PHI1S PHI1SB PHI1D PHI1DB PHI2 PHI2B PHI2D PHI2DB PHI3 PHI3B PHI4 CLKO MODE100 VDD VSS clkgen
XB PHI1D PHI1DB PHI2D PHI2DB VINP VINN REFP REFN G1P G1N G2P G2N VDD VSS boost

* One latch on the generated strobe, 1 mV at its inputs through the preamplifier's output
* resistance, turning from -1 mV to +1 mV at 62 ns so that its decision at about 77 ns rises
VLCM LCM 0 {vdd-0.3}
VLDP LSRCP LCM PWL(0 -0.5m 62n -0.5m 62.1n 0.5m)
VLDN LSRCN LCM PWL(0 0.5m 62n 0.5m 62.1n -0.5m)
RLP LSRCP LINP 11k
RLN LSRCN LINN 11k
XLATCH LINP LINN PHI3 PHI3B LT LTB VDD VSS latch
CLT LT 0 20f

* Estimated loads of the seven slices (gates and wire)
CPHI1 PHI1 0 40f
CPHI1B PHI1B 0 40f
CPHI1S PHI1S 0 30f
CPHI1SB PHI1SB 0 30f
CPHI3 PHI3 0 110f
CPHI3B PHI3B 0 110f
CPHI4 PHI4 0 430f
CCLKO CLKO 0 20f
CPHI2 PHI2 0 5f
CPHI2B PHI2B 0 5f

* Each gate line carries seven slices' switches, 8 um of NMOS gate per slice with its
* channel at the pin, and an estimated 60 fF of wire
.subckt line_load G P
XM1 P G P 0 sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM2 P G P 0 sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM3 P G P 0 sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM4 P G P 0 sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM5 P G P 0 sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM6 P G P 0 sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM7 P G P 0 sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
CW G 0 60f
.ends line_load
XL1 G1P VINP line_load
XL2 G1N VINN line_load
XL3 G2P REFP line_load
XL4 G2N REFN line_load

.control
save v(VDD) v(CLK) v(PHI1) v(PHI1S) v(PHI1D) v(PHI2D) v(PHI3) v(PHI4) v(LT) v(CLKO) v(G1P) v(G1N) v(G2P) v(G2N) v(VINP) v(VINN) i(VDD)
echo "clkgen bench: 50 MS/s, five cycles"
tran 20p 102n
let vd = v(VDD)[length(v(VDD))-1]
let half = 0.5*vd

* Phase 1 of the fourth cycle (CLK rises at 62 ns)
meas tran t_p1r WHEN v(PHI1)=$&half RISE=1 FROM=60n
meas tran t_p1f WHEN v(PHI1)=$&half FALL=1 FROM=60n
meas tran t_p1sf WHEN v(PHI1S)=$&half FALL=1 FROM=60n
meas tran t_g1pr WHEN v(G1P)=$&half RISE=1 FROM=60n
meas tran t_g1nr WHEN v(G1N)=$&half RISE=1 FROM=60n
meas tran t_g1pf WHEN v(G1P)=$&half FALL=1 FROM=60n
meas tran t_g1nf WHEN v(G1N)=$&half FALL=1 FROM=60n
meas tran t_g2pf WHEN v(G2P)=$&half FALL=1 FROM=60n
meas tran t_g2nf WHEN v(G2N)=$&half FALL=1 FROM=60n
meas tran t_g2pr WHEN v(G2P)=$&half RISE=1 FROM=60n
meas tran t_g2nr WHEN v(G2N)=$&half RISE=1 FROM=60n
meas tran t_p2dr WHEN v(PHI2D)=$&half RISE=1 FROM=60n
meas tran t_p3r WHEN v(PHI3)=$&half RISE=1 FROM=60n
meas tran t_p3f WHEN v(PHI3)=$&half FALL=1 FROM=80n
meas tran t_clkor WHEN v(CLKO)=$&half RISE=1 FROM=80n

* Clearing window around the end of that comparison half
meas tran t_p4r WHEN v(PHI4)=$&half RISE=1 FROM=72n
meas tran t_p4f WHEN v(PHI4)=$&half FALL=1 FROM=80n
meas tran t_p2df WHEN v(PHI2D)=$&half FALL=1 FROM=80n
let valid_level = 0.9*vd
meas tran t_valid WHEN v(LT)=$&valid_level RISE=1 FROM=$&t_p3r

* Input line levels and the time each reaches 90 % of its level
meas tran lev_g1p AVG v(G1P) from=70n to=71.5n
meas tran lev_g1n AVG v(G1N) from=70n to=71.5n
let l90p = 0.9*lev_g1p
let l90n = 0.9*lev_g1n
meas tran t_g1p90 WHEN v(G1P)=$&l90p RISE=1 FROM=60n
meas tran t_g1n90 WHEN v(G1N)=$&l90n RISE=1 FROM=60n

let phi1_high_ns = (t_p1f - t_p1r)*1e9
let storage_window_ns = (t_p1f - t_p1sf)*1e9
let clear_delay_ns = (t_p4r - t_p3r)*1e9
let clear_lead_ns = (t_p2df - t_p4r)*1e9
let reset_in_clear_ns = (t_p4f - t_p3f)*1e9
let clear_margin_ns = (t_p4r - t_valid)*1e9
let g1_fall = (t_g1pf + t_g1nf - abs(t_g1pf - t_g1nf))/2
let g1_rise = (t_g1pr + t_g1nr - abs(t_g1pr - t_g1nr))/2
let g1_fall_last = (t_g1pf + t_g1nf + abs(t_g1pf - t_g1nf))/2
let g2_fall_last = (t_g2pf + t_g2nf + abs(t_g2pf - t_g2nf))/2
let g2_rise = (t_g2pr + t_g2nr - abs(t_g2pr - t_g2nr))/2
let phi1_open_ns = (g1_fall - t_p1f)*1e9
let gap_a = g1_rise - g2_fall_last
let gap_b = g2_rise - g1_fall_last
let overlap_gap_ns = (gap_a + gap_b - abs(gap_a - gap_b))/2*1e9
let phi3_delay_ns = (t_p3r - t_p2dr)*1e9
let phi3_width_ns = (t_p3f - t_p3r)*1e9
let g1_level_last = (t_g1p90 + t_g1n90 + abs(t_g1p90 - t_g1n90))/2
let short_after_g1_ns = (t_p1sf - g1_level_last)*1e9
let clko_lead_ns = (t_clkor - t_p3r)*1e9

* Supply power over cycles three and four
meas tran q_vdd INTEG i(VDD) from=42n to=82n
let power_mw = -q_vdd*vd/40n*1e3

echo "phi1_high_ns = $&phi1_high_ns"
echo "storage_window_ns = $&storage_window_ns"
echo "clear_delay_ns = $&clear_delay_ns"
echo "clear_lead_ns = $&clear_lead_ns"
echo "reset_in_clear_ns = $&reset_in_clear_ns"
echo "clear_margin_ns = $&clear_margin_ns"
echo "phi1_open_ns = $&phi1_open_ns"
echo "overlap_gap_ns = $&overlap_gap_ns"
echo "phi3_delay_ns = $&phi3_delay_ns"
echo "phi3_width_ns = $&phi3_width_ns"
echo "short_after_g1_ns = $&short_after_g1_ns"
echo "clko_lead_ns = $&clko_lead_ns"
echo "power_mw = $&power_mw"

* Same deck at 100 MS/s with MODE100 high
echo "clkgen bench: 100 MS/s in MODE100, eight cycles"
alterparam per=10n
alterparam mode=1
reset
tran 20p 82n
let vd = v(VDD)[length(v(VDD))-1]
let half = 0.5*vd

* Phase 1 of the seventh cycle (CLK rises at 62 ns)
meas tran t_p1r_100 WHEN v(PHI1)=$&half RISE=1 FROM=60n
meas tran t_p1f_100 WHEN v(PHI1)=$&half FALL=1 FROM=60n
meas tran t_p1sf_100 WHEN v(PHI1S)=$&half FALL=1 FROM=60n
meas tran t_g1pr_100 WHEN v(G1P)=$&half RISE=1 FROM=60n
meas tran t_g1nr_100 WHEN v(G1N)=$&half RISE=1 FROM=60n
meas tran t_g1pf_100 WHEN v(G1P)=$&half FALL=1 FROM=60n
meas tran t_g1nf_100 WHEN v(G1N)=$&half FALL=1 FROM=60n
meas tran t_g2pf_100 WHEN v(G2P)=$&half FALL=1 FROM=60n
meas tran t_g2nf_100 WHEN v(G2N)=$&half FALL=1 FROM=60n
meas tran t_g2pr_100 WHEN v(G2P)=$&half RISE=1 FROM=60n
meas tran t_g2nr_100 WHEN v(G2N)=$&half RISE=1 FROM=60n
meas tran t_p2dr_100 WHEN v(PHI2D)=$&half RISE=1 FROM=60n
meas tran lev_g1p_100 AVG v(G1P) from=65.5n to=66.5n
meas tran lev_g1n_100 AVG v(G1N) from=65.5n to=66.5n
let l90p = 0.9*lev_g1p_100
let l90n = 0.9*lev_g1n_100
meas tran t_g1p90_100 WHEN v(G1P)=$&l90p RISE=1 FROM=60n
meas tran t_g1n90_100 WHEN v(G1N)=$&l90n RISE=1 FROM=60n

let phi1_high_100_ns = (t_p1f_100 - t_p1r_100)*1e9
let storage_window_100_ns = (t_p1f_100 - t_p1sf_100)*1e9
let g1_fall = (t_g1pf_100 + t_g1nf_100 - abs(t_g1pf_100 - t_g1nf_100))/2
let g1_rise = (t_g1pr_100 + t_g1nr_100 - abs(t_g1pr_100 - t_g1nr_100))/2
let g1_fall_last = (t_g1pf_100 + t_g1nf_100 + abs(t_g1pf_100 - t_g1nf_100))/2
let g2_fall_last = (t_g2pf_100 + t_g2nf_100 + abs(t_g2pf_100 - t_g2nf_100))/2
let g2_rise = (t_g2pr_100 + t_g2nr_100 - abs(t_g2pr_100 - t_g2nr_100))/2
let phi1_open_100_ns = (g1_fall - t_p1f_100)*1e9
let gap_a = g1_rise - g2_fall_last
let gap_b = g2_rise - g1_fall_last
let overlap_gap_100_ns = (gap_a + gap_b - abs(gap_a - gap_b))/2*1e9
let g1_level_last = (t_g1p90_100 + t_g1n90_100 + abs(t_g1p90_100 - t_g1n90_100))/2
let short_after_g1_100_ns = (t_p1sf_100 - g1_level_last)*1e9

* Strobe of the same cycle, and the encoder clock that follows it
meas tran p3max_100 MAX v(PHI3) from=64n to=72n
if p3max_100 > half
  meas tran t_p3r_100 WHEN v(PHI3)=$&half RISE=1 FROM=64n
  meas tran t_p3f_100 WHEN v(PHI3)=$&half FALL=1 FROM=$&t_p3r_100
  meas tran t_clkor_100 WHEN v(CLKO)=$&half RISE=1 FROM=$&t_p3r_100
  let phi3_delay_100_ns = (t_p3r_100 - t_p2dr_100)*1e9
  let phi3_width_100_ns = (t_p3f_100 - t_p3r_100)*1e9
  let clko_lead_100_ns = (t_clkor_100 - t_p3r_100)*1e9
else
  echo "PHI3 does not reach VDD/2 at 100 MS/s"
  let phi3_delay_100_ns = 0
  let phi3_width_100_ns = 0
  let clko_lead_100_ns = 0
end

* Supply power over cycles five to seven
meas tran q_vdd_100 INTEG i(VDD) from=42n to=72n
let power_100_mw = -q_vdd_100*vd/30n*1e3

echo "phi1_high_100_ns = $&phi1_high_100_ns"
echo "storage_window_100_ns = $&storage_window_100_ns"
echo "phi1_open_100_ns = $&phi1_open_100_ns"
echo "overlap_gap_100_ns = $&overlap_gap_100_ns"
echo "phi3_delay_100_ns = $&phi3_delay_100_ns"
echo "phi3_width_100_ns = $&phi3_width_100_ns"
echo "short_after_g1_100_ns = $&short_after_g1_100_ns"
echo "clko_lead_100_ns = $&clko_lead_100_ns"
echo "power_100_mw = $&power_100_mw"
.endc
.end
