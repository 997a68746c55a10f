ivls_lh_1 latch flip within 1 us at ss, -40 C, VDDH 3.6 V, 10 fF
* run from the project root; writes ivls_lh_1_flip.txt
.include cells/ivls_lh_1/ivls_lh_1.spice
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.temp -40
.param vdd=0.95 vddh=3.6

Vvdd vdd 0 {vdd}
Vvddh vddh 0 {vddh}
Vvss vss 0 0
Va a 0 pulse(0 {vdd} 10n 100p 100p 1.2u 2.4u)
Xdut a x vdd vddh vss ivls_lh_1
Cload x 0 10f

* below its flip point the latch holds either state, so the operating point
* is taken in the state that A low sets
.ic v(xdut.n1)={vddh} v(xdut.n2)=0

.control
tran 100p 2.4u 0 10n
set wr_singlescale
set wr_vecnames
wrdata ivls_lh_1_flip.txt v(a) v(x)
.endc
.end
