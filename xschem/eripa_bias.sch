v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -600 -520 0 0 0.3 0.3 {}
C {ipin.sym} -600 -460 0 0 {name=p1 lab=pd}
C {opin.sym} -560 -440 0 0 {name=p2 lab=nbias}
C {opin.sym} -560 -420 0 0 {name=p3 lab=ncas}
C {opin.sym} -560 -400 0 0 {name=p4 lab=pbias}
C {opin.sym} -560 -380 0 0 {name=p5 lab=pcas}
C {opin.sym} -560 -360 0 0 {name=p6 lab=bias_ok}
C {iopin.sym} -600 -340 0 0 {name=p7 lab=vdd}
C {iopin.sym} -600 -320 0 0 {name=p8 lab=vss}

T {PD BUFFER} -600 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -560 -160 0 0 {name=MPB1 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {off in pd, L 0.5 for its leakage at 125 C} -520 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} -540 -190 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -580 -160 0 0 {name=l2 lab=pd}
C {lab_pin.sym} -540 -130 0 1 {name=l3 lab=pdb}
C {lab_pin.sym} -540 -160 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -560 -60 0 0 {name=MNB1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -540 -90 0 1 {name=l5 lab=pdb}
C {lab_pin.sym} -580 -60 0 0 {name=l6 lab=pd}
C {lab_pin.sym} -540 -30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -540 -60 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -360 -160 0 0 {name=MPB2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -340 -190 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -380 -160 0 0 {name=l10 lab=pdb}
C {lab_pin.sym} -340 -130 0 1 {name=l11 lab=pdi}
C {lab_pin.sym} -340 -160 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -360 -60 0 0 {name=MNB2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -340 -90 0 1 {name=l13 lab=pdi}
C {lab_pin.sym} -380 -60 0 0 {name=l14 lab=pdb}
C {lab_pin.sym} -340 -30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -340 -60 0 1 {name=l16 lab=vss}
T {minimum logic} -600 0 0 0 0.2 0.2 {}

T {CONSTANT-GM CORE} 0 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MP1 L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l21 lab=n2}
C {lab_pin.sym} 20 -370 0 1 {name=l22 lab=n1}
C {lab_pin.sym} 20 -400 0 1 {name=l23 lab=vdd}
T {long L for output resistance} 40 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -400 0 0 {name=MP2 L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 180 -400 0 0 {name=l25 lab=n2}
C {lab_pin.sym} 220 -370 0 1 {name=l26 lab=n2}
C {lab_pin.sym} 220 -400 0 1 {name=l27 lab=vdd}
T {same as MP1} 240 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=MN1 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l28 lab=n1}
C {lab_pin.sym} -20 -250 0 0 {name=l29 lab=n1}
C {lab_pin.sym} 20 -220 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 20 -250 0 1 {name=l31 lab=vss}
T {ratio 1} 40 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -250 0 0 {name=MN2 L=2 W=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -280 0 1 {name=l32 lab=n2}
C {lab_pin.sym} 180 -250 0 0 {name=l33 lab=n1}
C {lab_pin.sym} 220 -220 0 1 {name=l34 lab=ns2}
C {lab_pin.sym} 220 -250 0 1 {name=l35 lab=vss}
T {ratio 4} 240 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 -140 0 0 {name=RS L=28.36 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -170 0 0 {name=l36 lab=ns2}
C {lab_pin.sym} 200 -110 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 180 -140 0 0 {name=l38 lab=vss}
T {14.3 kOhm sets Iu = 5 uA} 230 -150 0 0 0.2 0.2 {}

T {START-UP} 400 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MPSU L=10 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 380 -400 0 0 {name=l41 lab=pdi}
C {lab_pin.sym} 420 -370 0 1 {name=l42 lab=nsu}
C {lab_pin.sym} 420 -400 0 1 {name=l43 lab=vdd}
T {weak pull-up, long L} 440 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -250 0 0 {name=MNSU1 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -280 0 1 {name=l44 lab=nsu}
C {lab_pin.sym} 380 -250 0 0 {name=l45 lab=n1}
C {lab_pin.sym} 420 -220 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 420 -250 0 1 {name=l47 lab=vss}
T {overrides pull-up once n1 runs} 440 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -250 0 0 {name=MNSU2 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -280 0 1 {name=l48 lab=n2}
C {lab_pin.sym} 580 -250 0 0 {name=l49 lab=nsu}
C {lab_pin.sym} 620 -220 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 620 -250 0 1 {name=l51 lab=vss}
T {kick into n2} 640 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MNSU3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l52 lab=nsu}
C {lab_pin.sym} 380 -100 0 0 {name=l53 lab=pdi}
C {lab_pin.sym} 420 -70 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 420 -100 0 1 {name=l55 lab=vss}
T {start-up off in power-down} 440 -90 0 0 0.2 0.2 {}

T {OUTPUT LINES} 0 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 120 0 0 {name=MP3 L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} -20 120 0 0 {name=l61 lab=n2}
C {lab_pin.sym} 20 150 0 1 {name=l62 lab=nbias}
C {lab_pin.sym} 20 120 0 1 {name=l63 lab=vdd}
T {Iu copy} 40 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MNNB L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l64 lab=nbias}
C {lab_pin.sym} -20 250 0 0 {name=l65 lab=nbias}
C {lab_pin.sym} 20 280 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 20 250 0 1 {name=l67 lab=vss}
T {NMOS unit diode} 40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 120 0 0 {name=MP4 L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 90 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 180 120 0 0 {name=l69 lab=n2}
C {lab_pin.sym} 220 150 0 1 {name=l70 lab=ncas}
C {lab_pin.sym} 220 120 0 1 {name=l71 lab=vdd}
T {Iu copy} 240 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 250 0 0 {name=MNNC L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 220 0 1 {name=l72 lab=ncas}
C {lab_pin.sym} 180 250 0 0 {name=l73 lab=ncas}
C {lab_pin.sym} 220 280 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 220 250 0 1 {name=l75 lab=vss}
T {1/16 of unit W/L, unit drain near 0.27 V} 240 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 120 0 0 {name=MPPB L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 90 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 380 120 0 0 {name=l77 lab=pbias}
C {lab_pin.sym} 420 150 0 1 {name=l78 lab=pbias}
C {lab_pin.sym} 420 120 0 1 {name=l79 lab=vdd}
T {PMOS unit diode} 440 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=MN3 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l80 lab=pbias}
C {lab_pin.sym} 380 250 0 0 {name=l81 lab=n1}
C {lab_pin.sym} 420 280 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 420 250 0 1 {name=l83 lab=vss}
T {Iu copy} 440 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 120 0 0 {name=MPPC L=1.5 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 90 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 580 120 0 0 {name=l85 lab=pcas}
C {lab_pin.sym} 620 150 0 1 {name=l86 lab=pcas}
C {lab_pin.sym} 620 120 0 1 {name=l87 lab=vdd}
T {1/6 of unit W/L, unit drain near vdd - 0.3 V} 640 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=MN4 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l88 lab=pcas}
C {lab_pin.sym} 580 250 0 0 {name=l89 lab=n1}
C {lab_pin.sym} 620 280 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 620 250 0 1 {name=l91 lab=vss}
T {Iu copy} 640 260 0 0 0.2 0.2 {}

T {LINE DECOUPLING} 0 340 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 420 0 0 {name=CNB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 390 0 0 {name=l92 lab=nbias}
C {lab_pin.sym} 0 450 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 420 0 0 {name=CNC model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 390 0 0 {name=l94 lab=ncas}
C {lab_pin.sym} 200 450 0 0 {name=l95 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 420 0 0 {name=CPB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 390 0 0 {name=l96 lab=vdd}
C {lab_pin.sym} 400 450 0 0 {name=l97 lab=pbias}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 420 0 0 {name=CPC model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 390 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 600 450 0 0 {name=l99 lab=pcas}
T {0.2 pF each, to its own source rail} 0 480 0 0 0.2 0.2 {}

T {POWER-DOWN CLAMPS} 800 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=MNPD1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l100 lab=n1}
C {lab_pin.sym} 780 -400 0 0 {name=l101 lab=pdi}
C {lab_pin.sym} 820 -370 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 820 -400 0 1 {name=l103 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MPPD2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 980 -400 0 0 {name=l105 lab=pdb}
C {lab_pin.sym} 1020 -370 0 1 {name=l106 lab=n2}
C {lab_pin.sym} 1020 -400 0 1 {name=l107 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -250 0 0 {name=MNPD3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -280 0 1 {name=l108 lab=nbias}
C {lab_pin.sym} 780 -250 0 0 {name=l109 lab=pdi}
C {lab_pin.sym} 820 -220 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 820 -250 0 1 {name=l111 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -250 0 0 {name=MNPD4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -280 0 1 {name=l112 lab=ncas}
C {lab_pin.sym} 980 -250 0 0 {name=l113 lab=pdi}
C {lab_pin.sym} 1020 -220 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 1020 -250 0 1 {name=l115 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=MPPD5 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} 780 -100 0 0 {name=l117 lab=pdb}
C {lab_pin.sym} 820 -70 0 1 {name=l118 lab=pbias}
C {lab_pin.sym} 820 -100 0 1 {name=l119 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=MPPD6 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l120 lab=vdd}
C {lab_pin.sym} 980 -100 0 0 {name=l121 lab=pdb}
C {lab_pin.sym} 1020 -70 0 1 {name=l122 lab=pcas}
C {lab_pin.sym} 1020 -100 0 1 {name=l123 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=MNPD7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l124 lab=ok1}
C {lab_pin.sym} 1180 -100 0 0 {name=l125 lab=pdi}
C {lab_pin.sym} 1220 -70 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 1220 -100 0 1 {name=l127 lab=vss}
T {minimum switches} 800 -30 0 0 0.2 0.2 {}

T {BIAS_OK DETECTOR} 800 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 120 0 0 {name=MP5 L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 90 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 780 120 0 0 {name=l131 lab=n2}
C {lab_pin.sym} 820 150 0 1 {name=l132 lab=ok1}
C {lab_pin.sym} 820 120 0 1 {name=l133 lab=vdd}
T {Iu copy} 840 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 250 0 0 {name=MNOK L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=l134 lab=ok1}
C {lab_pin.sym} 780 250 0 0 {name=l135 lab=pdb}
C {lab_pin.sym} 820 280 0 1 {name=l136 lab=okn1}
C {lab_pin.sym} 820 250 0 1 {name=l137 lab=vss}
T {fixed sink, three L 16 in series, under half of Iu at every corner} 840 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MNOKS2 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l901 lab=okn1}
C {lab_pin.sym} 780 400 0 0 {name=l902 lab=pdb}
C {lab_pin.sym} 820 430 0 1 {name=l903 lab=okn2}
C {lab_pin.sym} 820 400 0 1 {name=l904 lab=vss}
T {one L 16 alone sank more than Iu at ff and -40 C, and bias_ok stayed at 0.94 V} 840 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 550 0 0 {name=MNOKS3 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 520 0 1 {name=l905 lab=okn2}
C {lab_pin.sym} 780 550 0 0 {name=l906 lab=pdb}
C {lab_pin.sym} 820 580 0 1 {name=l907 lab=vss}
C {lab_pin.sym} 820 550 0 1 {name=l908 lab=vss}
T {third of the series sink} 840 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 120 0 0 {name=MPOK1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 90 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 980 120 0 0 {name=l139 lab=ok1}
C {lab_pin.sym} 1020 150 0 1 {name=l140 lab=okb}
C {lab_pin.sym} 1020 120 0 1 {name=l141 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 250 0 0 {name=MNOK1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 220 0 1 {name=l142 lab=okb}
C {lab_pin.sym} 980 250 0 0 {name=l143 lab=ok1}
C {lab_pin.sym} 1020 280 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 1020 250 0 1 {name=l145 lab=vss}
T {NOR of okb and pd} 1200 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 120 0 0 {name=MPOK2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 90 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 1180 120 0 0 {name=l147 lab=okb}
C {lab_pin.sym} 1220 150 0 1 {name=l148 lab=oknor}
C {lab_pin.sym} 1220 120 0 1 {name=l149 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 220 0 0 {name=MPOK3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 190 0 1 {name=l150 lab=oknor}
C {lab_pin.sym} 1180 220 0 0 {name=l151 lab=pdi}
C {lab_pin.sym} 1220 250 0 1 {name=l152 lab=bias_ok}
C {lab_pin.sym} 1220 220 0 1 {name=l153 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 330 0 0 {name=MNOK2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 300 0 1 {name=l154 lab=bias_ok}
C {lab_pin.sym} 1180 330 0 0 {name=l155 lab=okb}
C {lab_pin.sym} 1220 360 0 1 {name=l156 lab=vss}
C {lab_pin.sym} 1220 330 0 1 {name=l157 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 330 0 0 {name=MNOK3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 300 0 1 {name=l158 lab=bias_ok}
C {lab_pin.sym} 1380 330 0 0 {name=l159 lab=pdi}
C {lab_pin.sym} 1420 360 0 1 {name=l160 lab=vss}
C {lab_pin.sym} 1420 330 0 1 {name=l161 lab=vss}
