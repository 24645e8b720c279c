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
Topology: IN -> inverter MN1/MP1 -> X; X carries what each X of ord_tmux5 (in bit slices) carries: the junctions of
one transmission-gate pair, held off (MNT gate at VSS, MPT gate at VDD, far sides on VDD, so that with the taps
parked low neither has a voltage across it in standby), the gates of three window-gate input pairs (MNW1-3,
MPW1-3) and of one MC-gate input pair (MNC, MPC), source and drain on their own supply, and the same wire (CW_X
18 fF: ord_tmux5's 6 fF inside a slice and two 6 fF runs to the neighbouring slices; drawn, the dummy's X gets a
route of that length).
Why the output is loaded: the tap sees the inverter's gate, whose gate-drain part is multiplied while X swings
against IN (Miller), and how long that lasts is X's edge, set by X's load; an inverter with its output open
would present less than the real input. Against ord_tmux5's real input, differences that remain: the window
gates' sources sit inside their stacks there and on the supply here; on the tap that the mux passes, X also
carries M through the gate (T2 .. T5 stand for taps the mux does not pass).
Sizes (L = 0.15 throughout, the mux's own; if the mux's input inverter or its X load changes, this cell follows):
MN1 W = 2.6, MP1 W = 2.0: ord_tmux5's input inverter (MNIk/MPIk), 4.6 um of gate on the tap.
MNT W = 2.0, MPT W = 1.5: ord_tmux5's transmission-gate pair (MNTk/MPTk), off.
MNW1-3 W = 1.0, MPW1-3 W = 0.84: ord_tmux5's window-gate inputs (MNWk*/MPWk*), three on each X.
MNC W = 2.0, MPC W = 2.6: ord_tmux5's MCK-gate input (MNMC1/2, MPMC1/2, and its balance pairs), one on each X.
CW_X 18 fF: the mux's CW_Xk plus two CW_Xk_j runs (met1 at 0.085 fF/um).
Figures of blk_ord_tload (signoff sim signoff/ordith.toml blk_ord_tload --corner C, schematic netlists,
2026-12-21): T0 to TB (the stage that drives the loaded tap and the next one), band 00, VC = 0.9 V, with
ord_tmux5's T7 input on the tap, with this cell, and with neither, rising / falling:
  ss: 319.54 / 318.98 ps (mux), 319.54 / 318.98 (ord_tload), 296.41 / 297.55 (none): ord_tload minus mux -0.006 /
      -0.001 ps; parked current 0.16 nA (IN low), 14.1 nA (IN high).
  tt: 255.93 / 249.67, 255.93 / 249.67, 236.47 / 231.98: -0.002 / -0.001 ps.
  ff: 201.37 / 194.88, 201.37 / 194.88, 185.66 / 179.86: 0.000 / -0.001 ps.
The mux input now costs the two stages 23.1 ps at ss (297.7 against 287.6 with the former one-level mux's input,
10.1 ps): the heavier inverter and its 18 fF of X wire.
Standby: static CMOS. The taps park low, so X is high and the cell draws leakage only (0.16 nA at ss).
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
W=0.84
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.3452
nrs=0.3452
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
W=0.84
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.3452
nrs=0.3452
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
W=0.84
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.3452
nrs=0.3452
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
C {lab_pin.sym} 820 270 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 330 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 300 0 0 {name=l43 sig_type=std_logic lab=X}
C {lab_pin.sym} 820 300 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MPC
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
