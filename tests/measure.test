package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
set env(PDK) ihp-sg13g2
cd $root
source [file join $root tests spice.tcl]

close [file tempfile folder /tmp/ivlsreg_measure]
file delete $folder
file mkdir $folder

set figures {tpd_rise_ns tpd_fall_ns voh_drop_mv vol_mv ivddh_static_na}

# a copy of the cell's measure deck as name.sp with edits, writing vectors to
# name.txt after tran when any are given
proc deck {cell name {edits {}} {vectors {}}} {
    global root folder
    if {$vectors ne ""} {
        lappend edits {^tran .*$} "&\nset wr_singlescale\nset wr_vecnames\nwrdata $folder/$name.txt $vectors"
    }
    return [edited $root/benches/${cell}_measure.sp $folder/$name.sp $edits]
}

# edits that put the wrapper from tests/cases in place of the cell
proc wrapped {cell wrapper} {
    list "^\\.include cells/$cell/$cell\\.spice$" "&\n.include tests/cases/$wrapper.spice" \
        "^(Xdut .*) $cell$" "\\1 $wrapper"
}

# figures that a run printed, as name and value pairs
proc shown {output} {
    set result {}
    foreach name $::figures {
        set value [printed $output $name]
        if {$value ne ""} {
            lappend result $name $value
        }
    }
    return $result
}

proc failures {output} {
    regexp -all -inline -line {^failed: .*$} $output
}

# within share of expected, or within floor
proc agrees {value expected share {floor 0}} {
    expr {[string is double -strict $value]
        && abs($value - $expected) <= max($share * abs($expected), $floor)}
}

# ns from the count-th crossing of trigger to the next crossing of target,
# each given as column, level and edge
proc delay {rows trigger count target} {
    set start [lindex [crossings $rows {*}$trigger] [expr {$count - 1}]]
    expr {([crossing $rows {*}$target $start] - $start) * 1e9}
}

# printed figures against expected name, value and share triples, delays
# also within 5 ps
proc compare {output expected} {
    set report {}
    foreach {name value share} $expected {
        set floor [expr {[string match tpd_* $name] ? 0.005 : 0}]
        set figure [printed $output $name]
        if {![agrees $figure $value $share $floor]} {
            lappend report [format "%s printed %s, waveform %.6g" $name $figure $value]
        }
    }
    return $report
}

# ivls_lh_1

test measure-lh-1-figures {delays and the larger static VDDH current match the waveform} -body {
    set path [deck ivls_lh_1 lh_1 {} {v(a) v(x) i(vvddh)}]
    lassign [bench $path] status output
    set rows [wave $folder/lh_1.txt]
    set a [expr {[plain [parameter $path vdd]] / 2}]
    set x [expr {[plain [parameter $path vddh]] / 2}]
    set hold [plain [parameter $path hold]]
    set high [expr {-1e9 * [mean $rows 3 $hold [expr {$hold + 1e-9}]]}]
    set low [expr {-1e9 * [mean $rows 3 [expr {2 * $hold}] [expr {2 * $hold + 1e-9}]]}]
    list $status [compare $output [list \
        tpd_rise_ns [delay $rows [list 1 $a rise] 1 [list 2 $x rise]] 0.01 \
        tpd_fall_ns [delay $rows [list 1 $a fall] 1 [list 2 $x fall]] 0.01 \
        ivddh_static_na [expr {max($high, $low)}] 0.01]]
} -result {0 {}}

test measure-lh-1-failed-measure {a rising edge that its measure misses prints no figure} -body {
    lassign [bench [deck ivls_lh_1 lh_1_unmeasured \
        {{targ v\(x\) val=\$&x_mid rise=1} {targ v(x) val=99 rise=1}}]] status output
    list $status [shown $output] [failures $output]
} -result {0 {} {{failed: X did not follow A within one hold}}}

