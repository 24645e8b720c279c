# drawn_stage_fast, attempt 2: shared drains and switches 8/4, the band loads still on X only (dropped)

Row: drawn_stage_fast (signoff/ord_line.limits.toml), line.stage_min_ps of bench line of signoff/ord_line.toml,
at most 200 ps at every corner; the aim, at most 180 ps at ss. Before: attempt 1, 181.89 ps at ss.

## What was tried

Attempt 1's cell (twelve starving units a side, both band loads on X through one transmission gate a bit), in
three steps, each drawn, checked (`signoff run signoff/ord_line.toml --only drc,lvs`: DRC 0, LVS match) and run:

1. each inverter's switches as the kit's two-finger device (gate contacts alternating, the fingers joined by a poly
   strap on the channel side, as layout/ord_line.tcl's mos2 does), X (MN1/MP1) or OUT (MN2/MP2) on the shared middle
   diffusion, the PMOS row back at 4.0 um (slice 18.065 um): X's and OUT's drain junction from the inverters 0.495 +
   0.99 um2 and 3.66 + 6.66 um of perimeter in the extraction, against 0.87 + 1.74 um2 and 6.58 + 12.58 um;
2. switches 8/4 (two fingers of 2 and 4 um), the PMOS row 4.7 um high (slice 18.765 um; a 4 um finger in a 4.0 um
   row put its rail-side gate contact by the rail's contacts, mcon.2);
3. X's transmission gates (MB0X 2/1.68, MB1X 3/2.5) as two-finger devices with X on the middle diffusion, after a
   trial on step 1's extraction (the X side of MB0X, MB0XP, MB1X, MB1XP given half its junction area and perimeter
   in the extracted netlist, benches/drawn.py's deck run in ngspice on it with that run's header: 176.65 ps at ss).

## The runs

`signoff sim signoff/ord_line.toml line --corner C` on the extraction, 2026-12-21.

| Step | ss | tt | ff |
|---|---|---|---|
| 1, shared drains | 181.29 | not run | not run |
| 2, switches 8/4 | 174.87 | not run | not run |
| 3, the switches on X on shared drains | 169.29 | 132.78 | 102.41 |

Extracted wiring at step 3: X 10.37 fF, the even taps 14.21 to 14.35, the odd taps 17.55 to 17.89. The IP's line
bench on step 3's extraction at ss (a scratch copy of signoff/ordith.toml with ord_line's layout key): stage_min
168.8, stage_max 903.4 ps, band overlap 77.08%, w3_slow_ratio 0.872. The schematic line bench with step 3's wiring as
estimates (`signoff sim signoff/ordith.toml line --corner C`): at ss stage_min 165.4, stage_max 867.4 ps, band overlap
74.56%, w3_slow_ratio 0.844; at tt the first pulse at band 11's slow end kept 0.164 of its width over ten stages
(allowed 0.5 .. 1.5), so stage_slow and band_overlap gave no value (w2_slow_ratio 0.778, w1_slow_ratio 0.886).

## Result

Step 3 met the row and the aim at every corner on the extraction, and was dropped: with both band loads on X the
stage's rising and falling delays part whenever the NMOS and PMOS starving currents differ (a rising OUT is X
falling on the loaded node through the NMOS, a falling OUT X rising on it through the PMOS), by the band's load
times the difference of 1/I; at tt at VC = 0.5 V that took the first pulse's high about 200 ps a stage in band 11.
The shared drains gained 0.6 ps (the stage at its fast end is limited by its drive against the fixed load, not by
its drains), the stronger switches 6.4 ps, the switches' shared drain 5.6 ps. Attempt 3 keeps these and puts the
loads back on both nodes.
