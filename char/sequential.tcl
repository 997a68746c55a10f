namespace eval sequential {
    # edges that only lead up to a measurement, and the quiet time before the
    # first edge of a run
    variable quick 0.05e-9
    variable lead 1e-9

    # maximum step: the truncation tolerance sets the step wherever anything
    # moves, and sequential-time-step in tests/sequential.test holds every
    # CLK and RESET_B delay and transition within 1 % of a run at a tenth of
    # it, at the smallest and largest slew and load at the slow corner
    variable step 10e-12
    variable max_step 3e-9

    # a search ends when its passing and failing values are this close, and
    # stops the characteriser when it strays this far from its start or takes
    # this many rounds
    variable resolution 4e-12
    variable reach 4e-9
    variable rounds 24

    # conductance that holds each storage node at its start level until it
    # fades out at 60 ps
    variable hold 0.01
}

proc sequential::span {slew} {
    return [expr {$slew / 0.6}]
}

# data pin, outputs and storage nodes of each bit
proc sequential::bits {cell} {
    set description [cells::get $cell]
    if {![dict exists $description storage]
        || [llength [dict get $description storage]] != [llength [dict get $description bits]]} {
        error "$cell names no storage node for each bit"
    }
    set result {}
    foreach bit [dict get $description bits] nodes [dict get $description storage] {
        lassign $bit data q q_bar
        lassign $nodes master slave
        set outputs [list $q 1]
        if {$q_bar ne ""} {
            lappend outputs $q_bar 0
        }
        lappend result [dict create data $data outputs $outputs master $master slave $slave]
    }
    return $result
}

proc sequential::outputs {cell} {
    return [dict keys [dict get [cells::get $cell] outputs]]
}

# every output at the lightest load of the tables, in F
proc sequential::light_loads {cell} {
    set result {}
    foreach pin [outputs $cell] {
        dict set result $pin [expr {[lindex [cells::loads $cell] 0] * 1e-12}]
    }
    return $result
}

proc sequential::supplies {cell corner} {
    set result {}
    foreach {supply type} [dict get [cells::get $cell] supplies] {
        if {$type ne "primary_ground"} {
            dict set result $supply [dict get [spice::corner $corner] [string tolower $supply]]
        }
    }
    return $result
}

# the netlist must hold the cell with the description's ports and every
# storage node, since ngspice would start a node that is not there at 0 V
proc sequential::check_netlist {cell netlist} {
    if {![file readable $netlist]} {
        error "no netlist $netlist"
    }
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set ports [dict get [cells::get $cell] ports]
    set pattern "(?iw)^\\.subckt\\s+[string map {. \\.} $cell]\\s+(\[^\\n\]*)\\n(.*?)^\\.ends"
    if {![regexp $pattern $text -> header body]} {
        error "$netlist holds no whole subcircuit $cell"
    }
    regsub -all {\s+} [string trim $header] " " header
    if {[string tolower $header] ne [string tolower $ports]} {
        error "$netlist gives $cell the ports $header, and the cell has $ports"
    }
    set words [regexp -all -inline {[^\s=]+} [string tolower $body]]
    foreach bit [bits $cell] {
        foreach node [list [dict get $bit master] [dict get $bit slave]] {
            if {[string tolower $node] ni $words} {
                error "$netlist has no node $node in $cell"
            }
        }
    }
}

# trials

proc sequential::trial {cell start state loads} {
    variable lead
    return [dict create start $start state $state loads $loads events {} cursor $lead \
        stop $lead settle [expr {[dict get [cells::get $cell] settle] * 1e-9}]]
}

proc sequential::edge {name pin time level slew} {
    upvar 1 $name trial
    dict lappend trial events [list $pin $time $level $slew]
    set end [expr {$time + [span $slew] / 2 + [dict get $trial settle]}]
    dict set trial stop [expr {max([dict get $trial stop], $end)}]
    return $time
}

# edges together at the cursor, then the settle time
proc sequential::place {name edges} {
    upvar 1 $name trial
    set width 0.0
    foreach {pin level slew} $edges {
        set width [expr {max($width, [span $slew])}]
    }
    set time [expr {[dict get $trial cursor] + $width / 2}]
    foreach {pin level slew} $edges {
        edge trial $pin $time $level $slew
    }
    dict set trial cursor [expr {$time + $width / 2 + [dict get $trial settle]}]
    return $time
}

# the input's points, each edge a straight ramp added to the level before it
# and clipped to the rails, as signoff overlaps the edges of a short pulse
proc sequential::waveform {trial pin high} {
    set ramps {}
    set level [dict get $trial start $pin]
    foreach event [lsort -real -index 1 [lsearch -all -inline -exact -index 0 [dict get $trial events] $pin]] {
        lassign $event - time to slew
        set half [expr {[span $slew] / 2}]
        if {$time - $half <= 0} {
            error "an edge of $pin starts before the run"
        }
        lappend ramps [list [expr {$time - $half}] [expr {$time + $half}] [expr {$to - $level}]]
        set level $to
    }
    set times {0}
    foreach ramp $ramps {
        lappend times [lindex $ramp 0] [lindex $ramp 1]
    }
    set points {}
    foreach time [lsort -real -unique $times] {
        set value [dict get $trial start $pin]
        foreach ramp $ramps {
            lassign $ramp from to change
            set share [expr {min(1.0, max(0.0, ($time - $from) / ($to - $from)))}]
            set value [expr {$value + $share * $change}]
        }
        lappend points $time [expr {min($high, max(0.0, $value))}]
    }
    return $points
}

# levels of the storage nodes at the start, from the stored bits and the inputs
proc sequential::start_levels {cell corner trial} {
    set high [cells::level $cell CLK $corner]
    set start [dict get $trial start]
    set result {}
    foreach bit [bits $cell] stored [dict get $trial state] {
        if {[dict get $start RESET_B] < $high / 2} {
            if {$stored} {
                error "a trial of $cell starts with a bit at 1 under reset"
            }
            set held 0
        } elseif {[dict get $start CLK] > $high / 2} {
            set held $stored
        } else {
            set held [expr {[dict get $start [dict get $bit data]] > $high / 2}]
        }
        lappend result [expr {$held ? 0 : $high}] [expr {$stored ? $high : 0}]
    }
    return $result
}

# The start state is forced onto the storage nodes by a conductance that
# fades out before the first edge, because .nodeset cannot change between
# the runs of one deck.
proc sequential::circuit {cell corner netlist first} {
    variable hold
    set description [cells::get $cell]
    set lines [list [spice::header "$cell sequential" $corner $netlist]]
    lappend lines "xdut [string tolower [dict get $description ports]] $cell"
    foreach {supply type} [dict get $description supplies] {
        set name [string tolower $supply]
        set level [expr {$type eq "primary_ground" ? 0 : [dict get [spice::corner $corner] $name]}]
        lappend lines "v$name $name 0 $level"
    }
    foreach {pin supply} [dict get $description inputs] {
        set name [string tolower $pin]
        lappend lines "v$name $name 0 [spice::pwl [waveform $first $pin [cells::level $cell $pin $corner]]]"
    }
    foreach pin [outputs $cell] {
        set name [string tolower $pin]
        lappend lines "c$name $name 0 1f"
    }
    lappend lines "vhold hold 0 pwl(0 1 20p 1 60p 0)"
    set index 0
    foreach bit [bits $cell] {
        foreach node [list [dict get $bit master] [dict get $bit slave]] {
            set node xdut.[string tolower $node]
            lappend lines "vstart$index start$index 0 0" \
                "bstart$index $node 0 i=v(hold)*(v($node)-v(start$index))*$hold"
            incr index
        }
    }
    return $lines
}

proc sequential::vectors {cell corner} {
    set description [cells::get $cell]
    set voltages {}
    set currents {}
    foreach {pin supply} [dict get $description inputs] {
        lappend voltages v([string tolower $pin])
        lappend currents i(v[string tolower $pin])
    }
    foreach pin [outputs $cell] {
        lappend voltages v([string tolower $pin])
    }
    foreach supply [dict keys [supplies $cell $corner]] {
        lappend currents i(v[string tolower $supply])
    }
    return [concat $voltages $currents]
}

