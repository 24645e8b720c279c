# The z-domain model

The sampled model of the loop (model/loop_model.py) makes one update per reference cycle. It takes its figures
from the block decks of bench `model` at the same corner (model/blocks.py, model/bench.py); bench `agree` compares
it with the whole transistor loop on a step in the returned clock's phase (model/agree.py). The loop's design
equations are in the loop design page (docs/loop-design.md); this page gives the model's own.

## State and one cycle

State: VCP (the pump's node, C1), VC (the converter's gate, C2, behind R from VCP), the modulator's 5-bit
accumulator and its registered carry D, the PFD's pairing of edges, the returned clock's extra delay (a step).

Cycle n, with band b, tap N = 6..10, fine code K, pump code c, the line's delay read at VC[n]:

    delay  = t_fix + step + N*td(b, VC)                       FB - REF before wrapping (t_fix: input stage, tap
                                                              mux, output buffer, tree)
    err    = delay wrapped into [-T/2, T/2)                   FB - REF at the pins, returned as err_s
    e      = delay - m*T + h*td - D*s*td                      the detector's error F - R: h the matched path's
                                                              half stage (about 0.5), s the dither mux's step
                                                              R(D = 1) - R(D = 0) over td (about 1)
    Q      = Iup*(max(e, 0) + t_rst) - Idn*(max(-e, 0) + t_rst),   Iup,dn = (1 + c)*unit_up,dn(VC)
    VCP   += Q/C1; then through R for one period:
            mean M = (C1*VCP + C2*VC)/C stays, D = VCP - VC decays by exp(-T/tau), tau = R*C1*C2/C
    bbq    = 1 when err - bb_offset, wrapped, is below 0 (ord_bbpd: FB leads)
    harm   = OR over even k = 2 .. M-2 of S_k & !S_(k+2), S_k = 1 when (k*td) mod T lies in [T/2, T), M the
             selected tap rounded down to even (ord_ahd reads T2 .. TM only: HARM = 1 when the span from T0 to
             tap M exceeds one period)
    acc    = (acc + K) mod 32, D = carry (applied to the next cycle's comparison)

HOLD ties VCP and VC to v_mid (the pump is off while HOLD is high: its enable is EN and not HOLD, ord_core); EN
low is a period of standby; RST_B low clears the modulator and HARM.

The PFD's pairing m. For a fixed offset both pairings (UP from R to F, or DN from F to R) are stable, so m is
kept from cycle to cycle. After power-up or standby the first R edge precedes every F edge: m starts at 0, and
the first UP pulse lasts the whole delay (from R to the F edge that the same REF edge launched, often more than a
period). From then on m slips by one when e leaves (-(T - t_rst), T - t_rst): an R edge that comes during the
reset pulse is lost. So FB a little early of REF (by less than t_rst) at a restart gives one long UP pulse, then
DN pulses; FB early by more than t_rst keeps the PFD pumping UP, the wrong way, until HOLD or the edges move.

Standby (EN low, REF stopped): VCP and VC share their charge through R and leak by a conductance i_leak/v_mid
to VSS (or |i_leak|/(vdd - v_mid) to VDD when i_leak is negative), i_leak measured at VDD/2: the nodes approach
a rail and never pass it.

## Small-signal figures

At a lock point (b, N, c, VC) with Icp the mean of the up and down currents and kd = -d td/dVC (the tables are
interpolated by a monotone cubic, so kd is continuous), the charge Icp*e lands on C1, and the next cycle's error
moves by -Kd*dVC with Kd = (N + h - s*K/32)*kd:

    L(z) = Icp*Kd*[1/(C*(z - 1)) - r/(C*(z - r))],   r = exp(-T/tau)

which is a/(z - 1), a = Icp*Kd/C, when R = 0. fref_over_bw is f_ref over the frequency where
|L/(1 + L)| falls to 1/sqrt(2) of its value at zero frequency; pm_deg is 180 deg plus the phase of L where
|L| = 1 (both on the unit circle, 200001 points from 1e-9 to pi rad a sample).

## Bench `model`'s figures

- Block figures (model/blocks.py), each deck loading its blocks as ord_core does (REF and FB each through an
  ord_ibuf copy to ord_bbpd alone, a third copy REFA clocking ord_ahd and ord_div4; the pump enabled by a kit
  and2b_1 as EN and not HOLD, making its own cascode gates):
  - td: ord_line at VC = 0.5, 0.6, 0.7, 0.9, 1.0, 1.1, 1.2, 1.3 V for each band, (t(T10) - t(T0))/10 on one REF edge from the
    operating point, each run stopped at T10's edge. The converter's current is about linear in VC and
    td = t0 + Q/I, so each band's t0 is fitted (1/(td - t0) linear in VC, least squares on td) and 1/(td - t0)
    interpolated by the model's monotone cubic onto the 0.1 V grid (exact at the measured points). Accuracy: see
    "The short sets against the full grid" below.
  - at 0.9 V and the bench's frequency, the 4th and 5th REF edges (ord_tmux5 passes the selected tap from the
    third; D rises 0.3 of a period after the 4th, while T0 and T1 are high, so that ord_dmux2 takes it for the
    5th): t_fix = FB - REF - 8*td, the half stage and the dither step (means over the bands whose line carries
    every edge at that frequency; band 3 at ss loses pulses at 400 MHz, its stages being 810 ps; mid_bands_lost
    counts the bands left out);
  - the pump's unit currents at VC = 0.5, 0.9, 1.3 V (a parabola through the three puts them on the grid: the
    pump mirrors the line's current, about linear in VC) from the charge a cycle at detector offsets 0 and
    +-400 ps, pump code 8, output held at VC, REF at 400 MHz whatever the bench's frequency (mirror ratios and
    the PFD's own reset pulse); t_rst the mean UP and DN width at offset 0;
  - C1, R and C2 solved from an AC run with 1 A into VCP at seven frequencies (R and the split of C1 and C2
    read only where |VC/VCP| is below 0.995, taken where it is nearest 1/sqrt(2)); v_mid the HOLD level; i_leak with
    EN low; bb_offset where ord_bbpd's Q flips over FB - REF in 1 ps steps (after a 10 ps sweep).
  With the environment variable MODEL_FULL_GRID=1 the line and the pump are measured at every 0.1 V point (the
  line on a second REF edge 10 ns after the first, td_edge_diff_ps printing the largest change between the two):
  the reference the short sets are checked against.
