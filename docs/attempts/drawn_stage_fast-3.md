# drawn_stage_fast, attempt 3: twelve units, switches 8/4 on shared drains, the band loads on both nodes (kept)

Row: drawn_stage_fast (signoff/ord_line.limits.toml), line.stage_min_ps of bench line of signoff/ord_line.toml,
at most 200 ps at every corner; the aim, at most 180 ps at ss. Before this step: 229.21 ps at ss, 179.81 at tt,
138.16 at ff (the clean-clone CI run of f526efe, 2026-12-21).

## What was tried

Attempt 2's devices with the band loads back on both nodes, as the cell had them before this step (attempt 2's
loads on X only lost the first pulse at tt): ord_dcell with twelve starving units a side (strips of 24 unit fingers
and two dummies); MN1, MN2 W=4 and MP1, MP2 W=8, each the kit's two-finger device with X or OUT on the shared
middle diffusion; X's switches MB0X/MB0XP (1/0.84) and MB1X/MB1XP (1.5/1.25) and OUT's MB0Y/MB0YP and MB1Y/MB1YP,
each NMOS a two-finger device with X or OUT on the middle, each PMOS single; CB0X, CB0Y 2.6 x 2.6, CB1X, CB1Y 4.5 x 3.7
(5 x 3.3 before, the same area within 1%, narrower so that the MIM row ends before the plate's VSS riser and MIB0);
the PMOS row 4.7 um high, the slice 18.765 um. ord_hcell: eighteen units, MN1 7.4 and MP2 14.8 (1.85x the stage's
switches, two-finger devices). The drawn wiring in the schematic as CW_* estimates (cells' texts).

## The run

`make netlists layout build/lvs/ord_line.spice`; `signoff run signoff/ord_line.toml --only drc,lvs,pex`: DRC 0,
LVS match (885 devices, 27 ports), area 37345 um2, 4017.5 fF of wiring; `signoff sim signoff/ord_line.toml line
--corner C` on the extraction, 2026-12-21.

| Corner | stage_min_ps | Before this step |
|---|---|---|
| ss | 174.92 | 229.21 |
| tt | 137.50 | 179.81 |
| ff | 106.18 | 138.16 |

Extracted wiring (`signoff extract signoff/ord_line.toml ord_line`): X 9.61 fF, the even taps 17.06 to 17.20, the
odd taps 20.40 to 20.75 (T5 23.66), N1 15.57, N2 12.73, P1 15.28, P2 14.26 fF.

The IP's rows on these cells, schematic with the drawn wiring as estimates (`signoff sim signoff/ordith.toml line
--corner C`): at ss stage_min 171.5 ps, stage_max 822.3 ps, band overlap 71.25%, w3_slow_ratio 1.007; at tt 136.9 ps, 866.1 ps, 82.6%, 1.030; at ff 103.6 ps, 817.5 ps, 88.79%, 1.041 (every row of the line bench met at every corner); bench tuning at ss: grid_gap_pct 16.67, the grid 1.14 to 3.98 ns (1.00 to 5.83 before), least slope 36.9 ps/V. The IP's line bench on the extraction (a scratch copy of signoff/ordith.toml with
ord_line's layout key, ss): stage_min 174.4 ps, stage_max 846.9 ps, band overlap 74.59%, w3_slow_ratio 0.986, the matched path's centring -62.9 .. +67.8 ps.

## Result

Met at every corner on the extraction, 25.1 ps inside the row at ss and 5.1 ps inside the aim. The cost and what is
left are in cells/ord_dcell.sch's text and docs/failures.md ("The drawn stage made fast on its drawing").

## Not kept in the line

This stage was merged with the tree mux of kit cells and the redrawn input stage, and the IP's benches on the
schematic then showed what it costs (2026-12-21, `signoff sim signoff/ordith.toml ... --corner C`, the merged cells):
- the coarse grid no longer reaches a 200 MHz lock at ff: model/gen_table.py on bench model's figures at tt, ss and
  ff (400 MHz) put ff at 200, 210 and 220 MHz out of reach ("pair 0 (trial): the lock lies beyond the top of the
  range"): at the hold level band 11's stage is 241 ps at ff (td_b3_mid_ps; the grid top 2.35 ns, 3.18 ns before),
  so t_fix + N*td stays under a 200 MHz period on every pair, and the cold-lock, bandwidth and phase-margin rows at
  ff and 200 MHz, met before, would be lost;
- bench loop at tt, 400 MHz, from the former presets (not yet the pair of a table made on these cells) read
  power_mw 3.60 against the power row's 3 mW (2.19 before), with VC at 1.07 V at the end of the run.
Winning the grid back needs larger band loads (at a cost to the first pulse at band 11's slow end, the tightest
case on the drawing) and the bands planned again, with the table after them: not done in this step. The line keeps
the eight-unit stage, and drawn_stage_fast stays unmet at ss (signoff/pending), its best figure in the product the
eight-unit stage's on the extraction; this attempt's 174.9 ps is the figure that a stage made for its drawing
reached.
