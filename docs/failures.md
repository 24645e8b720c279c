# Design failures

Each design failure met while building Ordith: what failed, its cause, its fix. Figures are from the block decks
(`signoff sim signoff/ordith.toml blk_CELL --corner C`, schematic netlists) unless another run is named.

## Loop and filter
- **The first filter put an 8 ps kick on every cycle.** With R = 2 kohm, C1 = 1 pF, C2 = 100 fF, the behavioural loop
  (benches/behavioural/loop.sp) showed 24.5 ps of ripple peak to peak and a 3.0 ps static offset. Cause: R's step,
  about Kd x Icp x R x (C1/C)^2, lands on the edge in flight. Fix: the capacitance moved to C2 (R = 1 kohm,
  C1 = 0.1 pF, C2 = 1.1 pF): 5.5 ps of ripple, lock in 105 to 110 cycles (docs/loop-design.md).
- **The transistor loop settles faster than the design's 5% a cycle, and ss barely moves.** From its preset start the
  loop bench at tt falls from 174 ps to within a few ps in about 25 cycles; ord_bias starts up in the same 110 to
  140 ns (its block deck), so part of that is start-up and not the loop's small-signal gain. At ss (band 0, tap 6)
  the lock VC lies near the band's fast end, where the tuning curve is flat: the error fell from 411 ps to about
  50 ps and was still falling at the end of the run (hold_err_ps 123.9 ps, lock_every_corner missed). Cause: the
  line's delay gain differs by an order of magnitude across its curve (docs/plots/tuning.png). Not fixed yet: the
  pump current or the band must follow the delay gain (the bandwidth row's work, with the model), and at ss the
  fixed path leaves the line too little delay to sit mid-band.
- **The first replica tree was too slow for the line.** A tree of a 1 mm x 1 mm cluster (1024 flops, met2)
  delayed 853.5 ps at tt and 1170.1 ps at ss (bench blk_tree): the 400 MHz lock would have needed tap 6 at under
  200 ps at tt. Fix: the fixture stands for a 0.25 mm x 0.25 mm cluster of 128 flops on met3 (547.5 ps at tt,
  791.4 ps at ss, 407.7 ps at ff). Even six clkbuf_16 with almost no load take 712.8 ps at ss, so at ss the line
  has only about 1 ns for six stages (see signoff/pending, lock_every_corner).
- **The behavioural detector stuck in reset**: its internal time constant was 2 ns, not 2 ps (0.5 mA into 1 pF).
  Fix: 0.5 mS into 1 fF.
- **The behavioural loop was slow and inexact**: with transmission-line delays 100 cycles took over 9.5 minutes
  (fix: ramp-based delays, about 30 s); the default reltol of 1e-3 put the edges 7 ps off over the path (fix:
  reltol 1e-5, 193.6 ps against 193.5 ps expected).
- **The whole-IP transient is costly**: about 10 s of ngspice a reference cycle at tt and 17 s at ff in the first
  clean-clone CI run (about 1,900 BSIM4 devices, some 80 to 100 time points a cycle; ord_tmux5 held 499 transistors
  and ord_dsm 298), so the ff run alone took 37 minutes and CI 36 min 46 s. KLU had cut the time by a third
  against SPARSE, and the cycles had been cut by count (56 to settle, 64 held, 8 after the step, from 120/64/160).
  Fixes: ord_tmux5 and ord_dsm of their own devices (228 and 189 transistors, above); the REF step left the bench
  (the step response is bench agree's); and a largest time step of T/150 in place of T/50. ngspice's rusage on the
  first 16 cycles at ff: 20,576 Newton iterations on 2,148 time points with 415 rejected at T/50, against 14,993 on
  2,840 with 70 rejected at T/150 (121 s of analysis against 190 s): at T/50 the step grew past the next edge
  between edges and was rejected there. At tt T/150 cost 13% more than T/50 and T/100 16% less; T/150 was kept
  for ff, the run that sets CI's time. In the clean-clone CI run at e637a23 the 122-cycle bench took 993 s at
  ff, 772 s at ss and 838 s at tt, and CI 16 min 38 s.
- **The loop bench's time step puts several ps of scatter on each returned edge and reads delays long.** At bench
  `loop`'s settings (KLU, default reltol, a largest step of T/50), the swap study's fit decks (ord_line, ord_obuf
  and the tree at a fixed VC) gave REF-to-FB delays that spread by 11 to 27 ps over six consecutive cycles; at
  VC = 0.7945 V the path read 2499.8 ps against 2453.6 ps (0.5 ps of spread) at reltol = 1e-4 with a 5 ps largest
  step, each fixed delay 2 to 12% long. Cause: too few time points on each edge. Effect: the per-cycle scatter in
  the lock plot and the swap study's S5 ripple (27 ps, against 2.4 ps of dither in S4) are this scatter, not the
  loop's. Not fixed yet: the finer step costs about twice the time (a fit deck 252 s against 120 s), and the
  dither-jitter and model-agreement figures will need it.
- **The loop bench's preset start at tt is not FB late at the preset VC.** Held at VC = 0.80 V the transistor path
  has FB 23 ps early (swap study's fit: REF to FB 2476.8 ps, lock at 0.796 V); the 174 ps starting error that the
  loop bench reports over cycles 2 to 5 comes from its first cycles, while ord_bias starts up and the detector
  pumps before the first FB edge has come round. Not fixed yet: the bench still checks that the error it starts
  from is 150 ps or more, and its text says where the error comes from; the swap study holds VC for 8 cycles at
  the VC that gives 180 ps (0.758 V) and then releases it.
- **At T/150 the loop bench at tt started only 140 ps from lock** (from VC = 0.80 V, against 174 ps at T/50): the
  finer step reads the path's delays shorter (above), so FB starts less late. Fix: the tt preset starts from
  VC = 0.78 V: 234 ps, and hold_err_ps -11.6 ps (clean-clone CI run at e637a23).
- **A line at fixed VC settles over its first few cycles**: the swap study's first fit read REF edges 3 to 5, 10 to
  30 ps short at low VC, so its S5 started at 188 ps instead of 180 ps. Fix: the fit reads edges 7 to 12.
- **The dither muxes do not centre on ideal edges**: on equal 50 ps input edges ord_dmux2's copy (FI on both
  inputs) passes 7.9 ps faster than ord_dmux2 does from T0, and its T1 path is 4.5 ps slower than its T0 path, so
  the hold error moves +9 ps (swap study, S4). In ord_line the real edges and the copies' context bring the
  matched path to +2.8 ps (S5): nothing to fix in the IP, but a mux deck with ideal drivers will not show the
  line's centring.
- **The swap study's dither step is its slowest**: the S4 deck (ord_dsm and the muxes with the behavioural line, at
  reltol 1e-5 and 5 ps steps) costs about 14 s a cycle, 32 minutes for 128 cycles, against about 4.5 s a cycle for
  S5, the transistor loop at bench `loop`'s settings.

## Bias and pump
- **The start-up circuit stayed on at ff**: its sense node sat at 1.78 V while the bias ran, and Icp was 8.8 uA.
  Cause: the pull-down MS3 (W = 1, L = 0.5) was too weak against the pull-up MS2. Fix: MS3 W = 4, L = 0.15; MS2
  L = 20, then 8 for a faster start-up.
- **The source-switched pump disturbed its own bias.** With five pumps on one bias, VBP was kicked from 0.687 to
  about 0.84 V, and the source nodes released about 3 uA for a nanosecond after each pulse: +1.58 uA net at zero
  offset and +1.66 uA at +100 ps, not monotonic. Fix: current steering, with a follower holding the dummy node at OUT.
- **The follower was too weak** (1.25 uA tail): with one side on, the dummy node fell to 6 mV, and a .dc sweep needed
  gmin stepping at every point (9 minutes). Fix: a 25 uA tail, and a slow transient ramp for the range sweep.
- **Unlike edges on the pump's switches**: UP_B came from an inverter but DN from a transmission gate, giving
  +560 nA net at lock (1.4 fC a cycle, about 70 ps). Fix: DN from an inverter too, then matched switch sizes: -5 nA.
- **Low-threshold PMOS switches** (least L 0.35 um) cut the top of the control range to 1.49 V. Fix: plain pfet
  W = 1, L = 0.15: 1.57 V.
- **A zero-amplitude pulse source still cut the time step at its edges** (9224 points for a 1 us ramp). Fix: the deck
  alters it into a single step a second away (522 points).
- **The hold divider's midpoint sat at 0.880 V** with its PMOS switch at W = 4. Fix: W = 8: 0.900 V.

## Logic-facing blocks
- **Output buffer rise and fall differed by 38 ps** at tt with the NAND's PMOS at W = 1. Cause: the series NMOS won,
  putting the switching point low on a slow input edge. Fix: PMOS W = 2: 0.7 ps.
- **The divider's reset did not clear its state**: with reset only on the output, Q rose 0.23 ns after RST_B at
  200 MHz, since an internal node was undefined during reset. Fix: reset also forces each flop's first node high.
- **Bench time**: the divider's first deck took 7 minutes with 40 real flop loads; real pins on one copy, 63 s.
- **The bang-bang deck stopped with "Timestep too small"** where two falling edges lay 3 ps apart. Fix: the deck's
  FB high time is 1.1 ns, so only the rising edges come close.
- **An anti-harmonic stand-in line slowed across corners**: the "one-period" copy spanned 0.92 T at tt but 1.22 T at
  ss and was flagged. Cause: the kit delay cells used as a stand-in slow by about 1.33 times; not a detector fault.
  Fix: spans that stay on their side at every corner. The decode flags spans above about 1.25 T (the rule "two
  transitions of the same sign" would flag only above 1.5 T and miss a two-period lock on tap 10 at ss).

## Muxes and modulator
- **Taps wired straight to the dither mux's gates**: T1 moved about 20 ps whenever it was selected, which would move
  every later tap and the tree drive with D. Fix: an inverter on each mux input, so a tap's load never depends on D.
- **The dither mux's deck stopped with "Timestep too small"** at 17.7 ns, on a REF pulse edge. Moving the pulse by
  1 ps cleared it; the cause was not isolated.
- **The first tree mux switched too late**: a one-hot register of five flops clocked from the lookahead, a priority
  decode and a majority gate put the switch only 2 to 48 ps before the earlier tap rose (d about 360 ps at tt).
  Cause: about 300 ps of clock to output, the decode and 220 ps of majority gate in series. Fix: a Gray-coded
  register of the selected tap (every one of its 8 states selects exactly one tap, so no power-up state leaves OUT
  undriven), select drivers that bypass the register, and custom clock gates.
- **T10's path through the tree mux was 55 ps slower** (its inverter drove both mux nodes). Fix: a separate inverter
  on T10 (11 ps), then T10's lookahead taken from M (under 3 ps).
- **The tree mux locked up from power-up at ss** with CKA = NOT maj(MK, NK, UP): OUT ran on the next tap while the
  lookahead followed the registered tap two taps away, so CKA stayed high. Fix: CKA = NOT(MK OR (UP AND NK)); OUT
  high forces CKA low.
- **Two lookahead gates conducted at once at ss**, tying two taps together; OUT came 58 ps late and later steps
  failed. Fix: the lookahead gates are cut while CKA is high, and MPNU holds N.
- **The tree mux's request was sampled too late at ss**: a step-down request arrived after CKA had risen (7 bad
  cycles with d = 435 ps). Fix: the request register samples on OUT's rising edge.
- **Block-deck time steps**: the tree mux's edges scattered by 15 ps a cycle at a 100 ps maximum step (25 ps is used);
  the modulator's deck ran over 10 minutes at 10 ps (50 ps is used; 200 ps moved its settling figure by 40-80 ps).
- **The dither span is not exactly centred**: ord_dmux2's delay from T1 is 49 ps longer than from T0 at tt (78 at
  ss, 28 at ff), from ord_dcell's slower T1 edge against ord_ibuf's T0 edge, so at K = 16 R's mean sits about 25 ps
  off the matched path. The fine-code trim absorbs it; not yet fixed in the line (the matched path's mux input
  could be given a T1-like edge).
- **The tree mux's kit flops and Gray logic cost about 40% of the whole-IP transient.** ord_tmux5 was 499
  transistors (384 in kit flops and logic, the request register clocked on every OUT edge); a loop deck at tt with
  the mux cut down to its path ran about 40% faster. Fix: 228 transistors of its own: three latches hold the Gray
  code of the selected tap, a two-level gate tree, window gates from the taps, a two-latch synchroniser; with SEL
  steady no latch node moves (blocks blk_ord_tmux5 and blk_ord_tmux5_200: every switch in its window at tt, ss and
  ff at 400 and 200 MHz, least 258 ps before the earlier tap's rise at ss and 400 MHz). Tap to OUT is about 26 ps
  longer than the first design's (314 against 288 ps at tt): the loop's fixed path grows by that much.
- **The second tree mux's first synchroniser resolved inside the window**: a request latch that shut at the window's
  start, opening the state latch, put the switch up to 270 ps late when SEL changed near that instant (ss, 400 MHz:
  75 ps left before the earlier tap's rise, in a sweep of the request time). Cause: the latch had only the window's
  own margin to settle. Fix: a sampling latch that takes the request at the window's end and settles during the
  taps' high time (about 1.5 ns at 400 MHz), then a latch that holds it through the next window.
- **Six gate stages from the later tap's fall to the mux gates** put the switch 500 to 730 ps after that fall at ss,
  only 150 to 250 ps before the earlier tap's rise. Fix: the fire gate folded into the state latch's input stacks
  (window rail, held request and target in series); tree gates cut from 0.65/1.0 to 0.5/0.84.
- **Decoded tree gates timed by the wrong rails**: X9 and X10 are switched by S9 and S10, decoded from two state
  bits, but the deck first timed only the bit's own rails, so steps 8-9 and 9-10 read about 150 ps better than they
  were (152 ps of margin at ss with NOR decoders). Fix: the deck times every gate rail a step moves, and S9B, S10B
  are NANDs of the rail that moves first.
- **A three-level tree without decoders** took 365 ps tap to OUT at tt (308 with two levels) with a 10 ps spread
  (30 at ss). Not kept.
- **Unequal loads on the taps' inverters**: X7, X8 and X9 each drive two window gates, X6 and X10 one, and node A had
  one gate side fewer than C: 24 ps of tap-to-OUT spread at tt. Fix: dummy window-gate inputs on X6 and X10 and an
  off gate pair on A (about 3 ps left).
- **Weak window-gate pull-ups** (0.42 um PMOS): WB rose 250 ps after the window's end at ss, and that slow edge moved
  the next tap's delay by up to 8 ps in the cycle after a step. Fix: 0.84 um.
- **A keeper in place of clocked feedback in the state latches** (12 transistors fewer) put the 8-9 switch 50 to
  90 ps later at ss, the input stack fighting the keeper. The clocked feedback was kept.
- **The tree mux's deck sampled into the next step**: delays sampled two cycles after a step read the next tap when a
  step had waited a cycle (T8 read 609 ps); a fixed check interval ended on an OUT edge at ss (one fall short); at
  200 MHz a cycle-index slip put two steps 1.2 ns apart. Fix: steps 2 or 3 cycles apart, delays sampled in the second
  cycle after each switch, the check interval placed from the measured T6 edge and delay.
- **The modulator's kit cells cost a quarter of the whole-IP transient.** ord_dsm was 298 transistors of kit cells
  (six dfrtp_1, four fa_1, a ha_1, a clkbuf_1), all switching every cycle; a loop deck at tt with the modulator cut
  out ran about 25% faster. Fix: 189 transistors of its own: six static master-slave flops on one local clock pair,
  pass-gate adders (block deck blk_ord_dsm: every count right at tt, ss and ff, D settles 383, 500 and 310 ps after
  CK, against 437, 590 and 360 ps before).
- **The modulator's first clock pair was too slow**: a 1.0 um NAND PMOS raised CKP 124 ps after CKB and CKN lagged
  by 98 ps, so the slave's feedback fought its input gate and D took 487 ps at tt (437 before). Cause: a weak driver
  for about 26 fF of clock load. Fix: NAND PMOS W = 3.0 (NMOS 1.5), CKN inverter 1.0/2.0: 383 ps.
- **Opening the slave dragged the master's node MB towards the other rail** (1.8 V to 0.94 V at tt): the adder used
  the slave's storage node as A's complement, so that node carried the pass network. Fix: the slave's feedback goes
  through an inverter (AB, which the adder uses) and a gate, for the same 18 transistors; the master's NAND went to
  0.65 um, as MB still dipped to 1.28 V at 0.42 um.
- **Code pins used as pass-gate data sagged**: at ss one shared kit buffer driving ten K pins fell to 1.07 V at each
  edge and the sums reached only 1.3 to 1.5 V. Fix: K drives gates only, through a local inverter each bit, and the
  carry generate takes A (10 transistors more: 179 to 189).
- **The first edge after reset was lost at ss**: one clkbuf_1 drove RST_B of four modulators in the deck and rose in
  about 1.5 ns, so the release came just before the first edge (every count one short). The masters stay closed
  during reset, so the release must come a master's load time before the next edge. Fix: each modulator in the deck
  has its own driver, as in the IP; the schematic's text states the recovery requirement.
- **Standard-threshold PMOS leaked 150 times more than the kit cells in standby at ss** (67 nA a stopped modulator
  at 125 C against 0.42 nA). Fix: pfet_01v8_hvt, as the kit cells use: 1.6 nA; D at ss went from 452 to 500 ps.

## Earlier forms of the tree mux (ord_tmux5), cut to cause and fix

Each form's full trials are in the history of this file (commits up to 880e95a) and on its side branches.

- **The two-level transmission-gate tree was too slow for the reach at ss** (blk_ord_tmux5 at ss, 400 MHz,
  2026-12-20: T6 to OUT 378.9 ps; about 110 ps of reach left at ss). Cause: two gate levels and a decode behind
  them. Fix: one transmission-gate level onto M, selects decoded one-hot from a Gray state held in latches, tap
  inverters 1.0/0.95 (234.3 ps at ss, least window margin 231 ps on the schematic).
- **That one-level latch chain passed no edge on its drawing** (bench line of signoff/ord_line.toml, clean-clone CI
  run of 9a108f5, 2026-12-20: 0 of 8 steps at ss, tm_rises 0, 172 edge errors; 2 of 8 at tt, 6 of 8 at ff). Cause:
  the chain tap -> window gate -> request and state latches -> decode -> select, sized for 1 to 2 fF a net and drawn
  as one 200 um row pair, carried 27 to 30 fF on each X, 30 fF on M and 24 to 60 fF on the window and state nets, so
  its gates could not swing their nets inside one both-low window (W0 reached 1.27 V, TM never fell below 1.04 V at
  ss). Two compact redrawings still missed windows at ss; a one-off scaling of the extracted capacitors switched
  only at 0.15 of them. Fix: none kept in that form (below).
- **The same chain sized for the drawn load cost the line's reach** (commits 16ea155 .. 1473f21, 336 devices): every
  switch in its window on the schematic with the drawing's wire figures (least margin 167 ps at ss), but bench model
  at ss, 400 MHz read reach_ps 190 against 320 (sense inverters put 6.25 um of gate on each tap), its mean current
  was 5.5 times the former's, and its compact drawing still put 4 of 8 switches out of window at ss on its
  extraction. Cause: the chain itself (five gate levels inside one window) grows with its nets. Dropped.
- **Five bit slices, one over each tap** (branches h_ts, h_tl, h_tm3, 2026-12-21): 8 of 8 steps at tt, ss and ff on
  the drawn line's extraction, but on the schematic the start could lock itself (three enables set at the operating
  point, their gates on M tied the X nodes, no window opened again: bench model at tt stopped with TM stuck high),
  and with the start mended by a sense inverter on every tap each tap carried 8.5 um of gate: reach_ps 90 at ss
  (bench model, schematic) and the drawn stage 214.3 ps at tt. Cause: windows taken from nodes the gates join, then
  a tap load four times the line's budget. Dropped.
- What they teach, and what the present cell does: no custom latch chain timed by drawn wiring; the select path of
  the kit's own flops and gates, whose layout and timing the kit gives, each state bit flipped by one tap edge, and
  each tap loaded by little more than one small inverter (cells/ord_tmux5.sch).

## Estimates
- **The first wire-load estimates are half the kit's figure.** The leaf guide first gave 0.045 fF/um for met1 (area
  and one edge); the kit's technology LEF gives about 0.085 fF/um for met1 and 0.080 fF/um for met2 with both edges
  (found while sizing the replica tree). The estimates in ord_line (VN, VP, taps) and ord_core (VC, REFB) still use
  the lower figure: not fixed yet; their nets are short (1 to 9 fF), next to gate loads of hundreds of fF on VN
  and VP.

