package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
set env(PDK) ihp-sg13g2
cd $root
source [file join $root tools kit_cells.tcl]
source [file join $root tests spice.tcl]

close [file tempfile folder /tmp/ivlsreg_kit_cells]
file delete $folder
file mkdir $folder

set bench [kit::contents benches/ivls_lh_1_measure.sp bench]

# the lines of a deck that start with any of the prefixes
proc lines {text args} {
    set found {}
    foreach line [split $text \n] {
        foreach prefix $args {
            if {[string match -nocase $prefix* $line]} {
                lappend found $line
            }
        }
    }
    return $found
}

# generation

test kit-deck-typ {LevelUp's netlist, instance, models, temperature and supplies at typ} -body {
    set text [kit::deck $bench [kit::netlist] [kit::values typ]]
    list [lines $text Xdut .lib .temp .param .include {.subckt sg13g2_LevelUp} .ends] \
        [llength [lines $text Xn_ Xp_]]
} -result {{{.subckt sg13g2_LevelUp vdd iovdd vss i o} {.ends sg13g2_LevelUp} {.lib cornerMOSlv.lib mos_tt} {.lib cornerMOShv.lib mos_tt} {.temp 25} {.param vdd=1.20 vddh=3.30} {.param hold=20n} {Xdut vdd vddh vss a x sg13g2_LevelUp}} 8}

test kit-deck-sf-cold {models, temperature and supplies at sf_cold} -body {
    lines [kit::deck $bench [kit::netlist] [kit::values sf_cold]] .lib .temp {.param vdd}
} -result {{.lib cornerMOSlv.lib mos_sf} {.lib cornerMOShv.lib mos_sf} {.temp -40} {.param vdd=0.95 vddh=3.6}}

test kit-deck-pins-by-name {LevelUp pins in another order are wired by name} -body {
    lines [kit::deck $bench tests/cases/levelup_reordered.spi [kit::values typ]] Xdut
} -result {{Xdut a x vdd vddh vss sg13g2_LevelUp}}

test kit-deck-no-xdut {a bench without its Xdut line is refused} -body {
    regsub -line {^Xdut .*$} $bench {* no cell} text
    kit::deck $text [kit::netlist] [kit::values typ]
} -returnCodes error -result {the bench has no line 'Xdut ... ivls_lh_1'}

test kit-deck-no-include {a bench without its include line is refused} -body {
    regsub -line {^\.include .*$} $bench {* no netlist} text
    kit::deck $text [kit::netlist] [kit::values typ]
} -returnCodes error -result {the bench has no line '.include .../ivls_lh_1.spice'}

test kit-deck-no-supplies {a bench without its supply parameters is refused} -body {
    regsub -line {^\.param vdd=.*$} $bench {.param vdd=1.2} text
    kit::deck $text [kit::netlist] [kit::values typ]
} -returnCodes error -match glob -result {the bench has no single line that matches *vddh=*}

test kit-deck-missing-netlist {a missing IO netlist is refused} -body {
    kit::deck $bench $folder/missing.spi [kit::values typ]
} -returnCodes error -result "no netlist $folder/missing.spi"

test kit-deck-no-levelup {an IO netlist without LevelUp is refused} -body {
    kit::deck $bench tests/cases/levelup_missing.spi [kit::values typ]
} -returnCodes error -result {tests/cases/levelup_missing.spi has no .subckt sg13g2_LevelUp}

test kit-point-unknown {a point that is not in the list is refused} -body {
    kit::values ss
} -returnCodes error -match glob -result {no point 'ss'; the points are typ, slow, *}

# output

test kit-figures-no-switched {output without switched is refused} -body {
    kit::figures "tpd_rise_ns = 0.5\ntpd_fall_ns = 0.6"
} -returnCodes error -result {the run printed no switched = 0 or 1}

test kit-figures-switched-without-figures {switched = 1 and a failed check is refused with the check} -body {
    kit::figures "switched = 1\nfailed: X did not settle at a rail"
} -returnCodes error -result {X switched but no tpd_rise_ns was printed: failed: X did not settle at a rail}

