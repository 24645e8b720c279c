# Loop design: pump current, filter and delay gain

This page sizes the loop's charge pump current Icp, the filter's R, C1 and C2, and states the delay
gain Kd that those sizes assume. The equations are checked on a behavioural loop
(benches/behavioural/loop.sp, a design aid, not a sign-off bench; section 8). Nothing here is a
sign-off figure: the specification's bandwidth and phase-margin rows are judged by the z-domain
model with the gains that the transistor block benches measure at each corner. Where this page gives
a number, it says whether it comes from the equations or from the behavioural run.

## 1. The loop and its names

    REF -> ord_ibuf -> T0 -> N stages of ord_dcell -> tap N (ord_tmux5) -> ord_obuf -> tree -> FB
    R = T0 or T1 (ord_dmux2, D from ord_dsm);  F = FB through the matched path (input stage copy,
    ord_dmux2 copy, half stage);  ord_pfd(R, F) -> ord_cp (Icp) -> VC = ord_lpf -> ord_vcvt -> line

- T = 1/f_ref, the reference period (2.5 ns at 400 MHz).
- td(VC), the stage delay; kd = -d td/dVC > 0, the stage's delay slope (the line is faster as VC rises).
- Kd = N*kd, the delay gain from T0 to the selected tap, in s/V.
- C = C1 + C2, the filter's total capacitance; R in series with C1, both from VC to VSS; C2 from VC
  to VSS.
- e[n] = t(F) - t(R) at the n-th comparison. With the dither, e = (FB - REF) + td/2 - D*td, so the mean
  over the modulator's pattern is (FB - REF) + td*(1/2 - K/32): K = 16 aligns FB with REF.

## 2. The loop is first order

A DLL's line does not integrate phase: a change of VC changes the delay, not the frequency. The only
integrator in the loop is the filter's capacitance. Per reference cycle:

- the detector and pump put the charge Q[n] = Icp*e[n] on the VC node (UP while R leads, that is
  while F is late; UP raises VC);
- VC moves by dVC = Q/C once that charge has passed from VCP (C1) through R to VC (C2). The ripple pole, from
  the pump's current to VC, 1/(2*pi*R*C1*C2/C), is at 33.4 MHz for the cell alone and 29.8 MHz loaded as in
  ord_core, tau = R*C1*C2/C = 4.7 ns (5.2 ns loaded) (blk_ord_lpf, tt, schematic netlists, 2026-12-19); the
  23.1 MHz of 1/(2*pi*R*C2) is the zero of VCP's impedance, not this pole. At 400 MHz that is about two periods,
  so a cycle's correction reaches VC over the next few cycles: the z-domain model carries it, VCP - VC decaying
  by exp(-T/tau) each cycle (The z-domain model, "State and one cycle"). (Section 5's first sizing, R = 1 kohm
  with tau = 92 ps, is not the built filter.)
- the next edge through the line is earlier by Kd*dVC.

So e[n+1] = e[n] - a*e[n] + (disturbance), with the loop gain per cycle

    a = Icp*Kd/C.

The open loop is L(z) = a/(z - 1), the closed loop H(z) = a/(z - (1 - a)): one real pole at
z = 1 - a. The step response is (1 - a)^n: no ringing for 0 < a < 1, stable for a < 2. The
closed-loop bandwidth is close to

    BW = a*f_ref/(2*pi),   so   f_ref/BW = 2*pi/a = 2*pi*C/(Icp*Kd),

which does not depend on f_ref for a fixed Kd. (This is the dominant-pole relation of the reference
thesis "50-250MHz ΔΣ DLL for Clock Synchronization", Section 5.3, equations 5.6 and 5.9, written per
cycle.) The exact -3 dB point of H(z) is a little higher: f_ref/BW = 122.5 at a = 0.050 against
2*pi/a = 125.7.

Phase margin. Crossover is where |L| = 1, at w_c = 2*asin(a/2) rad a sample; the phase of L there is
-(90 deg + w_c/2), so

    PM = 90 deg - asin(a/2)                      (correction lands on the next comparison)
    PM = 90 deg - 3*asin(a/2)                    (with one more cycle of latency: L = a/(z(z - 1)))

At 400 MHz the line's delay to tap 6 (about 1.5 ns) is less than a period, so a correction made at
comparison n reaches the edge compared at n + 1: the first form applies, and the behavioural run agrees
with it (section 8: the measured per-cycle gain is a, not the a + a^2 of the second form). Either
way the margin is above 78 deg over the whole range of Kd below: the specification's 55 deg does not
bind; the bandwidth window does.

The fractional latency. The edge compared at n + 1 crosses the line while comparison n's charge lands (the
pulse starts as the reference edge enters T0, and that edge reaches the tap m periods later), so each stage reads
VC some 0.1 to 0.4 of a period after the pulse, before R has passed the charge on to C2: with the ripple pole
(section 5's R, C1, C2) the stage read at s after the pulse sees (1 - exp(-s/tau)) of the latest charge's
ripple-free step instead of (1 - exp(-T/tau)). The z-domain model carries it per stage (The z-domain model,
"State and one cycle" and "Small-signal figures"); on the tests' figures of tt, ss and ff (bench model, 400 MHz,
2026-12-19) at the table's lock points from 200 to 400 MHz it costs 1.2 to 2.2 deg of margin and 3 to 5% of
bandwidth against reading VC a whole period after the pulse (model). With R = 0 it would cost nothing.

The converter's lag. The line does not read VC itself: ord_vcvt turns it into VN and VP, which drive the starving
gates of every stage, and they follow VC with the lag of that load. An ac analysis of the line deck's circuit (bench
model's line deck, tt, 2026-12-20) gives VN a first-order lag of 5.9, 2.9 and 2.3 ns and VP one of 12.7, 6.1 and
3.8 ns at VC 0.5, 0.9 and 1.3 V: one to five periods at 400 MHz, a pole of 12 to 70 MHz against a loop bandwidth
of 1 to 5 MHz. The line reads the mean of the two (a stage's falling edge is set by its NMOS current, its rising
edge by its PMOS one). The model carries both lags (The z-domain model, "The converter's lags"); at the tt lock of
400 MHz and the table's code before them (10) they took the phase margin from 80.9 to 72.7 deg and f_ref/BW from
96.3 to 79.4 (bench model at tt, 400 MHz: 80.9 and 96.3 in the clean-clone CI run of c5f5aa3, 72.7 and 79.4 in a
signoff sim run with the lags, 2026-12-20; peaking widens the -3 dB bandwidth), under the row's 80, so the table was made again on the model with the lags (section 12; code 9 there).

