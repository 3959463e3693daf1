ERIPA OTA block testbench

* SUPPLIES
Vdd vdd 0 {vdd}
Vota vdd_ota 0 {vdd}
Vpd pd 0 pwl(0 0 1u 0 1.01u {vdd})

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

.control
save vid i(Vip) i(Vin) i(Vota)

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

* POWER-DOWN
tran 10n 6u
meas tran ipd avg i(Vota) from=4u to=6u

let ipd_ua = -ipd*1e6
set ota_ipd_ua = "$&ipd_ua"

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
.endc

.end
