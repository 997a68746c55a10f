package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. layout template.tcl]
source [file join $here .. .. layout devices.tcl]
if {[info exists env(KNOWN_MISS)] && $env(KNOWN_MISS)} {
    testConstraint knownMiss 1
}

# a 20 site cell is 9.60 wide
proc cell {{sites 20}} {
    template::start limits $sites {A X VDD VDDH VSS}
}

# sites
test sites-0 {no sites} -body {
    cell 0
} -returnCodes error -match glob -result {template: limits: width must be a whole number of sites, not '0'}

test sites-2.5 {half a site} -body {
    cell 2.5
} -returnCodes error -match glob -result {template: limits: width must be a whole number of sites, not '2.5'}

test sites-x {sites not a number} -body {
    cell x
} -returnCodes error -match glob -result {template: limits: width must be a whole number of sites, not 'x'}

test sites-1 {one site} -body {
    cell 1
    set template::width
} -result 0.48

# lv well inside the cell
test well-left-outside {lv well past the left edge} -body {
    cell
    template::lv_well -0.01 1.00
} -returnCodes error -match glob -result {template: limits: lv NWell -0.01 to 1.00 lies outside the cell}

test well-left-edge {lv well at the left edge} -body {
    cell
    template::lv_well 0 1.00
    llength $template::lv_wells
} -result 1

test well-right-outside {lv well past the right edge} -body {
    cell
    template::lv_well 8.00 9.61
} -returnCodes error -match glob -result {template: limits: lv NWell 8.00 to 9.61 lies outside the cell}

test well-right-edge {lv well at the right edge} -body {
    cell
    template::lv_well 8.00 9.60
    llength $template::lv_wells
} -result 1

# island from the side edges
test island-left-2.09 {island 2.09 from the left edge} -body {
    cell
    template::island 2.09 3.00
} -returnCodes error -match glob -result {template: limits: hv island 2.09 to 3.00 must lie 2.10 from each side edge*}

test island-left-2.10 {island 2.10 from the left edge} -body {
    cell
    template::island 2.10 3.00
    set template::islands
} -result {{2.10 3.00}}

test island-right-2.09 {island 2.09 from the right edge} -body {
    cell
    template::island 6.00 7.51
} -returnCodes error -match glob -result {template: limits: hv island 6.00 to 7.51 must lie 2.10 from each side edge*}

test island-right-2.10 {island 2.10 from the right edge} -body {
    cell
    template::island 6.00 7.50
    set template::islands
} -result {{6.00 7.50}}

# island top under the top well strip
test island-top-1.79 {island top 1.79 below the top strip} -setup {
    set saved $template::island
    set template::island {0.39 1.60}
} -body {
    cell
    template::island 2.10 3.00
} -cleanup {
    set template::island $saved
} -returnCodes error -match glob -result {template: limits: hv island top 1.60 is closer than 1.80 to the top NWell strip}

test island-top-1.80 {kit island top 1.80 below the top strip} -body {
    cell
    template::island 2.10 3.00
    lindex $template::island 1
} -result 1.59

# island and lv well, well drawn first
test well-first-left-1.79 {island 1.79 right of a well} -body {
    cell
    template::lv_well 0.50 1.00
    template::island 2.79 3.50
} -returnCodes error -match glob -result {template: limits: hv island 2.79 to 3.50 is closer than 1.80 to the lv NWell 0.5* to 1.0*}

test well-first-left-1.80 {island 1.80 right of a well} -body {
    cell
    template::lv_well 0.50 1.00
    template::island 2.80 3.50
    set template::islands
} -result {{2.80 3.50}}

test well-first-right-1.79 {island 1.79 left of a well} -body {
    cell
    template::lv_well 7.00 9.00
    template::island 3.00 5.21
} -returnCodes error -match glob -result {template: limits: hv island 3.00 to 5.21 is closer than 1.80 to the lv NWell 7.0* to 9.0*}

test well-first-right-1.80 {island 1.80 left of a well} -body {
    cell
    template::lv_well 7.00 9.00
    template::island 3.00 5.20
    set template::islands
} -result {{3.00 5.20}}

# island and lv well, island drawn first
test island-first-right-1.79 {well 1.79 right of an island} -body {
    cell
    template::island 2.80 3.50
    template::lv_well 5.29 6.00
} -returnCodes error -match glob -result {template: limits: lv NWell 5.29 to 6.0* is closer than 1.80 to the hv island 2.80 to 3.50}