# each trial in turn by alter, its waveform in name.N.txt
proc sequential::commands {cell corner trials name} {
    variable step
    variable max_step
    set description [cells::get $cell]
    set lines {}
    set number 0
    foreach trial $trials {
        foreach {pin supply} [dict get $description inputs] {
            set points [waveform $trial $pin [cells::level $cell $pin $corner]]
            lappend lines "alter @v[string tolower $pin]\[pwl\] = \[ [join [lmap value $points {format %.9g $value}]] \]"
        }
        set index 0
        foreach level [start_levels $cell $corner $trial] {
            lappend lines "alter @vstart$index\[dc\] = $level"
            incr index
        }
        foreach pin [outputs $cell] {
            lappend lines "alter c[string tolower $pin] = [format %.6g [dict get $trial loads $pin]]"
        }
        lappend lines "tran $step [format %.9g [expr {[dict get $trial stop] + 1e-12}]] 0 $max_step" \
            "wrdata $name.$number.txt [join [vectors $cell $corner]]" "destroy all"
        incr number
    }
    return $lines
}

proc sequential::deck {cell corner netlist trials} {
    set lines [circuit $cell $corner $netlist [lindex $trials 0]]
    lappend lines .control "set wr_singlescale" "set wr_vecnames" "save [join [vectors $cell $corner]]"
    lappend lines {*}[commands $cell $corner $trials run] quit .endc .end
    return [join $lines \n]
}

# each trial's column numbers by vector, and rows
proc sequential::waves {folder name trials} {
    set result {}
    set number 0
    foreach trial $trials {
        lassign [wave::read [file join $folder $name.$number.txt]] names rows
        if {[lindex $rows end 0] < 0.999 * [dict get $trial stop]} {
            error "ngspice ended run $number of $name early"
        }
        set columns {}
        set index 0
        foreach vector $names {
            dict set columns [string tolower $vector] $index
            incr index
        }
        lappend result [list $columns $rows]
        incr number
    }
    return $result
}

proc sequential::simulate {cell corner netlist folder name trials} {
    set run [file join $folder $name]
    file delete -force $run
    spice::run $run $name [deck $cell $corner $netlist $trials]
    return [waves $run run $trials]
}

# Searches keep one ngspice in pipe mode for all their rounds, so that a
# round costs no start-up. Each round ends with an echoed marker.
proc sequential::session {cell corner netlist folder trial} {
    set folder [file normalize $folder]
    file mkdir $folder
    file copy -force [file join $spice::root .spiceinit] [file join $folder .spiceinit]
    set channel [open [file join $folder session.sp] w]
    puts $channel [join [concat [circuit $cell $corner $netlist $trial] .end] \n]
    close $channel
    set here [pwd]
    cd $folder
    set pipe [open "|env PDK=ihp-sg13g2 ngspice -p session.sp 2>@1" r+]
    cd $here
    fconfigure $pipe -buffering line
    set session [dict create cell $cell corner $corner pipe $pipe folder $folder \
        log [open [file join $folder session.log] w] count 0]
    try {
        send session [list "set wr_singlescale" "set wr_vecnames" "save [join [vectors $cell $corner]]"]
    } on error {message options} {
        finish $session
        return -options $options $message
    }
    return $session
}

# lines run in the session, and what ngspice printed
proc sequential::send {name lines {label setup}} {
    upvar 1 $name session
    dict incr session count
    set marker "@@[dict get $session count]@@"
    set pipe [dict get $session pipe]
    puts $pipe [join [concat $lines [list "echo $marker"]] \n]
    flush $pipe
    set output {}
    while {[gets $pipe line] >= 0} {
        puts [dict get $session log] $line
        if {[string trim $line] eq $marker} {
            return $output
        }
        if {[regexp -nocase {^\s*(error|fatal)\M} $line]
            || [string match "*could not find a valid modelname*" $line]} {
            error "ngspice in [dict get $session folder], $label: [string trim $line]"
        }
        lappend output $line
    }
    error "ngspice in [dict get $session folder] stopped in $label: [lindex $output end]"
}

proc sequential::submit {name round trials} {
    upvar 1 $name session
    send session [commands [dict get $session cell] [dict get $session corner] $trials $round] "round $round"
    return [waves [dict get $session folder] $round $trials]
}

proc sequential::finish {session} {
    set pipe [dict get $session pipe]
    catch {
        puts $pipe quit
        flush $pipe
    }
    catch {close $pipe}
    close [dict get $session log]
}

# measures

proc sequential::column {wave vector} {
    set columns [lindex $wave 0]
    set vector [string tolower $vector]
    if {![dict exists $columns $vector]} {
        error "the waveforms hold no $vector"
    }
    return [dict get $columns $vector]
}

# time at which pin passes fraction of its swing going edge, after time
proc sequential::crossing {cell corner wave pin fraction edge after what} {
    set level [expr {$fraction * [cells::level $cell $pin $corner]}]
    if {[catch {wave::crossing [lindex $wave 1] [column $wave v($pin)] $level $edge $after} time]} {
        error "$what: $pin never [expr {$edge eq "rise" ? "rises" : "falls"}] through [format %.3g $level] V"
    }
    return $time
}

# 50 % delay and 20 to 80 % transition of an output edge caused by an input
# edge at time
proc sequential::timing {cell corner wave pin edge time slew what} {
    set start [expr {$time - [span $slew] / 2}]
    set middle [crossing $cell $corner $wave $pin 0.5 $edge $start $what]
    if {$edge eq "rise"} {
        set first [crossing $cell $corner $wave $pin 0.2 rise $start $what]
        set last [crossing $cell $corner $wave $pin 0.8 rise $first $what]
    } else {
        set first [crossing $cell $corner $wave $pin 0.8 fall $start $what]
        set last [crossing $cell $corner $wave $pin 0.2 fall $first $what]
    }
    return [list [expr {$middle - $time}] [expr {$last - $first}]]
}

# the output's distance from level at time, and the most it strays between
# from and time, as shares of its swing
proc sequential::away {cell corner wave pin level from time} {
    set high [cells::level $cell $pin $corner]
    set target [expr {$level ? $high : 0.0}]
    set column [column $wave v($pin)]
    set worst 0.0
    foreach row [lindex $wave 1] {
        set now [lindex $row 0]
        if {$now >= $from && $now <= $time} {
            set worst [expr {max($worst, abs([lindex $row $column] - $target) / $high)}]
        }
    }
    set last [expr {abs([wave::at [lindex $wave 1] $column $time] - $target) / $high}]
    return [list $last [expr {max($worst, $last)}]]
}

# every output of every bit at the level that state gives it, at time
proc sequential::expect {cell corner wave state time what} {
    foreach bit [bits $cell] stored $state {
        foreach {pin polarity} [dict get $bit outputs] {
            set level [expr {$stored == $polarity}]
            lassign [away $cell $corner $wave $pin $level $time $time] last
            if {$last > 0.1} {
                error "$what: $pin is not at $level by [format %.4g [expr {$time * 1e9}]] ns"
            }
        }
    }
}

# energy from each supply between two times, less its standing power just
# before the first
proc sequential::energy {cell corner wave from to} {
    set rows [lindex $wave 1]
    set energy {}
    dict for {supply level} [supplies $cell $corner] {
        set column [column $wave i(v[string tolower $supply])]
        set standing [wave::mean $rows $column [expr {$from - 0.4e-9}] $from]
        dict set energy $supply [expr {-$level * ([wave::integral $rows $column $from $to] - $standing * ($to - $from))}]
    }
    return $energy
}

proc sequential::charge {wave pin from to} {
    return [expr {-[wave::integral [lindex $wave 1] [column $wave i(v[string tolower $pin])] $from $to]}]
}