## 3. The specification's window

Bandwidth between f_ref/200 and f_ref/80 means 0.0314 <= a <= 0.0785 (from 2*pi/a). The design target is
the geometric middle, f_ref/BW = 125, a = 0.050. The window is a factor of 2.5 wide in a, so in
Icp*Kd/C.

Two more limits bound a from above, both above the window's top:
- the dither's deterministic jitter (section 6) is about a*td peak to peak at the worst code: the
  specification's 50 ps at 200 MHz, where td is up to 500 ps, needs a <= 0.1;
- no ringing needs a < 1.

## 4. The delay gain Kd

The stage delay slope is assumed to lie between 200 and 800 ps/V a stage, and 6 to 10 stages lie
between T0 and the selected tap, so

    Kd from 1.2 ns/V (6 x 200 ps/V) to 8.0 ns/V (10 x 800 ps/V).

The nominal design point is Kd = 3.0 ns/V (6 stages x 500 ps/V). Reason for six stages at 400 MHz: the
replica tree delays 853 ps at tt (bench blk_tree), and with about 190 ps of fixed path (input stage,
tap mux, output buffer; an estimate until those cells are measured) the line from T0 to the tap must
give 2.5 - 0.853 - 0.19 = 1.46 ns, that is tap 6 at 243 ps a stage (tap 7 would need 208 ps, at the
fast end of the line's range). A stage slope of 500 ps/V at 243 ps is a relative gain
g = kd/td = 2 /V, typical of a starved inverter at mid control range.

A useful relation: with g the relative gain, Kd = g*(N*td), and at lock N*td is fixed by the period,
T minus the fixed path. So Kd at lock depends on g and the frequency much more than on the tap or the
band. At 200 MHz the line must give 5 - 1.04 = 3.96 ns (taps 8 to 10 at 495 to 396 ps), and with the
same g that is Kd of about 8 ns/V, 2.7 times the 400 MHz value (section 7).

## 5. Sizing

### C and Icp

With Icp = 20 uA and the target a = 0.050 at Kd = 3.0 ns/V: C = Icp*Kd/a = 1.19 pF; C = 1.2 pF is used.

f_ref/BW and phase margin across the assumed Kd range, with Icp = 20 uA and C = 1.2 pF (from the
equations of section 2, the bandwidth as the exact -3 dB point of H(z); "+1 cycle" is the second form):

| Kd (ns/V) | a | 2*pi/a | f_ref/BW | PM (deg) | f_ref/BW, +1 cycle | PM, +1 cycle |
|---|---|---|---|---|---|---|
| 1.20 | 0.020 | 314 | 311 | 89.4 | 305 | 88.3 |
| 1.88 | 0.031 | 200 | 197 | 89.1 | 191 | 87.3 |
| 2.40 | 0.040 | 157 | 154 | 88.9 | 147 | 86.6 |
| 3.00 | 0.050 | 126 | 122 | 88.6 | 116 | 85.7 |
| 3.77 | 0.063 | 100 | 97 | 88.2 | 90 | 84.6 |
| 4.70 | 0.078 | 80 | 77 | 87.8 | 70 | 83.3 |
| 6.00 | 0.100 | 63 | 60 | 87.1 | 53 | 81.4 |
| 8.00 | 0.133 | 47 | 44 | 86.2 | 37 | 78.5 |

With fixed Icp and C the window holds for Kd from about 1.9 to 4.7 ns/V only (1.86 to 4.53 ns/V on
the exact -3 dB point). The assumed range is 6.7 times wide, so one setting cannot cover it. To
keep f_ref/BW in range, Icp*Kd/C must stay within a factor of 2.5:

- Icp scaled as 1/Kd: Icp = 20 uA x (3.0 ns/V)/Kd, from 50 uA at 1.2 ns/V to 7.5 uA at 8 ns/V; or
- three pump settings, 10, 20 and 40 uA (ord_bias scaling the pump's mirror), each covering a 2.5x
  window of Kd: 3.8 to 9.4, 1.9 to 4.7 and 0.94 to 2.4 ns/V, together 0.94 to 9.4 ns/V with overlaps.
  The logic would choose the setting from the band and the frequency (or from the delay gain that the
  model measures on the line bench at that corner); or
- C switched in the same ratios (area: each pF of cap_mim_m3_1 is about 500 um^2).

The reference thesis tracks the delay gain the same way, by mirroring the pump current from the delay
cell's bias (Section 5.3, the discussion of equations 5.9 and 5.10).

The corners move C by about +-11% (cap_mim_m3_1 area capacitance 2 fF/um^2 nominal, 2.23 and 1.78 at
cap high and low, libs.tech/combined/continuous/parameters_cap_*.spice), so they move a by about 11%
the other way, well inside the window's factor of 2.5.

### R, C1 and C2: the ripple that R adds

In a first-order DLL, R adds nothing the loop needs; the specification's second-order filter is kept,
and R and C2 are placed so that they do no harm. What R does: while the pump drives its pulse, part of
the charge sits on C2 before it has flowed through R into C1, so VC overshoots its final step for a
short time. For a charge Q the excess of VC over the final Q/C, integrated over time, is (from
Z(s) - 1/(sC) at s = 0, whatever the pulse's shape)

    integral of (VC - Q/C) dt = Q*R*(C1/C)^2,

and it decays with tau = R*C1*C2/C. The pulse comes while the edge being corrected is in the line's
first stage or two (R is T0 or T1), and an edge in a starved stage moves by g times the integral of
the VC change it sees, g = kd/td. So R moves that edge by

    dt_R = g*Icp*w*R*(C1/C)^2,   with w the pulse width, |e|.

Near lock w is the dither's error, up to one stage (w <= td at the extreme codes, td/2 at K = 16), so
g*w <= kd, and

    dt_R <= kd*Icp*R*(C1/C)^2.

This is a proportional path: it acts on the edge in flight, in proportion to e, with no integration.
Its gain per cycle is a_R = g*Icp*R*(C1/C)^2.

Keeping dt_R below 0.1 ps at the worst case (kd = 800 ps/V, w = td) needs R*(C1/C)^2 <= 6.3 ohm.

The first guess, R = 2 kohm, C1 = 1 pF, C2 = 100 fF, gives R*(C1/C)^2 = 1653 ohm: dt_R = 8.3 ps a cycle
at kd = 500 ps/V, td = 243 ps, K = 16 (w = td/2), and 26 ps at the worst case; a_R = 0.068, larger than
the integral path's a. Its VC step during a long pulse is Icp*R*C1/C = 36 mV. That is far from a
fraction of a picosecond (section 8, pass 3, shows it).

Chosen: the capacitance sits on C2, and R*C1 is a small branch.

| | value | why |
|---|---|---|
| Icp | 20 uA | the pump current that ord_bias and ord_cp are designed for |
| C2 | 1.1 pF | most of C = 1.2 pF, directly on VC: it takes the pump's charge (and its switching charge) with little overshoot |
| C1 | 0.1 pF | small, so that (C1/C)^2 = 1/144 |
| R | 1 kohm | R*(C1/C)^2 = 6.9 ohm: dt_R = 0.035 ps at kd = 500 ps/V and K = 16, 0.11 ps at the worst case (kd = 800 ps/V, w = td) |

Its poles and zero, for the record: zero 1/(2*pi*R*C1) = 1.59 GHz, pole 1/(2*pi*R*C1*C2/C) = 1.74 GHz,
tau = 92 ps. Both are far above the loop's bandwidth (3.3 MHz at 400 MHz) and above f_ref; in the
sampled loop the branch has settled within each cycle, so it changes L(z) only through the
proportional term a_R = 0.0003 (kd = 500 ps/V) to 0.0005 (800 ps/V), against a = 0.05. The VC step
during a long pulse is Icp*R*C1/C = 1.7 mV. The R branch's thermal noise on VC,
sqrt(kT*C1/(C2*C)), is 18 uV rms (194 uV for the first guess), against 59 uV of kT/C on the whole
filter.

An equivalent choice keeps C1 as the main capacitor (C1 = 1.1 pF, C2 = 0.1 pF) with R <= 7.5 ohm. It
is not taken: res_high_po has a head resistance of about 345.8 ohm*um/(w + 0.156 um) in the kit's
model (libs.tech/combined/continuous/models_resistors.spice, rhead_ps), so 7.5 ohm takes many wide
devices in parallel, and C2 = 0.1 pF alone on VC would take the pump's switching spikes at 11 times
the voltage.

Sizes for ord_lpf, from the kit's figures (nominal): cap_mim_m3_1 at 2 fF/um^2 with 0.15 um added
to each side: C2 = 1.1 pF is about 23.3 um x 23.3 um, C1 = 0.1 pF about 6.9 um x 6.9 um; res_high_po
at 325 ohm a square of body: at w = 0.69 um the head is about 409 ohm and 1 kohm needs a body of about
1.25 um (l of about 1.0 um). These are for the cell's designer to confirm on its block deck.

A different topology would filter more. The reference thesis (Section 5.3, equations 5.3 to 5.8)
drives C1 from the pump and controls the line from C2 through R, a low-pass with no zero, whose pole
(there at about 2.2 times the bandwidth) smooths the dither's per-cycle steps at a cost of about
24 deg of margin. Here ord_lpf has one VC node for the pump and the line (docs/blocks.md), so that
option would need a second port; it is noted, not taken.

## 6. The dither's ripple through the integral path

Each cycle the pump corrects the dithered error (D - K/32)*td as well as the real one. The running sum
of a first-order modulator's output minus its mean, sum of (D - K/32), is the change of its
accumulator over 32, so it stays within an interval of width 1, and the VC ripple
moves FB by at most about a*td peak to peak (at the worst codes), and a*td/2 at K = 16, where D
alternates. At 400 MHz (td = 243 ps, a = 0.05) that is 6.1 ps at K = 16 and up to 12 ps at the worst
code; at 200 MHz with td up to 500 ps it is 25 ps at a = 0.05 and about 67 ps at a = 0.133 (Kd = 8 ns/V with
20 uA): the latter would break the specification's 50 ps, one more reason to lower Icp at 200 MHz.

## 7. 200 MHz and the corners (estimates, not run)

f_ref/BW = 2*pi*C/(Icp*Kd) holds at 200 MHz too, but Kd at lock grows with the line's delay
(section 4): about 8 ns/V at 200 MHz if g stays at 2 /V. With 20 uA that is f_ref/BW = 47, below the
window; with 10 uA it is about 94 (2*pi/a), and dither jitter drops to about 33 ps at the worst code. So the
specification's window at both frequencies needs Icp (or C) set per frequency, as in section 5. The
corners move g (the starving transistors), C (+-11%) and the tree's delay (853 ps tt, 1170 ps ss,
677 ps ff, bench blk_tree), which moves the tap and td at lock. The model's corner runs, with Kd
measured on the line bench, are what decide; this page only sets the nominal.

## 8. Behavioural check (benches/behavioural/loop.sp, tt, 400 MHz)

The deck closes the loop on behavioural blocks: six ramp stages with td = 250 ps at 0.9 V and
kd = 500 ps/V (Kd = 3.0 ns/V), 190 ps of fixed path, the tree's 853.5 ps (blk_tree at tt), the dither
mux on T0/T1 with K = 16 from a first-order modulator's carry, the half stage in the matched path, a
PFD of two edge-triggered flops with a 100 ps reset delay, the pump at 20 uA and the filter. It runs
300 reference cycles by count, three passes. Run with `ngspice -b benches/behavioural/loop.sp`
(plain ngspice, one thread).

Printed by the deck (ngspice-45, tt, 400 MHz; the whole run took 4 min 15 s):

| figure | pass 1: chosen filter, FB late | pass 2: chosen filter, FB early | pass 3: first guess, FB late |
|---|---|---|---|
| filter | R 1 k, C1 0.1 p, C2 1.1 p | R 1 k, C1 0.1 p, C2 1.1 p | R 2 k, C1 1 p, C2 0.1 p |
| a = Icp*Kd/C (equation) | 0.050 | 0.050 | 0.0545 |
| err_c1_ps (start) | 193.6 | -181.2 | 193.7 |
| mean32_c32_ps | 99.6 | -90.0 | 93.9 |
| mean32_c64_ps | 19.2 | -17.3 | 19.4 |
| mean32_c96_ps | 3.81 | -3.18 | 5.89 |
| mean32_c128_ps | 0.84 | -0.49 | 3.42 |
| mean32_c192_ps | 0.41 | 0.19 | 3.02 |
| mean32_c256_ps | 0.43 | 0.35 | 2.97 |
| mean32_c300_ps | 0.42 | 0.44 | 2.97 |
| lock_cycle | 110 | 105 | -1 (never within +-2 ps) |
| a_meas | 0.0507 | 0.0496 | 0.0519 |
| fref_over_bw_est (2*pi/a_meas) | 123.9 | 126.8 | 121.1 |
| dj_pp_ps (last 64 cycles) | 5.46 | 5.50 | 24.47 |
| vc_final_v | 0.9154 | 0.9154 | 0.9147 |

(The lock VC that the stage delays give is 0.9145 V; the runs end within 1 mV of it. The starting
errors that the stage delays add up to are 193.5 ps and -181.5 ps.)

Reading:
- The settling is first order with the predicted gain: a_meas is within 1% of a = Icp*Kd/C = 0.050,
  from either side, and f_ref/BW read off it (2*pi/a_meas) is 124 to 127. Lock (the 32-cycle mean within
  +-2 ps to the end) comes 105 to 110 cycles after a start of 181 to 194 ps: (1 - a)^n takes 88 to 89
  cycles to bring such an error down to 2 ps, and the 32-cycle mean, which lags a decaying error, some
  18 more.
- With the chosen filter the residual mean is 0.4 ps and the dither ripple 5.5 ps peak to peak, close
  to a*td/2 = 6.1 ps: R adds nothing visible, as dt_R = 0.035 ps says.
- With the first guess (pass 3) the ripple is 24.5 ps peak to peak: the 6.6 ps of the integral path
  (a*td/2 at a = 0.0545) plus twice the 8.3 ps that dt_R predicts make 23.2 ps. R's kick is also not
  symmetric between D = 0 and D = 1 (the pulse falls in different stages), and it leaves a static
  offset of 3.0 ps, so that pass never meets the +-2 ps lock window. Its a_meas (0.0519 against
  0.0545) is off because the proportional kick makes the settling other than a pure (1 - a)^n.
- The residual means of 0.2 to 0.4 ps in passes 1 and 2 still drift by a few tenths of a picosecond
  between cycles 192 and 300; at that level the deck's own accuracy (stage timing and the integrated
  detector output) is what is seen, not a property of the loop.

## 9. Open points

- Kd is assumed. The line bench's measured stage slopes, at each band and corner, replace it; if the
  slope at lock lies outside 1.9 to 4.7 ns/V at 400 MHz, Icp or C must change as in section 5.
- ord_vcvt sits between VC and the line; if it low-passes VC, the R ripple is smaller still, and its
  own delay adds loop latency (the second PM form).
- The 190 ps of fixed path is an estimate until ord_ibuf, ord_tmux5 and ord_obuf are measured.
- Nothing here was run at 200 MHz or at ss and ff.

## 10. Putting the transistors back, one block at a time

(A record of the cells before the pump came to mirror the line's current. The script no longer fits the design and
was removed; it is in the history at commit a730df4. Section 11 gives the loop gain's redesign.)

Bench `swaps` (benches/behavioural/swaps.py, a design aid, not a sign-off bench: no row reads it) closes the
loop of section 8 at 400 MHz with bench `loop`'s preset codes (tt: band 0, tap 7, K = 16), its REF driver and
its static codes, and puts the transistor leaves back one block at a time, cumulatively. Blocks not yet swapped
are B-sources with ideal R and C, in the deck only. The steps:

- S0: every block behavioural. The line is seven ramp stages (T0 to tap 7) fitted to the transistor line at the
  lock point of band 0, and the input stage, tree mux, output buffer and replica tree are fixed delays equal to
  the transistor path's, all measured in the same run (below). The dither muxes are ideal muxes with ord_dmux2's
  delay from T0, the half stage is exactly half the fitted stage, the modulator is a 5-bit accumulator clocked
  by T0, the detector two edge-triggered flops with a 100 ps reset, the pump 20 uA, the filter R = 1 kohm,
  C1 = 0.1 pF, C2 = 1.1 pF.
- S1: the detector as ord_pfd. S2: the pump as ord_cp with ord_bias. S3: the filter as ord_lpf. S4: the dither
  as ord_dsm and ord_dmux2, with the matched path's ord_dmux2 copy.
- S5: the line as ord_line (input stage, converter, ten stages, tree mux, matched path) with ord_obuf and the
  replica tree: bench `loop` without ord_bbpd, ord_ahd, ord_div4 and the two ord_ibuf copies that feed ord_bbpd,
  which do not act on the loop while the codes are static.
- S6, the whole ord_core, is bench `loop` itself; it was not rerun.

The fit. Decks of ord_line with ord_obuf and the tree fed back to FB (a real ord_pfd on R and F, a kit
clkbuf_1 on T0 for ord_dsm's clock input) at fixed VC, timed on REF edges 7 to 12 once the line has settled:
first at 0.72 to 0.88 V in 40 mV steps (REF to FB against VC: the lock point, FB aligned with REF, and the VC
that starts S5 180 ps late), then at the lock point +-20 mV (the stage delay and its slope there, and the fixed
delays that S0 uses). Every step starts from FB 180 ps late: a 10 ohm bench clamp holds VC for 8 cycles at the
VC that gives that error on the step's own line and releases it mid-cycle; each step then runs 120 cycles.

The run: `signoff sim signoff/ordith.toml swaps --corner tt --out build/h_swaps`, corner tt, 2026-12-19,
ngspice-45, schematic netlists of the cells at commit 4c5d839: in a tree made by
`git archive 4c5d839 | tar -x`, with benches/behavioural/swaps.py (not in that commit) copied in and
`make netlists`. The decks with the behavioural line (S0 to S4) run at reltol = 1e-5 with a 5 ps largest step
(as section 8); the fit and S5 at bench `loop`'s settings (KLU, default reltol, a largest step of T/50). The
whole run took 33 min 52 s with three decks at a time.

Fit (printed by the run):

| figure | value |
|---|---|
| lock point, VC (fit_vc_lock_v) | 0.79577 V |
| stage delay T0 to tap 7, per stage, at lock (fit_stage_ps) | 200.4 ps |
| its slope kd, -d td/dVC (fit_kd_ps_per_v) | 601.8 ps/V a stage: Kd = 7 kd = 4.21 ns/V |
| T0 to T1 (fit_step1_ps, the dither's step) | 184.6 ps |
| ord_ibuf, REF to T0 (fit_ibuf_ps) | 76.3 ps |
| ord_tmux5, tap 7 to TM (fit_tmux_ps) | 298.2 ps |
| ord_obuf, TM to TREE (fit_obuf_ps) | 171.4 ps |
| replica tree, TREE to FB (fit_tree_ps) | 551.3 ps (bench blk_tree, with its 200 um route: 547.5 ps) |
| ord_dmux2 to R from T0, from T1 (fit_dmux_t0_ps, fit_dmux_t1_ps) | 105.8 ps, 144.9 ps |
| matched path's centring, F after FB less R's mean after REF (fit_match_ps) | +2.8 ps |
| starting VC, S5 and S0 to S4 (fit_vc_start_v, fit_vc_start_b_v) | 0.7577 V, 0.7531 V |
| largest REF-to-FB spread over one fit deck's six edges at fixed VC (fit_edge_spread_ps) | 26.5 ps |

The equations' gain with these figures is a = Icp*Kd/C = 20 uA x 4.21 ns/V / 1.203 pF = 0.070 (C with the
3 fF of VC's wire).

Steps (printed by the run; deck time is wall time, three decks at a time):

| step | transistors | init_err_ps | hold_err_ps | a | vc_lock_v | dj_pp_ps | drift_ps | deck time |
|---|---|---|---|---|---|---|---|---|
| S0 | none | 180.32 | -0.23 | 0.0706 | 0.79594 | 5.39 | -1.11 | 245 s |
| S1 | ord_pfd | 180.33 | -2.95 | 0.0731 | 0.79653 | 2.77 | -0.93 | 345 s |
| S2 | + ord_cp, ord_bias | 180.33 | -9.21 | 0.0752 | 0.79801 | 2.39 | -0.85 | 432 s |
| S3 | + ord_lpf | 180.31 | -9.22 | 0.0749 | 0.79801 | 2.37 | -0.86 | 424 s |
| S4 | + ord_dsm, ord_dmux2, its copy | 180.33 | -0.24 | 0.0747 | 0.79588 | 2.49 | -0.82 | 1911 s |
| S5 | + ord_line, ord_obuf, tree | 175.19 | -11.22 | 0.0841 | 0.79824 | 27.07 | +4.61 | 590 s |
| S6 | ord_core (bench `loop`, cited) | | -17.0 | | | | | |

S6 is bench `loop`'s hold_err_ps at tt from the clean-clone run of 2026-12-19 at commit 07265a1 (its start is
not clamped and its hold window is cycles 56 to 120; it was not rerun here). The eight fit decks took 35 to 43 s
each. hold_err_ps here is the mean of the last 32 of 120 cycles (bench `loop`'s is the largest running mean over
its hold window); drift_ps is that mean less the 32 cycles' before, and -0.8 to -1.1 ps in S0 to S4 is the
first-order tail still decaying, as (1 - a)^n gives. The loop held in every step.

What each swap moved, and why (from the circuits, and from the side checks named):

| swap | hold_err_ps | a | VC | dj_pp_ps | why |
|---|---|---|---|---|---|
| S0 | | 0.0706 against 0.070 | 0.79594 V against 0.79577 V | 5.4 | The behavioural loop does what the fit and the equations say: lock within 0.2 mV and 0.3 ps of the fit's lock point, a within 1% of Icp*Kd/C; the ripple is section 6's a*td/2 = 7.1 ps, read low as in section 8. |
| S1 ord_pfd | -2.7 | +3.5% | +0.6 mV | -2.6 | The flops' clock to Q and the output gates move the pulses later in the cycle and change their widths at zero error: the loop settles where ord_pfd's pulses, as the behavioural pump reads them (UP_B and DN, unloaded), give no net charge, 2.7 ps from zero. In its block deck (clkbuf_2 drivers, the real pump as load) ord_pfd's widths at zero offset differ by -1.1 ps (up_w_z_ps 273.7, dn_w_z_ps 274.9), so the figure depends on the outputs' load; S2 puts that load back. The lower ripple and the higher a are consistent with the later kick reaching the edge in flight at a later stage; not separated by a run. |
| S2 ord_cp, ord_bias | -6.3 | +2.9% | +1.5 mV | -0.4 | The pump's up current exceeds its down current at VC = 0.798 V: the loop holds F early by enough DN width to cancel it. 6.3 ps of 20 uA a period is about 50 nA net up; blk_ord_pfd (run here: the real detector into the real pump held at 0.9 V) gives +12.3 nA (icp_net_z_na), so the mismatch is about four times larger at 0.798 V, consistent with the down side's cascode losing headroom as VC falls (not swept here). The higher a is, by the equations, a mean pump current about 3% above 20 uA. |
| S3 ord_lpf | 0.0 | -0.4% | 0 | 0.0 | At tt its res_high_po and cap_mim_m3_1 give the design's R, C1 and C2, and the HOLD switch is off: the loop sees the ideal filter. |
| S4 ord_dsm, ord_dmux2 | +9.0 | -0.3% | -2.1 mV | +0.1 | The transistor mux pair, on the behavioural taps' ideal 50 ps edges, does not centre: with VC held at the lock point (a side check, S4's deck with the clamp never released), ord_dmux2 passes T0 in 95.7 ps and T1 in 100.2 ps, and its copy passes FI in 87.8 ps, so F leads R's mean by 9.6 ps and the loop moves FB 9 ps later. The behavioural half stage is exactly half a stage and takes none of that up. The modulator gives the same K = 16 pattern as the behavioural one (the ripple is unchanged). |
| S5 ord_line, ord_obuf, tree | -11.0 | +12.6% | +2.4 mV | +24.6 | The real line's matched path, sized in its own context, centres to +2.8 ps (fit_match_ps): ord_dmux2's T1 path is 39 ps slower than its T0 path with the line's real T1 edge, and the copies on the FB side take that up (from the fit decks' waveforms at the lock point +-20 mV: the ord_ibuf copy 7 to 13 ps and the mux copy 12 to 16 ps slower than their R-side counterparts, ord_hcell within 3 ps of half the T0-to-T1 stage). S4's +9.6 ps of mux mismatch goes and the line's -2.8 ps comes in: S3's -9.2 ps less 2.8 gives -12.0 ps, against -11.2 ps run. The ripple is the transistor decks' own cycle-to-cycle scatter at bench `loop`'s settings (the fit decks spread by 11 to 27 ps at fixed VC), not the dither's. a and drift carry that scatter too (below). |
| S6 ord_core | -5.8 (cited) | | | | ord_bbpd, ord_ahd, ord_div4 and the ord_ibuf copies load REF, FB and the even taps, and bench `loop` starts unclamped from 0.80 V with another window: not separated, since S6 was not rerun. |

So the static error of the transistor loop at tt is mostly the detector and pump (-9 ps, S1 and S2), with the
line's matched path adding -3 ps; the filter and the modulator move nothing, and the muxes on ideal edges
(S4) show a mismatch that the real line's sizing removes. The per-cycle gain stays 0.070 to 0.075 through S4,
the equations' value within 8%; S5's 0.084 is not resolved from it (below).

Repeat and accuracy:
- An earlier run the same day, the same steps with the fit read on REF edges 3 to 5 (before the line had
  settled, which put S5's start at 188 ps), gave S0 to S4 within 0.3 ps of hold_err_ps and 2% of a (its kd was
  614 ps/V), and S5 -11.75 ps, a = 0.0756, 25.6 ps of ripple and -3.3 ps of drift. S5's a (0.076 and 0.084) and
  drift (-3.3 and +4.6 ps) are therefore not resolved at these numerics, and its hold_err_ps carries some 1 ps.
- Side check of the numerics (the bench's own fit deck at VC = 0.7945 V, run once as the bench writes it and
  once with reltol = 1e-4 and a 5 ps largest step): REF to FB was 2499.8 ps with 9.6 ps of spread over edges 7
  to 12 at bench `loop`'s settings, and 2453.6 ps with 0.5 ps of spread at the finer ones (ord_ibuf 71.5 ps,
  ord_tmux5 288.2 ps, ord_obuf 164.9 ps, the tree 534.0 ps, the centring -5.7 ps). The same deck at bench `loop`'s settings
  read ord_ibuf 79.9 ps, ord_tmux5 297.6 ps, ord_obuf 178.4 ps and the tree 542.2 ps: each fixed delay 2 to 12% long,
  and each edge scattering by several ps; S0 to S4 are fitted to the line as
  those settings simulate it, which is what S5 and bench `loop` run. A finer S5 costs about twice the time (the
  fit deck: 120 s against 252 s) and was not run.