## Project tooling
- **CI read SIGNOFF OPEN as a failure.** The first clean-clone run of .ci/run (2026-12-19, commit 07265a1) ended in
  SIGNOFF OPEN with every miss pending, but `make signoff` matched the verdict line against the bare words and the
  line carries more text after them, so .ci/run exited 2. Fix: the Makefile matches the verdict's first words
  (checked against that run's log, with OPEN, PASS, FAIL, ERROR and no verdict); the whole run was not repeated
  after the fix.

## The loop gain that holds (converter, line, pump, filter)
Runs of this step: block decks, bench line and bench tuning through `signoff sim` on the schematic netlists,
2026-12-19, each at the corner named.
- **The converter's VC device straight into the PMOS diode unit had no headroom.** The unit's VSG of 1.5 V put VP at
  0.31 V, below MNC's source; the slope fell from 465 to 70 uA/V above 1.1 V (design run of ord_vcvt, tt). Fix: MNC
  (lvt, W=5 L=0.5) with a 20 kohm res_high_po in its source works into an lvt PMOS diode, mirrored to the units.
- **The PMOS unit mirror into the NMOS diode went into triode.** The slope dI/dVC varied 3.0x (tt) and 3.8x (ss) over
  0.5 to 1.3 V. Fix: an lvt mirror feeds the NMOS diode and a wide NMOS pair sinks the PMOS diode: largest over least
  slope 1.35, 1.23, 1.47 at tt, ss, ff per 0.1 V step (blk_ord_vcvt).
- **The converter's floor was too large.** Three EN-gated L=8 devices still gave about 100 uA (eight-unit probe) at
  VC = 0.3 V (tt). Fix: the first two gated by the converter's own diode node, about 60 uA.
- **Four starving units an inverter were too few for band 00 at ss.** 195 ps at VC 0.9 V and 171 ps at 1.3 V (ss).
  Fix: eight units and 4/2 switches: 160 and 145 ps (bench tuning, ss); stage_min 144.1 ps at ss (bench line).
- **Low-threshold band switches were slower.** pfet_01v8_lvt starts at L = 0.35: band 00 went to 217 ps against
  174 ps (ss). Not used.
- **Large band-1 switch gates loaded band 00.** At 3/2.5 um, 165.6 ps against 150.1 ps (ss). Fix: smaller switches.
- **A pulse was lost in band 11 at VC = 0.5 V.** The stage took 1.7 ns, falling edges were about 0.3 ns faster than
  rising, and the pulse died between T2 and T4 (bench line, tt); the new swallowed-pulse guard caught it. Fix: smaller
  band capacitors; at ss the narrowest pulse keeps 0.56 of its width (band 11, slow end), little margin for the drawn
  line.
- **Wide band steps against overlap.** Steps of 1.87/3.5/4.6x left 12% overlap at ss (bench tuning, ss); a stiffer
  converter left none. Fix: steps of 1.67/2.70/3.64x (tt): overlap 30.3% at ss. The cost: the coarse grid reaches
  3.33 ns at ff, short of the 4.1 ns that a 200 MHz lock at ff needs at VC mid-range (not fixed).
- **The untuned part of the stage delay was not cut.** t0 (from td = t0 + Q/I) is 87 ps at tt in band 00 (64 ff,
  119 ss), against about 89 ps before; lvt switches, 5/2.5 switches and twelve units each moved it 3% or less. Not
  fixed: it keeps the fast bands' tuning gain low (docs/loop-design.md).
- **Standby read at a DC operating point.** One case gave 16.6 uA against 13 nA in the others (bench line, tt),
  presumably a flop settled at its metastable point. Fix: short transients after EN falls.
- **The pump's follower was off at the range ends.** Low-threshold, L = 0.5 input pairs left DUM 13 mV off OUT at
  0.5 and 1.3 V (design run, tt). Fix: regular pairs with L = 1 and mirrors with L = 2: 3 to 5 mV.
- **Code-scaled follower tails starved the NMOS amplifier** at c = 15, 1.3 V (DUM 39 mV low, ss). Fix: a fixed tail.
- **The pump's up switches were too small.** W = 2 gave -7.2% match at ss, c = 15, 1.3 V. Fix: W = 4: -2.2%.
- **The lone NMOS down switch acted as a source follower** at high OUT: -2.3 uA net at lock (tt, c = 15, 1.3 V).
  Fix: PMOS halves on the down switches: -1.25 uA.
- **The NMOS cascode bias was too low.** With its diode at L = 2 the NMOS source units sat at 62 mV VDS at
  VC = 0.5 V (tt). Fix: L = 4: 105 to 310 mV (blk_ord_cp_bias).
- **The filter's pole was too low at ss.** R = 4 x L 20 gave 14.7 MHz at ss. Fix: L = 17: 16.3 MHz loaded
  (blk_ord_lpf, ss), 22 MHz at tt.
- **The hold level was off and slow.** Divider switches of W = 0.84/0.42 held VC 7.4 mV below VDD/2 (tt); a
  128 kohm-a-side divider took 693 ns to settle to 1 mV at ss. Fix: W = 4/1.5 (-1.3 mV) and 104 kohm (578 ns, 6.5 uA,
  only while HOLD and EN are high).
- **The pump's output capacitance was not counted.** It adds about 110 fF to VCP. Fix: C1 cut from 1.0 pF to 881 fF,
  so that the loaded total stays 1.2 pF (tt).
- **The held VC sits behind the divider.** At 50 to 67 kohm, any net pump current during HOLD moves the held VC by
  about 60 mV a microampere, and the coarse search runs with large phase errors. Fix: ord_core turns the pump off while
  HOLD is high (its EN is EN and not HOLD).
- **VC rises in standby at ss.** About 0.6 V/ms with EN low (the PMOS drains on VCP and VC leak at 125 C); a few
  mV/ms at tt and ff (blk_ord_lpf). The logic presets VC with HOLD on every standby exit, so relock does not depend on
  where VC drifted.

## Detectors, dither mux and divider (this step)
- **The anti-harmonic detector flagged a legal lock on tap 6 at 200 MHz.** It read T2 to T8 whatever tap was
  selected, and no rule on the taps alone separates a one-period lock on tap 6 near 220 MHz (stages near 610 ps) from
  a two-period lock on tap 10 at 400 MHz. Fix: ord_ahd takes SEL2..SEL4 and reads only up to the selected tap
  (blk_ord_ahd, tt, ss, ff: one-period margin at least 871 ps, two-period margin at least 389 ps, tap 7 at ss).
- **A decode of T4..T10 missed a two-period span on tap 7 at ss** (684 ps stages put T6 at 1.64 T). Fix: T2 sampled
  too.
- **ord_dmux2's T1 path was slower than its T0 path** (+36.0/+55.5/+21.6 ps at tt/ss/ff; the slow starved edge of T1
  read by an inverter that also drove the gate, the output inverter and the window gate). Fix: lightly loaded input
  inverters and a shared output drive after the join: -1.0/+6.1/-7.1 ps (blk_ord_dmux2). The specification's design
  aims at 5 ps; ss and ff miss it by 1 to 2 ps (+18.4 ps at VC 0.6 V, ss), not fixed.
- **Taking R straight from the transmission gates slowed R's rising edge to 289 ps** (tt). Fix: two inverters after
  the join (61 ps), as F comes through ord_hcell.
- **ord_div4's dynamic nodes floated once the reference stopped** (0.46 and 0.62 V after 60 us, tt). Fix: EN and an
  internal reset RST_B and EN: 0.94 nA with CK stopped for 1 ms at tt, every node within 11 mV of a rail.
- **The divider deck's stopped clock kept ngspice busy** (a gated pulse source kept its breakpoints; stopped unfinished
  after 24 minutes). Fix: pulse sources with a pulse count, and a 100 ns largest step.
- **Operating points of latches read as static current** (ord_bbpd and ord_pfd showed 17 to 93 uA at balanced latch
  solutions). Fix: standby checks use a transient with held inputs (0.3 to 1.7 nA at tt).
- **`let x = a > b` in an ngspice control block redirects output to a file.** Fix: the `gt` operator.

## Logic (bench logic, typical figures)
- **The coarse search stopped on the first pair at 200 MHz.** Ending on the first pair that lags stopped on pair 0,
  whose delay is under half a period: FAIL after 1055 logic cycles. Fix: end on the first lag after a lead.
- **No pair reaches the lock below every pair's mid-range delay** (the typical figures scaled towards ss, 400 MHz).
  Fix: the first pair tried once with the loop closed (locked in 3.8 us, case first_pair_400).
- **No pair reaches the lock above every pair's mid-range delay** (figures scaled towards ff, 200 MHz): the slowest
  pair tried with the loop closed ran VC to the top rail. Not fixed in the logic: the line's slowest band at VC
  mid-range must reach the delay (see the line entry above).
