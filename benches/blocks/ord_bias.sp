ord_bias block deck: gate voltages, reference and pump currents, start-up from power-up and from EN, standby
* Each case loads the bias with its real next stage, an ord_cp whose OUT (VC) is held at 0.9 V by a
* source through an ammeter, DN held on (UP off) by kit clkinv_1 drivers so that the printed pump
* current is the down current Icp. EN comes from a kit clkinv_1, as from the logic.
vdd vdd 0 {vdd}
vss vss 0 0
vlo lo 0 0
vhi hi 0 {vdd}

* ---- Case A: steady supply, EN low until 20 ns, then rising (80 ps edge through the inverter) ----
ven enin 0 pulse({vdd} 0 20n 80p 80p 1 2)
xen enin vss vss vdd vdd ena sky130_fd_sc_hd__clkinv_1
xba ena vbna vbnca vbpa vbpca vdda vss ord_bias
vdda vdda 0 {vdd}
xda1 hi vss vss vdd vdd upa sky130_fd_sc_hd__clkinv_1
xda2 lo vss vss vdd vdd upba sky130_fd_sc_hd__clkinv_1
xda3 lo vss vss vdd vdd dna sky130_fd_sc_hd__clkinv_1
xda4 hi vss vss vdd vdd dnba sky130_fd_sc_hd__clkinv_1
xca upa upba dna dnba oa ena vbna vbnca vbpa vbpca vdd vss ord_cp
vma vmid oa 0
vmid vmid 0 0.9

* ---- Case B: power-up, the supply ramps 0 to vdd in 100 ns from 10 ns, EN follows the supply ----
vddb vddb 0 pwl(0 0 10n 0 110n {vdd})
xenb lob vss vss vddb vddb enb sky130_fd_sc_hd__clkinv_1
vlob lob 0 0
xbb enb vbnb vbncb vbpb vbpcb vddb vss ord_bias
xdb1 vddb vss vss vddb vddb upb sky130_fd_sc_hd__clkinv_1
xdb2 lob vss vss vddb vddb upbb sky130_fd_sc_hd__clkinv_1
xdb3 lob vss vss vddb vddb dnb sky130_fd_sc_hd__clkinv_1
xdb4 vddb vss vss vddb vddb dnbb sky130_fd_sc_hd__clkinv_1
xcb upb upbb dnb dnbb ob enb vbnb vbncb vbpb vbpcb vddb vss ord_cp
vmb vmid ob 0

* ---- Case C: standby, EN low; the bias and its pump on their own supply ----
xenc hi vss vss vdd vdd enc sky130_fd_sc_hd__clkinv_1
xbc enc vbnc_s vbncc_s vbpc_s vbpcc_s vddc vss ord_bias
vddc vddc 0 {vdd}
xcc upa upba dna dnba oc enc vbnc_s vbncc_s vbpc_s vbpcc_s vddc vss ord_cp
vmc vmid oc 0

* ---- Case D: steady supply and EN high, for the operating point ----
xend lo vss vss vdd vdd end sky130_fd_sc_hd__clkinv_1
xbd end vbnd vbncd vbpd vbpcd vddd vss ord_bias
vddd vddd 0 {vdd}
xcd upa upba dna dnba od end vbnd vbncd vbpd vbpcd vdd vss ord_cp
vmd vmid od 0

.control
set num_threads=1
op
let idd_standby_na = -i(vddc)*1e9
let vbn_off = v(vbnc_s)
let vbnc_off = v(vbncc_s)
let vbp_off = v(vbpc_s)
let vbpc_off = v(vbpcc_s)
print idd_standby_na vbn_off vbnc_off vbp_off vbpc_off
let vbn = v(vbnd)
let vbnc = v(vbncd)
let vbp = v(vbpd)
let vbpc = v(vbpcd)
let ibias_ua = -i(vddd)*1e6
let icp_ua = i(vmd)*1e6
* reference: the current of the beta multiplier's diode branch (MN1)
let iref_ua = @m.xbd.xmn1.msky130_fd_pr__nfet_01v8[id]*1e6
let vsd_p_src = v(vddd) - v(xbd.xpr1)
let vds_n_src = v(xbd.xnr1)
print vbn vbnc vbp vbpc ibias_ua icp_ua iref_ua vds_n_src vsd_p_src
* start-up thresholds: within 1% of the final gate voltages (VBP's 1% of its drop from the supply)
let vn99 = 0.99*vbn
let vp99 = v(vdd) - 0.99*(v(vdd) - vbp)
set vn99 = "$&vn99"
set vp99 = "$&vp99"
tran 50p 400n 0 1n
* start-up: time from EN's rise (case A) or from the end of the supply ramp (case B) until VBN and VBP
* are within 1% of their final values
meas tran t_en when v(ena)=0.9 rise=1
meas tran t_vbn_a when v(vbna)=$vn99 rise=1
meas tran t_vbp_a when v(vbpa)=$vp99 fall=1
meas tran t_vbn_b when v(vbnb)=$vn99 rise=1
meas tran t_vbp_b when v(vbpb)=$vp99 fall=1
let t_start_en_ns = (max(t_vbn_a, t_vbp_a) - t_en)*1e9
let t_start_pwr_ns = (max(t_vbn_b, t_vbp_b) - 110e-9)*1e9
print t_start_en_ns t_start_pwr_ns
.endc
.end
