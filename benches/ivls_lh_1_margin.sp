ivls_lh_1 contention margin of one mismatch sample at -40 C and VDDH 3.6 V, 10 fF
* run from the project root; signoff replaces the models and the cell, draws the sample and sets vdd and vddh
* the .temp below comes after signoff's own, so a row at any other temperature fails its run
.include cells/ivls_lh_1/ivls_lh_1.spice
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.temp -40
.param vdd=0.95 vddh=3.6
.csparam vddl_min={vdd}
.csparam vddh={vddh}

Vvdd vdd 0 {vdd}
Vvddh vddh 0 {vddh}
Vvss vss 0 0
* the stimulus and run of the switching bench, whose deck gives the reasons
Va a 0 pulse(0 {vdd} 100p 100p 100p 11.95n 100n)
Xdut a x vdd vddh vss ivls_lh_1
Cload x 0 10f

.control
* every vector is made before the first tran, so that it stays in the constant plot
let x_mid = vddh/2
let centre = vddl_min
let low = centre - 0.06
let high = centre + 0.06
let widen = 0.06
let widenings = 0
let limit = 4
let low_fails = 0
let high_switches = 0
let try = low
let a_mid = 0
let trise = 1
let tfall = 1
let switched = 0
let runs = 0
let searching = 1

while searching
  * the lower end first, since most samples switch there, then the upper end, then halves
  if low_fails = 0
    let try = low
  else
    if high_switches = 0
      let try = high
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
  tran 50p 22.2n
  meas tran trise trig v(a) val=$&a_mid rise=1 targ v(x) val=$&x_mid rise=1
  meas tran tfall trig v(a) val=$&a_mid fall=1 targ v(x) val=$&x_mid fall=1
  let switched = trise gt 0 and trise le 10n and tfall gt 0 and tfall le 10n
  let runs = runs + 1
  echo tried $&try V: rise $&trise s fall $&tfall s switched $&switched

  * a bracket that misses moves by a fixed step, up to the limit
  if low_fails = 0
    if switched
      let high = low
      let high_switches = 1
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
    if high_switches = 0
      if switched
        let high_switches = 1
      else
        let low = high
        if widenings lt limit
          let high = high + widen
          let widenings = widenings + 1
        else
          let searching = 0
        end
      end
    else
      if switched
        let high = try
      else
        let low = try
      end
    end
  end
  if high_switches and low_fails and high - low lt 4.001m
    let searching = 0
  end
  destroy all
end

* a sample at a search limit prints no margin, which fails the row in signoff
if high_switches and low_fails
  let margin_mv = (centre - high)*1e3
  echo margin_mv = $&margin_mv
  echo lowest_switching_v = $&high
  echo tried $&runs supplies
else
  if high_switches
    echo failed: the sample still switched at the search limit of $&high V
  else
    echo failed: the sample switched at no VDD up to the search limit of $&low V
  end
end
.endc
.end
