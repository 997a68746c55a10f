package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
set env(PDK) ihp-sg13g2
cd $root
source [file join $root tests spice.tcl]

close [file tempfile folder /tmp/ivlsreg_lsdfrbp_switching]
file delete $folder
file mkdir $folder

# a copy of the switching bench on the schematic at ss, -40 C and supply vdd,
# with v(clk), v(q) and v(xdut.s) written out after tran and any further edits applied
proc deck {name vdd {edits {}}} {
    global root folder
    lappend edits {^\.param vdd=\S+ vddh=\S+$} ".temp -40\n.param vdd=$vdd vddh=3.6" \
        {^tran .*$} "&\nset wr_singlescale\nset wr_vecnames\nwrdata $folder/wave_$name.txt v(clk) v(q) v(xdut.s)"
    return [edited $root/benches/ivlsdfrbp_1_switching.sp $folder/deck_$name.sp $edits]
}

# printed delays in ns against the waveform: Q rising and the slave node from the
# first CLK rise, Q falling from the second
proc disagreements {name output} {
    set rows [wave $::folder/wave_$name.txt]
    set clk_mid [expr {[parameter $::folder/deck_$name.sp vdd] / 2}]
    set q_mid [expr {[parameter $::folder/deck_$name.sp vddh] / 2}]
    lassign [crossings $rows 1 $clk_mid rise] first second
    set report {}
    foreach figure {rise fall slave} column {2 2 3} level [list $q_mid $q_mid $clk_mid] \
        edge {rise fall rise} clk [list $first $second $first] {
        set measured [expr {([crossing $rows $column $level $edge $clk] - $clk) * 1e9}]
        set shown [printed $output tpd_$figure]
        if {![string is double -strict $shown]
            || abs($shown - $measured) > max(0.01 * $measured, 0.005)} {
            lappend report [format "%s printed %s ns, waveform %.4f ns" $figure $shown $measured]
        }
    }
    return $report
}

# the schematic switches at 0.8469 V and not at 0.845 V, where Q rises 10.6 ns after CLK
test switching-inside {at 0.848 V Q follows both edges within 10 ns, as the waveform shows} -body {
    lassign [bench [deck inside 0.848]] status output
    list $status [printed $output switched] [expr {[printed $output tpd_rise] > 9}] [disagreements inside $output]
} -result {0 1 1 {}}

test switching-past {at 0.845 V the rise is past 10 ns} -body {
    lassign [bench [deck past 0.845]] status output
    set rise [printed $output tpd_rise]
    list $status [printed $output switched] [expr {$rise > 10 && $rise < 11}]
} -result {0 0 1}

test switching-no-fall {a Q that never falls fails, however fast it rose} -body {
    lassign [bench [deck no_fall 0.95 {{^Vd d 0 .*$} "Vd d 0 {vdd}"}]] status output
    list $status [printed $output switched] [expr {[printed $output tpd_rise] < 10}] [expr {[printed $output tpd_fall] == 1e9}]
} -result {0 0 1 1}

test switching-missing-netlist {a missing cell netlist stops ngspice before switched is printed} -body {
    lassign [bench [deck missing 0.95 {{^\.include .*$} ".include cells/missing/ivlsdfrbp_1.spice"}]] status output
    list $status [string match {*cells/missing/ivlsdfrbp_1.spice*} $output] [printed $output switched]
} -result {1 1 {}}

file delete -force $folder
cleanupTests
