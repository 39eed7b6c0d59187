v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=Mpr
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
model=pfet_01v8
spiceprefix=X
}
T {untrimmed ib2 copy, 3 uA} 50 114 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 170 100 0 0 {name=Mpb2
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
model=pfet_01v8
spiceprefix=X
}
T {VR reference bias} 220 114 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 170 300 0 0 {name=Mmb
L=1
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
model=nfet_01v8
spiceprefix=X
}
T {stacked diode} 220 314 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 170 500 0 0 {name=Mmc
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
T {sets VR near 0.5 V} 220 514 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 100 0 0 {name=Mpb1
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
model=pfet_01v8
spiceprefix=X
}
T {flipped follower bias} 390 114 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 300 0 0 {name=Mm1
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
T {flipped follower: VR stays low impedance} 390 314 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 510 500 0 0 {name=Mm2
L=2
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
T {long shunt, keeps the follower out of triode} 560 514 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 830 100 0 0 {name=Mpa
L=3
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
model=pfet_01v8
spiceprefix=X
}
T {replica bias, 1 uA from ib2} 880 114 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 830 300 0 0 {name=Mfa
L=5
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
T {replica: gate A at VR + Vgs, body effect included} 880 314 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=Mra
L=2.8
W=1.6
nf=1
mult=1
ad=0.464
pd=3.78
as=0.464
ps=3.78
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {triode; 4:3 to rb cancels the second order in moderate inversion} 1050 314 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1170 300 0 0 {name=Mrb
L=2.8
W=1.2
nf=1
mult=1
ad=0.348
pd=2.98
as=0.348
ps=2.98
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {RK = 1/(K (VGA + VGB - 2 VT)), near 27 kohm} 1220 314 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 100 0 0 {name=Mpb
L=3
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
model=pfet_01v8
spiceprefix=X
}
T {matched to pa} 1390 114 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 300 0 0 {name=Mfb
L=5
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
T {same replica on z: gate B follows z} 1390 314 0 0 0.16 0.16 {}
T {ib2 reference and VR} -60 -40 0 0 0.3 0.3 {}
N 20 20 20 70 {}
N 190 20 190 70 {}
N 190 130 190 200 {}
N 190 200 190 270 {}
N 190 330 190 400 {}
N 190 400 190 470 {}
N 190 530 190 580 {}
N 360 20 360 70 {}
N 360 130 360 200 {}
N 360 200 360 270 {}
N 530 530 530 580 {}
T {gate shifts and transresistor} 770 -40 0 0 0.3 0.3 {}
N 850 20 850 70 {}
N 850 130 850 200 {}
N 850 200 850 270 {}
N 1360 20 1360 70 {}
N 1360 130 1360 200 {}
N 1360 200 1360 270 {}
C {lab_pin.sym} 20 130 0 0 {name=l1 sel=true lab=IBR}
C {lab_pin.sym} 360 330 0 0 {name=l2 sel=true lab=VR}
C {lab_pin.sym} 530 470 0 0 {name=l3 sel=true lab=VR}
C {lab_pin.sym} 850 330 0 0 {name=l4 sel=true lab=VR}
C {lab_pin.sym} 1020 270 0 0 {name=l5 sel=true lab=Z}
C {lab_pin.sym} 1020 330 0 0 {name=l6 sel=true lab=VR}
C {lab_pin.sym} 1190 270 0 0 {name=l7 sel=true lab=Z}
C {lab_pin.sym} 1190 330 0 0 {name=l8 sel=true lab=VR}
C {lab_pin.sym} 1360 330 0 0 {name=l9 sel=true lab=Z}
N 20 20 190 20 {}
N 190 20 360 20 {}
N 360 20 850 20 {}
N 850 20 1360 20 {}
C {lab_pin.sym} -20 20 0 1 {name=l10 sel=true lab=VDD}
N -20 20 20 20 {}
N 190 580 530 580 {}
C {lab_pin.sym} 150 580 0 1 {name=l11 sel=true lab=VSS}
N 150 580 190 580 {}
N 20 100 45 100 {}
C {lab_pin.sym} 45 100 0 0 {name=l12 sel=true lab=VDD}
N 190 100 215 100 {}
C {lab_pin.sym} 215 100 0 0 {name=l13 sel=true lab=VDD}
N 190 300 215 300 {}
C {lab_pin.sym} 215 300 0 0 {name=l14 sel=true lab=VSS}
N 190 500 215 500 {}
C {lab_pin.sym} 215 500 0 0 {name=l15 sel=true lab=VSS}
N 360 100 385 100 {}
C {lab_pin.sym} 385 100 0 0 {name=l16 sel=true lab=VDD}
N 360 300 385 300 {}
C {lab_pin.sym} 385 300 0 0 {name=l17 sel=true lab=VSS}
N 530 500 555 500 {}
C {lab_pin.sym} 555 500 0 0 {name=l18 sel=true lab=VSS}
N 850 100 875 100 {}
C {lab_pin.sym} 875 100 0 0 {name=l19 sel=true lab=VDD}
N 850 300 875 300 {}
C {lab_pin.sym} 875 300 0 0 {name=l20 sel=true lab=VSS}
N 1020 300 1045 300 {}
C {lab_pin.sym} 1045 300 0 0 {name=l21 sel=true lab=VSS}
N 1190 300 1215 300 {}
C {lab_pin.sym} 1215 300 0 0 {name=l22 sel=true lab=VSS}
N 1360 100 1385 100 {}
C {lab_pin.sym} 1385 100 0 0 {name=l23 sel=true lab=VDD}
N 1360 300 1385 300 {}
C {lab_pin.sym} 1385 300 0 0 {name=l24 sel=true lab=VSS}
N -20 100 -40 100 {}
N 150 100 130 100 {}
N 320 100 300 100 {}
N 810 100 790 100 {}
N 1320 100 1300 100 {}
N -40 100 -40 136 {}
N 130 100 130 136 {}
N 300 100 300 136 {}
N 790 100 790 136 {}
N 1300 100 1300 136 {}
N -40 136 130 136 {}
N 130 136 300 136 {}
N 300 136 790 136 {}
N 790 136 1300 136 {}
N -40 136 5 136 {}
N 5 136 5 130 {}
N 5 130 20 130 {}
N 150 300 130 300 {}
N 320 300 300 300 {}
N 130 300 130 336 {}
N 300 300 300 336 {}
N 130 336 300 336 {}
N 130 336 175 336 {}
N 175 336 175 270 {}
N 175 270 190 270 {}
N 810 300 790 300 {}
N 980 300 960 300 {}
N 790 300 790 344 {}
N 960 300 960 344 {}
N 790 344 960 344 {}
N 790 344 835 344 {}
N 835 344 835 270 {}
N 835 270 850 270 {}
N 1150 300 1130 300 {}
N 1320 300 1300 300 {}
N 1130 300 1130 352 {}
N 1300 300 1300 352 {}
N 1130 352 1300 352 {}
N 1300 352 1345 352 {}
N 1345 352 1345 270 {}
N 1345 270 1360 270 {}
N 150 500 130 500 {}
N 130 500 130 536 {}
N 130 536 175 536 {}
N 175 536 175 470 {}
N 175 470 190 470 {}
N 490 500 470 500 {}
N 360 200 360 209 {}
N 360 209 470 209 {}
N 470 209 470 500 {}
C {iopin.sym} -400 -180 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -155 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -130 0 0 {name=p3 lab=Z}
C {iopin.sym} -400 -105 0 0 {name=p4 lab=VR}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=IBR}
