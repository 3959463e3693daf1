ERIPA rectifier block testbench

* SUPPLIES
Vdd vdd 0 {vdd}
Vota vdd_ota 0 {vdd}
Vrect vdd_rect 0 {vdd}
Vaux vdd_aux 0 {vdd}
Vpd pd 0 pwl(0 0 2.3u 0 2.305u {vdd})

* BIAS
Xbias pd nbias ncas pbias pcas bias_ok vdd 0 eripa_bias

* CARRIER, 6.78 MHZ FROM 0.5 US
.param fc=6.78e6 ton=0.5u
Bvid vid 0 V = 0.3*sin(2*pi*fc*(time-ton))*u(time-ton)
Bvid30 vid30 0 V = 0.03*sin(2*pi*fc*(time-ton))*u(time-ton)

* FULL SCALE, LOAD AT 1.1 V, THEN 0.9 V, THEN VDD - 0.35 V
* The steps fall between carrier periods 6 and 7 and between 9 and 10.
Bsp srcp 0 V = 0.9 + 0.5*v(vid)
Bsn srcn 0 V = 0.9 - 0.5*v(vid)
Rsp srcp inp 1k
Rsn srcn inn 1k
Xota inp inn ipo ino pd nbias ncas pbias pcas vdd_ota 0 eripa_ota
Vmip ipo ip 0
Vmin ino in 0
Xrect ip in irect pol pd nbias ncas pbias pcas vdd_rect 0 eripa_rect
Vload irect 0 pwl(0 1.1 1.4u 1.1 1.41u 0.9 1.85u 0.9 1.86u {vdd-0.35})
Cload irect 0 0.1p
Cpol pol 0 10f

* 30 MV, LOAD AT 1.1 V
Bsp30 srcp30 0 V = 0.9 + 0.5*v(vid30)
Bsn30 srcn30 0 V = 0.9 - 0.5*v(vid30)
Rsp30 srcp30 inp30 1k
Rsn30 srcn30 inn30 1k
Xota30 inp30 inn30 ip30 in30 pd nbias ncas pbias pcas vdd_ota 0 eripa_ota
Xrect30 ip30 in30 irect30 pol30 pd nbias ncas pbias pcas vdd_aux 0 eripa_rect
Vload30 irect30 0 1.1
Cload30 irect30 0 0.1p
Cpol30 pol30 0 10f

.control
set num_threads=1
save i(Vmip) i(Vmin) v(vid) v(ip) v(in) v(ip30) v(in30) v(pol) v(pol30) v(bias_ok) i(Vrect) i(Vload) i(Vload30)
tran 0.2n 2.7u

* WINDOWS, PERIODS 4 AND 5 AT 1.1 V, 7 AND 8 AT 0.9 V, 10 AND 11 AT VDD - 0.35 V
let period = 1/6.78e6
let t4 = 0.5u + 4*period
let t6 = 0.5u + 6*period
let t7 = 0.5u + 7*period
let t9 = 0.5u + 9*period
let t10 = 0.5u + 10*period
let t12 = 0.5u + 12*period
let tpos = t4 + period/16
let tposend = tpos + period/2
let tnegend = tposend + period/2
let tpkpos = t4 + period/4
let tpkneg = t4 + 3*period/4
let tcrossup = t4
let tcrossdn = t4 + period/2
let tdup = tcrossup - period/8
let tddn = tcrossdn - period/8
let lim = 1e30
let bad = 0

* REST AND IDLE
let okv = lim
meas tran okv avg v(bias_ok) from=0.3u to=0.5u
let rest_ip = lim
let rest_in = lim
let rest_ip30 = lim
let rest_in30 = lim
let ires = lim
meas tran rest_ip avg v(ip) from=0.3u to=0.5u
meas tran rest_in avg v(in) from=0.3u to=0.5u
meas tran rest_ip30 avg v(ip30) from=0.3u to=0.5u
meas tran rest_in30 avg v(in30) from=0.3u to=0.5u
meas tran ires avg i(Vload) from=0.3u to=0.5u

* INPUT EXCURSION
let ipmax = lim
let ipmin = lim
let inmax = lim
let inmin = lim
let ipmax30 = lim
let ipmin30 = lim
let inmax30 = lim
let inmin30 = lim
meas tran ipmax max v(ip) from=$&t4 to=$&t6
meas tran ipmin min v(ip) from=$&t4 to=$&t6
meas tran inmax max v(in) from=$&t4 to=$&t6
meas tran inmin min v(in) from=$&t4 to=$&t6
meas tran ipmax30 max v(ip30) from=$&t4 to=$&t6
meas tran ipmin30 min v(ip30) from=$&t4 to=$&t6
meas tran inmax30 max v(in30) from=$&t4 to=$&t6
meas tran inmin30 min v(in30) from=$&t4 to=$&t6

