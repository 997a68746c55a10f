Clock energy per bit of ivdfrbp2_1 against sg13g2_dfrbp_1, 10 fF on every output
* written by benches/clock_energy.tcl from its cell list; change that and run it again
* signoff replaces the models and the cells, and sets the temperature that a plain
* run from the project root leaves at ngspice's 27 C
.include cells/ivdfrbp2_1/ivdfrbp2_1.spice
.include sg13g2_stdcell.spice
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
.param period=5n periods=4
* Each window opens and closes this long before a rising clock edge, once the
* falling edge has settled at every corner.
.param lead=1.5n
* share of VDD by which an output may leave its level inside a window
.param settled=0.05

* The first clock edge raises every Q with D high. The window at D = 1 follows,
* D falls just after it and the next edge lowers every Q, then the window at D = 0.
.param e1=2n
.param high_from={e1+period-lead} high_to={high_from+periods*period}
.param change={high_to+100p} fall_at={e1+(periods+1)*period}
.param low_from={fall_at+period-lead} low_to={low_from+periods*period}
.param stop={low_to+100p}
.csparam vdd={vdd}
.csparam period={period}
.csparam periods={periods}
.csparam lead={lead}
.csparam settled={settled}
.csparam e1={e1}
.csparam fall_edge={periods+2}
.csparam fall_at={fall_at}
.csparam high_from={high_from}
.csparam high_to={high_to}
.csparam low_from={low_from}
.csparam low_to={low_to}
.csparam stop={stop}

Vd d 0 pwl(0 {vdd} {change} {vdd} {change+100p} 0)
Vreset reset_b 0 pwl(0 0 1n 0 1.1n {vdd})

* Each group has a supply and a clock of its own. The charge that each one
* delivers is integrated in the circuit on 1p, because meas integ over the saved
* points lost 3 % of the CLK charge at a 50p step.

* ivdfrbp2_1
Vvdd_ivdfrbp2_1 vdd_ivdfrbp2_1 0 {vdd}
Vclk_ivdfrbp2_1 clk_ivdfrbp2_1 0 pulse(0 {vdd} {e1} 100p 100p {period/2-100p} {period})
Fcharge_vdd_ivdfrbp2_1 charge_vdd_ivdfrbp2_1 0 Vvdd_ivdfrbp2_1 1
Ccharge_vdd_ivdfrbp2_1 charge_vdd_ivdfrbp2_1 0 1p
Fcharge_clk_ivdfrbp2_1 charge_clk_ivdfrbp2_1 0 Vclk_ivdfrbp2_1 1
Ccharge_clk_ivdfrbp2_1 charge_clk_ivdfrbp2_1 0 1p
.ic v(charge_vdd_ivdfrbp2_1)=0 v(charge_clk_ivdfrbp2_1)=0
Xivdfrbp2_1_0 d d clk_ivdfrbp2_1 reset_b ivdfrbp2_1_q0 ivdfrbp2_1_q1 ivdfrbp2_1_qn0 ivdfrbp2_1_qn1 vdd_ivdfrbp2_1 0 ivdfrbp2_1
Civdfrbp2_1_q0 ivdfrbp2_1_q0 0 10f
Civdfrbp2_1_qn0 ivdfrbp2_1_qn0 0 10f
Civdfrbp2_1_q1 ivdfrbp2_1_q1 0 10f
Civdfrbp2_1_qn1 ivdfrbp2_1_qn1 0 10f

