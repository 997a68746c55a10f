namespace eval contention {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # ivls_lh_1's pull-down and latch PMOS, W and L in um, and the |VGS|
    # window where each works at the switching point
    variable devices {
        nmos {model sg13_hv_nmos width 2.00 length 0.45 from 0.85 to 1.05}
        pmos {model sg13_hv_pmos width 0.30 length 2.00 from 3.00 to 3.60}
    }

    # the contention point
    variable vddh 3.6
    variable vddl_min 0.95
    variable temp -40
    variable processes {ss sf}

    # flip searches, pull-down fingers down to the kit's 0.15 um
    variable window 1e-6
    variable vdd_bracket {0.70 0.95}
    variable vdd_resolution 0.002
    variable scale_bracket {0.15 0.55}
    variable scale_resolution 0.004

    # maximum time step in place of the flip deck's own, when set
    variable step ""

    variable transients 0
}

# square law

proc contention::positive {name value} {
    if {![string is double -strict $value] || $value <= 0} {
        error "$name must be a positive number, not $value"
    }
}

# saturation current; none at or below threshold
proc contention::current {k width length vgs vt} {
    positive W $width
    positive L $length
    if {$vgs <= $vt} {
        return 0.0
    }
    expr {$k / 2.0 * $width / $length * ($vgs - $vt) ** 2}
}

# 1 when the pull-down's current is the larger, so the latch flips
proc contention::flips {nmos pmos} {
    expr {$nmos > $pmos}
}

# the least (W/L)_N whose current at VDDL matches pmos
proc contention::bound {pmos kn vddl vtn} {
    if {$vddl <= $vtn} {
        error "VDDL $vddl V is not above Vtn $vtn V, so no NMOS width wins"
    }
    expr {$pmos / ($kn / 2.0 * ($vddl - $vtn) ** 2)}
}

# the VDDL at which the NMOS's current equals pmos
proc contention::lowest {pmos kn width length vtn} {
    positive W $width
    positive L $length
    expr {$vtn + sqrt($pmos / ($kn / 2.0 * $width / $length))}
}

# worked examples

# k is mu*Cox, where the lesson gives mu*Cox/2
proc contention::worked {} {
    set principles [dict create \
        nmos [current 200e-6 4 0.18 0.8 0.4] \
        pmos [current 80e-6 1 0.35 3.3 0.5]]
    set pmos [current 80e-6 4 1 1.8 0.4]
    set shifters [dict create \
        nmos [current 200e-6 6 1 0.8 0.35] \
        pmos $pmos \
        bound [bound $pmos 200e-6 0.8 0.35]]
    return [dict create principles $principles shifters $shifters]
}

proc contention::verdict {currents} {
    if {[flips [dict get $currents nmos] [dict get $currents pmos]]} {
        return "the NMOS wins and the latch flips"
    }
    return "the PMOS wins and the latch does not flip"
}

proc contention::examples {} {
    set worked [worked]
    set principles [dict get $worked principles]
    set shifters [dict get $worked shifters]

    set lines {}
    lappend lines "Level Shifter Principles, contention exercise" \
        "  mu_n Cox/2 = 100 uA/V^2 (k_n = 200 uA/V^2), (W/L)_N = 4/0.18, VDDL = 0.8 V, Vtn = 0.4 V" \
        "  mu_p Cox/2 = 40 uA/V^2 (k_p = 80 uA/V^2), (W/L)_P = 1/0.35, VDDH = 3.3 V, |Vtp| = 0.5 V" \
        [format "  I_N = %.0f uA against I_P = %.0f uA: %s" \
            [expr {[dict get $principles nmos] * 1e6}] [expr {[dict get $principles pmos] * 1e6}] \
            [verdict $principles]] \
        "" \
        "Level Shifters, worked example" \
        "  k_n = 200 uA/V^2, (W/L)_N = 6, VDD_L = 0.8 V, V_tn = 0.35 V" \
        "  k_p = 80 uA/V^2, (W/L)_P = 4, VDD_H = 1.8 V, |V_tp| = 0.4 V" \
        [format "  I_N = %.1f uA against I_P = %.1f uA: %s" \
            [expr {[dict get $shifters nmos] * 1e6}] [expr {[dict get $shifters pmos] * 1e6}] \
            [verdict $shifters]] \
        [format "  (W/L)_N must exceed %.1f" [dict get $shifters bound]]
    return [join $lines \n]
}

# sweeps and fits

# names and rows of a DC sweep that wrdata wrote
proc contention::sweep {path} {
    wave::read $path sweep
}

