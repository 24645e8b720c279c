ord_cp block deck: up and down currents against VC for codes 0, 10, 20, 31; net current at lock; EN low
* VN and VP come from a real ord_vcvt loaded by the line's starving gates, estimated as ten ord_dcell's worth:
* 80 NMOS units (W=1 L=0.3) on VN and 80 PMOS units (W=2 L=0.3) on VP, each with drain and source on its rail, and
* the 9 fF of wire ord_line gives each. Static levels (UP, DN, the code IP4..IP0, EN, HOLD) come from kit clkinv_1
* inverters, as from the detector and the logic.
* Static case: for each code, one pump with UP on and DN off and one with DN on and UP off; their outputs and the
* converter's VC are the same source, swept 0.5 .. 1.3 V by .dc (VC = OUT, as at lock). icp_up_cC_VV_ua and
* icp_dn_cC_VV_ua (uA) at VC = 0.VV V; match_cC_VV_pct = 100 (up - dn)/mean; match_worst_cC_pct the largest
* magnitude over the sweep (0.05 V steps, signed); p_up_cC_VV = Icp_up/I_stage, with I_stage the current of a
* line-sized probe (4 x W=1 L=0.3 at VN, VDS = 0.9 V, as in ord_vcvt's block deck); design value (1 + c)/48.
* Lock: for each VC of 0.5, 0.7, 0.9, 1.1, 1.3 V a real ord_pfd drives a pump from R and F made of one 400 MHz
* source (60 ps edges) through two kit clkbuf_2, so UP and DN pulses are equal; the pump's OUT goes through an
* ammeter into a real ord_lpf (VCP), whose VC drives that instance's own ord_vcvt (the VN, VP of the pump), all
* started at the VC by .ic, with the parent's 3.2 fF wire on VCP and on VC. lock_inet_cC_VV_na is the mean current
* into VCP over cycles 3 to 10 (positive raises VC), lock_off_cC_VV_ps = inet x 2.5 ns / Icp (Icp the mean of the
* static up and down currents at that VC), the static phase offset that the loop holds to cancel it;
* lock_vc_drift_cC_VV_mv the change of VC over those cycles; ipump_cC_VV_ua the pump's own supply current.
* EN low: converter, pump and filter disabled on their own supply, code 31, UP held on, HOLD high: idd_off_na and
* the OUT leakage cp_off_leak_na at OUT = 0.9 V.
vdd vdd 0 {vdd}
vss vss 0 0
vlo lo 0 0
vhi hi 0 {vdd}
* EN (high) and the code levels from kit inverters
xen lo vss vss vdd vdd en sky130_fd_sc_hd__clkinv_1
xhi lo vss vss vdd vdd h1 sky130_fd_sc_hd__clkinv_1
xlo hi vss vss vdd vdd l1 sky130_fd_sc_hd__clkinv_1

* ---- Static: converter at VC, pumps with UP alone or DN alone ----
vvc vc 0 0.9
xcv vc en vn vp vdd vss ord_vcvt
xlns 0 vn 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 m=80
xlps vdd vp vdd vdd sky130_fd_pr__pfet_01v8 l=0.3 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=80
cwns vn 0 9f
cwps vp 0 9f

vpn dn9 0 0.9
xpn dn9 vn 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 m=4
xsu1 lo vss vss vdd vdd su_up sky130_fd_sc_hd__clkinv_1
xsu2 hi vss vss vdd vdd su_upb sky130_fd_sc_hd__clkinv_1
xsu3 hi vss vss vdd vdd su_dn sky130_fd_sc_hd__clkinv_1
xsu4 lo vss vss vdd vdd su_dnb sky130_fd_sc_hd__clkinv_1
xsd1 hi vss vss vdd vdd sd_up sky130_fd_sc_hd__clkinv_1
xsd2 lo vss vss vdd vdd sd_upb sky130_fd_sc_hd__clkinv_1
xsd3 lo vss vss vdd vdd sd_dn sky130_fd_sc_hd__clkinv_1
xsd4 hi vss vss vdd vdd sd_dnb sky130_fd_sc_hd__clkinv_1
xu0 su_up su_upb su_dn su_dnb ou0 en vn vp l1 l1 l1 l1 l1 bnu0 bpu0 vdd vss ord_cp
vau0 vc ou0 0
xd0 sd_up sd_upb sd_dn sd_dnb od0 en vn vp l1 l1 l1 l1 l1 bnd0 bpd0 vdd vss ord_cp
vad0 vc od0 0
xu10 su_up su_upb su_dn su_dnb ou10 en vn vp l1 h1 l1 h1 l1 bnu10 bpu10 vdd vss ord_cp
vau10 vc ou10 0
xd10 sd_up sd_upb sd_dn sd_dnb od10 en vn vp l1 h1 l1 h1 l1 bnd10 bpd10 vdd vss ord_cp
vad10 vc od10 0
xu20 su_up su_upb su_dn su_dnb ou20 en vn vp l1 l1 h1 l1 h1 bnu20 bpu20 vdd vss ord_cp
vau20 vc ou20 0
xd20 sd_up sd_upb sd_dn sd_dnb od20 en vn vp l1 l1 h1 l1 h1 bnd20 bpd20 vdd vss ord_cp
vad20 vc od20 0
xu31 su_up su_upb su_dn su_dnb ou31 en vn vp h1 h1 h1 h1 h1 bnu31 bpu31 vdd vss ord_cp
vau31 vc ou31 0
xd31 sd_up sd_upb sd_dn sd_dnb od31 en vn vp h1 h1 h1 h1 h1 bnd31 bpd31 vdd vss ord_cp
vad31 vc od31 0

* ---- Lock: R and F from one source through two clkbuf_2, ord_pfd, pump into ord_lpf, per VC ----
* the code of the lock instances: sources set by alter, each through a kit inverter (its input is the bit inverted)
vk0 kin0 0 {vdd}
xk0 kin0 vss vss vdd vdd k0 sky130_fd_sc_hd__clkinv_1
vk1 kin1 0 {vdd}
xk1 kin1 vss vss vdd vdd k1 sky130_fd_sc_hd__clkinv_1
vk2 kin2 0 {vdd}
xk2 kin2 vss vss vdd vdd k2 sky130_fd_sc_hd__clkinv_1
vk3 kin3 0 {vdd}
xk3 kin3 vss vss vdd vdd k3 sky130_fd_sc_hd__clkinv_1
vk4 kin4 0 {vdd}
xk4 kin4 vss vss vdd vdd k4 sky130_fd_sc_hd__clkinv_1
xhl lo vss vss vdd vdd holdb sky130_fd_sc_hd__clkinv_1
xhl2 holdb vss vss vdd vdd hold0 sky130_fd_sc_hd__clkinv_1
vr rs 0 pulse(0 {vdd} 0.5n 60p 60p 1.19n 2.5n)
xbr05 rs vss vss vdd vdd r05 sky130_fd_sc_hd__clkbuf_2
xbf05 rs vss vss vdd vdd f05 sky130_fd_sc_hd__clkbuf_2
xp05 r05 f05 up05 upb05 dn05 dnb05 vdd vss ord_pfd
vdp05 vdp05 0 {vdd}
xc05 up05 upb05 dn05 dnb05 o05 en vn05 vp05 k0 k1 k2 k3 k4 bnl05 bpl05 vdp05 vss ord_cp
va05 o05 vcp05 0
xf05 vcp05 vc05 hold0 en vdd vss ord_lpf
cwvcp05 vcp05 0 3.2f
cwvc05 vc05 0 3.2f
xcv05 vc05 en vn05 vp05 vdd vss ord_vcvt
xln05 0 vn05 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 m=80
xlp05 vdd vp05 vdd vdd sky130_fd_pr__pfet_01v8 l=0.3 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=80
cwn05 vn05 0 9f
cwp05 vp05 0 9f

xbr07 rs vss vss vdd vdd r07 sky130_fd_sc_hd__clkbuf_2
xbf07 rs vss vss vdd vdd f07 sky130_fd_sc_hd__clkbuf_2
xp07 r07 f07 up07 upb07 dn07 dnb07 vdd vss ord_pfd
vdp07 vdp07 0 {vdd}
xc07 up07 upb07 dn07 dnb07 o07 en vn07 vp07 k0 k1 k2 k3 k4 bnl07 bpl07 vdp07 vss ord_cp
va07 o07 vcp07 0
xf07 vcp07 vc07 hold0 en vdd vss ord_lpf
cwvcp07 vcp07 0 3.2f
cwvc07 vc07 0 3.2f
xcv07 vc07 en vn07 vp07 vdd vss ord_vcvt
xln07 0 vn07 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 m=80
xlp07 vdd vp07 vdd vdd sky130_fd_pr__pfet_01v8 l=0.3 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=80
cwn07 vn07 0 9f
cwp07 vp07 0 9f

xbr09 rs vss vss vdd vdd r09 sky130_fd_sc_hd__clkbuf_2
xbf09 rs vss vss vdd vdd f09 sky130_fd_sc_hd__clkbuf_2
xp09 r09 f09 up09 upb09 dn09 dnb09 vdd vss ord_pfd
vdp09 vdp09 0 {vdd}
xc09 up09 upb09 dn09 dnb09 o09 en vn09 vp09 k0 k1 k2 k3 k4 bnl09 bpl09 vdp09 vss ord_cp
va09 o09 vcp09 0
xf09 vcp09 vc09 hold0 en vdd vss ord_lpf
cwvcp09 vcp09 0 3.2f
cwvc09 vc09 0 3.2f
xcv09 vc09 en vn09 vp09 vdd vss ord_vcvt
xln09 0 vn09 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 m=80
xlp09 vdd vp09 vdd vdd sky130_fd_pr__pfet_01v8 l=0.3 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=80
cwn09 vn09 0 9f
cwp09 vp09 0 9f

xbr11 rs vss vss vdd vdd r11 sky130_fd_sc_hd__clkbuf_2
xbf11 rs vss vss vdd vdd f11 sky130_fd_sc_hd__clkbuf_2
xp11 r11 f11 up11 upb11 dn11 dnb11 vdd vss ord_pfd
vdp11 vdp11 0 {vdd}
xc11 up11 upb11 dn11 dnb11 o11 en vn11 vp11 k0 k1 k2 k3 k4 bnl11 bpl11 vdp11 vss ord_cp
va11 o11 vcp11 0
xf11 vcp11 vc11 hold0 en vdd vss ord_lpf
cwvcp11 vcp11 0 3.2f
cwvc11 vc11 0 3.2f
xcv11 vc11 en vn11 vp11 vdd vss ord_vcvt
xln11 0 vn11 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 m=80
xlp11 vdd vp11 vdd vdd sky130_fd_pr__pfet_01v8 l=0.3 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=80
cwn11 vn11 0 9f
cwp11 vp11 0 9f

xbr13 rs vss vss vdd vdd r13 sky130_fd_sc_hd__clkbuf_2
xbf13 rs vss vss vdd vdd f13 sky130_fd_sc_hd__clkbuf_2
xp13 r13 f13 up13 upb13 dn13 dnb13 vdd vss ord_pfd
vdp13 vdp13 0 {vdd}
xc13 up13 upb13 dn13 dnb13 o13 en vn13 vp13 k0 k1 k2 k3 k4 bnl13 bpl13 vdp13 vss ord_cp
va13 o13 vcp13 0
xf13 vcp13 vc13 hold0 en vdd vss ord_lpf
cwvcp13 vcp13 0 3.2f
cwvc13 vc13 0 3.2f
xcv13 vc13 en vn13 vp13 vdd vss ord_vcvt
xln13 0 vn13 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 m=80
xlp13 vdd vp13 vdd vdd sky130_fd_pr__pfet_01v8 l=0.3 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=80
cwn13 vn13 0 9f
cwp13 vp13 0 9f

.ic v(vcp05)=0.5 v(vc05)=0.5 v(xf05.rs1)=0.5 v(xf05.rs2)=0.5 v(xf05.rs3)=0.5
+ v(vcp07)=0.7 v(vc07)=0.7 v(xf07.rs1)=0.7 v(xf07.rs2)=0.7 v(xf07.rs3)=0.7
+ v(vcp09)=0.9 v(vc09)=0.9 v(xf09.rs1)=0.9 v(xf09.rs2)=0.9 v(xf09.rs3)=0.9
+ v(vcp11)=1.1 v(vc11)=1.1 v(xf11.rs1)=1.1 v(xf11.rs2)=1.1 v(xf11.rs3)=1.1
+ v(vcp13)=1.3 v(vc13)=1.3 v(xf13.rs1)=1.3 v(xf13.rs2)=1.3 v(xf13.rs3)=1.3

* ---- EN low: its own converter, pump and filter on their own supply; code 31, UP on, HOLD high ----
xeno hi vss vss vdd vdd eno sky130_fd_sc_hd__clkinv_1
vddo vddo 0 {vdd}
vco vco 0 0.9
xcvo vco eno vno vpo vddo vss ord_vcvt
xcpo su_up su_upb su_dn su_dnb oo eno vno vpo h1 h1 h1 h1 h1 bno bpo vddo vss ord_cp
vof vmid oo 0
vmid vmid 0 0.9
xfo vmid vmid h1 eno vddo vss ord_lpf

.options klu
.control
set num_threads=1
op
let vdv = v(vdd)
set vdv = "$&vdv"
let idd_off_na = -i(vddo)*1e9
let cp_off_leak_na = i(vof)*1e9
print idd_off_na cp_off_leak_na
dc vvc 0.5 1.3 0.05
let istage = -i(vpn)
let vcv = v(vc)
let n = length(vcv)
let up = -i(vau0)
let dn = i(vad0)
let mm = 100*(up - dn)/((up + dn)/2)
let worst = 0
let k = 0
while k < n
  if abs(mm[k]) > abs(worst)
    let worst = mm[k]
  end
  let k = k + 1
end
let match_worst_c0_pct = worst
print match_worst_c0_pct
let icp_up_c0_05_ua = up[0]*1e6
let icp_dn_c0_05_ua = dn[0]*1e6
let match_c0_05_pct = mm[0]
let p_up_c0_05 = up[0]/istage[0]
let icp_c0_05 = (up[0] + dn[0])/2
set icp_c0_05 = "$&icp_c0_05"
print icp_up_c0_05_ua icp_dn_c0_05_ua match_c0_05_pct p_up_c0_05
let icp_up_c0_07_ua = up[4]*1e6
let icp_dn_c0_07_ua = dn[4]*1e6
let match_c0_07_pct = mm[4]
let p_up_c0_07 = up[4]/istage[4]
let icp_c0_07 = (up[4] + dn[4])/2
set icp_c0_07 = "$&icp_c0_07"
print icp_up_c0_07_ua icp_dn_c0_07_ua match_c0_07_pct p_up_c0_07
let icp_up_c0_09_ua = up[8]*1e6
let icp_dn_c0_09_ua = dn[8]*1e6
let match_c0_09_pct = mm[8]
let p_up_c0_09 = up[8]/istage[8]
let icp_c0_09 = (up[8] + dn[8])/2
set icp_c0_09 = "$&icp_c0_09"
print icp_up_c0_09_ua icp_dn_c0_09_ua match_c0_09_pct p_up_c0_09
let icp_up_c0_11_ua = up[12]*1e6
let icp_dn_c0_11_ua = dn[12]*1e6
let match_c0_11_pct = mm[12]
let p_up_c0_11 = up[12]/istage[12]
let icp_c0_11 = (up[12] + dn[12])/2
set icp_c0_11 = "$&icp_c0_11"
print icp_up_c0_11_ua icp_dn_c0_11_ua match_c0_11_pct p_up_c0_11
let icp_up_c0_13_ua = up[16]*1e6
let icp_dn_c0_13_ua = dn[16]*1e6
let match_c0_13_pct = mm[16]
let p_up_c0_13 = up[16]/istage[16]
let icp_c0_13 = (up[16] + dn[16])/2
set icp_c0_13 = "$&icp_c0_13"
print icp_up_c0_13_ua icp_dn_c0_13_ua match_c0_13_pct p_up_c0_13
let up = -i(vau10)
let dn = i(vad10)
let mm = 100*(up - dn)/((up + dn)/2)
let worst = 0
let k = 0
while k < n
  if abs(mm[k]) > abs(worst)
    let worst = mm[k]
  end
  let k = k + 1
end
let match_worst_c10_pct = worst
print match_worst_c10_pct
let icp_up_c10_05_ua = up[0]*1e6
let icp_dn_c10_05_ua = dn[0]*1e6
let match_c10_05_pct = mm[0]
let p_up_c10_05 = up[0]/istage[0]
let icp_c10_05 = (up[0] + dn[0])/2
set icp_c10_05 = "$&icp_c10_05"
print icp_up_c10_05_ua icp_dn_c10_05_ua match_c10_05_pct p_up_c10_05
let icp_up_c10_07_ua = up[4]*1e6
let icp_dn_c10_07_ua = dn[4]*1e6
let match_c10_07_pct = mm[4]
let p_up_c10_07 = up[4]/istage[4]
let icp_c10_07 = (up[4] + dn[4])/2
set icp_c10_07 = "$&icp_c10_07"
print icp_up_c10_07_ua icp_dn_c10_07_ua match_c10_07_pct p_up_c10_07
let icp_up_c10_09_ua = up[8]*1e6
let icp_dn_c10_09_ua = dn[8]*1e6
let match_c10_09_pct = mm[8]
let p_up_c10_09 = up[8]/istage[8]
let icp_c10_09 = (up[8] + dn[8])/2
set icp_c10_09 = "$&icp_c10_09"
print icp_up_c10_09_ua icp_dn_c10_09_ua match_c10_09_pct p_up_c10_09
let icp_up_c10_11_ua = up[12]*1e6
let icp_dn_c10_11_ua = dn[12]*1e6
let match_c10_11_pct = mm[12]
let p_up_c10_11 = up[12]/istage[12]
let icp_c10_11 = (up[12] + dn[12])/2
set icp_c10_11 = "$&icp_c10_11"
print icp_up_c10_11_ua icp_dn_c10_11_ua match_c10_11_pct p_up_c10_11
let icp_up_c10_13_ua = up[16]*1e6
let icp_dn_c10_13_ua = dn[16]*1e6
let match_c10_13_pct = mm[16]
let p_up_c10_13 = up[16]/istage[16]
let icp_c10_13 = (up[16] + dn[16])/2
set icp_c10_13 = "$&icp_c10_13"
print icp_up_c10_13_ua icp_dn_c10_13_ua match_c10_13_pct p_up_c10_13
let up = -i(vau20)
let dn = i(vad20)
let mm = 100*(up - dn)/((up + dn)/2)
let worst = 0
let k = 0
while k < n
  if abs(mm[k]) > abs(worst)
    let worst = mm[k]
  end
  let k = k + 1
end
let match_worst_c20_pct = worst
print match_worst_c20_pct
let icp_up_c20_05_ua = up[0]*1e6
let icp_dn_c20_05_ua = dn[0]*1e6
let match_c20_05_pct = mm[0]
let p_up_c20_05 = up[0]/istage[0]
let icp_c20_05 = (up[0] + dn[0])/2
set icp_c20_05 = "$&icp_c20_05"
print icp_up_c20_05_ua icp_dn_c20_05_ua match_c20_05_pct p_up_c20_05
let icp_up_c20_07_ua = up[4]*1e6
let icp_dn_c20_07_ua = dn[4]*1e6
let match_c20_07_pct = mm[4]
let p_up_c20_07 = up[4]/istage[4]
let icp_c20_07 = (up[4] + dn[4])/2
set icp_c20_07 = "$&icp_c20_07"
print icp_up_c20_07_ua icp_dn_c20_07_ua match_c20_07_pct p_up_c20_07
let icp_up_c20_09_ua = up[8]*1e6
let icp_dn_c20_09_ua = dn[8]*1e6
let match_c20_09_pct = mm[8]
let p_up_c20_09 = up[8]/istage[8]
let icp_c20_09 = (up[8] + dn[8])/2
set icp_c20_09 = "$&icp_c20_09"
print icp_up_c20_09_ua icp_dn_c20_09_ua match_c20_09_pct p_up_c20_09
let icp_up_c20_11_ua = up[12]*1e6
let icp_dn_c20_11_ua = dn[12]*1e6
let match_c20_11_pct = mm[12]
let p_up_c20_11 = up[12]/istage[12]
let icp_c20_11 = (up[12] + dn[12])/2
set icp_c20_11 = "$&icp_c20_11"
print icp_up_c20_11_ua icp_dn_c20_11_ua match_c20_11_pct p_up_c20_11
let icp_up_c20_13_ua = up[16]*1e6
let icp_dn_c20_13_ua = dn[16]*1e6
let match_c20_13_pct = mm[16]
let p_up_c20_13 = up[16]/istage[16]
let icp_c20_13 = (up[16] + dn[16])/2
set icp_c20_13 = "$&icp_c20_13"
print icp_up_c20_13_ua icp_dn_c20_13_ua match_c20_13_pct p_up_c20_13
let up = -i(vau31)
let dn = i(vad31)
let mm = 100*(up - dn)/((up + dn)/2)
let worst = 0
let k = 0
while k < n
  if abs(mm[k]) > abs(worst)
    let worst = mm[k]
  end
  let k = k + 1
end
let match_worst_c31_pct = worst
print match_worst_c31_pct
let icp_up_c31_05_ua = up[0]*1e6
let icp_dn_c31_05_ua = dn[0]*1e6
let match_c31_05_pct = mm[0]
let p_up_c31_05 = up[0]/istage[0]
let icp_c31_05 = (up[0] + dn[0])/2
set icp_c31_05 = "$&icp_c31_05"
print icp_up_c31_05_ua icp_dn_c31_05_ua match_c31_05_pct p_up_c31_05
let icp_up_c31_07_ua = up[4]*1e6
let icp_dn_c31_07_ua = dn[4]*1e6
let match_c31_07_pct = mm[4]
let p_up_c31_07 = up[4]/istage[4]
let icp_c31_07 = (up[4] + dn[4])/2
set icp_c31_07 = "$&icp_c31_07"
print icp_up_c31_07_ua icp_dn_c31_07_ua match_c31_07_pct p_up_c31_07
let icp_up_c31_09_ua = up[8]*1e6
let icp_dn_c31_09_ua = dn[8]*1e6
let match_c31_09_pct = mm[8]
let p_up_c31_09 = up[8]/istage[8]
let icp_c31_09 = (up[8] + dn[8])/2
set icp_c31_09 = "$&icp_c31_09"
print icp_up_c31_09_ua icp_dn_c31_09_ua match_c31_09_pct p_up_c31_09
let icp_up_c31_11_ua = up[12]*1e6
let icp_dn_c31_11_ua = dn[12]*1e6
let match_c31_11_pct = mm[12]
let p_up_c31_11 = up[12]/istage[12]
let icp_c31_11 = (up[12] + dn[12])/2
set icp_c31_11 = "$&icp_c31_11"
print icp_up_c31_11_ua icp_dn_c31_11_ua match_c31_11_pct p_up_c31_11
let icp_up_c31_13_ua = up[16]*1e6
let icp_dn_c31_13_ua = dn[16]*1e6
let match_c31_13_pct = mm[16]
let p_up_c31_13 = up[16]/istage[16]
let icp_c31_13 = (up[16] + dn[16])/2
set icp_c31_13 = "$&icp_c31_13"
print icp_up_c31_13_ua icp_dn_c31_13_ua match_c31_13_pct p_up_c31_13
* lock at code 0
alter vk0 dc = $vdv
alter vk1 dc = $vdv
alter vk2 dc = $vdv
alter vk3 dc = $vdv
alter vk4 dc = $vdv
tran 5p 25.3n
meas tran ai05 avg i(va05) from=5.2n to=25.2n
meas tran ip05 avg i(vdp05) from=5.2n to=25.2n
meas tran v005 find v(vc05) at=5.2n
meas tran v105 find v(vc05) at=25.2n
let lock_inet_c0_05_na = ai05*1e9
let lock_off_c0_05_ps = ai05*2.5e-9/$icp_c0_05*1e12
let lock_vc_drift_c0_05_mv = (v105 - v005)*1e3
let ipump_c0_05_ua = -ip05*1e6
print lock_inet_c0_05_na lock_off_c0_05_ps lock_vc_drift_c0_05_mv ipump_c0_05_ua
meas tran ai07 avg i(va07) from=5.2n to=25.2n
meas tran ip07 avg i(vdp07) from=5.2n to=25.2n
meas tran v007 find v(vc07) at=5.2n
meas tran v107 find v(vc07) at=25.2n
let lock_inet_c0_07_na = ai07*1e9
let lock_off_c0_07_ps = ai07*2.5e-9/$icp_c0_07*1e12
let lock_vc_drift_c0_07_mv = (v107 - v007)*1e3
let ipump_c0_07_ua = -ip07*1e6
print lock_inet_c0_07_na lock_off_c0_07_ps lock_vc_drift_c0_07_mv ipump_c0_07_ua
meas tran ai09 avg i(va09) from=5.2n to=25.2n
meas tran ip09 avg i(vdp09) from=5.2n to=25.2n
meas tran v009 find v(vc09) at=5.2n
meas tran v109 find v(vc09) at=25.2n
let lock_inet_c0_09_na = ai09*1e9
let lock_off_c0_09_ps = ai09*2.5e-9/$icp_c0_09*1e12
let lock_vc_drift_c0_09_mv = (v109 - v009)*1e3
let ipump_c0_09_ua = -ip09*1e6
print lock_inet_c0_09_na lock_off_c0_09_ps lock_vc_drift_c0_09_mv ipump_c0_09_ua
meas tran ai11 avg i(va11) from=5.2n to=25.2n
meas tran ip11 avg i(vdp11) from=5.2n to=25.2n
meas tran v011 find v(vc11) at=5.2n
meas tran v111 find v(vc11) at=25.2n
let lock_inet_c0_11_na = ai11*1e9
let lock_off_c0_11_ps = ai11*2.5e-9/$icp_c0_11*1e12
let lock_vc_drift_c0_11_mv = (v111 - v011)*1e3
let ipump_c0_11_ua = -ip11*1e6
print lock_inet_c0_11_na lock_off_c0_11_ps lock_vc_drift_c0_11_mv ipump_c0_11_ua
meas tran ai13 avg i(va13) from=5.2n to=25.2n
meas tran ip13 avg i(vdp13) from=5.2n to=25.2n
meas tran v013 find v(vc13) at=5.2n
meas tran v113 find v(vc13) at=25.2n
let lock_inet_c0_13_na = ai13*1e9
let lock_off_c0_13_ps = ai13*2.5e-9/$icp_c0_13*1e12
let lock_vc_drift_c0_13_mv = (v113 - v013)*1e3
let ipump_c0_13_ua = -ip13*1e6
print lock_inet_c0_13_na lock_off_c0_13_ps lock_vc_drift_c0_13_mv ipump_c0_13_ua
* lock at code 10
alter vk0 dc = $vdv
alter vk1 dc = 0
alter vk2 dc = $vdv
alter vk3 dc = 0
alter vk4 dc = $vdv
tran 5p 25.3n
meas tran ai05 avg i(va05) from=5.2n to=25.2n
meas tran ip05 avg i(vdp05) from=5.2n to=25.2n
meas tran v005 find v(vc05) at=5.2n
meas tran v105 find v(vc05) at=25.2n
let lock_inet_c10_05_na = ai05*1e9
let lock_off_c10_05_ps = ai05*2.5e-9/$icp_c10_05*1e12
let lock_vc_drift_c10_05_mv = (v105 - v005)*1e3
let ipump_c10_05_ua = -ip05*1e6
print lock_inet_c10_05_na lock_off_c10_05_ps lock_vc_drift_c10_05_mv ipump_c10_05_ua
meas tran ai07 avg i(va07) from=5.2n to=25.2n
meas tran ip07 avg i(vdp07) from=5.2n to=25.2n
meas tran v007 find v(vc07) at=5.2n
meas tran v107 find v(vc07) at=25.2n
let lock_inet_c10_07_na = ai07*1e9
let lock_off_c10_07_ps = ai07*2.5e-9/$icp_c10_07*1e12
let lock_vc_drift_c10_07_mv = (v107 - v007)*1e3
let ipump_c10_07_ua = -ip07*1e6
print lock_inet_c10_07_na lock_off_c10_07_ps lock_vc_drift_c10_07_mv ipump_c10_07_ua
meas tran ai09 avg i(va09) from=5.2n to=25.2n
meas tran ip09 avg i(vdp09) from=5.2n to=25.2n
meas tran v009 find v(vc09) at=5.2n
meas tran v109 find v(vc09) at=25.2n
let lock_inet_c10_09_na = ai09*1e9
let lock_off_c10_09_ps = ai09*2.5e-9/$icp_c10_09*1e12
let lock_vc_drift_c10_09_mv = (v109 - v009)*1e3
let ipump_c10_09_ua = -ip09*1e6
print lock_inet_c10_09_na lock_off_c10_09_ps lock_vc_drift_c10_09_mv ipump_c10_09_ua
meas tran ai11 avg i(va11) from=5.2n to=25.2n
meas tran ip11 avg i(vdp11) from=5.2n to=25.2n
meas tran v011 find v(vc11) at=5.2n
meas tran v111 find v(vc11) at=25.2n
let lock_inet_c10_11_na = ai11*1e9
let lock_off_c10_11_ps = ai11*2.5e-9/$icp_c10_11*1e12
let lock_vc_drift_c10_11_mv = (v111 - v011)*1e3
let ipump_c10_11_ua = -ip11*1e6
print lock_inet_c10_11_na lock_off_c10_11_ps lock_vc_drift_c10_11_mv ipump_c10_11_ua
meas tran ai13 avg i(va13) from=5.2n to=25.2n
meas tran ip13 avg i(vdp13) from=5.2n to=25.2n
meas tran v013 find v(vc13) at=5.2n
meas tran v113 find v(vc13) at=25.2n
let lock_inet_c10_13_na = ai13*1e9
let lock_off_c10_13_ps = ai13*2.5e-9/$icp_c10_13*1e12
let lock_vc_drift_c10_13_mv = (v113 - v013)*1e3
let ipump_c10_13_ua = -ip13*1e6
print lock_inet_c10_13_na lock_off_c10_13_ps lock_vc_drift_c10_13_mv ipump_c10_13_ua
* lock at code 20
alter vk0 dc = $vdv
alter vk1 dc = $vdv
alter vk2 dc = 0
alter vk3 dc = $vdv
alter vk4 dc = 0
tran 5p 25.3n
meas tran ai05 avg i(va05) from=5.2n to=25.2n
meas tran ip05 avg i(vdp05) from=5.2n to=25.2n
meas tran v005 find v(vc05) at=5.2n
meas tran v105 find v(vc05) at=25.2n
let lock_inet_c20_05_na = ai05*1e9
let lock_off_c20_05_ps = ai05*2.5e-9/$icp_c20_05*1e12
let lock_vc_drift_c20_05_mv = (v105 - v005)*1e3
let ipump_c20_05_ua = -ip05*1e6
print lock_inet_c20_05_na lock_off_c20_05_ps lock_vc_drift_c20_05_mv ipump_c20_05_ua
meas tran ai07 avg i(va07) from=5.2n to=25.2n
meas tran ip07 avg i(vdp07) from=5.2n to=25.2n
meas tran v007 find v(vc07) at=5.2n
meas tran v107 find v(vc07) at=25.2n
let lock_inet_c20_07_na = ai07*1e9
let lock_off_c20_07_ps = ai07*2.5e-9/$icp_c20_07*1e12
let lock_vc_drift_c20_07_mv = (v107 - v007)*1e3
let ipump_c20_07_ua = -ip07*1e6
print lock_inet_c20_07_na lock_off_c20_07_ps lock_vc_drift_c20_07_mv ipump_c20_07_ua
meas tran ai09 avg i(va09) from=5.2n to=25.2n
meas tran ip09 avg i(vdp09) from=5.2n to=25.2n
meas tran v009 find v(vc09) at=5.2n
meas tran v109 find v(vc09) at=25.2n
let lock_inet_c20_09_na = ai09*1e9
let lock_off_c20_09_ps = ai09*2.5e-9/$icp_c20_09*1e12
let lock_vc_drift_c20_09_mv = (v109 - v009)*1e3
let ipump_c20_09_ua = -ip09*1e6
print lock_inet_c20_09_na lock_off_c20_09_ps lock_vc_drift_c20_09_mv ipump_c20_09_ua
meas tran ai11 avg i(va11) from=5.2n to=25.2n
meas tran ip11 avg i(vdp11) from=5.2n to=25.2n
meas tran v011 find v(vc11) at=5.2n
meas tran v111 find v(vc11) at=25.2n
let lock_inet_c20_11_na = ai11*1e9
let lock_off_c20_11_ps = ai11*2.5e-9/$icp_c20_11*1e12
let lock_vc_drift_c20_11_mv = (v111 - v011)*1e3
let ipump_c20_11_ua = -ip11*1e6
print lock_inet_c20_11_na lock_off_c20_11_ps lock_vc_drift_c20_11_mv ipump_c20_11_ua
meas tran ai13 avg i(va13) from=5.2n to=25.2n
meas tran ip13 avg i(vdp13) from=5.2n to=25.2n
meas tran v013 find v(vc13) at=5.2n
meas tran v113 find v(vc13) at=25.2n
let lock_inet_c20_13_na = ai13*1e9
let lock_off_c20_13_ps = ai13*2.5e-9/$icp_c20_13*1e12
let lock_vc_drift_c20_13_mv = (v113 - v013)*1e3
let ipump_c20_13_ua = -ip13*1e6
print lock_inet_c20_13_na lock_off_c20_13_ps lock_vc_drift_c20_13_mv ipump_c20_13_ua
* lock at code 31
alter vk0 dc = 0
alter vk1 dc = 0
alter vk2 dc = 0
alter vk3 dc = 0
alter vk4 dc = 0
tran 5p 25.3n
meas tran ai05 avg i(va05) from=5.2n to=25.2n
meas tran ip05 avg i(vdp05) from=5.2n to=25.2n
meas tran v005 find v(vc05) at=5.2n
meas tran v105 find v(vc05) at=25.2n
let lock_inet_c31_05_na = ai05*1e9
let lock_off_c31_05_ps = ai05*2.5e-9/$icp_c31_05*1e12
let lock_vc_drift_c31_05_mv = (v105 - v005)*1e3
let ipump_c31_05_ua = -ip05*1e6
print lock_inet_c31_05_na lock_off_c31_05_ps lock_vc_drift_c31_05_mv ipump_c31_05_ua
meas tran ai07 avg i(va07) from=5.2n to=25.2n
meas tran ip07 avg i(vdp07) from=5.2n to=25.2n
meas tran v007 find v(vc07) at=5.2n
meas tran v107 find v(vc07) at=25.2n
let lock_inet_c31_07_na = ai07*1e9
let lock_off_c31_07_ps = ai07*2.5e-9/$icp_c31_07*1e12
let lock_vc_drift_c31_07_mv = (v107 - v007)*1e3
let ipump_c31_07_ua = -ip07*1e6
print lock_inet_c31_07_na lock_off_c31_07_ps lock_vc_drift_c31_07_mv ipump_c31_07_ua
meas tran ai09 avg i(va09) from=5.2n to=25.2n
meas tran ip09 avg i(vdp09) from=5.2n to=25.2n
meas tran v009 find v(vc09) at=5.2n
meas tran v109 find v(vc09) at=25.2n
let lock_inet_c31_09_na = ai09*1e9
let lock_off_c31_09_ps = ai09*2.5e-9/$icp_c31_09*1e12
let lock_vc_drift_c31_09_mv = (v109 - v009)*1e3
let ipump_c31_09_ua = -ip09*1e6
print lock_inet_c31_09_na lock_off_c31_09_ps lock_vc_drift_c31_09_mv ipump_c31_09_ua
meas tran ai11 avg i(va11) from=5.2n to=25.2n
meas tran ip11 avg i(vdp11) from=5.2n to=25.2n
meas tran v011 find v(vc11) at=5.2n
meas tran v111 find v(vc11) at=25.2n
let lock_inet_c31_11_na = ai11*1e9
let lock_off_c31_11_ps = ai11*2.5e-9/$icp_c31_11*1e12
let lock_vc_drift_c31_11_mv = (v111 - v011)*1e3
let ipump_c31_11_ua = -ip11*1e6
print lock_inet_c31_11_na lock_off_c31_11_ps lock_vc_drift_c31_11_mv ipump_c31_11_ua
meas tran ai13 avg i(va13) from=5.2n to=25.2n
meas tran ip13 avg i(vdp13) from=5.2n to=25.2n
meas tran v013 find v(vc13) at=5.2n
meas tran v113 find v(vc13) at=25.2n
let lock_inet_c31_13_na = ai13*1e9
let lock_off_c31_13_ps = ai13*2.5e-9/$icp_c31_13*1e12
let lock_vc_drift_c31_13_mv = (v113 - v013)*1e3
let ipump_c31_13_ua = -ip13*1e6
print lock_inet_c31_13_na lock_off_c31_13_ps lock_vc_drift_c31_13_mv ipump_c31_13_ua
.endc
.end
