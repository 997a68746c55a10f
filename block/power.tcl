source block/setup.tcl
read_stage 1_floorplan

# supplies
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
add_global_connection -net VDDH -pin_pattern {^VDDH$} -power
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS -secondary_power VDDH

define_pdn_grid -name core -voltage_domains CORE -pins {Metal5}

# ring
add_pdn_ring -grid core -layers {Metal5 Metal4} -widths 1.8 -spacings 0.6 -core_offsets 1.0

# rails
add_pdn_stripe -grid core -layer Metal1 -width 0.44 -followpins -nets {VDD VSS} -extend_to_core_ring

# vddh tracks
# Rows alternate R0 and MX, so the VDDH pins lie 5.04 and 2.52 apart and take
# two stripe sets at twice the row height. pdngen puts a stripe's centre line at
# its offset from the core origin.
add_pdn_stripe -grid core -layer Metal3 -width 0.20 -pitch 7.56 -offset 1.26 -nets VDDH -extend_to_core_ring
add_pdn_stripe -grid core -layer Metal3 -width 0.20 -pitch 7.56 -offset 6.30 -nets VDDH -extend_to_core_ring

# straps
add_pdn_stripe -grid core -layer Metal4 -width 1.00 -spacing 1.00 -pitch 24.00 -offset 6.00 -nets {VDD VSS} -extend_to_core_ring
add_pdn_stripe -grid core -layer Metal4 -width 1.00 -pitch 24.00 -offset 18.00 -nets VDDH -extend_to_core_ring

add_pdn_connect -grid core -layers {Metal1 Metal4}
add_pdn_connect -grid core -layers {Metal3 Metal4}
add_pdn_connect -grid core -layers {Metal4 Metal5}

pdngen

# vddh tracks in the margin
# The stripes end at the ring, so the rest of each VDDH track out to the die
# edge is blocked on Metal3 to keep signal routing off it there too.
set block [ord::get_db_block]
set metal3 [[ord::get_db_tech] findLayer Metal3]
set die [$block getDieArea]
set core [$block getCoreArea]
foreach row [$block getRows] {
    set y [lindex [$row getOrigin] 1]
    if {[$row getOrient] eq "R0"} {
        set track [expr {$y + 1260}]
    } else {
        set track [expr {$y + 2520}]
    }
    foreach {left right} [list [$die xMin] [$core xMin] [$core xMax] [$die xMax]] {
        odb::dbObstruction_create $block $metal3 $left [expr {$track - 100}] $right [expr {$track + 100}]
    }
}

write_stage 2_power
