ord_hcell block deck: the half stage against the line's first stage, each band, VC = 0.5 and 1.3 V
* For each band and VC, the start of ord_line and its matched path, from one REF edge (60 ps, through a kit
* clock buffer; FB is the same edge through its own buffer):
*   REF -> ord_ibuf -> T0 -> D1 -> T1 -> D2 (ord_dcell; D2 is T1's next stage), and ord_dmux2 (T0, T1, D low)
*   -> R -> the clock of a sky130_fd_sc_hd__dfrtp_1 (ord_pfd's R input is such a pin);
*   FB -> ord_ibuf copy -> FI, loaded as T0 is: a dummy ord_dcell and an ord_dmux2 copy (D low, T1 tied to FI)
*   -> FM -> ord_hcell -> F -> the clock of a sky130_fd_sc_hd__dfrtp_1 (ord_pfd's F input).
* The stage that the half stage must halve is the dither's step, T0 to T1 (D1, driven by the input stage and
* loaded as every tap in the line); T1 also carries 1.7 fF of wire as in ord_line. VN, VP from a real ord_vcvt,
* VC through 2 kohm. REF runs at 333 MHz; the second edge is timed (the first sets ord_dmux2's flop to D = 0).
* Rising edges at VDD/2. Printed, for band b and vc = 05, 13:
*   s<b>_<vc>_ps   the stage T0 -> T1;
*   h<b>_<vc>_ps   the half stage FM -> F;
*   ratio<b>_<vc>  h / s (0.5 is exact);
*   c<b>_<vc>_ps   F minus the mean of R over the two dither states, t(F) - t(R at D = 0) - s/2: the matched
*                  path's error at fine code 16 (0 is centred; ord_dmux2 passes either tap with the same delay);
*   g<b>_<vc>_ps   the half stage's falling delay, first edge (it must end well within half a period).
vdd vdd 0 {vdd}
vin a 0 pulse(0 {vdd} 200p 60p 60p 1.44n 3n)
xdrv a 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4
xdrf a 0 0 vdd vdd fb sky130_fd_sc_hd__clkbuf_4
* band 0, VC = 0.5 V
vc0_05 vcs0_05 0 0.5
rc0_05 vcs0_05 vc0_05 2k
* VBN for the converters' keep-alive floor and the pumps' follower tails, from an ord_bias as in the IP
xbias_vbn_on vdd vbn_on vbp_on vdd 0 ord_bias
xv0_05 vc0_05 vdd vbn_on vn0_05 vp0_05 vdd 0 ord_vcvt
xi0_05 ref vdd t0_0_05 vdd 0 ord_ibuf
xs1_0_05 t0_0_05 t1_0_05 vn0_05 vp0_05 0 0 vdd 0 vdd 0 ord_dcell
xs2_0_05 t1_0_05 t2_0_05 vn0_05 vp0_05 0 0 vdd 0 vdd 0 ord_dcell
cw_t1_0_05 t1_0_05 0 1.7f
xm0_05 t0_0_05 t1_0_05 0 r0_05 vdd 0 ord_dmux2
xlr0_05 r0_05 vdd vdd 0 0 vdd vdd qr0_05 sky130_fd_sc_hd__dfrtp_1
xif0_05 fb vdd fi0_05 vdd 0 ord_ibuf
xdf0_05 fi0_05 lf0_05 vn0_05 vp0_05 0 0 vdd 0 vdd 0 ord_dcell
xmf0_05 fi0_05 fi0_05 0 fm0_05 vdd 0 ord_dmux2
xh0_05 fm0_05 f0_05 vn0_05 vp0_05 0 0 vdd 0 vdd 0 ord_hcell
xlf0_05 f0_05 vdd vdd 0 0 vdd vdd qf0_05 sky130_fd_sc_hd__dfrtp_1
.meas tran ta0_05 when v(t0_0_05)={vdd/2} rise=2
.meas tran tb0_05 when v(t1_0_05)={vdd/2} rise=2
.meas tran tr0_05 when v(r0_05)={vdd/2} rise=2
.meas tran tm0_05 when v(fm0_05)={vdd/2} rise=2
.meas tran tf0_05 when v(f0_05)={vdd/2} rise=2
.meas tran s0_05_ps param='(tb0_05-ta0_05)*1e12'
.meas tran h0_05_ps param='(tf0_05-tm0_05)*1e12'
.meas tran ratio0_05 param='(tf0_05-tm0_05)/(tb0_05-ta0_05)'
.meas tran c0_05_ps param='(tf0_05-tr0_05-(tb0_05-ta0_05)/2)*1e12'
.meas tran un0_05 when v(fm0_05)={vdd/2} fall=1
.meas tran uf0_05 when v(f0_05)={vdd/2} fall=1
.meas tran g0_05_ps param='(uf0_05-un0_05)*1e12'
* band 0, VC = 1.3 V
vc0_13 vcs0_13 0 1.3
rc0_13 vcs0_13 vc0_13 2k
xv0_13 vc0_13 vdd vbn_on vn0_13 vp0_13 vdd 0 ord_vcvt
xi0_13 ref vdd t0_0_13 vdd 0 ord_ibuf
xs1_0_13 t0_0_13 t1_0_13 vn0_13 vp0_13 0 0 vdd 0 vdd 0 ord_dcell
xs2_0_13 t1_0_13 t2_0_13 vn0_13 vp0_13 0 0 vdd 0 vdd 0 ord_dcell
cw_t1_0_13 t1_0_13 0 1.7f
xm0_13 t0_0_13 t1_0_13 0 r0_13 vdd 0 ord_dmux2
xlr0_13 r0_13 vdd vdd 0 0 vdd vdd qr0_13 sky130_fd_sc_hd__dfrtp_1
xif0_13 fb vdd fi0_13 vdd 0 ord_ibuf
xdf0_13 fi0_13 lf0_13 vn0_13 vp0_13 0 0 vdd 0 vdd 0 ord_dcell
xmf0_13 fi0_13 fi0_13 0 fm0_13 vdd 0 ord_dmux2
xh0_13 fm0_13 f0_13 vn0_13 vp0_13 0 0 vdd 0 vdd 0 ord_hcell
xlf0_13 f0_13 vdd vdd 0 0 vdd vdd qf0_13 sky130_fd_sc_hd__dfrtp_1
.meas tran ta0_13 when v(t0_0_13)={vdd/2} rise=2
.meas tran tb0_13 when v(t1_0_13)={vdd/2} rise=2
.meas tran tr0_13 when v(r0_13)={vdd/2} rise=2
.meas tran tm0_13 when v(fm0_13)={vdd/2} rise=2
.meas tran tf0_13 when v(f0_13)={vdd/2} rise=2
.meas tran s0_13_ps param='(tb0_13-ta0_13)*1e12'
.meas tran h0_13_ps param='(tf0_13-tm0_13)*1e12'
.meas tran ratio0_13 param='(tf0_13-tm0_13)/(tb0_13-ta0_13)'
.meas tran c0_13_ps param='(tf0_13-tr0_13-(tb0_13-ta0_13)/2)*1e12'
.meas tran un0_13 when v(fm0_13)={vdd/2} fall=1
.meas tran uf0_13 when v(f0_13)={vdd/2} fall=1
.meas tran g0_13_ps param='(uf0_13-un0_13)*1e12'
* band 1, VC = 0.5 V
vc1_05 vcs1_05 0 0.5
rc1_05 vcs1_05 vc1_05 2k
xv1_05 vc1_05 vdd vbn_on vn1_05 vp1_05 vdd 0 ord_vcvt
xi1_05 ref vdd t0_1_05 vdd 0 ord_ibuf
xs1_1_05 t0_1_05 t1_1_05 vn1_05 vp1_05 vdd 0 vdd 0 vdd 0 ord_dcell
xs2_1_05 t1_1_05 t2_1_05 vn1_05 vp1_05 vdd 0 vdd 0 vdd 0 ord_dcell
cw_t1_1_05 t1_1_05 0 1.7f
xm1_05 t0_1_05 t1_1_05 0 r1_05 vdd 0 ord_dmux2
xlr1_05 r1_05 vdd vdd 0 0 vdd vdd qr1_05 sky130_fd_sc_hd__dfrtp_1
xif1_05 fb vdd fi1_05 vdd 0 ord_ibuf
xdf1_05 fi1_05 lf1_05 vn1_05 vp1_05 vdd 0 vdd 0 vdd 0 ord_dcell
xmf1_05 fi1_05 fi1_05 0 fm1_05 vdd 0 ord_dmux2
xh1_05 fm1_05 f1_05 vn1_05 vp1_05 vdd 0 vdd 0 vdd 0 ord_hcell
xlf1_05 f1_05 vdd vdd 0 0 vdd vdd qf1_05 sky130_fd_sc_hd__dfrtp_1
.meas tran ta1_05 when v(t0_1_05)={vdd/2} rise=2
.meas tran tb1_05 when v(t1_1_05)={vdd/2} rise=2
.meas tran tr1_05 when v(r1_05)={vdd/2} rise=2
.meas tran tm1_05 when v(fm1_05)={vdd/2} rise=2
.meas tran tf1_05 when v(f1_05)={vdd/2} rise=2
.meas tran s1_05_ps param='(tb1_05-ta1_05)*1e12'
.meas tran h1_05_ps param='(tf1_05-tm1_05)*1e12'
.meas tran ratio1_05 param='(tf1_05-tm1_05)/(tb1_05-ta1_05)'
.meas tran c1_05_ps param='(tf1_05-tr1_05-(tb1_05-ta1_05)/2)*1e12'
.meas tran un1_05 when v(fm1_05)={vdd/2} fall=1
.meas tran uf1_05 when v(f1_05)={vdd/2} fall=1
.meas tran g1_05_ps param='(uf1_05-un1_05)*1e12'
* band 1, VC = 1.3 V
vc1_13 vcs1_13 0 1.3
rc1_13 vcs1_13 vc1_13 2k
xv1_13 vc1_13 vdd vbn_on vn1_13 vp1_13 vdd 0 ord_vcvt
xi1_13 ref vdd t0_1_13 vdd 0 ord_ibuf
xs1_1_13 t0_1_13 t1_1_13 vn1_13 vp1_13 vdd 0 vdd 0 vdd 0 ord_dcell
xs2_1_13 t1_1_13 t2_1_13 vn1_13 vp1_13 vdd 0 vdd 0 vdd 0 ord_dcell
cw_t1_1_13 t1_1_13 0 1.7f
xm1_13 t0_1_13 t1_1_13 0 r1_13 vdd 0 ord_dmux2
xlr1_13 r1_13 vdd vdd 0 0 vdd vdd qr1_13 sky130_fd_sc_hd__dfrtp_1
xif1_13 fb vdd fi1_13 vdd 0 ord_ibuf
xdf1_13 fi1_13 lf1_13 vn1_13 vp1_13 vdd 0 vdd 0 vdd 0 ord_dcell
xmf1_13 fi1_13 fi1_13 0 fm1_13 vdd 0 ord_dmux2
xh1_13 fm1_13 f1_13 vn1_13 vp1_13 vdd 0 vdd 0 vdd 0 ord_hcell
xlf1_13 f1_13 vdd vdd 0 0 vdd vdd qf1_13 sky130_fd_sc_hd__dfrtp_1
.meas tran ta1_13 when v(t0_1_13)={vdd/2} rise=2
.meas tran tb1_13 when v(t1_1_13)={vdd/2} rise=2
.meas tran tr1_13 when v(r1_13)={vdd/2} rise=2
.meas tran tm1_13 when v(fm1_13)={vdd/2} rise=2
.meas tran tf1_13 when v(f1_13)={vdd/2} rise=2
.meas tran s1_13_ps param='(tb1_13-ta1_13)*1e12'
.meas tran h1_13_ps param='(tf1_13-tm1_13)*1e12'
.meas tran ratio1_13 param='(tf1_13-tm1_13)/(tb1_13-ta1_13)'
.meas tran c1_13_ps param='(tf1_13-tr1_13-(tb1_13-ta1_13)/2)*1e12'
.meas tran un1_13 when v(fm1_13)={vdd/2} fall=1
.meas tran uf1_13 when v(f1_13)={vdd/2} fall=1
.meas tran g1_13_ps param='(uf1_13-un1_13)*1e12'
* band 2, VC = 0.5 V
vc2_05 vcs2_05 0 0.5
rc2_05 vcs2_05 vc2_05 2k
xv2_05 vc2_05 vdd vbn_on vn2_05 vp2_05 vdd 0 ord_vcvt
xi2_05 ref vdd t0_2_05 vdd 0 ord_ibuf
xs1_2_05 t0_2_05 t1_2_05 vn2_05 vp2_05 0 vdd vdd 0 vdd 0 ord_dcell
xs2_2_05 t1_2_05 t2_2_05 vn2_05 vp2_05 0 vdd vdd 0 vdd 0 ord_dcell
cw_t1_2_05 t1_2_05 0 1.7f
xm2_05 t0_2_05 t1_2_05 0 r2_05 vdd 0 ord_dmux2
xlr2_05 r2_05 vdd vdd 0 0 vdd vdd qr2_05 sky130_fd_sc_hd__dfrtp_1
xif2_05 fb vdd fi2_05 vdd 0 ord_ibuf
xdf2_05 fi2_05 lf2_05 vn2_05 vp2_05 0 vdd vdd 0 vdd 0 ord_dcell
xmf2_05 fi2_05 fi2_05 0 fm2_05 vdd 0 ord_dmux2
xh2_05 fm2_05 f2_05 vn2_05 vp2_05 0 vdd vdd 0 vdd 0 ord_hcell
xlf2_05 f2_05 vdd vdd 0 0 vdd vdd qf2_05 sky130_fd_sc_hd__dfrtp_1
.meas tran ta2_05 when v(t0_2_05)={vdd/2} rise=2
.meas tran tb2_05 when v(t1_2_05)={vdd/2} rise=2
.meas tran tr2_05 when v(r2_05)={vdd/2} rise=2
.meas tran tm2_05 when v(fm2_05)={vdd/2} rise=2
.meas tran tf2_05 when v(f2_05)={vdd/2} rise=2
.meas tran s2_05_ps param='(tb2_05-ta2_05)*1e12'
.meas tran h2_05_ps param='(tf2_05-tm2_05)*1e12'
.meas tran ratio2_05 param='(tf2_05-tm2_05)/(tb2_05-ta2_05)'
.meas tran c2_05_ps param='(tf2_05-tr2_05-(tb2_05-ta2_05)/2)*1e12'
.meas tran un2_05 when v(fm2_05)={vdd/2} fall=1
.meas tran uf2_05 when v(f2_05)={vdd/2} fall=1
.meas tran g2_05_ps param='(uf2_05-un2_05)*1e12'
* band 2, VC = 1.3 V
vc2_13 vcs2_13 0 1.3
rc2_13 vcs2_13 vc2_13 2k
xv2_13 vc2_13 vdd vbn_on vn2_13 vp2_13 vdd 0 ord_vcvt
xi2_13 ref vdd t0_2_13 vdd 0 ord_ibuf
xs1_2_13 t0_2_13 t1_2_13 vn2_13 vp2_13 0 vdd vdd 0 vdd 0 ord_dcell
xs2_2_13 t1_2_13 t2_2_13 vn2_13 vp2_13 0 vdd vdd 0 vdd 0 ord_dcell
cw_t1_2_13 t1_2_13 0 1.7f
xm2_13 t0_2_13 t1_2_13 0 r2_13 vdd 0 ord_dmux2
xlr2_13 r2_13 vdd vdd 0 0 vdd vdd qr2_13 sky130_fd_sc_hd__dfrtp_1
xif2_13 fb vdd fi2_13 vdd 0 ord_ibuf
xdf2_13 fi2_13 lf2_13 vn2_13 vp2_13 0 vdd vdd 0 vdd 0 ord_dcell
xmf2_13 fi2_13 fi2_13 0 fm2_13 vdd 0 ord_dmux2
xh2_13 fm2_13 f2_13 vn2_13 vp2_13 0 vdd vdd 0 vdd 0 ord_hcell
xlf2_13 f2_13 vdd vdd 0 0 vdd vdd qf2_13 sky130_fd_sc_hd__dfrtp_1
.meas tran ta2_13 when v(t0_2_13)={vdd/2} rise=2
.meas tran tb2_13 when v(t1_2_13)={vdd/2} rise=2
.meas tran tr2_13 when v(r2_13)={vdd/2} rise=2
.meas tran tm2_13 when v(fm2_13)={vdd/2} rise=2
.meas tran tf2_13 when v(f2_13)={vdd/2} rise=2
.meas tran s2_13_ps param='(tb2_13-ta2_13)*1e12'
.meas tran h2_13_ps param='(tf2_13-tm2_13)*1e12'
.meas tran ratio2_13 param='(tf2_13-tm2_13)/(tb2_13-ta2_13)'
.meas tran c2_13_ps param='(tf2_13-tr2_13-(tb2_13-ta2_13)/2)*1e12'
.meas tran un2_13 when v(fm2_13)={vdd/2} fall=1
.meas tran uf2_13 when v(f2_13)={vdd/2} fall=1
.meas tran g2_13_ps param='(uf2_13-un2_13)*1e12'
* band 3, VC = 0.5 V
vc3_05 vcs3_05 0 0.5
rc3_05 vcs3_05 vc3_05 2k
xv3_05 vc3_05 vdd vbn_on vn3_05 vp3_05 vdd 0 ord_vcvt
xi3_05 ref vdd t0_3_05 vdd 0 ord_ibuf
xs1_3_05 t0_3_05 t1_3_05 vn3_05 vp3_05 vdd vdd vdd 0 vdd 0 ord_dcell
xs2_3_05 t1_3_05 t2_3_05 vn3_05 vp3_05 vdd vdd vdd 0 vdd 0 ord_dcell
cw_t1_3_05 t1_3_05 0 1.7f
xm3_05 t0_3_05 t1_3_05 0 r3_05 vdd 0 ord_dmux2
xlr3_05 r3_05 vdd vdd 0 0 vdd vdd qr3_05 sky130_fd_sc_hd__dfrtp_1
xif3_05 fb vdd fi3_05 vdd 0 ord_ibuf
xdf3_05 fi3_05 lf3_05 vn3_05 vp3_05 vdd vdd vdd 0 vdd 0 ord_dcell
xmf3_05 fi3_05 fi3_05 0 fm3_05 vdd 0 ord_dmux2
xh3_05 fm3_05 f3_05 vn3_05 vp3_05 vdd vdd vdd 0 vdd 0 ord_hcell
xlf3_05 f3_05 vdd vdd 0 0 vdd vdd qf3_05 sky130_fd_sc_hd__dfrtp_1
.meas tran ta3_05 when v(t0_3_05)={vdd/2} rise=2
.meas tran tb3_05 when v(t1_3_05)={vdd/2} rise=2
.meas tran tr3_05 when v(r3_05)={vdd/2} rise=2
.meas tran tm3_05 when v(fm3_05)={vdd/2} rise=2
.meas tran tf3_05 when v(f3_05)={vdd/2} rise=2
.meas tran s3_05_ps param='(tb3_05-ta3_05)*1e12'
.meas tran h3_05_ps param='(tf3_05-tm3_05)*1e12'
.meas tran ratio3_05 param='(tf3_05-tm3_05)/(tb3_05-ta3_05)'
.meas tran c3_05_ps param='(tf3_05-tr3_05-(tb3_05-ta3_05)/2)*1e12'
.meas tran un3_05 when v(fm3_05)={vdd/2} fall=1
.meas tran uf3_05 when v(f3_05)={vdd/2} fall=1
.meas tran g3_05_ps param='(uf3_05-un3_05)*1e12'
* band 3, VC = 1.3 V
vc3_13 vcs3_13 0 1.3
rc3_13 vcs3_13 vc3_13 2k
xv3_13 vc3_13 vdd vbn_on vn3_13 vp3_13 vdd 0 ord_vcvt
xi3_13 ref vdd t0_3_13 vdd 0 ord_ibuf
xs1_3_13 t0_3_13 t1_3_13 vn3_13 vp3_13 vdd vdd vdd 0 vdd 0 ord_dcell
xs2_3_13 t1_3_13 t2_3_13 vn3_13 vp3_13 vdd vdd vdd 0 vdd 0 ord_dcell
cw_t1_3_13 t1_3_13 0 1.7f
xm3_13 t0_3_13 t1_3_13 0 r3_13 vdd 0 ord_dmux2
xlr3_13 r3_13 vdd vdd 0 0 vdd vdd qr3_13 sky130_fd_sc_hd__dfrtp_1
xif3_13 fb vdd fi3_13 vdd 0 ord_ibuf
xdf3_13 fi3_13 lf3_13 vn3_13 vp3_13 vdd vdd vdd 0 vdd 0 ord_dcell
xmf3_13 fi3_13 fi3_13 0 fm3_13 vdd 0 ord_dmux2
xh3_13 fm3_13 f3_13 vn3_13 vp3_13 vdd vdd vdd 0 vdd 0 ord_hcell
xlf3_13 f3_13 vdd vdd 0 0 vdd vdd qf3_13 sky130_fd_sc_hd__dfrtp_1
.meas tran ta3_13 when v(t0_3_13)={vdd/2} rise=2
.meas tran tb3_13 when v(t1_3_13)={vdd/2} rise=2
.meas tran tr3_13 when v(r3_13)={vdd/2} rise=2
.meas tran tm3_13 when v(fm3_13)={vdd/2} rise=2
.meas tran tf3_13 when v(f3_13)={vdd/2} rise=2
.meas tran s3_13_ps param='(tb3_13-ta3_13)*1e12'
.meas tran h3_13_ps param='(tf3_13-tm3_13)*1e12'
.meas tran ratio3_13 param='(tf3_13-tm3_13)/(tb3_13-ta3_13)'
.meas tran c3_13_ps param='(tf3_13-tr3_13-(tb3_13-ta3_13)/2)*1e12'
.meas tran un3_13 when v(fm3_13)={vdd/2} fall=1
.meas tran uf3_13 when v(f3_13)={vdd/2} fall=1
.meas tran g3_13_ps param='(uf3_13-un3_13)*1e12'
.options klu
.tran 10p 4.6n
.end
