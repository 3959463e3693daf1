v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by eripa_rect.py. Edit the script, not this file.} -600 -800 0 0 0.3 0.3 {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=ip}
C {iopin.sym} -600 -580 0 0 {name=p2 lab=in}
C {iopin.sym} -600 -560 0 0 {name=p3 lab=irect}
C {iopin.sym} -600 -540 0 0 {name=p4 lab=pol}
C {iopin.sym} -600 -520 0 0 {name=p5 lab=pd}
C {iopin.sym} -600 -500 0 0 {name=p6 lab=nbias}
C {iopin.sym} -600 -480 0 0 {name=p7 lab=ncas}
C {iopin.sym} -600 -460 0 0 {name=p8 lab=pbias}
C {iopin.sym} -600 -440 0 0 {name=p9 lab=pcas}
C {iopin.sym} -600 -420 0 0 {name=p10 lab=vdd}
C {iopin.sym} -600 -400 0 0 {name=p11 lab=vss}
T {PD BUFFER} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M_pdbp L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=pdb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {local pd inverter, L 0.5 against leakage at 125 C} 40 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M_pdbn L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=pdb}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {local pd inverter} 440 -20 0 0 0.15 0.15 {}
T {CASCODE LINE} 0 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=M_ncls L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l9 lab=ncl}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 20 270 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=vdd}
T {about 1.3 uA} 40 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=M_ncl L=4 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l13 lab=ncl}
C {lab_pin.sym} 380 300 0 0 {name=l14 lab=ncl}
C {lab_pin.sym} 420 330 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l16 lab=vss}
T {narrow long diode for the nfet cascodes} 440 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M_ncloff L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l17 lab=ncl}
C {lab_pin.sym} 780 300 0 0 {name=l18 lab=pd}
C {lab_pin.sym} 820 330 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 820 300 0 1 {name=l20 lab=vss}
T {off switch} 840 280 0 0 0.15 0.15 {}
T {INPUT STAGE BIAS} 0 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=M_b1src L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l21 lab=t1}
C {lab_pin.sym} -20 600 0 0 {name=l22 lab=pbias}
C {lab_pin.sym} 20 570 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l24 lab=vdd}
T {Iq from pbias, about 4 uA at tt} 40 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=M_b1n L=0.5 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l25 lab=t1}
C {lab_pin.sym} 380 600 0 0 {name=l26 lab=t1}
C {lab_pin.sym} 420 630 0 1 {name=l27 lab=mid1}
C {lab_pin.sym} 420 600 0 1 {name=l28 lab=vss}
T {replica of the nfet followers} 440 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=M_b1p L=0.5 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l29 lab=b1}
C {lab_pin.sym} 780 600 0 0 {name=l30 lab=b1}
C {lab_pin.sym} 820 570 0 1 {name=l31 lab=mid1}
C {lab_pin.sym} 820 600 0 1 {name=l32 lab=mid1}
T {replica of the pfet followers} 840 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 600 0 0 {name=R_b1 L=133.21 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 570 0 1 {name=l33 lab=b1}
C {lab_pin.sym} 1200 630 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1180 600 0 0 {name=l35 lab=vss}
T {Iq*R rises with temperature as the pfet Vsg falls, so the rest voltage stays near 0.8 V} 1240 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=M_t1off L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l36 lab=t1}
C {lab_pin.sym} 1580 600 0 0 {name=l37 lab=pd}
C {lab_pin.sym} 1620 630 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1620 600 0 1 {name=l39 lab=vss}
T {off switch} 1640 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=M_b1off L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l40 lab=b1}
C {lab_pin.sym} 1980 600 0 0 {name=l41 lab=pd}
C {lab_pin.sym} 2020 630 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 2020 600 0 1 {name=l43 lab=vss}
T {off switch, empties C_b1 before irect is judged off} 2040 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 600 0 0 {name=C_t1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 570 0 1 {name=l44 lab=t1}
C {lab_pin.sym} 2400 630 0 1 {name=l45 lab=vss}
T {0.5 pF, without it t1 and b1 rang with r1 and r2 at ff and -40 C} 2440 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 600 0 0 {name=C_b1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 570 0 1 {name=l46 lab=b1}
C {lab_pin.sym} 2800 630 0 1 {name=l47 lab=vss}
T {0.5 pF, as C_t1} 2840 580 0 0 0.15 0.15 {}
T {COMMUTATOR} 0 780 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=M_swn_p1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l48 lab=ip}
C {lab_pin.sym} -20 900 0 0 {name=l49 lab=pol}
C {lab_pin.sym} 20 930 0 1 {name=l50 lab=r1}
C {lab_pin.sym} 20 900 0 1 {name=l51 lab=vss}
T {transmission gate, small for little charge at each edge} 40 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 900 0 0 {name=M_swp_p1 L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 930 0 1 {name=l52 lab=ip}
C {lab_pin.sym} 380 900 0 0 {name=l53 lab=polb}
C {lab_pin.sym} 420 870 0 1 {name=l54 lab=r1}
C {lab_pin.sym} 420 900 0 1 {name=l55 lab=vdd}
T {transmission gate, carries the top of the swing at ss} 440 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 900 0 0 {name=M_swn_p2 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l56 lab=ip}
C {lab_pin.sym} 780 900 0 0 {name=l57 lab=polb}
C {lab_pin.sym} 820 930 0 1 {name=l58 lab=r2}
C {lab_pin.sym} 820 900 0 1 {name=l59 lab=vss}
T {transmission gate, small for little charge at each edge} 840 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 900 0 0 {name=M_swp_p2 L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l60 lab=ip}
C {lab_pin.sym} 1180 900 0 0 {name=l61 lab=pol}
C {lab_pin.sym} 1220 870 0 1 {name=l62 lab=r2}
C {lab_pin.sym} 1220 900 0 1 {name=l63 lab=vdd}
T {transmission gate, carries the top of the swing at ss} 1240 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 900 0 0 {name=M_swn_n1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l64 lab=in}
C {lab_pin.sym} 1580 900 0 0 {name=l65 lab=polb}
C {lab_pin.sym} 1620 930 0 1 {name=l66 lab=r1}
C {lab_pin.sym} 1620 900 0 1 {name=l67 lab=vss}
T {transmission gate, small for little charge at each edge} 1640 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 900 0 0 {name=M_swp_n1 L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 930 0 1 {name=l68 lab=in}
C {lab_pin.sym} 1980 900 0 0 {name=l69 lab=pol}
C {lab_pin.sym} 2020 870 0 1 {name=l70 lab=r1}
C {lab_pin.sym} 2020 900 0 1 {name=l71 lab=vdd}
T {transmission gate, carries the top of the swing at ss} 2040 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 900 0 0 {name=M_swn_n2 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 870 0 1 {name=l72 lab=in}
C {lab_pin.sym} 2380 900 0 0 {name=l73 lab=pol}
C {lab_pin.sym} 2420 930 0 1 {name=l74 lab=r2}
C {lab_pin.sym} 2420 900 0 1 {name=l75 lab=vss}
T {transmission gate, small for little charge at each edge} 2440 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 900 0 0 {name=M_swp_n2 L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 930 0 1 {name=l76 lab=in}
C {lab_pin.sym} 2780 900 0 0 {name=l77 lab=polb}
C {lab_pin.sym} 2820 870 0 1 {name=l78 lab=r2}
C {lab_pin.sym} 2820 900 0 1 {name=l79 lab=vdd}
T {transmission gate, carries the top of the swing at ss} 2840 880 0 0 0.15 0.15 {}
T {CLASS-AB INPUT R1} 0 1080 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=M_nf1 L=0.5 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l80 lab=gn1}
C {lab_pin.sym} -20 1200 0 0 {name=l81 lab=t1}
C {lab_pin.sym} 20 1230 0 1 {name=l82 lab=r1}
C {lab_pin.sym} 20 1200 0 1 {name=l83 lab=vss}
T {takes current pulled from the input, wide for low excursion} 40 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1200 0 0 {name=M_pf1 L=0.5 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1230 0 1 {name=l84 lab=gp1}
C {lab_pin.sym} 380 1200 0 0 {name=l85 lab=b1}
C {lab_pin.sym} 420 1170 0 1 {name=l86 lab=r1}
C {lab_pin.sym} 420 1200 0 1 {name=l87 lab=r1}
T {takes current pushed into the input, wide for low excursion} 440 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1200 0 0 {name=M_un1d0 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1230 0 1 {name=l88 lab=gn1}
C {lab_pin.sym} 780 1200 0 0 {name=l89 lab=gn1}
C {lab_pin.sym} 820 1170 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 820 1200 0 1 {name=l91 lab=vdd}
T {pull diode unit} 840 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1200 0 0 {name=M_un1d1 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 1 {name=l92 lab=gn1}
C {lab_pin.sym} 1180 1200 0 0 {name=l93 lab=gn1}
C {lab_pin.sym} 1220 1170 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 1220 1200 0 1 {name=l95 lab=vdd}
T {pull diode unit} 1240 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1200 0 0 {name=M_vp1d0 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l96 lab=vp1x}
C {lab_pin.sym} 1580 1200 0 0 {name=l97 lab=gp1}
C {lab_pin.sym} 1620 1230 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 1620 1200 0 1 {name=l99 lab=vss}
T {push diode unit} 1640 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1200 0 0 {name=M_vp1c0 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l100 lab=gp1}
C {lab_pin.sym} 1980 1200 0 0 {name=l101 lab=ncl}
C {lab_pin.sym} 2020 1230 0 1 {name=l102 lab=vp1x}
C {lab_pin.sym} 2020 1200 0 1 {name=l103 lab=vss}
T {cascode, L 1 against DIBL} 2040 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1200 0 0 {name=M_vp1d1 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 1 {name=l104 lab=vp1x}
C {lab_pin.sym} 2380 1200 0 0 {name=l105 lab=gp1}
C {lab_pin.sym} 2420 1230 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 2420 1200 0 1 {name=l107 lab=vss}
T {push diode unit} 2440 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 1200 0 0 {name=M_vp1c1 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 1 {name=l108 lab=gp1}
C {lab_pin.sym} 2780 1200 0 0 {name=l109 lab=ncl}
C {lab_pin.sym} 2820 1230 0 1 {name=l110 lab=vp1x}
C {lab_pin.sym} 2820 1200 0 1 {name=l111 lab=vss}
T {cascode, L 1 against DIBL} 2840 1180 0 0 0.15 0.15 {}
C {capa.sym} 3200 1200 0 0 {name=C_r1 value=10f m=1}
C {lab_pin.sym} 3200 1170 0 1 {name=l112 lab=r1}
C {lab_pin.sym} 3200 1230 0 1 {name=l113 lab=vss}
T {wire load, estimate} 3240 1180 0 0 0.15 0.15 {}
C {capa.sym} 3600 1200 0 0 {name=C_gn1 value=3f m=1}
C {lab_pin.sym} 3600 1170 0 1 {name=l114 lab=gn1}
C {lab_pin.sym} 3600 1230 0 1 {name=l115 lab=vss}
T {wire load, estimate} 3640 1180 0 0 0.15 0.15 {}
C {capa.sym} 4000 1200 0 0 {name=C_gp1 value=3f m=1}
C {lab_pin.sym} 4000 1170 0 1 {name=l116 lab=gp1}
C {lab_pin.sym} 4000 1230 0 1 {name=l117 lab=vss}
T {wire load, estimate} 4040 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 1200 0 0 {name=M_gp1off L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 1170 0 1 {name=l118 lab=gp1}
C {lab_pin.sym} 4380 1200 0 0 {name=l119 lab=pd}
C {lab_pin.sym} 4420 1230 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 4420 1200 0 1 {name=l121 lab=vss}
T {off switch} 4440 1180 0 0 0.15 0.15 {}
T {CLASS-AB INPUT R2} 0 1380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1500 0 0 {name=M_nf2 L=0.5 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l122 lab=gn2}
C {lab_pin.sym} -20 1500 0 0 {name=l123 lab=t1}
C {lab_pin.sym} 20 1530 0 1 {name=l124 lab=r2}
C {lab_pin.sym} 20 1500 0 1 {name=l125 lab=vss}
T {takes current pulled from the input, wide for low excursion} 40 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1500 0 0 {name=M_pf2 L=0.5 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1530 0 1 {name=l126 lab=gp2}
C {lab_pin.sym} 380 1500 0 0 {name=l127 lab=b1}
C {lab_pin.sym} 420 1470 0 1 {name=l128 lab=r2}
C {lab_pin.sym} 420 1500 0 1 {name=l129 lab=r2}
T {takes current pushed into the input, wide for low excursion} 440 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1500 0 0 {name=M_un2d0 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1530 0 1 {name=l130 lab=gn2}
C {lab_pin.sym} 780 1500 0 0 {name=l131 lab=gn2}
C {lab_pin.sym} 820 1470 0 1 {name=l132 lab=vdd}
C {lab_pin.sym} 820 1500 0 1 {name=l133 lab=vdd}
T {pull diode unit} 840 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1500 0 0 {name=M_un2d1 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 1 {name=l134 lab=gn2}
C {lab_pin.sym} 1180 1500 0 0 {name=l135 lab=gn2}
C {lab_pin.sym} 1220 1470 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 1220 1500 0 1 {name=l137 lab=vdd}
T {pull diode unit} 1240 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1500 0 0 {name=M_vp2d0 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 1 {name=l138 lab=vp2x}
C {lab_pin.sym} 1580 1500 0 0 {name=l139 lab=gp2}
C {lab_pin.sym} 1620 1530 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 1620 1500 0 1 {name=l141 lab=vss}
T {push diode unit} 1640 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1500 0 0 {name=M_vp2c0 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 1 {name=l142 lab=gp2}
C {lab_pin.sym} 1980 1500 0 0 {name=l143 lab=ncl}
C {lab_pin.sym} 2020 1530 0 1 {name=l144 lab=vp2x}
C {lab_pin.sym} 2020 1500 0 1 {name=l145 lab=vss}
T {cascode, L 1 against DIBL} 2040 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1500 0 0 {name=M_vp2d1 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 1470 0 1 {name=l146 lab=vp2x}
C {lab_pin.sym} 2380 1500 0 0 {name=l147 lab=gp2}
C {lab_pin.sym} 2420 1530 0 1 {name=l148 lab=vss}
C {lab_pin.sym} 2420 1500 0 1 {name=l149 lab=vss}
T {push diode unit} 2440 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 1500 0 0 {name=M_vp2c1 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 1470 0 1 {name=l150 lab=gp2}
C {lab_pin.sym} 2780 1500 0 0 {name=l151 lab=ncl}
C {lab_pin.sym} 2820 1530 0 1 {name=l152 lab=vp2x}
C {lab_pin.sym} 2820 1500 0 1 {name=l153 lab=vss}
T {cascode, L 1 against DIBL} 2840 1480 0 0 0.15 0.15 {}
C {capa.sym} 3200 1500 0 0 {name=C_r2 value=10f m=1}
C {lab_pin.sym} 3200 1470 0 1 {name=l154 lab=r2}
C {lab_pin.sym} 3200 1530 0 1 {name=l155 lab=vss}
T {wire load, estimate} 3240 1480 0 0 0.15 0.15 {}
C {capa.sym} 3600 1500 0 0 {name=C_gn2 value=3f m=1}
C {lab_pin.sym} 3600 1470 0 1 {name=l156 lab=gn2}
C {lab_pin.sym} 3600 1530 0 1 {name=l157 lab=vss}
T {wire load, estimate} 3640 1480 0 0 0.15 0.15 {}
C {capa.sym} 4000 1500 0 0 {name=C_gp2 value=3f m=1}
C {lab_pin.sym} 4000 1470 0 1 {name=l158 lab=gp2}
C {lab_pin.sym} 4000 1530 0 1 {name=l159 lab=vss}
T {wire load, estimate} 4040 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 1500 0 0 {name=M_gp2off L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 1470 0 1 {name=l160 lab=gp2}
C {lab_pin.sym} 4380 1500 0 0 {name=l161 lab=pd}
C {lab_pin.sym} 4420 1530 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 4420 1500 0 1 {name=l163 lab=vss}
T {off switch} 4440 1480 0 0 0.15 0.15 {}
T {NET CURRENT OF R1} 0 1680 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1800 0 0 {name=M_vo0 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l164 lab=vo0}
C {lab_pin.sym} -20 1800 0 0 {name=l165 lab=gp1}
C {lab_pin.sym} 20 1830 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l167 lab=vss}
T {push copy unit, 1:1} 40 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1800 0 0 {name=M_vk0 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l168 lab=q}
C {lab_pin.sym} 380 1800 0 0 {name=l169 lab=ncl}
C {lab_pin.sym} 420 1830 0 1 {name=l170 lab=vo0}
C {lab_pin.sym} 420 1800 0 1 {name=l171 lab=vss}
T {cascode, as M_vp1c} 440 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1800 0 0 {name=M_vo1 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=l172 lab=vo1}
C {lab_pin.sym} 780 1800 0 0 {name=l173 lab=gp1}
C {lab_pin.sym} 820 1830 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 820 1800 0 1 {name=l175 lab=vss}
T {push copy unit, 1:1} 840 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1800 0 0 {name=M_vk1 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l176 lab=q}
C {lab_pin.sym} 1180 1800 0 0 {name=l177 lab=ncl}
C {lab_pin.sym} 1220 1830 0 1 {name=l178 lab=vo1}
C {lab_pin.sym} 1220 1800 0 1 {name=l179 lab=vss}
T {cascode, as M_vp1c} 1240 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1800 0 0 {name=M_uo0 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1830 0 1 {name=l180 lab=q}
C {lab_pin.sym} 1580 1800 0 0 {name=l181 lab=gn1}
C {lab_pin.sym} 1620 1770 0 1 {name=l182 lab=vdd}
C {lab_pin.sym} 1620 1800 0 1 {name=l183 lab=vdd}
T {pull copy unit, 1:1, no cascode because q sits one Vsg below vdd} 1640 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1800 0 0 {name=M_uo1 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1830 0 1 {name=l184 lab=q}
C {lab_pin.sym} 1980 1800 0 0 {name=l185 lab=gn1}
C {lab_pin.sym} 2020 1770 0 1 {name=l186 lab=vdd}
C {lab_pin.sym} 2020 1800 0 1 {name=l187 lab=vdd}
T {pull copy unit, 1:1, no cascode because q sits one Vsg below vdd} 2040 1780 0 0 0.15 0.15 {}
T {OUTPUT MIRROR} 0 1980 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2100 0 0 {name=M_qd L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l188 lab=qx}
C {lab_pin.sym} -20 2100 0 0 {name=l189 lab=q}
C {lab_pin.sym} 20 2070 0 1 {name=l190 lab=vdd}
C {lab_pin.sym} 20 2100 0 1 {name=l191 lab=vdd}
T {output mirror diode, near the pull diodes' density at rest} 40 2080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2100 0 0 {name=M_qc L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2130 0 1 {name=l192 lab=q}
C {lab_pin.sym} 380 2100 0 0 {name=l193 lab=pcl}
C {lab_pin.sym} 420 2070 0 1 {name=l194 lab=qx}
C {lab_pin.sym} 420 2100 0 1 {name=l195 lab=vdd}
T {cascode, a quarter of the density} 440 2080 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 2100 0 0 {name=R_q L=49.02 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 800 2070 0 1 {name=l196 lab=q}
C {lab_pin.sym} 800 2130 0 1 {name=l197 lab=pcl}
C {lab_pin.sym} 780 2100 0 0 {name=l198 lab=vss}
T {about 0.12 V at ff hot and 0.07 V at tt with the keep-alive} 840 2080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2100 0 0 {name=M_qo L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 2130 0 1 {name=l199 lab=qy}
C {lab_pin.sym} 1180 2100 0 0 {name=l200 lab=q}
C {lab_pin.sym} 1220 2070 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 1220 2100 0 1 {name=l202 lab=vdd}
T {output unit, 1:1} 1240 2080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 2100 0 0 {name=M_qk L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 2130 0 1 {name=l203 lab=qz}
C {lab_pin.sym} 1580 2100 0 0 {name=l204 lab=pcl}
C {lab_pin.sym} 1620 2070 0 1 {name=l205 lab=qy}
C {lab_pin.sym} 1620 2100 0 1 {name=l206 lab=vdd}
T {output cascode, as M_qc} 1640 2080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2100 0 0 {name=M_qsw L=0.15 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2130 0 1 {name=l207 lab=irect}
C {lab_pin.sym} 1980 2100 0 0 {name=l208 lab=pd}
C {lab_pin.sym} 2020 2070 0 1 {name=l209 lab=qz}
C {lab_pin.sym} 2020 2100 0 1 {name=l210 lab=vdd}
T {standard-Vt series switch, wide for a small drop, because the lvt pair leaks 40 nA at 125 C in power-down} 2040 2080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2100 0 0 {name=M_qzoff L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2070 0 1 {name=l211 lab=qz}
C {lab_pin.sym} 2380 2100 0 0 {name=l212 lab=pd}
C {lab_pin.sym} 2420 2130 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 2420 2100 0 1 {name=l214 lab=vss}
T {takes the mirror's leakage in power-down} 2440 2080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 2100 0 0 {name=M_qoff L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 2130 0 1 {name=l215 lab=q}
C {lab_pin.sym} 2780 2100 0 0 {name=l216 lab=pdb}
C {lab_pin.sym} 2820 2070 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 2820 2100 0 1 {name=l218 lab=vdd}
T {off switch} 2840 2080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 2100 0 0 {name=M_qka L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 2070 0 1 {name=l219 lab=qka}
C {lab_pin.sym} 3180 2100 0 0 {name=l220 lab=nbias}
C {lab_pin.sym} 3220 2130 0 1 {name=l221 lab=vss}
C {lab_pin.sym} 3220 2100 0 1 {name=l222 lab=vss}
T {keep-alive Iu/2 through R_q, keeps the mirror biased at the zero crossing} 3240 2080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 2100 0 0 {name=M_qkac L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 2070 0 1 {name=l223 lab=pcl}
C {lab_pin.sym} 3580 2100 0 0 {name=l224 lab=ncl}
C {lab_pin.sym} 3620 2130 0 1 {name=l225 lab=qka}
C {lab_pin.sym} 3620 2100 0 1 {name=l226 lab=vss}
T {cascode, so both keep-alive units see the same Vds} 3640 2080 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 2100 0 0 {name=C_qka model=cap_mim_m3_1 W=2.25 L=2.25 MF=1 spiceprefix=X}
C {lab_pin.sym} 4000 2070 0 1 {name=l227 lab=qka}
C {lab_pin.sym} 4000 2130 0 1 {name=l228 lab=vdd}
T {10 fF, a quarter of the ground capacitance at q and pcl} 4040 2080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 2100 0 0 {name=M_qkb L=2 W=3.86 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 2070 0 1 {name=l229 lab=qkb}
C {lab_pin.sym} 4380 2100 0 0 {name=l230 lab=nbias}
C {lab_pin.sym} 4420 2130 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 4420 2100 0 1 {name=l232 lab=vss}
T {takes 96.5 % of the keep-alive back, so the rest current stays positive at ss} 4440 2080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2400 0 0 {name=M_qkbc L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l233 lab=qz}
C {lab_pin.sym} -20 2400 0 0 {name=l234 lab=ncl}
C {lab_pin.sym} 20 2430 0 1 {name=l235 lab=qkb}
C {lab_pin.sym} 20 2400 0 1 {name=l236 lab=vss}
T {cascode, as M_qkac} 40 2380 0 0 0.15 0.15 {}
C {capa.sym} 400 2400 0 0 {name=C_q value=5f m=1}
C {lab_pin.sym} 400 2370 0 1 {name=l237 lab=q}
C {lab_pin.sym} 400 2430 0 1 {name=l238 lab=vss}
T {wire load, estimate} 440 2380 0 0 0.15 0.15 {}
T {POLARITY COMPARATOR} 0 2580 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2700 0 0 {name=M_ct0 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2670 0 1 {name=l239 lab=ct}
C {lab_pin.sym} -20 2700 0 0 {name=l240 lab=nbias}
C {lab_pin.sym} 20 2730 0 1 {name=l241 lab=vss}
C {lab_pin.sym} 20 2700 0 1 {name=l242 lab=vss}
T {tail unit, Iu} 40 2680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2700 0 0 {name=M_ct1 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2670 0 1 {name=l243 lab=ct}
C {lab_pin.sym} 380 2700 0 0 {name=l244 lab=nbias}
C {lab_pin.sym} 420 2730 0 1 {name=l245 lab=vss}
C {lab_pin.sym} 420 2700 0 1 {name=l246 lab=vss}
T {tail unit, Iu} 440 2680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 2700 0 0 {name=M_ca L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 2670 0 1 {name=l247 lab=cd}
C {lab_pin.sym} 780 2700 0 0 {name=l248 lab=in}
C {lab_pin.sym} 820 2730 0 1 {name=l249 lab=ct}
C {lab_pin.sym} 820 2700 0 1 {name=l250 lab=vss}
T {pair, W 4 L 1 for offset} 840 2680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 2700 0 0 {name=M_cb L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 2670 0 1 {name=l251 lab=c1}
C {lab_pin.sym} 1180 2700 0 0 {name=l252 lab=ip}
C {lab_pin.sym} 1220 2730 0 1 {name=l253 lab=ct}
C {lab_pin.sym} 1220 2700 0 1 {name=l254 lab=vss}
T {pair} 1240 2680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 2700 0 0 {name=M_cla L=0.5 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 2730 0 1 {name=l255 lab=cd}
C {lab_pin.sym} 1580 2700 0 0 {name=l256 lab=cd}
C {lab_pin.sym} 1620 2670 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} 1620 2700 0 1 {name=l258 lab=vdd}
T {load diode} 1640 2680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 2700 0 0 {name=M_clb L=0.5 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 2730 0 1 {name=l259 lab=c1}
C {lab_pin.sym} 1980 2700 0 0 {name=l260 lab=cd}
C {lab_pin.sym} 2020 2670 0 1 {name=l261 lab=vdd}
C {lab_pin.sym} 2020 2700 0 1 {name=l262 lab=vdd}
T {load mirror} 2040 2680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 2700 0 0 {name=M_cs L=0.5 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 2730 0 1 {name=l263 lab=c2}
C {lab_pin.sym} 2380 2700 0 0 {name=l264 lab=c1}
C {lab_pin.sym} 2420 2670 0 1 {name=l265 lab=vdd}
C {lab_pin.sym} 2420 2700 0 1 {name=l266 lab=vdd}
T {second stage, trips at the load's balance} 2440 2680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 2700 0 0 {name=M_css L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 2670 0 1 {name=l267 lab=c2}
C {lab_pin.sym} 2780 2700 0 0 {name=l268 lab=nbias}
C {lab_pin.sym} 2820 2730 0 1 {name=l269 lab=vss}
C {lab_pin.sym} 2820 2700 0 1 {name=l270 lab=vss}
T {second stage load, half the tail as M_cs carries at balance} 2840 2680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 2700 0 0 {name=M_c1off L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 2730 0 1 {name=l271 lab=c1}
C {lab_pin.sym} 3180 2700 0 0 {name=l272 lab=pdb}
C {lab_pin.sym} 3220 2670 0 1 {name=l273 lab=vdd}
C {lab_pin.sym} 3220 2700 0 1 {name=l274 lab=vdd}
T {off switch} 3240 2680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 2700 0 0 {name=M_c2off L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 2670 0 1 {name=l275 lab=c2}
C {lab_pin.sym} 3580 2700 0 0 {name=l276 lab=pd}
C {lab_pin.sym} 3620 2730 0 1 {name=l277 lab=vss}
C {lab_pin.sym} 3620 2700 0 1 {name=l278 lab=vss}
T {off switch} 3640 2680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 2700 0 0 {name=M_c3p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 2730 0 1 {name=l279 lab=c3}
C {lab_pin.sym} 3980 2700 0 0 {name=l280 lab=c2}
C {lab_pin.sym} 4020 2670 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} 4020 2700 0 1 {name=l282 lab=vdd}
T {inverter} 4040 2680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 2700 0 0 {name=M_c3n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 2670 0 1 {name=l283 lab=c3}
C {lab_pin.sym} 4380 2700 0 0 {name=l284 lab=c2}
C {lab_pin.sym} 4420 2730 0 1 {name=l285 lab=vss}
C {lab_pin.sym} 4420 2700 0 1 {name=l286 lab=vss}
T {inverter} 4440 2680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3000 0 0 {name=M_polp1 L=0.15 W=2.52 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3030 0 1 {name=l287 lab=polx}
C {lab_pin.sym} -20 3000 0 0 {name=l288 lab=pd}
C {lab_pin.sym} 20 2970 0 1 {name=l289 lab=vdd}
C {lab_pin.sym} 20 3000 0 1 {name=l290 lab=vdd}
T {NOR3 with pd and polb} 40 2980 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 3000 0 0 {name=M_polp2 L=0.15 W=2.52 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3030 0 1 {name=l291 lab=poly}
C {lab_pin.sym} 380 3000 0 0 {name=l292 lab=polb}
C {lab_pin.sym} 420 2970 0 1 {name=l293 lab=polx}
C {lab_pin.sym} 420 3000 0 1 {name=l294 lab=vdd}
T {NOR3 with pd and polb} 440 2980 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 3000 0 0 {name=M_polp3 L=0.15 W=2.52 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 3030 0 1 {name=l295 lab=pol}
C {lab_pin.sym} 780 3000 0 0 {name=l296 lab=c3}
C {lab_pin.sym} 820 2970 0 1 {name=l297 lab=poly}
C {lab_pin.sym} 820 3000 0 1 {name=l298 lab=vdd}
T {NOR3 with pd and polb} 840 2980 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3000 0 0 {name=M_poln1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2970 0 1 {name=l299 lab=pol}
C {lab_pin.sym} 1180 3000 0 0 {name=l300 lab=c3}
C {lab_pin.sym} 1220 3030 0 1 {name=l301 lab=vss}
C {lab_pin.sym} 1220 3000 0 1 {name=l302 lab=vss}
T {NOR3 with pd and polb} 1240 2980 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3000 0 0 {name=M_poln2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2970 0 1 {name=l303 lab=pol}
C {lab_pin.sym} 1580 3000 0 0 {name=l304 lab=pd}
C {lab_pin.sym} 1620 3030 0 1 {name=l305 lab=vss}
C {lab_pin.sym} 1620 3000 0 1 {name=l306 lab=vss}
T {NOR3 with pd and polb} 1640 2980 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 3000 0 0 {name=M_poln3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2970 0 1 {name=l307 lab=pol}
C {lab_pin.sym} 1980 3000 0 0 {name=l308 lab=polb}
C {lab_pin.sym} 2020 3030 0 1 {name=l309 lab=vss}
C {lab_pin.sym} 2020 3000 0 1 {name=l310 lab=vss}
T {NOR3 with pd and polb} 2040 2980 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 3000 0 0 {name=M_pbp1 L=0.15 W=2.52 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 3030 0 1 {name=l311 lab=polbx}
C {lab_pin.sym} 2380 3000 0 0 {name=l312 lab=pd}
C {lab_pin.sym} 2420 2970 0 1 {name=l313 lab=vdd}
C {lab_pin.sym} 2420 3000 0 1 {name=l314 lab=vdd}
T {NOR3 with pd and pol, both switch phases off in power-down} 2440 2980 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 3000 0 0 {name=M_pbp2 L=0.15 W=2.52 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 3030 0 1 {name=l315 lab=polby}
C {lab_pin.sym} 2780 3000 0 0 {name=l316 lab=pol}
C {lab_pin.sym} 2820 2970 0 1 {name=l317 lab=polbx}
C {lab_pin.sym} 2820 3000 0 1 {name=l318 lab=vdd}
T {NOR3 with pd and pol} 2840 2980 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 3000 0 0 {name=M_pbp3 L=0.15 W=2.52 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 3030 0 1 {name=l319 lab=polb}
C {lab_pin.sym} 3180 3000 0 0 {name=l320 lab=c2}
C {lab_pin.sym} 3220 2970 0 1 {name=l321 lab=polby}
C {lab_pin.sym} 3220 3000 0 1 {name=l322 lab=vdd}
T {NOR3 with pd and pol} 3240 2980 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 3000 0 0 {name=M_pbn1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 2970 0 1 {name=l323 lab=polb}
C {lab_pin.sym} 3580 3000 0 0 {name=l324 lab=c2}
C {lab_pin.sym} 3620 3030 0 1 {name=l325 lab=vss}
C {lab_pin.sym} 3620 3000 0 1 {name=l326 lab=vss}
T {NOR3 with pd and pol} 3640 2980 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 3000 0 0 {name=M_pbn2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 2970 0 1 {name=l327 lab=polb}
C {lab_pin.sym} 3980 3000 0 0 {name=l328 lab=pd}
C {lab_pin.sym} 4020 3030 0 1 {name=l329 lab=vss}
C {lab_pin.sym} 4020 3000 0 1 {name=l330 lab=vss}
T {NOR3 with pd and pol} 4040 2980 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 3000 0 0 {name=M_pbn3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 2970 0 1 {name=l331 lab=polb}
C {lab_pin.sym} 4380 3000 0 0 {name=l332 lab=pol}
C {lab_pin.sym} 4420 3030 0 1 {name=l333 lab=vss}
C {lab_pin.sym} 4420 3000 0 1 {name=l334 lab=vss}
T {NOR3 with pd and pol} 4440 2980 0 0 0.15 0.15 {}
C {capa.sym} 0 3300 0 0 {name=C_c1 value=2f m=1}
C {lab_pin.sym} 0 3270 0 1 {name=l335 lab=c1}
C {lab_pin.sym} 0 3330 0 1 {name=l336 lab=vss}
T {wire load, estimate} 40 3280 0 0 0.15 0.15 {}
C {capa.sym} 400 3300 0 0 {name=C_c2 value=2f m=1}
C {lab_pin.sym} 400 3270 0 1 {name=l337 lab=c2}
C {lab_pin.sym} 400 3330 0 1 {name=l338 lab=vss}
T {wire load, estimate} 440 3280 0 0 0.15 0.15 {}
