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
C {ipin.sym} -400 -240 0 0 {name=p5 lab=H0}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=H90}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=H180}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=H270}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=HLO}
C {ipin.sym} -400 -40 0 0 {name=p10 lab=HHI}
C {opin.sym} -400 0 0 0 {name=p11 lab=AMP_OK}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPTAILL
L=2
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
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=TL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {0.5 uA tail} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPAL0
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
C {lab_pin.sym} 320 30 0 0 {name=l5 lab=OL}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=H0}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=TL}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VDD}
T {pair unit, one gate per phase, long for gain} 240 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPBL0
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
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=NBL}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=HLO}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=TL}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
T {threshold side, same four units} 540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPAL90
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
C {lab_pin.sym} 920 30 0 0 {name=l13 lab=OL}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=H90}
C {lab_pin.sym} 920 -30 0 0 {name=l15 lab=TL}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VDD}
T {pair unit, one gate per phase, long for gain} 840 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPBL90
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
C {lab_pin.sym} 1220 30 0 0 {name=l17 lab=NBL}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=HLO}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 lab=TL}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VDD}
T {threshold side, same four units} 1140 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPAL180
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
C {lab_pin.sym} 1520 30 0 0 {name=l21 lab=OL}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=H180}
C {lab_pin.sym} 1520 -30 0 0 {name=l23 lab=TL}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=VDD}
T {pair unit, one gate per phase, long for gain} 1440 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPBL180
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
C {lab_pin.sym} 1820 30 0 0 {name=l25 lab=NBL}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=HLO}
C {lab_pin.sym} 1820 -30 0 0 {name=l27 lab=TL}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=VDD}
T {threshold side, same four units} 1740 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MPAL270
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
C {lab_pin.sym} 2120 30 0 0 {name=l29 lab=OL}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=H270}
C {lab_pin.sym} 2120 -30 0 0 {name=l31 lab=TL}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=VDD}
T {pair unit, one gate per phase, long for gain} 2040 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPBL270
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
C {lab_pin.sym} 20 230 0 0 {name=l33 lab=NBL}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=HLO}
C {lab_pin.sym} 20 170 0 0 {name=l35 lab=TL}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=VDD}
T {threshold side, same four units} -60 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MNLBL
L=16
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
C {lab_pin.sym} 320 170 0 0 {name=l37 lab=NBL}
C {lab_pin.sym} 280 200 0 0 {name=l38 lab=NBL}
C {lab_pin.sym} 320 230 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 320 200 0 0 {name=l40 lab=VSS}
T {load diode} 240 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MNLAL
L=16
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
C {lab_pin.sym} 620 170 0 0 {name=l41 lab=OL}
C {lab_pin.sym} 580 200 0 0 {name=l42 lab=NBL}
C {lab_pin.sym} 620 230 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l44 lab=VSS}
T {load output, long for gain} 540 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MNPDL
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
C {lab_pin.sym} 920 170 0 0 {name=l45 lab=OL}
C {lab_pin.sym} 880 200 0 0 {name=l46 lab=PD}
C {lab_pin.sym} 920 230 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 920 200 0 0 {name=l48 lab=VSS}
T {pd: defined low} 840 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MPTAILH
L=2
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
C {lab_pin.sym} 1220 230 0 0 {name=l49 lab=TH}
C {lab_pin.sym} 1180 200 0 0 {name=l50 lab=VBP}
C {lab_pin.sym} 1220 170 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 1220 200 0 0 {name=l52 lab=VDD}
T {0.5 uA tail} 1140 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=MPAH0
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
C {lab_pin.sym} 1520 230 0 0 {name=l53 lab=OH}
C {lab_pin.sym} 1480 200 0 0 {name=l54 lab=H0}
C {lab_pin.sym} 1520 170 0 0 {name=l55 lab=TH}
C {lab_pin.sym} 1520 200 0 0 {name=l56 lab=VDD}
T {pair unit, one gate per phase, long for gain} 1440 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MPBH0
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
C {lab_pin.sym} 1820 230 0 0 {name=l57 lab=NBH}
C {lab_pin.sym} 1780 200 0 0 {name=l58 lab=HHI}
C {lab_pin.sym} 1820 170 0 0 {name=l59 lab=TH}
C {lab_pin.sym} 1820 200 0 0 {name=l60 lab=VDD}
T {threshold side, same four units} 1740 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 200 0 0 {name=MPAH90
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
C {lab_pin.sym} 2120 230 0 0 {name=l61 lab=OH}
C {lab_pin.sym} 2080 200 0 0 {name=l62 lab=H90}
C {lab_pin.sym} 2120 170 0 0 {name=l63 lab=TH}
C {lab_pin.sym} 2120 200 0 0 {name=l64 lab=VDD}
T {pair unit, one gate per phase, long for gain} 2040 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPBH90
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
C {lab_pin.sym} 20 430 0 0 {name=l65 lab=NBH}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=HHI}
C {lab_pin.sym} 20 370 0 0 {name=l67 lab=TH}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=VDD}
T {threshold side, same four units} -60 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MPAH180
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
C {lab_pin.sym} 320 430 0 0 {name=l69 lab=OH}
C {lab_pin.sym} 280 400 0 0 {name=l70 lab=H180}
C {lab_pin.sym} 320 370 0 0 {name=l71 lab=TH}
C {lab_pin.sym} 320 400 0 0 {name=l72 lab=VDD}
T {pair unit, one gate per phase, long for gain} 240 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MPBH180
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
C {lab_pin.sym} 620 430 0 0 {name=l73 lab=NBH}
C {lab_pin.sym} 580 400 0 0 {name=l74 lab=HHI}
C {lab_pin.sym} 620 370 0 0 {name=l75 lab=TH}
C {lab_pin.sym} 620 400 0 0 {name=l76 lab=VDD}
T {threshold side, same four units} 540 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=MPAH270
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
C {lab_pin.sym} 920 430 0 0 {name=l77 lab=OH}
C {lab_pin.sym} 880 400 0 0 {name=l78 lab=H270}
C {lab_pin.sym} 920 370 0 0 {name=l79 lab=TH}
C {lab_pin.sym} 920 400 0 0 {name=l80 lab=VDD}
T {pair unit, one gate per phase, long for gain} 840 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MPBH270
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
C {lab_pin.sym} 1220 430 0 0 {name=l81 lab=NBH}
C {lab_pin.sym} 1180 400 0 0 {name=l82 lab=HHI}
C {lab_pin.sym} 1220 370 0 0 {name=l83 lab=TH}
C {lab_pin.sym} 1220 400 0 0 {name=l84 lab=VDD}
T {threshold side, same four units} 1140 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MNLBH
L=16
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
C {lab_pin.sym} 1520 370 0 0 {name=l85 lab=NBH}
C {lab_pin.sym} 1480 400 0 0 {name=l86 lab=NBH}
C {lab_pin.sym} 1520 430 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1520 400 0 0 {name=l88 lab=VSS}
T {load diode} 1440 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MNLAH
L=16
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
C {lab_pin.sym} 1820 370 0 0 {name=l89 lab=OH}
C {lab_pin.sym} 1780 400 0 0 {name=l90 lab=NBH}
C {lab_pin.sym} 1820 430 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1820 400 0 0 {name=l92 lab=VSS}
T {load output, long for gain} 1740 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=MNPDH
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
C {lab_pin.sym} 2120 370 0 0 {name=l93 lab=OH}
C {lab_pin.sym} 2080 400 0 0 {name=l94 lab=PD}
C {lab_pin.sym} 2120 430 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 2120 400 0 0 {name=l96 lab=VSS}
T {pd: defined low} 2040 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNIH
L=1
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
C {lab_pin.sym} 20 570 0 0 {name=l97 lab=OHB}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=OH}
C {lab_pin.sym} 20 630 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l100 lab=VSS}
T {long inverter, input swings only to 1.2 V} -60 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MPIH
L=1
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
C {lab_pin.sym} 320 630 0 0 {name=l101 lab=OHB}
C {lab_pin.sym} 280 600 0 0 {name=l102 lab=OH}
C {lab_pin.sym} 320 570 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 320 600 0 0 {name=l104 lab=VDD}
T {long inverter} 240 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MPN1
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
C {lab_pin.sym} 620 630 0 0 {name=l105 lab=NA}
C {lab_pin.sym} 580 600 0 0 {name=l106 lab=OL}
C {lab_pin.sym} 620 570 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 620 600 0 0 {name=l108 lab=VDD}
T {nor3} 540 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=MPN2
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
C {lab_pin.sym} 920 630 0 0 {name=l109 lab=NC}
C {lab_pin.sym} 880 600 0 0 {name=l110 lab=OHB}
C {lab_pin.sym} 920 570 0 0 {name=l111 lab=NA}
C {lab_pin.sym} 920 600 0 0 {name=l112 lab=VDD}
T {nor3} 840 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MPN3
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
C {lab_pin.sym} 1220 630 0 0 {name=l113 lab=OK}
C {lab_pin.sym} 1180 600 0 0 {name=l114 lab=PD}
C {lab_pin.sym} 1220 570 0 0 {name=l115 lab=NC}
C {lab_pin.sym} 1220 600 0 0 {name=l116 lab=VDD}
T {nor3} 1140 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MNN1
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
C {lab_pin.sym} 1520 570 0 0 {name=l117 lab=OK}
C {lab_pin.sym} 1480 600 0 0 {name=l118 lab=OL}
C {lab_pin.sym} 1520 630 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1520 600 0 0 {name=l120 lab=VSS}
T {nor3} 1440 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MNN2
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
C {lab_pin.sym} 1820 570 0 0 {name=l121 lab=OK}
C {lab_pin.sym} 1780 600 0 0 {name=l122 lab=OHB}
C {lab_pin.sym} 1820 630 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 1820 600 0 0 {name=l124 lab=VSS}
T {nor3} 1740 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=MNN3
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
C {lab_pin.sym} 2120 570 0 0 {name=l125 lab=OK}
C {lab_pin.sym} 2080 600 0 0 {name=l126 lab=PD}
C {lab_pin.sym} 2120 630 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 2120 600 0 0 {name=l128 lab=VSS}
T {nor3} 2040 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNIB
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
C {lab_pin.sym} 20 770 0 0 {name=l129 lab=OKB}
C {lab_pin.sym} -20 800 0 0 {name=l130 lab=OK}
C {lab_pin.sym} 20 830 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l132 lab=VSS}
T {buffer} -60 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=MPIB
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
C {lab_pin.sym} 320 830 0 0 {name=l133 lab=OKB}
C {lab_pin.sym} 280 800 0 0 {name=l134 lab=OK}
C {lab_pin.sym} 320 770 0 0 {name=l135 lab=VDD}
C {lab_pin.sym} 320 800 0 0 {name=l136 lab=VDD}
T {buffer} 240 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MNIO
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 770 0 0 {name=l137 lab=AMP_OK}
C {lab_pin.sym} 580 800 0 0 {name=l138 lab=OKB}
C {lab_pin.sym} 620 830 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 620 800 0 0 {name=l140 lab=VSS}
T {output driver} 540 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 800 0 0 {name=MPIO
L=0.5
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 830 0 0 {name=l141 lab=AMP_OK}
C {lab_pin.sym} 880 800 0 0 {name=l142 lab=OKB}
C {lab_pin.sym} 920 770 0 0 {name=l143 lab=VDD}
C {lab_pin.sym} 920 800 0 0 {name=l144 lab=VDD}
T {output driver} 840 845 0 0 0.2 0.2 {}
