* ord_core: every analog block of Ordith, hand-written SPICE that instantiates leaves and ord_line only.
*
* Topology (docs/blocks.md, "Signal path"):
*   REF -> ord_line (input stage, ten stages, tree mux, dither mux, matched feedback path) -> TM -> ord_obuf -> TREE
*   ord_line's R (dithered T0/T1) and F (FB through the matched path) -> ord_pfd -> ord_cp -> VC
*   VC = ord_lpf's node -> ord_line's ord_vcvt
*   ord_dsm, clocked by T0 (the reference after the line's input stage), gives the dither bit D from the fine code K
*   REF and FB, each through its own ord_ibuf copy (REFB, FBB), feed the bang-bang flop ord_bbpd (CK = REFB, D = FBB),
*   so both see the same buffer delay and the same load (one flop input each, and equal wires); a third copy, REFA,
*   clocks the anti-harmonic detector ord_ahd and the divider ord_div4. (With those two on REFB as well, REFB came
*   44.5 ps later than FBB and the flop's offset was +57.7 ps: the model's bang-bang deck, tt.)
*   ord_cp mirrors its currents from the line's starving gates VN and VP (ord_line's outputs), scaled by the pump
*   code IP4..IP0 that the logic chooses with the band and tap, so that the loop gain holds over bands, taps,
*   frequencies and corners (docs/loop-design.md); the pump makes its own cascode gates VBNC and VBPC from the same
*   reference (a fixed bias could not suit pump currents from about 1 to 170 uA).
*   ord_line's ord_bias (constant-gm reference, EN), the IP's one bias, sets the currents that nothing else sets
*   here: VBP feeds ord_lpf's hold replica (a copy of the converter's VC device and its degeneration, which sets the
*   held VC), and VBN the pump's follower tails; inside the line VBN also sets the converter's keep-alive floor.
*   The pump is off while HOLD is high (PEN = EN and not HOLD, a kit and2b_1): the held VC sits behind ord_lpf's
*   hold replica, 29 to 40 kohm (blk_ord_lpf, ff to ss, 2026-12-19), and the pump's net current during the coarse
*   search's large errors would move it by 29 to 40 mV a microampere.
*   ord_lpf: the pump drives VCP (C1), the line's converter gate VC sits behind R with C2 (the ripple pole, from the
*   pump's current to VC); HOLD ties both to the level of a replica of the converter's VC device that carries IREF/2
*   from VBP.
* Standby: every input stage (ord_line's REF and FB copies, and REFB, FBB, REFA here) is an
*   ord_ibuf gated by EN, so that with EN low a reference still running stops at the input stages: T0, REFA, REFB,
*   FBB rest low and ord_dsm, ord_ahd, ord_div4, ord_bbpd and the line see no edge (before the gate, ord_dsm alone drew
*   about 56 uA in standby with REF running). All copies are gated alike, so REF's and FB's paths stay equal.
* The logic's signals (B0 B1 SEL0..4 K0..4 IP0..4 HOLD EN RST_B in; BBQ HARM LCLK out) are ports: the logic ord_ctrl drives
* and reads them in ordith; a bench drives them through kit buffers as its registers would.
*
* Wire-load estimates on the long nets of this level (met2 at the kit's 0.080 fF/um, area and both edges over field,
* from the technology LEF sky130_fd_sc_hd__nom.tlef):
*   VCP: pump to filter, about 40 um: 3.2 fF. VC: filter to the line's converter, about 40 um: 3.2 fF.
*   VBN: the line's bias to the pump, about 40 um: 3.2 fF. VBP: the line's bias to the filter, about 40 um: 3.2 fF.
*   REFA: to ord_ahd and ord_div4, about 120 um: 9.6 fF. REFB and FBB: each to ord_bbpd, about 40 um: 3.2 fF each.
*   TREE is the IP's output pin; its load is the tree's (the replica tree fixture carries the IP's 200 um output
*   route to the tree's root buffer).
* Wire-load estimates on the line's taps that leave ord_line (met1 at the kit's 0.085 fF/um, area and both edges
* over field, sky130_fd_sc_hd__nom.tlef):
*   T0 to ord_dsm's clock input: ord_dsm sits beside the line's input end, about 40 um: CW_t0 3.4 fF. ord_line
*   repeats it on the matched path's FI (its CW_FIDSM), so that REF and FB still see the same buffer load.
*   T2, T4, T6, T8, T10 to ord_ahd's five inputs: ord_ahd's flops sit along the line's side, each beside its tap
*   (the even taps are 40 um apart, a kit flop about 10 um wide; REFA's 120 um above reaches them all), so each
*   tap runs about 20 um across to its flop's D pin: CW_t2 .. CW_t10 1.7 fF. ord_line gives each odd tap the same
*   20 um to its dummy ord_ahd (its CW_T1A .. CW_T9A), so that every stage keeps the same load.
*   These lengths are estimates for a floor plan not drawn yet.
* Junction capacitance of the kit cell of this level: xpen (sky130_fd_sc_hd__and2b_1) drives PEN from one
* pfet_01v8_hvt of W = 1.0 and one nfet_01v8 of W = 0.65 (the kit's netlist, which carries no junction areas);
* at the project's rule (ad = 0.29*W, pd = 2*(W + 0.29)) the kit's models give 0.29 + 0.23 fF over a full swing
* (a one-off ngspice trial at tt, 2026-12-19): CJ_pen 0.5 fF. PEN is static in use (it moves with HOLD and EN only).

.subckt ord_core REF FB B0 B1 SEL0 SEL1 SEL2 SEL3 SEL4 K0 K1 K2 K3 K4 IP0 IP1 IP2 IP3 IP4 HOLD EN RST_B TREE BBQ HARM LCLK VDD VSS
xline REF FB VC EN B0 B1 SEL0 SEL1 SEL2 SEL3 SEL4 D T0 T2 T4 T6 T8 T10 TM R F VN VP VBN VBP VDD VSS ord_line
xdsm T0 RST_B K0 K1 K2 K3 K4 D VDD VSS ord_dsm
xpfd R F UP UP_B DN DN_B VDD VSS ord_pfd
xpen HOLD EN VSS VSS VDD VDD PEN sky130_fd_sc_hd__and2b_1
xcp UP UP_B DN DN_B VCP PEN VN VP IP0 IP1 IP2 IP3 IP4 VBNC VBPC VBN VDD VSS ord_cp
xlpf VCP VC HOLD EN VBP VDD VSS ord_lpf
xobuf TM EN TREE VDD VSS ord_obuf
xbref REF EN REFB VDD VSS ord_ibuf
xbfb FB EN FBB VDD VSS ord_ibuf
xbra REF EN REFA VDD VSS ord_ibuf
xbb REFB FBB BBQ VDD VSS ord_bbpd
xahd REFA RST_B T2 T4 T6 T8 T10 SEL2 SEL3 SEL4 HARM VDD VSS ord_ahd
xdiv REFA RST_B EN LCLK VDD VSS ord_div4
CW_vcp VCP VSS 3.2f
CW_vc VC VSS 3.2f
CW_vbn VBN VSS 3.2f
CW_vbp VBP VSS 3.2f
CW_refa REFA VSS 9.6f
CW_refb REFB VSS 3.2f
CW_fbb FBB VSS 3.2f
CW_t0 T0 VSS 3.4f
CW_t2 T2 VSS 1.7f
CW_t4 T4 VSS 1.7f
CW_t6 T6 VSS 1.7f
CW_t8 T8 VSS 1.7f
CW_t10 T10 VSS 1.7f
CJ_pen PEN VSS 0.5f
.ends ord_core
