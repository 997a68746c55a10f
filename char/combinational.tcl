namespace eval combinational {
    # half a period of the two-edge transient, long enough for the slowest
    # output at the largest load to settle at every corner
    variable half 10e-9
    variable lead 1e-9
    variable step 10e-12
    # a tenth of it moves no delay by 1 % (tests/char.test)
    variable max_step 1e-9
}

# Every point of the table is one transient in which the input rises and
# falls once. The deck runs all of them in one ngspice process, and the
# waveforms are measured here.
proc combinational::deck {cell corner netlist input output slew_points load_points} {
    variable half
    variable lead
    variable step
    variable max_step
    set description [cells::get $cell]
    set values [spice::corner $corner]
    set low [cells::level $cell $input $corner]
    set lines [list [spice::header "$cell $input to $output" $corner $netlist]]
    lappend lines "xdut [string tolower [dict get $description ports]] $cell"
    foreach {supply type} [dict get $description supplies] {
        set level [expr {$type eq "primary_ground" ? 0 : [dict get $values [string tolower $supply]]}]
        lappend lines "v[string tolower $supply] [string tolower $supply] 0 $level"
    }
    foreach {pin supply} [dict get $description inputs] {
        if {$pin ne $input} {
            error "$cell: a cell with more than one input needs side states, which this deck does not set"
        }
    }
    set name [string tolower $input]
    set out [string tolower $output]
    lappend lines "vin $name 0 0" "cload $out 0 1f"
    set stop [expr {$lead + 2 * $half + $lead}]
    set saved [list v($name) v($out) i(vin)]
    foreach {supply type} [dict get $description supplies] {
        if {$type ne "primary_ground"} {
            lappend saved i(v[string tolower $supply])
        }
    }
    lappend lines .control "set wr_singlescale" "set wr_vecnames" "save [join $saved]"
    set index 0
    foreach slew $slew_points {
        foreach load $load_points {
            set rise [spice::ramp $lead 0 $low [expr {$slew * 1e-9}]]
            set fall [spice::ramp [expr {$lead + $half}] $low 0 [expr {$slew * 1e-9}]]
            set points [concat 0 0 $rise $fall 1 0]
            lappend lines "alter @vin\[pwl\] = \[ [join [lmap value $points {format %.6g $value}]] \]"
            lappend lines "alter cload = [format %.6g [expr {$load * 1e-12}]]"
            lappend lines "tran $step $stop 0 $max_step"
            lappend lines "wrdata point$index.txt [join $saved]"
            lappend lines "destroy all"
            incr index
        }
    }
    lappend lines quit .endc .end
    return [join $lines \n]
}

# delay, transition and each supply's energy of one output edge, from rows
# whose columns are time, input, output, input current, then the current of
# each supply in the order of supplies (supply name and level); leakage is
# each supply's standing power, and payer the supply that charges the load
proc combinational::edge {rows edge start low high load supplies leakage payer} {
    variable half
    set end [expr {$start + $half}]
    set in_level [expr {$low / 2}]
    set trigger [wave::crossing $rows 1 $in_level $edge $start]
    set target [wave::crossing $rows 2 [expr {$high / 2}] $edge $trigger]
    if {$edge eq "rise"} {
        set first [wave::crossing $rows 2 [expr {0.2 * $high}] rise $start]
        set last [wave::crossing $rows 2 [expr {0.8 * $high}] rise $first]
    } else {
        set first [wave::crossing $rows 2 [expr {0.8 * $high}] fall $start]
        set last [wave::crossing $rows 2 [expr {0.2 * $high}] fall $first]
    }

    # each supply's energy less its leakage, and less the load's charge on the supply that pays for it
    if {![dict exists $supplies $payer]} {
        error "the load's supply $payer is not among [dict keys $supplies]"
    }
    set energy {}
    set column 4
    dict for {supply level} $supplies {
        if {![dict exists $leakage $supply]} {
            error "no leakage of $supply"
        }
        set part [expr {-$level * [wave::integral $rows $column $start $end] - [dict get $leakage $supply] * $half}]
        if {$edge eq "rise" && $supply eq $payer} {
            set part [expr {$part - $load * $high * $high}]
        }
        dict set energy $supply $part
        incr column
    }
    set charge [expr {-[wave::integral $rows 3 $start $end]}]
    return [dict create delay [expr {$target - $trigger}] transition [expr {$last - $first}] \
        energy $energy charge $charge]
}

