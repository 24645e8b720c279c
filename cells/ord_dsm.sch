v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -2000 0 0 {name=p1 lab=CK}
C {ipin.sym} -600 -1960 0 0 {name=p2 lab=RST_B}
C {ipin.sym} -600 -1920 0 0 {name=p3 lab=K0}
C {ipin.sym} -600 -1880 0 0 {name=p4 lab=K1}
C {ipin.sym} -600 -1840 0 0 {name=p5 lab=K2}
C {ipin.sym} -600 -1800 0 0 {name=p6 lab=K3}
C {ipin.sym} -600 -1760 0 0 {name=p7 lab=K4}
C {opin.sym} -600 -1720 0 0 {name=p8 lab=D}
C {iopin.sym} -600 -1680 0 0 {name=p9 lab=VDD}
C {iopin.sym} -600 -1640 0 0 {name=p10 lab=VSS}
T {ord_dsm: first-order 5-bit delta-sigma modulator at the reference rate; D is the registered carry, mean K/32.

Topology. CK -> clock buffer XCB (sky130_fd_sc_hd__clkbuf_1) -> CKI, the clock of six reset flops
(sky130_fd_sc_hd__dfrtp_1). Accumulator A4..A0 (flops XR4..XR0) plus the code K4..K0: a half adder XH0 at bit 0
(no carry in), full adders XA1..XA4 rippling C0..C3; the sums S4..S0 go back into XR4..XR0 and the carry out C4
into XRD, whose Q is D. So at each rising CK: acc <= (acc + K) mod 32 and D <= carry(acc + K).
Over any 32 consecutive cycles acc comes back to where it was (32 K is 0 mod 32), so exactly K of the 32 carries
are 1: D's mean is K/32, for every starting state. RST_B low clears all six flops at once (asynchronous), so
after reset D = 0 and, with K = 1, the first 1 comes after the 32nd edge.

Timing. D comes straight from a flop: it settles a clock-to-output time after CK (block deck: 0.44 ns at tt,
0.59 ns at ss, 0.36 ns at ff, from CK at 50% to D at 10% or 90%), long before ord_dmux2 samples it (when T1 has fallen, about P/2 + d after
T0 rises: over 1.4 ns at 400 MHz). The carry ripple through the five adders has the rest of the period.
Standby: static flops keep their state with CK stopped, and draw leakage only.

Sizes. All devices are in kit cells with their own sizes (plain logic): the clock buffer makes the cell's CK a
single gate load for its source (ord_line's T0), instead of six clock pins (about 11 fF); its output drives them.
CW_CKI 2 fF: the clock net to the six flops, about 40 um of met1 at 0.045 fF/um.
CW_RST_B 2 fF: the reset net to the six flops, likewise.
Transistors: 4 (buffer) + 14 (half adder) + 4 x 28 (full adders) + 6 x 28 (flops) = 298.
} -800 -2600 0 0 0.3 0.3 {}
C {sky130_stdcells/clkbuf_1.sym} 0 0 0 0 {name=XCB VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=CK}
C {lab_pin.sym} 40 0 0 0 {name=l2 sig_type=std_logic lab=CKI}
C {sky130_stdcells/ha_1.sym} 400 0 0 0 {name=XH0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 340 -40 0 0 {name=l3 sig_type=std_logic lab=A0}
C {lab_pin.sym} 340 40 0 0 {name=l4 sig_type=std_logic lab=K0}
C {lab_pin.sym} 460 -40 0 0 {name=l5 sig_type=std_logic lab=C0}
C {lab_pin.sym} 460 40 0 0 {name=l6 sig_type=std_logic lab=S0}
C {sky130_stdcells/fa_1.sym} 800 0 0 0 {name=XA1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 740 -40 0 0 {name=l7 sig_type=std_logic lab=A1}
C {lab_pin.sym} 740 0 0 0 {name=l8 sig_type=std_logic lab=K1}
C {lab_pin.sym} 740 40 0 0 {name=l9 sig_type=std_logic lab=C0}
C {lab_pin.sym} 860 -40 0 0 {name=l10 sig_type=std_logic lab=C1}
C {lab_pin.sym} 860 40 0 0 {name=l11 sig_type=std_logic lab=S1}
C {sky130_stdcells/fa_1.sym} 1200 0 0 0 {name=XA2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1140 -40 0 0 {name=l12 sig_type=std_logic lab=A2}
C {lab_pin.sym} 1140 0 0 0 {name=l13 sig_type=std_logic lab=K2}
C {lab_pin.sym} 1140 40 0 0 {name=l14 sig_type=std_logic lab=C1}
C {lab_pin.sym} 1260 -40 0 0 {name=l15 sig_type=std_logic lab=C2}
C {lab_pin.sym} 1260 40 0 0 {name=l16 sig_type=std_logic lab=S2}
C {sky130_stdcells/fa_1.sym} 1600 0 0 0 {name=XA3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1540 -40 0 0 {name=l17 sig_type=std_logic lab=A3}
C {lab_pin.sym} 1540 0 0 0 {name=l18 sig_type=std_logic lab=K3}
C {lab_pin.sym} 1540 40 0 0 {name=l19 sig_type=std_logic lab=C2}
C {lab_pin.sym} 1660 -40 0 0 {name=l20 sig_type=std_logic lab=C3}
C {lab_pin.sym} 1660 40 0 0 {name=l21 sig_type=std_logic lab=S3}
C {sky130_stdcells/fa_1.sym} 2000 0 0 0 {name=XA4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1940 -40 0 0 {name=l22 sig_type=std_logic lab=A4}
C {lab_pin.sym} 1940 0 0 0 {name=l23 sig_type=std_logic lab=K4}
C {lab_pin.sym} 1940 40 0 0 {name=l24 sig_type=std_logic lab=C3}
C {lab_pin.sym} 2060 -40 0 0 {name=l25 sig_type=std_logic lab=C4}
C {lab_pin.sym} 2060 40 0 0 {name=l26 sig_type=std_logic lab=S4}
C {sky130_stdcells/dfrtp_1.sym} 2400 0 0 0 {name=XR0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2310 -20 0 0 {name=l27 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 2310 0 0 0 {name=l28 sig_type=std_logic lab=S0}
C {lab_pin.sym} 2310 20 0 0 {name=l29 sig_type=std_logic lab=RST_B}
C {lab_pin.sym} 2490 -20 0 0 {name=l30 sig_type=std_logic lab=A0}
C {sky130_stdcells/dfrtp_1.sym} 2800 0 0 0 {name=XR1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2710 -20 0 0 {name=l31 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 2710 0 0 0 {name=l32 sig_type=std_logic lab=S1}
C {lab_pin.sym} 2710 20 0 0 {name=l33 sig_type=std_logic lab=RST_B}
C {lab_pin.sym} 2890 -20 0 0 {name=l34 sig_type=std_logic lab=A1}
C {sky130_stdcells/dfrtp_1.sym} 0 300 0 0 {name=XR2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -90 280 0 0 {name=l35 sig_type=std_logic lab=CKI}
C {lab_pin.sym} -90 300 0 0 {name=l36 sig_type=std_logic lab=S2}
C {lab_pin.sym} -90 320 0 0 {name=l37 sig_type=std_logic lab=RST_B}
C {lab_pin.sym} 90 280 0 0 {name=l38 sig_type=std_logic lab=A2}
C {sky130_stdcells/dfrtp_1.sym} 400 300 0 0 {name=XR3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 310 280 0 0 {name=l39 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 310 300 0 0 {name=l40 sig_type=std_logic lab=S3}
C {lab_pin.sym} 310 320 0 0 {name=l41 sig_type=std_logic lab=RST_B}
C {lab_pin.sym} 490 280 0 0 {name=l42 sig_type=std_logic lab=A3}
C {sky130_stdcells/dfrtp_1.sym} 800 300 0 0 {name=XR4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 710 280 0 0 {name=l43 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 710 300 0 0 {name=l44 sig_type=std_logic lab=S4}
C {lab_pin.sym} 710 320 0 0 {name=l45 sig_type=std_logic lab=RST_B}
C {lab_pin.sym} 890 280 0 0 {name=l46 sig_type=std_logic lab=A4}
C {sky130_stdcells/dfrtp_1.sym} 1200 300 0 0 {name=XRD VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1110 280 0 0 {name=l47 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 1110 300 0 0 {name=l48 sig_type=std_logic lab=C4}
C {lab_pin.sym} 1110 320 0 0 {name=l49 sig_type=std_logic lab=RST_B}
C {lab_pin.sym} 1290 280 0 0 {name=l50 sig_type=std_logic lab=D}
C {capa.sym} 1600 300 0 0 {name=CW_CKI
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1600 270 0 0 {name=l51 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 1600 330 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {capa.sym} 2000 300 0 0 {name=CW_RST_B
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2000 270 0 0 {name=l53 sig_type=std_logic lab=RST_B}
C {lab_pin.sym} 2000 330 0 0 {name=l54 sig_type=std_logic lab=VSS}
