ord_obuf block deck: the tree driver at 400 MHz, loaded by the replica tree's input wire and first buffer
* Bench blk_ord_obuf: `signoff sim signoff/ordith.toml blk_ord_obuf --corner tt` (ss, ff likewise).
*
* Stimulus: a copy of ord_tmux5's path from a tap to its OUT, in transistors of the mux's own sizes, so that IN
* (TM) has the edge and the source impedance that ord_tmux5's output inverter gives it. A 400 MHz pulse with 80 ps
* edges drives a kit sky130_fd_sc_hd__clkinv_1 into 20 fF (CW_TAP: a slow tap-like edge), then the mux's input
* inverter (0.65/1.3) onto X (1.3 fF of wire), two transmission gates in series, both on (0.5/0.84 each, as the
* mux's tree), onto M (0.7 fF of wire), and the mux's output inverter MK (1.3/2.6) onto IN. (The copy leaves out
* the window gates that X also drives in ord_tmux5; they shape X's edge, which reaches IN through two more stages.)
* Before 2026-12-20 the deck drove IN from the kit inverter and CW_TAP alone, a source weaker than the mux's.
* Load at OUT: the replica tree fixture (benches/fixtures/tree.spice) on its own supply VDDT, whose first part
* is the IP's output route, 200 um of met2 from the TREE pin to the root buffer (one pi segment, 20 fF, 40 ohm,
* 20 fF: a 0.6 um wide route, 200/0.6 squares at 0.125 ohm/sq), then the root buffer, a clkbuf_16 (7.4 fF
* input): about 47 fF in all. The route is the fixture's, so this deck adds none (it is counted once).
* Standby: a second copy (xoff) on a supply of its own (vddo) has EN low and IN parked low through the mux
* path's two inverters from a static input, as the line leaves TM in standby (every tap low, so ord_tmux5's OUT
* is low): its OUT must stay at VSS and it must draw leakage only.
* Figures: delay_rise_ps, delay_fall_ps (IN 50% to OUT 50%, third cycle), their difference, m_rise_ps and
* m_fall_ps (M 50% to OUT 50%: the mux's output inverter and this cell, so that IN's load on the mux counts),
* out_rise_ps and out_fall_ps (10% to 90% at OUT), in_rise_ps (IN's edge), root_in_rise_ps (the edge at the root
* buffer's input, past the wire), idd_ua (mean DUT current from VDD over four cycles), off_out_max_mv (the EN-low
* copy's highest OUT voltage) and off_na (its mean supply current over the same four cycles).

.include benches/fixtures/tree.spice

.param per = 2.5n
vdd vdd 0 {vdd}
vddt vddt 0 {vdd}
vss vss 0 0
* the DUT's own supply, to read its current
vdut vdut 0 {vdd}
vddo vddo 0 {vdd}

vin a 0 pulse({vdd} 0 100p 80p 80p {per/2-80p} {per})
xsrc a vss vss vdd vdd tap sky130_fd_sc_hd__clkinv_1
CW_TAP tap vss 20f
* ord_tmux5's path: input inverter, X, two transmission gates (on), M, output inverter MK -> IN
xni x tap vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.4462 nrs=0.4462 sa=0 sb=0 sd=0 mult=1 m=1
xpi x tap vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.2231 nrs=0.2231 sa=0 sb=0 sd=0 mult=1 m=1
cw_x x vss 1.3f
xnt1 x vdd ga vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
xpt1 x vss ga vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1
xnt2 ga vdd m vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
xpt2 ga vss m vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1
cw_m m vss 0.7f
xnk in m vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.2231 nrs=0.2231 sa=0 sb=0 sd=0 mult=1 m=1
xpk in m vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.6 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0.1115 nrs=0.1115 sa=0 sb=0 sd=0 mult=1 m=1
ven en 0 {vdd}

xdut in en out vdut vss ord_obuf
xtree out fb vddt vss ord_tree

* EN-low copy: IN parked low through the same path from a static input, the same load
xsrc2 vdd vss vss vdd vdd tap2 sky130_fd_sc_hd__clkinv_1
CW_TAP2 tap2 vss 20f
xni2 x2 tap2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.4462 nrs=0.4462 sa=0 sb=0 sd=0 mult=1 m=1
xpi2 x2 tap2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.2231 nrs=0.2231 sa=0 sb=0 sd=0 mult=1 m=1
xnk2 in2 x2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.2231 nrs=0.2231 sa=0 sb=0 sd=0 mult=1 m=1
xpk2 in2 x2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.6 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0.1115 nrs=0.1115 sa=0 sb=0 sd=0 mult=1 m=1
venoff enoff 0 0
xoff in2 enoff out2 vddo vss ord_obuf
xtree2 out2 fb2 vddt vss ord_tree

.tran 4p {6*per}

.meas tran tdr trig v(in) val={vdd/2} rise=3 targ v(out) val={vdd/2} rise=3
.meas tran tdf trig v(in) val={vdd/2} fall=3 targ v(out) val={vdd/2} fall=3
.meas tran tmr trig v(m) val={vdd/2} fall=3 targ v(out) val={vdd/2} rise=3
.meas tran tmf trig v(m) val={vdd/2} rise=3 targ v(out) val={vdd/2} fall=3
.meas tran trr trig v(out) val={0.1*vdd} rise=3 targ v(out) val={0.9*vdd} rise=3
.meas tran tff trig v(out) val={0.9*vdd} fall=3 targ v(out) val={0.1*vdd} fall=3
.meas tran tir trig v(in) val={0.1*vdd} rise=3 targ v(in) val={0.9*vdd} rise=3
.meas tran tw1 trig v(xtree.n0) val={0.1*vdd} rise=3 targ v(xtree.n0) val={0.9*vdd} rise=3
.meas tran iavg avg i(vdut) from={2*per} to={6*per}
.meas tran ioff avg i(vddo) from={2*per} to={6*per}
.meas tran vofmax max v(out2) from={per} to={6*per}
.meas tran delay_rise_ps param='tdr*1e12'
.meas tran delay_fall_ps param='tdf*1e12'
.meas tran rise_minus_fall_ps param='(tdr-tdf)*1e12'
.meas tran m_rise_ps param='tmr*1e12'
.meas tran m_fall_ps param='tmf*1e12'
.meas tran out_rise_ps param='trr*1e12'
.meas tran out_fall_ps param='tff*1e12'
.meas tran in_rise_ps param='tir*1e12'
.meas tran root_in_rise_ps param='tw1*1e12'
.meas tran idd_ua param='-iavg*1e6'
.meas tran off_out_max_mv param='vofmax*1e3'
.meas tran off_na param='-ioff*1e9'
.end
