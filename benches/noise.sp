Seavane input-referred noise, estimated from .noise in each phase

.include $ROOT/spice/slice.sp

* ngspice runs .noise only on its Sparse 1.3 solver ("Noise simulation is not (yet) supported
* with 'option KLU'"), so the deck names it whatever solver the configuration's options give
.option sparse

.param cm=0.6 refcm=0.6

* Supply, references and bias
Vdd vdd 0 {vdd}
Vrefp refp_source 0 0.632
Rrefp refp_source refp 50
Vrefn refn_source 0 0.568
Rrefn refn_source refn 50
Ibias vdd ibias 10u
Rbias vdd ibias 1Meg
xbias ibias 0 vbn vdd 0 bias

* Input at the common mode, 100 Ohm per pin, one AC unit across the pair
Vcm cm 0 {cm}
Vdp srcp cm dc 0 ac 0.5
Vdn cm srcn dc 0 ac 0.5
Rinp srcp inp 100
Rinn srcn inn 100

* Phases held as DC levels: the sampling configuration first
Vg1p g1p_source 0 {cm+vdd}
Vg1n g1n_source 0 {cm+vdd}
Vg2p g2p_source 0 0
Vg2n g2n_source 0 0
Vphi1 phi1_source 0 {vdd}
Vphi1b phi1b_source 0 0
Vphi1s phi1s_source 0 0
Vphi1sb phi1sb_source 0 {vdd}
Vphi3 phi3_source 0 0
Vphi3b phi3b_source 0 {vdd}
Vphi4 phi4_source 0 0
Rg1p g1p_source g1p 50
Rg1n g1n_source g1n 50
Rg2p g2p_source g2p 50
Rg2n g2n_source g2n 50
Rphi1 phi1_source phi1 50
Rphi1b phi1b_source phi1b 50
Rphi1s phi1s_source phi1s 50
Rphi1sb phi1sb_source phi1sb 50
Rphi3 phi3_source phi3 50
Rphi3b phi3b_source phi3b 50
Rphi4 phi4_source phi4 50

xslice inp inn refp refn g1p g1n g2p g2n phi1 phi1b phi1s phi1sb phi4 phi3 phi3b vbn t tb vdd 0 slice_p3
Ct t 0 10f

* Probe of the sampled charge, outside the IP: a noiseless behavioural sum
.param alpha_probe=0.92
Bsampled sampled 0 V = (v(xslice.topp) - v(xslice.topn)) / alpha_probe
+ - (11 * (v(xslice.xcapdac.bpa) - v(xslice.xcapdac.bna)) + 5 * (v(xslice.xcapdac.bpb) - v(xslice.xcapdac.bnb))) / 16

* Poly resistor alone on 1 pF: its noise must integrate to kT/C, which shows
* that the kit's r3_cmc resistors are noisy in .noise
Xrcheck rcheck 0 0 rppd w=0.5u l=53.8u
Ccheck rcheck 0 1p

* Hold the floating top plates in the comparison phase through 10 MOhm to their
* sampled level, so the operating point exists against junction leakage at 125 C.
* The resistors' noise falls below 20 kHz, outside the band integrated here.
* Slice +24 mV is used because its capacitor ratio lets a reference step measure
* alpha and the gain.
Vholdp holdp 0 0.8
Vholdn holdn 0 0.8
Rholdp holdp xslice.topp 10meg
Rholdn holdn xslice.topn 10meg

* Latch timing instance at the preamplifier's output common mode, strobed twice
* The second decision is the one measured, because the first starts from a reset that lasted since
* the operating point and its SP and SN nodes sit higher than in operation.
Vstrobe strobe_source 0 PULSE(0 {vdd} 1n 100p 100p 5.4n 20n)
Vstrobeb strobeb_source 0 PULSE({vdd} 0 1n 100p 100p 5.4n 20n)
Rstrobe strobe_source strobe 50
Rstrobeb strobeb_source strobeb 50
Vlatchcm latchcm 0 0.8
Rtimingp latchcm timingp 11k
Rtimingn latchcm timingn 11k
xtiming timingp timingn strobe strobeb timing timingb vdd 0 latch
Ctiming timing 0 10f

* Frozen latch instance, PHI3 high, one AC unit across its inputs
* The source resistors are noiseless because the preamplifier's output noise is already counted in
* the amplified term.
Vfrozencm frozencm 0 0.8
Vlatchdrive latchdrive 0 dc 0 ac 1
Efrozenp frozensrcp frozencm latchdrive 0 0.5
Efrozenn frozensrcn frozencm latchdrive 0 -0.5
Rfrozenp frozensrcp frozenp 11k noisy=0
Rfrozenn frozensrcn frozenn 11k noisy=0
Vstrobehigh strobehigh_source 0 {vdd}
Vstrobelow strobelow_source 0 0
Rstrobehigh strobehigh_source strobehigh 50
Rstrobelow strobelow_source strobelow 50
xfrozen frozenp frozenn strobehigh strobelow frozen frozenb vdd 0 latch
Cfrozen frozen 0 10f

* Probes holding the frozen core, and the current that each side loses
Voutput_level output_level 0 0.8
Vdrain_level drain_level 0 0.4
Vtail_level tail_level 0 0.1
Vop output_level xfrozen.op 0
Von output_level xfrozen.on 0
Vsp drain_level xfrozen.sp 0
Vsn drain_level xfrozen.sn 0
Vtail tail_level xfrozen.tail 0
Bside side 0 V = i(Vop) + i(Vsp) - i(Von) - i(Vsn)

.control
* Sampling configuration: operating point and the level the top plates keep
op
let supply = v(vdd)
let top = (v(xslice.topp) + v(xslice.topn)) / 2
let g2p_level = 0.632 + supply
let g2n_level = 0.568 + supply
set supply = $&supply
set top = $&top
set g2p_level = $&g2p_level
set g2n_level = $&g2n_level

* Comparison configuration: top plates float, references on the bottom plates
alter Vg1p dc = 0
alter Vg1n dc = 0
alter Vg2p dc = $g2p_level
alter Vg2n dc = $g2n_level
alter Vphi1 dc = 0
alter Vphi1b dc = $supply
alter Vholdp dc = $top
alter Vholdn dc = $top

* Read the preamplifier's output common mode in this configuration
op
let latch_cm = (v(xslice.outn) + v(xslice.outp)) / 2
set latch_cm = $&latch_cm

* Measure the gains: a reference step moves the top plates by alpha*k/8 of it
alter Vrefp ac = 0.5
alter Vrefn ac = -0.5
ac lin 1 1meg 1meg
let alpha = mag(v(xslice.topp) - v(xslice.topn)) * 8 / 3
let gain = mag(v(xslice.outn) - v(xslice.outp)) * 8 / 3
set alpha = $&alpha
set gain = $&gain

* Amplified noise of the preamplifier and reference switches, from 10 MHz where
* the offset storage stops cancelling
noise v(xslice.outn, xslice.outp) Vdp dec 20 10meg 100g
let amplified = onoise_total
set amplified = $&amplified

* Sampled noise: the charge frozen when PHI1 opens, referred to VIN, is
* v(top)/alpha less the Ca/Cb-weighted bottom plates (probe Bsampled)
alterparam alpha_probe = $alpha
reset
op
noise v(sampled) Vdp dec 20 10meg 100g
let sampled = onoise_total
set sampled = $&sampled

* Latch noise during the decision
* This is an estimate from .noise, because ngspice has no periodic noise analysis. The window T runs
* from PHI3 at half supply until the timing instance's outputs have fallen 0.4 V (about one PMOS
* threshold) and regeneration starts. The frozen instance is held at the levels of that instant,
* kickback on its gates included, and the noise of the current that its two sides lose is integrated
* up to 1/(2T), the noise bandwidth of an integration over T.
echo "noise: latch timing"
alter Vlatchcm dc = $latch_cm
tran 5p 23n 0 5p
let supply = v(vdd)[0]
let half = supply / 2
let regen_level = supply - 0.4
let output_cm = (v(xtiming.op) + v(xtiming.on)) / 2
let drain_cm = (v(xtiming.sp) + v(xtiming.sn)) / 2
let input_cm = (v(timingp) + v(timingn)) / 2
meas tran strobe_time when v(strobe)=half rise=2
meas tran regen_time when output_cm=regen_level fall=1 td=$&strobe_time
meas tran drain_at_regen find drain_cm at=regen_time
meas tran tail_at_regen find v(xtiming.tail) at=regen_time
meas tran input_at_regen find input_cm at=regen_time
let window = regen_time - strobe_time
let bandwidth = 1 / (2 * window)
let window_ns = 1e9 * window
set bandwidth = $&bandwidth
set window_ns = $&window_ns

