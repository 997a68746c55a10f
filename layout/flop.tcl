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

# Lanes of the paired bit. Every clocked column is whole, one clock on both
# rows, so cn runs on Metal2 over the NMOS row and cp over the PMOS row, away
# from each other and from the busy middle tracks.
namespace eval flop::paired {
    variable cn_track 0.69
    variable cp_track 3.09

    # the middle tracks keep 0.42 from each other and as far from the clocks
    # as they can; reset and high sit higher for the input pins' vias
    variable low 1.22
    variable middle 1.64
    variable reset 2.14
    variable high 2.56

    # A router reaches an input pin with Via1 and Via2 stacked on the 1.68
    # Metal3 track, the lowest whose Metal3 keeps 0.21 from the block's VDDH
    # track (1.16 to 1.36). The Via2's Metal2 reaches 1.825, 0.21 below the
    # reset track's via landings, and the D pins' Metal1 reaches up to it.
    variable pin_top 1.83

    # reach of a vertical to the contacts of the narrowest devices
    variable bottom 0.70
    variable top 3.10

    # cn into the pair's second inverter, below the PMOS contact beside it
    variable pair_lane 2.04

    # pin stubs
    variable pin_stub 2.20
    variable input_stub 0.70

    # Q leaves one inverter after the slave, so its inverter and the one that
    # drives the slave are as wide as the middle lane and the lv NWell allow
    variable q_n_width 0.88
    variable q_p_width 1.24
    variable output_n_width 0.74
    variable output_p_width 1.12
    variable drive_n_width 0.88
    variable drive_p_width 1.24

    # clock pair, CLK to cn and cn to cp
    variable clock_widths {0.64 0.96 0.52 0.78}
}

