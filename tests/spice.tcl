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

source [file join [file dirname [file dirname [file normalize [info script]]]] char wave.tcl]

# rows of a wrdata file, without its names
proc wave {path} {
    return [lindex [wave::read $path] 1]
}

interp alias {} crossings {} wave::crossings
interp alias {} crossing {} wave::crossing
interp alias {} mean {} wave::mean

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
