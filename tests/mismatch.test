package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
set env(PDK) ihp-sg13g2
cd $root
source [file join $root tests spice.tcl]
source [file join $root tools mismatch.tcl]

close [file tempfile folder /tmp/ivlsreg_mismatch]
file delete $folder
file mkdir $folder

set cases tests/cases/mismatch
set point {temp -40 vdd 0.95 vddh 3.6}

# one sample folder as signoff leaves it, from a case of that kind, with its
# seed and, where given, its figure replaced
proc sample {spec bench corner seed kind {figure ""} {value ""}} {
    set path [file join $spec $bench [mismatch::point_prefix $corner $::point]$seed]
    file mkdir $path
    set channel [open [file join $::cases $kind run.sp]]
    set text [read $channel]
    close $channel
    regsub -line {^\.option seed=\S+} $text ".option seed=$seed" text
    set channel [open [file join $path run.sp] w]
    puts -nonewline $channel $text
    close $channel
    set channel [open [file join $::cases $kind run.log]]
    set text [read $channel]
    close $channel
    if {$figure ne "" && ![regsub -line "^$figure = \\S+$" $text "$figure = $value" text]} {
        error "the case $kind prints no $figure"
    }
    set channel [open [file join $path run.log] w]
    puts -nonewline $channel $text
    close $channel
}

# a fresh spec folder
proc spec {name} {
    set path [file join $::folder $name]
    file delete -force $path
    file mkdir $path
    return $path
}

# the small configuration's three samples a corner, each seed switching and
# with the given margins unless told otherwise
proc small {name {margins {20 30 40}} {switched {1 1 1}}} {
    set path [spec $name]
    foreach corner {slow sf_cold} {
        foreach seed {1 2 3} margin $margins state $switched {
            sample $path switching $corner $seed [expr {$state ? "switched" : "not_switched"}]
            if {$margin eq "limit"} {
                sample $path margin $corner $seed margin_limit
            } else {
                sample $path margin $corner $seed margin margin_mv $margin
            }
        }
    }
    return $path
}

# the first line that matches, trimmed, with its spaces closed up
proc line {text pattern} {
    foreach one [split $text \n] {
        set one [regsub -all {\s+} [string trim $one] " "]
        if {[string match $pattern $one]} {
            return $one
        }
    }
    return "no line matches $pattern"
}

# the lines of one group of rows, from its heading to the blank line
proc group {text name} {
    set start [string first "\n$name" "\n$text"]
    if {$start < 0} {
        return ""
    }
    return [lindex [regexp -inline {^[^\n]*(?:\n[^\n]+)*} [string range $text $start end]] 0]
}

# the specification's own rows
test rows-specification {the Monte Carlo rows of the configuration are read: the specification's three and the project's row for ivlsdfrbp_1} -body {
    lmap row [mismatch::rows signoff/ivlsreg.toml] {
        list [dict get $row name] [dict get $row bench] [dict get $row samples] [dict get $row statistic] [dict get $row corners]
    }
} -result {{switching_yield switching 300 worst {slow sf_cold}} {contention_margin margin 100 3sigma {slow sf_cold}} {contention_margin_sigma margin 100 sigma {slow sf_cold}} {switching_yield_lsdfrbp switching_lsdfrbp_1 300 worst slow}}

test rows-folder-name {a sample's folder is named as signoff names it} -body {
    mismatch::point_prefix sf_cold [dict get [lindex [mismatch::rows signoff/ivlsreg.toml] 0] at]
} -result sf_cold_temp_-40_vdd_0.95_vddh_3.6_sample_

# the bound against hand calculations
test bound-all-pass {300 of 300 gives 0.05^(1/300), 99.0 %} -body {
    set bound [mismatch::lower_bound 300 300]
    list [expr {abs($bound - 0.05 ** (1.0 / 300)) < 1e-9}] [format %.1f [expr {100 * $bound}]]
} -result {1 99.0}

test bound-one-failure {299 of 300 solves p^300 + 300 p^299 (1 - p) = 0.05} -body {
    set p [mismatch::lower_bound 299 300]
    set tail [expr {$p ** 300 + 300 * $p ** 299 * (1 - $p)}]
    list [expr {abs($tail - 0.05) < 1e-9}] [format %.2f [expr {100 * $p}]]
} -result {1 98.43}

