# tclsh block/simulate.tcl NETLIST SDF [MODEL]

set block [file dirname [file normalize [info script]]]
set root [file dirname $block]
source [file join $block strobe_limits.tcl]

proc fail {message} {
    puts "simulate: $message"
    exit 1
}

if {[llength $argv] < 2 || [llength $argv] > 3} {
    puts "usage: tclsh block/simulate.tcl NETLIST SDF \[MODEL\]"
    exit 1
}
lassign $argv netlist sdf model
if {$model eq ""} {
    set model [file join $block shadow_register_model.v]
}
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
set cells [lsort [glob -nocomplain -directory [file join $root verilog] *.v]]
if {[llength $cells] == 0} {
    fail "no cell models in [file join $root verilog]"
}
set sources [list [file join $block shadow_register_tb.v] $netlist $model {*}$cells \
    [file join $kit sg13g2_stdcell.v] [file join $kit sg13g2_udp.v]]
foreach path [list $sdf {*}$sources] {
    if {![file readable $path]} {
        fail "$path: cannot read the file"
    }
}

set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] simulate_[pid]]
file mkdir $folder

proc finish {status} {
    global folder
    file delete -force $folder
    exit $status
}

# compile
# Icarus warns at every timing check and drops the kit's ifnone edge paths,
# which the SDF does not need. Any other message fails the run.
set status [catch {exec iverilog -gspecify -ginterconnect -s shadow_register_tb \
    -o [file join $folder run.vvp] {*}$sources 2>@1} output]
set noise [list "*: warning: Timing checks are not supported.*" \
    "*: sorry: ifnone with an edge-sensitive path is not supported."]
set unknown 0
foreach line [split $output \n] {
    if {$line eq "" || $line eq "child process exited abnormally"} {
        continue
    }
    set known 0
    foreach pattern $noise {
        if {[string match $pattern $line]} {
            set known 1
        }
    }
    if {!$known} {
        puts $line
        incr unknown
    }
}
if {$status || $unknown} {
    puts "simulate: iverilog failed or warned"
    finish 1
}

# run
set status [catch {exec vvp -n [file join $folder run.vvp] +sdf=$sdf \
    +clk_to_strobe=$clk_to_strobe +strobe_to_clk=$strobe_to_clk 2>@1} output]
set channel [open $sdf]
set sdf_lines [split [read $channel] \n]
close $channel

# OpenSTA leaves the typical value of VOLTAGE and TEMPERATURE empty, which
# Icarus reports and otherwise ignores.
set faults {}
set verdict ""
foreach line [split $output \n] {
    if {[regexp {^SDF ERROR: [^:]*:(\d+): Chosen value not defined\.$} $line -> number]
            && [regexp {^\s*\((VOLTAGE|TEMPERATURE) } [lindex $sdf_lines [expr {$number - 1}]]]} {
        continue
    } elseif {[regexp {^SDF WARNING: [^:]*:\d+: TIMINGCHECK not supported\.$} $line]} {
        continue
    } elseif {[regexp {^shadow_register_tb: (PASS|FAIL.*)$} $line -> verdict]
            || [regexp {^(mismatch at|strobe to valid_h) } $line]} {
        puts $line
    } elseif {$line eq "" || $line eq "child process exited abnormally"
            || [regexp {^\S+: \$finish called at \d+ \(1ps\)$} $line]} {
        continue
    } else {
        lappend faults $line
    }
}
foreach fault $faults {
    puts $fault
}
if {$status || [llength $faults] > 0 || $verdict ne "PASS"} {
    puts "simulate: [file tail $netlist] against [file tail $model] failed"
    finish 1
}
puts "simulate: [file tail $netlist] matches [file tail $model] with $sdf"
finish 0
