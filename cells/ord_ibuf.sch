v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -1000 0 0 {name=p1 lab=IN}
C {ipin.sym} -600 -980 0 0 {name=p5 lab=EN}
C {opin.sym} -600 -960 0 0 {name=p2 lab=OUT}
C {iopin.sym} -600 -920 0 0 {name=p3 lab=VDD}
C {iopin.sym} -600 -880 0 0 {name=p4 lab=VSS}
T {ord_ibuf: the line's input stage, a gated CMOS buffer of two stages, IN, EN -> NAND2 -> X -> inverter -> OUT
(OUT = IN and EN). IN is the REF pin (or the FB pin in the matched path's copy); OUT is T0, which drives the first
ord_dcell (its input pair 4/2), ord_dmux2's T0 input and ord_dsm's clock input, with 1.7 fF of wire in the line and
ord_core's 3.4 fF route to ord_dsm (about 20 fF in all).
Copies of this cell stand in the matched feedback path (XIBF in ord_line) and before ord_bbpd and ord_ahd (REFB,
FBB, REFA in ord_core), so REF and FB see the same delay: every copy is this one cell. The line's dummy mux inputs
on T2 .. T5 are no longer copies of it (ord_tload since 2026-12-20), so its first stage is sized for speed alone.
EN: with EN low (standby) MPE holds X high and MNE opens the NAND's pull-down, so OUT stays low whatever IN does:
a reference still running in standby toggles nothing past the input stages (ord_dsm, clocked by T0, drew about
56 uA in standby with REF running before this gate). Every copy has EN on the IP's EN, the matched ones too, so
the REF and FB paths stay equal and the dither's span stays centred.

What is sized for: the least delay from REF's rising edge to T0's. The loop aligns rising edges (ord_pfd and
ord_bbpd act on them), so REF to T0 rising is the part of t_fix (and of the reach, P - (t_fix + 6 d_min)) that this
cell sets. The source is what REF really has: the loop bench's sky130_fd_sc_hd__clkbuf_4 driving ord_core's REF
net, which carries three copies of this cell (the line's XIB, REFB, REFA), so a larger input pays for its own load
on REF's edge, and the delay is read from the REF pin (the reach's reference), not from the driver.
The rising path is MN1 (X falls) then MP2 (T0 rises); the falling path MP1 then MN2. Widening MN1 and MP2 against
MP1 and MN2 buys rising delay with falling delay; the falling delay sets T0's high time and with it every tap's
(ord_tmux5's and ord_dmux2's windows are the time both of their taps are low), so the split below is moderate: the
falling delay exceeds the rising one by 13.2 ps at ss (-5.3 ps before), and is still shorter than before at every
corner.
MP1 W=3.6 L=0.15, MN1 W=3.6 L=0.15: IN's devices, 7.2 um of gate, sized for the drawn load (2026-12-21): the
drawn cell puts about 5 fF of wiring on X (none on the schematic, 4.59 fF in its first drawing) and the drawn line
9.4 fF on T0 (5.1 estimated), and on the line's extraction at ss (a cut deck of bench line's circuit through its
ss header, 400 MHz, band 00, VC 1.3 V; REF from a clkbuf_2 carrying XIB and ord_bbpd's copy) X's wiring alone was
worth 22.3 ps of REF to T0 and T0's 16.3 ps (each taken out in turn), REF's 7.0: the NAND's pull-down was the
part to widen. On that extraction, with the cell redrawn (docs/layout.md), REF to T0 rising / falling:
2.6/1.8 (the schematic's sizes before) 132.3 / 148.1 ps, 2.6/3.0 118.9 / 162.2, 3.6/3.6 120.6 / 154.3 (the drawing
at each size); on the 3.0 drawing with only the widths changed, 3.2/3.0 120.7 / 149.9, 3.0/3.6 114.2 / 157.6,
3.4/4.2 111.4 / 154.3, 3.6/3.6 115.9 / 147.5. 3.6/3.6 is kept: 14.2 ps off the drawn line's REF to T0 (134.8 in
its former drawing and sizes) with its falling delay 3.4 ps longer (T0's high time 17.7 ps longer than before).
On the schematic (blk_ord_ibuf, `signoff sim signoff/ordith.toml blk_ord_ibuf --corner ss`, 2026-12-21): 88.7 ps
rising, 114.2 falling (96.8 / 110.0 at 2.6/1.8), REF's own edge 166.8 ps (115.1: three copies of the wider input on
REF's clkbuf_4), T0's edges 72.1 / 55.1 ps, the EN-low copy 3.7 mV and 21.8 nA (19.6).
Before 2026-12-21, for the schematic alone: 2.6/1.8, 4.4 um of gate (1.95 before that, when they had the mux
inputs' sizes). Trials (below) at ss, output inverter 3.4/1.7: 1.3/0.65 130.3 ps, 2.0/1.0 114.3, 2.6/1.3 108.1 (REF's
edge 63, 80, 97 ps); larger first stages gain little more and slow REF's edge (3.4/1.7 with 4.2/2.1: 103.0 ps,
REF's edge 124 ps; 4.2/2.1 with 5.2/2.6: 100.8 ps, 146 ps). With the output at 4.2/2.1, more of the 4.4 um in
MN1: 3.0/1.5 104.7 rising / 102.6 falling, 2.8/1.6 101.5/105.3, 2.6/1.8 (4.6/2.3 out) 96.8/109.9, 2.6/2.0
(4.6/2.3) 94.1/111.7, 2.2/2.0 (5.2/1.7) 86.9/130.4 ps. 2.6/1.8 is kept: 33.5 ps off the rising delay at ss for
18.4 ps of tap high time. MN1 sits next to X, so the node X1 between it and MNE rests at VSS and a rising IN
discharges X alone.
MNE W=14.4 (2 fingers; drawn as four of 3.6 um) L=0.15: EN's series NMOS, four times MN1 (eight times the 1.8
before), so that the stack's resistance is near MN1's alone; EN does not switch in use, so its width costs area
and X1's junction but no load on IN (four times MN1
was 3.0 ps slower at ss in the trials, with a 2.6/1.3 first stage).
MPE W=0.42 (the minimum): it only holds X high while EN is low; in use it is off and its drain loads X.
MP2 W=4.6 L=0.15, MN2 W=2.3 L=0.15: output inverter, about 1.6 times the first stage's gate, into T0's about
20 fF; with 2.6/1.6 in front: 3.8/1.9 100.7 ps, 4.2/2.1 100.3, 4.6/2.1 98.9, 5.0/2.5 100.6 (ss trials). T0's
edges, 74 / 56 ps at ss (101 / 74 before), also speed the first ord_dcell (blk_ord_dmux2, below).
All at minimum length: this stage is not starved and its delay is common to REF and FB paths.