# start of the edge at time and of the first edge after it
proc sequential::window {trial time} {
    set from ""
    set to [dict get $trial stop]
    foreach event [dict get $trial events] {
        lassign $event pin at level slew
        set start [expr {$at - [span $slew] / 2}]
        if {$at == $time} {
            set from [expr {$from eq "" ? $start : min($from, $start)}]
        } elseif {$at > $time} {
            set to [expr {min($to, $start)}]
        }
    }
    return [list $from $to]
}

# quiet edges

proc sequential::data_edges {cell level slew} {
    set edges {}
    foreach bit [bits $cell] {
        lappend edges [dict get $bit data] $level $slew
    }
    return $edges
}

# Inputs move while every bit stays 0: the clock at the slews that the arcs
# simulate, which take its energy out, and D and RESET_B at three slews.
proc sequential::idle_trial {cell corner} {
    variable quick
    set high [cells::level $cell CLK $corner]
    set start [dict create CLK 0 RESET_B $high]
    set state {}
    foreach bit [bits $cell] {
        dict set start [dict get $bit data] 0
        lappend state 0
    }
    set loads [light_loads $cell]
    set trial [trial $cell $start $state $loads]
    set data [lmap bit [bits $cell] {dict get $bit data}]
    set marks {}
    foreach label [simulated $cell simulated_slews $cells::slews] {
        set slew [expr {$label * 1e-9}]
        lappend marks [list CLK rise $label [place trial [list CLK $high $slew]]]
        lappend marks [list CLK fall $label [place trial [list CLK 0 $slew]]]
    }
    foreach index {0 2 4} {
        set label [lindex $cells::slews $index]
        set slew [expr {$label * 1e-9}]
        lappend marks [list $data rise $label [place trial [data_edges $cell $high $slew]]]
        lappend marks [list $data fall $label [place trial [data_edges $cell 0 $slew]]]
        place trial [list CLK $high $quick]
        lappend marks [list $data rise $label [place trial [data_edges $cell $high $slew]]]
        lappend marks [list $data fall $label [place trial [data_edges $cell 0 $slew]]]
        place trial [list CLK 0 $quick]
        lappend marks [list RESET_B fall $label [place trial [list RESET_B 0 $slew]]]
        lappend marks [list RESET_B rise $label [place trial [list RESET_B $high $slew]]]
        place trial [data_edges $cell $high $quick]
        lappend marks [list RESET_B fall $label [place trial [list RESET_B 0 $slew]]]
        lappend marks [list RESET_B rise $label [place trial [list RESET_B $high $slew]]]
        place trial [data_edges $cell 0 $quick]
    }
    dict set trial marks $marks
    return $trial
}

# D energy is the mean over both clock levels and RESET_B's over both data
# levels; an edge of several D pins shares its energy among them.
proc sequential::inputs {cell corner trial wave} {
    set swing [cells::level $cell CLK $corner]
    set charges {}
    set energies {}
    set slews {}
    foreach mark [dict get $trial marks] {
        lassign $mark pins edge slew time
        lassign [window $trial $time] from to
        set what "quiet $edge of [join $pins {, }] at slew $slew ns"
        foreach bit [bits $cell] {
            foreach {pin polarity} [dict get $bit outputs] {
                lassign [away $cell $corner $wave $pin [expr {!$polarity}] $from $to] last worst
                if {$worst > 0.1} {
                    error "$what: $pin moves by [format %.0f [expr {$worst * 100}]] % of its swing"
                }
            }
        }
        set energy [dict map {supply part} [energy $cell $corner $wave $from $to] {
            expr {$part / [llength $pins]}
        }]
        foreach pin $pins {
            dict lappend charges $pin,$edge [charge $wave $pin $from $to]
            dict lappend energies $pin,$edge,$slew $energy
            if {![dict exists $slews $pin] || $slew ni [dict get $slews $pin]} {
                dict lappend slews $pin $slew
            }
        }
    }
    set result {}
    foreach {pin supply} [dict get [cells::get $cell] inputs] {
        set rise [dict get $charges $pin,rise]
        set fall [dict get $charges $pin,fall]
        set powers {}
        foreach supply [dict keys [supplies $cell $corner]] {
            foreach edge {rise fall} {
                set means {}
                foreach slew [dict get $slews $pin] {
                    set values [lmap energy [dict get $energies $pin,$edge,$slew] {dict get $energy $supply}]
                    lappend means [expr {[tcl::mathop::+ {*}$values] / [llength $values] * 1e12}]
                }
                dict set powers $supply ${edge}_power $means
            }
        }
        dict set result $pin [dict create \
            rise_capacitance [expr {[tcl::mathop::+ {*}$rise] / [llength $rise] / $swing * 1e12}] \
            fall_capacitance [expr {-[tcl::mathop::+ {*}$fall] / [llength $fall] / $swing * 1e12}] \
            internal_power [dict create index_1 [dict get $slews $pin] powers $powers]]
    }
    return $result
}

# delay arcs

# Two runs a table point, in the slowest side states. Every bit stores 0 and
# then 1 at once, and reset is asserted with the clock high and D at 0, where
# Q_N rises slowest, and in the second run with the clock low and D at 1,
# where Q falls slowest.
proc sequential::arc_trials {cell corner slew load} {
    variable quick
    set high [cells::level $cell CLK $corner]
    set loads {}
    foreach pin [outputs $cell] {
        dict set loads $pin $load
    }
    set result {}
    foreach data [list 0 $high] {
        set start [dict create CLK 0 RESET_B $high]
        set state {}
        foreach bit [bits $cell] {
            dict set start [dict get $bit data] $data
            lappend state 1
        }
        set trial [trial $cell $start $state $loads]
        if {$data == 0} {
            set marks [list fall [place trial [list CLK $high $slew]]]
            place trial [concat [list CLK 0 $quick] [data_edges $cell $high $quick]]
            lappend marks rise [place trial [list CLK $high $slew]]
            place trial [data_edges $cell 0 $quick]
            lappend marks reset_high [place trial [list RESET_B 0 $slew]]
        } else {
            set marks [list reset_low [place trial [list RESET_B 0 $slew]]]
        }
        dict set trial marks $marks
        lappend result $trial
    }
    return $result
}

# delay and transition a marked edge and output, and each supply's clock
# edge energy a switching output; clock_energy holds each supply's energy of
# the clock edge alone, which the clock pin's table carries
proc sequential::arc_values {cell corner trials waves slew load clock_energy} {
    set where "at slew [format %.3g [expr {$slew * 1e9}]] ns, load [format %.3g [expr {$load * 1e12}]] pF"
    set stored {fall 0 rise 1 reset_high 0 reset_low 0}
    set result {}
    foreach trial $trials wave $waves {
        dict for {mark time} [dict get $trial marks] {
            set related [expr {[string match reset* $mark] ? "RESET_B" : "CLK"}]
            set level [dict get $stored $mark]
            lassign [window $trial $time] from to
            expect $cell $corner $wave [lrepeat [llength [bits $cell]] $level] $to "$related edge $where"
            set switching 0
            set charged {}
            foreach supply [dict keys [supplies $cell $corner]] {
                dict set charged $supply 0.0
            }
            foreach bit [bits $cell] {
                foreach {pin polarity} [dict get $bit outputs] {
                    set edge [expr {$level == $polarity ? "rise" : "fall"}]
                    set what "$related to $pin $edge $where"
                    dict set result $mark $pin [timing $cell $corner $wave $pin $edge $time $slew $what]
                    incr switching
                    if {$edge eq "rise"} {
                        set high [cells::level $cell $pin $corner]
                        set payer [lindex [dict get [cells::get $cell] outputs $pin] 0]
                        dict set charged $payer [expr {[dict get $charged $payer] + $load * $high * $high}]
                    }
                }
            }
            if {$related eq "CLK"} {
                set energy {}
                dict for {supply part} [energy $cell $corner $wave $from $to] {
                    if {![dict exists $clock_energy $supply]} {
                        error "no clock energy from $supply"
                    }
                    set part [expr {$part - [dict get $charged $supply] - [dict get $clock_energy $supply]}]
                    dict set energy $supply [expr {$part / $switching}]
                }
                dict set result $mark energy $energy
            }
        }
    }
    return $result
}

