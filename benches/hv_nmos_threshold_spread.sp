sg13_hv_nmos drain current against VGS with mismatch, VDS 0.1 V, W/L = 1.0/0.45 um
* each sample's sweep goes to hv_nmos_sample_N.txt in the folder that ngspice runs in
.lib cornerMOShv.lib mos_ss_mismatch
.temp -40

Vd d 0 0.1
Vg g 0 0
Xn d g 0 0 sg13_hv_nmos w=1.0u l=0.45u ng=1

.control
set wr_singlescale
set wr_vecnames
setseed 11
let samples = 500
let sample = 0
* reset draws every agauss value again
while sample < samples
  reset
  dc vg 0.55 0.9 1m
  wrdata hv_nmos_sample_{$&sample}.txt -i(vd)
  destroy all
  let sample = sample + 1
end
.endc
.end