* sg13g2_dfrbp_1
Vvdd_sg13g2_dfrbp_1 vdd_sg13g2_dfrbp_1 0 {vdd}
Vclk_sg13g2_dfrbp_1 clk_sg13g2_dfrbp_1 0 pulse(0 {vdd} {e1} 100p 100p {period/2-100p} {period})
Fcharge_vdd_sg13g2_dfrbp_1 charge_vdd_sg13g2_dfrbp_1 0 Vvdd_sg13g2_dfrbp_1 1
Ccharge_vdd_sg13g2_dfrbp_1 charge_vdd_sg13g2_dfrbp_1 0 1p
Fcharge_clk_sg13g2_dfrbp_1 charge_clk_sg13g2_dfrbp_1 0 Vclk_sg13g2_dfrbp_1 1
Ccharge_clk_sg13g2_dfrbp_1 charge_clk_sg13g2_dfrbp_1 0 1p
.ic v(charge_vdd_sg13g2_dfrbp_1)=0 v(charge_clk_sg13g2_dfrbp_1)=0
Xsg13g2_dfrbp_1_0 sg13g2_dfrbp_1_q0 sg13g2_dfrbp_1_qn0 clk_sg13g2_dfrbp_1 d reset_b vdd_sg13g2_dfrbp_1 0 sg13g2_dfrbp_1
Xsg13g2_dfrbp_1_1 sg13g2_dfrbp_1_q1 sg13g2_dfrbp_1_qn1 clk_sg13g2_dfrbp_1 d reset_b vdd_sg13g2_dfrbp_1 0 sg13g2_dfrbp_1
Csg13g2_dfrbp_1_q0 sg13g2_dfrbp_1_q0 0 10f
Csg13g2_dfrbp_1_qn0 sg13g2_dfrbp_1_qn0 0 10f
Csg13g2_dfrbp_1_q1 sg13g2_dfrbp_1_q1 0 10f
Csg13g2_dfrbp_1_qn1 sg13g2_dfrbp_1_qn1 0 10f

.control
* copied before tran, because node vectors can shadow names afterwards
let supply = vdd
let mid = vdd/2
* 10p keeps every energy and delay within 1 % of a 1p run on the extracted
* cells at each corner; 15p moved sg13g2_dfrbp_1's CLK to Q fall by 1.1 % at fast
tran 10p $&stop

let window_from = vector(2)
let window_to = vector(2)
let window_d = vector(2)
let window_from[0] = high_from
let window_to[0] = high_to
let window_d[0] = 1
let window_from[1] = low_from
let window_to[1] = low_to
let window_d[1] = 0

* a measure that finds nothing leaves its -1, which fails the checks below
let ok = 1
* ivdfrbp2_1, 2 bits
let ivdfrbp2_1_rise = 0
let ivdfrbp2_1_fall = 0
foreach node ivdfrbp2_1_q0 ivdfrbp2_1_q1
  let edge = -1
  meas tran edge trig v(clk_ivdfrbp2_1) val=$&mid rise=1 targ v($node) val=$&mid rise=1 td=$&e1
  if edge le 0
    echo failed: $node did not rise after the first clock edge
    let ok = 0
  end
  if edge gt ivdfrbp2_1_rise
    let ivdfrbp2_1_rise = edge
  end
  let edge = -1
  meas tran edge trig v(clk_ivdfrbp2_1) val=$&mid rise=$&fall_edge targ v($node) val=$&mid fall=1 td=$&fall_at
  if edge le 0
    echo failed: $node did not fall after clock edge $&fall_edge
    let ok = 0
  end
  if edge gt ivdfrbp2_1_fall
    let ivdfrbp2_1_fall = edge
  end
end

