v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -1000 0 0 {name=p1 lab=VCP}
C {iopin.sym} -600 -960 0 0 {name=p2 lab=VC}
C {ipin.sym} -600 -920 0 0 {name=p3 lab=HOLD}
C {ipin.sym} -600 -880 0 0 {name=p4 lab=EN}
C {ipin.sym} -600 -840 0 0 {name=p5 lab=VBP}
C {iopin.sym} -600 -800 0 0 {name=p6 lab=VDD}
C {iopin.sym} -600 -760 0 0 {name=p7 lab=VSS}
T {ord_lpf: the loop filter with its ripple pole, and the hold to the level of a replica of the converter's VC device.
Filter: the pump drives VCP, which carries C1 to VSS; R (R1..R4 in series) runs from VCP to VC, the line's converter
gate, which carries C2 to VSS. The loop's integrator is C = C1 + C2 (with the nodes' loads). The ripple pole is the
one from the pump's current to VC, 1/(2 pi R C1 C2/C): each pump pulse's charge lands on VCP and passes to VC with
tau = R C1 C2/C, which smooths the per-cycle steps before they reach the line (Loop design: pump current, filter and
delay gain, section 5: the topology of the reference thesis). 1/(2 pi R C2) is the zero of VCP's impedance, not that
pole. Kit devices only: cap_mim_m3_1 (bottom plate on VSS) and res_high_po (body on VSS).
Hold: HOLD and EN high (NAND MNA1..MNA4, inverter MHI1/MHI2 make HEB and HE) turn the replica on: MPR (gate VBP from
ord_bias) sources half of IREF through the switch MPRS into MNR, a copy of the converter's VC device MNC
(nfet_01v8_lvt W=5 L=0.5), diode-connected, with RR (a copy of MNC's degeneration RS) and MNER (a copy of the
converter's enable switch MNE) in its source; the transmission gates MT1N/MT1P and MT2N/MT2P tie VCP and VC to its
gate and drain MID. The held VC is therefore the one at which the converter's MNC carries IREF/2: the coarse search
holds the line at one current (MNC's, which the converter's mirrors turn into the line's), not at one voltage. The
former divider at 3/8 VDD held one voltage, so the line current at the hold moved with MNC's threshold and RS
(about 210, 246 and 311 uA of the 8-unit current at ss, tt, ff: DC runs of the converter with its floor from
the bias, 2026-12-19).
Why this level: the coarse search reads every pair with VC held at MID, and a lock needs a pair whose delay at MID
lies past the period (the detector pairs a returned edge that comes early with the reference edge before it, and
drives the line the wrong way). At VDD/2 the slowest pair gave 3.33 ns at ff against the 4.1 ns a 200 MHz lock
needs there (bench model, ff); at 3/8 VDD band 11 runs about 40% slower (its tuning curve at ff: 462 ps a stage at
0.7 V against 334 ps at 0.9 V), so every pair's delay at MID is longer, the locks sit above MID on the steep part of
the curves, and a 150 ps step still has more than that left in the line above each lock (model, every corner, with
the divider). The replica is sized to hold there at tt: 0.677 V against 3/8 VDD = 0.675 V; at ss and ff it holds
0.677 and 0.680 V, where the divider held 0.641 and 0.709 V (bench model's v_mid and the logic's coarse-search
table were made with the divider's levels: model/gen_table.py's inputs are to be remade from bench model's runs).
With HOLD or EN low MPRS, MNER and the hold gates are open, MPRU holds RD at VDD and MNPD and MNRD hold MID and RR2
at VSS (no node floats), and nothing draws static current; in standby ord_bias also holds VBP at VDD (MPR off).

Block deck (benches/blocks/ord_lpf.sp, blk_ord_lpf; signoff sim, schematic netlists, tt, ss, ff, 2026-12-19), cell
alone / loaded as in ord_core (ord_cp's OUT, idle, and 3.2 fF of wire on VCP; ord_vcvt's gate and 3.2 fF on VC):
  tt: R 34.1 kohm, C1 440 / 536 fF, C2 202 / 211 fF, C 642 / 747 fF; the ripple pole (from the pump's current to VC)
      33.4 / 29.8 MHz, tau = R C1 C2/C 4.7 / 5.2 ns; VCP's zero 1/(2 pi R C2) 23.1 / 22.1 MHz; leakage -3.7, -0.7,
      +2.2 pA at VC 0.5, 0.9, 1.3 V.
  ss: R 40.5 kohm, C1 498 / 593 fF, C2 229 / 239 fF, C 727 / 832 fF, ripple pole 24.9 / 22.3 MHz, tau 6.3 / 6.9 ns,
      zero 17.2 / 16.5 MHz.
  ff: R 28.8 kohm, C1 387 / 483 fF, C2 176 / 186 fF, C 563 / 668 fF, ripple pole 45.4 / 39.7 MHz, tau 3.5 / 3.9 ns,
      zero 31.4 / 29.8 MHz.
  The ripple pole stays at 7x or more the loop's bandwidth at 400 MHz (f_ref/125 = 3.2 MHz) at every corner.
  HOLD from VC = 0.5 V and 1.3 V: within 5 mV of the held value in 94 to 128 ns (tt), 123 to 169 ns (ss), 72 to 95 ns
  (ff); within 1 mV in 134 to 170, 178 to 223 and 102 to 127 ns. The held VC is 0.6767, 0.6769 and 0.6798 V at tt,
  ss and ff (+1.7, +35.6 and -29.0 mV from 3/8 VDD; both starts within 0.01 mV of each other), at a line current of
  243.7, 235.1 and 271.1 uA (the 8-unit probe on the loaded converter's VN: -3.5 and +11% from tt). The replica
  draws 5.4, 5.5 and 5.6 uA while held; the held node's resistance is 33.7, 40.3 and 28.6 kohm, so a net pump
  current of 1 uA during the hold moves it by 34, 40 and 29 mV.
  Standby (EN low for filter, pump, converter and bias; the filter's own supply 0.57 nA at tt, 10.9 nA at ss, 0.10
  nA at ff): VC drifts by -4.9e-3, -1.0e-3 and +2.9e-3 V/ms at 0.5, 0.9 and 1.3 V at tt (positive falling: toward
  mid-range), -0.38, -0.29 and -0.40 V/ms at ss (rising at every VC: the PMOS drains on VCP and VC leak from their
  n-wells at 125 C), -6.4e-3, -1.9e-3 and +2.3e-3 V/ms at ff.
Sizes and reasons:
C1 cap_mim_m3_1 W=14.6 L=14.6: 2 fF/um2 x W x L + 0.38 fF/um x (W + L) = 437 fF; with the pump's output (about
110 fF at tt) and C2 the loaded total is about 0.75 pF at tt. The first size, W = L = 20.8 (881 fF, 1.196 pF loaded
at tt, the 1.2 pF of the loop's first equations), left the loop gain low with the pump mirrored from the line: the
z-domain model with this step's tt block figures gave a = 0.026 to 0.034 at 400 MHz even at pump code 15, and
0.031 at 200 MHz (Loop design: pump current, filter and delay gain, section 11); 1.6 times less C puts both inside
0.035 to 0.070 with codes to spare.
C2 cap_mim_m3_1 W=9.8 L=9.8: 200 fF by the same rule, about a sixth of C: large enough that its kT/C on VC stays at
0.14 mV rms, small enough that most of the capacitance sits on VCP.
R1..R4 res_high_po W=0.69 L=17 in series: (378.3 + 317.17 x L)/W = 8.36 kohm each by the kit symbol's estimate,
33.4 kohm in all (34.1 run at tt); four pieces of 17 um rather than one of 72 um for the layout; W = 0.69 for less
width variation. With L = 20 (39.8 kohm at tt) 1/(2 pi R C2) fell to 14.7 MHz at ss (run).
MPR pfet_01v8 W=2 L=2: half of VBP's unit (W=4 L=2), so IREF/2, about 5 uA: the current at which MNC's VGS plus its
drop on RS is 0.675 V at tt (a DC sweep of the replica at tt gave 5.3 uA for 0.675 V; W = 2.12 held 0.686 V, run,
2026-12-19); L = 2 as the bias's unit, for matching.
MPRS pfet W=1 L=0.15: the replica's switch, on while held (a few mV at 5 uA).
MNR nfet_01v8_lvt W=5 L=0.5, RR res_high_po W=0.35 L=20, MNER nfet W=2 L=0.15: the same devices as MNC, RS and MNE
in ord_vcvt, in the same order, so that MID follows MNC's threshold and RS over the corners.
MNPD, MNRD nfet W=0.42 L=0.15 (gate HEB), MPRU pfet W=0.42 L=0.15 (gate HE): park MID, RR2 and RD while not held
(with RD, RR1 and RR2 floating in standby the block deck's transient took some 30 times the Newton iterations).
MT1N, MT2N nfet W=1 L=0.15 and MT1P, MT2P pfet W=2 L=0.15: the hold gates, a few kohm next to the replica's held-node
resistance of 33.7 kohm at tt; small, for little leakage and charge on release.
MNA1..MNA4 W=0.42 L=0.15 (the NAND), MHI1 W=0.42 / MHI2 W=0.84 L=0.15: minimum logic.
Junction areas: one finger each, ad = as = 0.29*W, pd = ps = 2*(W + 0.29).
} -3000 -1000 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=14.6 L=14.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C2 model=cap_mim_m3_1 W=9.8 L=9.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l3 sig_type=std_logic lab=VC}
C {lab_pin.sym} 200 30 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R1
W=0.69
L=17
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l5 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 400 30 0 0 {name=l6 sig_type=std_logic lab=RS1}
C {lab_pin.sym} 380 0 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R2
W=0.69
L=17
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l8 sig_type=std_logic lab=RS1}
C {lab_pin.sym} 600 30 0 0 {name=l9 sig_type=std_logic lab=RS2}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R3
W=0.69
L=17
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l11 sig_type=std_logic lab=RS2}
C {lab_pin.sym} 800 30 0 0 {name=l12 sig_type=std_logic lab=RS3}
C {lab_pin.sym} 780 0 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=R4
W=0.69
L=17
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l14 sig_type=std_logic lab=RS3}
C {lab_pin.sym} 1000 30 0 0 {name=l15 sig_type=std_logic lab=VC}
C {lab_pin.sym} 980 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNA1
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
C {lab_pin.sym} 20 170 0 0 {name=l17 sig_type=std_logic lab=HEB}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 20 230 0 0 {name=l19 sig_type=std_logic lab=NAX}
C {lab_pin.sym} 20 200 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MNA2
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
C {lab_pin.sym} 220 170 0 0 {name=l21 sig_type=std_logic lab=NAX}
C {lab_pin.sym} 180 200 0 0 {name=l22 sig_type=std_logic lab=EN}
C {lab_pin.sym} 220 230 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MNA3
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
C {lab_pin.sym} 420 170 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 200 0 0 {name=l26 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 420 230 0 0 {name=l27 sig_type=std_logic lab=HEB}
C {lab_pin.sym} 420 200 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MNA4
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
C {lab_pin.sym} 620 170 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 200 0 0 {name=l30 sig_type=std_logic lab=EN}
C {lab_pin.sym} 620 230 0 0 {name=l31 sig_type=std_logic lab=HEB}
C {lab_pin.sym} 620 200 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MHI1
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
C {lab_pin.sym} 820 170 0 0 {name=l33 sig_type=std_logic lab=HE}
C {lab_pin.sym} 780 200 0 0 {name=l34 sig_type=std_logic lab=HEB}
C {lab_pin.sym} 820 230 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MHI2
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
C {lab_pin.sym} 1020 170 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 200 0 0 {name=l38 sig_type=std_logic lab=HEB}
C {lab_pin.sym} 1020 230 0 0 {name=l39 sig_type=std_logic lab=HE}
C {lab_pin.sym} 1020 200 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPR
L=2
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
C {lab_pin.sym} 20 370 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l42 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 430 0 0 {name=l43 sig_type=std_logic lab=RD}
C {lab_pin.sym} 20 400 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MPRS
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
C {lab_pin.sym} 220 370 0 0 {name=l45 sig_type=std_logic lab=RD}
C {lab_pin.sym} 180 400 0 0 {name=l46 sig_type=std_logic lab=HEB}
C {lab_pin.sym} 220 430 0 0 {name=l47 sig_type=std_logic lab=MID}
C {lab_pin.sym} 220 400 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 400 0 0 {name=MNR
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
C {lab_pin.sym} 420 370 0 0 {name=l49 sig_type=std_logic lab=MID}
C {lab_pin.sym} 380 400 0 0 {name=l50 sig_type=std_logic lab=MID}
C {lab_pin.sym} 420 430 0 0 {name=l51 sig_type=std_logic lab=RR1}
C {lab_pin.sym} 420 400 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 400 0 0 {name=RR
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 370 0 0 {name=l53 sig_type=std_logic lab=RR1}
C {lab_pin.sym} 600 430 0 0 {name=l54 sig_type=std_logic lab=RR2}
C {lab_pin.sym} 580 400 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MNER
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
C {lab_pin.sym} 820 370 0 0 {name=l56 sig_type=std_logic lab=RR2}
C {lab_pin.sym} 780 400 0 0 {name=l57 sig_type=std_logic lab=HE}
C {lab_pin.sym} 820 430 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 400 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MNPD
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
C {lab_pin.sym} 1020 370 0 0 {name=l60 sig_type=std_logic lab=MID}
C {lab_pin.sym} 980 400 0 0 {name=l61 sig_type=std_logic lab=HEB}
C {lab_pin.sym} 1020 430 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 400 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPRU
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
C {lab_pin.sym} 20 570 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l65 sig_type=std_logic lab=HE}
C {lab_pin.sym} 20 630 0 0 {name=l66 sig_type=std_logic lab=RD}
C {lab_pin.sym} 20 600 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MNRD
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
C {lab_pin.sym} 220 570 0 0 {name=l68 sig_type=std_logic lab=RR2}
C {lab_pin.sym} 180 600 0 0 {name=l69 sig_type=std_logic lab=HEB}
C {lab_pin.sym} 220 630 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 600 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MT1N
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 570 0 0 {name=l72 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 380 600 0 0 {name=l73 sig_type=std_logic lab=HE}
C {lab_pin.sym} 420 630 0 0 {name=l74 sig_type=std_logic lab=MID}
C {lab_pin.sym} 420 600 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MT1P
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 570 0 0 {name=l76 sig_type=std_logic lab=MID}
C {lab_pin.sym} 580 600 0 0 {name=l77 sig_type=std_logic lab=HEB}
C {lab_pin.sym} 620 630 0 0 {name=l78 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 620 600 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MT2N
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 570 0 0 {name=l80 sig_type=std_logic lab=VC}
C {lab_pin.sym} 780 600 0 0 {name=l81 sig_type=std_logic lab=HE}
C {lab_pin.sym} 820 630 0 0 {name=l82 sig_type=std_logic lab=MID}
C {lab_pin.sym} 820 600 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MT2P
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 570 0 0 {name=l84 sig_type=std_logic lab=MID}
C {lab_pin.sym} 980 600 0 0 {name=l85 sig_type=std_logic lab=HEB}
C {lab_pin.sym} 1020 630 0 0 {name=l86 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1020 600 0 0 {name=l87 sig_type=std_logic lab=VDD}
