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
L 4 -80 120 80 120 {}
L 4 -80 0 -80 120 {}
L 4 80 0 80 120 {}
T {@symname} -60 -24 0 0 0.3 0.3 {}
T {@name} -60 124 0 0 0.25 0.25 {}
B 5 77.5 17.5 82.5 22.5 {name=VDD dir=inout}
T {VDD} 74 14 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=VSS dir=inout}
T {VSS} 74 34 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=Z dir=inout}
T {Z} 74 54 0 1 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=VR dir=inout}
T {VR} 74 74 0 1 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=IBR dir=in}
T {IBR} -74 14 0 0 0.15 0.15 {}
