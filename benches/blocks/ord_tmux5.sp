ord_tmux5 block deck: taps at 400 MHz, SEL stepping 6-7-8-9-10 and back at awkward times; delays, glitches
* Taps from the real line's cells: REF (60 ps edges) -> sky130_fd_sc_hd__clkinv_2 -> ord_ibuf -> T5 -> five
* ord_dcell -> T6..T10, with a dummy ord_dcell on T10 and 1 fF of wire on each tap, as in ord_line; VN, VP from
* ord_vcvt at VC = 0.9 V (through 2 kohm), band B1 B0 = 01: a stage of about 320 ps, the slow end of
* the lock range at 400 MHz.
* SEL: one PWL per bit (80 ps edges) through sky130_fd_sc_hd__clkbuf_1, as the logic's flops would drive it,
* stepping every 2 cycles (faster than the logic, clocked at REF/4, can); the old and new bits are skewed
* by up to 50 ps either way, and at tt the steps land within 60 ps of the request register's sampling edge.
* OUT is loaded by ord_obuf (its real next stage), enabled.
* Printed: stage_ps, dly_t6_ps .. dly_t10_ps (tap to OUT, 50% rising), dly_spread_ps, glitches (bad cycles,
* must be 0), taps_seen (tap changes seen on OUT, against steps_asked), win_lo_min_ps and win_hi_min_ps
* (the switching instants' least distance to the both-low window's ends).
vdd vdd 0 {vdd}
vss vss 0 0
vref refb 0 pulse({vdd} 0 201p 60p 60p 1190p 2500p)
xrb refb vss vss vdd vdd ref sky130_fd_sc_hd__clkinv_2
xib ref t5 vdd vss ord_ibuf
vc vcs 0 0.9
rc vcs vc 2k
xvc vc vdd vn vp vdd vss ord_vcvt
cw_vn vn 0 9f
cw_vp vp 0 9f
xd6 t5 t6 vn vp vdd vss vdd vss ord_dcell
cw_t6 t6 0 1f
xd7 t6 t7 vn vp vdd vss vdd vss ord_dcell
cw_t7 t7 0 1f
xd8 t7 t8 vn vp vdd vss vdd vss ord_dcell
cw_t8 t8 0 1f
xd9 t8 t9 vn vp vdd vss vdd vss ord_dcell
cw_t9 t9 0 1f
xd10 t9 t10 vn vp vdd vss vdd vss ord_dcell
cw_t10 t10 0 1f
xd11 t10 t11 vn vp vdd vss vdd vss ord_dcell
vs6 ss6 0 pwl(0 {vdd} 10.814n {vdd} 10.894n 0 46.184n 0 46.264n {vdd})
xsb6 ss6 vss vss vdd vdd sel0 sky130_fd_sc_hd__clkbuf_1
vs7 ss7 0 pwl(0 0 10.814n 0 10.894n {vdd} 16.149n {vdd} 16.229n 0 41.499n 0 41.579n {vdd} 46.164n {vdd} 46.244n 0)
xsb7 ss7 vss vss vdd vdd sel1 sky130_fd_sc_hd__clkbuf_1
vs8 ss8 0 pwl(0 0 16.189n 0 16.269n {vdd} 21.529n {vdd} 21.609n 0 36.832n 0 36.912n {vdd} 41.549n {vdd} 41.629n 0)
xsb8 ss8 vss vss vdd vdd sel2 sky130_fd_sc_hd__clkbuf_1
vs9 ss9 0 pwl(0 0 21.489n 0 21.569n {vdd} 26.832n {vdd} 26.912n 0 32.120n 0 32.200n {vdd} 36.782n {vdd} 36.862n 0)
xsb9 ss9 vss vss vdd vdd sel3 sky130_fd_sc_hd__clkbuf_1
vs10 ss10 0 pwl(0 0 26.862n 0 26.942n {vdd} 32.120n {vdd} 32.200n 0)
xsb10 ss10 vss vss vdd vdd sel4 sky130_fd_sc_hd__clkbuf_1
xdut t6 t7 t8 t9 t10 sel0 sel1 sel2 sel3 sel4 out vdd vss ord_tmux5
xob out vdd tree vdd vss ord_obuf
* ord_obuf's load: the route to the tree's root (a pi of 20 fF, 40 ohm, 20 fF, as ord_obuf's own deck has it)
* and the root buffer, a sky130_fd_sc_hd__clkbuf_16 on the tree's supply VDDT.
vddt vddt 0 {vdd}
cw_w1a tree 0 20f
rw_w1 tree w1 40
cw_w1b w1 0 20f
xroot w1 vss vss vddt vddt fb sky130_fd_sc_hd__clkbuf_16
.tran 25p 60.75n
.meas tran per param='2.5e-9'
* First edges of each tap; rising (r) and falling (f) edges of OUT cycle by cycle, and each tap's rising edges.
.meas tran e6_3 when v(t6)={vdd/2} fall=3
.meas tran e7_3 when v(t7)={vdd/2} fall=3
.meas tran e8_3 when v(t8)={vdd/2} fall=3
.meas tran e9_3 when v(t9)={vdd/2} fall=3
.meas tran e10_3 when v(t10)={vdd/2} fall=3
.meas tran r1 when v(out)={vdd/2} rise=1
.meas tran f1 when v(out)={vdd/2} fall=1
.meas tran r2 when v(out)={vdd/2} rise=2
.meas tran f2 when v(out)={vdd/2} fall=2
.meas tran r3 when v(out)={vdd/2} rise=3
.meas tran f3 when v(out)={vdd/2} fall=3
.meas tran r4 when v(out)={vdd/2} rise=4
.meas tran f4 when v(out)={vdd/2} fall=4
.meas tran r5 when v(out)={vdd/2} rise=5
.meas tran f5 when v(out)={vdd/2} fall=5
.meas tran r6 when v(out)={vdd/2} rise=6
.meas tran f6 when v(out)={vdd/2} fall=6
.meas tran r7 when v(out)={vdd/2} rise=7
.meas tran f7 when v(out)={vdd/2} fall=7
.meas tran r8 when v(out)={vdd/2} rise=8
.meas tran f8 when v(out)={vdd/2} fall=8
.meas tran r9 when v(out)={vdd/2} rise=9
.meas tran f9 when v(out)={vdd/2} fall=9
.meas tran r10 when v(out)={vdd/2} rise=10
.meas tran f10 when v(out)={vdd/2} fall=10
.meas tran r11 when v(out)={vdd/2} rise=11
.meas tran f11 when v(out)={vdd/2} fall=11
.meas tran r12 when v(out)={vdd/2} rise=12
.meas tran f12 when v(out)={vdd/2} fall=12
.meas tran r13 when v(out)={vdd/2} rise=13
.meas tran f13 when v(out)={vdd/2} fall=13
.meas tran r14 when v(out)={vdd/2} rise=14
.meas tran f14 when v(out)={vdd/2} fall=14
.meas tran r15 when v(out)={vdd/2} rise=15
.meas tran f15 when v(out)={vdd/2} fall=15
.meas tran r16 when v(out)={vdd/2} rise=16
.meas tran f16 when v(out)={vdd/2} fall=16
.meas tran r17 when v(out)={vdd/2} rise=17
.meas tran f17 when v(out)={vdd/2} fall=17
.meas tran r18 when v(out)={vdd/2} rise=18
.meas tran f18 when v(out)={vdd/2} fall=18
.meas tran r19 when v(out)={vdd/2} rise=19
.meas tran f19 when v(out)={vdd/2} fall=19
.meas tran r20 when v(out)={vdd/2} rise=20
.meas tran f20 when v(out)={vdd/2} fall=20
.meas tran r21 when v(out)={vdd/2} rise=21
.meas tran f21 when v(out)={vdd/2} fall=21
.meas tran r22 when v(out)={vdd/2} rise=22
.meas tran f22 when v(out)={vdd/2} fall=22
.meas tran r23 when v(out)={vdd/2} rise=23
.meas tran f23 when v(out)={vdd/2} fall=23
.meas tran r24 when v(out)={vdd/2} rise=24
.meas tran f24 when v(out)={vdd/2} fall=24
.meas tran a6_1 when v(t6)={vdd/2} rise=1
.meas tran a7_1 when v(t7)={vdd/2} rise=1
.meas tran a8_1 when v(t8)={vdd/2} rise=1
.meas tran a9_1 when v(t9)={vdd/2} rise=1
.meas tran a10_1 when v(t10)={vdd/2} rise=1
.meas tran a6_2 when v(t6)={vdd/2} rise=2
.meas tran a7_2 when v(t7)={vdd/2} rise=2
.meas tran a8_2 when v(t8)={vdd/2} rise=2
.meas tran a9_2 when v(t9)={vdd/2} rise=2
.meas tran a10_2 when v(t10)={vdd/2} rise=2
.meas tran a6_3 when v(t6)={vdd/2} rise=3
.meas tran a7_3 when v(t7)={vdd/2} rise=3
.meas tran a8_3 when v(t8)={vdd/2} rise=3
.meas tran a9_3 when v(t9)={vdd/2} rise=3
.meas tran a10_3 when v(t10)={vdd/2} rise=3
.meas tran a6_4 when v(t6)={vdd/2} rise=4
.meas tran a7_4 when v(t7)={vdd/2} rise=4
.meas tran a8_4 when v(t8)={vdd/2} rise=4
.meas tran a9_4 when v(t9)={vdd/2} rise=4
.meas tran a10_4 when v(t10)={vdd/2} rise=4
.meas tran a6_5 when v(t6)={vdd/2} rise=5
.meas tran a7_5 when v(t7)={vdd/2} rise=5
.meas tran a8_5 when v(t8)={vdd/2} rise=5
.meas tran a9_5 when v(t9)={vdd/2} rise=5
.meas tran a10_5 when v(t10)={vdd/2} rise=5
.meas tran a6_6 when v(t6)={vdd/2} rise=6
.meas tran a7_6 when v(t7)={vdd/2} rise=6
.meas tran a8_6 when v(t8)={vdd/2} rise=6
.meas tran a9_6 when v(t9)={vdd/2} rise=6
.meas tran a10_6 when v(t10)={vdd/2} rise=6
.meas tran a6_7 when v(t6)={vdd/2} rise=7
.meas tran a7_7 when v(t7)={vdd/2} rise=7
.meas tran a8_7 when v(t8)={vdd/2} rise=7
.meas tran a9_7 when v(t9)={vdd/2} rise=7
.meas tran a10_7 when v(t10)={vdd/2} rise=7
.meas tran a6_8 when v(t6)={vdd/2} rise=8
.meas tran a7_8 when v(t7)={vdd/2} rise=8
.meas tran a8_8 when v(t8)={vdd/2} rise=8
.meas tran a9_8 when v(t9)={vdd/2} rise=8
.meas tran a10_8 when v(t10)={vdd/2} rise=8
.meas tran a6_9 when v(t6)={vdd/2} rise=9
.meas tran a7_9 when v(t7)={vdd/2} rise=9
.meas tran a8_9 when v(t8)={vdd/2} rise=9
.meas tran a9_9 when v(t9)={vdd/2} rise=9
.meas tran a10_9 when v(t10)={vdd/2} rise=9
.meas tran a6_10 when v(t6)={vdd/2} rise=10
.meas tran a7_10 when v(t7)={vdd/2} rise=10
.meas tran a8_10 when v(t8)={vdd/2} rise=10
.meas tran a9_10 when v(t9)={vdd/2} rise=10
.meas tran a10_10 when v(t10)={vdd/2} rise=10
.meas tran a6_11 when v(t6)={vdd/2} rise=11
.meas tran a7_11 when v(t7)={vdd/2} rise=11
.meas tran a8_11 when v(t8)={vdd/2} rise=11
.meas tran a9_11 when v(t9)={vdd/2} rise=11
.meas tran a10_11 when v(t10)={vdd/2} rise=11
.meas tran a6_12 when v(t6)={vdd/2} rise=12
.meas tran a7_12 when v(t7)={vdd/2} rise=12
.meas tran a8_12 when v(t8)={vdd/2} rise=12
.meas tran a9_12 when v(t9)={vdd/2} rise=12
.meas tran a10_12 when v(t10)={vdd/2} rise=12
.meas tran a6_13 when v(t6)={vdd/2} rise=13
.meas tran a7_13 when v(t7)={vdd/2} rise=13
.meas tran a8_13 when v(t8)={vdd/2} rise=13
.meas tran a9_13 when v(t9)={vdd/2} rise=13
.meas tran a10_13 when v(t10)={vdd/2} rise=13
.meas tran a6_14 when v(t6)={vdd/2} rise=14
.meas tran a7_14 when v(t7)={vdd/2} rise=14
.meas tran a8_14 when v(t8)={vdd/2} rise=14
.meas tran a9_14 when v(t9)={vdd/2} rise=14
.meas tran a10_14 when v(t10)={vdd/2} rise=14
.meas tran a6_15 when v(t6)={vdd/2} rise=15
.meas tran a7_15 when v(t7)={vdd/2} rise=15
.meas tran a8_15 when v(t8)={vdd/2} rise=15
.meas tran a9_15 when v(t9)={vdd/2} rise=15
.meas tran a10_15 when v(t10)={vdd/2} rise=15
.meas tran a6_16 when v(t6)={vdd/2} rise=16
.meas tran a7_16 when v(t7)={vdd/2} rise=16
.meas tran a8_16 when v(t8)={vdd/2} rise=16
.meas tran a9_16 when v(t9)={vdd/2} rise=16
.meas tran a10_16 when v(t10)={vdd/2} rise=16
.meas tran a6_17 when v(t6)={vdd/2} rise=17
.meas tran a7_17 when v(t7)={vdd/2} rise=17
.meas tran a8_17 when v(t8)={vdd/2} rise=17
.meas tran a9_17 when v(t9)={vdd/2} rise=17
.meas tran a10_17 when v(t10)={vdd/2} rise=17
.meas tran a6_18 when v(t6)={vdd/2} rise=18
.meas tran a7_18 when v(t7)={vdd/2} rise=18
.meas tran a8_18 when v(t8)={vdd/2} rise=18
.meas tran a9_18 when v(t9)={vdd/2} rise=18
.meas tran a10_18 when v(t10)={vdd/2} rise=18
.meas tran a6_19 when v(t6)={vdd/2} rise=19
.meas tran a7_19 when v(t7)={vdd/2} rise=19
.meas tran a8_19 when v(t8)={vdd/2} rise=19
.meas tran a9_19 when v(t9)={vdd/2} rise=19
.meas tran a10_19 when v(t10)={vdd/2} rise=19
.meas tran a6_20 when v(t6)={vdd/2} rise=20
.meas tran a7_20 when v(t7)={vdd/2} rise=20
.meas tran a8_20 when v(t8)={vdd/2} rise=20
.meas tran a9_20 when v(t9)={vdd/2} rise=20
.meas tran a10_20 when v(t10)={vdd/2} rise=20
.meas tran a6_21 when v(t6)={vdd/2} rise=21
.meas tran a7_21 when v(t7)={vdd/2} rise=21
.meas tran a8_21 when v(t8)={vdd/2} rise=21
.meas tran a9_21 when v(t9)={vdd/2} rise=21
.meas tran a10_21 when v(t10)={vdd/2} rise=21
.meas tran a6_22 when v(t6)={vdd/2} rise=22
.meas tran a7_22 when v(t7)={vdd/2} rise=22
.meas tran a8_22 when v(t8)={vdd/2} rise=22
.meas tran a9_22 when v(t9)={vdd/2} rise=22
.meas tran a10_22 when v(t10)={vdd/2} rise=22
.meas tran a6_23 when v(t6)={vdd/2} rise=23
.meas tran a7_23 when v(t7)={vdd/2} rise=23
.meas tran a8_23 when v(t8)={vdd/2} rise=23
.meas tran a9_23 when v(t9)={vdd/2} rise=23
.meas tran a10_23 when v(t10)={vdd/2} rise=23
* The cell starts from its own power-up state (the flops' operating point), which may add or drop an edge of
* OUT in the first cycles. By cycle 4 the request register has taken SEL (T6) three times: OUT's edges are
* lined up with the taps' from there (off = the count of edges OUT is ahead of T6 in cycle 4), and checked from
* cycle 4 on.
.meas tran off param='floor((r4-a6_4)/per+0.5)'
.meas tran rr2 param='off==0 ? r2 : (off<0 ? r3 : r1)'
.meas tran ff2 param='off==0 ? f2 : (off<0 ? f3 : f1)'
.meas tran rr3 param='off==0 ? r3 : (off<0 ? r4 : r2)'
.meas tran ff3 param='off==0 ? f3 : (off<0 ? f4 : f2)'
.meas tran rr4 param='off==0 ? r4 : (off<0 ? r5 : r3)'
.meas tran ff4 param='off==0 ? f4 : (off<0 ? f5 : f3)'
.meas tran rr5 param='off==0 ? r5 : (off<0 ? r6 : r4)'
.meas tran ff5 param='off==0 ? f5 : (off<0 ? f6 : f4)'
.meas tran rr6 param='off==0 ? r6 : (off<0 ? r7 : r5)'
.meas tran ff6 param='off==0 ? f6 : (off<0 ? f7 : f5)'
.meas tran rr7 param='off==0 ? r7 : (off<0 ? r8 : r6)'
.meas tran ff7 param='off==0 ? f7 : (off<0 ? f8 : f6)'
.meas tran rr8 param='off==0 ? r8 : (off<0 ? r9 : r7)'
.meas tran ff8 param='off==0 ? f8 : (off<0 ? f9 : f7)'
.meas tran rr9 param='off==0 ? r9 : (off<0 ? r10 : r8)'
.meas tran ff9 param='off==0 ? f9 : (off<0 ? f10 : f8)'
.meas tran rr10 param='off==0 ? r10 : (off<0 ? r11 : r9)'
.meas tran ff10 param='off==0 ? f10 : (off<0 ? f11 : f9)'
.meas tran rr11 param='off==0 ? r11 : (off<0 ? r12 : r10)'
.meas tran ff11 param='off==0 ? f11 : (off<0 ? f12 : f10)'
.meas tran rr12 param='off==0 ? r12 : (off<0 ? r13 : r11)'
.meas tran ff12 param='off==0 ? f12 : (off<0 ? f13 : f11)'
.meas tran rr13 param='off==0 ? r13 : (off<0 ? r14 : r12)'
.meas tran ff13 param='off==0 ? f13 : (off<0 ? f14 : f12)'
.meas tran rr14 param='off==0 ? r14 : (off<0 ? r15 : r13)'
.meas tran ff14 param='off==0 ? f14 : (off<0 ? f15 : f13)'
.meas tran rr15 param='off==0 ? r15 : (off<0 ? r16 : r14)'
.meas tran ff15 param='off==0 ? f15 : (off<0 ? f16 : f14)'
.meas tran rr16 param='off==0 ? r16 : (off<0 ? r17 : r15)'
.meas tran ff16 param='off==0 ? f16 : (off<0 ? f17 : f15)'
.meas tran rr17 param='off==0 ? r17 : (off<0 ? r18 : r16)'
.meas tran ff17 param='off==0 ? f17 : (off<0 ? f18 : f16)'
.meas tran rr18 param='off==0 ? r18 : (off<0 ? r19 : r17)'
.meas tran ff18 param='off==0 ? f18 : (off<0 ? f19 : f17)'
.meas tran rr19 param='off==0 ? r19 : (off<0 ? r20 : r18)'
.meas tran ff19 param='off==0 ? f19 : (off<0 ? f20 : f18)'
.meas tran rr20 param='off==0 ? r20 : (off<0 ? r21 : r19)'
.meas tran ff20 param='off==0 ? f20 : (off<0 ? f21 : f19)'
.meas tran rr21 param='off==0 ? r21 : (off<0 ? r22 : r20)'
.meas tran ff21 param='off==0 ? f21 : (off<0 ? f22 : f20)'
.meas tran rr22 param='off==0 ? r22 : (off<0 ? r23 : r21)'
.meas tran ff22 param='off==0 ? f22 : (off<0 ? f23 : f21)'
.meas tran rr23 param='off==0 ? r23 : (off<0 ? r24 : r22)'
.meas tran ff23 param='off==0 ? f23 : (off<0 ? f24 : f22)'
.meas tran stage_ps param='(a10_3-a6_3)/4*1e12'
* Delay from each tap, two cycles after the step that selects it (T6: cycle 4).
.meas tran dly_t6_ps param='(rr4-a6_4)*1e12'
.meas tran dly_t7_ps param='(rr7-a7_7)*1e12'
.meas tran dly_t8_ps param='(rr9-a8_9)*1e12'
.meas tran dly_t9_ps param='(rr11-a9_11)*1e12'
.meas tran dly_t10_ps param='(rr13-a10_13)*1e12'
.meas tran dly_spread_ps param='max(max(max(dly_t6_ps,dly_t7_ps),max(dly_t8_ps,dly_t9_ps)),dly_t10_ps)-min(min(min(dly_t6_ps,dly_t7_ps),min(dly_t8_ps,dly_t9_ps)),dly_t10_ps)'
* Cycle n: k = the tap whose rising edge OUT's edge follows by that tap's delay (25 ps), else 0. The cycle is bad
* when k = 0, k moves by more than one tap, or OUT's high or low time is under 30% of a period (a glitch or a
* missing edge shifts the order of edges and fails the following cycles too).
.meas tran k4 param='(abs(rr4-a6_4-dly_t6_ps*1e-12)<25e-12?6:0)+(abs(rr4-a7_4-dly_t7_ps*1e-12)<25e-12?7:0)+(abs(rr4-a8_4-dly_t8_ps*1e-12)<25e-12?8:0)+(abs(rr4-a9_4-dly_t9_ps*1e-12)<25e-12?9:0)+(abs(rr4-a10_4-dly_t10_ps*1e-12)<25e-12?10:0)'
.meas tran k5 param='(abs(rr5-a6_5-dly_t6_ps*1e-12)<25e-12?6:0)+(abs(rr5-a7_5-dly_t7_ps*1e-12)<25e-12?7:0)+(abs(rr5-a8_5-dly_t8_ps*1e-12)<25e-12?8:0)+(abs(rr5-a9_5-dly_t9_ps*1e-12)<25e-12?9:0)+(abs(rr5-a10_5-dly_t10_ps*1e-12)<25e-12?10:0)'
.meas tran k6 param='(abs(rr6-a6_6-dly_t6_ps*1e-12)<25e-12?6:0)+(abs(rr6-a7_6-dly_t7_ps*1e-12)<25e-12?7:0)+(abs(rr6-a8_6-dly_t8_ps*1e-12)<25e-12?8:0)+(abs(rr6-a9_6-dly_t9_ps*1e-12)<25e-12?9:0)+(abs(rr6-a10_6-dly_t10_ps*1e-12)<25e-12?10:0)'
.meas tran k7 param='(abs(rr7-a6_7-dly_t6_ps*1e-12)<25e-12?6:0)+(abs(rr7-a7_7-dly_t7_ps*1e-12)<25e-12?7:0)+(abs(rr7-a8_7-dly_t8_ps*1e-12)<25e-12?8:0)+(abs(rr7-a9_7-dly_t9_ps*1e-12)<25e-12?9:0)+(abs(rr7-a10_7-dly_t10_ps*1e-12)<25e-12?10:0)'
.meas tran k8 param='(abs(rr8-a6_8-dly_t6_ps*1e-12)<25e-12?6:0)+(abs(rr8-a7_8-dly_t7_ps*1e-12)<25e-12?7:0)+(abs(rr8-a8_8-dly_t8_ps*1e-12)<25e-12?8:0)+(abs(rr8-a9_8-dly_t9_ps*1e-12)<25e-12?9:0)+(abs(rr8-a10_8-dly_t10_ps*1e-12)<25e-12?10:0)'
.meas tran k9 param='(abs(rr9-a6_9-dly_t6_ps*1e-12)<25e-12?6:0)+(abs(rr9-a7_9-dly_t7_ps*1e-12)<25e-12?7:0)+(abs(rr9-a8_9-dly_t8_ps*1e-12)<25e-12?8:0)+(abs(rr9-a9_9-dly_t9_ps*1e-12)<25e-12?9:0)+(abs(rr9-a10_9-dly_t10_ps*1e-12)<25e-12?10:0)'
.meas tran k10 param='(abs(rr10-a6_10-dly_t6_ps*1e-12)<25e-12?6:0)+(abs(rr10-a7_10-dly_t7_ps*1e-12)<25e-12?7:0)+(abs(rr10-a8_10-dly_t8_ps*1e-12)<25e-12?8:0)+(abs(rr10-a9_10-dly_t9_ps*1e-12)<25e-12?9:0)+(abs(rr10-a10_10-dly_t10_ps*1e-12)<25e-12?10:0)'
.meas tran k11 param='(abs(rr11-a6_11-dly_t6_ps*1e-12)<25e-12?6:0)+(abs(rr11-a7_11-dly_t7_ps*1e-12)<25e-12?7:0)+(abs(rr11-a8_11-dly_t8_ps*1e-12)<25e-12?8:0)+(abs(rr11-a9_11-dly_t9_ps*1e-12)<25e-12?9:0)+(abs(rr11-a10_11-dly_t10_ps*1e-12)<25e-12?10:0)'
.meas tran k12 param='(abs(rr12-a6_12-dly_t6_ps*1e-12)<25e-12?6:0)+(abs(rr12-a7_12-dly_t7_ps*1e-12)<25e-12?7:0)+(abs(rr12-a8_12-dly_t8_ps*1e-12)<25e-12?8:0)+(abs(rr12-a9_12-dly_t9_ps*1e-12)<25e-12?9:0)+(abs(rr12-a10_12-dly_t10_ps*1e-12)<25e-12?10:0)'
.meas tran k13 param='(abs(rr13-a6_13-dly_t6_ps*1e-12)<25e-12?6:0)+(abs(rr13-a7_13-dly_t7_ps*1e-12)<25e-12?7:0)+(abs(rr13-a8_13-dly_t8_ps*1e-12)<25e-12?8:0)+(abs(rr13-a9_13-dly_t9_ps*1e-12)<25e-12?9:0)+(abs(rr13-a10_13-dly_t10_ps*1e-12)<25e-12?10:0)'
.meas tran k14 param='(abs(rr14-a6_14-dly_t6_ps*1e-12)<25e-12?6:0)+(abs(rr14-a7_14-dly_t7_ps*1e-12)<25e-12?7:0)+(abs(rr14-a8_14-dly_t8_ps*1e-12)<25e-12?8:0)+(abs(rr14-a9_14-dly_t9_ps*1e-12)<25e-12?9:0)+(abs(rr14-a10_14-dly_t10_ps*1e-12)<25e-12?10:0)'
.meas tran k15 param='(abs(rr15-a6_15-dly_t6_ps*1e-12)<25e-12?6:0)+(abs(rr15-a7_15-dly_t7_ps*1e-12)<25e-12?7:0)+(abs(rr15-a8_15-dly_t8_ps*1e-12)<25e-12?8:0)+(abs(rr15-a9_15-dly_t9_ps*1e-12)<25e-12?9:0)+(abs(rr15-a10_15-dly_t10_ps*1e-12)<25e-12?10:0)'
.meas tran k16 param='(abs(rr16-a6_16-dly_t6_ps*1e-12)<25e-12?6:0)+(abs(rr16-a7_16-dly_t7_ps*1e-12)<25e-12?7:0)+(abs(rr16-a8_16-dly_t8_ps*1e-12)<25e-12?8:0)+(abs(rr16-a9_16-dly_t9_ps*1e-12)<25e-12?9:0)+(abs(rr16-a10_16-dly_t10_ps*1e-12)<25e-12?10:0)'
.meas tran k17 param='(abs(rr17-a6_17-dly_t6_ps*1e-12)<25e-12?6:0)+(abs(rr17-a7_17-dly_t7_ps*1e-12)<25e-12?7:0)+(abs(rr17-a8_17-dly_t8_ps*1e-12)<25e-12?8:0)+(abs(rr17-a9_17-dly_t9_ps*1e-12)<25e-12?9:0)+(abs(rr17-a10_17-dly_t10_ps*1e-12)<25e-12?10:0)'
.meas tran k18 param='(abs(rr18-a6_18-dly_t6_ps*1e-12)<25e-12?6:0)+(abs(rr18-a7_18-dly_t7_ps*1e-12)<25e-12?7:0)+(abs(rr18-a8_18-dly_t8_ps*1e-12)<25e-12?8:0)+(abs(rr18-a9_18-dly_t9_ps*1e-12)<25e-12?9:0)+(abs(rr18-a10_18-dly_t10_ps*1e-12)<25e-12?10:0)'
.meas tran k19 param='(abs(rr19-a6_19-dly_t6_ps*1e-12)<25e-12?6:0)+(abs(rr19-a7_19-dly_t7_ps*1e-12)<25e-12?7:0)+(abs(rr19-a8_19-dly_t8_ps*1e-12)<25e-12?8:0)+(abs(rr19-a9_19-dly_t9_ps*1e-12)<25e-12?9:0)+(abs(rr19-a10_19-dly_t10_ps*1e-12)<25e-12?10:0)'
.meas tran k20 param='(abs(rr20-a6_20-dly_t6_ps*1e-12)<25e-12?6:0)+(abs(rr20-a7_20-dly_t7_ps*1e-12)<25e-12?7:0)+(abs(rr20-a8_20-dly_t8_ps*1e-12)<25e-12?8:0)+(abs(rr20-a9_20-dly_t9_ps*1e-12)<25e-12?9:0)+(abs(rr20-a10_20-dly_t10_ps*1e-12)<25e-12?10:0)'
.meas tran k21 param='(abs(rr21-a6_21-dly_t6_ps*1e-12)<25e-12?6:0)+(abs(rr21-a7_21-dly_t7_ps*1e-12)<25e-12?7:0)+(abs(rr21-a8_21-dly_t8_ps*1e-12)<25e-12?8:0)+(abs(rr21-a9_21-dly_t9_ps*1e-12)<25e-12?9:0)+(abs(rr21-a10_21-dly_t10_ps*1e-12)<25e-12?10:0)'
.meas tran k22 param='(abs(rr22-a6_22-dly_t6_ps*1e-12)<25e-12?6:0)+(abs(rr22-a7_22-dly_t7_ps*1e-12)<25e-12?7:0)+(abs(rr22-a8_22-dly_t8_ps*1e-12)<25e-12?8:0)+(abs(rr22-a9_22-dly_t9_ps*1e-12)<25e-12?9:0)+(abs(rr22-a10_22-dly_t10_ps*1e-12)<25e-12?10:0)'
.meas tran k3 param='6'
.meas tran g4 param='(k4>0) && (abs(k4-k3)<2) && (ff4-rr4>0.3*per) && (rr5-ff4>0.3*per) ? 0 : 1'
.meas tran g5 param='(k5>0) && (abs(k5-k4)<2) && (ff5-rr5>0.3*per) && (rr6-ff5>0.3*per) ? 0 : 1'
.meas tran g6 param='(k6>0) && (abs(k6-k5)<2) && (ff6-rr6>0.3*per) && (rr7-ff6>0.3*per) ? 0 : 1'
.meas tran g7 param='(k7>0) && (abs(k7-k6)<2) && (ff7-rr7>0.3*per) && (rr8-ff7>0.3*per) ? 0 : 1'
.meas tran g8 param='(k8>0) && (abs(k8-k7)<2) && (ff8-rr8>0.3*per) && (rr9-ff8>0.3*per) ? 0 : 1'
.meas tran g9 param='(k9>0) && (abs(k9-k8)<2) && (ff9-rr9>0.3*per) && (rr10-ff9>0.3*per) ? 0 : 1'
.meas tran g10 param='(k10>0) && (abs(k10-k9)<2) && (ff10-rr10>0.3*per) && (rr11-ff10>0.3*per) ? 0 : 1'
.meas tran g11 param='(k11>0) && (abs(k11-k10)<2) && (ff11-rr11>0.3*per) && (rr12-ff11>0.3*per) ? 0 : 1'
.meas tran g12 param='(k12>0) && (abs(k12-k11)<2) && (ff12-rr12>0.3*per) && (rr13-ff12>0.3*per) ? 0 : 1'
.meas tran g13 param='(k13>0) && (abs(k13-k12)<2) && (ff13-rr13>0.3*per) && (rr14-ff13>0.3*per) ? 0 : 1'
.meas tran g14 param='(k14>0) && (abs(k14-k13)<2) && (ff14-rr14>0.3*per) && (rr15-ff14>0.3*per) ? 0 : 1'
.meas tran g15 param='(k15>0) && (abs(k15-k14)<2) && (ff15-rr15>0.3*per) && (rr16-ff15>0.3*per) ? 0 : 1'
.meas tran g16 param='(k16>0) && (abs(k16-k15)<2) && (ff16-rr16>0.3*per) && (rr17-ff16>0.3*per) ? 0 : 1'
.meas tran g17 param='(k17>0) && (abs(k17-k16)<2) && (ff17-rr17>0.3*per) && (rr18-ff17>0.3*per) ? 0 : 1'
.meas tran g18 param='(k18>0) && (abs(k18-k17)<2) && (ff18-rr18>0.3*per) && (rr19-ff18>0.3*per) ? 0 : 1'
.meas tran g19 param='(k19>0) && (abs(k19-k18)<2) && (ff19-rr19>0.3*per) && (rr20-ff19>0.3*per) ? 0 : 1'
.meas tran g20 param='(k20>0) && (abs(k20-k19)<2) && (ff20-rr20>0.3*per) && (rr21-ff20>0.3*per) ? 0 : 1'
.meas tran g21 param='(k21>0) && (abs(k21-k20)<2) && (ff21-rr21>0.3*per) && (rr22-ff21>0.3*per) ? 0 : 1'
.meas tran g22 param='(k22>0) && (abs(k22-k21)<2) && (ff22-rr22>0.3*per) && (rr23-ff22>0.3*per) ? 0 : 1'
.meas tran glitches param='g4+g5+g6+g7+g8+g9+g10+g11+g12+g13+g14+g15+g16+g17+g18+g19+g20+g21+g22'
.meas tran taps_seen param='(k5!=k4?1:0)+(k6!=k5?1:0)+(k7!=k6?1:0)+(k8!=k7?1:0)+(k9!=k8?1:0)+(k10!=k9?1:0)+(k11!=k10?1:0)+(k12!=k11?1:0)+(k13!=k12?1:0)+(k14!=k13?1:0)+(k15!=k14?1:0)+(k16!=k15?1:0)+(k17!=k16?1:0)+(k18!=k17?1:0)+(k19!=k18?1:0)+(k20!=k19?1:0)+(k21!=k20?1:0)+(k22!=k21?1:0)'
.meas tran steps_asked param='8'
* Each step: the time the new tap's select rises, against the window where the old and new taps are both low:
* after the later tap's fall, before the earlier tap's rise (ps to either edge; both must be positive).
.meas tran ts0 when v(xdut.s1)={vdd/2} rise=1 td=10.114n
.meas tran lo0_ps param='(ts0-(e7_3+floor((ts0-e7_3)/per)*per))*1e12'
.meas tran hi0_ps param='((a6_3+(floor((ts0-a6_3)/per)+1)*per)-ts0)*1e12'
.meas tran ts1 when v(xdut.s2)={vdd/2} rise=1 td=15.429n
.meas tran lo1_ps param='(ts1-(e8_3+floor((ts1-e8_3)/per)*per))*1e12'
.meas tran hi1_ps param='((a7_3+(floor((ts1-a7_3)/per)+1)*per)-ts1)*1e12'
.meas tran ts2 when v(xdut.s3)={vdd/2} rise=1 td=20.749n
.meas tran lo2_ps param='(ts2-(e9_3+floor((ts2-e9_3)/per)*per))*1e12'
.meas tran hi2_ps param='((a8_3+(floor((ts2-a8_3)/per)+1)*per)-ts2)*1e12'
.meas tran ts3 when v(xdut.s4)={vdd/2} rise=1 td=26.072n
.meas tran lo3_ps param='(ts3-(e10_3+floor((ts3-e10_3)/per)*per))*1e12'
.meas tran hi3_ps param='((a9_3+(floor((ts3-a9_3)/per)+1)*per)-ts3)*1e12'
.meas tran ts4 when v(xdut.s3)={vdd/2} rise=1 td=31.390n
.meas tran lo4_ps param='(ts4-(e10_3+floor((ts4-e10_3)/per)*per))*1e12'
.meas tran hi4_ps param='((a9_3+(floor((ts4-a9_3)/per)+1)*per)-ts4)*1e12'
.meas tran ts5 when v(xdut.s2)={vdd/2} rise=1 td=36.072n
.meas tran lo5_ps param='(ts5-(e9_3+floor((ts5-e9_3)/per)*per))*1e12'
.meas tran hi5_ps param='((a8_3+(floor((ts5-a8_3)/per)+1)*per)-ts5)*1e12'
.meas tran ts6 when v(xdut.s1)={vdd/2} rise=1 td=40.749n
.meas tran lo6_ps param='(ts6-(e8_3+floor((ts6-e8_3)/per)*per))*1e12'
.meas tran hi6_ps param='((a7_3+(floor((ts6-a7_3)/per)+1)*per)-ts6)*1e12'
.meas tran ts7 when v(xdut.s0)={vdd/2} rise=1 td=45.429n
.meas tran lo7_ps param='(ts7-(e7_3+floor((ts7-e7_3)/per)*per))*1e12'
.meas tran hi7_ps param='((a6_3+(floor((ts7-a6_3)/per)+1)*per)-ts7)*1e12'
.meas tran win_lo_min_ps param='min(min(min(min(min(min(min(lo0_ps,lo1_ps),lo2_ps),lo3_ps),lo4_ps),lo5_ps),lo6_ps),lo7_ps)'
.meas tran win_hi_min_ps param='min(min(min(min(min(min(min(hi0_ps,hi1_ps),hi2_ps),hi3_ps),hi4_ps),hi5_ps),hi6_ps),hi7_ps)'
.end
