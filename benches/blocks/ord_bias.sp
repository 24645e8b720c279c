ord_bias block deck: IREF at the corner, its supply rejection, start-up from a supply ramp and from standby exit, standby
* Each copy of ord_bias carries the loads it has in ord_line and ord_core (the wrapper bload): on VBN, one ord_vcvt
* (its keep-alive floor's mirror gate; VC at 0.5 V through 2 kohm, EN the copy's) and two mirror devices of the unit
* size (nfet_01v8 W=2 L=2, drains at 0.9 V) standing in for the pump's follower tails; on VBP, one ord_lpf with HOLD
* high (its hold replica's mirror gate), whose VC carries an ord_vcvt as in ord_core. Loads sit on the copy's supply.
* IREF is the drain current of the bias's own diode device M1 (nfet W=2 L=2, the gate VBN):
*   iref_ua        copy R at the corner's supply (operating point); iref_vs_nom_pct against the 10 uA nominal
*   iref_lo_ua, iref_hi_ua   copies L and H at 0.95 and 1.05 of the corner's supply; iref_psr_pct = (hi - lo)/iref
*   ivbp_ua        the current that a unit mirror (pfet W=4 L=2, drain at 0.9 V) sources from VBP, copy R
*   idd_ua         copy R's own supply current (the bias alone, on a supply of its own)
*   step: copy S's supply steps up by 20 mV (1 ns edge) at 1 us: istep_pk_pct is the largest excursion of IREF
*   from its value before the step, istep_pct its change 2 us later, both in % of IREF
*   ramp: copy A's supply (loads included) ramps from 0 V to the corner's supply in 2 us; t_ramp_half_us is when IREF
*   first reaches 5 uA (the .meas fails, and the deck with it, if the bias does not start), t_ramp_settle_us the last
*   time it crosses 1% of copy R's IREF
*   standby exit: copy B's EN rises at 1 us through two kit inverters; t_en_half_ns and t_en_settle_ns likewise,
*   from EN's edge
*   standby: copy C with EN low: ioff_na the bias's own supply current (its loads on vdd), vbn_off_mv, and
*   vbp_off_mv = VDD - VBP (0: every
*   mirror off)
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
vddl vddl 0 {0.95*vdd}
vddhh vddhh 0 {1.05*vdd}
vdds vdds 0 pwl(0 {vdd} 1u {vdd} 1.001u {vdd+0.02})
vdda vdda 0 pwl(0 0 2u {vdd})
vddc vddc 0 {vdd}
vddb vddb 0 {vdd}
.subckt bload EN VDD VBN VBP vvdd
xb EN VBN VBP vvdd 0 ord_bias
vvc vc0 0 0.5
rvc vc0 vc 2k
xv vc EN VBN vn vp VDD 0 ord_vcvt
vt td 0 0.9
xt1 td VBN 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xt2 td VBN 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xf vcp vcf VDD EN VBP VDD 0 ord_lpf
xvf vcf EN VBN vnf vpf VDD 0 ord_vcvt
.ends
* copy R: the reference; its own supply vddr, its loads on vdd
xr vdd vdd vbnr vbpr vddr bload
vpp dp 0 0.9
xpp dp vbpr vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
* copies L and H: 0.95 and 1.05 of the supply, loads included
xl vddl vddl vbnl vbpl vddl bload
xh vddhh vddhh vbnh vbph vddhh bload
* copy S: the supply step; copy A: the supply ramp
xs vdds vdds vbns vbps vdds bload
xa vdda vdda vbna vbpa vdda bload
* copy B: standby exit, EN through two kit inverters; copy C: standby
vene ene 0 pwl(0 0 1u 0 1.0001u {vdd})
xdrv ene 0 0 vdd vdd enb sky130_fd_sc_hd__inv_1
xdrv2 enb 0 0 vdd vdd enx sky130_fd_sc_hd__inv_1
xbb enx vddb vbnb vbpb vddb bload
vlo lo 0 0
xc lo vdd vbnc vbpc vddc bload
.options klu
.control
set num_threads=1
op
let iref_ua = @m.xr.xb.xm1.msky130_fd_pr__nfet_01v8[id]*1e6
let iref_vs_nom_pct = (iref_ua/10 - 1)*100
let iref_lo_ua = @m.xl.xb.xm1.msky130_fd_pr__nfet_01v8[id]*1e6
let iref_hi_ua = @m.xh.xb.xm1.msky130_fd_pr__nfet_01v8[id]*1e6
let iref_psr_pct = (iref_hi_ua - iref_lo_ua)/iref_ua*100
let ivbp_ua = i(vpp)*1e6
let idd_ua = -i(vddr)*1e6
let ioff_na = -i(vddc)*1e9
let vbn_off_mv = v(vbnc)*1e3
let vbp_off_mv = (v(vddc) - v(vbpc))*1e3
print iref_ua iref_vs_nom_pct iref_lo_ua iref_hi_ua iref_psr_pct ivbp_ua idd_ua
print ioff_na vbn_off_mv vbp_off_mv
save @m.xs.xb.xm1.msky130_fd_pr__nfet_01v8[id] @m.xa.xb.xm1.msky130_fd_pr__nfet_01v8[id]
+ @m.xbb.xb.xm1.msky130_fd_pr__nfet_01v8[id] @m.xr.xb.xm1.msky130_fd_pr__nfet_01v8[id] enx vdda vddb
tran 0.5n 4u
let is = @m.xs.xb.xm1.msky130_fd_pr__nfet_01v8[id]
let ia = @m.xa.xb.xm1.msky130_fd_pr__nfet_01v8[id]
let ib = @m.xbb.xb.xm1.msky130_fd_pr__nfet_01v8[id]
let ir = @m.xr.xb.xm1.msky130_fd_pr__nfet_01v8[id]
meas tran is0 find is at=0.99u
meas tran ismax max is from=1u to=3u
meas tran ismin min is from=1u to=3u
meas tran is2 find is at=3u
let istep_pk_pct = max(ismax - is0, is0 - ismin)/is0*100
let istep_pct = (is2 - is0)/is0*100
let ea = abs(ia/ir - 1)
let eb = abs(ib/ir - 1)
meas tran tah when ia=5e-6 rise=1
meas tran tas when ea=0.01 cross=last
let t_ramp_half_us = tah*1e6
let t_ramp_settle_us = tas*1e6
let vhalf = v(vddb)[0]/2
meas tran ten when v(enx)=vhalf rise=1
meas tran tbh when ib=5e-6 rise=1
meas tran tbs when eb=0.01 cross=last
let t_en_half_ns = (tbh - ten)*1e9
let t_en_settle_ns = (tbs - ten)*1e9
print istep_pk_pct istep_pct t_ramp_half_us t_ramp_settle_us t_en_half_ns t_en_settle_ns
rusage totcputime
.endc
.end
