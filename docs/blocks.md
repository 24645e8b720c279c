# Ordith: blocks, ports and figures

One page that fixes names, so that blocks, benches and logic can be built side by side. The
project keeps its own copy (docs/blocks.md) and may add ports a design needs; it states each change there.
Supplies are VDD (1.8 V, the corner's {vdd}) and VSS. Signals are 0/VDD CMOS unless said.
Every block's enable (EN, or EN_B active low) turns its static current off for standby.

## Signal path

    REF pin -> ord_line: T0 .. T10 (ten ord_dcell; B0,B1 set the band; VN,VP from ord_vcvt)
       T6..T10 -> ord_tmux5 (SEL4..0, one-hot) -> TREE pin -> [replica tree] -> FB pin
       T0, T1  -> ord_dmux2 (D from ord_dsm) -> R input of ord_pfd
       FB pin  -> matched path (copies of the line's input stage and of ord_dmux2, plus half a stage) -> F input
                  of ord_pfd, so that the span T0..T1 is centred on REF: K = 16 aligns FB with REF at zero offset
       ord_pfd -> ord_cp -> VC node = ord_lpf -> ord_vcvt -> line
       ord_bbpd (REF against FB, each through the same buffer) -> logic;   ord_ahd (taps against REF) -> logic
       ord_div4 (REF/4) clocks the logic ord_ctrl, which sets band, tap, fine code K, HOLD and EN

## Analog and transistor blocks (leaf cells: xschem schematics)

| Cell | Ports, in order | What it is |
|---|---|---|
| ord_bias | EN VBN VBP VDD VSS (more outputs as the design needs them) | Constant-gm (beta-multiplier) bias with start-up: the reference current for what no other block sets (the converter's keep-alive floor, the pump's follower tails, the hold level's replica); off with EN low |
| ord_vcvt | VC EN VN VP VDD VSS | Control converter: VC to the line's NMOS and PMOS starving gates |
| ord_dcell | IN OUT VN VP B0 B1 VDD VSS | One current-starved inverter stage with a 2-bit switched load (four bands) |
| ord_tmux5 | T6 T7 T8 T9 T10 SEL0 SEL1 SEL2 SEL3 SEL4 OUT VDD VSS | 5:1 transmission-gate tree mux; retimes each select change into the window where old and new taps are both low |
| ord_dmux2 | T0 T1 D OUT VDD VSS | 2:1 transmission-gate dither mux to the detector's reference input; D=1 picks T1; switches only while both taps are low |
| ord_dsm | CK RST_B K0 K1 K2 K3 K4 D VDD VSS | First-order 5-bit delta-sigma modulator at the reference rate: D is the accumulator's carry, mean K/32 (transistors; kit cells' transistor netlists may serve) |
| ord_pfd | R F UP UP_B DN DN_B VDD VSS | Phase-frequency detector with a delay in its reset |
| ord_cp | UP UP_B DN DN_B OUT EN VBN VBNC VBP VBPC VDD VSS | Cascoded charge pump |
| ord_lpf | VC HOLD VDD VSS | Second-order passive filter of res_high_po and cap_mim_m3_1; HOLD ties VC to mid-range through a switch |
| ord_bbpd | CK D Q VDD VSS | Bang-bang flop: samples D (the returned clock) at CK (the reference); Q=1 when the returned clock leads |
| ord_ahd | CK RST_B T2 T4 T6 T8 T10 HARM VDD VSS | Anti-harmonic detector: samples taps at the reference; HARM=1 when the line spans two periods |
| ord_div4 | CK RST_B Q VDD VSS | TSPC divide-by-4 of the reference: the logic's clock |
| ord_obuf | IN EN OUT VDD VSS | Output buffer that drives the tree; OUT low when EN is low |

Levels above, hand-written SPICE that instantiate nothing but leaves: `ord_line` (ord_vcvt, ten ord_dcell,
ord_tmux5, ord_dmux2, the matched feedback path and dummy loads; the one drawn block), `ord_core` (every analog
block), `ordith` (the IP). A leaf that the matched path needs (a half stage, say) is added to docs/blocks.md.

## The IP and its logic

`ordith` pins: REF FB STBY_REQ RST_B, register port REG_EN REG_WE REG_ADDR[2:0] REG_WDATA[7:0] REG_RDATA[7:0]
(synchronous to the logic clock), TREE LOCK LOL STATUS[9:0] (band[1:0], coarse tap[2:0] as 0..4 for taps 6..10,
fine code[4:0]), VDD VSS. The replica tree is a bench fixture, not part of the IP: six sky130_fd_sc_hd clock
buffers with stated wire loads, on its own supply VDDT so that power excludes it.

`ord_ctrl` (SystemVerilog, clocked by ord_div4): band and coarse search with HOLD set, successive-approximation
search of K on ord_bbpd, revalidation, lock and loss-of-lock detection, restart on HARM, standby entry and exit
with kept codes, the register block, and a FAIL status when the returned clock is beyond reach.

## Benches and their figures (printed as `name = value`)

| Bench | Figure | Definition |
|---|---|---|
| line | stage_min_ps, stage_max_ps | (t(T10) - t(T0))/10 at 50% crossings, least over bands at the fast end of the control range, greatest at the slow end; the range is the one over which ord_cp's up and down currents match within 10% |
| line | band_overlap_pct | for adjacent bands, the delay range that both reach over the narrower band's range, x100; the worst pair |
| loop | hold_err_ps | FB rising edge minus REF rising edge (pins, 50%), wrapped to one period, as a 32-cycle running mean; the largest magnitude over the 64-cycle hold window at the end of the run |
| loop | power_mw | mean power from VDD over the same 64 cycles (the tree's VDDT excluded; the logic's own power not included; on the drawn line's extraction the analog part alone fails the row) |
| loop | hold_drift_ps | the 32-cycle running mean at the hold window's end minus at its start: the loop has settled when it is small |
| agree | step_err_pct | after a 100 ps step in the returned clock's phase (FB switched by ideal switches, ngspice's S element, between the tree's output and the end of a kit buffer chain of about 100 ps that the tree's output also drives: the chain loads the tree alike before and after the step and the switches add no delay, so that nothing but the step enters the loop; the step's size measured in the same run, the model given that size; a copy of a fixture in front of REF does not take a fixture's delay out of the loop, which locks on its own delay from the REF pin to the FB pin), FB minus REF averaged over each period of the modulator's pattern, transistors against the model with this corner's block figures, largest difference over at least three loop time constants after the step, as % of the step. (A step in REF's phase is not used: in a DLL it reaches FB one period later, so its response is one cycle and a tail of a few ps.) |
| spe | static_err_ps | signed mean FB minus REF after the trim on ord_bbpd, for one mismatch sample |
| model | fref_over_bw, pm_deg | f_ref over the closed-loop -3 dB bandwidth; phase margin (z-domain model) |
| model | dj_pp_ps | peak-to-peak returned-clock deviation from the dither in steady state, worst of the 32 codes |
| model | cold_lock_us, relock_us | reset, or standby exit, to LOCK; the logic's RTL in Icarus around the model; relock worst over standby lengths |
| model | rj_rms_ps | random jitter estimate, 10 kHz to f_ref/2, from simulated sensitivities and device noise |
| model | reach_ps | the largest extra delay of the returned clock (added after the replica tree) with which the logic's calibration still ends in LOCK on the model, at this corner and frequency; the least extra delay likewise as reach_min_ps (negative: a faster tree) |
| standby | current_ua | VDD current in standby, codes kept, the logic's leakage included: the larger of REF running (a cluster's reference does not stop when the cluster sleeps) and REF stopped, each read after every node has settled |
| logic | failures, cases | the logic's self-checking cocotb bench around the model |
| reset | unknown_outputs | outputs still X or Z after reset in Icarus |
| flow | route_violations, setup_slack_ns, hold_slack_ns | stock OpenROAD flow on ord_ctrl, slow and fast corners with a 5% derate, worst of both |

The reference frequency reaches benches as {fref_mhz} in decks and $SIGNOFF_FREF_MHZ in commands.

## Changes made by the project

Leaves that the matched feedback path and the line need, added to the table above:

| Cell | Ports, in order | What it is |
|---|---|---|
| ord_ibuf | IN EN OUT VDD VSS | The line's input stage: a gated CMOS buffer from the REF pin to T0 (a NAND2 of IN and EN, then an inverter; OUT = IN and EN). The matched path and the bang-bang flop's inputs use copies of it, so that REF and FB see the same delay |
| ord_hcell | IN OUT VN VP B0 B1 EN ENB VDD VSS | Half a stage: a non-inverting starved cell with half of ord_dcell's delay at every band and VC, closing the matched path to the detector's F input |
| ord_tload | IN VDD VSS | A dummy mux input for the line's taps T2 .. T5: ord_tmux5's input inverter with its output loaded as that inverter's is (an off tree-gate pair's junctions, two window-gate pairs' gates, the same wire), switching nothing downstream, so that every tap carries one mux input |

Ports changed from the table above, so that the loop gain holds over bands, taps, 200 to 400 MHz and corners
(docs/loop-design.md) and so that standby parks every node:

| Cell | Ports, in order | What changed |
|---|---|---|
| ord_dcell | IN OUT VN VP B0 B1 EN ENB VDD VSS | EN low (ENB high) parks the stage: X high, OUT low, no static current |
| ord_hcell | IN OUT VN VP B0 B1 EN ENB VDD VSS | the same parking |
| ord_ibuf | IN EN OUT VDD VSS | EN added (it was IN OUT VDD VSS): EN low holds OUT low, so that a reference still running in standby toggles nothing inside the IP; every copy (REF's, FB's, the three in ord_core) has EN on the IP's EN (the line's dummy mux inputs were copies of it too until ord_tload took their place) |
| ord_cp | UP UP_B DN DN_B OUT EN VN VP IP0 IP1 IP2 IP3 IP4 VBNC VBPC VBN VDD VSS | the pump mirrors the line's starving gate VN: Icp = (1 + c)/80 of four starving units' current, c = IP4..IP0 = 0..31 from the logic; it makes its own cascode gates VBNC and VBPC (outputs); VBN (input, after VBPC) is ord_bias's VBN, the gate of its nfet W=2 L=2 diode: the dummy node's follower takes its two tails from it (ten W=2 L=2 units each, about 100 uA at IREF = 10 uA), passed inside only while EN is high |
| ord_vcvt | VC EN VBN VN VP VDD VSS | VBN in (from ord_bias): the gate of the keep-alive floor's mirror, so the floor below the control range is a fixed share of the bias's IREF (58.8, 58.2 and 68.2 uA of the line's 8-unit current at VC = 0.3 V at tt, ss and ff: blk_ord_vcvt, schematic netlists, 2026-12-19) |
| ord_lpf | VCP VC HOLD EN VBP VDD VSS | the pump drives VCP (C1), the line's converter gate VC sits behind R with C2 (the ripple pole is from the pump's current to VC, 1/(2 pi R C1 C2/(C1 + C2))); HOLD ties both to the hold level, made by a replica of the converter's VC device and its degeneration carrying half of IREF from VBP (a mirror from ord_bias), so the coarse search holds at one line current (243.7, 235.1 and 271.1 uA of 8-unit current at VC = 0.677, 0.677 and 0.680 V at tt, ss and ff: blk_ord_lpf, 2026-12-19); it draws current only while HOLD and EN are high |
| ord_ahd | CK RST_B T2 T4 T6 T8 T10 SEL2 SEL3 SEL4 HARM VDD VSS | reads the even taps only up to the selected one: HARM=1 when the span from T0 to that tap exceeds one period |
| ord_div4 | CK RST_B EN Q VDD VSS | EN low parks it (internal reset RST_B and EN), nothing floating once CK stops |
| ord_obuf | IN EN OUT VDD VSS | the ports are the table's; EN drives nothing inside: OUT = IN, and OUT is low in standby because the line parks TM low (EN low parks every stage with its output low, and ord_tmux5's OUT is low with every tap low) |
| ord_line | REF FB VC EN B0 B1 SEL0 SEL1 SEL2 SEL3 SEL4 D T0 T2 T4 T6 T8 T10 TM R F VN VP VDD VSS | VN and VP out, for the pump's mirror; ENB made inside; an ord_bias of its own inside, for the converter's floor (no port for it) |
| ord_core | REF FB B0 B1 SEL0 SEL1 SEL2 SEL3 SEL4 K0 K1 K2 K3 K4 IP0 IP1 IP2 IP3 IP4 HOLD EN RST_B TREE BBQ HARM LCLK VDD VSS | the pump code IP4..IP0; the pump is off while HOLD is high (its EN is EN and not HOLD) |

