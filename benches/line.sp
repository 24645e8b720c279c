line bench: stage delay of ord_line in each band at both ends of the control range (schematic)
* One copy of the whole ord_line, run eight times: once per band (B1 B0 = 00 .. 11) at each end of the control
* range, VC = 1.3 V (the fast end) and VC = 0.5 V (the slow end), the range over which ord_cp's up and down currents
* match. One copy run eight times, not eight copies in one transient: the kit's models cost about 1 MB of memory a
* transistor, and eight copies took 5.5 GB, too much for corners run side by side.
* The line is loaded as in the IP: TM by ord_obuf (EN high) driving its design load, 40 fF of met2 and the replica
* tree's root buffer (a sky130_fd_sc_hd__clkbuf_8 input); R and F by a real ord_pfd. REF and FB come from pulse
* sources of 60 ps edges at 200 MHz, each through its own sky130_fd_sc_hd__clkbuf_2, at the same instants (so F
* against R shows the matched path's centring). VC comes from a source through 2 kohm, the loop filter's resistor.
* B0, B1 and EN are static levels from sources, SEL2 (tap 8) is tied high and the other selects low. D is a PWL
* through a sky130_fd_sc_hd__clkbuf_1 (as ord_dsm's flop drives it): 0 until 7.5 ns, then 1, so the second REF edge
* (6 ns) reaches R from T0 and the fourth (16 ns) from T1 (ord_dmux2 takes D in the window where both taps are low).
* The stage delay is timed on the first REF edge, which enters a line at rest: the slowest band's ten stages take
* about 10 ns at tt and 21 ns at ss, two to five periods, and the first edge is the one whose every tap crossing is
* surely its own (the second edge gave the same delays within 1% at tt and 1.6% at ss).
* Printed, for band b = 0 .. 3: d<b>_fast_ps and d<b>_slow_ps = (t(T10) - t(T0))/10 at 50% rising crossings;
* s<b>_fast_ps, s<b>_slow_ps = t(T1) - t(T0), the dither's step; and c<b>_fast_ps, c<b>_slow_ps = F against the
* mean of R's two cases (T0 and T1), the matched path's error at fine code 16 (0 is centred).
* benches/line_post.py then prints stage_min_ps, stage_max_ps and band_overlap_pct.
.include cells/ord_line.spice
.include benches/fixtures/tree.spice
vdd vdd 0 {vdd}
vref refs 0 pulse(0 {vdd} 1n 60p 60p 2.44n 5n)
vfb fbs 0 pulse(0 {vdd} 1n 60p 60p 2.44n 5n)
vd ds 0 pwl(0 0 7.5n 0 7.58n {vdd})
xdd ds 0 0 vdd vdd d sky130_fd_sc_hd__clkbuf_1
vb0 b0 0 0
vb1 b1 0 0
vc vcs 0 1.3
rc vcs vc 2k
xbr refs 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_2
xbf fbs 0 0 vdd vdd fb sky130_fd_sc_hd__clkbuf_2
xl ref fb vc vdd b0 b1 0 0 vdd 0 0 d t0 t2 t4 t6 t8 t10 tm r f vdd 0 ord_line
xo tm vdd tr vdd 0 ord_obuf
cw_tr tr 0 40f
xtr tr 0 0 vdd vdd trx sky130_fd_sc_hd__clkbuf_8
xp r f up upb dn dnb vdd 0 ord_pfd
.save v(vdd) v(t0) v(t10) v(xl.t1) v(r) v(f)
.options klu
.control
set num_threads=1
op
let vdv = v(vdd)
let hv = vdv/2
set vddv = $&vdv
set halfv = $&hv
destroy all
* band 0, fast end (VC = 1.3 V)
alter vb0 dc = 0
alter vb1 dc = 0
alter vc dc = 1.3
tran 20p 27n
meas tran g0_fast when v(t0)=$halfv rise=1
meas tran h0_fast when v(t10)=$halfv rise=1
meas tran e0_fast when v(xl.t1)=$halfv rise=1
meas tran ra0_fast when v(r)=$halfv rise=2
meas tran rb0_fast when v(r)=$halfv rise=4
meas tran fa0_fast when v(f)=$halfv rise=2
meas tran fb0_fast when v(f)=$halfv rise=4
let d0_fast_ps = (h0_fast - g0_fast)/10*1e12
let s0_fast_ps = (e0_fast - g0_fast)*1e12
let c0_fast_ps = ((fa0_fast + fb0_fast) - (ra0_fast + rb0_fast))/2*1e12
print d0_fast_ps s0_fast_ps c0_fast_ps
destroy all
* band 0, slow end (VC = 0.5 V)
alter vb0 dc = 0
alter vb1 dc = 0
alter vc dc = 0.5
tran 20p 27n
meas tran g0_slow when v(t0)=$halfv rise=1
meas tran h0_slow when v(t10)=$halfv rise=1
meas tran e0_slow when v(xl.t1)=$halfv rise=1
meas tran ra0_slow when v(r)=$halfv rise=2
meas tran rb0_slow when v(r)=$halfv rise=4
meas tran fa0_slow when v(f)=$halfv rise=2
meas tran fb0_slow when v(f)=$halfv rise=4
let d0_slow_ps = (h0_slow - g0_slow)/10*1e12
let s0_slow_ps = (e0_slow - g0_slow)*1e12
let c0_slow_ps = ((fa0_slow + fb0_slow) - (ra0_slow + rb0_slow))/2*1e12
print d0_slow_ps s0_slow_ps c0_slow_ps
destroy all
* band 1, fast end (VC = 1.3 V)
alter vb0 dc = $vddv
alter vb1 dc = 0
alter vc dc = 1.3
tran 20p 27n
meas tran g1_fast when v(t0)=$halfv rise=1
meas tran h1_fast when v(t10)=$halfv rise=1
meas tran e1_fast when v(xl.t1)=$halfv rise=1
meas tran ra1_fast when v(r)=$halfv rise=2
meas tran rb1_fast when v(r)=$halfv rise=4
meas tran fa1_fast when v(f)=$halfv rise=2
meas tran fb1_fast when v(f)=$halfv rise=4
let d1_fast_ps = (h1_fast - g1_fast)/10*1e12
let s1_fast_ps = (e1_fast - g1_fast)*1e12
let c1_fast_ps = ((fa1_fast + fb1_fast) - (ra1_fast + rb1_fast))/2*1e12
print d1_fast_ps s1_fast_ps c1_fast_ps
destroy all
* band 1, slow end (VC = 0.5 V)
alter vb0 dc = $vddv
alter vb1 dc = 0
alter vc dc = 0.5
tran 20p 27n
meas tran g1_slow when v(t0)=$halfv rise=1
meas tran h1_slow when v(t10)=$halfv rise=1
meas tran e1_slow when v(xl.t1)=$halfv rise=1
meas tran ra1_slow when v(r)=$halfv rise=2
meas tran rb1_slow when v(r)=$halfv rise=4
meas tran fa1_slow when v(f)=$halfv rise=2
meas tran fb1_slow when v(f)=$halfv rise=4
let d1_slow_ps = (h1_slow - g1_slow)/10*1e12
let s1_slow_ps = (e1_slow - g1_slow)*1e12
let c1_slow_ps = ((fa1_slow + fb1_slow) - (ra1_slow + rb1_slow))/2*1e12
print d1_slow_ps s1_slow_ps c1_slow_ps
destroy all
* band 2, fast end (VC = 1.3 V)
alter vb0 dc = 0
alter vb1 dc = $vddv
alter vc dc = 1.3
tran 20p 27n
meas tran g2_fast when v(t0)=$halfv rise=1
meas tran h2_fast when v(t10)=$halfv rise=1
meas tran e2_fast when v(xl.t1)=$halfv rise=1
meas tran ra2_fast when v(r)=$halfv rise=2
meas tran rb2_fast when v(r)=$halfv rise=4
meas tran fa2_fast when v(f)=$halfv rise=2
meas tran fb2_fast when v(f)=$halfv rise=4
let d2_fast_ps = (h2_fast - g2_fast)/10*1e12
let s2_fast_ps = (e2_fast - g2_fast)*1e12
let c2_fast_ps = ((fa2_fast + fb2_fast) - (ra2_fast + rb2_fast))/2*1e12
print d2_fast_ps s2_fast_ps c2_fast_ps
destroy all
* band 2, slow end (VC = 0.5 V)
alter vb0 dc = 0
alter vb1 dc = $vddv
alter vc dc = 0.5
tran 20p 27n
meas tran g2_slow when v(t0)=$halfv rise=1
meas tran h2_slow when v(t10)=$halfv rise=1
meas tran e2_slow when v(xl.t1)=$halfv rise=1
meas tran ra2_slow when v(r)=$halfv rise=2
meas tran rb2_slow when v(r)=$halfv rise=4
meas tran fa2_slow when v(f)=$halfv rise=2
meas tran fb2_slow when v(f)=$halfv rise=4
let d2_slow_ps = (h2_slow - g2_slow)/10*1e12
let s2_slow_ps = (e2_slow - g2_slow)*1e12
let c2_slow_ps = ((fa2_slow + fb2_slow) - (ra2_slow + rb2_slow))/2*1e12
print d2_slow_ps s2_slow_ps c2_slow_ps
destroy all
* band 3, fast end (VC = 1.3 V)
alter vb0 dc = $vddv
alter vb1 dc = $vddv
alter vc dc = 1.3
tran 20p 27n
meas tran g3_fast when v(t0)=$halfv rise=1
meas tran h3_fast when v(t10)=$halfv rise=1
meas tran e3_fast when v(xl.t1)=$halfv rise=1
meas tran ra3_fast when v(r)=$halfv rise=2
meas tran rb3_fast when v(r)=$halfv rise=4
meas tran fa3_fast when v(f)=$halfv rise=2
meas tran fb3_fast when v(f)=$halfv rise=4
let d3_fast_ps = (h3_fast - g3_fast)/10*1e12
let s3_fast_ps = (e3_fast - g3_fast)*1e12
let c3_fast_ps = ((fa3_fast + fb3_fast) - (ra3_fast + rb3_fast))/2*1e12
print d3_fast_ps s3_fast_ps c3_fast_ps
destroy all
* band 3, slow end (VC = 0.5 V)
alter vb0 dc = $vddv
alter vb1 dc = $vddv
alter vc dc = 0.5
tran 20p 27n
meas tran g3_slow when v(t0)=$halfv rise=1
meas tran h3_slow when v(t10)=$halfv rise=1
meas tran e3_slow when v(xl.t1)=$halfv rise=1
meas tran ra3_slow when v(r)=$halfv rise=2
meas tran rb3_slow when v(r)=$halfv rise=4
meas tran fa3_slow when v(f)=$halfv rise=2
meas tran fb3_slow when v(f)=$halfv rise=4
let d3_slow_ps = (h3_slow - g3_slow)/10*1e12
let s3_slow_ps = (e3_slow - g3_slow)*1e12
let c3_slow_ps = ((fa3_slow + fb3_slow) - (ra3_slow + rb3_slow))/2*1e12
print d3_slow_ps s3_slow_ps c3_slow_ps
destroy all
.endc
.end
