* blocks and wire loads of the niaquad macro, included inside each view of its subcircuit

* bias tree
xbias VDD VSS IB1 IB2 ena enb ibp1 ibp2 ibq1 ibq2 ibr1 ibr2 itl1 itl2 iref ibn biastree

* allpass loop: section 2 feeds section 1 inverted; the z corrections s1 and s2 are preset until RUN
xcore VDD VSS OUT0 OUT90 OUT180 OUT270 d0 d90 d180 d270 p1 n1 n2 n1 p1
+ ibp1 ibq1 ibr1 itl1 ibp2 ibq2 ibr2 itl2 run s1 s2 niaquad_core

* amplitude loop
xpk VDD VSS iref d0 d90 d180 d270 enb err low high vbp peakdet
xagc VDD VSS vbp enb hold err itl1 itl2 agc
xwin VDD VSS enb low high amp_ok_int wincomp

* power-down control: enables, presets of C1 and C2 and logic drivers
xpd VDD VSS PD bias_en run ready_seq amp_ok_int ena enb hold holdb READY AMP_OK n1 n2 ibn pdctl

* estimated wire loads between blocks
cw_p1 p1 VSS 30f
cw_n1 n1 VSS 30f
cw_n2 n2 VSS 30f
cw_d0 d0 VSS 25f
cw_d90 d90 VSS 25f
cw_d180 d180 VSS 25f
cw_d270 d270 VSS 25f
cw_itl1 itl1 VSS 20f
cw_itl2 itl2 VSS 20f
cw_o0 OUT0 VSS 40f
cw_o90 OUT90 VSS 40f
cw_o180 OUT180 VSS 40f
cw_o270 OUT270 VSS 40f
