* ERIPA output disturbance from a 50 mV, 1 MHz square wave on vdd

.include netlist/eripa.spice

* SUPPLY AND POWER-DOWN
* The wave starts at 5.0 us plus dly, after the output has settled from wake-up
* at every corner. Until then the disturbed runs sit at the low level. The reference
* run has amp=0. Each delayed run moves every supply edge against the carrier.
.param amp=0.025 dly=0
Vdd vdd 0 pulse({vdd-amp} {vdd+amp} {5.0u+dly} 5n 5n 495n 1u)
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
save v(out)

* REFERENCE WITHOUT THE WAVE
alterparam amp=0
reset
tran 0.5n 8.05u
wrdata supply_ref.txt v(out)

* DELAYED RUNS
* Successive supply edges fall 0.39 carrier periods apart, so three periods
* put each edge polarity at three carrier phases. Delays of 0 to 30 ns in
* 5 ns steps fill the gaps between them to 5 ns over the half period.
* The runs are written out one by one, because a vector made with let
* belongs to the plot that was current and is lost at the next tran.
alterparam amp=0.025
alterparam dly=0n
reset
tran 0.5n 8.05u
wrdata supply_d0ns.txt v(out)

alterparam dly=5n
reset
tran 0.5n 8.05u
wrdata supply_d5ns.txt v(out)

alterparam dly=10n
reset
tran 0.5n 8.05u
wrdata supply_d10ns.txt v(out)

alterparam dly=15n
reset
tran 0.5n 8.05u
wrdata supply_d15ns.txt v(out)

alterparam dly=20n
reset
tran 0.5n 8.05u
wrdata supply_d20ns.txt v(out)

alterparam dly=25n
reset
tran 0.5n 8.05u
wrdata supply_d25ns.txt v(out)

alterparam dly=30n
reset
tran 0.5n 8.05u
wrdata supply_d30ns.txt v(out)

echo "supply_wave_start_us = 5.0"
echo "supply_runs = 7"
.endc

.end
