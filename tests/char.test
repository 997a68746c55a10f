package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
foreach file {wave spice cells combinational liberty} {
    source [file join $root char $file.tcl]
}
cd $root
set netlist $root/build/extracted/ivls_lh_1.spice
if {![file readable $netlist]} {
    error "no $netlist; run make extract first"
}

close [file tempfile folder /tmp/ivlsreg_char]
file delete $folder
file mkdir $folder

proc near {value reference tolerance} {
    expr {abs($value - $reference) <= $tolerance * abs($reference)}
}

# The tools' Liberty reader runs in an interpreter of its own, because it
# shares the namespace liberty with the writer. Each internal_power group
# comes back as cell, pin, related_pin, when, related_pg_pin and tables.
set reader [interp create]
$reader eval [list source [file join $root tools liberty.tcl]]
$reader eval {
    proc power_groups {path} {
        set result {}
        set library [liberty::read $path]
        foreach cell [liberty::groups $library cell] {
            foreach pin [liberty::groups $cell pin] {
                foreach group [liberty::groups $pin internal_power] {
                    set tables {}
                    foreach name {rise_power fall_power} {
                        foreach table [liberty::groups $group $name] {
                            set rows [lindex [liberty::complex $table values] 0]
                            dict set tables $name [lmap row $rows {split [string map {" " ""} $row] ,}]
                        }
                    }
                    lappend result [list [lindex [dict get $cell names] 0] [lindex [dict get $pin names] 0] \
                        [liberty::attribute $group related_pin] [liberty::attribute $group when] \
                        [liberty::attribute $group related_pg_pin] $tables]
                }
            }
        }
        return $result
    }
}

# the tables of one pin's group with related_pg_pin supply
proc power_tables {groups cell pin supply} {
    set found [lsearch -all -inline -exact -index 4 [lsearch -all -inline -exact -index 1 \
        [lsearch -all -inline -exact -index 0 $groups $cell] $pin] $supply]
    if {[llength $found] != 1} {
        error "$cell $pin has [llength $found] internal_power groups of $supply"
    }
    return [lindex $found 0 5]
}

# waveform measures, by hand
test ramp-span {a 60 ps slew is a 100 ps straight ramp, as signoff drives it} -body {
    lmap value [spice::ramp 1e-9 0 1.2 60e-12] {format %.4g $value}
} -result {1e-09 0 1.1e-09 1.2}

test integral-triangle {the integral of a triangle is half its base times height} -body {
    set rows {{0 0} {1e-9 2e-3} {2e-9 0}}
    format %.4g [wave::integral $rows 1 0 2e-9]
} -result 2e-12

test integral-past-end {an integral 1 fs past the waveform's end fails} -body {
    set rows {{0 0} {1e-9 2e-3} {2e-9 0}}
    wave::integral $rows 1 0 2.000001e-9
} -returnCodes error -result {the waveform does not cover 0 to 2.000001e-9}

# an input ramp at 1.0 ns, an output ramp from 1.2 to 1.6 ns, 1 mA from a
# 3.3 V supply for 0.4 ns and a 10 fF load: delay 0.35 ns, 20-80 % slew
# 0.24 ns, energy 1.32 pJ less 0.1089 pJ for the load
proc edge_rows {edge} {
    set rows {}
    foreach time {0 1.0e-9 1.1e-9 1.1999e-9 1.2e-9 1.6e-9 1.6001e-9 5e-9 11e-9} \
            in {0 0 1.2 1.2 1.2 1.2 1.2 1.2 1.2} out {0 0 0 0 0 3.3 3.3 3.3 3.3} \
            supply {0 0 0 0 -1e-3 -1e-3 0 0 0} {
        if {$edge eq "fall"} {
            set in [expr {1.2 - $in}]
            set out [expr {3.3 - $out}]
        }
        lappend rows [list $time $in $out 0 $supply]
    }
    return $rows
}

test edge-rise {a rising edge measured by hand} -body {
    set result [combinational::edge [edge_rows rise] rise 0 1.2 3.3 10e-15 {VDDH 3.3} {VDDH 0} VDDH]
    lmap value [list [dict get $result delay] [dict get $result transition] [dict get $result energy VDDH]] {format %.4g $value}
} -result {3.5e-10 2.4e-10 1.211e-12}

