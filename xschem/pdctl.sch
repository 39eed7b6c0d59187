v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -180 -420 0 1 {name=p74 lab=VDD}
C {iopin.sym} -180 420 0 1 {name=p75 lab=VSS}
C {ipin.sym} -120 0 0 0 {name=p1 lab=PD}
C {ipin.sym} -120 -200 0 0 {name=p4 lab=BIAS_EN}
C {ipin.sym} 1020 0 0 0 {name=p15 lab=RUN}
C {ipin.sym} 1980 0 0 0 {name=p26 lab=READY_IN}
C {ipin.sym} 2580 0 0 0 {name=p32 lab=AMPOK_IN}
C {opin.sym} 660 330 0 0 {name=p13 lab=ENA}
C {opin.sym} 920 0 0 0 {name=p14 lab=ENB}
C {opin.sym} 1760 0 0 0 {name=p25 lab=HOLD}
C {opin.sym} 1770 -200 0 0 {name=p24 lab=HOLDB}
C {opin.sym} 2360 0 0 0 {name=p31 lab=READY}
C {opin.sym} 2960 0 0 0 {name=p37 lab=AMP_OK}
C {iopin.sym} 4820 -20 0 0 {name=p70 lab=N1}
C {iopin.sym} 4100 -20 0 0 {name=p56 lab=N2}
C {iopin.sym} 3500 -20 0 0 {name=p44 lab=IBN}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPPD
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
C {lab_pin.sym} 20 -100 0 1 {name=l2 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNPD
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
C {lab_pin.sym} 20 100 0 1 {name=l3 lab=VSS}
N 20 -130 20 -420 {}
N 20 130 20 420 {}
N -20 -100 -20 100 {}
N 20 -70 20 70 {}
T {L 0.35 against leakage at ff 85 C} 45 150 0 0 0.13 0.13 {}
N -120 0 -20 0 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -100 0 0 {name=MPBEA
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
C {lab_pin.sym} 260 -100 0 1 {name=l5 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 360 -100 0 0 {name=MPBEB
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
C {lab_pin.sym} 380 -100 0 1 {name=l6 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 240 70 0 0 {name=MNBEA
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
C {lab_pin.sym} 260 70 0 1 {name=l7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 190 0 0 {name=MNBEB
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
C {lab_pin.sym} 260 190 0 1 {name=l8 lab=VSS}
N 260 -130 260 -420 {}
N 380 -130 380 -420 {}
N 260 220 260 420 {}
N 260 -70 380 -70 {}
N 260 -70 260 40 {}
N 260 100 260 160 {}
N 220 -100 220 70 {}
N 340 -100 340 250 {}
N 340 250 220 250 {}
N 220 250 220 190 {}
T {NAND of BIAS_EN and PDB} 285 260 0 0 0.13 0.13 {}
N -120 -200 180 -200 {}
N 180 -200 180 0 {}
N 180 0 220 0 {}
N 20 0 60 0 {}
N 60 0 60 250 {}
N 60 250 220 250 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MPENA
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
C {lab_pin.sym} 620 -100 0 1 {name=l9 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MNENA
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
C {lab_pin.sym} 620 100 0 1 {name=l10 lab=VSS}
N 620 -130 620 -420 {}
N 620 130 620 420 {}
N 580 -100 580 100 {}
N 620 -70 620 70 {}
T {drives the bias tree switches} 645 150 0 0 0.13 0.13 {}
N 260 0 580 0 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -100 0 0 {name=MPENB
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
C {lab_pin.sym} 860 -100 0 1 {name=l11 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 100 0 0 {name=MNENB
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
C {lab_pin.sym} 860 100 0 1 {name=l12 lab=VSS}
N 860 -130 860 -420 {}
N 860 130 860 420 {}
N 820 -100 820 100 {}
N 860 -70 860 70 {}
T {ENB, complement of ENA} 885 150 0 0 0.13 0.13 {}
N 620 0 820 0 {}
N 660 0 660 330 {}
N 860 0 920 0 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -100 0 0 {name=MPRUN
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
C {lab_pin.sym} 1100 -100 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1080 100 0 0 {name=MNRUN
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
C {lab_pin.sym} 1100 100 0 1 {name=l17 lab=VSS}
N 1100 -130 1100 -420 {}
N 1100 130 1100 420 {}
N 1060 -100 1060 100 {}
N 1100 -70 1100 70 {}
T {RUN inverted} 1125 150 0 0 0.13 0.13 {}
N 1020 0 1060 0 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -100 0 0 {name=MPHLA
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
C {lab_pin.sym} 1340 -100 0 1 {name=l18 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -100 0 0 {name=MPHLB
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
C {lab_pin.sym} 1460 -100 0 1 {name=l19 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1320 70 0 0 {name=MNHLA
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
C {lab_pin.sym} 1340 70 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1320 190 0 0 {name=MNHLB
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
C {lab_pin.sym} 1340 190 0 1 {name=l21 lab=VSS}
N 1340 -130 1340 -420 {}
N 1460 -130 1460 -420 {}
N 1340 220 1340 420 {}
N 1340 -70 1460 -70 {}
N 1340 -70 1340 40 {}
N 1340 100 1340 160 {}
N 1300 -100 1300 70 {}
N 1420 -100 1420 250 {}
N 1420 250 1300 250 {}
N 1300 250 1300 190 {}
T {NAND of ENA and RUNB} 1365 260 0 0 0.13 0.13 {}
N 1100 0 1140 0 {}
N 1140 0 1140 250 {}
N 1140 250 1300 250 {}
N 660 0 660 -220 {}
N 660 -220 1260 -220 {}
N 1260 -220 1260 0 {}
N 1260 0 1300 0 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -100 0 0 {name=MPHOLD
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
C {lab_pin.sym} 1700 -100 0 1 {name=l22 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1680 100 0 0 {name=MNHOLD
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
C {lab_pin.sym} 1700 100 0 1 {name=l23 lab=VSS}
N 1700 -130 1700 -420 {}
N 1700 130 1700 420 {}
N 1660 -100 1660 100 {}
N 1700 -70 1700 70 {}
T {HOLD for the presets} 1725 150 0 0 0.13 0.13 {}
N 1340 0 1660 0 {}
N 1620 0 1620 -200 {}
N 1620 -200 1770 -200 {}
N 1700 0 1760 0 {}
C {sky130_fd_pr/pfet_01v8.sym} 2040 -100 0 0 {name=MPRDA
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
C {lab_pin.sym} 2060 -100 0 1 {name=l27 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2040 100 0 0 {name=MNRDA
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
C {lab_pin.sym} 2060 100 0 1 {name=l28 lab=VSS}
N 2060 -130 2060 -420 {}
N 2060 130 2060 420 {}
N 2020 -100 2020 100 {}
N 2060 -70 2060 70 {}
T {first stage} 2085 150 0 0 0.13 0.13 {}
N 1980 0 2020 0 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 -100 0 0 {name=MPRDY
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
C {lab_pin.sym} 2300 -100 0 1 {name=l29 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2280 100 0 0 {name=MNRDY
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
C {lab_pin.sym} 2300 100 0 1 {name=l30 lab=VSS}
N 2300 -130 2300 -420 {}
N 2300 130 2300 420 {}
N 2260 -100 2260 100 {}
N 2300 -70 2300 70 {}
T {5/12: READY into 1 pF} 2325 150 0 0 0.13 0.13 {}
N 2060 0 2260 0 {}
N 2300 0 2360 0 {}
C {sky130_fd_pr/pfet_01v8.sym} 2640 -100 0 0 {name=MPAKA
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
C {lab_pin.sym} 2660 -100 0 1 {name=l33 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2640 100 0 0 {name=MNAKA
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
C {lab_pin.sym} 2660 100 0 1 {name=l34 lab=VSS}
N 2660 -130 2660 -420 {}
N 2660 130 2660 420 {}
N 2620 -100 2620 100 {}
N 2660 -70 2660 70 {}
T {first stage} 2685 150 0 0 0.13 0.13 {}
N 2580 0 2620 0 {}
C {sky130_fd_pr/pfet_01v8.sym} 2880 -100 0 0 {name=MPAOK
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
C {lab_pin.sym} 2900 -100 0 1 {name=l35 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2880 100 0 0 {name=MNAOK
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
C {lab_pin.sym} 2900 100 0 1 {name=l36 lab=VSS}
N 2900 -130 2900 -420 {}
N 2900 130 2900 420 {}
N 2860 -100 2860 100 {}
N 2900 -70 2900 70 {}
T {5/12: AMP_OK into 1 pF} 2925 150 0 0 0.13 0.13 {}
N 2660 0 2860 0 {}
N 2900 0 2960 0 {}
C {sky130_fd_pr/pfet_01v8.sym} 3360 -300 0 0 {name=MQU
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
C {lab_pin.sym} 3380 -300 0 1 {name=l38 lab=VDD}
N 3380 -330 3380 -420 {}
C {lab_pin.sym} 3340 -300 0 0 {name=l39 lab=HOLD}
T {MQU: QG to VDD outside BIAS, copies off} 3300 -470 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} 3480 -300 0 0 {name=MQD
L=2
W=32
nf=1
mult=1
ad=9.28
pd=64.58
as=9.28
ps=64.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3500 -300 0 1 {name=l40 lab=VDD}
N 3500 -330 3500 -420 {}
N 3460 -300 3460 -360 {}
T {MQD 32/2: the section's Mpr diode at IB1/2} 3525 -330 0 0 0.13 0.13 {}
N 3500 -270 3500 -200 {}
N 3500 -200 3500 -130 {}
N 3500 -200 3420 -200 {}
N 3420 -200 3420 -360 {}
N 3380 -270 3380 -200 {}
N 3380 -200 3420 -200 {}
C {lab_pin.sym} 3420 -360 0 0 {name=l41 lab=QG}
C {sky130_fd_pr/nfet_01v8.sym} 3480 -100 0 0 {name=MQS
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
C {lab_pin.sym} 3500 -100 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 3460 -100 0 0 {name=l43 lab=HOLD}
N 3500 -70 3500 -20 {}
T {MQS: IBN flows only in BIAS} 3525 -90 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} 3720 -300 0 0 {name=MB2
L=2
W=32
nf=1
mult=1
ad=9.28
pd=64.58
as=9.28
ps=64.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3740 -300 0 1 {name=l45 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3720 150 0 0 {name=MDT2
L=1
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
C {lab_pin.sym} 3740 150 0 1 {name=l46 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3720 300 0 0 {name=MDB2
L=1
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
C {lab_pin.sym} 3740 300 0 1 {name=l47 lab=VSS}
N 3740 -330 3740 -420 {}
N 3740 330 3740 420 {}
N 3700 -300 3700 -360 {}
N 3740 -270 3740 60 {}
N 3740 60 3740 120 {}
N 3740 120 3700 120 {}
N 3700 120 3700 150 {}
N 3740 180 3740 270 {}
N 3740 270 3700 270 {}
N 3700 270 3700 300 {}
T {Md2, Md1: 40/1 stack at IB1/2} 3765 110 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} 3840 -300 0 0 {name=MFP2
L=2
W=64
nf=1
mult=1
ad=18.56
pd=128.58
as=18.56
ps=128.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3860 -300 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3840 150 0 0 {name=MF2
L=1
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
C {lab_pin.sym} 3860 150 0 1 {name=l49 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3840 300 0 0 {name=MS2
L=1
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
C {lab_pin.sym} 3860 300 0 1 {name=l50 lab=VSS}
N 3860 -330 3860 -420 {}
N 3860 330 3860 420 {}
N 3820 -300 3820 -360 {}
N 3860 -270 3860 -200 {}
N 3860 -200 3860 120 {}
N 3740 60 3780 60 {}
N 3780 60 3780 150 {}
N 3780 150 3820 150 {}
N 3860 180 3860 220 {}
N 3860 220 3860 270 {}
N 3860 270 3820 270 {}
N 3820 270 3820 300 {}
T {Mf 40/1 follower, fed 2 IB1/2 by 64/2} 3885 110 0 0 0.13 0.13 {}
T {Ms 40/1: the n node} 3885 340 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} 3960 -100 0 0 {name=MCG2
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3960 300 0 0 {name=MNF2
L=1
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
C {lab_pin.sym} 3980 300 0 1 {name=l51 lab=VSS}
N 3980 330 3980 420 {}
C {lab_pin.sym} 3940 -100 0 0 {name=l52 lab=VSS}
N 3860 -200 3980 -200 {}
N 3980 -200 3980 -130 {}
N 3980 -100 3980 -130 {}
N 3980 -70 3980 270 {}
N 3980 270 3940 270 {}
N 3940 270 3940 300 {}
T {fold as in the section} 4005 -60 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 4080 60 0 0 {name=MH2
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4100 60 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 4060 60 0 0 {name=l54 lab=HOLD}
N 3860 220 4100 220 {}
N 4100 220 4100 90 {}
C {lab_pin.sym} 4100 220 0 1 {name=l55 lab=VQ2}
N 4100 30 4100 -20 {}
T {10/0.5 preset switch, equal on both} 4125 100 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 300 0 0 {name=MD2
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
C {lab_pin.sym} 4220 300 0 1 {name=l57 lab=VSS}
N 4220 330 4220 420 {}
C {lab_pin.sym} 4180 300 0 0 {name=l58 lab=ENB}
N 4220 270 4220 0 {}
N 4220 0 4100 0 {}
T {to VSS in power-down} 4245 250 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} 4440 -300 0 0 {name=MB1
L=2
W=32
nf=1
mult=1
ad=9.28
pd=64.58
as=9.28
ps=64.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4460 -300 0 1 {name=l59 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4440 150 0 0 {name=MDT1
L=1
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
C {lab_pin.sym} 4460 150 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4440 300 0 0 {name=MDB1
L=1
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
C {lab_pin.sym} 4460 300 0 1 {name=l61 lab=VSS}
N 4460 -330 4460 -420 {}
N 4460 330 4460 420 {}
N 4420 -300 4420 -360 {}
N 4460 -270 4460 60 {}
N 4460 60 4460 120 {}
N 4460 120 4420 120 {}
N 4420 120 4420 150 {}
N 4460 180 4460 270 {}
N 4460 270 4420 270 {}
N 4420 270 4420 300 {}
T {Md2, Md1: 40/1 stack at IB1/2} 4485 110 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} 4560 -300 0 0 {name=MFP1
L=2
W=64
nf=1
mult=1
ad=18.56
pd=128.58
as=18.56
ps=128.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4580 -300 0 1 {name=l62 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4560 150 0 0 {name=MF1
L=1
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
C {lab_pin.sym} 4580 150 0 1 {name=l63 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4560 300 0 0 {name=MS1
L=1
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
C {lab_pin.sym} 4580 300 0 1 {name=l64 lab=VSS}
N 4580 -330 4580 -420 {}
N 4580 330 4580 420 {}
N 4540 -300 4540 -360 {}
N 4580 -270 4580 -200 {}
N 4580 -200 4580 120 {}
N 4460 60 4500 60 {}
N 4500 60 4500 150 {}
N 4500 150 4540 150 {}
N 4580 180 4580 220 {}
N 4580 220 4580 270 {}
N 4580 270 4540 270 {}
N 4540 270 4540 300 {}
T {Mf 40/1 follower, fed 2 IB1/2 by 64/2} 4605 110 0 0 0.13 0.13 {}
T {Ms 40/1: the n node} 4605 340 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} 4680 -100 0 0 {name=MCG1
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4680 300 0 0 {name=MNF1
L=1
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
C {lab_pin.sym} 4700 300 0 1 {name=l65 lab=VSS}
N 4700 330 4700 420 {}
C {lab_pin.sym} 4660 -100 0 0 {name=l66 lab=VSS}
N 4580 -200 4700 -200 {}
N 4700 -200 4700 -130 {}
N 4700 -100 4700 -130 {}
N 4700 -70 4700 270 {}
N 4700 270 4660 270 {}
N 4660 270 4660 300 {}
T {fold as in the section} 4725 -60 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 60 0 0 {name=MH1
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4820 60 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 4780 60 0 0 {name=l68 lab=HOLD}
N 4580 220 4820 220 {}
N 4820 220 4820 90 {}
C {lab_pin.sym} 4820 220 0 1 {name=l69 lab=VQ1}
N 4820 30 4820 -20 {}
T {10/0.5 preset switch, equal on both} 4845 100 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} 4920 -300 0 0 {name=MKK
L=2
W=16
nf=1
mult=1
ad=4.64
pd=32.58
as=4.64
ps=32.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4940 -300 0 1 {name=l71 lab=VDD}
N 4940 -330 4940 -420 {}
N 4900 -300 4900 -360 {}
N 4940 -270 4940 220 {}
N 4940 220 4820 220 {}
T {MKK 16/2: IB1/4 more into C1's replica, the kick} 4965 -230 0 0 0.13 0.13 {}
C {sky130_fd_pr/nfet_01v8.sym} 5040 300 0 0 {name=MD1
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
C {lab_pin.sym} 5060 300 0 1 {name=l72 lab=VSS}
N 5060 330 5060 420 {}
C {lab_pin.sym} 5020 300 0 0 {name=l73 lab=ENB}
N 5060 270 5060 0 {}
N 5060 0 4820 0 {}
T {to VSS in power-down} 5085 250 0 0 0.13 0.13 {}
N 3420 -360 4900 -360 {}
N -180 -420 5280 -420 {}
N -180 420 5280 420 {}
T {pdctl: enables, HOLD, pin drivers and the preset of C1 and C2 from a replica of the n node} -180 -560 0 0 0.3 0.3 {}
