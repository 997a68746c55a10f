ivlsdfrbp_1 measure set, CLK to Q on VDDH into 10 fF
* signoff replaces the models and the cell below, and sets the temperature that a plain
* run from the project root leaves at ngspice's 27 C
.include cells/ivlsdfrbp_1/ivlsdfrbp_1.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.param vdd=1.2 vddh=3.3
.param period=20n
.csparam vdd={vdd}
.csparam vddh={vddh}
.csparam period={period}
* gear, because trapezoidal integration at this step gave a settled VDDH current of the
* wrong sign (0.4 pA into VDDH at ss and -40 C)
.option method=gear

* clock edges at 2n + k*period, data moving 0.5n after each falling edge
.param e1=2n e2={e1+period} e3={e1+2*period}
.param change1={e1+period/2+0.5n} change2={e2+period/2+0.5n}
.param reset={e3+period/2+0.5n} stop={reset+period/2}
.csparam e1={e1}
.csparam e2={e2}
.csparam e3={e3}
.csparam reset={reset}
.csparam stop={stop}

Vvdd vdd 0 {vdd}
Vvddh vddh 0 {vddh}
Vvss vss 0 0
Vclk clk 0 pulse(0 {vdd} {e1} 100p 100p {period/2-100p} {period})
Vd d 0 pwl(0 {vdd} {change1} {vdd} {change1+100p} 0 {change2} 0 {change2+100p} {vdd})
Vreset reset_b 0 pwl(0 0 1n 0 1.1n {vdd} {reset} {vdd} {reset+100p} 0)
Xdut d clk reset_b q vdd vddh vss ivlsdfrbp_1
Cq q 0 10f

.control
* copied before tran, because the vdd and vddh node vectors shadow these names afterwards
let supply_h = vddh
let clk_mid = vdd/2
let q_mid = vddh/2
* 50p keeps every delay within 1 % of a 5p run at each corner and point of the rows
tran 50p $&stop

* E1 raises Q, E2 lowers it
* a measure that finds nothing leaves its -1, which fails the checks below
let trise = -1
let tfall = -1
meas tran trise trig v(clk) val=$&clk_mid rise=1 targ v(q) val=$&q_mid rise=1 td=$&e1
meas tran tfall trig v(clk) val=$&clk_mid rise=2 targ v(q) val=$&q_mid fall=1 td=$&e2

* settled states from 1.5n to 0.5n before E2 (Q high) and E3 (Q low),
* then Q high again before the reset and low at the end
let high_from = e2 - 1.5n
let high_to = e2 - 0.5n
let low_from = e3 - 1.5n
let low_to = e3 - 0.5n
let before_reset = reset - 50p
let after_reset = stop - 50p
let qhigh = -1
let qlow = -1
let qset = -1
let qcleared = -1
meas tran qhigh avg v(q) from=$&high_from to=$&high_to
meas tran qlow avg v(q) from=$&low_from to=$&low_to
meas tran ihigh avg i(vvddh) from=$&high_from to=$&high_to
meas tran ilow avg i(vvddh) from=$&low_from to=$&low_to
meas tran qset find v(q) at=$&before_reset
meas tran qcleared find v(q) at=$&after_reset

* function
let ok = 1
if trise le 0 or trise ge period or tfall le 0 or tfall ge period
  echo failed: Q did not follow its clock edge within one period
  let ok = 0
end
if abs(qhigh - supply_h) gt 0.1*supply_h or abs(qlow) gt 0.1*supply_h
  echo failed: Q did not settle at a rail
  let ok = 0
end
if abs(qset - supply_h) gt 0.1*supply_h or abs(qcleared) gt 0.1*supply_h
  echo failed: RESET_B did not clear Q
  let ok = 0
end

* figures, only when every check passed
if ok
  let tpd_rise_ns = trise*1e9
  let tpd_fall_ns = tfall*1e9
  let voh_drop_mv = (supply_h - qhigh)*1e3
  let vol_mv = qlow*1e3
  let ivddh_static_na = -ihigh*1e9
  if -ilow gt -ihigh
    let ivddh_static_na = -ilow*1e9
  end
  echo tpd_rise_ns = $&tpd_rise_ns
  echo tpd_fall_ns = $&tpd_fall_ns
  echo voh_drop_mv = $&voh_drop_mv
  echo vol_mv = $&vol_mv
  echo ivddh_static_na = $&ivddh_static_na
end
.endc
.end
