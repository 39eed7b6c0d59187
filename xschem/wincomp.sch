v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -100 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -100 400 0 0 {name=p2 lab=VSS}
C {ipin.sym} -100 -200 0 0 {name=p3 lab=PD}
C {ipin.sym} -100 0 0 0 {name=p4 lab=LOW}
C {ipin.sym} -100 250 0 0 {name=p5 lab=HIGH}
C {opin.sym} 1100 0 0 0 {name=p6 lab=AMP_OK}
N 80 100 80 130 {}
N 80 130 80 400 {}
N 160 320 160 350 {}
N 160 350 160 400 {}
N -100 0 80 0 {}
N 80 0 200 0 {}
N 80 0 80 70 {}
N -100 250 160 250 {}
N 160 250 360 250 {}
N 160 250 160 290 {}
N 240 -100 240 -130 {}
N 240 -130 240 -500 {}
N 240 100 240 130 {}
N 240 130 240 400 {}
N 200 -100 200 0 {}
N 200 0 200 100 {}
N 240 -70 240 0 {}
N 240 0 240 70 {}
N 440 -400 440 -430 {}
N 440 -430 440 -500 {}
N 440 200 440 230 {}
N 440 230 440 400 {}
N 560 200 560 230 {}
N 560 230 560 400 {}
N 680 200 680 230 {}
N 680 230 680 400 {}
N 240 0 320 0 {}
N 320 -400 320 0 {}
N 320 0 320 200 {}
N 320 -400 400 -400 {}
N 320 200 400 200 {}
N 360 250 360 -340 {}
N 360 -340 400 -340 {}
N 360 250 500 250 {}
N 500 250 500 200 {}
N 500 200 520 200 {}
N 440 -250 440 170 {}
N 440 170 560 170 {}
N 560 170 680 170 {}
N 680 170 780 170 {}
N 840 -100 840 -130 {}
N 840 -130 840 -500 {}
N 840 100 840 130 {}
N 840 130 840 400 {}
N 780 170 780 100 {}
N 780 100 780 -100 {}
N 780 -100 800 -100 {}
N 780 100 800 100 {}
N 840 -70 840 0 {}
N 840 0 840 70 {}
N 1020 -100 1020 -130 {}
N 1020 -130 1020 -500 {}
N 1020 100 1020 130 {}
N 1020 130 1020 400 {}
N 840 0 960 0 {}
N 960 -100 960 0 {}
N 960 0 960 100 {}
N 960 -100 980 -100 {}
N 960 100 980 100 {}
N 1020 -70 1020 0 {}
N 1020 0 1020 70 {}
N 1020 0 1100 0 {}
N -100 -500 240 -500 {}
N 240 -500 440 -500 {}
N 440 -500 840 -500 {}
N 840 -500 1020 -500 {}
N -100 400 80 400 {}
N 80 400 160 400 {}
N 160 400 240 400 {}
N 240 400 440 400 {}
N 440 400 560 400 {}
N 560 400 680 400 {}
N 680 400 840 400 {}
N 840 400 1020 400 {}
C {lab_pin.sym} -100 -200 0 0 {name=l7 sig_type=std_logic lab=PD}
C {sky130_fd_pr/nfet_01v8.sym} 60 100 0 0 {name=MNPL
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
C {lab_pin.sym} 40 100 0 0 {name=l8 sig_type=std_logic lab=PD}
C {sky130_fd_pr/nfet_01v8.sym} 140 320 0 0 {name=MNPH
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
C {lab_pin.sym} 120 320 0 0 {name=l9 sig_type=std_logic lab=PD}
C {sky130_fd_pr/pfet_01v8.sym} 220 -100 0 0 {name=MPIL
L=1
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
C {sky130_fd_pr/nfet_01v8.sym} 220 100 0 0 {name=MNIL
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
C {sky130_fd_pr/pfet_01v8.sym} 420 -400 0 0 {name=MPN1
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
C {sky130_fd_pr/pfet_01v8.sym} 420 -340 0 0 {name=MPN2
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
C {lab_pin.sym} 440 -340 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 -280 0 0 {name=MPN3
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
C {lab_pin.sym} 440 -280 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 -280 0 0 {name=l12 sig_type=std_logic lab=PD}
C {sky130_fd_pr/nfet_01v8.sym} 420 200 0 0 {name=MNN1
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
C {sky130_fd_pr/nfet_01v8.sym} 540 200 0 0 {name=MNN2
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
C {sky130_fd_pr/nfet_01v8.sym} 660 200 0 0 {name=MNN3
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
C {lab_pin.sym} 640 200 0 0 {name=l13 sig_type=std_logic lab=PD}
C {sky130_fd_pr/pfet_01v8.sym} 820 -100 0 0 {name=MPIB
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
C {sky130_fd_pr/nfet_01v8.sym} 820 100 0 0 {name=MNIB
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
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=MPIO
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MNIO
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
T {PD} 90 105 0 0 0.15 0.15 {}
T {L = 1: low crowbar} 250 -95 0 0 0.15 0.15 {}
T {NOR3} 470 -300 0 0 0.2 0.2 {}
T {drives the logic pin} 1030 -95 0 0 0.15 0.15 {}