Figures of blk_ord_ibuf (benches/blocks/ord_ibuf.sp: REF from a clkbuf_4 carrying three copies, T0's loads as in
the line; signoff sim, schematic netlists, 2026-12-20), of the first stage at 2.6/1.8 (before 2026-12-21), against
the former one (NAND 1.3/0.65, MNE 5.2, inverter 3.4/1.7) in the same deck: REF to T0 rising / falling (50%), T0's
edges (10-90%) rising / falling, REF's
own edge, and the EN-low copy (REF running): its highest OUT and its supply current once settled (off_ua):
  ss: 96.8 / 110.0 ps (old 130.3 / 125.0), 73.6 / 56.3 ps (old 101.0 / 73.9), REF 115.1 ps (old 62.9),
      3.8 mV (old 3.6), 19.6 nA (old 14.3).
  tt: 75.3 / 85.2 ps (old 99.4 / 98.9), 61.4 / 41.4 ps (old 83.2 / 54.7), REF 91.8 ps (old 46.2),
      4.2 mV (old 4.0), 8.7 nA (old 4.3).
  ff: 59.4 / 68.4 ps (old 77.4 / 82.4), 51.2 / 32.9 ps (old 70.5 / 43.9), REF 80.2 ps (old 39.2),
      4.3 mV (old 4.1), 6.2 nA (old 2.8).
  From the driver's input (outside the IP's figures, a trial on the same circuit): 249.4 ps rising at ss against
  259.8 before, so the larger pin does not move the delay out to REF's driver.
  Tap high time: the falling minus rising delay grows by 18.4 ps at ss, 10.4 at tt and 4.0 at ff, and the muxes'
  both-low windows shrink: blk_ord_dmux2 at ss (signoff sim, 2026-12-20, this cell against the former one in the
  same deck) win_hi_min_ps 412.8 against 439.1, win_lo_min_ps 604.8 both, no glitch; blk_ord_tmux5 at ss
  win_hi_min_ps 292.3 against 317.5, win_lo_min_ps 446.3 against 446.4. In the same blk_ord_dmux2 runs T0's
  steeper edge took the first stage from 154.4 to 148.7 ps (stage_ps) and moved its dly_diff_ps from 0.22 to
  3.95 ps (the T0 path is the faster now).
