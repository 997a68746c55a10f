set here [file dirname [file normalize [info script]]]
source [file join $here .. .. layout template.tcl]

template::start bad_sites x {A VDD VSS}
template::digisub
template::finish