# power drawn from each supply at a DC operating point with the input held at level
proc combinational::leakage {cell corner netlist folder input level} {
    set description [cells::get $cell]
    set values [spice::corner $corner]
    set lines [list [spice::header "$cell leakage" $corner $netlist]]
    lappend lines "xdut [string tolower [dict get $description ports]] $cell"
    set names {}
    foreach {supply type} [dict get $description supplies] {
        set voltage [expr {$type eq "primary_ground" ? 0 : [dict get $values [string tolower $supply]]}]
        lappend lines "v[string tolower $supply] [string tolower $supply] 0 $voltage"
        if {$type ne "primary_ground"} {
            lappend names $supply $voltage
        }
    }
    lappend lines "vin [string tolower $input] 0 $level" .control op "print i(vin)"
    foreach {supply voltage} $names {
        lappend lines "print i(v[string tolower $supply])"
    }
    lappend lines quit .endc .end
    set output [spice::run $folder leakage_$level [join $lines \n]]
    set result {}
    foreach {supply voltage} $names {
        if {![regexp -line "^i\\(v[string tolower $supply]\\) = (\\S+)" $output -> current]} {
            error "the operating point printed no current of $supply"
        }
        dict set result $supply [expr {-$voltage * $current}]
    }

    # gate current at the input is drawn from the driver's supply, the input's own
    if {![regexp -line {^i\(vin\) = (\S+)} $output -> current]} {
        error "the operating point printed no input current"
    }
    set supply [dict get $description inputs $input]
    dict set result $supply [expr {[dict get $result $supply] - $level * $current}]
    return $result
}

# mean power drawn from each supply over the last nanosecond before time
proc combinational::settled {rows time supplies} {
    set result {}
    set column 4
    dict for {supply level} $supplies {
        dict set result $supply [expr {-$level * [wave::mean $rows $column [expr {$time - 1e-9}] $time]}]
        incr column
    }
    return $result
}

# tables in ns, pF and pJ, energy tables for each supply, leakage in pW for
# each input state and supply
proc combinational::characterise {cell corner netlist folder} {
    variable half
    variable lead
    set description [cells::get $cell]
    set slew_points $cells::slews
    set load_points [cells::loads $cell]
    set arc [lindex [dict get $description arcs] 0]
    lassign $arc input output sense
    set low [cells::level $cell $input $corner]
    set high [cells::level $cell $output $corner]
    set payer [lindex [dict get $description outputs $output] 0]
    set values [spice::corner $corner]
    set supplies {}
    foreach {supply type} [dict get $description supplies] {
        if {$type ne "primary_ground"} {
            dict set supplies $supply [dict get $values [string tolower $supply]]
        }
    }

    spice::run $folder arcs [deck $cell $corner $netlist $input $output $slew_points $load_points]

    set tables {}
    set energies {}
    set charges {rise {} fall {}}
    set index 0
    foreach slew $slew_points {
        foreach load $load_points {
            set rows [lindex [wave::read [file join $folder point$index.txt]] 1]
            set before_rise [settled $rows $lead $supplies]
            set before_fall [settled $rows [expr {$lead + $half}] $supplies]
            set leakage [dict map {supply power} $before_rise {
                expr {($power + [dict get $before_fall $supply]) / 2}
            }]
            set load_farad [expr {$load * 1e-12}]
            if {[catch {
                set rise [edge $rows rise $lead $low $high $load_farad $supplies $leakage $payer]
                set fall [edge $rows fall [expr {$lead + $half}] $low $high $load_farad $supplies $leakage $payer]
            } message]} {
                error "$input to $output at slew $slew ns, load $load pF: $message"
            }
            foreach {key edge_data} [list rise $rise fall $fall] {
                dict lappend tables cell_$key [expr {[dict get $edge_data delay] * 1e9}]
                dict lappend tables ${key}_transition [expr {[dict get $edge_data transition] * 1e9}]
                dict for {supply energy} [dict get $edge_data energy] {
                    dict lappend energies $supply,${key}_power [expr {$energy * 1e12}]
                }
                dict lappend charges $key [dict get $edge_data charge]
            }
            incr index
        }
    }

    # input capacitance is charge over swing, averaged over the table
    set rise_capacitance [expr {[tcl::mathop::+ {*}[dict get $charges rise]] / [llength [dict get $charges rise]] / $low * 1e12}]
    set fall_capacitance [expr {-[tcl::mathop::+ {*}[dict get $charges fall]] / [llength [dict get $charges fall]] / $low * 1e12}]

    set leakage {}
    foreach {state level} [list "!$input" 0 $input $low] {
        dict for {supply power} [leakage $cell $corner $netlist $folder $input $level] {
            lappend leakage [dict create when $state supply $supply value [expr {$power * 1e12}]]
        }
    }

    set shaped {}
    dict for {key flat} $tables {
        dict set shaped $key [shape $flat [llength $load_points]]
    }
    set powers {}
    dict for {key flat} $energies {
        lassign [split $key ,] supply name
        dict set powers $supply $name [shape $flat [llength $load_points]]
    }
    return [dict create \
        pins [dict create $input [dict create rise_capacitance $rise_capacitance fall_capacitance $fall_capacitance]] \
        arcs [list [dict create related $input pin $output sense $sense type combinational \
            index_1 $slew_points index_2 $load_points tables $shaped powers $powers]] \
        leakage $leakage]
}

# a flat list of values in rows of count
proc combinational::shape {flat count} {
    set rows {}
    for {set start 0} {$start < [llength $flat]} {incr start $count} {
        lappend rows [lrange $flat $start [expr {$start + $count - 1}]]
    }
    return $rows
}