test measure-lh-1-missing-netlist {a missing cell netlist stops ngspice before any figure} -body {
    lassign [bench [deck ivls_lh_1 lh_1_missing {{^\.include cells/} {.include cells/missing/}}]] status output
    list $status [string match {*cells/missing/ivls_lh_1/ivls_lh_1.spice*} $output] [shown $output]
} -result {1 1 {}}

# ivdfrbp2_1

# per bit delays in ns from the waveform, where E2 raises Q0 and lowers Q1 and E3 the reverse
proc bit_delays {path rows} {
    set half [expr {[plain [parameter $path vdd]] / 2}]
    set clock [list 1 $half rise]
    dict create \
        rise0 [delay $rows $clock 2 [list 2 $half rise]] \
        fall1 [delay $rows $clock 2 [list 3 $half fall]] \
        fall0 [delay $rows $clock 3 [list 2 $half fall]] \
        rise1 [delay $rows $clock 3 [list 3 $half rise]]
}

# the bits whose own delays the printed rise and fall figures match
proc matched_bits {name edits} {
    set path [deck ivdfrbp2_1 $name $edits {v(clk) v(q0) v(q1)}]
    lassign [bench $path] status output
    set delays [bit_delays $path [wave $::folder/$name.txt]]
    set result [list $status]
    foreach edge {rise fall} {
        set bits {}
        foreach bit {0 1} {
            if {[agrees [printed $output tpd_${edge}_ns] [dict get $delays $edge$bit] 0.01 0.005]} {
                lappend bits $bit
            }
        }
        lappend result $edge $bits
    }
    return $result
}

test measure-dfrbp2-1-figures {delays are the slower bit's on the waveform} -body {
    set path [deck ivdfrbp2_1 dfrbp2_1 {} {v(clk) v(q0) v(q1)}]
    lassign [bench $path] status output
    set delays [bit_delays $path [wave $folder/dfrbp2_1.txt]]
    list $status [compare $output [list \
        tpd_rise_ns [expr {max([dict get $delays rise0], [dict get $delays rise1])}] 0.01 \
        tpd_fall_ns [expr {max([dict get $delays fall0], [dict get $delays fall1])}] 0.01]]
} -result {0 {}}

test measure-dfrbp2-1-slower-bit-0 {with Q0 loaded by 40 fF both figures are bit 0's} -body {
    matched_bits dfrbp2_1_heavy_0 {{^Cq0 q0 0 10f$} {Cq0 q0 0 40f}}
} -result {0 rise 0 fall 0}

test measure-dfrbp2-1-slower-bit-1 {with Q1 loaded by 40 fF both figures are bit 1's} -body {
    matched_bits dfrbp2_1_heavy_1 {{^Cq1 q1 0 10f$} {Cq1 q1 0 40f}}
} -result {0 rise 1 fall 1}

test measure-dfrbp2-1-failed-measure {a Q1 edge that its measure misses prints no figure} -body {
    lassign [bench [deck ivdfrbp2_1 dfrbp2_1_unmeasured \
        {{targ v\(q1\) val=\$&mid rise=1} {targ v(q1) val=99 rise=1}}]] status output
    list $status [shown $output] [failures $output]
} -result {0 {} {{failed: a Q edge was not found after its clock edge}}}

test measure-dfrbp2-1-qn-swapped {Q_N0 and Q_N1 exchanged print no figure} -body {
    lassign [bench [deck ivdfrbp2_1 dfrbp2_1_qn_swapped [wrapped ivdfrbp2_1 ivdfrbp2_1_qn_swapped]]] status output
    list $status [shown $output] [failures $output]
} -result {0 {} {{failed: bit 0 at check 0} {failed: bit 1 at check 0} {failed: bit 0 at check 1} {failed: bit 1 at check 1} {failed: bit 0 at check 2} {failed: bit 1 at check 2} {failed: bit 0 at check 4} {failed: bit 1 at check 4}}}

