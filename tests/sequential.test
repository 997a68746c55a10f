package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
set env(PDK) ihp-sg13g2
cd $root
source [file join $root tests spice.tcl]
foreach file {spice cells sequential} {
    source [file join $root char $file.tcl]
}
source [file join $root tools liberty.tcl]

close [file tempfile folder /tmp/ivlsreg_sequential]
file delete $folder
file mkdir $folder

set cases [file join $root tests cases]
set flat [file join $cases ivdfrbp2_1_flat.spice]
set resolution $sequential::resolution
set reach $sequential::reach

# drives a search against a cell whose pass and fail edge is at edge, a
# passing probe reporting delay as the metastability law gives it near the
# edge, and returns the search's value
proc converge {search edge {tau 0}} {
    while {![sequential::settled $search]} {
        set value [sequential::next_value search]
        if {$value eq ""} {
            break
        }
        set passed [expr {$value >= $edge}]
        set delay ""
        if {$passed && $tau > 0} {
            set delay [expr {400e-12 - $tau * log(($value - $edge) / 100e-12 + 1e-9)}]
        }
        set search [sequential::record $search $value $passed $delay]
    }
    return [dict get $search high]
}

# ps past the edge, or the error
proc past {guess edge {tau 0}} {
    set search [sequential::search probe $guess 20e-12 50e-12]
    if {[catch {converge $search $edge $tau} value]} {
        return $value
    }
    return [format %.3f [expr {($value - $edge) * 1e12}]]
}

proc within {value low high} {
    expr {[string is double -strict $value] && $value >= $low && $value <= $high}
}

# searches

test sequential-search-resolution {a bracket as wide as the resolution settles, and one just wider does not} -body {
    set search [sequential::search probe 0 20e-12 50e-12]
    dict set search low 100e-12
    dict set search high [expr {100e-12 + $resolution}]
    set settled [sequential::settled $search]
    dict set search high [expr {100e-12 + $resolution * 1.001}]
    list $settled [sequential::settled $search]
} -result {1 0}

test sequential-search-edge {the value passes and lies within the resolution of the edge, from either side} -body {
    set result {}
    foreach {guess edge} {0 123.4e-12 300e-12 -57.1e-12 0 -0.3e-12} {
        lappend result [within [past $guess $edge] 0 [expr {$resolution * 1e12}]]
    }
    set result
} -result {1 1 1}

test sequential-search-metastable {delays from the metastability law still leave the value within the resolution} -body {
    set result {}
    foreach {guess edge} {0 123.4e-12 300e-12 -57.1e-12} {
        lappend result [within [past $guess $edge 50e-12] 0 [expr {$resolution * 1e12}]]
    }
    set result
} -result {1 1}

test sequential-search-reach {an edge just inside the reach is found, and one just past it stops the search} -body {
    list [within [past 0 [expr {$reach - 1e-12}]] 0 [expr {$resolution * 1e12}]] \
        [within [past 0 [expr {1e-12 - $reach}]] 0 [expr {$resolution * 1e12}]] \
        [string match {probe: no edge within 4 ns of the start at 0 ns} [past 0 [expr {$reach + 1e-12}]]] \
        [string match {probe: no edge within 4 ns of the start at 0 ns} [past 0 [expr {-$reach - 1e-12}]]]
} -result {1 1 1 1}

test sequential-search-rounds {a search that needs more probes than the limit stops} -body {
    set saved $sequential::rounds
    set sequential::rounds 4
    set result [past 0 2e-9]
    set sequential::rounds $saved
    set result
} -result {probe: no edge within 4 probes}

test sequential-search-floor {a value at or below the floor fails without a run} -body {
    set search [sequential::search pulse 10e-12 20e-12 50e-12 0]
    set probes {}
    while {![sequential::settled $search]} {
        set value [sequential::next_value search]
        if {$value eq ""} {
            break
        }
        lappend probes $value
        set search [sequential::record $search $value 1]
    }
    list [expr {[tcl::mathfunc::min {*}$probes] > 0}] [dict get $search low]
} -result {1 0}

