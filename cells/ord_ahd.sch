v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ord_ahd: anti-harmonic detector. HARM = 1 when the line's span from T0 to T10 exceeds about 1.2 to 1.25 reference periods.
Topology: four kit flops sample T2, T4, T6, T8 at CK's rising edge (the reference) into W1..W4 (XS1, XS2:
sky130_fd_sc_hd__dfxtp_1; XS3, XS4: sky130_fd_sc_hd__dfxbp_1, which also give W3B = not W3 and W4B = not W4).
The kit gate XDEC (sky130_fd_sc_hd__a221o_1) forms HRAW = W1 + W2 W3B + W3 W4B. The kit flop XR
(sky130_fd_sc_hd__dfrtn_1, negative edge, reset low) registers HRAW at CK's falling edge, half a period after
sampling: HARM changes mid-cycle, away from the rising reference edges where the logic's clock (ord_div4)
samples it. RST_B low clears HARM at once. T10 drives only MPD/MND, a dummy inverter equal to a kit flop's D
input (W = 0.42 um each, L = 0.15 um), so that every even tap carries the same load.
Why this decode: CK and the line's input T0 come from the reference through equal ord_ibuf copies, so CK rises
with T0. A tap delayed by d from T0 then reads the reference as it was d earlier: 0 for d within half a period
T/2, 1 from T/2 to T, 0 again from T to 1.5 T, and so on. With the line spanning L from T0 to T10, the samples lie at
d = 0.2 L, 0.4 L, 0.6 L, 0.8 L. Walking along W1..W4 from T0 (which reads 0), the first change is 0 to 1 (a tap
past T/2) and a later 1 to 0 means a tap past a whole period. HRAW flags such a fall (W2 W3B: T4 past T/2 and T6
past T; W3 W4B: T6 past T/2 and T8 past T; W1 then W2 low is covered by W1), and W1 itself (T2 past T/2, so
L > 2.5 T). So HRAW = 1 once T8 lies beyond one period: L > 1.25 T.
Checked by counting sample positions for L / T from 0.3 to 3.0, with the sampling instant from 75 ps before to
25 ps after T0's edge at 400 MHz (the flops' setup time moves it earlier) and tap duty from 45% to 55%: no flag
up to L = 1.2 T; a flag in every case from 1.28 T to 2.42 T, and at 50% duty up to 3.0 T; from 2.44 T to 2.6 T
the samples sit half a period apart and some cases read all zeros (an alias that no five samples avoid). One
sample taken on an edge (either value) gives no false flag below 1.16 T. In simulation (blk_ord_ahd, an earlier
run at ss) a kit-cell line spanning 1.22 T was already flagged: the bound is 1.2 T to 1.25 T.
Harmonic lock (two periods from T0 through the selected tap, mux, ord_obuf and the tree) spans
L = (10 / tap)(2 T - t_x), at least 2 T - t_x: flagged while the path after the tap, t_x, stays under 0.72 T.
A lock on one period spans (10 / tap)(T - t_x), under 1.2 T for taps 8 to 10 (t_x above 0.04 T), for tap 7 when
t_x > 0.16 T and for tap 6 when t_x > 0.28 T. At 400 MHz t_x (ord_ibuf, mux, ord_obuf 0.22 ns, tree 0.67 ns: an estimated 1.1 ns at tt)
is near 0.45 T, so both hold. At 200 MHz t_x is near 0.2 T: a lock there on tap 6 (stages near 670 ps, span
1.33 T) would be flagged, while a two-period lock at 200 MHz is out of the line's reach (stages near 900 ps).
Counting three transitions in five samples (T2 to T10) would set the bound at 1.5 T instead and would miss a
harmonic lock on tap 10 once t_x exceeds half a period (likely at ss, 400 MHz).
Sizes: kit cells at their smallest drive (_1): the detector runs at the reference rate and has half a period
(1.25 ns at 400 MHz) from the sampling edge to the registering edge for a clock-to-output and one gate.
Loads: each of T2..T10 sees about 1.7 fF, CK five flop clock pins (about 9 fF), RST_B one reset pin (3.6 fF).
} -1400 -2600 0 0 0.3 0.3 {}
C {ipin.sym} -1300 -1200 0 0 {name=p1 lab=CK}
C {ipin.sym} -1300 -1100 0 0 {name=p2 lab=RST_B}
C {ipin.sym} -1300 -1000 0 0 {name=p3 lab=T2}
C {ipin.sym} -1300 -900 0 0 {name=p4 lab=T4}
C {ipin.sym} -1300 -800 0 0 {name=p5 lab=T6}
C {ipin.sym} -1300 -700 0 0 {name=p6 lab=T8}
C {ipin.sym} -1300 -600 0 0 {name=p7 lab=T10}
C {opin.sym} -1300 -500 0 0 {name=p8 lab=HARM}
C {iopin.sym} -1300 -400 0 0 {name=p9 lab=VDD}
C {iopin.sym} -1300 -300 0 0 {name=p10 lab=VSS}
C {sky130_stdcells/dfxtp_1.sym} 0 0 0 0 {name=XS1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 -10 0 0 {name=l1 sig_type=std_logic lab=CK}
C {lab_pin.sym} -90 10 0 0 {name=l2 sig_type=std_logic lab=T2}
C {lab_pin.sym} 90 -10 0 0 {name=l3 sig_type=std_logic lab=W1}
C {sky130_stdcells/dfxtp_1.sym} 400 0 0 0 {name=XS2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 310 -10 0 0 {name=l4 sig_type=std_logic lab=CK}
C {lab_pin.sym} 310 10 0 0 {name=l5 sig_type=std_logic lab=T4}
C {lab_pin.sym} 490 -10 0 0 {name=l6 sig_type=std_logic lab=W2}
C {sky130_stdcells/dfxbp_1.sym} 800 0 0 0 {name=XS3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 710 -10 0 0 {name=l7 sig_type=std_logic lab=CK}
C {lab_pin.sym} 710 10 0 0 {name=l8 sig_type=std_logic lab=T6}
C {lab_pin.sym} 890 -10 0 0 {name=l9 sig_type=std_logic lab=W3}
C {lab_pin.sym} 890 10 0 0 {name=l10 sig_type=std_logic lab=W3B}
C {sky130_stdcells/dfxbp_1.sym} 1200 0 0 0 {name=XS4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1110 -10 0 0 {name=l11 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1110 10 0 0 {name=l12 sig_type=std_logic lab=T8}
C {lab_pin.sym} 1290 -10 0 0 {name=l13 sig_type=std_logic lab=W4}
C {lab_pin.sym} 1290 10 0 0 {name=l14 sig_type=std_logic lab=W4B}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPD
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l15 sig_type=std_logic lab=DUM10}
C {lab_pin.sym} 1580 0 0 0 {name=l16 sig_type=std_logic lab=T10}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 0 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MND
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l19 sig_type=std_logic lab=DUM10}
C {lab_pin.sym} 1980 0 0 0 {name=l20 sig_type=std_logic lab=T10}
C {lab_pin.sym} 2020 30 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_stdcells/a221o_1.sym} 0 300 0 0 {name=XDEC VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -80 220 0 0 {name=l23 sig_type=std_logic lab=W2}
C {lab_pin.sym} -80 260 0 0 {name=l24 sig_type=std_logic lab=W3B}
C {lab_pin.sym} -80 300 0 0 {name=l25 sig_type=std_logic lab=W3}
C {lab_pin.sym} -80 340 0 0 {name=l26 sig_type=std_logic lab=W4B}
C {lab_pin.sym} -80 380 0 0 {name=l27 sig_type=std_logic lab=W1}
C {lab_pin.sym} 80 300 0 0 {name=l28 sig_type=std_logic lab=HRAW}
C {sky130_stdcells/dfrtn_1.sym} 400 300 0 0 {name=XR VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 310 280 0 0 {name=l29 sig_type=std_logic lab=CK}
C {lab_pin.sym} 310 300 0 0 {name=l30 sig_type=std_logic lab=HRAW}
C {lab_pin.sym} 310 320 0 0 {name=l31 sig_type=std_logic lab=RST_B}
C {lab_pin.sym} 490 280 0 0 {name=l32 sig_type=std_logic lab=HARM}
