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
charging current, copied from ord_vcvt's diode units (twelve unit devices here for each one there), so the NMOS and
PMOS currents match and follow VC; ord_cp mirrors the same units. Each of X and OUT carries a 2-bit switched load:
B0 connects CB0, B1 connects CB1, each through a transmission gate (NMOS gate Bn, PMOS gate BnB) to a cap_mim_m3_1
to VSS; MIB0P/N and MIB1P/N make B0B and B1B. Four bands, 00 fastest (band = 2*B1 + B0). Loads sit on both nodes so
that both inverters see the same step and the stage's rising and falling delays stay equal: a rising OUT is X
falling (NMOS) then OUT rising (PMOS), a falling OUT the reverse, so with equal loads a difference between the NMOS
and PMOS currents lengthens both edges alike. With both loads on X only (tried, docs/attempts/drawn_stage_fast-2.md)
it does not cancel: the schematic line bench at tt lost the first pulse at band 11's slow end (w3_slow_ratio 0.164
against 0.5 allowed), though the drawn stage was 169.3 ps at ss.
Standby: EN low (ENB high) turns MPK on, which parks X high, and MNK, which parks OUT low: with VN at VSS and VP at
VDD the stack is off, so the parked levels are held without a fight, and since a low OUT is a low IN for the next
stage (whose X is parked high as its own inverter would drive it) the whole line rests in one consistent state.

