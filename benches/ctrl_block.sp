eripa_ctrl drawn block testbench, control path lateness on the extracted netlist

* SUPPLIES
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Vss vss 0 0
Vhalf half 0 {vdd/2}

* BIAS
* Diode-connected copies of the unit devices of eripa_bias, each fed with Iu.
.param iu=5.5u
Inb vdd nbias {iu}
XMNNB nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W'
Inc vdd ncas {iu}
XMNNC ncas ncas vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W'
Ipb pbias vss {iu}
XMPPB pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W'
Ipc pcas vss {iu}
XMPPC pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=1.5 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W'
Cnb nbias vss 1p
Cpb pbias vdd 1p

* CARRIER
* 30 mV for 20 periods, 300 mV for 20, then off, as the OTA drives the block.
.param fc=6.78e6 tc={1/fc}
Venv env 0 PWL(0 0.03 {20*tc} 0.03 {20*tc+1n} 0.3 {40*tc} 0.3 {40*tc+1n} 0)
Bsp sp 0 V = 0.9 + 0.5*v(env)*sin(2*pi*fc*time)
Bsn sn 0 V = 0.9 - 0.5*v(env)*sin(2*pi*fc*time)
Rsp sp inp 1k
Rsn sn inn 1k
Vpd pd 0 0

* BLOCK
Xctrl inp inn vc1 vc2 lost pd nbias ncas pbias pcas vddc vss eripa_ctrl
Cl1 vc1 0 20f
Cl2 vc2 0 20f
Cll lost 0 10f

.control
set num_threads=1
option method=gear
save v(vc1) v(vc2) v(half) i(Vddc)
tran 0.2n 6u
let tc = 1/6.78e6
let vh = v(half)[0]
let fail = 0

* LATENESS
* Each edge is taken after the start of its cycle and compared with the peak
* a quarter (positive) or three quarters (negative) of a period later.
let worst = vector(4)
let late_min = 1000
let late_max = -1000
let first = vector(2)
let first[0] = 10
let first[1] = 30
let amp = 0
repeat 2
  let w1 = 15
  let w2 = 15
  let k = first[amp]
  repeat 9
    let tpos = k*tc
    let tneg = (k+0.5)*tc
    let e1 = -1
    let e2 = -1
    let e3 = -1
    let e4 = -1
    meas tran e1 when v(vc1)=vh fall=1 td=$&tpos
    meas tran e2 when v(vc1)=vh rise=1 td=$&tneg
    meas tran e3 when v(vc2)=vh rise=1 td=$&tpos
    meas tran e4 when v(vc2)=vh fall=1 td=$&tneg
    if e1 < 0 | e2 < 0 | e3 < 0 | e4 < 0
      let fail = fail + 1
    end
    let d1 = (e1 - (k+0.25)*tc)/tc*360
    let d2 = (e2 - (k+0.75)*tc)/tc*360
    let d3 = (e3 - (k+0.25)*tc)/tc*360
    let d4 = (e4 - (k+0.75)*tc)/tc*360
    let dmin = min(min(d1, d2), min(d3, d4))
    let dmax = max(max(d1, d2), max(d3, d4))
    if dmin < late_min
      let late_min = dmin
    end
    if dmax > late_max
      let late_max = dmax
    end
    if abs(d1-15) > abs(w1-15)
      let w1 = d1
    end
    if abs(d2-15) > abs(w1-15)
      let w1 = d2
    end
    if abs(d3-15) > abs(w2-15)
      let w2 = d3
    end
    if abs(d4-15) > abs(w2-15)
      let w2 = d4
    end
    let k = k + 1
  end
  let worst[2*amp] = w1
  let worst[2*amp+1] = w2
  let amp = amp + 1
end

* CURRENT
let t1 = 30*tc
let t2 = 40*tc
let iop = 1
meas tran iop avg i(Vddc) from=$&t1 to=$&t2
let iop_ua = -iop*1e6
let late1_30 = worst[0]
let late2_30 = worst[1]
let late1_300 = worst[2]
let late2_300 = worst[3]
echo block_late_min_deg = $&late_min
echo block_late_max_deg = $&late_max
echo block_late1_30_deg = $&late1_30
echo block_late2_30_deg = $&late2_30
echo block_late1_300_deg = $&late1_300
echo block_late2_300_deg = $&late2_300
echo block_i_ua = $&iop_ua
echo block_failed_measures = $&fail
if fail > 0
  echo "ctrl_block_error: $&fail measures missing"
  quit 1
end
.endc

.end
