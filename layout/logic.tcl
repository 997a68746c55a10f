namespace eval logic {
    # rows, in the cell's own frame; the NMOS keep pSD.j (0.30) from the tie
    # strip's pSD, and the PMOS keep pSD.i inside the lv pSD, which ends at 3.60
    variable n_bottom 0.48
    variable p_top 3.30
    variable width 0.42
    variable length 0.13
    variable rail_low 0.0
    variable rail_high 3.78

    # rules
    variable contact 0.16
    variable active_over_contact 0.07
    variable endcap 0.18
    variable metal_over_contact 0.05
    variable poly_over_contact 0.07
    variable spacing {
        poly,poly 0.18 m1,m1 0.18 m2,m2 0.21 via,via 0.22 cnt,cnt 0.18
        cnt,poly 0.11 pcnt,diff 0.14 poly,diff 0.07 diff,diff 0.21
    }

    # Nodes and pads made while this is set overhang their contacts with
    # Metal1 above and below instead of at the sides (M1.c1 asks for two
    # opposite sides), so that they are no wider than the contacts.
    variable narrow 0

    # cell state
    variable order {}
    variable items
    variable pads {}
    variable wires {}
    variable vias {}
    variable verticals {}
    variable extents
    variable position
}

proc logic::fail {message} {
    template::fail "logic: $message"
}

proc logic::begin {} {
    variable narrow 0
    variable order {}
    variable pads {}
    variable wires {}
    variable vias {}
    variable verticals {}
    variable items
    variable extents
    variable position
    array unset items
    array unset extents
    array unset position
    array set items {}
    array set extents {}
    array set position {}
}

# Items are placed from left to right. A node takes for each row a net
# (contacted), "-" (diffusion shared by the two gates beside it, with no
# contact) or "" (nothing on that row). Where two contacted nodes follow each
# other on a row, its diffusion ends at the first and starts again at the
# second. A gate takes the net on each row ("-" for no transistor) and the
# widths of its two transistors.
proc logic::node {name n p} {
    variable order
    variable items
    variable narrow
    if {[info exists items($name)]} {
        fail "item $name is given twice"
    }
    set items($name) [dict create kind node n $n p $p narrow $narrow]
    lappend order $name
}

proc logic::gate {name n p {n_width ""} {p_width ""}} {
    variable order
    variable items
    variable width
    if {[info exists items($name)]} {
        fail "item $name is given twice"
    }
    if {$n_width eq ""} {
        set n_width $width
    }
    if {$p_width eq ""} {
        set p_width $width
    }
    set items($name) [dict create kind gate n $n p $p n_width $n_width p_width $p_width]
    lappend order $name
}

# A poly contact on a gate: row n or p for one piece of a split gate, both
# for a whole one. With via it carries a Via1 up to Metal2; alone marks a
# pad that no Metal1 wire joins, which is drawn wide enough for M1.d, or
# tall enough with tall, so that it takes no more width than the via.
proc logic::pad {gate row y net args} {
    variable pads
    variable narrow
    foreach option $args {
        if {$option ni {via alone tall}} {
            fail "a pad option is via, alone or tall, not '$option'"
        }
    }
    if {"tall" in $args && !("via" in $args && "alone" in $args)} {
        fail "a tall pad of $gate needs via and alone"
    }
    lappend pads [list $gate $row $y $net [expr {"via" in $args}] [expr {"alone" in $args}] [expr {"tall" in $args}] $narrow]
}

# Metal1 at a node or gate, from y0 to y1, half wide either side of it
proc logic::vertical {reference net y0 y1 {half 0.08}} {
    variable verticals
    lappend verticals [list $reference $net $y0 $y1 $half]
}

# horizontal Metal1 or Metal2 from one item to another
proc logic::wire {layer net y from to} {
    variable wires
    if {$layer ni {m1 m2}} {
        fail "a wire is m1 or m2, not '$layer'"
    }
    lappend wires [list $layer $net $y $from $to]
}

proc logic::via {reference y net} {
    variable vias
    lappend vias [list $reference $y $net]
}

# the items that take part in a row, in order
proc logic::row_items {row} {
    variable order
    variable items
    set result {}
    foreach name $order {
        set spec [dict get $items($name) $row]
        if {[dict get $items($name) kind] eq "gate" ? $spec ne "-" : $spec ne ""} {
            lappend result $name
        }
    }
    return $result
}

