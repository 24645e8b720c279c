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
- **The coarse search rested on the table's order by delay at tt** (bench search at ff, 1.89 V, 125 C on fff85bd,
  2026-12-22: missed_crossings 20, 236.25 to 241.00 MHz). Band 1's tap 6 (G 1956.5 ps) is 44 ps shorter than band 0's
  tap 10 (2000.5 ps) there; with BBQ's half-period boundary between them, "the first lag after a lead" closed the loop
  half a period from alignment. Fix: a lag ends the search only after a lead in its down-set (no larger band, no
  larger tap: shorter at any corner). Case inverted_order: FAIL after 1227 logic cycles on fff85bd's RTL, locks now.
- **The search took a band 3 pair 3.3 periods long at ss, 1.71 V, -40 C** (make search-sweep on d73bef3: missed 136,
  366.25 to 400 MHz, all on band 3's tap 6). Two of band 3's stages (1138 ps each) take 0.91 of a 400 MHz period, so
  ord_ahd's even-tap samples alias to HARM low. Fix: HARM at a pair bars its whole up-set (longer lines). Case
  harm_alias: locked on band 3's tap 6 on d73bef3's RTL, on the first pair's trial now.
- **Below 228 MHz at fast transistors, 1.89 V, 125 C no pair reaches a period at the hold level** (fff85bd's run:
  unreached_points 112, reach_lo_mhz 227.83; the slowest stage 347.6 ps). Not fixed (signoff/pending, reach_fast_hot).

## The coarse-search bench (bench search, trials while it was made, 2026-12-22)
- **BBQ's boundary from FB's duty alone** read band 1 at ff, 125 C, 200 MHz as a lead where the transistors read a lag
  (about 290 ps from that boundary): a rise of FBB while REFB is high resets ord_bbpd's latch. Fix: the rule with the
  flop's reset window, measured by a copy of ord_bbpd in the deck.
- **VC under HOLD rose 0.2 V in the first cycles**: the PFD's UP pulses share ord_cp's idle node DUM (200 fF, near
  1.6 V at the operating point) onto VCP. Fix: the deck starts DUM at the operating point's VCP, as INIT_HOLD leaves it
  (signoff/pending, hold_charge).
- **At 25 ps steps G read about 22 ps high** at ff, 125 C and FB scattered 18 ps from edge to edge at ff, -40 C. Fix:
  12.5 ps steps, about twice the CPU.
- **A read four edges after a band switch had not settled** at ss, 1.71 V, -40 C (band 2: 11.6 ps between its last two
  edges). Fix: five edges, a dwell of eight.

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
- **At ss and 400 MHz the loop gain stayed at half its aim**: a about 0.023 (f_ref/BW 255.9) at band 0, tap 6, even at
  the top pump code 15 (clean-clone CI run of 46be15d, bench model, ss 400). Cause: t_fix 1529 ps at ss left the lock at
  VC 0.95 V on the flat top of band 0. Fix: ord_obuf cut to a NAND2 and its driver (the next entry): t_fix 1427 ps at ss
  (1028 at tt, 775 at ff; bench model, 400 MHz); the lock moved to VC 0.758 V (bench model, ss 400 MHz).
- **The output buffer had more stages than its load needs**: ord_obuf alone took 221.9/223.0 ps at tt and 291.4/285.8 ps
  at ss (rising/falling, blk_ord_obuf). Fix: its NAND2 drives the 12/4 driver directly: 150.2/151.5 ps at tt,
  195.8/191.5 at ss, 115.7/117.6 at ff. Cost: with EN low OUT moves up to 0.45 mV while IN toggles (0.001 mV before).
- **ff at 200 MHz could not lock**: with VC held at VDD/2 for the coarse search the slowest pair gave 3.33 ns against
  the 4.1 ns needed (bench model, ff), and below a period the detector drives the line faster. Fix: the hold divider at
  3/8 VDD (ord_lpf), where every pair is slower (band 11 at ff: 462 ps a stage at 0.7 V against 334 at 0.9 V).
- **A 150 ps step at tt 400 MHz ran VC to the rail** (bench logic, case step_150ps_400: lock at VC 1.03 V). Fix: the
  same 3/8 VDD hold; the lock at tt 400 MHz sits at VC 0.68 V with 282 ps of room above (model).
- **The pump's codes could not serve both ends of the range**: with the 3/8 VDD hold the slow pairs at ff need about
  1/80 to 2/80 of a stage's current, below the former floor of 2/48, and the fastest pair at ss 400 MHz about 0.3. Fix:
  ord_cp's code is 5 bits (IP4): Icp = (1 + c)/80 of a stage's current, c = 0..31 (0.0125 to 0.4).
- **The table's pump codes were set at tt alone**: at ss the same code gave about half the gain. Fix: model/gen_table.py
  gives each pair the code with the least worst distance from a = 0.05 over its lock points at all three corners.
- **The up cascode leaves saturation at the top codes at ss**: at c = 31 the match falls to -12.5% at 1.3 V (blk_ord_cp,
  ss, with the 12-segment bank). Not changed: the table's codes at the locks stay near 23 at most.
- **Bench agree stopped with a division by zero at ss**: the model's gain at the preset's lock was 0, and the run length
  3/a was taken without a check. Fix: agree.run_length fails with a measurement error for a gain that is not positive.
- **With TRACK_OFF set the logic lost its lock** (bench logic, case registers_200): with K frozen, 120 equal BBQ samples
  set LOL and restarted the search. Fix: TRACK_OFF holds the run count at zero in LOCK.
- **The phase-jump case found no jump to test** (bench logic, phase_jump_400): its precondition used only the search
  rule's crossing. Fix: the precondition uses the logic's whole rule (expected_pair).
- **The block decks lagged the 5-bit pump and the 3/8 VDD hold**: ord_cp instances had four code bits, and ord_lpf.sp
  took hold_err_mv against VDD/2. Fix: IP4 on every instance, and hold_err_mv against 3/8 of the deck's VDD: +0.3, +1.0,
  -0.2 mV (blk_ord_lpf, tt, ss, ff).
- **At ff every line run of bench model fell back to true gmin stepping** (about 2,700 iterations, 15 to 30 s of a run
  whose transient takes about 4 s). Cause (a bisection, private runs of the deck, 2026-12-19): the ff corner's -40 C,
  not a cell; at 27 C the same deck converges directly in 83 iterations. Open (ci_budget).
- **The z-domain model left out what the blocks measure** (found in the model at commit ac665b6): it took the pump's
  zero-error charge as (Iup - Idn)*t_rst (+0.53 fC at tt; the pump deck measured -0.81 fC), scaled code 8's currents to
  every code, and tied VC to the hold level at once under HOLD. Fix: the pump deck measures codes 1, 8 and 23 with their
  zero-error charge, the filter deck VC under HOLD, and the model uses them. Bench model at tt, 200 MHz, after
  (2026-12-19, schematic netlists): f_ref/BW 97.2, PM 84.5 deg, dj 23.8 ps, cold lock 6.48 us, relock 1.96 to 1.98 us.
- **Bench model at ff, 200 MHz, stopped in its reach figure** (2026-12-19, schematic netlists): the search took the
  rule's first failure (at +480 ps alone) as the edge of the reach, while the logic's calibration locks at 480, 580 and
  680 ps. Fix: the search ends at the first point where the rule stops locking and the cosim fails too, with tests.
- **Bench loop's start is set by its first cycle, and HOLD did not stop it**: in 14-cycle private runs at tt from VC
  0.64 V (2026-12-19, schematic netlists) FB - REF on cycle 8 read 401 ps in the deck as it was against 118 ps with the
  cut stand-ins of the next entry. Tried: HOLD high for the first 1.5 periods; VCP still moved (+130 mV from 0.648 V at
  tt in a full run by bench loop's command outside signoff, 2026-12-19). Dropped; open: why VCP moves with PEN low.
- **A sixth of bench loop's device evaluations were the bench's own parts**: 410 of the deck's 1,870 MOSFET instances.
  Fix: one code buffer a level, and the tree's clkbuf_16 fingers merged into devices with m: in 14-cycle private runs at
  tt (the HOLD start of the entry above, 0.66 V) FB - REF within 0.12 ps of the former deck in 14% less CPU time (142
  against 165 s); at ff within 0.9 ps, 13% less (232 against 265 s).
- **Bench loop timed out at tt and ff on a shared machine**: signoff sim stopped both after the bench's 60 minutes of
  wall time; ss finished in 59 min 26 s. Not changed; tt and ff were rerun outside signoff.
- **Bench model at ss, 400 MHz, stopped while printing its block figures** (2026-12-19): band 3's t_fix_band entry was
  null and the printout multiplied it. Fix: a band without a reading prints no t_fix, with a test.
- **A copy of bench agree's step fixture in front of REF does not take the fixture's delay out of the loop.** Before the
  step the line still absorbs FB's long path and mux: 265.0 ps at tt (bench agree, tt, 2026-12-19, agree_base_ps), about
  352 ps at ss (a trial deck of the kit cells). Fix: ideal switches move the FB pin from the tree's output to the end of
  a kit buffer chain that the tree drives, and REF reaches its pin directly; ss takes one buffer (109.4 ps in its run),
  as two (143 ps in the trial deck) put the model's lock at VC 1.706 V (model/agree.py, STEP_CHAIN).
- **Bench agree at ss, measured at last on the switched fixture, reads 64.5%** (signoff sim, agree, ss, 400 MHz,
  2026-12-20, schematic netlists, commit 59d91ca: one buf_1, a step of +106.1 ps, a_tr 0.0349 against a_model 0.0306,
  step_err_pct 64.49). The fitted level change D was -50.4 ps against +16.4 ps. Cause not established. Not fixed: the
  row stays in signoff/pending for ss.
- **Bench agree at tt misses with a step of one buffer** (signoff sim, agree, tt, 400 MHz, 2026-12-20, schematic
  netlists): one buf_1 (commit 054165a, +82.7 ps) step_err_pct 26.30; two (commit 59d91ca, +138.6 ps) 14.88. The fitted
  level change was -28.0 ps against the model's -7.5 ps with one buffer and -22.9 against -7.2 ps with two. Kept: one
  buffer at tt; a chain chosen for the figure it gives is not a fix. The row stays in signoff/pending for tt and ss.
- **The levels after the step in bench agree: the chain's last buffer set FB's edge** (the cause of the two entries
  above): the kit buf_1 chain drove the FB pin's load with a far slower edge than the tree's clkbuf_16 leaf, so the
  input stages' delay from the pin grew after the step and the loop moved the pin's FB earlier by as much. Fix: the
  chain is one copy of the tree's own clkbuf_16 (model/agree.py, STEP_CELL). After (signoff sim, 400 MHz, 2026-12-20,
  schematic netlists): tt +80.1 ps, step_err_pct 10.44; ff one clkbuf_16, +58.1 ps, 15.48 (so ff takes two copies
  since); ss +116.7 ps, 44.30 (64.49 before), the levels still about 52 ps apart: the row stays pending there.
- **Bench agree's start kick swamped the step** (bench agree, tt, 2026-12-19, 85 cycles, VCP = VC at the model's lock,
  0.7215 V): the start's pulses moved VCP by +0.36 V over cycles 1 to 4, FB was still 76 ps early at the step, and the
  fit found no decay (a = 0.01). Tried: VCP lowered (a second run at tt, VCP 0.464 V): FB 630 ps late at cycle 8. Cause:
  the start's charge is not the model's first pulse. Fix: VCP = VC at the lock, the model from the transistors' state at
  cycle 12, and a fit that takes off each run's own pre-step decay and level. Not met: a private run on the second run's
  tt block figures gave step_err_pct 68.1.
