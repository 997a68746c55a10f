namespace eval upshift {
    # rows, y in um
    variable pmos_bottom 0.74
    variable low_row 0.52
    variable high_row {1.42 1.58}
    variable output_bar {1.42 1.72}
    variable input_y 1.79
    variable lower_strap {1.83 2.01}
    variable band_contacts {2.15 2.97}
    variable ground_y 2.295
    variable drain_y 2.825
    variable top_track {3.17 3.33}
    variable top_input_y 3.25
    variable upper_contact 3.30
    variable upper_strap_top 3.45
    variable vddh_via_y 0.975

    # spacings, x in um
    variable pmos_in_island 0.31
    variable tie_in_island 0.24
    variable tie_width 0.30
    variable active_space 0.21
    variable metal_space 0.18
    variable metal2_space 0.21
    variable poly_space 0.18
    variable lv_clear 0.31

    # half widths of a contact stripe, a poly contact pad and a via laid along a track
    variable stripe 0.13
    variable pad 0.15
    variable via 0.145
}

# w, l and ng of one device in sizes, as ng, finger width and l
proc upshift::device {sizes name widest} {
    if {![dict exists $sizes $name]} {
        template::fail "the hv stage has no size for $name"
    }
    set device [dict merge {ng 1} [dict get $sizes $name]]
    foreach key {w l} {
        if {![dict exists $device $key]} {
            template::fail "$name has no $key"
        }
    }
    set ng [dict get $device ng]
    if {![string is integer -strict $ng] || $ng < 1} {
        template::fail "$name has ng '$ng', not a whole number of fingers"
    }
    set finger [expr {round([dict get $device w] / $ng * 200) / 200.0}]
    if {$finger > $widest + 1e-9} {
        template::fail "a finger of $name is $finger wide, wider than $widest"
    }
    return [list $ng $finger [dict get $device l]]
}

# ng gates of length between contacts alternating from first to second,
# each gate tagged with the drain net of its device
proc upshift::alternate {first second ng length} {
    set drain [expr {$first eq "VSS" || $first eq "VDDH" ? $second : $first}]
    set entries [list [list sd $first]]
    for {set finger 0} {$finger < $ng} {incr finger} {
        lappend entries [list gate $length $drain] [list sd [expr {$finger % 2 ? $first : $second}]]
    }
    return $entries
}

# MN3 first, then MN1 and MN2, each sharing the previous VSS contact where the widths allow
proc upshift::band_rows {output pull_down} {
    lassign $output ng width length
    set entries [alternate VSS Q $ng $length]
    set rows {}
    lassign $pull_down ng finger length
    foreach drain {n1 n2} {
        if {[lindex $entries end 1] eq "VSS" && abs($finger - $width) < 1e-9} {
            lappend entries {*}[lrange [alternate VSS $drain $ng $length] 1 end]
            continue
        }
        lappend rows [list $width $entries]
        if {$ng % 2} {
            set entries [alternate $drain VSS $ng $length]
        } else {
            set entries [alternate VSS $drain $ng $length]
        }
        set width $finger
    }
    lappend rows [list $width $entries]
    return $rows
}

proc upshift::gate_span {gates tag} {
    set left {}
    set right {}
    foreach gate $gates {
        lassign $gate centre length owner
        if {$owner eq $tag} {
            lappend left [expr {$centre - $length / 2}]
            lappend right [expr {$centre + $length / 2}]
        }
    }
    return [list [tcl::mathfunc::min {*}$left] [tcl::mathfunc::max {*}$right]]
}

proc upshift::snap_up {value} {
    return [expr {ceil($value * 200 - 1e-6) / 200.0}]
}