# simulated points spread over the whole axes, loads first
proc sequential::fill {rows slews loads all_slews all_loads} {
    set wide {}
    foreach row $rows {
        lappend wide [lmap load $all_loads {interpolate $loads $row $load}]
    }
    set columns {}
    for {set column 0} {$column < [llength $all_loads]} {incr column} {
        set values [lmap row $wide {lindex $row $column}]
        lappend columns [lmap slew $all_slews {interpolate $slews $values $slew}]
    }
    set result {}
    for {set row 0} {$row < [llength $all_slews]} {incr row} {
        lappend result [lmap column $columns {lindex $column $row}]
    }
    return $result
}

proc sequential::simulated {cell key axis} {
    set description [cells::get $cell]
    if {![dict exists $description $key]} {
        return $axis
    }
    return [lmap index [dict get $description $key] {lindex $axis $index}]
}

# a flat list of values in rows of count
proc sequential::shape {flat count} {
    set rows {}
    for {set start 0} {$start < [llength $flat]} {incr start $count} {
        lappend rows [lrange $flat $start [expr {$start + $count - 1}]]
    }
    return $rows
}

# the slower of two {delay transition} pairs
proc sequential::slower {first second} {
    return [expr {[lindex $second 0] > [lindex $first 0] ? $second : $first}]
}

proc sequential::arcs {cell corner trials waves clock_energies} {
    set slews [simulated $cell simulated_slews $cells::slews]
    set loads [simulated $cell simulated_loads $cells::loads]
    set tables {}
    set energies {}
    set index 0
    foreach slew $slews {
        set clock_energy [lindex $clock_energies [lsearch -exact $slews $slew]]
        foreach load $loads {
            set load [expr {$load * [dict get [cells::get $cell] drive]}]
            set values [arc_values $cell $corner [lrange $trials $index [expr {$index + 1}]] \
                [lrange $waves $index [expr {$index + 1}]] [expr {$slew * 1e-9}] [expr {$load * 1e-12}] $clock_energy]
            foreach bit [bits $cell] {
                foreach {pin polarity} [dict get $bit outputs] {
                    set clocked [expr {$polarity ? {fall rise} : {rise fall}}]
                    foreach mark {fall rise} edge $clocked {
                        lassign [dict get $values $mark $pin] delay transition
                        dict lappend tables $pin,CLK,cell_$edge [expr {$delay * 1e9}]
                        dict lappend tables $pin,CLK,${edge}_transition [expr {$transition * 1e9}]
                        dict for {supply energy} [dict get $values $mark energy] {
                            dict lappend energies $pin,$supply,${edge}_power [expr {$energy * 1e12}]
                        }
                    }

                    # reset takes the slower of the clock's two levels
                    set edge [expr {$polarity ? "fall" : "rise"}]
                    lassign [slower [dict get $values reset_high $pin] [dict get $values reset_low $pin]] delay transition
                    dict lappend tables $pin,RESET_B,cell_$edge [expr {$delay * 1e9}]
                    dict lappend tables $pin,RESET_B,${edge}_transition [expr {$transition * 1e9}]
                }
            }
            incr index 2
        }
    }

    set scaled [lmap load $loads {expr {$load * [dict get [cells::get $cell] drive]}}]
    set arcs {}
    foreach bit [bits $cell] {
        foreach {pin polarity} [dict get $bit outputs] {
            foreach related {CLK RESET_B} {
                set shaped {}
                dict for {key flat} $tables {
                    lassign [split $key ,] owner source name
                    if {$owner ne $pin || $source ne $related} {
                        continue
                    }
                    set rows [shape $flat [llength $loads]]
                    dict set shaped $name [fill $rows $slews $scaled $cells::slews [cells::loads $cell]]
                }
                set arc [dict create related $related pin $pin index_1 $cells::slews \
                    index_2 [cells::loads $cell] tables $shaped]
                if {$related eq "CLK"} {
                    set powers {}
                    dict for {key flat} $energies {
                        lassign [split $key ,] owner supply name
                        if {$owner eq $pin} {
                            set rows [shape $flat [llength $loads]]
                            dict set powers $supply $name [fill $rows $slews $scaled $cells::slews [cells::loads $cell]]
                        }
                    }
                    dict set arc powers $powers
                    dict set arc type rising_edge
                } elseif {$polarity} {
                    dict set arc type clear
                    dict set arc sense positive_unate
                } else {
                    dict set arc type preset
                    dict set arc sense negative_unate
                }
                lappend arcs $arc
            }
        }
    }
    return $arcs
}

# searches

# The least passing value, bracketed by widening steps and closed to the
# resolution. Near the edge a metastable bit is late by about tau ln (1 /
# distance), which places the next probe when two delays are known. The
# keys become local variables of proposal and record (dict with), so that
# a key must not take the name of one of their own, such as side or passed.
proc sequential::search {name guess delta tau {floor ""}} {
    return [dict create name $name guess $guess delta $delta tau $tau floor $floor \
        low "" high "" count 0 samples {} guided 0 \
        state together sides together stand_in "" cleared {} unchecked {}]
}

proc sequential::settled {search} {
    variable resolution
    dict with search {
        return [expr {$low ne "" && $high ne "" && $high - $low <= $resolution}]
    }
}

proc sequential::estimate {search} {
    set sides {1 {} 0 {}}
    foreach {value passed delay} [dict get $search samples] {
        if {$delay ne ""} {
            dict lappend sides $passed [list $value $delay]
        }
    }
    foreach passed {1 0} order {-increasing -decreasing} {
        set samples [lrange [lsort -real -index 0 $order [dict get $sides $passed]] 0 3]
        if {[llength $samples] >= 3} {
            set fit [fit $samples [expr {$passed ? 1 : -1}] [dict get $search tau]]
            if {$fit ne ""} {
                return $fit
            }
        }
        if {[llength $samples] < 2} {
            continue
        }
        lassign $samples near far
        lassign $near value1 delay1
        lassign $far value2 delay2
        set later [expr {($delay1 - $delay2) / [dict get $search tau]}]
        if {$later < 0.1 || $later > 30} {
            continue
        }
        set ratio [expr {exp($later)}]
        return [list [expr {($ratio * $value1 - $value2) / ($ratio - 1)}] [dict get $search tau]]
    }
    return ""
}

# edge and tau of delay = a - tau ln |value - edge| over samples on one side
proc sequential::fit {samples side prior} {
    set nearest [lindex $samples 0 0]
    set best ""
    for {set step 0} {$step <= 60} {incr step} {
        set distance [expr {$prior * 1e-3 * pow(1.2, $step)}]
        set edge [expr {$nearest - $side * $distance}]
        set xs [lmap sample $samples {expr {log(abs([lindex $sample 0] - $edge))}}]
        set ys [lmap sample $samples {lindex $sample 1}]
        set count [llength $xs]
        set mean_x [expr {[tcl::mathop::+ {*}$xs] / $count}]
        set mean_y [expr {[tcl::mathop::+ {*}$ys] / $count}]
        set sxx 0.0
        set sxy 0.0
        foreach x $xs y $ys {
            set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
            set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
        }
        if {$sxx <= 0} {
            continue
        }
        set slope [expr {$sxy / $sxx}]
        set residual 0.0
        foreach x $xs y $ys {
            set residual [expr {$residual + ($y - $mean_y - $slope * ($x - $mean_x)) ** 2}]
        }
        if {$best eq "" || $residual < [lindex $best 2]} {
            set best [list $edge [expr {-$slope}] $residual]
        }
    }
    if {$best eq "" || [lindex $best 1] < $prior / 4 || [lindex $best 1] > $prior * 4} {
        return ""
    }
    return [lrange $best 0 1]
}

# the side of the edge on which the output switches, 1 above and -1 below,
# or 0 while no probe has shown it
proc sequential::switching {search} {
    foreach {value passed delay} [dict get $search samples] {
        if {$delay ne ""} {
            return [expr {$passed ? 1 : -1}]
        }
    }
    return 0
}