- **An odd fine code blinds the comparison**: its 32-cycle modulator pattern blurs the response (the model against
  itself with the pump's current doubled: 19.7% at K = 23 against 38.7% at K = 16; model, tt figures of
  tests/cases/params_tt.json). Fix: bench agree runs at the SAR's code rounded to a multiple of 4.
- **Bench agree at ff ran over its 75 minutes** (signoff sim, ff, 2026-12-19, on a shared machine): the block decks took
  about 50 minutes, and the loop deck was cut off. Not fixed here.
- **The first beta multiplier moved 4.7% over VDD +-5%** (ord_bias, DC sweep of the schematic at tt, 2026-12-19: 9.47 to
  9.93 uA from 1.71 to 1.89 V). Cause: M2 at the edge of saturation. Fix: the core's PMOS is four units and VBP has a
  branch of its own: IREF moves 2.5 to 2.6% over +-5% (blk_ord_bias, tt, ss, ff).
- **A start-up device from VPC to VBN left the bias in a second state at ff** (DC sweep at ff, 2026-12-19: below VDD =
  1.74 V). Fix: the start-up device pulls VPC to VSS; the deck's starts pass at tt, ss and ff.
- **The filter's block deck ran some 30 times slower with the hold replica and the bias** (blk_ord_lpf at tt: 12,507
  Newton iterations for 30 ns of its transient). Cause: nodes left floating in standby. Fix: MPRU and MNRD tie RD and
  RR2 to the rails while the filter is not holding, and ord_bias's start-up stack lost its floating node: 379 iterations
  for the same 30 ns, 165 s of CPU for the whole deck at tt.
