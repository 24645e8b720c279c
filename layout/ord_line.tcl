# ord_line.tcl: the drawn delay line of Ordith (SKY130, sky130A), drawn in Magic from this one script.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ord_line.tcl
#
# run from the project's root (`make layout`): it writes build/mag/*.mag and build/gds/CELL.gds for every cell
# it draws. Devices come from the kit's own generators (magic::gencell_makecell sky130::..., under `units
# internal`); the kit's standard cells come from the kit's layout (getcell sky130_fd_sc_hd__...). What is here:
# a few procs for a device row, a wire of stated width on a stated metal, a via stack and a port label, and one
# proc for each leaf that it draws. No router: every connection below is written out.
#
# ---- Floorplan of the whole line (cells/ord_line.spice), as the top cell ord_line draws it ---------------------
#
# The line is folded in two rows of five stages, so that T6 .. T10 lie in one straight row, four stage pitches
# long, with ord_tmux5 over it and each tap straight under its mux input. Figures are from `make layout` at the
# leaves of this commit (draw_ord_line prints each leaf's box); x = 0 is D1's left edge, y = 0 row A's bottom edge.
#
#   x ->  -150        -96  -90  -82        -44  -41        -4  0      38     76    114    152    190       228
#   y 72  +-----------------------------+   +-----------------------------------------------------------+
#         | ord_bias (XBI)              |   | ord_tmux5 (XTM): SEL0..4 at its left edge, T10 .. T6 on its  | TM
#     49  +-----------------------------+   |   bottom edge over the taps, TM at its right edge           |
#         ^ EN, VBN (metal2 pair)           +-----------------------------------------------------------+
#         |                         |VDD|      corridor (L = 4.5): T10   T9 [XAH9]T8    T7 [XAH7]T6   (flops)
#     45  |        XENB+tap      strap| [XD11 ][ D10 ][ D9  ][ D8  ][ D7  ][ D6  ]  row B, turned  <--+
#     27  |  +-------------+                  channel: G1, VN, GM, VP, G2 (metal4), metal5 VSS over them |T5
#         |  |  ord_vcvt   |==VN,VP==(metal3)=>=======================================================  |
#     18  |  +-------------+  T  T  bus [ XDFI ]  [  XHC  ]  [ D1  ][ D2  ][ D3  ][ D4  ][ D5  ] row A --+
#      0  |                   r  r  B0      corridor (L = 4.5): T0 T1  T2    T3    T4    T5
#     -5  |                   u  u  B1 [XIBF][ XDMF ]      [XIB][ XDM ][XAH1][XLT2] [XLT3][XAH3][XLT4] [XLT5][XAH5]
#    -24  |                   n  n  EN                                                          strip
#                             s  s
#
# - Row A holds XDFI (the dummy stage on FI), XHC (the matched path's half stage), D1 .. D5, left to right; row B
#   (the slice turned by 180 degrees) D6 .. D10 right to left and XD11 (the dummy stage on T10) left of D10, so that
#   T10 drives a stage input by abutment as every other tap does. Slices abut, so each tap Tk reaches the next
#   stage's IN at the shared edge with no wire; T5 goes round the rows' right end to D6 (metal3 out of D5, metal4
#   up 2 um right of the rows, metal3 into D6). XDFI and XHC stand apart (gaps of 3.0 and 4.0 um, each over the
#   n-well spacing) with the rails and B0, B1, EN, ENB bridged across (ord_hcell's tracks sit 0.25 um higher than
#   ord_dcell's: each bridge jogs).
# - Each tap leaves its slice at the slice's centre (ord_dcell's OUT port on the taps' side) and runs straight to
#   its mux input on metal4, 0.3 um wide, across a corridor of one length L = 4.5 um: T6 .. T10 up to ord_tmux5's
#   inputs, T1 down to ord_dmux2's T1 input (XDM, placed with that input under T1), T2 .. T5 down to the dummy mux
#   inputs XLT2 .. XLT5 (ord_tload, each placed with its IN under its tap and its top edge on XDM's).
# - The odd taps' dummy inputs: one kit flop on each (XAH1 .. XAH9: ord_ahd's own input, the D pin of a dfxtp_1 on
#   T1 and of a dfxbp_1 on T3 .. T9, cells/ord_line.spice), each with a kit tap cell, its D pin 22.1 um right of its
#   tap: XAH1, XAH3, XAH5 upright in the strip (VPWR on the strip's VDD rail, VGND strapped to its VSS rail), XAH7
#   and XAH9 upright in the corridor over row B (VGND strapped to row B's VSS rail, VPWR on a metal1 rail along the
#   corridor from ord_tmux5's VDD strap). Each odd tap leaves its metal4 by a via3 in its corridor, runs on metal3
#   along the corridor to over its flop's D pin and down on metal2: one length and one form on each row
#   (docs/layout.md gives each tap's wiring from the extraction). Each flop's CLK is tied to its VGND rail.
# - The input stages: XIB and XDM under D1 (XIB's OUT, T0, straight under D1's IN port at D1's left edge, rises on
#   metal4 onto it by one via3, and branches on metal3 0.45 um over the strip's top edge to XDM's T0 input); XIBF
#   and XDMF under XDFI, the same two cells at the same offsets from XDFI as XIB and XDM from D1, so that FI's route
#   is T0's; FI's branch goes on to XDMF's T1 input (FI too), the stand-in for T0's route to ord_dsm. FM rises from XDMF's OUT in the gap between XDFI and
#   XHC into XHC's IN; F leaves XHC's right edge and ends in the gap right of it. XDMF's D is tied to VSS.
# - VN and VP: ord_vcvt (left column, its VN at the channel's VN height) feeds the channel between the rows at its
#   left end on metal3; the channel, 8.1 um from row A's top edge to row B's, holds from bottom to top G1 (VSS,
#   metal4 1.2 um), VN (metal4 0.6 um), GM (VSS, 0.4 um, joined to G1 past VN's right end: VN and VP move in
#   opposite directions with VC, so a capacitance between them would load each twice over), VP (0.6 um), G2 (VSS,
#   1.2 um), with metal5 over G1 .. G2 on VSS (via4 every 10 um), G1 and G2 on to the VSS trunk; every slice (and XHC, XDFI, XD11) takes VN and VP by a metal4 stub from
#   its port, via3, a metal3 stub across the guard, via3 (row B's stubs jog 1.2 um outwards first, so that they
#   stand apart from row A's at the same slice). No tap crosses the channel.
# - ord_bias sits over ord_vcvt (not turned: turned by 90 degrees it would stand 106 um tall beside ord_vcvt),
#   between ord_tmux5's rails, which run on over it; its EN and VBN reach ord_vcvt's left edge by a metal2 pair
#   left of both (about 40 um). B0, B1, EN and ENB reach the rows from a bus of metal2 verticals left of XDFI
#   (row A's tracks at XDFI's left edge, row B's at XD11's); EN runs on to XIBF, over ord_vcvt to its and
#   ord_bias's EN, and from row A's bridge by XHC down to XIB; XENB (the kit's inv_1 with a kit tap cell, turned
#   over) sits in row B's level left of XD11, between the bus and the slices.
# - Supplies: a VSS and a VDD trunk (metal2, 2.0 um each, the width argued in draw_ord_line) left of XIBF; each
#   row's, the strip's, ord_vcvt's and ord_tmux5's rails join them on metal1; ord_tmux5's VDD reaches
#   row B's VDD extension by a metal2 strap right of ord_bias.
# - Ports (cells/ord_line.spice's order) are labelled on the metal of their net in the top cell: REF and FB on the
#   input stages' IN (bottom edges), VC on ord_vcvt's, EN on its run over ord_vcvt, B0 and B1 at the bus's top,
#   SEL0 .. SEL4 and TM on ord_tmux5's, D and R on XDM's right edge, T0, T2 and T4 on their metal4 in the corridor
#   under row A, T6, T8, T10 in the corridor over row B, F at the end of its stub, VN and VP at the channel's right
#   end, VBN and VBP on ord_bias's, VDD and VSS at the trunks' bottom ends. Several lie inside the outline: the
#   level above reaches them from metal5 (T0 .. T10, F) or along the open strips beside them.
#
# Drawn by this script: the leaves ord_dmux2, ord_bias, ord_ahd (drawn for ord_core: its five tap inputs on its
# top edge at the stage pitch STAGE_P; the line no longer places it), ord_vcvt (VN and VP at its right edge, for the channel), ord_ibuf
# (XIB and XIBF, one cell twice: IN at its bottom edge, OUT at its top edge at the right end, under its stage's IN;
# EN across it), ord_tload (XLT2 .. XLT5: IN at its top edge, the cell at ord_dmux2's heights so that each tap over
# it carries what T1 carries over ord_dmux2), ord_dcell (the stage slice, STAGE_P wide, drawn in columns for short
# X and OUT: IN and OUT at its left and right edges on one track row, so that slices abut, row B turned by 180
# degrees; the tap OUT also at the bottom edge at the slice's centre, VN and VP at the top edge beside it; B0, B1,
# EN, ENB across it), ord_hcell (the matched path's half stage, drawn in columns as ord_dcell is, OUT at its right
# edge) and ord_tmux5 (T10 .. T6 on its bottom edge
# at the stage pitch STAGE_P from left to right, SEL0 .. SEL4 at its left edge, OUT at its right edge), each its
# own Magic cell, DRC-clean and LVS-matched on its own; and the top cell ord_line that places and wires them
# (draw_ord_line, at the end), DRC-clean and LVS-matched whole (docs/layout.md).
# ---- How a leaf is drawn (the procs below) -------------------------------------------------------------------
#
# A leaf is two device rows, NMOS at the bottom on a VSS rail (metal1 over a p+ tap) and PMOS at the top on a VDD
# rail (metal1 over an n+ tap in the row's n-well), with a channel of horizontal metal3 tracks between them, one
# track per net. Every device is the kit generator's single-finger device with no guard ring, its gate contact
# on the channel side, or its two-finger device (mos2), whose fingers a poly strap joins on the channel side. A
# device's diffusion sits on its row's rail side, or on the channel side where a leaf sets Y_NT or Y_PB (beside a
# tall device). A device's source or drain that is a supply joins its rail on metal1; any other goes up
# (NMOS) or down (PMOS) to its net's track on metal2, from a via on the contact; a gate goes to its track on
# metal1 from a short metal1 jog beside the device, then via1 and via2. Each net's track spans from its first
# connection to its last. The script stops with an error when two risers of different nets would overlap.

# ---------------------------------------------------------------------------------------------------------------
set root [pwd]
set magdir [file join $root build mag]
set gdsdir [file join $root build gds]
file mkdir $magdir $gdsdir
cd $magdir
foreach f [glob -nocomplain -directory $magdir *.mag] { file delete $f }

snap internal
units internal

# microns to internal units (0.005 um)
proc u {x} { return [expr {int(round($x * 200.0))}] }
proc um {i} { return [expr {$i / 200.0}] }

# paint a rectangle, corners in microns
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

# a straight wire of width w on a layer, from (x1,y1) to (x2,y2), horizontal or vertical; ends extended by w/2
proc wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1,$x2) - $h}] [expr {$y1 - $h}] [expr {max($x1,$x2) + $h}] [expr {$y1 + $h}]
    } elseif {$x1 == $x2} {
        rect $layer [expr {$x1 - $h}] [expr {min($y1,$y2) - $h}] [expr {$x1 + $h}] [expr {max($y1,$y2) + $h}]
    } else {
        error "wire $layer ($x1,$y1)-($x2,$y2) is not straight"
    }
}

# vias, each centred at (x,y), with the least enclosures of Magic's sky130A rules (mcon: metal1 0.03 around and
# 0.06 along one side, lengthened for met1's least area; via1: 0.26 contact, metal1 and metal2 0.03 along y;
# via2: 0.28 contact, metal2 0.045 along y, metal3 0.025 around)
proc mcon_at {x y} {
    rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}
proc via1_at {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2_at {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# a port: a label on the given metal over the box (x1,y1)-(x2,y2), made port number n
proc port_label {name n layer x1 y1 x2 y2} {
    box [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
    port make $n
}

# ---- Devices ----------------------------------------------------------------------------------------------------
# A kit device cell for one parameter set (made once), and its geometry read back from the cell: the diffusion's
# y range, its west and east contacts (metal1) and the gate contact (metal1), in microns from the cell's origin.
array set devcache {}
proc device {model w l gatepos} {
    global devcache magdir
    set key "$model/$w/$l/$gatepos"
    if {[info exists devcache($key)]} { return $devcache($key) }
    if {$gatepos eq "top"} { set tc 1; set bc 0 } else { set tc 0; set bc 1 }
    set cell [magic::gencell_makecell sky130::$model w $w l $l nf 1 m 1 guard 0 topc $tc botc $bc]
    load $cell
    save $cell
    set geo [devgeom [file join $magdir $cell.mag]]
    # back to the leaf being drawn
    if {[info exists ::leaf]} { load $::leaf }
    set devcache($key) [list $cell $geo]
    return $devcache($key)
}

proc devgeom {file} {
    set fh [open $file]; set text [read $fh]; close $fh
    set layer ""; set m1 {}; set diff {}
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            if {$layer eq "metal1"} { lappend m1 [list $x1 $y1 $x2 $y2] }
            if {$layer in {ndiff pdiff}} { lappend diff [list $x1 $y1 $x2 $y2] }
        }
    }
    set dy1 1e9; set dy2 -1e9
    foreach r $diff { set dy1 [expr {min($dy1, [lindex $r 1])}]; set dy2 [expr {max($dy2, [lindex $r 3])}] }
    foreach g {W E G} { set bb($g) {1e9 1e9 -1e9 -1e9} }
    foreach r $m1 {
        lassign $r x1 y1 x2 y2
        set yc [expr {($y1 + $y2) / 2.0}]; set xc [expr {($x1 + $x2) / 2.0}]
        if {$yc > $dy2 || $yc < $dy1} { set g G } elseif {$xc < 0} { set g W } else { set g E }
        lassign $bb($g) a b c d
        set bb($g) [list [expr {min($a,$x1)}] [expr {min($b,$y1)}] [expr {max($c,$x2)}] [expr {max($d,$y2)}]]
    }
    set out [list dy1 [um $dy1] dy2 [um $dy2]]
    foreach g {W E G} { lappend out $g [lmap v $bb($g) {um $v}] }
    return $out
}

# ---- A leaf's rows, rails and tracks ----------------------------------------------------------------------------
# Per leaf: Y_NB (NMOS diffusions' bottom), Y_PT (PMOS diffusions' top), the rails at Y_VSS (centre of the bottom
# rail) and Y_VDD (centre of the top rail), the tracks' y by net (track($net)), and the risers list.
proc leaf_begin {name} {
    global risers track trackend vport
    set risers {}
    array unset track
    array unset trackend
    array unset vport
    set ::leaf $name
    # rows aligned on their rails unless a leaf sets Y_NT or Y_PB (see mos)
    set ::Y_NT ""
    set ::Y_PB ""
    load $name
    box 0 0 0 0
}

# one riser: a vertical on metal1 or metal2 at x from y0 to the net's track, with width w
proc riser {layer x y0 net} {
    global risers
    lappend risers [list $layer $x $y0 $net]
}

# place a MOSFET. row is n (bottom, gate up) or p (top, gate down); x its gate's centre; west and east the nets on
# its contacts; gate the gate's net; side -1 or 1: the gate's metal1 riser on the west or the east of the device.
# A device's diffusion starts at its rail's side of the row (Y_NB, Y_PT); where a leaf sets Y_NT (the NMOS
# diffusions' top) or Y_PB (the PMOS diffusions' bottom), that row is aligned on the channel's side instead, so that
# a short device beside a tall one keeps short risers (its supply contact takes the longer strap to the rail).
proc mos {row model w l x west east gate side} {
    global Y_NB Y_PT Y_VSS Y_VDD Y_NT Y_PB
    if {$row eq "n"} { set gp top } else { set gp bottom }
    lassign [device $model $w $l $gp] cell geo
    array set g $geo
    if {$row eq "n"} { set y0 [expr {$Y_NB - $g(dy1)}] } else { set y0 [expr {$Y_PT - $g(dy2)}] }
    if {$row eq "n" && $Y_NT ne ""} { set y0 [expr {$Y_NT - $g(dy2)}] }
    if {$row eq "p" && $Y_PB ne ""} { set y0 [expr {$Y_PB - $g(dy1)}] }
    if {$y0 + $g(dy1) < $Y_NB - 1e-6 || $y0 + $g(dy2) > $Y_PT + 1e-6} { error "$model W = $w at x $x: its diffusion leaves its row" }
    box [u $x] [u $y0] [u $x] [u $y0]
    getcell $cell child 0 0 parent [u $x] [u $y0]
    set ydc [expr {$y0 + ($g(dy1) + $g(dy2)) / 2.0}]
    foreach c {W E} net [list $west $east] {
        lassign $g($c) x1 y1 x2 y2
        set xs [expr {$x + ($x1 + $x2) / 2.0}]
        if {($row eq "n" && $net eq "VSS") || ($row eq "p" && $net eq "VDD")} {
            # supply: the contact's metal1 straight to the rail
            if {$row eq "n"} { set yr $Y_VSS } else { set yr $Y_VDD }
            rect metal1 [expr {$x + $x1}] $yr [expr {$x + $x2}] [expr {$y0 + ($y1 + $y2) / 2.0}]
        } else {
            via1_at $xs $ydc
            riser metal2 $xs $ydc $net
        }
    }
    # gate: metal1 jog from the contact to the riser's x, then the riser
    lassign $g(G) x1 y1 x2 y2
    set xg [expr {$x + $side * ($l / 2.0 + 0.63)}]
    set yg [expr {$y0 + ($y1 + $y2) / 2.0}]
    rect metal1 [expr {min($x + $x1, $xg - 0.13)}] [expr {$y0 + $y1}] [expr {max($x + $x2, $xg + 0.13)}] [expr {$y0 + $y2}]
    riser metal1 $xg $yg $gate
}

# the bottom (VSS) and top (VDD) rails from x1 to x2, with taps from t1 to t2 (p+ in the substrate, n+ in the
# n-well); the n-well itself is drawn by the leaf over its PMOS row and the top tap
proc rails {x1 x2 t1 t2} {
    global Y_VSS Y_VDD
    # bottom: p+ tap, its contacts, local interconnect, mcon row, metal1 rail
    set b [expr {$Y_VSS - 0.635}]
    rect psubdiff $t1 $b $t2 [expr {$b + 0.41}]
    rect psubdiffcont [expr {$t1 + 0.12}] [expr {$b + 0.12}] [expr {$t2 - 0.12}] [expr {$b + 0.29}]
    rect locali [expr {$t1 + 0.04}] [expr {$b + 0.04}] [expr {$t2 - 0.04}] [expr {$b + 0.8}]
    rect mcon [expr {$t1 + 0.12}] [expr {$b + 0.55}] [expr {$t2 - 0.12}] [expr {$b + 0.72}]
    rect metal1 $x1 [expr {$Y_VSS - 0.24}] $x2 [expr {$Y_VSS + 0.24}]
    # top: n+ tap in the well, likewise
    set t [expr {$Y_VDD + 0.635}]
    rect nsubdiff $t1 [expr {$t - 0.41}] $t2 $t
    rect nsubdiffcont [expr {$t1 + 0.12}] [expr {$t - 0.29}] [expr {$t2 - 0.12}] [expr {$t - 0.12}]
    rect locali [expr {$t1 + 0.04}] [expr {$t - 0.8}] [expr {$t2 - 0.04}] [expr {$t - 0.04}]
    rect mcon [expr {$t1 + 0.12}] [expr {$t - 0.72}] [expr {$t2 - 0.12}] [expr {$t - 0.55}]
    rect metal1 $x1 [expr {$Y_VDD - 0.24}] $x2 [expr {$Y_VDD + 0.24}]
}

# a kit standard cell with its origin (lower left) at x and its VGND rail on the leaf's VSS rail
proc stdcell {name inst x} {
    global Y_VSS
    box [u $x] [u $Y_VSS] [u $x] [u $Y_VSS]
    getcell $name child 0 0 parent [u $x] [u $Y_VSS]
}

# a standard cell's pin (local interconnect) at (x,y): mcon and via1 stacked, and a metal2 riser to the net's track
proc pin_riser {x y net} {
    # off the 0.005 um grid, the contact's edges round unevenly and the mcon can come out 0.165 um wide, which
    # Magic keeps as a contact but writes to GDS as no cut at all
    foreach v [list $x $y] {
        if {abs($v * 200.0 - round($v * 200.0)) > 1e-6} { error "pin_riser for $net at ($x,$y) is off the 0.005 um grid" }
    }
    mcon_at $x $y
    via1_at $x $y
    riser metal2 $x $y $net
}

# draw every riser up or down to its net's track, with its via stack there, then every track (metal3, 0.4 wide)
# from its first riser to its last (and to any port end in trackend()); checks that no two risers of different
# nets on one layer overlap, and joins the via2 pads of one net that sit closer than metal2's spacing.
proc leaf_route {} {
    global risers track trackend vport
    set n [llength $risers]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $risers $i] la xa ya na
        if {![info exists track($na)]} { error "net $na has no track" }
        set ta $track($na)
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $risers $j] lb xb yb nb
            if {$la ne $lb || $na eq $nb} { continue }
            if {abs($xa - $xb) >= 0.415} { continue }
            set tb $track($nb)
            if {max(min($ya,$ta), min($yb,$tb)) < min(max($ya,$ta), max($yb,$tb)) + 0.5} {
                lappend clash "$na at x $xa and $nb at x $xb"
            }
        }
    }
    if {[info exists clash]} { error "risers of different nets overlap: [join $clash {; }]" }
    foreach r $risers {
        lassign $r layer x y net
        set yt $track($net)
        wire $layer 0.26 $x $y $x $yt
        if {$layer eq "metal1"} { via1_at $x $yt }
        via2_at $x $yt
        lappend xs($net) $x
    }
    # via2 pads of one net closer than metal2's spacing allows (a riser beside a gate riser of its own net): joined
    foreach net [array names xs] {
        set v [lsort -real $xs($net)]
        for {set i 1} {$i < [llength $v]} {incr i} {
            set xa [lindex $v [expr {$i - 1}]]; set xb [lindex $v $i]
            if {$xb - $xa > 0.005 && $xb - $xa < 0.42} {
                rect metal2 [expr {$xa - 0.14}] [expr {$track($net) - 0.185}] [expr {$xb + 0.14}] [expr {$track($net) + 0.185}]
            }
        }
    }
    foreach net [array names xs] {
        set x1 [tcl::mathfunc::min {*}$xs($net)]; set x2 [tcl::mathfunc::max {*}$xs($net)]
        if {[info exists trackend($net)]} {
            set x1 [expr {min($x1, $trackend($net))}]; set x2 [expr {max($x2, $trackend($net))}]
        }
        if {[info exists vport($net)]} {
            # a port on the top edge: a metal3 pad at the riser, via3, and metal4 straight up to the edge (or down
            # to the bottom edge, when vport's edge lies under the track)
            lassign $vport($net) n ytop
            set x [expr {($x1 + $x2) / 2.0}]
            wire metal3 0.4 [expr {$x - 0.15}] $track($net) [expr {$x + 0.15}] $track($net)
            via3_at $x $track($net)
            rect metal4 [expr {$x - 0.15}] $track($net) [expr {$x + 0.15}] $ytop
            if {$ytop >= $track($net)} {
                port_label $net $n metal4 [expr {$x - 0.15}] [expr {$ytop - 0.3}] [expr {$x + 0.15}] $ytop
            } else {
                # a port on the bottom edge (ytop under the track): the metal4 runs down to it
                port_label $net $n metal4 [expr {$x - 0.15}] $ytop [expr {$x + 0.15}] [expr {$ytop + 0.3}]
            }
        } else {
            wire metal3 0.4 $x1 $track($net) $x2 $track($net)
        }
    }
}

