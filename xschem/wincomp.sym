v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -130 -20 130 -20 130 240 -130 240 -130 -20 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=VDD dir=inout}
L 4 -150 0 -130 0 {}
T {VDD} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=VSS dir=inout}
L 4 -150 20 -130 20 {}
T {VSS} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=VBP dir=in}
L 4 -150 40 -130 40 {}
T {VBP} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=PD dir=in}
L 4 -150 60 -130 60 {}
T {PD} -125 56 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=H0 dir=in}
L 4 -150 80 -130 80 {}
T {H0} -125 76 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=H90 dir=in}
L 4 -150 100 -130 100 {}
T {H90} -125 96 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=H180 dir=in}
L 4 -150 120 -130 120 {}
T {H180} -125 116 0 0 0.2 0.2 {}
B 5 -152.5 137.5 -147.5 142.5 {name=H270 dir=in}
L 4 -150 140 -130 140 {}
T {H270} -125 136 0 0 0.2 0.2 {}
B 5 -152.5 157.5 -147.5 162.5 {name=HLO dir=in}
L 4 -150 160 -130 160 {}
T {HLO} -125 156 0 0 0.2 0.2 {}
B 5 -152.5 177.5 -147.5 182.5 {name=HHI dir=in}
L 4 -150 180 -130 180 {}
T {HHI} -125 176 0 0 0.2 0.2 {}
B 5 147.5 197.5 152.5 202.5 {name=AMP_OK dir=out}
L 4 130 200 150 200 {}
T {AMP_OK} 125 196 0 1 0.2 0.2 {}
T {@symname} -40 220 0 0 0.3 0.3 {}
T {@name} -40 -40 0 0 0.3 0.3 {}
