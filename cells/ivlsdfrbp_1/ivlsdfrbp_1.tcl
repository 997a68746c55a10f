set here [file dirname [file normalize [info script]]]
foreach file {template devices logic flop upshift} {
    source [file join $here .. .. layout $file.tcl]
}

set sizes {
    pull_down {w 3.00 l 0.45 ng 3}
    latch {w 0.30 l 1.50}
    output_pmos {w 0.54 l 0.40 ng 1}
    output_nmos {w 2.00 l 0.45 ng 2}
}

# lv flop: the clock pair, then a bit without output inverters
logic::begin
flop::clock c.
logic::node rst "" ""
flop::bit f. "" 0 0
logic::vertical rst RESET_B $flop::pin_bottom $flop::reset $flop::pin_half
logic::via rst $flop::reset RESET_B
logic::wire m2 RESET_B $flop::reset rst f.r3
logic::wire m2 cp $flop::clock_low c.c2 f.tgs
logic::wire m2 cn $flop::clock_bar c.c0 f.fbs
logic::wire m2 cp $flop::clock_high c.c2 f.fbs
logic::wire m2 f.s $flop::clock_low f.b8 f.snand
set half $flop::pin_half
lassign [logic::place 0.27 [dict create c.clk $half rst $half f.d $half]] left right

# the lv NWell ends 0.31 past the last thin-oxide diffusion, and the hv stage starts there
set x0 [expr {$right + 0.31}]
set plan [upshift::place $x0 $sizes]

template::start ivlsdfrbp_1 [expr {round([dict get $plan width] / $template::site)}] {D CLK RESET_B Q VDD VDDH VSS}
template::digisub
template::rails
template::substrate_tie
template::top_well
template::well_tie
template::lv_well 0 $x0
template::lv_psd 0 [expr {$right + 0.07}]
logic::draw

# s and sb step up on Metal2 to the stage's inputs, left of the lv NWell's edge
set step [expr {$x0 - 0.30}]
set s_y [dict get $plan s]
set sb_y [dict get $plan sb]
template::rect metal2 [logic::x f.snand] [expr {$flop::clock_low - 0.10}] [expr {$step + 0.10}] [expr {$flop::clock_low + 0.10}]
template::rect metal2 [expr {$step - 0.10}] [expr {$flop::clock_low - 0.10}] [expr {$step + 0.10}] [expr {$s_y + 0.10}]
template::rect metal2 [expr {$step - 0.10}] [expr {$s_y - 0.10}] $x0 [expr {$s_y + 0.10}]
template::rect metal2 [logic::x f.b12] [expr {$flop::clock_high - 0.10}] [expr {$step + 0.10}] [expr {$flop::clock_high + 0.10}]
template::rect metal2 [expr {$step - 0.10}] [expr {$flop::clock_high - 0.10}] [expr {$step + 0.10}] [expr {$sb_y + 0.10}]
template::rect metal2 [expr {$step - 0.10}] [expr {$sb_y - 0.10}] $x0 [expr {$sb_y + 0.10}]

upshift::stage $x0 $sizes

foreach {item pin top} [list f.d D $flop::reset c.clk CLK $flop::clock_low rst RESET_B $flop::reset] {
    set x [logic::x $item]
    template::pin $pin metal1 [expr {$x - $flop::pin_half}] $flop::pin_bottom [expr {$x + $flop::pin_half}] $top input signal
}
template::finish