proc logic::row_extent {row gate_width} {
    variable n_bottom
    variable p_top
    if {$row eq "n"} {
        return [list $n_bottom [expr {$n_bottom + $gate_width}]]
    }
    return [list [expr {$p_top - $gate_width}] $p_top]
}

# the gates joined to a node by diffusion on a row
proc logic::neighbours {name row} {
    variable items
    set sequence [row_items $row]
    set index [lsearch -exact $sequence $name]
    set result {}
    foreach other [list [lindex $sequence $index-1] [lindex $sequence $index+1]] {
        if {$index >= 0 && $other ne "" && [dict get $items($other) kind] eq "gate"} {
            lappend result $other
        }
    }
    return $result
}

# diffusion and contact span of a node on a row
proc logic::node_rows {name row} {
    variable items
    variable active_over_contact
    set widths {}
    foreach gate [neighbours $name $row] {
        lappend widths [dict get $items($gate) ${row}_width]
    }
    if {![llength $widths]} {
        fail "node $name has a $row contact with no transistor beside it"
    }
    set narrow [tcl::mathfunc::min {*}$widths]
    set wide [tcl::mathfunc::max {*}$widths]
    lassign [row_extent $row $narrow] low high
    set cut [list [expr {$low + $active_over_contact}] [expr {$high - $active_over_contact}]]
    return [list [row_extent $row $wide] $cut]
}

# diffusion islands of each row, counted from the left; two contacted nodes
# in a row start a new one
proc logic::island {name row} {
    variable items
    set count 0
    set previous ""
    foreach item [row_items $row] {
        set contacted [expr {[dict get $items($item) kind] eq "node" && [dict get $items($item) $row] ne "-"}]
        if {$contacted && $previous eq "contact"} {
            incr count
        }
        if {$item eq $name} {
            return $row$count
        }
        set previous [expr {$contacted ? "contact" : "other"}]
    }
    fail "item $name has nothing on row $row"
}

# shapes of each placed object, in x relative to the object: {layer net x0 x1 y0 y1},
# where a diffusion's net is its island and a gate's poly also lists its islands
proc logic::shapes {object} {
    variable items
    variable pads
    variable vias
    variable verticals
    variable contact
    variable length
    variable endcap
    variable metal_over_contact
    variable poly_over_contact
    variable n_bottom
    variable p_top
    variable rail_low
    variable rail_high
    set name $object
    set item $items($name)
    set result {}
    set half [expr {$contact / 2}]
    set stripe [expr {$half + $metal_over_contact}]
    set diffusion [expr {$half + 0.07}]
    if {[dict get $item kind] eq "node"} {
        foreach row {n p} {
            set net [dict get $item $row]
            if {$net in {- ""}} {
                continue
            }
            lassign [node_rows $name $row] active cut
            lassign $cut cut_low cut_high
            # the stripe overhangs its contacts across the row only, or above
            # and below when narrow
            set across $stripe
            set low $cut_low
            set high $cut_high
            if {[dict get $item narrow]} {
                set across $half
                set low [expr {$cut_low - $metal_over_contact}]
                set high [expr {$cut_high + $metal_over_contact}]
            }
            if {$net eq "VSS" && $row eq "n"} {
                set low $rail_low
            }
            if {$net eq "VDD" && $row eq "p"} {
                set high $rail_high
            }
            lappend result [list cnt $net -$half $half $cut_low $cut_high]
            lappend result [list diff [island $name $row] -$diffusion $diffusion {*}$active]
            lappend result [list m1 $net -$across $across $low $high]
        }
    } else {
        set half_length [expr {$length / 2}]
        set own {}
        foreach row {n p} {
            if {[dict get $item $row] ne "-"} {
                lappend own [island $name $row]
            }
        }
        lassign [gate_poly $name] pieces
        foreach piece $pieces {
            lassign $piece net y0 y1
            lappend result [list poly $net -$half_length $half_length $y0 $y1 $own]
        }
        foreach row {n p} {
            if {[dict get $item $row] ne "-"} {
                lassign [row_extent $row [dict get $item ${row}_width]] y0 y1
                lappend result [list diff [island $name $row] -$half_length $half_length $y0 $y1]
            }
        }
        foreach pad $pads {
            lassign $pad gate row y net via alone tall narrow
            if {$gate ne $name} {
                continue
            }
            set poly_half [expr {$half + $poly_over_contact}]
            lappend result [list poly $net -$poly_half $poly_half [expr {$y - $poly_half}] [expr {$y + $poly_half}]]
            lappend result [list pcnt $net -$half $half [expr {$y - $half}] [expr {$y + $half}]]
            if {$via} {
                set metal [expr {$alone && !$tall ? 0.16 : 0.105}]
                set reach [expr {$tall ? 0.215 : 0.145}]
                lappend result [list m1 $net -$metal $metal [expr {$y - $reach}] [expr {$y + $reach}]]
                lappend result [list via $net -0.095 0.095 [expr {$y - 0.095}] [expr {$y + 0.095}]]
                lappend result [list m2 $net -0.145 0.145 [expr {$y - 0.105}] [expr {$y + 0.105}]]
            } elseif {$narrow && !$alone} {
                # for a pad that a vertical joins
                lappend result [list m1 $net -$half $half [expr {$y - $half - $metal_over_contact}] [expr {$y + $half + $metal_over_contact}]]
            } else {
                # as tall as a lane's wire, so that a wire ending on it leaves no notch
                set metal [expr {$alone ? 0.29 : $half + $metal_over_contact}]
                lappend result [list m1 $net -$metal $metal [expr {$y - $half}] [expr {$y + $half}]]
            }
        }
    }
    foreach vertical $verticals {
        lassign $vertical reference net y0 y1 half
        if {[reference_object $reference] eq $object} {
            lappend result [list m1 $net -$half $half $y0 $y1]
        }
    }
    foreach via $vias {
        lassign $via reference y net
        if {[reference_object $reference] eq $object} {
            lappend result [list m1 $net -0.105 0.105 [expr {$y - 0.145}] [expr {$y + 0.145}]]
            lappend result [list via $net -0.095 0.095 [expr {$y - 0.095}] [expr {$y + 0.095}]]
            lappend result [list m2 $net -0.145 0.145 [expr {$y - 0.105}] [expr {$y + 0.105}]]
        }
    }
    return $result
}

