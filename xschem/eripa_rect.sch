v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=ip}
C {iopin.sym} -600 -580 0 0 {name=p2 lab=in}
C {opin.sym} -600 -560 0 0 {name=p3 lab=irect}
C {opin.sym} -600 -540 0 0 {name=p4 lab=pol}
C {ipin.sym} -600 -520 0 0 {name=p5 lab=pd}
C {ipin.sym} -600 -500 0 0 {name=p6 lab=nbias}
C {ipin.sym} -600 -480 0 0 {name=p7 lab=ncas}
C {ipin.sym} -600 -460 0 0 {name=p8 lab=pbias}
C {ipin.sym} -600 -440 0 0 {name=p9 lab=pcas}
C {iopin.sym} -600 -420 0 0 {name=p10 lab=vdd}
C {iopin.sym} -600 -400 0 0 {name=p11 lab=vss}
T {POWER-DOWN BUFFER} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M_pdbp L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=pdb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {local pd inverter} 50 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=M_pdbn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=pdb}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
T {local pd inverter} 310 -10 0 0 0.15 0.15 {}
T {CASCODE LINES} 0 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M_pcls L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l9 lab=pcl}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 20 330 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=vss}
T {about 0.35 uA} 50 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 300 0 0 {name=M_pcl L=4 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 270 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 240 300 0 0 {name=l14 lab=pcl}
C {lab_pin.sym} 280 330 0 1 {name=l15 lab=pcl}
C {lab_pin.sym} 280 300 0 1 {name=l16 lab=vdd}
T {narrow long diode, cascode gates 0.83 V below vdd, 0.2 V left on the pfet mirrors} 310 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 300 0 0 {name=M_pcloff L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 270 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 500 300 0 0 {name=l18 lab=pdb}
C {lab_pin.sym} 540 330 0 1 {name=l19 lab=pcl}
C {lab_pin.sym} 540 300 0 1 {name=l20 lab=vdd}
T {off switch} 570 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 300 0 0 {name=M_ncls L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 270 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 760 300 0 0 {name=l22 lab=pbias}
C {lab_pin.sym} 800 330 0 1 {name=l23 lab=ncl}
C {lab_pin.sym} 800 300 0 1 {name=l24 lab=vdd}
T {about 1.3 uA} 830 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 300 0 0 {name=M_ncl L=4 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 270 0 1 {name=l25 lab=ncl}
C {lab_pin.sym} 1020 300 0 0 {name=l26 lab=ncl}
C {lab_pin.sym} 1060 330 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1060 300 0 1 {name=l28 lab=vss}
T {long diode; a narrower one starves the nfet cascodes into z, whose node sits near 0.5 V} 1090 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=M_ncloff L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 270 0 1 {name=l29 lab=ncl}
C {lab_pin.sym} 1280 300 0 0 {name=l30 lab=pd}
C {lab_pin.sym} 1320 330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1320 300 0 1 {name=l32 lab=vss}
T {off switch} 1350 290 0 0 0.15 0.15 {}
T {INPUT STAGE BIAS} 0 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=M_b1src L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=pbias}
C {lab_pin.sym} 20 630 0 1 {name=l35 lab=t1}
C {lab_pin.sym} 20 600 0 1 {name=l36 lab=vdd}
T {about 1.3 uA from pbias} 50 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 600 0 0 {name=M_b1n L=0.5 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 570 0 1 {name=l37 lab=t1}
C {lab_pin.sym} 240 600 0 0 {name=l38 lab=t1}
C {lab_pin.sym} 280 630 0 1 {name=l39 lab=mid1}
C {lab_pin.sym} 280 600 0 1 {name=l40 lab=vss}
T {replica of M_n1p} 310 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 600 0 0 {name=M_b1p L=0.5 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l41 lab=mid1}
C {lab_pin.sym} 500 600 0 0 {name=l42 lab=b1}
C {lab_pin.sym} 540 630 0 1 {name=l43 lab=b1}
C {lab_pin.sym} 540 600 0 1 {name=l44 lab=mid1}
T {replica of M_p1p} 570 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 600 0 0 {name=M_b1d L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l45 lab=b1}
C {lab_pin.sym} 760 600 0 0 {name=l46 lab=b1}
C {lab_pin.sym} 800 630 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 800 600 0 1 {name=l48 lab=vss}
T {sets rest near 0.8 V} 830 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=M_t1off L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l49 lab=t1}
C {lab_pin.sym} 1020 600 0 0 {name=l50 lab=pd}
C {lab_pin.sym} 1060 630 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1060 600 0 1 {name=l52 lab=vss}
T {off switch} 1090 590 0 0 0.15 0.15 {}
T {CLASS-AB INPUT IP} 0 800 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=M_n1p L=0.5 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l53 lab=gnp}
C {lab_pin.sym} -20 900 0 0 {name=l54 lab=t1}
C {lab_pin.sym} 20 930 0 1 {name=l55 lab=ip}
C {lab_pin.sym} 20 900 0 1 {name=l56 lab=vss}
T {sources reverse current, wide for low excursion} 50 890 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 900 0 0 {name=M_p1p L=0.5 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 870 0 1 {name=l57 lab=ip}
C {lab_pin.sym} 240 900 0 0 {name=l58 lab=b1}
C {lab_pin.sym} 280 930 0 1 {name=l59 lab=gpp}
C {lab_pin.sym} 280 900 0 1 {name=l60 lab=ip}
T {sinks forward current, wide for low excursion} 310 890 0 0 0.15 0.15 {}
T {CLASS-AB INPUT IN} 0 1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=M_n1n L=0.5 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l61 lab=gnn}
C {lab_pin.sym} -20 1200 0 0 {name=l62 lab=t1}
C {lab_pin.sym} 20 1230 0 1 {name=l63 lab=in}
C {lab_pin.sym} 20 1200 0 1 {name=l64 lab=vss}
T {sources reverse current, wide for low excursion} 50 1190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1200 0 0 {name=M_p1n L=0.5 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 1170 0 1 {name=l65 lab=in}
C {lab_pin.sym} 240 1200 0 0 {name=l66 lab=b1}
C {lab_pin.sym} 280 1230 0 1 {name=l67 lab=gpn}
C {lab_pin.sym} 280 1200 0 1 {name=l68 lab=in}
T {sinks forward current, wide for low excursion} 310 1190 0 0 0.15 0.15 {}
T {DIFFERENCE INTO Z, HALF SCALE} 0 1400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1500 0 0 {name=M_npd0 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} -20 1500 0 0 {name=l70 lab=gnp}
C {lab_pin.sym} 20 1530 0 1 {name=l71 lab=npx}
C {lab_pin.sym} 20 1500 0 1 {name=l72 lab=vdd}
T {half copy, cascoded} 50 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1500 0 0 {name=M_npc0 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 1470 0 1 {name=l73 lab=npx}
C {lab_pin.sym} 240 1500 0 0 {name=l74 lab=pcl}
C {lab_pin.sym} 280 1530 0 1 {name=l75 lab=gnp}
C {lab_pin.sym} 280 1500 0 1 {name=l76 lab=vdd}
T {cascode, same density} 310 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1500 0 0 {name=M_npd1 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1470 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 500 1500 0 0 {name=l78 lab=gnp}
C {lab_pin.sym} 540 1530 0 1 {name=l79 lab=npx}
C {lab_pin.sym} 540 1500 0 1 {name=l80 lab=vdd}
T {half copy, cascoded} 570 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 1500 0 0 {name=M_npc1 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 1470 0 1 {name=l81 lab=npx}
C {lab_pin.sym} 760 1500 0 0 {name=l82 lab=pcl}
C {lab_pin.sym} 800 1530 0 1 {name=l83 lab=gnp}
C {lab_pin.sym} 800 1500 0 1 {name=l84 lab=vdd}
T {cascode, same density} 830 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1500 0 0 {name=M_npo0 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1470 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1020 1500 0 0 {name=l86 lab=gnp}
C {lab_pin.sym} 1060 1530 0 1 {name=l87 lab=npy0}
C {lab_pin.sym} 1060 1500 0 1 {name=l88 lab=vdd}
T {half copy, cascoded} 1090 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1500 0 0 {name=M_npk0 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 1470 0 1 {name=l89 lab=npy0}
C {lab_pin.sym} 1280 1500 0 0 {name=l90 lab=pcl}
C {lab_pin.sym} 1320 1530 0 1 {name=l91 lab=z}
C {lab_pin.sym} 1320 1500 0 1 {name=l92 lab=vdd}
T {cascode, same density} 1350 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 1500 0 0 {name=M_ppd0 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1470 0 1 {name=l93 lab=ppx}
C {lab_pin.sym} 1540 1500 0 0 {name=l94 lab=gpp}
C {lab_pin.sym} 1580 1530 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1580 1500 0 1 {name=l96 lab=vss}
T {half copy, cascoded} 1610 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 1500 0 0 {name=M_ppc0 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 1470 0 1 {name=l97 lab=gpp}
C {lab_pin.sym} 1800 1500 0 0 {name=l98 lab=ncl}
C {lab_pin.sym} 1840 1530 0 1 {name=l99 lab=ppx}
C {lab_pin.sym} 1840 1500 0 1 {name=l100 lab=vss}
T {cascode, same density} 1870 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 1500 0 0 {name=M_ppd1 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 1470 0 1 {name=l101 lab=ppx}
C {lab_pin.sym} 2060 1500 0 0 {name=l102 lab=gpp}
C {lab_pin.sym} 2100 1530 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 2100 1500 0 1 {name=l104 lab=vss}
T {half copy, cascoded} 2130 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 1500 0 0 {name=M_ppc1 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2360 1470 0 1 {name=l105 lab=gpp}
C {lab_pin.sym} 2320 1500 0 0 {name=l106 lab=ncl}
C {lab_pin.sym} 2360 1530 0 1 {name=l107 lab=ppx}
C {lab_pin.sym} 2360 1500 0 1 {name=l108 lab=vss}
T {cascode, same density} 2390 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 1500 0 0 {name=M_ppo0 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 1470 0 1 {name=l109 lab=ppy0}
C {lab_pin.sym} 2580 1500 0 0 {name=l110 lab=gpp}
C {lab_pin.sym} 2620 1530 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2620 1500 0 1 {name=l112 lab=vss}
T {half copy, cascoded} 2650 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2860 1500 0 0 {name=M_ppk0 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2880 1470 0 1 {name=l113 lab=z}
C {lab_pin.sym} 2840 1500 0 0 {name=l114 lab=ncl}
C {lab_pin.sym} 2880 1530 0 1 {name=l115 lab=ppy0}
C {lab_pin.sym} 2880 1500 0 1 {name=l116 lab=vss}
T {cascode, same density} 2910 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1700 0 0 {name=M_pnd0 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=l117 lab=pnx}
C {lab_pin.sym} -20 1700 0 0 {name=l118 lab=gpn}
C {lab_pin.sym} 20 1730 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 20 1700 0 1 {name=l120 lab=vss}
T {half copy, cascoded} 50 1690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1700 0 0 {name=M_pnc0 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 1670 0 1 {name=l121 lab=gpn}
C {lab_pin.sym} 240 1700 0 0 {name=l122 lab=ncl}
C {lab_pin.sym} 280 1730 0 1 {name=l123 lab=pnx}
C {lab_pin.sym} 280 1700 0 1 {name=l124 lab=vss}
T {cascode, same density} 310 1690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1700 0 0 {name=M_pnd1 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1670 0 1 {name=l125 lab=pnx}
C {lab_pin.sym} 500 1700 0 0 {name=l126 lab=gpn}
C {lab_pin.sym} 540 1730 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 540 1700 0 1 {name=l128 lab=vss}
T {half copy, cascoded} 570 1690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 1700 0 0 {name=M_pnc1 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 1670 0 1 {name=l129 lab=gpn}
C {lab_pin.sym} 760 1700 0 0 {name=l130 lab=ncl}
C {lab_pin.sym} 800 1730 0 1 {name=l131 lab=pnx}
C {lab_pin.sym} 800 1700 0 1 {name=l132 lab=vss}
T {cascode, same density} 830 1690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1700 0 0 {name=M_pno0 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1670 0 1 {name=l133 lab=pny0}
C {lab_pin.sym} 1020 1700 0 0 {name=l134 lab=gpn}
C {lab_pin.sym} 1060 1730 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1060 1700 0 1 {name=l136 lab=vss}
T {half copy, cascoded} 1090 1690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 1700 0 0 {name=M_pnk0 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 1670 0 1 {name=l137 lab=r1}
C {lab_pin.sym} 1280 1700 0 0 {name=l138 lab=ncl}
C {lab_pin.sym} 1320 1730 0 1 {name=l139 lab=pny0}
C {lab_pin.sym} 1320 1700 0 1 {name=l140 lab=vss}
T {cascode, same density} 1350 1690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 1700 0 0 {name=M_r1d0 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1670 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 1540 1700 0 0 {name=l142 lab=r1}
C {lab_pin.sym} 1580 1730 0 1 {name=l143 lab=r1x}
C {lab_pin.sym} 1580 1700 0 1 {name=l144 lab=vdd}
T {unit copy, cascoded} 1610 1690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 1700 0 0 {name=M_r1c0 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 1670 0 1 {name=l145 lab=r1x}
C {lab_pin.sym} 1800 1700 0 0 {name=l146 lab=pcl}
C {lab_pin.sym} 1840 1730 0 1 {name=l147 lab=r1}
C {lab_pin.sym} 1840 1700 0 1 {name=l148 lab=vdd}
T {cascode, same density} 1870 1690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 1700 0 0 {name=M_r1o0 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 1670 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 2060 1700 0 0 {name=l150 lab=r1}
C {lab_pin.sym} 2100 1730 0 1 {name=l151 lab=r1y0}
C {lab_pin.sym} 2100 1700 0 1 {name=l152 lab=vdd}
T {unit copy, cascoded} 2130 1690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2340 1700 0 0 {name=M_r1k0 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2360 1670 0 1 {name=l153 lab=r1y0}
C {lab_pin.sym} 2320 1700 0 0 {name=l154 lab=pcl}
C {lab_pin.sym} 2360 1730 0 1 {name=l155 lab=z}
C {lab_pin.sym} 2360 1700 0 1 {name=l156 lab=vdd}
T {cascode, same density} 2390 1690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 1700 0 0 {name=M_nnd0 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 1670 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 2580 1700 0 0 {name=l158 lab=gnn}
C {lab_pin.sym} 2620 1730 0 1 {name=l159 lab=nnx}
C {lab_pin.sym} 2620 1700 0 1 {name=l160 lab=vdd}
T {half copy, cascoded} 2650 1690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2860 1700 0 0 {name=M_nnc0 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2880 1670 0 1 {name=l161 lab=nnx}
C {lab_pin.sym} 2840 1700 0 0 {name=l162 lab=pcl}
C {lab_pin.sym} 2880 1730 0 1 {name=l163 lab=gnn}
C {lab_pin.sym} 2880 1700 0 1 {name=l164 lab=vdd}
T {cascode, same density} 2910 1690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1900 0 0 {name=M_nnd1 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1870 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} -20 1900 0 0 {name=l166 lab=gnn}
C {lab_pin.sym} 20 1930 0 1 {name=l167 lab=nnx}
C {lab_pin.sym} 20 1900 0 1 {name=l168 lab=vdd}
T {half copy, cascoded} 50 1890 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1900 0 0 {name=M_nnc1 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 1870 0 1 {name=l169 lab=nnx}
C {lab_pin.sym} 240 1900 0 0 {name=l170 lab=pcl}
C {lab_pin.sym} 280 1930 0 1 {name=l171 lab=gnn}
C {lab_pin.sym} 280 1900 0 1 {name=l172 lab=vdd}
T {cascode, same density} 310 1890 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1900 0 0 {name=M_nno0 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1870 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 500 1900 0 0 {name=l174 lab=gnn}
C {lab_pin.sym} 540 1930 0 1 {name=l175 lab=nny0}
C {lab_pin.sym} 540 1900 0 1 {name=l176 lab=vdd}
T {half copy, cascoded} 570 1890 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 1900 0 0 {name=M_nnk0 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 1870 0 1 {name=l177 lab=nny0}
C {lab_pin.sym} 760 1900 0 0 {name=l178 lab=pcl}
C {lab_pin.sym} 800 1930 0 1 {name=l179 lab=r2}
C {lab_pin.sym} 800 1900 0 1 {name=l180 lab=vdd}
T {cascode, same density} 830 1890 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1900 0 0 {name=M_r2d0 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1870 0 1 {name=l181 lab=r2x}
C {lab_pin.sym} 1020 1900 0 0 {name=l182 lab=r2}
C {lab_pin.sym} 1060 1930 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1060 1900 0 1 {name=l184 lab=vss}
T {unit copy, cascoded} 1090 1890 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 1900 0 0 {name=M_r2c0 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 1870 0 1 {name=l185 lab=r2}
C {lab_pin.sym} 1280 1900 0 0 {name=l186 lab=ncl}
C {lab_pin.sym} 1320 1930 0 1 {name=l187 lab=r2x}
C {lab_pin.sym} 1320 1900 0 1 {name=l188 lab=vss}
T {cascode, same density} 1350 1890 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 1900 0 0 {name=M_r2o0 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1870 0 1 {name=l189 lab=r2y0}
C {lab_pin.sym} 1540 1900 0 0 {name=l190 lab=r2}
C {lab_pin.sym} 1580 1930 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 1580 1900 0 1 {name=l192 lab=vss}
T {unit copy, cascoded} 1610 1890 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 1900 0 0 {name=M_r2k0 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 1870 0 1 {name=l193 lab=z}
C {lab_pin.sym} 1800 1900 0 0 {name=l194 lab=ncl}
C {lab_pin.sym} 1840 1930 0 1 {name=l195 lab=r2y0}
C {lab_pin.sym} 1840 1900 0 1 {name=l196 lab=vss}
T {cascode, same density} 1870 1890 0 0 0.15 0.15 {}
C {capa.sym} 2080 1900 0 0 {name=C_gnp value=3f}
C {lab_pin.sym} 2080 1870 0 0 {name=l197 lab=gnp}
C {lab_pin.sym} 2080 1930 0 0 {name=l198 lab=vss}
T {wire load} 2110 1890 0 0 0.15 0.15 {}
C {capa.sym} 2230 1900 0 0 {name=C_gpp value=3f}
C {lab_pin.sym} 2230 1870 0 0 {name=l199 lab=gpp}
C {lab_pin.sym} 2230 1930 0 0 {name=l200 lab=vss}
T {wire load} 2260 1890 0 0 0.15 0.15 {}
C {capa.sym} 2380 1900 0 0 {name=C_gpn value=3f}
C {lab_pin.sym} 2380 1870 0 0 {name=l201 lab=gpn}
C {lab_pin.sym} 2380 1930 0 0 {name=l202 lab=vss}
T {wire load} 2410 1890 0 0 0.15 0.15 {}
C {capa.sym} 2530 1900 0 0 {name=C_gnn value=3f}
C {lab_pin.sym} 2530 1870 0 0 {name=l203 lab=gnn}
C {lab_pin.sym} 2530 1930 0 0 {name=l204 lab=vss}
T {wire load} 2560 1890 0 0 0.15 0.15 {}
C {capa.sym} 2680 1900 0 0 {name=C_r1 value=3f}
C {lab_pin.sym} 2680 1870 0 0 {name=l205 lab=r1}
C {lab_pin.sym} 2680 1930 0 0 {name=l206 lab=vss}
T {wire load} 2710 1890 0 0 0.15 0.15 {}
C {capa.sym} 2830 1900 0 0 {name=C_r2 value=3f}
C {lab_pin.sym} 2830 1870 0 0 {name=l207 lab=r2}
C {lab_pin.sym} 2830 1930 0 0 {name=l208 lab=vss}
T {wire load} 2860 1890 0 0 0.15 0.15 {}
C {capa.sym} 2980 1900 0 0 {name=C_z value=5f}
C {lab_pin.sym} 2980 1870 0 0 {name=l209 lab=z}
C {lab_pin.sym} 2980 1930 0 0 {name=l210 lab=vss}
T {wire load} 3010 1890 0 0 0.15 0.15 {}
T {RECTIFIER BIAS} 0 2100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2200 0 0 {name=M_b2src L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} -20 2200 0 0 {name=l212 lab=pbias}
C {lab_pin.sym} 20 2230 0 1 {name=l213 lab=t2}
C {lab_pin.sym} 20 2200 0 1 {name=l214 lab=vdd}
T {about 0.3 uA, L 4; a quarter of it is the output pair quiescent current, which trades the crossover at z against Ires} 50 2190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 2200 0 0 {name=M_b2n0 L=0.25 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 2170 0 1 {name=l215 lab=t2}
C {lab_pin.sym} 240 2200 0 0 {name=l216 lab=t2}
C {lab_pin.sym} 280 2230 0 1 {name=l217 lab=mid2}
C {lab_pin.sym} 280 2200 0 1 {name=l218 lab=vss}
T {four times M_n2} 310 2190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 2200 0 0 {name=M_b2n1 L=0.25 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 2170 0 1 {name=l219 lab=t2}
C {lab_pin.sym} 500 2200 0 0 {name=l220 lab=t2}
C {lab_pin.sym} 540 2230 0 1 {name=l221 lab=mid2}
C {lab_pin.sym} 540 2200 0 1 {name=l222 lab=vss}
T {four times M_n2} 570 2190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 2200 0 0 {name=M_b2n2 L=0.25 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 2170 0 1 {name=l223 lab=t2}
C {lab_pin.sym} 760 2200 0 0 {name=l224 lab=t2}
C {lab_pin.sym} 800 2230 0 1 {name=l225 lab=mid2}
C {lab_pin.sym} 800 2200 0 1 {name=l226 lab=vss}
T {four times M_n2} 830 2190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 2200 0 0 {name=M_b2n3 L=0.25 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 2170 0 1 {name=l227 lab=t2}
C {lab_pin.sym} 1020 2200 0 0 {name=l228 lab=t2}
C {lab_pin.sym} 1060 2230 0 1 {name=l229 lab=mid2}
C {lab_pin.sym} 1060 2200 0 1 {name=l230 lab=vss}
T {four times M_n2} 1090 2190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 2200 0 0 {name=M_b2p0 L=0.35 W=5.6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 2170 0 1 {name=l231 lab=mid2}
C {lab_pin.sym} 1280 2200 0 0 {name=l232 lab=b2}
C {lab_pin.sym} 1320 2230 0 1 {name=l233 lab=b2}
C {lab_pin.sym} 1320 2200 0 1 {name=l234 lab=mid2}
T {four times M_p2} 1350 2190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 2200 0 0 {name=M_b2p1 L=0.35 W=5.6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 2170 0 1 {name=l235 lab=mid2}
C {lab_pin.sym} 1540 2200 0 0 {name=l236 lab=b2}
C {lab_pin.sym} 1580 2230 0 1 {name=l237 lab=b2}
C {lab_pin.sym} 1580 2200 0 1 {name=l238 lab=mid2}
T {four times M_p2} 1610 2190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 2200 0 0 {name=M_b2p2 L=0.35 W=5.6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 2170 0 1 {name=l239 lab=mid2}
C {lab_pin.sym} 1800 2200 0 0 {name=l240 lab=b2}
C {lab_pin.sym} 1840 2230 0 1 {name=l241 lab=b2}
C {lab_pin.sym} 1840 2200 0 1 {name=l242 lab=mid2}
T {four times M_p2} 1870 2190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 2200 0 0 {name=M_b2p3 L=0.35 W=5.6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 2170 0 1 {name=l243 lab=mid2}
C {lab_pin.sym} 2060 2200 0 0 {name=l244 lab=b2}
C {lab_pin.sym} 2100 2230 0 1 {name=l245 lab=b2}
C {lab_pin.sym} 2100 2200 0 1 {name=l246 lab=mid2}
T {four times M_p2} 2130 2190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 2200 0 0 {name=M_b2d L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 2170 0 1 {name=l247 lab=b2}
C {lab_pin.sym} 2320 2200 0 0 {name=l248 lab=b2}
C {lab_pin.sym} 2360 2230 0 1 {name=l249 lab=vss}
C {lab_pin.sym} 2360 2200 0 1 {name=l250 lab=vss}
T {standard Vt lifts rest} 2390 2190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 2200 0 0 {name=M_t2off L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 2170 0 1 {name=l251 lab=t2}
C {lab_pin.sym} 2580 2200 0 0 {name=l252 lab=pd}
C {lab_pin.sym} 2620 2230 0 1 {name=l253 lab=vss}
C {lab_pin.sym} 2620 2200 0 1 {name=l254 lab=vss}
T {off switch} 2650 2190 0 0 0.15 0.15 {}
T {RECTIFIER AND OUTPUT} 0 2400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2500 0 0 {name=M_n2 L=0.25 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2470 0 1 {name=l255 lab=on}
C {lab_pin.sym} -20 2500 0 0 {name=l256 lab=t2}
C {lab_pin.sym} 20 2530 0 1 {name=l257 lab=z}
C {lab_pin.sym} 20 2500 0 1 {name=l258 lab=vss}
T {conducts while vid > 0; small, its gate capacitance loads z} 50 2490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 2500 0 0 {name=M_p2 L=0.35 W=5.6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 2470 0 1 {name=l259 lab=z}
C {lab_pin.sym} 240 2500 0 0 {name=l260 lab=b2}
C {lab_pin.sym} 280 2530 0 1 {name=l261 lab=op}
C {lab_pin.sym} 280 2500 0 1 {name=l262 lab=z}
T {conducts while vid < 0; small, its gate capacitance loads z} 310 2490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2500 0 0 {name=M_ond0 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 2470 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 500 2500 0 0 {name=l264 lab=on}
C {lab_pin.sym} 540 2530 0 1 {name=l265 lab=onx}
C {lab_pin.sym} 540 2500 0 1 {name=l266 lab=vdd}
T {output mirror unit, L 1 W 8 so it saturates at 0.2 V} 570 2490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 2500 0 0 {name=M_onc0 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 2470 0 1 {name=l267 lab=onx}
C {lab_pin.sym} 760 2500 0 0 {name=l268 lab=pcl}
C {lab_pin.sym} 800 2530 0 1 {name=l269 lab=on}
C {lab_pin.sym} 800 2500 0 1 {name=l270 lab=vdd}
T {cascode, same density} 830 2490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 2500 0 0 {name=M_ond1 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 2470 0 1 {name=l271 lab=vdd}
C {lab_pin.sym} 1020 2500 0 0 {name=l272 lab=on}
C {lab_pin.sym} 1060 2530 0 1 {name=l273 lab=onx}
C {lab_pin.sym} 1060 2500 0 1 {name=l274 lab=vdd}
T {output mirror unit, L 1 W 8 so it saturates at 0.2 V} 1090 2490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 2500 0 0 {name=M_onc1 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 2470 0 1 {name=l275 lab=onx}
C {lab_pin.sym} 1280 2500 0 0 {name=l276 lab=pcl}
C {lab_pin.sym} 1320 2530 0 1 {name=l277 lab=on}
C {lab_pin.sym} 1320 2500 0 1 {name=l278 lab=vdd}
T {cascode, same density} 1350 2490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 2500 0 0 {name=M_ono0 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 2470 0 1 {name=l279 lab=vdd}
C {lab_pin.sym} 1540 2500 0 0 {name=l280 lab=on}
C {lab_pin.sym} 1580 2530 0 1 {name=l281 lab=so}
C {lab_pin.sym} 1580 2500 0 1 {name=l282 lab=vdd}
T {output mirror unit, L 1 W 8 so it saturates at 0.2 V} 1610 2490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 2500 0 0 {name=M_ono1 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 2470 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 1800 2500 0 0 {name=l284 lab=on}
C {lab_pin.sym} 1840 2530 0 1 {name=l285 lab=so}
C {lab_pin.sym} 1840 2500 0 1 {name=l286 lab=vdd}
T {output mirror unit, L 1 W 8 so it saturates at 0.2 V} 1870 2490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 2500 0 0 {name=M_opd0 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 2470 0 1 {name=l287 lab=opx}
C {lab_pin.sym} 2060 2500 0 0 {name=l288 lab=op}
C {lab_pin.sym} 2100 2530 0 1 {name=l289 lab=vss}
C {lab_pin.sym} 2100 2500 0 1 {name=l290 lab=vss}
T {output mirror unit} 2130 2490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 2500 0 0 {name=M_opc0 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2360 2470 0 1 {name=l291 lab=op}
C {lab_pin.sym} 2320 2500 0 0 {name=l292 lab=ncl}
C {lab_pin.sym} 2360 2530 0 1 {name=l293 lab=opx}
C {lab_pin.sym} 2360 2500 0 1 {name=l294 lab=vss}
T {cascode, same density} 2390 2490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 2500 0 0 {name=M_opd1 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 2470 0 1 {name=l295 lab=opx}
C {lab_pin.sym} 2580 2500 0 0 {name=l296 lab=op}
C {lab_pin.sym} 2620 2530 0 1 {name=l297 lab=vss}
C {lab_pin.sym} 2620 2500 0 1 {name=l298 lab=vss}
T {output mirror unit} 2650 2490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2860 2500 0 0 {name=M_opc1 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2880 2470 0 1 {name=l299 lab=op}
C {lab_pin.sym} 2840 2500 0 0 {name=l300 lab=ncl}
C {lab_pin.sym} 2880 2530 0 1 {name=l301 lab=opx}
C {lab_pin.sym} 2880 2500 0 1 {name=l302 lab=vss}
T {cascode, same density} 2910 2490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2700 0 0 {name=M_opo0 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2670 0 1 {name=l303 lab=opy0}
C {lab_pin.sym} -20 2700 0 0 {name=l304 lab=op}
C {lab_pin.sym} 20 2730 0 1 {name=l305 lab=vss}
C {lab_pin.sym} 20 2700 0 1 {name=l306 lab=vss}
T {output mirror unit} 50 2690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 2700 0 0 {name=M_opk0 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 2670 0 1 {name=l307 lab=r3}
C {lab_pin.sym} 240 2700 0 0 {name=l308 lab=ncl}
C {lab_pin.sym} 280 2730 0 1 {name=l309 lab=opy0}
C {lab_pin.sym} 280 2700 0 1 {name=l310 lab=vss}
T {cascode, same density} 310 2690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 2700 0 0 {name=M_opo1 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 2670 0 1 {name=l311 lab=opy1}
C {lab_pin.sym} 500 2700 0 0 {name=l312 lab=op}
C {lab_pin.sym} 540 2730 0 1 {name=l313 lab=vss}
C {lab_pin.sym} 540 2700 0 1 {name=l314 lab=vss}
T {output mirror unit} 570 2690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 2700 0 0 {name=M_opk1 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 2670 0 1 {name=l315 lab=r3}
C {lab_pin.sym} 760 2700 0 0 {name=l316 lab=ncl}
C {lab_pin.sym} 800 2730 0 1 {name=l317 lab=opy1}
C {lab_pin.sym} 800 2700 0 1 {name=l318 lab=vss}
T {cascode, same density} 830 2690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 2700 0 0 {name=M_r3d0 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 2670 0 1 {name=l319 lab=vdd}
C {lab_pin.sym} 1020 2700 0 0 {name=l320 lab=r3}
C {lab_pin.sym} 1060 2730 0 1 {name=l321 lab=r3x}
C {lab_pin.sym} 1060 2700 0 1 {name=l322 lab=vdd}
T {output mirror unit, L 1 W 8 so it saturates at 0.2 V} 1090 2690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 2700 0 0 {name=M_r3c0 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 2670 0 1 {name=l323 lab=r3x}
C {lab_pin.sym} 1280 2700 0 0 {name=l324 lab=pcl}
C {lab_pin.sym} 1320 2730 0 1 {name=l325 lab=r3}
C {lab_pin.sym} 1320 2700 0 1 {name=l326 lab=vdd}
T {cascode, same density} 1350 2690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 2700 0 0 {name=M_r3d1 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 2670 0 1 {name=l327 lab=vdd}
C {lab_pin.sym} 1540 2700 0 0 {name=l328 lab=r3}
C {lab_pin.sym} 1580 2730 0 1 {name=l329 lab=r3x}
C {lab_pin.sym} 1580 2700 0 1 {name=l330 lab=vdd}
T {output mirror unit, L 1 W 8 so it saturates at 0.2 V} 1610 2690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 2700 0 0 {name=M_r3c1 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 2670 0 1 {name=l331 lab=r3x}
C {lab_pin.sym} 1800 2700 0 0 {name=l332 lab=pcl}
C {lab_pin.sym} 1840 2730 0 1 {name=l333 lab=r3}
C {lab_pin.sym} 1840 2700 0 1 {name=l334 lab=vdd}
T {cascode, same density} 1870 2690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 2700 0 0 {name=M_r3o0 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 2670 0 1 {name=l335 lab=vdd}
C {lab_pin.sym} 2060 2700 0 0 {name=l336 lab=r3}
C {lab_pin.sym} 2100 2730 0 1 {name=l337 lab=so}
C {lab_pin.sym} 2100 2700 0 1 {name=l338 lab=vdd}
T {output mirror unit, L 1 W 8 so it saturates at 0.2 V} 2130 2690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2340 2700 0 0 {name=M_r3o1 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2360 2670 0 1 {name=l339 lab=vdd}
C {lab_pin.sym} 2320 2700 0 0 {name=l340 lab=r3}
C {lab_pin.sym} 2360 2730 0 1 {name=l341 lab=so}
C {lab_pin.sym} 2360 2700 0 1 {name=l342 lab=vdd}
T {output mirror unit, L 1 W 8 so it saturates at 0.2 V} 2390 2690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 2700 0 0 {name=M_ocas0 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 2670 0 1 {name=l343 lab=so}
C {lab_pin.sym} 2580 2700 0 0 {name=l344 lab=pcl}
C {lab_pin.sym} 2620 2730 0 1 {name=l345 lab=irect}
C {lab_pin.sym} 2620 2700 0 1 {name=l346 lab=vdd}
T {output cascode, L 1 against DIBL, matches diode cascodes} 2650 2690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2860 2700 0 0 {name=M_ocas1 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2880 2670 0 1 {name=l347 lab=so}
C {lab_pin.sym} 2840 2700 0 0 {name=l348 lab=pcl}
C {lab_pin.sym} 2880 2730 0 1 {name=l349 lab=irect}
C {lab_pin.sym} 2880 2700 0 1 {name=l350 lab=vdd}
T {output cascode, L 1 against DIBL, matches diode cascodes} 2910 2690 0 0 0.15 0.15 {}
C {capa.sym} 0 2900 0 0 {name=C_on value=3f}
C {lab_pin.sym} 0 2870 0 0 {name=l351 lab=on}
C {lab_pin.sym} 0 2930 0 0 {name=l352 lab=vss}
T {wire load} 30 2890 0 0 0.15 0.15 {}
C {capa.sym} 150 2900 0 0 {name=C_op value=3f}
C {lab_pin.sym} 150 2870 0 0 {name=l353 lab=op}
C {lab_pin.sym} 150 2930 0 0 {name=l354 lab=vss}
T {wire load} 180 2890 0 0 0.15 0.15 {}
C {capa.sym} 300 2900 0 0 {name=C_r3 value=3f}
C {lab_pin.sym} 300 2870 0 0 {name=l355 lab=r3}
C {lab_pin.sym} 300 2930 0 0 {name=l356 lab=vss}
T {wire load} 330 2890 0 0 0.15 0.15 {}
C {capa.sym} 450 2900 0 0 {name=C_so value=5f}
C {lab_pin.sym} 450 2870 0 0 {name=l357 lab=so}
C {lab_pin.sym} 450 2930 0 0 {name=l358 lab=vss}
T {wire load} 480 2890 0 0 0.15 0.15 {}
T {POLARITY COMPARATOR} 0 3100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3200 0 0 {name=M_ct L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3170 0 1 {name=l359 lab=ct}
C {lab_pin.sym} -20 3200 0 0 {name=l360 lab=nbias}
C {lab_pin.sym} 20 3230 0 1 {name=l361 lab=vss}
C {lab_pin.sym} 20 3200 0 1 {name=l362 lab=vss}
T {tail} 50 3190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 3200 0 0 {name=M_ca L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 3170 0 1 {name=l363 lab=cd}
C {lab_pin.sym} 240 3200 0 0 {name=l364 lab=z}
C {lab_pin.sym} 280 3230 0 1 {name=l365 lab=ct}
C {lab_pin.sym} 280 3200 0 1 {name=l366 lab=vss}
T {senses z} 310 3190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 3200 0 0 {name=M_cb L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 3170 0 1 {name=l367 lab=c1}
C {lab_pin.sym} 500 3200 0 0 {name=l368 lab=mid2}
C {lab_pin.sym} 540 3230 0 1 {name=l369 lab=ct}
C {lab_pin.sym} 540 3200 0 1 {name=l370 lab=vss}
T {z rest replica} 570 3190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 3200 0 0 {name=M_cla L=0.5 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 3170 0 1 {name=l371 lab=vdd}
C {lab_pin.sym} 760 3200 0 0 {name=l372 lab=cd}
C {lab_pin.sym} 800 3230 0 1 {name=l373 lab=cd}
C {lab_pin.sym} 800 3200 0 1 {name=l374 lab=vdd}
T {load diode} 830 3190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 3200 0 0 {name=M_clb L=0.5 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 3170 0 1 {name=l375 lab=vdd}
C {lab_pin.sym} 1020 3200 0 0 {name=l376 lab=cd}
C {lab_pin.sym} 1060 3230 0 1 {name=l377 lab=c1}
C {lab_pin.sym} 1060 3200 0 1 {name=l378 lab=vdd}
T {load mirror} 1090 3190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 3200 0 0 {name=M_cs L=0.5 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 3170 0 1 {name=l379 lab=vdd}
C {lab_pin.sym} 1280 3200 0 0 {name=l380 lab=c1}
C {lab_pin.sym} 1320 3230 0 1 {name=l381 lab=c2}
C {lab_pin.sym} 1320 3200 0 1 {name=l382 lab=vdd}
T {second gain stage} 1350 3190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 3200 0 0 {name=M_css L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 3170 0 1 {name=l383 lab=c2}
C {lab_pin.sym} 1540 3200 0 0 {name=l384 lab=nbias}
C {lab_pin.sym} 1580 3230 0 1 {name=l385 lab=vss}
C {lab_pin.sym} 1580 3200 0 1 {name=l386 lab=vss}
T {load} 1610 3190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 3200 0 0 {name=M_c1off L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 3170 0 1 {name=l387 lab=vdd}
C {lab_pin.sym} 1800 3200 0 0 {name=l388 lab=pdb}
C {lab_pin.sym} 1840 3230 0 1 {name=l389 lab=c1}
C {lab_pin.sym} 1840 3200 0 1 {name=l390 lab=vdd}
T {off switch} 1870 3190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 3200 0 0 {name=M_c2off L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 3170 0 1 {name=l391 lab=c2}
C {lab_pin.sym} 2060 3200 0 0 {name=l392 lab=pd}
C {lab_pin.sym} 2100 3230 0 1 {name=l393 lab=vss}
C {lab_pin.sym} 2100 3200 0 1 {name=l394 lab=vss}
T {off switch} 2130 3190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 3200 0 0 {name=M_c3p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 3170 0 1 {name=l395 lab=vdd}
C {lab_pin.sym} 2320 3200 0 0 {name=l396 lab=c2}
C {lab_pin.sym} 2360 3230 0 1 {name=l397 lab=c3}
C {lab_pin.sym} 2360 3200 0 1 {name=l398 lab=vdd}
T {inverter} 2390 3190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 3200 0 0 {name=M_c3n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 3170 0 1 {name=l399 lab=c3}
C {lab_pin.sym} 2580 3200 0 0 {name=l400 lab=c2}
C {lab_pin.sym} 2620 3230 0 1 {name=l401 lab=vss}
C {lab_pin.sym} 2620 3200 0 1 {name=l402 lab=vss}
T {inverter} 2650 3190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2860 3200 0 0 {name=M_polp1 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 3170 0 1 {name=l403 lab=vdd}
C {lab_pin.sym} 2840 3200 0 0 {name=l404 lab=pd}
C {lab_pin.sym} 2880 3230 0 1 {name=l405 lab=polx}
C {lab_pin.sym} 2880 3200 0 1 {name=l406 lab=vdd}
T {NOR with pd} 2910 3190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3400 0 0 {name=M_polp2 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3370 0 1 {name=l407 lab=polx}
C {lab_pin.sym} -20 3400 0 0 {name=l408 lab=c3}
C {lab_pin.sym} 20 3430 0 1 {name=l409 lab=pol}
C {lab_pin.sym} 20 3400 0 1 {name=l410 lab=vdd}
T {NOR with pd} 50 3390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 3400 0 0 {name=M_poln1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 3370 0 1 {name=l411 lab=pol}
C {lab_pin.sym} 240 3400 0 0 {name=l412 lab=c3}
C {lab_pin.sym} 280 3430 0 1 {name=l413 lab=vss}
C {lab_pin.sym} 280 3400 0 1 {name=l414 lab=vss}
T {NOR with pd} 310 3390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 3400 0 0 {name=M_poln2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 3370 0 1 {name=l415 lab=pol}
C {lab_pin.sym} 500 3400 0 0 {name=l416 lab=pd}
C {lab_pin.sym} 540 3430 0 1 {name=l417 lab=vss}
C {lab_pin.sym} 540 3400 0 1 {name=l418 lab=vss}
T {NOR with pd} 570 3390 0 0 0.15 0.15 {}
C {capa.sym} 780 3400 0 0 {name=C_c1 value=2f}
C {lab_pin.sym} 780 3370 0 0 {name=l419 lab=c1}
C {lab_pin.sym} 780 3430 0 0 {name=l420 lab=vss}
T {wire load} 810 3390 0 0 0.15 0.15 {}
C {capa.sym} 930 3400 0 0 {name=C_c2 value=2f}
C {lab_pin.sym} 930 3370 0 0 {name=l421 lab=c2}
C {lab_pin.sym} 930 3430 0 0 {name=l422 lab=vss}
T {wire load} 960 3390 0 0 0.15 0.15 {}
