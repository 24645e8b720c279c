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
From From the clean-clone run of .ci/run (make test: unit tests, 354 passed; signoff run signoff/ordith.toml, verdict SIGNOFF FAIL, exit 2) on 2026-12-20 at commit c5f5aa3, 60 min on 8 cores; its one failure outside signoff/pending was the project's own row hold_settled at ss (5.11 ps), mended in the next commit by a longer settling count at ss, whose own run is given below the table. Written by docs/results.py from the run's spec/table.md; every transistor figure is from the schematic netlists (no layout is extracted yet).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least stage delay reached, fastest band at the fast end of the control range (transistors, line bench) | at most 200 | 150.3 | ps | ss | 90.12 | 150.3 | met on the schematic |
| Greatest stage delay reached, slowest band at the slow end of the control range (transistors, line bench) | at least 500 | 1133 | ps | ff | 1133 | 1216 | met on the schematic |
| Worst overlap of adjacent bands, as a share of the narrower band's range (transistors, line bench) | at least 10 | 22.06 | % | ss | 22.06 | 71.7 | met on the schematic |
| Loop locks and holds at 400 MHz, typical corner: worst 32-cycle mean of returned minus reference edge over the hold window (transistors, every analog block) | at most 40 | 5.2169 | ps | tt fref_mhz=400 | 5.2169 | 5.2169 | met on the schematic |
| Loop locks and holds at 400 MHz at every corner: worst 32-cycle mean of returned minus reference edge over the hold window (transistors, every analog block) | at most 40 | 5.2169 | ps | tt fref_mhz=400 | -15.118 | 5.2169 | met on the schematic |
| Supply power of the IP at 400 MHz in lock, the clock tree excluded (transistors) | at most 3 | 2.2279 | mW | tt fref_mhz=400 | 2.2279 | 2.2279 | met on the schematic |
| Model against transistors on the response to a 100 ps step in the returned clock's phase: largest difference as a share of the step | at most 20 |  | % |  |  |  | not measured |
| Static phase error after trim, untrimmed bang-bang offset included, mean +-3 sigma of mismatch (transistors, extracted line) | at least -40, at most 40 |  | ps |  |  |  | not measured |
| Stretch: static phase error after trim within 20 ps (transistors, extracted line) | at least -20, at most 20 |  | ps |  |  |  | not measured (stretch) |
| Reference frequency over the closed-loop -3 dB bandwidth (model) | at least 80, at most 200 | 227.47 |  | ss fref_mhz=200 | 96.282 | 227.47 | missed on the schematic |
| Phase margin of the loop (model) | at least 55 | 80.882 | deg | tt fref_mhz=400 | 80.882 | 87.101 | met on the schematic |
| Deterministic jitter of the returned clock from the dither, peak to peak, worst fine code (model) | at most 50 | 15.747 | ps | tt fref_mhz=200 | 11.666 | 15.747 | met on the schematic |
| Cold lock from reset to the lock flag, band, coarse and fine search included (model with the logic's algorithm) | at most 20 | 6.98 | us | ff fref_mhz=200 | 6.04 | 6.98 | met on the schematic |
| Relock from standby exit to the lock flag, worst over standby lengths (model with the logic's algorithm) | at most 4 | 2.1 | us | ss fref_mhz=200 | 1.64 | 2.1 | met on the schematic |
| Stretch: random jitter estimate, 10 kHz to f_ref/2, from simulated sensitivities and device noise (model; an estimate) | at most 3 |  | ps |  |  |  | not measured (stretch) |
| Supply current in standby with codes kept, the larger of the reference running and stopped, the clock tree excluded (transistors) | at most 2 |  | uA |  |  |  | not measured |
| Failed cases of the logic's self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Cases that the logic's bench ran, the calibration that must report failure among them | at least 6 | 19 |  | tt | 19 | 19 | met |
| Outputs of the logic that are unknown after reset (Icarus) | at most 0 | 0 |  | tt | 0 | 0 | met |
| Violations left after detailed routing of the logic (stock OpenROAD flow) | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack of the routed logic over the slow and fast corners, 5% derate (OpenROAD) | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed logic over the slow and fast corners, 5% derate (OpenROAD) | at least 0 |  | ns |  |  |  | not measured |
| The loop has settled: change of the 32-cycle mean of returned minus reference edge across the 64-cycle hold window (transistors, every analog block; the project's own row) | at least -5, at most 5 | 5.1081 | ps | ss fref_mhz=400 | -1.6098 | 5.1081 | missed on the schematic |
<!-- results:end -->

The project's own row hold_settled at ss is the one failure above outside signoff/pending: from the preset start at
VC 0.67 V the error undershot to -17.8 ps by cycle 66 and came back to -9.6 ps with a time constant of about 25
cycles, so the hold window's first 32-cycle mean was still settling (docs/failures.md). The next commit lets ss
settle for 140 cycles before its hold window (benches/loop.py, PRESET); its run (`signoff sim signoff/ordith.toml
loop --corner ss`, 2026-12-20, schematic netlists) is given here: init_err_ps 311.8, hold_err_ps -10.01, hold_drift_ps +0.20, power 2.21 mW, 31.4 CPU-minutes. Bandwidth at ss and 200 MHz (227.5) and the
agreement row are in signoff/pending with their reasons. The model's figures at each point, from the CI run's logs:

| Point | a | f_ref/BW (80..200) | PM deg (>= 55) | dj_pp ps (<= 50) | cold lock us (<= 20) | relock us (<= 4) | reach_ps | reach_min_ps | CPU min |
|---|---|---|---|---|---|---|---|---|---|
| tt 200 MHz | 0.0397 | 147.3 | 86.1 | 15.7 | 6.52 | 2.02 | 3210 | -750 | 16.6 |
| ss 200 MHz | 0.0261 | 227.5 | 86.8 | 11.7 | 6.04 | 2.10 | 2610 | -1430 (bounded) | 16.9 |
| ff 200 MHz | 0.0361 | 165.0 | 87.1 | 14.1 | 6.98 | 1.64 | 3650 | -360 | 23.6 |
| tt 400 MHz | 0.0546 | 96.3 | 80.9 | | | | 700 | -1020 (bounded) | 14.9 |
| ss 400 MHz | 0.0338 | 162.2 | 82.8 | | | | 110 | -1310 | 15.1 |
| ff 400 MHz | 0.0494 | 112.3 | 83.5 | | | | 1150 | -760 (bounded) | 22.0 |

("bounded": that side's scan reached its limit and still locked there.) The loop bench in the same run: init_err_ps
396.5, 311.8 and 251.8 at tt, ss and ff; hold_err_ps 5.22, -14.73 and -15.12; hold_drift_ps -0.30, 5.11 and -1.61;
power 2.23 mW at tt (the row's corner; 2.22 at ss, 3.02 at ff). The power at tt rose from 1.74 mW with ord_bias's
two instances and the pump's biased follower tails (ten IREF units each).

Bench agree (model_agreement, at most 20%) in the CI run: 41.51 at tt (a_tr 0.0681 against a_model 0.0710, step
-109.8 ps, 100 cycles), 15.44 at ff (0.0835 against 0.0826, step -87.5 ps, 87 cycles); at ss the bench stops with a
measurement error, as the fixture's FB path puts the model's lock at VC 1.710 V, beyond the control range (the line's
reach at ss and 400 MHz is 110 ps). The row stays in signoff/pending. The loop's design over corners is in
docs/loop-design.md, sections 11 and 12.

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
100 ps step in the returned clock's phase, with the step fixture's copy in front of REF, at most 100 cycles); the
logic's coarse-search table, generated by model/gen_table.py from bench model's block figures at tt, ss and ff
(`make table-runs`, then `make table RUN="..."`; its inputs are tests/cases/params_*.json); a logic fault, whose
[[fault]] entry signoff runs, and a circuit fault that moves a model row (a patch whose [[fault]] entry runs with
--release only, as it reruns bench model at six corner and frequency points: signoff/pending).

In the cells since the step "A lean sign-off and the line made final": the constant-gm bias ord_bias (a beta
multiplier with start-up and EN, IREF about 10 uA) with its loads (the converter's keep-alive floor, mirrored from
VBN by ord_line's own bias; the filter's hold level, from a replica of the converter's VC device at IREF/2 from
VBP; the pump's follower tails, from VBN of ord_core's bias); the pump with a long-device reference, source units
at L = 1 um and those biased tails; every load in the line's range (the IP's output route in the tree fixture, the
tap wires of ord_core, junction estimates on the kit cells); and the input stages gated by EN, so that a reference
still running in standby toggles nothing inside the IP. The logic's table and the loop presets were regenerated
on them (see Results).

Not built yet, each listed in signoff/pending: the static phase error bench with mismatch and trim, the standby
bench, the logic's OpenROAD flow, the drawn line with its extraction and its own configuration
(signoff/ord_line.limits.toml is kept, byte-equal, for it), the IP level `ordith` with the logic, the random jitter
estimate, and the last two faults.

## Plots

docs/plots/lock.png: the lock transient of bench `loop` at tt and 400 MHz, schematic netlists, from the clean-clone
CI run of commit c5f5aa3 on 2026-12-20 (drawn by docs/plots/lock.py from that run's errors_ps.txt).
docs/plots/tuning.png: the line's stage delay against VC for each band, schematic netlists, from a run of bench
`tuning` at tt on the cells of commit 9a57f84 (`signoff sim signoff/ordith.toml tuning --corner tt`, 2026-12-20;
drawn by docs/plots/tuning.py, with the fit td = t0 + Q/I dashed).

![lock transient at tt](docs/plots/lock.png)
![tuning curves at tt](docs/plots/tuning.png)

## CI budget

From the clean-clone CI run named under Results (c5f5aa3, 2026-12-20), printed by `make cost FOLDER=...`
(benches/cost.py) from that run's folder. Line, logic, reset and the logic fault's rerun print no CPU figure: their
time is the clock's, an upper bound. The ss loop of the next commit settles 40 cycles longer: its own run took
31.4 CPU-minutes (in place of 24.3), which makes the total about 336.

| Bench | Corner / point | CPU-minutes | Source |
|---|---|---|---|
| faults/logic_sar_polarity: logic | tt | 1.5 | wall |
| agree | ff fref_mhz=400 | 41.3 | cpu |
| agree | ss fref_mhz=400 | 16.0 | cpu (stopped: measurement error) |
| agree | tt fref_mhz=400 | 36.0 | cpu |
| line | ff | 17.1 | wall |
| line | ss | 12.5 | wall |
| line | tt | 12.9 | wall |
| logic | tt | 0.5 | wall |
| loop | ff fref_mhz=400 | 31.2 | cpu |
| loop | ss fref_mhz=400 | 24.3 | cpu |
| loop | tt fref_mhz=400 | 25.9 | cpu |
| model | ff fref_mhz=200 | 23.6 | cpu |
| model | ff fref_mhz=400 | 22.0 | cpu |
| model | ss fref_mhz=200 | 16.9 | cpu |
| model | ss fref_mhz=400 | 15.1 | cpu |
| model | tt fref_mhz=200 | 16.6 | cpu |
| model | tt fref_mhz=400 | 14.9 | cpu |
| reset | tt | 0.0 | wall |
| **total** | 18 runs | **328.5** | |

328.5 CPU-minutes against the budget of 120, and 60 minutes on 8 cores against the aim of 30: a 2-core machine would
need about 164 minutes, over CI's 120 (not run on 2 cores). Bench model's block decks now reach every operating
point directly or from a nodeset made in the run (no line operating point falls back to gmin stepping at any
corner), which took its ff points from 34 to 37 CPU-minutes down to 22 to 24; what is left is the transients
themselves (about 0.1 s of CPU a time point for the line circuit: docs/model.md, "Operating points"), so 3
CPU-minutes a point is out of reach without measuring less. Bench agree (36 to 41 CPU-minutes) and the loop bench
(24 to 31 a corner) follow. The circuit fault's entry, which would rerun bench model at its six points, runs only
with --release. signoff/pending, key ci_budget, holds this.
