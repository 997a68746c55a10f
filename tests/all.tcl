package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
configure -testdir $here {*}$argv
set failed [runAllTests]

# misses kept on purpose, skipped unless run with -constraints knownMiss
set list [open [file join $here misses.txt]]
foreach line [split [read $list] \n] {
    if {[regexp {^\s*(\S+)\s*(.*?)\s*$} $line -> name reason]} {
        puts "listed miss: $name ($reason)"
    }
}
close $list

exit $failed