# every position of the stage, drawing nothing
proc upshift::place {x0 sizes} {
    variable pmos_in_island
    variable tie_in_island
    variable tie_width
    variable active_space
    variable metal_space
    variable metal2_space
    variable poly_space
    variable lv_clear
    variable input_y
    variable top_input_y
    variable stripe
    variable pad
    variable via
    lassign $template::hv_nmos_band band_bottom band_top
    set pmos_top [lindex $template::hv_pmos_active 1]
    set widest_nmos [expr {$band_top - $band_bottom}]
    set widest_pmos [expr {$pmos_top - $upshift::pmos_bottom}]

    lassign [device $sizes pull_down $widest_nmos] pull_ng pull_finger pull_length
    lassign [device $sizes latch $widest_pmos] latch_ng latch_finger latch_length
    lassign [device $sizes output_pmos $widest_pmos] out_p_ng out_p_finger out_p_length
    lassign [device $sizes output_nmos $widest_nmos] out_n_ng out_n_finger out_n_length
    if {$latch_ng != 1} {
        template::fail "the latch PMOS are drawn with one finger each, not $latch_ng"
    }
    set plan [dict create sizes [dict create pull_down [list $pull_ng $pull_finger $pull_length] \
        latch [list 1 $latch_finger $latch_length] output_pmos [list $out_p_ng $out_p_finger $out_p_length] \
        output_nmos [list $out_n_ng $out_n_finger $out_n_length]]]

    # island with the output PMOS, latch and tie
    set island_left [expr {$x0 + $template::island_from_lv_well}]
    set first [expr {$island_left + $pmos_in_island}]
    set output_entries [alternate Q VDDH $out_p_ng $out_p_length]
    lassign [devices::place hvp $first $output_entries] output output_right
    set latch_left [expr {$output_right + $active_space}]
    set latch_entries [list {sd n1} [list gate $latch_length] {sd VDDH} [list gate $latch_length] {sd n2}]
    lassign [devices::place hvp $latch_left $latch_entries] latch latch_right
    set tie_left [expr {$latch_right + $active_space}]
    set tie_right [expr {$tie_left + $tie_width}]
    set island_right [expr {$tie_right + $tie_in_island}]
    dict set plan island [list $island_left $island_right]
    dict set plan output [list $first $output_entries $output]
    dict set plan latch [list $latch_left $latch_entries $latch]
    dict set plan tie [list $tie_left $tie_right]

    set q0 [dict get $output 0]
    set output_q {}
    set output_vddh {}
    set output_gates {}
    dict for {index x} $output {
        switch -- [lindex $output_entries $index 1] {
            Q {lappend output_q $x}
            VDDH {lappend output_vddh $x}
            default {lappend output_gates $x}
        }
    }
    set riser [list [expr {[lindex $output_gates 0] - $out_p_length / 2}] [expr {[lindex $output_gates 0] + $out_p_length / 2}]]
    lassign [lmap index {0 1 2 3 4} {dict get $latch $index}] latch_n1 latch_n2_gate latch_vddh latch_n1_gate latch_n2
    dict set plan vddh [concat $output_vddh [list $latch_vddh [expr {($tie_left + $tie_right) / 2}]]]

    # band with MN3 under the first output drain, then MN1 and MN2
    set rows {}
    set contacts {}
    set gates {}
    set strap_right {}
    set right {}
    foreach row [band_rows [list $out_n_ng $out_n_finger $out_n_length] [list $pull_ng $pull_finger $pull_length]] {
        lassign $row width entries
        lassign [devices::place hvn 0 $entries] centres length
        if {$right eq ""} {
            set left [expr {$q0 - [dict get $centres 2]}]
        } else {
            set left [expr {$right + $active_space}]
            # keep the MN1 strap clear of the MN3 strap
            dict for {index x} $centres {
                lassign [lindex $entries $index] what value owner
                if {$what eq "gate" && $owner eq "n1"} {
                    set left [expr {max($left, $strap_right + $poly_space - $x + $value / 2)}]
                    break
                }
            }

            # an MN1 row of its own puts a drain over the MP1 drain where it can
            set aligned {}
            dict for {index x} $centres {
                if {[lindex $entries $index] eq {sd n1} && $latch_n1 - $x >= $left - 1e-9} {
                    set aligned [expr {$latch_n1 - $x}]
                }
            }
            if {$aligned ne ""} {
                set left $aligned
            }
        }
        dict for {index x} $centres {
            lassign [lindex $entries $index] what value owner
            if {$what eq "sd"} {
                lappend contacts [list [expr {$left + $x}] $value]
            } else {
                lappend gates [list [expr {$left + $x}] $value $owner]
            }
        }
        if {$right eq ""} {
            lassign [gate_span $gates Q] strap_left strap_right
            set strap_left [expr {min($strap_left, [lindex $riser 0])}]
            set strap_right [expr {max($strap_right, [lindex $riser 1])}]
        }
        set right [expr {$left + $length}]
        lappend rows [list $left $width $entries]
    }
    dict set plan rows $rows
    dict set plan riser $riser
    dict set plan output_strap [list $strap_left $strap_right]
    lassign [gate_span $gates n1] s_left s_right
    lassign [gate_span $gates n2] sb_left sb_right
    dict set plan input_strap [list $s_left $s_right]
    dict set plan top_strap [list $sb_left $sb_right]
    foreach gate $gates {
        lassign $gate centre length owner
        if {$owner eq "n1"} {
            if {$centre - $length / 2 < $strap_right + $poly_space - 1e-9} {
                template::fail "the MN1 gates come within $poly_space of the MN3 strap"
            }
        }
    }
    set band_right $right

    # output bar, from the VSS drop to the last output PMOS drain
    lassign [lindex $contacts 0] vss_left
    set bar_left [expr {$vss_left + $stripe + $metal_space}]
    set bar_right [expr {[tcl::mathfunc::max {*}$output_q] + $stripe}]
    dict set plan bar [list $bar_left $bar_right]
    dict set plan output_q $output_q

    # MN1 drain nearest the latch drain, down and along to it
    set n1_drop ""
    foreach contact $contacts {
        lassign $contact x net
        if {$net ne "n1" || min($x, $latch_n1) - $stripe < $bar_right + $metal_space - 1e-9} {
            continue
        }
        if {$n1_drop eq "" || abs($x - $latch_n1) < abs($n1_drop - $latch_n1)} {
            set n1_drop $x
        }
    }
    if {$n1_drop eq ""} {
        template::fail "no MN1 drain can come down clear of the output bar"
    }
    set jog_right [expr {max($n1_drop, $latch_n1) + $stripe}]
    dict set plan n1 [list $latch_n1 $n1_drop]

    # s contact under the MN1 strap, then the MP1 gate contact on the high row
    set s_x [snap_up [expr {max($jog_right + $metal_space + $via, $strap_right + $poly_space + $pad, $s_left)}]]
    if {$s_x > $s_right + 1e-9} {
        template::fail "no room for the s contact under the MN1 gates"
    }
    set gate_x [snap_up [expr {max($s_x + 2 * $pad + $poly_space, $latch_n2_gate - $latch_length / 2 + $pad)}]]
    if {$gate_x > $latch_n2_gate + $latch_length / 2 - $pad + 1e-9} {
        template::fail "no room for the MP1 gate contact beside the s contact"
    }
    dict set plan s_x $s_x
    dict set plan gate_x $gate_x

    # MN2 drains right of the s contact, down on to the high row
    set n2_drops {}
    set n2_rest {}
    foreach contact $contacts {
        lassign $contact x net
        if {$net ne "n2"} {
            continue
        }
        if {$x - $stripe >= $s_x + $via + $metal_space - 1e-9} {
            lappend n2_drops $x
        } else {
            lappend n2_rest $x
        }
    }
    if {![llength $n2_drops]} {
        template::fail "no MN2 drain lies over the high row"
    }
    set high_right [expr {max($latch_n2, [tcl::mathfunc::max {*}$n2_drops]) + $stripe}]
    dict set plan high [list [expr {$gate_x - $stripe}] $high_right]
    dict set plan n2 $n2_drops

    # VSS down at the first band contact and at any band contact clear of the island
    set vss {}
    set vss_drops [list $vss_left]
    set clear_right [expr {max(($tie_left + $tie_right) / 2 + $pad, $high_right) + $metal_space + $stripe}]
    foreach contact $contacts {
        lassign $contact x net
        if {$net eq "VSS"} {
            lappend vss $x
            if {$x >= $clear_right - 1e-9} {
                lappend vss_drops $x
            }
        }
    }
    dict set plan vss $vss
    dict set plan vss_drops $vss_drops

    # drain track for the MN1 drains, MN2 drains not over the high row and extra MN3 drains
    set segments {}
    set q_band {}
    set n1_band {}
    foreach contact $contacts {
        lassign $contact x net
        switch -- $net {
            Q {lappend q_band $x}
            n1 {lappend n1_band $x}
        }
    }
    if {[llength $n2_rest]} {
        set nearest [lindex [lsort -real $n2_drops] 0]
        lappend n2_rest $nearest
    }
    foreach group [list $q_band $n1_band $n2_rest] {
        if {[llength $group] > 1} {
            lappend segments [lsort -real $group]
        }
    }
    set previous ""
    foreach segment [lsort -real -index 0 $segments] {
        if {$previous ne "" && [lindex $segment 0] - [lindex $previous end] < 2 * $via + $metal2_space - 1e-9} {
            template::fail "two nets on the drain track come within $metal2_space"
        }
        set previous $segment
    }
    dict set plan drain_segments $segments

    # sb via by the lv section, top track to a contact on the MN2 strap
    set sb_gate {}
    foreach gate $gates {
        if {[lindex $gate 2] eq "n2"} {
            set sb_gate [lindex $gate 0]
            break
        }
    }
    dict set plan sb_x [expr {$x0 + $lv_clear + $via}]
    dict set plan sb_gate $sb_gate

    # width
    set sites [expr {int(ceil(max($island_right + $template::island_from_side, $band_right + $template::hv_nmos_from_side) \
        / $template::site - 1e-6))}]
    dict set plan width [expr {round($sites * $template::site * 1000) / 1000.0}]
    dict set plan s $input_y
    dict set plan sb $top_input_y
    return $plan
}

