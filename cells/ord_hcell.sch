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
that with the fine code at 16 the detector's F input lines up with R's mean. The matched path's error at code 16
(c<b>_<end>_ps of the line bench, F less R's mean): on the schematic (line bench, `signoff sim signoff/ordith.toml line --corner C`, 2026-12-21, this cell and ord_dcell
as in their texts) +45.9 / +6.6, +41.9 / -0.1, +34.7 / -7.7, +30.7 / -14.0 ps at ss (fast / slow end, bands 00 .. 11)
and +39.2 / -9.2, +37.3 / -4.5, +33.9 / +7.1, +40.1 / +18.4 ps at tt; on the drawn line's extraction at ss (the IP's line bench through a scratch copy of signoff/ordith.toml with ord_line's layout key, 2026-12-21) +67.8 / -14.6, +56.4 / -36.6, +41.1 / -53.8, +27.7 / -62.9 ps (-41.7 .. +37.0 before this step). The fine code's trim takes what is left (16 codes
either way are half a stage: 83 ps at band 00's fast end at ss, the least).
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
Design for the drawn load: CW_X 10.3 fF, CW_OUT 12.4 (F's whole wiring in the line: this cell's OUT and its stub to
ord_pfd's pin), CW_N1 16.8, CW_P2 17.2 fF (ideal capacitors to VSS, left out of the LVS netlist) are the drawn cell's
wiring, each net's share of every capacitor it touches in the extraction of the whole drawn line (`signoff extract
signoff/ord_line.toml ord_line`, 2026-12-21, this cell as drawn).

MNS1 W=1 L=0.3 mult=18, MPS2 W=2 L=0.3 mult=18: starving devices, eighteen copies of ord_vcvt's diode units
(ord_dcell has twelve), so their current is 1.5x a stage inverter's and matches by construction; L twice the
minimum as in ord_dcell. Eighteen fill the cell's strips (x = 23.4 to 35.6 um); more would widen the cell.
MN1 W=7.4 L=0.15, MP2 W=14.8 L=0.15: switching devices, 1.85x ord_dcell's (4/8), as before ord_dcell's switches went
from 4/2 to 8/4; drawn as two-finger devices (MN1 one device of two 3.7 um fingers, X on the middle diffusion; MP2
two such devices side by side, OUT on their middles), so the drain junction is about half a single finger's (ad, pd
as the extraction gives them). Tried on the line bench at ss on the schematic (signoff sim signoff/ordith.toml line --corner ss,
2026-12-21, ord_dcell at twelve units and 8/4 with its band loads on X only, a form since dropped; this cell at
eighteen units), c<b>_<end>_ps fast / slow per band 00 .. 11: the former switches 3.7/7.4 and loads +42.7 / -5.1, +54.8 / -10.2, +77.3 / -1.7, +108.0 / +12.6 (this cell too
slow at the fast ends, the more so in the slower bands); with CB0 2.3 x 2.3 and CB1 5.2 x 2.4: +42.7 / -5.1, +51.5 /
-21.4, +67.6 / -34.2, +90.3 / -36.5; switches 7.4/14.8 with those smaller loads: +46.2 / +6.9, +43.2 / -22.2, +42.7 /
-51.3, +46.4 / -69.9; switches 7.4/14.8 with the loads below (this cell, the wire estimates of the cell before its
switches were redrawn): +46.2 / +6.9, +44.3 / -13.7, +45.1 / -29.2, +49.2 / (not read). What is left, +31 to +46 ps at
the fast ends with ord_dcell as it is, is the cell's fixed part against the faster stage; twenty-four units would
need a wider cell (not done).
MPW1 W=3.15, MNW2 W=2.25 (L=0.15; 1.05 and 0.75 before the switches grew to 7.4/14.8): unstarved devices for the
unused edges. At 1.05/0.75, with MP2's gate at 14.8 um and MN1's drain on X, X rose only to 1.2 V in a 400 MHz cycle
in bands 10 and 11 and F fell only to 1.48 V, so bench model's mid-VC runs found no F edge (bench model at tt, ss, ff,
400 MHz, 2026-12-21); on a cut copy of its band-10 run at tt, 2.1/1.5 brought F to 0.15 V and X to 1.62 V, 3.15/2.25
F rail to rail and X to 1.71 V, F 30 ps later after FB (463 against 432 ps): 3.15/2.25 kept for the slower
corners. Why these devices at all: a falling F is ignored by the detector,
but F must be back low well within half a period (at W=0.42 the falling F once took 1.3 ns at ss in band 11 and did
not return low at 333 MHz, tried); 1.5x the former 0.7/0.5, for the larger loads.
MB0X/MB0XP, MB0Y/MB0YP (NMOS 1.4, PMOS 0.84), MB1X/MB1XP, MB1Y/MB1YP (2.1, 1.25), MIB0P/N, MIB1P/N (0.42): the
transmission gates and control inverters of ord_dcell's former kind (L=0.15), one gate a load.
MPK W=0.42, MNK W=0.42 (L=0.15): standby parking, minimum size.
CB0X, CB0Y cap_mim_m3_1 W=L=2.7 (about 16.6 fF); CB1X, CB1Y W=5.2 L=3.4 (about 38 fF; 5.2 x 4.0 until ord_dcell's CB1
went from 5 x 3.9 to 5 x 3.3, ord_dcell's text gives why): on X and on OUT, as ord_dcell's are (its CB1 now 4.5 x 3.7,
the same area within 1%), 6 to 7% more than ord_dcell's.
Junction areas: single-finger devices ad = as = 0.29*W, pd = ps = 2*(W + 0.29) (per copy for mult); the two-finger
devices as the extraction gives them (0.165 um2 and W + 0.66 um a device at the middle, 0.31 W and 2W + 1.24 at the
outer ones).} -3000 -1000 0 0 0.3 0.3 {}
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
W=7.4
nf=1
ad=1.221
as=2.294
pd=8.06
ps=16.04
nrd=0.0392
nrs=0.0392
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
mult=18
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
mult=18
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 30 0 0 {name=l13 sig_type=std_logic lab=P2}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=VP}
C {lab_pin.sym} 620 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP2
L=0.15
W=14.8
nf=1
ad=2.442
as=4.588
pd=16.12
ps=32.08
nrd=0.0196
nrs=0.0196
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
C {capa.sym} 400 800 0 0 {name=CW_X
m=1
value=10.3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 400 770 0 0 {name=lw0a sig_type=std_logic lab=X}
C {lab_pin.sym} 400 830 0 0 {name=lw0b sig_type=std_logic lab=VSS}
C {capa.sym} 600 800 0 0 {name=CW_OUT
m=1
value=12.4f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 600 770 0 0 {name=lw1a sig_type=std_logic lab=OUT}
C {lab_pin.sym} 600 830 0 0 {name=lw1b sig_type=std_logic lab=VSS}
C {capa.sym} 800 800 0 0 {name=CW_N1
m=1
value=16.8f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 800 770 0 0 {name=lw2a sig_type=std_logic lab=N1}
C {lab_pin.sym} 800 830 0 0 {name=lw2b sig_type=std_logic lab=VSS}
C {capa.sym} 1000 800 0 0 {name=CW_P2
m=1
value=17.2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1000 770 0 0 {name=lw3a sig_type=std_logic lab=P2}
C {lab_pin.sym} 1000 830 0 0 {name=lw3b sig_type=std_logic lab=VSS}
