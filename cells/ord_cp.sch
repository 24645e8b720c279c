v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ord_cp: cascoded current-steering charge pump, OUT = VC.
Down: MNS (source, gate VBN) and MNC (cascode, gate VBNC) sink Icp from node ZN, which MNW1 (gate DN) steers to OUT
and MNW2 (gate DN_B) to the dummy node DUM. Up: MPS (VBP) and MPC (VBPC) source Icp into ZP, which MPW1 (gate UP_B)
steers to OUT and MPW2 (gate UP) to DUM. The sources never switch off, so the bias lines are not kicked; when both
sides are idle the up current flows through DUM into the down side. A five-transistor OTA in unity gain (pair
MA1/MA2, mirror MA3/MA4, tail MAT) holds DUM at OUT, so ZP and ZN sit at VC whichever way they are steered and
share no charge with VC when they switch; CD is DUM's reservoir. No ideal part: the follower is transistors.
EN low: MEI1/MEI2 make ENB, MEN pulls VBN to VSS and MEP lifts VBP to VDD, so the sources and the OTA's tail are
off whatever ord_bias does (ord_bias parks its outputs too).
Block deck at tt: up and down currents 20.09 and 20.15 uA at VC = 0.9 V, within 10% of each other from VC = 0.2 to
1.57 V; at lock (the real ord_pfd, zero offset) the net current into VC is -5 nA at 0.9 V, +216 nA at 0.5 V and
-128 nA at 1.3 V (-0.01, 0.54 and -0.32 fC a cycle at 400 MHz).

