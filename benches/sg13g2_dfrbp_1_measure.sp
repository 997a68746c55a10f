sg13g2_dfrbp_1 measure set, CLK to Q into 10 fF, with the stimulus of ivdfrbp2_1's bit 0
* signoff replaces the models and extracts the kit cell named below, and sets the
* temperature that a plain run leaves at ngspice's 27 C
.include sg13g2_stdcell.spice
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
.param period=5n
.csparam vdd={vdd}
.csparam period={period}

* clock edges at 2n + k*period, data moving 0.5n after each falling edge
.param e1=2n e2={e1+period} e3={e1+2*period} e4={e1+3*period}
.param change1={e1+period/2+0.5n} change2={e2+period/2+0.5n} change3={e3+period/2+0.5n}
.param reset1={change3} release1={e4-0.5n} reset2={e4+period/2+0.5n}
.param stop={reset2+1.5n}
.csparam e2={e2}
.csparam e3={e3}
.csparam reset1={reset1}
.csparam release1={release1}
.csparam reset2={reset2}
.csparam stop={stop}

Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vclk clk 0 pulse(0 {vdd} {e1} 100p 100p {period/2-100p} {period})
Vd d 0 pwl(0 0 {change1} 0 {change1+100p} {vdd} {change2} {vdd} {change2+100p} 0
+ {change3} 0 {change3+100p} {vdd})
Vreset reset_b 0 pwl(0 0 1n 0 1.1n {vdd} {reset1} {vdd} {reset1+100p} 0 {release1} 0
+ {release1+100p} {vdd} {reset2} {vdd} {reset2+100p} 0)
* the kit's port order, outputs first
Xdut q q_n clk d reset_b vdd vss sg13g2_dfrbp_1
Cq q 0 10f
Cqn q_n 0 10f

.control
* copied before tran, because the vdd node vector shadows the name afterwards
let supply = vdd
let mid = vdd/2
* 10p keeps every delay within 1 % of a 1p run on the kit's schematic at each
* corner of the rows; 20p was 1.2 % long at fast
tran 10p $&stop

* Q expected just before the event that follows E1, E2, E3, the first reset,
* E4 and the second reset, with Q_N its complement
let checked = vector(6)
let checked[0] = e2 - 200p
let checked[1] = e3 - 200p
let checked[2] = reset1 - 50p
let checked[3] = release1 - 50p
let checked[4] = reset2 - 50p
let checked[5] = stop - 50p
compose want values 0 1 0 0 1 0

* function
* a measure that finds nothing leaves its -1, which fails the checks below
let ok = 1
let k = 0
while k lt 6
  let at_time = checked[k]
  let level = -1
  let level_n = -1
  meas tran level find v(q) at=$&at_time
  meas tran level_n find v(q_n) at=$&at_time
  let expect = want[k]*supply
  if abs(level - expect) gt 0.1*supply or abs(level_n - supply + expect) gt 0.1*supply
    echo failed: Q at check $&k
    let ok = 0
  end
  let k = k + 1
end

* E2 raises Q, E3 lowers it
let trise = -1
let tfall = -1
if ok
  meas tran trise trig v(clk) val=$&mid rise=2 targ v(q) val=$&mid rise=1 td=$&e2
  meas tran tfall trig v(clk) val=$&mid rise=3 targ v(q) val=$&mid fall=1 td=$&e3
end
if trise le 0 or tfall le 0
  echo failed: a Q edge was not found after its clock edge
  let ok = 0
end

* settled states from 1.5n to 0.5n before E2 (Q low) and E3 (Q high)
let low_from = e2 - 1.5n
let low_to = e2 - 0.5n
let high_from = e3 - 1.5n
let high_to = e3 - 0.5n
meas tran qlow avg v(q) from=$&low_from to=$&low_to
meas tran qhigh avg v(q) from=$&high_from to=$&high_to

* figures, only when every check passed
if ok
  let tpd_rise_ns = trise*1e9
  let tpd_fall_ns = tfall*1e9
  let voh_drop_mv = (supply - qhigh)*1e3
  let vol_mv = qlow*1e3
  echo tpd_rise_ns = $&tpd_rise_ns
  echo tpd_fall_ns = $&tpd_fall_ns
  echo voh_drop_mv = $&voh_drop_mv
  echo vol_mv = $&vol_mv
end
.endc
.end
