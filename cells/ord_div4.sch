v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ord_div4: divide-by-4 of the reference, the clock of the logic; EN low parks it in a static state.
Topology: two true single-phase clock (TSPC) flip-flops, each wired as a toggle (its inverted output X fed back to
its D), in series: the first (devices ...1) clocked by CK gives X1 = CK/2, the second (devices ...2) clocked by
X1 gives X2 = CK/4, and the inverter MPQ/MNQ drives Q = not X2 to the logic's clock pins.
One TSPC flop, positive edge: stage 1 (MP1A MP1B MN1A) precharges node A to not D while CK is low; stage 2 (MP2,
MN2A MN2B) precharges B high while CK is low and evaluates B = not A when CK rises; stage 3 (MP3, MN3A MN3B)
gives X = not B while CK is high and holds X while CK is low. So X takes not D at each rising edge of CK.
Park and reset: the internal reset RI = RST_B AND EN (NAND2 MPE1 MPE2 MNE1 MNE2 -> RN, inverter MPE3/MNE3 -> RI).
RI low: MPRA pulls A high and MN1B opens stage 1's pull-down; MPRX pulls X high and MN3C opens stage 3's
pull-down. Then in each flop A and X are held high statically, B is driven by MP2 (clock low) or by MN2A MN2B
(clock high, A high), the second flop's clock X1 is high, and Q is low: every node that drives a gate is driven
by a conducting device whatever CK does, and no path conducts from VDD to VSS (the pull-downs facing MPRA and
MPRX are open). Only stack-internal nodes between two off devices (S4_1, S4_2, S1 with CK high) are left at
their leakage level; they drive no gate. Without the park, a stopped CK leaves the dynamic nodes undriven: in a
trial of the block deck with a 60 us stop (tt), with EN still high and CK stopped high, B1 and B2, discharged by the
last edge and then floating, sat at 0.46 and 0.62 V within 1 ns (coupling and charge sharing), with leakage to
move them further; X, held through MP3 by B's low level, is then held by nothing once B rises.
After RI rises, X1 toggles at the first CK rising edge and Q rises at the second, then every fourth: Q is high
for two reference periods and low for two, from the same known state after a reset or a park.
Figures (blk_ord_div4, tt / ss / ff): Q period 10.00 / 10.00 / 10.00 ns at 400 MHz and 20.00 ns at 200 MHz, duty
50.8 / 51.3 / 50.8% (400 MHz); CK to Q 310 / 394 / 252 ps; supply current while dividing 18.6 / 18.3 / 19.2 uA
at 400 MHz with the load (20 flop clock pins and 17 fF of wire). Parked with CK stopped for 1 ms (EN low; one
copy stopped low, one stopped high): mean supply current 0.94 and 1.16 nA at tt, 17.8 and 22.2 nA at ss,
0.19 and 0.22 nA at ff; A1, X1, A2, X2 within 4 mV of VDD and Q, B2 (and B1 where CK is high) within 11 mV of VSS
over the whole millisecond. Restart: Q's first rise comes one CK period plus CK to Q after the first CK rising
edge that counts (2.81 / 2.90 / 2.75 ns at 400 MHz, 5.33 / 5.42 / 5.28 ns at 200 MHz), then every 10.00 / 20.00 ns.
Sizes (all L = 0.15 um; speed is not critical: the first flop runs at 400 MHz at most):
MP1A, MP1B W = 1.0 (series pair): stage 1's pull-up; MN1A, MN1B W = 0.8 (series with the reset device).
MP2 W = 0.8, MN2A, MN2B W = 0.8: stage 2, precharge and series evaluate pair.
MP3 W = 1.0; MN3A, MN3B, MN3C W = 1.0: stage 3, a stack of three NMOS (clock, B, reset).
MPRA, MPRX W = 0.42 (the minimum): reset pull-ups; they act only while RI is low, with no fight (the
  opposing pull-downs are opened by MN1B and MN3C).
MPE1, MPE2, MNE1, MNE2 W = 0.42: the NAND of RST_B and EN, the minimum; it drives one inverter.
MPE3 W = 0.84, MNE3 W = 0.42: RI's driver, for the eight reset gates (about 6 um of gate, 9 fF); it acts only at
  reset, park and release.
MPQ W = 4.0, MNQ W = 1.3: Q's driver for about 20 kit flop clock pins (36 fF) and 17 fF of wire: 10-90% edges of
  209 ps rising and 189 ps falling at tt (blk_ord_div4); the first inverter's input (5 um of gate) is a light
  load for stage 3 of the second flop, which runs at 100 MHz at most.
