v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -130 -20 130 -20 130 220 -130 220 -130 -20 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=VDD dir=inout}
L 4 -150 0 -130 0 {}
T {VDD} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=VSS dir=inout}
L 4 -150 20 -130 20 {}
T {VSS} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=IB1 dir=inout}
L 4 -150 40 -130 40 {}
T {IB1} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=IB2 dir=inout}
L 4 -150 60 -130 60 {}
T {IB2} -125 56 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=ENA dir=in}
L 4 -150 80 -130 80 {}
T {ENA} -125 76 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=ENB dir=in}
L 4 -150 100 -130 100 {}
T {ENB} -125 96 0 0 0.2 0.2 {}
B 5 147.5 117.5 152.5 122.5 {name=IBP1 dir=out}
L 4 130 120 150 120 {}
T {IBP1} 125 116 0 1 0.2 0.2 {}
B 5 147.5 137.5 152.5 142.5 {name=IBP2 dir=out}
L 4 130 140 150 140 {}
T {IBP2} 125 136 0 1 0.2 0.2 {}
B 5 147.5 157.5 152.5 162.5 {name=IBQ1 dir=out}
L 4 130 160 150 160 {}
T {IBQ1} 125 156 0 1 0.2 0.2 {}
B 5 147.5 177.5 152.5 182.5 {name=IBQ2 dir=out}
L 4 130 180 150 180 {}
T {IBQ2} 125 176 0 1 0.2 0.2 {}
B 5 147.5 197.5 152.5 202.5 {name=IBR1 dir=out}
L 4 130 200 150 200 {}
T {IBR1} 125 196 0 1 0.2 0.2 {}
B 5 147.5 217.5 152.5 222.5 {name=IBR2 dir=out}
L 4 130 220 150 220 {}
T {IBR2} 125 216 0 1 0.2 0.2 {}
B 5 147.5 237.5 152.5 242.5 {name=ITL1 dir=out}
L 4 130 240 150 240 {}
T {ITL1} 125 236 0 1 0.2 0.2 {}
B 5 147.5 257.5 152.5 262.5 {name=ITL2 dir=out}
L 4 130 260 150 260 {}
T {ITL2} 125 256 0 1 0.2 0.2 {}
B 5 147.5 277.5 152.5 282.5 {name=IREF dir=out}
L 4 130 280 150 280 {}
T {IREF} 125 276 0 1 0.2 0.2 {}
B 5 147.5 297.5 152.5 302.5 {name=IBN dir=out}
L 4 130 300 150 300 {}
T {IBN} 125 296 0 1 0.2 0.2 {}
T {@symname} -40 200 0 0 0.3 0.3 {}
T {@name} -40 -40 0 0 0.3 0.3 {}
