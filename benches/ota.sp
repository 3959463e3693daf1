ERIPA OTA block testbench

* SUPPLIES
Vdd vdd 0 {vdd}
Vota vdd_ota 0 {vdd}
Vpd pd 0 dc 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)

* BIAS AND DUT
Xbias pd nbias ncas pbias pcas bias_ok vdd 0 eripa_bias
Xdut inp inn ip in pd nbias ncas pbias pcas vdd_ota 0 eripa_ota

* INPUT THROUGH 1 KOHM PER SIDE
Vcm cm 0 0.9
Vvid vid 0 dc 0 ac 1
Ep srcp cm vid 0 0.5
En srcn cm vid 0 -0.5
Rsp srcp inp 1k
Rsn srcn inn 1k

* OUTPUTS HELD AT THE RECTIFIER REST VOLTAGE
Vip ip 0 0.75
Vin in 0 0.75

* REPLICA OF RDEG, BIASED NEAR THE PAIR SOURCES
XRrep rep1 rep2 0 sky130_fd_pr__res_high_po_0p69 L=69.66
Vrep1 rep1 0 0.475
Vrep2 rep2 0 0.425

.control
save vid i(Vip) i(Vin) i(Vota) i(Vrep2)

* TRANSFER
dc Vvid -0.3 0.3 0.001
let gip = deriv(i(Vip))
let gin = deriv(i(Vin))
meas dc gout find gip at=0
meas dc ginn find gin at=0
meas dc ioff find i(Vip) at=0
meas dc ioffn find i(Vin) at=0
meas dc ipos find i(Vip) at=0.3
meas dc ineg find i(Vip) at=-0.3
meas dc iota find i(Vota) at=0
meas dc irep find i(Vrep2) at=0
let dpos = ipos - ioff
let dneg = ineg - ioff
let compress = 100*(1 - dpos/(0.3*gout))
let asym = 100*abs(dpos + dneg)/dpos
let gout_us = gout*1e6
let ioff_ua = ioff*1e6
let i_ua = -iota*1e6
let gin_us = -ginn*1e6
let ioffn_ua = ioffn*1e6
set ota_gout_us = "$&gout_us"
set ota_ioff_ua = "$&ioff_ua"
set ota_compress_pct = "$&compress"
set ota_asym_pct = "$&asym"
set ota_i_ua = "$&i_ua"
set ota_gout_in_us = "$&gin_us"
set ota_ioff_in_ua = "$&ioffn_ua"
let rdeg = 0.05/irep
let bgm_rdeg = gout*rdeg
let rdeg_kohm = rdeg/1000
set ota_bgm_rdeg = "$&bgm_rdeg"
set ota_rdeg_kohm = "$&rdeg_kohm"

* OUTPUT RESISTANCE
dc Vip 0.55 0.95 0.005
let gop = deriv(i(Vip))
meas dc g075 find gop at=0.75
meas dc g055 find gop at=0.55
meas dc g095 find gop at=0.95
let rout = -1e-6/g075
let rout055 = -1e-6/g055
let rout095 = -1e-6/g095
set ota_rout_mohm = "$&rout"
set ota_rout055_mohm = "$&rout055"
set ota_rout095_mohm = "$&rout095"

* PHASE AT 6.78 MHZ
ac lin 1 6.78e6 6.78e6
let lag = -180/pi*cph(i(Vip))
set ota_lag_deg = "$&lag"

* POWER-DOWN, THEN START-UP OF THE CONSTANT-GM CORE
* pd falls at 2 us. The start figure is the time from then until the OTA supply current
* stays within 5 % of the value it settles to, which the DC sweep above also gives.
* Gear integration here, because the trapezoidal rule rings on the supply current
* by 12 % from step to step while every node is settled.
option method=gear
tran 10n 8u
meas tran ipd avg i(Vota) from=1u to=2u
meas tran irun avg i(Vota) from=7u to=8u
let ipd_ua = -ipd*1e6
set ota_ipd_ua = "$&ipd_ua"
let ilo = 1.05*irun
let ihi = 0.95*irun
let tlast = 2.01u
let tlo = 0
let thi = 0
meas tran tlo when i(Vota)=ilo cross=last
meas tran thi when i(Vota)=ihi cross=last
if thi < 2.01u
  echo "ota_error: supply current never reached 95 % of its final value after pd fell"
  quit 1
end
if tlo > tlast
  let tlast = tlo
end
if thi > tlast
  let tlast = thi
end
let start_us = (tlast - 2.01u)*1e6
let start_ratio = -irun*1e6/$ota_i_ua
if start_ratio < 0.95 | start_ratio > 1.05
  echo "ota_error: current after start-up differs from the operating point by more than 5 %"
  quit 1
end
set ota_start_us = "$&start_us"
set ota_start_ratio = "$&start_ratio"

echo "ota_gout_us = $ota_gout_us"
echo "ota_ioff_ua = $ota_ioff_ua"
echo "ota_compress_pct = $ota_compress_pct"
echo "ota_asym_pct = $ota_asym_pct"
echo "ota_lag_deg = $ota_lag_deg"
echo "ota_rout_mohm = $ota_rout_mohm"
echo "ota_i_ua = $ota_i_ua"
echo "ota_ipd_ua = $ota_ipd_ua"
echo "ota_gout_in_us = $ota_gout_in_us"
echo "ota_ioff_in_ua = $ota_ioff_in_ua"
echo "ota_rout055_mohm = $ota_rout055_mohm"
echo "ota_rout095_mohm = $ota_rout095_mohm"
echo "ota_bgm_rdeg = $ota_bgm_rdeg"
echo "ota_rdeg_kohm = $ota_rdeg_kohm"
echo "ota_start_us = $ota_start_us"
echo "ota_start_ratio = $ota_start_ratio"
.endc

.end