Dynamic nodes while dividing: A, B and X hold charge for half a clock period at most (X2 for 5 ns at 200 MHz).
Transistors: 34 (28 before EN was added).
} -1400 -2600 0 0 0.3 0.3 {}
C {ipin.sym} -1300 -700 0 0 {name=p1 lab=CK}
C {ipin.sym} -1300 -600 0 0 {name=p2 lab=RST_B}
C {ipin.sym} -1300 -550 0 0 {name=p6 lab=EN}
C {opin.sym} -1300 -500 0 0 {name=p3 lab=Q}
C {iopin.sym} -1300 -400 0 0 {name=p4 lab=VDD}
C {iopin.sym} -1300 -300 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1A1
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
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=S1_1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=X1}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP1B1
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
C {lab_pin.sym} 420 30 0 0 {name=l5 sig_type=std_logic lab=A1}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=CK}
C {lab_pin.sym} 420 -30 0 0 {name=l7 sig_type=std_logic lab=S1_1}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPRA1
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
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l9 sig_type=std_logic lab=A1}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=RI}
C {lab_pin.sym} 820 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN1A1
W=0.8
L=0.15
nf=1
mult=1
ad=0.232
pd=2.18
as=0.232
ps=2.18
nrd=0.3625 nrs=0.3625
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=S5_1}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MN1B1
W=0.8
L=0.15
nf=1
mult=1
ad=0.232
pd=2.18
as=0.232
ps=2.18
nrd=0.3625 nrs=0.3625
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 sig_type=std_logic lab=S5_1}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=RI}
C {lab_pin.sym} 1620 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MP21
W=0.8
L=0.15
nf=1
mult=1
ad=0.232
pd=2.18
as=0.232
ps=2.18
nrd=0.3625 nrs=0.3625
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l21 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=CK}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN2A1
W=0.8
L=0.15
nf=1
mult=1
ad=0.232
pd=2.18
as=0.232
ps=2.18
nrd=0.3625 nrs=0.3625
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 sig_type=std_logic lab=B1}
C {lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=A1}
C {lab_pin.sym} 20 330 0 0 {name=l27 sig_type=std_logic lab=S2_1}
C {lab_pin.sym} 20 300 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN2B1
W=0.8
L=0.15
nf=1
mult=1
ad=0.232
pd=2.18
as=0.232
ps=2.18
nrd=0.3625 nrs=0.3625
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l29 sig_type=std_logic lab=S2_1}
C {lab_pin.sym} 380 300 0 0 {name=l30 sig_type=std_logic lab=CK}
C {lab_pin.sym} 420 330 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 300 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MP31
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
C {lab_pin.sym} 820 330 0 0 {name=l33 sig_type=std_logic lab=X1}
C {lab_pin.sym} 780 300 0 0 {name=l34 sig_type=std_logic lab=B1}
C {lab_pin.sym} 820 270 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 300 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MPRX1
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
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l37 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1180 300 0 0 {name=l38 sig_type=std_logic lab=RI}
C {lab_pin.sym} 1220 270 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 300 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MN3A1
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
C {lab_pin.sym} 1620 270 0 0 {name=l41 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1580 300 0 0 {name=l42 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1620 330 0 0 {name=l43 sig_type=std_logic lab=S3_1}
C {lab_pin.sym} 1620 300 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MN3B1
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
C {lab_pin.sym} 2020 270 0 0 {name=l45 sig_type=std_logic lab=S3_1}
C {lab_pin.sym} 1980 300 0 0 {name=l46 sig_type=std_logic lab=B1}
C {lab_pin.sym} 2020 330 0 0 {name=l47 sig_type=std_logic lab=S4_1}
C {lab_pin.sym} 2020 300 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MN3C1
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
C {lab_pin.sym} 20 570 0 0 {name=l49 sig_type=std_logic lab=S4_1}
C {lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=RI}
C {lab_pin.sym} 20 630 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MP1A2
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
C {lab_pin.sym} 420 630 0 0 {name=l53 sig_type=std_logic lab=S1_2}
C {lab_pin.sym} 380 600 0 0 {name=l54 sig_type=std_logic lab=X2}
C {lab_pin.sym} 420 570 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 600 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MP1B2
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
C {lab_pin.sym} 820 630 0 0 {name=l57 sig_type=std_logic lab=A2}
C {lab_pin.sym} 780 600 0 0 {name=l58 sig_type=std_logic lab=X1}
C {lab_pin.sym} 820 570 0 0 {name=l59 sig_type=std_logic lab=S1_2}
C {lab_pin.sym} 820 600 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MPRA2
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
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l61 sig_type=std_logic lab=A2}
C {lab_pin.sym} 1180 600 0 0 {name=l62 sig_type=std_logic lab=RI}
C {lab_pin.sym} 1220 570 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 600 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MN1A2
W=0.8
L=0.15
nf=1
mult=1
ad=0.232
pd=2.18
as=0.232
ps=2.18
nrd=0.3625 nrs=0.3625
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l65 sig_type=std_logic lab=A2}
C {lab_pin.sym} 1580 600 0 0 {name=l66 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1620 630 0 0 {name=l67 sig_type=std_logic lab=S5_2}
C {lab_pin.sym} 1620 600 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MN1B2
W=0.8
L=0.15
nf=1
mult=1
ad=0.232
pd=2.18
as=0.232
ps=2.18
nrd=0.3625 nrs=0.3625
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l69 sig_type=std_logic lab=S5_2}
C {lab_pin.sym} 1980 600 0 0 {name=l70 sig_type=std_logic lab=RI}
C {lab_pin.sym} 2020 630 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 600 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MP22
W=0.8
L=0.15
nf=1
mult=1
ad=0.232
pd=2.18
as=0.232
ps=2.18
nrd=0.3625 nrs=0.3625
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l73 sig_type=std_logic lab=B2}
C {lab_pin.sym} -20 900 0 0 {name=l74 sig_type=std_logic lab=X1}
C {lab_pin.sym} 20 870 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 900 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MN2A2
W=0.8
L=0.15
nf=1
mult=1
ad=0.232
pd=2.18
as=0.232
ps=2.18
nrd=0.3625 nrs=0.3625
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l77 sig_type=std_logic lab=B2}
C {lab_pin.sym} 380 900 0 0 {name=l78 sig_type=std_logic lab=A2}
C {lab_pin.sym} 420 930 0 0 {name=l79 sig_type=std_logic lab=S2_2}
C {lab_pin.sym} 420 900 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MN2B2
W=0.8
L=0.15
nf=1
mult=1
ad=0.232
pd=2.18
as=0.232
ps=2.18
nrd=0.3625 nrs=0.3625
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l81 sig_type=std_logic lab=S2_2}
C {lab_pin.sym} 780 900 0 0 {name=l82 sig_type=std_logic lab=X1}
C {lab_pin.sym} 820 930 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 900 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MP32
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
C {lab_pin.sym} 1220 930 0 0 {name=l85 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1180 900 0 0 {name=l86 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1220 870 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 900 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=MPRX2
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
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1620 930 0 0 {name=l89 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1580 900 0 0 {name=l90 sig_type=std_logic lab=RI}
C {lab_pin.sym} 1620 870 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 900 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MN3A2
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
C {lab_pin.sym} 2020 870 0 0 {name=l93 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1980 900 0 0 {name=l94 sig_type=std_logic lab=X1}
C {lab_pin.sym} 2020 930 0 0 {name=l95 sig_type=std_logic lab=S3_2}
C {lab_pin.sym} 2020 900 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MN3B2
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
C {lab_pin.sym} 20 1170 0 0 {name=l97 sig_type=std_logic lab=S3_2}
C {lab_pin.sym} -20 1200 0 0 {name=l98 sig_type=std_logic lab=B2}
C {lab_pin.sym} 20 1230 0 0 {name=l99 sig_type=std_logic lab=S4_2}
C {lab_pin.sym} 20 1200 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MN3C2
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
C {lab_pin.sym} 420 1170 0 0 {name=l101 sig_type=std_logic lab=S4_2}
C {lab_pin.sym} 380 1200 0 0 {name=l102 sig_type=std_logic lab=RI}
C {lab_pin.sym} 420 1230 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1200 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MPQ
W=4
L=0.15
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 1230 0 0 {name=l105 sig_type=std_logic lab=Q}
C {lab_pin.sym} 780 1200 0 0 {name=l106 sig_type=std_logic lab=X2}
C {lab_pin.sym} 820 1170 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1200 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MNQ
W=1.3
L=0.15
nf=1
mult=1
ad=0.377
pd=3.18
as=0.377
ps=3.18
nrd=0.223077 nrs=0.223077
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l109 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1180 1200 0 0 {name=l110 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1220 1230 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1200 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MPE1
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
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=lg1 sig_type=std_logic lab=RN}
C {lab_pin.sym} -20 1500 0 0 {name=lg2 sig_type=std_logic lab=RST_B}
C {lab_pin.sym} 20 1470 0 0 {name=lg3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1500 0 0 {name=lg4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=MPE2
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
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 1530 0 0 {name=lg5 sig_type=std_logic lab=RN}
C {lab_pin.sym} 380 1500 0 0 {name=lg6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 420 1470 0 0 {name=lg7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1500 0 0 {name=lg8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=MNE1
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
C {lab_pin.sym} 820 1470 0 0 {name=lg9 sig_type=std_logic lab=RN}
C {lab_pin.sym} 780 1500 0 0 {name=lg10 sig_type=std_logic lab=RST_B}
C {lab_pin.sym} 820 1530 0 0 {name=lg11 sig_type=std_logic lab=SE}
C {lab_pin.sym} 820 1500 0 0 {name=lg12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=MNE2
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
C {lab_pin.sym} 1220 1470 0 0 {name=lg13 sig_type=std_logic lab=SE}
C {lab_pin.sym} 1180 1500 0 0 {name=lg14 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1220 1530 0 0 {name=lg15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1500 0 0 {name=lg16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1500 0 0 {name=MPE3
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
C {lab_pin.sym} 1620 1530 0 0 {name=lg17 sig_type=std_logic lab=RI}
C {lab_pin.sym} 1580 1500 0 0 {name=lg18 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1620 1470 0 0 {name=lg19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 1500 0 0 {name=lg20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=MNE3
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
C {lab_pin.sym} 2020 1470 0 0 {name=lg21 sig_type=std_logic lab=RI}
C {lab_pin.sym} 1980 1500 0 0 {name=lg22 sig_type=std_logic lab=RN}
C {lab_pin.sym} 2020 1530 0 0 {name=lg23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1500 0 0 {name=lg24 sig_type=std_logic lab=VSS}
