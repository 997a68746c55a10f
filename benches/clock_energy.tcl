namespace eval energy {
    # The flops of the bench, each with its netlist, the number of instances
    # that make its group, and the cell's port order. Pins other than D, Q and
    # Q_N of each bit, CLK, RESET_B, VDD and VSS go in held with the level they
    # are tied to (held {DE 1}). The last cell is the one the others are
    # divided by.
    variable cells {
        ivdfrbp2_1 {
            netlist cells/ivdfrbp2_1/ivdfrbp2_1.spice instances 1
            ports {D0 D1 CLK RESET_B Q0 Q1 Q_N0 Q_N1 VDD VSS}
        }
        sg13g2_dfrbp_1 {
            netlist sg13g2_stdcell.spice instances 2
            ports {Q Q_N CLK D RESET_B VDD VSS}
        }
    }

    variable output [file join [file dirname [file normalize [info script]]] clock_energy.sp]
}

# the suffixes of a cell's bits, each with a D, a Q and a Q_N pin
proc energy::bits {name ports held} {
    set bits {}
    foreach port $ports {
        if {[regexp {^D(\d*)$} $port -> suffix]} {
            lappend bits $suffix
        } elseif {![regexp {^(Q|Q_N)\d*$} $port] && $port ni {CLK RESET_B VDD VSS}
                && ![dict exists $held $port]} {
            error "$name: port $port is neither a flop pin nor held"
        }
    }
    if {![llength $bits]} {
        error "$name: no D pin in '$ports'"
    }
    foreach suffix $bits {
        foreach pin [list Q$suffix Q_N$suffix] {
            if {$pin ni $ports} {
                error "$name: D$suffix has no $pin"
            }
        }
    }
    foreach pin {CLK RESET_B VDD VSS} {
        if {$pin ni $ports} {
            error "$name: no $pin pin in '$ports'"
        }
    }
    return $bits
}

# Instance and load lines of a group, its Q and Q_N nodes, and its bit count.
# Outputs are NAME_qN and NAME_qnN, with N counting bits over the instances.
proc energy::group {name values} {
    set held [expr {[dict exists $values held] ? [dict get $values held] : {}}]
    set ports [dict get $values ports]
    set bits [bits $name $ports $held]
    set lines [list "Vvdd_$name vdd_$name 0 {vdd}" \
        "Vclk_$name clk_$name 0 pulse(0 {vdd} {e1} 100p 100p {period/2-100p} {period})"]
    # charge of each source, in pC
    foreach source {vdd clk} {
        lappend lines "Fcharge_${source}_$name charge_${source}_$name 0 V${source}_$name 1" \
            "Ccharge_${source}_$name charge_${source}_$name 0 1p"
    }
    lappend lines ".ic v(charge_vdd_$name)=0 v(charge_clk_$name)=0"
    set count 0
    for {set instance 0} {$instance < [dict get $values instances]} {incr instance} {
        set nodes {}
        foreach port $ports {
            if {[dict exists $held $port]} {
                lappend nodes [expr {[dict get $held $port] ? "tie_high" : "0"}]
            } elseif {[regexp {^D\d*$} $port]} {
                lappend nodes d
            } elseif {[regexp {^(Q|Q_N)(\d*)$} $port -> pin suffix]} {
                set bit [expr {$count + [lsearch -exact $bits $suffix]}]
                lappend nodes [expr {$pin eq "Q" ? "${name}_q$bit" : "${name}_qn$bit"}]
            } else {
                lappend nodes [dict get [list CLK clk_$name RESET_B reset_b VDD vdd_$name VSS 0] $port]
            }
        }
        lappend lines "X${name}_$instance [join $nodes] $name"
        incr count [llength $bits]
    }
    set q {}
    set q_n {}
    for {set bit 0} {$bit < $count} {incr bit} {
        lappend lines "C${name}_q$bit ${name}_q$bit 0 10f" "C${name}_qn$bit ${name}_qn$bit 0 10f"
        lappend q ${name}_q$bit
        lappend q_n ${name}_qn$bit
    }
    return [list $lines $q $q_n $count]
}

