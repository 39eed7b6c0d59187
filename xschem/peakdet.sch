v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=IREF}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=D0}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=D90}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=D180}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=D270}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=PD}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=HOLD}
C {opin.sym} -400 -40 0 0 {name=p10 lab=H0}
C {opin.sym} -400 0 0 0 {name=p11 lab=H90}
C {opin.sym} -400 40 0 0 {name=p12 lab=H180}
C {opin.sym} -400 80 0 0 {name=p13 lab=H270}
C {opin.sym} -400 120 0 0 {name=p14 lab=HREF}
C {opin.sym} -400 160 0 0 {name=p15 lab=HLO}
C {opin.sym} -400 200 0 0 {name=p16 lab=HHI}
C {opin.sym} -400 240 0 0 {name=p17 lab=VBP}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNREF
L=1
W=10
nf=1
mult=1
ad=2.9
pd=20.58
as=2.9
ps=20.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {reference diode, 1 uA per square} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNBP
L=1
W=5
nf=1
mult=1
ad=1.45
pd=10.58
as=1.45
ps=10.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=VBP}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {5 uA into the pmos diode} 240 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPREF1
L=1.5
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=VBP}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
T {pmos diode, five units of 1 uA} 540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPREF2
L=1.5
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 30 0 0 {name=l13 lab=VBP}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 920 -30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VDD}
T {pmos diode, five units of 1 uA} 840 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPREF3
L=1.5
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 30 0 0 {name=l17 lab=VBP}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VDD}
T {pmos diode, five units of 1 uA} 1140 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPREF4
L=1.5
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 30 0 0 {name=l21 lab=VBP}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} 1520 -30 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=VDD}
T {pmos diode, five units of 1 uA} 1440 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPREF5
L=1.5
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 30 0 0 {name=l25 lab=VBP}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=VBP}
C {lab_pin.sym} 1820 -30 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=VDD}
T {pmos diode, five units of 1 uA} 1740 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MNIPD
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=PDB}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=PD}
C {lab_pin.sym} 2120 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=VSS}
T {pd inverter} 2040 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPIPD
L=0.5
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 230 0 0 {name=l33 lab=PDB}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=PD}
C {lab_pin.sym} 20 170 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=VDD}
T {pd inverter} -60 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MNPD
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 170 0 0 {name=l37 lab=IREF}
C {lab_pin.sym} 280 200 0 0 {name=l38 lab=PD}
C {lab_pin.sym} 320 230 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 320 200 0 0 {name=l40 lab=VSS}
T {pd: nmos gates to vss} 240 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MPPD
L=0.5
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 230 0 0 {name=l41 lab=VBP}
C {lab_pin.sym} 580 200 0 0 {name=l42 lab=PDB}
C {lab_pin.sym} 620 170 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 620 200 0 0 {name=l44 lab=VDD}
T {pd: pmos gates to vdd} 540 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MPB0a
L=1.5
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 230 0 0 {name=l45 lab=D0}
C {lab_pin.sym} 880 200 0 0 {name=l46 lab=VBP}
C {lab_pin.sym} 920 170 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 920 200 0 0 {name=l48 lab=VDD}
T {pedestal 1 uA, unit of the reference} 840 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MND0a
L=4
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 170 0 0 {name=l49 lab=D0}
C {lab_pin.sym} 1180 200 0 0 {name=l50 lab=D0}
C {lab_pin.sym} 1220 230 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l52 lab=VSS}
T {input diode unit, narrow for detector gain} 1140 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MNF0a
L=0.5
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 170 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 1480 200 0 0 {name=l54 lab=D0}
C {lab_pin.sym} 1520 230 0 0 {name=l55 lab=H0}
C {lab_pin.sym} 1520 200 0 0 {name=l56 lab=VSS}
T {peak follower unit} 1440 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MNL0a
L=16
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 170 0 0 {name=l57 lab=H0}
C {lab_pin.sym} 1780 200 0 0 {name=l58 lab=IREF}
C {lab_pin.sym} 1820 230 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1820 200 0 0 {name=l60 lab=VSS}
T {droop unit, about 30 nA} 1740 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 200 0 0 {name=MPB0b
L=1.5
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 230 0 0 {name=l61 lab=D0}
C {lab_pin.sym} 2080 200 0 0 {name=l62 lab=VBP}
C {lab_pin.sym} 2120 170 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 2120 200 0 0 {name=l64 lab=VDD}
T {pedestal 1 uA, unit of the reference} 2040 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MND0b
L=4
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=D0}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=D0}
C {lab_pin.sym} 20 430 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=VSS}
T {input diode unit, narrow for detector gain} -60 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MNF0b
L=0.5
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 370 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 280 400 0 0 {name=l70 lab=D0}
C {lab_pin.sym} 320 430 0 0 {name=l71 lab=H0}
C {lab_pin.sym} 320 400 0 0 {name=l72 lab=VSS}
T {peak follower unit} 240 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MNL0b
L=16
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 370 0 0 {name=l73 lab=H0}
C {lab_pin.sym} 580 400 0 0 {name=l74 lab=IREF}
C {lab_pin.sym} 620 430 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 620 400 0 0 {name=l76 lab=VSS}
T {droop unit, about 30 nA} 540 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 400 0 0 {name=CH0 model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 370 0 0 {name=l77 lab=H0}
C {lab_pin.sym} 900 430 0 0 {name=l78 lab=VSS}
T {hold 0.72 pF, sets the detector pole with the droop} 840 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MNRD0
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 370 0 0 {name=l79 lab=D0}
C {lab_pin.sym} 1180 400 0 0 {name=l80 lab=HOLD}
C {lab_pin.sym} 1220 430 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 1220 400 0 0 {name=l82 lab=VSS}
T {reset: follower off} 1140 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MNPDD0
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 370 0 0 {name=l83 lab=D0}
C {lab_pin.sym} 1480 400 0 0 {name=l84 lab=PD}
C {lab_pin.sym} 1520 430 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 1520 400 0 0 {name=l86 lab=VSS}
T {pd reset} 1440 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MNRH0
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 370 0 0 {name=l87 lab=H0}
C {lab_pin.sym} 1780 400 0 0 {name=l88 lab=HOLD}
C {lab_pin.sym} 1820 430 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 1820 400 0 0 {name=l90 lab=VSS}
T {reset hold cap, long for low leakage} 1740 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=MNPDH0
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 370 0 0 {name=l91 lab=H0}
C {lab_pin.sym} 2080 400 0 0 {name=l92 lab=PD}
C {lab_pin.sym} 2120 430 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 2120 400 0 0 {name=l94 lab=VSS}
T {pd discharge} 2040 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPB90a
L=1.5
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 630 0 0 {name=l95 lab=D90}
C {lab_pin.sym} -20 600 0 0 {name=l96 lab=VBP}
C {lab_pin.sym} 20 570 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 20 600 0 0 {name=l98 lab=VDD}
T {pedestal 1 uA, unit of the reference} -60 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MND90a
L=4
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 570 0 0 {name=l99 lab=D90}
C {lab_pin.sym} 280 600 0 0 {name=l100 lab=D90}
C {lab_pin.sym} 320 630 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 320 600 0 0 {name=l102 lab=VSS}
T {input diode unit, narrow for detector gain} 240 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MNF90a
L=0.5
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 570 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 580 600 0 0 {name=l104 lab=D90}
C {lab_pin.sym} 620 630 0 0 {name=l105 lab=H90}
C {lab_pin.sym} 620 600 0 0 {name=l106 lab=VSS}
T {peak follower unit} 540 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MNL90a
L=16
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 570 0 0 {name=l107 lab=H90}
C {lab_pin.sym} 880 600 0 0 {name=l108 lab=IREF}
C {lab_pin.sym} 920 630 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 920 600 0 0 {name=l110 lab=VSS}
T {droop unit, about 30 nA} 840 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MPB90b
L=1.5
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 630 0 0 {name=l111 lab=D90}
C {lab_pin.sym} 1180 600 0 0 {name=l112 lab=VBP}
C {lab_pin.sym} 1220 570 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 1220 600 0 0 {name=l114 lab=VDD}
T {pedestal 1 uA, unit of the reference} 1140 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MND90b
L=4
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 570 0 0 {name=l115 lab=D90}
C {lab_pin.sym} 1480 600 0 0 {name=l116 lab=D90}
C {lab_pin.sym} 1520 630 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 1520 600 0 0 {name=l118 lab=VSS}
T {input diode unit, narrow for detector gain} 1440 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MNF90b
L=0.5
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 570 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 1780 600 0 0 {name=l120 lab=D90}
C {lab_pin.sym} 1820 630 0 0 {name=l121 lab=H90}
C {lab_pin.sym} 1820 600 0 0 {name=l122 lab=VSS}
T {peak follower unit} 1740 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=MNL90b
L=16
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 570 0 0 {name=l123 lab=H90}
C {lab_pin.sym} 2080 600 0 0 {name=l124 lab=IREF}
C {lab_pin.sym} 2120 630 0 0 {name=l125 lab=VSS}
C {lab_pin.sym} 2120 600 0 0 {name=l126 lab=VSS}
T {droop unit, about 30 nA} 2040 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=CH90 model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l127 lab=H90}
C {lab_pin.sym} 0 830 0 0 {name=l128 lab=VSS}
T {hold 0.72 pF, sets the detector pole with the droop} -60 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=MNRD90
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 770 0 0 {name=l129 lab=D90}
C {lab_pin.sym} 280 800 0 0 {name=l130 lab=HOLD}
C {lab_pin.sym} 320 830 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 320 800 0 0 {name=l132 lab=VSS}
T {reset: follower off} 240 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MNPDD90
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 770 0 0 {name=l133 lab=D90}
C {lab_pin.sym} 580 800 0 0 {name=l134 lab=PD}
C {lab_pin.sym} 620 830 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 620 800 0 0 {name=l136 lab=VSS}
T {pd reset} 540 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MNRH90
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 770 0 0 {name=l137 lab=H90}
C {lab_pin.sym} 880 800 0 0 {name=l138 lab=HOLD}
C {lab_pin.sym} 920 830 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 920 800 0 0 {name=l140 lab=VSS}
T {reset hold cap, long for low leakage} 840 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MNPDH90
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 770 0 0 {name=l141 lab=H90}
C {lab_pin.sym} 1180 800 0 0 {name=l142 lab=PD}
C {lab_pin.sym} 1220 830 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 1220 800 0 0 {name=l144 lab=VSS}
T {pd discharge} 1140 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 800 0 0 {name=MPB180a
L=1.5
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 830 0 0 {name=l145 lab=D180}
C {lab_pin.sym} 1480 800 0 0 {name=l146 lab=VBP}
C {lab_pin.sym} 1520 770 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 1520 800 0 0 {name=l148 lab=VDD}
T {pedestal 1 uA, unit of the reference} 1440 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=MND180a
L=4
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 770 0 0 {name=l149 lab=D180}
C {lab_pin.sym} 1780 800 0 0 {name=l150 lab=D180}
C {lab_pin.sym} 1820 830 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 1820 800 0 0 {name=l152 lab=VSS}
T {input diode unit, narrow for detector gain} 1740 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 800 0 0 {name=MNF180a
L=0.5
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 770 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} 2080 800 0 0 {name=l154 lab=D180}
C {lab_pin.sym} 2120 830 0 0 {name=l155 lab=H180}
C {lab_pin.sym} 2120 800 0 0 {name=l156 lab=VSS}
T {peak follower unit} 2040 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MNL180a
L=16
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 970 0 0 {name=l157 lab=H180}
C {lab_pin.sym} -20 1000 0 0 {name=l158 lab=IREF}
C {lab_pin.sym} 20 1030 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 20 1000 0 0 {name=l160 lab=VSS}
T {droop unit, about 30 nA} -60 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=MPB180b
L=1.5
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 1030 0 0 {name=l161 lab=D180}
C {lab_pin.sym} 280 1000 0 0 {name=l162 lab=VBP}
C {lab_pin.sym} 320 970 0 0 {name=l163 lab=VDD}
C {lab_pin.sym} 320 1000 0 0 {name=l164 lab=VDD}
T {pedestal 1 uA, unit of the reference} 240 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MND180b
L=4
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 970 0 0 {name=l165 lab=D180}
C {lab_pin.sym} 580 1000 0 0 {name=l166 lab=D180}
C {lab_pin.sym} 620 1030 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 620 1000 0 0 {name=l168 lab=VSS}
T {input diode unit, narrow for detector gain} 540 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=MNF180b
L=0.5
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 970 0 0 {name=l169 lab=VDD}
C {lab_pin.sym} 880 1000 0 0 {name=l170 lab=D180}
C {lab_pin.sym} 920 1030 0 0 {name=l171 lab=H180}
C {lab_pin.sym} 920 1000 0 0 {name=l172 lab=VSS}
T {peak follower unit} 840 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MNL180b
L=16
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 970 0 0 {name=l173 lab=H180}
C {lab_pin.sym} 1180 1000 0 0 {name=l174 lab=IREF}
C {lab_pin.sym} 1220 1030 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 1220 1000 0 0 {name=l176 lab=VSS}
T {droop unit, about 30 nA} 1140 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1000 0 0 {name=CH180 model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 970 0 0 {name=l177 lab=H180}
C {lab_pin.sym} 1500 1030 0 0 {name=l178 lab=VSS}
T {hold 0.72 pF, sets the detector pole with the droop} 1440 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=MNRD180
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 970 0 0 {name=l179 lab=D180}
C {lab_pin.sym} 1780 1000 0 0 {name=l180 lab=HOLD}
C {lab_pin.sym} 1820 1030 0 0 {name=l181 lab=VSS}
C {lab_pin.sym} 1820 1000 0 0 {name=l182 lab=VSS}
T {reset: follower off} 1740 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1000 0 0 {name=MNPDD180
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 970 0 0 {name=l183 lab=D180}
C {lab_pin.sym} 2080 1000 0 0 {name=l184 lab=PD}
C {lab_pin.sym} 2120 1030 0 0 {name=l185 lab=VSS}
C {lab_pin.sym} 2120 1000 0 0 {name=l186 lab=VSS}
T {pd reset} 2040 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNRH180
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1170 0 0 {name=l187 lab=H180}
C {lab_pin.sym} -20 1200 0 0 {name=l188 lab=HOLD}
C {lab_pin.sym} 20 1230 0 0 {name=l189 lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=l190 lab=VSS}
T {reset hold cap, long for low leakage} -60 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=MNPDH180
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 1170 0 0 {name=l191 lab=H180}
C {lab_pin.sym} 280 1200 0 0 {name=l192 lab=PD}
C {lab_pin.sym} 320 1230 0 0 {name=l193 lab=VSS}
C {lab_pin.sym} 320 1200 0 0 {name=l194 lab=VSS}
T {pd discharge} 240 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=MPB270a
L=1.5
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 1230 0 0 {name=l195 lab=D270}
C {lab_pin.sym} 580 1200 0 0 {name=l196 lab=VBP}
C {lab_pin.sym} 620 1170 0 0 {name=l197 lab=VDD}
C {lab_pin.sym} 620 1200 0 0 {name=l198 lab=VDD}
T {pedestal 1 uA, unit of the reference} 540 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=MND270a
L=4
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 1170 0 0 {name=l199 lab=D270}
C {lab_pin.sym} 880 1200 0 0 {name=l200 lab=D270}
C {lab_pin.sym} 920 1230 0 0 {name=l201 lab=VSS}
C {lab_pin.sym} 920 1200 0 0 {name=l202 lab=VSS}
T {input diode unit, narrow for detector gain} 840 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MNF270a
L=0.5
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 1170 0 0 {name=l203 lab=VDD}
C {lab_pin.sym} 1180 1200 0 0 {name=l204 lab=D270}
C {lab_pin.sym} 1220 1230 0 0 {name=l205 lab=H270}
C {lab_pin.sym} 1220 1200 0 0 {name=l206 lab=VSS}
T {peak follower unit} 1140 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=MNL270a
L=16
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 1170 0 0 {name=l207 lab=H270}
C {lab_pin.sym} 1480 1200 0 0 {name=l208 lab=IREF}
C {lab_pin.sym} 1520 1230 0 0 {name=l209 lab=VSS}
C {lab_pin.sym} 1520 1200 0 0 {name=l210 lab=VSS}
T {droop unit, about 30 nA} 1440 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=MPB270b
L=1.5
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 1230 0 0 {name=l211 lab=D270}
C {lab_pin.sym} 1780 1200 0 0 {name=l212 lab=VBP}
C {lab_pin.sym} 1820 1170 0 0 {name=l213 lab=VDD}
C {lab_pin.sym} 1820 1200 0 0 {name=l214 lab=VDD}
T {pedestal 1 uA, unit of the reference} 1740 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1200 0 0 {name=MND270b
L=4
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 1170 0 0 {name=l215 lab=D270}
C {lab_pin.sym} 2080 1200 0 0 {name=l216 lab=D270}
C {lab_pin.sym} 2120 1230 0 0 {name=l217 lab=VSS}
C {lab_pin.sym} 2120 1200 0 0 {name=l218 lab=VSS}
T {input diode unit, narrow for detector gain} 2040 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MNF270b
L=0.5
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1370 0 0 {name=l219 lab=VDD}
C {lab_pin.sym} -20 1400 0 0 {name=l220 lab=D270}
C {lab_pin.sym} 20 1430 0 0 {name=l221 lab=H270}
C {lab_pin.sym} 20 1400 0 0 {name=l222 lab=VSS}
T {peak follower unit} -60 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1400 0 0 {name=MNL270b
L=16
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 1370 0 0 {name=l223 lab=H270}
C {lab_pin.sym} 280 1400 0 0 {name=l224 lab=IREF}
C {lab_pin.sym} 320 1430 0 0 {name=l225 lab=VSS}
C {lab_pin.sym} 320 1400 0 0 {name=l226 lab=VSS}
T {droop unit, about 30 nA} 240 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1400 0 0 {name=CH270 model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1370 0 0 {name=l227 lab=H270}
C {lab_pin.sym} 600 1430 0 0 {name=l228 lab=VSS}
T {hold 0.72 pF, sets the detector pole with the droop} 540 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1400 0 0 {name=MNRD270
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 1370 0 0 {name=l229 lab=D270}
C {lab_pin.sym} 880 1400 0 0 {name=l230 lab=HOLD}
C {lab_pin.sym} 920 1430 0 0 {name=l231 lab=VSS}
C {lab_pin.sym} 920 1400 0 0 {name=l232 lab=VSS}
T {reset: follower off} 840 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=MNPDD270
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 1370 0 0 {name=l233 lab=D270}
C {lab_pin.sym} 1180 1400 0 0 {name=l234 lab=PD}
C {lab_pin.sym} 1220 1430 0 0 {name=l235 lab=VSS}
C {lab_pin.sym} 1220 1400 0 0 {name=l236 lab=VSS}
T {pd reset} 1140 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1400 0 0 {name=MNRH270
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 1370 0 0 {name=l237 lab=H270}
C {lab_pin.sym} 1480 1400 0 0 {name=l238 lab=HOLD}
C {lab_pin.sym} 1520 1430 0 0 {name=l239 lab=VSS}
C {lab_pin.sym} 1520 1400 0 0 {name=l240 lab=VSS}
T {reset hold cap, long for low leakage} 1440 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1400 0 0 {name=MNPDH270
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 1370 0 0 {name=l241 lab=H270}
C {lab_pin.sym} 1780 1400 0 0 {name=l242 lab=PD}
C {lab_pin.sym} 1820 1430 0 0 {name=l243 lab=VSS}
C {lab_pin.sym} 1820 1400 0 0 {name=l244 lab=VSS}
T {pd discharge} 1740 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1400 0 0 {name=MPBREF
L=1.5
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 1430 0 0 {name=l245 lab=NREF}
C {lab_pin.sym} 2080 1400 0 0 {name=l246 lab=VBP}
C {lab_pin.sym} 2120 1370 0 0 {name=l247 lab=VDD}
C {lab_pin.sym} 2120 1400 0 0 {name=l248 lab=VDD}
T {pedestal 1 uA, half branch} 2040 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MPAREF
L=1.648
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1630 0 0 {name=l249 lab=NREF}
C {lab_pin.sym} -20 1600 0 0 {name=l250 lab=VBP}
C {lab_pin.sym} 20 1570 0 0 {name=l251 lab=VDD}
C {lab_pin.sym} 20 1600 0 0 {name=l252 lab=VDD}
T {half the peak current of this threshold, set by L within the unit's bin} -60 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1600 0 0 {name=MNDREF
L=4
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 1570 0 0 {name=l253 lab=NREF}
C {lab_pin.sym} 280 1600 0 0 {name=l254 lab=NREF}
C {lab_pin.sym} 320 1630 0 0 {name=l255 lab=VSS}
C {lab_pin.sym} 320 1600 0 0 {name=l256 lab=VSS}
T {one input diode unit} 240 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1600 0 0 {name=MNFREF
L=0.5
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 1570 0 0 {name=l257 lab=VDD}
C {lab_pin.sym} 580 1600 0 0 {name=l258 lab=NREF}
C {lab_pin.sym} 620 1630 0 0 {name=l259 lab=HREF}
C {lab_pin.sym} 620 1600 0 0 {name=l260 lab=VSS}
T {one follower unit} 540 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1600 0 0 {name=MNLREF1
L=16
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 1570 0 0 {name=l261 lab=HREF}
C {lab_pin.sym} 880 1600 0 0 {name=l262 lab=IREF}
C {lab_pin.sym} 920 1630 0 0 {name=l263 lab=VSS}
C {lab_pin.sym} 920 1600 0 0 {name=l264 lab=VSS}
T {droop units, more than the channel's to match its peak current} 840 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=MNLREF2
L=16
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 1570 0 0 {name=l265 lab=HREF}
C {lab_pin.sym} 1180 1600 0 0 {name=l266 lab=IREF}
C {lab_pin.sym} 1220 1630 0 0 {name=l267 lab=VSS}
C {lab_pin.sym} 1220 1600 0 0 {name=l268 lab=VSS}
T {droop units, more than the channel's to match its peak current} 1140 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1600 0 0 {name=MNLREF3
L=16
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 1570 0 0 {name=l269 lab=HREF}
C {lab_pin.sym} 1480 1600 0 0 {name=l270 lab=IREF}
C {lab_pin.sym} 1520 1630 0 0 {name=l271 lab=VSS}
C {lab_pin.sym} 1520 1600 0 0 {name=l272 lab=VSS}
T {droop units, more than the channel's to match its peak current} 1440 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1600 0 0 {name=MNPDHREF
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 1570 0 0 {name=l273 lab=HREF}
C {lab_pin.sym} 1780 1600 0 0 {name=l274 lab=PD}
C {lab_pin.sym} 1820 1630 0 0 {name=l275 lab=VSS}
C {lab_pin.sym} 1820 1600 0 0 {name=l276 lab=VSS}
T {pd discharge} 1740 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1600 0 0 {name=MPBLO
L=1.5
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 1630 0 0 {name=l277 lab=NLO}
C {lab_pin.sym} 2080 1600 0 0 {name=l278 lab=VBP}
C {lab_pin.sym} 2120 1570 0 0 {name=l279 lab=VDD}
C {lab_pin.sym} 2120 1600 0 0 {name=l280 lab=VDD}
T {pedestal 1 uA, half branch} 2040 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MPALO
L=1.796
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1830 0 0 {name=l281 lab=NLO}
C {lab_pin.sym} -20 1800 0 0 {name=l282 lab=VBP}
C {lab_pin.sym} 20 1770 0 0 {name=l283 lab=VDD}
C {lab_pin.sym} 20 1800 0 0 {name=l284 lab=VDD}
T {half the peak current of this threshold, set by L within the unit's bin} -60 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1800 0 0 {name=MNDLO
L=4
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 1770 0 0 {name=l285 lab=NLO}
C {lab_pin.sym} 280 1800 0 0 {name=l286 lab=NLO}
C {lab_pin.sym} 320 1830 0 0 {name=l287 lab=VSS}
C {lab_pin.sym} 320 1800 0 0 {name=l288 lab=VSS}
T {one input diode unit} 240 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1800 0 0 {name=MNFLO
L=0.5
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 1770 0 0 {name=l289 lab=VDD}
C {lab_pin.sym} 580 1800 0 0 {name=l290 lab=NLO}
C {lab_pin.sym} 620 1830 0 0 {name=l291 lab=HLO}
C {lab_pin.sym} 620 1800 0 0 {name=l292 lab=VSS}
T {one follower unit} 540 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1800 0 0 {name=MNLLO1
L=16
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 1770 0 0 {name=l293 lab=HLO}
C {lab_pin.sym} 880 1800 0 0 {name=l294 lab=IREF}
C {lab_pin.sym} 920 1830 0 0 {name=l295 lab=VSS}
C {lab_pin.sym} 920 1800 0 0 {name=l296 lab=VSS}
T {droop units, more than the channel's to match its peak current} 840 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=MNLLO2
L=16
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 1770 0 0 {name=l297 lab=HLO}
C {lab_pin.sym} 1180 1800 0 0 {name=l298 lab=IREF}
C {lab_pin.sym} 1220 1830 0 0 {name=l299 lab=VSS}
C {lab_pin.sym} 1220 1800 0 0 {name=l300 lab=VSS}
T {droop units, more than the channel's to match its peak current} 1140 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1800 0 0 {name=MNLLO3
L=16
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 1770 0 0 {name=l301 lab=HLO}
C {lab_pin.sym} 1480 1800 0 0 {name=l302 lab=IREF}
C {lab_pin.sym} 1520 1830 0 0 {name=l303 lab=VSS}
C {lab_pin.sym} 1520 1800 0 0 {name=l304 lab=VSS}
T {droop units, more than the channel's to match its peak current} 1440 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1800 0 0 {name=MNPDHLO
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 1770 0 0 {name=l305 lab=HLO}
C {lab_pin.sym} 1780 1800 0 0 {name=l306 lab=PD}
C {lab_pin.sym} 1820 1830 0 0 {name=l307 lab=VSS}
C {lab_pin.sym} 1820 1800 0 0 {name=l308 lab=VSS}
T {pd discharge} 1740 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1800 0 0 {name=MPBHI
L=1.5
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 1830 0 0 {name=l309 lab=NHI}
C {lab_pin.sym} 2080 1800 0 0 {name=l310 lab=VBP}
C {lab_pin.sym} 2120 1770 0 0 {name=l311 lab=VDD}
C {lab_pin.sym} 2120 1800 0 0 {name=l312 lab=VDD}
T {pedestal 1 uA, half branch} 2040 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MPAHI
L=1.562
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 2030 0 0 {name=l313 lab=NHI}
C {lab_pin.sym} -20 2000 0 0 {name=l314 lab=VBP}
C {lab_pin.sym} 20 1970 0 0 {name=l315 lab=VDD}
C {lab_pin.sym} 20 2000 0 0 {name=l316 lab=VDD}
T {half the peak current of this threshold, set by L within the unit's bin} -60 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2000 0 0 {name=MNDHI
L=4
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 1970 0 0 {name=l317 lab=NHI}
C {lab_pin.sym} 280 2000 0 0 {name=l318 lab=NHI}
C {lab_pin.sym} 320 2030 0 0 {name=l319 lab=VSS}
C {lab_pin.sym} 320 2000 0 0 {name=l320 lab=VSS}
T {one input diode unit} 240 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2000 0 0 {name=MNFHI
L=0.5
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 1970 0 0 {name=l321 lab=VDD}
C {lab_pin.sym} 580 2000 0 0 {name=l322 lab=NHI}
C {lab_pin.sym} 620 2030 0 0 {name=l323 lab=HHI}
C {lab_pin.sym} 620 2000 0 0 {name=l324 lab=VSS}
T {one follower unit} 540 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2000 0 0 {name=MNLHI1
L=16
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 1970 0 0 {name=l325 lab=HHI}
C {lab_pin.sym} 880 2000 0 0 {name=l326 lab=IREF}
C {lab_pin.sym} 920 2030 0 0 {name=l327 lab=VSS}
C {lab_pin.sym} 920 2000 0 0 {name=l328 lab=VSS}
T {droop units, more than the channel's to match its peak current} 840 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2000 0 0 {name=MNLHI2
L=16
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 1970 0 0 {name=l329 lab=HHI}
C {lab_pin.sym} 1180 2000 0 0 {name=l330 lab=IREF}
C {lab_pin.sym} 1220 2030 0 0 {name=l331 lab=VSS}
C {lab_pin.sym} 1220 2000 0 0 {name=l332 lab=VSS}
T {droop units, more than the channel's to match its peak current} 1140 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2000 0 0 {name=MNLHI3
L=16
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 1970 0 0 {name=l333 lab=HHI}
C {lab_pin.sym} 1480 2000 0 0 {name=l334 lab=IREF}
C {lab_pin.sym} 1520 2030 0 0 {name=l335 lab=VSS}
C {lab_pin.sym} 1520 2000 0 0 {name=l336 lab=VSS}
T {droop units, more than the channel's to match its peak current} 1440 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2000 0 0 {name=MNPDHHI
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 1970 0 0 {name=l337 lab=HHI}
C {lab_pin.sym} 1780 2000 0 0 {name=l338 lab=PD}
C {lab_pin.sym} 1820 2030 0 0 {name=l339 lab=VSS}
C {lab_pin.sym} 1820 2000 0 0 {name=l340 lab=VSS}
T {pd discharge} 1740 2045 0 0 0.2 0.2 {}
