ord_bbpd block deck: the bang-bang flop's decision against the skew of D (returned clock) to CK (reference), 400 MHz
* Bench blk_ord_bbpd: `signoff sim signoff/ordith.toml blk_ord_bbpd --corner tt` (ss, ff likewise).
*
* Stimulus: two piecewise-linear clocks at 400 MHz with 80 ps edges, REF and FB, built the same way. REF is high
* for 1.25 ns, FB for 1.1 ns, so that their falling edges never lie a few ps apart (that stalled ngspice's step
* control at 2 ps steps); only the rising edges are compared. Cycle k of FB is shifted by s_k ps against
* cycle k of REF (negative: FB earlier, so it leads). Each goes through a kit sky130_fd_sc_hd__clkbuf_2 (the
* pin's driver) and then an ord_ibuf copy, as in the IP, to the DUT's CK (REF) and D (FB). The shifts, one a
* cycle: cycle 0 is +50 (a start-up cycle), cycles 1 to 6 are -50, +50, -10, +10, -3, +3 (the figures q_m50 to
* q_p3), then cycles 7 to 23 step from +8 to -8 ps by 1 ps (the offset search). The arbiter resets while both
* inputs are low, so each cycle is a decision of its own.
* Q is read 2.3 ns after each cycle's REF edge (it changes after CK's falling edge, 1.25 ns after the rising one).
* Load at Q: the D pin of a kit sky130_fd_sc_hd__dfxtp_1 (the logic's input register), its clock held low.
* Figures: q_m50 .. q_p3 (Q as a fraction of VDD: 1 = FB leads), ramp_ones (the ramp cycles with Q = 1),
* offset_ps = ramp_ones - 8.5 (the FB shift where Q flips, to within 0.5 ps, if it lies within +-8 ps),
* ramp_flips (changes of Q along the ramp: 1 for a clean single flip), q_tcq_ps (DUT CK 50% falling to Q 50%
* rising in cycle 1), idd_ua (mean current of the DUT's own supply over cycles 1 to 6).

vdd vdd 0 {vdd}
vss vss 0 0
vdut vdut 0 {vdd}
vref r0 0 pwl(0 0 0.5000n 0 0.5800n {vdd} 1.7500n {vdd}
+ 1.8300n 0 3.0000n 0 3.0800n {vdd} 4.2500n {vdd}
+ 4.3300n 0 5.5000n 0 5.5800n {vdd} 6.7500n {vdd}
+ 6.8300n 0 8.0000n 0 8.0800n {vdd} 9.2500n {vdd}
+ 9.3300n 0 10.5000n 0 10.5800n {vdd} 11.7500n {vdd}
+ 11.8300n 0 13.0000n 0 13.0800n {vdd} 14.2500n {vdd}
+ 14.3300n 0 15.5000n 0 15.5800n {vdd} 16.7500n {vdd}
+ 16.8300n 0 18.0000n 0 18.0800n {vdd} 19.2500n {vdd}
+ 19.3300n 0 20.5000n 0 20.5800n {vdd} 21.7500n {vdd}
+ 21.8300n 0 23.0000n 0 23.0800n {vdd} 24.2500n {vdd}
+ 24.3300n 0 25.5000n 0 25.5800n {vdd} 26.7500n {vdd}
+ 26.8300n 0 28.0000n 0 28.0800n {vdd} 29.2500n {vdd}
+ 29.3300n 0 30.5000n 0 30.5800n {vdd} 31.7500n {vdd}
+ 31.8300n 0 33.0000n 0 33.0800n {vdd} 34.2500n {vdd}
+ 34.3300n 0 35.5000n 0 35.5800n {vdd} 36.7500n {vdd}
+ 36.8300n 0 38.0000n 0 38.0800n {vdd} 39.2500n {vdd}
+ 39.3300n 0 40.5000n 0 40.5800n {vdd} 41.7500n {vdd}
+ 41.8300n 0 43.0000n 0 43.0800n {vdd} 44.2500n {vdd}
+ 44.3300n 0 45.5000n 0 45.5800n {vdd} 46.7500n {vdd}
+ 46.8300n 0 48.0000n 0 48.0800n {vdd} 49.2500n {vdd}
+ 49.3300n 0 50.5000n 0 50.5800n {vdd} 51.7500n {vdd}
+ 51.8300n 0 53.0000n 0 53.0800n {vdd} 54.2500n {vdd}
+ 54.3300n 0 55.5000n 0 55.5800n {vdd} 56.7500n {vdd}
+ 56.8300n 0 58.0000n 0 58.0800n {vdd} 59.2500n {vdd}
+ 59.3300n 0)
vfb f0 0 pwl(0 0 0.5500n 0 0.6300n {vdd} 1.6500n {vdd}
+ 1.7300n 0 2.9500n 0 3.0300n {vdd} 4.0500n {vdd}
+ 4.1300n 0 5.5500n 0 5.6300n {vdd} 6.6500n {vdd}
+ 6.7300n 0 7.9900n 0 8.0700n {vdd} 9.0900n {vdd}
+ 9.1700n 0 10.5100n 0 10.5900n {vdd} 11.6100n {vdd}
+ 11.6900n 0 12.9970n 0 13.0770n {vdd} 14.0970n {vdd}
+ 14.1770n 0 15.5030n 0 15.5830n {vdd} 16.6030n {vdd}
+ 16.6830n 0 18.0080n 0 18.0880n {vdd} 19.1080n {vdd}
+ 19.1880n 0 20.5070n 0 20.5870n {vdd} 21.6070n {vdd}
+ 21.6870n 0 23.0060n 0 23.0860n {vdd} 24.1060n {vdd}
+ 24.1860n 0 25.5050n 0 25.5850n {vdd} 26.6050n {vdd}
+ 26.6850n 0 28.0040n 0 28.0840n {vdd} 29.1040n {vdd}
+ 29.1840n 0 30.5030n 0 30.5830n {vdd} 31.6030n {vdd}
+ 31.6830n 0 33.0020n 0 33.0820n {vdd} 34.1020n {vdd}
+ 34.1820n 0 35.5010n 0 35.5810n {vdd} 36.6010n {vdd}
+ 36.6810n 0 38.0000n 0 38.0800n {vdd} 39.1000n {vdd}
+ 39.1800n 0 40.4990n 0 40.5790n {vdd} 41.5990n {vdd}
+ 41.6790n 0 42.9980n 0 43.0780n {vdd} 44.0980n {vdd}
+ 44.1780n 0 45.4970n 0 45.5770n {vdd} 46.5970n {vdd}
+ 46.6770n 0 47.9960n 0 48.0760n {vdd} 49.0960n {vdd}
+ 49.1760n 0 50.4950n 0 50.5750n {vdd} 51.5950n {vdd}
+ 51.6750n 0 52.9940n 0 53.0740n {vdd} 54.0940n {vdd}
+ 54.1740n 0 55.4930n 0 55.5730n {vdd} 56.5930n {vdd}
+ 56.6730n 0 57.9920n 0 58.0720n {vdd} 59.0920n {vdd}
+ 59.1720n 0)
xbr r0 vss vss vdd vdd r1 sky130_fd_sc_hd__clkbuf_2
xbf f0 vss vss vdd vdd f1 sky130_fd_sc_hd__clkbuf_2
xir r1 vdd ck vdd vss ord_ibuf
xif f1 vdd d vdd vss ord_ibuf
xdut ck d q vdut vss ord_bbpd
xload vss q vss vss vdd vdd qload sky130_fd_sc_hd__dfxtp_1

.tran 2p 61.0n

.meas tran v_m50 find v(q) at=5.3000n
.meas tran q_m50 param='v_m50/vdd'
.meas tran v_p50 find v(q) at=7.8000n
.meas tran q_p50 param='v_p50/vdd'
.meas tran v_m10 find v(q) at=10.3000n
.meas tran q_m10 param='v_m10/vdd'
.meas tran v_p10 find v(q) at=12.8000n
.meas tran q_p10 param='v_p10/vdd'
.meas tran v_m3 find v(q) at=15.3000n
.meas tran q_m3 param='v_m3/vdd'
.meas tran v_p3 find v(q) at=17.8000n
.meas tran q_p3 param='v_p3/vdd'
.meas tran vr0 find v(q) at=20.3000n
.meas tran vr1 find v(q) at=22.8000n
.meas tran vr2 find v(q) at=25.3000n
.meas tran vr3 find v(q) at=27.8000n
.meas tran vr4 find v(q) at=30.3000n
.meas tran vr5 find v(q) at=32.8000n
.meas tran vr6 find v(q) at=35.3000n
.meas tran vr7 find v(q) at=37.8000n
.meas tran vr8 find v(q) at=40.3000n
.meas tran vr9 find v(q) at=42.8000n
.meas tran vr10 find v(q) at=45.3000n
.meas tran vr11 find v(q) at=47.8000n
.meas tran vr12 find v(q) at=50.3000n
.meas tran vr13 find v(q) at=52.8000n
.meas tran vr14 find v(q) at=55.3000n
.meas tran vr15 find v(q) at=57.8000n
.meas tran vr16 find v(q) at=60.3000n
.meas tran ramp_ones param='(vr0+vr1+vr2+vr3+vr4+vr5+vr6+vr7+vr8+vr9+vr10+vr11+vr12+vr13+vr14+vr15+vr16)/vdd'
.meas tran offset_ps param='ramp_ones-8.5'
.meas tran ramp_flips param='(abs(vr1-vr0)+abs(vr2-vr1)+abs(vr3-vr2)+abs(vr4-vr3)+abs(vr5-vr4)+abs(vr6-vr5)+abs(vr7-vr6)+abs(vr8-vr7)+abs(vr9-vr8)+abs(vr10-vr9)+abs(vr11-vr10)+abs(vr12-vr11)+abs(vr13-vr12)+abs(vr14-vr13)+abs(vr15-vr14)+abs(vr16-vr15))/vdd'
.meas tran tcq trig v(ck) val={vdd/2} fall=2 targ v(q) val={vdd/2} rise=1
.meas tran q_tcq_ps param='tcq*1e12'
.meas tran iavg avg i(vdut) from=3.0000n to=18.0000n
.meas tran idd_ua param='-iavg*1e6'
.end