let ivdfrbp2_1_energy = -1
let window = 0
while window lt 2
  let window_start = window_from[window]
  let window_end = window_to[window]
  let stored = window_d[window]
  foreach node ivdfrbp2_1_q0 ivdfrbp2_1_q1
    let top = -1
    let bottom = -1
    meas tran top max v($node) from=$&window_start to=$&window_end
    meas tran bottom min v($node) from=$&window_start to=$&window_end
    if abs(top - stored*supply) gt settled*supply or abs(bottom - stored*supply) gt settled*supply
      echo failed: $node was not steady at D in the window at D = $&stored
      let ok = 0
    end
  end
  foreach node ivdfrbp2_1_qn0 ivdfrbp2_1_qn1
    let top = -1
    let bottom = -1
    meas tran top max v($node) from=$&window_start to=$&window_end
    meas tran bottom min v($node) from=$&window_start to=$&window_end
    if abs(top - (1 - stored)*supply) gt settled*supply or abs(bottom - (1 - stored)*supply) gt settled*supply
      echo failed: $node was not steady at not D in the window at D = $&stored
      let ok = 0
    end
  end

  meas tran first find v(charge_vdd_ivdfrbp2_1) at=$&window_start
  meas tran last find v(charge_vdd_ivdfrbp2_1) at=$&window_end
  let supply_energy = supply*(last - first)*1p
  let clock_charge = 0
  let k = 0
  while k lt periods
    let edge_start = window_start + lead + k*period
    let edge_end = edge_start + period/2
    meas tran first find v(charge_clk_ivdfrbp2_1) at=$&edge_start
    meas tran last find v(charge_clk_ivdfrbp2_1) at=$&edge_end
    let clock_charge = clock_charge + (last - first)*1p
    let k = k + 1
  end
  let clock_energy = supply*clock_charge
  if supply_energy + clock_energy gt ivdfrbp2_1_energy
    let ivdfrbp2_1_energy = supply_energy + clock_energy
    let ivdfrbp2_1_vdd = supply_energy
    let ivdfrbp2_1_clk = clock_energy
    let ivdfrbp2_1_d = stored
  end
  let window = window + 1
end
* sg13g2_dfrbp_1, 2 bits
let sg13g2_dfrbp_1_rise = 0
let sg13g2_dfrbp_1_fall = 0
foreach node sg13g2_dfrbp_1_q0 sg13g2_dfrbp_1_q1
  let edge = -1
  meas tran edge trig v(clk_sg13g2_dfrbp_1) val=$&mid rise=1 targ v($node) val=$&mid rise=1 td=$&e1
  if edge le 0
    echo failed: $node did not rise after the first clock edge
    let ok = 0
  end
  if edge gt sg13g2_dfrbp_1_rise
    let sg13g2_dfrbp_1_rise = edge
  end
  let edge = -1
  meas tran edge trig v(clk_sg13g2_dfrbp_1) val=$&mid rise=$&fall_edge targ v($node) val=$&mid fall=1 td=$&fall_at
  if edge le 0
    echo failed: $node did not fall after clock edge $&fall_edge
    let ok = 0
  end
  if edge gt sg13g2_dfrbp_1_fall
    let sg13g2_dfrbp_1_fall = edge
  end
end

let sg13g2_dfrbp_1_energy = -1
let window = 0
while window lt 2
  let window_start = window_from[window]
  let window_end = window_to[window]
  let stored = window_d[window]
  foreach node sg13g2_dfrbp_1_q0 sg13g2_dfrbp_1_q1
    let top = -1
    let bottom = -1
    meas tran top max v($node) from=$&window_start to=$&window_end
    meas tran bottom min v($node) from=$&window_start to=$&window_end
    if abs(top - stored*supply) gt settled*supply or abs(bottom - stored*supply) gt settled*supply
      echo failed: $node was not steady at D in the window at D = $&stored
      let ok = 0
    end
  end
  foreach node sg13g2_dfrbp_1_qn0 sg13g2_dfrbp_1_qn1
    let top = -1
    let bottom = -1
    meas tran top max v($node) from=$&window_start to=$&window_end
    meas tran bottom min v($node) from=$&window_start to=$&window_end
    if abs(top - (1 - stored)*supply) gt settled*supply or abs(bottom - (1 - stored)*supply) gt settled*supply
      echo failed: $node was not steady at not D in the window at D = $&stored
      let ok = 0
    end
  end

  meas tran first find v(charge_vdd_sg13g2_dfrbp_1) at=$&window_start
  meas tran last find v(charge_vdd_sg13g2_dfrbp_1) at=$&window_end
  let supply_energy = supply*(last - first)*1p
  let clock_charge = 0
  let k = 0
  while k lt periods
    let edge_start = window_start + lead + k*period
    let edge_end = edge_start + period/2
    meas tran first find v(charge_clk_sg13g2_dfrbp_1) at=$&edge_start
    meas tran last find v(charge_clk_sg13g2_dfrbp_1) at=$&edge_end
    let clock_charge = clock_charge + (last - first)*1p
    let k = k + 1
  end
  let clock_energy = supply*clock_charge
  if supply_energy + clock_energy gt sg13g2_dfrbp_1_energy
    let sg13g2_dfrbp_1_energy = supply_energy + clock_energy
    let sg13g2_dfrbp_1_vdd = supply_energy
    let sg13g2_dfrbp_1_clk = clock_energy
    let sg13g2_dfrbp_1_d = stored
  end
  let window = window + 1
