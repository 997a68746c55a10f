set here [file dirname [file normalize [info script]]]
foreach file {template devices logic flop} {
    source [file join $here .. .. layout $file.tcl]
}

# bit 0, the clock pair, bit 1 mirrored; the master's clock columns lie
# next to the pair
logic::begin
set logic::narrow 1
flop::paired_bit 0. 0 0
flop::paired_clock c.
flop::paired_bit 1. 1 1

# shared tracks
set paired flop::paired
logic::wire m2 RESET_B [set ${paired}::reset] 0.r4 1.r4
logic::wire m2 cn [set ${paired}::cn_track] 0.c5 1.c5
logic::wire m2 cp [set ${paired}::cp_track] 0.c6 1.c6

# RESET_B pin on a reset column with no NMOS contact beside it
logic::vertical 1.z9 RESET_B $flop::pin_bottom [set ${paired}::reset] $flop::pin_half
logic::wire m1 RESET_B [set ${paired}::input_stub] 1.z9 1.z9r

lassign [logic::place 0.27] left right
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

# Each pin is labelled on a horizontal stub from one item to another, which
# crosses a line of the pin grid wherever the items fall.
proc stub_pin {pin from to y half direction} {
    set x0 [expr {min([logic::x $from] - $half, [logic::x $to] - 0.08)}]
    set x1 [expr {max([logic::x $from] + $half, [logic::x $to] + 0.08)}]
    template::pin $pin metal1 $x0 [expr {$y - 0.08}] $x1 [expr {$y + 0.08}] $direction signal
}
set input [set ${paired}::input_stub]
set output [set ${paired}::pin_stub]
foreach {pin from to} {D0 0.d 0.rinr D1 1.d 1.rinr RESET_B 1.z9 1.z9r} {
    stub_pin $pin $from $to $input $flop::pin_half input
}
foreach {pin from to} {Q0 0.q 0.qinv Q_N0 0.qn 0.qninv Q1 1.q 1.qinv Q_N1 1.qn 1.qninv} {
    stub_pin $pin $from $to $output 0.08 output
}

# CLK reaches down to 0.18 above the VSS contact's Metal1, so that a router's
# Via1 lands on it clear of the cn track, and up to 0.18 below the pad of cn
# on the pair lane
set middle [set ${paired}::middle]
set x0 [expr {[logic::x c.clk] - 0.08}]
set x1 [expr {[logic::x c.cinv] + 0.08}]
set y0 [expr {$middle - 0.44}]
set y1 [expr {[set ${paired}::pair_lane] - 0.13 - 0.18}]
template::rect metal1 $x0 $y0 $x1 $y1
template::pin CLK metal1 $x0 $y0 $x1 $y1 input signal
template::finish
