namespace eval mismatch {
    variable confidence 0.95
}

# configuration reading

# the [[spec]] tables of a signoff configuration and the files it includes,
# each as a dict; other tables are read only as far as needed to skip them
proc mismatch::specification {path} {
    if {![file readable $path]} {
        error "no configuration $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set tables {}
    set table ""
    set includes {}
    set pending ""
    set start 0
    set number 0
    foreach line $lines {
        incr number
        set line [strip_comment $line]
        if {$pending eq ""} {
            set start $number
        }
        append pending $line " "
        if {[unbalanced $pending]} {
            continue
        }
        set text [string trim $pending]
        set pending ""
        if {$text eq ""} {
            continue
        }
        if {[regexp {^\[\[\s*([\w.]+)\s*\]\]$|^\[\s*([\w.]+)\s*\]$} $text -> array plain]} {
            set name $array$plain
            if {$table ne ""} {
                lappend tables $table
            }
            set table [dict create kind $name place $path:$start]
            continue
        }
        if {![regexp {^([A-Za-z_][\w-]*)\s*=\s*(.+)$} $text -> key value]} {
            error "$path:$start: not a key and a value: $text"
        }
        if {[catch {value $value} parsed]} {
            error "$path:$start: $parsed"
        }
        if {$table eq ""} {
            if {$key eq "include"} {
                set includes [expr {[llength $parsed] == 1 ? [list $parsed] : $parsed}]
            }
            continue
        }
        dict set table $key $parsed
    }
    if {$pending ne ""} {
        error "$path:$start: an array or table that never closes"
    }
    if {$table ne ""} {
        lappend tables $table
    }

    set rows {}
    foreach include $includes {
        lappend rows {*}[specification $include]
    }
    foreach table $tables {
        if {[dict get $table kind] eq "spec"} {
            lappend rows $table
        }
    }
    return $rows
}

proc mismatch::strip_comment {line} {
    set quoted 0
    for {set index 0} {$index < [string length $line]} {incr index} {
        set character [string index $line $index]
        if {$quoted && $character eq "\\"} {
            incr index
        } elseif {$character eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {!$quoted && $character eq "#"} {
            return [string range $line 0 [expr {$index - 1}]]
        }
    }
    return $line
}

proc mismatch::unbalanced {text} {
    set depth 0
    set quoted 0
    for {set index 0} {$index < [string length $text]} {incr index} {
        set character [string index $text $index]
        if {$quoted && $character eq "\\"} {
            incr index
        } elseif {$character eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {!$quoted && $character in {[ \{}} {
            incr depth
        } elseif {!$quoted && $character in {] \}}} {
            incr depth -1
        }
    }
    return [expr {$depth > 0 || $quoted}]
}

# a TOML value: a string, number or boolean as is, an array as a list and an
# inline table as a dict
proc mismatch::value {text} {
    set index 0
    set result [parse_value $text index]
    skip_space $text index
    if {$index < [string length $text]} {
        error "not a value: $text"
    }
    return $result
}

proc mismatch::skip_space {text name} {
    upvar 1 $name index
    while {$index < [string length $text] && [string is space [string index $text $index]]} {
        incr index
    }
}

proc mismatch::parse_value {text name} {
    upvar 1 $name index
    skip_space $text index
    set character [string index $text $index]
    if {$character eq "\""} {
        set result ""
        incr index
        while {$index < [string length $text]} {
            set character [string index $text $index]
            if {$character eq "\\"} {
                incr index
                append result [string index $text $index]
            } elseif {$character eq "\""} {
                incr index
                return $result
            } else {
                append result $character
            }
            incr index
        }
        error "a string that never closes: $text"
    }
    if {$character eq "\["} {
        return [parse_items $text index "\]" "an array" 0]
    }
    if {$character eq "\{"} {
        return [dict create {*}[parse_items $text index "\}" "an inline table" 1]]
    }
    if {[regexp -start $index {\A([-+]?[0-9][0-9_]*(?:\.[0-9_]+)?(?:[eE][-+]?[0-9]+)?|true|false)} $text word]} {
        incr index [string length $word]
        return [string map {_ ""} $word]
    }
    error "not a value: [string range $text $index end]"
}

# the items of an array, or the keys and values of an inline table, from its
# opening character to its closing one
proc mismatch::parse_items {text name close what keyed} {
    upvar 1 $name index
    incr index
    set result {}
    skip_space $text index
    while {[string index $text $index] ne $close} {
        if {$keyed} {
            if {![regexp -start $index {\A([A-Za-z_][\w-]*)\s*=} $text match key]} {
                error "not $what: $text"
            }
            incr index [string length $match]
            lappend result $key
        }
        lappend result [parse_value $text index]
        skip_space $text index
        if {[string index $text $index] eq ","} {
            incr index
            skip_space $text index
        } elseif {[string index $text $index] ne $close} {
            error "not $what: $text"
        }
    }
    incr index
    return $result
}

# the rows that draw mismatch samples
proc mismatch::rows {config} {
    set rows {}
    foreach row [specification $config] {
        if {![dict exists $row samples] || [dict get $row samples] == 0} {
            continue
        }
        foreach key {name figure samples corners} {
            if {![dict exists $row $key]} {
                error "[dict get $row place]: a row with samples has no $key"
            }
        }
        set samples [dict get $row samples]
        if {![string is integer -strict $samples] || $samples < 2} {
            error "[dict get $row place]: samples must be a count of 2 or more, not $samples"
        }
        if {![regexp {^(\w[\w-]*)\.(\w+)$} [dict get $row figure] -> bench quantity]} {
            error "[dict get $row place]: figure [dict get $row figure] is not BENCH.NAME"
        }
        dict set row bench $bench
        dict set row quantity [string tolower $quantity]
        if {![dict exists $row statistic]} {
            dict set row statistic worst
        }
        if {![dict exists $row at]} {
            dict set row at {}
        }
        lappend rows $row
    }
    return $rows
}

# sample folders

# the folder name that signoff gives a point, less its seed: the corner and
# the row's at in name order, with every character but letters, digits and
# . + - made _
proc mismatch::point_prefix {corner at} {
    set words [list $corner]
    foreach name [lsort [dict keys $at]] {
        set value [dict get $at $name]
        if {[llength $value] != 1} {
            error "at $name holds several values, which this report does not read"
        }
        if {![string is integer -strict $value]} {
            set value [expr {double($value)}]
        }
        lappend words "[string tolower $name]=$value"
    }
    lappend words "sample "
    return [regsub -all {[^\w.+-]} [join $words " "] _]
}

proc mismatch::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# {seed value message} of each sample of a row at a corner, by seed; value is
# "" where the sample printed none, and message its failed: line
proc mismatch::samples {folder row corner} {
    set bench [dict get $row bench]
    set quantity [dict get $row quantity]
    set at [dict get $row at]
    set place [file join $folder $bench]
    if {![file isdirectory $place]} {
        error "no samples of row [dict get $row name]: $place does not exist"
    }
    set prefix [point_prefix $corner $at]
    set found {}
    foreach path [glob -nocomplain -directory $place -types d -- *] {
        set tail [file tail $path]
        if {[string first $prefix $tail] == 0 && [string is integer -strict [string range $tail [string length $prefix] end]]} {
            lappend found [list [string range $tail [string length $prefix] end] $path]
        }
    }
    set count [llength $found]
    if {$count == 0} {
        error "no samples of row [dict get $row name] at $corner: nothing in $place is named ${prefix}N"
    }
    if {$count != [dict get $row samples]} {
        error "row [dict get $row name] has [dict get $row samples] samples a corner, and $place holds $count at $corner"
    }

    set result {}
    foreach pair [lsort -integer -index 0 $found] {
        lassign $pair sample path
        foreach file {run.sp run.log} {
            if {![file readable [file join $path $file]]} {
                error "no $file in $path"
            }
        }
        if {![regexp -line {^\.option seed=(\S+)} [read_text [file join $path run.sp]] -> seed]
            || ![string is integer -strict $seed]} {
            error "[file join $path run.sp] gives no .option seed=N"
        }
        if {$seed != $sample} {
            error "$path is sample $sample, and its run.sp has seed $seed"
        }
        set log [read_text [file join $path run.log]]
        set values [regexp -all -inline -line -nocase "^\\s*$quantity\\s*=\\s*(\\S*)" $log]
        set value ""
        foreach {line word} $values {
            if {![string is double -strict $word]} {
                error "[file join $path run.log]: $quantity is not a number: [string trim $line]"
            }
            if {$value ne "" && $word != $value} {
                error "[file join $path run.log]: $quantity was printed more than once, with $value and $word"
            }
            set value $word
        }
        set message ""
        regexp -line {^failed: (.*)$} $log -> message
        if {$value eq "" && $message eq ""} {
            error "[file join $path run.log] prints neither $quantity nor a failed: line"
        }
        lappend result [list $seed $value $message]
    }
    return $result
}

# statistics

# the one-sided lower confidence bound of a success probability from passed
# of count trials, exact binomial (Clopper-Pearson): the p at which passed or
# more successes have probability 1 - confidence
proc mismatch::lower_bound {passed count {confidence ""}} {
    if {$confidence eq ""} {
        set confidence $mismatch::confidence
    }
    if {![string is integer -strict $passed] || ![string is integer -strict $count]
        || $count < 1 || $passed < 0 || $passed > $count} {
        error "no bound for $passed passed of $count"
    }
    if {$passed == 0} {
        return 0.0
    }
    set alpha [expr {1.0 - $confidence}]
    set low 0.0
    set high 1.0
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[upper_tail $passed $count $middle] < $alpha} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# probability of at least passed successes in count trials
proc mismatch::upper_tail {passed count probability} {
    if {$probability <= 0} {
        return 0.0
    }
    if {$probability >= 1} {
        return 1.0
    }
    set logs [list 0.0]
    for {set n 1} {$n <= $count} {incr n} {
        lappend logs [expr {[lindex $logs end] + log($n)}]
    }
    set sum 0.0
    for {set j $passed} {$j <= $count} {incr j} {
        set term [expr {[lindex $logs $count] - [lindex $logs $j] - [lindex $logs [expr {$count - $j}]]
            + $j * log($probability) + ($count - $j) * log(1 - $probability)}]
        set sum [expr {$sum + exp($term)}]
    }
    return $sum
}

# mean and sample standard deviation, as signoff takes them
proc mismatch::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a spread needs at least two samples, not $count"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / ($count - 1))}]]
}

# whether a value meets a row's own limits
proc mismatch::within {row value} {
    if {[dict exists $row min] && $value < [dict get $row min]} {
        return 0
    }
    if {[dict exists $row max] && $value > [dict get $row max]} {
        return 0
    }
    return 1
}

proc mismatch::limits {row} {
    set words {}
    if {[dict exists $row min]} {
        lappend words "at least [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend words "at most [dict get $row max]"
    }
    if {![llength $words]} {
        return "no limit"
    }
    return [join $words " and "]
}

# the report

# rows with the same samples share them, so they are reported together
proc mismatch::groups {rows} {
    set groups [dict create]
    foreach row $rows {
        set key [list [dict get $row figure] [dict get $row samples] [dict get $row corners] [dict get $row at]]
        dict lappend groups $key $row
    }
    return [dict values $groups]
}

# every row with samples, or only the named ones (a fault's run or a signoff
# sim holds only some)
proc mismatch::report {config folder {names {}}} {
    if {![file isdirectory $folder]} {
        error "no spec folder $folder"
    }
    set rows [rows $config]
    if {![llength $rows]} {
        error "$config names no row with samples"
    }
    if {[llength $names]} {
        set known [lmap row $rows {dict get $row name}]
        foreach name $names {
            if {$name ni $known} {
                error "$config has no row $name with samples; it has [join $known {, }]"
            }
        }
        set rows [lmap row $rows {expr {[dict get $row name] in $names ? $row : [continue]}}]
    }
    set lines {}
    foreach group [groups $rows] {
        set first [lindex $group 0]
        set quantity [dict get $first quantity]
        set unit [expr {[dict exists $first unit] ? " ([dict get $first unit])" : ""}]
        lappend lines "[join [lmap row $group {dict get $row name}] {, }]: [dict get $first figure]$unit,\
            [dict get $first samples] samples a corner"

        set by_corner [dict create]
        foreach corner [dict get $first corners] {
            dict set by_corner $corner [samples $folder $first $corner]
        }

        # a 0/1 figure is a yield, any other a margin
        set binary 1
        dict for {corner list} $by_corner {
            foreach sample $list {
                if {[lindex $sample 1] ni {0 1 0.0 1.0}} {
                    set binary 0
                }
            }
        }
        if {$binary} {
            lappend lines [format "  %-9s %7s %7s %9s %16s" corner samples failing yield_pct lower_bound_pct]
        } else {
            lappend lines [format "  %-9s %7s %7s %8s %8s %16s %8s %6s" \
                corner samples values mean sigma mean_less_3sigma least seed]
        }

        set failing {}
        set spread [dict create]
        dict for {corner list} $by_corner {
            set values {}
            set passed 0
            set least ""
            foreach sample $list {
                lassign $sample seed value message
                if {$value eq ""} {
                    lappend failing "$corner sample $seed (seed $seed): no $quantity, $message"
                    continue
                }
                lappend values $value
                if {[within $first $value]} {
                    incr passed
                } else {
                    lappend failing "$corner sample $seed (seed $seed): $quantity = $value, outside [limits $first]"
                }
                if {$least eq "" || $value < [lindex $least 0]} {
                    set least [list $value $seed]
                }
            }
            set count [llength $list]
            if {$binary} {
                # a lower bound is rounded down
                lappend lines [format "  %-9s %7d %7d %9.2f %16.2f" $corner $count [expr {$count - $passed}] \
                    [expr {100.0 * $passed / $count}] [expr {floor(10000 * [lower_bound $passed $count]) / 100}]]
                continue
            }
            if {[llength $values] < 2} {
                lappend lines [format "  %-9s %7d %7d  fewer than two values" $corner $count [llength $values]]
                continue
            }
            lassign [statistics $values] mean sigma
            dict set spread $corner [list $mean $sigma [expr {[llength $values] == $count}]]
            lappend lines [format "  %-9s %7d %7d %8.2f %8.2f %16.2f %8.2f %6d" $corner $count [llength $values] \
                $mean $sigma [expr {$mean - 3 * $sigma}] {*}$least]
        }

        # statistic rows, judged as signoff judges them
        foreach row $group {
            set statistic [dict get $row statistic]
            if {$binary || $statistic eq "worst" || [limits $row] eq "no limit"} {
                continue
            }
            set words {}
            foreach corner [dict get $first corners] {
                if {![dict exists $spread $corner] || ![lindex [dict get $spread $corner] 2]} {
                    lappend words "not measured at $corner"
                    continue
                }
                lassign [dict get $spread $corner] mean sigma
                switch -- $statistic {
                    mean {set figure $mean}
                    sigma {set figure $sigma}
                    3sigma {set figure [expr {$mean - 3 * $sigma}]}
                    sigma/mean {set figure [expr {$sigma / $mean}]}
                    default {error "row [dict get $row name] has the statistic $statistic, which this report does not know"}
                }
                lappend words [format "%s at %s (%.2f)" [expr {[within $row $figure] ? "met" : "missed"}] $corner $figure]
            }
            lappend lines "  [dict get $row name], $statistic [limits $row]: [join $words {, }]"
        }

        if {[llength $failing]} {
            lappend lines "  failing samples:" {*}[lmap line $failing {string cat "    " $line}]
        } else {
            lappend lines "  failing samples: none"
        }
        lappend lines ""
    }
    return [join [lrange $lines 0 end-1] \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh tools/mismatch.tcl CONFIGURATION SPEC_FOLDER \[ROW ...\]"
        exit 2
    }
    if {[catch {puts [mismatch::report {*}[lrange $argv 0 1] [lrange $argv 2 end]]} message]} {
        puts stderr "mismatch: $message"
        exit 1
    }
}