# A probe at an estimate goes half the resolution past it, away from the
# samples it leans towards, and the next one halves the bracket, so that a
# poor estimate costs no more than every second probe.
proc sequential::proposal {search} {
    variable resolution
    variable reach
    set edge [lindex [estimate $search] 0]
    set side [switching $search]
    dict with search {
        if {$low ne "" && $high ne ""} {
            set value [expr {($low + $high) / 2}]
            set halved $guided
            set guided 0
            if {!$halved && $edge ne "" && $edge > $low && $edge < $high} {
                foreach offset [list [expr {-$side * $resolution / 2}] [expr {$side * $resolution / 2}]] {
                    set candidate [expr {$edge + $offset}]
                    if {$candidate > $low + $resolution / 4 && $candidate < $high - $resolution / 4} {
                        set value $candidate
                        set guided 1
                        break
                    }
                }
            }
        } elseif {$high ne ""} {
            set value [expr {$high - $delta}]
            if {$edge ne "" && $edge < $high && $edge > $high - 4 * $delta} {
                set value [expr {$edge - $resolution / 2}]
            }
        } elseif {$low ne ""} {
            set value [expr {$low + $delta}]
            if {$edge ne "" && $edge > $low && $edge < $low + 4 * $delta} {
                set value [expr {$edge + $resolution / 2}]
            }
        } else {
            set value $guess
        }
    }

    # the widening stops at reach from the guess, which is probed once
    set guess [dict get $search guess]
    foreach {limit known} [list [expr {$guess + $reach}] [dict get $search low] \
            [expr {$guess - $reach}] [dict get $search high]] sign {1 -1} {
        if {$sign * ($value - $limit) > 0} {
            if {$known ne "" && $sign * ($known - $limit) >= 0} {
                error "[dict get $search name]: no edge within [format %.3g [expr {$reach * 1e9}]] ns\
                    of the start at [format %.4g [expr {$guess * 1e9}]] ns"
            }
            set value $limit
        }
    }
    return [list $value [dict get $search guided]]
}

proc sequential::record {search value passed {delay ""}} {
    variable rounds
    dict with search {
        if {$passed} {
            if {$high eq "" || $value < $high} {
                set high $value
            }
        } elseif {$low eq "" || $value > $low} {
            set low $value
        }
        if {($low eq "" || $high eq "") && $count > 0} {
            set delta [expr {2 * $delta}]
        }
        lappend samples $value $passed $delay
        incr count
    }
    set estimate [estimate $search]
    if {[llength $estimate] == 2} {
        dict set search tau [lindex $estimate 1]
    }
    if {[dict get $search count] > $rounds} {
        error "[dict get $search name]: no edge within $rounds probes"
    }
    return $search
}

proc sequential::next_value {name} {
    upvar 1 $name search
    while {1} {
        lassign [proposal $search] value guided
        dict set search guided $guided
        set floor [dict get $search floor]
        if {$floor eq "" || $value > $floor} {
            return $value
        }
        set search [record $search $floor 0]
        if {[settled $search]} {
            return ""
        }
    }
}

# probes

# Every moving bit's outputs switch when it passes, and a static bit, given
# as {static DATA STORED}, takes its data at the clock edge. Data takes the
# clock's slew, because signoff drives both pins of a table over the clock
# slew alone at that slew; at cells::data_slew the setup came out 20 ps
# early at 0.3 ns.
proc sequential::data_probe {cell corner kind probes slew} {
    variable lead
    set high [cells::level $cell CLK $corner]
    set start [dict create CLK 0 RESET_B $high]
    set state {}
    set expected {}
    set moves {}
    foreach bit [bits $cell] probe $probes {
        set pin [dict get $bit data]
        lassign $probe edge value
        if {$edge eq "static" && [llength $probe] == 3 && $value in {0 1} && [lindex $probe 2] in {0 1}} {
            dict set start $pin [expr {$value ? $high : 0}]
            lappend state [lindex $probe 2]
            lappend expected $value
            continue
        }
        if {$edge ni {rise fall} || [llength $probe] != 2 || ![string is double -strict $value]} {
            error "$pin has no data probe '$probe'"
        }
        set rise [expr {$edge eq "rise"}]
        dict set start $pin [expr {$rise ? 0 : $high}]
        if {$kind eq "setup"} {
            lappend state [expr {!$rise}]
            lappend expected $rise
            lappend moves $pin [expr {-$value}] [expr {$rise ? $high : 0}]
        } else {
            lappend state $rise
            lappend expected [expr {!$rise}]
            lappend moves $pin $value [expr {$rise ? $high : 0}]
        }
    }
    set before 0.0
    foreach {pin offset level} $moves {
        set before [expr {max($before, -$offset)}]
    }
    set loads [light_loads $cell]
    set trial [trial $cell $start $state $loads]
    set clock [expr {$lead + $before + [span $slew] / 2}]
    edge trial CLK $clock $high $slew
    foreach {pin offset level} $moves {
        edge trial $pin [expr {$clock + $offset}] $level $slew
    }
    dict set trial expected $expected
    dict set trial reference $clock
    return $trial
}

# recovery and removal with D at 1 in every bit, or at the levels given
proc sequential::reset_probe {cell corner kind value slew {levels ""}} {
    variable lead
    set high [cells::level $cell CLK $corner]
    set start [dict create CLK 0 RESET_B 0]
    if {$levels eq ""} {
        set levels [lrepeat [llength [bits $cell]] 1]
    }
    set state {}
    set expected {}
    foreach bit [bits $cell] level $levels {
        dict set start [dict get $bit data] [expr {$level ? $high : 0}]
        lappend state 0
        lappend expected [expr {$kind eq "recovery" && $level}]
    }
    set loads [light_loads $cell]
    set trial [trial $cell $start $state $loads]
    set offset [expr {$kind eq "recovery" ? -$value : $value}]
    set clock [expr {$lead + max(0, -$offset) + [span $slew] / 2}]
    edge trial CLK $clock $high $slew
    edge trial RESET_B [expr {$clock + $offset}] $high $slew
    dict set trial expected $expected
    dict set trial reference $clock
    return $trial
}

# pulse edges at cells::data_slew; a clock pulse stores the complement of
# pattern, and a reset pulse meets the clock at pattern
proc sequential::pulse_probe {cell corner kind pattern value} {
    variable lead
    set high [cells::level $cell CLK $corner]
    set slew [expr {$cells::data_slew * 1e-9}]
    set start [dict create RESET_B $high]
    set state {}
    set expected {}
    if {$kind eq "reset"} {
        dict set start CLK [expr {$pattern ? $high : 0}]
        foreach bit [bits $cell] {
            dict set start [dict get $bit data] [expr {$pattern ? 0 : $high}]
            lappend state 1
            lappend expected 0
        }
        set pin RESET_B
        set levels [list 0 $high]
    } else {
        dict set start CLK [expr {$kind eq "low" ? $high : 0}]
        foreach bit [bits $cell] stored $pattern {
            dict set start [dict get $bit data] [expr {$stored ? 0 : $high}]
            lappend state $stored
            lappend expected [expr {!$stored}]
        }
        set pin CLK
        set levels [expr {$kind eq "low" ? [list 0 $high] : [list $high 0]}]
    }
    set loads [light_loads $cell]
    set trial [trial $cell $start $state $loads]
    set time [expr {$lead + [span $slew] / 2}]
    edge trial $pin $time [lindex $levels 0] $slew
    edge trial $pin [expr {$time + $value}] [lindex $levels 1] $slew
    dict set trial expected $expected
    dict set trial reference [expr {$kind eq "high" ? $time : $time + $value}]
    return $trial
}

