namespace eval wave {}

# rows of a wrdata file written with wr_singlescale and wr_vecnames; the first
# row names the columns, and what names the file in messages
proc wave::read {path {what waveform}} {
    if {![file readable $path]} {
        error "no $what file $path"
    }
    set channel [open $path]
    set names [gets $channel]
    set columns [llength $names]
    set rows {}
    set number 1
    while {[gets $channel line] >= 0} {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set numbers [expr {[string is list $line] && [llength $line] == $columns}]
        if {$numbers} {
            foreach value $line {
                if {![string is double -strict $value]} {
                    set numbers 0
                    break
                }
            }
        }
        if {!$numbers} {
            close $channel
            error "$path:$number: not a row of $columns numbers"
        }
        lappend rows $line
    }
    close $channel
    if {[llength $rows] < 2} {
        error "$path holds no $what"
    }
    return [list $names $rows]
}

# every time at which column crosses level going rise or fall, interpolated
# between the two samples either side
proc wave::crossings {rows column level edge} {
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
proc wave::crossing {rows column level edge start} {
    foreach time [crossings $rows $column $level $edge] {
        if {$time > $start} {
            return $time
        }
    }
    error "no $edge crossing of $level after $start"
}

# integral of column from start to end, by the trapezoidal rule on the
# samples with both ends interpolated
proc wave::integral {rows column start end} {
    if {$end <= $start} {
        error "an integral from $start to $end is empty"
    }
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
    if {[lindex $rows 0 0] > $start || [lindex $rows end 0] < $end} {
        error "the waveform does not cover $start to $end"
    }
    return $area
}

proc wave::mean {rows column start end} {
    return [expr {[integral $rows $column $start $end] / ($end - $start)}]
}

# value of column at time, interpolated
proc wave::at {rows column time} {
    set previous ""
    foreach row $rows {
        set sample [lindex $row 0]
        if {$sample >= $time} {
            if {$previous eq ""} {
                return [lindex $row $column]
            }
            lassign $previous time0 value0
            set value [lindex $row $column]
            return [expr {$value0 + ($value - $value0) * ($time - $time0) / ($sample - $time0)}]
        }
        set previous [list $sample [lindex $row $column]]
    }
    error "the waveform ends before $time"
}
