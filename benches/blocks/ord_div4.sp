ord_div4 block deck: TSPC divide-by-4 at 400 and 200 MHz, parked by EN with the reference stopped for 1 ms, restarted
* Bench blk_ord_div4: `signoff sim signoff/ordith.toml blk_ord_div4 --corner tt` (ss, ff likewise).
*
* Two copies in one run: xdut4 divides a 400 MHz reference, xdut2 a 200 MHz one. Each CK comes from two pulse
* sources with 80 ps edges, one that stops after a count of pulses and one that starts after the stop, joined by
* a kit gate (sky130_fd_sc_hd__or2_1 for the 400 MHz copy, which stops CK low; sky130_fd_sc_hd__nor2_1 of the
* complements for the 200 MHz copy, which stops it high), then a kit sky130_fd_sc_hd__clkbuf_2 (standing for the
* reference's input buffer). RST_B and each EN come from pwl sources through kit sky130_fd_sc_hd__buf_1 cells
* (the logic's registers).
* Sequence. RST_B low until 3.1 ns, then high for the rest of the run; EN high from the start.
*   400 MHz copy: EN falls at 36 ns with CK running; CK stops low after its falling edge at 41.55 ns; CK
*   restarts with a rising edge at 1040002.8 ns; EN rises at 1040004 ns, while CK is high.
*   200 MHz copy: CK stops high after its rising edge at 40.3 ns; EN falls at 44 ns with CK stopped; EN rises at
*   1040000 ns, CK still stopped high; CK restarts (falls) at 1040002.8 ns, first rising edge at 1040005.3 ns.
* Load at Q of the 400 MHz copy: the clock pins of 20 kit sky130_fd_sc_hd__dfxtp_1 flops (1.79 fF each in the
* kit's typical Liberty), D low, Q open (the logic's registers), plus CW_Q4 = 17 fF for 200 um of met1 clock
* wire (0.085 fF/um). The 200 MHz copy has the same wire and CL_PINS2 = 36 fF, a plain capacitor equal to the
* 20 pins (the real pins are kept on one copy only, to keep the run short).
* The run's largest time step is 100 ns, so that the 1 ms stop costs about 1e4 steps; the edges set their own
* small steps (the pulse and pwl corners are breakpoints), and no source moves during the stop; a trial with a
* 60 us stop gave the same figures at 10 ns and 100 ns.
* Figures per copy (suffix _400 and _200):
*   q_period_ns (Q's first to second rising edge after reset; four reference periods expected), q_duty_pct,
*   q_rise_ps and q_fall_ps (10% to 90%), q_reset_max_mv (Q's highest voltage while RST_B is low),
*   first_rise_ns (RST_B 50% rising to Q's first 50% rising: Q rises at the second CK rising edge after the
*   release), ck_to_q_ps (that CK edge at 50% to Q at 50%), idd_ua (mean current of the DUT's own supply from
*   12 ns to 32 ns, a whole number of Q periods at both rates, the load included);
*   park_idd_na (mean DUT supply current from 0.1 ms to 1.039 ms, EN low and CK stopped);
*   park_<node>_min_mv / park_<node>_max_mv over that window, for the nodes that must stay high (A1, X1, A2, X2)
*   and low (Q, B2, and B1 on the copy stopped high), and park_b1_min_mv on the copy stopped low (B1 high);
*   restart_first_ns (the first CK rising edge after both EN has risen and CK has restarted, 50%, to Q's first
*   50% rising edge after the stop: Q must rise at the second CK rising edge, so one CK period plus ck_to_q is
*   expected: about 2.5 ns + ck_to_q at 400 MHz, 5 ns + ck_to_q at 200 MHz), restart_period_ns (Q's first to
*   second rising edge after the restart: four CK periods).

vdd vdd 0 {vdd}
vss vss 0 0
vdut4 vdut4 0 {vdd}
vdut2 vdut2 0 {vdd}
vrb rb 0 pwl(0 0 3.1n 0 3.18n {vdd})
xrb rb vss vss vdd vdd rst_b sky130_fd_sc_hd__buf_1

* ---- 400 MHz copy: CK stops low, EN falls before the stop and rises after the restart ----
* the reference before the stop (17 pulses, the last rising at 40.3 ns) and after it (from 1040002.8 ns), joined
vck4a c4a 0 pulse(0 {vdd} 0.3n 80p 80p 1.17n 2.5n 17)
vck4b c4b 0 pulse(0 {vdd} 1040002.8n 80p 80p 1.17n 2.5n)
xg4 c4a c4b vss vss vdd vdd g4 sky130_fd_sc_hd__or2_1
xck4 g4 vss vss vdd vdd ck4 sky130_fd_sc_hd__clkbuf_2
ven4 en4s 0 pwl(0 {vdd} 36n {vdd} 36.08n 0 1040004n 0 1040004.08n {vdd})
xen4 en4s vss vss vdd vdd en4 sky130_fd_sc_hd__buf_1
xdut4 ck4 rst_b en4 q4 vdut4 vss ord_div4
CW_Q4 q4 vss 17f
xl4_0 q4 vss vss vss vdd vdd lq4_0 sky130_fd_sc_hd__dfxtp_1
xl4_1 q4 vss vss vss vdd vdd lq4_1 sky130_fd_sc_hd__dfxtp_1
xl4_2 q4 vss vss vss vdd vdd lq4_2 sky130_fd_sc_hd__dfxtp_1
xl4_3 q4 vss vss vss vdd vdd lq4_3 sky130_fd_sc_hd__dfxtp_1
xl4_4 q4 vss vss vss vdd vdd lq4_4 sky130_fd_sc_hd__dfxtp_1
xl4_5 q4 vss vss vss vdd vdd lq4_5 sky130_fd_sc_hd__dfxtp_1
xl4_6 q4 vss vss vss vdd vdd lq4_6 sky130_fd_sc_hd__dfxtp_1
xl4_7 q4 vss vss vss vdd vdd lq4_7 sky130_fd_sc_hd__dfxtp_1
xl4_8 q4 vss vss vss vdd vdd lq4_8 sky130_fd_sc_hd__dfxtp_1
xl4_9 q4 vss vss vss vdd vdd lq4_9 sky130_fd_sc_hd__dfxtp_1
xl4_10 q4 vss vss vss vdd vdd lq4_10 sky130_fd_sc_hd__dfxtp_1
xl4_11 q4 vss vss vss vdd vdd lq4_11 sky130_fd_sc_hd__dfxtp_1
xl4_12 q4 vss vss vss vdd vdd lq4_12 sky130_fd_sc_hd__dfxtp_1
xl4_13 q4 vss vss vss vdd vdd lq4_13 sky130_fd_sc_hd__dfxtp_1
xl4_14 q4 vss vss vss vdd vdd lq4_14 sky130_fd_sc_hd__dfxtp_1
xl4_15 q4 vss vss vss vdd vdd lq4_15 sky130_fd_sc_hd__dfxtp_1
xl4_16 q4 vss vss vss vdd vdd lq4_16 sky130_fd_sc_hd__dfxtp_1
xl4_17 q4 vss vss vss vdd vdd lq4_17 sky130_fd_sc_hd__dfxtp_1
xl4_18 q4 vss vss vss vdd vdd lq4_18 sky130_fd_sc_hd__dfxtp_1
xl4_19 q4 vss vss vss vdd vdd lq4_19 sky130_fd_sc_hd__dfxtp_1
.meas tran per4 trig v(q4) val={vdd/2} rise=1 targ v(q4) val={vdd/2} rise=2
.meas tran hi4 trig v(q4) val={vdd/2} rise=1 targ v(q4) val={vdd/2} fall=1
.meas tran tr4 trig v(q4) val={0.1*vdd} rise=1 targ v(q4) val={0.9*vdd} rise=1
.meas tran tf4 trig v(q4) val={0.9*vdd} fall=1 targ v(q4) val={0.1*vdd} fall=1
.meas tran t14 trig v(rst_b) val={vdd/2} rise=1 targ v(q4) val={vdd/2} rise=1
.meas tran ia4 avg i(vdut4) from=12n to=32n
.meas tran tcq4 trig v(ck4) val={vdd/2} rise=4 targ v(q4) val={vdd/2} rise=1
.meas tran ck_to_q_ps_400 param='tcq4*1e12'
.meas tran qmx4 max v(q4) from=0.5n to=3.1n
.meas tran q_period_ns_400 param='per4*1e9'
.meas tran q_duty_pct_400 param='hi4/per4*100'
.meas tran q_rise_ps_400 param='tr4*1e12'
.meas tran q_fall_ps_400 param='tf4*1e12'
.meas tran first_rise_ns_400 param='t14*1e9'
.meas tran q_reset_max_mv_400 param='qmx4*1e3'
.meas tran idd_ua_400 param='-ia4*1e6'
.meas tran pi4 avg i(vdut4) from=0.1m to=1.039m
.meas tran park_idd_na_400 param='-pi4*1e9'
.meas tran pa14 min v(xdut4.a1) from=0.1m to=1.039m
.meas tran pb14 min v(xdut4.b1) from=0.1m to=1.039m
.meas tran px14 min v(xdut4.x1) from=0.1m to=1.039m
.meas tran pa24 min v(xdut4.a2) from=0.1m to=1.039m
.meas tran pb24 max v(xdut4.b2) from=0.1m to=1.039m
.meas tran px24 min v(xdut4.x2) from=0.1m to=1.039m
.meas tran pq4 max v(q4) from=0.1m to=1.039m
.meas tran park_a1_min_mv_400 param='pa14*1e3'
.meas tran park_b1_min_mv_400 param='pb14*1e3'
.meas tran park_x1_min_mv_400 param='px14*1e3'
.meas tran park_a2_min_mv_400 param='pa24*1e3'
.meas tran park_b2_max_mv_400 param='pb24*1e3'
.meas tran park_x2_min_mv_400 param='px24*1e3'
.meas tran park_q_max_mv_400 param='pq4*1e3'
.meas tran rs4 trig v(ck4) val={vdd/2} rise=1 td=1.0400045m targ v(q4) val={vdd/2} rise=1 td=1.04m
.meas tran rp4 trig v(q4) val={vdd/2} rise=1 td=1.04m targ v(q4) val={vdd/2} rise=2 td=1.04m
.meas tran restart_first_ns_400 param='rs4*1e9'
.meas tran restart_period_ns_400 param='rp4*1e9'

* ---- 200 MHz copy: CK stops high, EN falls and rises while it is stopped ----
* the reference's complement before the stop (8 pulses, CK's last rise at 40.3 ns) and after it (CK falls at
* 1040002.8 ns), joined by a NOR: CK is high while both are low
vck2a c2a 0 pulse(0 {vdd} 2.8n 80p 80p 2.42n 5n 8)
vck2b c2b 0 pulse(0 {vdd} 1040002.8n 80p 80p 2.42n 5n)
xg2 c2a c2b vss vss vdd vdd g2 sky130_fd_sc_hd__nor2_1
xck2 g2 vss vss vdd vdd ck2 sky130_fd_sc_hd__clkbuf_2
ven2 en2s 0 pwl(0 {vdd} 44n {vdd} 44.08n 0 1040000n 0 1040000.08n {vdd})
xen2 en2s vss vss vdd vdd en2 sky130_fd_sc_hd__buf_1
xdut2 ck2 rst_b en2 q2 vdut2 vss ord_div4
CW_Q2 q2 vss 17f
CL_PINS2 q2 vss 36f
.meas tran per2 trig v(q2) val={vdd/2} rise=1 targ v(q2) val={vdd/2} rise=2
.meas tran hi2 trig v(q2) val={vdd/2} rise=1 targ v(q2) val={vdd/2} fall=1
.meas tran tr2 trig v(q2) val={0.1*vdd} rise=1 targ v(q2) val={0.9*vdd} rise=1
.meas tran tf2 trig v(q2) val={0.9*vdd} fall=1 targ v(q2) val={0.1*vdd} fall=1
.meas tran t12 trig v(rst_b) val={vdd/2} rise=1 targ v(q2) val={vdd/2} rise=1
.meas tran ia2 avg i(vdut2) from=12n to=32n
.meas tran tcq2 trig v(ck2) val={vdd/2} rise=2 targ v(q2) val={vdd/2} rise=1
.meas tran ck_to_q_ps_200 param='tcq2*1e12'
.meas tran qmx2 max v(q2) from=0.5n to=3.1n
.meas tran q_period_ns_200 param='per2*1e9'
.meas tran q_duty_pct_200 param='hi2/per2*100'
.meas tran q_rise_ps_200 param='tr2*1e12'
.meas tran q_fall_ps_200 param='tf2*1e12'
.meas tran first_rise_ns_200 param='t12*1e9'
.meas tran q_reset_max_mv_200 param='qmx2*1e3'
.meas tran idd_ua_200 param='-ia2*1e6'
.meas tran pi2 avg i(vdut2) from=0.1m to=1.039m
.meas tran park_idd_na_200 param='-pi2*1e9'
.meas tran pa12 min v(xdut2.a1) from=0.1m to=1.039m
.meas tran pb12 max v(xdut2.b1) from=0.1m to=1.039m
.meas tran px12 min v(xdut2.x1) from=0.1m to=1.039m
.meas tran pa22 min v(xdut2.a2) from=0.1m to=1.039m
.meas tran pb22 max v(xdut2.b2) from=0.1m to=1.039m
.meas tran px22 min v(xdut2.x2) from=0.1m to=1.039m
.meas tran pq2 max v(q2) from=0.1m to=1.039m
.meas tran park_a1_min_mv_200 param='pa12*1e3'
.meas tran park_b1_max_mv_200 param='pb12*1e3'
.meas tran park_x1_min_mv_200 param='px12*1e3'
.meas tran park_a2_min_mv_200 param='pa22*1e3'
.meas tran park_b2_max_mv_200 param='pb22*1e3'
.meas tran park_x2_min_mv_200 param='px22*1e3'
.meas tran park_q_max_mv_200 param='pq2*1e3'
.meas tran rs2 trig v(ck2) val={vdd/2} rise=1 td=1.0400040m targ v(q2) val={vdd/2} rise=1 td=1.04m
.meas tran rp2 trig v(q2) val={vdd/2} rise=1 td=1.04m targ v(q2) val={vdd/2} rise=2 td=1.04m
.meas tran restart_first_ns_200 param='rs2*1e9'
.meas tran restart_period_ns_200 param='rp2*1e9'

.tran 10p 1.040035m 0 100n
.end