test bound-200 {199 of 200 shows only 97.6 %, so a mean row at 99.5 % over 200 samples is too weak} -body {
    format %.1f [expr {floor(1000 * [mismatch::lower_bound 199 200]) / 10}]
} -result 97.6

test bound-none {no passes bound nothing} -body {
    mismatch::lower_bound 0 300
} -result 0.0

test bound-garbled {more passes than samples fail} -body {
    mismatch::lower_bound 301 300
} -returnCodes error -result {no bound for 301 passed of 300}

# a yield with a sample that does not switch
test yield-one-failing {a sample that does not switch is listed with its seed, and 299 of 300 bounds the yield} -body {
    set path [spec yield]
    for {set seed 1} {$seed <= 300} {incr seed} {
        sample $path switching slow $seed [expr {$seed == 17 ? "not_switched" : "switched"}]
    }
    set text [mismatch::report $cases/yield.toml $path]
    list [line $text "slow *"] [line $text "*sample 17*"] [regexp -all {seed \d+\)} $text]
} -result {{slow 300 1 99.67 98.42} {slow sample 17 (seed 17): switched = 0, outside at least 1} 1}

test yield-all-pass {three of three switching bound the yield at 0.05^(1/3)} -body {
    set text [mismatch::report $cases/small.toml [small passing]]
    list [line $text "switching_yield*"] [line $text "sf_cold *"] [line $text "*failing samples*"]
} -result {{switching_yield: switching.switched, 3 samples a corner} {sf_cold 3 0 100.00 36.84} {failing samples: none}}

# margins just past the limit, mean less 3 sigma = 30.03 - 3 * 10 and 29.97 - 3 * 10
test margin-just-met {a mean less 3 sigma of +0.03 mV meets 0} -body {
    set text [group [mismatch::report $cases/small.toml [small met {20.03 30.03 40.03}]] contention_margin]
    list [line $text "sf_cold *"] [line $text "contention_margin, 3sigma*"]
} -result {{sf_cold 3 3 30.03 10.00 0.03 20.03 1} {contention_margin, 3sigma at least 0: met at slow (0.03), met at sf_cold (0.03)}}

test margin-just-missed {a mean less 3 sigma of -0.03 mV misses 0, and no sample lies below 0} -body {
    set text [group [mismatch::report $cases/small.toml [small missed {19.97 29.97 39.97}]] contention_margin]
    list [line $text "contention_margin, 3sigma*"] [line $text "*failing samples*"]
} -result {{contention_margin, 3sigma at least 0: missed at slow (-0.03), missed at sf_cold (-0.03)} {failing samples: none}}

test margin-hand {10, 20 and 30 mV give a mean of 20, a sigma of 10 and -10 below 3 sigma} -body {
    line [group [mismatch::report $cases/small.toml [small hand {10 20 30}]] contention_margin] "slow *"
} -result {slow 3 3 20.00 10.00 -10.00 10.00 1}

test margin-worst-first {the least margin is found as the first sample} -body {
    line [group [mismatch::report $cases/small.toml [small first {5 20 30}]] contention_margin] "slow *"
} -result {slow 3 3 18.33 12.58 -19.42 5.00 1}

test margin-worst-second {the least margin is found as the second sample} -body {
    line [group [mismatch::report $cases/small.toml [small second {20 5 30}]] contention_margin] "slow *"
} -result {slow 3 3 18.33 12.58 -19.42 5.00 2}

test margin-negative {a sample that does not switch at VDDL_min is listed} -body {
    line [mismatch::report $cases/small.toml [small negative {-4 20 30}]] "slow sample 1 *"
} -result {slow sample 1 (seed 1): margin_mv = -4, outside at least 0}

test margin-limit {a sample at a search limit is listed, and leaves the row unmeasured} -body {
    set text [mismatch::report $cases/small.toml [small limit {20 limit 30}]]
    list [line $text "slow sample 2 *"] [line $text "contention_margin, 3sigma*"]
} -result {{slow sample 2 (seed 2): no margin_mv, the sample still switched at the search limit of 0.65 V} {contention_margin, 3sigma at least 0: not measured at slow, not measured at sf_cold}}

test rows-named {only the named rows are read, so a run of one bench can be reported} -body {
    set path [small named]
    file delete -force [file join $path margin]
    line [mismatch::report $cases/small.toml $path switching_yield] "*:*"
} -result {switching_yield: switching.switched, 3 samples a corner}

