ord_ibuf block deck: the line's input stage from the REF pin to T0, with T0's real loads
* REF comes as a 60 ps edge through a kit clock buffer (the pin's driver in the benches). T0 is loaded as in
* ord_line: the first ord_dcell (band 00, VC = 0.9 V through a real ord_vcvt), ord_dmux2's T0 input, and ord_dsm's
* clock input (the same devices as the input of a sky130_fd_sc_hd__clkbuf_1, which stands for it here), and 1.7 fF
* of wire (20 um of met1 at 0.085 fF/um).
vdd vdd 0 {vdd}
vin a 0 pulse(0 {vdd} 200p 60p 60p 1.2n 2.5n)
xdrv a 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4
xdut ref t0 vdd 0 ord_ibuf
vc vc 0 0.9
xv vc vdd vn vp vdd 0 ord_vcvt
xs1 t0 t1 vn vp 0 0 vdd 0 vdd 0 ord_dcell
xs2 t1 t2 vn vp 0 0 vdd 0 vdd 0 ord_dcell
xm t0 t1 0 r vdd 0 ord_dmux2
xck t0 0 0 vdd vdd cki sky130_fd_sc_hd__clkbuf_1
cw_t0 t0 0 1.7f
.options klu
.tran 2p 3.2n
.meas tran tr trig v(ref) val={vdd/2} rise=1 targ v(t0) val={vdd/2} rise=1
.meas tran tf trig v(ref) val={vdd/2} fall=1 targ v(t0) val={vdd/2} fall=1
.meas tran sr trig v(t0) val={0.1*vdd} rise=1 targ v(t0) val={0.9*vdd} rise=1
.meas tran sf trig v(t0) val={0.9*vdd} fall=1 targ v(t0) val={0.1*vdd} fall=1
.meas tran tpd_rise_ps param='tr*1e12'
.meas tran tpd_fall_ps param='tf*1e12'
.meas tran slew_rise_ps param='sr*1e12'
.meas tran slew_fall_ps param='sf*1e12'
.end