- **The pump's reference was one line unit, and its current drifted from the line's by about 8% (sigma)**: MR alone set
  the loop gain. Fix: the reference is a long device (MRL, W=0.9 L=1.2) beside three strings of four line units in
  series. Mismatch run of blk_ord_cp_bias at tt, VC 0.75 V, code 10 (signoff sim --samples 30 --seed 1, 2026-12-19,
  schematic netlists): pump against line 1.5% (up) and 3.9% (down) sigma.
- **A first mismatch run of that deck overstated the spread** (trk_up sigma 6.3%): its probe of the line's forty units
  was one instance with m=40 and no mult, so the forty units got one unit's spread. Fix: the probe carries mult=40.
- **The follower's tails (0.3 of a unit) held the dummy node only up to codes 5 to 11**, while ss at 400 MHz locks at
  code 23. Fix: tails of ten nfet W=2 L=2 units from ord_bias's VBN, about 100 uA at IREF = 10 uA, with lvt input pairs.
- **The NMOS source units sat at 87 mV at VC 0.5 V** (blk_ord_cp_bias, tt, commit 69b021b's cell), under 4kT/q at 125 C
  (137 mV). Fix: cascode gate diodes MBN and MBPS at L = 8 (from 4): 177 mV at ss (blk_ord_cp_bias, ss, 2026-12-19).
- **The pump's dynamic up/down match is some 5 to 9% against 0.2 to 0.8% static** (blk_ord_cp's dynamic pumps). Cause
  (the prototype's waveforms, plain ngspice, tt, 2026-12-19): the detector raises UP before it drops UP_B, so both up
  switches are off for about 90 ps and ZP stores the up current. Tried: CD W=L=25 (8.3% against 6.0% at the tt lock,
  pump alone). Not fixed: make-before-break drive of the up switches (from ord_pfd) would remove the stored charge.
- **Loads left out of the loop's path**: the benches drove the replica tree with no output route (about +52 ps from IN
  to FB at ss, an estimate made at ac665b6), ord_core had none of the T0 and even-tap routes, and kit cells no drain
  junction. Fix: the route is the tree fixture's first part, ord_core and ord_line carry the tap routes, each kit cell's
  output an estimated junction capacitor. In the next entry's fixed-path trial at ss they cost about 110 ps of reach.
- **Too little reach at ss and 400 MHz** (met later on the schematic, at the end of this entry): reach is P - (t_fix + 6
  d_min). A fixed-path trial (ngspice through the deck's header at ss, 7th REF edge, 2026-12-19) read 197.9 ps with the
  cells of ac665b6 and the loads left out and 148.3 ps with the loads in, the input stage gated and ord_tmux5's output
  chain cut to one inverter. Tried and dropped: starving devices at twelve units (270.4 ps of reach) left bands 00 and
  01 with no overlap at ss (line bench, ss). Cause: the fastest band at ss is set by its fixed part and by the starving
  devices, and more starving current narrows every band. Fix: the fixed path made faster (block decks at ss, signoff
  sim, schematic netlists, 2026-12-20, rising edges): ord_tmux5 with one transmission-gate level (T6 to OUT 378.9 ->
  234.3 ps), ord_ibuf sized for speed with the taps' dummies in ord_tload (REF to T0 130.3 -> 96.8 ps), ord_obuf an
  inverter pair (TM to TREE 142.0 -> 117.8 ps). Bench model at ss and 400 MHz then read t_fix 1264 ps and reach_ps 320
  (signoff sim, 2026-12-20), against 1470 and 110.
- **The reference kept toggling inside the IP in standby**: ord_ibuf was a plain buffer, so a running REF clocked
  ord_dsm (about 56 uA) through T0, and ord_ahd, ord_div4 and ord_bbpd. Fix: ord_ibuf's first stage is a NAND2 of IN and
  EN; the line bench adds a standby run with REF running (standby_run_0_na, standby_run_core_na).
- **Every operating point of the line bench's runs took gmin stepping, and optran from rest gave a wrong one**: at ff
  -40 C true gmin stepping took 35.0 s and 3505 iterations for one operating point of the fixed-path deck; at ss a 4 ns
  transient from rest left ord_vcvt's L = 8 leaker nodes unsettled and lost the line's first edges. Open.
- **The line bench's pulse guard fails at ss, band 11 at the slow end**: with 1.7 fF more on every tap the high pulse at
  T10 keeps 0.473 of its width at T0 (guard 0.5 to 1.5; line bench, ss, eight starving units, 2026-12-19), so the line
  rows at ss read "not measured". Cause, not separated by a run: at 1.28 ns a stage the edges are about as long as the
  bench's 2.44 ns pulse. Open.
- **The line bench's cost, recorded** (CPU seconds of the signoff sim process tree, on a shared machine, 2026-12-19):
  bench line at tt 796 s before (cells and decks of 69b021b); after (eight starving units) 839 s at tt, 797 s at ss,
  1124 s at ff (26.8 min wall, under the 30-minute limit only just). Open (ci_budget).
- **Bench model stopped on a singular-matrix warning once the bias and the range loads were in** (bench model at tt, ss
  and ff, 400 MHz, 2026-12-20, schematic netlists): 33 of the line deck's 36 operating points at tt left direct Newton
  (2 before), and the warning was on the bench's list of fatal log lines. Fix: the warning alone no longer voids a run.
- **The logic's table aimed at a = 0.05 and left f_ref/BW under 80 at 400 MHz** (model/gen_table.py on bench model's
  figures with the bias and the range loads, tt, ss and ff, 400 MHz, 2026-12-20): 66.3 at tt (band 0, tap 9, code 14 of
  the earlier table) and 69.9 at ff (band 1, tap 8, code 5): a = 0.05 is f_ref/BW near 103, not 126. Fix: the generator
  judges each code by the rows' own figures at each lock point; tt 400 MHz then locks at code 10 (f_ref/BW 96 to 165),
  ss at 22, ff at 3.
- **Some pairs' lock points span more loop gain than one pump code holds** (the same table, 2026-12-20): five pairs see
  f_ref/BW range by a factor 2.6 to 3.5 at any one code, more than the row's 80 to 200 (2.5); eight points are left
  outside (tt 330 MHz at 75; ss 200 to 260 MHz at 217 to 318; ff 290 MHz at 74). Open.