# poly of a gate, as {net y0 y1} pieces, reaching its pads
proc logic::gate_poly {name} {
    variable items
    variable pads
    variable n_bottom
    variable p_top
    variable endcap
    set item $items($name)
    set n_net [dict get $item n]
    set p_net [dict get $item p]
    lassign [row_extent n [dict get $item n_width]] n_low n_high
    lassign [row_extent p [dict get $item p_width]] p_low p_high
    set pad_ys {n {} p {} both {}}
    foreach pad $pads {
        lassign $pad gate row y net
        if {$gate eq $name} {
            dict lappend pad_ys $row $y
        }
    }
    set reach 0.15
    if {$n_net eq $p_net || $n_net eq "-" || $p_net eq "-"} {
        set net [expr {$n_net eq "-" ? $p_net : $n_net}]
        set low [expr {$n_net eq "-" ? $p_low : $n_low}]
        set high [expr {$p_net eq "-" ? $n_high : $p_high}]
        set ys [concat [dict get $pad_ys both] [dict get $pad_ys n] [dict get $pad_ys p]]
        if {![llength $ys]} {
            fail "gate $name has no poly contact"
        }
        set y0 [expr {min($low - $endcap, [tcl::mathfunc::min {*}$ys] - $reach)}]
        set y1 [expr {max($high + $endcap, [tcl::mathfunc::max {*}$ys] + $reach)}]
        return [list [list [list $net $y0 $y1]]]
    }
    if {![llength [dict get $pad_ys n]] || ![llength [dict get $pad_ys p]]} {
        fail "split gate $name needs a poly contact on each piece"
    }
    set n_top [expr {max($n_high + $endcap, [tcl::mathfunc::max {*}[dict get $pad_ys n]] + $reach)}]
    set p_bottom [expr {min($p_low - $endcap, [tcl::mathfunc::min {*}[dict get $pad_ys p]] - $reach)}]
    if {$p_bottom - $n_top < 0.18 - 1e-9} {
        fail "the two pieces of gate $name come within 0.18 of each other"
    }
    return [list [list [list $n_net [expr {$n_low - $endcap}] $n_top] [list $p_net $p_bottom [expr {$p_high + $endcap}]]]]
}

proc logic::objects {} {
    variable order
    return $order
}

proc logic::reference_object {reference} {
    return $reference
}

proc logic::rule {a b} {
    variable spacing
    foreach key [list $a,$b $b,$a] {
        if {[dict exists $spacing $key]} {
            return [dict get $spacing $key]
        }
    }
    return ""
}