proc via3_at {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# a row of MOSFETs left to right from x: each spec {model w l west east gate side}; gates 0.9 um beyond each
# device's gate edge on either side leave room for the gate risers and their vias; returns the row's end
proc mos_row {row x specs} {
    foreach sp $specs {
        lassign $sp model w l west east gate side
        set x [expr {$x + $l / 2.0 + 0.9}]
        mos $row $model $w $l $x $west $east $gate $side
        set x [expr {$x + $l / 2.0 + 0.9}]
    }
    return $x
}

# ---- Two-finger devices -----------------------------------------------------------------------------------------
# The kit generator draws a two-finger device at L = 0.15 with its gate contacts alternating (there is no room for
# two side by side): the west finger's contact under the diffusion, the east finger's over it. mos2 places such a
# device with its diffusion 0.4 um off the row's line (away from the rail), so that the rail-side contact's pads
# clear the rail's tap; joins the fingers by a poly strap beside the channel-side contact (0.11 um off the
# diffusion, as the generator's contact pad is); lengthens the rail-side contact's metal1 for met1's least area;
# and takes each of its three diffusions (west, middle, east) to its net: a supply diffusion beside the rail-side
# contact to the rail on metal1, one over it on metal2 (via1 at both ends), any other net by a metal2 riser.
array set dev2cache {}
proc device2 {model w l} {
    global dev2cache magdir
    set key "$model/$w/$l"
    if {[info exists dev2cache($key)]} { return $dev2cache($key) }
    set cell [magic::gencell_makecell sky130::$model w $w l $l nf 2 m 1 guard 0 topc 1 botc 1]
    load $cell
    save $cell
    set geo [devgeom2 [file join $magdir $cell.mag]]
    if {[info exists ::leaf]} { load $::leaf }
    set dev2cache($key) [list $cell $geo]
    return $dev2cache($key)
}

# a two-finger device's geometry in microns from its origin: the diffusion's y range (dy1, dy2), the fingers' x
# range (fx1, fx2), the three contacts' metal1 boxes west to east (C), and the gate contacts' metal1 boxes over
# (T) and under (B) the diffusion
proc devgeom2 {file} {
    set fh [open $file]; set text [read $fh]; close $fh
    set layer ""; set m1 {}; set diff {}; set gates {}
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            if {$layer eq "metal1"} { lappend m1 [list $x1 $y1 $x2 $y2] }
            if {$layer in {ndiff pdiff}} { lappend diff [list $x1 $y1 $x2 $y2] }
            if {$layer in {nmos pmos}} { lappend gates [list $x1 $y1 $x2 $y2] }
        }
    }
    set dy1 1e9; set dy2 -1e9
    foreach r $diff { set dy1 [expr {min($dy1, [lindex $r 1])}]; set dy2 [expr {max($dy2, [lindex $r 3])}] }
    set fx1 1e9; set fx2 -1e9
    foreach r $gates { set fx1 [expr {min($fx1, [lindex $r 0])}]; set fx2 [expr {max($fx2, [lindex $r 2])}] }
    if {[llength $gates] != 2} { error "$file: [llength $gates] fingers, two expected" }
    # Magic's tiles of one metal1 shape: boxes over the diffusion that touch in x are one contact's; the gate
    # contacts' are the bounding boxes over and under it
    set inside {}; set top {}; set bot {}
    foreach r $m1 {
        lassign $r x1 y1 x2 y2
        set yc [expr {($y1 + $y2) / 2.0}]
        if {$yc > $dy2} { lappend top $r } elseif {$yc < $dy1} { lappend bot $r } else { lappend inside $r }
    }
    set cs {}
    foreach r [lsort -integer -index 0 $inside] {
        lassign $r x1 y1 x2 y2
        if {[llength $cs] > 0 && $x1 <= [lindex $cs end 2]} {
            lassign [lindex $cs end] a b c d
            lset cs end [list $a [expr {min($b,$y1)}] [expr {max($c,$x2)}] [expr {max($d,$y2)}]]
        } else {
            lappend cs $r
        }
    }
    if {[llength $cs] != 3 || $top eq {} || $bot eq {}} { error "$file: not a two-finger device with alternating gate contacts" }
    foreach v {top bot} {
        set b {1e9 1e9 -1e9 -1e9}
        foreach r [set $v] {
            lassign $r x1 y1 x2 y2
            set b [list [expr {min([lindex $b 0],$x1)}] [expr {min([lindex $b 1],$y1)}] [expr {max([lindex $b 2],$x2)}] [expr {max([lindex $b 3],$y2)}]]
        }
        set $v $b
    }
    return [list dy1 [um $dy1] dy2 [um $dy2] fx1 [um $fx1] fx2 [um $fx2] \
        C [lmap r $cs {lmap v $r {um $v}}] T [lmap v $top {um $v}] B [lmap v $bot {um $v}]]
}

# place a two-finger MOSFET: row n (gate contact used: over the diffusion) or p (under it); x its centre; nets the
# three diffusions' nets west to east; gate its net; side -1 or 1: the gate's metal1 riser west or east of the
# channel-side contact. Returns nothing; the risers join the leaf's list.
proc mos2 {row model w l x nets gate side} {
    global Y_NB Y_PT Y_VSS Y_VDD Y_NT Y_PB
    lassign [device2 $model $w $l] cell geo
    array set g $geo
    if {$row eq "n"} {
        set y0 [expr {$Y_NB + 0.4 - $g(dy1)}]
        if {$Y_NT ne ""} { set y0 [expr {$Y_NT - $g(dy2)}] }
        if {$y0 + $g(dy1) < $Y_NB + 0.4 - 1e-6} { error "$model W = $w nf 2 at x $x: its diffusion is within 0.4 um of the rail's side" }
        set chan $g(T); set pad $g(B); set yr $Y_VSS; set supply VSS
        set sy1 [expr {$y0 + $g(dy2) + 0.11}]; set sy2 [expr {$y0 + $g(dy2) + 0.44}]
    } else {
        set y0 [expr {$Y_PT - 0.4 - $g(dy2)}]
        if {$Y_PB ne ""} { set y0 [expr {$Y_PB - $g(dy1)}] }
        if {$y0 + $g(dy2) > $Y_PT - 0.4 + 1e-6} { error "$model W = $w nf 2 at x $x: its diffusion is within 0.4 um of the rail's side" }
        set chan $g(B); set pad $g(T); set yr $Y_VDD; set supply VDD
        set sy1 [expr {$y0 + $g(dy1) - 0.44}]; set sy2 [expr {$y0 + $g(dy1) - 0.11}]
    }
    box [u $x] [u $y0] [u $x] [u $y0]
    getcell $cell child 0 0 parent [u $x] [u $y0]
    # the poly strap over both fingers, beside the channel-side gate contact
    rect poly [expr {$x + $g(fx1)}] $sy1 [expr {$x + $g(fx2)}] $sy2
    # the rail-side gate contact's metal1, lengthened towards the device's centre to 0.37 um (met1's least area,
    # 0.083 um2, at its 0.23 um height); no longer, as every micron of it is gate net beside the supply's straps
    lassign $pad px1 py1 px2 py2
    if {($px1 + $px2) < 0} {
        set px2 [expr {$px1 + 0.37}]
    } else {
        set px1 [expr {$px2 - 0.37}]
    }
    rect metal1 [expr {$x + $px1}] [expr {$y0 + $py1}] [expr {$x + $px2}] [expr {$y0 + $py2}]
    set ydc [expr {$y0 + ($g(dy1) + $g(dy2)) / 2.0}]
    # a via 0.2 um inside the diffusion's rail-side edge, for a supply diffusion that goes over the pad on metal2
    if {$row eq "n"} { set yv [expr {$y0 + $g(dy1) + 0.2}] } else { set yv [expr {$y0 + $g(dy2) - 0.2}] }
    foreach c $g(C) net $nets {
        lassign $c x1 y1 x2 y2
        set xs [expr {$x + ($x1 + $x2) / 2.0}]
        if {$net eq $supply} {
            if {$x2 + 0.14 > $px1 && $x1 - 0.14 < $px2} {
                via1_at $xs $yv
                wire metal2 0.26 $xs $yv $xs $yr
                via1_at $xs $yr
            } else {
                rect metal1 [expr {$x + $x1}] $yr [expr {$x + $x2}] [expr {$y0 + ($y1 + $y2) / 2.0}]
            }
        } else {
            via1_at $xs $ydc
            riser metal2 $xs $ydc $net
        }
    }
    # gate: metal1 jog from the channel-side contact to the riser's x, then the riser
    lassign $chan x1 y1 x2 y2
    set xg [expr {$x + ($x1 + $x2) / 2.0 + $side * ($l / 2.0 + 0.63)}]
    set yg [expr {$y0 + ($y1 + $y2) / 2.0}]
    rect metal1 [expr {min($x + $x1, $xg - 0.13)}] [expr {$y0 + $y1}] [expr {max($x + $x2, $xg + 0.13)}] [expr {$y0 + $y2}]
    riser metal1 $xg $yg $gate
}

# the supply ports of a leaf, VDD (number n) and VSS (n + 1), as metal1 labels on the rails at the left edge
proc supply_ports {n} {
    global Y_VDD Y_VSS
    port_label VDD $n metal1 0.0 [expr {$Y_VDD - 0.24}] 0.5 [expr {$Y_VDD + 0.24}]
    port_label VSS [expr {$n + 1}] metal1 0.0 [expr {$Y_VSS - 0.24}] 0.5 [expr {$Y_VSS + 0.24}]
}

proc leaf_end {name} {
    global gdsdir
    select top cell
    save $name
    gds write [file join $gdsdir $name.gds]
}

# pack the given nets' tracks into rows from y0 upwards at the given pitch: each net's track spans its risers (and
# trackend), and a net takes the lowest row whose tracks end at least 0.3 um of metal3 space before its own begins
# (nets in the order given); returns the next free row's y
proc pack_tracks {y0 pitch nets} {
    global risers track trackend
    foreach r $risers {
        lassign $r layer x y net
        lappend xs($net) $x
    }
    set rows {}
    foreach net $nets {
        set v $xs($net)
        if {[info exists trackend($net)]} { lappend v $trackend($net) }
        set a [expr {[tcl::mathfunc::min {*}$v] - 0.2}]
        set b [expr {[tcl::mathfunc::max {*}$v] + 0.2}]
        set k 0
        foreach e $rows {
            if {$e + 0.3 <= $a - 0.01} { break }
            incr k
        }
        if {$k == [llength $rows]} { lappend rows $b } else { lset rows $k $b }
        set track($net) [expr {$y0 + $pitch * $k}]
    }
    return [expr {$y0 + $pitch * [llength $rows]}]
}

# a kit cell's pin reached through a via1 on its own metal1 pin (dfrtn_1's RESET_B), and a metal2 riser
proc m1pin_riser {x y net} {
    via1_at $x $y
    riser metal2 $x $y $net
}

# ---- ord_dmux2 ----------------------------------------------------------------------------------------------------
# Ten columns at a pitch of 2.0 um, each an NMOS under a PMOS: the T0 path (I0, J0, TG0) and the T1 path (TG1, J1,
# I1) mirror each other about the centre, so that both taps see one layout; then O1, O2 (the output), A and B
# (the select's two phases). The kit's tap cell, nor2_1 (the window W) and dfxtp_1 (the retiming flop) sit at
# the right on the VSS rail, with a metal1 strap from their VPWR rail to the VDD rail. T0 and T1 leave at the top
# edge on metal4, each straight up from its input inverter's gate (no tap track runs beside another net); D and
# OUT leave at the right.
proc draw_ord_dmux2 {} {
    global Y_NB Y_PT Y_VSS Y_VDD track trackend vport
    leaf_begin ord_dmux2
    set nf sky130_fd_pr__nfet_01v8; set pf sky130_fd_pr__pfet_01v8
    set Y_VSS 0.635
    set Y_NB 1.06
    # tracks, bottom to top
    set k 0
    foreach net {T0 X0 Y0 Y1 M MB OUT SB S Q D} { set track($net) [expr {4.3 + 0.7 * $k}]; incr k }
    set track(T1) $track(T0)
    set track(X1) $track(X0)
    set track(W) $track(MB)
    set Y_PT [expr {$track(D) + 0.6 + 0.435 + 1.68 + 0.1}]
    set Y_VDD [expr {$Y_PT + 0.415}]
    set P 2.0
    set x0 1.2
    set c [lmap i {0 1 2 3 4 5 6 7 8 9} {expr {$x0 + $i * $P}}]
    lassign $c c1 c2 c3 c4 c5 c6 c7 c8 c9 c10
    # T0 path: I0, J0, TG0 (contacts west VSS/VDD for inverters; outputs east)
    mos n $nf 1.3 0.15 $c1 VSS X0 T0 -1
    mos p $pf 0.65 0.15 $c1 VDD X0 T0 -1
    mos n $nf 0.42 0.15 $c2 VSS Y0 X0 -1
    mos p $pf 0.64 0.15 $c2 VDD Y0 X0 -1
    mos n $nf 0.65 0.15 $c3 Y0 M SB -1
    mos p $pf 1.0 0.15 $c3 Y0 M S 1
    # T1 path, mirrored: TG1, J1, I1 (outputs west)
    mos n $nf 0.65 0.15 $c4 M Y1 S 1
    mos p $pf 1.0 0.15 $c4 M Y1 SB -1
    mos n $nf 0.42 0.15 $c5 Y1 VSS X1 1
    mos p $pf 0.63 0.15 $c5 Y1 VDD X1 1
    mos n $nf 1.3 0.15 $c6 X1 VSS T1 1
    mos p $pf 0.65 0.15 $c6 X1 VDD T1 1
    # output O1, O2; select phases A (Q -> SB), B (SB -> S)
    # O1's gate riser on its east side, away from I1's (T1's), which the T1 path's mirror puts on I1's east side
    mos n $nf 0.42 0.15 $c7 VSS MB M 1
    mos p $pf 0.84 0.15 $c7 VDD MB M 1
    mos n $nf 0.84 0.15 $c8 VSS OUT MB -1
    mos p $pf 1.68 0.15 $c8 VDD OUT MB -1
    mos n $nf 0.42 0.15 $c9 VSS SB Q -1
    mos p $pf 0.84 0.15 $c9 VDD SB Q -1
    mos n $nf 0.42 0.15 $c10 VSS S SB -1
    mos p $pf 0.84 0.15 $c10 VDD S SB -1
    # kit cells: tap, NOR (A = Y0, B = Y1, Y = W), flop (CLK = W, D, Q)
    set xs [expr {$c10 + 1.9}]
    stdcell sky130_fd_sc_hd__tapvpwrvgnd_1 XT $xs
    set xn [expr {$xs + 0.46}]
    stdcell sky130_fd_sc_hd__nor2_1 XW $xn
    set xf [expr {$xn + 1.38}]
    stdcell sky130_fd_sc_hd__dfxtp_1 XF $xf
    set xe [expr {$xf + 7.36}]
    pin_riser [expr {$xn + 1.12}] [expr {$Y_VSS + 1.2}] Y0
    pin_riser [expr {$xn + 0.26}] [expr {$Y_VSS + 1.2}] Y1
    pin_riser [expr {$xn + 0.68}] [expr {$Y_VSS + 0.6}] W
    pin_riser [expr {$xf + 0.265}] [expr {$Y_VSS + 1.3}] W
    pin_riser [expr {$xf + 1.51}] [expr {$Y_VSS + 1.0}] D
    pin_riser [expr {$xf + 7.05}] [expr {$Y_VSS + 2.0}] Q
    # the kit cells' VPWR rail to the VDD rail
    rect metal1 [expr {$xe - 0.5}] [expr {$Y_VSS + 2.48}] $xe $Y_VDD
    # rails over the whole width, taps over the transistor rows only
    set xr [expr {$xe + 0.0}]
    rails 0 $xr 0.3 [expr {$c10 + 1.0}]
    # the PMOS row's n-well, over its devices and the top tap
    rect nwell 0.0 [expr {$Y_PT - 1.68 - 0.9}] [expr {$c10 + 1.18}] [expr {$Y_VDD + 0.635 + 0.18}]
    # ports: T0 and T1 leave at the top edge on metal4, each straight up from its input's gate riser (one track row,
    # so both are one length and neither runs beside another net); D and OUT leave at the right
    set ytop [expr {$Y_VDD + 0.635 + 0.18}]
    set vport(T0) [list 1 $ytop]
    set vport(T1) [list 2 $ytop]
    set trackend(D) $xr
    set trackend(OUT) $xr
    leaf_route
    port_label D 3 metal3 [expr {$xr - 0.4}] [expr {$track(D) - 0.2}] $xr [expr {$track(D) + 0.2}]
    port_label OUT 4 metal3 [expr {$xr - 0.4}] [expr {$track(OUT) - 0.2}] $xr [expr {$track(OUT) + 0.2}]
    supply_ports 5
    leaf_end ord_dmux2
}

# ---- ord_bias -------------------------------------------------------------------------------------------------------
# NMOS row: the enable's inverter and clamps (MNI, MXO, MNO1, MNO2), the start-up's MSN, the core's M1 between the
# pairs of M2 (M2 M2 M1 M2 M2, so that the ratio's four units sit about the diode), MNW, the four M5, the start-up's
# MST. PMOS row: MPI, the clamps MPU1 and MPU2, M6, MPW, the core mirror M3 and M4 interleaved (3 4 3 4 4 3 4 3), the
# start-up's long MSP1 and MSP2. Then RB (four segments of the kit's res_high_po_1p41 in series, its guard ring on
# VSS) and CN (the kit's cap_mim_m3_1, top plate VBN from the VBN track by a via3 and metal4, bottom plate to the
# VSS rail). MSP2's gate takes VSS from a track tied to the rail at the left edge.
proc draw_ord_bias {} {
    global Y_NB Y_PT Y_VSS Y_VDD track trackend vport
    leaf_begin ord_bias
    set nf sky130_fd_pr__nfet_01v8; set pf sky130_fd_pr__pfet_01v8
    set Y_VSS 0.635
    set Y_NB 1.06
    set k 0
    foreach net {SR VBW X VBN ENB EN VBP VPC SP VSS} { set track($net) [expr {4.0 + 0.7 * $k}]; incr k }
    set Y_PT [expr {$track(VSS) + 0.6 + 0.435 + 4.0 + 0.1}]
    set Y_VDD [expr {$Y_PT + 0.415}]
    # MSP2's gate: VSS from the rail at the left edge
    riser metal1 0.6 $Y_VSS VSS
    set m2 [list $nf 2 2 SR VPC VBN -1]
    set xn [mos_row n 1.2 [list \
        [list $nf 0.42 0.15 VSS ENB EN -1] [list $nf 0.42 0.15 VSS X ENB -1] \
        [list $nf 0.42 0.15 VSS VBN ENB -1] [list $nf 0.42 0.15 VSS VBW ENB -1] \
        [list $nf 2 2 VSS X VBN -1] $m2 $m2 [list $nf 2 2 VSS VBN VBN -1] $m2 $m2 \
        [list $nf 2 2 VSS VBW VBW -1] \
        [list $nf 2 2 VSS VBP VBW -1] [list $nf 2 2 VSS VBP VBW -1] [list $nf 2 2 VSS VBP VBW -1] \
        [list $nf 2 2 VSS VBP VBW -1] [list $nf 0.42 1 VSS VPC X -1]]]
    set m3 [list $pf 4 2 VDD VPC VPC -1]
    set m4 [list $pf 4 2 VDD VBN VPC -1]
    set xp [mos_row p 1.2 [list \
        [list $pf 0.84 0.15 VDD ENB EN -1] [list $pf 0.42 0.15 VDD VPC EN -1] [list $pf 0.42 0.15 VDD VBP EN -1] \
        [list $pf 4 2 VDD VBP VBP -1] [list $pf 4 2 VDD VBW VPC -1] \
        $m3 $m4 $m3 $m4 $m4 $m3 $m4 $m3 \
        [list $pf 0.42 16 VDD SP ENB -1] [list $pf 0.42 16 SP X VSS -1]]]
    set xe [expr {max($xn, $xp)}]
    rails 0 $xe 0.3 [expr {$xe - 0.3}]
    rect nwell 0.0 [expr {$Y_PT - 4.0 - 0.9}] $xe [expr {$Y_VDD + 0.635 + 0.18}]
    # RB: its bottom guard-ring bar on the VSS rail
    set rcell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w 1.41 l 13.27 nx 4 snake 1 guard 1]
    load $rcell; save $rcell; load ord_bias
    set xr [expr {$xe + 1.6 + 4.37}]
    set yr [expr {$Y_VSS + 8.54}]
    box [u $xr] [u $yr] [u $xr] [u $yr]
    getcell $rcell child 0 0 parent [u $xr] [u $yr]
    rect mcon [expr {$xr - 3.6}] [expr {$Y_VSS - 0.085}] [expr {$xr + 3.6}] [expr {$Y_VSS + 0.085}]
    set yt [expr {$yr - 6.895}]
    # terminal to VSS (west) and to SR (east)
    rect mcon [expr {$xr - 3.25}] [expr {$yt - 0.8}] [expr {$xr - 2.42}] [expr {$yt + 0.8}]
    rect metal1 [expr {$xr - 3.3}] $Y_VSS [expr {$xr - 2.37}] [expr {$yt + 0.85}]
    rect mcon [expr {$xr + 2.42}] [expr {$yt - 0.8}] [expr {$xr + 3.25}] [expr {$yt + 0.8}]
    rect metal1 [expr {$xr + 2.37}] [expr {$yt - 0.85}] [expr {$xr + 3.3}] [expr {$yt + 0.85}]
    via1_at [expr {$xr + 2.835}] $yt
    riser metal2 [expr {$xr + 2.835}] $yt SR
    # CN: bottom plate (metal3) to VSS, top plate (metal4) to VBN's track
    set ccell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 10 l 10]
    load $ccell; save $ccell; load ord_bias
    set xc [expr {$xr + 12.5}]
    set yc [expr {$Y_VSS + 7.5}]
    box [u $xc] [u $yc] [u $xc] [u $yc]
    getcell $ccell child 0 0 parent [u $xc] [u $yc]
    via2_at [expr {$xc + 4.8}] [expr {$yc - 4.7}]
    via1_at [expr {$xc + 4.8}] [expr {$yc - 4.7}]
    rect metal1 [expr {$xc + 4.67}] $Y_VSS [expr {$xc + 4.93}] [expr {$yc - 4.7}]
    set xv [expr {$xc - 7.6}]
    set trackend(VBN) $xv
    via3_at $xv $track(VBN)
    wire metal4 0.5 $xv $track(VBN) [expr {$xc - 3.0}] $track(VBN)
    # the VSS rail runs under RB and CN
    set xend [expr {$xc + 6.5}]
    rect metal1 $xe [expr {$Y_VSS - 0.24}] $xend [expr {$Y_VSS + 0.24}]
    # ports at the left edge: EN, VBN, VBP on their tracks; the rails
    set trackend(EN) 0.0
    set trackend(VBP) 0.0
    leaf_route
    wire metal3 0.4 0.0 $track(VBN) $xv $track(VBN)
    set n 1
    foreach net {EN VBN VBP} {
        port_label $net $n metal3 0.0 [expr {$track($net) - 0.2}] 0.4 [expr {$track($net) + 0.2}]
        incr n
    }
    supply_ports 4
    leaf_end ord_bias
}

