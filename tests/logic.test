package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {template devices logic} {
    source [file join $root layout $file.tcl]
}

# placement runs without Magic; only draw paints
proc inverter {{pad 2.06}} {
    logic::begin
    logic::node a VSS VDD
    logic::gate g A A
    logic::node y Y Y
    logic::pad g both $pad A
}

proc gap {from to} {
    format %.3f [expr {[logic::x $to] - [logic::x $from]}]
}

# diffusion
test contact-gate {a contact lies 0.255 from a gate: 0.11 to the poly (Cnt.f)} -body {
    inverter
    logic::place 0
    list [gap a g] [gap g y]
} -result {0.255 0.255}

test shared-diffusion {a pad's poly keeps 0.18 from the next gate on shared diffusion (Gat.b)} -body {
    logic::begin
    logic::node a VSS VDD
    logic::gate g1 A A
    logic::node m - -
    logic::gate g2 B B
    logic::node y Y Y
    logic::pad g1 both 1.16 A
    logic::pad g2 both 2.06 B
    logic::place 0
    gap g1 g2
} -result 0.395

test broken-row {two contacted nodes in a row start a new island 0.21 away (Act.b)} -body {
    logic::begin
    logic::node a VSS VDD
    logic::gate g1 A A
    logic::node y1 Y Y
    logic::node y2 VSS VDD
    logic::gate g2 B B
    logic::node z Z Z
    logic::pad g1 both 2.06 A
    logic::pad g2 both 2.06 B
    logic::place 0
    list [gap y1 y2] [logic::island y1 n] [logic::island y2 n] [logic::island g2 p]
} -result {0.510 n0 n1 p1}

test unequal-shared {gates of unequal width on shared diffusion are refused} -body {
    logic::begin
    logic::node a VSS VDD
    logic::gate g1 A A 0.42
    logic::node m - -
    logic::gate g2 B B 0.64
    logic::node y Y Y
    logic::pad g1 both 1.16 A
    logic::pad g2 both 2.06 B
    logic::place 0
} -returnCodes error -result {template: : logic: gates of unequal width share the uncontacted node m}

# the larger of two constraints wins, whichever object sets it
test widest-first {a pad's Metal1 beside a through stripe sets the gap, not the diffusion} -body {
    inverter 1.58
    logic::vertical y Y 0.70 3.00
    logic::place 0
    gap g y
} -result 0.390

test widest-second {a through stripe before the gate sets the gap after it} -body {
    inverter 1.58
    logic::vertical a X 0.70 3.00
    logic::place 0
    list [gap a g] [gap g y]
} -result {0.390 0.255}

# split gates
test split-apart {the two pieces of a split gate 0.18 apart} -body {
    logic::begin
    logic::node a X X
    logic::gate g cn cp
    logic::node y Y Y
    logic::pad g n 1.58 cn
    logic::pad g p 2.06 cp
    logic::place 0
    lassign [lindex [logic::gate_poly g] 0] n_piece p_piece
    format %.3f [expr {[lindex $p_piece 1] - [lindex $n_piece 2]}]
} -result 0.180

test split-close {pieces 0.17 apart are refused} -body {
    logic::begin
    logic::node a X X
    logic::gate g cn cp
    logic::node y Y Y
    logic::pad g n 1.58 cn
    logic::pad g p 2.05 cp
    logic::place 0
} -returnCodes error -result {template: : logic: the two pieces of gate g come within 0.18 of each other}

test split-no-pad {a split gate needs a pad on each piece} -body {
    logic::begin
    logic::node a X X
    logic::gate g cn cp
    logic::node y Y Y
    logic::pad g n 1.58 cn
    logic::place 0
} -returnCodes error -result {template: : logic: split gate g needs a poly contact on each piece}

# wires are checked against every shape of their layer
test wire-clear {a wire 0.18 from another net's pad passes} -body {
    inverter 2.06
    logic::wire m1 B 1.72 a y
    logic::place 0
    list ok
} -result ok

test wire-close {a wire 0.17 from another net's pad is refused} -body {
    inverter 2.06
    logic::wire m1 B 1.73 a y
    logic::place 0
} -returnCodes error -result {template: : logic: the m1 wire of B at y = 1.73 comes within 0.18 of A at g}

