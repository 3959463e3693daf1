ERIPA dual peak hold, capture of a clean rectified current

* SUPPLIES
* Each group of hold blocks has its own reference, as in the detector.
vsup vdd 0 {vdd}
vpd pd 0 pwl(0 {vdd} 0.3u {vdd} 0.305u 0)
xbias pd nbias ncas pbias pcas ok vdd 0 eripa_bias
xbiasab pd nbiasab ncasab pbiasab pcasab okab vdd 0 eripa_bias

* CONTROL AND POLARITY
* One pair takes the three lateness values in turn, because a pair for each made the bench
* take 13 min a corner on the extracted block. The control edges come 15 degrees after the
* current's peaks until sw1, 5 degrees until sw2 and 35 degrees after that. sw1 and sw2 lie
* half a period after a vc1 edge, where all three pulse pairs agree. Each lateness is read
* over a 1 us window moved by a whole number of periods, at least 1.4 us after its change,
* because at ss the held tenth settles with about 0.2 us.
.param fc=6.78e6 tc={1/fc} late={15/360/6.78e6} early={5/360/6.78e6} slow={35/360/6.78e6}
.param sw1={27.5*tc} sw2={44.5*tc}
vvc1m vc1m 0 pulse(0 {vdd} {0.75*tc+late} 1n 1n {tc/2-1n} {tc})
vvc2m vc2m 0 pulse({vdd} 0 {0.75*tc+late} 1n 1n {tc/2-1n} {tc})
vvc1e vc1e 0 pulse(0 {vdd} {0.75*tc+early} 1n 1n {tc/2-1n} {tc})
vvc2e vc2e 0 pulse({vdd} 0 {0.75*tc+early} 1n 1n {tc/2-1n} {tc})
vvc1s vc1s 0 pulse(0 {vdd} {0.75*tc+slow} 1n 1n {tc/2-1n} {tc})
vvc2s vc2s 0 pulse({vdd} 0 {0.75*tc+slow} 1n 1n {tc/2-1n} {tc})
bvc1 vc1 0 v = time < sw1 ? v(vc1m) : (time < sw2 ? v(vc1e) : v(vc1s))
bvc2 vc2 0 v = time < sw1 ? v(vc2m) : (time < sw2 ? v(vc2e) : v(vc2s))
vpol pol 0 pulse(0 {vdd} 0 1n 1n {tc/2-1n} {tc})
vlost lost 0 0

* CLEAN RECTIFIED CURRENTS, FULL SCALE AND ONE TENTH
bfull vdd xfull i = 0.03u + 7.6u*abs(sin(2*pi*fc*time))
btenth vdd xtenth i = 0.03u + 0.76u*abs(sin(2*pi*fc*time))
xfull xfull pol vc1 vc2 lost outfull pd ok nbias ncas pbias pcas vdd 0 eripa_hold
xtenth xtenth pol vc1 vc2 lost outtenth pd ok nbias ncas pbias pcas vdd 0 eripa_hold
cfull outfull 0 1p
ctenth outtenth 0 1p

* HOLDER A AGAINST HOLDER B
* A steady full-scale current is held by B (vc1 high from 1 us) and then by A (vc1 low
* 10.5 carrier periods later). Each output is read at the end of its phase, so the
* difference is the mismatch of the two holder paths.
* The two edges lie half a period apart against pol, as the positive and negative peaks
* do. The IL_high window follows q xor pol, so with edges at unrelated phases each holder
* takes T at a different point of the window's ripple, which read as a 7 % A/B difference.
vvc1ab vc1ab 0 pwl(0 0 1u 0 1.001u {vdd} {1u+10.5*tc} {vdd} {1.001u+10.5*tc} 0)
vvc2ab vc2ab 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 {1u+10.5*tc} 0 {1.001u+10.5*tc} {vdd})
iab vdd xab dc 7.6u
xab xab pol vc1ab vc2ab lost outab pd okab nbiasab ncasab pbiasab pcasab vdd 0 eripa_hold
cab outab 0 1p

