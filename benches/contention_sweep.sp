ivls_lh_1's hv pull-down and latch PMOS, drain current against gate voltage, tt
* run from the project root; writes contention_sweep_25.txt and contention_sweep_m40.txt
.lib cornerMOShv.lib mos_tt
.temp 25
.param vddh=3.6

* the pull-down's drain at VDDH, where its node starts, and the latch PMOS's
* drain at 0 V, so both stay saturated over the sweep
Vvddh vddh 0 {vddh}
Vgate gate 0 0
Bgatep gatep 0 v=v(vddh)-v(gate)
Vdrainn drainn 0 {vddh}
Vdrainp drainp 0 0
XMN drainn gate 0 0 sg13_hv_nmos w=2.00u l=0.45u ng=2
XMP drainp gatep vddh vddh sg13_hv_pmos w=0.30u l=2.00u ng=1

.control
set wr_singlescale
set wr_vecnames

* v-sweep is |VGS| of both devices
option temp=25
dc vgate 0 3.6 0.01
let nmos = -i(vdrainn)
let pmos = i(vdrainp)
wrdata contention_sweep_25.txt nmos pmos

option temp=-40
dc vgate 0 3.6 0.01
let nmos = -i(vdrainn)
let pmos = i(vdrainp)
wrdata contention_sweep_m40.txt nmos pmos
.endc
.end