proc upshift::via_along {x y} {
    variable via
    template::rect via1 [expr {$x - $via}] [expr {$y - 0.105}] [expr {$x + $via}] [expr {$y + 0.105}]
}

# Metal2 0.20 wide from x0 to x1, past each end by a via's half width
proc upshift::track {x0 x1 y} {
    variable via
    template::rect metal2 [expr {$x0 - $via}] [expr {$y - 0.10}] [expr {$x1 + $via}] [expr {$y + 0.10}]
}

# The hv stage of an up-shifter, right of an lv section whose NWell ends at x0.
# s and sb arrive on Metal2 stubs that reach left to x0, and nothing else of the
# stage but the VDDH pin lies left of x0 + 0.31.
proc upshift::stage {x0 sizes {pin Q}} {
    variable pmos_bottom
    variable low_row
    variable high_row
    variable output_bar
    variable input_y
    variable lower_strap
    variable band_contacts
    variable ground_y
    variable drain_y
    variable top_track
    variable top_input_y
    variable upper_contact
    variable upper_strap_top
    variable vddh_via_y
    variable stripe
    variable pad
    variable via
    set plan [place $x0 $sizes]
    if {[dict get $plan width] > $template::width + 1e-9} {
        template::fail "the hv stage needs a cell [dict get $plan width] wide, not $template::width"
    }
    set band_bottom [lindex $template::hv_nmos_band 0]
    set island_top [lindex $template::hv_pmos_active 1]
    lassign $band_contacts contact_bottom contact_top
    lassign $high_row high_bottom high_top
    lassign $output_bar bar_bottom bar_top
    lassign $lower_strap strap_bottom strap_top

    # island and its rows
    lassign [dict get $plan island] island_left island_right
    template::island $island_left $island_right
    lassign [dict get $plan output] output_left output_entries output
    lassign [dict get $plan latch] latch_left latch_entries latch
    lassign [lrange [dict get $plan sizes output_pmos] 1 2] output_finger output_length
    lassign [lrange [dict get $plan sizes latch] 1 2] latch_finger latch_length
    devices::row hvp $output_left $pmos_bottom $output_finger $output_entries
    devices::row hvp $latch_left $pmos_bottom $latch_finger $latch_entries
    set contact_low [expr {$pmos_bottom + 0.07}]

    # island tie
    lassign [dict get $plan tie] tie_left tie_right
    template::hv_active pmos $tie_left $pmos_bottom $tie_right $island_top
    template::rect hvnsd $tie_left $pmos_bottom $tie_right $island_top
    template::rect hvnsc [expr {$tie_left + 0.07}] $contact_low [expr {$tie_right - 0.07}] [expr {$island_top - 0.07}]
    template::rect metal1 [expr {$tie_left + 0.02}] $contact_low [expr {$tie_right - 0.02}] [expr {$island_top - 0.07}]
    set gate_right [expr {[dict get $latch 3] + $latch_length / 2}]
    template::island_psd [expr {$output_left - 0.18}] [expr {$gate_right + 0.40}]

    # band
    foreach row [dict get $plan rows] {
        lassign $row left width entries
        set top [expr {$band_bottom + $width}]
        template::hv_nmos_clear $left [lindex [devices::place hvn $left $entries] 1]
        set centres [devices::row hvn $left $band_bottom $width $entries \
            [list $contact_bottom [expr {min($contact_top, $top - 0.07)}]]]
        dict for {index x} $centres {
            if {[lindex $entries $index 0] eq "sd"} {
                devices::stripe $x $contact_bottom $contact_top
            }
        }
    }

    # n1 gates on the low row, riser up to the MN3 strap
    set output_gates {}
    dict for {index x} $output {
        if {[lindex $output_entries $index 0] eq "gate"} {
            lappend output_gates $x
            devices::poly_contact $x $low_row x
        }
    }
    set mp2_gate [dict get $latch 3]
    devices::poly_contact $mp2_gate $low_row x
    template::rect metal1 [expr {[lindex $output_gates 0] - $stripe}] [expr {$low_row - 0.08}] \
        [expr {$mp2_gate + $stripe}] [expr {$low_row + 0.08}]
    lassign [dict get $plan riser] riser_left riser_right
    template::rect poly $riser_left [expr {$pmos_bottom + $output_finger}] $riser_right $strap_top
    lassign [dict get $plan output_strap] left right
    template::rect poly $left $strap_bottom $right $strap_top

    # n1 drains, one down and along to MP1, the others on the drain track
    lassign [dict get $plan n1] latch_n1 n1_drop
    devices::stripe $latch_n1 [expr {$low_row - 0.08}] $high_top
    devices::stripe $n1_drop $high_bottom $contact_bottom
    template::rect metal1 [expr {min($latch_n1, $n1_drop) - $stripe}] $high_bottom \
        [expr {max($latch_n1, $n1_drop) + $stripe}] $high_top

    # n2 high row from the MP1 gate contact to MP2, MN2 drains down on to it
    set gate_x [dict get $plan gate_x]
    devices::poly_contact $gate_x [expr {($high_bottom + $high_top) / 2}] x
    template::rect poly [expr {$gate_x - $pad}] [expr {$pmos_bottom + $latch_finger}] [expr {$gate_x + $pad}] \
        [expr {($high_bottom + $high_top) / 2}]
    lassign [dict get $plan high] left right
    template::rect metal1 $left $high_bottom $right $high_top
    devices::stripe [dict get $latch 4] $contact_low $high_top
    foreach x [dict get $plan n2] {
        devices::stripe $x $high_bottom $contact_bottom
    }

    # s stub down to a contact under the MN1 strap
    set s_x [dict get $plan s_x]
    lassign [dict get $plan input_strap] left right
    template::rect poly $left $strap_bottom $right $strap_top
    devices::poly_contact $s_x $input_y x
    upshift::via_along $s_x $input_y
    template::rect metal1 [expr {$s_x - $via}] [expr {$input_y - 0.17}] [expr {$s_x + $via}] [expr {$input_y + 0.155}]
    upshift::track [expr {$x0 + $via}] $s_x $input_y

    # sb stub, top track and contact on the MN2 strap
    set sb_x [dict get $plan sb_x]
    set sb_gate [dict get $plan sb_gate]
    lassign [dict get $plan top_strap] left right
    set row_top [expr {$band_bottom + [lindex [dict get $plan sizes pull_down] 1]}]
    template::rect poly $left [expr {$row_top + 0.07}] $right $upper_strap_top
    devices::poly_contact $sb_gate $upper_contact x
    template::rect metal1 [expr {$sb_x - $via}] [lindex $top_track 0] [expr {$sb_gate + $stripe}] [lindex $top_track 1]
    upshift::via_along $sb_x $top_input_y
    upshift::track [expr {$x0 + $via}] $sb_x $top_input_y

    # output stripe from the first output PMOS drain to MN3, bar over the others
    set output_q [dict get $plan output_q]
    devices::stripe [lindex $output_q 0] $contact_low $contact_bottom
    foreach x [lrange $output_q 1 end] {
        devices::stripe $x $contact_low $bar_top
    }
    lassign [dict get $plan bar] bar_left bar_right
    template::rect metal1 $bar_left $bar_bottom $bar_right $bar_top

    # drain track
    foreach segment [dict get $plan drain_segments] {
        foreach x $segment {
            upshift::via_along $x $drain_y
        }
        upshift::track [lindex $segment 0] [lindex $segment end] $drain_y
    }

    # ground track over every band source, down to the rail
    set vss [dict get $plan vss]
    foreach x $vss {
        upshift::via_along $x $ground_y
    }
    upshift::track [lindex $vss 0] [lindex $vss end] $ground_y
    foreach x [dict get $plan vss_drops] {
        devices::stripe $x 0 $contact_bottom
    }

    # VDDH from each source and the island tie up to the Metal3 pin
    lassign $template::vddh_pin pin_bottom pin_top
    foreach x [dict get $plan vddh] {
        template::rect metal1 [expr {$x - 0.15}] $contact_low [expr {$x + 0.15}] [expr {$vddh_via_y + 0.165}]
        devices::via1 $x $vddh_via_y
        devices::via2 $x [expr {($pin_bottom + $pin_top) / 2}]
        template::rect metal2 [expr {$x - 0.145}] [expr {$vddh_via_y - 0.145}] [expr {$x + 0.145}] $pin_top
    }
    template::vddh_pin

    template::pin $pin metal1 $bar_left $bar_bottom $bar_right $bar_top output signal
    return [dict filter $plan key width s sb]
}
