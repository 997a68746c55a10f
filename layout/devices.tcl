namespace eval devices {
    variable contact 0.16
    variable active_over_contact 0.07
    variable contact_to_gate 0.11
    variable metal_over_contact 0.05
    variable endcap 0.18
    variable poly_over_contact 0.07

    variable kinds {
        lvn {ndiff ndc {} 0.13}
        lvp {pdiff pdc {} 0.13}
        hvn {hvndiff hvndc nmos 0.45}
        hvp {hvpdiff hvpdc pmos 0.40}
    }
}

# A row is a list of {sd NET} and {gate L} entries from left to right, the
# ends being sd. place returns a dict of entry index to the x of its centre,
# and the x where the row's diffusion ends, without drawing anything.
proc devices::place {kind x0 entries} {
    variable kinds
    variable contact
    variable active_over_contact
    variable contact_to_gate
    if {![dict exists $kinds $kind]} {
        template::fail "no transistor kind '$kind'"
    }
    set least_length [lindex [dict get $kinds $kind] 3]
    if {[lindex $entries 0 0] ne "sd" || [lindex $entries end 0] ne "sd"} {
        template::fail "a $kind row must start and end with a contacted source or drain"
    }
    set x $x0
    set centres {}
    set previous ""
    set index 0
    foreach entry $entries {
        lassign $entry what value
        switch -- $what {
            sd {
                if {$previous eq "sd"} {
                    template::fail "two sources or drains follow each other in a $kind row"
                }
                set left [expr {$previous eq "" ? $x + $active_over_contact : $x + $contact_to_gate}]
                dict set centres $index [expr {$left + $contact / 2}]
                set x [expr {$left + $contact + ($index == [llength $entries] - 1 ? $active_over_contact : 0)}]
            }
            gate {
                if {$previous ne "sd"} {
                    template::fail "a $kind gate must follow a contacted source or drain"
                }
                if {$value < $least_length - 1e-9} {
                    template::fail "a $kind gate of $value is shorter than $least_length"
                }
                set x [expr {$x + $contact_to_gate}]
                dict set centres $index [expr {$x + $value / 2}]
                set x [expr {$x + $value}]
            }
            default {
                template::fail "a row entry is sd or gate, not '$what'"
            }
        }
        set previous $what
        incr index
    }
    return [list $centres $x]
}

# span, where given, is the y range of the source and drain contacts
proc devices::row {kind x0 y0 width entries {span {}}} {
    variable kinds
    variable contact
    variable active_over_contact
    variable metal_over_contact
    variable endcap
    lassign [place $kind $x0 $entries] centres x
    lassign [dict get $kinds $kind] diffusion diffusion_contact thick
    if {$width < 2 * $active_over_contact + $contact - 1e-9} {
        template::fail "a $kind row $width wide has no room for a contact"
    }
    set y1 [expr {$y0 + $width}]
    if {$span eq ""} {
        set span [list [expr {$y0 + $active_over_contact}] [expr {$y1 - $active_over_contact}]]
    }
    lassign $span contact_bottom contact_top
    if {$contact_bottom < $y0 + $active_over_contact - 1e-9 || $contact_top > $y1 - $active_over_contact + 1e-9
        || $contact_top - $contact_bottom < $contact - 1e-9} {
        template::fail "contacts $span do not fit in a $kind row from $y0 to $y1"
    }
    if {$thick ne ""} {
        template::hv_active $thick $x0 $y0 $x $y1
    }
    template::rect $diffusion $x0 $y0 $x $y1
    set index 0
    foreach entry $entries {
        lassign $entry what value
        set centre [dict get $centres $index]
        if {$what eq "gate"} {
            set half [expr {$value / 2}]
            template::rect poly [expr {$centre - $half}] [expr {$y0 - $endcap}] [expr {$centre + $half}] [expr {$y1 + $endcap}]
        } else {
            set half [expr {$contact / 2}]
            template::rect $diffusion_contact [expr {$centre - $half}] $contact_bottom [expr {$centre + $half}] $contact_top
            set wide [expr {$half + $metal_over_contact}]
            template::rect metal1 [expr {$centre - $wide}] $contact_bottom [expr {$centre + $wide}] $contact_top
        }
        incr index
    }
    return $centres
}

proc devices::column {row index} {
    return [dict get $row $index]
}

# Metal1 as wide as a contacted source or drain
proc devices::stripe {x y0 y1} {
    variable contact
    variable metal_over_contact
    set half [expr {$contact / 2 + $metal_over_contact}]
    template::rect metal1 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# poly contact centred at x y, its metal spread along x or y
proc devices::poly_contact {x y {along x}} {
    variable contact
    variable poly_over_contact
    variable metal_over_contact
    set half [expr {$contact / 2}]
    set pad [expr {$half + $poly_over_contact}]
    template::rect pc [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    template::rect poly [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    if {$along eq "x"} {
        set dx [expr {$half + $metal_over_contact}]
        set dy $half
    } else {
        set dx $half
        set dy [expr {$half + $metal_over_contact}]
    }
    template::rect metal1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# Magic cuts a via in any area of cut size plus 0.005 a side, so the area is
# drawn with the enclosure that the rules need on the metal above and below
proc devices::via1 {x y} {
    template::rect via1 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
}

proc devices::via2 {x y} {
    template::rect via2 [expr {$x - 0.145}] [expr {$y - 0.10}] [expr {$x + 0.145}] [expr {$y + 0.10}]
}
