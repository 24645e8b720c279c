v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ord_pfd: phase-frequency detector of two reset flops with a delay in the reset path.
XFU (clock R) and XFD (clock F) are kit flops sky130_fd_sc_hd__dfrtp_1 with D tied to VDD; their outputs QU and QD go
high on the rising edges of R and F. XNA (kit nand2_1) goes low when both are high, and two kit clkinv_1 (XD1, XD2)
delay it into RSTB, the flops' active-low reset. The reset delay (the later of QU, QD rising to RSTB falling) is
about 126 ps at tt, so at lock both outputs pulse for about 266 ps (50% width): long enough that the pump's
switches turn fully on, so no dead zone. UP is high while R leads F (F lags), DN while F leads.
Outputs: the pump's output switches are steered by UP_B (its PMOS) and DN (its NMOS), so both come from inverters
of one size (MIUN/MIUP from QU, MIDN/MIDP from DA), and their edges have the same shape. The complements UP and DN_B
steer only the pump's dummy-side switches; they pass through always-on transmission gates (MTUN/MTUP from QU,
MTDN/MTDP from DA) sized to the inverters' delay. DN needs one inverter more (MIAN/MIAP, QD to DA) to come from an
inverter; that shifts DN later by one gate delay, which at lock moves charge between the pulses' leading and
trailing edges only. With a transmission gate driving DN (and an inverter UP_B) the pump's net current at lock was
+560 nA (1.4 fC a cycle); with the two inverters it fell to 77 nA, and with the final switch sizes it is -5 nA
(ord_cp block deck, tt).

