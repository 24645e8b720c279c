ord_ibuf block deck: the line's input stage from the REF pin to T0, with T0's real loads, and its EN gate
* REF comes as a 60 ps edge through a kit sky130_fd_sc_hd__clkbuf_4 (REF's driver in the loop bench). The REF net
* carries what ord_core's REF pin carries: three ord_ibuf inputs, the DUT (the line's copy, XIB) and two copies
* standing for ord_core's REFB (its output loaded by a kit clkbuf_1, for ord_bbpd's clock pin, and 3.2 fF of wire)
* and REFA (two kit clkbuf_1 inputs, for ord_ahd's and ord_div4's clock pins, and 9.6 fF). T0 is loaded as in
* ord_line: the first ord_dcell (band 00, VC = 0.9 V through a real ord_vcvt), ord_dmux2's T0 input, and ord_dsm's
* clock input (the same devices as the input of a sky130_fd_sc_hd__clkbuf_1, which stands for it here), 1.7 fF
* of wire inside the line (20 um of met1 at 0.085 fF/um) and ord_core's 3.4 fF route to ord_dsm (40 um).
* Before 2026-12-20 the deck's REF net carried the DUT and the EN-low copy only.
* EN high on the DUT. A second copy (xoff) on a supply of its own (vddo), from its own clkbuf_4, has EN low, the
* same input and the same loads: in standby its OUT must stay at VSS while REF keeps running, and it must draw
* leakage only.
* Printed: tpd_rise_ps, tpd_fall_ps (REF 50% to T0 50%, first edges), slew_rise_ps, slew_fall_ps (T0, 10-90%),
* ref_rise_ps (REF's own edge, 10-90%, with the three inputs on it), off_out_max_mv (the EN-low copy's highest OUT
* over the run), off_first_ua (its mean supply current over REF's first two cycles, 0.7 to 5.7 ns, while the node
* between MN1 and MNE charges from VSS, where the operating point leaves it) and off_ua (the same over four cycles
* from 30.7 ns, once that node has settled: the standby current with REF running). Before 2026-12-20 the deck
* printed the first of these as off_ua.
vdd vdd 0 {vdd}
vddo vddo 0 {vdd}
vin a 0 pulse(0 {vdd} 200p 60p 60p 1.2n 2.5n)
xdrv a 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4
xdut ref vdd t0 vdd 0 ord_ibuf
* ord_core's REFB and REFA copies on the same REF net
xrb ref vdd refb vdd 0 ord_ibuf
xckb refb 0 0 vdd vdd refbo sky130_fd_sc_hd__clkbuf_1
cw_refb refb 0 3.2f
xra ref vdd refa vdd 0 ord_ibuf
xcka1 refa 0 0 vdd vdd refao1 sky130_fd_sc_hd__clkbuf_1
xcka2 refa 0 0 vdd vdd refao2 sky130_fd_sc_hd__clkbuf_1
cw_refa refa 0 9.6f
vc vc 0 0.9
* VBN for the converters' keep-alive floor and the pumps' follower tails, from an ord_bias as in the IP
xbias_vbn_on vdd vbn_on vbp_on vdd 0 ord_bias
xv vc vdd vbn_on vn vp vdd 0 ord_vcvt
xs1 t0 t1 vn vp 0 0 vdd 0 vdd 0 ord_dcell
xs2 t1 t2 vn vp 0 0 vdd 0 vdd 0 ord_dcell
xm t0 t1 0 r vdd 0 ord_dmux2
xck t0 0 0 vdd vdd cki sky130_fd_sc_hd__clkbuf_1
cw_t0 t0 0 1.7f
cw_t0d t0 0 3.4f
* EN-low copy, the same input from its own driver, the same loads
xdrvo a 0 0 vdd vdd refo sky130_fd_sc_hd__clkbuf_4
xoff refo 0 t0o vddo 0 ord_ibuf
xs1o t0o t1o vn vp 0 0 vdd 0 vdd 0 ord_dcell
xmo t0o t1o 0 ro vdd 0 ord_dmux2
xcko t0o 0 0 vdd vdd ckio sky130_fd_sc_hd__clkbuf_1
cw_t0o t0o 0 5.1f
.options klu
.control
set num_threads=1
tran 2p 40.7n
let hv = v(vdd)[0]/2
let lo = 0.1*v(vdd)[0]
let hi = 0.9*v(vdd)[0]
meas tran tr trig v(ref) val=$&hv rise=1 targ v(t0) val=$&hv rise=1
meas tran tf trig v(ref) val=$&hv fall=1 targ v(t0) val=$&hv fall=1
meas tran sr trig v(t0) val=$&lo rise=1 targ v(t0) val=$&hi rise=1
meas tran sf trig v(t0) val=$&hi fall=1 targ v(t0) val=$&lo fall=1
meas tran rr trig v(ref) val=$&lo rise=1 targ v(ref) val=$&hi rise=1
meas tran vom max v(t0o) from=0.1n to=40.7n
meas tran ioff1 avg i(vddo) from=0.7n to=5.7n
meas tran ioff avg i(vddo) from=30.7n to=40.7n
let tpd_rise_ps = tr*1e12
let tpd_fall_ps = tf*1e12
let slew_rise_ps = sr*1e12
let slew_fall_ps = sf*1e12
let ref_rise_ps = rr*1e12
let off_out_max_mv = vom*1e3
let off_first_ua = -ioff1*1e6
let off_ua = -ioff*1e6
echo tpd_rise_ps = $&tpd_rise_ps
echo tpd_fall_ps = $&tpd_fall_ps
echo slew_rise_ps = $&slew_rise_ps
echo slew_fall_ps = $&slew_fall_ps
echo ref_rise_ps = $&ref_rise_ps
echo off_out_max_mv = $&off_out_max_mv
echo off_first_ua = $&off_first_ua
echo off_ua = $&off_ua
rusage all
* end the run here: in batch mode ngspice would otherwise run the last analysis once more
quit
.endc
.end