test edge-fall {a falling edge keeps the load's energy, which the supply did not pay} -body {
    set result [combinational::edge [edge_rows fall] fall 0 1.2 3.3 10e-15 {VDDH 3.3} {VDDH 0} VDDH]
    lmap value [list [dict get $result delay] [dict get $result transition] [dict get $result energy VDDH]] {format %.4g $value}
} -result {3.5e-10 2.4e-10 1.32e-12}

test edge-wrong-way {a rising edge looked for on a falling waveform fails} -body {
    combinational::edge [edge_rows fall] rise 0 1.2 3.3 10e-15 {VDDH 3.3} {VDDH 0} VDDH
} -returnCodes error -match glob -result {no rise crossing*}

# the rising edge with a second supply: 0.5 mA from 1.2 V for 0.1 ns while
# the input moves, and 1 uW of VDD and 2 uW of VDDH leakage over the 10 ns
# half period; VDD gives 0.06 pJ less 0.01 pJ of leakage, and VDDH 1.3203 pJ
# less 0.02 pJ of leakage and 0.1089 pJ for the load
proc split_rows {} {
    set rows {{1.0001e-9 0.0012 0 0 -0.5e-3 0} {1.1001e-9 1.2 0 0 0 0}}
    foreach row [edge_rows rise] {
        set time [lindex $row 0]
        set current [expr {$time > 1.00005e-9 && $time < 1.10005e-9 ? -0.5e-3 : 0}]
        lappend rows [linsert $row 4 $current]
    }
    return [lsort -real -index 0 $rows]
}

test edge-two-supplies {each supply's energy from its own current, less its own leakage, and the load from VDDH alone} -body {
    set result [combinational::edge [split_rows] rise 0 1.2 3.3 10e-15 {VDD 1.2 VDDH 3.3} {VDD 1e-6 VDDH 2e-6} VDDH]
    dict map {supply energy} [dict get $result energy] {format %.4g $energy}
} -result {VDD 5e-14 VDDH 1.191e-12}

test edge-two-supplies-sum {the parts add up to the undivided figure: all supplies less all leakage and the load} -body {
    set result [combinational::edge [split_rows] rise 0 1.2 3.3 10e-15 {VDD 1.2 VDDH 3.3} {VDD 1e-6 VDDH 2e-6} VDDH]
    format %.4g [tcl::mathop::+ {*}[dict values [dict get $result energy]]]
} -result 1.241e-12

