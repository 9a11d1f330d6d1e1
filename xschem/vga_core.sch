v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
vga_core.sch  Degenerated pair with parallel correction
------------------------------------------------------------} -400 -300 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VCC}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VEE}
C {ipin.sym} -300 80 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 120 0 0 {name=p4 lab=INN}
C {opin.sym} -300 160 0 0 {name=p5 lab=CP}
C {opin.sym} -300 200 0 0 {name=p6 lab=CN}
C {iopin.sym} -300 240 0 0 {name=p7 lab=VTOP}
C {ipin.sym} -300 280 0 0 {name=p8 lab=NB_CORE}
C {ipin.sym} -300 320 0 0 {name=p9 lab=VGON}
C {ipin.sym} -300 360 0 0 {name=p10 lab=G0}
C {ipin.sym} -300 400 0 0 {name=p11 lab=G1}
C {ipin.sym} -300 440 0 0 {name=p12 lab=G2}
C {ipin.sym} -300 480 0 0 {name=p13 lab=G3}
C {ipin.sym} -300 520 0 0 {name=p14 lab=G4}
C {ipin.sym} -300 560 0 0 {name=p15 lab=G5}
C {ipin.sym} -300 600 0 0 {name=p16 lab=G6}
T {---- pair side 1 ----} 0 90 0 0 0.35 0.35 {}
C {sg13g2_pr/npn13G2.sym} 0 280 0 0 {name=Qm1_0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 250 0 1 {name=l1 lab=CN}
C {lab_pin.sym} -20 280 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 20 310 0 1 {name=l3 lab=E1}
C {lab_pin.sym} 20 280 0 1 {name=l4 lab=VEE}
T {pair unit, 0.25 mA} 45 320 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 280 0 0 {name=Qm1_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 250 0 1 {name=l5 lab=CN}
C {lab_pin.sym} 400 280 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 440 310 0 1 {name=l7 lab=E1}
C {lab_pin.sym} 440 280 0 1 {name=l8 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 840 280 0 0 {name=Qm1_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 250 0 1 {name=l9 lab=CN}
C {lab_pin.sym} 820 280 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 860 310 0 1 {name=l11 lab=E1}
C {lab_pin.sym} 860 280 0 1 {name=l12 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1260 280 0 0 {name=Qm1_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1280 250 0 1 {name=l13 lab=CN}
C {lab_pin.sym} 1240 280 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 1280 310 0 1 {name=l15 lab=E1}
C {lab_pin.sym} 1280 280 0 1 {name=l16 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1680 280 0 0 {name=Qm1_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1700 250 0 1 {name=l17 lab=CN}
C {lab_pin.sym} 1660 280 0 0 {name=l18 lab=INP}
C {lab_pin.sym} 1700 310 0 1 {name=l19 lab=E1}
C {lab_pin.sym} 1700 280 0 1 {name=l20 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 2100 280 0 0 {name=Qm1_5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 250 0 1 {name=l21 lab=CN}
C {lab_pin.sym} 2080 280 0 0 {name=l22 lab=INP}
C {lab_pin.sym} 2120 310 0 1 {name=l23 lab=E1}
C {lab_pin.sym} 2120 280 0 1 {name=l24 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 0 540 0 0 {name=Qm1_6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 510 0 1 {name=l25 lab=CN}
C {lab_pin.sym} -20 540 0 0 {name=l26 lab=INP}
C {lab_pin.sym} 20 570 0 1 {name=l27 lab=E1}
C {lab_pin.sym} 20 540 0 1 {name=l28 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 420 540 0 0 {name=Qm1_7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 510 0 1 {name=l29 lab=CN}
C {lab_pin.sym} 400 540 0 0 {name=l30 lab=INP}
C {lab_pin.sym} 440 570 0 1 {name=l31 lab=E1}
C {lab_pin.sym} 440 540 0 1 {name=l32 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 840 540 0 0 {name=Qm1_8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 510 0 1 {name=l33 lab=CN}
C {lab_pin.sym} 820 540 0 0 {name=l34 lab=INP}
C {lab_pin.sym} 860 570 0 1 {name=l35 lab=E1}
C {lab_pin.sym} 860 540 0 1 {name=l36 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1260 540 0 0 {name=Qm1_9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1280 510 0 1 {name=l37 lab=CN}
C {lab_pin.sym} 1240 540 0 0 {name=l38 lab=INP}
C {lab_pin.sym} 1280 570 0 1 {name=l39 lab=E1}
C {lab_pin.sym} 1280 540 0 1 {name=l40 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1680 540 0 0 {name=Qs1_0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1700 510 0 1 {name=l41 lab=S1}
C {lab_pin.sym} 1660 540 0 0 {name=l42 lab=INP}
C {lab_pin.sym} 1700 570 0 1 {name=l43 lab=E1}
C {lab_pin.sym} 1700 540 0 1 {name=l44 lab=VEE}
T {sense unit, f = 1/6} 1725 580 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 540 0 0 {name=Qs1_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 510 0 1 {name=l45 lab=S1}
C {lab_pin.sym} 2080 540 0 0 {name=l46 lab=INP}
C {lab_pin.sym} 2120 570 0 1 {name=l47 lab=E1}
C {lab_pin.sym} 2120 540 0 1 {name=l48 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 0 800 0 0 {name=Qd1_0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 770 0 1 {name=l49 lab=VCC}
C {lab_pin.sym} -20 800 0 0 {name=l50 lab=VCC}
C {lab_pin.sym} 20 830 0 1 {name=l51 lab=S1}
C {lab_pin.sym} 20 800 0 1 {name=l52 lab=VEE}
T {replica diode at pair density} 45 840 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 800 0 0 {name=Qd1_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 770 0 1 {name=l53 lab=VCC}
C {lab_pin.sym} 400 800 0 0 {name=l54 lab=VCC}
C {lab_pin.sym} 440 830 0 1 {name=l55 lab=S1}
C {lab_pin.sym} 440 800 0 1 {name=l56 lab=VEE}
T {---- pair side 2 ----} 0 950 0 0 0.35 0.35 {}
C {sg13g2_pr/npn13G2.sym} 0 1140 0 0 {name=Qm2_0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1110 0 1 {name=l57 lab=CP}
C {lab_pin.sym} -20 1140 0 0 {name=l58 lab=INN}
C {lab_pin.sym} 20 1170 0 1 {name=l59 lab=E2}
C {lab_pin.sym} 20 1140 0 1 {name=l60 lab=VEE}
T {pair unit, 0.25 mA} 45 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 1140 0 0 {name=Qm2_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 1110 0 1 {name=l61 lab=CP}
C {lab_pin.sym} 400 1140 0 0 {name=l62 lab=INN}
C {lab_pin.sym} 440 1170 0 1 {name=l63 lab=E2}
C {lab_pin.sym} 440 1140 0 1 {name=l64 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 840 1140 0 0 {name=Qm2_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 1110 0 1 {name=l65 lab=CP}
C {lab_pin.sym} 820 1140 0 0 {name=l66 lab=INN}
C {lab_pin.sym} 860 1170 0 1 {name=l67 lab=E2}
C {lab_pin.sym} 860 1140 0 1 {name=l68 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1260 1140 0 0 {name=Qm2_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1280 1110 0 1 {name=l69 lab=CP}
C {lab_pin.sym} 1240 1140 0 0 {name=l70 lab=INN}
C {lab_pin.sym} 1280 1170 0 1 {name=l71 lab=E2}
C {lab_pin.sym} 1280 1140 0 1 {name=l72 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1680 1140 0 0 {name=Qm2_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1700 1110 0 1 {name=l73 lab=CP}
C {lab_pin.sym} 1660 1140 0 0 {name=l74 lab=INN}
C {lab_pin.sym} 1700 1170 0 1 {name=l75 lab=E2}
C {lab_pin.sym} 1700 1140 0 1 {name=l76 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 2100 1140 0 0 {name=Qm2_5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 1110 0 1 {name=l77 lab=CP}
C {lab_pin.sym} 2080 1140 0 0 {name=l78 lab=INN}
C {lab_pin.sym} 2120 1170 0 1 {name=l79 lab=E2}
C {lab_pin.sym} 2120 1140 0 1 {name=l80 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 0 1400 0 0 {name=Qm2_6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1370 0 1 {name=l81 lab=CP}
C {lab_pin.sym} -20 1400 0 0 {name=l82 lab=INN}
C {lab_pin.sym} 20 1430 0 1 {name=l83 lab=E2}
C {lab_pin.sym} 20 1400 0 1 {name=l84 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 420 1400 0 0 {name=Qm2_7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 1370 0 1 {name=l85 lab=CP}
C {lab_pin.sym} 400 1400 0 0 {name=l86 lab=INN}
C {lab_pin.sym} 440 1430 0 1 {name=l87 lab=E2}
C {lab_pin.sym} 440 1400 0 1 {name=l88 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 840 1400 0 0 {name=Qm2_8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 1370 0 1 {name=l89 lab=CP}
C {lab_pin.sym} 820 1400 0 0 {name=l90 lab=INN}
C {lab_pin.sym} 860 1430 0 1 {name=l91 lab=E2}
C {lab_pin.sym} 860 1400 0 1 {name=l92 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1260 1400 0 0 {name=Qm2_9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1280 1370 0 1 {name=l93 lab=CP}
C {lab_pin.sym} 1240 1400 0 0 {name=l94 lab=INN}
C {lab_pin.sym} 1280 1430 0 1 {name=l95 lab=E2}
C {lab_pin.sym} 1280 1400 0 1 {name=l96 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1680 1400 0 0 {name=Qs2_0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1700 1370 0 1 {name=l97 lab=S2}
C {lab_pin.sym} 1660 1400 0 0 {name=l98 lab=INN}
C {lab_pin.sym} 1700 1430 0 1 {name=l99 lab=E2}
C {lab_pin.sym} 1700 1400 0 1 {name=l100 lab=VEE}
T {sense unit, f = 1/6} 1725 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 1400 0 0 {name=Qs2_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 1370 0 1 {name=l101 lab=S2}
C {lab_pin.sym} 2080 1400 0 0 {name=l102 lab=INN}
C {lab_pin.sym} 2120 1430 0 1 {name=l103 lab=E2}
C {lab_pin.sym} 2120 1400 0 1 {name=l104 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 0 1660 0 0 {name=Qd2_0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1630 0 1 {name=l105 lab=VCC}
C {lab_pin.sym} -20 1660 0 0 {name=l106 lab=VCC}
C {lab_pin.sym} 20 1690 0 1 {name=l107 lab=S2}
C {lab_pin.sym} 20 1660 0 1 {name=l108 lab=VEE}
T {replica diode at pair density} 45 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 1660 0 0 {name=Qd2_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 1630 0 1 {name=l109 lab=VCC}
C {lab_pin.sym} 400 1660 0 0 {name=l110 lab=VCC}
C {lab_pin.sym} 440 1690 0 1 {name=l111 lab=S2}
C {lab_pin.sym} 440 1660 0 1 {name=l112 lab=VEE}
T {---- correction loop side 1 ----} 0 1810 0 0 0.35 0.35 {}
C {sg13g2_pr/npn13G2.sym} 0 2000 0 0 {name=Qc1_0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1970 0 1 {name=l113 lab=Y1}
C {lab_pin.sym} -20 2000 0 0 {name=l114 lab=S1}
C {lab_pin.sym} 20 2030 0 1 {name=l115 lab=EC1}
C {lab_pin.sym} 20 2000 0 1 {name=l116 lab=VEE}
T {converter, 1 mA set by the loop} 45 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 2000 0 0 {name=Qc1_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 1970 0 1 {name=l117 lab=Y1}
C {lab_pin.sym} 400 2000 0 0 {name=l118 lab=S1}
C {lab_pin.sym} 440 2030 0 1 {name=l119 lab=EC1}
C {lab_pin.sym} 440 2000 0 1 {name=l120 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 840 2000 0 0 {name=Qc1_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 1970 0 1 {name=l121 lab=Y1}
C {lab_pin.sym} 820 2000 0 0 {name=l122 lab=S1}
C {lab_pin.sym} 860 2030 0 1 {name=l123 lab=EC1}
C {lab_pin.sym} 860 2000 0 1 {name=l124 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1260 2000 0 0 {name=Qc1_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1280 1970 0 1 {name=l125 lab=Y1}
C {lab_pin.sym} 1240 2000 0 0 {name=l126 lab=S1}
C {lab_pin.sym} 1280 2030 0 1 {name=l127 lab=EC1}
C {lab_pin.sym} 1280 2000 0 1 {name=l128 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1680 2000 0 0 {name=Qf1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1700 1970 0 1 {name=l129 lab=FD1}
C {lab_pin.sym} 1660 2000 0 0 {name=l130 lab=Y1}
C {lab_pin.sym} 1700 2030 0 1 {name=l131 lab=GT1}
C {lab_pin.sym} 1700 2000 0 1 {name=l132 lab=VEE}
T {gate driver into the tail gates} 1725 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 2000 0 0 {name=Rfd1 w=2e-6 l=2.062e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1970 0 0 {name=l133 lab=VCC}
C {lab_pin.sym} 2100 2030 0 0 {name=l134 lab=FD1}
T {drops 0.3 V, Vce under 1.5 V} 2145 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2260 0 0 {name=Mf1 l=1u w=40u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2230 0 1 {name=l135 lab=GT1}
C {lab_pin.sym} -20 2260 0 0 {name=l136 lab=NB_CORE}
C {lab_pin.sym} 20 2290 0 1 {name=l137 lab=VEE}
C {lab_pin.sym} 20 2260 0 1 {name=l138 lab=VEE}
T {driver sink, 10 units} 45 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2260 0 0 {name=Mp1 l=0.45u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2230 0 1 {name=l139 lab=VCC}
C {lab_pin.sym} 400 2260 0 0 {name=l140 lab=PB}
C {lab_pin.sym} 440 2290 0 1 {name=l141 lab=Y1}
C {lab_pin.sym} 440 2260 0 1 {name=l142 lab=VCC}
T {loop current = one tail finger} 465 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2260 0 0 {name=Mt1_0 l=0.45u w=20u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2230 0 1 {name=l143 lab=E1}
C {lab_pin.sym} 820 2260 0 0 {name=l144 lab=GT1}
C {lab_pin.sym} 860 2290 0 1 {name=l145 lab=VEE}
C {lab_pin.sym} 860 2260 0 1 {name=l146 lab=VEE}
T {tail, 3 x 1 mA, Vds down to 0.35 V} 885 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2260 0 0 {name=Mt1_1 l=0.45u w=20u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2230 0 1 {name=l147 lab=E1}
C {lab_pin.sym} 1240 2260 0 0 {name=l148 lab=GT1}
C {lab_pin.sym} 1280 2290 0 1 {name=l149 lab=VEE}
C {lab_pin.sym} 1280 2260 0 1 {name=l150 lab=VEE}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2260 0 0 {name=Mt1_2 l=0.45u w=20u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2230 0 1 {name=l151 lab=E1}
C {lab_pin.sym} 1660 2260 0 0 {name=l152 lab=GT1}
C {lab_pin.sym} 1700 2290 0 1 {name=l153 lab=VEE}
C {lab_pin.sym} 1700 2260 0 1 {name=l154 lab=VEE}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2260 0 0 {name=Mr1 l=0.45u w=20u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2230 0 1 {name=l155 lab=EC1}
C {lab_pin.sym} 2080 2260 0 0 {name=l156 lab=GT1}
C {lab_pin.sym} 2120 2290 0 1 {name=l157 lab=VEE}
C {lab_pin.sym} 2120 2260 0 1 {name=l158 lab=VEE}
T {replica of one tail finger} 2145 2300 0 0 0.2 0.2 {}
T {---- correction loop side 2 ----} 0 2410 0 0 0.35 0.35 {}
C {sg13g2_pr/npn13G2.sym} 0 2600 0 0 {name=Qc2_0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 2570 0 1 {name=l159 lab=Y2}
C {lab_pin.sym} -20 2600 0 0 {name=l160 lab=S2}
C {lab_pin.sym} 20 2630 0 1 {name=l161 lab=EC2}
C {lab_pin.sym} 20 2600 0 1 {name=l162 lab=VEE}
T {converter, 1 mA set by the loop} 45 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 2600 0 0 {name=Qc2_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 2570 0 1 {name=l163 lab=Y2}
C {lab_pin.sym} 400 2600 0 0 {name=l164 lab=S2}
C {lab_pin.sym} 440 2630 0 1 {name=l165 lab=EC2}
C {lab_pin.sym} 440 2600 0 1 {name=l166 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 840 2600 0 0 {name=Qc2_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 2570 0 1 {name=l167 lab=Y2}
C {lab_pin.sym} 820 2600 0 0 {name=l168 lab=S2}
C {lab_pin.sym} 860 2630 0 1 {name=l169 lab=EC2}
C {lab_pin.sym} 860 2600 0 1 {name=l170 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1260 2600 0 0 {name=Qc2_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1280 2570 0 1 {name=l171 lab=Y2}
C {lab_pin.sym} 1240 2600 0 0 {name=l172 lab=S2}
C {lab_pin.sym} 1280 2630 0 1 {name=l173 lab=EC2}
C {lab_pin.sym} 1280 2600 0 1 {name=l174 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1680 2600 0 0 {name=Qf2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1700 2570 0 1 {name=l175 lab=FD2}
C {lab_pin.sym} 1660 2600 0 0 {name=l176 lab=Y2}
C {lab_pin.sym} 1700 2630 0 1 {name=l177 lab=GT2}
C {lab_pin.sym} 1700 2600 0 1 {name=l178 lab=VEE}
T {gate driver into the tail gates} 1725 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 2600 0 0 {name=Rfd2 w=2e-6 l=2.062e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 2570 0 0 {name=l179 lab=VCC}
C {lab_pin.sym} 2100 2630 0 0 {name=l180 lab=FD2}
T {drops 0.3 V, Vce under 1.5 V} 2145 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2860 0 0 {name=Mf2 l=1u w=40u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2830 0 1 {name=l181 lab=GT2}
C {lab_pin.sym} -20 2860 0 0 {name=l182 lab=NB_CORE}
C {lab_pin.sym} 20 2890 0 1 {name=l183 lab=VEE}
C {lab_pin.sym} 20 2860 0 1 {name=l184 lab=VEE}
T {driver sink, 10 units} 45 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2860 0 0 {name=Mp2 l=0.45u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2830 0 1 {name=l185 lab=VCC}
C {lab_pin.sym} 400 2860 0 0 {name=l186 lab=PB}
C {lab_pin.sym} 440 2890 0 1 {name=l187 lab=Y2}
C {lab_pin.sym} 440 2860 0 1 {name=l188 lab=VCC}
T {loop current = one tail finger} 465 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2860 0 0 {name=Mt2_0 l=0.45u w=20u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2830 0 1 {name=l189 lab=E2}
C {lab_pin.sym} 820 2860 0 0 {name=l190 lab=GT2}
C {lab_pin.sym} 860 2890 0 1 {name=l191 lab=VEE}
C {lab_pin.sym} 860 2860 0 1 {name=l192 lab=VEE}
T {tail, 3 x 1 mA, Vds down to 0.35 V} 885 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2860 0 0 {name=Mt2_1 l=0.45u w=20u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2830 0 1 {name=l193 lab=E2}
C {lab_pin.sym} 1240 2860 0 0 {name=l194 lab=GT2}
C {lab_pin.sym} 1280 2890 0 1 {name=l195 lab=VEE}
C {lab_pin.sym} 1280 2860 0 1 {name=l196 lab=VEE}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2860 0 0 {name=Mt2_2 l=0.45u w=20u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2830 0 1 {name=l197 lab=E2}
C {lab_pin.sym} 1660 2860 0 0 {name=l198 lab=GT2}
C {lab_pin.sym} 1700 2890 0 1 {name=l199 lab=VEE}
C {lab_pin.sym} 1700 2860 0 1 {name=l200 lab=VEE}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2860 0 0 {name=Mr2 l=0.45u w=20u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2830 0 1 {name=l201 lab=EC2}
C {lab_pin.sym} 2080 2860 0 0 {name=l202 lab=GT2}
C {lab_pin.sym} 2120 2890 0 1 {name=l203 lab=VEE}
C {lab_pin.sym} 2120 2860 0 1 {name=l204 lab=VEE}
T {replica of one tail finger} 2145 2900 0 0 0.2 0.2 {}
T {---- loads and loop bias ----} 0 3010 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 0 3200 0 0 {name=Rc1 w=8e-6 l=4.397e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3170 0 0 {name=l205 lab=VTOP}
C {lab_pin.sym} 0 3230 0 0 {name=l206 lab=CN}
T {Rc 150 ohm} 45 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 3200 0 0 {name=Rc2 w=8e-6 l=4.397e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 3170 0 0 {name=l207 lab=VTOP}
C {lab_pin.sym} 420 3230 0 0 {name=l208 lab=CP}
T {Rc 150 ohm} 465 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 3200 0 0 {name=Mpb l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 3170 0 1 {name=l209 lab=VCC}
C {lab_pin.sym} 820 3200 0 0 {name=l210 lab=PB}
C {lab_pin.sym} 860 3230 0 1 {name=l211 lab=PB}
C {lab_pin.sym} 860 3200 0 1 {name=l212 lab=VCC}
T {loop current mirror, 0.2 mA} 885 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3200 0 0 {name=Mnb l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3170 0 1 {name=l213 lab=PB}
C {lab_pin.sym} 1240 3200 0 0 {name=l214 lab=NB_CORE}
C {lab_pin.sym} 1280 3230 0 1 {name=l215 lab=VEE}
C {lab_pin.sym} 1280 3200 0 1 {name=l216 lab=VEE}
T {2 units of NB_CORE} 1305 3240 0 0 0.2 0.2 {}
T {---- degeneration ladder and replica ----} 0 3350 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 0 3540 0 0 {name=Re0 w=8e-6 l=7.946e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3510 0 0 {name=l217 lab=E1}
C {lab_pin.sym} 0 3570 0 0 {name=l218 lab=E2}
T {Re code 0, 264 ohm} 45 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 3540 0 0 {name=Rr0 w=0.5e-6 l=0.883e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 3510 0 0 {name=l219 lab=EC1}
C {lab_pin.sym} 420 3570 0 0 {name=l220 lab=EC2}
T {replica, 3 x} 465 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 3540 0 0 {name=Ra1 w=8e-6 l=5.566e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 3510 0 0 {name=l221 lab=E1}
C {lab_pin.sym} 840 3570 0 0 {name=l222 lab=LA1}
T {branch 1: 938 ohm} 885 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 3540 0 0 {name=Rb1 w=8e-6 l=5.566e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 3510 0 0 {name=l223 lab=LB1}
C {lab_pin.sym} 1260 3570 0 0 {name=l224 lab=E2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 3540 0 0 {name=Ms1 l=0.45u w=10.66u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 3510 0 1 {name=l225 lab=LA1}
C {lab_pin.sym} 1660 3540 0 0 {name=l226 lab=SW1}
C {lab_pin.sym} 1700 3570 0 1 {name=l227 lab=LB1}
C {lab_pin.sym} 1700 3540 0 1 {name=l228 lab=VEE}
T {switch 563 ohm at VGON} 1725 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 3540 0 0 {name=Rra1 w=0.5e-6 l=0.549e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 3510 0 0 {name=l229 lab=EC1}
C {lab_pin.sym} 2100 3570 0 0 {name=l230 lab=RA1}
T {replica branch, 3 x} 2145 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3800 0 0 {name=Rrb1 w=0.5e-6 l=0.549e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3770 0 0 {name=l231 lab=RB1}
C {lab_pin.sym} 0 3830 0 0 {name=l232 lab=EC2}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3800 0 0 {name=Mrs1 l=0.45u w=4.62u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3770 0 1 {name=l233 lab=RA1}
C {lab_pin.sym} 400 3800 0 0 {name=l234 lab=SW1}
C {lab_pin.sym} 440 3830 0 1 {name=l235 lab=RB1}
C {lab_pin.sym} 440 3800 0 1 {name=l236 lab=VEE}
T {replica switch} 465 3840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 3800 0 0 {name=Ra2 w=8e-6 l=4.316e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 3770 0 0 {name=l237 lab=E1}
C {lab_pin.sym} 840 3830 0 0 {name=l238 lab=LA2}
T {branch 2: 737 ohm} 885 3840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 3800 0 0 {name=Rb2 w=8e-6 l=4.316e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 3770 0 0 {name=l239 lab=LB2}
C {lab_pin.sym} 1260 3830 0 0 {name=l240 lab=E2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 3800 0 0 {name=Ms2 l=0.45u w=13.57u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 3770 0 1 {name=l241 lab=LA2}
C {lab_pin.sym} 1660 3800 0 0 {name=l242 lab=SW2}
C {lab_pin.sym} 1700 3830 0 1 {name=l243 lab=LB2}
C {lab_pin.sym} 1700 3800 0 1 {name=l244 lab=VEE}
T {switch 442 ohm at VGON} 1725 3840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 3800 0 0 {name=Rra2 w=1e-6 l=1.018e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 3770 0 0 {name=l245 lab=EC1}
C {lab_pin.sym} 2100 3830 0 0 {name=l246 lab=RA2}
T {replica branch, 3 x} 2145 3840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 4060 0 0 {name=Rrb2 w=1e-6 l=1.018e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4030 0 0 {name=l247 lab=RB2}
C {lab_pin.sym} 0 4090 0 0 {name=l248 lab=EC2}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 4060 0 0 {name=Mrs2 l=0.45u w=5.88u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 4030 0 1 {name=l249 lab=RA2}
C {lab_pin.sym} 400 4060 0 0 {name=l250 lab=SW2}
C {lab_pin.sym} 440 4090 0 1 {name=l251 lab=RB2}
C {lab_pin.sym} 440 4060 0 1 {name=l252 lab=VEE}
T {replica switch} 465 4100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 4060 0 0 {name=Ra3 w=8e-6 l=3.301e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 4030 0 0 {name=l253 lab=E1}
C {lab_pin.sym} 840 4090 0 0 {name=l254 lab=LA3}
T {branch 3: 574 ohm} 885 4100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 4060 0 0 {name=Rb3 w=8e-6 l=3.301e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 4030 0 0 {name=l255 lab=LB3}
C {lab_pin.sym} 1260 4090 0 0 {name=l256 lab=E2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 4060 0 0 {name=Ms3 l=0.45u w=17.42u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 4030 0 1 {name=l257 lab=LA3}
C {lab_pin.sym} 1660 4060 0 0 {name=l258 lab=SW3}
C {lab_pin.sym} 1700 4090 0 1 {name=l259 lab=LB3}
C {lab_pin.sym} 1700 4060 0 1 {name=l260 lab=VEE}
T {switch 344 ohm at VGON} 1725 4100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 4060 0 0 {name=Rra3 w=8e-6 l=7.767e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 4030 0 0 {name=l261 lab=EC1}
C {lab_pin.sym} 2100 4090 0 0 {name=l262 lab=RA3}
T {replica branch, 3 x} 2145 4100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 4320 0 0 {name=Rrb3 w=8e-6 l=7.767e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4290 0 0 {name=l263 lab=RB3}
C {lab_pin.sym} 0 4350 0 0 {name=l264 lab=EC2}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 4320 0 0 {name=Mrs3 l=0.45u w=7.55u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 4290 0 1 {name=l265 lab=RA3}
C {lab_pin.sym} 400 4320 0 0 {name=l266 lab=SW3}
C {lab_pin.sym} 440 4350 0 1 {name=l267 lab=RB3}
C {lab_pin.sym} 440 4320 0 1 {name=l268 lab=VEE}
T {replica switch} 465 4360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 4320 0 0 {name=Ra4 w=8e-6 l=2.457e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 4290 0 0 {name=l269 lab=E1}
C {lab_pin.sym} 840 4350 0 0 {name=l270 lab=LA4}
T {branch 4: 438 ohm} 885 4360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 4320 0 0 {name=Rb4 w=8e-6 l=2.457e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 4290 0 0 {name=l271 lab=LB4}
C {lab_pin.sym} 1260 4350 0 0 {name=l272 lab=E2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 4320 0 0 {name=Ms4 l=0.45u w=22.81u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 4290 0 1 {name=l273 lab=LA4}
C {lab_pin.sym} 1660 4320 0 0 {name=l274 lab=SW4}
C {lab_pin.sym} 1700 4350 0 1 {name=l275 lab=LB4}
C {lab_pin.sym} 1700 4320 0 1 {name=l276 lab=VEE}
T {switch 263 ohm at VGON} 1725 4360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 4320 0 0 {name=Rra4 w=8e-6 l=5.869e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 4290 0 0 {name=l277 lab=EC1}
C {lab_pin.sym} 2100 4350 0 0 {name=l278 lab=RA4}
T {replica branch, 3 x} 2145 4360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 4580 0 0 {name=Rrb4 w=8e-6 l=5.869e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4550 0 0 {name=l279 lab=RB4}
C {lab_pin.sym} 0 4610 0 0 {name=l280 lab=EC2}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 4580 0 0 {name=Mrs4 l=0.45u w=9.88u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 4550 0 1 {name=l281 lab=RA4}
C {lab_pin.sym} 400 4580 0 0 {name=l282 lab=SW4}
C {lab_pin.sym} 440 4610 0 1 {name=l283 lab=RB4}
C {lab_pin.sym} 440 4580 0 1 {name=l284 lab=VEE}
T {replica switch} 465 4620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 4580 0 0 {name=Ra5 w=8e-6 l=1.794e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 4550 0 0 {name=l285 lab=E1}
C {lab_pin.sym} 840 4610 0 0 {name=l286 lab=LA5}
T {branch 5: 332 ohm} 885 4620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 4580 0 0 {name=Rb5 w=8e-6 l=1.794e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 4550 0 0 {name=l287 lab=LB5}
C {lab_pin.sym} 1260 4610 0 0 {name=l288 lab=E2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 4580 0 0 {name=Ms5 l=0.45u w=30.13u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 4550 0 1 {name=l289 lab=LA5}
C {lab_pin.sym} 1660 4580 0 0 {name=l290 lab=SW5}
C {lab_pin.sym} 1700 4610 0 1 {name=l291 lab=LB5}
C {lab_pin.sym} 1700 4580 0 1 {name=l292 lab=VEE}
T {switch 199 ohm at VGON} 1725 4620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 4580 0 0 {name=Rra5 w=8e-6 l=4.377e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 4550 0 0 {name=l293 lab=EC1}
C {lab_pin.sym} 2100 4610 0 0 {name=l294 lab=RA5}
T {replica branch, 3 x} 2145 4620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 4840 0 0 {name=Rrb5 w=8e-6 l=4.377e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4810 0 0 {name=l295 lab=RB5}
C {lab_pin.sym} 0 4870 0 0 {name=l296 lab=EC2}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 4840 0 0 {name=Mrs5 l=0.45u w=13.06u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 4810 0 1 {name=l297 lab=RA5}
C {lab_pin.sym} 400 4840 0 0 {name=l298 lab=SW5}
C {lab_pin.sym} 440 4870 0 1 {name=l299 lab=RB5}
C {lab_pin.sym} 440 4840 0 1 {name=l300 lab=VEE}
T {replica switch} 465 4880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 4840 0 0 {name=Ra6 w=8e-6 l=1.261e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 4810 0 0 {name=l301 lab=E1}
C {lab_pin.sym} 840 4870 0 0 {name=l302 lab=LA6}
T {branch 6: 246 ohm} 885 4880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 4840 0 0 {name=Rb6 w=8e-6 l=1.261e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 4810 0 0 {name=l303 lab=LB6}
C {lab_pin.sym} 1260 4870 0 0 {name=l304 lab=E2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 4840 0 0 {name=Ms6 l=0.45u w=40.61u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 4810 0 1 {name=l305 lab=LA6}
C {lab_pin.sym} 1660 4840 0 0 {name=l306 lab=SW6}
C {lab_pin.sym} 1700 4870 0 1 {name=l307 lab=LB6}
C {lab_pin.sym} 1700 4840 0 1 {name=l308 lab=VEE}
T {switch 148 ohm at VGON} 1725 4880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 4840 0 0 {name=Rra6 w=8e-6 l=3.177e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 4810 0 0 {name=l309 lab=EC1}
C {lab_pin.sym} 2100 4870 0 0 {name=l310 lab=RA6}
T {replica branch, 3 x} 2145 4880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 5100 0 0 {name=Rrb6 w=8e-6 l=3.177e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 5070 0 0 {name=l311 lab=RB6}
C {lab_pin.sym} 0 5130 0 0 {name=l312 lab=EC2}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 5100 0 0 {name=Mrs6 l=0.45u w=17.6u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 5070 0 1 {name=l313 lab=RA6}
C {lab_pin.sym} 400 5100 0 0 {name=l314 lab=SW6}
C {lab_pin.sym} 440 5130 0 1 {name=l315 lab=RB6}
C {lab_pin.sym} 440 5100 0 1 {name=l316 lab=VEE}
T {replica switch} 465 5140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 5100 0 0 {name=Ra7 w=8e-6 l=0.850e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 5070 0 0 {name=l317 lab=E1}
C {lab_pin.sym} 840 5130 0 0 {name=l318 lab=LA7}
T {branch 7: 180 ohm} 885 5140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 5100 0 0 {name=Rb7 w=8e-6 l=0.850e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 5070 0 0 {name=l319 lab=LB7}
C {lab_pin.sym} 1260 5130 0 0 {name=l320 lab=E2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 5100 0 0 {name=Ms7 l=0.45u w=55.49u ng=11 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 5070 0 1 {name=l321 lab=LA7}
C {lab_pin.sym} 1660 5100 0 0 {name=l322 lab=SW7}
C {lab_pin.sym} 1700 5130 0 1 {name=l323 lab=LB7}
C {lab_pin.sym} 1700 5100 0 1 {name=l324 lab=VEE}
T {switch 108 ohm at VGON} 1725 5140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 5100 0 0 {name=Rra7 w=8e-6 l=2.252e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 5070 0 0 {name=l325 lab=EC1}
C {lab_pin.sym} 2100 5130 0 0 {name=l326 lab=RA7}
T {replica branch, 3 x} 2145 5140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 5360 0 0 {name=Rrb7 w=8e-6 l=2.252e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 5330 0 0 {name=l327 lab=RB7}
C {lab_pin.sym} 0 5390 0 0 {name=l328 lab=EC2}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 5360 0 0 {name=Mrs7 l=0.45u w=24.05u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 5330 0 1 {name=l329 lab=RA7}
C {lab_pin.sym} 400 5360 0 0 {name=l330 lab=SW7}
C {lab_pin.sym} 440 5390 0 1 {name=l331 lab=RB7}
C {lab_pin.sym} 440 5360 0 1 {name=l332 lab=VEE}
T {replica switch} 465 5400 0 0 0.2 0.2 {}
T {---- switch drivers ----} 0 5510 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 5700 0 0 {name=Mi1n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5670 0 1 {name=l333 lab=GB1}
C {lab_pin.sym} -20 5700 0 0 {name=l334 lab=G0}
C {lab_pin.sym} 20 5730 0 1 {name=l335 lab=VEE}
C {lab_pin.sym} 20 5700 0 1 {name=l336 lab=VEE}
T {input inverter} 45 5740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 5700 0 0 {name=Mi1p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 5670 0 1 {name=l337 lab=VCC}
C {lab_pin.sym} 400 5700 0 0 {name=l338 lab=G0}
C {lab_pin.sym} 440 5730 0 1 {name=l339 lab=GB1}
C {lab_pin.sym} 440 5700 0 1 {name=l340 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 5700 0 0 {name=Mo1n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 5670 0 1 {name=l341 lab=SW1}
C {lab_pin.sym} 820 5700 0 0 {name=l342 lab=GB1}
C {lab_pin.sym} 860 5730 0 1 {name=l343 lab=VEE}
C {lab_pin.sym} 860 5700 0 1 {name=l344 lab=VEE}
T {output on VGON} 885 5740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 5700 0 0 {name=Mo1p l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 5670 0 1 {name=l345 lab=VGON}
C {lab_pin.sym} 1240 5700 0 0 {name=l346 lab=GB1}
C {lab_pin.sym} 1280 5730 0 1 {name=l347 lab=SW1}
C {lab_pin.sym} 1280 5700 0 1 {name=l348 lab=VGON}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 5700 0 0 {name=Mi2n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 5670 0 1 {name=l349 lab=GB2}
C {lab_pin.sym} 1660 5700 0 0 {name=l350 lab=G1}
C {lab_pin.sym} 1700 5730 0 1 {name=l351 lab=VEE}
C {lab_pin.sym} 1700 5700 0 1 {name=l352 lab=VEE}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 5700 0 0 {name=Mi2p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 5670 0 1 {name=l353 lab=VCC}
C {lab_pin.sym} 2080 5700 0 0 {name=l354 lab=G1}
C {lab_pin.sym} 2120 5730 0 1 {name=l355 lab=GB2}
C {lab_pin.sym} 2120 5700 0 1 {name=l356 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 5960 0 0 {name=Mo2n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5930 0 1 {name=l357 lab=SW2}
C {lab_pin.sym} -20 5960 0 0 {name=l358 lab=GB2}
C {lab_pin.sym} 20 5990 0 1 {name=l359 lab=VEE}
C {lab_pin.sym} 20 5960 0 1 {name=l360 lab=VEE}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 5960 0 0 {name=Mo2p l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 5930 0 1 {name=l361 lab=VGON}
C {lab_pin.sym} 400 5960 0 0 {name=l362 lab=GB2}
C {lab_pin.sym} 440 5990 0 1 {name=l363 lab=SW2}
C {lab_pin.sym} 440 5960 0 1 {name=l364 lab=VGON}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 5960 0 0 {name=Mi3n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 5930 0 1 {name=l365 lab=GB3}
C {lab_pin.sym} 820 5960 0 0 {name=l366 lab=G2}
C {lab_pin.sym} 860 5990 0 1 {name=l367 lab=VEE}
C {lab_pin.sym} 860 5960 0 1 {name=l368 lab=VEE}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 5960 0 0 {name=Mi3p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 5930 0 1 {name=l369 lab=VCC}
C {lab_pin.sym} 1240 5960 0 0 {name=l370 lab=G2}
C {lab_pin.sym} 1280 5990 0 1 {name=l371 lab=GB3}
C {lab_pin.sym} 1280 5960 0 1 {name=l372 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 5960 0 0 {name=Mo3n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 5930 0 1 {name=l373 lab=SW3}
C {lab_pin.sym} 1660 5960 0 0 {name=l374 lab=GB3}
C {lab_pin.sym} 1700 5990 0 1 {name=l375 lab=VEE}
C {lab_pin.sym} 1700 5960 0 1 {name=l376 lab=VEE}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 5960 0 0 {name=Mo3p l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 5930 0 1 {name=l377 lab=VGON}
C {lab_pin.sym} 2080 5960 0 0 {name=l378 lab=GB3}
C {lab_pin.sym} 2120 5990 0 1 {name=l379 lab=SW3}
C {lab_pin.sym} 2120 5960 0 1 {name=l380 lab=VGON}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 6220 0 0 {name=Mi4n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 6190 0 1 {name=l381 lab=GB4}
C {lab_pin.sym} -20 6220 0 0 {name=l382 lab=G3}
C {lab_pin.sym} 20 6250 0 1 {name=l383 lab=VEE}
C {lab_pin.sym} 20 6220 0 1 {name=l384 lab=VEE}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 6220 0 0 {name=Mi4p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 6190 0 1 {name=l385 lab=VCC}
C {lab_pin.sym} 400 6220 0 0 {name=l386 lab=G3}
C {lab_pin.sym} 440 6250 0 1 {name=l387 lab=GB4}
C {lab_pin.sym} 440 6220 0 1 {name=l388 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 6220 0 0 {name=Mo4n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 6190 0 1 {name=l389 lab=SW4}
C {lab_pin.sym} 820 6220 0 0 {name=l390 lab=GB4}
C {lab_pin.sym} 860 6250 0 1 {name=l391 lab=VEE}
C {lab_pin.sym} 860 6220 0 1 {name=l392 lab=VEE}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 6220 0 0 {name=Mo4p l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 6190 0 1 {name=l393 lab=VGON}
C {lab_pin.sym} 1240 6220 0 0 {name=l394 lab=GB4}
C {lab_pin.sym} 1280 6250 0 1 {name=l395 lab=SW4}
C {lab_pin.sym} 1280 6220 0 1 {name=l396 lab=VGON}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 6220 0 0 {name=Mi5n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 6190 0 1 {name=l397 lab=GB5}
C {lab_pin.sym} 1660 6220 0 0 {name=l398 lab=G4}
C {lab_pin.sym} 1700 6250 0 1 {name=l399 lab=VEE}
C {lab_pin.sym} 1700 6220 0 1 {name=l400 lab=VEE}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 6220 0 0 {name=Mi5p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 6190 0 1 {name=l401 lab=VCC}
C {lab_pin.sym} 2080 6220 0 0 {name=l402 lab=G4}
C {lab_pin.sym} 2120 6250 0 1 {name=l403 lab=GB5}
C {lab_pin.sym} 2120 6220 0 1 {name=l404 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 6480 0 0 {name=Mo5n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 6450 0 1 {name=l405 lab=SW5}
C {lab_pin.sym} -20 6480 0 0 {name=l406 lab=GB5}
C {lab_pin.sym} 20 6510 0 1 {name=l407 lab=VEE}
C {lab_pin.sym} 20 6480 0 1 {name=l408 lab=VEE}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 6480 0 0 {name=Mo5p l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 6450 0 1 {name=l409 lab=VGON}
C {lab_pin.sym} 400 6480 0 0 {name=l410 lab=GB5}
C {lab_pin.sym} 440 6510 0 1 {name=l411 lab=SW5}
C {lab_pin.sym} 440 6480 0 1 {name=l412 lab=VGON}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 6480 0 0 {name=Mi6n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 6450 0 1 {name=l413 lab=GB6}
C {lab_pin.sym} 820 6480 0 0 {name=l414 lab=G5}
C {lab_pin.sym} 860 6510 0 1 {name=l415 lab=VEE}
C {lab_pin.sym} 860 6480 0 1 {name=l416 lab=VEE}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 6480 0 0 {name=Mi6p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 6450 0 1 {name=l417 lab=VCC}
C {lab_pin.sym} 1240 6480 0 0 {name=l418 lab=G5}
C {lab_pin.sym} 1280 6510 0 1 {name=l419 lab=GB6}
C {lab_pin.sym} 1280 6480 0 1 {name=l420 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 6480 0 0 {name=Mo6n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 6450 0 1 {name=l421 lab=SW6}
C {lab_pin.sym} 1660 6480 0 0 {name=l422 lab=GB6}
C {lab_pin.sym} 1700 6510 0 1 {name=l423 lab=VEE}
C {lab_pin.sym} 1700 6480 0 1 {name=l424 lab=VEE}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 6480 0 0 {name=Mo6p l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 6450 0 1 {name=l425 lab=VGON}
C {lab_pin.sym} 2080 6480 0 0 {name=l426 lab=GB6}
C {lab_pin.sym} 2120 6510 0 1 {name=l427 lab=SW6}
C {lab_pin.sym} 2120 6480 0 1 {name=l428 lab=VGON}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 6740 0 0 {name=Mi7n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 6710 0 1 {name=l429 lab=GB7}
C {lab_pin.sym} -20 6740 0 0 {name=l430 lab=G6}
C {lab_pin.sym} 20 6770 0 1 {name=l431 lab=VEE}
C {lab_pin.sym} 20 6740 0 1 {name=l432 lab=VEE}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 6740 0 0 {name=Mi7p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 6710 0 1 {name=l433 lab=VCC}
C {lab_pin.sym} 400 6740 0 0 {name=l434 lab=G6}
C {lab_pin.sym} 440 6770 0 1 {name=l435 lab=GB7}
C {lab_pin.sym} 440 6740 0 1 {name=l436 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 6740 0 0 {name=Mo7n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 6710 0 1 {name=l437 lab=SW7}
C {lab_pin.sym} 820 6740 0 0 {name=l438 lab=GB7}
C {lab_pin.sym} 860 6770 0 1 {name=l439 lab=VEE}
C {lab_pin.sym} 860 6740 0 1 {name=l440 lab=VEE}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 6740 0 0 {name=Mo7p l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 6710 0 1 {name=l441 lab=VGON}
C {lab_pin.sym} 1240 6740 0 0 {name=l442 lab=GB7}
C {lab_pin.sym} 1280 6770 0 1 {name=l443 lab=SW7}
C {lab_pin.sym} 1280 6740 0 1 {name=l444 lab=VGON}
T {Generated by tools/vga_core_sch.py; edit the generator, not this file.} -400 -220 0 0 0.25 0.25 {}
