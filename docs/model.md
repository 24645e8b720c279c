# The z-domain model

The sampled model of the loop (model/loop_model.py) makes one update per reference cycle. It takes its figures
from the block decks of bench `model` at the same corner (model/blocks.py, model/bench.py); bench `agree` compares
it with the whole transistor loop on a step in the returned clock's phase (model/agree.py). The loop's design
equations are in the loop design page (docs/loop-design.md); this page gives the model's own.

## State and one cycle

State: VCP (the pump's node, C1), VC (the converter's gate, C2, behind R from VCP), the last four cycles' VC
segments (how VC moved between pulses, for the line's sampling), each with the converter's state at its start
(VXn and VXp: VN and VP in VC's units, below), the modulator's 5-bit accumulator and its
registered carry D, the PFD's pairing of edges, the returned clock's extra delay (a step).

Cycle n, with band b, tap N = 6..10, fine code K, pump code c, the line's delay read at VC[n]:

    s_k    = (1 - m)*T + (k + 1/2)*td - t_land,  k = 0 .. N-1    when stage k of the edge compared now was crossed,
                                                              after the last pulse: m = round(delay/T), the periods
                                                              from that edge's launch to this comparison (the fixed
                                                              path and the line against the period); t_land =
                                                              t_rst/2, the pulse's charge taken at the middle of the
                                                              reset pulse after the edge enters T0 (R taken at T0:
                                                              the dither mux's own delay is left out); s_k above T
                                                              is held at T
    VCl    = mean over k of VX(s_k)                           VC as the stages read it through the converter, from
                                                              the segments: after a pulse VC(s) = M + (VC0 - M)*
                                                              exp(-s/tau); under HOLD the divider's path; a negative
                                                              s reaches a cycle further; VX = (VXn + VXp)/2, each
                                                              a first-order lag of VC (below)
    delay  = t_fix(b) + step + N*td(b, VCl)                   FB - REF before wrapping (t_fix(b): input stage, tap
                                                              mux, output buffer, tree, with band b's line; the
                                                              mean t_fix where t_fix_band is not given)
    err    = delay wrapped into [-T/2, T/2)                   FB - REF at the pins, returned as err_s
    e      = delay - m*T + h*td - D*s*td                      the detector's error F - R: h the matched path's
                                                              half stage (about 0.5), s the dither mux's step
                                                              R(D = 1) - R(D = 0) over td (about 1); td at VX now
                                                              (these stages are crossed just before the comparison)
    Q      = q0(c, VC) + Iup*max(e, 0) - Idn*max(-e, 0)       q0 the pump's charge at zero error (the reset pulse's
                                                              mismatch, charge injection and feedthrough), measured
    Iup,dn = interpolated in c between the measured codes (below)
    VCP   += Q/C1; then through R for one period:
            mean M = (C1*VCP + C2*VC)/C stays, D = VCP - VC decays by exp(-T/tau), tau = R*C1*C2/C
    bbq    = 1 when err - bb_offset, wrapped, is below 0 (ord_bbpd: FB leads)
    harm   = OR over even k = 2 .. M-2 of S_k & !S_(k+2), S_k = 1 when (k*td) mod T lies in [T/2, T), M the
             selected tap rounded down to even (ord_ahd reads T2 .. TM only: HARM = 1 when the span from T0 to
             tap M exceeds one period)
    acc    = (acc + K) mod 32, D = carry (applied to the next cycle's comparison)

The converter's lags. ord_vcvt's outputs VN and VP drive the starving gates of every stage, so they follow VC
with the lag of that load: tau_n*dVXn/dt = VC - VXn and tau_p*dVXp/dt = VC - VXp, in VC's units (VXn = VC when
settled). A stage's falling edge is set by its NMOS starving current and its rising edge by its PMOS one, and an
edge crosses the stages with alternate directions, so the line reads the mean VX = (VXn + VXp)/2. Each segment's
lag is exact: after a pulse, VX(s) = M + (VC0 - M)*tau/(tau - tc)*(exp(-s/tau) - exp(-s/tc)) + (VX0 - M)*
exp(-s/tc) (with tc = tau: (VC0 - M)*(s/tau)*exp(-s/tau)); with VC constant, VX(s) = VC + (VX0 - VC)*exp(-s/tc);
under HOLD (a settling of about 100 ns) the lag is left out. The lags (tau_cvn, tau_cvp, at cv_vc) are taken at
each pulse's VC. In L(z) each exponential exp(-t/x) of the lagged response samples as exp(-s'/x)/(z - exp(-T/x))
(line_response). The lags come from an ac analysis in the line deck's process (below); a set without them (older
sets, tests/cases/params_*.json of the table) reads VC at once.

