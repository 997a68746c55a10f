set here [file dirname [file normalize [info script]]]
foreach file {spice cells} {
    source [file join $here $file.tcl]
}

namespace eval liberty {
    variable out {}
}

proc liberty::line {depth text} {
    variable out
    append out [string repeat "  " $depth]$text\n
}

proc liberty::number {value} {
    if {![string is double -strict $value]} {
        error "not a number: '$value'"
    }
    return [format %.6g $value]
}

proc liberty::list_of {values} {
    return "\"[join [lmap value $values {number $value}] {, }]\""
}

proc liberty::table {depth name template index_1 index_2 values} {
    line $depth "$name ($template) \{"
    line [expr {$depth + 1}] "index_1 ([list_of $index_1]);"
    if {$index_2 ne ""} {
        line [expr {$depth + 1}] "index_2 ([list_of $index_2]);"
        if {[llength $values] != [llength $index_1]} {
            error "$name has [llength $values] rows for [llength $index_1] points of index_1"
        }
        set rows {}
        foreach row $values {
            if {[llength $row] != [llength $index_2]} {
                error "$name has a row of [llength $row] values for [llength $index_2] points of index_2"
            }
            lappend rows [list_of $row]
        }
        line [expr {$depth + 1}] "values ( \\"
        set last [expr {[llength $rows] - 1}]
        set index 0
        foreach row $rows {
            line [expr {$depth + 2}] "$row[expr {$index < $last ? ", \\" : " \\"}]"
            incr index
        }
        line [expr {$depth + 1}] ");"
    } else {
        if {[llength $values] != [llength $index_1]} {
            error "$name has [llength $values] values for [llength $index_1] points of index_1"
        }
        line [expr {$depth + 1}] "values ([list_of $values]);"
    }
    line $depth "\}"
}

proc liberty::scalar {depth name value} {
    line $depth "$name (scalar) \{"
    line [expr {$depth + 1}] "values (\"[number $value]\");"
    line $depth "\}"
}

# cell area from the LEF abstract, which signoff holds to the layout
proc liberty::area {lef} {
    if {![file readable $lef]} {
        error "no LEF $lef"
    }
    set channel [open $lef]
    set text [read $channel]
    close $channel
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $text -> width height]} {
        error "$lef gives no SIZE"
    }
    return [expr {$width * $height}]
}

proc liberty::header {corner} {
    set values [spice::corner $corner]
    set name [dict get $values library]
    line 0 "library ($name) \{"
    foreach {key value} {
        delay_model table_lookup
        time_unit "\"1ns\""
        voltage_unit "\"1V\""
        current_unit "\"1uA\""
        leakage_power_unit "\"1pW\""
        pulling_resistance_unit "\"1kohm\""
        input_threshold_pct_rise 50
        input_threshold_pct_fall 50
        output_threshold_pct_rise 50
        output_threshold_pct_fall 50
        slew_lower_threshold_pct_rise 20
        slew_lower_threshold_pct_fall 20
        slew_upper_threshold_pct_rise 80
        slew_upper_threshold_pct_fall 80
        slew_derate_from_library 1
        nom_process 1
    } {
        line 1 "$key : $value;"
    }
    line 1 "capacitive_load_unit (1,pf);"
    line 1 "nom_temperature : [number [dict get $values temp]];"
    line 1 "nom_voltage : [number [dict get $values vdd]];"
    line 1 "voltage_map (VDD, [number [dict get $values vdd]]);"
    line 1 "voltage_map (VDDH, [number [dict get $values vddh]]);"
    line 1 "voltage_map (VSS, 0);"
    line 1 "operating_conditions ($name) \{"
    line 2 "process : 1;"
    line 2 "temperature : [number [dict get $values temp]];"
    line 2 "voltage : [number [dict get $values vdd]];"
    line 1 "\}"
    line 1 "default_operating_conditions : $name;"
    foreach {template variables} {
        delay {input_net_transition total_output_net_capacitance}
        constraint {related_pin_transition}
    } {
        line 1 "lu_table_template ($template) \{"
        set index 1
        foreach variable $variables {
            line 2 "variable_$index : $variable;"
            incr index
        }
        line 1 "\}"
    }
    foreach {template variables} {
        energy {input_transition_time total_output_net_capacitance}
        passive {input_transition_time}
    } {
        line 1 "power_lut_template ($template) \{"
        set index 1
        foreach variable $variables {
            line 2 "variable_$index : $variable;"
            incr index
        }
        line 1 "\}"
    }
}

