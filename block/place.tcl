source block/setup.tcl
read_stage 2_power

global_placement -density 0.70
detailed_placement
optimize_mirroring

# fill
# Decap cells are left out because the platform notes that they can break M1.b.
filler_placement {sg13g2_fill_2 sg13g2_fill_1}
check_placement -verbose

report_design_area
write_stage 3_place
