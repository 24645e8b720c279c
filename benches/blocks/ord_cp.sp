ord_cp block deck: control range (match of up and down currents), currents at 0.9 V, charge per cycle at lock, EN low
* Gates from the real ord_bias. Static inputs come from kit clkinv_1 inverters (the drive class of the
* detector's outputs) held at fixed levels. At lock the real ord_pfd drives the pump: its R and F at
* 400 MHz with zero offset, each through a kit clkbuf_2 from 60 ps edges; OUT is held by a source.
* The control range comes from a slow ramp of OUT (1.4 V in 1 us: the displacement current of the
* output's ~20 fF is 0.03 uA, 0.15% of Icp); a transient ramp is used because ngspice's .dc needs
* gmin stepping at most points of the sweep here (185 of 282 at tt), which made the deck take minutes; .dc
* gave the top of the range 17 mV higher than the ramp (1.59 against 1.57 V, tt): the ramp's is the lower.
* vc_match_lo and vc_match_hi are bounded by the sweep's ends (0.2 and 1.6 V).
vdd vdd 0 {vdd}
vss vss 0 0
* EN from a kit inverter, as from the logic
ven enin 0 0
xen enin vss vss vdd vdd en sky130_fd_sc_hd__clkinv_1
xb en vbn vbnc vbp vbpc vdd vss ord_bias
vlo lo 0 0
vhi hi 0 {vdd}

* ---- Control range: case A has UP on, DN off; case B has DN on, UP off; OUT ramped 0.2..1.6 V ----
xda1 lo vss vss vdd vdd upa sky130_fd_sc_hd__clkinv_1
xda2 hi vss vss vdd vdd upba sky130_fd_sc_hd__clkinv_1
xda3 hi vss vss vdd vdd dna sky130_fd_sc_hd__clkinv_1
xda4 lo vss vss vdd vdd dnba sky130_fd_sc_hd__clkinv_1
xdb1 hi vss vss vdd vdd upb sky130_fd_sc_hd__clkinv_1
xdb2 lo vss vss vdd vdd upbb sky130_fd_sc_hd__clkinv_1
xdb3 lo vss vss vdd vdd dnb sky130_fd_sc_hd__clkinv_1
xdb4 hi vss vss vdd vdd dnbb sky130_fd_sc_hd__clkinv_1
xcpa upa upba dna dnba outa en vbn vbnc vbp vbpc vdd vss ord_cp
xcpb upb upbb dnb dnbb outb en vbn vbnc vbp vbpc vdd vss ord_cp
vvc vc 0 pwl(0 0.2 20n 0.2 1020n 1.6)
vau vc outa 0
vbd vc outb 0

* ---- EN low: its own bias and pump, both disabled, UP held on, OUT at 0.9 V ----
xeno hi vss vss vdd vdd eno sky130_fd_sc_hd__clkinv_1
xboff eno vbno vbnco vbpo vbpco vddo vss ord_bias
vddo vddo 0 {vdd}
xdo1 lo vss vss vdd vdd upo sky130_fd_sc_hd__clkinv_1
xdo2 hi vss vss vdd vdd upbo sky130_fd_sc_hd__clkinv_1
xdo3 lo vss vss vdd vdd dno sky130_fd_sc_hd__clkinv_1
xdo4 hi vss vss vdd vdd dnbo sky130_fd_sc_hd__clkinv_1
xcpo upo upbo dno dnbo outo eno vbno vbnco vbpo vbpco vddo vss ord_cp
vof vmid outo 0
vmid vmid 0 0.9

* ---- Lock: R and F together at 400 MHz through the real ord_pfd, OUT held at 0.5, 0.9, 1.3 V ----
* (the source's amplitude is 0 for the operating point; alter sets it to vdd for the lock run, then to a
* single step a second away for the ramp, since a pulse source's edges cut the time step even at zero amplitude)
vr rs 0 pulse(0 0 0.5n 60p 60p 1.19n 2.5n)
xbr_lo rs vss vss vdd vdd r_lo sky130_fd_sc_hd__clkbuf_2
xbf_lo rs vss vss vdd vdd f_lo sky130_fd_sc_hd__clkbuf_2
xp_lo r_lo f_lo up_lo upb_lo dn_lo dnb_lo vdd vss ord_pfd
xc_lo up_lo upb_lo dn_lo dnb_lo o_lo en vbn vbnc vbp vbpc vdd vss ord_cp
vl_lo vl_lo 0 0.5
va_lo vl_lo o_lo 0
xbr_mid rs vss vss vdd vdd r_mid sky130_fd_sc_hd__clkbuf_2
xbf_mid rs vss vss vdd vdd f_mid sky130_fd_sc_hd__clkbuf_2
xp_mid r_mid f_mid up_mid upb_mid dn_mid dnb_mid vdd vss ord_pfd
xc_mid up_mid upb_mid dn_mid dnb_mid o_mid en vbn vbnc vbp vbpc vdd vss ord_cp
vl_mid vl_mid 0 0.9
va_mid vl_mid o_mid 0
xbr_hi rs vss vss vdd vdd r_hi sky130_fd_sc_hd__clkbuf_2
xbf_hi rs vss vss vdd vdd f_hi sky130_fd_sc_hd__clkbuf_2
xp_hi r_hi f_hi up_hi upb_hi dn_hi dnb_hi vdd vss ord_pfd
xc_hi up_hi upb_hi dn_hi dnb_hi o_hi en vbn vbnc vbp vbpc vdd vss ord_cp
vl_hi vl_hi 0 1.3
va_hi vl_hi o_hi 0

.control
set num_threads=1
op
let cp_off_leak_na = i(vof)*1e9
let off_idd_na = -i(vddo)*1e9
let vbn_off = v(vbno)
let vbp_off = v(vbpo)
print cp_off_leak_na off_idd_na vbn_off vbp_off
let vdv = v(vdd)
alter @vr[pulse] = [ 0 $&vdv 0.5e-9 60e-12 60e-12 1.19e-9 2.5e-9 ]
tran 10p 23n
let ta = 3*2.5e-9 + 0.2e-9
let tb = ta + 6*2.5e-9

meas tran ai_lo avg i(va_lo) from=$&ta to=$&tb
meas tran dd_lo avg v(xc_lo.dum) from=$&ta to=$&tb
let lock_inet_lo_na = -ai_lo*1e9
let lock_q_lo_fc = -ai_lo*2.5e-9*1e15
let dum_err_lo_mv = (dd_lo - 0.5)*1e3
meas tran ai_mid avg i(va_mid) from=$&ta to=$&tb
meas tran dd_mid avg v(xc_mid.dum) from=$&ta to=$&tb
let lock_inet_mid_na = -ai_mid*1e9
let lock_q_mid_fc = -ai_mid*2.5e-9*1e15
let dum_err_mid_mv = (dd_mid - 0.9)*1e3
meas tran ai_hi avg i(va_hi) from=$&ta to=$&tb
meas tran dd_hi avg v(xc_hi.dum) from=$&ta to=$&tb
let lock_inet_hi_na = -ai_hi*1e9
let lock_q_hi_fc = -ai_hi*2.5e-9*1e15
let dum_err_hi_mv = (dd_hi - 1.3)*1e3
print lock_inet_lo_na lock_q_lo_fc dum_err_lo_mv lock_inet_mid_na lock_q_mid_fc dum_err_mid_mv lock_inet_hi_na lock_q_hi_fc dum_err_hi_mv
* no more edges during the ramp
alter @vr[pulse] = [ 0 0 1 1e-10 1e-10 1 2 ]
tran 1n 1020n 0 2n
let iup = -i(vau)
let idn = i(vbd)
let err = abs(iup-idn)/((iup+idn)/2)
let vcv = v(vc)
let n = length(vcv)
let k = 0
let i0 = 0
while k < n
  if vcv[k] < 0.9001
    let i0 = k
  end
  let k = k + 1
end
* walk down and up from 0.9 V while the up and down currents match within 10% of their mean
let k = i0
let lo = vcv[i0]
while k >= 0
  if err[k] > 0.1
    break
  end
  let lo = vcv[k]
  let k = k - 1
end
let k = i0
let hi = vcv[i0]
while k < n
  if err[k] > 0.1
    break
  end
  let hi = vcv[k]
  let k = k + 1
end
let vc_match_lo = lo
let vc_match_hi = hi
let iup_0p9_ua = iup[i0]*1e6
let idn_0p9_ua = idn[i0]*1e6
let mism_0p9_pct = 100*err[i0]
print vc_match_lo vc_match_hi iup_0p9_ua idn_0p9_ua mism_0p9_pct

.endc
.end
