v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -1000 0 0 {name=p1 lab=VC}
C {ipin.sym} -600 -960 0 0 {name=p2 lab=EN}
C {ipin.sym} -600 -920 0 0 {name=p3 lab=VBN}
C {opin.sym} -600 -880 0 0 {name=p4 lab=VN}
C {opin.sym} -600 -840 0 0 {name=p5 lab=VP}
C {iopin.sym} -600 -800 0 0 {name=p6 lab=VDD}
C {iopin.sym} -600 -760 0 0 {name=p7 lab=VSS}
T {ord_vcvt: control converter, a degenerated VC device and mirrored diode units, with a keep-alive floor mirrored from
ord_bias. VC drives only the gate of MNC, so the loop filter sees no load.
Topology: MNC (nfet_01v8_lvt) with the res_high_po RS in its source (to VSS through the enable switch MNE) sinks
I_c = (VC - VGS)/RS from the lvt PMOS diode MPA (node NA). RS sets the slope: VGS moves little over the range, so
I_c rises about linearly with VC. MPA's low VSG (lvt, wide) leaves NA high, so MNC stays saturated over the whole
control range (at VC = 1.3 V its VDS is 0.51 V against a VGS of 0.73 V, tt; 0.47 and 0.72 V at ss). Two lvt
mirrors copy I_c: MPB (4x) into the NMOS diode unit MND, whose gate is VN; MPB2 (1x) into the wide NMOS diode MNX,
and MNY (4x MNX) sinks the copy from the PMOS diode unit MPD, whose gate is VP. So both diode units carry
I_unit = 4*I_c, and the line's starving devices, eight copies of each unit per inverter (ord_dcell; twelve in
ord_hcell), carry 8*I_unit while saturated; ord_cp mirrors the same units.
Why not MNC straight into the PMOS diode unit: the unit's VSG is 1.5 to 1.6 V at the top of the range, so its drain
sits near 0.3 V, below MNC's source; MNC went into triode and the current flattened from VC = 1.1 V (tried: the
slope fell more than fivefold). Why MNY and not a PMOS mirror into MND: a PMOS unit mirror at that VSG with VN = 1.2 V on its
drain is in triode too (tried: the slope over 0.5 to 1.3 V varied 3.0x at tt, 3.8x at ss); MNY, wide at L = 0.5,
stays saturated with VP down to 0.16 V.
Keep-alive: MNF2 (W=0.52 L=4, its gate VBN from ord_bias) sinks a fixed share of the bias's IREF from NA through the
cascode MNF1 (W=0.42 L=4, gate and drain on NA), so that VN and VP stay defined below the range and the floor follows
the reference, not the converter's own devices. Ratio: W/L 0.13 against the bias unit's 1 (nfet W=2 L=2 at IREF), so
about 1.3 uA into NA, which MPA's mirrors turn into 58.8 uA of the line's 8-unit current at VC = 0.3 V at tt (58.2 at
ss, 68.2 at ff; in_floor_ua, block deck below), against 60, 46 and 91 uA from the former self-biased floor
(MNF1 - MNF2 gated by NA and MNF3 by EN, W=0.42 L=8 each: its current followed NA, hence the corners' 2x spread).
MNF1 fades the floor where NA falls (MNC's current up), but less than the former stack did: the line's current above
the range is 1.4 to 2.9% higher than before at tt (0.5 to 1.3 V), up to 12.6% at ss and down to -16% at ff at
VC = 0.5 V (the floor's own corner spread gone), within 2% from 0.7 V up at ss and ff. Tried (DC sweeps, 2026-12-19,
mirror W=0.5): the cascode at L = 8 gave 56.9, 53.2 and 67.1 uA at VC = 0.3 V (tt, ss, ff), two in series at L = 8
gave 50.0, 43.2 and 65.1: there the cascode, not the mirror, set the floor at ss and tt. In standby VBN is at VSS
(ord_bias's EN), which turns the mirror off.
Figures (block deck ord_vcvt.sp, blk_ord_vcvt; signoff sim, schematic netlists, 2026-12-19, with VBN from an
ord_bias; I = the 8-unit NMOS probe, uA, at VC = 0.5, 0.7, 0.9, 1.1, 1.3 V): tt 105.9, 264.5, 449.6, 636.0, 817.1;
ss 119.4, 251.9, 401.6, 549.9, 686.5; ff 104.4, 293.2, 520.3, 749.7, 975.3. dI/dVC over the four 0.2 V steps: tt
793, 925, 932, 906 uA/V (largest over least 1.17); ss 663, 748, 742, 683 (1.13); ff 944, 1135, 1147, 1128 (1.21).
The PMOS probe matches within 5.3% at tt (6.7% at ss). Supply current 34 uA at VC = 0.5 V to 268 uA at 1.3 V (tt;
319 uA at ff). At VC = 1.3 V MNC's VDS is 0.51 V against a VGS of 0.73 V at tt (0.47 and 0.72 V at ss).
Lag: with the whole line's gates on them (twelve ord_dcell and ord_hcell: about 0.6 pF on VN, 1 pF on VP) the time
constants for a small VC step at 0.9 V are 2.8 ns (VN) and 5.9 ns (VP) at tt (3.5 and 7.1 ns at ss; block deck
below), a pole near 27 MHz, above the loop's bandwidth (at most f_ref/80, 5 MHz at 400 MHz) but worth its degrees
in the loop's model.
Standby: EN low opens MNE, and ord_bias (EN low) holds VBN at VSS, which turns MNF2 off (no current path left: 1.7
nA from VDD at tt, 59 nA at ss, 125 C), MPU1 pulls NA and MPU2 pulls VP to VDD, MNO1 pulls VN and MNO2 pulls NX to
VSS, which turns every mirror and every starving device of the line off; MPI/MNI make ENB. Exit from standby, the
bias's EN and the converter's rising together: VN reaches 0.7 V 42 ns after EN rises (VC = 0.5 V, line gates
loaded; 32 ns at ss, 53 ns at ff), against 22 ns before the floor came from the bias (the bias's own start).

MNC nfet_01v8_lvt W=5 L=0.5: the VC device; lvt so that it conducts well at VC = 0.5 V (a standard nfet's
threshold left the bottom of the range in subthreshold), wide so that its VGS moves little with the current.
RS res_high_po_0p35 (W = 0.35) L=20: the degeneration, about 20 kohm; it sets dI/dVC (about 900 uA/V of line current at
tt). The kit's fixed-width device for W = 0.35 (res_high_po_0p35), the one that Magic draws and extracts a 0.35 um
p+ poly resistor as; the generic res_high_po at W = 0.35 before it: blk_ord_vcvt at tt (signoff sim, schematic netlists,
2026-12-20) printed the same 94 figures to every digit with either (in_line_09_ua 449.597, di_09_11_ua_per_v 931.826,
tau_vn_ns 2.807, enable_ns 41.961 in both). It follows the kit's resistor corner (res high at ss), which holds the slope within 1.6x over the corners
(742 uA/V at ss, 1147 at ff, at VC = 0.9 to 1.1 V).
MNE W=2 L=0.15: enable switch, on in operation (a few mV at the 25 uA of I_c).
MPA pfet_01v8_lvt W=5 L=0.5: MNC's load, low VSG (0.9 V or less) so that NA stays high.
MPB pfet_01v8_lvt W=5 L=0.5 mult=4, MPB2 the same mult=1: mirrors of MPA (4x to VN's diode, 1x to NX); their drains
(VN at most 1.24 V) leave them saturated. MNC's branch carries a quarter of a unit's current, to save supply current.
MND nfet_01v8 W=1 L=0.3: NMOS diode, the unit of the line's NMOS starving devices (same W and L).
MPD pfet_01v8 W=2 L=0.3: PMOS diode, the unit of the line's PMOS starving devices (same W and L).
MNX nfet_01v8 W=3 L=0.5 mult=2, MNY the same mult=8: a 1:4 NMOS mirror at low current density (VDS down to 0.16 V
at VC = 1.3 V stays above its saturation voltage).
MNF1 nfet W=0.42 L=4 (cascode, gate NA), MNF2 nfet W=0.52 L=4 (mirror of VBN): keep-alive, as above.
MPU1, MPU2 W=0.42 L=0.15 (gate EN) and MNO1, MNO2 W=0.42 L=0.15 (gate ENB): standby clamps, off in operation.
MPI W=0.84, MNI W=0.42 L=0.15: inverter EN -> ENB, minimum.
Junction areas: one finger each (per copy for mult), ad = as = 0.29*W, pd = ps = 2*(W + 0.29).} -3000 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPA
L=0.5
W=5
nf=1
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=NA}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=NA}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MNC
L=0.5
W=5
nf=1
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=NA}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=VC}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=S1}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 0 0 0 {name=RS
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l9 sig_type=std_logic lab=S1}
C {lab_pin.sym} 400 30 0 0 {name=l10 sig_type=std_logic lab=S2}
C {lab_pin.sym} 380 0 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNE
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
C {lab_pin.sym} 620 -30 0 0 {name=l12 sig_type=std_logic lab=S2}
C {lab_pin.sym} 580 0 0 0 {name=l13 sig_type=std_logic lab=EN}
C {lab_pin.sym} 620 30 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNF1
L=4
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
C {lab_pin.sym} 820 -30 0 0 {name=l16 sig_type=std_logic lab=NA}
C {lab_pin.sym} 780 0 0 0 {name=l17 sig_type=std_logic lab=NA}
C {lab_pin.sym} 820 30 0 0 {name=l18 sig_type=std_logic lab=F1}
C {lab_pin.sym} 820 0 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MNF2
L=4
W=0.52
nf=1
ad=0.1508
as=0.1508
pd=1.62
ps=1.62
nrd=0.5577
nrs=0.5577
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 0 0 {name=l20 sig_type=std_logic lab=F1}
C {lab_pin.sym} 980 0 0 0 {name=l21 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1020 30 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MPB
L=0.5
W=5
nf=1
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
mult=4
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l25 sig_type=std_logic lab=NA}
C {lab_pin.sym} 20 230 0 0 {name=l26 sig_type=std_logic lab=VN}
C {lab_pin.sym} 20 200 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MND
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
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 0 {name=l28 sig_type=std_logic lab=VN}
C {lab_pin.sym} 180 200 0 0 {name=l29 sig_type=std_logic lab=VN}
C {lab_pin.sym} 220 230 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 200 0 0 {name=MPB2
L=0.5
W=5
nf=1
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 170 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 200 0 0 {name=l33 sig_type=std_logic lab=NA}
C {lab_pin.sym} 420 230 0 0 {name=l34 sig_type=std_logic lab=NX}
C {lab_pin.sym} 420 200 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MNX
L=0.5
W=3
nf=1
ad=0.87
as=0.87
pd=6.58
ps=6.58
nrd=0.0967
nrs=0.0967
sa=0 sb=0 sd=0
mult=2
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 170 0 0 {name=l36 sig_type=std_logic lab=NX}
C {lab_pin.sym} 580 200 0 0 {name=l37 sig_type=std_logic lab=NX}
C {lab_pin.sym} 620 230 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MNY
L=0.5
W=3
nf=1
ad=0.87
as=0.87
pd=6.58
ps=6.58
nrd=0.0967
nrs=0.0967
sa=0 sb=0 sd=0
mult=8
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 170 0 0 {name=l40 sig_type=std_logic lab=VP}
C {lab_pin.sym} 780 200 0 0 {name=l41 sig_type=std_logic lab=NX}
C {lab_pin.sym} 820 230 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MPD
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
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 170 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 200 0 0 {name=l45 sig_type=std_logic lab=VP}
C {lab_pin.sym} 1020 230 0 0 {name=l46 sig_type=std_logic lab=VP}
C {lab_pin.sym} 1020 200 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPU1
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
C {lab_pin.sym} 20 370 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l49 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 430 0 0 {name=l50 sig_type=std_logic lab=NA}
C {lab_pin.sym} 20 400 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MPU2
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
C {lab_pin.sym} 220 370 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 400 0 0 {name=l53 sig_type=std_logic lab=EN}
C {lab_pin.sym} 220 430 0 0 {name=l54 sig_type=std_logic lab=VP}
C {lab_pin.sym} 220 400 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MNO1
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
C {lab_pin.sym} 420 370 0 0 {name=l56 sig_type=std_logic lab=VN}
C {lab_pin.sym} 380 400 0 0 {name=l57 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 420 430 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 400 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MNO2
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
C {lab_pin.sym} 620 370 0 0 {name=l60 sig_type=std_logic lab=NX}
C {lab_pin.sym} 580 400 0 0 {name=l61 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 620 430 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 400 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MPI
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
C {lab_pin.sym} 820 370 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 400 0 0 {name=l65 sig_type=std_logic lab=EN}
C {lab_pin.sym} 820 430 0 0 {name=l66 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 820 400 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MNI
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
C {lab_pin.sym} 1020 370 0 0 {name=l68 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 980 400 0 0 {name=l69 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1020 430 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 400 0 0 {name=l71 sig_type=std_logic lab=VSS}