# ---- ord_ahd ----------------------------------------------------------------------------------------------------
# All kit cells (the schematic's: five sampling flops, three decode gates, the output flop), in one standard-cell row
# on a VSS rail at the bottom, with a channel of metal3 tracks over it. The five sampling flops XS2 .. XS10 sit at
# the stage pitch STAGE_P, each with its D pin (T2 .. T10) at x = X_T2 + k STAGE_P, and each tap input leaves at the
# top edge on metal4 straight over its D pin, from one track row at the top of the channel (no other track above
# it, so no tap runs beside another net); the decode sits in the gaps: XP1 after XS4, XP2 after XS6, XDEC and the
# output flop XR after XS8. A kit tap cell (tapvpwrvgnd_1) abuts each kit cell on its left; the rails (metal1) and
# the n-well run the whole row, over the gaps. CK, RST_B, SEL2, SEL3 and SEL4 leave at the left edge on their
# tracks, HARM at the right edge.
set STAGE_P 38.0
proc draw_ord_ahd {} {
    global Y_VSS track trackend vport STAGE_P
    leaf_begin ord_ahd
    set Y_VSS 0.24
    set x0 0.2
    set P $STAGE_P
    # sampling flops: origin so that D (1.51 um into the cell) lands on the tap's x
    set xd0 [expr {$x0 + 0.46 + 1.51}]
    set cells {}
    foreach k {0 1 2 3 4} {
        set xf [expr {$xd0 + $k * $P - 1.51}]
        if {$k == 0} { set c dfxtp_1 } else { set c dfxbp_1 }
        lappend cells [list $c [expr {$xf - 0.46}] $xf]
    }
    lassign [lindex $cells 1] - - x4
    lassign [lindex $cells 2] - - x6
    lassign [lindex $cells 3] - - x8
    set xp1 [expr {$x4 + 8.74 + 0.46}]
    set xp2 [expr {$x6 + 8.74 + 0.46}]
    set xdec [expr {$x8 + 8.74 + 0.46}]
    set xr [expr {$xdec + 3.68}]
    lappend cells [list a22o_1 [expr {$xp1 - 0.46}] $xp1] [list o311a_1 [expr {$xp2 - 0.46}] $xp2] \
        [list a311o_1 [expr {$xdec - 0.46}] $xdec] [list dfrtn_1 {} $xr]
    foreach c $cells {
        lassign $c name xt xc
        if {$xt ne ""} { stdcell sky130_fd_sc_hd__tapvpwrvgnd_1 XT $xt }
        stdcell sky130_fd_sc_hd__$name X $xc
    }
    lassign [lindex $cells 4] - - x10
    set xe [expr {$x10 + 8.74}]
    stdcell sky130_fd_sc_hd__tapvpwrvgnd_1 XT $xe
    set xe [expr {$xe + 0.46 + $x0}]
    # sampling flops' pins: CLK, D, Q (and Q_N)
    set y $Y_VSS
    foreach k {0 1 2 3 4} t {T2 T4 T6 T8 T10} q {S2 S4 S6 S8 S10} qn {{} S4N S6N S8N S10N} {
        lassign [lindex $cells $k] - - xf
        pin_riser [expr {$xf + 0.265}] [expr {$y + 1.3}] CK
        pin_riser [expr {$xf + 1.51}] [expr {$y + 1.0}] $t
        if {$q ne "S10"} { pin_riser [expr {$xf + 7.05}] [expr {$y + 2.0}] $q }
        if {$qn ne ""} { pin_riser [expr {$xf + 8.48}] [expr {$y + 1.95}] $qn }
    }
    # XP1 a22o_1: A1 S2, A2 S4N, B1 S4, B2 S6N, X P1
    pin_riser [expr {$xp1 + 1.65}] [expr {$y + 1.18}] S2
    pin_riser [expr {$xp1 + 2.19}] [expr {$y + 1.19}] S4N
    pin_riser [expr {$xp1 + 1.0}] [expr {$y + 1.18}] S4
    pin_riser [expr {$xp1 + 0.33}] [expr {$y + 1.175}] S6N
    pin_riser [expr {$xp1 + 3.05}] [expr {$y + 1.2}] P1
    # XP2 o311a_1: A1 SEL2, A2 SEL3, A3 SEL4, B1 S6, C1 S8N, X P2
    pin_riser [expr {$xp2 + 1.11}] [expr {$y + 1.16}] SEL2
    pin_riser [expr {$xp2 + 1.62}] [expr {$y + 1.16}] SEL3
    pin_riser [expr {$xp2 + 2.1}] [expr {$y + 1.16}] SEL4
    pin_riser [expr {$xp2 + 2.64}] [expr {$y + 1.16}] S6
    pin_riser [expr {$xp2 + 3.47}] [expr {$y + 1.16}] S8N
    pin_riser [expr {$xp2 + 0.26}] [expr {$y + 1.7}] P2
    # XDEC a311o_1: A1 SEL4, A2 S8, A3 S10N, B1 P1, C1 P2, X HRAW
    pin_riser [expr {$xdec + 2.14}] [expr {$y + 1.16}] SEL4
    pin_riser [expr {$xdec + 1.61}] [expr {$y + 1.0}] S8
    pin_riser [expr {$xdec + 1.07}] [expr {$y + 1.16}] S10N
    pin_riser [expr {$xdec + 2.86}] [expr {$y + 1.16}] P1
    pin_riser [expr {$xdec + 3.44}] [expr {$y + 1.16}] P2
    pin_riser [expr {$xdec + 0.255}] [expr {$y + 2.0}] HRAW
    # XR dfrtn_1: CLK_N CK, D HRAW, RESET_B RST_B (its metal1 pin), Q HARM
    pin_riser [expr {$xr + 0.265}] [expr {$y + 1.3}] CK
    pin_riser [expr {$xr + 1.65}] [expr {$y + 0.72}] HRAW
    m1pin_riser [expr {$xr + 7.19}] [expr {$y + 1.12}] RST_B
    pin_riser [expr {$xr + 8.98}] [expr {$y + 2.0}] HARM
    # rails and n-well over the whole row, gaps included
    rect metal1 0 [expr {$Y_VSS - 0.24}] $xe [expr {$Y_VSS + 0.24}]
    set Y_VDD [expr {$Y_VSS + 2.72}]
    rect metal1 0 [expr {$Y_VDD - 0.24}] $xe [expr {$Y_VDD + 0.24}]
    rect nwell [expr {$x0 - 0.19}] [expr {$Y_VSS + 1.305}] [expr {$xe - $x0 + 0.19}] [expr {$Y_VSS + 2.91}]
    # tracks: the left-edge ports first, then the inner nets, packed; the taps on one row at the top
    foreach net {CK RST_B SEL2 SEL3 SEL4} { set trackend($net) 0.0 }
    set trackend(HARM) $xe
    set yt [pack_tracks [expr {$Y_VDD + 1.2}] 0.7 \
        {CK RST_B SEL2 SEL3 SEL4 S2 S4 S4N S6N S6 S8N S8 S10N P1 P2 HRAW HARM}]
    foreach t {T2 T4 T6 T8 T10} { set track($t) $yt }
    set ytop [expr {$yt + 0.8}]
    set n 3
    foreach t {T2 T4 T6 T8 T10} { set vport($t) [list $n $ytop]; incr n }
    leaf_route
    set n 1
    foreach net {CK RST_B} {
        port_label $net $n metal3 0.0 [expr {$track($net) - 0.2}] 0.4 [expr {$track($net) + 0.2}]
        incr n
    }
    set n 8
    foreach net {SEL2 SEL3 SEL4} {
        port_label $net $n metal3 0.0 [expr {$track($net) - 0.2}] 0.4 [expr {$track($net) + 0.2}]
        incr n
    }
    port_label HARM 11 metal3 [expr {$xe - 0.4}] [expr {$track(HARM) - 0.2}] $xe [expr {$track(HARM) + 0.2}]
    # Y_VDD is this leaf's own (it is not the other leaves' global row height), so its labels are written here
    port_label VDD 12 metal1 0.0 [expr {$Y_VDD - 0.24}] 0.5 [expr {$Y_VDD + 0.24}]
    port_label VSS 13 metal1 0.0 [expr {$Y_VSS - 0.24}] 0.5 [expr {$Y_VSS + 0.24}]
    leaf_end ord_ahd
}

# ---- ord_vcvt -------------------------------------------------------------------------------------------------------
# RS (the kit's res_high_po_0p35, L = 20, straight, its guard ring on VSS) stands upright at the left edge, its bottom
# guard bar on the VSS rail, its bottom end S2 and its top end S1 each by a via1 and a metal2 riser to its track. NMOS
# row: the enable's inverter and clamps (MNI, MNO2, MNO1), the switch MNE, the VC device MNC (lvt), the keep-alive
# MNF1 and MNF2, the VN diode MND, then MNX and MNY interleaved (Y Y X Y Y Y Y X Y Y: the 1:4 mirror about one
# centre). PMOS row: MPI, the clamps MPU1 and MPU2, the VP diode MPD, then MPA with its mirrors (B B A B2 B B: MPB's
# four units about MPA and MPB2, all lvt under one lvtn region). VC, EN and VBN leave at the left edge on their
# tracks, VN and VP at the right edge, straight into the line's channel.
proc draw_ord_vcvt {} {
    global Y_NB Y_PT Y_VSS Y_VDD track trackend vport
    leaf_begin ord_vcvt
    set nf sky130_fd_pr__nfet_01v8; set pf sky130_fd_pr__pfet_01v8
    set nl sky130_fd_pr__nfet_01v8_lvt; set pl sky130_fd_pr__pfet_01v8_lvt
    set Y_VSS 0.635
    set Y_NB 1.06
    set k 0
    foreach net {S2 S1 VC VBN F1 ENB EN NX NA VN VP} { set track($net) [expr {7.0 + 0.7 * $k}]; incr k }
    set Y_PT [expr {$track(VP) + 0.6 + 0.435 + 5.0 + 0.1}]
    set Y_VDD [expr {$Y_PT + 0.415}]
    # RS at the left edge
    set xr 1.3
    set rcell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l 20 nx 1 guard 1]
    load $rcell; save $rcell; load ord_vcvt
    set yr [expr {$Y_VSS + 12.645}]
    box [u $xr] [u $yr] [u $xr] [u $yr]
    getcell $rcell child 0 0 parent [u $xr] [u $yr]
    rect mcon [expr {$xr - 0.25}] [expr {$Y_VSS - 0.085}] [expr {$xr + 0.25}] [expr {$Y_VSS + 0.085}]
    via1_at $xr [expr {$yr - 11.0}]
    riser metal2 $xr [expr {$yr - 11.0}] S2
    via1_at $xr [expr {$yr + 11.0}]
    riser metal2 $xr [expr {$yr + 11.0}] S1
    set x0 [expr {$xr + 0.825 + 1.6}]
    set y [list $nf 3 0.5 VSS VP NX -1]
    set x [list $nf 3 0.5 VSS NX NX -1]
    set xn [mos_row n $x0 [list \
        [list $nf 0.42 0.15 VSS ENB EN -1] [list $nf 0.42 0.15 VSS NX ENB -1] [list $nf 0.42 0.15 VSS VN ENB -1] \
        [list $nf 2 0.15 VSS S2 EN -1] [list $nl 5 0.5 S1 NA VC -1] \
        [list $nf 0.42 4 NA F1 NA -1] [list $nf 0.52 4 F1 VSS VBN -1] [list $nf 1 0.3 VSS VN VN -1] \
        $y $y $x $y $y $y $y $x $y $y]]
    set b [list $pl 5 0.5 VDD VN NA -1]
    set xa [expr {$x0}]
    set xp [mos_row p $x0 [list \
        [list $pf 0.84 0.15 VDD ENB EN -1] [list $pf 0.42 0.15 VDD NA EN -1] [list $pf 0.42 0.15 VDD VP EN -1] \
        [list $pf 2 0.3 VDD VP VP -1]]]
    set xl $xp
    set xp [mos_row p $xp [list $b $b [list $pl 5 0.5 VDD NA NA -1] [list $pl 5 0.5 VDD NX NA -1] $b $b]]
    set xe [expr {max($xn, $xp) + 0.3}]
    rails 0 $xe [expr {$x0 - 0.3}] [expr {$xe - 0.3}]
    rect nwell [expr {$x0 - 0.6}] [expr {$Y_PT - 5.0 - 0.9}] $xe [expr {$Y_VDD + 0.635 + 0.18}]
    # one lvtn region over the six lvt PMOS units
    rect lvtn [expr {$xl - 0.2}] [expr {$Y_PT - 5.0 - 0.5}] [expr {$xp + 0.2}] [expr {$Y_PT + 0.3}]
    foreach net {VC EN VBN} { set trackend($net) 0.0 }
    foreach net {VN VP} { set trackend($net) $xe }
    leaf_route
    set n 1
    foreach net {VC EN VBN} {
        port_label $net $n metal3 0.0 [expr {$track($net) - 0.2}] 0.4 [expr {$track($net) + 0.2}]
        incr n
    }
    foreach net {VN VP} {
        port_label $net $n metal3 [expr {$xe - 0.4}] [expr {$track($net) - 0.2}] $xe [expr {$track($net) + 0.2}]
        incr n
    }
    port_label VDD 6 metal1 [expr {$xe - 0.5}] [expr {$Y_VDD - 0.24}] $xe [expr {$Y_VDD + 0.24}]
    port_label VSS 7 metal1 0.0 [expr {$Y_VSS - 0.24}] 0.5 [expr {$Y_VSS + 0.24}]
    leaf_end ord_vcvt
}

# ---- ord_ibuf -------------------------------------------------------------------------------------------------------
# Four columns, short rows: the enable's MNE as two two-finger devices of 3.6 um fingers (14.4 um in all, X1 the
# middle diffusion of each, VSS the outer ones), the second under MPE; the NAND's input pair MN1 (X1 to X) under
# MP1; the output inverter MN2 (two fingers of 1.15 um) under MP2 (two of 2.3 um), OUT the middle diffusion of
# each. With MNE in four fingers the NMOS row is 3.6 um tall (7.2 before) and the PMOS row 2.7 (4.6), both rows
# aligned on the channel, and X1 runs over the NMOS row on a track of its own, so that the channel holds four
# tracks and every riser to them is short: X (MN1's, MP1's and MPE's drains, the output's gates) and OUT (two
# drains on the output column) carry less wiring, and OUT's metal4 to the top edge crosses a row 2.7 um tall. IN leaves at the bottom edge on metal4 straight down from the input pair's gate
# risers (REF and FB come from under the line's bottom strip), OUT at the top edge on metal4 straight up from the
# output's drains at the cell's right end (T0, or FI in the matched path, goes up to D1 and along the strip's top
# edge to the dither mux beside it), EN on a metal3 track across the whole cell with its port at the left edge, so
# that two copies side by side, or abutting, take EN through.
proc draw_ord_ibuf {} {
    global Y_NB Y_PT Y_VSS Y_VDD Y_NT Y_PB track trackend vport
    leaf_begin ord_ibuf
    set nf sky130_fd_pr__nfet_01v8; set pf sky130_fd_pr__pfet_01v8
    set Y_VSS 0.635
    set Y_NB 1.06
    # the NMOS tops on MNE's (a two-finger device's diffusion stands 0.4 um off the rail's side)
    set Y_NT [expr {$Y_NB + 0.4 + 3.6}]
    # X1 (MNE's middle diffusions and MN1's source, NMOS only) on a track of its own over the NMOS row, at MN1's
    # contacts' height; the channel's tracks, bottom to top: IN nearest the NMOS row (its metal4 down to the bottom
    # edge), X, EN (static, between X and OUT: the output's input and output kept apart), OUT nearest the PMOS row
    # (its metal4 up to the top edge)
    set track(X1) [expr {$Y_NT - 1.8}]
    set k 0
    foreach net {IN X EN OUT} { set track($net) [expr {$Y_NT + 1.34 + 0.7 * $k}]; incr k }
    set Y_PB [expr {$track(OUT) + 1.135}]
    set Y_PT [expr {$Y_PB + 4.6}]
    set Y_VDD [expr {$Y_PT + 0.415}]
    set xa 1.5
    set xa2 [expr {$xa + 2.2}]
    set xb [expr {$xa2 + 2.2}]
    set xc [expr {$xb + 2.2}]
    mos2 n $nf 3.6 0.15 $xa {VSS X1 VSS} EN -1
    mos2 n $nf 3.6 0.15 $xa2 {VSS X1 VSS} EN -1
    mos p $pf 0.42 0.15 $xa2 VDD X EN -1
    mos n $nf 3.6 0.15 $xb X1 X IN -1
    mos p $pf 3.6 0.15 $xb VDD X IN -1
    mos n $nf 2.3 0.15 $xc VSS OUT X -1
    mos p $pf 4.6 0.15 $xc VDD OUT X -1
    set xe [expr {$xc + 0.975 + 0.3}]
    rails 0 $xe 0.3 [expr {$xe - 0.3}]
    set ytop [expr {$Y_VDD + 0.635 + 0.18}]
    rect nwell 0.0 [expr {$Y_PB - 0.9}] $xe $ytop
    set vport(IN) [list 1 0.0]
    set vport(OUT) [list 3 $ytop]
    set trackend(EN) 0.0
    leaf_route
    rect metal3 0.0 [expr {$track(EN) - 0.2}] $xe [expr {$track(EN) + 0.2}]
    port_label EN 2 metal3 0.0 [expr {$track(EN) - 0.2}] 0.4 [expr {$track(EN) + 0.2}]
    supply_ports 4
    leaf_end ord_ibuf
}

# ---- ord_tload ------------------------------------------------------------------------------------------------------
# Three columns and a kit group: the input inverter MN1 under MP1; the tree gate's pair, held off, MNT (its far side
# on VDD by a metal2 riser to the VDD track) under MPT; the clock input's gate pair MND under MPD (every diffusion on
# its row's rail); the clock inverter XC (the kit's inv_1) between two tap cells on the VSS rail, its VPWR rail
# strapped to the VDD rail, its output on a track of its own. MNT's gate takes VSS and MPT's VDD from tracks tied to
# their rails at the left edge. IN leaves at the
# top edge on metal4 straight up from the input's gate risers. The cell stands where ord_dmux2's T1 input does: its
# rails, its rows (NMOS tops at the height of ord_dmux2's, PMOS on ord_dmux2's rail) and its top edge at
# ord_dmux2's heights, and IN's track on the height of ord_dmux2's T0 and T1 track, so that the tap's wire inside
# the cell (metal4 from the top edge to the track, the gates' risers) is as long as T1's in ord_dmux2 and a tap
# T2 .. T5 over this cell carries what T1 carries over ord_dmux2 (both cells with their top edges on one line).
proc draw_ord_tload {} {
    global Y_NB Y_PT Y_VSS Y_VDD Y_NT Y_PB track trackend vport risers
    leaf_begin ord_tload
    set nf sky130_fd_pr__nfet_01v8; set pf sky130_fd_pr__pfet_01v8
    # ord_dmux2's rails and rows: VSS at 0.635, its NMOS tops at 1.06 + 1.3, its PMOS row under its VDD rail,
    # which eleven tracks from 4.3 at 0.7 set
    set Y_VSS 0.635
    set Y_NB 1.06
    set Y_NT [expr {$Y_NB + 1.3}]
    set Y_PT [expr {4.3 + 0.7 * 10 + 0.6 + 0.435 + 1.68 + 0.1}]
    set Y_VDD [expr {$Y_PT + 0.415}]
    # tracks, bottom to top: IN on ord_dmux2's T1 track; VSS under VDD, as MNT's and MPT's gate risers share a
    # column; XB (the clock inverter's open output) over them
    set k 0
    foreach net {IN VSS X VDD XB} { set track($net) [expr {4.3 + 0.7 * $k}]; incr k }
    set x1 2.175
    set x2 [expr {$x1 + 1.95}]
    set x3 [expr {$x2 + 1.95}]
    riser metal1 0.6 $Y_VSS VSS
    riser metal1 0.6 $Y_VDD VDD
    mos n $nf 1.0 0.15 $x1 VSS X IN -1
    mos p $pf 0.95 0.15 $x1 VDD X IN -1
    # the transmission-gate pair (ord_tmux5's MNT/MPT), held off
    mos n $nf $::tm_w(nt) 0.15 $x2 VDD X VSS -1
    mos p $pf $::tm_w(pt) 0.15 $x2 VDD X VDD -1
    # a kit flop's clock input (ord_tmux5's MND6/MPD6), and the clock inverter, the kit's inv_1 with its tap cells
    mos n $nf 0.42 0.15 $x3 VSS VSS X 1
    mos p $pf 0.64 0.15 $x3 VDD VDD X 1
    set xg [expr {$x3 + 1.0}]
    set xe [tm_kit_group [expr {$xg + 1.5}] {
        {tapvpwrvgnd_1 XT1 {}}
        {inv_1 XC {A X Y XB}}
        {tapvpwrvgnd_1 XT2 {}}
    }]
    set xe [expr {$xe + 0.3}]
    rails 0 $xe 0.3 $xg
    set ytop [expr {$Y_VDD + 0.635 + 0.18}]
    rect nwell 0.0 [expr {$Y_PT - 1.3 - 0.9}] [expr {$xg + 0.2}] $ytop
    set vport(IN) [list 1 $ytop]
    tm_min_tracks
    leaf_route
    supply_ports 2
    leaf_end ord_tload
}

