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
C {ipin.sym} -600 -760 0 0 {name=p7 lab=EN}
C {ipin.sym} -600 -720 0 0 {name=p8 lab=ENB}
C {iopin.sym} -600 -680 0 0 {name=p9 lab=VDD}
C {iopin.sym} -600 -640 0 0 {name=p10 lab=VSS}
T {ord_dcell: one non-inverting delay stage, two current-starved inverters IN -> X -> OUT.
Each inverter is a stack MPS (gate VP) - MP (gate in) - MN (gate in) - MNS (gate VN): the starving pair sets the
charging current, copied from ord_vcvt's diode units (eight unit devices here for each one there), so the NMOS and
PMOS currents match and follow VC; ord_cp mirrors the same units. Each of X and OUT carries a 2-bit switched load:
B0 connects CB0, B1 connects CB1, each through a transmission gate (NMOS gate Bn, PMOS gate BnB) to a cap_mim_m3_1
to VSS; MIB0P/N and MIB1P/N make B0B and B1B. Four bands, 00 fastest (band = 2*B1 + B0). Loads sit on both nodes
so that both inverters see the same step and the stage's rising and falling delays stay equal.
Standby: EN low (ENB high) turns MPK on, which parks X high, and MNK, which parks OUT low: with VN at VSS and VP at
VDD the stack is off, so the parked levels are held without a fight, and since a low OUT is a low IN for the next
stage (whose X is parked high as its own inverter would drive it) the whole line rests in one consistent state.
Figures with CB1 at 5 x 3.3 (tuning bench, benches/tuning.sp, schematic, `signoff sim signoff/ordith.toml tuning
--corner tt,ss,ff`, 2026-12-21, the cells of commit f526efe), stage delay at VC = 0.5, 0.9, 1.3 V: tt band 00 269 /
132 / 118 ps, band 11 1156 / 437 / 374 ps; ss band 00 267 / 166 / 151 ps, band 11 1118 / 583 / 512 ps; ff band 11
1071 / 318 / 267 ps; steps at VC = 0.9 V 1.64, 2.44, 3.31 at tt, 1.67, 2.52, 3.51 at ss, 1.60, 2.34, 3.12 at ff;
grid gap 16.67% and grid top 4.37, 5.83, 3.18 ns; least slope 23.2, 27.3, 20.6 ps/V. Figures with CB1 at 5 x 3.9
(bands 10 and 11 were slower, bands 00 and 01 as now): tuning bench, benches/tuning.sp, schematic, every tap loaded as in ord_line, stage delay at
VC = 0.5, 0.9, 1.3 V: tt band 00 260 / 127 / 112 ps, band 11 1258 / 461 / 392 ps; ss band 00 273 / 160 / 145 ps (six stages at
0.9 V 0.96 ns, the 400 MHz lock at ss); ff band 11 975 / 333 / 278 ps. The fit td = t0 + Q/I (I the stage's
starving current) gives t0 = 87 ps at tt in band 00 (64 at ff, 119 at ss), 235 ps in band 11.
Line bench (benches/line.sp, ss): band 00 from 144 ps (VC = 1.3 V) to 277 ps (0.5 V).

MPS1, MPS2 W=2 L=0.3 mult=8 (16 um): PMOS starving devices, eight copies of ord_vcvt's PMOS diode unit (W=2 L=0.3),
so the mirror ratio is exact (same W, same L: the kit's models are binned by W and L). L twice the minimum against
flicker noise. Eight, not four: with four units the current a unit carries for band 00 at ss (about 150 uA a stage)
put the PMOS unit at VSG 1.6 V, nearly a switch, and band 00 read 195 ps at VC = 0.9 V and 171 ps at 1.3 V at ss
(tried); eight halve the density and give 160 and 145 ps.
Not twelve: twelve units (and eighteen in ord_hcell) made the fastest band at ss faster (fixed-path trial, band 00,
VC = 1.3 V, the whole ord_line with ord_core's loads, ngspice through the deck's header, 2026-12-19: 134.2 ps a
stage against about 150 with eight; ten gave 143.5 against 153.4 with 2.55 fF a tap), but the extra current
shortens the slow end far more than the fast one, so each band spans less: in the line bench at ss (2026-12-19)
band 00 ran 134.3 to 207.6 ps and band 01 213.4 to 373.0 ps, no overlap at all (the row asks 10%). The reach that
twelve units gave (270 ps at ss) would need the bands redrawn as well; not done.
MNS1, MNS2 W=1 L=0.3 mult=8 (8 um): NMOS starving devices, eight copies of ord_vcvt's NMOS diode unit (W=1 L=0.3).
MP1, MP2 W=4 L=0.15, MN1, MN2 W=2 L=0.15: switching devices at minimum length, P = 2N for equal drive, twice the
former 2/1 so that the switches stay stronger than the starving devices. lvt switches (pfet_01v8_lvt,
whose kit bins start at L = 0.35) were slower (217 against 174 ps in band 00 at ss, VC = 0.9 V, tried); 5/2.5 moved
band 00 by less than 3% (tried), and in the fixed-path trials above (eight units, 2.55 fF a tap) 6/3 read 158.9 ps
and 3/1.5 157.2 against 153.4 for 4/2.
MB0X, MB0Y NMOS W=1 with MB0XP, MB0YP PMOS W=0.84 (L=0.15): B0's transmission gates. MB1X, MB1Y W=1.5 with MB1XP,
MB1YP W=1.25: B1's. Small, since their junctions load band 00 when off: B1's gates at 3/2.5 slowed band 00 by 10%
at ss (165.6 against 150.1 ps at VC = 0.9 V, tried); their on resistance with the large CB1 adds to bands 10 and 11
a part that does not tune (t0 179 and 235 ps at tt), which the pump code's table takes per band.
MIB0P, MIB1P W=0.42, MIB0N, MIB1N W=0.42 (L=0.15): inverters for B0B, B1B, static, minimum size.
MPK W=0.42, MNK W=0.42 (L=0.15): standby parking of X and OUT, minimum size; off in operation, where their
junctions add under 1 fF to each node.
CB0X, CB0Y cap_mim_m3_1 W=L=2.6 (about 15.5 fF with the model's edge term); CB1X, CB1Y W=5 L=3.3 (about 36 fF).
Why CB1 at 5 x 3.3 and not the former 5 x 3.9 (about 42 fF): the drawn line lost its first pulse at band 11's slow
end (VC = 0.5 V) at ss. There every edge takes 0.77 to 1.12 ns (20 to 80%) against REF's 2.44 ns high and the taps
reached only 1.52 to 1.66 V, and the PMOS-charged edges are the later ones (X rose 740 ps and fell 540 ps after its
input, OUT rose 855 and fell 550 ps after X, on the drawn line's extraction): the first rising edge, from the rails,
outlasted the falling one by about 100 ps a stage, the high shrank faster the shorter it got (2520 ps at T0, 944 ps
at T8) and was lost in XD9 (docs/failures.md). CB1 is what makes that setting slow, and the drawn wiring (X 8.2 fF,
the taps 15.7 to 22.2 fF, P1, P2, N1, N2 10 to 13 fF) had slowed it from 1170 ps a stage on the schematic to about
1390 ps: 15% less CB1 brings band 11's slow end back to 1305 ps and keeps the pulse (width ratio T10 over T0 0.688
at ss in a trial on that extraction), without touching bands 00 and 01 (no B1 there), whose overlap is the worst.
Tried on the same extraction (one ngspice run each, band 11 at VC = 0.5 V, ss, 2026-12-21, the change made in the
extracted netlist; ratio, stage delay): PMOS starving fingers of both inverters at W = 2.3 and 2.5: 0.577, 1317 ps
and 0.776, 1284 ps, but at 2.5 bands 00 and 01 overlapped by 15.4% at ss on the schematic (line bench, against
22.3%: the extra PMOS current speeds the slow ends most) and VP carried 25% more starving gate; W = 2.4: 0.702;
every starving finger at 1.125x: 0.729; the NMOS fingers at 1.15x alone: 0.358; MPS2 alone at W = 2.25: the first
high kept its width but the low after it was lost at T8; 9.4 fF of CB1 moved from OUT to X (CB1X 6.2 x 3.9, CB1Y 3.8 x
3.9): the pulse still lost (the loads hang behind their transmission gates, whose far plates lag X by about 0.4 V in
mid-edge, so each edge moved by under 20 ps).
With CB1 at 5 x 3.3 the tuning bench at ss (signoff sim signoff/ordith.toml tuning --corner ss, schematic netlists,
2026-12-21) gives the steps 1.67, 2.52, 3.51 at VC = 0.9 V, grid_gap_pct 16.67, the grid 1.00 to 5.83 ns and the least
slope 27.3 ps/V (band 00); the schematic line bench, bands 00 and 01 overlapping by 22.29% at ss, 55.75% at tt and
71.63% at ff (the worst pair at each; tt and ff on the tuning bench above). The figures that follow are from CB1 at
5 x 3.9: the steps are not binary (B1 near 2.7x B0): the coarse search's 20 points N*td(band, VC = 0.9 V), N = 6 .. 10,
leave no gap over 16.7% when band 01 sits near 1.65x band 00, band 10 near 2.7x and band 11 near 3.6x (tuning
bench: 1.67, 2.70, 3.64 at tt; 1.69, 2.78, 3.85 at ss; 1.61, 2.58, 3.42 at ff). Larger steps would stretch the
grid towards the 4.1 ns of a 200 MHz lock at ff (steps of 1.87x, 3.5x, 4.6x with CB0 W=L=3.2 and CB1 5 x 6.3 reached
4.42 ns there, tried), but with t0 near 120 ps at ss a band spans only about 1.9x from VC = 1.3 to 0.5 V, so
bands 00 and 01 then overlapped by 12% at ss, under the 20% kept as margin over the specification's 10% (and a
stiffer converter, which makes band 11's slow end safe, left no overlap at all, tried). Here the overlap holds (bands 00 and 01
at ss, the worst: 27% in the tuning bench, 30% in the line bench) and the grid reaches 3.3 ns at ff, 4.6 ns at tt.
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
mult=8
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=P1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VP}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP1
L=0.15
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
C {lab_pin.sym} 220 30 0 0 {name=l5 sig_type=std_logic lab=X}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 220 -30 0 0 {name=l7 sig_type=std_logic lab=P1}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN1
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
mult=8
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
mult=8
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 30 0 0 {name=l17 sig_type=std_logic lab=P2}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=VP}
C {lab_pin.sym} 820 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MP2
L=0.15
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
C {lab_pin.sym} 1020 30 0 0 {name=l21 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l23 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN2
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
mult=8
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
C {lab_pin.sym} 820 170 0 0 {name=l49 sig_type=std_logic lab=X}
C {lab_pin.sym} 780 200 0 0 {name=l50 sig_type=std_logic lab=B0}
C {lab_pin.sym} 820 230 0 0 {name=l51 sig_type=std_logic lab=C0X}
C {lab_pin.sym} 820 200 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MB0XP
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
C {lab_pin.sym} 1020 230 0 0 {name=l53 sig_type=std_logic lab=X}
C {lab_pin.sym} 980 200 0 0 {name=l54 sig_type=std_logic lab=B0B}
C {lab_pin.sym} 1020 170 0 0 {name=l55 sig_type=std_logic lab=C0X}
C {lab_pin.sym} 1020 200 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=CB0X model=cap_mim_m3_1 W=2.6 L=2.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l57 sig_type=std_logic lab=C0X}
C {lab_pin.sym} 1200 230 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MB1X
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 170 0 0 {name=l59 sig_type=std_logic lab=X}
C {lab_pin.sym} 1380 200 0 0 {name=l60 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1420 230 0 0 {name=l61 sig_type=std_logic lab=C1X}
C {lab_pin.sym} 1420 200 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MB1XP
L=0.15
W=1.25
nf=1
ad=0.3625
as=0.3625
pd=3.08
ps=3.08
nrd=0.232
nrs=0.232
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 430 0 0 {name=l63 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 400 0 0 {name=l64 sig_type=std_logic lab=B1B}
C {lab_pin.sym} 20 370 0 0 {name=l65 sig_type=std_logic lab=C1X}
C {lab_pin.sym} 20 400 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=CB1X model=cap_mim_m3_1 W=5 L=3.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 370 0 0 {name=l67 sig_type=std_logic lab=C1X}
C {lab_pin.sym} 200 430 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MB0Y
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
C {lab_pin.sym} 420 370 0 0 {name=l69 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 380 400 0 0 {name=l70 sig_type=std_logic lab=B0}
C {lab_pin.sym} 420 430 0 0 {name=l71 sig_type=std_logic lab=C0Y}
C {lab_pin.sym} 420 400 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MB0YP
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
C {lab_pin.sym} 620 430 0 0 {name=l73 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 580 400 0 0 {name=l74 sig_type=std_logic lab=B0B}
C {lab_pin.sym} 620 370 0 0 {name=l75 sig_type=std_logic lab=C0Y}
C {lab_pin.sym} 620 400 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=CB0Y model=cap_mim_m3_1 W=2.6 L=2.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l77 sig_type=std_logic lab=C0Y}
C {lab_pin.sym} 800 430 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MB1Y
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 370 0 0 {name=l79 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 980 400 0 0 {name=l80 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1020 430 0 0 {name=l81 sig_type=std_logic lab=C1Y}
C {lab_pin.sym} 1020 400 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MB1YP
L=0.15
W=1.25
nf=1
ad=0.3625
as=0.3625
pd=3.08
ps=3.08
nrd=0.232
nrs=0.232
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 430 0 0 {name=l83 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1180 400 0 0 {name=l84 sig_type=std_logic lab=B1B}
C {lab_pin.sym} 1220 370 0 0 {name=l85 sig_type=std_logic lab=C1Y}
C {lab_pin.sym} 1220 400 0 0 {name=l86 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 400 0 0 {name=CB1Y model=cap_mim_m3_1 W=5 L=3.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 370 0 0 {name=l87 sig_type=std_logic lab=C1Y}
C {lab_pin.sym} 1400 430 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPK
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
C {lab_pin.sym} 20 630 0 0 {name=l201 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 600 0 0 {name=l202 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 570 0 0 {name=l203 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 600 0 0 {name=l204 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MNK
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
C {lab_pin.sym} 220 570 0 0 {name=l205 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 180 600 0 0 {name=l206 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 220 630 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 600 0 0 {name=l208 sig_type=std_logic lab=VSS}