# {|VGS| current} pairs of one column of a sweep
proc contention::points {sweep column} {
    lassign $sweep names rows
    set index [lsearch -exact $names $column]
    if {$index < 1} {
        error "the sweep has no column $column, only [lrange $names 1 end]"
    }
    lmap row $rows {list [expr {abs([lindex $row 0])}] [expr {abs([lindex $row $index])}]}
}

# k and Vt by least squares of sqrt(I) against |VGS| inside from..to
proc contention::fit {points width length from to} {
    positive W $width
    positive L $length
    set window {}
    foreach point $points {
        lassign $point vgs current
        if {$vgs >= $from - 1e-9 && $vgs <= $to + 1e-9} {
            if {$current <= 0} {
                error "no current at |VGS| = $vgs V, inside the window $from to $to V"
            }
            lappend window $point
        }
    }

    # two unknowns, and one point more to judge the fit by
    set count [llength $window]
    if {$count < 3} {
        error "the window $from to $to V holds $count points; a fit of k and Vt needs 3"
    }

    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach point $window {
        lassign $point vgs current
        set rooted [expr {sqrt($current)}]
        set sx [expr {$sx + $vgs}]
        set sy [expr {$sy + $rooted}]
        set sxx [expr {$sxx + $vgs * $vgs}]
        set sxy [expr {$sxy + $vgs * $rooted}]
    }
    set spread [expr {$count * $sxx - $sx * $sx}]
    if {$spread <= 0} {
        error "the window $from to $to V holds one gate voltage only"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $spread}]
    if {$slope <= 0} {
        error "the current does not rise with |VGS| in the window $from to $to V"
    }
    set intercept [expr {($sy - $slope * $sx) / $count}]
    set k [expr {2.0 * $slope ** 2 * $length / $width}]
    set vt [expr {-$intercept / $slope}]

    dict create k $k vt $vt from $from to $to points $count error [worst $k $width $length $vt $window]
}

# the largest of |I_fit - I| / I over points
proc contention::worst {k width length vt points} {
    set worst 0.0
    foreach point $points {
        lassign $point vgs current
        set deviation [expr {abs([current $k $width $length $vgs $vt] - $current) / $current}]
        set worst [expr {max($worst, $deviation)}]
    }
    return $worst
}

# flip searches

# time from A's first crossing of vdd/2 to X's next crossing of vddh/2 on
# each edge, empty where X does not follow; rows hold time, v(a) and v(x)
proc contention::delays {rows vdd vddh} {
    set result {}
    foreach edge {rise fall} {
        set start [lindex [wave::crossings $rows 1 [expr {$vdd / 2.0}] $edge] 0]
        if {$start eq ""} {
            error "A never crosses [expr {$vdd / 2.0}] V on its $edge"
        }
        set delay ""
        foreach time [wave::crossings $rows 2 [expr {$vddh / 2.0}] $edge] {
            if {$time > $start} {
                set delay [expr {$time - $start}]
                break
            }
        }
        dict set result $edge $delay
    }
    return $result
}

# 1 when X follows A within window on both edges
proc contention::flipped {delays window} {
    dict for {edge delay} $delays {
        if {$delay eq "" || $delay > $window} {
            return 0
        }
    }
    return 1
}

# the lowest value in low..high at which decide gives 1, to within
# resolution; decide must give 0 at low and 1 at high
proc contention::bisect {decide low high resolution} {
    set below [{*}$decide $low]
    set above [{*}$decide $high]
    if {$below || !$above} {
        set states [lmap state [list $below $above] {expr {$state ? "flips" : "does not flip"}}]
        error "the bracket $low to $high does not hold the flip point: the latch [lindex $states 0] at $low\
            and [lindex $states 1] at $high"
    }
    while {$high - $low > $resolution * (1 + 1e-9)} {
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$decide $middle]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $high
}

# text with every match of pattern replaced; a pattern that matches nothing fails
proc contention::edit {text pattern replacement} {
    if {![regsub -line -all $pattern $text $replacement text]} {
        error "no line matches $pattern"
    }
    return $text
}

