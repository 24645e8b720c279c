tuning curves: stage delay of ord_dcell against VC, 0.4 to 1.4 V in 0.1 V steps, each band (schematic)
* Not a sign-off bench. For each VC, one real ord_vcvt (VC through 2 kohm, the loop filter's resistor) drives
* four chains, one per band: REF -> ord_ibuf -> T0 -> five ord_dcell -> T1 .. T5. Every tap carries the load it
* has in ord_line: the next stage and one mux input (an ord_ibuf copy, whose first inverter has the mux inputs'
* sizes, output open). The stage delay is (t(T4) - t(T1))/3 at 50% rising crossings, first REF edge (the line
* starts from rest), printed as d<band>_<vc>_ps with vc = 04 .. 14 (tenths of a volt).
* docs/plots/tuning.py draws docs/plots/tuning.png from the printed figures.
vdd vdd 0 {vdd}
vin a 0 pulse(0 {vdd} 200p 60p 60p 9n 20n)
* VC = 0.4 V
vc04 vcs04 0 0.4
rc04 vcs04 vc04 2k
xv04 vc04 vdd vn04 vp04 vdd 0 ord_vcvt
xr0_04 a 0 0 vdd vdd ref0_04 sky130_fd_sc_hd__clkbuf_1
xi0_04 ref0_04 t0_0_04 vdd 0 ord_ibuf
xs1_0_04 t0_0_04 t1_0_04 vn04 vp04 0 0 vdd 0 ord_dcell
xm1_0_04 t1_0_04 m1_0_04 vdd 0 ord_ibuf
xs2_0_04 t1_0_04 t2_0_04 vn04 vp04 0 0 vdd 0 ord_dcell
xm2_0_04 t2_0_04 m2_0_04 vdd 0 ord_ibuf
xs3_0_04 t2_0_04 t3_0_04 vn04 vp04 0 0 vdd 0 ord_dcell
xm3_0_04 t3_0_04 m3_0_04 vdd 0 ord_ibuf
xs4_0_04 t3_0_04 t4_0_04 vn04 vp04 0 0 vdd 0 ord_dcell
xm4_0_04 t4_0_04 m4_0_04 vdd 0 ord_ibuf
xs5_0_04 t4_0_04 t5_0_04 vn04 vp04 0 0 vdd 0 ord_dcell
xm5_0_04 t5_0_04 m5_0_04 vdd 0 ord_ibuf
.meas tran a0_04 when v(t1_0_04)={vdd/2} rise=1
.meas tran b0_04 when v(t4_0_04)={vdd/2} rise=1
.meas tran d0_04_ps param='(b0_04-a0_04)/3*1e12'
xr1_04 a 0 0 vdd vdd ref1_04 sky130_fd_sc_hd__clkbuf_1
xi1_04 ref1_04 t0_1_04 vdd 0 ord_ibuf
xs1_1_04 t0_1_04 t1_1_04 vn04 vp04 vdd 0 vdd 0 ord_dcell
xm1_1_04 t1_1_04 m1_1_04 vdd 0 ord_ibuf
xs2_1_04 t1_1_04 t2_1_04 vn04 vp04 vdd 0 vdd 0 ord_dcell
xm2_1_04 t2_1_04 m2_1_04 vdd 0 ord_ibuf
xs3_1_04 t2_1_04 t3_1_04 vn04 vp04 vdd 0 vdd 0 ord_dcell
xm3_1_04 t3_1_04 m3_1_04 vdd 0 ord_ibuf
xs4_1_04 t3_1_04 t4_1_04 vn04 vp04 vdd 0 vdd 0 ord_dcell
xm4_1_04 t4_1_04 m4_1_04 vdd 0 ord_ibuf
xs5_1_04 t4_1_04 t5_1_04 vn04 vp04 vdd 0 vdd 0 ord_dcell
xm5_1_04 t5_1_04 m5_1_04 vdd 0 ord_ibuf
.meas tran a1_04 when v(t1_1_04)={vdd/2} rise=1
.meas tran b1_04 when v(t4_1_04)={vdd/2} rise=1
.meas tran d1_04_ps param='(b1_04-a1_04)/3*1e12'
xr2_04 a 0 0 vdd vdd ref2_04 sky130_fd_sc_hd__clkbuf_1
xi2_04 ref2_04 t0_2_04 vdd 0 ord_ibuf
xs1_2_04 t0_2_04 t1_2_04 vn04 vp04 0 vdd vdd 0 ord_dcell
xm1_2_04 t1_2_04 m1_2_04 vdd 0 ord_ibuf
xs2_2_04 t1_2_04 t2_2_04 vn04 vp04 0 vdd vdd 0 ord_dcell
xm2_2_04 t2_2_04 m2_2_04 vdd 0 ord_ibuf
xs3_2_04 t2_2_04 t3_2_04 vn04 vp04 0 vdd vdd 0 ord_dcell
xm3_2_04 t3_2_04 m3_2_04 vdd 0 ord_ibuf
xs4_2_04 t3_2_04 t4_2_04 vn04 vp04 0 vdd vdd 0 ord_dcell
xm4_2_04 t4_2_04 m4_2_04 vdd 0 ord_ibuf
xs5_2_04 t4_2_04 t5_2_04 vn04 vp04 0 vdd vdd 0 ord_dcell
xm5_2_04 t5_2_04 m5_2_04 vdd 0 ord_ibuf
.meas tran a2_04 when v(t1_2_04)={vdd/2} rise=1
.meas tran b2_04 when v(t4_2_04)={vdd/2} rise=1
.meas tran d2_04_ps param='(b2_04-a2_04)/3*1e12'
xr3_04 a 0 0 vdd vdd ref3_04 sky130_fd_sc_hd__clkbuf_1
xi3_04 ref3_04 t0_3_04 vdd 0 ord_ibuf
xs1_3_04 t0_3_04 t1_3_04 vn04 vp04 vdd vdd vdd 0 ord_dcell
xm1_3_04 t1_3_04 m1_3_04 vdd 0 ord_ibuf
xs2_3_04 t1_3_04 t2_3_04 vn04 vp04 vdd vdd vdd 0 ord_dcell
xm2_3_04 t2_3_04 m2_3_04 vdd 0 ord_ibuf
xs3_3_04 t2_3_04 t3_3_04 vn04 vp04 vdd vdd vdd 0 ord_dcell
xm3_3_04 t3_3_04 m3_3_04 vdd 0 ord_ibuf
xs4_3_04 t3_3_04 t4_3_04 vn04 vp04 vdd vdd vdd 0 ord_dcell
xm4_3_04 t4_3_04 m4_3_04 vdd 0 ord_ibuf
xs5_3_04 t4_3_04 t5_3_04 vn04 vp04 vdd vdd vdd 0 ord_dcell
xm5_3_04 t5_3_04 m5_3_04 vdd 0 ord_ibuf
.meas tran a3_04 when v(t1_3_04)={vdd/2} rise=1
.meas tran b3_04 when v(t4_3_04)={vdd/2} rise=1
.meas tran d3_04_ps param='(b3_04-a3_04)/3*1e12'
* VC = 0.5 V
vc05 vcs05 0 0.5
rc05 vcs05 vc05 2k
xv05 vc05 vdd vn05 vp05 vdd 0 ord_vcvt
xr0_05 a 0 0 vdd vdd ref0_05 sky130_fd_sc_hd__clkbuf_1
xi0_05 ref0_05 t0_0_05 vdd 0 ord_ibuf
xs1_0_05 t0_0_05 t1_0_05 vn05 vp05 0 0 vdd 0 ord_dcell
xm1_0_05 t1_0_05 m1_0_05 vdd 0 ord_ibuf
xs2_0_05 t1_0_05 t2_0_05 vn05 vp05 0 0 vdd 0 ord_dcell
xm2_0_05 t2_0_05 m2_0_05 vdd 0 ord_ibuf
xs3_0_05 t2_0_05 t3_0_05 vn05 vp05 0 0 vdd 0 ord_dcell
xm3_0_05 t3_0_05 m3_0_05 vdd 0 ord_ibuf
xs4_0_05 t3_0_05 t4_0_05 vn05 vp05 0 0 vdd 0 ord_dcell
xm4_0_05 t4_0_05 m4_0_05 vdd 0 ord_ibuf
xs5_0_05 t4_0_05 t5_0_05 vn05 vp05 0 0 vdd 0 ord_dcell
xm5_0_05 t5_0_05 m5_0_05 vdd 0 ord_ibuf
.meas tran a0_05 when v(t1_0_05)={vdd/2} rise=1
.meas tran b0_05 when v(t4_0_05)={vdd/2} rise=1
.meas tran d0_05_ps param='(b0_05-a0_05)/3*1e12'
xr1_05 a 0 0 vdd vdd ref1_05 sky130_fd_sc_hd__clkbuf_1
xi1_05 ref1_05 t0_1_05 vdd 0 ord_ibuf
xs1_1_05 t0_1_05 t1_1_05 vn05 vp05 vdd 0 vdd 0 ord_dcell
xm1_1_05 t1_1_05 m1_1_05 vdd 0 ord_ibuf
xs2_1_05 t1_1_05 t2_1_05 vn05 vp05 vdd 0 vdd 0 ord_dcell
xm2_1_05 t2_1_05 m2_1_05 vdd 0 ord_ibuf
xs3_1_05 t2_1_05 t3_1_05 vn05 vp05 vdd 0 vdd 0 ord_dcell
xm3_1_05 t3_1_05 m3_1_05 vdd 0 ord_ibuf
xs4_1_05 t3_1_05 t4_1_05 vn05 vp05 vdd 0 vdd 0 ord_dcell
xm4_1_05 t4_1_05 m4_1_05 vdd 0 ord_ibuf
xs5_1_05 t4_1_05 t5_1_05 vn05 vp05 vdd 0 vdd 0 ord_dcell
xm5_1_05 t5_1_05 m5_1_05 vdd 0 ord_ibuf
.meas tran a1_05 when v(t1_1_05)={vdd/2} rise=1
.meas tran b1_05 when v(t4_1_05)={vdd/2} rise=1
.meas tran d1_05_ps param='(b1_05-a1_05)/3*1e12'
xr2_05 a 0 0 vdd vdd ref2_05 sky130_fd_sc_hd__clkbuf_1
xi2_05 ref2_05 t0_2_05 vdd 0 ord_ibuf
xs1_2_05 t0_2_05 t1_2_05 vn05 vp05 0 vdd vdd 0 ord_dcell
xm1_2_05 t1_2_05 m1_2_05 vdd 0 ord_ibuf
xs2_2_05 t1_2_05 t2_2_05 vn05 vp05 0 vdd vdd 0 ord_dcell
xm2_2_05 t2_2_05 m2_2_05 vdd 0 ord_ibuf
xs3_2_05 t2_2_05 t3_2_05 vn05 vp05 0 vdd vdd 0 ord_dcell
xm3_2_05 t3_2_05 m3_2_05 vdd 0 ord_ibuf
xs4_2_05 t3_2_05 t4_2_05 vn05 vp05 0 vdd vdd 0 ord_dcell
xm4_2_05 t4_2_05 m4_2_05 vdd 0 ord_ibuf
xs5_2_05 t4_2_05 t5_2_05 vn05 vp05 0 vdd vdd 0 ord_dcell
xm5_2_05 t5_2_05 m5_2_05 vdd 0 ord_ibuf
.meas tran a2_05 when v(t1_2_05)={vdd/2} rise=1
.meas tran b2_05 when v(t4_2_05)={vdd/2} rise=1
.meas tran d2_05_ps param='(b2_05-a2_05)/3*1e12'
xr3_05 a 0 0 vdd vdd ref3_05 sky130_fd_sc_hd__clkbuf_1
xi3_05 ref3_05 t0_3_05 vdd 0 ord_ibuf
xs1_3_05 t0_3_05 t1_3_05 vn05 vp05 vdd vdd vdd 0 ord_dcell
xm1_3_05 t1_3_05 m1_3_05 vdd 0 ord_ibuf
xs2_3_05 t1_3_05 t2_3_05 vn05 vp05 vdd vdd vdd 0 ord_dcell
xm2_3_05 t2_3_05 m2_3_05 vdd 0 ord_ibuf
xs3_3_05 t2_3_05 t3_3_05 vn05 vp05 vdd vdd vdd 0 ord_dcell
xm3_3_05 t3_3_05 m3_3_05 vdd 0 ord_ibuf
xs4_3_05 t3_3_05 t4_3_05 vn05 vp05 vdd vdd vdd 0 ord_dcell
xm4_3_05 t4_3_05 m4_3_05 vdd 0 ord_ibuf
xs5_3_05 t4_3_05 t5_3_05 vn05 vp05 vdd vdd vdd 0 ord_dcell
xm5_3_05 t5_3_05 m5_3_05 vdd 0 ord_ibuf
.meas tran a3_05 when v(t1_3_05)={vdd/2} rise=1
.meas tran b3_05 when v(t4_3_05)={vdd/2} rise=1
.meas tran d3_05_ps param='(b3_05-a3_05)/3*1e12'
* VC = 0.6 V
vc06 vcs06 0 0.6
rc06 vcs06 vc06 2k
xv06 vc06 vdd vn06 vp06 vdd 0 ord_vcvt
xr0_06 a 0 0 vdd vdd ref0_06 sky130_fd_sc_hd__clkbuf_1
xi0_06 ref0_06 t0_0_06 vdd 0 ord_ibuf
xs1_0_06 t0_0_06 t1_0_06 vn06 vp06 0 0 vdd 0 ord_dcell
xm1_0_06 t1_0_06 m1_0_06 vdd 0 ord_ibuf
xs2_0_06 t1_0_06 t2_0_06 vn06 vp06 0 0 vdd 0 ord_dcell
xm2_0_06 t2_0_06 m2_0_06 vdd 0 ord_ibuf
xs3_0_06 t2_0_06 t3_0_06 vn06 vp06 0 0 vdd 0 ord_dcell
xm3_0_06 t3_0_06 m3_0_06 vdd 0 ord_ibuf
xs4_0_06 t3_0_06 t4_0_06 vn06 vp06 0 0 vdd 0 ord_dcell
xm4_0_06 t4_0_06 m4_0_06 vdd 0 ord_ibuf
xs5_0_06 t4_0_06 t5_0_06 vn06 vp06 0 0 vdd 0 ord_dcell
xm5_0_06 t5_0_06 m5_0_06 vdd 0 ord_ibuf
.meas tran a0_06 when v(t1_0_06)={vdd/2} rise=1
.meas tran b0_06 when v(t4_0_06)={vdd/2} rise=1
.meas tran d0_06_ps param='(b0_06-a0_06)/3*1e12'
xr1_06 a 0 0 vdd vdd ref1_06 sky130_fd_sc_hd__clkbuf_1
xi1_06 ref1_06 t0_1_06 vdd 0 ord_ibuf
xs1_1_06 t0_1_06 t1_1_06 vn06 vp06 vdd 0 vdd 0 ord_dcell
xm1_1_06 t1_1_06 m1_1_06 vdd 0 ord_ibuf
xs2_1_06 t1_1_06 t2_1_06 vn06 vp06 vdd 0 vdd 0 ord_dcell
xm2_1_06 t2_1_06 m2_1_06 vdd 0 ord_ibuf
xs3_1_06 t2_1_06 t3_1_06 vn06 vp06 vdd 0 vdd 0 ord_dcell
xm3_1_06 t3_1_06 m3_1_06 vdd 0 ord_ibuf
xs4_1_06 t3_1_06 t4_1_06 vn06 vp06 vdd 0 vdd 0 ord_dcell
xm4_1_06 t4_1_06 m4_1_06 vdd 0 ord_ibuf
xs5_1_06 t4_1_06 t5_1_06 vn06 vp06 vdd 0 vdd 0 ord_dcell
xm5_1_06 t5_1_06 m5_1_06 vdd 0 ord_ibuf
.meas tran a1_06 when v(t1_1_06)={vdd/2} rise=1
.meas tran b1_06 when v(t4_1_06)={vdd/2} rise=1
.meas tran d1_06_ps param='(b1_06-a1_06)/3*1e12'
xr2_06 a 0 0 vdd vdd ref2_06 sky130_fd_sc_hd__clkbuf_1
xi2_06 ref2_06 t0_2_06 vdd 0 ord_ibuf
xs1_2_06 t0_2_06 t1_2_06 vn06 vp06 0 vdd vdd 0 ord_dcell
xm1_2_06 t1_2_06 m1_2_06 vdd 0 ord_ibuf
xs2_2_06 t1_2_06 t2_2_06 vn06 vp06 0 vdd vdd 0 ord_dcell
xm2_2_06 t2_2_06 m2_2_06 vdd 0 ord_ibuf
xs3_2_06 t2_2_06 t3_2_06 vn06 vp06 0 vdd vdd 0 ord_dcell
xm3_2_06 t3_2_06 m3_2_06 vdd 0 ord_ibuf
xs4_2_06 t3_2_06 t4_2_06 vn06 vp06 0 vdd vdd 0 ord_dcell
xm4_2_06 t4_2_06 m4_2_06 vdd 0 ord_ibuf
xs5_2_06 t4_2_06 t5_2_06 vn06 vp06 0 vdd vdd 0 ord_dcell
xm5_2_06 t5_2_06 m5_2_06 vdd 0 ord_ibuf
.meas tran a2_06 when v(t1_2_06)={vdd/2} rise=1
.meas tran b2_06 when v(t4_2_06)={vdd/2} rise=1
.meas tran d2_06_ps param='(b2_06-a2_06)/3*1e12'
xr3_06 a 0 0 vdd vdd ref3_06 sky130_fd_sc_hd__clkbuf_1
xi3_06 ref3_06 t0_3_06 vdd 0 ord_ibuf
xs1_3_06 t0_3_06 t1_3_06 vn06 vp06 vdd vdd vdd 0 ord_dcell
xm1_3_06 t1_3_06 m1_3_06 vdd 0 ord_ibuf
xs2_3_06 t1_3_06 t2_3_06 vn06 vp06 vdd vdd vdd 0 ord_dcell
xm2_3_06 t2_3_06 m2_3_06 vdd 0 ord_ibuf
xs3_3_06 t2_3_06 t3_3_06 vn06 vp06 vdd vdd vdd 0 ord_dcell
xm3_3_06 t3_3_06 m3_3_06 vdd 0 ord_ibuf
xs4_3_06 t3_3_06 t4_3_06 vn06 vp06 vdd vdd vdd 0 ord_dcell
xm4_3_06 t4_3_06 m4_3_06 vdd 0 ord_ibuf
xs5_3_06 t4_3_06 t5_3_06 vn06 vp06 vdd vdd vdd 0 ord_dcell
xm5_3_06 t5_3_06 m5_3_06 vdd 0 ord_ibuf
.meas tran a3_06 when v(t1_3_06)={vdd/2} rise=1
.meas tran b3_06 when v(t4_3_06)={vdd/2} rise=1
.meas tran d3_06_ps param='(b3_06-a3_06)/3*1e12'
* VC = 0.7 V
vc07 vcs07 0 0.7
rc07 vcs07 vc07 2k
xv07 vc07 vdd vn07 vp07 vdd 0 ord_vcvt
xr0_07 a 0 0 vdd vdd ref0_07 sky130_fd_sc_hd__clkbuf_1
xi0_07 ref0_07 t0_0_07 vdd 0 ord_ibuf
xs1_0_07 t0_0_07 t1_0_07 vn07 vp07 0 0 vdd 0 ord_dcell
xm1_0_07 t1_0_07 m1_0_07 vdd 0 ord_ibuf
xs2_0_07 t1_0_07 t2_0_07 vn07 vp07 0 0 vdd 0 ord_dcell
xm2_0_07 t2_0_07 m2_0_07 vdd 0 ord_ibuf
xs3_0_07 t2_0_07 t3_0_07 vn07 vp07 0 0 vdd 0 ord_dcell
xm3_0_07 t3_0_07 m3_0_07 vdd 0 ord_ibuf
xs4_0_07 t3_0_07 t4_0_07 vn07 vp07 0 0 vdd 0 ord_dcell
xm4_0_07 t4_0_07 m4_0_07 vdd 0 ord_ibuf
xs5_0_07 t4_0_07 t5_0_07 vn07 vp07 0 0 vdd 0 ord_dcell
xm5_0_07 t5_0_07 m5_0_07 vdd 0 ord_ibuf
.meas tran a0_07 when v(t1_0_07)={vdd/2} rise=1
.meas tran b0_07 when v(t4_0_07)={vdd/2} rise=1
.meas tran d0_07_ps param='(b0_07-a0_07)/3*1e12'
xr1_07 a 0 0 vdd vdd ref1_07 sky130_fd_sc_hd__clkbuf_1
xi1_07 ref1_07 t0_1_07 vdd 0 ord_ibuf
xs1_1_07 t0_1_07 t1_1_07 vn07 vp07 vdd 0 vdd 0 ord_dcell
xm1_1_07 t1_1_07 m1_1_07 vdd 0 ord_ibuf
xs2_1_07 t1_1_07 t2_1_07 vn07 vp07 vdd 0 vdd 0 ord_dcell
xm2_1_07 t2_1_07 m2_1_07 vdd 0 ord_ibuf
xs3_1_07 t2_1_07 t3_1_07 vn07 vp07 vdd 0 vdd 0 ord_dcell
xm3_1_07 t3_1_07 m3_1_07 vdd 0 ord_ibuf
xs4_1_07 t3_1_07 t4_1_07 vn07 vp07 vdd 0 vdd 0 ord_dcell
xm4_1_07 t4_1_07 m4_1_07 vdd 0 ord_ibuf
xs5_1_07 t4_1_07 t5_1_07 vn07 vp07 vdd 0 vdd 0 ord_dcell
xm5_1_07 t5_1_07 m5_1_07 vdd 0 ord_ibuf
.meas tran a1_07 when v(t1_1_07)={vdd/2} rise=1
.meas tran b1_07 when v(t4_1_07)={vdd/2} rise=1
.meas tran d1_07_ps param='(b1_07-a1_07)/3*1e12'
xr2_07 a 0 0 vdd vdd ref2_07 sky130_fd_sc_hd__clkbuf_1
xi2_07 ref2_07 t0_2_07 vdd 0 ord_ibuf
xs1_2_07 t0_2_07 t1_2_07 vn07 vp07 0 vdd vdd 0 ord_dcell
xm1_2_07 t1_2_07 m1_2_07 vdd 0 ord_ibuf
xs2_2_07 t1_2_07 t2_2_07 vn07 vp07 0 vdd vdd 0 ord_dcell
xm2_2_07 t2_2_07 m2_2_07 vdd 0 ord_ibuf
xs3_2_07 t2_2_07 t3_2_07 vn07 vp07 0 vdd vdd 0 ord_dcell
xm3_2_07 t3_2_07 m3_2_07 vdd 0 ord_ibuf
xs4_2_07 t3_2_07 t4_2_07 vn07 vp07 0 vdd vdd 0 ord_dcell
xm4_2_07 t4_2_07 m4_2_07 vdd 0 ord_ibuf
xs5_2_07 t4_2_07 t5_2_07 vn07 vp07 0 vdd vdd 0 ord_dcell
xm5_2_07 t5_2_07 m5_2_07 vdd 0 ord_ibuf
.meas tran a2_07 when v(t1_2_07)={vdd/2} rise=1
.meas tran b2_07 when v(t4_2_07)={vdd/2} rise=1
.meas tran d2_07_ps param='(b2_07-a2_07)/3*1e12'
xr3_07 a 0 0 vdd vdd ref3_07 sky130_fd_sc_hd__clkbuf_1
xi3_07 ref3_07 t0_3_07 vdd 0 ord_ibuf
xs1_3_07 t0_3_07 t1_3_07 vn07 vp07 vdd vdd vdd 0 ord_dcell
xm1_3_07 t1_3_07 m1_3_07 vdd 0 ord_ibuf
xs2_3_07 t1_3_07 t2_3_07 vn07 vp07 vdd vdd vdd 0 ord_dcell
xm2_3_07 t2_3_07 m2_3_07 vdd 0 ord_ibuf
xs3_3_07 t2_3_07 t3_3_07 vn07 vp07 vdd vdd vdd 0 ord_dcell
xm3_3_07 t3_3_07 m3_3_07 vdd 0 ord_ibuf
xs4_3_07 t3_3_07 t4_3_07 vn07 vp07 vdd vdd vdd 0 ord_dcell
xm4_3_07 t4_3_07 m4_3_07 vdd 0 ord_ibuf
xs5_3_07 t4_3_07 t5_3_07 vn07 vp07 vdd vdd vdd 0 ord_dcell
xm5_3_07 t5_3_07 m5_3_07 vdd 0 ord_ibuf
.meas tran a3_07 when v(t1_3_07)={vdd/2} rise=1
.meas tran b3_07 when v(t4_3_07)={vdd/2} rise=1
.meas tran d3_07_ps param='(b3_07-a3_07)/3*1e12'
* VC = 0.8 V
vc08 vcs08 0 0.8
rc08 vcs08 vc08 2k
xv08 vc08 vdd vn08 vp08 vdd 0 ord_vcvt
xr0_08 a 0 0 vdd vdd ref0_08 sky130_fd_sc_hd__clkbuf_1
xi0_08 ref0_08 t0_0_08 vdd 0 ord_ibuf
xs1_0_08 t0_0_08 t1_0_08 vn08 vp08 0 0 vdd 0 ord_dcell
xm1_0_08 t1_0_08 m1_0_08 vdd 0 ord_ibuf
xs2_0_08 t1_0_08 t2_0_08 vn08 vp08 0 0 vdd 0 ord_dcell
xm2_0_08 t2_0_08 m2_0_08 vdd 0 ord_ibuf
xs3_0_08 t2_0_08 t3_0_08 vn08 vp08 0 0 vdd 0 ord_dcell
xm3_0_08 t3_0_08 m3_0_08 vdd 0 ord_ibuf
xs4_0_08 t3_0_08 t4_0_08 vn08 vp08 0 0 vdd 0 ord_dcell
xm4_0_08 t4_0_08 m4_0_08 vdd 0 ord_ibuf
xs5_0_08 t4_0_08 t5_0_08 vn08 vp08 0 0 vdd 0 ord_dcell
xm5_0_08 t5_0_08 m5_0_08 vdd 0 ord_ibuf
.meas tran a0_08 when v(t1_0_08)={vdd/2} rise=1
.meas tran b0_08 when v(t4_0_08)={vdd/2} rise=1
.meas tran d0_08_ps param='(b0_08-a0_08)/3*1e12'
xr1_08 a 0 0 vdd vdd ref1_08 sky130_fd_sc_hd__clkbuf_1
xi1_08 ref1_08 t0_1_08 vdd 0 ord_ibuf
xs1_1_08 t0_1_08 t1_1_08 vn08 vp08 vdd 0 vdd 0 ord_dcell
xm1_1_08 t1_1_08 m1_1_08 vdd 0 ord_ibuf
xs2_1_08 t1_1_08 t2_1_08 vn08 vp08 vdd 0 vdd 0 ord_dcell
xm2_1_08 t2_1_08 m2_1_08 vdd 0 ord_ibuf
xs3_1_08 t2_1_08 t3_1_08 vn08 vp08 vdd 0 vdd 0 ord_dcell
xm3_1_08 t3_1_08 m3_1_08 vdd 0 ord_ibuf
xs4_1_08 t3_1_08 t4_1_08 vn08 vp08 vdd 0 vdd 0 ord_dcell
xm4_1_08 t4_1_08 m4_1_08 vdd 0 ord_ibuf
xs5_1_08 t4_1_08 t5_1_08 vn08 vp08 vdd 0 vdd 0 ord_dcell
xm5_1_08 t5_1_08 m5_1_08 vdd 0 ord_ibuf
.meas tran a1_08 when v(t1_1_08)={vdd/2} rise=1
.meas tran b1_08 when v(t4_1_08)={vdd/2} rise=1
.meas tran d1_08_ps param='(b1_08-a1_08)/3*1e12'
xr2_08 a 0 0 vdd vdd ref2_08 sky130_fd_sc_hd__clkbuf_1
xi2_08 ref2_08 t0_2_08 vdd 0 ord_ibuf
xs1_2_08 t0_2_08 t1_2_08 vn08 vp08 0 vdd vdd 0 ord_dcell
xm1_2_08 t1_2_08 m1_2_08 vdd 0 ord_ibuf
xs2_2_08 t1_2_08 t2_2_08 vn08 vp08 0 vdd vdd 0 ord_dcell
xm2_2_08 t2_2_08 m2_2_08 vdd 0 ord_ibuf
xs3_2_08 t2_2_08 t3_2_08 vn08 vp08 0 vdd vdd 0 ord_dcell
xm3_2_08 t3_2_08 m3_2_08 vdd 0 ord_ibuf
xs4_2_08 t3_2_08 t4_2_08 vn08 vp08 0 vdd vdd 0 ord_dcell
xm4_2_08 t4_2_08 m4_2_08 vdd 0 ord_ibuf
xs5_2_08 t4_2_08 t5_2_08 vn08 vp08 0 vdd vdd 0 ord_dcell
xm5_2_08 t5_2_08 m5_2_08 vdd 0 ord_ibuf
.meas tran a2_08 when v(t1_2_08)={vdd/2} rise=1
.meas tran b2_08 when v(t4_2_08)={vdd/2} rise=1
.meas tran d2_08_ps param='(b2_08-a2_08)/3*1e12'
xr3_08 a 0 0 vdd vdd ref3_08 sky130_fd_sc_hd__clkbuf_1
xi3_08 ref3_08 t0_3_08 vdd 0 ord_ibuf
xs1_3_08 t0_3_08 t1_3_08 vn08 vp08 vdd vdd vdd 0 ord_dcell
xm1_3_08 t1_3_08 m1_3_08 vdd 0 ord_ibuf
xs2_3_08 t1_3_08 t2_3_08 vn08 vp08 vdd vdd vdd 0 ord_dcell
xm2_3_08 t2_3_08 m2_3_08 vdd 0 ord_ibuf
xs3_3_08 t2_3_08 t3_3_08 vn08 vp08 vdd vdd vdd 0 ord_dcell
xm3_3_08 t3_3_08 m3_3_08 vdd 0 ord_ibuf
xs4_3_08 t3_3_08 t4_3_08 vn08 vp08 vdd vdd vdd 0 ord_dcell
xm4_3_08 t4_3_08 m4_3_08 vdd 0 ord_ibuf
xs5_3_08 t4_3_08 t5_3_08 vn08 vp08 vdd vdd vdd 0 ord_dcell
xm5_3_08 t5_3_08 m5_3_08 vdd 0 ord_ibuf
.meas tran a3_08 when v(t1_3_08)={vdd/2} rise=1
.meas tran b3_08 when v(t4_3_08)={vdd/2} rise=1
.meas tran d3_08_ps param='(b3_08-a3_08)/3*1e12'
* VC = 0.9 V
vc09 vcs09 0 0.9
rc09 vcs09 vc09 2k
xv09 vc09 vdd vn09 vp09 vdd 0 ord_vcvt
xr0_09 a 0 0 vdd vdd ref0_09 sky130_fd_sc_hd__clkbuf_1
xi0_09 ref0_09 t0_0_09 vdd 0 ord_ibuf
xs1_0_09 t0_0_09 t1_0_09 vn09 vp09 0 0 vdd 0 ord_dcell
xm1_0_09 t1_0_09 m1_0_09 vdd 0 ord_ibuf
xs2_0_09 t1_0_09 t2_0_09 vn09 vp09 0 0 vdd 0 ord_dcell
xm2_0_09 t2_0_09 m2_0_09 vdd 0 ord_ibuf
xs3_0_09 t2_0_09 t3_0_09 vn09 vp09 0 0 vdd 0 ord_dcell
xm3_0_09 t3_0_09 m3_0_09 vdd 0 ord_ibuf
xs4_0_09 t3_0_09 t4_0_09 vn09 vp09 0 0 vdd 0 ord_dcell
xm4_0_09 t4_0_09 m4_0_09 vdd 0 ord_ibuf
xs5_0_09 t4_0_09 t5_0_09 vn09 vp09 0 0 vdd 0 ord_dcell
xm5_0_09 t5_0_09 m5_0_09 vdd 0 ord_ibuf
.meas tran a0_09 when v(t1_0_09)={vdd/2} rise=1
.meas tran b0_09 when v(t4_0_09)={vdd/2} rise=1
.meas tran d0_09_ps param='(b0_09-a0_09)/3*1e12'
xr1_09 a 0 0 vdd vdd ref1_09 sky130_fd_sc_hd__clkbuf_1
xi1_09 ref1_09 t0_1_09 vdd 0 ord_ibuf
xs1_1_09 t0_1_09 t1_1_09 vn09 vp09 vdd 0 vdd 0 ord_dcell
xm1_1_09 t1_1_09 m1_1_09 vdd 0 ord_ibuf
xs2_1_09 t1_1_09 t2_1_09 vn09 vp09 vdd 0 vdd 0 ord_dcell
xm2_1_09 t2_1_09 m2_1_09 vdd 0 ord_ibuf
xs3_1_09 t2_1_09 t3_1_09 vn09 vp09 vdd 0 vdd 0 ord_dcell
xm3_1_09 t3_1_09 m3_1_09 vdd 0 ord_ibuf
xs4_1_09 t3_1_09 t4_1_09 vn09 vp09 vdd 0 vdd 0 ord_dcell
xm4_1_09 t4_1_09 m4_1_09 vdd 0 ord_ibuf
xs5_1_09 t4_1_09 t5_1_09 vn09 vp09 vdd 0 vdd 0 ord_dcell
xm5_1_09 t5_1_09 m5_1_09 vdd 0 ord_ibuf
.meas tran a1_09 when v(t1_1_09)={vdd/2} rise=1
.meas tran b1_09 when v(t4_1_09)={vdd/2} rise=1
.meas tran d1_09_ps param='(b1_09-a1_09)/3*1e12'
xr2_09 a 0 0 vdd vdd ref2_09 sky130_fd_sc_hd__clkbuf_1
xi2_09 ref2_09 t0_2_09 vdd 0 ord_ibuf
xs1_2_09 t0_2_09 t1_2_09 vn09 vp09 0 vdd vdd 0 ord_dcell
xm1_2_09 t1_2_09 m1_2_09 vdd 0 ord_ibuf
xs2_2_09 t1_2_09 t2_2_09 vn09 vp09 0 vdd vdd 0 ord_dcell
xm2_2_09 t2_2_09 m2_2_09 vdd 0 ord_ibuf
xs3_2_09 t2_2_09 t3_2_09 vn09 vp09 0 vdd vdd 0 ord_dcell
xm3_2_09 t3_2_09 m3_2_09 vdd 0 ord_ibuf
xs4_2_09 t3_2_09 t4_2_09 vn09 vp09 0 vdd vdd 0 ord_dcell
xm4_2_09 t4_2_09 m4_2_09 vdd 0 ord_ibuf
xs5_2_09 t4_2_09 t5_2_09 vn09 vp09 0 vdd vdd 0 ord_dcell
xm5_2_09 t5_2_09 m5_2_09 vdd 0 ord_ibuf
.meas tran a2_09 when v(t1_2_09)={vdd/2} rise=1
.meas tran b2_09 when v(t4_2_09)={vdd/2} rise=1
.meas tran d2_09_ps param='(b2_09-a2_09)/3*1e12'
xr3_09 a 0 0 vdd vdd ref3_09 sky130_fd_sc_hd__clkbuf_1
xi3_09 ref3_09 t0_3_09 vdd 0 ord_ibuf
xs1_3_09 t0_3_09 t1_3_09 vn09 vp09 vdd vdd vdd 0 ord_dcell
xm1_3_09 t1_3_09 m1_3_09 vdd 0 ord_ibuf
xs2_3_09 t1_3_09 t2_3_09 vn09 vp09 vdd vdd vdd 0 ord_dcell
xm2_3_09 t2_3_09 m2_3_09 vdd 0 ord_ibuf
xs3_3_09 t2_3_09 t3_3_09 vn09 vp09 vdd vdd vdd 0 ord_dcell
xm3_3_09 t3_3_09 m3_3_09 vdd 0 ord_ibuf
xs4_3_09 t3_3_09 t4_3_09 vn09 vp09 vdd vdd vdd 0 ord_dcell
xm4_3_09 t4_3_09 m4_3_09 vdd 0 ord_ibuf
xs5_3_09 t4_3_09 t5_3_09 vn09 vp09 vdd vdd vdd 0 ord_dcell
xm5_3_09 t5_3_09 m5_3_09 vdd 0 ord_ibuf
.meas tran a3_09 when v(t1_3_09)={vdd/2} rise=1
.meas tran b3_09 when v(t4_3_09)={vdd/2} rise=1
.meas tran d3_09_ps param='(b3_09-a3_09)/3*1e12'
* VC = 1.0 V
vc10 vcs10 0 1.0
rc10 vcs10 vc10 2k
xv10 vc10 vdd vn10 vp10 vdd 0 ord_vcvt
xr0_10 a 0 0 vdd vdd ref0_10 sky130_fd_sc_hd__clkbuf_1
xi0_10 ref0_10 t0_0_10 vdd 0 ord_ibuf
xs1_0_10 t0_0_10 t1_0_10 vn10 vp10 0 0 vdd 0 ord_dcell
xm1_0_10 t1_0_10 m1_0_10 vdd 0 ord_ibuf
xs2_0_10 t1_0_10 t2_0_10 vn10 vp10 0 0 vdd 0 ord_dcell
xm2_0_10 t2_0_10 m2_0_10 vdd 0 ord_ibuf
xs3_0_10 t2_0_10 t3_0_10 vn10 vp10 0 0 vdd 0 ord_dcell
xm3_0_10 t3_0_10 m3_0_10 vdd 0 ord_ibuf
xs4_0_10 t3_0_10 t4_0_10 vn10 vp10 0 0 vdd 0 ord_dcell
xm4_0_10 t4_0_10 m4_0_10 vdd 0 ord_ibuf
xs5_0_10 t4_0_10 t5_0_10 vn10 vp10 0 0 vdd 0 ord_dcell
xm5_0_10 t5_0_10 m5_0_10 vdd 0 ord_ibuf
.meas tran a0_10 when v(t1_0_10)={vdd/2} rise=1
.meas tran b0_10 when v(t4_0_10)={vdd/2} rise=1
.meas tran d0_10_ps param='(b0_10-a0_10)/3*1e12'
xr1_10 a 0 0 vdd vdd ref1_10 sky130_fd_sc_hd__clkbuf_1
xi1_10 ref1_10 t0_1_10 vdd 0 ord_ibuf
xs1_1_10 t0_1_10 t1_1_10 vn10 vp10 vdd 0 vdd 0 ord_dcell
xm1_1_10 t1_1_10 m1_1_10 vdd 0 ord_ibuf
xs2_1_10 t1_1_10 t2_1_10 vn10 vp10 vdd 0 vdd 0 ord_dcell
xm2_1_10 t2_1_10 m2_1_10 vdd 0 ord_ibuf
xs3_1_10 t2_1_10 t3_1_10 vn10 vp10 vdd 0 vdd 0 ord_dcell
xm3_1_10 t3_1_10 m3_1_10 vdd 0 ord_ibuf
xs4_1_10 t3_1_10 t4_1_10 vn10 vp10 vdd 0 vdd 0 ord_dcell
xm4_1_10 t4_1_10 m4_1_10 vdd 0 ord_ibuf
xs5_1_10 t4_1_10 t5_1_10 vn10 vp10 vdd 0 vdd 0 ord_dcell
xm5_1_10 t5_1_10 m5_1_10 vdd 0 ord_ibuf
.meas tran a1_10 when v(t1_1_10)={vdd/2} rise=1
.meas tran b1_10 when v(t4_1_10)={vdd/2} rise=1
.meas tran d1_10_ps param='(b1_10-a1_10)/3*1e12'
xr2_10 a 0 0 vdd vdd ref2_10 sky130_fd_sc_hd__clkbuf_1
xi2_10 ref2_10 t0_2_10 vdd 0 ord_ibuf
xs1_2_10 t0_2_10 t1_2_10 vn10 vp10 0 vdd vdd 0 ord_dcell
xm1_2_10 t1_2_10 m1_2_10 vdd 0 ord_ibuf
xs2_2_10 t1_2_10 t2_2_10 vn10 vp10 0 vdd vdd 0 ord_dcell
xm2_2_10 t2_2_10 m2_2_10 vdd 0 ord_ibuf
xs3_2_10 t2_2_10 t3_2_10 vn10 vp10 0 vdd vdd 0 ord_dcell
xm3_2_10 t3_2_10 m3_2_10 vdd 0 ord_ibuf
xs4_2_10 t3_2_10 t4_2_10 vn10 vp10 0 vdd vdd 0 ord_dcell
xm4_2_10 t4_2_10 m4_2_10 vdd 0 ord_ibuf
xs5_2_10 t4_2_10 t5_2_10 vn10 vp10 0 vdd vdd 0 ord_dcell
xm5_2_10 t5_2_10 m5_2_10 vdd 0 ord_ibuf
.meas tran a2_10 when v(t1_2_10)={vdd/2} rise=1
.meas tran b2_10 when v(t4_2_10)={vdd/2} rise=1
.meas tran d2_10_ps param='(b2_10-a2_10)/3*1e12'
xr3_10 a 0 0 vdd vdd ref3_10 sky130_fd_sc_hd__clkbuf_1
xi3_10 ref3_10 t0_3_10 vdd 0 ord_ibuf
xs1_3_10 t0_3_10 t1_3_10 vn10 vp10 vdd vdd vdd 0 ord_dcell
xm1_3_10 t1_3_10 m1_3_10 vdd 0 ord_ibuf
xs2_3_10 t1_3_10 t2_3_10 vn10 vp10 vdd vdd vdd 0 ord_dcell
xm2_3_10 t2_3_10 m2_3_10 vdd 0 ord_ibuf
xs3_3_10 t2_3_10 t3_3_10 vn10 vp10 vdd vdd vdd 0 ord_dcell
xm3_3_10 t3_3_10 m3_3_10 vdd 0 ord_ibuf
xs4_3_10 t3_3_10 t4_3_10 vn10 vp10 vdd vdd vdd 0 ord_dcell
xm4_3_10 t4_3_10 m4_3_10 vdd 0 ord_ibuf
xs5_3_10 t4_3_10 t5_3_10 vn10 vp10 vdd vdd vdd 0 ord_dcell
xm5_3_10 t5_3_10 m5_3_10 vdd 0 ord_ibuf
.meas tran a3_10 when v(t1_3_10)={vdd/2} rise=1
.meas tran b3_10 when v(t4_3_10)={vdd/2} rise=1
.meas tran d3_10_ps param='(b3_10-a3_10)/3*1e12'
* VC = 1.1 V
vc11 vcs11 0 1.1
rc11 vcs11 vc11 2k
xv11 vc11 vdd vn11 vp11 vdd 0 ord_vcvt
xr0_11 a 0 0 vdd vdd ref0_11 sky130_fd_sc_hd__clkbuf_1
xi0_11 ref0_11 t0_0_11 vdd 0 ord_ibuf
xs1_0_11 t0_0_11 t1_0_11 vn11 vp11 0 0 vdd 0 ord_dcell
xm1_0_11 t1_0_11 m1_0_11 vdd 0 ord_ibuf
xs2_0_11 t1_0_11 t2_0_11 vn11 vp11 0 0 vdd 0 ord_dcell
xm2_0_11 t2_0_11 m2_0_11 vdd 0 ord_ibuf
xs3_0_11 t2_0_11 t3_0_11 vn11 vp11 0 0 vdd 0 ord_dcell
xm3_0_11 t3_0_11 m3_0_11 vdd 0 ord_ibuf
xs4_0_11 t3_0_11 t4_0_11 vn11 vp11 0 0 vdd 0 ord_dcell
xm4_0_11 t4_0_11 m4_0_11 vdd 0 ord_ibuf
xs5_0_11 t4_0_11 t5_0_11 vn11 vp11 0 0 vdd 0 ord_dcell
xm5_0_11 t5_0_11 m5_0_11 vdd 0 ord_ibuf
.meas tran a0_11 when v(t1_0_11)={vdd/2} rise=1
.meas tran b0_11 when v(t4_0_11)={vdd/2} rise=1
.meas tran d0_11_ps param='(b0_11-a0_11)/3*1e12'
xr1_11 a 0 0 vdd vdd ref1_11 sky130_fd_sc_hd__clkbuf_1
xi1_11 ref1_11 t0_1_11 vdd 0 ord_ibuf
xs1_1_11 t0_1_11 t1_1_11 vn11 vp11 vdd 0 vdd 0 ord_dcell
xm1_1_11 t1_1_11 m1_1_11 vdd 0 ord_ibuf
xs2_1_11 t1_1_11 t2_1_11 vn11 vp11 vdd 0 vdd 0 ord_dcell
xm2_1_11 t2_1_11 m2_1_11 vdd 0 ord_ibuf
xs3_1_11 t2_1_11 t3_1_11 vn11 vp11 vdd 0 vdd 0 ord_dcell
xm3_1_11 t3_1_11 m3_1_11 vdd 0 ord_ibuf
xs4_1_11 t3_1_11 t4_1_11 vn11 vp11 vdd 0 vdd 0 ord_dcell
xm4_1_11 t4_1_11 m4_1_11 vdd 0 ord_ibuf
xs5_1_11 t4_1_11 t5_1_11 vn11 vp11 vdd 0 vdd 0 ord_dcell
xm5_1_11 t5_1_11 m5_1_11 vdd 0 ord_ibuf
.meas tran a1_11 when v(t1_1_11)={vdd/2} rise=1
.meas tran b1_11 when v(t4_1_11)={vdd/2} rise=1
.meas tran d1_11_ps param='(b1_11-a1_11)/3*1e12'
xr2_11 a 0 0 vdd vdd ref2_11 sky130_fd_sc_hd__clkbuf_1
xi2_11 ref2_11 t0_2_11 vdd 0 ord_ibuf
xs1_2_11 t0_2_11 t1_2_11 vn11 vp11 0 vdd vdd 0 ord_dcell
xm1_2_11 t1_2_11 m1_2_11 vdd 0 ord_ibuf
xs2_2_11 t1_2_11 t2_2_11 vn11 vp11 0 vdd vdd 0 ord_dcell
xm2_2_11 t2_2_11 m2_2_11 vdd 0 ord_ibuf
xs3_2_11 t2_2_11 t3_2_11 vn11 vp11 0 vdd vdd 0 ord_dcell
xm3_2_11 t3_2_11 m3_2_11 vdd 0 ord_ibuf
xs4_2_11 t3_2_11 t4_2_11 vn11 vp11 0 vdd vdd 0 ord_dcell
xm4_2_11 t4_2_11 m4_2_11 vdd 0 ord_ibuf
xs5_2_11 t4_2_11 t5_2_11 vn11 vp11 0 vdd vdd 0 ord_dcell
xm5_2_11 t5_2_11 m5_2_11 vdd 0 ord_ibuf
.meas tran a2_11 when v(t1_2_11)={vdd/2} rise=1
.meas tran b2_11 when v(t4_2_11)={vdd/2} rise=1
.meas tran d2_11_ps param='(b2_11-a2_11)/3*1e12'
xr3_11 a 0 0 vdd vdd ref3_11 sky130_fd_sc_hd__clkbuf_1
xi3_11 ref3_11 t0_3_11 vdd 0 ord_ibuf
xs1_3_11 t0_3_11 t1_3_11 vn11 vp11 vdd vdd vdd 0 ord_dcell
xm1_3_11 t1_3_11 m1_3_11 vdd 0 ord_ibuf
xs2_3_11 t1_3_11 t2_3_11 vn11 vp11 vdd vdd vdd 0 ord_dcell
xm2_3_11 t2_3_11 m2_3_11 vdd 0 ord_ibuf
xs3_3_11 t2_3_11 t3_3_11 vn11 vp11 vdd vdd vdd 0 ord_dcell
xm3_3_11 t3_3_11 m3_3_11 vdd 0 ord_ibuf
xs4_3_11 t3_3_11 t4_3_11 vn11 vp11 vdd vdd vdd 0 ord_dcell
xm4_3_11 t4_3_11 m4_3_11 vdd 0 ord_ibuf
xs5_3_11 t4_3_11 t5_3_11 vn11 vp11 vdd vdd vdd 0 ord_dcell
xm5_3_11 t5_3_11 m5_3_11 vdd 0 ord_ibuf
.meas tran a3_11 when v(t1_3_11)={vdd/2} rise=1
.meas tran b3_11 when v(t4_3_11)={vdd/2} rise=1
.meas tran d3_11_ps param='(b3_11-a3_11)/3*1e12'
* VC = 1.2 V
vc12 vcs12 0 1.2
rc12 vcs12 vc12 2k
xv12 vc12 vdd vn12 vp12 vdd 0 ord_vcvt
xr0_12 a 0 0 vdd vdd ref0_12 sky130_fd_sc_hd__clkbuf_1
xi0_12 ref0_12 t0_0_12 vdd 0 ord_ibuf
xs1_0_12 t0_0_12 t1_0_12 vn12 vp12 0 0 vdd 0 ord_dcell
xm1_0_12 t1_0_12 m1_0_12 vdd 0 ord_ibuf
xs2_0_12 t1_0_12 t2_0_12 vn12 vp12 0 0 vdd 0 ord_dcell
xm2_0_12 t2_0_12 m2_0_12 vdd 0 ord_ibuf
xs3_0_12 t2_0_12 t3_0_12 vn12 vp12 0 0 vdd 0 ord_dcell
xm3_0_12 t3_0_12 m3_0_12 vdd 0 ord_ibuf
xs4_0_12 t3_0_12 t4_0_12 vn12 vp12 0 0 vdd 0 ord_dcell
xm4_0_12 t4_0_12 m4_0_12 vdd 0 ord_ibuf
xs5_0_12 t4_0_12 t5_0_12 vn12 vp12 0 0 vdd 0 ord_dcell
xm5_0_12 t5_0_12 m5_0_12 vdd 0 ord_ibuf
.meas tran a0_12 when v(t1_0_12)={vdd/2} rise=1
.meas tran b0_12 when v(t4_0_12)={vdd/2} rise=1
.meas tran d0_12_ps param='(b0_12-a0_12)/3*1e12'
xr1_12 a 0 0 vdd vdd ref1_12 sky130_fd_sc_hd__clkbuf_1
xi1_12 ref1_12 t0_1_12 vdd 0 ord_ibuf
xs1_1_12 t0_1_12 t1_1_12 vn12 vp12 vdd 0 vdd 0 ord_dcell
xm1_1_12 t1_1_12 m1_1_12 vdd 0 ord_ibuf
xs2_1_12 t1_1_12 t2_1_12 vn12 vp12 vdd 0 vdd 0 ord_dcell
xm2_1_12 t2_1_12 m2_1_12 vdd 0 ord_ibuf
xs3_1_12 t2_1_12 t3_1_12 vn12 vp12 vdd 0 vdd 0 ord_dcell
xm3_1_12 t3_1_12 m3_1_12 vdd 0 ord_ibuf
xs4_1_12 t3_1_12 t4_1_12 vn12 vp12 vdd 0 vdd 0 ord_dcell
xm4_1_12 t4_1_12 m4_1_12 vdd 0 ord_ibuf
xs5_1_12 t4_1_12 t5_1_12 vn12 vp12 vdd 0 vdd 0 ord_dcell
xm5_1_12 t5_1_12 m5_1_12 vdd 0 ord_ibuf
.meas tran a1_12 when v(t1_1_12)={vdd/2} rise=1
.meas tran b1_12 when v(t4_1_12)={vdd/2} rise=1
.meas tran d1_12_ps param='(b1_12-a1_12)/3*1e12'
xr2_12 a 0 0 vdd vdd ref2_12 sky130_fd_sc_hd__clkbuf_1
xi2_12 ref2_12 t0_2_12 vdd 0 ord_ibuf
xs1_2_12 t0_2_12 t1_2_12 vn12 vp12 0 vdd vdd 0 ord_dcell
xm1_2_12 t1_2_12 m1_2_12 vdd 0 ord_ibuf
xs2_2_12 t1_2_12 t2_2_12 vn12 vp12 0 vdd vdd 0 ord_dcell
xm2_2_12 t2_2_12 m2_2_12 vdd 0 ord_ibuf
xs3_2_12 t2_2_12 t3_2_12 vn12 vp12 0 vdd vdd 0 ord_dcell
xm3_2_12 t3_2_12 m3_2_12 vdd 0 ord_ibuf
xs4_2_12 t3_2_12 t4_2_12 vn12 vp12 0 vdd vdd 0 ord_dcell
xm4_2_12 t4_2_12 m4_2_12 vdd 0 ord_ibuf
xs5_2_12 t4_2_12 t5_2_12 vn12 vp12 0 vdd vdd 0 ord_dcell
xm5_2_12 t5_2_12 m5_2_12 vdd 0 ord_ibuf
.meas tran a2_12 when v(t1_2_12)={vdd/2} rise=1
.meas tran b2_12 when v(t4_2_12)={vdd/2} rise=1
.meas tran d2_12_ps param='(b2_12-a2_12)/3*1e12'
xr3_12 a 0 0 vdd vdd ref3_12 sky130_fd_sc_hd__clkbuf_1
xi3_12 ref3_12 t0_3_12 vdd 0 ord_ibuf
xs1_3_12 t0_3_12 t1_3_12 vn12 vp12 vdd vdd vdd 0 ord_dcell
xm1_3_12 t1_3_12 m1_3_12 vdd 0 ord_ibuf
xs2_3_12 t1_3_12 t2_3_12 vn12 vp12 vdd vdd vdd 0 ord_dcell
xm2_3_12 t2_3_12 m2_3_12 vdd 0 ord_ibuf
xs3_3_12 t2_3_12 t3_3_12 vn12 vp12 vdd vdd vdd 0 ord_dcell
xm3_3_12 t3_3_12 m3_3_12 vdd 0 ord_ibuf
xs4_3_12 t3_3_12 t4_3_12 vn12 vp12 vdd vdd vdd 0 ord_dcell
xm4_3_12 t4_3_12 m4_3_12 vdd 0 ord_ibuf
xs5_3_12 t4_3_12 t5_3_12 vn12 vp12 vdd vdd vdd 0 ord_dcell
xm5_3_12 t5_3_12 m5_3_12 vdd 0 ord_ibuf
.meas tran a3_12 when v(t1_3_12)={vdd/2} rise=1
.meas tran b3_12 when v(t4_3_12)={vdd/2} rise=1
.meas tran d3_12_ps param='(b3_12-a3_12)/3*1e12'
* VC = 1.3 V
vc13 vcs13 0 1.3
rc13 vcs13 vc13 2k
xv13 vc13 vdd vn13 vp13 vdd 0 ord_vcvt
xr0_13 a 0 0 vdd vdd ref0_13 sky130_fd_sc_hd__clkbuf_1
xi0_13 ref0_13 t0_0_13 vdd 0 ord_ibuf
xs1_0_13 t0_0_13 t1_0_13 vn13 vp13 0 0 vdd 0 ord_dcell
xm1_0_13 t1_0_13 m1_0_13 vdd 0 ord_ibuf
xs2_0_13 t1_0_13 t2_0_13 vn13 vp13 0 0 vdd 0 ord_dcell
xm2_0_13 t2_0_13 m2_0_13 vdd 0 ord_ibuf
xs3_0_13 t2_0_13 t3_0_13 vn13 vp13 0 0 vdd 0 ord_dcell
xm3_0_13 t3_0_13 m3_0_13 vdd 0 ord_ibuf
xs4_0_13 t3_0_13 t4_0_13 vn13 vp13 0 0 vdd 0 ord_dcell
xm4_0_13 t4_0_13 m4_0_13 vdd 0 ord_ibuf
xs5_0_13 t4_0_13 t5_0_13 vn13 vp13 0 0 vdd 0 ord_dcell
xm5_0_13 t5_0_13 m5_0_13 vdd 0 ord_ibuf
.meas tran a0_13 when v(t1_0_13)={vdd/2} rise=1
.meas tran b0_13 when v(t4_0_13)={vdd/2} rise=1
.meas tran d0_13_ps param='(b0_13-a0_13)/3*1e12'
xr1_13 a 0 0 vdd vdd ref1_13 sky130_fd_sc_hd__clkbuf_1
xi1_13 ref1_13 t0_1_13 vdd 0 ord_ibuf
xs1_1_13 t0_1_13 t1_1_13 vn13 vp13 vdd 0 vdd 0 ord_dcell
xm1_1_13 t1_1_13 m1_1_13 vdd 0 ord_ibuf
xs2_1_13 t1_1_13 t2_1_13 vn13 vp13 vdd 0 vdd 0 ord_dcell
xm2_1_13 t2_1_13 m2_1_13 vdd 0 ord_ibuf
xs3_1_13 t2_1_13 t3_1_13 vn13 vp13 vdd 0 vdd 0 ord_dcell
xm3_1_13 t3_1_13 m3_1_13 vdd 0 ord_ibuf
xs4_1_13 t3_1_13 t4_1_13 vn13 vp13 vdd 0 vdd 0 ord_dcell
xm4_1_13 t4_1_13 m4_1_13 vdd 0 ord_ibuf
xs5_1_13 t4_1_13 t5_1_13 vn13 vp13 vdd 0 vdd 0 ord_dcell
xm5_1_13 t5_1_13 m5_1_13 vdd 0 ord_ibuf
.meas tran a1_13 when v(t1_1_13)={vdd/2} rise=1
.meas tran b1_13 when v(t4_1_13)={vdd/2} rise=1
.meas tran d1_13_ps param='(b1_13-a1_13)/3*1e12'
xr2_13 a 0 0 vdd vdd ref2_13 sky130_fd_sc_hd__clkbuf_1
xi2_13 ref2_13 t0_2_13 vdd 0 ord_ibuf
xs1_2_13 t0_2_13 t1_2_13 vn13 vp13 0 vdd vdd 0 ord_dcell
xm1_2_13 t1_2_13 m1_2_13 vdd 0 ord_ibuf
xs2_2_13 t1_2_13 t2_2_13 vn13 vp13 0 vdd vdd 0 ord_dcell
xm2_2_13 t2_2_13 m2_2_13 vdd 0 ord_ibuf
xs3_2_13 t2_2_13 t3_2_13 vn13 vp13 0 vdd vdd 0 ord_dcell
xm3_2_13 t3_2_13 m3_2_13 vdd 0 ord_ibuf
xs4_2_13 t3_2_13 t4_2_13 vn13 vp13 0 vdd vdd 0 ord_dcell
xm4_2_13 t4_2_13 m4_2_13 vdd 0 ord_ibuf
xs5_2_13 t4_2_13 t5_2_13 vn13 vp13 0 vdd vdd 0 ord_dcell
xm5_2_13 t5_2_13 m5_2_13 vdd 0 ord_ibuf
.meas tran a2_13 when v(t1_2_13)={vdd/2} rise=1
.meas tran b2_13 when v(t4_2_13)={vdd/2} rise=1
.meas tran d2_13_ps param='(b2_13-a2_13)/3*1e12'
xr3_13 a 0 0 vdd vdd ref3_13 sky130_fd_sc_hd__clkbuf_1
xi3_13 ref3_13 t0_3_13 vdd 0 ord_ibuf
xs1_3_13 t0_3_13 t1_3_13 vn13 vp13 vdd vdd vdd 0 ord_dcell
xm1_3_13 t1_3_13 m1_3_13 vdd 0 ord_ibuf
xs2_3_13 t1_3_13 t2_3_13 vn13 vp13 vdd vdd vdd 0 ord_dcell
xm2_3_13 t2_3_13 m2_3_13 vdd 0 ord_ibuf
xs3_3_13 t2_3_13 t3_3_13 vn13 vp13 vdd vdd vdd 0 ord_dcell
xm3_3_13 t3_3_13 m3_3_13 vdd 0 ord_ibuf
xs4_3_13 t3_3_13 t4_3_13 vn13 vp13 vdd vdd vdd 0 ord_dcell
xm4_3_13 t4_3_13 m4_3_13 vdd 0 ord_ibuf
xs5_3_13 t4_3_13 t5_3_13 vn13 vp13 vdd vdd vdd 0 ord_dcell
xm5_3_13 t5_3_13 m5_3_13 vdd 0 ord_ibuf
.meas tran a3_13 when v(t1_3_13)={vdd/2} rise=1
.meas tran b3_13 when v(t4_3_13)={vdd/2} rise=1
.meas tran d3_13_ps param='(b3_13-a3_13)/3*1e12'
* VC = 1.4 V
vc14 vcs14 0 1.4
rc14 vcs14 vc14 2k
xv14 vc14 vdd vn14 vp14 vdd 0 ord_vcvt
xr0_14 a 0 0 vdd vdd ref0_14 sky130_fd_sc_hd__clkbuf_1
xi0_14 ref0_14 t0_0_14 vdd 0 ord_ibuf
xs1_0_14 t0_0_14 t1_0_14 vn14 vp14 0 0 vdd 0 ord_dcell
xm1_0_14 t1_0_14 m1_0_14 vdd 0 ord_ibuf
xs2_0_14 t1_0_14 t2_0_14 vn14 vp14 0 0 vdd 0 ord_dcell
xm2_0_14 t2_0_14 m2_0_14 vdd 0 ord_ibuf
xs3_0_14 t2_0_14 t3_0_14 vn14 vp14 0 0 vdd 0 ord_dcell
xm3_0_14 t3_0_14 m3_0_14 vdd 0 ord_ibuf
xs4_0_14 t3_0_14 t4_0_14 vn14 vp14 0 0 vdd 0 ord_dcell
xm4_0_14 t4_0_14 m4_0_14 vdd 0 ord_ibuf
xs5_0_14 t4_0_14 t5_0_14 vn14 vp14 0 0 vdd 0 ord_dcell
xm5_0_14 t5_0_14 m5_0_14 vdd 0 ord_ibuf
.meas tran a0_14 when v(t1_0_14)={vdd/2} rise=1
.meas tran b0_14 when v(t4_0_14)={vdd/2} rise=1
.meas tran d0_14_ps param='(b0_14-a0_14)/3*1e12'
xr1_14 a 0 0 vdd vdd ref1_14 sky130_fd_sc_hd__clkbuf_1
xi1_14 ref1_14 t0_1_14 vdd 0 ord_ibuf
xs1_1_14 t0_1_14 t1_1_14 vn14 vp14 vdd 0 vdd 0 ord_dcell
xm1_1_14 t1_1_14 m1_1_14 vdd 0 ord_ibuf
xs2_1_14 t1_1_14 t2_1_14 vn14 vp14 vdd 0 vdd 0 ord_dcell
xm2_1_14 t2_1_14 m2_1_14 vdd 0 ord_ibuf
xs3_1_14 t2_1_14 t3_1_14 vn14 vp14 vdd 0 vdd 0 ord_dcell
xm3_1_14 t3_1_14 m3_1_14 vdd 0 ord_ibuf
xs4_1_14 t3_1_14 t4_1_14 vn14 vp14 vdd 0 vdd 0 ord_dcell
xm4_1_14 t4_1_14 m4_1_14 vdd 0 ord_ibuf
xs5_1_14 t4_1_14 t5_1_14 vn14 vp14 vdd 0 vdd 0 ord_dcell
xm5_1_14 t5_1_14 m5_1_14 vdd 0 ord_ibuf
.meas tran a1_14 when v(t1_1_14)={vdd/2} rise=1
.meas tran b1_14 when v(t4_1_14)={vdd/2} rise=1
.meas tran d1_14_ps param='(b1_14-a1_14)/3*1e12'
xr2_14 a 0 0 vdd vdd ref2_14 sky130_fd_sc_hd__clkbuf_1
xi2_14 ref2_14 t0_2_14 vdd 0 ord_ibuf
xs1_2_14 t0_2_14 t1_2_14 vn14 vp14 0 vdd vdd 0 ord_dcell
xm1_2_14 t1_2_14 m1_2_14 vdd 0 ord_ibuf
xs2_2_14 t1_2_14 t2_2_14 vn14 vp14 0 vdd vdd 0 ord_dcell
xm2_2_14 t2_2_14 m2_2_14 vdd 0 ord_ibuf
xs3_2_14 t2_2_14 t3_2_14 vn14 vp14 0 vdd vdd 0 ord_dcell
xm3_2_14 t3_2_14 m3_2_14 vdd 0 ord_ibuf
xs4_2_14 t3_2_14 t4_2_14 vn14 vp14 0 vdd vdd 0 ord_dcell
xm4_2_14 t4_2_14 m4_2_14 vdd 0 ord_ibuf
xs5_2_14 t4_2_14 t5_2_14 vn14 vp14 0 vdd vdd 0 ord_dcell
xm5_2_14 t5_2_14 m5_2_14 vdd 0 ord_ibuf
.meas tran a2_14 when v(t1_2_14)={vdd/2} rise=1
.meas tran b2_14 when v(t4_2_14)={vdd/2} rise=1
.meas tran d2_14_ps param='(b2_14-a2_14)/3*1e12'
xr3_14 a 0 0 vdd vdd ref3_14 sky130_fd_sc_hd__clkbuf_1
xi3_14 ref3_14 t0_3_14 vdd 0 ord_ibuf
xs1_3_14 t0_3_14 t1_3_14 vn14 vp14 vdd vdd vdd 0 ord_dcell
xm1_3_14 t1_3_14 m1_3_14 vdd 0 ord_ibuf
xs2_3_14 t1_3_14 t2_3_14 vn14 vp14 vdd vdd vdd 0 ord_dcell
xm2_3_14 t2_3_14 m2_3_14 vdd 0 ord_ibuf
xs3_3_14 t2_3_14 t3_3_14 vn14 vp14 vdd vdd vdd 0 ord_dcell
xm3_3_14 t3_3_14 m3_3_14 vdd 0 ord_ibuf
xs4_3_14 t3_3_14 t4_3_14 vn14 vp14 vdd vdd vdd 0 ord_dcell
xm4_3_14 t4_3_14 m4_3_14 vdd 0 ord_ibuf
xs5_3_14 t4_3_14 t5_3_14 vn14 vp14 vdd vdd vdd 0 ord_dcell
xm5_3_14 t5_3_14 m5_3_14 vdd 0 ord_ibuf
.meas tran a3_14 when v(t1_3_14)={vdd/2} rise=1
.meas tran b3_14 when v(t4_3_14)={vdd/2} rise=1
.meas tran d3_14_ps param='(b3_14-a3_14)/3*1e12'
.save v(t1_0_04) v(t4_0_04) v(t1_1_04) v(t4_1_04) v(t1_2_04) v(t4_2_04) v(t1_3_04) v(t4_3_04) v(t1_0_05) v(t4_0_05) v(t1_1_05) v(t4_1_05) v(t1_2_05) v(t4_2_05) v(t1_3_05) v(t4_3_05) v(t1_0_06) v(t4_0_06) v(t1_1_06) v(t4_1_06) v(t1_2_06) v(t4_2_06) v(t1_3_06) v(t4_3_06) v(t1_0_07) v(t4_0_07) v(t1_1_07) v(t4_1_07) v(t1_2_07) v(t4_2_07) v(t1_3_07) v(t4_3_07) v(t1_0_08) v(t4_0_08) v(t1_1_08) v(t4_1_08) v(t1_2_08) v(t4_2_08) v(t1_3_08) v(t4_3_08) v(t1_0_09) v(t4_0_09) v(t1_1_09) v(t4_1_09) v(t1_2_09) v(t4_2_09) v(t1_3_09) v(t4_3_09) v(t1_0_10) v(t4_0_10) v(t1_1_10) v(t4_1_10) v(t1_2_10) v(t4_2_10) v(t1_3_10) v(t4_3_10) v(t1_0_11) v(t4_0_11) v(t1_1_11) v(t4_1_11) v(t1_2_11) v(t4_2_11) v(t1_3_11) v(t4_3_11) v(t1_0_12) v(t4_0_12) v(t1_1_12) v(t4_1_12) v(t1_2_12) v(t4_2_12) v(t1_3_12) v(t4_3_12) v(t1_0_13) v(t4_0_13) v(t1_1_13) v(t4_1_13) v(t1_2_13) v(t4_2_13) v(t1_3_13) v(t4_3_13) v(t1_0_14) v(t4_0_14) v(t1_1_14) v(t4_1_14) v(t1_2_14) v(t4_2_14) v(t1_3_14) v(t4_3_14)
.tran 10p 14n
.end
