ivlsdfrbp_1 switching, CLK to Q on VDDH both ways into 10 fF
* signoff replaces the models and the cell below, and sets the temperature
.include cells/ivlsdfrbp_1/ivlsdfrbp_1.spice
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.param vdd=0.95 vddh=3.6
.csparam vdd={vdd}
.csparam vddh={vddh}

* E1 at 1.5n moves the slave from 0 to 1 and E2 at 13.5n back; E2 comes 2 ns after E1's
* 10 ns window, so that a late rise has settled before Q is asked to fall
Vvdd vdd 0 {vdd}
Vvddh vddh 0 {vddh}
Vvss vss 0 0
Vclk clk 0 pulse(0 {vdd} 1.5n 100p 100p 5.9n 12n)
Vd d 0 pwl(0 {vdd} 8n {vdd} 8.1n 0)
Vreset reset_b 0 pwl(0 0 0.5n 0 0.6n {vdd})
Xdut d clk reset_b q vdd vddh vss ivlsdfrbp_1
Cq q 0 10f

.control
* set before tran, since the vdd and vddh node vectors shadow these names afterwards
let clk_mid = vdd/2
let q_mid = vddh/2
* a failed meas keeps the 1 s preset, so switched reads 0
let trise = 1
let tfall = 1
* 100p keeps both delays within 1 % of a 10p run on the extracted cell at ss, -40 C, 0.95 V
* and VDDH 3.6 V
tran 100p 23.6n
meas tran trise trig v(clk) val=$&clk_mid rise=1 targ v(q) val=$&q_mid rise=1 td=1.5n
meas tran tfall trig v(clk) val=$&clk_mid rise=2 targ v(q) val=$&q_mid fall=1 td=13.5n
let tpd_rise = trise*1e9
let tpd_fall = tfall*1e9
let switched = tpd_rise gt 0 and tpd_rise le 10 and tpd_fall gt 0 and tpd_fall le 10
echo tpd_rise = $&tpd_rise ns
echo tpd_fall = $&tpd_fall ns
echo switched = $&switched

* the slave always moves, so samples that all fail still differ here, and signoff takes
* them as failing rather than as mismatch that does not act
meas tran tslave trig v(clk) val=$&clk_mid rise=1 targ v(xdut.s) val=$&clk_mid rise=1 td=1.5n
let tpd_slave = tslave*1e9
echo tpd_slave = $&tpd_slave ns
.endc
.end
