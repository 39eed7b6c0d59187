v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=PD}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=BIAS_EN}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=RUN}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=READY_IN}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=AMPOK_IN}
C {opin.sym} -400 -120 0 0 {name=p8 lab=ENA}
C {opin.sym} -400 -80 0 0 {name=p9 lab=ENB}
C {opin.sym} -400 -40 0 0 {name=p10 lab=HOLD}
C {opin.sym} -400 0 0 0 {name=p11 lab=HOLDB}
C {opin.sym} -400 40 0 0 {name=p12 lab=READY}
C {opin.sym} -400 80 0 0 {name=p13 lab=AMP_OK}
C {iopin.sym} -400 120 0 0 {name=p14 lab=N1}
C {iopin.sym} -400 160 0 0 {name=p15 lab=N2}
C {iopin.sym} -400 200 0 0 {name=p16 lab=IKP}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNPD
L=0.35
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
T {small inverter, L=0.35 for low leakage at ff and 85 C} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPPD
L=0.35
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
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=PD}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=PDB}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNBEA
L=0.35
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=ENN}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=BIAS_EN}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=SBE}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {minimum nand, stacked nfets doubled} 540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNBEB
L=0.35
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=SBE}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=PDB}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPBEA
L=0.35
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
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=BIAS_EN}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=ENN}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPBEB
L=0.35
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
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=PDB}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=ENN}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MNENA
L=0.35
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
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=ENA}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=ENN}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=VSS}
T {drives the bias tree switches, about 0.1 pF} 1740 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MPENA
L=0.35
W=2.5
nf=1
mult=1
ad=0.725
pd=5.58
as=0.725
ps=5.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=ENN}
C {lab_pin.sym} 2120 30 0 0 {name=l31 lab=ENA}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNENB
L=0.35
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
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=ENB}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=ENA}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=VSS}
T {drives the discharge switches and the loop presets} -60 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MPENB
L=0.35
W=2.5
nf=1
mult=1
ad=0.725
pd=5.58
as=0.725
ps=5.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 170 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 280 200 0 0 {name=l38 lab=ENA}
C {lab_pin.sym} 320 230 0 0 {name=l39 lab=ENB}
C {lab_pin.sym} 320 200 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MNRUN
L=0.35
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
C {lab_pin.sym} 620 170 0 0 {name=l41 lab=RUNB}
C {lab_pin.sym} 580 200 0 0 {name=l42 lab=RUN}
C {lab_pin.sym} 620 230 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l44 lab=VSS}
T {small inverter, L=0.35 for low leakage at ff and 85 C} 540 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MPRUN
L=0.35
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
C {lab_pin.sym} 920 170 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 880 200 0 0 {name=l46 lab=RUN}
C {lab_pin.sym} 920 230 0 0 {name=l47 lab=RUNB}
C {lab_pin.sym} 920 200 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MNHLA
L=0.35
W=1.68
nf=1
mult=1
ad=0.4872
pd=3.94
as=0.4872
ps=3.94
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 170 0 0 {name=l49 lab=HOLDB}
C {lab_pin.sym} 1180 200 0 0 {name=l50 lab=ENA}
C {lab_pin.sym} 1220 230 0 0 {name=l51 lab=SHL}
C {lab_pin.sym} 1220 200 0 0 {name=l52 lab=VSS}
T {drives the kick switch and the presets} 1140 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MNHLB
L=0.35
W=1.68
nf=1
mult=1
ad=0.4872
pd=3.94
as=0.4872
ps=3.94
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 170 0 0 {name=l53 lab=SHL}
C {lab_pin.sym} 1480 200 0 0 {name=l54 lab=RUNB}
C {lab_pin.sym} 1520 230 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1520 200 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MPHLA
L=0.35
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
C {lab_pin.sym} 1820 170 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1780 200 0 0 {name=l58 lab=ENA}
C {lab_pin.sym} 1820 230 0 0 {name=l59 lab=HOLDB}
C {lab_pin.sym} 1820 200 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 200 0 0 {name=MPHLB
L=0.35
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
C {lab_pin.sym} 2120 170 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 2080 200 0 0 {name=l62 lab=RUNB}
C {lab_pin.sym} 2120 230 0 0 {name=l63 lab=HOLDB}
C {lab_pin.sym} 2120 200 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNHOLD
L=0.35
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
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=HOLD}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=HOLDB}
C {lab_pin.sym} 20 430 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=VSS}
T {drives the presets} -60 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MPHOLD
L=0.35
W=2.5
nf=1
mult=1
ad=0.725
pd=5.58
as=0.725
ps=5.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 370 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 280 400 0 0 {name=l70 lab=HOLDB}
C {lab_pin.sym} 320 430 0 0 {name=l71 lab=HOLD}
C {lab_pin.sym} 320 400 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MNRDA
L=0.35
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
C {lab_pin.sym} 620 370 0 0 {name=l73 lab=RDB}
C {lab_pin.sym} 580 400 0 0 {name=l74 lab=READY_IN}
C {lab_pin.sym} 620 430 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 620 400 0 0 {name=l76 lab=VSS}
T {predriver} 540 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=MPRDA
L=0.35
W=2.5
nf=1
mult=1
ad=0.725
pd=5.58
as=0.725
ps=5.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 370 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 880 400 0 0 {name=l78 lab=READY_IN}
C {lab_pin.sym} 920 430 0 0 {name=l79 lab=RDB}
C {lab_pin.sym} 920 400 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MNRDY
L=0.35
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
C {lab_pin.sym} 1220 370 0 0 {name=l81 lab=READY}
C {lab_pin.sym} 1180 400 0 0 {name=l82 lab=RDB}
C {lab_pin.sym} 1220 430 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1220 400 0 0 {name=l84 lab=VSS}
T {pin driver, 1 pF in about 2 ns} 1140 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=MPRDY
L=0.35
W=12
nf=1
mult=1
ad=3.48
pd=24.58
as=3.48
ps=24.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 370 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 1480 400 0 0 {name=l86 lab=RDB}
C {lab_pin.sym} 1520 430 0 0 {name=l87 lab=READY}
C {lab_pin.sym} 1520 400 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MNAKA
L=0.35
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
C {lab_pin.sym} 1820 370 0 0 {name=l89 lab=AKB}
C {lab_pin.sym} 1780 400 0 0 {name=l90 lab=AMPOK_IN}
C {lab_pin.sym} 1820 430 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1820 400 0 0 {name=l92 lab=VSS}
T {predriver} 1740 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 400 0 0 {name=MPAKA
L=0.35
W=2.5
nf=1
mult=1
ad=0.725
pd=5.58
as=0.725
ps=5.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 370 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 2080 400 0 0 {name=l94 lab=AMPOK_IN}
C {lab_pin.sym} 2120 430 0 0 {name=l95 lab=AKB}
C {lab_pin.sym} 2120 400 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNAOK
L=0.35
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
C {lab_pin.sym} 20 570 0 0 {name=l97 lab=AMP_OK}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=AKB}
C {lab_pin.sym} 20 630 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l100 lab=VSS}
T {pin driver, 1 pF in about 2 ns} -60 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MPAOK
L=0.35
W=12
nf=1
mult=1
ad=3.48
pd=24.58
as=3.48
ps=24.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 570 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 280 600 0 0 {name=l102 lab=AKB}
C {lab_pin.sym} 320 630 0 0 {name=l103 lab=AMP_OK}
C {lab_pin.sym} 320 600 0 0 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MD1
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
C {lab_pin.sym} 620 570 0 0 {name=l105 lab=N1}
C {lab_pin.sym} 580 600 0 0 {name=l106 lab=ENB}
C {lab_pin.sym} 620 630 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 620 600 0 0 {name=l108 lab=VSS}
T {discharge, 20 pF in about 0.1 us; L=0.5 keeps the off leakage low} 540 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MD2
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
C {lab_pin.sym} 920 570 0 0 {name=l109 lab=N2}
C {lab_pin.sym} 880 600 0 0 {name=l110 lab=ENB}
C {lab_pin.sym} 920 630 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 920 600 0 0 {name=l112 lab=VSS}
T {discharge, the only device on N2 while running} 840 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MKD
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
C {lab_pin.sym} 1220 570 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 1180 600 0 0 {name=l114 lab=IKP}
C {lab_pin.sym} 1220 630 0 0 {name=l115 lab=IKP}
C {lab_pin.sym} 1220 600 0 0 {name=l116 lab=VDD}
T {kick diode, 1 uA from the bias tree} 1140 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=MKM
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
C {lab_pin.sym} 1520 570 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 1480 600 0 0 {name=l118 lab=IKP}
C {lab_pin.sym} 1520 630 0 0 {name=l119 lab=K}
C {lab_pin.sym} 1520 600 0 0 {name=l120 lab=VDD}
T {kick copy, 1 uA} 1440 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=MKS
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
C {lab_pin.sym} 1820 570 0 0 {name=l121 lab=K}
C {lab_pin.sym} 1780 600 0 0 {name=l122 lab=HOLDB}
C {lab_pin.sym} 1820 630 0 0 {name=l123 lab=N1}
C {lab_pin.sym} 1820 600 0 0 {name=l124 lab=VDD}
T {kick switch, small for little charge injection} 1740 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 600 0 0 {name=MKU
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
C {lab_pin.sym} 2120 570 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 2080 600 0 0 {name=l126 lab=ENA}
C {lab_pin.sym} 2120 630 0 0 {name=l127 lab=IKP}
C {lab_pin.sym} 2120 600 0 0 {name=l128 lab=VDD}
T {gate pull-up in power-down} 2040 645 0 0 0.2 0.2 {}
