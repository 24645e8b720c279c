ord_pfd block deck: R and F at 400 MHz, F lagging R by -100, -20, 0, +20, +100 ps
* Each case: ideal pulses (60 ps edges) -> kit clkbuf_2 -> ord_pfd -> the real ord_cp (code 5, its currents
* mirrored from a real ord_vcvt at VC = 0.9 V loaded by 160 units of the line's starving gates on each of VN and VP),
* whose OUT (VC) is held at 0.9 V by a source through an ammeter. The widths are mean UP and DN
* widths from the averages of the signals that steer the pump's output switches, UP_B (low while UP)
* and DN, as avg/vdd x period over cycles 4..9 (UP from 1 - avg(UP_B)/vdd); net = UP - DN.
* icp_net is the pump's mean current into VC over the same cycles (positive raises VC).
vdd vdd 0 {vdd}
vss vss 0 0
* EN from a kit inverter, as from the logic
ven enin 0 0
xen enin vss vss vdd vdd en sky130_fd_sc_hd__clkinv_1
vvc vc 0 0.9
.param tper=2.5n t0=0.5n
* the converter and the line's starving gates as the pump sees them (an estimate of the line's 160 units a side)
* VBN for the converters' keep-alive floor and the pumps' follower tails, from an ord_bias as in the IP
xbias_vbn_en en vbn_en vbp_en vdd vss ord_bias
xcv vc en vbn_en vn vp vdd vss ord_vcvt
xln 0 vn 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 m=160
xlp vdd vp vdd vdd sky130_fd_pr__pfet_01v8 l=0.3 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=160
cwn vn 0 17f
cwp vp 0 17f
* the pump code 5 (IP0 and IP2 high), from kit inverters as from the logic
vklo klo 0 0
vkhi khi 0 {vdd}
xk1 klo vss vss vdd vdd k1 sky130_fd_sc_hd__clkinv_1
xk0 khi vss vss vdd vdd k0 sky130_fd_sc_hd__clkinv_1

