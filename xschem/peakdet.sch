v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -1000 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 600 0 0 {name=p2 lab=VSS}
C {iopin.sym} 20 380 0 0 {name=p3 lab=IREF}
C {iopin.sym} 1900 -400 3 0 {name=p4 lab=D0}
C {iopin.sym} 2000 -400 3 0 {name=p5 lab=D90}
C {iopin.sym} 2100 -400 3 0 {name=p6 lab=D180}
C {iopin.sym} 2200 -400 3 0 {name=p7 lab=D270}
C {ipin.sym} -100 200 0 0 {name=p8 lab=PD}
C {iopin.sym} 2870 -600 0 0 {name=p9 lab=ERR}
C {iopin.sym} 3320 -600 0 0 {name=p10 lab=LOW}
C {iopin.sym} 3770 -600 0 0 {name=p11 lab=HIGH}
C {opin.sym} 540 -600 0 0 {name=p12 lab=VBP}
N 20 540 20 570 {}
N 20 570 20 600 {}
N 120 540 120 570 {}
N 120 570 120 600 {}
N 220 540 220 570 {}
N 220 570 220 600 {}
N 320 540 320 570 {}
N 320 570 320 600 {}
N 420 540 420 570 {}
N 420 570 420 600 {}
N 20 510 120 510 {}
N 120 510 220 510 {}
N 220 510 320 510 {}
N 320 510 420 510 {}
N 20 450 20 380 {}
N 540 540 540 570 {}
N 540 570 540 600 {}
N 660 540 660 570 {}
N 660 570 660 600 {}
N 540 -940 540 -970 {}
N 540 -970 540 -1000 {}
N 660 -940 660 -970 {}
N 660 -970 660 -1000 {}
N 540 -850 540 -600 {}
N 540 -600 540 450 {}
N 780 -940 780 -970 {}
N 780 -970 780 -1000 {}
N 900 540 900 570 {}
N 900 570 900 600 {}
N 900 -940 900 -970 {}
N 900 -970 900 -1000 {}
N 1020 540 1020 570 {}
N 1020 570 1020 600 {}
N 780 540 780 570 {}
N 780 570 780 600 {}
N 1020 -940 1020 -970 {}
N 1020 -970 1020 -1000 {}
N 1140 540 1140 570 {}
N 1140 570 1140 600 {}
N 1140 -940 1140 -970 {}
N 1140 -970 1140 -1000 {}
N -40 250 -40 230 {}
N -80 280 -80 200 {}
N -80 200 -100 200 {}
N -40 250 20 240 {}
N 1500 -370 1560 -370 {}
N 1500 -310 1560 -310 {}
N 1500 -430 1560 -430 {}
N 1500 -370 1560 -370 {}
N 1500 -490 1560 -490 {}
N 1500 -430 1560 -430 {}
N 1480 -460 1480 -400 {}
N 1480 -400 1480 -340 {}
N 1480 -340 1480 -280 {}
N 1480 -280 1480 -220 {}
N 1480 -220 1480 -160 {}
N 1480 -160 1480 -100 {}
N 1480 -100 1480 600 {}
N 1500 -490 1500 -850 {}
N 1500 -850 660 -850 {}
N 1700 210 1760 210 {}
N 1700 270 1760 270 {}
N 1700 270 1760 270 {}
N 1700 330 1760 330 {}
N 1700 330 1760 330 {}
N 1700 390 1760 390 {}
N 1680 0 1680 60 {}
N 1680 60 1680 120 {}
N 1680 120 1680 180 {}
N 1680 180 1680 240 {}
N 1680 240 1680 300 {}
N 1680 300 1680 360 {}
N 1680 360 1680 600 {}
N 1700 390 1700 450 {}
N 1700 450 660 450 {}
N 1900 -400 1900 -330 {}
N 1880 -300 1880 -240 {}
N 1880 -240 1880 -180 {}
N 1880 -180 1880 -120 {}
N 1880 -120 1880 -60 {}
N 1880 -60 1880 600 {}
N 2000 -400 2000 -330 {}
N 1980 -300 1980 -240 {}
N 1980 -240 1980 -180 {}
N 1980 -180 1980 -120 {}
N 1980 -120 1980 -60 {}
N 1980 -60 1980 600 {}
N 2100 -400 2100 -330 {}
N 2080 -300 2080 -240 {}
N 2080 -240 2080 -180 {}
N 2080 -180 2080 -120 {}
N 2080 -120 2080 -60 {}
N 2080 -60 2080 600 {}
N 2200 -400 2200 -330 {}
N 2180 -300 2180 -240 {}
N 2180 -240 2180 -180 {}
N 2180 -180 2180 -120 {}
N 2180 -120 2180 -60 {}
N 2180 -60 2180 600 {}
N 2420 540 2420 570 {}
N 2420 570 2420 600 {}
N 2520 540 2520 570 {}
N 2520 570 2520 600 {}
N 2620 540 2620 570 {}
N 2620 570 2620 600 {}
N 2720 540 2720 570 {}
N 2720 570 2720 600 {}
N 2420 510 2520 510 {}
N 2520 510 2620 510 {}
N 2620 510 2720 510 {}
N 2870 540 2870 570 {}
N 2870 570 2870 600 {}
N 2970 540 2970 570 {}
N 2970 570 2970 600 {}
N 3070 540 3070 570 {}
N 3070 570 3070 600 {}
N 3170 540 3170 570 {}
N 3170 570 3170 600 {}
N 2870 510 2970 510 {}
N 2970 510 3070 510 {}
N 3070 510 3170 510 {}
N 3320 540 3320 570 {}
N 3320 570 3320 600 {}
N 3420 540 3420 570 {}
N 3420 570 3420 600 {}
N 3520 540 3520 570 {}
N 3520 570 3520 600 {}
N 3620 540 3620 570 {}
N 3620 570 3620 600 {}
N 3320 510 3420 510 {}
N 3420 510 3520 510 {}
N 3520 510 3620 510 {}
N 3770 540 3770 570 {}
N 3770 570 3770 600 {}
N 3870 540 3870 570 {}
N 3870 570 3870 600 {}
N 3970 540 3970 570 {}
N 3970 570 3970 600 {}
N 4070 540 4070 570 {}
N 4070 570 4070 600 {}
N 3770 510 3870 510 {}
N 3870 510 3970 510 {}
N 3970 510 4070 510 {}
N 2420 -940 2420 -970 {}
N 2420 -970 2420 -1000 {}
N 2870 -940 2870 -970 {}
N 2870 -970 2870 -1000 {}
N 2870 -850 2870 -600 {}
N 2870 -600 2870 450 {}
N 3320 -940 3320 -970 {}
N 3320 -970 3320 -1000 {}
N 3320 -850 3320 -600 {}
N 3320 -600 3320 450 {}
N 3770 -940 3770 -970 {}
N 3770 -970 3770 -1000 {}
N 3770 -850 3770 -600 {}
N 3770 -600 3770 450 {}
N 2420 -850 2420 -820 {}
N 2420 -820 2420 450 {}
N 2420 -820 2360 -820 {}
N 2360 -820 2360 -985 {}
N 2360 -985 2380 -985 {}
N 2380 -985 2830 -985 {}
N 2830 -985 3280 -985 {}
N 3280 -985 3730 -985 {}
N 2380 -985 2380 -940 {}
N 2830 -985 2830 -940 {}
N 3280 -985 3280 -940 {}
N 3730 -985 3730 -940 {}
N -200 -1000 540 -1000 {}
N 540 -1000 660 -1000 {}
N 660 -1000 780 -1000 {}
N 780 -1000 900 -1000 {}
N 900 -1000 1020 -1000 {}
N 1020 -1000 1140 -1000 {}
N 1140 -1000 2420 -1000 {}
N 2420 -1000 2870 -1000 {}
N 2870 -1000 3320 -1000 {}
N 3320 -1000 3770 -1000 {}
N -200 600 20 600 {}
N 20 600 120 600 {}
N 120 600 220 600 {}
N 220 600 320 600 {}
N 320 600 420 600 {}
N 420 600 540 600 {}
N 540 600 660 600 {}
N 660 600 780 600 {}
N 780 600 900 600 {}
N 900 600 1020 600 {}
N 1020 600 1140 600 {}
N 1140 600 1480 600 {}
N 1480 600 1680 600 {}
N 1680 600 1880 600 {}
N 1880 600 1980 600 {}
N 1980 600 2080 600 {}
N 2080 600 2180 600 {}
N 2180 600 2420 600 {}
N 2420 600 2520 600 {}
N 2520 600 2620 600 {}
N 2620 600 2720 600 {}
N 2720 600 2870 600 {}
N 2870 600 2970 600 {}
N 2970 600 3070 600 {}
N 3070 600 3170 600 {}
N 3170 600 3320 600 {}
N 3320 600 3420 600 {}
N 3420 600 3520 600 {}
N 3520 600 3620 600 {}
N 3620 600 3770 600 {}
N 3770 600 3870 600 {}
N 3870 600 3970 600 {}
N 3970 600 4070 600 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 540 0 0 {name=MNREF1
L=2.5
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -20 540 0 0 {name=l13 sig_type=std_logic lab=IREF}
C {sky130_fd_pr/nfet_01v8.sym} 100 540 0 0 {name=MNREF2
L=2.5
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 540 0 0 {name=l14 sig_type=std_logic lab=IREF}
C {sky130_fd_pr/nfet_01v8.sym} 200 540 0 0 {name=MNREF3
L=2.5
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 180 540 0 0 {name=l15 sig_type=std_logic lab=IREF}
C {sky130_fd_pr/nfet_01v8.sym} 300 540 0 0 {name=MNREF4
L=2.5
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 540 0 0 {name=l16 sig_type=std_logic lab=IREF}
C {sky130_fd_pr/nfet_01v8.sym} 400 540 0 0 {name=MNREF5
L=2.5
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 540 0 0 {name=l17 sig_type=std_logic lab=IREF}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MNCR
L=1
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -20 480 0 0 {name=l18 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 20 480 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 540 0 0 {name=MNBP
L=2.5
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 500 540 0 0 {name=l20 sig_type=std_logic lab=IREF}
C {sky130_fd_pr/nfet_01v8.sym} 520 480 0 0 {name=MNCB
L=1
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
C {lab_pin.sym} 500 480 0 0 {name=l21 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 540 480 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 540 0 0 {name=MNMINUS
L=2.5
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 540 0 0 {name=l23 sig_type=std_logic lab=IREF}
C {sky130_fd_pr/nfet_01v8.sym} 640 480 0 0 {name=MNCM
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 480 0 0 {name=l24 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 660 480 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 -940 0 0 {name=MPBP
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
C {lab_pin.sym} 500 -940 0 0 {name=l26 sig_type=std_logic lab=VBP}
C {sky130_fd_pr/pfet_01v8.sym} 520 -880 0 0 {name=MPCB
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
C {lab_pin.sym} 500 -880 0 0 {name=l27 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 540 -880 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 -940 0 0 {name=MPPLUS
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
C {lab_pin.sym} 620 -940 0 0 {name=l29 sig_type=std_logic lab=VBP}
C {sky130_fd_pr/pfet_01v8.sym} 640 -880 0 0 {name=MPCP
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
C {lab_pin.sym} 620 -880 0 0 {name=l30 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 660 -880 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 760 -940 0 0 {name=MPVC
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
C {lab_pin.sym} 740 -940 0 0 {name=l32 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 780 -910 0 0 {name=l33 sig_type=std_logic lab=VC}
C {sky130_fd_pr/nfet_01v8.sym} 880 540 0 0 {name=MNVC
L=20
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
C {lab_pin.sym} 860 540 0 0 {name=l34 sig_type=std_logic lab=VC}
C {lab_pin.sym} 900 510 0 0 {name=l35 sig_type=std_logic lab=VC}
C {sky130_fd_pr/pfet_01v8.sym} 880 -940 0 0 {name=MPCN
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 860 -940 0 0 {name=l36 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 900 -910 0 0 {name=l37 sig_type=std_logic lab=VCN}
C {sky130_fd_pr/nfet_01v8.sym} 1000 540 0 0 {name=MNCN
L=12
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
C {lab_pin.sym} 980 540 0 0 {name=l38 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1020 510 0 0 {name=l39 sig_type=std_logic lab=VCN}
C {sky130_fd_pr/nfet_01v8.sym} 760 540 0 0 {name=MNPC
L=2.5
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 540 0 0 {name=l40 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 780 510 0 0 {name=l41 sig_type=std_logic lab=VPC}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -940 0 0 {name=MPPC
L=4
W=1.25
nf=1
mult=1
ad=0.3625
pd=3.08
as=0.3625
ps=3.08
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 980 -940 0 0 {name=l42 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 1020 -910 0 0 {name=l43 sig_type=std_logic lab=VPC}
C {sky130_fd_pr/nfet_01v8.sym} 1120 540 0 0 {name=MNPD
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
C {lab_pin.sym} 1100 540 0 0 {name=l44 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1140 510 0 0 {name=l45 sig_type=std_logic lab=IREF}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -940 0 0 {name=MPPD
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
C {lab_pin.sym} 1100 -940 0 0 {name=l46 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1140 -910 0 0 {name=l47 sig_type=std_logic lab=VBP}
C {sky130_fd_pr/nfet_01v8.sym} -60 280 0 0 {name=MNIPD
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
C {sky130_fd_pr/pfet_01v8.sym} -60 200 0 0 {name=MPIPD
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
C {lab_pin.sym} -40 310 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 280 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 170 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 200 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 240 0 0 {name=l52 sig_type=std_logic lab=PDB}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 -100 0 0 {name=RSP1
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 -160 0 0 {name=RSP2
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 -220 0 0 {name=RSP3
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 -280 0 0 {name=RSP4
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 -340 0 0 {name=RSP5a
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 -340 0 0 {name=RSP5b
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1540 -340 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 -400 0 0 {name=RSP6a
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 -400 0 0 {name=RSP6b
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1540 -400 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 -460 0 0 {name=RSP7a
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 -460 0 0 {name=RSP7b
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1540 -460 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1500 -70 0 0 {name=l56 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1500 -370 0 1 {name=l57 sig_type=std_logic lab=RP9}
C {lab_pin.sym} 1500 -430 0 1 {name=l58 sig_type=std_logic lab=RP10}
C {lab_pin.sym} 1500 -490 0 1 {name=l59 sig_type=std_logic lab=RP11}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 0 0 0 {name=RSM1
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 60 0 0 {name=RSM2
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 120 0 0 {name=RSM3
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 180 0 0 {name=RSM4
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 240 0 0 {name=RSM5a
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1760 240 0 0 {name=RSM5b
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1740 240 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 300 0 0 {name=RSM6a
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1760 300 0 0 {name=RSM6b
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1740 300 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 360 0 0 {name=RSM7a
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1760 360 0 0 {name=RSM7b
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1740 360 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 -30 0 0 {name=l63 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1700 270 0 1 {name=l64 sig_type=std_logic lab=RM9}
C {lab_pin.sym} 1700 330 0 1 {name=l65 sig_type=std_logic lab=RM10}
C {lab_pin.sym} 1700 390 0 1 {name=l66 sig_type=std_logic lab=RM11}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 -300 0 0 {name=RI0a
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 -240 0 0 {name=RI0b
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 -180 0 0 {name=RI0c
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 -120 0 0 {name=RI0d
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 -60 0 0 {name=RI0e
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1900 -30 0 0 {name=l67 sig_type=std_logic lab=VC}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 -300 0 0 {name=RI90a
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 -240 0 0 {name=RI90b
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 -180 0 0 {name=RI90c
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 -120 0 0 {name=RI90d
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 -60 0 0 {name=RI90e
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l68 sig_type=std_logic lab=VC}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 -300 0 0 {name=RI180a
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 -240 0 0 {name=RI180b
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 -180 0 0 {name=RI180c
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 -120 0 0 {name=RI180d
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 -60 0 0 {name=RI180e
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l69 sig_type=std_logic lab=VC}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 -300 0 0 {name=RI270a
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 -240 0 0 {name=RI270b
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 -180 0 0 {name=RI270c
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 -120 0 0 {name=RI270d
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 -60 0 0 {name=RI270e
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2200 -30 0 0 {name=l70 sig_type=std_logic lab=VC}
C {sky130_fd_pr/nfet_01v8.sym} 2400 540 0 0 {name=MS0
L=20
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
C {lab_pin.sym} 2380 540 0 0 {name=l71 sig_type=std_logic lab=D0}
C {sky130_fd_pr/nfet_01v8.sym} 2500 540 0 0 {name=MS90
L=20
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
C {lab_pin.sym} 2480 540 0 0 {name=l72 sig_type=std_logic lab=D90}
C {sky130_fd_pr/nfet_01v8.sym} 2600 540 0 0 {name=MS180
L=20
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
C {lab_pin.sym} 2580 540 0 0 {name=l73 sig_type=std_logic lab=D180}
C {sky130_fd_pr/nfet_01v8.sym} 2700 540 0 0 {name=MS270
L=20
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
C {lab_pin.sym} 2680 540 0 0 {name=l74 sig_type=std_logic lab=D270}
C {sky130_fd_pr/nfet_01v8.sym} 2400 480 0 0 {name=MCS
L=1
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2380 480 0 0 {name=l75 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2420 480 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2850 540 0 0 {name=MF1
L=20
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
C {lab_pin.sym} 2830 540 0 0 {name=l77 sig_type=std_logic lab=RP10}
C {sky130_fd_pr/nfet_01v8.sym} 2950 540 0 0 {name=MF2
L=20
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
C {lab_pin.sym} 2930 540 0 0 {name=l78 sig_type=std_logic lab=RM10}
C {sky130_fd_pr/nfet_01v8.sym} 3050 540 0 0 {name=MF3
L=20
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
C {lab_pin.sym} 3030 540 0 0 {name=l79 sig_type=std_logic lab=VC}
C {sky130_fd_pr/nfet_01v8.sym} 3150 540 0 0 {name=MF4
L=20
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
C {lab_pin.sym} 3130 540 0 0 {name=l80 sig_type=std_logic lab=VC}
C {sky130_fd_pr/nfet_01v8.sym} 2850 480 0 0 {name=MCF
L=1
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2830 480 0 0 {name=l81 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2870 480 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3300 540 0 0 {name=ML1
L=20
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
C {lab_pin.sym} 3280 540 0 0 {name=l83 sig_type=std_logic lab=RP9}
C {sky130_fd_pr/nfet_01v8.sym} 3400 540 0 0 {name=ML2
L=20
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
C {lab_pin.sym} 3380 540 0 0 {name=l84 sig_type=std_logic lab=RM9}
C {sky130_fd_pr/nfet_01v8.sym} 3500 540 0 0 {name=ML3
L=20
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
C {lab_pin.sym} 3480 540 0 0 {name=l85 sig_type=std_logic lab=VC}
C {sky130_fd_pr/nfet_01v8.sym} 3600 540 0 0 {name=ML4
L=20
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
C {lab_pin.sym} 3580 540 0 0 {name=l86 sig_type=std_logic lab=VC}
C {sky130_fd_pr/nfet_01v8.sym} 3300 480 0 0 {name=MCL
L=1
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3280 480 0 0 {name=l87 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 3320 480 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3750 540 0 0 {name=MH1
L=20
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
C {lab_pin.sym} 3730 540 0 0 {name=l89 sig_type=std_logic lab=RP11}
C {sky130_fd_pr/nfet_01v8.sym} 3850 540 0 0 {name=MH2
L=20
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
C {lab_pin.sym} 3830 540 0 0 {name=l90 sig_type=std_logic lab=RM11}
C {sky130_fd_pr/nfet_01v8.sym} 3950 540 0 0 {name=MH3
L=20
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
C {lab_pin.sym} 3930 540 0 0 {name=l91 sig_type=std_logic lab=VC}
C {sky130_fd_pr/nfet_01v8.sym} 4050 540 0 0 {name=MH4
L=20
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
C {lab_pin.sym} 4030 540 0 0 {name=l92 sig_type=std_logic lab=VC}
C {sky130_fd_pr/nfet_01v8.sym} 3750 480 0 0 {name=MCH
L=1
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3730 480 0 0 {name=l93 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 3770 480 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -940 0 0 {name=MPS0
L=5
W=80
nf=1
mult=1
ad=23.2
pd=160.58
as=23.2
ps=160.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -880 0 0 {name=MPC0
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
C {lab_pin.sym} 2380 -880 0 0 {name=l95 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 2420 -880 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2850 -940 0 0 {name=MPS1
L=5
W=80
nf=1
mult=1
ad=23.2
pd=160.58
as=23.2
ps=160.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2850 -880 0 0 {name=MPC1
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
C {lab_pin.sym} 2830 -880 0 0 {name=l97 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 2870 -880 0 0 {name=l98 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -940 0 0 {name=MPS2
L=5
W=80
nf=1
mult=1
ad=23.2
pd=160.58
as=23.2
ps=160.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -880 0 0 {name=MPC2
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
C {lab_pin.sym} 3280 -880 0 0 {name=l99 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 3320 -880 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3750 -940 0 0 {name=MPS3
L=5
W=80
nf=1
mult=1
ad=23.2
pd=160.58
as=23.2
ps=160.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3750 -880 0 0 {name=MPC3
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
C {lab_pin.sym} 3730 -880 0 0 {name=l101 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 3770 -880 0 0 {name=l102 sig_type=std_logic lab=VDD}
T {reference: 10 uA into five 2 uA units} -60 640 0 0 0.2 0.2 {}
T {20 um2 unit, 2 uA} 30 545 0 0 0.15 0.15 {}
T {cascode, equal Vds} 30 485 0 0 0.15 0.15 {}
T {2 uA out of the string} 670 545 0 0 0.15 0.15 {}
T {2 uA into the string} 670 -935 0 0 0.15 0.15 {}
T {IREF/5 both ways: the reference amplitude} 420 -1060 0 0 0.2 0.2 {}
T {ten squarers wide: 0.15 uA each} 910 545 0 0 0.15 0.15 {}
T {copy of MPPC: VCN does not wait for VBP} 910 -935 0 0 0.15 0.15 {}
T {long: VCN near 1 V} 1030 545 0 0 0.15 0.15 {}
T {narrow: VPC one Vsdsat low; W = 1.25 for 82.6 mV worst margin at ss (peakdet bench)} 1030 -935 0 0 0.15 0.15 {}
T {PD: bias to rails} 1150 545 0 0 0.15 0.15 {}
T {12 um unit} 1515 -105 0 0 0.15 0.15 {}
T {half units: two in parallel} 1570 -420 0 0 0.2 0.2 {}
T {strings: VC +- 0.9, 1.0 and 1.1 of the input swing} 1480 470 0 0 0.2 0.2 {}
T {input: 2 uA peak into five units, 0.13 V} 1880 -470 0 0 0.2 0.2 {}
T {20 um2, square law} 2430 545 0 0 0.15 0.15 {}
T {cascode} 2430 485 0 0 0.15 0.15 {}
T {20 um2, square law} 2880 545 0 0 0.15 0.15 {}
T {20 um2, square law} 3330 545 0 0 0.15 0.15 {}
T {20 um2, square law} 3780 545 0 0 0.15 0.15 {}
T {signal: 4kVov2 + 2kR2A2 on CS; each reference group the same at its level} 2380 640 0 0 0.2 0.2 {}
T {400 um2: copy error} 2430 -935 0 0 0.15 0.15 {}
T {NS} 2330 -830 0 0 0.2 0.2 {}
