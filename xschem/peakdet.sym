v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -130 -20 130 -20 130 360 -130 360 -130 -20 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=VDD dir=inout}
L 4 -150 0 -130 0 {}
T {VDD} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=VSS dir=inout}
L 4 -150 20 -130 20 {}
T {VSS} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=IREF dir=inout}
L 4 -150 40 -130 40 {}
T {IREF} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=D0 dir=inout}
L 4 -150 60 -130 60 {}
T {D0} -125 56 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=D90 dir=inout}
L 4 -150 80 -130 80 {}
T {D90} -125 76 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=D180 dir=inout}
L 4 -150 100 -130 100 {}
T {D180} -125 96 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=D270 dir=inout}
L 4 -150 120 -130 120 {}
T {D270} -125 116 0 0 0.2 0.2 {}
B 5 -152.5 137.5 -147.5 142.5 {name=PD dir=in}
L 4 -150 140 -130 140 {}
T {PD} -125 136 0 0 0.2 0.2 {}
B 5 -152.5 157.5 -147.5 162.5 {name=HOLD dir=in}
L 4 -150 160 -130 160 {}
T {HOLD} -125 156 0 0 0.2 0.2 {}
B 5 147.5 177.5 152.5 182.5 {name=H0 dir=out}
L 4 130 180 150 180 {}
T {H0} 125 176 0 1 0.2 0.2 {}
B 5 147.5 197.5 152.5 202.5 {name=H90 dir=out}
L 4 130 200 150 200 {}
T {H90} 125 196 0 1 0.2 0.2 {}
B 5 147.5 217.5 152.5 222.5 {name=H180 dir=out}
L 4 130 220 150 220 {}
T {H180} 125 216 0 1 0.2 0.2 {}
B 5 147.5 237.5 152.5 242.5 {name=H270 dir=out}
L 4 130 240 150 240 {}
T {H270} 125 236 0 1 0.2 0.2 {}
B 5 147.5 257.5 152.5 262.5 {name=HREF dir=out}
L 4 130 260 150 260 {}
T {HREF} 125 256 0 1 0.2 0.2 {}
B 5 147.5 277.5 152.5 282.5 {name=HLO dir=out}
L 4 130 280 150 280 {}
T {HLO} 125 276 0 1 0.2 0.2 {}
B 5 147.5 297.5 152.5 302.5 {name=HHI dir=out}
L 4 130 300 150 300 {}
T {HHI} 125 296 0 1 0.2 0.2 {}
B 5 147.5 317.5 152.5 322.5 {name=VBP dir=out}
L 4 130 320 150 320 {}
T {VBP} 125 316 0 1 0.2 0.2 {}
T {@symname} -40 340 0 0 0.3 0.3 {}
T {@name} -40 -40 0 0 0.3 0.3 {}
