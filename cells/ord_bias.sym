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
L 4 -130 140 130 140 {}
L 4 -130 -20 -130 140 {}
L 4 130 -20 130 140 {}
L 4 -150 0 -130 0 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=EN dir=in}
T {EN} -125 -4 0 0 0.2 0.2 {}
L 4 130 0 150 0 {}
B 5 147.5 -2.5 152.5 2.5 {name=VBN dir=out}
T {VBN} 125 -4 0 1 0.2 0.2 {}
L 4 130 20 150 20 {}
B 5 147.5 17.5 152.5 22.5 {name=VBNC dir=out}
T {VBNC} 125 16 0 1 0.2 0.2 {}
L 4 130 40 150 40 {}
B 5 147.5 37.5 152.5 42.5 {name=VBP dir=out}
T {VBP} 125 36 0 1 0.2 0.2 {}
L 4 130 60 150 60 {}
B 5 147.5 57.5 152.5 62.5 {name=VBPC dir=out}
T {VBPC} 125 56 0 1 0.2 0.2 {}
L 4 130 80 150 80 {}
B 5 147.5 77.5 152.5 82.5 {name=VDD dir=inout}
T {VDD} 125 76 0 1 0.2 0.2 {}
L 4 130 100 150 100 {}
B 5 147.5 97.5 152.5 102.5 {name=VSS dir=inout}
T {VSS} 125 96 0 1 0.2 0.2 {}
T {@symname} -60 60 0 0 0.3 0.3 {}
T {@name} 135 -35 0 0 0.2 0.2 {}
