"""Stand-ins for ord_line in signoff's $SIGNOFF_NETLIST, for the benches' tests: its schematic (the hand-written
level over its leaves) and its extraction (one flat subcircuit of kit devices and wiring capacitors, in the form
that signoff writes: a comment line, the schematic's ports, Magic's devices, Cw capacitors)."""

LINE_PORTS = ("REF FB VC EN B0 B1 SEL0 SEL1 SEL2 SEL3 SEL4 D T0 T2 T4 T6 T8 T10 TM R F VN VP VBN VBP VDD VSS")

LINE_SCHEMATIC = f"""* ord_line
.subckt ord_line {LINE_PORTS}
XBI EN VBN VBP VDD VSS ord_bias
XENB EN VSS VSS VDD VDD ENB sky130_fd_sc_hd__inv_1
CW_VN VN VSS 17f
XD1 T0 T1 VN VP B0 B1 EN ENB VDD VSS ord_dcell
.ends ord_line
"""

LINE_EXTRACTED = f"""* ord_line, extracted by Magic
.subckt ord_line {LINE_PORTS}
X0 T1 T0 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 T1 T0 VDD VDD sky130_fd_pr__pfet_01v8_hvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1
+ l=0.15
Cw0 T0 VSS 2.1e-15
Cw1 T1 VSS 3.3e-15
.ends ord_line
"""
