ord_lpf block deck: impedance against R, C1, C2, and HOLD pulling VC to mid-range
* Intended sizes (cells/ord_lpf.sch): R = 1 kohm, C1 = 0.1 pF, C2 = 1.1 pF.
vdd vdd 0 {vdd}
vss vss 0 0
vlo lo 0 0
vhi hi 0 {vdd}
* The VC node's real loads: ord_cp's OUT (enabled, idle: UP and DN low from kit inverters, gates from
* ord_bias) and ord_vcvt's VC input (enabled), on the AC and HOLD cases.
* EN of the bias, pump and converter from a kit inverter, as from the logic
xen lo vss vss vdd vdd en sky130_fd_sc_hd__clkinv_1
xb en vbn vbnc vbp vbpc vdd vss ord_bias
xd1 hi vss vss vdd vdd up_i sky130_fd_sc_hd__clkinv_1
xd2 lo vss vss vdd vdd upb_i sky130_fd_sc_hd__clkinv_1
xd3 hi vss vss vdd vdd dn_i sky130_fd_sc_hd__clkinv_1
xd4 lo vss vss vdd vdd dnb_i sky130_fd_sc_hd__clkinv_1

* ---- Impedance: an AC current into VC, HOLD low (kit inverter from a high level); case a is the cell
* alone, against the intended R, C1, C2; case 0 carries the VC node's loads ----
vh0 hin0 0 {vdd}
xh0 hin0 vss vss vdd vdd hold0 sky130_fd_sc_hd__clkinv_1
xf0 vc0 hold0 vdd vss ord_lpf
xc0 up_i upb_i dn_i dnb_i vc0 en vbn vbnc vbp vbpc vdd vss ord_cp
xv0 vc0 en vn0 vp0 vdd vss ord_vcvt
* DC path for the operating point only: 1 Gohm from 0.9 V (0.015% of |Z| at 1 MHz)
vdc0 dc0 0 0.9
rdc0 dc0 vc0 1e9
iac0 0 vc0 dc 0 ac 1
xfa vca hold0 vdd vss ord_lpf
rdca dc0 vca 1e9
iaca 0 vca dc 0 ac 1

* ---- HOLD: VC from 0.4 V and from 1.4 V, HOLD rises at 5 ns through a kit inverter ----
vhp hinp 0 pulse({vdd} 0 5n 80p 80p 1 2)
xhp hinp vss vss vdd vdd holdp sky130_fd_sc_hd__clkinv_1
xflo vclo holdp vddh vss ord_lpf
vddh vddh 0 {vdd}
xclo up_i upb_i dn_i dnb_i vclo en vbn vbnc vbp vbpc vdd vss ord_cp
xvlo vclo en vnlo vplo vdd vss ord_vcvt
xfhi vchi holdp vddh vss ord_lpf
xchi up_i upb_i dn_i dnb_i vchi en vbn vbnc vbp vbpc vdd vss ord_cp
xvhi vchi en vnhi vphi vdd vss ord_vcvt
.ic v(vclo)=0.4 v(xflo.nz)=0.4 v(vchi)=1.4 v(xfhi.nz)=1.4

* ---- Leakage of the filter alone with HOLD low: VC held at 1.4 V and 0.4 V by sources; its supply apart ----
xfl1 vl1 hold0 vddl vss ord_lpf
vddl vddl 0 {vdd}
vl1 vl1 0 1.4
xfl2 vl2 hold0 vddl vss ord_lpf
vl2 vl2 0 0.4

.control
set num_threads=1
op
let leak_hi_pa = -i(vl1)*1e12
let leak_lo_pa = -i(vl2)*1e12
* the supply current of one filter with HOLD low
let idd_hold_off_na = -i(vddl)*1e9/2
print leak_hi_pa leak_lo_pa idd_hold_off_na
ac dec 20 1e5 1e11
let y = 1/v(vca)
let cim = imag(y)/(2*pi*frequency)
let rre = 1/real(y)
meas ac ctot_1mhz find cim at=1e6
meas ac c2_20ghz find cim at=2e10
meas ac r_20ghz find rre at=2e10
let c_tot_ff = ctot_1mhz*1e15
let c2_ff = c2_20ghz*1e15
let c1_ff = (ctot_1mhz - c2_20ghz)*1e15
let r_ohm = r_20ghz
let zmag = abs(v(vca))
let yl = 1/v(vc0)
let ciml = imag(yl)/(2*pi*frequency)
meas ac ctot_l_1mhz find ciml at=1e6
meas ac c2_l_20ghz find ciml at=2e10
let c_tot_loaded_ff = ctot_l_1mhz*1e15
let c2_loaded_ff = c2_l_20ghz*1e15
let zl = abs(v(vc0))
meas ac z_loaded_80mhz find zl at=8e7
meas ac z_loaded_875mhz find zl at=8.75e8
meas ac z_80mhz find zmag at=8e7
meas ac z_875mhz find zmag at=8.75e8
* Ideal |Z| of C2 || (R + C1) for the intended R = 1 kohm, C1 = 0.1 pF, C2 = 1.1 pF:
* Y = R/(R^2+X1^2) + j(w C2 + X1/(R^2+X1^2)), X1 = 1/(w C1)
let x80 = 1/(2*pi*8e7*1e-13)
let z_80mhz_ideal = 1/sqrt((1e3/(1e6+x80^2))^2 + (2*pi*8e7*1.1e-12 + x80/(1e6+x80^2))^2)
let x875 = 1/(2*pi*8.75e8*1e-13)
let z_875mhz_ideal = 1/sqrt((1e3/(1e6+x875^2))^2 + (2*pi*8.75e8*1.1e-12 + x875/(1e6+x875^2))^2)
print c_tot_ff c1_ff c2_ff r_ohm z_80mhz z_80mhz_ideal z_875mhz z_875mhz_ideal c_tot_loaded_ff c2_loaded_ff z_loaded_80mhz z_loaded_875mhz
tran 20p 150n
let vfin_lo = v(vclo)[length(v(vclo))-1]
let vfin_hi = v(vchi)[length(v(vchi))-1]
let vlo63 = 0.4 + 0.632*(vfin_lo - 0.4)
let vhi63 = 1.4 + 0.632*(vfin_hi - 1.4)
meas tran t63_lo when v(vclo)=vlo63 cross=1
meas tran t63_hi when v(vchi)=vhi63 cross=1
let vhalf = v(vdd)[0]/2
meas tran t_edge when v(holdp)=vhalf rise=1
let tau_lo_ns = (t63_lo - t_edge)*1e9
let tau_hi_ns = (t63_hi - t_edge)*1e9
meas tran idd_hold_ua avg i(vddh) from=120n to=150n
let idd_hold_on_ua = -idd_hold_ua*1e6/2
* vfin: VC at the end (145 ns after HOLD rose); tau: HOLD's edge to 63% of the way to vfin
print vfin_lo vfin_hi tau_lo_ns tau_hi_ns idd_hold_on_ua
.endc
.end
