# CORNER=typ|slow|fast NETLIST=file [SPEF=file] [SDF=file] [LIBERTY="file ..."] sta -no_init -no_splash -exit block/sta.tcl

set block [file dirname [file normalize [info script]]]
source [file join $block strobe_limits.tcl]

proc fail {message} {
    puts "sta: $message"
    exit 1
}

proc setting {name {default ""}} {
    if {[info exists ::env($name)] && [string trim $::env($name)] ne ""} {
        return [string trim $::env($name)]
    }
    return $default
}

proc same {value expected} {
    expr {[string is double -strict $value] && abs($value - $expected) < 1e-6}
}

# corner table: the characteriser's, with the kit's Liberty of each corner
source [file join [file dirname $block] char spice.tcl]
set kit_libraries {
    typ sg13g2_stdcell_typ_1p20V_25C
    slow sg13g2_stdcell_slow_1p08V_125C
    fast sg13g2_stdcell_fast_1p32V_m40C
}
set corners {}
dict for {name values} $spice::corners {
    dict set corners $name [dict create kit [dict get $kit_libraries $name] \
        ivlsreg [dict get $values library] vdd [dict get $values vdd] \
        vddh [dict get $values vddh] temperature [dict get $values temp]]
}

# settings
set corner_name [setting CORNER]
if {![dict exists $corners $corner_name]} {
    fail "CORNER must be one of [join [dict keys $corners] {, }], not \"$corner_name\""
}
set corner [dict get $corners $corner_name]
set netlist [setting NETLIST]
if {$netlist eq ""} {
    fail "NETLIST must name the block's Verilog netlist"
}
set spef [setting SPEF]
set sdf [setting SDF]
set clk_to_strobe [setting CLK_TO_STROBE $clk_to_strobe]
set strobe_to_clk [setting STROBE_TO_CLK $strobe_to_clk]
foreach name {clk_to_strobe strobe_to_clk} {
    if {![string is double -strict [set $name]]} {
        fail "[string toupper $name] must be a time in ns, not \"[set $name]\""
    }
}
set kit_folder [file join [setting PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell lib]
set libraries [setting LIBERTY [list \
    [file join $kit_folder [dict get $corner kit].lib] \
    [file join [file dirname $block] lib [dict get $corner ivlsreg].lib]]]
foreach path [list $netlist {*}$libraries {*}[expr {$spef eq "" ? {} : [list $spef]}]] {
    if {![file readable $path]} {
        fail "$path: cannot read the file"
    }
}

# attributes of a Liberty file ahead of its first cell
proc liberty_header {path} {
    set channel [open $path]
    set text ""
    while {[gets $channel line] >= 0} {
        if {[regexp {^\s*cell\s*\(} $line]} {
            break
        }
        append text $line \n
    }
    close $channel
    regsub -all {/\*.*?\*/} $text "" text

    set header [dict create]
    foreach {key pattern} {
        library {\mlibrary\s*\(\s*"?([^\s")]+)"?\s*\)}
        nom_voltage {\mnom_voltage\s*:\s*"?([^\s";]+)"?\s*;}
        nom_temperature {\mnom_temperature\s*:\s*"?([^\s";]+)"?\s*;}
        default_operating_conditions {\mdefault_operating_conditions\s*:\s*"?([^\s";]+)"?\s*;}
    } {
        set found [regexp -all -inline $pattern $text]
        if {[llength $found] != 2} {
            fail "$path: [expr {[llength $found] ? "more than one" : "no"}] $key ahead of the first cell"
        }
        dict set header $key [lindex $found 1]
    }

    set default [dict get $header default_operating_conditions]
    set groups {}
    foreach {match name body} [regexp -all -inline \
            {\moperating_conditions\s*\(\s*"?([^\s")]+)"?\s*\)\s*\{([^{}]*)\}} $text] {
        if {$name eq $default} {
            lappend groups $body
        }
    }
    if {[llength $groups] != 1} {
        fail "$path: [expr {[llength $groups] ? "more than one" : "no"}] operating_conditions group named $default"
    }
    foreach key {voltage temperature} {
        if {![regexp "\\m$key\\s*:\\s*(\[^\\s;\]+)\\s*;" [lindex $groups 0] -> value]} {
            fail "$path: operating_conditions $default has no $key"
        }
        dict set header operating_$key $value
    }

    set supplies [dict create]
    foreach {match supply value} [regexp -all -inline {\mvoltage_map\s*\(\s*(\w+)\s*,\s*([^\s)]+)\s*\)} $text] {
        dict set supplies $supply $value
    }
    dict set header voltage_map $supplies
    return $header
}

