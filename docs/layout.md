# The drawn line: what is drawn, and the plan for the rest

ord_line is the one block that the specification draws. It is drawn by one Magic Tcl script,
layout/ord_line.tcl (`make layout`: build/mag/*.mag and build/gds/CELL.gds, never committed), whose header draws
the floorplan of the whole line. Each leaf is its own Magic cell, to be placed by the top cell ord_line.

## Drawn so far

| Leaf | Size (um) | Area (um2) | Wiring (fF, extracted) | DRC (KLayout deck and Magic full rules) | LVS |
|---|---|---|---|---|---|
| ord_dmux2 | 30.5 x 15.5 | 471.8 | 76.0 | 0 errors | match (54 devices, 28 nets) |
| ord_bias | 105.8 x 18.1 | 1910.1 | 198.7 | 0 errors | match (26 devices, 11 nets) |

From `signoff run build/scratch.toml --only drc,lvs,pex` on 2026-12-20 (a configuration of kind analog under
build/, not committed, listing the two leaves with layout build/gds/{cell}.gds and the schematic netlists of
`make netlists`; for ord_dmux2 with its three ideal capacitors taken out, docs/failures.md). The sizes are of the
GDS (docs/plots/layout.py); the areas are signoff's CELL.area_um2 (netgen's device counts, parallel devices
merged). ord_dmux2's ports T0 and T1 leave at its top edge on metal4, each straight up from its input inverter's
gate riser (the cell is placed flipped if the taps come from below); in its extraction T0 carries 2.75 fF and T1
3.29 fF of wiring, of which 0.37 fF to M and 0.58 fF to the tracks that T1's riser crosses in the middle of the
cell and T0's, at the left edge, does not. The first form, T0 and T1 on two adjacent metal3 tracks of 11 um to
the left edge, coupled them by 1.36 fF (docs/failures.md). The 0.5 fF between T0 and T1 is the cell's; what the
line needs equal is T1's load against the other taps' mux inputs (ord_tmux5's, the dummies'), for the top cell.

ord_bias on its extraction (a one-off trial, 2026-12-20: `signoff sim` of blk_ord_bias at tt on a copy of
signoff/ordith.toml under build/ giving ord_bias its layout, whose run stops because the deck probes the schematic's
device name xm1; that run's deck rerun in ngspice with the probe on the extracted diode device x29): IREF 9.94 uA
(9.98 on the schematic), 9.81 to 10.06 over VDD +-5%, VBP's unit 9.62 uA, supply 32.5 uA; start-up 5 uA at 1.72 us
(1.59), standby exit 5 uA 186 ns after EN (102) and within 1% at 298 ns (168). What differs is the drawn wiring,
198.7 fF in all, by net (each net's share of every capacitor it touches): VBN 45.8 fF (its 90 um track to CN),
VPC 35.3, ENB 20.3, X 19.6, VBW 19.4, VBP 17.4, SR 14.8; which of them slows the exit was not separated. Not run
at ss or ff.

How a leaf is drawn: two device rows (NMOS on a VSS rail over a p+ tap, PMOS in an n-well on a VDD rail over an
n+ tap) and a channel of metal3 tracks, one a net; supplies join their rail on metal1, every other contact rises
on metal2 and every gate on metal1 to its track (layout/ord_line.tcl, "How a leaf is drawn"). Kit cells sit on
the VSS rail with a tap cell and a strap from their VPWR rail to the VDD rail.

## The plan for the rest (next session)

1. **ord_dcell, the stage slice** (26 MOSFETs and four MIM loads). The starving devices MNS1, MNS2 (W = 1, L = 0.3,
   mult = 8) as one eight-finger device each, MPS1, MPS2 (W = 2, L = 0.3) single; the rest single-finger in the
   leaves' rows at the pitch of ord_dmux2 (1.95 um a column at L = 0.15). Estimated slice: NMOS row about 30 um
   (two eight-finger devices of about 6.4 um, eleven columns of 1.95 um), the four MIM loads stacked beside it in a
   column of about 8 um (2.6 x 2.6 and 5 x 3.9 um, 1.34 um from any other metal3: capm.11), so **a stage pitch P of
   about 38 um** and a slice height of about 19 um (the PMOS row's W = 4 sets it, as W = 1.68 set ord_dmux2's 16.2).
   The loads go on the side of the slice away from the taps; VN and VP enter each slice at its centre from the
   channel on metal4, with the metal5 shield over them; the channel opens at its left end to ord_vcvt.
2. **The rows**: D1 .. D5 left to right (row A), D6 .. D10 right to left (row B), about 5 P = 190 um long, with
   the VN/VP channel between them. T5 -> D6 crosses at the right end.
3. **ord_tmux5** alongside row B (over it), its five inputs in a straight row at the pitch P (they span 4 P, about
   152 um), each straight over its tap, so that T6 .. T10 take routes of one length. The dummy mux inputs XLT2 ..
   XLT5 under D2 .. D5 in the bottom strip, at the distance of ord_dmux2's T1 input under D1; **ord_ahd's dummy**
   XAHDD on the odd taps, one more wire of one length on every tap.
4. **The left column and the bottom strip**: ord_vcvt beside the channel's left end (VN and VP straight in) with
   ord_bias (this cell, 106 x 18 um as drawn) under it, turned by 90 degrees so that the column stays about 20 um
   wide plus ord_vcvt's; under them XIBF, XDMF and XHC, then XIB and XDM (the same ord_dmux2 cell twice)
   with XDM under D1, then the four XLT dummies under D2 .. D5. T5 goes round the rows' right end to D6.
5. **The top cell ord_line**, its ports labelled on metal in the order of cells/ord_line.spice, then
   signoff/ord_line.toml (kind analog, including signoff/ord_line.limits.toml) with its bench for the line's own
   row, and the layout key in signoff/ordith.toml; the leaves' estimated wire loads come out of the schematics then.

Before drawing each leaf, its owner's schematic must be final: ord_dcell, ord_hcell, ord_ibuf, ord_tmux5 and
ord_obuf (and perhaps ord_vcvt) were being changed while these two leaves were drawn. Every resistor of a drawn
block must sit at a fixed res_high_po width (0.35, 0.69, 1.41, 2.85, 5.73), its L scaled with the kit's end term,
and use that width's own device (res_high_po_0p35 .. _5p73): Magic extracts a drawn p+ poly resistor as
sky130_fd_pr__res_high_po_1p41 and so on (ord_bias's RB matched that way). ord_vcvt's XRR and XRS (W = 0.35) are
still the generic res_high_po in the schematic, to be checked against the extraction when ord_vcvt is drawn; the
signoff model set's res_high_po_0p35 is the generic one at W = 0.35, so the swap changes no simulation there.