proc contention::readtext {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc contention::writetext {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# fits of both devices at one process, for each temperature of the sweep deck
proc contention::characterise {process folder} {
    variable root
    variable devices
    set text [readtext [file join $root benches contention_sweep.sp]]
    set text [edit $text {^\.lib cornerMOShv\.lib mos_tt$} ".lib cornerMOShv.lib mos_$process"]
    set text [edit $text {^(\S.*), tt$} "\\1, $process"]
    set here [file join $folder sweep_$process]
    spice::run $here contention_sweep $text
    set fits {}
    foreach temp {25 -40} label {25 m40} {
        set sweep [sweep [file join $here contention_sweep_$label.txt]]
        dict for {device values} $devices {
            dict with values {
                dict set fits $temp $device [fit [points $sweep $device] $width $length $from $to]
            }
        }
    }
    return $fits
}

# delays of one transient of the flip deck on netlist
proc contention::transient {folder netlist process vdd} {
    variable root
    variable vddh
    variable step
    variable transients
    set text [readtext [file join $root benches ivls_lh_1_flip.sp]]
    set text [edit $text {^\.include cells/ivls_lh_1/ivls_lh_1\.spice$} ".include \"[file normalize $netlist]\""]
    set text [edit $text {^(\.lib cornerMOS[lh]v\.lib) mos_ss$} "\\1 mos_$process"]
    set text [edit $text {^(\S.*) at ss,} "\\1 at $process,"]
    set text [edit $text {^\.param vdd=0\.95 } [format ".param vdd=%.6g " $vdd]]
    if {$step ne ""} {
        set text [edit $text {^tran (\S+) (\S+) 0 \S+$} [format "tran \\1 \\2 0 %.6g" $step]]
    }
    file delete [file join $folder ivls_lh_1_flip.txt]
    spice::run $folder flip $text
    incr transients
    set rows [lindex [wave::read [file join $folder ivls_lh_1_flip.txt]] 1]
    delays $rows $vdd $vddh
}

proc contention::flip {folder netlist process vdd} {
    variable window
    flipped [transient $folder $netlist $process $vdd] $window
}

# a copy of the schematic with both pull-downs scaled in width
proc contention::scaled {folder scale} {
    variable root
    variable devices
    set width [dict get $devices nmos width]
    set text [readtext [file join $root cells ivls_lh_1 ivls_lh_1.spice]]
    set text [edit $text {^(XMN[12] .* sg13_hv_nmos) w=2\.00u } [format "\\1 w=%.5gu " [expr {$scale * $width}]]]
    file mkdir $folder
    set path [file join $folder ivls_lh_1.spice]
    writetext $path $text
    return $path
}

proc contention::flip_scaled {folder process vdd scale} {
    flip $folder [scaled $folder $scale] $process $vdd
}

# the square law's two figures at one process, from its fits
proc contention::predict {fits} {
    variable devices
    variable vddh
    variable vddl_min
    set nmos [dict get $fits nmos]
    set pmos [dict get $fits pmos]
    set current [current [dict get $pmos k] [dict get $devices pmos width] [dict get $devices pmos length] \
        $vddh [dict get $pmos vt]]
    set lowest [lowest $current [dict get $nmos k] [dict get $devices nmos width] \
        [dict get $devices nmos length] [dict get $nmos vt]]
    set bound [bound $current [dict get $nmos k] $vddl_min [dict get $nmos vt]]
    dict create pmos $current vdd $lowest bound $bound
}

# a search, with what was searched named in its failure
proc contention::search {label decide bracket resolution} {
    if {[catch {bisect $decide {*}$bracket $resolution} result]} {
        error "$label: $result"
    }
    return $result
}

proc contention::study {folder report} {
    variable root
    variable devices
    variable temp
    variable processes
    variable vddh
    variable vddl_min
    variable window
    variable step
    variable vdd_bracket
    variable vdd_resolution
    variable scale_bracket
    variable scale_resolution
    variable transients
    set transients 0
    file delete -force $folder

    foreach process {tt ss sf} {
        dict set fits $process [characterise $process $folder]
    }

    set schematic [file join $root cells ivls_lh_1 ivls_lh_1.spice]
    set extracted [file join $root build extracted ivls_lh_1.spice]
    if {![file readable $extracted]} {
        error "no $extracted; run make extract first"
    }
    set ratio [expr {[dict get $devices nmos width] / [dict get $devices nmos length]}]
    foreach process $processes {
        dict set results $process predicted [predict [dict get $fits $process $temp]]
        foreach view {schematic extracted} {
            dict set results $process $view [search "$process, lowest flipping VDD of the $view" \
                [list contention::flip [file join $folder vdd_${view}_$process] [set $view] $process] \
                $vdd_bracket $vdd_resolution]
        }
        set scale [search "$process, pull-down scale at $vddl_min V" \
            [list contention::flip_scaled [file join $folder scale_$process] $process $vddl_min] \
            $scale_bracket $scale_resolution]
        dict set results $process scale $scale
        dict set results $process bound [expr {$scale * $ratio}]
    }

    regexp -line {^tran \S+ (\S+)u 0 (\S+)n$} [readtext [file join $root benches ivls_lh_1_flip.sp]] -> stop written
    if {$step ne ""} {
        set written [format %g [expr {$step * 1e9}]]
    }

    set lines {}
    lappend lines "Square-law fits of I = (k/2)(W/L)(|VGS| - Vt)^2 to ngspice DC sweeps (benches/contention_sweep.sp)." \
        "The NMOS drain is at 3.6 V, and the PMOS drain at 0 V with source and body at 3.6 V, so both are saturated." \
        "k is mu*Cox. The error is the largest of |I_fit - I| / I over the points of the window." \
        "" \
        [format "%-13s %-10s %-7s %6s  %-14s %6s %11s %7s %10s" \
            device "W/L (um)" process "T (C)" "|VGS| window" points "k (uA/V^2)" "Vt (V)" "error (%)"]
    dict for {device values} $devices {
        foreach process {tt ss sf} {
            foreach condition {25 -40} {
                set fit [dict get $fits $process $condition $device]
                lappend lines [format "%-13s %-10s %-7s %6s  %-14s %6d %11.1f %7.3f %10.1f" \
                    [dict get $values model] \
                    [format %.2f/%.2f [dict get $values width] [dict get $values length]] \
                    $process $condition \
                    [format "%.2f to %.2f V" [dict get $fit from] [dict get $fit to]] \
                    [dict get $fit points] [expr {[dict get $fit k] * 1e6}] [dict get $fit vt] \
                    [expr {[dict get $fit error] * 100}]]
            }
        }
    }

    lappend lines "" \
        "The square law predicts from the -40 C fits, with I_P the latch PMOS's current at |VGS| = VDDH = $vddh V." \
        "ngspice simulates ivls_lh_1 at $temp C and VDDH $vddh V (benches/ivls_lh_1_flip.sp). The latch flips when X" \
        "crosses VDDH/2 within [format %g [expr {$window * 1e6}]] us of A crossing VDD/2, on both edges, into 10 fF. Each ngspice figure is" \
        "the lowest value that flips, found by bisection of VDD from [lindex $vdd_bracket 0] to [lindex $vdd_bracket 1] V to [format %g [expr {$vdd_resolution * 1e3}]] mV, and of a" \
        "scale on both pull-down widths (l and ng kept) from [lindex $scale_bracket 0] to [lindex $scale_bracket 1] to [format %g $scale_resolution], at VDD = $vddl_min V." \
        "" \
        [format "%-7s %-26s %11s %10s %11s %10s" \
            process figure "square law" schematic difference extracted]
    foreach process $processes {
        set result [dict get $results $process]
        set predicted [dict get $result predicted]
        lappend lines \
            [format "%-7s %-26s %11.3f %10.3f %+11.3f %10.3f" $process "lowest flipping VDD (V)" \
                [dict get $predicted vdd] [dict get $result schematic] \
                [expr {[dict get $predicted vdd] - [dict get $result schematic]}] [dict get $result extracted]] \
            [format "%-7s %-26s %11.2f %10.2f %+11.2f %10s" $process "(W/L)_N bound at $vddl_min V" \
                [dict get $predicted bound] [dict get $result bound] \
                [expr {[dict get $predicted bound] - [dict get $result bound]}] "-"]
    }
    lappend lines "" \
        "The drawn (W/L)_N is [format %.2f $ratio] (2.00/0.45 um in two fingers).\
            The schematic's bound is at a scale of [join [lmap process $processes {format "%.3f at %s" \
            [dict get $results $process scale] $process}] { and }]." \
        "I_P is [join [lmap process $processes {format "%.2f uA at %s" \
            [expr {[dict get $results $process predicted pmos] * 1e6}] $process}] { and }]." \
        "ngspice ran 3 decks of 2 DC sweeps of 361 points each and $transients transients of $stop us with a $written ns maximum step."

    file mkdir [file dirname $report]
    writetext $report.part "[join $lines \n]\n"
    file rename -force $report.part $report
    return $results
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    source [file join $contention::root char wave.tcl]
    source [file join $contention::root char spice.tcl]
    set usage "usage: tclsh tools/contention.tcl examples | study FOLDER REPORT"
    switch -- [lindex $argv 0] {
        examples {
            if {[llength $argv] != 1} {
                puts stderr $usage
                exit 2
            }
            puts [contention::examples]
        }
        study {
            if {[llength $argv] != 3} {
                puts stderr $usage
                exit 2
            }
            if {[catch {contention::study {*}[lrange $argv 1 end]} message]} {
                puts stderr "contention: $message"
                exit 1
            }
        }
        default {
            puts stderr $usage
            exit 2
        }
    }
}
