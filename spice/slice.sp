* Seavane slices

.subckt slice_m3 VINP VINN REFP REFN G1P G1N G2P G2N PHI1 PHI1B PHI1S PHI1SB PHI4 PHI3 PHI3B VBN T TB VDD VSS
xcapdac VINP VINN REFP REFN G1P G1N G2P G2N topp topn VSS capdac_m3
xpreamp topp topn outp outn PHI1 PHI1B PHI1S PHI1SB PHI4 VBN VDD VSS preamp
xlatch outn outp PHI3 PHI3B T TB VDD VSS latch

* estimated wire loads
cw_topp topp VSS 4f
cw_topn topn VSS 4f
cw_outp outp VSS 3f
cw_outn outn VSS 3f
.ends

.subckt slice_m2 VINP VINN REFP REFN G1P G1N G2P G2N PHI1 PHI1B PHI1S PHI1SB PHI4 PHI3 PHI3B VBN T TB VDD VSS
xcapdac VINP VINN REFP REFN G1P G1N G2P G2N topp topn VSS capdac_m2
xpreamp topp topn outp outn PHI1 PHI1B PHI1S PHI1SB PHI4 VBN VDD VSS preamp
xlatch outn outp PHI3 PHI3B T TB VDD VSS latch

* estimated wire loads
cw_topp topp VSS 4f
cw_topn topn VSS 4f
cw_outp outp VSS 3f
cw_outn outn VSS 3f
.ends

.subckt slice_m1 VINP VINN REFP REFN G1P G1N G2P G2N PHI1 PHI1B PHI1S PHI1SB PHI4 PHI3 PHI3B VBN T TB VDD VSS
xcapdac VINP VINN REFP REFN G1P G1N G2P G2N topp topn VSS capdac_m1
xpreamp topp topn outp outn PHI1 PHI1B PHI1S PHI1SB PHI4 VBN VDD VSS preamp
xlatch outn outp PHI3 PHI3B T TB VDD VSS latch

* estimated wire loads
cw_topp topp VSS 4f
cw_topn topn VSS 4f
cw_outp outp VSS 3f
cw_outn outn VSS 3f
.ends

.subckt slice_z0 VINP VINN REFP REFN G1P G1N G2P G2N PHI1 PHI1B PHI1S PHI1SB PHI4 PHI3 PHI3B VBN T TB VDD VSS
xcapdac VINP VINN REFP REFN G1P G1N G2P G2N topp topn VSS capdac_z0
xpreamp topp topn outp outn PHI1 PHI1B PHI1S PHI1SB PHI4 VBN VDD VSS preamp
xlatch outn outp PHI3 PHI3B T TB VDD VSS latch

* estimated wire loads
cw_topp topp VSS 4f
cw_topn topn VSS 4f
cw_outp outp VSS 3f
cw_outn outn VSS 3f
.ends

.subckt slice_p1 VINP VINN REFP REFN G1P G1N G2P G2N PHI1 PHI1B PHI1S PHI1SB PHI4 PHI3 PHI3B VBN T TB VDD VSS
xcapdac VINP VINN REFP REFN G1P G1N G2P G2N topp topn VSS capdac_p1
xpreamp topp topn outp outn PHI1 PHI1B PHI1S PHI1SB PHI4 VBN VDD VSS preamp
xlatch outn outp PHI3 PHI3B T TB VDD VSS latch

* estimated wire loads
cw_topp topp VSS 4f
cw_topn topn VSS 4f
cw_outp outp VSS 3f
cw_outn outn VSS 3f
.ends

.subckt slice_p2 VINP VINN REFP REFN G1P G1N G2P G2N PHI1 PHI1B PHI1S PHI1SB PHI4 PHI3 PHI3B VBN T TB VDD VSS
xcapdac VINP VINN REFP REFN G1P G1N G2P G2N topp topn VSS capdac_p2
xpreamp topp topn outp outn PHI1 PHI1B PHI1S PHI1SB PHI4 VBN VDD VSS preamp
xlatch outn outp PHI3 PHI3B T TB VDD VSS latch

* estimated wire loads
cw_topp topp VSS 4f
cw_topn topn VSS 4f
cw_outp outp VSS 3f
cw_outn outn VSS 3f
.ends

.subckt slice_p3 VINP VINN REFP REFN G1P G1N G2P G2N PHI1 PHI1B PHI1S PHI1SB PHI4 PHI3 PHI3B VBN T TB VDD VSS
xcapdac VINP VINN REFP REFN G1P G1N G2P G2N topp topn VSS capdac_p3
xpreamp topp topn outp outn PHI1 PHI1B PHI1S PHI1SB PHI4 VBN VDD VSS preamp
xlatch outn outp PHI3 PHI3B T TB VDD VSS latch

.ends
