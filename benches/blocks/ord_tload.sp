ord_tload block deck: the dummy mux input on a tap, against ord_tmux5's real input on the same tap
* Bench blk_ord_tload: `signoff sim signoff/ordith.toml blk_ord_tload --corner tt` (ss, ff likewise).
* Three chains from one 60 ps edge, each through its own kit clkbuf_1 and ord_ibuf: T0 -> ord_dcell -> TA ->
* ord_dcell -> TB -> ord_dcell (band 00, VC = 0.9 V through a real ord_vcvt). TA carries 3.4 fF of wire (the
* line's 1.7 fF and the 20 um to ord_ahd) and, in chain m, ord_tmux5's T7 input (a whole ord_tmux5 with SEL0 high,
* T6 selected, its other taps at VSS: T7 is a tap that the mux does not pass, as T2 .. T5 are in the line), in
* chain d an ord_tload, in chain n nothing. TB carries an ord_tload and the same wire in every chain.
* Printed, rising and falling (first edges, 50% crossings): dly_mux_rise_ps, dly_tload_rise_ps, dly_none_rise_ps
* (T0 to TB: the stage that drives TA and the next one, whose input edge TA is), tload_minus_mux_rise_ps, and
* the same for fall; park_lo_na and park_hi_na: the current of an ord_tload on a supply of its own with IN held
* at VSS (as the parked line leaves its taps) and at VDD, mean over the run.
vdd vdd 0 {vdd}
vlo vddlo 0 {vdd}
vhi vddhi 0 {vdd}
vin a 0 pulse(0 {vdd} 200p 60p 60p 1.2n 2.5n)
vc vc 0 0.9
vsel sel 0 {vdd}
* VBN for the converter's keep-alive floor, from an ord_bias as in the IP
xbias vdd vbn vbp vdd 0 ord_bias
xv vc vdd vbn vn vp vdd 0 ord_vcvt
* chain m: ord_tmux5's T7 input on TA
xrm a 0 0 vdd vdd refm sky130_fd_sc_hd__clkbuf_1
xim refm vdd t0m vdd 0 ord_ibuf
xam t0m tam vn vp 0 0 vdd 0 vdd 0 ord_dcell
xbm tam tbm vn vp 0 0 vdd 0 vdd 0 ord_dcell
xcm tbm tcm vn vp 0 0 vdd 0 vdd 0 ord_dcell
cwam tam 0 3.4f
cwbm tbm 0 3.4f
xlbm tbm vdd 0 ord_tload
xtm 0 tam 0 0 0 sel 0 0 0 0 tmo vdd 0 ord_tmux5
* chain d: ord_tload on TA
xrd a 0 0 vdd vdd refd sky130_fd_sc_hd__clkbuf_1
xid refd vdd t0d vdd 0 ord_ibuf
xad t0d tad vn vp 0 0 vdd 0 vdd 0 ord_dcell
xbd tad tbd vn vp 0 0 vdd 0 vdd 0 ord_dcell
xcd tbd tcd vn vp 0 0 vdd 0 vdd 0 ord_dcell
cwad tad 0 3.4f
cwbd tbd 0 3.4f
xlbd tbd vdd 0 ord_tload
xlad tad vdd 0 ord_tload
* chain n: no mux input on TA
xrn a 0 0 vdd vdd refn sky130_fd_sc_hd__clkbuf_1
xin refn vdd t0n vdd 0 ord_ibuf
xan t0n tan vn vp 0 0 vdd 0 vdd 0 ord_dcell
xbn tan tbn vn vp 0 0 vdd 0 vdd 0 ord_dcell
xcn tbn tcn vn vp 0 0 vdd 0 vdd 0 ord_dcell
cwan tan 0 3.4f
cwbn tbn 0 3.4f
xlbn tbn vdd 0 ord_tload
* parked copies, each on its own supply
xplo 0 vddlo 0 ord_tload
xphi vddhi vddhi 0 ord_tload
.options klu
.control
set num_threads=1
tran 2p 4n
let hv = v(vdd)[0]/2
meas tran mr trig v(t0m) val=$&hv rise=1 targ v(tbm) val=$&hv rise=1
meas tran dr trig v(t0d) val=$&hv rise=1 targ v(tbd) val=$&hv rise=1
meas tran nr trig v(t0n) val=$&hv rise=1 targ v(tbn) val=$&hv rise=1
meas tran mf trig v(t0m) val=$&hv fall=1 targ v(tbm) val=$&hv fall=1
meas tran df trig v(t0d) val=$&hv fall=1 targ v(tbd) val=$&hv fall=1
meas tran nf trig v(t0n) val=$&hv fall=1 targ v(tbn) val=$&hv fall=1
meas tran ilo avg i(vlo) from=0.5n to=4n
meas tran ihi avg i(vhi) from=0.5n to=4n
let dly_mux_rise_ps = mr*1e12
let dly_tload_rise_ps = dr*1e12
let dly_none_rise_ps = nr*1e12
let tload_minus_mux_rise_ps = (dr-mr)*1e12
let dly_mux_fall_ps = mf*1e12
let dly_tload_fall_ps = df*1e12
let dly_none_fall_ps = nf*1e12
let tload_minus_mux_fall_ps = (df-mf)*1e12
let park_lo_na = -ilo*1e9
let park_hi_na = -ihi*1e9
echo dly_mux_rise_ps = $&dly_mux_rise_ps
echo dly_tload_rise_ps = $&dly_tload_rise_ps
echo dly_none_rise_ps = $&dly_none_rise_ps
echo tload_minus_mux_rise_ps = $&tload_minus_mux_rise_ps
echo dly_mux_fall_ps = $&dly_mux_fall_ps
echo dly_tload_fall_ps = $&dly_tload_fall_ps
echo dly_none_fall_ps = $&dly_none_fall_ps
echo tload_minus_mux_fall_ps = $&tload_minus_mux_fall_ps
echo park_lo_na = $&park_lo_na
echo park_hi_na = $&park_hi_na
rusage all
* end the run here: in batch mode ngspice would otherwise run the last analysis once more
quit
.endc
.end
