package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
set env(PDK) ihp-sg13g2
cd $root
source [file join $root tests spice.tcl]
source [file join $root tools liberty.tcl]
source [file join $root benches clock_energy.tcl]

close [file tempfile folder /tmp/ivlsreg_clock_energy]
file delete $folder
file mkdir $folder

set groups {ivdfrbp2_1 sg13g2_dfrbp_1}

# The bench at a coarser step, so that the tests stay short. short takes one
# period a window, and extracted puts in the netlist that the Liberty was made
# from, at its temperature.
set coarse {{^tran 10p } {tran 50p }}
set short {{^\.param period=5n periods=4$} {.param period=5n periods=1}}
set extracted {{^\.include cells/ivdfrbp2_1/ivdfrbp2_1\.spice$} {.include build/extracted/ivdfrbp2_1.spice}
    {^\.param vdd=1\.2$} "&\n.temp 25"}

# a copy of the bench as name.sp with edits, writing vectors to name.txt
# after tran when any are given
proc deck {name edits {vectors {}}} {
    global root folder
    if {$vectors ne ""} {
        lappend edits {^tran .*$} "&\nset wr_singlescale\nset wr_vecnames\nwrdata $folder/$name.txt $vectors"
    }
    return [edited $root/benches/clock_energy.sp $folder/$name.sp $edits]
}

# each run once, kept for the tests that read it
proc run {name edits {vectors {}}} {
    global runs
    if {![info exists runs($name)]} {
        set path [deck $name $edits $vectors]
        set runs($name) [list $path {*}[bench $path]]
    }
    return $runs($name)
}

proc vectors {} {
    set vectors {}
    foreach group $::groups {
        lappend vectors v(clk_$group) v(${group}_q0) v(${group}_q1) i(vvdd_$group) i(vclk_$group)
    }
    return $vectors
}

proc failures {output} {
    regexp -all -inline -line {^failed: .*$} $output
}

proc figures {output} {
    regexp -all -inline -line {^\S+_(?:fj|ns|ratio|d) = \S+$} $output
}

proc agrees {value expected share {floor 0}} {
    expr {[string is double -strict $value]
        && abs($value - $expected) <= max($share * abs($expected), $floor)}
}

# the two windows of the bench, D = 1 first, as start, end and rising clock
# edges, by the deck's own timeline
proc windows {path} {
    set period 5e-9
    set periods [parameter $path periods]
    set lead 1.5e-9
    set e1 2e-9
    set high [expr {$e1 + $period - $lead}]
    set low [expr {$e1 + ($periods + 2) * $period - $lead}]
    set result {}
    foreach start [list $high $low] {
        set edges {}
        for {set k 0} {$k < $periods} {incr k} {
            lappend edges [expr {$start + $lead + $k * $period}]
        }
        lappend result [list $start [expr {$start + $periods * $period}] $edges]
    }
    return $result
}

# energy per bit and period of a group in each window, from the waveform of
# its supply and clock sources, as VDD part and CLK part in fJ
proc window_energies {path rows group} {
    set column [expr {1 + 5 * [lsearch -exact $::groups $group]}]
    set supply [plain [parameter $path vdd]]
    set periods [parameter $path periods]
    set result {}
    foreach window [windows $path] {
        lassign $window start end edges
        set vdd [expr {-$supply * [wave::integral $rows [expr {$column + 3}] $start $end]}]
        set clk 0.0
        foreach edge $edges {
            set clk [expr {$clk - $supply * [wave::integral $rows [expr {$column + 4}] $edge [expr {$edge + 2.5e-9}]]}]
        }
        lappend result [list [expr {$vdd / $periods / 2 * 1e15}] [expr {$clk / $periods / 2 * 1e15}]]
    }
    return $result
}

