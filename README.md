# Ordith

Ordith is a deskew delay-locked loop IP for SKY130 (sky130A), designed at transistor level. At each core cluster of a
many-core accelerator it delays a 200-400 MHz reference through a ten-stage current-starved line so that the clock
returning from the cluster's tree aligns with the reference. A PFD and cascoded charge pump steer the line through a
passive second-order filter; a first-order 5-bit delta-sigma modulator dithers the detector's reference input between
the line's first two taps, so that the loop aligns to the average tap in steps of a thirty-second of a stage and the
detector's and pump's offset of either sign can be trimmed away on a bang-bang flop. It calibrates itself, sleeps in
standby with its codes kept, and is held to the specification's jitter, range and power over corners.

## Block diagram

```
            +------------------------------------- ord_line ------------------------------------+
 REF ---+-->| ord_ibuf -> T0 -> [ord_dcell x10, bands B1 B0] -> T1 .. T10                        |
        |   |             |      ^ VN VP from ord_vcvt(VC)        T6..T10 -> ord_tmux5 (SEL) -> TM|--> ord_obuf --> TREE
        |   |             +----> T0,T1 -> ord_dmux2 (D) -------------------------------------> R |         |
        |   | FB -> ord_ibuf -> ord_dmux2 copy -> ord_hcell (half a stage) -------------------> F |   [clock tree]
        |   +----------------------------------------------------------------------------------+         |
        |        T0 clocks ord_dsm (fine code K) -> D            R, F -> ord_pfd -> ord_cp -> VC = ord_lpf |
        +--> ord_ibuf -> ord_bbpd (REF vs FB) -> logic           taps -> ord_ahd (harmonic lock) -> logic  |
        +--> ord_ibuf -> ord_div4 -> logic clock                 ord_bias -> pump gate voltages            |
 FB  <------------------------------------------------------------------------------------------------------+
```

Leaves are xschem schematics in cells/ (each with its topology and the reason for every size in its text); the
levels above (cells/ord_line.spice, cells/ord_core.spice) are hand-written SPICE. Ports and figure definitions are in
docs/blocks.md; design failures met on the way are in docs/failures.md; the loop's equations in docs/loop-design.md.

## Sign-off

The project needs `signoff`, this machine's sign-off command (`signoff help`), with ngspice, xschem and the sky130A
kit under $PDK_ROOT. Only a last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed
is on the pending list, signoff/pending, which CI prints. The corners and rows are the specification's, locked in
signoff/ordith.limits.toml.

- Build and test (the CI command): `make test`: the project's unit tests, then `signoff run` on each configuration
  in signoff/. `.ci/run` installs what it uses and runs it.
- One bench at one corner while designing: `make block CELL=ord_dcell`, `make line CORNER=ss`,
  `make lock` (the transistor loop at tt and 400 MHz).

## What is built, and what is not

