ERIPA dual peak hold alone, capture at a tenth of full scale

* SUPPLY AND CONTROLS
vsup vdd 0 {vdd}
vpd pd 0 pwl(0 {vdd} 0.3u {vdd} 0.305u 0)
vok ok 0 pwl(0 0 0.5u 0 0.505u {vdd})
.param fc=6.78e6 tc={1/fc} late={15/360/6.78e6}
vvc1 vc1 0 pulse(0 {vdd} {0.75*tc+late} 1n 1n {tc/2-1n} {tc})
vvc2 vc2 0 pulse({vdd} 0 {0.75*tc+late} 1n 1n {tc/2-1n} {tc})
vpol pol 0 pulse(0 {vdd} 0 1n 1n {tc/2-1n} {tc})
vlost lost 0 0

* BIAS LINES
* Iu into the unit diodes of eripa_bias, with its line decoupling.
.param iu=5.5u
inb vdd nbias dc {iu}
xnb nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xcnb nbias 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
inc vdd ncas dc {iu}
xnc ncas ncas 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xcnc ncas 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
ipb pbias 0 dc {iu}
xpb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xcpb vdd pbias sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
ipc pcas 0 dc {iu}
xpc pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xcpc vdd pcas sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1

* CLEAN RECTIFIED CURRENTS, FULL SCALE AND ONE TENTH
bfull vdd xfull i = 0.03u + 7.6u*abs(sin(2*pi*fc*time))
btenth vdd xtenth i = 0.03u + 0.76u*abs(sin(2*pi*fc*time))
xfull xfull pol vc1 vc2 lost outfull pd ok nbias ncas pbias pcas vdd 0 eripa_hold
xtenth xtenth pol vc1 vc2 lost outtenth pd ok nbias ncas pbias pcas vdd 0 eripa_hold
cfull outfull 0 1p
ctenth outtenth 0 1p

.control
set num_threads=1
save v(outfull) v(outtenth) v(nbias) v(pbias)
tran 0.2n 4u
let of = -1
let ot = -1
let vnb = -1
meas tran of avg v(outfull) from=3u to=4u
meas tran ot avg v(outtenth) from=3u to=4u
meas tran vnb avg v(nbias) from=3u to=4u
if of <= 0 | ot <= 0 | vnb <= 0
  echo "hold_block_error: a measure is missing"
  quit 1
end

* Gains against the input's peak, rest current included, as in the hold bench.
let gain_full = of/7.63e-3
let gain_tenth = ot/0.79e-3
let err_tenth = 100*(gain_tenth/gain_full - 1)
echo "gain_full_kohm = $&gain_full"
echo "gain_tenth_kohm = $&gain_tenth"
echo "err_tenth_pct = $&err_tenth"
.endc

.end