- **Every operating point of bench model's block decks fell back to gmin stepping at -40 C, and the line's latches
  started each run in a state of their own** (bench model, clean-clone CI run of e02f443, 2026-12-20, schematic
  netlists): at ff and ss about 2,400 iterations of true gmin stepping for each of the line deck's 36 operating points,
  and at tt the bistable latches of ord_tmux5, ord_dmux2 and ord_pfd moved td by up to 2.6 ps between states. Fix: each
  block deck starts from a nodeset of its own circuit's operating point made in the same run, the line's after a
  settling run of six REF edges at 400 MHz with D low. Against the CI run (bench model at 400 MHz, 2026-12-20, schematic
  netlists): at ff 0 gmin-stepped line points of 36, the point 1,296 CPU-s against 2,049; at tt 0 of 36, loop gain a
  0.0512 against 0.0540.
- **Bench loop at ss drifted past the project's 5 ps from the first regenerated preset** (signoff sim, loop, ss, 400
  MHz, 2026-12-20, schematic netlists, band 0, tap 6, pump code 22): from VC 0.64 V hold_drift_ps 5.58. Cause: the slow
  loop at ss (the model's a = 0.034) leaves a tail that grows with the start's error. Tried: a start from 0.67 V
  (clean-clone CI run of c5f5aa3, 2026-12-20): hold_drift_ps 5.11. Fix: the ss preset settles for 140 cycles before its
  hold window (signoff sim, loop, ss, 400 MHz, 2026-12-20: hold_drift_ps +0.20, 31.4 CPU-minutes against 24.3).
- **The model left out the converter's lag, and bench agree read 41.5% at tt** (bench agree, tt, 400 MHz, signoff sim,
  2026-12-20, schematic netlists: a_tr 0.0681 against a_model 0.0710, step_err_pct 41.51, the same figure as the
  clean-clone CI run of c5f5aa3): after the step the transistors' FB - REF stayed at -110 to -112 ps for six cycles.
  Cause: ord_vcvt's VN and VP lag VC (an ac analysis of the line deck's circuit at tt and VC 0.7755 V, outside the
  bench: VN 2.9 to 3.4 ns, VP 6.3 to 7.9 ns), and the model read VC at once. Fix: the model carries the two lags, and
  the table was made again with them (tt's lock from code 10 to 9, ss's from 22 to 19). Runs on that tree (signoff sim,
  2026-12-20, schematic netlists): bench agree step_err_pct 10.49 at tt and 5.74 at ff; bench loop hold_drift_ps -0.23
  at tt and -0.13 at ss.
- **A coarser step for the pump deck moved its figures** (bench model's pump deck at tt, 2026-12-20, rerun in ngspice
  outside signoff with only its largest step changed): T/50 in place of T/150 took it from 258 to 115 CPU-s but moved
  the unit currents by up to 19% and q0 by up to 2.0 fC. Not kept: the pump deck stays at T/150.

## The drawn leaves (layout/ord_line.tcl)
- **ord_bias's RB could not be drawn** (res_high_po, W = 1, L = 36.2): Magic's sky130A rules draw the p+ poly resistor
  at the fixed widths 0.35, 0.69, 1.41, 2.85 and 5.73 um only. Fix: RB is a res_high_po_1p41 (W = 1.41) of L = 51.5,
  drawn as four series segments; IREF in blk_ord_bias (signoff sim, schematic netlists, 2026-12-20) 9.98, 10.26 and
  10.16 uA at tt, ss and ff, against 9.98, 10.34 and 10.09 uA with W = 1.
- **ord_dmux2's schematic holds three ideal capacitors** (CW_M, CJ_W, CJ_Q), which signoff's LVS refuses; the drawn leaf
  carries those loads itself (76.0 fF of wiring in its extraction). The scratch check matched without those lines
  (build/lvs/, not committed); they come out of cells/ord_dmux2.sch once ord_dmux2 gets its layout key.
- **ord_dmux2's two taps ran side by side** (first drawn form: adjacent metal3 tracks 0.3 um apart): its extraction
  (signoff run build/scratch.toml --only pex, 2026-12-20) coupled T0 to T1 by 1.36 fF and T1 to M by 0.98 fF, with 4.2
  and 5.1 fF of wiring on T0 and T1. Fix: T0 and T1 leave at the top edge on metal4 from one track row, O1's gate riser
  on its far side: 2.75 and 3.29 fF, no T0-T1 coupling left, T1 to M 0.37 fF (same run, after).
- **ord_ahd's schematic holds thirteen ideal capacitors** (junction estimates of 0.5 fF), which signoff's LVS refuses;
  the drawn leaf carries those junctions in its kit cells' extracted devices. The scratch check matched without those
  lines (build/lvs/, not committed); they come out of cells/ord_ahd.sch when the line is drawn and extracted.
- **ord_ahd's first drawn form left one gate open in its GDS**: XDEC's A2 contact sat off the 0.005 um grid (1.6075 um),
  so the mcon came out 0.165 um wide and the GDS that Magic writes held no cut there: LVS found S8 open at XDEC (112
  nets in the layout against 111), DRC passed. Fix: kit-cell pin points on a 0.01 um grid, and pin_riser stops on a
  point off the 0.005 um grid (signoff run build/scratch.toml --only drc,lvs,pex, 2026-12-20: match after).
- **ord_vcvt's first drawn form broke metal2 spacing between pads of one net** (Magic met2.2, 10 places; KLayout m2.2,
  2): MNF1's NA riser passed 0.055 um from two NA via2 pads; the script's riser check looks only at pairs of different
  nets. Fix: leaf_route joins one net's via2 pads closer than 0.42 um with metal2 (DRC 0 after, same command and date).
- **ord_tload's schematic holds one ideal capacitor** (CW_X, 1.3 fF), which signoff's LVS refuses; the drawn leaf
  carries X's wiring itself (6.41 fF in its extraction). The scratch check matched without that line (build/lvs/, not
  committed); it comes out of cells/ord_tload.sch when the line gets its layout key.
- **ord_ibuf's first drawn form put 6.6 fF of wiring on X**, its NAND's output (signoff run build/scratch.toml --only
  drc,lvs,pex, 2026-12-20: 24.7 fF in the cell): both rows sat on their rails, so MN1 and MN2 reached the channel by
  risers of about 8 um. Fix: both rows aligned on the channel: X 4.59 fF, the cell 21.1 fF (same command and date).
