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
tt (bench blk_tree).

## The swap study (removed)

The swap study (benches/behavioural/swaps.py, bench `swaps`) put the transistor leaves back into this loop one at a
time; its record is docs/loop-design.md, section 10. It fitted a loop with a fixed 20 uA pump and a filter of one
node. When the pump came to mirror the line's current with a code from the logic and the filter got its ripple
pole behind R, neither fitted the script's steps, and it was removed; it stays in the history at commit a730df4,
where it runs on the cells of that time.