- **Yosys read_slang refused a flop with both an asynchronous set and reset.** Fix: one asynchronous control.
- **A 96-sample loss-of-lock threshold was one sample from a false LOL** on a 150 ps step at 400 MHz. Fix: 120.
- **Case phase_jump_400 chose a jump its target pair cannot follow** (clean-clone CI of 3a5d142, 2026-12-21, on
  the table and tt figures made again for the tree mux of kit cells: FAIL after 605 logic cycles). The case took a
  jump where the search's pair (here the first pair, tried with the loop closed) came within 10 ps of the
  threshold somewhere in the control range; at 775 ps the first pair's FB - REF stayed 8.3 ps late at VC's top, so
  the loop ran VC to the rail and the logic failed, as it should. The RTL was not at fault. Fix: the case (and
  first_pair's step) asks that the threshold be crossed inside the control range with 20 ps of error beyond it at
  both ends (tb_cases.pair_aligns, with known-answer tests); the jump is now 725 ps and the case locks again in
  3.29 us (signoff sim, bench logic at tt).

## Loop bench (this step)
- **The loop bench counted the logic's stand-ins in the IP's power** (18 code buffers, RST_B's buffer, two load
  flops on VDD). Fix: their own supply VDDL; the share was about 3 uW (bench loop, tt, a730df4's cells).
- **Device bypass makes the loop deck fast and wrong.** `.option bypass=1` cut 6.2 to 4.3 s a cycle but moved FB - REF
  by up to 330 ps (bench loop, tt, 14 cycles). Not used.
- **A coarser step or looser step control moves the returned edge by tens of ps** (T/75: 34 ps; T/50 with trtol 3:
  26 ps; gear: 24 ps, against T/300; bench loop, tt, 14 cycles). T/150 kept.
- **One shared buffer a level for the static codes broke the ff operating point** (gmin and source stepping failed:
  94 s against 30 s). Reverted to a buffer a code.
- **With the pump mirrored from the line, the filter's 1.2 pF left the loop gain low.** The z-domain model with this
  step's tt block figures gave a = 0.026 to 0.034 at 400 MHz even at pump code 15, and 0.031 at 200 MHz (bench
  model's block decks, tt, a private run before C1 changed); the transistor loop at ss settled with a about 0.027
  (bench loop, ss, 2026-12-19: its drift of -0.07 ps a cycle at a 2.6 ps detector error). Cause: in the fast bands
  87 of 127 ps of each stage's delay does not tune (tt, band 00), so the delay slope at lock is small. Fix: C1 from
  881 to 437 fF (0.75 pF loaded at tt, blk_ord_lpf), 1.6 times the gain at every code.

## The model's block decks (bench model)
- **The bang-bang flop read +55 to +58 ps of offset.** In ord_core REFB carried ord_ahd, ord_div4 and 9.6 fF of wire
  and FBB only ord_bbpd: REFB landed 114.7 ps after REF, FBB 70.2 ps after FB (bench model's bbpd deck, tt). The fine
  search then ended at K = 24 to 30. Fix: a third input-stage copy, REFA, clocks ord_ahd and ord_div4; REFB and FBB
  each carry the flop's input and 3.2 fF.
- **The deck read Q too early.** Reading Q half a period after REF always gave 1, as Q changes after CK falls. Now
  read at 0.92 T (tt).
- **Nine ord_line instances in one deck used 5 GB of memory** (pump deck, tt). Fix: one instance a deck, rerun with
  alter from the control block.
- **ord_tmux5 passes the selected tap only from the third edge**: the first two FB edges came 500 ps early (12-edge
  line run, tt, band 1, VC 0.9 V). Fix: the decks read edges 4 and 5 and pair each FB edge with its T8 edge.
- **A slow line loses pulses at 400 MHz** (band 3 at VC 0.5 V, tt: one edge of six reached T10; band 3 at ss, 4 of 5).
  Fix: the stage delay is read with REF at 100 MHz, and a band that loses pulses in a mid-VC run is left out and
  counted (mid_bands_lost).
- **At 0.2 V steps the interpolated delay slope was off by about two** (a_model 0.040 against 0.019 from the
  equations, agree trial on the earlier cells, tt); a 5-point table was still 44 ps off at 0.6 V (bench model, tt
  400, with the full 9-point grid for comparison). Fix: 8 points (0.5, 0.6, 0.7, 0.9 ... 1.3 V) and 1/(td - t0)
  fitted per band: a at the tt lock 0.0342 against 0.0342 on the 9-point grid.
- **The model bench was slow**: the line deck on the default sparse solver, 11.5 minutes at tt 400. Fix: KLU,
  one-edge runs stopped at T10's edge, 8 VC points and a lighter pump deck: 8.0 minutes. At ff every line run's
  operating point fails dynamic gmin stepping (about 35 s a run), and a run takes about 25 minutes; not fixed.
- **The 200 MHz mid-VC figures were wrong**: D rose 0.6 of a period after edge 4, after ord_dmux2's window on bands 0
  and 1, so the dither step read 0.44 of a stage, and the logic did not lock (bench model, tt 200). Fix: D at 0.3 of a
  period and a step of at most 25 ps: it locks (band 3, tap 9).
- **The filter's R could not be solved at low frequency** (VC follows VCP within 0.02% at 0.3 MHz; R spread 63.9%,
  bench model, ss 200). Fix: only the points with |VC/VCP| < 0.995 are used (R 38.7 to 39.4 kohm at ss).
- **The first PFD pulse after power-up or standby lasts the whole loop delay**: it gave the transistor loop a 24 mV
  kick in VC in the agree trial (tt). The model now carries that first pulse.

## Range and gain at every corner (pump code, hold level, output buffer, table)
- **At ss and 400 MHz the loop gain stayed at half its aim**: a about 0.023 (f_ref/BW 255.9) at band 0, tap 6, even
  at the top pump code 15 (clean-clone CI run of 46be15d, bench model, ss 400). Cause: the fixed path (input stage,
  ord_tmux5, ord_obuf, the tree: t_fix 1529 ps at ss) left the line 0.97 ns, so the lock sat at VC 0.95 V on the
  flat top of band 0, 12 ps a stage from the end of the range (6 x 12 = 74 ps of room for a step), where the delay
  slope is small. Fix: ord_obuf cut from a NAND2 and three inverters to a NAND2 and its driver (below), which took
  t_fix to 1427 ps at ss (1028 at tt, 775 at ff; bench model, 400 MHz); the lock moved to VC 0.758 V (bench model, ss 400 MHz) with
  176 ps of room above it.
- **The output buffer had more stages than its load needs**: seven stages after ord_tmux5's transmission-gate tree
  (the mux's last three inverters, then ord_obuf's NAND2 and three inverters) at fanouts of about 1.3 to 3 into 47 fF
  (200 um of met2 and the tree's clkbuf_16): ord_obuf alone took 221.9/223.0 ps at tt and 291.4/285.8 ps at ss
  (rising/falling, blk_ord_obuf). Fix: the NAND2 (4.6 P in 2 fingers / 1.4 N on IN, a 6.0 um pin, twice the old;
  EN's series NMOS 8.4 um, its PMOS minimum) drives the 12/4 driver directly, two inversions fewer with the same
  polarity: 150.2/151.5 ps at tt, 195.8/191.5 at ss, 115.7/117.6 at ff, rise minus fall -1.3, +4.3, -1.9 ps, OUT's
  edges 73/64 ps at tt. In the blk_ord_tmux5 deck (measures added, a trial) tap to root-buffer output came 76 to
  80 ps shorter at tt and 100 to 103 ps at ss, after 9 to 10 ps lost to ord_tmux5's heavier load. Cost: with EN low
  OUT moves up to 0.45 mV while IN toggles (0.001 mV before), and OUT's edges at ss are 90/89 ps (79/76).
- **ff at 200 MHz could not lock**: the coarse search reads each pair with VC held at VDD/2, and the slowest pair gave
  3.33 ns there against the 4.1 ns needed (bench model, ff). Below a period the detector pairs each returned edge
  with the reference edge before it and drives the line faster, so no trial can pull the lock from there. Fix: the
  hold divider at 3/8 VDD (five pieces above MID, three below; ord_lpf): every pair's delay at the hold level is
  longer (band 11 at ff: 462 ps a stage at 0.7 V against 334 at 0.9 V), the slowest pair reaches past the period at
  ff 200 MHz, and the locks sit above the hold level on the steep part of the curves.
- **A 150 ps step at tt 400 MHz ran VC to the rail** (bench logic, case step_150ps_400: the lock on band 1, tap 7 at
  VC 1.03 V had about 155 ps of delay left above it). The same change of hold level fixed it: the lock at tt 400 MHz
  sits at VC 0.68 V with 282 ps of room above (model).
- **The pump's codes could not serve both ends of the range**: with the hold at 3/8 VDD the slow pairs at ff need
  about 1/80 to 2/80 of a stage's current, below the former floor of 2/48 (above the gain window there in what-ifs of the model on the earlier block
  figures with the hold lowered), and the
  fastest pair at ss 400 MHz needed about 0.3; the step of 1/48 also left the pair band 10, tap 7 with no code inside
  f_ref/BW 80 to 200 at both ss 200 MHz and ff 320 MHz (2/48 gave 220, 3/48 gave 72). Fix: ord_cp's code is 5 bits
  (IP4, a group of 16 segments), its always-on group one segment, and its diode bank 20 segments: Icp = (1 + c)/80 of
  a stage's current, c = 0..31 (0.0125 to 0.4).
- **The table's pump codes were set at tt alone** (the middle of each pair's tt lock interval): at ss the same code
  gave about half the gain. Fix: model/gen_table.py works the coarse search's rule and the lock VC on the model at
  every corner from 200 to 400 MHz in 10 MHz steps, and gives each pair the code with the least worst distance from
  a = 0.05 over its lock points at all three corners.
- **The up cascode leaves saturation at the top codes at ss**: at c = 31 above about 0.92 V (the switch MPW1 drops
  0.28 to 0.33 V at 190 uA), and the match falls to -12.5% at 1.3 V (blk_ord_cp, ss, with the 12-segment bank). Not
  changed: the 20-segment bank carries 0.6 of that current, and the table's codes at the locks stay near 23 at most,
  at VC 0.7 to 1.0 V.
- **Bench agree stopped with a division by zero at ss**: the model's gain at the preset's lock was 0 (the lock lay
  where the measured curve is flat), and the run length 3/a was taken without a check. Fix: agree.run_length fails
  with a measurement error for a gain that is not positive, with a test.
- **With TRACK_OFF set the logic lost its lock** (bench logic, case registers_200): with K frozen, BBQ rests at one
  value in a good lock whenever the frozen code's residue exceeds the loop's wander, and the run of 120 equal samples
  set LOL and restarted the search. Fix: TRACK_OFF holds the run count at zero in LOCK (LOL is not detected there),
  written in the logic's header.
- **The phase-jump case found no jump to test** (bench logic, phase_jump_400: "no step that the locked pair cannot
  follow and another can"): its precondition used only the search rule's crossing, not the first pair's trial that
  the logic makes when the rule finds none. Fix: the precondition uses the logic's whole rule (expected_pair).
- **The block decks lagged the 5-bit pump and the 3/8 VDD hold**: after IP4 was added every ord_cp instance in
  benches/blocks/ord_cp.sp, ord_cp_bias.sp, ord_lpf.sp and ord_pfd.sp had four code bits (16 nodes on a 17-port
  subcircuit), and ord_lpf.sp took hold_err_mv against VDD/2 (about -225 mV at tt with MID at 3/8 VDD). Fix: IP4 on
  every instance, ord_cp.sp at codes 0, 10, 20, 31, and hold_err_mv against 3/8 of the deck's VDD: +0.3, +1.0,
  -0.2 mV (blk_ord_lpf, tt, ss, ff).
- **At ff every line run of bench model fell back to true gmin stepping** (about 2,700 iterations, 15 to 30 s of a
  run whose transient takes about 4 s). Cause, from a bisection of the deck (private runs of the deck, 2026-12-19):
  the ff corner's -40 C, not a cell: the same deck at 27 C converges directly in 83 iterations, tt at -40 C needs
  dynamic gmin stepping too, and at ff -40 C several blocks fail direct Newton on their own (ord_tmux5's latches,
  ord_ahd, ord_div4's dynamic nodes, ord_pfd, ord_dmux2, the kit dfrtn_1 alone, ord_vcvt), while in the whole deck
  no small .nodeset set cures it. A table of 614 .nodeset levels (the first run's own operating point at ff) made
  every run converge directly (the 32-run deck in 445 s against 947 s, T10 within 0.0001 ps) but ties the deck to
  one state of the cells and goes stale silently with any cell change; it is not in the project. Open (ci_budget).
- **The z-domain model left out what the blocks measure** (a review of the model at commit ac665b6): it took the
  pump's charge at zero detector error as (Iup - Idn)*t_rst (+0.53 fC at tt) where the pump deck measured -0.81 fC
  (about 55 ps of detector offset, 13 fine codes); it scaled code 8's currents to every code; it read VC for the
  whole line a period after each pulse, where the stages read it 0.1 to 0.4 of a period after (on the tests'
  figures at the table's lock points: 1.2 to 2.2 deg of margin and 3 to 5% of bandwidth, model); HOLD tied VC to
  the hold level at once, so relock could not depend on the standby's length; and the standby leakage read at
  VDD/2 was applied as a conductance anchored at the hold level. Fix: the pump deck measures codes 1, 8 and 23 with
  their zero-error charge, the filter deck VC under HOLD from each rail and the leakage at five levels, and the
  model uses them (The z-domain model, "State and one cycle"), with tests. Bench model at tt, 200 MHz, after the
  fix (2026-12-19, schematic netlists): q0 at VC 0.9 V -0.16, -0.81 and -1.54 fC at codes 1, 8, 23; HOLD within
  1 mV in 252 ns from VSS and 249 ns from VDD; f_ref/BW 97.2, PM 84.5 deg, dj 23.8 ps, cold lock 6.48 us, relock
  1.96 to 1.98 us over the three standby lengths.
- **Bench model at ff, 200 MHz, stopped in its reach figure** (2026-12-19, schematic netlists; every other figure
  was printed and met): the search took the coarse-search rule's first failure as the edge of the reach and
  stepped past it four times, but on the ff figures the rule fails at +480 ps alone (one 10 ps point, where the
  lock VC of the pair it picks lies beyond the range) while the logic's calibration locks at 480, 580 and 680 ps,
  so no failing delay was found. Fix: the search tries every point where the rule stops locking, in order, and
  ends at the first where the cosim fails too (six runs a side at most), with tests.
- **Bench loop's start is set by its first cycle, and HOLD did not stop it**: the first FB edge comes round a period
  after the first REF edge, so the detector pumps through the whole first cycle, up or down as the operating point
  left its flops. In 14-cycle private runs of the deck at tt from VC 0.64 V (2026-12-19, schematic netlists) VCP fell
  46 mV before the first REF edge in the deck as it was (an operating point by dynamic gmin stepping, DN on) and
  rose 50 mV in the first cycle with the cut stand-ins below (a direct operating point): FB - REF on cycle 8 401
  against 118 ps, and init_err_ps moves unevenly with the preset VC (135 and 404 ps from 0.66 and 0.62 V). Tried:
  HOLD high for the first 1.5 periods (the pump off by ord_core's PEN), with new start VCs. VCP still moved while
  HOLD was high: +21 mV from 0.66 V at tt, +6 mV from 0.60 V at ss, and +130 mV from 0.648 V at tt in a full run
  (bench loop's command outside signoff, 2026-12-19), whose start was then -61.4 ps and failed. Dropped: HOLD is
  static low again and the preset VCs are the earlier ones. Open: why VCP moves with PEN low (ord_cp, ord_core).
- **A sixth of bench loop's device evaluations were the bench's own parts**: ngspice evaluates every MOSFET at every
  Newton iteration (about 4.6 a time point, 166 time points a cycle at T/150), and the bench's own parts were 410 of
  the deck's 1,870 MOSFET instances (the IP 1,460; the replica tree's six kit clkbuf_16, 40 fingers each, 240; 19
  code buffers and RST_B's, 120; REF's driver and the two flop loads, 50). Fix: one code buffer a level with a route
  each, and the tree's clkbuf_16 with its parallel fingers merged into devices with m (24 instances, the same
  transistors on the same nodes; 1,558 in the deck): in 14-cycle private runs at tt (both with the HOLD start above,
  0.66 V) FB - REF within 0.12 ps of the deck with one buffer a net and the fixture's own tree on every cycle, with
  the same 2,339 time points and 10,717 iterations, in 14% less CPU time (142 against 165 s); at ff (the earlier
  start) within 0.9 ps, 13% less (232 against 265 s). The settling count stays 100: bench loop at ss with the HOLD
  start (signoff sim, 2026-12-19, from 0.60 V) gave hold_drift_ps +3.18, and its errors read 5 cycles earlier +7.33
  (ss's return from a -125 ps undershoot at cycle 38 sets it). ngspice's rusage lines time by the clock, not the CPU
  (282 s of analysis in a process of 201 CPU seconds on the shared machine), so the bench now prints cpu_s, its
  process's CPU seconds.
- **Bench loop timed out at tt and ff on a shared machine**: signoff sim stopped both after the bench's 60 minutes
  (minutes = 60, wall time) with three loop runs and other work on eight cores (each ngspice process had about 40%
  of a core: 22 CPU minutes in 53); ss finished in 59 min 26 s (1,506 CPU seconds). Not changed here (the bench's
  time-out is in signoff/ordith.toml); tt and ff were rerun by the bench's command outside signoff, on the same
  header and netlist files.
- **Bench model at ss, 400 MHz, stopped while printing its block figures** (2026-12-19): band 3's line loses pulses
  there, so its t_fix_band entry is null, and the printout multiplied it. Fix: a band without a reading prints no
  t_fix (the model uses the mean t_fix for it), with a test.
- **A copy of bench agree's step fixture in front of REF does not take the fixture's delay out of the loop.** The
  loop locks on its own delay from the REF pin to the FB pin; a delay in front of REF's pin moves every edge with it,
  so before the step the line still absorbs FB's long path and mux: 265.0 ps at tt (bench agree, tt, 2026-12-19,
  agree_base_ps), 206.8 ps at ff (a private run of the same deck on that bench's ff block figures), about 352 ps at ss
  (a trial deck of the kit cells: the mux alone 149 ps). At ss and 400 MHz the lock on band 0, tap 6 reaches the top
  of the control range at about 130 ps of extra FB delay (model, the figures of tests/cases/params_ss.json), so no
  kit mux and 100 ps step after the tree fits there in either direction. Fix: the fixture became a bench part that
  stands for the tree's delay changing: ideal switches (ngspice's S element) put the FB pin on the tree's output and
  then on the end of a kit buffer chain that the tree's output drives all through, and REF reaches its pin from its
  driver directly, so before the step the returned clock is the tree alone and the model's base is the tree's; ss
  takes one buffer (109.4 ps in its run), as two (143 ps in the trial deck) put the model's lock at VC 1.706 V
  (model/agree.py, STEP_CHAIN). Bench agree now measures every corner (the next two entries).
- **Bench agree at ss, measured at last on the switched fixture, reads 64.5%** (signoff sim, agree, ss, 400 MHz,
  2026-12-20, schematic netlists, commit 59d91ca: one buf_1, a step of +106.1 ps, 246 cycles, a_tr 0.0349 against
  a_model 0.0306, step_err_pct 64.49). The gains are within 14%; the levels are not: after the step the transistors'
  FB - REF fell from +124 ps (cycle 36) through their pre-step level (+22 ps at cycle 33) to -38 ps and came back
  only to -36 ps by cycle 245, while the model, given the same step and started from the same state, came back to
  +20 ps; the fitted level change D was -50.4 ps against +16.4 ps. The transistors' VC rose from 0.78 V at the step
  to 1.20 V (cycle 180), where the model's lock for a step of that size lies at about 1.13 V (its lock from 0 to
  110 ps more: 0.85 to 1.17 V on the figures of tests/cases/params_ss.json). Taking each run's own D off as well
  (a check on the run's saved errors, outside the bench) still leaves 61.7%, so the shape differs too, not only the
  static level. Cause not established: between VC 0.8 and 1.2 V at ss the transistors' static phase error moves by
  about -56 ps more than the model's, and the model's pump charge at zero error is measured at three VC only (0.5,
  0.9 and 1.3 V, codes 1, 8 and 23, interpolated for code 19), which is one place to look; the line's delay against
  VC above 1.0 V at ss (the model's lock VC against the transistors') is the other. Not fixed: the row stays in
  signoff/pending for ss.
- **Bench agree at tt misses with a step of one buffer** (signoff sim, agree, tt, 400 MHz, 2026-12-20, schematic
  netlists): with one buf_1 (commit 054165a, a step of +82.7 ps, 132 cycles) step_err_pct 26.30, a_tr 0.0471
  against a_model 0.0441; with two (commit 59d91ca, +138.6 ps, 139 cycles) 14.88, a_tr 0.0485 against 0.0436. The
  gains agree within 7 and 11%; the fitted level change after the step was -28.0 ps against the model's -7.5 ps
  with one buffer and -22.9 against -7.2 ps with two, a difference of 16 to 20 ps that does not scale with the
  step, so it is a larger share of the smaller one. In both runs the transistors' FB - REF was still drifting at
  the run's end (-0.1 to -0.15 ps a cycle, the model's -0.1 to -0.2 ps), which a one-gain fit takes into its level.
  At ff (commit 054165a, two buf_1, +109.4 ps, 126 cycles) the bench reads 10.85 (a_tr 0.0465 against 0.0470,
  levels -15.7 against -4.9 ps). Kept: one buffer at tt, the chain nearest the row's 100 ps (85.6 ps against
  141.1); a chain chosen for the figure it gives is not a fix. Cause not established (the same open question as at
  ss: the transistors' level after the step against the model's). Not fixed: the row stays in signoff/pending for tt
  and ss.
- **The levels after the step in bench agree: the chain's last buffer set FB's edge** (the cause of the two
  entries above). The chain of kit buf_1 drove the FB pin's load (ord_line's and ord_core's ord_ibuf inputs and
  their wire) with a far slower edge than the tree's leaf, a clkbuf_16, does; the input stages' delay from the pin's
  50% point then grew after the step, and the loop, which aligns the inner edges, moved the pin's FB earlier by as
  much: a level change that the step measured at the pin does not carry into the model. It showed once ord_ibuf's
  input grew (sized for speed, 4.4 um of gate against 1.95): at ss one buf_1 read 174.5 ps from FBT to FB (109.4 on
  the former input stage), past the bench's 160 ps guard, and the run stopped (bench agree, signoff sim, ss, 400 MHz,
  2026-12-20). Fix: the chain is one copy of the tree's own clkbuf_16 (its merged copy, as the tree's), so FB's edge
  is the same from the chain as from the tree (model/agree.py, STEP_CELL). After (signoff sim, 400 MHz, 2026-12-20,
  schematic netlists, the cells and table of this step): tt step +80.1 ps (chain 85.3), 141 cycles, a_tr 0.0461
  against a_model 0.0413, fitted level change +5.4 ps against the model's -4.4, step_err_pct 10.44 (26.30 with one
  buf_1 on the former cells); ff one clkbuf_16, +58.1 ps, 114 cycles, a_tr 0.0539 against 0.0471, levels -3.6
  against -14.3 ps, 15.48 (so ff takes two copies since, for a step nearer 100 ps); ss +116.7 ps, 245 cycles, a_tr
  0.0330 against 0.0299, levels -36.1 against +15.6 ps, 44.30 (64.49 before). At ss the levels still part by about
  52 ps as the transistors' VC rises from 0.81 to about 1.05 V after the step: not fixed, the row stays pending there
  (the pump's charge at zero error, which the model has at three VC only, is the next place to look).
- **Bench agree's start kick swamped the step** (bench agree, tt, 2026-12-19, 85 cycles, the step at cycle 30, VCP =
  VC at the model's lock, 0.7215 V): the detector's pulses after the start moved VCP by +0.36 V over cycles 1 to 4
  (the mean of VCP and VC 0.19 V above the lock) and FB was 206 ps early at cycle 12 and still 76 ps at the step;
  the model, started from the transistors' state at cycle 4 while VCP and VC were 118 mV apart, was 88 ps off at
  once, and the fit found no decay (a = 0.01): the bench stopped. With VCP lowered by 1.6 times the model's
  first-pulse charge (a second run at tt, VCP 0.464 V) the kick came the other way, FB 630 ps late at cycle 8, and
  at ff (a private run, VCP 0.626 V) FB swung from +228 to -122 ps before the step (step_err_pct 110). Cause: the
  start's charge is not the model's first pulse and depends on the start. Fix: VCP = VC at the lock again, the
  model from the transistors' state at cycle 12 (after the start's pulses), and a fit that takes off each run's
  own pre-step decay and level. Not met: a private run of that deck on the second run's tt block figures (bench
  loop's frame now holding HOLD high for the first 5.75 ns) gave step_err_pct 68.1: before the step FB wandered
  from -17 to -79 and back to +9 ps, which one exponential does not fit, and after it the transistors answered
  faster than the model (a_tr 0.128 against a_model 0.080, an overshoot of +17 ps); the loop's start within 100
  cycles and the model's gain at this pair (band 0, tap 8, pump code 17) are both still open. At ff (a private
  run of the same deck on bench agree's ff block figures) 85.6: a_tr 0.056 against a_model 0.060, the pre-step
  wander again unfitted.
