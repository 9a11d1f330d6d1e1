v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {-------------------------------------------------------------
vga_cmota.sch  Collector common-mode loop driving VTOP
-------------------------------------------------------------} -600 -420 0 0 0.4 0.4 {}
C {iopin.sym} -560 -240 0 0 {name=p1 lab=VCC}
C {iopin.sym} -560 -200 0 0 {name=p2 lab=VEE}
C {ipin.sym} -560 -160 0 0 {name=p3 lab=INP}
C {ipin.sym} -560 -120 0 0 {name=p4 lab=INN}
C {ipin.sym} -560 -80 0 0 {name=p5 lab=CP}
C {ipin.sym} -560 -40 0 0 {name=p6 lab=CN}
C {ipin.sym} -560 0 0 0 {name=p7 lab=NB_OTA}
C {opin.sym} -560 40 0 0 {name=p8 lab=VTOP}
T {Common-mode sense} -60 -120 0 0 0.30 0.30 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RC1 w=0.5e-6 l=40e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=CP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=SC}
T {20.45k, loads Rc 0.8 %} -60 50 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RC2 w=0.5e-6 l=40e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=CN}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=SC}
T {matches RC1} 140 50 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RB w=0.5e-6 l=207.8e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=SC}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=VEE}
T {ratio 31:3 to RC1||RC2} 340 50 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=RI1 w=0.5e-6 l=40e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -30 0 0 {name=l7 lab=INP}
C {lab_pin.sym} 700 30 0 0 {name=l8 lab=SI}
T {input sense, as RC1} 640 50 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=RI2 w=0.5e-6 l=40e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l9 lab=INN}
C {lab_pin.sym} 900 30 0 0 {name=l10 lab=SI}
T {matches RI1} 840 50 0 0 0.20 0.20 {}
T {RB loads the collector sense so that SC = 31/34 of the collector CM. The loop sets SC = SI,
so the collectors sit 9.68 % above the input CM (150 mV at 1.55 V, 145 to 155 mV over
1.50 to 1.60 V). The offset is a ratio of equal-width rppd and does not drift.} -60 110 0 0 0.20 0.20 {}
T {Proportional path} -60 280 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MD1 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l11 lab=VCC}
C {lab_pin.sym} -20 400 0 0 {name=l12 lab=D1}
C {lab_pin.sym} 20 430 0 1 {name=l13 lab=D1}
C {lab_pin.sym} 20 400 0 1 {name=l14 lab=VCC}
T {balances M1 drain} -60 450 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 400 0 0 {name=MD2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l15 lab=VCC}
C {lab_pin.sym} 280 400 0 0 {name=l16 lab=GP}
C {lab_pin.sym} 320 430 0 1 {name=l17 lab=GP}
C {lab_pin.sym} 320 400 0 1 {name=l18 lab=VCC}
T {mirror input, fT high} 240 450 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 400 0 0 {name=MF l=0.4u w=120u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l19 lab=VCC}
C {lab_pin.sym} 580 400 0 0 {name=l20 lab=GP}
C {lab_pin.sym} 620 430 0 1 {name=l21 lab=VTOP}
C {lab_pin.sym} 620 400 0 1 {name=l22 lab=VCC}
T {30 x MD2, 2.5 mA at fast} 540 450 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 700 0 0 {name=M1 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l23 lab=D1}
C {lab_pin.sym} -20 700 0 0 {name=l24 lab=SC}
C {lab_pin.sym} 20 730 0 1 {name=l25 lab=TP}
C {lab_pin.sym} 20 700 0 1 {name=l26 lab=VEE}
T {small gate load on SC} -60 750 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 700 0 0 {name=M2 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 1 {name=l27 lab=GP}
C {lab_pin.sym} 280 700 0 0 {name=l28 lab=SI}
C {lab_pin.sym} 320 730 0 1 {name=l29 lab=TP}
C {lab_pin.sym} 320 700 0 1 {name=l30 lab=VEE}
T {matches M1} 240 750 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 1000 0 0 {name=MT1 l=1u w=4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 170 970 0 1 {name=l31 lab=TP}
C {lab_pin.sym} 130 1000 0 0 {name=l32 lab=NB_OTA}
C {lab_pin.sym} 170 1030 0 1 {name=l33 lab=VEE}
C {lab_pin.sym} 170 1000 0 1 {name=l34 lab=VEE}
T {two bias units, 200 uA} 90 1050 0 0 0.20 0.20 {}
T {Integral path} 940 280 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 400 0 0 {name=MP3 l=2u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l35 lab=VCC}
C {lab_pin.sym} 980 400 0 0 {name=l36 lab=D3}
C {lab_pin.sym} 1020 430 0 1 {name=l37 lab=D3}
C {lab_pin.sym} 1020 400 0 1 {name=l38 lab=VCC}
T {long L, Vsg near actuator} 940 450 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 400 0 0 {name=MP5 l=2u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l39 lab=VCC}
C {lab_pin.sym} 1280 400 0 0 {name=l40 lab=D3}
C {lab_pin.sym} 1320 430 0 1 {name=l41 lab=GA}
C {lab_pin.sym} 1320 400 0 1 {name=l42 lab=VCC}
T {matches MP3} 1240 450 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 700 0 0 {name=M3 l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 670 0 1 {name=l43 lab=D3}
C {lab_pin.sym} 980 700 0 0 {name=l44 lab=SC}
C {lab_pin.sym} 1020 730 0 1 {name=l45 lab=TI}
C {lab_pin.sym} 1020 700 0 1 {name=l46 lab=VEE}
T {area: 1.7 mV sigma of CM} 940 750 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 700 0 0 {name=M4 l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 670 0 1 {name=l47 lab=GA}
C {lab_pin.sym} 1280 700 0 0 {name=l48 lab=SI}
C {lab_pin.sym} 1320 730 0 1 {name=l49 lab=TI}
C {lab_pin.sym} 1320 700 0 1 {name=l50 lab=VEE}
T {matches M3} 1240 750 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1150 1000 0 0 {name=MT2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 970 0 1 {name=l51 lab=TI}
C {lab_pin.sym} 1130 1000 0 0 {name=l52 lab=NB_OTA}
C {lab_pin.sym} 1170 1030 0 1 {name=l53 lab=VEE}
C {lab_pin.sym} 1170 1000 0 1 {name=l54 lab=VEE}
T {one bias unit, 100 uA} 1090 1050 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 1500 700 0 0 {name=CF model=cap_cmim w=48e-6 l=48e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 670 0 0 {name=l55 lab=VTOP}
C {lab_pin.sym} 1500 730 0 0 {name=l56 lab=GA}
T {3.5 pF, sets crossover} 1440 750 0 0 0.20 0.20 {}
T {Actuator} 1740 280 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 400 0 0 {name=MA l=0.4u w=2000u ng=100 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l57 lab=VCC}
C {lab_pin.sym} 1780 400 0 0 {name=l58 lab=GA}
C {lab_pin.sym} 1820 430 0 1 {name=l59 lab=VTOP}
C {lab_pin.sym} 1820 400 0 1 {name=l60 lab=VCC}
T {9 mA at 0.2 V, GA 1.4 V} 1740 450 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 1800 800 0 0 {name=CM model=cap_cmim w=71e-6 l=71e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1800 770 0 0 {name=l61 lab=VTOP}
C {lab_pin.sym} 1800 830 0 0 {name=l62 lab=VEE}
T {4 x 7.6 pF (PCell limit 8 pF)} 1740 850 0 0 0.20 0.20 {}
T {CF closes the integral path around MA (Miller), so its crossover is gm(M3)/CF and does
not follow the actuator. MF adds a proportional current into VTOP, which CM integrates.
Where MA is in triode (2.375 V) VTOP has no low pole and the integral path alone crosses.} 940 1120 0 0 0.20 0.20 {}