# CLK to Q of each bit of a group in ns, the rise after the first clock edge
# and the fall after the edge that follows the D = 1 window
proc bit_delays {path rows group} {
    set column [expr {1 + 5 * [lsearch -exact $::groups $group]}]
    set half [expr {[plain [parameter $path vdd]] / 2}]
    set fall_edge [expr {[parameter $path periods] + 2}]
    set clock [crossings $rows $column $half rise]
    set first [lindex $clock 0]
    set capture [lindex $clock [expr {$fall_edge - 1}]]
    set result {}
    foreach bit {0 1} {
        dict set result rise$bit [expr {([crossing $rows [expr {$column + 1 + $bit}] $half rise $first] - $first) * 1e9}]
        dict set result fall$bit [expr {([crossing $rows [expr {$column + 1 + $bit}] $half fall $capture] - $capture) * 1e9}]
    }
    return $result
}

# a Liberty table at one index value, interpolated
proc table {group name index} {
    set table [lindex [liberty::groups $group $name] 0]
    set indices [lmap value [split [lindex [liberty::complex $table index_1] 0 0] ,] {string trim $value}]
    set values [lmap value [split [lindex [liberty::complex $table values] 0 0] ,] {string trim $value}]
    for {set k 1} {$k < [llength $indices]} {incr k} {
        if {$index <= [lindex $indices $k] || $k == [llength $indices] - 1} {
            set x0 [lindex $indices [expr {$k - 1}]]
            set y0 [lindex $values [expr {$k - 1}]]
            set x1 [lindex $indices $k]
            set y1 [lindex $values $k]
            return [expr {$y0 + ($y1 - $y0) * ($index - $x0) / ($x1 - $x0)}]
        }
    }
}

proc clock_pin {} {
    set library [liberty::read $::root/lib/ivlsreg_typ_1p20V_3p30V_25C.lib]
    set cell [lindex [liberty::groups $library cell ivdfrbp2_1] 0]
    return [lindex [liberty::groups $cell pin CLK] 0]
}

# generator

test energy-generated {the committed bench is the generator's output} -body {
    set channel [open benches/clock_energy.sp]
    set text [read $channel]
    close $channel
    expr {$text eq [energy::deck $energy::cells]}
} -result 1

test energy-four-bits-held {a four-bit cell with a held enable is wired by name} -body {
    set text [energy::deck [list ivedfrbp4_1 {
        netlist cells/ivedfrbp4_1/ivedfrbp4_1.spice instances 1
        ports {CLK DE D0 D1 D2 D3 Q_N0 Q_N1 Q_N2 Q_N3 Q0 Q1 Q2 Q3 RESET_B VDD VSS} held {DE 1}
    } sg13g2_dfrbp_1 [dict get $energy::cells sg13g2_dfrbp_1]]]
    list [regexp -all -inline -line {^(?:Xivedfrbp4_1_0|Vtie) .*$} $text] \
        [regexp -inline -line {^  let ivedfrbp4_1_vdd_fj = .*$} $text] \
        [regexp -inline -line {^  echo ivedfrbp4_1_ratio .*$} $text]
} -result {{{Vtie tie_high 0 {vdd}} {Xivedfrbp4_1_0 clk_ivedfrbp4_1 tie_high d d d d ivedfrbp4_1_qn0 ivedfrbp4_1_qn1 ivedfrbp4_1_qn2 ivedfrbp4_1_qn3 ivedfrbp4_1_q0 ivedfrbp4_1_q1 ivedfrbp4_1_q2 ivedfrbp4_1_q3 reset_b vdd_ivedfrbp4_1 0 ivedfrbp4_1}} {{  let ivedfrbp4_1_vdd_fj = ivedfrbp4_1_vdd/periods/4*1e15}} {{  echo ivedfrbp4_1_ratio = $&ivedfrbp4_1_ratio}}}

test energy-unknown-pin {a pin that is neither a flop pin nor held is refused} -body {
    energy::deck {ivedfrbp2_1 {netlist a.spice instances 1 ports {D0 D1 DE CLK RESET_B Q0 Q1 Q_N0 Q_N1 VDD VSS}}
        sg13g2_dfrbp_1 {netlist sg13g2_stdcell.spice instances 2 ports {Q Q_N CLK D RESET_B VDD VSS}}}
} -returnCodes error -result {ivedfrbp2_1: port DE is neither a flop pin nor held}

