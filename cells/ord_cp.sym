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
L 4 -130 260 130 260 {}
L 4 -130 -20 -130 260 {}
L 4 130 -20 130 260 {}
L 4 -150 0 -130 0 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=UP dir=in}
T {UP} -125 -4 0 0 0.2 0.2 {}
L 4 -150 20 -130 20 {}
B 5 -152.5 17.5 -147.5 22.5 {name=UP_B dir=in}
T {UP_B} -125 16 0 0 0.2 0.2 {}
L 4 -150 40 -130 40 {}
B 5 -152.5 37.5 -147.5 42.5 {name=DN dir=in}
T {DN} -125 36 0 0 0.2 0.2 {}
L 4 -150 60 -130 60 {}
B 5 -152.5 57.5 -147.5 62.5 {name=DN_B dir=in}
T {DN_B} -125 56 0 0 0.2 0.2 {}
L 4 130 0 150 0 {}
B 5 147.5 -2.5 152.5 2.5 {name=OUT dir=inout}
T {OUT} 125 -4 0 1 0.2 0.2 {}
L 4 -150 80 -130 80 {}
B 5 -152.5 77.5 -147.5 82.5 {name=EN dir=in}
T {EN} -125 76 0 0 0.2 0.2 {}
L 4 -150 100 -130 100 {}
B 5 -152.5 97.5 -147.5 102.5 {name=VN dir=in}
T {VN} -125 96 0 0 0.2 0.2 {}
L 4 -150 120 -130 120 {}
B 5 -152.5 117.5 -147.5 122.5 {name=VP dir=in}
T {VP} -125 116 0 0 0.2 0.2 {}
L 4 -150 140 -130 140 {}
B 5 -152.5 137.5 -147.5 142.5 {name=IP0 dir=in}
T {IP0} -125 136 0 0 0.2 0.2 {}
L 4 -150 160 -130 160 {}
B 5 -152.5 157.5 -147.5 162.5 {name=IP1 dir=in}
T {IP1} -125 156 0 0 0.2 0.2 {}
L 4 -150 180 -130 180 {}
B 5 -152.5 177.5 -147.5 182.5 {name=IP2 dir=in}
T {IP2} -125 176 0 0 0.2 0.2 {}
L 4 -150 200 -130 200 {}
B 5 -152.5 197.5 -147.5 202.5 {name=IP3 dir=in}
T {IP3} -125 196 0 0 0.2 0.2 {}
L 4 -150 220 -130 220 {}
B 5 -152.5 217.5 -147.5 222.5 {name=IP4 dir=in}
T {IP4} -125 216 0 0 0.2 0.2 {}
L 4 130 20 150 20 {}
B 5 147.5 17.5 152.5 22.5 {name=VBNC dir=out}
T {VBNC} 125 16 0 1 0.2 0.2 {}
L 4 130 40 150 40 {}
B 5 147.5 37.5 152.5 42.5 {name=VBPC dir=out}
T {VBPC} 125 36 0 1 0.2 0.2 {}
L 4 130 60 150 60 {}
B 5 147.5 57.5 152.5 62.5 {name=VBN dir=in}
T {VBN} 125 56 0 1 0.2 0.2 {}
L 4 130 80 150 80 {}
B 5 147.5 77.5 152.5 82.5 {name=VDD dir=inout}
T {VDD} 125 76 0 1 0.2 0.2 {}
L 4 130 100 150 100 {}
B 5 147.5 97.5 152.5 102.5 {name=VSS dir=inout}
T {VSS} 125 96 0 1 0.2 0.2 {}
T {@symname} -60 120 0 0 0.3 0.3 {}
T {@name} 135 -35 0 0 0.2 0.2 {}
