v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=vc1}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=vc2}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=lost}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=pd}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=nbias}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=ncas}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=pbias}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=pcas}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MPD1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=pdb}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=pd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {pd buffer} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPD1P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 20 230 0 1 {name=l6 lab=pdb}
C {lab_pin.sym} -20 200 0 0 {name=l7 lab=pd}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vdd}
T {pd buffer} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MPD2N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l9 lab=pdi}
C {lab_pin.sym} 320 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l11 lab=pdb}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=vss}
T {pd buffer} 360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MPD2P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 320 230 0 1 {name=l14 lab=pdi}
C {lab_pin.sym} 280 200 0 0 {name=l15 lab=pdb}
C {lab_pin.sym} 320 200 0 1 {name=l16 lab=vdd}
T {pd buffer} 360 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPH1 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 620 30 0 1 {name=l18 lab=vdds1}
C {lab_pin.sym} 580 0 0 0 {name=l19 lab=pdi}
C {lab_pin.sym} 620 0 0 1 {name=l20 lab=vdd}
T {first stages, own header so later switching cannot move their trip point, under 10 mV drop} 660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPH2 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 920 30 0 1 {name=l22 lab=vdds2}
C {lab_pin.sym} 880 0 0 0 {name=l23 lab=pdi}
C {lab_pin.sym} 920 0 0 1 {name=l24 lab=vdd}
T {second stages, own header, under 10 mV drop} 960 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPH3 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=l26 lab=vdds3}
C {lab_pin.sym} 1180 0 0 0 {name=l27 lab=pdi}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=vdd}
T {third stages, own header, under 10 mV drop} 1260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CCA model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l29 lab=inp}
C {lab_pin.sym} 0 630 0 0 {name=l30 lab=a1_a}
T {CC 200 fF, sets the current into RF} 60 590 0 0 0.2 0.2 {}
C {capa.sym} 0 800 0 0 {name=CW1A value=5f}
C {lab_pin.sym} 0 770 0 0 {name=l31 lab=a1_a}
C {lab_pin.sym} 0 830 0 0 {name=l32 lab=vss}
T {wire load} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MN1A L=0.65 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l33 lab=o1_a}
C {lab_pin.sym} 320 630 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 280 600 0 0 {name=l35 lab=a1_a}
C {lab_pin.sym} 320 600 0 1 {name=l36 lab=vss}
T {L=0.65 for gain-bandwidth, 5 uA at trip} 360 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 800 0 0 {name=MP1A L=0.65 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l37 lab=vdds1}
C {lab_pin.sym} 320 830 0 1 {name=l38 lab=o1_a}
C {lab_pin.sym} 280 800 0 0 {name=l39 lab=a1_a}
C {lab_pin.sym} 320 800 0 1 {name=l40 lab=vdds1}
T {L=0.65 for gain-bandwidth, 5 uA at trip} 360 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 600 0 0 {name=RFA W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 570 0 0 {name=l41 lab=o1_a}
C {lab_pin.sym} 600 630 0 0 {name=l42 lab=a1_a}
C {lab_pin.sym} 580 600 0 0 {name=l43 lab=vss}
T {RF 200 kOhm, 25 mV peak at 30 mV input} 660 590 0 0 0.2 0.2 {}
C {capa.sym} 600 800 0 0 {name=CW2A value=3f}
C {lab_pin.sym} 600 770 0 0 {name=l44 lab=o1_a}
C {lab_pin.sym} 600 830 0 0 {name=l45 lab=vss}
T {wire load} 660 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 600 0 0 {name=C2A model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l46 lab=o1_a}
C {lab_pin.sym} 900 630 0 0 {name=l47 lab=a2_a}
T {18 fF, light load on the first stage, its high-pass lead offsets the stage lag} 960 590 0 0 0.2 0.2 {}
C {capa.sym} 900 800 0 0 {name=CW3A value=5f}
C {lab_pin.sym} 900 770 0 0 {name=l48 lab=a2_a}
C {lab_pin.sym} 900 830 0 0 {name=l49 lab=vss}
T {wire load} 960 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MN2A L=0.65 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l50 lab=o2_a}
C {lab_pin.sym} 1220 630 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1180 600 0 0 {name=l52 lab=a2_a}
C {lab_pin.sym} 1220 600 0 1 {name=l53 lab=vss}
T {same as first stage, 5 uA at trip} 1260 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 800 0 0 {name=MP2A L=0.65 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l54 lab=vdds2}
C {lab_pin.sym} 1220 830 0 1 {name=l55 lab=o2_a}
C {lab_pin.sym} 1180 800 0 0 {name=l56 lab=a2_a}
C {lab_pin.sym} 1220 800 0 1 {name=l57 lab=vdds2}
T {same as first stage, 5 uA at trip} 1260 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 600 0 0 {name=R2OA W=0.35 L=1077 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 570 0 0 {name=l58 lab=o2_a}
C {lab_pin.sym} 1500 630 0 0 {name=l59 lab=m2_a}
C {lab_pin.sym} 1480 600 0 0 {name=l60 lab=vss}
T {bias feedback, 1000 kOhm} 1560 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 800 0 0 {name=R2IA W=0.35 L=1077 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 770 0 0 {name=l61 lab=m2_a}
C {lab_pin.sym} 1500 830 0 0 {name=l62 lab=a2_a}
C {lab_pin.sym} 1480 800 0 0 {name=l63 lab=vss}
T {bias feedback, 1000 kOhm, sets the high-pass corner} 1560 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1000 0 0 {name=CMA model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 970 0 0 {name=l64 lab=m2_a}
C {lab_pin.sym} 1500 1030 0 0 {name=l65 lab=vss}
T {feedback filter, DC bias only} 1560 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MN3A L=0.65 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l66 lab=o3_a}
C {lab_pin.sym} 1820 630 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1780 600 0 0 {name=l68 lab=o2_a}
C {lab_pin.sym} 1820 600 0 1 {name=l69 lab=vss}
T {copy of second stage, so trip points match} 1860 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 800 0 0 {name=MP3A L=0.65 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l70 lab=vdds3}
C {lab_pin.sym} 1820 830 0 1 {name=l71 lab=o3_a}
C {lab_pin.sym} 1780 800 0 0 {name=l72 lab=o2_a}
C {lab_pin.sym} 1820 800 0 1 {name=l73 lab=vdds3}
T {copy of second stage, so trip points match} 1860 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=MN4A L=0.7 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l74 lab=vc1}
C {lab_pin.sym} 2120 630 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 2080 600 0 0 {name=l76 lab=o3_a}
C {lab_pin.sym} 2120 600 0 1 {name=l77 lab=vss}
T {output NOR, under 5 uA at trip} 2160 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 800 0 0 {name=MN5A L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 770 0 1 {name=l78 lab=vc1}
C {lab_pin.sym} 2120 830 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2080 800 0 0 {name=l80 lab=pdi}
C {lab_pin.sym} 2120 800 0 1 {name=l81 lab=vss}
T {holds output low in pd} 2160 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=MP5A L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 2420 630 0 1 {name=l83 lab=n4_a}
C {lab_pin.sym} 2380 600 0 0 {name=l84 lab=pdi}
C {lab_pin.sym} 2420 600 0 1 {name=l85 lab=vdd}
T {output NOR} 2460 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 800 0 0 {name=MP4A L=0.7 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 770 0 1 {name=l86 lab=n4_a}
C {lab_pin.sym} 2420 830 0 1 {name=l87 lab=vc1}
C {lab_pin.sym} 2380 800 0 0 {name=l88 lab=o3_a}
C {lab_pin.sym} 2420 800 0 1 {name=l89 lab=vdd}
T {output NOR, under 5 uA at trip} 2460 790 0 0 0.2 0.2 {}
C {capa.sym} 2400 1000 0 0 {name=CW4A value=10f}
C {lab_pin.sym} 2400 970 0 0 {name=l90 lab=vc1}
C {lab_pin.sym} 2400 1030 0 0 {name=l91 lab=vss}
T {wire load} 2460 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1400 0 0 {name=CCB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 {name=l92 lab=inn}
C {lab_pin.sym} 0 1430 0 0 {name=l93 lab=a1_b}
T {CC 200 fF, sets the current into RF} 60 1390 0 0 0.2 0.2 {}
C {capa.sym} 0 1600 0 0 {name=CW1B value=5f}
C {lab_pin.sym} 0 1570 0 0 {name=l94 lab=a1_b}
C {lab_pin.sym} 0 1630 0 0 {name=l95 lab=vss}
T {wire load} 60 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1400 0 0 {name=MN1B L=0.65 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1370 0 1 {name=l96 lab=o1_b}
C {lab_pin.sym} 320 1430 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 280 1400 0 0 {name=l98 lab=a1_b}
C {lab_pin.sym} 320 1400 0 1 {name=l99 lab=vss}
T {L=0.65 for gain-bandwidth, 5 uA at trip} 360 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1600 0 0 {name=MP1B L=0.65 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1570 0 1 {name=l100 lab=vdds1}
C {lab_pin.sym} 320 1630 0 1 {name=l101 lab=o1_b}
C {lab_pin.sym} 280 1600 0 0 {name=l102 lab=a1_b}
C {lab_pin.sym} 320 1600 0 1 {name=l103 lab=vdds1}
T {L=0.65 for gain-bandwidth, 5 uA at trip} 360 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 1400 0 0 {name=RFB W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1370 0 0 {name=l104 lab=o1_b}
C {lab_pin.sym} 600 1430 0 0 {name=l105 lab=a1_b}
C {lab_pin.sym} 580 1400 0 0 {name=l106 lab=vss}
T {RF 200 kOhm, 25 mV peak at 30 mV input} 660 1390 0 0 0.2 0.2 {}
C {capa.sym} 600 1600 0 0 {name=CW2B value=3f}
C {lab_pin.sym} 600 1570 0 0 {name=l107 lab=o1_b}
C {lab_pin.sym} 600 1630 0 0 {name=l108 lab=vss}
T {wire load} 660 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1400 0 0 {name=C2B model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 1370 0 0 {name=l109 lab=o1_b}
C {lab_pin.sym} 900 1430 0 0 {name=l110 lab=a2_b}
T {18 fF, light load on the first stage, its high-pass lead offsets the stage lag} 960 1390 0 0 0.2 0.2 {}
C {capa.sym} 900 1600 0 0 {name=CW3B value=5f}
C {lab_pin.sym} 900 1570 0 0 {name=l111 lab=a2_b}
C {lab_pin.sym} 900 1630 0 0 {name=l112 lab=vss}
T {wire load} 960 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=MN2B L=0.65 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=l113 lab=o2_b}
C {lab_pin.sym} 1220 1430 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 1180 1400 0 0 {name=l115 lab=a2_b}
C {lab_pin.sym} 1220 1400 0 1 {name=l116 lab=vss}
T {same as first stage, 5 uA at trip} 1260 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1600 0 0 {name=MP2B L=0.65 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=l117 lab=vdds2}
C {lab_pin.sym} 1220 1630 0 1 {name=l118 lab=o2_b}
C {lab_pin.sym} 1180 1600 0 0 {name=l119 lab=a2_b}
C {lab_pin.sym} 1220 1600 0 1 {name=l120 lab=vdds2}
T {same as first stage, 5 uA at trip} 1260 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 1400 0 0 {name=R2OB W=0.35 L=1077 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1370 0 0 {name=l121 lab=o2_b}
C {lab_pin.sym} 1500 1430 0 0 {name=l122 lab=m2_b}
C {lab_pin.sym} 1480 1400 0 0 {name=l123 lab=vss}
T {bias feedback, 1000 kOhm} 1560 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 1600 0 0 {name=R2IB W=0.35 L=1077 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1570 0 0 {name=l124 lab=m2_b}
C {lab_pin.sym} 1500 1630 0 0 {name=l125 lab=a2_b}
C {lab_pin.sym} 1480 1600 0 0 {name=l126 lab=vss}
T {bias feedback, 1000 kOhm, sets the high-pass corner} 1560 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1800 0 0 {name=CMB model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 1770 0 0 {name=l127 lab=m2_b}
C {lab_pin.sym} 1500 1830 0 0 {name=l128 lab=vss}
T {feedback filter, DC bias only} 1560 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1400 0 0 {name=MN3B L=0.65 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 1 {name=l129 lab=o3_b}
C {lab_pin.sym} 1820 1430 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 1780 1400 0 0 {name=l131 lab=o2_b}
C {lab_pin.sym} 1820 1400 0 1 {name=l132 lab=vss}
T {copy of second stage, so trip points match} 1860 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1600 0 0 {name=MP3B L=0.65 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 1 {name=l133 lab=vdds3}
C {lab_pin.sym} 1820 1630 0 1 {name=l134 lab=o3_b}
C {lab_pin.sym} 1780 1600 0 0 {name=l135 lab=o2_b}
C {lab_pin.sym} 1820 1600 0 1 {name=l136 lab=vdds3}
T {copy of second stage, so trip points match} 1860 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1400 0 0 {name=MN4B L=0.7 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1370 0 1 {name=l137 lab=vc2}
C {lab_pin.sym} 2120 1430 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 2080 1400 0 0 {name=l139 lab=o3_b}
C {lab_pin.sym} 2120 1400 0 1 {name=l140 lab=vss}
T {output NOR, under 5 uA at trip} 2160 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1600 0 0 {name=MN5B L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1570 0 1 {name=l141 lab=vc2}
C {lab_pin.sym} 2120 1630 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 2080 1600 0 0 {name=l143 lab=pdi}
C {lab_pin.sym} 2120 1600 0 1 {name=l144 lab=vss}
T {holds output low in pd} 2160 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1400 0 0 {name=MP5B L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1370 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 2420 1430 0 1 {name=l146 lab=n4_b}
C {lab_pin.sym} 2380 1400 0 0 {name=l147 lab=pdi}
C {lab_pin.sym} 2420 1400 0 1 {name=l148 lab=vdd}
T {output NOR} 2460 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 1600 0 0 {name=MP4B L=0.7 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 1570 0 1 {name=l149 lab=n4_b}
C {lab_pin.sym} 2420 1630 0 1 {name=l150 lab=vc2}
C {lab_pin.sym} 2380 1600 0 0 {name=l151 lab=o3_b}
C {lab_pin.sym} 2420 1600 0 1 {name=l152 lab=vdd}
T {output NOR, under 5 uA at trip} 2460 1590 0 0 0.2 0.2 {}
C {capa.sym} 2400 1800 0 0 {name=CW4B value=10f}
C {lab_pin.sym} 2400 1770 0 0 {name=l153 lab=vc2}
C {lab_pin.sym} 2400 1830 0 0 {name=l154 lab=vss}
T {wire load} 2460 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=MN6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l155 lab=vc1b}
C {lab_pin.sym} 20 2230 0 1 {name=l156 lab=vss}
C {lab_pin.sym} -20 2200 0 0 {name=l157 lab=vc1}
C {lab_pin.sym} 20 2200 0 1 {name=l158 lab=vss}
T {low trip, vc1b high only for a full low} 60 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2400 0 0 {name=MP6 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 20 2430 0 1 {name=l160 lab=vc1b}
C {lab_pin.sym} -20 2400 0 0 {name=l161 lab=vc1}
C {lab_pin.sym} 20 2400 0 1 {name=l162 lab=vdd}
T {low trip, weak pull-up} 60 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=MN11 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l163 lab=vc1h}
C {lab_pin.sym} 20 2630 0 1 {name=l164 lab=vss}
C {lab_pin.sym} -20 2600 0 0 {name=l165 lab=vc1}
C {lab_pin.sym} 20 2600 0 1 {name=l166 lab=vss}
T {high trip, weak pull-down} 60 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2800 0 0 {name=MP11 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 20 2830 0 1 {name=l168 lab=vc1h}
C {lab_pin.sym} -20 2800 0 0 {name=l169 lab=vc1}
C {lab_pin.sym} 20 2800 0 1 {name=l170 lab=vdd}
T {high trip, vc1h low only for a full high} 60 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3000 0 0 {name=MN12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l171 lab=ra}
C {lab_pin.sym} 20 3030 0 1 {name=l172 lab=vss}
C {lab_pin.sym} -20 3000 0 0 {name=l173 lab=vc1h}
C {lab_pin.sym} 20 3000 0 1 {name=l174 lab=vss}
T {reset A driver} 60 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3200 0 0 {name=MP12 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3170 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 20 3230 0 1 {name=l176 lab=ra}
C {lab_pin.sym} -20 3200 0 0 {name=l177 lab=vc1h}
C {lab_pin.sym} 20 3200 0 1 {name=l178 lab=vdd}
T {reset A driver} 60 3190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 2200 0 0 {name=MPTA L=8 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 2170 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 320 2230 0 1 {name=l180 lab=ta}
C {lab_pin.sym} 280 2200 0 0 {name=l181 lab=pbias}
C {lab_pin.sym} 320 2200 0 1 {name=l182 lab=vdd}
T {unit width, L=8, about Iu/8} 360 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2400 0 0 {name=MNRA L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2370 0 1 {name=l183 lab=ta}
C {lab_pin.sym} 320 2430 0 1 {name=l184 lab=vss}
C {lab_pin.sym} 280 2400 0 0 {name=l185 lab=ra}
C {lab_pin.sym} 320 2400 0 1 {name=l186 lab=vss}
T {reset switch} 360 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2600 0 0 {name=CTA model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 2570 0 0 {name=l187 lab=ta}
C {lab_pin.sym} 300 2630 0 0 {name=l188 lab=vss}
T {timer, 200 fF} 360 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2200 0 0 {name=MN7A L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2170 0 1 {name=l189 lab=na}
C {lab_pin.sym} 620 2230 0 1 {name=l190 lab=vss}
C {lab_pin.sym} 580 2200 0 0 {name=l191 lab=ta}
C {lab_pin.sym} 620 2200 0 1 {name=l192 lab=vss}
T {long L, slow ramp input} 660 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 2400 0 0 {name=MP7A L=2 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 2370 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 620 2430 0 1 {name=l194 lab=na}
C {lab_pin.sym} 580 2400 0 0 {name=l195 lab=ta}
C {lab_pin.sym} 620 2400 0 1 {name=l196 lab=vdd}
T {long L, slow ramp input} 660 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2200 0 0 {name=MPTB L=8 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 2170 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 1220 2230 0 1 {name=l198 lab=tb}
C {lab_pin.sym} 1180 2200 0 0 {name=l199 lab=pbias}
C {lab_pin.sym} 1220 2200 0 1 {name=l200 lab=vdd}
T {unit width, L=8, about Iu/8} 1260 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2400 0 0 {name=MNRB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=l201 lab=tb}
C {lab_pin.sym} 1220 2430 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 1180 2400 0 0 {name=l203 lab=vc1b}
C {lab_pin.sym} 1220 2400 0 1 {name=l204 lab=vss}
T {reset switch} 1260 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2600 0 0 {name=CTB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 2570 0 0 {name=l205 lab=tb}
C {lab_pin.sym} 1200 2630 0 0 {name=l206 lab=vss}
T {timer, 200 fF} 1260 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2200 0 0 {name=MN7B L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2170 0 1 {name=l207 lab=nb}
C {lab_pin.sym} 1520 2230 0 1 {name=l208 lab=vss}
C {lab_pin.sym} 1480 2200 0 0 {name=l209 lab=tb}
C {lab_pin.sym} 1520 2200 0 1 {name=l210 lab=vss}
T {long L, slow ramp input} 1560 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 2400 0 0 {name=MP7B L=2 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 2370 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 1520 2430 0 1 {name=l212 lab=nb}
C {lab_pin.sym} 1480 2400 0 0 {name=l213 lab=tb}
C {lab_pin.sym} 1520 2400 0 1 {name=l214 lab=vdd}
T {long L, slow ramp input} 1560 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2800 0 0 {name=MNPA L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2770 0 1 {name=l215 lab=ta}
C {lab_pin.sym} 320 2830 0 1 {name=l216 lab=vss}
C {lab_pin.sym} 280 2800 0 0 {name=l217 lab=pdi}
C {lab_pin.sym} 320 2800 0 1 {name=l218 lab=vss}
T {clears timer in pd} 360 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2200 0 0 {name=MN8 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2170 0 1 {name=l219 lab=lost}
C {lab_pin.sym} 2120 2230 0 1 {name=l220 lab=x8}
C {lab_pin.sym} 2080 2200 0 0 {name=l221 lab=na}
C {lab_pin.sym} 2120 2200 0 1 {name=l222 lab=vss}
T {AOI21} 2160 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2400 0 0 {name=MN9 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2370 0 1 {name=l223 lab=x8}
C {lab_pin.sym} 2120 2430 0 1 {name=l224 lab=vss}
C {lab_pin.sym} 2080 2400 0 0 {name=l225 lab=nb}
C {lab_pin.sym} 2120 2400 0 1 {name=l226 lab=vss}
T {AOI21} 2160 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2600 0 0 {name=MN10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2570 0 1 {name=l227 lab=lost}
C {lab_pin.sym} 2120 2630 0 1 {name=l228 lab=vss}
C {lab_pin.sym} 2080 2600 0 0 {name=l229 lab=pdi}
C {lab_pin.sym} 2120 2600 0 1 {name=l230 lab=vss}
T {holds lost low in pd} 2160 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2200 0 0 {name=MP8 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2170 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 2420 2230 0 1 {name=l232 lab=y8}
C {lab_pin.sym} 2380 2200 0 0 {name=l233 lab=pdi}
C {lab_pin.sym} 2420 2200 0 1 {name=l234 lab=vdd}
T {AOI21} 2460 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 2400 0 0 {name=MP9 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 2370 0 1 {name=l235 lab=y8}
C {lab_pin.sym} 2420 2430 0 1 {name=l236 lab=lost}
C {lab_pin.sym} 2380 2400 0 0 {name=l237 lab=na}
C {lab_pin.sym} 2420 2400 0 1 {name=l238 lab=vdd}
T {AOI21} 2460 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 2600 0 0 {name=MP10 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 2570 0 1 {name=l239 lab=y8}
C {lab_pin.sym} 2420 2630 0 1 {name=l240 lab=lost}
C {lab_pin.sym} 2380 2600 0 0 {name=l241 lab=nb}
C {lab_pin.sym} 2420 2600 0 1 {name=l242 lab=vdd}
T {AOI21} 2460 2590 0 0 0.2 0.2 {}
C {capa.sym} 2400 2800 0 0 {name=CW5 value=10f}
C {lab_pin.sym} 2400 2770 0 0 {name=l243 lab=lost}
C {lab_pin.sym} 2400 2830 0 0 {name=l244 lab=vss}
T {wire load} 2460 2790 0 0 0.2 0.2 {}
