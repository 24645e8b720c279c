ord_ahd block deck: the anti-harmonic detector on the real line, near one- and two-period locks at 400 and 200 MHz
* Bench blk_ord_ahd: `signoff sim signoff/ordith.toml blk_ord_ahd --corner tt` (ss, ff likewise).
*
* The detector in its place: one ord_line (input stage, ten stages, tree mux, dither mux, matched path), its tree
* drive TM through ord_obuf (EN high), 200 um of met2 (two 20 fF halves and 40 ohm, as in the ord_obuf block deck)
* and the replica tree (benches/fixtures/tree.spice, on its own supply VDDT) back to the line's FB input: the
* loop's whole path, opened at VC. REF comes from a pulse source of 60 ps edges through a kit
* sky130_fd_sc_hd__clkbuf_2. The detector's CK is REFB, REF through its own ord_ibuf copy as in ord_core, loaded
* also by CW_REFB = 10 fF (120 um of met2 at 0.080 fF/um) and CL_REFB = 14 fF (the CK pins of ord_bbpd, 6.7 fF,
* and ord_div4, 5.4 fF, from their gate areas). The detector reads T2 .. T10 and the tap selects SEL2, SEL3,
* SEL4; HARM loads the D pin of a kit sky130_fd_sc_hd__dfxtp_1 (the logic's input register, its clock held low).
* R and F each carry 4 fF (ord_pfd's flop clock pin and its wire); T0 also drives a kit sky130_fd_sc_hd__clkbuf_1
* (the modulator's clock input). D, the dither bit, is held low through a kit sky130_fd_sc_hd__clkbuf_1. Band,
* selects, EN and VC are static levels from sources, VC through 2 kohm (the loop filter's resistor). RST_B comes
* through a kit sky130_fd_sc_hd__buf_1: low until 3 ns, then high.
*
* Cases, each one run with static VC and codes, standing for a lock on k periods (t(FB) - t(REF) = k*T):
*   a: 400 MHz, tap 6, k = 1, band 0, VC 0.77 V;   b: 400 MHz, tap 10, k = 2, band 1, VC 0.76 V;
*   c: 400 MHz, tap 7, k = 2, band 3, VC 0.82 V (an odd tap: the rule reads T6, its least margin);
*   d: 200 MHz, tap 6, k = 1, band 2, VC 0.71 V (the case the first decode flagged);
*   e: 200 MHz, tap 10, k = 2, band 3, VC 0.70 V.
* Each VC was set from an earlier run of this deck at tt (other VCs, the line of the time) and the line's tuning
* curves, to bring T0 to tap N plus tx near k*T at tt; at ss and ff the same settings give other spans, and the
* figures say where each one sits (a new line's tuning needs new VCs: loop_X_pct shows how near each case is).
* The tree mux starts from the tap its latches take at power-up and steps to the selected one a tap at a time, so
* the figures are timed on a late edge: the twelfth at 400 MHz, the tenth at 200 MHz (mux_X_ps checks that TM then
* follows the selected tap); HARM is read over the run's last three periods. The spans are timed on that edge by
* its count (the line starts at rest, so the n-th rise of every tap is the n-th edge); the fixed part is timed
* piece by piece, each piece shorter than a period: REF to T0, tap N to TM, TM to FB.
* The rule (cells/ord_ahd.sch): HARM = 1 when the samples of T2, T4, .. up to the selected tap (T6 for taps 6 and
* 7, T8 for 8 and 9, T10 for 10) show a 1 followed by a 0, that is when the previous reference edge is still in
* the line between T0 and that tap: its span s from T0 exceeds one period T.
* Figures per case X (a..e):
*   tx_X_ps: the fixed part of the loop's path (REF to T0, the tree mux, output buffer, wire and tree);
*   loop_X_pct: T0 to tap N plus tx, the path from REF to FB, as % of the period (100 at a one-period lock, 200 at a
*   two-period lock); mux_X_ps: TM minus tap N (the tree mux's delay: TM follows tap N);
*   span_X_ps, span_X_pct: T0 to the even tap M the rule reads (50% rising, same edge), and as % of T;
*   side_X_ps = T - span for k = 1, span - T for k = 2: how far this run's span sits on the side of one period
*   that its case needs (positive: the rule must decide as the case expects);
*   lock_margin_X_ps: the same distance at an exact lock on this tap at this corner, from this run's tx with the
*   stages taken as equal: T - (M/N)(T - tx) for k = 1, (M/N)(2T - tx) - T for k = 2;
*   word_X: the samples of T2 T4 T6 T8 T10 as digits, read at the end; harm_X (HARM / VDD at the end), harm_min_X and
*   harm_max_X (over the last three periods); rule_X = 1 when HARM equals (span > T), the rule's decision.
* Expected: rule = 1 and lock_margin > 0 in every case at every corner; harm = 0 for a and d and 1 for b, c and e
* wherever side_X > 0 (the settings sit near a lock at tt; elsewhere the span may fall on the other side of T).

* ord_line comes from signoff ([[cell]] ord_line of signoff/ordith.toml): its schematic, cells/ord_line.spice
* over the leaves' netlists, or its extraction once the cell has its layout key.
.include benches/fixtures/tree.spice
vdd vdd 0 {vdd}
vddt vddt 0 {vdd}
vref refs 0 pulse(0 {vdd} 1n 60p 60p 1.19n 2.5n)
xbr refs 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_2
vrb rbs 0 pwl(0 0 3n 0 3.08n {vdd})
xrb rbs 0 0 vdd vdd rst_b sky130_fd_sc_hd__buf_1
vd ds 0 0
xdd ds 0 0 vdd vdd d sky130_fd_sc_hd__clkbuf_1
vb0 b0 0 0
vb1 b1 0 0
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 0
vs3 s3 0 0
vs4 s4 0 0
ven en 0 {vdd}
vc vcs 0 0.9
rc vcs vc 2k
xl ref fb vc en b0 b1 s0 s1 s2 s3 s4 d t0 t2 t4 t6 t8 t10 tm r f vn vp vbn vbp vdd 0 ord_line
xo tm en tr vdd 0 ord_obuf
cw_tra tr 0 20f
rw_tr tr tr1 40
cw_trb tr1 0 20f
xtree tr1 fb vddt 0 ord_tree
cl_r r 0 4f
cl_f f 0 4f
xckd t0 0 0 vdd vdd ckd sky130_fd_sc_hd__clkbuf_1
xbref ref vdd refb vdd 0 ord_ibuf
cw_refb refb 0 10f
cl_refb refb 0 14f
xdut refb rst_b t2 t4 t6 t8 t10 s2 s3 s4 harm vdd 0 ord_ahd
xlh 0 harm 0 0 vdd vdd hl sky130_fd_sc_hd__dfxtp_1
.save v(vdd) v(ref) v(t0) v(t2) v(t4) v(t6) v(t8) v(t10) v(xl.t7) v(tm) v(fb) v(harm) v(xdut.s2) v(xdut.s4) v(xdut.s6) v(xdut.s8) v(xdut.s10)
.options klu
* ---- the cases ----
.control
set num_threads=1
op
let vdv = v(vdd)
let hv = vdv/2
set vddv = $&vdv
set halfv = $&hv
destroy all
let vdv = $vddv
let hv = $halfv

* case a: 400 MHz, tap 6, k = 1, band 0, VC 0.77 V; the rule reads T6
alter @vref[pulse] = [ 0 $vddv 1n 60p 60p 1.19n 2.5n ]
alter vs0 dc = $vddv
alter vs1 dc = 0
alter vs2 dc = 0
alter vs3 dc = 0
alter vs4 dc = 0
alter vb0 dc = 0
alter vb1 dc = 0
alter vc dc = 0.77
tran 20p 38n
meas tran m_ref when v(ref)=$halfv rise=12
meas tran m_t0 when v(t0)=$halfv rise=12
meas tran m_tn when v(t6)=$halfv rise=12
meas tran m_tm when v(t6)=$halfv rise=12
meas tran m_i0 when v(t0)=$halfv rise=1 td=$&m_ref
meas tran m_mx when v(tm)=$halfv rise=1 td=$&m_tn
meas tran m_fb when v(fb)=$halfv rise=1 td=$&m_mx
meas tran m_h find v(harm) at=37.375n
meas tran m_hmin min v(harm) from=30.500n to=38.000n
meas tran m_hmax max v(harm) from=30.500n to=38.000n
meas tran m_s2 find v(xdut.s2) at=37.375n
meas tran m_s4 find v(xdut.s4) at=37.375n
meas tran m_s6 find v(xdut.s6) at=37.375n
meas tran m_s8 find v(xdut.s8) at=37.375n
meas tran m_s10 find v(xdut.s10) at=37.375n
let tx = (m_i0 - m_ref) + (m_fb - m_tn)
let loop_a_pct = (tx + m_tn - m_t0)/2.5e-9*100
let tx_a_ps = tx*1e12
let mux_a_ps = (m_mx - m_tn)*1e12
let span_a_ps = (m_tm - m_t0)*1e12
let span_a_pct = (m_tm - m_t0)/2.5e-9*100
let side_a_ps = (2.5e-9 - (m_tm - m_t0))*1e12
let lock_margin_a_ps = (2.5e-9 - 6/6*(2.5e-9 - tx))*1e12
let word_a = (10000*m_s2 + 1000*m_s4 + 100*m_s6 + 10*m_s8 + m_s10)/vdv
let harm_a = m_h/vdv
let harm_min_a = m_hmin/vdv
let harm_max_a = m_hmax/vdv
let over = (m_tm - m_t0) gt 2.5e-9
let hb = m_h gt hv
let rule_a = 1 - abs(hb - over)
print loop_a_pct tx_a_ps mux_a_ps span_a_ps span_a_pct side_a_ps lock_margin_a_ps word_a harm_a harm_min_a harm_max_a rule_a
destroy all

* case b: 400 MHz, tap 10, k = 2, band 1, VC 0.76 V; the rule reads T10
alter @vref[pulse] = [ 0 $vddv 1n 60p 60p 1.19n 2.5n ]
alter vs0 dc = 0
alter vs1 dc = 0
alter vs2 dc = 0
alter vs3 dc = 0
alter vs4 dc = $vddv
alter vb0 dc = $vddv
alter vb1 dc = 0
alter vc dc = 0.76
tran 20p 38n
meas tran m_ref when v(ref)=$halfv rise=12
meas tran m_t0 when v(t0)=$halfv rise=12
meas tran m_tn when v(t10)=$halfv rise=12
meas tran m_tm when v(t10)=$halfv rise=12
meas tran m_i0 when v(t0)=$halfv rise=1 td=$&m_ref
meas tran m_mx when v(tm)=$halfv rise=1 td=$&m_tn
meas tran m_fb when v(fb)=$halfv rise=1 td=$&m_mx
meas tran m_h find v(harm) at=37.375n
meas tran m_hmin min v(harm) from=30.500n to=38.000n
meas tran m_hmax max v(harm) from=30.500n to=38.000n
meas tran m_s2 find v(xdut.s2) at=37.375n
meas tran m_s4 find v(xdut.s4) at=37.375n
meas tran m_s6 find v(xdut.s6) at=37.375n
meas tran m_s8 find v(xdut.s8) at=37.375n
meas tran m_s10 find v(xdut.s10) at=37.375n
let tx = (m_i0 - m_ref) + (m_fb - m_tn)
let loop_b_pct = (tx + m_tn - m_t0)/2.5e-9*100
let tx_b_ps = tx*1e12
let mux_b_ps = (m_mx - m_tn)*1e12
let span_b_ps = (m_tm - m_t0)*1e12
let span_b_pct = (m_tm - m_t0)/2.5e-9*100
let side_b_ps = ((m_tm - m_t0) - 2.5e-9)*1e12
let lock_margin_b_ps = (10/10*(2*2.5e-9 - tx) - 2.5e-9)*1e12
let word_b = (10000*m_s2 + 1000*m_s4 + 100*m_s6 + 10*m_s8 + m_s10)/vdv
let harm_b = m_h/vdv
let harm_min_b = m_hmin/vdv
let harm_max_b = m_hmax/vdv
let over = (m_tm - m_t0) gt 2.5e-9
let hb = m_h gt hv
let rule_b = 1 - abs(hb - over)
print loop_b_pct tx_b_ps mux_b_ps span_b_ps span_b_pct side_b_ps lock_margin_b_ps word_b harm_b harm_min_b harm_max_b rule_b
destroy all

* case c: 400 MHz, tap 7, k = 2, band 3, VC 0.82 V; the rule reads T6
alter @vref[pulse] = [ 0 $vddv 1n 60p 60p 1.19n 2.5n ]
alter vs0 dc = 0
alter vs1 dc = $vddv
alter vs2 dc = 0
alter vs3 dc = 0
alter vs4 dc = 0
alter vb0 dc = $vddv
alter vb1 dc = $vddv
alter vc dc = 0.82
tran 20p 38n
meas tran m_ref when v(ref)=$halfv rise=12
meas tran m_t0 when v(t0)=$halfv rise=12
meas tran m_tn when v(xl.t7)=$halfv rise=12
meas tran m_tm when v(t6)=$halfv rise=12
meas tran m_i0 when v(t0)=$halfv rise=1 td=$&m_ref
meas tran m_mx when v(tm)=$halfv rise=1 td=$&m_tn
meas tran m_fb when v(fb)=$halfv rise=1 td=$&m_mx
meas tran m_h find v(harm) at=37.375n
meas tran m_hmin min v(harm) from=30.500n to=38.000n
meas tran m_hmax max v(harm) from=30.500n to=38.000n
meas tran m_s2 find v(xdut.s2) at=37.375n
meas tran m_s4 find v(xdut.s4) at=37.375n
meas tran m_s6 find v(xdut.s6) at=37.375n
meas tran m_s8 find v(xdut.s8) at=37.375n
meas tran m_s10 find v(xdut.s10) at=37.375n
let tx = (m_i0 - m_ref) + (m_fb - m_tn)
let loop_c_pct = (tx + m_tn - m_t0)/2.5e-9*100
let tx_c_ps = tx*1e12
let mux_c_ps = (m_mx - m_tn)*1e12
let span_c_ps = (m_tm - m_t0)*1e12
let span_c_pct = (m_tm - m_t0)/2.5e-9*100
let side_c_ps = ((m_tm - m_t0) - 2.5e-9)*1e12
let lock_margin_c_ps = (6/7*(2*2.5e-9 - tx) - 2.5e-9)*1e12
let word_c = (10000*m_s2 + 1000*m_s4 + 100*m_s6 + 10*m_s8 + m_s10)/vdv
let harm_c = m_h/vdv
let harm_min_c = m_hmin/vdv
let harm_max_c = m_hmax/vdv
let over = (m_tm - m_t0) gt 2.5e-9
let hb = m_h gt hv
let rule_c = 1 - abs(hb - over)
print loop_c_pct tx_c_ps mux_c_ps span_c_ps span_c_pct side_c_ps lock_margin_c_ps word_c harm_c harm_min_c harm_max_c rule_c
destroy all

* case d: 200 MHz, tap 6, k = 1, band 2, VC 0.71 V; the rule reads T6
alter @vref[pulse] = [ 0 $vddv 1n 60p 60p 2.44n 5n ]
alter vs0 dc = $vddv
alter vs1 dc = 0
alter vs2 dc = 0
alter vs3 dc = 0
alter vs4 dc = 0
alter vb0 dc = 0
alter vb1 dc = $vddv
alter vc dc = 0.71
tran 20p 60n
meas tran m_ref when v(ref)=$halfv rise=10
meas tran m_t0 when v(t0)=$halfv rise=10
meas tran m_tn when v(t6)=$halfv rise=10
meas tran m_tm when v(t6)=$halfv rise=10
meas tran m_i0 when v(t0)=$halfv rise=1 td=$&m_ref
meas tran m_mx when v(tm)=$halfv rise=1 td=$&m_tn
meas tran m_fb when v(fb)=$halfv rise=1 td=$&m_mx
meas tran m_h find v(harm) at=58.750n
meas tran m_hmin min v(harm) from=45.000n to=60.000n
meas tran m_hmax max v(harm) from=45.000n to=60.000n
meas tran m_s2 find v(xdut.s2) at=58.750n
meas tran m_s4 find v(xdut.s4) at=58.750n
meas tran m_s6 find v(xdut.s6) at=58.750n
meas tran m_s8 find v(xdut.s8) at=58.750n
meas tran m_s10 find v(xdut.s10) at=58.750n
let tx = (m_i0 - m_ref) + (m_fb - m_tn)
let loop_d_pct = (tx + m_tn - m_t0)/5e-9*100
let tx_d_ps = tx*1e12
let mux_d_ps = (m_mx - m_tn)*1e12
let span_d_ps = (m_tm - m_t0)*1e12
let span_d_pct = (m_tm - m_t0)/5e-9*100
let side_d_ps = (5e-9 - (m_tm - m_t0))*1e12
let lock_margin_d_ps = (5e-9 - 6/6*(5e-9 - tx))*1e12
let word_d = (10000*m_s2 + 1000*m_s4 + 100*m_s6 + 10*m_s8 + m_s10)/vdv
let harm_d = m_h/vdv
let harm_min_d = m_hmin/vdv
let harm_max_d = m_hmax/vdv
let over = (m_tm - m_t0) gt 5e-9
let hb = m_h gt hv
let rule_d = 1 - abs(hb - over)
print loop_d_pct tx_d_ps mux_d_ps span_d_ps span_d_pct side_d_ps lock_margin_d_ps word_d harm_d harm_min_d harm_max_d rule_d
destroy all

* case e: 200 MHz, tap 10, k = 2, band 3, VC 0.7 V; the rule reads T10
alter @vref[pulse] = [ 0 $vddv 1n 60p 60p 2.44n 5n ]
alter vs0 dc = 0
alter vs1 dc = 0
alter vs2 dc = 0
alter vs3 dc = 0
alter vs4 dc = $vddv
alter vb0 dc = $vddv
alter vb1 dc = $vddv
alter vc dc = 0.7
tran 20p 60n
meas tran m_ref when v(ref)=$halfv rise=10
meas tran m_t0 when v(t0)=$halfv rise=10
meas tran m_tn when v(t10)=$halfv rise=10
meas tran m_tm when v(t10)=$halfv rise=10
meas tran m_i0 when v(t0)=$halfv rise=1 td=$&m_ref
meas tran m_mx when v(tm)=$halfv rise=1 td=$&m_tn
meas tran m_fb when v(fb)=$halfv rise=1 td=$&m_mx
meas tran m_h find v(harm) at=58.750n
meas tran m_hmin min v(harm) from=45.000n to=60.000n
meas tran m_hmax max v(harm) from=45.000n to=60.000n
meas tran m_s2 find v(xdut.s2) at=58.750n
meas tran m_s4 find v(xdut.s4) at=58.750n
meas tran m_s6 find v(xdut.s6) at=58.750n
meas tran m_s8 find v(xdut.s8) at=58.750n
meas tran m_s10 find v(xdut.s10) at=58.750n
let tx = (m_i0 - m_ref) + (m_fb - m_tn)
let loop_e_pct = (tx + m_tn - m_t0)/5e-9*100
let tx_e_ps = tx*1e12
let mux_e_ps = (m_mx - m_tn)*1e12
let span_e_ps = (m_tm - m_t0)*1e12
let span_e_pct = (m_tm - m_t0)/5e-9*100
let side_e_ps = ((m_tm - m_t0) - 5e-9)*1e12
let lock_margin_e_ps = (10/10*(2*5e-9 - tx) - 5e-9)*1e12
let word_e = (10000*m_s2 + 1000*m_s4 + 100*m_s6 + 10*m_s8 + m_s10)/vdv
let harm_e = m_h/vdv
let harm_min_e = m_hmin/vdv
let harm_max_e = m_hmax/vdv
let over = (m_tm - m_t0) gt 5e-9
let hb = m_h gt hv
let rule_e = 1 - abs(hb - over)
print loop_e_pct tx_e_ps mux_e_ps span_e_ps span_e_pct side_e_ps lock_margin_e_ps word_e harm_e harm_min_e harm_max_e rule_e
destroy all
.endc
.end
