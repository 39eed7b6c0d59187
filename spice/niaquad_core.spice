* niaquad_core: both allpass sections and their capacitors, the drawn block

.subckt niaquad_core VDD VSS OUT0 OUT90 OUT180 OUT270 D0 D90 D180 D270 P1 N1 N2 X2P X2N
+ IBP1 IBQ1 IBR1 ITL1 IBP2 IBQ2 IBR2 ITL2 RUN S1 S2

* section 1
xcd1 VDD VSS P1 N1 z1 vr1 OUT0 OUT180 p2 N2 D0 D180 IBP1 IBQ1 ITL1 RUN S1 cccdta
xrk1 VDD VSS z1 vr1 IBR1 transres

* section 2; its copies X2P and X2N feed section 1 inverted at the level above
xcd2 VDD VSS p2 N2 z2 vr2 OUT90 OUT270 X2P X2N D90 D270 IBP2 IBQ2 ITL2 RUN S2 cccdta
xrk2 VDD VSS z2 vr2 IBR2 transres

* C1 and C2, four 50 x 50 um units each, common-centroid in the layout
xc1 N1 VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc2 N1 VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc3 N1 VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc4 N1 VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc5 N2 VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc6 N2 VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc7 N2 VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc8 N2 VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends
