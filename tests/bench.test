package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
set env(PDK) ihp-sg13g2
cd $root

close [file tempfile folder /tmp/ivlsreg_bench]
file delete $folder
file mkdir $folder

# a copy of the deck at supply vdd, with v(a) and v(x) written out after tran,
# and with its cell netlist taken from include when given
proc deck {vdd {include ""}} {
    global root folder
    set channel [open $root/benches/ivls_lh_1_switch.sp]
    set text [read $channel]
    close $channel
    regsub -line {^\.param vdd=\S+} $text ".param vdd=$vdd" text
    regsub -line {^tran .*$} $text "&\nset wr_singlescale\nset wr_vecnames\nwrdata $folder/wave_$vdd.txt v(a) v(x)" text
    if {$include ne ""} {
        regsub -line {^\.include .*$} $text ".include $include" text
    }
    set path $folder/deck_$vdd.sp
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# runs a deck from the project root and returns its exit status and output
proc bench {path} {
    set status [catch {exec ngspice -b $path </dev/null 2>@1} output]
    return [list $status $output]
}

proc printed {output name} {
    if {![regexp -line "^$name = (\\S+)" $output -> value]} {
        return ""
    }
    return $value
}

proc wave {path} {
    set channel [open $path]
    gets $channel
    set rows {}
    while {[gets $channel line] >= 0} {
        if {[llength $line] == 3} {
            lappend rows $line
        }
    }
    close $channel
    return $rows
}

# first time after start at which column crosses level going rise or fall,
# interpolated between the two samples either side
proc crossing {rows column level edge start} {
    set previous ""
    foreach row $rows {
        set time [lindex $row 0]
        set value [lindex $row $column]
        if {$previous ne "" && $time > $start} {
            lassign $previous time0 value0
            if {($edge eq "rise" && $value0 < $level && $value >= $level)
                || ($edge eq "fall" && $value0 > $level && $value <= $level)} {
                return [expr {$time0 + ($level - $value0) * ($time - $time0) / ($value - $value0)}]
            }
        }
        set previous [list $time $value]
    }
    error "no $edge crossing of $level after $start"
}

proc parameter {path name} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    regexp -line "^\\.param .*\\m$name=(\\S+)" $text -> value
    return $value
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