# drives a search against a cell whose pass and fail edge in each side
# state is given, and returns whether its value lies within the resolution
# past the worst edge, and the state that set it
proc sided {edges side {stand_in ""}} {
    set search [sequential::sided [sequential::search probe 0 20e-12 50e-12] [dict keys $edges] $side $stand_in]
    while {[llength [set asked [sequential::asks search]]]} {
        set outcomes {}
        dict for {state value} $asked {
            dict set outcomes $state [list [expr {$value >= [dict get $edges $state]}] ""]
        }
        set search [sequential::take $search [lindex $asked 1] $outcomes]
    }
    set past [expr {([dict get $search high] - [tcl::mathfunc::max {*}[dict values $edges]]) * 1e12}]
    list [within $past 0 [expr {$::resolution * 1e12}]] [dict get $search state]
}

test sequential-side-worst {the value passes in every side state and lies within the resolution of the worst, in either order} -body {
    set result {}
    foreach edges {
        {together 100e-12 {static 0 0} 118e-12 {static 1 1} 109e-12}
        {together 110e-12 {static 0 0} 100e-12 {static 1 1} 101e-12}
    } {
        lappend result {*}[sided $edges together {static 1 1}]
    }
    set result
} -result {1 {static 0 0} 1 together}

test sequential-side-static {from a static state every other state is checked, and the worse static state takes over} -body {
    sided {together 100e-12 {static 0 0} 103e-12 {static 1 1} 112e-12} {static 0 0} {static 0 0}
} -result {1 {static 1 1}}

test sequential-side-one-bit {a one-bit flop has one side state and no check} -body {
    set search [sequential::sided [sequential::search probe 0 20e-12 50e-12] [sequential::sides ivlsdfrbp_1 hold] together ""]
    list [sequential::sides ivlsdfrbp_1 hold] [dict get $search unchecked] [sided {together 57e-12} together] \
        [llength [sequential::sides ivdfrbp2_1 hold]] [sequential::sides ivdfrbp2_1 removal]
} -result {together {} {1 together} 5 {together {alone 0} {alone 1}}}

test sequential-side-first {a search starts where its table was set, and hold at the first slew in the other kind of state from setup} -body {
    set sides [sequential::sides ivdfrbp2_1 hold]
    set worst {"setup of D0 rise" together "setup of D0 fall" {static 0 1} "hold of D1 rise" {static 1 0}}
    list [sequential::first_side "hold of D0 rise" $worst $sides] [sequential::first_side "hold of D0 fall" $worst $sides] \
        [sequential::first_side "hold of D1 rise" $worst $sides] [sequential::first_side "setup of D1 rise" $worst $sides]
} -result {{{static 1 1} {static 1 1}} {together {static 1 1}} {{static 1 0} {static 1 0}} {together {static 1 1}}}

test sequential-side-missing {an outcome missing for the probed or a checked side state stops the search} -body {
    set search [sequential::sided [sequential::search probe 0 20e-12 50e-12] [sequential::sides ivdfrbp2_1 setup] {static 1 1} {static 1 1}]
    sequential::asks search
    catch {sequential::take $search 0 {together {1 {}}}} probed
    dict set search low 0
    dict set search high 1e-12
    catch {sequential::take $search 1e-12 {together {1 {}} {static 0 0} {1 {}} {static 1 0} {1 {}}}} checked
    list $probed $checked
} -result {{probe: no outcome in the side state static 1 1} {probe: no outcome in the side state static 0 1}}

# The static bit keeps its data level, starts with its stored level, must
# end with its data, and has no edge.
test sequential-static-probe {a bit in a static side state holds its data and takes it at the clock edge} -body {
    set trial [sequential::data_probe ivdfrbp2_1 typ hold {{rise -50e-12} {static 1 0}} 300e-12]
    list [dict get $trial start D0] [dict get $trial start D1] [dict get $trial state] [dict get $trial expected] \
        [lsort -unique [lmap event [dict get $trial events] {lindex $event 0}]]
} -result {0 1.2 {1 0} {0 1} {CLK D0}}

test sequential-garbled-probe {a data probe that is neither an edge nor a static state is refused} -body {
    set result {}
    foreach probe {{sideways 1e-12} {static 2 0} {rise} {rise late}} {
        catch {sequential::data_probe ivdfrbp2_1 typ setup [list {rise 0} $probe] 40e-12} message
        lappend result $message
    }
    set result
} -result {{D1 has no data probe 'sideways 1e-12'} {D1 has no data probe 'static 2 0'} {D1 has no data probe 'rise'} {D1 has no data probe 'rise late'}}

# worst and later values