test energy-missing-output {a bit without its Q_N is refused} -body {
    energy::deck {ivdfrbp2_1 {netlist a.spice instances 1 ports {D0 D1 CLK RESET_B Q0 Q1 Q_N0 VDD VSS}}
        sg13g2_dfrbp_1 {netlist sg13g2_stdcell.spice instances 2 ports {Q Q_N CLK D RESET_B VDD VSS}}}
} -returnCodes error -result {ivdfrbp2_1: D1 has no Q_N1}

test energy-one-cell {a list without a cell to divide by is refused} -body {
    energy::deck {sg13g2_dfrbp_1 {netlist sg13g2_stdcell.spice instances 2 ports {Q Q_N CLK D RESET_B VDD VSS}}}
} -returnCodes error -result {the bench needs a cell to measure and one to divide by, not 'sg13g2_dfrbp_1'}

# figures against the waveform, the Liberty and a run of eight periods

test energy-figures {energies, delays and ratios match the waveform, the costlier window's energy taken} -body {
    lassign [run figures [concat $coarse $extracted] [vectors]] path status output
    set rows [wave $folder/figures.txt]
    set report {}
    foreach group $groups {
        set best {}
        foreach window [window_energies $path $rows $group] {
            lassign $window vdd clk
            if {$best eq "" || $vdd + $clk > [lindex $best 0]} {
                set best [list [expr {$vdd + $clk}] $vdd $clk]
            }
        }
        set delays [bit_delays $path $rows $group]
        set expected [list \
            energy_fj [lindex $best 0] 0.005 vdd_fj [lindex $best 1] 0.005 clk_fj [lindex $best 2] 0.005 \
            tpd_rise_ns [expr {max([dict get $delays rise0], [dict get $delays rise1])}] 0.01 \
            tpd_fall_ns [expr {max([dict get $delays fall0], [dict get $delays fall1])}] 0.01]
        foreach {name value share} $expected {
            set figure [printed $output ${group}_$name]
            if {![agrees $figure $value $share [expr {[string match tpd_* $name] ? 0.005 : 0}]]} {
                lappend report [format "%s_%s printed %s, waveform %.6g" $group $name $figure $value]
            }
        }
    }
    foreach {ratio numerator} {ratio energy_fj tpd_rise_ratio tpd_rise_ns tpd_fall_ratio tpd_fall_ns} {
        set value [expr {[printed $output ivdfrbp2_1_$numerator] / [printed $output sg13g2_dfrbp_1_$numerator]}]
        if {![agrees [printed $output ivdfrbp2_1_$ratio] $value 0.001]} {
            lappend report "ivdfrbp2_1_$ratio printed [printed $output ivdfrbp2_1_$ratio], quotient $value"
        }
    }
    list $status $report
} -result {0 {}}

# the typ Liberty's CLK charge over the swing, times VDD squared, for the cell
test energy-clock-pin-liberty {the CLK part is the Liberty's CLK capacitance times VDD squared} -body {
    lassign [run figures [concat $coarse $extracted] [vectors]] path status output
    set supply [plain [parameter $path vdd]]
    set expected [expr {[liberty::attribute [clock_pin] rise_capacitance] * 1e3 * $supply ** 2 / 2}]
    list $status [agrees [printed $output ivdfrbp2_1_clk_fj] $expected 0.05]
} -result {0 1}

# rise and fall energy with every output still, at the 0.06 ns that the
# bench's 0.1 ns ramp takes from 20 to 80 %
test energy-supply-liberty {the VDD part is the Liberty's CLK internal energy of a period} -body {
    lassign [run figures [concat $coarse $extracted] [vectors]] path status output
    set power [lindex [liberty::groups [clock_pin] internal_power] 0]
    set expected [expr {([table $power rise_power 0.06] + [table $power fall_power 0.06]) * 1e3 / 2}]
    list $status [agrees [printed $output ivdfrbp2_1_vdd_fj] $expected 0.05]
} -result {0 1}

test energy-four-against-eight {the VDD part over four periods is that over eight} -body {
    lassign [run figures [concat $coarse $extracted] [vectors]] path status four
    lassign [run eight [concat $coarse $extracted {{periods=4$} {periods=8}}]] path status eight
    set report [list $status]
    foreach group $groups {
        lappend report [agrees [printed $four ${group}_vdd_fj] [printed $eight ${group}_vdd_fj] 0.01]
    }
    set report
} -result {0 1 1}