* RL REPLICA
* Same res_high_po_0p69 and L as RL, biased near the full-scale output, so the gain can be
* divided by RL at this corner.
vrl rlp 0 0.3
xrl rlp 0 0 sky130_fd_pr__res_high_po_0p69 L=80.2 mult=1 m=1

* SOLVER
* KLU gives the default solver's figures to six digits here, in two thirds of the time.
.option klu

.control
set num_threads=1
save v(vdd) v(outfull) v(outtenth) v(outab) v(xfull) v(xfull.t) v(ok) i(vsup) i(vrl)
tran 0.2n 9.015u
let fail = 0

* SETTLED OUTPUTS
let of = -1
let ot = -1
let ofe = -1
let ote = -1
let ofs = -1
let ots = -1
let oab = -1
let oba = -1
let xmax = -1
let xmin = -1
let tmax = -1
let peak = -1
let isup = 1
let irl = 1
meas tran of avg v(outfull) from=3u to=4u
meas tran ot avg v(outtenth) from=3u to=4u
let e1 = 3e-6 + 17/6.78e6
let e2 = e1 + 1e-6
let s1 = 3e-6 + 34/6.78e6
let s2 = s1 + 1e-6
meas tran ofe avg v(outfull) from=$&e1 to=$&e2
meas tran ote avg v(outtenth) from=$&e1 to=$&e2
meas tran ofs avg v(outfull) from=$&s1 to=$&s2
meas tran ots avg v(outtenth) from=$&s1 to=$&s2
meas tran oba avg v(outab) from=2.4u to=2.5u
meas tran oab avg v(outab) from=3.9u to=4u
meas tran xmax max v(xfull) from=3u to=4u
meas tran xmin min v(xfull) from=3u to=4u
meas tran tmax max v(xfull.t) from=3u to=4u
meas tran peak max v(outfull) from=0.3u to=4u
meas tran isup avg i(vsup) from=3u to=4u
meas tran irl avg i(vrl) from=3u to=4u
let vnom = -1
meas tran vnom avg v(vdd) from=3u to=4u
if of <= 0 | ot <= 0 | ofe <= 0 | ote <= 0 | ofs <= 0 | ots <= 0 | oab <= 0 | oba <= 0
  echo "hold_error: an output measure is missing"
  quit 1
end
if xmax <= 0 | xmin <= 0 | tmax <= 0 | peak <= 0 | isup > 0 | irl >= 0 | vnom <= 0
  echo "hold_error: a measure is missing"
  quit 1
end

* FIGURES
* Gains are taken against the input's peak, 0.03 uA of rest current included. Against the
* amplitude alone a perfect hold would read a tenth 3.5 % high.
let gain_full = of/7.63e-3
let gain_tenth = ot/0.79e-3
let capture = 100*(gain_tenth/gain_full - 1)
let capture_early = 100*(ote/ofe*7.63/0.79 - 1)
let capture_late = 100*(ots/ofs*7.63/0.79 - 1)
let rl_kohm = -0.3/irl*1e-3
let current_gain = gain_full/rl_kohm
let ab = 100*(oab - oba)/(0.5*(oab + oba))
let headroom = vnom - xmax
let overshoot = 100*(peak/of - 1)
let iua = -1e6*isup
echo "hold_gain_full_kohm = $&gain_full"
echo "hold_gain_tenth_kohm = $&gain_tenth"
echo "hold_rl_kohm = $&rl_kohm"
echo "hold_current_gain = $&current_gain"
echo "hold_capture_error_pct = $&capture"
echo "hold_capture_error_5deg_pct = $&capture_early"
echo "hold_capture_error_35deg_pct = $&capture_late"
echo "hold_ab_difference_pct = $&ab"
echo "hold_x_max_v = $&xmax"
echo "hold_x_min_v = $&xmin"
echo "hold_x_headroom_v = $&headroom"
echo "hold_t_max_v = $&tmax"
echo "hold_overshoot_pct = $&overshoot"
echo "hold_bench_supply_ua = $&iua"
.endc

.end
