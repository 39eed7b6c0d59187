v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=IB1}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=IB2}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=ENA}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=ENB}
C {opin.sym} -400 -160 0 0 {name=p7 lab=IBP1}
C {opin.sym} -400 -120 0 0 {name=p8 lab=IBP2}
C {opin.sym} -400 -80 0 0 {name=p9 lab=IBQ1}
C {opin.sym} -400 -40 0 0 {name=p10 lab=IBQ2}
C {opin.sym} -400 0 0 0 {name=p11 lab=IBR1}
C {opin.sym} -400 40 0 0 {name=p12 lab=IBR2}
C {opin.sym} -400 80 0 0 {name=p13 lab=ITL1}
C {opin.sym} -400 120 0 0 {name=p14 lab=ITL2}
C {opin.sym} -400 160 0 0 {name=p15 lab=IREF}
C {opin.sym} -400 200 0 0 {name=p16 lab=IKP}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MS1
L=0.5
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IB1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ENA}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=G1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {pin switch, 16 uA at 0.7 V with a few mV drop} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MS2
L=0.5
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=IB2}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ENA}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=G2}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {pin switch, L=0.5 for low off leakage} 240 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MK1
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
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=G1}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=ENB}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {gate pull-down} 540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MK2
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
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=G2}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=ENB}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {gate pull-down} 840 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MKV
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
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=VCN}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=ENB}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VSS}
T {cascode bias pull-down} 1140 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MUA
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
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=ENA}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=PA}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=VDD}
T {gate pull-up} 1440 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MUB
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
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=ENA}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=PB}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=VDD}
T {gate pull-up} 1740 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MCB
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
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=VCN}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=VCN}
C {lab_pin.sym} 2120 30 0 0 {name=l31 lab=VT}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=VSS}
T {replica of the cascodes at 0.5 uA/um} 2040 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MCT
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
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=VT}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=VCN}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=VSS}
T {sets the nmos mirror drains near 0.25 V} -60 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MC1
L=0.5
W=40
nf=1
mult=1
ad=11.6
pd=80.58
as=11.6
ps=80.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 170 0 0 {name=l37 lab=G1}
C {lab_pin.sym} 280 200 0 0 {name=l38 lab=VCN}
C {lab_pin.sym} 320 230 0 0 {name=l39 lab=D1}
C {lab_pin.sym} 320 200 0 0 {name=l40 lab=VSS}
T {input cascode, 16 uA at 0.4 uA/um} 240 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MI1A
L=4
W=20
nf=1
mult=1
ad=5.8
pd=40.58
as=5.8
ps=40.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 170 0 0 {name=l41 lab=D1}
C {lab_pin.sym} 580 200 0 0 {name=l42 lab=G1}
C {lab_pin.sym} 620 230 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l44 lab=VSS}
T {input unit, 80 um2 for the IBP1 to IBP2 match} 540 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MI1B
L=4
W=20
nf=1
mult=1
ad=5.8
pd=40.58
as=5.8
ps=40.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 170 0 0 {name=l45 lab=D1}
C {lab_pin.sym} 880 200 0 0 {name=l46 lab=G1}
C {lab_pin.sym} 920 230 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 920 200 0 0 {name=l48 lab=VSS}
T {input unit} 840 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MP1
L=4
W=20
nf=1
mult=1
ad=5.8
pd=40.58
as=5.8
ps=40.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 170 0 0 {name=l49 lab=P1}
C {lab_pin.sym} 1180 200 0 0 {name=l50 lab=G1}
C {lab_pin.sym} 1220 230 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l52 lab=VSS}
T {output unit, half of IB1} 1140 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MP2
L=4
W=20
nf=1
mult=1
ad=5.8
pd=40.58
as=5.8
ps=40.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 170 0 0 {name=l53 lab=P2}
C {lab_pin.sym} 1480 200 0 0 {name=l54 lab=G1}
C {lab_pin.sym} 1520 230 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1520 200 0 0 {name=l56 lab=VSS}
T {output unit, half of IB1} 1440 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MCP1
L=0.5
W=20
nf=1
mult=1
ad=5.8
pd=40.58
as=5.8
ps=40.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 170 0 0 {name=l57 lab=IBP1}
C {lab_pin.sym} 1780 200 0 0 {name=l58 lab=VCN}
C {lab_pin.sym} 1820 230 0 0 {name=l59 lab=P1}
C {lab_pin.sym} 1820 200 0 0 {name=l60 lab=VSS}
T {output cascode} 1740 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=MCP2
L=0.5
W=20
nf=1
mult=1
ad=5.8
pd=40.58
as=5.8
ps=40.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 170 0 0 {name=l61 lab=IBP2}
C {lab_pin.sym} 2080 200 0 0 {name=l62 lab=VCN}
C {lab_pin.sym} 2120 230 0 0 {name=l63 lab=P2}
C {lab_pin.sym} 2120 200 0 0 {name=l64 lab=VSS}
T {output cascode} 2040 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MC2
L=0.5
W=20
nf=1
mult=1
ad=5.8
pd=40.58
as=5.8
ps=40.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=G2}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=VCN}
C {lab_pin.sym} 20 430 0 0 {name=l67 lab=D2}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=VSS}
T {input cascode, 10 uA at 0.5 uA/um} -60 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MI2A
L=2
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 370 0 0 {name=l69 lab=D2}
C {lab_pin.sym} 280 400 0 0 {name=l70 lab=G2}
C {lab_pin.sym} 320 430 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 320 400 0 0 {name=l72 lab=VSS}
T {input, ten 1 uA units} 240 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MI2B
L=2
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 370 0 0 {name=l73 lab=D2}
C {lab_pin.sym} 580 400 0 0 {name=l74 lab=G2}
C {lab_pin.sym} 620 430 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 620 400 0 0 {name=l76 lab=VSS}
T {input unit} 540 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MI2C
L=2
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 370 0 0 {name=l77 lab=D2}
C {lab_pin.sym} 880 400 0 0 {name=l78 lab=G2}
C {lab_pin.sym} 920 430 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 920 400 0 0 {name=l80 lab=VSS}
T {input unit} 840 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MI2D
L=2
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 370 0 0 {name=l81 lab=D2}
C {lab_pin.sym} 1180 400 0 0 {name=l82 lab=G2}
C {lab_pin.sym} 1220 430 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1220 400 0 0 {name=l84 lab=VSS}
T {input unit} 1140 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MI2E
L=2
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 370 0 0 {name=l85 lab=D2}
C {lab_pin.sym} 1480 400 0 0 {name=l86 lab=G2}
C {lab_pin.sym} 1520 430 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1520 400 0 0 {name=l88 lab=VSS}
T {input unit} 1440 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MI2F
L=2
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 370 0 0 {name=l89 lab=D2}
C {lab_pin.sym} 1780 400 0 0 {name=l90 lab=G2}
C {lab_pin.sym} 1820 430 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1820 400 0 0 {name=l92 lab=VSS}
T {input unit} 1740 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=MI2G
L=2
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 370 0 0 {name=l93 lab=D2}
C {lab_pin.sym} 2080 400 0 0 {name=l94 lab=G2}
C {lab_pin.sym} 2120 430 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 2120 400 0 0 {name=l96 lab=VSS}
T {input unit} 2040 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MI2H
L=2
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 0 {name=l97 lab=D2}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=G2}
C {lab_pin.sym} 20 630 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l100 lab=VSS}
T {input unit} -60 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MI2I
L=2
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 570 0 0 {name=l101 lab=D2}
C {lab_pin.sym} 280 600 0 0 {name=l102 lab=G2}
C {lab_pin.sym} 320 630 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 320 600 0 0 {name=l104 lab=VSS}
T {input unit} 240 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MI2J
L=2
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 570 0 0 {name=l105 lab=D2}
C {lab_pin.sym} 580 600 0 0 {name=l106 lab=G2}
C {lab_pin.sym} 620 630 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 620 600 0 0 {name=l108 lab=VSS}
T {input unit} 540 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MNQ1A
L=2
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 570 0 0 {name=l109 lab=Q1}
C {lab_pin.sym} 880 600 0 0 {name=l110 lab=G2}
C {lab_pin.sym} 920 630 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 920 600 0 0 {name=l112 lab=VSS}
T {3 units, 3 uA} 840 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MNQ1B
L=2
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 570 0 0 {name=l113 lab=Q1}
C {lab_pin.sym} 1180 600 0 0 {name=l114 lab=G2}
C {lab_pin.sym} 1220 630 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MNQ1C
L=2
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 570 0 0 {name=l117 lab=Q1}
C {lab_pin.sym} 1480 600 0 0 {name=l118 lab=G2}
C {lab_pin.sym} 1520 630 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1520 600 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MCQ1
L=0.5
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 570 0 0 {name=l121 lab=IBQ1}
C {lab_pin.sym} 1780 600 0 0 {name=l122 lab=VCN}
C {lab_pin.sym} 1820 630 0 0 {name=l123 lab=Q1}
C {lab_pin.sym} 1820 600 0 0 {name=l124 lab=VSS}
T {output cascode} 1740 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=MNQ2A
L=2
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 570 0 0 {name=l125 lab=Q2}
C {lab_pin.sym} 2080 600 0 0 {name=l126 lab=G2}
C {lab_pin.sym} 2120 630 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 2120 600 0 0 {name=l128 lab=VSS}
T {3 units, 3 uA} 2040 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNQ2B
L=2
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 770 0 0 {name=l129 lab=Q2}
C {lab_pin.sym} -20 800 0 0 {name=l130 lab=G2}
C {lab_pin.sym} 20 830 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=MNQ2C
L=2
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 770 0 0 {name=l133 lab=Q2}
C {lab_pin.sym} 280 800 0 0 {name=l134 lab=G2}
C {lab_pin.sym} 320 830 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 320 800 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MCQ2
L=0.5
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 770 0 0 {name=l137 lab=IBQ2}
C {lab_pin.sym} 580 800 0 0 {name=l138 lab=VCN}
C {lab_pin.sym} 620 830 0 0 {name=l139 lab=Q2}
C {lab_pin.sym} 620 800 0 0 {name=l140 lab=VSS}
T {output cascode} 540 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MNR1A
L=2
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 770 0 0 {name=l141 lab=R1}
C {lab_pin.sym} 880 800 0 0 {name=l142 lab=G2}
C {lab_pin.sym} 920 830 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 920 800 0 0 {name=l144 lab=VSS}
T {3 units, 3 uA} 840 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MNR1B
L=2
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 770 0 0 {name=l145 lab=R1}
C {lab_pin.sym} 1180 800 0 0 {name=l146 lab=G2}
C {lab_pin.sym} 1220 830 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 1220 800 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=MNR1C
L=2
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 770 0 0 {name=l149 lab=R1}
C {lab_pin.sym} 1480 800 0 0 {name=l150 lab=G2}
C {lab_pin.sym} 1520 830 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 1520 800 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=MCR1
L=0.5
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 770 0 0 {name=l153 lab=IBR1}
C {lab_pin.sym} 1780 800 0 0 {name=l154 lab=VCN}
C {lab_pin.sym} 1820 830 0 0 {name=l155 lab=R1}
C {lab_pin.sym} 1820 800 0 0 {name=l156 lab=VSS}
T {output cascode} 1740 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 800 0 0 {name=MNR2A
L=2
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 770 0 0 {name=l157 lab=R2}
C {lab_pin.sym} 2080 800 0 0 {name=l158 lab=G2}
C {lab_pin.sym} 2120 830 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 2120 800 0 0 {name=l160 lab=VSS}
T {3 units, 3 uA} 2040 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MNR2B
L=2
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 970 0 0 {name=l161 lab=R2}
C {lab_pin.sym} -20 1000 0 0 {name=l162 lab=G2}
C {lab_pin.sym} 20 1030 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 20 1000 0 0 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=MNR2C
L=2
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 970 0 0 {name=l165 lab=R2}
C {lab_pin.sym} 280 1000 0 0 {name=l166 lab=G2}
C {lab_pin.sym} 320 1030 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 320 1000 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MCR2
L=0.5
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 970 0 0 {name=l169 lab=IBR2}
C {lab_pin.sym} 580 1000 0 0 {name=l170 lab=VCN}
C {lab_pin.sym} 620 1030 0 0 {name=l171 lab=R2}
C {lab_pin.sym} 620 1000 0 0 {name=l172 lab=VSS}
T {output cascode} 540 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=MNKA
L=2
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 970 0 0 {name=l173 lab=K}
C {lab_pin.sym} 880 1000 0 0 {name=l174 lab=G2}
C {lab_pin.sym} 920 1030 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 920 1000 0 0 {name=l176 lab=VSS}
T {1 units, 1 uA} 840 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MCK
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
C {lab_pin.sym} 1220 970 0 0 {name=l177 lab=IKP}
C {lab_pin.sym} 1180 1000 0 0 {name=l178 lab=VCN}
C {lab_pin.sym} 1220 1030 0 0 {name=l179 lab=K}
C {lab_pin.sym} 1220 1000 0 0 {name=l180 lab=VSS}
T {output cascode} 1140 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=MNAA
L=2
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 970 0 0 {name=l181 lab=A}
C {lab_pin.sym} 1480 1000 0 0 {name=l182 lab=G2}
C {lab_pin.sym} 1520 1030 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 1520 1000 0 0 {name=l184 lab=VSS}
T {2 units, 2 uA} 1440 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=MNAB
L=2
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 970 0 0 {name=l185 lab=A}
C {lab_pin.sym} 1780 1000 0 0 {name=l186 lab=G2}
C {lab_pin.sym} 1820 1030 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 1820 1000 0 0 {name=l188 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1000 0 0 {name=MCA
L=0.5
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 970 0 0 {name=l189 lab=PA}
C {lab_pin.sym} 2080 1000 0 0 {name=l190 lab=VCN}
C {lab_pin.sym} 2120 1030 0 0 {name=l191 lab=A}
C {lab_pin.sym} 2120 1000 0 0 {name=l192 lab=VSS}
T {output cascode} 2040 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNB
L=2
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1170 0 0 {name=l193 lab=PB}
C {lab_pin.sym} -20 1200 0 0 {name=l194 lab=G2}
C {lab_pin.sym} 20 1230 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=l196 lab=VSS}
T {start-up feed, no cascode so that VCN cannot rest at zero} -60 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=MPA0
L=1
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 1170 0 0 {name=l197 lab=VDD}
C {lab_pin.sym} 280 1200 0 0 {name=l198 lab=PA}
C {lab_pin.sym} 320 1230 0 0 {name=l199 lab=PS}
C {lab_pin.sym} 320 1200 0 0 {name=l200 lab=VDD}
T {source input, five 0.4 uA units; equal widths keep every copy in one model bin} 240 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=MPA1
L=1
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 1170 0 0 {name=l201 lab=VDD}
C {lab_pin.sym} 580 1200 0 0 {name=l202 lab=PA}
C {lab_pin.sym} 620 1230 0 0 {name=l203 lab=PS}
C {lab_pin.sym} 620 1200 0 0 {name=l204 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 1200 0 0 {name=MPA2
L=1
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 1170 0 0 {name=l205 lab=VDD}
C {lab_pin.sym} 880 1200 0 0 {name=l206 lab=PA}
C {lab_pin.sym} 920 1230 0 0 {name=l207 lab=PS}
C {lab_pin.sym} 920 1200 0 0 {name=l208 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MPA3
L=1
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 1170 0 0 {name=l209 lab=VDD}
C {lab_pin.sym} 1180 1200 0 0 {name=l210 lab=PA}
C {lab_pin.sym} 1220 1230 0 0 {name=l211 lab=PS}
C {lab_pin.sym} 1220 1200 0 0 {name=l212 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1200 0 0 {name=MPA4
L=1
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 1170 0 0 {name=l213 lab=VDD}
C {lab_pin.sym} 1480 1200 0 0 {name=l214 lab=PA}
C {lab_pin.sym} 1520 1230 0 0 {name=l215 lab=PS}
C {lab_pin.sym} 1520 1200 0 0 {name=l216 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=MPAC
L=0.25
W=20
nf=1
mult=1
ad=5.8
pd=40.58
as=5.8
ps=40.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 1170 0 0 {name=l217 lab=PS}
C {lab_pin.sym} 1780 1200 0 0 {name=l218 lab=VCP}
C {lab_pin.sym} 1820 1230 0 0 {name=l219 lab=PA}
C {lab_pin.sym} 1820 1200 0 0 {name=l220 lab=VDD}
T {input cascode, gate node taken above it} 1740 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1200 0 0 {name=MPT10
L=1
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 1170 0 0 {name=l221 lab=VDD}
C {lab_pin.sym} 2080 1200 0 0 {name=l222 lab=PA}
C {lab_pin.sym} 2120 1230 0 0 {name=l223 lab=TS1}
C {lab_pin.sym} 2120 1200 0 0 {name=l224 lab=VDD}
T {tail base, nine units} 2040 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MPT11
L=1
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1370 0 0 {name=l225 lab=VDD}
C {lab_pin.sym} -20 1400 0 0 {name=l226 lab=PA}
C {lab_pin.sym} 20 1430 0 0 {name=l227 lab=TS1}
C {lab_pin.sym} 20 1400 0 0 {name=l228 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 1400 0 0 {name=MPT12
L=1
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 1370 0 0 {name=l229 lab=VDD}
C {lab_pin.sym} 280 1400 0 0 {name=l230 lab=PA}
C {lab_pin.sym} 320 1430 0 0 {name=l231 lab=TS1}
C {lab_pin.sym} 320 1400 0 0 {name=l232 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 1400 0 0 {name=MPT13
L=1
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 1370 0 0 {name=l233 lab=VDD}
C {lab_pin.sym} 580 1400 0 0 {name=l234 lab=PA}
C {lab_pin.sym} 620 1430 0 0 {name=l235 lab=TS1}
C {lab_pin.sym} 620 1400 0 0 {name=l236 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 1400 0 0 {name=MPT14
L=1
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 1370 0 0 {name=l237 lab=VDD}
C {lab_pin.sym} 880 1400 0 0 {name=l238 lab=PA}
C {lab_pin.sym} 920 1430 0 0 {name=l239 lab=TS1}
C {lab_pin.sym} 920 1400 0 0 {name=l240 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1400 0 0 {name=MPT15
L=1
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 1370 0 0 {name=l241 lab=VDD}
C {lab_pin.sym} 1180 1400 0 0 {name=l242 lab=PA}
C {lab_pin.sym} 1220 1430 0 0 {name=l243 lab=TS1}
C {lab_pin.sym} 1220 1400 0 0 {name=l244 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1400 0 0 {name=MPT16
L=1
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 1370 0 0 {name=l245 lab=VDD}
C {lab_pin.sym} 1480 1400 0 0 {name=l246 lab=PA}
C {lab_pin.sym} 1520 1430 0 0 {name=l247 lab=TS1}
C {lab_pin.sym} 1520 1400 0 0 {name=l248 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1400 0 0 {name=MPT17
L=1
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 1370 0 0 {name=l249 lab=VDD}
C {lab_pin.sym} 1780 1400 0 0 {name=l250 lab=PA}
C {lab_pin.sym} 1820 1430 0 0 {name=l251 lab=TS1}
C {lab_pin.sym} 1820 1400 0 0 {name=l252 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1400 0 0 {name=MPT18
L=1
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 1370 0 0 {name=l253 lab=VDD}
C {lab_pin.sym} 2080 1400 0 0 {name=l254 lab=PA}
C {lab_pin.sym} 2120 1430 0 0 {name=l255 lab=TS1}
C {lab_pin.sym} 2120 1400 0 0 {name=l256 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MPT1C
L=0.25
W=36
nf=1
mult=1
ad=10.44
pd=72.58
as=10.44
ps=72.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1570 0 0 {name=l257 lab=TS1}
C {lab_pin.sym} -20 1600 0 0 {name=l258 lab=VCP}
C {lab_pin.sym} 20 1630 0 0 {name=l259 lab=ITL1}
C {lab_pin.sym} 20 1600 0 0 {name=l260 lab=VDD}
T {output cascode} -60 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1600 0 0 {name=MPT20
L=1
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 1570 0 0 {name=l261 lab=VDD}
C {lab_pin.sym} 280 1600 0 0 {name=l262 lab=PA}
C {lab_pin.sym} 320 1630 0 0 {name=l263 lab=TS2}
C {lab_pin.sym} 320 1600 0 0 {name=l264 lab=VDD}
T {tail base, nine units} 240 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1600 0 0 {name=MPT21
L=1
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 1570 0 0 {name=l265 lab=VDD}
C {lab_pin.sym} 580 1600 0 0 {name=l266 lab=PA}
C {lab_pin.sym} 620 1630 0 0 {name=l267 lab=TS2}
C {lab_pin.sym} 620 1600 0 0 {name=l268 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 1600 0 0 {name=MPT22
L=1
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 1570 0 0 {name=l269 lab=VDD}
C {lab_pin.sym} 880 1600 0 0 {name=l270 lab=PA}
C {lab_pin.sym} 920 1630 0 0 {name=l271 lab=TS2}
C {lab_pin.sym} 920 1600 0 0 {name=l272 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1600 0 0 {name=MPT23
L=1
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 1570 0 0 {name=l273 lab=VDD}
C {lab_pin.sym} 1180 1600 0 0 {name=l274 lab=PA}
C {lab_pin.sym} 1220 1630 0 0 {name=l275 lab=TS2}
C {lab_pin.sym} 1220 1600 0 0 {name=l276 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1600 0 0 {name=MPT24
L=1
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 1570 0 0 {name=l277 lab=VDD}
C {lab_pin.sym} 1480 1600 0 0 {name=l278 lab=PA}
C {lab_pin.sym} 1520 1630 0 0 {name=l279 lab=TS2}
C {lab_pin.sym} 1520 1600 0 0 {name=l280 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1600 0 0 {name=MPT25
L=1
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 1570 0 0 {name=l281 lab=VDD}
C {lab_pin.sym} 1780 1600 0 0 {name=l282 lab=PA}
C {lab_pin.sym} 1820 1630 0 0 {name=l283 lab=TS2}
C {lab_pin.sym} 1820 1600 0 0 {name=l284 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1600 0 0 {name=MPT26
L=1
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 1570 0 0 {name=l285 lab=VDD}
C {lab_pin.sym} 2080 1600 0 0 {name=l286 lab=PA}
C {lab_pin.sym} 2120 1630 0 0 {name=l287 lab=TS2}
C {lab_pin.sym} 2120 1600 0 0 {name=l288 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MPT27
L=1
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1770 0 0 {name=l289 lab=VDD}
C {lab_pin.sym} -20 1800 0 0 {name=l290 lab=PA}
C {lab_pin.sym} 20 1830 0 0 {name=l291 lab=TS2}
C {lab_pin.sym} 20 1800 0 0 {name=l292 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 1800 0 0 {name=MPT28
L=1
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 1770 0 0 {name=l293 lab=VDD}
C {lab_pin.sym} 280 1800 0 0 {name=l294 lab=PA}
C {lab_pin.sym} 320 1830 0 0 {name=l295 lab=TS2}
C {lab_pin.sym} 320 1800 0 0 {name=l296 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 1800 0 0 {name=MPT2C
L=0.25
W=36
nf=1
mult=1
ad=10.44
pd=72.58
as=10.44
ps=72.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 1770 0 0 {name=l297 lab=TS2}
C {lab_pin.sym} 580 1800 0 0 {name=l298 lab=VCP}
C {lab_pin.sym} 620 1830 0 0 {name=l299 lab=ITL2}
C {lab_pin.sym} 620 1800 0 0 {name=l300 lab=VDD}
T {output cascode} 540 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1800 0 0 {name=MPR0
L=1
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 1770 0 0 {name=l301 lab=VDD}
C {lab_pin.sym} 880 1800 0 0 {name=l302 lab=PA}
C {lab_pin.sym} 920 1830 0 0 {name=l303 lab=RS}
C {lab_pin.sym} 920 1800 0 0 {name=l304 lab=VDD}
T {amplitude reference, 25 units} 840 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1800 0 0 {name=MPR1
L=1
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 1770 0 0 {name=l305 lab=VDD}
C {lab_pin.sym} 1180 1800 0 0 {name=l306 lab=PA}
C {lab_pin.sym} 1220 1830 0 0 {name=l307 lab=RS}
C {lab_pin.sym} 1220 1800 0 0 {name=l308 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1800 0 0 {name=MPR2
L=1
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 1770 0 0 {name=l309 lab=VDD}
C {lab_pin.sym} 1480 1800 0 0 {name=l310 lab=PA}
C {lab_pin.sym} 1520 1830 0 0 {name=l311 lab=RS}
C {lab_pin.sym} 1520 1800 0 0 {name=l312 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1800 0 0 {name=MPR3
L=1
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 1770 0 0 {name=l313 lab=VDD}
C {lab_pin.sym} 1780 1800 0 0 {name=l314 lab=PA}
C {lab_pin.sym} 1820 1830 0 0 {name=l315 lab=RS}
C {lab_pin.sym} 1820 1800 0 0 {name=l316 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1800 0 0 {name=MPR4
L=1
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 1770 0 0 {name=l317 lab=VDD}
C {lab_pin.sym} 2080 1800 0 0 {name=l318 lab=PA}
C {lab_pin.sym} 2120 1830 0 0 {name=l319 lab=RS}
C {lab_pin.sym} 2120 1800 0 0 {name=l320 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MPR5
L=1
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1970 0 0 {name=l321 lab=VDD}
C {lab_pin.sym} -20 2000 0 0 {name=l322 lab=PA}
C {lab_pin.sym} 20 2030 0 0 {name=l323 lab=RS}
C {lab_pin.sym} 20 2000 0 0 {name=l324 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 2000 0 0 {name=MPR6
L=1
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 1970 0 0 {name=l325 lab=VDD}
C {lab_pin.sym} 280 2000 0 0 {name=l326 lab=PA}
C {lab_pin.sym} 320 2030 0 0 {name=l327 lab=RS}
C {lab_pin.sym} 320 2000 0 0 {name=l328 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 2000 0 0 {name=MPR7
L=1
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 1970 0 0 {name=l329 lab=VDD}
C {lab_pin.sym} 580 2000 0 0 {name=l330 lab=PA}
C {lab_pin.sym} 620 2030 0 0 {name=l331 lab=RS}
C {lab_pin.sym} 620 2000 0 0 {name=l332 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 2000 0 0 {name=MPR8
L=1
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 1970 0 0 {name=l333 lab=VDD}
C {lab_pin.sym} 880 2000 0 0 {name=l334 lab=PA}
C {lab_pin.sym} 920 2030 0 0 {name=l335 lab=RS}
C {lab_pin.sym} 920 2000 0 0 {name=l336 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2000 0 0 {name=MPR9
L=1
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 1970 0 0 {name=l337 lab=VDD}
C {lab_pin.sym} 1180 2000 0 0 {name=l338 lab=PA}
C {lab_pin.sym} 1220 2030 0 0 {name=l339 lab=RS}
C {lab_pin.sym} 1220 2000 0 0 {name=l340 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2000 0 0 {name=MPR10
L=1
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 1970 0 0 {name=l341 lab=VDD}
C {lab_pin.sym} 1480 2000 0 0 {name=l342 lab=PA}
C {lab_pin.sym} 1520 2030 0 0 {name=l343 lab=RS}
C {lab_pin.sym} 1520 2000 0 0 {name=l344 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2000 0 0 {name=MPR11
L=1
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 1970 0 0 {name=l345 lab=VDD}
C {lab_pin.sym} 1780 2000 0 0 {name=l346 lab=PA}
C {lab_pin.sym} 1820 2030 0 0 {name=l347 lab=RS}
C {lab_pin.sym} 1820 2000 0 0 {name=l348 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2000 0 0 {name=MPR12
L=1
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 1970 0 0 {name=l349 lab=VDD}
C {lab_pin.sym} 2080 2000 0 0 {name=l350 lab=PA}
C {lab_pin.sym} 2120 2030 0 0 {name=l351 lab=RS}
C {lab_pin.sym} 2120 2000 0 0 {name=l352 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=MPR13
L=1
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 2170 0 0 {name=l353 lab=VDD}
C {lab_pin.sym} -20 2200 0 0 {name=l354 lab=PA}
C {lab_pin.sym} 20 2230 0 0 {name=l355 lab=RS}
C {lab_pin.sym} 20 2200 0 0 {name=l356 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 2200 0 0 {name=MPR14
L=1
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 2170 0 0 {name=l357 lab=VDD}
C {lab_pin.sym} 280 2200 0 0 {name=l358 lab=PA}
C {lab_pin.sym} 320 2230 0 0 {name=l359 lab=RS}
C {lab_pin.sym} 320 2200 0 0 {name=l360 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 2200 0 0 {name=MPR15
L=1
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 2170 0 0 {name=l361 lab=VDD}
C {lab_pin.sym} 580 2200 0 0 {name=l362 lab=PA}
C {lab_pin.sym} 620 2230 0 0 {name=l363 lab=RS}
C {lab_pin.sym} 620 2200 0 0 {name=l364 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 2200 0 0 {name=MPR16
L=1
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 2170 0 0 {name=l365 lab=VDD}
C {lab_pin.sym} 880 2200 0 0 {name=l366 lab=PA}
C {lab_pin.sym} 920 2230 0 0 {name=l367 lab=RS}
C {lab_pin.sym} 920 2200 0 0 {name=l368 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2200 0 0 {name=MPR17
L=1
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 2170 0 0 {name=l369 lab=VDD}
C {lab_pin.sym} 1180 2200 0 0 {name=l370 lab=PA}
C {lab_pin.sym} 1220 2230 0 0 {name=l371 lab=RS}
C {lab_pin.sym} 1220 2200 0 0 {name=l372 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2200 0 0 {name=MPR18
L=1
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 2170 0 0 {name=l373 lab=VDD}
C {lab_pin.sym} 1480 2200 0 0 {name=l374 lab=PA}
C {lab_pin.sym} 1520 2230 0 0 {name=l375 lab=RS}
C {lab_pin.sym} 1520 2200 0 0 {name=l376 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2200 0 0 {name=MPR19
L=1
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 2170 0 0 {name=l377 lab=VDD}
C {lab_pin.sym} 1780 2200 0 0 {name=l378 lab=PA}
C {lab_pin.sym} 1820 2230 0 0 {name=l379 lab=RS}
C {lab_pin.sym} 1820 2200 0 0 {name=l380 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2200 0 0 {name=MPR20
L=1
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 2170 0 0 {name=l381 lab=VDD}
C {lab_pin.sym} 2080 2200 0 0 {name=l382 lab=PA}
C {lab_pin.sym} 2120 2230 0 0 {name=l383 lab=RS}
C {lab_pin.sym} 2120 2200 0 0 {name=l384 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=MPR21
L=1
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 2370 0 0 {name=l385 lab=VDD}
C {lab_pin.sym} -20 2400 0 0 {name=l386 lab=PA}
C {lab_pin.sym} 20 2430 0 0 {name=l387 lab=RS}
C {lab_pin.sym} 20 2400 0 0 {name=l388 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 2400 0 0 {name=MPR22
L=1
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 2370 0 0 {name=l389 lab=VDD}
C {lab_pin.sym} 280 2400 0 0 {name=l390 lab=PA}
C {lab_pin.sym} 320 2430 0 0 {name=l391 lab=RS}
C {lab_pin.sym} 320 2400 0 0 {name=l392 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 2400 0 0 {name=MPR23
L=1
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 2370 0 0 {name=l393 lab=VDD}
C {lab_pin.sym} 580 2400 0 0 {name=l394 lab=PA}
C {lab_pin.sym} 620 2430 0 0 {name=l395 lab=RS}
C {lab_pin.sym} 620 2400 0 0 {name=l396 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 2400 0 0 {name=MPR24
L=1
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 2370 0 0 {name=l397 lab=VDD}
C {lab_pin.sym} 880 2400 0 0 {name=l398 lab=PA}
C {lab_pin.sym} 920 2430 0 0 {name=l399 lab=RS}
C {lab_pin.sym} 920 2400 0 0 {name=l400 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2400 0 0 {name=MPRK
L=0.25
W=100
nf=1
mult=1
ad=29.0
pd=200.58
as=29.0
ps=200.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 2370 0 0 {name=l401 lab=RS}
C {lab_pin.sym} 1180 2400 0 0 {name=l402 lab=VCP}
C {lab_pin.sym} 1220 2430 0 0 {name=l403 lab=IREF}
C {lab_pin.sym} 1220 2400 0 0 {name=l404 lab=VDD}
T {output cascode} 1140 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2400 0 0 {name=MPCB
L=0.25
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 2370 0 0 {name=l405 lab=TP}
C {lab_pin.sym} 1480 2400 0 0 {name=l406 lab=VCP}
C {lab_pin.sym} 1520 2430 0 0 {name=l407 lab=VCP}
C {lab_pin.sym} 1520 2400 0 0 {name=l408 lab=VDD}
T {replica of the pmos cascodes at 0.1 uA/um; L=0.25 keeps VCP off the floor at ss} 1440 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2400 0 0 {name=MPCT
L=4
W=3
nf=1
mult=1
ad=0.87
pd=6.58
as=0.87
ps=6.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 2370 0 0 {name=l409 lab=VDD}
C {lab_pin.sym} 1780 2400 0 0 {name=l410 lab=VCP}
C {lab_pin.sym} 1820 2430 0 0 {name=l411 lab=TP}
C {lab_pin.sym} 1820 2400 0 0 {name=l412 lab=VDD}
T {sets the pmos source drains near VDD-0.3 V} 1740 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2400 0 0 {name=MNCA
L=2
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 2370 0 0 {name=l413 lab=C}
C {lab_pin.sym} 2080 2400 0 0 {name=l414 lab=G2}
C {lab_pin.sym} 2120 2430 0 0 {name=l415 lab=VSS}
C {lab_pin.sym} 2120 2400 0 0 {name=l416 lab=VSS}
T {pmos cascode bias, 1 uA} 2040 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=MCC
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
C {lab_pin.sym} 20 2570 0 0 {name=l417 lab=VCP}
C {lab_pin.sym} -20 2600 0 0 {name=l418 lab=VCN}
C {lab_pin.sym} 20 2630 0 0 {name=l419 lab=C}
C {lab_pin.sym} 20 2600 0 0 {name=l420 lab=VSS}
T {cascode} -60 2645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2600 0 0 {name=MUC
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
C {lab_pin.sym} 320 2570 0 0 {name=l421 lab=VDD}
C {lab_pin.sym} 280 2600 0 0 {name=l422 lab=ENA}
C {lab_pin.sym} 320 2630 0 0 {name=l423 lab=VCP}
C {lab_pin.sym} 320 2600 0 0 {name=l424 lab=VDD}
T {cascode bias pull-up} 240 2645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2600 0 0 {name=MPB
L=0.5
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 2570 0 0 {name=l425 lab=VDD}
C {lab_pin.sym} 580 2600 0 0 {name=l426 lab=PB}
C {lab_pin.sym} 620 2630 0 0 {name=l427 lab=PB}
C {lab_pin.sym} 620 2600 0 0 {name=l428 lab=VDD}
T {cascode bias diode, 1 uA} 540 2645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2600 0 0 {name=MPV
L=0.5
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 2570 0 0 {name=l429 lab=VDD}
C {lab_pin.sym} 880 2600 0 0 {name=l430 lab=PB}
C {lab_pin.sym} 920 2630 0 0 {name=l431 lab=VCN}
C {lab_pin.sym} 920 2600 0 0 {name=l432 lab=VDD}
T {cascode bias source} 840 2645 0 0 0.2 0.2 {}