# picks, each in both orders: a resistor from a group's VDD to D costs energy
# at D = 0 and a current source driven by D costs it at D = 1, and 40 fF on
# an output makes that bit the slower one

proc picks {name edits} {
    lassign [run $name [concat $::coarse $::short $edits] [vectors]] path status output
    set rows [wave $::folder/$name.txt]
    set result [list $status]
    foreach group $::groups {
        set delays [bit_delays $path $rows $group]
        set picked [list d [printed $output ${group}_costlier_d]]
        foreach edge {rise fall} {
            set bits {}
            foreach bit {0 1} {
                if {[agrees [printed $output ${group}_tpd_${edge}_ns] [dict get $delays $edge$bit] 0.01 0.005]} {
                    lappend bits $bit
                }
            }
            lappend picked $edge $bits
        }
        lappend result $group $picked
    }
    return $result
}

test energy-picks-first {D = 0 costlier and bit 0 slower in ivdfrbp2_1, the reverse in the kit's pair} -body {
    picks picks_first [list \
        {^Civdfrbp2_1_q0 .*$} "Civdfrbp2_1_q0 ivdfrbp2_1_q0 0 40f\nRcostlier vdd_ivdfrbp2_1 d 60k" \
        {^Csg13g2_dfrbp_1_q1 .*$} "Csg13g2_dfrbp_1_q1 sg13g2_dfrbp_1_q1 0 40f\nGcostlier vdd_sg13g2_dfrbp_1 0 d 0 20u"]
} -result {0 ivdfrbp2_1 {d 0 rise 0 fall 0} sg13g2_dfrbp_1 {d 1 rise 1 fall 1}}

test energy-picks-second {D = 1 costlier and bit 1 slower in ivdfrbp2_1, the reverse in the kit's pair} -body {
    picks picks_second [list \
        {^Civdfrbp2_1_q1 .*$} "Civdfrbp2_1_q1 ivdfrbp2_1_q1 0 40f\nGcostlier vdd_ivdfrbp2_1 0 d 0 20u" \
        {^Csg13g2_dfrbp_1_q0 .*$} "Csg13g2_dfrbp_1_q0 sg13g2_dfrbp_1_q0 0 40f\nRcostlier vdd_sg13g2_dfrbp_1 d 60k"]
} -result {0 ivdfrbp2_1 {d 1 rise 1 fall 1} sg13g2_dfrbp_1 {d 0 rise 0 fall 0}}

# failures

# A source in series with each Q of ivdfrbp2_1 moves what the bench sees by
# 0.9 and 1.1 times the allowed 5 % of VDD inside the D = 1 window.
test energy-output-moves {an output that moves by just over 5 % of VDD in a window prints no figure} -body {
    set bump {pwl(0 0 {high_from+1n} 0 {high_from+1.1n} {-@*vdd} {high_from+1.5n} {-@*vdd} {high_from+1.6n} 0)}
    lassign [run moves [concat $coarse $short [list \
        {^(Xivdfrbp2_1_0 d d clk_ivdfrbp2_1 reset_b) ivdfrbp2_1_q0 ivdfrbp2_1_q1 } {\1 inner_q0 inner_q1 } \
        {^Civdfrbp2_1_q0 .*$} "&\nVbump0 ivdfrbp2_1_q0 inner_q0 [string map {@ 0.045} $bump]" \
        {^Civdfrbp2_1_q1 .*$} "&\nVbump1 ivdfrbp2_1_q1 inner_q1 [string map {@ 0.055} $bump]"]]] path status output
    list $status [figures $output] [failures $output]
} -result {0 {} {{failed: ivdfrbp2_1_q1 was not steady at D in the window at D = 1}}}

test energy-missing-netlist {a missing cell netlist stops ngspice before any figure} -body {
    lassign [bench [deck missing {{^\.include cells/} {.include cells/missing/}}]] status output
    list $status [string match {*cells/missing/ivdfrbp2_1/ivdfrbp2_1.spice*} $output] [figures $output]
} -result {1 1 {}}

file delete -force $folder
cleanupTests
