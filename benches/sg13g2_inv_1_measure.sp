sg13g2_inv_1 measure set, A to Y into 10 fF, with the stimulus of ivls_lh_1's
* signoff replaces the models and extracts the kit cell named below, and sets the
* temperature that a plain run leaves at ngspice's 27 C
* tpd_rise_ns and tpd_fall_ns are named by the edge of Y, so tpd_rise_ns runs from
* A falling and tpd_fall_ns from A rising
.include sg13g2_stdcell.spice
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
.param hold=20n
.csparam vdd={vdd}
.csparam hold={hold}
.option method=gear

Vvdd vdd 0 {vdd}
Vvss vss 0 0
Va a 0 pulse(0 {vdd} 1n 100p 100p {hold} {2*hold})
* the kit's port order, output first
Xdut y a vdd vss sg13g2_inv_1
Cload y 0 10f

.control
* copied before tran, because the vdd node vector shadows the name afterwards
let supply = vdd
let mid = vdd/2
let rise_at = 1n
let fall_at = 1n + hold
let low_from = hold
let low_to = 1n + hold
let high_from = 2*hold
let high_to = 1n + 2*hold
let stop = 1n + 2*hold
* 5p keeps every delay within 1 % of a 0.5p run on the kit's schematic at each
* corner of the rows; 20p, the step of ivls_lh_1's bench, was 4 % short
tran 5p $&stop

* Y high at the rising edge of A, low at its falling edge and high at the end,
* levels that are always found, before any edge is measured
meas tran y_at_rise find v(y) at=$&rise_at
meas tran y_at_fall find v(y) at=$&fall_at
meas tran y_at_stop find v(y) at=$&stop
let switched = y_at_rise gt mid and y_at_fall lt mid and y_at_stop gt mid

* edges of Y
* a measure that finds nothing leaves its -1, which fails the checks below
let tfall = -1
let trise = -1
if switched
  meas tran tfall trig v(a) val=$&mid rise=1 targ v(y) val=$&mid fall=1 td=$&rise_at
  meas tran trise trig v(a) val=$&mid fall=1 targ v(y) val=$&mid rise=1 td=$&fall_at
end

* settled states over the last nanosecond of each hold
meas tran ylow avg v(y) from=$&low_from to=$&low_to
meas tran yhigh avg v(y) from=$&high_from to=$&high_to

* function
let ok = 1
if trise le 0 or trise ge hold or tfall le 0 or tfall ge hold
  echo failed: Y did not follow A within one hold
  let ok = 0
end
if abs(yhigh - supply) gt 0.1*supply or abs(ylow) gt 0.1*supply
  echo failed: Y did not settle at a rail
  let ok = 0
end

* figures, only when every check passed
if ok
  let tpd_rise_ns = trise*1e9
  let tpd_fall_ns = tfall*1e9
  let voh_drop_mv = (supply - yhigh)*1e3
  let vol_mv = ylow*1e3
  echo tpd_rise_ns = $&tpd_rise_ns
  echo tpd_fall_ns = $&tpd_fall_ns
  echo voh_drop_mv = $&voh_drop_mv
  echo vol_mv = $&vol_mv
end
.endc
.end
