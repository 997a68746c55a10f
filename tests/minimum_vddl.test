package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
set env(PDK) ihp-sg13g2
cd $root
source [file join $root tests spice.tcl]
source [file join $root tools minimum_vddl.tcl]

close [file tempfile folder /tmp/ivlsreg_minimum_vddl]
file delete $folder
file mkdir $folder

set cases [file join $root tests cases]

# threshold from a sweep
test threshold-between-rows {222.2 nA lies 22.2 % of the way from 0.71 to 0.72 V} -body {
    format %.6f [minimum_vddl::threshold $cases/hv_nmos_sweep.txt]
} -result 0.712222

test threshold-last-row {a target equal to the last row's current is its VGS} -body {
    format %.6f [minimum_vddl::threshold $cases/hv_nmos_sweep.txt 3e-7]
} -result 0.720000

test threshold-above-sweep {a target just above the sweep fails} -body {
    minimum_vddl::threshold $cases/hv_nmos_sweep.txt 3.0001e-7
} -returnCodes error -match glob -result {*hv_nmos_sweep.txt: the current never rises through 3.0001e-07 A from VGS 0.7 to 0.72 V}

test threshold-below-sweep {a target just below the first row's current fails} -body {
    minimum_vddl::threshold $cases/hv_nmos_sweep.txt 0.9999e-7
} -returnCodes error -match glob -result {*hv_nmos_sweep.txt: the current never rises through 9.999e-08 A from VGS 0.7 to 0.72 V}

test threshold-missing {a missing sweep fails with its name} -body {
    minimum_vddl::threshold $cases/hv_nmos_sweep_missing.txt
} -returnCodes error -match glob -result {no sweep file *hv_nmos_sweep_missing.txt}

test threshold-garbled {a garbled row fails with its line} -body {
    minimum_vddl::threshold $cases/hv_nmos_sweep_garbled.txt
} -returnCodes error -match glob -result {*hv_nmos_sweep_garbled.txt:3: not a row of 2 numbers}

# an operating point at the threshold found at ss and -40 C
test threshold-operating-point {the found VGS gives 100 nA per square within 1 %} -body {
    set vgs [minimum_vddl::nominal $folder ss -40]
    set text [minimum_vddl::deck hv_nmos_threshold.sp [list \
        {^Vg g 0 0$} "Vg g 0 $vgs" \
        {^dc vg .*$} "op" \
        {^wrdata .*$} "print -i(vd)"]]
    set output [spice::run $folder/op operating_point $text]
    set current [printed $output {-i\(vd\)}]
    list [format %.3f $vgs] [expr {abs($current / (100e-9 / 0.45) - 1) < 0.01}]
} -result {0.716 1}

# spread against the kit's delvto_mm = 0.007 over sqrt(1.0 um * 0.45 um)
set hand [expr {0.007 / sqrt(1.0 * 0.45)}]

test spread-kit-parameter {the kit's threshold mismatch at 1.0/0.45 um is 10.43 mV} -body {
    format %.2f [expr {[minimum_vddl::kit_sigma] * 1e3}]
} -result [format %.2f [expr {$hand * 1e3}]]

test spread-sigma {sigma of 50 samples at ss and -40 C is within 20 % of the kit's figure} -body {
    lassign [minimum_vddl::statistics [minimum_vddl::samples $folder ss -40 50 11]] mean sigma
    set ratio [expr {$sigma / $hand}]
    expr {$ratio > 0.8 && $ratio < 1.25 ? "near" : "sigma $sigma against $hand"}
} -result near

test spread-agreeing-samples {samples that all agree fail} -body {
    minimum_vddl::statistics {0.7 0.7 0.7}
} -returnCodes error -result {all 3 samples agree, so no mismatch was drawn}

test spread-one-sample {one sample is no spread} -body {
    minimum_vddl::statistics {0.7}
} -returnCodes error -result {a spread needs at least two samples, not 1}

# VDDL_min sum
test total-threshold-worse {ss worse by threshold, in both orders} -body {
    set ss {threshold 0.716 sigma 0.010}
    set sf {threshold 0.680 sigma 0.010}
    lmap order [list [list ss $ss sf $sf] [list sf $sf ss $ss]] {
        lassign [minimum_vddl::total $order] process sum
        list $process [format %.3f $sum]
    }
} -result {{ss 0.946} {ss 0.946}}

test total-sigma-worse {sf worse by its spread, in both orders} -body {
    set ss {threshold 0.700 sigma 0.010}
    set sf {threshold 0.690 sigma 0.014}
    lmap order [list [list ss $ss sf $sf] [list sf $sf ss $ss]] {
        lassign [minimum_vddl::total $order] process sum
        list $process [format %.3f $sum]
    }
} -result {{sf 0.932} {sf 0.932}}

test total-missing-sigma {a process without its sigma fails} -body {
    minimum_vddl::total {ss {threshold 0.716}}
} -returnCodes error -result {ss has no sigma}

# the bench on the schematic at ss, where bench.test finds 0.86 V failing and 0.87 V switching
test bench-widens {a bracket of 0.69 to 0.81 V widens once and finds the edge} -body {
    set path [edited $root/benches/ivls_lh_1_minimum_vddl.sp $folder/widens.sp {
        {^let centre = \S+$} "let centre = 0.75"
    }]
    lassign [bench $path] status output
    set lowest [printed $output lowest_switching_v]
    list $status [expr {$lowest > 0.86 && $lowest <= 0.87}] [regexp -line {^tried 0.87 V} $output] \
        [string match *failed:* $output]
} -result {0 1 1 0}

test bench-limit {a search that ends at its limit prints failed: and no figure} -body {
    set path [edited $root/benches/ivls_lh_1_minimum_vddl.sp $folder/limit.sp {
        {^let centre = \S+$} "let centre = 0.6"
        {^let limit = \S+$} "let limit = 1"
    }]
    lassign [bench $path] status output
    list $status [printed $output lowest_switching_v] \
        [regexp -line -inline {^failed: .*} $output]
} -result {0 {} {{failed: ivls_lh_1 switched at no VDD up to the search limit of 0.72 V}}}

file delete -force $folder
cleanupTests
