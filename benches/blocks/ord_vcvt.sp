ord_vcvt block deck: the line's starving current over VC = 0.5 .. 1.3 V, its slope, and standby
* The converter under test drives the gates of twelve ord_dcell and one ord_hcell (the whole line's starving gates: ten stages, two
* dummies;
* their inputs held low, band 11 so that every switch is on, EN high). VC comes through 2 kohm (the loop filter's
* resistor) as a staircase, 0.5 to 1.3 V in 0.1 V steps held 40 ns each (the converter settles in about 10 ns),
* read at the end of each step. The line's starving current is read on line-sized probes, a stage inverter's own
* starving devices (NMOS 8 x W=1 L=0.3 at VN, PMOS 8 x W=2 L=0.3 at VP, each at |VDS| = 0.9 V), which ord_vcvt sets
* as 8x its diode units' current: in_line_<vc>_ua and ip_line_<vc>_ua, and their ratio nmatch_<vc> (1 is a match);
* di_<a>_<b>_ua_per_v is the slope of in_line over each 0.2 V step from 0.5 to 1.3 V and islope_ratio the largest
* of the four over the least (1 for a straight line); ivdd_<vc>_ua is the converter's own supply current,
* vn_<vc>_mv and vp_<vc>_mv its outputs, vds_mnc_<vc>_mv and vgs_mnc_<vc>_mv the VC device's drain-source and
* gate-source voltages (saturated while VDS exceeds VGS less its threshold, about 0.4 V for nfet_01v8_lvt).
* Then VC steps from 0.9 to 0.95 V: tau_vn_ns and tau_vp_ns are the time constants of VN and VP (area between
* each response and its final value, over the step), the converter's lag inside the loop.
* A second converter with EN low shows standby (ioff_na, VN and VP at the rails); a third has EN rising at
* 5 ns through kit inverters (exit from standby): enable_ns is the time for its VN to reach 0.7 V at VC = 0.5 V.
* Each converter takes its keep-alive floor's gate VBN from an ord_bias of its own, as in ord_line (one bias beside
* the converter, the bias's EN the converter's EN; the bias on vdd, so that ivdd and ioff stay the converter's own).
* A fourth converter at VC = 0.3 V (below the range) shows the floor: in_floor_ua and ip_floor_ua, the line-sized
* probes' currents there.
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vddo vddo 0 {vdd}
vc vcs 0 pwl(0 0.5 0n 0.5 40n 0.5 41n 0.6 80n 0.6 81n 0.7 120n 0.7 121n 0.8 160n 0.8 161n 0.9 200n 0.9 201n 1.0 240n 1.0 241n 1.1 280n 1.1 281n 1.2 320n 1.2 321n 1.3 360n 1.3 361n 0.9 400n 0.9 400.02n 0.95 440n 0.95)
rc vcs vc 2k
ven en 0 {vdd}
xbias en vbn vbp0 vdd 0 ord_bias
xdut vc en vbn vn vp vddc 0 ord_vcvt
xs0 0 o0 vn vp vdd vdd vdd 0 vdd 0 ord_dcell
xs1 0 o1 vn vp vdd vdd vdd 0 vdd 0 ord_dcell
xs2 0 o2 vn vp vdd vdd vdd 0 vdd 0 ord_dcell
xs3 0 o3 vn vp vdd vdd vdd 0 vdd 0 ord_dcell
xs4 0 o4 vn vp vdd vdd vdd 0 vdd 0 ord_dcell
xs5 0 o5 vn vp vdd vdd vdd 0 vdd 0 ord_dcell
xs6 0 o6 vn vp vdd vdd vdd 0 vdd 0 ord_dcell
xs7 0 o7 vn vp vdd vdd vdd 0 vdd 0 ord_dcell
xs8 0 o8 vn vp vdd vdd vdd 0 vdd 0 ord_dcell
xs9 0 o9 vn vp vdd vdd vdd 0 vdd 0 ord_dcell
xs10 0 o10 vn vp vdd vdd vdd 0 vdd 0 ord_dcell
xs11 0 o11 vn vp vdd vdd vdd 0 vdd 0 ord_dcell
xh 0 oh vn vp vdd vdd vdd 0 vdd 0 ord_hcell
* line-sized probes of the starving current
vpn dn 0 0.9
xpn dn vn 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 m=8
vpp dp 0 0.9
xpp dp vp vdd vdd sky130_fd_pr__pfet_01v8 l=0.3 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=8
* standby copy: EN low (no load: gates draw no current)
vcl vcl 0 1.3
xbiaso 0 vbno vbpo vdd 0 ord_bias
xoff vcl 0 vbno vno vpo vddo 0 ord_vcvt
* exit from standby: EN rises at 5 ns, VC = 0.5 V (the slowest start)
vcs2 vc2 0 0.5
vene ene 0 pwl(0 0 5n 0 5.06n {vdd})
xdrv ene 0 0 vdd vdd enb sky130_fd_sc_hd__inv_1
xdrv2 enb 0 0 vdd vdd en2 sky130_fd_sc_hd__inv_1
xbiasx en2 vbnx vbpx vdd 0 ord_bias
xon vc2 en2 vbnx vnx vpx vdd 0 ord_vcvt
xsx0 0 ox0 vnx vpx vdd vdd vdd 0 vdd 0 ord_dcell
xsx1 0 ox1 vnx vpx vdd vdd vdd 0 vdd 0 ord_dcell
xsx2 0 ox2 vnx vpx vdd vdd vdd 0 vdd 0 ord_dcell
xsx3 0 ox3 vnx vpx vdd vdd vdd 0 vdd 0 ord_dcell
xsx4 0 ox4 vnx vpx vdd vdd vdd 0 vdd 0 ord_dcell
xsx5 0 ox5 vnx vpx vdd vdd vdd 0 vdd 0 ord_dcell
xsx6 0 ox6 vnx vpx vdd vdd vdd 0 vdd 0 ord_dcell
xsx7 0 ox7 vnx vpx vdd vdd vdd 0 vdd 0 ord_dcell
xsx8 0 ox8 vnx vpx vdd vdd vdd 0 vdd 0 ord_dcell
xsx9 0 ox9 vnx vpx vdd vdd vdd 0 vdd 0 ord_dcell
xsx10 0 ox10 vnx vpx vdd vdd vdd 0 vdd 0 ord_dcell
xsx11 0 ox11 vnx vpx vdd vdd vdd 0 vdd 0 ord_dcell
xhx 0 ohx vnx vpx vdd vdd vdd 0 vdd 0 ord_hcell
* the floor: VC = 0.3 V, below the control range
vcf vcf 0 0.3
xbiasf en vbnf vbpf vdd 0 ord_bias
xfl vcf en vbnf vnf vpf vdd 0 ord_vcvt
vfn dfn 0 0.9
xfn dfn vnf 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 m=8
vfp dfp 0 0.9
xfp dfp vpf vdd vdd sky130_fd_pr__pfet_01v8 l=0.3 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=8
.options klu
.tran 0.2n 440n
.meas tran vn_05_mv find par('v(vn)*1000') at=39n
.meas tran vp_05_mv find par('v(vp)*1000') at=39n
.meas tran in_line_05_ua find par('-i(vpn)*1e6') at=39n
.meas tran ip_line_05_ua find par('i(vpp)*1e6') at=39n
.meas tran nmatch_05 find par('-i(vpn)/i(vpp)') at=39n
.meas tran ivdd_05_ua find par('-i(vddc)*1e6') at=39n
.meas tran vn_06_mv find par('v(vn)*1000') at=79n
.meas tran vp_06_mv find par('v(vp)*1000') at=79n
.meas tran in_line_06_ua find par('-i(vpn)*1e6') at=79n
.meas tran ip_line_06_ua find par('i(vpp)*1e6') at=79n
.meas tran nmatch_06 find par('-i(vpn)/i(vpp)') at=79n
.meas tran ivdd_06_ua find par('-i(vddc)*1e6') at=79n
.meas tran vn_07_mv find par('v(vn)*1000') at=119n
.meas tran vp_07_mv find par('v(vp)*1000') at=119n
.meas tran in_line_07_ua find par('-i(vpn)*1e6') at=119n
.meas tran ip_line_07_ua find par('i(vpp)*1e6') at=119n
.meas tran nmatch_07 find par('-i(vpn)/i(vpp)') at=119n
.meas tran ivdd_07_ua find par('-i(vddc)*1e6') at=119n
.meas tran vn_08_mv find par('v(vn)*1000') at=159n
.meas tran vp_08_mv find par('v(vp)*1000') at=159n
.meas tran in_line_08_ua find par('-i(vpn)*1e6') at=159n
.meas tran ip_line_08_ua find par('i(vpp)*1e6') at=159n
.meas tran nmatch_08 find par('-i(vpn)/i(vpp)') at=159n
.meas tran ivdd_08_ua find par('-i(vddc)*1e6') at=159n
.meas tran vn_09_mv find par('v(vn)*1000') at=199n
.meas tran vp_09_mv find par('v(vp)*1000') at=199n
.meas tran in_line_09_ua find par('-i(vpn)*1e6') at=199n
.meas tran ip_line_09_ua find par('i(vpp)*1e6') at=199n
.meas tran nmatch_09 find par('-i(vpn)/i(vpp)') at=199n
.meas tran ivdd_09_ua find par('-i(vddc)*1e6') at=199n
.meas tran vn_10_mv find par('v(vn)*1000') at=239n
.meas tran vp_10_mv find par('v(vp)*1000') at=239n
.meas tran in_line_10_ua find par('-i(vpn)*1e6') at=239n
.meas tran ip_line_10_ua find par('i(vpp)*1e6') at=239n
.meas tran nmatch_10 find par('-i(vpn)/i(vpp)') at=239n
.meas tran ivdd_10_ua find par('-i(vddc)*1e6') at=239n
.meas tran vn_11_mv find par('v(vn)*1000') at=279n
.meas tran vp_11_mv find par('v(vp)*1000') at=279n
.meas tran in_line_11_ua find par('-i(vpn)*1e6') at=279n
.meas tran ip_line_11_ua find par('i(vpp)*1e6') at=279n
.meas tran nmatch_11 find par('-i(vpn)/i(vpp)') at=279n
.meas tran ivdd_11_ua find par('-i(vddc)*1e6') at=279n
.meas tran vn_12_mv find par('v(vn)*1000') at=319n
.meas tran vp_12_mv find par('v(vp)*1000') at=319n
.meas tran in_line_12_ua find par('-i(vpn)*1e6') at=319n
.meas tran ip_line_12_ua find par('i(vpp)*1e6') at=319n
.meas tran nmatch_12 find par('-i(vpn)/i(vpp)') at=319n
.meas tran ivdd_12_ua find par('-i(vddc)*1e6') at=319n
.meas tran vn_13_mv find par('v(vn)*1000') at=359n
.meas tran vp_13_mv find par('v(vp)*1000') at=359n
.meas tran in_line_13_ua find par('-i(vpn)*1e6') at=359n
.meas tran ip_line_13_ua find par('i(vpp)*1e6') at=359n
.meas tran nmatch_13 find par('-i(vpn)/i(vpp)') at=359n
.meas tran ivdd_13_ua find par('-i(vddc)*1e6') at=359n
.meas tran vds_mnc_05_mv find par('(v(xdut.na)-v(xdut.s1))*1000') at=39n
.meas tran vgs_mnc_05_mv find par('(v(vc)-v(xdut.s1))*1000') at=39n
.meas tran vds_mnc_06_mv find par('(v(xdut.na)-v(xdut.s1))*1000') at=79n
.meas tran vgs_mnc_06_mv find par('(v(vc)-v(xdut.s1))*1000') at=79n
.meas tran vds_mnc_07_mv find par('(v(xdut.na)-v(xdut.s1))*1000') at=119n
.meas tran vgs_mnc_07_mv find par('(v(vc)-v(xdut.s1))*1000') at=119n
.meas tran vds_mnc_08_mv find par('(v(xdut.na)-v(xdut.s1))*1000') at=159n
.meas tran vgs_mnc_08_mv find par('(v(vc)-v(xdut.s1))*1000') at=159n
.meas tran vds_mnc_09_mv find par('(v(xdut.na)-v(xdut.s1))*1000') at=199n
.meas tran vgs_mnc_09_mv find par('(v(vc)-v(xdut.s1))*1000') at=199n
.meas tran vds_mnc_10_mv find par('(v(xdut.na)-v(xdut.s1))*1000') at=239n
.meas tran vgs_mnc_10_mv find par('(v(vc)-v(xdut.s1))*1000') at=239n
.meas tran vds_mnc_11_mv find par('(v(xdut.na)-v(xdut.s1))*1000') at=279n
.meas tran vgs_mnc_11_mv find par('(v(vc)-v(xdut.s1))*1000') at=279n
.meas tran vds_mnc_12_mv find par('(v(xdut.na)-v(xdut.s1))*1000') at=319n
.meas tran vgs_mnc_12_mv find par('(v(vc)-v(xdut.s1))*1000') at=319n
.meas tran vds_mnc_13_mv find par('(v(xdut.na)-v(xdut.s1))*1000') at=359n
.meas tran vgs_mnc_13_mv find par('(v(vc)-v(xdut.s1))*1000') at=359n
.meas tran di_05_07_ua_per_v param='(in_line_07_ua - in_line_05_ua)/0.2'
.meas tran di_07_09_ua_per_v param='(in_line_09_ua - in_line_07_ua)/0.2'
.meas tran di_09_11_ua_per_v param='(in_line_11_ua - in_line_09_ua)/0.2'
.meas tran di_11_13_ua_per_v param='(in_line_13_ua - in_line_11_ua)/0.2'
.meas tran di_min param='min(min(di_05_07_ua_per_v, di_07_09_ua_per_v), min(di_09_11_ua_per_v, di_11_13_ua_per_v))'
.meas tran di_max param='max(max(di_05_07_ua_per_v, di_07_09_ua_per_v), max(di_09_11_ua_per_v, di_11_13_ua_per_v))'
.meas tran islope_ratio param='di_max/di_min'
.meas tran vn0 find v(vn) at=399.5n
.meas tran vn1 find v(vn) at=439.5n
.meas tran vp0 find v(vp) at=399.5n
.meas tran vp1 find v(vp) at=439.5n
.meas tran avn integ v(vn) from=400.02n to=439.5n
.meas tran avp integ v(vp) from=400.02n to=439.5n
.meas tran tau_vn_ns param='(vn1*39.48e-9 - avn)/(vn1 - vn0)*1e9'
.meas tran tau_vp_ns param='(vp1*39.48e-9 - avp)/(vp1 - vp0)*1e9'
.meas tran in_floor_ua find par('-i(vfn)*1e6') at=39n
.meas tran ip_floor_ua find par('i(vfp)*1e6') at=39n
.meas tran ioff_na find par('-i(vddo)*1e9') at=100n
.meas tran vn_off_mv find par('v(vno)*1000') at=100n
.meas tran vp_off_mv find par('v(vpo)*1000') at=100n
.meas tran tnx when v(vnx)=0.7 cross=1
.meas tran enable_ns param='(tnx-5e-9)*1e9'
.end