- **ord_tload's first drawn form loaded its tap less than ord_dmux2 loads T1**: IN carried 1.87 fF of wiring against
  T1's 3.29 fF (signoff run build/scratch.toml --only drc,lvs,pex, 2026-12-20, both cells in the run), so T1 would have
  carried 1.4 fF more than T2 .. T5. Fix: the cell at ord_dmux2's heights, IN on ord_dmux2's T1 track: 3.12 fF (same
  command and date); X grew from 5.3 to 6.41 fF.
- **ord_dcell's first drawn form broke metal3's least area on C0X's track** (Magic met3.6, 5 places; KLayout m3.6, 1;
  `signoff run build/scratch.toml --only drc,lvs,pex`, 2026-12-20): CB0X's top plate came down 0.11 um from MB0X's
  riser, so the track with its via pads was 0.204 um2, under 0.24. Fix: the plate's metal4 comes down 0.41 um from the
  riser (DRC 0 after, same command and date).
- **The input stage and the output buffer were slower than their loads need** (blk_ord_ibuf and blk_ord_obuf at ss,
  signoff sim, schematic netlists, 2026-12-20, the former cells): REF to T0 130.3 ps rising, TM to TREE 142.0 ps rising,
  parts of t_fix, which leaves about 110 ps of reach at ss and 400 MHz. Cause: ord_ibuf's NAND2 (1.3/0.65) doubled as
  the dummy mux input on T2 .. T5, so it could not grow; ord_obuf's NAND2 put an EN stack in its rising path. Fix: a
  dummy of its own, ord_tload (within 0.05 ps of the real input at ss, tt and ff, blk_ord_tload); ord_ibuf at 2.6/1.8
  with a 4.6/2.3 inverter (96.8 ps rising, 110.0 falling at ss); ord_obuf an inverter pair 3.4/1.8 and 11/3.6 (117.8 ps
  rising TM to TREE); ord_ibuf's falling minus rising delay grows by 18.4 ps at ss, ord_obuf's by 42.8 ps. Left: bench
  model at ss and 400 MHz with these cells (signoff sim, schematic netlists, 2026-12-20) reads reach_ps 170.0 (110 in
  the CI run of 9bd543e), short of the 260 ps wanted. Tried and dropped (ngspice through the ss header, 2026-12-20):
  ord_ibuf's first stage at 3.4/1.7 and 4.2/2.1 (103.0 and 100.8 ps); ord_obuf's drivers of 14/4.7 and 16/5.3 (NB's load
  outgrows OUT's gain).

## The drawn top cell (ord_line, layout/ord_line.tcl)
Each from `make layout`, then `signoff run build/scratch.toml --only drc,lvs,pex -v` (a scratch configuration under
build/, not committed), 2026-12-20.
- **ord_bias's and ord_vcvt's resistors extracted as res_generic_po in the top cell** (LVS: "res_generic_po: 2 in the
  layout, 0 in the schematic"), though each leaf alone matched. Cause: a second GDS write of such a cell in one Magic
  session leaves out layer 86/20 (the p+ poly resistor's implant marker). Fix: draw_ord_line writes ord_line's GDS from
  a Magic of its own.
- **ENB's bridge between XDFI and XHC broke capm.11** (Magic: metal3 within 1.34 um of XDFI's MIM loads; KLayout
  capm.2b_a): its jog stood 0.3 um past XDFI's right edge, beside the loads' capm. Fix: the jog at XHC's side.
- **XENB's PMOS body was a well of its own** (LVS: "port VDD lacks 1 pfet_01v8_hvt body"): the kit tap cell, placed by
  its box (which takes in the n-well overhang), stood 0.38 um off the inverter. Fix: the tap abuts by the width of its
  VPWR rail label.
- **The channel's VSS shield floated**: G1, G2 and the metal5 over them had no path to VSS; LVS passed (a net with no
  device), and the extraction showed the shield as a net of its own, 51 fF to VN and to VP. Fix: G1 and G2 run on to the
  VSS trunk; VN's capacitance to VSS went from 57.5 to 108.8 fF.
- **VN and VP coupled by 63.0 fF** in the first channel (side by side on metal4, 0.3 um apart; extraction at commit
  8b22c53), which loads each about twice over, as they move in opposite directions. Fix: GM, a VSS wire between them:
  33.9 fF left (commit 971c912), most of it in the slices' own adjacent VN and VP tracks.
- **The drawn line is about twice as slow as its schematic at its fast end** (a trial: bench line on the extraction of
  commit 8b22c53, `signoff sim build/xline.toml line --corner tt` and `--corner ss`, and at tt and ff on that of
  971c912, 2026-12-20; docs/layout.md has the table): band 0 at VC = 1.3 V gives 239.2 ps a stage at tt, 304.6 ps at ss
  and 184.2 ps at ff, against 116.8 ps on the schematic at tt and the row drawn_stage_fast, at most 200 ps. Causes: the
  slices' own wiring (ord_dcell's X 19.8 fF and OUT 15.1 fF in its own extraction) and the odd taps' routes to XAHDD (5
  to 20 fF over the even taps). Fixed in part since (docs/layout.md): ord_dcell in columns and a kit flop on each odd
  tap in place of XAHDD: 178.9 ps at tt, 228.1 ps at ss, 137.5 ps at ff on the extraction of commit e04fa13.
- **ord_dcell drawn again in its row-and-channel form, its columns reordered, cut X only to 14.6 fF** (commit df8a058;
  `signoff run build/scratch_dc.toml --only drc,lvs,pex`, 2026-12-20): X 19.8 to 14.6 fF, band 0 at VC = 1.3 V 239.2 to
  221.6 ps at tt and 304.6 to 281.7 ps at ss (bench line on the line's extraction, build/xline.toml), every device on X
  reaching X's track across the channel on a riser of its own. Fix: the column form (97e3f22), each NMOS right under its
  PMOS: X 8.2, OUT 10.2 fF, band 0 at VC = 1.3 V 191.2 ps at tt and 243.1 at ss with XAHDD still in place.
- **ord_hcell's first draw in columns failed LVS** (2026-12-20, not committed: 18 nets in the layout against 19): MN1's
  second finger put its N1 riser across X's metal2 run, and CB0Y's top plate dropped inside CB1Y. Fix: MN1 as one finger
  of 3.7 um, CB0Y's drop inside CB0Y (commit f63149d: DRC 0, LVS match).
- **A contact on the kit flop's D label met the cell's own metal1** (DRC met1.2, five errors, the first draw of XAH1 ..
  XAH9, 2026-12-20): the mcon's pad lay 0.025 um from the cell's metal1 strap over D. Fix: the contact 0.26 um lower.

## The benches' cost (bench model's decks, bench line)
- **A nodeset of bench line's own first operating point did not make its runs at ff cheaper** (signoff sim, line, ff,
  2026-12-20, schematic netlists; commits cf02af6 and c4ac4de): 408.6 CPU-s without it, 412.3 and 401.2 CPU-s with it in
  two runs, inside the CPU spread between runs on this shared machine; 7 of the 14 operating points still left direct
  Newton, as the first condition's point is a good start only for the runs near it. Not kept.