# least distance from object a to object b on its right
proc logic::distance {shapes_a shapes_b} {
    set least 0
    foreach a $shapes_a {
        lassign $a layer_a net_a ax0 ax1 ay0 ay1 own_a
        foreach b $shapes_b {
            lassign $b layer_b net_b bx0 bx1 by0 by1 own_b
            set space [rule $layer_a $layer_b]
            if {$space eq ""} {
                continue
            }
            # metal of one net and one diffusion island may touch, and a
            # gate's poly crosses its own islands
            if {$layer_a eq $layer_b && $layer_a in {m1 m2 via diff} && $net_a eq $net_b} {
                continue
            }
            if {($layer_a eq "poly" && $layer_b eq "diff" && $net_b in $own_a)
                || ($layer_b eq "poly" && $layer_a eq "diff" && $net_a in $own_b)} {
                continue
            }
            if {$ay0 >= $by1 + $space - 1e-9 || $by0 >= $ay1 + $space - 1e-9} {
                continue
            }
            set least [expr {max($least, $ax1 + $space - $bx0)}]
        }
    }
    return $least
}

# places every object as far left as the rules allow; grid maps objects to
# the half width of a pin on them, and each moves right until its pin
# crosses a line of the pin grid
proc logic::place {x0 {grid {}}} {
    variable position
    variable extents
    variable order
    variable items
    foreach name $order {
        foreach row {n p} {
            if {[dict get $items($name) kind] eq "node" && [dict get $items($name) $row] eq "-"} {
                set widths [lmap gate [neighbours $name $row] {dict get $items($gate) ${row}_width}]
                if {[llength $widths] != 2} {
                    fail "the uncontacted node $name needs a gate on each side"
                }
                if {[lindex $widths 0] != [lindex $widths 1]} {
                    fail "gates of unequal width share the uncontacted node $name"
                }
            }
        }
    }
    set placed {}
    foreach object [objects] {
        set shapes [shapes $object]
        set x $x0
        foreach previous $placed {
            lassign $previous other other_x other_shapes
            set x [expr {max($x, $other_x + [distance $other_shapes $shapes])}]
        }
        if {[dict exists $grid $object]} {
            set x [on_grid $x [dict get $grid $object]]
        }
        set position($object) $x
        lappend placed [list $object $x $shapes]
    }
    set left Inf
    set right -Inf
    foreach previous $placed {
        lassign $previous object x shapes
        foreach shape $shapes {
            lassign $shape layer net sx0 sx1
            if {$layer in {diff poly m1}} {
                set left [expr {min($left, $x + $sx0)}]
                set right [expr {max($right, $x + $sx1)}]
            }
        }
    }
    set extents(left) $left
    set extents(right) $right
    check
    return [list $left $right]
}

proc logic::on_grid {x {half 0.08}} {
    set pitch $template::pin_pitch
    set line [expr {ceil(($x - $half) / $pitch - 1e-9) * $pitch}]
    return [expr {max($x, $line - $half)}]
}

proc logic::x {reference} {
    variable position
    set object [reference_object $reference]
    if {![info exists position($object)]} {
        fail "no placed item $reference"
    }
    return $position($object)
}

proc logic::wire_shape {wire} {
    lassign $wire layer net y from to
    set half [expr {$layer eq "m1" ? 0.08 : 0.10}]
    set x0 [x $from]
    set x1 [x $to]
    if {$x1 < $x0} {
        lassign [list $x1 $x0] x0 x1
    }
    return [list $layer $net [expr {$x0 - $half}] [expr {$x1 + $half}] [expr {$y - $half}] [expr {$y + $half}]]
}

# every wire against every other shape of its layer, since placement sees only columns
proc logic::check {} {
    variable wires
    variable vias
    variable position
    set all {}
    foreach object [objects] {
        foreach shape [shapes $object] {
            lassign $shape layer net x0 x1 y0 y1
            lappend all [list $layer $net [expr {$position($object) + $x0}] [expr {$position($object) + $x1}] $y0 $y1 $object]
        }
    }
    foreach wire $wires {
        set y [lindex $wire 2]
        lassign [wire_shape $wire] layer net x0 x1 y0 y1
        set space [rule $layer $layer]
        foreach other $all {
            lassign $other other_layer other_net ox0 ox1 oy0 oy1 where
            if {$other_layer ne $layer || $other_net eq $net} {
                continue
            }
            if {$ox0 < $x1 + $space - 1e-9 && $x0 < $ox1 + $space - 1e-9
                && $oy0 < $y1 + $space - 1e-9 && $y0 < $oy1 + $space - 1e-9} {
                fail "the $layer wire of $net at y = $y comes within $space of $other_net at $where"
            }
        }
        lappend all [list $layer $net $x0 $x1 $y0 $y1 wire]
    }
}