Sizes and reasons:
MNS W=4 L=1 m=4, MNC W=4 L=0.5 m=4: four copies of ord_bias's down unit (MNRS, MNRC) at 5 uA each: Icp = 20 uA.
MPS W=12 L=1 m=4, MPC W=12 L=0.5 m=4: four copies of ord_bias's up unit (MPRS, MPRC).
MNW1, MNW2 nfet W=1 L=0.15; MPW1, MPW2 pfet W=1 L=0.15: the steering switches, at minimum length for the least
channel charge; W = 1 for both, the pair that gave the least net charge at lock at 0.9 V among those tried
(NMOS 1 or 2 um, PMOS 0.7 or 1 um, and low-threshold PMOS of L = 0.35 that cut the range's top to 1.49 V).
MA1, MA2 nfet_01v8_lvt W=10 L=0.5: the follower's input pair, low threshold so that DUM follows VC down to about
0.55 V (13 mV above VC at 0.5 V, 4 mV at 0.9 V).
MA3, MA4 pfet_01v8_lvt W=10 L=1: the mirror, low threshold to keep the pair saturated with VC at 1.3 V; L = 1
cut the follower's offset at 0.9 V from 12 mV (L = 0.5) to 4 mV.
MAT W=4 L=1 m=5 (gate VBN): 25 uA, more than Icp, so the follower can source or sink the whole pump current
while one side is on alone (acquisition, and the static test) without the idle side collapsing; with a
1.25 uA tail DUM fell to the rail and ngspice's .dc needed gmin stepping at every point.
CD cap_mim_m3_1 W=10 L=10 (207 fF): holds DUM through pulses; by estimate gm(MA1)/CD puts the follower's unity gain
near 200 MHz, below the mirror pole.
MEI1 W=0.42 / MEI2 W=0.84 L=0.15: ENB inverter. MEN, MEP W=0.42 L=0.15: clamps, they only hold nodes.
Junction areas: one finger each, ad = as = 0.29*W, pd = ps = 2*(W + 0.29) (per finger where m > 1).} -1400 -1200 0 0 0.25 0.25 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=UP}
C {ipin.sym} -200 40 0 0 {name=p2 lab=UP_B}
C {ipin.sym} -200 80 0 0 {name=p3 lab=DN}
C {ipin.sym} -200 120 0 0 {name=p4 lab=DN_B}
C {iopin.sym} -200 160 0 0 {name=p5 lab=OUT}
C {ipin.sym} -200 200 0 0 {name=p6 lab=EN}
C {ipin.sym} -200 240 0 0 {name=p7 lab=VBN}
C {ipin.sym} -200 280 0 0 {name=p8 lab=VBNC}
C {ipin.sym} -200 320 0 0 {name=p9 lab=VBP}
C {ipin.sym} -200 360 0 0 {name=p10 lab=VBPC}
C {iopin.sym} -200 400 0 0 {name=p11 lab=VDD}
C {iopin.sym} -200 440 0 0 {name=p12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNS
L=1
W=4
nf=1
mult=4
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 0 {name=l1 sig_type=std_logic lab=YN}
C {lab_pin.sym} -20 400 0 0 {name=l2 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 430 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MNC
L=0.5
W=4
nf=1
mult=4
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 370 0 0 {name=l5 sig_type=std_logic lab=ZN}
C {lab_pin.sym} 180 400 0 0 {name=l6 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 220 430 0 0 {name=l7 sig_type=std_logic lab=YN}
C {lab_pin.sym} 220 400 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MNW1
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
C {lab_pin.sym} 420 370 0 0 {name=l9 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 380 400 0 0 {name=l10 sig_type=std_logic lab=DN}
C {lab_pin.sym} 420 430 0 0 {name=l11 sig_type=std_logic lab=ZN}
C {lab_pin.sym} 420 400 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MNW2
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
C {lab_pin.sym} 620 370 0 0 {name=l13 sig_type=std_logic lab=DUM}
C {lab_pin.sym} 580 400 0 0 {name=l14 sig_type=std_logic lab=DN_B}
C {lab_pin.sym} 620 430 0 0 {name=l15 sig_type=std_logic lab=ZN}
C {lab_pin.sym} 620 400 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MPS
L=1
W=12
nf=1
mult=4
ad=3.48
pd=24.58
as=3.48
ps=24.58
nrd=0.0242 nrs=0.0242
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 430 0 0 {name=l17 sig_type=std_logic lab=YP}
C {lab_pin.sym} 780 400 0 0 {name=l18 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 820 370 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 400 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MPC
L=0.5
W=12
nf=1
mult=4
ad=3.48
pd=24.58
as=3.48
ps=24.58
nrd=0.0242 nrs=0.0242
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 430 0 0 {name=l21 sig_type=std_logic lab=ZP}
C {lab_pin.sym} 980 400 0 0 {name=l22 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1020 370 0 0 {name=l23 sig_type=std_logic lab=YP}
C {lab_pin.sym} 1020 400 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MPW1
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 430 0 0 {name=l25 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1180 400 0 0 {name=l26 sig_type=std_logic lab=UP_B}
C {lab_pin.sym} 1220 370 0 0 {name=l27 sig_type=std_logic lab=ZP}
C {lab_pin.sym} 1220 400 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=MPW2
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 430 0 0 {name=l29 sig_type=std_logic lab=DUM}
C {lab_pin.sym} 1380 400 0 0 {name=l30 sig_type=std_logic lab=UP}
C {lab_pin.sym} 1420 370 0 0 {name=l31 sig_type=std_logic lab=ZP}
C {lab_pin.sym} 1420 400 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 400 0 0 {name=MA1
L=0.5
W=10
nf=1
mult=1
ad=2.9
pd=20.58
as=2.9
ps=20.58
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1620 370 0 0 {name=l33 sig_type=std_logic lab=AM}
C {lab_pin.sym} 1580 400 0 0 {name=l34 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1620 430 0 0 {name=l35 sig_type=std_logic lab=AT}
C {lab_pin.sym} 1620 400 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 400 0 0 {name=MA2
L=0.5
W=10
nf=1
mult=1
ad=2.9
pd=20.58
as=2.9
ps=20.58
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1820 370 0 0 {name=l37 sig_type=std_logic lab=DUM}
C {lab_pin.sym} 1780 400 0 0 {name=l38 sig_type=std_logic lab=DUM}
C {lab_pin.sym} 1820 430 0 0 {name=l39 sig_type=std_logic lab=AT}
C {lab_pin.sym} 1820 400 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 400 0 0 {name=MA3
L=1
W=10
nf=1
mult=1
ad=2.9
pd=20.58
as=2.9
ps=20.58
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2020 430 0 0 {name=l41 sig_type=std_logic lab=AM}
C {lab_pin.sym} 1980 400 0 0 {name=l42 sig_type=std_logic lab=AM}
C {lab_pin.sym} 2020 370 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 400 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 400 0 0 {name=MA4
L=1
W=10
nf=1
mult=1
ad=2.9
pd=20.58
as=2.9
ps=20.58
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2220 430 0 0 {name=l45 sig_type=std_logic lab=DUM}
C {lab_pin.sym} 2180 400 0 0 {name=l46 sig_type=std_logic lab=AM}
C {lab_pin.sym} 2220 370 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 400 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 650 0 0 {name=MAT
L=1
W=4
nf=1
mult=5
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 620 0 0 {name=l49 sig_type=std_logic lab=AT}
C {lab_pin.sym} -20 650 0 0 {name=l50 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 680 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 650 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 650 0 0 {name=CD model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 620 0 0 {name=l53 sig_type=std_logic lab=DUM}
C {lab_pin.sym} 200 680 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 650 0 0 {name=MEI1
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
C {lab_pin.sym} 420 620 0 0 {name=l55 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 380 650 0 0 {name=l56 sig_type=std_logic lab=EN}
C {lab_pin.sym} 420 680 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 650 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 650 0 0 {name=MEI2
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
C {lab_pin.sym} 620 680 0 0 {name=l59 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 580 650 0 0 {name=l60 sig_type=std_logic lab=EN}
C {lab_pin.sym} 620 620 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 650 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 650 0 0 {name=MEN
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
C {lab_pin.sym} 820 620 0 0 {name=l63 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 780 650 0 0 {name=l64 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 820 680 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 650 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 650 0 0 {name=MEP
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
C {lab_pin.sym} 1020 680 0 0 {name=l67 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 980 650 0 0 {name=l68 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1020 620 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 650 0 0 {name=l70 sig_type=std_logic lab=VDD}
