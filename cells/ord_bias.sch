v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -1000 0 0 {name=p1 lab=EN}
C {opin.sym} -600 -960 0 0 {name=p2 lab=VBN}
C {opin.sym} -600 -920 0 0 {name=p3 lab=VBP}
C {iopin.sym} -600 -880 0 0 {name=p4 lab=VDD}
C {iopin.sym} -600 -840 0 0 {name=p5 lab=VSS}
T {ord_bias: the constant-gm (beta-multiplier) reference, with its start-up and its enable. IREF = 10 uA nominal at tt.
Topology: M1 (nfet W=2 L=2, diode, gate VBN) and M2 (four of M1 in parallel, gate VBN) with RB (res_high_po) in
M2's source; the PMOS mirror M3 (diode, gate VPC) and M4, four pfet W=4 L=2 units each, forces one current in both
branches, so VGS(M1) = VGS(M2) + IREF*RB. With M2 four times M1 that gives gm(M1) = 1/RB and, in square law,
IREF = 2/(k' (W/L) RB^2) x (1 - 1/sqrt 4)^2: the current follows the resistor and the mobility, not VDD or the
threshold. At tt the core sits at VBN 0.85 V, VPC 0.60 V and RB's top at 0.12 V (DC run, schematic, 2026-12-19).
Outputs. VBN is M1's own gate: a unit nfet W=2 L=2 at VBN sinks IREF. VBP: MPW (one core PMOS unit at VPC, IREF/4)
into MNW (nfet W=2 L=2 diode, gate VBW), and M5 (four of MNW at VBW) sinks IREF from M6 (pfet W=4 L=2 diode, gate
VBP): a unit pfet W=4 L=2 at VBP sources IREF.
Why the core's PMOS is four units and VBP has a branch of its own: the unit pfet W=4 L=2 needs a VSG of 1.39 V at 10
uA (tt), which leaves VBP at 0.41 V. As the core's diode (M3 a single unit) it left M2 0.2 to 0.3 V of VDS, and IREF
moved 4.7% over VDD +-5% (tried: 9.47 to 9.93 uA from 1.71 to 1.89 V at tt, DC sweep, 2026-12-19, RB of W=1 L=36);
four units in the core (VSG about 1.2 V) leave M2 saturated. Why M5 runs from VBW at a quarter of VBN's density: M5
at VBN's own density (VGS - VT about 0.35 V) with 0.41 V on its drain sat at the edge of triode (tried: VBP's branch
3% under IREF at 1.8 V, 6% at 1.71 V, tt); at a quarter of the density it is saturated (ivbp_ua below: a unit mirror
at VBP with 0.9 V on its drain, which adds its own VDS error).
Start-up. MSP1 - MSP2 (pfet W=0.42 L=16 in series; MSP1's gate on ENB, MSP2's on VSS, so that the node between them
never floats) pull X up with about 0.3 uA; MSN (nfet W=2 L=2, gate VBN, a mirror of M1) pulls X down once VBN is up.
With no current VBN sits at VSS, X rises, MST (nfet W=0.42 L=1) pulls VPC down, M4 drives current into M1, VBN rises
and MSN pulls X to a few mV (4.8 mV at tt, DC run): MST is then off. MST pulls VPC to VSS rather than joining VPC to
VBN (the usual start-up device): tried first that way, it had a second state at ff with VDD below 1.74 V (DC sweep:
VPC and VBN tied at 0.55 V, 0.07 uA, MSN too weak at that VBN to pull X down); pulled to VSS, VPC turns M3 and M4
fully on, VBN rises past MSN's threshold and X falls. The pull-up's 0.3 uA is the one static cost of the start-up;
two L = 16 devices because the kit's pfet_01v8 at W = 0.42 L = 20 fails the model's parameter check at ss (Pclm
negative).
Enable. EN low: MNO1 pulls VBN, MNO2 VBW and MXO X to VSS, MPU1 pulls VPC and MPU2 VBP to VDD, MSP1 is off (ENB
high): every device of the core and every mirror on VBN and VBP (the loads' too) is off, leakage only. MPI and
MNI make ENB.
Sizes and reasons:
M1 nfet_01v8 W=2 L=2: the interface's unit (VBN); L = 2 for matching and output resistance; at 10 uA it runs at
VGS - VT of about 0.35 V, in strong inversion, where the constant-gm relation holds.
M2 nfet_01v8 W=2 L=2 mult=4: K = 4, the usual ratio (gm(M1) = 1/RB); same unit as M1 so that the ratio matches.
RB res_high_po_1p41 (W = 1.41) L=51.5: about 12.1 kohm, the resistance of the first design's W = 1, L = 36.2 (set
by run to 10 uA at tt: 36 um gave 10.08 uA), which cannot be drawn: Magic's sky130A rules draw the p+ poly resistor
at the fixed widths 0.35, 0.69, 1.41, 2.85 and 5.73 only. 1.41, the widest that keeps the resistor short enough to
fold beside the core, for less width variation; L scaled to the same resistance with the kit's end term (the
model's head resistance and its 0.247 um of extra length): an operating point of single resistors with 0.12 V
across (RB's top at tt), ngspice with signoff's model header of each corner (one-off trial, 2026-12-20), gave
12.138 kohm for W = 1 L = 36.2 and 12.139 for W = 1.41 L = 51.5 at tt, 14.485 against 14.537 at ss (+0.4%) and
10.176 against 10.140 at ff (-0.4%). A straight scaling (L = 51.0) would have left it 1% low. The drawn resistor
is the kit generator's, its length as extracted equal to L (layout/ord_line.tcl). IREF goes as 1/RB^2 times 1/k':
the resistor's corner (high at ss) and the mobility (lower at 125 C) pull against each other, so IREF moves by a
few % over the corners (below).
M3, M4 pfet_01v8 W=4 L=2 mult=4: four of VBP's unit, so that VSG (about 1.2 V) leaves headroom for M2 and M1.
MPW pfet W=4 L=2 (IREF/4), MNW nfet W=2 L=2 (diode at IREF/4), M5 nfet W=2 L=2 mult=4 (IREF at a quarter of VBN's
density), M6 pfet W=4 L=2 (VBP's diode, the interface's unit).
CN cap_mim_m3_1 W=10 L=10 (about 208 fF) from VBN to VSS: holds VBN against the charge that the pump's follower
tails' drains couple onto it; it sets part of the exit time from standby.
MSP1, MSP2 pfet W=0.42 L=16, MSN nfet W=2 L=2, MST nfet W=0.42 L=1: the start-up, above.
MXO, MNO1, MNO2 nfet W=0.42 L=0.15, MPU1, MPU2 pfet W=0.42 L=0.15: standby clamps, off in operation.
MPI W=0.84, MNI W=0.42 L=0.15: inverter EN -> ENB, minimum.
Junction areas: one finger each (per copy for mult), ad = as = 0.29*W, pd = ps = 2*(W + 0.29).
Figures (block deck ord_bias.sp, blk_ord_bias; signoff sim at tt, ss and ff, schematic netlists, 2026-12-20; each copy loaded as in
ord_line and ord_core: VBN with an ord_vcvt's floor mirror and two unit mirrors for the pump's tails, VBP with an
ord_lpf's hold replica):
IREF (copy R, the corner's supply): 9.98 uA at tt, 10.26 at ss (+2.8% against tt), 10.16 at ff (+1.8%); against the
10 uA nominal -0.2, +2.6 and +1.6% (with RB at W = 1, L = 36.2, the same deck on the same day: 9.98, 10.34 and 10.09
uA). Over VDD +-5% (copies L and H): 9.85 to 10.10 uA at tt (2.5% of IREF), 10.12 to 10.38 at ss (2.6%), 10.02 to
10.29 at ff (2.6%). A 20 mV step on VDD (1 ns edge): IREF moves by at most 0.39% at tt (0.36 ss, 0.41 ff) and ends
0.28% up (0.29, 0.27). VBP: a unit pfet at VBP with 0.9 V on its drain sources 9.69 uA at tt (9.97 ss, 9.87 ff),
2.8% under IREF. Supply current 32.6 uA at tt (33.4 ss, 33.3 ff): the core's two branches, VBP's branch, the
quarter branch and the start-up's 0.3 uA.
Start-up from 0 V, the supply (loads on it too) ramped to the corner's VDD in 2 us: IREF reaches 5 uA at 1.59 us
(1.65 ss, 1.53 ff) and stays within 1% of the reference copy's from 1.91 us (1.92 ss, 1.91 ff), with VDD at about
1.72 V (1.64 ss, 1.81 ff). Standby exit, EN through two kit inverters: 5 uA 102 ns after EN's edge (148 ss, 69 ff),
within 1% at 168 ns (289 ss, 154 ff). Standby (EN low): 0.033 nA from the bias's supply at tt (0.55 nA at ss, 125 C;
0.034 nA at ff), VBN at VSS and VBP at VDD within 0.01 mV.
A trial with MST taken out of the deck's tt netlist (plain ngspice, 2026-12-19): the operating point still finds
copy R running, but copies A and B stay at zero current and their .meas of the 5 uA crossing fail, so the deck
fails when the bias does not start.
} -3000 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
L=2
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
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2
L=2
W=2
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
mult=4
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=SR}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 0 0 0 {name=RB
L=51.5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l9 sig_type=std_logic lab=SR}
C {lab_pin.sym} 400 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M3
L=2
W=4
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
mult=4
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l13 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 620 30 0 0 {name=l14 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 620 0 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M4
L=2
W=4
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
mult=4
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l17 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 820 30 0 0 {name=l18 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 820 0 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=CN model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l20 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1000 30 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPW
L=2
W=4
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l23 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 20 230 0 0 {name=l24 sig_type=std_logic lab=VBW}
C {lab_pin.sym} 20 200 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MNW
L=2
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
C {lab_pin.sym} 220 170 0 0 {name=l26 sig_type=std_logic lab=VBW}
C {lab_pin.sym} 180 200 0 0 {name=l27 sig_type=std_logic lab=VBW}
C {lab_pin.sym} 220 230 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M5
L=2
W=2
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0 sb=0 sd=0
mult=4
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 170 0 0 {name=l30 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 380 200 0 0 {name=l31 sig_type=std_logic lab=VBW}
C {lab_pin.sym} 420 230 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=M6
L=2
W=4
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 170 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 200 0 0 {name=l35 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 620 230 0 0 {name=l36 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 620 200 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MSP1
L=16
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
C {lab_pin.sym} 820 170 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 200 0 0 {name=l39 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 820 230 0 0 {name=l40 sig_type=std_logic lab=SP}
C {lab_pin.sym} 820 200 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MSP2
L=16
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
C {lab_pin.sym} 1020 170 0 0 {name=l42 sig_type=std_logic lab=SP}
C {lab_pin.sym} 980 200 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 230 0 0 {name=l44 sig_type=std_logic lab=X}
C {lab_pin.sym} 1020 200 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MSN
L=2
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
C {lab_pin.sym} 20 370 0 0 {name=l46 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 400 0 0 {name=l47 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 430 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MST
L=1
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 370 0 0 {name=l50 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 180 400 0 0 {name=l51 sig_type=std_logic lab=X}
C {lab_pin.sym} 220 430 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MXO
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 370 0 0 {name=l54 sig_type=std_logic lab=X}
C {lab_pin.sym} 380 400 0 0 {name=l55 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 420 430 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 400 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MNO1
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 370 0 0 {name=l58 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 580 400 0 0 {name=l59 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 620 430 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 400 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MNO2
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 370 0 0 {name=l62 sig_type=std_logic lab=VBW}
C {lab_pin.sym} 780 400 0 0 {name=l63 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 820 430 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 400 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MPU1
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
C {lab_pin.sym} 1020 370 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 400 0 0 {name=l67 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1020 430 0 0 {name=l68 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 1020 400 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPU2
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
C {lab_pin.sym} 20 570 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l71 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 630 0 0 {name=l72 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 600 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MPI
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
C {lab_pin.sym} 220 570 0 0 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 600 0 0 {name=l75 sig_type=std_logic lab=EN}
C {lab_pin.sym} 220 630 0 0 {name=l76 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 220 600 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MNI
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 570 0 0 {name=l78 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 380 600 0 0 {name=l79 sig_type=std_logic lab=EN}
C {lab_pin.sym} 420 630 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 600 0 0 {name=l81 sig_type=std_logic lab=VSS}