* F lags R by -100 ps
vr_m100 rs_m100 0 pulse(0 {vdd} {t0} 60p 60p {tper/2-60p} {tper})
vf_m100 fs_m100 0 pulse(0 {vdd} {t0+-100p} 60p 60p {tper/2-60p} {tper})
xbr_m100 rs_m100 vss vss vdd vdd r_m100 sky130_fd_sc_hd__clkbuf_2
xbf_m100 fs_m100 vss vss vdd vdd f_m100 sky130_fd_sc_hd__clkbuf_2
xp_m100 r_m100 f_m100 up_m100 upb_m100 dn_m100 dnb_m100 vdd vss ord_pfd
xc_m100 up_m100 upb_m100 dn_m100 dnb_m100 o_m100 en vn vp k1 k0 k1 k0 k0 bnc_m100 bpc_m100 vbn_en vdd vss ord_cp
va_m100 vc o_m100 0
* F lags R by -20 ps
vr_m20 rs_m20 0 pulse(0 {vdd} {t0} 60p 60p {tper/2-60p} {tper})
vf_m20 fs_m20 0 pulse(0 {vdd} {t0+-20p} 60p 60p {tper/2-60p} {tper})
xbr_m20 rs_m20 vss vss vdd vdd r_m20 sky130_fd_sc_hd__clkbuf_2
xbf_m20 fs_m20 vss vss vdd vdd f_m20 sky130_fd_sc_hd__clkbuf_2
xp_m20 r_m20 f_m20 up_m20 upb_m20 dn_m20 dnb_m20 vdd vss ord_pfd
xc_m20 up_m20 upb_m20 dn_m20 dnb_m20 o_m20 en vn vp k1 k0 k1 k0 k0 bnc_m20 bpc_m20 vbn_en vdd vss ord_cp
va_m20 vc o_m20 0
* F lags R by 0 ps
vr_z rs_z 0 pulse(0 {vdd} {t0} 60p 60p {tper/2-60p} {tper})
vf_z fs_z 0 pulse(0 {vdd} {t0+0p} 60p 60p {tper/2-60p} {tper})
xbr_z rs_z vss vss vdd vdd r_z sky130_fd_sc_hd__clkbuf_2
xbf_z fs_z vss vss vdd vdd f_z sky130_fd_sc_hd__clkbuf_2
xp_z r_z f_z up_z upb_z dn_z dnb_z vdd vss ord_pfd
xc_z up_z upb_z dn_z dnb_z o_z en vn vp k1 k0 k1 k0 k0 bnc_z bpc_z vbn_en vdd vss ord_cp
va_z vc o_z 0
* F lags R by 20 ps
vr_p20 rs_p20 0 pulse(0 {vdd} {t0} 60p 60p {tper/2-60p} {tper})
vf_p20 fs_p20 0 pulse(0 {vdd} {t0+20p} 60p 60p {tper/2-60p} {tper})
xbr_p20 rs_p20 vss vss vdd vdd r_p20 sky130_fd_sc_hd__clkbuf_2
xbf_p20 fs_p20 vss vss vdd vdd f_p20 sky130_fd_sc_hd__clkbuf_2
xp_p20 r_p20 f_p20 up_p20 upb_p20 dn_p20 dnb_p20 vdd vss ord_pfd
xc_p20 up_p20 upb_p20 dn_p20 dnb_p20 o_p20 en vn vp k1 k0 k1 k0 k0 bnc_p20 bpc_p20 vbn_en vdd vss ord_cp
va_p20 vc o_p20 0
* F lags R by 100 ps
vr_p100 rs_p100 0 pulse(0 {vdd} {t0} 60p 60p {tper/2-60p} {tper})
vf_p100 fs_p100 0 pulse(0 {vdd} {t0+100p} 60p 60p {tper/2-60p} {tper})
xbr_p100 rs_p100 vss vss vdd vdd r_p100 sky130_fd_sc_hd__clkbuf_2
xbf_p100 fs_p100 vss vss vdd vdd f_p100 sky130_fd_sc_hd__clkbuf_2
xp_p100 r_p100 f_p100 up_p100 upb_p100 dn_p100 dnb_p100 vdd vss ord_pfd
xc_p100 up_p100 upb_p100 dn_p100 dnb_p100 o_p100 en vn vp k1 k0 k1 k0 k0 bnc_p100 bpc_p100 vbn_en vdd vss ord_cp
va_p100 vc o_p100 0
.control
set num_threads=1
tran 10p 23n
let vddv = v(vdd)[0]
let vh = vddv/2
let ta = 3*2.5e-9 + 0.5e-9 - 0.3e-9
let tb = ta + 6*2.5e-9