test sequential-combine-slower-bit {several bits pass only together, with the later delay, in either order} -body {
    list [sequential::combine {{1 2e-10} {1 3e-10}}] [sequential::combine {{1 3e-10} {1 2e-10}}] \
        [sequential::combine {{1 2e-10} {0 {}}}] [sequential::combine {{0 {}} {1 2e-10}}]
} -result {{1 3e-10} {1 3e-10} {0 {}} {0 {}}}

test sequential-slower-reset-state {reset takes the slower clock level, in either order} -body {
    list [sequential::slower {154e-12 55e-12} {157e-12 56e-12}] [sequential::slower {157e-12 56e-12} {154e-12 55e-12}]
} -result {{157e-12 56e-12} {157e-12 56e-12}}

# The clock pulse probe stores 1 in one bit and 0 in the other. The flat cell
# needs about 130 ps either way, and a bit whose slave transmission gate is
# narrowed to 0.15 um and lengthened to 0.6 um needs 220 to 260 ps, so 220 ps
# passes the flat cell in both orders and fails whichever bit is weakened.
test sequential-pulse-slower-bit {a clock pulse fails when the slower bit fails, whichever bit it is} -body {
    set result {}
    foreach {netlist patterns} [list $flat {{0 1} {1 0}} \
            $cases/ivdfrbp2_1_slow0.spice {{0 1}} $cases/ivdfrbp2_1_slow1.spice {{1 0}}] {
        set trials [lmap pattern $patterns {sequential::pulse_probe ivdfrbp2_1 typ high $pattern 220e-12}]
        set waves [sequential::simulate ivdfrbp2_1 typ $netlist $folder pulse[llength $result] $trials]
        foreach trial $trials wave $waves {
            lappend result [lindex [sequential::combine [sequential::verdicts ivdfrbp2_1 typ $trial $wave]] 0]
        }
    }
    set result
} -result {1 1 0 0}

# netlists and measures

test sequential-missing-netlist {a missing netlist stops the characteriser naming the cell} -body {
    set status [catch {exec tclsh char/char.tcl ivdfrbp2_1 typ $folder/missing.spice $folder/missing.tcl} output]
    list $status [string match "char: ivdfrbp2_1 at typ: no netlist $folder/missing.spice*" $output]
} -result {1 1}

test sequential-garbled-netlist {a netlist cut short stops the characteriser naming the cell} -body {
    set status [catch {exec tclsh char/char.tcl ivdfrbp2_1 typ $cases/ivdfrbp2_1_garbled.spice $folder/garbled.tcl} output]
    list $status [string match "char: ivdfrbp2_1 at typ: * holds no whole subcircuit ivdfrbp2_1*" $output]
} -result {1 1}

test sequential-missing-node {a netlist without a storage node is refused} -body {
    edited $flat $folder/renamed.spice {x0_s x0_t}
    catch {sequential::check_netlist ivdfrbp2_1 $folder/renamed.spice} message
    set message
} -match glob -result {* has no node x0_s in ivdfrbp2_1}

test sequential-failed-run {a netlist that ngspice cannot load stops the searches with its error} -body {
    edited $flat $folder/unknown.spice {{^(XN12_0 .*) sg13_lv_nmos} {\1 sg13_lv_nmoz}}
    set probes {{rise 0} {rise 0}}
    set trial [sequential::data_probe ivdfrbp2_1 typ setup $probes 40e-12]
    catch {sequential::session ivdfrbp2_1 typ $folder/unknown.spice $folder/unknown $trial} message
    set message
} -match glob -result {ngspice in */unknown, setup: Error: unknown subckt: *sg13_lv_nmoz*}

test sequential-failed-measure {an output that never crosses stops the measure naming the arc} -body {
    set rows {}
    foreach time {0 1e-9 2e-9 3e-9} {
        lappend rows [list $time 0.0 0.0]
    }
    set wave [list {time 0 v(clk) 1 v(q0) 2} $rows]
    catch {sequential::timing ivdfrbp2_1 typ $wave Q0 rise 1e-9 80e-12 "CLK to Q0 rise at slew 0.08 ns"} message
    set message
} -result {CLK to Q0 rise at slew 0.08 ns: Q0 never rises through 0.6 V}