test rows-unknown {a named row that the configuration lacks fails} -body {
    mismatch::report $cases/small.toml [small unknown] switching
} -returnCodes error -result {tests/cases/mismatch/small.toml has no row switching with samples; it has switching_yield, contention_margin, contention_margin_sigma}

# inputs that can't be read
test missing-row {a row whose bench left no samples fails} -body {
    set path [small missing_row]
    file delete -force [file join $path margin]
    mismatch::report $cases/small.toml $path
} -returnCodes error -match glob -result {no samples of row contention_margin: */missing_row/margin does not exist}

test missing-corner {a corner with no samples fails} -body {
    set path [small missing_corner]
    foreach sample [glob [file join $path switching sf_cold_*]] {
        file delete -force $sample
    }
    mismatch::report $cases/small.toml $path
} -returnCodes error -match glob -result {no samples of row switching_yield at sf_cold: nothing in */switching is named sf_cold_temp_-40_vdd_0.95_vddh_3.6_sample_N}

test missing-sample {a corner with fewer samples than the row fails} -body {
    set path [small missing_sample]
    file delete -force [file join $path margin slow_temp_-40_vdd_0.95_vddh_3.6_sample_3]
    mismatch::report $cases/small.toml $path
} -returnCodes error -match glob -result {row contention_margin has 3 samples a corner, and */margin holds 2 at slow}

test missing-figure {a sample that prints neither its figure nor a failure fails} -body {
    set path [small missing_figure]
    sample $path switching slow 2 no_figure
    mismatch::report $cases/small.toml $path
} -returnCodes error -match glob -result {*slow_temp_-40_vdd_0.95_vddh_3.6_sample_2/run.log prints neither switched nor a failed: line}

test missing-seed {a sample whose deck has no seed fails} -body {
    set path [small missing_seed]
    sample $path switching sf_cold 3 no_seed
    mismatch::report $cases/small.toml $path
} -returnCodes error -match glob -result {*sf_cold_temp_-40_vdd_0.95_vddh_3.6_sample_3/run.sp gives no .option seed=N}

test garbled-figure {a figure that is not a number fails with its line} -body {
    set path [small garbled_figure]
    sample $path margin slow 1 margin_garbled
    mismatch::report $cases/small.toml $path
} -returnCodes error -match glob -result {*sample_1/run.log: margin_mv is not a number: margin_mv = 78.7.5}

test garbled-configuration {a configuration line that is not a key and a value fails with its place} -body {
    mismatch::rows $cases/garbled.toml
} -returnCodes error -result {tests/cases/mismatch/garbled.toml:7: not a key and a value: samples 300}

test missing-configuration {a missing configuration fails} -body {
    mismatch::rows $cases/none.toml
} -returnCodes error -result {no configuration tests/cases/mismatch/none.toml}

# the benches on the schematic at ss and -40 C: the margin's lowest VDD
# switches in the switching bench, and 4 mV below it does not
test bench-margin {the margin bench's lowest switching VDD agrees with the switching bench} -body {
    lassign [bench benches/ivls_lh_1_margin.sp] status output
    set margin [printed $output margin_mv]
    set lowest [printed $output lowest_switching_v]
    set states {}
    foreach vdd [list $lowest [expr {$lowest - 0.004}]] {
        set path [edited benches/ivls_lh_1_switching.sp $folder/switching.sp [list \
            {^\.param vdd=\S+ } ".param vdd=$vdd "]]
        lassign [bench $path] status switching
        lappend states [printed $switching switched] [printed $switching tpd_rise_ns]
    }
    list [expr {abs($margin - (0.95 - $lowest) * 1e3) < 1e-6}] [expr {$margin > 40 && $margin < 120}] \
        [lindex $states 0] [expr {[lindex $states 1] <= 10}] [lindex $states 2] [expr {[lindex $states 3] > 9}]
} -result {1 1 1 1 0 1}

test bench-margin-limit {a sample that still switches at the search limit prints no margin} -body {
    set path [edited benches/ivls_lh_1_margin.sp $folder/limit.sp {
        {^let centre = \S+$} "let centre = 1.2"
        {^let limit = \S+$} "let limit = 0"
    }]
    lassign [bench $path] status output
    list $status [printed $output margin_mv] [regexp -line -inline {^failed: .*} $output]
} -result {0 {} {{failed: the sample still switched at the search limit of 1.14 V}}}

file delete -force $folder
cleanupTests