# delays of the slowest bit, both windows checked, and the energy of the
# costlier window
variable energy::measures {
* @name@, @count@ bits
let @name@_rise = 0
let @name@_fall = 0
foreach node @q@
  let edge = -1
  meas tran edge trig v(clk_@name@) val=$&mid rise=1 targ v($node) val=$&mid rise=1 td=$&e1
  if edge le 0
    echo failed: $node did not rise after the first clock edge
    let ok = 0
  end
  if edge gt @name@_rise
    let @name@_rise = edge
  end
  let edge = -1
  meas tran edge trig v(clk_@name@) val=$&mid rise=$&fall_edge targ v($node) val=$&mid fall=1 td=$&fall_at
  if edge le 0
    echo failed: $node did not fall after clock edge $&fall_edge
    let ok = 0
  end
  if edge gt @name@_fall
    let @name@_fall = edge
  end
end

let @name@_energy = -1
let window = 0
while window lt 2
  let window_start = window_from[window]
  let window_end = window_to[window]
  let stored = window_d[window]
  foreach node @q@
    let top = -1
    let bottom = -1
    meas tran top max v($node) from=$&window_start to=$&window_end
    meas tran bottom min v($node) from=$&window_start to=$&window_end
    if abs(top - stored*supply) gt settled*supply or abs(bottom - stored*supply) gt settled*supply
      echo failed: $node was not steady at D in the window at D = $&stored
      let ok = 0
    end
  end
  foreach node @q_n@
    let top = -1
    let bottom = -1
    meas tran top max v($node) from=$&window_start to=$&window_end
    meas tran bottom min v($node) from=$&window_start to=$&window_end
    if abs(top - (1 - stored)*supply) gt settled*supply or abs(bottom - (1 - stored)*supply) gt settled*supply
      echo failed: $node was not steady at not D in the window at D = $&stored
      let ok = 0
    end
  end

  meas tran first find v(charge_vdd_@name@) at=$&window_start
  meas tran last find v(charge_vdd_@name@) at=$&window_end
  let supply_energy = supply*(last - first)*1p
  let clock_charge = 0
  let k = 0
  while k lt periods
    let edge_start = window_start + lead + k*period
    let edge_end = edge_start + period/2
    meas tran first find v(charge_clk_@name@) at=$&edge_start
    meas tran last find v(charge_clk_@name@) at=$&edge_end
    let clock_charge = clock_charge + (last - first)*1p
    let k = k + 1
  end
  let clock_energy = supply*clock_charge
  if supply_energy + clock_energy gt @name@_energy
    let @name@_energy = supply_energy + clock_energy
    let @name@_vdd = supply_energy
    let @name@_clk = clock_energy
    let @name@_d = stored
  end
  let window = window + 1
end
}

variable energy::figures {
  let @name@_vdd_fj = @name@_vdd/periods/@count@*1e15
  let @name@_clk_fj = @name@_clk/periods/@count@*1e15
  let @name@_energy_fj = @name@_energy/periods/@count@*1e15
  let @name@_tpd_rise_ns = @name@_rise*1e9
  let @name@_tpd_fall_ns = @name@_fall*1e9
  echo @name@_vdd_fj = $&@name@_vdd_fj
  echo @name@_clk_fj = $&@name@_clk_fj
  echo @name@_energy_fj = $&@name@_energy_fj
  echo @name@_costlier_d = $&@name@_d
  echo @name@_tpd_rise_ns = $&@name@_tpd_rise_ns
  echo @name@_tpd_fall_ns = $&@name@_tpd_fall_ns
}

variable energy::ratios {
  let @name@_ratio = @name@_energy_fj/@reference@_energy_fj
  let @name@_tpd_rise_ratio = @name@_rise/@reference@_rise
  let @name@_tpd_fall_ratio = @name@_fall/@reference@_fall
  echo @name@_ratio = $&@name@_ratio
  echo @name@_tpd_rise_ratio = $&@name@_tpd_rise_ratio
  echo @name@_tpd_fall_ratio = $&@name@_tpd_fall_ratio
}

