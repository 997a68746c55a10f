set here [file dirname [file normalize [info script]]]
source [file join $here .. .. layout template.tcl]
source [file join $here .. .. layout devices.tcl]

# sizes
set lv_nmos_width 0.64
set lv_pmos_width 1.00
set latch_width 0.30
set latch_length 2.00
set output_pmos_width 0.54
set output_pmos_length 0.40
set hv_length 0.45
set sites 30

# columns and rows
set lv_left 0.26
set lv_nmos_bottom 0.50
set lv_pmos_bottom 2.30
set lv_well_right 1.44
set latch_left 3.55
set island_active_bottom 0.74
set band_contacts {2.15 2.97}
set low_row 0.52
set high_row 1.50
set track {3.17 3.33}
set strap {1.83 2.01}
set vss_y 2.58
set vddh_via_y 0.975

template::start ivls_lh_1 $sites {A X VDD VDDH VSS}
template::digisub
template::rails
template::substrate_tie
template::top_well
template::well_tie
template::lv_well 0 $lv_well_right
lassign $template::hv_nmos_band band_bottom band_top
lassign $template::hv_pmos_active island_bottom island_top
lassign $band_contacts contact_bottom contact_top

# lv inverter, A to A_N
set lv_nmos [devices::row lvn $lv_left $lv_nmos_bottom $lv_nmos_width {{sd VSS} {gate 0.13} {sd A_N}}]
set lv_pmos [devices::row lvp $lv_left $lv_pmos_bottom $lv_pmos_width {{sd VDD} {gate 0.13} {sd A_N}}]
template::lv_psd 0 [expr {$lv_left + 1.00}]
set lv_source [devices::column $lv_nmos 0]
set lv_gate [devices::column $lv_nmos 1]
set lv_drain [devices::column $lv_nmos 2]
template::rect poly [expr {$lv_gate - 0.065}] $lv_nmos_bottom [expr {$lv_gate + 0.065}] $lv_pmos_bottom
devices::stripe $lv_source 0 [expr {$lv_nmos_bottom + $lv_nmos_width - 0.07}]
devices::stripe $lv_source [expr {$lv_pmos_bottom + 0.07}] 3.78
devices::stripe $lv_drain [expr {$lv_nmos_bottom + 0.07}] [lindex $track 1]

# A: pin on the lv gate, poly on under the band to the MN1 gates
set a_y 1.45
devices::poly_contact 0.48 $a_y y
template::rect poly 0.40 [expr {$a_y - 0.15}] $lv_gate [expr {$a_y + 0.15}]
template::rect metal1 0.35 [expr {$a_y - 0.20}] 0.61 [expr {$a_y + 0.20}]
template::pin A metal1 0.35 [expr {$a_y - 0.20}] 0.61 [expr {$a_y + 0.20}] input signal

# rows, the band's n1 drain over the latch's
set entries [list {sd VSS} [list gate $hv_length] {sd n1} [list gate $hv_length] {sd VSS} \
    [list gate $hv_length] {sd n2} [list gate $hv_length] {sd VSS}]
set latch_entries [list {sd n1} [list gate $latch_length] {sd VDDH} [list gate $latch_length] {sd n2}]
set output_entries [list {sd VDDH} [list gate $output_pmos_length] {sd X} [list gate $output_pmos_length] {sd VDDH}]
lassign [devices::place hvp $latch_left $latch_entries] latch latch_right
set band_left [expr {[devices::column $latch 0] - [devices::column [lindex [devices::place hvn 0 $entries] 0] 2]}]
set output_left [expr {$latch_right + 0.53}]
lassign [devices::place hvp $output_left $output_entries] output output_right
set tie_left [expr {$output_right + 0.40}]
set tie_right [expr {$tie_left + 0.30}]

# pull-down band: MN1 on A, MN2 on A_N, two fingers each
set band [devices::row hvn $band_left $band_bottom [expr {$band_top - $band_bottom}] $entries $band_contacts]

# latch, output PMOS and island tie
template::island [expr {$latch_left - 0.31}] [expr {$tie_right + 0.24}]
devices::row hvp $latch_left $island_active_bottom $latch_width $latch_entries
devices::row hvp $output_left $island_active_bottom $output_pmos_width $output_entries
template::island_psd [expr {$latch_left - 0.18}] [expr {[devices::column $output 3] + $output_pmos_length / 2 + 0.40}]
template::hv_active pmos $tie_left $island_active_bottom $tie_right $island_top
template::rect hvnsd $tie_left $island_active_bottom $tie_right $island_top
template::rect hvnsc [expr {$tie_left + 0.07}] [expr {$island_active_bottom + 0.07}] [expr {$tie_right - 0.07}] [expr {$island_top - 0.07}]
template::rect metal1 [expr {$tie_left + 0.02}] [expr {$island_active_bottom + 0.07}] [expr {$tie_right - 0.02}] [expr {$island_top - 0.07}]
set island_contact_bottom [expr {$island_active_bottom + 0.07}]

