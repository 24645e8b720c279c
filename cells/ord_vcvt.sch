v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -1000 0 0 {name=p1 lab=VC}
C {ipin.sym} -600 -960 0 0 {name=p2 lab=EN}
C {opin.sym} -600 -920 0 0 {name=p3 lab=VN}
C {opin.sym} -600 -880 0 0 {name=p4 lab=VP}
C {iopin.sym} -600 -840 0 0 {name=p5 lab=VDD}
C {iopin.sym} -600 -800 0 0 {name=p6 lab=VSS}
T {ord_vcvt: control converter, a replica bias. VC drives only the gate of MNC, so the loop filter sees no load.
MNC (through the enable switch MNE) and the floor device MNF sink a current I from the PMOS diode MPD, whose gate is
VP; MPM mirrors I into the NMOS diode MND, whose gate is VN. The line's starving devices are copies of the diode
units (same W and L; four per inverter in ord_dcell, six in ord_hcell), so the NMOS and PMOS starving currents of
every stage match and follow VC: line-sized probes read 49 uA at VC = 0.5 V to 320 uA at 1.3 V (NMOS), the PMOS
within 2% of it at 0.5 V and 8% at 1.3 V (block deck ord_vcvt.sp, tt; 10% at 1.3 V at ss, where the diodes'
drain voltages differ most). Supply current 25 uA at VC = 0.5 V to 175 uA at 1.3 V (tt).
Standby: EN low opens MNE and turns MNF off (no current path left: 11 pA from VDD at tt), MPU pulls VP to VDD and MNO
pulls VN to VSS, which turns every starving device of the line off; MPI/MNI make ENB for MNO.
Exit from standby: VN reaches 0.7 V 27 ns after EN rises (VC = 0.5 V, the slowest case, line gates loaded; 41 ns
at ss).

MNC W=2 L=0.5: the VC device; from under 1 uA at VC = 0.5 V to about 75 uA at 1.3 V per branch, above MNF's floor;
L = 0.5 keeps its threshold less sensitive to the drawn length. W=1 gave 10% less speed at the fast end of band
00 (line's context: 128 against 120 ps at tt, 174 against 161 ps at ss, tried), too little margin at ss for the
drawn line; W=3 adds only 2% more.
MNF W=0.84 L=8: floor current of about 12 uA a branch, with its gate on EN (so it is off in standby); it holds the
slow end of each band at 2.2 to 2.8x its fast end, instead of a steep subthreshold tail below VC = 0.6 V, so the
line is starved lightly (flicker) and the range is set by the bands. With L = 5 the slow end of band 00 came too
close to the fast end of band 01 (overlap 5%, tried); L = 8 gives 40% or more in the block deck.
MNE W=4 L=0.15: enable switch, about 0.3 kohm on: 25 mV at 75 uA, negligible against MNC.
MPD, MPM W=2 L=0.3: PMOS diode and mirror, 1:1; the unit of the line's PMOS starving devices (same W and L,
since the kit's models are binned by W: with W=1 diodes for W=8 line devices the match was off by 18%, tried).
MND W=1 L=0.3: NMOS diode, the unit of the line's NMOS starving devices.
The diodes' current sets the speed of VN and VP: with the whole line's gates on them (about 0.3 and 0.5 pF) their
time constants are 3.2 ns (VN) and 2.2 ns (VP) for a small VC step at VC = 0.9 V (4.0 and 2.7 ns at ss, 2.6 and
1.8 ns at ff), a pole near 50 MHz, well above the loop's bandwidth (at most f_ref/80, 5 MHz at 400 MHz) but worth its few
degrees of phase in the loop's model; half the current (W=1 diodes) doubled them (tried).
MPU W=0.42 L=0.15 (gate EN) and MNO W=0.42 L=0.15 (gate ENB): standby clamps, off in operation; minimum size,
they only hold the starving gates at the rails.
MPI W=0.84, MNI W=0.42 L=0.15: inverter EN -> ENB, minimum.
Junction areas: one finger each, ad = as = 0.29*W, pd = ps = 2*(W + 0.29).} -3000 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNC
L=0.5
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
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VP}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VC}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=S1}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNE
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=S1}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNF
L=8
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
C {lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=VP}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=EN}
C {lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPD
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
C {lab_pin.sym} 620 30 0 0 {name=l13 sig_type=std_logic lab=VP}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=VP}
C {lab_pin.sym} 620 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPM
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
C {lab_pin.sym} 820 30 0 0 {name=l17 sig_type=std_logic lab=VN}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=VP}
C {lab_pin.sym} 820 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MND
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
C {lab_pin.sym} 1020 -30 0 0 {name=l21 sig_type=std_logic lab=VN}
C {lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=VN}
C {lab_pin.sym} 1020 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPU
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
C {lab_pin.sym} 1220 30 0 0 {name=l25 sig_type=std_logic lab=VP}
C {lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1220 -30 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MNO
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
C {lab_pin.sym} 1420 -30 0 0 {name=l29 sig_type=std_logic lab=VN}
C {lab_pin.sym} 1380 0 0 0 {name=l30 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1420 30 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPI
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
C {lab_pin.sym} 20 230 0 0 {name=l33 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -20 200 0 0 {name=l34 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 170 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MNI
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
C {lab_pin.sym} 220 170 0 0 {name=l37 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 180 200 0 0 {name=l38 sig_type=std_logic lab=EN}
C {lab_pin.sym} 220 230 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l40 sig_type=std_logic lab=VSS}
