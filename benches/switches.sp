bootstrapped switches and bottom-plate settling
.param vinp=0.767 vinn=0.767 refp=0.632 refn=0.568

* The input step waits past the end of the run unless a case moves it, so the other
* cases see no breakpoint from it
.param vstep=0 tstep=1

* Supplies, ramped from zero: with the boost lines charged the operating point is ill
* conditioned at ss_cold and fails
VDD VDD 0 PWL(0 0 1n {vdd})
VSS VSS 0 0

* Clock through 50 Ohm
VCLK CLKS 0 PULSE(0 {vdd} 2n 100p 100p 9.9n 20n)
RCLK CLKS CLK 50

* Pins through their source resistance
VINP VINPS 0 PWL(0 {vinp} {tstep} {vinp} {tstep+100p} {vinp+vstep/2})
VINN VINNS 0 PWL(0 {vinn} {tstep} {vinn} {tstep+100p} {vinn-vstep/2})
VREFP VREFPS 0 {refp}
VREFN VREFNS 0 {refn}
RINP VINPS VINP 100
RINN VINNS VINN 100
RREFP VREFPS REFP 50
RREFN VREFNS REFN 50

XCG CLK PHI1 PHI1B PHI1S PHI1SB PHI1D PHI1DB PHI2 PHI2B PHI2D PHI2DB PHI3 PHI3B PHI4 CLKO VSS VDD VSS clkgen
XB PHI1D PHI1DB PHI2D PHI2DB VINP VINN REFP REFN G1P G1N G2P G2N VDD VSS boost

* Estimated loads of the phase lines and wire of the gate lines
CPHI1 PHI1 0 40f
CPHI1B PHI1B 0 40f
CPHI1S PHI1S 0 30f
CPHI1SB PHI1SB 0 30f
CPHI3 PHI3 0 110f
CPHI3B PHI3B 0 110f
CCLKO CLKO 0 20f
CW1 G1P 0 60f
CW2 G1N 0 60f
CW3 G2P 0 60f
CW4 G2N 0 60f

* Seven capacitor DACs. Their top plates are held at the preamplifier's common mode through
* 10 Ohm, so each group's full capacitance loads its switch and its port (the worst case;
* in operation the floating top plate puts only the series capacitance on the switch).
VTOP TOPS 0 0.8
XCM3 VINP VINN REFP REFN G1P G1N G2P G2N TPM3 TNM3 VSS capdac_m3
XCM2 VINP VINN REFP REFN G1P G1N G2P G2N TPM2 TNM2 VSS capdac_m2
XCM1 VINP VINN REFP REFN G1P G1N G2P G2N TPM1 TNM1 VSS capdac_m1
XCZ0 VINP VINN REFP REFN G1P G1N G2P G2N TPZ0 TNZ0 VSS capdac_z0
XCP1 VINP VINN REFP REFN G1P G1N G2P G2N TPP1 TNP1 VSS capdac_p1
XCP2 VINP VINN REFP REFN G1P G1N G2P G2N TPP2 TNP2 VSS capdac_p2
XCP3 VINP VINN REFP REFN G1P G1N G2P G2N TPP3 TNP3 VSS capdac_p3
RTPM3 TOPS TPM3 10
RTNM3 TOPS TNM3 10
RTPM2 TOPS TPM2 10
RTNM2 TOPS TNM2 10
RTPM1 TOPS TPM1 10
RTNM1 TOPS TNM1 10
RTPZ0 TOPS TPZ0 10
RTNZ0 TOPS TNZ0 10
RTPP1 TOPS TPP1 10
RTNP1 TOPS TNP1 10
RTPP2 TOPS TPP2 10
RTNP2 TOPS TNP2 10
RTPP3 TOPS TPP3 10
RTNP3 TOPS TNP3 10

.control
save v(VDD) v(G1P) v(G1N) v(G2P) v(G2N) v(VINP) v(VINN) v(REFP) v(REFN)
+ v(xcp3.bpa) v(xcp3.bpb) v(xcp3.bna) v(xcp3.bnb) v(xcm3.bpa) v(xcm3.bpb) v(xcm3.bna) v(xcm3.bnb)
+ v(xcz0.bpa) v(xcz0.bpb) v(xcz0.bna) v(xcz0.bnb) v(PHI1) v(VINPS) v(VINNS)

