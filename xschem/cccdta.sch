v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=Mpr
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
T {64 um2: quiescent mirror matching} 50 114 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 170 100 0 0 {name=Mqr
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
T {ib2 reference, 3 uA} 220 114 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 100 0 0 {name=Mqa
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
T {feeds the VCP reference} 390 114 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 300 0 0 {name=Mqn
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
C {sky130_fd_pr/pfet_01v8.sym} 510 100 0 0 {name=Mqb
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
T {feeds the VCN diode} 560 114 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 510 300 0 0 {name=Mvcn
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
T {narrow diode: copies sit 0.2 V above VSS} 560 314 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 100 0 0 {name=Mvcp
L=1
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
T {narrow diode: copies sit 0.2 V under VDD} 730 114 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 300 0 0 {name=Mqc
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
T {sinks the VCP diode current} 730 314 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 100 0 0 {name=Mpz
L=2
W=192
nf=1
mult=1
ad=55.68
pd=384.58
as=55.68
ps=384.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {6 Iq: the loops' three 2 Iq fold sources again} 1070 114 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 300 0 0 {name=Mpzc
L=0.5
W=24
nf=1
mult=1
ad=6.96
pd=48.58
as=6.96
ps=48.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {grounded gate, well on source: Mpz sees the fold sources' Vsd} 1070 314 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 100 0 0 {name=Mpbp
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
T {64 um2, Vsd 0.14 V at ss leaves no room for a cascode} 1390 114 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 300 0 0 {name=Md2p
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
T {same source voltage as the follower, body effect cancels} 1390 314 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 500 0 0 {name=Md1p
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
T {W/L 40: gm/Id near 20, low Vgs} 1390 514 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1510 100 0 0 {name=Mpfp
L=2
W=64
nf=1
mult=1
ad=18.56
pd=128.6
as=18.56
ps=128.6
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {2 Iq into the fold node, 128 um2} 1560 114 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1510 300 0 0 {name=Mmfp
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
T {follower of the translinear loop} 1560 314 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1510 500 0 0 {name=Mmsp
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
T {sink; Rn = 1/(gm_f + gm_s)} 1560 514 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 300 0 0 {name=Mcgp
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
T {grounded gate puts the fold node near 1.0 V} 1730 314 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 500 0 0 {name=Mnfp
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
T {fold diode, matched to the z copies} 1730 514 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1850 100 0 0 {name=Mpbn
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
T {as the p loop} 1900 114 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1850 300 0 0 {name=Md2n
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
T {as the p loop} 1900 314 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1850 500 0 0 {name=Md1n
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
T {as the p loop} 1900 514 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 100 0 0 {name=Mpfn
L=2
W=64
nf=1
mult=1
ad=18.56
pd=128.6
as=18.56
ps=128.6
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {as the p loop} 2070 114 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 300 0 0 {name=Mmfn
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
T {as the p loop} 2070 314 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 500 0 0 {name=Mmsn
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
T {carries C at N} 2070 514 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 2190 300 0 0 {name=Mcgn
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
T {as the p loop} 2240 314 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2190 500 0 0 {name=Mnfn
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
T {as the p loop} 2240 514 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 500 0 0 {name=Mzp1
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
T {40 um2 unit} 2410 514 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2530 500 0 0 {name=Mzp2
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
T {40 um2 unit} 2580 514 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 500 0 0 {name=Mzn1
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
T {gain two as two units} 2750 514 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2870 500 0 0 {name=Mzn2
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
T {unit} 2920 514 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 3040 500 0 0 {name=Mzn3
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
T {unit} 3090 514 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 3210 500 0 0 {name=Mzn4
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
T {unit} 3260 514 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 3530 300 0 0 {name=Mtp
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3530 500 0 0 {name=Mtr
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3700 300 0 0 {name=Mtail1
L=0.5
W=60
nf=1
mult=1
ad=17.4
pd=120.6
as=17.4
ps=120.6
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {1.5 tail each side, wide for 50 mV at ss} 3750 314 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 500 0 0 {name=Mg1
L=0.25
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
model=pfet_01v8
spiceprefix=X
}
T {pfet pair on z, well on its source} 3750 514 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3890 300 0 0 {name=Rrs
L=8
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {8 kohm degeneration halves HD3 at low trim} 3940 314 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 4040 300 0 0 {name=Mtail2
L=0.5
W=60
nf=1
mult=1
ad=17.4
pd=120.6
as=17.4
ps=120.6
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {1.5 tail each side} 4090 314 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 4040 500 0 0 {name=Mg2
L=0.25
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
model=pfet_01v8
spiceprefix=X
}
T {pair on VR} 4090 514 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 4210 700 0 0 {name=Mt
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
model=nfet_01v8
spiceprefix=X
}
T {tail reference, as the bias tree receiver} 4260 714 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 4530 100 0 0 {name=Mp1
L=1
W=20
nf=2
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
T {bank diode, two 10 um2 units} 4580 114 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 4530 300 0 0 {name=Mc1
L=0.5
W=20
nf=2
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
T {low-voltage cascode} 4580 314 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 4530 500 0 0 {name=Mf1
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
T {fold cascode} 4580 514 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 4530 700 0 0 {name=Ms1
L=4
W=55
nf=1
mult=1
ad=15.95
pd=110.6
as=15.95
ps=110.6
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {2 tails; L = 4 um for output resistance, W trimmed for the ratio} 4580 714 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 4700 100 0 0 {name=Mo1
L=1
W=100
nf=10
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
T {x5: ten units} 4750 114 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 4700 300 0 0 {name=Moc1
L=0.5
W=100
nf=10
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
T {pin cascode, 0.6 to 1.2 V} 4750 314 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 4870 100 0 0 {name=Mxp1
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
model=pfet_01v8
spiceprefix=X
}
T {x0.5: one unit} 4920 114 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 4870 300 0 0 {name=Mxpc1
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
C {sky130_fd_pr/nfet_01v8.sym} 4870 500 0 0 {name=Mxpc2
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
C {sky130_fd_pr/nfet_01v8.sym} 4870 700 0 0 {name=Mxp2
L=2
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
T {x0.5: one unit} 4920 714 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 5040 100 0 0 {name=Mdp1
L=1
W=20
nf=2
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
T {x1: two units} 5090 114 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 5040 300 0 0 {name=Mdpc1
L=0.5
W=20
nf=2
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
C {sky130_fd_pr/nfet_01v8.sym} 5040 500 0 0 {name=Mdpc2
L=1
W=20
nf=2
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
C {sky130_fd_pr/nfet_01v8.sym} 5040 700 0 0 {name=Mdp2
L=2
W=20
nf=2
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
T {x1} 5090 714 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 5210 100 0 0 {name=Mk1
L=1
W=20
nf=2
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
T {x1 into the sink bank} 5260 114 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 5210 300 0 0 {name=Mkc1
L=0.5
W=20
nf=2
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
C {sky130_fd_pr/nfet_01v8.sym} 5210 500 0 0 {name=Mnc1
L=1
W=20
nf=2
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
T {low-voltage cascode} 5260 514 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 5210 700 0 0 {name=Mn1
L=2
W=20
nf=2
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
T {sink bank diode, two 20 um2 units} 5260 714 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 5380 100 0 0 {name=Msp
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
model=pfet_01v8
spiceprefix=X
}
T {x0.5: the xp unit, so its dc is xp's} 5430 114 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 5380 300 0 0 {name=Mspc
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
T {as xp} 5430 314 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 5380 500 0 0 {name=Msnc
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
T {as xp} 5430 514 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 5380 700 0 0 {name=Msn
L=2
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
T {x0.5: the xp unit} 5430 714 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 5700 100 0 0 {name=Mp2
L=1
W=20
nf=2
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
T {bank diode, two units} 5750 114 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 5700 300 0 0 {name=Mc2
L=0.5
W=20
nf=2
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
T {low-voltage cascode} 5750 314 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 5700 500 0 0 {name=Mf2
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
T {fold cascode} 5750 514 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 5700 700 0 0 {name=Ms2
L=4
W=55
nf=1
mult=1
ad=15.95
pd=110.6
as=15.95
ps=110.6
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {2 tails} 5750 714 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 5870 100 0 0 {name=Mo2
L=1
W=100
nf=10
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
T {x5: ten units} 5920 114 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 5870 300 0 0 {name=Moc2
L=0.5
W=100
nf=10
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
T {pin cascode} 5920 314 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 6040 100 0 0 {name=Mxn1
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
model=pfet_01v8
spiceprefix=X
}
T {x0.5: one unit} 6090 114 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 6040 300 0 0 {name=Mxnc1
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
C {sky130_fd_pr/nfet_01v8.sym} 6040 500 0 0 {name=Mxnc2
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
C {sky130_fd_pr/nfet_01v8.sym} 6040 700 0 0 {name=Mxn2
L=2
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
T {x0.5: one unit} 6090 714 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 6210 100 0 0 {name=Mdm1
L=1
W=20
nf=2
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
T {x1: two units} 6260 114 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 6210 300 0 0 {name=Mdmc1
L=0.5
W=20
nf=2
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
C {sky130_fd_pr/nfet_01v8.sym} 6210 500 0 0 {name=Mdmc2
L=1
W=20
nf=2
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
C {sky130_fd_pr/nfet_01v8.sym} 6210 700 0 0 {name=Mdm2
L=2
W=20
nf=2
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
T {x1} 6260 714 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 6380 100 0 0 {name=Mk2
L=1
W=20
nf=2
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
T {x1 into the sink bank} 6430 114 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 6380 300 0 0 {name=Mkc2
L=0.5
W=20
nf=2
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
C {sky130_fd_pr/nfet_01v8.sym} 6380 500 0 0 {name=Mnc2
L=1
W=20
nf=2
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
C {sky130_fd_pr/nfet_01v8.sym} 6380 700 0 0 {name=Mn2
L=2
W=20
nf=2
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
T {sink bank diode} 6430 714 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 7890 2300 0 0 {name=Mcorr
L=2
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
T {weak inversion; mid-range sinks the transresistor's 0.7 uA shift current} 7940 2314 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 7910 2500 0 0 {name=Rrd
L=440
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {440 kohm: correction gain, unity gain near 6 kHz} 7960 2514 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 8080 2500 0 0 {name=Ccs1 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
T {25 pF in five units} 8130 2514 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 8250 2500 0 0 {name=Ccs2 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
T {bias from ib1 and ib2} -60 -40 0 0 0.3 0.3 {}
N 20 20 20 70 {}
N 190 20 190 70 {}
N 360 20 360 70 {}
N 360 130 360 200 {}
N 360 200 360 270 {}
N 360 330 360 3780 {}
N 530 20 530 70 {}
N 530 130 530 200 {}
N 530 200 530 270 {}
N 530 200 560 200 {}
C {lab_pin.sym} 560 200 0 0 {name=l1 sel=true lab=VCN}
N 530 330 530 3780 {}
N 700 20 700 70 {}
N 700 130 700 200 {}
N 700 200 700 270 {}
N 700 200 730 200 {}
C {lab_pin.sym} 730 200 0 0 {name=l2 sel=true lab=VCP}
N 700 330 700 3780 {}
N 1040 20 1040 70 {}
N 1040 130 1040 200 {}
N 1040 200 1040 270 {}
T {translinear loops and z copies} 1280 -40 0 0 0.3 0.3 {}
N 1360 20 1360 70 {}
N 1360 130 1360 200 {}
N 1360 200 1360 270 {}
N 1360 330 1360 400 {}
N 1360 400 1360 470 {}
N 1360 530 1360 3780 {}
N 1530 20 1530 70 {}
N 1530 130 1530 200 {}
N 1530 200 1530 270 {}
N 1530 330 1530 400 {}
N 1530 400 1530 470 {}
N 1530 400 1560 400 {}
C {lab_pin.sym} 1560 400 0 0 {name=l4 sel=true lab=P}
N 1530 530 1530 3780 {}
N 1700 330 1700 400 {}
N 1700 400 1700 470 {}
N 1700 530 1700 3780 {}
N 1870 20 1870 70 {}
N 1870 130 1870 200 {}
N 1870 200 1870 270 {}
N 1870 330 1870 400 {}
N 1870 400 1870 470 {}
N 1870 530 1870 3780 {}
N 2040 20 2040 70 {}
N 2040 130 2040 200 {}
N 2040 200 2040 270 {}
N 2040 330 2040 400 {}
N 2040 400 2040 470 {}
N 2040 400 2070 400 {}
C {lab_pin.sym} 2070 400 0 0 {name=l5 sel=true lab=N}
N 2040 530 2040 3780 {}
N 2210 330 2210 400 {}
N 2210 400 2210 470 {}
N 2210 530 2210 3780 {}
N 2380 530 2380 3780 {}
N 2550 530 2550 3780 {}
N 2720 530 2720 3780 {}
N 2890 530 2890 3780 {}
N 3060 530 3060 3780 {}
N 3230 530 3230 3780 {}
T {transconductor} 3470 -40 0 0 0.3 0.3 {}
N 3550 20 3550 270 {}
N 3550 330 3550 400 {}
N 3550 400 3550 470 {}
N 3550 530 3550 3780 {}
N 3720 20 3720 270 {}
N 3720 330 3720 400 {}
N 3720 400 3720 470 {}
N 4060 20 4060 270 {}
N 4060 330 4060 400 {}
N 4060 400 4060 470 {}
N 4230 730 4230 3780 {}
T {copy bank, side 1} 4470 -40 0 0 0.3 0.3 {}
N 4550 20 4550 70 {}
N 4550 130 4550 200 {}
N 4550 200 4550 270 {}
N 4550 330 4550 400 {}
N 4550 400 4550 470 {}
N 4550 530 4550 600 {}
N 4550 600 4550 670 {}
N 4550 730 4550 3780 {}
N 4720 20 4720 70 {}
N 4720 130 4720 200 {}
N 4720 200 4720 270 {}
N 4890 20 4890 70 {}
N 4890 130 4890 200 {}
N 4890 200 4890 270 {}
N 4890 330 4890 400 {}
N 4890 400 4890 470 {}
N 4890 400 4920 400 {}
C {lab_pin.sym} 4920 400 0 0 {name=l6 sel=true lab=XP}
N 4890 530 4890 600 {}
N 4890 600 4890 670 {}
N 4890 730 4890 3780 {}
N 5060 20 5060 70 {}
N 5060 130 5060 200 {}
N 5060 200 5060 270 {}
N 5060 330 5060 400 {}
N 5060 400 5060 470 {}
N 5060 400 5090 400 {}
C {lab_pin.sym} 5090 400 0 0 {name=l7 sel=true lab=DP}
N 5060 530 5060 600 {}
N 5060 600 5060 670 {}
N 5060 730 5060 3780 {}
N 5230 20 5230 70 {}
N 5230 130 5230 200 {}
N 5230 200 5230 270 {}
N 5230 330 5230 400 {}
N 5230 400 5230 470 {}
N 5230 530 5230 600 {}
N 5230 600 5230 670 {}
N 5230 730 5230 3780 {}
N 5400 20 5400 70 {}
N 5400 130 5400 200 {}
N 5400 200 5400 270 {}
N 5400 330 5400 400 {}
N 5400 400 5400 470 {}
N 5400 400 5430 400 {}
C {lab_pin.sym} 5430 400 0 0 {name=l8 sel=true lab=S}
N 5400 530 5400 600 {}
N 5400 600 5400 670 {}
N 5400 730 5400 3780 {}
T {copy bank, side 2} 5640 -40 0 0 0.3 0.3 {}
N 5720 20 5720 70 {}
N 5720 130 5720 200 {}
N 5720 200 5720 270 {}
N 5720 330 5720 400 {}
N 5720 400 5720 470 {}
N 5720 530 5720 600 {}
N 5720 600 5720 670 {}
N 5720 730 5720 3780 {}
N 5890 20 5890 70 {}
N 5890 130 5890 200 {}
N 5890 200 5890 270 {}
N 6060 20 6060 70 {}
N 6060 130 6060 200 {}
N 6060 200 6060 270 {}
N 6060 330 6060 400 {}
N 6060 400 6060 470 {}
N 6060 400 6090 400 {}
C {lab_pin.sym} 6090 400 0 0 {name=l9 sel=true lab=XN}
N 6060 530 6060 600 {}
N 6060 600 6060 670 {}
N 6060 730 6060 3780 {}
N 6230 20 6230 70 {}
N 6230 130 6230 200 {}
N 6230 200 6230 270 {}
N 6230 330 6230 400 {}
N 6230 400 6230 470 {}
N 6230 400 6260 400 {}
C {lab_pin.sym} 6260 400 0 0 {name=l10 sel=true lab=DM}
N 6230 530 6230 600 {}
N 6230 600 6230 670 {}
N 6230 730 6230 3780 {}
N 6400 20 6400 70 {}
N 6400 130 6400 200 {}
N 6400 200 6400 270 {}
N 6400 330 6400 400 {}
N 6400 400 6400 470 {}
N 6400 530 6400 600 {}
N 6400 600 6400 670 {}
N 6400 730 6400 3780 {}
N 7910 2330 7910 2400 {}
N 7910 2400 7910 2470 {}
N 7910 2530 7910 3780 {}
N 8080 2530 8080 3780 {}
N 8250 2530 8250 3780 {}
C {lab_pin.sym} 20 130 0 0 {name=l13 sel=true lab=IBP}
C {lab_pin.sym} 190 130 0 0 {name=l14 sel=true lab=IBQ}
C {lab_pin.sym} 1040 330 0 0 {name=l15 sel=true lab=Z}
N 1530 200 1530 209 {}
N 1530 209 1732 209 {}
N 1732 209 1732 270 {}
N 1732 270 1700 270 {}
N 2040 200 2040 213 {}
N 2040 213 2244 213 {}
N 2244 213 2244 270 {}
N 2244 270 2210 270 {}
C {lab_pin.sym} 2380 470 0 0 {name=l16 sel=true lab=Z}
C {lab_pin.sym} 2550 470 0 0 {name=l17 sel=true lab=Z}
C {lab_pin.sym} 2720 470 0 0 {name=l18 sel=true lab=Z}
C {lab_pin.sym} 2890 470 0 0 {name=l19 sel=true lab=Z}
C {lab_pin.sym} 3060 470 0 0 {name=l20 sel=true lab=Z}
C {lab_pin.sym} 3230 470 0 0 {name=l21 sel=true lab=Z}
N 4550 600 4550 617 {}
N 4550 617 4400 617 {}
N 4400 617 3756 617 {}
N 3756 617 3756 530 {}
N 3756 530 3720 530 {}
N 3720 400 3720 421 {}
N 3720 421 3928 421 {}
N 3928 421 3928 270 {}
N 3928 270 3890 270 {}
N 4060 400 4060 425 {}
N 4060 425 3920 425 {}
N 3920 425 3920 330 {}
N 3920 330 3890 330 {}
N 5720 600 5720 629 {}
N 5720 629 5570 629 {}
N 5570 629 4092 629 {}
N 4092 629 4092 530 {}
N 4092 530 4060 530 {}
C {lab_pin.sym} 4230 670 0 0 {name=l22 sel=true lab=ITAIL}
C {lab_pin.sym} 4720 330 0 0 {name=l23 sel=true lab=OUTA}
C {lab_pin.sym} 5890 330 0 0 {name=l24 sel=true lab=OUTB}
C {lab_pin.sym} 7910 2270 0 0 {name=l33 sel=true lab=Z}
C {lab_pin.sym} 8080 2470 0 0 {name=l34 sel=true lab=S}
C {lab_pin.sym} 8250 2470 0 0 {name=l35 sel=true lab=S}
N 20 20 190 20 {}
N 190 20 360 20 {}
N 360 20 530 20 {}
N 530 20 700 20 {}
N 700 20 870 20 {}
N 1040 20 1360 20 {}
N 1360 20 1530 20 {}
N 1530 20 1870 20 {}
N 1870 20 2040 20 {}
N 2040 20 3550 20 {}
N 3550 20 3720 20 {}
N 3720 20 4060 20 {}
N 4060 20 4550 20 {}
N 4550 20 4720 20 {}
N 4720 20 4890 20 {}
N 4890 20 5060 20 {}
N 5060 20 5230 20 {}
N 5230 20 5400 20 {}
N 5400 20 5720 20 {}
N 5720 20 5890 20 {}
N 5890 20 6060 20 {}
N 6060 20 6230 20 {}
N 6230 20 6400 20 {}
N 6400 20 6720 20 {}
N 6720 20 6890 20 {}
N 6890 20 7060 20 {}
C {lab_pin.sym} -20 20 0 1 {name=l36 sel=true lab=VDD}
N -20 20 20 20 {}
N 360 3780 530 3780 {}
N 530 3780 700 3780 {}
N 700 3780 870 3780 {}
N 1360 3780 1530 3780 {}
N 1530 3780 1700 3780 {}
N 1700 3780 1870 3780 {}
N 1870 3780 2040 3780 {}
N 2040 3780 2210 3780 {}
N 2210 3780 2380 3780 {}
N 2380 3780 2550 3780 {}
N 2550 3780 2720 3780 {}
N 2720 3780 2890 3780 {}
N 2890 3780 3060 3780 {}
N 3060 3780 3230 3780 {}
N 3230 3780 3550 3780 {}
N 3550 3780 4230 3780 {}
N 4230 3780 4400 3780 {}
N 4400 3780 4550 3780 {}
N 4550 3780 4720 3780 {}
N 4720 3780 4890 3780 {}
N 4890 3780 5060 3780 {}
N 5060 3780 5230 3780 {}
N 5230 3780 5400 3780 {}
N 5400 3780 5570 3780 {}
N 5570 3780 5720 3780 {}
N 5720 3780 5890 3780 {}
N 5890 3780 6060 3780 {}
N 6060 3780 6230 3780 {}
N 6230 3780 6400 3780 {}
N 6400 3780 6720 3780 {}
N 6720 3780 6890 3780 {}
N 6890 3780 7740 3780 {}
N 7740 3780 7910 3780 {}
N 7910 3780 8080 3780 {}
N 8080 3780 8250 3780 {}
C {lab_pin.sym} 320 3780 0 1 {name=l37 sel=true lab=VSS}
N 320 3780 360 3780 {}
N 20 100 45 100 {}
C {lab_pin.sym} 45 100 0 0 {name=l38 sel=true lab=VDD}
N 190 100 215 100 {}
C {lab_pin.sym} 215 100 0 0 {name=l39 sel=true lab=VDD}
N 360 100 385 100 {}
C {lab_pin.sym} 385 100 0 0 {name=l40 sel=true lab=VDD}
N 360 300 385 300 {}
C {lab_pin.sym} 385 300 0 0 {name=l41 sel=true lab=VSS}
N 530 100 555 100 {}
C {lab_pin.sym} 555 100 0 0 {name=l42 sel=true lab=VDD}
N 530 300 555 300 {}
C {lab_pin.sym} 555 300 0 0 {name=l43 sel=true lab=VSS}
N 700 100 725 100 {}
C {lab_pin.sym} 725 100 0 0 {name=l44 sel=true lab=VDD}
N 700 300 725 300 {}
C {lab_pin.sym} 725 300 0 0 {name=l45 sel=true lab=VSS}
N 1040 100 1065 100 {}
C {lab_pin.sym} 1065 100 0 0 {name=l48 sel=true lab=VDD}
N 1360 100 1385 100 {}
C {lab_pin.sym} 1385 100 0 0 {name=l50 sel=true lab=VDD}
N 1360 300 1385 300 {}
C {lab_pin.sym} 1385 300 0 0 {name=l51 sel=true lab=VSS}
N 1360 500 1385 500 {}
C {lab_pin.sym} 1385 500 0 0 {name=l52 sel=true lab=VSS}
N 1530 100 1555 100 {}
C {lab_pin.sym} 1555 100 0 0 {name=l53 sel=true lab=VDD}
N 1530 300 1555 300 {}
C {lab_pin.sym} 1555 300 0 0 {name=l54 sel=true lab=VSS}
N 1530 500 1555 500 {}
C {lab_pin.sym} 1555 500 0 0 {name=l55 sel=true lab=VSS}
N 1700 300 1720 300 {}
N 1720 300 1720 270 {}
N 1720 270 1700 270 {}
N 1700 500 1725 500 {}
C {lab_pin.sym} 1725 500 0 0 {name=l56 sel=true lab=VSS}
N 1870 100 1895 100 {}
C {lab_pin.sym} 1895 100 0 0 {name=l57 sel=true lab=VDD}
N 1870 300 1895 300 {}
C {lab_pin.sym} 1895 300 0 0 {name=l58 sel=true lab=VSS}
N 1870 500 1895 500 {}
C {lab_pin.sym} 1895 500 0 0 {name=l59 sel=true lab=VSS}
N 2040 100 2065 100 {}
C {lab_pin.sym} 2065 100 0 0 {name=l60 sel=true lab=VDD}
N 2040 300 2065 300 {}
C {lab_pin.sym} 2065 300 0 0 {name=l61 sel=true lab=VSS}
N 2040 500 2065 500 {}
C {lab_pin.sym} 2065 500 0 0 {name=l62 sel=true lab=VSS}
N 2210 300 2230 300 {}
N 2230 300 2230 270 {}
N 2230 270 2210 270 {}
N 2210 500 2235 500 {}
C {lab_pin.sym} 2235 500 0 0 {name=l63 sel=true lab=VSS}
N 2380 500 2405 500 {}
C {lab_pin.sym} 2405 500 0 0 {name=l64 sel=true lab=VSS}
N 2550 500 2575 500 {}
C {lab_pin.sym} 2575 500 0 0 {name=l65 sel=true lab=VSS}
N 2720 500 2745 500 {}
C {lab_pin.sym} 2745 500 0 0 {name=l66 sel=true lab=VSS}
N 2890 500 2915 500 {}
C {lab_pin.sym} 2915 500 0 0 {name=l67 sel=true lab=VSS}
N 3060 500 3085 500 {}
C {lab_pin.sym} 3085 500 0 0 {name=l68 sel=true lab=VSS}
N 3230 500 3255 500 {}
C {lab_pin.sym} 3255 500 0 0 {name=l69 sel=true lab=VSS}
N 3550 300 3575 300 {}
C {lab_pin.sym} 3575 300 0 0 {name=l70 sel=true lab=VDD}
N 3550 500 3575 500 {}
C {lab_pin.sym} 3575 500 0 0 {name=l71 sel=true lab=VSS}
N 3720 300 3745 300 {}
C {lab_pin.sym} 3745 300 0 0 {name=l72 sel=true lab=VDD}
N 3720 500 3740 500 {}
N 3740 500 3740 470 {}
N 3740 470 3720 470 {}
N 3870 300 3850 300 {}
C {lab_pin.sym} 3850 300 0 1 {name=l73 sel=true lab=VSS}
N 4060 300 4085 300 {}
C {lab_pin.sym} 4085 300 0 0 {name=l74 sel=true lab=VDD}
N 4060 500 4080 500 {}
N 4080 500 4080 470 {}
N 4080 470 4060 470 {}
N 4230 700 4255 700 {}
C {lab_pin.sym} 4255 700 0 0 {name=l75 sel=true lab=VSS}
N 4550 100 4575 100 {}
C {lab_pin.sym} 4575 100 0 0 {name=l76 sel=true lab=VDD}
N 4550 300 4575 300 {}
C {lab_pin.sym} 4575 300 0 0 {name=l77 sel=true lab=VDD}
N 4550 500 4575 500 {}
C {lab_pin.sym} 4575 500 0 0 {name=l78 sel=true lab=VSS}
N 4550 700 4575 700 {}
C {lab_pin.sym} 4575 700 0 0 {name=l79 sel=true lab=VSS}
N 4720 100 4745 100 {}
C {lab_pin.sym} 4745 100 0 0 {name=l80 sel=true lab=VDD}
N 4720 300 4745 300 {}
C {lab_pin.sym} 4745 300 0 0 {name=l81 sel=true lab=VDD}
N 4890 100 4915 100 {}
C {lab_pin.sym} 4915 100 0 0 {name=l82 sel=true lab=VDD}
N 4890 300 4915 300 {}
C {lab_pin.sym} 4915 300 0 0 {name=l83 sel=true lab=VDD}
N 4890 500 4915 500 {}
C {lab_pin.sym} 4915 500 0 0 {name=l84 sel=true lab=VSS}
N 4890 700 4915 700 {}
C {lab_pin.sym} 4915 700 0 0 {name=l85 sel=true lab=VSS}
N 5060 100 5085 100 {}
C {lab_pin.sym} 5085 100 0 0 {name=l86 sel=true lab=VDD}
N 5060 300 5085 300 {}
C {lab_pin.sym} 5085 300 0 0 {name=l87 sel=true lab=VDD}
N 5060 500 5085 500 {}
C {lab_pin.sym} 5085 500 0 0 {name=l88 sel=true lab=VSS}
N 5060 700 5085 700 {}
C {lab_pin.sym} 5085 700 0 0 {name=l89 sel=true lab=VSS}
N 5230 100 5255 100 {}
C {lab_pin.sym} 5255 100 0 0 {name=l90 sel=true lab=VDD}
N 5230 300 5255 300 {}
C {lab_pin.sym} 5255 300 0 0 {name=l91 sel=true lab=VDD}
N 5230 500 5255 500 {}
C {lab_pin.sym} 5255 500 0 0 {name=l92 sel=true lab=VSS}
N 5230 700 5255 700 {}
C {lab_pin.sym} 5255 700 0 0 {name=l93 sel=true lab=VSS}
N 5400 100 5425 100 {}
C {lab_pin.sym} 5425 100 0 0 {name=l94 sel=true lab=VDD}
N 5400 300 5425 300 {}
C {lab_pin.sym} 5425 300 0 0 {name=l95 sel=true lab=VDD}
N 5400 500 5425 500 {}
C {lab_pin.sym} 5425 500 0 0 {name=l96 sel=true lab=VSS}
N 5400 700 5425 700 {}
C {lab_pin.sym} 5425 700 0 0 {name=l97 sel=true lab=VSS}
N 5720 100 5745 100 {}
C {lab_pin.sym} 5745 100 0 0 {name=l98 sel=true lab=VDD}
N 5720 300 5745 300 {}
C {lab_pin.sym} 5745 300 0 0 {name=l99 sel=true lab=VDD}
N 5720 500 5745 500 {}
C {lab_pin.sym} 5745 500 0 0 {name=l100 sel=true lab=VSS}
N 5720 700 5745 700 {}
C {lab_pin.sym} 5745 700 0 0 {name=l101 sel=true lab=VSS}
N 5890 100 5915 100 {}
C {lab_pin.sym} 5915 100 0 0 {name=l102 sel=true lab=VDD}
N 5890 300 5915 300 {}
C {lab_pin.sym} 5915 300 0 0 {name=l103 sel=true lab=VDD}
N 6060 100 6085 100 {}
C {lab_pin.sym} 6085 100 0 0 {name=l104 sel=true lab=VDD}
N 6060 300 6085 300 {}
C {lab_pin.sym} 6085 300 0 0 {name=l105 sel=true lab=VDD}
N 6060 500 6085 500 {}
C {lab_pin.sym} 6085 500 0 0 {name=l106 sel=true lab=VSS}
N 6060 700 6085 700 {}
C {lab_pin.sym} 6085 700 0 0 {name=l107 sel=true lab=VSS}
N 6230 100 6255 100 {}
C {lab_pin.sym} 6255 100 0 0 {name=l108 sel=true lab=VDD}
N 6230 300 6255 300 {}
C {lab_pin.sym} 6255 300 0 0 {name=l109 sel=true lab=VDD}
N 6230 500 6255 500 {}
C {lab_pin.sym} 6255 500 0 0 {name=l110 sel=true lab=VSS}
N 6230 700 6255 700 {}
C {lab_pin.sym} 6255 700 0 0 {name=l111 sel=true lab=VSS}
N 6400 100 6425 100 {}
C {lab_pin.sym} 6425 100 0 0 {name=l112 sel=true lab=VDD}
N 6400 300 6425 300 {}
C {lab_pin.sym} 6425 300 0 0 {name=l113 sel=true lab=VDD}
N 6400 500 6425 500 {}
C {lab_pin.sym} 6425 500 0 0 {name=l114 sel=true lab=VSS}
N 6400 700 6425 700 {}
C {lab_pin.sym} 6425 700 0 0 {name=l115 sel=true lab=VSS}
N 7910 2300 7935 2300 {}
C {lab_pin.sym} 7935 2300 0 0 {name=l143 sel=true lab=VSS}
N 7890 2500 7870 2500 {}
C {lab_pin.sym} 7870 2500 0 1 {name=l144 sel=true lab=VSS}
N -20 100 -40 100 {}
N 1000 100 980 100 {}
N 1320 100 1300 100 {}
N 1490 100 1470 100 {}
N 1830 100 1810 100 {}
N 2000 100 1980 100 {}
N -40 100 -40 136 {}
N 980 100 980 136 {}
N 1300 100 1300 136 {}
N 1470 100 1470 136 {}
N 1810 100 1810 136 {}
N 1980 100 1980 136 {}
N -40 136 980 136 {}
N 980 136 1300 136 {}
N 1300 136 1470 136 {}
N 1470 136 1810 136 {}
N 1810 136 1980 136 {}
N -40 136 5 136 {}
N 5 136 5 130 {}
N 5 130 20 130 {}
N 150 100 130 100 {}
N 320 100 300 100 {}
N 490 100 470 100 {}
N 130 100 130 144 {}
N 300 100 300 144 {}
N 470 100 470 144 {}
N 130 144 300 144 {}
N 300 144 470 144 {}
N 130 144 175 144 {}
N 175 144 175 130 {}
N 175 130 190 130 {}
N 660 100 640 100 {}
N 640 100 640 152 {}
N 640 152 685 152 {}
N 685 152 685 130 {}
N 685 130 700 130 {}
N 4510 100 4490 100 {}
N 4680 100 4660 100 {}
N 4850 100 4830 100 {}
N 5020 100 5000 100 {}
N 5190 100 5170 100 {}
N 5360 100 5340 100 {}
N 4490 100 4490 160 {}
N 4660 100 4660 160 {}
N 4830 100 4830 160 {}
N 5000 100 5000 160 {}
N 5170 100 5170 160 {}
N 5340 100 5340 160 {}
N 4490 160 4660 160 {}
N 4660 160 4830 160 {}
N 4830 160 5000 160 {}
N 5000 160 5170 160 {}
N 5170 160 5340 160 {}
N 4550 400 4550 433 {}
N 4550 433 4465 433 {}
N 4465 433 4465 160 {}
N 4465 160 4490 160 {}
N 5680 100 5660 100 {}
N 5850 100 5830 100 {}
N 6020 100 6000 100 {}
N 6190 100 6170 100 {}
N 6360 100 6340 100 {}
N 5660 100 5660 168 {}
N 5830 100 5830 168 {}
N 6000 100 6000 168 {}
N 6170 100 6170 168 {}
N 6340 100 6340 168 {}
N 5660 168 5830 168 {}
N 5830 168 6000 168 {}
N 6000 168 6170 168 {}
N 6170 168 6340 168 {}
N 5720 400 5720 437 {}
N 5720 437 5635 437 {}
N 5635 437 5635 168 {}
N 5635 168 5660 168 {}
N 320 300 300 300 {}
N 660 300 640 300 {}
N 300 300 300 336 {}
N 640 300 640 336 {}
N 300 336 640 336 {}
N 300 336 345 336 {}
N 345 336 345 270 {}
N 345 270 360 270 {}
N 490 300 470 300 {}
N 470 300 470 344 {}
N 470 344 515 344 {}
N 515 344 515 270 {}
N 515 270 530 270 {}
N 1000 300 980 300 {}
N 980 300 980 352 {}
N 1320 300 1300 300 {}
N 1490 300 1470 300 {}
N 1300 300 1300 360 {}
N 1470 300 1470 360 {}
N 1300 360 1470 360 {}
N 1300 360 1345 360 {}
N 1345 360 1345 270 {}
N 1345 270 1360 270 {}
N 1660 300 1640 300 {}
N 2170 300 2150 300 {}
N 1640 300 1640 368 {}
N 2150 300 2150 368 {}
N 1640 368 2150 368 {}
C {lab_pin.sym} 1608 368 0 1 {name=l145 sel=true lab=VSS}
N 1608 368 1640 368 {}
N 1830 300 1810 300 {}
N 2000 300 1980 300 {}
N 1810 300 1810 376 {}
N 1980 300 1980 376 {}
N 1810 376 1980 376 {}
N 1810 376 1855 376 {}
N 1855 376 1855 270 {}
N 1855 270 1870 270 {}
N 3510 300 3490 300 {}
N 3680 300 3660 300 {}
N 4020 300 4000 300 {}
N 3490 300 3490 384 {}
N 3660 300 3660 384 {}
N 4000 300 4000 384 {}
N 3490 384 3660 384 {}
N 3660 384 4000 384 {}
N 3490 384 3535 384 {}
N 3535 384 3535 330 {}
N 3535 330 3550 330 {}
N 4510 300 4490 300 {}
N 4680 300 4660 300 {}
N 4850 300 4830 300 {}
N 5020 300 5000 300 {}
N 5190 300 5170 300 {}
N 5680 300 5660 300 {}
N 5850 300 5830 300 {}
N 6020 300 6000 300 {}
N 6190 300 6170 300 {}
N 6360 300 6340 300 {}
N 4490 300 4490 392 {}
N 4660 300 4660 392 {}
N 4830 300 4830 392 {}
N 5000 300 5000 392 {}
N 5170 300 5170 392 {}
N 5660 300 5660 392 {}
N 5830 300 5830 392 {}
N 6000 300 6000 392 {}
N 6170 300 6170 392 {}
N 6340 300 6340 392 {}
N 4490 392 4660 392 {}
N 4660 392 4830 392 {}
N 4830 392 5000 392 {}
N 5000 392 5170 392 {}
N 5170 392 5660 392 {}
N 5660 392 5830 392 {}
N 5830 392 6000 392 {}
N 6000 392 6170 392 {}
N 6170 392 6340 392 {}
C {lab_pin.sym} 4458 392 0 1 {name=l146 sel=true lab=VCP}
N 4458 392 4490 392 {}
N 5360 300 5340 300 {}
C {lab_pin.sym} 5340 300 0 1 {name=l147 sel=true lab=VCP}
N 1320 500 1300 500 {}
N 810 500 810 536 {}
N 1300 500 1300 536 {}
N 810 536 1300 536 {}
N 1300 536 1345 536 {}
N 1345 536 1345 470 {}
N 1345 470 1360 470 {}
N 1490 500 1470 500 {}
N 2340 500 2320 500 {}
N 1470 500 1470 544 {}
N 2320 500 2320 544 {}
N 1470 544 2320 544 {}
N 1470 544 1515 544 {}
N 1515 544 1515 470 {}
N 1515 470 1530 470 {}
N 1660 500 1640 500 {}
N 2510 500 2490 500 {}
N 1640 500 1640 552 {}
N 2490 500 2490 552 {}
N 1640 552 2490 552 {}
N 1640 552 1685 552 {}
N 1685 552 1685 470 {}
N 1685 470 1700 470 {}
N 1830 500 1810 500 {}
N 1810 500 1810 560 {}
N 1810 560 1855 560 {}
N 1855 560 1855 470 {}
N 1855 470 1870 470 {}
N 2000 500 1980 500 {}
N 2680 500 2660 500 {}
N 2850 500 2830 500 {}
N 1980 500 1980 568 {}
N 2660 500 2660 568 {}
N 2830 500 2830 568 {}
N 1980 568 2660 568 {}
N 2660 568 2830 568 {}
N 1980 568 2025 568 {}
N 2025 568 2025 470 {}
N 2025 470 2040 470 {}
N 2170 500 2150 500 {}
N 3020 500 3000 500 {}
N 3190 500 3170 500 {}
N 2150 500 2150 576 {}
N 3000 500 3000 576 {}
N 3170 500 3170 576 {}
N 2150 576 3000 576 {}
N 3000 576 3170 576 {}
N 2150 576 2195 576 {}
N 2195 576 2195 470 {}
N 2195 470 2210 470 {}
N 3510 500 3490 500 {}
C {lab_pin.sym} 3490 500 0 1 {name=l148 sel=true lab=ITAIL}
N 3680 500 3660 500 {}
C {lab_pin.sym} 3660 500 0 1 {name=l149 sel=true lab=Z}
N 4020 500 4000 500 {}
C {lab_pin.sym} 4000 500 0 1 {name=l150 sel=true lab=VR}
N 4510 500 4490 500 {}
N 4850 500 4830 500 {}
N 5020 500 5000 500 {}
N 5190 500 5170 500 {}
N 5680 500 5660 500 {}
N 6020 500 6000 500 {}
N 6190 500 6170 500 {}
N 6360 500 6340 500 {}
N 4490 500 4490 584 {}
N 4830 500 4830 584 {}
N 5000 500 5000 584 {}
N 5170 500 5170 584 {}
N 5660 500 5660 584 {}
N 6000 500 6000 584 {}
N 6170 500 6170 584 {}
N 6340 500 6340 584 {}
N 4490 584 4660 584 {}
N 4660 584 4830 584 {}
N 4830 584 5000 584 {}
N 5000 584 5170 584 {}
N 5170 584 5660 584 {}
N 5660 584 5830 584 {}
N 5830 584 6000 584 {}
N 6000 584 6170 584 {}
N 6170 584 6340 584 {}
C {lab_pin.sym} 4458 584 0 1 {name=l151 sel=true lab=VCN}
N 4458 584 4490 584 {}
N 5360 500 5340 500 {}
C {lab_pin.sym} 5340 500 0 1 {name=l152 sel=true lab=VCN}
N 4190 700 4170 700 {}
N 4510 700 4490 700 {}
N 5680 700 5660 700 {}
N 4170 700 4170 736 {}
N 4490 700 4490 736 {}
N 5660 700 5660 736 {}
N 4170 736 4490 736 {}
N 4490 736 5660 736 {}
N 4170 736 4215 736 {}
N 4215 736 4215 670 {}
N 4215 670 4230 670 {}
N 4850 700 4830 700 {}
N 5020 700 5000 700 {}
N 5360 700 5340 700 {}
N 6360 700 6340 700 {}
N 4830 700 4830 744 {}
N 5000 700 5000 744 {}
N 5340 700 5340 744 {}
N 6340 700 6340 744 {}
N 4830 744 5000 744 {}
N 5000 744 5340 744 {}
N 5340 744 6340 744 {}
N 6400 400 6400 441 {}
N 6400 441 4805 441 {}
N 4805 441 4805 744 {}
N 4805 744 4830 744 {}
N 5190 700 5170 700 {}
N 6020 700 6000 700 {}
N 6190 700 6170 700 {}
N 5170 700 5170 752 {}
N 6000 700 6000 752 {}
N 6170 700 6170 752 {}
N 5170 752 5830 752 {}
N 5830 752 6000 752 {}
N 6000 752 6170 752 {}
N 5230 400 5230 445 {}
N 5230 445 5145 445 {}
N 5145 445 5145 752 {}
N 5145 752 5170 752 {}
N 6400 400 6400 449 {}
N 7870 2300 7850 2300 {}
C {lab_pin.sym} 7850 2300 0 1 {name=l156 sel=true lab=S}
C {iopin.sym} -400 -180 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -155 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -130 0 0 {name=p3 lab=P}
C {ipin.sym} -400 -105 0 0 {name=p4 lab=N}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=Z}
C {ipin.sym} -400 -55 0 0 {name=p6 lab=VR}
C {opin.sym} -400 -30 0 0 {name=p7 lab=OUTA}
C {opin.sym} -400 -5 0 0 {name=p8 lab=OUTB}
C {opin.sym} -400 20 0 0 {name=p9 lab=XP}
C {opin.sym} -400 45 0 0 {name=p10 lab=XN}
C {opin.sym} -400 70 0 0 {name=p11 lab=DP}
C {opin.sym} -400 95 0 0 {name=p12 lab=DM}
C {ipin.sym} -400 120 0 0 {name=p13 lab=IBP}
C {ipin.sym} -400 145 0 0 {name=p14 lab=IBQ}
C {ipin.sym} -400 170 0 0 {name=p15 lab=ITAIL}
C {ipin.sym} -400 195 0 0 {name=p16 lab=RUN}
C {iopin.sym} -400 220 0 0 {name=p17 lab=S}
C {sky130_fd_pr/nfet_01v8.sym} 4700 500 0 0 {name=Monc1
L=1
W=100
nf=10
mult=1
ad=29
pd=200.58
as=29
ps=200.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4700 700 0 0 {name=Mon1
L=2
W=100
nf=10
mult=1
ad=29
pd=200.58
as=29
ps=200.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {x5 of the other side, so even harmonics and common mode cancel at the pin} 4750 714 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 5870 500 0 0 {name=Monc2
L=1
W=100
nf=10
mult=1
ad=29
pd=200.58
as=29
ps=200.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 5870 700 0 0 {name=Mon2
L=2
W=100
nf=10
mult=1
ad=29
pd=200.58
as=29
ps=200.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {x5 of the other side} 5920 714 0 0 0.16 0.16 {}
N 4720 330 4720 470 {}
N 4720 530 4720 670 {}
N 4720 730 4720 3780 {}
N 4720 500 4745 500 {}
N 4720 700 4745 700 {}
N 4680 500 4660 500 {}
N 4660 500 4660 584 {}
N 4680 700 4660 700 {}
N 4660 700 4660 744 {}
N 4660 744 4805 744 {}
N 5890 330 5890 470 {}
N 5890 530 5890 670 {}
N 5890 730 5890 3780 {}
N 5890 500 5915 500 {}
N 5890 700 5915 700 {}
N 5850 500 5830 500 {}
N 5830 500 5830 584 {}
N 5850 700 5830 700 {}
N 5830 700 5830 752 {}
C {lab_pin.sym} 4745 500 0 0 {name=l300 sel=true lab=VSS}
C {lab_pin.sym} 4745 700 0 0 {name=l301 sel=true lab=VSS}
C {lab_pin.sym} 5915 500 0 0 {name=l302 sel=true lab=VSS}
C {lab_pin.sym} 5915 700 0 0 {name=l303 sel=true lab=VSS}
N 6340 168 6510 168 {}
N 6530 100 6510 100 {}
N 6510 100 6510 168 {}
N 6170 752 6510 752 {}
N 6530 700 6510 700 {}
N 6510 700 6510 752 {}
C {lab_pin.sym} 980 352 0 0 {name=l400 sel=true lab=VSS}
N 1040 270 1040 300 {}
C {lab_pin.sym} 810 500 0 1 {name=l401 sel=true lab=IQ}
C {sky130_fd_pr/cap_mim_m3_1.sym} 8420 2500 0 0 {name=Ccs3 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 8420 2470 0 0 {name=l501 sel=true lab=S}
N 8420 2530 8420 3780 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 8590 2500 0 0 {name=Ccs4 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 8590 2470 0 0 {name=l502 sel=true lab=S}
N 8590 2530 8590 3780 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 8760 2500 0 0 {name=Ccs5 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 8760 2470 0 0 {name=l503 sel=true lab=S}
N 8760 2530 8760 3780 {}
N 8250 3780 8420 3780 {}
N 8420 3780 8590 3780 {}
N 8590 3780 8760 3780 {}
C {sky130_fd_pr/nfet_01v8.sym} 4380 900 0 0 {name=Mst1
L=1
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
T {Iq/2 standing: the bank pole follows IB1} 4430 914 0 0 0.16 0.16 {}
N 4400 617 4400 870 {}
N 4400 930 4400 3780 {}
N 4360 900 4340 900 {}
C {lab_pin.sym} 4340 900 0 1 {name=l504 sel=true lab=IQ}
N 4400 900 4425 900 {}
C {lab_pin.sym} 4425 900 0 0 {name=l505 sel=true lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5550 900 0 0 {name=Mst2
L=1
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
T {as mst1} 5600 914 0 0 0.16 0.16 {}
N 5570 629 5570 870 {}
N 5570 930 5570 3780 {}
N 5530 900 5510 900 {}
C {lab_pin.sym} 5510 900 0 1 {name=l506 sel=true lab=IQ}
N 5570 900 5595 900 {}
C {lab_pin.sym} 5595 900 0 0 {name=l507 sel=true lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 8930 100 0 0 {name=Mrs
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
T {IBQ copy, four times the shift current} 8980 114 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 8930 300 0 0 {name=Mrc
L=2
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
model=nfet_01v8
spiceprefix=X
}
T {4x mcorr} 8980 314 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 8950 500 0 0 {name=Rrr
L=110
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {rrd/4} 9000 514 0 0 0.16 0.16 {}
N 8950 20 8950 70 {}
N 8760 20 8950 20 {}
N 8950 130 8950 200 {}
N 8950 200 8950 270 {}
N 8910 300 8910 200 {}
N 8910 200 8950 200 {}
N 8950 330 8950 470 {}
N 8950 530 8950 3780 {}
N 8760 3780 8950 3780 {}
N 8950 100 8975 100 {}
C {lab_pin.sym} 8975 100 0 0 {name=l508 sel=true lab=VDD}
N 8910 100 8890 100 {}
C {lab_pin.sym} 8890 100 0 1 {name=l509 sel=true lab=IBQ}
N 8950 300 8975 300 {}
C {lab_pin.sym} 8975 300 0 0 {name=l510 sel=true lab=VSS}
N 8930 500 8910 500 {}
C {lab_pin.sym} 8910 500 0 1 {name=l511 sel=true lab=VSS}
N 7060 20 8760 20 {}
C {sky130_fd_pr/pfet_01v8.sym} 9100 200 0 0 {name=Mswp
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
T {transmission gate: s held at the replica while RUN is low} 9150 214 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 9100 400 0 0 {name=Mswn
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
N 8950 200 9040 200 {}
N 9040 170 9040 200 {}
N 9040 200 9040 430 {}
N 9040 170 9120 170 {}
N 9040 430 9120 430 {}
N 9120 230 9120 300 {}
N 9120 300 9120 370 {}
N 9120 300 9160 300 {}
C {lab_pin.sym} 9160 300 0 0 {name=l512 sel=true lab=S}
N 9080 200 9065 200 {}
C {lab_pin.sym} 9065 200 0 1 {name=l513 sel=true lab=RUN}
N 9120 200 9145 200 {}
C {lab_pin.sym} 9145 200 0 0 {name=l514 sel=true lab=VDD}
N 9120 400 9145 400 {}
C {lab_pin.sym} 9145 400 0 0 {name=l515 sel=true lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 9270 500 0 0 {name=Mip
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
T {L = 0.35: low leakage at ff} 9320 514 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 9270 600 0 0 {name=Min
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
N 9290 470 9315 470 {}
C {lab_pin.sym} 9315 470 0 0 {name=l516 sel=true lab=VDD}
N 9290 500 9315 500 {}
C {lab_pin.sym} 9315 500 0 0 {name=l517 sel=true lab=VDD}
N 9290 630 9315 630 {}
C {lab_pin.sym} 9315 630 0 0 {name=l518 sel=true lab=VSS}
N 9290 600 9315 600 {}
C {lab_pin.sym} 9315 600 0 0 {name=l519 sel=true lab=VSS}
N 9290 530 9290 550 {}
N 9290 550 9290 570 {}
N 9290 550 9350 550 {}
N 9350 550 9350 680 {}
N 9350 680 9060 680 {}
N 9060 680 9060 400 {}
N 9060 400 9080 400 {}
N 9250 500 9250 550 {}
N 9250 550 9250 600 {}
N 9250 550 9230 550 {}
C {lab_pin.sym} 9230 550 0 1 {name=l520 sel=true lab=RUN}
N 870 20 1040 20 {}
N 870 3780 1360 3780 {}
