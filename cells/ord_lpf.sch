v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ord_lpf: the loop filter with its ripple pole, and the hold to mid-range.
Filter: the pump drives VCP, which carries C1 to VSS; R (R1..R4 in series) runs from VCP to VC, the line's converter
gate, which carries C2 to VSS. The loop's integrator is C = C1 + C2 (with the nodes' loads); R and C2 form the
ripple pole 1/(2 pi R C2), which smooths the per-cycle steps that each pump pulse puts on VCP before they reach the
line (Loop design: pump current, filter and delay gain, section 5: the topology of the reference thesis). Kit devices only: cap_mim_m3_1 (bottom
plate on VSS) and res_high_po (body on VSS).
Hold: HOLD and EN high (NAND MNA1..MNA4, inverter MHI1/MHI2 make HEB and HE) turn on the divider MD1 - RT1..RT5 -
MID - RB1..RB3 - MD2, and the transmission gates MT1N/MT1P and MT2N/MT2P tie VCP and VC to MID = 3/8 VDD (0.675 V
at tt).
Why 3/8 VDD: the coarse search reads every pair with VC held at MID, and a lock needs a pair whose delay at MID
lies past the period (the detector pairs a returned edge that comes early with the reference edge before it, and
drives the line the wrong way). At VDD/2 the slowest pair gave 3.33 ns at ff against the 4.1 ns a 200 MHz lock
needs there (bench model, ff); at 3/8 VDD band 11 runs about 40% slower (its tuning curve at ff: 462 ps a stage at
0.7 V against 334 ps at 0.9 V), so every pair's delay at MID is longer, the locks sit above MID on the steep part of
the curves, and a 150 ps step still has more than that left in the line above each lock (model, every corner). With HOLD
or EN low the divider's switches are open (no current) and the gates are off (leakage only): nothing in the cell
draws static current in standby.