## The band plan by starving units (ord_dcell, ord_hcell)
- **Twelve units in every band narrowed every band**: at ss band 00's range is set by t0 at the fast end and by the
  current at the slow end, so more current shortens the slow end far more than the fast one. Fix, in a trial cell (not
  kept: the last entry of this section): the band sets how many starving units conduct, twelve a side only in band 00
  (7, 9 and 4 in the others), and one switched load CB1 on B1 replaces the two. Line bench (signoff sim, schematic,
  2026-12-20), before -> after: stage_min 150.3 -> 118.6 ps at ss, stage_max 1169 -> 794.9 ps at ss, band_overlap_pct
  22.06 -> 39.11 at ss (55.75 -> 62.39 at tt, 71.7 -> 75.16 at ff). Tried and dropped (the block deck's chain at ss with
  7 fF more on each tap, ngspice, 2026-12-20):
  - 12/8/12/8 units, CB0 1.4 x 1.4, CB1 4.2 x 3.6 (plain block deck, no added load): 13% and 9% overlap.
  - 12/8/10/6 units, CB0 1.6 x 1.6, CB1 3.6 x 3.0: 12% overlap; with CB0 1.2 x 1.2 23%, but none at VC = 0.55 V.
  - 12/7/10/5 units, no CB0, CB1 3.6 x 3.0: 18% (none at 0.55 V); with CB1 3.0 x 2.7 band 11 ended at 656 ps.
  - 12/6/10/4 units, no CB0, CB1 3.3 x 3.0: bands 10 and 11 had no overlap at 0.55 V.
  Chosen for the plan: 12/7/9/4 units, no CB0, CB1 2.8 x 2.6 (least overlap at 0.55 V 16%).
- **The switched unit groups raised the line's standby current in band 00**: with the groups' gates on VN and VP in
  standby, the line drew 1600 nA in band 00 against 582 nA in band 11 (line bench, ss; 820 nA with the former eight-unit
  cell in both), all twelve units a side having their gates on VP's weak standby clamp. Fix: each group's switch control
  is NOR(bit, ENB), holding every switched group at the rails in standby: over the five standby cases 561 to 625 nA at
  ss, 104 to 130 at tt, 61 to 82 at ff (line bench, signoff sim, 2026-12-20; 820 to 975, 224 to 245 and 152 to 172 with
  the eight-unit cell).
- **The band plan by starving units is not in the cells yet** (this step kept the eight-unit ord_dcell and its two
  switched loads). Why: band 11's slow end fell from 1133 .. 1216 ps to 795 .. 866 ps, so at the hold level the grid
  N*td reaches only 2.24 .. 3.51 ns over the corners, and the 200 MHz locks at ff and tt may lie below it (an inference:
  bench model and the logic's table were not run on these cells); the cells add about 30 devices each; and the faster
  fixed path alone gave reach_ps 320 at ss and 400 MHz (README).

## The drawn line in the benches (ord_line a cell of signoff's)
- **Bench model stopped in its pump deck on a netlist that defines the line's leaves twice.** With ord_line a cell of
  its own, $SIGNOFF_NETLIST holds the line's schematic and each leaf's own netlist; in bench model at tt and 400 MHz
  (signoff sim, 2026-12-20, schematic netlists) the pump deck's first ngspice run stopped (with ord_line first in the
  cell list: "unknown subckt: xpd.xfu ... xpd.sky130_fd_sc_hd__dfrtp_1"). Cause (the deck rerun in ngspice 45 with parts
  taken out): a repeated definition together with a subcircuit instance that has a multiplier (ord_dcell with m = 12).
  Fix: the command benches (loop, model, agree) include a copy of the netlist with only the first definition of each
  kept (benches/loop.py's first_definitions); the pump deck then ran (same date).
- **The line on its drawn leaves' extractions misses the fast end at tt and loses the pulse at band 3's slow end.** A
  trial: bench line at tt (`signoff sim build/scratch/xline.toml line --corner tt`, 2026-12-20, commit a5de573) on a
  hand-written level over the nine drawn leaves' extractions, against the schematic (same date and deck): band 0's stage
  230.4 ps against 116.8 at the fast end (stage_fast asks at most 200), 608.7 against 274.7 at the slow end; at band 3's
  slow end the REF pulse was lost between T6 and T8 (w3_slow_ratio 0.40). Cause: the drawn wiring inside the stage slice
  (X 19.8 fF, docs/layout.md), so the slowdown is largest in band 0 (x 2.0), least in band 3 (x 1.3). Not fixed here.

## The drawn line on its extraction (bench line of signoff/ord_line.toml)
From `signoff run signoff/ord_line.toml -j 1` on 2026-12-20 (the bench of commit 0bc5902; the GDS that `make layout`
wrote at commit 50c540b): DRC 0, LVS match (947 devices, 27 ports), 3974 fF of wiring, area 41715 um2; the schematic
figures from the same bench on the schematic netlists (same date).
- **The drawn line's least stage delay misses its row at tt and ss** (drawn_stage_fast, at most 200 ps): 240.1 ps at tt,
  306.1 at ss, 185.0 at ff, against 116.8, 149.6 and 89.8 ps on the schematic. Cause: the drawn wiring of every stage,
  which the schematic's estimates (1.7 fF on each tap, none inside a stage) leave out: in the tt extraction XD6's X 19.9
  fF, the even taps 20.9 to 21.1 fF, the odd 26.0 to 41.1 fF. Fix: not made; the stage's inner nets (139 fF in ord_dcell
  alone) and the odd taps' runs carry the most.
- **A bench's SEL PWL altered with a deck parameter kept its old times, silently** (bench line's first form): `alter
  @vs0[pwl]` left vs0 at the deck's nominal times, so SEL0's steps came up to 1.9 ns away from SEL1's. Fix:
  control-block values only ($vddv), and check_steps checks each SEL pin change against the echoed step time.

