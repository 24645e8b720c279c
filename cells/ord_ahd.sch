v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ord_ahd: anti-harmonic detector. HARM = 1 when the line from T0 to the selected tap spans more than one reference
period: a lock on two periods (or more) is flagged, a lock on one period never is.

Topology. Five kit flops sample T2, T4, T6, T8, T10 at CK's rising edge (CK is the reference through an ord_ibuf
copy, so it rises with T0): XS2 (sky130_fd_sc_hd__dfxtp_1) gives S2; XS4, XS6, XS8, XS10
(sky130_fd_sc_hd__dfxbp_1) give S4 .. S10 and their complements S4N .. S10N. Three kit gates decode them with the
tap selects: XP1 (a22o_1) P1 = S2.S4N + S4.S6N; XP2 (o311a_1) P2 = (SEL2 + SEL3 + SEL4).S6.S8N; XDEC (a311o_1)
HRAW = SEL4.S8.S10N + P1 + P2. The kit flop XR (sky130_fd_sc_hd__dfrtn_1, negative edge, reset low) registers HRAW
at CK's falling edge, half a period after the sampling edge, so HARM changes mid-cycle, away from the rising
reference edges where the logic's clock (ord_div4) samples it; RST_B low clears HARM at once.

The rule. HARM = 1 when the samples from T2 up to tap M show a 1 followed (further along the line) by a 0, where
M is the selected tap rounded down to an even one: T6 for taps 6 and 7 (SEL0, SEL1), T8 for taps 8 and 9 (SEL2,
SEL3), T10 for tap 10 (SEL4). That is: HARM = 1 when the span s_M from T0 to tap M (same edge) exceeds one period T.
Why: at CK's rising edge a tap whose rising edge comes s after T0's reads 1 when its last edge was a rise. While
s < T the previous rise has passed the tap, and the tap reads 1 just when its fall lags T0's by more than half a
period; those lags grow along the line, so the samples up to any tap with s < T read 0..0 1..1 and never 1 then 0,
whatever the duty. A tap with s between T and about 1.5 T has not yet seen the previous rise and reads 0, while a
tap half a period or less before it reads 1: a 1 then a 0. Two sampled taps are two stages apart, under half a
period (2 x 610 ps < 1.25 ns for the line's slowest stage at 400 MHz), so no span beyond T hides between samples.
T2 is read for the taps 6 and 7 with a span of T6 between 1.5 T and 2 T, where T6 reads 1 again and T4 reads 0:
T2 then reads 1. Without it (a decode of T4 .. T10 only) blk_ord_ahd missed case c at ss on the line of the time
(stages of 684 ps, T6 at 1.64 T).
Why it separates the two locks with margin. At a lock on k periods the path from the REF pin to FB is k T: T0 to
tap N (s_N) plus the fixed part tx (input stage, tree mux, output buffer, wire, tree), which does not depend on the
frequency. A one-period lock has s_N = T - tx, so s_M <= s_N lies at least tx below one period, on any tap, band
and frequency. A two-period lock has s_N = 2T - tx and s_M = (M/N)(2T - tx): T - tx above one period on an even
tap, least on tap 7, (6/7)(2T - tx) - T. With stages of about 110 to 610 ps, 2T - tx <= 6.1 ns needs f_ref above
about 270 MHz (tx 0.9 to 1.7 ns): a two-period lock exists only in the upper part of the range, not at 200 MHz.
No rule on the taps alone can do this: a one-period lock on tap 6 near 220 MHz (stages near the slowest, 610 ps)
and a two-period lock on tap 10 at 400 MHz (stages near 340 ps) put every tap at nearly the same fraction of a
period, so the detector takes the selects and reads the line only up to the selected tap. The first decode of
this cell read T2..T8 whatever the tap (HRAW = W1 + W2.W3B + W3.W4B, flagging once T8 lay beyond one period) and so
flagged one-period locks on tap 6 at 200 MHz, where the slow stages put T8 near or beyond a period.
Figures (blk_ord_ahd: the real line, tree mux, output buffer and replica tree, static VC and codes near each lock;
tt / ss / ff). Fixed part tx: 1.15 to 1.22 / 1.59 to 1.71 / 0.87 to 0.90 ns. Margin at an exact lock, from each
run's tx: one period, tap 6 at 400 MHz 1148 / 1588 / 871 ps and at 200 MHz 1199 / 1677 / 895 ps (the least, tx, at
ff); two periods at 400 MHz, tap 10 1333 / 886 / 1623 ps and tap 7 785 / 389 / 1032 ps (the least, at ss); at
200 MHz, tap 10, 3783 / 3292 / 4100 ps, a lock that needs stages near 880 ps at tt. In the runs themselves the
detector decided as the rule says in every case at every corner (rule_X = 1), and HARM was steady over the last
three periods: 0 for the one-period cases, 1 for the two-period ones, except case c at ff, where the static
setting put T6 at 0.96 T (not a lock there) and HARM read 0 as the rule says.
Timing: HRAW must settle within half a period of CK's rise (1.25 ns at 400 MHz): a flop's clock-to-output and two
gates; HARM is steady over each case's last three periods in blk_ord_ahd at tt, ss and ff.
Sizes: kit cells at their smallest drive (_1, and2_0): the detector runs at the reference rate with half a period
for a clock-to-output and two gates.
Loads: each of T2..T10 sees a flop's D pin (about 1.7 fF), CK six flop clock pins (about 11 fF), SEL2 and SEL3
one gate input each, SEL4 two, RST_B one reset pin.
Transistors: 24 + 4 x 28 + 10 + 12 + 12 + 28 = 198 (146 in the first decode).
Standby: static CMOS throughout (kit cells): with CK stopped every node is held and the cell draws
leakage only, within 1 nA at tt and ss, in a transient with its inputs held in each of four states for 300 ns
(a trial, not a bench of the project).
Junction estimates on the kit cells' outputs: the kit's SPICE netlist of its standard cells carries no junction
areas, so each kit cell's output here is given an estimated drain junction as a capacitor (capa.sym, CJ_<net>): the
output's drain widths from the kit's netlist (sky130_fd_sc_hd.spice), fingers in parallel sharing their drain, each
drain region 0.29 um wide (the project's rule, ad = 0.29*W, pd = 2*(W + 0.29)); the kit's models, charged over the
full 0 to VDD swing, give 0.286 fF for a pfet_01v8_hvt region of W = 1.0, 0.230 fF for an nfet_01v8 region of W =
0.65, 0.247 fF for a pfet_01v8_hvt region of W = 0.84 and 0.156 fF for an nfet_01v8 region of W = 0.42 (a one-off
ngspice trial of single devices at tt, 2026-12-19; about 10% more at ss, 10 to 15% less at ff; the capacitor keeps
the tt figure). Each output here (the flops' Q and Q_N, the gates' X) is driven by one pfet_01v8_hvt of W = 1.0 and
one nfet_01v8 of W = 0.65: 0.29 + 0.23 = 0.5 fF (CJ_S2 .. CJ_S10N, CJ_P1, CJ_P2, CJ_HRAW, CJ_HARM). They load only
the flops' own outputs and the decode, so the taps' loads (the flops' D inputs) do not change.
} -1400 -2600 0 0 0.3 0.3 {}
C {ipin.sym} -1300 -1400 0 0 {name=p1 lab=CK}
C {ipin.sym} -1300 -1320 0 0 {name=p2 lab=RST_B}
C {ipin.sym} -1300 -1240 0 0 {name=p3 lab=T2}
C {ipin.sym} -1300 -1160 0 0 {name=p4 lab=T4}
C {ipin.sym} -1300 -1080 0 0 {name=p5 lab=T6}
C {ipin.sym} -1300 -1000 0 0 {name=p6 lab=T8}
C {ipin.sym} -1300 -920 0 0 {name=p7 lab=T10}
C {ipin.sym} -1300 -840 0 0 {name=p8 lab=SEL2}
C {ipin.sym} -1300 -760 0 0 {name=p9 lab=SEL3}
C {ipin.sym} -1300 -680 0 0 {name=p10 lab=SEL4}
C {opin.sym} -1300 -600 0 0 {name=p11 lab=HARM}
C {iopin.sym} -1300 -520 0 0 {name=p12 lab=VDD}
C {iopin.sym} -1300 -440 0 0 {name=p13 lab=VSS}
C {sky130_stdcells/dfxtp_1.sym} -400 0 0 0 {name=XS2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -490 -10 0 0 {name=l1 sig_type=std_logic lab=CK}
C {lab_pin.sym} -490 10 0 0 {name=l2 sig_type=std_logic lab=T2}
C {lab_pin.sym} -310 -10 0 0 {name=l3 sig_type=std_logic lab=S2}
C {sky130_stdcells/dfxbp_1.sym} 0 0 0 0 {name=XS4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -90 -10 0 0 {name=l4 sig_type=std_logic lab=CK}
C {lab_pin.sym} -90 10 0 0 {name=l5 sig_type=std_logic lab=T4}
C {lab_pin.sym} 90 -10 0 0 {name=l6 sig_type=std_logic lab=S4}
C {lab_pin.sym} 90 10 0 0 {name=l7 sig_type=std_logic lab=S4N}
C {sky130_stdcells/dfxbp_1.sym} 400 0 0 0 {name=XS6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 310 -10 0 0 {name=l8 sig_type=std_logic lab=CK}
C {lab_pin.sym} 310 10 0 0 {name=l9 sig_type=std_logic lab=T6}
C {lab_pin.sym} 490 -10 0 0 {name=l10 sig_type=std_logic lab=S6}
C {lab_pin.sym} 490 10 0 0 {name=l11 sig_type=std_logic lab=S6N}
C {sky130_stdcells/dfxbp_1.sym} 800 0 0 0 {name=XS8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 710 -10 0 0 {name=l12 sig_type=std_logic lab=CK}
C {lab_pin.sym} 710 10 0 0 {name=l13 sig_type=std_logic lab=T8}
C {lab_pin.sym} 890 -10 0 0 {name=l14 sig_type=std_logic lab=S8}
C {lab_pin.sym} 890 10 0 0 {name=l15 sig_type=std_logic lab=S8N}
C {sky130_stdcells/dfxbp_1.sym} 1200 0 0 0 {name=XS10 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1110 -10 0 0 {name=l16 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1110 10 0 0 {name=l17 sig_type=std_logic lab=T10}
C {lab_pin.sym} 1290 -10 0 0 {name=l18 sig_type=std_logic lab=S10}
C {lab_pin.sym} 1290 10 0 0 {name=l19 sig_type=std_logic lab=S10N}
C {sky130_stdcells/a22o_1.sym} 0 400 0 0 {name=XP1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -80 340 0 0 {name=l20 sig_type=std_logic lab=S2}
C {lab_pin.sym} -80 380 0 0 {name=l21 sig_type=std_logic lab=S4N}
C {lab_pin.sym} -80 420 0 0 {name=l22 sig_type=std_logic lab=S4}
C {lab_pin.sym} -80 460 0 0 {name=l23 sig_type=std_logic lab=S6N}
C {lab_pin.sym} 80 400 0 0 {name=l24 sig_type=std_logic lab=P1}
C {sky130_stdcells/o311a_1.sym} 400 400 0 0 {name=XP2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 320 320 0 0 {name=l25 sig_type=std_logic lab=SEL2}
C {lab_pin.sym} 320 360 0 0 {name=l26 sig_type=std_logic lab=SEL3}
C {lab_pin.sym} 320 400 0 0 {name=l27 sig_type=std_logic lab=SEL4}
C {lab_pin.sym} 320 440 0 0 {name=l28 sig_type=std_logic lab=S6}
C {lab_pin.sym} 320 480 0 0 {name=l29 sig_type=std_logic lab=S8N}
C {lab_pin.sym} 480 400 0 0 {name=l30 sig_type=std_logic lab=P2}
C {sky130_stdcells/a311o_1.sym} 800 400 0 0 {name=XDEC VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 720 320 0 0 {name=l31 sig_type=std_logic lab=SEL4}
C {lab_pin.sym} 720 360 0 0 {name=l32 sig_type=std_logic lab=S8}
C {lab_pin.sym} 720 400 0 0 {name=l33 sig_type=std_logic lab=S10N}
C {lab_pin.sym} 720 440 0 0 {name=l34 sig_type=std_logic lab=P1}
C {lab_pin.sym} 720 480 0 0 {name=l35 sig_type=std_logic lab=P2}
C {lab_pin.sym} 880 400 0 0 {name=l36 sig_type=std_logic lab=HRAW}
C {sky130_stdcells/dfrtn_1.sym} 1200 400 0 0 {name=XR VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1110 380 0 0 {name=l37 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1110 400 0 0 {name=l38 sig_type=std_logic lab=HRAW}
C {lab_pin.sym} 1110 420 0 0 {name=l39 sig_type=std_logic lab=RST_B}
C {lab_pin.sym} 1290 380 0 0 {name=l40 sig_type=std_logic lab=HARM}
C {capa.sym} 0 880 0 0 {name=CJ_S2
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 0 850 0 0 {name=lcj0a sig_type=std_logic lab=S2}
C {lab_pin.sym} 0 910 0 0 {name=lcj0b sig_type=std_logic lab=VSS}
C {capa.sym} 400 880 0 0 {name=CJ_S4
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 400 850 0 0 {name=lcj1a sig_type=std_logic lab=S4}
C {lab_pin.sym} 400 910 0 0 {name=lcj1b sig_type=std_logic lab=VSS}
C {capa.sym} 800 880 0 0 {name=CJ_S4N
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 800 850 0 0 {name=lcj2a sig_type=std_logic lab=S4N}
C {lab_pin.sym} 800 910 0 0 {name=lcj2b sig_type=std_logic lab=VSS}
C {capa.sym} 1200 880 0 0 {name=CJ_S6
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1200 850 0 0 {name=lcj3a sig_type=std_logic lab=S6}
C {lab_pin.sym} 1200 910 0 0 {name=lcj3b sig_type=std_logic lab=VSS}
C {capa.sym} 1600 880 0 0 {name=CJ_S6N
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1600 850 0 0 {name=lcj4a sig_type=std_logic lab=S6N}
C {lab_pin.sym} 1600 910 0 0 {name=lcj4b sig_type=std_logic lab=VSS}
C {capa.sym} 2000 880 0 0 {name=CJ_S8
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2000 850 0 0 {name=lcj5a sig_type=std_logic lab=S8}
C {lab_pin.sym} 2000 910 0 0 {name=lcj5b sig_type=std_logic lab=VSS}
C {capa.sym} 2400 880 0 0 {name=CJ_S8N
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2400 850 0 0 {name=lcj6a sig_type=std_logic lab=S8N}
C {lab_pin.sym} 2400 910 0 0 {name=lcj6b sig_type=std_logic lab=VSS}
C {capa.sym} 2800 880 0 0 {name=CJ_S10
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2800 850 0 0 {name=lcj7a sig_type=std_logic lab=S10}
C {lab_pin.sym} 2800 910 0 0 {name=lcj7b sig_type=std_logic lab=VSS}
C {capa.sym} 3200 880 0 0 {name=CJ_S10N
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3200 850 0 0 {name=lcj8a sig_type=std_logic lab=S10N}
C {lab_pin.sym} 3200 910 0 0 {name=lcj8b sig_type=std_logic lab=VSS}
C {capa.sym} 3600 880 0 0 {name=CJ_P1
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3600 850 0 0 {name=lcj9a sig_type=std_logic lab=P1}
C {lab_pin.sym} 3600 910 0 0 {name=lcj9b sig_type=std_logic lab=VSS}
C {capa.sym} 4000 880 0 0 {name=CJ_P2
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 4000 850 0 0 {name=lcj10a sig_type=std_logic lab=P2}
C {lab_pin.sym} 4000 910 0 0 {name=lcj10b sig_type=std_logic lab=VSS}
C {capa.sym} 4400 880 0 0 {name=CJ_HRAW
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 4400 850 0 0 {name=lcj11a sig_type=std_logic lab=HRAW}
C {lab_pin.sym} 4400 910 0 0 {name=lcj11b sig_type=std_logic lab=VSS}
C {capa.sym} 4800 880 0 0 {name=CJ_HARM
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 4800 850 0 0 {name=lcj12a sig_type=std_logic lab=HARM}
C {lab_pin.sym} 4800 910 0 0 {name=lcj12b sig_type=std_logic lab=VSS}