# ---- Stage slices (ord_dcell, ord_hcell): unit strips and MIM loads -------------------------------------------------
# The starving devices are strips of the kit generator's multi-finger device, every finger the unit of ord_vcvt's
# diode (the same W and L, gates all one way), with a dummy finger at each end whose gate, source and drain sit on
# the row's supply. dc_strip places a strip with its diffusion's channel-side edge at a given y, so that it lines up
# with the single devices of its row (Y_NT, Y_PB), and takes each diffusion to its net: a supply one straight to its
# rail on metal1, any other by a via1 and a metal2 riser to its track. Each run of fingers with one gate net is
# joined by a metal1 strap over the fingers' own gate contacts, with one metal1 riser from the strap to the net's
# track over a given diffusion column; a dummy finger's gate contact is joined on metal1 to its outer diffusion.
array set dcstripcache {}
proc dc_strip_device {model w l nf} {
    global dcstripcache magdir
    set key "$model/$w/$l/$nf"
    if {[info exists dcstripcache($key)]} { return $dcstripcache($key) }
    if {[string match *nfet* $model]} { set tc 1; set bc 0 } else { set tc 0; set bc 1 }
    set cell [magic::gencell_makecell sky130::$model w $w l $l nf $nf m 1 guard 0 topc $tc botc $bc]
    load $cell
    save $cell
    set geo [dc_strip_geom [file join $magdir $cell.mag] $nf]
    if {[info exists ::leaf]} { load $::leaf }
    set dcstripcache($key) [list $cell $geo]
    return $dcstripcache($key)
}

# a multi-finger device's geometry in microns from its origin: the diffusion's y range (dy1, dy2), the nf + 1
# diffusion contacts' metal1 boxes west to east (C) and the nf gate contacts' metal1 boxes (G)
proc dc_strip_geom {file nf} {
    set fh [open $file]; set text [read $fh]; close $fh
    set layer ""; set m1 {}; set diff {}
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            if {$layer eq "metal1"} { lappend m1 [list $x1 $y1 $x2 $y2] }
            if {$layer in {ndiff pdiff}} { lappend diff [list $x1 $y1 $x2 $y2] }
        }
    }
    set dy1 1e9; set dy2 -1e9
    foreach r $diff { set dy1 [expr {min($dy1, [lindex $r 1])}]; set dy2 [expr {max($dy2, [lindex $r 3])}] }
    set inside {}; set outside {}
    foreach r $m1 {
        set yc [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}]
        if {$yc > $dy2 || $yc < $dy1} { lappend outside $r } else { lappend inside $r }
    }
    set out [list dy1 [um $dy1] dy2 [um $dy2]]
    foreach v {inside outside} k {C G} n [list [expr {$nf + 1}] $nf] {
        set bs {}
        foreach r [lsort -integer -index 0 [set $v]] {
            lassign $r x1 y1 x2 y2
            if {[llength $bs] > 0 && $x1 <= [lindex $bs end 2]} {
                lassign [lindex $bs end] a b c d
                lset bs end [list $a [expr {min($b,$y1)}] [expr {max($c,$x2)}] [expr {max($d,$y2)}]]
            } else {
                lappend bs $r
            }
        }
        if {[llength $bs] != $n} { error "$file: [llength $bs] metal1 boxes for $k, $n expected" }
        lappend out $k [lmap r $bs {lmap v $r {um $v}}]
    }
    return $out
}

# place a strip: row n (gate contacts up) or p (down); xc its centre; yc the diffusion's channel-side edge (its top
# for n, its bottom for p); nets the nf + 1 diffusion nets west to east; gates the nf gate nets; gcol(net) in the
# array named by gcolv: the diffusion column over which that gate net's riser leaves the strap. Returns the strip's
# west and east ends (its outer contacts' metal1).
proc dc_strip {row model w l xc yc nets gates gcolv} {
    global Y_VSS Y_VDD
    upvar $gcolv gcol
    set nf [llength $gates]
    if {[llength $nets] != $nf + 1} { error "dc_strip: [llength $nets] diffusion nets for $nf fingers" }
    lassign [dc_strip_device $model $w $l $nf] cell geo
    array set g $geo
    if {$row eq "n"} {
        set y0 [expr {$yc - $g(dy2)}]; set supply VSS; set yr $Y_VSS
    } else {
        set y0 [expr {$yc - $g(dy1)}]; set supply VDD; set yr $Y_VDD
    }
    box [u $xc] [u $y0] [u $xc] [u $y0]
    getcell $cell child 0 0 parent [u $xc] [u $y0]
    set ydc [expr {$y0 + ($g(dy1) + $g(dy2)) / 2.0}]
    set k 0
    foreach c $g(C) net $nets {
        lassign $c x1 y1 x2 y2
        set xs($k) [expr {$xc + ($x1 + $x2) / 2.0}]
        if {$net eq $supply} {
            rect metal1 [expr {$xc + $x1}] $yr [expr {$xc + $x2}] [expr {$y0 + ($y1 + $y2) / 2.0}]
        } else {
            via1_at $xs($k) $ydc
            riser metal2 $xs($k) $ydc $net
        }
        incr k
    }
    # gates: dummies (on the supply) to their outer diffusion; runs of one net strapped, one riser a net
    set k 0
    set runs {}
    foreach gb $g(G) net $gates {
        lassign $gb x1 y1 x2 y2
        if {$net eq $supply} {
            if {$k == 0} { set d 0 } elseif {$k == $nf - 1} { set d $nf } else { error "dc_strip: dummy finger $k is not at an end" }
            if {[lindex $nets $d] ne $supply} { error "dc_strip: dummy finger $k has no supply diffusion outside it" }
            lassign [lindex $g(C) $d] cx1 cy1 cx2 cy2
            if {$row eq "n"} {
                rect metal1 [expr {$xc + $cx1}] [expr {$y0 + $cy1}] [expr {$xc + $cx2}] [expr {$y0 + $y2}]
            } else {
                rect metal1 [expr {$xc + $cx1}] [expr {$y0 + $y1}] [expr {$xc + $cx2}] [expr {$y0 + $cy2}]
            }
            rect metal1 [expr {$xc + min($cx1, $x1)}] [expr {$y0 + $y1}] [expr {$xc + max($cx2, $x2)}] [expr {$y0 + $y2}]
        } else {
            if {[llength $runs] > 0 && [lindex $runs end 0] eq $net && [lindex $runs end 3] == $k - 1} {
                lset runs end 2 [expr {$xc + $x2}]
                lset runs end 3 $k
            } else {
                lappend runs [list $net [expr {$xc + $x1}] [expr {$xc + $x2}] $k [expr {$y0 + $y1}] [expr {$y0 + $y2}]]
            }
        }
        incr k
    }
    foreach r $runs {
        lassign $r net x1 x2 - gy1 gy2
        rect metal1 $x1 $gy1 $x2 $gy2
        set xr $xs($gcol($net))
        if {$xr - 0.13 < $x1 || $xr + 0.13 > $x2} { error "dc_strip: the riser of $net at x $xr is off its strap" }
        riser metal1 $xr [expr {($gy1 + $gy2) / 2.0}] $net
    }
    lassign [lindex $g(C) 0] wx1; lassign [lindex $g(C) end] - - ex2
    return [list [expr {$xc + $wx1}] [expr {$xc + $ex2}]]
}

# a MIM capacitor as the kit's generator draws cap_mim_m3_1: capm from (x1,y1), w wide and l high, its top plate's
# contact 0.2 um inside it and metal4 over that; the metal3 under it (the bottom plate) is drawn by the leaf.
proc dc_mim {x1 y1 w l} {
    set x2 [expr {$x1 + $w}]; set y2 [expr {$y1 + $l}]
    rect mimcap $x1 $y1 $x2 $y2
    rect mimcapcontact [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect metal4 [expr {$x1 + 0.195}] [expr {$y1 + 0.195}] [expr {$x2 - 0.195}] [expr {$y2 - 0.195}]
}

# a cap's top plate to its net's track: metal4 straight down from the plate at x, via3 on the track
proc dc_mim_drop {x ycap net} {
    global track trackend
    rect metal4 [expr {$x - 0.15}] $track($net) [expr {$x + 0.15}] [expr {$ycap + 0.5}]
    via3_at $x $track($net)
    set trackend($net) $x
}

# leaf_route checks risers of one layer against each other; this checks the via pads that a metal1 riser gets at
# its track (metal2, 0.26 x 0.32 and 0.28 x 0.37) against the metal2 risers of other nets that pass that track
proc dc_check_pads {} {
    global risers track
    foreach a $risers {
        lassign $a la xa ya na
        if {$la ne "metal1"} { continue }
        set ta $track($na)
        foreach b $risers {
            lassign $b lb xb yb nb
            if {$lb ne "metal2" || $nb eq $na} { continue }
            set tb $track($nb)
            if {abs($xa - $xb) < 0.42 && $ta > min($yb,$tb) - 0.35 && $ta < max($yb,$tb) + 0.35} {
                lappend clash "$na's pad at ($xa, $ta) and $nb's riser at x $xb"
            }
        }
    }
    if {[info exists clash]} { error "via pads on risers of other nets: [join $clash {; }]" }
}

# ---- A stage slice's shared parts (ord_dcell, ord_hcell) -----------------------------------------------------------
# Both slices are drawn in columns (each NMOS right under its PMOS between the rows, below) on twelve track rows at a
# 0.7 um pitch (dc_rows), with the starving strips (dc_strips) and the MIM loads (dc_mim, dc_mim_drop) from here.
# (Their first form, two rows with a channel of tracks between them and the loads beside the stage, is in the
# project's history: docs/layout.md describes it.)

# leaf_begin, with the VSS rail's centre and the NMOS row's bottom that both slices share
proc dc_begin {name} {
    global Y_VSS Y_NB
    leaf_begin $name
    set Y_VSS 0.635
    set Y_NB 1.06
}

# the tracks from y0 upwards, bottom to top: on each of the twelve rows the stage's nets given (stage, a list of
# twelve) and the loads' ones (the same in both slices); dp: the PMOS row's height, from Y_PB to Y_PT, whose top
# lies 0.6 + 0.435 + dp + 0.1 um over the last track. Sets track(), Y_PT, Y_VDD and Y_PB; returns the height H.
proc dc_rows {y0 dp stage} {
    global track Y_PT Y_VDD Y_PB
    set k 0
    foreach snets $stage lnets {{} B0 {} B1 B0B B1B C0X C0Y EN C1X C1Y ENB} {
        foreach net [concat $snets $lnets] { set track($net) [expr {$y0 + 0.7 * $k}] }
        incr k
    }
    set Y_PT [expr {$track(ENB) + 0.6 + 0.435 + $dp + 0.1}]
    set Y_VDD [expr {$Y_PT + 0.415}]
    set Y_PB [expr {$Y_PT - $dp}]
    return [expr {$Y_VDD + 0.635 + 0.18}]
}

# the starving strips centred at xs: the NMOS strip on Y_NT with the diffusion nets sn (west to east), the PMOS
# strip on Y_PB with sn's nets renamed by map ({NMOS net PMOS net ...}; VSS to VDD); in each, the unit fingers
# (gate VN, VP) between two dummies, their gate riser over the centre diffusion column. Returns the NMOS strip's east
# end.
proc dc_strips {xs sn map} {
    global Y_NT Y_PB
    set sp [lmap n $sn {string map [concat VSS VDD $map] $n}]
    set m [expr {[llength $sn] - 3}]
    set gcol(VN) [expr {$m / 2 + 1}]
    set gcol(VP) $gcol(VN)
    lassign [dc_strip n sky130_fd_pr__nfet_01v8 1 0.3 $xs $Y_NT $sn [concat VSS [lrepeat $m VN] VSS] gcol] - xe
    dc_strip p sky130_fd_pr__pfet_01v8 2 0.3 $xs $Y_PB $sp [concat VDD [lrepeat $m VP] VDD] gcol
    return $xe
}


# ---- ord_dcell ------------------------------------------------------------------------------------------------------
# The line's stage slice, drawn for short X and OUT: STAGE_P wide, so that the ten stages abut in two rows (row A as
# drawn, left to right; row B the slice turned by 180 degrees). The stage's devices stand in columns at a pitch of
# 1.95 um from the left edge, each column an NMOS right under a PMOS: the NMOS (ds_place) with its diffusion's top
# 0.34 um under the n-well, the PMOS on the PMOS row's bottom, so that the two diffusions of a column face each
# other across 1.24 um, with the NMOS gate contact over its diffusion and the PMOS gate contact under its own. The
# columns, left to right: the first inverter MN1/MP1 (gate IN; its two gate contacts joined by metal1 between the
# rows), X's switches MB0X and MB1X, MPK (PMOS only), the second inverter MN2/MP2 (gate X), OUT's switches MB0Y and
# MB1Y, MNK (NMOS only). X is one metal2 run at y = 8.6 um under the NMOS diffusions, from MN1/MP1 to MN2's gate,
# with a metal2 drop in each column from the PMOS's X contact through the NMOS's; OUT likewise from MN2/MP2 to MNK,
# then by via2/via3 on metal4 down to y = 3.0, along it to the right edge (via3 to the first track row there, for
# the next slice's IN) with the tap straight down from it at the slice's centre. Each switch's load side drops on
# metal2 from its PMOS contact to its NMOS contact and its metal3 stub, where the MIM load's top plate comes down on
# metal4. The MIM loads stand in one row over the columns, each over its switch, on one metal3 bottom plate tied to
# VSS at its right end. MIB0 and MIB1 (B0B, B1B: static) stand right of the slice's centre, the starving strips
# (NMOS strip of MNS1 and MNS2 at the bottom, PMOS strip of MPS1 and MPS2 at the top, sixteen unit fingers and two
# dummies each, drains in the order 1 2 2 1 1 2 2 1) at the right: N1 and N2 reach them on metal3 tracks, P1 and P2
# on metal2 runs over the PMOS row (y = 16.0 and 16.5), B0B and B1B likewise (14.8 and 15.4). B0, B1, EN and ENB run
# the whole width on their tracks (metal3 over the devices), VN and VP leave at the top edge on metal4 0.6 um either
# side of the centre.

# place a kit device (single finger) with its diffusion's channel-side edge at ye (an NMOS's top, a PMOS's bottom);
# returns its absolute geometry: west and east contact x, the diffusion's y range and centre, and the gate
# contact's metal1 box
proc ds_place {row model w l x ye} {
    if {$row eq "n"} { set gp top } else { set gp bottom }
    lassign [device $model $w $l $gp] cell geo
    array set g $geo
    if {$row eq "n"} { set y0 [expr {$ye - $g(dy2)}] } else { set y0 [expr {$ye - $g(dy1)}] }
    box [u $x] [u $y0] [u $x] [u $y0]
    getcell $cell child 0 0 parent [u $x] [u $y0]
    lassign $g(W) a - b -; set xw [expr {$x + ($a + $b) / 2.0}]
    lassign $g(E) a - b -; set xe [expr {$x + ($a + $b) / 2.0}]
    set d1 [expr {$y0 + $g(dy1)}]; set d2 [expr {$y0 + $g(dy2)}]
    lassign $g(G) a b c d
    return [list xw $xw xe $xe d1 $d1 d2 $d2 yc [expr {($d1 + $d2) / 2.0}] \
        G [list [expr {$x + $a}] [expr {$y0 + $b}] [expr {$x + $c}] [expr {$y0 + $d}]]]
}

# a device's supply contact (at xs, of the device whose diffusion spans d1 .. d2) straight to its rail on metal1
proc ds_supply {xs d1 d2 yr} {
    rect metal1 [expr {$xs - 0.115}] [expr {min($yr, $d1)}] [expr {$xs + 0.115}] [expr {max($yr, $d2)}]
}

# a gate contact's metal1 jog to a riser at xg (the riser itself goes to the leaf's list, or is drawn by the caller)
proc ds_gate_jog {gbox xg} {
    lassign $gbox x1 y1 x2 y2
    rect metal1 [expr {min($x1, $xg - 0.13)}] $y1 [expr {max($x2, $xg + 0.13)}] $y2
    return [expr {($y1 + $y2) / 2.0}]
}

proc draw_ord_dcell {} {
    global Y_NB Y_NT Y_VSS Y_VDD Y_PB track trackend STAGE_P
    dc_begin ord_dcell
    set nf sky130_fd_pr__nfet_01v8; set pf sky130_fd_pr__pfet_01v8
    set P $STAGE_P
    set xm [expr {$P / 2.0}]
    # twelve track rows from y = 4.0 at 0.7 um (the slice's edges fix IN/OUT, B0, B1, EN and ENB on rows 0, 1, 3, 8
    # and 11); N1 and N2 on rows 2 and 4, VN and VP on 5 and 6 (VN under VP: their risers share the strips' centre
    # column), the loads' stubs on row 10
    set H [dc_rows 4.0 4.0 {{IN OUT} {} N1 {} N2 VN VP {} {} {} {C0X C1X C0Y C1Y} {}}]
    foreach net {N1 N2 VN VP C0X C1X C0Y C1Y} k {2 4 5 6 10 10 10 10} { set track($net) [expr {4.0 + 0.7 * $k}] }
    # the n-well from 0.9 um under the PMOS row (as in the first form); the stage's NMOS tops 0.34 um under it
    set ynw [expr {$Y_PB - 0.9}]
    set ynt [expr {$ynw - 0.34}]
    # X's and OUT's metal2 runs; the PMOS contacts' via1 0.165 um over the PMOS row's bottom
    set yx 8.6
    set ypv [expr {$Y_PB + 0.165}]
    lassign [lmap i {0 1 2 3 4 5 6 7} {expr {1.275 + 1.95 * $i}}] c0 c1 c2 c3 c4 c5 c6 c7
    # columns: {x NMOS-W PMOS-W west-net east-net kind}; kind inv: one gate net on both; tg: NMOS gate gn, PMOS gp
    set cols [list \
        [list $c0 2 4 N1 X inv IN] \
        [list $c1 1 0.84 X C0X tg B0 B0B] \
        [list $c2 1.5 1.25 X C1X tg B1 B1B] \
        [list $c3 {} 0.42 VDD X pk EN] \
        [list $c4 2 4 N2 OUT inv X] \
        [list $c5 1 0.84 OUT C0Y tg B0 B0B] \
        [list $c6 1.5 1.25 OUT C1Y tg B1 B1B] \
        [list $c7 0.42 {} OUT VSS nk ENB]]
    set xrun(X) {}; set xrun(OUT) {}
    foreach col $cols {
        lassign $col x wn wp wnet enet kind g1 g2
        set n {}; set p {}
        if {$wn ne ""} { set n [ds_place n $nf $wn 0.15 $x $ynt] }
        if {$wp ne ""} { set p [ds_place p $pf $wp 0.15 $x $Y_PB] }
        foreach side {w e} net [list $wnet $enet] {
            if {$n ne ""} { set xs [dict get $n x$side] } else { set xs [dict get $p x$side] }
            if {$p ne "" && $net ne "N1" && $net ne "N2" && $net ne "VSS"} {
                if {$net eq "VDD"} {
                    ds_supply $xs [dict get $p d1] [dict get $p d2] $Y_VDD
                    continue
                }
                via1_at $xs $ypv
            }
            if {$n ne ""} {
                if {$net eq "VSS"} { ds_supply $xs [dict get $n d1] [dict get $n d2] $Y_VSS; continue }
                via1_at $xs [dict get $n yc]
            }
            switch -- $net {
                X - OUT {
                    # the drop from the PMOS contact (or the NMOS's) down to the run
                    if {$p ne ""} { set yt $ypv } else { set yt [dict get $n yc] }
                    wire metal2 0.26 $xs $yt $xs $yx
                    lappend xrun($net) $xs
                }
                N1 - N2 {
                    riser metal2 $xs [dict get $n yc] $net
                }
                P1 - P2 { }
                default {
                    # a load's side: PMOS contact down to the NMOS contact, then the riser to its stub
                    wire metal2 0.26 $xs $ypv $xs [dict get $n yc]
                    riser metal2 $xs [dict get $n yc] $net
                }
            }
        }
        # P1, P2: the inverters' PMOS sources (west) on metal2 runs over the PMOS row
        if {$kind eq "inv"} {
            set net [expr {$wnet eq "N1" ? "P1" : "P2"}]
            set yp [expr {$net eq "P1" ? 16.0 : 16.5}]
            set xs [dict get $p xw]
            via1_at $xs $yp
            lappend prun($net) $xs
        }
        # gates
        switch -- $kind {
            inv {
                # the two gate contacts joined between the rows; the net's riser west of the column
                lassign [dict get $n G] a b - -
                lassign [dict get $p G] - - c d
                rect metal1 $a $b $c $d
                set xg [expr {$x - 0.705}]
                set yg [ds_gate_jog [dict get $n G] $xg]
                if {$g1 eq "IN"} {
                    riser metal1 $xg $yg IN
                } else {
                    # X: up from its run at xg
                    wire metal1 0.26 $xg $yx $xg $yg
                    via1_at $xg $yx
                    lappend xrun(X) $xg
                }
            }
            tg {
                set yg [ds_gate_jog [dict get $n G] [expr {$x - 0.705}]]
                riser metal1 [expr {$x - 0.705}] $yg $g1
                set yg [ds_gate_jog [dict get $p G] [expr {$x + 0.705}]]
                set yb [expr {$g2 eq "B0B" ? 14.8 : 15.4}]
                wire metal1 0.26 [expr {$x + 0.705}] $yg [expr {$x + 0.705}] $yb
                via1_at [expr {$x + 0.705}] $yb
                lappend brun($g2) [expr {$x + 0.705}]
            }
            pk {
                set yg [ds_gate_jog [dict get $p G] [expr {$x - 0.705}]]
                riser metal1 [expr {$x - 0.705}] $yg EN
            }
            nk {
                set yg [ds_gate_jog [dict get $n G] [expr {$x - 0.705}]]
                riser metal1 [expr {$x - 0.705}] $yg ENB
            }
        }
    }
    # OUT's run on to its via stack at xo, 0.9 um left of the loads' plate riser
    set xo [expr {$c7 + 2.45}]
    lappend xrun(OUT) $xo
    foreach net {X OUT} {
        set v [lsort -real $xrun($net)]
        wire metal2 0.26 [lindex $v 0] $yx [lindex $v end] $yx
    }
    # MIB0 and MIB1 right of the centre: inverters of B0 and B1, NMOS under PMOS as the stage's columns
    foreach x {21.0 22.95} bn {B0 B1} bb {B0B B1B} {
        set n [ds_place n $nf 0.42 0.15 $x $ynt]
        set p [ds_place p $pf 0.42 0.15 $x $Y_PB]
        ds_supply [dict get $n xw] [dict get $n d1] [dict get $n d2] $Y_VSS
        ds_supply [dict get $p xw] [dict get $p d1] [dict get $p d2] $Y_VDD
        set xs [dict get $n xe]
        set yb [expr {$bb eq "B0B" ? 14.8 : 15.4}]
        via1_at $xs [dict get $n yc]
        via1_at $xs $ypv
        wire metal2 0.26 $xs [dict get $n yc] $xs $yb
        lappend brun($bb) $xs
        lassign [dict get $n G] a b - -
        lassign [dict get $p G] - - c d
        rect metal1 $a $b $c $d
        set yg [ds_gate_jog [dict get $n G] [expr {$x - 0.705}]]
        riser metal1 [expr {$x - 0.705}] $yg $bn
    }
    # the starving strips at the right, the NMOS strip on the bottom row
    set Y_NT [expr {$Y_NB + 2.0}]
    set sn {VSS VSS N1 VSS N2 VSS N2 VSS N1 VSS N1 VSS N2 VSS N2 VSS N1 VSS VSS}
    set xs 31.5
    set nrisers [llength $::risers]
    set xe [dc_strips $xs $sn {N1 P1 N2 P2}]
    if {$xe > $P - 1.0} { error "ord_dcell: the strips reach the slice's right edge" }
    # the PMOS strip's P1 and P2 contacts: no track; each contact's metal1 up to its net's metal2 run
    set keep {}
    foreach r $::risers {
        lassign $r layer x y net
        if {$net eq "P1" || $net eq "P2"} {
            set yp [expr {$net eq "P1" ? 16.0 : 16.5}]
            rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$yp + 0.16}]
            via1_at $x $yp
            lappend prun($net) $x
        } else {
            lappend keep $r
        }
    }
    set ::risers $keep
    foreach net {P1 P2} yp {16.0 16.5} {
        set v [lsort -real $prun($net)]
        wire metal2 0.26 [lindex $v 0] $yp [lindex $v end] $yp
    }
    foreach net {B0B B1B} yb {14.8 15.4} {
        set v [lsort -real $brun($net)]
        wire metal2 0.26 [lindex $v 0] $yb [lindex $v end] $yb
    }
    # the MIM loads over the columns, each over its switch; their plate on VSS by a metal2 riser at its right end
    set yc [expr {$track(ENB) + 0.2 + 1.4}]
    set x1 0.3
    set xc {}
    foreach w {2.6 5 2.6 5} l {2.6 3.3 2.6 3.3} {
        dc_mim $x1 $yc $w $l
        lappend xc $x1
        set x1 [expr {$x1 + $w + 0.84}]
    }
    set xce [expr {$x1 - 0.84}]
    # the last top plate's metal4 (0.195 um inside its capm, over 3 um wide) at least metal4's wide spacing (0.4)
    # from VN's riser; the plate's via2 0.1 um beyond the capm (capm.8)
    if {$xce - 0.195 > $xm - 0.75 - 0.4} { error "ord_dcell: the loads' top plates reach VN's riser" }
    set xv [expr {$xce + 0.1 + 0.14 + 0.01}]
    set xpe [expr {$xv + 0.2}]
    if {$xv - $xo < 0.7} { error "ord_dcell: OUT's via stack meets the plate's riser" }
    rect metal3 [expr {[lindex $xc 0] - 0.2}] [expr {$yc - 0.2}] $xpe [expr {$yc + 3.3 + 0.2}]
    set track(VSS) [expr {$yc + 0.2}]
    riser metal2 $xv $Y_VSS VSS
    via1_at $xv $Y_VSS
    # each top plate down to its stub beside its switch's contact
    foreach net {C0X C1X C0Y C1Y} x [list 2.6 [expr {$c2 + 0.72}] [expr {$c5 + 0.72}] [expr {$c6 + 0.72}]] {
        dc_mim_drop $x $yc $net
    }
    # rails, n-well, tracks, routes
    rails 0 $P 0.3 [expr {$P - 0.3}]
    rect nwell 0.0 $ynw $P $H
    set trackend(IN) 0.2
    set trackend(VN) [expr {$xm - 0.6}]
    set trackend(VP) [expr {$xm + 0.6}]
    foreach net {B0 B1 EN ENB} { set trackend($net) 0.2 }
    dc_check_pads
    leaf_route
    foreach net {B0 B1 EN ENB} { rect metal3 0.0 [expr {$track($net) - 0.2}] $P [expr {$track($net) + 0.2}] }
    foreach net {VN VP} x [list [expr {$xm - 0.6}] [expr {$xm + 0.6}]] {
        via3_at $x $track($net)
        rect metal4 [expr {$x - 0.15}] $track($net) [expr {$x + 0.15}] $H
    }
    # OUT: via2 and via3 at the run's end, metal4 down to y = 3.0, along to the right edge, up to the first track
    # row and via3 to its metal3 there; the tap straight down from it at the centre
    via2_at $xo $yx
    via3_at $xo $yx
    # the stack's metal3 to met3's least area (0.24 um2)
    rect metal3 [expr {$xo - 0.2}] [expr {$yx - 0.3}] [expr {$xo + 0.2}] [expr {$yx + 0.3}]
    set yo 3.0
    set xo2 [expr {$P - 0.45}]
    rect metal4 [expr {$xo - 0.15}] [expr {$yo - 0.15}] [expr {$xo + 0.15}] $yx
    rect metal4 [expr {$xo - 0.15}] [expr {$yo - 0.15}] [expr {$xo2 + 0.15}] [expr {$yo + 0.15}]
    rect metal4 [expr {$xo2 - 0.15}] [expr {$yo - 0.15}] [expr {$xo2 + 0.15}] $track(OUT)
    via3_at $xo2 $track(OUT)
    rect metal3 [expr {$xo2 - 0.2}] [expr {$track(OUT) - 0.2}] $P [expr {$track(OUT) + 0.2}]
    rect metal4 [expr {$xm - 0.15}] 0.0 [expr {$xm + 0.15}] $yo
    port_label IN 1 metal3 0.0 [expr {$track(IN) - 0.2}] 0.4 [expr {$track(IN) + 0.2}]
    port_label OUT 2 metal4 [expr {$xm - 0.15}] 0.0 [expr {$xm + 0.15}] 0.3
    port_label VN 3 metal4 [expr {$xm - 0.75}] [expr {$H - 0.3}] [expr {$xm - 0.45}] $H
    port_label VP 4 metal4 [expr {$xm + 0.45}] [expr {$H - 0.3}] [expr {$xm + 0.75}] $H
    set n 5
    foreach net {B0 B1 EN ENB} {
        port_label $net $n metal3 0.0 [expr {$track($net) - 0.2}] 0.4 [expr {$track($net) + 0.2}]
        incr n
    }
    supply_ports 9
    leaf_end ord_dcell
}

