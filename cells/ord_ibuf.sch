v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -1000 0 0 {name=p1 lab=IN}
C {opin.sym} -600 -960 0 0 {name=p2 lab=OUT}
C {iopin.sym} -600 -920 0 0 {name=p3 lab=VDD}
C {iopin.sym} -600 -880 0 0 {name=p4 lab=VSS}
T {ord_ibuf: the line's input stage, a plain CMOS buffer of two inverters, IN -> X -> OUT.
IN is the REF pin (or the FB pin in the matched path's copy); OUT is T0, which drives the first ord_dcell,
ord_dmux2's T0 input and ord_dsm's clock input (about 15 fF of gates plus 1.7 fF of wire).
Copies of this cell stand in the matched feedback path and before the bang-bang flop, so REF and FB see the
same delay; a copy with its output left open also serves in ord_line as a dummy mux input (see MP1, MN1).

MP1 W=1.3 L=0.15, MN1 W=0.65 L=0.15: first inverter, the same sizes as ord_dmux2's input inverters, so that a
copy of ord_ibuf presents the load of one mux input where ord_line needs a dummy; P/N = 2 for equal rise and fall.
MP2 W=2.6 L=0.15, MN2 W=1.3 L=0.15: output inverter, fan-out 2 from the first; it drives T0's about 17 fF
(the first stage's switching gates are 4/2 um) with 10-90% edges of 83 ps rising and 52 ps falling, 84 ps from REF
either way (block deck ord_ibuf.sp, tt), steeper than any starved stage's, so T0's edge adds little to the first
stage's delay (the first two-stage segment of the line runs 3 to 10% faster than the others, line bench, ss).
All at minimum length: this stage is not starved and its delay is common to REF and FB paths.
Junction areas: one finger, ad = as = 0.29*W, pd = ps = 2*(W + 0.29).} -3000 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1
L=0.15
W=1.3
nf=1
ad=0.377
as=0.377
pd=3.18
ps=3.18
nrd=0.2231
nrs=0.2231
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
W=0.65
nf=1
ad=0.1885
as=0.1885
pd=1.88
ps=1.88
nrd=0.4462
nrs=0.4462
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=X}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP2
L=0.15
W=2.6
nf=1
ad=0.754
as=0.754
pd=5.78
ps=5.78
nrd=0.1115
nrs=0.1115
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
W=1.3
nf=1
ad=0.377
as=0.377
pd=3.18
ps=3.18
nrd=0.2231
nrs=0.2231
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=X}
C {lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
