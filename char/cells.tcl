namespace eval cells {
    # axes, in ns and pF; loads scale with a cell's drive
    variable slews {0.02 0.08 0.2 0.5 1.2}
    variable loads {0.001 0.004 0.01 0.025 0.06}
    variable clock_slews {0.04 0.3 1.2}
    variable data_slew 0.08

    # Each cell names its ports in the schematic's order, the supply of every
    # signal pin, and what the characteriser must measure. A flop also names,
    # for each bit, its master node, which holds the complement of the bit,
    # and its slave node, which holds the bit, as the extracted netlist calls
    # them, the time in ns that its slowest output edge needs to settle at the
    # slow corner into the largest load, and the indices of the slews and
    # loads that it simulates; the tables are interpolated in between, where
    # they are smooth (0.08 ns and 4 fF).
    variable cells {
        ivls_lh_1 {
            kind combinational
            ports {A X VDD VDDH VSS}
            supplies {VDD primary_power VDDH primary_power VSS primary_ground}
            inputs {A VDD}
            outputs {X {VDDH A}}
            arcs {{A X positive_unate}}
            drive 1
            shifter {type LH input {0.95 1.32} output {3.00 3.60}}
        }
        ivdfrbp2_1 {
            kind flop
            ports {D0 D1 CLK RESET_B Q0 Q1 Q_N0 Q_N1 VDD VSS}
            supplies {VDD primary_power VSS primary_ground}
            inputs {D0 VDD D1 VDD CLK VDD RESET_B VDD}
            outputs {Q0 {VDD IQ0} Q1 {VDD IQ1} Q_N0 {VDD IQN0} Q_N1 {VDD IQN1}}
            bits {{D0 Q0 Q_N0 IQ0 IQN0} {D1 Q1 Q_N1 IQ1 IQN1}}
            storage {{x0_m x0_s} {x1_m x1_s}}
            settle 3
            simulated_slews {0 2 3 4}
            simulated_loads {0 2 3 4}
            drive 1
        }
        ivlsdfrbp_1 {
            kind flop
            ports {D CLK RESET_B Q VDD VDDH VSS}
            supplies {VDD primary_power VDDH primary_power VSS primary_ground}
            inputs {D VDD CLK VDD RESET_B VDD}
            outputs {Q {VDDH IQ}}
            bits {{D Q {} IQ IQN}}
            storage {{m s}}
            settle 6
            simulated_slews {0 2 3 4}
            simulated_loads {0 2 3 4}
            drive 1
        }
    }
}

proc cells::get {name} {
    variable cells
    if {![dict exists $cells $name]} {
        error "no cell '$name'; the cells are [dict keys $cells]"
    }
    return [dict get $cells $name]
}

proc cells::loads {name} {
    variable loads
    set drive [dict get [get $name] drive]
    return [lmap load $loads {expr {$load * $drive}}]
}

# the supply voltage of a pin at a corner
proc cells::level {name pin corner} {
    set cell [get $name]
    set supply ""
    if {[dict exists $cell inputs $pin]} {
        set supply [dict get $cell inputs $pin]
    } elseif {[dict exists $cell outputs $pin]} {
        set supply [lindex [dict get $cell outputs $pin] 0]
    } else {
        error "$name has no signal pin $pin"
    }
    return [dict get [spice::corner $corner] [string tolower $supply]]
}
