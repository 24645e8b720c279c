* ord_line: the delay line of Ordith, hand-written SPICE that instantiates leaf cells only (the one drawn block).
*
* Topology:
*   REF -> ord_ibuf -> T0 -> ten ord_dcell -> T1 .. T10 (each stage non-inverting; B1,B0 set the band, 00 fastest)
*   VC, EN -> ord_vcvt -> VN, VP, the starving gates of every stage and of the half stage; VN and VP are also ports,
*   for ord_cp's mirrors (the pump copies the same diode units as the stages)
*   EN -> ord_bias (constant-gm reference, beside the converter), the one bias of the IP: VBN is the gate of
*   ord_vcvt's keep-alive floor mirror (0.13 of IREF into the converter's diode node: 58.8 uA of the 8-unit line
*   current at VC = 0.3 V at tt, blk_ord_vcvt, 2026-12-19), and VBN and VBP are ports, which ord_core takes to the
*   pump's follower tails (VBN) and the filter's hold replica (VBP). The bias sits in the drawn block so that the
*   block is self-contained; ord_core had a second ord_bias for those loads, and this one's VBP branch (about 12 uA,
*   ord_bias's text) drove nothing: one bias now serves both, and every output branch it has drives a load.
*   EN -> XENB (sky130_fd_sc_hd__inv_1, plain logic) -> ENB: with EN, the standby parking of every stage
*   T6 .. T10 -> ord_tmux5 (SEL4..0, one-hot) -> TM, the tree drive (to ord_obuf outside)
*   T0, T1 -> ord_dmux2 (D from ord_dsm; D=1 picks T1) -> R, the detector's reference input
*   FB -> ord_ibuf copy -> FI -> ord_dmux2 copy (passes FI) -> FM -> ord_hcell (half a stage) -> F, the detector's
*   other input. R's mean over the dither is T0 plus K/32 of a stage, F is FB through the same buffer and mux plus
*   half a stage, so with the fine code K at 16 (the dither's mean half a stage) F aligns with R when FB aligns
*   with REF: the trim range of the fine code is centred on zero offset.
*   T0, T2, T4, T6, T8, T10 are brought out: T0 clocks ord_dsm, and ord_ahd samples the even taps.
*
* Equal loads. Every stage's delay depends on what its output drives, so every tap T1 .. T10 carries the same
* load: the next stage's input (a real ord_dcell), one mux input (1.95 um of gate), one input of ord_ahd and the
* same wire.
*   Mux inputs: T1 drives ord_dmux2's T1 input (an inverter of 1.3/0.65); T6 .. T10 drive ord_tmux5's inputs (1.0/0.95,
*   NMOS-heavier for the one-level mux's speed: ord_tmux5's text); T2 .. T5 drive a dummy mux input each, ord_tload:
*   ord_tmux5's input inverter (1.0/0.95) with its output loaded as that inverter's is (the junctions of one of the
*   mux's gate pairs, the mux's clock inverter (a kit inv_1) and a flop clock input's gate pair, the same wire),
*   switching nothing else (blk_ord_tload not rerun with this form). T1's inverter has the same gate area in another split;
*   the line bench's two-stage segments give the stages' balance.
*   Next stage: T10 drives a dummy ord_dcell (output open) in place of an eleventh stage.
*   ord_ahd inputs: the IP's ord_ahd (in ord_core) samples T2, T4, T6, T8, T10 on kit flops' D pins (XS2 a
*   sky130_fd_sc_hd__dfxtp_1 on T2, XS4 .. XS10 a sky130_fd_sc_hd__dfxbp_1 each on T4 .. T10). The odd taps get the
*   same inputs from one kit flop each, XAH1 .. XAH9: a dfxtp_1 on T1 (as T2's) and a dfxbp_1 on T3, T5, T7, T9 (as
*   T4 .. T10's), so each odd tap carries the very input its even neighbour does. A flop's D pin is all the load it
*   puts on its tap (in the kit's netlist D reaches the gates of one inverter, a pfet_01v8_hvt and an nfet_01v8 of
*   W = 0.42, and nothing else), so the kit cell itself is the dummy: its clock tied to VSS, its outputs open. In
*   the drawn line each stands at the end of its tap's own short route (layout/ord_line.tcl, docs/layout.md), in
*   place of the one dummy ord_ahd (XAHDD) whose five inputs in one row were 37 to 211 um from the odd taps.
* The matched path repeats T0's load on FI: the dummy ord_dcell XDFI stands for the first stage's input, the
* mux copy's T0 input for ord_dmux2's, and the mux copy's T1 input (tied to FI) for ord_dsm's clock input, with
* the same wire. ord_dsm's clock input is a pfet_01v8_hvt of W = 0.79 and an nfet of 0.52 (1.31 um of gate,
* about 2 fF); the mux input is 1.3/0.65 (1.95 um, about 3 fF): FI carries about 1 fF more than T0, which its
* strong driver (ord_ibuf's output inverter) should turn into about 1 ps (an estimate, not separated by a run; the
* line bench's c<b>_<end>_ps give the matched path's whole error, -26 to +59 ps at tt).
* The mux copy has D tied to VSS, so it always passes its T0 input (FI), and with T1 on the same net its
* both-low window and its flop see the same edges as ord_dmux2 does: its delay is ord_dmux2's.
* Its output FM drives ord_hcell, and F drives ord_pfd's F input (a flop clock), as R drives ord_pfd's R input.
*
* Wire loads (estimates at the kit's figure for an isolated met1 wire over field, area and both edges,
* 0.085 fF/um, from its technology LEF): VN, VP, EN and ENB each run the length of the line, about 200 um
* (17 fF each; VN and VP are small next to the starving gates' hundreds of fF); VBN runs about 20 um from the bias to the converter
* beside it (1.7 fF); each tap T0 .. T10 and FI runs about 20 um to the next stage, its mux input and its ord_ahd input (1.7 fF each, the same on every tap so as
* not to unbalance the stages). The even taps' and T0's routes out to ord_ahd and ord_dsm are ord_core's (about
* 20 um to ord_ahd, 1.7 fF, and 40 um to ord_dsm, 3.4 fF, estimates there); this level repeats them where the
* matching needs them: CW_T1A .. CW_T9A, 1.7 fF on each odd tap, the same 20 um to its dummy flop's D pin,
* so that every stage drives the same load; CW_FIDSM, 3.4 fF on FI, the 40 um that T0 runs to ord_dsm, so that
* FI keeps T0's load.
* Junction capacitance of the kit cell of this level: XENB (sky130_fd_sc_hd__inv_1) drives ENB from one
* pfet_01v8_hvt of W = 1.0 and one nfet_01v8 of W = 0.65 (the kit's netlist carries no junction areas); at the
* project's rule (ad = 0.29*W, pd = 2*(W + 0.29)) the kit's models give 0.29 + 0.23 fF over a full swing (a
* one-off ngspice trial at tt, 2026-12-19): CJ_ENB 0.5 fF. ENB is static in use.
*
* Reach (the largest extra delay of the returned clock after the tree with which calibration still locks): the
* fastest the IP's path from REF to FB can be is t_fix + 6 d_min, with t_fix = REF to T0 (ord_ibuf) + T6 to TM
* (ord_tmux5) + TM to TREE (ord_obuf) + TREE to FB (the tree) and d_min band 00's stage at the top of the control
* range (VC = 1.3 V); a lock at one period then leaves P - (t_fix + 6 d_min) for the extra delay. bench model
* measures t_fix from its own line deck and works reach_ps on the model with the logic's calibration. With
* ord_tmux5's one transmission-gate level, ord_ibuf sized for speed and ord_obuf an inverter pair (each measured in
* its block deck at ss: T6 to OUT 378.9 -> 234.3 ps, REF to T0 130.3 -> 96.8 ps, TM to TREE 142.0 -> 117.8 ps, rising;
* docs/failures.md), bench model at ss and 400 MHz gave t_fix 1264 ps and reach_ps 320 (signoff sim, 2026-12-20,
* schematic netlists), against t_fix 1470 ps and reach_ps 110 before; the drawn line is to take some of that back.
* Standby: EN low turns ord_bias off (VBN clamped to VSS: the converter's floor mirror off). The input stages (XIB and XIBF, both ord_ibuf) are gated by EN, so a reference
* still running in standby stops there and no tap moves; the dummies XLT2 .. XLT5 (ord_tload) rest with their taps. EN low also turns ord_vcvt's current off and clamps VN
* to VSS and VP to VDD, which starves every stage off; EN low and ENB high also park every stage (X high, OUT low,
* ord_dcell and ord_hcell), so no node of the
* line floats and no stage fights the next: the line then draws leakage only, and leaves standby from a known state.
.subckt ord_line REF FB VC EN B0 B1 SEL0 SEL1 SEL2 SEL3 SEL4 D T0 T2 T4 T6 T8 T10 TM R F VN VP VBN VBP VDD VSS
* bias, control converter and the parking enable
XBI EN VBN VBP VDD VSS ord_bias
XVC VC EN VBN VN VP VDD VSS ord_vcvt
CW_VBN VBN VSS 1.7f
XENB EN VSS VSS VDD VDD ENB sky130_fd_sc_hd__inv_1
CW_VN VN VSS 17f
CW_VP VP VSS 17f
CW_EN EN VSS 17f
CW_ENB ENB VSS 17f
CJ_ENB ENB VSS 0.5f
* input stage and the ten stages
XIB REF EN T0 VDD VSS ord_ibuf
XD1 T0 T1 VN VP B0 B1 EN ENB VDD VSS ord_dcell
XD2 T1 T2 VN VP B0 B1 EN ENB VDD VSS ord_dcell
XD3 T2 T3 VN VP B0 B1 EN ENB VDD VSS ord_dcell
XD4 T3 T4 VN VP B0 B1 EN ENB VDD VSS ord_dcell
XD5 T4 T5 VN VP B0 B1 EN ENB VDD VSS ord_dcell
XD6 T5 T6 VN VP B0 B1 EN ENB VDD VSS ord_dcell
XD7 T6 T7 VN VP B0 B1 EN ENB VDD VSS ord_dcell
XD8 T7 T8 VN VP B0 B1 EN ENB VDD VSS ord_dcell
XD9 T8 T9 VN VP B0 B1 EN ENB VDD VSS ord_dcell
XD10 T9 T10 VN VP B0 B1 EN ENB VDD VSS ord_dcell
CW_T0 T0 VSS 1.7f
CW_T1 T1 VSS 1.7f
CW_T2 T2 VSS 1.7f
CW_T3 T3 VSS 1.7f
CW_T4 T4 VSS 1.7f
CW_T5 T5 VSS 1.7f
CW_T6 T6 VSS 1.7f
CW_T7 T7 VSS 1.7f
CW_T8 T8 VSS 1.7f
CW_T9 T9 VSS 1.7f
CW_T10 T10 VSS 1.7f
CW_T1A T1 VSS 1.7f
CW_T3A T3 VSS 1.7f
CW_T5A T5 VSS 1.7f
CW_T7A T7 VSS 1.7f
CW_T9A T9 VSS 1.7f
* tree mux and dither mux
XTM T6 T7 T8 T9 T10 SEL0 SEL1 SEL2 SEL3 SEL4 TM VDD VSS ord_tmux5
XDM T0 T1 D R VDD VSS ord_dmux2
* dummy loads: a mux input on T2 .. T5, an eleventh stage's input on T10, a kit flop's D pin (ord_ahd's input) on each odd tap
XLT2 T2 VDD VSS ord_tload
XLT3 T3 VDD VSS ord_tload
XLT4 T4 VDD VSS ord_tload
XLT5 T5 VDD VSS ord_tload
XD11 T10 LT11 VN VP B0 B1 EN ENB VDD VSS ord_dcell
XAH1 VSS T1 VSS VSS VDD VDD AQ1 sky130_fd_sc_hd__dfxtp_1
XAH3 VSS T3 VSS VSS VDD VDD AQ3 AQN3 sky130_fd_sc_hd__dfxbp_1
XAH5 VSS T5 VSS VSS VDD VDD AQ5 AQN5 sky130_fd_sc_hd__dfxbp_1
XAH7 VSS T7 VSS VSS VDD VDD AQ7 AQN7 sky130_fd_sc_hd__dfxbp_1
XAH9 VSS T9 VSS VSS VDD VDD AQ9 AQN9 sky130_fd_sc_hd__dfxbp_1
* matched feedback path: FB -> input stage copy -> dither mux copy -> half stage -> F
XIBF FB EN FI VDD VSS ord_ibuf
CW_FI FI VSS 1.7f
CW_FIDSM FI VSS 3.4f
XDFI FI LFI VN VP B0 B1 EN ENB VDD VSS ord_dcell
XDMF FI FI VSS FM VDD VSS ord_dmux2
XHC FM F VN VP B0 B1 EN ENB VDD VSS ord_hcell
.ends ord_line
