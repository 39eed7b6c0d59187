v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 0 80 0 {}
L 4 -80 340 80 340 {}
L 4 -80 0 -80 340 {}
L 4 80 0 80 340 {}
T {@symname} -60 -24 0 0 0.3 0.3 {}
T {@name} -60 344 0 0 0.25 0.25 {}
B 5 77.5 17.5 82.5 22.5 {name=VDD dir=inout}
T {VDD} 74 14 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=VSS dir=inout}
T {VSS} 74 34 0 1 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=P dir=in}
T {P} -74 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=N dir=in}
T {N} -74 34 0 0 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=Z dir=inout}
T {Z} 74 54 0 1 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=VR dir=in}
T {VR} -74 54 0 0 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=OUTA dir=out}
T {OUTA} 74 74 0 1 0.15 0.15 {}
B 5 77.5 97.5 82.5 102.5 {name=OUTB dir=out}
T {OUTB} 74 94 0 1 0.15 0.15 {}
B 5 77.5 117.5 82.5 122.5 {name=XP dir=out}
T {XP} 74 114 0 1 0.15 0.15 {}
B 5 77.5 137.5 82.5 142.5 {name=XN dir=out}
T {XN} 74 134 0 1 0.15 0.15 {}
B 5 77.5 157.5 82.5 162.5 {name=DP dir=out}
T {DP} 74 154 0 1 0.15 0.15 {}
B 5 77.5 177.5 82.5 182.5 {name=DM dir=out}
T {DM} 74 174 0 1 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=IBP dir=in}
T {IBP} -74 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=IBQ dir=in}
T {IBQ} -74 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=ITAIL dir=in}
T {ITAIL} -74 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=RUN dir=in}
T {RUN} -74 134 0 0 0.15 0.15 {}
B 5 77.5 197.5 82.5 202.5 {name=S dir=inout}
T {S} 74 194 0 1 0.15 0.15 {}
