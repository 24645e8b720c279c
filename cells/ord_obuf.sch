v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ord_obuf: the output buffer that drives the clock tree (TREE pin).
Topology: IN and EN -> NAND2 (MP1 MP2 MN1 MN2) -> NB -> driver inverter MP3/MN3 -> OUT.  OUT = IN and EN: with EN
low, MP2 holds NB high and MN3 holds OUT at VSS.  Two stages, one inversion each: the fewest a non-inverting, gated
buffer can have.  It replaces a four-stage chain (this NAND at 2.0/1.0, inverters 1.4/0.6 and 4.0/1.6, a 12/4.5
driver) whose fanouts of about 1.3 to 3 were more stages than the load needs: its delay (222 ps at tt, 291 ps at
ss) lengthened the loop's fixed path so that the ss 400 MHz lock sat on the flat top of band 0 (docs/failures.md).
Fully static CMOS: no static current, so standby needs no switch (EN low only parks OUT low; the current then is
leakage).
Load it is sized for: 200 um of met2 (about 40 fF with about 40 ohm) and the root buffer of the replica tree,
a sky130_fd_sc_hd__clkbuf_16 input (7.40 fF, benches/fixtures/tree.spice): about 47 fF.
Sizes (all L = 0.15 um, the minimum: the cell carries edges, not bias).  Two limits set them: IN's pin at most
6 um of gate (twice the old 3 um; ord_tmux5's 1.3/2.6 output inverter, 3.9 um of gate, drives it) and OUT's
10-90% edges at most 80 ps at tt into the load.  Between them the NAND is the slower stage (fanout about 2.7:
16 um of driver gate on a 6 um pin, against about 1.8 for the driver), so the NAND takes the whole 6 um and the
driver is no larger than the edge limit needs.  Trial figures below are blk_ord_obuf at tt, rising/falling delay.
MP1 W = 4.6 (2 fingers), MN1 W = 1.4: IN's pin, 6.0 um of gate (about 10 fF).  The split puts the NAND's
  switching point where IN's slow edge (about 260 ps 10-90% in the deck) gives equal delays: 150/151 ps here,
  140/155 at 4.4/1.6, 163/148 at 4.8/1.2.  Two fingers share one drain, so NB carries half of MP1's junction.
MN2 W = 8.4 (2 fingers), six times MN1: EN's series NMOS.  EN does not switch in use, so its width costs area and
  no load on IN, and the stack's resistance falls towards MN1's alone: rising delay 180 ps at 1.4, 162 at 2.8,
  153 at 5.6, 150 at 8.4, 149 at 11.2 (falling 152 throughout).  MN1 sits next to NB, so X1 is already at VSS
  when IN rises.
MP2 W = 0.42 (the minimum): it only holds NB high while EN is low; in use it is off and its drain loads NB.  At
  1.0 um the delays were 1 ps longer and the EN-low copy's OUT moved 0.41 mV against 0.45 mV.
MP3 W = 12 (2 fingers), MN3 W = 4 (2 fingers): the driver.  OUT's 10-90% edges into the 47 fF are 73 ps rising
  and 64 ps falling at tt (limit 80 ps).  A larger driver loads NB more than it speeds OUT (16/5.3: 161/161 ps;
  14/4.7: 156/156); a smaller one is faster in the cell but its slower edge costs the tree's root buffer about as
  much (10/3.3: 145/148 ps with edges of 80/72 ps, IN to the tree's far end 694.6/803.7 ps against 696.9/803.8
  here).  PMOS three times NMOS keeps OUT's rising and falling delays within 2 ps with the NAND's split (12/4.6:
  +4.5 ps, 12/3.4: -8.5 ps).
Figures of blk_ord_obuf (benches/blocks/ord_obuf.sp, schematic netlist, 2026-12-19), new cell against the old
four-stage one, rising delay / falling delay (IN 50% to OUT 50%), rise minus fall, OUT 10-90% rise / fall,
supply current at 400 MHz, the EN-low copy's highest OUT:
  tt: 150.2 / 151.5 ps (old 221.9 / 223.0), -1.3 ps (old -1.1), 73.2 / 64.4 ps (old 65.5 / 56.5), 57.8 uA (old
      70.0), 0.45 mV (old 0.001).
  ss: 195.8 / 191.5 ps (old 291.4 / 285.8), +4.3 ps (old +5.6), 90.3 / 88.9 ps (old 79.4 / 75.9), 56.4 uA (old
      68.1), 0.53 mV (old 0.007).
  ff: 115.7 / 117.6 ps (old 172.4 / 171.0), -1.9 ps (old +1.4), 61.2 / 50.7 ps (old 54.8 / 44.8), 60.2 uA (old
      72.6), 0.40 mV (old 0.001).
  IN's own edge in the deck is slower with the larger pin: 259 ps 10-90% at tt (old 226).
In the line (trial, not a bench of the project: the blk_ord_tmux5 deck, which loads ord_tmux5's OUT with this
cell, with measures added on tap T6's fourth cycle): ord_tmux5's OUT to TREE 105.5 / 94.7 ps at tt (old 192.3 /
184.4) and 133.6 / 120.8 ps at ss (old 246.8 / 235.7); the larger pin slows ord_tmux5 itself by 9 ps at tt and
10 ps at ss (its dly_t6_ps 314.9 against 305.7, 437.4 against 427.0).  On the mux's own, faster edge the rising
delay is the longer by 11 ps at tt and 13 ps at ss (the split above is set on the deck's edge).  T6 to the root
buffer's output: 502.5 / 569.1 ps at tt (old 579.0 / 648.6), 685.3 / 727.4 ps at ss (old 785.0 / 830.6).
Standby (EN low, IN toggling for 4 cycles and then held low and high for 300 ns each, a trial, not a bench of
the project): once IN is still OUT stays within 0.3 uV of VSS at tt, 6.9 uV at ss; while IN toggles, IN's
coupling into NB (held by MP2 alone) and MN1's charge sharing with X1 move OUT by up to 0.45 mV at tt, 0.51 mV
at ss, 0.42 mV at ff.  The cell draws 1.2 to 1.8 nA at tt, 20 to 21 nA at ss, 0.3 to 0.8 nA at ff (old: 1.6 to
1.7 nA, 27 nA, 0.4 to 0.5 nA).
} -1400 -2600 0 0 0.3 0.3 {}
C {ipin.sym} -1300 -700 0 0 {name=p1 lab=IN}
C {ipin.sym} -1300 -600 0 0 {name=p2 lab=EN}
C {opin.sym} -1300 -500 0 0 {name=p3 lab=OUT}
C {iopin.sym} -1300 -400 0 0 {name=p4 lab=VDD}
C {iopin.sym} -1300 -300 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1
W=3.4
L=0.15
nf=1
mult=1
ad=0.986
pd=7.38
as=0.986
ps=7.38
nrd=0.0852941 nrs=0.0852941
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=NB}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN1
W=1.8
L=0.15
nf=1
mult=1
ad=0.522
pd=4.18
as=0.522
ps=4.18
nrd=0.161111 nrs=0.161111
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=NB}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=IN}
C {lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MP3
W=11
L=0.15
nf=4
mult=1
ad=1.595
pd=12.16
as=2.3925
ps=18.24
nrd=0.0263636 nrs=0.0263636
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l17 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MN3
W=3.6
L=0.15
nf=1
mult=1
ad=1.044
pd=7.78
as=1.044
ps=7.78
nrd=0.0805556 nrs=0.0805556
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2020 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