# runs

test kit-levelup-typ-waveform {LevelUp's printed delays at typ match the crossings of its waveform} -body {
    set values [kit::values typ]
    set text [kit::deck $bench [kit::netlist] $values]
    regsub -line {^tran .*$} $text "&\nset wr_singlescale\nset wr_vecnames\nwrdata $folder/typ.txt v(a) v(x)" text
    set output [spice::run $folder typ $text]
    set rows [wave $folder/typ.txt]
    set report {}
    foreach edge {rise fall} {
        set a [crossing $rows 1 [expr {[dict get $values vdd] / 2}] $edge 0]
        set x [crossing $rows 2 [expr {[dict get $values vddh] / 2}] $edge $a]
        set measured [expr {($x - $a) * 1e9}]
        set shown [printed $output tpd_${edge}_ns]
        if {![string is double -strict $shown]
            || abs($shown - $measured) > max(0.01 * $measured, 0.005)} {
            lappend report [format "%s printed %s ns, waveform %.4f ns" $edge $shown $measured]
        }
    }
    list [printed $output switched] $report
} -result {1 {}}

test kit-levelup-sf-cold-switched-0 {LevelUp does not switch at sf_cold, which is a figure and no error} -body {
    set result [kit::measure $folder sf_cold]
    list [dict get $result switched] [dict exists $result tpd_rise_ns] [dict exists $result tpd_fall_ns]
} -result {0 0 0}

# the kit benches that signoff runs, on the kit's schematics

# ns from the count-th crossing of trigger to the next crossing of target,
# each given as column, level and edge
proc delay {rows trigger count target} {
    set start [lindex [crossings $rows {*}$trigger] [expr {$count - 1}]]
    expr {([crossing $rows {*}$target $start] - $start) * 1e9}
}

# printed delays that differ from the waveform's by over 1 % or 5 ps
proc disagreements {output expected} {
    set report {}
    foreach {name measured} $expected {
        set shown [printed $output $name]
        if {![string is double -strict $shown]
            || abs($shown - $measured) > max(0.01 * $measured, 0.005)} {
            lappend report [format "%s printed %s ns, waveform %.4f ns" $name $shown $measured]
        }
    }
    return $report
}

test kit-inv-1-output-edges {sg13g2_inv_1 delays are named by the edge of Y} -body {
    set path [edited benches/sg13g2_inv_1_measure.sp $folder/inv_1.sp [list {^tran .*$} \
        "&\nset wr_singlescale\nset wr_vecnames\nwrdata $folder/inv_1.txt v(a) v(y)"]]
    lassign [bench $path] status output
    set rows [wave $folder/inv_1.txt]
    set half [expr {[plain [parameter $path vdd]] / 2}]
    list $status [disagreements $output [list \
        tpd_rise_ns [delay $rows [list 1 $half fall] 1 [list 2 $half rise]] \
        tpd_fall_ns [delay $rows [list 1 $half rise] 1 [list 2 $half fall]]]]
} -result {0 {}}

test kit-dfrbp-1-edges {sg13g2_dfrbp_1 delays run from the second and third clock edges} -body {
    set path [edited benches/sg13g2_dfrbp_1_measure.sp $folder/dfrbp_1.sp [list {^tran .*$} \
        "&\nset wr_singlescale\nset wr_vecnames\nwrdata $folder/dfrbp_1.txt v(clk) v(q)"]]
    lassign [bench $path] status output
    set rows [wave $folder/dfrbp_1.txt]
    set clock [list 1 [expr {[plain [parameter $path vdd]] / 2}] rise]
    set half [lindex $clock 1]
    list $status [disagreements $output [list \
        tpd_rise_ns [delay $rows $clock 2 [list 2 $half rise]] \
        tpd_fall_ns [delay $rows $clock 3 [list 2 $half fall]]]]
} -result {0 {}}

file delete -force $folder
cleanupTests
