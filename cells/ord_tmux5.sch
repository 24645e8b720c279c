v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -2000 0 0 {name=p1 lab=T6}
C {ipin.sym} -600 -1960 0 0 {name=p2 lab=T7}
C {ipin.sym} -600 -1920 0 0 {name=p3 lab=T8}
C {ipin.sym} -600 -1880 0 0 {name=p4 lab=T9}
C {ipin.sym} -600 -1840 0 0 {name=p5 lab=T10}
C {ipin.sym} -600 -1800 0 0 {name=p6 lab=SEL0}
C {ipin.sym} -600 -1760 0 0 {name=p7 lab=SEL1}
C {ipin.sym} -600 -1720 0 0 {name=p8 lab=SEL2}
C {ipin.sym} -600 -1680 0 0 {name=p9 lab=SEL3}
C {ipin.sym} -600 -1640 0 0 {name=p10 lab=SEL4}
C {opin.sym} -600 -1600 0 0 {name=p11 lab=OUT}
C {iopin.sym} -600 -1560 0 0 {name=p12 lab=VDD}
C {iopin.sym} -600 -1520 0 0 {name=p13 lab=VSS}
T {ord_tmux5: 5:1 tree mux, T6 .. T10 -> OUT (SEL0 picks T6 .. SEL4 picks T10), one transmission-gate level, its select
path of kit standard cells (sky130_fd_sc_hd). A one-tap step of the select flips one state flop, clocked by the
later tap of the pair, and both gates of the step switch in the interval where both taps are HIGH (both X low, M
low), so OUT never glitches.

Topology.
Data path: each tap T_k -> inverter MNI_k/MPI_k -> X_k -> transmission gate MNT_k/MPT_k -> M -> output inverter
MNMK/MPMK -> OUT (OUT drives ord_obuf's input in ord_core). The tap sees only its inverter's gates, 1.95 um as
before.
Clocks, from X only (no kit input on a tap): each X_k drives a kit inv_1 XC_k (XB_k, the tap's polarity again, rising
at the tap's rise) and, for k = 7 .. 10, the CLK pin of the next-state flop XN_(k-6) (a dfxtp_1, rising edge = the
tap's fall); X6 drives the gate pair MND6/MPD6 (W 0.42/0.64, source and drain on their supply: a flop's clock input),
so every X carries the same gates. XB6 -> clkbuf_4 XCK6 -> CK6, the request register's clock (the rise of T6).
State: four thermometer bits TH1 .. TH4 (dfxbp_2 XTH1 .. XTH4, Q_k and QN_k); TH_k set means the selected tap is at or
beyond T(6+k). TH_k is clocked by XB(6+k) (the RISE of T(6+k), the later tap of the pair (5+k, 6+k)) from D = N_k.
Decode: tap j's gate is on while TH(j-6) is set and TH(j-5) clear (TH0 = 1, TH5 = 0): S6 = QN1, SB6 = Q1; S10 = Q4,
SB10 = QN4; S_j = NOR(QN(j-6), Q(j-5)) (nor2_2 XS_j) and SB_j = NAND(Q(j-6), QN(j-5)) (nand2_2 XSB_j) for j = 7, 8, 9.
A one-tap step flips one TH bit and moves only the old and the new tap's gates.
Request register: XA0 .. XA4 (dfxtp_1) sample SEL0 .. SEL4 at CK6's rise (T6's rise). Request code (kit or2, nor2):
U4 = A4, U3 = A3+A4, U2 = A2+U3, U1 = (A1+A2)+U3 (a bit at or beyond tap 6+k asked), NV = NOT(A0+U1) (no bit asked).
Next state, one tap a cycle (a211o_1, a221o_1 x2, a22o_1): DN_k = TH(k+1) + TH_k.NV + U_k.TH(k-1) (TH0 = 1, TH5 = 0),
taken by XN_k at the FALL of T(6+k) (X rises), and passed to TH_k at that tap's next rise.

Legality (the state stays a thermometer and moves one tap a cycle, for any A). In one cycle every XN_k samples the
state left by the previous cycle and one value of A (Timing). From a thermometer with j bits set: bits below j stay
set (TH(k+1) = 1); bit j clears only if V = 1 and U_j = 0 (a bit set below tap 6+j and none at or beyond it); bit
j+1 sets only if U(j+1) = 1; no other bit can change; and both cannot happen in one cycle (U(j+1) implies U_j).
So a request moves the state one tap a cycle towards the highest tap asked, each step in its own window, and
garbage SEL cannot break it: no bit set (NV = 1) holds the state; two bits set, as in a step with the new bit
early, ask for the higher (a step up is taken at once, a step down a cycle later); any other set is a legal,
one-tap-a-cycle move towards the highest bit set. The code is not a Gray code: the 11 other TH codes are illegal
(two gates on), and are filled towards a thermometer by the TH(k+1) term within two cycles; only an operating point
can start there (Power-up).

Timing (why every step switches inside its both-high window). Taps of stage delay d: the pair (a, a+1) is high from
T(a+1)'s rise to Ta's fall, the taps' high time less d (about 760 to 830 ps at ss in the 400 MHz deck, d = 260 ps).
TH_k flips at T(6+k)'s rise + X's fall (the timed edge, fast also on the selected tap) + XB's rise + CLK -> Q; the
gates follow one nor2/nand2 later. The clock comes from the fall of X, which is the data edge itself: on the
selected tap X also drives M, and its rise (the window's start in a both-low scheme) took 475 ps at ss with the
drawn M against about 250 unselected (docs/failures.md).
XN_k samples at T(6+k)'s fall + X's rise (250 to 475 ps) + the flop's clock path: TH(k+1) changed at T(7+k)'s rise
+ about 700 ps of the previous cycle, P/2 - d + (X's rise) earlier; TH(k-1) changes next at T(5+k)'s rise + 700,
P/2 - d later; N_k reaches TH_k by T(6+k)'s next rise, P/2 after its clock.
(The delays in this paragraph are estimates from the decks' stage delays and the kit cells' delays, not measured.)
A (CK6, T6's rise + about 350 ps, A settled about 750 ps after T6's rise) is steady from the N flops' first edge of a
cycle (T7's fall + X's rise) to their last (T10's fall + X's rise, T6's rise + P/2 + 4d + about 500 ps), so every
XN_k of a cycle takes one A; at 400 MHz, ss, d = 260: A settles 1.0 ns before the first and changes 0.4 ns after the
last; at 200 MHz, ss, d = 620: 2.4 ns and 0.25 ns. This needs P/2 + 4d + 500 < P + 750 ps: d < (P/2 + 250)/4,
375 ps at 400 MHz and 690 ps at 200 MHz.
Synchroniser: SEL is asynchronous to the taps; A is its first stage and XN its second: A has from its clock to XN's
first edge (P/2 + d + about 300 ps less the request code, about 1.1 ns at 400 MHz) to resolve, XN from its clock to
TH's (P/2). Latency: SEL to A up to one period, A to XN in the same cycle, XN to TH half a period: a step lands 1.5
to 2.7 periods after its SEL change (lat_<k>_cyc in the decks), and a three-tap request walks one tap a cycle.

Power-up: the flops take whatever state the operating point leaves; an illegal TH code turns two or three gates on
until the TH(k+1) term fills it (two cycles at most), then the state walks to the request one tap a cycle (up to
four). The decks start from the operating point with SEL on T6 and find no state move in the four cycles before
their first step (start_moves 0). Standby: static CMOS; taps parked low: X high, XB low, every flop holds, no gate
between two levels; taps parked high likewise.

Sizes (L = 0.15 throughout).
MNI_k/MPI_k W = 1.0/0.95: unchanged from the former cell, the line's mux-input gate area (ord_tload copies this
input), NMOS-heavier for the timed edge (T rise -> X fall).
MNT_k/MPT_k W = 1.3/0.42: the NMOS carries the timed edge (X fall -> M fall); the PMOS, at the least width, carries
M's rise; five gates' junctions sit on M. (0.84/0.42 at the drawn loads: slower; 2.0: 7 ps faster with M 12 fF and
more junction and select load; trials below.)
MNMK/MPMK W = 1.0/2.6: the output inverter, a separate pair, driving OUT (ord_obuf's input and 3.5 fF of wire).
Kit cells: dfxbp_2 for TH (its outputs drive 22 to 27 fF of drawn wire and the gates: the _1 flop's 0.65/1.0 output
left the step rails about 100 ps later), nor2_2/nand2_2 for the decode (12 to 14 fF each, about 100 ps faster than
_1), dfxtp_1 for A and N (not timed by the window), inv_1 for XB (a flop clock and a short wire), clkbuf_4 for CK6
(five clock pins and 47 fF of drawn wire to the request register at the cell's left end); the request code as a
tree (U1 two gates deep, NV three) with or2_2 and nor2_2 on U1, U2 and NV (28 to 37 fF of drawn wire each to the
four next-state gates): A's path to the first next-state flop (A's clock, CLK -> Q, the code, DN) must settle before
T7's fall + X's rise; a chain of or2_1 (NV five gates deep) and clkbuf_2 were replaced by these to shorten it, as the
last change, after bench line at tt had taken its last step a cycle late (it still does: Figures; the cause there
is the SEL change's place against the request register's edge).
What each flop buys: TH1 .. TH4 the state (one per tap step); XN1 .. XN4 the next state taken outside TH's window
from one request value and the neighbours' settled bits (without them a bit could see its neighbour change in the
same cycle, tcq against d, and two bits could move at once), and the synchroniser's second stage; XA0 .. XA4 the
first synchroniser stage and a one-value request per cycle (five bits, so that no bit set can hold). 13 flops.

Wire estimates (capa.sym CW_*): from the drawing (layout/ord_line.tcl, draw_ord_tmux5), ord_tmux5 extracted alone
in Magic (capacitance only, ext2spice cthresh 0, every coupling counted on each of its nets), 2026-12-21, the drawing
before the request code's last change: X6 .. X10 10.4 to 11.3 fF (CW 11 each), M 28.0, OUT 3.5, CK6 49, XB6 2.0,
XB7 .. XB10 2.6 to 3.6, Q1 .. Q4 24.5 to 26.9, QN1 .. QN4 12.7 to 22.2, S/SB 11.8 to 13.7, NV 40.9, U1 33, U2 28,
U3 20, A0 .. A4 4.6 to 12.8, N 6.6 to 7.7, DN 3.3 to 4.0 (CW_U12 5). The drawing of this commit: X6 10.4, X7 .. X10
12.8 to 14.1, CK6 47.2, NV 30.6, U1 37.3, U3 22.8, U12 3.5, the rest within 1 fF of the figures above; not taken
into the schematic (its figures below are on the estimates above). The taps' own routes inside the cell 2.0 to 2.1
fF (none here: the line's). The kit cells'
netlist has no junction areas (tools.md): their inner nodes and outputs simulate without junction capacitance in the
schematic; the extraction has it.
Transistors: 498 (data path 22, X6's pair 2, kit cells 474: 13 flops 344, logic and decode 114, clock cells 16), against
240 for the former cell: about 258 devices more in every whole-IP deck (tools.md: about 14% of an 1,800-device deck).

Figures (signoff sim signoff/ordith.toml blk_ord_tmux5 / blk_ord_tmux5_200 --corner tt, ss, ff, 2026-12-21,
schematic netlists with the estimates above; benches/blocks/ord_tmux5.sp: 400 MHz, band 01, VC 0.9 V, steps one
every four cycles at eight phases, a three-tap request each way, SEL with no bit set twice; ord_tmux5_200.sp the same
at 200 MHz, band 11, VC 0.85 V). Every move in its window, no runt, missing or extra OUT edge (edge_count_errors 0),
no state move while SEL has no bit set (hold_moves 0) nor in the four cycles before the first step (start_moves 0):
400 MHz: first rail after the later tap's rise / last rail before the earlier tap's fall, least over the 14 moves:
  tt 483.6 / 355.0 ps (d = 203 ps), ss 646.9 / 95.0 ps (d = 260), ff 365.1 / 548.1 ps (d = 152);
  T6 T7 T8 T9 T10 to OUT (50% rising, second cycle after the switch): tt 273.7 274.8 275.1 274.8 273.9 ps (spread over
  nine samples 1.4), ss 338.0 339.9 340.0 340.8 339.3 ps (2.9), ff 216.3 217.3 216.8 216.9 216.6 ps (1.1);
  latency, SEL to the step's last rail: 1.5 to 3.1 periods for one tap (ss), 3.3 to 4.7 for three taps;
  mean current with no step 211.1 / 201.6 / 222.2 uA (tt / ss / ff; the former cell 67.5 at ss), standby with the
  taps parked low 7.8 / 18.8 / 6.6 nA.
200 MHz: tt 509.6 / 1244.6 ps (d = 442), ss 705.6 / 875.6 ps (d = 584), ff 374.3 / 1534.5 ps (d = 325); T6 .. T10 to
  OUT tt 358.0 358.8 358.2 358.6 357.3 ps (1.5), ss 481.8 483.5 483.7 483.2 482.3 ps (1.9), ff 265.3 265.9 265.8
  265.8 265.3 ps (0.6) (band 11's slow edges: the former cell read 192 / 273 / 140 ps there); latency 1.4 to 2.4
  periods for one tap (ss), 3.4 to 4.0 for three; 109.0 / 104.7 / 115.0 uA with no step, standby with the taps
  parked high 5.3 / 33.5 / 3.3 nA.
On the drawn line's extraction (bench line of signoff/ord_line.toml, `signoff sim signoff/ord_line.toml line --corner
C`, 2026-12-21, the GDS of this commit; 400 MHz, band 00, VC 1.3 V): stage_min_ps 227.23 / 178.12 / 136.80 at ss / tt / ff
(the line with the former cell: 229.2 / 179.8 / 138.1); the mux takes every step: after each of the eight steps TM
runs on the tap asked for (the settled delays, ss: T7 356.1, T8 330.8, T9 322.7, T10 314.1, T9 321.7, T8 330.8, T7
356.1, T6 357.0 ps; tt: 279.1, 264.7, 262.4, 256.9, 262.3, 264.7, 279.1, 275.4 ps ; ff: 214.4, 206.1, 205.7, 202.8, 205.7, 206.1, 214.4, 209.9 ps), but steps_done reads 7 / 6 /
7 of 8 and tm_delay_spread_ps 690.2 / 202.0 / 411.4: the first setting (before step 1) is read while the cell still
walks from the state of its operating point (ss: lags of 1222, 774 and 1004 ps behind T6; ff: 747, 614, 477; the one
edge count error at ss lies there), and at tt the last step's first two TM rises in the bench's last settled window (two periods after
the SEL change) still came from T7 (456 and 458 ps behind T6): that step's SEL change fell just after the request
register's edge and waited a period (3.9 periods from the SEL change to the first rise on T6). tm_edge_errors 1 / 0
/ 0; tm_delay_ps 330.8 / 265.5 / 206.2. On the extraction the settled delay depends on the tap by up to 43 ps at ss
(22 at tt, 12 at ff: T10 fastest, T6 and T7 slowest), against under 3 ps on the schematic: the drawn X rails couple 2 to 3 fF
each into M (the leaf's extraction), so the other taps' X edges, before or after the selected one's, speed or slow
M (an inference from the coupling figures, not separated by a run). The narrowest TM pulses: high 1510.6 / 1311.8
ps against settled 1663.9 / 1497.8 (a step to an earlier tap shortens a high by a stage), low 508.3 / 943.6 against
785.3 / 1002.3 (at ss the low on T10 is 602 ps, against 785 over all settings: TM's fall on T10 is the late one).
The schematic line bench at ss (`signoff sim signoff/ordith.toml line --corner ss`, same date): stage_min_ps 149.4 (149.6 with the former cell),
stage_max_ps 1094 (1095), band_overlap_pct 22.24 (22.29); band 00's fast two-stage segments T0-T2 287.41, T2-T4
301.58 (both taps on ord_tload), T4-T6 301.72, T6-T8 301.72, T8-T10 301.97 ps (the mux's inputs): the dummies load
their taps as the mux's inputs do, within 0.4 ps a segment.
Against the former cell (its schematic at ss, 400 MHz, with 1.0 to 1.7 fF estimates): T6 to OUT 338 against 234 ps;
the same cell with those estimates (a run of this deck with CW_X 1.3, CW_M 1.0, CW_OUT 0, the earlier both-low form
with 1.3/0.42 gates and MK 1.0/2.6) read 218 to 220 ps. The drawn nets cost the difference: M carries 28 fF where
the former schematic assumed 1.
What was run: the six block decks and bench line on the extraction at ss, tt and ff, the schematic line bench at ss
(above), DRC and LVS of the line. Not run: bench model, agree, loop; mismatch; a sweep of the SEL time across the
request register's edge; the line's standby benches with this cell.
} -3600 -2600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNI6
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
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=X6}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=T6}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPI6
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
C {lab_pin.sym} 420 30 0 0 {name=l5 sig_type=std_logic lab=X6}
C {lab_pin.sym} 420 -30 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l7 sig_type=std_logic lab=T6}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNI7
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
C {lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=X7}
C {lab_pin.sym} 820 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 0 0 0 {name=l11 sig_type=std_logic lab=T7}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPI7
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
C {lab_pin.sym} 1220 30 0 0 {name=l13 sig_type=std_logic lab=X7}
C {lab_pin.sym} 1220 -30 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l15 sig_type=std_logic lab=T7}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MNI8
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
C {lab_pin.sym} 1620 -30 0 0 {name=l17 sig_type=std_logic lab=X8}
C {lab_pin.sym} 1620 30 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=l19 sig_type=std_logic lab=T8}
C {lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MPI8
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
C {lab_pin.sym} 2020 30 0 0 {name=l21 sig_type=std_logic lab=X8}
C {lab_pin.sym} 2020 -30 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l23 sig_type=std_logic lab=T8}
C {lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MNI9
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
C {lab_pin.sym} 2420 -30 0 0 {name=l25 sig_type=std_logic lab=X9}
C {lab_pin.sym} 2420 30 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2380 0 0 0 {name=l27 sig_type=std_logic lab=T9}
C {lab_pin.sym} 2420 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MPI9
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
C {lab_pin.sym} 2820 30 0 0 {name=l29 sig_type=std_logic lab=X9}
C {lab_pin.sym} 2820 -30 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2780 0 0 0 {name=l31 sig_type=std_logic lab=T9}
C {lab_pin.sym} 2820 0 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=MNI10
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
C {lab_pin.sym} 3220 -30 0 0 {name=l33 sig_type=std_logic lab=X10}
C {lab_pin.sym} 3220 30 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3180 0 0 0 {name=l35 sig_type=std_logic lab=T10}
C {lab_pin.sym} 3220 0 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=MPI10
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
C {lab_pin.sym} 3620 30 0 0 {name=l37 sig_type=std_logic lab=X10}
C {lab_pin.sym} 3620 -30 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3580 0 0 0 {name=l39 sig_type=std_logic lab=T10}
C {lab_pin.sym} 3620 0 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4000 0 0 0 {name=MNT6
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
C {lab_pin.sym} 4020 -30 0 0 {name=l41 sig_type=std_logic lab=X6}
C {lab_pin.sym} 4020 30 0 0 {name=l42 sig_type=std_logic lab=M}
C {lab_pin.sym} 3980 0 0 0 {name=l43 sig_type=std_logic lab=QN1}
C {lab_pin.sym} 4020 0 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4400 0 0 0 {name=MPT6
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
C {lab_pin.sym} 4420 30 0 0 {name=l45 sig_type=std_logic lab=X6}
C {lab_pin.sym} 4420 -30 0 0 {name=l46 sig_type=std_logic lab=M}
C {lab_pin.sym} 4380 0 0 0 {name=l47 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 4420 0 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNT7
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
C {lab_pin.sym} 20 270 0 0 {name=l49 sig_type=std_logic lab=X7}
C {lab_pin.sym} 20 330 0 0 {name=l50 sig_type=std_logic lab=M}
C {lab_pin.sym} -20 300 0 0 {name=l51 sig_type=std_logic lab=S7}
C {lab_pin.sym} 20 300 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MPT7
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
C {lab_pin.sym} 420 330 0 0 {name=l53 sig_type=std_logic lab=X7}
C {lab_pin.sym} 420 270 0 0 {name=l54 sig_type=std_logic lab=M}
C {lab_pin.sym} 380 300 0 0 {name=l55 sig_type=std_logic lab=SB7}
C {lab_pin.sym} 420 300 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MNT8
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
C {lab_pin.sym} 820 270 0 0 {name=l57 sig_type=std_logic lab=X8}
C {lab_pin.sym} 820 330 0 0 {name=l58 sig_type=std_logic lab=M}
C {lab_pin.sym} 780 300 0 0 {name=l59 sig_type=std_logic lab=S8}
C {lab_pin.sym} 820 300 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MPT8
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
C {lab_pin.sym} 1220 330 0 0 {name=l61 sig_type=std_logic lab=X8}
C {lab_pin.sym} 1220 270 0 0 {name=l62 sig_type=std_logic lab=M}
C {lab_pin.sym} 1180 300 0 0 {name=l63 sig_type=std_logic lab=SB8}
C {lab_pin.sym} 1220 300 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MNT9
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
C {lab_pin.sym} 1620 270 0 0 {name=l65 sig_type=std_logic lab=X9}
C {lab_pin.sym} 1620 330 0 0 {name=l66 sig_type=std_logic lab=M}
C {lab_pin.sym} 1580 300 0 0 {name=l67 sig_type=std_logic lab=S9}
C {lab_pin.sym} 1620 300 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=MPT9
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
C {lab_pin.sym} 2020 330 0 0 {name=l69 sig_type=std_logic lab=X9}
C {lab_pin.sym} 2020 270 0 0 {name=l70 sig_type=std_logic lab=M}
C {lab_pin.sym} 1980 300 0 0 {name=l71 sig_type=std_logic lab=SB9}
C {lab_pin.sym} 2020 300 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=MNT10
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
C {lab_pin.sym} 2420 270 0 0 {name=l73 sig_type=std_logic lab=X10}
C {lab_pin.sym} 2420 330 0 0 {name=l74 sig_type=std_logic lab=M}
C {lab_pin.sym} 2380 300 0 0 {name=l75 sig_type=std_logic lab=Q4}
C {lab_pin.sym} 2420 300 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 300 0 0 {name=MPT10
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
C {lab_pin.sym} 2820 330 0 0 {name=l77 sig_type=std_logic lab=X10}
C {lab_pin.sym} 2820 270 0 0 {name=l78 sig_type=std_logic lab=M}
C {lab_pin.sym} 2780 300 0 0 {name=l79 sig_type=std_logic lab=QN4}
C {lab_pin.sym} 2820 300 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3200 300 0 0 {name=MNMK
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
C {lab_pin.sym} 3220 270 0 0 {name=l81 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 3220 330 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3180 300 0 0 {name=l83 sig_type=std_logic lab=M}
C {lab_pin.sym} 3220 300 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3600 300 0 0 {name=MPMK
L=0.15
W=2.6
nf=1
ad=0.754
as=0.754
pd=5.78
ps=5.78
nrd=0.111538
nrs=0.111538
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3620 330 0 0 {name=l85 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 3620 270 0 0 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3580 300 0 0 {name=l87 sig_type=std_logic lab=M}
C {lab_pin.sym} 3620 300 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {sky130_stdcells/inv_1.sym} 4000 300 0 0 {name=XC6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 3960 300 0 0 {name=l89 sig_type=std_logic lab=X6}
C {lab_pin.sym} 4040 300 0 0 {name=l90 sig_type=std_logic lab=XB6}
C {sky130_stdcells/inv_1.sym} 4400 300 0 0 {name=XC7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 4360 300 0 0 {name=l91 sig_type=std_logic lab=X7}
C {lab_pin.sym} 4440 300 0 0 {name=l92 sig_type=std_logic lab=XB7}
C {sky130_stdcells/inv_1.sym} 0 600 0 0 {name=XC8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 600 0 0 {name=l93 sig_type=std_logic lab=X8}
C {lab_pin.sym} 40 600 0 0 {name=l94 sig_type=std_logic lab=XB8}
C {sky130_stdcells/inv_1.sym} 400 600 0 0 {name=XC9 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 600 0 0 {name=l95 sig_type=std_logic lab=X9}
C {lab_pin.sym} 440 600 0 0 {name=l96 sig_type=std_logic lab=XB9}
C {sky130_stdcells/inv_1.sym} 800 600 0 0 {name=XC10 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 760 600 0 0 {name=l97 sig_type=std_logic lab=X10}
C {lab_pin.sym} 840 600 0 0 {name=l98 sig_type=std_logic lab=XB10}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MND6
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
C {lab_pin.sym} 1220 570 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 630 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 600 0 0 {name=l101 sig_type=std_logic lab=X6}
C {lab_pin.sym} 1220 600 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MPD6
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
C {lab_pin.sym} 1620 630 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 570 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 600 0 0 {name=l105 sig_type=std_logic lab=X6}
C {lab_pin.sym} 1620 600 0 0 {name=l106 sig_type=std_logic lab=VDD}
C {sky130_stdcells/clkbuf_4.sym} 2000 600 0 0 {name=XCK6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1960 600 0 0 {name=l107 sig_type=std_logic lab=XB6}
C {lab_pin.sym} 2040 600 0 0 {name=l108 sig_type=std_logic lab=CK6}
C {sky130_stdcells/dfxtp_1.sym} 2400 600 0 0 {name=XA0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2310 590 0 0 {name=l109 sig_type=std_logic lab=CK6}
C {lab_pin.sym} 2310 610 0 0 {name=l110 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} 2490 590 0 0 {name=l111 sig_type=std_logic lab=A0}
C {sky130_stdcells/dfxtp_1.sym} 2800 600 0 0 {name=XA1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2710 590 0 0 {name=l112 sig_type=std_logic lab=CK6}
C {lab_pin.sym} 2710 610 0 0 {name=l113 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 2890 590 0 0 {name=l114 sig_type=std_logic lab=A1}
C {sky130_stdcells/dfxtp_1.sym} 3200 600 0 0 {name=XA2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 3110 590 0 0 {name=l115 sig_type=std_logic lab=CK6}
C {lab_pin.sym} 3110 610 0 0 {name=l116 sig_type=std_logic lab=SEL2}
C {lab_pin.sym} 3290 590 0 0 {name=l117 sig_type=std_logic lab=A2}
C {sky130_stdcells/dfxtp_1.sym} 3600 600 0 0 {name=XA3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 3510 590 0 0 {name=l118 sig_type=std_logic lab=CK6}
C {lab_pin.sym} 3510 610 0 0 {name=l119 sig_type=std_logic lab=SEL3}
C {lab_pin.sym} 3690 590 0 0 {name=l120 sig_type=std_logic lab=A3}
C {sky130_stdcells/dfxtp_1.sym} 4000 600 0 0 {name=XA4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 3910 590 0 0 {name=l121 sig_type=std_logic lab=CK6}
C {lab_pin.sym} 3910 610 0 0 {name=l122 sig_type=std_logic lab=SEL4}
C {lab_pin.sym} 4090 590 0 0 {name=l123 sig_type=std_logic lab=A4}
C {sky130_stdcells/or2_1.sym} 4400 600 0 0 {name=XU3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 4340 580 0 0 {name=l124 sig_type=std_logic lab=A3}
C {lab_pin.sym} 4340 620 0 0 {name=l125 sig_type=std_logic lab=A4}
C {lab_pin.sym} 4460 600 0 0 {name=l126 sig_type=std_logic lab=U3}
C {sky130_stdcells/or2_1.sym} 0 900 0 0 {name=XU12 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 880 0 0 {name=l127 sig_type=std_logic lab=A1}
C {lab_pin.sym} -60 920 0 0 {name=l128 sig_type=std_logic lab=A2}
C {lab_pin.sym} 60 900 0 0 {name=l129 sig_type=std_logic lab=U12}
C {sky130_stdcells/or2_2.sym} 400 900 0 0 {name=XU2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 340 880 0 0 {name=l130 sig_type=std_logic lab=A2}
C {lab_pin.sym} 340 920 0 0 {name=l131 sig_type=std_logic lab=U3}
C {lab_pin.sym} 460 900 0 0 {name=l132 sig_type=std_logic lab=U2}
C {sky130_stdcells/or2_2.sym} 800 900 0 0 {name=XU1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 740 880 0 0 {name=l133 sig_type=std_logic lab=U12}
C {lab_pin.sym} 740 920 0 0 {name=l134 sig_type=std_logic lab=U3}
C {lab_pin.sym} 860 900 0 0 {name=l135 sig_type=std_logic lab=U1}
C {sky130_stdcells/nor2_2.sym} 1200 900 0 0 {name=XNV VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1140 880 0 0 {name=l136 sig_type=std_logic lab=A0}
C {lab_pin.sym} 1140 920 0 0 {name=l137 sig_type=std_logic lab=U1}
C {lab_pin.sym} 1260 900 0 0 {name=l138 sig_type=std_logic lab=NV}
C {sky130_stdcells/a211o_1.sym} 1600 900 0 0 {name=XD1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1520 840 0 0 {name=l139 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 1520 880 0 0 {name=l140 sig_type=std_logic lab=NV}
C {lab_pin.sym} 1520 920 0 0 {name=l141 sig_type=std_logic lab=U1}
C {lab_pin.sym} 1520 960 0 0 {name=l142 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 1680 900 0 0 {name=l143 sig_type=std_logic lab=DN1}
C {sky130_stdcells/a221o_1.sym} 2000 900 0 0 {name=XD2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1920 820 0 0 {name=l144 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 1920 860 0 0 {name=l145 sig_type=std_logic lab=NV}
C {lab_pin.sym} 1920 900 0 0 {name=l146 sig_type=std_logic lab=U2}
C {lab_pin.sym} 1920 940 0 0 {name=l147 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 1920 980 0 0 {name=l148 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 2080 900 0 0 {name=l149 sig_type=std_logic lab=DN2}
C {sky130_stdcells/a221o_1.sym} 2400 900 0 0 {name=XD3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2320 820 0 0 {name=l150 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 2320 860 0 0 {name=l151 sig_type=std_logic lab=NV}
C {lab_pin.sym} 2320 900 0 0 {name=l152 sig_type=std_logic lab=U3}
C {lab_pin.sym} 2320 940 0 0 {name=l153 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 2320 980 0 0 {name=l154 sig_type=std_logic lab=Q4}
C {lab_pin.sym} 2480 900 0 0 {name=l155 sig_type=std_logic lab=DN3}
C {sky130_stdcells/a22o_1.sym} 2800 900 0 0 {name=XD4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2720 840 0 0 {name=l156 sig_type=std_logic lab=Q4}
C {lab_pin.sym} 2720 880 0 0 {name=l157 sig_type=std_logic lab=NV}
C {lab_pin.sym} 2720 920 0 0 {name=l158 sig_type=std_logic lab=A4}
C {lab_pin.sym} 2720 960 0 0 {name=l159 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 2880 900 0 0 {name=l160 sig_type=std_logic lab=DN4}
C {sky130_stdcells/dfxtp_1.sym} 3200 900 0 0 {name=XN1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 3110 890 0 0 {name=l161 sig_type=std_logic lab=X7}
C {lab_pin.sym} 3110 910 0 0 {name=l162 sig_type=std_logic lab=DN1}
C {lab_pin.sym} 3290 890 0 0 {name=l163 sig_type=std_logic lab=N1}
C {sky130_stdcells/dfxtp_1.sym} 3600 900 0 0 {name=XN2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 3510 890 0 0 {name=l164 sig_type=std_logic lab=X8}
C {lab_pin.sym} 3510 910 0 0 {name=l165 sig_type=std_logic lab=DN2}
C {lab_pin.sym} 3690 890 0 0 {name=l166 sig_type=std_logic lab=N2}
C {sky130_stdcells/dfxtp_1.sym} 4000 900 0 0 {name=XN3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 3910 890 0 0 {name=l167 sig_type=std_logic lab=X9}
C {lab_pin.sym} 3910 910 0 0 {name=l168 sig_type=std_logic lab=DN3}
C {lab_pin.sym} 4090 890 0 0 {name=l169 sig_type=std_logic lab=N3}
C {sky130_stdcells/dfxtp_1.sym} 4400 900 0 0 {name=XN4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 4310 890 0 0 {name=l170 sig_type=std_logic lab=X10}
C {lab_pin.sym} 4310 910 0 0 {name=l171 sig_type=std_logic lab=DN4}
C {lab_pin.sym} 4490 890 0 0 {name=l172 sig_type=std_logic lab=N4}
C {sky130_stdcells/dfxbp_2.sym} 0 1200 0 0 {name=XTH1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -90 1190 0 0 {name=l173 sig_type=std_logic lab=XB7}
C {lab_pin.sym} -90 1210 0 0 {name=l174 sig_type=std_logic lab=N1}
C {lab_pin.sym} 90 1190 0 0 {name=l175 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 90 1210 0 0 {name=l176 sig_type=std_logic lab=QN1}
C {sky130_stdcells/dfxbp_2.sym} 400 1200 0 0 {name=XTH2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 310 1190 0 0 {name=l177 sig_type=std_logic lab=XB8}
C {lab_pin.sym} 310 1210 0 0 {name=l178 sig_type=std_logic lab=N2}
C {lab_pin.sym} 490 1190 0 0 {name=l179 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 490 1210 0 0 {name=l180 sig_type=std_logic lab=QN2}
C {sky130_stdcells/dfxbp_2.sym} 800 1200 0 0 {name=XTH3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 710 1190 0 0 {name=l181 sig_type=std_logic lab=XB9}
C {lab_pin.sym} 710 1210 0 0 {name=l182 sig_type=std_logic lab=N3}
C {lab_pin.sym} 890 1190 0 0 {name=l183 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 890 1210 0 0 {name=l184 sig_type=std_logic lab=QN3}
C {sky130_stdcells/dfxbp_2.sym} 1200 1200 0 0 {name=XTH4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1110 1190 0 0 {name=l185 sig_type=std_logic lab=XB10}
C {lab_pin.sym} 1110 1210 0 0 {name=l186 sig_type=std_logic lab=N4}
C {lab_pin.sym} 1290 1190 0 0 {name=l187 sig_type=std_logic lab=Q4}
C {lab_pin.sym} 1290 1210 0 0 {name=l188 sig_type=std_logic lab=QN4}
C {sky130_stdcells/nor2_2.sym} 1600 1200 0 0 {name=XS7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1540 1180 0 0 {name=l189 sig_type=std_logic lab=QN1}
C {lab_pin.sym} 1540 1220 0 0 {name=l190 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 1660 1200 0 0 {name=l191 sig_type=std_logic lab=S7}
C {sky130_stdcells/nand2_2.sym} 2000 1200 0 0 {name=XSB7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1940 1180 0 0 {name=l192 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 1940 1220 0 0 {name=l193 sig_type=std_logic lab=QN2}
C {lab_pin.sym} 2060 1200 0 0 {name=l194 sig_type=std_logic lab=SB7}
C {sky130_stdcells/nor2_2.sym} 2400 1200 0 0 {name=XS8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2340 1180 0 0 {name=l195 sig_type=std_logic lab=QN2}
C {lab_pin.sym} 2340 1220 0 0 {name=l196 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 2460 1200 0 0 {name=l197 sig_type=std_logic lab=S8}
C {sky130_stdcells/nand2_2.sym} 2800 1200 0 0 {name=XSB8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2740 1180 0 0 {name=l198 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 2740 1220 0 0 {name=l199 sig_type=std_logic lab=QN3}
C {lab_pin.sym} 2860 1200 0 0 {name=l200 sig_type=std_logic lab=SB8}
C {sky130_stdcells/nor2_2.sym} 3200 1200 0 0 {name=XS9 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 3140 1180 0 0 {name=l201 sig_type=std_logic lab=QN3}
C {lab_pin.sym} 3140 1220 0 0 {name=l202 sig_type=std_logic lab=Q4}
C {lab_pin.sym} 3260 1200 0 0 {name=l203 sig_type=std_logic lab=S9}
C {sky130_stdcells/nand2_2.sym} 3600 1200 0 0 {name=XSB9 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 3540 1180 0 0 {name=l204 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 3540 1220 0 0 {name=l205 sig_type=std_logic lab=QN4}
C {lab_pin.sym} 3660 1200 0 0 {name=l206 sig_type=std_logic lab=SB9}
C {capa.sym} 4000 1200 0 0 {name=CW_X6
m=1
value=11f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 4000 1170 0 0 {name=l207 sig_type=std_logic lab=X6}
C {lab_pin.sym} 4000 1230 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {capa.sym} 4400 1200 0 0 {name=CW_X7
m=1
value=11f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 4400 1170 0 0 {name=l209 sig_type=std_logic lab=X7}
C {lab_pin.sym} 4400 1230 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {capa.sym} 0 1500 0 0 {name=CW_X8
m=1
value=11f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 0 1470 0 0 {name=l211 sig_type=std_logic lab=X8}
C {lab_pin.sym} 0 1530 0 0 {name=l212 sig_type=std_logic lab=VSS}
C {capa.sym} 400 1500 0 0 {name=CW_X9
m=1
value=11f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 400 1470 0 0 {name=l213 sig_type=std_logic lab=X9}
C {lab_pin.sym} 400 1530 0 0 {name=l214 sig_type=std_logic lab=VSS}
C {capa.sym} 800 1500 0 0 {name=CW_X10
m=1
value=11f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 800 1470 0 0 {name=l215 sig_type=std_logic lab=X10}
C {lab_pin.sym} 800 1530 0 0 {name=l216 sig_type=std_logic lab=VSS}
C {capa.sym} 1200 1500 0 0 {name=CW_M
m=1
value=28f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1200 1470 0 0 {name=l217 sig_type=std_logic lab=M}
C {lab_pin.sym} 1200 1530 0 0 {name=l218 sig_type=std_logic lab=VSS}
C {capa.sym} 1600 1500 0 0 {name=CW_OUT
m=1
value=3.5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1600 1470 0 0 {name=l219 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1600 1530 0 0 {name=l220 sig_type=std_logic lab=VSS}
C {capa.sym} 2000 1500 0 0 {name=CW_CK6
m=1
value=49f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2000 1470 0 0 {name=l221 sig_type=std_logic lab=CK6}
C {lab_pin.sym} 2000 1530 0 0 {name=l222 sig_type=std_logic lab=VSS}
C {capa.sym} 2400 1500 0 0 {name=CW_XB6
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2400 1470 0 0 {name=l223 sig_type=std_logic lab=XB6}
C {lab_pin.sym} 2400 1530 0 0 {name=l224 sig_type=std_logic lab=VSS}
C {capa.sym} 2800 1500 0 0 {name=CW_XB7
m=1
value=3.5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2800 1470 0 0 {name=l225 sig_type=std_logic lab=XB7}
C {lab_pin.sym} 2800 1530 0 0 {name=l226 sig_type=std_logic lab=VSS}
C {capa.sym} 3200 1500 0 0 {name=CW_XB8
m=1
value=3.5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3200 1470 0 0 {name=l227 sig_type=std_logic lab=XB8}
C {lab_pin.sym} 3200 1530 0 0 {name=l228 sig_type=std_logic lab=VSS}
C {capa.sym} 3600 1500 0 0 {name=CW_XB9
m=1
value=3.5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3600 1470 0 0 {name=l229 sig_type=std_logic lab=XB9}
C {lab_pin.sym} 3600 1530 0 0 {name=l230 sig_type=std_logic lab=VSS}
C {capa.sym} 4000 1500 0 0 {name=CW_XB10
m=1
value=3.5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 4000 1470 0 0 {name=l231 sig_type=std_logic lab=XB10}
C {lab_pin.sym} 4000 1530 0 0 {name=l232 sig_type=std_logic lab=VSS}
C {capa.sym} 4400 1500 0 0 {name=CW_Q1
m=1
value=24.5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 4400 1470 0 0 {name=l233 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 4400 1530 0 0 {name=l234 sig_type=std_logic lab=VSS}
C {capa.sym} 0 1800 0 0 {name=CW_QN1
m=1
value=13f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 0 1770 0 0 {name=l235 sig_type=std_logic lab=QN1}
C {lab_pin.sym} 0 1830 0 0 {name=l236 sig_type=std_logic lab=VSS}
C {capa.sym} 400 1800 0 0 {name=CW_Q2
m=1
value=27f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 400 1770 0 0 {name=l237 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 400 1830 0 0 {name=l238 sig_type=std_logic lab=VSS}
C {capa.sym} 800 1800 0 0 {name=CW_QN2
m=1
value=15f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 800 1770 0 0 {name=l239 sig_type=std_logic lab=QN2}
C {lab_pin.sym} 800 1830 0 0 {name=l240 sig_type=std_logic lab=VSS}
C {capa.sym} 1200 1800 0 0 {name=CW_Q3
m=1
value=27f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1200 1770 0 0 {name=l241 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 1200 1830 0 0 {name=l242 sig_type=std_logic lab=VSS}
C {capa.sym} 1600 1800 0 0 {name=CW_QN3
m=1
value=15f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1600 1770 0 0 {name=l243 sig_type=std_logic lab=QN3}
C {lab_pin.sym} 1600 1830 0 0 {name=l244 sig_type=std_logic lab=VSS}
C {capa.sym} 2000 1800 0 0 {name=CW_Q4
m=1
value=27f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2000 1770 0 0 {name=l245 sig_type=std_logic lab=Q4}
C {lab_pin.sym} 2000 1830 0 0 {name=l246 sig_type=std_logic lab=VSS}
C {capa.sym} 2400 1800 0 0 {name=CW_QN4
m=1
value=22f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2400 1770 0 0 {name=l247 sig_type=std_logic lab=QN4}
C {lab_pin.sym} 2400 1830 0 0 {name=l248 sig_type=std_logic lab=VSS}
C {capa.sym} 2800 1800 0 0 {name=CW_S7
m=1
value=12f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2800 1770 0 0 {name=l249 sig_type=std_logic lab=S7}
C {lab_pin.sym} 2800 1830 0 0 {name=l250 sig_type=std_logic lab=VSS}
C {capa.sym} 3200 1800 0 0 {name=CW_SB7
m=1
value=12.5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3200 1770 0 0 {name=l251 sig_type=std_logic lab=SB7}
C {lab_pin.sym} 3200 1830 0 0 {name=l252 sig_type=std_logic lab=VSS}
C {capa.sym} 3600 1800 0 0 {name=CW_S8
m=1
value=12.5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3600 1770 0 0 {name=l253 sig_type=std_logic lab=S8}
C {lab_pin.sym} 3600 1830 0 0 {name=l254 sig_type=std_logic lab=VSS}
C {capa.sym} 4000 1800 0 0 {name=CW_SB8
m=1
value=13f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 4000 1770 0 0 {name=l255 sig_type=std_logic lab=SB8}
C {lab_pin.sym} 4000 1830 0 0 {name=l256 sig_type=std_logic lab=VSS}
C {capa.sym} 4400 1800 0 0 {name=CW_S9
m=1
value=12.5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 4400 1770 0 0 {name=l257 sig_type=std_logic lab=S9}
C {lab_pin.sym} 4400 1830 0 0 {name=l258 sig_type=std_logic lab=VSS}
C {capa.sym} 0 2100 0 0 {name=CW_SB9
m=1
value=14f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 0 2070 0 0 {name=l259 sig_type=std_logic lab=SB9}
C {lab_pin.sym} 0 2130 0 0 {name=l260 sig_type=std_logic lab=VSS}
C {capa.sym} 400 2100 0 0 {name=CW_NV
m=1
value=41f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 400 2070 0 0 {name=l261 sig_type=std_logic lab=NV}
C {lab_pin.sym} 400 2130 0 0 {name=l262 sig_type=std_logic lab=VSS}
C {capa.sym} 800 2100 0 0 {name=CW_U1
m=1
value=33f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 800 2070 0 0 {name=l263 sig_type=std_logic lab=U1}
C {lab_pin.sym} 800 2130 0 0 {name=l264 sig_type=std_logic lab=VSS}
C {capa.sym} 1200 2100 0 0 {name=CW_U12
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1200 2070 0 0 {name=l265 sig_type=std_logic lab=U12}
C {lab_pin.sym} 1200 2130 0 0 {name=l266 sig_type=std_logic lab=VSS}
C {capa.sym} 1600 2100 0 0 {name=CW_U2
m=1
value=28f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1600 2070 0 0 {name=l267 sig_type=std_logic lab=U2}
C {lab_pin.sym} 1600 2130 0 0 {name=l268 sig_type=std_logic lab=VSS}
C {capa.sym} 2000 2100 0 0 {name=CW_U3
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2000 2070 0 0 {name=l269 sig_type=std_logic lab=U3}
C {lab_pin.sym} 2000 2130 0 0 {name=l270 sig_type=std_logic lab=VSS}
C {capa.sym} 2400 2100 0 0 {name=CW_A0
m=1
value=9f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2400 2070 0 0 {name=l271 sig_type=std_logic lab=A0}
C {lab_pin.sym} 2400 2130 0 0 {name=l272 sig_type=std_logic lab=VSS}
C {capa.sym} 2800 2100 0 0 {name=CW_A1
m=1
value=9f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2800 2070 0 0 {name=l273 sig_type=std_logic lab=A1}
C {lab_pin.sym} 2800 2130 0 0 {name=l274 sig_type=std_logic lab=VSS}
C {capa.sym} 3200 2100 0 0 {name=CW_A2
m=1
value=7f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3200 2070 0 0 {name=l275 sig_type=std_logic lab=A2}
C {lab_pin.sym} 3200 2130 0 0 {name=l276 sig_type=std_logic lab=VSS}
C {capa.sym} 3600 2100 0 0 {name=CW_A3
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3600 2070 0 0 {name=l277 sig_type=std_logic lab=A3}
C {lab_pin.sym} 3600 2130 0 0 {name=l278 sig_type=std_logic lab=VSS}
C {capa.sym} 4000 2100 0 0 {name=CW_A4
m=1
value=13f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 4000 2070 0 0 {name=l279 sig_type=std_logic lab=A4}
C {lab_pin.sym} 4000 2130 0 0 {name=l280 sig_type=std_logic lab=VSS}
C {capa.sym} 4400 2100 0 0 {name=CW_N1
m=1
value=7f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 4400 2070 0 0 {name=l281 sig_type=std_logic lab=N1}
C {lab_pin.sym} 4400 2130 0 0 {name=l282 sig_type=std_logic lab=VSS}
C {capa.sym} 0 2400 0 0 {name=CW_N2
m=1
value=7f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 0 2370 0 0 {name=l283 sig_type=std_logic lab=N2}
C {lab_pin.sym} 0 2430 0 0 {name=l284 sig_type=std_logic lab=VSS}
C {capa.sym} 400 2400 0 0 {name=CW_N3
m=1
value=8f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 400 2370 0 0 {name=l285 sig_type=std_logic lab=N3}
C {lab_pin.sym} 400 2430 0 0 {name=l286 sig_type=std_logic lab=VSS}
C {capa.sym} 800 2400 0 0 {name=CW_N4
m=1
value=7f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 800 2370 0 0 {name=l287 sig_type=std_logic lab=N4}
C {lab_pin.sym} 800 2430 0 0 {name=l288 sig_type=std_logic lab=VSS}
C {capa.sym} 1200 2400 0 0 {name=CW_DN1
m=1
value=3.5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1200 2370 0 0 {name=l289 sig_type=std_logic lab=DN1}
C {lab_pin.sym} 1200 2430 0 0 {name=l290 sig_type=std_logic lab=VSS}
C {capa.sym} 1600 2400 0 0 {name=CW_DN2
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1600 2370 0 0 {name=l291 sig_type=std_logic lab=DN2}
C {lab_pin.sym} 1600 2430 0 0 {name=l292 sig_type=std_logic lab=VSS}
C {capa.sym} 2000 2400 0 0 {name=CW_DN3
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2000 2370 0 0 {name=l293 sig_type=std_logic lab=DN3}
C {lab_pin.sym} 2000 2430 0 0 {name=l294 sig_type=std_logic lab=VSS}
C {capa.sym} 2400 2400 0 0 {name=CW_DN4
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2400 2370 0 0 {name=l295 sig_type=std_logic lab=DN4}
C {lab_pin.sym} 2400 2430 0 0 {name=l296 sig_type=std_logic lab=VSS}
