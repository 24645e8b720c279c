# Behavioural loop and swap study (design aids)

Two design aids live here: `loop.sp`, the loop on behavioural blocks alone, and `swaps.py`, the same kind of
loop with its blocks put back as transistor leaves one at a time. Neither is a sign-off bench: no row of the
specification reads them.

## loop.sp

`loop.sp` closes the Ordith DLL at 400 MHz on behavioural blocks, to check the loop sizes that
docs/loop-design.md derives: pump current Icp, filter R, C1 and C2, and the line's delay gain Kd. It is a
design aid, not a sign-off bench: nothing in it is a transistor, no row of the specification reads it,
and it is not listed in signoff/ordith.toml. The sign-off figures for the loop come from the
transistor decks and the z-domain model.

### Run

From the project's root, with plain ngspice (no device models are loaded; the deck's `.control` block
sets `num_threads=1`):

    ngspice -b benches/behavioural/loop.sp

It runs three passes of 300 reference cycles each; the whole run took 4 to 5 minutes here.

### What it prints

For each pass, `name = value` lines: `err_c1_ps` (the starting phase error), `mean32_cN_ps` (the
32-cycle running mean of FB minus REF at cycle N), `lock_cycle` (the first cycle from which that mean
stays within +-2 ps), `a_meas` and `fref_over_bw_est` (the per-cycle loop gain read off the settling,
and 2*pi over it), `dj_pp_ps` (peak-to-peak FB minus REF over the last 64 cycles) and `vc_final_v`.

- Pass 1: the chosen filter (R = 1 kohm, C1 = 0.1 pF, C2 = 1.1 pF), starting with FB about 193 ps late.
- Pass 2: the chosen filter, starting with FB about 181 ps early.
- Pass 3: the first-guess filter (R = 2 kohm, C1 = 1 pF, C2 = 100 fF), starting with FB late: it shows
  the ripple that a large R*C1 adds to the returned clock (see docs/loop-design.md, section 5).

The blocks, their delays and the measurement are described in the deck's header.

Its tree delay (853.5 ps) is from an older tree fixture; today's benches/fixtures/tree.spice delays 547.5 ps at
tt (bench blk_tree). `swaps.py` takes the tree's delay from the transistor path in its own run.

## swaps.py (the swap study)

A signoff command bench (`swaps` in signoff/ordith.toml, no row): it writes and runs one ngspice deck a step
with the corner's header and the leaf netlists, and prints what each step gives, so that the change from one
step to the next is what that swap moved. The loop is the IP's at 400 MHz with bench `loop`'s preset codes for
the corner (at tt: band 0, tap 7, fine code K = 16), the same REF driver and the logic's codes through kit
buffers. Blocks still behavioural in a step are B-sources with ideal R and C only. The steps are cumulative:

| step | blocks as transistors |
|---|---|
| S0 | none: ramp stages fitted to the transistor line (below), fixed delays for the input stage, tree mux, output buffer and tree, ideal dither muxes, a clocked 5-bit accumulator, a two-flop detector with a 100 ps reset, a 20 uA pump, R = 1 kohm, C1 = 0.1 pF, C2 = 1.1 pF |
| S1 | ord_pfd |
| S2 | + ord_cp with ord_bias |
| S3 | + ord_lpf |
| S4 | + ord_dsm, ord_dmux2 and the matched path's ord_dmux2 copy |
| S5 | + ord_line (input stage, converter, ten stages, tree mux, matched path), ord_obuf and the replica tree: bench `loop` without ord_bbpd, ord_ahd, ord_div4 and the two ord_ibuf copies that feed ord_bbpd |

S6, the whole ord_core, is bench `loop`; the script does not rerun it.

Before the steps the script fits S0's line in the same run: short decks of ord_line with ord_obuf and the tree
fed back, at fixed VC (five values about the preset's starting VC, then the lock point +-20 mV), give the
REF-to-FB delay against VC, the lock point (FB aligned with REF), the stage delay T0 to the tap and its slope
there, the fixed delays, ord_dmux2's delay from each tap and the matched path's centring. Every step then starts
from the same phase error, FB 180 ps late: a 10 ohm bench clamp holds VC for 8 cycles at the VC that gives that
error on the step's own line, and releases it mid-cycle. Each step runs 120 cycles after the release.

### Run

    signoff sim signoff/ordith.toml swaps --corner tt

(`make swaps`). It keeps at most three ngspice processes at once, each with `set num_threads=1`, one folder a
deck under the run's folder (fit_a0 .. fit_a4, fit_b_lo, fit_b_hi, fit_b_start, s0 .. s5), and writes the wall
time of each deck to timing.txt there and each step's FB minus REF a cycle to sN/errors_ps.txt. At tt the whole
run took 34 minutes with three decks at a time; S4 (the transistor modulator and muxes at the behavioural decks'
5 ps steps) is the longest deck, 32 minutes, and S5 (the transistor line at bench `loop`'s settings) 10 minutes.
tests/test_swaps.py tests its measurements (`python3 -m pytest -q tests/test_swaps.py`).

### What it prints

`fit_*` (the fit: lock VC, stage delay and slope, fixed delays, ord_dmux2 from T0 and T1, the matched path's
centring, the starting VCs, the fit decks' cycle-to-cycle scatter), then for each step `sN_init_err_ps` (the 4
cycles before the release), `sN_hold_err_ps` (the mean of the last 32 cycles), `sN_a` (the per-cycle loop gain
from three 32-cycle running means, ending at cycles 36, 68 and 100), `sN_vc_lock_v` (the mean VC over the last
32 cycles), `sN_dj_pp_ps` (peak-to-peak FB minus REF over the last 32 cycles) and `sN_drift_ps` (the last 32
cycles' mean minus the 32 before). The definitions are in the script's header; the recorded run and what each
swap moved are in docs/loop-design.md, section 10.
