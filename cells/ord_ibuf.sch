v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -1000 0 0 {name=p1 lab=IN}
C {ipin.sym} -600 -980 0 0 {name=p5 lab=EN}
C {opin.sym} -600 -960 0 0 {name=p2 lab=OUT}
C {iopin.sym} -600 -920 0 0 {name=p3 lab=VDD}
C {iopin.sym} -600 -880 0 0 {name=p4 lab=VSS}
T {ord_ibuf: the line's input stage, a gated CMOS buffer of two stages, IN, EN -> NAND2 -> X -> inverter -> OUT
(OUT = IN and EN). IN is the REF pin (or the FB pin in the matched path's copy); OUT is T0, which drives the first
ord_dcell, ord_dmux2's T0 input and ord_dsm's clock input (about 15 fF of gates, 1.7 fF of wire in the line and
ord_core's 3.4 fF route to ord_dsm).
Copies of this cell stand in the matched feedback path and before the bang-bang flop, so REF and FB see the
same delay; a copy with its output left open also serves in ord_line as a dummy mux input (see MP1, MN1).
EN: with EN low (standby) MPE holds X high and MNE opens the NAND's pull-down, so OUT stays low whatever IN does:
a reference still running in standby toggles nothing past the input stages (ord_dsm, clocked by T0, drew about
56 uA in standby with REF running before this gate). Every copy has EN on the IP's EN, the matched ones too, so
the REF and FB paths stay equal and the dither's span stays centred.

MP1 W=1.3 L=0.15, MN1 W=0.65 L=0.15: IN's devices, the same sizes as the mux inputs' inverters, so that a copy of
ord_ibuf presents the load of one mux input where ord_line needs a dummy; P/N = 2. MN1 sits next to X, so the node
X1 between it and MNE rests at VSS and a rising IN discharges X alone.
MNE W=5.2 L=0.15: EN's series NMOS, eight times MN1, so that the stack's resistance is near MN1's alone; EN does not
switch in use, so its width costs area and X1's junction but no load on IN (2.6 was 1.1 ps slower at ss, below).
MPE W=0.42 (the minimum): it only holds X high while EN is low; in use it is off and its drain loads X.
MP2 W=3.4 L=0.15, MN2 W=1.7 L=0.15: output inverter, about 2.6 times the first stage's gate; it drives T0's about
22 fF (the first stage's switching gates are 4/2 um) with an edge steeper than any starved stage's, so T0's edge
adds little to the first stage's delay. 3.4/1.7 against the former 2.6/1.3 evens the two stages' efforts now that
the first is a NAND (a fixed-path trial at ss with MNE 5.2 and this inverter against MNE 2.6 and 2.6/1.3: REF to T0
132.8 against 133.9 ps, and 0.7 ps off each of the line's stages on T0's steeper edge).
All at minimum length: this stage is not starved and its delay is common to REF and FB paths.
What the gate adds to t_fix (REF to T0 is part of the fixed path; the FB copy's delay is matched and cancels at the
detector): the same fixed-path trial (band 00, VC = 1.3 V, ngspice through the deck's header, ss, 2026-12-19) read
REF to T0 at 114.4 ps with the former plain buffer and T0's former loads, 133.8 ps with this gate (MNE 2.6, output
2.6/1.3) and T0's 3.4 fF route to ord_dsm added, and 132.8 ps as drawn here. blk_ord_ibuf (benches/blocks/ord_ibuf.sp,
schematic, ss, 2026-12-19, run while ord_dcell had twelve starving units, whose input gates are the same; tt and ff
not rerun): REF to T0 126.4 ps rising, 122.8 ps falling, T0's edges 101.5 /
74.3 ps (10-90%); the EN-low copy with REF running: OUT at most 2.7 mV, 0.17 uA from its supply.
Junction areas: one finger, ad = as = 0.29*W, pd = ps = 2*(W + 0.29).} -3000 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1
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
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN1
L=0.15
W=1.8
nf=1
ad=0.522
as=0.522
pd=4.18
ps=4.18
nrd=0.161111
nrs=0.161111
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=X}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=X1}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP2
L=0.15
W=4.6
nf=1
ad=1.334
as=1.334
pd=9.78
ps=9.78
nrd=0.0630435
nrs=0.0630435
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 30 0 0 {name=l9 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=X}
C {lab_pin.sym} 420 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN2
L=0.15
W=2.3
nf=1
ad=0.667
as=0.667
pd=5.18
ps=5.18
nrd=0.126087
nrs=0.126087
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=X}
C {lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPE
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
C {lab_pin.sym} 820 30 0 0 {name=l17 sig_type=std_logic lab=X}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=EN}
C {lab_pin.sym} 820 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MNE
L=0.15
W=14.4
nf=2
ad=2.088
as=4.176
pd=14.98
ps=29.96
nrd=0.0201389
nrs=0.0201389
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 sig_type=std_logic lab=X1}
C {lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1020 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
