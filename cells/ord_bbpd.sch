v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ord_bbpd: bang-bang phase flop. Q = 1 when D (the returned clock) rises before CK (the reference).
Topology: an arbiter (mutual exclusion element) of two cross-coupled NAND2, NA = not(CK and NB) (devices 1) and
NB = not(D and NA) (devices 2): while both inputs are low NA = NB = 1; the input that rises first pulls its own
node low and holds the other high, so NA low means CK rose first and NB low means D did. Inverters 3 and 4
give AW = not NA and BW = not NB. Gated set and reset NAND2: SB = not(CK and BW) (devices 5) and
RB = not(D and AW) (devices 6) drive an SR latch of two NAND2 (devices 7 and 8) with output QI: D first sets QI
to 1 once CK is high; CK first resets it once D is high. The gating by the other input keeps QI steady when
one input falls before the other (the arbiter then changes its mind, but neither gate can act). The kit flop
XQ (sky130_fd_sc_hd__dfxtp_1), clocked by CKB = not CK (inverter 9), copies QI to Q at CK's falling edge, so Q
changes about 1.25 ns plus 0.2 ns after the reference's rising edge at 400 MHz and is steady where the logic's
clock (ord_div4, from the reference's rising edge) samples it. Inverter 10 is a dummy on D, equal to
inverter 9 on CK, so that both inputs present the same load.
Offset: the decision is the arbiter's, which is symmetric in CK and D by construction (each input on the bottom
NMOS of its NAND, the cross-coupled input on the top one, equal sizes), and each input drives the same gates
(one arbiter NAND, one gating NAND, one inverter): the systematic timing offset is zero but for the simulator's
tie-break. blk_ord_bbpd finds the flip between FB shifts of -1 and 0 ps (offset -0.5 ps at 1 ps resolution)
at tt, ss and ff alike. Five mismatch samples of the same deck at tt (signoff sim --samples 5, mismatch in
every device of the deck, the two ord_ibuf copies and kit buffers included) gave -1.5, +2.5, -0.5, +2.5 and
-2.5 ps. What is left is device mismatch in the two arbiter NANDs, converted to time by the input edges'
slope (about 18 mV/ps for a 100 ps edge); the NMOS are 1.0 um wide to keep it small.
The arbiter needs both inputs low for a while in each cycle: true for two clocks of near 50% duty within a
quarter period of each other, the case where the logic uses Q. Far from alignment it still answers which rising
edge came last before the other.
Sizes (all L = 0.15 um):
Arbiter NAND2 (1, 2): NMOS W = 1.0, PMOS W = 1.0: strong enough to resolve a 1 ps input difference well within
  the 1.25 ns before the retiming flop samples QI; wide for matching.
