sg13_hv_nmos drain current against VGS at VDS 0.1 V, W/L = 1.0/0.45 um
* the sweep goes to hv_nmos_sweep.txt in the folder that ngspice runs in
.lib cornerMOShv.lib mos_ss
.temp -40

Vd d 0 0.1
Vg g 0 0
Xn d g 0 0 sg13_hv_nmos w=1.0u l=0.45u ng=1

.control
set wr_singlescale
set wr_vecnames
dc vg 0.3 1.1 1m
wrdata hv_nmos_sweep.txt -i(vd)
.endc
.end
