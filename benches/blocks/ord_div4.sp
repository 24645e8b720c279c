ord_div4 block deck: TSPC divide-by-4 at 400 MHz and at 200 MHz, loaded by the logic's clock pins
* Bench blk_ord_div4: `signoff sim signoff/ordith.toml blk_ord_div4 --corner tt` (ss, ff likewise).
*
* Two copies in one run: xdut4 divides a 400 MHz reference, xdut2 a 200 MHz one. Each CK comes from a pulse
* with 80 ps edges through a kit sky130_fd_sc_hd__clkbuf_2 (standing for the reference's input buffer).
* RST_B comes from a pwl source through a kit sky130_fd_sc_hd__buf_1 (the logic's reset): low until
* 3.1 ns, with both references running, then high.
* Load at Q of the 400 MHz copy: the clock pins of 20 kit sky130_fd_sc_hd__dfxtp_1 flops (1.79 fF each in the
* kit's typical Liberty), D low, Q open (the logic's registers), plus CW_Q4 = 10 fF for 200 um of met1 clock
* wire (0.045 fF/um). The 200 MHz copy has the same wire and CL_PINS2 = 36 fF, a plain capacitor equal to the
* 20 pins (the real pins are kept on one copy only, to keep the run short).
* Figures per copy (suffix _400 and _200): q_period_ns (Q's first to second rising edge after reset; four
* reference periods expected), q_duty_pct, q_rise_ps and q_fall_ps (10% to 90%), q_reset_max_mv (Q's highest
* voltage while RST_B is low), first_rise_ns (RST_B 50% rising to Q's first 50% rising: Q rises at the
* second CK rising edge after the release), ck_to_q_ps (that CK edge at 50% to Q at 50%), idd_ua (mean current
* of the DUT's own supply from 12 ns to 32 ns, a whole number of Q periods at both rates, the load included).

vdd vdd 0 {vdd}
vss vss 0 0
vdut4 vdut4 0 {vdd}
vdut2 vdut2 0 {vdd}
vrb rb 0 pwl(0 0 3.1n 0 3.18n {vdd})
xrb rb vss vss vdd vdd rst_b sky130_fd_sc_hd__buf_1

* ---- 400 MHz copy ----
vck4 c4 0 pulse(0 {vdd} 0.3n 80p 80p 1.17n 2.5n)
xck4 c4 vss vss vdd vdd ck4 sky130_fd_sc_hd__clkbuf_2
xdut4 ck4 rst_b q4 vdut4 vss ord_div4
CW_Q4 q4 vss 10f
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

* ---- 200 MHz copy ----
vck2 c2 0 pulse(0 {vdd} 0.3n 80p 80p 2.42n 5n)
xck2 c2 vss vss vdd vdd ck2 sky130_fd_sc_hd__clkbuf_2
xdut2 ck2 rst_b q2 vdut2 vss ord_div4
CW_Q2 q2 vss 10f
CL_PINS2 q2 vss 36f
.meas tran per2 trig v(q2) val={vdd/2} rise=1 targ v(q2) val={vdd/2} rise=2
.meas tran hi2 trig v(q2) val={vdd/2} rise=1 targ v(q2) val={vdd/2} fall=1
.meas tran tr2 trig v(q2) val={0.1*vdd} rise=1 targ v(q2) val={0.9*vdd} rise=1
.meas tran tf2 trig v(q2) val={0.9*vdd} fall=1 targ v(q2) val={0.1*vdd} fall=1
.meas tran t12 trig v(rst_b) val={vdd/2} rise=1 targ v(q2) val={vdd/2} rise=1
.meas tran ia2 avg i(vdut2) from=12n to=32n
.meas tran tcq2 trig v(ck2) val={vdd/2} rise=3 targ v(q2) val={vdd/2} rise=1
.meas tran ck_to_q_ps_200 param='tcq2*1e12'
.meas tran qmx2 max v(q2) from=0.5n to=3.1n
.meas tran q_period_ns_200 param='per2*1e9'
.meas tran q_duty_pct_200 param='hi2/per2*100'
.meas tran q_rise_ps_200 param='tr2*1e12'
.meas tran q_fall_ps_200 param='tf2*1e12'
.meas tran first_rise_ns_200 param='t12*1e9'
.meas tran q_reset_max_mv_200 param='qmx2*1e3'
.meas tran idd_ua_200 param='-ia2*1e6'

.tran 10p 34n
.end
