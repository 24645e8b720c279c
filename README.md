# Ordith

Ordith is a deskew delay-locked loop IP for SKY130 (sky130A), designed at transistor level. At each core cluster of a
many-core accelerator it delays a 200-400 MHz reference through a ten-stage current-starved line so that the clock
returning from the cluster's tree aligns with the reference. A PFD and a cascoded charge pump steer the line through a
passive second-order filter; a first-order 5-bit delta-sigma modulator dithers the detector's reference input between
the line's first two taps, so that the loop aligns to the average tap in steps of a thirty-second of a stage and the
detector's and pump's offset of either sign can be trimmed away on a bang-bang flop. The pump's current is mirrored
from the line's own starving current and scaled by a code that the logic picks with the band and tap, so that the
loop's gain holds over bands, taps, 200 to 400 MHz and corners. The SystemVerilog logic (rtl/ord_ctrl.sv) calibrates
it, sleeps it in standby with its codes kept, and flags lock and loss of lock.

## Block diagram

```
            +------------------------------------- ord_line ------------------------------------+
 REF ---+-->| ord_ibuf -> T0 -> [ord_dcell x10, bands B1 B0] -> T1 .. T10                        |
        |   |             |      ^ VN VP from ord_vcvt(VC)        T6..T10 -> ord_tmux5 (SEL) -> TM|--> ord_obuf --> TREE
        |   |             +----> T0,T1 -> ord_dmux2 (D) -------------------------------------> R |         |
        |   | FB -> ord_ibuf -> ord_dmux2 copy -> ord_hcell (half a stage) -------------------> F |   [clock tree]
        |   +-------------------------------------------------------------- VN (out) ----------+         |
        |        T0 clocks ord_dsm (fine code K) -> D     R, F -> ord_pfd -> ord_cp (mirrors VN, code IP) -> VCP |
        |                                                 VCP = ord_lpf (C1, R, C2) = VC -> ord_vcvt             |
        +--> ord_ibuf -> ord_bbpd (REF vs FB) -> BBQ      taps -> ord_ahd (two-period lock) -> HARM              |
        +--> ord_ibuf -> ord_div4 -> LCLK                 ord_ctrl (LCLK): band, tap, K, IP, HOLD, EN, LOCK, LOL |
 FB  <------------------------------------------------------------------------------------------------------------+
```

## Results

