ord_cp cascode deck: the pump's own cascode gates and its source units' headroom over VC
* The pump makes its cascode gates itself (ord_cp's text; there is no separate bias cell): a pump (code 31, UP on alone,
* OUT held at VC) is fed by a real ord_vcvt loaded with the line's starving gates (80 NMOS units W=1 L=0.3 on VN, 80 PMOS units
* W=2 L=0.3 on VP: the line of four units an inverter; the line now has eight, so this load is about half the line's), VC swept 0.5 .. 1.3 V by .dc. Printed at VC = 0.5, 0.9, 1.3 V:
* vbnc_VV_v and vbpc_VV_v, the gates; vds_n_VV_mv, the drain-source voltage of the pump's NMOS source units (node
* NDX, the NMOS diode bank's, the same as every enabled NMOS source unit's while its cascode is on);
* vsd_p_VV_mv, that of the PMOS source units feeding the enabled UP output (node PX4). EN comes from kit clkinv_1.
vdd vdd 0 {vdd}
vss vss 0 0
vlo lo 0 0
vhi hi 0 {vdd}
xen lo vss vss vdd vdd en sky130_fd_sc_hd__clkinv_1
xenl hi vss vss vdd vdd enl sky130_fd_sc_hd__clkinv_1
* the pump and its converter
vvc vc 0 0.9
xcv vc en vn vp vdd vss ord_vcvt
xln 0 vn 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 m=80
xlp vdd vp vdd vdd sky130_fd_pr__pfet_01v8 l=0.3 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=80
cwn vn 0 9f
cwp vp 0 9f
xd1 lo vss vss vdd vdd up sky130_fd_sc_hd__clkinv_1
xd2 hi vss vss vdd vdd upb sky130_fd_sc_hd__clkinv_1
xd3 hi vss vss vdd vdd dn sky130_fd_sc_hd__clkinv_1
xd4 lo vss vss vdd vdd dnb sky130_fd_sc_hd__clkinv_1
xk lo vss vss vdd vdd k1 sky130_fd_sc_hd__clkinv_1
xcp up upb dn dnb o en vn vp k1 k1 k1 k1 k1 vbnc vbpc vdd vss ord_cp
vo vc o 0
.options klu
.control
set num_threads=1
op
dc vvc 0.5 1.3 0.1
let vbnc_05_v = v(vbnc)[0]
let vbnc_09_v = v(vbnc)[4]
let vbnc_13_v = v(vbnc)[8]
let vbpc_05_v = v(vbpc)[0]
let vbpc_09_v = v(vbpc)[4]
let vbpc_13_v = v(vbpc)[8]
let vn_ds = v(xcp.ndx)*1e3
let vp_sd = (v(vdd) - v(xcp.px4))*1e3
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