# A bit passes when, by the end of the trial (the settle time after the last
# ramp), each of its outputs is within 10 % of the expected level and none
# that should keep its level has moved half its swing. Where its first
# output has left its level at the reference edge, the time of its last
# half-swing crossing is kept for the estimate.
proc sequential::verdicts {cell corner trial wave} {
    variable lead
    set stop [dict get $trial stop]
    set reference [dict get $trial reference]
    set rows [lindex $wave 1]
    set result {}
    foreach bit [bits $cell] stored [dict get $trial state] wanted [dict get $trial expected] {
        set passed 1
        foreach {pin polarity} [dict get $bit outputs] {
            lassign [away $cell $corner $wave $pin [expr {$wanted == $polarity}] $lead $stop] last worst
            if {$last > 0.1 || ($stored == $wanted && $worst >= 0.5)} {
                set passed 0
            }
        }
        set pin [lindex [dict get $bit outputs] 0]
        set column [column $wave v($pin)]
        set middle [expr {[cells::level $cell $pin $corner] / 2}]
        set before [expr {[wave::at $rows $column $reference] > $middle}]
        set after [expr {[wave::at $rows $column $stop] > $middle}]
        set delay ""
        if {$before != $after} {
            set edge [expr {$after ? "rise" : "fall"}]
            set times [lmap time [wave::crossings $rows $column $middle $edge] {
                if {$time > $reference} {set time} else continue
            }]
            if {[llength $times]} {
                set delay [expr {[lindex $times end] - $reference}]
            }
        }
        lappend result [list $passed $delay]
    }
    return $result
}

# constraints

# Side states in which a constraint of a multi-bit flop must hold: the data
# of every bit moving together, and the other bits static at each pair of
# data and stored levels, as signoff simulates them. A reset constraint has
# D at 1 in every bit, or in one bit alone. In ivdfrbp2_1 the other bit's
# data edge couples onto the shared clock pair and moves the capture by up
# to 10 ps, one way for rising data and the other for falling data, so that
# no state is the worst for every table.
proc sequential::sides {cell kind} {
    set count [llength [bits $cell]]
    set result {together}
    if {$count == 1} {
        return $result
    }
    if {$kind in {recovery removal}} {
        for {set bit 0} {$bit < $count} {incr bit} {
            lappend result [list alone $bit]
        }
        return $result
    }
    foreach data {0 1} {
        foreach stored {0 1} {
            lappend result [list static $data $stored]
        }
    }
    return $result
}

# A search starts in the side state that set its table at the slew before.
# At the first slew setup and recovery start together, and hold and removal
# in the other kind of state from their partner's, because a side state
# that slows the capture of new data raises setup and lowers hold. The
# static state that stands in for all of them is the last that set the
# table, or the last in the list.
proc sequential::first_side {base worst sides} {
    set statics [lsearch -all -inline -exact -index 0 $sides static]
    set stand_in [lindex $statics end]
    if {[dict exists $worst $base]} {
        set side [dict get $worst $base]
        if {$side in $statics} {
            set stand_in $side
        }
        return [list $side $stand_in]
    }
    set partner [string map {hold setup removal recovery} $base]
    if {$partner ne $base && [dict exists $worst $partner] && [dict get $worst $partner] eq "together"} {
        return [list [lindex $sides end] $stand_in]
    }
    return [list together $stand_in]
}

proc sequential::sided {search sides side stand_in} {
    dict set search sides $sides
    dict set search stand_in $stand_in
    dict set search state $side
    dict set search unchecked [unchecked $search $side {}]
    return $search
}

# The side states in which a value found in side must still pass. From the
# state together one static state stands in for all, because they lie
# within 1.5 ps of each other and the state together up to 10 ps from
# them. From any other state, every other state is checked.
proc sequential::unchecked {search side cleared} {
    set wanted [dict get $search sides]
    if {$side eq "together" && [dict get $search stand_in] ne ""} {
        set wanted [list [dict get $search stand_in]]
    }
    return [lmap state $wanted {
        if {$state eq $side || $state in $cleared} continue
        set state
    }]
}

# side states and values of the next round: a probe in the search's own
# side state, or its passing value in each state not yet checked
proc sequential::asks {name} {
    upvar 1 $name search
    if {![settled $search]} {
        set value [next_value search]
        if {$value eq ""} {
            return {}
        }
        return [list [dict get $search state] $value]
    }
    set result {}
    foreach side [dict get $search unchecked] {
        lappend result $side [dict get $search high]
    }
    return $result
}

# Outcomes of a round by side state, each {passed delay}, of value. A probe
# is recorded, and a passing check is done with. The first state that fails
# its check takes the search over, with that value as its failing side, and
# the others that failed are checked again at the value it finds.
proc sequential::take {search value outcomes} {
    variable resolution
    set wanted [expr {[settled $search] ? [dict get $search unchecked] : [list [dict get $search state]]}]
    foreach side $wanted {
        if {![dict exists $outcomes $side]} {
            error "[dict get $search name]: no outcome in the side state $side"
        }
    }
    if {![settled $search]} {
        lassign [dict get $outcomes [dict get $search state]] passed delay
        return [record $search $value $passed $delay]
    }
    set cleared [concat [dict get $search cleared] [list [dict get $search state]]]
    set failed {}
    foreach side $wanted {
        if {[lindex [dict get $outcomes $side] 0]} {
            lappend cleared $side
        } else {
            lappend failed $side
        }
    }
    dict set search cleared $cleared
    if {![llength $failed]} {
        dict set search unchecked [unchecked $search [dict get $search state] $cleared]
        return $search
    }
    set side [lindex $failed 0]
    dict set search state $side
    dict set search unchecked [unchecked $search $side $cleared]
    dict set search low $value
    dict set search high ""
    dict set search samples {}
    dict set search guided 0
    dict set search delta $resolution
    return $search
}

# Setup and hold of each data edge, one search for each bit. A clock pulse
# stores alternate levels in the bits, so that it must serve the later of
# rising and falling data.
proc sequential::groups {cell kinds pulses clock_slew} {
    set count [llength [bits $cell]]
    set where "at clock slew $clock_slew ns"
    set groups {}
    foreach kind $kinds {
        if {$kind in {recovery removal}} {
            lappend groups [list $kind [list "$kind of RESET_B $where" rise] $clock_slew]
            continue
        }
        foreach edge {rise fall} {
            set members {}
            foreach bit [bits $cell] {
                lappend members "$kind of [dict get $bit data] $edge $where" $edge
            }
            lappend groups [list $kind $members $clock_slew]
        }
    }
    if {$pulses} {
        set alternate {}
        for {set bit 0} {$bit < $count} {incr bit} {
            lappend alternate [expr {$bit % 2}]
        }
        foreach {name kind} {"CLK high pulse" high "CLK low pulse" low} {
            if {$count > 1} {
                lappend groups [list pulse $name $kind $alternate]
            } else {
                lappend groups [list pulse $name $kind 0] [list pulse $name $kind 1]
            }
        }
        lappend groups [list pulse "RESET_B low pulse" reset 0] [list pulse "RESET_B low pulse" reset 1]
    }
    return $groups
}

proc sequential::members {group} {
    if {[lindex $group 0] eq "pulse"} {
        return [list [lindex $group 1]]
    }
    return [dict keys [lindex $group 1]]
}

# a probe of several bits passes when every bit does, and its delay is that
# of the latest bit when they agree
proc sequential::combine {outcome} {
    set verdicts [lmap item $outcome {lindex $item 0}]
    set delay ""
    if {[llength [lsort -unique $verdicts]] == 1} {
        set times [lmap item $outcome {lindex $item 1}]
        if {"" ni $times} {
            set delay [tcl::mathfunc::max {*}$times]
        }
    }
    return [list [expr {"0" ni $verdicts}] $delay]
}

# {member value} pairs in runs of values within the resolution
proc sequential::together {pairs} {
    variable resolution
    set runs {}
    set run {}
    foreach pair [lsort -real -index 1 $pairs] {
        if {[llength $run] && [lindex $pair 1] - [lindex $run 0 1] > $resolution} {
            lappend runs $run
            set run {}
        }
        lappend run $pair
    }
    if {[llength $run]} {
        lappend runs $run
    }
    return $runs
}

