* ERIPA hold tracking loop: loop gain and phase margin at X

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vpd pd 0 0
Xbias pd nbias ncas pbias pcas bias_ok vdd 0 eripa_bias

* HOLD IN TRACK
* vc1 high and vc2 low set the latch, so one holder is on T. pol selects
* IL_low alone or IL_low with IL_high.
Vvc1 vc1 0 {vdd}
Vvc2 vc2 0 0
Vpol pol 0 0
Vlost lost 0 0
Iin 0 x dc 7.6u ac 1
Xhold x pol vc1 vc2 lost out pd bias_ok nbias ncas pbias pcas vdd 0 eripa_hold
Cload out 0 1p

.control
set num_threads=1

* LOOP GAIN
* The AC current into X returns through M1A as gm1 times v(t). At low
* frequency the loop gain is high and the return equals the input, which
* gives gm1, so the closed loop is H = v(t)/v(t) at 100 Hz and the loop
* gain is H/(1 - H), with 1e-12 added so the first point stays finite. The cascode of M1A is counted in the return path.
let pm = vector(4)
let fc = vector(4)
let currents = vector(2)
let currents[0] = 0.76e-6
let currents[1] = 7.6e-6
let polarity = vector(2)
let polarity[0] = 0
let polarity[1] = 1
let failed = 0
let n = 0
let i = 0
repeat 2
  let idc = currents[i]
  alter @iin[dc] = $&idc
  let j = 0
  repeat 2
    let vpol = polarity[j]*1.8
    alter @vpol[dc] = $&vpol
    ac dec 40 100 10g
    let h = v(xhold.t)/v(xhold.t)[0]
    let loop = h/(1 - h + 1e-12)
    let mag = abs(loop)
    let phase = 180/pi*cph(loop)
    let fcross = -1
    meas ac fcross when mag=1 fall=last
    if fcross < 0
      let failed = failed + 1
    else
      let phcross = 0
      meas ac phcross find phase at=$&fcross
      * cph can start on another branch, so the margin is brought into -180 to 180
      let margin = 180 + phcross
      while margin > 180
        let margin = margin - 360
      end
      while margin <= -180
        let margin = margin + 360
      end
      let pm[n] = margin
      let fc[n] = fcross
    end
    let n = n + 1
    let j = j + 1
  end
  let i = i + 1
end

if failed > 0
  echo "holdloop_error: $&failed loop gains never cross unity"
  quit 1
end

let pm_low_30 = pm[0]
let pm_high_30 = pm[1]
let pm_low_300 = pm[2]
let pm_high_300 = pm[3]
let fc_mhz = fc*1e-6
let worst = vecmin(pm)
echo "pm_30_pol0_deg = $&pm_low_30"
echo "pm_30_pol1_deg = $&pm_high_30"
echo "pm_300_pol0_deg = $&pm_low_300"
echo "pm_300_pol1_deg = $&pm_high_300"
print fc_mhz
echo "pm_deg = $&worst"
.endc

.end
