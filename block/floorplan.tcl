source block/setup.tcl

read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef
foreach lef [lsort [glob lef/*.lef]] {
    read_lef $lef
}
read_libraries

read_verilog block/$design.v
link_design $design

# rows
# The core origin sits on the 0.48 site grid and on a whole row height, which is
# nine 0.42 Metal3 tracks, so every row's VDDH track is a Metal3 track.
set core_x 10.08
set core_y 11.34
set core_width 72.00
set rows 18
set row_height 3.78
set core_height [expr {$rows * $row_height}]
set die_width [expr {$core_width + 2 * $core_x}]
set die_height [expr {$core_height + 2 * $core_y}]
initialize_floorplan -site CoreSite \
    -die_area [list 0 0 $die_width $die_height] \
    -core_area [list $core_x $core_y [expr {$core_x + $core_width}] [expr {$core_y + $core_height}]]

# tracks
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0

# pins
# Pins take Metal3 tracks between the VDDH stripes, which extend out to the ring.
proc vddh_track {y} {
    global core_y row_height
    set offset [expr {fmod($y - $core_y + 1e-6, 2 * $row_height)}]
    expr {abs($offset - 1.26) < 0.01 || abs($offset - ($row_height + 2.52)) < 0.01}
}

proc pin_tracks {count} {
    global core_y core_height
    set tracks {}
    for {set y [expr {$core_y + 0.42}]} {$y < $core_y + $core_height - 0.4} {set y [expr {$y + 0.42}]} {
        if {![vddh_track $y]} {
            lappend tracks [expr {round($y * 100) / 100.0}]
        }
    }
    set step [expr {double([llength $tracks]) / $count}]
    set chosen {}
    for {set index 0} {$index < $count} {incr index} {
        lappend chosen [lindex $tracks [expr {int(($index + 0.5) * $step)}]]
    }
    return $chosen
}

proc place_edge {pins x} {
    foreach pin $pins y [pin_tracks [llength $pins]] {
        place_pin -pin_name $pin -layer Metal3 -location [list $x $y] -pin_size {0.80 0.20} -force_to_die_boundary
    }
}

set inputs {}
set outputs {}
for {set bit 0} {$bit < 8} {incr bit} {
    lappend inputs "d\[$bit\]"
    lappend outputs "en_h\[$bit\]"
}
lappend inputs clk rst_n wr_en strobe
lappend outputs rst_h valid_h
for {set bit 8} {$bit < 16} {incr bit} {
    lappend inputs "d\[$bit\]"
    lappend outputs "en_h\[$bit\]"
}
place_edge $inputs 0.4
place_edge $outputs [expr {$die_width - 0.4}]

write_stage 1_floorplan