end

* figures, only when every check passed
if ok
  let ivdfrbp2_1_vdd_fj = ivdfrbp2_1_vdd/periods/2*1e15
  let ivdfrbp2_1_clk_fj = ivdfrbp2_1_clk/periods/2*1e15
  let ivdfrbp2_1_energy_fj = ivdfrbp2_1_energy/periods/2*1e15
  let ivdfrbp2_1_tpd_rise_ns = ivdfrbp2_1_rise*1e9
  let ivdfrbp2_1_tpd_fall_ns = ivdfrbp2_1_fall*1e9
  echo ivdfrbp2_1_vdd_fj = $&ivdfrbp2_1_vdd_fj
  echo ivdfrbp2_1_clk_fj = $&ivdfrbp2_1_clk_fj
  echo ivdfrbp2_1_energy_fj = $&ivdfrbp2_1_energy_fj
  echo ivdfrbp2_1_costlier_d = $&ivdfrbp2_1_d
  echo ivdfrbp2_1_tpd_rise_ns = $&ivdfrbp2_1_tpd_rise_ns
  echo ivdfrbp2_1_tpd_fall_ns = $&ivdfrbp2_1_tpd_fall_ns
  let sg13g2_dfrbp_1_vdd_fj = sg13g2_dfrbp_1_vdd/periods/2*1e15
  let sg13g2_dfrbp_1_clk_fj = sg13g2_dfrbp_1_clk/periods/2*1e15
  let sg13g2_dfrbp_1_energy_fj = sg13g2_dfrbp_1_energy/periods/2*1e15
  let sg13g2_dfrbp_1_tpd_rise_ns = sg13g2_dfrbp_1_rise*1e9
  let sg13g2_dfrbp_1_tpd_fall_ns = sg13g2_dfrbp_1_fall*1e9
  echo sg13g2_dfrbp_1_vdd_fj = $&sg13g2_dfrbp_1_vdd_fj
  echo sg13g2_dfrbp_1_clk_fj = $&sg13g2_dfrbp_1_clk_fj
  echo sg13g2_dfrbp_1_energy_fj = $&sg13g2_dfrbp_1_energy_fj
  echo sg13g2_dfrbp_1_costlier_d = $&sg13g2_dfrbp_1_d
  echo sg13g2_dfrbp_1_tpd_rise_ns = $&sg13g2_dfrbp_1_tpd_rise_ns
  echo sg13g2_dfrbp_1_tpd_fall_ns = $&sg13g2_dfrbp_1_tpd_fall_ns
  let ivdfrbp2_1_ratio = ivdfrbp2_1_energy_fj/sg13g2_dfrbp_1_energy_fj
  let ivdfrbp2_1_tpd_rise_ratio = ivdfrbp2_1_rise/sg13g2_dfrbp_1_rise
  let ivdfrbp2_1_tpd_fall_ratio = ivdfrbp2_1_fall/sg13g2_dfrbp_1_fall
  echo ivdfrbp2_1_ratio = $&ivdfrbp2_1_ratio
  echo ivdfrbp2_1_tpd_rise_ratio = $&ivdfrbp2_1_tpd_rise_ratio
  echo ivdfrbp2_1_tpd_fall_ratio = $&ivdfrbp2_1_tpd_fall_ratio
end
.endc
.end
