ord_cp block deck: up and down currents against VC for codes 0, 10, 23, 31; the follower; dynamic match and lock; EN low
* VN and VP come from a real ord_vcvt loaded by the line's starving gates, estimated as ten ord_dcell's worth:
* 80 NMOS units (W=1 L=0.3) on VN and 80 PMOS units (W=2 L=0.3) on VP, each with drain and source on its rail, and
* the 9 fF of wire ord_line gives each. Static levels (UP, DN, the code IP4..IP0, EN, HOLD) come from kit clkinv_1
* inverters, as from the detector and the logic.
* VBN (the follower's tail gate) comes from an ord_bias, as in the IP (ord_core's bias); the converters take
* their keep-alive floor's gate VBN from it too, as ord_line's own bias gives it.
* Static case: for each code, one pump with UP on and DN off and one with DN on and UP off; their outputs and the
* converter's VC are the same source, swept 0.5 .. 1.3 V by .dc (VC = OUT, as at lock). icp_up_cC_VV_ua and
* icp_dn_cC_VV_ua (uA) at VC = 0.VV V; match_cC_VV_pct = 100 (up - dn)/mean; match_worst_cC_pct the largest
* magnitude over the sweep (0.2 V steps, signed); p_up_cC_VV = Icp_up/I_stage, with I_stage the current of a
* line-sized probe (4 x W=1 L=0.3 at VN, VDS = 0.9 V, as in ord_vcvt's block deck); design value (1 + c)/80.
* The follower: dum_up_cC_VV_mv = DUM - OUT in the pump with UP alone (the down side parked on DUM: the follower
* sources the whole down current), dum_dn_cC_VV_mv the same with DN alone (it sinks the whole up current).
* Dynamic match and lock: five more pumps, each driven by its own ord_pfd (OUT held at VC by an ammeter, VN and VP
* from its own converter and line load) from common R and F sources (400 MHz, 60 ps edges, each through kit
* clkbuf_2) in three blocks of four cycles: F with R, R 400 ps ahead (UP longer), F 400 ps ahead (DN longer), as
* bench model's pump deck does. The charge into OUT over the last cycle of each block gives q0, q_up, q_dn;
* dyn_up_X_ua = (q_up - q0)/400 ps and dyn_dn_X_ua = (q0 - q_dn)/400 ps, dyn_match_X_pct = 100 (up - dn)/mean (bench
* model's definition). dyn_upw, dyn_dnw and dyn_matchw use the detector's measured pulses instead of 400 ps (UP
* width less DN width at VDD/2, block against block), which takes the detector's own width error out and leaves the
* pump's. lock_inet_X_na = q0/2.5 ns is the net current at zero offset (positive raises VC) and lock_off_X_ps =
* q0/Icp (Icp the mean of dyn_upw and dyn_dnw) the static phase offset that the loop holds to cancel it. X is "lock"
* at the corner's lock point (picked by the supply: tt 1.8 V code 10 at VC 0.745 V, ss 1.71 V code 23 at 0.757 V,
* ff 1.89 V code 4 at 0.747 V: the loop bench's locks at 400 MHz), lk_05, lk_09, lk_13 at the same code and VC =
* 0.5, 0.9, 1.3 V, and c31_lock at code 31 at the lock VC. One transient of 30 ns runs all five.
* EN low: converter, pump and filter disabled on their own supply, code 31, UP held on, HOLD high, VBN at VSS (ord_bias
* off): idd_off_na and the OUT leakage cp_off_leak_na at OUT = 0.9 V.
vdd vdd 0 {vdd}
vss vss 0 0
vlo lo 0 0
vhi hi 0 {vdd}
* EN (high) and the code levels from kit inverters
xen lo vss vss vdd vdd en sky130_fd_sc_hd__clkinv_1
xhi lo vss vss vdd vdd h1 sky130_fd_sc_hd__clkinv_1
xlo hi vss vss vdd vdd l1 sky130_fd_sc_hd__clkinv_1

xbias en vbn vbpb vdd vss ord_bias

* ---- Static: converter at VC, pumps with UP alone or DN alone ----
vvc vc 0 0.9
xcv vc en vbn vn vp vdd vss ord_vcvt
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
xu0 su_up su_upb su_dn su_dnb ou0 en vn vp l1 l1 l1 l1 l1 bnu0 bpu0 vbn vdd vss ord_cp
vau0 vc ou0 0
xd0 sd_up sd_upb sd_dn sd_dnb od0 en vn vp l1 l1 l1 l1 l1 bnd0 bpd0 vbn vdd vss ord_cp
vad0 vc od0 0
xu10 su_up su_upb su_dn su_dnb ou10 en vn vp l1 h1 l1 h1 l1 bnu10 bpu10 vbn vdd vss ord_cp
vau10 vc ou10 0
xd10 sd_up sd_upb sd_dn sd_dnb od10 en vn vp l1 h1 l1 h1 l1 bnd10 bpd10 vbn vdd vss ord_cp
vad10 vc od10 0
xu31 su_up su_upb su_dn su_dnb ou31 en vn vp h1 h1 h1 h1 h1 bnu31 bpu31 vbn vdd vss ord_cp
vau31 vc ou31 0
xd31 sd_up sd_upb sd_dn sd_dnb od31 en vn vp h1 h1 h1 h1 h1 bnd31 bpd31 vbn vdd vss ord_cp
vad31 vc od31 0
xu23 su_up su_upb su_dn su_dnb ou23 en vn vp h1 h1 h1 l1 h1 bnu23 bpu23 vbn vdd vss ord_cp
vau23 vc ou23 0
xd23 sd_up sd_upb sd_dn sd_dnb od23 en vn vp h1 h1 h1 l1 h1 bnd23 bpd23 vbn vdd vss ord_cp
vad23 vc od23 0

* ---- Dynamic match: R and F in blocks of F with R, R 400 ps ahead, F 400 ps ahead; four pumps, OUT held at VC ----
* one code for the four (dk4..dk0), each pump with its own detector, converter, line load and VC source
vdk0 dkin0 0 0
xdk0 dkin0 vss vss vdd vdd dk0 sky130_fd_sc_hd__clkinv_1
vdk1 dkin1 0 0
xdk1 dkin1 vss vss vdd vdd dk1 sky130_fd_sc_hd__clkinv_1
vdk2 dkin2 0 0
xdk2 dkin2 vss vss vdd vdd dk2 sky130_fd_sc_hd__clkinv_1
vdk3 dkin3 0 0
xdk3 dkin3 vss vss vdd vdd dk3 sky130_fd_sc_hd__clkinv_1
vdk4 dkin4 0 0
xdk4 dkin4 vss vss vdd vdd dk4 sky130_fd_sc_hd__clkinv_1
vdrs drs 0 pwl(0 0 0.970n 0 1.030n {vdd} 2.220n {vdd} 2.280n 0 3.470n 0 3.530n {vdd} 4.720n {vdd} 4.780n 0 5.970n 0 6.030n {vdd} 7.220n {vdd} 7.280n 0 8.470n 0 8.530n {vdd} 9.720n {vdd} 9.780n 0 10.970n 0 11.030n {vdd} 12.220n {vdd} 12.280n 0 13.470n 0 13.530n {vdd} 14.720n {vdd} 14.780n 0 15.970n 0 16.030n {vdd} 17.220n {vdd} 17.280n 0 18.470n 0 18.530n {vdd} 19.720n {vdd} 19.780n 0 20.970n 0 21.030n {vdd} 22.220n {vdd} 22.280n 0 23.470n 0 23.530n {vdd} 24.720n {vdd} 24.780n 0 25.970n 0 26.030n {vdd} 27.220n {vdd} 27.280n 0 28.470n 0 28.530n {vdd} 29.720n {vdd} 29.780n 0)
vdfs dfs 0 pwl(0 0 0.970n 0 1.030n {vdd} 2.220n {vdd} 2.280n 0 3.470n 0 3.530n {vdd} 4.720n {vdd} 4.780n 0 5.970n 0 6.030n {vdd} 7.220n {vdd} 7.280n 0 8.470n 0 8.530n {vdd} 9.720n {vdd} 9.780n 0 11.370n 0 11.430n {vdd} 12.620n {vdd} 12.680n 0 13.870n 0 13.930n {vdd} 15.120n {vdd} 15.180n 0 16.370n 0 16.430n {vdd} 17.620n {vdd} 17.680n 0 18.870n 0 18.930n {vdd} 20.120n {vdd} 20.180n 0 20.570n 0 20.630n {vdd} 21.820n {vdd} 21.880n 0 23.070n 0 23.130n {vdd} 24.320n {vdd} 24.380n 0 25.570n 0 25.630n {vdd} 26.820n {vdd} 26.880n 0 28.070n 0 28.130n {vdd} 29.320n {vdd} 29.380n 0)
xdbra drs vss vss vdd vdd dra sky130_fd_sc_hd__clkbuf_2
xdbfa dfs vss vss vdd vdd dfa sky130_fd_sc_hd__clkbuf_2
xdpa dra dfa dupa dupba ddna ddnba vdd vss ord_pfd
vvcda vcda 0 0.745
xcvda vcda en vbn vnda vpda vdd vss ord_vcvt
xlnda 0 vnda 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 m=80
xlpda vdd vpda vdd vdd sky130_fd_pr__pfet_01v8 l=0.3 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=80
cwnda vnda 0 9f
cwpda vpda 0 9f
xcda dupa dupba ddna ddnba oda en vnda vpda dk0 dk1 dk2 dk3 dk4 bnlda bplda vbn vdd vss ord_cp
voda oda vcda 0
xdbrb drs vss vss vdd vdd drb sky130_fd_sc_hd__clkbuf_2
xdbfb dfs vss vss vdd vdd dfb sky130_fd_sc_hd__clkbuf_2
xdpb drb dfb dupb dupbb ddnb ddnbb vdd vss ord_pfd
vvcdb vcdb 0 0.5
xcvdb vcdb en vbn vndb vpdb vdd vss ord_vcvt
xlndb 0 vndb 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 m=80
xlpdb vdd vpdb vdd vdd sky130_fd_pr__pfet_01v8 l=0.3 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=80
cwndb vndb 0 9f
cwpdb vpdb 0 9f
xcdb dupb dupbb ddnb ddnbb odb en vndb vpdb dk0 dk1 dk2 dk3 dk4 bnldb bpldb vbn vdd vss ord_cp
vodb odb vcdb 0
xdbrc drs vss vss vdd vdd drc sky130_fd_sc_hd__clkbuf_2
xdbfc dfs vss vss vdd vdd dfc sky130_fd_sc_hd__clkbuf_2
xdpc drc dfc dupc dupbc ddnc ddnbc vdd vss ord_pfd
vvcdc vcdc 0 0.9
xcvdc vcdc en vbn vndc vpdc vdd vss ord_vcvt
xlndc 0 vndc 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 m=80
xlpdc vdd vpdc vdd vdd sky130_fd_pr__pfet_01v8 l=0.3 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=80
cwndc vndc 0 9f
cwpdc vpdc 0 9f
xcdc dupc dupbc ddnc ddnbc odc en vndc vpdc dk0 dk1 dk2 dk3 dk4 bnldc bpldc vbn vdd vss ord_cp
vodc odc vcdc 0
xdbrd drs vss vss vdd vdd drd sky130_fd_sc_hd__clkbuf_2
xdbfd dfs vss vss vdd vdd dfd sky130_fd_sc_hd__clkbuf_2
xdpd drd dfd dupd dupbd ddnd ddnbd vdd vss ord_pfd
vvcdd vcdd 0 1.3
xcvdd vcdd en vbn vndd vpdd vdd vss ord_vcvt
xlndd 0 vndd 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 m=80
xlpdd vdd vpdd vdd vdd sky130_fd_pr__pfet_01v8 l=0.3 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=80
cwndd vndd 0 9f
cwpdd vpdd 0 9f
xcdd dupd dupbd ddnd ddnbd odd en vndd vpdd dk0 dk1 dk2 dk3 dk4 bnldd bpldd vbn vdd vss ord_cp
vodd odd vcdd 0
xdbre drs vss vss vdd vdd dre sky130_fd_sc_hd__clkbuf_2
xdbfe dfs vss vss vdd vdd dfe sky130_fd_sc_hd__clkbuf_2
xdpe dre dfe dupe dupbe ddne ddnbe vdd vss ord_pfd
vvcde vcde 0 0.745
xcvde vcde en vbn vnde vpde vdd vss ord_vcvt
xlnde 0 vnde 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 m=80
xlpde vdd vpde vdd vdd sky130_fd_pr__pfet_01v8 l=0.3 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=80
cwnde vnde 0 9f
cwpde vpde 0 9f
xcde dupe dupbe ddne ddnbe ode en vnde vpde h1 h1 h1 h1 h1 bnlde bplde vbn vdd vss ord_cp
vode ode vcde 0

* ---- EN low: its own converter, pump and filter on their own supply; code 31, UP on, HOLD high ----
xeno hi vss vss vdd vdd eno sky130_fd_sc_hd__clkinv_1
vddo vddo 0 {vdd}
vco vco 0 0.9
xbiaso eno vbno vbpo vddo vss ord_bias
xcvo vco eno vbno vno vpo vddo vss ord_vcvt
xcpo su_up su_upb su_dn su_dnb oo eno vno vpo h1 h1 h1 h1 h1 bno bpo vbno vddo vss ord_cp
vof vmid oo 0
vmid vmid 0 0.9
xfo vmid vmid h1 eno vbpo vddo vss ord_lpf

.options klu
.control
set num_threads=1
op
let vdv = v(vdd)
set vdv = "$&vdv"
let idd_off_na = -i(vddo)*1e9
let cp_off_leak_na = i(vof)*1e9
print idd_off_na cp_off_leak_na
dc vvc 0.5 1.3 0.2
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
let icp_up_c0_07_ua = up[1]*1e6
let icp_dn_c0_07_ua = dn[1]*1e6
let match_c0_07_pct = mm[1]
let p_up_c0_07 = up[1]/istage[1]
let icp_c0_07 = (up[1] + dn[1])/2
set icp_c0_07 = "$&icp_c0_07"
print icp_up_c0_07_ua icp_dn_c0_07_ua match_c0_07_pct p_up_c0_07
let icp_up_c0_09_ua = up[2]*1e6
let icp_dn_c0_09_ua = dn[2]*1e6
let match_c0_09_pct = mm[2]
let p_up_c0_09 = up[2]/istage[2]
let icp_c0_09 = (up[2] + dn[2])/2
set icp_c0_09 = "$&icp_c0_09"
print icp_up_c0_09_ua icp_dn_c0_09_ua match_c0_09_pct p_up_c0_09
let icp_up_c0_11_ua = up[3]*1e6
let icp_dn_c0_11_ua = dn[3]*1e6
let match_c0_11_pct = mm[3]
let p_up_c0_11 = up[3]/istage[3]
let icp_c0_11 = (up[3] + dn[3])/2
set icp_c0_11 = "$&icp_c0_11"
print icp_up_c0_11_ua icp_dn_c0_11_ua match_c0_11_pct p_up_c0_11
let icp_up_c0_13_ua = up[4]*1e6
let icp_dn_c0_13_ua = dn[4]*1e6
let match_c0_13_pct = mm[4]
let p_up_c0_13 = up[4]/istage[4]
let icp_c0_13 = (up[4] + dn[4])/2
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
let icp_up_c10_07_ua = up[1]*1e6
let icp_dn_c10_07_ua = dn[1]*1e6
let match_c10_07_pct = mm[1]
let p_up_c10_07 = up[1]/istage[1]
let icp_c10_07 = (up[1] + dn[1])/2
set icp_c10_07 = "$&icp_c10_07"
print icp_up_c10_07_ua icp_dn_c10_07_ua match_c10_07_pct p_up_c10_07
let icp_up_c10_09_ua = up[2]*1e6
let icp_dn_c10_09_ua = dn[2]*1e6
let match_c10_09_pct = mm[2]
let p_up_c10_09 = up[2]/istage[2]
let icp_c10_09 = (up[2] + dn[2])/2
set icp_c10_09 = "$&icp_c10_09"
print icp_up_c10_09_ua icp_dn_c10_09_ua match_c10_09_pct p_up_c10_09
let icp_up_c10_11_ua = up[3]*1e6
let icp_dn_c10_11_ua = dn[3]*1e6
let match_c10_11_pct = mm[3]
let p_up_c10_11 = up[3]/istage[3]
let icp_c10_11 = (up[3] + dn[3])/2
set icp_c10_11 = "$&icp_c10_11"
print icp_up_c10_11_ua icp_dn_c10_11_ua match_c10_11_pct p_up_c10_11
let icp_up_c10_13_ua = up[4]*1e6
let icp_dn_c10_13_ua = dn[4]*1e6
let match_c10_13_pct = mm[4]
let p_up_c10_13 = up[4]/istage[4]
let icp_c10_13 = (up[4] + dn[4])/2
set icp_c10_13 = "$&icp_c10_13"
print icp_up_c10_13_ua icp_dn_c10_13_ua match_c10_13_pct p_up_c10_13
let up = -i(vau23)
let dn = i(vad23)
let mm = 100*(up - dn)/((up + dn)/2)
let worst = 0
let k = 0
while k < n
  if abs(mm[k]) > abs(worst)
    let worst = mm[k]
  end
  let k = k + 1
end
let match_worst_c23_pct = worst
print match_worst_c23_pct
let icp_up_c23_05_ua = up[0]*1e6
let icp_dn_c23_05_ua = dn[0]*1e6
let match_c23_05_pct = mm[0]
let p_up_c23_05 = up[0]/istage[0]
let icp_c23_05 = (up[0] + dn[0])/2
set icp_c23_05 = "$&icp_c23_05"
print icp_up_c23_05_ua icp_dn_c23_05_ua match_c23_05_pct p_up_c23_05
let icp_up_c23_07_ua = up[1]*1e6
let icp_dn_c23_07_ua = dn[1]*1e6
let match_c23_07_pct = mm[1]
let p_up_c23_07 = up[1]/istage[1]
let icp_c23_07 = (up[1] + dn[1])/2
set icp_c23_07 = "$&icp_c23_07"
print icp_up_c23_07_ua icp_dn_c23_07_ua match_c23_07_pct p_up_c23_07
let icp_up_c23_09_ua = up[2]*1e6
let icp_dn_c23_09_ua = dn[2]*1e6
let match_c23_09_pct = mm[2]
let p_up_c23_09 = up[2]/istage[2]
let icp_c23_09 = (up[2] + dn[2])/2
set icp_c23_09 = "$&icp_c23_09"
print icp_up_c23_09_ua icp_dn_c23_09_ua match_c23_09_pct p_up_c23_09
let icp_up_c23_11_ua = up[3]*1e6
let icp_dn_c23_11_ua = dn[3]*1e6
let match_c23_11_pct = mm[3]
let p_up_c23_11 = up[3]/istage[3]
let icp_c23_11 = (up[3] + dn[3])/2
set icp_c23_11 = "$&icp_c23_11"
print icp_up_c23_11_ua icp_dn_c23_11_ua match_c23_11_pct p_up_c23_11
let icp_up_c23_13_ua = up[4]*1e6
let icp_dn_c23_13_ua = dn[4]*1e6
let match_c23_13_pct = mm[4]
let p_up_c23_13 = up[4]/istage[4]
let icp_c23_13 = (up[4] + dn[4])/2
set icp_c23_13 = "$&icp_c23_13"
print icp_up_c23_13_ua icp_dn_c23_13_ua match_c23_13_pct p_up_c23_13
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
let icp_up_c31_07_ua = up[1]*1e6
let icp_dn_c31_07_ua = dn[1]*1e6
let match_c31_07_pct = mm[1]
let p_up_c31_07 = up[1]/istage[1]
let icp_c31_07 = (up[1] + dn[1])/2
set icp_c31_07 = "$&icp_c31_07"
print icp_up_c31_07_ua icp_dn_c31_07_ua match_c31_07_pct p_up_c31_07
let icp_up_c31_09_ua = up[2]*1e6
let icp_dn_c31_09_ua = dn[2]*1e6
let match_c31_09_pct = mm[2]
let p_up_c31_09 = up[2]/istage[2]
let icp_c31_09 = (up[2] + dn[2])/2
set icp_c31_09 = "$&icp_c31_09"
print icp_up_c31_09_ua icp_dn_c31_09_ua match_c31_09_pct p_up_c31_09
let icp_up_c31_11_ua = up[3]*1e6
let icp_dn_c31_11_ua = dn[3]*1e6
let match_c31_11_pct = mm[3]
let p_up_c31_11 = up[3]/istage[3]
let icp_c31_11 = (up[3] + dn[3])/2
set icp_c31_11 = "$&icp_c31_11"
print icp_up_c31_11_ua icp_dn_c31_11_ua match_c31_11_pct p_up_c31_11
let icp_up_c31_13_ua = up[4]*1e6
let icp_dn_c31_13_ua = dn[4]*1e6
let match_c31_13_pct = mm[4]
let p_up_c31_13 = up[4]/istage[4]
let icp_c31_13 = (up[4] + dn[4])/2
set icp_c31_13 = "$&icp_c31_13"
print icp_up_c31_13_ua icp_dn_c31_13_ua match_c31_13_pct p_up_c31_13
let du = (v(xu0.dum) - v(vc))*1e3
let dd = (v(xd0.dum) - v(vc))*1e3
let dum_up_c0_05_mv = du[0]
let dum_dn_c0_05_mv = dd[0]
print dum_up_c0_05_mv dum_dn_c0_05_mv
let dum_up_c0_07_mv = du[1]
let dum_dn_c0_07_mv = dd[1]
print dum_up_c0_07_mv dum_dn_c0_07_mv
let dum_up_c0_09_mv = du[2]
let dum_dn_c0_09_mv = dd[2]
print dum_up_c0_09_mv dum_dn_c0_09_mv
let dum_up_c0_11_mv = du[3]
let dum_dn_c0_11_mv = dd[3]
print dum_up_c0_11_mv dum_dn_c0_11_mv
let dum_up_c0_13_mv = du[4]
let dum_dn_c0_13_mv = dd[4]
print dum_up_c0_13_mv dum_dn_c0_13_mv
let du = (v(xu10.dum) - v(vc))*1e3
let dd = (v(xd10.dum) - v(vc))*1e3
let dum_up_c10_05_mv = du[0]
let dum_dn_c10_05_mv = dd[0]
print dum_up_c10_05_mv dum_dn_c10_05_mv
let dum_up_c10_07_mv = du[1]
let dum_dn_c10_07_mv = dd[1]
print dum_up_c10_07_mv dum_dn_c10_07_mv
let dum_up_c10_09_mv = du[2]
let dum_dn_c10_09_mv = dd[2]
print dum_up_c10_09_mv dum_dn_c10_09_mv
let dum_up_c10_11_mv = du[3]
let dum_dn_c10_11_mv = dd[3]
print dum_up_c10_11_mv dum_dn_c10_11_mv
let dum_up_c10_13_mv = du[4]
let dum_dn_c10_13_mv = dd[4]
print dum_up_c10_13_mv dum_dn_c10_13_mv
let du = (v(xu23.dum) - v(vc))*1e3
let dd = (v(xd23.dum) - v(vc))*1e3
let dum_up_c23_05_mv = du[0]
let dum_dn_c23_05_mv = dd[0]
print dum_up_c23_05_mv dum_dn_c23_05_mv
let dum_up_c23_07_mv = du[1]
let dum_dn_c23_07_mv = dd[1]
print dum_up_c23_07_mv dum_dn_c23_07_mv
let dum_up_c23_09_mv = du[2]
let dum_dn_c23_09_mv = dd[2]
print dum_up_c23_09_mv dum_dn_c23_09_mv
let dum_up_c23_11_mv = du[3]
let dum_dn_c23_11_mv = dd[3]
print dum_up_c23_11_mv dum_dn_c23_11_mv
let dum_up_c23_13_mv = du[4]
let dum_dn_c23_13_mv = dd[4]
print dum_up_c23_13_mv dum_dn_c23_13_mv
let du = (v(xu31.dum) - v(vc))*1e3
let dd = (v(xd31.dum) - v(vc))*1e3
let dum_up_c31_05_mv = du[0]
let dum_dn_c31_05_mv = dd[0]
print dum_up_c31_05_mv dum_dn_c31_05_mv
let dum_up_c31_07_mv = du[1]
let dum_dn_c31_07_mv = dd[1]
print dum_up_c31_07_mv dum_dn_c31_07_mv
let dum_up_c31_09_mv = du[2]
let dum_dn_c31_09_mv = dd[2]
print dum_up_c31_09_mv dum_dn_c31_09_mv
let dum_up_c31_11_mv = du[3]
let dum_dn_c31_11_mv = dd[3]
print dum_up_c31_11_mv dum_dn_c31_11_mv
let dum_up_c31_13_mv = du[4]
let dum_dn_c31_13_mv = dd[4]
print dum_up_c31_13_mv dum_dn_c31_13_mv
* one transient: the five dynamic pumps at once
let vhv = $vdv/2
set vh = "$&vhv"
* pumps a to d at the corner's lock code (selected by the supply), e at code 31
if $vdv > 1.85
  alter vdk0 dc = $vdv
  alter vdk1 dc = $vdv
  alter vdk2 dc = 0
  alter vdk3 dc = $vdv
  alter vdk4 dc = $vdv
  set vlock = 0.747
else
  if $vdv < 1.75
    alter vdk0 dc = 0
    alter vdk1 dc = 0
    alter vdk2 dc = 0
    alter vdk3 dc = $vdv
    alter vdk4 dc = 0
    set vlock = 0.757
  else
    alter vdk0 dc = $vdv
    alter vdk1 dc = 0
    alter vdk2 dc = $vdv
    alter vdk3 dc = 0
    alter vdk4 dc = $vdv
    set vlock = 0.745
  end
end
alter vvcda dc = $vlock
alter vvcdb dc = 0.5
alter vvcdc dc = 0.9
alter vvcdd dc = 1.3
alter vvcde dc = $vlock
tran 5p 30n
meas tran q0a integ i(voda) from=7.375n to=9.875n
meas tran q1a integ i(voda) from=17.375n to=19.875n
meas tran q2a integ i(voda) from=27.375n to=29.875n
meas tran wu0a trig v(dupa) val=$vh rise=4 targ v(dupa) val=$vh fall=4
meas tran wd0a trig v(ddna) val=$vh rise=4 targ v(ddna) val=$vh fall=4
meas tran wu1a trig v(dupa) val=$vh rise=8 targ v(dupa) val=$vh fall=8
meas tran wd1a trig v(ddna) val=$vh rise=8 targ v(ddna) val=$vh fall=8
meas tran wu2a trig v(dupa) val=$vh rise=12 targ v(dupa) val=$vh fall=12
meas tran wd2a trig v(ddna) val=$vh rise=12 targ v(ddna) val=$vh fall=12
let dyn_up_lock_ua = (q1a - q0a)/400e-12*1e6
let dyn_dn_lock_ua = (q0a - q2a)/400e-12*1e6
let dyn_match_lock_pct = 100*(dyn_up_lock_ua - dyn_dn_lock_ua)/((dyn_up_lock_ua + dyn_dn_lock_ua)/2)
let dyn_upw_lock_ua = (q1a - q0a)/((wu1a - wd1a) - (wu0a - wd0a))*1e6
let dyn_dnw_lock_ua = (q0a - q2a)/((wu0a - wd0a) - (wu2a - wd2a))*1e6
let dyn_matchw_lock_pct = 100*(dyn_upw_lock_ua - dyn_dnw_lock_ua)/((dyn_upw_lock_ua + dyn_dnw_lock_ua)/2)
print dyn_up_lock_ua dyn_dn_lock_ua dyn_match_lock_pct dyn_upw_lock_ua dyn_dnw_lock_ua dyn_matchw_lock_pct
let lock_inet_lock_na = q0a/2.5e-9*1e9
let lock_off_lock_ps = q0a/((dyn_upw_lock_ua + dyn_dnw_lock_ua)/2*1e-6)*1e12
print lock_inet_lock_na lock_off_lock_ps
meas tran q0b integ i(vodb) from=7.375n to=9.875n
meas tran q1b integ i(vodb) from=17.375n to=19.875n
meas tran q2b integ i(vodb) from=27.375n to=29.875n
meas tran wu0b trig v(dupb) val=$vh rise=4 targ v(dupb) val=$vh fall=4
meas tran wd0b trig v(ddnb) val=$vh rise=4 targ v(ddnb) val=$vh fall=4
meas tran wu1b trig v(dupb) val=$vh rise=8 targ v(dupb) val=$vh fall=8
meas tran wd1b trig v(ddnb) val=$vh rise=8 targ v(ddnb) val=$vh fall=8
meas tran wu2b trig v(dupb) val=$vh rise=12 targ v(dupb) val=$vh fall=12
meas tran wd2b trig v(ddnb) val=$vh rise=12 targ v(ddnb) val=$vh fall=12
let dyn_up_lk_05_ua = (q1b - q0b)/400e-12*1e6
let dyn_dn_lk_05_ua = (q0b - q2b)/400e-12*1e6
let dyn_match_lk_05_pct = 100*(dyn_up_lk_05_ua - dyn_dn_lk_05_ua)/((dyn_up_lk_05_ua + dyn_dn_lk_05_ua)/2)
let dyn_upw_lk_05_ua = (q1b - q0b)/((wu1b - wd1b) - (wu0b - wd0b))*1e6
let dyn_dnw_lk_05_ua = (q0b - q2b)/((wu0b - wd0b) - (wu2b - wd2b))*1e6
let dyn_matchw_lk_05_pct = 100*(dyn_upw_lk_05_ua - dyn_dnw_lk_05_ua)/((dyn_upw_lk_05_ua + dyn_dnw_lk_05_ua)/2)
print dyn_up_lk_05_ua dyn_dn_lk_05_ua dyn_match_lk_05_pct dyn_upw_lk_05_ua dyn_dnw_lk_05_ua dyn_matchw_lk_05_pct
let lock_inet_lk_05_na = q0b/2.5e-9*1e9
let lock_off_lk_05_ps = q0b/((dyn_upw_lk_05_ua + dyn_dnw_lk_05_ua)/2*1e-6)*1e12
print lock_inet_lk_05_na lock_off_lk_05_ps
meas tran q0c integ i(vodc) from=7.375n to=9.875n
meas tran q1c integ i(vodc) from=17.375n to=19.875n
meas tran q2c integ i(vodc) from=27.375n to=29.875n
meas tran wu0c trig v(dupc) val=$vh rise=4 targ v(dupc) val=$vh fall=4
meas tran wd0c trig v(ddnc) val=$vh rise=4 targ v(ddnc) val=$vh fall=4
meas tran wu1c trig v(dupc) val=$vh rise=8 targ v(dupc) val=$vh fall=8
meas tran wd1c trig v(ddnc) val=$vh rise=8 targ v(ddnc) val=$vh fall=8
meas tran wu2c trig v(dupc) val=$vh rise=12 targ v(dupc) val=$vh fall=12
meas tran wd2c trig v(ddnc) val=$vh rise=12 targ v(ddnc) val=$vh fall=12
let dyn_up_lk_09_ua = (q1c - q0c)/400e-12*1e6
let dyn_dn_lk_09_ua = (q0c - q2c)/400e-12*1e6
let dyn_match_lk_09_pct = 100*(dyn_up_lk_09_ua - dyn_dn_lk_09_ua)/((dyn_up_lk_09_ua + dyn_dn_lk_09_ua)/2)
let dyn_upw_lk_09_ua = (q1c - q0c)/((wu1c - wd1c) - (wu0c - wd0c))*1e6
let dyn_dnw_lk_09_ua = (q0c - q2c)/((wu0c - wd0c) - (wu2c - wd2c))*1e6
let dyn_matchw_lk_09_pct = 100*(dyn_upw_lk_09_ua - dyn_dnw_lk_09_ua)/((dyn_upw_lk_09_ua + dyn_dnw_lk_09_ua)/2)
print dyn_up_lk_09_ua dyn_dn_lk_09_ua dyn_match_lk_09_pct dyn_upw_lk_09_ua dyn_dnw_lk_09_ua dyn_matchw_lk_09_pct
let lock_inet_lk_09_na = q0c/2.5e-9*1e9
let lock_off_lk_09_ps = q0c/((dyn_upw_lk_09_ua + dyn_dnw_lk_09_ua)/2*1e-6)*1e12
print lock_inet_lk_09_na lock_off_lk_09_ps
meas tran q0d integ i(vodd) from=7.375n to=9.875n
meas tran q1d integ i(vodd) from=17.375n to=19.875n
meas tran q2d integ i(vodd) from=27.375n to=29.875n
meas tran wu0d trig v(dupd) val=$vh rise=4 targ v(dupd) val=$vh fall=4
meas tran wd0d trig v(ddnd) val=$vh rise=4 targ v(ddnd) val=$vh fall=4
meas tran wu1d trig v(dupd) val=$vh rise=8 targ v(dupd) val=$vh fall=8
meas tran wd1d trig v(ddnd) val=$vh rise=8 targ v(ddnd) val=$vh fall=8
meas tran wu2d trig v(dupd) val=$vh rise=12 targ v(dupd) val=$vh fall=12
meas tran wd2d trig v(ddnd) val=$vh rise=12 targ v(ddnd) val=$vh fall=12
let dyn_up_lk_13_ua = (q1d - q0d)/400e-12*1e6
let dyn_dn_lk_13_ua = (q0d - q2d)/400e-12*1e6
let dyn_match_lk_13_pct = 100*(dyn_up_lk_13_ua - dyn_dn_lk_13_ua)/((dyn_up_lk_13_ua + dyn_dn_lk_13_ua)/2)
let dyn_upw_lk_13_ua = (q1d - q0d)/((wu1d - wd1d) - (wu0d - wd0d))*1e6
let dyn_dnw_lk_13_ua = (q0d - q2d)/((wu0d - wd0d) - (wu2d - wd2d))*1e6
let dyn_matchw_lk_13_pct = 100*(dyn_upw_lk_13_ua - dyn_dnw_lk_13_ua)/((dyn_upw_lk_13_ua + dyn_dnw_lk_13_ua)/2)
print dyn_up_lk_13_ua dyn_dn_lk_13_ua dyn_match_lk_13_pct dyn_upw_lk_13_ua dyn_dnw_lk_13_ua dyn_matchw_lk_13_pct
let lock_inet_lk_13_na = q0d/2.5e-9*1e9
let lock_off_lk_13_ps = q0d/((dyn_upw_lk_13_ua + dyn_dnw_lk_13_ua)/2*1e-6)*1e12
print lock_inet_lk_13_na lock_off_lk_13_ps
meas tran q0e integ i(vode) from=7.375n to=9.875n
meas tran q1e integ i(vode) from=17.375n to=19.875n
meas tran q2e integ i(vode) from=27.375n to=29.875n
meas tran wu0e trig v(dupe) val=$vh rise=4 targ v(dupe) val=$vh fall=4
meas tran wd0e trig v(ddne) val=$vh rise=4 targ v(ddne) val=$vh fall=4
meas tran wu1e trig v(dupe) val=$vh rise=8 targ v(dupe) val=$vh fall=8
meas tran wd1e trig v(ddne) val=$vh rise=8 targ v(ddne) val=$vh fall=8
meas tran wu2e trig v(dupe) val=$vh rise=12 targ v(dupe) val=$vh fall=12
meas tran wd2e trig v(ddne) val=$vh rise=12 targ v(ddne) val=$vh fall=12
let dyn_up_c31_lock_ua = (q1e - q0e)/400e-12*1e6
let dyn_dn_c31_lock_ua = (q0e - q2e)/400e-12*1e6
let dyn_match_c31_lock_pct = 100*(dyn_up_c31_lock_ua - dyn_dn_c31_lock_ua)/((dyn_up_c31_lock_ua + dyn_dn_c31_lock_ua)/2)
let dyn_upw_c31_lock_ua = (q1e - q0e)/((wu1e - wd1e) - (wu0e - wd0e))*1e6
let dyn_dnw_c31_lock_ua = (q0e - q2e)/((wu0e - wd0e) - (wu2e - wd2e))*1e6
let dyn_matchw_c31_lock_pct = 100*(dyn_upw_c31_lock_ua - dyn_dnw_c31_lock_ua)/((dyn_upw_c31_lock_ua + dyn_dnw_c31_lock_ua)/2)
print dyn_up_c31_lock_ua dyn_dn_c31_lock_ua dyn_match_c31_lock_pct dyn_upw_c31_lock_ua dyn_dnw_c31_lock_ua dyn_matchw_c31_lock_pct
let lock_inet_c31_lock_na = q0e/2.5e-9*1e9
let lock_off_c31_lock_ps = q0e/((dyn_upw_c31_lock_ua + dyn_dnw_c31_lock_ua)/2*1e-6)*1e12
print lock_inet_c31_lock_na lock_off_c31_lock_ps
.endc
.end