# output NMOS in the band, its drain over the output PMOS drain
set x_out [devices::column $output 2]
set output_nmos_entries [list {sd X} [list gate $hv_length] {sd VSS}]
set output_nmos_left [expr {$x_out - [devices::column [lindex [devices::place hvn 0 $output_nmos_entries] 0] 0]}]
set output_nmos [devices::row hvn $output_nmos_left $band_bottom [expr {$band_top - $band_bottom}] \
    $output_nmos_entries $band_contacts]
set gate_left [expr {[devices::column $output 3] - $output_pmos_length / 2}]
template::rect poly $gate_left $island_top [expr {$gate_left + $output_pmos_length}] $band_bottom

# A on to the MN1 gates
lassign $strap strap_bottom strap_top
template::rect poly [expr {$lv_gate - 0.065}] $strap_bottom [expr {[devices::column $band 3] + $hv_length / 2}] $strap_top

# A_N over the band to the MN2 gates
lassign $track track_bottom track_top
template::rect poly [expr {[devices::column $band 5] - $hv_length / 2}] [expr {$band_top + 0.07}] \
    [expr {[devices::column $band 7] + $hv_length / 2}] [expr {$band_top + 0.37}]
devices::poly_contact [devices::column $band 6] [expr {$band_top + 0.22}] x
template::rect metal1 [expr {$lv_drain - 0.13}] $track_bottom [expr {[devices::column $band 6] + 0.13}] $track_top

# n1: MN1 drain, MP1 drain, MP2 and output gates
set n1 [devices::column $band 2]
devices::stripe $n1 [expr {$low_row - 0.08}] $contact_top
devices::poly_contact [devices::column $latch 3] $low_row x
devices::poly_contact [devices::column $output 1] $low_row x
devices::poly_contact [devices::column $output 3] $low_row x
template::rect metal1 [expr {$n1 - 0.13}] [expr {$low_row - 0.08}] [expr {[devices::column $output 3] + 0.13}] [expr {$low_row + 0.08}]

# n2: MN2 drain down on to the MP1 gate, along to the MP2 drain
set n2 [devices::column $band 6]
set latch_n2 [devices::column $latch 4]
devices::stripe $n2 [expr {$high_row - 0.08}] $contact_top
devices::poly_contact $n2 $high_row y
template::rect poly [expr {$n2 - 0.15}] [expr {$island_active_bottom + $latch_width}] [expr {$n2 + 0.15}] $high_row
template::rect metal1 [expr {$n2 - 0.13}] [expr {$high_row - 0.08}] [expr {$latch_n2 + 0.13}] [expr {$high_row + 0.08}]
devices::stripe $latch_n2 $island_contact_bottom [expr {$high_row + 0.08}]

# X
devices::stripe $x_out $island_contact_bottom $contact_top
template::pin X metal1 [expr {$x_out - 0.13}] $contact_bottom [expr {$x_out + 0.13}] $contact_top output signal

# VSS: band sources on Metal2, down to the rail left of the island
set sources {}
dict for {index x} $band {
    if {[lindex $entries $index] eq {sd VSS}} {
        lappend sources $x
    }
}
lappend sources [devices::column $output_nmos 2]
foreach x $sources {
    devices::via1 $x $vss_y
}
template::rect metal2 [expr {[lindex $sources 0] - 0.145}] [expr {$vss_y - 0.15}] [expr {[lindex $sources end] + 0.145}] [expr {$vss_y + 0.15}]
devices::stripe [lindex $sources 0] 0 $contact_bottom

# VDDH: each source and the island tie up to the Metal3 pin
lassign $template::vddh_pin pin_bottom pin_top
set pin_middle [expr {($pin_bottom + $pin_top) / 2}]
foreach x [list [devices::column $latch 2] [devices::column $output 0] [devices::column $output 4] [expr {($tie_left + $tie_right) / 2}]] {
    template::rect metal1 [expr {$x - 0.15}] $island_contact_bottom [expr {$x + 0.15}] [expr {$vddh_via_y + 0.165}]
    devices::via1 $x $vddh_via_y
    devices::via2 $x $pin_middle
    template::rect metal2 [expr {$x - 0.145}] [expr {$vddh_via_y - 0.145}] [expr {$x + 0.145}] $pin_top
}
template::vddh_pin

template::finish
