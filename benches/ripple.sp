* ERIPA output ripple and operating current at 300 mV

.include netlist/eripa.spice

* SUPPLY AND POWER-DOWN
Vdd vdd 0 {vdd}
Vpd pdsrc 0 pwl(0 {vdd} 0.3u {vdd} 0.305u 0)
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
tran 0.2n 8.27u

* TWENTY PERIODS AFTER SETTLING
* The window opens 5.0 us after pd falls, because at ss the output is still
* rising from wake-up until about 4 us after pd falls.
let tc = 1/6.78e6
let t2 = 56*tc
let t1 = t2 - 20*tc
let outmax = -1
let outmin = -1
let outavg = -1
let isup = 1
meas tran outmax max v(out) from=$&t1 to=$&t2
meas tran outmin min v(out) from=$&t1 to=$&t2
meas tran outavg avg v(out) from=$&t1 to=$&t2
meas tran isup avg i(Vdd) from=$&t1 to=$&t2
if outmax = -1 | outmin = -1 | outavg <= 0 | isup >= 0
  echo "ripple_error: a measure is missing"
  quit 1
end

let ripple_pct = 100*(outmax - outmin)/outavg
let i_op_ua = -1e6*isup
let out_mv = 1000*outavg
echo "ripple_pct = $&ripple_pct"
echo "i_op_ua = $&i_op_ua"
echo "out_mv = $&out_mv"
.endc

.end
