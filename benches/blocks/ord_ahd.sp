ord_ahd block deck: the anti-harmonic detector on lines spanning under one, about 1.75 and about 2.2 reference periods, 400 MHz
* Bench blk_ord_ahd: `signoff sim signoff/ordith.toml blk_ord_ahd --corner tt` (ss, ff likewise).
*
* Stimulus: a 400 MHz pulse with 80 ps edges through a kit sky130_fd_sc_hd__clkbuf_2 is REF. Three copies of a
* line and a DUT run side by side. In each, one ord_ibuf copy turns REF into the line's input T0 and another
* into the DUT's CK (the reference as the IP sees it). ord_dcell is not a netlist yet, so each line is ten
* stages of kit delay cells, one stage between taps:
*   copy a (a lock on one period: T0 to T10 about 0.7 T, as on tap 10 with 0.3 T after the tap): each stage
*   one sky130_fd_sc_hd__clkdlybuf4s25_1;
*   copy c (about 1.75 T at tt, 1.4 T at ff, 2.3 T at ss): each stage a sky130_fd_sc_hd__clkdlybuf4s50_1 and a
*   sky130_fd_sc_hd__dlymetal6s2s_1;
*   copy b (a lock on two periods, about 2.2 T at tt): each stage a sky130_fd_sc_hd__clkdlybuf4s50_1 and a
*   sky130_fd_sc_hd__clkdlybuf4s25_1.
* The kit cells' delays move with the corner (about x0.78 at ff and x1.33 at ss against tt); the spans were
* chosen so that each copy stays on its side of the detector's bound (about 1.25 T) at all three corners.
* The DUT takes T2, T4, T6, T8, T10; the odd taps carry the next stage only.
* RST_B (through a kit sky130_fd_sc_hd__buf_1): low until 3 ns, high until 14.6 ns, low after.
* Load at HARM: the D pin of a kit sky130_fd_sc_hd__dfxtp_1 (the logic's input register), its clock held low.
* Figures per copy (_a, _c, _b): span_periods ((T10 - T0) at 50% rising, in reference periods), word (the
* samples W1..W4 of T2..T8 as the digits of a decimal number, read at 14 ns), harm (HARM / VDD at 14 ns),
* harm_min and harm_max (HARM / VDD from 9 ns to 14.5 ns: steady), harm_reset (HARM / VDD at 16.4 ns, RST_B
* low again), idd_ua (the DUT's mean supply current from 8 ns to 13 ns, two periods).
* Expected: harm_a = 0, harm_c = 1, harm_b = 1 at every corner.

vdd vdd 0 {vdd}
vss vss 0 0
vin a 0 pulse(0 {vdd} 0.3n 80p 80p 1.17n 2.5n)
xref a vss vss vdd vdd ref sky130_fd_sc_hd__clkbuf_2
vrb rb 0 pwl(0 0 3n 0 3.08n {vdd} 14.6n {vdd} 14.68n 0)
xrb rb vss vss vdd vdd rst_b sky130_fd_sc_hd__buf_1

* ---- copy a ----
vduta vduta 0 {vdd}
xia ref t0a vdd vss ord_ibuf
xca ref cka vdd vss ord_ibuf
xda1_0 t0a vss vss vdd vdd t1a sky130_fd_sc_hd__clkdlybuf4s25_1
xda2_0 t1a vss vss vdd vdd t2a sky130_fd_sc_hd__clkdlybuf4s25_1
xda3_0 t2a vss vss vdd vdd t3a sky130_fd_sc_hd__clkdlybuf4s25_1
xda4_0 t3a vss vss vdd vdd t4a sky130_fd_sc_hd__clkdlybuf4s25_1
xda5_0 t4a vss vss vdd vdd t5a sky130_fd_sc_hd__clkdlybuf4s25_1
xda6_0 t5a vss vss vdd vdd t6a sky130_fd_sc_hd__clkdlybuf4s25_1
xda7_0 t6a vss vss vdd vdd t7a sky130_fd_sc_hd__clkdlybuf4s25_1
xda8_0 t7a vss vss vdd vdd t8a sky130_fd_sc_hd__clkdlybuf4s25_1
xda9_0 t8a vss vss vdd vdd t9a sky130_fd_sc_hd__clkdlybuf4s25_1
xda10_0 t9a vss vss vdd vdd t10a sky130_fd_sc_hd__clkdlybuf4s25_1
xduta cka rst_b t2a t4a t6a t8a t10a harma vduta vss ord_ahd
xla vss harma vss vss vdd vdd hla sky130_fd_sc_hd__dfxtp_1
.meas tran spa trig v(t0a) val={vdd/2} rise=2 targ v(t10a) val={vdd/2} rise=2
.meas tran span_periods_a param='spa/2.5e-9'
.meas tran w1a find v(xduta.w1) at=14n
.meas tran w2a find v(xduta.w2) at=14n
.meas tran w3a find v(xduta.w3) at=14n
.meas tran w4a find v(xduta.w4) at=14n
.meas tran word_a param='(1000*w1a+100*w2a+10*w3a+w4a)/vdd'
.meas tran ha find v(harma) at=14n
.meas tran harm_a param='ha/vdd'
.meas tran hmina min v(harma) from=9n to=14.5n
.meas tran hmaxa max v(harma) from=9n to=14.5n
.meas tran harm_min_a param='hmina/vdd'
.meas tran harm_max_a param='hmaxa/vdd'
.meas tran hra find v(harma) at=16.4n
.meas tran harm_reset_a param='hra/vdd'
.meas tran iaa avg i(vduta) from=8n to=13n
.meas tran idd_ua_a param='-iaa*1e6'

* ---- copy c ----
vdutc vdutc 0 {vdd}
xic ref t0c vdd vss ord_ibuf
xcc ref ckc vdd vss ord_ibuf
xdc1_0 t0c vss vss vdd vdd m1_1c sky130_fd_sc_hd__clkdlybuf4s50_1
xdc1_1 m1_1c vss vss vdd vdd t1c sky130_fd_sc_hd__dlymetal6s2s_1
xdc2_0 t1c vss vss vdd vdd m2_1c sky130_fd_sc_hd__clkdlybuf4s50_1
xdc2_1 m2_1c vss vss vdd vdd t2c sky130_fd_sc_hd__dlymetal6s2s_1
xdc3_0 t2c vss vss vdd vdd m3_1c sky130_fd_sc_hd__clkdlybuf4s50_1
xdc3_1 m3_1c vss vss vdd vdd t3c sky130_fd_sc_hd__dlymetal6s2s_1
xdc4_0 t3c vss vss vdd vdd m4_1c sky130_fd_sc_hd__clkdlybuf4s50_1
xdc4_1 m4_1c vss vss vdd vdd t4c sky130_fd_sc_hd__dlymetal6s2s_1
xdc5_0 t4c vss vss vdd vdd m5_1c sky130_fd_sc_hd__clkdlybuf4s50_1
xdc5_1 m5_1c vss vss vdd vdd t5c sky130_fd_sc_hd__dlymetal6s2s_1
xdc6_0 t5c vss vss vdd vdd m6_1c sky130_fd_sc_hd__clkdlybuf4s50_1
xdc6_1 m6_1c vss vss vdd vdd t6c sky130_fd_sc_hd__dlymetal6s2s_1
xdc7_0 t6c vss vss vdd vdd m7_1c sky130_fd_sc_hd__clkdlybuf4s50_1
xdc7_1 m7_1c vss vss vdd vdd t7c sky130_fd_sc_hd__dlymetal6s2s_1
xdc8_0 t7c vss vss vdd vdd m8_1c sky130_fd_sc_hd__clkdlybuf4s50_1
xdc8_1 m8_1c vss vss vdd vdd t8c sky130_fd_sc_hd__dlymetal6s2s_1
xdc9_0 t8c vss vss vdd vdd m9_1c sky130_fd_sc_hd__clkdlybuf4s50_1
xdc9_1 m9_1c vss vss vdd vdd t9c sky130_fd_sc_hd__dlymetal6s2s_1
xdc10_0 t9c vss vss vdd vdd m10_1c sky130_fd_sc_hd__clkdlybuf4s50_1
xdc10_1 m10_1c vss vss vdd vdd t10c sky130_fd_sc_hd__dlymetal6s2s_1
xdutc ckc rst_b t2c t4c t6c t8c t10c harmc vdutc vss ord_ahd
xlc vss harmc vss vss vdd vdd hlc sky130_fd_sc_hd__dfxtp_1
.meas tran spc trig v(t0c) val={vdd/2} rise=2 targ v(t10c) val={vdd/2} rise=2
.meas tran span_periods_c param='spc/2.5e-9'
.meas tran w1c find v(xdutc.w1) at=14n
.meas tran w2c find v(xdutc.w2) at=14n
.meas tran w3c find v(xdutc.w3) at=14n
.meas tran w4c find v(xdutc.w4) at=14n
.meas tran word_c param='(1000*w1c+100*w2c+10*w3c+w4c)/vdd'
.meas tran hc find v(harmc) at=14n
.meas tran harm_c param='hc/vdd'
.meas tran hminc min v(harmc) from=9n to=14.5n
.meas tran hmaxc max v(harmc) from=9n to=14.5n
.meas tran harm_min_c param='hminc/vdd'
.meas tran harm_max_c param='hmaxc/vdd'
.meas tran hrc find v(harmc) at=16.4n
.meas tran harm_reset_c param='hrc/vdd'
.meas tran iac avg i(vdutc) from=8n to=13n
.meas tran idd_ua_c param='-iac*1e6'

* ---- copy b ----
vdutb vdutb 0 {vdd}
xib ref t0b vdd vss ord_ibuf
xcb ref ckb vdd vss ord_ibuf
xdb1_0 t0b vss vss vdd vdd m1_1b sky130_fd_sc_hd__clkdlybuf4s50_1
xdb1_1 m1_1b vss vss vdd vdd t1b sky130_fd_sc_hd__clkdlybuf4s25_1
xdb2_0 t1b vss vss vdd vdd m2_1b sky130_fd_sc_hd__clkdlybuf4s50_1
xdb2_1 m2_1b vss vss vdd vdd t2b sky130_fd_sc_hd__clkdlybuf4s25_1
xdb3_0 t2b vss vss vdd vdd m3_1b sky130_fd_sc_hd__clkdlybuf4s50_1
xdb3_1 m3_1b vss vss vdd vdd t3b sky130_fd_sc_hd__clkdlybuf4s25_1
xdb4_0 t3b vss vss vdd vdd m4_1b sky130_fd_sc_hd__clkdlybuf4s50_1
xdb4_1 m4_1b vss vss vdd vdd t4b sky130_fd_sc_hd__clkdlybuf4s25_1
xdb5_0 t4b vss vss vdd vdd m5_1b sky130_fd_sc_hd__clkdlybuf4s50_1
xdb5_1 m5_1b vss vss vdd vdd t5b sky130_fd_sc_hd__clkdlybuf4s25_1
xdb6_0 t5b vss vss vdd vdd m6_1b sky130_fd_sc_hd__clkdlybuf4s50_1
xdb6_1 m6_1b vss vss vdd vdd t6b sky130_fd_sc_hd__clkdlybuf4s25_1
xdb7_0 t6b vss vss vdd vdd m7_1b sky130_fd_sc_hd__clkdlybuf4s50_1
xdb7_1 m7_1b vss vss vdd vdd t7b sky130_fd_sc_hd__clkdlybuf4s25_1
xdb8_0 t7b vss vss vdd vdd m8_1b sky130_fd_sc_hd__clkdlybuf4s50_1
xdb8_1 m8_1b vss vss vdd vdd t8b sky130_fd_sc_hd__clkdlybuf4s25_1
xdb9_0 t8b vss vss vdd vdd m9_1b sky130_fd_sc_hd__clkdlybuf4s50_1
xdb9_1 m9_1b vss vss vdd vdd t9b sky130_fd_sc_hd__clkdlybuf4s25_1
xdb10_0 t9b vss vss vdd vdd m10_1b sky130_fd_sc_hd__clkdlybuf4s50_1
xdb10_1 m10_1b vss vss vdd vdd t10b sky130_fd_sc_hd__clkdlybuf4s25_1
xdutb ckb rst_b t2b t4b t6b t8b t10b harmb vdutb vss ord_ahd
xlb vss harmb vss vss vdd vdd hlb sky130_fd_sc_hd__dfxtp_1
.meas tran spb trig v(t0b) val={vdd/2} rise=2 targ v(t10b) val={vdd/2} rise=2
.meas tran span_periods_b param='spb/2.5e-9'
.meas tran w1b find v(xdutb.w1) at=14n
.meas tran w2b find v(xdutb.w2) at=14n
.meas tran w3b find v(xdutb.w3) at=14n
.meas tran w4b find v(xdutb.w4) at=14n
.meas tran word_b param='(1000*w1b+100*w2b+10*w3b+w4b)/vdd'
.meas tran hb find v(harmb) at=14n
.meas tran harm_b param='hb/vdd'
.meas tran hminb min v(harmb) from=9n to=14.5n
.meas tran hmaxb max v(harmb) from=9n to=14.5n
.meas tran harm_min_b param='hminb/vdd'
.meas tran harm_max_b param='hmaxb/vdd'
.meas tran hrb find v(harmb) at=16.4n
.meas tran harm_reset_b param='hrb/vdd'
.meas tran iab avg i(vdutb) from=8n to=13n
.meas tran idd_ua_b param='-iab*1e6'

.tran 10p 16.5n
.end