- **An odd fine code blinds the comparison**: its modulator pattern is 32 cycles, and the mean over it blurs a
  response of 12 to 17 cycles' time constant: the model against itself with the pump's current doubled read 19.7%
  at K = 23 against 38.7% at K = 16 (model, tt figures of tests/cases/params_tt.json). Fix: bench agree runs at the
  SAR's code rounded to a multiple of 4 (a pattern of at most 8 cycles, within 2 codes of the SAR's).
- **Bench agree at ff ran over its 75 minutes** (signoff sim, ff, 2026-12-19, on a machine shared with other
  simulations): the block decks took about 50 minutes, and the loop deck was cut off. Not fixed here.
- **The first beta multiplier moved 4.7% over VDD +-5%** (ord_bias, DC sweep of the schematic at tt, 2026-12-19:
  9.47 to 9.93 uA from 1.71 to 1.89 V). Cause: with VBP's unit pfet (W=4 L=2, VSG 1.39 V at 10 uA) as the core's
  PMOS diode, M2 had 0.2 to 0.3 V of VDS, at the edge of saturation; an NMOS at VBN's density sinking VBP's diode
  was likewise at the edge (VBP's branch 3% under IREF at 1.8 V, 6% at 1.71 V). Fix: the core's PMOS is four units
  (VSG about 1.2 V) and VBP has a branch of its own, fed at a quarter of VBN's density: IREF moves 2.5 to 2.6% over
  +-5% and VBP's unit sources 2.8 to 2.9% under IREF (blk_ord_bias, tt, ss, ff).
- **A start-up device from VPC to VBN left the bias in a second state at ff** (DC sweep at ff, 2026-12-19: below
  VDD = 1.74 V, VPC and VBN tied at 0.55 V with 0.07 uA, the start-up's pull-down MSN too weak at that VBN to turn it
  off). Fix: the start-up device pulls VPC to VSS, which turns the PMOS mirror fully on and lifts VBN past MSN's
  threshold; the deck's ramp and enable starts pass at tt, ss and ff.
- **The filter's block deck ran some 30 times slower with the hold replica and the bias** (blk_ord_lpf at tt: 632 s
  of CPU before it was stopped; 30 ns of its transient took 12,507 Newton iterations). Cause: nodes left floating in
  standby between devices that are all off: the replica's RD (between MPR, off with VBP at VDD, and the open switch
  MPRS) and RR1 - RR2 (between the off replica and the open MNER); with the off bias's VBP (held at VDD through
  MPU2) on MPR's gate each standby copy's time step took about 50 iterations (trials on the deck's first 30 ns: not
  so with VBP from a source at VDD). Fix: MPRU ties RD to VDD and MNRD ties RR2 to VSS while the filter is not
  holding, and ord_bias's start-up stack no longer has a node that floats in standby (MSP2's gate on VSS): 379
  iterations for the same 30 ns, 165 s of CPU for the whole deck at tt.
- **The pump's reference was one line unit, and its current drifted from the line's by about 8% (sigma)**: MR (nfet
  W=1 L=0.3) alone copied the line's starving units, so a single small device set the loop gain (about +-24% at 3
  sigma, from the converter's own diode unit in a 5-sample run). Fix: the reference is a long device (MRL, W=0.9
  L=1.2) beside three strings of four line units in series (MRS1..MRS4), 4.7 um2 against 0.3, and the source units
  are at L = 1 (PMOS W=16, NMOS W=4). A long device alone falls from 2.2 to 1.55 of a unit's current over VC 0.5 to
  1.3 V and a string alone rises from 0.82 to 1.0 (plain ngspice on the kit's models, tt, ss, ff); the pair tracks
  the line within about 3% over the range. Mismatch run of blk_ord_cp_bias at tt, VC 0.75 V, code 10 (signoff sim
  --samples 30 --seed 1, 2026-12-19, schematic netlists): pump against line 1.5% (up) and 3.9% (down) sigma, the
  reference against a line unit 1.4%, the down side's own segment path 2.7% (its two-segment PMOS feed and NMOS
  diode bank), up against down 3.7%.
- **A first mismatch run of that deck overstated the spread** (trk_up sigma 6.3%): its probe of the line's forty
  units was one instance with m=40 and no mult, and the kit's models scale the mismatch by 1/sqrt(l*w*mult), so the
  forty units got one unit's spread. Fix: the probe carries mult=40, as xschem writes every multiplied device.
- **The follower's tails (0.3 of a unit, from NG and PG) held the dummy node only up to codes 5 to 11**, while ss
  at 400 MHz locks at code 23. Fix: ord_cp takes ord_bias's VBN (a new port after VBPC), passes it to TBN while EN
  is high, and each tail is ten nfet W=2 L=2 units (the PMOS tail through a mirror MTR/MTD), about 100 uA at IREF =
  10 uA; the amplifiers are sized for it (lvt input pairs W=20 and W=40, mirrors W=40 and W=20, L = 1), since a
  regular PMOS pair at 100 uA needs about 1.2 V of VSG and left its tail in triode at VC 0.75 V.
- **The NMOS source units sat at 87 mV at VC 0.5 V** (blk_ord_cp_bias, tt, the cell of commit 69b021b; about 110 mV
  at ss on the prototype with the L = 1 units), under 4kT/q at 125 C (137 mV). Fix: the cascode gate diodes MBN and
  MBPS at L = 8 (from 4): 177 mV at ss (blk_ord_cp_bias, ss, 2026-12-19).
- **The pump's dynamic up/down match is some 5 to 9% against 0.2 to 0.8% static** (blk_ord_cp's dynamic pumps, 400 ps
  one-sided pulses as in bench model's pump deck; figures in ord_cp's text). Cause, from the prototype's waveforms
  (plain ngspice, tt, 2026-12-19): the detector raises UP before it drops UP_B, so both up switches are off for
  about 90 ps and ZP stores the up current; that charge drains through the PMOS switch that is on, whose
  on-resistance at mid-range VC is about 14 kohm (ZP about 0.28 V above OUT), in about 2 ns, so the share that
  reaches OUT grows with the UP pulse's width. Tried: CD W=L=25 (8.3% against 6.0% at the tt lock, pump alone), PMOS
  switches W=8 (15.4%), NMOS halves on the up switches (23.9%), the bias nodes held by 0.8 pF (8.1%), DUM held by an
  ideal source as an experiment (8.5%: the follower is not the cause). Not fixed in ord_cp: make-before-break
  drive of the up switches (from ord_pfd) would remove the stored charge.
- **Loads left out of the loop's path**: the loop, model and agreement benches drove the replica tree from ord_obuf
  with no output route (blk_tree and blk_ord_obuf carried its 40 fF, the benches did not: about +52 ps from IN to FB
  at ss, by the review of ac665b6); ord_line handed the T0-to-ord_dsm and even-tap-to-ord_ahd routes to ord_core,
  which had none; and the kit cells (the tree's six clkbuf_16, the flops and gates of ord_ahd, ord_bbpd, ord_pfd,
  ord_dmux2, ord_line's and ord_core's inverter and and2b) switched with no drain junction, as the kit's
  sky130_fd_sc_hd.spice carries no junction areas. Fix: the route is the tree fixture's first part (counted once;
  the two decks dropped theirs); ord_core carries 3.4 fF on T0 (40 um of met1) and 1.7 fF on each even tap (20 um),
  ord_line the same 1.7 fF on each odd tap and 3.4 fF on FI, so stages and the matched path stay equal; each kit
  cell's output carries an estimated junction capacitor (0.4 to 0.5 fF, 3.5 fF for clkbuf_16), sized from its drain
  widths in the kit's netlist and the kit's models over a full swing (a one-off trial of single devices at tt,
  2026-12-19; the rule is in each cell's text). In the fixed-path trial at ss (below) they cost about 110 ps of
  reach: TREE to FB +23.5 ps, each of the six stages +10.0 ps (with 2.55 fF a tap for ord_ahd's route, the first
  estimate; 1.7 fF in the cells now), REF to T0 +19.4 ps (T0's route and the input stage's new gate).
- **Too little reach at ss and 400 MHz** (met later on the schematic: the last lines of this entry): reach is the largest extra delay of the returned clock after
  the tree with which the loop still locks, P - (t_fix + 6 d_min) with d_min the stage delay of band 00 at
  VC = 1.3 V. A fixed-path trial (the whole ord_line, band 00, VC = 1.3 V, tap 6, ord_obuf, the tree fixture and
  ord_core's loads on FB, REF, T0 and the taps; ngspice through the deck's header at ss, 7th REF edge, 2026-12-19)
  read 197.9 ps with the cells of ac665b6 and the loads left out (REF to T0 114.4, stage 143.4, T6 to TM 401.9,
  ord_obuf 133.6, TREE to FB 792.0 ps) and 148.3 ps with the loads in (2.55 fF a tap then), the input stage gated
  and ord_tmux5's output chain cut to one inverter. Kept: ord_tmux5 drives OUT from one inverter, 1.3/2.6 (M -> MK ->
  ord_obuf's NAND -> its driver, three stages at a fanout of about 3: T6 to TM 339.2 against 401.9 ps, ord_obuf
  140.9 against 133.6 on MK's slower edge); ord_ibuf's EN device 5.2 um and its output inverter 3.4/1.7 (REF to T0
  132.8 against 133.9 ps, 0.7 ps off each stage). t_fix in that trial: 1428.3 ps at ss (REF to T0 132.8, T6 to TM
  339.2, ord_obuf 140.9, TREE to FB 815.5). Tried and dropped: ord_dcell's starving devices at twelve units
  (ord_hcell eighteen) gave 133.5 ps a stage and 270.4 ps of reach, but left bands 00 and 01 with no overlap at ss
  (line bench, ss: band 00 134.3 to 207.6 ps, band 01 213.4 to 373.0 ps), against the row's 10%; ten units 143.5
  ps against 153.4 with eight (2.55 fF a tap); switches at 6/3 (158.9 ps) and 3/1.5 (157.2) against 153.4 at 4/2.
  What is left: about 169 ps at ss (2500 - 1428.3 - 6 x 150.5, the line bench's d0_fast_ps at ss with eight units). Cause: the fastest band at ss is set by its fixed part (t0 about 120 ps at ss) and by
  the starving devices, and more starving current narrows every band; a faster band 00 needs the band plan (CB0,
  CB1) and the converter's range redrawn with it. Fix (the step that draws the line): the fixed path made faster
  rather than the band (each part in its block deck at ss, signoff sim, schematic netlists, 2026-12-20, rising
  edges): ord_tmux5 with one transmission-gate level in place of two (T6 to OUT 378.9 -> 234.3 ps), ord_ibuf sized
  for speed alone with the taps' dummies a cell of their own, ord_tload (REF to T0 130.3 -> 96.8 ps), ord_obuf an
  inverter pair in place of its NAND2 (TM to TREE 142.0 -> 117.8 ps). Bench model at ss and 400 MHz then read t_fix
  1264 ps and reach_ps 320 (signoff sim, 2026-12-20), against 1470 and 110; the line bench's stage_fast at ss stayed
  at 149.6 ps and band_overlap at 22.3%. The band plan by starving units (its own section below) was measured too
  and not kept.
- **The reference kept toggling inside the IP in standby**: ord_ibuf, the input stage of REF, FB and the copies
  before ord_bbpd and ord_ahd, was a plain buffer, so with REF running in standby T0 clocked ord_dsm (about 56 uA)
  and REFA and REFB clocked ord_ahd, ord_div4 and ord_bbpd. Fix: ord_ibuf's first stage is a NAND2 of IN and EN
  (port EN after IN), on every copy alike so REF's and FB's paths stay equal; the line bench adds a standby run with
  REF running (standby_run_0_na, standby_run_core_na).
- **Every operating point of the line bench's runs took gmin stepping, and optran from rest gave a wrong one**: even
  at tt direct Newton fails on the line deck (dynamic gmin stepping in every run), and at ff -40 C true gmin
  stepping (35.0 s and 3505 iterations for one operating point of the fixed-path deck at ff). Tried, each on that
  deck at ff (ngspice through the deck's header, 2026-12-19): gmin stepping skipped so that source stepping runs
  (it fails, then ngspice's default transient operating point, 33.6 s), 20 source steps (fails likewise, 40.4 s),
  spice3 gmin stepping with 500 Newton iterations (51.2 s); and at ss an operating point by a 4 ns transient from
  rest (optran 0 0 0 10p 4n 0, about 20 s) left ord_vcvt's L = 8 leaker nodes unsettled (F1 at 2.79 V against 0.19
  V, VN 0.71 V against 1.26 V), so the line's first edges were lost (T6's seventh rising edge a period late): not
  usable while ord_vcvt has nodes that settle over microseconds. Open: the line bench still takes one gmin-stepped
  operating point a run.
- **The line bench's pulse guard fails at ss, band 11 at the slow end**: with the loads of this change (1.7 fF more
  on every tap for ord_ahd's route, ord_core's wires, the gated input stage), the high pulse at T10 keeps 0.473 of
  its width at T0 (guard 0.5 to 1.5; line bench, ss, eight starving units, 2026-12-19), so line_post exits 1 and
  the line rows at ss read "not measured". The delays themselves are the first edge's (the five two-stage segments
  2513 to 2622 ps, within the guard): stage_min 150.5 ps, stage_max 1282.3 ps, band overlap 32.8% (00-01), 51.2%,
  73.2%, worked from the same log. At tt the ratio is 0.954 (twelve units) and at ff 0.977. Cause, not separated
  by a run: at 1.28 ns a stage the slow end's edges are about as long as the bench's 2.44 ns pulse, so the pulse
  shrinks from stage to stage, and the extra tap load tipped it past half; the former loads were not rerun at ss.
  Open.