- Bench `loop`'s preset start at tt, VC = 0.80 V, holds FB 23 ps early on this fit (REF to FB 2476.8 ps), not late:
  that bench's 174 ps starting error comes from its unclamped first cycles.

Since the run: bench `loop`'s tt preset now starts from VC = 0.78 V (it was 0.80 V), and the fit's first pass is
centred on that preset, so a rerun of the script scans 0.70 to 0.86 V rather than the 0.72 to 0.88 V of the run
above; its transistor decks keep the T/50 step of the run (TRANSISTOR_STEPS), while bench `loop` now runs at T/150.

A check run on the cells of commit 6cebd92 (the new ord_tmux5 and ord_dsm, the fit centred on VC = 0.78 V):
`signoff sim signoff/ordith.toml swaps --corner tt`, 2026-12-19, in a tree made by `git archive 6cebd92`. It ran
every step to the end. Fit: lock at 0.80186 V, stage 196.5 ps, kd 573.4 ps/V, ord_tmux5 321.8 ps (298.2 above:
the new mux is slower), matched-path centring +0.6 ps. Steps, hold_err_ps and a: S0 -0.14 ps and 0.0675, S1 -2.95
and 0.0693, S2 -8.78 and 0.0714, S3 -8.77 and 0.0712, S4 +0.40 and 0.0708, S5 -23.46 and 0.0471 (dj_pp 31.5 ps,
drift +3.8 ps). S0 to S4 move as in the run above within 0.6 ps. S5 does not: -23.5 ps against -11.2 ps, and a
of 0.047 against 0.084 and 0.076 in the two runs above. S5's hold error and gain are not resolved at the T/50
step, and the new mux's slower path moves the lock point; the two are not separated by a run.