# what in a Liberty header disagrees with the corner
proc corner_faults {header role corner corner_name} {
    set expected [dict get $corner $role]
    set vdd [dict get $corner vdd]
    set temperature [dict get $corner temperature]
    set faults {}
    set library [dict get $header library]
    if {$library ne $expected} {
        lappend faults "library $library is not the $corner_name corner's $expected"
    }
    set conditions [dict get $header default_operating_conditions]
    if {$conditions ne $expected} {
        lappend faults "operating conditions $conditions are not the $corner_name corner's $expected"
    }
    foreach {key name limit unit} [list \
            nom_voltage "nominal voltage" $vdd V \
            operating_voltage "operating voltage" $vdd V \
            nom_temperature "nominal temperature" $temperature C \
            operating_temperature "operating temperature" $temperature C] {
        set value [dict get $header $key]
        if {![same $value $limit]} {
            lappend faults "$name is $value $unit where the $corner_name corner has $limit $unit"
        }
    }
    if {$role eq "ivlsreg"} {
        foreach supply {VDD VDDH} {
            set limit [dict get $corner [string tolower $supply]]
            if {![dict exists $header voltage_map $supply]} {
                lappend faults "no voltage_map for $supply"
            } elseif {![same [dict get $header voltage_map $supply] $limit]} {
                lappend faults "$supply is [dict get $header voltage_map $supply] V where the $corner_name corner has $limit V"
            }
        }
    }
    return $faults
}

# refuse libraries of another corner
set roles {}
set refusals {}
foreach path $libraries {
    set header [liberty_header $path]
    set library [dict get $header library]
    if {[string match sg13g2_stdcell_* $library]} {
        set role kit
    } elseif {[string match ivlsreg_* $library]} {
        set role ivlsreg
    } else {
        fail "$path: library $library is neither sg13g2_stdcell nor ivlsreg"
    }
    lappend roles $role
    foreach fault [corner_faults $header $role $corner $corner_name] {
        lappend refusals "$path: $fault"
    }
}
if {[lsort $roles] ne {ivlsreg kit}} {
    fail "LIBERTY must hold one sg13g2_stdcell and one ivlsreg Liberty, not [join $roles { and }]"
}
if {[llength $refusals] > 0} {
    foreach refusal $refusals {
        puts "sta: $refusal"
    }
    fail "refused to time libraries that are not of the $corner_name corner"
}

# design
foreach path $libraries {
    read_liberty $path
}
read_verilog $netlist
link_design shadow_register

# with clear and preset arcs enabled, write_sdf gives them their delays
set sta_preset_clear_arcs_enabled 1

# parasitics
if {$spef ne ""} {
    read_spef $spef
    sta::redirect_string_begin
    report_parasitic_annotation -report_unannotated
    set report [sta::redirect_string_end]
    set missing {}
    set section ""
    foreach line [split $report \n] {
        if {[string trim $line] eq ""} {
            continue
        } elseif {[regexp {^Found (\d+) unannotated drivers\.$} $line]} {
            set section whole
        } elseif {[regexp {^Found (\d+) partially unannotated drivers\.$} $line]} {
            set section partial
        } elseif {[regexp {^ (\S+)$} $line -> driver] && $section ne ""} {
            # an output left open has no net, which OpenSTA returns as NULL
            set pins [get_pins -quiet $driver]
            if {[llength $pins] == 0} {
                set net [get_nets -quiet $driver]
            } else {
                set net [get_nets -quiet -of_objects $pins]
            }
            if {$section eq "partial" || $net ni {"" NULL}} {
                lappend missing $driver
            }
        } elseif {[regexp {^  \S+$} $line] && $section eq "partial"} {
            continue
        } else {
            fail "$spef: unexpected line in the annotation report: $line"
        }
    }
    if {[llength $missing] > 0} {
        fail "$spef: no parasitics for the nets of [join [lsort -unique $missing] {, }]"
    }
}

