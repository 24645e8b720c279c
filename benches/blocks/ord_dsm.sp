ord_dsm block deck: four modulators (K = 1, 7, 16, 31) at 400 MHz; ones in 32 cycles, clock to D, reset
* CK: REF (60 ps edges) -> sky130_fd_sc_hd__clkinv_2 -> ord_ibuf, the line's input stage, whose output is T0.
* T0's other loads in the line stand beside the four CK inputs: a copy of ord_ibuf with its output open (one mux
* input's inverter, W = 0.65/1.3) and 3 fF of wire; with the four CK inputs that is about 14 fF, as on the line's T0.
* RST_B: a PWL (80 ps edges) through a sky130_fd_sc_hd__clkbuf_1 for each modulator, released between clock
* edges; asserted a second time after the 32 counted cycles, while CK runs and D of K = 31 is high.
* K: static, from sky130_fd_sc_hd__buf_1 cells with tied inputs (one high, one low), as logic flops would hold them.
* D: each loaded by a sky130_fd_sc_hd__dfxtp_1 D pin (ord_dmux2's D input is that pin) and 3 fF of wire.
* The four modulators have their own supply source vdm (same voltage) so that their current is measured alone.
* Printed: ones_kN (D = 1 over the 32 cycles after reset; must be N) and ones_err (their total error),
* k1_first_one_edge (must be 32: reset cleared the accumulator), d_settle_ps (CK pin at 50% to D at 90% or 10%,
* K = 16 toggles D every cycle), ripple_ps (CK pin to the carry C4 at 50% in K = 1 when the carry runs through all five
* bits, acc 31 + 1), rst_to_d_ps (RST_B pin at 50% to D of K = 31 at 10%), d_in_reset_mv (the highest D of the
* four over the second reset, one CK edge included), idd_ua (the four modulators' mean VDD current over the
* 32 cycles).
* The deck runs at 400 MHz (P = 2.5 ns); 200 MHz and the standby stops were checked in side runs (cells/ord_dsm.sch).
vdd vdd 0 {vdd}
vdm vdm 0 {vdd}
vss vss 0 0
vref refb 0 pulse({vdd} 0 201p 60p 60p 1.190n 2.500n)
xrb refb vss vss vdd vdd ref sky130_fd_sc_hd__clkinv_2
xib ref vdd ck vdd vss ord_ibuf
xibd ck vdd t0dum vdd vss ord_ibuf
cw_t0 ck 0 3f
vr rsrc 0 pwl(0 0 2.000n 0 2.080n {vdd} 86.106n {vdd} 86.186n 0 89.106n 0 89.186n {vdd})
xkh vdd vss vss vdd vdd khi sky130_fd_sc_hd__buf_1
xkl vss vss vss vdd vdd klo sky130_fd_sc_hd__buf_1
xrs1 rsrc vss vss vdd vdd rst1 sky130_fd_sc_hd__clkbuf_1
xm1 ck rst1 khi klo klo klo klo d1 vdm vss ord_dsm
xl1 vss d1 vss vss vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
cw_d1 d1 0 3f
xrs7 rsrc vss vss vdd vdd rst7 sky130_fd_sc_hd__clkbuf_1
xm7 ck rst7 khi khi khi klo klo d7 vdm vss ord_dsm
xl7 vss d7 vss vss vdd vdd q7 sky130_fd_sc_hd__dfxtp_1
cw_d7 d7 0 3f
xrs16 rsrc vss vss vdd vdd rst16 sky130_fd_sc_hd__clkbuf_1
xm16 ck rst16 klo klo klo klo khi d16 vdm vss ord_dsm
xl16 vss d16 vss vss vdd vdd q16 sky130_fd_sc_hd__dfxtp_1
cw_d16 d16 0 3f
xrs31 rsrc vss vss vdd vdd rst31 sky130_fd_sc_hd__clkbuf_1
xm31 ck rst31 khi khi khi khi khi d31 vdm vss ord_dsm
xl31 vss d31 vss vss vdd vdd q31 sky130_fd_sc_hd__dfxtp_1
cw_d31 d31 0 3f
.tran 50p 89.306n
* Clock edge m (m = 1..32) after the release is at 2.731 ns + (m-1)*2.5 ns at the source;
* D is sampled half a period after each edge.
.meas tran v1_1 find v(d1) at=3.981n
.meas tran v1_2 find v(d1) at=6.481n
.meas tran v1_3 find v(d1) at=8.981n
.meas tran v1_4 find v(d1) at=11.481n
.meas tran v1_5 find v(d1) at=13.981n
.meas tran v1_6 find v(d1) at=16.481n
.meas tran v1_7 find v(d1) at=18.981n
.meas tran v1_8 find v(d1) at=21.481n
.meas tran v1_9 find v(d1) at=23.981n
.meas tran v1_10 find v(d1) at=26.481n
.meas tran v1_11 find v(d1) at=28.981n
.meas tran v1_12 find v(d1) at=31.481n
.meas tran v1_13 find v(d1) at=33.981n
.meas tran v1_14 find v(d1) at=36.481n
.meas tran v1_15 find v(d1) at=38.981n
.meas tran v1_16 find v(d1) at=41.481n
.meas tran v1_17 find v(d1) at=43.981n
.meas tran v1_18 find v(d1) at=46.481n
.meas tran v1_19 find v(d1) at=48.981n
.meas tran v1_20 find v(d1) at=51.481n
.meas tran v1_21 find v(d1) at=53.981n
.meas tran v1_22 find v(d1) at=56.481n
.meas tran v1_23 find v(d1) at=58.981n
.meas tran v1_24 find v(d1) at=61.481n
.meas tran v1_25 find v(d1) at=63.981n
.meas tran v1_26 find v(d1) at=66.481n
.meas tran v1_27 find v(d1) at=68.981n
.meas tran v1_28 find v(d1) at=71.481n
.meas tran v1_29 find v(d1) at=73.981n
.meas tran v1_30 find v(d1) at=76.481n
.meas tran v1_31 find v(d1) at=78.981n
.meas tran v1_32 find v(d1) at=81.481n
.meas tran ones_k1 param='(v1_1>0.5*vdd?1:0)+(v1_2>0.5*vdd?1:0)+(v1_3>0.5*vdd?1:0)+(v1_4>0.5*vdd?1:0)+(v1_5>0.5*vdd?1:0)+(v1_6>0.5*vdd?1:0)+(v1_7>0.5*vdd?1:0)+(v1_8>0.5*vdd?1:0)+(v1_9>0.5*vdd?1:0)+(v1_10>0.5*vdd?1:0)+(v1_11>0.5*vdd?1:0)+(v1_12>0.5*vdd?1:0)+(v1_13>0.5*vdd?1:0)+(v1_14>0.5*vdd?1:0)+(v1_15>0.5*vdd?1:0)+(v1_16>0.5*vdd?1:0)+(v1_17>0.5*vdd?1:0)+(v1_18>0.5*vdd?1:0)+(v1_19>0.5*vdd?1:0)+(v1_20>0.5*vdd?1:0)+(v1_21>0.5*vdd?1:0)+(v1_22>0.5*vdd?1:0)+(v1_23>0.5*vdd?1:0)+(v1_24>0.5*vdd?1:0)+(v1_25>0.5*vdd?1:0)+(v1_26>0.5*vdd?1:0)+(v1_27>0.5*vdd?1:0)+(v1_28>0.5*vdd?1:0)+(v1_29>0.5*vdd?1:0)+(v1_30>0.5*vdd?1:0)+(v1_31>0.5*vdd?1:0)+(v1_32>0.5*vdd?1:0)'
.meas tran v7_1 find v(d7) at=3.981n
.meas tran v7_2 find v(d7) at=6.481n
.meas tran v7_3 find v(d7) at=8.981n
.meas tran v7_4 find v(d7) at=11.481n
.meas tran v7_5 find v(d7) at=13.981n
.meas tran v7_6 find v(d7) at=16.481n
.meas tran v7_7 find v(d7) at=18.981n
.meas tran v7_8 find v(d7) at=21.481n
.meas tran v7_9 find v(d7) at=23.981n
.meas tran v7_10 find v(d7) at=26.481n
.meas tran v7_11 find v(d7) at=28.981n
.meas tran v7_12 find v(d7) at=31.481n
.meas tran v7_13 find v(d7) at=33.981n
.meas tran v7_14 find v(d7) at=36.481n
.meas tran v7_15 find v(d7) at=38.981n
.meas tran v7_16 find v(d7) at=41.481n
.meas tran v7_17 find v(d7) at=43.981n
.meas tran v7_18 find v(d7) at=46.481n
.meas tran v7_19 find v(d7) at=48.981n
.meas tran v7_20 find v(d7) at=51.481n
.meas tran v7_21 find v(d7) at=53.981n
.meas tran v7_22 find v(d7) at=56.481n
.meas tran v7_23 find v(d7) at=58.981n
.meas tran v7_24 find v(d7) at=61.481n
.meas tran v7_25 find v(d7) at=63.981n
.meas tran v7_26 find v(d7) at=66.481n
.meas tran v7_27 find v(d7) at=68.981n
.meas tran v7_28 find v(d7) at=71.481n
.meas tran v7_29 find v(d7) at=73.981n
.meas tran v7_30 find v(d7) at=76.481n
.meas tran v7_31 find v(d7) at=78.981n
.meas tran v7_32 find v(d7) at=81.481n
.meas tran ones_k7 param='(v7_1>0.5*vdd?1:0)+(v7_2>0.5*vdd?1:0)+(v7_3>0.5*vdd?1:0)+(v7_4>0.5*vdd?1:0)+(v7_5>0.5*vdd?1:0)+(v7_6>0.5*vdd?1:0)+(v7_7>0.5*vdd?1:0)+(v7_8>0.5*vdd?1:0)+(v7_9>0.5*vdd?1:0)+(v7_10>0.5*vdd?1:0)+(v7_11>0.5*vdd?1:0)+(v7_12>0.5*vdd?1:0)+(v7_13>0.5*vdd?1:0)+(v7_14>0.5*vdd?1:0)+(v7_15>0.5*vdd?1:0)+(v7_16>0.5*vdd?1:0)+(v7_17>0.5*vdd?1:0)+(v7_18>0.5*vdd?1:0)+(v7_19>0.5*vdd?1:0)+(v7_20>0.5*vdd?1:0)+(v7_21>0.5*vdd?1:0)+(v7_22>0.5*vdd?1:0)+(v7_23>0.5*vdd?1:0)+(v7_24>0.5*vdd?1:0)+(v7_25>0.5*vdd?1:0)+(v7_26>0.5*vdd?1:0)+(v7_27>0.5*vdd?1:0)+(v7_28>0.5*vdd?1:0)+(v7_29>0.5*vdd?1:0)+(v7_30>0.5*vdd?1:0)+(v7_31>0.5*vdd?1:0)+(v7_32>0.5*vdd?1:0)'
.meas tran v16_1 find v(d16) at=3.981n
.meas tran v16_2 find v(d16) at=6.481n
.meas tran v16_3 find v(d16) at=8.981n
.meas tran v16_4 find v(d16) at=11.481n
.meas tran v16_5 find v(d16) at=13.981n
.meas tran v16_6 find v(d16) at=16.481n
.meas tran v16_7 find v(d16) at=18.981n
.meas tran v16_8 find v(d16) at=21.481n
.meas tran v16_9 find v(d16) at=23.981n
.meas tran v16_10 find v(d16) at=26.481n
.meas tran v16_11 find v(d16) at=28.981n
.meas tran v16_12 find v(d16) at=31.481n
.meas tran v16_13 find v(d16) at=33.981n
.meas tran v16_14 find v(d16) at=36.481n
.meas tran v16_15 find v(d16) at=38.981n
.meas tran v16_16 find v(d16) at=41.481n
.meas tran v16_17 find v(d16) at=43.981n
.meas tran v16_18 find v(d16) at=46.481n
.meas tran v16_19 find v(d16) at=48.981n
.meas tran v16_20 find v(d16) at=51.481n
.meas tran v16_21 find v(d16) at=53.981n
.meas tran v16_22 find v(d16) at=56.481n
.meas tran v16_23 find v(d16) at=58.981n
.meas tran v16_24 find v(d16) at=61.481n
.meas tran v16_25 find v(d16) at=63.981n
.meas tran v16_26 find v(d16) at=66.481n
.meas tran v16_27 find v(d16) at=68.981n
.meas tran v16_28 find v(d16) at=71.481n
.meas tran v16_29 find v(d16) at=73.981n
.meas tran v16_30 find v(d16) at=76.481n
.meas tran v16_31 find v(d16) at=78.981n
.meas tran v16_32 find v(d16) at=81.481n
.meas tran ones_k16 param='(v16_1>0.5*vdd?1:0)+(v16_2>0.5*vdd?1:0)+(v16_3>0.5*vdd?1:0)+(v16_4>0.5*vdd?1:0)+(v16_5>0.5*vdd?1:0)+(v16_6>0.5*vdd?1:0)+(v16_7>0.5*vdd?1:0)+(v16_8>0.5*vdd?1:0)+(v16_9>0.5*vdd?1:0)+(v16_10>0.5*vdd?1:0)+(v16_11>0.5*vdd?1:0)+(v16_12>0.5*vdd?1:0)+(v16_13>0.5*vdd?1:0)+(v16_14>0.5*vdd?1:0)+(v16_15>0.5*vdd?1:0)+(v16_16>0.5*vdd?1:0)+(v16_17>0.5*vdd?1:0)+(v16_18>0.5*vdd?1:0)+(v16_19>0.5*vdd?1:0)+(v16_20>0.5*vdd?1:0)+(v16_21>0.5*vdd?1:0)+(v16_22>0.5*vdd?1:0)+(v16_23>0.5*vdd?1:0)+(v16_24>0.5*vdd?1:0)+(v16_25>0.5*vdd?1:0)+(v16_26>0.5*vdd?1:0)+(v16_27>0.5*vdd?1:0)+(v16_28>0.5*vdd?1:0)+(v16_29>0.5*vdd?1:0)+(v16_30>0.5*vdd?1:0)+(v16_31>0.5*vdd?1:0)+(v16_32>0.5*vdd?1:0)'
.meas tran v31_1 find v(d31) at=3.981n
.meas tran v31_2 find v(d31) at=6.481n
.meas tran v31_3 find v(d31) at=8.981n
.meas tran v31_4 find v(d31) at=11.481n
.meas tran v31_5 find v(d31) at=13.981n
.meas tran v31_6 find v(d31) at=16.481n
.meas tran v31_7 find v(d31) at=18.981n
.meas tran v31_8 find v(d31) at=21.481n
.meas tran v31_9 find v(d31) at=23.981n
.meas tran v31_10 find v(d31) at=26.481n
.meas tran v31_11 find v(d31) at=28.981n
.meas tran v31_12 find v(d31) at=31.481n
.meas tran v31_13 find v(d31) at=33.981n
.meas tran v31_14 find v(d31) at=36.481n
.meas tran v31_15 find v(d31) at=38.981n
.meas tran v31_16 find v(d31) at=41.481n
.meas tran v31_17 find v(d31) at=43.981n
.meas tran v31_18 find v(d31) at=46.481n
.meas tran v31_19 find v(d31) at=48.981n
.meas tran v31_20 find v(d31) at=51.481n
.meas tran v31_21 find v(d31) at=53.981n
.meas tran v31_22 find v(d31) at=56.481n
.meas tran v31_23 find v(d31) at=58.981n
.meas tran v31_24 find v(d31) at=61.481n
.meas tran v31_25 find v(d31) at=63.981n
.meas tran v31_26 find v(d31) at=66.481n
.meas tran v31_27 find v(d31) at=68.981n
.meas tran v31_28 find v(d31) at=71.481n
.meas tran v31_29 find v(d31) at=73.981n
.meas tran v31_30 find v(d31) at=76.481n
.meas tran v31_31 find v(d31) at=78.981n
.meas tran v31_32 find v(d31) at=81.481n
.meas tran ones_k31 param='(v31_1>0.5*vdd?1:0)+(v31_2>0.5*vdd?1:0)+(v31_3>0.5*vdd?1:0)+(v31_4>0.5*vdd?1:0)+(v31_5>0.5*vdd?1:0)+(v31_6>0.5*vdd?1:0)+(v31_7>0.5*vdd?1:0)+(v31_8>0.5*vdd?1:0)+(v31_9>0.5*vdd?1:0)+(v31_10>0.5*vdd?1:0)+(v31_11>0.5*vdd?1:0)+(v31_12>0.5*vdd?1:0)+(v31_13>0.5*vdd?1:0)+(v31_14>0.5*vdd?1:0)+(v31_15>0.5*vdd?1:0)+(v31_16>0.5*vdd?1:0)+(v31_17>0.5*vdd?1:0)+(v31_18>0.5*vdd?1:0)+(v31_19>0.5*vdd?1:0)+(v31_20>0.5*vdd?1:0)+(v31_21>0.5*vdd?1:0)+(v31_22>0.5*vdd?1:0)+(v31_23>0.5*vdd?1:0)+(v31_24>0.5*vdd?1:0)+(v31_25>0.5*vdd?1:0)+(v31_26>0.5*vdd?1:0)+(v31_27>0.5*vdd?1:0)+(v31_28>0.5*vdd?1:0)+(v31_29>0.5*vdd?1:0)+(v31_30>0.5*vdd?1:0)+(v31_31>0.5*vdd?1:0)+(v31_32>0.5*vdd?1:0)'
.meas tran ones_err param='abs(ones_k1-1)+abs(ones_k7-7)+abs(ones_k16-16)+abs(ones_k31-31)'
* K = 1 from reset: the one carry must come after the 32nd edge (acc cleared by RST_B).
.meas tran k1_first_one when v(d1)={vdd/2} rise=1
.meas tran k1_first_one_edge param='floor((k1_first_one*1e9-2.731)/2.5+1.5)'
* CK pin rises once before the release (at 0.3 ns), so edge m after the release is CK rise m+1.
* D of K = 16: 0 after odd edges, 1 after even ones. Rise at edge 4, fall at edge 5.
.meas tran d_settle_rise trig v(ck) val={vdd/2} rise=5 targ v(d16) val={0.9*vdd} rise=2
.meas tran d_settle_fall trig v(ck) val={vdd/2} rise=6 targ v(d16) val={0.1*vdd} fall=2
.meas tran d_settle_ps param='max(d_settle_rise,d_settle_fall)*1e12'
* K = 1: acc reaches 31 at edge 31, and the carry then runs from bit 0 to C4 (its first rise).
.meas tran ripple trig v(ck) val={vdd/2} rise=32 targ v(xm1.c4) val={vdd/2} rise=1 td=77.731n
.meas tran ripple_ps param='ripple*1e12'
.meas tran d31_before find v(d31) at=86.106n
.meas tran rst_to_d trig v(rst31) val={vdd/2} fall=1 td=86.106n targ v(d31) val={0.1*vdd} fall=1 td=86.106n
.meas tran rst_to_d_ps param='rst_to_d*1e12'
.meas tran dmax1 max v(d1) from=87.106n to=89.106n
.meas tran dmax7 max v(d7) from=87.106n to=89.106n
.meas tran dmax16 max v(d16) from=87.106n to=89.106n
.meas tran dmax31 max v(d31) from=87.106n to=89.106n
.meas tran d_in_reset_mv param='1000*max(max(dmax1,dmax7),max(dmax16,dmax31))'
.meas tran idd_avg avg i(vdm) from=2.731n to=82.731n
.meas tran idd_ua param='-idd_avg*1e6'
.end
