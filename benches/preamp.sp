Seavane preamplifier gain and settling

.param cm=0.6

* Supply, with the preamp on its own source for its current
Vdd vdd 0 {vdd}
Vddp vddp 0 {vdd}

* Input steps between conversions, +4 mV then -4 mV, about the common mode cm
Vinp vinp_source 0 pwl(0 {cm+2m} 15n {cm+2m} 15.1n {cm-2m} 35n {cm-2m} 35.1n {cm+2m} 55n {cm+2m} 55.1n {cm-2m})
Rinp vinp_source vinp 100
Vinn vinn_source 0 pwl(0 {cm-2m} 15n {cm-2m} 15.1n {cm+2m} 35n {cm+2m} 35.1n {cm-2m} 55n {cm-2m} 55.1n {cm+2m})
Rinn vinn_source vinn 100
Vrefp refp_source 0 0.632
Rrefp refp_source refp 50
Vrefn refn_source 0 0.568
Rrefn refn_source refn 50

* Boosted gate lines at pin + VDD while on
Vg1p g1p_source 0 pulse({vdd+cm} 0 9.8n 100p 100p 10.6n 20n)
Rg1p g1p_source g1p 100
Vg1n g1n_source 0 pulse({vdd+cm} 0 9.8n 100p 100p 10.6n 20n)
Rg1n g1n_source g1n 100
Vg2p g2p_source 0 pulse(0 {vdd+0.632} 10.1n 100p 100p 9.7n 20n)
Rg2p g2p_source g2p 100
Vg2n g2n_source 0 pulse(0 {vdd+0.568} 10.1n 100p 100p 9.7n 20n)
Rg2n g2n_source g2n 100

* Phases
Vphi1 phi1_source 0 pulse({vdd} 0 9.5n 100p 100p 10.7n 20n)
Rphi1 phi1_source phi1 100
Vphi1b phi1b_source 0 pulse(0 {vdd} 9.5n 100p 100p 10.7n 20n)
Rphi1b phi1b_source phi1b 100
Vphi1s phi1s_source 0 pulse(0 {vdd} 20.3n 100p 100p 2.4n 20n)
Rphi1s phi1s_source phi1s 100
Vphi1sb phi1sb_source 0 pulse({vdd} 0 20.3n 100p 100p 2.4n 20n)
Rphi1sb phi1sb_source phi1sb 100

* Output equaliser off
Vphi4 phi4_source 0 0
Rphi4 phi4_source phi4 100

* Latch held in reset, its input load only
Vphi3 phi3_source 0 0
Rphi3 phi3_source phi3 100
Vphi3b phi3b_source 0 {vdd}
Rphi3b phi3b_source phi3b 100

* Bias current from a 1 MOhm source
Ibias vdd ibias 10u
Rbias vdd ibias 1Meg
Xbias ibias 0 vbn vdd 0 bias

* Slice front end
Xcapdac vinp vinn refp refn g1p g1n g2p g2n topp topn 0 capdac_z0
Xpreamp topp topn outp outn phi1 phi1b phi1s phi1sb phi4 vbn vddp 0 preamp
Xlatch outn outp phi3 phi3b t tb vdd 0 latch

* Estimated wire loads, as in the slice
Cw_topp topp 0 4f
Cw_topn topn 0 4f
Cw_outp outp 0 3f
Cw_outn outn 0 3f

.control
save topp topn outp outn vddp#branch
set alpha_list = ( )
set alpha_gain_list = ( )

* Run four conversions at +4, -4, +4, -4 mV for each input common mode
foreach common_mode 0.6 0.45 0.75
  echo "preamp: input common mode $common_mode V"
  alterparam cm = $common_mode
  reset
  tran 10p 80n

  * Measure the top plates and outputs of the third and fourth conversions
  let top = v(topp) - v(topn)
  let out = v(outp) - v(outn)
  meas tran top_sample_up find top at=49.4n
  meas tran top_held_up find top at=59.8n
  meas tran top_sample_down find top at=69.4n
  meas tran top_held_down find top at=79.8n
  meas tran out_held_up find out at=59.8n
  meas tran out_held_down find out at=79.8n
  meas tran out_start_up find out at=50.0n
  meas tran out_mid_up find out at=53.6n
  meas tran out_start_down find out at=70.0n
  meas tran out_mid_down find out at=73.6n
  meas tran supply avg vddp#branch from=40n to=80n

  * Work out alpha, gain and settling 3.5 ns after the reference switches close
  let step_top = (top_held_up - top_sample_up) - (top_held_down - top_sample_down)
  let alpha = -step_top/8m
  let gain = (out_held_up - out_held_down)/(top_held_up - top_held_down)
  let alpha_gain = alpha*gain
  let settle_up = 100*(out_mid_up - out_start_up)/(out_held_up - out_start_up)
  let settle_down = 100*(out_mid_down - out_start_down)/(out_held_down - out_start_down)
  let settle_pct = min(settle_up, settle_down)
  let i_ua = -supply*1e6
  echo "preamp: alpha $&alpha, gain $&gain, settled $&settle_pct %"
  set alpha_list = ( $alpha_list "$&alpha" )
  set alpha_gain_list = ( $alpha_gain_list "$&alpha_gain" )

  * Report the figures at the reference common mode
  if $common_mode = 0.6
    echo "alpha = $&alpha"
    echo "gain = $&gain"
    echo "alpha_gain = $&alpha_gain"
    echo "settle_pct = $&settle_pct"
    echo "i_ua = $&i_ua"
  end
end

* Report the worst case over common mode
compose alpha_all values $alpha_list
compose alpha_gain_all values $alpha_gain_list
let alpha_min = vecmin(alpha_all)
let alpha_gain_min = vecmin(alpha_gain_all)
echo "alpha_min = $&alpha_min"
echo "alpha_gain_min = $&alpha_gain_min"
.endc

.end