<!-- results:begin -->
From the clean-clone run of .ci/run (make test: unit tests, 371 passed; signoff run signoff/ordith.toml, verdict SIGNOFF OPEN, exit 0: every failure is in signoff/pending) on 2026-12-20 at commit 9bd543e, 58 min on 8 cores. Written by docs/results.py from the run's spec/table.md; every transistor figure is from the schematic netlists (no layout is extracted yet).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least stage delay reached, fastest band at the fast end of the control range (transistors, line bench) | at most 200 | 150.3 | ps | ss | 90.12 | 150.3 | met on the schematic |
| Greatest stage delay reached, slowest band at the slow end of the control range (transistors, line bench) | at least 500 | 1133 | ps | ff | 1133 | 1216 | met on the schematic |
| Worst overlap of adjacent bands, as a share of the narrower band's range (transistors, line bench) | at least 10 | 22.06 | % | ss | 22.06 | 71.7 | met on the schematic |
| Loop locks and holds at 400 MHz, typical corner: worst 32-cycle mean of returned minus reference edge over the hold window (transistors, every analog block) | at most 40 | 5.2672 | ps | tt fref_mhz=400 | 5.2672 | 5.2672 | met on the schematic |
| Loop locks and holds at 400 MHz at every corner: worst 32-cycle mean of returned minus reference edge over the hold window (transistors, every analog block) | at most 40 | 5.2672 | ps | tt fref_mhz=400 | -15.118 | 5.2672 | met on the schematic |
| Supply power of the IP at 400 MHz in lock, the clock tree excluded (transistors) | at most 3 | 2.225 | mW | tt fref_mhz=400 | 2.225 | 2.225 | met on the schematic |
| Model against transistors on the response to a 100 ps step in the returned clock's phase: largest difference as a share of the step | at most 20 |  | % |  |  |  | not measured |
| Static phase error after trim, untrimmed bang-bang offset included, mean +-3 sigma of mismatch (transistors, extracted line) | at least -40, at most 40 |  | ps |  |  |  | not measured |
| Stretch: static phase error after trim within 20 ps (transistors, extracted line) | at least -20, at most 20 |  | ps |  |  |  | not measured (stretch) |
| Reference frequency over the closed-loop -3 dB bandwidth (model) | at least 80, at most 200 | 336.74 |  | ss fref_mhz=200 | 89.562 | 336.74 | missed on the schematic |
| Phase margin of the loop (model) | at least 55 | 74.121 | deg | tt fref_mhz=400 | 74.121 | 86.442 | met on the schematic |
| Deterministic jitter of the returned clock from the dither, peak to peak, worst fine code (model) | at most 50 | 14.546 | ps | tt fref_mhz=200 | 6.801 | 14.546 | met on the schematic |
| Cold lock from reset to the lock flag, band, coarse and fine search included (model with the logic's algorithm) | at most 20 | 6.98 | us | ff fref_mhz=200 | 5.66 | 6.98 | met on the schematic |
| Relock from standby exit to the lock flag, worst over standby lengths (model with the logic's algorithm) | at most 4 | 2.36 | us | ss fref_mhz=200 | 1.64 | 2.36 | met on the schematic |
| Stretch: random jitter estimate, 10 kHz to f_ref/2, from simulated sensitivities and device noise (model; an estimate) | at most 3 |  | ps |  |  |  | not measured (stretch) |
| Supply current in standby with codes kept, the larger of the reference running and stopped, the clock tree excluded (transistors) | at most 2 |  | uA |  |  |  | not measured |
| Failed cases of the logic's self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Cases that the logic's bench ran, the calibration that must report failure among them | at least 6 | 19 |  | tt | 19 | 19 | met |
| Outputs of the logic that are unknown after reset (Icarus) | at most 0 | 0 |  | tt | 0 | 0 | met |
| Violations left after detailed routing of the logic (stock OpenROAD flow) | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack of the routed logic over the slow and fast corners, 5% derate (OpenROAD) | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed logic over the slow and fast corners, 5% derate (OpenROAD) | at least 0 |  | ns |  |  |  | not measured |
| The loop has settled: change of the 32-cycle mean of returned minus reference edge across the 64-cycle hold window (transistors, every analog block; the project's own row) | at least -5, at most 5 | -1.6098 | ps | ff fref_mhz=400 | -1.6098 | -0.1252 | met on the schematic |
<!-- results:end -->

Every failure above is in signoff/pending, with its reason: the bandwidth at ss and 200 MHz, the agreement row
at tt and ss (measured at every corner on the switched step fixture, met at ff only), and the rows whose benches are not built. The model now carries the converter's lags
(VN and VP behind VC, from an ac analysis in bench model's line deck; docs/model.md, "The converter's lags"), and
the logic's table and the loop presets were made again on it (tt's lock from pump code 10 to 9, ss's from 22 to
19). The model's figures at each point, from the CI run's logs:

| Point | a | f_ref/BW (80..200) | PM deg (>= 55) | dj_pp ps (<= 50) | cold lock us (<= 20) | relock us (<= 4) | reach_ps | reach_min_ps | lags VN, VP at 0.9 V (ns) | CPU min |
|---|---|---|---|---|---|---|---|---|---|---|
| tt 200 MHz | 0.0398 | 137.9 | 83.0 | 14.5 | 6.54 | 2.02 | 3210 | -750 | 2.89, 6.11 | 15.4 |
| ss 200 MHz | 0.0175 | 336.7 | 86.4 | 6.8 | 5.66 | 2.36 | 2610 | -1430 (bounded) | 3.64, 7.31 | 15.2 |
| ff 200 MHz | 0.0361 | 157.2 | 84.7 | 13.0 | 6.98 | 1.64 | 3650 | -360 | 2.33, 5.09 | 21.3 |
| tt 400 MHz | 0.0499 | 89.6 | 74.1 | | | | 700 | -1020 (bounded) | 2.89, 6.11 | 13.7 |
| ss 400 MHz | 0.0296 | 172.3 | 79.7 | | | | 110 | -1310 | 3.64, 7.31 | 13.1 |
| ff 400 MHz | 0.0494 | 97.1 | 77.0 | | | | 1150 | -760 (bounded) | 2.33, 5.09 | 19.8 |

("bounded": that side's scan reached its limit and still locked there.) At ss and 200 MHz the logic's search ends on
band 2, tap 7, whose table code (1) is the one that leaves the fewest of that pair's lock points from 200 to 400 MHz
outside the row (its points span f_ref/BW 105 to 332 at that code: the table's header). The loop bench in the same
run: init_err_ps 389.1, 306.1 and 251.8 at tt, ss and ff; hold_err_ps 5.27, -7.06 and -15.12; hold_drift_ps -0.23,
-0.13 and -1.61; power 2.22 mW at tt (the row's corner; 2.20 at ss, 3.02 at ff).

Bench agree (model_agreement, at most 20%) in the CI run, on its first step fixture: 10.49 at tt (a_tr 0.0555
against a_model 0.0486, step -109.4 ps, 100 cycles) and 5.74 at ff (0.0735 against 0.0695, step -86.8 ps, 96
cycles); at ss that fixture's FB path put the model's lock beyond the control range. On today's fixture, ideal
switches that move FB from the tree's output to the end of a kit buffer chain that the tree's output drives all
through (no copy in front of REF), bench agree measures every corner (signoff sim, 400 MHz, 2026-12-20, schematic
netlists; docs/model.md): 26.30 at tt (a_tr 0.0471 against a_model 0.0441, step +82.7 ps, 132 cycles), 64.49 at
ss (0.0349 against 0.0306, +106.1 ps, 246 cycles) and 10.85 at ff (0.0465 against 0.0470, +109.4 ps, 126 cycles).
The gains agree; the levels after the step do not, for a cause not yet found (docs/failures.md). The row stays in
signoff/pending for tt and ss. The loop's design over corners is in
docs/loop-design.md, sections 2, 11 and 12.

## Two commands

- `make lock`: the main job, the closed transistor loop at tt and 400 MHz (bench `loop` through `signoff sim`),
  printing its hold error, drift and power.
- `make test`: the tests: the project's unit tests, then `signoff run` whole on each configuration in signoff/.
  `.ci/run` runs it.

Each installs what it uses on a fresh machine (`make deps`: the Python packages of requirements.txt from PyPI; the
tools of this machine's kind, which come with no package, are checked: ngspice, xschem, iverilog and `signoff`).
The project needs `signoff`, this machine's sign-off command (`signoff help`), with the sky130A kit under $PDK_ROOT.
Only a last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is on the pending
list, signoff/pending, which CI prints. The corners and rows are the specification's, locked in
signoff/ordith.limits.toml; bench `loop` also holds a row of the project's own (hold_settled, the drift across the
hold window within 5 ps). While designing: `make block CELL=ord_dcell`, `make line CORNER=ss`, `make loop CORNER=ff`,
`make cycle-cost` (CPU seconds a reference cycle of the loop bench runs found in build/), and `make cost` (each
bench's CPU-minutes at each corner and point from the last `signoff run`, or `make cost FOLDER=...` for another run's
folder: the table under "CI budget" below).

## What the schematic figures leave out

Every transistor figure here is from the schematic netlists: no layout is extracted yet (the line is to be drawn).
The project's own devices carry junction areas and perimeters and the long nets carry estimated wire loads at the
kit's figure (met1 0.085 fF/um, met2 0.080 fF/um). The kit's standard-cell SPICE (sky130_fd_sc_hd.spice) carries
no junction areas, so each kit cell inside the IP and the tree fixture has an estimated junction capacitance on its
output, worked from the cell's drain widths at the project's rule and stated where it is added (cells/ord_line.spice,
cells/ord_core.spice, the leaves' texts, benches/fixtures/tree.spice); the tree fixture carries the IP's 200 um
output route. Left out too: the coupling between wires, the wells' and the substrate's
resistance, mismatch (except in the static phase error bench, not built yet) and device noise (ngspice's devices are
silent in transient).

## What is built, and what is not

Leaves are xschem schematics in cells/ (each with its topology and the reason for every size in its text); the
levels above (cells/ord_line.spice, cells/ord_core.spice) are hand-written SPICE. Ports and figure definitions are in
docs/blocks.md (the project's changes at its end); design failures in docs/failures.md; the loop's equations in
docs/loop-design.md; the model's in docs/model.md.

Built: every analog leaf as a transistor schematic, each with a block deck; ord_line and ord_core; the replica tree
fixture; the line bench and the closed-loop bench on transistors (the logic's outputs are static codes there: one kit
buffer for each logic level on a supply of its own, VDDL, drives every code net of that level through the net's own
wire, as the logic's registers would drive them); the logic ord_ctrl with its Icarus reset bench and its cocotb bench
around the model (bench `logic`); the z-domain model (model/) with bench `model` (block figures measured at the
corner: the line's stage delays and t_fix for each band, the pump's currents and its charge at zero error at codes
1, 8 and 23, the filter with its leakage over VC and HOLD's settling from each rail, the bang-bang offset, the
converter's lags of VN and VP behind VC from an ac analysis; then bandwidth and phase margin with the loop's
fractional latency and the converter's lags, dither jitter, cold lock and relock with the logic's
RTL in Icarus, and reach_ps and reach_min_ps) and bench `agree` (the model against the whole transistor loop on a
step of about 100 ps in the returned clock's phase: ideal switches move the FB pin from the tree's output to the end
of a chain of one copy of the tree's own clkbuf_16 that the tree's output drives all through, at most 260 cycles); the
logic's coarse-search table, generated by model/gen_table.py from bench model's block figures at tt, ss and ff
(`make table-runs`, then `make table RUN="..."`; its inputs are tests/cases/params_*.json); a logic fault, whose
[[fault]] entry signoff runs, and a circuit fault that moves a model row (a patch whose [[fault]] entry runs with
--release only, as it reruns bench model at six corner and frequency points: signoff/pending).

In the cells: the constant-gm bias ord_bias (a beta multiplier with start-up and EN, IREF about 10 uA, its resistor
at one of the kit's fixed widths), one for the whole IP, inside the drawn line, with its loads (the converter's
keep-alive floor from VBN; the filter's hold level, from a replica of the converter's VC device at IREF/2 from VBP;
the pump's follower tails, from VBN); the pump with a long-device reference, source units at L = 1 um and those
biased tails; every load in the line's range (the IP's output route in the tree fixture, the tap wires of ord_core,
junction estimates on the kit cells); the input stages gated by EN, so that a reference still running in standby
toggles nothing inside the IP. Since the step "The line fast enough to draw" began: the fixed path made faster for
the reach at ss (ord_tmux5 with one transmission-gate level, ord_ibuf sized for speed alone, ord_obuf an inverter
pair), the taps' dummy mux inputs a leaf of their own (ord_tload, ord_tmux5's input with its load), and every leaf of
the line drawn in layout/ord_line.tcl (DRC and LVS on each leaf alone; the top cell is not drawn). The logic's table
and the loop presets were made again on these cells (see Results).

Not built yet, each listed in signoff/pending: the static phase error bench with mismatch and trim, the standby
bench, the logic's OpenROAD flow, the drawn line's top cell with its extraction and its own configuration
(signoff/ord_line.limits.toml is kept, byte-equal, for it), the IP level `ordith` with the logic, the random jitter
estimate, and the last two faults.

## Plots

docs/plots/lock.png: the lock transient of bench `loop` at tt and 400 MHz, schematic netlists, from the clean-clone
CI run of commit 9bd543e on 2026-12-20 (drawn by docs/plots/lock.py from that run's errors_ps.txt).
docs/plots/tuning.png: the line's stage delay against VC for each band, schematic netlists, from a run of bench
`tuning` at tt on the cells of commit 9a57f84 (`signoff sim signoff/ordith.toml tuning --corner tt`, 2026-12-20;
drawn by docs/plots/tuning.py, with the fit td = t0 + Q/I dashed).

docs/plots/layout.png: the drawn leaves of the line, ord_dmux2, ord_bias, ord_ahd, ord_vcvt, ord_ibuf, ord_tload,
ord_dcell, ord_hcell and ord_tmux5, from the GDS that `make layout` writes (layout/ord_line.tcl in Magic; drawn by
docs/plots/layout.py with KLayout's view, `make layout-plot`, commit 3806724, 2026-12-20). Each is DRC-clean in the kit's
KLayout deck and Magic's full rules and LVS-matched on its own, in a scratch configuration outside the project
(docs/layout.md, with the plan for the top cell); CI does not check them until the whole line and its configuration
exist (signoff/pending, key ord_line_layout).

![lock transient at tt](docs/plots/lock.png)
![tuning curves at tt](docs/plots/tuning.png)
![drawn leaves](docs/plots/layout.png)

## CI budget

From the clean-clone CI run named under Results (9bd543e, 2026-12-20), printed by `make cost FOLDER=...`
(benches/cost.py) from that run's folder. Line, logic, reset and the logic fault's rerun print no CPU figure: their
time is the clock's, an upper bound.

| Bench | Corner / point | CPU-minutes | Source |
|---|---|---|---|
| faults/logic_sar_polarity: logic | tt | 1.3 | wall |
| agree | ff fref_mhz=400 | 39.8 | cpu |
| agree | ss fref_mhz=400 | 14.7 | cpu (stopped: measurement error) |
| agree | tt fref_mhz=400 | 33.3 | cpu |
| line | ff | 16.3 | wall |
| line | ss | 11.9 | wall |
| line | tt | 12.5 | wall |
| logic | tt | 0.6 | wall |
| loop | ff fref_mhz=400 | 30.2 | cpu |
| loop | ss fref_mhz=400 | 28.6 | cpu |
| loop | tt fref_mhz=400 | 25.2 | cpu |
| model | ff fref_mhz=200 | 21.3 | cpu |
| model | ff fref_mhz=400 | 19.8 | cpu |
| model | ss fref_mhz=200 | 15.2 | cpu |
| model | ss fref_mhz=400 | 13.1 | cpu |
| model | tt fref_mhz=200 | 15.4 | cpu |
| model | tt fref_mhz=400 | 13.7 | cpu |
| reset | tt | 0.0 | wall |
| **total** | 18 runs | **313.1** | |

313.1 CPU-minutes against the budget of 120, and 58 minutes on 8 cores against the aim of 30: a 2-core machine would
need about 157 minutes, over CI's 120 (not run on 2 cores). The two transistor-loop benches alone hold the 120
out of reach at the step that the loop needs (T/150; coarser steps and other methods moved its edges: docs/failures.md): bench loop's
164 to 204 reference cycles at 9 to 11 CPU-s a cycle (84 CPU-minutes over the three corners) and bench agree's
transistor runs on the switched fixture (126 to 246 cycles: 13.5, 25.2 and 15.5 CPU-minutes at tt, ss and ff,
the bench less its block decks, in its signoff sim runs of 2026-12-20) come to about 138 before any block deck. Bench model's block decks reach every operating point directly or from a nodeset made in the
run; what is left there is the transients themselves (about 0.06 s a time point for the line circuit, ngspice's
analysis time by the clock in a copy of the tt line deck run outside signoff; 0.014 CPU-s for the pump's, its deck's
258 CPU-s over nine runs of 2,111 points), so 3 CPU-minutes a point is out of reach without measuring less: a coarser pump step (T/50) took
its deck from 258 to 115 CPU-s but moved its currents by up to 19% (docs/failures.md), and was not kept. The
converter's ac runs were not timed on their own: the line deck at tt and 400 MHz took 383.6 CPU-s without them (a
signoff sim run of 93623d6) and 411.2 with them in the CI run, inside the spread of that deck between runs on a
shared machine (462.8 in a third run, with them). The circuit fault's entry, which would rerun bench
model at its six points, runs only with --release. signoff/pending, key ci_budget, holds this.

Since that run (not yet in a CI run), the same figures at less CPU: bench model's line decks carry the replica tree
on the merged clkbuf_16, its pump deck ord_line's twelve starved cells as one instance with m = 12 (docs/model.md,
"Devices"), and bench line stops each of its eight runs at its last measure (by 17.6 ns of 32). From signoff sim
runs, 2026-12-20, schematic netlists, on a machine shared with other sessions, where one deck's CPU time varied by
10 to 20% between runs: bench model at tt, 400 MHz, every printed figure the same to its last digit (commits 281b85a
and 681fe73), the pump deck 73.5 CPU-s against 184.3 and 159.1, the line deck 246.3 against 310.7 (both rerun at
once), the block decks 463.0 against 653.1 and 534.3; bench line, each of the 78 figures its deck prints the same
to its last digit (281b85a against 7a054d9), 307 CPU-s against 540 at tt and 426 against 721 at ff (its ngspice
process's own times, read every 2 to 3 s while it ran: the deck prints no CPU figure); ss was not rerun. Tried
and not kept: bench line's operating points at ff from a nodeset of its own first one (docs/failures.md).