# Bits probed or checked together share a run while their values lie
# within the resolution, and the other bits move with the first of them,
# because the other bit's edge moves the capture only while it is near (in
# ivdfrbp2_1 at typ and 0.3 ns, still 20 ps apart and no longer 40 ps
# apart). Each probe or check in a static side state has a run of its own.
proc sequential::rounds {name session_name groups searches} {
    upvar 1 $session_name session
    set cell [dict get $session cell]
    set corner [dict get $session corner]
    set count [llength [bits $cell]]
    variable rounds
    for {set round 0} {1} {incr round} {
        if {$round > $rounds} {
            error "[join [dict keys $searches] {, }]: not settled in $rounds rounds"
        }
        set asked {}
        foreach group $groups {
            foreach member [members $group] {
                if {![dict exists $asked $member]} {
                    set search [dict get $searches $member]
                    dict set asked $member [asks search]
                    dict set searches $member $search
                }
            }
        }

        set trials {}
        set owners {}
        foreach group $groups {
            lassign $group kind
            switch $kind {
                setup - hold {
                    lassign $group - pairs clock_slew
                    set slew [expr {$clock_slew * 1e-9}]
                    set moving {}
                    foreach {member edge} $pairs {
                        if {[dict exists [dict get $asked $member] together]} {
                            lappend moving [list $member [dict get $asked $member together]]
                        }
                    }
                    foreach run [together $moving] {
                        set number [llength $trials]
                        set probes {}
                        set bit 0
                        foreach {member edge} $pairs {
                            set value [lindex $run 0 1]
                            foreach pair $run {
                                if {[lindex $pair 0] eq $member} {
                                    set value [lindex $pair 1]
                                    lappend owners $member together $number $bit
                                }
                            }
                            lappend probes [list $edge $value]
                            incr bit
                        }
                        lappend trials [data_probe $cell $corner $kind $probes $slew]
                    }
                    set bit 0
                    foreach {member edge} $pairs {
                        dict for {side value} [dict get $asked $member] {
                            if {$side ne "together"} {
                                set probes [lrepeat $count $side]
                                lset probes $bit [list $edge $value]
                                lappend owners $member $side [llength $trials] $bit
                                lappend trials [data_probe $cell $corner $kind $probes $slew]
                            }
                        }
                        incr bit
                    }
                }
                recovery - removal {
                    set member [lindex $group 1 0]
                    set slew [expr {[lindex $group 2] * 1e-9}]
                    dict for {side value} [dict get $asked $member] {
                        set levels [lrepeat $count 1]
                        if {$side ne "together"} {
                            set levels [lrepeat $count 0]
                            lset levels [lindex $side 1] 1
                        }
                        lappend owners $member $side [llength $trials] all
                        lappend trials [reset_probe $cell $corner $kind $value $slew $levels]
                    }
                }
                pulse {
                    lassign $group - member pulse pattern
                    dict for {side value} [dict get $asked $member] {
                        lappend owners $member $side [llength $trials] all
                        lappend trials [pulse_probe $cell $corner $pulse $pattern $value]
                    }
                }
            }
        }
        if {![llength $trials]} {
            return $searches
        }

        # a static side state's run passes when every bit ends right
        set waves [submit session $name.$round $trials]
        set verdicts [lmap trial $trials wave $waves {verdicts $cell $corner $trial $wave}]
        set gathered {}
        foreach {member side number bit} $owners {
            set outcome [lindex $verdicts $number]
            if {$bit ne "all" && $side eq "together"} {
                set outcome [list [lindex $outcome $bit]]
            } elseif {$bit ne "all"} {
                set outcome [list [list [lindex [combine $outcome] 0] [lindex $outcome $bit 1]]]
            }
            dict lappend gathered [list $member $side] {*}$outcome
        }
        set outcomes {}
        dict for {key outcome} $gathered {
            lassign $key member side
            dict set outcomes $member $side [combine $outcome]
        }
        dict for {member taken} $outcomes {
            set value [lindex [dict get $asked $member] 1]
            dict set searches $member [take [dict get $searches $member] $value $taken]
        }
    }
}

# A constraint moves with the clock slew by a share of the clock-to-Q
# delay's own move, which the two slews before give (three quarters at the
# second). Hold and removal start from setup and recovery at the same slew,
# because their sum barely moves. The start affects only the probe count.
proc sequential::start {name history delays index} {
    variable resolution
    set first [lindex $delays 0]
    set known [expr {[dict exists $history $name] ? [dict get $history $name] : {}}]
    if {[regexp {^(hold|removal)} $name]} {
        set partner [dict get $history [string map {hold setup removal recovery} $name]]
        if {[llength $known]} {
            set sum [expr {[lindex $known end] + [lindex $partner end-1]}]
            return [list [expr {$sum - [lindex $partner end]}] [expr {4 * $resolution}]]
        }
        set sum [expr {0.05 * $first}]
        return [list [expr {$sum - [lindex $partner end]}] $sum]
    }
    if {![llength $known]} {
        return [list 0.0 [expr {0.15 * $first}]]
    }
    set moved [expr {[lindex $delays $index] - [lindex $delays [expr {$index - 1}]]}]
    if {[llength $known] == 1} {
        set share [expr {[string match setup* $name] || [string match recovery* $name] ? -0.75 : 0.75}]
    } else {
        lassign [lrange $known end-1 end] before last
        set share [expr {($last - $before) / ([lindex $delays [expr {$index - 1}]] - [lindex $delays [expr {$index - 2}]])}]
    }
    set step [expr {$share * $moved}]
    return [list [expr {[lindex $known end] + $step}] [expr {max(4 * $resolution, 0.25 * abs($step))}]]
}

# Hold and removal at one slew run with setup and recovery at the next, and
# the pulse widths with the first slew.
proc sequential::constraints {cell corner netlist folder delays} {
    set bits [bits $cell]
    set first [lindex $delays 0]
    set tau [expr {$first / 8}]
    set history {}
    set worst {}
    set stages {{{0 0}} {{0 1} {1 0}} {{1 1} {2 0}} {{2 1}}}
    set probes [lrepeat [llength $bits] {rise 0}]
    set session [session $cell $corner $netlist [file join $folder searches] \
        [data_probe $cell $corner setup $probes [expr {[lindex $cells::clock_slews 0] * 1e-9}]]]
    try {
        foreach stage $stages {
            set groups {}
            set searches {}
            set bases {}
            foreach part $stage {
                lassign $part index phase
                set clock_slew [lindex $cells::clock_slews $index]
                set kinds [lindex {{setup recovery} {hold removal}} $phase]
                set part_groups [groups $cell $kinds [expr {$index == 0 && $phase == 0}] $clock_slew]
                foreach group $part_groups {
                    foreach name [members $group] {
                        if {[string match *pulse $name]} {
                            dict set searches $name [search "$name at $corner" [expr {0.5 * $first}] [expr {0.1 * $first}] $tau 0]
                            dict set bases $name $name
                            continue
                        }
                        set base [string range $name 0 [string first " at clock slew" $name]-1]
                        dict set bases $name $base
                        lassign [start $base $history $delays $index] guess delta
                        set sides [sides $cell [lindex $group 0]]
                        set search [search "$name at $corner" $guess $delta $tau]
                        dict set searches $name [sided $search $sides {*}[first_side $base $worst $sides]]
                    }
                }
                lappend groups {*}$part_groups
            }
            set searches [rounds search[lsearch -exact $stages $stage] session $groups $searches]
            dict for {name search} $searches {
                dict lappend history [dict get $bases $name] [dict get $search high]
                dict set worst [dict get $bases $name] [dict get $search state]
            }
        }
    } finally {
        finish $session
    }

    # tables in ns
    set result {}
    foreach bit $bits {
        set pin [dict get $bit data]
        foreach kind {setup hold} {
            set entry [dict create pin $pin related CLK type ${kind}_rising index_1 $cells::clock_slews]
            foreach edge {rise fall} {
                dict set entry $edge [lmap value [dict get $history "$kind of $pin $edge"] {expr {$value * 1e9}}]
            }
            lappend result $entry
        }
    }
    foreach kind {recovery removal} {
        lappend result [dict create pin RESET_B related CLK type ${kind}_rising index_1 $cells::clock_slews \
            rise [lmap value [dict get $history "$kind of RESET_B"] {expr {$value * 1e9}}]]
    }
    lappend result [dict create pin CLK related CLK type min_pulse_width \
        rise [expr {[dict get $history "CLK high pulse"] * 1e9}] \
        fall [expr {[dict get $history "CLK low pulse"] * 1e9}]]
    lappend result [dict create pin RESET_B related RESET_B type min_pulse_width \
        fall [expr {[dict get $history "RESET_B low pulse"] * 1e9}]]
    return $result
}

