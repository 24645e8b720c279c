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

Built: every analog leaf as a first-cut transistor schematic (13 blocks of the specification, plus ord_ibuf, the
line's input stage, and ord_hcell, the matched path's half stage), each with a block deck; the hand-written levels
ord_line and ord_core; the replica clock tree fixture; a behavioural loop (a design aid, not a sign-off bench); the
line bench and the closed-loop bench on transistors. The logic's outputs (band, tap select, fine code, HOLD, EN)
are static codes in the loop bench, driven through kit buffers as the logic's registers would drive them.

Not built yet, each listed in signoff/pending: the logic ord_ctrl and its benches (cocotb, Icarus reset, OpenROAD
flow), the sampled z-domain model and its benches, the static phase error bench with mismatch and trim, the standby
bench, the drawn line and its extraction, the IP level `ordith` (it waits for the logic), and the four planted faults.

Plots (both from the schematic netlists, typical corner): docs/plots/lock.png, the lock transient of bench `loop`
(`signoff sim signoff/ordith.toml loop --corner tt`, drawn by docs/plots/lock.py from that run's errors_ps.txt), and
docs/plots/tuning.png, the line's stage delay against VC for each band (benches/tuning.sp, drawn by
docs/plots/tuning.py).

## Results

<!-- results:begin -->
No run yet.
<!-- results:end -->