test island-first-right-1.80 {well 1.80 right of an island} -body {
    cell
    template::island 2.80 3.50
    template::lv_well 5.30 6.00
    llength $template::lv_wells
} -result 1

test island-first-left-1.79 {well 1.79 left of an island} -body {
    cell
    template::island 3.00 4.00
    template::lv_well 0.50 1.21
} -returnCodes error -match glob -result {template: limits: lv NWell 0.5* to 1.21 is closer than 1.80 to the hv island 3.00 to 4.00}

test island-first-left-1.80 {well 1.80 left of an island} -body {
    cell
    template::island 3.00 4.00
    template::lv_well 0.50 1.20
    llength $template::lv_wells
} -result 1

# hv nmos active
test nmos-left-0.69 {nmos 0.69 from the left edge} -body {
    cell
    template::hv_active nmos 0.69 2.08 1.50 3.08
} -returnCodes error -match glob -result {template: limits: hv NMOS active 0.69 to 1.50 is closer than 0.70 to a side edge}

test nmos-left-0.70 {nmos 0.70 from the left edge} -body {
    cell
    template::hv_active nmos 0.70 2.08 1.50 3.08
} -result {nmos 0.70 2.08 1.50 3.08}

test nmos-right-0.69 {nmos 0.69 from the right edge} -body {
    cell
    template::hv_active nmos 8.00 2.08 8.91 3.08
} -returnCodes error -match glob -result {template: limits: hv NMOS active 8.00 to 8.91 is closer than 0.70 to a side edge}

test nmos-right-0.70 {nmos 0.70 from the right edge} -body {
    cell
    template::hv_active nmos 8.00 2.08 8.90 3.08
} -result {nmos 8.00 2.08 8.90 3.08}

test nmos-top-3.09 {nmos top at 3.09} -body {
    cell
    template::hv_active nmos 1.00 2.08 2.00 3.09
} -returnCodes error -match glob -result {template: limits: hv nmos active 2.08 to 3.09 leaves 2.08 to 3.08}

test nmos-top-3.08 {nmos top at 3.08} -body {
    cell
    template::hv_active nmos 1.00 2.08 2.00 3.08
} -result {nmos 1.00 2.08 2.00 3.08}

test nmos-bottom-2.07 {nmos bottom at 2.07} -body {
    cell
    template::hv_active nmos 1.00 2.07 2.00 3.08
} -returnCodes error -match glob -result {template: limits: hv nmos active 2.07 to 3.08 leaves 2.08 to 3.08}

# the side and band limits hide the oxide check, so a wider grow reaches it
test oxide-side-0.42 {oxide 0.42 from the side} -setup {
    set saved $template::thick_oxide_grow
    set template::thick_oxide_grow 0.28
} -body {
    cell
    template::hv_active nmos 0.70 2.08 1.50 3.07
} -cleanup {
    set template::thick_oxide_grow $saved
} -returnCodes error -match glob -result {template: limits: ThickGateOx around 0.70 2.08 1.50 3.07 would leave 0.43 to 3.35*}

test oxide-side-0.43 {oxide 0.43 from the side} -setup {
    set saved $template::thick_oxide_grow
    set template::thick_oxide_grow 0.28
} -body {
    cell
    llength [template::hv_active nmos 0.71 2.08 1.50 3.07]
} -cleanup {
    set template::thick_oxide_grow $saved
} -result 5

# a narrow active gets 0.86 of oxide about its centre
test oxide-narrow-3.36 {narrow nmos oxide up to 3.36} -body {
    cell
    template::hv_active nmos 1.00 2.85 2.00 3.01
} -returnCodes error -match glob -result {template: limits: ThickGateOx around 1.00 2.85 2.00 3.01 would leave 0.43 to 3.35*}

test oxide-narrow-3.35 {narrow nmos oxide up to 3.35} -body {
    cell
    llength [template::hv_active nmos 1.00 2.84 2.00 3.00]
} -result 5

# hv nmos beside an lv well
test nmos-well-right-0.30 {nmos 0.30 right of a well} -body {
    cell
    template::lv_well 0 2.00
    template::hv_nmos_clear 2.30 3.50
} -returnCodes error -match glob -result {template: limits: hv NMOS active 2.30 to 3.50 is closer than 0.31 to the lv NWell -0.24 to 2.0*}

test nmos-well-right-0.31 {nmos 0.31 right of a well} -body {
    cell
    template::lv_well 0 2.00
    template::hv_nmos_clear 2.31 3.50
} -result {}