# ---- ord_hcell ------------------------------------------------------------------------------------------------------
# The matched path's half stage, drawn in columns as ord_dcell is (its rows, n-well and tracks 0.25 um higher, as
# the cell's taller first inverter set them in its first form; its ports where they were: IN and OUT on the first
# track row at the left and right edges, B0, B1, EN, ENB across, VN and VP at the top edge, 0.6 um either side of
# xm). Eight columns at 1.95 um from the left edge, each NMOS right under its PMOS between the rows: MN1 (one
# finger of 3.7 um) under MPW1, X's switches MB0X and MB1X, MPK (PMOS only), MNW2 under MP2 (MP2 as two single
# fingers of 3.7 um, the second over MNK; LVS merges the two, their gate contacts joined by a metal1 bar between the
# rows), OUT's switches MB0Y and MB1Y. X's and OUT's metal2 runs 0.245 um under MN1's diffusion, OUT on to
# via2/via3 and on metal4 down to y = 3.25 um and along to the right edge, up to the first track row (F). The MIM loads over the columns on one VSS plate, MIB0 and MIB1 and the starving strips (MNS1, MPS2:
# twelve unit fingers between two dummies each) at the right, N1 on a metal3 track, P2 on a metal2 run over the PMOS
# row (y = 16.5 um), B0B and B1B likewise (15.05 and 15.65 um).
proc draw_ord_hcell {} {
    global Y_NB Y_NT Y_VSS Y_VDD Y_PB track trackend
    dc_begin ord_hcell
    set nf sky130_fd_pr__nfet_01v8; set pf sky130_fd_pr__pfet_01v8
    set W 36.6
    set y0 4.25
    set H [dc_rows $y0 4.1 {{IN OUT} {} N1 {} {} VN VP {} {} {} {C0X C1X C0Y C1Y} {}}]
    foreach net {N1 VN VP C0X C1X C0Y C1Y} k {2 5 6 10 10 10 10} { set track($net) [expr {$y0 + 0.7 * $k}] }
    set ynw [expr {$Y_PB - 0.9}]
    set ynt [expr {$ynw - 0.34}]
    # X's and OUT's runs 0.245 um under MN1's diffusion (W = 3.7, the tallest NMOS)
    set yx [expr {$ynt - 3.7 - 0.245}]
    set ypv [expr {$Y_PB + 0.165}]
    lassign [lmap i {0 1 2 3 4 5 6 7} {expr {1.275 + 1.95 * $i}}] c0 c1 c2 c3 c4 c5 c6 c7
    # columns: {x NMOS: W west east, PMOS: W west east, gates: NMOS net, PMOS net, join}
    set cols [list \
        [list $c0 {3.7 N1 X} {3.15 VDD X} IN IN col] \
        [list $c1 {1.4 X C0X} {0.84 X C0X} B0 B0B tg] \
        [list $c2 {2.1 X C1X} {1.25 X C1X} B1 B1B tg] \
        [list $c3 {} {0.42 VDD X} {} EN pk] \
        [list $c4 {2.25 VSS OUT} {3.7 P2 OUT} X X col] \
        [list $c5 {0.42 VSS OUT} {3.7 P2 OUT} ENB X barp] \
        [list $c6 {1.4 OUT C0Y} {0.84 OUT C0Y} B0 B0B tg] \
        [list $c7 {2.1 OUT C1Y} {1.25 OUT C1Y} B1 B1B tg]]
    set xrun(X) {}; set xrun(OUT) {}
    set byb(B0B) [expr {14.8 + 0.25}]; set byb(B1B) [expr {15.4 + 0.25}]
    set yp2 16.5
    foreach col $cols {
        lassign $col x ns ps gn gp kind
        set n {}; set p {}
        if {$ns ne ""} { set n [ds_place n $nf [lindex $ns 0] 0.15 $x $ynt] }
        if {$ps ne ""} { set p [ds_place p $pf [lindex $ps 0] 0.15 $x $Y_PB] }
        set dropped {}
        foreach side {w e} i {1 2} {
            set nn [expr {$n ne "" ? [lindex $ns $i] : ""}]
            set pn [expr {$p ne "" ? [lindex $ps $i] : ""}]
            if {$n ne ""} { set xs [dict get $n x$side] } else { set xs [dict get $p x$side] }
            if {$pn eq "VDD"} { ds_supply $xs [dict get $p d1] [dict get $p d2] $Y_VDD }
            if {$nn eq "VSS"} { ds_supply $xs [dict get $n d1] [dict get $n d2] $Y_VSS }
            if {$pn eq "P2"} { via1_at $xs $yp2; lappend prun(P2) $xs }
            if {$nn eq "N1"} { via1_at $xs [dict get $n yc]; riser metal2 $xs [dict get $n yc] N1 }
            set net [expr {$nn in {X OUT C0X C1X C0Y C1Y} ? $nn : ($pn in {X OUT C0X C1X C0Y C1Y} ? $pn : "")}]
            if {$net eq ""} { continue }
            if {$pn eq $net} { via1_at $xs $ypv; set yt $ypv } else { set yt [dict get $n yc] }
            if {$nn eq $net} { via1_at $xs [dict get $n yc] }
            if {$net in {X OUT}} {
                wire metal2 0.26 $xs $yt $xs $yx
                lappend xrun($net) $xs
            } else {
                wire metal2 0.26 $xs $yt $xs [dict get $n yc]
                riser metal2 $xs [dict get $n yc] $net
            }
        }
        switch -- $kind {
            col {
                # NMOS and PMOS gate contacts joined between the rows; the net's riser west of the column
                lassign [dict get $n G] a b - -
                lassign [dict get $p G] - - c d
                rect metal1 $a $b $c $d
                set xg [expr {$x - 0.705}]
                set yg [ds_gate_jog [dict get $n G] $xg]
                if {$gn eq "IN"} {
                    riser metal1 $xg $yg IN
                } else {
                    wire metal1 0.26 $xg $yx $xg $yg
                    via1_at $xg $yx
                    lappend xrun(X) $xg
                }
                set gcol($x) [list [dict get $n G] [dict get $p G]]
            }
            barp {
                # MP2's second finger: its gate contact joined to the first's; MNK's gate (ENB) west to its riser
                lassign [dict get $p G] a b c d
                lassign [lindex $gcol($c4) 1] a0 - - -
                rect metal1 $a0 $b $c $d
                set yg [ds_gate_jog [dict get $n G] [expr {$x - 0.705}]]
                riser metal1 [expr {$x - 0.705}] $yg ENB
            }
            tg {
                set yg [ds_gate_jog [dict get $n G] [expr {$x - 0.705}]]
                riser metal1 [expr {$x - 0.705}] $yg $gn
                set yg [ds_gate_jog [dict get $p G] [expr {$x + 0.705}]]
                wire metal1 0.26 [expr {$x + 0.705}] $yg [expr {$x + 0.705}] $byb($gp)
                via1_at [expr {$x + 0.705}] $byb($gp)
                lappend brun($gp) [expr {$x + 0.705}]
            }
            pk {
                set yg [ds_gate_jog [dict get $p G] [expr {$x - 0.705}]]
                riser metal1 [expr {$x - 0.705}] $yg EN
            }
        }
    }
    set xo [expr {$c7 + 0.925}]
    lappend xrun(OUT) $xo
    foreach net {X OUT} {
        set v [lsort -real $xrun($net)]
        wire metal2 0.26 [lindex $v 0] $yx [lindex $v end] $yx
    }
    # MIB0 and MIB1 right of the loads, as in ord_dcell
    foreach x {21.0 22.95} bn {B0 B1} bb {B0B B1B} {
        set n [ds_place n $nf 0.42 0.15 $x $ynt]
        set p [ds_place p $pf 0.42 0.15 $x $Y_PB]
        ds_supply [dict get $n xw] [dict get $n d1] [dict get $n d2] $Y_VSS
        ds_supply [dict get $p xw] [dict get $p d1] [dict get $p d2] $Y_VDD
        set xs [dict get $n xe]
        via1_at $xs [dict get $n yc]
        via1_at $xs $ypv
        wire metal2 0.26 $xs [dict get $n yc] $xs $byb($bb)
        lappend brun($bb) $xs
        lassign [dict get $n G] a b - -
        lassign [dict get $p G] - - c d
        rect metal1 $a $b $c $d
        set yg [ds_gate_jog [dict get $n G] [expr {$x - 0.705}]]
        riser metal1 [expr {$x - 0.705}] $yg $bn
    }
    # the starving strips (MNS1 on N1, MPS2 on P2) at the right, the NMOS strip on the bottom row
    set Y_NT [expr {$Y_NB + 0.4 + 1.85}]
    set sn {VSS VSS N1 VSS N1 VSS N1 VSS N1 VSS N1 VSS N1 VSS VSS}
    set xe [dc_strips 30.5 $sn {N1 P2}]
    if {$xe > $W - 1.0} { error "ord_hcell: the strips reach the cell's right edge" }
    set keep {}
    foreach r $::risers {
        lassign $r layer x y net
        if {$net eq "P2"} {
            rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$yp2 + 0.16}]
            via1_at $x $yp2
            lappend prun(P2) $x
        } else {
            lappend keep $r
        }
    }
    set ::risers $keep
    set v [lsort -real $prun(P2)]
    wire metal2 0.26 [lindex $v 0] $yp2 [lindex $v end] $yp2
    foreach net {B0B B1B} {
        set v [lsort -real $brun($net)]
        wire metal2 0.26 [lindex $v 0] $byb($net) [lindex $v end] $byb($net)
    }
    # the MIM loads over the columns on one VSS plate, its riser at its right end
    set yc [expr {$track(ENB) + 0.2 + 1.4}]
    set x1 0.3
    set xc {}
    foreach w {2.7 5.2 2.7 5.2} l {2.7 3.4 2.7 3.4} {
        dc_mim $x1 $yc $w $l
        lappend xc $x1
        set x1 [expr {$x1 + $w + 0.84}]
    }
    set xce [expr {$x1 - 0.84}]
    set xv [expr {$xce + 0.1 + 0.14 + 0.01}]
    set xpe [expr {$xv + 0.2}]
    # VN and VP 0.6 um either side of xm, VN's metal4 0.4 um (met4.5b) beyond the last top plate's
    set xm [expr {ceil(($xce - 0.195 + 0.4 + 0.75) * 20.0) / 20.0}]
    if {$xv - $xo < 0.7} { error "ord_hcell: OUT's via stack meets the plate's riser" }
    rect metal3 [expr {[lindex $xc 0] - 0.2}] [expr {$yc - 0.2}] $xpe [expr {$yc + 3.4 + 0.2}]
    set track(VSS) [expr {$yc + 0.2}]
    riser metal2 $xv $Y_VSS VSS
    via1_at $xv $Y_VSS
    # each top plate down to its stub: CB0X's and CB0Y's left of their switches, CB1X's and CB1Y's beside theirs
    foreach net {C0X C1X C0Y C1Y} x [list 2.6 [expr {$c2 + 0.72}] [expr {[lindex $xc 2] + 2.3}] [expr {$c7 + 0.72}]] {
        dc_mim_drop $x $yc $net
    }
    rails 0 $W 0.3 [expr {$W - 0.3}]
    rect nwell 0.0 $ynw $W $H
    set trackend(IN) 0.2
    set trackend(VN) [expr {$xm - 0.6}]
    set trackend(VP) [expr {$xm + 0.6}]
    foreach net {B0 B1 EN ENB} { set trackend($net) 0.2 }
    dc_check_pads
    leaf_route
    foreach net {B0 B1 EN ENB} { rect metal3 0.0 [expr {$track($net) - 0.2}] $W [expr {$track($net) + 0.2}] }
    foreach net {VN VP} x [list [expr {$xm - 0.6}] [expr {$xm + 0.6}]] {
        via3_at $x $track($net)
        rect metal4 [expr {$x - 0.15}] $track($net) [expr {$x + 0.15}] $H
    }
    # OUT (F): via2 and via3 at the run's end, metal4 down and along to the right edge, up to the first track row
    via2_at $xo $yx
    via3_at $xo $yx
    rect metal3 [expr {$xo - 0.2}] [expr {$yx - 0.3}] [expr {$xo + 0.2}] [expr {$yx + 0.3}]
    set yo [expr {$y0 - 1.0}]
    set xo2 [expr {$W - 0.45}]
    rect metal4 [expr {$xo - 0.15}] [expr {$yo - 0.15}] [expr {$xo + 0.15}] $yx
    rect metal4 [expr {$xo - 0.15}] [expr {$yo - 0.15}] [expr {$xo2 + 0.15}] [expr {$yo + 0.15}]
    rect metal4 [expr {$xo2 - 0.15}] [expr {$yo - 0.15}] [expr {$xo2 + 0.15}] $track(OUT)
    via3_at $xo2 $track(OUT)
    rect metal3 [expr {$xo2 - 0.2}] [expr {$track(OUT) - 0.2}] $W [expr {$track(OUT) + 0.2}]
    port_label IN 1 metal3 0.0 [expr {$track(IN) - 0.2}] 0.4 [expr {$track(IN) + 0.2}]
    port_label OUT 2 metal3 [expr {$W - 0.4}] [expr {$track(OUT) - 0.2}] $W [expr {$track(OUT) + 0.2}]
    port_label VN 3 metal4 [expr {$xm - 0.75}] [expr {$H - 0.3}] [expr {$xm - 0.45}] $H
    port_label VP 4 metal4 [expr {$xm + 0.45}] [expr {$H - 0.3}] [expr {$xm + 0.75}] $H
    set n 5
    foreach net {B0 B1 EN ENB} {
        port_label $net $n metal3 0.0 [expr {$track($net) - 0.2}] 0.4 [expr {$track($net) + 0.2}]
        incr n
    }
    supply_ports 9
    leaf_end ord_hcell
}

# ---- ord_tmux5 ------------------------------------------------------------------------------------------------------
# Two leaves, one over the other (cells/ord_tmux5.sch gives the circuit): ord_tmux5_dp, the data path, at the bottom:
# each tap's inverter (the tap's port on the bottom edge on metal4 straight down from its gate risers) and
# transmission gate at the stage pitch STAGE_P, T10 .. T6 from left to right, X6's dummy clock-input pair and the output
# inverter MK after T6's gate, one NMOS row, one channel of metal3 tracks (M on a row of its own, a row's space under
# it) and one PMOS row; ord_tmux5_sl, the select path, over it: the kit cells on its VSS rail (their VPWR rail is its
# VDD rail), from the left the request register XA0 .. XA4 and the request code by the SEL ports at the left edge,
# then over each tap its clock inverter XC, state flop XTH, next-state flop XN, next-state gate XD and the tap's select
# gates XS, XSB, a tap cell (tapvpwrvgnd_1) at each group's ends and within 10 um of every kit cell; its channel over
# the kit cells. Each tap's X and its two gate rails cross between the leaves on metal4, in one column each beside the
# tap's gate; the leaves' VSS rails and VDD rails are joined by metal2 straps at both ends. Each leaf's tracks are
# packed by left end (as few rows as the densest place needs). OUT leaves at the right edge.

# a kit cell's pins: {pin dx dy} in um from the cell's origin, on its local interconnect (the kit's LEF)
array set tm_pins {
    tapvpwrvgnd_1 {}
    inv_1    {{A 0.485 1.195} {Y 0.935 1.185}}
    clkinv_2 {{A 0.5 1.175} {Y 1.615 1.18}}
    clkbuf_2 {{A 0.605 1.035} {X 1.555 1.34}}
    clkbuf_4 {{A 0.6 1.04} {X 2.455 1.16}}
    or2_2    {{B 0.25 1.045} {A 1.07 1.045} {X 2.0 1.33}}
    dfxbp_2  {{CLK 0.265 1.3} {D 1.51 1.0} {Q 7.055 2.0} {Q_N 9.04 1.19}}
    nor2_2   {{A 0.45 1.175} {B 1.365 1.175} {Y 2.03 1.175}}
    nand2_2  {{B 0.465 1.2} {A 1.39 1.2} {Y 2.075 1.2}}
    dfxtp_1  {{CLK 0.265 1.3} {D 1.51 1.0} {Q 7.05 2.0}}
    dfxbp_1  {{CLK 0.265 1.3} {D 1.51 1.0} {Q 7.055 2.0} {Q_N 8.53 1.2}}
    or2_1    {{B 0.32 1.045} {A 1.14 1.045} {X 2.02 1.3}}
    nor2_1   {{B 0.26 1.2} {Y 0.69 1.2} {A 1.12 1.2}}
    nand2_1  {{B 0.26 1.19} {Y 0.685 1.185} {A 1.105 1.2}}
    a211o_1  {{X 0.255 1.0} {A2 1.165 1.16} {A1 1.77 1.16} {B1 2.455 1.16} {C1 2.99 1.16}}
    a221o_1  {{C1 0.265 1.18} {B2 0.83 1.175} {B1 1.46 1.175} {A1 2.135 1.175} {A2 2.65 1.175} {X 3.49 1.2}}
    a22o_1   {{B2 0.33 1.175} {B1 1.0 1.18} {A1 1.65 1.18} {A2 2.19 1.19} {X 3.05 1.2}}
}
array set tm_width {
    tapvpwrvgnd_1 0.46 inv_1 1.38 clkinv_2 1.84 clkbuf_2 1.84 dfxbp_2 9.66 nor2_2 2.3 nand2_2 2.3 clkbuf_4 2.76 or2_2 2.3 dfxtp_1 7.36 dfxbp_1 8.74 or2_1 2.3 nor2_1 1.38 nand2_1 1.38
    a211o_1 3.22 a221o_1 3.68 a22o_1 3.22
}

