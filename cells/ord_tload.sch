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
Topology: IN -> inverter MN1/MP1 -> X; X carries what X6 carries in ord_tmux5: the drain junctions of one of the
mux's transmission-gate pairs, held off (MNT gate at VSS, MPT gate at VDD), the input of a kit inv_1 (XC: ord_tmux5's
clock inverter on each X, here with its output open), a gate pair of a kit flop's clock input (MND/MPD, W = 0.42 /
0.64, source and drain on their own supply: the gates that ord_tmux5's X7 .. X10 carry as a dfxbp_1's CLK pin and
X6 as the same dummy pair) and the same 11 fF wire estimate (CW_X).
Why the output is loaded: the tap sees the inverter's gate, whose gate-drain part is multiplied while X swings
against IN (Miller), and how long that lasts is X's edge, set by X's load; an inverter with its output open
would present less than the real input. Against ord_tmux5's real input, differences that remain: the clock
inverter's output is open here and drives a flop's clock there (it does not load X); on X7 .. X10 the flop's clock
pin is a real inverter whose output swings, here two gates on the supply; on the tap that the mux passes, X also
carries M through the gate (T2 .. T5 stand for taps the mux does not pass).
Sizes (L = 0.15 throughout, the mux's own):
MN1 W = 1.0, MP1 W = 0.95: ord_tmux5's input inverter (MNI6-10/MPI6-10), 1.95 um of gate on the tap. If that
  inverter or the load on its X changes in ord_tmux5, this cell follows it.
MNT W = 1.3, MPT W = 0.42: ord_tmux5's transmission-gate pair (MNT6-10/MPT6-10), off; their far sides on VDD, so
  that with the taps parked low (X high) neither has a voltage across it in standby.
XC (sky130_fd_sc_hd__inv_1): ord_tmux5's XC6 .. XC10; MND W = 0.42, MPD W = 0.64: ord_tmux5's MND6/MPD6.
CW_X 11 fF: ord_tmux5's CW_X6 .. CW_X10 (its drawn X, 10.4 to 11.3 fF extracted: cells/ord_tmux5.sch); this cell's
  own drawn X is shorter (ord_tload is drawn at ord_dmux2's heights, its X on one track beside its devices).
Not rerun: blk_ord_tload (the deck of the former mux input) with this cell; the line bench at ss on the schematic
(cells/ord_tmux5.sch gives its figures).
Standby: static CMOS. The taps park low, so X is high and the cell draws leakage only.
Junction areas: one finger, ad = as = 0.29*W, pd = ps = 2*(W + 0.29); the kit inv_1 carries none (the kit's
netlist has no junction areas).} -3000 -1000 0 0 0.3 0.3 {}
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
W=1.3
nf=1
ad=0.377
as=0.377
pd=3.18
ps=3.18
nrd=0.223077
nrs=0.223077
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
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MND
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=X}
C {lab_pin.sym} 1620 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MPD
L=0.15
W=0.64
nf=1
ad=0.1856
as=0.1856
pd=1.86
ps=1.86
nrd=0.453125
nrs=0.453125
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 30 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_stdcells/inv_1.sym} 2800 0 0 0 {name=XC VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {capa.sym} 2400 0 0 0 {name=CW_X
m=1
value=11f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2400 -30 0 0 {name=l25 sig_type=std_logic lab=X}
C {lab_pin.sym} 2400 30 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2760 0 0 0 {name=l27 sig_type=std_logic lab=X}
C {lab_pin.sym} 2840 0 0 0 {name=l28 sig_type=std_logic lab=XB}