# constraints
create_clock -name clk -period 10 [get_ports clk]
create_clock -name strobe -period 10 [get_ports strobe]
set_propagated_clock [all_clocks]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The limits are path delays between the two clocks, because a negative
# strobe_to_clk puts the hold check on the edges of the setup check, which no
# pair of clock waveforms does. The margin is inter-clock uncertainty.
set_max_delay $clk_to_strobe -from [get_clocks clk] -to [get_clocks strobe]
set_min_delay [expr {-$strobe_to_clk}] -from [get_clocks clk] -to [get_clocks strobe]
set_clock_uncertainty $strobe_margin -from [get_clocks clk] -to [get_clocks strobe]

# strobe limits
proc strobe_paths {min_max} {
    find_timing_paths -from [get_clocks clk] -to [get_clocks strobe] -path_delay $min_max \
        -group_path_count 1000 -endpoint_path_count 1
}

set words [llength [get_ports {en_h[*]}]]
set results {}
foreach {limit min_max check} {clk_to_strobe max setup strobe_to_clk min hold} {
    set ends [strobe_paths $min_max]
    if {[llength $ends] != $words} {
        fail "$check: [llength $ends] paths from clk to strobe for $words en_h bits"
    }
    set worst {}
    foreach end $ends {
        set slack [get_property $end slack]
        set endpoint [get_full_name [get_property $end endpoint]]
        if {![string is double -strict $slack]} {
            fail "$check: no slack at $endpoint"
        }
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
            set worst_endpoint $endpoint
        }
    }
    dict set results $limit [list $check $worst]

    # With path delays set, report_checks on its own can show a path that is
    # not the worst, so the report is taken to the worst endpoint.
    report_checks -from [get_clocks clk] -to [get_pins $worst_endpoint] -path_delay $min_max \
        -format full_clock_expanded -fields {slew cap} -digits 3
}

# crossing arcs
puts "crossing arcs at $corner_name (ns)"
foreach {from start to} {strobe {get_clocks strobe} en_h[*] strobe {get_clocks strobe} valid_h rst_n {get_ports rst_n} rst_h} {
    set ends [find_timing_paths -unconstrained -from [{*}$start] -to [get_ports $to] -path_delay max]
    if {[llength $ends] == 0} {
        fail "no path from $from to $to"
    }
    set end [lindex $ends 0]
    set arrival [get_property [lindex [get_property $end points] end] arrival]
    puts [format "  %-8s to %-10s %6.3f" $from [get_full_name [get_property $end endpoint]] $arrival]
}

if {$sdf ne ""} {
    write_sdf -no_timestamp -include_typ $sdf
    puts "sdf: $sdf"
}

# verdict
set parasitics [expr {$spef eq "" ? "without parasitics" : "with $spef"}]
puts "strobe limits at $corner_name, $netlist $parasitics, margin $strobe_margin ns"
puts [format "  %-14s %8s %8s %8s %8s" limit check value slack least]
set violated {}
dict for {limit result} $results {
    lassign $result check slack
    set value [set $limit]
    puts [format "  %-14s %8s %8.3f %8.3f %8.3f" $limit $check $value $slack [expr {$value - $slack}]]
    if {$slack < 0} {
        lappend violated $limit
    }
}
if {[llength $violated] > 0} {
    fail "[join $violated { and }] violated at $corner_name"
}
puts "sta: strobe limits met at $corner_name"
