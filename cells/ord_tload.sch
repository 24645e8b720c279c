v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -1000 0 0 {name=p1 lab=IN}
C {iopin.sym} -600 -960 0 0 {name=p2 lab=VDD}
C {iopin.sym} -600 -920 0 0 {name=p3 lab=VSS}
T {ord_tload: a dummy mux input, the load that ord_line hangs on the taps T2 .. T5 so that every tap carries one mux
input as T1 (ord_dmux2) and T6 .. T10 (ord_tmux5) do. It switches nothing downstream.
Topology: IN -> inverter MN1/MP1 -> X; X carries what X7 carries in ord_tmux5 (a tap with two window-gate inputs
and no balancing gate): the drain junctions of one of the mux's transmission-gate pairs, held off (MNT gate at VSS,
MPT gate at VDD), the gates of two window-gate pairs (MNW, MPW: two fingers each, source and drain on their own
supply, as ord_tmux5's own balancing gates MNXD6/MPXD6 are) and the same 1.3 fF wire estimate (CW_X).
Why the output is loaded: the tap sees the inverter's gate, whose gate-drain part is multiplied while X swings
against IN (Miller), and how long that lasts is X's edge, set by X's load; an inverter with its output open
would present less than the real input. Against ord_tmux5's real input, differences that remain: the window
gates' sources sit inside their stacks there and on the supply here (their gate charge differs only while the
stack's inner node moves); the tree gate's far side is node A there and VDD here (it does not load X); on the
tap that the mux passes, X also carries A, M and the next gates (T2 .. T5 stand for taps the mux does not pass).
Sizes (L = 0.15 throughout, the mux's own):
MN1 W = 1.0, MP1 W = 0.95: ord_tmux5's input inverter (MNI6-10/MPI6-10, NMOS-heavier since the mux has one
  transmission-gate level), 1.95 um of gate on the tap. If that inverter or the load on its X changes in
  ord_tmux5, this cell follows it.
MNT W = 0.84, MPT W = 0.42: ord_tmux5's transmission-gate pair on X7 (MNT7/MPT7), off; their far sides on VDD, so
  that with the taps parked low (X high) neither has a voltage across it in standby.
MNW W = 2.6 (two fingers of 1.3), MPW W = 1.68 (two fingers of 0.84): the gates of ord_tmux5's two window-gate
  pairs on X7 (MNW0A1/MPW0A1 and MNW1B2/MPW1B2: NMOS 1.3, PMOS 0.84 each). Drawn as two two-finger devices of
  0.65 a finger in parallel (layout/ord_line.tcl), the same gate area.
CW_X 1.3 fF: ord_tmux5's CW_X7 (15 um of met1 at 0.085 fF/um); drawn, the dummy's X gets the same route.
Figures of blk_ord_tload with the one-level ord_tmux5 (signoff sim, ss, schematic netlists, 2026-12-20): mux
-0.10 / -0.02 ps against ord_tload (297.42 / 297.55 ps with the mux's T7 input, 297.32 / 297.52 with this cell,
287.26 / 288.37 with neither, rising / falling); parked 0.05 nA (IN low), 6.0 nA (IN high). Not rerun at tt and ff.
The figures below are of the cell's first sizes against the former two-level mux (the same deck and date): T0 to TB
(the stage that drives the loaded tap and the next one), band 00, VC = 0.9 V, with ord_tmux5's T7 input on the
tap, with this cell, and with neither, rising / falling:
  ss: 297.70 / 296.47 ps (mux), 297.66 / 296.43 (ord_tload), 287.58 / 287.79 (none): ord_tload minus mux -0.04 /
      -0.04 ps; parked current 0.04 nA (IN low), 11.1 nA (IN high).
  tt: 236.96 / 231.15, 237.00 / 231.18, 228.53 / 224.12: +0.04 / +0.03 ps; 0.006 nA, 0.59 nA.
  ff: 185.56 / 179.07, 185.59 / 179.09, 178.73 / 173.15: +0.04 / +0.02 ps; 0.006 nA, 0.10 nA.
In the line bench at ss (signoff sim, schematic netlists, 2026-12-20), band 00 at the fast end, the two-stage
segments read 287.7 (T0 to T2), 302.0 (T2 to T4: both taps on this cell), 302.1, 302.2 (T6 to T8: both on
ord_tmux5) and 302.5 ps (T8 to T10).
The former dummy, an ord_ibuf copy with its output open, loaded a tap within 0.1 ps of the mux input too (a
trial at ss and tt, 2026-12-20), but tied the input stage's sizes to the mux inputs'.
Standby: static CMOS. The taps park low, so X is high and the cell draws leakage only (0.04 nA at ss).
Junction areas: one finger, ad = as = 0.29*W, pd = ps = 2*(W + 0.29); MNW and MPW with two fingers,
ad = W/2*0.29 (one shared diffusion), as = 2*W/2*0.29, perimeters likewise.} -3000 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1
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
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP1
L=0.15
W=0.95
nf=1
ad=0.2755
as=0.2755
pd=2.48
ps=2.48
nrd=0.305263
nrs=0.305263
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 30 0 0 {name=l5 sig_type=std_logic lab=X}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 420 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNT
L=0.15
W=0.84
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.345238
nrs=0.345238
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=X}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPT
L=0.15
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.690476
nrs=0.690476
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 30 0 0 {name=l13 sig_type=std_logic lab=X}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MNW
L=0.15
W=2.6
nf=2
ad=0.377
as=0.754
pd=3.18
ps=6.36
nrd=0.111538
nrs=0.111538
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=X}
C {lab_pin.sym} 1620 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MPW
L=0.15
W=1.68
nf=2
ad=0.2436
as=0.4872
pd=2.26
ps=4.52
nrd=0.172619
nrs=0.172619
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 30 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {capa.sym} 2400 0 0 0 {name=CW_X
m=1
value=1.3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2400 -30 0 0 {name=l25 sig_type=std_logic lab=X}
C {lab_pin.sym} 2400 30 0 0 {name=l26 sig_type=std_logic lab=VSS}
