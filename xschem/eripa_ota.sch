v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=inp}
C {iopin.sym} -600 -580 0 0 {name=p2 lab=inn}
C {iopin.sym} -600 -560 0 0 {name=p3 lab=ip}
C {iopin.sym} -600 -540 0 0 {name=p4 lab=in}
C {iopin.sym} -600 -520 0 0 {name=p5 lab=pd}
C {iopin.sym} -600 -500 0 0 {name=p6 lab=nbias}
C {iopin.sym} -600 -480 0 0 {name=p7 lab=ncas}
C {iopin.sym} -600 -460 0 0 {name=p8 lab=pbias}
C {iopin.sym} -600 -440 0 0 {name=p9 lab=pcas}
C {iopin.sym} -600 -420 0 0 {name=p10 lab=vdd}
C {iopin.sym} -600 -400 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=M_pair_a L=0.5 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l1 lab=da}
C {lab_pin.sym} -20 400 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 430 0 1 {name=l3 lab=sa}
C {lab_pin.sym} 20 400 0 1 {name=l4 lab=vss}
T {input pair, lvt, 40/0.5} 50 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M_tail_a0 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l5 lab=sa}
C {lab_pin.sym} -20 800 0 0 {name=l6 lab=nbias}
C {lab_pin.sym} 20 830 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l8 lab=vss}
T {tail unit, Iu} 50 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=M_tail_a1 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l9 lab=sa}
C {lab_pin.sym} 180 800 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 220 830 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 220 800 0 1 {name=l12 lab=vss}
T {tail unit, Iu} 250 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=M_tail_a2 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l13 lab=sa}
C {lab_pin.sym} 380 800 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 420 830 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 800 0 1 {name=l16 lab=vss}
T {tail unit, Iu} 450 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=M_tail_a3 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l17 lab=sa}
C {lab_pin.sym} 580 800 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 620 830 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 620 800 0 1 {name=l20 lab=vss}
T {tail unit, Iu} 650 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=M_tail_a4 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l21 lab=sa}
C {lab_pin.sym} 780 800 0 0 {name=l22 lab=nbias}
C {lab_pin.sym} 820 830 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 820 800 0 1 {name=l24 lab=vss}
T {tail unit, Iu} 850 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=M_tail_a5 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l25 lab=sa}
C {lab_pin.sym} 980 800 0 0 {name=l26 lab=nbias}
C {lab_pin.sym} 1020 830 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1020 800 0 1 {name=l28 lab=vss}
T {tail unit, Iu} 1050 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M_tail_a6 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l29 lab=sa}
C {lab_pin.sym} 1180 800 0 0 {name=l30 lab=nbias}
C {lab_pin.sym} 1220 830 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1220 800 0 1 {name=l32 lab=vss}
T {tail unit, Iu} 1250 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=M_tail_a7 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=l33 lab=sa}
C {lab_pin.sym} 1380 800 0 0 {name=l34 lab=nbias}
C {lab_pin.sym} 1420 830 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1420 800 0 1 {name=l36 lab=vss}
T {tail unit, Iu} 1450 790 0 0 0.15 0.15 {}
T {tail It = 8 Iu = 40 uA, not cascoded} 0 900 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=M_load_a0 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l38 lab=da}
C {lab_pin.sym} 20 -370 0 1 {name=l39 lab=xa}
C {lab_pin.sym} 20 -400 0 1 {name=l40 lab=vdd}
T {load unit, 5 uA} 50 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=M_lcas_a0 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l41 lab=xa}
C {lab_pin.sym} -20 -200 0 0 {name=l42 lab=pcas}
C {lab_pin.sym} 20 -170 0 1 {name=l43 lab=da}
C {lab_pin.sym} 20 -200 0 1 {name=l44 lab=vdd}
T {load cascode unit} 50 -210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -400 0 0 {name=M_load_a1 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 180 -400 0 0 {name=l46 lab=da}
C {lab_pin.sym} 220 -370 0 1 {name=l47 lab=xa}
C {lab_pin.sym} 220 -400 0 1 {name=l48 lab=vdd}
T {load unit, 5 uA} 250 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=M_lcas_a1 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l49 lab=xa}
C {lab_pin.sym} 180 -200 0 0 {name=l50 lab=pcas}
C {lab_pin.sym} 220 -170 0 1 {name=l51 lab=da}
C {lab_pin.sym} 220 -200 0 1 {name=l52 lab=vdd}
T {load cascode unit} 250 -210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=M_load_a2 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 380 -400 0 0 {name=l54 lab=da}
C {lab_pin.sym} 420 -370 0 1 {name=l55 lab=xa}
C {lab_pin.sym} 420 -400 0 1 {name=l56 lab=vdd}
T {load unit, 5 uA} 450 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=M_lcas_a2 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l57 lab=xa}
C {lab_pin.sym} 380 -200 0 0 {name=l58 lab=pcas}
C {lab_pin.sym} 420 -170 0 1 {name=l59 lab=da}
C {lab_pin.sym} 420 -200 0 1 {name=l60 lab=vdd}
T {load cascode unit} 450 -210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -400 0 0 {name=M_load_a3 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 580 -400 0 0 {name=l62 lab=da}
C {lab_pin.sym} 620 -370 0 1 {name=l63 lab=xa}
C {lab_pin.sym} 620 -400 0 1 {name=l64 lab=vdd}
T {load unit, 5 uA} 650 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=M_lcas_a3 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l65 lab=xa}
C {lab_pin.sym} 580 -200 0 0 {name=l66 lab=pcas}
C {lab_pin.sym} 620 -170 0 1 {name=l67 lab=da}
C {lab_pin.sym} 620 -200 0 1 {name=l68 lab=vdd}
T {load cascode unit} 650 -210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -400 0 0 {name=M_load_a4 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 780 -400 0 0 {name=l70 lab=da}
C {lab_pin.sym} 820 -370 0 1 {name=l71 lab=xa}
C {lab_pin.sym} 820 -400 0 1 {name=l72 lab=vdd}
T {load unit, 5 uA} 850 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -200 0 0 {name=M_lcas_a4 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l73 lab=xa}
C {lab_pin.sym} 780 -200 0 0 {name=l74 lab=pcas}
C {lab_pin.sym} 820 -170 0 1 {name=l75 lab=da}
C {lab_pin.sym} 820 -200 0 1 {name=l76 lab=vdd}
T {load cascode unit} 850 -210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -400 0 0 {name=M_load_a5 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 980 -400 0 0 {name=l78 lab=da}
C {lab_pin.sym} 1020 -370 0 1 {name=l79 lab=xa}
C {lab_pin.sym} 1020 -400 0 1 {name=l80 lab=vdd}
T {load unit, 5 uA} 1050 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -200 0 0 {name=M_lcas_a5 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l81 lab=xa}
C {lab_pin.sym} 980 -200 0 0 {name=l82 lab=pcas}
C {lab_pin.sym} 1020 -170 0 1 {name=l83 lab=da}
C {lab_pin.sym} 1020 -200 0 1 {name=l84 lab=vdd}
T {load cascode unit} 1050 -210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -400 0 0 {name=M_load_a6 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1180 -400 0 0 {name=l86 lab=da}
C {lab_pin.sym} 1220 -370 0 1 {name=l87 lab=xa}
C {lab_pin.sym} 1220 -400 0 1 {name=l88 lab=vdd}
T {load unit, 5 uA} 1250 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -200 0 0 {name=M_lcas_a6 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l89 lab=xa}
C {lab_pin.sym} 1180 -200 0 0 {name=l90 lab=pcas}
C {lab_pin.sym} 1220 -170 0 1 {name=l91 lab=da}
C {lab_pin.sym} 1220 -200 0 1 {name=l92 lab=vdd}
T {load cascode unit} 1250 -210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -400 0 0 {name=M_load_a7 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1380 -400 0 0 {name=l94 lab=da}
C {lab_pin.sym} 1420 -370 0 1 {name=l95 lab=xa}
C {lab_pin.sym} 1420 -400 0 1 {name=l96 lab=vdd}
T {load unit, 5 uA} 1450 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -200 0 0 {name=M_lcas_a7 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l97 lab=xa}
C {lab_pin.sym} 1380 -200 0 0 {name=l98 lab=pcas}
C {lab_pin.sym} 1420 -170 0 1 {name=l99 lab=da}
C {lab_pin.sym} 1420 -200 0 1 {name=l100 lab=vdd}
T {load cascode unit} 1450 -210 0 0 0.15 0.15 {}
T {diode load, 8 units, low-voltage cascode} 0 -500 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -900 0 0 {name=M_mir_a0 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -930 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} -20 -900 0 0 {name=l102 lab=da}
C {lab_pin.sym} 20 -870 0 1 {name=l103 lab=ya}
C {lab_pin.sym} 20 -900 0 1 {name=l104 lab=vdd}
T {mirror unit, B = 4/8} 50 -910 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -700 0 0 {name=M_mcas_a0 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=l105 lab=ya}
C {lab_pin.sym} -20 -700 0 0 {name=l106 lab=pcas}
C {lab_pin.sym} 20 -670 0 1 {name=l107 lab=ip}
C {lab_pin.sym} 20 -700 0 1 {name=l108 lab=vdd}
T {mirror cascode unit} 50 -710 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M_scas_a0 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l109 lab=ip}
C {lab_pin.sym} -20 1200 0 0 {name=l110 lab=ncas}
C {lab_pin.sym} 20 1230 0 1 {name=l111 lab=za}
C {lab_pin.sym} 20 1200 0 1 {name=l112 lab=vss}
T {sink cascode unit} 50 1190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=M_sink_a0 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l113 lab=za}
C {lab_pin.sym} -20 1400 0 0 {name=l114 lab=nbias}
C {lab_pin.sym} 20 1430 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l116 lab=vss}
T {sink unit, B*It = 4 Iu} 50 1390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -900 0 0 {name=M_mir_a1 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -930 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 180 -900 0 0 {name=l118 lab=da}
C {lab_pin.sym} 220 -870 0 1 {name=l119 lab=ya}
C {lab_pin.sym} 220 -900 0 1 {name=l120 lab=vdd}
T {mirror unit, B = 4/8} 250 -910 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -700 0 0 {name=M_mcas_a1 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -730 0 1 {name=l121 lab=ya}
C {lab_pin.sym} 180 -700 0 0 {name=l122 lab=pcas}
C {lab_pin.sym} 220 -670 0 1 {name=l123 lab=ip}
C {lab_pin.sym} 220 -700 0 1 {name=l124 lab=vdd}
T {mirror cascode unit} 250 -710 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=M_scas_a1 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l125 lab=ip}
C {lab_pin.sym} 180 1200 0 0 {name=l126 lab=ncas}
C {lab_pin.sym} 220 1230 0 1 {name=l127 lab=za}
C {lab_pin.sym} 220 1200 0 1 {name=l128 lab=vss}
T {sink cascode unit} 250 1190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1400 0 0 {name=M_sink_a1 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=l129 lab=za}
C {lab_pin.sym} 180 1400 0 0 {name=l130 lab=nbias}
C {lab_pin.sym} 220 1430 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 220 1400 0 1 {name=l132 lab=vss}
T {sink unit, B*It = 4 Iu} 250 1390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -900 0 0 {name=M_mir_a2 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -930 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 380 -900 0 0 {name=l134 lab=da}
C {lab_pin.sym} 420 -870 0 1 {name=l135 lab=ya}
C {lab_pin.sym} 420 -900 0 1 {name=l136 lab=vdd}
T {mirror unit, B = 4/8} 450 -910 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -700 0 0 {name=M_mcas_a2 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -730 0 1 {name=l137 lab=ya}
C {lab_pin.sym} 380 -700 0 0 {name=l138 lab=pcas}
C {lab_pin.sym} 420 -670 0 1 {name=l139 lab=ip}
C {lab_pin.sym} 420 -700 0 1 {name=l140 lab=vdd}
T {mirror cascode unit} 450 -710 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=M_scas_a2 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l141 lab=ip}
C {lab_pin.sym} 380 1200 0 0 {name=l142 lab=ncas}
C {lab_pin.sym} 420 1230 0 1 {name=l143 lab=za}
C {lab_pin.sym} 420 1200 0 1 {name=l144 lab=vss}
T {sink cascode unit} 450 1190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=M_sink_a2 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=l145 lab=za}
C {lab_pin.sym} 380 1400 0 0 {name=l146 lab=nbias}
C {lab_pin.sym} 420 1430 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 420 1400 0 1 {name=l148 lab=vss}
T {sink unit, B*It = 4 Iu} 450 1390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -900 0 0 {name=M_mir_a3 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -930 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 580 -900 0 0 {name=l150 lab=da}
C {lab_pin.sym} 620 -870 0 1 {name=l151 lab=ya}
C {lab_pin.sym} 620 -900 0 1 {name=l152 lab=vdd}
T {mirror unit, B = 4/8} 650 -910 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -700 0 0 {name=M_mcas_a3 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -730 0 1 {name=l153 lab=ya}
C {lab_pin.sym} 580 -700 0 0 {name=l154 lab=pcas}
C {lab_pin.sym} 620 -670 0 1 {name=l155 lab=ip}
C {lab_pin.sym} 620 -700 0 1 {name=l156 lab=vdd}
T {mirror cascode unit} 650 -710 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=M_scas_a3 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l157 lab=ip}
C {lab_pin.sym} 580 1200 0 0 {name=l158 lab=ncas}
C {lab_pin.sym} 620 1230 0 1 {name=l159 lab=za}
C {lab_pin.sym} 620 1200 0 1 {name=l160 lab=vss}
T {sink cascode unit} 650 1190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1400 0 0 {name=M_sink_a3 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l161 lab=za}
C {lab_pin.sym} 580 1400 0 0 {name=l162 lab=nbias}
C {lab_pin.sym} 620 1430 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 620 1400 0 1 {name=l164 lab=vss}
T {sink unit, B*It = 4 Iu} 650 1390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -1100 0 0 {name=M_ioff_a L=18 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -1130 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 980 -1100 0 0 {name=l166 lab=pbias}
C {lab_pin.sym} 1020 -1070 0 1 {name=l167 lab=ip}
C {lab_pin.sym} 1020 -1100 0 1 {name=l168 lab=vdd}
T {Ioff, unit width, L=18} 1050 -1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=M_off_a L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 1780 -400 0 0 {name=l170 lab=pdb}
C {lab_pin.sym} 1820 -370 0 1 {name=l171 lab=da}
C {lab_pin.sym} 1820 -400 0 1 {name=l172 lab=vdd}
T {pd pull-up of mirror gate} 1850 -410 0 0 0.15 0.15 {}
C {capa.sym} 2000 -400 0 0 {name=C_da value=20f}
C {lab_pin.sym} 2000 -430 0 0 {name=l173 lab=da}
C {lab_pin.sym} 2000 -370 0 0 {name=l174 lab=vss}
T {wire load} 2030 -410 0 0 0.15 0.15 {}
C {capa.sym} 2000 -200 0 0 {name=C_xa value=5f}
C {lab_pin.sym} 2000 -230 0 0 {name=l175 lab=xa}
C {lab_pin.sym} 2000 -170 0 0 {name=l176 lab=vss}
T {wire load} 2030 -210 0 0 0.15 0.15 {}
C {capa.sym} 400 400 0 0 {name=C_sa value=10f}
C {lab_pin.sym} 400 370 0 0 {name=l177 lab=sa}
C {lab_pin.sym} 400 430 0 0 {name=l178 lab=vss}
T {wire load} 430 390 0 0 0.15 0.15 {}
C {capa.sym} 1000 -700 0 0 {name=C_ip value=5f}
C {lab_pin.sym} 1000 -730 0 0 {name=l179 lab=ip}
C {lab_pin.sym} 1000 -670 0 0 {name=l180 lab=vss}
T {wire load} 1030 -710 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 400 0 0 {name=M_pair_b L=0.5 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 370 0 1 {name=l181 lab=db}
C {lab_pin.sym} 3180 400 0 0 {name=l182 lab=inn}
C {lab_pin.sym} 3220 430 0 1 {name=l183 lab=sb}
C {lab_pin.sym} 3220 400 0 1 {name=l184 lab=vss}
T {input pair, lvt, 40/0.5} 3250 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 800 0 0 {name=M_tail_b0 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 770 0 1 {name=l185 lab=sb}
C {lab_pin.sym} 3180 800 0 0 {name=l186 lab=nbias}
C {lab_pin.sym} 3220 830 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 3220 800 0 1 {name=l188 lab=vss}
T {tail unit, Iu} 3250 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 800 0 0 {name=M_tail_b1 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 770 0 1 {name=l189 lab=sb}
C {lab_pin.sym} 3380 800 0 0 {name=l190 lab=nbias}
C {lab_pin.sym} 3420 830 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 3420 800 0 1 {name=l192 lab=vss}
T {tail unit, Iu} 3450 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 800 0 0 {name=M_tail_b2 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 770 0 1 {name=l193 lab=sb}
C {lab_pin.sym} 3580 800 0 0 {name=l194 lab=nbias}
C {lab_pin.sym} 3620 830 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 3620 800 0 1 {name=l196 lab=vss}
T {tail unit, Iu} 3650 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 800 0 0 {name=M_tail_b3 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 770 0 1 {name=l197 lab=sb}
C {lab_pin.sym} 3780 800 0 0 {name=l198 lab=nbias}
C {lab_pin.sym} 3820 830 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 3820 800 0 1 {name=l200 lab=vss}
T {tail unit, Iu} 3850 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 800 0 0 {name=M_tail_b4 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 770 0 1 {name=l201 lab=sb}
C {lab_pin.sym} 3980 800 0 0 {name=l202 lab=nbias}
C {lab_pin.sym} 4020 830 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 4020 800 0 1 {name=l204 lab=vss}
T {tail unit, Iu} 4050 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 800 0 0 {name=M_tail_b5 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 770 0 1 {name=l205 lab=sb}
C {lab_pin.sym} 4180 800 0 0 {name=l206 lab=nbias}
C {lab_pin.sym} 4220 830 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 4220 800 0 1 {name=l208 lab=vss}
T {tail unit, Iu} 4250 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 800 0 0 {name=M_tail_b6 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 770 0 1 {name=l209 lab=sb}
C {lab_pin.sym} 4380 800 0 0 {name=l210 lab=nbias}
C {lab_pin.sym} 4420 830 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 4420 800 0 1 {name=l212 lab=vss}
T {tail unit, Iu} 4450 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 800 0 0 {name=M_tail_b7 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 770 0 1 {name=l213 lab=sb}
C {lab_pin.sym} 4580 800 0 0 {name=l214 lab=nbias}
C {lab_pin.sym} 4620 830 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 4620 800 0 1 {name=l216 lab=vss}
T {tail unit, Iu} 4650 790 0 0 0.15 0.15 {}
T {tail It = 8 Iu = 40 uA, not cascoded} 3200 900 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 -400 0 0 {name=M_load_b0 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 -430 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 3180 -400 0 0 {name=l218 lab=db}
C {lab_pin.sym} 3220 -370 0 1 {name=l219 lab=xb}
C {lab_pin.sym} 3220 -400 0 1 {name=l220 lab=vdd}
T {load unit, 5 uA} 3250 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 -200 0 0 {name=M_lcas_b0 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 -230 0 1 {name=l221 lab=xb}
C {lab_pin.sym} 3180 -200 0 0 {name=l222 lab=pcas}
C {lab_pin.sym} 3220 -170 0 1 {name=l223 lab=db}
C {lab_pin.sym} 3220 -200 0 1 {name=l224 lab=vdd}
T {load cascode unit} 3250 -210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 -400 0 0 {name=M_load_b1 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3420 -430 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 3380 -400 0 0 {name=l226 lab=db}
C {lab_pin.sym} 3420 -370 0 1 {name=l227 lab=xb}
C {lab_pin.sym} 3420 -400 0 1 {name=l228 lab=vdd}
T {load unit, 5 uA} 3450 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 -200 0 0 {name=M_lcas_b1 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3420 -230 0 1 {name=l229 lab=xb}
C {lab_pin.sym} 3380 -200 0 0 {name=l230 lab=pcas}
C {lab_pin.sym} 3420 -170 0 1 {name=l231 lab=db}
C {lab_pin.sym} 3420 -200 0 1 {name=l232 lab=vdd}
T {load cascode unit} 3450 -210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 -400 0 0 {name=M_load_b2 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 -430 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 3580 -400 0 0 {name=l234 lab=db}
C {lab_pin.sym} 3620 -370 0 1 {name=l235 lab=xb}
C {lab_pin.sym} 3620 -400 0 1 {name=l236 lab=vdd}
T {load unit, 5 uA} 3650 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 -200 0 0 {name=M_lcas_b2 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 -230 0 1 {name=l237 lab=xb}
C {lab_pin.sym} 3580 -200 0 0 {name=l238 lab=pcas}
C {lab_pin.sym} 3620 -170 0 1 {name=l239 lab=db}
C {lab_pin.sym} 3620 -200 0 1 {name=l240 lab=vdd}
T {load cascode unit} 3650 -210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3800 -400 0 0 {name=M_load_b3 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3820 -430 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 3780 -400 0 0 {name=l242 lab=db}
C {lab_pin.sym} 3820 -370 0 1 {name=l243 lab=xb}
C {lab_pin.sym} 3820 -400 0 1 {name=l244 lab=vdd}
T {load unit, 5 uA} 3850 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3800 -200 0 0 {name=M_lcas_b3 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3820 -230 0 1 {name=l245 lab=xb}
C {lab_pin.sym} 3780 -200 0 0 {name=l246 lab=pcas}
C {lab_pin.sym} 3820 -170 0 1 {name=l247 lab=db}
C {lab_pin.sym} 3820 -200 0 1 {name=l248 lab=vdd}
T {load cascode unit} 3850 -210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 -400 0 0 {name=M_load_b4 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4020 -430 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 3980 -400 0 0 {name=l250 lab=db}
C {lab_pin.sym} 4020 -370 0 1 {name=l251 lab=xb}
C {lab_pin.sym} 4020 -400 0 1 {name=l252 lab=vdd}
T {load unit, 5 uA} 4050 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 -200 0 0 {name=M_lcas_b4 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4020 -230 0 1 {name=l253 lab=xb}
C {lab_pin.sym} 3980 -200 0 0 {name=l254 lab=pcas}
C {lab_pin.sym} 4020 -170 0 1 {name=l255 lab=db}
C {lab_pin.sym} 4020 -200 0 1 {name=l256 lab=vdd}
T {load cascode unit} 4050 -210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 -400 0 0 {name=M_load_b5 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4220 -430 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} 4180 -400 0 0 {name=l258 lab=db}
C {lab_pin.sym} 4220 -370 0 1 {name=l259 lab=xb}
C {lab_pin.sym} 4220 -400 0 1 {name=l260 lab=vdd}
T {load unit, 5 uA} 4250 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 -200 0 0 {name=M_lcas_b5 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4220 -230 0 1 {name=l261 lab=xb}
C {lab_pin.sym} 4180 -200 0 0 {name=l262 lab=pcas}
C {lab_pin.sym} 4220 -170 0 1 {name=l263 lab=db}
C {lab_pin.sym} 4220 -200 0 1 {name=l264 lab=vdd}
T {load cascode unit} 4250 -210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4400 -400 0 0 {name=M_load_b6 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4420 -430 0 1 {name=l265 lab=vdd}
C {lab_pin.sym} 4380 -400 0 0 {name=l266 lab=db}
C {lab_pin.sym} 4420 -370 0 1 {name=l267 lab=xb}
C {lab_pin.sym} 4420 -400 0 1 {name=l268 lab=vdd}
T {load unit, 5 uA} 4450 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4400 -200 0 0 {name=M_lcas_b6 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4420 -230 0 1 {name=l269 lab=xb}
C {lab_pin.sym} 4380 -200 0 0 {name=l270 lab=pcas}
C {lab_pin.sym} 4420 -170 0 1 {name=l271 lab=db}
C {lab_pin.sym} 4420 -200 0 1 {name=l272 lab=vdd}
T {load cascode unit} 4450 -210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4600 -400 0 0 {name=M_load_b7 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4620 -430 0 1 {name=l273 lab=vdd}
C {lab_pin.sym} 4580 -400 0 0 {name=l274 lab=db}
C {lab_pin.sym} 4620 -370 0 1 {name=l275 lab=xb}
C {lab_pin.sym} 4620 -400 0 1 {name=l276 lab=vdd}
T {load unit, 5 uA} 4650 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4600 -200 0 0 {name=M_lcas_b7 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4620 -230 0 1 {name=l277 lab=xb}
C {lab_pin.sym} 4580 -200 0 0 {name=l278 lab=pcas}
C {lab_pin.sym} 4620 -170 0 1 {name=l279 lab=db}
C {lab_pin.sym} 4620 -200 0 1 {name=l280 lab=vdd}
T {load cascode unit} 4650 -210 0 0 0.15 0.15 {}
T {diode load, 8 units, low-voltage cascode} 3200 -500 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 -900 0 0 {name=M_mir_b0 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 -930 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} 3180 -900 0 0 {name=l282 lab=db}
C {lab_pin.sym} 3220 -870 0 1 {name=l283 lab=yb}
C {lab_pin.sym} 3220 -900 0 1 {name=l284 lab=vdd}
T {mirror unit, B = 4/8} 3250 -910 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 -700 0 0 {name=M_mcas_b0 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 -730 0 1 {name=l285 lab=yb}
C {lab_pin.sym} 3180 -700 0 0 {name=l286 lab=pcas}
C {lab_pin.sym} 3220 -670 0 1 {name=l287 lab=in}
C {lab_pin.sym} 3220 -700 0 1 {name=l288 lab=vdd}
T {mirror cascode unit} 3250 -710 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1200 0 0 {name=M_scas_b0 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1170 0 1 {name=l289 lab=in}
C {lab_pin.sym} 3180 1200 0 0 {name=l290 lab=ncas}
C {lab_pin.sym} 3220 1230 0 1 {name=l291 lab=zb}
C {lab_pin.sym} 3220 1200 0 1 {name=l292 lab=vss}
T {sink cascode unit} 3250 1190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1400 0 0 {name=M_sink_b0 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1370 0 1 {name=l293 lab=zb}
C {lab_pin.sym} 3180 1400 0 0 {name=l294 lab=nbias}
C {lab_pin.sym} 3220 1430 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 3220 1400 0 1 {name=l296 lab=vss}
T {sink unit, B*It = 4 Iu} 3250 1390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 -900 0 0 {name=M_mir_b1 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3420 -930 0 1 {name=l297 lab=vdd}
C {lab_pin.sym} 3380 -900 0 0 {name=l298 lab=db}
C {lab_pin.sym} 3420 -870 0 1 {name=l299 lab=yb}
C {lab_pin.sym} 3420 -900 0 1 {name=l300 lab=vdd}
T {mirror unit, B = 4/8} 3450 -910 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 -700 0 0 {name=M_mcas_b1 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3420 -730 0 1 {name=l301 lab=yb}
C {lab_pin.sym} 3380 -700 0 0 {name=l302 lab=pcas}
C {lab_pin.sym} 3420 -670 0 1 {name=l303 lab=in}
C {lab_pin.sym} 3420 -700 0 1 {name=l304 lab=vdd}
T {mirror cascode unit} 3450 -710 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1200 0 0 {name=M_scas_b1 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 1170 0 1 {name=l305 lab=in}
C {lab_pin.sym} 3380 1200 0 0 {name=l306 lab=ncas}
C {lab_pin.sym} 3420 1230 0 1 {name=l307 lab=zb}
C {lab_pin.sym} 3420 1200 0 1 {name=l308 lab=vss}
T {sink cascode unit} 3450 1190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1400 0 0 {name=M_sink_b1 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 1370 0 1 {name=l309 lab=zb}
C {lab_pin.sym} 3380 1400 0 0 {name=l310 lab=nbias}
C {lab_pin.sym} 3420 1430 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 3420 1400 0 1 {name=l312 lab=vss}
T {sink unit, B*It = 4 Iu} 3450 1390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 -900 0 0 {name=M_mir_b2 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 -930 0 1 {name=l313 lab=vdd}
C {lab_pin.sym} 3580 -900 0 0 {name=l314 lab=db}
C {lab_pin.sym} 3620 -870 0 1 {name=l315 lab=yb}
C {lab_pin.sym} 3620 -900 0 1 {name=l316 lab=vdd}
T {mirror unit, B = 4/8} 3650 -910 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 -700 0 0 {name=M_mcas_b2 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 -730 0 1 {name=l317 lab=yb}
C {lab_pin.sym} 3580 -700 0 0 {name=l318 lab=pcas}
C {lab_pin.sym} 3620 -670 0 1 {name=l319 lab=in}
C {lab_pin.sym} 3620 -700 0 1 {name=l320 lab=vdd}
T {mirror cascode unit} 3650 -710 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1200 0 0 {name=M_scas_b2 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1170 0 1 {name=l321 lab=in}
C {lab_pin.sym} 3580 1200 0 0 {name=l322 lab=ncas}
C {lab_pin.sym} 3620 1230 0 1 {name=l323 lab=zb}
C {lab_pin.sym} 3620 1200 0 1 {name=l324 lab=vss}
T {sink cascode unit} 3650 1190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1400 0 0 {name=M_sink_b2 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1370 0 1 {name=l325 lab=zb}
C {lab_pin.sym} 3580 1400 0 0 {name=l326 lab=nbias}
C {lab_pin.sym} 3620 1430 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 3620 1400 0 1 {name=l328 lab=vss}
T {sink unit, B*It = 4 Iu} 3650 1390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3800 -900 0 0 {name=M_mir_b3 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3820 -930 0 1 {name=l329 lab=vdd}
C {lab_pin.sym} 3780 -900 0 0 {name=l330 lab=db}
C {lab_pin.sym} 3820 -870 0 1 {name=l331 lab=yb}
C {lab_pin.sym} 3820 -900 0 1 {name=l332 lab=vdd}
T {mirror unit, B = 4/8} 3850 -910 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3800 -700 0 0 {name=M_mcas_b3 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3820 -730 0 1 {name=l333 lab=yb}
C {lab_pin.sym} 3780 -700 0 0 {name=l334 lab=pcas}
C {lab_pin.sym} 3820 -670 0 1 {name=l335 lab=in}
C {lab_pin.sym} 3820 -700 0 1 {name=l336 lab=vdd}
T {mirror cascode unit} 3850 -710 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 1200 0 0 {name=M_scas_b3 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 1170 0 1 {name=l337 lab=in}
C {lab_pin.sym} 3780 1200 0 0 {name=l338 lab=ncas}
C {lab_pin.sym} 3820 1230 0 1 {name=l339 lab=zb}
C {lab_pin.sym} 3820 1200 0 1 {name=l340 lab=vss}
T {sink cascode unit} 3850 1190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 1400 0 0 {name=M_sink_b3 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 1370 0 1 {name=l341 lab=zb}
C {lab_pin.sym} 3780 1400 0 0 {name=l342 lab=nbias}
C {lab_pin.sym} 3820 1430 0 1 {name=l343 lab=vss}
C {lab_pin.sym} 3820 1400 0 1 {name=l344 lab=vss}
T {sink unit, B*It = 4 Iu} 3850 1390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 -1100 0 0 {name=M_ioff_b L=18 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4220 -1130 0 1 {name=l345 lab=vdd}
C {lab_pin.sym} 4180 -1100 0 0 {name=l346 lab=pbias}
C {lab_pin.sym} 4220 -1070 0 1 {name=l347 lab=in}
C {lab_pin.sym} 4220 -1100 0 1 {name=l348 lab=vdd}
T {Ioff, unit width, L=18} 4250 -1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 -400 0 0 {name=M_off_b L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 -430 0 1 {name=l349 lab=vdd}
C {lab_pin.sym} 4980 -400 0 0 {name=l350 lab=pdb}
C {lab_pin.sym} 5020 -370 0 1 {name=l351 lab=db}
C {lab_pin.sym} 5020 -400 0 1 {name=l352 lab=vdd}
T {pd pull-up of mirror gate} 5050 -410 0 0 0.15 0.15 {}
C {capa.sym} 5200 -400 0 0 {name=C_db value=20f}
C {lab_pin.sym} 5200 -430 0 0 {name=l353 lab=db}
C {lab_pin.sym} 5200 -370 0 0 {name=l354 lab=vss}
T {wire load} 5230 -410 0 0 0.15 0.15 {}
C {capa.sym} 5200 -200 0 0 {name=C_xb value=5f}
C {lab_pin.sym} 5200 -230 0 0 {name=l355 lab=xb}
C {lab_pin.sym} 5200 -170 0 0 {name=l356 lab=vss}
T {wire load} 5230 -210 0 0 0.15 0.15 {}
C {capa.sym} 3600 400 0 0 {name=C_sb value=10f}
C {lab_pin.sym} 3600 370 0 0 {name=l357 lab=sb}
C {lab_pin.sym} 3600 430 0 0 {name=l358 lab=vss}
T {wire load} 3630 390 0 0 0.15 0.15 {}
C {capa.sym} 4200 -700 0 0 {name=C_in value=5f}
C {lab_pin.sym} 4200 -730 0 0 {name=l359 lab=in}
C {lab_pin.sym} 4200 -670 0 0 {name=l360 lab=vss}
T {wire load} 4230 -710 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2800 400 0 0 {name=R_deg W=1 L=47 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 370 0 0 {name=l361 lab=sa}
C {lab_pin.sym} 2800 430 0 0 {name=l362 lab=sb}
C {lab_pin.sym} 2780 400 0 0 {name=l363 lab=vss}
T {2Rs, about 16 kOhm, Gm 50 uS} 2830 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 200 0 0 {name=M_pdn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 170 0 1 {name=l364 lab=pdb}
C {lab_pin.sym} -420 200 0 0 {name=l365 lab=pd}
C {lab_pin.sym} -380 230 0 1 {name=l366 lab=vss}
C {lab_pin.sym} -380 200 0 1 {name=l367 lab=vss}
T {pd inverter} -350 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 0 0 0 {name=M_pdp L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -30 0 1 {name=l368 lab=vdd}
C {lab_pin.sym} -420 0 0 0 {name=l369 lab=pd}
C {lab_pin.sym} -380 30 0 1 {name=l370 lab=pdb}
C {lab_pin.sym} -380 0 0 1 {name=l371 lab=vdd}
T {pd inverter} -350 -10 0 0 0.15 0.15 {}