test edge-unknown-payer {a load paid by a supply that the rows do not hold fails} -body {
    combinational::edge [split_rows] rise 0 1.2 3.3 10e-15 {VDD 1.2 VDDH 3.3} {VDD 1e-6 VDDH 2e-6} VDDL
} -returnCodes error -result {the load's supply VDDL is not among VDD VDDH}

# Against a second simulation: ngspice's own measures at one table point.
# Each supply's energy is read back from the written Liberty by the tools'
# reader and held to that supply's charge, so that swapped or dropped parts
# fail, and their sum to the undivided figure of all supplies together.
test second-simulation {delay, transition, energy of each supply, capacitance and leakage against ngspice's meas and op} -body {
    set data [combinational::characterise ivls_lh_1 typ $netlist $folder/char]
    set arc [lindex [dict get $data arcs] 0]
    dict set data cell ivls_lh_1
    dict set data corner typ
    set channel [open $folder/ivls_lh_1.tcl w]
    puts $channel $data
    close $channel
    liberty::write typ $folder/ivls_lh_1.lib [list $folder/ivls_lh_1.tcl] [list $root/build/lef/ivls_lh_1.lef]
    set groups [$reader eval [list power_groups $folder/ivls_lh_1.lib]]
    set slew_index 2
    set load_index 2
    set slew [lindex $cells::slews $slew_index]
    set load [lindex [cells::loads ivls_lh_1] $load_index]
    set span [expr {$slew / 0.6}]
    set deck [join [list [spice::header "second simulation" typ $netlist] \
        "xdut a x vdd vddh vss ivls_lh_1" "vvdd vdd 0 1.2" "vvddh vddh 0 3.3" "vvss vss 0 0" \
        "va a 0 pwl(0 0 1n 0 [expr {1 + $span}]n 1.2 11n 1.2 [expr {11 + $span}]n 0)" \
        "cload x 0 [expr {$load * 1e3}]f" \
        ".control" "tran 10p 22n 0 100p" \
        "meas tran rise trig v(a) val=0.6 rise=1 targ v(x) val=1.65 rise=1" \
        "meas tran fall trig v(a) val=0.6 fall=1 targ v(x) val=1.65 fall=1" \
        "meas tran t20 when v(x)=0.66 rise=1" "meas tran t80 when v(x)=2.64 rise=1" \
        "let slew_rise = t80 - t20" "print slew_rise" \
        "meas tran qh_rise integ i(vvddh) from=1n to=11n" "meas tran ql_rise integ i(vvdd) from=1n to=11n" \
        "meas tran qh_fall integ i(vvddh) from=11n to=21n" "meas tran ql_fall integ i(vvdd) from=11n to=21n" \
        "meas tran qa integ i(va) from=1n to=11n" \
        "quit" ".endc" ".end"] \n]
    set output [spice::run $folder/second second $deck]
    foreach name {rise fall qh_rise ql_rise qh_fall ql_fall qa} {
        regexp -line "^$name\\s+=\\s+(\\S+)" $output -> measured($name)
    }
    set parts {}
    foreach supply {VDD VDDH} {
        set tables [power_tables $groups ivls_lh_1 X $supply]
        foreach name {rise_power fall_power} {
            dict set parts $supply,$name [lindex [dict get $tables $name] $slew_index $load_index]
        }
    }
    set load_energy [expr {$load * 1e-12 * 3.3 * 3.3 * 1e12}]
    regexp -line {^slew_rise = (\S+)} $output -> measured(slew)
    set table [dict get $arc tables]
    set report {}
    foreach {what table_value reference} [list \
        rise [lindex [dict get $table cell_rise] $slew_index $load_index] [expr {$measured(rise) * 1e9}] \
        fall [lindex [dict get $table cell_fall] $slew_index $load_index] [expr {$measured(fall) * 1e9}] \
        slew [lindex [dict get $table rise_transition] $slew_index $load_index] [expr {$measured(slew) * 1e9}] \
        vdd_rise_energy [dict get $parts VDD,rise_power] [expr {-1.2 * $measured(ql_rise) * 1e12}] \
        vddh_rise_energy [dict get $parts VDDH,rise_power] [expr {-3.3 * $measured(qh_rise) * 1e12 - $load_energy}] \
        vdd_fall_energy [dict get $parts VDD,fall_power] [expr {-1.2 * $measured(ql_fall) * 1e12}] \
        vddh_fall_energy [dict get $parts VDDH,fall_power] [expr {-3.3 * $measured(qh_fall) * 1e12}] \
        fall_energy [expr {[dict get $parts VDD,fall_power] + [dict get $parts VDDH,fall_power]}] \
            [expr {-(3.3 * $measured(qh_fall) + 1.2 * $measured(ql_fall)) * 1e12}] \
        capacitance [dict get $data pins A rise_capacitance] [expr {-$measured(qa) / 1.2 * 1e12}]] {
        if {![near $table_value $reference 0.01]} {
            lappend report "$what $table_value against $reference"
        }
    }
    set report
} -result {}

test leakage-op {leakage at A = 1 counts the input's gate current, as signoff's all sources} -body {
    set power [combinational::leakage ivls_lh_1 typ $netlist $folder/leak A 1.2]
    set deck [join [list [spice::header leakage typ $netlist] \
        "xdut a x vdd vddh vss ivls_lh_1" "vvdd vdd 0 1.2" "vvddh vddh 0 3.3" "vvss vss 0 0" "va a 0 1.2" \
        ".control" "op" "let total = -(1.2 * i(vvdd) + 3.3 * i(vvddh) + 1.2 * i(va))" "print total" \
        "quit" ".endc" ".end"] \n]
    regexp -line {^total = (\S+)} [spice::run $folder/leak second $deck] -> total
    near [expr {[dict get $power VDD] + [dict get $power VDDH]}] $total 1e-6
} -result 1

# the maximum step against a tenth of it, at the corners of the table
test time-step {delays at a 1 ns maximum step lie within 1 % of a 100 ps run} -body {
    set cells::slews {0.02 1.2}
    set saved $cells::loads
    set cells::loads {0.001 0.06}
    set coarse [combinational::characterise ivls_lh_1 slow $netlist $folder/coarse]
    set combinational::max_step 100e-12
    set fine [combinational::characterise ivls_lh_1 slow $netlist $folder/fine]
    set combinational::max_step 1e-9
    set cells::loads $saved
    set report {}
    foreach key {cell_rise cell_fall rise_transition fall_transition} {
        foreach coarse_row [dict get [lindex [dict get $coarse arcs] 0] tables $key] \
                fine_row [dict get [lindex [dict get $fine arcs] 0] tables $key] {
            foreach a $coarse_row b $fine_row {
                if {![near $a $b 0.01]} {
                    lappend report "$key $a against $b"
                }
            }
        }
    }
    set report
} -cleanup {
    set cells::slews {0.02 0.08 0.2 0.5 1.2}
} -result {}

# failures
proc characterise {netlist} {
    set status [catch {exec tclsh char/char.tcl ivls_lh_1 typ $netlist $::folder/result.tcl 2>@1} output]
    list $status [file exists $::folder/result.tcl] [lsearch -inline -glob [split $output \n] "char: *"]
}

test missing-netlist {a missing netlist stops the characteriser, naming cell and corner} -body {
    characterise $folder/none.spice
} -match glob -result {1 0 {char: ivls_lh_1 at typ: no netlist */none.spice}}

test garbled-netlist {a garbled netlist stops it} -setup {
    set channel [open $folder/garbled.spice w]
    puts $channel ".subckt ivls_lh_1 A X VDD VDDH VSS\nX0 a_n A VDD VDD sg13_lv_pmos w=\n.ends"
    close $channel
} -body {
    characterise $folder/garbled.spice
} -match glob -result {1 0 {char: ivls_lh_1 at typ: *}}

test no-output-edge {an output that never switches fails the measure, and nothing is written} -setup {
    set channel [open $folder/stuck.spice w]
    puts $channel ".subckt ivls_lh_1 A X VDD VDDH VSS\nR0 X VSS 1k\nC0 A VSS 5f\n.ends"
    close $channel
} -body {
    characterise $folder/stuck.spice
} -match glob -result {1 0 {char: ivls_lh_1 at typ: A to X at slew 0.02 ns, load 0.001 pF: no rise crossing*}}

# the Liberty writer
proc small_result {rise fall leakage} {
    set table {{1 2} {3 4}}
    set tables [dict create cell_rise $table cell_fall $table rise_transition $table fall_transition $table]
    return [dict create cell ivls_lh_1 corner typ \
        pins [dict create A [dict create rise_capacitance $rise fall_capacitance $fall]] \
        arcs [list [dict create related A pin X sense positive_unate type combinational \
            index_1 {0.1 0.2} index_2 {0.01 0.02} tables $tables]] \
        leakage $leakage constraints {}]
}

test capacitance-larger {a pin's capacitance is the larger of rise and fall, in both orders} -body {
    set result {}
    foreach {rise fall} {0.007 0.008 0.008 0.007} {
        set liberty::out {}
        liberty::cell [small_result $rise $fall {}] $root/build/lef/ivls_lh_1.lef
        regexp -line {^\s*capacitance : (\S+);} $liberty::out -> value
        lappend result $value
    }
    set result
} -result {0.008 0.008}

test leakage-mean {cell leakage is the mean over states of the sum over supplies} -body {
    set liberty::out {}
    set leakage {{when !A supply VDD value 30} {when !A supply VDDH value 2} {when A supply VDD value 50} {when A supply VDDH value 6}}
    liberty::cell [small_result 0.007 0.008 $leakage] $root/build/lef/ivls_lh_1.lef
    regexp -line {cell_leakage_power : (\S+);} $liberty::out -> value
    set value
} -result 44

test short-row {a table row shorter than its index stops the writer} -body {
    liberty::table 0 cell_rise delay {0.1 0.2} {0.01 0.02} {{1 2} {3}}
} -returnCodes error -result {cell_rise has a row of 1 values for 2 points of index_2}

test wrong-corner {a result of another corner stops the writer} -body {
    set channel [open $folder/slow.tcl w]
    puts $channel [dict create cell ivls_lh_1 corner slow pins {} arcs {} leakage {}]
    close $channel
    liberty::write typ $folder/wrong.lib [list $folder/slow.tcl] [list $root/build/lef/ivls_lh_1.lef]
} -returnCodes error -match glob -result {*slow.tcl is not a result of corner typ}

test missing-result {a missing result stops the writer} -body {
    liberty::write typ $folder/missing.lib [list $folder/none.tcl] [list $root/build/lef/ivls_lh_1.lef]
} -returnCodes error -match glob -result {no characterisation result *none.tcl}

# energy split by supply
proc split_result {powers {tables {}}} {
    set result [small_result 0.007 0.008 {}]
    set arc [lindex [dict get $result arcs] 0]
    dict set arc powers $powers
    dict set arc tables [dict merge [dict get $arc tables] $tables]
    dict set result arcs [list $arc]
    return $result
}

proc write_result {name data} {
    set channel [open $::folder/$name.tcl w]
    puts $channel $data
    close $channel
    liberty::write typ $::folder/$name.lib [list $::folder/$name.tcl] [list $::root/build/lef/ivls_lh_1.lef]
    return $::folder/$name.lib
}

test power-groups-written {each supply's tables land in the group of its own related_pg_pin, read back by the tools' reader} -body {
    set powers {VDDH {rise_power {{30 40} {50 60}} fall_power {{70 80} {90 100}}}
        VDD {rise_power {{1 2} {3 4}} fall_power {{5 6} {7 8}}}}
    set groups [$reader eval [list power_groups [write_result split [split_result $powers]]]]
    lmap group $groups {lrange $group 1 end}
} -result {{X A {} VDD {rise_power {{1 2} {3 4}} fall_power {{5 6} {7 8}}}} {X A {} VDDH {rise_power {{30 40} {50 60}} fall_power {{70 80} {90 100}}}}}

test power-part-missing {a cell with VDDH whose energy lacks the VDDH part stops the writer} -body {
    write_result missing_part [split_result {VDD {rise_power {{1 2} {3 4}} fall_power {{5 6} {7 8}}}}]
} -returnCodes error -result {ivls_lh_1: X from A has no energy from VDDH}

test power-part-foreign {energy from a supply that the cell does not have stops the writer} -body {
    set table {rise_power {{1 2} {3 4}} fall_power {{5 6} {7 8}}}
    write_result foreign [split_result [dict create VDD $table VDDH $table VDDL $table]]
} -returnCodes error -result {ivls_lh_1: X from A has energy from VDDL, which is not a power supply of the cell}

test power-undivided {a result with one undivided energy table stops the writer} -body {
    write_result undivided [split_result {} {rise_power {{1 2} {3 4}}}]
} -returnCodes error -result {ivls_lh_1: X from A has an undivided energy table}

# Every internal_power group of the committed Liberty, by cell: the number
# of pin, related_pin and when triples, and the related_pg_pin of the groups
# of each (all triples of a cell alike).
test committed-power-groups {cells with VDDH split every internal_power group into VDD and VDDH, ivdfrbp2_1 keeps one on VDD} -body {
    set result {}
    foreach path [lsort [glob $root/lib/ivlsreg_*.lib]] {
        set triples {}
        foreach group [$reader eval [list power_groups $path]] {
            lassign $group cell pin related when supply
            dict lappend triples $cell [list $pin $related $when] $supply
        }
        set summary {}
        dict for {cell pairs} $triples {
            set supplies {}
            foreach {triple supply} $pairs {
                dict lappend supplies $triple $supply
            }
            lappend summary $cell [dict size $supplies] [lsort -unique [dict values $supplies]]
        }
        lappend result [file tail $path] $summary
    }
    set result
} -result [concat {*}[lmap corner {fast_1p32V_3p60V_m40C slow_1p08V_3p00V_125C typ_1p20V_3p30V_25C} {
    list ivlsreg_$corner.lib {ivls_lh_1 1 {{VDD VDDH}} ivdfrbp2_1 8 VDD ivlsdfrbp_1 4 {{VDD VDDH}}}
}]]

interp delete $reader
file delete -force $folder
cleanupTests