Built: every analog leaf as a transistor schematic (13 blocks of the specification, plus ord_ibuf, the line's
input stage, and ord_hcell, the matched path's half stage), each with a block deck; the hand-written levels
ord_line and ord_core; the replica clock tree fixture; a behavioural loop (a design aid, not a sign-off bench) and
the swap study (bench `swaps`, `make swaps`: that loop with its blocks put back as transistors one at a time at tt,
recorded in docs/loop-design.md, section 10); the line bench and the closed-loop bench on transistors. The tree mux
ord_tmux5 (228 transistors) and the modulator ord_dsm (189) are of their own devices, in place of first cuts of 499
and 298 in kit cells that set most of the loop bench's time (docs/failures.md). The logic's outputs (band, tap
select, fine code, HOLD, EN) are static codes in the loop bench, driven through kit buffers as the logic's
registers would drive them.

Not built yet, each listed in signoff/pending: the logic ord_ctrl and its benches (cocotb, Icarus reset, OpenROAD
flow), the sampled z-domain model and its benches (`model`, and `agree`, the model against the transistor loop on a
step in the returned clock's phase), the static phase error bench with mismatch and trim, the standby bench, the
drawn line with its extraction and its own configuration (signoff/ord_line.limits.toml is kept, byte-equal, for
it), the IP level `ordith` (it waits for the logic), and the four planted faults.

Plots (both from the schematic netlists, typical corner): docs/plots/lock.png, the lock transient of bench `loop` at
tt and 400 MHz from the clean-clone CI run named under Results (drawn by docs/plots/lock.py from that run's
errors_ps.txt), and docs/plots/tuning.png, the line's stage delay against VC for each band (a run of bench `tuning`,
benches/tuning.sp, at commit 07265a1, drawn by docs/plots/tuning.py; the stages, the converter and the input stage
have not changed since).

![lock transient at tt](docs/plots/lock.png)
![tuning curves at tt](docs/plots/tuning.png)

CI time: 16 min 38 s on 8 cores in the clean-clone run named under Results (36 min 46 s in the run before). The loop
bench at ff sets it: 16.6 minutes for its 122 cycles (56 to settle, 64 held, 2 after) in that run, against 14.0 at
tt and 12.9 at ss (the line bench: 2.9 to 4.0 minutes a corner), after the leaner tree mux and modulator, the REF
step's removal and a largest time step of T/150 (docs/failures.md). On a 2-core machine those runs, about 54
minutes of ngspice in all, share two cores: an estimate of 30 to 45 minutes, inside CI's 120; it was not run on
2 cores.

## Results

<!-- results:begin -->
From the clean-clone run of .ci/run (make test: signoff run signoff/ordith.toml, verdict SIGNOFF OPEN) on 2026-12-19 at commit e637a23, 16 min 38 s on 8 cores. Written by docs/results.py from the run's spec/table.md; every transistor figure is from the schematic netlists (no layout is extracted yet).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least stage delay reached, fastest band at the fast end of the control range (transistors, line bench) | at most 200 | 166.7 | ps | ss | 96.53 | 166.7 | met on the schematic |
| Greatest stage delay reached, slowest band at the slow end of the control range (transistors, line bench) | at least 500 | 609.6 | ps | ff | 609.6 | 2572 | met on the schematic |
| Worst overlap of adjacent bands, as a share of the narrower band's range (transistors, line bench) | at least 10 | 63.97 | % | ff | 63.97 | 71.15 | met on the schematic |
| Loop locks and holds at 400 MHz, typical corner: worst 32-cycle mean of returned minus reference edge over the hold window (transistors, every analog block) | at most 40 | -11.603 | ps | tt fref_mhz=400 | -11.603 | -11.603 | met on the schematic |
| Loop locks and holds at 400 MHz at every corner: worst 32-cycle mean of returned minus reference edge over the hold window (transistors, every analog block) | at most 40 | 136.76 | ps | ss fref_mhz=400 | -15.941 | 136.76 | missed on the schematic |
| Supply power of the IP at 400 MHz in lock, the clock tree excluded (transistors) | at most 3 | 1.3024 | mW | tt fref_mhz=400 | 1.3024 | 1.3024 | met on the schematic |
| Model against transistors on the response to a 100 ps step in the returned clock's phase: largest difference as a share of the step | at most 20 |  | % |  |  |  | not measured |
| Static phase error after trim, untrimmed bang-bang offset included, mean +-3 sigma of mismatch (transistors, extracted line) | at least -40, at most 40 |  | ps |  |  |  | not measured |
| Stretch: static phase error after trim within 20 ps (transistors, extracted line) | at least -20, at most 20 |  | ps |  |  |  | not measured (stretch) |
| Reference frequency over the closed-loop -3 dB bandwidth (model) | at least 80, at most 200 |  |  |  |  |  | not measured |
| Phase margin of the loop (model) | at least 55 |  | deg |  |  |  | not measured |
| Deterministic jitter of the returned clock from the dither, peak to peak, worst fine code (model) | at most 50 |  | ps |  |  |  | not measured |
| Cold lock from reset to the lock flag, band, coarse and fine search included (model with the logic's algorithm) | at most 20 |  | us |  |  |  | not measured |
| Relock from standby exit to the lock flag, worst over standby lengths (model with the logic's algorithm) | at most 4 |  | us |  |  |  | not measured |
| Stretch: random jitter estimate, 10 kHz to f_ref/2, from simulated sensitivities and device noise (model; an estimate) | at most 3 |  | ps |  |  |  | not measured (stretch) |
| Supply current in standby with codes kept, clocks stopped, the clock tree excluded (transistors) | at most 2 |  | uA |  |  |  | not measured |
| Failed cases of the logic's self-checking bench around the model | at most 0 |  |  |  |  |  | not measured |
| Cases that the logic's bench ran, the calibration that must report failure among them | at least 6 |  |  |  |  |  | not measured |
| Outputs of the logic that are unknown after reset (Icarus) | at most 0 |  |  |  |  |  | not measured |
| Violations left after detailed routing of the logic (stock OpenROAD flow) | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack of the routed logic over the slow and fast corners, 5% derate (OpenROAD) | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed logic over the slow and fast corners, 5% derate (OpenROAD) | at least 0 |  | ns |  |  |  | not measured |
<!-- results:end -->
