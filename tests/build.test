package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
set env(PDK) ihp-sg13g2
set magicrc $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# a project tree under /tmp with layout/, less any file named in leave_out
proc tree {{leave_out {}}} {
    global root
    close [file tempfile folder /tmp/ivlsreg_build]
    file delete $folder
    file mkdir $folder/layout $folder/cells
    foreach file [glob $root/layout/*] {
        if {[file tail $file] ni $leave_out} {
            file copy $file $folder/layout
        }
    }
    return $folder
}

proc add_cell {folder name {script ""}} {
    global root
    if {$script eq ""} {
        file copy $root/cells/$name $folder/cells
    } else {
        file mkdir $folder/cells/$name
        file copy $script $folder/cells/$name/$name.tcl
    }
}

# runs the driver in folder, with CELL unset when cell is empty, and
# returns its exit status, its layout line on stderr and the files in build
proc layout {folder cell} {
    global magicrc
    if {$cell eq ""} {
        set settings {-u CELL BUILD=build}
    } else {
        set settings [list CELL=$cell BUILD=build]
    }
    set here [pwd]
    cd $folder
    set status [catch {
        exec env {*}$settings magic -dnull -noconsole -rcfile $magicrc layout/build.tcl \
            </dev/null >magic.out 2>magic.err
    }]
    cd $here
    set channel [open $folder/magic.err]
    set line [lsearch -inline -glob [split [read $channel] \n] "layout: *"]
    close $channel
    set views [lsort [glob -nocomplain -tails -directory $folder/build */*]]
    return [list $status $line $views]
}

test build-cell-unset {no CELL stops the driver} -setup {
    set folder [tree]
    add_cell $folder ivls_lh_1
} -body {
    layout $folder ""
} -cleanup {
    file delete -force $folder
} -match glob -result {1 {layout: CELL is not set} {}}

test build-no-template {a cell whose template is missing fails and writes nothing} -setup {
    set folder [tree template.tcl]
    add_cell $folder ivls_lh_1
} -body {
    layout $folder ivls_lh_1
} -cleanup {
    file delete -force $folder
} -match glob -result {1 {layout: ivls_lh_1: *layout/template.tcl*} {}}

test build-bad-sites {a cell with sites x fails and writes nothing} -setup {
    set folder [tree]
    add_cell $folder bad_sites $root/tests/cases/bad_sites.tcl
} -body {
    layout $folder bad_sites
} -cleanup {
    file delete -force $folder
} -match glob -result {1 {layout: bad_sites: template: bad_sites: width must be a whole number of sites, not 'x'} {}}

test build-ivls-lh-1 {the real cell writes mag, gds and lef} -setup {
    set folder [tree]
    add_cell $folder ivls_lh_1
} -body {
    set result [layout $folder ivls_lh_1]
    set sizes {}
    foreach view [lindex $result 2] {
        lappend sizes [expr {[file size $folder/build/$view] > 0}]
    }
    set channel [open $folder/build/lef/ivls_lh_1.lef]
    set first [gets $channel]
    close $channel
    list [lindex $result 0] [lindex $result 2] $sizes $first
} -cleanup {
    file delete -force $folder
} -match glob -result {0 {gds/ivls_lh_1.gds lef/ivls_lh_1.lef mag/ivls_lh_1.mag} {1 1 1} {# written by Magic*}}

test build-stale-views {a failed rebuild leaves no view of the earlier build} -setup {
    set folder [tree]
    add_cell $folder ivls_lh_1
    layout $folder ivls_lh_1
    set channel [open $folder/cells/ivls_lh_1/ivls_lh_1.tcl a]
    puts $channel "error {broken on purpose}"
    close $channel
} -body {
    layout $folder ivls_lh_1
} -cleanup {
    file delete -force $folder
} -match glob -result {1 {layout: ivls_lh_1: broken on purpose} {}}

cleanupTests
