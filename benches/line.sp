line bench: stage delay of ord_line in each band at both ends of the control range (schematic)
* Eight copies of the whole ord_line, one per band (B1 B0 = 00 .. 11) and end of the control range (VC = 1.3 V,
* the fast end, and VC = 0.5 V, the slow end: the range over which ord_cp's up and down currents match), in one
* transient at a 200 MHz reference (5 ns). The stage delay is timed on the first REF edge, which enters a line at
* rest: the slowest band's ten stages take about 11 ns at tt and 23 ns at ss, two to five periods, and the first
* edge is the one whose every tap crossing is surely its own (the second edge gave the same delays within 1% at
* tt and 1.6% at ss).
* Each copy is loaded as in the IP: TM by ord_obuf (EN high) driving its design load, 40 fF of met2 and the
* replica tree's root buffer (a sky130_fd_sc_hd__clkbuf_8 input); R and F by a real ord_pfd. REF and FB come from
* pulse sources of 60 ps edges, each through its own sky130_fd_sc_hd__clkbuf_2, at the same instants (so F against
* R shows the matched path's centring). VC comes from a source through 2 kohm, the loop filter's resistor.
* B0, B1, EN and SEL (SEL2: tap 8) are static levels tied to the rails. D is a PWL through a
* sky130_fd_sc_hd__clkbuf_1 (as ord_dsm's flop drives it): 0 until 7.5 ns, then 1, so the second REF edge
* (6 ns) reaches R from T0 and the fourth (16 ns) from T1 (ord_dmux2 takes D in the window where both taps are low).
* Printed, for band b = 0 .. 3: d<b>_fast_ps and d<b>_slow_ps = (t(T10) - t(T0))/10 at 50% rising crossings,
* first REF edge; s<b>_fast_ps, s<b>_slow_ps = t(T1) - t(T0), the dither's step; and c<b>_fast_ps, c<b>_slow_ps =
* F against the mean of R's two cases (T0 and T1), the matched path's error at K = 16 (0 is centred).
* benches/line_post.py then prints stage_min_ps, stage_max_ps and band_overlap_pct.
.include cells/ord_line.spice
.include benches/fixtures/tree.spice
vdd vdd 0 {vdd}
vref refs 0 pulse(0 {vdd} 1n 60p 60p 2.44n 5n)
vfb fbs 0 pulse(0 {vdd} 1n 60p 60p 2.44n 5n)
vd ds 0 pwl(0 0 7.5n 0 7.58n {vdd})
xdd ds 0 0 vdd vdd d sky130_fd_sc_hd__clkbuf_1
* band 0, fast end (VC = 1.3 V)
vc0_fast vcs0_fast 0 1.3
rc0_fast vcs0_fast vc0_fast 2k
xbr0_fast refs 0 0 vdd vdd ref0_fast sky130_fd_sc_hd__clkbuf_2
xbf0_fast fbs 0 0 vdd vdd fb0_fast sky130_fd_sc_hd__clkbuf_2
xl0_fast ref0_fast fb0_fast vc0_fast vdd 0 0 0 0 vdd 0 0 d t0_0_fast t2_0_fast t4_0_fast t6_0_fast t8_0_fast t10_0_fast tm0_fast r0_fast f0_fast vdd 0 ord_line
xo0_fast tm0_fast vdd tr0_fast vdd 0 ord_obuf
cw_tr0_fast tr0_fast 0 40f
xtr0_fast tr0_fast 0 0 vdd vdd trx0_fast sky130_fd_sc_hd__clkbuf_8
xp0_fast r0_fast f0_fast up0_fast upb0_fast dn0_fast dnb0_fast vdd 0 ord_pfd
.meas tran g0_fast when v(t0_0_fast)={vdd/2} rise=1
.meas tran h0_fast when v(t10_0_fast)={vdd/2} rise=1
.meas tran e0_fast when v(xl0_fast.t1)={vdd/2} rise=1
.meas tran ra0_fast when v(r0_fast)={vdd/2} rise=2
.meas tran rb0_fast when v(r0_fast)={vdd/2} rise=4
.meas tran fa0_fast when v(f0_fast)={vdd/2} rise=2
.meas tran fb0_fast when v(f0_fast)={vdd/2} rise=4
.meas tran d0_fast_ps param='(h0_fast-g0_fast)/10*1e12'
.meas tran s0_fast_ps param='(e0_fast-g0_fast)*1e12'
.meas tran c0_fast_ps param='((fa0_fast+fb0_fast)-(ra0_fast+rb0_fast))/2*1e12'
* band 0, slow end (VC = 0.5 V)
vc0_slow vcs0_slow 0 0.5
rc0_slow vcs0_slow vc0_slow 2k
xbr0_slow refs 0 0 vdd vdd ref0_slow sky130_fd_sc_hd__clkbuf_2
xbf0_slow fbs 0 0 vdd vdd fb0_slow sky130_fd_sc_hd__clkbuf_2
xl0_slow ref0_slow fb0_slow vc0_slow vdd 0 0 0 0 vdd 0 0 d t0_0_slow t2_0_slow t4_0_slow t6_0_slow t8_0_slow t10_0_slow tm0_slow r0_slow f0_slow vdd 0 ord_line
xo0_slow tm0_slow vdd tr0_slow vdd 0 ord_obuf
cw_tr0_slow tr0_slow 0 40f
xtr0_slow tr0_slow 0 0 vdd vdd trx0_slow sky130_fd_sc_hd__clkbuf_8
xp0_slow r0_slow f0_slow up0_slow upb0_slow dn0_slow dnb0_slow vdd 0 ord_pfd
.meas tran g0_slow when v(t0_0_slow)={vdd/2} rise=1
.meas tran h0_slow when v(t10_0_slow)={vdd/2} rise=1
.meas tran e0_slow when v(xl0_slow.t1)={vdd/2} rise=1
.meas tran ra0_slow when v(r0_slow)={vdd/2} rise=2
.meas tran rb0_slow when v(r0_slow)={vdd/2} rise=4
.meas tran fa0_slow when v(f0_slow)={vdd/2} rise=2
.meas tran fb0_slow when v(f0_slow)={vdd/2} rise=4
.meas tran d0_slow_ps param='(h0_slow-g0_slow)/10*1e12'
.meas tran s0_slow_ps param='(e0_slow-g0_slow)*1e12'
.meas tran c0_slow_ps param='((fa0_slow+fb0_slow)-(ra0_slow+rb0_slow))/2*1e12'
* band 1, fast end (VC = 1.3 V)
vc1_fast vcs1_fast 0 1.3
rc1_fast vcs1_fast vc1_fast 2k
xbr1_fast refs 0 0 vdd vdd ref1_fast sky130_fd_sc_hd__clkbuf_2
xbf1_fast fbs 0 0 vdd vdd fb1_fast sky130_fd_sc_hd__clkbuf_2
xl1_fast ref1_fast fb1_fast vc1_fast vdd vdd 0 0 0 vdd 0 0 d t0_1_fast t2_1_fast t4_1_fast t6_1_fast t8_1_fast t10_1_fast tm1_fast r1_fast f1_fast vdd 0 ord_line
xo1_fast tm1_fast vdd tr1_fast vdd 0 ord_obuf
cw_tr1_fast tr1_fast 0 40f
xtr1_fast tr1_fast 0 0 vdd vdd trx1_fast sky130_fd_sc_hd__clkbuf_8
xp1_fast r1_fast f1_fast up1_fast upb1_fast dn1_fast dnb1_fast vdd 0 ord_pfd
.meas tran g1_fast when v(t0_1_fast)={vdd/2} rise=1
.meas tran h1_fast when v(t10_1_fast)={vdd/2} rise=1
.meas tran e1_fast when v(xl1_fast.t1)={vdd/2} rise=1
.meas tran ra1_fast when v(r1_fast)={vdd/2} rise=2
.meas tran rb1_fast when v(r1_fast)={vdd/2} rise=4
.meas tran fa1_fast when v(f1_fast)={vdd/2} rise=2
.meas tran fb1_fast when v(f1_fast)={vdd/2} rise=4
.meas tran d1_fast_ps param='(h1_fast-g1_fast)/10*1e12'
.meas tran s1_fast_ps param='(e1_fast-g1_fast)*1e12'
.meas tran c1_fast_ps param='((fa1_fast+fb1_fast)-(ra1_fast+rb1_fast))/2*1e12'
* band 1, slow end (VC = 0.5 V)
vc1_slow vcs1_slow 0 0.5
rc1_slow vcs1_slow vc1_slow 2k
xbr1_slow refs 0 0 vdd vdd ref1_slow sky130_fd_sc_hd__clkbuf_2
xbf1_slow fbs 0 0 vdd vdd fb1_slow sky130_fd_sc_hd__clkbuf_2
xl1_slow ref1_slow fb1_slow vc1_slow vdd vdd 0 0 0 vdd 0 0 d t0_1_slow t2_1_slow t4_1_slow t6_1_slow t8_1_slow t10_1_slow tm1_slow r1_slow f1_slow vdd 0 ord_line
xo1_slow tm1_slow vdd tr1_slow vdd 0 ord_obuf
cw_tr1_slow tr1_slow 0 40f
xtr1_slow tr1_slow 0 0 vdd vdd trx1_slow sky130_fd_sc_hd__clkbuf_8
xp1_slow r1_slow f1_slow up1_slow upb1_slow dn1_slow dnb1_slow vdd 0 ord_pfd
.meas tran g1_slow when v(t0_1_slow)={vdd/2} rise=1
.meas tran h1_slow when v(t10_1_slow)={vdd/2} rise=1
.meas tran e1_slow when v(xl1_slow.t1)={vdd/2} rise=1
.meas tran ra1_slow when v(r1_slow)={vdd/2} rise=2
.meas tran rb1_slow when v(r1_slow)={vdd/2} rise=4
.meas tran fa1_slow when v(f1_slow)={vdd/2} rise=2
.meas tran fb1_slow when v(f1_slow)={vdd/2} rise=4
.meas tran d1_slow_ps param='(h1_slow-g1_slow)/10*1e12'
.meas tran s1_slow_ps param='(e1_slow-g1_slow)*1e12'
.meas tran c1_slow_ps param='((fa1_slow+fb1_slow)-(ra1_slow+rb1_slow))/2*1e12'
* band 2, fast end (VC = 1.3 V)
vc2_fast vcs2_fast 0 1.3
rc2_fast vcs2_fast vc2_fast 2k
xbr2_fast refs 0 0 vdd vdd ref2_fast sky130_fd_sc_hd__clkbuf_2
xbf2_fast fbs 0 0 vdd vdd fb2_fast sky130_fd_sc_hd__clkbuf_2
xl2_fast ref2_fast fb2_fast vc2_fast vdd 0 vdd 0 0 vdd 0 0 d t0_2_fast t2_2_fast t4_2_fast t6_2_fast t8_2_fast t10_2_fast tm2_fast r2_fast f2_fast vdd 0 ord_line
xo2_fast tm2_fast vdd tr2_fast vdd 0 ord_obuf
cw_tr2_fast tr2_fast 0 40f
xtr2_fast tr2_fast 0 0 vdd vdd trx2_fast sky130_fd_sc_hd__clkbuf_8
xp2_fast r2_fast f2_fast up2_fast upb2_fast dn2_fast dnb2_fast vdd 0 ord_pfd
.meas tran g2_fast when v(t0_2_fast)={vdd/2} rise=1
.meas tran h2_fast when v(t10_2_fast)={vdd/2} rise=1
.meas tran e2_fast when v(xl2_fast.t1)={vdd/2} rise=1
.meas tran ra2_fast when v(r2_fast)={vdd/2} rise=2
.meas tran rb2_fast when v(r2_fast)={vdd/2} rise=4
.meas tran fa2_fast when v(f2_fast)={vdd/2} rise=2
.meas tran fb2_fast when v(f2_fast)={vdd/2} rise=4
.meas tran d2_fast_ps param='(h2_fast-g2_fast)/10*1e12'
.meas tran s2_fast_ps param='(e2_fast-g2_fast)*1e12'
.meas tran c2_fast_ps param='((fa2_fast+fb2_fast)-(ra2_fast+rb2_fast))/2*1e12'
* band 2, slow end (VC = 0.5 V)
vc2_slow vcs2_slow 0 0.5
rc2_slow vcs2_slow vc2_slow 2k
xbr2_slow refs 0 0 vdd vdd ref2_slow sky130_fd_sc_hd__clkbuf_2
xbf2_slow fbs 0 0 vdd vdd fb2_slow sky130_fd_sc_hd__clkbuf_2
xl2_slow ref2_slow fb2_slow vc2_slow vdd 0 vdd 0 0 vdd 0 0 d t0_2_slow t2_2_slow t4_2_slow t6_2_slow t8_2_slow t10_2_slow tm2_slow r2_slow f2_slow vdd 0 ord_line
xo2_slow tm2_slow vdd tr2_slow vdd 0 ord_obuf
cw_tr2_slow tr2_slow 0 40f
xtr2_slow tr2_slow 0 0 vdd vdd trx2_slow sky130_fd_sc_hd__clkbuf_8
xp2_slow r2_slow f2_slow up2_slow upb2_slow dn2_slow dnb2_slow vdd 0 ord_pfd
.meas tran g2_slow when v(t0_2_slow)={vdd/2} rise=1
.meas tran h2_slow when v(t10_2_slow)={vdd/2} rise=1
.meas tran e2_slow when v(xl2_slow.t1)={vdd/2} rise=1
.meas tran ra2_slow when v(r2_slow)={vdd/2} rise=2
.meas tran rb2_slow when v(r2_slow)={vdd/2} rise=4
.meas tran fa2_slow when v(f2_slow)={vdd/2} rise=2
.meas tran fb2_slow when v(f2_slow)={vdd/2} rise=4
.meas tran d2_slow_ps param='(h2_slow-g2_slow)/10*1e12'
.meas tran s2_slow_ps param='(e2_slow-g2_slow)*1e12'
.meas tran c2_slow_ps param='((fa2_slow+fb2_slow)-(ra2_slow+rb2_slow))/2*1e12'
* band 3, fast end (VC = 1.3 V)
vc3_fast vcs3_fast 0 1.3
rc3_fast vcs3_fast vc3_fast 2k
xbr3_fast refs 0 0 vdd vdd ref3_fast sky130_fd_sc_hd__clkbuf_2
xbf3_fast fbs 0 0 vdd vdd fb3_fast sky130_fd_sc_hd__clkbuf_2
xl3_fast ref3_fast fb3_fast vc3_fast vdd vdd vdd 0 0 vdd 0 0 d t0_3_fast t2_3_fast t4_3_fast t6_3_fast t8_3_fast t10_3_fast tm3_fast r3_fast f3_fast vdd 0 ord_line
xo3_fast tm3_fast vdd tr3_fast vdd 0 ord_obuf
cw_tr3_fast tr3_fast 0 40f
xtr3_fast tr3_fast 0 0 vdd vdd trx3_fast sky130_fd_sc_hd__clkbuf_8
xp3_fast r3_fast f3_fast up3_fast upb3_fast dn3_fast dnb3_fast vdd 0 ord_pfd
.meas tran g3_fast when v(t0_3_fast)={vdd/2} rise=1
.meas tran h3_fast when v(t10_3_fast)={vdd/2} rise=1
.meas tran e3_fast when v(xl3_fast.t1)={vdd/2} rise=1
.meas tran ra3_fast when v(r3_fast)={vdd/2} rise=2
.meas tran rb3_fast when v(r3_fast)={vdd/2} rise=4
.meas tran fa3_fast when v(f3_fast)={vdd/2} rise=2
.meas tran fb3_fast when v(f3_fast)={vdd/2} rise=4
.meas tran d3_fast_ps param='(h3_fast-g3_fast)/10*1e12'
.meas tran s3_fast_ps param='(e3_fast-g3_fast)*1e12'
.meas tran c3_fast_ps param='((fa3_fast+fb3_fast)-(ra3_fast+rb3_fast))/2*1e12'
* band 3, slow end (VC = 0.5 V)
vc3_slow vcs3_slow 0 0.5
rc3_slow vcs3_slow vc3_slow 2k
xbr3_slow refs 0 0 vdd vdd ref3_slow sky130_fd_sc_hd__clkbuf_2
xbf3_slow fbs 0 0 vdd vdd fb3_slow sky130_fd_sc_hd__clkbuf_2
xl3_slow ref3_slow fb3_slow vc3_slow vdd vdd vdd 0 0 vdd 0 0 d t0_3_slow t2_3_slow t4_3_slow t6_3_slow t8_3_slow t10_3_slow tm3_slow r3_slow f3_slow vdd 0 ord_line
xo3_slow tm3_slow vdd tr3_slow vdd 0 ord_obuf
cw_tr3_slow tr3_slow 0 40f
xtr3_slow tr3_slow 0 0 vdd vdd trx3_slow sky130_fd_sc_hd__clkbuf_8
xp3_slow r3_slow f3_slow up3_slow upb3_slow dn3_slow dnb3_slow vdd 0 ord_pfd
.meas tran g3_slow when v(t0_3_slow)={vdd/2} rise=1
.meas tran h3_slow when v(t10_3_slow)={vdd/2} rise=1
.meas tran e3_slow when v(xl3_slow.t1)={vdd/2} rise=1
.meas tran ra3_slow when v(r3_slow)={vdd/2} rise=2
.meas tran rb3_slow when v(r3_slow)={vdd/2} rise=4
.meas tran fa3_slow when v(f3_slow)={vdd/2} rise=2
.meas tran fb3_slow when v(f3_slow)={vdd/2} rise=4
.meas tran d3_slow_ps param='(h3_slow-g3_slow)/10*1e12'
.meas tran s3_slow_ps param='(e3_slow-g3_slow)*1e12'
.meas tran c3_slow_ps param='((fa3_slow+fb3_slow)-(ra3_slow+rb3_slow))/2*1e12'
.save v(t0_0_fast) v(t10_0_fast) v(xl0_fast.t1) v(r0_fast) v(f0_fast) v(t0_0_slow) v(t10_0_slow) v(xl0_slow.t1) v(r0_slow) v(f0_slow) v(t0_1_fast) v(t10_1_fast) v(xl1_fast.t1) v(r1_fast) v(f1_fast) v(t0_1_slow) v(t10_1_slow) v(xl1_slow.t1) v(r1_slow) v(f1_slow) v(t0_2_fast) v(t10_2_fast) v(xl2_fast.t1) v(r2_fast) v(f2_fast) v(t0_2_slow) v(t10_2_slow) v(xl2_slow.t1) v(r2_slow) v(f2_slow) v(t0_3_fast) v(t10_3_fast) v(xl3_fast.t1) v(r3_fast) v(f3_fast) v(t0_3_slow) v(t10_3_slow) v(xl3_slow.t1) v(r3_slow) v(f3_slow)
.options klu
.tran 20p 27n
.end
