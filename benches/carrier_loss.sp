* ERIPA output after the carrier stops

.include netlist/eripa.spice

* SUPPLY AND POWER-DOWN
Vdd vdd 0 {vdd}
Vpd pdsrc 0 pwl(0 {vdd} 0.3u {vdd} 0.305u 0)
Rpd pdsrc pd 1k

* CARRIER
* 300 mV until the zero crossing at 28 periods, then nothing.
.param fc=6.78e6 tc={1/fc}
Venv env 0 pwl(0 0.3 {28*tc} 0.3 {28*tc+1n} 0 {62*tc} 0)
Bsp sp 0 V = 0.9 + 0.5*v(env)*sin(2*pi*fc*time)
Bsn sn 0 V = 0.9 - 0.5*v(env)*sin(2*pi*fc*time)
Rsp sp inp 1k
Rsn sn inn 1k

* DETECTOR
Xdut inp inn pd out vdd 0 eripa
Cload out 0 1p

.control
set num_threads=1
save v(out)
tran 0.5n 9.15u

let tc = 1/6.78e6
let tstop = 28*tc
let t1 = tstop - 10*tc
let t3 = 57*tc
let t4 = 62*tc
let before = -1
let final = -1
meas tran before avg v(out) from=$&t1 to=$&tstop
meas tran final avg v(out) from=$&t3 to=$&t4
if before <= 0 | final = -1
  echo "carrier_loss_error: a measure is missing"
  quit 1
end

* BAND OF 3 MV INPUT-REFERRED AROUND THE NO-CARRIER OUTPUT
let gain = before/0.3
let band = 3e-3*gain
let outside = abs(v(out) - final) - band
let tlast = -1
meas tran tlast when outside=0 cross=last from=$&tstop
if tlast < tstop
  echo "carrier_loss_error: the output never enters the band"
  quit 1
end

let t_loss_us = 1e6*(tlast - tstop)
let out_idle_mv = 1000*final
echo "t_loss_us = $&t_loss_us"
echo "out_idle_mv = $&out_idle_mv"
.endc

.end