ord_obuf stays between ord_tmux5 and the TREE pin. Driving the tree's root from the mux's own output inverter was
measured (1.5/7.8 in place of 1.0/2.6 on the schematic line at ss, band 00, VC 1.3 V: T6 to the root buffer's
output 424.5 ps rising at 400 MHz against 456.5 with ord_obuf; Design failures, "The fixed path's output stage")
and not taken: the saving was measured with the former mux's light M, the mux of kit cells carries 28 fF of drawn
wiring on M, which the larger inverter's gate (9.3 um against 3.6) would load further, the tree clock's falling
edge came about 200 ps later, and the specification names an output buffer among the IP's blocks.

ord_tmux5 keeps its ports and its function; it is no longer a tree: each tap's inverter drives one transmission gate
straight onto the output node, the five gates' selects decoded one-hot from the Gray-coded state that its latches
keep (cells/ord_tmux5.sch).

ord_bias, the specification's constant-gm bias, has the ports EN VBN VBP VDD VSS, as the block page now gives them
(this copy's table above still lists VBNC and VBPC: the pump makes its own cascode gates, so they are not outputs of
the bias). IREF is 10 uA
nominal at tt. VBN is the gate of a diode-connected nfet_01v8 W=2 L=2 carrying IREF: a mirror device of the same W
and L sinks IREF. VBP is the gate of a diode-connected pfet_01v8 W=4 L=2 carrying IREF: a device of the same W and L
sources IREF. EN low: no static current, VBN at VSS and VBP at VDD, every mirror off. Its loads: the converter's
keep-alive floor (VBN, inside ord_line), the filter's hold replica (VBP, in ord_core) and the pump's follower
tails (VBN, in ord_core). The IP has one ord_bias, inside the drawn line beside the converter: ord_line has the
ports REF FB VC EN B0 B1 SEL0 SEL1 SEL2 SEL3 SEL4 D T0 T2 T4 T6 T8 T10 TM R F VN VP VBN VBP VDD VSS, VBN and VBP its
bias's outputs, which ord_core takes to the pump and the filter (ord_core had a second bias before). The pump's main currents stay mirrored from the
line's own (a fixed bias could not suit pump currents from about 1 to 170 uA).