Design for the drawn load: CW_X 9.6 fF, CW_OUT 13.6, CW_N1 15.6, CW_N2 12.7, CW_P1 15.3, CW_P2 14.3 fF (ideal
capacitors to VSS, left out of the LVS netlist by the Makefile's lvs-netlists rule) are the drawn slice's wiring,
each net's share of every capacitor it touches in the extraction of the whole drawn line (`signoff extract
signoff/ord_line.toml ord_line`, 2026-12-21, this cell as drawn by layout/ord_line.tcl). CW_OUT is the tap's wiring
inside the slices (this slice's OUT and the next slice's IN: 17.06 fF on an even tap less the 3.5 fF of its
corridor and mux input, which cells/ord_line.spice's CW_T1 .. CW_T10 carry). Device junctions are not in these
figures (the devices carry their own ad, pd).

Why these sizes (the drawn line's least stage delay, drawn_stage_fast, at most 200 ps: bench line of
signoff/ord_line.toml on the extraction, band 00 at VC = 1.3 V; docs/attempts/drawn_stage_fast-1.md .. -3.md): with
eight units, switches 4/2 and single-finger devices the drawn stage read 229.2 ps at ss (179.8 tt, 138.1 ff, the
clean-clone CI run of f526efe). At the fast end the stage is mostly t0, the part that does not tune (152 of 199 ps
at VC = 0.9 V at ss with switches 6/3, tuning bench): the switch's and starving device's resistance against the
stage's fixed load (the next stage's gate, the wiring). So more current and stronger switches: this cell reads
174.9 ps at ss.

MPS1, MPS2 W=2 L=0.3 mult=12 (24 um), MNS1, MNS2 W=1 L=0.3 mult=12 (12 um): starving devices, twelve copies of
ord_vcvt's diode units (same W, same L: the kit's models are binned by W and L), L twice the minimum against
flicker noise. Twelve, not eight: eight gave 229 ps at ss on the drawn line, ten 213 ps (a trial scaling the
extracted devices). Not more: a slice is the stage pitch wide (38 um, ord_tmux5's and ord_ahd's inputs), and each
strip of 24 unit fingers and two dummies fills the slice's right part (x = 21.3 to 37.0 um). Twelve units once made
each band's span too short for the bands to overlap on the schematic without wiring (docs/failures.md, "The band
plan by starving units"); with the drawn wiring in the schematic the bands overlap by 71.25% at ss (line bench
below).
MP1, MP2 W=8, MN1, MN2 W=4 (L=0.15): switching devices at minimum length, P = 2N, each drawn as two fingers with X
(MN1/MP1) or OUT (MN2/MP2) on the shared middle diffusion (ad, pd as the extraction gives them: 0.165 W um2 and
W + 0.66 um at the middle, 0.31 W and 2W + 1.24 at the two outer ones). 8/4, not 6/3: 174.9 against 181.3 ps at ss
on the extraction (with the loads on X only); not larger: the next stage's gate is the stage's own load. The shared
drain itself gained 0.6 ps (181.9 to 181.3 at 6/3). lvt switches (pfet_01v8_lvt, kit bins from L = 0.35) were slower
(tried with the eight-unit cell).
MB0X, MB0Y NMOS W=1 with MB0XP, MB0YP PMOS W=0.84, MB1X, MB1Y W=1.5 with MB1XP, MB1YP W=1.25 (L=0.15): the
transmission gates, small since their junctions load band 00 when off; each NMOS drawn as two fingers with X or OUT
on the shared middle diffusion (a trial halving the four switches' junction on X in the extracted netlist, loads on
X only: 176.6 against 181.3 ps at ss), each PMOS single (two fingers of 0.42 leave no room for the load side's joint
over the middle contact). B1's gates at 3/2.5 slowed band 00 by 10% at ss (eight-unit cell, tried). Their
on-resistance with the loads is a part of bands 01 .. 11 that does not tune, which the pump code's table takes per
band.
MIB0P, MIB1P W=0.42, MIB0N, MIB1N W=0.42 (L=0.15): inverters for B0B, B1B, static, minimum size.
MPK W=0.42, MNK W=0.42 (L=0.15): standby parking of X and OUT, minimum size; off in operation.
CB0X, CB0Y cap_mim_m3_1 W=L=2.6 (about 15.5 fF); CB1X, CB1Y W=4.5 L=3.7 (about 36 fF: the former 5 x 3.3 at the same
area within 1%, narrower so that the MIM row ends before the plate's VSS riser and MIB0). Why CB1 at about 36 fF and
not 42 (5 x 3.9): the drawn line once lost its first pulse at band 11's slow end at ss (docs/failures.md, "The drawn
line's first pulse at band 3's slow end"); here it keeps 0.986 of its width over ten stages at ss on the extraction
(w3_slow_ratio, below). With twelve units and the loads unchanged each band step is a smaller share of the stage
(bands 01, 10, 11 at 1.28, 1.59, 1.98 times band 00 at VC = 1.3 V at ss, schematic line bench; 1.63, 2.59, 3.56 in the former
cell without wiring), so the coarse grid at the hold level reaches less: 1.14 to 3.98 ns at ss (tuning bench; 1.00 to 5.83
ns before), its largest gap 16.67% as before. Larger loads would restore the reach at the cost of band 11's slow end, where
the first pulse is the narrowest margin; not done in this step.
Why MIM and not a MOS gate: over the 0 to 1.8 V swing a MOS gate goes from depletion to inversion (its capacitance
changes by about 2x near threshold), so the band step would depend on the edge and on VC; the MIM cap is linear,
sits in metal 3/4 above the switches (no device area of its own), and follows the kit's capacitor corner.
Junction areas: single-finger devices ad = as = 0.29*W, pd = ps = 2*(W + 0.29) (per copy for mult); the two-finger
devices as above.

Figures (2026-12-21, this cell and ord_hcell as in this text): bench line of signoff/ord_line.toml on the
extraction (`signoff sim signoff/ord_line.toml line --corner C`): stage_min_ps 174.9 at ss, 137.5 at tt, 106.2 at
ff. The schematic line bench (`signoff sim signoff/ordith.toml line --corner C`, the wire estimates above):
at ss stage_min 171.5 ps, stage_max 822.3 ps, band overlap 71.25% (bands 00 and 01, the worst pair), w3_slow_ratio 1.007; at tt 136.9 ps, 866.1 ps, 82.6%, 1.030; at ff 103.6 ps, 817.5 ps, 88.79%, 1.041. Tuning bench at ss (`signoff sim signoff/ordith.toml tuning --corner ss`): stage delay at VC = 0.9 V 190.6 / 249.1 / 315.7 / 397.9 ps over bands 00 .. 11 (steps 1.31, 1.66, 2.09), t0 134.6 ps in band 00, grid_gap_pct 16.67, the grid 1.14 to 3.98 ns, least slope 36.9 ps/V (band 00); at tt (`--corner tt`) 155.1 / 201.7 / 255.4 / 315.1 ps at 0.9 V, the grid 0.93 to
3.15 ns (4.37 ns at the top before), gap 16.67%, least slope 34.8 ps/V; at ff 119.8 / 153.6 / 193.0 / 235.4 ps, the grid
0.72 to 2.35 ns (3.18 before), gap 16.67%, least slope 29.8 ps/V. The lower grid tops are this step's cost: a lock
needing more line delay than the grid's top at the hold level lies at a VC under it, in band 11. The IP's line bench
on the extraction (`signoff sim` of a scratch copy of signoff/ordith.toml whose [[cell]] ord_line has layout =
"build/gds/ord_line.gds" and parasitics = "c", under build/, not committed), ss: stage_min 174.4 ps, stage_max 846.9 ps, band overlap 74.59% (bands 00 and 01), w3_slow_ratio 0.986, the matched path's centring c<b>_<end>_ps -62.9 .. +67.8 ps.} -3000 -1000 0 0 0.3 0.3 {}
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
mult=12
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=P1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VP}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP1
L=0.15
W=8
nf=1
ad=1.32
as=2.48
pd=8.66
ps=17.24
nrd=0.0363
nrs=0.0363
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
W=4
nf=1
ad=0.66
as=1.24
pd=4.66
ps=9.24
nrd=0.0725
nrs=0.0725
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
mult=12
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
mult=12
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 30 0 0 {name=l17 sig_type=std_logic lab=P2}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=VP}
C {lab_pin.sym} 820 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MP2
L=0.15
W=8
nf=1
ad=1.32
as=2.48
pd=8.66
ps=17.24
nrd=0.0363
nrs=0.0363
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
W=4
nf=1
ad=0.66
as=1.24
pd=4.66
ps=9.24
nrd=0.0725
nrs=0.0725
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
mult=12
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
ad=0.165
as=0.31
pd=1.66
ps=3.24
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
ad=0.2475
as=0.465
pd=2.16
ps=4.24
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=CB1X model=cap_mim_m3_1 W=4.5 L=3.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 370 0 0 {name=l67 sig_type=std_logic lab=C1X}
C {lab_pin.sym} 200 430 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MB0Y
L=0.15
W=1
nf=1
ad=0.165
as=0.31
pd=1.66
ps=3.24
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
ad=0.2475
as=0.465
pd=2.16
ps=4.24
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 400 0 0 {name=CB1Y model=cap_mim_m3_1 W=4.5 L=3.7 MF=1 spiceprefix=X}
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
C {capa.sym} 400 600 0 0 {name=CW_X
m=1
value=9.6f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 400 570 0 0 {name=lw0a sig_type=std_logic lab=X}
C {lab_pin.sym} 400 630 0 0 {name=lw0b sig_type=std_logic lab=VSS}
C {capa.sym} 600 600 0 0 {name=CW_OUT
m=1
value=13.6f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 600 570 0 0 {name=lw1a sig_type=std_logic lab=OUT}
C {lab_pin.sym} 600 630 0 0 {name=lw1b sig_type=std_logic lab=VSS}
C {capa.sym} 800 600 0 0 {name=CW_N1
m=1
value=15.6f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 800 570 0 0 {name=lw2a sig_type=std_logic lab=N1}
C {lab_pin.sym} 800 630 0 0 {name=lw2b sig_type=std_logic lab=VSS}
C {capa.sym} 1000 600 0 0 {name=CW_N2
m=1
value=12.7f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1000 570 0 0 {name=lw3a sig_type=std_logic lab=N2}
C {lab_pin.sym} 1000 630 0 0 {name=lw3b sig_type=std_logic lab=VSS}
C {capa.sym} 1200 600 0 0 {name=CW_P1
m=1
value=15.3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1200 570 0 0 {name=lw4a sig_type=std_logic lab=P1}
C {lab_pin.sym} 1200 630 0 0 {name=lw4b sig_type=std_logic lab=VSS}
C {capa.sym} 1400 600 0 0 {name=CW_P2
m=1
value=14.3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1400 570 0 0 {name=lw5a sig_type=std_logic lab=P2}
C {lab_pin.sym} 1400 630 0 0 {name=lw5b sig_type=std_logic lab=VSS}