Not run: other corners (the script takes bench `loop`'s presets for ss and ff, but its fit range is set about
the preset's VC and was checked at tt only), 200 MHz, S6, S5 at finer numerics, mismatch samples, noise.

## 11. A loop gain that holds over bands, taps, frequencies and corners

Section 5's fixed pump gave a that followed the line's delay slope, which the first converter made swing about
tenfold along the curve (its floor device flattened the slow end, its VC device's triode the fast end). The
redesign, from the equations of section 2:

- The stage delay is td = t0 + Q/I, with I the stage's starving current, Q the charge a transition moves (set by
  the band) and t0 the part that does not tune. Its slope is kd = (Q/I^2)*gm, gm = dI/dVC.
- ord_vcvt is degenerated (a res_high_po in its VC device's source, which stays saturated), so that I is about
  linear in VC and gm nearly constant over 0.5 to 1.3 V (largest over least slope 1.35, 1.23 and 1.47 at tt, ss,
  ff per 0.1 V step, blk_ord_vcvt).
- ord_cp mirrors the line's starving gate VN, so Icp = p*I with p = (2 + c)/48 of four units' current, c the pump
  code (with eight units an inverter in ord_dcell, p is half of that against a whole inverter's current).
- Then a = N*kd*Icp/C = N*(td - t0)*gm*p/C. At lock N*td is fixed by the period (T minus the input stage, the tree
  mux, the output buffer and the tree), so a no longer depends on where the curve is steep or flat, but on the
  tunable delay N*(td - t0) that the lock needs: the logic sets p from the (band, tap) pair that its coarse search
  found with VC held at mid-range, p about 1/(N*(td(band, VC mid) - t0)) (rtl/ord_ctrl_table.svh, written by
  model/gen_table.py). With a linear curve Q*gm/I_mid = Q/(VC_mid - V_x), so to first order the corner drops out
  (the band loads and the filter are both MIM and move together).
- What is left: the grid of 20 pairs has gaps of up to 16.7% (bench tuning, every corner), so the lock can sit up
  to one gap away from VC mid-range, and with t0 about 70% of td in the fast bands (87 of 127 ps at tt in band 00)
  the tunable part, and a with it, moves by much more than the gap there. The model's corner runs are what decide
  (bench `model`).
- ord_lpf gets a real ripple pole: the pump drives VCP (C1 = 881 fF, about 0.98 pF loaded), R = 34 kohm (tt) to VC,
  C2 = 200 fF on VC: VCP's zero 1/(2 pi R C2) at 22 MHz at tt, 16.3 MHz at ss, 29.7 MHz at ff loaded (blk_ord_lpf;
  the ripple pole from the pump's current to VC lies above it, section 2), at least 5x the
  bandwidth at 400 MHz (f_ref/125 = 3.2 MHz), so it costs at most atan(3.2/16.3) = 11 deg of margin at ss.

Figures of the clean-clone CI run of commit 46be15d (2026-12-19; schematic netlists; bench `model` from its block
decks at each corner, bench `loop` and bench `agree` on the whole transistor loop at 400 MHz):

| corner, f_ref | lock (model, the logic's cold lock) | a (model) | f_ref/BW | PM (deg) |
|---|---|---|---|---|
| tt, 400 MHz | band 1, tap 7, K 22, code 8, VC 1.036 V | about 0.049 | 116.1 | 84.2 |
| tt, 200 MHz | band 3, tap 9, K 22, code 1, VC 0.989 V | about 0.047 | 125.8 | 87.0 |
| ss, 400 MHz | band 0, tap 6, code 15 | about 0.023 | 255.9 | 86.3 |
| ss, 200 MHz | | | 128.5 | 86.2 |
| ff, 400 MHz | band 2 | | 93.7 | 84.6 |
| ff, 200 MHz | no lock: the slowest pair at VC mid gives 3.33 ns, short of about 4.1 ns | | not measured | |

At ss and 400 MHz the lock needs tap 6 in band 0, whose tunable part is small, and even the top pump code leaves a
at about half of the aim: the pump code's range (p up to 0.354 of four units) or the line's untuned delay must
change (signoff/pending, bandwidth). The transistor loop (bench loop, static codes, K = 16) held -22.8 ps (tt),
-5.0 ps (ss) and -10.3 ps (ff) with drifts of -0.6, +0.5 and -0.3 ps across the hold window. Bench agree at tt gave
a = 0.0402 on transistors against 0.0410 in the model, and a largest difference of 19.1% of the step; at ff 12.5% (a = 0.0417 against 0.0375); at ss the bench stopped (the
model's gain at the preset lock came out 0).

## 12. Range and gain at every corner: the fixed path, the hold level, the pump's range and the table

Section 11's loop missed at two ends (clean-clone CI run of 46be15d): at ss and 400 MHz a was about 0.023 (f_ref/BW
255.9), and at ff and 200 MHz the logic could not lock at all. Both come from where the locks sit on the curves.

- **The fixed path.** FB - REF = t_fix + N*td, with t_fix the input stage, ord_tmux5, ord_obuf and the tree. At ss
  t_fix was 1529 ps, which left 0.97 ns for six stages at 400 MHz: 162 ps a stage, VC 0.95 V, 12 ps a stage from the
  end of band 0's range, where td - t0 (the tuning part) is small and so is a = N*kd*Icp/C. ord_obuf had seven
  stages after the mux's transmission gates where its 47 fF load needs four; cut to a NAND2 and its driver it takes
  72 ps less at tt and 95 ps less at ss (blk_ord_obuf), and t_fix is now 1028, 1427 and 775 ps at tt, ss, ff (bench
  model, 400 MHz). The ss 400 MHz lock moved to VC 0.757 V (model), with 176 ps of delay left above it.
- **The hold level.** The coarse search reads each pair with VC held, and only a pair whose delay at that level lies
  past a period can lock: below a period the detector pairs each returned edge with the reference edge before it
  and drives the line faster. At VDD/2 the slowest pair gave 3.33 ns at ff against the 4.1 ns that 200 MHz needs.
  ord_lpf's divider now holds 3/8 VDD (0.675 V at tt): every pair's delay at the hold level is longer, the locks sit
  just above it on the steep part of the curves (VC 0.70 to 0.76 V at the rows' points, bench model), and each keeps 176 ps or
  more of delay above it for a step (model, every corner, 200 to 400 MHz).
- **The pump's range and step.** On the steep part the slow pairs at ff need 1/80 to 2/80 of a stage's current and
  the fastest pair at ss about 0.3, so ord_cp's code grew to 5 bits with a 20-segment diode bank: Icp = (1 + c)/80
  of a stage's current, c = 0..31. The step matters as much as the range: one code serves a pair at all three
  corners, whose gains at equal codes differ by up to about 2x (the same pair locks at a different VC at each
  corner, and a = N*(td - t0)*gm*p/C follows the tuning part and the converter's gm, which the corners move); with
  steps of 1/48 band 10, tap 7 had no code inside the window at both ss 200 and ff 320 MHz.
- **The table from three corners.** model/gen_table.py now works the logic's search rule and the lock VC on the
  model at tt, ss and ff from 200 to 400 MHz in 10 MHz steps, and gives each pair the code with the least worst
  distance from a = 0.05 over its lock points (rtl/ord_ctrl_table.svh; its inputs are tests/cases/params_*.json,
  from bench model at the three corners, 400 MHz, 2026-12-19). On those figures the worst f_ref/BW over 200 to 400
  MHz is 90 to 140 at tt, 108 to 186 at ss and 91 to 136 at ff (model), and no point is out of reach.

What is left, by the same figures: the fastest pair at ss takes code 23 of 31 (a margin of 1.4x in current for the
extracted line, which will be slower); the pair spreads in a (up to 2x at one code) come from the line's untuned
delay and the converter's corner, which a pump derived from the line's current does not cancel.

The pump and the dither span at the locks (blk_ord_cp, blk_ord_cp_bias and blk_ord_dmux2 at tt, ss and ff, schematic
netlists, 2026-12-19, on the pump with the composite reference, L = 1 segments and the follower's tails from ord_bias's
VBN): the pump's up/down match at the loop bench's 400 MHz locks (codes 10, 23 and 4 at VC 0.745, 0.757 and 0.747 V)
is +7.8, +9.5 and +7.0% at tt, ss and ff with 400 ps one-sided pulses (bench model's definition; +6.1, +7.7 and
+5.3% with the detector's own width error taken out), against a worst static match of -0.17% (tt, code 10), -1.03%
(ss, code 23) and -0.17% (ff, code 10) over 0.5 to 1.3 V. It stays within 10% at every VC measured (0.5, 0.9, 1.3 V
and the lock) at tt and ff and from the lock up at ss, but not at ss at VC 0.5 V (11.1%), so the line bench's range
(ord_cp's up and down currents within 10%) holds on the dynamic figure there. The pump's current tracks the line's
within 1.5% (up) and 3.9% (down) sigma (mismatch run of blk_ord_cp_bias, 30 samples, tt, code 10 at VC 0.75 V),
about +-7% of the loop gain at 3 sigma. The dither span's centring at the locks: ord_dmux2's T1 path (with T1's edge)
against its T0 path is -4.7, +0.3 and -7.6 ps at tt, ss and ff (VC 0.745, 0.757, 0.747 V), so the mux moves R's mean
at K = 16 by +2.3, -0.2 and +3.8 ps (0.32, -0.02 and 0.67 fine codes) from the matched copy's T0 path; the cell's own
path difference with one edge is -6.3, -7.0 and -5.5 ps.

Figures of the clean-clone CI run of commit ac2329a (2026-12-19; schematic netlists; bench `model` from its block
decks at each corner, benches `loop` and `agree` on the whole transistor loop at 400 MHz):

| corner | f_ref/BW 200 / 400 MHz | PM (deg) 200 / 400 | dj_pp (ps) | cold lock, relock (us) | hold_err, drift (ps) | step_err_pct |
|---|---|---|---|---|---|---|
| tt | 101.5 / 105.3 | 86.3 / 83.6 | 22.0 | 6.16, 1.66 | 13.3, -2.09 | 16.90 |
| ss | 176.9 / 131.4 | 87.2 / 83.2 | 14.5 | 5.62, 2.20 | -12.2, -4.15 | not measured |
| ff | 94.8 / 104.0 | 86.9 / 85.0 | 22.3 | 7.38, 1.68 | 5.16, -3.65 | 14.73 |

Bench agree (2026-12-19, schematic netlists, after these changes): its fixture now steps FB earlier (the long path
to the short one) with a copy of the same kit cells in front of REF. That copy does not take the fixture out of the
loop (a delay before REF's pin moves every edge with it): before the step the line absorbs the long path and the mux,
265 ps at tt (bench agree, tt, agree_base_ps) and about 352 ps at ss (a trial deck of the kit cells), while at ss
and 400 MHz the lock on band 0, tap 6 reaches the top of the control range at about 130 ps of extra delay (model,
tests/cases/params_ss.json). So ss stays unmeasured until the line's reach at ss exceeds the fixture's long path and
mux. At tt two runs of the bench stopped in the fit (the start's kick, docs/failures.md), and a private run of the
last deck on the second run's tt block figures gave step_err_pct 68.1 (a_tr 0.128 against a_model 0.080, step
-109.3 ps, 89 cycles); at ff the bench ran over its 75 minutes.


## 13. The coarse search at every crossing of supply and temperature

The coarse search reads each (band, tap) pair with VC held at the hold level and closes the loop on a pair whose
delay lies just past one period, so that the loop only has to raise VC a little. BBQ alone cannot say which side of
the wrap a lagging pair lies on: below half a period (the least-delay pairs at 200 MHz) or just past a period. The
first rule, "the first lag after a lead" in the table's order (the pairs sorted by their delay at tt), rested on
that order holding at every corner. It does not: at fast transistors, 1.89 V and 125 C band 1's stage is under 10/6
of band 0's (178.0 against 112.6 ps at the hold level, bench search, commit fff85bd, schematic netlists), so band 1's
tap 6 is 44 ps shorter than band 0's tap 10, the pair before it in the table. Where BBQ's lead boundary at half a
period fell between the two (236.25 to 241.00 MHz there), tap 10 led, tap 6 lagged from below half a period, and the
search closed the loop half a period from alignment.

What holds at any corner is the line's structure: at one VC a pair's delay grows with its tap (more stages) and with
its band (more switched load on every stage). So a pair is certainly shorter than every pair of no smaller band and
no smaller tap, and a lead there (a delay between half a period and a period) puts a longer pair that lags past the
period. The rule is now: a lag ends the search only after a lead in its down-set (rtl/ord_ctrl.sv keeps one lead bit
a pair). A pair just past a period always has such a lead: one tap less in its band is at least 6/7 of its delay,
and tap 6 of the next faster band at least 1/r of it, r the stage ratio of adjacent bands, under 2 (band 1 over
band 0 from 1.56 to 1.95 over the crossings of the table below), both past half a period (t_fix adds to the
margin). The table's order only has to visit each pair after its down-set
(model/gen_table.py checks it); where the order holds, the rule ends on the same pair as before, so the table kept
its pairs and codes and the lock points at tt, ss and ff did not move.

The same structure serves HARM. ord_ahd samples the even taps up to the selected one and flags a line from T0 that
spans more than a period; on a slow band two stages can come near a whole period, and the samples alias: at ss,
1.71 V, -40 C band 3's stage is 1138 ps, and at 400 MHz every band 3 pair read HARM low while spanning 2.7 periods
or more, so that the search (on the rule above, commit d73bef3) ended on band 3's tap 6 at 3.3 periods from 366.25
to 400 MHz, where the lock lay below every pair (make search-sweep, 2026-12-22). A pair whose down-set read HARM high
has a longer line still, so HARM anywhere in the down-set now bars the pair too; band 1's tap 6 (1.23 periods)
reads HARM high there, and the search goes on to the first pair's trial.

Bench search at every crossing of 1.71 and 1.89 V with -40 and 125 C at tt, ss and ff (`make search-sweep`, the run
named above the table, schematic netlists; each point the RTL's search on that crossing's transistor readings at 801
frequencies from 200 to 400 MHz; "td1/td0" is band 1's stage over band 0's at the hold level, which the table's
order by delay at tt takes above 10/6):

<!-- sweep:begin -->
From make search-sweep on commit 9d311ed (2026-12-22). Written by docs/sweep.py from the run's logs; each point's 801 frequencies, 200 to 400 MHz.

| Corner | Supply (V) | Temperature (C) | Missed crossings | Unreached points | Reach down to (MHz) | Inversions | td1/td0 | VC at hold (V) | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.71 | -40 | 0 | 0 | 110.20 | 0 | 1.767 | 0.6743 | 691 |
| tt | 1.71 | 125 | 0 | 0 | 154.50 | 1 | 1.643 | 0.6858 | 686 |
| tt | 1.89 | -40 | 0 | 0 | 124.50 | 0 | 1.828 | 0.6812 | 744 |
| tt | 1.89 | 125 | 0 | 0 | 170.67 | 0 | 1.672 | 0.6958 | 696 |
| ss | 1.71 | -40 | 0 | 0 | 77.78 | 0 | 1.880 | 0.6818 | 691 |
| ss | 1.71 | 125 | 0 | 0 | 116.12 | 0 | 1.723 | 0.6758 | 671 |
| ss | 1.89 | -40 | 0 | 0 | 88.28 | 0 | 1.953 | 0.6882 | 720 |
| ss | 1.89 | 125 | 0 | 0 | 128.03 | 0 | 1.760 | 0.6842 | 692 |
| ff | 1.71 | -40 | 0 | 0 | 160.96 | 0 | 1.658 | 0.6734 | 686 |
| ff | 1.71 | 125 | 0 | 25 (200.00 to 206.00 MHz) | 206.05 | 2 | 1.561 | 0.7125 | 638 |
| ff | 1.89 | -40 | 0 | 0 | 178.84 | 0 | 1.705 | 0.6812 | 694 |
| ff | 1.89 | 125 | 0 | 112 (200.00 to 227.75 MHz) | 227.81 | 2 | 1.582 | 0.7287 | 639 |
<!-- sweep:end -->

A missed crossing is a frequency with a pair past one period at the hold level on which the search does not end; an
unreached one has no such pair: there no search can lock, since a lock above every pair's delay at the hold level is
out of the logic's reach by design. At fast transistors and 125 C the slowest pair falls short of 200 MHz
(signoff/pending, reach_fast_hot): the hot fast line is the fastest of all the crossings, and the line's bands and
the table were made on the three corners of the limits file, whose fastest is ff at -40 C.
