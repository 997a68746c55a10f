package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
cd $root
source [file join $root tests spice.tcl]
source [file join $root block strobe_limits.tcl]

close [file tempfile folder /tmp/ivlsreg_block]
file delete $folder
file mkdir $folder

# the routed block, from make block
set netlist build/block/shadow_register.v
set spef build/block/shadow_register.spef
foreach file [list $netlist $spef] {
    if {![file readable $file]} {
        error "no $file; run make block first"
    }
}

set kit_lib [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
set kit_typ tests/cases/block_kit_typ.lib
set ivlsreg_typ tests/cases/block_ivlsreg_typ.lib

# block/sta.tcl with only the given settings: exit status and output
proc timing {settings} {
    set names {CORNER NETLIST SPEF SDF LIBERTY CLK_TO_STROBE STROBE_TO_CLK}
    set command [list env {*}[concat {*}[lmap name $names {list -u $name}]]]
    dict for {name value} $settings {
        lappend command $name=$value
    }
    set status [catch {exec {*}$command sta -no_init -no_splash -exit block/sta.tcl 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $status $output
}

proc block_timing {corner args} {
    global netlist spef
    set settings [dict create CORNER $corner NETLIST $netlist {*}$args]
    if {$spef ne ""} {
        dict set settings SPEF $spef
    }
    timing $settings
}

# value, slack and least time of a limit in the verdict table
proc limit_row {output limit} {
    if {![regexp -line "^\\s+$limit\\s+\\w+\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)$" $output -> value slack least]} {
        error "no row for $limit in:\n$output"
    }
    list $value $slack $least
}

proc simulate {args} {
    set status [catch {exec tclsh block/simulate.tcl {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $status $output
}

# stated limits

test limits-readme {block/README.md states the limits that the scripts use} -body {
    set channel [open block/README.md]
    set text [read $channel]
    close $channel
    regexp -line {^\| t_clk_strobe, [^|]*\| (\S+) \|} $text -> stated_clk_to_strobe
    regexp -line {^\| t_strobe_clk, [^|]*\| (\S+) \|} $text -> stated_strobe_to_clk
    regexp {with a margin of (\S+) ns} $text -> stated_margin
    list [expr {$stated_clk_to_strobe == $clk_to_strobe}] [expr {$stated_strobe_to_clk == $strobe_to_clk}] \
        [expr {$stated_margin == $strobe_margin}]
} -result {1 1 1}

# corner of the libraries

test corner-accepted-kit-first {the stand-in typ pair is accepted and timed} -body {
    set result [timing [dict create CORNER typ NETLIST block/shadow_register.v LIBERTY "$kit_typ $ivlsreg_typ"]]
    list [lindex $result 0] [lindex [split [lindex $result 1] \n] end]
} -result {0 {sta: strobe limits met at typ}}

test corner-accepted-ivlsreg-first {the same pair read in the other order} -body {
    set result [timing [dict create CORNER typ NETLIST block/shadow_register.v LIBERTY "$ivlsreg_typ $kit_typ"]]
    list [lindex $result 0] [lindex [split [lindex $result 1] \n] end]
} -result {0 {sta: strobe limits met at typ}}

# each field of the stand-ins changed alone, read in both orders
set slow_kit sg13g2_stdcell_slow_1p08V_125C
set slow_ivlsreg ivlsreg_slow_1p08V_3p00V_125C
set fields [list \
    kit library [list {library \(sg13g2_stdcell_typ_1p20V_25C\)} "library ($slow_kit)"] \
        "library $slow_kit is not the typ corner's sg13g2_stdcell_typ_1p20V_25C" \
    kit operating-conditions [list {(operating_conditions \(|default_operating_conditions : )sg13g2_stdcell_typ_1p20V_25C} "\\1$slow_kit"] \
        "operating conditions $slow_kit are not the typ corner's sg13g2_stdcell_typ_1p20V_25C" \
    kit nominal-voltage {{nom_voltage : 1.2;} {nom_voltage : 1.08;}} \
        "nominal voltage is 1.08 V where the typ corner has 1.20 V" \
    kit operating-voltage {{^(\s*)voltage : 1.2;} {\1voltage : 1.08;}} \
        "operating voltage is 1.08 V where the typ corner has 1.20 V" \
    kit nominal-temperature {{nom_temperature : 25;} {nom_temperature : 125;}} \
        "nominal temperature is 125 C where the typ corner has 25 C" \
    kit operating-temperature {{^(\s*)temperature : 25;} {\1temperature : 125;}} \
        "operating temperature is 125 C where the typ corner has 25 C" \
    ivlsreg library [list {library \(ivlsreg_typ_1p20V_3p30V_25C\)} "library ($slow_ivlsreg)"] \
        "library $slow_ivlsreg is not the typ corner's ivlsreg_typ_1p20V_3p30V_25C" \
    ivlsreg operating-conditions [list {(operating_conditions \(|default_operating_conditions : )ivlsreg_typ_1p20V_3p30V_25C} "\\1$slow_ivlsreg"] \
        "operating conditions $slow_ivlsreg are not the typ corner's ivlsreg_typ_1p20V_3p30V_25C" \
    ivlsreg nominal-voltage {{nom_voltage : 1.2;} {nom_voltage : 1.32;}} \
        "nominal voltage is 1.32 V where the typ corner has 1.20 V" \
    ivlsreg operating-voltage {{^(\s*)voltage : 1.2;} {\1voltage : 1.32;}} \
        "operating voltage is 1.32 V where the typ corner has 1.20 V" \
    ivlsreg nominal-temperature {{nom_temperature : 25;} {nom_temperature : -40;}} \
        "nominal temperature is -40 C where the typ corner has 25 C" \
    ivlsreg operating-temperature {{^(\s*)temperature : 25;} {\1temperature : -40;}} \
        "operating temperature is -40 C where the typ corner has 25 C" \
    ivlsreg vdd {{voltage_map \(VDD, 1.2\)} {voltage_map (VDD, 1.08)}} \
        "VDD is 1.08 V where the typ corner has 1.20 V" \
    ivlsreg vddh {{voltage_map \(VDDH, 3.3\)} {voltage_map (VDDH, 3)}} \
        "VDDH is 3 V where the typ corner has 3.30 V"]

foreach {side field edits message} $fields {
    set changed [edited [set ${side}_typ] $folder/$side-$field.lib $edits]
    set other [expr {$side eq "kit" ? $ivlsreg_typ : $kit_typ}]
    foreach order {kit-first ivlsreg-first} {
        set pair [expr {($side eq "kit") == ($order eq "kit-first") ? "$changed $other" : "$other $changed"}]
        test corner-$side-$field-$order "$side $field changed alone, $order" -body {
            timing [dict create CORNER typ NETLIST block/shadow_register.v LIBERTY $pair]
        } -result [list 1 "sta: $changed: $message\nsta: refused to time libraries that are not of the typ corner"]
    }
}

# the named fault: kit and ivlsreg Liberty of different corners
foreach {kit ivlsreg corner named} {
    slow typ typ kit
    slow typ slow ivlsreg
    typ slow typ ivlsreg
    typ slow slow kit
} {
    set kit_path [file join $kit_lib [dict get {typ sg13g2_stdcell_typ_1p20V_25C slow sg13g2_stdcell_slow_1p08V_125C} $kit].lib]
    set ivlsreg_path lib/[dict get {typ ivlsreg_typ_1p20V_3p30V_25C slow ivlsreg_slow_1p08V_3p00V_125C} $ivlsreg].lib
    set refused [expr {$named eq "kit" ? $kit_path : $ivlsreg_path}]
    foreach {order pair} [list kit-first "$kit_path $ivlsreg_path" ivlsreg-first "$ivlsreg_path $kit_path"] {
        test fault-kit-and-ivlsreg-liberty-of-different-corners-$kit-kit-$ivlsreg-ivlsreg-at-$corner-$order \
                "$kit kit Liberty with $ivlsreg ivlsreg Liberty at $corner, $order" -body {
            set result [timing [dict create CORNER $corner NETLIST block/shadow_register.v LIBERTY $pair]]
            list [lindex $result 0] [lsort -unique [regexp -all -inline -line {^sta: [^:]+(?=:)} [lindex $result 1]]] \
                [lindex [split [lindex $result 1] \n] end]
        } -result [list 1 [list "sta: $refused"] "sta: refused to time libraries that are not of the $corner corner"]
    }
}

test corner-no-vddh {an ivlsreg Liberty without a VDDH voltage_map is refused} -body {
    set path [edited $ivlsreg_typ $folder/no_vddh.lib {{^\s*voltage_map \(VDDH, 3.3\);\n} {}}]
    timing [dict create CORNER typ NETLIST block/shadow_register.v LIBERTY "$kit_typ $path"]
} -result [list 1 "sta: $folder/no_vddh.lib: no voltage_map for VDDH\nsta: refused to time libraries that are not of the typ corner"]

test corner-no-nominal-voltage {a Liberty without nom_voltage is refused} -body {
    set path [edited $kit_typ $folder/no_nominal.lib {{^\s*nom_voltage : 1.2;\n} {}}]
    timing [dict create CORNER typ NETLIST block/shadow_register.v LIBERTY "$path $ivlsreg_typ"]
} -result [list 1 "sta: $folder/no_nominal.lib: no nom_voltage ahead of the first cell"]

test corner-two-kits {two kit Liberty files and no ivlsreg one are refused} -body {
    timing [dict create CORNER typ NETLIST block/shadow_register.v LIBERTY "$kit_typ $kit_typ"]
} -result {1 {sta: LIBERTY must hold one sg13g2_stdcell and one ivlsreg Liberty, not kit and kit}}

test corner-sf-cold {sf_cold has no Liberty to time} -body {
    timing [dict create CORNER sf_cold NETLIST block/shadow_register.v]
} -result {1 {sta: CORNER must be one of typ, slow, fast, not "sf_cold"}}

# missing inputs

test missing-netlist {a netlist that is not there} -body {
    timing [dict create CORNER typ NETLIST $folder/none.v]
} -result [list 1 "sta: $folder/none.v: cannot read the file"]

test missing-liberty {a Liberty file that is not there} -body {
    timing [dict create CORNER typ NETLIST block/shadow_register.v LIBERTY "$kit_typ $folder/none.lib"]
} -result [list 1 "sta: $folder/none.lib: cannot read the file"]

test missing-kit {the kit's Liberty under another PDK_ROOT} -body {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) $folder
    set result [timing [dict create CORNER typ NETLIST block/shadow_register.v]]
    set env(PDK_ROOT) $saved
    set result
} -result [list 1 "sta: $folder/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib: cannot read the file"]

test missing-spef {a SPEF file that is not there} -body {
    timing [dict create CORNER typ NETLIST block/shadow_register.v SPEF $folder/none.spef]
} -result [list 1 "sta: $folder/none.spef: cannot read the file"]

test missing-netlist-setting {no netlist given} -body {
    timing [dict create CORNER typ]
} -result {1 {sta: NETLIST must name the block's Verilog netlist}}

# parasitics

# a SPEF of block/shadow_register.v with every net a star of 10 ohm
# resistors around one capacitance, or only the nets named in keep
proc star_spef {path capacitance {keep {}}} {
    set channel [open block/shadow_register.v]
    set text [read $channel]
    close $channel
    set outputs {X Q Q0 Q1 Q_N0 Q_N1 L_HI}
    set connections [dict create]
    foreach statement [split [regsub -all {//[^\n]*} $text ""] ";"] {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {[regexp {^(input|output) (?:\[(\d+):(\d+)\] )?(.*)$} $statement -> direction high low names]} {
            set letter [string toupper [string index $direction 0]]
            foreach name [split $names ,] {
                set name [string trim $name]
                if {$high eq ""} {
                    dict lappend connections $name "*P $name $letter"
                } else {
                    for {set bit $low} {$bit <= $high} {incr bit} {
                        dict lappend connections $name\[$bit\] "*P $name\[$bit\] $letter"
                    }
                }
            }
        } elseif {[regexp {^(\w+) (\w+) \((.*)\)$} $statement -> cell instance pins] && $cell ne "module"} {
            foreach {match pin net} [regexp -all -inline {\.(\w+)\(([^)]*)\)} $pins] {
                set net [string trim $net]
                if {$net ne ""} {
                    dict lappend connections $net "*I $instance:$pin [expr {$pin in $outputs ? "O" : "I"}]"
                }
            }
        }
    }
    set channel [open $path w]
    puts $channel "*SPEF \"IEEE 1481-1998\"\n*DESIGN \"shadow_register\"\n*DATE \"\"\n*VENDOR \"\"\n*PROGRAM \"\"\n*VERSION \"\"\n*DESIGN_FLOW \"\"\n*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER \[ \]\n*T_UNIT 1 NS\n*C_UNIT 1 PF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n"
    dict for {net pins} $connections {
        if {[llength $keep] > 0 && $net ni $keep} {
            continue
        }
        puts $channel "*D_NET $net $capacitance\n*CONN\n[join $pins \n]\n*CAP\n1 $net:1 $capacitance\n*RES"
        set index 0
        foreach pin $pins {
            puts $channel "[incr index] $net:1 [lindex $pin 1] 10"
        }
        puts $channel "*END\n"
    }
    close $channel
    return $path
}

test spef-read {wires on every net lengthen the clk to strobe path at slow} -body {
    set path [star_spef $folder/star.spef 0.005]
    set bare [timing [dict create CORNER slow NETLIST block/shadow_register.v CLK_TO_STROBE 2]]
    set wired [timing [dict create CORNER slow NETLIST block/shadow_register.v CLK_TO_STROBE 2 SPEF $path]]
    list [lindex $bare 0] [lindex $wired 0] [string match "*with $path*" [lindex $wired 1]] \
        [expr {[lindex [limit_row [lindex $wired 1] clk_to_strobe] 2] > [lindex [limit_row [lindex $bare 1] clk_to_strobe] 2] + 0.01}]
} -result {0 0 1 1}

test spef-partial {a SPEF that leaves connected nets out is refused} -body {
    set path [star_spef $folder/partial.spef 0.005 {clk strobe stage_q[0]}]
    timing [dict create CORNER slow NETLIST block/shadow_register.v SPEF $path]
} -match glob -result [list 1 "sta: $folder/partial.spef: no parasitics for the nets of d\\\[0\\\], *stage_mux_0/X, *write_buffer/X"]

# strobe limits on the block

foreach corner {typ slow fast} {
    test limits-$corner "both limits are met at $corner" -body {
        set result [block_timing $corner]
        set rows [list [limit_row [lindex $result 1] clk_to_strobe] [limit_row [lindex $result 1] strobe_to_clk]]
        list [lindex $result 0] [lmap row $rows {lindex $row 0}] [lmap row $rows {expr {[lindex $row 1] >= 0}}]
    } -result [list 0 [list [format %.3f $clk_to_strobe] [format %.3f $strobe_to_clk]] {1 1}]
}

# just past the least time the script prints, since a limit is rounded up from it
proc least {corner name} {
    lindex [limit_row [lindex [block_timing $corner] 1] $name] 2
}

test limits-clk-to-strobe-past {strobe 1 ps nearer the clk edge than the least time fails at slow} -body {
    set result [block_timing slow CLK_TO_STROBE [expr {[least slow clk_to_strobe] - 0.001}]]
    list [lindex $result 0] [expr {[lindex [limit_row [lindex $result 1] clk_to_strobe] 1] < 0}] \
        [lindex [split [lindex $result 1] \n] end]
} -result {1 1 {sta: clk_to_strobe violated at slow}}

test limits-strobe-to-clk-past {a clk edge 1 ps nearer strobe than the least time fails at fast} -body {
    set result [block_timing fast STROBE_TO_CLK [expr {[least fast strobe_to_clk] - 0.001}]]
    list [lindex $result 0] [expr {[lindex [limit_row [lindex $result 1] strobe_to_clk] 1] < 0}] \
        [lindex [split [lindex $result 1] \n] end]
} -result {1 1 {sta: strobe_to_clk violated at fast}}

# SDF and Icarus

set sdf $folder/block_typ.sdf
set written [block_timing typ SDF $sdf]

test sdf-written {the typ SDF has typical values and the reset arcs} -body {
    set channel [open $sdf]
    set text [read $channel]
    close $channel
    set resets [regexp -all -inline {\(IOPATH RESET_B \S+ [^\n]*} $text]
    list [lindex $written 0] [regexp {\(\d[.\d]*:\d[.\d]*:\d[.\d]*\)} $text] [expr {[llength $resets] > 0}] \
        [lsearch -all -inline $resets {*(0.000:0.000:0.000)*}]
} -result {0 1 1 {}}

test simulate-pass {the netlist with the typ SDF matches the reference model} -body {
    set result [simulate $netlist $sdf]
    list [lindex $result 0] [lindex [split [lindex $result 1] \n] end]
} -result [list 0 "simulate: [file tail $netlist] matches shadow_register_model.v with $sdf"]

test simulate-sdf-delays {strobe to valid_h takes the SDF's delays, not the model's own} -body {
    set result [simulate $netlist $sdf]
    set channel [open $sdf]
    set text [read $channel]
    close $channel
    regexp {\(INTERCONNECT strobe valid/CLK \(([\d.]+):([\d.]+):} $text -> - wire
    regexp {\(INSTANCE valid\)\s*\(DELAY\s*\(ABSOLUTE\s*\(IOPATH CLK Q \(([\d.]+):([\d.]+):} $text -> - path
    regexp -line {^strobe to valid_h (\S+) ns$} [lindex $result 1] -> measured
    expr {abs($measured - ($wire + $path)) < 0.0015}
} -result 1

test simulate-model-swapped {a reference model with en_h bits 0 and 1 swapped fails} -body {
    set model [edited block/shadow_register_model.v $folder/model_swapped.v \
        {{assign en_h = shadow;} {assign en_h = {shadow[15:2], shadow[0], shadow[1]};}}]
    set result [simulate $netlist $sdf $model]
    list [lindex $result 0] [lindex [regexp -all -inline -line {^mismatch at [\d.]+ ns, [^:]+: en_h netlist [0-9a-f]{4} reference [0-9a-f]{4}$} [lindex $result 1]] 0] \
        [lindex [split [lindex $result 1] \n] end]
} -match glob -result [list 1 {mismatch at * ns, first strobe: en_h netlist 3c96 reference 3c95} "simulate: * against model_swapped.v failed"]

test simulate-netlist-swapped {a netlist with the shifters of en_h bits 0 and 1 swapped fails} -body {
    set swapped [edited block/shadow_register.v $folder/netlist_swapped.v \
        {{\.X\(en_h\[0\]\)} {.X(en_h_one)} {\.X\(en_h\[1\]\)} {.X(en_h[0])} {\.X\(en_h_one\)} {.X(en_h[1])}}]
    set swapped_sdf $folder/netlist_swapped.sdf
    set written_swapped [timing [dict create CORNER typ NETLIST $swapped SDF $swapped_sdf]]
    set result [simulate $swapped $swapped_sdf]
    list [lindex $written_swapped 0] [lindex $result 0] \
        [lindex [regexp -all -inline -line {^mismatch at [\d.]+ ns, [^:]+: en_h netlist [0-9a-f]{4} reference [0-9a-f]{4}$} [lindex $result 1]] 0]
} -match glob -result {0 1 {mismatch at * ns, first strobe: en_h netlist 3c95 reference 3c96}}

test simulate-missing-netlist {a netlist that is not there} -body {
    simulate $folder/none.v $sdf
} -result [list 1 "simulate: $folder/none.v: cannot read the file"]

test simulate-missing-sdf {an SDF that is not there} -body {
    simulate $netlist $folder/none.sdf
} -result [list 1 "simulate: $folder/none.sdf: cannot read the file"]

test simulate-missing-kit {the kit's Verilog under another PDK_ROOT} -body {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) $folder
    set result [simulate $netlist $sdf]
    set env(PDK_ROOT) $saved
    set result
} -result [list 1 "simulate: $folder/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v: cannot read the file"]

test simulate-foreign-sdf {an SDF whose instances are not in the netlist fails} -body {
    set foreign [edited $sdf $folder/foreign.sdf {{\(INSTANCE shadow_0\)} {(INSTANCE shadow_9)}}]
    set result [simulate $netlist $foreign]
    list [lindex $result 0] [lsearch -all -inline [split [lindex $result 1] \n] "SDF *"]
} -match glob -result [list 1 "{SDF ERROR: $folder/foreign.sdf:*: Unable to find shadow_9 in scope shadow_register_tb.netlist.}"]

cleanupTests
file delete -force $folder