* PEAKS AND LAG
let pkpos = lim
let pkneg = lim
let pkpos30 = lim
let pkneg30 = lim
let tmaxpos = lim
let tmaxneg = lim
meas tran pkpos max i(Vload) from=$&tpos to=$&tposend
meas tran pkneg max i(Vload) from=$&tposend to=$&tnegend
meas tran pkpos30 max i(Vload30) from=$&tpos to=$&tposend
meas tran pkneg30 max i(Vload30) from=$&tposend to=$&tnegend
meas tran tmaxpos max_at i(Vload) from=$&tpos to=$&tposend
meas tran tmaxneg max_at i(Vload) from=$&tposend to=$&tnegend
let tmaxpos30 = lim
let tmaxneg30 = lim
meas tran tmaxpos30 max_at i(Vload30) from=$&tpos to=$&tposend
meas tran tmaxneg30 max_at i(Vload30) from=$&tposend to=$&tnegend

* OTA OUTPUT AT THE VID PEAKS, HALF THE DIFFERENCE OF ITS TWO OUTPUT CURRENTS
* Taken at the vid peak rather than as a maximum, because the commutator's switching
* edges put short spikes on both currents at each zero crossing.
let sdiff = (i(Vmip) - i(Vmin))/2
let spos = lim
let sneg = lim
meas tran spos find sdiff at=$&tpkpos
meas tran sneg find sdiff at=$&tpkneg

* COMPLIANCE
let pklo = lim
let pkhi = lim
meas tran pklo max i(Vload) from=$&t7 to=$&t9
meas tran pkhi max i(Vload) from=$&t10 to=$&t12

* POLARITY EDGES
let tr1 = lim
let tr2 = lim
let tf1 = lim
let tf2 = lim
let tr1s = lim
let tr2s = lim
let tf1s = lim
let tf2s = lim
meas tran tr1 when v(pol)=0.9 rise=1 td=$&tdup
meas tran tr2 when v(pol)=0.9 rise=2 td=$&tdup
meas tran tf1 when v(pol)=0.9 fall=1 td=$&tddn
meas tran tf2 when v(pol)=0.9 fall=2 td=$&tddn
meas tran tr1s when v(pol30)=0.9 rise=1 td=$&tdup
meas tran tr2s when v(pol30)=0.9 rise=2 td=$&tdup
meas tran tf1s when v(pol30)=0.9 fall=1 td=$&tddn
meas tran tf2s when v(pol30)=0.9 fall=2 td=$&tddn

* CURRENTS
let irun = lim
let ipd = lim
let irectpd = lim
let polpd = lim
meas tran irun avg i(Vrect) from=$&t4 to=$&t6
meas tran ipd avg i(Vrect) from=2.5u to=2.7u
meas tran irectpd max i(Vload) from=2.5u to=2.7u
meas tran polpd max v(pol) from=2.5u to=2.7u

* CHECKS
* A window outside the run gives zero instead of failing, so each figure also gets a range check.
if okv < 1.5
  echo "rect_error: bias_ok low before the carrier"
  let bad = 1
end

let e1 = ipmax - rest_ip
let e2 = rest_ip - ipmin
let exc_ip = 1000*e1
if e2 > e1
  let exc_ip = 1000*e2
end
let e1 = inmax - rest_in
let e2 = rest_in - inmin
let exc_in = 1000*e1
if e2 > e1
  let exc_in = 1000*e2
end
let e1 = ipmax30 - rest_ip30
let e2 = rest_ip30 - ipmin30
let exc_ip30 = 1000*e1
if e2 > e1
  let exc_ip30 = 1000*e2
end
let e1 = inmax30 - rest_in30
let e2 = rest_in30 - inmin30
let exc_in30 = 1000*e1
if e2 > e1
  let exc_in30 = 1000*e2
end
if rest_ip < 0.5 | rest_ip > 1 | rest_in < 0.5 | rest_in > 1
  echo "rect_error: input rest outside 0.5 to 1 V"
  let bad = 1
end
if rest_ip30 < 0.5 | rest_ip30 > 1 | rest_in30 < 0.5 | rest_in30 > 1
  echo "rect_error: input rest outside 0.5 to 1 V at 30 mV"
  let bad = 1
end
if ipmax > 2 | inmax > 2 | ipmax30 > 2 | inmax30 > 2 | ipmin < 0.1 | inmin < 0.1 | ipmin30 < 0.1 | inmin30 < 0.1
  echo "rect_error: input excursion not measured"
  let bad = 1
end

if ires > 1e-5 | ires < -1e-5
  echo "rect_error: ires not measured"
  let bad = 1
