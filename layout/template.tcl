namespace eval template {
    # um, in the cell's own frame, R0

    # row
    variable height 3.78
    variable site 0.48
    variable pin_pitch 0.48

    # rails and pins
    variable vss_rail {-0.22 0.22}
    variable vdd_rail {3.56 4.00}
    variable vddh_pin {1.16 1.36}

    # ties under the rails
    variable substrate_tie {-0.15 0.15}
    variable well_tie {3.63 3.93}
    variable tie_contact_pitch 0.48
    variable tie_contact_offset 0.16

    # implants, as kit cells
    variable psd_overhang 0.07
    variable lv_psd {1.76 3.60}
    variable tie_psd {-0.18 0.18}

    # wells
    variable lv_well {1.75 4.17}
    variable top_well {3.39 4.17}
    variable lv_well_overhang 0.24
    variable island {0.39 1.59}
    variable island_from_side 2.10
    variable island_from_lv_well 1.80

    # thick-oxide devices
    variable hv_pmos_active {0.70 1.28}
    variable hv_nmos_band {2.08 3.08}
    variable hv_nmos_from_side 0.70
    variable hv_nmos_from_lv_well 0.31
    variable thick_oxide_grow 0.27
    variable thick_oxide_width 0.86
    variable thick_oxide_limits {0.43 3.35}
    variable thick_oxide_from_side 0.43

    # cell state
    variable cell ""
    variable port_order {}
    variable width 0
    variable lv_wells {}
    variable islands {}
    variable psd_hints {}
    variable top_drawn 0
}

proc template::fail {message} {
    variable cell
    error "template: $cell: $message"
}

proc template::um {value} {
    return [format %.3fum $value]
}

