v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -20 130 -20 {}
L 4 -130 80 130 80 {}
L 4 -130 -20 -130 80 {}
L 4 130 -20 130 80 {}
L 4 -150 0 -130 0 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=VCP dir=inout}
T {VCP} -125 -4 0 0 0.2 0.2 {}
L 4 130 0 150 0 {}
B 5 147.5 -2.5 152.5 2.5 {name=VC dir=inout}
T {VC} 125 -4 0 1 0.2 0.2 {}
L 4 -150 20 -130 20 {}
B 5 -152.5 17.5 -147.5 22.5 {name=HOLD dir=in}
T {HOLD} -125 16 0 0 0.2 0.2 {}
L 4 -150 40 -130 40 {}
B 5 -152.5 37.5 -147.5 42.5 {name=EN dir=in}
T {EN} -125 36 0 0 0.2 0.2 {}
L 4 130 20 150 20 {}
B 5 147.5 17.5 152.5 22.5 {name=VDD dir=inout}
T {VDD} 125 16 0 1 0.2 0.2 {}
L 4 130 40 150 40 {}
B 5 147.5 37.5 152.5 42.5 {name=VSS dir=inout}
T {VSS} 125 36 0 1 0.2 0.2 {}
T {@symname} -60 40 0 0 0.3 0.3 {}
T {@name} 135 -35 0 0 0.2 0.2 {}
