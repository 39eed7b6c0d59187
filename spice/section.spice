* allpass section: cccdta, transresistor and the n-node capacitor

.subckt section VDD VSS P N OUTA OUTB XP XN DP DM IBP IBQ IBR ITAIL RUN S
xcd VDD VSS P N z vr OUTA OUTB XP XN DP DM IBP IBQ ITAIL RUN S cccdta
xrk VDD VSS z vr IBR transres

* C, four 50 x 50 um units
xc1 N VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc2 N VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc3 N VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc4 N VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* estimated wire loads
cwz z VSS 15f
cwvr vr VSS 15f
cwn N VSS 40f
cwp P VSS 20f
.ends
