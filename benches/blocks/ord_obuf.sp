ord_obuf block deck: the tree driver at 400 MHz, loaded by the replica tree's input wire and first buffer
* Bench blk_ord_obuf: `signoff sim signoff/ordith.toml blk_ord_obuf --corner tt` (ss, ff likewise).
*
* Stimulus (tap-like source): a 400 MHz pulse with 80 ps edges drives a kit sky130_fd_sc_hd__clkinv_1, which
* drives CW_TAP = 20 fF (a tap's wire and the junctions of the ord_tmux5 transmission-gate tree) and the DUT's IN.
* That gives IN a rising edge of about 230 to 260 ps (10-90%, tt), a slow mux output. The kit inverter is a
* stand-in, weaker than ord_tmux5's own output inverter (1.3/2.6 um): on the mux's faster edge in the line the
* buffer's rising delay is about 11 ps (tt) and 13 ps (ss) longer than its falling one, against -1.3 and +4.3 ps
* here (a trial on the blk_ord_tmux5 deck with measures added, 2026-12-19). The stimulus is kept so that the
* recorded figures stay comparable.
* Load at OUT: the replica tree fixture (benches/fixtures/tree.spice) on its own supply VDDT, whose first part
* is the IP's output route, 200 um of met2 from the TREE pin to the root buffer (one pi segment, 20 fF, 40 ohm,
* 20 fF: a 0.6 um wide route, 200/0.6 squares at 0.125 ohm/sq), then the root buffer, a clkbuf_16 (7.4 fF
* input): about 47 fF in all. The route is the fixture's, so this deck adds none (it is counted once).
* A second copy (xoff) has EN low: its OUT must stay at VSS while IN toggles.
* Figures: delay_rise_ps, delay_fall_ps (IN 50% to OUT 50%, third cycle), their difference, out_rise_ps and
* out_fall_ps (10% to 90% at OUT), in_rise_ps (IN's edge), root_in_rise_ps (the edge at the root buffer's
* input, past the wire), idd_ua (mean DUT current from VDD over four cycles), off_out_max_mv (the EN-low copy's
* highest OUT voltage).

.include benches/fixtures/tree.spice

.param per = 2.5n
vdd vdd 0 {vdd}
vddt vddt 0 {vdd}
vss vss 0 0
* the DUT's own supply, to read its current
vdut vdut 0 {vdd}

vin a 0 pulse({vdd} 0 100p 80p 80p {per/2-80p} {per})
xsrc a vss vss vdd vdd in sky130_fd_sc_hd__clkinv_1
CW_TAP in vss 20f
ven en 0 {vdd}

xdut in en out vdut vss ord_obuf
xtree out fb vddt vss ord_tree

* EN low copy, same source and load
xsrc2 a vss vss vdd vdd in2 sky130_fd_sc_hd__clkinv_1
CW_TAP2 in2 vss 20f
venoff enoff 0 0
xoff in2 enoff out2 vdd vss ord_obuf
xtree2 out2 fb2 vddt vss ord_tree

.tran 4p {6*per}

.meas tran tdr trig v(in) val={vdd/2} rise=3 targ v(out) val={vdd/2} rise=3
.meas tran tdf trig v(in) val={vdd/2} fall=3 targ v(out) val={vdd/2} fall=3
.meas tran trr trig v(out) val={0.1*vdd} rise=3 targ v(out) val={0.9*vdd} rise=3
.meas tran tff trig v(out) val={0.9*vdd} fall=3 targ v(out) val={0.1*vdd} fall=3
.meas tran tir trig v(in) val={0.1*vdd} rise=3 targ v(in) val={0.9*vdd} rise=3
.meas tran tw1 trig v(xtree.n0) val={0.1*vdd} rise=3 targ v(xtree.n0) val={0.9*vdd} rise=3
.meas tran iavg avg i(vdut) from={2*per} to={6*per}
.meas tran vofmax max v(out2) from={per} to={6*per}
.meas tran delay_rise_ps param='tdr*1e12'
.meas tran delay_fall_ps param='tdf*1e12'
.meas tran rise_minus_fall_ps param='(tdr-tdf)*1e12'
.meas tran out_rise_ps param='trr*1e12'
.meas tran out_fall_ps param='tff*1e12'
.meas tran in_rise_ps param='tir*1e12'
.meas tran root_in_rise_ps param='tw1*1e12'
.meas tran idd_ua param='-iavg*1e6'
.meas tran off_out_max_mv param='vofmax*1e3'
.end
