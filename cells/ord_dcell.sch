v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -1000 0 0 {name=p1 lab=IN}
C {opin.sym} -600 -960 0 0 {name=p2 lab=OUT}
C {ipin.sym} -600 -920 0 0 {name=p3 lab=VN}
C {ipin.sym} -600 -880 0 0 {name=p4 lab=VP}
C {ipin.sym} -600 -840 0 0 {name=p5 lab=B0}
C {ipin.sym} -600 -800 0 0 {name=p6 lab=B1}
C {iopin.sym} -600 -760 0 0 {name=p7 lab=VDD}
C {iopin.sym} -600 -720 0 0 {name=p8 lab=VSS}
T {ord_dcell: one non-inverting delay stage, two current-starved inverters IN -> X -> OUT.
Each inverter is a stack MPS (gate VP) - MP (gate in) - MN (gate in) - MNS (gate VN): the starving pair sets the
charging current, copied from ord_vcvt's diodes (four unit devices here for each one there), so the NMOS and PMOS
currents match. Each of X and OUT carries a 2-bit switched load: B0 connects one unit, B1 two units, each unit a
transmission gate (NMOS gate Bn, PMOS gate BnB) in series with a cap_mim_m3_1 to VSS; MIB0P/N and MIB1P/N make
B0B and B1B. Four bands, 00 fastest (band = 2*B1 + B0). Loads sit on both nodes so that both inverters see the
same step and the stage's rising and falling delays stay equal.
Targets (schematic, tt, next-stage-loaded): band 00 at VC = 1.3 V at most about 150 ps a stage, band 11 at
VC = 0.5 V at least about 700 ps; adjacent bands overlapping by 15% or more of the narrower (ord_dcell.sp, line).

MPS1, MPS2 W=2 L=0.3 mult=4 (8 um): PMOS starving devices, four copies of ord_vcvt's PMOS diode unit (W=2 L=0.3),
so the mirror ratio is exact (same W, same L: the kit's models are binned by W and L). L twice the minimum against
flicker noise. Light starving: at VC = 0.5 V their VSG is still about 1.2 V, some 0.5 V over threshold, so the
current is well above subthreshold; at VC = 1.3 V they are nearly switches and band 00 reaches about 104 ps.
MNS1, MNS2 W=1 L=0.3 mult=4 (4 um): NMOS starving devices, four copies of ord_vcvt's NMOS diode unit (W=1 L=0.3);
at VC = 0.5 V their VGS is about 0.85 V.
MP1, MP2 W=2 L=0.15, MN1, MN2 W=1 L=0.15: switching devices at minimum length, P = 2N for equal drive; wider
speeds band 00 little (tried 1.3/2.6: 130 against 127 ps in the line's context) and loads the previous stage more.
MB0X, MB0Y NMOS W=0.5 with MB0XP, MB0YP PMOS W=0.42 (L=0.15): B0's transmission gates, about 3 kohm on:
RC with 5.4 fF = 16 ps, small against one unit's 55 to 255 ps. MB1X, MB1Y W=1.0 with MB1XP, MB1YP W=0.84:
B1's, twice B0's so that both units see the same RC. Small switches, since their junctions load band 00 when
off: NMOS 0.5/1.0 instead of 0.7/1.4 made band 00's fast end 5% faster (tried).
Why transmission gates: an NMOS switch alone passes only 0 to about 1.2 V, so the cap takes part in the whole of a
rising edge but only the last part of a falling one; the stage then ran 9% slower on rising than on falling edges in
band 11 (1062 against 963 ps, block deck), and in the line, where each tap also drives a mux input, each stage
narrowed the high pulse by about 160 ps, so that at VC = 0.5 V band 11 lost the pulse before T10 at 200 MHz
(tried). With full swing on the cap the two edges differ by 4% at most, and the other way round.
MIB0P, MIB1P W=0.42, MIB0N, MIB1N W=0.42 (L=0.15): inverters for B0B, B1B, static, minimum size.
CB0X, CB0Y cap_mim_m3_1 W=L=1.5 (5.4 fF with the model's 0.15 um edge growth), one unit; CB1X, CB1Y the same
with MF=2, two units. One unit adds about 55 to 80 ps a stage at VC = 1.3 V and 205 to 255 ps at VC = 0.5 V
(block deck): the four bands span about 104 to 944 ps here and 127 to 1012 ps in the line bench (tt), each band's
range (2.3 to 3.0x from fast to slow end) overlapping the next by 58% or more of the narrower one.
Why MIM and not a MOS gate: over the 0 to 1.8 V swing a MOS gate goes from depletion to inversion (its
capacitance changes by about 2x near threshold), so the band step would depend on the edge and on VC; the MIM cap
is linear, sits in metal 3/4 above the switches (no device area of its own), and follows the kit's capacitor
corner, as the loop filter's capacitors do.
Junction areas: one finger each (per copy for mult), ad = as = 0.29*W, pd = ps = 2*(W + 0.29).} -3000 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPS1
L=0.3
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=P1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VP}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP1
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
C {lab_pin.sym} 220 30 0 0 {name=l5 sig_type=std_logic lab=X}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 220 -30 0 0 {name=l7 sig_type=std_logic lab=P1}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN1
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
C {lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=X}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=IN}
C {lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=N1}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNS1
L=0.3
W=1
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
mult=4
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=N1}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=VN}
C {lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPS2
L=0.3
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 30 0 0 {name=l17 sig_type=std_logic lab=P2}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=VP}
C {lab_pin.sym} 820 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MP2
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
C {lab_pin.sym} 1020 30 0 0 {name=l21 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l23 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN2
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
C {lab_pin.sym} 1220 -30 0 0 {name=l25 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=X}
C {lab_pin.sym} 1220 30 0 0 {name=l27 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1220 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MNS2
L=0.3
W=1
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
mult=4
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1380 0 0 0 {name=l30 sig_type=std_logic lab=VN}
C {lab_pin.sym} 1420 30 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MIB0P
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
C {lab_pin.sym} 20 230 0 0 {name=l33 sig_type=std_logic lab=B0B}
C {lab_pin.sym} -20 200 0 0 {name=l34 sig_type=std_logic lab=B0}
C {lab_pin.sym} 20 170 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MIB0N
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
C {lab_pin.sym} 220 170 0 0 {name=l37 sig_type=std_logic lab=B0B}
C {lab_pin.sym} 180 200 0 0 {name=l38 sig_type=std_logic lab=B0}
C {lab_pin.sym} 220 230 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MIB1P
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
C {lab_pin.sym} 420 230 0 0 {name=l41 sig_type=std_logic lab=B1B}
C {lab_pin.sym} 380 200 0 0 {name=l42 sig_type=std_logic lab=B1}
C {lab_pin.sym} 420 170 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 200 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MIB1N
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
C {lab_pin.sym} 620 170 0 0 {name=l45 sig_type=std_logic lab=B1B}
C {lab_pin.sym} 580 200 0 0 {name=l46 sig_type=std_logic lab=B1}
C {lab_pin.sym} 620 230 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MB0X
L=0.15
W=0.5
nf=1
ad=0.145
as=0.145
pd=1.58
ps=1.58
nrd=0.58
nrs=0.58
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 170 0 0 {name=l49 sig_type=std_logic lab=X}
C {lab_pin.sym} 780 200 0 0 {name=l50 sig_type=std_logic lab=B0}
C {lab_pin.sym} 820 230 0 0 {name=l51 sig_type=std_logic lab=C0X}
C {lab_pin.sym} 820 200 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MB0XP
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
C {lab_pin.sym} 1020 230 0 0 {name=l53 sig_type=std_logic lab=X}
C {lab_pin.sym} 980 200 0 0 {name=l54 sig_type=std_logic lab=B0B}
C {lab_pin.sym} 1020 170 0 0 {name=l55 sig_type=std_logic lab=C0X}
C {lab_pin.sym} 1020 200 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=CB0X model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l57 sig_type=std_logic lab=C0X}
C {lab_pin.sym} 1200 230 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MB1X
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
C {lab_pin.sym} 1420 170 0 0 {name=l59 sig_type=std_logic lab=X}
C {lab_pin.sym} 1380 200 0 0 {name=l60 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1420 230 0 0 {name=l61 sig_type=std_logic lab=C1X}
C {lab_pin.sym} 1420 200 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MB1XP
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
C {lab_pin.sym} 20 430 0 0 {name=l63 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 400 0 0 {name=l64 sig_type=std_logic lab=B1B}
C {lab_pin.sym} 20 370 0 0 {name=l65 sig_type=std_logic lab=C1X}
C {lab_pin.sym} 20 400 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=CB1X model=cap_mim_m3_1 W=1.5 L=1.5 MF=2 spiceprefix=X}
C {lab_pin.sym} 200 370 0 0 {name=l67 sig_type=std_logic lab=C1X}
C {lab_pin.sym} 200 430 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MB0Y
L=0.15
W=0.5
nf=1
ad=0.145
as=0.145
pd=1.58
ps=1.58
nrd=0.58
nrs=0.58
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 370 0 0 {name=l69 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 380 400 0 0 {name=l70 sig_type=std_logic lab=B0}
C {lab_pin.sym} 420 430 0 0 {name=l71 sig_type=std_logic lab=C0Y}
C {lab_pin.sym} 420 400 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MB0YP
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
C {lab_pin.sym} 620 430 0 0 {name=l73 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 580 400 0 0 {name=l74 sig_type=std_logic lab=B0B}
C {lab_pin.sym} 620 370 0 0 {name=l75 sig_type=std_logic lab=C0Y}
C {lab_pin.sym} 620 400 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=CB0Y model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l77 sig_type=std_logic lab=C0Y}
C {lab_pin.sym} 800 430 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MB1Y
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
C {lab_pin.sym} 1020 370 0 0 {name=l79 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 980 400 0 0 {name=l80 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1020 430 0 0 {name=l81 sig_type=std_logic lab=C1Y}
C {lab_pin.sym} 1020 400 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MB1YP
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
C {lab_pin.sym} 1220 430 0 0 {name=l83 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1180 400 0 0 {name=l84 sig_type=std_logic lab=B1B}
C {lab_pin.sym} 1220 370 0 0 {name=l85 sig_type=std_logic lab=C1Y}
C {lab_pin.sym} 1220 400 0 0 {name=l86 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 400 0 0 {name=CB1Y model=cap_mim_m3_1 W=1.5 L=1.5 MF=2 spiceprefix=X}
C {lab_pin.sym} 1400 370 0 0 {name=l87 sig_type=std_logic lab=C1Y}
C {lab_pin.sym} 1400 430 0 0 {name=l88 sig_type=std_logic lab=VSS}
