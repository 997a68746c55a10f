source [file join [file dirname [file dirname [file normalize [info script]]]] char spice.tcl]

namespace eval kit {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable bench benches/ivls_lh_1_measure.sp
    variable cell ivls_lh_1
    variable reference sg13g2_LevelUp

    # sg13g2_LevelUp pins for the pins of ivls_lh_1
    variable pins {A i X o VDD vdd VDDH iovdd VSS vss}

    variable figures {tpd_rise_ns tpd_fall_ns voh_drop_mv vol_mv ivddh_static_na}

    # the measure set's corners, the static current at its hottest and the
    # contention point at both of its corners; sf_cold has no Liberty, so it is
    # given here as the specification gives it
    variable points {
        typ {corner typ}
        slow {corner slow}
        fast {corner fast}
        {fast temp=125} {corner fast temp 125}
        {slow temp=-40 vdd=0.95 vddh=3.6} {corner slow temp -40 vdd 0.95 vddh 3.6}
        sf_cold {process sf vdd 0.95 vddh 3.6 temp -40}
    }
}

proc kit::netlist {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_io spice sg13g2_io.spi]
}

proc kit::contents {path what} {
    if {![file readable $path]} {
        error "no $what $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# the .subckt block of name in a netlist, and its pins in lower case
proc kit::subckt {path name} {
    set lines [split [contents $path netlist] \n]
    set first [lsearch -regexp -nocase $lines "^\\.subckt\[ \t\]+$name\[ \t\]"]
    if {$first < 0} {
        error "$path has no .subckt $name"
    }
    set last [lsearch -start $first -regexp -nocase $lines {^\.ends\M}]
    if {$last < 0} {
        error "$path has no .ends after .subckt $name"
    }
    set pins [lrange [lindex $lines $first] 2 end]
    for {set index [expr {$first + 1}]} {[string match +* [lindex $lines $index]]} {incr index} {
        lappend pins {*}[string range [lindex $lines $index] 1 end]
    }
    return [list [join [lrange $lines $first $last] \n] [string tolower $pins]]
}

# process, supplies and temperature of a point
proc kit::values {point} {
    variable points
    if {![dict exists $points $point]} {
        error "no point '$point'; the points are [join [dict keys $points] {, }]"
    }
    set given [dict get $points $point]
    set values {}
    if {[dict exists $given corner]} {
        set values [spice::corner [dict get $given corner]]
        set given [dict remove $given corner]
    }
    return [dict merge $values $given]
}

# the bench text with the reference in place of the cell: its netlist for
# the include, its instance for Xdut, and the point's models, temperature and
# supplies for the bench's own
proc kit::deck {text netlist values} {
    variable root
    variable cell
    variable reference
    variable pins

    set include "^\\.include\[ \t\]+(\\S*/$cell\\.spice)\[ \t\]*$"
    set instance "^Xdut\[ \t\]+(\[^\n\]*\\S)\[ \t\]+$cell\[ \t\]*$"
    if {![regexp -line -- $include $text -> path]} {
        error "the bench has no line '.include .../$cell.spice'"
    }
    if {![regexp -line -nocase -- $instance $text -> nets]} {
        error "the bench has no line 'Xdut ... $cell'"
    }
    lassign [subckt [file join $root $path] $cell] -> ports
    if {[llength $nets] != [llength $ports]} {
        error "Xdut of the bench has [llength $nets] nets, and $cell has [llength $ports] pins"
    }
    foreach port $ports net $nets {
        dict set on $port $net
    }
    foreach {ours theirs} $pins {
        dict set from $theirs [string tolower $ours]
    }
    lassign [subckt $netlist $reference] block order
    set wired {}
    foreach pin $order {
        if {![dict exists $from $pin] || ![dict exists $on [dict get $from $pin]]} {
            error "$reference pin $pin has no pin of $cell"
        }
        lappend wired [dict get $on [dict get $from $pin]]
    }

    set process [dict get $values process]
    set edits [list \
        $include "* $reference, the schematic of the kit's IO library\n$block" \
        $instance "Xdut $wired $reference" \
        {^\.lib[ \t]+cornerMOSlv\.lib[ \t]+\S+[ \t]*$} ".lib cornerMOSlv.lib mos_$process" \
        {^\.lib[ \t]+cornerMOShv\.lib[ \t]+\S+[ \t]*$} ".lib cornerMOShv.lib mos_$process\n.temp [dict get $values temp]" \
        {^\.param[ \t]+vdd=\S+[ \t]+vddh=\S+[ \t]*$} ".param vdd=[dict get $values vdd] vddh=[dict get $values vddh]"]
    foreach {pattern replacement} $edits {
        # & and \ in the netlist are literal
        set replacement [string map {\\ \\\\ & \\&} $replacement]
        if {[regsub -line -nocase -- $pattern $text $replacement text] != 1} {
            error "the bench has no single line that matches $pattern"
        }
    }
    return $text
}

# figures of a run's output: switched, and the rest only when it switched
proc kit::figures {output} {
    variable figures
    if {![regexp -line {^switched = (\S+)\s*$} $output -> switched] || $switched ni {0 1}} {
        error "the run printed no switched = 0 or 1"
    }
    set result [dict create switched $switched]
    if {!$switched} {
        return $result
    }
    foreach name $figures {
        if {![regexp -line "^$name = (\\S+)\\s*$" $output -> value]
            || ![string is double -strict $value]} {
            set failures [regexp -all -inline -line {^failed: .*$} $output]
            error "X switched but no $name was printed[expr {[llength $failures] ? ": [join $failures {; }]" : ""}]"
        }
        dict set result $name $value
    }
    return $result
}

# the bench's figures for the reference at a point
proc kit::measure {folder point} {
    variable root
    variable bench
    variable reference
    set values [values $point]
    set text [deck [contents [file join $root $bench] bench] [netlist] $values]
    set name [string map {" " _ = _} $point]
    set output [spice::run $folder $name $text]
    if {[catch {figures $output} result]} {
        error "$reference at $point: $result"
    }
    return [dict merge $values $result]
}

proc kit::table {folder} {
    variable points
    variable figures
    variable reference
    variable bench
    set columns [list point process vdd vddh temp switched {*}$figures]
    set row "%-33s  %-7s  %-4s  %-4s  %-4s  %-8s[string repeat {  %-15s} [llength $figures]]"
    set lines [list "$reference, the schematic of the kit's IO library, in $bench into 10 fF" \
        "switched = 0: X did not cross VDDH/2 both ways within a hold, and no other figure is taken" \
        "" [string trimright [format $row {*}$columns]]]
    foreach point [dict keys $points] {
        set result [measure $folder $point]
        set cells [list $point [dict get $result process] \
            [format %.2f [dict get $result vdd]] [format %.2f [dict get $result vddh]] \
            [dict get $result temp] [dict get $result switched]]
        foreach name $figures {
            lappend cells [expr {[dict exists $result $name] ? [format %.4g [dict get $result $name]] : "-"}]
        }
        lappend lines [string trimright [format $row {*}$cells]]
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tools/kit_cells.tcl FOLDER TABLE"
        exit 2
    }
    lassign $argv folder table
    if {[catch {
        set text [kit::table $folder]
        set channel [open $table.part w]
        puts $channel $text
        close $channel
        file rename -force $table.part $table
    } message]} {
        puts stderr "kit_cells: $message"
        exit 1
    }
    puts "kit_cells: $table written"
}
