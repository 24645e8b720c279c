v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -2000 0 0 {name=p1 lab=T0}
C {ipin.sym} -600 -1960 0 0 {name=p2 lab=T1}
C {ipin.sym} -600 -1920 0 0 {name=p3 lab=D}
C {opin.sym} -600 -1880 0 0 {name=p4 lab=OUT}
C {iopin.sym} -600 -1840 0 0 {name=p5 lab=VDD}
C {iopin.sym} -600 -1800 0 0 {name=p6 lab=VSS}
T {ord_dmux2: 2:1 transmission-gate dither mux to ord_pfd's R input; D=1 picks T1; the selection changes only
while both taps are low, so R never glitches.

Topology. Each tap has a path of its own: T0 -> inverter I0 -> X0 -> inverter J0 -> Y0 -> transmission gate TG0,
T1 -> I1 -> X1 -> J1 -> Y1 -> TG1; both gates join at M -> inverter O1 -> MB -> inverter O2 -> OUT
(non-inverting overall: I, J, O1, O2). Window W = NOR(Y0, Y1) (kit nor2_1, XW): high only while both taps are
low. The retiming flop XF (sky130_fd_sc_hd__dfxtp_1) samples D at W's rising edge; Q -> inverter A -> SB ->
inverter B -> S. TG0 conducts for Q = 0 (NMOS gate SB, PMOS gate S), TG1 for Q = 1 (NMOS gate S, PMOS gate SB).

Why this shape: T0's edge is fast (ord_ibuf's, about 81 ps 10-90% at tt with the former input stage, about 61 ps with the one sized for speed) and T1's is slow (a starved ord_dcell's,
about 316 ps at tt in the block deck), and a first inverter turns an input edge's slope into delay through its
switching point and through how long its slow input takes to discharge its load. In the first design (T -> one
inverter -> transmission gate -> output inverter) X carried the gate, M and the output inverter and the window AND:
the T1 path was 36.0, 55.5 and 21.6 ps slower than the T0 path at tt, ss and ff (the block deck with its first wire
loads of 1 fF a tap and 2 fF on R, today's line cells: stage 228, 283, 177 ps), which moved the dither span's
centre off the matched path by half that. Here the first inverter drives only J (0.42/0.63 um of gate), its NMOS is
twice its PMOS so that its switching point sits low enough to cancel most of the slow edge's lag at tt, and the
output drive comes two stages later, after the join, where both paths share it.

Timing. W rises after the later tap T1 has fallen (I1, J1 and the NOR); Q, SB and S follow by the flop's
clock-to-output and one or two inverters. Both taps stay low until T0 rises again, P/2 - d later. In the block
deck (blk_ord_dmux2, 400 MHz, VC 0.9 V, band 01) the switching instants sit at least 455, 617 and 341 ps after
T1's fall and 531, 99 and 730 ps before T0's rise at tt, ss and ff, and no cycle glitches; the 99 ps at ss is one
switch whose D change met W's edge (the deck sweeps D through the flop's aperture), 230 ps later than the others
(312 to 348 ps before T0's rise). D may change at any time: it is sampled once a cycle at W's edge; a change right
at that edge can only delay Q. This form switches about 90 ps later than the first one (J before the window gate):
at 400 MHz with stages of 680 ps (VC 0.6 V at ss, outside the 400 MHz lock range) the switch came after T0's rise.
In the matched path's copy (D tied low, T1 on T0's net) W is simply T0 low, the flop reloads 0 every cycle and the
copy passes T0 with this cell's T0 delay. At power-up Q is whatever it is: one gate conducts.