Sizes and reasons:
XFU, XFD dfrtp_1, XNA nand2_1, XD1, XD2 clkinv_1: kit cells (their transistor netlists), the smallest drive; the
flops' 28 transistors each dominate the cell's 76 (dfrtp_4, tried with an earlier output stage, gave a
larger pump offset).
XD1, XD2: two inverters; with the NAND they make the reset delay of 126 ps, inside the 100 to 200 ps aimed at.
MIUN, MIDN W=0.42, MIUP, MIDP W=0.84 L=0.15: output inverters, P/N = 2 for equal edges; they drive one pump
switch gate (about 3 fF).
MIAN W=0.84, MIAP W=1.68 L=0.15: DN's first inverter, twice the output inverter, as it drives MIDN/MIDP and the
DN_B gate.
MTUN, MTUP, MTDN, MTDP W=0.42 L=0.15: the transmission gates, minimum size; UP against UP_B and DN against DN_B
differ by at most 15 ps at 50% crossings (ord_pfd block deck, tt).
Junction areas: one finger each, ad = as = 0.29*W, pd = ps = 2*(W + 0.29).
Standby: every node is static CMOS (kit flops, gates, inverters, always-on transmission gates), so with R and F
stopped each node is driven and the cell draws leakage only: 0.56 to 0.75 nA at tt, 5.0 to 9.9 nA at ss, in a
transient with R and F held in each of the four states for 300 ns after a few edges (a trial, not a bench of the
project). A flop left set by the last edge before the stop keeps UP (or DN) high through standby; the pump is off
then, but the first comparison after the restart starts from that state.
Junction estimates on the kit cells' outputs: the kit's SPICE netlist of its standard cells carries no junction
areas, so each kit cell's output here is given an estimated drain junction as a capacitor (capa.sym, CJ_<net>): the
output's drain widths from the kit's netlist (sky130_fd_sc_hd.spice), fingers in parallel sharing their drain, each
drain region 0.29 um wide (the project's rule, ad = 0.29*W, pd = 2*(W + 0.29)); the kit's models, charged over the
full 0 to VDD swing, give 0.286 fF for a pfet_01v8_hvt region of W = 1.0, 0.230 fF for an nfet_01v8 region of W =
0.65, 0.247 fF for a pfet_01v8_hvt region of W = 0.84 and 0.156 fF for an nfet_01v8 region of W = 0.42 (a one-off
ngspice trial of single devices at tt, 2026-12-19; about 10% more at ss, 10 to 15% less at ff; the capacitor keeps
the tt figure). QU, QD (sky130_fd_sc_hd__dfrtp_1's Q: one pfet_01v8_hvt of W = 1.0, one nfet_01v8 of W = 0.65): 0.5
fF each; RD0 (nand2_1: two pfet_01v8_hvt of W = 1.0 sharing one drain, one nfet_01v8 of W = 0.65): 0.5 fF; RD1 and
RSTB (clkinv_1: two pfet_01v8_hvt of W = 0.84 sharing one drain, one nfet_01v8 of W = 0.42): 0.4 fF each. They
lengthen the reset path a little, which is on the safe side of the dead zone.} -1400 -1200 0 0 0.25 0.25 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=R}
C {ipin.sym} -200 40 0 0 {name=p2 lab=F}
C {opin.sym} -200 80 0 0 {name=p3 lab=UP}
C {opin.sym} -200 120 0 0 {name=p4 lab=UP_B}
C {opin.sym} -200 160 0 0 {name=p5 lab=DN}
C {opin.sym} -200 200 0 0 {name=p6 lab=DN_B}
C {iopin.sym} -200 240 0 0 {name=p7 lab=VDD}
C {iopin.sym} -200 280 0 0 {name=p8 lab=VSS}
C {sky130_stdcells/dfrtp_1.sym} 0 400 0 0 {name=XFU VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -90 380 0 0 {name=l1 sig_type=std_logic lab=R}
C {lab_pin.sym} -90 400 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -90 420 0 0 {name=l3 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 90 380 0 0 {name=l4 sig_type=std_logic lab=QU}
C {sky130_stdcells/dfrtp_1.sym} 200 400 0 0 {name=XFD VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 110 380 0 0 {name=l5 sig_type=std_logic lab=F}
C {lab_pin.sym} 110 400 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 110 420 0 0 {name=l7 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 290 380 0 0 {name=l8 sig_type=std_logic lab=QD}
C {sky130_stdcells/nand2_1.sym} 400 400 0 0 {name=XNA VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 340 380 0 0 {name=l9 sig_type=std_logic lab=QU}
C {lab_pin.sym} 340 420 0 0 {name=l10 sig_type=std_logic lab=QD}
C {lab_pin.sym} 460 400 0 0 {name=l11 sig_type=std_logic lab=RD0}
C {sky130_stdcells/clkinv_1.sym} 600 400 0 0 {name=XD1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 560 400 0 0 {name=l12 sig_type=std_logic lab=RD0}
C {lab_pin.sym} 640 400 0 0 {name=l13 sig_type=std_logic lab=RD1}
C {sky130_stdcells/clkinv_1.sym} 800 400 0 0 {name=XD2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 760 400 0 0 {name=l14 sig_type=std_logic lab=RD1}
C {lab_pin.sym} 840 400 0 0 {name=l15 sig_type=std_logic lab=RSTB}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MIUN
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
C {lab_pin.sym} 1020 370 0 0 {name=l16 sig_type=std_logic lab=UP_B}
C {lab_pin.sym} 980 400 0 0 {name=l17 sig_type=std_logic lab=QU}
C {lab_pin.sym} 1020 430 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 400 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MIUP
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
C {lab_pin.sym} 1220 430 0 0 {name=l20 sig_type=std_logic lab=UP_B}
C {lab_pin.sym} 1180 400 0 0 {name=l21 sig_type=std_logic lab=QU}
C {lab_pin.sym} 1220 370 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 400 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=MTUN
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
C {lab_pin.sym} 1420 370 0 0 {name=l24 sig_type=std_logic lab=UP}
C {lab_pin.sym} 1380 400 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 430 0 0 {name=l26 sig_type=std_logic lab=QU}
C {lab_pin.sym} 1420 400 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=MTUP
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
C {lab_pin.sym} 1620 430 0 0 {name=l28 sig_type=std_logic lab=UP}
C {lab_pin.sym} 1580 400 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 370 0 0 {name=l30 sig_type=std_logic lab=QU}
C {lab_pin.sym} 1620 400 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MIAN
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 370 0 0 {name=l32 sig_type=std_logic lab=DA}
C {lab_pin.sym} 1780 400 0 0 {name=l33 sig_type=std_logic lab=QD}
C {lab_pin.sym} 1820 430 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 400 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=MIAP
L=0.15
W=1.68
nf=1
mult=1
ad=0.4872
pd=3.94
as=0.4872
ps=3.94
nrd=0.1726 nrs=0.1726
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 430 0 0 {name=l36 sig_type=std_logic lab=DA}
C {lab_pin.sym} 1980 400 0 0 {name=l37 sig_type=std_logic lab=QD}
C {lab_pin.sym} 2020 370 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 400 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 400 0 0 {name=MIDN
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
C {lab_pin.sym} 2220 370 0 0 {name=l40 sig_type=std_logic lab=DN}
C {lab_pin.sym} 2180 400 0 0 {name=l41 sig_type=std_logic lab=DA}
C {lab_pin.sym} 2220 430 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 400 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 650 0 0 {name=MIDP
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
C {lab_pin.sym} 20 680 0 0 {name=l44 sig_type=std_logic lab=DN}
C {lab_pin.sym} -20 650 0 0 {name=l45 sig_type=std_logic lab=DA}
C {lab_pin.sym} 20 620 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 650 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 650 0 0 {name=MTDN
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
C {lab_pin.sym} 220 620 0 0 {name=l48 sig_type=std_logic lab=DN_B}
C {lab_pin.sym} 180 650 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 680 0 0 {name=l50 sig_type=std_logic lab=DA}
C {lab_pin.sym} 220 650 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 650 0 0 {name=MTDP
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
C {lab_pin.sym} 420 680 0 0 {name=l52 sig_type=std_logic lab=DN_B}
C {lab_pin.sym} 380 650 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 620 0 0 {name=l54 sig_type=std_logic lab=DA}
C {lab_pin.sym} 420 650 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {capa.sym} 0 1080 0 0 {name=CJ_QU
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 0 1050 0 0 {name=lcj0a sig_type=std_logic lab=QU}
C {lab_pin.sym} 0 1110 0 0 {name=lcj0b sig_type=std_logic lab=VSS}
C {capa.sym} 400 1080 0 0 {name=CJ_QD
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 400 1050 0 0 {name=lcj1a sig_type=std_logic lab=QD}
C {lab_pin.sym} 400 1110 0 0 {name=lcj1b sig_type=std_logic lab=VSS}
C {capa.sym} 800 1080 0 0 {name=CJ_RD0
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 800 1050 0 0 {name=lcj2a sig_type=std_logic lab=RD0}
C {lab_pin.sym} 800 1110 0 0 {name=lcj2b sig_type=std_logic lab=VSS}
C {capa.sym} 1200 1080 0 0 {name=CJ_RD1
m=1
value=0.4f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1200 1050 0 0 {name=lcj3a sig_type=std_logic lab=RD1}
C {lab_pin.sym} 1200 1110 0 0 {name=lcj3b sig_type=std_logic lab=VSS}
C {capa.sym} 1600 1080 0 0 {name=CJ_RSTB
m=1
value=0.4f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1600 1050 0 0 {name=lcj4a sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1600 1110 0 0 {name=lcj4b sig_type=std_logic lab=VSS}
