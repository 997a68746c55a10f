ivls_lh_1 switching of one mismatch sample at -40 C, VDD 0.95 V and VDDH 3.6 V, 10 fF
* run from the project root; signoff replaces the models and the cell, draws the sample and sets vdd and vddh
* the .temp below comes after signoff's own, so a row at any other temperature fails its run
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
* A crosses VDD/2 at 0.15 ns and 12.2 ns, and the run ends 10 ns after the second crossing.
* A stays high 2 ns past the rising edge's 10 ns window, because a latch that has not settled
* falls early: with A falling right at the end of the window, the fall took 1.8 ns where a
* settled latch takes 9.5 ns (nominal, ss, 0.8675 V); 2 ns later it is within 0.1 %
Va a 0 pulse(0 {vdd} 100p 100p 100p 11.95n 100n)
Xdut a x vdd vddh vss ivls_lh_1
Cload x 0 10f

.control
* set before tran, since the vdd and vddh node vectors shadow these names afterwards
let a_mid = vdd/2
let x_mid = vddh/2
* an edge that X misses keeps its 1 s preset, so switched reads 0
let trise = 1
let tfall = 1
* 50p keeps both delays within 0.5 % of a 5p run on the extracted cell at ss and sf,
* -40 C, VDD 0.95 V and VDDH 3.6 V; 100p moved them by up to 1.3 %
tran 50p 22.2n
meas tran trise trig v(a) val=$&a_mid rise=1 targ v(x) val=$&x_mid rise=1
meas tran tfall trig v(a) val=$&a_mid fall=1 targ v(x) val=$&x_mid fall=1
let tpd_rise_ns = trise*1e9
let tpd_fall_ns = tfall*1e9
let switched = tpd_rise_ns gt 0 and tpd_rise_ns le 10 and tpd_fall_ns gt 0 and tpd_fall_ns le 10
echo switched = $&switched
echo tpd_rise_ns = $&tpd_rise_ns
echo tpd_fall_ns = $&tpd_fall_ns

* the input inverter always switches, so samples that all fail still differ here,
* and signoff takes them as failing rather than as mismatch that does not act
meas tran tinput trig v(a) val=$&a_mid rise=1 targ v(xdut.a_n) val=$&a_mid fall=1
let tpd_input_ns = tinput*1e9
echo tpd_input_ns = $&tpd_input_ns
.endc
.end
