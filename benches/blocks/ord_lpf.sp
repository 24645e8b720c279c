ord_lpf block deck: C1, C2, R and the ripple pole; HOLD's settling and current; leakage and VC's decay in standby
* Loads as in ord_core: VBP (the hold replica's mirror gate) comes from an ord_bias; VCP carries ord_cp's OUT
* (idle: UP and DN off, code 31) and 3.2 fF of wire, VC carries ord_vcvt's VC input and 3.2 fF of wire; the pump's
* VN and VP come from that converter. HOLD and EN come from kit
* clkinv_1 inverters, as from the logic.
* AC: a unit AC current into VCP, HOLD low, EN high. Case a is the cell alone, case l the loaded node. From the
* admittance Y = I/V(VCP): c_tot_ff = Im(Y)/w at 100 kHz. vcp_zero_mhz is where |V(VC)/V(VCP)| falls to 0.707,
* 1/(2 pi R C2): the zero of VCP's impedance, not a pole of the loop; r_kohm comes from a DC case (case r: VCP at
* 0.95 V, VC at 0.85 V, each from a source, HOLD low: R = 0.1 V over the current); c2_ff = 1/(2 pi R zero) and
* c1_ff = c_tot - c2. ripple_pole_mhz is where the phase of V(VC)/I reaches -135 degrees: the ripple pole, from the
* pump's current to VC, 1/(2 pi R C1 C2/(C1 + C2)); ripple_tau_ns = R C1 C2/(C1 + C2) from r_kohm, c1_ff and c2_ff,
* the time constant with which each pump pulse's charge passes from VCP to VC. The same with _loaded for case l.
* HOLD: VCP and VC start at 0.5 V (case lo) and 1.3 V (case hi), HOLD rises at 20 ns; t_hold5_lo_ns and
* t_hold1_lo_ns are the times from HOLD's edge until VC stays within 5 mV and 1 mV of its value at 1.5 us (likewise
* _hi); hold_v = VC at 1.5 us (case hi), the hold level that the replica of the converter's VC device sets;
* hold_lohi_mv = case lo's VC minus case hi's at 1.5 us (both starts end on one level); hold_vs_38_mv = hold_v minus
* 3/8 of the deck's VDD (the former divider's level); hold_line_ua = the line's 8-unit starving current at the held VC,
* read on a line-sized probe (NMOS 8 x W=1 L=0.3 at VDS = 0.9 V) on case hi's converter's VN: the line current at
* which the coarse search holds; idd_hold_ua the filter's supply current while HOLD is high. Case j adds
* 1 uA from a bench current source into VCP while held: r_hold_kohm = (V(VC) with it - without)/1 uA, the held
* node's resistance that a pump current would work against.
* Standby: EN low for filter, pump and converter, HOLD high: VCP and VC held by sources at 0.5, 0.9 and 1.3 V;
* leak_VV_pa is the current the node loses (positive: VC falls), decay_VV_v_per_ms = leak / C_tot (loaded), the
* droop of VC in standby; idd_sby_na the filter's supply current with HOLD high and EN low.
vdd vdd 0 {vdd}
vss vss 0 0
vlo lo 0 0
vhi hi 0 {vdd}
xen lo vss vss vdd vdd en sky130_fd_sc_hd__clkinv_1
xenb hi vss vss vdd vdd enl sky130_fd_sc_hd__clkinv_1
xh0 hi vss vss vdd vdd hold0 sky130_fd_sc_hd__clkinv_1
xh1 lo vss vss vdd vdd hold1 sky130_fd_sc_hd__clkinv_1
xd1 hi vss vss vdd vdd up_i sky130_fd_sc_hd__clkinv_1
xd2 lo vss vss vdd vdd upb_i sky130_fd_sc_hd__clkinv_1
xd3 hi vss vss vdd vdd dn_i sky130_fd_sc_hd__clkinv_1
xd4 lo vss vss vdd vdd dnb_i sky130_fd_sc_hd__clkinv_1
xc1 lo vss vss vdd vdd c1h sky130_fd_sc_hd__clkinv_1
* the bias, as in ord_core: VBP to every filter's hold replica, VBN to every converter's keep-alive floor (in ord_core
* the converter's VBN comes from ord_line's own bias: the same cell); a second bias with EN low for the standby cases
xbias en vbnb vbpb vdd vss ord_bias
xbiasl enl vbnbl vbpbl vdd vss ord_bias

