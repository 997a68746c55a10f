source block/setup.tcl
read_stage 4_route

# database and netlist
# These are written before extraction, which reorders every wire and drops the
# router's minimum-area patches from the database in memory.
write_db $build/$design.odb
write_def $build/$design.def

set fill {}
foreach inst [[ord::get_db_block] getInsts] {
    if {[[$inst getMaster] getType] eq "CORE_SPACER"} {
        lappend fill [[$inst getMaster] getName]
    }
}
write_verilog -remove_cells [lsort -unique $fill] $build/$design.v

# parasitics
define_process_corner -ext_model_index 0 typ
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
write_spef $build/$design.spef
