v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -60 -420 0 1 {name=p135 lab=VDD}
C {iopin.sym} -60 420 0 1 {name=p136 lab=VSS}
C {iopin.sym} 140 -60 0 0 {name=p5 lab=IB1}
C {iopin.sym} 980 -60 0 0 {name=p23 lab=IB2}
C {ipin.sym} -60 -20 0 0 {name=p137 lab=ENA}
C {ipin.sym} -60 20 0 0 {name=p138 lab=ENB}
C {opin.sym} 380 100 0 0 {name=p12 lab=IBP1}
C {opin.sym} 500 100 0 0 {name=p15 lab=IBP2}
C {opin.sym} 2180 100 0 0 {name=p40 lab=IBQ1}
C {opin.sym} 2600 100 0 0 {name=p45 lab=IBQ2}
C {opin.sym} 3020 100 0 0 {name=p50 lab=IBR1}
C {opin.sym} 3440 100 0 0 {name=p55 lab=IBR2}
C {opin.sym} 5360 -100 0 0 {name=p95 lab=ITL1}
C {opin.sym} 6500 -100 0 0 {name=p106 lab=ITL2}
C {opin.sym} 7640 -100 0 0 {name=p133 lab=IREF}
C {opin.sym} 620 100 0 0 {name=p18 lab=IBN}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MK1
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
C {lab_pin.sym} 20 300 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=l2 lab=ENB}
N 20 330 20 420 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 30 0 0 {name=MS1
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
C {lab_pin.sym} 140 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 100 30 0 0 {name=l4 lab=ENA}
N 140 -60 140 0 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 300 0 0 {name=MI1A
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
C {lab_pin.sym} 140 300 0 1 {name=l6 lab=VSS}
N 100 300 100 360 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 300 0 0 {name=MI1B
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
C {lab_pin.sym} 260 300 0 1 {name=l7 lab=VSS}
N 220 300 220 360 {}
N 140 270 260 270 {}
N 140 330 140 420 {}
N 260 330 260 420 {}
T {20/4 units, 80 um^2: the IBP1/IBP2 ratio sets the sections' match} 300 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 180 0 0 {name=MC1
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
C {lab_pin.sym} 140 180 0 1 {name=l8 lab=VSS}
N 140 210 140 270 {}
N 100 180 100 240 {}
T {double cascode for the double input} 165 190 0 0 0.15 0.15 {}
N 140 60 140 100 {}
N 140 100 140 150 {}
N 20 270 20 100 {}
N 20 100 60 100 {}
N 60 100 140 100 {}
N 60 100 60 360 {}
C {lab_pin.sym} 60 100 0 0 {name=l9 lab=G1}
T {G1 to VSS in power-down} -40 360 0 0 0.15 0.15 {}
T {pin switch, 4/0.5: 16 uA at 0.1 V} 165 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 300 0 0 {name=MP1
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
C {lab_pin.sym} 380 300 0 1 {name=l10 lab=VSS}
N 340 300 340 360 {}
N 380 330 380 420 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 180 0 0 {name=MCP1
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
C {lab_pin.sym} 380 180 0 1 {name=l11 lab=VSS}
N 380 210 380 270 {}
N 340 180 340 240 {}
N 380 150 380 100 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 300 0 0 {name=MP2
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
C {lab_pin.sym} 500 300 0 1 {name=l13 lab=VSS}
N 460 300 460 360 {}
N 500 330 500 420 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 180 0 0 {name=MCP2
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
C {lab_pin.sym} 500 180 0 1 {name=l14 lab=VSS}
N 500 210 500 270 {}
N 460 180 460 240 {}
N 500 150 500 100 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MP3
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
C {lab_pin.sym} 620 300 0 1 {name=l16 lab=VSS}
N 580 300 580 360 {}
N 620 330 620 420 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 180 0 0 {name=MCP3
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
C {lab_pin.sym} 620 180 0 1 {name=l17 lab=VSS}
N 620 210 620 270 {}
N 580 180 580 240 {}
N 620 150 620 100 {}
T {one unit each: IB1/2 to each loop and to the n-node replica} 360 360 0 0 0.15 0.15 {}
N 60 360 580 360 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 300 0 0 {name=MK2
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
C {lab_pin.sym} 860 300 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 820 300 0 0 {name=l20 lab=ENB}
N 860 330 860 420 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 30 0 0 {name=MS2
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
C {lab_pin.sym} 980 30 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 940 30 0 0 {name=l22 lab=ENA}
N 980 -60 980 0 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 300 0 0 {name=MI2A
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
C {lab_pin.sym} 980 300 0 1 {name=l24 lab=VSS}
N 940 300 940 360 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 300 0 0 {name=MI2B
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
C {lab_pin.sym} 1100 300 0 1 {name=l25 lab=VSS}
N 1060 300 1060 360 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MI2C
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
C {lab_pin.sym} 1220 300 0 1 {name=l26 lab=VSS}
N 1180 300 1180 360 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 300 0 0 {name=MI2D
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
C {lab_pin.sym} 1340 300 0 1 {name=l27 lab=VSS}
N 1300 300 1300 360 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 300 0 0 {name=MI2E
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
C {lab_pin.sym} 1460 300 0 1 {name=l28 lab=VSS}
N 1420 300 1420 360 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 300 0 0 {name=MI2F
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
C {lab_pin.sym} 1580 300 0 1 {name=l29 lab=VSS}
N 1540 300 1540 360 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 300 0 0 {name=MI2G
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
C {lab_pin.sym} 1700 300 0 1 {name=l30 lab=VSS}
N 1660 300 1660 360 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MI2H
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
C {lab_pin.sym} 1820 300 0 1 {name=l31 lab=VSS}
N 1780 300 1780 360 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 300 0 0 {name=MI2I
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
C {lab_pin.sym} 1940 300 0 1 {name=l32 lab=VSS}
N 1900 300 1900 360 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 300 0 0 {name=MI2J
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
C {lab_pin.sym} 2060 300 0 1 {name=l33 lab=VSS}
N 2020 300 2020 360 {}
N 980 270 1100 270 {}
N 1100 270 1220 270 {}
N 1220 270 1340 270 {}
N 1340 270 1460 270 {}
N 1460 270 1580 270 {}
N 1580 270 1700 270 {}
N 1700 270 1820 270 {}
N 1820 270 1940 270 {}
N 1940 270 2060 270 {}
N 980 330 980 420 {}
N 1100 330 1100 420 {}
N 1220 330 1220 420 {}
N 1340 330 1340 420 {}
N 1460 330 1460 420 {}
N 1580 330 1580 420 {}
N 1700 330 1700 420 {}
N 1820 330 1820 420 {}
N 1940 330 1940 420 {}
N 2060 330 2060 420 {}
T {4/2 units at 1 uA: ten in the input} 2100 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 180 0 0 {name=MC2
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
C {lab_pin.sym} 980 180 0 1 {name=l34 lab=VSS}
N 980 210 980 270 {}
N 940 180 940 240 {}
T {cascode of the 10 uA input} 1005 190 0 0 0.15 0.15 {}
N 980 60 980 100 {}
N 980 100 980 150 {}
N 860 270 860 100 {}
N 860 100 900 100 {}
N 900 100 980 100 {}
N 900 100 900 360 {}
C {lab_pin.sym} 900 100 0 0 {name=l35 lab=G2}
T {G2 to VSS in power-down} 800 360 0 0 0.15 0.15 {}
T {pin switch, 4/0.5: 16 uA at 0.1 V} 1005 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 300 0 0 {name=MNQ1A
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
C {lab_pin.sym} 2180 300 0 1 {name=l36 lab=VSS}
N 2140 300 2140 360 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 300 0 0 {name=MNQ1B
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
C {lab_pin.sym} 2300 300 0 1 {name=l37 lab=VSS}
N 2260 300 2260 360 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=MNQ1C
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
C {lab_pin.sym} 2420 300 0 1 {name=l38 lab=VSS}
N 2380 300 2380 360 {}
N 2180 270 2300 270 {}
N 2300 270 2420 270 {}
N 2180 330 2180 420 {}
N 2300 330 2300 420 {}
N 2420 330 2420 420 {}
T {3 units: 0.3 IB2} 2460 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 180 0 0 {name=MCQ1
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
C {lab_pin.sym} 2180 180 0 1 {name=l39 lab=VSS}
N 2180 210 2180 270 {}
N 2140 180 2140 240 {}
N 2180 150 2180 100 {}
C {sky130_fd_pr/nfet_01v8.sym} 2580 300 0 0 {name=MNQ2A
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
C {lab_pin.sym} 2600 300 0 1 {name=l41 lab=VSS}
N 2560 300 2560 360 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 300 0 0 {name=MNQ2B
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
C {lab_pin.sym} 2720 300 0 1 {name=l42 lab=VSS}
N 2680 300 2680 360 {}
C {sky130_fd_pr/nfet_01v8.sym} 2820 300 0 0 {name=MNQ2C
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
C {lab_pin.sym} 2840 300 0 1 {name=l43 lab=VSS}
N 2800 300 2800 360 {}
N 2600 270 2720 270 {}
N 2720 270 2840 270 {}
N 2600 330 2600 420 {}
N 2720 330 2720 420 {}
N 2840 330 2840 420 {}
T {3 units: 0.3 IB2} 2880 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2580 180 0 0 {name=MCQ2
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
C {lab_pin.sym} 2600 180 0 1 {name=l44 lab=VSS}
N 2600 210 2600 270 {}
N 2560 180 2560 240 {}
N 2600 150 2600 100 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 300 0 0 {name=MNR1A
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
C {lab_pin.sym} 3020 300 0 1 {name=l46 lab=VSS}
N 2980 300 2980 360 {}
C {sky130_fd_pr/nfet_01v8.sym} 3120 300 0 0 {name=MNR1B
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
C {lab_pin.sym} 3140 300 0 1 {name=l47 lab=VSS}
N 3100 300 3100 360 {}
C {sky130_fd_pr/nfet_01v8.sym} 3240 300 0 0 {name=MNR1C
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
C {lab_pin.sym} 3260 300 0 1 {name=l48 lab=VSS}
N 3220 300 3220 360 {}
N 3020 270 3140 270 {}
N 3140 270 3260 270 {}
N 3020 330 3020 420 {}
N 3140 330 3140 420 {}
N 3260 330 3260 420 {}
T {3 units: 0.3 IB2} 3300 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 180 0 0 {name=MCR1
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
C {lab_pin.sym} 3020 180 0 1 {name=l49 lab=VSS}
N 3020 210 3020 270 {}
N 2980 180 2980 240 {}
N 3020 150 3020 100 {}
C {sky130_fd_pr/nfet_01v8.sym} 3420 300 0 0 {name=MNR2A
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
C {lab_pin.sym} 3440 300 0 1 {name=l51 lab=VSS}
N 3400 300 3400 360 {}
C {sky130_fd_pr/nfet_01v8.sym} 3540 300 0 0 {name=MNR2B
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
C {lab_pin.sym} 3560 300 0 1 {name=l52 lab=VSS}
N 3520 300 3520 360 {}
C {sky130_fd_pr/nfet_01v8.sym} 3660 300 0 0 {name=MNR2C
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
C {lab_pin.sym} 3680 300 0 1 {name=l53 lab=VSS}
N 3640 300 3640 360 {}
N 3440 270 3560 270 {}
N 3560 270 3680 270 {}
N 3440 330 3440 420 {}
N 3560 330 3560 420 {}
N 3680 330 3680 420 {}
T {3 units: 0.3 IB2} 3720 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3420 180 0 0 {name=MCR2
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
C {lab_pin.sym} 3440 180 0 1 {name=l54 lab=VSS}
N 3440 210 3440 270 {}
N 3400 180 3400 240 {}
N 3440 150 3440 100 {}
C {sky130_fd_pr/nfet_01v8.sym} 3840 300 0 0 {name=MNB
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
C {lab_pin.sym} 3860 300 0 1 {name=l56 lab=VSS}
N 3820 300 3820 360 {}
N 3860 330 3860 420 {}
C {sky130_fd_pr/pfet_01v8.sym} 3840 -300 0 0 {name=MPB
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
C {lab_pin.sym} 3860 -300 0 1 {name=l57 lab=VDD}
N 3860 -330 3860 -420 {}
N 3860 270 3860 -270 {}
N 3860 -270 3820 -270 {}
N 3820 -270 3820 -300 {}
T {MPB 10/0.5, MNB one unit: 1 uA feed of VCN} 3885 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3960 -300 0 0 {name=MUB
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
C {lab_pin.sym} 3980 -300 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 3940 -300 0 0 {name=l59 lab=ENA}
N 3980 -330 3980 -420 {}
N 3980 -270 3980 -240 {}
N 3980 -240 3860 -240 {}
T {PB to VDD in power-down} 4005 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4080 -300 0 0 {name=MPV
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
C {lab_pin.sym} 4100 -300 0 1 {name=l60 lab=VDD}
N 4100 -330 4100 -420 {}
N 3820 -300 3820 -360 {}
N 3820 -360 4060 -360 {}
N 4060 -360 4060 -300 {}
C {lab_pin.sym} 3820 -360 0 0 {name=l61 lab=PB}
C {sky130_fd_pr/nfet_01v8.sym} 4080 300 0 0 {name=MCT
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
C {lab_pin.sym} 4100 300 0 1 {name=l62 lab=VSS}
N 4100 330 4100 420 {}
C {sky130_fd_pr/nfet_01v8.sym} 4080 180 0 0 {name=MCB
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
C {lab_pin.sym} 4100 180 0 1 {name=l63 lab=VSS}
N 4100 210 4100 270 {}
N 4100 -270 4100 150 {}
N 4100 150 4060 150 {}
N 4060 150 4060 180 {}
N 4060 180 4060 240 {}
N 4060 300 4060 240 {}
T {MCB 2/0.5 on MCT 0.5/4: VCN near Vgs + 0.25 V} 4125 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 300 0 0 {name=MKV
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
C {lab_pin.sym} 4220 300 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 4180 300 0 0 {name=l65 lab=ENB}
N 4220 330 4220 420 {}
N 4220 270 4220 240 {}
T {VCN to VSS in power-down} 4245 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4320 300 0 0 {name=MNCA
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
C {lab_pin.sym} 4340 300 0 1 {name=l66 lab=VSS}
N 4300 300 4300 360 {}
N 4340 330 4340 420 {}
C {sky130_fd_pr/nfet_01v8.sym} 4320 180 0 0 {name=MCC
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
C {lab_pin.sym} 4340 180 0 1 {name=l67 lab=VSS}
N 4340 210 4340 270 {}
N 4300 180 4300 240 {}
C {sky130_fd_pr/pfet_01v8.sym} 4320 -300 0 0 {name=MPCT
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
C {lab_pin.sym} 4340 -300 0 1 {name=l68 lab=VDD}
N 4340 -330 4340 -420 {}
C {sky130_fd_pr/pfet_01v8.sym} 4320 -180 0 0 {name=MPCB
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
C {lab_pin.sym} 4340 -180 0 1 {name=l69 lab=VDD}
N 4340 -270 4340 -210 {}
N 4340 -150 4340 150 {}
N 4340 -150 4300 -150 {}
N 4300 -150 4300 -180 {}
N 4300 -180 4300 -240 {}
N 4300 -300 4300 -240 {}
T {MPCB 10/0.25 on MPCT 3/4: VCP 0.28 to 0.39 V under VDD} 4365 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4440 -300 0 0 {name=MUC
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
C {lab_pin.sym} 4460 -300 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 4420 -300 0 0 {name=l71 lab=ENA}
N 4460 -330 4460 -420 {}
N 4460 -270 4460 -240 {}
T {VCP to VDD in power-down} 4485 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4560 -300 0 0 {name=MUA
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
C {lab_pin.sym} 4580 -300 0 1 {name=l72 lab=VDD}
C {lab_pin.sym} 4540 -300 0 0 {name=l73 lab=ENA}
N 4580 -330 4580 -420 {}
T {PA to VDD in power-down} 4520 -360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4680 300 0 0 {name=MNAA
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
C {lab_pin.sym} 4700 300 0 1 {name=l74 lab=VSS}
N 4660 300 4660 360 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 300 0 0 {name=MNAB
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
C {lab_pin.sym} 4820 300 0 1 {name=l75 lab=VSS}
N 4780 300 4780 360 {}
N 4700 270 4820 270 {}
N 4700 330 4700 420 {}
N 4820 330 4820 420 {}
T {2 units: 2 uA into the pmos input} 4860 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4680 180 0 0 {name=MCA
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
C {lab_pin.sym} 4700 180 0 1 {name=l76 lab=VSS}
N 4700 210 4700 270 {}
N 4660 180 4660 240 {}
C {sky130_fd_pr/pfet_01v8.sym} 4680 -300 0 0 {name=MPA0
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
C {lab_pin.sym} 4700 -300 0 1 {name=l77 lab=VDD}
N 4660 -300 4660 -360 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -300 0 0 {name=MPA1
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
C {lab_pin.sym} 4820 -300 0 1 {name=l78 lab=VDD}
N 4780 -300 4780 -360 {}
C {sky130_fd_pr/pfet_01v8.sym} 4920 -300 0 0 {name=MPA2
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
C {lab_pin.sym} 4940 -300 0 1 {name=l79 lab=VDD}
N 4900 -300 4900 -360 {}
C {sky130_fd_pr/pfet_01v8.sym} 5040 -300 0 0 {name=MPA3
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
C {lab_pin.sym} 5060 -300 0 1 {name=l80 lab=VDD}
N 5020 -300 5020 -360 {}
C {sky130_fd_pr/pfet_01v8.sym} 5160 -300 0 0 {name=MPA4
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
C {lab_pin.sym} 5180 -300 0 1 {name=l81 lab=VDD}
N 5140 -300 5140 -360 {}
N 4700 -270 4820 -270 {}
N 4820 -270 4940 -270 {}
N 4940 -270 5060 -270 {}
N 5060 -270 5180 -270 {}
N 4700 -330 4700 -420 {}
N 4820 -330 4820 -420 {}
N 4940 -330 4940 -420 {}
N 5060 -330 5060 -420 {}
N 5180 -330 5180 -420 {}
T {4/1 units at 0.4 uA: five in the input} 5220 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4680 -180 0 0 {name=MPAC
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
C {lab_pin.sym} 4700 -180 0 1 {name=l82 lab=VDD}
N 4700 -210 4700 -270 {}
N 4660 -180 4660 -240 {}
N 4700 -150 4700 150 {}
N 4700 -100 4620 -100 {}
N 4620 -100 4620 -360 {}
N 4620 -100 4580 -100 {}
N 4580 -100 4580 -270 {}
C {lab_pin.sym} 4620 -100 0 0 {name=l83 lab=PA}
N 900 360 4780 360 {}
N 100 240 4660 240 {}
C {lab_pin.sym} 4220 240 0 0 {name=l84 lab=VCN}
C {sky130_fd_pr/pfet_01v8.sym} 5340 -300 0 0 {name=MPT10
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
C {lab_pin.sym} 5360 -300 0 1 {name=l85 lab=VDD}
N 5320 -300 5320 -360 {}
C {sky130_fd_pr/pfet_01v8.sym} 5460 -300 0 0 {name=MPT11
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
C {lab_pin.sym} 5480 -300 0 1 {name=l86 lab=VDD}
N 5440 -300 5440 -360 {}
C {sky130_fd_pr/pfet_01v8.sym} 5580 -300 0 0 {name=MPT12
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
C {lab_pin.sym} 5600 -300 0 1 {name=l87 lab=VDD}
N 5560 -300 5560 -360 {}
C {sky130_fd_pr/pfet_01v8.sym} 5700 -300 0 0 {name=MPT13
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
C {lab_pin.sym} 5720 -300 0 1 {name=l88 lab=VDD}
N 5680 -300 5680 -360 {}
C {sky130_fd_pr/pfet_01v8.sym} 5820 -300 0 0 {name=MPT14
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
C {lab_pin.sym} 5840 -300 0 1 {name=l89 lab=VDD}
N 5800 -300 5800 -360 {}
C {sky130_fd_pr/pfet_01v8.sym} 5940 -300 0 0 {name=MPT15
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
C {lab_pin.sym} 5960 -300 0 1 {name=l90 lab=VDD}
N 5920 -300 5920 -360 {}
C {sky130_fd_pr/pfet_01v8.sym} 6060 -300 0 0 {name=MPT16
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
C {lab_pin.sym} 6080 -300 0 1 {name=l91 lab=VDD}
N 6040 -300 6040 -360 {}
C {sky130_fd_pr/pfet_01v8.sym} 6180 -300 0 0 {name=MPT17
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
C {lab_pin.sym} 6200 -300 0 1 {name=l92 lab=VDD}
N 6160 -300 6160 -360 {}
C {sky130_fd_pr/pfet_01v8.sym} 6300 -300 0 0 {name=MPT18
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
C {lab_pin.sym} 6320 -300 0 1 {name=l93 lab=VDD}
N 6280 -300 6280 -360 {}
N 5360 -270 5480 -270 {}
N 5480 -270 5600 -270 {}
N 5600 -270 5720 -270 {}
N 5720 -270 5840 -270 {}
N 5840 -270 5960 -270 {}
N 5960 -270 6080 -270 {}
N 6080 -270 6200 -270 {}
N 6200 -270 6320 -270 {}
N 5360 -330 5360 -420 {}
N 5480 -330 5480 -420 {}
N 5600 -330 5600 -420 {}
N 5720 -330 5720 -420 {}
N 5840 -330 5840 -420 {}
N 5960 -330 5960 -420 {}
N 6080 -330 6080 -420 {}
N 6200 -330 6200 -420 {}
N 6320 -330 6320 -420 {}
T {9 units: 0.36 IB2 to tail 1} 6360 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 5340 -180 0 0 {name=MPT1C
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
C {lab_pin.sym} 5360 -180 0 1 {name=l94 lab=VDD}
N 5360 -210 5360 -270 {}
N 5320 -180 5320 -240 {}
N 5360 -150 5360 -100 {}
C {sky130_fd_pr/pfet_01v8.sym} 6480 -300 0 0 {name=MPT20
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
C {lab_pin.sym} 6500 -300 0 1 {name=l96 lab=VDD}
N 6460 -300 6460 -360 {}
C {sky130_fd_pr/pfet_01v8.sym} 6600 -300 0 0 {name=MPT21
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
C {lab_pin.sym} 6620 -300 0 1 {name=l97 lab=VDD}
N 6580 -300 6580 -360 {}
C {sky130_fd_pr/pfet_01v8.sym} 6720 -300 0 0 {name=MPT22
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
C {lab_pin.sym} 6740 -300 0 1 {name=l98 lab=VDD}
N 6700 -300 6700 -360 {}
C {sky130_fd_pr/pfet_01v8.sym} 6840 -300 0 0 {name=MPT23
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
C {lab_pin.sym} 6860 -300 0 1 {name=l99 lab=VDD}
N 6820 -300 6820 -360 {}
C {sky130_fd_pr/pfet_01v8.sym} 6960 -300 0 0 {name=MPT24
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
C {lab_pin.sym} 6980 -300 0 1 {name=l100 lab=VDD}
N 6940 -300 6940 -360 {}
C {sky130_fd_pr/pfet_01v8.sym} 7080 -300 0 0 {name=MPT25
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
C {lab_pin.sym} 7100 -300 0 1 {name=l101 lab=VDD}
N 7060 -300 7060 -360 {}
C {sky130_fd_pr/pfet_01v8.sym} 7200 -300 0 0 {name=MPT26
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
C {lab_pin.sym} 7220 -300 0 1 {name=l102 lab=VDD}
N 7180 -300 7180 -360 {}
C {sky130_fd_pr/pfet_01v8.sym} 7320 -300 0 0 {name=MPT27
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
C {lab_pin.sym} 7340 -300 0 1 {name=l103 lab=VDD}
N 7300 -300 7300 -360 {}
C {sky130_fd_pr/pfet_01v8.sym} 7440 -300 0 0 {name=MPT28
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
C {lab_pin.sym} 7460 -300 0 1 {name=l104 lab=VDD}
N 7420 -300 7420 -360 {}
N 6500 -270 6620 -270 {}
N 6620 -270 6740 -270 {}
N 6740 -270 6860 -270 {}
N 6860 -270 6980 -270 {}
N 6980 -270 7100 -270 {}
N 7100 -270 7220 -270 {}
N 7220 -270 7340 -270 {}
N 7340 -270 7460 -270 {}
N 6500 -330 6500 -420 {}
N 6620 -330 6620 -420 {}
N 6740 -330 6740 -420 {}
N 6860 -330 6860 -420 {}
N 6980 -330 6980 -420 {}
N 7100 -330 7100 -420 {}
N 7220 -330 7220 -420 {}
N 7340 -330 7340 -420 {}
N 7460 -330 7460 -420 {}
T {9 units: 0.36 IB2 to tail 2} 7500 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 6480 -180 0 0 {name=MPT2C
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
C {lab_pin.sym} 6500 -180 0 1 {name=l105 lab=VDD}
N 6500 -210 6500 -270 {}
N 6460 -180 6460 -240 {}
N 6500 -150 6500 -100 {}
C {sky130_fd_pr/pfet_01v8.sym} 7620 -300 0 0 {name=MPR0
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
C {lab_pin.sym} 7640 -300 0 1 {name=l107 lab=VDD}
N 7600 -300 7600 -360 {}
C {sky130_fd_pr/pfet_01v8.sym} 7740 -300 0 0 {name=MPR1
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
C {lab_pin.sym} 7760 -300 0 1 {name=l108 lab=VDD}
N 7720 -300 7720 -360 {}
C {sky130_fd_pr/pfet_01v8.sym} 7860 -300 0 0 {name=MPR2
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
C {lab_pin.sym} 7880 -300 0 1 {name=l109 lab=VDD}
N 7840 -300 7840 -360 {}
C {sky130_fd_pr/pfet_01v8.sym} 7980 -300 0 0 {name=MPR3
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
C {lab_pin.sym} 8000 -300 0 1 {name=l110 lab=VDD}
N 7960 -300 7960 -360 {}
C {sky130_fd_pr/pfet_01v8.sym} 8100 -300 0 0 {name=MPR4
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
C {lab_pin.sym} 8120 -300 0 1 {name=l111 lab=VDD}
N 8080 -300 8080 -360 {}
C {sky130_fd_pr/pfet_01v8.sym} 8220 -300 0 0 {name=MPR5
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
C {lab_pin.sym} 8240 -300 0 1 {name=l112 lab=VDD}
N 8200 -300 8200 -360 {}
C {sky130_fd_pr/pfet_01v8.sym} 8340 -300 0 0 {name=MPR6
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
C {lab_pin.sym} 8360 -300 0 1 {name=l113 lab=VDD}
N 8320 -300 8320 -360 {}
C {sky130_fd_pr/pfet_01v8.sym} 8460 -300 0 0 {name=MPR7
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
C {lab_pin.sym} 8480 -300 0 1 {name=l114 lab=VDD}
N 8440 -300 8440 -360 {}
C {sky130_fd_pr/pfet_01v8.sym} 8580 -300 0 0 {name=MPR8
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
C {lab_pin.sym} 8600 -300 0 1 {name=l115 lab=VDD}
N 8560 -300 8560 -360 {}
C {sky130_fd_pr/pfet_01v8.sym} 8700 -300 0 0 {name=MPR9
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
C {lab_pin.sym} 8720 -300 0 1 {name=l116 lab=VDD}
N 8680 -300 8680 -360 {}
C {sky130_fd_pr/pfet_01v8.sym} 8820 -300 0 0 {name=MPR10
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
C {lab_pin.sym} 8840 -300 0 1 {name=l117 lab=VDD}
N 8800 -300 8800 -360 {}
C {sky130_fd_pr/pfet_01v8.sym} 8940 -300 0 0 {name=MPR11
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
C {lab_pin.sym} 8960 -300 0 1 {name=l118 lab=VDD}
N 8920 -300 8920 -360 {}
C {sky130_fd_pr/pfet_01v8.sym} 9060 -300 0 0 {name=MPR12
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
C {lab_pin.sym} 9080 -300 0 1 {name=l119 lab=VDD}
N 9040 -300 9040 -360 {}
C {sky130_fd_pr/pfet_01v8.sym} 9180 -300 0 0 {name=MPR13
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
C {lab_pin.sym} 9200 -300 0 1 {name=l120 lab=VDD}
N 9160 -300 9160 -360 {}
C {sky130_fd_pr/pfet_01v8.sym} 9300 -300 0 0 {name=MPR14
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
C {lab_pin.sym} 9320 -300 0 1 {name=l121 lab=VDD}
N 9280 -300 9280 -360 {}
C {sky130_fd_pr/pfet_01v8.sym} 9420 -300 0 0 {name=MPR15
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
C {lab_pin.sym} 9440 -300 0 1 {name=l122 lab=VDD}
N 9400 -300 9400 -360 {}
C {sky130_fd_pr/pfet_01v8.sym} 9540 -300 0 0 {name=MPR16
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
C {lab_pin.sym} 9560 -300 0 1 {name=l123 lab=VDD}
N 9520 -300 9520 -360 {}
C {sky130_fd_pr/pfet_01v8.sym} 9660 -300 0 0 {name=MPR17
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
C {lab_pin.sym} 9680 -300 0 1 {name=l124 lab=VDD}
N 9640 -300 9640 -360 {}
C {sky130_fd_pr/pfet_01v8.sym} 9780 -300 0 0 {name=MPR18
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
C {lab_pin.sym} 9800 -300 0 1 {name=l125 lab=VDD}
N 9760 -300 9760 -360 {}
C {sky130_fd_pr/pfet_01v8.sym} 9900 -300 0 0 {name=MPR19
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
C {lab_pin.sym} 9920 -300 0 1 {name=l126 lab=VDD}
N 9880 -300 9880 -360 {}
C {sky130_fd_pr/pfet_01v8.sym} 10020 -300 0 0 {name=MPR20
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
C {lab_pin.sym} 10040 -300 0 1 {name=l127 lab=VDD}
N 10000 -300 10000 -360 {}
C {sky130_fd_pr/pfet_01v8.sym} 10140 -300 0 0 {name=MPR21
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
C {lab_pin.sym} 10160 -300 0 1 {name=l128 lab=VDD}
N 10120 -300 10120 -360 {}
C {sky130_fd_pr/pfet_01v8.sym} 10260 -300 0 0 {name=MPR22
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
C {lab_pin.sym} 10280 -300 0 1 {name=l129 lab=VDD}
N 10240 -300 10240 -360 {}
C {sky130_fd_pr/pfet_01v8.sym} 10380 -300 0 0 {name=MPR23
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
C {lab_pin.sym} 10400 -300 0 1 {name=l130 lab=VDD}
N 10360 -300 10360 -360 {}
C {sky130_fd_pr/pfet_01v8.sym} 10500 -300 0 0 {name=MPR24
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
C {lab_pin.sym} 10520 -300 0 1 {name=l131 lab=VDD}
N 10480 -300 10480 -360 {}
N 7640 -270 7760 -270 {}
N 7760 -270 7880 -270 {}
N 7880 -270 8000 -270 {}
N 8000 -270 8120 -270 {}
N 8120 -270 8240 -270 {}
N 8240 -270 8360 -270 {}
N 8360 -270 8480 -270 {}
N 8480 -270 8600 -270 {}
N 8600 -270 8720 -270 {}
N 8720 -270 8840 -270 {}
N 8840 -270 8960 -270 {}
N 8960 -270 9080 -270 {}
N 9080 -270 9200 -270 {}
N 9200 -270 9320 -270 {}
N 9320 -270 9440 -270 {}
N 9440 -270 9560 -270 {}
N 9560 -270 9680 -270 {}
N 9680 -270 9800 -270 {}
N 9800 -270 9920 -270 {}
N 9920 -270 10040 -270 {}
N 10040 -270 10160 -270 {}
N 10160 -270 10280 -270 {}
N 10280 -270 10400 -270 {}
N 10400 -270 10520 -270 {}
N 7640 -330 7640 -420 {}
N 7760 -330 7760 -420 {}
N 7880 -330 7880 -420 {}
N 8000 -330 8000 -420 {}
N 8120 -330 8120 -420 {}
N 8240 -330 8240 -420 {}
N 8360 -330 8360 -420 {}
N 8480 -330 8480 -420 {}
N 8600 -330 8600 -420 {}
N 8720 -330 8720 -420 {}
N 8840 -330 8840 -420 {}
N 8960 -330 8960 -420 {}
N 9080 -330 9080 -420 {}
N 9200 -330 9200 -420 {}
N 9320 -330 9320 -420 {}
N 9440 -330 9440 -420 {}
N 9560 -330 9560 -420 {}
N 9680 -330 9680 -420 {}
N 9800 -330 9800 -420 {}
N 9920 -330 9920 -420 {}
N 10040 -330 10040 -420 {}
N 10160 -330 10160 -420 {}
N 10280 -330 10280 -420 {}
N 10400 -330 10400 -420 {}
N 10520 -330 10520 -420 {}
T {25 units: IB2 to the detector} 10560 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 7620 -180 0 0 {name=MPRK
L=0.25
W=100
nf=1
mult=1
ad=29
pd=200.58
as=29
ps=200.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 7640 -180 0 1 {name=l132 lab=VDD}
N 7640 -210 7640 -270 {}
N 7600 -180 7600 -240 {}
N 7640 -150 7640 -100 {}
N 4620 -360 10480 -360 {}
N 4300 -240 7600 -240 {}
C {lab_pin.sym} 4300 -240 0 0 {name=l134 lab=VCP}
N -60 -420 10680 -420 {}
N -60 420 10680 420 {}
T {biastree: IB1 and IB2 into wide-swing cascode mirrors, nmos sinks and pmos sources} -60 -560 0 0 0.3 0.3 {}