* ---- AC: case a, the cell alone; case l, loaded ----
vdc dc0 0 0.9
xfa vcpa vca hold0 en vbpb vdd vss ord_lpf
rdca dc0 vcpa 1e9
iaca 0 vcpa dc 0 ac 1
xfl vcpl vcl hold0 en vbpb vdd vss ord_lpf
rdcl dc0 vcpl 1e9
iacl 0 vcpl dc 0 ac 1
xcl up_i upb_i dn_i dnb_i vcpl en vnl vpl c1h c1h c1h c1h c1h bnl bpl vbnb vdd vss ord_cp
xvl vcl en vbnb vnl vpl vdd vss ord_vcvt
cwl1 vcpl 0 3.2f
cwl2 vcl 0 3.2f

* ---- R: case r, the cell alone with VCP and VC from sources ----
vr1 vr1 0 0.95
vr2 vr2 0 0.85
var1 vr1 vcpr 0
var2 vr2 vcr 0
xfr vcpr vcr hold0 en vbpb vdd vss ord_lpf

* ---- HOLD: from 0.5 V and from 1.3 V; HOLD rises at 20 ns through a kit inverter ----
vhp hinp 0 pulse({vdd} 0 20n 80p 80p 1 2)
xhp hinp vss vss vdd vdd holdp sky130_fd_sc_hd__clkinv_1
vddh vddh 0 {vdd}
xflo vcplo vclo holdp en vbpb vddh vss ord_lpf
xclo up_i upb_i dn_i dnb_i vcplo en vnlo vplo c1h c1h c1h c1h c1h bnlo bplo vbnb vdd vss ord_cp
xvlo vclo en vbnb vnlo vplo vdd vss ord_vcvt
cwlo1 vcplo 0 3.2f
cwlo2 vclo 0 3.2f
xfhi vcphi vchi holdp en vbpb vdd vss ord_lpf
xchi up_i upb_i dn_i dnb_i vcphi en vnhi vphi c1h c1h c1h c1h c1h bnhi bphi vbnb vdd vss ord_cp
xvhi vchi en vbnb vnhi vphi vdd vss ord_vcvt
vphd dph 0 0.9
xph dph vnhi 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 m=8
cwhi1 vcphi 0 3.2f
cwhi2 vchi 0 3.2f
* case j: held, with 1 uA into VCP
xfj vcpj vcj holdp en vbpb vdd vss ord_lpf
xcj up_i upb_i dn_i dnb_i vcpj en vnj vpj c1h c1h c1h c1h c1h bnj bpj vbnb vdd vss ord_cp
xvj vcj en vbnb vnj vpj vdd vss ord_vcvt
cwj1 vcpj 0 3.2f
cwj2 vcj 0 3.2f
ij 0 vcpj 1u
.ic v(vcplo)=0.5 v(vclo)=0.5 v(xflo.rs1)=0.5 v(xflo.rs2)=0.5 v(xflo.rs3)=0.5
+ v(vcphi)=1.3 v(vchi)=1.3 v(xfhi.rs1)=1.3 v(xfhi.rs2)=1.3 v(xfhi.rs3)=1.3
+ v(vcpj)=1.3 v(vcj)=1.3 v(xfj.rs1)=1.3 v(xfj.rs2)=1.3 v(xfj.rs3)=1.3

* ---- Standby: EN low everywhere, HOLD high; the nodes held at 0.5, 0.9, 1.3 V; filters on their own supply ----
vdds vdds 0 {vdd}
vs05 vs05 0 0.5
vs09 vs09 0 0.9
vs13 vs13 0 1.3
vp05 vs05 vcp05 0
vq05 vs05 vc05 0
xfs05 vcp05 vc05 hold1 enl vbpbl vdds vss ord_lpf
xcs05 up_i upb_i dn_i dnb_i vcp05 enl vns05 vps05 c1h c1h c1h c1h c1h bns05 bps05 vbnbl vdd vss ord_cp
xvs05 vc05 enl vbnbl vns05 vps05 vdd vss ord_vcvt
vp09 vs09 vcp09 0
vq09 vs09 vc09 0
xfs09 vcp09 vc09 hold1 enl vbpbl vdds vss ord_lpf
xcs09 up_i upb_i dn_i dnb_i vcp09 enl vns09 vps09 c1h c1h c1h c1h c1h bns09 bps09 vbnbl vdd vss ord_cp
xvs09 vc09 enl vbnbl vns09 vps09 vdd vss ord_vcvt
vp13 vs13 vcp13 0
vq13 vs13 vc13 0
xfs13 vcp13 vc13 hold1 enl vbpbl vdds vss ord_lpf
xcs13 up_i upb_i dn_i dnb_i vcp13 enl vns13 vps13 c1h c1h c1h c1h c1h bns13 bps13 vbnbl vdd vss ord_cp
xvs13 vc13 enl vbnbl vns13 vps13 vdd vss ord_vcvt

