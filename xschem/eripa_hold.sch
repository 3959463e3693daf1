v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by eripa_hold.py. Edit the script, not this file.} -600 -800 0 0 0.3 0.3 {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=irect}
C {iopin.sym} -600 -580 0 0 {name=p2 lab=pol}
C {iopin.sym} -600 -560 0 0 {name=p3 lab=vc1}
C {iopin.sym} -600 -540 0 0 {name=p4 lab=vc2}
C {iopin.sym} -600 -520 0 0 {name=p5 lab=lost}
C {iopin.sym} -600 -500 0 0 {name=p6 lab=out}
C {iopin.sym} -600 -480 0 0 {name=p7 lab=pd}
C {iopin.sym} -600 -460 0 0 {name=p8 lab=bias_ok}
C {iopin.sym} -600 -440 0 0 {name=p9 lab=nbias}
C {iopin.sym} -600 -420 0 0 {name=p10 lab=ncas}
C {iopin.sym} -600 -400 0 0 {name=p11 lab=pbias}
C {iopin.sym} -600 -380 0 0 {name=p12 lab=pcas}
C {iopin.sym} -600 -360 0 0 {name=p13 lab=vdd}
C {iopin.sym} -600 -340 0 0 {name=p14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN_pdb L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=pdb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {local pd buffer} 40 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP_pdb L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=pdb}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {local pd buffer} 440 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNA_relb L=0.25 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=relb}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=bias_ok}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=relb_n}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {reset until bias runs} 840 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNB_relb L=0.25 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=relb_n}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=pdb}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {reset until bias runs} 1240 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPA_relb L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l17 lab=relb}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=bias_ok}
C {lab_pin.sym} 1620 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vdd}
T {reset until bias runs} 1640 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MPB_relb L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l21 lab=relb}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=pdb}
C {lab_pin.sym} 2020 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vdd}
T {reset until bias runs} 2040 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MN_rel L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l25 lab=rel}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=relb}
C {lab_pin.sym} 2420 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 2420 0 0 1 {name=l28 lab=vss}
T {release} 2440 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MP_rel L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 30 0 1 {name=l29 lab=rel}
C {lab_pin.sym} 2780 0 0 0 {name=l30 lab=relb}
C {lab_pin.sym} 2820 -30 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 2820 0 0 1 {name=l32 lab=vdd}
T {release} 2840 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=MN_vc1b L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=l33 lab=vc1b}
C {lab_pin.sym} 3180 0 0 0 {name=l34 lab=vc1}
C {lab_pin.sym} 3220 30 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 3220 0 0 1 {name=l36 lab=vss}
T {control input} 3240 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=MP_vc1b L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 30 0 1 {name=l37 lab=vc1b}
C {lab_pin.sym} 3580 0 0 0 {name=l38 lab=vc1}
C {lab_pin.sym} 3620 -30 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 3620 0 0 1 {name=l40 lab=vdd}
T {control input} 3640 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 0 0 0 {name=MN_vc2b L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 1 {name=l41 lab=vc2b}
C {lab_pin.sym} 3980 0 0 0 {name=l42 lab=vc2}
C {lab_pin.sym} 4020 30 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 4020 0 0 1 {name=l44 lab=vss}
T {control input} 4040 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 0 0 0 {name=MP_vc2b L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 30 0 1 {name=l45 lab=vc2b}
C {lab_pin.sym} 4380 0 0 0 {name=l46 lab=vc2}
C {lab_pin.sym} 4420 -30 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 4420 0 0 1 {name=l48 lab=vdd}
T {control input} 4440 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNA_set L=0.25 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l49 lab=setb}
C {lab_pin.sym} -20 300 0 0 {name=l50 lab=vc1}
C {lab_pin.sym} 20 330 0 1 {name=l51 lab=set_n}
C {lab_pin.sym} 20 300 0 1 {name=l52 lab=vss}
T {set: vc1 high, vc2 low} 40 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MNB_set L=0.25 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l53 lab=set_n}
C {lab_pin.sym} 380 300 0 0 {name=l54 lab=vc2b}
C {lab_pin.sym} 420 330 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l56 lab=vss}
T {set: vc1 high, vc2 low} 440 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MPA_set L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 330 0 1 {name=l57 lab=setb}
C {lab_pin.sym} 780 300 0 0 {name=l58 lab=vc1}
C {lab_pin.sym} 820 270 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 820 300 0 1 {name=l60 lab=vdd}
T {set: vc1 high, vc2 low} 840 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MPB_set L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=l61 lab=setb}
C {lab_pin.sym} 1180 300 0 0 {name=l62 lab=vc2b}
C {lab_pin.sym} 1220 270 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1220 300 0 1 {name=l64 lab=vdd}
T {set: vc1 high, vc2 low} 1240 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MNA_rst L=0.25 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l65 lab=rstb}
C {lab_pin.sym} 1580 300 0 0 {name=l66 lab=vc1b}
C {lab_pin.sym} 1620 330 0 1 {name=l67 lab=rst_n}
C {lab_pin.sym} 1620 300 0 1 {name=l68 lab=vss}
T {reset: vc1 low, vc2 high} 1640 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MNB_rst L=0.25 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l69 lab=rst_n}
C {lab_pin.sym} 1980 300 0 0 {name=l70 lab=vc2}
C {lab_pin.sym} 2020 330 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2020 300 0 1 {name=l72 lab=vss}
T {reset: vc1 low, vc2 high} 2040 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 300 0 0 {name=MPA_rst L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 330 0 1 {name=l73 lab=rstb}
C {lab_pin.sym} 2380 300 0 0 {name=l74 lab=vc1b}
C {lab_pin.sym} 2420 270 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 2420 300 0 1 {name=l76 lab=vdd}
T {reset: vc1 low, vc2 high} 2440 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 300 0 0 {name=MPB_rst L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 330 0 1 {name=l77 lab=rstb}
C {lab_pin.sym} 2780 300 0 0 {name=l78 lab=vc2}
C {lab_pin.sym} 2820 270 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 2820 300 0 1 {name=l80 lab=vdd}
T {reset: vc1 low, vc2 high} 2840 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 300 0 0 {name=MNA_q L=0.25 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 270 0 1 {name=l81 lab=q}
C {lab_pin.sym} 3180 300 0 0 {name=l82 lab=setb}
C {lab_pin.sym} 3220 330 0 1 {name=l83 lab=q_n}
C {lab_pin.sym} 3220 300 0 1 {name=l84 lab=vss}
T {latch} 3240 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 300 0 0 {name=MNB_q L=0.25 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 270 0 1 {name=l85 lab=q_n}
C {lab_pin.sym} 3580 300 0 0 {name=l86 lab=qb}
C {lab_pin.sym} 3620 330 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 3620 300 0 1 {name=l88 lab=vss}
T {latch} 3640 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 300 0 0 {name=MPA_q L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 330 0 1 {name=l89 lab=q}
C {lab_pin.sym} 3980 300 0 0 {name=l90 lab=setb}
C {lab_pin.sym} 4020 270 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 4020 300 0 1 {name=l92 lab=vdd}
T {latch} 4040 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 300 0 0 {name=MPB_q L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 330 0 1 {name=l93 lab=q}
C {lab_pin.sym} 4380 300 0 0 {name=l94 lab=qb}
C {lab_pin.sym} 4420 270 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 4420 300 0 1 {name=l96 lab=vdd}
T {latch} 4440 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNA_qb L=0.25 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l97 lab=qb}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=rstb}
C {lab_pin.sym} 20 630 0 1 {name=l99 lab=qb_n}
C {lab_pin.sym} 20 600 0 1 {name=l100 lab=vss}
T {latch} 40 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MNB_qb L=0.25 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l101 lab=qb_n}
C {lab_pin.sym} 380 600 0 0 {name=l102 lab=q}
C {lab_pin.sym} 420 630 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l104 lab=vss}
T {latch} 440 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MPA_qb L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l105 lab=qb}
C {lab_pin.sym} 780 600 0 0 {name=l106 lab=rstb}
C {lab_pin.sym} 820 570 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 820 600 0 1 {name=l108 lab=vdd}
T {latch} 840 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MPB_qb L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l109 lab=qb}
C {lab_pin.sym} 1180 600 0 0 {name=l110 lab=q}
C {lab_pin.sym} 1220 570 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1220 600 0 1 {name=l112 lab=vdd}
T {latch} 1240 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MN_d1 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l113 lab=d1}
C {lab_pin.sym} 1580 600 0 0 {name=l114 lab=q}
C {lab_pin.sym} 1620 630 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1620 600 0 1 {name=l116 lab=vss}
T {non-overlap delay, L 0.5} 1640 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=MP_d1 L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 630 0 1 {name=l117 lab=d1}
C {lab_pin.sym} 1980 600 0 0 {name=l118 lab=q}
C {lab_pin.sym} 2020 570 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 2020 600 0 1 {name=l120 lab=vdd}
T {non-overlap delay, L 0.5} 2040 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=MN_d2 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l121 lab=qd}
C {lab_pin.sym} 2380 600 0 0 {name=l122 lab=d1}
C {lab_pin.sym} 2420 630 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 2420 600 0 1 {name=l124 lab=vss}
T {non-overlap delay, L 0.5} 2440 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 600 0 0 {name=MP_d2 L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 630 0 1 {name=l125 lab=qd}
C {lab_pin.sym} 2780 600 0 0 {name=l126 lab=d1}
C {lab_pin.sym} 2820 570 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 2820 600 0 1 {name=l128 lab=vdd}
T {non-overlap delay, L 0.5} 2840 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 600 0 0 {name=MN_d3 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 570 0 1 {name=l129 lab=d3}
C {lab_pin.sym} 3180 600 0 0 {name=l130 lab=qd}
C {lab_pin.sym} 3220 630 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 3220 600 0 1 {name=l132 lab=vss}
T {non-overlap delay, L 0.5} 3240 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 600 0 0 {name=MP_d3 L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 630 0 1 {name=l133 lab=d3}
C {lab_pin.sym} 3580 600 0 0 {name=l134 lab=qd}
C {lab_pin.sym} 3620 570 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 3620 600 0 1 {name=l136 lab=vdd}
T {non-overlap delay, L 0.5} 3640 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 600 0 0 {name=MN_d4 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 570 0 1 {name=l137 lab=qdd}
C {lab_pin.sym} 3980 600 0 0 {name=l138 lab=d3}
C {lab_pin.sym} 4020 630 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 4020 600 0 1 {name=l140 lab=vss}
T {non-overlap delay, L 0.5} 4040 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 600 0 0 {name=MP_d4 L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 630 0 1 {name=l141 lab=qdd}
C {lab_pin.sym} 4380 600 0 0 {name=l142 lab=d3}
C {lab_pin.sym} 4420 570 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 4420 600 0 1 {name=l144 lab=vdd}
T {non-overlap delay, L 0.5} 4440 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MN_qdb L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l145 lab=qdb}
C {lab_pin.sym} -20 900 0 0 {name=l146 lab=qd}
C {lab_pin.sym} 20 930 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l148 lab=vss}
T {output steering phase} 40 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MP_qdb L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 930 0 1 {name=l149 lab=qdb}
C {lab_pin.sym} 380 900 0 0 {name=l150 lab=qd}
C {lab_pin.sym} 420 870 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 420 900 0 1 {name=l152 lab=vdd}
T {output steering phase} 440 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MNA_ta0 L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l153 lab=ta0}
C {lab_pin.sym} 780 900 0 0 {name=l154 lab=qb}
C {lab_pin.sym} 820 930 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 820 900 0 1 {name=l156 lab=vss}
T {A tracks after q and qdd high} 840 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MNB_ta0 L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l157 lab=ta0}
C {lab_pin.sym} 1180 900 0 0 {name=l158 lab=d3}
C {lab_pin.sym} 1220 930 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1220 900 0 1 {name=l160 lab=vss}
T {A tracks after q and qdd high} 1240 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=MPA_ta0 L=0.25 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 930 0 1 {name=l161 lab=ta0_p}
C {lab_pin.sym} 1580 900 0 0 {name=l162 lab=qb}
C {lab_pin.sym} 1620 870 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 1620 900 0 1 {name=l164 lab=vdd}
T {A tracks after q and qdd high} 1640 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 900 0 0 {name=MPB_ta0 L=0.25 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 930 0 1 {name=l165 lab=ta0}
C {lab_pin.sym} 1980 900 0 0 {name=l166 lab=d3}
C {lab_pin.sym} 2020 870 0 1 {name=l167 lab=ta0_p}
C {lab_pin.sym} 2020 900 0 1 {name=l168 lab=vdd}
T {A tracks after q and qdd high} 2040 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 900 0 0 {name=MNA_tb0 L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 870 0 1 {name=l169 lab=tb0}
C {lab_pin.sym} 2380 900 0 0 {name=l170 lab=q}
C {lab_pin.sym} 2420 930 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 2420 900 0 1 {name=l172 lab=vss}
T {B tracks after q and qdd low} 2440 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 900 0 0 {name=MNB_tb0 L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 870 0 1 {name=l173 lab=tb0}
C {lab_pin.sym} 2780 900 0 0 {name=l174 lab=qdd}
C {lab_pin.sym} 2820 930 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 2820 900 0 1 {name=l176 lab=vss}
T {B tracks after q and qdd low} 2840 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 900 0 0 {name=MPA_tb0 L=0.25 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 930 0 1 {name=l177 lab=tb0_p}
C {lab_pin.sym} 3180 900 0 0 {name=l178 lab=q}
C {lab_pin.sym} 3220 870 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 3220 900 0 1 {name=l180 lab=vdd}
T {B tracks after q and qdd low} 3240 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 900 0 0 {name=MPB_tb0 L=0.25 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 930 0 1 {name=l181 lab=tb0}
C {lab_pin.sym} 3580 900 0 0 {name=l182 lab=qdd}
C {lab_pin.sym} 3620 870 0 1 {name=l183 lab=tb0_p}
C {lab_pin.sym} 3620 900 0 1 {name=l184 lab=vdd}
T {B tracks after q and qdd low} 3640 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 900 0 0 {name=MNA_tab L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 870 0 1 {name=l185 lab=tab}
C {lab_pin.sym} 3980 900 0 0 {name=l186 lab=ta0}
C {lab_pin.sym} 4020 930 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 4020 900 0 1 {name=l188 lab=vss}
T {lost joins both holders} 4040 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 900 0 0 {name=MNB_tab L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 870 0 1 {name=l189 lab=tab}
C {lab_pin.sym} 4380 900 0 0 {name=l190 lab=lost}
C {lab_pin.sym} 4420 930 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 4420 900 0 1 {name=l192 lab=vss}
T {lost joins both holders} 4440 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MPA_tab L=0.25 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l193 lab=tab_p}
C {lab_pin.sym} -20 1200 0 0 {name=l194 lab=ta0}
C {lab_pin.sym} 20 1170 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l196 lab=vdd}
T {lost joins both holders} 40 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MPB_tab L=0.25 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1230 0 1 {name=l197 lab=tab}
C {lab_pin.sym} 380 1200 0 0 {name=l198 lab=lost}
C {lab_pin.sym} 420 1170 0 1 {name=l199 lab=tab_p}
C {lab_pin.sym} 420 1200 0 1 {name=l200 lab=vdd}
T {lost joins both holders} 440 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MNA_tbb L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l201 lab=tbb}
C {lab_pin.sym} 780 1200 0 0 {name=l202 lab=tb0}
C {lab_pin.sym} 820 1230 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 820 1200 0 1 {name=l204 lab=vss}
T {lost joins both holders} 840 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MNB_tbb L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l205 lab=tbb}
C {lab_pin.sym} 1180 1200 0 0 {name=l206 lab=lost}
C {lab_pin.sym} 1220 1230 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1220 1200 0 1 {name=l208 lab=vss}
T {lost joins both holders} 1240 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=MPA_tbb L=0.25 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 1 {name=l209 lab=tbb_p}
C {lab_pin.sym} 1580 1200 0 0 {name=l210 lab=tb0}
C {lab_pin.sym} 1620 1170 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 1620 1200 0 1 {name=l212 lab=vdd}
T {lost joins both holders} 1640 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=MPB_tbb L=0.25 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1230 0 1 {name=l213 lab=tbb}
C {lab_pin.sym} 1980 1200 0 0 {name=l214 lab=lost}
C {lab_pin.sym} 2020 1170 0 1 {name=l215 lab=tbb_p}
C {lab_pin.sym} 2020 1200 0 1 {name=l216 lab=vdd}
T {lost joins both holders} 2040 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1200 0 0 {name=MN_ta L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 1 {name=l217 lab=ta}
C {lab_pin.sym} 2380 1200 0 0 {name=l218 lab=tab}
C {lab_pin.sym} 2420 1230 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 2420 1200 0 1 {name=l220 lab=vss}
T {switch drive} 2440 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1200 0 0 {name=MP_ta L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1230 0 1 {name=l221 lab=ta}
C {lab_pin.sym} 2780 1200 0 0 {name=l222 lab=tab}
C {lab_pin.sym} 2820 1170 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 2820 1200 0 1 {name=l224 lab=vdd}
T {switch drive} 2840 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1200 0 0 {name=MN_tb L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1170 0 1 {name=l225 lab=tb}
C {lab_pin.sym} 3180 1200 0 0 {name=l226 lab=tbb}
C {lab_pin.sym} 3220 1230 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 3220 1200 0 1 {name=l228 lab=vss}
T {switch drive} 3240 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1200 0 0 {name=MP_tb L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1230 0 1 {name=l229 lab=tb}
C {lab_pin.sym} 3580 1200 0 0 {name=l230 lab=tbb}
C {lab_pin.sym} 3620 1170 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 3620 1200 0 1 {name=l232 lab=vdd}
T {switch drive} 3640 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1200 0 0 {name=MN_polb L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 1170 0 1 {name=l233 lab=polb}
C {lab_pin.sym} 3980 1200 0 0 {name=l234 lab=pol}
C {lab_pin.sym} 4020 1230 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 4020 1200 0 1 {name=l236 lab=vss}
T {pol buffer} 4040 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 1200 0 0 {name=MP_polb L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 1230 0 1 {name=l237 lab=polb}
C {lab_pin.sym} 4380 1200 0 0 {name=l238 lab=pol}
C {lab_pin.sym} 4420 1170 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 4420 1200 0 1 {name=l240 lab=vdd}
T {pol buffer} 4440 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MNA_x1 L=0.25 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l241 lab=x1}
C {lab_pin.sym} -20 1500 0 0 {name=l242 lab=q}
C {lab_pin.sym} 20 1530 0 1 {name=l243 lab=x1_n}
C {lab_pin.sym} 20 1500 0 1 {name=l244 lab=vss}
T {q xor pol} 40 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=MNB_x1 L=0.25 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l245 lab=x1_n}
C {lab_pin.sym} 380 1500 0 0 {name=l246 lab=polb}
C {lab_pin.sym} 420 1530 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 420 1500 0 1 {name=l248 lab=vss}
T {q xor pol} 440 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=MPA_x1 L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1530 0 1 {name=l249 lab=x1}
C {lab_pin.sym} 780 1500 0 0 {name=l250 lab=q}
C {lab_pin.sym} 820 1470 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 820 1500 0 1 {name=l252 lab=vdd}
T {q xor pol} 840 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=MPB_x1 L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 1 {name=l253 lab=x1}
C {lab_pin.sym} 1180 1500 0 0 {name=l254 lab=polb}
C {lab_pin.sym} 1220 1470 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} 1220 1500 0 1 {name=l256 lab=vdd}
T {q xor pol} 1240 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1500 0 0 {name=MNA_x2 L=0.25 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 1 {name=l257 lab=x2}
C {lab_pin.sym} 1580 1500 0 0 {name=l258 lab=qb}
C {lab_pin.sym} 1620 1530 0 1 {name=l259 lab=x2_n}
C {lab_pin.sym} 1620 1500 0 1 {name=l260 lab=vss}
T {q xor pol} 1640 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=MNB_x2 L=0.25 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 1 {name=l261 lab=x2_n}
C {lab_pin.sym} 1980 1500 0 0 {name=l262 lab=pol}
C {lab_pin.sym} 2020 1530 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 2020 1500 0 1 {name=l264 lab=vss}
T {q xor pol} 2040 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1500 0 0 {name=MPA_x2 L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1530 0 1 {name=l265 lab=x2}
C {lab_pin.sym} 2380 1500 0 0 {name=l266 lab=qb}
C {lab_pin.sym} 2420 1470 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 2420 1500 0 1 {name=l268 lab=vdd}
T {q xor pol} 2440 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1500 0 0 {name=MPB_x2 L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1530 0 1 {name=l269 lab=x2}
C {lab_pin.sym} 2780 1500 0 0 {name=l270 lab=pol}
C {lab_pin.sym} 2820 1470 0 1 {name=l271 lab=vdd}
C {lab_pin.sym} 2820 1500 0 1 {name=l272 lab=vdd}
T {q xor pol} 2840 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1500 0 0 {name=MNA_win L=0.25 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1470 0 1 {name=l273 lab=win}
C {lab_pin.sym} 3180 1500 0 0 {name=l274 lab=x1}
C {lab_pin.sym} 3220 1530 0 1 {name=l275 lab=win_n}
C {lab_pin.sym} 3220 1500 0 1 {name=l276 lab=vss}
T {q xor pol} 3240 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1500 0 0 {name=MNB_win L=0.25 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1470 0 1 {name=l277 lab=win_n}
C {lab_pin.sym} 3580 1500 0 0 {name=l278 lab=x2}
C {lab_pin.sym} 3620 1530 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 3620 1500 0 1 {name=l280 lab=vss}
T {q xor pol} 3640 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1500 0 0 {name=MPA_win L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 1530 0 1 {name=l281 lab=win}
C {lab_pin.sym} 3980 1500 0 0 {name=l282 lab=x1}
C {lab_pin.sym} 4020 1470 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 4020 1500 0 1 {name=l284 lab=vdd}
T {q xor pol} 4040 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 1500 0 0 {name=MPB_win L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 1530 0 1 {name=l285 lab=win}
C {lab_pin.sym} 4380 1500 0 0 {name=l286 lab=x2}
C {lab_pin.sym} 4420 1470 0 1 {name=l287 lab=vdd}
C {lab_pin.sym} 4420 1500 0 1 {name=l288 lab=vdd}
T {q xor pol} 4440 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MNA_wl L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l289 lab=wlb}
C {lab_pin.sym} -20 1800 0 0 {name=l290 lab=win}
C {lab_pin.sym} 20 1830 0 1 {name=l291 lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l292 lab=vss}
T {window or lost} 40 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=MNB_wl L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l293 lab=wlb}
C {lab_pin.sym} 380 1800 0 0 {name=l294 lab=lost}
C {lab_pin.sym} 420 1830 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 420 1800 0 1 {name=l296 lab=vss}
T {window or lost} 440 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1800 0 0 {name=MPA_wl L=0.25 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1830 0 1 {name=l297 lab=wl_p}
C {lab_pin.sym} 780 1800 0 0 {name=l298 lab=win}
C {lab_pin.sym} 820 1770 0 1 {name=l299 lab=vdd}
C {lab_pin.sym} 820 1800 0 1 {name=l300 lab=vdd}
T {window or lost} 840 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1800 0 0 {name=MPB_wl L=0.25 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1830 0 1 {name=l301 lab=wlb}
C {lab_pin.sym} 1180 1800 0 0 {name=l302 lab=lost}
C {lab_pin.sym} 1220 1770 0 1 {name=l303 lab=wl_p}
C {lab_pin.sym} 1220 1800 0 1 {name=l304 lab=vdd}
T {window or lost} 1240 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1800 0 0 {name=MNA_ilh L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 1 {name=l305 lab=ilh}
C {lab_pin.sym} 1580 1800 0 0 {name=l306 lab=wlb}
C {lab_pin.sym} 1620 1830 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 1620 1800 0 1 {name=l308 lab=vss}
T {IL_high enable} 1640 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1800 0 0 {name=MNB_ilh L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 1 {name=l309 lab=ilh}
C {lab_pin.sym} 1980 1800 0 0 {name=l310 lab=relb}
C {lab_pin.sym} 2020 1830 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 2020 1800 0 1 {name=l312 lab=vss}
T {IL_high enable} 2040 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1800 0 0 {name=MPA_ilh L=0.25 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1830 0 1 {name=l313 lab=ilh_p}
C {lab_pin.sym} 2380 1800 0 0 {name=l314 lab=wlb}
C {lab_pin.sym} 2420 1770 0 1 {name=l315 lab=vdd}
C {lab_pin.sym} 2420 1800 0 1 {name=l316 lab=vdd}
T {IL_high enable} 2440 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1800 0 0 {name=MPB_ilh L=0.25 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1830 0 1 {name=l317 lab=ilh}
C {lab_pin.sym} 2780 1800 0 0 {name=l318 lab=relb}
C {lab_pin.sym} 2820 1770 0 1 {name=l319 lab=ilh_p}
C {lab_pin.sym} 2820 1800 0 1 {name=l320 lab=vdd}
T {IL_high enable} 2840 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 1800 0 0 {name=M1A L=2 W=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 1770 0 1 {name=l321 lab=xc}
C {lab_pin.sym} 3180 1800 0 0 {name=l322 lab=t}
C {lab_pin.sym} 3220 1830 0 1 {name=l323 lab=vss}
C {lab_pin.sym} 3220 1800 0 1 {name=l324 lab=vss}
T {M1a, held current, W 16 for headroom at ss} 3240 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 1800 0 0 {name=M1AC L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 1770 0 1 {name=l325 lab=irect}
C {lab_pin.sym} 3580 1800 0 0 {name=l326 lab=ncas}
C {lab_pin.sym} 3620 1830 0 1 {name=l327 lab=xc}
C {lab_pin.sym} 3620 1800 0 1 {name=l328 lab=vss}
T {M1a cascode, keeps its Vds equal to the copies'} 3640 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 1800 0 0 {name=M3 L=0.5 W=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4020 1770 0 1 {name=l329 lab=d3n}
C {lab_pin.sym} 3980 1800 0 0 {name=l330 lab=irect}
C {lab_pin.sym} 4020 1830 0 1 {name=l331 lab=t}
C {lab_pin.sym} 4020 1800 0 1 {name=l332 lab=vss}
T {follower, charges T, W 16 for headroom at ss} 4040 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4400 1800 0 0 {name=MLIM1 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4420 1830 0 1 {name=l333 lab=d3n}
C {lab_pin.sym} 4380 1800 0 0 {name=l334 lab=pbias}
C {lab_pin.sym} 4420 1770 0 1 {name=l335 lab=vdd}
C {lab_pin.sym} 4420 1800 0 1 {name=l336 lab=vdd}
T {M3 current limit, two units} 4440 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2100 0 0 {name=MLIM2 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l337 lab=d3n}
C {lab_pin.sym} -20 2100 0 0 {name=l338 lab=pbias}
C {lab_pin.sym} 20 2070 0 1 {name=l339 lab=vdd}
C {lab_pin.sym} 20 2100 0 1 {name=l340 lab=vdd}
T {M3 current limit, two units} 40 2080 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 2100 0 0 {name=RZ L=196.14 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 400 2070 0 1 {name=l341 lab=irect}
C {lab_pin.sym} 400 2130 0 1 {name=l342 lab=xz}
C {lab_pin.sym} 380 2100 0 0 {name=l343 lab=vss}
T {loop zero at X, about 100 kOhm} 440 2080 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 2100 0 0 {name=CZ model=cap_mim_m3_1 W=13.4 L=13.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 2070 0 1 {name=l344 lab=xz}
C {lab_pin.sym} 800 2130 0 1 {name=l345 lab=vss}
T {loop zero at X, about 0.35 pF, seven times the X node} 840 2080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2100 0 0 {name=MCLS L=1.5 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 2130 0 1 {name=l346 lab=g}
C {lab_pin.sym} 1180 2100 0 0 {name=l347 lab=pbias}
C {lab_pin.sym} 1220 2070 0 1 {name=l348 lab=vdd}
C {lab_pin.sym} 1220 2100 0 1 {name=l349 lab=vdd}
T {clamp bias, a sixth of Iu, sets the level with MCLF} 1240 2080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 2100 0 0 {name=MCLF L=2 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 2130 0 1 {name=l350 lab=vss}
C {lab_pin.sym} 1580 2100 0 0 {name=l351 lab=t}
C {lab_pin.sym} 1620 2070 0 1 {name=l352 lab=g}
C {lab_pin.sym} 1620 2100 0 1 {name=l353 lab=g}
T {level shift from T, W sets the clamp level} 1640 2080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 2100 0 0 {name=MCLX L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 2070 0 1 {name=l354 lab=vdd}
C {lab_pin.sym} 1980 2100 0 0 {name=l355 lab=g}
C {lab_pin.sym} 2020 2130 0 1 {name=l356 lab=irect}
C {lab_pin.sym} 2020 2100 0 1 {name=l357 lab=vss}
T {clamp device, off while M3 conducts} 2040 2080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2100 0 0 {name=MILH L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2070 0 1 {name=l358 lab=ilh_s}
C {lab_pin.sym} 2380 2100 0 0 {name=l359 lab=ilh}
C {lab_pin.sym} 2420 2130 0 1 {name=l360 lab=t}
C {lab_pin.sym} 2420 2100 0 1 {name=l361 lab=vss}
T {IL_high switch} 2440 2080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 2100 0 0 {name=MIH1 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 2070 0 1 {name=l362 lab=ilh_s}
C {lab_pin.sym} 2780 2100 0 0 {name=l363 lab=nbias}
C {lab_pin.sym} 2820 2130 0 1 {name=l364 lab=vss}
C {lab_pin.sym} 2820 2100 0 1 {name=l365 lab=vss}
T {IL_high, four long units, sized at ss for release} 2840 2080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 2100 0 0 {name=MIH2 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 2070 0 1 {name=l366 lab=ilh_s}
C {lab_pin.sym} 3180 2100 0 0 {name=l367 lab=nbias}
C {lab_pin.sym} 3220 2130 0 1 {name=l368 lab=vss}
C {lab_pin.sym} 3220 2100 0 1 {name=l369 lab=vss}
T {IL_high, four long units, sized at ss for release} 3240 2080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 2100 0 0 {name=MIH3 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 2070 0 1 {name=l370 lab=ilh_s}
C {lab_pin.sym} 3580 2100 0 0 {name=l371 lab=nbias}
C {lab_pin.sym} 3620 2130 0 1 {name=l372 lab=vss}
C {lab_pin.sym} 3620 2100 0 1 {name=l373 lab=vss}
T {IL_high, four long units, sized at ss for release} 3640 2080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 2100 0 0 {name=MIH4 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 2070 0 1 {name=l374 lab=ilh_s}
C {lab_pin.sym} 3980 2100 0 0 {name=l375 lab=nbias}
C {lab_pin.sym} 4020 2130 0 1 {name=l376 lab=vss}
C {lab_pin.sym} 4020 2100 0 1 {name=l377 lab=vss}
T {IL_high, four long units, sized at ss for release} 4040 2080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 2100 0 0 {name=MILL L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 2070 0 1 {name=l378 lab=ill_s}
C {lab_pin.sym} 4380 2100 0 0 {name=l379 lab=rel}
C {lab_pin.sym} 4420 2130 0 1 {name=l380 lab=t}
C {lab_pin.sym} 4420 2100 0 1 {name=l381 lab=vss}
T {IL_low switch, on after release} 4440 2080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MIL1 L=16 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l382 lab=ill_s}
C {lab_pin.sym} -20 2400 0 0 {name=l383 lab=nbias}
C {lab_pin.sym} 20 2430 0 1 {name=l384 lab=vss}
C {lab_pin.sym} 20 2400 0 1 {name=l385 lab=vss}
T {IL_low, four units, sets gm3 at the peak} 40 2380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2400 0 0 {name=MIL2 L=16 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2370 0 1 {name=l386 lab=ill_s}
C {lab_pin.sym} 380 2400 0 0 {name=l387 lab=nbias}
C {lab_pin.sym} 420 2430 0 1 {name=l388 lab=vss}
C {lab_pin.sym} 420 2400 0 1 {name=l389 lab=vss}
T {IL_low, four units, sets gm3 at the peak} 440 2380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2400 0 0 {name=MIL3 L=16 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2370 0 1 {name=l390 lab=ill_s}
C {lab_pin.sym} 780 2400 0 0 {name=l391 lab=nbias}
C {lab_pin.sym} 820 2430 0 1 {name=l392 lab=vss}
C {lab_pin.sym} 820 2400 0 1 {name=l393 lab=vss}
T {IL_low, four units, sets gm3 at the peak} 840 2380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2400 0 0 {name=MIL4 L=16 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=l394 lab=ill_s}
C {lab_pin.sym} 1180 2400 0 0 {name=l395 lab=nbias}
C {lab_pin.sym} 1220 2430 0 1 {name=l396 lab=vss}
C {lab_pin.sym} 1220 2400 0 1 {name=l397 lab=vss}
T {IL_low, four units, sets gm3 at the peak} 1240 2380 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 2400 0 0 {name=CLA model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 2370 0 1 {name=l398 lab=ca}
C {lab_pin.sym} 1600 2430 0 1 {name=l399 lab=vss}
T {CLA, 0.5 pF} 1640 2380 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 2400 0 0 {name=CLB model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 2370 0 1 {name=l400 lab=cb}
C {lab_pin.sym} 2000 2430 0 1 {name=l401 lab=vss}
T {CLB, 0.5 pF} 2040 2380 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2400 2400 0 0 {name=RSA L=9.65 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 2370 0 1 {name=l402 lab=t}
C {lab_pin.sym} 2400 2430 0 1 {name=l403 lab=sa}
C {lab_pin.sym} 2380 2400 0 0 {name=l404 lab=vss}
T {loop zero, about 5 kOhm, 2.5 ns with CLA} 2440 2380 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2800 2400 0 0 {name=RSB L=9.65 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 2370 0 1 {name=l405 lab=t}
C {lab_pin.sym} 2800 2430 0 1 {name=l406 lab=sb}
C {lab_pin.sym} 2780 2400 0 0 {name=l407 lab=vss}
T {loop zero, about 5 kOhm, 2.5 ns with CLB} 2840 2380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 2400 0 0 {name=MSA L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 2370 0 1 {name=l408 lab=sa}
C {lab_pin.sym} 3180 2400 0 0 {name=l409 lab=ta}
C {lab_pin.sym} 3220 2430 0 1 {name=l410 lab=ca}
C {lab_pin.sym} 3220 2400 0 1 {name=l411 lab=vss}
T {SA, lvt for on-resistance at 0.7 V} 3240 2380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 2400 0 0 {name=MSAD L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 2370 0 1 {name=l412 lab=ca}
C {lab_pin.sym} 3580 2400 0 0 {name=l413 lab=tab}
C {lab_pin.sym} 3620 2430 0 1 {name=l414 lab=ca}
C {lab_pin.sym} 3620 2400 0 1 {name=l415 lab=vss}
T {SA dummy, half size, cancels injection} 3640 2380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 2400 0 0 {name=MSB L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4020 2370 0 1 {name=l416 lab=sb}
C {lab_pin.sym} 3980 2400 0 0 {name=l417 lab=tb}
C {lab_pin.sym} 4020 2430 0 1 {name=l418 lab=cb}
C {lab_pin.sym} 4020 2400 0 1 {name=l419 lab=vss}
T {SB, lvt for on-resistance at 0.7 V} 4040 2380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4400 2400 0 0 {name=MSBD L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4420 2370 0 1 {name=l420 lab=cb}
C {lab_pin.sym} 4380 2400 0 0 {name=l421 lab=tbb}
C {lab_pin.sym} 4420 2430 0 1 {name=l422 lab=cb}
C {lab_pin.sym} 4420 2400 0 1 {name=l423 lab=vss}
T {SB dummy, half size, cancels injection} 4440 2380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2700 0 0 {name=M1BA L=2 W=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2670 0 1 {name=l424 lab=ca_c}
C {lab_pin.sym} -20 2700 0 0 {name=l425 lab=ca}
C {lab_pin.sym} 20 2730 0 1 {name=l426 lab=vss}
C {lab_pin.sym} 20 2700 0 1 {name=l427 lab=vss}
T {copy of M1a for holder A, same W and L} 40 2680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2700 0 0 {name=M1BAC L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2670 0 1 {name=l428 lab=da}
C {lab_pin.sym} 380 2700 0 0 {name=l429 lab=ncas}
C {lab_pin.sym} 420 2730 0 1 {name=l430 lab=ca_c}
C {lab_pin.sym} 420 2700 0 1 {name=l431 lab=vss}
T {copy cascode} 440 2680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 2700 0 0 {name=M1BB L=2 W=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 2670 0 1 {name=l432 lab=cb_c}
C {lab_pin.sym} 780 2700 0 0 {name=l433 lab=cb}
C {lab_pin.sym} 820 2730 0 1 {name=l434 lab=vss}
C {lab_pin.sym} 820 2700 0 1 {name=l435 lab=vss}
T {copy of M1a for holder B, same W and L} 840 2680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 2700 0 0 {name=M1BBC L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 2670 0 1 {name=l436 lab=db}
C {lab_pin.sym} 1180 2700 0 0 {name=l437 lab=ncas}
C {lab_pin.sym} 1220 2730 0 1 {name=l438 lab=cb_c}
C {lab_pin.sym} 1220 2700 0 1 {name=l439 lab=vss}
T {copy cascode} 1240 2680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 2700 0 0 {name=MOA L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 2670 0 1 {name=l440 lab=od}
C {lab_pin.sym} 1580 2700 0 0 {name=l441 lab=qdb}
C {lab_pin.sym} 1620 2730 0 1 {name=l442 lab=da}
C {lab_pin.sym} 1620 2700 0 1 {name=l443 lab=vss}
T {OA, A drives out while it holds} 1640 2680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 2700 0 0 {name=MDA L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 2670 0 1 {name=l444 lab=dump}
C {lab_pin.sym} 1980 2700 0 0 {name=l445 lab=qd}
C {lab_pin.sym} 2020 2730 0 1 {name=l446 lab=da}
C {lab_pin.sym} 2020 2700 0 1 {name=l447 lab=vss}
T {A to replica while it tracks} 2040 2680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 2700 0 0 {name=MOB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 2670 0 1 {name=l448 lab=od}
C {lab_pin.sym} 2380 2700 0 0 {name=l449 lab=qd}
C {lab_pin.sym} 2420 2730 0 1 {name=l450 lab=db}
C {lab_pin.sym} 2420 2700 0 1 {name=l451 lab=vss}
T {OB, B drives out while it holds} 2440 2680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 2700 0 0 {name=MDB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 2670 0 1 {name=l452 lab=dump}
C {lab_pin.sym} 2780 2700 0 0 {name=l453 lab=qdb}
C {lab_pin.sym} 2820 2730 0 1 {name=l454 lab=db}
C {lab_pin.sym} 2820 2700 0 1 {name=l455 lab=vss}
T {B to replica while it tracks} 2840 2680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 2700 0 0 {name=MDUMP L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 2730 0 1 {name=l456 lab=dump}
C {lab_pin.sym} 3180 2700 0 0 {name=l457 lab=dump}
C {lab_pin.sym} 3220 2670 0 1 {name=l458 lab=vdd}
C {lab_pin.sym} 3220 2700 0 1 {name=l459 lab=vdd}
T {replica of the output diode} 3240 2680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 2700 0 0 {name=MOD L=3 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 2730 0 1 {name=l460 lab=odm}
C {lab_pin.sym} 3580 2700 0 0 {name=l461 lab=od}
C {lab_pin.sym} 3620 2670 0 1 {name=l462 lab=vdd}
C {lab_pin.sym} 3620 2700 0 1 {name=l463 lab=vdd}
T {output mirror input, wide for subthreshold matching, L 3} 3640 2680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 2700 0 0 {name=MODC L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4020 2730 0 1 {name=l464 lab=od}
C {lab_pin.sym} 3980 2700 0 0 {name=l465 lab=pcas}
C {lab_pin.sym} 4020 2670 0 1 {name=l466 lab=odm}
C {lab_pin.sym} 4020 2700 0 1 {name=l467 lab=vdd}
T {input cascode, low-voltage} 4040 2680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4400 2700 0 0 {name=MOO L=3 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4420 2730 0 1 {name=l468 lab=o1m}
C {lab_pin.sym} 4380 2700 0 0 {name=l469 lab=od}
C {lab_pin.sym} 4420 2670 0 1 {name=l470 lab=vdd}
C {lab_pin.sym} 4420 2700 0 1 {name=l471 lab=vdd}
T {output mirror, 1:1} 4440 2680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3000 0 0 {name=MOOC L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3030 0 1 {name=l472 lab=o1}
C {lab_pin.sym} -20 3000 0 0 {name=l473 lab=pcas}
C {lab_pin.sym} 20 2970 0 1 {name=l474 lab=o1m}
C {lab_pin.sym} 20 3000 0 1 {name=l475 lab=vdd}
T {output cascode} 40 2980 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 3000 0 0 {name=RL L=80.2 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 400 2970 0 1 {name=l476 lab=o1}
C {lab_pin.sym} 400 3030 0 1 {name=l477 lab=vss}
C {lab_pin.sym} 380 3000 0 0 {name=l478 lab=vss}
T {RL, sets the gain, about 38 kOhm} 440 2980 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 3000 0 0 {name=CO1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 2970 0 1 {name=l479 lab=o1}
C {lab_pin.sym} 800 3030 0 1 {name=l480 lab=vss}
T {first section, about 70 ns with RL} 840 2980 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 3000 0 0 {name=R2 L=80.2 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2970 0 1 {name=l481 lab=o1}
C {lab_pin.sym} 1200 3030 0 1 {name=l482 lab=out}
C {lab_pin.sym} 1180 3000 0 0 {name=l483 lab=vss}
T {second section, equal to RL} 1240 2980 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 3000 0 0 {name=CO2 model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 2970 0 1 {name=l484 lab=out}
C {lab_pin.sym} 1600 3030 0 1 {name=l485 lab=vss}
T {second section, about 70 ns with the 1 pF load} 1640 2980 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 3000 0 0 {name=MPD_irect L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2970 0 1 {name=l486 lab=irect}
C {lab_pin.sym} 1980 3000 0 0 {name=l487 lab=relb}
C {lab_pin.sym} 2020 3030 0 1 {name=l488 lab=vss}
C {lab_pin.sym} 2020 3000 0 1 {name=l489 lab=vss}
T {power-down clamp} 2040 2980 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 3000 0 0 {name=MPD_t L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2970 0 1 {name=l490 lab=t}
C {lab_pin.sym} 2380 3000 0 0 {name=l491 lab=relb}
C {lab_pin.sym} 2420 3030 0 1 {name=l492 lab=vss}
C {lab_pin.sym} 2420 3000 0 1 {name=l493 lab=vss}
T {power-down clamp} 2440 2980 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 3000 0 0 {name=MPD_ca L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 2970 0 1 {name=l494 lab=ca}
C {lab_pin.sym} 2780 3000 0 0 {name=l495 lab=relb}
C {lab_pin.sym} 2820 3030 0 1 {name=l496 lab=vss}
C {lab_pin.sym} 2820 3000 0 1 {name=l497 lab=vss}
T {power-down clamp} 2840 2980 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 3000 0 0 {name=MPD_cb L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 2970 0 1 {name=l498 lab=cb}
C {lab_pin.sym} 3180 3000 0 0 {name=l499 lab=relb}
C {lab_pin.sym} 3220 3030 0 1 {name=l500 lab=vss}
C {lab_pin.sym} 3220 3000 0 1 {name=l501 lab=vss}
T {power-down clamp} 3240 2980 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 3000 0 0 {name=MPD_g L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 2970 0 1 {name=l502 lab=g}
C {lab_pin.sym} 3580 3000 0 0 {name=l503 lab=relb}
C {lab_pin.sym} 3620 3030 0 1 {name=l504 lab=vss}
C {lab_pin.sym} 3620 3000 0 1 {name=l505 lab=vss}
T {power-down clamp} 3640 2980 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 3000 0 0 {name=MPD_o1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 2970 0 1 {name=l506 lab=o1}
C {lab_pin.sym} 3980 3000 0 0 {name=l507 lab=relb}
C {lab_pin.sym} 4020 3030 0 1 {name=l508 lab=vss}
C {lab_pin.sym} 4020 3000 0 1 {name=l509 lab=vss}
T {power-down clamp} 4040 2980 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 3000 0 0 {name=MPD_out L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 2970 0 1 {name=l510 lab=out}
C {lab_pin.sym} 4380 3000 0 0 {name=l511 lab=relb}
C {lab_pin.sym} 4420 3030 0 1 {name=l512 lab=vss}
C {lab_pin.sym} 4420 3000 0 1 {name=l513 lab=vss}
T {power-down clamp} 4440 2980 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3300 0 0 {name=MPD_od L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3330 0 1 {name=l514 lab=od}
C {lab_pin.sym} -20 3300 0 0 {name=l515 lab=rel}
C {lab_pin.sym} 20 3270 0 1 {name=l516 lab=vdd}
C {lab_pin.sym} 20 3300 0 1 {name=l517 lab=vdd}
T {power-down, mirror off} 40 3280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 3300 0 0 {name=MPD_d3n L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3330 0 1 {name=l518 lab=d3n}
C {lab_pin.sym} 380 3300 0 0 {name=l519 lab=rel}
C {lab_pin.sym} 420 3270 0 1 {name=l520 lab=vdd}
C {lab_pin.sym} 420 3300 0 1 {name=l521 lab=vdd}
T {power-down, M3 off} 440 3280 0 0 0.15 0.15 {}
