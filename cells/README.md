# cells: how a leaf is written

Each leaf is an xschem schematic `cells/CELL.sch` with its symbol `cells/CELL.sym`; `make netlists` turns it into
`build/netlists/CELL.spice` with the kit's xschemrc. The levels above (`ord_line.spice`, `ord_core.spice`,
`ordith.spice`) are hand-written SPICE that instantiate leaves only. The ports of every cell, in order, are in
docs/blocks.md.

## The schematic

- Ports are `ipin.sym`, `opin.sym` and `iopin.sym` instances, written in the file in the port order of
  docs/blocks.md: xschem takes the subcircuit's port order from their order in the file.
- Nets are made by `lab_pin.sym` labels placed on device pins (no wires are needed). Pin offsets from a symbol's
  origin at rotation 0: `sky130_fd_pr/nfet_01v8.sym` and `pfet_01v8.sym`: G (-20,0), D (20,-30) for nfet and
  (20,30) for pfet, S the other of (20,±30), B (20,0). `res_high_po_*.sym`: P (0,-30), M (0,30), B (-20,0).
  `cap_mim_m3_1.sym`: c0 (0,-30), c1 (0,30). Kit standard cells (`sky130_stdcells/NAME.sym`, attributes
  `VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__`) are used only where a block's function is plain
  logic (the modulator's adder and registers, detectors' flops, the divider is transistors of its own).
- Every MOSFET carries numeric junction areas and perimeters: for a single finger of width W (um),
  `ad = as = 0.29*W`, `pd = ps = 2*(W + 0.29)`; for nf fingers the shared diffusions are counted
  (`ad = int((nf+1)/2)*W/nf*0.29`, `as = int((nf+2)/2)*W/nf*0.29`, perimeters likewise), written as numbers.
- A long net carries its estimated wire load as a `capa.sym` named `CW_net`, with its length, layer and the
  capacitance a micron used written in the text. The kit's technology LEF (sky130_fd_sc_hd__nom.tlef) gives, for an
  isolated wire over field, area plus both edges: met1 about 0.085 fF/um and met2 about 0.080 fF/um at twice the
  least width. The first estimates in ord_line and ord_core used 0.045 fF/um (one edge only), half of that; they
  are to be redone (docs/failures.md).
- The schematic's text (`T {...}`) gives the topology first, then every device's size and its reason, e.g.
  "MN2 W=2 L=0.3: 20 uA at VC = 0.9 V keeps the stage at 350 ps in band 2; L twice the minimum for flicker".

Some schematics and decks were first written out by one-off scripts that are not kept; the files here are the
sources and are edited as they are (no generator is kept).

## The block deck

`benches/blocks/CELL.sp` shows the cell working at the typical corner: a title line, supplies from `{vdd}`,
inputs fed through a real source impedance with real edges (a pulse source of 50 to 100 ps edges through a kit
inverter or buffer, e.g. `sky130_fd_sc_hd__clkinv_2`, or the real driving cell), the output loaded by its real next
stage, and its figures printed as `name = number` by `.meas` lines. It loads no models and sets no temperature
(signoff gives both). Run it with `make block CELL=CELL` (one `signoff sim` at the typical corner).
