ord_ibuf block deck: the line's input stage from the REF pin to T0, with T0's real loads, and its EN gate
* REF comes as a 60 ps edge through a kit clock buffer (the pin's driver in the benches). T0 is loaded as in
* ord_line: the first ord_dcell (band 00, VC = 0.9 V through a real ord_vcvt), ord_dmux2's T0 input, and ord_dsm's
* clock input (the same devices as the input of a sky130_fd_sc_hd__clkbuf_1, which stands for it here), 1.7 fF
* of wire inside the line (20 um of met1 at 0.085 fF/um) and ord_core's 3.4 fF route to ord_dsm (40 um).
* EN high on the DUT. A second copy (xoff) on a supply of its own (vddo) has EN low, the same input and the same
* loads: in standby its OUT must stay at VSS while REF keeps running, and it must draw leakage only.
* Printed: tpd_rise_ps, tpd_fall_ps (REF 50% to T0 50%, first edges), slew_rise_ps, slew_fall_ps (T0, 10-90%),
* off_out_max_mv (the EN-low copy's highest OUT over the run) and off_ua (its mean supply current over two
* cycles of REF, 0.7 to 5.7 ns).
* Figures seen (signoff sim, schematic netlists, ss, 2026-12-19, ord_dcell then at twelve starving units, its
* input gates the same; tt and ff not rerun): tpd_rise_ps 126.4,
* tpd_fall_ps 122.8, slew_rise_ps 101.5, slew_fall_ps 74.3, off_out_max_mv 2.69, off_ua 0.170.
vdd vdd 0 {vdd}
vddo vddo 0 {vdd}
vin a 0 pulse(0 {vdd} 200p 60p 60p 1.2n 2.5n)
xdrv a 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4
xdut ref vdd t0 vdd 0 ord_ibuf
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
* EN-low copy, same input and loads
xoff ref 0 t0o vddo 0 ord_ibuf
xs1o t0o t1o vn vp 0 0 vdd 0 vdd 0 ord_dcell
xmo t0o t1o 0 ro vdd 0 ord_dmux2
xcko t0o 0 0 vdd vdd ckio sky130_fd_sc_hd__clkbuf_1
cw_t0o t0o 0 5.1f
.options klu
.control
set num_threads=1
tran 2p 6n
let hv = v(vdd)[0]/2
let lo = 0.1*v(vdd)[0]
let hi = 0.9*v(vdd)[0]
meas tran tr trig v(ref) val=$&hv rise=1 targ v(t0) val=$&hv rise=1
meas tran tf trig v(ref) val=$&hv fall=1 targ v(t0) val=$&hv fall=1
meas tran sr trig v(t0) val=$&lo rise=1 targ v(t0) val=$&hi rise=1
meas tran sf trig v(t0) val=$&hi fall=1 targ v(t0) val=$&lo fall=1
meas tran vom max v(t0o) from=0.1n to=6n
meas tran ioff avg i(vddo) from=0.7n to=5.7n
let tpd_rise_ps = tr*1e12
let tpd_fall_ps = tf*1e12
let slew_rise_ps = sr*1e12
let slew_fall_ps = sf*1e12
let off_out_max_mv = vom*1e3
let off_ua = -ioff*1e6
echo tpd_rise_ps = $&tpd_rise_ps
echo tpd_fall_ps = $&tpd_fall_ps
echo slew_rise_ps = $&slew_rise_ps
echo slew_fall_ps = $&slew_fall_ps
echo off_out_max_mv = $&off_out_max_mv
echo off_ua = $&off_ua
rusage all
* end the run here: in batch mode ngspice would otherwise run the last analysis once more
quit
.endc
.end