- fref_over_bw and pm_deg at the lock point that the logic's cold lock leaves (benches/logic/cosim.py).
- dj_pp_ps (200 MHz): for each of the 32 fine codes, the model from the lock point, 1200 cycles to settle, then
  the peak to peak of err over 320 cycles; the worst code.
- cold_lock_us and relock_us (200 MHz): from the logic's cosim (the RTL in Icarus around this model).

## Bench `agree`

The whole transistor loop (bench `loop`'s frame and preset codes) from VCP = VC at the model's lock VC, a step
of the returned clock's phase after 60 cycles by a kit mux2_1 between two kit buffer paths after the tree (its
size measured in the same run), and as many cycles after it as three of the model's time constants (1/a)
need. The model is run the same way (the same start, the measured base delay and step). FB - REF is averaged over
each period of the modulator's pattern (32/gcd(K, 32) cycles); step_err_pct is the largest difference after the
step, less the mean difference over the 8 cycles before it, as % of the step. a_tr and a_model are fitted to each
response after the step as A*(1 - a)^n + B.

## The short sets against the full grid

One run of bench `model` at tt, 400 MHz, with MODEL_FULL_GRID=1 (the line at all nine points of the 0.1 V grid,
two REF edges 10 ns apart in each run) against the short sets, the other figures held equal:

- td from the eight points (0.8 V left out and interpolated) is within 1.7 ps of the measured nine on the first
  edge; the loop gain at the tt 400 MHz lock point of that day's logic run (band 1, tap 7, K 22, pump code 5,
  VC 1.0165 V) is the same, a = 0.0342.
- With five points (0.5, 0.7, 0.9, 1.1, 1.3 V) the table was 44 ps off at 0.6 V (band 3) and a 0.0332 (3% low);
  the current is not linear near the converter's threshold, so 0.6 V is measured.
- The first edge against the second (a line already running at 100 MHz): within 1.3 ps from 0.9 to 1.3 V, up to
  14.6 ps at 0.5 V on band 2 (there the line's delay, about 9.3 ns, nears the 10 ns spacing and the first edge's
  fall is still in the line); a from the second edge's table is 0.0356, 4% above the first edge's. That is the
  figures' own uncertainty: sub-picosecond changes of td shift the slope kd by a few per cent.
- The pump's unit currents come from three VC points (0.5, 0.9, 1.3 V) through a parabola; ord_cp's block deck
  gives the pump current about linear in VC (c = 0: 2.14, 8.99, 16.4 uA at those three points, tt).

Run time: the line deck of eight points runs each condition from the operating point to T10's edge and stops
there (about 3 minutes for 32 runs on a machine shared with five other simulations); the mid-VC runs read the
fourth and fifth REF edges with a largest step of a period over 100; the pump deck takes VN and VP from the line's
converter and its starved cells alone, at 400 MHz whatever the bench's frequency.
