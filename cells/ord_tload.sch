v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -2000 0 0 {name=p1 lab=IN}
C {iopin.sym} -600 -1960 0 0 {name=p2 lab=VDD}
C {iopin.sym} -600 -1920 0 0 {name=p3 lab=VSS}
T {ord_tload: a dummy mux input, the load that ord_line hangs on the taps T2 .. T5 so that every tap carries one mux
input as T1 (ord_dmux2) and T6 .. T10 (ord_tmux5) do. It switches nothing downstream.
Topology: IN -> inverter MN1/MP1 -> X; X carries what each X carries in ord_tmux5: the junctions of one
transmission-gate pair, held off (MNT gate at VSS, MPT gate at VDD, far sides on VDD), the gates of three
window-gate input pairs (MNW1-3, MPW1-3) and of one MC-gate input pair (MNC, MPC), source and drain on their own
supply, and the same wire (CW_X 18 fF: ord_tmux5's 6 fF inside a slice and two 6 fF runs).
(First sizes, following ord_tmux5's first sizes; figures follow.)
Junction areas: one finger, ad = as = 0.29*W, pd = ps = 2*(W + 0.29).} -3000 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1
L=0.15
W=2.6
nf=1
ad=0.754
as=0.754
pd=5.78
ps=5.78
nrd=0.1115
nrs=0.1115
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP1
L=0.15
W=2
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 30 0 0 {name=l5 sig_type=std_logic lab=X}
C {lab_pin.sym} 420 -30 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l7 sig_type=std_logic lab=IN}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNT
L=0.15
W=2
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 30 0 0 {name=l10 sig_type=std_logic lab=X}
C {lab_pin.sym} 780 0 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPT
L=0.15
W=1.5
nf=1
ad=0.435
as=0.435
pd=3.58
ps=3.58
nrd=0.1933
nrs=0.1933
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 30 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -30 0 0 {name=l14 sig_type=std_logic lab=X}
C {lab_pin.sym} 1180 0 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MNW1
L=0.15
W=1
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 30 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=l19 sig_type=std_logic lab=X}
C {lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MPW1
L=0.15
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 30 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 -30 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l23 sig_type=std_logic lab=X}
C {lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MNW2
L=0.15
W=1
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2420 -30 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 30 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2380 0 0 0 {name=l27 sig_type=std_logic lab=X}
C {lab_pin.sym} 2420 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MPW2
L=0.15
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 30 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 -30 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2780 0 0 0 {name=l31 sig_type=std_logic lab=X}
C {lab_pin.sym} 2820 0 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNW3
L=0.15
W=1
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 270 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 330 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=l35 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 300 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MPW3
L=0.15
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905
nrs=0.6905
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 330 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 270 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 300 0 0 {name=l39 sig_type=std_logic lab=X}
C {lab_pin.sym} 420 300 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MNC
L=0.15
W=0.65
nf=1
ad=0.1885
as=0.1885
pd=1.88
ps=1.88
nrd=0.4462
nrs=0.4462
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 270 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 330 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 300 0 0 {name=l43 sig_type=std_logic lab=X}
C {lab_pin.sym} 820 300 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MPC
L=0.15
W=1.3
nf=1
ad=0.377
as=0.377
pd=3.18
ps=3.18
nrd=0.2231
nrs=0.2231
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 330 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 270 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 300 0 0 {name=l47 sig_type=std_logic lab=X}
C {lab_pin.sym} 1220 300 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {capa.sym} 1600 300 0 0 {name=CW_X
m=1
value=18f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1600 270 0 0 {name=l49 sig_type=std_logic lab=X}
C {lab_pin.sym} 1600 330 0 0 {name=l50 sig_type=std_logic lab=VSS}
