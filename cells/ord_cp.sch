v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ord_cp: cascoded current-steering charge pump whose currents are mirrored from the line's starving gate VN and scaled
by the pump code c = IP3..IP0 (IP0 the LSB): Icp = (2 + c)/48 x I_stage, I_stage being one stage's starving current
(four line units, NMOS W=1 L=0.3 at VN); c = 0..15 gives 0.042 .. 0.354 of I_stage. OUT drives the filter's VCP.

Topology.
Reference: MR, one line unit (nfet W=1 L=0.3, gate VN, the converter's diode unit), draws the unit current I_u from
the PMOS diode bank: 12 PMOS segments in parallel, each a source unit (MPDS) under a cascode unit (MPDC, gate VBPC),
the source gates PG tied to the cascode drains (a low-voltage cascode diode). Each PMOS segment so carries I_u/12.
UP: 17 PMOS segments at PG (source MUOSg, cascode MUOCg) into ZP, in groups g = 0 (2 segments, always on) and g = 1..4
(1, 2, 4, 8 segments, bits IP0..IP3):
Icp_up = (2 + c) I_u/12 = (2 + c)/48 I_stage.
DN: 2 PMOS segments (MPFS, MPFC) feed I_u/6 into the NMOS diode bank, 2 NMOS segments (source MNDS, cascode MNDC at
VBNC, gate NG at the cascode drains); 17 NMOS segments at NG (MDOSg, MDOCg) in the same groups sink Icp_dn from ZN.
Up and down thus come from the one reference through identical segments with equal drain voltages on every source
unit (the cascodes set them), and differ only by the segments' mismatch and the cascodes' output resistance.
Code: a group whose bit is 1 has its cascode gates on VBPC (MGPCgS) and VBNC (MGNCgS); a group whose bit is 0 has them
clamped to VDD (MGPCgC) and VSS (MGNCgC), and its source units carry no current. MIgN/MIgP make IP0B..IP3B.
Cascode gates, self-biased (VBNC and VBPC are outputs): MBNS, a PMOS source unit at PG (I_u/12), feeds the NMOS diode
MBN (VBNC); its copy MBPS (gate VBNC) draws the same current through the PMOS diode MBP (VBPC). Both follow the pump
current, so the source units stay just above saturation while the current moves over its range (Icp about 1.4 to
166 uA over codes, VC and corners), which a fixed gate voltage from ord_bias could not give at both ends.
Steering: ZP goes to OUT through MPW1 (gate UP_B) or to the dummy node DUM through MPW2 (gate UP); ZN to OUT through
MNW1 (gate DN) with its PMOS half MDW1 (gate DN_B), or to DUM through MNW2 (DN_B) with MDW2 (DN). The sources never
switch off; when both sides are idle the up current flows through DUM into the down side.
Follower: DUM is held at OUT by two five-transistor amplifiers in unity gain on the same output, so that ZP and ZN
sit at the same voltage whichever way they are steered: an NMOS-input one (pair MA1/MA2, PMOS low-threshold mirror
MA3/MA4, tail MTN = 6 NMOS source units at NG, I_u/2) that works in the upper part of the range, and a PMOS-input one
(pair MB1/MB2, NMOS mirror MB3/MB4, tail MTP = 6 PMOS source units at PG) that works in the lower part; CD is DUM's
reservoir. No ideal part: the follower is transistors.
Standby: EN low puts the converter's VN at VSS and VP at VDD, which switches MR and everything after it off; the
clamps MEP1 (PG to VDD), MEP2 (VBPC to VDD), MEN1 (NG to VSS), MEN2 (VBNC to VSS) hold every source unit and cascode
off, so the output switches see no current and nothing draws static current. MEI1/MEI2 make ENB.
VP is not used inside: deriving the up current from VP would add the converter's own NMOS-to-PMOS difference (2 to
10% in its block deck) to the pump's up/down match; the port stays for the parent's wiring.

