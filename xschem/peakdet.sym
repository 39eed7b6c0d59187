v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -130 -20 130 -20 130 160 -130 160 -130 -20 {}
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
B 5 147.5 -2.5 152.5 2.5 {name=ERR dir=inout}
L 4 130 0 150 0 {}
T {ERR} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=LOW dir=inout}
L 4 130 20 150 20 {}
T {LOW} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=HIGH dir=inout}
L 4 130 40 150 40 {}
T {HIGH} 125 36 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=VBP dir=out}
L 4 130 60 150 60 {}
T {VBP} 125 56 0 1 0.2 0.2 {}
T {@symname} -40 120 0 0 0.3 0.3 {}
T {@name} 135 -35 0 0 0.2 0.2 {}
