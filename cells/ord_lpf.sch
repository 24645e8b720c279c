v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ord_lpf: second-order passive loop filter on VC, with a hold switch.
Filter: C2 from VC to VSS, and R1 in series with C1 from VC to VSS (node NZ). Kit devices only: res_high_po and
cap_mim_m3_1 (bottom plate c1 on VSS, the resistor's body on VSS).
Hold: HOLD high turns on a res_high_po divider RD1/RD2 between the switches MD1 (to VDD) and MD2 (to VSS), and the
transmission gate MT1/MT2 joins its midpoint MID to VC: VC is pulled to VDD/2. HOLD low opens the divider (no
current) and the gate (leakage only). MI1/MI2 make HOLDB.
Block deck at tt (blk_ord_lpf): C1 = 99 fF, C2 = 1105 fF, R = 1017 ohm from an AC run of the cell alone; HOLD pulls
VC from 0.4 V and from 1.4 V to 0.900 V, 63% of the way in 7.8 and 10.6 ns, drawing 78 uA while held.
Sizes follow the loop's design (docs/loop-design.md): the loop is first order, C = C1 + C2 = 1.2 pF sets the loop
gain a = Icp*Kd/C = 0.05 a cycle (f_ref/BW about 125 at Kd = 3 ns/V, Icp = 20 uA), and the capacitance sits on C2 so
that R's kick on the edge in flight, about Kd*Icp*R*(C1/C)^2, stays a small fraction of a picosecond; the
first sizes (C1 = 1 pF, R = 2 kohm, C2 = 100 fF) put an 8 ps kick on every cycle (docs/failures.md).
C2 cap_mim_m3_1 W=23.3 L=23.3: C = 2 fF/um2 x W x L + 0.38 fF/um x (W + L) = 1104 fF.
C1 cap_mim_m3_1 W=6.9 L=6.9: 100.5 fF by the same rule.
R1 res_high_po W=1.41 L=3.25: R = (378.3 + 317.17 x L)/W = 999 ohm (kit symbol's estimate); W = 1.41 rather than
0.35 for less width variation. The zero 1/(2 pi R C1) and the pole lie near 1.6 and 1.7 GHz, far above the loop's
few MHz.
To change a size: for a capacitor C, W = L = sqrt(C/2 fF/um2) less about 0.1 um; for R, L = (R x W - 378.3)/317.17.
Area follows the total capacitance: the two MIM plates take about (C1 + C2)/(2 fF/um2), about 590 um2 now.
RD1, RD2 res_high_po W=0.35 L=10.2: about 11.6 kohm each, 78 uA while HOLD is high; the Thevenin resistance of
about 6 kohm with the gate's sets the hold time constant to about 7 to 10 ns (C1 + C2 = 1.2 pF), and 20 uA of pump
current held on for a whole cycle would move the held VC by at most about 0.12 V.
MD1 pfet W=8 L=0.15, MD2 nfet W=2 L=0.15: the divider's switches, 4:1 so that their on-resistances match and MID
sits at VDD/2 (0.900 V at tt; with W = 4 and 2 it sat at 0.880 V).
MT1 nfet W=4 L=0.15, MT2 pfet W=4 L=0.15: the transmission gate, near mid-supply both devices are on with about
0.9 V of gate drive; with W = 2 (and no load on VC) the times were 7.6 and 13.6 ns; its charge on release,
about W x L x 8.5 fF/um2 x 0.5 V = 2.6 fC at most, moves VC by at most 2.4 mV.
MI1 W=0.42, MI2 W=0.84 L=0.15: the HOLDB inverter.
Junction areas: one finger each, ad = as = 0.29*W, pd = ps = 2*(W + 0.29).} -1400 -1200 0 0 0.25 0.25 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VC}
C {ipin.sym} -200 40 0 0 {name=p2 lab=HOLD}
C {iopin.sym} -200 80 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 120 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=R1
W=1.41
L=3.25
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 370 0 0 {name=l1 sig_type=std_logic lab=VC}
C {lab_pin.sym} 0 430 0 0 {name=l2 sig_type=std_logic lab=NZ}
C {lab_pin.sym} -20 400 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=C1 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 370 0 0 {name=l4 sig_type=std_logic lab=NZ}
C {lab_pin.sym} 200 430 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 400 0 0 {name=C2 model=cap_mim_m3_1 W=23.3 L=23.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l6 sig_type=std_logic lab=VC}
C {lab_pin.sym} 400 430 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MI1
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 370 0 0 {name=l8 sig_type=std_logic lab=HOLDB}
C {lab_pin.sym} 580 400 0 0 {name=l9 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 620 430 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 400 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MI2
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 430 0 0 {name=l12 sig_type=std_logic lab=HOLDB}
C {lab_pin.sym} 780 400 0 0 {name=l13 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 820 370 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 400 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MD1
L=0.15
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 430 0 0 {name=l16 sig_type=std_logic lab=DT}
C {lab_pin.sym} 980 400 0 0 {name=l17 sig_type=std_logic lab=HOLDB}
C {lab_pin.sym} 1020 370 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 400 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 1200 400 0 0 {name=RD1
W=0.35
L=10.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 370 0 0 {name=l20 sig_type=std_logic lab=DT}
C {lab_pin.sym} 1200 430 0 0 {name=l21 sig_type=std_logic lab=MID}
C {lab_pin.sym} 1180 400 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1400 400 0 0 {name=RD2
W=0.35
L=10.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 370 0 0 {name=l23 sig_type=std_logic lab=MID}
C {lab_pin.sym} 1400 430 0 0 {name=l24 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1380 400 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MD2
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 370 0 0 {name=l26 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1580 400 0 0 {name=l27 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1620 430 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 400 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MT1
L=0.15
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 370 0 0 {name=l30 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1780 400 0 0 {name=l31 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1820 430 0 0 {name=l32 sig_type=std_logic lab=MID}
C {lab_pin.sym} 1820 400 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=MT2
L=0.15
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 430 0 0 {name=l34 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1980 400 0 0 {name=l35 sig_type=std_logic lab=HOLDB}
C {lab_pin.sym} 2020 370 0 0 {name=l36 sig_type=std_logic lab=MID}
C {lab_pin.sym} 2020 400 0 0 {name=l37 sig_type=std_logic lab=VDD}
