ord_dsm block deck: four modulators (K = 0, 1, 16, 31) at 400 MHz; ones in 32 cycles and D's settling
* CK: REF (60 ps edges) -> sky130_fd_sc_hd__clkinv_2 -> ord_ibuf, as the line's input stage would give it.
* RST_B: a PWL (80 ps edges) through sky130_fd_sc_hd__clkbuf_1, released between clock edges.
* K: static, from sky130_fd_sc_hd__buf_1 cells with tied inputs (one high, one low), as logic flops would hold them.
* D: each loaded by a sky130_fd_sc_hd__dfxtp_1 D pin (ord_dmux2's D input is that pin) and 3 fF of wire.
* Printed: ones_k0, ones_k1, ones_k16, ones_k31 (D = 1 in the 32 cycles after reset; must be K), ones_err,
* k1_first_one_edge (must be 32: reset cleared the accumulator) and d_settle_ps (CK to D settled, K = 16).
vdd vdd 0 {vdd}
vss vss 0 0
vref refb 0 pulse({vdd} 0 201p 60p 60p 1190p 2500p)
xrb refb vss vss vdd vdd ref sky130_fd_sc_hd__clkinv_2
xib ref ck vdd vss ord_ibuf
vr rsrc 0 pwl(0 0 2.0n 0 2.08n {vdd})
xrs rsrc vss vss vdd vdd rst_b sky130_fd_sc_hd__clkbuf_1
xkh vdd vss vss vdd vdd khi sky130_fd_sc_hd__buf_1
xkl vss vss vss vdd vdd klo sky130_fd_sc_hd__buf_1
xm0 ck rst_b klo klo klo klo klo d0 vdd vss ord_dsm
xl0 vss d0 vss vss vdd vdd q0 sky130_fd_sc_hd__dfxtp_1
cw_d0 d0 0 3f
xm1 ck rst_b khi klo klo klo klo d1 vdd vss ord_dsm
xl1 vss d1 vss vss vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
cw_d1 d1 0 3f
xm16 ck rst_b klo klo klo klo khi d16 vdd vss ord_dsm
xl16 vss d16 vss vss vdd vdd q16 sky130_fd_sc_hd__dfxtp_1
cw_d16 d16 0 3f
xm31 ck rst_b khi khi khi khi khi d31 vdd vss ord_dsm
xl31 vss d31 vss vss vdd vdd q31 sky130_fd_sc_hd__dfxtp_1
cw_d31 d31 0 3f
.tran 50p 85.231n
* Clock edge m (m = 1..32) after the release is at about 2.731 ns + (m-1)*2.5 ns at the source;
* D is sampled half a period after each edge.
.meas tran v0_1 find v(d0) at=3.981n
.meas tran v0_2 find v(d0) at=6.481n
.meas tran v0_3 find v(d0) at=8.981n
.meas tran v0_4 find v(d0) at=11.481n
.meas tran v0_5 find v(d0) at=13.981n
.meas tran v0_6 find v(d0) at=16.481n
.meas tran v0_7 find v(d0) at=18.981n
.meas tran v0_8 find v(d0) at=21.481n
.meas tran v0_9 find v(d0) at=23.981n
.meas tran v0_10 find v(d0) at=26.481n
.meas tran v0_11 find v(d0) at=28.981n
.meas tran v0_12 find v(d0) at=31.481n
.meas tran v0_13 find v(d0) at=33.981n
.meas tran v0_14 find v(d0) at=36.481n
.meas tran v0_15 find v(d0) at=38.981n
.meas tran v0_16 find v(d0) at=41.481n
.meas tran v0_17 find v(d0) at=43.981n
.meas tran v0_18 find v(d0) at=46.481n
.meas tran v0_19 find v(d0) at=48.981n
.meas tran v0_20 find v(d0) at=51.481n
.meas tran v0_21 find v(d0) at=53.981n
.meas tran v0_22 find v(d0) at=56.481n
.meas tran v0_23 find v(d0) at=58.981n
.meas tran v0_24 find v(d0) at=61.481n
.meas tran v0_25 find v(d0) at=63.981n
.meas tran v0_26 find v(d0) at=66.481n
.meas tran v0_27 find v(d0) at=68.981n
.meas tran v0_28 find v(d0) at=71.481n
.meas tran v0_29 find v(d0) at=73.981n
.meas tran v0_30 find v(d0) at=76.481n
.meas tran v0_31 find v(d0) at=78.981n
.meas tran v0_32 find v(d0) at=81.481n
.meas tran ones_k0 param='(v0_1>0.5*vdd?1:0)+(v0_2>0.5*vdd?1:0)+(v0_3>0.5*vdd?1:0)+(v0_4>0.5*vdd?1:0)+(v0_5>0.5*vdd?1:0)+(v0_6>0.5*vdd?1:0)+(v0_7>0.5*vdd?1:0)+(v0_8>0.5*vdd?1:0)+(v0_9>0.5*vdd?1:0)+(v0_10>0.5*vdd?1:0)+(v0_11>0.5*vdd?1:0)+(v0_12>0.5*vdd?1:0)+(v0_13>0.5*vdd?1:0)+(v0_14>0.5*vdd?1:0)+(v0_15>0.5*vdd?1:0)+(v0_16>0.5*vdd?1:0)+(v0_17>0.5*vdd?1:0)+(v0_18>0.5*vdd?1:0)+(v0_19>0.5*vdd?1:0)+(v0_20>0.5*vdd?1:0)+(v0_21>0.5*vdd?1:0)+(v0_22>0.5*vdd?1:0)+(v0_23>0.5*vdd?1:0)+(v0_24>0.5*vdd?1:0)+(v0_25>0.5*vdd?1:0)+(v0_26>0.5*vdd?1:0)+(v0_27>0.5*vdd?1:0)+(v0_28>0.5*vdd?1:0)+(v0_29>0.5*vdd?1:0)+(v0_30>0.5*vdd?1:0)+(v0_31>0.5*vdd?1:0)+(v0_32>0.5*vdd?1:0)'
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
.meas tran ones_err param='abs(ones_k0-0)+abs(ones_k1-1)+abs(ones_k16-16)+abs(ones_k31-31)'
* K = 1 from reset: the one carry must come after the 32nd edge (acc cleared by RST_B).
.meas tran k1_first_one when v(d1)={vdd/2} rise=1
.meas tran k1_first_one_edge param='floor((k1_first_one*1e9-2.731)/2.5+1.5)'
* D's settling after CK (K = 16 toggles D every cycle): CK at 50% to D at 90% (rise) or 10% (fall).
.meas tran d_settle_rise trig v(ck) val={vdd/2} rise=5 targ v(d16) val={0.9*vdd} rise=2
.meas tran d_settle_fall trig v(ck) val={vdd/2} rise=6 targ v(d16) val={0.1*vdd} fall=2
.meas tran d_settle_ps param='max(d_settle_rise,d_settle_fall)*1e12'
.end