## The drawn line's standby current (bench line's standby case, standby_lo_0_na)
From runs of 2026-12-20 on the extraction of the GDS that `make netlists layout lvs-netlists` wrote at commit 2996b31
(DRC 0, LVS match) and on the schematic: bench line's standby case alone (band 00, REF and FB low, EN falling at 1 ns),
`signoff sim CONFIG BENCH --corner CORNER` on a scratch copy of signoff/ordith.toml, and the mean current from vddl over
later windows of a 400 ns run.
- **The drawn line's standby figure reads three times its schematic's** (the mean from vddl over 30 .. 40 ns): 770.7 nA
  at tt against 233.0 nA on the schematic; 2058.7 against 802.7 nA at ss and 336.4 against 157.2 nA at ff (the 400 ns
  runs). Cause: not a leakage of the drawing but the line still parking: at 40 ns the current (836 nA, 144 nA on the
  schematic) charges VP to VDD through ord_vcvt's pull-up XMPU2, and the drawn VP carries 230 fF of wiring where
  cells/ord_line.spice estimates 17 fF (CW_VP). At 390 .. 400 ns, drawn against schematic: 37.4 / 36.5 nA at tt, 280.8 /
  274.0 nA at ss, 21.5 / 22.3 nA at ff, within 2.5%. Fix: none in the layout (none is needed). Open: the bench's standby
  window reads the settling tail of both netlists, not a standby current.

