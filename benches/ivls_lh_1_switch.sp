ivls_lh_1 switching at ss, -40 C, VDD 0.95 V, VDDH 3.6 V, 10 fF
* run from the project root
.include cells/ivls_lh_1/ivls_lh_1.spice
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.temp -40
.param vdd=0.95 vddh=3.6
.csparam vdd={vdd}
.csparam vddh={vddh}

Vvdd vdd 0 {vdd}
Vvddh vddh 0 {vddh}
Vvss vss 0 0
Va a 0 pulse(0 {vdd} 1n 100p 100p 20n 40n)
Xdut a x vdd vddh vss ivls_lh_1
Cload x 0 10f

.control
* set before tran, since the vdd and vddh node vectors shadow these names afterwards
let a_mid = vdd/2
let x_mid = vddh/2
* a failed meas keeps the 1 s default, so switched reads 0
let trise = 1
let tfall = 1
tran 5p 40n
meas tran trise trig v(a) val=$&a_mid rise=1 targ v(x) val=$&x_mid rise=1
meas tran tfall trig v(a) val=$&a_mid fall=1 targ v(x) val=$&x_mid fall=1
let tpd_rise = trise*1e9
let tpd_fall = tfall*1e9
let switched = tpd_rise gt 0 and tpd_rise lt 10 and tpd_fall gt 0 and tpd_fall lt 10
echo tpd_rise = $&tpd_rise ns
echo tpd_fall = $&tpd_fall ns
echo switched = $&switched
.endc
.end
