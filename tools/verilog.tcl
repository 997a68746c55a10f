source [file join [file dirname [file normalize [info script]]] liberty.tcl]

namespace eval verilog {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# function parser
#
# Liberty binds ! and ' tightest, then ^, then & * and a space, then | +.
# Verilog binds & ahead of ^, so every operation is written in parentheses.

proc verilog::parse {text} {
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[01]|[!'&*|+^()]|\S} $text]
    set position 0
    set tree [either $text $tokens position]
    if {$position < [llength $tokens]} {
        error "cannot parse function \"$text\" at \"[lindex $tokens $position]\""
    }
    return $tree
}

proc verilog::either {text tokens positionName} {
    upvar $positionName position
    set tree [both $text $tokens position]
    while {[lindex $tokens $position] in {| +}} {
        incr position
        set tree [list or $tree [both $text $tokens position]]
    }
    return $tree
}

proc verilog::both {text tokens positionName} {
    upvar $positionName position
    set tree [exclusive $text $tokens position]
    while 1 {
        set token [lindex $tokens $position]
        if {$token in {& *}} {
            incr position
        } elseif {$token eq "" || $token in {| + ) ^ '}} {
            return $tree
        }
        set tree [list and $tree [exclusive $text $tokens position]]
    }
}

proc verilog::exclusive {text tokens positionName} {
    upvar $positionName position
    set tree [unary $text $tokens position]
    while {[lindex $tokens $position] eq "^"} {
        incr position
        set tree [list xor $tree [unary $text $tokens position]]
    }
    return $tree
}

proc verilog::unary {text tokens positionName} {
    upvar $positionName position
    set token [lindex $tokens $position]
    incr position
    if {$token eq "!"} {
        return [list not [unary $text $tokens position]]
    } elseif {$token eq "("} {
        set tree [either $text $tokens position]
        if {[lindex $tokens $position] ne ")"} {
            error "cannot parse function \"$text\": ( is not closed"
        }
        incr position
    } elseif {$token in {0 1}} {
        set tree [list constant $token]
    } elseif {[regexp {^[A-Za-z_]} $token]} {
        set tree [list name $token]
    } else {
        set shown [expr {$token eq "" ? "the end" : "\"$token\""}]
        error "cannot parse function \"$text\" at $shown"
    }
    while {[lindex $tokens $position] eq "'"} {
        incr position
        set tree [list not $tree]
    }
    return $tree
}

proc verilog::expression {tree {outer 1}} {
    lassign $tree operator left right
    switch $operator {
        name {
            return $left
        }
        constant {
            return 1'b$left
        }
        not {
            return ~[expression $left 0]
        }
    }
    set text "[expression $left 0] [dict get {and & or | xor ^} $operator] [expression $right 0]"
    return [expr {$outer ? $text : "($text)"}]
}

proc verilog::names {tree} {
    lassign $tree operator left right
    switch $operator {
        name {
            return [list $left]
        }
        constant {
            return {}
        }
        not {
            return [names $left]
        }
    }
    return [lsort -unique [concat [names $left] [names $right]]]
}

# tables

# the value at the middle index of each axis, index 2 of a 5-point axis and 1 of a 3-point axis
proc verilog::middle {path library table} {
    set where "$path:[liberty::line $table]: [dict get $table type]"
    set rows {}
    foreach values [liberty::complex $table values] {
        foreach text $values {
            lappend rows [regexp -all -inline {[^\s,]+} $text]
        }
    }
    if {![llength $rows]} {
        error "$where has no values"
    }
    set columns [llength [lindex $rows 0]]
    foreach row $rows {
        if {[llength $row] != $columns} {
            error "$where has rows of unequal length"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                error "$where holds \"$value\", which is not a number"
            }
        }
    }

    # the table's own index, else its template's; a one-axis table is one row
    set templates [liberty::groups $library lu_table_template [lindex [dict get $table names] 0]]
    set points {}
    foreach axis {1 2} {
        set index [lindex [liberty::complex $table index_$axis] 0 0]
        if {$index eq "" && [llength $templates]} {
            set index [lindex [liberty::complex [lindex $templates 0] index_$axis] 0 0]
        }
        if {$index ne ""} {
            lappend points [llength [regexp -all -inline {[^\s,]+} $index]]
        }
    }
    set shape [list [llength $rows] $columns]
    if {[llength $points] == 1} {
        set shape [expr {[llength $rows] == 1 ? $columns : "[llength $rows] by $columns"}]
    }
    if {[llength $points] && [join $shape { by }] ne [join $points { by }]} {
        error "$where has [join $shape { by }] values against [join $points { by }] points of its index"
    }
    return [lindex $rows [expr {[llength $rows] / 2}] [expr {$columns / 2}]]
}

# the middle values of the tables of a timing group that are present, in the order of names
proc verilog::tables {path library timing names} {
    set values {}
    foreach name $names {
        set found [liberty::groups $timing $name]
        if {[llength $found]} {
            dict set values $name [nanoseconds $path $library [middle $path $library [lindex $found 0]]]
        }
    }
    return $values
}

proc verilog::nanoseconds {path library value} {
    set unit [liberty::attribute $library time_unit 1ns]
    if {![regexp {^(1|10|100)(ps|ns|us)$} [string trim $unit] -> count prefix]} {
        error "$path:[liberty::line $library time_unit]: time_unit $unit is not one of 1ps to 100us"
    }
    return [format %.6g [expr {$value * $count * [dict get {ps 0.001 ns 1 us 1000} $prefix]}]]
}

# schematic

proc verilog::ports {cell} {
    variable root
    set path [file join $root cells $cell $cell.spice]
    if {[catch {open $path} channel]} {
        error "$path: cannot read the schematic of $cell"
    }
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt] && [lindex $words 1] eq $cell} {
            return [lsearch -all -inline -not [lrange $words 2 end] *=*]
        }
    }
    error "$path: no .subckt $cell"
}