proc template::rect {layer x0 y0 x1 y1} {
    if {$x1 <= $x0 || $y1 <= $y0} {
        fail "empty $layer rectangle $x0 $y0 $x1 $y1"
    }
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# cell outline

proc template::start {name sites ports} {
    variable cell $name
    variable port_order $ports
    variable width
    variable site
    variable height
    variable lv_wells {}
    variable islands {}
    variable psd_hints {}
    variable top_drawn 0
    if {![string is integer -strict $sites] || $sites < 1} {
        fail "width must be a whole number of sites, not '$sites'"
    }
    set width [expr {$sites * $site}]
    drc off
    units microns
    load $name -silent
    select top cell
    delete
    box 0um 0um [um $width] [um $height]
    property FIXED_BBOX [box values]
    property LEFclass CORE
    property LEFsite CoreSite
    property LEFsymmetry "X Y"
}

proc template::digisub {} {
    variable width
    variable height
    rect digisub 0 0 $width $height
}

proc template::pin {name layer x0 y0 x1 y1 direction use} {
    variable port_order
    variable pin_pitch
    set index [lsearch -exact $port_order $name]
    if {$index < 0} {
        fail "port $name is not one of $port_order"
    }
    if {$use eq "signal" && floor($x1 / $pin_pitch + 1e-9) * $pin_pitch < $x0 - 1e-9} {
        fail "signal pin $name from $x0 to $x1 crosses no line of the $pin_pitch grid"
    }
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    select area label
    port make [expr {$index + 1}]
    port class $direction
    port use $use
    select clear
}

proc template::rails {} {
    variable width
    variable vss_rail
    variable vdd_rail
    rect metal1 0 [lindex $vss_rail 0] $width [lindex $vss_rail 1]
    rect metal1 0 [lindex $vdd_rail 0] $width [lindex $vdd_rail 1]
    pin VSS metal1 0 [lindex $vss_rail 0] $width [lindex $vss_rail 1] bidirectional ground
    pin VDD metal1 0 [lindex $vdd_rail 0] $width [lindex $vdd_rail 1] bidirectional power
}

proc template::vddh_pin {} {
    variable width
    variable vddh_pin
    lassign $vddh_pin y0 y1
    rect metal3 0 $y0 $width $y1
    pin VDDH metal3 0 $y0 $width $y1 bidirectional power
}

# ties

proc template::tie_contacts {contact y0 y1 x0 x1} {
    variable tie_contact_pitch
    variable tie_contact_offset
    set size 0.16
    set x [expr {$tie_contact_offset + ceil(($x0 + 0.07 - $tie_contact_offset) / $tie_contact_pitch - 1e-9) * $tie_contact_pitch}]
    set placed 0
    while {$x + $size + 0.07 <= $x1 + 1e-9} {
        rect $contact $x [expr {($y0 + $y1 - $size) / 2}] [expr {$x + $size}] [expr {($y0 + $y1 + $size) / 2}]
        set x [expr {$x + $tie_contact_pitch}]
        incr placed
    }
    if {$placed == 0} {
        fail "no tie contact fits between $x0 and $x1"
    }
}

proc template::substrate_tie {} {
    variable width
    variable substrate_tie
    variable tie_psd
    variable psd_overhang
    lassign $substrate_tie y0 y1
    rect psd 0 $y0 $width $y1
    tie_contacts psc $y0 $y1 0 $width
    psd [expr {-$psd_overhang}] [lindex $tie_psd 0] [expr {$width + $psd_overhang}] [lindex $tie_psd 1]
}

# the top strip keeps the NWell at the VDD rail whole along a row, as kit cells do
proc template::top_well {} {
    variable width
    variable top_well
    variable lv_well_overhang
    variable top_drawn
    rect nwell [expr {-$lv_well_overhang}] [lindex $top_well 0] [expr {$width + $lv_well_overhang}] [lindex $top_well 1]
    set top_drawn 1
}

proc template::well_tie {} {
    variable width
    variable well_tie
    variable top_drawn
    lassign $well_tie y0 y1
    if {!$top_drawn} {
        fail "the well tie needs the top NWell strip under it"
    }
    rect nsd 0 $y0 $width $y1
    tie_contacts nsc $y0 $y1 0 $width
}

# pSD that Magic would not draw by itself, in mask hints
proc template::psd {x0 y0 x1 y1} {
    variable psd_hints
    if {$x1 <= $x0 || $y1 <= $y0} {
        fail "empty pSD rectangle $x0 $y0 $x1 $y1"
    }
    lappend psd_hints $x0 $y0 $x1 $y1
    units microns
    property MASKHINTS_PSD $psd_hints
}

# pSD over the island's PMOS, 0.40 round every gate and down into the tie strip's
proc template::island_psd {x0 x1} {
    variable hv_pmos_active
    variable substrate_tie
    psd $x0 [lindex $substrate_tie 1] $x1 [expr {[lindex $hv_pmos_active 1] + 0.40}]
}

# pSD over the lv PMOS as kit cells draw it, over the side edge where it meets one
proc template::lv_psd {x0 x1} {
    variable lv_psd
    variable psd_overhang
    set left [expr {$x0 == 0 ? -$psd_overhang : $x0}]
    psd $left [lindex $lv_psd 0] $x1 [lindex $lv_psd 1]
}

# wells

proc template::lv_well {x0 x1} {
    variable width
    variable lv_well
    variable lv_well_overhang
    variable lv_wells
    variable islands
    variable island_from_lv_well
    if {$x0 < 0 || $x1 > $width || $x1 <= $x0} {
        fail "lv NWell $x0 to $x1 lies outside the cell"
    }
    set left [expr {$x0 == 0 ? -$lv_well_overhang : $x0}]
    set right [expr {abs($x1 - $width) < 1e-9 ? $width + $lv_well_overhang : $x1}]
    foreach island $islands {
        lassign $island a b
        if {$left < $b + $island_from_lv_well - 1e-9 && $right > $a - $island_from_lv_well + 1e-9} {
            fail "lv NWell $left to $right is closer than $island_from_lv_well to the hv island $a to $b"
        }
    }
    rect nwell $left [lindex $lv_well 0] $right [lindex $lv_well 1]
    lappend lv_wells [list $left $right]
}

proc template::island {x0 x1} {
    variable width
    variable island
    variable island_from_side
    variable island_from_lv_well
    variable lv_wells
    variable islands
    variable top_well
    if {$x0 < $island_from_side - 1e-9 || $x1 > $width - $island_from_side + 1e-9 || $x1 <= $x0} {
        fail "hv island $x0 to $x1 must lie $island_from_side from each side edge of a $width wide cell"
    }
    foreach well $lv_wells {
        lassign $well left right
        if {$x0 < $right + $island_from_lv_well - 1e-9 && $x1 > $left - $island_from_lv_well + 1e-9} {
            fail "hv island $x0 to $x1 is closer than $island_from_lv_well to the lv NWell $left to $right"
        }
    }
    if {[lindex $island 1] + $island_from_lv_well > [lindex $top_well 0] + 1e-9} {
        fail "hv island top [lindex $island 1] is closer than $island_from_lv_well to the top NWell strip"
    }
    rect nwell $x0 [lindex $island 0] $x1 [lindex $island 1]
    lappend islands [list $x0 $x1]
}

# thick oxide
# Magic grows ThickGateOx from the thick-oxide diffusion on GDS output, so its
# limits are held here through the diffusion that each device script draws.

proc template::hv_active {kind x0 y0 x1 y1} {
    variable width
    variable hv_pmos_active
    variable hv_nmos_band
    variable hv_nmos_from_side
    variable islands
    variable thick_oxide_grow
    variable thick_oxide_width
    variable thick_oxide_limits
    variable thick_oxide_from_side
    switch -- $kind {
        pmos {
            lassign $hv_pmos_active low high
            set inside 0
            foreach island $islands {
                lassign $island a b
                if {$x0 >= $a - 1e-9 && $x1 <= $b + 1e-9} {
                    set inside 1
                }
            }
            if {!$inside} {
                fail "hv PMOS active $x0 to $x1 is not inside an hv island"
            }
        }
        nmos {
            lassign $hv_nmos_band low high
            if {$x0 < $hv_nmos_from_side - 1e-9 || $x1 > $width - $hv_nmos_from_side + 1e-9} {
                fail "hv NMOS active $x0 to $x1 is closer than $hv_nmos_from_side to a side edge"
            }
        }
        default {
            fail "hv active kind is pmos or nmos, not '$kind'"
        }
    }
    if {$y0 < $low - 1e-9 || $y1 > $high + 1e-9} {
        fail "hv $kind active $y0 to $y1 leaves $low to $high"
    }
    # Magic widens a narrower oxide about its centre to TGO.f
    lassign $thick_oxide_limits bottom top
    set half [expr {$thick_oxide_width / 2}]
    set oxide_bottom [expr {min($y0 - $thick_oxide_grow, ($y0 + $y1) / 2 - $half)}]
    set oxide_top [expr {max($y1 + $thick_oxide_grow, ($y0 + $y1) / 2 + $half)}]
    set oxide_left [expr {min($x0 - $thick_oxide_grow, ($x0 + $x1) / 2 - $half)}]
    set oxide_right [expr {max($x1 + $thick_oxide_grow, ($x0 + $x1) / 2 + $half)}]
    if {$oxide_bottom < $bottom - 1e-9 || $oxide_top > $top + 1e-9 || $oxide_left < $thick_oxide_from_side - 1e-9
        || $oxide_right > $width - $thick_oxide_from_side + 1e-9} {
        fail "ThickGateOx around $x0 $y0 $x1 $y1 would leave $bottom to $top or come within $thick_oxide_from_side of a side"
    }
    return [list $kind $x0 $y0 $x1 $y1]
}

# The band lies level with every lv NWell, so only x counts for NW.d1 in DigiBnd.
proc template::hv_nmos_clear {x0 x1} {
    variable lv_wells
    variable hv_nmos_from_lv_well
    foreach well $lv_wells {
        lassign $well left right
        if {$x0 < $right + $hv_nmos_from_lv_well - 1e-9 && $x1 > $left - $hv_nmos_from_lv_well + 1e-9} {
            fail "hv NMOS active $x0 to $x1 is closer than $hv_nmos_from_lv_well to the lv NWell $left to $right"
        }
    }
}

# finish

proc template::finish {} {
    variable islands
    variable lv_wells
    if {![llength $lv_wells] && ![llength $islands]} {
        fail "no well was drawn"
    }
    select top cell
}