* Freeze the second instance at the start of regeneration
echo "noise: frozen latch"
alter Voutput_level dc = $&regen_level
alter Vdrain_level dc = $&drain_at_regen
alter Vtail_level dc = $&tail_at_regen
alter Vfrozencm dc = $&input_at_regen
ac lin 1 1meg 1meg
let transconductance = mag(v(side))
set transconductance = $&transconductance
noise v(side) Vlatchdrive dec 20 1k $bandwidth
let latch = onoise_total / $transconductance
set latch = $&latch

* Refer each term to VIN
let vn_sampled = $sampled
let vn_amplified = $amplified / $gain
let vn_latch = $latch / $gain
let vn = sqrt(vn_sampled^2 + vn_amplified^2 + vn_latch^2)
let sampled_uv = 1e6 * vn_sampled
let amplified_uv = 1e6 * vn_amplified
let latch_uv = 1e6 * vn_latch
let latch_input_uv = 1e6 * $latch
let vn_uv = 1e6 * vn
echo "alpha = $alpha"
echo "alpha_gain = $gain"
echo "latch_window_ns = $window_ns"
echo "latch_input_uv = $&latch_input_uv"
echo "sampled_uv = $&sampled_uv"
echo "amplified_uv = $&amplified_uv"
echo "latch_uv = $&latch_uv"
echo "vn_uv = $&vn_uv"

* Poly resistor check
noise v(rcheck) Vdp dec 20 1k 100g
let rcheck = 1e6 * onoise_total
echo "rppd_ktc_uv = $&rcheck"
.endc
.end
