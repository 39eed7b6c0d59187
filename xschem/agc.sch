v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=VBP}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=PD}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=HOLD}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=H0}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=H90}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=H180}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=H270}
C {ipin.sym} -400 -40 0 0 {name=p10 lab=HREF}
C {opin.sym} -400 0 0 0 {name=p11 lab=TRIM1}
C {opin.sym} -400 40 0 0 {name=p12 lab=TRIM2}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNIPD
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
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=PDB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PD}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {pd inverter} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPIPD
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
C {lab_pin.sym} 320 30 0 0 {name=l5 lab=PDB}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=PD}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VDD}
T {pd inverter} 240 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNIHD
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
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=HOLDB}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=HOLD}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {hold inverter} 540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPIHD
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
C {lab_pin.sym} 920 30 0 0 {name=l13 lab=HOLDB}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=HOLD}
C {lab_pin.sym} 920 -30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VDD}
T {hold inverter} 840 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPTAILA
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
C {lab_pin.sym} 1220 30 0 0 {name=l17 lab=TAILA}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VDD}
T {1 uA unit for each side; the degeneration sets gm} 1140 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPA0
L=4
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 30 0 0 {name=l21 lab=VCTRL}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=H0}
C {lab_pin.sym} 1520 -30 0 0 {name=l23 lab=TAILA}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=VDD}
T {weak inversion pair, one gate per phase, long against drain offset} 1440 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPB0
L=4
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 30 0 0 {name=l25 lab=NB}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=HREF}
C {lab_pin.sym} 1820 -30 0 0 {name=l27 lab=TAILB}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=VDD}
T {reference side, same four units} 1740 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MPA90
L=4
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 30 0 0 {name=l29 lab=VCTRL}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=H90}
C {lab_pin.sym} 2120 -30 0 0 {name=l31 lab=TAILA}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=VDD}
T {weak inversion pair, one gate per phase, long against drain offset} 2040 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPB90
L=4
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 230 0 0 {name=l33 lab=NB}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=HREF}
C {lab_pin.sym} 20 170 0 0 {name=l35 lab=TAILB}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=VDD}
T {reference side, same four units} -60 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MPA180
L=4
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 230 0 0 {name=l37 lab=VCTRL}
C {lab_pin.sym} 280 200 0 0 {name=l38 lab=H180}
C {lab_pin.sym} 320 170 0 0 {name=l39 lab=TAILA}
C {lab_pin.sym} 320 200 0 0 {name=l40 lab=VDD}
T {weak inversion pair, one gate per phase, long against drain offset} 240 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MPB180
L=4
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 230 0 0 {name=l41 lab=NB}
C {lab_pin.sym} 580 200 0 0 {name=l42 lab=HREF}
C {lab_pin.sym} 620 170 0 0 {name=l43 lab=TAILB}
C {lab_pin.sym} 620 200 0 0 {name=l44 lab=VDD}
T {reference side, same four units} 540 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MPA270
L=4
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 230 0 0 {name=l45 lab=VCTRL}
C {lab_pin.sym} 880 200 0 0 {name=l46 lab=H270}
C {lab_pin.sym} 920 170 0 0 {name=l47 lab=TAILA}
C {lab_pin.sym} 920 200 0 0 {name=l48 lab=VDD}
T {weak inversion pair, one gate per phase, long against drain offset} 840 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MPB270
L=4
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 230 0 0 {name=l49 lab=NB}
C {lab_pin.sym} 1180 200 0 0 {name=l50 lab=HREF}
C {lab_pin.sym} 1220 170 0 0 {name=l51 lab=TAILB}
C {lab_pin.sym} 1220 200 0 0 {name=l52 lab=VDD}
T {reference side, same four units} 1140 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MNLB
L=8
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 170 0 0 {name=l53 lab=NB}
C {lab_pin.sym} 1480 200 0 0 {name=l54 lab=NB}
C {lab_pin.sym} 1520 230 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1520 200 0 0 {name=l56 lab=VSS}
T {load diode} 1440 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MNLA
L=8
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 170 0 0 {name=l57 lab=VCTRL}
C {lab_pin.sym} 1780 200 0 0 {name=l58 lab=NB}
C {lab_pin.sym} 1820 230 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1820 200 0 0 {name=l60 lab=VSS}
T {load output, long against drain offset} 1740 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 200 0 0 {name=CAGC model=cap_mim_m3_1 W=71 L=71 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 170 0 0 {name=l61 lab=VCTRL}
C {lab_pin.sym} 2100 230 0 0 {name=l62 lab=X}
T {c_agc 10 pF, zero near 26 kHz with the resistor} 2040 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNRZ1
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
C {lab_pin.sym} 20 370 0 0 {name=l63 lab=X}
C {lab_pin.sym} -20 400 0 0 {name=l64 lab=PDB}
C {lab_pin.sym} 20 430 0 0 {name=l65 lab=RZ1}
C {lab_pin.sym} 20 400 0 0 {name=l66 lab=VSS}
T {zero resistor, triode segment} -60 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MNRZ2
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
C {lab_pin.sym} 320 370 0 0 {name=l67 lab=RZ1}
C {lab_pin.sym} 280 400 0 0 {name=l68 lab=PDB}
C {lab_pin.sym} 320 430 0 0 {name=l69 lab=RZ2}
C {lab_pin.sym} 320 400 0 0 {name=l70 lab=VSS}
T {zero resistor, triode segment} 240 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MNRZ3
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
C {lab_pin.sym} 620 370 0 0 {name=l71 lab=RZ2}
C {lab_pin.sym} 580 400 0 0 {name=l72 lab=PDB}
C {lab_pin.sym} 620 430 0 0 {name=l73 lab=RZ3}
C {lab_pin.sym} 620 400 0 0 {name=l74 lab=VSS}
T {zero resistor, triode segment} 540 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MNRZ4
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
C {lab_pin.sym} 920 370 0 0 {name=l75 lab=RZ3}
C {lab_pin.sym} 880 400 0 0 {name=l76 lab=PDB}
C {lab_pin.sym} 920 430 0 0 {name=l77 lab=RZ4}
C {lab_pin.sym} 920 400 0 0 {name=l78 lab=VSS}
T {zero resistor, triode segment} 840 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MNRZ5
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
C {lab_pin.sym} 1220 370 0 0 {name=l79 lab=RZ4}
C {lab_pin.sym} 1180 400 0 0 {name=l80 lab=PDB}
C {lab_pin.sym} 1220 430 0 0 {name=l81 lab=RZ5}
C {lab_pin.sym} 1220 400 0 0 {name=l82 lab=VSS}
T {zero resistor, triode segment} 1140 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MNRZ6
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
C {lab_pin.sym} 1520 370 0 0 {name=l83 lab=RZ5}
C {lab_pin.sym} 1480 400 0 0 {name=l84 lab=PDB}
C {lab_pin.sym} 1520 430 0 0 {name=l85 lab=RZ6}
C {lab_pin.sym} 1520 400 0 0 {name=l86 lab=VSS}
T {zero resistor, triode segment} 1440 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MNRZ7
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
C {lab_pin.sym} 1820 370 0 0 {name=l87 lab=RZ6}
C {lab_pin.sym} 1780 400 0 0 {name=l88 lab=PDB}
C {lab_pin.sym} 1820 430 0 0 {name=l89 lab=RZ7}
C {lab_pin.sym} 1820 400 0 0 {name=l90 lab=VSS}
T {zero resistor, triode segment} 1740 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=MNRZ8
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
C {lab_pin.sym} 2120 370 0 0 {name=l91 lab=RZ7}
C {lab_pin.sym} 2080 400 0 0 {name=l92 lab=PDB}
C {lab_pin.sym} 2120 430 0 0 {name=l93 lab=RZ8}
C {lab_pin.sym} 2120 400 0 0 {name=l94 lab=VSS}
T {zero resistor, triode segment} 2040 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNRZ9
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
C {lab_pin.sym} 20 570 0 0 {name=l95 lab=RZ8}
C {lab_pin.sym} -20 600 0 0 {name=l96 lab=PDB}
C {lab_pin.sym} 20 630 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l98 lab=VSS}
T {zero resistor, triode segment} -60 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MNT
L=4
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 570 0 0 {name=l99 lab=NT}
C {lab_pin.sym} 280 600 0 0 {name=l100 lab=VCTRL}
C {lab_pin.sym} 320 630 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 320 600 0 0 {name=l102 lab=VSS}
T {trim transconductor} 240 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MPTD
L=1
W=6
nf=1
mult=1
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 630 0 0 {name=l103 lab=NT}
C {lab_pin.sym} 580 600 0 0 {name=l104 lab=NT}
C {lab_pin.sym} 620 570 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 620 600 0 0 {name=l106 lab=VDD}
T {trim mirror diode} 540 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=MPT1
L=1
W=6
nf=1
mult=1
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 630 0 0 {name=l107 lab=TRIM1}
C {lab_pin.sym} 880 600 0 0 {name=l108 lab=NT}
C {lab_pin.sym} 920 570 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 920 600 0 0 {name=l110 lab=VDD}
T {trim output 1} 840 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MPT2
L=1
W=6
nf=1
mult=1
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 630 0 0 {name=l111 lab=TRIM2}
C {lab_pin.sym} 1180 600 0 0 {name=l112 lab=NT}
C {lab_pin.sym} 1220 570 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 1220 600 0 0 {name=l114 lab=VDD}
T {trim output 2} 1140 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=MPPDT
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
C {lab_pin.sym} 1520 630 0 0 {name=l115 lab=NT}
C {lab_pin.sym} 1480 600 0 0 {name=l116 lab=PDB}
C {lab_pin.sym} 1520 570 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 1520 600 0 0 {name=l118 lab=VDD}
T {pd: trim mirror off} 1440 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MNPDC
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
C {lab_pin.sym} 1820 570 0 0 {name=l119 lab=VCTRL}
C {lab_pin.sym} 1780 600 0 0 {name=l120 lab=PD}
C {lab_pin.sym} 1820 630 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 1820 600 0 0 {name=l122 lab=VSS}
T {pd discharge c_agc} 1740 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=MNPDX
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
C {lab_pin.sym} 2120 570 0 0 {name=l123 lab=X}
C {lab_pin.sym} 2080 600 0 0 {name=l124 lab=PD}
C {lab_pin.sym} 2120 630 0 0 {name=l125 lab=VSS}
C {lab_pin.sym} 2120 600 0 0 {name=l126 lab=VSS}
T {pd discharge c_agc} 2040 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNHX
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
C {lab_pin.sym} 20 770 0 0 {name=l127 lab=X}
C {lab_pin.sym} -20 800 0 0 {name=l128 lab=HOLD}
C {lab_pin.sym} 20 830 0 0 {name=l129 lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l130 lab=VSS}
T {hold: zero resistor shorted} -60 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=MNHC
L=0.5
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 770 0 0 {name=l131 lab=VCTRL}
C {lab_pin.sym} 280 800 0 0 {name=l132 lab=HOLD}
C {lab_pin.sym} 320 830 0 0 {name=l133 lab=VPRE}
C {lab_pin.sym} 320 800 0 0 {name=l134 lab=VSS}
T {hold: preset switch} 240 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MPHC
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 830 0 0 {name=l135 lab=VCTRL}
C {lab_pin.sym} 580 800 0 0 {name=l136 lab=HOLDB}
C {lab_pin.sym} 620 770 0 0 {name=l137 lab=VPRE}
C {lab_pin.sym} 620 800 0 0 {name=l138 lab=VDD}
T {hold: preset switch} 540 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 800 0 0 {name=MPPREN
L=0.5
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
C {lab_pin.sym} 920 830 0 0 {name=l139 lab=PRE}
C {lab_pin.sym} 880 800 0 0 {name=l140 lab=HOLDB}
C {lab_pin.sym} 920 770 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} 920 800 0 0 {name=l142 lab=VDD}
T {preset branch only in hold} 840 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=MPPRESET1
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
C {lab_pin.sym} 1220 830 0 0 {name=l143 lab=VPRE}
C {lab_pin.sym} 1180 800 0 0 {name=l144 lab=VBP}
C {lab_pin.sym} 1220 770 0 0 {name=l145 lab=PRE}
C {lab_pin.sym} 1220 800 0 0 {name=l146 lab=VDD}
T {preset, 1 uA unit} 1140 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 800 0 0 {name=MPPRESET2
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
C {lab_pin.sym} 1520 830 0 0 {name=l147 lab=VPRE}
C {lab_pin.sym} 1480 800 0 0 {name=l148 lab=VBP}
C {lab_pin.sym} 1520 770 0 0 {name=l149 lab=PRE}
C {lab_pin.sym} 1520 800 0 0 {name=l150 lab=VDD}
T {preset, 1 uA unit} 1440 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 800 0 0 {name=MPPRESET3
L=0.9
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
C {lab_pin.sym} 1820 830 0 0 {name=l151 lab=VPRE}
C {lab_pin.sym} 1780 800 0 0 {name=l152 lab=VBP}
C {lab_pin.sym} 1820 770 0 0 {name=l153 lab=PRE}
C {lab_pin.sym} 1820 800 0 0 {name=l154 lab=VDD}
T {preset fine part: its L sets the trim held in bias} 1740 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 800 0 0 {name=MNPRE
L=4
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 770 0 0 {name=l155 lab=VPRE}
C {lab_pin.sym} 2080 800 0 0 {name=l156 lab=VPRE}
C {lab_pin.sym} 2120 830 0 0 {name=l157 lab=VSS}
C {lab_pin.sym} 2120 800 0 0 {name=l158 lab=VSS}
T {replica of the trim transconductor} 2040 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MPTAILB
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
C {lab_pin.sym} 1220 -270 0 0 {name=lx1a lab=TAILB}
C {lab_pin.sym} 1180 -300 0 0 {name=lx1b lab=VBP}
C {lab_pin.sym} 1220 -330 0 0 {name=lx1c lab=VDD}
C {lab_pin.sym} 1220 -300 0 0 {name=lx1d lab=VDD}
T {reference side tail, same unit} 1140 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=MPDEG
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 -270 0 0 {name=lx2a lab=DEGM}
C {lab_pin.sym} 1480 -300 0 0 {name=lx2b lab=VSS}
C {lab_pin.sym} 1520 -330 0 0 {name=lx2c lab=TAILA}
C {lab_pin.sym} 1520 -300 0 0 {name=lx2d lab=VDD}
T {with MPDEG2 about 3.6 Mohm between the tails: gm near 0.55 uS, no slew limit} 1440 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=MPDEG2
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 -270 0 0 {name=lx3a lab=TAILB}
C {lab_pin.sym} 1780 -300 0 0 {name=lx3b lab=VSS}
C {lab_pin.sym} 1820 -330 0 0 {name=lx3c lab=DEGM}
C {lab_pin.sym} 1820 -300 0 0 {name=lx3d lab=VDD}
T {second half of the degeneration} 1740 -255 0 0 0.2 0.2 {}
