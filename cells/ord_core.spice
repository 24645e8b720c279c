* ord_core: every analog block of Ordith, hand-written SPICE that instantiates leaves and ord_line only.
*
* Topology (docs/blocks.md, "Signal path"):
*   REF -> ord_line (input stage, ten stages, tree mux, dither mux, matched feedback path) -> TM -> ord_obuf -> TREE
*   ord_line's R (dithered T0/T1) and F (FB through the matched path) -> ord_pfd -> ord_cp -> VC
*   VC = ord_lpf's node -> ord_line's ord_vcvt
*   ord_dsm, clocked by T0 (the reference after the line's input stage), gives the dither bit D from the fine code K
*   REF and FB, each through its own ord_ibuf copy (REFB, FBB), feed the bang-bang flop ord_bbpd (CK = REFB, D = FBB),
*   so both see the same buffer delay; REFB also clocks the anti-harmonic detector ord_ahd and the divider ord_div4.
*   ord_bias gives the pump's gate voltages.
* The logic's signals (B0 B1 SEL0..4 K0..4 HOLD EN RST_B in; BBQ HARM LCLK out) are ports: the logic ord_ctrl drives
* and reads them in ordith; a bench drives them through kit buffers as its registers would.
*
* Wire-load estimates on the long nets of this level (met2 at about 0.045 fF/um with fringe):
*   VC: pump to filter to converter, about 60 um: 3 fF. REFB: to three loads 80 um apart, 120 um: 5 fF.
*   TREE is the IP's output pin; its load is the tree's.

.subckt ord_core REF FB B0 B1 SEL0 SEL1 SEL2 SEL3 SEL4 K0 K1 K2 K3 K4 HOLD EN RST_B TREE BBQ HARM LCLK VDD VSS
xbias EN VBN VBNC VBP VBPC VDD VSS ord_bias
xline REF FB VC EN B0 B1 SEL0 SEL1 SEL2 SEL3 SEL4 D T0 T2 T4 T6 T8 T10 TM R F VDD VSS ord_line
xdsm T0 RST_B K0 K1 K2 K3 K4 D VDD VSS ord_dsm
xpfd R F UP UP_B DN DN_B VDD VSS ord_pfd
xcp UP UP_B DN DN_B VC EN VBN VBNC VBP VBPC VDD VSS ord_cp
xlpf VC HOLD VDD VSS ord_lpf
xobuf TM EN TREE VDD VSS ord_obuf
xbref REF REFB VDD VSS ord_ibuf
xbfb FB FBB VDD VSS ord_ibuf
xbb REFB FBB BBQ VDD VSS ord_bbpd
xahd REFB RST_B T2 T4 T6 T8 T10 HARM VDD VSS ord_ahd
xdiv REFB RST_B LCLK VDD VSS ord_div4
CW_vc VC VSS 3f
CW_refb REFB VSS 5f
.ends ord_core