proc liberty::timing {depth arc} {
    line $depth "timing () \{"
    line [expr {$depth + 1}] "related_pin : \"[dict get $arc related]\";"
    if {[dict exists $arc sense]} {
        line [expr {$depth + 1}] "timing_sense : [dict get $arc sense];"
    }
    line [expr {$depth + 1}] "timing_type : [dict get $arc type];"
    foreach name {cell_rise rise_transition cell_fall fall_transition} {
        if {[dict exists $arc tables $name]} {
            table [expr {$depth + 1}] $name delay [dict get $arc index_1] [dict get $arc index_2] [dict get $arc tables $name]
        }
    }
    line $depth "\}"
}

# One internal_power group for each power supply of the cell, each with the
# energy drawn from that supply alone, so that a power report can tell the
# supplies apart. A part missing or left over stops the writer.
proc liberty::powers {depth cell what related template index_1 index_2 powers} {
    set names {}
    foreach {supply type} [dict get [cells::get $cell] supplies] {
        if {$type ne "primary_ground"} {
            lappend names $supply
        }
    }
    foreach supply [dict keys $powers] {
        if {$supply ni $names} {
            error "$cell: $what has energy from $supply, which is not a power supply of the cell"
        }
    }
    foreach supply $names {
        if {![dict exists $powers $supply]} {
            error "$cell: $what has no energy from $supply"
        }
        line $depth "internal_power () \{"
        if {$related ne ""} {
            line [expr {$depth + 1}] "related_pin : \"$related\";"
        }
        line [expr {$depth + 1}] "related_pg_pin : $supply;"
        foreach name {rise_power fall_power} {
            if {![dict exists $powers $supply $name]} {
                error "$cell: $what has no $name from $supply"
            }
            table [expr {$depth + 1}] $name $template $index_1 $index_2 [dict get $powers $supply $name]
        }
        line $depth "\}"
    }
}

proc liberty::power {depth cell arc} {
    if {[dict exists $arc tables rise_power] || [dict exists $arc tables fall_power]} {
        error "$cell: [dict get $arc pin] from [dict get $arc related] has an undivided energy table"
    }
    if {![dict exists $arc powers]} {
        return
    }
    powers $depth $cell "[dict get $arc pin] from [dict get $arc related]" [dict get $arc related] energy \
        [dict get $arc index_1] [dict get $arc index_2] [dict get $arc powers]
}

proc liberty::constraint {depth constraint} {
    line $depth "timing () \{"
    line [expr {$depth + 1}] "related_pin : \"[dict get $constraint related]\";"
    line [expr {$depth + 1}] "timing_type : [dict get $constraint type];"
    foreach {key name} {rise rise_constraint fall fall_constraint} {
        if {![dict exists $constraint $key]} {
            continue
        }
        if {[dict exists $constraint index_1]} {
            table [expr {$depth + 1}] $name constraint [dict get $constraint index_1] "" [dict get $constraint $key]
        } else {
            scalar [expr {$depth + 1}] $name [dict get $constraint $key]
        }
    }
    line $depth "\}"
}