Block deck (benches/blocks/ord_lpf.sp, blk_ord_lpf; signoff sim, schematic netlists, tt, ss, ff, 2026-12-19),
cell alone / loaded as in ord_core (ord_cp's OUT, idle, and 3.2 fF of wire on VCP; ord_vcvt's gate and 3.2 fF on VC):
  tt: R 34.1 kohm, C1 440 / 539 fF, C2 202 / 211 fF, C 642 / 750 fF, pole 1/(2 pi R C2) 23.1 / 22.1 MHz (from the
      pump's current to VC 33.4 / 30.1 MHz); leakage -3.9, -0.9, +1.9 pA at VC 0.5, 0.9, 1.3 V.
  ss: R 40.5 kohm, C1 498 / 584 fF, C2 229 / 238 fF, C 728 / 822 fF, pole 17.2 / 16.5 MHz (24.8 / 23.2 MHz).
  ff: R 28.8 kohm, C1 387 / 485 fF, C2 176 / 186 fF, C 563 / 670 fF, pole 31.4 / 29.8 MHz (45.4 / 40.4 MHz).
  The pole stays at 5x or more the loop's bandwidth at 400 MHz (f_ref/125 = 3.2 MHz) at every corner.
  HOLD from VC = 0.5 V and 1.3 V: within 5 mV of the held value in 138 to 202 ns (tt), 167 to 263 ns (ss), 114 to
  153 ns (ff); within 1 mV in 201 to 268, 250 to 346 and 164 to 204 ns; the held VC sits 0.3 mV above, 1.0 mV above
  and 0.2 mV below 3/8 VDD (0.675, 0.641 and 0.709 V); the divider draws 8.0, 6.5 and 9.8 uA while held; the held
  node's resistance is 52.8, 62.0 and 45.1 kohm, so a net pump current of 1 uA during the hold moves it by 53, 62
  and 45 mV.
  Standby (EN low, filter, pump and converter; the filter's own supply 0.25 nA at tt, 5.5 nA at ss, 0.045 nA at ff):
  VC drifts by -5.1e-3, -1.2e-3 and +2.5e-3 V/ms at 0.5, 0.9 and 1.3 V at tt (positive falling: toward mid-range),
  -1.23, -1.07 and -1.07 V/ms at ss (rising at every VC: the PMOS drains on VCP and VC leak from their n-wells at
  125 C), -6.4e-3, -1.9e-3 and +2.3e-3 V/ms at ff.

Sizes and reasons:
C1 cap_mim_m3_1 W=14.6 L=14.6: 2 fF/um2 x W x L + 0.38 fF/um x (W + L) = 437 fF; with the pump's output (about
110 fF at tt) and C2 the loaded total is about 0.76 pF at tt. The first size, W = L = 20.8 (881 fF, 1.196 pF loaded
at tt, the 1.2 pF of the loop's first equations), left the loop gain low with the pump mirrored from the line: the
z-domain model with this step's tt block figures gave a = 0.026 to 0.034 at 400 MHz even at pump code 15, and
0.031 at 200 MHz (Loop design: pump current, filter and delay gain, section 11); 1.6 times less C puts both inside
0.035 to 0.070 with codes to spare.
C2 cap_mim_m3_1 W=9.8 L=9.8: 200 fF by the same rule, about a sixth of C: large enough that its kT/C on VC stays at
0.14 mV rms, small enough that most of the capacitance sits on VCP.
R1..R4 res_high_po W=0.69 L=17 in series: (378.3 + 317.17 x L)/W = 8.36 kohm each by the kit symbol's estimate,
33.4 kohm in all (34.1 run at tt); four pieces of 17 um rather than one of 72 um for the layout; W = 0.69 for less
width variation. With L = 20 (39.8 kohm at tt) the pole fell to 14.7 MHz at ss (run), under 5x the bandwidth.
RT1..RT5, RB1..RB3 res_high_po W=0.35 L=27: about 26 kohm each, five above MID and three below (130 and 78 kohm at
tt): 8.0 uA while held, and a held-node resistance of 52.8 kohm (blk_ord_lpf; 58.7 kohm with four and four, which settled
VC to 1 mV within about 0.45 us at tt and 0.58 us at ss: run); equal pieces, so that the ratio holds over the
resistor's corner and temperature. With L = 33 (about 128 kohm a side) the settling took 0.69 us at ss (run); the
previous divider of two 11.6 kohm resistors drew 78 uA.
MD1 pfet W=4 L=0.15, MD2 nfet W=1.5 L=0.15: the divider's switches, wide enough that their on-resistances (a few
hundred ohms) do not pull MID off its ratio: with W = 0.84 and 0.42 the held VC sat 7.4 mV low at tt (run, at VDD/2).
MT1N, MT2N nfet W=1 L=0.15 and MT1P, MT2P pfet W=2 L=0.15: the hold gates, a few kohm next to the divider's 53 kohm;
small, for little leakage and charge on release.
MNA1..MNA4 W=0.42 L=0.15 (the NAND), MHI1 W=0.42 / MHI2 W=0.84 L=0.15: minimum logic.
Junction areas: one finger each, ad = as = 0.29*W, pd = ps = 2*(W + 0.29).} -1400 -1600 0 0 0.25 0.25 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VCP}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VC}
C {ipin.sym} -200 80 0 0 {name=p3 lab=HOLD}
C {ipin.sym} -200 120 0 0 {name=p4 lab=EN}
C {iopin.sym} -200 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=C1 model=cap_mim_m3_1 W=14.6 L=14.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l1 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 0 1030 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1000 0 0 {name=C2 model=cap_mim_m3_1 W=9.8 L=9.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 970 0 0 {name=l3 sig_type=std_logic lab=VC}
C {lab_pin.sym} 200 1030 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 1000 0 0 {name=R1
W=0.69
L=17
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 970 0 0 {name=l5 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 400 1030 0 0 {name=l6 sig_type=std_logic lab=RS1}
C {lab_pin.sym} 380 1000 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 1000 0 0 {name=R2
W=0.69
L=17
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 970 0 0 {name=l8 sig_type=std_logic lab=RS1}
C {lab_pin.sym} 600 1030 0 0 {name=l9 sig_type=std_logic lab=RS2}
C {lab_pin.sym} 580 1000 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 1000 0 0 {name=R3
W=0.69
L=17
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 970 0 0 {name=l11 sig_type=std_logic lab=RS2}
C {lab_pin.sym} 800 1030 0 0 {name=l12 sig_type=std_logic lab=RS3}
C {lab_pin.sym} 780 1000 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 1000 0 0 {name=R4
W=0.69
L=17
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 970 0 0 {name=l14 sig_type=std_logic lab=RS3}
C {lab_pin.sym} 1000 1030 0 0 {name=l15 sig_type=std_logic lab=VC}
C {lab_pin.sym} 980 1000 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MNA1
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
C {lab_pin.sym} 1180 1000 0 0 {name=l17 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1220 1000 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 970 0 0 {name=l19 sig_type=std_logic lab=HEB}
C {lab_pin.sym} 1220 1030 0 0 {name=l20 sig_type=std_logic lab=NAX}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1000 0 0 {name=MNA2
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
C {lab_pin.sym} 1380 1000 0 0 {name=l21 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1420 1000 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 970 0 0 {name=l23 sig_type=std_logic lab=NAX}
C {lab_pin.sym} 1420 1030 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1000 0 0 {name=MNA3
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 1000 0 0 {name=l25 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1620 1000 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 1030 0 0 {name=l27 sig_type=std_logic lab=HEB}
C {lab_pin.sym} 1620 970 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1000 0 0 {name=MNA4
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1780 1000 0 0 {name=l29 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1820 1000 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 1030 0 0 {name=l31 sig_type=std_logic lab=HEB}
C {lab_pin.sym} 1820 970 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1000 0 0 {name=MHI1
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
C {lab_pin.sym} 1980 1000 0 0 {name=l33 sig_type=std_logic lab=HEB}
C {lab_pin.sym} 2020 1000 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 970 0 0 {name=l35 sig_type=std_logic lab=HE}
C {lab_pin.sym} 2020 1030 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1000 0 0 {name=MHI2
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
C {lab_pin.sym} 2180 1000 0 0 {name=l37 sig_type=std_logic lab=HEB}
C {lab_pin.sym} 2220 1000 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 1030 0 0 {name=l39 sig_type=std_logic lab=HE}
C {lab_pin.sym} 2220 970 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1250 0 0 {name=MD1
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
C {lab_pin.sym} -20 1250 0 0 {name=l41 sig_type=std_logic lab=HEB}
C {lab_pin.sym} 20 1250 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1280 0 0 {name=l43 sig_type=std_logic lab=DT}
C {lab_pin.sym} 20 1220 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1250 0 0 {name=MD2
L=0.15
W=1.5
nf=1
mult=1
ad=0.435
pd=3.58
as=0.435
ps=3.58
nrd=0.1933 nrs=0.1933
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 180 1250 0 0 {name=l45 sig_type=std_logic lab=HE}
C {lab_pin.sym} 220 1250 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1220 0 0 {name=l47 sig_type=std_logic lab=DB}
C {lab_pin.sym} 220 1280 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 1250 0 0 {name=RT1
W=0.35
L=27
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 1220 0 0 {name=l49 sig_type=std_logic lab=DT}
C {lab_pin.sym} 400 1280 0 0 {name=l50 sig_type=std_logic lab=DT1}
C {lab_pin.sym} 380 1250 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 1250 0 0 {name=RB1
W=0.35
L=27
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 1220 0 0 {name=l52 sig_type=std_logic lab=MID}
C {lab_pin.sym} 600 1280 0 0 {name=l53 sig_type=std_logic lab=DB1}
C {lab_pin.sym} 580 1250 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 1250 0 0 {name=RT2
W=0.35
L=27
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 1220 0 0 {name=l55 sig_type=std_logic lab=DT1}
C {lab_pin.sym} 800 1280 0 0 {name=l56 sig_type=std_logic lab=DT2}
C {lab_pin.sym} 780 1250 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 1250 0 0 {name=RB2
W=0.35
L=27
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 1220 0 0 {name=l58 sig_type=std_logic lab=DB1}
C {lab_pin.sym} 1000 1280 0 0 {name=l59 sig_type=std_logic lab=DB2}
C {lab_pin.sym} 980 1250 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 1250 0 0 {name=RT3
W=0.35
L=27
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 1220 0 0 {name=l61 sig_type=std_logic lab=DT2}
C {lab_pin.sym} 1200 1280 0 0 {name=l62 sig_type=std_logic lab=DT3}
C {lab_pin.sym} 1180 1250 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1400 1250 0 0 {name=RB3
W=0.35
L=27
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 1220 0 0 {name=l64 sig_type=std_logic lab=DB2}
C {lab_pin.sym} 1400 1280 0 0 {name=l65 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1380 1250 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1600 1250 0 0 {name=RT4
W=0.35
L=27
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 1220 0 0 {name=l67 sig_type=std_logic lab=DT3}
C {lab_pin.sym} 1600 1280 0 0 {name=l68 sig_type=std_logic lab=DT4}
C {lab_pin.sym} 1580 1250 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 1250 0 0 {name=RT5
W=0.35
L=27
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 1220 0 0 {name=l70 sig_type=std_logic lab=DT4}
C {lab_pin.sym} 1800 1280 0 0 {name=l71 sig_type=std_logic lab=MID}
C {lab_pin.sym} 1780 1250 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1250 0 0 {name=MT1N
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1980 1250 0 0 {name=l73 sig_type=std_logic lab=HE}
C {lab_pin.sym} 2020 1250 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1220 0 0 {name=l75 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2020 1280 0 0 {name=l76 sig_type=std_logic lab=MID}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1250 0 0 {name=MT1P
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2180 1250 0 0 {name=l77 sig_type=std_logic lab=HEB}
C {lab_pin.sym} 2220 1250 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 1280 0 0 {name=l79 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2220 1220 0 0 {name=l80 sig_type=std_logic lab=MID}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MT2N
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -20 1500 0 0 {name=l81 sig_type=std_logic lab=HE}
C {lab_pin.sym} 20 1500 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1470 0 0 {name=l83 sig_type=std_logic lab=VC}
C {lab_pin.sym} 20 1530 0 0 {name=l84 sig_type=std_logic lab=MID}
C {sky130_fd_pr/pfet_01v8.sym} 200 1500 0 0 {name=MT2P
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 180 1500 0 0 {name=l85 sig_type=std_logic lab=HEB}
C {lab_pin.sym} 220 1500 0 0 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1530 0 0 {name=l87 sig_type=std_logic lab=VC}
C {lab_pin.sym} 220 1470 0 0 {name=l88 sig_type=std_logic lab=MID}
