* ERIPA hold instant against the peak of the rectified current

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vpd pdsrc 0 pwl(0 {vdd} 0.3u {vdd} 0.305u 0)
Rpd pdsrc pd 1k
Xbias pd nbias ncas pbias pcas bias_ok vdd 0 eripa_bias

* CARRIER AT 300 AND 30 MV
.param fc=6.78e6
Bsp sp 0 V = 0.9 + 0.15*sin(2*pi*fc*time)
Bsn sn 0 V = 0.9 - 0.15*sin(2*pi*fc*time)
Rsp sp inp 1k
Rsn sn inn 1k
Bsp30 sp30 0 V = 0.9 + 0.015*sin(2*pi*fc*time)
Bsn30 sn30 0 V = 0.9 - 0.015*sin(2*pi*fc*time)
Rsp30 sp30 inp30 1k
Rsn30 sn30 inn30 1k

* SIGNAL AND CONTROL PATHS
* The rectifier output is held at 1.0 V, inside the range of X, so its
* current can be read. A current-controlled copy of it feeds a hold block,
* whose track switches give the hold instants.
Xota inp inn ip in pd nbias ncas pbias pcas vdd 0 eripa_ota
Xrect ip in irect pol pd nbias ncas pbias pcas vdd 0 eripa_rect
Vx irect 0 1.0
Xctrl inp inn vc1 vc2 lost pd nbias ncas pbias pcas vdd 0 eripa_ctrl
Fx 0 xh Vx 1
Xhold xh pol vc1 vc2 lost outh pd bias_ok nbias ncas pbias pcas vdd 0 eripa_hold
Cout outh 0 1p
Cvc1 vc1 0 15f
Cvc2 vc2 0 15f
Xota30 inp30 inn30 ip30 in30 pd nbias ncas pbias pcas vdd 0 eripa_ota
Xrect30 ip30 in30 irect30 pol30 pd nbias ncas pbias pcas vdd 0 eripa_rect
Vx30 irect30 0 1.0
Xctrl30 inp30 inn30 vc1_30 vc2_30 lost30 pd nbias ncas pbias pcas vdd 0 eripa_ctrl
Fx30 0 xh30 Vx30 1
Xhold30 xh30 pol30 vc1_30 vc2_30 lost30 outh30 pd bias_ok nbias ncas pbias pcas vdd 0 eripa_hold
Cout30 outh30 0 1p
Cvc1_30 vc1_30 0 15f
Cvc2_30 vc2_30 0 15f

.control
set num_threads=1
save i(Vx) i(Vx30) v(xhold.ta) v(xhold.tb) v(xhold30.ta) v(xhold30.tb)
tran 0.2n 3.4u

* MARGIN OVER SIX PERIODS
* Holder A holds the positive peaks (its switch drive ta falls) and holder B
* the negative ones (tb falls). The margin is the hold instant less the time
* of the current's peak in the same half cycle, in degrees.
let tc = 1/6.78e6
let vh = 0.9
let least = 1000
let most = -1000
let failed = 0
let copy = 0
repeat 2
  let k = 16
  repeat 6
    let half = 0
    repeat 2
      let t1 = (k + 0.5*half)*tc
      let t2 = t1 + 0.5*tc
      let tpeak = -1
      let ta = -1
      if copy = 0
        meas tran tpeak max_at i(Vx) from=$&t1 to=$&t2
        if half = 0
          meas tran ta when v(xhold.ta)=vh fall=1 td=$&t1
        else
          meas tran ta when v(xhold.tb)=vh fall=1 td=$&t1
        end
      else
        meas tran tpeak max_at i(Vx30) from=$&t1 to=$&t2
        if half = 0
          meas tran ta when v(xhold30.ta)=vh fall=1 td=$&t1
        else
          meas tran ta when v(xhold30.tb)=vh fall=1 td=$&t1
        end
      end
      if tpeak < t1 | ta < t1 | ta > t1 + 0.75*tc
        let failed = failed + 1
      else
        let margin = 360*(ta - tpeak)/tc
        let least = min(least, margin)
        let most = max(most, margin)
      end
      let half = half + 1
    end
    let k = k + 1
  end
  if copy = 0
    let least300 = least
    let most300 = most
    let least = 1000
    let most = -1000
  end
  let copy = copy + 1
end

if failed > 0
  echo "timing_error: $&failed edges or peaks missing"
  quit 1
end
let margin_min = min(least, least300)
let margin_max = max(most, most300)
echo "margin_300_min_deg = $&least300"
echo "margin_300_max_deg = $&most300"
echo "margin_30_min_deg = $&least"
echo "margin_30_max_deg = $&most"
echo "margin_min_deg = $&margin_min"
echo "margin_max_deg = $&margin_max"
.endc

.end
