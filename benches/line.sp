line bench: stage delay of ord_line in each band at both ends of the control range, and its standby current (schematic)
* One copy of the whole ord_line, run eight times: once per band (B1 B0 = 00 .. 11) at each end of the control
* range, VC = 1.3 V (the fast end) and VC = 0.5 V (the slow end), the range over which ord_cp's up and down currents
* match. One copy run eight times, not eight copies in one transient: the kit's models cost about 1 MB of memory a
* transistor, and eight copies took 5.5 GB, too much for corners run side by side.
* The line is loaded as ord_core loads it (ord_core, the IP's analog level):
*   TM by ord_obuf (EN high) driving the IP's 200 um met2 output route (one pi segment, 20 fF, 40 ohm, 20 fF) into
*   the tree's root buffer, a sky130_fd_sc_hd__clkbuf_16 with its output junction estimate (3.5 fF), which drives
*   the tree's 125 um met3 trunk (pi: 5.36 fF, 19.58 ohm, 5.36 fF) and the next buffer's input pin (7.40 fF): the
*   first part of the replica tree fixture (benches/fixtures/tree.spice), written out here so that the rest of
*   the tree is not simulated;
*   T2, T4, T6, T8, T10 by the inputs of a real ord_ahd, clocked by REF through its own ord_ibuf copy (REFB), as in
*   ord_core, RST_B high;
*   T0 by the clock input of a real ord_dsm (fine code 16, RST_B high; its D output is left open, since the dither
*   bit here comes from the PWL below);
*   R and F by a real ord_pfd; REF and FB each also by the ord_ibuf copy that feeds ord_bbpd in ord_core;
*   and ord_core's wire estimates on the taps that leave the line: 3.4 fF on T0 (40 um of met1 to ord_dsm) and
*   1.7 fF on each even tap (20 um to ord_ahd), as cells/ord_core.spice has them (ord_line repeats them on the
*   odd taps and on FI).
* REF and FB come from pulse sources of 60 ps edges at 200 MHz, each through its own sky130_fd_sc_hd__clkbuf_2, at
* the same instants (so F against R shows the matched path's centring). VC comes from a source through 2 kohm, the
* loop filter's resistor. B0, B1 and EN are static levels from sources, SEL2 (tap 8) is tied high and the other
* selects low. D is a PWL through a sky130_fd_sc_hd__clkbuf_1 (as ord_dsm's flop drives it): 0 until 7.5 ns, then
* 1, so the second REF edge (6 ns) reaches R from T0 and the fourth (16 ns) from T1 (ord_dmux2 takes D in the
* window where both taps are low). The line has a supply of its own (vddl), so that its standby current is its own.
* The stage delay is timed on the first REF edge, which enters a line at rest: every tap crossing timed is the first
* rising one of its tap. Each of the eight runs stops at its last measure (a breakpoint after the fourth REF edge, in
* the control block): the last crossings read come by 17.6 ns of the 32 (tt and ff), and the stop left each of the
* 78 figures the deck prints the same to its last digit at 57% of the CPU time at tt (307 against 540 CPU-s) and
* 59% at ff (426 against 721), signoff sim, line, 2026-12-20, schematic netlists, commits 281b85a and 7a054d9.
* Printed, for band b = 0 .. 3 and end e = fast, slow: d<b>_<e>_ps = (t(T10) - t(T0))/10 at 50% rising crossings;
* s<b>_<e>_ps = t(T1) - t(T0), the dither's step; c<b>_<e>_ps = F against the mean of R's two cases (T0 and T1),
* the matched path's error at fine code 16 (0 is centred); and the guard against a swallowed pulse:
* s<b>_<e>_<k>_ps, the edge's two-stage segments T0 -> T2 .. T8 -> T10 (k = 1 .. 5), and w<b>_<e>_ratio, the
* width of the high pulse at T10 over its width at T0. benches/line_post.py then prints stage_min_ps, stage_max_ps
* and band_overlap_pct, and fails (exit 1) when a segment is out of line with the others (a pulse lost in it, so
* that T10's crossing belongs to a later edge) or the pulse does not keep its width.
* Standby: after the eight runs, four short transients: EN falls at 1 ns (ENB rises inside the line), REF and FB
* stopped low (lo) or high (hi), band 00 and 11; standby_<ref>_<band>_na = the mean current from the line's own
* supply vddl over 30 .. 40 ns, in nA, once every stage has parked. Then a fifth: band 00, REF still running at
* 200 MHz and FB low: standby_run_0_na from vddl and standby_run_core_na from vddc, the supply of the blocks of
* ord_core that the line's clocks reach (ord_dsm, ord_ahd, ord_pfd, ord_bbpd's two ord_ibuf copies): with the input
* stages gated by EN, nothing of them toggles. (An operating point alone is not used: it may
* settle a flop of the muxes or of the dummy ord_ahd at its metastable point and read a crowbar current.)
* ord_line comes from signoff ([[cell]] ord_line of signoff/ordith.toml): its schematic, cells/ord_line.spice
* over the leaves' netlists, or its extraction once the cell has its layout key.
.include benches/fixtures/tree.spice
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vddc vddc 0 {vdd}
vref refs 0 pulse(0 {vdd} 1n 60p 60p 2.44n 5n)
vfb fbs 0 pulse(0 {vdd} 1n 60p 60p 2.44n 5n)
vd ds 0 pwl(0 0 7.5n 0 7.58n {vdd})
xdd ds 0 0 vdd vdd d sky130_fd_sc_hd__clkbuf_1
vb0 b0 0 0
vb1 b1 0 0
ven en 0 pulse({vdd} {vdd} 1n 100p 100p 1u 2u)
vc vcs 0 1.3
rc vcs vc 2k
xbr refs 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_2
xbf fbs 0 0 vdd vdd fb sky130_fd_sc_hd__clkbuf_2
xl ref fb vc en b0 b1 0 0 vdd 0 0 d t0 t2 t4 t6 t8 t10 tm r f vn vp vbn vbp vddl 0 ord_line
* TM: ord_obuf, the IP's output route, the tree's root buffer and its trunk
xo tm vdd tr vdd 0 ord_obuf
cw_tra tr 0 20f
rw_tr tr tri 40
cw_trb tri 0 20f
xroot tri 0 0 vdd vdd n1 sky130_fd_sc_hd__clkbuf_16
cw_t1a n1 0 5.36f
rw_t1 n1 n2 19.58
cw_t1b n2 0 5.36f
cw_b2 n2 0 7.40f
cj_n1 n1 0 3.5f
* the even taps: ord_ahd, clocked by REF's ord_ibuf copy; REF and FB: the ord_ibuf copies of ord_bbpd's inputs
xbref ref en refb vddc 0 ord_ibuf
xbfb fb en fbb vddc 0 ord_ibuf
cw_refb refb 0 5f
xahd refb vdd t2 t4 t6 t8 t10 vdd 0 0 harm vddc 0 ord_ahd
* T0: ord_dsm's clock input (fine code 16)
xdsm t0 vdd 0 0 0 0 vdd dsmd vddc 0 ord_dsm
* ord_core's wires on the taps that leave ord_line
cw_t0 t0 0 3.4f
cw_t2 t2 0 1.7f
cw_t4 t4 0 1.7f
cw_t6 t6 0 1.7f
cw_t8 t8 0 1.7f
cw_t10 t10 0 1.7f
* R, F: ord_pfd
xp r f up upb dn dnb vddc 0 ord_pfd
.save v(vdd) v(t0) v(t2) v(t4) v(t6) v(t8) v(t10) v(xl.t1) v(r) v(f) i(vddl) i(vddc)
.options klu
.control
set num_threads=1
op
let vdv = v(vdd)
let hv = vdv/2
set vddv = $&vdv
set halfv = $&hv
destroy all
* Each of the eight runs stops once its last measure is read, not at 32 ns: after the fourth REF edge (16 ns), at the
* first point where R and F are both high (the fourth edge has reached both: rise=4) and T10 is low (its first pulse,
* timed at rise=1 and fall=1, has fallen; every tap's first rising edge comes before T10's). A run cut short of a
* crossing cannot change a measure (each is the n-th crossing from the start), only leave it unread, and an unread
* measure fails the bench (line_post: a missing figure). The breakpoint holds for every run until it is deleted
* before the standby runs, which read currents over 30 .. 40 ns. A slow end's run also waits until tstop<b>, set
* by the same band's fast run: its T0 crossing plus five times its T0-to-T10 time plus 3 ns (T10's first pulse,
* 2.44 ns wide, and a margin), so that a line whose slow end takes up to five times its fast end's stage (3.1 times
* at most on the schematic at tt) has passed T10's first pulse before the stop, whatever the 16 ns allow: a line
* slower than that fails on an unread measure, never on a later edge. On the schematic at tt only bands 2 and 3's
* slow runs go past 16 ns for it (18.9 and 23.8 ns): the 188 figures the deck prints stayed the same to their last
* digit, at 6% more Newton iterations (43,647 against 41,171; 10,740 time points against 10,158), signoff sim,
* line, tt, 2026-12-20, schematic netlists. The drawn line's leaves alone slowed band 3's slow end past the 16 ns
* stop (a trial on their extractions, docs/failures.md).
stop when time > 16n when v(r) > $halfv when v(f) > $halfv when v(t10) < $halfv
* band 0, fast end (VC = 1.3 V)
alter vb0 dc = 0
alter vb1 dc = 0
alter vc dc = 1.3
tran 20p 32n
meas tran g0_fast when v(t0)=$halfv rise=1
meas tran p20_fast when v(t2)=$halfv rise=1
meas tran p40_fast when v(t4)=$halfv rise=1
meas tran p60_fast when v(t6)=$halfv rise=1
meas tran p80_fast when v(t8)=$halfv rise=1
meas tran h0_fast when v(t10)=$halfv rise=1
meas tran gf0_fast when v(t0)=$halfv fall=1
meas tran hf0_fast when v(t10)=$halfv fall=1
meas tran e0_fast when v(xl.t1)=$halfv rise=1
meas tran ra0_fast when v(r)=$halfv rise=2
meas tran rb0_fast when v(r)=$halfv rise=4
meas tran fa0_fast when v(f)=$halfv rise=2
meas tran fb0_fast when v(f)=$halfv rise=4
let d0_fast_ps = (h0_fast - g0_fast)/10*1e12
let s0_fast_ps = (e0_fast - g0_fast)*1e12
let c0_fast_ps = ((fa0_fast + fb0_fast) - (ra0_fast + rb0_fast))/2*1e12
let s0_fast_1_ps = (p20_fast - g0_fast)*1e12
let s0_fast_2_ps = (p40_fast - p20_fast)*1e12
let s0_fast_3_ps = (p60_fast - p40_fast)*1e12
let s0_fast_4_ps = (p80_fast - p60_fast)*1e12
let s0_fast_5_ps = (h0_fast - p80_fast)*1e12
let w0_fast_ratio = (hf0_fast - h0_fast)/(gf0_fast - g0_fast)
print d0_fast_ps s0_fast_ps c0_fast_ps s0_fast_1_ps s0_fast_2_ps s0_fast_3_ps s0_fast_4_ps s0_fast_5_ps w0_fast_ratio
let tst0 = g0_fast + 5*(h0_fast - g0_fast) + 3n
set tstop0 = $&tst0
destroy all
* band 0, slow end (VC = 0.5 V): the stop no earlier than tstop0 too
delete all
stop when time > 16n when time > $tstop0 when v(r) > $halfv when v(f) > $halfv when v(t10) < $halfv
alter vb0 dc = 0
alter vb1 dc = 0
alter vc dc = 0.5
tran 20p 32n
meas tran g0_slow when v(t0)=$halfv rise=1
meas tran p20_slow when v(t2)=$halfv rise=1
meas tran p40_slow when v(t4)=$halfv rise=1
meas tran p60_slow when v(t6)=$halfv rise=1
meas tran p80_slow when v(t8)=$halfv rise=1
meas tran h0_slow when v(t10)=$halfv rise=1
meas tran gf0_slow when v(t0)=$halfv fall=1
meas tran hf0_slow when v(t10)=$halfv fall=1
meas tran e0_slow when v(xl.t1)=$halfv rise=1
meas tran ra0_slow when v(r)=$halfv rise=2
meas tran rb0_slow when v(r)=$halfv rise=4
meas tran fa0_slow when v(f)=$halfv rise=2
meas tran fb0_slow when v(f)=$halfv rise=4
let d0_slow_ps = (h0_slow - g0_slow)/10*1e12
let s0_slow_ps = (e0_slow - g0_slow)*1e12
let c0_slow_ps = ((fa0_slow + fb0_slow) - (ra0_slow + rb0_slow))/2*1e12
let s0_slow_1_ps = (p20_slow - g0_slow)*1e12
let s0_slow_2_ps = (p40_slow - p20_slow)*1e12
let s0_slow_3_ps = (p60_slow - p40_slow)*1e12
let s0_slow_4_ps = (p80_slow - p60_slow)*1e12
let s0_slow_5_ps = (h0_slow - p80_slow)*1e12
let w0_slow_ratio = (hf0_slow - h0_slow)/(gf0_slow - g0_slow)
print d0_slow_ps s0_slow_ps c0_slow_ps s0_slow_1_ps s0_slow_2_ps s0_slow_3_ps s0_slow_4_ps s0_slow_5_ps w0_slow_ratio
destroy all
delete all
stop when time > 16n when v(r) > $halfv when v(f) > $halfv when v(t10) < $halfv
* band 1, fast end (VC = 1.3 V)
alter vb0 dc = $vddv
alter vb1 dc = 0
alter vc dc = 1.3
tran 20p 32n
meas tran g1_fast when v(t0)=$halfv rise=1
meas tran p21_fast when v(t2)=$halfv rise=1
meas tran p41_fast when v(t4)=$halfv rise=1
meas tran p61_fast when v(t6)=$halfv rise=1
meas tran p81_fast when v(t8)=$halfv rise=1
meas tran h1_fast when v(t10)=$halfv rise=1
meas tran gf1_fast when v(t0)=$halfv fall=1
meas tran hf1_fast when v(t10)=$halfv fall=1
meas tran e1_fast when v(xl.t1)=$halfv rise=1
meas tran ra1_fast when v(r)=$halfv rise=2
meas tran rb1_fast when v(r)=$halfv rise=4
meas tran fa1_fast when v(f)=$halfv rise=2
meas tran fb1_fast when v(f)=$halfv rise=4
let d1_fast_ps = (h1_fast - g1_fast)/10*1e12
let s1_fast_ps = (e1_fast - g1_fast)*1e12
let c1_fast_ps = ((fa1_fast + fb1_fast) - (ra1_fast + rb1_fast))/2*1e12
let s1_fast_1_ps = (p21_fast - g1_fast)*1e12
let s1_fast_2_ps = (p41_fast - p21_fast)*1e12
let s1_fast_3_ps = (p61_fast - p41_fast)*1e12
let s1_fast_4_ps = (p81_fast - p61_fast)*1e12
let s1_fast_5_ps = (h1_fast - p81_fast)*1e12
let w1_fast_ratio = (hf1_fast - h1_fast)/(gf1_fast - g1_fast)
print d1_fast_ps s1_fast_ps c1_fast_ps s1_fast_1_ps s1_fast_2_ps s1_fast_3_ps s1_fast_4_ps s1_fast_5_ps w1_fast_ratio
let tst1 = g1_fast + 5*(h1_fast - g1_fast) + 3n
set tstop1 = $&tst1
destroy all
* band 1, slow end (VC = 0.5 V): the stop no earlier than tstop1 too
delete all
stop when time > 16n when time > $tstop1 when v(r) > $halfv when v(f) > $halfv when v(t10) < $halfv
alter vb0 dc = $vddv
alter vb1 dc = 0
alter vc dc = 0.5
tran 20p 32n
meas tran g1_slow when v(t0)=$halfv rise=1
meas tran p21_slow when v(t2)=$halfv rise=1
meas tran p41_slow when v(t4)=$halfv rise=1
meas tran p61_slow when v(t6)=$halfv rise=1
meas tran p81_slow when v(t8)=$halfv rise=1
meas tran h1_slow when v(t10)=$halfv rise=1
meas tran gf1_slow when v(t0)=$halfv fall=1
meas tran hf1_slow when v(t10)=$halfv fall=1
meas tran e1_slow when v(xl.t1)=$halfv rise=1
meas tran ra1_slow when v(r)=$halfv rise=2
meas tran rb1_slow when v(r)=$halfv rise=4
meas tran fa1_slow when v(f)=$halfv rise=2
meas tran fb1_slow when v(f)=$halfv rise=4
let d1_slow_ps = (h1_slow - g1_slow)/10*1e12
let s1_slow_ps = (e1_slow - g1_slow)*1e12
let c1_slow_ps = ((fa1_slow + fb1_slow) - (ra1_slow + rb1_slow))/2*1e12
let s1_slow_1_ps = (p21_slow - g1_slow)*1e12
let s1_slow_2_ps = (p41_slow - p21_slow)*1e12
let s1_slow_3_ps = (p61_slow - p41_slow)*1e12
let s1_slow_4_ps = (p81_slow - p61_slow)*1e12
let s1_slow_5_ps = (h1_slow - p81_slow)*1e12
let w1_slow_ratio = (hf1_slow - h1_slow)/(gf1_slow - g1_slow)
print d1_slow_ps s1_slow_ps c1_slow_ps s1_slow_1_ps s1_slow_2_ps s1_slow_3_ps s1_slow_4_ps s1_slow_5_ps w1_slow_ratio
destroy all
delete all
stop when time > 16n when v(r) > $halfv when v(f) > $halfv when v(t10) < $halfv
* band 2, fast end (VC = 1.3 V)
alter vb0 dc = 0
alter vb1 dc = $vddv
alter vc dc = 1.3
tran 20p 32n
meas tran g2_fast when v(t0)=$halfv rise=1
meas tran p22_fast when v(t2)=$halfv rise=1
meas tran p42_fast when v(t4)=$halfv rise=1
meas tran p62_fast when v(t6)=$halfv rise=1
meas tran p82_fast when v(t8)=$halfv rise=1
meas tran h2_fast when v(t10)=$halfv rise=1
meas tran gf2_fast when v(t0)=$halfv fall=1
meas tran hf2_fast when v(t10)=$halfv fall=1
meas tran e2_fast when v(xl.t1)=$halfv rise=1
meas tran ra2_fast when v(r)=$halfv rise=2
meas tran rb2_fast when v(r)=$halfv rise=4
meas tran fa2_fast when v(f)=$halfv rise=2
meas tran fb2_fast when v(f)=$halfv rise=4
let d2_fast_ps = (h2_fast - g2_fast)/10*1e12
let s2_fast_ps = (e2_fast - g2_fast)*1e12
let c2_fast_ps = ((fa2_fast + fb2_fast) - (ra2_fast + rb2_fast))/2*1e12
let s2_fast_1_ps = (p22_fast - g2_fast)*1e12
let s2_fast_2_ps = (p42_fast - p22_fast)*1e12
let s2_fast_3_ps = (p62_fast - p42_fast)*1e12
let s2_fast_4_ps = (p82_fast - p62_fast)*1e12
let s2_fast_5_ps = (h2_fast - p82_fast)*1e12
let w2_fast_ratio = (hf2_fast - h2_fast)/(gf2_fast - g2_fast)
print d2_fast_ps s2_fast_ps c2_fast_ps s2_fast_1_ps s2_fast_2_ps s2_fast_3_ps s2_fast_4_ps s2_fast_5_ps w2_fast_ratio
let tst2 = g2_fast + 5*(h2_fast - g2_fast) + 3n
set tstop2 = $&tst2
destroy all
* band 2, slow end (VC = 0.5 V): the stop no earlier than tstop2 too
delete all
stop when time > 16n when time > $tstop2 when v(r) > $halfv when v(f) > $halfv when v(t10) < $halfv
alter vb0 dc = 0
alter vb1 dc = $vddv
alter vc dc = 0.5
tran 20p 32n
meas tran g2_slow when v(t0)=$halfv rise=1
meas tran p22_slow when v(t2)=$halfv rise=1
meas tran p42_slow when v(t4)=$halfv rise=1
meas tran p62_slow when v(t6)=$halfv rise=1
meas tran p82_slow when v(t8)=$halfv rise=1
meas tran h2_slow when v(t10)=$halfv rise=1
meas tran gf2_slow when v(t0)=$halfv fall=1
meas tran hf2_slow when v(t10)=$halfv fall=1
meas tran e2_slow when v(xl.t1)=$halfv rise=1
meas tran ra2_slow when v(r)=$halfv rise=2
meas tran rb2_slow when v(r)=$halfv rise=4
meas tran fa2_slow when v(f)=$halfv rise=2
meas tran fb2_slow when v(f)=$halfv rise=4
let d2_slow_ps = (h2_slow - g2_slow)/10*1e12
let s2_slow_ps = (e2_slow - g2_slow)*1e12
let c2_slow_ps = ((fa2_slow + fb2_slow) - (ra2_slow + rb2_slow))/2*1e12
let s2_slow_1_ps = (p22_slow - g2_slow)*1e12
let s2_slow_2_ps = (p42_slow - p22_slow)*1e12
let s2_slow_3_ps = (p62_slow - p42_slow)*1e12
let s2_slow_4_ps = (p82_slow - p62_slow)*1e12
let s2_slow_5_ps = (h2_slow - p82_slow)*1e12
let w2_slow_ratio = (hf2_slow - h2_slow)/(gf2_slow - g2_slow)
print d2_slow_ps s2_slow_ps c2_slow_ps s2_slow_1_ps s2_slow_2_ps s2_slow_3_ps s2_slow_4_ps s2_slow_5_ps w2_slow_ratio
destroy all
delete all
stop when time > 16n when v(r) > $halfv when v(f) > $halfv when v(t10) < $halfv
* band 3, fast end (VC = 1.3 V)
alter vb0 dc = $vddv
alter vb1 dc = $vddv
alter vc dc = 1.3
tran 20p 32n
meas tran g3_fast when v(t0)=$halfv rise=1
meas tran p23_fast when v(t2)=$halfv rise=1
meas tran p43_fast when v(t4)=$halfv rise=1
meas tran p63_fast when v(t6)=$halfv rise=1
meas tran p83_fast when v(t8)=$halfv rise=1
meas tran h3_fast when v(t10)=$halfv rise=1
meas tran gf3_fast when v(t0)=$halfv fall=1
meas tran hf3_fast when v(t10)=$halfv fall=1
meas tran e3_fast when v(xl.t1)=$halfv rise=1
meas tran ra3_fast when v(r)=$halfv rise=2
meas tran rb3_fast when v(r)=$halfv rise=4
meas tran fa3_fast when v(f)=$halfv rise=2
meas tran fb3_fast when v(f)=$halfv rise=4
let d3_fast_ps = (h3_fast - g3_fast)/10*1e12
let s3_fast_ps = (e3_fast - g3_fast)*1e12
let c3_fast_ps = ((fa3_fast + fb3_fast) - (ra3_fast + rb3_fast))/2*1e12
let s3_fast_1_ps = (p23_fast - g3_fast)*1e12
let s3_fast_2_ps = (p43_fast - p23_fast)*1e12
let s3_fast_3_ps = (p63_fast - p43_fast)*1e12
let s3_fast_4_ps = (p83_fast - p63_fast)*1e12
let s3_fast_5_ps = (h3_fast - p83_fast)*1e12
let w3_fast_ratio = (hf3_fast - h3_fast)/(gf3_fast - g3_fast)
print d3_fast_ps s3_fast_ps c3_fast_ps s3_fast_1_ps s3_fast_2_ps s3_fast_3_ps s3_fast_4_ps s3_fast_5_ps w3_fast_ratio
let tst3 = g3_fast + 5*(h3_fast - g3_fast) + 3n
set tstop3 = $&tst3
destroy all
* band 3, slow end (VC = 0.5 V): the stop no earlier than tstop3 too
delete all
stop when time > 16n when time > $tstop3 when v(r) > $halfv when v(f) > $halfv when v(t10) < $halfv
alter vb0 dc = $vddv
alter vb1 dc = $vddv
alter vc dc = 0.5
tran 20p 32n
meas tran g3_slow when v(t0)=$halfv rise=1
meas tran p23_slow when v(t2)=$halfv rise=1
meas tran p43_slow when v(t4)=$halfv rise=1
meas tran p63_slow when v(t6)=$halfv rise=1
meas tran p83_slow when v(t8)=$halfv rise=1
meas tran h3_slow when v(t10)=$halfv rise=1
meas tran gf3_slow when v(t0)=$halfv fall=1
meas tran hf3_slow when v(t10)=$halfv fall=1
meas tran e3_slow when v(xl.t1)=$halfv rise=1
meas tran ra3_slow when v(r)=$halfv rise=2
meas tran rb3_slow when v(r)=$halfv rise=4
meas tran fa3_slow when v(f)=$halfv rise=2
meas tran fb3_slow when v(f)=$halfv rise=4
let d3_slow_ps = (h3_slow - g3_slow)/10*1e12
let s3_slow_ps = (e3_slow - g3_slow)*1e12
let c3_slow_ps = ((fa3_slow + fb3_slow) - (ra3_slow + rb3_slow))/2*1e12
let s3_slow_1_ps = (p23_slow - g3_slow)*1e12
let s3_slow_2_ps = (p43_slow - p23_slow)*1e12
let s3_slow_3_ps = (p63_slow - p43_slow)*1e12
let s3_slow_4_ps = (p83_slow - p63_slow)*1e12
let s3_slow_5_ps = (h3_slow - p83_slow)*1e12
let w3_slow_ratio = (hf3_slow - h3_slow)/(gf3_slow - g3_slow)
print d3_slow_ps s3_slow_ps c3_slow_ps s3_slow_1_ps s3_slow_2_ps s3_slow_3_ps s3_slow_4_ps s3_slow_5_ps w3_slow_ratio
destroy all
* standby: EN falls at 1 ns (ENB rises inside the line), REF and FB stopped low, then high; band 00 and band 11;
* the mean current from vddl over 30 .. 40 ns, once the line has parked. These runs go to 40 ns: the breakpoint of
* the eight runs above is deleted first.
delete all
alter vc dc = 0.9
alter @ven[pulse] = [ $vddv 0 1n 100p 100p 1u 2u ]
alter @vref[pulse] = [ 0 0 1n 60p 60p 2.44n 5n ]
alter @vfb[pulse] = [ 0 0 1n 60p 60p 2.44n 5n ]
alter vb0 dc = 0
alter vb1 dc = 0
tran 100p 40n
meas tran sb_lo_0 avg i(vddl) from=30n to=40n
let standby_lo_0_na = -sb_lo_0*1e9
print standby_lo_0_na
destroy all
alter vb0 dc = $vddv
alter vb1 dc = $vddv
tran 100p 40n
meas tran sb_lo_3 avg i(vddl) from=30n to=40n
let standby_lo_3_na = -sb_lo_3*1e9
print standby_lo_3_na
destroy all
alter @vref[pulse] = [ $vddv $vddv 1n 60p 60p 2.44n 5n ]
alter @vfb[pulse] = [ $vddv $vddv 1n 60p 60p 2.44n 5n ]
tran 100p 40n
meas tran sb_hi_3 avg i(vddl) from=30n to=40n
let standby_hi_3_na = -sb_hi_3*1e9
print standby_hi_3_na
destroy all
alter vb0 dc = 0
alter vb1 dc = 0
tran 100p 40n
meas tran sb_hi_0 avg i(vddl) from=30n to=40n
let standby_hi_0_na = -sb_hi_0*1e9
print standby_hi_0_na
destroy all
* standby with REF still running (200 MHz) and FB stopped low (as the parked tree driver leaves it), band 00: the
* line's current (vddl) and that of the blocks its clocks reach in ord_core (vddc: ord_dsm, ord_ahd, ord_pfd and
* the two ord_ibuf copies of ord_bbpd's inputs), both gated by EN through the input stages
alter @vref[pulse] = [ 0 $vddv 1n 60p 60p 2.44n 5n ]
alter @vfb[pulse] = [ 0 0 1n 60p 60p 2.44n 5n ]
tran 100p 40n
meas tran sb_run_0 avg i(vddl) from=30n to=40n
meas tran sb_run_c avg i(vddc) from=30n to=40n
let standby_run_0_na = -sb_run_0*1e9
let standby_run_core_na = -sb_run_c*1e9
print standby_run_0_na standby_run_core_na
destroy all
rusage all
* end the run here: in batch mode ngspice would otherwise run the last analysis once more
quit
.endc
.end