* MOS devices of the bench, each as name, drain, gate, source and bulk
set mos_clkgen = (
+ xcg.xi1.xmn     xcg.clkb    clk         vss         vss
+ xcg.xi1.xmp     xcg.clkb    clk         vdd         vdd
+ xcg.xi2.xmn     xcg.clki    xcg.clkb    vss         vss
+ xcg.xi2.xmp     xcg.clki    xcg.clkb    vdd         vdd
+ xcg.xi14.xmn    xcg.clkbx   xcg.clkb    vss         vss
+ xcg.xi14.xmp    xcg.clkbx   xcg.clkb    vdd         vdd
+ xcg.xi15.xmn    xcg.clkbd   xcg.clkbx   vss         vss
+ xcg.xi15.xmp    xcg.clkbd   xcg.clkbx   vdd         vdd
+ xcg.xg1.xmn1    xcg.n1      xcg.clkbd   vss         vss
+ xcg.xg1.xmn2    xcg.n1      phi2d       vss         vss
+ xcg.xg1.xmn3    xcg.n1      phi3        vss         vss
+ xcg.xg1.xmp1    xcg.xg1.ps1 xcg.clkbd   vdd         vdd
+ xcg.xg1.xmp2    xcg.xg1.ps2 phi2d       xcg.xg1.ps1 vdd
+ xcg.xg1.xmp3    xcg.n1      phi3        xcg.xg1.ps2 vdd
+ xcg.xi3.xmn     xcg.n1b     xcg.n1      vss         vss
+ xcg.xi3.xmp     xcg.n1b     xcg.n1      vdd         vdd
+ xcg.xd1.xmn     phi1        xcg.n1b     vss         vss
+ xcg.xd1.xmp     phi1        xcg.n1b     vdd         vdd
+ xcg.xd2.xmn     phi1b       xcg.n1      vss         vss
+ xcg.xd2.xmp     phi1b       xcg.n1      vdd         vdd
+ xcg.xi13.xmn    xcg.n1c     xcg.n1b     vss         vss
+ xcg.xi13.xmp    xcg.n1c     xcg.n1b     vdd         vdd
+ xcg.xd3.xmn     clko        xcg.n1c     vss         vss
+ xcg.xd3.xmp     clko        xcg.n1c     vdd         vdd
+ xcg.xr1.xi1.xmn xcg.xr1.inb xcg.n1      vss         vss
+ xcg.xr1.xi1.xmp xcg.xr1.inb xcg.n1      vdd         vdd
+ xcg.xr1.xmc     xcg.xr1.rt  xcg.xr1.inb vdd         vdd
+ xcg.xr1.xmr     xcg.xr1.cn  xcg.xr1.inb vss         vss
+ xcg.xr1.xmdn    xcg.d1sb    xcg.xr1.cn  vss         vss
+ xcg.xr1.xmdp    xcg.d1sb    xcg.xr1.cn  vdd         vdd
+ xcg.xr1.xi2.xmn xcg.d1s     xcg.d1sb    vss         vss
+ xcg.xr1.xi2.xmp xcg.d1s     xcg.d1sb    vdd         vdd
+ xcg.xr1.xms     xcg.xr1.cb  xcg.xr1.modeb vss         vss
+ xcg.xr1.xmmn    xcg.xr1.modeb vss         vss         vss
+ xcg.xr1.xmmp    xcg.xr1.modeb vss         vdd         vdd
+ xcg.xg2.xmn1    xcg.s1b     xcg.n1      xcg.xg2.ns  vss
+ xcg.xg2.xmn2    xcg.xg2.ns  xcg.d1sb    vss         vss
+ xcg.xg2.xmp1    xcg.s1b     xcg.n1      vdd         vdd
+ xcg.xg2.xmp2    xcg.s1b     xcg.d1sb    vdd         vdd
+ xcg.xi21.xmn    xcg.s1      xcg.s1b     vss         vss
+ xcg.xi21.xmp    xcg.s1      xcg.s1b     vdd         vdd
+ xcg.xg5.xmn1    phi1sb      xcg.s1      vss         vss
+ xcg.xg5.xmn2    phi1sb      xcg.p4      vss         vss
+ xcg.xg5.xmp1    xcg.xg5.ps  xcg.s1      vdd         vdd
+ xcg.xg5.xmp2    phi1sb      xcg.p4      xcg.xg5.ps  vdd
+ xcg.xd4.xmn     phi1s       phi1sb      vss         vss
+ xcg.xd4.xmp     phi1s       phi1sb      vdd         vdd
+ xcg.xi4.xmn     xcg.a1x     xcg.n1      vss         vss
+ xcg.xi4.xmp     xcg.a1x     xcg.n1      vdd         vdd
+ xcg.xi5.xmn     xcg.a1y     xcg.a1x     vss         vss
+ xcg.xi5.xmp     xcg.a1y     xcg.a1x     vdd         vdd
+ xcg.xi11.xmn    xcg.a1db    xcg.a1y     vss         vss
+ xcg.xi11.xmp    xcg.a1db    xcg.a1y     vdd         vdd
+ xcg.xi12.xmn    xcg.a1d     xcg.a1db    vss         vss
+ xcg.xi12.xmp    xcg.a1d     xcg.a1db    vdd         vdd
+ xcg.xi6.xmn     xcg.a1ddb   xcg.a1d     vss         vss
+ xcg.xi6.xmp     xcg.a1ddb   xcg.a1d     vdd         vdd
+ xcg.xd5.xmn     phi1d       xcg.a1ddb   vss         vss
+ xcg.xd5.xmp     phi1d       xcg.a1ddb   vdd         vdd
+ xcg.xd6.xmn     phi1db      xcg.a1d     vss         vss
+ xcg.xd6.xmp     phi1db      xcg.a1d     vdd         vdd
+ xcg.xg3.xmn1    xcg.n2      xcg.clki    vss         vss
+ xcg.xg3.xmn2    xcg.n2      phi1d       vss         vss
+ xcg.xg3.xmp1    xcg.xg3.ps  xcg.clki    vdd         vdd
+ xcg.xg3.xmp2    xcg.n2      phi1d       xcg.xg3.ps  vdd
+ xcg.xi7.xmn     xcg.n2b     xcg.n2      vss         vss
+ xcg.xi7.xmp     xcg.n2b     xcg.n2      vdd         vdd
+ xcg.xi8.xmn     xcg.a2      xcg.n2b     vss         vss
+ xcg.xi8.xmp     xcg.a2      xcg.n2b     vdd         vdd
+ xcg.xi17.xmn    xcg.p3x     xcg.p3      vss         vss
+ xcg.xi17.xmp    xcg.p3x     xcg.p3      vdd         vdd
+ xcg.xi18.xmn    xcg.p3l     xcg.p3x     vss         vss
+ xcg.xi18.xmp    xcg.p3l     xcg.p3x     vdd         vdd
+ xcg.xg8.xmn1    xcg.a2hb    xcg.a2      vss         vss
+ xcg.xg8.xmn2    xcg.a2hb    xcg.p3l     vss         vss
+ xcg.xg8.xmp1    xcg.xg8.ps  xcg.a2      vdd         vdd
+ xcg.xg8.xmp2    xcg.a2hb    xcg.p3l     xcg.xg8.ps  vdd
+ xcg.xi16.xmn    xcg.a2h     xcg.a2hb    vss         vss
+ xcg.xi16.xmp    xcg.a2h     xcg.a2hb    vdd         vdd
+ xcg.xi9.xmn     xcg.a2b     xcg.a2h     vss         vss
+ xcg.xi9.xmp     xcg.a2b     xcg.a2h     vdd         vdd
+ xcg.xd7.xmn     phi2d       xcg.a2b     vss         vss
+ xcg.xd7.xmp     phi2d       xcg.a2b     vdd         vdd
+ xcg.xd8.xmn     phi2db      xcg.a2h     vss         vss
+ xcg.xd8.xmp     phi2db      xcg.a2h     vdd         vdd
+ xcg.xd9.xmn     phi2        xcg.a2b     vss         vss
+ xcg.xd9.xmp     phi2        xcg.a2b     vdd         vdd
+ xcg.xd10.xmn    phi2b       xcg.a2      vss         vss
+ xcg.xd10.xmp    phi2b       xcg.a2      vdd         vdd
+ xcg.xr2.xi1.xmn xcg.xr2.inb xcg.a2      vss         vss
+ xcg.xr2.xi1.xmp xcg.xr2.inb xcg.a2      vdd         vdd
+ xcg.xr2.xmc     xcg.xr2.rt  xcg.xr2.inb vdd         vdd
+ xcg.xr2.xmr     xcg.xr2.cn  xcg.xr2.inb vss         vss
+ xcg.xr2.xmdn    xcg.d3b     xcg.xr2.cn  vss         vss
+ xcg.xr2.xmdp    xcg.d3b     xcg.xr2.cn  vdd         vdd
+ xcg.xr2.xi2.xmn xcg.d3      xcg.d3b     vss         vss
+ xcg.xr2.xi2.xmp xcg.d3      xcg.d3b     vdd         vdd
+ xcg.xr2.xms     xcg.xr2.cb  xcg.xr2.modeb vss         vss
+ xcg.xr2.xmmn    xcg.xr2.modeb vss         vss         vss
+ xcg.xr2.xmmp    xcg.xr2.modeb vss         vdd         vdd
+ xcg.xg4.xmn1    xcg.p3b     xcg.clkbd   xcg.xg4.ns  vss
+ xcg.xg4.xmn2    xcg.xg4.ns  xcg.d3      vss         vss
+ xcg.xg4.xmp1    xcg.p3b     xcg.clkbd   vdd         vdd
+ xcg.xg4.xmp2    xcg.p3b     xcg.d3      vdd         vdd
+ xcg.xi10.xmn    xcg.p3      xcg.p3b     vss         vss
+ xcg.xi10.xmp    xcg.p3      xcg.p3b     vdd         vdd
+ xcg.xd11.xmn    phi3        xcg.p3b     vss         vss
+ xcg.xd11.xmp    phi3        xcg.p3b     vdd         vdd
+ xcg.xd12.xmn    phi3b       xcg.p3      vss         vss
+ xcg.xd12.xmp    phi3b       xcg.p3      vdd         vdd
+ xcg.xr3.xi1.xmn xcg.xr3.inb xcg.p3      vss         vss
+ xcg.xr3.xi1.xmp xcg.xr3.inb xcg.p3      vdd         vdd
+ xcg.xr3.xmc     xcg.xr3.rt  xcg.xr3.inb vdd         vdd
+ xcg.xr3.xmr     xcg.xr3.cn  xcg.xr3.inb vss         vss
+ xcg.xr3.xmdn    xcg.d4b     xcg.xr3.cn  vss         vss
+ xcg.xr3.xmdp    xcg.d4b     xcg.xr3.cn  vdd         vdd
+ xcg.xr3.xi2.xmn xcg.d4      xcg.d4b     vss         vss
+ xcg.xr3.xi2.xmp xcg.d4      xcg.d4b     vdd         vdd
+ xcg.xr3.xms     xcg.xr3.cb  xcg.xr3.modeb vss         vss
+ xcg.xr3.xmmn    xcg.xr3.modeb vss         vss         vss
+ xcg.xr3.xmmp    xcg.xr3.modeb vss         vdd         vdd
+ xcg.xg6.xmn1    xcg.holdb   xcg.clki    xcg.xg6.ns  vss
+ xcg.xg6.xmn2    xcg.xg6.ns  xcg.n1b     vss         vss
+ xcg.xg6.xmp1    xcg.holdb   xcg.clki    vdd         vdd
+ xcg.xg6.xmp2    xcg.holdb   xcg.n1b     vdd         vdd
+ xcg.xg7.xmn1    xcg.p4      xcg.d4b     xcg.xg7.ns  vss
+ xcg.xg7.xmn2    xcg.xg7.ns  xcg.holdb   vss         vss
+ xcg.xg7.xmp1    xcg.p4      xcg.d4b     vdd         vdd
+ xcg.xg7.xmp2    xcg.p4      xcg.holdb   vdd         vdd
+ xcg.xi19.xmn    xcg.p4b     xcg.p4      vss         vss
+ xcg.xi19.xmp    xcg.p4b     xcg.p4      vdd         vdd
+ xcg.xd13.xmn    phi4        xcg.p4b     vss         vss
+ xcg.xd13.xmp    phi4        xcg.p4b     vdd         vdd
+ )
set mos_boost = (
+ xb.xr1.xm1  xb.xr1.enb1 phi1d       vss        vss
+ xb.xr1.xm2  xb.xr1.enb1 phi1d       vdd        vdd
+ xb.xr1.xm3  xb.xr1.end  xb.xr1.enb1 vss        vss
+ xb.xr1.xm4  xb.xr1.end  xb.xr1.enb1 vdd        vdd
+ xb.xr1.xm5  xb.botoff1  xb.xr1.end  vss        vss
+ xb.xr1.xm6  xb.botoff1  xb.xr1.end  vdd        vdd
+ xb.xr2.xm1  xb.xr2.enb1 phi2d       vss        vss
+ xb.xr2.xm2  xb.xr2.enb1 phi2d       vdd        vdd
+ xb.xr2.xm3  xb.xr2.end  xb.xr2.enb1 vss        vss
+ xb.xr2.xm4  xb.xr2.end  xb.xr2.enb1 vdd        vdd
+ xb.xr2.xm5  xb.botoff2  xb.xr2.end  vss        vss
+ xb.xr2.xm6  xb.botoff2  xb.xr2.end  vdd        vdd
+ xb.xl1.xm1  vdd         g1p         xb.xl1.top xb.xl1.top
+ xb.xl1.xm2  xb.xl1.bot  xb.botoff1  vss        vss
+ xb.xl1.xm3  g1p         xb.xl1.x    xb.xl1.top xb.xl1.top
+ xb.xl1.xm11 vdd         phi1d       g1p        vss
+ xb.xl1.xm4  xb.xl1.bot  g1p         vinp       vss
+ xb.xl1.xm5  xb.xl1.x    g1p         xb.xl1.top xb.xl1.top
+ xb.xl1.xm6  xb.xl1.x    g1p         xb.xl1.bot vss
+ xb.xl1.xm7  xb.xl1.x    phi1d       xb.xl1.bot vss
+ xb.xl1.xm8  g1p         vdd         xb.xl1.mid vss
+ xb.xl1.xm9  xb.xl1.mid  phi1db      vss        vss
+ xb.xl2.xm1  vdd         g1n         xb.xl2.top xb.xl2.top
+ xb.xl2.xm2  xb.xl2.bot  xb.botoff1  vss        vss
+ xb.xl2.xm3  g1n         xb.xl2.x    xb.xl2.top xb.xl2.top
+ xb.xl2.xm11 vdd         phi1d       g1n        vss
+ xb.xl2.xm4  xb.xl2.bot  g1n         vinn       vss
+ xb.xl2.xm5  xb.xl2.x    g1n         xb.xl2.top xb.xl2.top
+ xb.xl2.xm6  xb.xl2.x    g1n         xb.xl2.bot vss
+ xb.xl2.xm7  xb.xl2.x    phi1d       xb.xl2.bot vss
+ xb.xl2.xm8  g1n         vdd         xb.xl2.mid vss
+ xb.xl2.xm9  xb.xl2.mid  phi1db      vss        vss
+ xb.xl3.xm1  vdd         g2p         xb.xl3.top xb.xl3.top
+ xb.xl3.xm2  xb.xl3.bot  xb.botoff2  vss        vss
+ xb.xl3.xm3  g2p         xb.xl3.x    xb.xl3.top xb.xl3.top
+ xb.xl3.xm11 vdd         phi2d       g2p        vss
+ xb.xl3.xm4  xb.xl3.bot  g2p         refp       vss
+ xb.xl3.xm5  xb.xl3.x    g2p         xb.xl3.top xb.xl3.top
+ xb.xl3.xm6  xb.xl3.x    g2p         xb.xl3.bot vss
+ xb.xl3.xm7  xb.xl3.x    phi2d       xb.xl3.bot vss
+ xb.xl3.xm8  g2p         vdd         xb.xl3.mid vss
+ xb.xl3.xm9  xb.xl3.mid  phi2db      vss        vss
+ xb.xl4.xm1  vdd         g2n         xb.xl4.top xb.xl4.top
+ xb.xl4.xm2  xb.xl4.bot  xb.botoff2  vss        vss
+ xb.xl4.xm3  g2n         xb.xl4.x    xb.xl4.top xb.xl4.top
+ xb.xl4.xm11 vdd         phi2d       g2n        vss
+ xb.xl4.xm4  xb.xl4.bot  g2n         refn       vss
+ xb.xl4.xm5  xb.xl4.x    g2n         xb.xl4.top xb.xl4.top
+ xb.xl4.xm6  xb.xl4.x    g2n         xb.xl4.bot vss
+ xb.xl4.xm7  xb.xl4.x    phi2d       xb.xl4.bot vss
+ xb.xl4.xm8  g2n         vdd         xb.xl4.mid vss
+ xb.xl4.xm9  xb.xl4.mid  phi2db      vss        vss
+ )
set mos_switch = (
+ xcm3.xspai xcm3.bpa g1p vinp vss
+ xcm3.xspar xcm3.bpa g2p refp vss
+ xcm3.xspbi xcm3.bpb g1p vinp vss
+ xcm3.xspbr xcm3.bpb g2n refn vss
+ xcm3.xsnai xcm3.bna g1n vinn vss
+ xcm3.xsnar xcm3.bna g2n refn vss
+ xcm3.xsnbi xcm3.bnb g1n vinn vss
+ xcm3.xsnbr xcm3.bnb g2p refp vss
+ xcm2.xspai xcm2.bpa g1p vinp vss
+ xcm2.xspar xcm2.bpa g2p refp vss
+ xcm2.xspbi xcm2.bpb g1p vinp vss
+ xcm2.xspbr xcm2.bpb g2n refn vss
+ xcm2.xsnai xcm2.bna g1n vinn vss
+ xcm2.xsnar xcm2.bna g2n refn vss
+ xcm2.xsnbi xcm2.bnb g1n vinn vss
+ xcm2.xsnbr xcm2.bnb g2p refp vss
+ xcm1.xspai xcm1.bpa g1p vinp vss
+ xcm1.xspar xcm1.bpa g2p refp vss
+ xcm1.xspbi xcm1.bpb g1p vinp vss
+ xcm1.xspbr xcm1.bpb g2n refn vss
+ xcm1.xsnai xcm1.bna g1n vinn vss
+ xcm1.xsnar xcm1.bna g2n refn vss
+ xcm1.xsnbi xcm1.bnb g1n vinn vss
+ xcm1.xsnbr xcm1.bnb g2p refp vss
+ xcz0.xspai xcz0.bpa g1p vinp vss
+ xcz0.xspar xcz0.bpa g2p refp vss
+ xcz0.xspbi xcz0.bpb g1p vinp vss
+ xcz0.xspbr xcz0.bpb g2n refn vss
+ xcz0.xsnai xcz0.bna g1n vinn vss
+ xcz0.xsnar xcz0.bna g2n refn vss
+ xcz0.xsnbi xcz0.bnb g1n vinn vss
+ xcz0.xsnbr xcz0.bnb g2p refp vss
+ xcp1.xspai xcp1.bpa g1p vinp vss
+ xcp1.xspar xcp1.bpa g2p refp vss
+ xcp1.xspbi xcp1.bpb g1p vinp vss
+ xcp1.xspbr xcp1.bpb g2n refn vss
+ xcp1.xsnai xcp1.bna g1n vinn vss
+ xcp1.xsnar xcp1.bna g2n refn vss
+ xcp1.xsnbi xcp1.bnb g1n vinn vss
+ xcp1.xsnbr xcp1.bnb g2p refp vss
+ xcp2.xspai xcp2.bpa g1p vinp vss
+ xcp2.xspar xcp2.bpa g2p refp vss
+ xcp2.xspbi xcp2.bpb g1p vinp vss
+ xcp2.xspbr xcp2.bpb g2n refn vss
+ xcp2.xsnai xcp2.bna g1n vinn vss
+ xcp2.xsnar xcp2.bna g2n refn vss
+ xcp2.xsnbi xcp2.bnb g1n vinn vss
+ xcp2.xsnbr xcp2.bnb g2p refp vss
+ xcp3.xspai xcp3.bpa g1p vinp vss
+ xcp3.xspar xcp3.bpa g2p refp vss
+ xcp3.xspbi xcp3.bpb g1p vinp vss
+ xcp3.xspbr xcp3.bpb g2n refn vss
+ xcp3.xsnai xcp3.bna g1n vinn vss
+ xcp3.xsnar xcp3.bna g2n refn vss
+ xcp3.xsnbi xcp3.bnb g1n vinn vss
+ xcp3.xsnbr xcp3.bnb g2p refp vss
+ )
* ngspice holds at most about 1,000 words in one list, so the three lists are taken one
* at a time, each device at its own slot after the lists before it
let devices = ($#mos_clkgen + $#mos_boost + $#mos_switch) / 5

* Save every terminal node
foreach part 1 2 3
  if $part = 1
    set mos = ( $mos_clkgen )
  end
  if $part = 2
    set mos = ( $mos_boost )
  end
  if $part = 3
    set mos = ( $mos_switch )
  end
  let count = $#mos / 5
  let word = 0
  while word < 5*count
    let word = word + 1
    if word % 5 <> 1
      save v($mos[$&word])
    end
  end
end

* Results carried between runs. Vectors made before the first analysis stay in the
* constants plot, so each run's own plot does not replace them.
let stress_max = vector(1)*0
let well_max = vector(1)*0
let stress_case = vector(1)*0
let channel_instants = vector(1)*0
let channel_devices = vector(1)*0
let raw_gb_max = vector(1)*0
let peaks = vector(6*devices)*0
let peak_cases = vector(6*devices)*0
let plate_min = vector(1)*0 + 1
let plate_case = vector(1)*0
let boost_min = vector(1)*0 + 1
let boost_case = vector(1)*0
let settle_base = vector(8)*0
set stress_device = none
set stress_pair = none
set plate_node = none
set boost_node = none

* Case 1 settles the groups (both input pins high, so groups that share a pin in a phase
* take equal steps); cases 2 and 3 put each gate line at both ends of the pin range.
* Case 4 holds VIN at +34 mV, and case 5 steps it from -34 mV to +34 mV in the middle of
* the comparison half before the last sample, while the input lines are off.
set step_time = 57e-9
foreach case 1 2 3 4 5
  if $case = 2
    alterparam vinp=0.433
    alterparam vinn=0.767
    alterparam refp=0.767
    alterparam refn=0.433
    reset
  end
  if $case = 3
    alterparam vinp=0.767
    alterparam vinn=0.433
    alterparam refp=0.433
    alterparam refn=0.767
    reset
  end
  if $case = 4
    alterparam vinp=0.617
    alterparam vinn=0.583
    alterparam refp=0.632
    alterparam refn=0.568
    reset
  end
  if $case = 5
    alterparam vinp=0.583
    alterparam vinn=0.617
    alterparam vstep=0.068
    alterparam tstep=$step_time
    reset
  end
  echo "switches bench: case $case, four cycles"
  tran 20p 84n
  let vd = v(VDD)[length(v(VDD))-1]
  let half = vd/2

* Sample the plates of the +24 mV and -24 mV slices as PHI1 falls in the last cycle.
* Each plate is read twice, from 0.6 V and then from that first reading, because meas
* keeps only seven digits.
  if $case > 3
    meas tran t_sample WHEN v(PHI1)=$&half FALL=1 FROM=66n TO=80n
    meas tran t_earlier WHEN v(PHI1)=$&half FALL=1 FROM=46n TO=60n
    let plate = 0
    let residual_max = 0
    let drift_max = 0
    foreach dac xcp3.b xcm3.b
      foreach sidegroup pa pb na nb
        let node = v($dac$sidegroup) - 0.6
        meas tran coarse FIND node AT=$&t_sample
        let node = node - coarse
        meas tran v_sample FIND node AT=$&t_sample
        meas tran v_earlier FIND node AT=$&t_earlier
        let level = coarse + v_sample
        if $case = 4
          let settle_base[plate] = level
          let drift = abs(v_sample - v_earlier)*1e6
          let drift_max = (drift_max + drift + abs(drift_max - drift))/2
        else
          let residual = abs(level - settle_base[plate])*1e6
          let residual_max = (residual_max + residual + abs(residual_max - residual))/2
          echo "case 5 $dac$sidegroup: $&residual uV from the settled level"
        end
        let plate = plate + 1
      end
    end
    if $case = 4
      echo "case 4: plates moved at most $&drift_max uV between the last two samples"
    else
      meas tran line_at_step FIND v(G1P) AT=$step_time
      echo "case 5: input lines at $&line_at_step V when the step starts"
      set settle_uv = "$&residual_max"
    end
    continue
  end

* Least overdrive while on: input lines in phase 1, reference lines in phase 2
  let od1p = v(G1P) - v(VINP)
  let od1n = v(G1N) - v(VINN)
  let od2p = v(G2P) - v(REFP)
  let od2n = v(G2N) - v(REFN)
  meas tran m1p MIN od1p from=66n to=72n
  meas tran m1n MIN od1n from=66n to=72n
  meas tran m2p MIN od2p from=76n to=82n
  meas tran m2n MIN od2n from=76n to=82n
  let worst = (m1p + m1n - abs(m1p - m1n))/2
  let worst = (worst + m2p - abs(worst - m2p))/2
  let worst = (worst + m2n - abs(worst - m2n))/2
  let margin = worst/vd
  echo "case $case: (G - pin)/VDD least $&margin, lines G1P $&m1p G1N $&m1n G2P $&m2p G2N $&m2n V"
  set margin_$case = "$&margin"

* Peak terminal voltages of every device from the first clock edge on, all six pairs of the
* kit's list. Over an inverted channel the oxide sees VGS and VGD rather than the gate-to-bulk
* voltage, so gate to bulk counts only at instants when the channel is not inverted from end
* to end. Inverted means that VGS and VGD both clear the threshold by 0.1 V. The threshold is
* the kit's highest (ss, -40 C, 100 nA W/L), taken at every corner, 0.57 V and 0.135 V more
* per volt of source or drain to bulk, which covers both types.
  let window = time ge 2n
  let offset = 0
  foreach part 1 2 3
    if $part = 1
      set mos = ( $mos_clkgen )
    end
    if $part = 2
      set mos = ( $mos_boost )
    end
    if $part = 3
      set mos = ( $mos_switch )
    end
    let count = $#mos / 5
    let index = 0
    while index < count
      let word = 5*index + 1
      set device = $mos[$&word]
      let word = word + 1
      let vd_node = v($mos[$&word])
      let word = word + 1
      let vg_node = v($mos[$&word])
      let word = word + 1
      let vs_node = v($mos[$&word])
      let word = word + 1
      let vb_node = v($mos[$&word])
      let polarity = 1
      foreach body vdd xb.xl1.top xb.xl2.top xb.xl3.top xb.xl4.top
        strcmp differs $mos[$&word] $body
        if $differs = 0
          let polarity = -1
        end
      end
      let vsb_node = polarity*(vs_node - vb_node)
      let vdb_node = polarity*(vd_node - vb_node)
      let vt_source = 0.57 + 0.1 + 0.135*(vsb_node + abs(vsb_node))/2
      let vt_drain = 0.57 + 0.1 + 0.135*(vdb_node + abs(vdb_node))/2
      let inverted = (polarity*(vg_node - vs_node) gt vt_source)*(polarity*(vg_node - vd_node) gt vt_drain)
      let gb_node = abs(vg_node - vb_node)*window
      let over_channel = (gb_node gt 1.6)*inverted
      let instants = mean(over_channel)*length(over_channel)
      if instants > 0
        let channel_instants[0] = channel_instants + instants
        let channel_devices[0] = channel_devices + 1
      end
      let raw_gb = vecmax(gb_node)
      if raw_gb > raw_gb_max
        let raw_gb_max[0] = raw_gb
      end
      let now_gs = vecmax(abs(vg_node - vs_node)*window)
      let now_gd = vecmax(abs(vg_node - vd_node)*window)
      let now_ds = vecmax(abs(vd_node - vs_node)*window)
      let now_gb = vecmax(gb_node*(1 - inverted))
      let now_db = vecmax(abs(vd_node - vb_node)*window)
      let now_sb = vecmax(abs(vs_node - vb_node)*window)
      let slot = 6*(offset + index)
      foreach pair gs gd ds gb db sb
        let now = now_$pair
        if now > peaks[slot]
          let peaks[slot] = now
          let peak_cases[slot] = $case
        end
        if now > stress_max
          let stress_max[0] = now
          let stress_case[0] = $case
          set stress_device = $device
          set stress_pair = $pair
        end
        let slot = slot + 1
      end
      let index = index + 1
    end
    let offset = offset + count
  end

* Highest n-well of the boost lines above the substrate
  foreach well xb.xl1.top xb.xl2.top xb.xl3.top xb.xl4.top
    let high = vecmax((v($well) - v(VSS))*window)
    if high > well_max
      let well_max[0] = high
    end
  end

* Lowest bottom plate of the seven arrays and of the bootstrap capacitors
  foreach dac xcm3.b xcm2.b xcm1.b xcz0.b xcp1.b xcp2.b xcp3.b
    foreach sidegroup pa pb na nb
      let low = vecmin((v($dac$sidegroup) - v(VSS))*window + vd*(1 - window))
      if low < plate_min
        let plate_min[0] = low
        let plate_case[0] = $case
        set plate_node = $dac$sidegroup
      end
    end
  end
  foreach bottom xb.xl1.bot xb.xl2.bot xb.xl3.bot xb.xl4.bot
    let low = vecmin((v($bottom) - v(VSS))*window + vd*(1 - window))
    if low < boost_min
      let boost_min[0] = low
      let boost_case[0] = $case
      set boost_node = $bottom
    end
  end

* Settling of each group from the last times its error falls below e^-3 and e^-5 of its
* step, which holds where the pin's own dip makes the tail non-monotonic: phase 1 from
* 62 ns (input switches), phase 2 from 72 ns (reference switches)
  if $case > 1
    continue
  end
  let tau_max = 0
  let spread_max = 0
  foreach phase 1 2
    if $phase = 1
      let t_start = 62n
      let t_before = 61n
      let t_end = 71.5n
    else
      let t_start = 72n
      let t_before = 71.5n
      let t_end = 81.5n
    end
    foreach dac xcp3.b xcm3.b xcz0.b
      foreach sidegroup pa pb na nb
        let node = v($dac$sidegroup)
        meas tran v_before FIND node AT=$&t_before
        meas tran v_final FIND node AT=$&t_end
        let dstep = v_final - v_before
        let err = abs(node - v_final)
        let level3 = abs(dstep)*exp(-3)
        let level5 = abs(dstep)*exp(-5)
        meas tran t_l3 WHEN err=$&level3 FALL=LAST FROM=$&t_start TO=$&t_end
        meas tran t_l5 WHEN err=$&level5 FALL=LAST FROM=$&t_start TO=$&t_end
        let tau_now = (t_l5 - t_l3)/2*1e9
        let tau_$sidegroup = tau_now
        let tau_max = (tau_max + tau_now + abs(tau_max - tau_now))/2
        echo "case $case phase $phase $dac$sidegroup: step $&dstep V, tau $&tau_now ns"
      end

* Compare groups of one slice that settle to the same pin: A and B of a side in phase 1,
* A of one side and B of the other in phase 2
      if $phase = 1
        let spread1 = abs(tau_pa - tau_pb)/((tau_pa + tau_pb)/2)*100
        let spread2 = abs(tau_na - tau_nb)/((tau_na + tau_nb)/2)*100
      else
        let spread1 = abs(tau_pa - tau_nb)/((tau_pa + tau_nb)/2)*100
        let spread2 = abs(tau_na - tau_pb)/((tau_na + tau_pb)/2)*100
      end
      let spread_max = (spread_max + spread1 + abs(spread_max - spread1))/2
      let spread_max = (spread_max + spread2 + abs(spread_max - spread2))/2
    end
  end
  set tau_$case = "$&tau_max"
  set spread_$case = "$&spread_max"
end

let m1 = $margin_1
let m2 = $margin_2
let m3 = $margin_3
let gate_margin = (m1 + m2 - abs(m1 - m2))/2
let gate_margin = (gate_margin + m3 - abs(gate_margin - m3))/2
echo "gate_margin = $&gate_margin"
echo "tau_ns = $tau_1"
echo "tau_spread_pct = $spread_1"

* Devices over the kit's 1.6 V on any pair
let offset = 0
foreach part 1 2 3
  if $part = 1
    set mos = ( $mos_clkgen )
  end
  if $part = 2
    set mos = ( $mos_boost )
  end
  if $part = 3
    set mos = ( $mos_switch )
  end
  let count = $#mos / 5
  let index = 0
  while index < count
    let word = 5*index + 1
    set device = $mos[$&word]
    let slot = 6*(offset + index)
    foreach pair gs gd ds gb db sb
      let peak = peaks[slot]
      let worst_case = peak_cases[slot]
      if peak > 1.6
        echo "over 1.6 V: $device $pair $&peak V in case $&worst_case"
      end
      let slot = slot + 1
    end
    let index = index + 1
  end
  let offset = offset + count
end

let undershoot = -(plate_min + boost_min - abs(plate_min - boost_min))/2
if undershoot < 0
  let undershoot = 0
end
echo "gate to bulk at most $&raw_gb_max V, over 1.6 V only over an inverted channel at $&channel_instants device-instants (time points, $&channel_devices device-cases), counted there as VGS and VGD"
echo "stress_device: $stress_device $stress_pair in case $&stress_case"
echo "stress_v = $&stress_max"
echo "boost wells (TOP) reach $&well_max V above the substrate"
echo "lowest array plate: $plate_node at $&plate_min V in case $&plate_case"
echo "lowest bootstrap plate: $boost_node at $&boost_min V in case $&boost_case"
echo "undershoot_v = $&undershoot"
echo "settle_uv = $settle_uv"
.endc
.end