# a group of kit cells from x: each {cell inst {pin net ...}}; returns the group's end. The group's VPWR rail to
# the leaf's VDD rail: a metal1 strap over the last cell (a tap cell).
proc tm_kit_group {x cells} {
    global Y_VSS Y_VDD
    set x [tm_kit_group0 $x $cells]
    if {[lindex $cells end 0] ne "tapvpwrvgnd_1"} { error "a kit group must end on a tap cell" }
    rect metal1 [expr {$x - 0.46}] [expr {$Y_VSS + 2.48}] $x $Y_VDD
    return $x
}

# the substrate and n-well taps of a group of devices, from t1 to t2 (the rails' own are drawn by rails)
proc tm_taps {t1 t2} {
    global Y_VSS Y_VDD
    set b [expr {$Y_VSS - 0.635}]
    rect psubdiff $t1 $b $t2 [expr {$b + 0.41}]
    rect psubdiffcont [expr {$t1 + 0.12}] [expr {$b + 0.12}] [expr {$t2 - 0.12}] [expr {$b + 0.29}]
    rect locali [expr {$t1 + 0.04}] [expr {$b + 0.04}] [expr {$t2 - 0.04}] [expr {$b + 0.8}]
    rect mcon [expr {$t1 + 0.12}] [expr {$b + 0.55}] [expr {$t2 - 0.12}] [expr {$b + 0.72}]
    set t [expr {$Y_VDD + 0.635}]
    rect nsubdiff $t1 [expr {$t - 0.41}] $t2 $t
    rect nsubdiffcont [expr {$t1 + 0.12}] [expr {$t - 0.29}] [expr {$t2 - 0.12}] [expr {$t - 0.12}]
    rect locali [expr {$t1 + 0.04}] [expr {$t - 0.8}] [expr {$t2 - 0.04}] [expr {$t - 0.04}]
    rect mcon [expr {$t1 + 0.12}] [expr {$t - 0.72}] [expr {$t2 - 0.12}] [expr {$t - 0.55}]
}

# every track at least 0.3 um long between its end risers (metal3's least area, 0.24 um2, at 0.4 um wide with its
# 0.2 um end extensions): a net whose risers span less is given a trackend 0.3 um beyond its first riser
proc tm_min_tracks {} {
    global risers trackend vport
    foreach r $risers { lappend xs([lindex $r 3]) [lindex $r 1] }
    foreach net [array names xs] {
        if {[info exists vport($net)]} { continue }
        set a [tcl::mathfunc::min {*}$xs($net)]; set b [tcl::mathfunc::max {*}$xs($net)]
        if {[info exists trackend($net)]} { set a [expr {min($a, $trackend($net))}]; set b [expr {max($b, $trackend($net))}] }
        if {$b - $a < 0.3} { set trackend($net) [expr {$a + 0.3}] }
    }
}

# a metal4 link of net from its track at x up (or down) to y: via3 on the track (the track made to reach x)
proc tm_link {net x y} {
    global tm_links
    lappend tm_links [list $net $x $y]
}
proc tm_draw_links {} {
    global tm_links track
    foreach l $tm_links {
        lassign $l net x y
        via3_at $x $track($net)
        rect metal4 [expr {$x - 0.15}] [expr {min($y, $track($net))}] [expr {$x + 0.15}] [expr {max($y, $track($net))}]
    }
}

# pack a leaf's tracks in a trial pass (nets by span, longest first; M on a row of its own over the rest, a row's
# space left under it); returns {tracks ytop}
proc tm_pack {y0 pitch} {
    global risers trackend track tm_links
    foreach l $tm_links { lappend lx([lindex $l 0]) [lindex $l 1] }
    foreach net [array names lx] {
        set v $lx($net)
        if {[info exists trackend($net)]} { lappend v $trackend($net) }
        foreach r $risers { if {[lindex $r 3] eq $net} { lappend v [lindex $r 1] } }
        set a [tcl::mathfunc::min {*}$v]; set b [tcl::mathfunc::max {*}$v]
        # the link's via3 (0.5 wide on metal4, 0.4 on metal3) inside the track
        set trackend($net) [expr {[lsearch -exact $v $a] >= 0 && $a in $lx($net) ? $a - 0.05 : $a}]
        if {$b in $lx($net)} { set trackend($net) [expr {$b + 0.05}] }
        foreach x $lx($net) { lappend extra($net) $x }
    }
    tm_min_tracks
    set nets {}
    foreach r $risers { lappend nets [lindex $r 3] }
    set nets [lsort -unique $nets]
    foreach net $nets { set spn($net) {} }
    foreach r $risers { lappend spn([lindex $r 3]) [lindex $r 1] }
    foreach net [array names extra] { lappend spn($net) {*}$extra($net) }
    # nets in order of their left ends: each takes the lowest row that is free from its left end on (interval
    # colouring, as few rows as the densest place needs)
    set ord {}
    foreach net $nets {
        set v $spn($net)
        if {[info exists trackend($net)]} { lappend v $trackend($net) }
        lappend ord [list $net [tcl::mathfunc::min {*}$v]]
    }
    set ord [lmap e [lsort -real -increasing -index 1 $ord] {lindex $e 0}]
    set hasm [expr {"M" in $ord}]
    set ord [lsearch -all -inline -not -exact $ord M]
    # links: each linked net's span must reach its link's x
    foreach net [array names lx] {
        lappend ::risers_x($net) {*}$lx($net)
    }
    set ytop [tm_pack_rows $y0 $pitch $ord [array get spn]]
    if {$hasm} {
        set track(M) [expr {$ytop + $pitch - 0.3}]
        set ytop [expr {$track(M) + $pitch}]
    }
    return $ytop
}

# pack_tracks with spans given: nets in order, each its span from spn (and trackend)
proc tm_pack_rows {y0 pitch nets spans} {
    global track trackend
    array set spn $spans
    set rows {}
    foreach net $nets {
        set v $spn($net)
        if {[info exists trackend($net)]} { lappend v $trackend($net) }
        set a [expr {[tcl::mathfunc::min {*}$v] - 0.25}]
        set b [expr {[tcl::mathfunc::max {*}$v] + 0.25}]
        set k 0
        foreach e $rows {
            if {$e + 0.3 <= $a - 0.01} { break }
            incr k
        }
        if {$k == [llength $rows]} { lappend rows $b } else { lset rows $k $b }
        set track($net) [expr {$y0 + $pitch * $k}]
    }
    return [expr {$y0 + $pitch * [llength $rows]}]
}

# the tap x's of ord_tmux5 (T10 at the left) and each slice's link x's: {X S SB} nets and their x
proc tm_geom {} {
    global STAGE_P
    set x10 49.92
    set out {}
    foreach k {10 9 8 7 6} {
        set xk [expr {$x10 + (10 - $k) * $STAGE_P}]
        if {$k == 6} { set sn QN1; set sp Q1 } elseif {$k == 10} { set sn Q4; set sp QN4 } else { set sn S$k; set sp SB$k }
        set xg2 [expr {$xk + 2.95}]
        if {$k == 6} { set xg2 [expr {$xk + 6.85}] }
        lappend out [list $k $xk $sn $sp $xg2 [list X$k [expr {$xg2 + 0.6}] $sn [expr {$xg2 + 2.1}] $sp [expr {$xg2 + 3.6}]]]
    }
    return $out
}

# ---- the data path (ord_tmux5_dp): each tap's inverter and transmission gate, X6's dummy clock-input pair, MK ----
proc draw_ord_tmux5_dp {xe} {
    global Y_NB Y_PT Y_VSS Y_VDD track trackend vport risers tm_links
    set nf sky130_fd_pr__nfet_01v8; set pf sky130_fd_pr__pfet_01v8
    set Y_VSS 0.635
    set Y_NB 1.06
    set y0 4.3
    set pitch 0.7
    foreach pass {trial real} {
        if {$pass eq "trial"} {
            leaf_begin ord_tmux5_dp_trial
            set Y_PT 100.0
        } else {
            leaf_begin ord_tmux5_dp
            array set track $packed
            array set trackend $ends
            set Y_PT [expr {$ytop_ch + 0.6 + 0.435 + $::tm_w(pmax) + 0.1}]
        }
        set Y_VDD [expr {$Y_PT + 0.415}]
        set tm_links {}
        set ytop [expr {$Y_VDD + 0.635 + 0.18}]
        set groups {}
        foreach g [tm_geom] {
            lassign $g k xk sn sp xg2 links
            mos n $nf 1.0 0.15 $xk VSS X$k T$k -1
            mos p $pf 0.95 0.15 $xk VDD X$k T$k -1
            set xt [expr {$xk + 1.95}]
            mos n $nf $::tm_w(nt) 0.15 $xt X$k M $sn 1
            mos p $pf $::tm_w(pt) 0.15 $xt X$k M $sp -1
            if {$k == 6} {
                set xd [expr {$xt + 1.95}]
                mos n $nf 0.42 0.15 $xd VSS VSS X6 1
                mos p $pf 0.64 0.15 $xd VDD VDD X6 1
                set xm [expr {$xd + 1.95}]
                mos n $nf $::tm_w(nk) 0.15 $xm VSS OUT M -1
                mos p $pf $::tm_w(pk) 0.15 $xm VDD OUT M -1
            }
            lappend groups [list [expr {$xk - 1.0}] $xg2]
            foreach {net x} $links { tm_link $net $x $ytop }
        }
        set trackend(OUT) $xe
        foreach k {6 7 8 9 10} n {1 2 3 4 5} { set vport(T$k) [list $n 0.0] }
        if {$pass eq "trial"} {
            set ytop_ch [tm_pack $y0 $pitch]
            set packed [array get track]
            set ends [array get trackend]
            continue
        }
        lassign [lindex $groups 0] a b
        rails 0 $xe $a $b
        foreach g [lrange $groups 1 end] {
            lassign $g a b
            tm_taps $a $b
        }
        foreach g $groups {
            lassign $g a b
            rect nwell [expr {$a - 0.2}] [expr {$Y_PT - $::tm_w(pmax) - 0.9}] [expr {$b + 0.2}] $ytop
        }
        leaf_route
        tm_draw_links
    }
    tm_labels
    port_label OUT 1 metal3 [expr {$xe - 0.4}] [expr {$track(OUT) - 0.2}] $xe [expr {$track(OUT) + 0.2}]
    puts "ord_tmux5_dp: [format %.3f $xe] x [format %.3f $ytop] um, tracks to [format %.2f $ytop_ch]"
    leaf_end ord_tmux5_dp
    return [list $ytop $Y_VDD $track(OUT)]
}

# a label (no port) on each inner net's track at its first riser, so that the extraction names the net
proc tm_labels {} {
    global risers track
    foreach r $risers { lappend xs([lindex $r 3]) [lindex $r 1] }
    foreach net [lsort [array names xs]] {
        if {$net in {T6 T7 T8 T9 T10 SEL0 SEL1 SEL2 SEL3 SEL4 OUT VDD VSS}} { continue }
        set x [tcl::mathfunc::min {*}$xs($net)]
        box [u [expr {$x - 0.1}]] [u [expr {$track($net) - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$track($net) + 0.1}]]
        label $net c metal3
    }
}

# ---- the select path (ord_tmux5_sl): kit cells on its VSS rail, whose VPWR rail is its VDD rail; the channel over
# them; the links to the data path come up from its bottom edge on metal4 ----
proc draw_ord_tmux5_sl {} {
    global Y_NB Y_PT Y_VSS Y_VDD track trackend vport risers tm_links
    set Y_VSS 0.635
    set Y_VDD [expr {$Y_VSS + 2.72}]
    set y0 4.3
    set pitch 0.7
    set selg {
        {tapvpwrvgnd_1 XTA0 {}}
        {dfxtp_1 XA0 {CLK CK6 D SEL0 Q A0}}
        {dfxtp_1 XA1 {CLK CK6 D SEL1 Q A1}}
        {tapvpwrvgnd_1 XTA1 {}}
        {dfxtp_1 XA2 {CLK CK6 D SEL2 Q A2}}
        {dfxtp_1 XA3 {CLK CK6 D SEL3 Q A3}}
        {tapvpwrvgnd_1 XTA2 {}}
        {dfxtp_1 XA4 {CLK CK6 D SEL4 Q A4}}
        {or2_1 XU3 {A A3 B A4 X U3}}
        {or2_1 XU12 {A A1 B A2 X U12}}
        {or2_2 XU2 {A A2 B U3 X U2}}
        {or2_2 XU1 {A U12 B U3 X U1}}
        {nor2_2 XNV {A A0 B U1 Y NV}}
        {tapvpwrvgnd_1 XTA3 {}}
    }
    set dcell(1) {a211o_1 XD1 {A1 Q1 A2 NV B1 U1 C1 Q2 X DN1}}
    set dcell(2) {a221o_1 XD2 {A1 Q2 A2 NV B1 U2 B2 Q1 C1 Q3 X DN2}}
    set dcell(3) {a221o_1 XD3 {A1 Q3 A2 NV B1 U3 B2 Q2 C1 Q4 X DN3}}
    set dcell(4) {a22o_1 XD4 {A1 Q4 A2 NV B1 A4 B2 Q3 X DN4}}
    foreach pass {trial real} {
        if {$pass eq "trial"} {
            leaf_begin ord_tmux5_sl_trial
        } else {
            leaf_begin ord_tmux5_sl
            array set track $packed
            array set trackend $ends
        }
        set tm_links {}
        set x [tm_kit_group0 0.5 $selg]
        foreach g [tm_geom] {
            lassign $g k xk sn sp xg2 links
            foreach {net xl} $links { tm_link $net $xl 0.0 }
            set xc [expr {$xg2 + 4.3}]
            if {$k == 6} {
                set cells {
                    {tapvpwrvgnd_1 XT6A {}}
                    {inv_1 XC6 {A X6 Y XB6}}
                    {clkbuf_4 XCK6 {A XB6 X CK6}}
                    {tapvpwrvgnd_1 XT6B {}}
                }
            } else {
                set b [expr {$k - 6}]
                set cells [list \
                    [list tapvpwrvgnd_1 XT${k}A {}] \
                    [list inv_1 XC$k [list A X$k Y XB$k]] \
                    [list $::tm_thcell XTH$b [list CLK XB$k D N$b Q Q$b Q_N QN$b]] \
                    [list tapvpwrvgnd_1 XT${k}B {}] \
                    [list dfxtp_1 XN$b [list CLK X$k D DN$b Q N$b]] \
                    $dcell($b)]
                if {$k != 10} {
                    set bh [expr {$b + 1}]
                    lappend cells [list $::tm_norcell XS$k [list A QN$b B Q$bh Y S$k]]
                    lappend cells [list $::tm_nandcell XSB$k [list A Q$b B QN$bh Y SB$k]]
                }
                lappend cells [list tapvpwrvgnd_1 XT${k}C {}]
            }
            set xe [tm_kit_group0 $xc $cells]
            if {$k != 6 && $xe > $xk + $::STAGE_P - 0.5} { error "ord_tmux5: T$k's slice runs into the next tap's" }
        }
        set xe [expr {$xe + 0.5}]
        foreach net {SEL0 SEL1 SEL2 SEL3 SEL4} { set trackend($net) 0.0 }
        if {$pass eq "trial"} {
            set ytop_ch [tm_pack $y0 $pitch]
            set packed [array get track]
            set ends [array get trackend]
            continue
        }
        # the VSS and VDD rails over the whole width (the kit cells' own, joined between the groups)
        rect metal1 0 [expr {$Y_VSS - 0.24}] $xe [expr {$Y_VSS + 0.24}]
        rect metal1 0 [expr {$Y_VDD - 0.24}] $xe [expr {$Y_VDD + 0.24}]
        leaf_route
        tm_draw_links
    }
    tm_labels
    set n 1
    foreach net {SEL0 SEL1 SEL2 SEL3 SEL4} {
        port_label $net $n metal3 0.0 [expr {$track($net) - 0.2}] 0.4 [expr {$track($net) + 0.2}]
        incr n
    }
    puts "ord_tmux5_sl: [format %.3f $xe] x [format %.3f $ytop_ch] um"
    leaf_end ord_tmux5_sl
    return [list $xe $ytop_ch $Y_VDD [array get track]]
}

# the state flop and the select gates' kit cells (cells/ord_tmux5.sch)
set tm_thcell dfxbp_2
# the data path's widths (cells/ord_tmux5.sch): the transmission gates, the output inverter MK; the tallest PMOS
array set tm_w {nt 1.3 pt 0.42 nk 1.0 pk 2.6 pmax 2.6}
set tm_norcell nor2_2
set tm_nandcell nand2_2

# a group of kit cells from x, as tm_kit_group, with no strap (the leaf's VDD rail is the kit cells' own)
proc tm_kit_group0 {x cells} {
    global tm_pins tm_width Y_VSS
    foreach c $cells {
        lassign $c cell inst nets
        stdcell sky130_fd_sc_hd__$cell $inst $x
        array unset pn
        array set pn $nets
        foreach p $tm_pins($cell) {
            lassign $p pin dx dy
            if {![info exists pn($pin)]} { error "$inst: pin $pin has no net" }
            pin_riser [expr {$x + $dx}] [expr {$Y_VSS + $dy}] $pn($pin)
        }
        set x [expr {$x + $tm_width($cell)}]
    }
    return $x
}

# ---- ord_tmux5: the data path at the bottom (the taps' ports on its bottom edge), the select path over it ----
proc draw_ord_tmux5 {} {
    global STAGE_P
    lassign [draw_ord_tmux5_sl] xe ytsl yvsl trsl
    array set trs $trsl
    lassign [draw_ord_tmux5_dp $xe] ytdp yvdp ytrout
    leaf_begin ord_tmux5
    # the select path 1.5 um over the data path, or higher, so that ord_bias fits between the rails (VDD 20.2 um
    # over VSS at least: draw_ord_line)
    set ysl [expr {max($ytdp + 1.5, 0.635 + 20.2 - 3.355)}]
    box 0 0 0 0
    getcell ord_tmux5_dp child 0 0 parent 0 0
    box 0 [u $ysl] 0 [u $ysl]
    getcell ord_tmux5_sl child 0 0 parent 0 [u $ysl]
    # the links: metal4 from the data path's top edge to the select path's bottom edge
    foreach g [tm_geom] {
        lassign $g k xk sn sp xg2 links
        foreach {net x} $links { rect metal4 [expr {$x - 0.15}] [expr {$ytdp - 0.3}] [expr {$x + 0.15}] [expr {$ysl + 0.3}] }
    }
    # supplies: the data path's VSS rail (the port) up to the select path's VSS rail, and the select path's VDD rail
    # (the port) down to the data path's VDD rail, on metal2 at the left edge and at the right edge
    set yv1 0.635
    set yv2 [expr {$ysl + 0.635}]
    set yd1 $yvdp
    set yd2 [expr {$ysl + $yvsl}]
    foreach xs [list 0.25 [expr {$xe - 0.25}]] {
        via1_at $xs $yv1; via1_at $xs $yv2
        wire metal2 0.26 $xs $yv1 $xs $yv2
    }
    foreach xs [list 0.75 [expr {$xe - 0.75}]] {
        via1_at $xs $yd1; via1_at $xs $yd2
        wire metal2 0.26 $xs $yd1 $xs $yd2
    }
    # ports, on metal of this cell over the children's
    foreach g [tm_geom] n {5 4 3 2 1} {
        lassign $g k xk
        set x [expr {$xk - 0.705}]
        port_label T$k $n metal4 [expr {$x - 0.15}] 0.0 [expr {$x + 0.15}] 0.3
        rect metal4 [expr {$x - 0.15}] 0.0 [expr {$x + 0.15}] 0.3
        port_label T$k $n metal4 [expr {$x - 0.15}] 0.0 [expr {$x + 0.15}] 0.3
    }
    set n 6
    foreach net {SEL0 SEL1 SEL2 SEL3 SEL4} {
        set y [expr {$ysl + $trs($net)}]
        rect metal3 0.0 [expr {$y - 0.2}] 0.4 [expr {$y + 0.2}]
        port_label $net $n metal3 0.0 [expr {$y - 0.2}] 0.4 [expr {$y + 0.2}]
        incr n
    }
    rect metal3 [expr {$xe - 0.4}] [expr {$ytrout - 0.2}] $xe [expr {$ytrout + 0.2}]
    port_label OUT 11 metal3 [expr {$xe - 0.4}] [expr {$ytrout - 0.2}] $xe [expr {$ytrout + 0.2}]
    rect metal1 0.0 [expr {$yd2 - 0.24}] 0.5 [expr {$yd2 + 0.24}]
    port_label VDD 12 metal1 0.0 [expr {$yd2 - 0.24}] 0.5 [expr {$yd2 + 0.24}]
    rect metal1 0.0 [expr {$yv1 - 0.24}] 0.5 [expr {$yv1 + 0.24}]
    port_label VSS 13 metal1 0.0 [expr {$yv1 - 0.24}] 0.5 [expr {$yv1 + 0.24}]
    puts "ord_tmux5: [format %.3f $xe] x [format %.3f [expr {$ysl + $ytsl}]] um"
    leaf_end ord_tmux5
}

# ---- The top cell ord_line ---------------------------------------------------------------------------------------
# draw_ord_line places the leaves drawn above and wires them (the floorplan in the header, as drawn). Every point it
# connects to is read from a placed leaf: its port labels (the rlabel and flabel lines of the leaf's saved .mag, or
# the kit's .mag for a kit cell) and its bounding box (Magic's, after placing), moved by the instance's orientation
# and origin (tleaf, tgeom, tput). No size or pin position of a leaf is copied into this code, so a leaf redrawn
# to another size is placed and wired by the same code, and the code stops with an error where a leaf's new form
# breaks what it relies on (an input off its tap, two leaves that overlap, a wire through a leaf: tcheck_*).