Line bench at ss (signoff sim, schematic netlists, 2026-12-20, with this cell and ord_tload on T2 .. T5; the former
cells not run there): d0_fast_ps 149.6, its first stage s0_fast_ps 135.2 (T0's edge), the matched path's centring
c<b>_<e>_ps 25.0 / -3.3 (band 00, fast / slow end), 15.4 / -4.6, 8.4 / 10.3, 17.8 / 44.5; every line row met
at ss (stage_min_ps 149.6, stage_max_ps 1169, band_overlap_pct 22.41), pulse guard w3_slow_ratio 0.81.
Standby: with REF running, an EN-low copy's current is the charge that IN's edges pass through MN1 into X1 and out
through MNE's leakage, so it grows with MN1 and MNE: the three REF-side copies draw about 26 nA at tt and 400 MHz
(13 nA before). The first cycles draw more while X1 charges from VSS, where the operating point leaves it
(off_first_ua, 0.7 to 5.7 ns: 0.42, 0.25 and 0.16 uA at ss, tt and ff; old 0.16, 0.10, 0.06), which the deck
printed as its standby figure before 2026-12-20. With REF stopped a copy draws 0.44 nA at tt, either size (a
trial, REF held low and high). EN-low OUT stays within 4.3 mV of VSS.
Trials: the block deck's circuit with several copies of candidate sizes side by side, each with its own clkbuf_4
and REF net, in ngspice through the deck's ss header (2026-12-20); not a bench of the project.
Junction areas: one finger, ad = as = 0.29*W, pd = ps = 2*(W + 0.29); MNE's two fingers share its drain (X1).} -3000 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1
L=0.15
W=3.6
nf=1
ad=1.044
as=1.044
pd=7.78
ps=7.78
nrd=0.0805556
nrs=0.0805556
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN1
L=0.15
W=3.6
nf=1
ad=1.044
as=1.044
pd=7.78
ps=7.78
nrd=0.0805556
nrs=0.0805556
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=X}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=X1}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP2
L=0.15
W=4.6
nf=1
ad=1.334
as=1.334
pd=9.78
ps=9.78
nrd=0.0630435
nrs=0.0630435
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 30 0 0 {name=l9 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=X}
C {lab_pin.sym} 420 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN2
L=0.15
W=2.3
nf=1
ad=0.667
as=0.667
pd=5.18
ps=5.18
nrd=0.126087
nrs=0.126087
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=X}
C {lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPE
L=0.15
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.690476
nrs=0.690476
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 30 0 0 {name=l17 sig_type=std_logic lab=X}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=EN}
C {lab_pin.sym} 820 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MNE
L=0.15
W=14.4
nf=2
ad=2.088
as=4.176
pd=14.98
ps=29.96
nrd=0.0201389
nrs=0.0201389
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 sig_type=std_logic lab=X1}
C {lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1020 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