test sequential-stuck-output {a cell whose Q0 cannot switch fails the first clock arc} -body {
    edited $flat $folder/stuck.spice {{^(XN13_0 Q0) x0_sn} {\1 VSS} {^(XP13_0 Q0) x0_sn} {\1 VSS}}
    set trials [sequential::arc_trials ivdfrbp2_1 typ 80e-12 10e-15]
    set waves [sequential::simulate ivdfrbp2_1 typ $folder/stuck.spice $folder stuck $trials]
    catch {sequential::arc_values ivdfrbp2_1 typ $trials $waves 80e-12 10e-15 {VDD 0}} message
    set message
} -match glob -result {CLK edge at slew 0.08 ns, load 0.01 pF: Q0 is not at 0 by * ns}

# A setup time found by the search must pass in fresh runs at its value,
# with both bits rising together and with each bit alone beside the static
# state that stands in for all, and fail 30 % short of it. A value twice the
# edge passes all, and half of it or the falling edge's (near 0) fails the
# first.
test sequential-setup-check {the rising setup time passes in its side states and fails 30 % short of it} -body {
    set groups [lrange [sequential::groups ivdfrbp2_1 setup 0 0.04] 0 0]
    set sides [sequential::sides ivdfrbp2_1 setup]
    set searches {}
    foreach name [sequential::members [lindex $groups 0]] {
        dict set searches $name [sequential::sided [sequential::search $name 80e-12 16e-12 50e-12] $sides together {static 1 1}]
    }
    set probes {{rise 0} {rise 0}}
    set session [sequential::session ivdfrbp2_1 typ $flat $folder/session \
        [sequential::data_probe ivdfrbp2_1 typ setup $probes 40e-12]]
    set searches [sequential::rounds setup session $groups $searches]
    sequential::finish $session
    lassign [lmap name [dict keys $searches] {dict get $searches $name high}] first second
    set trials {}
    foreach probes [list [list "rise $first" "rise $second"] [list "rise $first" {static 1 1}] \
            [list {static 1 1} "rise $second"] [list "rise [expr {0.7 * $first}]" "rise [expr {0.7 * $second}]"]] {
        lappend trials [sequential::data_probe ivdfrbp2_1 typ setup $probes 40e-12]
    }
    set waves [sequential::simulate ivdfrbp2_1 typ $flat $folder check $trials]
    set result [lmap trial $trials wave $waves {
        lmap verdict [sequential::verdicts ivdfrbp2_1 typ $trial $wave] {lindex $verdict 0}
    }]
    list [expr {$first > 50e-12 && $second > 50e-12}] $result
} -result {1 {{1 1} {1 1} {1 1} {0 0}}}

# The flops' maximum step against a tenth of it, on the extracted netlists at
# the slow corner, at the smallest and the largest slew and load of the
# tables: every CLK and RESET_B delay and transition within 1 %.
test sequential-time-step {flop delays at the maximum step lie within 1 % of a run at a tenth of it} -body {
    set report {}
    foreach cell {ivdfrbp2_1 ivlsdfrbp_1} {
        set netlist [file join $root build extracted $cell.spice]
        if {![file readable $netlist]} {
            error "no $netlist; run make extract first"
        }
        set drive [dict get [cells::get $cell] drive]
        set trials {}
        set points {}
        foreach {slew load} [list [lindex $cells::slews 0] [lindex $cells::loads 0] \
                [lindex $cells::slews end] [lindex $cells::loads end]] {
            set slew [expr {$slew * 1e-9}]
            set load [expr {$load * $drive * 1e-12}]
            set pair [sequential::arc_trials $cell slow $slew $load]
            lappend trials {*}$pair
            lappend points $slew $load [llength $pair]
        }
        set saved $sequential::max_step
        set clock_energy [dict map {supply voltage} [sequential::supplies $cell slow] {expr 0.0}]
        set runs {}
        foreach max_step [list $saved [expr {$saved / 10}]] {
            set sequential::max_step $max_step
            lappend runs [sequential::simulate $cell slow $netlist $folder $cell.[llength $runs] $trials]
        }
        set sequential::max_step $saved
        lassign $runs coarse fine
        set index 0
        foreach {slew load count} $points {
            set last [expr {$index + $count - 1}]
            set part [lrange $trials $index $last]
            set a [sequential::arc_values $cell slow $part [lrange $coarse $index $last] $slew $load $clock_energy]
            set b [sequential::arc_values $cell slow $part [lrange $fine $index $last] $slew $load $clock_energy]
            dict for {mark pins} $a {
                dict for {pin values} $pins {
                    if {$pin eq "energy"} continue
                    foreach x $values y [dict get $b $mark $pin] what {delay transition} {
                        if {abs($x - $y) > 0.01 * abs($y)} {
                            lappend report "$cell $mark $pin $what at slew $slew, load $load: $x against $y"
                        }
                    }
                }
            }
            incr index $count
        }
    }
    set report
} -result {}

