ERIPA dual peak hold, capture of a clean rectified current

* SUPPLIES
vsup vdd 0 {vdd}
vpd pd 0 pwl(0 {vdd} 0.3u {vdd} 0.305u 0)
xbias pd nbias ncas pbias pcas ok vdd 0 eripa_bias

* CONTROL AND POLARITY, EDGES 15 DEGREES AFTER THE PEAKS
.param fc=6.78e6 tc={1/fc} late={15/360/6.78e6}
vvc1 vc1 0 pulse(0 {vdd} {0.75*tc+late} 1n 1n {tc/2-1n} {tc})
vvc2 vc2 0 pulse({vdd} 0 {0.75*tc+late} 1n 1n {tc/2-1n} {tc})
vpol pol 0 pulse(0 {vdd} 0 1n 1n {tc/2-1n} {tc})
vlost lost 0 0

* CLEAN RECTIFIED CURRENTS, FULL SCALE AND ONE TENTH
bfull vdd xfull i = 0.03u + 7.6u*abs(sin(2*pi*fc*time))
btenth vdd xtenth i = 0.03u + 0.76u*abs(sin(2*pi*fc*time))
xfull xfull pol vc1 vc2 lost outfull pd ok nbias ncas pbias pcas vdd 0 eripa_hold
xtenth xtenth pol vc1 vc2 lost outtenth pd ok nbias ncas pbias pcas vdd 0 eripa_hold
cfull outfull 0 1p
ctenth outtenth 0 1p

.control
set num_threads=1
save v(vdd) v(outfull) v(outtenth) v(xfull) v(xtenth) v(xfull.t) v(ok) i(vsup)
tran 0.2n 4u
let fail = 0

* SETTLED OUTPUTS
let of = -1
let ot = -1
let xmax = -1
let xmin = -1
let tmax = -1
let peak = -1
let isup = 1
meas tran of avg v(outfull) from=3u to=4u
meas tran ot avg v(outtenth) from=3u to=4u
meas tran xmax max v(xfull) from=3u to=4u
meas tran xmin min v(xfull) from=3u to=4u
meas tran tmax max v(xfull.t) from=3u to=4u
meas tran peak max v(outfull) from=0.3u to=4u
meas tran isup avg i(vsup) from=3u to=4u
let vnom = -1
meas tran vnom avg v(vdd) from=3u to=4u
if of <= 0 | ot <= 0 | xmax <= 0 | xmin <= 0 | tmax <= 0 | peak <= 0 | isup > 0
  echo "hold_error: a measure is missing"
  quit 1
end

* FIGURES
let gain_full = of/7.6e-3
let gain_tenth = ot/0.76e-3
let capture = 100*(gain_tenth/gain_full - 1)
let headroom = vnom - xmax
let overshoot = 100*(peak/of - 1)
let iua = -1e6*isup
echo "hold_gain_full_kohm = $&gain_full"
echo "hold_gain_tenth_kohm = $&gain_tenth"
echo "hold_capture_error_pct = $&capture"
echo "hold_x_max_v = $&xmax"
echo "hold_x_min_v = $&xmin"
echo "hold_x_headroom_v = $&headroom"
echo "hold_t_max_v = $&tmax"
echo "hold_overshoot_pct = $&overshoot"
echo "hold_bench_supply_ua = $&iua"
.endc

.end
