ivls_lh_1 lowest switching VDD at -40 C and VDDH 3.6 V, 10 fF
* run from the project root; signoff replaces the models and the cell, and sets vdd and vddh
* the .temp below comes after signoff's own, so a row at any other temperature fails its run
.include cells/ivls_lh_1/ivls_lh_1.spice
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.temp -40
.param vdd=0.95 vddh=3.6
.csparam vddh={vddh}

Vvdd vdd 0 {vdd}
Vvddh vddh 0 {vddh}
Vvss vss 0 0
Va a 0 pulse(0 {vdd} 1n 100p 100p 20n 40n)
Xdut a x vdd vddh vss ivls_lh_1
Cload x 0 10f

.control
* every vector is made before the first tran, so that it stays in the constant plot
let x_mid = vddh/2
* the search starts at 0.95 V at every corner, whatever vdd the corner sets
let centre = 0.95
let low = centre - 0.06
let high = centre + 0.06
let widen = 0.06
let widenings = 0
let limit = 4
let low_fails = 0
let high_switches = 0
let try = high
let a_mid = 0
let trise = 1
let tfall = 1
let switched = 0
let runs = 0
let searching = 1

while searching
  * next VDD: the upper end, the lower end, then halves
  if high_switches = 0
    let try = high
  else
    if low_fails = 0
      let try = low
    else
      let try = (low + high)/2
    end
  end
  alterparam vdd = $&try
  reset
  let a_mid = try/2
  * a failed meas keeps the 1 s preset, so the VDD reads as not switching
  let trise = 1
  let tfall = 1
  * 100p keeps both delays within 1 % of a 10p run on the extracted cell at ss and sf;
  * X must fall within 10 ns of 21.1 ns, so the run ends at 32 ns
  tran 100p 32n
  meas tran trise trig v(a) val=$&a_mid rise=1 targ v(x) val=$&x_mid rise=1
  meas tran tfall trig v(a) val=$&a_mid fall=1 targ v(x) val=$&x_mid fall=1
  let switched = trise gt 0 and trise lt 10n and tfall gt 0 and tfall lt 10n
  let runs = runs + 1
  echo tried $&try V: rise $&trise s fall $&tfall s switched $&switched

  * a bracket that misses widens by a fixed step, up to the limit
  if high_switches = 0
    if switched
      let high_switches = 1
    else
      let low = high
      let low_fails = 1
      if widenings lt limit
        let high = high + widen
        let widenings = widenings + 1
      else
        let searching = 0
      end
    end
  else
    if low_fails = 0
      if switched
        let high = low
        if widenings lt limit
          let low = low - widen
          let widenings = widenings + 1
        else
          let searching = 0
        end
      else
        let low_fails = 1
      end
    else
      if switched
        let high = try
      else
        let low = try
      end
    end
  end
  if high_switches and low_fails and high - low lt 2.001m
    let searching = 0
  end
  destroy all
end

if high_switches and low_fails
  echo lowest_switching_v = $&high
  echo tried $&runs supplies
else
  if high_switches
    echo failed: ivls_lh_1 still switched at the search limit of $&high V
  else
    echo failed: ivls_lh_1 switched at no VDD up to the search limit of $&low V
  end
end
.endc
.end