## The drawn line's first pulse at band 3's slow end (ord_dcell)
Runs on the extraction of the drawn line (capacitance only): `signoff sim build/x/xline.toml BENCH --corner CORNER` on a
scratch configuration under build/ (not committed), 2026-12-21; the cause was read, and the trials run, on a cut copy of
benches/line.sp (band 11's slow end alone, VC = 0.5 V).
- **The first pulse was lost in XD9 at ss** (commit 6af6e3c's drawing; T8 -> T10 7519 ps, so stage_fast, stage_slow and
  band_overlap gave no value at ss; w3_slow_ratio 0.577 at tt, 0.818 on the schematic at ss): its width fell from 2520
  ps at T0 to 944 at T8. Cause: at this setting every edge is as long as the pulse is wide (20 to 80% in 0.77 to 1.12
  ns, against REF's 2.44 ns high) and the PMOS-charged edges are the later ones, so the high shrinks; CB1 makes that
  setting slow, and the drawn wiring had slowed it from 1170 ps a stage (schematic, ss) to about 1390. Trials (width
  ratio T10 / T0): 9.4 fF of CB1 moved from OUT to X (pulse still lost); the NMOS starving fingers at 1.15x (0.358);
  every starving finger at 1.125x (0.729); CB1X and CB1Y at 5 x 3.3 (0.688); the PMOS fingers at W = 2.5 (0.776), drawn
  (commits 6eb5b91, 3095523) and dropped: on the schematic at ss bands 00 and 01 overlapped by 15.36% against 22.29%
  (the CI run of 9a108f5, README), among other costs. Fix: CB1X and CB1Y at W = 5, L = 3.3 (about 36 fF, 42 before;
  cells/ord_dcell.sch), ord_hcell's CB1 at 5.2 x 3.4; DRC 0, LVS match. After (bench line on the extraction of commit
  615b05f's drawing, 2026-12-21; before: 6af6e3c's): every figure comes at every corner; w3_slow_ratio 0.726 at ss,
  0.896 at tt (0.577), 1.003 at ff (0.954); bands 00 and 01 within 0.5 ps of before; band_overlap_pct 47.19, 70.18,
  80.69 at ss, tt and ff.

## The fixed path's output stage
- **ord_tmux5's output inverter and ord_obuf were slower together than a larger inverter alone.** At ss, band 00, VC 1.3
  V, SEL on T6, the schematic line (scratch decks through bench line's ss header, 2026-12-21) took T6 to the tree's root
  buffer's output in 456.5 ps rising at 400 MHz through the mux's 1.0/2.6 inverter and ord_obuf. Tried: no ord_obuf and
  a 1.5/7.8 inverter: 424.5 ps at 400 MHz, but the falling edge 904.5 against 707.2 ps. Not kept: the mux of kit cells,
  drawn, carries 28 fF on M, so the gain was measured on an M the line no longer has; ord_obuf stays.

## The drawn input stage on its drawn load
- **REF to T0 on the drawn line was 135 ps at ss against 104 on the schematic**: 134.8 ps rising, 150.9 falling on the
  line's extraction (a cut deck of bench line's circuit, 400 MHz, band 00, VC 1.3 V, bench line's ss header, `signoff
  extract signoff/ord_line.toml ord_line`, 2026-12-21). Cause (one net's wiring taken out at a time): X's 5.1 fF was
  worth 22.3 ps, T0's 8.8 fF 16.3 ps, and MN1 (1.8 um) was sized with no wire on X. Fix: MN1 and MP1 3.6/3.6
  (cells/ord_ibuf.sch): 120.6 ps rising, 154.3 falling, DRC 0 and LVS match.

## The drawn line's fixed path and its tree mux at 200 MHz (bench line)
- **REF -> FB cannot be read at ss on the drawn line**: bench line's ref_fb_ps (400 MHz, band 00, VC 1.3 V, SEL on T6)
  is left out at ss, since the drawn ord_tmux5 passes no edge there (tm_rises 0, tm_edge_errors 174; `signoff sim
  signoff/ord_line.toml line --corner ss`, 2026-12-21); at tt it reads 2535.2. With a schematic ord_tmux5 (output
  inverter 1.5/7.8) on the extracted line's taps (a cut deck through bench line's ss header, same date): REF -> FB
  2629.9 ps at ss, against an aim of 2,400 ps; six drawn stages take 1,373 of it (867 on the schematic).
- **The drawn ord_tmux5 at 200 MHz** (bench line's second sweep, band 11, VC 0.85 V, same runs): at ss every step taken
  (steps_done_200 8) but the mux's delay is 868.6 ps (tm_delay_ps_200) and its settings differ by 392.8 ps; at tt and ff
  8 of 8, delay 634.7 / 477.0 ps, spread 42.6 / 22.2 ps. Cause: the drawn mux's nets (docs/layout.md).

## The drawn stage made fast on its drawing (ord_dcell, ord_hcell)
Runs of 2026-12-21 on this step's cells: `signoff sim signoff/ord_line.toml line --corner C` (the drawn line on its
extraction) and `signoff sim signoff/ordith.toml line|tuning --corner C` (schematic, the drawn wiring as CW_*
estimates), and the IP's line bench on the extraction through a scratch copy of signoff/ordith.toml under build/ (not
committed). The attempts are docs/attempts/drawn_stage_fast-1.md .. -3.md.
- **Twelve units, switches 6/3 and both band loads on X missed the 180 ps aim on the first draw**: 181.9 ps at ss on the
  extraction (229.2 before). Cause: the drawn X carried 10.6 fF against 8.2, the wider strips added 1.5 to 2 fF to N1,
  N2, P1, P2, and the switches' junction on X doubled. Fix: attempts 2 and 3.
- **The inverters on a shared drain gained 0.6 ps** (181.3 ps at ss): at the fast end the stage is mostly t0 (152 of 199
  ps at VC = 0.9 V at ss, tuning bench). Fix: switches 8/4 (174.9 ps) and the switches' NMOS on a shared drain (169.3
  ps, loads on X only).
- **With both band loads on X the first pulse was lost at band 11's slow end at tt** (schematic line bench:
  w3_slow_ratio 0.164, allowed 0.5 .. 1.5): with the load on X alone, a difference between the NMOS and PMOS starving
  currents parts the two edges (about 200 ps a stage there). Fix: the loads back on both nodes: 174.9 ps at ss on the
  extraction, w3_slow_ratio 1.030 at tt on the schematic.
- **ord_hcell lagged the faster stage at the fast ends** (the matched path's centring at K = 16, schematic line bench at
  ss, the stage's loads on X only): with its former switches c<b>_fast_ps read +42.7, +54.8, +77.3, +108.0 ps over bands
  00 .. 11. Fix: its switches at 1.85x the stage's (MN1 7.4, MP2 14.8); with the stage's loads on both nodes -9.2 ..
  +40.1 ps at tt, -14.0 .. +45.9 at ss, -18.6 .. +35.9 at ff.
- **The band steps shrank** (not a row): with twelve units the coarse grid at the hold level reaches 1.14 to 3.98 ns at
  ss (1.00 to 5.83 before), 0.93 to 3.15 at tt, 0.72 to 2.35 at ff (tuning bench, `signoff sim signoff/ordith.toml
  tuning --corner C`). Not fixed: larger loads would restore the reach at the cost of band 11's slow end.
- **Drawing** (each found by `signoff run signoff/ord_line.toml --only drc,lvs`, fixed before the runs above): an outer
  contact past the kit two-finger device's rail-side gate contact (met1.2); 4 um PMOS fingers in a 4.0 um row (mcon.2:
  the row is 4.7 um); two 0.42 um fingers left no room for a PMOS switch's load-side joint (the switches' PMOS stay
  single); ord_hcell's wider strips within 0.27 um of its MIB1 (diff/tap.3: MIB0 and MIB1 moved 0.3 um left); a 6.0 um
  PMOS row (attempt 1) put row B's EN track over the bus's top (LVS: six MPK gates open).
- **The twelve-unit stage did not stay in the line**: with the tree mux of kit cells it cost the 200 MHz range at ff
  (gen_table on bench model's figures at tt, ss, ff, 400 MHz: ff at 200 to 220 MHz out of reach) and power (bench loop
  at tt from the former presets: 3.60 mW against the row's 3). Fix: none in this step; the line keeps the eight-unit
  stage, ord_hcell its twelve units with only its unstarved devices widened (docs/attempts, drawn_stage_fast-3.md).

## ord_tmux5 of kit cells, drawn (the select path of standard cells)
The cell of cells/ord_tmux5.sch at this commit: a state thermometer of four kit flops, a next-state register and a
request register. Runs of 2026-12-21: `signoff sim signoff/ordith.toml blk_ord_tmux5 --corner ss` (the 400 MHz block
deck), bench line of signoff/ord_line.toml at ss on the extraction, and ord_tmux5 extracted alone in Magic.
- **The first estimates of the drawn nets were a third to a fifth of the drawing**: sized with X 3, M 13 and OUT 3 fF,
  the first drawing (22 track rows) extracted X 12.5, M 62.8 fF, and the line on it passed 25 of 43 TM rises at ss (117
  edge errors, no step). Cause: tracks packed in order of span, not of left end (22 rows where 9 do). Fix: two leaves,
  tracks packed by left end, M on a row of its own: X 10.4 to 11.3, M 28.0 fF, carried in the schematic (CW_*).
- **State flops clocked by the later tap's fall missed the window on the selected tap**: at ss a step down switched 925
  to 945 ps after that tap's fall against a both-low window of about 990 ps, since the selected tap's X also charges M
  through its gate (475 ps at ss against about 250 ps unselected). Fix: the state flops clocked at the later tap's rise:
  every step in its window at ss, 34 ps least (step 10-9), T6 to OUT 339 to 341 ps.
- **A buffer between X and the gate** (M loading no X): every step in its window at ss, but T6 to OUT 583 ps. Dropped.
- **The A path to the first next-state flop was too slow for the drawing**: with the request code a chain of or2_1 and
  CK6 from a clkbuf_2, bench line at tt on the extraction took the last step a cycle late. Fix: the code as a tree,
  or2_2/nor2_2 on the long nets, clkbuf_4 on CK6; it did not change that figure (below).
- **Bench line counts 7 / 6 / 7 steps of 8 at ss / tt / ff on the extraction** (this commit's GDS): after every step TM
  runs on the tap asked for, but the first setting is read while the cell still walks from its operating point's state
  (TM lagging T6 by 1222, 774, 1004 ps at ss), and at tt the first TM rise on T6 came 3.9 periods after the last step's
  SEL change, while the bench's last window opens 2 periods after it. Fix: benches/drawn.py reads settled windows
  after the mux's latency (MUX_LATENCY_CYCLES 4.5, SETTLE_CYCLES 9, STEP_CYCLES 7): 8 of 8 steps at 400 and at 200 MHz
  at every corner in the clean-clone CI runs of a10787f and 8952734.
- **Bench model's mid-VC runs found no F edge behind the mux of kit cells** (bench model at tt, ss and ff, 400 MHz,
  2026-12-21): with five edges the fourth was still the mux's walk from its operating-point state; with nine, F stopped
  falling in the slow bands (down to 1.48 V only). Cause: ord_hcell's unstarved devices for the unused edges (MPW1 1.05,
  MNW2 0.75). Fix: LINE_MID_EDGES 9 (model/blocks.py) and MPW1/MNW2 at 3.15/2.25 (cells/ord_hcell.sch).
- **The bandwidth row missed at ss, 200 MHz on the table made for these cells** (clean-clone CI run of a10787f,
  2026-12-21, bench model: f_ref/BW 284.9, at most 200). Cause: the cold lock ended on pair 11, whose code (1) had been
  chosen on its own points only. Fix: gen_table judges a pair's code also at its neighbours' 200 and 400 MHz points
  (boundary_points): pair 11 code 4, pair 4 code 7; in the clean-clone CI run of 8952734 (2026-12-21) the cold
  lock at ss, 200 MHz still ends on pair 11 and reads f_ref/BW 102.0 at code 4.