proc liberty::cell {data lef} {
    set cell [dict get $data cell]
    set corner [dict get $data corner]
    set description [cells::get $cell]
    line 1 "cell ($cell) \{"
    line 2 "area : [number [area $lef]];"
    if {[dict exists $description shifter]} {
        set shifter [dict get $description shifter]
        line 2 "is_level_shifter : true;"
        line 2 "level_shifter_type : [dict get $shifter type];"
        line 2 "input_voltage_range ([join [lmap value [dict get $shifter input] {number $value}] {, }]);"
        line 2 "output_voltage_range ([join [lmap value [dict get $shifter output] {number $value}] {, }]);"
    }
    foreach {supply type} [dict get $description supplies] {
        line 2 "pg_pin ($supply) \{"
        line 3 "voltage_name : $supply;"
        line 3 "pg_type : $type;"
        line 2 "\}"
    }

    # leakage, each input state from each supply
    set total 0.0
    set states {}
    foreach entry [dict get $data leakage] {
        line 2 "leakage_power () \{"
        line 3 "when : \"[dict get $entry when]\";"
        line 3 "related_pg_pin : [dict get $entry supply];"
        line 3 "value : [number [dict get $entry value]];"
        line 2 "\}"
        set total [expr {$total + [dict get $entry value]}]
        dict set states [dict get $entry when] 1
    }
    line 2 "cell_leakage_power : [number [expr {$total / max(1, [dict size $states])}]];"

    if {[dict exists $description bits]} {
        foreach bit [dict get $description bits] {
            lassign $bit d q q_bar iq iqn
            line 2 "ff ($iq, $iqn) \{"
            line 3 "clocked_on : \"CLK\";"
            line 3 "next_state : \"$d\";"
            line 3 "clear : \"!RESET_B\";"
            line 2 "\}"
        }
    }

    # inputs
    foreach {pin supply} [dict get $description inputs] {
        line 2 "pin ($pin) \{"
        line 3 "direction : input;"
        line 3 "related_power_pin : $supply;"
        line 3 "related_ground_pin : VSS;"
        if {[dict exists $description shifter]} {
            line 3 "level_shifter_data_pin : true;"
        }
        if {$pin eq "CLK"} {
            line 3 "clock : true;"
        }
        set capacitance [dict get $data pins $pin]
        set rise [dict get $capacitance rise_capacitance]
        set fall [dict get $capacitance fall_capacitance]
        line 3 "capacitance : [number [expr {max($rise, $fall)}]];"
        line 3 "rise_capacitance : [number $rise];"
        line 3 "fall_capacitance : [number $fall];"
        if {[dict exists $data pins $pin internal_power]} {
            set energy [dict get $data pins $pin internal_power]
            powers 3 $cell $pin "" passive [dict get $energy index_1] "" [dict get $energy powers]
        }
        foreach constraint [dict get $data constraints] {
            if {[dict get $constraint pin] eq $pin} {
                constraint 3 $constraint
            }
        }
        line 2 "\}"
    }

    # outputs
    dict for {pin values} [dict get $description outputs] {
        lassign $values supply function
        line 2 "pin ($pin) \{"
        line 3 "direction : output;"
        line 3 "related_power_pin : $supply;"
        line 3 "related_ground_pin : VSS;"
        line 3 "function : \"$function\";"
        line 3 "max_capacitance : [number [lindex [cells::loads $cell] end]];"
        foreach arc [dict get $data arcs] {
            if {[dict get $arc pin] eq $pin} {
                timing 3 $arc
            }
        }
        foreach arc [dict get $data arcs] {
            if {[dict get $arc pin] eq $pin} {
                power 3 $cell $arc
            }
        }
        line 2 "\}"
    }
    line 1 "\}"
}

proc liberty::write {corner path results lefs} {
    variable out {}
    header $corner
    foreach result $results lef $lefs {
        if {![file readable $result]} {
            error "no characterisation result $result"
        }
        set channel [open $result]
        set data [read $channel]
        close $channel
        if {[catch {dict size $data}] || ![dict exists $data cell] || [dict get $data corner] ne $corner} {
            error "$result is not a result of corner $corner"
        }
        foreach key {pins arcs leakage} {
            if {![dict exists $data $key]} {
                error "$result has no $key"
            }
        }
        if {![dict exists $data constraints]} {
            dict set data constraints {}
        }
        cell $data $lef
    }
    line 0 "\}"
    set channel [open $path.part w]
    puts -nonewline $channel "/* written by char/liberty.tcl from the characteriser's results; rebuilt by make */\n$out"
    close $channel
    file rename -force $path.part $path
}

if {[info exists argv0] && [file tail $argv0] eq "liberty.tcl"} {
    if {[llength $argv] < 4 || [llength $argv] % 2} {
        puts stderr "usage: tclsh char/liberty.tcl CORNER LIBERTY RESULT LEF ?RESULT LEF ...?"
        exit 2
    }
    set results {}
    set lefs {}
    foreach {result lef} [lrange $argv 2 end] {
        lappend results $result
        lappend lefs $lef
    }
    if {[catch {liberty::write [lindex $argv 0] [lindex $argv 1] $results $lefs} message]} {
        puts stderr "liberty: $message"
        exit 1
    }
}
