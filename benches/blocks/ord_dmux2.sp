ord_dmux2 block deck: T0/T1 at 400 MHz from the real line's cells, D toggling at fixed irregular times;
* R's delay from each tap, the switching instant against the both-low window, and a glitch count.
* Taps: REF (60 ps edges) -> sky130_fd_sc_hd__clkinv_2 -> ord_ibuf -> T0 -> ord_dcell -> T1 -> ord_dcell (load),
* VN, VP from ord_vcvt at the corner's lock VC (through 2 kohm) and in its lock band, picked by the supply: 0.704 V
* and band 0 at tt (1.8 V), 0.849 V and band 0 at ss (1.71 V), 0.713 V and band 1 at ff (1.89 V), bench model's
* locks at 400 MHz (lock_vc_v, lock_band; clean-clone CI run of 9bd543e, 2026-12-20). T0 also
* drives a sky130_fd_sc_hd__clkbuf_1 (ord_dsm's clock input), as in ord_line; each tap has 1.7 fF of wire (20 um of met1 at 0.085 fF/um).
* D: a fixed PWL (80 ps edges) through sky130_fd_sc_hd__clkbuf_1, as the modulator's flop would drive it; its
* toggles sweep the retiming flop's aperture in steps down to 2 ps, and land at other phases too.
* R (OUT) is loaded by a sky130_fd_sc_hd__dfrtp_1 CLK pin (ord_pfd's R input is such a pin) and 3.4 fF of wire
* (40 um of met1 at 0.085 fF/um).
* Printed: dly_t0_ps, dly_t1_ps (tap to R, 50% rising), dly_diff_ps, dly_t1_swapped_ps and asym_ps (the cell's
* own path difference), stage_ps, the 10-90% edges of the taps and of R, glitches (bad cycles, must be 0),
* cycles_t1 and switches (how often D took effect), win_lo_min_ps and win_hi_min_ps (the switching instants'
* least distance to the both-low window's ends).
* The dither span's centring: at K = 16 R comes from T0 and T1 alike, so its mean edge sits (stage_ps + dly_diff_ps)/2
* after T0's path; the matched path (ord_ibuf copy, this cell's copy in its T0 state, ord_hcell) puts F the T0 path
* and half a stage after FB. centre_mux_ps = -dly_diff_ps/2 is this cell's share of F after FB less R's mean after
* REF (with a copy equal to the T0 path and ord_hcell exactly half of stage_ps); centre_mux_codes the same in fine
* codes (stage_ps/32 each); half_asym_ps = asym_ps/2 the part of it that the cell's own path difference makes (the
* rest is T1's slower edge, from ord_dcell, against T0's, from ord_ibuf).
vdd vdd 0 {vdd}
vss vss 0 0
vref refb 0 pulse({vdd} 0 201p 60p 60p 1190p 2500p)
xrb refb vss vss vdd vdd ref sky130_fd_sc_hd__clkinv_2
xib ref vdd t0 vdd vss ord_ibuf
* the corner's lock VC at 400 MHz, picked by the supply
.param vlock = {vdd > 1.85 ? 0.713 : (vdd < 1.75 ? 0.849 : 0.704)}
.param b0lock = {vdd > 1.85 ? vdd : 0}
vb0 b0 0 {b0lock}
vc vcs 0 {vlock}
rc vcs vc 2k
* VBN for the converters' keep-alive floor and the pumps' follower tails, from an ord_bias as in the IP
xbias_vbn_on vdd vbn_on vbp_on vdd vss ord_bias
xvc vc vdd vbn_on vn vp vdd vss ord_vcvt
xd1 t0 t1 vn vp b0 vss vdd vss vdd vss ord_dcell
xd2 t1 t2 vn vp b0 vss vdd vss vdd vss ord_dcell
xck t0 vss vss vdd vdd ckd sky130_fd_sc_hd__clkbuf_1
cw_t0 t0 0 1.7f
cw_t1 t1 0 1.7f
vd dsrc 0 pwl(0 0 5.708n 0 5.788n {vdd} 12.008n {vdd} 12.088n 0 14.438n 0 14.518n {vdd} 16.878n {vdd} 16.958n 0 19.418n 0 19.498n {vdd} 21.898n {vdd} 21.978n 0 24.413n 0 24.493n {vdd} 26.903n {vdd} 26.983n 0 29.428n 0 29.508n {vdd} 31.888n {vdd} 31.968n 0 35.258n 0 35.338n {vdd} 37.858n {vdd} 37.938n 0 38.808n 0 38.888n {vdd} 41.908n {vdd} 41.988n 0 44.410n 0 44.490n {vdd} 46.906n {vdd} 46.986n 0 49.416n 0 49.496n {vdd} 51.900n {vdd} 51.980n 0 55.908n 0 55.988n {vdd} 59.423n {vdd} 59.503n 0 61.893n 0 61.973n {vdd} 65.308n {vdd} 65.388n 0 69.908n 0 69.988n {vdd})
xdb dsrc vss vss vdd vdd d sky130_fd_sc_hd__clkbuf_1
xdut t0 t1 d r vdd vss ord_dmux2
* A second copy with its inputs swapped and D low passes the line's T1 through its T0 input: its delay against
* the first copy's T1 delay is the cell's own asymmetry (the two taps' different edges cancel out).
xsym t1 t0 vss r2 vdd vss ord_dmux2
xld2 r2 vdd vdd vss vss vdd vdd qld2 sky130_fd_sc_hd__dfrtp_1
cw_r2 r2 0 3.4f
xld r vdd vdd vss vss vdd vdd qld sky130_fd_sc_hd__dfrtp_1
cw_r r 0 3.4f
* Both copies start with their flop's output low (T0 selected), so that cycle 2 is a T0 cycle.
.ic v(xdut.q)=0 v(xsym.q)=0
.tran 10p 78.75n
* Rising edges of T0 (a), T1 (b) and R (r), falling edges of R (f) and T1 (e), cycle by cycle.
.meas tran a1 when v(t0)={vdd/2} rise=1
.meas tran b1 when v(t1)={vdd/2} rise=1
.meas tran r1 when v(r)={vdd/2} rise=1
.meas tran f1 when v(r)={vdd/2} fall=1
.meas tran a2 when v(t0)={vdd/2} rise=2
.meas tran b2 when v(t1)={vdd/2} rise=2
.meas tran r2 when v(r)={vdd/2} rise=2
.meas tran f2 when v(r)={vdd/2} fall=2
.meas tran a3 when v(t0)={vdd/2} rise=3
.meas tran b3 when v(t1)={vdd/2} rise=3
.meas tran r3 when v(r)={vdd/2} rise=3
.meas tran f3 when v(r)={vdd/2} fall=3
.meas tran a4 when v(t0)={vdd/2} rise=4
.meas tran b4 when v(t1)={vdd/2} rise=4
.meas tran r4 when v(r)={vdd/2} rise=4
.meas tran f4 when v(r)={vdd/2} fall=4
.meas tran a5 when v(t0)={vdd/2} rise=5
.meas tran b5 when v(t1)={vdd/2} rise=5
.meas tran r5 when v(r)={vdd/2} rise=5
.meas tran f5 when v(r)={vdd/2} fall=5
.meas tran a6 when v(t0)={vdd/2} rise=6
.meas tran b6 when v(t1)={vdd/2} rise=6
.meas tran r6 when v(r)={vdd/2} rise=6
.meas tran f6 when v(r)={vdd/2} fall=6
.meas tran a7 when v(t0)={vdd/2} rise=7
.meas tran b7 when v(t1)={vdd/2} rise=7
.meas tran r7 when v(r)={vdd/2} rise=7
.meas tran f7 when v(r)={vdd/2} fall=7
.meas tran a8 when v(t0)={vdd/2} rise=8
.meas tran b8 when v(t1)={vdd/2} rise=8
.meas tran r8 when v(r)={vdd/2} rise=8
.meas tran f8 when v(r)={vdd/2} fall=8
.meas tran a9 when v(t0)={vdd/2} rise=9
.meas tran b9 when v(t1)={vdd/2} rise=9
.meas tran r9 when v(r)={vdd/2} rise=9
.meas tran f9 when v(r)={vdd/2} fall=9
.meas tran a10 when v(t0)={vdd/2} rise=10
.meas tran b10 when v(t1)={vdd/2} rise=10
.meas tran r10 when v(r)={vdd/2} rise=10
.meas tran f10 when v(r)={vdd/2} fall=10
.meas tran a11 when v(t0)={vdd/2} rise=11
.meas tran b11 when v(t1)={vdd/2} rise=11
.meas tran r11 when v(r)={vdd/2} rise=11
.meas tran f11 when v(r)={vdd/2} fall=11
.meas tran a12 when v(t0)={vdd/2} rise=12
.meas tran b12 when v(t1)={vdd/2} rise=12
.meas tran r12 when v(r)={vdd/2} rise=12
.meas tran f12 when v(r)={vdd/2} fall=12
.meas tran a13 when v(t0)={vdd/2} rise=13
.meas tran b13 when v(t1)={vdd/2} rise=13
.meas tran r13 when v(r)={vdd/2} rise=13
.meas tran f13 when v(r)={vdd/2} fall=13
.meas tran a14 when v(t0)={vdd/2} rise=14
.meas tran b14 when v(t1)={vdd/2} rise=14
.meas tran r14 when v(r)={vdd/2} rise=14
.meas tran f14 when v(r)={vdd/2} fall=14
.meas tran a15 when v(t0)={vdd/2} rise=15
.meas tran b15 when v(t1)={vdd/2} rise=15
.meas tran r15 when v(r)={vdd/2} rise=15
.meas tran f15 when v(r)={vdd/2} fall=15
.meas tran a16 when v(t0)={vdd/2} rise=16
.meas tran b16 when v(t1)={vdd/2} rise=16
.meas tran r16 when v(r)={vdd/2} rise=16
.meas tran f16 when v(r)={vdd/2} fall=16
.meas tran a17 when v(t0)={vdd/2} rise=17
.meas tran b17 when v(t1)={vdd/2} rise=17
.meas tran r17 when v(r)={vdd/2} rise=17
.meas tran f17 when v(r)={vdd/2} fall=17
.meas tran a18 when v(t0)={vdd/2} rise=18
.meas tran b18 when v(t1)={vdd/2} rise=18
.meas tran r18 when v(r)={vdd/2} rise=18
.meas tran f18 when v(r)={vdd/2} fall=18
.meas tran a19 when v(t0)={vdd/2} rise=19
.meas tran b19 when v(t1)={vdd/2} rise=19
.meas tran r19 when v(r)={vdd/2} rise=19
.meas tran f19 when v(r)={vdd/2} fall=19
.meas tran a20 when v(t0)={vdd/2} rise=20
.meas tran b20 when v(t1)={vdd/2} rise=20
.meas tran r20 when v(r)={vdd/2} rise=20
.meas tran f20 when v(r)={vdd/2} fall=20
.meas tran a21 when v(t0)={vdd/2} rise=21
.meas tran b21 when v(t1)={vdd/2} rise=21
.meas tran r21 when v(r)={vdd/2} rise=21
.meas tran f21 when v(r)={vdd/2} fall=21
.meas tran a22 when v(t0)={vdd/2} rise=22
.meas tran b22 when v(t1)={vdd/2} rise=22
.meas tran r22 when v(r)={vdd/2} rise=22
.meas tran f22 when v(r)={vdd/2} fall=22
.meas tran a23 when v(t0)={vdd/2} rise=23
.meas tran b23 when v(t1)={vdd/2} rise=23
.meas tran r23 when v(r)={vdd/2} rise=23
.meas tran f23 when v(r)={vdd/2} fall=23
.meas tran a24 when v(t0)={vdd/2} rise=24
.meas tran b24 when v(t1)={vdd/2} rise=24
.meas tran r24 when v(r)={vdd/2} rise=24
.meas tran f24 when v(r)={vdd/2} fall=24
.meas tran a25 when v(t0)={vdd/2} rise=25
.meas tran b25 when v(t1)={vdd/2} rise=25
.meas tran r25 when v(r)={vdd/2} rise=25
.meas tran f25 when v(r)={vdd/2} fall=25
.meas tran a26 when v(t0)={vdd/2} rise=26
.meas tran b26 when v(t1)={vdd/2} rise=26
.meas tran r26 when v(r)={vdd/2} rise=26
.meas tran f26 when v(r)={vdd/2} fall=26
.meas tran a27 when v(t0)={vdd/2} rise=27
.meas tran b27 when v(t1)={vdd/2} rise=27
.meas tran r27 when v(r)={vdd/2} rise=27
.meas tran f27 when v(r)={vdd/2} fall=27
.meas tran a28 when v(t0)={vdd/2} rise=28
.meas tran b28 when v(t1)={vdd/2} rise=28
.meas tran r28 when v(r)={vdd/2} rise=28
.meas tran f28 when v(r)={vdd/2} fall=28
.meas tran a29 when v(t0)={vdd/2} rise=29
.meas tran b29 when v(t1)={vdd/2} rise=29
.meas tran r29 when v(r)={vdd/2} rise=29
.meas tran f29 when v(r)={vdd/2} fall=29
.meas tran a30 when v(t0)={vdd/2} rise=30
.meas tran b30 when v(t1)={vdd/2} rise=30
.meas tran r30 when v(r)={vdd/2} rise=30
.meas tran f30 when v(r)={vdd/2} fall=30
.meas tran a31 when v(t0)={vdd/2} rise=31
.meas tran b31 when v(t1)={vdd/2} rise=31
.meas tran r31 when v(r)={vdd/2} rise=31
.meas tran f31 when v(r)={vdd/2} fall=31
.meas tran e3 when v(t1)={vdd/2} fall=3
.meas tran per param='2.5e-9'
* Delay from T0 (cycle 2, D = 0 since the start) and from T1 (cycle 4, D = 1 since cycle 3).
.meas tran dly_t0_ps param='(r2-a2)*1e12'
.meas tran dly_t1_ps param='(r4-b4)*1e12'
.meas tran dly_diff_ps param='dly_t1_ps-dly_t0_ps'
.meas tran stage_ps param='(b2-a2)*1e12'
.meas tran dsym when v(r2)={vdd/2} rise=4
.meas tran dly_t1_swapped_ps param='(dsym-b4)*1e12'
.meas tran asym_ps param='dly_t1_ps-dly_t1_swapped_ps'
.meas tran vc_lock_v param='vlock'
.meas tran centre_mux_ps param='-dly_diff_ps/2'
.meas tran centre_mux_codes param='-dly_diff_ps/2/(stage_ps/32)'
.meas tran half_asym_ps param='asym_ps/2'
* 10-90% edges: the taps' rising edges, and R's rise and fall.
.meas tran t0r trig v(t0) val={0.1*vdd} rise=2 targ v(t0) val={0.9*vdd} rise=2
.meas tran t1r trig v(t1) val={0.1*vdd} rise=2 targ v(t1) val={0.9*vdd} rise=2
.meas tran rr trig v(r) val={0.1*vdd} rise=3 targ v(r) val={0.9*vdd} rise=3
.meas tran rf trig v(r) val={0.9*vdd} fall=3 targ v(r) val={0.1*vdd} fall=3
.meas tran t0_edge_ps param='t0r*1e12'
.meas tran t1_edge_ps param='t1r*1e12'
.meas tran r_rise_ps param='rr*1e12'
.meas tran r_fall_ps param='rf*1e12'
* Cycle n is good when R's rising edge follows T0's or T1's edge of that cycle by that path's delay (25 ps)
* and R's high and low times exceed 30% of a period; a glitch or a missing edge shifts the order of edges
* and fails the cycles after it too.
.meas tran g2 param='((abs(r2-a2-dly_t0_ps*1e-12)<25e-12) || (abs(r2-b2-dly_t1_ps*1e-12)<25e-12)) && (f2-r2 > 0.3*per) && (r3-f2 > 0.3*per) ? 0 : 1'
.meas tran u2 param='abs(r2-b2-dly_t1_ps*1e-12)<25e-12 ? 1 : 0'
.meas tran g3 param='((abs(r3-a3-dly_t0_ps*1e-12)<25e-12) || (abs(r3-b3-dly_t1_ps*1e-12)<25e-12)) && (f3-r3 > 0.3*per) && (r4-f3 > 0.3*per) ? 0 : 1'
.meas tran u3 param='abs(r3-b3-dly_t1_ps*1e-12)<25e-12 ? 1 : 0'
.meas tran g4 param='((abs(r4-a4-dly_t0_ps*1e-12)<25e-12) || (abs(r4-b4-dly_t1_ps*1e-12)<25e-12)) && (f4-r4 > 0.3*per) && (r5-f4 > 0.3*per) ? 0 : 1'
.meas tran u4 param='abs(r4-b4-dly_t1_ps*1e-12)<25e-12 ? 1 : 0'
.meas tran g5 param='((abs(r5-a5-dly_t0_ps*1e-12)<25e-12) || (abs(r5-b5-dly_t1_ps*1e-12)<25e-12)) && (f5-r5 > 0.3*per) && (r6-f5 > 0.3*per) ? 0 : 1'
.meas tran u5 param='abs(r5-b5-dly_t1_ps*1e-12)<25e-12 ? 1 : 0'
.meas tran g6 param='((abs(r6-a6-dly_t0_ps*1e-12)<25e-12) || (abs(r6-b6-dly_t1_ps*1e-12)<25e-12)) && (f6-r6 > 0.3*per) && (r7-f6 > 0.3*per) ? 0 : 1'
.meas tran u6 param='abs(r6-b6-dly_t1_ps*1e-12)<25e-12 ? 1 : 0'
.meas tran g7 param='((abs(r7-a7-dly_t0_ps*1e-12)<25e-12) || (abs(r7-b7-dly_t1_ps*1e-12)<25e-12)) && (f7-r7 > 0.3*per) && (r8-f7 > 0.3*per) ? 0 : 1'
.meas tran u7 param='abs(r7-b7-dly_t1_ps*1e-12)<25e-12 ? 1 : 0'
.meas tran g8 param='((abs(r8-a8-dly_t0_ps*1e-12)<25e-12) || (abs(r8-b8-dly_t1_ps*1e-12)<25e-12)) && (f8-r8 > 0.3*per) && (r9-f8 > 0.3*per) ? 0 : 1'
.meas tran u8 param='abs(r8-b8-dly_t1_ps*1e-12)<25e-12 ? 1 : 0'
.meas tran g9 param='((abs(r9-a9-dly_t0_ps*1e-12)<25e-12) || (abs(r9-b9-dly_t1_ps*1e-12)<25e-12)) && (f9-r9 > 0.3*per) && (r10-f9 > 0.3*per) ? 0 : 1'
.meas tran u9 param='abs(r9-b9-dly_t1_ps*1e-12)<25e-12 ? 1 : 0'
.meas tran g10 param='((abs(r10-a10-dly_t0_ps*1e-12)<25e-12) || (abs(r10-b10-dly_t1_ps*1e-12)<25e-12)) && (f10-r10 > 0.3*per) && (r11-f10 > 0.3*per) ? 0 : 1'
.meas tran u10 param='abs(r10-b10-dly_t1_ps*1e-12)<25e-12 ? 1 : 0'
.meas tran g11 param='((abs(r11-a11-dly_t0_ps*1e-12)<25e-12) || (abs(r11-b11-dly_t1_ps*1e-12)<25e-12)) && (f11-r11 > 0.3*per) && (r12-f11 > 0.3*per) ? 0 : 1'
.meas tran u11 param='abs(r11-b11-dly_t1_ps*1e-12)<25e-12 ? 1 : 0'
.meas tran g12 param='((abs(r12-a12-dly_t0_ps*1e-12)<25e-12) || (abs(r12-b12-dly_t1_ps*1e-12)<25e-12)) && (f12-r12 > 0.3*per) && (r13-f12 > 0.3*per) ? 0 : 1'
.meas tran u12 param='abs(r12-b12-dly_t1_ps*1e-12)<25e-12 ? 1 : 0'
.meas tran g13 param='((abs(r13-a13-dly_t0_ps*1e-12)<25e-12) || (abs(r13-b13-dly_t1_ps*1e-12)<25e-12)) && (f13-r13 > 0.3*per) && (r14-f13 > 0.3*per) ? 0 : 1'
.meas tran u13 param='abs(r13-b13-dly_t1_ps*1e-12)<25e-12 ? 1 : 0'
.meas tran g14 param='((abs(r14-a14-dly_t0_ps*1e-12)<25e-12) || (abs(r14-b14-dly_t1_ps*1e-12)<25e-12)) && (f14-r14 > 0.3*per) && (r15-f14 > 0.3*per) ? 0 : 1'
.meas tran u14 param='abs(r14-b14-dly_t1_ps*1e-12)<25e-12 ? 1 : 0'
.meas tran g15 param='((abs(r15-a15-dly_t0_ps*1e-12)<25e-12) || (abs(r15-b15-dly_t1_ps*1e-12)<25e-12)) && (f15-r15 > 0.3*per) && (r16-f15 > 0.3*per) ? 0 : 1'
.meas tran u15 param='abs(r15-b15-dly_t1_ps*1e-12)<25e-12 ? 1 : 0'
.meas tran g16 param='((abs(r16-a16-dly_t0_ps*1e-12)<25e-12) || (abs(r16-b16-dly_t1_ps*1e-12)<25e-12)) && (f16-r16 > 0.3*per) && (r17-f16 > 0.3*per) ? 0 : 1'
.meas tran u16 param='abs(r16-b16-dly_t1_ps*1e-12)<25e-12 ? 1 : 0'
.meas tran g17 param='((abs(r17-a17-dly_t0_ps*1e-12)<25e-12) || (abs(r17-b17-dly_t1_ps*1e-12)<25e-12)) && (f17-r17 > 0.3*per) && (r18-f17 > 0.3*per) ? 0 : 1'
.meas tran u17 param='abs(r17-b17-dly_t1_ps*1e-12)<25e-12 ? 1 : 0'
.meas tran g18 param='((abs(r18-a18-dly_t0_ps*1e-12)<25e-12) || (abs(r18-b18-dly_t1_ps*1e-12)<25e-12)) && (f18-r18 > 0.3*per) && (r19-f18 > 0.3*per) ? 0 : 1'
.meas tran u18 param='abs(r18-b18-dly_t1_ps*1e-12)<25e-12 ? 1 : 0'
.meas tran g19 param='((abs(r19-a19-dly_t0_ps*1e-12)<25e-12) || (abs(r19-b19-dly_t1_ps*1e-12)<25e-12)) && (f19-r19 > 0.3*per) && (r20-f19 > 0.3*per) ? 0 : 1'
.meas tran u19 param='abs(r19-b19-dly_t1_ps*1e-12)<25e-12 ? 1 : 0'
.meas tran g20 param='((abs(r20-a20-dly_t0_ps*1e-12)<25e-12) || (abs(r20-b20-dly_t1_ps*1e-12)<25e-12)) && (f20-r20 > 0.3*per) && (r21-f20 > 0.3*per) ? 0 : 1'
.meas tran u20 param='abs(r20-b20-dly_t1_ps*1e-12)<25e-12 ? 1 : 0'
.meas tran g21 param='((abs(r21-a21-dly_t0_ps*1e-12)<25e-12) || (abs(r21-b21-dly_t1_ps*1e-12)<25e-12)) && (f21-r21 > 0.3*per) && (r22-f21 > 0.3*per) ? 0 : 1'
.meas tran u21 param='abs(r21-b21-dly_t1_ps*1e-12)<25e-12 ? 1 : 0'
.meas tran g22 param='((abs(r22-a22-dly_t0_ps*1e-12)<25e-12) || (abs(r22-b22-dly_t1_ps*1e-12)<25e-12)) && (f22-r22 > 0.3*per) && (r23-f22 > 0.3*per) ? 0 : 1'
.meas tran u22 param='abs(r22-b22-dly_t1_ps*1e-12)<25e-12 ? 1 : 0'
.meas tran g23 param='((abs(r23-a23-dly_t0_ps*1e-12)<25e-12) || (abs(r23-b23-dly_t1_ps*1e-12)<25e-12)) && (f23-r23 > 0.3*per) && (r24-f23 > 0.3*per) ? 0 : 1'
.meas tran u23 param='abs(r23-b23-dly_t1_ps*1e-12)<25e-12 ? 1 : 0'
.meas tran g24 param='((abs(r24-a24-dly_t0_ps*1e-12)<25e-12) || (abs(r24-b24-dly_t1_ps*1e-12)<25e-12)) && (f24-r24 > 0.3*per) && (r25-f24 > 0.3*per) ? 0 : 1'
.meas tran u24 param='abs(r24-b24-dly_t1_ps*1e-12)<25e-12 ? 1 : 0'
.meas tran g25 param='((abs(r25-a25-dly_t0_ps*1e-12)<25e-12) || (abs(r25-b25-dly_t1_ps*1e-12)<25e-12)) && (f25-r25 > 0.3*per) && (r26-f25 > 0.3*per) ? 0 : 1'
.meas tran u25 param='abs(r25-b25-dly_t1_ps*1e-12)<25e-12 ? 1 : 0'
.meas tran g26 param='((abs(r26-a26-dly_t0_ps*1e-12)<25e-12) || (abs(r26-b26-dly_t1_ps*1e-12)<25e-12)) && (f26-r26 > 0.3*per) && (r27-f26 > 0.3*per) ? 0 : 1'
.meas tran u26 param='abs(r26-b26-dly_t1_ps*1e-12)<25e-12 ? 1 : 0'
.meas tran g27 param='((abs(r27-a27-dly_t0_ps*1e-12)<25e-12) || (abs(r27-b27-dly_t1_ps*1e-12)<25e-12)) && (f27-r27 > 0.3*per) && (r28-f27 > 0.3*per) ? 0 : 1'
.meas tran u27 param='abs(r27-b27-dly_t1_ps*1e-12)<25e-12 ? 1 : 0'
.meas tran g28 param='((abs(r28-a28-dly_t0_ps*1e-12)<25e-12) || (abs(r28-b28-dly_t1_ps*1e-12)<25e-12)) && (f28-r28 > 0.3*per) && (r29-f28 > 0.3*per) ? 0 : 1'
.meas tran u28 param='abs(r28-b28-dly_t1_ps*1e-12)<25e-12 ? 1 : 0'
.meas tran g29 param='((abs(r29-a29-dly_t0_ps*1e-12)<25e-12) || (abs(r29-b29-dly_t1_ps*1e-12)<25e-12)) && (f29-r29 > 0.3*per) && (r30-f29 > 0.3*per) ? 0 : 1'
.meas tran u29 param='abs(r29-b29-dly_t1_ps*1e-12)<25e-12 ? 1 : 0'
.meas tran g30 param='((abs(r30-a30-dly_t0_ps*1e-12)<25e-12) || (abs(r30-b30-dly_t1_ps*1e-12)<25e-12)) && (f30-r30 > 0.3*per) && (r31-f30 > 0.3*per) ? 0 : 1'
.meas tran u30 param='abs(r30-b30-dly_t1_ps*1e-12)<25e-12 ? 1 : 0'
.meas tran glitches param='g2+g3+g4+g5+g6+g7+g8+g9+g10+g11+g12+g13+g14+g15+g16+g17+g18+g19+g20+g21+g22+g23+g24+g25+g26+g27+g28+g29+g30'
.meas tran cycles_t1 param='u2+u3+u4+u5+u6+u7+u8+u9+u10+u11+u12+u13+u14+u15+u16+u17+u18+u19+u20+u21+u22+u23+u24+u25+u26+u27+u28+u29+u30'
.meas tran switches param='(u3!=u2?1:0)+(u4!=u3?1:0)+(u5!=u4?1:0)+(u6!=u5?1:0)+(u7!=u6?1:0)+(u8!=u7?1:0)+(u9!=u8?1:0)+(u10!=u9?1:0)+(u11!=u10?1:0)+(u12!=u11?1:0)+(u13!=u12?1:0)+(u14!=u13?1:0)+(u15!=u14?1:0)+(u16!=u15?1:0)+(u17!=u16?1:0)+(u18!=u17?1:0)+(u19!=u18?1:0)+(u20!=u19?1:0)+(u21!=u20?1:0)+(u22!=u21?1:0)+(u23!=u22?1:0)+(u24!=u23?1:0)+(u25!=u24?1:0)+(u26!=u25?1:0)+(u27!=u26?1:0)+(u28!=u27?1:0)+(u29!=u28?1:0)+(u30!=u29?1:0)'
.meas tran cycles param='29'
* The selection's switching instants (the select S crossing VDD/2, first 8 after the start) against the window
* where both taps are low: from T1's last fall (lo) and to T0's next rise (hi), in ps; both must be positive.
.meas tran sw1 when v(xdut.s)={vdd/2} cross=1 td=3n
.meas tran lo1_ps param='(sw1-(e3+floor((sw1-e3)/per)*per))*1e12'
.meas tran hi1_ps param='((a3+(floor((sw1-a3)/per)+1)*per)-sw1)*1e12'
.meas tran sw2 when v(xdut.s)={vdd/2} cross=2 td=3n
.meas tran lo2_ps param='(sw2-(e3+floor((sw2-e3)/per)*per))*1e12'
.meas tran hi2_ps param='((a3+(floor((sw2-a3)/per)+1)*per)-sw2)*1e12'
.meas tran sw3 when v(xdut.s)={vdd/2} cross=3 td=3n
.meas tran lo3_ps param='(sw3-(e3+floor((sw3-e3)/per)*per))*1e12'
.meas tran hi3_ps param='((a3+(floor((sw3-a3)/per)+1)*per)-sw3)*1e12'
.meas tran sw4 when v(xdut.s)={vdd/2} cross=4 td=3n
.meas tran lo4_ps param='(sw4-(e3+floor((sw4-e3)/per)*per))*1e12'
.meas tran hi4_ps param='((a3+(floor((sw4-a3)/per)+1)*per)-sw4)*1e12'
.meas tran sw5 when v(xdut.s)={vdd/2} cross=5 td=3n
.meas tran lo5_ps param='(sw5-(e3+floor((sw5-e3)/per)*per))*1e12'
.meas tran hi5_ps param='((a3+(floor((sw5-a3)/per)+1)*per)-sw5)*1e12'
.meas tran sw6 when v(xdut.s)={vdd/2} cross=6 td=3n
.meas tran lo6_ps param='(sw6-(e3+floor((sw6-e3)/per)*per))*1e12'
.meas tran hi6_ps param='((a3+(floor((sw6-a3)/per)+1)*per)-sw6)*1e12'
.meas tran sw7 when v(xdut.s)={vdd/2} cross=7 td=3n
.meas tran lo7_ps param='(sw7-(e3+floor((sw7-e3)/per)*per))*1e12'
.meas tran hi7_ps param='((a3+(floor((sw7-a3)/per)+1)*per)-sw7)*1e12'
.meas tran sw8 when v(xdut.s)={vdd/2} cross=8 td=3n
.meas tran lo8_ps param='(sw8-(e3+floor((sw8-e3)/per)*per))*1e12'
.meas tran hi8_ps param='((a3+(floor((sw8-a3)/per)+1)*per)-sw8)*1e12'
.meas tran win_lo_min_ps param='min(min(min(min(min(min(min(lo1_ps,lo2_ps),lo3_ps),lo4_ps),lo5_ps),lo6_ps),lo7_ps),lo8_ps)'
.meas tran win_hi_min_ps param='min(min(min(min(min(min(min(hi1_ps,hi2_ps),hi3_ps),hi4_ps),hi5_ps),hi6_ps),hi7_ps),hi8_ps)'
.end
