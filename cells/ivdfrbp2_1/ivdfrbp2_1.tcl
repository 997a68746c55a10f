set here [file dirname [file normalize [info script]]]
foreach file {template devices logic flop} {
    source [file join $here .. .. layout $file.tcl]
}

# bit 0 mirrored, the clock pair, bit 1
logic::begin
flop::bit 0. 0 1 1
logic::node rst "" ""
flop::clock c.
flop::bit 1. 1 0 1

logic::vertical rst RESET_B $flop::pin_bottom $flop::reset $flop::pin_half
logic::via rst $flop::reset RESET_B
logic::wire m2 RESET_B $flop::reset 0.r3 1.r3
logic::wire m2 cp $flop::clock_low 0.tgs 1.tgs
logic::wire m2 cn $flop::clock_bar 0.fbs 1.fbs
logic::wire m2 cp $flop::clock_high 0.fbs 1.fbs

set half $flop::pin_half
set pins [dict create 0.d $half 1.d $half c.clk $half rst $half 0.b11 0.08 0.b14 0.08 1.b11 0.08 1.b14 0.08]
lassign [logic::place 0.27 $pins] left right
set sites [expr {int(ceil(($right + 0.12) / $template::site - 1e-9))}]

template::start ivdfrbp2_1 $sites {D0 D1 CLK RESET_B Q0 Q1 Q_N0 Q_N1 VDD VSS}
template::digisub
template::rails
template::substrate_tie
template::top_well
template::well_tie
template::lv_well 0 $template::width
template::lv_psd 0 $template::width
logic::draw

foreach {item pin top} [list 0.d D0 $flop::reset 1.d D1 $flop::reset c.clk CLK $flop::clock_low rst RESET_B $flop::reset] {
    set x [logic::x $item]
    template::pin $pin metal1 [expr {$x - $flop::pin_half}] $flop::pin_bottom [expr {$x + $flop::pin_half}] $top input signal
}
foreach {item pin} {0.b11 Q0 0.b14 Q_N0 1.b11 Q1 1.b14 Q_N1} {
    set x [logic::x $item]
    template::pin $pin metal1 [expr {$x - 0.08}] 0.70 [expr {$x + 0.08}] 3.00 output signal
}
template::finish