# one value of a pin's internal_power table of supply in a Liberty cell
proc energy_part {cell pin supply name row column} {
    foreach group [liberty::groups [lindex [liberty::groups $cell pin $pin] 0] internal_power] {
        if {[liberty::attribute $group related_pg_pin] eq $supply} {
            set rows [lindex [liberty::complex [lindex [liberty::groups $group $name] 0] values] 0]
            return [string trim [lindex [split [lindex $rows $row] ,] $column]]
        }
    }
    error "$pin has no internal_power of $supply"
}

# A clock edge of ivlsdfrbp_1 that raises Q and one that lowers it, at a
# slew of 0.2 ns into 10 fF, in a deck of their own at a tenth of the
# characteriser's step. Each supply's charge over the edge, less its
# standing current, is held to the committed Liberty's part of that supply:
# Q's table plus the clock pin's rising edge, which the characteriser takes
# out of Q, and on VDDH the load's CV2 as well.
test sequential-energy-split {each supply's part of CLK to Q energy against its own charge in a second simulation} -body {
    set library [liberty::read [file join $root lib ivlsreg_typ_1p20V_3p30V_25C.lib]]
    set cell [lindex [liberty::groups $library cell ivlsdfrbp_1] 0]
    set netlist [file join $root build extracted ivlsdfrbp_1.spice]
    set span [expr {0.2 / 0.6}]
    set load 10e-15
    set edges {}
    set lines [list [spice::header "ivlsdfrbp_1 clock edges" typ $netlist] \
        "xdut d clk reset_b q vdd vddh vss ivlsdfrbp_1" "vvdd vdd 0 1.2" "vvddh vddh 0 3.3" "vvss vss 0 0" \
        "vreset reset_b 0 pwl(0 0 1n 0 1.1n 1.2)" "vd d 0 pwl(0 1.2 17n 1.2 17.1n 0)" "cq q 0 [expr {$load * 1e15}]f"]
    set clock {0 0}
    foreach {edge middle end} {rise 8 15.5 fall 24 31.5} {
        set start [expr {$middle - $span / 2}]
        lappend clock ${start}n 0 [expr {$middle + $span / 2}]n 1.2 [expr {$middle + 8}]n 1.2 [expr {$middle + 8.1}]n 0
        lappend edges $edge $start $end
    }
    lappend lines "vclk clk 0 pwl([join $clock])" .control "tran 10p 32n 0 300p"
    foreach {edge start end} $edges {
        foreach supply {vdd vddh} {
            lappend lines "meas tran q_${supply}_$edge integ i(v$supply) from=${start}n to=${end}n" \
                "meas tran s_${supply}_$edge avg i(v$supply) from=[expr {$start - 0.4}]n to=${start}n"
        }
    }
    set output [spice::run $folder/split split [join [concat $lines quit .endc .end] \n]]

    set report {}
    foreach {edge start end} $edges {
        foreach supply {VDD VDDH} level {1.2 3.3} {
            set name [string tolower $supply]_$edge
            set charge [printed $output q_$name]
            set standing [printed $output s_$name]
            if {$charge eq "" || $standing eq ""} {
                error "ngspice printed no charge of $supply"
            }
            set drawn [expr {-$level * ($charge - $standing * ($end - $start) * 1e-9) * 1e12}]
            set stated [expr {[energy_part $cell Q $supply ${edge}_power 2 2] + [energy_part $cell CLK $supply rise_power 0 1]}]
            if {$supply eq "VDDH" && $edge eq "rise"} {
                set stated [expr {$stated + $load * $level * $level * 1e12}]
            }
            if {abs($stated - $drawn) > 0.01 * abs($drawn)} {
                lappend report "$supply $edge: Liberty $stated pJ, ngspice $drawn pJ"
            }
        }
    }
    set report
} -result {}

file delete -force $folder
cleanupTests