# one module, built up in a dict by each step

proc verilog::module {path library cell} {
    set name [lindex [dict get $cell names] 0]
    foreach type {bus bundle latch statetable} {
        if {[llength [liberty::groups $cell $type]]} {
            error "$path:[liberty::line $cell]: $name has a $type group, which the generator does not model"
        }
    }
    set model [dict create name $name]
    foreach step {signals registers functions arcs checks} {
        set model [$step $path $library $cell $model]
    }
    return [text $model]
}

# pins in schematic order, less the supplies
proc verilog::signals {path library cell model} {
    set name [dict get $model name]
    set pins {}
    foreach pin [liberty::groups $cell pin] {
        dict set pins [lindex [dict get $pin names] 0] $pin
    }
    set supplies {}
    foreach supply [liberty::groups $cell pg_pin] {
        lappend supplies [lindex [dict get $supply names] 0]
    }
    set ports {}
    foreach port [ports $name] {
        if {[dict exists $pins $port]} {
            lappend ports $port
        } elseif {$port ni $supplies} {
            error "$path:[liberty::line $cell]: $name has no pin or pg_pin $port of its schematic"
        }
    }
    dict for {port pin} $pins {
        if {$port ni $ports} {
            error "$path:[liberty::line $pin]: pin $port of $name is not a port of its schematic"
        }
    }
    dict set model pins $pins
    dict set model ports $ports
    dict set model inputs {}
    dict set model outputs {}
    foreach port $ports {
        set direction [liberty::attribute [dict get $pins $port] direction]
        if {$direction ni {input output}} {
            error "$path:[liberty::line [dict get $pins $port] direction]: pin $port of $name is $direction, not input or output"
        }
        dict lappend model ${direction}s $port
    }
    return $model
}

