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
From the clean-clone run of .ci/run (make test: unit tests, 548 passed; signoff run on signoff/ord_line.toml and signoff/ordith.toml side by side, verdict SIGNOFF OPEN for each, exit 0: every failure is in signoff/pending) on 2026-12-22 at commit c78774d, 35.6 min on 8 cores (nothing else ran beside it). Written by docs/results.py from each configuration's spec/table.md.

**signoff/ord_line.toml**: the drawn line alone, on its capacitance-only extraction (layout/ord_line.tcl); its area is the layout's.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Area of the drawn line with its muxes and switched loads (layout; reported, no limit) | no limit | 35515 | um2 | the bounding box of ord_line | 35515 | 35515 | measured (stretch) |
| Least stage delay of the drawn line alone, fastest band at the fast end of the control range (extracted line, its own bench) | at most 200 | 227.14 | ps | ss | 136.87 | 227.14 | missed |

**signoff/ordith.toml**: every transistor figure is from the schematic netlists, with the wire estimates (the drawn line's extraction is not yet in these benches); the model's rows take their block figures from those netlists. The power row is ord_core's VDD, the logic's own power not included; on the drawn line's extraction the analog part alone fails the row. The bandwidth row is met on the schematic; on the drawn line's extraction the bandwidth row fails at ff, 400 MHz.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least stage delay reached, fastest band at the fast end of the control range (transistors, line bench) | at most 200 | 149.4 | ps | ss | 89.71 | 149.4 | met on the schematic |
| Greatest stage delay reached, slowest band at the slow end of the control range (transistors, line bench) | at least 500 | 1052 | ps | ff | 1052 | 1131 | met on the schematic |
| Worst overlap of adjacent bands, as a share of the narrower band's range (transistors, line bench) | at least 10 | 22.42 | % | ss | 22.42 | 71.45 | met on the schematic |
| Loop locks and holds at 400 MHz, typical corner: worst 32-cycle mean of returned minus reference edge over the hold window (transistors, every analog block) | at most 40 | -13.107 | ps | tt fref_mhz=400 | -13.107 | -13.107 | met on the schematic |
| Loop locks and holds at 400 MHz at every corner: worst 32-cycle mean of returned minus reference edge over the hold window (transistors, every analog block) | at most 40 | -13.107 | ps | tt fref_mhz=400 | -33.721 | -13.107 | met on the schematic |
| Supply power of the IP at 400 MHz in lock, the clock tree excluded (transistors) | at most 3 | 2.4713 | mW | tt fref_mhz=400 | 2.4713 | 2.4713 | met on the schematic |
| Model against transistors on the response to a 100 ps step in the returned clock's phase: largest difference as a share of the step | at most 20 | 20.283 | % | ss fref_mhz=400 | 1.933 | 20.283 | missed on the schematic |
| Static phase error after trim, untrimmed bang-bang offset included, mean +-3 sigma of mismatch (transistors, extracted line) | at least -40, at most 40 |  | ps |  |  |  | not measured |
| Stretch: static phase error after trim within 20 ps (transistors, extracted line) | at least -20, at most 20 |  | ps |  |  |  | not measured (stretch) |
| Reference frequency over the closed-loop -3 dB bandwidth (model) | at least 80, at most 200 | 93.641 |  | tt fref_mhz=400 | 93.641 | 147.32 | met on the schematic |
| Phase margin of the loop (model) | at least 55 | 74.433 | deg | tt fref_mhz=400 | 74.433 | 84.255 | met on the schematic |
| Deterministic jitter of the returned clock from the dither, peak to peak, worst fine code (model) | at most 50 | 20.441 | ps | ss fref_mhz=200 | 12.844 | 20.441 | met on the schematic |
| Cold lock from reset to the lock flag, band, coarse and fine search included (model with the logic's algorithm) | at most 20 | 7.22 | us | ff fref_mhz=200 | 5.7 | 7.22 | met on the schematic |
| Relock from standby exit to the lock flag, worst over standby lengths (model with the logic's algorithm) | at most 4 | 2.04 | us | tt fref_mhz=200 | 1.96 | 2.04 | met on the schematic |
| Stretch: random jitter estimate, 10 kHz to f_ref/2, from simulated sensitivities and device noise (model; an estimate) | at most 3 |  | ps |  |  |  | not measured (stretch) |
| Supply current in standby with codes kept, the larger of the reference running and stopped, the clock tree excluded (transistors) | at most 2 |  | uA |  |  |  | not measured |
| Failed cases of the logic's self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Cases that the logic's bench ran, the calibration that must report failure among them | at least 6 | 22 |  | tt | 22 | 22 | met |
| Outputs of the logic that are unknown after reset (Icarus) | at most 0 | 0 |  | tt | 0 | 0 | met |
| Violations left after detailed routing of the logic (stock OpenROAD flow) | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack of the routed logic over the slow and fast corners, 5% derate (OpenROAD) | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed logic over the slow and fast corners, 5% derate (OpenROAD) | at least 0 |  | ns |  |  |  | not measured |
| The loop has settled: change of the 32-cycle mean of returned minus reference edge across the 64-cycle hold window (transistors, every analog block; the project's own row) | at least -5, at most 5 | -1.1847 | ps | ss fref_mhz=400 | -1.1847 | -0.3482 | met on the schematic |
| Reference frequencies, of 200 to 400 MHz in 0.25 MHz steps, with a pair past one period at the hold level at which the logic's coarse search (RTL in Icarus, on this corner's transistor readings) does not end on such a pair (fast transistors, 1.89 V, 125 C; the project's own row) | at most 0 | 0 |  | ff temp=125 | 0 | 0 | met on the schematic |
<!-- results:end -->

Every failure above is in signoff/pending, with its reason. The logic's table and bench loop's presets were made
again on bench model's figures of this step's cells (ord_tmux5 of kit cells, ord_ibuf widened, ord_hcell's unstarved
devices widened; model/gen_table.py: no lock point out of reach, the table's header lists the sweep points outside the
rows, none at 200 or 400 MHz), with a pair's code judged also at its neighbours' 200 and 400 MHz points where the
search rule's boundary lies near them (gen_table's boundary_points: at ss, 200 MHz the cold lock ends on pair 11,
band 2 tap 7, one pair from the rule's, and read f_ref/BW 284.9 at that pair's former code 1 in the run of a10787f;
at code 4 it reads 102.0). The model's figures at each point, from the CI run's logs (bench model):

| Point | pair (band, tap), code | a | f_ref/BW (80..200) | PM deg (>= 55) | dj_pp ps (<= 50) | cold lock us (<= 20) | relock us (<= 4) | reach_ps | reach_min_ps | t_fix ps | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff 200 MHz | 3, 9, 0 | 0.0382 | 147.3 | 84.3 | 12.8 | 7.22 | 1.96 | 3650 | -540 | 825 | 622 |
| ff 400 MHz | 1, 8, 3 | 0.0505 | 94.4 | 76.7 |  |  |  | 1100 | -730 | 793 | 564 |
| ss 200 MHz | 2, 7, 4 | 0.0498 | 102.0 | 79.6 | 20.4 | 5.70 | 2.00 | 2610 | -1420 | 1488 | 454 |
| ss 400 MHz | 0, 6, 18 | 0.0368 | 126.9 | 76.0 |  |  |  | 190 | -1230 | 1390 | 377 |
| tt 200 MHz | 3, 7, 1 | 0.0410 | 133.2 | 82.8 | 18.6 | 6.42 | 2.04 | 3220 | -1030 | 1084 | 516 |
| tt 400 MHz | 0, 9, 7 | 0.0481 | 93.6 | 74.4 |  |  |  | 760 | -990 | 1033 | 425 |

The tree mux of kit cells costs the reach at ss: t_fix 1390 ps at 400 MHz, so the ss lock there is the first pair's
trial (band 0, tap 6), with 190 ps of reach. Bench loop (transistors, schematic netlists) in the same run:
init_err_ps 345.9985, 644.3422, 465.8517 at tt, ss and ff; hold_err_ps -13.1067, -17.5549, -33.7205; hold_drift_ps
-0.9507, -1.1847, -0.3482; power 2.47131, 2.36152, 3.31343 mW (the row's corner is tt; the logic's own power not
included; on the drawn line's extraction the analog part alone fails the row). Bench agree (model_agreement, at most
20%): tt 1.933% (a_tr 0.04020 against a_model 0.04109, a step of 81.6 ps), ss 20.283% (0.02557 against 0.02656,
118.6 ps), ff 4.025% (0.04464 against 0.04657, 115.6 ps); the row stays in signoff/pending for ss. The loop's
design over corners is in docs/loop-design.md, sections 2, 11 and 12.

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
`make search CORNER=ff TEMP=125` (bench search at one corner and temperature), `make search-sweep` (bench search
at every crossing of 1.71 and 1.89 V with -40 and 125 C at tt, ss and ff, into build/search_sweep),
`make cycle-cost` (CPU seconds a reference cycle of the loop bench runs found in build/), and `make cost` (each
bench's CPU-minutes at each corner and point from the last `signoff run`, or `make cost FOLDER=...` for another run's
folder: the table under "CI budget" below).

## What the schematic figures leave out

The rows of signoff/ordith.toml are judged on the schematic netlists: the drawn line (layout/ord_line.tcl) is
extracted and signed off in its own configuration, signoff/ord_line.toml, but its extraction is not yet in the IP's
benches (signoff/pending, key ord_line_layout). On the schematic:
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
around the model (bench `logic`), and bench `search` (the logic's coarse search in Icarus on a corner's transistor
readings at the hold level, 200 to 400 MHz); the z-domain model (model/) with bench `model` (block figures measured at the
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
toggles nothing inside the IP. The whole line is drawn in layout/ord_line.tcl, its leaves and the top cell ord_line,
with its own configuration signoff/ord_line.toml (DRC 0 in the kit's KLayout deck and Magic's full rules, LVS match,
capacitance-only extraction, and bench line on the extracted line alone: its least stage delay, the tree mux stepped
through every tap and back at 400 MHz in band 00 and at 200 MHz in band 11, and the fixed path REF -> FB through the
extracted line, ord_obuf and the replica tree), which CI runs, with a planted layout fault (a via left off one
stage's VN stub) that its LVS catches.

The step "The drawn line fast and switching" (2026-12-21) changed:
- ord_tmux5 is a select path of the kit's own cells over the same one-level transmission-gate data path: a
  thermometer state of four kit flops (one per step between adjacent taps, clocked from the later tap's X, so that
  each step switches in the window where both taps are high), a request register of SEL taken at T6's rise and a
  next-state register that walks the state one tap a cycle and keeps it a legal code whatever SEL does; 498
  transistors (240 before), drawn as two leaves over the taps (cells/ord_tmux5.sch). On the extraction it takes
  every step at 400 and 200 MHz (bench line of signoff/ord_line.toml, clean-clone CI run of 8952734, 2026-12-21, the same in that of a10787f: tt: 8 of 8 at 400 MHz and 8 of 8 at 200 MHz, edge errors 0 and 0; ss: 8 of 8 at 400 MHz and 8 of 8 at 200 MHz, edge errors 0 and 0; ff: 8 of 8 at 400 MHz and 8 of 8 at 200 MHz, edge errors 0 and 0); each tap still carries 1.95 um of
  gate. Its costs (blk_ord_tmux5 on the schematic with the drawn nets' estimates, signoff sim at ss, 2026-12-21,
  cells/ord_tmux5.sch): T6 .. T10 to OUT 338 to 341 ps at ss (the former cell 234, M's drawn 28 fF), its mean
  current 201.6 uA at ss with no step (the former cell 67.5), a latency of up to 4.7 periods from a SEL change for
  three taps; and bench model's six points took 79.8 CPU-minutes against 56.2 (the clean-clone runs of 8952734 and
  f526efe, 42% more).
- The deciding figure of the fixed path, REF -> FB at ss, 400 MHz, band 00, VC 1.3 V, SEL on T6 through the extracted
  line, ord_tmux5, ord_obuf and the replica tree (ref_fb_ps of bench line of signoff/ord_line.toml), reads 2798.8 ps
  in the clean-clone CI runs of a10787f and 8952734 (2026-12-21), against the 2,400 ps that a one-period lock at 400 MHz with 100
  ps of reach needs: with the eight-unit stage the drawn line cannot hold a 400 MHz lock at ss (signoff/pending).
- ord_ibuf drawn tighter with its first stage at 3.6/3.6: REF -> T0 on the extraction at ss 120.6 ps rising against
  134.8 in its former drawing (a cut deck of bench line's circuit, 2026-12-21, docs/failures.md "The drawn input
  stage on its drawn load"), 121.1 ps in bench line's own run in the clean-clone CI run of 8952734 (ref_t0_ps);
  ord_obuf measured against the mux's own inverter driving the tree's root, and kept (docs/blocks.md).
- ord_hcell's unstarved devices widened (3.15/2.25), so that F swings in a 400 MHz cycle in the slow bands behind
  the new mux; bench model reads the eighth and ninth edges of its mid-VC runs.
- ord_dcell made for its drawn load (twelve starving units, switches 8/4 as two-finger devices) met drawn_stage_fast
  at every corner on the extraction (174.9 / 137.5 / 106.2 ps at ss / tt / ff) but did not stay in the line: it cost
  the 200 MHz range at ff and power at tt (docs/attempts/drawn_stage_fast-3.md). The line keeps the eight-unit stage;
  the row stays unmet at ss (signoff/pending, with the three attempts).
- The logic's table and bench loop's presets were made again on bench model's figures of these cells (make
  table-runs, make table, 2026-12-21), and the bench figures that follow are of this run.
The IP's benches take ord_line from signoff as a cell of its own, so the switch to the extraction is one key, not yet
given (signoff/pending, key ord_line_layout).

The step "The coarse search at every crossing" (2026-12-22) changed:
- Bench search (benches/search.py; docs/blocks.md gives its figures): ord_core whole in HOLD at one corner, the four
  bands read in one transient at 200 MHz with a copy of ord_bbpd for its reset window, then rtl/ord_ctrl.sv in Icarus
  (benches/search_tb.sv) on the BBQ and HARM that those readings give at 801 reference frequencies from 200 to 400
  MHz. Its row search_crossing (the project's own, at fast transistors, 1.89 V, 125 C) counts the frequencies with a
  pair past one period at the hold level where the search ends elsewhere. On the former rule it read 20, from
  236.25 to 241.00 MHz (signoff sim on commit fff85bd, 2026-12-22): band 1's tap 6 is 44 ps shorter than band 0's tap
  10 there, against the table's order by delay at tt, and the search closed the loop on it from below half a period.
- The coarse search's rule (rtl/ord_ctrl.sv, model/gen_table.py's copy): a lag ends the search only after a lead in
  its down-set, the pairs of no larger band and no larger tap, which are shorter at any corner; the table need only
  visit each pair after its down-set, which the generator checks. The table (made again from the same figures,
  tests/cases/params_*.json) keeps its pairs and codes: no pair leaves its order at tt, ss or ff, so the lock points,
  bench loop's presets and the model's figures stand. Bench logic has the case inverted_order (band 1 made 50 ps
  short of band 0's tap 10), which failed on the former rule and locks on the new one.
- HARM at a pair bars every longer pair of its up-set for the rest of the search: at ss, 1.71 V, -40 C two of band 3's
  stages take 0.91 of a 400 MHz period, so ord_ahd's samples alias and read HARM low on band 3's pairs,
  and the search took band 3's tap 6 at 3.3 periods from 366.25 to 400 MHz (make search-sweep on commit d73bef3,
  2026-12-22). Case harm_alias of bench logic locked on band 3's tap 6 on d73bef3's rule and locks on the first
  pair's trial now.
- make search-sweep on commit 9d311ed (2026-12-22): no missed crossing at any of the twelve crossings of 1.71 and 1.89
  V with -40 and 125 C at tt, ss and ff (docs/loop-design.md, section 13, the table).
- Not mended, in signoff/pending: at fast transistors and 125 C no pair reaches a period at the hold level below
  227.81 MHz at 1.89 V and below 206.05 MHz at 1.71 V (reach_fast_hot), so the IP does not lock there; and the charge
  that ord_cp's idle node shares onto VCP in HOLD (hold_charge).

Not built yet, each listed in signoff/pending: the static phase error bench with mismatch and trim, the standby
bench, the logic's OpenROAD flow, the drawn line's extraction in the IP's benches, the IP level `ordith` with the
logic, the random jitter estimate, the second circuit fault, and the datasheet.

## Plots

docs/plots/lock.png: the lock transient of bench `loop` at tt and 400 MHz, schematic netlists, from the clean-clone
CI run of commit fedf5a1 on 2026-12-20 (drawn by docs/plots/lock.py from that run's errors_ps.txt).
docs/plots/tuning.png: the line's stage delay against VC for each band, schematic netlists, from a run of bench
`tuning` at tt on the cells of commit f526efe (`signoff sim signoff/ordith.toml tuning --corner tt,ss,ff`,
2026-12-21; drawn by docs/plots/tuning.py, with the fit td = t0 + Q/I dashed). The same run at tt, ss and ff: the
least fall of the stage delay with VC over any band's 0.2 V step 23.2, 27.3 and 20.6 ps/V (above zero in every band
at every corner), the coarse grid's largest gap 16.67% and its top 4.37, 5.83 and 3.18 ns at VC 0.9 V (4.65, 6.20 and
3.39 ns on the cells of fedf5a1, before ord_dcell's band-3 load was made smaller).

docs/plots/layout.png: the drawn line ord_line whole (353.6 x 100.4 um), from the GDS that `make layout` writes
(layout/ord_line.tcl in Magic) at commit a10787f, drawn by docs/plots/layout.py with KLayout's view (`make
layout-plot`, 2026-12-21): the left column (ord_bias, ord_vcvt, the trunks and the code bus), row A (the half
stage, its dummy and D1 .. D5) and row B (D6 .. D10 and the dummy stage on T10) turned about the VN/VP channel,
ord_tmux5 over row B (its data path under its select path of kit cells), the input stages with their dither muxes,
the dummy mux inputs and the odd taps' flops in the bottom strip (docs/layout.md). It is DRC-clean and LVS-matched in signoff/ord_line.toml, which CI runs.

![lock transient at tt](docs/plots/lock.png)
![tuning curves at tt](docs/plots/tuning.png)
![drawn line](docs/plots/layout.png)

## CI budget

From the clean-clone CI run named under Results (c78774d, 2026-12-22), printed by `make cost FOLDER=...`
(benches/cost.py) from that run's folders, build/signoff/ord_line and build/signoff/ordith. Ordith's line, logic,
reset and the logic fault's rerun print no CPU figure: their time is the clock's, an upper bound. The layout fault
(signoff/ord_line.toml: the layout drawn again from the patched script, then LVS) took 7 s and runs no bench.

| Configuration | Bench | Corner / point | CPU-minutes | Source |
|---|---|---|---|---|
| ord_line | line | ff | 21.7 | cpu |
| ord_line | line | ss | 13.1 | cpu |
| ord_line | line | tt | 15.0 | cpu |
| ord_line | **total** | 3 runs | **49.8** | |
| ordith | faults/logic_sar_polarity/run: logic | tt | 0.6 | wall |
| ordith | agree | ff fref_mhz=400 | 21.9 | cpu |
| ordith | agree | ss fref_mhz=400 | 22.1 | cpu |
| ordith | agree | tt fref_mhz=400 | 18.0 | cpu |
| ordith | line | ff | 7.6 | wall |
| ordith | line | ss | 5.7 | wall |
| ordith | line | tt | 5.5 | wall |
| ordith | logic | tt | 0.3 | wall |
| ordith | loop | ff fref_mhz=400 | 16.8 | cpu |
| ordith | loop | ss fref_mhz=400 | 15.2 | cpu |
| ordith | loop | tt fref_mhz=400 | 13.4 | cpu |
| ordith | model | ff fref_mhz=200 | 10.4 | cpu |
| ordith | model | ff fref_mhz=400 | 9.4 | cpu |
| ordith | model | ss fref_mhz=200 | 7.6 | cpu |
| ordith | model | ss fref_mhz=400 | 6.3 | cpu |
| ordith | model | tt fref_mhz=200 | 8.6 | cpu |
| ordith | model | tt fref_mhz=400 | 7.1 | cpu |
| ordith | reset | tt | 0.0 | wall |
| ordith | search | ff temp=125 | 10.0 | cpu |
| ordith | **total** | 19 runs | **186.4** | |
| both | **total** | 22 runs | **236.2** | |

236.2 CPU-minutes against the budget of 120, and 35.6 minutes on 8 cores (the whole .ci/run, 2137 s, unit tests and
both configurations side by side, nothing else on the machine) against the aim of 30: a 2-core machine would need
about 118 minutes, at CI's 120 with no margin (an estimate from the CPU-minutes; not run on 2 cores). The same
benches took 226.2 CPU-minutes here against 380.0 in the clean-clone run of 8952734 (2026-12-21, 58.4 minutes): their
decks did not change but for bench logic's three new cases, seconds, and CPU-minutes differ between machines and
loads, so the two runs' figures are not compared bench by bench. Bench search, new in this run, takes 10.0 CPU-
minutes at its one point (ff, 125 C); its sweep over the twelve crossings (make search-sweep on 9d311ed, 2.3 CPU-
hours, 10.6 to 12.4 CPU-minutes a point) is a make target, not run by CI. The transistor-loop benches are the largest
part (107.4 of the 236.2); the 120 is out of reach at the step that the loop needs (T/150; coarser steps moved its
edges: docs/failures.md) without measuring less. With the drawn line's extraction in ordith's benches the whole would
grow again (bench loop at tt on the whole line's extraction took 22.2 CPU-minutes against 15.2 on the schematic in a
trial, 2026-12-21, on the cells before the tree mux of kit cells). Tried and not kept (an earlier step): bench line's
operating points at ff from a nodeset of its own (2% less CPU), the pump deck at T/50 (its currents moved by up to
19%). The circuit fault's entry, which would rerun bench model at its six points, runs only with --release.
signoff/pending, key ci_budget, holds this.
