* ERIPA reference start-up after power-down release and after a supply ramp

* COPY A: steady supply, pd released at 2 us
va vdda 0 {vdd}
vpda pdsrc 0 pwl(0 {vdd} 2u {vdd} 2.005u 0)
rpda pdsrc pda 1k
xbiasa pda nbiasa ncasa pbiasa pcasa oka vdda 0 eripa_bias
xloada dla pbiasa vdda vdda sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vloada dla 0 0.9

* COPY B: pd low, supply ramped over 20 us
vb vddb 0 pwl(0 0 20u {vdd})
xbiasb 0 nbiasb ncasb pbiasb pcasb okb vddb 0 eripa_bias
xloadb dlb pbiasb vddb vddb sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vloadb dlb 0 0.9

.control
save i(vloada) i(vloadb) v(oka)
tran 2n 26u uic
let ia = i(vloada)
let ib = i(vloadb)
meas tran ia_final avg ia from=5.5u to=6u
meas tran ib_final avg ib from=25.5u to=26u
let erra = abs(ia - ia_final) - 0.05 * abs(ia_final)
let errb = abs(ib - ib_final) - 0.05 * abs(ib_final)
let tla = -1
let tlb = -1
meas tran tla when erra=0 cross=last
meas tran tlb when errb=0 cross=last
if tla < 0
  echo "startup: no settling point after power-down release"
  quit 1
end
if tlb < 0
  echo "startup: no settling point after the supply ramp"
  quit 1
end
let tpd = (tla - 2u) * 1e6
let tramp = (tlb - 20u) * 1e6
if tramp < 0
  let tramp = 0
end
let tstart = tpd
if tramp > tpd
  let tstart = tramp
end
let iu = abs(ia_final) * 1e6
echo "t_start_pd_us = $&tpd"
echo "t_start_ramp_us = $&tramp"
echo "t_start_us = $&tstart"
echo "i_ref_ua = $&iu"
.endc
.end