# a leaf's bounding box and labels in its own coordinates (um): {bbox {x1 y1 x2 y2} labels {{name layer x1 y1 x2 y2} ...}}
array set tleafcache {}
proc tleaf {cell} {
    global tleafcache magdir
    if {[info exists tleafcache($cell)]} { return $tleafcache($cell) }
    set f [file join $magdir $cell.mag]
    if {![file exists $f]} { set f [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag $cell.mag] }
    set fh [open $f]; set text [read $fh]; close $fh
    if {![regexp {magscale 1 2} $text]} { error "$f: not at magscale 1 2 (0.005 um units)" }
    set labs {}
    foreach line [split $text "\n"] {
        if {[regexp {^rlabel (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> layer x1 y1 x2 y2 name] ||
            [regexp {^flabel (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ \S+ \d+ \d+ \d+ \d+ (\S+)$} $line -> layer x1 y1 x2 y2 name]} {
            if {$layer eq "comment"} { continue }
            lappend labs [list $name $layer [um $x1] [um $y1] [um $x2] [um $y2]]
        }
    }
    # the bounding box from Magic itself
    load $cell
    select top cell
    set bb [lmap v [box values] {um $v}]
    load ord_line
    set tleafcache($cell) [list bbox $bb labels $labs]
    return $tleafcache($cell)
}

# a point and a rectangle under an orientation of Magic's getcell (90 is clockwise)
proc txf {o x y} {
    switch -- $o {
        0 { return [list $x $y] }
        90 { return [list $y [expr {-$x}]] }
        180 { return [list [expr {-$x}] [expr {-$y}]] }
        270 { return [list [expr {-$y}] $x] }
        h { return [list [expr {-$x}] $y] }
        v { return [list $x [expr {-$y}]] }
        default { error "orientation $o" }
    }
}
proc txr {o x1 y1 x2 y2 {dx 0} {dy 0}} {
    lassign [txf $o $x1 $y1] a b
    lassign [txf $o $x2 $y2] c d
    return [list [expr {min($a,$c) + $dx}] [expr {min($b,$d) + $dy}] [expr {max($a,$c) + $dx}] [expr {max($b,$d) + $dy}]]
}

# a leaf's bbox and labels under an orientation, its origin at (0,0): {bbox ... labels ...}
proc tgeom {cell o} {
    array set g [tleaf $cell]
    set labs {}
    foreach l $g(labels) {
        lassign $l name layer x1 y1 x2 y2
        lappend labs [list $name $layer {*}[txr $o $x1 $y1 $x2 $y2]]
    }
    return [list bbox [txr $o {*}$g(bbox)] labels $labs]
}
# a label's centre in a tgeom result
proc tgc {geo name} {
    array set g $geo
    foreach l $g(labels) {
        lassign $l n layer x1 y1 x2 y2
        if {$n eq $name} { return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]] }
    }
    error "no label $name"
}
proc tgb {geo} { array set g $geo; return $g(bbox) }

# place cell as instance inst with orientation o and its origin at (px,py) um; records its bbox (tbb) and labels
# (tlab), checks Magic's bbox of the placed instance against the one worked out here
array set tbb {}
array set tlab {}
proc tput {inst cell o px py} {
    global tbb tlab
    set geo [tgeom $cell $o]
    array set g $geo
    box [u $px] [u $py] [u $px] [u $py]
    if {$o eq "0"} {
        getcell $cell child 0 0 parent [u $px] [u $py]
    } else {
        getcell $cell $o child 0 0 parent [u $px] [u $py]
    }
    identify $inst
    set bb [lmap v [box values] {um $v}]
    set want [lmap v $g(bbox) i {0 1 0 1} {expr {$v + ($i ? $py : $px)}}]
    foreach a $bb b $want {
        if {abs($a - $b) > 0.003} { error "$inst ($cell $o): Magic's bbox $bb, worked out $want" }
    }
    set tbb($inst) $bb
    set tlab($inst) {}
    foreach l $g(labels) {
        lassign $l name layer x1 y1 x2 y2
        lappend tlab($inst) [list $name $layer [expr {$x1 + $px}] [expr {$y1 + $py}] [expr {$x2 + $px}] [expr {$y2 + $py}]]
    }
}
# a placed leaf's label: {layer x1 y1 x2 y2}; its centre; the placed bbox
proc tl {inst name} {
    global tlab
    foreach l $tlab($inst) {
        if {[lindex $l 0] eq $name} { return [lrange $l 1 end] }
    }
    error "$inst has no label $name"
}
proc tlc {inst name} {
    lassign [tl $inst $name] layer x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}
proc tlx {inst name} { return [lindex [tlc $inst $name] 0] }
proc tly {inst name} { return [lindex [tlc $inst $name] 1] }
proc tb {inst} { return $::tbb($inst) }
proc tbx1 {inst} { return [lindex $::tbb($inst) 0] }
proc tby1 {inst} { return [lindex $::tbb($inst) 1] }
proc tbx2 {inst} { return [lindex $::tbb($inst) 2] }
proc tby2 {inst} { return [lindex $::tbb($inst) 3] }

# a label of a placed leaf that must lie at the leaf's left (or right) edge, for a wire that leaves that way
proc tl_at_edge {inst name side} {
    lassign [tl $inst $name] layer x1 y1 x2 y2
    if {$side eq "left" && abs($x1 - [tbx1 $inst]) > 0.3} { error "$inst's $name is not at its left edge" }
    if {$side eq "right" && abs($x2 - [tbx2 $inst]) > 0.3} { error "$inst's $name is not at its right edge" }
    return [tlc $inst $name]
}

# a Manhattan path of wires on one layer through the points x1 y1 x2 y2 ...
proc wpath {layer w args} {
    for {set i 0} {$i + 3 < [llength $args]} {incr i 2} {
        lassign [lrange $args $i [expr {$i + 3}]] x1 y1 x2 y2
        wire $layer $w $x1 $y1 $x2 $y2
    }
}
proc via4_at {x y} {
    rect metal4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    rect metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}
# a port of the top cell: metal of the net painted under its label, then the label (port number n)
proc tport {name n layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    port_label $name $n $layer $x1 $y1 $x2 $y2
}
proc tport_on {name n inst pin} {
    lassign [tl $inst $pin] layer x1 y1 x2 y2
    tport $name $n $layer $x1 $y1 $x2 $y2
}

# checks: no two placed leaves overlap (touching is allowed: abutment; abut lists the pairs of kit cells that abut,
# whose boxes in Magic take in their n-well's overhang); a wire's rectangle meets no leaf but the
# ones named (the leaves it ends on)
proc tcheck_overlaps {{abut {}}} {
    global tbb
    set names [lsort [array names tbb]]
    foreach a $names {
        foreach b $names {
            if {$a >= $b || [list $a $b] in $abut} { continue }
            lassign $tbb($a) a1 a2 a3 a4
            lassign $tbb($b) b1 b2 b3 b4
            if {min($a3,$b3) - max($a1,$b1) > 0.01 && min($a4,$b4) - max($a2,$b2) > 0.01} {
                error "leaves $a and $b overlap: $tbb($a) and $tbb($b)"
            }
        }
    }
}
proc tclear_hit {x1 y1 x2 y2 {except {}}} {
    global tbb
    set xa [expr {min($x1,$x2) - 0.2}]; set xb [expr {max($x1,$x2) + 0.2}]
    set ya [expr {min($y1,$y2) - 0.2}]; set yb [expr {max($y1,$y2) + 0.2}]
    foreach n [array names tbb] {
        if {$n in $except} { continue }
        lassign $tbb($n) b1 b2 b3 b4
        if {min($xb,$b3) - max($xa,$b1) > 0.01 && min($yb,$b4) - max($ya,$b2) > 0.01} { return $n }
    }
    return ""
}
proc tclear {what x1 y1 x2 y2 {except {}}} {
    set n [tclear_hit $x1 $y1 $x2 $y2 $except]
    if {$n ne ""} { error "$what ($x1,$y1)-($x2,$y2) runs through $n ($::tbb($n))" }
}

# a supply rail of a placed leaf joined to a trunk: metal1 0.48 wide from the rail's label (at the leaf's left
# edge) to the trunk's centre x, and three via1 on the trunk. across: the rail crosses the whole leaf (a stage
# slice, whose rails join by abutment), so its label may sit at the other edge (row B's slices are turned)
proc trail_to_trunk {inst name xt {across 0}} {
    if {$across} { lassign [tlc $inst $name] x y } else { lassign [tl_at_edge $inst $name left] x y }
    set x0 [tbx1 $inst]
    tclear "$inst's $name to its trunk" $xt $y [expr {$x0 - 0.3}] $y
    wire metal1 0.48 $xt $y [expr {$x0 + 0.25}] $y
    foreach d {-0.6 0.0 0.6} { via1_at [expr {$xt + $d}] $y }
}
# a rail joined across the gap between two leaves side by side (a the left one): metal1 from a's right edge at
# its label's height to b's left edge at b's, with a jog at the gap's middle where the heights differ
proc trail_bridge {a b name} {
    set ya [tly $a $name]; set yb [tly $b $name]
    set xa [expr {[tbx2 $a] - 0.3}]; set xb [expr {[tbx1 $b] + 0.3}]
    set xm [expr {([tbx2 $a] + [tbx1 $b]) / 2.0}]
    wpath metal1 0.48 $xa $ya $xm $ya $xm $yb $xb $yb
}

# The top cell. x0 is the left edge of D1 (row A's first stage), y = 0 the bottom edge of row A.
proc draw_ord_line {} {
    global STAGE_P tbb tlab
    load ord_line
    box 0 0 0 0
    set P $STAGE_P
    # ---- the leaves' shapes (from their own files) ----
    set gdc [tgeom ord_dcell 0]
    lassign [tgb $gdc] dx1 dy1 dx2 dy2
    if {abs(($dx2 - $dx1) - $P) > 0.003 || abs($dx1) > 0.003 || abs($dy1) > 0.003} {
        error "ord_dcell is not a slice of the stage pitch $P from its origin: [tgb $gdc]"
    }
    set H [expr {$dy2 - $dy1}]
    set x0 0.0
    # gaps in row A: g1 between XDFI and XHC, g2 between XHC and D1 (each wider than the n-well spacing, 1.27 um,
    # with room for the wires that rise there: FM in g1, F and T0 in g2)
    set g1 3.0
    set g2 4.0
    # the corridors between each row and its muxes: every tap's route to its mux input is this long (L), and the
    # odd taps' branches to their flops run along them
    set L 4.5

    # ---- row A: XDFI, XHC, D1 .. D5 (left to right); row B: XD11, D10 .. D6 (turned by 180 degrees) ----
    for {set k 1} {$k <= 5} {incr k} {
        tput XD$k ord_dcell 0 [expr {$x0 + ($k - 1) * $P}] 0.0
    }
    set ghc [tgeom ord_hcell 0]
    lassign [tgb $ghc] hx1 hy1 hx2 hy2
    set xhc [expr {$x0 - $g2 - $hx2}]
    tput XHC ord_hcell 0 $xhc [expr {-$hy1}]
    if {abs([tly XHC VSS] - [tly XD1 VSS]) > 0.003} { error "ord_hcell's VSS rail is not at ord_dcell's height" }
    set dlt [expr {$x0 - ([tbx1 XHC] - $g1 - $P)}]
    tput XDFI ord_dcell 0 [expr {$x0 - $dlt}] 0.0
    # row B's bottom edge over the channel (set below); the channel's heights first
    set ytopA -1e9
    foreach i {XDFI XHC XD1} { set ytopA [expr {max($ytopA, [tby2 $i])}] }
    # channel, bottom to top: row A's stubs end in via3 at yv1 (their metal3 pads 0.9 um over the rows' top
    # edges, clear of the loads' capm), G1 (VSS, metal4 1.2 wide), VN (metal4 0.6), GM (VSS, metal4 0.4), VP
    # (metal4 0.6), G2 (VSS), row B's stubs' via3 at yv2; metal5 on VSS over G1 .. G2. GM keeps VN from VP: the two
    # move in opposite directions when VC moves, so that a capacitance between them loads each twice over
    set yv1 [expr {$ytopA + 0.9}]
    set yG1 [expr {$yv1 + 0.25 + 0.3 + 0.6}]
    set yN [expr {$yG1 + 0.6 + 0.3 + 0.3}]
    set yGM [expr {$yN + 0.3 + 0.3 + 0.2}]
    set yP [expr {$yGM + 0.2 + 0.3 + 0.3}]
    set yG2 [expr {$yP + 0.3 + 0.3 + 0.6}]
    set yv2 [expr {$yG2 + 0.6 + 0.3 + 0.25}]
    set yB [expr {$yv2 + 0.9}]
    for {set k 6} {$k <= 10} {incr k} {
        set j [expr {$k - 5}]
        tput XD$k ord_dcell 180 [expr {$x0 + (6 - $j) * $P}] [expr {$yB + $H}]
    }
    tput XD11 ord_dcell 180 $x0 [expr {$yB + $H}]
    set ytopB [expr {$yB + $H}]

    # ---- the strip under row A: XIB and XDM under D1 (XDM's T1 input under T1), the same two under XDFI (XIBF,
    # XDMF), the dummy mux inputs XLT2 .. XLT5 under T2 .. T5; every strip cell's top edge on one line yS ----
    set yS [expr {-$L}]
    # the input stage's OUT straight under D1's IN (its port at D1's left edge), so that T0 rises on metal4 onto
    # it and branches to XDM's T0 input along the strip's top edge
    set x_t0 [expr {$x0 + [lindex [tgc [tgeom ord_dcell 0] IN] 0]}]
    set gdm [tgeom ord_dmux2 0]
    lassign [tgc $gdm T1] t1x
    set pdm [list [expr {[tlx XD1 OUT] - $t1x}] [expr {$yS - [lindex [tgb $gdm] 3]}]]
    tput XDM ord_dmux2 0 {*}$pdm
    set gib [tgeom ord_ibuf 0]
    set pib [list [expr {$x_t0 - [lindex [tgc $gib OUT] 0]}] [expr {$yS - [lindex [tgb $gib] 3]}]]
    tput XIB ord_ibuf 0 {*}$pib
    tput XDMF ord_dmux2 0 [expr {[lindex $pdm 0] - $dlt}] [lindex $pdm 1]
    tput XIBF ord_ibuf 0 [expr {[lindex $pib 0] - $dlt}] [lindex $pib 1]
    set glt [tgeom ord_tload 0]
    for {set k 2} {$k <= 5} {incr k} {
        tput XLT$k ord_tload 0 [expr {[tlx XD$k OUT] - [lindex [tgc $glt IN] 0]}] [expr {$yS - [lindex [tgb $glt] 3]}]
    }
    set ybotS 1e9
    foreach i {XIB XDM XIBF XDMF XLT2 XLT3 XLT4 XLT5} { set ybotS [expr {min($ybotS, [tby1 $i])}] }

    # ---- ord_tmux5 over row B, its inputs T10 .. T6 straight over the taps, a corridor L above row B ----
    set gtm [tgeom ord_tmux5 0]
    set yM [expr {$ytopB + $L}]
    tput XTM ord_tmux5 0 [expr {[tlx XD10 OUT] - [lindex [tgc $gtm T10] 0]}] [expr {$yM - [lindex [tgb $gtm] 1]}]
    foreach k {6 7 8 9 10} {
        if {abs([tlx XTM T$k] - [tlx XD$k OUT]) > 0.003} { error "ord_tmux5's input T$k is not over its tap ([tlx XTM T$k] against [tlx XD$k OUT])" }
        if {abs([tly XTM T$k] - [expr {$yM + 0.15}]) > 0.2} { error "ord_tmux5's input T$k is not on its bottom edge" }
    }

    # ---- the odd taps' dummy inputs XAH1 .. XAH9: the kit flop that ord_ahd's input is (T1 on a dfxtp_1, as T2 in
    # ord_ahd; T3 .. T9 on a dfxbp_1, as T4 .. T10), each with a kit tap cell on its left and its D pin D_AH um
    # right of its tap. T1, T3, T5: upright in the strip under row A, their VPWR rail on the strip's VDD rail; T7,
    # T9: upright in the corridor over row B, 0.45 um over row B's top edge, their VPWR rail on a VDD rail along the
    # corridor. The least D_AH at which T1's flop clears ord_dmux2 by the n-well spacing (1.3 um) is taken for all
    # five, so that each odd tap runs one length to its flop's D ----
    set gtap [tgeom sky130_fd_sc_hd__tapvpwrvgnd_1 0]
    set wtapf 0.0
    foreach l [dict get $gtap labels] {
        lassign $l name layer x1 y1 x2 y2
        if {$name eq "VPWR" && $layer eq "metal1"} { set wtapf [expr {max($wtapf, $x2 - $x1)}] }
    }
    set gff(dfxtp_1) [tgeom sky130_fd_sc_hd__dfxtp_1 0]
    set gff(dfxbp_1) [tgeom sky130_fd_sc_hd__dfxbp_1 0]
    set xd_off [expr {$wtapf + [lindex [tgc $gff(dfxtp_1) D] 0]}]
    if {abs([lindex [tgc $gff(dfxbp_1) D] 0] - [lindex [tgc $gff(dfxtp_1) D] 0]) > 0.003} { error "the two flops' D pins differ in x" }
    set D_AH [expr {[tbx2 XDM] + 1.3 + 0.19 + $xd_off - [tlx XD1 OUT]}]
    set D_AH [expr {ceil($D_AH * 20.0) / 20.0}]
    set yvddS [tly XDM VDD]
    set yff(A) [expr {$yvddS - 2.72}]
    set yff(B) [expr {$ytopB + 0.45}]
    foreach k {1 3 5 7 9} {
        if {$k == 1} { set c dfxtp_1 } else { set c dfxbp_1 }
        set r [expr {$k <= 5 ? "A" : "B"}]
        set x0 [expr {[tlx XD$k OUT] + $D_AH - $xd_off}]
        set x0 [expr {round($x0 * 200.0) / 200.0}]
        tput XAHT$k sky130_fd_sc_hd__tapvpwrvgnd_1 0 $x0 $yff($r)
        tput XAH$k sky130_fd_sc_hd__$c 0 [expr {$x0 + $wtapf}] $yff($r)
        foreach i [list XAHT$k XAH$k] {
            set hit [tclear_hit {*}[tb $i] [list XAHT$k XAH$k]]
            if {$hit ne ""} { error "$i ([tb $i]) overlaps $hit" }
        }
    }

    # ---- the left column: trunks, ord_vcvt (its VN at the channel's VN height), ord_bias over it ----
    # Supply trunks: metal2, 2.0 um wide each, VSS left of VDD, left of XIBF and the bus of B0, B1, EN, ENB.
    # Width: the IP draws 1.22 mA mean from VDD at tt and 1.56 mA at ff, 400 MHz (README's power row, 2.19 mW at
    # 1.8 V; 2.95 mW at 1.89 V), the line a part of it; the kit's technology LEF allows 2.8 mA/um average on met2
    # (Tj 90 C), so a 2.0 um trunk carries 5.6 mA, 3.6 times the whole IP's current at ff, and its 125 um drop at
    # 0.125 ohm/sq is 7.8 ohm, 12 mV at 1.56 mA. Each leaf's rail joins a trunk by three via1 (0.29 mA each).
    set x_en [expr {[tbx1 XIBF] - 0.8}]
    set xVDD [expr {$x_en - 2.0}]
    set xVSS [expr {$xVDD - 3.0}]
    set gvc [tgeom ord_vcvt 0]
    lassign [tgc $gvc VN] vnx vny
    tput XVC ord_vcvt 0 [expr {$xVSS - 1.5 - [lindex [tgb $gvc] 2]}] [expr {$yN - $vny}]
    set gbi [tgeom ord_bias 0]
    set ytm2 [tby2 XTM]
    # ord_bias over ord_vcvt, its left edge on ord_vcvt's, between ord_tmux5's rails (extended to it, below)
    set ybi [expr {[tly XTM VSS] + 1.2 - [lindex [tgb $gbi] 1]}]
    # its left edge 2 um left of ord_vcvt's, or further left where its right edge would come within 1.3 um of
    # ord_tmux5's VDD strap (2 um left of XD11 and of ord_tmux5) or within 4 um of ord_tmux5's select inputs
    set xv2 [expr {min([tbx1 XD11], [tbx1 XTM]) - 2.0}]
    lassign [tgb $gbi] gb1 gb2 gb3 gb4
    set xbi [expr {min([tbx1 XVC] - 2.0 - $gb1, min($xv2 - 1.3, [tbx1 XTM] - 4.0) - $gb3)}]
    tput XBI ord_bias 0 $xbi $ybi
    if {[tby2 XBI] > [tly XTM VDD] - 0.9} { error "ord_bias does not fit between ord_tmux5's rails" }

    # ---- XENB (the kit's inv_1) with a kit tap cell, in row B's level left of XD11, turned over (v): its VPWR
    # rail 1.2 um over row B's VDD rail extension, its VGND rail tied up to row B's VSS rail extension ----
    set ginv [tgeom sky130_fd_sc_hd__inv_1 v]
    set ytap [tgeom sky130_fd_sc_hd__tapvpwrvgnd_1 v]
    set xe [expr {[tbx1 XD11] - 22.0}]
    set yvddB [tly XD11 VDD]
    set ye [expr {$yvddB + 1.2 - [lindex [tgc $ginv VPWR] 1]}]
    tput XENB sky130_fd_sc_hd__inv_1 v $xe $ye
    # the tap cell abuts on the left: its width is its rail label's (the kit cells' n-well reaches past their box)
    set wtap 0.0
    foreach l [dict get $ytap labels] {
        lassign $l name layer x1 y1 x2 y2
        if {$name eq "VPWR" && $layer eq "metal1"} { set wtap [expr {max($wtap, $x2 - $x1)}] }
    }
    tput XENBT sky130_fd_sc_hd__tapvpwrvgnd_1 v [expr {$xe - $wtap}] $ye

    tcheck_overlaps {{XENB XENBT} {XAH1 XAHT1} {XAH3 XAHT3} {XAH5 XAHT5} {XAH7 XAHT7} {XAH9 XAHT9}}

    # ---- taps to their mux inputs: metal4, 0.3 wide (the ports' width), one length L on every tap ----
    foreach k {1 2 3 4 5} m {XDM XLT2 XLT3 XLT4 XLT5} pin {T1 IN IN IN IN} {
        lassign [tl XD$k OUT] la x1 y1 x2 y2
        lassign [tl $m $pin] lb a1 b1 a2 b2
        if {abs(($x1 + $x2) - ($a1 + $a2)) > 0.006} { error "$m's input is not under T$k" }
        rect metal4 $x1 $b1 $x2 $y2
    }
    foreach k {6 7 8 9 10} {
        lassign [tl XD$k OUT] la x1 y1 x2 y2
        lassign [tl XTM T$k] lb a1 b1 a2 b2
        rect metal4 $x1 $y1 $x2 $b2
    }
    # T5 to D6 round the rows' right end: metal3 on row A's IN/OUT track out of D5's right edge, metal4 up, metal3
    # into D6's IN
    set xR1 [expr {[tbx2 XD5] + 2.0}]
    set yA5 [tly XD1 IN]
    lassign [tlc XD6 IN] x6 y6
    tclear "T5's loop" $xR1 $yA5 $xR1 $y6
    wire metal3 0.4 [expr {[tbx2 XD5] - 0.2}] $yA5 $xR1 $yA5
    via3_at $xR1 $yA5
    wire metal4 0.3 $xR1 $yA5 $xR1 $y6
    via3_at $xR1 $y6
    wire metal3 0.4 $xR1 $y6 $x6 $y6

    # ---- T0 and FI: from the input stage's OUT (top edge, straight under the stage's IN) up on metal4 to the
    # stage's IN, via3 onto its metal3; and a branch along the strip's top edge (metal3 at yb, 0.45 um over it) to
    # the dither mux's T0 input (and for FI on to its T1 input), each reached by a via3 on its own metal4 pin ----
    set yc [expr {$yS + 3.0}]
    set yc3 [expr {$yS + 1.5}]
    set yb [expr {$yS + 0.45}]
    foreach ib {XIB XIBF} st {XD1 XDFI} dm {XDM XDMF} {
        lassign [tl $ib OUT] la x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        lassign [tlc $st IN] xi yi
        if {abs($x - $xi) > 0.003} { error "$ib's OUT is not under $st's IN ($x against $xi)" }
        rect metal4 $x1 $y1 $x2 $yi
        via3_at $x $yi
        via3_at $x $yb
        if {$dm eq "XDMF"} { set pins {T0 T1} } else { set pins {T0} }
        set xe2 [tlx $dm [lindex $pins end]]
        wire metal3 0.4 $x $yb $xe2 $yb
        foreach p $pins {
            lassign [tl $dm $p] lb a1 b1 a2 b2
            set xp [expr {($a1 + $a2) / 2.0}]
            via3_at $xp $yb
            rect metal4 $a1 $b1 $a2 $yb
        }
    }
    # FM: XDMF's OUT (right edge) along metal3, up on metal4 in gap g1, into XHC's IN
    lassign [tl_at_edge XDMF OUT right] xo yo
    lassign [tlc XHC IN] xh yh
    set x_fm [expr {[tbx2 XDFI] + 1.4}]
    tclear "FM" $x_fm $yo $x_fm $yh {XDFI XHC}
    wire metal3 0.4 $xo $yo $x_fm $yo
    via3_at $x_fm $yo
    wire metal4 0.3 $x_fm $yo $x_fm $yh
    via3_at $x_fm $yh
    wire metal3 0.4 $x_fm $yh $xh $yh
    # F: XHC's OUT (right edge) by metal3 to a via3 in gap g2, metal4 down to the corridor, its port there
    lassign [tl_at_edge XHC OUT right] xo yo
    set x_f [expr {[tbx2 XHC] + 0.5}]
    wire metal3 0.4 $xo $yo $x_f $yo
    via3_at $x_f $yo
    wire metal4 0.3 $x_f $yo $x_f $yc3
    set f_port [list [expr {$x_f - 0.15}] [expr {$yc3 - 0.15}] [expr {$x_f + 0.15}] [expr {$yc3 + 0.15}]]
    # XDMF's D to VSS (it always passes T0): metal3 out of its right edge, metal2 down to its VSS rail's bridge
    lassign [tl_at_edge XDMF D right] xd yd
    set xdv [expr {$xd + 0.8}]
    set yvs [tly XDMF VSS]
    wire metal3 0.4 $xd $yd $xdv $yd
    via2_at $xdv $yd
    wire metal2 0.3 $xdv $yd $xdv $yvs
    via1_at $xdv $yvs

    # ---- row A's and row B's bridges: the rails and the tracks B0, B1, EN, ENB across g1 and g2 (metal3, a jog
    # at the first 0.3 um of the gap on the lower cell's side of FM and F) ----
    foreach a {XDFI XHC} b {XHC XD1} side {left right} {
        trail_bridge $a $b VSS
        trail_bridge $a $b VDD
        foreach net {B0 B1 EN ENB} {
            set ya [tly $a $net]; set yb [tly $b $net]
            set xa [expr {[tbx2 $a] - 0.2}]; set xb [expr {[tbx1 $b] + 0.2}]
            # in g1 the jog sits 0.3 um into the gap (B0 must be at XHC's height over FM's via), but ENB's, the
            # track that rises towards the loads' capm, at XHC's side (capm.11: 1.34 um from XDFI's capm)
            if {$side eq "left"} { set xj [expr {[tbx2 $a] + 0.3}] } else { set xj [expr {[tbx1 $b] - 2.5}] }
            if {$side eq "left" && $net eq "ENB"} { set xj [expr {[tbx1 $b] - 0.3}] }
            wpath metal3 0.4 $xa $ya $xj $ya $xj $yb $xb $yb
        }
    }
    # the n-wells of row A's cells stay apart across the gaps (each gap over the 1.27 um spacing)

    # ---- VN and VP: the channel (G1, VN, GM, VP, G2 on metal4, metal5 over them on VSS), each slice's stubs ----
    set xa [expr {[tbx1 XDFI] - 1.4}]
    set xb [expr {$xa + 0.8}]
    set xch1 [expr {$xa - 0.6}]
    set xch2 [expr {[tbx2 XD5] - 2.0}]
    wire metal4 0.6 $xa $yN $xch2 $yN
    wire metal4 0.6 $xb $yP $xch2 $yP
    wire metal4 1.2 $xch1 $yG1 [expr {$xch2 + 1.5}] $yG1
    wire metal4 1.2 $xch1 $yG2 $xch2 $yG2
    # GM, joined to G1 past VN's right end (metal4 0.6 wide, 0.9 um beyond VN's end)
    wire metal4 0.4 $xch1 $yGM [expr {$xch2 + 1.5}] $yGM
    wire metal4 0.6 [expr {$xch2 + 1.5}] $yG1 [expr {$xch2 + 1.5}] $yGM
    rect metal5 [expr {$xch1 - 0.6}] [expr {$yG1 - 0.72}] [expr {$xch2 + 0.6}] [expr {$yG2 + 0.72}]
    for {set x [expr {$xch1 + 1.0}]} {$x < $xch2 - 0.5} {set x [expr {$x + 10.0}]} {
        via4_at $x $yG1
        via4_at $x $yG2
    }
    # G1 and G2 (and the metal5 over them) tied to the VSS trunk: metal4 on to the trunk's x, via3 and via2 there
    # (drawn with the trunks, below)
    set shield [list $xch1 $yG1 $yG2]
    # ord_vcvt's VN and VP (right edge, metal3) into the channel
    lassign [tl_at_edge XVC VN right] xvn yvn
    lassign [tl_at_edge XVC VP right] xvp yvp
    if {abs($yvn - $yN) > 0.003 || $yvp < $yvn + 0.6} { error "ord_vcvt's VN and VP do not meet the channel" }
    wire metal3 0.4 $xvn $yvn $xa $yvn
    via3_at $xa $yN
    wpath metal3 0.4 $xvp $yvp $xb $yvp $xb $yP
    via3_at $xb $yP
    # stubs: metal4 from each port to yv1 (row A) or yv2 (row B), via3, metal3 to the line, via3. Row B's ports
    # (VP left of VN, the slice turned) jog 1.2 um outwards on metal4 first, so that its metal3 stubs stand apart
    # from row A's at the same slice
    set stubs {}
    foreach i {XDFI XHC XD1 XD2 XD3 XD4 XD5} {
        foreach net {VN VP} yl [list $yN $yP] {
            lassign [tl $i $net] la x1 y1 x2 y2
            set x [expr {($x1 + $x2) / 2.0}]
            rect metal4 $x1 $y1 $x2 $yv1
            via3_at $x $yv1
            wire metal3 0.3 $x $yv1 $x $yl
            via3_at $x $yl
            lappend stubs [list $x $yv1 $yl $net]
        }
    }
    foreach i {XD6 XD7 XD8 XD9 XD10 XD11} {
        set xvn0 [tlx $i VN]; set xvp0 [tlx $i VP]
        set out [expr {$xvn0 > $xvp0 ? 1.2 : -1.2}]
        foreach net {VN VP} yl [list $yN $yP] d [list $out [expr {-$out}]] {
            lassign [tl $i $net] la x1 y1 x2 y2
            set x [expr {($x1 + $x2) / 2.0}]
            set xj [expr {$x + $d}]
            rect metal4 $x1 $yv2 $x2 $y2
            wire metal4 0.3 $x $yv2 $xj $yv2
            via3_at $xj $yv2
            wire metal3 0.3 $xj $yv2 $xj $yl
            via3_at $xj $yl
            lappend stubs [list $xj $yl $yv2 $net]
        }
    }
    foreach s $stubs {
        foreach t $stubs {
            if {$s eq $t} { continue }
            lassign $s xs a1 a2 ns; lassign $t xt b1 b2 nt
            if {abs($xs - $xt) < 0.75 && $ns ne $nt && min(max($a1,$a2),max($b1,$b2)) > max(min($a1,$a2),min($b1,$b2)) - 0.5} {
                error "VN/VP stubs too close at x $xs and $xt"
            }
        }
    }

    # ---- the bus of B0, B1, EN, ENB (metal2 verticals left of XDFI) and the rows' tracks to it ----
    set xbus(ENB) [expr {[tbx1 XDFI] - 2.4}]
    set xbus(B1) [expr {$xbus(ENB) - 1.0}]
    set xbus(B0) [expr {$xbus(ENB) - 2.0}]
    set xbus(EN) $x_en
    if {$xbus(B0) < $x_en + 0.8} { error "no room for the bus between XIBF's left edge and XDFI" }
    set y_en_top [expr {[tby2 XVC] + 1.4}]
    foreach net {B0 B1 EN ENB} {
        lassign [tl_at_edge XDFI $net left] xA yA
        lassign [tlc XD11 $net] xq yBn
        set yBn [tly XD11 $net]
        set xBl [tbx1 XD11]
        wire metal3 0.4 $xbus($net) $yA $xA $yA
        via2_at $xbus($net) $yA
        wire metal3 0.4 $xbus($net) $yBn [expr {$xBl + 0.2}] $yBn
        via2_at $xbus($net) $yBn
        tclear "the bus's $net" $xbus($net) $yA $xbus($net) $yBn
        set ylo $yA; set yhi $yBn
        if {$net eq "EN"} {
            set ylo [tly XIBF EN]; set yhi $y_en_top
        }
        wire metal2 0.4 $xbus($net) $ylo $xbus($net) $yhi
        set bus_top($net) $yhi
    }
    # EN to XIBF (its left edge), and over ord_vcvt to ord_vcvt's and ord_bias's EN (left edges)
    lassign [tl_at_edge XIBF EN left] xq yq
    via2_at $x_en $yq
    wire metal3 0.4 $x_en $yq $xq $yq
    # EN to XIB: down from row A's EN bridge in g1 (metal2), then along the strip under XHC (metal3)
    set x_en2 [expr {[tbx1 XHC] - 0.6}]
    set yq2 [tly XIB EN]
    lassign [tl_at_edge XIB EN left] xq yq2
    set yen1 [tly XHC EN]
    tclear "EN to XIB" $x_en2 $yen1 $x_en2 $yq2 {XDFI XHC}
    via2_at $x_en2 $yen1
    wire metal2 0.3 $x_en2 $yen1 $x_en2 $yq2
    via2_at $x_en2 $yq2
    wire metal3 0.4 $x_en2 $yq2 $xq $yq2
    # ord_vcvt's and ord_bias's EN, VBN: a metal2 pair left of both (VBN beside EN), metal3 stubs to their pins
    set x_lv [expr {min([tbx1 XVC], [tbx1 XBI]) - 1.5}]
    set x_le [expr {$x_lv - 1.0}]
    lassign [tl_at_edge XVC EN left] xq yve
    lassign [tl_at_edge XBI EN left] xq2 ybe
    wire metal3 0.4 $x_le $yve $xq $yve
    via2_at $x_le $yve
    wire metal3 0.4 $x_le $ybe $xq2 $ybe
    via2_at $x_le $ybe
    wire metal2 0.4 $x_le $yve $x_le $y_en_top
    via2_at $x_le $y_en_top
    via2_at $x_en $y_en_top
    tclear "EN over ord_vcvt" $x_le $y_en_top $x_en $y_en_top
    wire metal3 0.4 $x_le $y_en_top $x_en $y_en_top
    wire metal2 0.4 $x_le $y_en_top $x_le $ybe
    lassign [tl_at_edge XVC VBN left] xq yvb
    lassign [tl_at_edge XBI VBN left] xq2 ybb
    wire metal3 0.4 $x_lv $yvb $xq $yvb
    via2_at $x_lv $yvb
    wire metal3 0.4 $x_lv $ybb $xq2 $ybb
    via2_at $x_lv $ybb
    wire metal2 0.4 $x_lv $yvb $x_lv $ybb
    # XENB: A from EN, Y to ENB (mcon, via1 on the kit cell's pins, metal2 up, metal3 to the bus)
    foreach pin {A Y} net {EN ENB} dy {1.7 0.9} {
        # the pin's centre on the 0.005 um grid (an off-grid mcon writes no cut to GDS)
        lassign [tlc XENB $pin] px py
        set px [expr {round($px * 200.0) / 200.0}]
        set py [expr {round($py * 200.0) / 200.0}]
        mcon_at $px $py
        via1_at $px $py
        set ym [expr {$py + $dy}]
        wire metal2 0.26 $px $py $px $ym
        via2_at $px $ym
        wire metal3 0.4 $xbus($net) $ym $px $ym
        via2_at $xbus($net) $ym
    }

    # ---- odd taps to their dummy inputs: a via3 on the tap's metal4 in its corridor, metal3 along the corridor to
    # over the flop's D pin, via2 and metal2 down to it, via1 and mcon on the pin; each flop's CLK to its VGND rail
    # (mcon, metal1); row A's flops' VGND to the strip's VSS rail, row B's to row B's VSS rail (metal1 straps) ----
    set ybr(A) $yc
    set ybr(B) [expr {$ytopB + 3.8}]
    foreach k {1 3 5 7 9} {
        set r [expr {$k <= 5 ? "A" : "B"}]
        set xt [tlx XD$k OUT]
        # the contact 0.26 um under D's label, in the lower part of the pin's local interconnect (1.37 .. 1.65 x
        # 0.715 .. 1.415 um in the kit cell), clear of the cell's own metal1 over it (from 1.415 um)
        lassign [tlc XAH$k D] px py
        set px [expr {round($px * 200.0) / 200.0}]
        set py [expr {round(($py - 0.26) * 200.0) / 200.0}]
        via3_at $xt $ybr($r)
        wire metal3 0.4 $xt $ybr($r) $px $ybr($r)
        via2_at $px $ybr($r)
        wire metal2 0.26 $px $ybr($r) $px $py
        mcon_at $px $py
        via1_at $px $py
        lassign [tlc XAH$k CLK] cx cy
        set cx [expr {round($cx * 200.0) / 200.0}]
        set cy [expr {round($cy * 200.0) / 200.0}]
        mcon_at $cx $cy
        rect metal1 [expr {$cx - 0.13}] [tly XAH$k VGND] [expr {$cx + 0.13}] $cy
        set yg [tly XAH$k VGND]
        if {$r eq "A"} { set ys [tly XDM VSS] } else { set ys [tly XD$k VSS] }
        set xg1 [expr {[tbx1 XAHT$k] + 0.4}]
        set xg2 [expr {[tbx2 XAH$k] - 0.6}]
        foreach xg [list $xg1 $xg2] { rect metal1 [expr {$xg - 0.24}] $ys [expr {$xg + 0.24}] $yg }
    }
    # T5's flop stands right of the strip's last cell: the strip's rails extended to it
    foreach net {VDD VSS} {
        set y [tly XLT5 $net]
        wire metal1 0.48 [expr {[tbx2 XLT5] - 0.3}] $y [expr {[tbx2 XAH5] - 0.3}] $y
    }
    # row B's flops' VPWR: a metal1 rail along the corridor from ord_tmux5's VDD strap (xv2) to T7's flop
    set yvB [tly XAH7 VPWR]
    if {abs($yvB - [tly XAH9 VPWR]) > 0.003} { error "row B's flops' VPWR rails differ in height" }
    wire metal1 0.48 $xv2 $yvB [expr {[tbx2 XAH7] - 0.3}] $yvB
    foreach d {-0.6 0.0 0.6} { via1_at [expr {$xv2 + $d}] $yvB }

    # ---- supplies: trunks, each leaf's rails to them (metal1), the strip's and the rows' bridges ----
    # The VSS trunk runs up to ord_tmux5's VSS rail extension (under ord_bias), the VDD trunk over ord_vcvt;
    # ord_tmux5's VDD rail (over ord_bias) reaches row B's VDD rail extension by a metal2 strap right of ord_bias
    # (1.8 um wide), and the VDD trunk by that extension (metal1 0.48 um, about 50 um: 13 ohm, a few mV at
    # ord_tmux5's current, 0.07 to 0.22 mA idle on schematic and extraction, docs/layout.md)
    set ybot [expr {$ybotS - 1.0}]
    set ytopS [expr {[tly XTM VSS] + 0.3}]
    set ytopD [expr {$y_en_top + 1.5}]
    foreach xt [list $xVSS $xVDD] yt [list $ytopS $ytopD] {
        tclear "a supply trunk" $xt $ybot $xt $yt
        rect metal2 [expr {$xt - 1.0}] $ybot [expr {$xt + 1.0}] $yt
    }
    lassign $shield xs1 ys1 ys2
    foreach y [list $ys1 $ys2] {
        wire metal4 1.2 $xVSS $y $xs1 $y
        via3_at $xVSS $y
        via2_at $xVSS $y
        # the metal3 between the two vias at met3's least area (0.24 um2)
        rect metal3 [expr {$xVSS - 0.4}] [expr {$y - 0.4}] [expr {$xVSS + 0.4}] [expr {$y + 0.4}]
    }
    set yvt [tly XTM VDD]
    tclear "ord_tmux5's VDD strap" $xv2 $yvddB $xv2 $yvt
    rect metal2 [expr {$xv2 - 0.9}] $yvddB [expr {$xv2 + 0.9}] $yvt
    foreach y [list $yvddB $yvt] { foreach d {-0.6 0.0 0.6} { via1_at [expr {$xv2 + $d}] $y } }
    set xT(VSS) $xVSS; set xT(VDD) $xVDD
    foreach net {VSS VDD} {
        foreach i {XDFI XIBF} { trail_to_trunk $i $net $xT($net) }
        trail_to_trunk XD11 $net $xT($net) 1
    }
    # the strip's rails across its gaps (left to right)
    set strip [lsort -real -index 1 [lmap i {XIBF XDMF XIB XDM XLT2 XLT3 XLT4 XLT5} {list $i [tbx1 $i]}]]
    for {set k 1} {$k < [llength $strip]} {incr k} {
        set a [lindex $strip [expr {$k - 1}] 0]; set b [lindex $strip $k 0]
        trail_bridge $a $b VDD
        trail_bridge $a $b VSS
    }
    # ord_tmux5's rails: metal1 left from its left edge over ord_bias to beyond ord_bias's left edge; ord_bias's
    # rails (left edge) tied to them by metal1 straps
    set xbl [expr {[tbx1 XBI] - 0.8}]
    foreach net {VSS VDD} {
        lassign [tl_at_edge XTM $net left] xq yq
        wire metal1 0.48 $xbl $yq [expr {[tbx1 XTM] + 0.25}] $yq
        if {$net eq "VSS"} { foreach d {-0.6 0.0 0.6} { via1_at [expr {$xT($net) + $d}] $yq } }
        lassign [tl_at_edge XBI $net left] xb2 yb2
        wire metal1 0.48 $xb2 $yb2 $xb2 $yq
    }
    # ord_vcvt: VDD (right edge) to the VDD trunk; VSS (left edge) down to row A's VSS extension, which runs on
    # under ord_vcvt to its left edge
    lassign [tl_at_edge XVC VDD right] xq yq
    wire metal1 0.48 $xq $yq $xVDD $yq
    foreach d {-0.6 0.0 0.6} { via1_at [expr {$xVDD + $d}] $yq }
    lassign [tl_at_edge XVC VSS left] xq yq
    set yas [tly XDFI VSS]
    wire metal1 0.48 $xq $yas $xVSS $yas
    wire metal1 0.48 $xq $yq $xq $yas
    # XENB: VPWR down to row B's VDD extension, VGND up to row B's VSS extension (metal1 straps)
    lassign [tlc XENB VPWR] xq yq
    set xs1 [expr {[tbx1 XENB] + 0.2}]; set xs2 [expr {[tbx2 XENB] - 0.2}]
    rect metal1 $xs1 $yvddB $xs2 $yq
    lassign [tlc XENB VGND] xq yq
    rect metal1 [expr {$xq - 0.24}] $yq [expr {$xq + 0.24}] [tly XD11 VSS]

    # ---- ports, in the order of cells/ord_line.spice ----
    tport_on REF 1 XIB IN
    tport_on FB 2 XIBF IN
    tport_on VC 3 XVC VC
    tport EN 4 metal3 [expr {$x_le - 0.2}] [expr {$y_en_top - 0.2}] [expr {$x_le + 0.2}] [expr {$y_en_top + 0.2}]
    foreach net {B0 B1} n {5 6} {
        tport $net $n metal2 [expr {$xbus($net) - 0.2}] [expr {$bus_top($net) - 0.4}] [expr {$xbus($net) + 0.2}] $bus_top($net)
    }
    foreach k {0 1 2 3 4} { tport_on SEL$k [expr {7 + $k}] XTM SEL$k }
    tport_on D 12 XDM D
    set x [tlx XIB OUT]
    tport T0 13 metal4 [expr {$x - 0.15}] [expr {$yS + 0.2}] [expr {$x + 0.15}] [expr {$yS + 0.5}]
    foreach k {2 4} n {14 15} {
        set x [tlx XD$k OUT]
        tport T$k $n metal4 [expr {$x - 0.15}] [expr {$yS + 0.2}] [expr {$x + 0.15}] [expr {$yS + 0.5}]
    }
    foreach k {6 8 10} n {16 17 18} {
        set x [tlx XD$k OUT]
        tport T$k $n metal4 [expr {$x - 0.15}] [expr {$yM - 0.5}] [expr {$x + 0.15}] [expr {$yM - 0.2}]
    }
    tport_on TM 19 XTM OUT
    tport_on R 20 XDM OUT
    tport F 21 metal4 {*}$f_port
    tport VN 22 metal4 [expr {$xch2 - 0.6}] [expr {$yN - 0.3}] $xch2 [expr {$yN + 0.3}]
    tport VP 23 metal4 [expr {$xch2 - 0.6}] [expr {$yP - 0.3}] $xch2 [expr {$yP + 0.3}]
    tport_on VBN 24 XBI VBN
    tport_on VBP 25 XBI VBP
    tport VDD 26 metal2 [expr {$xVDD - 1.0}] [expr {$ybot}] [expr {$xVDD + 1.0}] [expr {$ybot + 1.0}]
    tport VSS 27 metal2 [expr {$xVSS - 1.0}] [expr {$ybot}] [expr {$xVSS + 1.0}] [expr {$ybot + 1.0}]

    select top cell
    lassign [lmap v [box values] {um $v}] bx1 by1 bx2 by2
    puts "ord_line: [format %.2f [expr {$bx2 - $bx1}]] x [format %.2f [expr {$by2 - $by1}]] um"
    foreach i [lsort [array names tbb]] { puts "ord_line: $i at [lmap v $tbb($i) {format %.3f $v}]" }
    save ord_line
    # The GDS from a Magic of its own: in this session the leaves' GDS are written already, and a second GDS
    # write of a p+ poly resistor's cell leaves out its implant marker (86/20), so that the resistors of ord_bias
    # and ord_vcvt would extract as res_generic_po (docs/failures.md)
    global gdsdir magdir
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set tcl [file join $magdir write_ord_line_gds.tcl]
    set fh [open $tcl w]
    puts $fh "load ord_line\ngds write [file join $gdsdir ord_line.gds]\nquit -noprompt"
    close $fh
    exec magic -dnull -noconsole -rcfile $rc $tcl </dev/null >[file join $magdir write_ord_line_gds.log] 2>@1
    file delete $tcl
}

draw_ord_dmux2
draw_ord_bias
draw_ord_vcvt
draw_ord_ahd
draw_ord_ibuf
draw_ord_tload
draw_ord_dcell
draw_ord_hcell
draw_ord_tmux5
draw_ord_line
quit -noprompt
