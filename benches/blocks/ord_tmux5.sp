ord_tmux5 block deck, 400 MHz: taps from the real line (stage about 240 ps at tt), SEL stepping at awkward times; windows, delays, edge counts, standby with the taps stopped low
* Taps from the real line's cells: REF (60 ps edges, a set number of pulses, then stopped) ->
* sky130_fd_sc_hd__clkinv_2 -> ord_ibuf -> T4 -> six ord_dcell -> T5..T10 (one stage before T6, so that T6 has a
* stage's edge), a dummy ord_dcell on T10 and 1 fF of wire on each tap, as in ord_line; VN, VP from ord_vcvt at
* VC through 2 kohm.
* SEL: one PWL per bit (80 ps edges) through sky130_fd_sc_hd__clkbuf_1, as the logic's flops would drive it,
* stepping 6-7-8-9-10 and back, 2 or 3 cycles apart; each step's old bit falls and the new one rises up to 50 ps
* apart either way (none set, or two set, for a moment), at times placed at tt well before, at and just after
* the instant where the cell's sampling latch shuts (a both-low window's end); other corners shift the taps
* against these fixed times.
* The cell starts from the state code in .ic with SEL on T6 and must be on T6 by the first check.
* OUT is loaded by ord_obuf (its real next stage), enabled. The cell has its own supply VDDM.
* Each step's search for its rails' crossings starts at its SEL change or just after the previous step's last
* rail, whichever is later (a switch may still be settling when the next SEL change comes).
* Printed: stage_ps; for each step a-b win_lo_a_b_ps (the switch: the first crossing of VDD/2 by a gate rail that
* the step moves, the state bit's two and the select pairs S, SB of the old and the new tap's gates, after the
* later of the two taps' fall) and win_hi_a_b_ps (the last such crossing before the earlier tap's rise), their minima and
* switches_out_of_window (must be 0); dly_t6_ps .. dly_t10_ps (tap to OUT, 50% rising, in the second cycle after
* the switch to the tap; T6 after the last step) and dly_spread_ps over all nine samples (T6 also before the
* first step); edges_asked (cycles between two checks on T6), out_rises, out_falls and edge_count_errors (OUT's
* rising and falling edges at 20%, 50% and 80% of VDD against edges_asked: must be 0; a runt, a missing or an
* extra edge shows); idle_ua (the cell's mean current over one cycle with no step) and the standby current.
* Here: 400 MHz, band B1 B0 = 01, VC = 0.9 V; REF stops low after 25 cycles (all taps low), and
* standby_low_na is the cell's mean current from 66 to 70 ns; idle_ua over the cycle after the last step.
.param per=2.5n
vdd vdd 0 {vdd}
vss vss 0 0
* the cell alone on VDDM, so that its current can be read
vdut vddm 0 {vdd}
vref refb 0 pulse({vdd} 0 201p 60p 60p 1190p 2500p 25)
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
vs6 ss6 0 pwl(0 {vdd} 9.868n {vdd} 9.948n 0 50.819n 0 50.899n {vdd})
xsb6 ss6 vss vss vdd vdd sel0 sky130_fd_sc_hd__clkbuf_1
vs7 ss7 0 pwl(0 0 9.918n 0 9.998n {vdd} 15.698n {vdd} 15.778n 0 45.678n 0 45.758n {vdd} 50.869n {vdd} 50.949n 0)
xsb7 ss7 vss vss vdd vdd sel1 sky130_fd_sc_hd__clkbuf_1
vs8 ss8 0 pwl(0 0 15.648n 0 15.728n {vdd} 21.547n {vdd} 21.627n 0 40.398n 0 40.477n {vdd} 45.678n {vdd} 45.758n 0)
xsb8 ss8 vss vss vdd vdd sel2 sky130_fd_sc_hd__clkbuf_1
vs9 ss9 0 pwl(0 0 21.547n 0 21.627n {vdd} 27.487n {vdd} 27.567n 0 33.647n 0 33.727n {vdd} 40.348n {vdd} 40.428n 0)
xsb9 ss9 vss vss vdd vdd sel3 sky130_fd_sc_hd__clkbuf_1
vs10 ss10 0 pwl(0 0 27.537n 0 27.617n {vdd} 33.697n {vdd} 33.777n 0)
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
* power-up: the state latches start at G2 G1 G0 = 111 (a code no tap owns: T8 with G2 set)
.ic v(xdut.g0)={vdd} v(xdut.g0b)=0 v(xdut.g1)={vdd} v(xdut.g1b)=0 v(xdut.g2)={vdd} v(xdut.g2b)=0
.control
set num_threads=1
tran 25p 70n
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
* step 1: tap 6 to 7 (bit 0), old SEL falls at 9.868 ns, new rises +50 ps later
let tsel = 9.868e-9
let tsel = max(tsel, tlast)
meas tran ga1 when v(xdut.g0)=$&vh cross=1 td=$&tsel
meas tran gb1 when v(xdut.g0b)=$&vh cross=1 td=$&tsel
meas tran gc1 when v(xdut.s6)=$&vh cross=1 td=$&tsel
meas tran gd1 when v(xdut.s6b)=$&vh cross=1 td=$&tsel
meas tran ge1 when v(xdut.s7)=$&vh cross=1 td=$&tsel
meas tran gf1 when v(xdut.s7b)=$&vh cross=1 td=$&tsel
let ts1 = min(min(min(ga1,gb1),min(gc1,gd1)),min(ge1,gf1))
let ts2 = max(max(max(ga1,gb1),max(gc1,gd1)),max(ge1,gf1))
let tlast = ts2 + 1e-12
let tx = ts1 - per
meas tran tf1 when v(t7)=$&vh fall=1 td=$&tx
meas tran tr1 when v(t6)=$&vh rise=1 td=$&ts2
let tf = tf1
let tr = tr1
let win_lo_6_7_ps = (ts1-tf)*1e12
let win_hi_6_7_ps = (tr-ts2)*1e12
echo win_lo_6_7_ps = $&win_lo_6_7_ps
echo win_hi_6_7_ps = $&win_hi_6_7_ps
let lo_min = min(lo_min, ts1-tf)
let hi_min = min(hi_min, tr-ts2)
if tr-tf > per/2
let outwin = outwin + 1
end
let tq = ts2 + per
meas tran dr1 trig v(t7) val=$&vh rise=1 td=$&tq targ v(out) val=$&vh rise=1 td=$&tq
let dr = dr1
let dly_6_7_ps = dr*1e12
let dmax = max(dmax, dr)
let dmin = min(dmin, dr)
* step 2: tap 7 to 8 (bit 1), old SEL falls at 15.698 ns, new rises -50 ps later
let tsel = 15.698e-9
let tsel = max(tsel, tlast)
meas tran ga2 when v(xdut.g1)=$&vh cross=1 td=$&tsel
meas tran gb2 when v(xdut.g1b)=$&vh cross=1 td=$&tsel
meas tran gc2 when v(xdut.s7)=$&vh cross=1 td=$&tsel
meas tran gd2 when v(xdut.s7b)=$&vh cross=1 td=$&tsel
meas tran ge2 when v(xdut.s8)=$&vh cross=1 td=$&tsel
meas tran gf2 when v(xdut.s8b)=$&vh cross=1 td=$&tsel
let ts1 = min(min(min(ga2,gb2),min(gc2,gd2)),min(ge2,gf2))
let ts2 = max(max(max(ga2,gb2),max(gc2,gd2)),max(ge2,gf2))
let tlast = ts2 + 1e-12
let tx = ts1 - per
meas tran tf2 when v(t8)=$&vh fall=1 td=$&tx
meas tran tr2 when v(t7)=$&vh rise=1 td=$&ts2
let tf = tf2
let tr = tr2
let win_lo_7_8_ps = (ts1-tf)*1e12
let win_hi_7_8_ps = (tr-ts2)*1e12
echo win_lo_7_8_ps = $&win_lo_7_8_ps
echo win_hi_7_8_ps = $&win_hi_7_8_ps
let lo_min = min(lo_min, ts1-tf)
let hi_min = min(hi_min, tr-ts2)
if tr-tf > per/2
let outwin = outwin + 1
end
let tq = ts2 + per
meas tran dr2 trig v(t8) val=$&vh rise=1 td=$&tq targ v(out) val=$&vh rise=1 td=$&tq
let dr = dr2
let dly_7_8_ps = dr*1e12
let dmax = max(dmax, dr)
let dmin = min(dmin, dr)
* step 3: tap 8 to 9 (bit 0), old SEL falls at 21.547 ns, new rises +0 ps later
let tsel = 21.547e-9
let tsel = max(tsel, tlast)
meas tran ga3 when v(xdut.g0)=$&vh cross=1 td=$&tsel
meas tran gb3 when v(xdut.g0b)=$&vh cross=1 td=$&tsel
meas tran gc3 when v(xdut.s8)=$&vh cross=1 td=$&tsel
meas tran gd3 when v(xdut.s8b)=$&vh cross=1 td=$&tsel
meas tran ge3 when v(xdut.s9)=$&vh cross=1 td=$&tsel
meas tran gf3 when v(xdut.s9b)=$&vh cross=1 td=$&tsel
let ts1 = min(min(min(ga3,gb3),min(gc3,gd3)),min(ge3,gf3))
let ts2 = max(max(max(ga3,gb3),max(gc3,gd3)),max(ge3,gf3))
let tlast = ts2 + 1e-12
let tx = ts1 - per
meas tran tf3 when v(t9)=$&vh fall=1 td=$&tx
meas tran tr3 when v(t8)=$&vh rise=1 td=$&ts2
let tf = tf3
let tr = tr3
let win_lo_8_9_ps = (ts1-tf)*1e12
let win_hi_8_9_ps = (tr-ts2)*1e12
echo win_lo_8_9_ps = $&win_lo_8_9_ps
echo win_hi_8_9_ps = $&win_hi_8_9_ps
let lo_min = min(lo_min, ts1-tf)
let hi_min = min(hi_min, tr-ts2)
if tr-tf > per/2
let outwin = outwin + 1
end
let tq = ts2 + per
meas tran dr3 trig v(t9) val=$&vh rise=1 td=$&tq targ v(out) val=$&vh rise=1 td=$&tq
let dr = dr3
let dly_8_9_ps = dr*1e12
let dmax = max(dmax, dr)
let dmin = min(dmin, dr)
* step 4: tap 9 to 10 (bit 2), old SEL falls at 27.487 ns, new rises +50 ps later
let tsel = 27.487e-9
let tsel = max(tsel, tlast)
meas tran ga4 when v(xdut.g2)=$&vh cross=1 td=$&tsel
meas tran gb4 when v(xdut.g2b)=$&vh cross=1 td=$&tsel
meas tran gc4 when v(xdut.s9)=$&vh cross=1 td=$&tsel
meas tran gd4 when v(xdut.s9b)=$&vh cross=1 td=$&tsel
meas tran ge4 when v(xdut.s10)=$&vh cross=1 td=$&tsel
meas tran gf4 when v(xdut.s10b)=$&vh cross=1 td=$&tsel
let ts1 = min(min(min(ga4,gb4),min(gc4,gd4)),min(ge4,gf4))
let ts2 = max(max(max(ga4,gb4),max(gc4,gd4)),max(ge4,gf4))
let tlast = ts2 + 1e-12
let tx = ts1 - per
meas tran tf4 when v(t10)=$&vh fall=1 td=$&tx
meas tran tr4 when v(t9)=$&vh rise=1 td=$&ts2
let tf = tf4
let tr = tr4
let win_lo_9_10_ps = (ts1-tf)*1e12
let win_hi_9_10_ps = (tr-ts2)*1e12
echo win_lo_9_10_ps = $&win_lo_9_10_ps
echo win_hi_9_10_ps = $&win_hi_9_10_ps
let lo_min = min(lo_min, ts1-tf)
let hi_min = min(hi_min, tr-ts2)
if tr-tf > per/2
let outwin = outwin + 1
end
let tq = ts2 + per
meas tran dr4 trig v(t10) val=$&vh rise=1 td=$&tq targ v(out) val=$&vh rise=1 td=$&tq
let dr = dr4
let dly_9_10_ps = dr*1e12
let dmax = max(dmax, dr)
let dmin = min(dmin, dr)
* step 5: tap 10 to 9 (bit 2), old SEL falls at 33.697 ns, new rises -50 ps later
let tsel = 33.697e-9
let tsel = max(tsel, tlast)
meas tran ga5 when v(xdut.g2)=$&vh cross=1 td=$&tsel
meas tran gb5 when v(xdut.g2b)=$&vh cross=1 td=$&tsel
meas tran gc5 when v(xdut.s10)=$&vh cross=1 td=$&tsel
meas tran gd5 when v(xdut.s10b)=$&vh cross=1 td=$&tsel
meas tran ge5 when v(xdut.s9)=$&vh cross=1 td=$&tsel
meas tran gf5 when v(xdut.s9b)=$&vh cross=1 td=$&tsel
let ts1 = min(min(min(ga5,gb5),min(gc5,gd5)),min(ge5,gf5))
let ts2 = max(max(max(ga5,gb5),max(gc5,gd5)),max(ge5,gf5))
let tlast = ts2 + 1e-12
let tx = ts1 - per
meas tran tf5 when v(t10)=$&vh fall=1 td=$&tx
meas tran tr5 when v(t9)=$&vh rise=1 td=$&ts2
let tf = tf5
let tr = tr5
let win_lo_10_9_ps = (ts1-tf)*1e12
let win_hi_10_9_ps = (tr-ts2)*1e12
echo win_lo_10_9_ps = $&win_lo_10_9_ps
echo win_hi_10_9_ps = $&win_hi_10_9_ps
let lo_min = min(lo_min, ts1-tf)
let hi_min = min(hi_min, tr-ts2)
if tr-tf > per/2
let outwin = outwin + 1
end
let tq = ts2 + per
meas tran dr5 trig v(t9) val=$&vh rise=1 td=$&tq targ v(out) val=$&vh rise=1 td=$&tq
let dr = dr5
let dly_10_9_ps = dr*1e12
let dmax = max(dmax, dr)
let dmin = min(dmin, dr)
* step 6: tap 9 to 8 (bit 0), old SEL falls at 40.348 ns, new rises +50 ps later
let tsel = 40.348e-9
let tsel = max(tsel, tlast)
meas tran ga6 when v(xdut.g0)=$&vh cross=1 td=$&tsel
meas tran gb6 when v(xdut.g0b)=$&vh cross=1 td=$&tsel
meas tran gc6 when v(xdut.s9)=$&vh cross=1 td=$&tsel
meas tran gd6 when v(xdut.s9b)=$&vh cross=1 td=$&tsel
meas tran ge6 when v(xdut.s8)=$&vh cross=1 td=$&tsel
meas tran gf6 when v(xdut.s8b)=$&vh cross=1 td=$&tsel
let ts1 = min(min(min(ga6,gb6),min(gc6,gd6)),min(ge6,gf6))
let ts2 = max(max(max(ga6,gb6),max(gc6,gd6)),max(ge6,gf6))
let tlast = ts2 + 1e-12
let tx = ts1 - per
meas tran tf6 when v(t9)=$&vh fall=1 td=$&tx
meas tran tr6 when v(t8)=$&vh rise=1 td=$&ts2
let tf = tf6
let tr = tr6
let win_lo_9_8_ps = (ts1-tf)*1e12
let win_hi_9_8_ps = (tr-ts2)*1e12
echo win_lo_9_8_ps = $&win_lo_9_8_ps
echo win_hi_9_8_ps = $&win_hi_9_8_ps
let lo_min = min(lo_min, ts1-tf)
let hi_min = min(hi_min, tr-ts2)
if tr-tf > per/2
let outwin = outwin + 1
end
let tq = ts2 + per
meas tran dr6 trig v(t8) val=$&vh rise=1 td=$&tq targ v(out) val=$&vh rise=1 td=$&tq
let dr = dr6
let dly_9_8_ps = dr*1e12
let dmax = max(dmax, dr)
let dmin = min(dmin, dr)
* step 7: tap 8 to 7 (bit 1), old SEL falls at 45.678 ns, new rises +0 ps later
let tsel = 45.678e-9
let tsel = max(tsel, tlast)
meas tran ga7 when v(xdut.g1)=$&vh cross=1 td=$&tsel
meas tran gb7 when v(xdut.g1b)=$&vh cross=1 td=$&tsel
meas tran gc7 when v(xdut.s8)=$&vh cross=1 td=$&tsel
meas tran gd7 when v(xdut.s8b)=$&vh cross=1 td=$&tsel
meas tran ge7 when v(xdut.s7)=$&vh cross=1 td=$&tsel
meas tran gf7 when v(xdut.s7b)=$&vh cross=1 td=$&tsel
let ts1 = min(min(min(ga7,gb7),min(gc7,gd7)),min(ge7,gf7))
let ts2 = max(max(max(ga7,gb7),max(gc7,gd7)),max(ge7,gf7))
let tlast = ts2 + 1e-12
let tx = ts1 - per
meas tran tf7 when v(t8)=$&vh fall=1 td=$&tx
meas tran tr7 when v(t7)=$&vh rise=1 td=$&ts2
let tf = tf7
let tr = tr7
let win_lo_8_7_ps = (ts1-tf)*1e12
let win_hi_8_7_ps = (tr-ts2)*1e12
echo win_lo_8_7_ps = $&win_lo_8_7_ps
echo win_hi_8_7_ps = $&win_hi_8_7_ps
let lo_min = min(lo_min, ts1-tf)
let hi_min = min(hi_min, tr-ts2)
if tr-tf > per/2
let outwin = outwin + 1
end
let tq = ts2 + per
meas tran dr7 trig v(t7) val=$&vh rise=1 td=$&tq targ v(out) val=$&vh rise=1 td=$&tq
let dr = dr7
let dly_8_7_ps = dr*1e12
let dmax = max(dmax, dr)
let dmin = min(dmin, dr)
* step 8: tap 7 to 6 (bit 0), old SEL falls at 50.869 ns, new rises -50 ps later
let tsel = 50.869e-9
let tsel = max(tsel, tlast)
meas tran ga8 when v(xdut.g0)=$&vh cross=1 td=$&tsel
meas tran gb8 when v(xdut.g0b)=$&vh cross=1 td=$&tsel
meas tran gc8 when v(xdut.s7)=$&vh cross=1 td=$&tsel
meas tran gd8 when v(xdut.s7b)=$&vh cross=1 td=$&tsel
meas tran ge8 when v(xdut.s6)=$&vh cross=1 td=$&tsel
meas tran gf8 when v(xdut.s6b)=$&vh cross=1 td=$&tsel
let ts1 = min(min(min(ga8,gb8),min(gc8,gd8)),min(ge8,gf8))
let ts2 = max(max(max(ga8,gb8),max(gc8,gd8)),max(ge8,gf8))
let tlast = ts2 + 1e-12
let tx = ts1 - per
meas tran tf8 when v(t7)=$&vh fall=1 td=$&tx
meas tran tr8 when v(t6)=$&vh rise=1 td=$&ts2
let tf = tf8
let tr = tr8
let win_lo_7_6_ps = (ts1-tf)*1e12
let win_hi_7_6_ps = (tr-ts2)*1e12
echo win_lo_7_6_ps = $&win_lo_7_6_ps
echo win_hi_7_6_ps = $&win_hi_7_6_ps
let lo_min = min(lo_min, ts1-tf)
let hi_min = min(hi_min, tr-ts2)
if tr-tf > per/2
let outwin = outwin + 1
end
let tq = ts2 + per
meas tran dr8 trig v(t6) val=$&vh rise=1 td=$&tq targ v(out) val=$&vh rise=1 td=$&tq
let dr = dr8
let dly_7_6_ps = dr*1e12
let dmax = max(dmax, dr)
let dmin = min(dmin, dr)
let win_lo_min_ps = lo_min*1e12
let win_hi_min_ps = hi_min*1e12
echo win_lo_min_ps = $&win_lo_min_ps
echo win_hi_min_ps = $&win_hi_min_ps
echo switches_out_of_window = $&outwin
let tq = 9.398e-9
meas tran d6a trig v(t6) val=$&vh rise=1 td=$&tq targ v(out) val=$&vh rise=1 td=$&tq
let dmax = max(dmax, d6a)
let dmin = min(dmin, d6a)
echo dly_t6_ps = $&dly_7_6_ps
echo dly_t7_ps = $&dly_6_7_ps
echo dly_t8_ps = $&dly_7_8_ps
echo dly_t9_ps = $&dly_8_9_ps
echo dly_t10_ps = $&dly_9_10_ps
let dly_spread_ps = (dmax-dmin)*1e12
echo dly_spread_ps = $&dly_spread_ps
meas tran f6c when v(t6)=$&vh fall=4
let tc1 = f6c + d6a + per/4
let tc2 = tc1 + 19*per
let edges_asked = floor((tc2-tc1)/per+0.5)
let t = time
let nn = length(t) - 1
let nm1 = nn - 1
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
meas tran iidle avg i(vdut) from=55.900n to=58.400n
let idle_ua = -iidle*1e6
echo idle_ua = $&idle_ua
meas tran istb avg i(vdut) from=66.000n to=70.000n
let standby_low_na = -istb*1e9
echo standby_low_na = $&standby_low_na
.endc
.end
