set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set build build/block
set design shadow_register

# the kit's own Liberty, which block/sta.tcl times with too; the platform's
# copy is an older release
set kit_liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set own_liberty lib/ivlsreg_typ_1p20V_3p30V_25C.lib

proc read_libraries {} {
    global kit_liberty own_liberty
    read_liberty $kit_liberty
    read_liberty $own_liberty
}

proc read_stage {name} {
    global build
    read_libraries
    read_db $build/$name.odb
}

proc write_stage {name} {
    global build
    write_db $build/$name.odb
}