The logic ord_ctrl (rtl/ord_ctrl.sv) has the ports LCLK RST_B STBY_REQ BBQ HARM REG_EN REG_WE REG_ADDR[2:0]
REG_WDATA[7:0] in and REG_RDATA[7:0] BAND[1:0] SEL[4:0] K[4:0] IP[4:0] HOLD EN LOCK LOL STATUS[9:0] FAIL out. EN is
combinational from STBY_REQ (ord_div4 parks with EN low, so the logic's clock stops in standby), and HOLD stays high
through standby. The loop bench's stand-ins for the logic's registers run on a supply of their own (VDDL), so that
power_mw is the IP's VDD alone (the tree's VDDT and the stand-ins' VDDL excluded).

Each leaf also has a block deck, benches/blocks/CELL.sp, run as the signoff bench `blk_CELL` (no row judges them).

Bench agree's step fixture follows the block page's definition (its row above): ideal switches (ngspice's S element,
1 ohm on, 1 Tohm off, each on a control source of its own) put the FB pin first on the tree's output and then on the
end of a kit buffer chain that the tree's output drives all through, so before the step the returned clock is the
tree alone and no copy of a fixture stands in front of REF. The chain is copies of the tree's own leaf cell,
sky130_fd_sc_hd__clkbuf_16 (its merged copy, as the tree's), so that the FB pin's edge is the same from the chain as
from the tree: one at tt and ss and two at ff, the count nearest 100 ps (85.3 and 124.1 ps at tt and ss, one 62.9 ps
at ff, in bench agree's runs; model/agree.py, STEP_CHAIN; a chain of buf_1 slowed FB's edge and with it the input
stages, docs/failures.md); the
step is read from the IP's TREE pin to the FB pin, so it also holds the tree's own change as the FB pin's load
moves from the tree's output to the chain's end.

Bench search (benches/search.py, the project's row search_crossing at ff, 125 C) runs the logic's coarse search on
one corner's transistor readings. One deck: ord_core whole with the replica tree at 200 MHz, HOLD high and VC not
forced (ord_lpf's hold gives it), SEL at tap 8, K = 16, IP = 0, the band stepped 0, 1, 2, 3 in one transient (band
0 for 28 cycles, then eight cycles a band, each read five edges after its switch), and a copy of ord_bbpd behind
its input-stage copies whose input is swept one 15 ps step a cycle. In HOLD the PFD still pulses and each UP pulse
shares the charge of ord_cp's idle node DUM (200 fF, left near 1.6 V by the operating point) onto VCP: VC rose by
0.2 V in a trial and took about 50 cycles to come back. In use INIT_HOLD gives it that time; the bench runs the
operating point first and starts DUM and ord_cp's switch nodes at its VCP (VC itself is free). Then rtl/ord_ctrl.sv
in Icarus (benches/search_tb.sv) on the flags that the readings give at each frequency, and the judge:

| Figure | Definition |
|---|---|
| td_bB_ps, t_fix_bB_ps | band B's (T10 - T0)/10, and (FB - REF) - 8*td at the pins, on its read edge |
| fbb_shift_bB_ps, fbb_shift_ps | s_f: FBB's high time (ord_bbpd's D after its ord_ibuf) less half a period; their mean |
| refb_shift_ps | s_r: REFB's high time (ord_bbpd's CK) less half a period, mean over bands |
| flop_window_ps | w: from the flop copy, REFB's high time less the FBB rise (after REFB's rise) above which the flop's output reads 1: a rise of FBB later than w before REFB's fall no longer clears the output that REFB's rise set |
| G(b, N) | the detector's view of FB - REF for tap N of band b: t_fix_b + N*td_b + (FBB - FB) - (REFB - REF); x = G mod T |
| BBQ(b, N, T) | 0 (lag) when x < T/2 + s_r - w; 1 (lead) when also x > T/2 - s_f (FBB high at REFB's rise); between the two (only when s_f < w - s_r) the flop keeps its last output. s_f, s_r and w are fixed offsets in ps at every frequency; the flop's few-ps offset at x = 0 (bench model's bb_offset) is not included |
| bbq_offset_bB_ps | T/2 less the lead boundary, min(s_f, w - s_r) |
| HARM(b, N, T) | model/loop_model.py's harm_decode with td_b and T |
| bbq_checked | bands whose transistor BBQ at 200 MHz, tap 8, was compared with the rule (x more than 30 ps from every boundary); a disagreement fails the bench |
| missed_crossings | of 801 reference frequencies, 200 to 400 MHz in 0.25 MHz steps, those where some pair with HARM low closes (floor(G/T) = 1 and BBQ not a lead: the loop closes on it by raising VC a little) and the search does not end on such a pair: RELEASE from the search (found) or from the first pair's trial on a pair that does not close, FAIL, or neither within 3000 LCLK cycles |
| missed_lo_mhz, missed_hi_mhz | the lowest and highest missed point (printed when one is missed) |
| missed_OUTCOME_points | the missed points by outcome (found, trial, fail, none), each with its lowest and highest point when there is one |
| unreached_points | the points where no pair with HARM low closes: beyond the line's reach at the hold level, where no search can lock (the logic's lock lies past a period by design: below one the detector pairs each returned edge with the reference edge before it); with unreached_lo_mhz and unreached_hi_mhz when there is one |
| reach_lo_mhz | 1/G of the slowest pair: below it no pair reaches one period at the hold level |
| inversions | adjacent pairs of the table's order (rtl/ord_ctrl_table.svh) whose G does not increase |
| worst_excess_pct | the largest (G - T)/(N*td_b) over the good found and trial outcomes, x100: the share of the pair's line delay that VC must remove |
| g_pair_I_ps | G of table index I |
| vc_hold_v | VC at the read edges (mean over bands): where the hold leaves it with the PFD running |
| cpu_s | CPU seconds of the ngspice, iverilog and vvp processes |

### The drawn line in the benches

ord_line, the one drawn block, is a cell of its own in signoff/ordith.toml (`[[cell]] ord_line`, schematic
cells/ord_line.spice), and every bench that holds the line takes its netlist from signoff, never from the file:

- How signoff hands a bench a cell. A cell with no layout key is its schematic: signoff writes the cell's subcircuit
  and every subcircuit under it (found in the cell's own file, then in the other listed cells' netlists, then in the
  kit's) into the run's `cells.spice`. For ord_line that is the hand-written level over the leaves'
  build/netlists/LEAF.spice, with every wire and junction estimate (CW_*, CJ_*) of the level and of its leaves: the
  circuit that the benches simulated when they included cells/ord_line.spice. In this configuration's kind
  (models), a cell is simulated from its layout only when its entry has a layout key (or extracted, parasitics or
  netlist); then `cells.spice` holds its extraction first (signoff's build/extracted/CELL.spice, written again in
  the run's netlists/ folder): one flat `.subckt CELL` with the schematic's ports in their order, Magic's devices
  with their junctions and the drawn wiring as capacitors `Cw*`, inner nets named `x1_n` for the schematic's
  `x1/n`, and none of the schematic's ideal elements. ngspice keeps a subcircuit's first definition and ignores a
  later one (with a warning). `signoff sim ... --schematic` makes every cell its schematic.
- A deck bench (bench line, blk_ord_ahd) gets the cells it instantiates: signoff reads the deck with the project's
  .include files read in, drops every definition of a listed cell from it, finds the listed cells that the deck
  instantiates from its top (not those inside a listed cell), and includes their netlists ahead of the deck. Under
  an extraction it rewrites a probe `xl.x1.n` as `xl.x1_n`. The decks now instantiate ord_line with no include.
- A command bench (loop, model, agree) gets, in $SIGNOFF_NETLIST, the netlists of the cells of its `cell` list
  (the extracted ones first), and in $SIGNOFF_HEADER the corner's models; $SIGNOFF_CORNER, _PROCESS, _VDD, _TEMP,
  _SEED, _DIR and the point's parameters (_FREF_MHZ) are set, and it is given no argument. No variable says
  whether a cell is its schematic or its extraction, and probes are not rewritten: the netlist's text alone tells.
  benches/loop.py's `line_view` reads it (ord_line's first definition flat, every instance a kit device: the
  extraction; instances of leaves: the schematic), each deck names the view it ran in a comment, and the line's
  ports come from $SIGNOFF_NETLIST (`subckt_ports`, the first definition). The line's schematic netlist repeats
  the leaves and kit cells under it, so the three benches list ord_line last (the first definition of each leaf is
  then its own netlist's, as before) and their decks include a copy of $SIGNOFF_NETLIST with every repeat taken out
  (`first_definitions`, the circuit ngspice builds from it; cells_first.spice in the run folder): ngspice 45 failed
  on the repeats in bench model's pump deck (docs/failures.md, "The drawn line in the benches").
- The switch to the drawn line is one key, `layout = "build/gds/ord_line.gds"` on `[[cell]] ord_line`. The cell's
  schematic keeps its estimates: signoff's extraction sets a schematic's ideal elements aside when it matches the
  layout and names the nets, so it is the same file with or without them (build/extracted/CELL.spice of
  ord_tload, ord_dmux2 and ord_tmux5 from `signoff extract` against their netlists with and against them without
  their CW_* and CJ_* lines: byte for byte the same, a scratch configuration under build/, 2026-12-20). With the
  key, every estimate inside the line goes (the extraction carries the drawn wiring), and the estimates outside it
  stay (ord_core's, the benches'). The LVS netlist without ideal elements (build/lvs/ord_line.spice) is for the
  line's own configuration of kind analog, whose LVS refuses ideal elements; as this cell's schematic it would
  move the schematic rows before any extraction replaced the estimates: bench line at tt on a stand-in of it (the
  level and its nine leaves with every CW_* and CJ_* line taken out, under build/, through a scratch configuration;
  `signoff sim`, 2026-12-20) read stage_fast 108.7 ps against 116.8, stage_slow 1193 against 1216 and band_overlap
  53.13 against 55.75% (its copies of ord_ibuf and ord_ahd stood for the bench's loads outside the line too).
- What the switch does not reach: the decks that build the line's part from its leaves, not from ord_line (bench
  model's pump deck, whose VN and VP come from ord_vcvt, twelve ord_dcell and ord_hcell with ord_line's 17 fF
  estimates; its filter deck's converter; bench tuning's stage chains; the leaves' block decks), and the leaves
  used outside the line (ord_core's ord_ibuf copies, ord_ahd, which are not drawn). While ord_line is listed, a
  leaf's own layout key does not reach the copies inside the line in a deck bench (signoff does not look inside a
  listed cell); a trial of the line on its leaves' extractions gives ord_line a netlist of its own instead.

What an extracted line would cost (an estimate, from trials on the drawn leaves, 2026-12-20; the top cell is not
drawn). A line of the nine leaves' extractions (build/extracted/LEAF.spice, `signoff extract` on a scratch
configuration under build/, capacitance only) holds 1,347 devices and 4,820 capacitors against the schematic's 894
devices and 118 capacitors, each instance counted once whatever its m. The twelve ord_dcell give 696 of those
devices (26 each in the schematic, whose starving NMOS are one device with mult = 8; 58 in the drawing, whose
strips are one device a finger with a dummy at each end) and 1,932 of the 4,743 wiring capacitors. The top cell's
own wiring will add capacitors, not devices. Runs through scratch configurations that give ord_line a netlist of
the level over those extractions (`signoff sim`, tt; the machine was shared with other runs, so each pair below ran
side by side; CPU-s are user plus system time, of the whole `signoff sim` for bench line, of the ngspice run for
loop's deck):

| Bench | Schematic line | Line on its leaves' extractions | Ratio |
|---|---|---|---|
| line (the deck before commit a5de573) | 275.6 and 299.2 CPU-s (41,171 iterations, 7,706 equations) | 521.0 CPU-s (40,281, 9,971), band 3's slow run cut at 16 ns | 1.74 to 1.89 |
| line (the deck of commit a5de573) | 361.0 CPU-s (43,647 iterations) | 568.0 CPU-s (45,376), band 3's slow end lost its pulse | 1.57 |
| loop's deck cut to 32 cycles (a scratch script) | 227.0 CPU-s, 7.09 a cycle | 336.8 CPU-s, 10.52 a cycle (not locked) | 1.48 |

On the CI budget of the clean-clone run of fedf5a1 (README, 198.2 CPU-minutes, 33 minutes on 8 cores), with bench
line x 1.75 and 6% more for its new slow-end stop, bench loop and agree's transistor run x 1.48, and bench model and
agree's block decks x 1.48 (their line decks, 65% of bench model's CPU at tt, x 1.75; the pump, filter and bang-bang
decks, which do not hold ord_line, unchanged): line 17.1 -> 31.7, loop 57.4 -> 85.0, model 48.1 -> 71.2, agree 74.6
-> 110.4, logic and reset 1.0: about 300 CPU-minutes, and about 150 minutes on 2 cores, past CI's 120. On 8 cores the
run is as long as its longest bench plus the unit tests (33 minutes against agree at ss, 29.3): agree at ss would
take about 43.4 CPU-minutes (its block decks, taken as bench model's at ss, 6.4, and the rest, its 243-cycle
transistor run, 22.9, each x 1.48), so the whole run about 48 minutes, past the 45; loop at ff would take about 30. Not counted: the top cell's wiring, and any
change in the cycles that the loop benches need once their presets follow the drawn line.
