ord_tmux5 block deck, 400 MHz: taps from the real line, SEL stepping one tap each four cycles at eight phases, a three-tap request each way, SEL with no bit set; windows, delays, edge counts, standby with the taps stopped low
* Taps from the real line's cells: REF (60 ps edges, a set number of pulses, then stopped) ->
* sky130_fd_sc_hd__clkinv_2 -> ord_ibuf -> T4 -> six ord_dcell -> T5..T10 (one stage before T6, so that T6 has a
* stage's edge), a dummy ord_dcell on T10 and 1 fF of wire on each tap, as in ord_line; VN, VP from ord_vcvt at
* VC through 2 kohm.
* SEL: one PWL per bit (80 ps edges) through sky130_fd_sc_hd__clkbuf_1, as the logic's flops would drive it.
* Steps 1 .. 8: 6-7-8-9-10-9-8-7-6, one every four cycles (the logic steps the select one tap a logic cycle,
* LCLK = REF/4), each at another eighth of the cycle, the new bit rising 50 ps before (overlap), 50 ps after (no
* bit set) or with the old bit's fall. Step 9: SEL0 -> SEL3 at once (the cell walks 6-7-8-9, one tap a cycle);
* step 10: SEL3 -> SEL0 (9-8-7-6). Then SEL0 falls for 0.6 ns twice, no bit set (the cell must hold: no move).
* The cell starts from the state its flops take in the operating point, with SEL on T6, and must be on T6 by the
* first check: start_moves counts the state bits' changes in the four cycles before the first step (must be 0).
* OUT is loaded by ord_obuf (its real next stage), enabled. The cell has its own supply VDDM.
* A move is one state bit's change: the bit's flop outputs Q and Q_N, and the transmission-gate rails (NMOS gate
* and PMOS gate) of the old and the new tap, six rails. Each move's search for its rails' crossings starts at its
* SEL change or just after the previous move's last rail, whichever is later.
* Printed: stage_ps; for each move a-b win_lo_a_b_ps (the first crossing of VDD/2 by one of its six rails after
* the later tap's rise: the cell switches while both taps are high) and win_hi_a_b_ps (the last crossing before the
* earlier tap's fall), suffixed _w for the walked moves of steps 9 and 10; their minima win_lo_min_ps and win_hi_min_ps, and switches_out_of_window (must
* be 0); lat_<k>_cyc, each step's latency from its SEL change to its last move's last rail, in periods;
* dly_t6_ps .. dly_t10_ps (tap to OUT, 50% rising, in the second cycle after the switch to the tap; T6 after
* step 8) and dly_spread_ps over all nine samples (T6 also before the first step); hold_moves (rail crossings of
* Q1 .. Q4 from the first no-bit SEL to the run's end: must be 0); edges_asked (cycles between two checks on T6),
* out_rises, out_falls and edge_count_errors (OUT's rising and falling edges at 20%, 50% and 80% of VDD against
* edges_asked: must be 0; a runt, a missing or an extra edge shows); idle_ua (the cell's mean current over one
* cycle with no step) and the standby current after REF stops.
* Here: 400 MHz, band B1 B0 = 01, VC = 0.9 V; REF stops low after 67 cycles.
.param per=2.5n
vdd vdd 0 {vdd}
vss vss 0 0
* the cell alone on VDDM, so that its current can be read
vdut vddm 0 {vdd}
vref refb 0 pulse({vdd} 0 201p 60p 60p 1190p 2500p 67)
xrb refb vss vss vdd vdd ref sky130_fd_sc_hd__clkinv_2
xib ref vdd t4 vdd vss ord_ibuf
cw_t4 t4 0 1f
vc vcs 0 0.9
rc vcs vc 2k
* VBN for the converters' keep-alive floor and the pumps' follower tails, from an ord_bias as in the IP
xbias_vbn_on vdd vbn_on vbp_on vdd vss ord_bias
xvc vc vdd vbn_on vn vp vdd vss ord_vcvt
cw_vn vn 0 9f
cw_vp vp 0 9f
xd5 t4 t5 vn vp vdd vss vdd vss vdd vss ord_dcell
cw_t5 t5 0 1f
xd6 t5 t6 vn vp vdd vss vdd vss vdd vss ord_dcell
cw_t6 t6 0 1f
xd7 t6 t7 vn vp vdd vss vdd vss vdd vss ord_dcell
cw_t7 t7 0 1f
xd8 t7 t8 vn vp vdd vss vdd vss vdd vss ord_dcell
cw_t8 t8 0 1f
xd9 t8 t9 vn vp vdd vss vdd vss vdd vss ord_dcell
cw_t9 t9 0 1f
xd10 t9 t10 vn vp vdd vss vdd vss vdd vss ord_dcell
cw_t10 t10 0 1f
xd11 t10 t11 vn vp vdd vss vdd vss vdd vss ord_dcell
vs6 ss6 0 pwl(0.000n {vdd} 25.000n {vdd} 25.080n 0 96.612n 0 96.692n {vdd} 105.750n {vdd} 105.830n 0 126.800n 0 126.880n {vdd} 145.250n {vdd} 145.330n 0 145.850n 0 145.930n {vdd} 151.375n {vdd} 151.455n 0 151.975n 0 152.055n {vdd})
xsb6 ss6 vss vss vdd vdd sel0 sky130_fd_sc_hd__clkbuf_1
vs7 ss7 0 pwl(0.000n 0 24.950n 0 25.030n {vdd} 35.938n {vdd} 36.017n 0 85.575n 0 85.655n {vdd} 96.562n {vdd} 96.642n 0)
xsb7 ss7 vss vss vdd vdd sel1 sky130_fd_sc_hd__clkbuf_1
vs8 ss8 0 pwl(0.000n 0 35.987n 0 36.067n {vdd} 46.875n {vdd} 46.955n 0 77.188n 0 77.267n {vdd} 85.625n {vdd} 85.705n 0)
xsb8 ss8 vss vss vdd vdd sel2 sky130_fd_sc_hd__clkbuf_1
vs9 ss9 0 pwl(0.000n 0 46.875n 0 46.955n {vdd} 55.312n {vdd} 55.392n 0 66.300n 0 66.380n {vdd} 77.188n {vdd} 77.267n 0 105.750n 0 105.830n {vdd} 126.750n {vdd} 126.830n 0)
xsb9 ss9 vss vss vdd vdd sel3 sky130_fd_sc_hd__clkbuf_1
vs10 ss10 0 pwl(0.000n 0 55.263n 0 55.343n {vdd} 66.250n {vdd} 66.330n 0)
xsb10 ss10 vss vss vdd vdd sel4 sky130_fd_sc_hd__clkbuf_1
xdut t6 t7 t8 t9 t10 sel0 sel1 sel2 sel3 sel4 out vddm vss ord_tmux5
xob out vdd tree vdd vss ord_obuf
* ord_obuf's load: the route to the tree's root (a pi of 20 fF, 40 ohm, 20 fF, as ord_obuf's own deck has it)
* and the root buffer, a sky130_fd_sc_hd__clkbuf_16 on the tree's supply VDDT.
vddt vddt 0 {vdd}
cw_w1a tree 0 20f
rw_w1 tree w1 40
cw_w1b w1 0 20f
xroot w1 vss vss vddt vddt fb sky130_fd_sc_hd__clkbuf_16
.control
set num_threads=1
tran 25p 179.5n
let vh = v(vdd)[0]/2
let per = 2.5e-9
meas tran a6 when v(t6)=$&vh rise=2
meas tran a10 when v(t10)=$&vh rise=2
let stage_ps = (a10-a6)/4*1e12
echo stage_ps = $&stage_ps
let lo_min = 1
let hi_min = 1
let outwin = 0
let dmax = 0
let dmin = 1
let tlast = 0
* step 1: 6 to 7, SEL change at 24.950 ns
let tsel = 2.4950e-08
let tsel = max(tsel, tlast)
meas tran g1_0 when v(xdut.q1)=$&vh cross=1 td=$&tsel
meas tran g1_1 when v(xdut.qn1)=$&vh cross=1 td=$&tsel
meas tran g1_2 when v(xdut.s7)=$&vh cross=1 td=$&tsel
meas tran g1_3 when v(xdut.sb7)=$&vh cross=1 td=$&tsel
let ts1 = g1_0
let ts2 = g1_0
let ts1 = min(ts1, g1_1)
let ts2 = max(ts2, g1_1)
let ts1 = min(ts1, g1_2)
let ts2 = max(ts2, g1_2)
let ts1 = min(ts1, g1_3)
let ts2 = max(ts2, g1_3)
let tlast = ts2 + 1e-12
let tx = ts1 - per
meas tran tf1 when v(t7)=$&vh rise=1 td=$&tx
meas tran tr1 when v(t6)=$&vh fall=1 td=$&ts2
let win_lo_6_7_ps = (ts1-tf1)*1e12
let win_hi_6_7_ps = (tr1-ts2)*1e12
echo win_lo_6_7_ps = $&win_lo_6_7_ps
echo win_hi_6_7_ps = $&win_hi_6_7_ps
let lo_min = min(lo_min, ts1-tf1)
let hi_min = min(hi_min, tr1-ts2)
if tr1-tf1 > per/2
let outwin = outwin + 1
end
let lat_1_cyc = (ts2 - 2.4950e-08)/per
echo lat_1_cyc = $&lat_1_cyc
let tq = ts2 + per
meas tran dr1 trig v(t7) val=$&vh rise=1 td=$&tq targ v(out) val=$&vh rise=1 td=$&tq
let dmax = max(dmax, dr1)
let dmin = min(dmin, dr1)
* step 2: 7 to 8, SEL change at 35.938 ns
let tsel = 3.5938e-08
let tsel = max(tsel, tlast)
meas tran g2_0 when v(xdut.q2)=$&vh cross=1 td=$&tsel
meas tran g2_1 when v(xdut.qn2)=$&vh cross=1 td=$&tsel
meas tran g2_2 when v(xdut.s7)=$&vh cross=1 td=$&tsel
meas tran g2_3 when v(xdut.sb7)=$&vh cross=1 td=$&tsel
meas tran g2_4 when v(xdut.s8)=$&vh cross=1 td=$&tsel
meas tran g2_5 when v(xdut.sb8)=$&vh cross=1 td=$&tsel
let ts1 = g2_0
let ts2 = g2_0
let ts1 = min(ts1, g2_1)
let ts2 = max(ts2, g2_1)
let ts1 = min(ts1, g2_2)
let ts2 = max(ts2, g2_2)
let ts1 = min(ts1, g2_3)
let ts2 = max(ts2, g2_3)
let ts1 = min(ts1, g2_4)
let ts2 = max(ts2, g2_4)
let ts1 = min(ts1, g2_5)
let ts2 = max(ts2, g2_5)
let tlast = ts2 + 1e-12
let tx = ts1 - per
meas tran tf2 when v(t8)=$&vh rise=1 td=$&tx
meas tran tr2 when v(t7)=$&vh fall=1 td=$&ts2
let win_lo_7_8_ps = (ts1-tf2)*1e12
let win_hi_7_8_ps = (tr2-ts2)*1e12
echo win_lo_7_8_ps = $&win_lo_7_8_ps
echo win_hi_7_8_ps = $&win_hi_7_8_ps
let lo_min = min(lo_min, ts1-tf2)
let hi_min = min(hi_min, tr2-ts2)
if tr2-tf2 > per/2
let outwin = outwin + 1
end
let lat_2_cyc = (ts2 - 3.5938e-08)/per
echo lat_2_cyc = $&lat_2_cyc
let tq = ts2 + per
meas tran dr2 trig v(t8) val=$&vh rise=1 td=$&tq targ v(out) val=$&vh rise=1 td=$&tq
let dmax = max(dmax, dr2)
let dmin = min(dmin, dr2)
* step 3: 8 to 9, SEL change at 46.875 ns
let tsel = 4.6875e-08
let tsel = max(tsel, tlast)
meas tran g3_0 when v(xdut.q3)=$&vh cross=1 td=$&tsel
meas tran g3_1 when v(xdut.qn3)=$&vh cross=1 td=$&tsel
meas tran g3_2 when v(xdut.s8)=$&vh cross=1 td=$&tsel
meas tran g3_3 when v(xdut.sb8)=$&vh cross=1 td=$&tsel
meas tran g3_4 when v(xdut.s9)=$&vh cross=1 td=$&tsel
meas tran g3_5 when v(xdut.sb9)=$&vh cross=1 td=$&tsel
let ts1 = g3_0
let ts2 = g3_0
let ts1 = min(ts1, g3_1)
let ts2 = max(ts2, g3_1)
let ts1 = min(ts1, g3_2)
let ts2 = max(ts2, g3_2)
let ts1 = min(ts1, g3_3)
let ts2 = max(ts2, g3_3)
let ts1 = min(ts1, g3_4)
let ts2 = max(ts2, g3_4)
let ts1 = min(ts1, g3_5)
let ts2 = max(ts2, g3_5)
let tlast = ts2 + 1e-12
let tx = ts1 - per
meas tran tf3 when v(t9)=$&vh rise=1 td=$&tx
meas tran tr3 when v(t8)=$&vh fall=1 td=$&ts2
let win_lo_8_9_ps = (ts1-tf3)*1e12
let win_hi_8_9_ps = (tr3-ts2)*1e12
echo win_lo_8_9_ps = $&win_lo_8_9_ps
echo win_hi_8_9_ps = $&win_hi_8_9_ps
let lo_min = min(lo_min, ts1-tf3)
let hi_min = min(hi_min, tr3-ts2)
if tr3-tf3 > per/2
let outwin = outwin + 1
end
let lat_3_cyc = (ts2 - 4.6875e-08)/per
echo lat_3_cyc = $&lat_3_cyc
let tq = ts2 + per
meas tran dr3 trig v(t9) val=$&vh rise=1 td=$&tq targ v(out) val=$&vh rise=1 td=$&tq
let dmax = max(dmax, dr3)
let dmin = min(dmin, dr3)
* step 4: 9 to 10, SEL change at 55.263 ns
let tsel = 5.5263e-08
let tsel = max(tsel, tlast)
meas tran g4_0 when v(xdut.q4)=$&vh cross=1 td=$&tsel
meas tran g4_1 when v(xdut.qn4)=$&vh cross=1 td=$&tsel
meas tran g4_2 when v(xdut.s9)=$&vh cross=1 td=$&tsel
meas tran g4_3 when v(xdut.sb9)=$&vh cross=1 td=$&tsel
let ts1 = g4_0
let ts2 = g4_0
let ts1 = min(ts1, g4_1)
let ts2 = max(ts2, g4_1)
let ts1 = min(ts1, g4_2)
let ts2 = max(ts2, g4_2)
let ts1 = min(ts1, g4_3)
let ts2 = max(ts2, g4_3)
let tlast = ts2 + 1e-12
let tx = ts1 - per
meas tran tf4 when v(t10)=$&vh rise=1 td=$&tx
meas tran tr4 when v(t9)=$&vh fall=1 td=$&ts2
let win_lo_9_10_ps = (ts1-tf4)*1e12
let win_hi_9_10_ps = (tr4-ts2)*1e12
echo win_lo_9_10_ps = $&win_lo_9_10_ps
echo win_hi_9_10_ps = $&win_hi_9_10_ps
let lo_min = min(lo_min, ts1-tf4)
let hi_min = min(hi_min, tr4-ts2)
if tr4-tf4 > per/2
let outwin = outwin + 1
end
let lat_4_cyc = (ts2 - 5.5263e-08)/per
echo lat_4_cyc = $&lat_4_cyc
let tq = ts2 + per
meas tran dr4 trig v(t10) val=$&vh rise=1 td=$&tq targ v(out) val=$&vh rise=1 td=$&tq
let dmax = max(dmax, dr4)
let dmin = min(dmin, dr4)
* step 5: 10 to 9, SEL change at 66.250 ns
let tsel = 6.6250e-08
let tsel = max(tsel, tlast)
meas tran g5_0 when v(xdut.q4)=$&vh cross=1 td=$&tsel
meas tran g5_1 when v(xdut.qn4)=$&vh cross=1 td=$&tsel
meas tran g5_2 when v(xdut.s9)=$&vh cross=1 td=$&tsel
meas tran g5_3 when v(xdut.sb9)=$&vh cross=1 td=$&tsel
let ts1 = g5_0
let ts2 = g5_0
let ts1 = min(ts1, g5_1)
let ts2 = max(ts2, g5_1)
let ts1 = min(ts1, g5_2)
let ts2 = max(ts2, g5_2)
let ts1 = min(ts1, g5_3)
let ts2 = max(ts2, g5_3)
let tlast = ts2 + 1e-12
let tx = ts1 - per
meas tran tf5 when v(t10)=$&vh rise=1 td=$&tx
meas tran tr5 when v(t9)=$&vh fall=1 td=$&ts2
let win_lo_10_9_ps = (ts1-tf5)*1e12
let win_hi_10_9_ps = (tr5-ts2)*1e12
echo win_lo_10_9_ps = $&win_lo_10_9_ps
echo win_hi_10_9_ps = $&win_hi_10_9_ps
let lo_min = min(lo_min, ts1-tf5)
let hi_min = min(hi_min, tr5-ts2)
if tr5-tf5 > per/2
let outwin = outwin + 1
end
let lat_5_cyc = (ts2 - 6.6250e-08)/per
echo lat_5_cyc = $&lat_5_cyc
let tq = ts2 + per
meas tran dr5 trig v(t9) val=$&vh rise=1 td=$&tq targ v(out) val=$&vh rise=1 td=$&tq
let dmax = max(dmax, dr5)
let dmin = min(dmin, dr5)
* step 6: 9 to 8, SEL change at 77.188 ns
let tsel = 7.7188e-08
let tsel = max(tsel, tlast)
meas tran g6_0 when v(xdut.q3)=$&vh cross=1 td=$&tsel
meas tran g6_1 when v(xdut.qn3)=$&vh cross=1 td=$&tsel
meas tran g6_2 when v(xdut.s9)=$&vh cross=1 td=$&tsel
meas tran g6_3 when v(xdut.sb9)=$&vh cross=1 td=$&tsel
meas tran g6_4 when v(xdut.s8)=$&vh cross=1 td=$&tsel
meas tran g6_5 when v(xdut.sb8)=$&vh cross=1 td=$&tsel
let ts1 = g6_0
let ts2 = g6_0
let ts1 = min(ts1, g6_1)
let ts2 = max(ts2, g6_1)
let ts1 = min(ts1, g6_2)
let ts2 = max(ts2, g6_2)
let ts1 = min(ts1, g6_3)
let ts2 = max(ts2, g6_3)
let ts1 = min(ts1, g6_4)
let ts2 = max(ts2, g6_4)
let ts1 = min(ts1, g6_5)
let ts2 = max(ts2, g6_5)
let tlast = ts2 + 1e-12
let tx = ts1 - per
meas tran tf6 when v(t9)=$&vh rise=1 td=$&tx
meas tran tr6 when v(t8)=$&vh fall=1 td=$&ts2
let win_lo_9_8_ps = (ts1-tf6)*1e12
let win_hi_9_8_ps = (tr6-ts2)*1e12
echo win_lo_9_8_ps = $&win_lo_9_8_ps
echo win_hi_9_8_ps = $&win_hi_9_8_ps
let lo_min = min(lo_min, ts1-tf6)
let hi_min = min(hi_min, tr6-ts2)
if tr6-tf6 > per/2
let outwin = outwin + 1
end
let lat_6_cyc = (ts2 - 7.7188e-08)/per
echo lat_6_cyc = $&lat_6_cyc
let tq = ts2 + per
meas tran dr6 trig v(t8) val=$&vh rise=1 td=$&tq targ v(out) val=$&vh rise=1 td=$&tq
let dmax = max(dmax, dr6)
let dmin = min(dmin, dr6)
* step 7: 8 to 7, SEL change at 85.575 ns
let tsel = 8.5575e-08
let tsel = max(tsel, tlast)
meas tran g7_0 when v(xdut.q2)=$&vh cross=1 td=$&tsel
meas tran g7_1 when v(xdut.qn2)=$&vh cross=1 td=$&tsel
meas tran g7_2 when v(xdut.s8)=$&vh cross=1 td=$&tsel
meas tran g7_3 when v(xdut.sb8)=$&vh cross=1 td=$&tsel
meas tran g7_4 when v(xdut.s7)=$&vh cross=1 td=$&tsel
meas tran g7_5 when v(xdut.sb7)=$&vh cross=1 td=$&tsel
let ts1 = g7_0
let ts2 = g7_0
let ts1 = min(ts1, g7_1)
let ts2 = max(ts2, g7_1)
let ts1 = min(ts1, g7_2)
let ts2 = max(ts2, g7_2)
let ts1 = min(ts1, g7_3)
let ts2 = max(ts2, g7_3)
let ts1 = min(ts1, g7_4)
let ts2 = max(ts2, g7_4)
let ts1 = min(ts1, g7_5)
let ts2 = max(ts2, g7_5)
let tlast = ts2 + 1e-12
let tx = ts1 - per
meas tran tf7 when v(t8)=$&vh rise=1 td=$&tx
meas tran tr7 when v(t7)=$&vh fall=1 td=$&ts2
let win_lo_8_7_ps = (ts1-tf7)*1e12
let win_hi_8_7_ps = (tr7-ts2)*1e12
echo win_lo_8_7_ps = $&win_lo_8_7_ps
echo win_hi_8_7_ps = $&win_hi_8_7_ps
let lo_min = min(lo_min, ts1-tf7)
let hi_min = min(hi_min, tr7-ts2)
if tr7-tf7 > per/2
let outwin = outwin + 1
end
let lat_7_cyc = (ts2 - 8.5575e-08)/per
echo lat_7_cyc = $&lat_7_cyc
let tq = ts2 + per
meas tran dr7 trig v(t7) val=$&vh rise=1 td=$&tq targ v(out) val=$&vh rise=1 td=$&tq
let dmax = max(dmax, dr7)
let dmin = min(dmin, dr7)
* step 8: 7 to 6, SEL change at 96.562 ns
let tsel = 9.6563e-08
let tsel = max(tsel, tlast)
meas tran g8_0 when v(xdut.q1)=$&vh cross=1 td=$&tsel
meas tran g8_1 when v(xdut.qn1)=$&vh cross=1 td=$&tsel
meas tran g8_2 when v(xdut.s7)=$&vh cross=1 td=$&tsel
meas tran g8_3 when v(xdut.sb7)=$&vh cross=1 td=$&tsel
let ts1 = g8_0
let ts2 = g8_0
let ts1 = min(ts1, g8_1)
let ts2 = max(ts2, g8_1)
let ts1 = min(ts1, g8_2)
let ts2 = max(ts2, g8_2)
let ts1 = min(ts1, g8_3)
let ts2 = max(ts2, g8_3)
let tlast = ts2 + 1e-12
let tx = ts1 - per
meas tran tf8 when v(t7)=$&vh rise=1 td=$&tx
meas tran tr8 when v(t6)=$&vh fall=1 td=$&ts2
let win_lo_7_6_ps = (ts1-tf8)*1e12
let win_hi_7_6_ps = (tr8-ts2)*1e12
echo win_lo_7_6_ps = $&win_lo_7_6_ps
echo win_hi_7_6_ps = $&win_hi_7_6_ps
let lo_min = min(lo_min, ts1-tf8)
let hi_min = min(hi_min, tr8-ts2)
if tr8-tf8 > per/2
let outwin = outwin + 1
end
let lat_8_cyc = (ts2 - 9.6563e-08)/per
echo lat_8_cyc = $&lat_8_cyc
let tq = ts2 + per
meas tran dr8 trig v(t6) val=$&vh rise=1 td=$&tq targ v(out) val=$&vh rise=1 td=$&tq
let dmax = max(dmax, dr8)
let dmin = min(dmin, dr8)
* step 9: 6 to 9, SEL change at 105.750 ns
let tsel = 1.0575e-07
let tsel = max(tsel, tlast)
meas tran g9_0 when v(xdut.q1)=$&vh cross=1 td=$&tsel
meas tran g9_1 when v(xdut.qn1)=$&vh cross=1 td=$&tsel
meas tran g9_2 when v(xdut.s7)=$&vh cross=1 td=$&tsel
meas tran g9_3 when v(xdut.sb7)=$&vh cross=1 td=$&tsel
let ts1 = g9_0
let ts2 = g9_0
let ts1 = min(ts1, g9_1)
let ts2 = max(ts2, g9_1)
let ts1 = min(ts1, g9_2)
let ts2 = max(ts2, g9_2)
let ts1 = min(ts1, g9_3)
let ts2 = max(ts2, g9_3)
let tlast = ts2 + 1e-12
let tx = ts1 - per
meas tran tf9 when v(t7)=$&vh rise=1 td=$&tx
meas tran tr9 when v(t6)=$&vh fall=1 td=$&ts2
let win_lo_6_7_w_ps = (ts1-tf9)*1e12
let win_hi_6_7_w_ps = (tr9-ts2)*1e12
echo win_lo_6_7_w_ps = $&win_lo_6_7_w_ps
echo win_hi_6_7_w_ps = $&win_hi_6_7_w_ps
let lo_min = min(lo_min, ts1-tf9)
let hi_min = min(hi_min, tr9-ts2)
if tr9-tf9 > per/2
let outwin = outwin + 1
end
let tsel = max(tsel, tlast)
meas tran g10_0 when v(xdut.q2)=$&vh cross=1 td=$&tsel
meas tran g10_1 when v(xdut.qn2)=$&vh cross=1 td=$&tsel
meas tran g10_2 when v(xdut.s7)=$&vh cross=1 td=$&tsel
meas tran g10_3 when v(xdut.sb7)=$&vh cross=1 td=$&tsel
meas tran g10_4 when v(xdut.s8)=$&vh cross=1 td=$&tsel
meas tran g10_5 when v(xdut.sb8)=$&vh cross=1 td=$&tsel
let ts1 = g10_0
let ts2 = g10_0
let ts1 = min(ts1, g10_1)
let ts2 = max(ts2, g10_1)
let ts1 = min(ts1, g10_2)
let ts2 = max(ts2, g10_2)
let ts1 = min(ts1, g10_3)
let ts2 = max(ts2, g10_3)
let ts1 = min(ts1, g10_4)
let ts2 = max(ts2, g10_4)
let ts1 = min(ts1, g10_5)
let ts2 = max(ts2, g10_5)
let tlast = ts2 + 1e-12
let tx = ts1 - per
meas tran tf10 when v(t8)=$&vh rise=1 td=$&tx
meas tran tr10 when v(t7)=$&vh fall=1 td=$&ts2
let win_lo_7_8_w_ps = (ts1-tf10)*1e12
let win_hi_7_8_w_ps = (tr10-ts2)*1e12
echo win_lo_7_8_w_ps = $&win_lo_7_8_w_ps
echo win_hi_7_8_w_ps = $&win_hi_7_8_w_ps
let lo_min = min(lo_min, ts1-tf10)
let hi_min = min(hi_min, tr10-ts2)
if tr10-tf10 > per/2
let outwin = outwin + 1
end
let tsel = max(tsel, tlast)
meas tran g11_0 when v(xdut.q3)=$&vh cross=1 td=$&tsel
meas tran g11_1 when v(xdut.qn3)=$&vh cross=1 td=$&tsel
meas tran g11_2 when v(xdut.s8)=$&vh cross=1 td=$&tsel
meas tran g11_3 when v(xdut.sb8)=$&vh cross=1 td=$&tsel
meas tran g11_4 when v(xdut.s9)=$&vh cross=1 td=$&tsel
meas tran g11_5 when v(xdut.sb9)=$&vh cross=1 td=$&tsel
let ts1 = g11_0
let ts2 = g11_0
let ts1 = min(ts1, g11_1)
let ts2 = max(ts2, g11_1)
let ts1 = min(ts1, g11_2)
let ts2 = max(ts2, g11_2)
let ts1 = min(ts1, g11_3)
let ts2 = max(ts2, g11_3)
let ts1 = min(ts1, g11_4)
let ts2 = max(ts2, g11_4)
let ts1 = min(ts1, g11_5)
let ts2 = max(ts2, g11_5)
let tlast = ts2 + 1e-12
let tx = ts1 - per
meas tran tf11 when v(t9)=$&vh rise=1 td=$&tx
meas tran tr11 when v(t8)=$&vh fall=1 td=$&ts2
let win_lo_8_9_w_ps = (ts1-tf11)*1e12
let win_hi_8_9_w_ps = (tr11-ts2)*1e12
echo win_lo_8_9_w_ps = $&win_lo_8_9_w_ps
echo win_hi_8_9_w_ps = $&win_hi_8_9_w_ps
let lo_min = min(lo_min, ts1-tf11)
let hi_min = min(hi_min, tr11-ts2)
if tr11-tf11 > per/2
let outwin = outwin + 1
end
let lat_9_cyc = (ts2 - 1.0575e-07)/per
echo lat_9_cyc = $&lat_9_cyc
* step 10: 9 to 6, SEL change at 126.750 ns
let tsel = 1.2675e-07
let tsel = max(tsel, tlast)
meas tran g12_0 when v(xdut.q3)=$&vh cross=1 td=$&tsel
meas tran g12_1 when v(xdut.qn3)=$&vh cross=1 td=$&tsel
meas tran g12_2 when v(xdut.s9)=$&vh cross=1 td=$&tsel
meas tran g12_3 when v(xdut.sb9)=$&vh cross=1 td=$&tsel
meas tran g12_4 when v(xdut.s8)=$&vh cross=1 td=$&tsel
meas tran g12_5 when v(xdut.sb8)=$&vh cross=1 td=$&tsel
let ts1 = g12_0
let ts2 = g12_0
let ts1 = min(ts1, g12_1)
let ts2 = max(ts2, g12_1)
let ts1 = min(ts1, g12_2)
let ts2 = max(ts2, g12_2)
let ts1 = min(ts1, g12_3)
let ts2 = max(ts2, g12_3)
let ts1 = min(ts1, g12_4)
let ts2 = max(ts2, g12_4)
let ts1 = min(ts1, g12_5)
let ts2 = max(ts2, g12_5)
let tlast = ts2 + 1e-12
let tx = ts1 - per
meas tran tf12 when v(t9)=$&vh rise=1 td=$&tx
meas tran tr12 when v(t8)=$&vh fall=1 td=$&ts2
let win_lo_9_8_w_ps = (ts1-tf12)*1e12
let win_hi_9_8_w_ps = (tr12-ts2)*1e12
echo win_lo_9_8_w_ps = $&win_lo_9_8_w_ps
echo win_hi_9_8_w_ps = $&win_hi_9_8_w_ps
let lo_min = min(lo_min, ts1-tf12)
let hi_min = min(hi_min, tr12-ts2)
if tr12-tf12 > per/2
let outwin = outwin + 1
end
let tsel = max(tsel, tlast)
meas tran g13_0 when v(xdut.q2)=$&vh cross=1 td=$&tsel
meas tran g13_1 when v(xdut.qn2)=$&vh cross=1 td=$&tsel
meas tran g13_2 when v(xdut.s8)=$&vh cross=1 td=$&tsel
meas tran g13_3 when v(xdut.sb8)=$&vh cross=1 td=$&tsel
meas tran g13_4 when v(xdut.s7)=$&vh cross=1 td=$&tsel
meas tran g13_5 when v(xdut.sb7)=$&vh cross=1 td=$&tsel
let ts1 = g13_0
let ts2 = g13_0
let ts1 = min(ts1, g13_1)
let ts2 = max(ts2, g13_1)
let ts1 = min(ts1, g13_2)
let ts2 = max(ts2, g13_2)
let ts1 = min(ts1, g13_3)
let ts2 = max(ts2, g13_3)
let ts1 = min(ts1, g13_4)
let ts2 = max(ts2, g13_4)
let ts1 = min(ts1, g13_5)
let ts2 = max(ts2, g13_5)
let tlast = ts2 + 1e-12
let tx = ts1 - per
meas tran tf13 when v(t8)=$&vh rise=1 td=$&tx
meas tran tr13 when v(t7)=$&vh fall=1 td=$&ts2
let win_lo_8_7_w_ps = (ts1-tf13)*1e12
let win_hi_8_7_w_ps = (tr13-ts2)*1e12
echo win_lo_8_7_w_ps = $&win_lo_8_7_w_ps
echo win_hi_8_7_w_ps = $&win_hi_8_7_w_ps
let lo_min = min(lo_min, ts1-tf13)
let hi_min = min(hi_min, tr13-ts2)
if tr13-tf13 > per/2
let outwin = outwin + 1
end
let tsel = max(tsel, tlast)
meas tran g14_0 when v(xdut.q1)=$&vh cross=1 td=$&tsel
meas tran g14_1 when v(xdut.qn1)=$&vh cross=1 td=$&tsel
meas tran g14_2 when v(xdut.s7)=$&vh cross=1 td=$&tsel
meas tran g14_3 when v(xdut.sb7)=$&vh cross=1 td=$&tsel
let ts1 = g14_0
let ts2 = g14_0
let ts1 = min(ts1, g14_1)
let ts2 = max(ts2, g14_1)
let ts1 = min(ts1, g14_2)
let ts2 = max(ts2, g14_2)
let ts1 = min(ts1, g14_3)
let ts2 = max(ts2, g14_3)
let tlast = ts2 + 1e-12
let tx = ts1 - per
meas tran tf14 when v(t7)=$&vh rise=1 td=$&tx
meas tran tr14 when v(t6)=$&vh fall=1 td=$&ts2
let win_lo_7_6_w_ps = (ts1-tf14)*1e12
let win_hi_7_6_w_ps = (tr14-ts2)*1e12
echo win_lo_7_6_w_ps = $&win_lo_7_6_w_ps
echo win_hi_7_6_w_ps = $&win_hi_7_6_w_ps
let lo_min = min(lo_min, ts1-tf14)
let hi_min = min(hi_min, tr14-ts2)
if tr14-tf14 > per/2
let outwin = outwin + 1
end
let lat_10_cyc = (ts2 - 1.2675e-07)/per
echo lat_10_cyc = $&lat_10_cyc
let win_lo_min_ps = lo_min*1e12
let win_hi_min_ps = hi_min*1e12
echo win_lo_min_ps = $&win_lo_min_ps
echo win_hi_min_ps = $&win_hi_min_ps
echo switches_out_of_window = $&outwin
let tq = 2.0000e-08
meas tran d6a trig v(t6) val=$&vh rise=1 td=$&tq targ v(out) val=$&vh rise=1 td=$&tq
let dmax = max(dmax, d6a)
let dmin = min(dmin, d6a)
let dly_t6_ps = dr8*1e12
echo dly_t6_ps = $&dly_t6_ps
let dly_t7_ps = dr1*1e12
echo dly_t7_ps = $&dly_t7_ps
let dly_t8_ps = dr2*1e12
echo dly_t8_ps = $&dly_t8_ps
let dly_t9_ps = dr3*1e12
echo dly_t9_ps = $&dly_t9_ps
let dly_t10_ps = dr4*1e12
echo dly_t10_ps = $&dly_t10_ps
let dly_spread_ps = (dmax-dmin)*1e12
echo dly_spread_ps = $&dly_spread_ps
let t = time
let nn = length(t) - 1
let nm1 = nn - 1
let mh = (t[1,$&nn] gt 1.4525e-07) and (t[1,$&nn] lt 1.6000e-07)
let hold_moves = 0
let bb = v(xdut.q1) gt vh
let dd = abs(bb[1,$&nn] - bb[0,$&nm1])
let hold_moves = hold_moves + floor(mean(dd and mh)*length(dd)+0.5)
let bb = v(xdut.q2) gt vh
let dd = abs(bb[1,$&nn] - bb[0,$&nm1])
let hold_moves = hold_moves + floor(mean(dd and mh)*length(dd)+0.5)
let bb = v(xdut.q3) gt vh
let dd = abs(bb[1,$&nn] - bb[0,$&nm1])
let hold_moves = hold_moves + floor(mean(dd and mh)*length(dd)+0.5)
let bb = v(xdut.q4) gt vh
let dd = abs(bb[1,$&nn] - bb[0,$&nm1])
let hold_moves = hold_moves + floor(mean(dd and mh)*length(dd)+0.5)
echo hold_moves = $&hold_moves
let ms = (t[1,$&nn] gt 1.5000e-08) and (t[1,$&nn] lt 2.4800e-08)
let start_moves = 0
let bb = v(xdut.q1) gt vh
let dd = abs(bb[1,$&nn] - bb[0,$&nm1])
let start_moves = start_moves + floor(mean(dd and ms)*length(dd)+0.5)
let bb = v(xdut.q2) gt vh
let dd = abs(bb[1,$&nn] - bb[0,$&nm1])
let start_moves = start_moves + floor(mean(dd and ms)*length(dd)+0.5)
let bb = v(xdut.q3) gt vh
let dd = abs(bb[1,$&nn] - bb[0,$&nm1])
let start_moves = start_moves + floor(mean(dd and ms)*length(dd)+0.5)
let bb = v(xdut.q4) gt vh
let dd = abs(bb[1,$&nn] - bb[0,$&nm1])
let start_moves = start_moves + floor(mean(dd and ms)*length(dd)+0.5)
echo start_moves = $&start_moves
meas tran f6c when v(t6)=$&vh fall=1 td=1.5000e-08
let tc1 = f6c + d6a + per/4
let tc2 = tc1 + 54*per
let edges_asked = floor((tc2-tc1)/per+0.5)
let m = (t[1,$&nn] gt tc1) and (t[1,$&nn] lt tc2)
let edge_err = 0
let bb = v(out) gt 0.2*2*vh
let dd = bb[1,$&nn] - bb[0,$&nm1]
let ru = (dd gt 0.5) and m
let fa = (dd lt -0.5) and m
let rises_20 = floor(mean(ru)*length(ru)+0.5)
let falls_20 = floor(mean(fa)*length(fa)+0.5)
let edge_err = edge_err + abs(rises_20-edges_asked) + abs(falls_20-edges_asked)
let bb = v(out) gt 0.5*2*vh
let dd = bb[1,$&nn] - bb[0,$&nm1]
let ru = (dd gt 0.5) and m
let fa = (dd lt -0.5) and m
let rises_50 = floor(mean(ru)*length(ru)+0.5)
let falls_50 = floor(mean(fa)*length(fa)+0.5)
let edge_err = edge_err + abs(rises_50-edges_asked) + abs(falls_50-edges_asked)
let bb = v(out) gt 0.8*2*vh
let dd = bb[1,$&nn] - bb[0,$&nm1]
let ru = (dd gt 0.5) and m
let fa = (dd lt -0.5) and m
let rises_80 = floor(mean(ru)*length(ru)+0.5)
let falls_80 = floor(mean(fa)*length(fa)+0.5)
let edge_err = edge_err + abs(rises_80-edges_asked) + abs(falls_80-edges_asked)
echo edges_asked = $&edges_asked
echo out_rises = $&rises_50
echo out_falls = $&falls_50
echo edge_count_errors = $&edge_err
meas tran iidle avg i(vdut) from=1.5500e-07 to=1.5750e-07
let idle_ua = -iidle*1e6
echo idle_ua = $&idle_ua
meas tran istb avg i(vdut) from=1.7550e-07 to=1.7950e-07
let standby_low_na = -istb*1e9
echo standby_low_na = $&standby_low_na
.endc
.end