proc logic::draw {} {
    variable order
    variable items
    variable position
    variable pads
    variable wires
    variable vias
    variable verticals
    variable contact
    variable metal_over_contact
    variable length

    # diffusion, each gate's channel reaching the nodes on either side
    foreach row {n p} {
        set layer [expr {$row eq "n" ? "ndiff" : "pdiff"}]
        set sequence [row_items $row]
        foreach name $sequence {
            set item $items($name)
            if {[dict get $item kind] ne "gate"} {
                continue
            }
            set index [lsearch -exact $sequence $name]
            set left [lindex $sequence $index-1]
            set right [lindex $sequence $index+1]
            if {$left eq "" || $right eq "" || [dict get $items($left) kind] ne "node" || [dict get $items($right) kind] ne "node"} {
                fail "the $row transistor of $name needs a node on each side"
            }
            # Act.c: 0.23 of diffusion past the poly on each side, also where a
            # narrower neighbour's contact stops the rest of the row short
            set reach [expr {$length / 2 + 0.23}]
            set x0 [expr {min([node_x $left $row], [x $name] - $reach)}]
            set x1 [expr {max([node_x $right $row], [x $name] + $reach)}]
            lassign [row_extent $row [dict get $item ${row}_width]] y0 y1
            template::rect $layer $x0 $y0 $x1 $y1
        }
    }

    # contacts and their stripes
    foreach object [objects] {
        set x $position($object)
        foreach shape [shapes $object] {
            lassign $shape layer net x0 x1 y0 y1
            switch -- $layer {
                cnt {
                    # the contact's own diffusion at the narrower side's height, so
                    # that a wider neighbour's diffusion starts only at the contact
                    set type [expr {$y0 < 1.89 ? "ndiff" : "pdiff"}]
                    template::rect $type [expr {$x + $x0 - 0.07}] [expr {$y0 - 0.07}] [expr {$x + $x1 + 0.07}] [expr {$y1 + 0.07}]
                    set type [expr {$y0 < 1.89 ? "ndc" : "pdc"}]
                    template::rect $type [expr {$x + $x0}] $y0 [expr {$x + $x1}] $y1
                }
                m1 {
                    template::rect metal1 [expr {$x + $x0}] $y0 [expr {$x + $x1}] $y1
                }
                m2 {
                    template::rect metal2 [expr {$x + $x0}] $y0 [expr {$x + $x1}] $y1
                }
                poly {
                    template::rect poly [expr {$x + $x0}] $y0 [expr {$x + $x1}] $y1
                }
                pcnt {
                    template::rect pc [expr {$x + $x0}] $y0 [expr {$x + $x1}] $y1
                }
            }
        }
    }
    foreach wire $wires {
        lassign [wire_shape $wire] layer net x0 x1 y0 y1
        template::rect [expr {$layer eq "m1" ? "metal1" : "metal2"}] $x0 $y0 $x1 $y1
    }
    foreach via $vias {
        lassign $via reference y
        via_cut [x $reference] $y
    }
    foreach pad $pads {
        lassign $pad gate row y net via
        if {$via} {
            via_cut [x $gate] $y
        }
    }
}

# Magic cuts a Via1 in the via area, and the area is its landing on both
# metals, so it is drawn square and each landing is lengthened apart: along
# y on Metal1 and along x on Metal2, the way the wires run
proc logic::via_cut {x y} {
    template::rect via1 [expr {$x - 0.105}] [expr {$y - 0.105}] [expr {$x + 0.105}] [expr {$y + 0.105}]
    template::rect metal1 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
    template::rect metal2 [expr {$x - 0.145}] [expr {$y - 0.10}] [expr {$x + 0.145}] [expr {$y + 0.10}]
}

# x of a node on a row; an uncontacted one lies midway between its gates
proc logic::node_x {name row} {
    variable items
    if {[dict get $items($name) $row] eq "-"} {
        lassign [neighbours $name $row] left right
        return [expr {([x $left] + [x $right]) / 2}]
    }
    return [x $name]
}