# leakage

# The states in which every bit is alike, each input and stored level of a
# bit with the clock and reset at either level. Leakage adds up bit by bit,
# so a state with unlike bits lies between these, and each state costs an
# operating point of the whole cell (0.3 s for ivdfrbp2_1).
proc sequential::states {cell} {
    set result {}
    foreach reset {0 1} {
        foreach clock {0 1} {
            foreach data {0 1} {
                foreach stored [expr {$reset ? {0 1} : {0}}] {
                    set levels [dict create CLK $clock RESET_B $reset]
                    set state {}
                    foreach bit [bits $cell] {
                        dict set levels [dict get $bit data] $data
                        lappend state $stored
                    }
                    lappend result [list $levels $state]
                }
            }
        }
    }
    return $result
}

# power drawn from each supply in each state at a DC operating point, the
# state held by .nodeset on the storage nodes and every state a copy of the
# cell in one deck; an input source's power is counted in its own supply
proc sequential::leakage {cell corner netlist folder} {
    set description [cells::get $cell]
    set lines [list [spice::header "$cell leakage" $corner $netlist]]
    set prints {}
    set expected {}
    set whens {}
    set number 0
    foreach entry [states $cell] {
        lassign $entry levels state
        lappend lines ".subckt state$number" "xdut [string tolower [dict get $description ports]] $cell"
        foreach {supply type} [dict get $description supplies] {
            set name [string tolower $supply]
            set level [expr {$type eq "primary_ground" ? 0 : [dict get [spice::corner $corner] $name]}]
            lappend lines "v$name $name 0 $level"
        }
        set start {}
        set terms {}
        foreach {pin supply} [dict get $description inputs] {
            set level [expr {[dict get $levels $pin] * [cells::level $cell $pin $corner]}]
            dict set start $pin $level
            lappend lines "v[string tolower $pin] [string tolower $pin] 0 $level"
            lappend terms [expr {[dict get $levels $pin] ? $pin : "!$pin"}]
            lappend prints i(v.x$number.v[string tolower $pin])
        }
        lappend lines .ends "x$number state$number"
        set nodes {}
        foreach bit [bits $cell] {
            lappend nodes [dict get $bit master] [dict get $bit slave]
        }
        set settings {}
        foreach node $nodes level [start_levels $cell $corner [dict create start $start state $state]] {
            lappend settings "v(x$number.xdut.[string tolower $node])=$level"
        }
        lappend lines ".nodeset [join $settings]"
        foreach supply [dict keys [supplies $cell $corner]] {
            lappend prints i(v.x$number.v[string tolower $supply])
        }
        foreach bit [bits $cell] stored $state {
            foreach {pin polarity} [dict get $bit outputs] {
                set level [expr {$stored == $polarity}]
                lappend prints v(x$number.[string tolower $pin])
                dict set expected $number $pin $level
            }
        }
        foreach pin [outputs $cell] {
            lappend terms [expr {[dict get $expected $number $pin] ? $pin : "!$pin"}]
        }
        lappend whens [join $terms &]
        incr number
    }
    lappend lines .control op
    foreach vector $prints {
        lappend lines "print $vector"
    }
    lappend lines quit .endc .end
    set output [spice::run $folder leakage [join $lines \n]]

    set values {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+)\s+=\s+(\S+)$} [string trim $line] -> vector value]} {
            dict set values [string tolower $vector] $value
        }
    }
    set result {}
    set number 0
    foreach entry [states $cell] when $whens {
        lassign $entry levels state
        foreach pin [outputs $cell] {
            set vector v(x$number.[string tolower $pin])
            if {![dict exists $values $vector]} {
                error "leakage in state $when: the operating point printed no $vector"
            }
            set level [dict get $expected $number $pin]
            set target [expr {$level * [cells::level $cell $pin $corner]}]
            if {abs([dict get $values $vector] - $target) > 0.1 * [cells::level $cell $pin $corner]} {
                error "leakage in state $when: $pin is at [dict get $values $vector] V, not $level"
            }
        }
        set powers {}
        dict for {supply level} [supplies $cell $corner] {
            set vector i(v.x$number.v[string tolower $supply])
            if {![dict exists $values $vector]} {
                error "leakage in state $when: the operating point printed no $vector"
            }
            dict set powers $supply [expr {-$level * [dict get $values $vector]}]
        }
        foreach {pin supply} [dict get $description inputs] {
            set vector i(v.x$number.v[string tolower $pin])
            if {![dict exists $values $vector]} {
                error "leakage in state $when: the operating point printed no $vector"
            }
            set level [expr {[dict get $levels $pin] * [cells::level $cell $pin $corner]}]
            dict set powers $supply [expr {[dict get $powers $supply] - $level * [dict get $values $vector]}]
        }
        dict for {supply power} $powers {
            lappend result [dict create when $when supply $supply value [expr {$power * 1e12}]]
        }
        incr number
    }
    return $result
}

# mean clock-to-Q delay of the first bit at each clock slew of the constraint
# tables and the lightest load, in s
proc sequential::clock_delays {cell arcs} {
    set pin [lindex [dict get [lindex [bits $cell] 0] outputs] 0]
    foreach arc $arcs {
        if {[dict get $arc related] eq "CLK" && [dict get $arc pin] eq $pin} {
            set tables [dict get $arc tables]
        }
    }
    set delays {}
    foreach slew $cells::clock_slews {
        set values {}
        foreach name {cell_rise cell_fall} {
            set column [lmap row [dict get $tables $name] {lindex $row 0}]
            lappend values [interpolate $cells::slews $column $slew]
        }
        lappend delays [expr {([lindex $values 0] + [lindex $values 1]) / 2 * 1e-9}]
    }
    return $delays
}

# straight-line interpolation in a table column, carried on past its ends
proc sequential::interpolate {axis values point} {
    set upper 1
    while {$upper < [llength $axis] - 1 && [lindex $axis $upper] < $point} {
        incr upper
    }
    set lower [expr {$upper - 1}]
    set share [expr {($point - [lindex $axis $lower]) / ([lindex $axis $upper] - [lindex $axis $lower])}]
    return [expr {[lindex $values $lower] + $share * ([lindex $values $upper] - [lindex $values $lower])}]
}

# tables in ns, pF and pJ, leakage in pW
proc sequential::characterise {cell corner netlist folder} {
    check_netlist $cell $netlist
    set idle [idle_trial $cell $corner]
    set trials [list $idle]
    foreach slew [simulated $cell simulated_slews $cells::slews] {
        foreach load [simulated $cell simulated_loads $cells::loads] {
            set load [expr {$load * [dict get [cells::get $cell] drive] * 1e-12}]
            lappend trials {*}[arc_trials $cell $corner [expr {$slew * 1e-9}] $load]
        }
    }
    set waves [simulate $cell $corner $netlist $folder arcs $trials]
    set pins [inputs $cell $corner $idle [lindex $waves 0]]
    set parts [dict get $pins CLK internal_power powers]
    set clock_energies {}
    for {set index 0} {$index < [llength [dict get $pins CLK internal_power index_1]]} {incr index} {
        lappend clock_energies [dict map {supply tables} $parts {
            expr {[lindex [dict get $tables rise_power] $index] * 1e-12}
        }]
    }
    set arcs [arcs $cell $corner [lrange $trials 1 end] [lrange $waves 1 end] $clock_energies]
    return [dict create pins $pins arcs $arcs \
        constraints [constraints $cell $corner $netlist $folder [clock_delays $cell $arcs]] \
        leakage [leakage $cell $corner $netlist $folder]]
}