Path match (blk_ord_dmux2, T1 to R minus T0 to R, 50% rising): -1.0 ps at tt, +6.1 ps at ss, -7.1 ps at ff (T0 to
R 251, 331, 189 ps; stage 234, 291, 183 ps; T1's edge 316, 405, 249 ps). The aim of 5 ps at every corner is met at tt
only. The residue follows the first inverter's switching point, which moves with
temperature and supply: runs of the same deck at VC 0.6 V (stage 556, 680, 355 ps; T1's edge 722, 1017, 466 ps)
gave -1.7, +18.4 and -13.9 ps, and at VC 1.2 V -2.3, +3.7 and -6.7 ps (the first design: +86.9 ps at VC 0.6 V,
tt). A slow edge read by any single inverter keeps a corner spread of this size: a switching point that moves by
40 mV moves a 400 ps edge's crossing by about 10 ps. The full cure is for both inputs to carry the same kind of
edge (taps 1 and 2, with one more stage in the matched path), a choice of the line.
Balance: widening J0 moves the match by about +1.7, +2.3 and +1.0 ps per 0.01 um at tt, ss and ff (ss the most),
while the residue's spread has ss high and ff low, so no drive setting brings all three within 5 ps; J0 is 0.01 um
wider than J1. asym_ps in the deck (-6.4, -7.2, -5.7 ps: the T1 path against the T0 path on the same edge) is part
of that balance, with the NOR's two inputs, which differ.

Sizes (L = 0.15 throughout: speed, no analog function).
MNI0/MPI0, MNI1/MPI1 W = 1.3/0.65: the inputs; the same 1.95 um of gate as the line's other mux inputs
(0.65/1.3), so that each tap's load is unchanged in area (the first stage's delay moved by 0.6 ps in a trial);
the NMOS-heavy split lowers the switching point (trials at tt of an earlier form, J driving R through the gate,
J at 0.42/0.84: 0.65/1.3 gave 12.7 ps of mismatch, 0.9/1.05 8.3 ps, 1.1/0.85 6.1 ps, 1.3/0.65 3.0 ps).
MNJ0/MPJ0 W = 0.42/0.64, MNJ1/MPJ1 W = 0.42/0.63: small, so that X carries little; J drives its gate and M's
junctions (smaller J lowers the corner spread but slows M: 0.42/0.42 gave -10.3, -4.9, -12.3 ps).
MNT0/MPT0, MNT1/MPT1 W = 0.65/1.0: on resistance about 1 kohm (N and P in parallel) into M's 4 fF.
MNO1/MPO1 W = 0.42/0.84: M's only gate load. MNO2/MPO2 W = 0.84/1.68: drives ord_pfd's R input (a flop's
clock pin, about 2 fF) and 3.4 fF of wire: R's edges 61 ps (rise) and 43 ps (fall) 10-90% at tt, 77/59 ps at ss.
MNA/MPA, MNB/MPB W = 0.42/0.84: each drives two transmission-gate gates (about 2 fF).
XW sky130_fd_sc_hd__nor2_1, XF sky130_fd_sc_hd__dfxtp_1: kit cells with their own sizes (plain logic).
CW_M 0.5 fF: M's wire, about 6 um of met1 at 0.085 fF/um.
Junction areas: one finger each, ad = as = 0.29*W, pd = ps = 2*(W + 0.29).
Transistors: 20 here, 4 in the NOR, 24 in the flop: 48 (44 in the first design).
Static: every node is driven by a conducting device in every state, so with the taps stopped (low in standby)
the cell draws leakage only: 0.8 to 0.96 nA at tt, 16 to 18 nA at ss (a transient with its inputs held in each
of four states for 300 ns; not a sign-off bench).
Junction estimates on the kit cells' outputs: the kit's SPICE netlist of its standard cells carries no junction
areas, so each kit cell's output here is given an estimated drain junction as a capacitor (capa.sym, CJ_<net>): the
output's drain widths from the kit's netlist (sky130_fd_sc_hd.spice), fingers in parallel sharing their drain, each
drain region 0.29 um wide (the project's rule, ad = 0.29*W, pd = 2*(W + 0.29)); the kit's models, charged over the
full 0 to VDD swing, give 0.286 fF for a pfet_01v8_hvt region of W = 1.0, 0.230 fF for an nfet_01v8 region of W =
0.65, 0.247 fF for a pfet_01v8_hvt region of W = 0.84 and 0.156 fF for an nfet_01v8 region of W = 0.42 (a one-off
ngspice trial of single devices at tt, 2026-12-19; about 10% more at ss, 10 to 15% less at ff; the capacitor keeps
the tt figure). W (XW, nor2_1: two nfet_01v8 of W = 0.65 sharing one drain, one pfet_01v8_hvt of W = 1.0) and Q
(XF, dfxtp_1: one pfet_01v8_hvt of W = 1.0, one nfet_01v8 of W = 0.65): 0.5 fF each. Neither is on the path from a
tap to OUT.
} -800 -2600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNI0
W=1.3
L=0.15
nf=1
mult=1
ad=0.377
pd=3.18
as=0.377
ps=3.18
nrd=0.2231 nrs=0.2231
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=lg1 sig_type=std_logic lab=X0}
C {lab_pin.sym} -20 0 0 0 {name=lg2 sig_type=std_logic lab=T0}
C {lab_pin.sym} 20 30 0 0 {name=lg3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=lg4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPI0
W=0.65
L=0.15
nf=1
mult=1
ad=0.1885
pd=1.88
as=0.1885
ps=1.88
nrd=0.4462 nrs=0.4462
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=lg5 sig_type=std_logic lab=X0}
C {lab_pin.sym} 380 0 0 0 {name=lg6 sig_type=std_logic lab=T0}
C {lab_pin.sym} 420 -30 0 0 {name=lg7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=lg8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNI1
W=1.3
L=0.15
nf=1
mult=1
ad=0.377
pd=3.18
as=0.377
ps=3.18
nrd=0.2231 nrs=0.2231
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=lg9 sig_type=std_logic lab=X1}
C {lab_pin.sym} 780 0 0 0 {name=lg10 sig_type=std_logic lab=T1}
C {lab_pin.sym} 820 30 0 0 {name=lg11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=lg12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPI1
W=0.65
L=0.15
nf=1
mult=1
ad=0.1885
pd=1.88
as=0.1885
ps=1.88
nrd=0.4462 nrs=0.4462
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=lg13 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1180 0 0 0 {name=lg14 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1220 -30 0 0 {name=lg15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=lg16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MNJ0
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=lg17 sig_type=std_logic lab=Y0}
C {lab_pin.sym} 1580 0 0 0 {name=lg18 sig_type=std_logic lab=X0}
C {lab_pin.sym} 1620 30 0 0 {name=lg19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=lg20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MPJ0
W=0.64
L=0.15
nf=1
mult=1
ad=0.1856
pd=1.86
as=0.1856
ps=1.86
nrd=0.4531 nrs=0.4531
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=lg21 sig_type=std_logic lab=Y0}
C {lab_pin.sym} 1980 0 0 0 {name=lg22 sig_type=std_logic lab=X0}
C {lab_pin.sym} 2020 -30 0 0 {name=lg23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 0 0 0 {name=lg24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNJ1
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=lg25 sig_type=std_logic lab=Y1}
C {lab_pin.sym} -20 300 0 0 {name=lg26 sig_type=std_logic lab=X1}
C {lab_pin.sym} 20 330 0 0 {name=lg27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=lg28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MPJ1
W=0.63
L=0.15
nf=1
mult=1
ad=0.1827
pd=1.84
as=0.1827
ps=1.84
nrd=0.4603 nrs=0.4603
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=lg29 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 380 300 0 0 {name=lg30 sig_type=std_logic lab=X1}
C {lab_pin.sym} 420 270 0 0 {name=lg31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 300 0 0 {name=lg32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MNA
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=lg33 sig_type=std_logic lab=SB}
C {lab_pin.sym} 780 300 0 0 {name=lg34 sig_type=std_logic lab=Q}
C {lab_pin.sym} 820 330 0 0 {name=lg35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 300 0 0 {name=lg36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MPA
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=lg37 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1180 300 0 0 {name=lg38 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1220 270 0 0 {name=lg39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 300 0 0 {name=lg40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MNB
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=lg41 sig_type=std_logic lab=S}
C {lab_pin.sym} 1580 300 0 0 {name=lg42 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1620 330 0 0 {name=lg43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 300 0 0 {name=lg44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=MPB
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2020 330 0 0 {name=lg45 sig_type=std_logic lab=S}
C {lab_pin.sym} 1980 300 0 0 {name=lg46 sig_type=std_logic lab=SB}
C {lab_pin.sym} 2020 270 0 0 {name=lg47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 300 0 0 {name=lg48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNT0
W=0.65
L=0.15
nf=1
mult=1
ad=0.1885
pd=1.88
as=0.1885
ps=1.88
nrd=0.4462 nrs=0.4462
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=lg49 sig_type=std_logic lab=M}
C {lab_pin.sym} -20 600 0 0 {name=lg50 sig_type=std_logic lab=SB}
C {lab_pin.sym} 20 630 0 0 {name=lg51 sig_type=std_logic lab=Y0}
C {lab_pin.sym} 20 600 0 0 {name=lg52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MPT0
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=lg53 sig_type=std_logic lab=M}
C {lab_pin.sym} 380 600 0 0 {name=lg54 sig_type=std_logic lab=S}
C {lab_pin.sym} 420 570 0 0 {name=lg55 sig_type=std_logic lab=Y0}
C {lab_pin.sym} 420 600 0 0 {name=lg56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MNT1
W=0.65
L=0.15
nf=1
mult=1
ad=0.1885
pd=1.88
as=0.1885
ps=1.88
nrd=0.4462 nrs=0.4462
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=lg57 sig_type=std_logic lab=M}
C {lab_pin.sym} 780 600 0 0 {name=lg58 sig_type=std_logic lab=S}
C {lab_pin.sym} 820 630 0 0 {name=lg59 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 820 600 0 0 {name=lg60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MPT1
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=lg61 sig_type=std_logic lab=M}
C {lab_pin.sym} 1180 600 0 0 {name=lg62 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1220 570 0 0 {name=lg63 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 1220 600 0 0 {name=lg64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MNO1
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=lg65 sig_type=std_logic lab=MB}
C {lab_pin.sym} 1580 600 0 0 {name=lg66 sig_type=std_logic lab=M}
C {lab_pin.sym} 1620 630 0 0 {name=lg67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 600 0 0 {name=lg68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=MPO1
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2020 630 0 0 {name=lg69 sig_type=std_logic lab=MB}
C {lab_pin.sym} 1980 600 0 0 {name=lg70 sig_type=std_logic lab=M}
C {lab_pin.sym} 2020 570 0 0 {name=lg71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 600 0 0 {name=lg72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MNO2
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=lg73 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 900 0 0 {name=lg74 sig_type=std_logic lab=MB}
C {lab_pin.sym} 20 930 0 0 {name=lg75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 900 0 0 {name=lg76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MPO2
W=1.68
L=0.15
nf=1
mult=1
ad=0.4872
pd=3.94
as=0.4872
ps=3.94
nrd=0.1726 nrs=0.1726
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 930 0 0 {name=lg77 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 380 900 0 0 {name=lg78 sig_type=std_logic lab=MB}
C {lab_pin.sym} 420 870 0 0 {name=lg79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 900 0 0 {name=lg80 sig_type=std_logic lab=VDD}
C {sky130_stdcells/nor2_1.sym} 1600 900 0 0 {name=XW VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1540 880 0 0 {name=lk1 sig_type=std_logic lab=Y0}
C {lab_pin.sym} 1540 920 0 0 {name=lk2 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 1660 900 0 0 {name=lk3 sig_type=std_logic lab=W}
C {sky130_stdcells/dfxtp_1.sym} 2000 900 0 0 {name=XF VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1910 890 0 0 {name=lk4 sig_type=std_logic lab=W}
C {lab_pin.sym} 1910 910 0 0 {name=lk5 sig_type=std_logic lab=D}
C {lab_pin.sym} 2090 890 0 0 {name=lk6 sig_type=std_logic lab=Q}
C {capa.sym} 0 1200 0 0 {name=CW_M
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 0 1170 0 0 {name=lk7 sig_type=std_logic lab=M}
C {lab_pin.sym} 0 1230 0 0 {name=lk8 sig_type=std_logic lab=VSS}
C {capa.sym} 0 1630 0 0 {name=CJ_W
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 0 1600 0 0 {name=lcj0a sig_type=std_logic lab=W}
C {lab_pin.sym} 0 1660 0 0 {name=lcj0b sig_type=std_logic lab=VSS}
C {capa.sym} 400 1630 0 0 {name=CJ_Q
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 400 1600 0 0 {name=lcj1a sig_type=std_logic lab=Q}
C {lab_pin.sym} 400 1660 0 0 {name=lcj1b sig_type=std_logic lab=VSS}