end

if pkpos > 1e-4 | pkneg > 1e-4 | pkpos30 > 1e-4 | pkneg30 > 1e-4 | pkpos < 1e-8 | pkneg < 1e-8 | pkpos30 < 1e-8 | pkneg30 < 1e-8
  echo "rect_error: irect peaks not measured"
  let bad = 1
end

* a maximum at the edge of its window is no peak
let lagpos = 360*(tmaxpos - tpkpos)/period
let lagneg = 360*(tmaxneg - tpkneg)/period
if tmaxpos < tpos + 1n | tmaxpos > tposend - 1n | tmaxneg < tposend + 1n | tmaxneg > tnegend - 1n
  echo "rect_error: irect peak time not found"
  let bad = 1
end
let lagpos30 = 360*(tmaxpos30 - tpkpos)/period
let lagneg30 = 360*(tmaxneg30 - tpkneg)/period
if tmaxpos30 < tpos + 1n | tmaxpos30 > tposend - 1n | tmaxneg30 < tposend + 1n | tmaxneg30 > tnegend - 1n
  echo "rect_error: irect peak time at 30 mV not found"
  let bad = 1
end

if spos > 1e-4 | spos < 1e-8 | sneg < -1e-4 | sneg > -1e-8
  echo "rect_error: OTA output peaks not measured"
  let bad = 1
end

if pklo > 1e-4 | pkhi > 1e-4 | pklo < 1e-8 | pkhi < 1e-8
  echo "rect_error: compliance peaks not measured"
  let bad = 1
end
let compliance = 100*abs(pklo - pkhi)/pklo
let halves = 200*abs(pkpos - pkneg)/(pkpos + pkneg)
let gain = (pkpos + pkneg)/(spos - sneg)

* pol edges, and no second edge within three quarters of a period
let d1 = tr1 - tcrossup
let d2 = tf1 - tcrossdn
let d3 = tr1s - tcrossup
let d4 = tf1s - tcrossdn
let poldelay = abs(d1)
if abs(d2) > poldelay
  let poldelay = abs(d2)
end
if abs(d3) > poldelay
  let poldelay = abs(d3)
end
if abs(d4) > poldelay
  let poldelay = abs(d4)
end
if poldelay > period/4
  echo "rect_error: pol edge missing or late"
  let bad = 1
end
let quarter = 0.75*period
if tr2 - tr1 < quarter | tf2 - tf1 < quarter | tr2s - tr1s < quarter | tf2s - tf1s < quarter
  echo "rect_error: pol chatter"
  let bad = 1
end

if irun > 0 | irun < -1e-3 | ipd > 1e-6 | ipd < -1e-3
  echo "rect_error: supply current not measured"
  let bad = 1
end
if irectpd > 1e-9 | polpd > 0.1
  echo "rect_error: irect or pol not off in power-down"
  let bad = 1
end

* FIGURES
if bad > 0
  quit 1
end
let ires_ua = 1e6*ires
let pkpos_ua = 1e6*pkpos
let pkneg_ua = 1e6*pkneg
let pkpos30_ua = 1e6*pkpos30
let pkneg30_ua = 1e6*pkneg30
let poldelay_ns = 1e9*poldelay
let i_ua = -1e6*irun
let ipd_ua = -1e6*ipd
let rest_mv = 1000*rest_ip
echo "rect_exc_ip_300_mv = $&exc_ip"
echo "rect_exc_in_300_mv = $&exc_in"
echo "rect_exc_ip_30_mv = $&exc_ip30"
echo "rect_exc_in_30_mv = $&exc_in30"
echo "rect_rest_mv = $&rest_mv"
echo "rect_ires_ua = $&ires_ua"
echo "rect_peak_pos_300_ua = $&pkpos_ua"
echo "rect_peak_neg_300_ua = $&pkneg_ua"
echo "rect_peak_pos_30_ua = $&pkpos30_ua"
echo "rect_peak_neg_30_ua = $&pkneg30_ua"
echo "rect_lag_pos_deg = $&lagpos"
echo "rect_lag_neg_deg = $&lagneg"
echo "rect_lag_pos_30_deg = $&lagpos30"
echo "rect_lag_neg_30_deg = $&lagneg30"
let lagmax = max(max(lagpos, lagneg), max(lagpos30, lagneg30))
echo "rect_lag_max_deg = $&lagmax"
echo "rect_pol_delay_ns = $&poldelay_ns"
echo "rect_compliance_pct = $&compliance"
echo "rect_halves_pct = $&halves"
echo "rect_gain = $&gain"
echo "rect_i_ua = $&i_ua"
echo "rect_ipd_ua = $&ipd_ua"
.endc

.end
