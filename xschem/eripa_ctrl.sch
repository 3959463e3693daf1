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
T {FILTERED LOAD LINE} 0 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 300 0 0 {name=RPF L=91.31 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 1 {name=l19 lab=pbias}
C {lab_pin.sym} 0 330 0 1 {name=l20 lab=pbf}
C {lab_pin.sym} -20 300 0 0 {name=l21 lab=vdd}
T {100 kOhm, with CPF and CPFB 0.3 us, carries no DC current, body at vdd} 40 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 300 0 0 {name=CPF model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 400 330 0 1 {name=l23 lab=pbf}
T {0.5 pF to vdd, pbf follows a supply edge} 440 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=CPFB model=cap_mim_m3_1 W=35.78 L=35.78 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 1 {name=l24 lab=pbf}
C {lab_pin.sym} 800 330 0 1 {name=l25 lab=vdd}
T {2.5 pF more, drawn as five 16 x 16 units with the vdd plate below} 840 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MPF L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=l26 lab=pbf}
C {lab_pin.sym} 1180 300 0 0 {name=l27 lab=pdb}
C {lab_pin.sym} 1220 270 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 1220 300 0 1 {name=l29 lab=vdd}
T {pbf to vdd in pd, L 0.5 because it is off at 125 C} 1240 280 0 0 0.15 0.15 {}
T {PATH A} 0 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CCA model=cap_mim_m3_1 W=7.4 L=7.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l30 lab=inp}
C {lab_pin.sym} 0 630 0 1 {name=l31 lab=a1_a}
T {CC 110 fF, with the stage 1 input resistance sets the lag} 40 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MN1A L=1 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l32 lab=o1_a}
C {lab_pin.sym} 380 600 0 0 {name=l33 lab=a1_a}
C {lab_pin.sym} 420 630 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l35 lab=vss}
T {W 2 L 1 at Iu, near weak inversion so gm follows Iu, area for the trip match to stage 2; two fingers, so the drain on o1 is shared} 440 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=ML1A1 L=1 W=4 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l36 lab=o1_a}
C {lab_pin.sym} 780 600 0 0 {name=l37 lab=pbf}
C {lab_pin.sym} 820 570 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 820 600 0 1 {name=l39 lab=vdd}
T {unit pbias device on pbf, stage current Iu, two fingers for less o1 drain} 840 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 600 0 0 {name=RFA L=655.29 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 570 0 1 {name=l40 lab=o1_a}
C {lab_pin.sym} 1200 630 0 1 {name=l41 lab=a1_a}
C {lab_pin.sym} 1180 600 0 0 {name=l42 lab=vss}
T {RF 690 kOhm, 55 mV peak at o1 for 30 mV input} 1240 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MD1A L=1 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 630 0 1 {name=l43 lab=a1_a}
C {lab_pin.sym} 1580 600 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 1620 570 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1620 600 0 1 {name=l46 lab=vdd}
T {off copy of the load geometry on a1, standard Vt because an lvt copy leaked into RF at 125 C} 1640 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MN2A L=1 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l47 lab=o2_a}
C {lab_pin.sym} 1980 600 0 0 {name=l48 lab=o1_a}
C {lab_pin.sym} 2020 630 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 2020 600 0 1 {name=l50 lab=vss}
T {same device and current as stage 1, so its trip is the stage 1 rest point} 2040 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 600 0 0 {name=ML2A1 L=1 W=4 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 630 0 1 {name=l51 lab=o2_a}
C {lab_pin.sym} 2380 600 0 0 {name=l52 lab=pbf}
C {lab_pin.sym} 2420 570 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 2420 600 0 1 {name=l54 lab=vdd}
T {unit pbias device on pbf, same load as stage 1} 2440 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=MN3A L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l55 lab=o3_a}
C {lab_pin.sym} 2780 600 0 0 {name=l56 lab=o2_a}
C {lab_pin.sym} 2820 630 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 2820 600 0 1 {name=l58 lab=vss}
T {small load on o2, its offset is divided by the stage 2 gain} 2840 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 600 0 0 {name=ML3A1 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 630 0 1 {name=l59 lab=pc3_a}
C {lab_pin.sym} 3180 600 0 0 {name=l60 lab=pbias}
C {lab_pin.sym} 3220 570 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 3220 600 0 1 {name=l62 lab=vdd}
T {unit pbias device, Iu} 3240 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 600 0 0 {name=MC3A L=1 W=4 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 630 0 1 {name=l63 lab=o3_a}
C {lab_pin.sym} 3580 600 0 0 {name=l64 lab=pcas}
C {lab_pin.sym} 3620 570 0 1 {name=l65 lab=pc3_a}
C {lab_pin.sym} 3620 600 0 1 {name=l66 lab=vdd}
T {unit cascode from pcas, keeps the o3 swing off pbias, two fingers for less o3 drain} 3640 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 600 0 0 {name=MNLA L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 570 0 1 {name=l67 lab=o2_a}
C {lab_pin.sym} 3980 600 0 0 {name=l68 lab=pdi}
C {lab_pin.sym} 4020 630 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 4020 600 0 1 {name=l70 lab=vss}
T {o2 low in pd} 4040 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 600 0 0 {name=MPHA L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 630 0 1 {name=l71 lab=o3_a}
C {lab_pin.sym} 4380 600 0 0 {name=l72 lab=pdb}
C {lab_pin.sym} 4420 570 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 4420 600 0 1 {name=l74 lab=vdd}
T {o3 high in pd, so both NOR pull-ups are off} 4440 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MN4A L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l75 lab=vc1}
C {lab_pin.sym} -20 900 0 0 {name=l76 lab=o3_a}
C {lab_pin.sym} 20 930 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l78 lab=vss}
T {NOR, drives 30 fF in under 1 ns} 40 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MN5A L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l79 lab=vc1}
C {lab_pin.sym} 380 900 0 0 {name=l80 lab=pdi}
C {lab_pin.sym} 420 930 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 420 900 0 1 {name=l82 lab=vss}
T {holds the output low in pd} 440 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=MP5A L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 930 0 1 {name=l83 lab=n4_a}
C {lab_pin.sym} 780 900 0 0 {name=l84 lab=pdi}
C {lab_pin.sym} 820 870 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 820 900 0 1 {name=l86 lab=vdd}
T {NOR, in series with MP4} 840 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MP4A L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l87 lab=vc1}
C {lab_pin.sym} 1180 900 0 0 {name=l88 lab=o3_a}
C {lab_pin.sym} 1220 870 0 1 {name=l89 lab=n4_a}
C {lab_pin.sym} 1220 900 0 1 {name=l90 lab=vdd}
T {NOR, drives 30 fF in under 1 ns} 1240 880 0 0 0.15 0.15 {}
T {PATH B} 0 1080 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CCB model=cap_mim_m3_1 W=7.4 L=7.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l91 lab=inn}
C {lab_pin.sym} 0 1230 0 1 {name=l92 lab=a1_b}
T {CC 110 fF, with the stage 1 input resistance sets the lag} 40 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MN1B L=1 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l93 lab=o1_b}
C {lab_pin.sym} 380 1200 0 0 {name=l94 lab=a1_b}
C {lab_pin.sym} 420 1230 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 420 1200 0 1 {name=l96 lab=vss}
T {W 2 L 1 at Iu, near weak inversion so gm follows Iu, area for the trip match to stage 2; two fingers, so the drain on o1 is shared} 440 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1200 0 0 {name=ML1B1 L=1 W=4 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1230 0 1 {name=l97 lab=o1_b}
C {lab_pin.sym} 780 1200 0 0 {name=l98 lab=pbf}
C {lab_pin.sym} 820 1170 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 820 1200 0 1 {name=l100 lab=vdd}
T {unit pbias device on pbf, stage current Iu, two fingers for less o1 drain} 840 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1200 0 0 {name=RFB L=655.29 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1170 0 1 {name=l101 lab=o1_b}
C {lab_pin.sym} 1200 1230 0 1 {name=l102 lab=a1_b}
C {lab_pin.sym} 1180 1200 0 0 {name=l103 lab=vss}
T {RF 690 kOhm, 55 mV peak at o1 for 30 mV input} 1240 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=MD1B L=1 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 1 {name=l104 lab=a1_b}
C {lab_pin.sym} 1580 1200 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1620 1170 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 1620 1200 0 1 {name=l107 lab=vdd}
T {off copy of the load geometry on a1, standard Vt because an lvt copy leaked into RF at 125 C} 1640 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MN2B L=1 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l108 lab=o2_b}
C {lab_pin.sym} 1980 1200 0 0 {name=l109 lab=o1_b}
C {lab_pin.sym} 2020 1230 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 2020 1200 0 1 {name=l111 lab=vss}
T {same device and current as stage 1, so its trip is the stage 1 rest point} 2040 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 1200 0 0 {name=ML2B1 L=1 W=4 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 1230 0 1 {name=l112 lab=o2_b}
C {lab_pin.sym} 2380 1200 0 0 {name=l113 lab=pbf}
C {lab_pin.sym} 2420 1170 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 2420 1200 0 1 {name=l115 lab=vdd}
T {unit pbias device on pbf, same load as stage 1} 2440 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1200 0 0 {name=MN3B L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 1 {name=l116 lab=o3_b}
C {lab_pin.sym} 2780 1200 0 0 {name=l117 lab=o2_b}
C {lab_pin.sym} 2820 1230 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 2820 1200 0 1 {name=l119 lab=vss}
T {small load on o2, its offset is divided by the stage 2 gain} 2840 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 1200 0 0 {name=ML3B1 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 1230 0 1 {name=l120 lab=pc3_b}
C {lab_pin.sym} 3180 1200 0 0 {name=l121 lab=pbias}
C {lab_pin.sym} 3220 1170 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 3220 1200 0 1 {name=l123 lab=vdd}
T {unit pbias device, Iu} 3240 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 1200 0 0 {name=MC3B L=1 W=4 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 1230 0 1 {name=l124 lab=o3_b}
C {lab_pin.sym} 3580 1200 0 0 {name=l125 lab=pcas}
C {lab_pin.sym} 3620 1170 0 1 {name=l126 lab=pc3_b}
C {lab_pin.sym} 3620 1200 0 1 {name=l127 lab=vdd}
T {unit cascode from pcas, keeps the o3 swing off pbias, two fingers for less o3 drain} 3640 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1200 0 0 {name=MNLB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 1170 0 1 {name=l128 lab=o2_b}
C {lab_pin.sym} 3980 1200 0 0 {name=l129 lab=pdi}
C {lab_pin.sym} 4020 1230 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 4020 1200 0 1 {name=l131 lab=vss}
T {o2 low in pd} 4040 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 1200 0 0 {name=MPHB L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 1230 0 1 {name=l132 lab=o3_b}
C {lab_pin.sym} 4380 1200 0 0 {name=l133 lab=pdb}
C {lab_pin.sym} 4420 1170 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 4420 1200 0 1 {name=l135 lab=vdd}
T {o3 high in pd, so both NOR pull-ups are off} 4440 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MN4B L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l136 lab=vc2}
C {lab_pin.sym} -20 1500 0 0 {name=l137 lab=o3_b}
C {lab_pin.sym} 20 1530 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=l139 lab=vss}
T {NOR, drives 30 fF in under 1 ns} 40 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=MN5B L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l140 lab=vc2}
C {lab_pin.sym} 380 1500 0 0 {name=l141 lab=pdi}
C {lab_pin.sym} 420 1530 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 420 1500 0 1 {name=l143 lab=vss}
T {holds the output low in pd} 440 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=MP5B L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1530 0 1 {name=l144 lab=n4_b}
C {lab_pin.sym} 780 1500 0 0 {name=l145 lab=pdi}
C {lab_pin.sym} 820 1470 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 820 1500 0 1 {name=l147 lab=vdd}
T {NOR, in series with MP4} 840 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=MP4B L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 1 {name=l148 lab=vc2}
C {lab_pin.sym} 1180 1500 0 0 {name=l149 lab=o3_b}
C {lab_pin.sym} 1220 1470 0 1 {name=l150 lab=n4_b}
C {lab_pin.sym} 1220 1500 0 1 {name=l151 lab=vdd}
T {NOR, drives 30 fF in under 1 ns} 1240 1480 0 0 0.15 0.15 {}
T {CARRIER-LOSS TIMER} 0 1680 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MN11 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l152 lab=vc1h}
C {lab_pin.sym} -20 1800 0 0 {name=l153 lab=vc1}
C {lab_pin.sym} 20 1830 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l155 lab=vss}
T {high trip, weak pull-down} 40 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1800 0 0 {name=MP11 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1830 0 1 {name=l156 lab=vc1h}
C {lab_pin.sym} 380 1800 0 0 {name=l157 lab=vc1}
C {lab_pin.sym} 420 1770 0 1 {name=l158 lab=vdd}
C {lab_pin.sym} 420 1800 0 1 {name=l159 lab=vdd}
T {high trip, vc1h low only for a full high} 440 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=MNTA L=16 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=l160 lab=ta}
C {lab_pin.sym} 780 1800 0 0 {name=l161 lab=nbias}
C {lab_pin.sym} 820 1830 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 820 1800 0 1 {name=l163 lab=vss}
T {unit width, L 16 from nbias, about Iu/16} 840 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1800 0 0 {name=MPRA L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1830 0 1 {name=l164 lab=ta}
C {lab_pin.sym} 1180 1800 0 0 {name=l165 lab=vc1h}
C {lab_pin.sym} 1220 1770 0 1 {name=l166 lab=vdd}
C {lab_pin.sym} 1220 1800 0 1 {name=l167 lab=vdd}
T {reset switch} 1240 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1800 0 0 {name=MPQA L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1830 0 1 {name=l168 lab=ta}
C {lab_pin.sym} 1580 1800 0 0 {name=l169 lab=pdb}
C {lab_pin.sym} 1620 1770 0 1 {name=l170 lab=vdd}
C {lab_pin.sym} 1620 1800 0 1 {name=l171 lab=vdd}
T {preset in pd} 1640 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1800 0 0 {name=CTA model=cap_mim_m3_1 W=6.24 L=6.24 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 1770 0 1 {name=l172 lab=ta}
C {lab_pin.sym} 2000 1830 0 1 {name=l173 lab=vss}
T {timer 78 fF, with Iu/16 about 0.2 us to the trip} 2040 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1800 0 0 {name=MN7A L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1770 0 1 {name=l174 lab=ea}
C {lab_pin.sym} 2380 1800 0 0 {name=l175 lab=ta}
C {lab_pin.sym} 2420 1830 0 1 {name=l176 lab=vss}
C {lab_pin.sym} 2420 1800 0 1 {name=l177 lab=vss}
T {long L, slow ramp input} 2440 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 1800 0 0 {name=MP7A L=2 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 1830 0 1 {name=l178 lab=ea}
C {lab_pin.sym} 2780 1800 0 0 {name=l179 lab=ta}
C {lab_pin.sym} 2820 1770 0 1 {name=l180 lab=vdd}
C {lab_pin.sym} 2820 1800 0 1 {name=l181 lab=vdd}
T {long L, slow ramp input} 2840 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1800 0 0 {name=MN13A L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1770 0 1 {name=l182 lab=na}
C {lab_pin.sym} 3180 1800 0 0 {name=l183 lab=ea}
C {lab_pin.sym} 3220 1830 0 1 {name=l184 lab=vss}
C {lab_pin.sym} 3220 1800 0 1 {name=l185 lab=vss}
T {buffer} 3240 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1800 0 0 {name=MP13A L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1830 0 1 {name=l186 lab=na}
C {lab_pin.sym} 3580 1800 0 0 {name=l187 lab=ea}
C {lab_pin.sym} 3620 1770 0 1 {name=l188 lab=vdd}
C {lab_pin.sym} 3620 1800 0 1 {name=l189 lab=vdd}
T {buffer} 3640 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1800 0 0 {name=MNTB L=16 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 1770 0 1 {name=l190 lab=tb}
C {lab_pin.sym} 3980 1800 0 0 {name=l191 lab=nbias}
C {lab_pin.sym} 4020 1830 0 1 {name=l192 lab=vss}
C {lab_pin.sym} 4020 1800 0 1 {name=l193 lab=vss}
T {unit width, L 16 from nbias, about Iu/16} 4040 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 1800 0 0 {name=MPRB L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 1830 0 1 {name=l194 lab=tb}
C {lab_pin.sym} 4380 1800 0 0 {name=l195 lab=vc1}
C {lab_pin.sym} 4420 1770 0 1 {name=l196 lab=vdd}
C {lab_pin.sym} 4420 1800 0 1 {name=l197 lab=vdd}
T {reset switch} 4440 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=MPQB L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l198 lab=tb}
C {lab_pin.sym} -20 2100 0 0 {name=l199 lab=pdb}
C {lab_pin.sym} 20 2070 0 1 {name=l200 lab=vdd}
C {lab_pin.sym} 20 2100 0 1 {name=l201 lab=vdd}
T {preset in pd} 40 2080 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2100 0 0 {name=CTB model=cap_mim_m3_1 W=6.24 L=6.24 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 2070 0 1 {name=l202 lab=tb}
C {lab_pin.sym} 400 2130 0 1 {name=l203 lab=vss}
T {timer 78 fF, with Iu/16 about 0.2 us to the trip} 440 2080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2100 0 0 {name=MN7B L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2070 0 1 {name=l204 lab=eb}
C {lab_pin.sym} 780 2100 0 0 {name=l205 lab=tb}
C {lab_pin.sym} 820 2130 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 820 2100 0 1 {name=l207 lab=vss}
T {long L, slow ramp input} 840 2080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2100 0 0 {name=MP7B L=2 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 2130 0 1 {name=l208 lab=eb}
C {lab_pin.sym} 1180 2100 0 0 {name=l209 lab=tb}
C {lab_pin.sym} 1220 2070 0 1 {name=l210 lab=vdd}
C {lab_pin.sym} 1220 2100 0 1 {name=l211 lab=vdd}
T {long L, slow ramp input} 1240 2080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2100 0 0 {name=MN13B L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2070 0 1 {name=l212 lab=nb}
C {lab_pin.sym} 1580 2100 0 0 {name=l213 lab=eb}
C {lab_pin.sym} 1620 2130 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 1620 2100 0 1 {name=l215 lab=vss}
T {buffer} 1640 2080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2100 0 0 {name=MP13B L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2130 0 1 {name=l216 lab=nb}
C {lab_pin.sym} 1980 2100 0 0 {name=l217 lab=eb}
C {lab_pin.sym} 2020 2070 0 1 {name=l218 lab=vdd}
C {lab_pin.sym} 2020 2100 0 1 {name=l219 lab=vdd}
T {buffer} 2040 2080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2100 0 0 {name=MN8 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2070 0 1 {name=l220 lab=lost}
C {lab_pin.sym} 2380 2100 0 0 {name=l221 lab=na}
C {lab_pin.sym} 2420 2130 0 1 {name=l222 lab=x8}
C {lab_pin.sym} 2420 2100 0 1 {name=l223 lab=vss}
T {AOI21} 2440 2080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 2100 0 0 {name=MN9 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 2070 0 1 {name=l224 lab=x8}
C {lab_pin.sym} 2780 2100 0 0 {name=l225 lab=nb}
C {lab_pin.sym} 2820 2130 0 1 {name=l226 lab=vss}
C {lab_pin.sym} 2820 2100 0 1 {name=l227 lab=vss}
T {AOI21} 2840 2080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 2100 0 0 {name=MN10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 2070 0 1 {name=l228 lab=lost}
C {lab_pin.sym} 3180 2100 0 0 {name=l229 lab=pdi}
C {lab_pin.sym} 3220 2130 0 1 {name=l230 lab=vss}
C {lab_pin.sym} 3220 2100 0 1 {name=l231 lab=vss}
T {holds lost low in pd} 3240 2080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 2100 0 0 {name=MP8 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 2130 0 1 {name=l232 lab=y8}
C {lab_pin.sym} 3580 2100 0 0 {name=l233 lab=pdi}
C {lab_pin.sym} 3620 2070 0 1 {name=l234 lab=vdd}
C {lab_pin.sym} 3620 2100 0 1 {name=l235 lab=vdd}
T {AOI21} 3640 2080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 2100 0 0 {name=MP9 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4020 2130 0 1 {name=l236 lab=lost}
C {lab_pin.sym} 3980 2100 0 0 {name=l237 lab=na}
C {lab_pin.sym} 4020 2070 0 1 {name=l238 lab=y8}
C {lab_pin.sym} 4020 2100 0 1 {name=l239 lab=vdd}
T {AOI21} 4040 2080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4400 2100 0 0 {name=MP10 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4420 2130 0 1 {name=l240 lab=lost}
C {lab_pin.sym} 4380 2100 0 0 {name=l241 lab=nb}
C {lab_pin.sym} 4420 2070 0 1 {name=l242 lab=y8}
C {lab_pin.sym} 4420 2100 0 1 {name=l243 lab=vdd}
T {AOI21} 4440 2080 0 0 0.15 0.15 {}
