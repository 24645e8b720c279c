tuning curves: stage delay of ord_dcell against VC, 0.5 to 1.3 V in 0.2 V steps, each band (schematic)
* Not a sign-off bench. For each VC, one real ord_vcvt (VC through 2 kohm, the loop filter's resistor, EN high)
* drives four chains, one per band: REF -> sky130_fd_sc_hd__clkbuf_1 -> ord_ibuf -> T0 -> five ord_dcell -> T1 .. T5.
* Every tap carries the load it has in ord_line: the next stage, one mux input (an ord_tload, the line's dummy
* mux input: ord_tmux5's input inverter with its output's load), one input of ord_ahd (an ord_ahd per chain,
* T1 .. T5 on its five tap inputs, its clock and reset at VSS, as the line's dummy) and 3.4 fF of wire: 20 um of met1 at
* 0.085 fF/um inside the line (1.7 fF) and the 20 um route to ord_ahd's input (1.7 fF, ord_core's estimate on the
* even taps, repeated by ord_line on the odd ones). Each chain's ord_ibuf has EN high. The stage delay is
* (t(T4) - t(T1))/3 at 50% rising crossings, first REF edge (the chains start from rest), printed as
* d<band>_<vc>_ps with vc = 05 .. 13 (tenths of a volt).
* The line's starving current at each VC is read on a probe of a stage inverter's own starving devices
* (8 x nfet_01v8 W=1 L=0.3 with its gate on VN and |VDS| = 0.9 V): i_<vc>_ua, in uA (the I of td = t0 + Q/I).
* benches/line_post.py --tuning fits t0 and Q for each band and prints the 20-point coarse grid's figures;
* docs/plots/tuning.py draws docs/plots/tuning.png from the printed figures.
vdd vdd 0 {vdd}
vin a 0 pulse(0 {vdd} 200p 60p 60p 14n 30n)
* VC = 0.5 V
vc05 vcs05 0 0.5
rc05 vcs05 vc05 2k
* VBN for the converters' keep-alive floor and the pumps' follower tails, from an ord_bias as in the IP
xbias_vbn_on vdd vbn_on vbp_on vdd 0 ord_bias
xv05 vc05 vdd vbn_on vn05 vp05 vdd 0 ord_vcvt
vpn05 dn05 0 0.9
xpn05 dn05 vn05 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 m=8
.meas tran i_05_ua find par('-i(vpn05)*1e6') at=100p
xr0_05 a 0 0 vdd vdd ref0_05 sky130_fd_sc_hd__clkbuf_1
xi0_05 ref0_05 vdd t0_0_05 vdd 0 ord_ibuf
xs1_0_05 t0_0_05 t1_0_05 vn05 vp05 0 0 vdd 0 vdd 0 ord_dcell
xm1_0_05 t1_0_05 vdd 0 ord_tload
cw1_0_05 t1_0_05 0 3.4f
xs2_0_05 t1_0_05 t2_0_05 vn05 vp05 0 0 vdd 0 vdd 0 ord_dcell
xm2_0_05 t2_0_05 vdd 0 ord_tload
cw2_0_05 t2_0_05 0 3.4f
xs3_0_05 t2_0_05 t3_0_05 vn05 vp05 0 0 vdd 0 vdd 0 ord_dcell
xm3_0_05 t3_0_05 vdd 0 ord_tload
cw3_0_05 t3_0_05 0 3.4f
xs4_0_05 t3_0_05 t4_0_05 vn05 vp05 0 0 vdd 0 vdd 0 ord_dcell
xm4_0_05 t4_0_05 vdd 0 ord_tload
cw4_0_05 t4_0_05 0 3.4f
xs5_0_05 t4_0_05 t5_0_05 vn05 vp05 0 0 vdd 0 vdd 0 ord_dcell
xm5_0_05 t5_0_05 vdd 0 ord_tload
cw5_0_05 t5_0_05 0 3.4f
xa0_05 0 0 t1_0_05 t2_0_05 t3_0_05 t4_0_05 t5_0_05 0 0 0 h0_05 vdd 0 ord_ahd
.meas tran a0_05 when v(t1_0_05)={vdd/2} rise=1
.meas tran b0_05 when v(t4_0_05)={vdd/2} rise=1
.meas tran d0_05_ps param='(b0_05-a0_05)/3*1e12'
xr1_05 a 0 0 vdd vdd ref1_05 sky130_fd_sc_hd__clkbuf_1
xi1_05 ref1_05 vdd t0_1_05 vdd 0 ord_ibuf
xs1_1_05 t0_1_05 t1_1_05 vn05 vp05 vdd 0 vdd 0 vdd 0 ord_dcell
xm1_1_05 t1_1_05 vdd 0 ord_tload
cw1_1_05 t1_1_05 0 3.4f
xs2_1_05 t1_1_05 t2_1_05 vn05 vp05 vdd 0 vdd 0 vdd 0 ord_dcell
xm2_1_05 t2_1_05 vdd 0 ord_tload
cw2_1_05 t2_1_05 0 3.4f
xs3_1_05 t2_1_05 t3_1_05 vn05 vp05 vdd 0 vdd 0 vdd 0 ord_dcell
xm3_1_05 t3_1_05 vdd 0 ord_tload
cw3_1_05 t3_1_05 0 3.4f
xs4_1_05 t3_1_05 t4_1_05 vn05 vp05 vdd 0 vdd 0 vdd 0 ord_dcell
xm4_1_05 t4_1_05 vdd 0 ord_tload
cw4_1_05 t4_1_05 0 3.4f
xs5_1_05 t4_1_05 t5_1_05 vn05 vp05 vdd 0 vdd 0 vdd 0 ord_dcell
xm5_1_05 t5_1_05 vdd 0 ord_tload
cw5_1_05 t5_1_05 0 3.4f
xa1_05 0 0 t1_1_05 t2_1_05 t3_1_05 t4_1_05 t5_1_05 0 0 0 h1_05 vdd 0 ord_ahd
.meas tran a1_05 when v(t1_1_05)={vdd/2} rise=1
.meas tran b1_05 when v(t4_1_05)={vdd/2} rise=1
.meas tran d1_05_ps param='(b1_05-a1_05)/3*1e12'
xr2_05 a 0 0 vdd vdd ref2_05 sky130_fd_sc_hd__clkbuf_1
xi2_05 ref2_05 vdd t0_2_05 vdd 0 ord_ibuf
xs1_2_05 t0_2_05 t1_2_05 vn05 vp05 0 vdd vdd 0 vdd 0 ord_dcell
xm1_2_05 t1_2_05 vdd 0 ord_tload
cw1_2_05 t1_2_05 0 3.4f
xs2_2_05 t1_2_05 t2_2_05 vn05 vp05 0 vdd vdd 0 vdd 0 ord_dcell
xm2_2_05 t2_2_05 vdd 0 ord_tload
cw2_2_05 t2_2_05 0 3.4f
xs3_2_05 t2_2_05 t3_2_05 vn05 vp05 0 vdd vdd 0 vdd 0 ord_dcell
xm3_2_05 t3_2_05 vdd 0 ord_tload
cw3_2_05 t3_2_05 0 3.4f
xs4_2_05 t3_2_05 t4_2_05 vn05 vp05 0 vdd vdd 0 vdd 0 ord_dcell
xm4_2_05 t4_2_05 vdd 0 ord_tload
cw4_2_05 t4_2_05 0 3.4f
xs5_2_05 t4_2_05 t5_2_05 vn05 vp05 0 vdd vdd 0 vdd 0 ord_dcell
xm5_2_05 t5_2_05 vdd 0 ord_tload
cw5_2_05 t5_2_05 0 3.4f
xa2_05 0 0 t1_2_05 t2_2_05 t3_2_05 t4_2_05 t5_2_05 0 0 0 h2_05 vdd 0 ord_ahd
.meas tran a2_05 when v(t1_2_05)={vdd/2} rise=1
.meas tran b2_05 when v(t4_2_05)={vdd/2} rise=1
.meas tran d2_05_ps param='(b2_05-a2_05)/3*1e12'
xr3_05 a 0 0 vdd vdd ref3_05 sky130_fd_sc_hd__clkbuf_1
xi3_05 ref3_05 vdd t0_3_05 vdd 0 ord_ibuf
xs1_3_05 t0_3_05 t1_3_05 vn05 vp05 vdd vdd vdd 0 vdd 0 ord_dcell
xm1_3_05 t1_3_05 vdd 0 ord_tload
cw1_3_05 t1_3_05 0 3.4f
xs2_3_05 t1_3_05 t2_3_05 vn05 vp05 vdd vdd vdd 0 vdd 0 ord_dcell
xm2_3_05 t2_3_05 vdd 0 ord_tload
cw2_3_05 t2_3_05 0 3.4f
xs3_3_05 t2_3_05 t3_3_05 vn05 vp05 vdd vdd vdd 0 vdd 0 ord_dcell
xm3_3_05 t3_3_05 vdd 0 ord_tload
cw3_3_05 t3_3_05 0 3.4f
xs4_3_05 t3_3_05 t4_3_05 vn05 vp05 vdd vdd vdd 0 vdd 0 ord_dcell
xm4_3_05 t4_3_05 vdd 0 ord_tload
cw4_3_05 t4_3_05 0 3.4f
xs5_3_05 t4_3_05 t5_3_05 vn05 vp05 vdd vdd vdd 0 vdd 0 ord_dcell
xm5_3_05 t5_3_05 vdd 0 ord_tload
cw5_3_05 t5_3_05 0 3.4f
xa3_05 0 0 t1_3_05 t2_3_05 t3_3_05 t4_3_05 t5_3_05 0 0 0 h3_05 vdd 0 ord_ahd
.meas tran a3_05 when v(t1_3_05)={vdd/2} rise=1
.meas tran b3_05 when v(t4_3_05)={vdd/2} rise=1
.meas tran d3_05_ps param='(b3_05-a3_05)/3*1e12'
* VC = 0.7 V
vc07 vcs07 0 0.7
rc07 vcs07 vc07 2k
xv07 vc07 vdd vbn_on vn07 vp07 vdd 0 ord_vcvt
vpn07 dn07 0 0.9
xpn07 dn07 vn07 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 m=8
.meas tran i_07_ua find par('-i(vpn07)*1e6') at=100p
xr0_07 a 0 0 vdd vdd ref0_07 sky130_fd_sc_hd__clkbuf_1
xi0_07 ref0_07 vdd t0_0_07 vdd 0 ord_ibuf
xs1_0_07 t0_0_07 t1_0_07 vn07 vp07 0 0 vdd 0 vdd 0 ord_dcell
xm1_0_07 t1_0_07 vdd 0 ord_tload
cw1_0_07 t1_0_07 0 3.4f
xs2_0_07 t1_0_07 t2_0_07 vn07 vp07 0 0 vdd 0 vdd 0 ord_dcell
xm2_0_07 t2_0_07 vdd 0 ord_tload
cw2_0_07 t2_0_07 0 3.4f
xs3_0_07 t2_0_07 t3_0_07 vn07 vp07 0 0 vdd 0 vdd 0 ord_dcell
xm3_0_07 t3_0_07 vdd 0 ord_tload
cw3_0_07 t3_0_07 0 3.4f
xs4_0_07 t3_0_07 t4_0_07 vn07 vp07 0 0 vdd 0 vdd 0 ord_dcell
xm4_0_07 t4_0_07 vdd 0 ord_tload
cw4_0_07 t4_0_07 0 3.4f
xs5_0_07 t4_0_07 t5_0_07 vn07 vp07 0 0 vdd 0 vdd 0 ord_dcell
xm5_0_07 t5_0_07 vdd 0 ord_tload
cw5_0_07 t5_0_07 0 3.4f
xa0_07 0 0 t1_0_07 t2_0_07 t3_0_07 t4_0_07 t5_0_07 0 0 0 h0_07 vdd 0 ord_ahd
.meas tran a0_07 when v(t1_0_07)={vdd/2} rise=1
.meas tran b0_07 when v(t4_0_07)={vdd/2} rise=1
.meas tran d0_07_ps param='(b0_07-a0_07)/3*1e12'
xr1_07 a 0 0 vdd vdd ref1_07 sky130_fd_sc_hd__clkbuf_1
xi1_07 ref1_07 vdd t0_1_07 vdd 0 ord_ibuf
xs1_1_07 t0_1_07 t1_1_07 vn07 vp07 vdd 0 vdd 0 vdd 0 ord_dcell
xm1_1_07 t1_1_07 vdd 0 ord_tload
cw1_1_07 t1_1_07 0 3.4f
xs2_1_07 t1_1_07 t2_1_07 vn07 vp07 vdd 0 vdd 0 vdd 0 ord_dcell
xm2_1_07 t2_1_07 vdd 0 ord_tload
cw2_1_07 t2_1_07 0 3.4f
xs3_1_07 t2_1_07 t3_1_07 vn07 vp07 vdd 0 vdd 0 vdd 0 ord_dcell
xm3_1_07 t3_1_07 vdd 0 ord_tload
cw3_1_07 t3_1_07 0 3.4f
xs4_1_07 t3_1_07 t4_1_07 vn07 vp07 vdd 0 vdd 0 vdd 0 ord_dcell
xm4_1_07 t4_1_07 vdd 0 ord_tload
cw4_1_07 t4_1_07 0 3.4f
xs5_1_07 t4_1_07 t5_1_07 vn07 vp07 vdd 0 vdd 0 vdd 0 ord_dcell
xm5_1_07 t5_1_07 vdd 0 ord_tload
cw5_1_07 t5_1_07 0 3.4f
xa1_07 0 0 t1_1_07 t2_1_07 t3_1_07 t4_1_07 t5_1_07 0 0 0 h1_07 vdd 0 ord_ahd
.meas tran a1_07 when v(t1_1_07)={vdd/2} rise=1
.meas tran b1_07 when v(t4_1_07)={vdd/2} rise=1
.meas tran d1_07_ps param='(b1_07-a1_07)/3*1e12'
xr2_07 a 0 0 vdd vdd ref2_07 sky130_fd_sc_hd__clkbuf_1
xi2_07 ref2_07 vdd t0_2_07 vdd 0 ord_ibuf
xs1_2_07 t0_2_07 t1_2_07 vn07 vp07 0 vdd vdd 0 vdd 0 ord_dcell
xm1_2_07 t1_2_07 vdd 0 ord_tload
cw1_2_07 t1_2_07 0 3.4f
xs2_2_07 t1_2_07 t2_2_07 vn07 vp07 0 vdd vdd 0 vdd 0 ord_dcell
xm2_2_07 t2_2_07 vdd 0 ord_tload
cw2_2_07 t2_2_07 0 3.4f
xs3_2_07 t2_2_07 t3_2_07 vn07 vp07 0 vdd vdd 0 vdd 0 ord_dcell
xm3_2_07 t3_2_07 vdd 0 ord_tload
cw3_2_07 t3_2_07 0 3.4f
xs4_2_07 t3_2_07 t4_2_07 vn07 vp07 0 vdd vdd 0 vdd 0 ord_dcell
xm4_2_07 t4_2_07 vdd 0 ord_tload
cw4_2_07 t4_2_07 0 3.4f
xs5_2_07 t4_2_07 t5_2_07 vn07 vp07 0 vdd vdd 0 vdd 0 ord_dcell
xm5_2_07 t5_2_07 vdd 0 ord_tload
cw5_2_07 t5_2_07 0 3.4f
xa2_07 0 0 t1_2_07 t2_2_07 t3_2_07 t4_2_07 t5_2_07 0 0 0 h2_07 vdd 0 ord_ahd
.meas tran a2_07 when v(t1_2_07)={vdd/2} rise=1
.meas tran b2_07 when v(t4_2_07)={vdd/2} rise=1
.meas tran d2_07_ps param='(b2_07-a2_07)/3*1e12'
xr3_07 a 0 0 vdd vdd ref3_07 sky130_fd_sc_hd__clkbuf_1
xi3_07 ref3_07 vdd t0_3_07 vdd 0 ord_ibuf
xs1_3_07 t0_3_07 t1_3_07 vn07 vp07 vdd vdd vdd 0 vdd 0 ord_dcell
xm1_3_07 t1_3_07 vdd 0 ord_tload
cw1_3_07 t1_3_07 0 3.4f
xs2_3_07 t1_3_07 t2_3_07 vn07 vp07 vdd vdd vdd 0 vdd 0 ord_dcell
xm2_3_07 t2_3_07 vdd 0 ord_tload
cw2_3_07 t2_3_07 0 3.4f
xs3_3_07 t2_3_07 t3_3_07 vn07 vp07 vdd vdd vdd 0 vdd 0 ord_dcell
xm3_3_07 t3_3_07 vdd 0 ord_tload
cw3_3_07 t3_3_07 0 3.4f
xs4_3_07 t3_3_07 t4_3_07 vn07 vp07 vdd vdd vdd 0 vdd 0 ord_dcell
xm4_3_07 t4_3_07 vdd 0 ord_tload
cw4_3_07 t4_3_07 0 3.4f
xs5_3_07 t4_3_07 t5_3_07 vn07 vp07 vdd vdd vdd 0 vdd 0 ord_dcell
xm5_3_07 t5_3_07 vdd 0 ord_tload
cw5_3_07 t5_3_07 0 3.4f
xa3_07 0 0 t1_3_07 t2_3_07 t3_3_07 t4_3_07 t5_3_07 0 0 0 h3_07 vdd 0 ord_ahd
.meas tran a3_07 when v(t1_3_07)={vdd/2} rise=1
.meas tran b3_07 when v(t4_3_07)={vdd/2} rise=1
.meas tran d3_07_ps param='(b3_07-a3_07)/3*1e12'
* VC = 0.9 V
vc09 vcs09 0 0.9
rc09 vcs09 vc09 2k
xv09 vc09 vdd vbn_on vn09 vp09 vdd 0 ord_vcvt
vpn09 dn09 0 0.9
xpn09 dn09 vn09 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 m=8
.meas tran i_09_ua find par('-i(vpn09)*1e6') at=100p
xr0_09 a 0 0 vdd vdd ref0_09 sky130_fd_sc_hd__clkbuf_1
xi0_09 ref0_09 vdd t0_0_09 vdd 0 ord_ibuf
xs1_0_09 t0_0_09 t1_0_09 vn09 vp09 0 0 vdd 0 vdd 0 ord_dcell
xm1_0_09 t1_0_09 vdd 0 ord_tload
cw1_0_09 t1_0_09 0 3.4f
xs2_0_09 t1_0_09 t2_0_09 vn09 vp09 0 0 vdd 0 vdd 0 ord_dcell
xm2_0_09 t2_0_09 vdd 0 ord_tload
cw2_0_09 t2_0_09 0 3.4f
xs3_0_09 t2_0_09 t3_0_09 vn09 vp09 0 0 vdd 0 vdd 0 ord_dcell
xm3_0_09 t3_0_09 vdd 0 ord_tload
cw3_0_09 t3_0_09 0 3.4f
xs4_0_09 t3_0_09 t4_0_09 vn09 vp09 0 0 vdd 0 vdd 0 ord_dcell
xm4_0_09 t4_0_09 vdd 0 ord_tload
cw4_0_09 t4_0_09 0 3.4f
xs5_0_09 t4_0_09 t5_0_09 vn09 vp09 0 0 vdd 0 vdd 0 ord_dcell
xm5_0_09 t5_0_09 vdd 0 ord_tload
cw5_0_09 t5_0_09 0 3.4f
xa0_09 0 0 t1_0_09 t2_0_09 t3_0_09 t4_0_09 t5_0_09 0 0 0 h0_09 vdd 0 ord_ahd
.meas tran a0_09 when v(t1_0_09)={vdd/2} rise=1
.meas tran b0_09 when v(t4_0_09)={vdd/2} rise=1
.meas tran d0_09_ps param='(b0_09-a0_09)/3*1e12'
xr1_09 a 0 0 vdd vdd ref1_09 sky130_fd_sc_hd__clkbuf_1
xi1_09 ref1_09 vdd t0_1_09 vdd 0 ord_ibuf
xs1_1_09 t0_1_09 t1_1_09 vn09 vp09 vdd 0 vdd 0 vdd 0 ord_dcell
xm1_1_09 t1_1_09 vdd 0 ord_tload
cw1_1_09 t1_1_09 0 3.4f
xs2_1_09 t1_1_09 t2_1_09 vn09 vp09 vdd 0 vdd 0 vdd 0 ord_dcell
xm2_1_09 t2_1_09 vdd 0 ord_tload
cw2_1_09 t2_1_09 0 3.4f
xs3_1_09 t2_1_09 t3_1_09 vn09 vp09 vdd 0 vdd 0 vdd 0 ord_dcell
xm3_1_09 t3_1_09 vdd 0 ord_tload
cw3_1_09 t3_1_09 0 3.4f
xs4_1_09 t3_1_09 t4_1_09 vn09 vp09 vdd 0 vdd 0 vdd 0 ord_dcell
xm4_1_09 t4_1_09 vdd 0 ord_tload
cw4_1_09 t4_1_09 0 3.4f
xs5_1_09 t4_1_09 t5_1_09 vn09 vp09 vdd 0 vdd 0 vdd 0 ord_dcell
xm5_1_09 t5_1_09 vdd 0 ord_tload
cw5_1_09 t5_1_09 0 3.4f
xa1_09 0 0 t1_1_09 t2_1_09 t3_1_09 t4_1_09 t5_1_09 0 0 0 h1_09 vdd 0 ord_ahd
.meas tran a1_09 when v(t1_1_09)={vdd/2} rise=1
.meas tran b1_09 when v(t4_1_09)={vdd/2} rise=1
.meas tran d1_09_ps param='(b1_09-a1_09)/3*1e12'
xr2_09 a 0 0 vdd vdd ref2_09 sky130_fd_sc_hd__clkbuf_1
xi2_09 ref2_09 vdd t0_2_09 vdd 0 ord_ibuf
xs1_2_09 t0_2_09 t1_2_09 vn09 vp09 0 vdd vdd 0 vdd 0 ord_dcell
xm1_2_09 t1_2_09 vdd 0 ord_tload
cw1_2_09 t1_2_09 0 3.4f
xs2_2_09 t1_2_09 t2_2_09 vn09 vp09 0 vdd vdd 0 vdd 0 ord_dcell
xm2_2_09 t2_2_09 vdd 0 ord_tload
cw2_2_09 t2_2_09 0 3.4f
xs3_2_09 t2_2_09 t3_2_09 vn09 vp09 0 vdd vdd 0 vdd 0 ord_dcell
xm3_2_09 t3_2_09 vdd 0 ord_tload
cw3_2_09 t3_2_09 0 3.4f
xs4_2_09 t3_2_09 t4_2_09 vn09 vp09 0 vdd vdd 0 vdd 0 ord_dcell
xm4_2_09 t4_2_09 vdd 0 ord_tload
cw4_2_09 t4_2_09 0 3.4f
xs5_2_09 t4_2_09 t5_2_09 vn09 vp09 0 vdd vdd 0 vdd 0 ord_dcell
xm5_2_09 t5_2_09 vdd 0 ord_tload
cw5_2_09 t5_2_09 0 3.4f
xa2_09 0 0 t1_2_09 t2_2_09 t3_2_09 t4_2_09 t5_2_09 0 0 0 h2_09 vdd 0 ord_ahd
.meas tran a2_09 when v(t1_2_09)={vdd/2} rise=1
.meas tran b2_09 when v(t4_2_09)={vdd/2} rise=1
.meas tran d2_09_ps param='(b2_09-a2_09)/3*1e12'
xr3_09 a 0 0 vdd vdd ref3_09 sky130_fd_sc_hd__clkbuf_1
xi3_09 ref3_09 vdd t0_3_09 vdd 0 ord_ibuf
xs1_3_09 t0_3_09 t1_3_09 vn09 vp09 vdd vdd vdd 0 vdd 0 ord_dcell
xm1_3_09 t1_3_09 vdd 0 ord_tload
cw1_3_09 t1_3_09 0 3.4f
xs2_3_09 t1_3_09 t2_3_09 vn09 vp09 vdd vdd vdd 0 vdd 0 ord_dcell
xm2_3_09 t2_3_09 vdd 0 ord_tload
cw2_3_09 t2_3_09 0 3.4f
xs3_3_09 t2_3_09 t3_3_09 vn09 vp09 vdd vdd vdd 0 vdd 0 ord_dcell
xm3_3_09 t3_3_09 vdd 0 ord_tload
cw3_3_09 t3_3_09 0 3.4f
xs4_3_09 t3_3_09 t4_3_09 vn09 vp09 vdd vdd vdd 0 vdd 0 ord_dcell
xm4_3_09 t4_3_09 vdd 0 ord_tload
cw4_3_09 t4_3_09 0 3.4f
xs5_3_09 t4_3_09 t5_3_09 vn09 vp09 vdd vdd vdd 0 vdd 0 ord_dcell
xm5_3_09 t5_3_09 vdd 0 ord_tload
cw5_3_09 t5_3_09 0 3.4f
xa3_09 0 0 t1_3_09 t2_3_09 t3_3_09 t4_3_09 t5_3_09 0 0 0 h3_09 vdd 0 ord_ahd
.meas tran a3_09 when v(t1_3_09)={vdd/2} rise=1
.meas tran b3_09 when v(t4_3_09)={vdd/2} rise=1
.meas tran d3_09_ps param='(b3_09-a3_09)/3*1e12'
* VC = 1.1 V
vc11 vcs11 0 1.1
rc11 vcs11 vc11 2k
xv11 vc11 vdd vbn_on vn11 vp11 vdd 0 ord_vcvt
vpn11 dn11 0 0.9
xpn11 dn11 vn11 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 m=8
.meas tran i_11_ua find par('-i(vpn11)*1e6') at=100p
xr0_11 a 0 0 vdd vdd ref0_11 sky130_fd_sc_hd__clkbuf_1
xi0_11 ref0_11 vdd t0_0_11 vdd 0 ord_ibuf
xs1_0_11 t0_0_11 t1_0_11 vn11 vp11 0 0 vdd 0 vdd 0 ord_dcell
xm1_0_11 t1_0_11 vdd 0 ord_tload
cw1_0_11 t1_0_11 0 3.4f
xs2_0_11 t1_0_11 t2_0_11 vn11 vp11 0 0 vdd 0 vdd 0 ord_dcell
xm2_0_11 t2_0_11 vdd 0 ord_tload
cw2_0_11 t2_0_11 0 3.4f
xs3_0_11 t2_0_11 t3_0_11 vn11 vp11 0 0 vdd 0 vdd 0 ord_dcell
xm3_0_11 t3_0_11 vdd 0 ord_tload
cw3_0_11 t3_0_11 0 3.4f
xs4_0_11 t3_0_11 t4_0_11 vn11 vp11 0 0 vdd 0 vdd 0 ord_dcell
xm4_0_11 t4_0_11 vdd 0 ord_tload
cw4_0_11 t4_0_11 0 3.4f
xs5_0_11 t4_0_11 t5_0_11 vn11 vp11 0 0 vdd 0 vdd 0 ord_dcell
xm5_0_11 t5_0_11 vdd 0 ord_tload
cw5_0_11 t5_0_11 0 3.4f
xa0_11 0 0 t1_0_11 t2_0_11 t3_0_11 t4_0_11 t5_0_11 0 0 0 h0_11 vdd 0 ord_ahd
.meas tran a0_11 when v(t1_0_11)={vdd/2} rise=1
.meas tran b0_11 when v(t4_0_11)={vdd/2} rise=1
.meas tran d0_11_ps param='(b0_11-a0_11)/3*1e12'
xr1_11 a 0 0 vdd vdd ref1_11 sky130_fd_sc_hd__clkbuf_1
xi1_11 ref1_11 vdd t0_1_11 vdd 0 ord_ibuf
xs1_1_11 t0_1_11 t1_1_11 vn11 vp11 vdd 0 vdd 0 vdd 0 ord_dcell
xm1_1_11 t1_1_11 vdd 0 ord_tload
cw1_1_11 t1_1_11 0 3.4f
xs2_1_11 t1_1_11 t2_1_11 vn11 vp11 vdd 0 vdd 0 vdd 0 ord_dcell
xm2_1_11 t2_1_11 vdd 0 ord_tload
cw2_1_11 t2_1_11 0 3.4f
xs3_1_11 t2_1_11 t3_1_11 vn11 vp11 vdd 0 vdd 0 vdd 0 ord_dcell
xm3_1_11 t3_1_11 vdd 0 ord_tload
cw3_1_11 t3_1_11 0 3.4f
xs4_1_11 t3_1_11 t4_1_11 vn11 vp11 vdd 0 vdd 0 vdd 0 ord_dcell
xm4_1_11 t4_1_11 vdd 0 ord_tload
cw4_1_11 t4_1_11 0 3.4f
xs5_1_11 t4_1_11 t5_1_11 vn11 vp11 vdd 0 vdd 0 vdd 0 ord_dcell
xm5_1_11 t5_1_11 vdd 0 ord_tload
cw5_1_11 t5_1_11 0 3.4f
xa1_11 0 0 t1_1_11 t2_1_11 t3_1_11 t4_1_11 t5_1_11 0 0 0 h1_11 vdd 0 ord_ahd
.meas tran a1_11 when v(t1_1_11)={vdd/2} rise=1
.meas tran b1_11 when v(t4_1_11)={vdd/2} rise=1
.meas tran d1_11_ps param='(b1_11-a1_11)/3*1e12'
xr2_11 a 0 0 vdd vdd ref2_11 sky130_fd_sc_hd__clkbuf_1
xi2_11 ref2_11 vdd t0_2_11 vdd 0 ord_ibuf
xs1_2_11 t0_2_11 t1_2_11 vn11 vp11 0 vdd vdd 0 vdd 0 ord_dcell
xm1_2_11 t1_2_11 vdd 0 ord_tload
cw1_2_11 t1_2_11 0 3.4f
xs2_2_11 t1_2_11 t2_2_11 vn11 vp11 0 vdd vdd 0 vdd 0 ord_dcell
xm2_2_11 t2_2_11 vdd 0 ord_tload
cw2_2_11 t2_2_11 0 3.4f
xs3_2_11 t2_2_11 t3_2_11 vn11 vp11 0 vdd vdd 0 vdd 0 ord_dcell
xm3_2_11 t3_2_11 vdd 0 ord_tload
cw3_2_11 t3_2_11 0 3.4f
xs4_2_11 t3_2_11 t4_2_11 vn11 vp11 0 vdd vdd 0 vdd 0 ord_dcell
xm4_2_11 t4_2_11 vdd 0 ord_tload
cw4_2_11 t4_2_11 0 3.4f
xs5_2_11 t4_2_11 t5_2_11 vn11 vp11 0 vdd vdd 0 vdd 0 ord_dcell
xm5_2_11 t5_2_11 vdd 0 ord_tload
cw5_2_11 t5_2_11 0 3.4f
xa2_11 0 0 t1_2_11 t2_2_11 t3_2_11 t4_2_11 t5_2_11 0 0 0 h2_11 vdd 0 ord_ahd
.meas tran a2_11 when v(t1_2_11)={vdd/2} rise=1
.meas tran b2_11 when v(t4_2_11)={vdd/2} rise=1
.meas tran d2_11_ps param='(b2_11-a2_11)/3*1e12'
xr3_11 a 0 0 vdd vdd ref3_11 sky130_fd_sc_hd__clkbuf_1
xi3_11 ref3_11 vdd t0_3_11 vdd 0 ord_ibuf
xs1_3_11 t0_3_11 t1_3_11 vn11 vp11 vdd vdd vdd 0 vdd 0 ord_dcell
xm1_3_11 t1_3_11 vdd 0 ord_tload
cw1_3_11 t1_3_11 0 3.4f
xs2_3_11 t1_3_11 t2_3_11 vn11 vp11 vdd vdd vdd 0 vdd 0 ord_dcell
xm2_3_11 t2_3_11 vdd 0 ord_tload
cw2_3_11 t2_3_11 0 3.4f
xs3_3_11 t2_3_11 t3_3_11 vn11 vp11 vdd vdd vdd 0 vdd 0 ord_dcell
xm3_3_11 t3_3_11 vdd 0 ord_tload
cw3_3_11 t3_3_11 0 3.4f
xs4_3_11 t3_3_11 t4_3_11 vn11 vp11 vdd vdd vdd 0 vdd 0 ord_dcell
xm4_3_11 t4_3_11 vdd 0 ord_tload
cw4_3_11 t4_3_11 0 3.4f
xs5_3_11 t4_3_11 t5_3_11 vn11 vp11 vdd vdd vdd 0 vdd 0 ord_dcell
xm5_3_11 t5_3_11 vdd 0 ord_tload
cw5_3_11 t5_3_11 0 3.4f
xa3_11 0 0 t1_3_11 t2_3_11 t3_3_11 t4_3_11 t5_3_11 0 0 0 h3_11 vdd 0 ord_ahd
.meas tran a3_11 when v(t1_3_11)={vdd/2} rise=1
.meas tran b3_11 when v(t4_3_11)={vdd/2} rise=1
.meas tran d3_11_ps param='(b3_11-a3_11)/3*1e12'
* VC = 1.3 V
vc13 vcs13 0 1.3
rc13 vcs13 vc13 2k
xv13 vc13 vdd vbn_on vn13 vp13 vdd 0 ord_vcvt
vpn13 dn13 0 0.9
xpn13 dn13 vn13 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 m=8
.meas tran i_13_ua find par('-i(vpn13)*1e6') at=100p
xr0_13 a 0 0 vdd vdd ref0_13 sky130_fd_sc_hd__clkbuf_1
xi0_13 ref0_13 vdd t0_0_13 vdd 0 ord_ibuf
xs1_0_13 t0_0_13 t1_0_13 vn13 vp13 0 0 vdd 0 vdd 0 ord_dcell
xm1_0_13 t1_0_13 vdd 0 ord_tload
cw1_0_13 t1_0_13 0 3.4f
xs2_0_13 t1_0_13 t2_0_13 vn13 vp13 0 0 vdd 0 vdd 0 ord_dcell
xm2_0_13 t2_0_13 vdd 0 ord_tload
cw2_0_13 t2_0_13 0 3.4f
xs3_0_13 t2_0_13 t3_0_13 vn13 vp13 0 0 vdd 0 vdd 0 ord_dcell
xm3_0_13 t3_0_13 vdd 0 ord_tload
cw3_0_13 t3_0_13 0 3.4f
xs4_0_13 t3_0_13 t4_0_13 vn13 vp13 0 0 vdd 0 vdd 0 ord_dcell
xm4_0_13 t4_0_13 vdd 0 ord_tload
cw4_0_13 t4_0_13 0 3.4f
xs5_0_13 t4_0_13 t5_0_13 vn13 vp13 0 0 vdd 0 vdd 0 ord_dcell
xm5_0_13 t5_0_13 vdd 0 ord_tload
cw5_0_13 t5_0_13 0 3.4f
xa0_13 0 0 t1_0_13 t2_0_13 t3_0_13 t4_0_13 t5_0_13 0 0 0 h0_13 vdd 0 ord_ahd
.meas tran a0_13 when v(t1_0_13)={vdd/2} rise=1
.meas tran b0_13 when v(t4_0_13)={vdd/2} rise=1
.meas tran d0_13_ps param='(b0_13-a0_13)/3*1e12'
xr1_13 a 0 0 vdd vdd ref1_13 sky130_fd_sc_hd__clkbuf_1
xi1_13 ref1_13 vdd t0_1_13 vdd 0 ord_ibuf
xs1_1_13 t0_1_13 t1_1_13 vn13 vp13 vdd 0 vdd 0 vdd 0 ord_dcell
xm1_1_13 t1_1_13 vdd 0 ord_tload
cw1_1_13 t1_1_13 0 3.4f
xs2_1_13 t1_1_13 t2_1_13 vn13 vp13 vdd 0 vdd 0 vdd 0 ord_dcell
xm2_1_13 t2_1_13 vdd 0 ord_tload
cw2_1_13 t2_1_13 0 3.4f
xs3_1_13 t2_1_13 t3_1_13 vn13 vp13 vdd 0 vdd 0 vdd 0 ord_dcell
xm3_1_13 t3_1_13 vdd 0 ord_tload
cw3_1_13 t3_1_13 0 3.4f
xs4_1_13 t3_1_13 t4_1_13 vn13 vp13 vdd 0 vdd 0 vdd 0 ord_dcell
xm4_1_13 t4_1_13 vdd 0 ord_tload
cw4_1_13 t4_1_13 0 3.4f
xs5_1_13 t4_1_13 t5_1_13 vn13 vp13 vdd 0 vdd 0 vdd 0 ord_dcell
xm5_1_13 t5_1_13 vdd 0 ord_tload
cw5_1_13 t5_1_13 0 3.4f
xa1_13 0 0 t1_1_13 t2_1_13 t3_1_13 t4_1_13 t5_1_13 0 0 0 h1_13 vdd 0 ord_ahd
.meas tran a1_13 when v(t1_1_13)={vdd/2} rise=1
.meas tran b1_13 when v(t4_1_13)={vdd/2} rise=1
.meas tran d1_13_ps param='(b1_13-a1_13)/3*1e12'
xr2_13 a 0 0 vdd vdd ref2_13 sky130_fd_sc_hd__clkbuf_1
xi2_13 ref2_13 vdd t0_2_13 vdd 0 ord_ibuf
xs1_2_13 t0_2_13 t1_2_13 vn13 vp13 0 vdd vdd 0 vdd 0 ord_dcell
xm1_2_13 t1_2_13 vdd 0 ord_tload
cw1_2_13 t1_2_13 0 3.4f
xs2_2_13 t1_2_13 t2_2_13 vn13 vp13 0 vdd vdd 0 vdd 0 ord_dcell
xm2_2_13 t2_2_13 vdd 0 ord_tload
cw2_2_13 t2_2_13 0 3.4f
xs3_2_13 t2_2_13 t3_2_13 vn13 vp13 0 vdd vdd 0 vdd 0 ord_dcell
xm3_2_13 t3_2_13 vdd 0 ord_tload
cw3_2_13 t3_2_13 0 3.4f
xs4_2_13 t3_2_13 t4_2_13 vn13 vp13 0 vdd vdd 0 vdd 0 ord_dcell
xm4_2_13 t4_2_13 vdd 0 ord_tload
cw4_2_13 t4_2_13 0 3.4f
xs5_2_13 t4_2_13 t5_2_13 vn13 vp13 0 vdd vdd 0 vdd 0 ord_dcell
xm5_2_13 t5_2_13 vdd 0 ord_tload
cw5_2_13 t5_2_13 0 3.4f
xa2_13 0 0 t1_2_13 t2_2_13 t3_2_13 t4_2_13 t5_2_13 0 0 0 h2_13 vdd 0 ord_ahd
.meas tran a2_13 when v(t1_2_13)={vdd/2} rise=1
.meas tran b2_13 when v(t4_2_13)={vdd/2} rise=1
.meas tran d2_13_ps param='(b2_13-a2_13)/3*1e12'
xr3_13 a 0 0 vdd vdd ref3_13 sky130_fd_sc_hd__clkbuf_1
xi3_13 ref3_13 vdd t0_3_13 vdd 0 ord_ibuf
xs1_3_13 t0_3_13 t1_3_13 vn13 vp13 vdd vdd vdd 0 vdd 0 ord_dcell
xm1_3_13 t1_3_13 vdd 0 ord_tload
cw1_3_13 t1_3_13 0 3.4f
xs2_3_13 t1_3_13 t2_3_13 vn13 vp13 vdd vdd vdd 0 vdd 0 ord_dcell
xm2_3_13 t2_3_13 vdd 0 ord_tload
cw2_3_13 t2_3_13 0 3.4f
xs3_3_13 t2_3_13 t3_3_13 vn13 vp13 vdd vdd vdd 0 vdd 0 ord_dcell
xm3_3_13 t3_3_13 vdd 0 ord_tload
cw3_3_13 t3_3_13 0 3.4f
xs4_3_13 t3_3_13 t4_3_13 vn13 vp13 vdd vdd vdd 0 vdd 0 ord_dcell
xm4_3_13 t4_3_13 vdd 0 ord_tload
cw4_3_13 t4_3_13 0 3.4f
xs5_3_13 t4_3_13 t5_3_13 vn13 vp13 vdd vdd vdd 0 vdd 0 ord_dcell
xm5_3_13 t5_3_13 vdd 0 ord_tload
cw5_3_13 t5_3_13 0 3.4f
xa3_13 0 0 t1_3_13 t2_3_13 t3_3_13 t4_3_13 t5_3_13 0 0 0 h3_13 vdd 0 ord_ahd
.meas tran a3_13 when v(t1_3_13)={vdd/2} rise=1
.meas tran b3_13 when v(t4_3_13)={vdd/2} rise=1
.meas tran d3_13_ps param='(b3_13-a3_13)/3*1e12'
.options klu
.control
set num_threads=1
* the deck's one transient (one operating point), then the run's CPU time
tran 20p 14n
rusage all
* end the run here: in batch mode ngspice would otherwise run the last analysis once more
quit
.endc
.end