proc energy::deck {cells} {
    variable measures
    variable figures
    variable ratios
    set names [dict keys $cells]
    set reference [lindex $names end]
    if {[llength $names] < 2} {
        error "the bench needs a cell to measure and one to divide by, not '$names'"
    }

    set netlists {}
    set circuit {}
    set control {}
    set printed {}
    set divided {}
    set tied 0
    dict for {name values} $cells {
        lassign [group $name $values] lines q q_n count
        set netlist [dict get $values netlist]
        if {$netlist ni $netlists} {
            lappend netlists $netlist
        }
        if {[dict exists $values held] && 1 in [dict values [dict get $values held]]} {
            set tied 1
        }
        lappend circuit "" "* $name" {*}$lines
        set map [list @name@ $name @count@ $count @q@ [join $q] @q_n@ [join $q_n] @reference@ $reference]
        lappend control [string trim [string map $map $measures] \n]
        lappend printed [string trim [string map $map $figures] \n]
        if {$name ne $reference} {
            lappend divided [string trim [string map $map $ratios] \n]
        }
    }

    set text [list \
        "Clock energy per bit of [join [lrange $names 0 end-1] {, }] against $reference, 10 fF on every output" \
        "* written by benches/clock_energy.tcl from its cell list; change that and run it again" \
        "* signoff replaces the models and the cells, and sets the temperature that a plain" \
        "* run from the project root leaves at ngspice's 27 C"]
    foreach netlist $netlists {
        lappend text ".include $netlist"
    }
    lappend text {.lib cornerMOSlv.lib mos_tt} {.param vdd=1.2} [string trim {
.param period=5n periods=4
* Each window opens and closes this long before a rising clock edge, once the
* falling edge has settled at every corner.
.param lead=1.5n
* share of VDD by which an output may leave its level inside a window
.param settled=0.05

* The first clock edge raises every Q with D high. The window at D = 1 follows,
* D falls just after it and the next edge lowers every Q, then the window at D = 0.
.param e1=2n
.param high_from={e1+period-lead} high_to={high_from+periods*period}
.param change={high_to+100p} fall_at={e1+(periods+1)*period}
.param low_from={fall_at+period-lead} low_to={low_from+periods*period}
.param stop={low_to+100p}
.csparam vdd={vdd}
.csparam period={period}
.csparam periods={periods}
.csparam lead={lead}
.csparam settled={settled}
.csparam e1={e1}
.csparam fall_edge={periods+2}
.csparam fall_at={fall_at}
.csparam high_from={high_from}
.csparam high_to={high_to}
.csparam low_from={low_from}
.csparam low_to={low_to}
.csparam stop={stop}

Vd d 0 pwl(0 {vdd} {change} {vdd} {change+100p} 0)
Vreset reset_b 0 pwl(0 0 1n 0 1.1n {vdd})

* Each group has a supply and a clock of its own. The charge that each one
* delivers is integrated in the circuit on 1p, because meas integ over the saved
* points lost 3 % of the CLK charge at a 50p step.} \n]
    if {$tied} {
        lappend text {Vtie tie_high 0 {vdd}}
    }
    lappend text {*}$circuit
    lappend text "" [string trim {
.control
* copied before tran, because node vectors can shadow names afterwards
let supply = vdd
let mid = vdd/2
* 10p keeps every energy and delay within 1 % of a 1p run on the extracted
* cells at each corner; 15p moved sg13g2_dfrbp_1's CLK to Q fall by 1.1 % at fast
tran 10p $&stop

let window_from = vector(2)
let window_to = vector(2)
let window_d = vector(2)
let window_from[0] = high_from
let window_to[0] = high_to
let window_d[0] = 1
let window_from[1] = low_from
let window_to[1] = low_to
let window_d[1] = 0

* a measure that finds nothing leaves its -1, which fails the checks below
let ok = 1} \n]
    lappend text {*}$control
    lappend text "" "* figures, only when every check passed" "if ok"
    lappend text {*}$printed {*}$divided
    lappend text end .endc .end
    return [join $text \n]\n
}

proc energy::write {path} {
    variable cells
    set text [deck $cells]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    energy::write [expr {[llength $argv] ? [lindex $argv 0] : $energy::output}]
}
