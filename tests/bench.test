package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
set env(PDK) ihp-sg13g2
cd $root
source [file join $root tests spice.tcl]

close [file tempfile folder /tmp/ivlsreg_bench]
file delete $folder
file mkdir $folder

# a copy of the deck at supply vdd, with v(a) and v(x) written out after tran,
# and with its cell netlist taken from include when given
proc deck {vdd {include ""}} {
    global root folder
    set edits [list {^\.param vdd=\S+} ".param vdd=$vdd" \
        {^tran .*$} "&\nset wr_singlescale\nset wr_vecnames\nwrdata $folder/wave_$vdd.txt v(a) v(x)"]
    if {$include ne ""} {
        lappend edits {^\.include .*$} ".include $include"
    }
    return [edited $root/benches/ivls_lh_1_switch.sp $folder/deck_$vdd.sp $edits]
}

# printed and waveform delays in ns, with any disagreement over 1 % or 5 ps
proc delays {vdd} {
    set path [deck $vdd]
    set result [bench $path]
    set output [lindex $result 1]
    set rows [wave $::folder/wave_$vdd.txt]
    set report {}
    foreach edge {rise fall} {
        set a [crossing $rows 1 [expr {[parameter $path vdd] / 2}] $edge 0]
        set x [crossing $rows 2 [expr {[parameter $path vddh] / 2}] $edge $a]
        set measured [expr {($x - $a) * 1e9}]
        set shown [printed $output tpd_$edge]
        if {![string is double -strict $shown]
            || abs($shown - $measured) > max(0.01 * $measured, 0.005)} {
            lappend report [format "%s printed %s ns, waveform %.4f ns" $edge $shown $measured]
        }
    }
    return [list [lindex $result 0] $report]
}

test bench-delays-0.95 {printed delays at 0.95 V match the waveform} -body {
    delays 0.95
} -result {0 {}}

test bench-delays-0.87 {printed delays at 0.87 V match the waveform} -body {
    delays 0.87
} -result {0 {}}

test bench-switch-0.86 {0.86 V is past the 10 ns limit} -body {
    set result [bench [deck 0.86]]
    list [lindex $result 0] [printed [lindex $result 1] switched]
} -result {0 0}

test bench-switch-0.87 {0.87 V is inside the 10 ns limit} -body {
    set result [bench [deck 0.87]]
    list [lindex $result 0] [printed [lindex $result 1] switched]
} -result {0 1}

test bench-missing-netlist-exits-nonzero {a missing cell netlist stops ngspice before switched = 1} -body {
    set result [bench [deck 0.95 cells/missing/ivls_lh_1.spice]]
    set output [lindex $result 1]
    list [lindex $result 0] [string match {*cells/missing/ivls_lh_1.spice*} $output] [printed $output switched]
} -result {1 1 {}}

file delete -force $folder
cleanupTests