- **The line bench's cost, recorded** (CPU seconds of the signoff sim process tree, user + system, on a machine
  shared by seven sessions, 2026-12-19): before this change (cells and decks of 69b021b), bench line at tt 796 s,
  bench tuning at tt 239 s (ss and ff not rerun before). After (eight starving units): bench line at tt 839 s, ss
  797 s, ff 1124 s (26.8 min wall, under the 30-minute limit only just; every operating point still by gmin
  stepping, the entry above); bench tuning at tt 257 s, ss 261 s, ff 234 s (its least slope, band 00, 26.1 / 28.1 / 18.8 ps/V at tt / ss / ff). Each bench is one ngspice process; the tuning
  deck now runs its transient from the control block and ends with quit (without it ngspice in batch mode ran the
  transient a second time and the second set of .meas failed). Not cheaper: open (ci_budget).
- **Bench model stopped on a singular-matrix warning once the bias and the range loads were in** (bench model at
  tt, ss and ff, 400 MHz, 2026-12-20, schematic netlists): 33 of the line deck's 36 operating points at tt now left
  direct Newton (2 before), and ngspice printed "singular matrix: check node xl.xtm.m" (ord_tmux5's middle node,
  where every device is off at the first iterations from zero) or "check node refa" (a gated ord_ibuf's output)
  before dynamic gmin stepping solved the point; the bench's list of fatal log lines held that warning, so every
  corner stopped in its line deck. Fix: the warning alone no longer voids a run (an operating point that no method
  solves still prints an Error line, which does), as in the loop bench's list, with a test.
- **The logic's table aimed at a = 0.05 and left f_ref/BW under 80 at 400 MHz** (model/gen_table.py on bench model's
  figures with the bias and the range loads, tt, ss and ff, 400 MHz, 2026-12-20): the code with the least worst
  |ln(a/0.05)| over a pair's lock points gave f_ref/BW 66.3 at tt (band 0, tap 9, code 14 of the earlier table;
  73.4 at code 12 of the first regenerated one) and 69.9 at ff (band 1, tap 8, code 5): the loop's fractional
  latency and the ripple pole put the bandwidth at about 1.2 times 2 pi/a, so a = 0.05 is f_ref/BW near 103, not
  126. Fix: the generator judges each code by the rows' own figures at each lock point, on the model at that
  point's corner and frequency (fewest points outside f_ref/BW 80 to 200 or under 55 deg, then the least worst
  distance from 126.5), with tests; tt 400 MHz then locks at code 10 (f_ref/BW 96 to 165 over the pair's points),
  ss at 22, ff at 3.
- **Some pairs' lock points span more loop gain than one pump code holds** (the same table, 2026-12-20): over a
  pair's lock interval the line's gain changes with VC, and across corners and 200 to 400 MHz five pairs (band 1
  taps 7 to 9, band 2 taps 6 and 7) see f_ref/BW range by a factor 2.6 to 3.5 at any one code, more than the
  row's 80 to 200 (2.5); the table's header lists the eight points left outside (tt 330 MHz at 75; ss 200 to
  260 MHz at 217 to 318; ff 290 MHz at 74). Open: a pump code that follows the lock VC, or a line whose gain
  changes less over a pair's interval; of the rows' own points, ss 200 MHz lies among them.
- **Every operating point of bench model's block decks fell back to gmin stepping at -40 C, and the line's latches
  started each run in a state of their own** (bench model, clean-clone CI run of e02f443, 2026-12-20, schematic
  netlists): at ff and ss direct Newton failed from ngspice's default start on all 36 operating points of the line
  deck, and on the pump's 9 (8 at ss), the filter's 8 and the bang-bang deck's one, each then about 2,400 iterations
  of true gmin stepping (about 22 CPU-s a point of the line at ff: the line deck 1,560 of the point's 2,049 CPU-s at
  ff, 400 MHz). Cause: Newton needs a start near the solution at every node of the circuit, the loads' too (tree,
  ord_ahd, ord_pfd, the flops); shunts of 1e8 to 1e12 ohm, gminsteps, itl1, srcsteps and gmin 1e-10 did not help,
  nor a nodeset of the line's own nodes or of the top-level nodes alone (trial decks at ff). At tt Newton converged
  on most points, but the latches of ord_tmux5, ord_dmux2 and ord_pfd are bistable with every tap low, and each
  operating point left them in a state of its own: at the same VC and band, the stage delay td moved by up to 2.6 ps
  between states (a first trial that started every line run from the first operating point's state moved the loop
  gain a at the tt 400 MHz lock point by 9%). Fix: each block deck starts from a nodeset of its own circuit's
  operating point made in the same run at the deck's first condition; for the line, that operating point starts from
  a settling run of six REF edges at 400 MHz with D low, so that every line run starts with the latches as a running
  line holds them between edges (ord_tmux5 at SEL's code, ord_dmux2 at D, ord_pfd reset). Figures (bench model at
  400 MHz, 2026-12-20, schematic netlists, against the CI run): at ff the line deck 0 gmin-stepped points of 36 and
  690 CPU-s (the settling run 152 s more), the whole point 1,296 CPU-s against 2,049; td within 1.3 ps of the CI's,
  band 0's t_fix 3.6 ps and t_tree 1.6 ps above it (gmin stepping from the default start left ord_dmux2's Q high
  with D low), f_ref/BW 99.37 against 99.54, PM 83.01 against 83.02 deg, reach_ps 1200 against 1210. At tt 0 of 36
  and 495 CPU-s (the settling run 57 s), the point 958 CPU-s against 880 (few of its points needed gmin stepping
  before; the machine was shared by eight simulations); td within 1.5 ps of the CI's, whose points mixed states,
  loop gain a 0.0512 against 0.0540, f_ref/BW 104.5 against 98.2, PM 81.8 against 81.3 deg. Two runs of the line
  from the settled start by different routes (from the settling run's end directly, and through its operating point)
  gave td within 0.09 ps at tt. The pump deck still steps 5 of its 9 points (dynamic gmin stepping, which completes
  at once), the filter 1 of 8.
- **Bench loop at ss drifted past the project's 5 ps from the first regenerated preset** (signoff sim, loop, ss,
  400 MHz, 2026-12-20, schematic netlists, the cells with the bias and the range loads, band 0, tap 6, pump code 22):
  from VC 0.64 V the start's kick put FB 990 and 588 ps late on cycles 2 and 3 (init_err_ps 366.9), the loop
  undershot to -19.4 ps by cycle 60 and was still coming back across the hold window: hold_drift_ps 5.58,
  hold_err_ps -15.17. From 0.68 V the start was 138.2 ps, under the bench's 150 ps, so the bench stopped (its errors
  read from the same run: an undershoot to -40.8 ps by cycle 30, hold_err_ps -9.83, hold_drift_ps -0.23). Cause: the
  slow loop at ss (the model's a = 0.034) leaves a tail that grows with the start's error. Tried: a start from
  0.67 V, between the two (the clean-clone CI run of commit c5f5aa3, 2026-12-20): init_err_ps 311.8, an undershoot
  to -17.8 ps by cycle 66 and a return to -9.6 ps with a time constant of about 25 cycles, so the hold window's
  first 32-cycle mean (cycles 69..100) was still -14.9 ps: hold_drift_ps 5.11. Fix: the ss preset settles for 140
  cycles (4.7 of the model's time constants at ss) before its hold window; tt and ff keep 100. Its run (signoff sim,
  loop, ss, 400 MHz, 2026-12-20): init_err_ps 311.8, hold_err_ps -10.01, hold_drift_ps +0.20, 31.4 CPU-minutes
  against 24.3.
- **The model left out the converter's lag, and bench agree read 41.5% at tt** (bench agree, tt, 400 MHz, signoff
  sim, 2026-12-20, schematic netlists: a_tr 0.0681 against a_model 0.0710, step_err_pct 41.51, the same figure as
  the clean-clone CI run of c5f5aa3). The gains agreed; the shapes did not: after the step the transistors' FB - REF
  stayed at -110 to -112 ps for six cycles (VC turned at cycle 36 and had fallen 15 mV by cycle 41 while FB - REF
  had not moved) and then recovered faster, with an overshoot of +5.7 ps, where the model recovered at once and
  without one. Cause: ord_vcvt's outputs VN and VP drive the starving gates of every stage and lag VC; an ac
  analysis of the line deck's circuit at tt and VC 0.7755 V (a trial outside the bench) gave VN a first-order lag
  of 2.9 to 3.4 ns and VP one of 6.3 to 7.9 ns (1 to 20 MHz, from each one's phase), one to three periods at
  400 MHz, and the model read VC at once. The same transistor run, compared offline with the model given those two
  lags and the converter's state at cycle 12 from the run's own VC waveform: step_err_pct 17.3 (a_model 0.0619);
  with one lag of 5 ns and the converter settled at cycle 12: 24.0. Fix: the model carries the two lags (exact
  for each segment of VC, and in L(z)); bench model's line deck measures them by an ac analysis at three VC; bench
  agree starts the model's converter from the transistors' VC through the lags. At that lock point the lags move
  f_ref/BW from 92.0 to 78.7 and the phase margin from 80.4 to 74.1 deg (the same offline model). Bench model then
  measured the lags at every corner (tt: VN 5.9, 2.9 and 2.3 ns, VP 12.7, 6.1 and 3.8 ns at VC 0.5, 0.9 and 1.3 V),
  and at tt and 400 MHz its f_ref/BW fell to 79.4, under the bandwidth row's 80, on the table's code 10: the table
  was made again on the model with the lags (tt's lock from code 10 to 9, ss's from 22 to 19; the loop presets with
  it). Runs on that tree (signoff sim, 2026-12-20, schematic netlists): bench agree step_err_pct 10.49 at tt (a_tr
  0.0555 against a_model 0.0486) and 5.74 at ff (0.0735 against 0.0695); bench loop at tt hold_err_ps 5.27,
  hold_drift_ps -0.23, and at ss -7.06 and -0.13.
- **A coarser step for the pump deck moved its figures** (bench model's pump deck at tt, 2026-12-20: the deck of a
  signoff sim run, rerun in ngspice outside signoff on the same header and netlist files with only its largest step
  changed): T/50 in place of T/150 (50 ps, 897 time points a run against 2,111) took the deck from 258 to 115 CPU-s,
  but moved the unit currents by up to 19% (code 1 at 0.5 V: 0.589 against 0.726 uA) and q0 by up to 2.0 fC (code
  23 at 1.3 V: -5.98 against -3.95 fC; code 8 at 1.3 V: 0.004 against 0.50 fC). Not kept: the pump deck stays at T/150, and its cost is in the README's CI budget.

## The drawn leaves (layout/ord_line.tcl)

- **ord_bias's RB could not be drawn** (res_high_po, W = 1, L = 36.2): Magic's sky130A rules draw the p+ poly
  resistor at the fixed widths 0.35, 0.69, 1.41, 2.85 and 5.73 um only. Fix: RB is a res_high_po_1p41 (W = 1.41) of
  L = 51.5, the same resistance with the kit's end term (12.138 against 12.139 kohm at tt with 0.12 V across,
  single-resistor operating points with signoff's model header, 2026-12-20; a straight scaling to L = 51.0 would
  have left it 1% low). IREF in blk_ord_bias (signoff sim, schematic netlists, 2026-12-20): 9.98, 10.26 and 10.16 uA
  at tt, ss and ff, against 9.98, 10.34 and 10.09 uA with W = 1 (the 1.41 model's corners spread 0.4% less). Drawn
  as four series segments of the kit generator, extracted at l = 51.49.
- **ord_dmux2's schematic holds three ideal capacitors** (CW_M, its wire estimate, and CJ_W, CJ_Q, the junction
  estimates on the kit cells' outputs), which signoff's LVS refuses ("the schematic holds ideal elements"). The drawn
  leaf carries those loads itself (its extraction: 76.0 fF of wiring in all). The scratch check matched the layout
  against the schematic netlist with those three lines taken out (build/lvs/, not committed); the cell's owner takes
  them out of cells/ord_dmux2.sch once ord_dmux2 gets its layout key.
- **ord_dmux2's two taps ran side by side** (the first drawn form: T0 and T1 on adjacent metal3 tracks, 0.3 um
  apart, 11 um each to the cell's left edge): its extraction (signoff run build/scratch.toml --only pex,
  2026-12-20) coupled T0 to T1 by 1.36 fF, and T1 to M by 0.98 fF through I1's gate riser beside O1's, with 4.2
  and 5.1 fF of wiring on T0 and T1. Fix: T0 and T1 leave at the top edge on metal4 from one track row, and O1's
  gate riser moved to its far side: 2.75 and 3.29 fF, no T0-T1 coupling left, T1 to M 0.37 fF (same run, after).
- **ord_ahd's schematic holds thirteen ideal capacitors** (CJ_S2, CJ_S4, CJ_S4N, CJ_S6, CJ_S6N, CJ_S8, CJ_S8N,
  CJ_S10, CJ_S10N, CJ_P1, CJ_P2, CJ_HRAW and CJ_HARM, the junction estimates of 0.5 fF on the kit cells' outputs),
  which signoff's LVS refuses, as ord_dmux2's three. The drawn leaf carries those junctions in its kit cells'
  extracted devices. The scratch check matched the layout against the schematic netlist with those thirteen lines
  taken out (build/lvs/, not committed); they come out of cells/ord_ahd.sch when the line is drawn and extracted.
- **ord_ahd's first drawn form left one gate open in its GDS**: XDEC's A2 contact sat at 1.6075 um into the cell,
  off the 0.005 um grid, so the mcon's edges rounded unevenly and it came out 0.165 um wide; Magic's own extraction
  of the .mag counted it as a contact, but the GDS that Magic writes (which signoff checks) held no mcon cut there,
  so LVS found S8 open at XDEC (112 nets in the layout against 111) while DRC passed (an li pad under metal1 with no
  cut breaks no rule). Fix: every kit-cell pin point on a 0.01 um grid, and layout/ord_line.tcl's pin_riser stops
  with an error on a point off the 0.005 um grid (signoff run build/scratch.toml --only drc,lvs,pex, 2026-12-20:
  match after).
- **ord_vcvt's first drawn form broke metal2 spacing between pads of one net**: MNF1's NA riser (its drain, metal2)
  passed 0.055 um from the via2 pads of two NA gate risers on NA's track (Magic met2.2, 10 places; KLayout m2.2, 2):
  the script's riser check looks only at pairs of different nets, and DRC does not know nets. Fix: leaf_route joins
  one net's via2 pads closer than 0.42 um with metal2 (DRC 0 after, same command and date; ord_dmux2 and ord_bias
  keep their area, wiring and LVS figures, as they have no such pair).
- **ord_tload's schematic holds one ideal capacitor** (CW_X, 1.3 fF, its wire estimate on X), which signoff's LVS
  refuses, as ord_dmux2's three. The drawn leaf carries X's wiring itself (6.41 fF in its extraction). The scratch
  check matched the layout against the schematic netlist with that line taken out (build/lvs/, not committed); it
  comes out of cells/ord_tload.sch when the line gets its layout key.
- **ord_ibuf's first drawn form put 6.6 fF of wiring on X**, its NAND's output (signoff run build/scratch.toml --only
  drc,lvs,pex, 2026-12-20: 24.7 fF of wiring in the cell). Cause: both rows sat on their rails, so beside MNE's 7.2 um
  fingers the short MN1 and MN2 reached the channel by risers of about 8 um (MN1's drain, MN2's gate), and MP1's and
  MPE's drains came down from the PMOS row's far side. Fix: both rows aligned on the channel (the NMOS tops on MNE's,
  the PMOS bottoms on MP2's; the supply contacts take the long straps): X 4.59 fF, the cell 21.1 fF (same command
  and date).
- **ord_tload's first drawn form loaded its tap less than ord_dmux2 loads T1** (a compact cell 10.1 um tall, IN on its
  top track, 3.7 um of metal4 to the top edge): IN carried 1.87 fF of wiring against T1's 3.29 fF in ord_dmux2 (signoff
  run build/scratch.toml --only drc,lvs,pex, 2026-12-20, both cells in the run), so T1 would have carried 1.4 fF more
  than T2 .. T5. Fix: the cell at ord_dmux2's heights (rails, rows, top edge) with IN's track on ord_dmux2's T1
  track, so IN's metal4 and gate risers are as long as T1's: 3.12 fF (same command and date). X grew from 5.3 to 6.41
  fF with the taller drain columns.
- **ord_dcell's first drawn form broke metal3's least area on C0X's track** (Magic met3.6, 5 places; KLayout m3.6, 1;
  `signoff run build/scratch.toml --only drc,lvs,pex`, 2026-12-20; LVS matched). Cause: CB0X's top plate came down
  0.11 um from MB0X's riser, so the track with its via pads was 0.51 x 0.4 um (0.204 um2, under 0.24). Fix: the
  plate's metal4 comes down 0.41 um from the riser, inside the plate's own metal4 (DRC 0 after, same command and
  date).
