v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by eripa_ctrl.py. Edit the script, not this file.} -600 -800 0 0 0.3 0.3 {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=inp}
C {iopin.sym} -600 -580 0 0 {name=p2 lab=inn}
C {iopin.sym} -600 -560 0 0 {name=p3 lab=vc1}
C {iopin.sym} -600 -540 0 0 {name=p4 lab=vc2}
C {iopin.sym} -600 -520 0 0 {name=p5 lab=lost}
C {iopin.sym} -600 -500 0 0 {name=p6 lab=pd}
C {iopin.sym} -600 -480 0 0 {name=p7 lab=nbias}
C {iopin.sym} -600 -460 0 0 {name=p8 lab=ncas}
C {iopin.sym} -600 -440 0 0 {name=p9 lab=pbias}
C {iopin.sym} -600 -420 0 0 {name=p10 lab=pcas}
C {iopin.sym} -600 -400 0 0 {name=p11 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p12 lab=vss}
T {PD BUFFER} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MPD1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=pdb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {pd buffer} 40 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPD1P L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=pdb}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {pd buffer, L 0.5 because it is off in pd at 125 C} 440 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MPD2N L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=pdi}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=pdb}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {pd buffer, L 0.5 because it is off in pd at 125 C} 840 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPD2P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l13 lab=pdi}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=pdb}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdd}
T {pd buffer} 1240 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=CPB model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1600 30 0 1 {name=l18 lab=pbias}
T {0.45 pF, holds pbias to vdd against load edges} 1640 -20 0 0 0.15 0.15 {}
T {PATH A} 0 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=CCA model=cap_mim_m3_1 W=7.4 L=7.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 1 {name=l19 lab=inp}
C {lab_pin.sym} 0 330 0 1 {name=l20 lab=a1_a}
T {CC 110 fF, with the stage 1 input resistance sets the lag} 40 280 0 0 0.15 0.15 {}
C {capa.sym} 400 300 0 0 {name=CW1A value=5f m=1}
C {lab_pin.sym} 400 270 0 1 {name=l21 lab=a1_a}
C {lab_pin.sym} 400 330 0 1 {name=l22 lab=vss}
T {wire load, estimate} 440 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MN1A L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l23 lab=o1_a}
C {lab_pin.sym} 780 300 0 0 {name=l24 lab=a1_a}
C {lab_pin.sym} 820 330 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 820 300 0 1 {name=l26 lab=vss}
T {W 2 L 1 at Iu, near weak inversion so gm follows Iu, area for the trip match to stage 2} 840 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=ML1A1 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=l27 lab=o1_a}
C {lab_pin.sym} 1180 300 0 0 {name=l28 lab=pbias}
C {lab_pin.sym} 1220 270 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1220 300 0 1 {name=l30 lab=vdd}
T {unit pbias device, stage current Iu} 1240 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1600 300 0 0 {name=RFA W=0.35 L=745 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 270 0 1 {name=l31 lab=o1_a}
C {lab_pin.sym} 1600 330 0 1 {name=l32 lab=a1_a}
C {lab_pin.sym} 1580 300 0 0 {name=l33 lab=vss}
T {RF 690 kOhm, 55 mV peak at o1 for 30 mV input} 1640 280 0 0 0.15 0.15 {}
C {capa.sym} 2000 300 0 0 {name=CW2A value=3f m=1}
C {lab_pin.sym} 2000 270 0 1 {name=l34 lab=o1_a}
C {lab_pin.sym} 2000 330 0 1 {name=l35 lab=vss}
T {wire load, estimate} 2040 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=MN2A L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l36 lab=o2_a}
C {lab_pin.sym} 2380 300 0 0 {name=l37 lab=o1_a}
C {lab_pin.sym} 2420 330 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 2420 300 0 1 {name=l39 lab=vss}
T {same device and current as stage 1, so its trip is the stage 1 rest point} 2440 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 300 0 0 {name=ML2A1 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 330 0 1 {name=l40 lab=o2_a}
C {lab_pin.sym} 2780 300 0 0 {name=l41 lab=pbias}
C {lab_pin.sym} 2820 270 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 2820 300 0 1 {name=l43 lab=vdd}
T {unit pbias device, same load as stage 1} 2840 280 0 0 0.15 0.15 {}
C {capa.sym} 3200 300 0 0 {name=CW3A value=2f m=1}
C {lab_pin.sym} 3200 270 0 1 {name=l44 lab=o2_a}
C {lab_pin.sym} 3200 330 0 1 {name=l45 lab=vss}
T {wire load, estimate} 3240 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 300 0 0 {name=MN3A L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 270 0 1 {name=l46 lab=o3_a}
C {lab_pin.sym} 3580 300 0 0 {name=l47 lab=o2_a}
C {lab_pin.sym} 3620 330 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 3620 300 0 1 {name=l49 lab=vss}
T {small load on o2, its offset is divided by the stage 2 gain} 3640 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 300 0 0 {name=ML3A1 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4020 330 0 1 {name=l50 lab=pc3_a}
C {lab_pin.sym} 3980 300 0 0 {name=l51 lab=pbias}
C {lab_pin.sym} 4020 270 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 4020 300 0 1 {name=l53 lab=vdd}
T {unit pbias device, Iu} 4040 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4400 300 0 0 {name=MC3A L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4420 330 0 1 {name=l54 lab=o3_a}
C {lab_pin.sym} 4380 300 0 0 {name=l55 lab=pcas}
C {lab_pin.sym} 4420 270 0 1 {name=l56 lab=pc3_a}
C {lab_pin.sym} 4420 300 0 1 {name=l57 lab=vdd}
T {unit cascode from pcas, keeps the o3 swing off pbias} 4440 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNLA L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l58 lab=o2_a}
C {lab_pin.sym} -20 600 0 0 {name=l59 lab=pdi}
C {lab_pin.sym} 20 630 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l61 lab=vss}
T {o2 low in pd} 40 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MPHA L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l62 lab=o3_a}
C {lab_pin.sym} 380 600 0 0 {name=l63 lab=pdb}
C {lab_pin.sym} 420 570 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 420 600 0 1 {name=l65 lab=vdd}
T {o3 high in pd, so both NOR pull-ups are off} 440 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MN4A L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l66 lab=vc1}
C {lab_pin.sym} 780 600 0 0 {name=l67 lab=o3_a}
C {lab_pin.sym} 820 630 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l69 lab=vss}
T {NOR, drives 30 fF in under 1 ns} 840 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MN5A L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l70 lab=vc1}
C {lab_pin.sym} 1180 600 0 0 {name=l71 lab=pdi}
C {lab_pin.sym} 1220 630 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l73 lab=vss}
T {holds the output low in pd} 1240 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MP5A L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 630 0 1 {name=l74 lab=n4_a}
C {lab_pin.sym} 1580 600 0 0 {name=l75 lab=pdi}
C {lab_pin.sym} 1620 570 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 1620 600 0 1 {name=l77 lab=vdd}
T {NOR, in series with MP4} 1640 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=MP4A L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 630 0 1 {name=l78 lab=vc1}
C {lab_pin.sym} 1980 600 0 0 {name=l79 lab=o3_a}
C {lab_pin.sym} 2020 570 0 1 {name=l80 lab=n4_a}
C {lab_pin.sym} 2020 600 0 1 {name=l81 lab=vdd}
T {NOR, drives 30 fF in under 1 ns} 2040 580 0 0 0.15 0.15 {}
C {capa.sym} 2400 600 0 0 {name=CW4A value=10f m=1}
C {lab_pin.sym} 2400 570 0 1 {name=l82 lab=vc1}
C {lab_pin.sym} 2400 630 0 1 {name=l83 lab=vss}
T {wire load, estimate} 2440 580 0 0 0.15 0.15 {}
T {PATH B} 0 780 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=CCB model=cap_mim_m3_1 W=7.4 L=7.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 1 {name=l84 lab=inn}
C {lab_pin.sym} 0 930 0 1 {name=l85 lab=a1_b}
T {CC 110 fF, with the stage 1 input resistance sets the lag} 40 880 0 0 0.15 0.15 {}
C {capa.sym} 400 900 0 0 {name=CW1B value=5f m=1}
C {lab_pin.sym} 400 870 0 1 {name=l86 lab=a1_b}
C {lab_pin.sym} 400 930 0 1 {name=l87 lab=vss}
T {wire load, estimate} 440 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MN1B L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l88 lab=o1_b}
C {lab_pin.sym} 780 900 0 0 {name=l89 lab=a1_b}
C {lab_pin.sym} 820 930 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 820 900 0 1 {name=l91 lab=vss}
T {W 2 L 1 at Iu, near weak inversion so gm follows Iu, area for the trip match to stage 2} 840 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 900 0 0 {name=ML1B1 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l92 lab=o1_b}
C {lab_pin.sym} 1180 900 0 0 {name=l93 lab=pbias}
C {lab_pin.sym} 1220 870 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 1220 900 0 1 {name=l95 lab=vdd}
T {unit pbias device, stage current Iu} 1240 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1600 900 0 0 {name=RFB W=0.35 L=745 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 870 0 1 {name=l96 lab=o1_b}
C {lab_pin.sym} 1600 930 0 1 {name=l97 lab=a1_b}
C {lab_pin.sym} 1580 900 0 0 {name=l98 lab=vss}
T {RF 690 kOhm, 55 mV peak at o1 for 30 mV input} 1640 880 0 0 0.15 0.15 {}
C {capa.sym} 2000 900 0 0 {name=CW2B value=3f m=1}
C {lab_pin.sym} 2000 870 0 1 {name=l99 lab=o1_b}
C {lab_pin.sym} 2000 930 0 1 {name=l100 lab=vss}
T {wire load, estimate} 2040 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 900 0 0 {name=MN2B L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 870 0 1 {name=l101 lab=o2_b}
C {lab_pin.sym} 2380 900 0 0 {name=l102 lab=o1_b}
C {lab_pin.sym} 2420 930 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 2420 900 0 1 {name=l104 lab=vss}
T {same device and current as stage 1, so its trip is the stage 1 rest point} 2440 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 900 0 0 {name=ML2B1 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 930 0 1 {name=l105 lab=o2_b}
C {lab_pin.sym} 2780 900 0 0 {name=l106 lab=pbias}
C {lab_pin.sym} 2820 870 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 2820 900 0 1 {name=l108 lab=vdd}
T {unit pbias device, same load as stage 1} 2840 880 0 0 0.15 0.15 {}
C {capa.sym} 3200 900 0 0 {name=CW3B value=2f m=1}
C {lab_pin.sym} 3200 870 0 1 {name=l109 lab=o2_b}
C {lab_pin.sym} 3200 930 0 1 {name=l110 lab=vss}
T {wire load, estimate} 3240 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 900 0 0 {name=MN3B L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 870 0 1 {name=l111 lab=o3_b}
C {lab_pin.sym} 3580 900 0 0 {name=l112 lab=o2_b}
C {lab_pin.sym} 3620 930 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 3620 900 0 1 {name=l114 lab=vss}
T {small load on o2, its offset is divided by the stage 2 gain} 3640 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 900 0 0 {name=ML3B1 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4020 930 0 1 {name=l115 lab=pc3_b}
C {lab_pin.sym} 3980 900 0 0 {name=l116 lab=pbias}
C {lab_pin.sym} 4020 870 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 4020 900 0 1 {name=l118 lab=vdd}
T {unit pbias device, Iu} 4040 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4400 900 0 0 {name=MC3B L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4420 930 0 1 {name=l119 lab=o3_b}
C {lab_pin.sym} 4380 900 0 0 {name=l120 lab=pcas}
C {lab_pin.sym} 4420 870 0 1 {name=l121 lab=pc3_b}
C {lab_pin.sym} 4420 900 0 1 {name=l122 lab=vdd}
T {unit cascode from pcas, keeps the o3 swing off pbias} 4440 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNLB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l123 lab=o2_b}
C {lab_pin.sym} -20 1200 0 0 {name=l124 lab=pdi}
C {lab_pin.sym} 20 1230 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l126 lab=vss}
T {o2 low in pd} 40 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MPHB L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1230 0 1 {name=l127 lab=o3_b}
C {lab_pin.sym} 380 1200 0 0 {name=l128 lab=pdb}
C {lab_pin.sym} 420 1170 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 420 1200 0 1 {name=l130 lab=vdd}
T {o3 high in pd, so both NOR pull-ups are off} 440 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MN4B L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l131 lab=vc2}
C {lab_pin.sym} 780 1200 0 0 {name=l132 lab=o3_b}
C {lab_pin.sym} 820 1230 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 820 1200 0 1 {name=l134 lab=vss}
T {NOR, drives 30 fF in under 1 ns} 840 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MN5B L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l135 lab=vc2}
C {lab_pin.sym} 1180 1200 0 0 {name=l136 lab=pdi}
C {lab_pin.sym} 1220 1230 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 1220 1200 0 1 {name=l138 lab=vss}
T {holds the output low in pd} 1240 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=MP5B L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 1 {name=l139 lab=n4_b}
C {lab_pin.sym} 1580 1200 0 0 {name=l140 lab=pdi}
C {lab_pin.sym} 1620 1170 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 1620 1200 0 1 {name=l142 lab=vdd}
T {NOR, in series with MP4} 1640 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=MP4B L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1230 0 1 {name=l143 lab=vc2}
C {lab_pin.sym} 1980 1200 0 0 {name=l144 lab=o3_b}
C {lab_pin.sym} 2020 1170 0 1 {name=l145 lab=n4_b}
C {lab_pin.sym} 2020 1200 0 1 {name=l146 lab=vdd}
T {NOR, drives 30 fF in under 1 ns} 2040 1180 0 0 0.15 0.15 {}
C {capa.sym} 2400 1200 0 0 {name=CW4B value=10f m=1}
C {lab_pin.sym} 2400 1170 0 1 {name=l147 lab=vc2}
C {lab_pin.sym} 2400 1230 0 1 {name=l148 lab=vss}
T {wire load, estimate} 2440 1180 0 0 0.15 0.15 {}
T {CARRIER-LOSS TIMER} 0 1380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MN11 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l149 lab=vc1h}
C {lab_pin.sym} -20 1500 0 0 {name=l150 lab=vc1}
C {lab_pin.sym} 20 1530 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=l152 lab=vss}
T {high trip, weak pull-down} 40 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1500 0 0 {name=MP11 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1530 0 1 {name=l153 lab=vc1h}
C {lab_pin.sym} 380 1500 0 0 {name=l154 lab=vc1}
C {lab_pin.sym} 420 1470 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 420 1500 0 1 {name=l156 lab=vdd}
T {high trip, vc1h low only for a full high} 440 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=MNTA L=16 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l157 lab=ta}
C {lab_pin.sym} 780 1500 0 0 {name=l158 lab=nbias}
C {lab_pin.sym} 820 1530 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 820 1500 0 1 {name=l160 lab=vss}
T {unit width, L 16 from nbias, about Iu/16} 840 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=MPRA L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 1 {name=l161 lab=ta}
C {lab_pin.sym} 1180 1500 0 0 {name=l162 lab=vc1h}
C {lab_pin.sym} 1220 1470 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 1220 1500 0 1 {name=l164 lab=vdd}
T {reset switch} 1240 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1500 0 0 {name=MPQA L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 1 {name=l165 lab=ta}
C {lab_pin.sym} 1580 1500 0 0 {name=l166 lab=pdb}
C {lab_pin.sym} 1620 1470 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 1620 1500 0 1 {name=l168 lab=vdd}
T {preset in pd} 1640 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1500 0 0 {name=CTA model=cap_mim_m3_1 W=6.24 L=6.24 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 1470 0 1 {name=l169 lab=ta}
C {lab_pin.sym} 2000 1530 0 1 {name=l170 lab=vss}
T {timer 78 fF, with Iu/16 about 0.2 us to the trip} 2040 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1500 0 0 {name=MN7A L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1470 0 1 {name=l171 lab=ea}
C {lab_pin.sym} 2380 1500 0 0 {name=l172 lab=ta}
C {lab_pin.sym} 2420 1530 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 2420 1500 0 1 {name=l174 lab=vss}
T {long L, slow ramp input} 2440 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 1500 0 0 {name=MP7A L=2 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 1530 0 1 {name=l175 lab=ea}
C {lab_pin.sym} 2780 1500 0 0 {name=l176 lab=ta}
C {lab_pin.sym} 2820 1470 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 2820 1500 0 1 {name=l178 lab=vdd}
T {long L, slow ramp input} 2840 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1500 0 0 {name=MN13A L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1470 0 1 {name=l179 lab=na}
C {lab_pin.sym} 3180 1500 0 0 {name=l180 lab=ea}
C {lab_pin.sym} 3220 1530 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 3220 1500 0 1 {name=l182 lab=vss}
T {buffer} 3240 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1500 0 0 {name=MP13A L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1530 0 1 {name=l183 lab=na}
C {lab_pin.sym} 3580 1500 0 0 {name=l184 lab=ea}
C {lab_pin.sym} 3620 1470 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 3620 1500 0 1 {name=l186 lab=vdd}
T {buffer} 3640 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1500 0 0 {name=MNTB L=16 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 1470 0 1 {name=l187 lab=tb}
C {lab_pin.sym} 3980 1500 0 0 {name=l188 lab=nbias}
C {lab_pin.sym} 4020 1530 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 4020 1500 0 1 {name=l190 lab=vss}
T {unit width, L 16 from nbias, about Iu/16} 4040 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 1500 0 0 {name=MPRB L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 1530 0 1 {name=l191 lab=tb}
C {lab_pin.sym} 4380 1500 0 0 {name=l192 lab=vc1}
C {lab_pin.sym} 4420 1470 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 4420 1500 0 1 {name=l194 lab=vdd}
T {reset switch} 4440 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MPQB L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1830 0 1 {name=l195 lab=tb}
C {lab_pin.sym} -20 1800 0 0 {name=l196 lab=pdb}
C {lab_pin.sym} 20 1770 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 20 1800 0 1 {name=l198 lab=vdd}
T {preset in pd} 40 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1800 0 0 {name=CTB model=cap_mim_m3_1 W=6.24 L=6.24 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1770 0 1 {name=l199 lab=tb}
C {lab_pin.sym} 400 1830 0 1 {name=l200 lab=vss}
T {timer 78 fF, with Iu/16 about 0.2 us to the trip} 440 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=MN7B L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=l201 lab=eb}
C {lab_pin.sym} 780 1800 0 0 {name=l202 lab=tb}
C {lab_pin.sym} 820 1830 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 820 1800 0 1 {name=l204 lab=vss}
T {long L, slow ramp input} 840 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1800 0 0 {name=MP7B L=2 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1830 0 1 {name=l205 lab=eb}
C {lab_pin.sym} 1180 1800 0 0 {name=l206 lab=tb}
C {lab_pin.sym} 1220 1770 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 1220 1800 0 1 {name=l208 lab=vdd}
T {long L, slow ramp input} 1240 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1800 0 0 {name=MN13B L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 1 {name=l209 lab=nb}
C {lab_pin.sym} 1580 1800 0 0 {name=l210 lab=eb}
C {lab_pin.sym} 1620 1830 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 1620 1800 0 1 {name=l212 lab=vss}
T {buffer} 1640 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1800 0 0 {name=MP13B L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1830 0 1 {name=l213 lab=nb}
C {lab_pin.sym} 1980 1800 0 0 {name=l214 lab=eb}
C {lab_pin.sym} 2020 1770 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 2020 1800 0 1 {name=l216 lab=vdd}
T {buffer} 2040 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1800 0 0 {name=MN8 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1770 0 1 {name=l217 lab=lost}
C {lab_pin.sym} 2380 1800 0 0 {name=l218 lab=na}
C {lab_pin.sym} 2420 1830 0 1 {name=l219 lab=x8}
C {lab_pin.sym} 2420 1800 0 1 {name=l220 lab=vss}
T {AOI21} 2440 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1800 0 0 {name=MN9 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1770 0 1 {name=l221 lab=x8}
C {lab_pin.sym} 2780 1800 0 0 {name=l222 lab=nb}
C {lab_pin.sym} 2820 1830 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 2820 1800 0 1 {name=l224 lab=vss}
T {AOI21} 2840 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1800 0 0 {name=MN10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1770 0 1 {name=l225 lab=lost}
C {lab_pin.sym} 3180 1800 0 0 {name=l226 lab=pdi}
C {lab_pin.sym} 3220 1830 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 3220 1800 0 1 {name=l228 lab=vss}
T {holds lost low in pd} 3240 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1800 0 0 {name=MP8 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1830 0 1 {name=l229 lab=y8}
C {lab_pin.sym} 3580 1800 0 0 {name=l230 lab=pdi}
C {lab_pin.sym} 3620 1770 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 3620 1800 0 1 {name=l232 lab=vdd}
T {AOI21} 3640 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 1800 0 0 {name=MP9 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4020 1830 0 1 {name=l233 lab=lost}
C {lab_pin.sym} 3980 1800 0 0 {name=l234 lab=na}
C {lab_pin.sym} 4020 1770 0 1 {name=l235 lab=y8}
C {lab_pin.sym} 4020 1800 0 1 {name=l236 lab=vdd}
T {AOI21} 4040 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4400 1800 0 0 {name=MP10 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4420 1830 0 1 {name=l237 lab=lost}
C {lab_pin.sym} 4380 1800 0 0 {name=l238 lab=nb}
C {lab_pin.sym} 4420 1770 0 1 {name=l239 lab=y8}
C {lab_pin.sym} 4420 1800 0 1 {name=l240 lab=vdd}
T {AOI21} 4440 1780 0 0 0.15 0.15 {}
C {capa.sym} 0 2100 0 0 {name=CW5 value=10f m=1}
C {lab_pin.sym} 0 2070 0 1 {name=l241 lab=lost}
C {lab_pin.sym} 0 2130 0 1 {name=l242 lab=vss}
T {wire load, estimate} 40 2080 0 0 0.15 0.15 {}
