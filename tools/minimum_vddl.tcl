source [file join [file dirname [file dirname [file normalize [info script]]]] char spice.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] char wave.tcl]
source [file join [file dirname [file normalize [info script]]] mismatch.tcl]

namespace eval minimum_vddl {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # 100 nA per square
    variable width 1.0e-6
    variable length 0.45e-6
    variable target [expr {100e-9 * $width / $length}]
    variable overdrive 0.2
    variable spread_sigmas 3

    # the study's points first, then two for comparison
    variable points {
        {ss -40} {sf -40} {ss 125} {tt 25}
    }

    # 500 samples give sigma to about 3 % (one standard error) in about 10 CPU-s a process
    variable seed 11
    variable samples 500
}

# the deck's text with each pattern replaced; a pattern that matches nothing
# is an error, so that a changed deck is never run unedited
proc minimum_vddl::deck {name edits} {
    variable root
    set path [file join $root benches $name]
    if {![file readable $path]} {
        error "no deck $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    foreach {pattern replacement} $edits {
        if {![regsub -line -all $pattern $text $replacement text]} {
            error "no line of $path matches $pattern"
        }
    }
    return $text
}

# rows {VGS current} of a sweep that wrdata wrote, under a line of names
proc minimum_vddl::sweep {path} {
    lassign [wave::read $path sweep] names rows
    if {[llength $names] != 2} {
        error "$path has [llength $names] columns, not a VGS and a current"
    }
    foreach row [lrange $rows 1 end] previous [lrange $rows 0 end-1] {
        if {[lindex $row 0] <= [lindex $previous 0]} {
            error "$path: VGS does not rise after [lindex $previous 0] V"
        }
    }
    return $rows
}

# VGS at which the current first rises through target, between two rows
proc minimum_vddl::threshold {path {target ""}} {
    if {$target eq ""} {
        set target $minimum_vddl::target
    }
    set rows [sweep $path]
    set crossings [wave::crossings $rows 1 $target rise]
    if {![llength $crossings]} {
        error [format "%s: the current never rises through %.6g A from VGS %g to %g V" \
            $path $target [lindex $rows 0 0] [lindex $rows end 0]]
    }
    return [lindex $crossings 0]
}

# constant-current threshold of the nominal device at one point
proc minimum_vddl::nominal {folder process temp} {
    set text [deck hv_nmos_threshold.sp [list \
        {^\.lib cornerMOShv\.lib \S+$} ".lib cornerMOShv.lib mos_$process" \
        {^\.temp \S+$} ".temp $temp"]]
    set here [file join $folder ${process}_$temp]
    file delete -force $here
    spice::run $here threshold $text
    return [threshold [file join $here hv_nmos_sweep.txt]]
}

# one ngspice run of count mismatch samples; their thresholds
proc minimum_vddl::samples {folder process temp count seed} {
    set text [deck hv_nmos_threshold_spread.sp [list \
        {^\.lib cornerMOShv\.lib \S+$} ".lib cornerMOShv.lib mos_${process}_mismatch" \
        {^\.temp \S+$} ".temp $temp" \
        {^setseed \S+$} "setseed $seed" \
        {^let samples = \S+$} "let samples = $count"]]
    set here [file join $folder ${process}_${temp}_mismatch]
    file delete -force $here
    spice::run $here spread $text
    set thresholds {}
    for {set sample 0} {$sample < $count} {incr sample} {
        lappend thresholds [threshold [file join $here hv_nmos_sample_$sample.txt]]
    }
    return $thresholds
}

# mean and sample standard deviation, by mismatch::statistics, refusing a set
# in which no mismatch was drawn
proc minimum_vddl::statistics {values} {
    set result [mismatch::statistics $values]
    if {[llength [lsort -unique -real $values]] == 1} {
        error "all [llength $values] samples agree, so no mismatch was drawn"
    }
    return $result
}

# the kit's 1-sigma threshold mismatch of the device, from its delvto_mm
proc minimum_vddl::kit_sigma {} {
    variable width
    variable length
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models sg13g2_moshv_mismatch.lib]
    if {![file readable $path]} {
        error "no kit mismatch file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.param\s+sg13g2_hv_nmos_delvto_mm\s*=\s*(\S+)} $text -> delvto]
        || ![string is double -strict $delvto]} {
        error "$path gives no sg13g2_hv_nmos_delvto_mm"
    }
    return [expr {$delvto / sqrt($width * $length * 1e12)}]
}

# threshold plus overdrive plus the spread at each process; the worst wins,
# the first on a tie
proc minimum_vddl::total {figures} {
    variable overdrive
    variable spread_sigmas
    set worst ""
    foreach {process values} $figures {
        foreach key {threshold sigma} {
            if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]} {
                error "$process has no $key"
            }
        }
        set sum [expr {[dict get $values threshold] + $overdrive + $spread_sigmas * [dict get $values sigma]}]
        if {$worst eq "" || $sum > [lindex $worst 1]} {
            set worst [list $process $sum]
        }
    }
    if {$worst eq ""} {
        error "no process to take VDDL_min from"
    }
    return $worst
}

proc minimum_vddl::study {folder output} {
    variable points
    variable samples
    variable seed
    variable target
    variable overdrive
    variable spread_sigmas

    file mkdir $folder
    set lines [list "# constant-current threshold of sg13_hv_nmos, W/L = 1.0/0.45 um, VDS 0.1 V, at [format %.1f [expr {$target * 1e9}]] nA" \
        "process  temp_c  threshold_v"]
    foreach point $points {
        lassign $point process temp
        set threshold [nominal $folder $process $temp]
        dict set thresholds $process,$temp $threshold
        lappend lines [format "%-8s %6s  %.4f" $process $temp $threshold]
    }

    set kit [kit_sigma]
    lappend lines "" "# spread at -40 C: $samples samples from seed $seed, kit mismatch models" \
        "process  mean_v  sigma_mv  kit_delvto_sigma_mv"
    set figures {}
    foreach process {ss sf} {
        lassign [statistics [samples $folder $process -40 $samples $seed]] mean sigma
        dict set figures $process [dict create threshold [dict get $thresholds $process,-40] sigma $sigma]
        lappend lines [format "%-8s %.4f  %8.2f  %19.2f" $process $mean [expr {$sigma * 1e3}] [expr {$kit * 1e3}]]
    }

    lappend lines "" "# VDDL_min: threshold + overdrive + $spread_sigmas sigma, at -40 C" \
        "process  threshold_v  overdrive_v  spread_v  vddl_min_v"
    dict for {process values} $figures {
        set spread [expr {$spread_sigmas * [dict get $values sigma]}]
        set sum [expr {[dict get $values threshold] + $overdrive + $spread}]
        lappend lines [format "%-8s %11.4f  %11.3f  %8.4f  %10.4f" $process [dict get $values threshold] $overdrive $spread $sum]
    }
    lassign [total $figures] worst sum
    set values [dict get $figures $worst]
    lappend lines "" [format "vddl_min_v %.4f = %.4f + %.3f + %.4f, at %s, the worse" $sum \
        [dict get $values threshold] $overdrive [expr {$spread_sigmas * [dict get $values sigma]}] $worst]

    set channel [open $output w]
    puts $channel [join $lines \n]
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tools/minimum_vddl.tcl FOLDER OUTPUT"
        exit 2
    }
    if {[catch {minimum_vddl::study {*}$argv} message]} {
        puts stderr "minimum_vddl: $message"
        exit 1
    }
}
