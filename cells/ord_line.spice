* ord_line: the delay line of Ordith, hand-written SPICE that instantiates leaf cells only (the one drawn block).
*
* Topology:
*   REF -> ord_ibuf -> T0 -> ten ord_dcell -> T1 .. T10 (each stage non-inverting; B1,B0 set the band, 00 fastest)
*   VC, EN -> ord_vcvt -> VN, VP, the starving gates of every stage and of the half stage
*   T6 .. T10 -> ord_tmux5 (SEL4..0, one-hot) -> TM, the tree drive (to ord_obuf outside)
*   T0, T1 -> ord_dmux2 (D from ord_dsm; D=1 picks T1) -> R, the detector's reference input
*   FB -> ord_ibuf copy -> FI -> ord_dmux2 copy (passes FI) -> FM -> ord_hcell (half a stage) -> F, the detector's
*   other input. R's mean over the dither is T0 plus K/32 of a stage, F is FB through the same buffer and mux plus
*   half a stage, so with the fine code K at 16 (the dither's mean half a stage) F aligns with R when FB aligns
*   with REF: the trim range of the fine code is centred on zero offset.
*   T0, T2, T4, T6, T8, T10 are brought out: T0 clocks ord_dsm, and ord_ahd samples the even taps.
*
* Equal loads. Every stage's delay depends on what its output drives, so every tap T1 .. T10 carries the same
* load inside the line: the next stage's input (a real ord_dcell) and one mux input (an inverter of W = 0.65/1.3,
* the same in ord_dmux2 and ord_tmux5).
*   T1 drives ord_dcell 2 and ord_dmux2's T1 input;  T6 .. T9 drive the next ord_dcell and ord_tmux5's inputs;
*   T2 .. T5 drive the next ord_dcell and a dummy mux input: a copy of ord_ibuf with its output open, whose first
*   inverter has the mux inputs' very sizes (W = 0.65/1.3, L = 0.15);
*   T10 drives ord_tmux5's T10 input and a dummy ord_dcell (output open) in place of an eleventh stage.
* Outside the line, the even taps also carry ord_ahd's inputs and T0 ord_dsm's clock buffer: those loads are the
* parent's, and ord_core should give the odd taps equal dummies if ord_ahd's inputs are not negligible.
* The matched path repeats T0's load on FI: the dummy ord_dcell XDFI stands for the first stage's input, the
* mux copy's T0 input for ord_dmux2's, and the mux copy's T1 input (tied to FI, "tied to match") for ord_dsm's
* clock buffer (a sky130_fd_sc_hd__clkbuf_1 input, of the same order as one mux input).
* The mux copy has D tied to VSS, so it always passes its T0 input (FI), and with T1 on the same net its
* both-low window and its flop see the same edges as ord_dmux2 does: its delay is ord_dmux2's.
* Its output FM drives ord_hcell, and F drives ord_pfd's F input (a flop clock), as R drives ord_pfd's R input.
* ord_hcell's sizes were set in this very context (driven by an ord_dmux2 copy, loaded by a flop clock).
*
* Wire loads (estimates, met1 at 0.045 fF/um with fringe): VN and VP each run the length of the line, about
* 200 um (9 fF each, small next to the starving gates' 0.3 to 0.5 pF); each tap runs about 20 um to the next
* stage and its mux input (1 fF each, the same on every tap so as not to unbalance the stages).
*
* Standby: EN low turns ord_vcvt's current off and clamps VN to VSS and VP to VDD, which starves every stage
* off; the line then draws leakage only.
.subckt ord_line REF FB VC EN B0 B1 SEL0 SEL1 SEL2 SEL3 SEL4 D T0 T2 T4 T6 T8 T10 TM R F VDD VSS
* control converter
XVC VC EN VN VP VDD VSS ord_vcvt
CW_VN VN VSS 9f
CW_VP VP VSS 9f
* input stage and the ten stages
XIB REF T0 VDD VSS ord_ibuf
XD1 T0 T1 VN VP B0 B1 VDD VSS ord_dcell
XD2 T1 T2 VN VP B0 B1 VDD VSS ord_dcell
XD3 T2 T3 VN VP B0 B1 VDD VSS ord_dcell
XD4 T3 T4 VN VP B0 B1 VDD VSS ord_dcell
XD5 T4 T5 VN VP B0 B1 VDD VSS ord_dcell
XD6 T5 T6 VN VP B0 B1 VDD VSS ord_dcell
XD7 T6 T7 VN VP B0 B1 VDD VSS ord_dcell
XD8 T7 T8 VN VP B0 B1 VDD VSS ord_dcell
XD9 T8 T9 VN VP B0 B1 VDD VSS ord_dcell
XD10 T9 T10 VN VP B0 B1 VDD VSS ord_dcell
CW_T1 T1 VSS 1f
CW_T2 T2 VSS 1f
CW_T3 T3 VSS 1f
CW_T4 T4 VSS 1f
CW_T5 T5 VSS 1f
CW_T6 T6 VSS 1f
CW_T7 T7 VSS 1f
CW_T8 T8 VSS 1f
CW_T9 T9 VSS 1f
CW_T10 T10 VSS 1f
* tree mux and dither mux
XTM T6 T7 T8 T9 T10 SEL0 SEL1 SEL2 SEL3 SEL4 TM VDD VSS ord_tmux5
XDM T0 T1 D R VDD VSS ord_dmux2
* dummy loads: a mux input on T2 .. T5, an eleventh stage's input on T10
XLT2 T2 LT2 VDD VSS ord_ibuf
XLT3 T3 LT3 VDD VSS ord_ibuf
XLT4 T4 LT4 VDD VSS ord_ibuf
XLT5 T5 LT5 VDD VSS ord_ibuf
XD11 T10 LT11 VN VP B0 B1 VDD VSS ord_dcell
* matched feedback path: FB -> input stage copy -> dither mux copy -> half stage -> F
XIBF FB FI VDD VSS ord_ibuf
XDFI FI LFI VN VP B0 B1 VDD VSS ord_dcell
XDMF FI FI VSS FM VDD VSS ord_dmux2
XHC FM F VN VP B0 B1 VDD VSS ord_hcell
.ends ord_line