The pump at several codes. ord_cp's current is (1 + c) units only if its always-on segment equals the switched
ones; the pump deck measures it at codes 1, 8 and 23 (pump_codes), and the model takes each total current Iup(c)
and Idn(c), and q0(c), linear in c between the two nearest measured codes (from the end pair beyond them). A set
with one code scales by (1 + c); a set with the single-code fields only (icp_unit_up, icp_unit_dn, older sets)
takes Icp = (1 + c)*unit and q0 = (Iup - Idn)*t_rst.

HOLD (with EN high) turns the pump off (its enable is EN and not HOLD, ord_core): Q = 0, and the divider pulls
VCP and VC together toward v_mid. The filter deck measures VC under HOLD from VSS and from VDD (hold_t,
hold_vc_vss, hold_vc_vdd); the divider's settling is first order in VC, so from any start v0 the model follows the
waveform of v0's side from the point where it passes v0, interpolating the log of the distance from v_mid between
readings (exact for an exponential) and going on with the last readings' slope beyond them. A set without the
waveforms ties VCP and VC to v_mid at once. At power-up the capacitors are empty: VCP = VC = 0 with the waveforms
(v_mid without them), and the first HOLD settles them as the divider does. EN low is a period of standby; RST_B
low clears the modulator and HARM.

The PFD's pairing m. For a fixed offset both pairings (UP from R to F, or DN from F to R) are stable, so m is
kept from cycle to cycle. After power-up or standby the first R edge precedes every F edge: m starts at 0, and
the first UP pulse lasts the whole delay (from R to the F edge that the same REF edge launched, often more than a
period). From then on m slips by one when e leaves (-(T - t_rst), T - t_rst): an R edge that comes during the
reset pulse is lost. So FB a little early of REF (by less than t_rst) at a restart gives one long UP pulse, then
DN pulses; FB early by more than t_rst keeps the PFD pumping UP, the wrong way, until HOLD or the edges move.

Standby (EN low, REF stopped): VCP and VC share their charge through R and drift together as
dV/dt = -i(V)/C, with i(V) the standby leakage off VC measured at five levels (leak_vc, leak_i: 0.05, 0.25, 0.5,
0.75 and 0.95 of VDD), linear between them and held at the end values beyond; the drift is integrated in 1 mV steps,
each exact for a current linear across it, and stops at a rail or approaches the level where the leakage changes
sign. A set without the curve takes i_leak, read at VDD/2, as a conductance to the rail it drives toward
(i_leak*V/(VDD/2) when positive, i_leak*(VDD - V)/(VDD/2) when negative). On exit, HOLD settles VC from where
the standby left it, so the relock depends on the standby's length as the circuit's does.

## Small-signal figures

