ivls_lh_1 measure set, A to X into 10 fF
* signoff replaces the models and the cell below, and sets the temperature that a plain
* run from the project root leaves at ngspice's 27 C
* tools/kit_cells.tcl runs sg13g2_LevelUp in this text, in place of the include, the
* model and supply lines and Xdut, and stops when one of them is missing
.include cells/ivls_lh_1/ivls_lh_1.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.param vdd=1.2 vddh=3.3
.param hold=20n
.csparam vdd={vdd}
.csparam vddh={vddh}
.csparam hold={hold}
* gear, because trapezoidal ringing at a 50p step left up to 90 pA in the settled VDDH current
.option method=gear

Vvdd vdd 0 {vdd}
Vvddh vddh 0 {vddh}
Vvss vss 0 0
Va a 0 pulse(0 {vdd} 1n 100p 100p {hold} {2*hold})
Xdut a x vdd vddh vss ivls_lh_1
Cload x 0 10f

.control
* copied before tran, because the vdd and vddh node vectors shadow these names afterwards
let supply_h = vddh
let a_mid = vdd/2
let x_mid = vddh/2
let rise_at = 1n
let fall_at = 1n + hold
let high_from = hold
let high_to = 1n + hold
let low_from = 2*hold
let low_to = 1n + 2*hold
let stop = 1n + 2*hold
* 20p keeps every delay within 1 % of a 2p run at each corner and point of the rows
tran 20p $&stop

* X low at the rising edge of A, high at its falling edge and low at the end
* means that it crossed VDDH/2 both ways; these levels are always found, so a
* cell that does not switch prints switched = 0 instead of failing a measure
meas tran x_at_rise find v(x) at=$&rise_at
meas tran x_at_fall find v(x) at=$&fall_at
meas tran x_at_stop find v(x) at=$&stop
let switched = x_at_rise lt x_mid and x_at_fall gt x_mid and x_at_stop lt x_mid
echo switched = $&switched

* edges
* a measure that finds nothing leaves its -1, which fails the checks below
let trise = -1
let tfall = -1
if switched
  meas tran trise trig v(a) val=$&a_mid rise=1 targ v(x) val=$&x_mid rise=1 td=$&rise_at
  meas tran tfall trig v(a) val=$&a_mid fall=1 targ v(x) val=$&x_mid fall=1 td=$&fall_at
end

* settled states over the last nanosecond of each hold
let xhigh = -1
let xlow = -1
meas tran xhigh avg v(x) from=$&high_from to=$&high_to
meas tran xlow avg v(x) from=$&low_from to=$&low_to
meas tran ihigh avg i(vvddh) from=$&high_from to=$&high_to
meas tran ilow avg i(vvddh) from=$&low_from to=$&low_to

* function
let ok = 1
if trise le 0 or trise ge hold or tfall le 0 or tfall ge hold
  echo failed: X did not follow A within one hold
  let ok = 0
end
if abs(xhigh - supply_h) gt 0.1*supply_h or abs(xlow) gt 0.1*supply_h
  echo failed: X did not settle at a rail
  let ok = 0
end

* figures, only when every check passed
if ok
  let tpd_rise_ns = trise*1e9
  let tpd_fall_ns = tfall*1e9
  let voh_drop_mv = (supply_h - xhigh)*1e3
  let vol_mv = xlow*1e3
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