test nmos-well-left-0.30 {nmos 0.30 left of a well} -body {
    cell
    template::lv_well 7.00 9.60
    template::hv_nmos_clear 5.00 6.70
} -returnCodes error -match glob -result {template: limits: hv NMOS active 5.00 to 6.70 is closer than 0.31 to the lv NWell 7.0* to 9.8*}

test nmos-well-left-0.31 {nmos 0.31 left of a well} -body {
    cell
    template::lv_well 7.00 9.60
    template::hv_nmos_clear 5.00 6.69
} -result {}

# hv pmos active
test pmos-no-island {pmos with no island} -body {
    cell
    template::hv_active pmos 3.00 0.70 4.00 1.28
} -returnCodes error -match glob -result {template: limits: hv PMOS active 3.00 to 4.00 is not inside an hv island}

test pmos-beside-island {pmos right of the island} -body {
    cell
    template::island 2.10 4.00
    template::hv_active pmos 4.10 0.70 4.50 1.28
} -returnCodes error -match glob -result {template: limits: hv PMOS active 4.10 to 4.50 is not inside an hv island}

test pmos-over-island-edge {pmos 0.01 over the island edge} -body {
    cell
    template::island 2.10 4.00
    template::hv_active pmos 3.50 0.70 4.01 1.28
} -returnCodes error -match glob -result {template: limits: hv PMOS active 3.50 to 4.01 is not inside an hv island}

test pmos-in-island {pmos filling the island and band} -body {
    cell
    template::island 2.10 4.00
    template::hv_active pmos 2.10 0.70 4.00 1.28
} -result {pmos 2.10 0.70 4.00 1.28}

test pmos-bottom-0.69 {pmos bottom at 0.69} -body {
    cell
    template::island 2.10 4.00
    template::hv_active pmos 3.00 0.69 3.50 1.28
} -returnCodes error -match glob -result {template: limits: hv pmos active 0.69 to 1.28 leaves 0.70 to 1.28}

test pmos-top-1.29 {pmos top at 1.29} -body {
    cell
    template::island 2.10 4.00
    template::hv_active pmos 3.00 0.70 3.50 1.29
} -returnCodes error -match glob -result {template: limits: hv pmos active 0.70 to 1.29 leaves 0.70 to 1.28}

# gate lengths
test lvn-gate-0.12 {lv nmos gate below 0.13} -body {
    cell
    devices::row lvn 0.26 0.50 0.64 {{sd VSS} {gate 0.12} {sd A_N}}
} -returnCodes error -match glob -result {template: limits: a lvn gate of 0.12 is shorter than 0.13}

test lvn-gate-0.13 {lv nmos gate at 0.13} -body {
    cell
    dict size [devices::row lvn 0.26 0.50 0.64 {{sd VSS} {gate 0.13} {sd A_N}}]
} -result 3

test lvp-gate-0.12 {lv pmos gate below 0.13} -body {
    cell
    devices::row lvp 0.26 2.30 1.00 {{sd VDD} {gate 0.12} {sd A_N}}
} -returnCodes error -match glob -result {template: limits: a lvp gate of 0.12 is shorter than 0.13}

test lvp-gate-0.13 {lv pmos gate at 0.13} -body {
    cell
    dict size [devices::row lvp 0.26 2.30 1.00 {{sd VDD} {gate 0.13} {sd A_N}}]
} -result 3

test hvn-gate-0.44 {hv nmos gate below 0.45} -body {
    cell
    devices::row hvn 1.00 2.08 1.00 {{sd VSS} {gate 0.44} {sd X}}
} -returnCodes error -match glob -result {template: limits: a hvn gate of 0.44 is shorter than 0.45}

test hvn-gate-0.45 {hv nmos gate at 0.45} -body {
    cell
    dict size [devices::row hvn 1.00 2.08 1.00 {{sd VSS} {gate 0.45} {sd X}}]
} -result 3

test hvp-gate-0.39 {hv pmos gate below 0.40} -body {
    cell
    template::island 2.10 5.00
    devices::row hvp 2.50 0.74 0.30 {{sd n1} {gate 0.39} {sd VDDH}}
} -returnCodes error -match glob -result {template: limits: a hvp gate of 0.39 is shorter than 0.40}

test hvp-gate-0.40 {hv pmos gate at 0.40} -body {
    cell
    template::island 2.10 5.00
    dict size [devices::row hvp 2.50 0.74 0.30 {{sd n1} {gate 0.40} {sd VDDH}}]
} -result 3

