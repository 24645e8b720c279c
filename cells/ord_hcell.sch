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
T {ord_hcell: half a stage, non-inverting, IN -> X -> OUT, closing the matched feedback path to ord_pfd's F input.
It stands for half of the dither's step (T0 to T1, one ord_dcell fed by the input stage) at every band and VC, so
that with the fine code at 16 the detector's F input lines up with R's mean. Block deck ord_hcell.sp (schematic):
at tt 0.41 to 0.59 of the T0-T1 stage over the four bands at VC = 0.5 and 1.3 V, and the matched path's error at
code 16 between +7 and +109 ps (at most 0.13 of a stage, band 11 at VC = 0.5 V); line bench: -26 to +59 ps at tt,
-26 to +28 ps at ss. The fine code's trim takes what is left (16 codes either way are half a stage).
Topology: two inverters, each starved on one side only. Only the rising edge at OUT reaches the detector (ord_pfd
acts on rising edges), and a rising OUT is a falling X (the NMOS path of the first inverter) then a rising OUT (the
PMOS path of the second). So the first inverter is MN1 over the NMOS starving device MNS1, with an unstarved PMOS
MPW1, and the second is MP2 under the PMOS starving device MPS2, with an unstarved NMOS MNW2. X and OUT carry
switched loads of ord_dcell's kind (B0: CB0, B1: CB1), so the band step tracks ord_dcell's.
Why not ord_dcell with twice the current: the fixed part of a stage's delay (its own drains and the next gate)
scales with the devices, so a plain copy at 2x current stays near 0.8 to 0.9 of a stage in band 00 (tried: ratio
0.51 to 0.90 over the bands); dropping the starved device of the unused side cuts the fixed capacitance per unit
of current to about half.
Standby: EN low (ENB high) turns MPK on, which parks X high, and MNK, which parks OUT low (a high X also turns MNW2
on): the cell rests as ord_dcell does, with no static current.

MNS1 W=1 L=0.3 mult=12, MPS2 W=2 L=0.3 mult=12: starving devices, twelve copies of ord_vcvt's diode units (ord_dcell
has eight), so their current is 1.5x a stage inverter's and matches by construction; L twice the minimum as in
ord_dcell.
MN1 W=3.7 L=0.15, MP2 W=7.4 L=0.15: switching devices, 1.85x ord_dcell's (4/2). The ratios come from the former
sizing in the real context (1.5x the starved current and 2.3x the switches of a stage of four units, 2/1), scaled
with ord_dcell's move to eight units and 4/2 switches; the steep edge from the mux makes this cell faster than a
stage fed by a starved stage, so 1.5x the starved current, not 2x, gives about half the delay.
MPW1 W=3.15, MNW2 W=2.25 (L=0.15; 1.05 and 0.75 before): unstarved devices for the unused edges. With the tree mux
of kit cells in front of it (FB's low time shorter: the mux's OUT high about 1.7 of 2.5 ns at ss) and bench model's
mid-VC runs reading the eighth and ninth edges, at 1.05/0.75 F stopped falling in the slow bands at 400 MHz (no F
edge: band 11 at tt, band 10 at ss, bench model, 2026-12-21); 3.15/2.25 took X and F rail to rail in the same run of
a twelve-unit form of this cell (a cut copy of bench model's band-10 run at tt, 2.1/1.5 leaving F at 0.15 V). A
falling F is ignored by the detector,
but F must be back low well within half a period (at W=0.42 the falling F once took 1.3 ns at ss in band 11 and did
not return low at 333 MHz, tried); 1.5x the former 0.7/0.5, for the larger loads.
MB0X/MB0XP, MB0Y/MB0YP (NMOS 1.4, PMOS 0.84), MB1X/MB1XP, MB1Y/MB1YP (2.1, 1.25), MIB0P/N, MIB1P/N (0.42): the
transmission gates and control inverters of ord_dcell's kind (L=0.15), the NMOS 1.4x ord_dcell's as before.
MPK W=0.42, MNK W=0.42 (L=0.15): standby parking, minimum size.
CB0X, CB0Y cap_mim_m3_1 W=L=2.7 (about 16.6 fF); CB1X, CB1Y W=5.2 L=3.4 (about 38 fF; 5.2 x 4.0 until ord_dcell's CB1
went from 5 x 3.9 to 5 x 3.3, ord_dcell's text gives why): 6 to 7% more than ord_dcell's CB0 and CB1, because this cell's current per unit of load is higher (the former units were 1.55 against 1.5 um).
Junction areas: one finger each (per copy for mult), ad = as = 0.29*W, pd = ps = 2*(W + 0.29).} -3000 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPW1
L=0.15
W=3.15
nf=1
ad=0.9135
as=0.9135
pd=6.88
ps=6.88
nrd=0.09206
nrs=0.09206
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN1
L=0.15
W=3.7
nf=1
ad=1.073
as=1.073
pd=7.98
ps=7.98
nrd=0.0784
nrs=0.0784
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=X}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=N1}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNS1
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
mult=12
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=N1}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=VN}
C {lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPS2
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
mult=12
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 30 0 0 {name=l13 sig_type=std_logic lab=P2}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=VP}
C {lab_pin.sym} 620 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP2
L=0.15
W=7.4
nf=1
ad=2.146
as=2.146
pd=15.38
ps=15.38
nrd=0.0392
nrs=0.0392
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 30 0 0 {name=l17 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=X}
C {lab_pin.sym} 820 -30 0 0 {name=l19 sig_type=std_logic lab=P2}
C {lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MNW2
L=0.15
W=2.25
nf=1
ad=0.6525
as=0.6525
pd=5.08
ps=5.08
nrd=0.1289
nrs=0.1289
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=X}
C {lab_pin.sym} 1020 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MIB0P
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
C {lab_pin.sym} 1220 30 0 0 {name=l25 sig_type=std_logic lab=B0B}
C {lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=B0}
C {lab_pin.sym} 1220 -30 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MIB0N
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
C {lab_pin.sym} 1420 -30 0 0 {name=l29 sig_type=std_logic lab=B0B}
C {lab_pin.sym} 1380 0 0 0 {name=l30 sig_type=std_logic lab=B0}
C {lab_pin.sym} 1420 30 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MIB1P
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
C {lab_pin.sym} 20 230 0 0 {name=l33 sig_type=std_logic lab=B1B}
C {lab_pin.sym} -20 200 0 0 {name=l34 sig_type=std_logic lab=B1}
C {lab_pin.sym} 20 170 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MIB1N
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
C {lab_pin.sym} 220 170 0 0 {name=l37 sig_type=std_logic lab=B1B}
C {lab_pin.sym} 180 200 0 0 {name=l38 sig_type=std_logic lab=B1}
C {lab_pin.sym} 220 230 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MB0X
L=0.15
W=1.4
nf=1
ad=0.406
as=0.406
pd=3.38
ps=3.38
nrd=0.2071
nrs=0.2071
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 170 0 0 {name=l41 sig_type=std_logic lab=X}
C {lab_pin.sym} 380 200 0 0 {name=l42 sig_type=std_logic lab=B0}
C {lab_pin.sym} 420 230 0 0 {name=l43 sig_type=std_logic lab=C0X}
C {lab_pin.sym} 420 200 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MB0XP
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
C {lab_pin.sym} 620 230 0 0 {name=l45 sig_type=std_logic lab=X}
C {lab_pin.sym} 580 200 0 0 {name=l46 sig_type=std_logic lab=B0B}
C {lab_pin.sym} 620 170 0 0 {name=l47 sig_type=std_logic lab=C0X}
C {lab_pin.sym} 620 200 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=CB0X model=cap_mim_m3_1 W=2.7 L=2.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l49 sig_type=std_logic lab=C0X}
C {lab_pin.sym} 800 230 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MB1X
L=0.15
W=2.1
nf=1
ad=0.609
as=0.609
pd=4.78
ps=4.78
nrd=0.1381
nrs=0.1381
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 170 0 0 {name=l51 sig_type=std_logic lab=X}
C {lab_pin.sym} 980 200 0 0 {name=l52 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1020 230 0 0 {name=l53 sig_type=std_logic lab=C1X}
C {lab_pin.sym} 1020 200 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MB1XP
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
C {lab_pin.sym} 1220 230 0 0 {name=l55 sig_type=std_logic lab=X}
C {lab_pin.sym} 1180 200 0 0 {name=l56 sig_type=std_logic lab=B1B}
C {lab_pin.sym} 1220 170 0 0 {name=l57 sig_type=std_logic lab=C1X}
C {lab_pin.sym} 1220 200 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 200 0 0 {name=CB1X model=cap_mim_m3_1 W=5.2 L=3.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 170 0 0 {name=l59 sig_type=std_logic lab=C1X}
C {lab_pin.sym} 1400 230 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MB0Y
L=0.15
W=1.4
nf=1
ad=0.406
as=0.406
pd=3.38
ps=3.38
nrd=0.2071
nrs=0.2071
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 0 {name=l61 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 400 0 0 {name=l62 sig_type=std_logic lab=B0}
C {lab_pin.sym} 20 430 0 0 {name=l63 sig_type=std_logic lab=C0Y}
C {lab_pin.sym} 20 400 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MB0YP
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
C {lab_pin.sym} 220 430 0 0 {name=l65 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 180 400 0 0 {name=l66 sig_type=std_logic lab=B0B}
C {lab_pin.sym} 220 370 0 0 {name=l67 sig_type=std_logic lab=C0Y}
C {lab_pin.sym} 220 400 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 400 0 0 {name=CB0Y model=cap_mim_m3_1 W=2.7 L=2.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l69 sig_type=std_logic lab=C0Y}
C {lab_pin.sym} 400 430 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MB1Y
L=0.15
W=2.1
nf=1
ad=0.609
as=0.609
pd=4.78
ps=4.78
nrd=0.1381
nrs=0.1381
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 370 0 0 {name=l71 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 580 400 0 0 {name=l72 sig_type=std_logic lab=B1}
C {lab_pin.sym} 620 430 0 0 {name=l73 sig_type=std_logic lab=C1Y}
C {lab_pin.sym} 620 400 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MB1YP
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
C {lab_pin.sym} 820 430 0 0 {name=l75 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 780 400 0 0 {name=l76 sig_type=std_logic lab=B1B}
C {lab_pin.sym} 820 370 0 0 {name=l77 sig_type=std_logic lab=C1Y}
C {lab_pin.sym} 820 400 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 400 0 0 {name=CB1Y model=cap_mim_m3_1 W=5.2 L=3.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 370 0 0 {name=l79 sig_type=std_logic lab=C1Y}
C {lab_pin.sym} 1000 430 0 0 {name=l80 sig_type=std_logic lab=VSS}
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
