v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -1000 0 0 {name=p1 lab=IN}
C {iopin.sym} -600 -960 0 0 {name=p2 lab=VDD}
C {iopin.sym} -600 -920 0 0 {name=p3 lab=VSS}
T {PLACEHOLDER} -3000 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1
L=0.15
W=0.65
nf=1
ad=0.1885
as=0.1885
pd=1.88
ps=1.88
nrd=0.446154
nrs=0.446154
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP1
L=0.15
W=1.3
nf=1
ad=0.377
as=0.377
pd=3.18
ps=3.18
nrd=0.223077
nrs=0.223077
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 30 0 0 {name=l5 sig_type=std_logic lab=X}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 420 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNT
L=0.15
W=0.5
nf=1
ad=0.145
as=0.145
pd=1.58
ps=1.58
nrd=0.58
nrs=0.58
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=X}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPT
L=0.15
W=0.84
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.345238
nrs=0.345238
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 30 0 0 {name=l13 sig_type=std_logic lab=X}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MNW
L=0.15
W=1.68
nf=2
ad=0.2436
as=0.4872
pd=2.26
ps=4.52
nrd=0.172619
nrs=0.172619
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=X}
C {lab_pin.sym} 1620 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MPW
L=0.15
W=1.68
nf=2
ad=0.2436
as=0.4872
pd=2.26
ps=4.52
nrd=0.172619
nrs=0.172619
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 30 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {capa.sym} 2400 0 0 0 {name=CW_X
m=1
value=1.3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2400 -30 0 0 {name=l25 sig_type=std_logic lab=X}
C {lab_pin.sym} 2400 30 0 0 {name=l26 sig_type=std_logic lab=VSS}
