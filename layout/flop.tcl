namespace eval flop {
    # lanes of the middle region; the Metal2 tracks of RESET_B and the
    # clocks run on the first four, and a clock's poly pieces meet them there
    variable reset 1.16
    variable clock_low 1.58
    variable clock_bar 2.06
    variable clock_high 2.54
    variable top 2.69
    variable bottom_track 0.69
    variable top_track 3.09

    # Metal1 of an input pin reaches down to here, below every Metal2 of the
    # cell, and is wide enough for a router's Via1 landing across it
    variable pin_bottom 0.55
    variable pin_half 0.13

    variable output_n_width 0.74
    variable output_p_width 1.12

    # the clock pair drives both clock tracks of every bit, which couple to each other
    variable clock_n_width 0.64
    variable clock_p_width 0.84
}

proc flop::emit {items reverse} {
    if {$reverse} {
        set items [lreverse $items]
    }
    foreach item $items {
        logic::[lindex $item 0] {*}[lrange $item 1 end]
    }
}

# One bit of a master-slave flop with an active-low reset. Q and Q_N leave
# on output inverters when outputs is set; otherwise the slave's true and
# complementary nodes (s, sb) are left on Metal2 to the right of the bit.
# Items are named with the prefix, pins with the index (D0, Q0, Q_N0), and
# reverse mirrors the bit.
proc flop::bit {prefix index reverse outputs} {
    variable reset
    variable clock_low
    variable clock_bar
    variable clock_high
    variable top
    variable bottom_track
    variable top_track
    variable pin_bottom
    variable pin_half
    variable output_n_width
    variable output_p_width
    set p $prefix
    set x ${p}x
    set m ${p}m
    set mb ${p}mb
    set s ${p}s
    set sb ${p}sb
    set d D$index
    set q Q$index
    set q_bar Q_N$index

    # input gate, master and slave, in the order of the rows
    set items [list \
        [list node ${p}b0 VSS $x] \
        [list gate ${p}r1 RESET_B RESET_B] \
        [list node ${p}b1 - VDD] \
        [list gate ${p}d $d $d] \
        [list node ${p}b2 $x $x] \
        [list gate ${p}tgm cn cp] \
        [list node ${p}b3 $m $m] \
        [list gate ${p}mbf $mb $mb] \
        [list node ${p}b4 - -] \
        [list gate ${p}fbm cp cn] \
        [list node ${p}b5 - VDD] \
        [list gate ${p}r2 RESET_B RESET_B] \
        [list node ${p}b6 VSS $m] \
        [list node ${p}b6x "" VDD] \
        [list gate ${p}minv $m $m] \
        [list node ${p}b7 $mb $mb] \
        [list gate ${p}tgs cp cn] \
        [list node ${p}b8 $s $s] \
        [list gate ${p}sbf $sb $sb] \
        [list node ${p}b9 - -] \
        [list gate ${p}fbs cn cp] \
        [list node ${p}b10 VSS VDD]]
    if {$outputs} {
        lappend items \
            [list gate ${p}qinv $sb $sb $output_n_width $output_p_width] \
            [list node ${p}b11 $q $q] \
            [list node ${p}b11x $sb VDD] \
            [list gate ${p}snand $s $s] \
            [list node ${p}b12 - $sb] \
            [list gate ${p}r3 RESET_B RESET_B] \
            [list node ${p}b13 VSS VDD] \
            [list gate ${p}qninv $s $s $output_n_width $output_p_width] \
            [list node ${p}b14 $q_bar $q_bar]
    } else {
        lappend items \
            [list gate ${p}r3 RESET_B RESET_B] \
            [list node ${p}b11 - $sb] \
            [list gate ${p}snand $s $s] \
            [list node ${p}b12 $sb VDD]
    }
    emit $items $reverse

    # reset and clocks
    foreach gate {r1 r2 r3} {
        logic::pad $p$gate both $reset RESET_B via alone
    }
    logic::pad ${p}tgm n $clock_bar cn via alone
    logic::pad ${p}tgm p $clock_high cp via alone
    logic::pad ${p}fbm n $clock_low cp via alone
    logic::pad ${p}fbm p $clock_bar cn via alone
    logic::pad ${p}tgs n $clock_low cp via alone
    logic::pad ${p}tgs p $clock_bar cn via alone
    logic::pad ${p}fbs n $clock_bar cn via alone
    logic::pad ${p}fbs p $clock_high cp via alone

    # D pin, down below the Metal2 of the cell
    logic::pad ${p}d both $reset $d
    logic::vertical ${p}d $d $pin_bottom $reset $pin_half

    # x: the input gate's two PMOS drains over the top lane
    logic::vertical ${p}b0 $x $top 3.00
    logic::wire m1 $x $top ${p}b0 ${p}b2
    logic::vertical ${p}b2 $x 0.70 3.00

    # m: the master's node, to the inverter's gate under the cell and to the
    # reset PMOS over it
    logic::vertical ${p}b3 $m 0.70 3.00
    logic::via ${p}b3 $bottom_track $m
    logic::via ${p}b3 $top_track $m
    logic::via ${p}b6 $top_track $m
    logic::wire m2 $m $bottom_track ${p}b3 ${p}minv
    logic::wire m2 $m $top_track ${p}b3 ${p}b6
    logic::vertical ${p}b6 $m 3.00 3.38
    logic::pad ${p}minv both $reset $m
    logic::vertical ${p}minv $m $bottom_track $reset
    logic::via ${p}minv $bottom_track $m

    # mb: the master's output, back to its feedback gate
    logic::pad ${p}mbf both $clock_high $mb
    logic::wire m1 $mb $clock_high ${p}mbf ${p}b7
    logic::vertical ${p}b7 $mb 0.70 3.00

    # s and sb
    logic::vertical ${p}b8 $s 0.70 3.00
    if {$outputs} {
        logic::pad ${p}sbf both $clock_low $sb
        logic::vertical ${p}b11 $q 0.70 3.00
        logic::vertical ${p}b14 $q_bar 0.70 3.00

        # s on Metal2 over Q to the NAND and the Q_N inverter
        logic::via ${p}b8 $clock_low $s
        logic::pad ${p}snand both $clock_low $s via alone
        logic::pad ${p}qninv both $clock_low $s via alone
        logic::wire m2 $s $clock_low ${p}b8 ${p}qninv

        # sb to the Q inverter, then on Metal2 over Q to the NAND's drains
        logic::pad ${p}qinv both $clock_low $sb
        logic::wire m1 $sb $clock_low ${p}sbf ${p}qinv
        logic::vertical ${p}b10 $sb $clock_low $clock_high
        logic::via ${p}b10 $clock_high $sb
        logic::via ${p}b11x $clock_high $sb
        logic::wire m2 $sb $clock_high ${p}b10 ${p}b11x
        logic::vertical ${p}b11x $sb 0.70 $clock_high
        logic::wire m1 $sb $clock_high ${p}b11x ${p}b12
        logic::vertical ${p}b12 $sb $clock_high 3.00
    } else {
        # s leaves on Metal2 at clock_low and sb at clock_high, from the NAND on
        logic::via ${p}b8 $clock_low $s
        logic::pad ${p}snand both $clock_low $s via alone
        logic::pad ${p}sbf both $clock_low $sb
        logic::wire m1 $sb $clock_low ${p}sbf ${p}b11
        logic::vertical ${p}b11 $sb $bottom_track 3.00
        logic::wire m1 $sb $bottom_track ${p}b11 ${p}b12
        logic::vertical ${p}b12 $sb 0.70 $clock_high
        logic::via ${p}b12 $clock_high $sb
    }
}

# the shared clock pair: cn = !CLK, cp = CLK; its wider rows leave the CLK
# pad above the reset lane
proc flop::clock {prefix} {
    variable clock_low
    variable clock_bar
    variable clock_high
    variable pin_bottom
    variable pin_half
    variable clock_n_width
    variable clock_p_width
    set p $prefix
    emit [list \
        [list node ${p}c0 cn cn] \
        [list gate ${p}clk CLK CLK $clock_n_width $clock_p_width] \
        [list node ${p}c1 VSS VDD] \
        [list gate ${p}cinv cn cn $clock_n_width $clock_p_width] \
        [list node ${p}c2 cp cp]] 0
    logic::pad ${p}clk both $clock_low CLK
    logic::vertical ${p}clk CLK $pin_bottom $clock_low $pin_half
    logic::vertical ${p}c0 cn 0.70 3.00
    logic::via ${p}c0 $clock_bar cn
    logic::pad ${p}cinv both $clock_bar cn via alone
    logic::vertical ${p}c2 cp 0.70 3.00
    logic::via ${p}c2 $clock_low cp
    logic::via ${p}c2 $clock_high cp
}
