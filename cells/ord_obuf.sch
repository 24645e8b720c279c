v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ord_obuf: the output buffer that drives the clock tree (TREE pin).
Topology: IN -> inverter MP1/MN1 -> NB -> driver inverter MP2/MN2 -> OUT (OUT = IN): two stages, one inversion
each, the fewest a non-inverting buffer can have. EN is kept in the port list (docs/blocks.md) and drives nothing:
the line parks TM low in standby (EN low parks every stage with its output low, and ord_tmux5's OUT is low with
every tap low), so IN low holds NB high and OUT at VSS. Until 2026-12-20 the first stage was a NAND2 of IN and EN
(MP1 4.6, MN1 1.4 in series with an 8.4 um EN device, a 0.42 um EN pull-up on NB), whose stack slowed the rising
edge and whose EN devices loaded NB; before that, a four-stage chain (222 ps at tt, docs/failures.md).
Fully static CMOS: no static current (standby draws leakage only).
Load it is sized for: 200 um of met2 (about 40 fF with about 40 ohm) and the root buffer of the replica tree,
a sky130_fd_sc_hd__clkbuf_16 input (7.40 fF, benches/fixtures/tree.spice): about 47 fF. Source: ord_tmux5's
output inverter MK (1.3/2.6), whose edge a larger IN pin slows, so the figure sized for is M (MK's input) to OUT,
which counts this cell's load on MK, as well as IN to OUT (TM to TREE).
What is sized for: the rising edge. The loop aligns rising edges (ord_pfd and ord_bbpd act on them), so TM to TREE
rising is the part of t_fix this cell sets. The rising path is MN1 (NB falls) then MP2 (OUT rises); widening them
against MP1 and MN2 buys rising delay with falling delay, which only lengthens the tree clock's high time, so the
split is moderate: at ss M to OUT rising 191.8 ps and falling 234.7 ps (the NAND's 221.4 / 221.5), the tree
clock's high time 42.8 ps longer at ss (1.7% of the period at 400 MHz), 31.7 at tt, 20.5 at ff.
Sizes (all L = 0.15 um, the minimum: the cell carries edges, not bias). Trials below are M to OUT at ss,
rising / falling (ps).
MP1 W = 3.4, MN1 W = 1.8: IN's pin, 5.2 um of gate (6.0 before). An even split 2.6/1.3 (driver 12/4): 201.5 /
  242.4; 3.4/1.7: 195.6 / 234.0; 4.0/2.0 (driver 14/4.7): 196.4 / 235.8; a PMOS-heavy 4.4/1.6 (14/4.7): 209.3 /
  226.7, 4.0/1.3 (12/4): 216.6 / 222.7, near the NAND's balance and its delay; more NMOS, 2.6/1.8 (10/3.3):
  182.6 / 245.3. 3.4/1.8 keeps the falling delay within 13 ps of the NAND's.
MP2 W = 11 (4 fingers), MN2 W = 3.6: the driver; OUT's 10-90% edges into the 47 fF are 83 / 88 ps at ss and
  70 / 66 ps at tt. With 3.4/1.8 in front, 11/3.6: 191.8 / 234.7; with 3.0/1.5 in front 9/3: 193.3 / 233.3,
  10/3.3: 193.9 / 234.1; with 3.4/1.7, 12/4: 195.6 / 234.0 and 16/5.3: 201.3 / 244.3 (a larger driver loads NB
  more than it speeds OUT). Four fingers of 2.75 um share two drains, so OUT carries 2 of MP2's 5 diffusions.
Figures of blk_ord_obuf (benches/blocks/ord_obuf.sp: IN from a copy of ord_tmux5's tap-to-OUT path, the tree
fixture at OUT; signoff sim, schematic netlists, 2026-12-20), this cell against the NAND form in the same deck:
TM to TREE rising / falling (IN 50% to OUT 50%), M to TREE rising / falling, OUT 10-90% rising / falling, IN's
rising edge, supply current at 400 MHz, the EN-low copy (IN parked low): its highest OUT and its current:
  ss: 117.8 / 146.6 ps (old 142.0 / 130.4), 191.8 / 234.7 ps (old 221.4 / 221.5), 83.3 / 87.7 ps (old 83.3 /
      80.1), IN 104.3 ps (old 106.9), 55.4 uA (old 56.4), 0.013 mV, 36.0 nA (old 0.007 mV, 20.4 nA).
  tt: 91.5 / 117.3 ps (old 108.4 / 104.4), 152.3 / 175.4 ps (old 173.4 / 164.8), 69.9 / 66.2 ps (old 67.8 /
      59.3), IN 77.4 ps (old 79.1), 57.3 uA (old 58.4), 0.0005 mV, 2.05 nA (old 0.0003 mV, 1.21 nA).
  ff: 73.5 / 93.6 ps (old 84.0 / 85.1), 121.1 / 131.3 ps (old 135.0 / 124.7), 60.7 / 52.8 ps (old 56.2 /
      47.0), IN 62.0 ps (old 63.4), 59.4 uA (old 60.7), 0.0001 mV, 0.42 nA (old 0.0001 mV, 0.29 nA).
  The standby leakage is higher without the NAND's series stack (36 against 20 nA at ss, 2.1 against 1.2 at tt).
  In blk_ord_tmux5 at ss (signoff sim, 2026-12-20, with this cell and the new ord_ibuf against the former two),
  whose OUT drives this cell: dly_t6_ps 373.3 against 378.9 (the smaller pin), windows win_hi_min_ps 292.3
  against 317.5 (ord_ibuf's longer tap high time) and win_lo_min_ps 446.3 against 446.4.
Trials: the deck's circuit (the mux path copy, the IP's route, the root buffer and its trunk) with several
candidates side by side in ngspice through the block deck's ss header (2026-12-20); not a bench of the project.
Junction areas: ad = int((nf+1)/2)*W/nf*0.29, as = int((nf+2)/2)*W/nf*0.29, perimeters likewise.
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
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MP2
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
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MN2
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