proc verilog::registers {path library cell model} {
    set name [dict get $model name]
    set inputs [dict get $model inputs]
    set storage {}
    set internal {}
    foreach ff [liberty::groups $cell ff] {
        set where "$path:[liberty::line $ff]"
        if {[llength [dict get $ff names]] != 2} {
            error "$where: ff of $name must name two internal nodes"
        }
        if {[liberty::attribute $ff clocked_on_also] ne ""} {
            error "$where: clocked_on_also of $name is not modelled"
        }
        set item [dict create names [dict get $ff names] branches {} notifier notifier]
        lassign [literal $where $name $ff clocked_on $inputs] edge clock
        dict set item events [list "$edge $clock"]
        dict set item next [function $where $name $ff next_state [concat $inputs [dict get $ff names]]]

        # clear with preset is refused, since this model would miss the state left when one is released first
        if {[liberty::attribute $ff clear] ne "" && [liberty::attribute $ff preset] ne ""} {
            error "$where: ff of $name has both clear and preset, which is not modelled"
        }
        foreach {kind levels} {clear {1'b0 1'b1} preset {1'b1 1'b0}} {
            if {[liberty::attribute $ff $kind] ne ""} {
                lassign [literal $where $name $ff $kind $inputs] edge pin condition
                dict lappend item events "$edge $pin"
                dict lappend item branches $condition $levels
            }
        }
        lappend storage $item
        lappend internal {*}[dict get $ff names]
    }

    # a check whose data feeds one bit of a multi-bit cell sets that bit to x only
    if {[llength $storage] > 1} {
        set storage [lmap item $storage {
            dict set item notifier notifier_[lindex [dict get $item names] 0]
        }]
    }
    dict set model storage $storage
    dict set model internal $internal
    return $model
}

# outputs, and the next state that each follows
proc verilog::functions {path library cell model} {
    set name [dict get $model name]
    dict set model assigns {}
    dict set model sources {}
    foreach port [dict get $model outputs] {
        set pin [dict get $model pins $port]
        set where "$path:[liberty::line $pin function]"
        set tree [function $where $name $pin function [concat [dict get $model inputs] [dict get $model internal]]]
        dict lappend model assigns "assign $port = [expression $tree];"
        set feeding {}
        foreach item [dict get $model storage] {
            foreach node [dict get $item names] {
                if {$node in [names $tree]} {
                    lappend feeding [dict get $item next]
                }
            }
        }
        dict set model sources $port [lsort -unique $feeding]
    }
    return $model
}

# a path for every timing arc, rise before fall
proc verilog::arcs {path library cell model} {
    set name [dict get $model name]
    dict set model paths {}
    foreach port [dict get $model outputs] {
        foreach timing [liberty::groups [dict get $model pins $port] timing] {
            set where "$path:[liberty::line $timing]"
            set type [liberty::attribute $timing timing_type combinational]
            set values [tables $path $library $timing {cell_rise cell_fall}]
            if {![dict size $values]} {
                error "$where: $type arc of $name/$port has neither cell_rise nor cell_fall"
            }
            foreach related [related $where $name $timing [dict get $model inputs]] {
                switch $type {
                    combinational - combinational_rise - combinational_fall {
                        set arc "($related => $port)"
                    }
                    rising_edge - falling_edge {
                        set sources [dict get $model sources $port]
                        if {[llength $sources] != 1} {
                            error "$where: $port of $name does not follow exactly one ff"
                        }
                        set edge [dict get {rising_edge posedge falling_edge negedge} $type]
                        set arc "($edge $related => ($port : [expression [lindex $sources 0]]))"
                    }
                    clear - preset {
                        set sense [liberty::attribute $timing timing_sense]
                        if {$sense ni {positive_unate negative_unate} || [dict size $values] != 1} {
                            error "$where: $type arc of $name/$port needs a unate sense and one table"
                        }
                        set output_rises [dict exists $values cell_rise]
                        set input_rises [expr {$output_rises ^ ($sense eq "negative_unate")}]
                        set edge [lindex {negedge posedge} $input_rises]
                        set level [lindex {1'b0 1'b1} $output_rises]
                        set arc "($edge $related => ($port : $level))"
                    }
                    default {
                        error "$where: timing_type $type of $name/$port is not modelled"
                    }
                }
                if {[dict exists $model paths $arc]} {
                    error "$where: $name has a second arc for $arc, and state-dependent arcs are not modelled"
                }
                dict set model paths $arc "([join [dict values $values] {, }])"
            }
        }
    }
    return $model
}

