* ERIPA transfer: output against input amplitude at six amplitudes

.include netlist/eripa.spice

* SUPPLY AND POWER-DOWN
* pd is released at 0.3 us through 1 kOhm with 5 ns edges.
Vdd vdd 0 {vdd}
Vpd pdsrc 0 pwl(0 {vdd} 0.3u {vdd} 0.305u 0)
Rpd pdsrc pd 1k

* CARRIER
* The amplitude rises in six steps, each placed on a zero crossing of the sine.
* The first level has 40 periods, because at ss the output settles from wake-up
* only about 3.5 us after pd falls. The others have 18: 8 to settle and 10 to
* average.
.param fc=6.78e6 tc={1/fc}
Venv env 0 pwl(0 0.030 {40*tc} 0.030 {40*tc+1n} 0.084 {58*tc} 0.084 {58*tc+1n} 0.138
+ {76*tc} 0.138 {76*tc+1n} 0.192 {94*tc} 0.192 {94*tc+1n} 0.246 {112*tc} 0.246
+ {112*tc+1n} 0.300 {130*tc} 0.300)
Bsp sp 0 V = 0.9 + 0.5*v(env)*sin(2*pi*fc*time)
Bsn sn 0 V = 0.9 - 0.5*v(env)*sin(2*pi*fc*time)
Rsp sp inp 1k
Rsn sn inn 1k

* DETECTOR
Xdut inp inn pd out vdd 0 eripa
Cload out 0 1p

.control
set num_threads=1
save v(out) v(env)
tran 0.5n 19.18u

let tc = 1/6.78e6
let ends = vector(6)
let ends[0] = 40
let ends[1] = 58
let ends[2] = 76
let ends[3] = 94
let ends[4] = 112
let ends[5] = 130
let amps = vector(6)
let amps[0] = 30
let amps[1] = 84
let amps[2] = 138
let amps[3] = 192
let amps[4] = 246
let amps[5] = 300
let failed = 0

* MEAN OUTPUT OVER TEN PERIODS AT EACH LEVEL
* drift_mv is the mean of the window's second half less that of its first half,
* so a level that is still settling shows in the log.
let k = 0
repeat 6
  let t2 = ends[k]*tc
  let t1 = t2 - 10*tc
  let tm = t2 - 5*tc
  let outavg = -1
  let firstavg = -1
  let lastavg = -1
  meas tran outavg avg v(out) from=$&t1 to=$&t2
  meas tran firstavg avg v(out) from=$&t1 to=$&tm
  meas tran lastavg avg v(out) from=$&tm to=$&t2
  if outavg = -1 | firstavg = -1 | lastavg = -1
    let failed = failed + 1
  end
  let outmv = 1000*outavg
  let driftmv = 1000*(lastavg - firstavg)
  let amp = amps[k]
  echo "out_mv_$&amp = $&outmv"
  echo "drift_mv_$&amp = $&driftmv"
  let k = k + 1
end
if failed > 0
  echo "transfer_error: $&failed output means missing"
  quit 1
end
.endc

.end
