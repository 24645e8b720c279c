v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ord_obuf: the output buffer that drives the clock tree (TREE pin).
Topology: IN and EN -> NAND2 (MP1 MP2 MN1 MN2) -> NB -> inverter MP3/MN3 -> A -> inverter MP4/MN4 -> B ->
inverter MP5/MN5 -> OUT.  OUT = IN and EN: with EN low, NB is high and OUT is held at VSS (three inversions).
Four stages taper by about 3 each, from the mux's output to the tree's input wire. Fully static CMOS: no static
current, so standby needs no switch (EN low only parks OUT low; the current then is leakage).
Load it is sized for: 200 um of met2 (about 40 fF with about 40 ohm) and the root buffer of the replica tree,
a sky130_fd_sc_hd__clkbuf_8 input (3.92 fF): about 44 fF.
Sizes (all L = 0.15 um, the minimum: the cell carries edges, not bias):
MP1, MP2 W = 2.0: the NAND's PMOS twice its series NMOS, so that its switching point sits near VDD/2; a tap-like
  input edge of about 220 ps (10-90%) then gives equal rise and fall delays; at W = 1.0 the NMOS stack won and the
  falling delay was 38 ps longer than the rising one (blk_ord_obuf, tt).
MN1, MN2 W = 1.0: the series pair; IN's pin is MP1 + MN1 = 3 um of gate, about 5 fF for the mux to drive.
MP3 W = 1.4, MN3 W = 0.6: first inverter, fanout about 3 from the NAND.
MP4 W = 4.0, MN4 W = 1.6: second inverter, fanout about 3; its PMOS/NMOS ratio of 2.5 evens the rising and
  falling delays through the chain.
MP5 W = 12 (2 fingers), MN5 W = 4.5 (2 fingers): the driver. OUT's 10-90% edges into the 44 fF load are 62 ps
  rising and 54 ps falling at tt (limit 80 ps); the PMOS is 2.7 times the NMOS so that the two edges stay close.
Figures of blk_ord_obuf at tt: delay IN to OUT 220 ps rising, 222 ps falling (difference under 2 ps), supply
current 67 uA at 400 MHz (switching only).
Standby (EN low, IN held low or high for 300 ns each after a few edges, a trial, not a bench of the project): OUT
stays within 8 uV of VSS and the cell draws 1.6 to 1.8 nA at tt, 27 nA at ss.
} -1400 -2600 0 0 0.3 0.3 {}
C {ipin.sym} -1300 -700 0 0 {name=p1 lab=IN}
C {ipin.sym} -1300 -600 0 0 {name=p2 lab=EN}
C {opin.sym} -1300 -500 0 0 {name=p3 lab=OUT}
C {iopin.sym} -1300 -400 0 0 {name=p4 lab=VDD}
C {iopin.sym} -1300 -300 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1
W=2
L=0.15
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=NB}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP2
W=2
L=0.15
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l5 sig_type=std_logic lab=NB}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 420 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN1
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=NB}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=IN}
C {lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=X1}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN2
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MP3
W=1.4
L=0.15
nf=1
mult=1
ad=0.406
pd=3.38
as=0.406
ps=3.38
nrd=0.207143 nrs=0.207143
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l17 sig_type=std_logic lab=A}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MN3
W=0.6
L=0.15
nf=1
mult=1
ad=0.174
pd=1.78
as=0.174
ps=1.78
nrd=0.483333 nrs=0.483333
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 sig_type=std_logic lab=A}
C {lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2020 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MP4
W=4
L=0.15
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l25 sig_type=std_logic lab=B}
C {lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 270 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 300 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN4
W=1.6
L=0.15
nf=1
mult=1
ad=0.464
pd=3.78
as=0.464
ps=3.78
nrd=0.18125 nrs=0.18125
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l29 sig_type=std_logic lab=B}
C {lab_pin.sym} 380 300 0 0 {name=l30 sig_type=std_logic lab=A}
C {lab_pin.sym} 420 330 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 300 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MP5
W=12
L=0.15
nf=2
mult=1
ad=1.74
pd=12.58
as=3.48
ps=25.16
nrd=0.024167 nrs=0.024167
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 330 0 0 {name=l33 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 780 300 0 0 {name=l34 sig_type=std_logic lab=B}
C {lab_pin.sym} 820 270 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 300 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MN5
W=4.5
L=0.15
nf=2
mult=1
ad=0.6525
pd=5.08
as=1.305
ps=10.16
nrd=0.064444 nrs=0.064444
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l37 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1180 300 0 0 {name=l38 sig_type=std_logic lab=B}
C {lab_pin.sym} 1220 330 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 300 0 0 {name=l40 sig_type=std_logic lab=VSS}