meas tran au_m100 avg v(upb_m100) from=$&ta to=$&tb
meas tran ad_m100 avg v(dn_m100) from=$&ta to=$&tb
meas tran ai_m100 avg i(va_m100) from=$&ta to=$&tb
let up_w_m100_ps = (1 - au_m100/vddv)*2.5e-9*1e12
let dn_w_m100_ps = ad_m100/vddv*2.5e-9*1e12
let net_m100_ps = up_w_m100_ps - dn_w_m100_ps
let icp_net_m100_na = -ai_m100*1e9
meas tran au_m20 avg v(upb_m20) from=$&ta to=$&tb
meas tran ad_m20 avg v(dn_m20) from=$&ta to=$&tb
meas tran ai_m20 avg i(va_m20) from=$&ta to=$&tb
let up_w_m20_ps = (1 - au_m20/vddv)*2.5e-9*1e12
let dn_w_m20_ps = ad_m20/vddv*2.5e-9*1e12
let net_m20_ps = up_w_m20_ps - dn_w_m20_ps
let icp_net_m20_na = -ai_m20*1e9
meas tran au_z avg v(upb_z) from=$&ta to=$&tb
meas tran ad_z avg v(dn_z) from=$&ta to=$&tb
meas tran ai_z avg i(va_z) from=$&ta to=$&tb
let up_w_z_ps = (1 - au_z/vddv)*2.5e-9*1e12
let dn_w_z_ps = ad_z/vddv*2.5e-9*1e12
let net_z_ps = up_w_z_ps - dn_w_z_ps
let icp_net_z_na = -ai_z*1e9
meas tran au_p20 avg v(upb_p20) from=$&ta to=$&tb
meas tran ad_p20 avg v(dn_p20) from=$&ta to=$&tb
meas tran ai_p20 avg i(va_p20) from=$&ta to=$&tb
let up_w_p20_ps = (1 - au_p20/vddv)*2.5e-9*1e12
let dn_w_p20_ps = ad_p20/vddv*2.5e-9*1e12
let net_p20_ps = up_w_p20_ps - dn_w_p20_ps
let icp_net_p20_na = -ai_p20*1e9
meas tran au_p100 avg v(upb_p100) from=$&ta to=$&tb
meas tran ad_p100 avg v(dn_p100) from=$&ta to=$&tb
meas tran ai_p100 avg i(va_p100) from=$&ta to=$&tb
let up_w_p100_ps = (1 - au_p100/vddv)*2.5e-9*1e12
let dn_w_p100_ps = ad_p100/vddv*2.5e-9*1e12
let net_p100_ps = up_w_p100_ps - dn_w_p100_ps
let icp_net_p100_na = -ai_p100*1e9
* Pulse widths at 50% and UP/UP_B, DN/DN_B timing at zero offset (cycle 5)
meas tran pw_up_z trig v(up_z) val=$&vh rise=5 targ v(up_z) val=$&vh fall=5
meas tran pw_dn_z trig v(dn_z) val=$&vh rise=5 targ v(dn_z) val=$&vh fall=5
meas tran sk_upr trig v(up_z) val=$&vh rise=5 targ v(upb_z) val=$&vh fall=5
meas tran sk_dnr trig v(dn_z) val=$&vh rise=5 targ v(dnb_z) val=$&vh fall=5
meas tran sk_upf trig v(up_z) val=$&vh fall=5 targ v(upb_z) val=$&vh rise=5
meas tran sk_dnf trig v(dn_z) val=$&vh fall=5 targ v(dnb_z) val=$&vh rise=5
meas tran t_rup trig v(r_z) val=$&vh rise=5 targ v(up_z) val=$&vh rise=5
meas tran t_fdn trig v(f_z) val=$&vh rise=5 targ v(dn_z) val=$&vh rise=5
* reset path: the later flop output rising to the flops' reset falling
meas tran t_qu trig v(xp_z.qu) val=$&vh rise=5 targ v(xp_z.rstb) val=$&vh fall=5
meas tran t_qd trig v(xp_z.qd) val=$&vh rise=5 targ v(xp_z.rstb) val=$&vh fall=5
let reset_delay_ps = min(t_qu, t_qd)*1e12
let r_to_up_ps = t_rup*1e12
let f_to_dn_ps = t_fdn*1e12
let pw_min_ps = min(pw_up_z, pw_dn_z)*1e12
let skew_up_b_ps = max(abs(sk_upr), abs(sk_upf))*1e12
let skew_dn_b_ps = max(abs(sk_dnr), abs(sk_dnf))*1e12
let gain_small = (net_p20_ps - net_m20_ps)/40
let gain_large = (net_p100_ps - net_m100_ps)/200

print up_w_m100_ps dn_w_m100_ps net_m100_ps icp_net_m100_na up_w_m20_ps dn_w_m20_ps net_m20_ps icp_net_m20_na up_w_z_ps dn_w_z_ps net_z_ps icp_net_z_na up_w_p20_ps dn_w_p20_ps net_p20_ps icp_net_p20_na up_w_p100_ps dn_w_p100_ps net_p100_ps icp_net_p100_na
print pw_min_ps skew_up_b_ps skew_dn_b_ps gain_small gain_large reset_delay_ps r_to_up_ps f_to_dn_ps
.endc
.end
