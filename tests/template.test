package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
set env(PDK) ihp-sg13g2
set magicrc $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# every case runs in one Magic process, which exits with its failure count
test template-limits {template and row limits, just past and exactly at each} -body {
    set env(KNOWN_MISS) [testConstraint knownMiss]
    set status [catch {
        exec magic -dnull -noconsole -rcfile $magicrc $root/tests/cases/limits.tcl </dev/null 2>@1
    } output]
    set failures [lmap {line name} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {set name}]
    set failed none
    set summary ""
    regexp {limits.tcl:\tTotal\t.*\tFailed\t(\d+).*} $output summary failed
    if {[llength $failures]} {
        # the failure reports alone, without Magic's own lines between them
        set inside 0
        foreach line [split $output \n] {
            if {[regexp {^==== \S+ .* FAILED$} $line]} {
                set inside 1
            }
            if {$inside} {
                puts [outputChannel] $line
            }
            if {[regexp {^==== \S+ FAILED$} $line]} {
                set inside 0
            }
        }
    } elseif {$status} {
        puts [outputChannel] $output
    } else {
        # passed on, so that all.tcl counts the Magic cases and their skips too
        puts [outputChannel] [string trimright $summary]
    }
    list $status $failed $failures
} -result {0 0 {}}

cleanupTests
