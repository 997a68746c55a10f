# runs a deck from the project root and returns its exit status and output
proc bench {path} {
    set status [catch {exec ngspice -b $path </dev/null 2>@1} output]
    return [list $status $output]
}

# copies the deck source to path with each pattern of edits replaced, and
# fails on a pattern that matches nothing, so that a test never runs the deck
# unchanged by mistake
proc edited {source path edits} {
    set channel [open $source]
    set text [read $channel]
    close $channel
    foreach {pattern replacement} $edits {
        if {![regsub -line -all $pattern $text $replacement text]} {
            error "no line of $source matches $pattern"
        }
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# the value that echo or meas printed under name, or "" when there is none
proc printed {output name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $output -> value]} {
        return ""
    }
    return $value
}

# rows of a wrdata file written with wr_singlescale and wr_vecnames
proc wave {path} {
    set channel [open $path]
    set columns [llength [gets $channel]]
    set rows {}
    while {[gets $channel line] >= 0} {
        if {[llength $line] == $columns} {
            lappend rows $line
        }
    }
    close $channel
    return $rows
}

# every time at which column crosses level going rise or fall, interpolated
# between the two samples either side
proc crossings {rows column level edge} {
    set times {}
    set previous ""
    foreach row $rows {
        set time [lindex $row 0]
        set value [lindex $row $column]
        if {$previous ne ""} {
            lassign $previous time0 value0
            if {($edge eq "rise" && $value0 < $level && $value >= $level)
                || ($edge eq "fall" && $value0 > $level && $value <= $level)} {
                lappend times [expr {$time0 + ($level - $value0) * ($time - $time0) / ($value - $value0)}]
            }
        }
        set previous [list $time $value]
    }
    return $times
}

# first crossing after start
proc crossing {rows column level edge start} {
    foreach time [crossings $rows $column $level $edge] {
        if {$time > $start} {
            return $time
        }
    }
    error "no $edge crossing of $level after $start"
}

# mean of column from start to end, by the trapezoidal rule on the samples
# with both ends interpolated
proc mean {rows column start end} {
    set area 0.0
    set previous ""
    foreach row $rows {
        set time [lindex $row 0]
        set value [lindex $row $column]
        if {$previous ne ""} {
            lassign $previous time0 value0
            set from [expr {max($time0, $start)}]
            set to [expr {min($time, $end)}]
            if {$to > $from} {
                set slope [expr {($value - $value0) / ($time - $time0)}]
                set first [expr {$value0 + $slope * ($from - $time0)}]
                set last [expr {$value0 + $slope * ($to - $time0)}]
                set area [expr {$area + 0.5 * ($first + $last) * ($to - $from)}]
            }
        }
        set previous [list $time $value]
    }
    return [expr {$area / ($end - $start)}]
}

proc parameter {path name} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    regexp -line "^\\.param .*\\m$name=(\\S+)" $text -> value
    return $value
}

# a SPICE value with an optional scale letter, in plain units
proc plain {value} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 "" 1}
    if {![regexp -nocase {^([-+0-9.e]+?)([fpnum]?)$} $value -> number scale]} {
        error "not a SPICE value: $value"
    }
    return [expr {$number * [dict get $scales [string tolower $scale]]}]
}
