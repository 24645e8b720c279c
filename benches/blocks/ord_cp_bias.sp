ord_cp cascode deck: the pump's own cascode gates and its source units' headroom over VC
* The pump makes its cascode gates itself (ord_cp's text; there is no separate bias cell): a pump (code 31, UP on alone,
* OUT held at VC) is fed by a real ord_vcvt loaded with the line's starving gates (80 NMOS units W=1 L=0.3 on VN, 80 PMOS units
* W=2 L=0.3 on VP: the line of four units an inverter; the line now has eight, so this load is about half the line's), VC swept 0.5 .. 1.3 V by .dc. Printed at VC = 0.5, 0.9, 1.3 V:
* vbnc_VV_v and vbpc_VV_v, the gates; vds_n_VV_mv, the drain-source voltage of the pump's NMOS source units (node
* NDX, the NMOS diode bank's, the same as every enabled NMOS source unit's while its cascode is on);
* vsd_p_VV_mv, that of the PMOS source units feeding the enabled UP output (node PX5, the 16-segment group). EN comes
* from kit clkinv_1.
* VBN (the follower's tail gate) comes from an ord_bias, as in the IP (ord_core's bias); the converters take
* their keep-alive floor's gate VBN from it too, as ord_line's own bias gives it.
* Tracking, at VC = 0.75 V (an operating point; the three corners' locks are at 0.745 to 0.757 V): two pumps at code
* 10 (UP alone, DN alone, OUT = VC) and a probe of the line's NMOS starving units, forty W=1 L=0.3 at VN with VDS =
* 0.9 V (ten stages of four: the line's delay sums its stages, so its gain follows their mean current).
* trk_up = Icp_up/(I_probe/10) x 80/11 and trk_dn likewise (design 1), updn_pct = 100 (up - dn)/mean; ref_trk the
* reference's current (MRL and the MRS string) over a line unit's (I_probe/40), seg_up and seg_dn the pump's currents
* over (11/20) of its own reference's (the segment arrays alone); ipump_c10_ua the UP-alone pump's supply current
* (its own VDD; the up current leaves through OUT). The probe carries mult=40 so that the kit's
* mismatch is drawn for forty units (one draw scaled by 1/sqrt(40)), as the line's forty devices average. Run with
* mismatch (signoff sim ... --samples N --seed S: the kit's mismatch, one draw per device and sample) these give
* the spread of the pump's current against the line's: the reference (MRL and the MRS strings) against the line's
* units, then the PMOS and NMOS segment arrays.
vdd vdd 0 {vdd}
vss vss 0 0
vlo lo 0 0
vhi hi 0 {vdd}
xen lo vss vss vdd vdd en sky130_fd_sc_hd__clkinv_1
xenl hi vss vss vdd vdd enl sky130_fd_sc_hd__clkinv_1
* the pump and its converter
vvc vc 0 0.9
xcv vc en vbn vn vp vdd vss ord_vcvt
xln 0 vn 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 m=80
xlp vdd vp vdd vdd sky130_fd_pr__pfet_01v8 l=0.3 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=80
cwn vn 0 9f
cwp vp 0 9f
xd1 lo vss vss vdd vdd up sky130_fd_sc_hd__clkinv_1
xd2 hi vss vss vdd vdd upb sky130_fd_sc_hd__clkinv_1
xd3 hi vss vss vdd vdd dn sky130_fd_sc_hd__clkinv_1
xd4 lo vss vss vdd vdd dnb sky130_fd_sc_hd__clkinv_1
xk lo vss vss vdd vdd k1 sky130_fd_sc_hd__clkinv_1
xcp up upb dn dnb o en vn vp k1 k1 k1 k1 k1 vbnc vbpc vbn vdd vss ord_cp
vo vc o 0
xbias en vbn vbpb vdd vss ord_bias
* tracking: code 10 (IP1 and IP3 high), UP alone and DN alone, OUT = VC; the line's probe of forty units
xd5 lo vss vss vdd vdd t_hi sky130_fd_sc_hd__clkinv_1
xd6 hi vss vss vdd vdd t_lo sky130_fd_sc_hd__clkinv_1
vddt vddt 0 {vdd}
xtu up upb dn dnb otu en vn vp lo k1 lo k1 lo tbnu tbpu vbn vddt vss ord_cp
vtu vc otu 0
xtd t_lo t_hi t_hi t_lo otd en vn vp lo k1 lo k1 lo tbnd tbpd vbn vdd vss ord_cp
vtd vc otd 0
vpl pl 0 0.9
vplm pl plm 0
xpl plm vn 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 mult=40 m=40
.options klu
.control
set num_threads=1
alter vvc dc = 0.75
op
let istage_line = i(vplm)/10
let trk_up = -i(vtu)/istage_line*80/11
let trk_dn = i(vtd)/istage_line*80/11
let updn_pct = 100*(trk_up - trk_dn)/((trk_up + trk_dn)/2)
let istage_line_ua = istage_line*1e6
let iref = @m.xtu.xmrl.msky130_fd_pr__nfet_01v8[id] + @m.xtu.xmrs1.msky130_fd_pr__nfet_01v8[id]
let ref_trk = iref/(istage_line/4)
let seg_up = -i(vtu)/iref*20/11
let seg_dn = i(vtd)/(@m.xtd.xmrl.msky130_fd_pr__nfet_01v8[id] + @m.xtd.xmrs1.msky130_fd_pr__nfet_01v8[id])*20/11
let ipump_c10_ua = -i(vddt)*1e6
print trk_up trk_dn updn_pct istage_line_ua ref_trk seg_up seg_dn ipump_c10_ua
dc vvc 0.5 1.3 0.1
let vbnc_05_v = v(vbnc)[0]
let vbnc_09_v = v(vbnc)[4]
let vbnc_13_v = v(vbnc)[8]
let vbpc_05_v = v(vbpc)[0]
let vbpc_09_v = v(vbpc)[4]
let vbpc_13_v = v(vbpc)[8]
let vn_ds = v(xcp.ndx)*1e3
let vp_sd = (v(vdd) - v(xcp.px5))*1e3
let vds_n_05_mv = vn_ds[0]
let vds_n_09_mv = vn_ds[4]
let vds_n_13_mv = vn_ds[8]
let vsd_p_05_mv = vp_sd[0]
let vsd_p_09_mv = vp_sd[4]
let vsd_p_13_mv = vp_sd[8]
print vbnc_05_v vbnc_09_v vbnc_13_v vbpc_05_v vbpc_09_v vbpc_13_v
print vds_n_05_mv vds_n_09_mv vds_n_13_mv vsd_p_05_mv vsd_p_09_mv vsd_p_13_mv
.endc
.end