test measure-dfrbp2-1-data-swapped {D0 and D1 exchanged print no figure} -body {
    lassign [bench [deck ivdfrbp2_1 dfrbp2_1_data_swapped [wrapped ivdfrbp2_1 ivdfrbp2_1_data_swapped]]] status output
    list $status [shown $output] [lrange [failures $output] 0 1]
} -result {0 {} {{failed: bit 0 at check 0} {failed: bit 1 at check 0}}}

test measure-dfrbp2-1-no-reset {a cell that ignores RESET_B prints no figure} -body {
    lassign [bench [deck ivdfrbp2_1 dfrbp2_1_no_reset [wrapped ivdfrbp2_1 ivdfrbp2_1_no_reset]]] status output
    list $status [shown $output] [failures $output]
} -result {0 {} {{failed: bit 1 at check 3} {failed: bit 0 at check 5}}}

test measure-dfrbp2-1-missing-netlist {a missing cell netlist stops ngspice before any figure} -body {
    lassign [bench [deck ivdfrbp2_1 dfrbp2_1_missing {{^\.include cells/} {.include cells/missing/}}]] status output
    list $status [string match {*cells/missing/ivdfrbp2_1/ivdfrbp2_1.spice*} $output] [shown $output]
} -result {1 1 {}}

# ivlsdfrbp_1

test measure-lsdfrbp-1-figures {delays and the larger static VDDH current match the waveform} -body {
    set path [deck ivlsdfrbp_1 lsdfrbp_1 {} {v(clk) v(q) i(vvddh)}]
    lassign [bench $path] status output
    set rows [wave $folder/lsdfrbp_1.txt]
    set clock [list 1 [expr {[plain [parameter $path vdd]] / 2}] rise]
    set q [expr {[plain [parameter $path vddh]] / 2}]
    set period [plain [parameter $path period]]
    set e2 [expr {[plain [parameter $path e1]] + $period}]
    set e3 [expr {$e2 + $period}]
    set high [expr {-1e9 * [mean $rows 3 [expr {$e2 - 1.5e-9}] [expr {$e2 - 0.5e-9}]]}]
    set low [expr {-1e9 * [mean $rows 3 [expr {$e3 - 1.5e-9}] [expr {$e3 - 0.5e-9}]]}]
    list $status [compare $output [list \
        tpd_rise_ns [delay $rows $clock 1 [list 2 $q rise]] 0.01 \
        tpd_fall_ns [delay $rows $clock 2 [list 2 $q fall]] 0.01 \
        ivddh_static_na [expr {max($high, $low)}] 0.01]]
} -result {0 {}}

test measure-lsdfrbp-1-failed-measure {a Q fall that its measure misses prints no figure} -body {
    lassign [bench [deck ivlsdfrbp_1 lsdfrbp_1_unmeasured \
        {{targ v\(q\) val=\$&q_mid fall=1} {targ v(q) val=99 fall=1}}]] status output
    list $status [shown $output] [failures $output]
} -result {0 {} {{failed: Q did not follow its clock edge within one period}}}

test measure-lsdfrbp-1-no-reset {a cell that ignores RESET_B prints no figure} -body {
    lassign [bench [deck ivlsdfrbp_1 lsdfrbp_1_no_reset [wrapped ivlsdfrbp_1 ivlsdfrbp_1_no_reset]]] status output
    list $status [shown $output] [lindex [failures $output] end]
} -result {0 {} {failed: RESET_B did not clear Q}}

test measure-lsdfrbp-1-missing-netlist {a missing cell netlist stops ngspice before any figure} -body {
    lassign [bench [deck ivlsdfrbp_1 lsdfrbp_1_missing {{^\.include cells/} {.include cells/missing/}}]] status output
    list $status [string match {*cells/missing/ivlsdfrbp_1/ivlsdfrbp_1.spice*} $output] [shown $output]
} -result {1 1 {}}

file delete -force $folder
cleanupTests
