package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
foreach file {wave spice} {
    source [file join $root char $file.tcl]
}
source [file join $root tools contention.tcl]
cd $root

close [file tempfile folder /tmp/ivlsreg_contention]
file delete $folder
file mkdir $folder

proc written {name text} {
    set path [file join $::folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc near {value reference tolerance} {
    expr {abs($value - $reference) <= $tolerance * abs($reference)}
}

# exact square-law points from 0.80 to 1.10 V
proc synthetic {k width length vt} {
    set points {}
    for {set step 80} {$step <= 110} {incr step} {
        set vgs [expr {$step / 100.0}]
        lappend points [list $vgs [contention::current $k $width $length $vgs $vt]]
    }
    return $points
}

# worked examples

test examples {the documents' five figures, to their rounding} -body {
    set text [exec tclsh tools/contention.tcl examples]
    concat {*}[lmap {match nmos pmos} [regexp -all -inline {I_N = (\S+) uA against I_P = (\S+) uA} $text] {
        list $nmos $pmos
    }] [lindex [regexp -inline {must exceed (\S+)} $text] 1]
} -result {356 896 121.5 313.6 15.5}

test examples-verdict {the PMOS wins in both examples} -body {
    regexp -all {the PMOS wins} [exec tclsh tools/contention.tcl examples]
} -result 2

# square law

test current-threshold {no current at or below Vt, and the square law just above} -body {
    list [contention::current 200e-6 1 1 0.4 0.4] [contention::current 200e-6 1 1 0.3 0.4] \
        [format %.4g [contention::current 200e-6 1 1 0.41 0.4]]
} -result {0.0 0.0 1e-08}

test current-width-zero {a zero width fails, naming W} -body {
    contention::current 200e-6 0 0.45 1.0 0.5
} -returnCodes error -result {W must be a positive number, not 0}

test current-width-negative {a negative width fails, naming W} -body {
    contention::current 200e-6 -2 0.45 1.0 0.5
} -returnCodes error -result {W must be a positive number, not -2}

test current-length-zero {a zero length fails, naming L} -body {
    contention::current 200e-6 2 0 1.0 0.5
} -returnCodes error -result {L must be a positive number, not 0}

test current-length-negative {a negative length fails, naming L} -body {
    contention::current 200e-6 2 -0.45 1.0 0.5
} -returnCodes error -result {L must be a positive number, not -0.45}

test flips-order {the larger current wins, whichever side it is on} -body {
    list [contention::flips 2e-6 1e-6] [contention::flips 1e-6 2e-6] [contention::flips 1e-6 1e-6]
} -result {1 0 0}

test bound-at-threshold {no bound when VDDL is at Vtn} -body {
    contention::bound 313.6e-6 200e-6 0.35 0.35
} -returnCodes error -result {VDDL 0.35 V is not above Vtn 0.35 V, so no NMOS width wins}

test bound-above-threshold {a bound 10 mV above Vtn} -body {
    format %.4g [contention::bound 1e-6 200e-6 0.36 0.35]
} -result 100

test lowest-balances {the NMOS at the lowest VDDL carries the PMOS's current} -body {
    set vdd [contention::lowest 21.5e-6 170e-6 2.00 0.45 0.61]
    format %.4g [contention::current 170e-6 2.00 0.45 $vdd 0.61]
} -result 2.15e-05

# fits

test fit-exact {a fit of exact square-law points recovers k and Vt} -body {
    set fit [contention::fit [synthetic 170e-6 2.00 0.45 0.61] 2.00 0.45 0.85 1.05]
    list [near [dict get $fit k] 170e-6 1e-9] [near [dict get $fit vt] 0.61 1e-9] \
        [expr {[dict get $fit error] < 1e-9}] [dict get $fit points]
} -result {1 1 1 21}

test fit-two-points {a window of two points fails, since a fit of two unknowns needs one more to judge it} -body {
    contention::fit [synthetic 170e-6 2.00 0.45 0.61] 2.00 0.45 0.85 0.86
} -returnCodes error -result {the window 0.85 to 0.86 V holds 2 points; a fit of k and Vt needs 3}

test fit-three-points {a window of three points fits} -body {
    dict get [contention::fit [synthetic 170e-6 2.00 0.45 0.61] 2.00 0.45 0.85 0.87] points
} -result 3

test fit-no-current {a point without current inside the window fails} -body {
    contention::fit [synthetic 170e-6 2.00 0.45 0.90] 2.00 0.45 0.85 1.05
} -returnCodes error -result {no current at |VGS| = 0.85 V, inside the window 0.85 to 1.05 V}

test worst-order {the largest error is found at either end} -body {
    set exact [contention::current 200e-6 1 1 1.0 0.5]
    set first [list [list 1.0 [expr {$exact / 1.1}]] [list 1.0 [expr {$exact / 1.05}]]]
    list [format %.3f [contention::worst 200e-6 1 1 0.5 $first]] \
        [format %.3f [contention::worst 200e-6 1 1 0.5 [lreverse $first]]]
} -result {0.100 0.100}

# sweep files

test sweep-missing {a missing sweep file fails} -body {
    contention::sweep [file join $folder absent.txt]
} -returnCodes error -result "no sweep file [file join $folder absent.txt]"

test sweep-garbled {a garbled line fails, naming file and line} -body {
    set path [written garbled.txt " v-sweep nmos pmos\n 0.00 1e-12 1e-13\n 0.01 1x-12 1e-13\n"]
    contention::sweep $path
} -returnCodes error -result "[file join $folder garbled.txt]:3: not a row of 3 numbers"

test sweep-short {a line short of a column fails, naming file and line} -body {
    set path [written short.txt " v-sweep nmos pmos\n 0.00 1e-12 1e-13\n 0.01 1e-12 1e-13\n 0.02 1e-12\n"]
    contention::sweep $path
} -returnCodes error -result "[file join $folder short.txt]:4: not a row of 3 numbers"

test sweep-empty {a file of names and no rows fails} -body {
    contention::sweep [written empty.txt " v-sweep nmos pmos\n"]
} -returnCodes error -result "[file join $folder empty.txt] holds no sweep"

test sweep-column {a column that the sweep lacks fails} -body {
    set sweep [contention::sweep [written one.txt " v-sweep nmos\n 0.00 1e-12\n 0.01 2e-12\n"]]
    contention::points $sweep pmos
} -returnCodes error -result {the sweep has no column pmos, only nmos}

# against ngspice; tests/cases/contention_sweep_ss_m40.txt was written by
# benches/contention_sweep.sp at ss

proc case_current {sweep column vgs} {
    foreach point [contention::points $sweep $column] {
        if {abs([lindex $point 0] - $vgs) < 1e-6} {
            return [lindex $point 1]
        }
    }
    error "no point at $vgs V"
}

test fit-ngspice {fitted currents lie within 3 % of ngspice's at 0.95 V and 3.6 V, ss, -40 C} -body {
    set sweep [contention::sweep tests/cases/contention_sweep_ss_m40.txt]
    set result {}
    foreach {column width length from to vgs} {nmos 2.00 0.45 0.85 1.05 0.95 pmos 0.30 2.00 3.00 3.60 3.60} {
        set fit [contention::fit [contention::points $sweep $column] $width $length $from $to]
        set fitted [contention::current [dict get $fit k] $width $length $vgs [dict get $fit vt]]
        lappend result $column [near $fitted [case_current $sweep $column $vgs] 0.03]
    }
    return $result
} -result {nmos 1 pmos 1}

test sweep-deck {the sweep deck at ss writes the committed case} -body {
    set text [contention::readtext benches/contention_sweep.sp]
    set text [contention::edit $text {^\.lib cornerMOShv\.lib mos_tt$} ".lib cornerMOShv.lib mos_ss"]
    spice::run [file join $folder sweep] contention_sweep $text
    set fresh [contention::sweep [file join $folder sweep contention_sweep_m40.txt]]
    set committed [contention::sweep tests/cases/contention_sweep_ss_m40.txt]
    lmap column {nmos pmos} {
        near [case_current $fresh $column 0.95] [case_current $committed $column 0.95] 1e-6
    }
} -result {1 1}

# flip searches

# A rises at 10 ns and falls at 2 us; X follows after rise and fall seconds
proc flip_rows {rise fall} {
    set rows [list {0 0 0} {10e-9 0 0} {10.1e-9 0.95 0}]
    lappend rows [list [expr {10e-9 + $rise}] 0.95 0] [list [expr {10.1e-9 + $rise}] 0.95 3.6]
    lappend rows {2e-6 0.95 3.6} {2.0001e-6 0 3.6}
    lappend rows [list [expr {2e-6 + $fall}] 0 3.6] [list [expr {2.0001e-6 + $fall}] 0 0] {5e-6 0 0}
    return $rows
}

test delays-hand {delays from A's mid-level to X's, by hand} -body {
    lmap delay [dict values [contention::delays [flip_rows 0.5e-6 0.7e-6] 0.95 3.6]] {format %.4g $delay}
} -result {5e-07 7e-07}

test flipped-order {a late edge stops the flip, whichever edge it is} -body {
    lmap edges {{0.9e-6 0.9e-6} {1.1e-6 0.9e-6} {0.9e-6 1.1e-6}} {
        contention::flipped [contention::delays [flip_rows {*}$edges] 0.95 3.6] 1e-6
    }
} -result {1 0 0}

test flipped-never {X that never follows does not flip} -body {
    contention::flipped {rise {} fall 1e-9} 1e-6
} -result 0

test bisect-threshold {bisection ends within its resolution above the flip point} -body {
    set value [contention::bisect {apply {{vdd} {expr {$vdd >= 0.8123}}}} 0.70 0.95 0.002]
    expr {$value >= 0.8123 && $value - 0.8123 <= 0.002}
} -result 1

test bisect-both-flip {a bracket that flips at both ends fails} -body {
    contention::bisect {apply {{vdd} {expr {$vdd >= 0.6}}}} 0.70 0.95 0.002
} -returnCodes error -result {the bracket 0.70 to 0.95 does not hold the flip point: the latch flips at 0.70 and flips at 0.95}

test bisect-neither-flips {a bracket that flips at neither end fails} -body {
    contention::bisect {apply {{vdd} {expr {$vdd >= 1.0}}}} 0.70 0.95 0.002
} -returnCodes error -result {the bracket 0.70 to 0.95 does not hold the flip point: the latch does not flip at 0.70 and does not flip at 0.95}

test edit-unmatched {an edit that matches no line fails} -body {
    contention::edit ".lib cornerMOShv.lib mos_ss\n" {^\.lib cornerMOShv\.lib mos_tt$} x
} -returnCodes error -result {no line matches ^\.lib cornerMOShv\.lib mos_tt$}

# at sf with the pull-downs at 0.225 of their width, the schematic's lowest
# flipping scale, a 20 ns step put the falling edge past 1 us
test flip-time-step {at the flip deck's step both delays lie within 2 % of a 1 ns run} -body {
    set delays {}
    foreach step {"" 1e-9} {
        set contention::step $step
        lappend delays [contention::transient [file join $folder step] \
            [contention::scaled [file join $folder step] 0.225] sf 0.95]
    }
    set contention::step ""
    lassign $delays deck fine
    lmap edge {rise fall} {
        expr {[dict get $deck $edge] <= 1e-6 && [near [dict get $deck $edge] [dict get $fine $edge] 0.02]}
    }
} -result {1 1}

file delete -force $folder
cleanupTests
