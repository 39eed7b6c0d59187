v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {first drawn by tools/sch_draft.tcl from cells/cccdta.draft} 0 -140 0 0 0.2 0.2 {}
C {iopin.sym} -200 -260 0 0 {name=p235 lab=VDD}
C {iopin.sym} -200 -240 0 0 {name=p236 lab=VSS}
C {ipin.sym} -200 -220 0 0 {name=p237 lab=P}
C {ipin.sym} -200 -200 0 0 {name=p238 lab=N}
C {iopin.sym} -200 -180 0 0 {name=p239 lab=Z}
C {ipin.sym} -200 -160 0 0 {name=p240 lab=VR}
C {opin.sym} -200 -140 0 0 {name=p241 lab=OUTA}
C {opin.sym} -200 -120 0 0 {name=p242 lab=OUTB}
C {opin.sym} -200 -100 0 0 {name=p243 lab=XP}
C {opin.sym} -200 -80 0 0 {name=p244 lab=XN}
C {opin.sym} -200 -60 0 0 {name=p245 lab=DP}
C {opin.sym} -200 -40 0 0 {name=p246 lab=DM}
C {ipin.sym} -200 -20 0 0 {name=p247 lab=IBP}
C {ipin.sym} -200 0 0 0 {name=p248 lab=IBQ}
C {ipin.sym} -200 20 0 0 {name=p249 lab=ITAIL}
C {ipin.sym} -200 40 0 0 {name=p250 lab=HOLD}
T {ib1 reference and p loop} 0 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 40 0 0 {name=Mpr L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 10 0 0 {name=l1 sel=true lab=VDD}
C {lab_pin.sym} 80 70 0 0 {name=l2 sel=true lab=IBP}
C {lab_pin.sym} 40 40 0 0 {name=l3 sel=true lab=IBP}
C {lab_pin.sym} 80 40 0 0 {name=l4 sel=true lab=VDD}
T {long L keeps the copies within 2% at 0.8 V less Vsd} 150 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 180 0 0 {name=Mpbp L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 150 0 0 {name=l5 sel=true lab=VDD}
C {lab_pin.sym} 80 210 0 0 {name=l6 sel=true lab=bp}
C {lab_pin.sym} 40 180 0 0 {name=l7 sel=true lab=IBP}
C {lab_pin.sym} 80 180 0 0 {name=l8 sel=true lab=VDD}
T {Iq into the stack} 150 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 320 0 0 {name=Md1p L=1 W=40 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 290 0 0 {name=l9 sel=true lab=ap}
C {lab_pin.sym} 80 350 0 0 {name=l10 sel=true lab=VSS}
C {lab_pin.sym} 40 320 0 0 {name=l11 sel=true lab=ap}
C {lab_pin.sym} 80 320 0 0 {name=l12 sel=true lab=VSS}
T {W/L 40: gm/Id near 20, low Vgs} 150 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 460 0 0 {name=Md2p L=1 W=40 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 430 0 0 {name=l13 sel=true lab=bp}
C {lab_pin.sym} 80 490 0 0 {name=l14 sel=true lab=ap}
C {lab_pin.sym} 40 460 0 0 {name=l15 sel=true lab=bp}
C {lab_pin.sym} 80 460 0 0 {name=l16 sel=true lab=VSS}
T {same source voltage as Mf, body effect cancels} 150 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 600 0 0 {name=Mmfp L=1 W=40 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 570 0 0 {name=l17 sel=true lab=fp}
C {lab_pin.sym} 80 630 0 0 {name=l18 sel=true lab=P}
C {lab_pin.sym} 40 600 0 0 {name=l19 sel=true lab=bp}
C {lab_pin.sym} 80 600 0 0 {name=l20 sel=true lab=VSS}
T {follower of the translinear loop} 150 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 740 0 0 {name=Mmsp L=1 W=40 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 710 0 0 {name=l21 sel=true lab=P}
C {lab_pin.sym} 80 770 0 0 {name=l22 sel=true lab=VSS}
C {lab_pin.sym} 40 740 0 0 {name=l23 sel=true lab=P}
C {lab_pin.sym} 80 740 0 0 {name=l24 sel=true lab=VSS}
T {sink; Rn = 1/(gm_f + gm_s)} 150 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 880 0 0 {name=Mpfp L=1 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 850 0 0 {name=l25 sel=true lab=VDD}
C {lab_pin.sym} 80 910 0 0 {name=l26 sel=true lab=fp}
C {lab_pin.sym} 40 880 0 0 {name=l27 sel=true lab=IBP}
C {lab_pin.sym} 80 880 0 0 {name=l28 sel=true lab=VDD}
T {2 Iq into the fold node} 150 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 1020 0 0 {name=Mcgp L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 990 0 0 {name=l29 sel=true lab=fp}
C {lab_pin.sym} 80 1050 0 0 {name=l30 sel=true lab=gp}
C {lab_pin.sym} 40 1020 0 0 {name=l31 sel=true lab=VSS}
C {lab_pin.sym} 80 1020 0 0 {name=l32 sel=true lab=fp}
T {grounded gate puts the fold node near 1.0 V} 150 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 1160 0 0 {name=Mnfp L=1 W=40 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 1130 0 0 {name=l33 sel=true lab=gp}
C {lab_pin.sym} 80 1190 0 0 {name=l34 sel=true lab=VSS}
C {lab_pin.sym} 40 1160 0 0 {name=l35 sel=true lab=gp}
C {lab_pin.sym} 80 1160 0 0 {name=l36 sel=true lab=VSS}
T {fold diode, matched to the z copies} 150 1150 0 0 0.2 0.2 {}
T {n loop} 420 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 40 0 0 {name=Mpbn L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 10 0 0 {name=l37 sel=true lab=VDD}
C {lab_pin.sym} 500 70 0 0 {name=l38 sel=true lab=bn}
C {lab_pin.sym} 460 40 0 0 {name=l39 sel=true lab=IBP}
C {lab_pin.sym} 500 40 0 0 {name=l40 sel=true lab=VDD}
T {as the p loop} 570 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 180 0 0 {name=Md1n L=1 W=40 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 150 0 0 {name=l41 sel=true lab=an}
C {lab_pin.sym} 500 210 0 0 {name=l42 sel=true lab=VSS}
C {lab_pin.sym} 460 180 0 0 {name=l43 sel=true lab=an}
C {lab_pin.sym} 500 180 0 0 {name=l44 sel=true lab=VSS}
T {as the p loop} 570 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 320 0 0 {name=Md2n L=1 W=40 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 290 0 0 {name=l45 sel=true lab=bn}
C {lab_pin.sym} 500 350 0 0 {name=l46 sel=true lab=an}
C {lab_pin.sym} 460 320 0 0 {name=l47 sel=true lab=bn}
C {lab_pin.sym} 500 320 0 0 {name=l48 sel=true lab=VSS}
T {as the p loop} 570 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 460 0 0 {name=Mmfn L=1 W=40 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 430 0 0 {name=l49 sel=true lab=fn}
C {lab_pin.sym} 500 490 0 0 {name=l50 sel=true lab=N}
C {lab_pin.sym} 460 460 0 0 {name=l51 sel=true lab=bn}
C {lab_pin.sym} 500 460 0 0 {name=l52 sel=true lab=VSS}
T {as the p loop} 570 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 600 0 0 {name=Mmsn L=1 W=40 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=l53 sel=true lab=N}
C {lab_pin.sym} 500 630 0 0 {name=l54 sel=true lab=VSS}
C {lab_pin.sym} 460 600 0 0 {name=l55 sel=true lab=N}
C {lab_pin.sym} 500 600 0 0 {name=l56 sel=true lab=VSS}
T {carries C at N} 570 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 740 0 0 {name=Mpfn L=1 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 710 0 0 {name=l57 sel=true lab=VDD}
C {lab_pin.sym} 500 770 0 0 {name=l58 sel=true lab=fn}
C {lab_pin.sym} 460 740 0 0 {name=l59 sel=true lab=IBP}
C {lab_pin.sym} 500 740 0 0 {name=l60 sel=true lab=VDD}
T {as the p loop} 570 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 880 0 0 {name=Mcgn L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 850 0 0 {name=l61 sel=true lab=fn}
C {lab_pin.sym} 500 910 0 0 {name=l62 sel=true lab=gn}
C {lab_pin.sym} 460 880 0 0 {name=l63 sel=true lab=VSS}
C {lab_pin.sym} 500 880 0 0 {name=l64 sel=true lab=fn}
T {as the p loop} 570 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1020 0 0 {name=Mnfn L=1 W=40 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 990 0 0 {name=l65 sel=true lab=gn}
C {lab_pin.sym} 500 1050 0 0 {name=l66 sel=true lab=VSS}
C {lab_pin.sym} 460 1020 0 0 {name=l67 sel=true lab=gn}
C {lab_pin.sym} 500 1020 0 0 {name=l68 sel=true lab=VSS}
T {as the p loop} 570 1010 0 0 0.2 0.2 {}
T {z copies, p x1 and n x2} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 40 0 0 {name=Mzp1 L=1 W=40 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 10 0 0 {name=l69 sel=true lab=Z}
C {lab_pin.sym} 920 70 0 0 {name=l70 sel=true lab=VSS}
C {lab_pin.sym} 880 40 0 0 {name=l71 sel=true lab=P}
C {lab_pin.sym} 920 40 0 0 {name=l72 sel=true lab=VSS}
T {40 um2 copies for the gain of two} 990 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 180 0 0 {name=Mzp2 L=1 W=40 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 150 0 0 {name=l73 sel=true lab=Z}
C {lab_pin.sym} 920 210 0 0 {name=l74 sel=true lab=VSS}
C {lab_pin.sym} 880 180 0 0 {name=l75 sel=true lab=gp}
C {lab_pin.sym} 920 180 0 0 {name=l76 sel=true lab=VSS}
T {the two copies add to Ifold + Iin} 990 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 320 0 0 {name=Mzn1 L=1 W=40 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 290 0 0 {name=l77 sel=true lab=Z}
C {lab_pin.sym} 920 350 0 0 {name=l78 sel=true lab=VSS}
C {lab_pin.sym} 880 320 0 0 {name=l79 sel=true lab=N}
C {lab_pin.sym} 920 320 0 0 {name=l80 sel=true lab=VSS}
T {gain two as two unit devices} 990 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 460 0 0 {name=Mzn2 L=1 W=40 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 430 0 0 {name=l81 sel=true lab=Z}
C {lab_pin.sym} 920 490 0 0 {name=l82 sel=true lab=VSS}
C {lab_pin.sym} 880 460 0 0 {name=l83 sel=true lab=N}
C {lab_pin.sym} 920 460 0 0 {name=l84 sel=true lab=VSS}
T {unit} 990 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=Mzn3 L=1 W=40 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l85 sel=true lab=Z}
C {lab_pin.sym} 920 630 0 0 {name=l86 sel=true lab=VSS}
C {lab_pin.sym} 880 600 0 0 {name=l87 sel=true lab=gn}
C {lab_pin.sym} 920 600 0 0 {name=l88 sel=true lab=VSS}
T {unit} 990 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 740 0 0 {name=Mzn4 L=1 W=40 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 710 0 0 {name=l89 sel=true lab=Z}
C {lab_pin.sym} 920 770 0 0 {name=l90 sel=true lab=VSS}
C {lab_pin.sym} 880 740 0 0 {name=l91 sel=true lab=gn}
C {lab_pin.sym} 920 740 0 0 {name=l92 sel=true lab=VSS}
T {unit} 990 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 880 0 0 {name=Mpz L=1 W=48 nf=1 mult=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 850 0 0 {name=l93 sel=true lab=VDD}
C {lab_pin.sym} 920 910 0 0 {name=l94 sel=true lab=Z}
C {lab_pin.sym} 880 880 0 0 {name=l95 sel=true lab=IBP}
C {lab_pin.sym} 920 880 0 0 {name=l96 sel=true lab=VDD}
T {3 Ifold, the dc of the copies} 990 870 0 0 0.2 0.2 {}
T {level shift and tail} 1260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 40 0 0 {name=Mqr L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 10 0 0 {name=l97 sel=true lab=VDD}
C {lab_pin.sym} 1340 70 0 0 {name=l98 sel=true lab=IBQ}
C {lab_pin.sym} 1300 40 0 0 {name=l99 sel=true lab=IBQ}
C {lab_pin.sym} 1340 40 0 0 {name=l100 sel=true lab=VDD}
T {ib2 reference} 1410 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 180 0 0 {name=Mqz L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 150 0 0 {name=l101 sel=true lab=VDD}
C {lab_pin.sym} 1340 210 0 0 {name=l102 sel=true lab=lz}
C {lab_pin.sym} 1300 180 0 0 {name=l103 sel=true lab=IBQ}
C {lab_pin.sym} 1340 180 0 0 {name=l104 sel=true lab=VDD}
T {follower bias} 1410 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 320 0 0 {name=Mqv L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 290 0 0 {name=l105 sel=true lab=VDD}
C {lab_pin.sym} 1340 350 0 0 {name=l106 sel=true lab=lr}
C {lab_pin.sym} 1300 320 0 0 {name=l107 sel=true lab=IBQ}
C {lab_pin.sym} 1340 320 0 0 {name=l108 sel=true lab=VDD}
T {follower bias} 1410 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 460 0 0 {name=Mqs L=1 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 430 0 0 {name=l109 sel=true lab=VDD}
C {lab_pin.sym} 1340 490 0 0 {name=l110 sel=true lab=Z}
C {lab_pin.sym} 1300 460 0 0 {name=l111 sel=true lab=IBQ}
C {lab_pin.sym} 1340 460 0 0 {name=l112 sel=true lab=VDD}
T {6 uA more into z from ib2: servo range for any IB1} 1410 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 600 0 0 {name=Mlz L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 570 0 0 {name=l113 sel=true lab=lz}
C {lab_pin.sym} 1340 630 0 0 {name=l114 sel=true lab=VSS}
C {lab_pin.sym} 1300 600 0 0 {name=l115 sel=true lab=Z}
C {lab_pin.sym} 1340 600 0 0 {name=l116 sel=true lab=lz}
T {L sets the shift between margins at ss and ff} 1410 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 740 0 0 {name=Mlr L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 710 0 0 {name=l117 sel=true lab=lr}
C {lab_pin.sym} 1340 770 0 0 {name=l118 sel=true lab=VSS}
C {lab_pin.sym} 1300 740 0 0 {name=l119 sel=true lab=VR}
C {lab_pin.sym} 1340 740 0 0 {name=l120 sel=true lab=lr}
T {matched to the z follower} 1410 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 880 0 0 {name=Mt L=2 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 850 0 0 {name=l121 sel=true lab=ITAIL}
C {lab_pin.sym} 1340 910 0 0 {name=l122 sel=true lab=VSS}
C {lab_pin.sym} 1300 880 0 0 {name=l123 sel=true lab=ITAIL}
C {lab_pin.sym} 1340 880 0 0 {name=l124 sel=true lab=VSS}
T {base plus trim tail current} 1410 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1020 0 0 {name=Mtail L=2 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 990 0 0 {name=l125 sel=true lab=tl}
C {lab_pin.sym} 1340 1050 0 0 {name=l126 sel=true lab=VSS}
C {lab_pin.sym} 1300 1020 0 0 {name=l127 sel=true lab=ITAIL}
C {lab_pin.sym} 1340 1020 0 0 {name=l128 sel=true lab=VSS}
T {tail 1:1, wide for margin at ff} 1410 1010 0 0 0.2 0.2 {}
T {transconductor} 1680 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 40 0 0 {name=Mg1 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 10 0 0 {name=l129 sel=true lab=l1}
C {lab_pin.sym} 1760 70 0 0 {name=l130 sel=true lab=tl}
C {lab_pin.sym} 1720 40 0 0 {name=l131 sel=true lab=lz}
C {lab_pin.sym} 1760 40 0 0 {name=l132 sel=true lab=VSS}
T {pair, gm near 45 uS at 3 uA} 1830 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 180 0 0 {name=Mg2 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 150 0 0 {name=l133 sel=true lab=l2}
C {lab_pin.sym} 1760 210 0 0 {name=l134 sel=true lab=tl}
C {lab_pin.sym} 1720 180 0 0 {name=l135 sel=true lab=lr}
C {lab_pin.sym} 1760 180 0 0 {name=l136 sel=true lab=VSS}
T {pair} 1830 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 320 0 0 {name=Ml1 L=0.25 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 290 0 0 {name=l137 sel=true lab=VDD}
C {lab_pin.sym} 1760 350 0 0 {name=l138 sel=true lab=l1}
C {lab_pin.sym} 1720 320 0 0 {name=l139 sel=true lab=l1}
C {lab_pin.sym} 1760 320 0 0 {name=l140 sel=true lab=VDD}
T {short L for headroom at ss} 1830 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 460 0 0 {name=Ml2 L=0.25 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 430 0 0 {name=l141 sel=true lab=VDD}
C {lab_pin.sym} 1760 490 0 0 {name=l142 sel=true lab=l2}
C {lab_pin.sym} 1720 460 0 0 {name=l143 sel=true lab=l2}
C {lab_pin.sym} 1760 460 0 0 {name=l144 sel=true lab=VDD}
T {load} 1830 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 600 0 0 {name=Mo1 L=0.25 W=40 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 570 0 0 {name=l145 sel=true lab=VDD}
C {lab_pin.sym} 1760 630 0 0 {name=l146 sel=true lab=OUTA}
C {lab_pin.sym} 1720 600 0 0 {name=l147 sel=true lab=l1}
C {lab_pin.sym} 1760 600 0 0 {name=l148 sel=true lab=VDD}
T {x10 to the pin} 1830 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 740 0 0 {name=Mo2 L=0.25 W=40 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 710 0 0 {name=l149 sel=true lab=VDD}
C {lab_pin.sym} 1760 770 0 0 {name=l150 sel=true lab=OUTB}
C {lab_pin.sym} 1720 740 0 0 {name=l151 sel=true lab=l2}
C {lab_pin.sym} 1760 740 0 0 {name=l152 sel=true lab=VDD}
T {x10 to the pin} 1830 730 0 0 0.2 0.2 {}
T {dc-free copies} 2100 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 40 0 0 {name=Mc1 L=0.25 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 10 0 0 {name=l153 sel=true lab=VDD}
C {lab_pin.sym} 2180 70 0 0 {name=l154 sel=true lab=n1}
C {lab_pin.sym} 2140 40 0 0 {name=l155 sel=true lab=l1}
C {lab_pin.sym} 2180 40 0 0 {name=l156 sel=true lab=VDD}
T {side 1 into its nmos diode} 2250 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 180 0 0 {name=Mc2 L=0.25 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 150 0 0 {name=l157 sel=true lab=VDD}
C {lab_pin.sym} 2180 210 0 0 {name=l158 sel=true lab=n2}
C {lab_pin.sym} 2140 180 0 0 {name=l159 sel=true lab=l2}
C {lab_pin.sym} 2180 180 0 0 {name=l160 sel=true lab=VDD}
T {side 2 into its nmos diode} 2250 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 320 0 0 {name=Mn1 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 290 0 0 {name=l161 sel=true lab=n1}
C {lab_pin.sym} 2180 350 0 0 {name=l162 sel=true lab=VSS}
C {lab_pin.sym} 2140 320 0 0 {name=l163 sel=true lab=n1}
C {lab_pin.sym} 2180 320 0 0 {name=l164 sel=true lab=VSS}
T {turns side 1 into a sink} 2250 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 460 0 0 {name=Mn2 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 430 0 0 {name=l165 sel=true lab=n2}
C {lab_pin.sym} 2180 490 0 0 {name=l166 sel=true lab=VSS}
C {lab_pin.sym} 2140 460 0 0 {name=l167 sel=true lab=n2}
C {lab_pin.sym} 2180 460 0 0 {name=l168 sel=true lab=VSS}
T {turns side 2 into a sink} 2250 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 600 0 0 {name=Mxp1 L=0.25 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 570 0 0 {name=l169 sel=true lab=VDD}
C {lab_pin.sym} 2180 630 0 0 {name=l170 sel=true lab=XP}
C {lab_pin.sym} 2140 600 0 0 {name=l171 sel=true lab=l1}
C {lab_pin.sym} 2180 600 0 0 {name=l172 sel=true lab=VDD}
T {x0.5, next section p} 2250 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 740 0 0 {name=Mxp2 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 710 0 0 {name=l173 sel=true lab=XP}
C {lab_pin.sym} 2180 770 0 0 {name=l174 sel=true lab=VSS}
C {lab_pin.sym} 2140 740 0 0 {name=l175 sel=true lab=n2}
C {lab_pin.sym} 2180 740 0 0 {name=l176 sel=true lab=VSS}
T {x0.5, cancels the pedestal} 2250 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 880 0 0 {name=Mxn1 L=0.25 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 850 0 0 {name=l177 sel=true lab=VDD}
C {lab_pin.sym} 2180 910 0 0 {name=l178 sel=true lab=XN}
C {lab_pin.sym} 2140 880 0 0 {name=l179 sel=true lab=l2}
C {lab_pin.sym} 2180 880 0 0 {name=l180 sel=true lab=VDD}
T {x0.5, next section n} 2250 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1020 0 0 {name=Mxn2 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 990 0 0 {name=l181 sel=true lab=XN}
C {lab_pin.sym} 2180 1050 0 0 {name=l182 sel=true lab=VSS}
C {lab_pin.sym} 2140 1020 0 0 {name=l183 sel=true lab=n1}
C {lab_pin.sym} 2180 1020 0 0 {name=l184 sel=true lab=VSS}
T {x0.5} 2250 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 1160 0 0 {name=Mdp1 L=0.25 W=4.8 nf=1 mult=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 1130 0 0 {name=l185 sel=true lab=VDD}
C {lab_pin.sym} 2180 1190 0 0 {name=l186 sel=true lab=DP}
C {lab_pin.sym} 2140 1160 0 0 {name=l187 sel=true lab=l1}
C {lab_pin.sym} 2180 1160 0 0 {name=l188 sel=true lab=VDD}
T {x1.2 to the detector, sets the amplitude} 2250 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1300 0 0 {name=Mdp2 L=2 W=4.8 nf=1 mult=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 1270 0 0 {name=l189 sel=true lab=DP}
C {lab_pin.sym} 2180 1330 0 0 {name=l190 sel=true lab=VSS}
C {lab_pin.sym} 2140 1300 0 0 {name=l191 sel=true lab=n2}
C {lab_pin.sym} 2180 1300 0 0 {name=l192 sel=true lab=VSS}
T {x1.2} 2250 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 1440 0 0 {name=Mdm1 L=0.25 W=4.8 nf=1 mult=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 1410 0 0 {name=l193 sel=true lab=VDD}
C {lab_pin.sym} 2180 1470 0 0 {name=l194 sel=true lab=DM}
C {lab_pin.sym} 2140 1440 0 0 {name=l195 sel=true lab=l2}
C {lab_pin.sym} 2180 1440 0 0 {name=l196 sel=true lab=VDD}
T {x1.2 to the detector} 2250 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1580 0 0 {name=Mdm2 L=2 W=4.8 nf=1 mult=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 1550 0 0 {name=l197 sel=true lab=DM}
C {lab_pin.sym} 2180 1610 0 0 {name=l198 sel=true lab=VSS}
C {lab_pin.sym} 2140 1580 0 0 {name=l199 sel=true lab=n1}
C {lab_pin.sym} 2180 1580 0 0 {name=l200 sel=true lab=VSS}
T {x1.2} 2250 1570 0 0 0.2 0.2 {}
T {z servo} 2520 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2580 40 0 0 {name=Mst L=4 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2600 10 0 0 {name=l201 sel=true lab=st}
C {lab_pin.sym} 2600 70 0 0 {name=l202 sel=true lab=VSS}
C {lab_pin.sym} 2560 40 0 0 {name=l203 sel=true lab=ITAIL}
C {lab_pin.sym} 2600 40 0 0 {name=l204 sel=true lab=VSS}
T {about 0.15 uA tail while running, unity gain near 30 kHz} 2670 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2580 180 0 0 {name=Msf L=2 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2600 150 0 0 {name=l205 sel=true lab=sf}
C {lab_pin.sym} 2600 210 0 0 {name=l206 sel=true lab=VSS}
C {lab_pin.sym} 2560 180 0 0 {name=l207 sel=true lab=ITAIL}
C {lab_pin.sym} 2600 180 0 0 {name=l208 sel=true lab=VSS}
T {one tail more while held: settles z within the BIAS state} 2670 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2580 320 0 0 {name=Msw L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2600 290 0 0 {name=l209 sel=true lab=st}
C {lab_pin.sym} 2600 350 0 0 {name=l210 sel=true lab=sf}
C {lab_pin.sym} 2560 320 0 0 {name=l211 sel=true lab=HOLD}
C {lab_pin.sym} 2600 320 0 0 {name=l212 sel=true lab=VSS}
T {fast mode switch} 2670 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2580 460 0 0 {name=Msa L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2600 430 0 0 {name=l213 sel=true lab=sa}
C {lab_pin.sym} 2600 490 0 0 {name=l214 sel=true lab=st}
C {lab_pin.sym} 2560 460 0 0 {name=l215 sel=true lab=lz}
C {lab_pin.sym} 2600 460 0 0 {name=l216 sel=true lab=VSS}
T {senses z against VR} 2670 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2580 600 0 0 {name=Msb L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2600 570 0 0 {name=l217 sel=true lab=s}
C {lab_pin.sym} 2600 630 0 0 {name=l218 sel=true lab=st}
C {lab_pin.sym} 2560 600 0 0 {name=l219 sel=true lab=lr}
C {lab_pin.sym} 2600 600 0 0 {name=l220 sel=true lab=VSS}
T {senses VR} 2670 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2580 740 0 0 {name=Msla L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2600 710 0 0 {name=l221 sel=true lab=VDD}
C {lab_pin.sym} 2600 770 0 0 {name=l222 sel=true lab=sa}
C {lab_pin.sym} 2560 740 0 0 {name=l223 sel=true lab=sa}
C {lab_pin.sym} 2600 740 0 0 {name=l224 sel=true lab=VDD}
T {mirror load, low Vsg} 2670 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2580 880 0 0 {name=Mslb L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2600 850 0 0 {name=l225 sel=true lab=VDD}
C {lab_pin.sym} 2600 910 0 0 {name=l226 sel=true lab=s}
C {lab_pin.sym} 2560 880 0 0 {name=l227 sel=true lab=sa}
C {lab_pin.sym} 2600 880 0 0 {name=l228 sel=true lab=VDD}
T {mirror load} 2670 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2580 1020 0 0 {name=Ccs model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 2580 990 0 0 {name=l229 sel=true lab=s}
C {lab_pin.sym} 2580 1050 0 0 {name=l230 sel=true lab=VSS}
T {5 pF integrator} 2670 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2580 1160 0 0 {name=Mmt L=4 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2600 1130 0 0 {name=l231 sel=true lab=Z}
C {lab_pin.sym} 2600 1190 0 0 {name=l232 sel=true lab=VSS}
C {lab_pin.sym} 2560 1160 0 0 {name=l233 sel=true lab=s}
C {lab_pin.sym} 2600 1160 0 0 {name=l234 sel=true lab=VSS}
T {sinks the 6 uA excess, less the dc that a switched pair feeds in} 2670 1150 0 0 0.2 0.2 {}