- **The input stage and the output buffer were slower than their loads need, and the dummy mux inputs held the input
  stage's first gate at the mux inputs' sizes** (blk_ord_ibuf and blk_ord_obuf at ss, signoff sim, schematic
  netlists, 2026-12-20, the former cells in the decks of this change: REF from a clkbuf_4 carrying ord_core's three
  copies; IN from a copy of ord_tmux5's path to its 1.3/2.6 output inverter): REF to T0 130.3 ps rising, TM to TREE
  142.0 ps rising (M to TREE 221.4), parts of t_fix, which leaves about 110 ps of reach at ss and 400 MHz. Cause:
  ord_ibuf's NAND2 (1.3/0.65) doubled as the dummy mux input on T2 .. T5, so it could not grow; ord_obuf's NAND2 put
  an EN stack in its rising path, which the line does not need (it parks TM low). Fix: a dummy of its own, ord_tload
  (ord_tmux5's input inverter with its output loaded as in the mux: within 0.05 ps of the real input at ss, tt and
  ff, blk_ord_tload); ord_ibuf at 2.6/1.8, EN device 14.4, inverter 4.6/2.3 (96.8 ps rising, 110.0 falling at ss);
  ord_obuf an inverter pair 3.4/1.8 and 11/3.6 (117.8 ps rising TM to TREE, 191.8 from M). Both are sized for the
  rising edge, which the loop aligns; their falling delays set the high times. Tried and dropped (trials of the
  decks' circuits with candidates side by side, ngspice through the ss header, 2026-12-20; rising / falling at ss):
  ord_ibuf's first stage at 3.4/1.7 and 4.2/2.1 (103.0 and 100.8 ps, REF's edge 124 and 146 ps against 115: little
  gain for REF's load), at 2.6/2.0 with a 4.6/2.3 inverter (94.1 / 111.7) and 2.2/2.0 with a 5.2/1.7 inverter (86.9 /
  130.4): the taps' high time 22.9 and 48.8 ps longer than with the former cell, against 18.4 kept; its EN device at
  four times MN1: +3.0 ps. ord_obuf's first stage even at 2.6/1.3 (201.5 / 242.4 from M) or PMOS-heavy at 4.4/1.6
  (209.3 / 226.7) and 4.0/1.3 (216.6 / 222.7: the NAND's delay again), the NMOS-heavier 2.6/1.8 with a 10/3.3 driver
  (182.6 / 245.3: the tree clock's high time 20 ps longer still), drivers of 14/4.7 and 16/5.3 (196.4 / 235.8, 201.3
  / 244.3: NB's load outgrows OUT's gain). Costs kept: ord_ibuf's falling minus rising delay grows by 18.4 ps at ss
  (the muxes' windows: blk_ord_dmux2 win_hi_min_ps 439.1 to 412.8, blk_ord_tmux5 317.5 to 292.3 at ss), ord_obuf's by
  42.8 ps (the tree clock's high time), ord_ibuf's EN-low copy with REF running draws 8.7 nA at tt (4.3 before:
  IN's edges pass more charge through the wider MN1 and MNE), ord_obuf's standby leakage 36 nA at ss (20 before).
  What is left: bench model at ss and 400 MHz with these cells (signoff sim, schematic netlists, 2026-12-20, 8.7
  CPU-minutes) reads reach_ps 170.0 (110 in the CI run of 9bd543e), t_fix_ps 1412.1, d_min (td_b0_fast_ps) 155.5,
  lock at band 0, tap 6, VC 0.758 V, f_ref/BW 113.7, phase margin 75.1 deg: short of the 260 ps wanted. The logic's
  table and the loop presets were made on the former cells and were not remade here.
## The drawn top cell (ord_line, layout/ord_line.tcl)

Each from `make layout`, then `signoff run build/scratch.toml --only drc,lvs,pex -v` (a scratch configuration of
kind analog under build/, not committed: ord_line with layout build/gds/ord_line.gds and schematic
build/lvs/ord_line.spice from `make lvs-netlists`), 2026-12-20.

- **ord_bias's and ord_vcvt's resistors extracted as res_generic_po in the top cell** (LVS: "res_generic_po: 2 in
  the layout, 0 in the schematic"), though each leaf alone matched. Cause: the GDS of ord_line, written in the
  same Magic session after the leaves' own GDS, held no layer 86/20 (the p+ poly resistor's implant marker) in the
  resistors' cells; a trial Magic run that wrote ord_line first and ord_bias after gave the marker in ord_line's
  GDS and none in ord_bias's: a second GDS write of such a cell in one session leaves the marker out. Fix:
  draw_ord_line saves ord_line and writes its GDS from a Magic of its own (exec, the same magicrc).
- **ENB's bridge between XDFI and XHC broke capm.11** (Magic: metal3 within 1.34 um of XDFI's MIM loads; KLayout
  capm.2b_a): the bridge jogged up 0.25 um to ord_hcell's track height 0.3 um past XDFI's right edge, beside the
  loads' capm. Fix: ENB's jog stands at XHC's side of the gap (B0, B1, EN keep theirs at XDFI's side, which FM's
  via needs).
- **XENB's PMOS body was a well of its own** (LVS: "port VDD lacks 1 pfet_01v8_hvt body"): the kit tap cell was
  placed by its box in Magic, which takes in the kit cells' n-well overhang, so it stood 0.38 um off the inverter
  and its VPWR rail did not reach the inverter's, and the tap's well tied to nothing. Fix: the tap abuts by the
  width of its VPWR rail label.
- **The channel's VSS shield floated**: G1, G2 and the metal5 over them were drawn with no path to VSS; LVS passed
  (a net with no device) and the extraction showed the shield as a net of its own, 51 fF to VN and to VP. Fix: G1
  and G2 run on to the VSS trunk (via3, via2); VN's capacitance to VSS went from 57.5 to 108.8 fF with it.
- **VN and VP coupled by 63.0 fF** in the first channel (the two side by side on metal4, 0.3 um apart, about 270
  um; extraction at commit 8b22c53): the two move in opposite directions when VC moves, so the coupling loads each
  about twice over. Fix: GM, a VSS wire (metal4 0.4 um) between them, joined to G1 past VN's right end: 33.9 fF
  left (commit 971c912), most of it in the slices' own adjacent VN and VP tracks.
- **The drawn line is about twice as slow as its schematic at its fast end** (a trial: bench line on the
  extraction of commit 8b22c53 through a scratch configuration, `signoff sim build/xline.toml line --corner tt`
  and `--corner ss`, and at tt and ff on the extraction of 971c912, 2026-12-20; docs/layout.md has the table):
  band 0 at VC = 1.3 V gives 239.2 ps a stage at tt, 304.6 ps at ss and 184.2 ps at ff, against 116.8 ps on the
  schematic at tt (same date) and the drawn line's row drawn_stage_fast, at most 200 ps; the slower bands lose less
  (1.34 to 1.75 times at tt); at ff band 3's slow end kept 71 ps of T0's 2.51 ns pulse at T10, the pulse eroding
  fastest in D9, which drives T9, the heaviest tap, and in D10 after it (1.76 ns at T8, 1.27 at T9: a one-off
  ngspice run on the deck's copy). Causes: the slices' own
  wiring (ord_dcell's X 19.8 fF and OUT 15.1 fF in its own extraction), which no schematic estimate carried, in
  every stage; and the odd taps' routes to XAHDD (5 to 20 fF over the even taps), which make the two-stage
  segments rise along the line, 461.9 to 506.0 ps from T2 -> T4 to T8 -> T10, about 3 ps a fF (the schematic's
  agree within 0.4 ps). Not fixed: the stage is to be sized again for its drawn nodes, or its slice's nets
  shortened, and XAHDD's inputs replaced by single-input dummies at the corridors' ends (a change to
  cells/ord_line.spice); the line bench's window does not hold band 3's slow end on the drawn line (no figure).
  Fixed in part since (docs/layout.md, "The line bench on the extraction"): ord_dcell drawn in columns (X 8.2, OUT
  10.2 fF in its own extraction) and a kit flop on each odd tap in place of XAHDD (odd taps 19.0 to 22.2 fF, even
  15.7 to 15.8): band 0 at VC = 1.3 V reads 178.9 ps at tt, 228.1 ps at ss and 137.5 ps at ff on the extraction of
  commit e04fa13, still over 200 at ss; band 3's slow end keeps its pulse at ff (w3_slow_ratio 0.95) and is
  measured at tt and ff (1419.2 and 1321.2 ps), not at ss (the deck's window).
- **ord_dcell drawn again in its row-and-channel form, its columns reordered, cut X only to 14.6 fF** (commit
  df8a058: the stage's columns at the left edge, each switch beside its inverter, the strips at the right, the
  rows and the channel of tracks between them kept; `signoff run build/scratch_dc.toml --only drc,lvs,pex`, a
  scratch configuration of the two slices, 2026-12-20): X 19.8 to 14.6 fF, OUT 15.1 to 14.7 fF, band 0 at VC = 1.3 V
  239.2 to 221.6 ps at tt and 304.6 to 281.7 ps at ss (bench line on the line's extraction, build/xline.toml).
  Cause: with the NMOS at the bottom and the PMOS at the top, every device on X reaches X's track across the channel
  (about 10 um) on a riser of its own, beside the riser of its other contact 0.44 um away: X to C0X 2.09, to C1X
  1.92, to P1 1.38 fF; metal1 jogs that moved those risers 0.5 um apart (7dd9752) gained 1 fF. Fix: the column form
  (97e3f22): each NMOS right under its PMOS, 1.24 um apart between the rows, X and OUT on metal2 runs under the NMOS
  row: X 8.2, OUT 10.2 fF, band 0 at VC = 1.3 V 191.2 ps at tt and 243.1 at ss with XAHDD still in place.
- **ord_hcell's first draw in columns failed LVS** (2026-12-20, not committed: 18 nets in the layout against 19):
  MN1 as two fingers of 1.85 um in two columns put the second finger's N1 riser across X's metal2 run (X and N1 one
  net), and CB0Y's top plate dropped at x = 15.6 um, inside CB1Y. Fix: MN1 as one finger of 3.7 um in one column,
  X's and OUT's runs 0.245 um under its diffusion, CB0Y's drop inside CB0Y (commit f63149d: DRC 0, LVS match).
- **A contact on the kit flop's D label met the cell's own metal1** (DRC met1.2, five errors, the first draw of
  XAH1 .. XAH9, 2026-12-20): the mcon's metal1 pad (0.26 x 0.4 um) at the label's centre lay 0.025 um from the
  cell's metal1 strap over D (from 1.415 um). Fix: the contact 0.26 um lower, in the lower part of D's local
  interconnect (0.715 .. 1.415 um), clear of it.

## The benches' cost (bench model's decks, bench line)

- **A nodeset of bench line's own first operating point did not make its runs at ff cheaper** (signoff sim, line,
  ff, 2026-12-20, schematic netlists). Tried: bench line as a command bench that ran, at corners below 0 C, a short
  deck of the same circuit at its first condition (band 0, VC 1.3 V, `op` only) and started every operating point
  of the deck from its node voltages (model/bench.py's nodeset_deck and nodeset_lines; commits cf02af6 and c4ac4de).
  With the eight runs already stopped at their last measure, the run without the nodeset took 408.6 CPU-s (all 14
  operating points by dynamic gmin stepping, 13,730 of its 61,158 Newton iterations), and with it 412.3 and 401.2
  CPU-s in two runs (the short deck 8.9 of the 401.2): 7 of the 14 points still left direct Newton (the runs of
  bands 2 and 3, where B1 flips every stage's band switches, and three of the five standby runs), so the deck's
  operating points took 8,423 of its 55,841 iterations and the saving, about 2%, lay inside the CPU spread of one
  deck between runs on this shared machine (bench model's line deck of one commit, 281b85a, took 339.2 and 272.2
  CPU-s in two runs at tt the same day). The figures moved by up to 0.035 ps (c0_slow_ps
  -18.4955 against -18.461; every stage delay within 0.003 ps) and 0.14 nA (standby_hi_3_na 170.553 against
  170.691). Cause: the first condition's point is a good start only for the runs near it; a nodeset for each
  condition would need a short deck of its own (a process and a gmin-stepped point each). Not kept: bench line
  stays a deck bench without a nodeset.

## The band plan by starving units (ord_dcell, ord_hcell)
- **Twelve units in every band narrowed every band** (the reach entry above): band 00's range at ss is set by t0
  (about 120 ps with eight units) at the fast end and by the current at the slow end, so more current shortens the
  slow end far more than the fast one. Fix: the band sets how many starving units conduct, switched at their gates
  (a unit group's gates to VN/VP through a transmission gate, or to the rail), so that only band 00 has twelve
  units a side; the other bands have 7, 9 and 4, and one switched load (CB1, on B1) replaces the two (CB0, CB1),
  which also takes B0's off load gates off band 00 (a trial cell, not kept: the last entry of this section). Line
  bench (signoff sim, schematic,
  2026-12-20), before -> after: stage_min 150.3 -> 118.6 ps at ss (117.2 -> 93.5 at tt, 90.1 -> 73.0 at ff),
  stage_max 1169 -> 794.9 ps at ss (1216 -> 866.5 at tt, 1133 -> 850.4 at ff), band_overlap_pct 22.06 -> 39.11 at
  ss (55.75 -> 62.39 at tt, 71.7 -> 75.16 at ff). Tried in the block deck's chain at ss with 7 fF more on each
  tap (which reads within 2% of the line bench; a trial outside signoff on the deck of a signoff sim run, ngspice,
  2026-12-20), stage at VC = 1.3 / 0.5 V, and dropped:
  - 12/8/12/8 units (four units on while B0 is low) with CB0 1.4 x 1.4 and CB1 4.2 x 3.6 (plain block deck, no added
    load): band 00 103.0 / 144.9, band 01 139.4 / 246.3, band 10 236.9 / 399.4: 13% and 9% overlap.
  - 12/8/10/6 units, CB0 1.6 x 1.6, CB1 3.6 x 3.0: band 01 169.3 / 299.3 against band 00 124.2 / 175.3: 12% overlap;
    with CB0 1.2 x 1.2 (band 01 163.7 / 283.4) 23%, but none with the slow end at VC = 0.55 V; with no CB0 and CB1 4.2 x 3.6, bands 01 and 10
    (134.7 / 219.5 and 258.9 / 467.8) did not overlap.
  - 12/7/10/5 units, no CB0, CB1 3.6 x 3.0: bands 01 and 10 138.8 / 236.3 and 218.8 / 380.6, 18% (none at 0.55 V);
    with CB1 3.0 x 2.7 every overlap held (23% at 0.55 V the least) but band 11 ended at 656 ps.
  - 12/6/10/4 units, no CB0, CB1 3.3 x 3.0: band 11 332.1 / 959.8 against band 10 214.7 / 367.8, no overlap at 0.55 V.
  Chosen for the plan: 12/7/9/4 units, no CB0, CB1 2.8 x 2.6 (trial: band 00 118.7 / 165.5, least overlap at
  0.55 V 16%); the plan is not in the cells (the last entry of this section says why).
- **The switched unit groups raised the line's standby current in band 00**: with the groups' gates tied to VN and
  VP through their gates in standby (each group's switch driven by a plain inverter of B0 or B1), VP sat at
  1.630 V in band 00 (1.710 V in band 11, where the groups are held at the rails; ngspice on the line bench's ss
  deck with only its standby runs, node voltages at 39 ns, 2026-12-20), and the line drew 1600 nA in band 00 against
  582 nA in band 11 (line bench, ss; 820 nA with the former eight-unit cell in both). Cause: in band 00 every one of
  the twelve units a side had its gate on VP's weak standby clamp (ord_vcvt's MPU2, W = 0.42) through the gates.
  Fix: each group's switch control is NOR(bit, ENB), so that every switched group is held at the rails in standby
  in every band. Line bench after the fix (signoff sim, 2026-12-20), over its five standby cases:
  561 to 625 nA at ss, 104 to 130 at tt, 61 to 82 at ff (820 to 975, 224 to 245 and 152 to 172 with the eight-unit
  cell); the delays read as in the run before the fix within 0.1 ps.
- **The band plan by starving units is not in the cells yet** (this step kept the eight-unit ord_dcell and its two
  switched loads). The plan above: each inverter side has three groups of starving units, 4 always on, 5 on while
  B0 is low and 3 on while B1 is low (12, 7, 9 and 4 units in bands 00 .. 11), each switched group's gates to VN or
  VP through a minimum transmission gate driven by NOR(bit, ENB), else held at the rail; one load CB1 (MIM 2.8 x
  2.6 um, about 16 fF) on B1 through a 0.7/0.6 transmission gate on X and on OUT; ord_hcell the same at 1.5 times the
  units (groups of 6, 8 and 4), CB1 2.9 x 2.7. Why not kept now: band 11's slow end fell from 1133 .. 1216 ps to
  795 .. 866 ps, so at the hold level (VC about 0.9 V, where the coarse search runs) the grid N*td reaches only
  2.24 .. 3.51 ns over the corners, and the 200 MHz locks at ff and tt may then lie below the hold level in band
  11, where the logic's coarse rule does not look (an inference from the grid's figures: bench model and the
  logic's table were not run on these cells); the cells add about 30 devices each (about 400 in the IP, a cost in
  every transistor-loop bench); and the faster fixed path alone (ord_tmux5, ord_ibuf, ord_obuf) gave reach_ps 320
  at ss and 400 MHz (README). Open: the plan with the hold level or the slow bands redrawn so that the 200 MHz
  locks stay above it, and the table remade on it.

## The drawn line in the benches (ord_line a cell of signoff's)

- **Bench model stopped in its pump deck on a netlist that defines the line's leaves twice.** With ord_line a cell of
  its own, $SIGNOFF_NETLIST holds the line's schematic (ord_line with every leaf and kit cell under it) and each
  leaf's own netlist, so every leaf of the line is defined twice; ngspice keeps the first definition and ignores
  the second with a warning. In bench model at tt and 400 MHz (signoff sim, 2026-12-20, schematic netlists) the
  line decks ran on that netlist and printed the same figures as before, but the pump deck's first ngspice run
  stopped: with ord_line first in the bench's cell list, "unknown subckt: xpd.xfu ... xpd.sky130_fd_sc_hd__dfrtp_1"
  (the kit flop inside ord_pfd, defined once); with ord_line last, "Mismatch: 0 formal but 1 actual params" on the
  deck's kit buffers and "Undefined parameter [m]". Cause, from that deck rerun in ngspice 45 with parts taken out:
  a repeated definition together with a subcircuit instance that has a multiplier, the deck's twelve starved cells
  as one ord_dcell with m = 12 (no such error with m or that instance taken out, nor on the netlist before the line
  was listed, whose only repeats were kit cells with no multiplied instance). Fix: each command bench (loop, model,
  agree) includes a copy of the netlist with every repeated definition taken out and the first kept
  (benches/loop.py's first_definitions: the circuit that ngspice builds from the netlist as it is), written in its
  run folder as cells_first.spice; the pump deck then ran (same date). The benches list ord_line last, so the first
  definition of each leaf is its own netlist's, as before the line was listed. The deck benches (line,
  blk_ord_ahd) take signoff's netlist as it is: bench line ran on it with the same figures (no multiplied
  subcircuit instance in either deck).
- **The line on its drawn leaves' extractions misses the fast end at tt and loses the pulse at band 3's slow end.**
  A trial, not a sign-off: bench line at tt (`signoff sim build/scratch/xline.toml line --corner tt`, 2026-12-20,
  commit a5de573) through a scratch configuration under build/ (not committed) in which ord_line's netlist key names
  the hand-written level over its nine drawn leaves' extractions (build/extracted/LEAF.spice from `make layout` and
  `signoff extract`, capacitance only, each renamed so that the leaves' copies outside the line stay schematics),
  the level's own wire estimates and its kit inv_1 kept (the top cell is not drawn). Against the schematic (same
  date and deck): band 0's stage at the fast end 230.4 ps against 116.8 (stage_fast asks at most 200), at the slow
  end 608.7 against 274.7; band 1 306.1 and 880.9 against 186.7 and 519.1; band 2 419.6 and 1300.7 against 293.9
  and 904.1; band 3's fast end 514.9 against 391.2; the matched path's error at band 0's slow end -87.6 ps against
  -13.8; the line's standby current 387 nA against 230 (band 00, REF low). At band 3's slow end the REF pulse (2.44
  ns high, 200 MHz) shrank stage by stage and was lost between T6 and T8 (segments of 3216 to 3319 ps, then 8058;
  w3_slow_ratio 0.40), so line_post refused the band: the stage there is about 1.6 ns against 1216 ps. Cause: the
  drawn wiring inside the stage slice (X 19.8 fF, the tap node 17.4 fF before its route, docs/layout.md) against a
  band-0 load of a few fF of gates and 1.7 fF of estimated wire; the extra is fixed, so the slowdown is largest in
  band 0 (x 2.0) and least in band 3 (x 1.3). Not fixed here: the stage slice's X and OUT wiring and the band plan
  are the stage's owner's to redo for the drawn load, and bench line's slow-end stop now waits for a line this slow
  (benches/line.sp); the loop's presets and the logic's table assume the schematic's line (bench loop's deck cut to
  32 cycles on the same netlists started 845 ps from lock and was still 833 ps from it at cycle 30).
## The drawn line on its extraction (bench line of signoff/ord_line.toml)

From `signoff run signoff/ord_line.toml -j 1` on 2026-12-20 (the bench of commit 0bc5902; the GDS of
ord_line that `make layout` wrote at commit 50c540b of the top cell's drawing, copied into build/gds; the LVS
schematic build/lvs/ord_line.spice by the same rule as `make lvs-netlists`): DRC 0, LVS match (947 devices, 27
ports), 3974 fF of wiring, area 41715 um2; the schematic figures from the same bench on the leaves' netlists and
cells/ord_line.spice with its wire estimates (a scratch configuration of kind models, `signoff sim ... line
--corner CORNER`, same date).

- **The drawn line's least stage delay misses its row at tt and ss** (drawn_stage_fast, at most 200 ps): 240.1 ps
  at tt, 306.1 at ss, 185.0 at ff, against 116.8, 149.6 and 89.8 ps on the schematic (the schematic line bench's
  d0_fast_ps, 149.6 at ss and 89.81 at ff, within 0.01 ps). Cause: the drawn wiring of every stage, which the
  schematic's estimates (1.7 fF on each tap, none inside a stage) leave out. By net of stage XD6 in the tt
  extraction (each net's share of every capacitor it touches): X 19.9 fF, P1 10.5, P2 9.7, N1 8.1, N2 7.5; each
  even tap 20.9 to 21.1 fF, the odd taps 26.0 to 41.1 fF (T7 39.8 and T9 41.1; T7 has 17.5 fF to VSS on
  its run to the dummy ord_ahd XAHDD); VN 232.6 and VP 244.3 fF. Fix: not made (the layout and the stage's
  sizes are outside this configuration's part); the stage's inner nets (ord_dcell's own drawing, 139 fF in the
  leaf alone) and the odd taps' runs carry the most.
- **A bench's SEL PWL altered with a deck parameter kept its old times, silently** (bench line's first form):
  `alter @vs0[pwl] = [ 0 {vdd} ... ]` in the control block left vs0 at the deck's nominal times with no message in
  the log, so SEL0's steps came up to 1.9 ns away from SEL1's. Fix: control-block values only ($vddv), and the
  script checks each SEL pin change against the step time that the control block echoes (check_steps).

## The drawn line's standby current (bench line's standby case, standby_lo_0_na)

From runs of 2026-12-20 on the extraction of the GDS that `make netlists layout lvs-netlists` wrote at commit 2996b31
(`signoff run signoff/ord_line.toml --only drc,lvs,pex`: DRC 0, LVS match; its extracted netlist is the same, line
for line, as that of f63149d in docs/layout.md) and on the schematic (cells/ord_line.spice over the leaves'
netlists, its wire estimates included): bench line's standby case alone (band 00, REF and FB low, EN falling at
1 ns, the same fixture around the line), `signoff sim CONFIG BENCH --corner CORNER` on a scratch configuration (a
copy of signoff/ordith.toml whose decks read one netlist or the other), with ngspice's `show` of every MOSFET at
the run's last point (40 ns, then 400 ns) and the mean current from vddl over later windows of a 400 ns run.

- **The drawn line's standby figure reads three times its schematic's** (the mean from vddl over 30 .. 40 ns):
  770.7 nA at tt against 233.0 nA on the schematic; 2058.7 against 802.7 nA at ss and 336.4 against 157.2 nA at ff
  (the 400 ns runs). Cause: not a leakage of the drawing but the line still parking, in both netlists. At 40 ns
  the current is that which charges VP to VDD through ord_vcvt's pull-up XMPU2 (W 0.42, L 0.15; X383 in the
  extraction): 836 nA with VP 7.6 mV under VDD (144 nA and 1.1 mV on the schematic), while no device takes a DC
  current out of VP (its pull-downs XMNY 0.24 pA each, no gate current in the kit's models), so it is VP's
  capacitance charging. The drawn VP carries 230 fF of wiring (116 fF to VSS, 40 to VDD, 37 to VN) where
  cells/ord_line.spice estimates 17 fF (CW_VP), and VN 240 fF against the same 17 fF: VP parks with a time
  constant of about 6.0 ns against 3.7 ns on the schematic (its gap to VDD, 17.5 mV at 35 ns and 7.6 at 40 drawn,
  4.2 and 1.1 mV on the schematic), and 29 to 39 ns after EN the drawn tail is the larger by that exponent. Later
  windows, drawn against schematic: at tt 60 .. 70 ns 115.8 / 132.4 nA, 90 .. 100 ns 88.9 / 100.9, 190 .. 200 ns
  57.6 / 59.7, 390 .. 400 ns 37.4 / 36.5 nA; at 390 .. 400 ns 280.8 / 274.0 nA at ss and 21.5 / 22.3 nA at ff. Once
  parked the drawn line's standby current is within 2.5% of its schematic's at every corner (VP and VN within
  0.02 mV of their rails by 395 ns, XMPU2 down to 2.2 nA): a gate left floating or on a wrong net, a well or tap
  difference, a device of another size or the missing nrd/nrs would each stay once the line has parked, and none
  shows. Fix: none in the layout (none is needed). Open: the
  bench's standby window reads the settling tail of both netlists, not a standby current (the schematic's own
  30 .. 40 ns figure is 6.4 times its 390 .. 400 ns one at tt, and both still fall at 400 ns, ord_bias's XMXO and
  XMSP2 carrying 5.3 and 3.2 nA of it); a window after the line has parked, or one checked flat against a later
  one, is what would give the standby current. CW_VP and CW_VN in cells/ord_line.spice are 13 to 14 times short
  of the drawn nets. Neither is changed here.

## The drawn line's first pulse at band 3's slow end (ord_dcell)

Runs on the extraction of the drawn line (capacitance only): `signoff sim build/x/xline.toml BENCH --corner CORNER`
on a scratch configuration under build/ (not committed: a copy of signoff/ordith.toml whose [[cell]] ord_line also
has layout = "build/gds/ord_line.gds" and parasitics = "c", the GDS from `make netlists layout`), 2026-12-21. BENCH
line is benches/line.sp; the cause was read on a cut copy of it under build/ (band 11's slow end alone, VC = 0.5 V,
a 30 ns transient, the nodes of every stage written out: X, OUT, P1, P2, N1, N2, VN, VP). Trials: the same cut deck
run by ngspice on signoff's run folder with one change made in the extracted netlist.

- **The first pulse was lost in XD9 at ss** (commit 6af6e3c's drawing; the segments T0 -> T2 .. T6 -> T8 2683 to
  2792 ps, T8 -> T10 7519 ps, so stage_fast, stage_slow and band_overlap gave no value at ss; w3_slow_ratio 0.577 at
  tt, 0.818 on the schematic at ss). Its width fell along the line, slowly, then fast: 2520 ps at T0, 2327 at T1,
  2071 at T4, 1511 at T7, 944 at T8, and XD9's X stayed low for 449 ps only, too short for T9 to rise. In XD2 to XD7
  the rising edge took 1377 to 1401 ps a stage and the falling edge 1098 to 1339 (812 in XD8). Cause: at this
  setting every edge is as long as the pulse is wide (20 to 80% in 0.77 to 1.12 ns, against REF's 2.44 ns high; the
  taps reached only 1.52 to 1.66 V in the first pulse), and the PMOS-charged edges are the later ones in both
  inverters: X fell 540 ps and rose 740 ps after its input, OUT rose 855 ps and fell 550 ps after X (the eight-unit
  starving devices' DC currents at VP and VN there: 126 uA PMOS, 116 uA NMOS, one-off DC check on the ss header).
  The first edge starts from the rails, the falling one from a high that it has not reached, so the high shrinks,
  and the shorter it is, the lower it gets and the faster it shrinks. OUT's rise, with the tap's load (15.7 fF of
  wiring on the even taps, 19.0 to 22.2 on the odd, the mux or dummy input and the odd taps' flop, against X's 8.2
  fF), was the slowest edge, 855 ps against 725 on the schematic (X's rise 740 against 680). VN and VP moved by
  under 10 mV during the pulse (0.852 .. 0.868 V and 0.643 .. 0.658 V): not the cause. CB1 is what makes that
  setting slow, and the drawn wiring (X 8.2 fF, the taps 15.7 to 22.2, P1, P2, N1, N2 10.0 to 12.9 fF, none on the
  schematic inside a stage) had slowed it from 1170 ps a stage (schematic, ss) to about 1390. Trials on the same
  extraction (width ratio T10 / T0, stage delay): 9.4 fF of CB1 moved from OUT to X (CB1X 6.2 x 3.9, CB1Y 3.8 x 3.9
  um): the pulse still lost (the band loads hang behind their transmission gates, whose far plates lag X by about
  0.4 V in mid-edge, so the move changed each edge by under 20 ps); the NMOS starving fingers at 1.15x: 0.358; the
  PMOS fingers of both inverters at W = 2.3, 2.4 and 2.5 (1.15x to 1.25x): 0.577, 0.702 and 0.776 (1317 to 1284 ps);
  MPS2's alone at 1.125x: the first high kept its width (2509 ps at T7) but the low after it was lost at T8; every
  starving finger at 1.125x (nine units a side): 0.729, 1239 ps; CB1X and CB1Y at 5 x 3.3 (15% less): 0.688, 1305
  ps. The PMOS fingers at W = 2.5 were drawn and run through the line bench (commits 6eb5b91, 3095523): on the
  extraction every figure came (w3_slow_ratio 0.794 at ss, 1.004 at tt, 1.070 at ff; stage_min 218.8, 171.4, 132.0
  ps; bench line of signoff/ord_line.toml 219.8 ps at ss), but on the schematic at ss bands 00 and 01 overlapped by
  15.36% against 22.29% (the CI run of 9a108f5, README; the extra current speeds the slow ends most: band 00's slow
  end 248.2 ps against 277 in ord_dcell's text), VP carried 25% more starving gate (the line bench's standby
  figures, VP's parking tail, 1296 against 771 nA at tt) and, with ord_hcell's fingers at 2.5 too (6eb5b91), its
  rising F moved 94 ps against R's 38 at that setting; dropped. Fix: CB1X and CB1Y at W = 5, L = 3.3 (about 36 fF,
  42 before; cells/ord_dcell.sch gives the sizes), ord_hcell's CB1 at 5.2 x 3.4 to keep its 7% over the stage's,
  both drawn with the plates 0.6 um shorter (layout/ord_line.tcl): bands 00 and 01 have no B1 and do not change. DRC
  0 and LVS match (`signoff run signoff/ord_line.toml --only drc,lvs`), area 36946 um2 as before. After (bench line
  on the extraction of commit 615b05f's drawing, the same scratch configuration, 2026-12-21; before: the same bench
  on commit 6af6e3c's drawing, 2026-12-21): every figure comes at every corner. Band 11's slow end: w3_slow_ratio
  0.726 at ss (the pulse lost before), 0.896 at tt (0.577), 1.003 at ff (0.954); its segments 2526 to 2632 ps at ss
  (2683 to 2792, then 7519), 2625 to 2712 at tt, 2423 to 2514 at ff; d3_slow_ps 1293.9, 1331.7 and 1237.7 ps at ss,
  tt and ff (1417.9 at tt and 1320.3 at ff before). Band 10: d2_fast_ps 455.3 / 343.4 / 251.6 (483.6 / 365.3 /
  267.2), d2_slow_ps 970.6 / 1013.5 / 953.4 (1045.8 / 1094.7 / 1033.2); band 11's fast end 594.9 / 438.3 / 315.8
  (627.0 / 462.3 / 332.6). Bands 00 and 01 within 0.5 ps of before at every corner (d0_fast_ps 228.06, 178.79,
  137.52). stage_min_ps 228.1, 178.8, 137.5; stage_max_ps 1294, 1332, 1238; band_overlap_pct 47.19, 70.18, 80.69
  (70.13 and 80.65 at tt and ff before), the worst pair bands 00 and 01 at each. The matched path's c<b>_<e>_ps
  moved by 13 ps at most (ord_hcell's CB1 with it). The schematic line bench at ss (`signoff sim signoff/ordith.toml
  line --corner ss`, same date): stage_min_ps 149.6, stage_max_ps 1095, band_overlap_pct 22.29, w3_slow_ratio 0.917
  (0.818 before). Bench line of signoff/ord_line.toml at ss (`signoff sim signoff/ord_line.toml line --corner ss`,
  same date): stage_min_ps 229.21, against 229.23 on 6af6e3c's drawing (a scratch copy of that configuration reading
  its GDS); the tree mux's figures the same in both (tm_rises 0, tm_edge_errors 172, steps_done 0 of 8: ord_tmux5's
  drawn switch chain, above). The schematic line bench at ff: stage_min_ps 89.81, stage_max_ps 1053 (1130 in the CI
  run of 9a108f5), band_overlap_pct 71.63; at tt: 116.8 ps, 1132 ps (1216 there), 55.75%, w3_slow_ratio 0.970.

## The fixed path's output stage

- **ord_tmux5's output inverter and ord_obuf were slower together than a larger inverter alone.** At ss, band 00,
  VC 1.3 V, SEL on T6, the schematic line (cells/ord_line.spice over the leaves' netlists, one whole line per
  variant in scratch decks through bench line's ss header, 2026-12-21, not benches of the project; FB the tree's
  return) took T6 to the tree's root buffer's output in 456.5 ps rising at 400 MHz (457.1 at 200 MHz) through the
  mux's 1.0/2.6 inverter and ord_obuf; without ord_obuf that 1.0/2.6 inverter is 63 ps slower. Cause: two inverting
  stages where one can drive the 47 fF of the IP's route and the root's pin, and ord_obuf's input (5.2 um of gate)
  on the mux. Tried: ord_obuf taken out of ord_core (TM is TREE), the mux's output inverter to be 1.5/7.8 in the
  redesigned ord_tmux5 (N light: its gate is M's load, and the N side carries only the falling edge): 424.5 ps at
  400 MHz, 430.4 at 200 MHz. Larger inverters read faster at 400 MHz only because M, pulled up through the gates'
  0.42 um PMOS, no longer gets back to VDD within a cycle (its high level 1.613 V at 3/7.8, 1.48 at 4/10.4, 1.12 at
  8/20.8, against 1.713 with ord_obuf): at 200 MHz 4/10.4 saved nothing (457.2) and 3/7.8 6 ps. 1.5/7.8 leaves M at
  1.651 V. Cost: the falling edge 904.5 against 707.2 ps, so the tree clock is high about 230 ps longer at ss (about
  1.73 of 2.5 ns at the root at 400 MHz). Not kept: the mux of kit cells, drawn, carries 28 fF on M (the former
  cell's schematic about 1 fF of wire), which the 1.5/7.8 inverter's gate would load further, so the 32 ps were
  measured on an M that the line no longer has, against 200 ps on the falling edge and a block the specification
  names; ord_obuf stays, and the mux's 1.0/2.6 output inverter drives it (docs/blocks.md).

## The drawn input stage on its drawn load

- **REF to T0 on the drawn line was 135 ps at ss against 104 on the schematic**: 134.8 ps rising, 150.9 falling on
  the line's extraction (a cut deck of bench line's circuit, 6.5 ns at 400 MHz, band 00, VC 1.3 V, through bench
  line's ss header, `signoff extract signoff/ord_line.toml ord_line`, 2026-12-21). Cause, from the same deck with
  one net's wiring taken out at a time (the cell redrawn compactly first: 132.6 ps): X's 5.1 fF was worth 22.3 ps,
  T0's 8.8 fF 16.3 ps, REF's 2.0 fF 7.0 ps, X1's 4.0 fF 1.4 ps. The NAND's pull-down, MN1 at 1.8 um, was sized
  with no wire on X. What the drawing alone gave: MNE in four fingers, rows 3.6 and 2.7 (or 4.6) um tall, X1 on a
  track of its own, T0 straight up into D1's IN and along the strip's top edge to the dither mux: T0 10.31 -> 9.44 fF,
  REF to T0 132.3 to 133.0 ps in three forms of the drawing (two-finger or single output devices, X's and EN's tracks
  either way round). Fix: MN1 and MP1 3.6/3.6 (widths tried on the extraction, cells/ord_ibuf.sch) in that drawing:
  120.6 ps rising, 154.3 falling (T0's high time 17.7 ps longer), DRC 0 and LVS match. Left: X still carries
  5.2 fF, and T0's wiring is mostly inside its loads (ord_dmux2's T0 input, D1's IN), which are not this cell's.

## The drawn line's fixed path and its tree mux at 200 MHz (bench line)

- **REF -> FB cannot be read at ss on the drawn line**: bench line's new figure ref_fb_ps (REF through the extracted
  line, its mux and the replica tree to FB, 400 MHz, band 00, VC 1.3 V, SEL on T6) is left out at ss, since the
  drawn ord_tmux5 passes no edge there (one TM rise, then TM high: tm_rises 0, tm_edge_errors 174; `signoff sim
  signoff/ord_line.toml line --corner ss`, 2026-12-21, this branch's drawing; REF -> T0 there 121.1 ps on tran 1's
  first edge, read from the run's waveform, stage_min_ps 229.1). At tt the same bench reads ref_fb_ps 2535.2 (T6 -> TM
  725.2 on the drawn mux, whose settings differ by 786.8 ps; the tree 641.7). With a schematic ord_tmux5 on the
  extracted line's taps instead (today's netlist, its output inverter at 1.5/7.8, SEL on T6, driving the replica
  tree on the kit's own clkbuf_16; a cut deck of bench line's circuit through its ss header, same date, the mux
  settled on T6 from the fifth edge): REF -> FB 2629.9 ps at ss (REF -> T0 121.1, T0 -> T6 1373.4, T6 -> TM 289.7,
  TM -> FB 845.7), 2728.0 with the inverter at 1.0/2.6 (T6 -> TM 344.9, TM -> FB 888.7). The aim at ss is 2,400 ps;
  six drawn stages take 1,373 of it (867 on the schematic).
- **The drawn ord_tmux5 at 200 MHz** (bench line's second sweep, band 11, VC 0.85 V, same runs): at ss every step
  taken (steps_done_200 8, tm_edge_errors_200 0) but the mux's delay is 868.6 ps (tm_delay_ps_200, without ord_obuf,
  the drawn 1.0/2.6 inverter on the IP's route; 743.5 with ord_obuf in an earlier run of the same day, 7 of 8 steps
  there with 4 cycles before the first step) and its settings differ by 392.8 ps; the stage there is 705.9 ps (595
  on the schematic). At tt and ff: 8 of 8, delay 634.7 / 477.0 ps, spread 42.6 / 22.2 ps, stage 541.8 / 407.3 ps
  (at 400 MHz 2 and 6 of 8). Cause: the drawn mux's nets (docs/layout.md), for ord_tmux5's redesign.

## The drawn stage made fast on its drawing (ord_dcell, ord_hcell)

Runs of 2026-12-21 on this step's cells: `signoff sim signoff/ord_line.toml line --corner C` (the drawn line's own
bench, on its extraction), `signoff sim signoff/ordith.toml line|tuning --corner C` (schematic, the drawn wiring as
CW_* estimates in the cells), and the IP's line bench on the extraction through a scratch copy of
signoff/ordith.toml under build/ (not committed) whose [[cell]] ord_line has layout = "build/gds/ord_line.gds" and
parasitics = "c". The attempts at the drawn row are docs/attempts/drawn_stage_fast-1.md .. -3.md.

- **Twelve units, switches 6/3 and both band loads on X missed the 180 ps aim on the first draw**: 181.9 ps at ss on
  the extraction (229.2 before), where the design review's what-if (the devices scaled in the extracted netlist, the
  switches moved to X without their wiring) read about 170. Cause: the drawn X carried 10.6 fF against 8.2 (the
  switches' load-side drops beside X's), the strips, a third wider, added 1.5 to 2 fF to N1, N2, P1, P2, and the
  switches' junction on X doubled. Fix: attempts 2 and 3.
- **The inverters on a shared drain gained 0.6 ps** (181.3 ps at ss), though their drains' junction on X and OUT fell
  by 40 to 45%: at the fast end the stage is mostly t0 (152 of 199 ps at VC = 0.9 V at ss, tuning bench, switches
  6/3), the switches' and starving devices' resistance against the fixed load (the next gate, the wiring). Fix:
  switches 8/4 (174.9 ps) and the switches' NMOS on a shared drain (169.3 ps with the loads on X only).
- **With both band loads on X the first pulse was lost at band 11's slow end at tt** (schematic line bench:
  w3_slow_ratio 0.164, allowed 0.5 .. 1.5, so stage_slow and band_overlap gave no value; 0.844 at ss, 0.872 on the
  extraction at ss). Cause: a rising OUT is X falling through the NMOS and a falling OUT X rising through the PMOS, so
  with the band's load on X alone a difference between the NMOS and PMOS starving currents parts the two edges by
  that load times the difference of 1/I (about 200 ps a stage there); with equal loads on X and OUT it cancels, which
  is why the former cell had them. Fix: the loads back on both nodes (ord_dcell's text): 174.9 ps at ss on the
  extraction, w3_slow_ratio 1.030 at tt on the schematic.
- **ord_hcell lagged the faster stage at the fast ends** (the matched path's centring at K = 16, schematic line bench
  at ss, the stage's loads on X only): with eighteen units and its former switches c<b>_fast_ps read +42.7, +54.8,
  +77.3, +108.0 ps over bands 00 .. 11. Cause: the stage's switches doubled (4/2 to 8/4), the half stage's did not.
  Fix: its switches at 1.85x the stage's again (MN1 7.4, MP2 14.8, two-finger devices): +46.3 to +50.6 at the fast
  ends, -41.7 .. +10.1 at the slow ends (smaller loads in it, CB0 2.3 x 2.3 and CB1 5.2 x 2.4, tried: -36.5 .. +90.3
  with the former switches, -69.9 .. +46.4 with the new). With the stage's loads back on both nodes: -9.2 .. +40.1 ps at tt,
  -14.0 .. +45.9 at ss, -18.6 .. +35.9 at ff.
- **The band steps shrank** (not a row): with twelve units the switched part of each band is a smaller share of the
  stage (bands 01, 10, 11 at 1.28, 1.59, 1.98 times band 00 at VC = 1.3 V at ss, schematic line bench), so the coarse grid at
  the hold level reaches less: 1.14 to 3.98 ns at ss (1.00 to 5.83 before), 0.93 to 3.15 at tt (top 4.37), 0.72 to
  2.35 at ff (top 3.18), its largest gap 16.67% at each (tuning bench, `signoff sim signoff/ordith.toml tuning --corner C`). Not fixed: larger
  loads would restore the reach at the cost of band 11's slow end, where the first pulse is the narrowest margin; the
  logic's table and bench model's figures are to be made on these cells.
- Drawing (each found by `signoff run signoff/ord_line.toml --only drc,lvs`, fixed before the runs above): the kit's
  two-finger device at L = 0.15 alternates its gate contacts (one over the diffusion, one under it), so an outer
  contact carried past the rail-side gate contact meets it (met1.2): the outer contacts go round it (metal1 on the
  side away from it, metal2 inside the diffusion); 4 um PMOS fingers in a 4.0 um row put the rail-side gate contact's
  mcon by the rail's (mcon.2): the row is 4.7 um; two fingers of 0.42 um leave no room for a PMOS switch's load-side
  joint over its middle contact: the switches' PMOS stay single; ord_hcell's wider strips came within 0.27 um of its
  MIB1 (diff/tap.3): MIB0 and MIB1 moved 0.3 um left; a 6.0 um PMOS row (attempt 1) put row B's EN track over the
  bus's top (LVS: six MPK gates open): the bus was reached up to it, and taken back with the lower rows.
- **The twelve-unit stage did not stay in the line**: with the tree mux of kit cells it cost the 200 MHz range at ff
  (gen_table on bench model's figures at tt, ss, ff, 400 MHz: ff at 200 to 220 MHz out of reach, band 11's stage at
  the hold level 241 ps) and power (bench loop at tt from the former presets: 3.60 mW against the row's 3). Cause:
  1.5 times the starving current at every VC shortens the slow bands most, and the wider switches and their
  junctions add charge each edge. Fix: none in this step; the line keeps the eight-unit stage, and ord_hcell its
  twelve units with only its unstarved devices widened (docs/attempts, drawn_stage_fast-3.md).

## ord_tmux5 of kit cells, drawn (the select path of standard cells)

The cell of cells/ord_tmux5.sch at this commit: a state thermometer of four kit flops, a next-state register and
a request register, its data path one transmission-gate level as before (the cell's text gives the design). Runs:
the 400 MHz block deck at ss (`signoff sim signoff/ordith.toml blk_ord_tmux5 --corner ss`, schematic netlists, the
deck of this commit), bench line of signoff/ord_line.toml at ss on the extraction (`signoff sim signoff/ord_line.toml
line --corner ss`), and ord_tmux5 extracted alone in Magic (capacitance only), all 2026-12-21.
- **The first estimates of the drawn nets were a third to a fifth of the drawing**: sized with X 3, M 13 and OUT
  3 fF (every step in its window at tt, ss and ff at 400 and 200 MHz, least margin 181 ps at ss, T6 to OUT 290 ps),
  the first drawing (one leaf, kit cells and devices under one channel of 22 track rows) extracted X 12.5, M 62.8,
  Q1 .. Q4 20 to 28, CK6 37.6 fF, and the line on it passed 25 of 43 TM rises at ss (117 edge errors, no step,
  TM's low pulse down to 352 ps). Cause: the channel's tracks were packed in order of span, not of left end (22
  rows where 9 do), so every riser crossed a tall channel, and M ran beside other tracks. Fix: two leaves (the data
  path with its own short channel under the select path), tracks packed by left end, M on a row of its own: X 10.4
  to 11.3, M 28.0 fF; the schematic carries these (CW_*).
- **State flops clocked by the later tap's fall missed the window on the selected tap**: with the drawn figures at
  ss, a step down (whose later tap is the selected one) switched 925 to 945 ps after that tap's fall against a
  both-low window of about 990 ps, and missed it (up steps 717 to 746 ps, 39 to 112 ps left), even with dfxbp_2,
  nor2_2 and nand2_2 (all eight steps missed with the _1 cells). Cause: the window opens with X's rise, and the
  selected tap's X also charges M through its gate: 475 ps at ss against about 250 ps unselected. Fix: the state
  flops clocked at the later tap's rise (X falls: the timed edge, as fast on the selected tap), the switch inside
  the both-high window: every step in its window at ss, 34 ps least (step 10-9), T6 to OUT 339 to 341 ps.
- **A buffer between X and the gate**, so that M loads no X (X -> inverter -> gate -> M -> two inverters -> OUT):
  every step in its window at ss (63 ps least) but T6 to OUT 583 ps (M's timed edge now rising through the gate's
  PMOS into 28 fF, and two stages more); with PMOS-heavier gates 528 ps. Dropped.
- **The A path to the first next-state flop was too slow for the drawing**: with the request code a chain of or2_1
  (NV five gates deep, 41 fF of drawn wire) and CK6 from a clkbuf_2 (49 fF), bench line at tt on the extraction took
  the last step a cycle later than its SEL change placed it. Fix: the code as a tree, or2_2/nor2_2 on the long nets,
  clkbuf_4 on CK6. It did not change that figure (below).
- **Bench line counts 7 / 6 / 7 steps of 8 at ss / tt / ff on the extraction** (this commit's GDS): after every
  step TM runs on the tap asked for, but (1) the first setting, before step 1, is read while the cell still walks
  from its operating point's state (TM lagging T6 by 1222, 774, 1004 ps at ss; 747, 614, 477 at ff): the operating
  point leaves the flops in any state, from which the state needs up to about six cycles to reach T6, and the
  bench's first settled window opens 1.5 periods after its first reference edge; (2) at tt the last step's SEL
  change fell just after the request register's edge, so the first TM rise on T6 came 3.9 periods after it, and the
  bench's last window opens 2 periods after the change (two of its three rises on T7). The cell's latency, SEL to
  the new tap, is 1.5 to 4 periods (a synchroniser of two flops and the tap's window). Open: benches/drawn.py is
  not this cell's (its SETTLE_CYCLES and last window would need about 8 cycles and 4 periods).
- **Bench model's mid-VC runs found no F edge behind the mux of kit cells** (bench model at tt, ss and ff, 400 MHz,
  2026-12-21): with five edges the fourth was still the mux's walk from its operating-point state; with nine edges
  (the eighth and ninth read) F stopped falling in the slow bands (down to 1.48 V only), X of ord_hcell reaching 1.2
  V (a cut copy of the band-10 run at tt). Cause: ord_hcell's unstarved devices for the unused edges (MPW1 1.05,
  MNW2 0.75) against FB's shorter low time and the slow bands' loads. Fix: LINE_MID_EDGES 9 (model/blocks.py) and
  MPW1/MNW2 at 3.15/2.25, drawn likewise (cells/ord_hcell.sch).
- **The bandwidth row missed at ss, 200 MHz on the table made for these cells** (clean-clone CI run of a10787f,
  2026-12-21, bench model: f_ref/BW 284.9, at most 200). Cause: the logic's cold lock ended on pair 11 (band 2, tap
  7), one pair from where model/gen_table.py's search rule put 200 MHz (pair 12), and pair 11's code (1) had been
  chosen on its own points only (ss 210, tt 250, ff 310 to 320 MHz). Fix: gen_table judges a pair's code also at
  its neighbours' 200 and 400 MHz points when its own points hold the next sweep point of that corner
  (boundary_points): pair 11 code 4, pair 4 code 7; in the clean-clone CI run of 8952734 (2026-12-21) the cold lock
  at ss, 200 MHz still ends on pair 11 and reads f_ref/BW 102.0 at code 4.