proc verilog::checks {path library cell model} {
    set name [dict get $model name]
    set checks {}
    set pairs {}
    foreach port [dict get $model inputs] {
        set pin [dict get $model pins $port]
        set notifier [notifier [dict get $model storage] $port]
        foreach {attribute edge} {min_pulse_width_high posedge min_pulse_width_low negedge} {
            set value [liberty::attribute $pin $attribute]
            if {$value ne ""} {
                lappend checks "\$width($edge $port, [nanoseconds $path $library $value], 0, $notifier);"
            }
        }
        foreach timing [liberty::groups $pin timing] {
            set where "$path:[liberty::line $timing]"
            set type [liberty::attribute $timing timing_type]
            set values [tables $path $library $timing {rise_constraint fall_constraint}]
            if {$type eq "min_pulse_width"} {
                foreach {table edge} {rise_constraint posedge fall_constraint negedge} {
                    if {[dict exists $values $table]} {
                        lappend checks "\$width($edge $port, [dict get $values $table], 0, $notifier);"
                    }
                }
                continue
            }
            if {![regexp {^(setup|hold|recovery|removal)_(rising|falling)$} $type -> kind clocking]} {
                error "$where: timing_type $type of $name/$port is not modelled"
            }
            if {![dict size $values]} {
                error "$where: $type of $name/$port has neither rise_constraint nor fall_constraint"
            }
            set clock_edge [dict get {rising posedge falling negedge} $clocking]
            foreach related [related $where $name $timing [dict get $model inputs]] {
                foreach {table edge} {rise_constraint posedge fall_constraint negedge} {
                    if {[dict exists $values $table]} {
                        dict set pairs [list $clock_edge $related $edge $port $notifier] $kind [dict get $values $table]
                    }
                }
            }
        }
    }

    # the clock leads in every check but $setup, and a reset leads its clock
    dict for {key limits} $pairs {
        lassign $key clock_edge clock edge port notifier
        set clocked "$clock_edge $clock"
        set data "$edge $port"
        if {[dict exists $limits setup] && [dict exists $limits hold]} {
            lappend checks "\$setuphold($clocked, $data, [dict get $limits setup], [dict get $limits hold], $notifier);"
        } elseif {[dict exists $limits setup]} {
            lappend checks "\$setup($data, $clocked, [dict get $limits setup], $notifier);"
        } elseif {[dict exists $limits hold]} {
            lappend checks "\$hold($clocked, $data, [dict get $limits hold], $notifier);"
        }
        if {[dict exists $limits recovery] && [dict exists $limits removal]} {
            lappend checks "\$recrem($data, $clocked, [dict get $limits recovery], [dict get $limits removal], $notifier);"
        } elseif {[dict exists $limits recovery]} {
            lappend checks "\$recovery($data, $clocked, [dict get $limits recovery], $notifier);"
        } elseif {[dict exists $limits removal]} {
            lappend checks "\$removal($data, $clocked, [dict get $limits removal], $notifier);"
        }
    }
    dict set model checks $checks
    return $model
}

proc verilog::text {model} {
    set lines [list "module [dict get $model name] ([join [dict get $model ports] {, }]);"]
    foreach direction {input output} {
        if {[llength [dict get $model ${direction}s]]} {
            lappend lines "    $direction [join [dict get $model ${direction}s] {, }];"
        }
    }
    if {[llength [dict get $model internal]]} {
        lappend lines "    reg [join [dict get $model internal] {, }];"
    }
    set notifiers [lmap item [dict get $model storage] {dict get $item notifier}]
    if {[llength [dict get $model checks]]} {
        lappend notifiers notifier
    }
    if {[llength $notifiers]} {
        lappend lines "    reg [join [lsort -unique $notifiers] {, }];"
    }

    # registers
    foreach item [dict get $model storage] {
        lassign [dict get $item names] node inverse
        set next [dict get $item next]
        set branches [dict get $item branches]
        lappend branches else [list [expression $next] [expression [list not $next]]]
        set nested [expr {[llength $branches] > 2}]
        lappend lines "" "    always @([join [dict get $item events] { or }]) begin"
        set keyword if
        foreach {condition levels} $branches {
            if {$condition eq "else" && $nested} {
                lappend lines "        end else begin"
            } elseif {$nested} {
                lappend lines "        [string map {"else if" "end else if"} $keyword] ($condition) begin"
            }
            set indent [string repeat " " [expr {$nested ? 12 : 8}]]
            lappend lines "$indent$node <= [lindex $levels 0];" "$indent$inverse <= [lindex $levels 1];"
            set keyword "else if"
        }
        if {$nested} {
            lappend lines "        end"
        }
        lappend lines "    end"
        set listening [lsort -unique [list notifier [dict get $item notifier]]]
        lappend lines "" "    always @([join $listening { or }]) begin" \
            "        $node <= 1'bx;" \
            "        $inverse <= 1'bx;" \
            "    end"
    }

    lappend lines ""
    foreach line [dict get $model assigns] {
        lappend lines "    $line"
    }
    if {[dict size [dict get $model paths]] || [llength [dict get $model checks]]} {
        lappend lines "" "    specify" "        // each delay and limit at the middle index of every table axis"
        dict for {arc delays} [dict get $model paths] {
            lappend lines "        $arc = $delays;"
        }
        foreach line [dict get $model checks] {
            lappend lines "        $line"
        }
        lappend lines "    endspecify"
    }
    lappend lines "endmodule"
    return [join $lines \n]
}