.options klu
.control
set num_threads=1
op
let idd_sby_na = -i(vdds)*1e9/3
let leak_05_pa = (i(vp05) + i(vq05))*1e12
let leak_09_pa = (i(vp09) + i(vq09))*1e12
let leak_13_pa = (i(vp13) + i(vq13))*1e12
print idd_sby_na leak_05_pa leak_09_pa leak_13_pa
set leak05 = "$&leak_05_pa"
set leak09 = "$&leak_09_pa"
set leak13 = "$&leak_13_pa"
let r_kohm = 0.1/i(var2)/1e3*(-1)
set rk = "$&r_kohm"
print r_kohm
ac dec 40 1e4 1e10
let ya = 1/v(vcpa)
let yl = 1/v(vcpl)
let w = 2*pi*frequency
let cima = imag(ya)/w
let ciml = imag(yl)/w
meas ac ca_lo find cima at=1e5
meas ac cl_lo find ciml at=1e5
let hva = abs(v(vca)/v(vcpa))
let hvl = abs(v(vcl)/v(vcpl))
let pha = 180/pi*cph(v(vca))
let phl = 180/pi*cph(v(vcl))
meas ac fpa when hva=0.7071 fall=1
meas ac fpl when hvl=0.7071 fall=1
meas ac fia when pha=-135 fall=1
meas ac fil when phl=-135 fall=1
let c_tot_ff = ca_lo*1e15
let vcp_zero_mhz = fpa/1e6
let c2_ff = 1/(2*pi*$rk*1e3*fpa)*1e15
let c1_ff = c_tot_ff - c2_ff
let ripple_pole_mhz = fia/1e6
let ripple_tau_ns = $rk*c1_ff*c2_ff/c_tot_ff*1e-3
let c_tot_loaded_ff = cl_lo*1e15
let vcp_zero_loaded_mhz = fpl/1e6
let c2_loaded_ff = 1/(2*pi*$rk*1e3*fpl)*1e15
let c1_loaded_ff = c_tot_loaded_ff - c2_loaded_ff
let ripple_pole_loaded_mhz = fil/1e6
let ripple_tau_loaded_ns = $rk*c1_loaded_ff*c2_loaded_ff/c_tot_loaded_ff*1e-3
print c_tot_ff c1_ff c2_ff vcp_zero_mhz ripple_pole_mhz ripple_tau_ns
print c_tot_loaded_ff c1_loaded_ff c2_loaded_ff vcp_zero_loaded_mhz ripple_pole_loaded_mhz ripple_tau_loaded_ns
let decay_05_v_per_ms = $leak05*1e-12/cl_lo*1e-3
let decay_09_v_per_ms = $leak09*1e-12/cl_lo*1e-3
let decay_13_v_per_ms = $leak13*1e-12/cl_lo*1e-3
print decay_05_v_per_ms decay_09_v_per_ms decay_13_v_per_ms
tran 0.2n 1.5u 0 1n
let vmid = v(vddh)[0]/2
let vheld = 3*v(vddh)[0]/8
meas tran t_edge when v(holdp)=vmid rise=1
meas tran vflo find v(vclo) at=1.5u
meas tran vfhi find v(vchi) at=1.5u
let elo = abs(v(vclo) - vflo)
let ehi = abs(v(vchi) - vfhi)
meas tran t5lo when elo=5e-3 fall=last
meas tran t1lo when elo=1e-3 fall=last
meas tran t5hi when ehi=5e-3 fall=last
meas tran t1hi when ehi=1e-3 fall=last
let t_hold5_lo_ns = (t5lo - t_edge)*1e9
let t_hold1_lo_ns = (t1lo - t_edge)*1e9
let t_hold5_hi_ns = (t5hi - t_edge)*1e9
let t_hold1_hi_ns = (t1hi - t_edge)*1e9
meas tran vfj find v(vcj) at=1.5u
meas tran ihl find i(vphd) at=1.5u
let hold_v = vfhi
let hold_lohi_mv = (vflo - vfhi)*1e3
let hold_vs_38_mv = (vfhi - vheld)*1e3
let hold_line_ua = -ihl*1e6
let r_hold_kohm = (vfj - vfhi)/1e-6/1e3
meas tran idh avg i(vddh) from=1.2u to=1.5u
let idd_hold_ua = -idh*1e6
print t_hold5_lo_ns t_hold1_lo_ns t_hold5_hi_ns t_hold1_hi_ns hold_v hold_lohi_mv hold_vs_38_mv hold_line_ua
print r_hold_kohm idd_hold_ua
rusage totcputime
.endc
.end
