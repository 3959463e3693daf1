* ERIPA reference and bias lines

vsup vdd 0 {vdd}
vpd pdsrc 0 pwl(0 {vdd} 2u {vdd} 2.005u 0)
rpd pdsrc pd 1k
xbias pd nbias ncas pbias pcas ok vdd 0 eripa_bias

* UNIT LOADS
xln dln nbias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vln vdd dln 0
xlp dlp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vlp dlp 0 0.9

.control
save v(vdd) i(vsup) i(vln) i(vlp) v(nbias) v(ncas) v(pbias) v(pcas) v(ok)
tran 2n 4u uic
meas tran i_pd avg i(vsup) from=1u to=2u
meas tran i_on avg i(vsup) from=3.5u to=4u
meas tran i_n avg i(vln) from=3.5u to=4u
meas tran i_p avg i(vlp) from=3.5u to=4u
meas tran v_nbias avg v(nbias) from=3.5u to=4u
meas tran v_ncas avg v(ncas) from=3.5u to=4u
meas tran v_pbias avg v(pbias) from=3.5u to=4u
meas tran v_pcas avg v(pcas) from=3.5u to=4u
meas tran v_vdd avg v(vdd) from=3.5u to=4u
meas tran v_ok avg v(ok) from=3.5u to=4u
let ipd = -i_pd * 1e6
let ion = (-i_on - i_n - i_p) * 1e6
let iun = i_n * 1e6
let iup = i_p * 1e6
let vsgp = v_vdd - v_pbias
let vsgc = v_vdd - v_pcas
echo "bias_iu_n_ua = $&iun"
echo "bias_iu_p_ua = $&iup"
echo "bias_nbias_v = $&v_nbias"
echo "bias_ncas_v = $&v_ncas"
echo "bias_pbias_vsg = $&vsgp"
echo "bias_pcas_vsg = $&vsgc"
echo "bias_ok_v = $&v_ok"
echo "bias_i_ua = $&ion"
echo "bias_ipd_ua = $&ipd"
.endc
.end
