v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -2000 0 0 {name=p1 lab=T0}
C {ipin.sym} -600 -1960 0 0 {name=p2 lab=T1}
C {ipin.sym} -600 -1920 0 0 {name=p3 lab=D}
C {opin.sym} -600 -1880 0 0 {name=p4 lab=OUT}
C {iopin.sym} -600 -1840 0 0 {name=p5 lab=VDD}
C {iopin.sym} -600 -1800 0 0 {name=p6 lab=VSS}
T {ord_dmux2: 2:1 transmission-gate dither mux to ord_pfd's R input; D=1 picks T1; the selection changes only
while both taps are low, so R never glitches.

Topology. T0 -> inverter I0 -> X0, T1 -> inverter I1 -> X1 (each tap sees one constant gate load, whatever the
selection). X0 -> transmission gate TG0 -> M, X1 -> TG1 -> M; M -> output inverter O -> OUT (non-inverting
overall). Window W = AND(X0, X1) = NOR(T0, T1): high only while both taps are low. The retiming flop XF
(sky130_fd_sc_hd__dfxtp_1) samples D at W's rising edge; Q -> inverter A -> SB -> inverter B -> S. TG0 conducts
for Q = 0 (NMOS gate SB, PMOS gate S), TG1 for Q = 1 (NMOS gate S, PMOS gate SB).

Timing. W rises when the later tap T1 has fallen (T1's fall, then I1 and the AND gate); Q, SB and S follow by
the flop's clock-to-output and one or two inverters, so the gates switch about 0.40 to 0.45 ns after T1's fall
(block deck, tt, stage 318 ps). Both taps stay low until T0 rises again, P/2 - d later: 0.93 ns at 400 MHz with a
320 ps stage, 2 ns at 200 MHz with 500 ps. The deck's switching instants sit at least 409 ps after T1's fall and
464 ps before T0's rise at tt (551 and 260 ps at ss with a 411 ps stage, 305 and 712 ps at ff with 233 ps).
D may change at any time: it is sampled once a cycle, at W's edge; a change right at that edge can only delay Q
(the deck sweeps D to within 2 ps of the edge: the latest switch came 100 ps after the usual one), never move it
out of the window. W is one interval a cycle (T0 and T1 overlap by P/2 - d), so the flop sees one clock edge a cycle.
In the matched path's copy (D tied low, T1 on T0's net) W is simply T0 low, the flop reloads 0 every cycle and
the copy passes T0 with this cell's T0 delay. At power-up Q is whatever it is: one of the two gates conducts.

Delay independent of D: the two paths are the same devices and loads; a swapped copy in the deck shows 2 ps
between them. What differs between T0 and T1 in the line is their edges (ord_ibuf's fast, ord_dcell's slow),
which the input inverters turn into a delay difference of their own (deck, tt: 49 ps, with T0's edge 72 ps and
T1's 392 ps 10-90%; 78 ps at ss, 28 ps at ff).

Sizes (L = 0.15 throughout: speed, no analog function).
MNI0/MPI0, MNI1/MPI1 W = 0.65/1.3: P = 2N for equal edges; small, as they load the line's taps; the same inverter
as ord_tmux5's inputs, so every tap of the line carries the same load. A first trial with the taps on the
gates directly moved T1 by about 20 ps whenever it was selected (it then drives M and the output inverter too),
which would have moved every later tap, and the tree drive, with D.
MNT0/MPT0, MNT1/MPT1 W = 0.65/1.0: on resistance about 1 kohm (N and P in parallel) into M's 6 fF (the two
junctions and the output inverter's gate): about 10 ps.
MNO/MPO W = 0.84/1.68: drives ord_pfd's R input (a flop's clock pin, about 2 fF) and its wire: R's edges 56 ps
(rise) and 52 ps (fall) 10-90% at tt, 73/68 ps at ss.
MNA/MPA, MNB/MPB W = 0.42/0.84: each drives two transmission-gate gates (about 2 fF); their speed only sets
where in the window the switch falls.
XW sky130_fd_sc_hd__and2_0, XF sky130_fd_sc_hd__dfxtp_1: kit cells with their own sizes (plain logic).
CW_M 0.5 fF: M's wire, about 10 um of met1 at 0.045 fF/um.
Junction areas: one finger each, ad = as = 0.29*W, pd = ps = 2*(W + 0.29).
Transistors: 14 here, 6 in the AND, 24 in the flop: 44.
} -800 -2600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNI0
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
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=X0}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=T0}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPI0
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
C {lab_pin.sym} 420 30 0 0 {name=l5 sig_type=std_logic lab=X0}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=T0}
C {lab_pin.sym} 420 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNI1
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
C {lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=X1}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=T1}
C {lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPI1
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
C {lab_pin.sym} 1220 30 0 0 {name=l13 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_stdcells/and2_0.sym} 1600 0 0 0 {name=XW VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1540 -20 0 0 {name=l17 sig_type=std_logic lab=X0}
C {lab_pin.sym} 1540 20 0 0 {name=l18 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1660 0 0 0 {name=l19 sig_type=std_logic lab=W}
C {sky130_stdcells/dfxtp_1.sym} 2000 0 0 0 {name=XF VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1910 -10 0 0 {name=l20 sig_type=std_logic lab=W}
C {lab_pin.sym} 1910 10 0 0 {name=l21 sig_type=std_logic lab=D}
C {lab_pin.sym} 2090 -10 0 0 {name=l22 sig_type=std_logic lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MNA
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
C {lab_pin.sym} 2420 -30 0 0 {name=l23 sig_type=std_logic lab=SB}
C {lab_pin.sym} 2380 0 0 0 {name=l24 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2420 30 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 0 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MPA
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
C {lab_pin.sym} 2820 30 0 0 {name=l27 sig_type=std_logic lab=SB}
C {lab_pin.sym} 2780 0 0 0 {name=l28 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2820 -30 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 0 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNB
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
C {lab_pin.sym} 20 270 0 0 {name=l31 sig_type=std_logic lab=S}
C {lab_pin.sym} -20 300 0 0 {name=l32 sig_type=std_logic lab=SB}
C {lab_pin.sym} 20 330 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MPB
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
C {lab_pin.sym} 420 330 0 0 {name=l35 sig_type=std_logic lab=S}
C {lab_pin.sym} 380 300 0 0 {name=l36 sig_type=std_logic lab=SB}
C {lab_pin.sym} 420 270 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 300 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MNT0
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
C {lab_pin.sym} 820 270 0 0 {name=l39 sig_type=std_logic lab=M}
C {lab_pin.sym} 780 300 0 0 {name=l40 sig_type=std_logic lab=SB}
C {lab_pin.sym} 820 330 0 0 {name=l41 sig_type=std_logic lab=X0}
C {lab_pin.sym} 820 300 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MPT0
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 330 0 0 {name=l43 sig_type=std_logic lab=M}
C {lab_pin.sym} 1180 300 0 0 {name=l44 sig_type=std_logic lab=S}
C {lab_pin.sym} 1220 270 0 0 {name=l45 sig_type=std_logic lab=X0}
C {lab_pin.sym} 1220 300 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MNT1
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
C {lab_pin.sym} 1620 270 0 0 {name=l47 sig_type=std_logic lab=M}
C {lab_pin.sym} 1580 300 0 0 {name=l48 sig_type=std_logic lab=S}
C {lab_pin.sym} 1620 330 0 0 {name=l49 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1620 300 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=MPT1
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 330 0 0 {name=l51 sig_type=std_logic lab=M}
C {lab_pin.sym} 1980 300 0 0 {name=l52 sig_type=std_logic lab=SB}
C {lab_pin.sym} 2020 270 0 0 {name=l53 sig_type=std_logic lab=X1}
C {lab_pin.sym} 2020 300 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=MNO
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2420 270 0 0 {name=l55 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2380 300 0 0 {name=l56 sig_type=std_logic lab=M}
C {lab_pin.sym} 2420 330 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 300 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 300 0 0 {name=MPO
L=0.15
W=1.68
nf=1
ad=0.4872
as=0.4872
pd=3.94
ps=3.94
nrd=0.1726
nrs=0.1726
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 330 0 0 {name=l59 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2780 300 0 0 {name=l60 sig_type=std_logic lab=M}
C {lab_pin.sym} 2820 270 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 300 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {capa.sym} 0 600 0 0 {name=CW_M
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 0 570 0 0 {name=l63 sig_type=std_logic lab=M}
C {lab_pin.sym} 0 630 0 0 {name=l64 sig_type=std_logic lab=VSS}
