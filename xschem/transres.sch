v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {first drawn by tools/sch_draft.tcl from cells/transres.draft} 0 -140 0 0 0.2 0.2 {}
C {iopin.sym} -200 -260 0 0 {name=p51 lab=VDD}
C {iopin.sym} -200 -240 0 0 {name=p52 lab=VSS}
C {iopin.sym} -200 -220 0 0 {name=p53 lab=Z}
C {iopin.sym} -200 -200 0 0 {name=p54 lab=VR}
C {ipin.sym} -200 -180 0 0 {name=p55 lab=IBR}
T {ib2 reference and vr} 0 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 40 0 0 {name=Mpr L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 10 0 0 {name=l1 sel=true lab=VDD}
C {lab_pin.sym} 80 70 0 0 {name=l2 sel=true lab=IBR}
C {lab_pin.sym} 40 40 0 0 {name=l3 sel=true lab=IBR}
C {lab_pin.sym} 80 40 0 0 {name=l4 sel=true lab=VDD}
T {untrimmed ib2 copy} 150 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 180 0 0 {name=Mpb1 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 150 0 0 {name=l5 sel=true lab=VDD}
C {lab_pin.sym} 80 210 0 0 {name=l6 sel=true lab=d1}
C {lab_pin.sym} 40 180 0 0 {name=l7 sel=true lab=IBR}
C {lab_pin.sym} 80 180 0 0 {name=l8 sel=true lab=VDD}
T {follower bias} 150 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 320 0 0 {name=Mpb2 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 290 0 0 {name=l9 sel=true lab=VDD}
C {lab_pin.sym} 80 350 0 0 {name=l10 sel=true lab=vb}
C {lab_pin.sym} 40 320 0 0 {name=l11 sel=true lab=IBR}
C {lab_pin.sym} 80 320 0 0 {name=l12 sel=true lab=VDD}
T {reference bias} 150 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 460 0 0 {name=Mmc L=0.5 W=80 nf=1 mult=1 ad=23.2 as=23.2 pd=160.6 ps=160.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 430 0 0 {name=l13 sel=true lab=vc}
C {lab_pin.sym} 80 490 0 0 {name=l14 sel=true lab=VSS}
C {lab_pin.sym} 40 460 0 0 {name=l15 sel=true lab=vc}
C {lab_pin.sym} 80 460 0 0 {name=l16 sel=true lab=VSS}
T {sets VR near 0.4 V} 150 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 600 0 0 {name=Mmb L=1 W=32 nf=1 mult=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 570 0 0 {name=l17 sel=true lab=vb}
C {lab_pin.sym} 80 630 0 0 {name=l18 sel=true lab=vc}
C {lab_pin.sym} 40 600 0 0 {name=l19 sel=true lab=vb}
C {lab_pin.sym} 80 600 0 0 {name=l20 sel=true lab=VSS}
T {8x M1 lowers VR by about 50 mV} 150 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 740 0 0 {name=Mm1 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 710 0 0 {name=l21 sel=true lab=d1}
C {lab_pin.sym} 80 770 0 0 {name=l22 sel=true lab=VR}
C {lab_pin.sym} 40 740 0 0 {name=l23 sel=true lab=vb}
C {lab_pin.sym} 80 740 0 0 {name=l24 sel=true lab=VSS}
T {flipped follower} 150 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 880 0 0 {name=Mm2 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 850 0 0 {name=l25 sel=true lab=VR}
C {lab_pin.sym} 80 910 0 0 {name=l26 sel=true lab=VSS}
C {lab_pin.sym} 40 880 0 0 {name=l27 sel=true lab=d1}
C {lab_pin.sym} 80 880 0 0 {name=l28 sel=true lab=VSS}
T {shunt device: VR stays low impedance} 150 870 0 0 0.2 0.2 {}
T {replica and transresistor} 420 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 40 0 0 {name=Mpb3 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 10 0 0 {name=l29 sel=true lab=VDD}
C {lab_pin.sym} 500 70 0 0 {name=l30 sel=true lab=vg}
C {lab_pin.sym} 460 40 0 0 {name=l31 sel=true lab=IBR}
C {lab_pin.sym} 500 40 0 0 {name=l32 sel=true lab=VDD}
T {replica bias from untrimmed ib2} 570 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 180 0 0 {name=Mrep L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 150 0 0 {name=l33 sel=true lab=vg}
C {lab_pin.sym} 500 210 0 0 {name=l34 sel=true lab=VR}
C {lab_pin.sym} 460 180 0 0 {name=l35 sel=true lab=vg}
C {lab_pin.sym} 500 180 0 0 {name=l36 sel=true lab=VSS}
T {replica overdrive, same source as the transresistor} 570 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 320 0 0 {name=Mrb1 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 290 0 0 {name=l37 sel=true lab=gm}
C {lab_pin.sym} 500 350 0 0 {name=l38 sel=true lab=g}
C {lab_pin.sym} 460 320 0 0 {name=l39 sel=true lab=VSS}
C {lab_pin.sym} 500 320 0 0 {name=l40 sel=true lab=VDD}
T {megohms of gate bias, corner near 130 kHz} 570 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 460 0 0 {name=Mrb2 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 430 0 0 {name=l41 sel=true lab=vg}
C {lab_pin.sym} 500 490 0 0 {name=l42 sel=true lab=gm}
C {lab_pin.sym} 460 460 0 0 {name=l43 sel=true lab=VSS}
C {lab_pin.sym} 500 460 0 0 {name=l44 sel=true lab=VDD}
T {second half, L=20 is the longest model} 570 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 600 0 0 {name=Ccc model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 570 0 0 {name=l45 sel=true lab=Z}
C {lab_pin.sym} 480 630 0 0 {name=l46 sel=true lab=g}
T {against the gate capacitance drives the gate at 0.7 vz} 570 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 740 0 0 {name=Mrk L=4 W=1.45 nf=1 mult=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 710 0 0 {name=l47 sel=true lab=Z}
C {lab_pin.sym} 500 770 0 0 {name=l48 sel=true lab=VR}
C {lab_pin.sym} 460 740 0 0 {name=l49 sel=true lab=g}
C {lab_pin.sym} 500 740 0 0 {name=l50 sel=true lab=VSS}
T {RK near 38 kohm: loop gain 1 at a 6 uA tail} 570 730 0 0 0.2 0.2 {}
