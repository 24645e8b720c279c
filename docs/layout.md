# The drawn line: what is drawn, and what is left

ord_line is the one block that the specification draws. It is drawn by one Magic Tcl script,
layout/ord_line.tcl (`make layout`: build/mag/*.mag and build/gds/CELL.gds, never committed), whose header draws
the floorplan of the whole line. Each leaf is its own Magic cell, placed and wired by the top cell ord_line
(below, "The top cell ord_line").

## The leaves

| Leaf | Size (um) | Area (um2) | Wiring (fF, extracted) | DRC (KLayout deck and Magic full rules) | LVS |
|---|---|---|---|---|---|
| ord_dmux2 | 30.5 x 15.5 | 471.8 | 76.0 | 0 errors | match (54 devices, 28 nets) |
| ord_bias | 105.8 x 18.1 | 1910.1 | 198.7 | 0 errors | match (26 devices, 11 nets) |
| ord_ahd | 162.5 x 11.3 | 1829.3 | 237.5 | 0 errors | match (211 devices, 111 nets) |
| ord_vcvt | 51.2 x 26.3 | 1345.2 | 129.6 | 0 errors | match (25 devices, 13 nets) |
| ord_ibuf | 9.6 x 15.5 | 149.3 | 23.9 | 0 errors | match |
| ord_tload | 9.3 x 15.5 | 144.6 | 16.1 | 0 errors | match |
| ord_dcell | 38.0 x 18.2 | 691.2 | 135.1 | 0 errors | match (26 devices, 10 ports: signoff's count) |
| ord_hcell | 36.6 x 18.5 | 678.6 | 120.6 | 0 errors | match (24 devices, 10 ports: signoff's count) |
| ord_tmux5 | 247.5 x 23.1 | 5714.8 | 1080.7 | 0 errors | match (253 devices, 132 nets) |

From `signoff run build/scratch.toml --only drc,lvs,pex -v` on 2026-12-20 at commit 87182f0 (a configuration of
kind analog under build/, not committed, listing the four leaves with layout build/gds/{cell}.gds from `make
layout` and the schematic netlists of `make netlists`; for ord_dmux2 with its three ideal capacitors taken out,
for ord_ahd with its thirteen, CJ_S2 .. CJ_HARM, docs/failures.md). The sizes are of the GDS
(docs/plots/layout.py); the areas are signoff's CELL.area_um2 (netgen's device counts, parallel devices merged,
each port counted as a device: signoff's own count is 48, 21, 198 and 18 devices). ord_ahd's wiring includes the
kit cells' own inner wiring (its flops), which the schematic's kit netlist does not carry.
ord_ibuf and ord_tload: from `signoff run build/scratch.toml --only drc,lvs,pex -v` on 2026-12-20 at commit
4afc954 (a scratch configuration of the same kind, listing ord_ibuf, ord_tload and ord_dmux2, the last to read its
extraction beside them: the same figures for it as in the table); ord_ibuf against its schematic netlist as it is (it has no ideal element), ord_tload
against its netlist with the line `CW_X X VSS 1.3f m=1` taken out (its wire estimate on X, an ideal capacitor);
signoff counts 6 devices in each. ord_tload was then resized to follow ord_tmux5's one-level input (inverter
1.0/0.95, the mux gate pair 0.84/0.42 held off, window gates 1.3/0.84 as two two-finger NMOS of 0.65 a finger and
one two-finger PMOS), and redrawn: the table's row is from `signoff run build/scratch.toml --only drc,lvs,pex` on
that cell alone (2026-12-20, the same netlist less CW_X); the paragraph on ord_tload below gives the first form's
figures, not rerun on the second but for area and wiring. The four leaves above draw the same GDS as before the new procs (KLayout's LayoutDiff
of `make layout`'s GDS at bb5702c and at 4afc954, 2026-12-20).

ord_dmux2's ports T0 and T1 leave at its top edge on metal4, each straight up from its input inverter's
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

ord_ahd is kit cells only, in one standard-cell row with a kit tap cell on the left of each, the rails and the
n-well over the whole row, and its channel of metal3 tracks over the row (tracks packed by the script, pack_tracks).
Its five sampling flops sit at the stage pitch (STAGE_P = 38.0 um in the script, the plan's estimate below), their
D pins at x = 2.17 + k x 38.0 um, and each tap input (T2 .. T10) leaves at the top edge on metal4 straight over its D
pin, from one track row at the top of the channel, so no tap track runs beside another net; the decode (XP1, XP2,
XDEC) and the output flop XR sit in the gaps. CK, RST_B, SEL2, SEL3 and SEL4 leave at the left edge on metal3, HARM
at the right. In its extraction (same run) each tap input carries 1.99 to 2.31 fF (T10 the least, T6 the most), of
which 0.87 to 0.94 fF is to VSS and 0.13 to 0.19 fF to CK, most of it the flop's own D-pin wiring; CK carries 32.3
fF, of which 14.4 fF is to RST_B, its neighbour over the 135 um that both run from the left edge (RST_B is static
in use; in the line's dummy both are tied to VSS). The inputs stand in port order, T2 at the left; in the
floorplan the odd taps that the line's dummy XAHDD takes lie T1, T9, T3, T7, T5 from left to right at the pitch P,
alternately at the bottom of row A and the top of row B, so no single order along one edge puts all five beside
their taps: where XAHDD sits, and whether its inputs follow the taps' order (the cell's ports T2, T10, T4, T8, T6
from left to right), is the top cell's choice.

ord_vcvt: RS upright at the left edge (the kit's res_high_po_0p35, L = 20, one straight segment with its guard ring
on the VSS rail; extracted as res_high_po_0p35 l = 20), the NMOS row with MNX and MNY interleaved (Y Y X Y Y Y Y X
Y Y) and the PMOS row with MPA among its mirrors (B B A B2 B B, one lvtn region over the six lvt units); VC, EN and
VBN leave at the left edge, VN and VP at the right edge on metal3, for the line's channel. Its wiring by net
(total capacitance on each net, same run): NX 22.8 fF, VP 21.2, VN 19.1, NA 17.0, EN 7.2, S1 6.6, VBN 6.1, ENB
5.5, VC 4.1; VN to VP 5.6 fF (adjacent tracks to the right edge).

ord_vcvt on its extraction (a one-off trial, 2026-12-20: `signoff sim` of blk_ord_vcvt at tt, ss and ff on a copy
of signoff/ordith.toml under build/ giving ord_vcvt its layout build/gds/ord_vcvt.gds, against the same deck on the
schematic; the rest of the deck, ord_bias and the stages, on schematics). The line's 8-unit current is 1.0 to 2.2%
lower at tt (in_line 104.9 / 441.2 / 798.8 uA at VC = 0.5 / 0.9 / 1.3 V against 105.9 / 449.6 / 817.1), 0.9 to
1.5% at ss and 1.2 to 2.9% at ff, the slope 1.9 to 2.7% lower at tt (907.0 against 931.8 uA/V from 0.9 to 1.1 V);
MNC's VGS and VDS within 1 mV. That part is not the wiring: the schematic gives every MOSFET diffusion squares
(nrd, nrs), which add series resistance in the kit's models, and Magic's extraction gives none; the schematic
netlist with nrd and nrs taken out (a third copy of the configuration, at tt) gives 104.9, 441.2 and 798.8 uA, the
extraction's figures. The stages' starving devices will lose theirs in the same way when the line is extracted.
What the wiring changes: tau_vn 2.99 ns against 2.75 (+8.6%, both without nrd and nrs; 2.81 on the schematic),
tau_vp 6.15 against 5.76 ns (+6.7%), and the exit from standby, VN at 0.7 V 51.0 ns after EN against 41.9 (+22%;
37.4 against 31.5 at ss, 65.4 against 52.7 at ff, those two against the schematic with nrd and nrs); which net
slows it (NA, NX and VN carry the most) was not separated. Standby current unchanged (1.70 nA at tt).

ord_ibuf (redrawn 2026-12-21, with its first stage widened for its drawn load, cells/ord_ibuf.sch): four columns,
each an NMOS under a PMOS or alone: MNE as two two-finger devices of 3.6 um fingers (X1 the middle diffusion of
each), the second under MPE; the NAND's input pair MN1 (3.6) under MP1 (3.6); the output inverter MN2 under MP2.
With MNE in four fingers the NMOS row is 3.6 um tall (7.2 before) and X1 runs on a metal3 track of its own over the
NMOS row at the contacts' height, so the channel holds four tracks (IN, X, EN, OUT from the bottom: EN, static,
between X and OUT); the rows are aligned on the channel as before. IN leaves at the bottom edge on metal4 straight
down from the input pair's gate risers, OUT at the top edge on metal4 straight up from the output's drains at the
cell's right end, EN on a metal3 track across the whole cell with its port at the left edge. XIB and XIBF are this
one cell twice. In the top cell each stands with its OUT straight under its stage's IN (D1's, XDFI's: the stage's
IN port at its left edge, 0.2 um in), so T0 (FI) rises on metal4 onto the stage's IN by one via3, and branches to
the dither mux's T0 input (XDMF's T0 and T1 for FI) on metal3 0.45 um over the strip's top edge, each mux input
reached by a via3 on its own metal4 pin (before: T0 rose 1 um left of D1 into a metal3 stub, and its branch ran 3 um
higher in the corridor, with 3 um of metal4 down to the mux). The cell alone (`signoff run build/ibuf/scratch.toml
--only drc,lvs,pex` and `signoff extract`, 2026-12-21, a scratch configuration of kind analog listing ord_ibuf
against its schematic netlist): DRC 0, LVS match, wiring by net X 5.16 fF, X1 4.28, EN 3.81, OUT 3.50, IN 2.09
(23.9 in all; the former drawing X 4.59, X1 4.65, OUT 3.53, EN 3.18, IN 2.43, 21.1 in all: X carries more with MN1
and MP1 3.6 um tall, and the stage is faster all the same). In the line's extraction (`signoff extract
signoff/ord_line.toml ord_line`, same date) T0 carries 9.44 fF (10.31 before) and FI 13.87 (14.82); REF to T0 at
ss on that extraction (a cut deck of bench line's circuit, 6.5 ns at 400 MHz, band 00, VC 1.3 V, through bench
line's ss header) 120.6 ps rising and 154.3 falling against 134.8 and 150.9 in the former drawing and sizes (the
trials between are in cells/ord_ibuf.sch and Design failures, "The drawn input stage on its drawn load").
The former drawing: three columns, MNE (two fingers of 7.2 um) under MPE, MN1 under MP1, MN2 under MP2, both rows
aligned on the channel. A first form with both rows on their rails
gave X 6.6 fF (docs/failures.md). X1's junction is 2.38 um2 in the extraction (the generator's middle diffusion
is 0.33 um wide) against the schematic's 2.09 (0.29 um).

ord_tload: three columns, the input inverter MN1 under MP1, the tree gate's pair held off (MNT, its far side on
VDD by a metal2 riser to a VDD track, under MPT), the window gates MNW and MPW (two fingers each, every diffusion on
its rail); MNT's gate takes VSS and MPT's VDD from tracks tied to the rails at the left edge. The cell stands as
ord_dmux2's T1 input does: its rails, its rows and its top edge at ord_dmux2's heights (15.345 um, the same top
edge), IN's track at the height of ord_dmux2's T0 and T1 track (4.3 um), and IN leaving at the top edge on metal4
straight up from its gate risers, so that a tap over this cell carries what T1 carries over ord_dmux2 when both
top edges sit on one line in the bottom strip. In the extraction IN carries 3.12 fF of wiring (1.86 to VSS, 0.95 to
VDD, 0.31 to X) against T1's 3.29 fF in ord_dmux2's (same run); a first, compact form gave IN 1.87 fF
(docs/failures.md). X carries 6.41 fF (3.40 to VSS, 2.71 to VDD) against the schematic's estimate CW_X of 1.3 fF
(ord_tmux5's X7 taken as 15 um of met1 alone): the drawn figure holds the device-side wiring too (two drain
columns from row to row, the window gates' contacts and strap) that a wire estimate leaves out; ord_dmux2's X0 and
X1, the same inverter's outputs with one gate pair on them, carry 3.73 and 4.20 fF. The dummy's X does not equal
ord_tmux5's X7 as drawn (29.2 fF of wiring, below): what the dummy copies exactly is the tap's own load (IN 3.12 fF
against ord_tmux5's T6 .. T10 at 3.23 to 3.33 fF). Width 7.7 um, under a stage pitch of 38 um.

ord_tmux5: from `signoff run build/scratch.toml --only drc,lvs,pex -v` on 2026-12-20 at commit 4d264ba (a scratch
configuration of kind analog under build/, not committed, listing ord_tmux5 alone with its layout
build/gds/ord_tmux5.gds from `make layout`), against its schematic netlist with its eighteen ideal capacitors taken
out: CW_X6 .. CW_X10, CW_M, CW_G0, CW_G0B, CW_G1, CW_G1B, CW_G2, CW_G2B, CW_WB0, CW_W0, CW_WB1, CW_W1, CW_WB2 and
CW_W2, its wire estimates (docs/failures.md); signoff counts 240 devices and 13 ports. The cell is one NMOS row
under one PMOS row, 120 columns each an NMOS under a PMOS (every device single-finger at its schematic size), with
one channel of 21 metal3 track rows between them, from 3.6 to 17.6 um. T10, T9, T8, T7 and T6 leave at the bottom
edge on metal4 at x = 38.52, 76.52, 114.52, 152.52 and 190.52 um (the stage pitch, 38.0 um, T10 at the left), each
straight down from its input inverter's gate risers on the lowest track row, with X10's and X6's balance gates
beside I10 and I6; SEL0 .. SEL4 leave at the left edge on metal3 (tracks 3.6 to 6.4 um), OUT at the right edge on
metal3 (14.8 um), at the end where the plan puts ord_obuf's route. Each window gate stands between the two tap
inverters that drive it (W2 between T10 and T9, W0B between T9 and T8, W1 between T8 and T7, W0A between T7 and T6).
The five transmission gates stand side by side about I8 (T10's and T9's before it, T8's, T7's and T6's after it,
then MK), each PMOS 1.0 um right of its NMOS, so that M spans seven columns across I8 (its track about 16 um). Every
X track is drawn 70.0 um long (the longest X's span, X10's and X6's from their inverters to their gates by M, each
of the others lengthened on its inverter's side). The decode, the state latches, the comparisons and the request
logic fill the rest of the row, in an order chosen by a one-off estimate of the switch chain's spans and of the
channel's height (not kept; layout/ord_line.tcl's header of the leaf says where each part stands). The 59 nets that
join two diffusions of one row in adjacent columns and nothing else (the stacks' inner nodes) are metal1 straps
between the two contacts, with no track; the other tracks are packed by tmux_pack (the NMOS net's track under the
PMOS net's wherever their risers meet in one column; the nets that only PMOS devices reach in rows of their own
under the PMOS row; a rail and its complement, the five X, and OUT with M and WB0 never on adjacent rows over one
span).

Its wiring by net (total capacitance on each net, same run): T6 .. T10 3.31, 3.33, 3.26, 3.23, 3.23 fF (T1 in
ord_dmux2 carries 3.29); X6 .. X10 30.39, 29.16, 30.07, 29.98, 27.15 fF; M 30.12; OUT 26.16; the state rails G0B
60.43, G1B 50.16, G2B 32.93, G0 46.73, G1 48.31, G2 12.35 fF; the windows WB0 59.64, W0 29.50, WB1 36.58, W1 30.94,
WB2 27.91, W2 24.15 fF; the decode's outputs S6 .. S10 and S6B .. S10B 7.7 to 17.9 fF. The schematic's estimates are
1.3 fF on each X, 1.0 on M, 1.7 on each state rail and 0.85 on each window net (wire alone; the drawn figures hold
the device-side wiring too, as ord_tload's X does): the drawn cell carries 21 to 23 times the estimate on each X, 30
times on M, 7 to 36 times on the state rails and 28 to 70 times on the window nets, the nets of the switch chain
(tap inverter, window gate, latch stack, state rail, decode) and of the path T to X to M to OUT, which the
schematic's margins (231 ps before the earlier tap's rise at ss, 400 MHz) and its T6 to OUT delay (234.3 ps at ss)
did not carry. The next paragraph gives the one run on the extraction.

ord_tmux5 on its extraction (a one-off trial, 2026-12-20 at commit a6a5c03, ss, 400 MHz): `signoff sim build/xtm.toml
blk_ord_tmux5 --corner ss`, a scratch configuration of kind models under build/ (not committed: the corners of
signoff/ordith.limits.toml copied, the include left out, the other leaves as in signoff/ordith.toml) giving ord_tmux5
its layout build/gds/ord_tmux5.gds, parasitics "c", against the schematic netlist less the eighteen capacitors above
(netgen: circuits match uniquely; 1080.7 fF of wiring, the figures above). This is the extraction of the leaf alone,
capacitance only; the rest of the deck is schematic. Against `signoff sim signoff/ordith.toml blk_ord_tmux5 --corner
ss` (same date, schematic): the cell never leaves T6. At every one of the eight SEL steps no state rail or select
moves, so no window margin, no T7 .. T10 delay and no spread is measured (the deck's measures fail); the schematic
switched all eight, least margins 452.8 ps after the later tap's fall and 207.2 ps before the earlier tap's rise
(step 7-6), T6 .. T10 to OUT 230.1, 230.0, 230.9, 231.7, 233.0 ps, spread 3.3 ps. Cause, from the same run's deck
rerun in ngspice with the nets written out (each cycle from 10 to 55 ns): the window nets do not swing, WB0 falls
only to 0.65 .. 0.71 V and W0 rises only to 0.45 .. 0.71 V (both rail to rail on the schematic), so the state latches
are never opened; X6 peaks at 1.52 V and M at 1.30 V (1.72 and 1.65 V or more on the schematic). T6 to OUT (before
the first step) is 545.1 ps against 230.0 (T6 to X6 163, X6 to M 187, M to OUT 195 ps against 94, 76, 60, from the
written nets at 25 ps steps). OUT keeps its edges (edge_count_errors 0 in both, 19 rises and falls), but with no
switch that shows no glitch. The extracted taps slow the line's stage to 278.0 ps (260.7); the cell's idle current is
214.7 uA (66.8) and its standby 289 nA (161). Not run at tt or ff, nor on blk_ord_tmux5_200.

ord_dcell (its first form) and ord_hcell: from `signoff run build/scratch.toml --only drc,lvs,pex -v` on 2026-12-20 at commit 6a0e50f
(a scratch configuration of kind analog under build/, not committed, listing the two cells with layout
build/gds/{cell}.gds from `make layout` and schematic build/netlists/{cell}.spice from `make netlists`). Neither
schematic holds an ideal element, so both were matched against their netlists as they are. Signoff counts 26 and 24
devices; netgen's counts in the table merge each strip's fingers and count the ports. The wiring by net below is
each net's share of the extracted capacitors in signoff's netlists/CELL.spice of that run, summed.

ord_dcell's first form (commit 6a0e50f; replaced by the column form below; ord_hcell keeps this form), the stage
slice: STAGE_P = 38.0 um wide, so the taps lie at the pitch of ord_ahd's D pins, and 18.065 um
from the bottom edge of its VSS tap to the top edge of its n-well (18.19 um in the GDS, whose p+ implant reaches
0.125 um under the bottom edge). The stage is on the left: MN1 under MP1 (gate IN) at the left edge, the NMOS strip
under the PMOS strip, MN2 under MP2 (gate X), then MNK under MPK. The switched loads are on the right: six columns,
each NMOS under its PMOS (MB0X, MIB0, MB1X, MIB1, MB0Y, MB1Y). The four MIM loads sit in one row over the PMOS row:
CB0X, CB1X, CB0Y and CB1Y, left to right in the order of their switches, x 19.9 to 37.62 um. Their capm runs from y
= 13.3 um, 1.4 um over the edge of the channel's last track (capm.11 asks 1.34 um from any other metal3); they share
one metal3 bottom plate. That plate is tied to VSS by a metal2 riser at x = 19.45 um down to the VSS rail. Each top
plate goes to its net's track by metal4 straight down and a via3. Twelve metal3 track rows lie between the device
rows, from y = 4.0 um at 0.7 um, and the stage's nets share rows with the loads' nets: IN and OUT; B0; X; B1; N1 and
B0B; N2 and B1B; P1 and C0X; P2 and C0Y; EN; VN and C1X; VP and C1Y; ENB. Every single device sits on the channel
side of its row, so X, OUT and the loads' nodes take short risers, and each supply contact takes the long strap to
its rail.
- Matching (what was chosen): each starving pair is one strip of the kit generator's multi-finger device. The NMOS
  strip holds MNS1 and MNS2, the PMOS strip MPS1 and MPS2: sixteen fingers each, every finger ord_vcvt's diode unit
  (W = 1 or 2 um, L = 0.3 um), all gates one way and at one pitch (0.59 um). The PMOS strip stands over the NMOS
  strip, column for column. The drains of the two inverters alternate in the order 1 2 2 1 1 2 2 1, so the two
  devices of a strip share one centre. Each drain diffusion serves two fingers of one device, and every source is a
  supply diffusion between them. A dummy finger at each end has its gate, source and drain on the row's supply, so
  that all sixteen fingers have a gate on both sides; LVS drops the dummies as shorted devices. Not matched: ord_vcvt's
  units are single fingers with their own diffusion ends, while a strip's fingers share theirs, so the length of
  diffusion beyond each gate differs between the two. The kit's models as used here take no such stress term (the
  schematic gives sa = sb = 0; the extraction gives none), so no simulation shows the difference; in silicon it is a
  systematic offset of the mirror ratio, not estimated here.
- Junctions: a strip finger's drain and source are shared, so the extraction gives each finger half the schematic's
  area (ad = 0.145 um2 at W = 1 against 0.29), and N1, N2, P1 and P2 carry less junction than in the schematic. As
  in ord_vcvt, the extraction gives no nrd or nrs.
- Ports, for the top cell: IN at the left edge and OUT at the right edge, on metal3 on the first track row (y = 4.0
  um), so the stage after abuts; OUT, the tap, also leaves at the bottom edge on metal4, 0.3 um wide, at the slice's
  centre (x = 19.0 um); VN and VP leave at the top edge on metal4 at x = 18.4 and 19.6 um; B0, B1, EN and ENB cross
  the whole slice on metal3 at y = 4.7, 6.1, 9.6 and 11.7 um; the rails are metal1 at y = 0.635 (VSS) and 17.25
  (VDD), 0.48 um wide. Row B is the slice turned by 180 degrees, its origin at the slice's right end, so that row
  runs right to left, its first stage at the right end, its taps at its top edge and VN and VP at its bottom edge
  (VN then at the centre + 0.6 um). Metal3 outside the slice must keep 1.34 um from the loads' capm: over the top
  edge, that is 0.475 um beyond it over x = 18.56 to 38.96 um (the channel's metal3 VSS wires). The rows' VSS rails
  must be joined by metal: netgen refuses a join through the substrate alone ("reaches the rest of its net only
  through the well or substrate"). The top plates are metal4 inside the slice, so no metal4 of the top cell may run
  over the loads.
- Abutment (a trial, 2026-12-20): a cell of six slices, made by a one-off Magic script under build/ (not
  committed), was checked with `signoff run build/scratch_trial.toml --only
  drc,lvs -v`, a second scratch configuration under build/, not committed. Row A held three slices left to right at
  38.0 um. Row B held three turned by 180 degrees, 6 um over row A, their VSS rails joined to row A's on metal1 left of
  the rows. DRC: 0 errors (KLayout deck and Magic). LVS matched six chained ord_dcell, two rows of three (156 devices,
  31 ports), with each slice's VN and VP kept apart as ports of their own. So IN meets OUT across each shared edge,
  and B0, B1, EN, ENB and the rails join by abutment, in both rows.
- Wiring by net (fF, total capacitance on each net): X 19.82, OUT 15.12, B0 11.15, B1 11.07, P1 10.47, VP 10.01, P2
  9.62, VN 9.29, ENB 8.21, N1 8.03, N2 7.53, EN 7.44, C1X 6.23, B0B 6.22, C1Y 6.21, B1B 5.38, C0X 4.78, C0Y 4.69, IN
  2.26; VSS 68.6, VDD 45.9. The tap node is OUT plus the next slice's IN: 17.38 fF before its route to its mux, against
  X's 19.82. Of X's wiring, 2.95 fF is to B1 and 2.88 to B0, the static tracks on either side of X's; 2.91 fF is to
  VSS, much of it the loads' plate over the switches. X to OUT is 0.53 fF.

ord_dcell, the stage slice, as drawn now (the column form, commit 97e3f22; the first form above was replaced,
docs/failures.md): from `make layout` and `signoff run build/scratch_dc.toml --only
drc,lvs,pex -v` on 2026-12-20 (a scratch configuration of kind analog under build/, not committed, listing
ord_dcell and ord_hcell with layout build/gds/{cell}.gds and schematic build/netlists/{cell}.spice): DRC 0 errors
(KLayout deck and Magic), LVS match (signoff: 26 devices and 10 ports), 135.1 fF of wiring. STAGE_P = 38.0 um wide
and 18.065 um high, as before, with every point the top cell reads where it was: IN at the left edge and OUT at the
right edge on metal3 on the first track row (y = 4.0 um), the tap OUT at the bottom edge on metal4 at the centre
(x = 19.0 um), VN and VP at the top edge on metal4 at x = 18.4 and 19.6 um, B0, B1, EN and ENB across the whole
slice on metal3 at y = 4.7, 6.1, 9.6 and 11.7 um, the rails on metal1 at y = 0.635 and 17.25 um, the n-well from y
= 11.935 um to the top edge.
- The stage in columns: eight columns at a pitch of 1.95 um from x = 1.275 um, each an NMOS right under a PMOS: the
  NMOS with its diffusion's top 0.34 um under the n-well (y = 11.595 um), the PMOS on the PMOS row's bottom (12.835
  um), so that the two diffusions of a column face each other across 1.24 um, the NMOS's gate contact over its
  diffusion and the PMOS's under its own. Left to right: MN1/MP1 (gate IN; the two gate contacts joined by metal1
  between the rows, IN's riser west of the column down to the first track row), MB0X and MB1X (X's transmission
  gates), MPK (PMOS only), MN2/MP2 (gate X), MB0Y and MB1Y (OUT's), MNK (NMOS only).
- X is one metal2 run at y = 8.6 um, under the NMOS diffusions, from MN1/MP1's drains to MN2's gate (6.9 um), with a
  metal2 drop in each column from the PMOS's X contact through the NMOS's; MN2/MP2's gate rises from the run on
  metal1 west of the column. OUT's run continues at the same height from MN2/MP2 to MNK and on to x = 17.4 um, where
  via2 and via3 take it to metal4: down to y = 3.0 um, along to the right edge, up to the first track row and by
  via3 to its metal3 there (the next slice's IN); the tap leaves that metal4 at the centre, straight down to the
  bottom edge.
- The loads: each transmission gate's load side drops on metal2 from its PMOS contact to its NMOS contact and its
  metal3 stub (y = 11.0 um), where its MIM load's top plate comes down on metal4. The four MIM loads stand in one row
  over the columns, each over its own switch (CB0X, CB1X, CB0Y, CB1Y from x = 0.3 um, 0.84 um apart), on one metal3
  bottom plate tied to VSS by a metal2 riser at its right end (x = 18.27 um; the last capm ends 0.25 um before it,
  capm.8, and its top plate 0.43 um before VN's metal4, met4.5b); capm from y = 13.3 um, 1.4 um over ENB's track
  (capm.11).
- Right of the centre: MIB0 and MIB1 (B0B, B1B; static), NMOS under PMOS as the stage's columns, at x = 21.0 and
  22.95 um; B0B and B1B reach the switches' PMOS gates on metal2 runs over the PMOS row (y = 14.8 and 15.4 um). The
  starving strips at the right, centred at x = 31.5 um: the NMOS strip of MNS1 and MNS2 on the bottom row (top at y =
  3.06 um) and the PMOS strip of MPS1 and MPS2 on the PMOS row, each sixteen unit fingers between two dummies with
  the drains in the order 1 2 2 1 1 2 2 1 (the matching as in the first form: each strip is one kit multi-finger
  device, the two inverters' units sharing one centre). N1 and N2 reach them on metal3 tracks (y = 5.4 and 6.8 um),
  VN and VP on theirs (7.5 and 8.2 um, to x = 18.4 and 19.6 um), P1 and P2 on metal2 runs over the PMOS row (y = 16.0
  and 16.5 um), each strip contact's metal1 carried up to its run.
- Wiring by net (fF, total capacitance on each net, the slice's own as it stands in the line's extraction of commit
  e04fa13, `signoff run build/scratch.toml --only drc,lvs,pex -v`, same date): X 8.20, N1 12.94, P1 12.16, P2 11.08,
  N2 10.02, B1B 6.55, B0B 5.88, C1Y 4.79, C1X 4.70, C0X 2.98, C0Y 2.96; in the leaf's own extraction OUT 10.19, IN
  2.02, B1 12.22, B0 11.42, VN 9.81, VP 8.78, ENB 6.15, EN 5.84; VSS 71.1, VDD 50.9 (the first form: X 19.82, OUT
  15.12, IN 2.26, B0 11.15, B1 11.07). The tap node, OUT with the next slice's IN,
  the corridor and ord_tload's input, carries 15.70 fF in the line (T2, T4) against 20.88 before. Of X's 8.20 fF,
  1.41 is to VSS, 0.88 to VDD, 0.86 and 0.77 to C1X and C0X (the switches' two metal2 drops, 0.44 um apart over the
  1.24 um between the rows and down to the run), 0.75 to P1 and 0.60 to N1 (MN1/MP1's other contacts), 0.54 to EN
  (its track over the NMOS row), 0.50 and 0.43 to B0 and B1 (the switches' gate risers that cross X's run). Of OUT's
  10.19 fF, 3.64 is to VSS; moving its metal4 run from y = 3.0 um to 2.2 or 3.7 um changed OUT by -0.03 and +0.14
  fF (leaf trials, same date, not kept). N1, N2, P1 and P2 carry more than in the first form (8.0 to 10.5 fF): the
  strips stand 20 to 30 um from the inverters; these nodes sit at a supply's level between edges and share charge
  with X or OUT when the switch turns on, so their capacitance does not lengthen the edge as X's and OUT's do.
- Abutment: the whole line's DRC (0 errors) and LVS (match) above hold ten slices and the two dummies abutting in
  both rows, row B turned by 180 degrees.

ord_hcell, the matched path's half stage, as first drawn (commit 6a0e50f; replaced by the column form below), in
ord_dcell's first form: 36.6 x 18.415 um (18.54 in the GDS). On the left:
MN1 (W = 3.7 as two fingers of 1.85, X in the middle) under MPW1, both gate IN; the NMOS strip of MNS1 under the
PMOS strip of MPS2; MNW2 under MP2 (W = 7.4 as two fingers of 3.7, OUT in the middle), both gate X; MNK under MPK.
Each strip is twelve unit fingers with a dummy at each end. LVS merges the two fingers of MN1 and of MP2 into the
schematic's single device; their shared middle diffusions put less junction on X and OUT than the schematic's single
finger. The six load columns and the MIM row (CB0X, CB1X, CB0Y, CB1Y at 2.7 x 2.7 and 5.2 x 4.0 um) follow
ord_dcell's, with this cell's sizes. The two-finger devices sit 0.4 um off their rails' sides, so the NMOS row's
channel side is at y = 3.31 um and the tracks start at 4.25 um. IN enters at the left edge and OUT (F) leaves at the
right edge, both on metal3 on the first track row. VN and VP leave at the top edge on metal4 at x = 16.4 and 17.6
um, 0.6 um either side of the point between the stage and the loads. B0, B1, EN and ENB cross on metal3 at y = 4.95,
6.35, 9.85 and 11.95 um. Wiring by net (fF, same run): X 18.75, OUT 14.95, P2 12.40, B0 10.93, B1 10.66, N1 8.86, VP
8.39, ENB 7.89, VN 7.84, EN 6.66, C1Y 6.63, C1X 6.60, B0B 6.22, B1B 5.38, C0X 4.98, C0Y 4.96, IN 2.80.
For the top cell: XHC's IN (y = 4.25 um at its left edge) does not line up with XDMF's OUT (ord_dmux2's OUT track, y
= 8.5 um at its right edge), and XDMF's D (y = 11.3 um, tied to VSS in cells/ord_line.spice) leaves at that same
edge, 0.25 um of metal3 from XHC's ENB track if the two cells abutted. So the two sit apart, and FM takes a jog
between them.

Neither cell was simulated on its extraction in that step.

ord_hcell as drawn now, in columns as ord_dcell is (commit f63149d; `signoff run build/scratch_dc.toml --only
drc,lvs,pex -v`, 2026-12-20): DRC 0 errors, LVS match (signoff: 24 devices and 10 ports), 120.6 fF of wiring; 36.6 x
18.415 um as before, with its rows, n-well and tracks 0.25 um over ord_dcell's as in its first form, and every port
where it was but VN and VP, now at x = 19.0 and 20.2 um (the top cell reads them from the labels). Eight columns at
1.95 um from x = 1.275 um, each NMOS right under its PMOS between the rows (NMOS tops 0.34 um under the n-well at
12.185 um, PMOS on the PMOS row's bottom at 13.085 um): MN1 (one finger of 3.7 um) under MPW1, gate IN; MB0X; MB1X;
MPK; MNW2 under MP2's first finger (gate X); MNK under MP2's second finger (MP2 as two single fingers of 3.7 um in
two columns, their gate contacts joined by a metal1 bar between the rows; LVS merges them); MB0Y; MB1Y. X's and
OUT's metal2 runs lie 0.245 um under MN1's diffusion (y = 7.9 um); OUT goes on by via2/via3 to metal4 at x = 15.85
um, down to y = 3.25 um, along to the right edge and up to the first track row (F). The MIM loads (2.7 x 2.7 and 5.2
x 4.0 um) in one row over the columns, CB0X's and CB0Y's top plates dropping left of their switches; MIB0 and MIB1
at x = 21.0 and 22.95 um; the strips (twelve unit fingers and two dummies each) centred at x = 30.5 um, N1 on its
metal3 track, P2 on a metal2 run over the PMOS row (y = 16.5 um), B0B and B1B at 15.05 and 15.65 um. Wiring by net
(fF, total capacitance on each net): X 8.94, OUT 11.02, IN 2.04, N1 13.35, P2 12.13, B0 11.21, B1 10.47, VN 7.73,
VP 7.34, B1B 6.37, ENB 6.11, B0B 6.00, EN 5.53, C1Y 5.06, C1X 5.03, C0Y 3.26, C0X 3.15; VSS 69.0, VDD 47.5 (first
form: X 18.75, OUT 14.95, IN 2.80). In the line (f63149d) F carries 11.73 fF and FM 8.45 fF (15.75 and 9.15 at
e04fa13).
The six leaves drawn before draw the same GDS as at commit a43b974, before these two procs (KLayout's LayoutDiff of
`make layout`'s GDS at a43b974 and at 4e42da5, 2026-12-20).

How a leaf is drawn: two device rows (NMOS on a VSS rail over a p+ tap, PMOS in an n-well on a VDD rail over an
n+ tap) and a channel of metal3 tracks, one a net; supplies join their rail on metal1, every other contact rises
on metal2 and every gate on metal1 to its track (layout/ord_line.tcl, "How a leaf is drawn"). Kit cells sit on
the VSS rail with a tap cell and a strap from their VPWR rail to the VDD rail. A leaf of kit cells only (ord_ahd)
is one standard-cell row with its channel over it. Every pin point on a kit cell lies on the 0.005 um grid (the
script stops otherwise: an off-grid mcon is written to GDS as no cut, docs/failures.md), and one net's via2 pads
closer than metal2's spacing are joined. A two-finger device (mos2: MNE, MNW, MPW) is the kit generator's, whose
gate contacts alternate at L = 0.15 (one over the diffusion, one under it): the fingers are joined by a poly strap
on the channel side, the rail-side contact's metal1 is lengthened to met1's least area, and a supply diffusion
beside that contact reaches its rail on metal2 over it. Where one tall device would stretch its neighbours' risers,
the leaf aligns its rows on the channel (Y_NT, Y_PB).

## The top cell ord_line

draw_ord_line (at the end of layout/ord_line.tcl) places the leaves, XENB (the kit's inv_1, with a kit tap
cell) and the odd taps' five kit flops XAH1 .. XAH9 (each with a kit tap cell) and wires them, every point it connects to read from a placed leaf's own port labels or box; the script's
header draws the floorplan as drawn. From `make netlists`, `make layout`, `make lvs-netlists` and `signoff run
build/scratch.toml --only drc,lvs,pex -v` on 2026-12-20 at commit f63149d (ord_dcell and ord_hcell in columns,
the odd taps' flops; at e04fa13, ord_hcell still in its first form, the same but 3814.2 fF; at 97e3f22, the
column form with XAHDD still in place, 3960 fF, 947 devices; at 971c912, the first top cell, 379.7 x 110.6 um,
41981 um2, 4006.0 fF, 947 devices; a scratch configuration of kind
analog under build/, not committed: the locked file's three corners, one [[cell]] ord_line with layout
build/gds/ord_line.gds and schematic build/lvs/ord_line.spice):

| Cell | Size (um) | Area (um2) | Wiring (fF, extracted) | DRC (KLayout deck and Magic full rules) | LVS |
|---|---|---|---|---|---|
| ord_line | 379.7 x 97.3 | 36946 | 3807.6 | 0 errors | match (885 devices, 27 ports) |

On 2026-12-21, with ord_ibuf redrawn and its first stage widened (XIB and XIBF each straight under its stage's IN):
380.9 x 93.0 um (the bottom strip's lowest edge is now ord_dmux2's), 35430 um2, DRC 0 and LVS match (`signoff run
signoff/ord_line.toml --only drc,lvs`), 3796.8 fF of capacitors in `signoff extract signoff/ord_line.toml ord_line`
(3792.6 in the same command's extraction of the former drawing).

The size is Magic's box of the top cell (draw_ord_line prints it); the area and wiring are signoff's
ord_line.area_um2 and ord_line.wiring_fF (every capacitor of the extraction, the leaves' own wiring with the top
cell's). The LVS schematic, build/lvs/ord_line.spice, is written by `make lvs-netlists` from cells/ord_line.spice
and the nine leaves' netlists with their 59 ideal wire and junction estimates left out (CW_* and CJ_*: 24 in
cells/ord_line.spice, 18 in ord_tmux5, 13 in ord_ahd, 3 in ord_dmux2, 1 in ord_tload; the target prints the
counts; ord_ahd's netlist stays in the file, which no longer instantiates it); XENB, XAH1 .. XAH9 and the kit cells
inside the leaves are the kit's own subcircuits.

Floorplan as drawn (x = 0 at D1's left edge, y = 0 at row A's bottom edge; each leaf's box, in um):

| Leaf | x | y | Placed |
|---|---|---|---|
| XD1 .. XD5 (row A) | 0 .. 190, 38 each | 0 .. 18.07 | as drawn, abutting |
| XD6 .. XD10 (row B), XD11 | 152 .. 190 (XD6) down to 0 .. 38 (XD10); XD11 -38 .. 0 | 26.52 .. 44.58 | turned by 180 degrees, abutting |
| XDFI, XHC (row A) | -81.60 .. -43.60; -40.60 .. -4.00 | 0 .. 18.07; 0 .. 18.42 | as drawn, gaps of 3.0 and 4.0 |
| XIB, XDM (strip) | -7.07 .. 0.06; 7.10 .. 37.60 | -24.27 .. -4.50; -19.85 .. -4.50 | top edges on y = -4.5 |
| XIBF, XDMF (strip) | -88.67 .. -81.55; -74.51 .. -44.01 | as XIB, XDM | XIB and XDM moved by -81.6 |
| XLT2 .. XLT5 (strip) | 55.53 + 38 k .. 64.88 + 38 k (k = 0 .. 3) | -19.85 .. -4.50 | IN under T2 .. T5 |
| XTM (ord_tmux5) | -19.72 .. 227.78 | 49.08 .. 72.05 | inputs over T10 .. T6 |
| XAH1, XAH3, XAH5 (kit flops, strip) | 39.38 + 76 k .. 47.12 (XAH1), 124.50, 200.50 (k = 0 .. 2) | -8.28 .. -5.08 | upright, VPWR on the strip's VDD rail; D 22.1 um right of T1, T3, T5 |
| XAH7, XAH9 (kit flops, corridor over row B) | 153.38 .. 162.50; 77.38 .. 86.50 | 44.79 .. 47.99 | upright, 0.45 um over row B; D 22.1 um right of T7, T9 |
| XVC (ord_vcvt) | -147.20 .. -95.97 | 8.37 .. 34.56 | its VN at the channel's VN |
| XBI (ord_bias) | -149.20 .. -43.38 | 50.92 .. 68.90 | between ord_tmux5's rails |
| XENB, its tap | -60.65 .. -58.43 | 28.29 .. 31.49 | turned over (v) |

The channel between the rows is 8.1 um (18.42 to 26.52: XHC's top edge is row A's highest); the corridors
between each row and its muxes are 4.5 um; the supply trunks (metal2, 2.0 um each) stand at x = -94.5 (VSS) and
-91.5 (VDD), the bus of B0, B1 and ENB at x = -86.0, -85.0 and -84.0, EN at -89.5.

### The taps' wiring, by net

Total capacitance of the extraction on each net (each net's share of every capacitor it touches, summed, from
signoff's build/signoff/scratch/netlists/ord_line.spice of the run above, commit e04fa13; the odd taps are inner
nets, t1 .. t9), against the first top cell's (commit 971c912: ord_dcell's first form, the dummy ord_ahd XAHDD):

| Net | Wiring (fF) | At 971c912 | What it drives besides the next stage's IN | Route beyond its 4.5 um corridor |
|---|---|---|---|---|
| T0 | 10.31 | 10.57 | D1's IN, XDM's T0 | up the gap left of D1 into row A's track; along the corridor to XDM's T0 (since 2026-12-21 straight up into D1's IN and along the strip's edge: 9.44 fF) |
| T1 | 19.10 | 26.80 | XDM's T1, XAH1's D | 22.1 um of metal3 along the corridor, about 5 um of metal2 down to D |
| T2 | 15.70 | 20.89 | XLT2 | none (its port, to ord_core's ord_ahd, in the corridor) |
| T3 | 19.04 | 26.00 | XLT3, XAH3's D | as T1's |
| T4 | 15.70 | 20.88 | XLT4 | none (port) |
| T5 | 22.22 | 32.95 | XLT5, XAH5's D | round the right end to D6 (about 40 um); to XAH5 as T1's |
| T6 | 15.84 | 21.08 | ord_tmux5's T6 | none (port) |
| T7 | 19.39 | 39.87 | ord_tmux5's T7, XAH7's D | 22.1 um of metal3 along the corridor over row B, about 2 um of metal2 down to D |
| T8 | 15.81 | 20.97 | ord_tmux5's T8 | none (port) |
| T9 | 19.30 | 41.10 | ord_tmux5's T9, XAH9's D | as T7's |
| T10 | 15.78 | 20.96 | ord_tmux5's T10 (next stage: XD11) | none (port) |
| FI | 14.82 | 15.08 | XDFI's IN, XDMF's T0 and T1 | FI's copy of T0's route, on to XDMF's T1 (13.87 fF since 2026-12-21) |

What is equal: the even taps, 15.70 to 15.84 fF (a spread of 0.14 fF): each is one slice's OUT, the next slice's
IN by abutment (12.21 fF of the two in ord_dcell's own extraction, against 17.38 in its first form), one mux input
(ord_tload's IN 3.12, ord_tmux5's T6 .. T10 3.23 to 3.33 fF in their own) and the same 4.5 um of metal4. The odd
taps T1, T3, T7, T9: 19.04 to 19.39 fF (a spread of 0.35 fF), each 3.3 to 3.6 fF over the even taps: its flop's D
pin with the kit cell's own wiring of that pin, and its 22.1 um route. That part stands for what ord_core adds to
each even tap (its route to ord_core's ord_ahd and that ord_ahd's own D-pin wiring: 20 um, 1.7 fF, in the
schematic's estimate, and 1.99 to 2.31 fF of each tap input in ord_ahd's own extraction), which this extraction
does not hold; whether each odd tap then lies within 1 fF of each even tap is for the extraction of ord_core. The
route to each flop is one length (22.1 um, the least at which T1's flop clears ord_dmux2 by the n-well spacing) and
one form on each row. T5 carries 3.2 fF more than the other odd taps: its loop to D6 round the rows' end (the other
taps meet their next stage at a shared edge), as before. Coupling between taps: 0.02 fF or less on every pair (T7 to
T9 was 3.19 fF over their runs to XAHDD). T0 against FI: FI carries XDMF's T1 input and its branch, the stand-in for
T0's route to ord_dsm in ord_core (3.4 fF in the schematic, CW_FIDSM); T0's own route there is ord_core's.

Other nets (same run, commit e04fa13): VN 239.6 and VP 230.9 fF in all (the leaves' own VN and VP wiring with the
channel's: VN to VSS 141.1, VP to VSS 116.0, VN to VP 36.8, VP to VDD 40.2 fF) against the schematic's 17 fF of wire
on each (CW_VN, CW_VP); at 971c912 233.3 and 245.2 fF (VN to VP 33.9). VN and VP move in opposite directions when VC
moves, so a capacitance between them loads each twice over: the channel first had VN and VP side by side, 63.0 fF
between them (commit 8b22c53), and GM, the VSS wire between them, took it to 33.9 fF; in the column form each slice's
VN and VP tracks run side by side from the strips to their ports (y = 7.5 and 8.2 um, about 12 um), 2.0 fF of the
36.8. The converter's lags on this load were not simulated. EN 128.3, ENB 94.6, B0 158.6 and B1 168.1 fF (static in
use; each crosses fourteen cells and the bus; B0 and B1 each carry 3.8 to 4.0 fF to every slice's N1, whose track
runs between theirs); VBN 56.7 fF (ord_bias's own 45.8 and the 40 um pair to ord_vcvt); R 4.35 and F 15.75 fF
(ord_dmux2's and ord_hcell's outputs, ord_hcell's own OUT 14.95 fF in its leaf extraction: the half stage's output
node; the top cell adds under 1 fF to each); FM 9.15 fF.

### The line bench on the extraction (a trial)

`signoff sim build/xline.toml line --corner C --out DIR` (2026-12-20), a scratch configuration under build/ (not
committed): a copy of signoff/ordith.toml whose bench line runs a copy of benches/line.sp that .includes the
extraction of the top cell (signoff's build/signoff/scratch/netlists/ord_line.spice of the run above, capacitance
only, copied under build/xline/) in place of cells/ord_line.spice; every other cell of the deck (the loads of
ord_core: ord_obuf, ord_ahd, ord_dsm, ord_pfd, the input stage copies, the tree's first part) is schematic. signoff
prints the rows as "met on the schematic": the configuration is of kind models and cannot tell an extraction from a
schematic netlist. Against `signoff sim signoff/ordith.toml line --corner C` (same date, schematic netlists of
commit e04fa13, whose odd taps carry the kit flops: every stage delay within 0.1 ps of the schematic of 971c912 at tt,
and stage_min_ps 149.6 ps at ss as in the clean-clone CI run of fedf5a1). Stage delay (t(T10) - t(T0))/10 in ps:

| Band, end | tt extraction | tt schematic | ss extraction | ss schematic | ff extraction | ff schematic | tt extr. at 971c912 | ss extr. at 8b22c53 |
|---|---|---|---|---|---|---|---|---|
| 0, fast (VC 1.3 V) | 178.9 | 116.8 | 228.1 | 149.6 | 137.5 | 89.8 | 239.2 | 304.6 |
| 0, slow (VC 0.5 V) | 431.0 | 274.7 | 424.2 | 270.1 | 407.2 | 262.3 | 634.7 | 603.7 |
| 1, fast | 254.1 | 186.7 | 331.7 | 243.2 | 189.7 | 138.7 | 315.5 | 410.9 |
| 1, slow | 693.5 | 519.1 | 672.3 | 496.8 | 654.0 | 491.1 | 907.3 | 861.1 |
| 2, fast | 365.3 | 293.9 | 483.7 | 387.4 | 267.2 | 214.3 | 429.7 | 567.9 |
| 2, slow | 1095.8 | 904.1 | 1047.1 | 850.4 | 1034.5 | 857.8 | 1331.5 | 1254.5 |
| 3, fast | 462.4 | 391.2 | 627.2 | 532.3 | 332.6 | 279.5 | 525.2 | 708.6 |
| 3, slow | 1419.2 | 1216.2 | not measured | 1170.6 | 1321.2 | 1129.9 | not measured | not measured |
| rows: stage_min, stage_max, overlap | 178.9, 1419, 70.15% | 116.8, 1216, 55.75% | not given | 149.6, 1171, 22.29% | 137.5, 1321, 80.66% | 89.8, 1130, 71.63% | | |

Extraction of commit e04fa13 (ord_dcell in columns, a kit flop on each odd tap); the last two columns are the first
top cell's (docs/failures.md). Bands 2 and 3 of this table are from before ord_dcell's band-3 load CB1 went from 5 x 3.9 to
5 x 3.3 um (commit 615b05f, 2026-12-21): after it, on the extraction, the rows read stage_min 228.1 / 178.8 / 137.5 ps,
stage_max 1294 / 1332 / 1238 ps and band overlap 47.19 / 70.18 / 80.69% at ss / tt / ff, band 3's slow end measured
at every corner (w3_slow_ratio 0.726 / 0.896 / 1.003), bands 0 and 1 within 0.5 ps of the table (docs/failures.md,
"The drawn line's first pulse at band 3's slow end"). On the extraction of f63149d (ord_hcell in columns too, which is not on the path from
T0 to T10) at tt and ss every stage delay is within 1.0 ps of e04fa13's (178.9 and 228.1 ps at band 0's fast end,
stage_max 1418 ps and overlap 70.13% at tt); only the matched path's centring moves (below). The least stage delay on the drawn line is 178.9 ps at tt, 228.1 ps at ss and 137.5
ps at ff, against the drawn line's row drawn_stage_fast (at most 200 ps at every corner,
signoff/ord_line.limits.toml): met at tt and ff, missed at ss by 28.1 ps. At ss band 3's slow end gave no figure: T10's first crossing falls after the deck's last REF edge
(the deck's window), so signoff gives none of the three rows there. The two-stage segments T0 -> T2 .. T8 -> T10 at
band 0's fast end read 340.7, 359.1, 368.7, 360.3, 359.8 ps at tt (436.8 .. 506.4 on the first top cell, rising
along the line with the odd taps' loads; 226.0 .. 235.7 on the schematic) and 432.7, 458.6, 470.7, 460.2, 459.1 ps
at ss: the odd taps' loads no longer make them rise. The pulse keeps its width on the way at tt (w<b>_<end>_ratio
0.93 to 1.09, band 3's slow end 0.56), at ss (0.92 to 1.05 where measured) and at ff (0.94 to 1.09: band 3's slow
end 0.95, where the first top cell kept 0.028 and the deck's guard failed the run). The matched path's centring at K = 16
(c<b>_<end>_ps) reads 19.9 .. 128.6 ps at tt against -13.8 .. 89.8 on the schematic, and 6.6 .. 67.4 ps at ss against
-4.8 .. 44.8, and 23.9 .. 149.2 ps at ff against -18.4 .. 89.8, with ord_hcell in its first form (F 15.75 fF); with
ord_hcell in columns (f63149d, F 11.73 fF) -57.2 .. 46.4 ps at tt and -41.7 .. 37.0 ps at ss (not run at ff): the
half stage is now the faster side at the slow ends, where the line's extracted stages still lag (the matched
path is to be balanced for the drawn line: not done). The line's standby current
(standby_lo_0_na) reads 773.5 nA at tt, 2048 nA at ss and 337.5 nA at ff against 233.0, 801.5 and 157.0 nA on the
schematic: the settling tail of VP, which the drawn line's 230 fF of wiring on it (17 fF estimated) makes slower,
not a leakage. Once parked, over 390 .. 400 ns of the run (EN falls at 1 ns), the drawn line draws 37.4 nA at tt, 280.8 at ss and 21.5 at
ff against 36.5, 274.0 and 22.3 nA on the schematic (the extraction of 2996b31, the same netlist as f63149d's,
and the schematic, bench line's standby case alone in a 400 ns run, `signoff sim` on a scratch configuration,
2026-12-20; docs/failures.md, "The drawn line's standby current").

The steps, band 0 at VC = 1.3 V (the same bench and configuration on each commit's extraction): the first top cell
239.2 ps at tt, 304.6 at ss; ord_dcell's first redraw, the row-and-channel form reordered (df8a058: X 14.6 fF),
221.6 and 281.7; the column form with XAHDD (97e3f22: X 8.2, OUT 10.2 fF), 191.2 and 243.1; with the kit flops on
the odd taps (e04fa13), 178.9 and 228.1. At ss that is about 3.5 ps a stage for each fF taken off a stage's two
nodes: df8a058 to 97e3f22 took 6.4 fF off X and 4.7 fF off each even tap for 38.6 ps, and e04fa13 took 42.9 fF off
the five odd taps (4.3 fF a stage on average) for 15.0 ps.

What would take the rest, trials on the extraction of e04fa13 at ss (one-off, not design changes: the extracted
netlist's devices in the twelve slices scaled by an instance multiplier, m, which scales their junctions too;
build/scale_ext.py, not committed; the converter's units unchanged, so the stage's current scales with m): ten
starving units a device in place of eight (m = 1.25 on MNS1, MNS2, MPS1, MPS2) gave band 0 213.2 .. 358.2 ps, band
1 307.5 .. 558.2, band 2 445.3 .. 856.0, band 3 577.7 .. 1126.1 ps (every band measured, overlap 34.97%); the
switches 1.5 times as wide (m = 1.5 on MN1, MP1, MN2, MP2: 6/3 in place of 4/2) gave band 0 214.0 .. 474.5 ps, band 1
290.4 .. 707.2, band 2 398.0 .. 1050.3, band 3 fast 505.4 ps (band 3's slow end outside the window); both together
(ten units and 6/3) gave band 0 195.8 .. 391.7 ps, band 1 262.9 .. 575.8, band 2 356.5 .. 840.2, band 3 453.1 ..
1086.5 (rows 195.8 ps, 1087 ps, 65.78%: stage_fast met at ss by 4.2 ps). Neither alone brings ss under 200 ps; no schematic change was made in this step (a change to ord_dcell
must first keep bench tuning's least slope above zero and the schematic line bench's band overlap at ss and ff,
and the table of the logic and bench model's figures rest on the stage as it is). Not run: bench loop or any row of
ordith on the extraction.

Ports: REF and FB on the input stages' IN (their bottom edges, metal4), VC on ord_vcvt's (metal3, left edge), EN
on its run over ord_vcvt (metal3), B0 and B1 at the bus's top (metal2), SEL0 .. SEL4 and TM on ord_tmux5's (metal3),
D and R on XDM's right edge (metal3), T0, T2 and T4 on their metal4 in the corridor under row A, T6, T8 and T10 in
the corridor over row B, F at the end of its metal4 stub right of XHC, VN and VP at the channel's right end
(metal4, under the metal5 shield), VBN and VBP on ord_bias's (metal3, left edge), VDD and VSS at the trunks'
bottom ends (metal2). The taps', F's, R's and D's labels lie inside the outline: the level above reaches them from
metal5 or along the open strips beside them (not drawn yet).

Supplies: the trunks' width is argued in draw_ord_line (5.6 mA each at the kit's 2.8 mA/um on met2, against the
whole IP's 1.56 mA mean at ff, 400 MHz); every leaf's rails reach them on metal1 (0.48 um, 1.3 mA), ord_tmux5's VDD
through a metal2 strap right of ord_bias and row B's VDD extension.

## What is left

1. **signoff/ord_line.toml** (kind analog, including signoff/ord_line.limits.toml, the cell ord_line with layout
   build/gds/ord_line.gds and schematic build/lvs/ord_line.spice) with its bench for the line's own row
   (drawn_stage_fast on the extracted line), and the layout key in signoff/ordith.toml; the leaves' estimated wire
   loads come out of the schematics then (`make lvs-netlists` leaves them out meanwhile). Not made in this step.
2. **The odd taps' loads**: done (a kit flop on each odd tap, above); whether each odd tap lies within 1 fF of each
   even tap once ord_core adds the even taps' routes to its ord_ahd is for ord_core's extraction.
3. **The drawn line is too slow at ss** (the trial above, commit e04fa13: 178.9 ps a stage at tt, 228.1 at ss at the
   fastest end, against 200): drawing alone took it from 304.6 to 228.1 ps at ss; the rest lies in the schematic
   (ten starving units and switches of 6/3 took the extraction to 195.8 ps at ss in a trial), a change that is
   to be checked on the schematic's tuning and line benches at ss and ff first and then redrawn (the strips two
   fingers wider each, MP1 and MP2 at 6 um as two single fingers in two columns, as ord_hcell's MP2 is; ord_hcell
   to follow). Then the converter's lags (VN and VP at 240 and 231 fF) and ord_tmux5 (which fails on its own
   extraction, docs/failures.md) are to be run on the extraction.
4. **Ports at the outline** for the level above: the taps', F's, R's and D's labels sit inside the cell.

Before drawing each leaf, its owner's schematic must be final: ord_dcell, ord_hcell, ord_ibuf, ord_tmux5 and
ord_obuf were being changed while ord_ahd and ord_vcvt were drawn; ord_ibuf and ord_tload were final when they
were drawn, while ord_dcell, ord_hcell and ord_tmux5 were still being changed. ord_dcell, ord_hcell and ord_tmux5
were final when they were drawn (cells/ord_dcell.sch as last changed in 9a57f84, cells/ord_hcell.sch in 46be15d).
Every resistor of a drawn
block must sit at a fixed res_high_po width (0.35, 0.69, 1.41, 2.85, 5.73), its L scaled with the kit's end term,
and use that width's own device (res_high_po_0p35 .. _5p73): Magic extracts a drawn p+ poly resistor as
sky130_fd_pr__res_high_po_1p41 and so on (ord_bias's RB matched that way). ord_vcvt's RS (W = 0.35) is now
the kit's res_high_po_0p35 in the schematic (L = 20, extracted as drawn): blk_ord_vcvt at tt printed the same 94
figures to every digit before and after the swap (signoff sim, schematic netlists, 2026-12-20). ord_lpf's RR, the
filter's copy of RS, is still the generic res_high_po at W = 0.35 (ord_lpf is outside the drawn line).

## ord_tmux5 of kit cells (two leaves)

The tree mux of cells/ord_tmux5.sch (a select path of 31 kit cells, 13 of them flops) is drawn by draw_ord_tmux5 as
two leaves in one cell, the data path (ord_tmux5_dp: each tap's inverter and transmission gate at the stage pitch,
X6's dummy pair, the output inverter) under the select path (ord_tmux5_sl: the kit cells, placed with getcell, on
their own rails, the request register at the left by the SEL ports, each tap's kit cells over its gate), each leaf
with its own channel of metal3 tracks, each tap's X and gate rails crossing between the leaves on metal4 (the layout
script's header of the cell says more). Its ports stand where the former cell's did (T10 .. T6 on the bottom edge
over the taps, SEL0 .. SEL4 at the left edge, OUT at the right edge), so draw_ord_line places it unchanged, and its
VDD port sits 20.2 um over its VSS rail so that ord_bias still fits between its rails. Figures (2026-12-21, this
commit): 218.6 x 30.9 um; `signoff run signoff/ord_line.toml --only drc,lvs`: DRC 0 (KLayout deck and Magic), LVS
match, area 36,905 um2 (the line with the former cell: 36,946); the
leaf extracted alone in Magic (capacitance only, every coupling counted on each of its nets): 599 fF of wiring, X6
.. X10 10.4 to 14.1 fF, M 28.0, OUT 3.5, the state rails Q1 .. Q4 23.7 to 26.7 and the select rails 11.9 to 13.8 fF
(cells/ord_tmux5.sch takes these as its CW_* estimates). ord_tload, redrawn to the new mux input (MND/MPD and the
kit inv_1 in place of the window gates), carries 7.2 fF on its X against the mux's 10.4 to 14.1: the dummies' taps
see a little less Miller load than the mux's (not measured separately).