# row order, width and contact span
test row-starts-with-gate {row opening on a gate} -body {
    cell
    devices::row lvn 0.26 0.50 0.64 {{gate 0.13} {sd A_N}}
} -returnCodes error -match glob -result {template: limits: a lvn row must start and end with a contacted source or drain}

test row-ends-with-gate {row closing on a gate} -body {
    cell
    devices::row lvn 0.26 0.50 0.64 {{sd VSS} {gate 0.13}}
} -returnCodes error -match glob -result {template: limits: a lvn row must start and end with a contacted source or drain}

test row-two-contacts {two contacts side by side} -body {
    cell
    devices::row lvn 0.26 0.50 0.64 {{sd VSS} {sd A_N} {gate 0.13} {sd A_N}}
} -returnCodes error -match glob -result {template: limits: two sources or drains follow each other in a lvn row}

test row-two-gates {two gates side by side} -body {
    cell
    devices::row lvn 0.26 0.50 0.64 {{sd VSS} {gate 0.13} {gate 0.13} {sd A_N}}
} -returnCodes error -match glob -result {template: limits: a lvn gate must follow a contacted source or drain}

test row-width-0.29 {row too narrow for a contact} -body {
    cell
    devices::row lvn 0.26 0.50 0.29 {{sd VSS} {gate 0.13} {sd A_N}}
} -returnCodes error -match glob -result {template: limits: a lvn row 0.29 wide has no room for a contact}

test row-width-0.30 {row just wide enough for a contact} -body {
    cell
    dict size [devices::row lvn 0.26 0.50 0.30 {{sd VSS} {gate 0.13} {sd A_N}}]
} -result 3

test span-below-row {contacts 0.06 into the row} -body {
    cell
    devices::row lvn 0.26 0.50 0.64 {{sd VSS} {gate 0.13} {sd A_N}} {0.56 1.07}
} -returnCodes error -match glob -result {template: limits: contacts 0.56 1.07 do not fit in a lvn row from 0.50 to *}

test span-above-row {contacts 0.06 from the row top} -body {
    cell
    devices::row lvn 0.26 0.50 0.64 {{sd VSS} {gate 0.13} {sd A_N}} {0.57 1.08}
} -returnCodes error -match glob -result {template: limits: contacts 0.57 1.08 do not fit in a lvn row from 0.50 to *}

test span-short {contacts 0.15 high} -body {
    cell
    devices::row lvn 0.26 0.50 0.64 {{sd VSS} {gate 0.13} {sd A_N}} {0.60 0.75}
} -returnCodes error -match glob -result {template: limits: contacts 0.60 0.75 do not fit in a lvn row from 0.50 to *}

test span-full {contacts 0.07 inside the row} -body {
    cell
    dict size [devices::row lvn 0.26 0.50 0.64 {{sd VSS} {gate 0.13} {sd A_N}} {0.57 1.07}]
} -result 3

# well tie
test tie-before-top-well {well tie with no top strip} -body {
    cell
    template::well_tie
} -returnCodes error -match glob -result {template: limits: the well tie needs the top NWell strip under it}

test tie-after-restart {top strip of the previous cell} -body {
    cell
    template::top_well
    cell
    template::well_tie
} -returnCodes error -match glob -result {template: limits: the well tie needs the top NWell strip under it}

test tie-after-top-well {well tie on the top strip} -body {
    cell
    template::top_well
    template::well_tie
    set template::top_drawn
} -result 1

# pins
test pin-unknown {pin not in the port list} -body {
    cell
    template::pin Y metal1 0.35 1.25 0.61 1.65 input signal
} -returnCodes error -match glob -result {template: limits: port Y is not one of A X VDD VDDH VSS}

test pin-known {pin in the port list} -body {
    cell
    template::pin A metal1 0.35 1.25 0.61 1.65 input signal
} -result {}

test pin-off-grid {signal pin between two grid lines} -body {
    cell
    template::pin A metal1 0.49 1.25 0.95 1.65 input signal
} -returnCodes error -match glob -result {template: limits: signal pin A from 0.49 to 0.95 crosses no line of the 0.48 grid}

test pin-on-grid-line {signal pin starting on a grid line} -body {
    cell
    template::pin A metal1 0.48 1.25 0.74 1.65 input signal
} -result {}

test pin-supply-off-grid {a supply pin need not cross the grid} -body {
    cell
    template::pin VDDH metal3 0.49 1.16 0.95 1.36 bidirectional power
} -result {}

set failed $tcltest::numTests(Failed)
cleanupTests
exit $failed