proc verilog::function {where cell group attribute allowed} {
    set text [liberty::attribute $group $attribute]
    if {$text eq ""} {
        error "$where: $cell has no $attribute"
    }
    if {[catch {parse $text} tree]} {
        error "$where: $attribute of $cell: $tree"
    }
    foreach name [names $tree] {
        if {$name ni $allowed} {
            error "$where: $attribute of $cell names $name, which is neither an input nor an internal node"
        }
    }
    return $tree
}

# an edge from a pin or its inverse, with the condition that holds after it
proc verilog::literal {where cell group attribute inputs} {
    set tree [function $where $cell $group $attribute $inputs]
    if {[lindex $tree 0] eq "name"} {
        return [list posedge [lindex $tree 1] [lindex $tree 1]]
    }
    if {[lindex $tree 0] eq "not" && [lindex $tree 1 0] eq "name"} {
        return [list negedge [lindex $tree 1 1] ![lindex $tree 1 1]]
    }
    error "$where: $attribute of $cell must be one pin or its inverse"
}

proc verilog::related {where cell timing inputs} {
    set related [liberty::attribute $timing related_pin]
    if {![llength $related]} {
        error "$where: timing of $cell has no related_pin"
    }
    foreach pin $related {
        if {$pin ni $inputs} {
            error "$where: related_pin $pin of $cell is not an input"
        }
    }
    return $related
}

# the notifier of the one ff that a data pin feeds, else the shared one
proc verilog::notifier {storage pin} {
    set fed {}
    foreach item $storage {
        if {$pin in [names [dict get $item next]]} {
            lappend fed [dict get $item notifier]
        }
    }
    if {[llength $fed] == 1} {
        return [lindex $fed 0]
    }
    return notifier
}

# every cell, written only when all of them are made
proc verilog::generate {path folder} {
    variable root
    set library [liberty::read $path]

    # the header names a Liberty file of the project from the root, however it was given
    set shown $path
    set full [file normalize $path]
    if {[string first $root/ $full] == 0} {
        set shown [string range $full [string length $root/] end]
    }
    set texts {}
    foreach cell [liberty::groups $library cell] {
        set name [lindex [dict get $cell names] 0]
        dict set texts $name [join [list \
            "// generated by tools/verilog.tcl from $shown, not to be edited by hand" \
            "`timescale 1ns/1ps" \
            "`celldefine" \
            [module $path $library $cell] \
            "`endcelldefine" ""] \n]
    }
    if {![dict size $texts]} {
        error "$path:[liberty::line $library]: no cell"
    }
    file mkdir $folder
    set written {}
    dict for {name text} $texts {
        set channel [open [file join $folder $name.v] w]
        puts -nonewline $channel $text
        close $channel
        lappend written [file join $folder $name.v]
    }
    return $written
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tools/verilog.tcl LIBERTY OUTDIR"
        exit 2
    }
    if {[catch {verilog::generate {*}$argv} message]} {
        puts stderr "verilog: $message"
        exit 1
    }
}
