ivdfrbp2_1 measure set, CLK to Q of both bits into 10 fF
* signoff replaces the models and the cell below, and sets the temperature that a plain
* run from the project root leaves at ngspice's 27 C
.include cells/ivdfrbp2_1/ivdfrbp2_1.spice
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
Vd0 d0 0 pwl(0 0 {change1} 0 {change1+100p} {vdd} {change2} {vdd} {change2+100p} 0
+ {change3} 0 {change3+100p} {vdd})
Vd1 d1 0 pwl(0 {vdd} {change1} {vdd} {change1+100p} 0 {change2} 0 {change2+100p} {vdd}
+ {change3} {vdd} {change3+100p} 0)
Vreset reset_b 0 pwl(0 0 1n 0 1.1n {vdd} {reset1} {vdd} {reset1+100p} 0 {release1} 0
+ {release1+100p} {vdd} {reset2} {vdd} {reset2+100p} 0)
Xdut d0 d1 clk reset_b q0 q1 q_n0 q_n1 vdd vss ivdfrbp2_1
Cq0 q0 0 10f
Cq1 q1 0 10f
Cqn0 q_n0 0 10f
Cqn1 q_n1 0 10f

.control
* copied before tran, because the vdd node vector shadows the name afterwards
let supply = vdd
let mid = vdd/2
* 20p keeps every delay within 1 % of a 2p run at each corner of the rows
tran 20p $&stop

* Q0 and Q1 expected just before the event that follows E1, E2, E3, the first
* reset, E4 and the second reset, with Q_N their complement
let checked = vector(6)
let checked[0] = e2 - 200p
let checked[1] = e3 - 200p
let checked[2] = reset1 - 50p
let checked[3] = release1 - 50p
let checked[4] = reset2 - 50p
let checked[5] = stop - 50p
compose want0 values 0 1 0 0 1 0
compose want1 values 1 0 1 0 0 0

* function
* a measure that finds nothing leaves its -1, which fails the checks below
let ok = 1
let k = 0
while k lt 6
  let at_time = checked[k]
  let level0 = -1
  let level1 = -1
  let level_n0 = -1
  let level_n1 = -1
  meas tran level0 find v(q0) at=$&at_time
  meas tran level1 find v(q1) at=$&at_time
  meas tran level_n0 find v(q_n0) at=$&at_time
  meas tran level_n1 find v(q_n1) at=$&at_time
  let expect0 = want0[k]*supply
  let expect1 = want1[k]*supply
  if abs(level0 - expect0) gt 0.1*supply or abs(level_n0 - supply + expect0) gt 0.1*supply
    echo failed: bit 0 at check $&k
    let ok = 0
  end
  if abs(level1 - expect1) gt 0.1*supply or abs(level_n1 - supply + expect1) gt 0.1*supply
    echo failed: bit 1 at check $&k
    let ok = 0
  end
  let k = k + 1
end

* E2 raises Q0 and lowers Q1, E3 the reverse
let rise0 = -1
let fall0 = -1
let rise1 = -1
let fall1 = -1
meas tran rise0 trig v(clk) val=$&mid rise=2 targ v(q0) val=$&mid rise=1 td=$&e2
meas tran fall1 trig v(clk) val=$&mid rise=2 targ v(q1) val=$&mid fall=1 td=$&e2
meas tran fall0 trig v(clk) val=$&mid rise=3 targ v(q0) val=$&mid fall=1 td=$&e3
meas tran rise1 trig v(clk) val=$&mid rise=3 targ v(q1) val=$&mid rise=1 td=$&e3
if rise0 le 0 or fall0 le 0 or rise1 le 0 or fall1 le 0
  echo failed: a Q edge was not found after its clock edge
  let ok = 0
end

* the slower bit of each edge
let tpd_rise = rise0
if rise1 gt rise0
  let tpd_rise = rise1
end
let tpd_fall = fall0
if fall1 gt fall0
  let tpd_fall = fall1
end

* figures, only when every check passed
if ok
  let tpd_rise_ns = tpd_rise*1e9
  let tpd_fall_ns = tpd_fall*1e9
  echo tpd_rise_ns = $&tpd_rise_ns
  echo tpd_fall_ns = $&tpd_fall_ns
end
.endc
.end