Inverters 3, 4: NMOS 0.5, PMOS 1.0: light loads on the arbiter nodes, equal on both.
Gating NAND2 (5, 6): NMOS 0.6, PMOS 0.6. SR latch NAND2 (7, 8): NMOS 0.5, PMOS 0.5: minimum-like, not timing-critical.
Inverters 9 (CKB) and 10 (dummy): NMOS 0.42, PMOS 0.84: CKB drives one kit flop clock pin (1.8 fF).
Each input pin loads 4.5 um of gate (arbiter NAND, gating NAND, inverter), about 7 fF.
Standby: static CMOS throughout (NAND latches, inverters, a kit flop): with CK and D stopped every node is driven
and the cell draws leakage only: 0.6 to 1.7 nA at tt, 15 to 36 nA at ss, in a transient with CK and D held in each
of the four states for 300 ns after a few edges (a trial, not a bench of the project).
Junction estimates on the kit cells' outputs: the kit's SPICE netlist of its standard cells carries no junction
areas, so each kit cell's output here is given an estimated drain junction as a capacitor (capa.sym, CJ_<net>): the
output's drain widths from the kit's netlist (sky130_fd_sc_hd.spice), fingers in parallel sharing their drain, each
drain region 0.29 um wide (the project's rule, ad = 0.29*W, pd = 2*(W + 0.29)); the kit's models, charged over the
full 0 to VDD swing, give 0.286 fF for a pfet_01v8_hvt region of W = 1.0, 0.230 fF for an nfet_01v8 region of W =
0.65, 0.247 fF for a pfet_01v8_hvt region of W = 0.84 and 0.156 fF for an nfet_01v8 region of W = 0.42 (a one-off
ngspice trial of single devices at tt, 2026-12-19; about 10% more at ss, 10 to 15% less at ff; the capacitor keeps
the tt figure). The kit flop's Q (XQ, sky130_fd_sc_hd__dfxtp_1) is driven by one pfet_01v8_hvt of W = 1.0 and one
nfet_01v8 of W = 0.65: CJ_Q 0.5 fF. It is after the decision, so the flop's offset does not move.
} -1400 -2600 0 0 0.3 0.3 {}
C {ipin.sym} -1300 -700 0 0 {name=p1 lab=CK}
C {ipin.sym} -1300 -600 0 0 {name=p2 lab=D}
C {opin.sym} -1300 -500 0 0 {name=p3 lab=Q}
C {iopin.sym} -1300 -400 0 0 {name=p4 lab=VDD}
C {iopin.sym} -1300 -300 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1A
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
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=NA}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP1B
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
C {lab_pin.sym} 420 30 0 0 {name=l5 sig_type=std_logic lab=NA}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=CK}
C {lab_pin.sym} 420 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN1A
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
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=NA}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=NB}
C {lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=SN1}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN1B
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
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=SN1}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MP2A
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
C {lab_pin.sym} 1620 30 0 0 {name=l17 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MP2B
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
C {lab_pin.sym} 2020 30 0 0 {name=l21 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=D}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN2A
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
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 sig_type=std_logic lab=NB}
C {lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=NA}
C {lab_pin.sym} 20 330 0 0 {name=l27 sig_type=std_logic lab=SN2}
C {lab_pin.sym} 20 300 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN2B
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
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l29 sig_type=std_logic lab=SN2}
C {lab_pin.sym} 380 300 0 0 {name=l30 sig_type=std_logic lab=D}
C {lab_pin.sym} 420 330 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 300 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MP3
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
C {lab_pin.sym} 820 330 0 0 {name=l33 sig_type=std_logic lab=AW}
C {lab_pin.sym} 780 300 0 0 {name=l34 sig_type=std_logic lab=NA}
C {lab_pin.sym} 820 270 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 300 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MN3
W=0.5
L=0.15
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l37 sig_type=std_logic lab=AW}
C {lab_pin.sym} 1180 300 0 0 {name=l38 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1220 330 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 300 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MP4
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
C {lab_pin.sym} 1620 330 0 0 {name=l41 sig_type=std_logic lab=BW}
C {lab_pin.sym} 1580 300 0 0 {name=l42 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1620 270 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 300 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MN4
W=0.5
L=0.15
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l45 sig_type=std_logic lab=BW}
C {lab_pin.sym} 1980 300 0 0 {name=l46 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2020 330 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 300 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP5A
W=0.6
L=0.15
nf=1
mult=1
ad=0.174
pd=1.78
as=0.174
ps=1.78
nrd=0.483333 nrs=0.483333
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l49 sig_type=std_logic lab=SB}
C {lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=BW}
C {lab_pin.sym} 20 570 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 600 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MP5B
W=0.6
L=0.15
nf=1
mult=1
ad=0.174
pd=1.78
as=0.174
ps=1.78
nrd=0.483333 nrs=0.483333
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=l53 sig_type=std_logic lab=SB}
C {lab_pin.sym} 380 600 0 0 {name=l54 sig_type=std_logic lab=CK}
C {lab_pin.sym} 420 570 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 600 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MN5A
W=0.6
L=0.15
nf=1
mult=1
ad=0.174
pd=1.78
as=0.174
ps=1.78
nrd=0.483333 nrs=0.483333
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l57 sig_type=std_logic lab=SB}
C {lab_pin.sym} 780 600 0 0 {name=l58 sig_type=std_logic lab=BW}
C {lab_pin.sym} 820 630 0 0 {name=l59 sig_type=std_logic lab=SN5}
C {lab_pin.sym} 820 600 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MN5B
W=0.6
L=0.15
nf=1
mult=1
ad=0.174
pd=1.78
as=0.174
ps=1.78
nrd=0.483333 nrs=0.483333
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l61 sig_type=std_logic lab=SN5}
C {lab_pin.sym} 1180 600 0 0 {name=l62 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1220 630 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MP6A
W=0.6
L=0.15
nf=1
mult=1
ad=0.174
pd=1.78
as=0.174
ps=1.78
nrd=0.483333 nrs=0.483333
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1620 630 0 0 {name=l65 sig_type=std_logic lab=RB}
C {lab_pin.sym} 1580 600 0 0 {name=l66 sig_type=std_logic lab=AW}
C {lab_pin.sym} 1620 570 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 600 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=MP6B
W=0.6
L=0.15
nf=1
mult=1
ad=0.174
pd=1.78
as=0.174
ps=1.78
nrd=0.483333 nrs=0.483333
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2020 630 0 0 {name=l69 sig_type=std_logic lab=RB}
C {lab_pin.sym} 1980 600 0 0 {name=l70 sig_type=std_logic lab=D}
C {lab_pin.sym} 2020 570 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 600 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MN6A
W=0.6
L=0.15
nf=1
mult=1
ad=0.174
pd=1.78
as=0.174
ps=1.78
nrd=0.483333 nrs=0.483333
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l73 sig_type=std_logic lab=RB}
C {lab_pin.sym} -20 900 0 0 {name=l74 sig_type=std_logic lab=AW}
C {lab_pin.sym} 20 930 0 0 {name=l75 sig_type=std_logic lab=SN6}
C {lab_pin.sym} 20 900 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MN6B
W=0.6
L=0.15
nf=1
mult=1
ad=0.174
pd=1.78
as=0.174
ps=1.78
nrd=0.483333 nrs=0.483333
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l77 sig_type=std_logic lab=SN6}
C {lab_pin.sym} 380 900 0 0 {name=l78 sig_type=std_logic lab=D}
C {lab_pin.sym} 420 930 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 900 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=MP7A
W=0.5
L=0.15
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 930 0 0 {name=l81 sig_type=std_logic lab=QI}
C {lab_pin.sym} 780 900 0 0 {name=l82 sig_type=std_logic lab=QIB}
C {lab_pin.sym} 820 870 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 900 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MP7B
W=0.5
L=0.15
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l85 sig_type=std_logic lab=QI}
C {lab_pin.sym} 1180 900 0 0 {name=l86 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1220 870 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 900 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=MN7A
W=0.5
L=0.15
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l89 sig_type=std_logic lab=QI}
C {lab_pin.sym} 1580 900 0 0 {name=l90 sig_type=std_logic lab=QIB}
C {lab_pin.sym} 1620 930 0 0 {name=l91 sig_type=std_logic lab=SN7}
C {lab_pin.sym} 1620 900 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MN7B
W=0.5
L=0.15
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l93 sig_type=std_logic lab=SN7}
C {lab_pin.sym} 1980 900 0 0 {name=l94 sig_type=std_logic lab=SB}
C {lab_pin.sym} 2020 930 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 900 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MP8A
W=0.5
L=0.15
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l97 sig_type=std_logic lab=QIB}
C {lab_pin.sym} -20 1200 0 0 {name=l98 sig_type=std_logic lab=QI}
C {lab_pin.sym} 20 1170 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1200 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MP8B
W=0.5
L=0.15
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 1230 0 0 {name=l101 sig_type=std_logic lab=QIB}
C {lab_pin.sym} 380 1200 0 0 {name=l102 sig_type=std_logic lab=RB}
C {lab_pin.sym} 420 1170 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1200 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MN8A
W=0.5
L=0.15
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l105 sig_type=std_logic lab=QIB}
C {lab_pin.sym} 780 1200 0 0 {name=l106 sig_type=std_logic lab=QI}
C {lab_pin.sym} 820 1230 0 0 {name=l107 sig_type=std_logic lab=SN8}
C {lab_pin.sym} 820 1200 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MN8B
W=0.5
L=0.15
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l109 sig_type=std_logic lab=SN8}
C {lab_pin.sym} 1180 1200 0 0 {name=l110 sig_type=std_logic lab=RB}
C {lab_pin.sym} 1220 1230 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1200 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=MP9
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.345238 nrs=0.345238
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 0 {name=l113 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1580 1200 0 0 {name=l114 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1620 1170 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 1200 0 0 {name=l116 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MN9
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l117 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1980 1200 0 0 {name=l118 sig_type=std_logic lab=CK}
C {lab_pin.sym} 2020 1230 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1200 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MP10
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.345238 nrs=0.345238
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l121 sig_type=std_logic lab=DUMY}
C {lab_pin.sym} -20 1500 0 0 {name=l122 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 1470 0 0 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1500 0 0 {name=l124 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=MN10
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l125 sig_type=std_logic lab=DUMY}
C {lab_pin.sym} 380 1500 0 0 {name=l126 sig_type=std_logic lab=D}
C {lab_pin.sym} 420 1530 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1500 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_stdcells/dfxtp_1.sym} 800 1500 0 0 {name=XQ VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 710 1490 0 0 {name=l129 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 710 1510 0 0 {name=l130 sig_type=std_logic lab=QI}
C {lab_pin.sym} 890 1490 0 0 {name=l131 sig_type=std_logic lab=Q}
C {capa.sym} 0 1930 0 0 {name=CJ_Q
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 0 1900 0 0 {name=lcj0a sig_type=std_logic lab=Q}
C {lab_pin.sym} 0 1960 0 0 {name=lcj0b sig_type=std_logic lab=VSS}
