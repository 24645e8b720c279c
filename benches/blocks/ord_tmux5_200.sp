ord_tmux5 block deck, 200 MHz: taps from the real line (stage about 470 ps at tt), SEL stepping at awkward times; enables against their windows, delays, pulses, edge counts, standby with the taps stopped high
* Bench blk_ord_tmux5_200: `signoff sim signoff/ordith.toml blk_ord_tmux5_200 --corner ss` (tt, ff likewise).
* Taps from the real line's cells: REF (60 ps edges, a set number of pulses, then stopped) ->
* sky130_fd_sc_hd__clkinv_2 -> ord_ibuf -> T4 -> six ord_dcell -> T5..T10 (one stage before T6, so that T6 has a
* stage's edge), a dummy ord_dcell on T10 and 1 fF of wire on each tap, as in ord_line; VN, VP from ord_vcvt at
* VC through 2 kohm.
* SEL: one PWL per bit (80 ps edges) through sky130_fd_sc_hd__clkbuf_1, as the logic's flops would drive it,
* stepping 6-7-8-9-10 and back, four cycles apart. Each step's old bit falls and its new one rises 50 ps apart
* either way (none set for a moment: "gap"; two set: "overlap") or together, placed (from runs of this deck's
* circuit at each corner) so that the cell's master input changes (D) are centred on the master's closing
* (T8's fall) at tt, ss or ff, at its opening (T10's rise) at tt, or while the master is shut; at the other
* corners the same times land elsewhere in the cycle. Each step prints where its SEL pins changed against the
* master's nearest closing (sel_close_a_b_ps, the mean of the two pins' 50% crossings minus MCK's fall).
* The cell starts (.ic) from a power-up state of its latches that is not one-hot, with SEL on T6, and must be on
* T6 by the first check.
* OUT is loaded by ord_obuf (its real next stage), enabled. The cell has its own supply VDDM.
* Printed: stage_ps; for each step a-b: cycles_a_b (whole periods from the SEL change to the last enable edge),
* en_off_a_b_lo_ps / en_on_a_b_lo_ps (the first of ENa's and ENBa's crossings of VDD/2, or of ENb's and ENBb's, after
* its own window W3 rose: must be positive), en_off_a_b_hi_ps / en_on_a_b_hi_ps (the window's fall after the last of
* the two crossings: the margin before the window's end) and en_off_a_b_tap_ps / en_on_a_b_tap_ps (the slice's own
* tap's rise after the last crossing: the margin before the deadline tap), their least over all steps
* win_lo_min_ps, win_hi_min_ps, win_tap_min_ps, and switches_out_of_window (each step counts one for each of its
* three checks that fails: must be 0); en_code_errors (at a check before each step and at the end, the enables
* against the one-hot code of the tap asked: must be 0); poweron_en_onehot_ns and poweron_cycles (the last enable
* edge before the first check, and in tap periods after T6's first fall); m_hi_least_v and m_lo_most_v (the least
* of M's highs and the greatest of its lows over the cycles that the delays are read in); dly_t6_ps .. dly_t10_ps
* (tap to OUT, 50% rising, in the second cycle after the switch to the tap; T6 after the last step) and
* dly_spread_ps over all nine samples (T6 also before the first step); out_hi_min_ps, out_lo_min_ps (OUT's
* narrowest high and low pulse at VDD/2 from the first check to the last, steps included), out_hi_settled_ps,
* out_lo_settled_ps and tap_hi_ps (OUT's and T6's high time in a cycle with no step), dly_t6_fall_ps (T6's fall
* to OUT's fall there); edges_asked, out_rises, out_falls and edge_count_errors (OUT's rising and falling edges at
* 20%, 50% and 80% of VDD between two instants a quarter period after an OUT rise on T6, against edges_asked:
* must be 0; a runt, a missing or an extra edge shows); idle_ua (the cell's mean current over one cycle with no
* step) and the standby current.
* Here: 200 MHz, band B1 B0 = 11, VC = 0.85 V; REF stops high after 37 cycles (all taps high: every window shut,
* the master open), and standby_high_na is the cell's mean current from 195 to 205 ns.
vdd vdd 0 {vdd}
vss vss 0 0
* the cell alone on VDDM, so that its current can be read
vdut vddm 0 {vdd}
vref refb 0 pulse(0 {vdd} 201p 60p 60p 2440p 5000p 37)
xrb refb vss vss vdd vdd ref sky130_fd_sc_hd__clkinv_2
xib ref vdd t4 vdd vss ord_ibuf
cw_t4 t4 0 1f
vc vcs 0 0.85
rc vcs vc 2k
* VBN for the converters' keep-alive floor and the pumps' follower tails, from an ord_bias as in the IP
xbias_vbn_on vdd vbn_on vbp_on vdd vss ord_bias
xvc vc vdd vbn_on vn vp vdd vss ord_vcvt
cw_vn vn 0 9f
cw_vp vp 0 9f
xd5 t4 t5 vn vp vdd vdd vdd vss vdd vss ord_dcell
cw_t5 t5 0 1f
xd6 t5 t6 vn vp vdd vdd vdd vss vdd vss ord_dcell
cw_t6 t6 0 1f
xd7 t6 t7 vn vp vdd vdd vdd vss vdd vss ord_dcell
cw_t7 t7 0 1f
xd8 t7 t8 vn vp vdd vdd vdd vss vdd vss ord_dcell
cw_t8 t8 0 1f
xd9 t8 t9 vn vp vdd vdd vdd vss vdd vss ord_dcell
cw_t9 t9 0 1f
xd10 t9 t10 vn vp vdd vdd vdd vss vdd vss ord_dcell
cw_t10 t10 0 1f
xd11 t10 t11 vn vp vdd vdd vdd vss vdd vss ord_dcell
xob out vdd tree vdd vss ord_obuf
* ord_obuf's load: the route to the tree's root (a pi of 20 fF, 40 ohm, 20 fF, as ord_obuf's own deck has it)
* and the root buffer, a sky130_fd_sc_hd__clkbuf_16 on the tree's supply VDDT.
vddt vddt 0 {vdd}
cw_w1a tree 0 20f
rw_w1 tree w1 40
cw_w1b w1 0 20f
xroot w1 vss vss vddt vddt fb sky130_fd_sc_hd__clkbuf_16
vs6 ss6 0 pwl(0 {vdd} 16.991n {vdd} 17.071n 0 155.437n 0 155.517n {vdd})
xsb6 ss6 vss vss vdd vdd sel0 sky130_fd_sc_hd__clkbuf_1
vs7 ss7 0 pwl(0 0 17.041n 0 17.121n {vdd} 37.608n {vdd} 37.688n 0 138.336n 0 138.416n {vdd} 155.487n {vdd} 155.567n 0)
xsb7 ss7 vss vss vdd vdd sel1 sky130_fd_sc_hd__clkbuf_1
vs8 ss8 0 pwl(0 0 37.558n 0 37.638n {vdd} 56.557n {vdd} 56.637n 0 116.582n 0 116.662n {vdd} 138.336n {vdd} 138.416n 0)
xsb8 ss8 vss vss vdd vdd sel2 sky130_fd_sc_hd__clkbuf_1
vs9 ss9 0 pwl(0 0 56.557n 0 56.637n {vdd} 77.558n {vdd} 77.638n 0 96.991n 0 97.071n {vdd} 116.532n {vdd} 116.612n 0)
xsb9 ss9 vss vss vdd vdd sel3 sky130_fd_sc_hd__clkbuf_1
vs10 ss10 0 pwl(0 0 77.608n 0 77.688n {vdd} 97.041n {vdd} 97.121n 0)
xsb10 ss10 vss vss vdd vdd sel4 sky130_fd_sc_hd__clkbuf_1
xdut t6 t7 t8 t9 t10 sel0 sel1 sel2 sel3 sel4 out vddm vss ord_tmux5
* power-up: EN6..EN10 all off and the master MS6..MS10 (its pairs QB, Q) all clear, SEL on T6
.ic v(xdut.en6)=0 v(xdut.enb6)={vdd} v(xdut.en7)=0 v(xdut.enb7)={vdd} v(xdut.en8)=0 v(xdut.enb8)={vdd} v(xdut.en9)=0 v(xdut.enb9)={vdd} v(xdut.en10)=0 v(xdut.enb10)={vdd} v(xdut.qb6)={vdd} v(xdut.q6)=0 v(xdut.qb7)={vdd} v(xdut.q7)=0 v(xdut.qb8)={vdd} v(xdut.q8)=0 v(xdut.qb9)={vdd} v(xdut.q9)=0 v(xdut.qb10)={vdd} v(xdut.q10)=0
.control
set num_threads=1
tran 25p 205n
let vh = v(vdd)[0]/2
let per = 5e-9
meas tran a6 when v(t6)=$&vh rise=2
meas tran a10 when v(t10)=$&vh rise=2
let stage_ps = (a10-a6)/4*1e12
echo stage_ps = $&stage_ps
let tm0 = 172.000e-9
meas tran mf8 when v(t8)=$&vh fall=1 td=$&tm0
meas tran mcf when v(xdut.mck)=$&vh fall=1 td=$&mf8
meas tran mr6 when v(t6)=$&vh rise=1 td=$&mcf
meas tran mr10 when v(t10)=$&vh rise=1 td=$&mcf
meas tran mcr when v(xdut.mck)=$&vh rise=1 td=$&mr10
meas tran mw10 when v(xdut.w3_10)=$&vh fall=1 td=$&mcf
let master_shut_ps = (mcf-mf8)*1e12
let master_open_ps = (mcr-mr10)*1e12
let shut_to_t6_rise_ps = (mr6-mcf)*1e12
let w3_10_shut_to_open_ps = (mcr-mw10)*1e12
echo master_shut_ps = $&master_shut_ps
echo master_open_ps = $&master_open_ps
echo shut_to_t6_rise_ps = $&shut_to_t6_rise_ps
echo w3_10_shut_to_open_ps = $&w3_10_shut_to_open_ps
let lo_min = 1e6
let hi_min = 1e6
let tap_min = 1e6
let outwin = 0
let dmax = 0
let dmin = 1
let tlast = 0
let m_hi_least = 10
let m_lo_most = -10
let en_code_errors = 0
* step 1: tap 6 to 7, SEL0 falls at 16.991 ns, SEL1 rises at 17.041 ns (sources; none set for 50 ps, D changes centred on the master's closing at tt)
let tsel = 16.991e-9
let tsel = max(tsel, tlast)
meas tran sp1f when v(sel0)=$&vh fall=1 td=$&tsel
meas tran sp1r when v(sel1)=$&vh rise=1 td=$&tsel
let tpin = (sp1f + sp1r)/2
meas tran ck1 when v(xdut.mck)=$&vh fall=1 td=$&tpin
let tpb = tpin - per
meas tran ck1p when v(xdut.mck)=$&vh fall=1 td=$&tpb
let sel_close_6_7_ps = (tpin - ck1p)*1e12
if sel_close_6_7_ps > per*1e12/2
let sel_close_6_7_ps = (tpin - ck1)*1e12
end
echo sel_close_6_7_ps = $&sel_close_6_7_ps
meas tran ea1 when v(xdut.en6)=$&vh fall=1 td=$&tsel
meas tran eb1 when v(xdut.enb6)=$&vh rise=1 td=$&tsel
meas tran ec1 when v(xdut.en7)=$&vh rise=1 td=$&tsel
meas tran ed1 when v(xdut.enb7)=$&vh fall=1 td=$&tsel
let toff1 = min(ea1, eb1)
let toff2 = max(ea1, eb1)
let ton1 = min(ec1, ed1)
let ton2 = max(ec1, ed1)
let tlast = max(toff2, ton2) + 1e-12
let cyc_6_7 = floor((max(toff2, ton2) - tpin)/per)
echo cycles_6_7 = $&cyc_6_7
* the off slice's window: its rise before the change, its fall after, and the deadline tap's rise
let tx = toff1 - per/2
meas tran wa1 when v(xdut.w3_6)=$&vh rise=1 td=$&tx
meas tran wb1 when v(xdut.w3_6)=$&vh fall=1 td=$&wa1
meas tran ta1 when v(t6)=$&vh rise=1 td=$&wa1
let en_off_6_7_lo_ps = (toff1 - wa1)*1e12
let en_off_6_7_hi_ps = (wb1 - toff2)*1e12
let en_off_6_7_tap_ps = (ta1 - toff2)*1e12
echo en_off_6_7_lo_ps = $&en_off_6_7_lo_ps
echo en_off_6_7_hi_ps = $&en_off_6_7_hi_ps
echo en_off_6_7_tap_ps = $&en_off_6_7_tap_ps
let tx = ton1 - per/2
meas tran wc1 when v(xdut.w3_7)=$&vh rise=1 td=$&tx
meas tran wd1 when v(xdut.w3_7)=$&vh fall=1 td=$&wc1
meas tran tb1 when v(t7)=$&vh rise=1 td=$&wc1
let en_on_6_7_lo_ps = (ton1 - wc1)*1e12
let en_on_6_7_hi_ps = (wd1 - ton2)*1e12
let en_on_6_7_tap_ps = (tb1 - ton2)*1e12
echo en_on_6_7_lo_ps = $&en_on_6_7_lo_ps
echo en_on_6_7_hi_ps = $&en_on_6_7_hi_ps
echo en_on_6_7_tap_ps = $&en_on_6_7_tap_ps
let lo_min = min(lo_min, min(en_off_6_7_lo_ps, en_on_6_7_lo_ps))
let hi_min = min(hi_min, min(en_off_6_7_hi_ps, en_on_6_7_hi_ps))
let tap_min = min(tap_min, min(en_off_6_7_tap_ps, en_on_6_7_tap_ps))
if min(en_off_6_7_lo_ps, en_on_6_7_lo_ps) < 0
let outwin = outwin + 1
end
if min(en_off_6_7_tap_ps, en_on_6_7_tap_ps) < 0
let outwin = outwin + 1
end
if min(en_off_6_7_hi_ps, en_on_6_7_hi_ps) < 0
let outwin = outwin + 1
end
* tap to OUT in the second cycle after the switch, and M's swing over that cycle
let tq = tlast + per
meas tran dr1 trig v(t7) val=$&vh rise=1 td=$&tq targ v(out) val=$&vh rise=1 td=$&tq
meas tran mq1 when v(t7)=$&vh rise=1 td=$&tq
let tq2 = mq1 + per
meas tran mhi1 max v(xdut.m) from=$&mq1 to=$&tq2
meas tran mlo1 min v(xdut.m) from=$&mq1 to=$&tq2
let m_hi_least = min(m_hi_least, mhi1)
let m_lo_most = max(m_lo_most, mlo1)
let dly_6_7_ps = dr1*1e12
let dmax = max(dmax, dr1)
let dmin = min(dmin, dr1)
* step 2: tap 7 to 8, SEL1 falls at 37.608 ns, SEL2 rises at 37.558 ns (sources; two set for 50 ps, D changes centred on the master's closing at ss)
let tsel = 37.558e-9
let tsel = max(tsel, tlast)
meas tran sp2f when v(sel1)=$&vh fall=1 td=$&tsel
meas tran sp2r when v(sel2)=$&vh rise=1 td=$&tsel
let tpin = (sp2f + sp2r)/2
meas tran ck2 when v(xdut.mck)=$&vh fall=1 td=$&tpin
let tpb = tpin - per
meas tran ck2p when v(xdut.mck)=$&vh fall=1 td=$&tpb
let sel_close_7_8_ps = (tpin - ck2p)*1e12
if sel_close_7_8_ps > per*1e12/2
let sel_close_7_8_ps = (tpin - ck2)*1e12
end
echo sel_close_7_8_ps = $&sel_close_7_8_ps
meas tran ea2 when v(xdut.en7)=$&vh fall=1 td=$&tsel
meas tran eb2 when v(xdut.enb7)=$&vh rise=1 td=$&tsel
meas tran ec2 when v(xdut.en8)=$&vh rise=1 td=$&tsel
meas tran ed2 when v(xdut.enb8)=$&vh fall=1 td=$&tsel
let toff1 = min(ea2, eb2)
let toff2 = max(ea2, eb2)
let ton1 = min(ec2, ed2)
let ton2 = max(ec2, ed2)
let tlast = max(toff2, ton2) + 1e-12
let cyc_7_8 = floor((max(toff2, ton2) - tpin)/per)
echo cycles_7_8 = $&cyc_7_8
* the off slice's window: its rise before the change, its fall after, and the deadline tap's rise
let tx = toff1 - per/2
meas tran wa2 when v(xdut.w3_7)=$&vh rise=1 td=$&tx
meas tran wb2 when v(xdut.w3_7)=$&vh fall=1 td=$&wa2
meas tran ta2 when v(t7)=$&vh rise=1 td=$&wa2
let en_off_7_8_lo_ps = (toff1 - wa2)*1e12
let en_off_7_8_hi_ps = (wb2 - toff2)*1e12
let en_off_7_8_tap_ps = (ta2 - toff2)*1e12
echo en_off_7_8_lo_ps = $&en_off_7_8_lo_ps
echo en_off_7_8_hi_ps = $&en_off_7_8_hi_ps
echo en_off_7_8_tap_ps = $&en_off_7_8_tap_ps
let tx = ton1 - per/2
meas tran wc2 when v(xdut.w3_8)=$&vh rise=1 td=$&tx
meas tran wd2 when v(xdut.w3_8)=$&vh fall=1 td=$&wc2
meas tran tb2 when v(t8)=$&vh rise=1 td=$&wc2
let en_on_7_8_lo_ps = (ton1 - wc2)*1e12
let en_on_7_8_hi_ps = (wd2 - ton2)*1e12
let en_on_7_8_tap_ps = (tb2 - ton2)*1e12
echo en_on_7_8_lo_ps = $&en_on_7_8_lo_ps
echo en_on_7_8_hi_ps = $&en_on_7_8_hi_ps
echo en_on_7_8_tap_ps = $&en_on_7_8_tap_ps
let lo_min = min(lo_min, min(en_off_7_8_lo_ps, en_on_7_8_lo_ps))
let hi_min = min(hi_min, min(en_off_7_8_hi_ps, en_on_7_8_hi_ps))
let tap_min = min(tap_min, min(en_off_7_8_tap_ps, en_on_7_8_tap_ps))
if min(en_off_7_8_lo_ps, en_on_7_8_lo_ps) < 0
let outwin = outwin + 1
end
if min(en_off_7_8_tap_ps, en_on_7_8_tap_ps) < 0
let outwin = outwin + 1
end
if min(en_off_7_8_hi_ps, en_on_7_8_hi_ps) < 0
let outwin = outwin + 1
end
* tap to OUT in the second cycle after the switch, and M's swing over that cycle
let tq = tlast + per
meas tran dr2 trig v(t8) val=$&vh rise=1 td=$&tq targ v(out) val=$&vh rise=1 td=$&tq
meas tran mq2 when v(t8)=$&vh rise=1 td=$&tq
let tq2 = mq2 + per
meas tran mhi2 max v(xdut.m) from=$&mq2 to=$&tq2
meas tran mlo2 min v(xdut.m) from=$&mq2 to=$&tq2
let m_hi_least = min(m_hi_least, mhi2)
let m_lo_most = max(m_lo_most, mlo2)
let dly_7_8_ps = dr2*1e12
let dmax = max(dmax, dr2)
let dmin = min(dmin, dr2)
* step 3: tap 8 to 9, SEL2 falls at 56.557 ns, SEL3 rises at 56.557 ns (sources; old and new together, D changes centred on the master's closing at ff)
let tsel = 56.557e-9
let tsel = max(tsel, tlast)
meas tran sp3f when v(sel2)=$&vh fall=1 td=$&tsel
meas tran sp3r when v(sel3)=$&vh rise=1 td=$&tsel
let tpin = (sp3f + sp3r)/2
meas tran ck3 when v(xdut.mck)=$&vh fall=1 td=$&tpin
let tpb = tpin - per
meas tran ck3p when v(xdut.mck)=$&vh fall=1 td=$&tpb
let sel_close_8_9_ps = (tpin - ck3p)*1e12
if sel_close_8_9_ps > per*1e12/2
let sel_close_8_9_ps = (tpin - ck3)*1e12
end
echo sel_close_8_9_ps = $&sel_close_8_9_ps
meas tran ea3 when v(xdut.en8)=$&vh fall=1 td=$&tsel
meas tran eb3 when v(xdut.enb8)=$&vh rise=1 td=$&tsel
meas tran ec3 when v(xdut.en9)=$&vh rise=1 td=$&tsel
meas tran ed3 when v(xdut.enb9)=$&vh fall=1 td=$&tsel
let toff1 = min(ea3, eb3)
let toff2 = max(ea3, eb3)
let ton1 = min(ec3, ed3)
let ton2 = max(ec3, ed3)
let tlast = max(toff2, ton2) + 1e-12
let cyc_8_9 = floor((max(toff2, ton2) - tpin)/per)
echo cycles_8_9 = $&cyc_8_9
* the off slice's window: its rise before the change, its fall after, and the deadline tap's rise
let tx = toff1 - per/2
meas tran wa3 when v(xdut.w3_8)=$&vh rise=1 td=$&tx
meas tran wb3 when v(xdut.w3_8)=$&vh fall=1 td=$&wa3
meas tran ta3 when v(t8)=$&vh rise=1 td=$&wa3
let en_off_8_9_lo_ps = (toff1 - wa3)*1e12
let en_off_8_9_hi_ps = (wb3 - toff2)*1e12
let en_off_8_9_tap_ps = (ta3 - toff2)*1e12
echo en_off_8_9_lo_ps = $&en_off_8_9_lo_ps
echo en_off_8_9_hi_ps = $&en_off_8_9_hi_ps
echo en_off_8_9_tap_ps = $&en_off_8_9_tap_ps
let tx = ton1 - per/2
meas tran wc3 when v(xdut.w3_9)=$&vh rise=1 td=$&tx
meas tran wd3 when v(xdut.w3_9)=$&vh fall=1 td=$&wc3
meas tran tb3 when v(t9)=$&vh rise=1 td=$&wc3
let en_on_8_9_lo_ps = (ton1 - wc3)*1e12
let en_on_8_9_hi_ps = (wd3 - ton2)*1e12
let en_on_8_9_tap_ps = (tb3 - ton2)*1e12
echo en_on_8_9_lo_ps = $&en_on_8_9_lo_ps
echo en_on_8_9_hi_ps = $&en_on_8_9_hi_ps
echo en_on_8_9_tap_ps = $&en_on_8_9_tap_ps
let lo_min = min(lo_min, min(en_off_8_9_lo_ps, en_on_8_9_lo_ps))
let hi_min = min(hi_min, min(en_off_8_9_hi_ps, en_on_8_9_hi_ps))
let tap_min = min(tap_min, min(en_off_8_9_tap_ps, en_on_8_9_tap_ps))
if min(en_off_8_9_lo_ps, en_on_8_9_lo_ps) < 0
let outwin = outwin + 1
end
if min(en_off_8_9_tap_ps, en_on_8_9_tap_ps) < 0
let outwin = outwin + 1
end
if min(en_off_8_9_hi_ps, en_on_8_9_hi_ps) < 0
let outwin = outwin + 1
end
* tap to OUT in the second cycle after the switch, and M's swing over that cycle
let tq = tlast + per
meas tran dr3 trig v(t9) val=$&vh rise=1 td=$&tq targ v(out) val=$&vh rise=1 td=$&tq
meas tran mq3 when v(t9)=$&vh rise=1 td=$&tq
let tq2 = mq3 + per
meas tran mhi3 max v(xdut.m) from=$&mq3 to=$&tq2
meas tran mlo3 min v(xdut.m) from=$&mq3 to=$&tq2
let m_hi_least = min(m_hi_least, mhi3)
let m_lo_most = max(m_lo_most, mlo3)
let dly_8_9_ps = dr3*1e12
let dmax = max(dmax, dr3)
let dmin = min(dmin, dr3)
* step 4: tap 9 to 10, SEL3 falls at 77.558 ns, SEL4 rises at 77.608 ns (sources; none set for 50 ps, D changes centred on the master's closing at ss)
let tsel = 77.558e-9
let tsel = max(tsel, tlast)
meas tran sp4f when v(sel3)=$&vh fall=1 td=$&tsel
meas tran sp4r when v(sel4)=$&vh rise=1 td=$&tsel
let tpin = (sp4f + sp4r)/2
meas tran ck4 when v(xdut.mck)=$&vh fall=1 td=$&tpin
let tpb = tpin - per
meas tran ck4p when v(xdut.mck)=$&vh fall=1 td=$&tpb
let sel_close_9_10_ps = (tpin - ck4p)*1e12
if sel_close_9_10_ps > per*1e12/2
let sel_close_9_10_ps = (tpin - ck4)*1e12
end
echo sel_close_9_10_ps = $&sel_close_9_10_ps
meas tran ea4 when v(xdut.en9)=$&vh fall=1 td=$&tsel
meas tran eb4 when v(xdut.enb9)=$&vh rise=1 td=$&tsel
meas tran ec4 when v(xdut.en10)=$&vh rise=1 td=$&tsel
meas tran ed4 when v(xdut.enb10)=$&vh fall=1 td=$&tsel
let toff1 = min(ea4, eb4)
let toff2 = max(ea4, eb4)
let ton1 = min(ec4, ed4)
let ton2 = max(ec4, ed4)
let tlast = max(toff2, ton2) + 1e-12
let cyc_9_10 = floor((max(toff2, ton2) - tpin)/per)
echo cycles_9_10 = $&cyc_9_10
* the off slice's window: its rise before the change, its fall after, and the deadline tap's rise
let tx = toff1 - per/2
meas tran wa4 when v(xdut.w3_9)=$&vh rise=1 td=$&tx
meas tran wb4 when v(xdut.w3_9)=$&vh fall=1 td=$&wa4
meas tran ta4 when v(t9)=$&vh rise=1 td=$&wa4
let en_off_9_10_lo_ps = (toff1 - wa4)*1e12
let en_off_9_10_hi_ps = (wb4 - toff2)*1e12
let en_off_9_10_tap_ps = (ta4 - toff2)*1e12
echo en_off_9_10_lo_ps = $&en_off_9_10_lo_ps
echo en_off_9_10_hi_ps = $&en_off_9_10_hi_ps
echo en_off_9_10_tap_ps = $&en_off_9_10_tap_ps
let tx = ton1 - per/2
meas tran wc4 when v(xdut.w3_10)=$&vh rise=1 td=$&tx
meas tran wd4 when v(xdut.w3_10)=$&vh fall=1 td=$&wc4
meas tran tb4 when v(t10)=$&vh rise=1 td=$&wc4
let en_on_9_10_lo_ps = (ton1 - wc4)*1e12
let en_on_9_10_hi_ps = (wd4 - ton2)*1e12
let en_on_9_10_tap_ps = (tb4 - ton2)*1e12
echo en_on_9_10_lo_ps = $&en_on_9_10_lo_ps
echo en_on_9_10_hi_ps = $&en_on_9_10_hi_ps
echo en_on_9_10_tap_ps = $&en_on_9_10_tap_ps
let lo_min = min(lo_min, min(en_off_9_10_lo_ps, en_on_9_10_lo_ps))
let hi_min = min(hi_min, min(en_off_9_10_hi_ps, en_on_9_10_hi_ps))
let tap_min = min(tap_min, min(en_off_9_10_tap_ps, en_on_9_10_tap_ps))
if min(en_off_9_10_lo_ps, en_on_9_10_lo_ps) < 0
let outwin = outwin + 1
end
if min(en_off_9_10_tap_ps, en_on_9_10_tap_ps) < 0
let outwin = outwin + 1
end
if min(en_off_9_10_hi_ps, en_on_9_10_hi_ps) < 0
let outwin = outwin + 1
end
* tap to OUT in the second cycle after the switch, and M's swing over that cycle
let tq = tlast + per
meas tran dr4 trig v(t10) val=$&vh rise=1 td=$&tq targ v(out) val=$&vh rise=1 td=$&tq
meas tran mq4 when v(t10)=$&vh rise=1 td=$&tq
let tq2 = mq4 + per
meas tran mhi4 max v(xdut.m) from=$&mq4 to=$&tq2
meas tran mlo4 min v(xdut.m) from=$&mq4 to=$&tq2
let m_hi_least = min(m_hi_least, mhi4)
let m_lo_most = max(m_lo_most, mlo4)
let dly_9_10_ps = dr4*1e12
let dmax = max(dmax, dr4)
let dmin = min(dmin, dr4)
* step 5: tap 10 to 9, SEL4 falls at 97.041 ns, SEL3 rises at 96.991 ns (sources; two set for 50 ps, D changes centred on the master's closing at tt)
let tsel = 96.991e-9
let tsel = max(tsel, tlast)
meas tran sp5f when v(sel4)=$&vh fall=1 td=$&tsel
meas tran sp5r when v(sel3)=$&vh rise=1 td=$&tsel
let tpin = (sp5f + sp5r)/2
meas tran ck5 when v(xdut.mck)=$&vh fall=1 td=$&tpin
let tpb = tpin - per
meas tran ck5p when v(xdut.mck)=$&vh fall=1 td=$&tpb
let sel_close_10_9_ps = (tpin - ck5p)*1e12
if sel_close_10_9_ps > per*1e12/2
let sel_close_10_9_ps = (tpin - ck5)*1e12
end
echo sel_close_10_9_ps = $&sel_close_10_9_ps
meas tran ea5 when v(xdut.en10)=$&vh fall=1 td=$&tsel
meas tran eb5 when v(xdut.enb10)=$&vh rise=1 td=$&tsel
meas tran ec5 when v(xdut.en9)=$&vh rise=1 td=$&tsel
meas tran ed5 when v(xdut.enb9)=$&vh fall=1 td=$&tsel
let toff1 = min(ea5, eb5)
let toff2 = max(ea5, eb5)
let ton1 = min(ec5, ed5)
let ton2 = max(ec5, ed5)
let tlast = max(toff2, ton2) + 1e-12
let cyc_10_9 = floor((max(toff2, ton2) - tpin)/per)
echo cycles_10_9 = $&cyc_10_9
* the off slice's window: its rise before the change, its fall after, and the deadline tap's rise
let tx = toff1 - per/2
meas tran wa5 when v(xdut.w3_10)=$&vh rise=1 td=$&tx
meas tran wb5 when v(xdut.w3_10)=$&vh fall=1 td=$&wa5
meas tran ta5 when v(t10)=$&vh rise=1 td=$&wa5
let en_off_10_9_lo_ps = (toff1 - wa5)*1e12
let en_off_10_9_hi_ps = (wb5 - toff2)*1e12
let en_off_10_9_tap_ps = (ta5 - toff2)*1e12
echo en_off_10_9_lo_ps = $&en_off_10_9_lo_ps
echo en_off_10_9_hi_ps = $&en_off_10_9_hi_ps
echo en_off_10_9_tap_ps = $&en_off_10_9_tap_ps
let tx = ton1 - per/2
meas tran wc5 when v(xdut.w3_9)=$&vh rise=1 td=$&tx
meas tran wd5 when v(xdut.w3_9)=$&vh fall=1 td=$&wc5
meas tran tb5 when v(t9)=$&vh rise=1 td=$&wc5
let en_on_10_9_lo_ps = (ton1 - wc5)*1e12
let en_on_10_9_hi_ps = (wd5 - ton2)*1e12
let en_on_10_9_tap_ps = (tb5 - ton2)*1e12
echo en_on_10_9_lo_ps = $&en_on_10_9_lo_ps
echo en_on_10_9_hi_ps = $&en_on_10_9_hi_ps
echo en_on_10_9_tap_ps = $&en_on_10_9_tap_ps
let lo_min = min(lo_min, min(en_off_10_9_lo_ps, en_on_10_9_lo_ps))
let hi_min = min(hi_min, min(en_off_10_9_hi_ps, en_on_10_9_hi_ps))
let tap_min = min(tap_min, min(en_off_10_9_tap_ps, en_on_10_9_tap_ps))
if min(en_off_10_9_lo_ps, en_on_10_9_lo_ps) < 0
let outwin = outwin + 1
end
if min(en_off_10_9_tap_ps, en_on_10_9_tap_ps) < 0
let outwin = outwin + 1
end
if min(en_off_10_9_hi_ps, en_on_10_9_hi_ps) < 0
let outwin = outwin + 1
end
* tap to OUT in the second cycle after the switch, and M's swing over that cycle
let tq = tlast + per
meas tran dr5 trig v(t9) val=$&vh rise=1 td=$&tq targ v(out) val=$&vh rise=1 td=$&tq
meas tran mq5 when v(t9)=$&vh rise=1 td=$&tq
let tq2 = mq5 + per
meas tran mhi5 max v(xdut.m) from=$&mq5 to=$&tq2
meas tran mlo5 min v(xdut.m) from=$&mq5 to=$&tq2
let m_hi_least = min(m_hi_least, mhi5)
let m_lo_most = max(m_lo_most, mlo5)
let dly_10_9_ps = dr5*1e12
let dmax = max(dmax, dr5)
let dmin = min(dmin, dr5)
* step 6: tap 9 to 8, SEL3 falls at 116.532 ns, SEL2 rises at 116.582 ns (sources; none set for 50 ps, D changes centred on the master's closing at ff)
let tsel = 116.532e-9
let tsel = max(tsel, tlast)
meas tran sp6f when v(sel3)=$&vh fall=1 td=$&tsel
meas tran sp6r when v(sel2)=$&vh rise=1 td=$&tsel
let tpin = (sp6f + sp6r)/2
meas tran ck6 when v(xdut.mck)=$&vh fall=1 td=$&tpin
let tpb = tpin - per
meas tran ck6p when v(xdut.mck)=$&vh fall=1 td=$&tpb
let sel_close_9_8_ps = (tpin - ck6p)*1e12
if sel_close_9_8_ps > per*1e12/2
let sel_close_9_8_ps = (tpin - ck6)*1e12
end
echo sel_close_9_8_ps = $&sel_close_9_8_ps
meas tran ea6 when v(xdut.en9)=$&vh fall=1 td=$&tsel
meas tran eb6 when v(xdut.enb9)=$&vh rise=1 td=$&tsel
meas tran ec6 when v(xdut.en8)=$&vh rise=1 td=$&tsel
meas tran ed6 when v(xdut.enb8)=$&vh fall=1 td=$&tsel
let toff1 = min(ea6, eb6)
let toff2 = max(ea6, eb6)
let ton1 = min(ec6, ed6)
let ton2 = max(ec6, ed6)
let tlast = max(toff2, ton2) + 1e-12
let cyc_9_8 = floor((max(toff2, ton2) - tpin)/per)
echo cycles_9_8 = $&cyc_9_8
* the off slice's window: its rise before the change, its fall after, and the deadline tap's rise
let tx = toff1 - per/2
meas tran wa6 when v(xdut.w3_9)=$&vh rise=1 td=$&tx
meas tran wb6 when v(xdut.w3_9)=$&vh fall=1 td=$&wa6
meas tran ta6 when v(t9)=$&vh rise=1 td=$&wa6
let en_off_9_8_lo_ps = (toff1 - wa6)*1e12
let en_off_9_8_hi_ps = (wb6 - toff2)*1e12
let en_off_9_8_tap_ps = (ta6 - toff2)*1e12
echo en_off_9_8_lo_ps = $&en_off_9_8_lo_ps
echo en_off_9_8_hi_ps = $&en_off_9_8_hi_ps
echo en_off_9_8_tap_ps = $&en_off_9_8_tap_ps
let tx = ton1 - per/2
meas tran wc6 when v(xdut.w3_8)=$&vh rise=1 td=$&tx
meas tran wd6 when v(xdut.w3_8)=$&vh fall=1 td=$&wc6
meas tran tb6 when v(t8)=$&vh rise=1 td=$&wc6
let en_on_9_8_lo_ps = (ton1 - wc6)*1e12
let en_on_9_8_hi_ps = (wd6 - ton2)*1e12
let en_on_9_8_tap_ps = (tb6 - ton2)*1e12
echo en_on_9_8_lo_ps = $&en_on_9_8_lo_ps
echo en_on_9_8_hi_ps = $&en_on_9_8_hi_ps
echo en_on_9_8_tap_ps = $&en_on_9_8_tap_ps
let lo_min = min(lo_min, min(en_off_9_8_lo_ps, en_on_9_8_lo_ps))
let hi_min = min(hi_min, min(en_off_9_8_hi_ps, en_on_9_8_hi_ps))
let tap_min = min(tap_min, min(en_off_9_8_tap_ps, en_on_9_8_tap_ps))
if min(en_off_9_8_lo_ps, en_on_9_8_lo_ps) < 0
let outwin = outwin + 1
end
if min(en_off_9_8_tap_ps, en_on_9_8_tap_ps) < 0
let outwin = outwin + 1
end
if min(en_off_9_8_hi_ps, en_on_9_8_hi_ps) < 0
let outwin = outwin + 1
end
* tap to OUT in the second cycle after the switch, and M's swing over that cycle
let tq = tlast + per
meas tran dr6 trig v(t8) val=$&vh rise=1 td=$&tq targ v(out) val=$&vh rise=1 td=$&tq
meas tran mq6 when v(t8)=$&vh rise=1 td=$&tq
let tq2 = mq6 + per
meas tran mhi6 max v(xdut.m) from=$&mq6 to=$&tq2
meas tran mlo6 min v(xdut.m) from=$&mq6 to=$&tq2
let m_hi_least = min(m_hi_least, mhi6)
let m_lo_most = max(m_lo_most, mlo6)
let dly_9_8_ps = dr6*1e12
let dmax = max(dmax, dr6)
let dmin = min(dmin, dr6)
* step 7: tap 8 to 7, SEL2 falls at 138.336 ns, SEL1 rises at 138.336 ns (sources; old and new together, inside the windows' union at tt, the master shut)
let tsel = 138.336e-9
let tsel = max(tsel, tlast)
meas tran sp7f when v(sel2)=$&vh fall=1 td=$&tsel
meas tran sp7r when v(sel1)=$&vh rise=1 td=$&tsel
let tpin = (sp7f + sp7r)/2
meas tran ck7 when v(xdut.mck)=$&vh fall=1 td=$&tpin
let tpb = tpin - per
meas tran ck7p when v(xdut.mck)=$&vh fall=1 td=$&tpb
let sel_close_8_7_ps = (tpin - ck7p)*1e12
if sel_close_8_7_ps > per*1e12/2
let sel_close_8_7_ps = (tpin - ck7)*1e12
end
echo sel_close_8_7_ps = $&sel_close_8_7_ps
meas tran ea7 when v(xdut.en8)=$&vh fall=1 td=$&tsel
meas tran eb7 when v(xdut.enb8)=$&vh rise=1 td=$&tsel
meas tran ec7 when v(xdut.en7)=$&vh rise=1 td=$&tsel
meas tran ed7 when v(xdut.enb7)=$&vh fall=1 td=$&tsel
let toff1 = min(ea7, eb7)
let toff2 = max(ea7, eb7)
let ton1 = min(ec7, ed7)
let ton2 = max(ec7, ed7)
let tlast = max(toff2, ton2) + 1e-12
let cyc_8_7 = floor((max(toff2, ton2) - tpin)/per)
echo cycles_8_7 = $&cyc_8_7
* the off slice's window: its rise before the change, its fall after, and the deadline tap's rise
let tx = toff1 - per/2
meas tran wa7 when v(xdut.w3_8)=$&vh rise=1 td=$&tx
meas tran wb7 when v(xdut.w3_8)=$&vh fall=1 td=$&wa7
meas tran ta7 when v(t8)=$&vh rise=1 td=$&wa7
let en_off_8_7_lo_ps = (toff1 - wa7)*1e12
let en_off_8_7_hi_ps = (wb7 - toff2)*1e12
let en_off_8_7_tap_ps = (ta7 - toff2)*1e12
echo en_off_8_7_lo_ps = $&en_off_8_7_lo_ps
echo en_off_8_7_hi_ps = $&en_off_8_7_hi_ps
echo en_off_8_7_tap_ps = $&en_off_8_7_tap_ps
let tx = ton1 - per/2
meas tran wc7 when v(xdut.w3_7)=$&vh rise=1 td=$&tx
meas tran wd7 when v(xdut.w3_7)=$&vh fall=1 td=$&wc7
meas tran tb7 when v(t7)=$&vh rise=1 td=$&wc7
let en_on_8_7_lo_ps = (ton1 - wc7)*1e12
let en_on_8_7_hi_ps = (wd7 - ton2)*1e12
let en_on_8_7_tap_ps = (tb7 - ton2)*1e12
echo en_on_8_7_lo_ps = $&en_on_8_7_lo_ps
echo en_on_8_7_hi_ps = $&en_on_8_7_hi_ps
echo en_on_8_7_tap_ps = $&en_on_8_7_tap_ps
let lo_min = min(lo_min, min(en_off_8_7_lo_ps, en_on_8_7_lo_ps))
let hi_min = min(hi_min, min(en_off_8_7_hi_ps, en_on_8_7_hi_ps))
let tap_min = min(tap_min, min(en_off_8_7_tap_ps, en_on_8_7_tap_ps))
if min(en_off_8_7_lo_ps, en_on_8_7_lo_ps) < 0
let outwin = outwin + 1
end
if min(en_off_8_7_tap_ps, en_on_8_7_tap_ps) < 0
let outwin = outwin + 1
end
if min(en_off_8_7_hi_ps, en_on_8_7_hi_ps) < 0
let outwin = outwin + 1
end
* tap to OUT in the second cycle after the switch, and M's swing over that cycle
let tq = tlast + per
meas tran dr7 trig v(t7) val=$&vh rise=1 td=$&tq targ v(out) val=$&vh rise=1 td=$&tq
meas tran mq7 when v(t7)=$&vh rise=1 td=$&tq
let tq2 = mq7 + per
meas tran mhi7 max v(xdut.m) from=$&mq7 to=$&tq2
meas tran mlo7 min v(xdut.m) from=$&mq7 to=$&tq2
let m_hi_least = min(m_hi_least, mhi7)
let m_lo_most = max(m_lo_most, mlo7)
let dly_8_7_ps = dr7*1e12
let dmax = max(dmax, dr7)
let dmin = min(dmin, dr7)
* step 8: tap 7 to 6, SEL1 falls at 155.487 ns, SEL0 rises at 155.437 ns (sources; two set for 50 ps, D changes at the master's opening at tt)
let tsel = 155.437e-9
let tsel = max(tsel, tlast)
meas tran sp8f when v(sel1)=$&vh fall=1 td=$&tsel
meas tran sp8r when v(sel0)=$&vh rise=1 td=$&tsel
let tpin = (sp8f + sp8r)/2
meas tran ck8 when v(xdut.mck)=$&vh fall=1 td=$&tpin
let tpb = tpin - per
meas tran ck8p when v(xdut.mck)=$&vh fall=1 td=$&tpb
let sel_close_7_6_ps = (tpin - ck8p)*1e12
if sel_close_7_6_ps > per*1e12/2
let sel_close_7_6_ps = (tpin - ck8)*1e12
end
echo sel_close_7_6_ps = $&sel_close_7_6_ps
meas tran ea8 when v(xdut.en7)=$&vh fall=1 td=$&tsel
meas tran eb8 when v(xdut.enb7)=$&vh rise=1 td=$&tsel
meas tran ec8 when v(xdut.en6)=$&vh rise=1 td=$&tsel
meas tran ed8 when v(xdut.enb6)=$&vh fall=1 td=$&tsel
let toff1 = min(ea8, eb8)
let toff2 = max(ea8, eb8)
let ton1 = min(ec8, ed8)
let ton2 = max(ec8, ed8)
let tlast = max(toff2, ton2) + 1e-12
let cyc_7_6 = floor((max(toff2, ton2) - tpin)/per)
echo cycles_7_6 = $&cyc_7_6
* the off slice's window: its rise before the change, its fall after, and the deadline tap's rise
let tx = toff1 - per/2
meas tran wa8 when v(xdut.w3_7)=$&vh rise=1 td=$&tx
meas tran wb8 when v(xdut.w3_7)=$&vh fall=1 td=$&wa8
meas tran ta8 when v(t7)=$&vh rise=1 td=$&wa8
let en_off_7_6_lo_ps = (toff1 - wa8)*1e12
let en_off_7_6_hi_ps = (wb8 - toff2)*1e12
let en_off_7_6_tap_ps = (ta8 - toff2)*1e12
echo en_off_7_6_lo_ps = $&en_off_7_6_lo_ps
echo en_off_7_6_hi_ps = $&en_off_7_6_hi_ps
echo en_off_7_6_tap_ps = $&en_off_7_6_tap_ps
let tx = ton1 - per/2
meas tran wc8 when v(xdut.w3_6)=$&vh rise=1 td=$&tx
meas tran wd8 when v(xdut.w3_6)=$&vh fall=1 td=$&wc8
meas tran tb8 when v(t6)=$&vh rise=1 td=$&wc8
let en_on_7_6_lo_ps = (ton1 - wc8)*1e12
let en_on_7_6_hi_ps = (wd8 - ton2)*1e12
let en_on_7_6_tap_ps = (tb8 - ton2)*1e12
echo en_on_7_6_lo_ps = $&en_on_7_6_lo_ps
echo en_on_7_6_hi_ps = $&en_on_7_6_hi_ps
echo en_on_7_6_tap_ps = $&en_on_7_6_tap_ps
let lo_min = min(lo_min, min(en_off_7_6_lo_ps, en_on_7_6_lo_ps))
let hi_min = min(hi_min, min(en_off_7_6_hi_ps, en_on_7_6_hi_ps))
let tap_min = min(tap_min, min(en_off_7_6_tap_ps, en_on_7_6_tap_ps))
if min(en_off_7_6_lo_ps, en_on_7_6_lo_ps) < 0
let outwin = outwin + 1
end
if min(en_off_7_6_tap_ps, en_on_7_6_tap_ps) < 0
let outwin = outwin + 1
end
if min(en_off_7_6_hi_ps, en_on_7_6_hi_ps) < 0
let outwin = outwin + 1
end
* tap to OUT in the second cycle after the switch, and M's swing over that cycle
let tq = tlast + per
meas tran dr8 trig v(t6) val=$&vh rise=1 td=$&tq targ v(out) val=$&vh rise=1 td=$&tq
meas tran mq8 when v(t6)=$&vh rise=1 td=$&tq
let tq2 = mq8 + per
meas tran mhi8 max v(xdut.m) from=$&mq8 to=$&tq2
meas tran mlo8 min v(xdut.m) from=$&mq8 to=$&tq2
let m_hi_least = min(m_hi_least, mhi8)
let m_lo_most = max(m_lo_most, mlo8)
let dly_7_6_ps = dr8*1e12
let dmax = max(dmax, dr8)
let dmin = min(dmin, dr8)
* one-hot check at 16.691 ns: EN6 alone on
let nbad = 0
meas tran c0_6 find v(xdut.en6) at=16.691n
if c0_6 < vh
let nbad = nbad + 1
end
meas tran c0_7 find v(xdut.en7) at=16.691n
if c0_7 > vh
let nbad = nbad + 1
end
meas tran c0_8 find v(xdut.en8) at=16.691n
if c0_8 > vh
let nbad = nbad + 1
end
meas tran c0_9 find v(xdut.en9) at=16.691n
if c0_9 > vh
let nbad = nbad + 1
end
meas tran c0_10 find v(xdut.en10) at=16.691n
if c0_10 > vh
let nbad = nbad + 1
end
let en_code_errors = en_code_errors + nbad
* one-hot check at 37.258 ns: EN7 alone on
let nbad = 0
meas tran c1_6 find v(xdut.en6) at=37.258n
if c1_6 > vh
let nbad = nbad + 1
end
meas tran c1_7 find v(xdut.en7) at=37.258n
if c1_7 < vh
let nbad = nbad + 1
end
meas tran c1_8 find v(xdut.en8) at=37.258n
if c1_8 > vh
let nbad = nbad + 1
end
meas tran c1_9 find v(xdut.en9) at=37.258n
if c1_9 > vh
let nbad = nbad + 1
end
meas tran c1_10 find v(xdut.en10) at=37.258n
if c1_10 > vh
let nbad = nbad + 1
end
let en_code_errors = en_code_errors + nbad
* one-hot check at 56.257 ns: EN8 alone on
let nbad = 0
meas tran c2_6 find v(xdut.en6) at=56.257n
if c2_6 > vh
let nbad = nbad + 1
end
meas tran c2_7 find v(xdut.en7) at=56.257n
if c2_7 > vh
let nbad = nbad + 1
end
meas tran c2_8 find v(xdut.en8) at=56.257n
if c2_8 < vh
let nbad = nbad + 1
end
meas tran c2_9 find v(xdut.en9) at=56.257n
if c2_9 > vh
let nbad = nbad + 1
end
meas tran c2_10 find v(xdut.en10) at=56.257n
if c2_10 > vh
let nbad = nbad + 1
end
let en_code_errors = en_code_errors + nbad
* one-hot check at 77.258 ns: EN9 alone on
let nbad = 0
meas tran c3_6 find v(xdut.en6) at=77.258n
if c3_6 > vh
let nbad = nbad + 1
end
meas tran c3_7 find v(xdut.en7) at=77.258n
if c3_7 > vh
let nbad = nbad + 1
end
meas tran c3_8 find v(xdut.en8) at=77.258n
if c3_8 > vh
let nbad = nbad + 1
end
meas tran c3_9 find v(xdut.en9) at=77.258n
if c3_9 < vh
let nbad = nbad + 1
end
meas tran c3_10 find v(xdut.en10) at=77.258n
if c3_10 > vh
let nbad = nbad + 1
end
let en_code_errors = en_code_errors + nbad
* one-hot check at 96.691 ns: EN10 alone on
let nbad = 0
meas tran c4_6 find v(xdut.en6) at=96.691n
if c4_6 > vh
let nbad = nbad + 1
end
meas tran c4_7 find v(xdut.en7) at=96.691n
if c4_7 > vh
let nbad = nbad + 1
end
meas tran c4_8 find v(xdut.en8) at=96.691n
if c4_8 > vh
let nbad = nbad + 1
end
meas tran c4_9 find v(xdut.en9) at=96.691n
if c4_9 > vh
let nbad = nbad + 1
end
meas tran c4_10 find v(xdut.en10) at=96.691n
if c4_10 < vh
let nbad = nbad + 1
end
let en_code_errors = en_code_errors + nbad
* one-hot check at 116.232 ns: EN9 alone on
let nbad = 0
meas tran c5_6 find v(xdut.en6) at=116.232n
if c5_6 > vh
let nbad = nbad + 1
end
meas tran c5_7 find v(xdut.en7) at=116.232n
if c5_7 > vh
let nbad = nbad + 1
end
meas tran c5_8 find v(xdut.en8) at=116.232n
if c5_8 > vh
let nbad = nbad + 1
end
meas tran c5_9 find v(xdut.en9) at=116.232n
if c5_9 < vh
let nbad = nbad + 1
end
meas tran c5_10 find v(xdut.en10) at=116.232n
if c5_10 > vh
let nbad = nbad + 1
end
let en_code_errors = en_code_errors + nbad
* one-hot check at 138.036 ns: EN8 alone on
let nbad = 0
meas tran c6_6 find v(xdut.en6) at=138.036n
if c6_6 > vh
let nbad = nbad + 1
end
meas tran c6_7 find v(xdut.en7) at=138.036n
if c6_7 > vh
let nbad = nbad + 1
end
meas tran c6_8 find v(xdut.en8) at=138.036n
if c6_8 < vh
let nbad = nbad + 1
end
meas tran c6_9 find v(xdut.en9) at=138.036n
if c6_9 > vh
let nbad = nbad + 1
end
meas tran c6_10 find v(xdut.en10) at=138.036n
if c6_10 > vh
let nbad = nbad + 1
end
let en_code_errors = en_code_errors + nbad
* one-hot check at 155.137 ns: EN7 alone on
let nbad = 0
meas tran c7_6 find v(xdut.en6) at=155.137n
if c7_6 > vh
let nbad = nbad + 1
end
meas tran c7_7 find v(xdut.en7) at=155.137n
if c7_7 < vh
let nbad = nbad + 1
end
meas tran c7_8 find v(xdut.en8) at=155.137n
if c7_8 > vh
let nbad = nbad + 1
end
meas tran c7_9 find v(xdut.en9) at=155.137n
if c7_9 > vh
let nbad = nbad + 1
end
meas tran c7_10 find v(xdut.en10) at=155.137n
if c7_10 > vh
let nbad = nbad + 1
end
let en_code_errors = en_code_errors + nbad
* one-hot check at 180.000 ns: EN6 alone on
let nbad = 0
meas tran c8_6 find v(xdut.en6) at=180.000n
if c8_6 < vh
let nbad = nbad + 1
end
meas tran c8_7 find v(xdut.en7) at=180.000n
if c8_7 > vh
let nbad = nbad + 1
end
meas tran c8_8 find v(xdut.en8) at=180.000n
if c8_8 > vh
let nbad = nbad + 1
end
meas tran c8_9 find v(xdut.en9) at=180.000n
if c8_9 > vh
let nbad = nbad + 1
end
meas tran c8_10 find v(xdut.en10) at=180.000n
if c8_10 > vh
let nbad = nbad + 1
end
let en_code_errors = en_code_errors + nbad
echo en_code_errors = $&en_code_errors
let t = time
let nn = length(t) - 1
let nm1 = nn - 1
let tpu = 0
let bb = v(xdut.en6) gt vh
let dd = abs(bb[1,$&nn] - bb[0,$&nm1])
let tpx = dd * t[1,$&nn] * (t[1,$&nn] lt 16.691e-9)
let tpu = max(tpu, vecmax(tpx))
let bb = v(xdut.en7) gt vh
let dd = abs(bb[1,$&nn] - bb[0,$&nm1])
let tpx = dd * t[1,$&nn] * (t[1,$&nn] lt 16.691e-9)
let tpu = max(tpu, vecmax(tpx))
let bb = v(xdut.en8) gt vh
let dd = abs(bb[1,$&nn] - bb[0,$&nm1])
let tpx = dd * t[1,$&nn] * (t[1,$&nn] lt 16.691e-9)
let tpu = max(tpu, vecmax(tpx))
let bb = v(xdut.en9) gt vh
let dd = abs(bb[1,$&nn] - bb[0,$&nm1])
let tpx = dd * t[1,$&nn] * (t[1,$&nn] lt 16.691e-9)
let tpu = max(tpu, vecmax(tpx))
let bb = v(xdut.en10) gt vh
let dd = abs(bb[1,$&nn] - bb[0,$&nm1])
let tpx = dd * t[1,$&nn] * (t[1,$&nn] lt 16.691e-9)
let tpu = max(tpu, vecmax(tpx))
meas tran f6a when v(t6)=$&vh fall=1
let poweron_en_onehot_ns = tpu*1e9
echo poweron_en_onehot_ns = $&poweron_en_onehot_ns
let poweron_cycles = (tpu - f6a)/per
echo poweron_cycles = $&poweron_cycles
let win_lo_min_ps = lo_min
let win_hi_min_ps = hi_min
let win_tap_min_ps = tap_min
echo win_lo_min_ps = $&win_lo_min_ps
echo win_hi_min_ps = $&win_hi_min_ps
echo win_tap_min_ps = $&win_tap_min_ps
echo switches_out_of_window = $&outwin
echo m_hi_least_v = $&m_hi_least
echo m_lo_most_v = $&m_lo_most
let tq = 6.691e-9
meas tran d6a trig v(t6) val=$&vh rise=1 td=$&tq targ v(out) val=$&vh rise=1 td=$&tq
let dmax = max(dmax, d6a)
let dmin = min(dmin, d6a)
echo dly_t6_ps = $&dly_7_6_ps
echo dly_t7_ps = $&dly_8_7_ps
echo dly_t8_ps = $&dly_9_8_ps
echo dly_t9_ps = $&dly_10_9_ps
echo dly_t10_ps = $&dly_9_10_ps
let dly_spread_ps = (dmax-dmin)*1e12
echo dly_spread_ps = $&dly_spread_ps
let tcx = 11.691e-9
meas tran rc1 when v(out)=$&vh rise=1 td=$&tcx
let tc1 = rc1 + per/4
let tc2 = tc1 + floor((180.000e-9 - tc1)/per)*per
meas tran r0 when v(out)=$&vh rise=1 td=$&tc1
let tr = r0
let hmin = 1
let lmin = 1
let npul = 0
while tr < tc2 - per
meas tran ff0 when v(out)=$&vh fall=1 td=$&tr
meas tran rr0 when v(out)=$&vh rise=1 td=$&ff0
let hmin = min(hmin, ff0 - tr)
let lmin = min(lmin, rr0 - ff0)
let tr = rr0
let npul = npul + 1
end
let out_hi_min_ps = hmin*1e12
let out_lo_min_ps = lmin*1e12
echo out_hi_min_ps = $&out_hi_min_ps
echo out_lo_min_ps = $&out_lo_min_ps
echo out_pulses = $&npul
let ts = 172.000e-9
meas tran rs0 when v(out)=$&vh rise=1 td=$&ts
meas tran fs0 when v(out)=$&vh fall=1 td=$&rs0
meas tran rs1 when v(out)=$&vh rise=1 td=$&fs0
let out_hi_settled_ps = (fs0-rs0)*1e12
let out_lo_settled_ps = (rs1-fs0)*1e12
echo out_hi_settled_ps = $&out_hi_settled_ps
echo out_lo_settled_ps = $&out_lo_settled_ps
meas tran ts0 when v(t6)=$&vh rise=1 td=$&ts
meas tran ts1 when v(t6)=$&vh fall=1 td=$&ts0
let tap_hi_ps = (ts1-ts0)*1e12
echo tap_hi_ps = $&tap_hi_ps
meas tran ofs trig v(t6) val=$&vh fall=1 td=$&ts0 targ v(out) val=$&vh fall=1 td=$&ts0
let dly_t6_fall_ps = ofs*1e12
echo dly_t6_fall_ps = $&dly_t6_fall_ps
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
meas tran iidle avg i(vdut) from=175.000n to=180.000n
let idle_ua = -iidle*1e6
echo idle_ua = $&idle_ua
meas tran istb avg i(vdut) from=195.000n to=205.000n
let standby_high_na = -istb*1e9
echo standby_high_na = $&standby_high_na
.endc
.end
