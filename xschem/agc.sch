v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 400 0 0 {name=p2 lab=VSS}
C {ipin.sym} -700 -300 0 0 {name=p3 lab=VBP}
C {ipin.sym} -700 260 0 0 {name=p4 lab=PD}
C {ipin.sym} -700 120 0 0 {name=p5 lab=HOLD}
C {iopin.sym} -140 0 0 0 {name=p6 lab=ERR}
C {opin.sym} 1100 -100 0 0 {name=p7 lab=TRIM1}
C {opin.sym} 1700 -100 0 0 {name=p8 lab=TRIM2}
N -540 150 -540 110 {}
N -580 80 -580 120 {}
N -580 120 -580 180 {}
N -700 120 -580 120 {}
N -540 180 -540 210 {}
N -540 210 -540 400 {}
N -540 80 -540 50 {}
N -540 50 -540 -600 {}
N -540 130 -480 130 {}
N -280 -540 -280 -570 {}
N -280 -570 -280 -600 {}
N -280 200 -280 230 {}
N -280 230 -280 400 {}
N -280 -510 -280 -140 {}
N -280 -140 -280 0 {}
N -280 0 -280 100 {}
N -280 100 -280 140 {}
N -280 140 -280 170 {}
N -320 200 -320 140 {}
N -320 140 -280 140 {}
N -140 -110 -140 -140 {}
N -140 -140 -280 -140 {}
N -140 90 -140 100 {}
N -140 100 -280 100 {}
N -140 -50 -140 0 {}
N -140 0 -140 30 {}
N -140 0 200 0 {}
N 200 0 580 0 {}
N 580 0 760 0 {}
N 760 0 1360 0 {}
N 200 0 200 60 {}
N 200 60 220 60 {}
N 200 270 200 400 {}
N 180 120 180 180 {}
N 180 180 180 240 {}
N 180 240 180 400 {}
N 320 120 320 150 {}
N 320 150 320 400 {}
N 440 120 440 150 {}
N 440 150 440 400 {}
N 200 90 260 90 {lab=X}
N 260 90 320 90 {lab=X}
N 260 30 260 60 {lab=X}
N 260 60 260 90 {lab=X}
N 320 90 440 90 {lab=X}
N 820 -540 820 -570 {}
N 820 -570 820 -600 {}
N 920 -540 920 -570 {}
N 920 -570 920 -600 {}
N 1020 -540 1020 -570 {}
N 1020 -570 1020 -600 {}
N 1120 -540 1120 -570 {}
N 1120 -570 1120 -600 {}
N 820 -510 920 -510 {}
N 920 -510 1020 -510 {}
N 1020 -510 1120 -510 {}
N 820 200 820 230 {}
N 820 230 820 400 {}
N 780 200 760 200 {}
N 760 200 760 0 {}
N 820 -510 820 -100 {}
N 820 -100 820 170 {}
N 820 -100 1100 -100 {}
N 1420 -540 1420 -570 {}
N 1420 -570 1420 -600 {}
N 1520 -540 1520 -570 {}
N 1520 -570 1520 -600 {}
N 1620 -540 1620 -570 {}
N 1620 -570 1620 -600 {}
N 1720 -540 1720 -570 {}
N 1720 -570 1720 -600 {}
N 1420 -510 1520 -510 {}
N 1520 -510 1620 -510 {}
N 1620 -510 1720 -510 {}
N 1420 200 1420 230 {}
N 1420 230 1420 400 {}
N 1380 200 1360 200 {}
N 1360 200 1360 0 {}
N 1420 -510 1420 -100 {}
N 1420 -100 1420 170 {}
N 1420 -100 1700 -100 {}
N -700 -600 -540 -600 {}
N -540 -600 -400 -600 {}
N -400 -600 -280 -600 {}
N -280 -600 580 -600 {}
N 580 -600 820 -600 {}
N 820 -600 920 -600 {}
N 920 -600 1020 -600 {}
N 1020 -600 1120 -600 {}
N 1120 -600 1420 -600 {}
N 1420 -600 1520 -600 {}
N 1520 -600 1620 -600 {}
N 1620 -600 1720 -600 {}
N -700 400 -540 400 {}
N -540 400 -400 400 {}
N -400 400 -280 400 {}
N -280 400 180 400 {}
N 180 400 200 400 {}
N 200 400 320 400 {}
N 320 400 440 400 {}
N 440 400 580 400 {}
N 580 400 820 400 {}
N 820 400 1420 400 {}
C {lab_pin.sym} -700 -300 0 0 {name=l9 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -700 260 0 0 {name=l10 sig_type=std_logic lab=PD}
C {sky130_fd_pr/nfet_01v8.sym} -560 180 0 0 {name=MNIHD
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
C {sky130_fd_pr/pfet_01v8.sym} -560 80 0 0 {name=MPIHD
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
C {lab_pin.sym} -480 130 0 0 {name=l11 sig_type=std_logic lab=HOLDB}
C {sky130_fd_pr/pfet_01v8.sym} -300 -540 0 0 {name=MPPR0
L=2.5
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
C {lab_pin.sym} -320 -540 0 0 {name=l12 sig_type=std_logic lab=VBP}
C {sky130_fd_pr/nfet_01v8.sym} -300 200 0 0 {name=MNPR0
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -280 -140 0 0 {name=l13 sig_type=std_logic lab=VPRE}
C {sky130_fd_pr/pfet_01v8.sym} -160 -80 0 0 {name=MPHC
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
C {lab_pin.sym} -180 -80 0 0 {name=l14 sig_type=std_logic lab=HOLDB}
C {lab_pin.sym} -140 -80 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -160 60 0 0 {name=MNHC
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
C {lab_pin.sym} -180 60 0 0 {name=l16 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} -140 60 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 240 60 0 0 {name=CAGC
L=20
W=20
nf=1
mult=19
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
C {sky130_fd_pr/res_high_po_0p35.sym} 200 120 0 0 {name=RZ1
L=33
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 180 0 0 {name=RZ2
L=33
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 240 0 0 {name=RZ3
L=33
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 300 120 0 0 {name=MNHX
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
C {lab_pin.sym} 280 120 0 0 {name=l18 sig_type=std_logic lab=HOLD}
C {sky130_fd_pr/nfet_01v8.sym} 420 120 0 0 {name=MNPX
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
C {lab_pin.sym} 400 120 0 0 {name=l19 sig_type=std_logic lab=PD}
C {sky130_fd_pr/nfet_01v8.sym} 560 60 0 0 {name=MNPE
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
C {lab_pin.sym} 540 60 0 0 {name=l20 sig_type=std_logic lab=PD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -540 0 0 {name=MPT11
L=2.5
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
C {lab_pin.sym} 780 -540 0 0 {name=l21 sig_type=std_logic lab=VBP}
C {sky130_fd_pr/pfet_01v8.sym} 900 -540 0 0 {name=MPT12
L=2.5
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
C {lab_pin.sym} 880 -540 0 0 {name=l22 sig_type=std_logic lab=VBP}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -540 0 0 {name=MPT13
L=2.5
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
C {lab_pin.sym} 980 -540 0 0 {name=l23 sig_type=std_logic lab=VBP}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -540 0 0 {name=MPT14
L=2.5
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
C {lab_pin.sym} 1080 -540 0 0 {name=l24 sig_type=std_logic lab=VBP}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MNT1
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -540 0 0 {name=MPT21
L=2.5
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
C {lab_pin.sym} 1380 -540 0 0 {name=l25 sig_type=std_logic lab=VBP}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -540 0 0 {name=MPT22
L=2.5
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
C {lab_pin.sym} 1480 -540 0 0 {name=l26 sig_type=std_logic lab=VBP}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -540 0 0 {name=MPT23
L=2.5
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
C {lab_pin.sym} 1580 -540 0 0 {name=l27 sig_type=std_logic lab=VBP}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -540 0 0 {name=MPT24
L=2.5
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
C {lab_pin.sym} 1680 -540 0 0 {name=l28 sig_type=std_logic lab=VBP}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MNT2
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
model=nfet_01v8
spiceprefix=X
}
T {five 2 uA units into two trim-device units: 5 uA each} -270 -535 0 0 0.15 0.15 {}
T {MNPR: two units of MNT at 5 uA each, so the trim preset is 8.5 - 5 uA, near the need at tt plus a little} -270 205 0 0 0.15 0.15 {}
T {C_agc: 19 PMOS of 20 x 20 um in accumulation, gate on ERR, well on X: about 60 pF, flat within 10% over 0.5 to 1 V; an NMOS would hang its channel-to-substrate capacitance on X and short R_z} 280 25 0 0 0.15 0.15 {}
T {L = 33 um units, about 100 kOhm at tt: crossover 0.07 to 0.34 of f over the corners, zero near 25 kHz; 60 pF keeps the wake-up near 25 us} 215 115 0 0 0.15 0.15 {}
T {short rz in hold} 330 125 0 0 0.15 0.15 {}
T {ERR to VSS in PD: BIAS charges it to VPRE from the 10 uA feed} 600 70 0 0 0.15 0.15 {}
T {8.5 uA: trim range with margin at ss} 830 -535 0 0 0.15 0.15 {}
T {W/L 0.5: margin at 8.5 uA} 830 205 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -1300 -540 0 0 {name=MPPR1
L=2.5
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
C {lab_pin.sym} -1320 -540 0 0 {name=l901 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -1280 -570 0 1 {name=l902 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1280 -540 0 1 {name=l903 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -1180 -540 0 0 {name=MPPR2
L=2.5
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
C {lab_pin.sym} -1200 -540 0 0 {name=l904 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -1160 -570 0 1 {name=l905 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1160 -540 0 1 {name=l906 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -1060 -540 0 0 {name=MPPR3
L=2.5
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
C {lab_pin.sym} -1080 -540 0 0 {name=l907 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -1040 -570 0 1 {name=l908 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1040 -540 0 1 {name=l909 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -940 -540 0 0 {name=MPPR4
L=2.5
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
C {lab_pin.sym} -960 -540 0 0 {name=l910 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -920 -570 0 1 {name=l911 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -920 -540 0 1 {name=l912 sig_type=std_logic lab=VDD}
N -1280 -510 -1160 -510 {}
N -1160 -510 -1040 -510 {}
N -1040 -510 -920 -510 {}
N -920 -510 -920 -480 {}
C {lab_pin.sym} -920 -480 0 1 {name=l913 sig_type=std_logic lab=VPRE}
C {sky130_fd_pr/nfet_01v8.sym} -1300 200 0 0 {name=MNPR1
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
model=nfet_01v8
spiceprefix=X
}
N -1280 170 -1280 140 {}
N -1280 140 -1320 140 {}
N -1320 140 -1320 200 {}
C {lab_pin.sym} -1280 230 0 1 {name=l914 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1280 200 0 1 {name=l915 sig_type=std_logic lab=VSS}
N -1280 140 -1240 140 {}
C {lab_pin.sym} -1240 140 0 1 {name=l950 sig_type=std_logic lab=VPRE}
N 580 0 580 30 {}
N 580 90 580 400 {}
N 580 60 580 90 {}