test wire-layer {a wire on an unknown layer is refused} -body {
    logic::begin
    logic::wire m3 B 1.72 a y
} -returnCodes error -result {template: : logic: a wire is m1 or m2, not 'm3'}

# pins
test grid-on {a pin at 0.40 already crosses the 0.48 line} -body {
    format %.3f [logic::on_grid 0.40]
} -result 0.400

test grid-off {a pin at 0.39 moves to 0.40} -body {
    format %.3f [logic::on_grid 0.39]
} -result 0.400

test grid-next {a pin at 0.57 moves to the next line} -body {
    format %.3f [logic::on_grid 0.57]
} -result 0.880

test grid-wide {a 0.26 wide pin at 0.34 moves to 0.35, where it reaches the 0.48 line} -body {
    format %.3f [logic::on_grid 0.34 0.13]
} -result 0.350

# Metal1 of a node and a pad, as {x0 x1 y0 y1} rounded to the nm
proc metal {object} {
    lmap shape [logic::shapes $object] {
        lassign $shape layer net x0 x1 y0 y1
        if {$layer ne "m1"} continue
        lmap value [list $x0 $x1 $y0 $y1] {format %.3f $value}
    }
}

test narrow-node {a narrow node's stripe is as wide as its contacts and overhangs them 0.05 above and below (M1.c1)} -body {
    logic::begin
    set logic::narrow 1
    logic::node a VSS Y
    logic::gate g A A 0.30 0.30
    logic::node y Y VDD
    logic::pad g both 1.58 A
    list [metal a] [metal y]
} -result {{{-0.080 0.080 0.000 0.760} {-0.080 0.080 3.020 3.280}} {{-0.080 0.080 0.500 0.760} {-0.080 0.080 3.020 3.780}}}

test narrow-reset {a new cell starts with nodes as wide as before} -body {
    set logic::narrow 1
    inverter
    metal a
} -result {{-0.130 0.130 0.000 0.830} {-0.130 0.130 2.950 3.780}}

test narrow-closer {a pad with a via sits 0.05 closer to a narrow node that has no vertical} -body {
    set gaps {}
    foreach narrow {0 1} {
        logic::begin
        set logic::narrow $narrow
        logic::node a VSS VDD
        logic::gate g A A
        logic::node y Y Y
        logic::pad g both 1.14 A via
        logic::place 0
        lappend gaps [gap g y]
    }
    set gaps
} -result {0.415 0.365}

test tall-pad {a tall pad is as wide as its via and tall enough for M1.d} -body {
    inverter
    logic::pad g both 1.16 A via alone tall
    set shape [lindex [metal g] 1]
    lassign $shape x0 x1 y0 y1
    list $shape [expr {($x1 - $x0) * ($y1 - $y0) >= 0.09}]
} -result {{-0.105 0.105 0.945 1.375} 1}

# garbled input
test pad-option {an unknown pad option is refused} -body {
    logic::begin
    logic::pad g both 1.16 A vias
} -returnCodes error -result {template: : logic: a pad option is via, alone or tall, not 'vias'}

test tall-alone {a tall pad that carries no via is refused} -body {
    logic::begin
    logic::pad g both 1.16 A alone tall
} -returnCodes error -result {template: : logic: a tall pad of g needs via and alone}

test twice {an item named twice is refused} -body {
    logic::begin
    logic::node a VSS VDD
    logic::node a VSS VDD
} -returnCodes error -result {template: : logic: item a is given twice}

test no-pad {a gate with no poly contact is refused} -body {
    logic::begin
    logic::node a VSS VDD
    logic::gate g A A
    logic::node y Y Y
    logic::place 0
} -returnCodes error -result {template: : logic: gate g has no poly contact}

test lone-contact {a contact with no transistor beside it is refused} -body {
    logic::begin
    logic::node a VSS VDD
    logic::pad g both 1.16 A
    logic::place 0
} -returnCodes error -result {template: : logic: node a has a n contact with no transistor beside it}

test unknown-reference {a wire to an item that is not there is refused} -body {
    inverter
    logic::wire m1 B 1.16 a nowhere
    logic::place 0
} -returnCodes error -result {template: : logic: no placed item nowhere}

cleanupTests