# One bit whose slave node sn holds the complement of Q. Every clocked
# column pairs a transmission gate device of one latch with a feedback
# device of the other, both on the same clock: the master's gate with the
# slave's feedback around sn, and the slave's gate with the master's
# feedback around m. Items are named with the prefix, pins with the index,
# and reverse mirrors the bit, whose clock columns face the clock pair.
proc flop::paired_bit {prefix index reverse} {
    namespace upvar paired cn_track cn_track cp_track cp_track low low \
        middle middle reset reset high high bottom bottom top top pin_top pin_top \
        pin_stub pin_stub input_stub input_stub output_n_width output_n output_p_width output_p \
        q_n_width q_n q_p_width q_p drive_n_width drive_n drive_p_width drive_p
    set p $prefix
    set d D$index
    set q Q$index
    set q_bar Q_N$index
    foreach net {x m mb mo sn s} {
        set $net $p$net
    }

    # outputs and the slave's inverter, the slave, the master's output
    # stage, the master with its inverter, and the input gate
    emit [list \
        [list node ${p}qn $q_bar $q_bar] \
        [list gate ${p}qninv $s $s $output_n $output_p] \
        [list node ${p}o1 VSS VDD] \
        [list gate ${p}sinv $sn $sn 0.30 0.42] \
        [list node ${p}so $s $s] \
        [list node ${p}q $q $q] \
        [list gate ${p}qinv $sn $sn $q_n $q_p] \
        [list node ${p}o3 VSS VDD] \
        [list gate ${p}r4 RESET_B RESET_B 0.30 0.42] \
        [list node ${p}r4r - $sn] \
        [list gate ${p}f3 $s - 0.30] \
        [list node ${p}c5l - $mo] \
        [list gate ${p}c5 cn cn 0.30 0.52] \
        [list node ${p}sn $sn $sn] \
        [list gate ${p}c6 cp cp 0.64 0.30] \
        [list node ${p}c6r $mo -] \
        [list gate ${p}x7 $mb $s $drive_n 0.30] \
        [list node ${p}x7r VSS VDD] \
        [list gate ${p}y8 $mb $mb 0.30 $drive_p] \
        [list node ${p}y8r - $mo] \
        [list node ${p}z9l "" VDD] \
        [list gate ${p}z9 RESET_B RESET_B 0.30 0.42] \
        [list node ${p}z9r - $x] \
        [list gate ${p}c10 cp cp 0.30 0.30] \
        [list node ${p}m $m $m] \
        [list gate ${p}c11 cn cn 0.30 0.30] \
        [list node ${p}c11r $x -] \
        [list gate ${p}e12 - $mb "" 0.30] \
        [list node ${p}e12r VSS VDD] \
        [list gate ${p}minv $m $m 0.42 0.64] \
        [list node ${p}mb $mb $mb] \
        [list node ${p}rinl VSS $m] \
        [list gate ${p}rin RESET_B RESET_B] \
        [list node ${p}rinr - VDD] \
        [list gate ${p}d $d $d] \
        [list node ${p}x $x $x]] $reverse

    # m's via sits just above this node's VSS contact, so its stripe keeps
    # the overhang at the sides
    dict set logic::items(${p}rinl) narrow 0

    # outputs, with pin stubs over their inverters
    logic::vertical ${p}q $q $bottom $top
    logic::vertical ${p}qn $q_bar $bottom $top
    logic::wire m1 $q $pin_stub ${p}q ${p}qinv
    logic::wire m1 $q_bar $pin_stub ${p}qn ${p}qninv

    # sn; the s inverter's pad sits under the s wire, so it takes the low track
    logic::pad ${p}qinv both $middle $sn via alone tall
    logic::pad ${p}sinv both $low $sn via alone tall
    logic::vertical ${p}r4r $sn $low $top
    logic::vertical ${p}r4r $sn $low $middle 0.105
    logic::via ${p}r4r $low $sn
    logic::via ${p}r4r $middle $sn
    logic::vertical ${p}sn $sn $bottom $top
    logic::via ${p}sn $middle $sn
    logic::wire m2 $sn $low ${p}sinv ${p}r4r
    logic::wire m2 $sn $middle ${p}qinv ${p}sn

    # s to the Q_N inverter and to the feedback
    logic::vertical ${p}so $s $bottom $top
    logic::via ${p}so $middle $s
    logic::pad ${p}qninv both $middle $s via alone tall
    logic::wire m2 $s $middle ${p}so ${p}qninv
    logic::via ${p}so $high $s
    logic::pad ${p}f3 both $high $s via alone tall
    logic::pad ${p}x7 p $high $s via alone tall
    logic::wire m2 $s $high ${p}so ${p}x7

    # mo
    logic::vertical ${p}c5l $mo $low $top
    logic::via ${p}c5l $low $mo
    logic::vertical ${p}c6r $mo $bottom $low
    logic::via ${p}c6r $low $mo
    logic::vertical ${p}y8r $mo $low $top
    logic::via ${p}y8r $low $mo
    logic::wire m2 $mo $low ${p}c5l ${p}y8r

    # mb
    logic::pad ${p}x7 n $middle $mb via alone tall
    logic::pad ${p}y8 both $middle $mb via alone tall
    logic::pad ${p}e12 both $middle $mb via alone tall
    logic::vertical ${p}mb $mb $bottom $top
    logic::via ${p}mb $middle $mb
    logic::wire m2 $mb $middle ${p}x7 ${p}mb

    # m
    logic::vertical ${p}m $m $bottom $top
    logic::via ${p}m $low $m
    logic::vertical ${p}rinl $m $low $top
    logic::via ${p}rinl $low $m
    logic::pad ${p}minv both $low $m via alone tall
    logic::wire m2 $m $low ${p}m ${p}rinl

    # x
    logic::vertical ${p}z9r $x $high $top
    logic::via ${p}z9r $high $x
    logic::vertical ${p}c11r $x $bottom $high
    logic::via ${p}c11r $high $x
    logic::vertical ${p}x $x $bottom $top
    logic::via ${p}x $high $x
    logic::wire m2 $x $high ${p}z9r ${p}x

    # reset
    foreach gate {r4 z9 rin} {
        logic::pad $p$gate both $reset RESET_B via alone tall
    }

    # clocks, out to their tracks over the rows
    foreach gate {c5 c11} {
        logic::pad $p$gate both $low cn
        logic::vertical $p$gate cn $cn_track $low
        logic::via $p$gate $cn_track cn
    }
    foreach gate {c6 c10} {
        logic::pad $p$gate both $high cp
        logic::vertical $p$gate cp $high $cp_track
        logic::via $p$gate $cp_track cp
    }

    # D pin, with a stub over the uncontacted node beside it
    logic::pad ${p}d both $low $d
    logic::vertical ${p}d $d $flop::pin_bottom $pin_top $flop::pin_half
    logic::wire m1 $d $input_stub ${p}d ${p}rinr
}

# the shared clock pair of paired bits: cn = !CLK, cp = CLK
proc flop::paired_clock {prefix} {
    namespace upvar paired cn_track cn_track cp_track cp_track middle middle \
        pair_lane pair_lane bottom bottom top top clock_widths widths
    lassign $widths clk_n clk_p cinv_n cinv_p
    set p $prefix
    emit [list \
        [list node ${p}c0 cn cn] \
        [list gate ${p}clk CLK CLK $clk_n $clk_p] \
        [list node ${p}c1 VSS VDD] \
        [list gate ${p}cinv cn cn $cinv_n $cinv_p] \
        [list node ${p}c2 cp cp]] 0
    logic::pad ${p}clk both $middle CLK
    logic::wire m1 CLK $middle ${p}clk ${p}cinv
    logic::vertical ${p}c0 cn $bottom $top
    logic::via ${p}c0 $cn_track cn
    logic::pad ${p}cinv both $pair_lane cn
    logic::wire m1 cn $pair_lane ${p}c0 ${p}cinv
    logic::vertical ${p}c2 cp $bottom $top
    logic::via ${p}c2 $cp_track cp
}
