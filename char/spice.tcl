namespace eval spice {
    # the corners of signoff/ivlsreg.limits.toml that have a Liberty
    variable corners {
        typ {process tt vdd 1.20 vddh 3.30 temp 25 library ivlsreg_typ_1p20V_3p30V_25C}
        slow {process ss vdd 1.08 vddh 3.00 temp 125 library ivlsreg_slow_1p08V_3p00V_125C}
        fast {process ff vdd 1.32 vddh 3.60 temp -40 library ivlsreg_fast_1p32V_3p60V_m40C}
    }

    # the options with which signoff simulates an arc again, so that both see
    # the same solver
    variable options "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=3.05e-10"

    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc spice::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "no corner '$name'; the corners are [dict keys $corners]"
    }
    return [dict get $corners $name]
}

# model and supply lines of a deck at a corner, with the cell's extracted netlist
proc spice::header {title corner netlist} {
    variable options
    set values [corner $corner]
    set process [dict get $values process]
    if {![file readable $netlist]} {
        error "no netlist $netlist"
    }
    set lines [list "* $title at $corner" \
        ".lib cornerMOSlv.lib mos_$process" \
        ".lib cornerMOShv.lib mos_$process" \
        ".temp [dict get $values temp]" \
        ".param vdd=[dict get $values vdd] vddh=[dict get $values vddh]" \
        ".include \"[file normalize $netlist]\"" \
        ".option $options"]
    return [join $lines \n]
}

# runs a deck in folder, one thread, and returns ngspice's output; a run that
# fails, or that prints an error, stops the caller with the deck's name
proc spice::run {folder name text} {
    variable root
    file mkdir $folder
    file copy -force [file join $root .spiceinit] [file join $folder .spiceinit]
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec env PDK=ihp-sg13g2 ngspice -b $name.sp </dev/null 2>@1} output]
    cd $here
    set channel [open [file join $folder $name.log] w]
    puts $channel $output
    close $channel
    if {$status} {
        error "ngspice stopped on $deck: [lindex [split [string trim $output] \n] end]"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M} $line]
            || [string match "*could not find a valid modelname*" $line]
            || [string match "*no simulations run*" $line]} {
            error "ngspice on $deck: [string trim $line]"
        }
    }
    return $output
}

# a piecewise-linear source from {time value} pairs
proc spice::pwl {points} {
    set pairs {}
    foreach {time value} $points {
        lappend pairs [format "%.6g %.6g" $time $value]
    }
    return "pwl([join $pairs { }])"
}

# a straight ramp from one level to another whose 20 to 80 % slew is slew,
# the way signoff drives an input
proc spice::ramp {start from to slew} {
    set span [expr {$slew / 0.6}]
    return [list $start $from [expr {$start + $span}] $to]
}