At a lock point (b, N, c, VC) with Icp the mean of the up and down currents and kd = -d td/dVC (the tables are
interpolated by a monotone cubic, so kd is continuous), the charge Icp*e lands on C1 and each stage of the edge
compared next reads VC at its own time s_k after the pulse. VC per unit charge read s after each pulse is, with
j = floor(s/T), s' = s - j*T and r = exp(-T/tau),

    G_s(z) = z^j*[1/(C*(z - 1)) - exp(-s'/tau)/(C*(z - r))]      (s = T: 1/(C*(z - 1)) - r/(C*(z - r)))

and

    L(z) = Icp*kd*[sum over k of G_(s_k)(z) + (h - s*K/32)*G_T(z)]

(the matched path's half stage and the dither's step read VC just before the next pulse; with the converter's
lags each G is its lagged form, the mean over the two lags, line_response). With every stage at
s = T this is the whole-cycle form Icp*Kd*[1/(C*(z - 1)) - r/(C*(z - r))], Kd = (N + h - s*K/32)*kd; when R = 0
it is a/(z - 1), a = Icp*Kd/C, whatever the s_k. The line reads VC early (the mean s_k is about 0.3 to 0.4 of
a period at the locks: the edge crosses the line while the pulse's charge is still passing R), so less of the
latest charge has reached VC and the ripple pole's lag weighs more. fref_over_bw is f_ref over the frequency
where |L/(1 + L)| falls to 1/sqrt(2) of its value at zero frequency; pm_deg is 180 deg plus the phase of L where
|L| = 1 (both on the unit circle, 200001 points from 1e-9 to pi rad a sample); loop_latency is the mean s_k over T.

## Bench `model`'s figures

- Block figures (model/blocks.py), each deck loading its blocks as ord_core does (REF and FB each through an
  ord_ibuf copy to ord_bbpd alone, a third copy REFA clocking ord_ahd and ord_div4; the pump enabled by a kit
  and2b_1 as EN and not HOLD, making its own cascode gates):
  - td: ord_line at VC = 0.5, 0.6, 0.7, 0.9, 1.0, 1.1, 1.2, 1.3 V for each band, (t(T10) - t(T0))/10 on one REF edge from the
    operating point, each run stopped at T10's edge. The converter's current is about linear in VC and
    td = t0 + Q/I, so each band's t0 is fitted (1/(td - t0) linear in VC, least squares on td) and 1/(td - t0)
    interpolated by the model's monotone cubic onto the 0.1 V grid (exact at the measured points). Accuracy: see
    "The short sets against the full grid" below.
  - the converter's lags tau_cvn and tau_cvp at VC = 0.5, 0.9 and 1.3 V: in the same ngspice process after the
    transients, band 0, REF low, an ac analysis of VN/VC and VP/VC at 10 kHz, 5.005 MHz and 10 MHz; each lag is
    the first-order one with the phase that the ratio H(5 MHz)/H(10 kHz) has (tau = tan(-phase)/(2 pi f)), near
    the loop's bandwidth (blocks.converter_figures; a trial at tt and 0.7755 V gave VN 2.9 to 3.4 ns and VP 6.3 to
    7.9 ns by the same rule from 1 to 20 MHz). Printed as tau_cvn_<mV>mv_ns and tau_cvp_<mV>mv_ns.
  - at 0.9 V and the bench's frequency, the 4th and 5th REF edges (ord_tmux5 passes the selected tap from the
    third; D rises 0.3 of a period after the 4th, while T0 and T1 are high, so that ord_dmux2 takes it for the
    5th): t_fix = FB - REF - 8*td, the half stage and the dither step (means over the bands whose line carries
    every edge at that frequency; band 3 at ss loses pulses at 400 MHz, its stages being 810 ps; mid_bands_lost
    counts the bands left out);
  - the pump at codes 1, 8 and 23 and VC = 0.5, 0.9, 1.3 V (nine runs in one ngspice process; a parabola
    through the three VC puts each figure on the grid: the pump mirrors the line's current, about linear in VC),
    from the charge a cycle at detector offsets 0 and +-400 ps, output held at VC, REF at 400 MHz whatever the
    bench's frequency (mirror ratios and the PFD's own reset pulse): the unit currents (Iup = (q_up - q0)/400 ps,
    Idn = (q0 - q_dn)/400 ps, over 1 + c) and q0, the charge at offset 0 (icp_up_codes, icp_dn_codes, q0_codes;
    code 8's unit currents also fill icp_unit_up and icp_unit_dn); t_rst the mean UP and DN width at offset 0;
  - C1, R and C2 solved from an AC run with 1 A into VCP at seven frequencies (R and the split of C1 and C2
    read only where |VC/VCP| is below 0.995, taken where it is nearest 1/sqrt(2)); v_mid the HOLD level; i_leak with
    EN low at VDD/2 and the leakage curve at 0.05, 0.25, 0.5, 0.75 and 0.95 of VDD (operating points, VC held by a
    source, filter, pump and converter all with EN low); VC under HOLD from VSS and from VDD, read at 23 times from
    0 to 2 us (a transient of two more copies of the filter with their loads, HOLD and EN high, VCP and VC held at
    the rail for the operating point, .ic), printed as hold_settle_vss_ns and hold_settle_vdd_ns (to within 1 mV
    of v_mid); bb_offset where ord_bbpd's Q flips over FB - REF in 1 ps steps (after a 10 ps sweep).
  - t_fix_band, t_fix of each band's line, when the line's mid-VC runs give it (else the model uses t_fix, the
    mean over the bands, for every band).
  With the environment variable MODEL_FULL_GRID=1 the line and the pump are measured at every 0.1 V point (the
  line on a second REF edge 10 ns after the first, td_edge_diff_ps printing the largest change between the two):
  the reference the short sets are checked against.
- fref_over_bw, pm_deg and loop_latency at the lock point that the logic's cold lock leaves
  (benches/logic/cosim.py).
- dj_pp_ps (200 MHz): for each of the 32 fine codes, the model from the lock point, 1200 cycles to settle, then
  the peak to peak of err over 320 cycles; the worst code.
- cold_lock_us and relock_us (200 MHz): from the logic's cosim (the RTL in Icarus around this model). The
  standby leaves VC where the leakage curve drifts it, and the exit's HOLD settles it from there, so relock_1us_us,
  relock_100us_us and relock_10000us_us may differ. With the logic's WAKE_HOLD of 48 logic cycles (0.96 us at
  200 MHz) against 250 to 330 ns for the divider to bring VC within 1 mV from a rail (bench model's filter deck,
  tt and ss, 2026-12-19), HOLD leaves the same VC after every length; the spread seen (1.72, 2.10 and 1.72 us at
  ss, 200 MHz, bench model of 2026-12-19) comes from the state each standby is entered in (the cases run one
  after another: K and the modulator's phase), which sets how soon VERIFY sees BBQ change.
- reach_ps and reach_min_ps (both frequencies): the largest and least extra delay of the returned clock, added
  after the replica tree (t_fix and t_fix_band of the set raised by it), with which the logic's cold calibration
  (case cold_lock of the logic's cosim, rtl/ord_ctrl.sv in Icarus around the model) still reaches LOCK. Each side
  is found in two steps. First model/gen_table.py's coarse-search rule and lock VC on the model, stepped by 10 ps
  from 0 up to a period less 10 ps (above) or to the fixed path's vanishing (below), give every point where the
  rule stops locking. Then at most six cosim runs a side, each on the set shifted by the extra delay: the rule's
  failing points are tried in order, and the first that the cosim also fails at ends the search (a failure of the
  rule alone, where the logic's restarts still find a lock, is passed over); the rule's last lock before it is
  tried, and the interval between the largest delay that locked and the least that did not is bisected to 10 ps.
  A side where the rule never stops locking is tried at its limit and, locking there, is bounded by it
  (reach_bounded counts such sides). reach_res_ps is the coarser side's remaining interval, reach_cosim_runs the
  runs made (about 3.5 s of CPU each at 200 MHz). The cosim is trusted at the points it ran, the rule between
  them. Bench model, 200 MHz, 2026-12-19, schematic netlists: +3250 and -740 ps at tt (4 cosim runs, 17 s of CPU);
  +2660 and -1430 ps at ss (3 runs; the negative side bounded by the fixed path); at ff the first form of the
  search (the rule's first failure and four runs past it) stopped the bench, as the rule fails at +480 ps alone,
  where the logic locks, and this form on the same run's figures gives +3690 and -300 ps (5 runs, 27 s). At
  400 MHz: +770 and -1000 ps (bounded) at tt (bench model, 3 runs), +180 and -1400 ps (bounded) at ss (on bench
  model's ss 400 MHz block figures, the model run by a private script after that run stopped in its printout).

## The figures' set (Params, model/loop_model.py)

Bench `model` writes the set to params.json in its run folder; model/gen_table.py, the logic's bench and bench
`agree` read it. Fields added to the first interface are optional in a JSON set (an empty list: not measured, and
the model falls back as said above):

| field | meaning |
|---|---|
| pump_codes | the pump codes measured (bench `model`: [1, 8, 23]) |
| icp_up_codes, icp_dn_codes | [code][VC on vc_grid]: the source and sink current per code unit, A (total = (1 + c)*unit at that code) |
| q0_codes | [code][VC on vc_grid]: the pump's charge a cycle at zero detector error, C, positive raises VC |
| leak_vc, leak_i | the standby leakage off VC (A, positive discharges) at these levels (V) |
| hold_t, hold_vc_vss, hold_vc_vdd | VC under HOLD from VSS and from VDD at the times hold_t (s, from 0) |
| t_fix_band | t_fix of each band's line, s (null for a band not read) |
| dither_step | R(D = 1) - R(D = 0) as a share of td |

corner is the corner's name as the configuration gives it (any name); i_leak is the leakage at VDD/2.

## Bench `agree`

The whole transistor loop (bench `loop`'s frame, the replica tree's kit clkbuf_16 cells with their fingers merged as
in bench loop) with a step of the returned clock's phase by a fixture that stands for the tree's delay changing (a
bench part, not a circuit of the IP): the tree's output FBT drives a chain of copies of the tree's own leaf cell,
the kit's clkbuf_16 (merged as the tree's; one at tt and ss, two at ff: the count nearest 100 ps), all through, so
that FB's edge is the same from the chain as from the tree, and two ideal switches
(ngspice's S element, 1 ohm on, 1 Tohm off, each on a control source of its own) put the FB pin on FBT and then, in
the step's cycle while both are high, on the chain's end (the one turns on 20 ps before the other turns off). FB
moves later by the chain; the chain's input loads the tree alike before and after, and the switches add no delay
(1 ohm into the FB pin's few fF), so before the step the returned clock is the tree alone and nothing but the step
enters the loop. REF reaches its pin from its driver directly. (The bench's first fixture, two kit delay paths into
a kit mux with a copy of the same cells in front of REF, left the long path and the mux in the loop: docs/failures.md.)
(A chain of kit buf_1 drove the FB pin with a slower edge than the tree's, which moved the input stages' delay and
with it the level after the step: docs/failures.md.)

The merged tree leaves the figures as they were: two 24-cycle copies of the deck of bench agree's tt run (commit
59d91ca: band 0, tap 9, K = 8, pump code 9, VC 0.708 V at the start, two buf_1, the step at cycle 14), the one with
the merged clkbuf_16 and the other with the kit's own cells (agree.deck_text, merged=False), run in ngspice outside
signoff on that run's header and netlist files (2026-12-20), gave FB - REF within 0.05 ps of each other on every
one of 23 cycles, the step 138.841 against 138.839 ps, the base -3.531 against -3.532 ps and the tree's own shift
-2.80 ps in both, with 18,459 against 18,460 iterations, in 224.4 against 255.2 CPU-s (12% less).

- Codes: the pair and pump code of the logic's coarse search for the returned clock before the step, the tree alone
  (model/gen_table.py's rule on the model), and the fine code that the logic's SAR leaves there (rtl/ord_ctrl.sv's
  fine search and its counts, worked on the model), rounded to a multiple of 4 so that the modulator's pattern is at
  most 8 cycles.
- Start: VCP = VC at the model's lock VC for those codes (bench `loop`'s frame decides the first cycles: HOLD,
  RST_B). The start's pulses still move the filter (+0.36 V on VCP over cycles 1 to 4 in a run at tt with HOLD low
  from the start), so the model runs from the transistors' own VCP and VC at REF's edge of cycle 12 (the
  detector's pairing of a running loop), and neither carries a start kick of its own from there.
- Locks: the model's locks at five extra FB delays from 0 to the chain's (its trial figure) must lie inside the
  measured control range, else the bench stops before its transistor run.
- Step: t(FB) - t(TREE) from the IP's TREE pin, its change across the switching (the chain, and the tree's own change
  as the FB pin's load moves from FBT to the chain's end), measured in the run and given to the model as the step;
  the base, t(FB) - t(TREE) before the step less the model's tree delay t_tree (bench model's line deck, where the
  tree drives the FB pin alone), is given to the model too and must be within 20 ps (about a ps: the chain's input).
  The bench also prints FB - FBT before and after (the switch, the chain) and the tree's own change.
- Fit: each response from cycle 12 as B + A*(1 - a)^n + (C*(1 - a)^(n - n1) + D) after the step (seen from cycle
  n1), one gain; D is the static level's change as the lock moves (the pump's offset follows VC). The level B and
  the pre-step decay A*(1 - a)^n are taken off each.
- step_err_pct: the largest difference of the two, averaged over each period of the modulator's pattern (a running
  mean), over three time constants at the smaller fitted gain after the step, as % of the step. A run too short for
  that window fails; the run is sized from the least of the model's gains at the five locks (with 30% margin) and is
  at most 260 reference cycles (about 246 at ss, 139 at tt, 123 at ff on the figures of tests/cases).
- The bench prints cpu_s, the CPU seconds of every process it ran (its block decks and the loop deck), and cycles.

Runs on the switched fixture (signoff sim, agree, 400 MHz, 2026-12-20, schematic netlists; docs/failures.md):

| Corner | Commit | Chain | Step ps | Base ps | Tree's shift ps | Cycles | a_tr | a_model | step_err_pct | CPU min |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 054165a | one buf_1 | +82.7 | -3.2 | -2.9 | 132 | 0.0471 | 0.0441 | 26.30 | 21.9 |
| tt | 59d91ca | two buf_1 | +138.6 | -3.2 | -2.5 | 139 | 0.0485 | 0.0436 | 14.88 | 26.0 |
| ss | 59d91ca | one buf_1 | +106.1 | -2.6 | -3.3 | 246 | 0.0349 | 0.0306 | 64.49 | 35.2 |
| ff | 054165a | two buf_1 | +109.4 | -0.3 | -2.0 | 126 | 0.0465 | 0.0470 | 10.85 | 27.8 |

On the chain of the tree's own clkbuf_16, the cells and table of the step "The line fast enough to draw" (signoff
sim, agree, 400 MHz, 2026-12-20, schematic netlists, commit 1c34dda):

| Corner | Chain | Step ps | Base ps | Tree's shift ps | Cycles | a_tr | a_model | level tr / model ps | step_err_pct | CPU min |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | one clkbuf_16 | +80.1 | -2.2 | -5.1 | 141 | 0.0461 | 0.0413 | +5.4 / -4.4 | 10.44 | 19.7 |
| ss | one clkbuf_16 | +116.7 | +1.5 | -7.3 | 245 | 0.0330 | 0.0299 | -36.1 / +15.6 | 44.30 | 27.5 |
| ff | one clkbuf_16 | +58.1 | -2.7 | -4.8 | 114 | 0.0539 | 0.0471 | -3.6 / -14.3 | 15.48 | 22.2 |

(ff takes two copies since, for a step nearer 100 ps; the CI run gives its figure: README.) The runs on buf_1
chains, the former cells:

(CPU min: the bench's cpu_s, its block decks included.) The
gains agree within 14% at every corner; the levels after the step do not (the fitted level change: -28.0, -22.9,
-50.4 and -15.7 ps for the transistors against -7.5, -7.2, +16.4 and -4.9 ps for the model), and at ss the
transistors' VC went on to 1.20 V, where the model's lock for that step lies at about 1.13 V. Met at ff only.

Earlier runs on the first fixture (2026-12-19, schematic netlists): two runs at tt stopped in the fit (the start's
kick; docs/failures.md); a private run of that deck on the second run's tt block figures gave step_err_pct 68.1,
a_tr 0.128 against a_model 0.080, a step of -109.3 ps, 89 cycles; at ss the fixture did not fit the line's range;
at ff the bench ran over its 75 minutes, and a private run of that deck on its ff block figures gave 85.6 (a_tr
0.056 against a_model 0.060, step -85.3 ps, 100 cycles).

The model against itself with the pump's current scaled, both from one state 10 mV off lock, the bench's step,
fit and window (tests/test_agree.py; model, the figures of tests/cases/params_tt.json and params_ff.json,
2026-12-19): at tt (band 0, tap 8, pump code 17) 1.5 times read 20.2% at K = 12, 22.0% at K = 16 and 23.0% at
K = 24, twice 35.2 to 40.4%; at ff (band 1, tap 8, pump code 5, a about 0.06) 1.5 times read 17.6 to 18.4% and
twice 30.1 to 31.9%. At K = 23 (a 32-cycle pattern) twice read only 19.7% at tt, hence the rounded code. A
response of first order alone differs by at most 14.8% of the step at a gain ratio of 1.5 (25% at 2), so the
limit of 20% catches a gain off by 1.5 only through the loop's higher-order part, and not at every corner. With the
switched fixture (the same test, the figures of tests/cases/params_tt.json with the converter's lags, 2026-12-20:
the logic's pair for the tree alone, band 0, tap 9, pump code 9, base 0, a step of +108 ps) 1.5 times read 20.3% at
K = 8, 21.1% at K = 16 and 22.8% at K = 24, twice 35.9 to 40.5%.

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
converter and its starved cells alone, at 400 MHz whatever the bench's frequency: nine runs (three codes at three
VC), 5.5 minutes in all at tt on a machine shared with seven other simulations (bench model, tt, 200 MHz,
2026-12-19; three minutes of it for the six runs at codes 1 and 23); the filter deck adds five operating points and
a 2 us transient of two filter copies (the whole filter deck 73 s in the same run, the kit's loading included).

Devices: each MOSFET costs a model evaluation at every Newton iteration whatever its m, so two decks carry their
identical parallel devices as one with m. The line decks' replica tree is the fixture on the kit's clkbuf_16 with
its parallel fingers merged (benches/loop.py's tree_text, as bench loop has it: 240 devices as 24, the same
transistors on the same nodes). The pump deck's twelve ord_dcell (ord_line's ten stages, its dummy eleventh and the
matched path's dummy, all with the input low, band 0 and EN high, each output on a net of its own with nothing on
it) are one instance with m = 12: ngspice's m on a subcircuit multiplies every device inside it, and in a trial deck
outside the bench (tt, 2026-12-20) twelve instances and one with m = 12, side by side on the same VN, VP and a
switching input, drew the same charge from VDD and from VN to six digits over an 8 ns transient (largest difference
of their supply currents 0.5 pA against a peak of 1.4 mA). Against the same bench before both changes (signoff sim,
model, tt, 400 MHz, 2026-12-20, schematic netlists; commit 281b85a run twice, 681fe73 once, one after the other on a
machine shared with other sessions): every block figure printed the same to its last digit in all three runs, and
every model figure in the two that reached the model (f_ref/BW 89.562, PM 74.121 deg, reach_ps 700, reach_min_ps
-1020; the first run of 281b85a stopped at the logic's co-simulation, cocotb not yet installed on the machine). The
pump deck took 73.5 CPU-s against 184.3 and 159.1; the line deck 287.6 against 339.2 and 272.2, inside that deck's
own spread between the two runs of one commit, so the line deck of the second 281b85a run and that of the 681fe73
run, each with its own nodeset, were rerun in ngspice outside signoff, both at once on the same machine: 246.3 CPU-s
against 310.7, 21% less. The block decks in all: 463.0 CPU-s against 653.1 and 534.3; the bench's cpu_s 471.1
against 541.1.

Operating points: each block deck starts its operating points from a nodeset of its own circuit, made in the same
run (model/bench.py, run_block_deck): a short ngspice run of the deck's circuit at the deck's first condition (the
first run's alters), `op` only, writes every node voltage, and the deck includes them as `.nodeset` lines (the BSIM4
instances' inner nodes left out). For the line deck a settling run comes first: REF gets six edges at 400 MHz with D
low (ord_tmux5 steps to SEL's code, in two edges at tt; ord_dmux2 takes D; ord_pfd resets), and its node voltages at
the end, put within the rails, start that operating point. So every line run starts with the latches as a running
line holds them between edges; with every tap low they are bistable, and from ngspice's default start they took a
state of their own in each run. From the default start direct Newton failed at -40 C on every operating point of the
line, pump, filter and bang-bang decks at ff, each then costing about 2,400 iterations of gmin stepping; from the
nodeset the line's converge in a few, the pump's at other VC and codes after brief dynamic gmin stepping (the line's
settling run costs 57 CPU-s at tt and 152 at ff, bench model at 400 MHz, 2026-12-20, schematic netlists). The short
runs' CPU seconds are printed as cpu_DECK_settle_s and cpu_DECK_nodeset_s, and the operating points that still fell
back to gmin stepping as gmin_ops_DECK. Figures are in "Design failures", section "Range and gain at every corner",
in its entry on the block decks' operating points.
