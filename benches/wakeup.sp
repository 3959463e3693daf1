* ERIPA wake-up from power-down and power-down current

.include netlist/eripa.spice

* SUPPLY AND POWER-DOWN
* pd is high from the start and falls at 2 us through 1 kOhm with 5 ns edges.
Vdd vdd 0 {vdd}
Vpd pdsrc 0 pwl(0 {vdd} 2u {vdd} 2.005u 0)
Rpd pdsrc pd 1k

* CARRIER, 300 MV PEAK
.param fc=6.78e6
Bsp sp 0 V = 0.9 + 0.15*sin(2*pi*fc*time)
Bsn sn 0 V = 0.9 - 0.15*sin(2*pi*fc*time)
Rsp sp inp 1k
Rsn sn inn 1k

* DETECTOR
Xdut inp inn pd out vdd 0 eripa
Cload out 0 1p

.control
set num_threads=1
save v(out) i(Vdd)
tran 0.5n 9u

let tc = 1/6.78e6
let tpd = 2.005e-6
let t3 = 9e-6 - 10*tc
let ipd = 1
let final = -1
let outpd = -1
meas tran ipd avg i(Vdd) from=1u to=2u
meas tran outpd max v(out) from=1u to=2u
meas tran final avg v(out) from=$&t3 to=9u
if ipd = 1 | final <= 0 | outpd = -1
  echo "wakeup_error: a measure is missing"
  quit 1
end

* WITHIN 2 PERCENT OF THE FINAL VALUE
let outside = abs(v(out) - final) - 0.02*final
let tlast = -1
meas tran tlast when outside=0 cross=last from=$&tpd
if tlast < tpd
  echo "wakeup_error: the output never enters the band"
  quit 1
end

let peak = -1
meas tran peak max v(out) from=$&tpd to=9u
let overshoot_pct = 100*(peak/final - 1)
let t_wake_us = 1e6*(tlast - tpd)
let i_pd_ua = -1e6*ipd
let out_pd_mv = 1000*outpd
let out_final_mv = 1000*final
echo "t_wake_us = $&t_wake_us"
echo "i_pd_ua = $&i_pd_ua"
echo "out_pd_mv = $&out_pd_mv"
echo "out_final_mv = $&out_final_mv"
echo "overshoot_pct = $&overshoot_pct"
.endc

.end
