# drawn_stage_fast, attempt 1: twelve starving units, switches 6/3, the band loads on X only

Row: drawn_stage_fast (signoff/ord_line.limits.toml), line.stage_min_ps of bench line of signoff/ord_line.toml
(benches/drawn.py), at most 200 ps at every corner; the aim of this step was at most 180 ps at ss. Before it: 229.2
ps at ss, 179.8 at tt, 138.1 at ff (the clean-clone CI run of f526efe, 2026-12-21).

## What was tried

ord_dcell (cells/ord_dcell.sch, layout/ord_line.tcl's draw_ord_dcell) changed on three counts at once, from the
design review's what-ifs on the extraction (twelve units and switches of 6/3 about 181 ps at ss, with the band
loads on X only about 170 ps):

- twelve starving units a side in place of eight (MNS1, MNS2 nfet W=1 L=0.3 m=12; MPS1, MPS2 pfet W=2 L=0.3
  m=12), each strip 24 unit fingers and two dummies, the drains in the order 1 2 2 1 1 2 2 1 1 2 2 1;
- the switches MN1, MN2 at W = 3 and MP1, MP2 at W = 6 (from 2 and 4), single fingers, the PMOS row 6.0 um high
  (the slice 20.065 um high in place of 18.065);
- both switched loads on X: one transmission gate a bit (MB0X 2/1.68, MB1X 3/2.5, twice the former each) to two
  MIM loads (CB0X and CB0Y 2.6 x 2.6 on C0X; CB1X and CB1Y 5 x 3.3 on C1X); OUT, the tap, carries no switch.
  MB0Y, MB0YP, MB1Y, MB1YP were taken out; MIB0 and MIB1 moved left of the strips, beside OUT's via stack.

ord_hcell: eighteen starving units (MNS1, MPS2 m=18), its switches as they were. The top cell: row B's EN bus
reached up to row B's EN track, which the taller slice put over the run across ord_vcvt.

## The run

`make netlists layout build/lvs/ord_line.spice`; `signoff run signoff/ord_line.toml --only drc,lvs`: DRC 0, LVS
match (after the strip of ord_hcell was moved clear of its MIB1, diff/tap.3); `signoff sim signoff/ord_line.toml
line --corner ss` on the extraction, 2026-12-21.

| Corner | stage_min_ps |
|---|---|
| ss | 181.89 |
| tt | not run |
| ff | not run |

Extracted wiring (each net's share of every capacitor it touches, `signoff extract signoff/ord_line.toml
ord_line`): X 10.60 fF (8.20 before), the even taps 13.63 (15.70), the odd taps 16.97 to 17.32 (19.04 to 19.39),
N1 14.53, N2 11.82, P1 14.24, P2 13.00 (12.94, 10.02, 12.16, 11.08: the strips are wider). The schematic line at ss
with first wire estimates in ord_dcell (CW_X 9, CW_OUT 9, CW_N1 12.9, CW_N2 10, CW_P1 12.2, CW_P2 11.1 fF;
`signoff sim signoff/ordith.toml line --corner ss`): stage_min 172.7 ps, stage_max 861.5 ps, band overlap 61.77%.

## Result

The row is met at ss (181.9 against 200) but the aim (180) is missed by 1.9 ps: X carries 2.4 fF more wiring than
in the what-if, which moved the loads' switches without their drops. Kept as the base of attempt 2.
