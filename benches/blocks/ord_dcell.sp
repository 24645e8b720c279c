ord_dcell block deck: one stage's delay in each band at VC = 0.5, 0.9 and 1.3 V
* For each band (B1 B0 = 00 .. 11) and VC, a chain REF -> ord_ibuf -> D1 -> D2 -> D3 of real ord_dcell: D1 is the
* real driver of the stage under test D2, and D3 is its real load (as in the line, where a tap drives the next
* stage). VN and VP come from a real ord_vcvt per chain, its VC through 2 kohm (the loop filter's resistor).
* REF is a 60 ps edge through a kit clock buffer. Printed: the rising-edge delay of D2 (the one the line bench and
* the specification use, from IN rising to OUT rising at VDD/2) as d<band>_<vc>_ps with vc = 05, 09, 13, and the
* falling-edge delay as f<band>_<vc>_ps.
vdd vdd 0 {vdd}
vin a 0 pulse(0 {vdd} 200p 60p 60p 3.8n 8n)
xdrv a 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4
* band 0, VC = 0.5 V
vc0_05 vcs0_05 0 0.5
rc0_05 vcs0_05 vc0_05 2k
* VBN for the converters' keep-alive floor and the pumps' follower tails, from an ord_bias as in the IP
xbias_vbn_on vdd vbn_on vbp_on vdd 0 ord_bias
xv0_05 vc0_05 vdd vbn_on vn0_05 vp0_05 vdd 0 ord_vcvt
xi0_05 ref vdd t0_0_05 vdd 0 ord_ibuf
xs1_0_05 t0_0_05 t1_0_05 vn0_05 vp0_05 0 0 vdd 0 vdd 0 ord_dcell
xs2_0_05 t1_0_05 t2_0_05 vn0_05 vp0_05 0 0 vdd 0 vdd 0 ord_dcell
xs3_0_05 t2_0_05 t3_0_05 vn0_05 vp0_05 0 0 vdd 0 vdd 0 ord_dcell
.meas tran r0_05 trig v(t1_0_05) val={vdd/2} rise=1 targ v(t2_0_05) val={vdd/2} rise=1
.meas tran q0_05 trig v(t1_0_05) val={vdd/2} fall=1 targ v(t2_0_05) val={vdd/2} fall=1
.meas tran d0_05_ps param='r0_05*1e12'
.meas tran f0_05_ps param='q0_05*1e12'
* band 0, VC = 0.9 V
vc0_09 vcs0_09 0 0.9
rc0_09 vcs0_09 vc0_09 2k
xv0_09 vc0_09 vdd vbn_on vn0_09 vp0_09 vdd 0 ord_vcvt
xi0_09 ref vdd t0_0_09 vdd 0 ord_ibuf
xs1_0_09 t0_0_09 t1_0_09 vn0_09 vp0_09 0 0 vdd 0 vdd 0 ord_dcell
xs2_0_09 t1_0_09 t2_0_09 vn0_09 vp0_09 0 0 vdd 0 vdd 0 ord_dcell
xs3_0_09 t2_0_09 t3_0_09 vn0_09 vp0_09 0 0 vdd 0 vdd 0 ord_dcell
.meas tran r0_09 trig v(t1_0_09) val={vdd/2} rise=1 targ v(t2_0_09) val={vdd/2} rise=1
.meas tran q0_09 trig v(t1_0_09) val={vdd/2} fall=1 targ v(t2_0_09) val={vdd/2} fall=1
.meas tran d0_09_ps param='r0_09*1e12'
.meas tran f0_09_ps param='q0_09*1e12'
* band 0, VC = 1.3 V
vc0_13 vcs0_13 0 1.3
rc0_13 vcs0_13 vc0_13 2k
xv0_13 vc0_13 vdd vbn_on vn0_13 vp0_13 vdd 0 ord_vcvt
xi0_13 ref vdd t0_0_13 vdd 0 ord_ibuf
xs1_0_13 t0_0_13 t1_0_13 vn0_13 vp0_13 0 0 vdd 0 vdd 0 ord_dcell
xs2_0_13 t1_0_13 t2_0_13 vn0_13 vp0_13 0 0 vdd 0 vdd 0 ord_dcell
xs3_0_13 t2_0_13 t3_0_13 vn0_13 vp0_13 0 0 vdd 0 vdd 0 ord_dcell
.meas tran r0_13 trig v(t1_0_13) val={vdd/2} rise=1 targ v(t2_0_13) val={vdd/2} rise=1
.meas tran q0_13 trig v(t1_0_13) val={vdd/2} fall=1 targ v(t2_0_13) val={vdd/2} fall=1
.meas tran d0_13_ps param='r0_13*1e12'
.meas tran f0_13_ps param='q0_13*1e12'
* band 1, VC = 0.5 V
vc1_05 vcs1_05 0 0.5
rc1_05 vcs1_05 vc1_05 2k
xv1_05 vc1_05 vdd vbn_on vn1_05 vp1_05 vdd 0 ord_vcvt
xi1_05 ref vdd t0_1_05 vdd 0 ord_ibuf
xs1_1_05 t0_1_05 t1_1_05 vn1_05 vp1_05 vdd 0 vdd 0 vdd 0 ord_dcell
xs2_1_05 t1_1_05 t2_1_05 vn1_05 vp1_05 vdd 0 vdd 0 vdd 0 ord_dcell
xs3_1_05 t2_1_05 t3_1_05 vn1_05 vp1_05 vdd 0 vdd 0 vdd 0 ord_dcell
.meas tran r1_05 trig v(t1_1_05) val={vdd/2} rise=1 targ v(t2_1_05) val={vdd/2} rise=1
.meas tran q1_05 trig v(t1_1_05) val={vdd/2} fall=1 targ v(t2_1_05) val={vdd/2} fall=1
.meas tran d1_05_ps param='r1_05*1e12'
.meas tran f1_05_ps param='q1_05*1e12'
* band 1, VC = 0.9 V
vc1_09 vcs1_09 0 0.9
rc1_09 vcs1_09 vc1_09 2k
xv1_09 vc1_09 vdd vbn_on vn1_09 vp1_09 vdd 0 ord_vcvt
xi1_09 ref vdd t0_1_09 vdd 0 ord_ibuf
xs1_1_09 t0_1_09 t1_1_09 vn1_09 vp1_09 vdd 0 vdd 0 vdd 0 ord_dcell
xs2_1_09 t1_1_09 t2_1_09 vn1_09 vp1_09 vdd 0 vdd 0 vdd 0 ord_dcell
xs3_1_09 t2_1_09 t3_1_09 vn1_09 vp1_09 vdd 0 vdd 0 vdd 0 ord_dcell
.meas tran r1_09 trig v(t1_1_09) val={vdd/2} rise=1 targ v(t2_1_09) val={vdd/2} rise=1
.meas tran q1_09 trig v(t1_1_09) val={vdd/2} fall=1 targ v(t2_1_09) val={vdd/2} fall=1
.meas tran d1_09_ps param='r1_09*1e12'
.meas tran f1_09_ps param='q1_09*1e12'
* band 1, VC = 1.3 V
vc1_13 vcs1_13 0 1.3
rc1_13 vcs1_13 vc1_13 2k
xv1_13 vc1_13 vdd vbn_on vn1_13 vp1_13 vdd 0 ord_vcvt
xi1_13 ref vdd t0_1_13 vdd 0 ord_ibuf
xs1_1_13 t0_1_13 t1_1_13 vn1_13 vp1_13 vdd 0 vdd 0 vdd 0 ord_dcell
xs2_1_13 t1_1_13 t2_1_13 vn1_13 vp1_13 vdd 0 vdd 0 vdd 0 ord_dcell
xs3_1_13 t2_1_13 t3_1_13 vn1_13 vp1_13 vdd 0 vdd 0 vdd 0 ord_dcell
.meas tran r1_13 trig v(t1_1_13) val={vdd/2} rise=1 targ v(t2_1_13) val={vdd/2} rise=1
.meas tran q1_13 trig v(t1_1_13) val={vdd/2} fall=1 targ v(t2_1_13) val={vdd/2} fall=1
.meas tran d1_13_ps param='r1_13*1e12'
.meas tran f1_13_ps param='q1_13*1e12'
* band 2, VC = 0.5 V
vc2_05 vcs2_05 0 0.5
rc2_05 vcs2_05 vc2_05 2k
xv2_05 vc2_05 vdd vbn_on vn2_05 vp2_05 vdd 0 ord_vcvt
xi2_05 ref vdd t0_2_05 vdd 0 ord_ibuf
xs1_2_05 t0_2_05 t1_2_05 vn2_05 vp2_05 0 vdd vdd 0 vdd 0 ord_dcell
xs2_2_05 t1_2_05 t2_2_05 vn2_05 vp2_05 0 vdd vdd 0 vdd 0 ord_dcell
xs3_2_05 t2_2_05 t3_2_05 vn2_05 vp2_05 0 vdd vdd 0 vdd 0 ord_dcell
.meas tran r2_05 trig v(t1_2_05) val={vdd/2} rise=1 targ v(t2_2_05) val={vdd/2} rise=1
.meas tran q2_05 trig v(t1_2_05) val={vdd/2} fall=1 targ v(t2_2_05) val={vdd/2} fall=1
.meas tran d2_05_ps param='r2_05*1e12'
.meas tran f2_05_ps param='q2_05*1e12'
* band 2, VC = 0.9 V
vc2_09 vcs2_09 0 0.9
rc2_09 vcs2_09 vc2_09 2k
xv2_09 vc2_09 vdd vbn_on vn2_09 vp2_09 vdd 0 ord_vcvt
xi2_09 ref vdd t0_2_09 vdd 0 ord_ibuf
xs1_2_09 t0_2_09 t1_2_09 vn2_09 vp2_09 0 vdd vdd 0 vdd 0 ord_dcell
xs2_2_09 t1_2_09 t2_2_09 vn2_09 vp2_09 0 vdd vdd 0 vdd 0 ord_dcell
xs3_2_09 t2_2_09 t3_2_09 vn2_09 vp2_09 0 vdd vdd 0 vdd 0 ord_dcell
.meas tran r2_09 trig v(t1_2_09) val={vdd/2} rise=1 targ v(t2_2_09) val={vdd/2} rise=1
.meas tran q2_09 trig v(t1_2_09) val={vdd/2} fall=1 targ v(t2_2_09) val={vdd/2} fall=1
.meas tran d2_09_ps param='r2_09*1e12'
.meas tran f2_09_ps param='q2_09*1e12'
* band 2, VC = 1.3 V
vc2_13 vcs2_13 0 1.3
rc2_13 vcs2_13 vc2_13 2k
xv2_13 vc2_13 vdd vbn_on vn2_13 vp2_13 vdd 0 ord_vcvt
xi2_13 ref vdd t0_2_13 vdd 0 ord_ibuf
xs1_2_13 t0_2_13 t1_2_13 vn2_13 vp2_13 0 vdd vdd 0 vdd 0 ord_dcell
xs2_2_13 t1_2_13 t2_2_13 vn2_13 vp2_13 0 vdd vdd 0 vdd 0 ord_dcell
xs3_2_13 t2_2_13 t3_2_13 vn2_13 vp2_13 0 vdd vdd 0 vdd 0 ord_dcell
.meas tran r2_13 trig v(t1_2_13) val={vdd/2} rise=1 targ v(t2_2_13) val={vdd/2} rise=1
.meas tran q2_13 trig v(t1_2_13) val={vdd/2} fall=1 targ v(t2_2_13) val={vdd/2} fall=1
.meas tran d2_13_ps param='r2_13*1e12'
.meas tran f2_13_ps param='q2_13*1e12'
* band 3, VC = 0.5 V
vc3_05 vcs3_05 0 0.5
rc3_05 vcs3_05 vc3_05 2k
xv3_05 vc3_05 vdd vbn_on vn3_05 vp3_05 vdd 0 ord_vcvt
xi3_05 ref vdd t0_3_05 vdd 0 ord_ibuf
xs1_3_05 t0_3_05 t1_3_05 vn3_05 vp3_05 vdd vdd vdd 0 vdd 0 ord_dcell
xs2_3_05 t1_3_05 t2_3_05 vn3_05 vp3_05 vdd vdd vdd 0 vdd 0 ord_dcell
xs3_3_05 t2_3_05 t3_3_05 vn3_05 vp3_05 vdd vdd vdd 0 vdd 0 ord_dcell
.meas tran r3_05 trig v(t1_3_05) val={vdd/2} rise=1 targ v(t2_3_05) val={vdd/2} rise=1
.meas tran q3_05 trig v(t1_3_05) val={vdd/2} fall=1 targ v(t2_3_05) val={vdd/2} fall=1
.meas tran d3_05_ps param='r3_05*1e12'
.meas tran f3_05_ps param='q3_05*1e12'
* band 3, VC = 0.9 V
vc3_09 vcs3_09 0 0.9
rc3_09 vcs3_09 vc3_09 2k
xv3_09 vc3_09 vdd vbn_on vn3_09 vp3_09 vdd 0 ord_vcvt
xi3_09 ref vdd t0_3_09 vdd 0 ord_ibuf
xs1_3_09 t0_3_09 t1_3_09 vn3_09 vp3_09 vdd vdd vdd 0 vdd 0 ord_dcell
xs2_3_09 t1_3_09 t2_3_09 vn3_09 vp3_09 vdd vdd vdd 0 vdd 0 ord_dcell
xs3_3_09 t2_3_09 t3_3_09 vn3_09 vp3_09 vdd vdd vdd 0 vdd 0 ord_dcell
.meas tran r3_09 trig v(t1_3_09) val={vdd/2} rise=1 targ v(t2_3_09) val={vdd/2} rise=1
.meas tran q3_09 trig v(t1_3_09) val={vdd/2} fall=1 targ v(t2_3_09) val={vdd/2} fall=1
.meas tran d3_09_ps param='r3_09*1e12'
.meas tran f3_09_ps param='q3_09*1e12'
* band 3, VC = 1.3 V
vc3_13 vcs3_13 0 1.3
rc3_13 vcs3_13 vc3_13 2k
xv3_13 vc3_13 vdd vbn_on vn3_13 vp3_13 vdd 0 ord_vcvt
xi3_13 ref vdd t0_3_13 vdd 0 ord_ibuf
xs1_3_13 t0_3_13 t1_3_13 vn3_13 vp3_13 vdd vdd vdd 0 vdd 0 ord_dcell
xs2_3_13 t1_3_13 t2_3_13 vn3_13 vp3_13 vdd vdd vdd 0 vdd 0 ord_dcell
xs3_3_13 t2_3_13 t3_3_13 vn3_13 vp3_13 vdd vdd vdd 0 vdd 0 ord_dcell
.meas tran r3_13 trig v(t1_3_13) val={vdd/2} rise=1 targ v(t2_3_13) val={vdd/2} rise=1
.meas tran q3_13 trig v(t1_3_13) val={vdd/2} fall=1 targ v(t2_3_13) val={vdd/2} fall=1
.meas tran d3_13_ps param='r3_13*1e12'
.meas tran f3_13_ps param='q3_13*1e12'
.options klu
.tran 5p 8.4n
.end