Block deck (benches/blocks/ord_cp.sp, blk_ord_cp; signoff sim, schematic netlists, tt, ss and ff, 2026-12-19;
VC = OUT; with the degenerated control converter (MNC with a res_high_po in its source)):
  tt: worst up/down match over VC = 0.5 .. 1.3 V (0.05 V steps) -0.33, -0.47, -0.92, -1.65 % at c = 0, 5, 10, 15;
      Icp_up at VC = 0.5 / 0.9 / 1.3 V: c = 0 2.14 / 8.99 / 16.4 uA, c = 15 18.1 / 76.4 / 137 uA; p = Icp_up/I_stage c = 0 0.0414 .. 0.0406, c = 15 0.351 .. 0.340
      (design 0.0417 and 0.354); net current at lock, VC = 0.5 / 0.7 / 0.9 / 1.1 / 1.3 V, as static offset at 400 MHz:
      c =  0: +31.7 / -26.9 / -30.4 / +22.8 / +36.6 ps
      c =  5: -16.8 / -22.0 / -16.4 / +2.7 / +1.5 ps
      c = 10: -16.2 / -12.4 / -7.6 / -2.0 / -19.0 ps
      c = 15: -12.7 / -6.8 / -3.3 / -12.9 / -28.9 ps
      pump supply at lock 108 .. 176 uA at VC = 0.9 V (c = 0 .. 15); EN low: 2.99 nA for converter, pump and filter.
  ss: worst up/down match over VC = 0.5 .. 1.3 V (0.05 V steps) -0.99, -1.61, -2.49, -3.71 % at c = 0, 5, 10, 15;
      Icp_up at VC = 0.5 / 0.9 / 1.3 V: c = 0 2.23 / 8.04 / 13.8 uA, c = 15 18.9 / 68.3 / 114 uA; p = Icp_up/I_stage c = 0 0.0419 .. 0.0407, c = 15 0.356 .. 0.336
      (design 0.0417 and 0.354); net current at lock, VC = 0.5 / 0.7 / 0.9 / 1.1 / 1.3 V, as static offset at 400 MHz:
      c =  0: +8.6 / -45.6 / -2.2 / +53.0 / +10.1 ps
      c =  5: -30.2 / -31.0 / -6.4 / +11.7 / -2.8 ps
      c = 10: -24.3 / -16.4 / -2.7 / -14.6 / -29.7 ps
      c = 15: -17.3 / -8.1 / -2.6 / -27.6 / -42.0 ps
      pump supply at lock 99 .. 159 uA at VC = 0.9 V (c = 0 .. 15); EN low: 88 nA for converter, pump and filter.
  ff: worst up/down match over VC = 0.5 .. 1.3 V (0.05 V steps) -0.29, -0.41, -0.49, -0.75 % at c = 0, 5, 10, 15;
      Icp_up at VC = 0.5 / 0.9 / 1.3 V: c = 0 2.54 / 10.6 / 19.7 uA, c = 15 21.5 / 90.2 / 166 uA; p = Icp_up/I_stage c = 0 0.0410 .. 0.0406, c = 15 0.349 .. 0.343
      (design 0.0417 and 0.354); net current at lock, VC = 0.5 / 0.7 / 0.9 / 1.1 / 1.3 V, as static offset at 400 MHz:
      c =  0: +37.3 / -13.4 / -27.7 / -7.5 / +35.9 ps
      c =  5: -10.9 / -15.5 / -14.7 / -6.4 / +4.5 ps
      c = 10: -11.6 / -9.5 / -7.5 / -3.4 / -13.3 ps
      c = 15: -9.4 / -5.8 / -4.1 / -5.4 / -24.3 ps
      pump supply at lock 128 .. 207 uA at VC = 0.9 V (c = 0 .. 15); EN low: 0.353 nA for converter, pump and filter.
  The worst match is at 1.3 V everywhere, where the up side has the least headroom. I_stage: four line units at
  VDS = 0.9 V on VN (a probe, as in the converter's block deck). The offset is the phase error the loop holds to
  cancel the net charge; the fine code's trim takes it up. Tables of every code and VC: the deck's figures.
  With the converter as it stood before its degeneration the same deck gave worst matches of -0.86, -2.20 and -0.47 %
  (c = 15; tt, ss, ff) and offsets within -42 .. +58 ps.

Sizes and reasons:
MR nfet W=1 L=0.3: the line's NMOS starving unit, the same W and L as the converter's diode MND (the kit's models
are binned by W and L), so that its current is the line's unit current.
PMOS segment: source W=8 L=0.5, cascode W=8 L=0.3 (MPDS/MPDC m=12, MPFS/MPFC m=2, MUOSg/MUOCg m = 2, 1, 2, 4, 8, MBNS
m=1, MTP m=6): W/L = 16 and 27 keep both in saturation with the least voltage at the top of the range, where the up
side has VDD - 1.3 V = 0.41 V at ss for source, cascode and switch with up to 6.7 uA a segment (c = 15: 114 uA).
NMOS segment: source W=2 L=0.5, cascode W=2 L=0.3 (MNDS/MNDC m=2, MDOSg/MDOCg, MTN m=6): the down side's headroom is
widest where its current is largest (high VC), so a quarter of the PMOS width suffices.
MBN, MBPS nfet W=1 L=4: the NMOS cascode gate's diode; L = 4 puts the NMOS source units at 105 to 310 mV of VDS over
VC and corners (blk_ord_bias); with L = 2 they sat at 62 mV at VC = 0.5 V (tt) and the match at the low end was 0.5%
rather than 0.1% (ss).
MBP pfet W=1 L=1: the PMOS cascode gate's diode: the PMOS source units sit at VSD = 185 to 294 mV over VC and
corners (blk_ord_bias), VBPC 0.41 to 0.77 V, VBNC 0.70 to 1.09 V.
MPW1, MPW2 pfet W=4 L=0.15: with W = 2 their drop at 82 uA took the up side out of saturation: the match at ss,
c = 15, 1.3 V was -7.2% (W = 4: -2.2%).
MNW1, MNW2 nfet W=1 L=0.15 with MDW1, MDW2 pfet W=1 L=0.15: at high OUT a lone NMOS switch runs as a source follower
and ZN swings with the DN/DN_B crossing, which put -2.3 uA of net current at lock into OUT at c = 15, 1.3 V (tt); the
PMOS halves hold ZN near OUT there (-1.25 uA). PMOS switches with NMOS halves as well, and wider switches (W = 4 and 2
with halves of 2 and 4), were tried: the net current at 0.9 V grew to -0.7 and -1.5 uA at c = 15 (tt).
MA1, MA2 nfet W=10 L=1; MA3, MA4 pfet_01v8_lvt W=20 L=2; MB1, MB2 pfet W=20 L=1; MB3, MB4 nfet W=10 L=2: regular-
threshold pairs cut each amplifier off in the other's part of the range, where its mirror is far from balance;
low-threshold pairs of L = 0.5 (the previous pump's follower, doubled) left DUM 13 mV above OUT at 0.5 V and 13 mV
below at 1.3 V (idle, c = 0, tt), these sizes 3 to 5 mV.
MTN, MTP (6 segments, I_u/2): a fixed tail; tails that scaled with the code (2 + c segments) starved the NMOS
amplifier's mirror at c = 15 and 1.3 V and left DUM 39 mV low (ss). The follower can therefore carry the whole idle
side's current (2 + c segments) up to c = 4 at the ends of the range, where one amplifier works, and c = 10 in the
middle, where both do; beyond that a long one-sided pulse lets DUM sag, which costs only acquisition, not the locked
state, where the pulses overlap.
CD cap_mim_m3_1 W=10 L=10 (207 fF): DUM's reservoir through pulses.
MGPCgS, MGPCgC, MGNCgS, MGNCgC, MEP1, MEP2, MEN1, MEN2 W=0.42 L=0.15: they only pass or clamp gate voltages.
MEI1, MIgN W=0.42 / MEI2, MIgP W=0.84 L=0.15: inverters.
Junction areas: one finger each, ad = as = 0.29*W, pd = ps = 2*(W + 0.29) (per finger where m > 1).} -1400 -1600 0 0 0.25 0.25 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=UP}
C {ipin.sym} -200 40 0 0 {name=p2 lab=UP_B}
C {ipin.sym} -200 80 0 0 {name=p3 lab=DN}
C {ipin.sym} -200 120 0 0 {name=p4 lab=DN_B}
C {iopin.sym} -200 160 0 0 {name=p5 lab=OUT}
C {ipin.sym} -200 200 0 0 {name=p6 lab=EN}
C {ipin.sym} -200 240 0 0 {name=p7 lab=VN}
C {ipin.sym} -200 280 0 0 {name=p8 lab=VP}
C {ipin.sym} -200 320 0 0 {name=p9 lab=IP0}
C {ipin.sym} -200 360 0 0 {name=p10 lab=IP1}
C {ipin.sym} -200 400 0 0 {name=p11 lab=IP2}
C {ipin.sym} -200 440 0 0 {name=p12 lab=IP3}
C {opin.sym} -200 480 0 0 {name=p13 lab=VBNC}
C {opin.sym} -200 520 0 0 {name=p14 lab=VBPC}
C {iopin.sym} -200 560 0 0 {name=p15 lab=VDD}
C {iopin.sym} -200 600 0 0 {name=p16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MEI1
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -20 1000 0 0 {name=l1 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 1000 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 970 0 0 {name=l3 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 1030 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=MEI2
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 180 1000 0 0 {name=l5 sig_type=std_logic lab=EN}
C {lab_pin.sym} 220 1000 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1030 0 0 {name=l7 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 220 970 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=MI1N
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 1000 0 0 {name=l9 sig_type=std_logic lab=IP0}
C {lab_pin.sym} 420 1000 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 970 0 0 {name=l11 sig_type=std_logic lab=IP0B}
C {lab_pin.sym} 420 1030 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=MI1P
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 1000 0 0 {name=l13 sig_type=std_logic lab=IP0}
C {lab_pin.sym} 620 1000 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1030 0 0 {name=l15 sig_type=std_logic lab=IP0B}
C {lab_pin.sym} 620 970 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MI2N
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 780 1000 0 0 {name=l17 sig_type=std_logic lab=IP1}
C {lab_pin.sym} 820 1000 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 970 0 0 {name=l19 sig_type=std_logic lab=IP1B}
C {lab_pin.sym} 820 1030 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1000 0 0 {name=MI2P
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 980 1000 0 0 {name=l21 sig_type=std_logic lab=IP1}
C {lab_pin.sym} 1020 1000 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 1030 0 0 {name=l23 sig_type=std_logic lab=IP1B}
C {lab_pin.sym} 1020 970 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MI3N
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1180 1000 0 0 {name=l25 sig_type=std_logic lab=IP2}
C {lab_pin.sym} 1220 1000 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 970 0 0 {name=l27 sig_type=std_logic lab=IP2B}
C {lab_pin.sym} 1220 1030 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1000 0 0 {name=MI3P
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1380 1000 0 0 {name=l29 sig_type=std_logic lab=IP2}
C {lab_pin.sym} 1420 1000 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 1030 0 0 {name=l31 sig_type=std_logic lab=IP2B}
C {lab_pin.sym} 1420 970 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1000 0 0 {name=MI4N
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 1000 0 0 {name=l33 sig_type=std_logic lab=IP3}
C {lab_pin.sym} 1620 1000 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 970 0 0 {name=l35 sig_type=std_logic lab=IP3B}
C {lab_pin.sym} 1620 1030 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1000 0 0 {name=MI4P
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1780 1000 0 0 {name=l37 sig_type=std_logic lab=IP3}
C {lab_pin.sym} 1820 1000 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 1030 0 0 {name=l39 sig_type=std_logic lab=IP3B}
C {lab_pin.sym} 1820 970 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1000 0 0 {name=MR
L=0.3
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1980 1000 0 0 {name=l41 sig_type=std_logic lab=VN}
C {lab_pin.sym} 2020 1000 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 970 0 0 {name=l43 sig_type=std_logic lab=PG}
C {lab_pin.sym} 2020 1030 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1000 0 0 {name=MPDS
L=0.5
W=8
nf=1
mult=12
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2180 1000 0 0 {name=l45 sig_type=std_logic lab=PG}
C {lab_pin.sym} 2220 1000 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 1030 0 0 {name=l47 sig_type=std_logic lab=PDX}
C {lab_pin.sym} 2220 970 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1250 0 0 {name=MPDC
L=0.3
W=8
nf=1
mult=12
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -20 1250 0 0 {name=l49 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 20 1250 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1280 0 0 {name=l51 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 1220 0 0 {name=l52 sig_type=std_logic lab=PDX}
C {sky130_fd_pr/pfet_01v8.sym} 200 1250 0 0 {name=MPFS
L=0.5
W=8
nf=1
mult=2
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 180 1250 0 0 {name=l53 sig_type=std_logic lab=PG}
C {lab_pin.sym} 220 1250 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1280 0 0 {name=l55 sig_type=std_logic lab=PFX}
C {lab_pin.sym} 220 1220 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 1250 0 0 {name=MPFC
L=0.3
W=8
nf=1
mult=2
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 1250 0 0 {name=l57 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 420 1250 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1280 0 0 {name=l59 sig_type=std_logic lab=NG}
C {lab_pin.sym} 420 1220 0 0 {name=l60 sig_type=std_logic lab=PFX}
C {sky130_fd_pr/nfet_01v8.sym} 600 1250 0 0 {name=MNDS
L=0.5
W=2
nf=1
mult=2
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 1250 0 0 {name=l61 sig_type=std_logic lab=NG}
C {lab_pin.sym} 620 1250 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1220 0 0 {name=l63 sig_type=std_logic lab=NDX}
C {lab_pin.sym} 620 1280 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1250 0 0 {name=MNDC
L=0.3
W=2
nf=1
mult=2
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 780 1250 0 0 {name=l65 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 820 1250 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1220 0 0 {name=l67 sig_type=std_logic lab=NG}
C {lab_pin.sym} 820 1280 0 0 {name=l68 sig_type=std_logic lab=NDX}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1250 0 0 {name=MBNS
L=0.5
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 980 1250 0 0 {name=l69 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1020 1250 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 1280 0 0 {name=l71 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1020 1220 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1250 0 0 {name=MBN
L=4
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1180 1250 0 0 {name=l73 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1220 1250 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1220 0 0 {name=l75 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1220 1280 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1250 0 0 {name=MBPS
L=4
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1380 1250 0 0 {name=l77 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1420 1250 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1220 0 0 {name=l79 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1420 1280 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1250 0 0 {name=MBP
L=1
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 1250 0 0 {name=l81 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1620 1250 0 0 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 1280 0 0 {name=l83 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1620 1220 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1250 0 0 {name=MUOS0
L=0.5
W=8
nf=1
mult=2
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1780 1250 0 0 {name=l85 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1820 1250 0 0 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 1280 0 0 {name=l87 sig_type=std_logic lab=PX0}
C {lab_pin.sym} 1820 1220 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1250 0 0 {name=MUOC0
L=0.3
W=8
nf=1
mult=2
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1980 1250 0 0 {name=l89 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 2020 1250 0 0 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 1280 0 0 {name=l91 sig_type=std_logic lab=ZP}
C {lab_pin.sym} 2020 1220 0 0 {name=l92 sig_type=std_logic lab=PX0}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1250 0 0 {name=MDOS0
L=0.5
W=2
nf=1
mult=2
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2180 1250 0 0 {name=l93 sig_type=std_logic lab=NG}
C {lab_pin.sym} 2220 1250 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 1220 0 0 {name=l95 sig_type=std_logic lab=NX0}
C {lab_pin.sym} 2220 1280 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MDOC0
L=0.3
W=2
nf=1
mult=2
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -20 1500 0 0 {name=l97 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 20 1500 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1470 0 0 {name=l99 sig_type=std_logic lab=ZN}
C {lab_pin.sym} 20 1530 0 0 {name=l100 sig_type=std_logic lab=NX0}
C {sky130_fd_pr/pfet_01v8.sym} 200 1500 0 0 {name=MUOS1
L=0.5
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 180 1500 0 0 {name=l101 sig_type=std_logic lab=PG}
C {lab_pin.sym} 220 1500 0 0 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1530 0 0 {name=l103 sig_type=std_logic lab=PX1}
C {lab_pin.sym} 220 1470 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=MUOC1
L=0.3
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 1500 0 0 {name=l105 sig_type=std_logic lab=GPC1}
C {lab_pin.sym} 420 1500 0 0 {name=l106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1530 0 0 {name=l107 sig_type=std_logic lab=ZP}
C {lab_pin.sym} 420 1470 0 0 {name=l108 sig_type=std_logic lab=PX1}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=MDOS1
L=0.5
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 1500 0 0 {name=l109 sig_type=std_logic lab=NG}
C {lab_pin.sym} 620 1500 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1470 0 0 {name=l111 sig_type=std_logic lab=NX1}
C {lab_pin.sym} 620 1530 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=MDOC1
L=0.3
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 780 1500 0 0 {name=l113 sig_type=std_logic lab=GNC1}
C {lab_pin.sym} 820 1500 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1470 0 0 {name=l115 sig_type=std_logic lab=ZN}
C {lab_pin.sym} 820 1530 0 0 {name=l116 sig_type=std_logic lab=NX1}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1500 0 0 {name=MGPC1S
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 980 1500 0 0 {name=l117 sig_type=std_logic lab=IP0B}
C {lab_pin.sym} 1020 1500 0 0 {name=l118 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 1530 0 0 {name=l119 sig_type=std_logic lab=GPC1}
C {lab_pin.sym} 1020 1470 0 0 {name=l120 sig_type=std_logic lab=VBPC}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=MGPC1C
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1180 1500 0 0 {name=l121 sig_type=std_logic lab=IP0}
C {lab_pin.sym} 1220 1500 0 0 {name=l122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1530 0 0 {name=l123 sig_type=std_logic lab=GPC1}
C {lab_pin.sym} 1220 1470 0 0 {name=l124 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1500 0 0 {name=MGNC1S
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1380 1500 0 0 {name=l125 sig_type=std_logic lab=IP0}
C {lab_pin.sym} 1420 1500 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1470 0 0 {name=l127 sig_type=std_logic lab=GNC1}
C {lab_pin.sym} 1420 1530 0 0 {name=l128 sig_type=std_logic lab=VBNC}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1500 0 0 {name=MGNC1C
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 1500 0 0 {name=l129 sig_type=std_logic lab=IP0B}
C {lab_pin.sym} 1620 1500 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1470 0 0 {name=l131 sig_type=std_logic lab=GNC1}
C {lab_pin.sym} 1620 1530 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1500 0 0 {name=MUOS2
L=0.5
W=8
nf=1
mult=2
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1780 1500 0 0 {name=l133 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1820 1500 0 0 {name=l134 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 1530 0 0 {name=l135 sig_type=std_logic lab=PX2}
C {lab_pin.sym} 1820 1470 0 0 {name=l136 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1500 0 0 {name=MUOC2
L=0.3
W=8
nf=1
mult=2
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1980 1500 0 0 {name=l137 sig_type=std_logic lab=GPC2}
C {lab_pin.sym} 2020 1500 0 0 {name=l138 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 1530 0 0 {name=l139 sig_type=std_logic lab=ZP}
C {lab_pin.sym} 2020 1470 0 0 {name=l140 sig_type=std_logic lab=PX2}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1500 0 0 {name=MDOS2
L=0.5
W=2
nf=1
mult=2
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2180 1500 0 0 {name=l141 sig_type=std_logic lab=NG}
C {lab_pin.sym} 2220 1500 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 1470 0 0 {name=l143 sig_type=std_logic lab=NX2}
C {lab_pin.sym} 2220 1530 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1750 0 0 {name=MDOC2
L=0.3
W=2
nf=1
mult=2
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -20 1750 0 0 {name=l145 sig_type=std_logic lab=GNC2}
C {lab_pin.sym} 20 1750 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1720 0 0 {name=l147 sig_type=std_logic lab=ZN}
C {lab_pin.sym} 20 1780 0 0 {name=l148 sig_type=std_logic lab=NX2}
C {sky130_fd_pr/pfet_01v8.sym} 200 1750 0 0 {name=MGPC2S
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 180 1750 0 0 {name=l149 sig_type=std_logic lab=IP1B}
C {lab_pin.sym} 220 1750 0 0 {name=l150 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1780 0 0 {name=l151 sig_type=std_logic lab=GPC2}
C {lab_pin.sym} 220 1720 0 0 {name=l152 sig_type=std_logic lab=VBPC}
C {sky130_fd_pr/pfet_01v8.sym} 400 1750 0 0 {name=MGPC2C
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 1750 0 0 {name=l153 sig_type=std_logic lab=IP1}
C {lab_pin.sym} 420 1750 0 0 {name=l154 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1780 0 0 {name=l155 sig_type=std_logic lab=GPC2}
C {lab_pin.sym} 420 1720 0 0 {name=l156 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1750 0 0 {name=MGNC2S
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 1750 0 0 {name=l157 sig_type=std_logic lab=IP1}
C {lab_pin.sym} 620 1750 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1720 0 0 {name=l159 sig_type=std_logic lab=GNC2}
C {lab_pin.sym} 620 1780 0 0 {name=l160 sig_type=std_logic lab=VBNC}
C {sky130_fd_pr/nfet_01v8.sym} 800 1750 0 0 {name=MGNC2C
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 780 1750 0 0 {name=l161 sig_type=std_logic lab=IP1B}
C {lab_pin.sym} 820 1750 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1720 0 0 {name=l163 sig_type=std_logic lab=GNC2}
C {lab_pin.sym} 820 1780 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1750 0 0 {name=MUOS3
L=0.5
W=8
nf=1
mult=4
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 980 1750 0 0 {name=l165 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1020 1750 0 0 {name=l166 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 1780 0 0 {name=l167 sig_type=std_logic lab=PX3}
C {lab_pin.sym} 1020 1720 0 0 {name=l168 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1750 0 0 {name=MUOC3
L=0.3
W=8
nf=1
mult=4
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1180 1750 0 0 {name=l169 sig_type=std_logic lab=GPC3}
C {lab_pin.sym} 1220 1750 0 0 {name=l170 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1780 0 0 {name=l171 sig_type=std_logic lab=ZP}
C {lab_pin.sym} 1220 1720 0 0 {name=l172 sig_type=std_logic lab=PX3}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1750 0 0 {name=MDOS3
L=0.5
W=2
nf=1
mult=4
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1380 1750 0 0 {name=l173 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1420 1750 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1720 0 0 {name=l175 sig_type=std_logic lab=NX3}
C {lab_pin.sym} 1420 1780 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1750 0 0 {name=MDOC3
L=0.3
W=2
nf=1
mult=4
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 1750 0 0 {name=l177 sig_type=std_logic lab=GNC3}
C {lab_pin.sym} 1620 1750 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1720 0 0 {name=l179 sig_type=std_logic lab=ZN}
C {lab_pin.sym} 1620 1780 0 0 {name=l180 sig_type=std_logic lab=NX3}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1750 0 0 {name=MGPC3S
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1780 1750 0 0 {name=l181 sig_type=std_logic lab=IP2B}
C {lab_pin.sym} 1820 1750 0 0 {name=l182 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 1780 0 0 {name=l183 sig_type=std_logic lab=GPC3}
C {lab_pin.sym} 1820 1720 0 0 {name=l184 sig_type=std_logic lab=VBPC}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1750 0 0 {name=MGPC3C
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1980 1750 0 0 {name=l185 sig_type=std_logic lab=IP2}
C {lab_pin.sym} 2020 1750 0 0 {name=l186 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 1780 0 0 {name=l187 sig_type=std_logic lab=GPC3}
C {lab_pin.sym} 2020 1720 0 0 {name=l188 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1750 0 0 {name=MGNC3S
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2180 1750 0 0 {name=l189 sig_type=std_logic lab=IP2}
C {lab_pin.sym} 2220 1750 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 1720 0 0 {name=l191 sig_type=std_logic lab=GNC3}
C {lab_pin.sym} 2220 1780 0 0 {name=l192 sig_type=std_logic lab=VBNC}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MGNC3C
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -20 2000 0 0 {name=l193 sig_type=std_logic lab=IP2B}
C {lab_pin.sym} 20 2000 0 0 {name=l194 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1970 0 0 {name=l195 sig_type=std_logic lab=GNC3}
C {lab_pin.sym} 20 2030 0 0 {name=l196 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 2000 0 0 {name=MUOS4
L=0.5
W=8
nf=1
mult=8
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 180 2000 0 0 {name=l197 sig_type=std_logic lab=PG}
C {lab_pin.sym} 220 2000 0 0 {name=l198 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 2030 0 0 {name=l199 sig_type=std_logic lab=PX4}
C {lab_pin.sym} 220 1970 0 0 {name=l200 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 2000 0 0 {name=MUOC4
L=0.3
W=8
nf=1
mult=8
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 2000 0 0 {name=l201 sig_type=std_logic lab=GPC4}
C {lab_pin.sym} 420 2000 0 0 {name=l202 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 2030 0 0 {name=l203 sig_type=std_logic lab=ZP}
C {lab_pin.sym} 420 1970 0 0 {name=l204 sig_type=std_logic lab=PX4}
C {sky130_fd_pr/nfet_01v8.sym} 600 2000 0 0 {name=MDOS4
L=0.5
W=2
nf=1
mult=8
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 2000 0 0 {name=l205 sig_type=std_logic lab=NG}
C {lab_pin.sym} 620 2000 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1970 0 0 {name=l207 sig_type=std_logic lab=NX4}
C {lab_pin.sym} 620 2030 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 2000 0 0 {name=MDOC4
L=0.3
W=2
nf=1
mult=8
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 780 2000 0 0 {name=l209 sig_type=std_logic lab=GNC4}
C {lab_pin.sym} 820 2000 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1970 0 0 {name=l211 sig_type=std_logic lab=ZN}
C {lab_pin.sym} 820 2030 0 0 {name=l212 sig_type=std_logic lab=NX4}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2000 0 0 {name=MGPC4S
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 980 2000 0 0 {name=l213 sig_type=std_logic lab=IP3B}
C {lab_pin.sym} 1020 2000 0 0 {name=l214 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 2030 0 0 {name=l215 sig_type=std_logic lab=GPC4}
C {lab_pin.sym} 1020 1970 0 0 {name=l216 sig_type=std_logic lab=VBPC}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2000 0 0 {name=MGPC4C
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1180 2000 0 0 {name=l217 sig_type=std_logic lab=IP3}
C {lab_pin.sym} 1220 2000 0 0 {name=l218 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 2030 0 0 {name=l219 sig_type=std_logic lab=GPC4}
C {lab_pin.sym} 1220 1970 0 0 {name=l220 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2000 0 0 {name=MGNC4S
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1380 2000 0 0 {name=l221 sig_type=std_logic lab=IP3}
C {lab_pin.sym} 1420 2000 0 0 {name=l222 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1970 0 0 {name=l223 sig_type=std_logic lab=GNC4}
C {lab_pin.sym} 1420 2030 0 0 {name=l224 sig_type=std_logic lab=VBNC}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2000 0 0 {name=MGNC4C
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 2000 0 0 {name=l225 sig_type=std_logic lab=IP3B}
C {lab_pin.sym} 1620 2000 0 0 {name=l226 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1970 0 0 {name=l227 sig_type=std_logic lab=GNC4}
C {lab_pin.sym} 1620 2030 0 0 {name=l228 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2000 0 0 {name=MTN
L=0.5
W=2
nf=1
mult=6
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1780 2000 0 0 {name=l229 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1820 2000 0 0 {name=l230 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1970 0 0 {name=l231 sig_type=std_logic lab=AT}
C {lab_pin.sym} 1820 2030 0 0 {name=l232 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2000 0 0 {name=MTP
L=0.5
W=8
nf=1
mult=6
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1980 2000 0 0 {name=l233 sig_type=std_logic lab=PG}
C {lab_pin.sym} 2020 2000 0 0 {name=l234 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 2030 0 0 {name=l235 sig_type=std_logic lab=BT}
C {lab_pin.sym} 2020 1970 0 0 {name=l236 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 2000 0 0 {name=MPW1
L=0.15
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2180 2000 0 0 {name=l237 sig_type=std_logic lab=UP_B}
C {lab_pin.sym} 2220 2000 0 0 {name=l238 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 2030 0 0 {name=l239 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2220 1970 0 0 {name=l240 sig_type=std_logic lab=ZP}
C {sky130_fd_pr/pfet_01v8.sym} 0 2250 0 0 {name=MPW2
L=0.15
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -20 2250 0 0 {name=l241 sig_type=std_logic lab=UP}
C {lab_pin.sym} 20 2250 0 0 {name=l242 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2280 0 0 {name=l243 sig_type=std_logic lab=DUM}
C {lab_pin.sym} 20 2220 0 0 {name=l244 sig_type=std_logic lab=ZP}
C {sky130_fd_pr/nfet_01v8.sym} 200 2250 0 0 {name=MNW1
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 180 2250 0 0 {name=l245 sig_type=std_logic lab=DN}
C {lab_pin.sym} 220 2250 0 0 {name=l246 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 2220 0 0 {name=l247 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 220 2280 0 0 {name=l248 sig_type=std_logic lab=ZN}
C {sky130_fd_pr/nfet_01v8.sym} 400 2250 0 0 {name=MNW2
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 2250 0 0 {name=l249 sig_type=std_logic lab=DN_B}
C {lab_pin.sym} 420 2250 0 0 {name=l250 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 2220 0 0 {name=l251 sig_type=std_logic lab=DUM}
C {lab_pin.sym} 420 2280 0 0 {name=l252 sig_type=std_logic lab=ZN}
C {sky130_fd_pr/pfet_01v8.sym} 600 2250 0 0 {name=MDW1
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 2250 0 0 {name=l253 sig_type=std_logic lab=DN_B}
C {lab_pin.sym} 620 2250 0 0 {name=l254 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 2280 0 0 {name=l255 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 620 2220 0 0 {name=l256 sig_type=std_logic lab=ZN}
C {sky130_fd_pr/pfet_01v8.sym} 800 2250 0 0 {name=MDW2
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 780 2250 0 0 {name=l257 sig_type=std_logic lab=DN}
C {lab_pin.sym} 820 2250 0 0 {name=l258 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 2280 0 0 {name=l259 sig_type=std_logic lab=DUM}
C {lab_pin.sym} 820 2220 0 0 {name=l260 sig_type=std_logic lab=ZN}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2250 0 0 {name=MA1
L=1
W=10
nf=1
mult=1
ad=2.9
pd=20.58
as=2.9
ps=20.58
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 980 2250 0 0 {name=l261 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1020 2250 0 0 {name=l262 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 2220 0 0 {name=l263 sig_type=std_logic lab=AM}
C {lab_pin.sym} 1020 2280 0 0 {name=l264 sig_type=std_logic lab=AT}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2250 0 0 {name=MA2
L=1
W=10
nf=1
mult=1
ad=2.9
pd=20.58
as=2.9
ps=20.58
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1180 2250 0 0 {name=l265 sig_type=std_logic lab=DUM}
C {lab_pin.sym} 1220 2250 0 0 {name=l266 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 2220 0 0 {name=l267 sig_type=std_logic lab=DUM}
C {lab_pin.sym} 1220 2280 0 0 {name=l268 sig_type=std_logic lab=AT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 2250 0 0 {name=MA3
L=2
W=20
nf=1
mult=1
ad=5.8
pd=40.58
as=5.8
ps=40.58
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1380 2250 0 0 {name=l269 sig_type=std_logic lab=AM}
C {lab_pin.sym} 1420 2250 0 0 {name=l270 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 2280 0 0 {name=l271 sig_type=std_logic lab=AM}
C {lab_pin.sym} 1420 2220 0 0 {name=l272 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 2250 0 0 {name=MA4
L=2
W=20
nf=1
mult=1
ad=5.8
pd=40.58
as=5.8
ps=40.58
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1580 2250 0 0 {name=l273 sig_type=std_logic lab=AM}
C {lab_pin.sym} 1620 2250 0 0 {name=l274 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 2280 0 0 {name=l275 sig_type=std_logic lab=DUM}
C {lab_pin.sym} 1620 2220 0 0 {name=l276 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2250 0 0 {name=MB1
L=1
W=20
nf=1
mult=1
ad=5.8
pd=40.58
as=5.8
ps=40.58
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1780 2250 0 0 {name=l277 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1820 2250 0 0 {name=l278 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 2280 0 0 {name=l279 sig_type=std_logic lab=BM}
C {lab_pin.sym} 1820 2220 0 0 {name=l280 sig_type=std_logic lab=BT}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2250 0 0 {name=MB2
L=1
W=20
nf=1
mult=1
ad=5.8
pd=40.58
as=5.8
ps=40.58
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1980 2250 0 0 {name=l281 sig_type=std_logic lab=DUM}
C {lab_pin.sym} 2020 2250 0 0 {name=l282 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 2280 0 0 {name=l283 sig_type=std_logic lab=DUM}
C {lab_pin.sym} 2020 2220 0 0 {name=l284 sig_type=std_logic lab=BT}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2250 0 0 {name=MB3
L=2
W=10
nf=1
mult=1
ad=2.9
pd=20.58
as=2.9
ps=20.58
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2180 2250 0 0 {name=l285 sig_type=std_logic lab=BM}
C {lab_pin.sym} 2220 2250 0 0 {name=l286 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 2220 0 0 {name=l287 sig_type=std_logic lab=BM}
C {lab_pin.sym} 2220 2280 0 0 {name=l288 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 2500 0 0 {name=MB4
L=2
W=10
nf=1
mult=1
ad=2.9
pd=20.58
as=2.9
ps=20.58
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -20 2500 0 0 {name=l289 sig_type=std_logic lab=BM}
C {lab_pin.sym} 20 2500 0 0 {name=l290 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2470 0 0 {name=l291 sig_type=std_logic lab=DUM}
C {lab_pin.sym} 20 2530 0 0 {name=l292 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2500 0 0 {name=CD model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 2470 0 0 {name=l293 sig_type=std_logic lab=DUM}
C {lab_pin.sym} 200 2530 0 0 {name=l294 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 2500 0 0 {name=MEP1
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 2500 0 0 {name=l295 sig_type=std_logic lab=EN}
C {lab_pin.sym} 420 2500 0 0 {name=l296 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 2530 0 0 {name=l297 sig_type=std_logic lab=PG}
C {lab_pin.sym} 420 2470 0 0 {name=l298 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 2500 0 0 {name=MEP2
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 2500 0 0 {name=l299 sig_type=std_logic lab=EN}
C {lab_pin.sym} 620 2500 0 0 {name=l300 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 2530 0 0 {name=l301 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 620 2470 0 0 {name=l302 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 2500 0 0 {name=MEN1
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 780 2500 0 0 {name=l303 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 820 2500 0 0 {name=l304 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 2470 0 0 {name=l305 sig_type=std_logic lab=NG}
C {lab_pin.sym} 820 2530 0 0 {name=l306 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2500 0 0 {name=MEN2
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 980 2500 0 0 {name=l307 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1020 2500 0 0 {name=l308 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 2470 0 0 {name=l309 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1020 2530 0 0 {name=l310 sig_type=std_logic lab=VSS}
