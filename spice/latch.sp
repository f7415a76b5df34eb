* Seavane dynamic latch

.subckt latch INP INN PHI3 PHI3B T TB VDD VSS

* Strobed tail
XMTAIL TAIL PHI3 VSS VSS sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ weak on purpose, keeps the pair near weak inversion for gain

* Input pair
XMINP SP INP TAIL VSS sg13_lv_nmos w=20u l=0.5u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u $ WL = 10 um2, 1.7 mV sigma of the pair; its gate loads the preamplifier output, and at 40 um it was over half that load and held the overdrive below 90 % settled at ss_cold
XMINN SN INN TAIL VSS sg13_lv_nmos w=20u l=0.5u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u $ matched to XMINP

* Cross-coupled inverters
XMNP OP ON SP VSS sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 4 um2, its mismatch reaches the input at about a quarter
XMNN ON OP SN VSS sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ matched to XMNP
XMPP OP ON VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=5.36u pd=4.76u $ wide enough to regenerate quickly from mid-rail, its mismatch is divided by the most gain
XMPN ON OP VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=5.36u pd=4.76u $ matched to XMPP

* Pair drain equalizer
XMEQ SP PHI3B SN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ SP and SN recharge only by subthreshold current during reset, so they are shorted to start every decision from one level

* Output precharge
XMRP OP PHI3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ resets OP within about 1 ns, inside the clearing window, so the reset kicks both preamplifier outputs alike
XMRN ON PHI3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matched to XMRP

* Output buffers
XMBPN SET OP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ strong n side lowers the threshold, so the common-mode dip of OP and ON barely moves SET and CLR
XMBPP SET OP VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak p side for the same reason
XMBNN CLR ON VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matched to XMBPN
XMBNP CLR ON VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matched to XMBPP

* SR hold stage
XMTP1 TMID CLR VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ series pair lifts the 20 fF output load
XMTP2 T TB TMID VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ same as XMTP1
XMTN1 T CLR VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ clears T
XMTN2 T TB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ holds T low
XMBP1 BMID SET VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ mirror of XMTP1
XMBP2 TB T BMID VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ mirror of XMTP2
XMBN1 TB SET VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ sets T through TB
XMBN2 TB T VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ holds TB low

.ends latch
