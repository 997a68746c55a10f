set here [file dirname [file normalize [info script]]]
foreach file {wave spice cells combinational} {
    source [file join $here $file.tcl]
}
if {[file exists [file join $here sequential.tcl]]} {
    source [file join $here sequential.tcl]
}

proc usage {} {
    puts stderr "usage: tclsh char/char.tcl CELL CORNER NETLIST RESULT"
    exit 2
}

if {[llength $argv] != 4} {
    usage
}
lassign $argv cell corner netlist result
set folder [file join [file dirname $result] run $cell]
file delete -force $folder $result

if {[catch {
    set description [cells::get $cell]
    spice::corner $corner
    switch -- [dict get $description kind] {
        combinational {
            set data [combinational::characterise $cell $corner $netlist $folder]
        }
        flop {
            set data [sequential::characterise $cell $corner $netlist $folder]
        }
    }
    dict set data cell $cell
    dict set data corner $corner
    set channel [open $result.part w]
    puts $channel $data
    close $channel
    file rename -force $result.part $result
} message]} {
    puts stderr "char: $cell at $corner: $message"
    exit 1
}
puts "char: $cell at $corner written to $result"
