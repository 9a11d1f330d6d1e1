v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
vga_cmota.sch  Collector common-mode loop driving VTOP
------------------------------------------------------------} 160 -760 0 0 0.4 0.4 {}
C {iopin.sym} 160 -400 0 0 {name=p1 lab=VCC}
C {iopin.sym} 160 400 0 0 {name=p2 lab=VEE}
C {ipin.sym} 160 -260 0 0 {name=p3 lab=INP}
C {ipin.sym} 160 -200 0 0 {name=p4 lab=INN}
C {ipin.sym} 160 0 0 0 {name=p5 lab=CP}
C {ipin.sym} 160 60 0 0 {name=p6 lab=CN}
C {ipin.sym} 760 320 0 0 {name=p7 lab=NB_OTA}
C {opin.sym} 2520 100 0 0 {name=p8 lab=VTOP}
C {sg13g2_pr/rppd.sym} 560 60 0 0 {name=RC1 w=0.5e-6 l=40e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 360 120 0 0 {name=RC2 w=0.5e-6 l=40e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 460 250 0 0 {name=RB w=0.5e-6 l=207.8e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 560 -200 0 0 {name=RI1 w=0.5e-6 l=40e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 360 -140 0 0 {name=RI2 w=0.5e-6 l=40e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -280 0 0 {name=MD1 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -280 0 1 {name=MD2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 -280 0 0 {name=MF l=0.4u w=120u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 180 0 0 {name=M1 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 180 0 1 {name=M2 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 320 0 0 {name=MT1 l=1u w=4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 -280 0 1 {name=MP3 l=2u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 -280 0 0 {name=MP5 l=2u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 180 0 0 {name=M3 l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 180 0 1 {name=M4 l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 320 0 0 {name=MT2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2120 0 0 0 {name=CF model=cap_cmim w=48e-6 l=48e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -280 0 0 {name=MA l=0.4u w=2000u ng=100 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2360 200 0 0 {name=CM model=cap_cmim w=71e-6 l=71e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 560 -110 0 1 {name=l1 lab=SI}
C {lab_pin.sym} 560 140 0 1 {name=l2 lab=SC}
C {lab_pin.sym} 900 -60 0 1 {name=l3 lab=D1}
C {lab_pin.sym} 1180 -60 0 0 {name=l4 lab=GP}
C {lab_pin.sym} 1040 260 0 1 {name=l5 lab=TP}
C {lab_pin.sym} 1400 -200 0 1 {name=l6 lab=VTOP}
C {lab_pin.sym} 1700 -60 0 1 {name=l7 lab=D3}
C {lab_pin.sym} 1940 -60 0 0 {name=l8 lab=GA}
C {lab_pin.sym} 1820 260 0 1 {name=l9 lab=TI}
C {lab_pin.sym} 1260 180 0 1 {name=l10 lab=SI}
C {lab_pin.sym} 1620 180 0 0 {name=l11 lab=SC}
C {lab_pin.sym} 2020 180 0 1 {name=l12 lab=SI}
C {lab_pin.sym} 1740 320 0 0 {name=l13 lab=NB_OTA}
C {lab_pin.sym} 900 180 0 1 {name=l14 lab=VEE}
C {lab_pin.sym} 1180 180 0 0 {name=l15 lab=VEE}
C {lab_pin.sym} 1700 180 0 1 {name=l16 lab=VEE}
C {lab_pin.sym} 1940 180 0 0 {name=l17 lab=VEE}
N 160 -400 900 -400 {}
N 900 -400 1180 -400 {}
N 1180 -400 1400 -400 {}
N 1400 -400 1700 -400 {}
N 1700 -400 1940 -400 {}
N 1940 -400 2220 -400 {}
N 2220 -400 2520 -400 {}
N 160 400 460 400 {}
N 460 400 1040 400 {}
N 1040 400 1820 400 {}
N 1820 400 2360 400 {}
N 2360 400 2520 400 {}
N 900 -400 900 -310 {}
N 1180 -400 1180 -310 {}
N 1400 -400 1400 -310 {}
N 1700 -400 1700 -310 {}
N 1940 -400 1940 -310 {}
N 2220 -400 2220 -310 {}
N 900 -280 900 -310 {}
N 1180 -280 1180 -310 {}
N 1400 -280 1400 -310 {}
N 1700 -280 1700 -310 {}
N 1940 -280 1940 -310 {}
N 2220 -280 2220 -310 {}
N 1040 320 1040 350 {}
N 1820 320 1820 350 {}
N 160 -260 560 -260 {}
N 560 -260 560 -230 {}
N 160 -200 360 -200 {}
N 360 -200 360 -170 {}
N 360 -110 360 -80 {}
N 360 -80 560 -80 {}
N 560 -170 560 -110 {}
N 560 -110 560 -80 {}
N 160 0 560 0 {}
N 560 0 560 30 {}
N 160 60 360 60 {}
N 360 60 360 90 {}
N 360 150 360 180 {}
N 360 180 460 180 {}
N 460 180 560 180 {}
N 560 90 560 140 {}
N 560 140 560 180 {}
N 460 180 460 220 {}
N 460 280 460 400 {}
N 560 180 860 180 {}
N 860 -280 840 -280 {}
N 840 -280 840 -220 {}
N 840 -220 900 -220 {}
N 900 -250 900 -220 {}
N 900 -220 900 -60 {}
N 900 -60 900 150 {}
N 1220 -280 1240 -280 {}
N 1240 -280 1360 -280 {}
N 1240 -280 1240 -220 {}
N 1240 -220 1180 -220 {}
N 1180 -250 1180 -220 {}
N 1180 -220 1180 -60 {}
N 1180 -60 1180 150 {}
N 1400 -250 1400 -200 {}
N 1220 180 1260 180 {}
N 900 210 900 240 {}
N 900 240 1040 240 {}
N 1040 240 1180 240 {}
N 1180 210 1180 240 {}
N 1040 240 1040 260 {}
N 1040 260 1040 290 {}
N 760 320 1000 320 {}
N 1040 350 1040 400 {}
N 1740 -280 1760 -280 {}
N 1760 -280 1900 -280 {}
N 1760 -280 1760 -220 {}
N 1760 -220 1700 -220 {}
N 1700 -250 1700 -220 {}
N 1700 -220 1700 -60 {}
N 1700 -60 1700 150 {}
N 1940 -250 1940 -200 {}
N 1940 -200 1940 -60 {}
N 1940 -60 1940 60 {}
N 1940 60 1940 150 {}
N 1620 180 1660 180 {}
N 1980 180 2020 180 {}
N 1700 210 1700 240 {}
N 1700 240 1820 240 {}
N 1820 240 1940 240 {}
N 1940 210 1940 240 {}
N 1820 240 1820 260 {}
N 1820 260 1820 290 {}
N 1740 320 1780 320 {}
N 1820 350 1820 400 {}
N 1940 -200 2080 -200 {}
N 2080 -200 2080 -280 {}
N 2080 -280 2180 -280 {}
N 1940 60 2120 60 {}
N 2120 60 2120 30 {}
N 2120 -30 2120 -100 {}
N 2120 -100 2220 -100 {}
N 2220 -250 2220 -100 {}
N 2220 -100 2220 100 {}
N 2220 100 2360 100 {}
N 2360 100 2520 100 {}
N 2360 100 2360 170 {}
N 2360 230 2360 400 {}
T {common-mode sense} 180 -480 0 0 0.3 0.3 {}
T {proportional path} 840 -480 0 0 0.3 0.3 {}
T {integral path} 1640 -480 0 0 0.3 0.3 {}
T {actuator} 2160 -480 0 0 0.3 0.3 {}
T {input sense, as RC1} 700 -215 0 0 0.2 0.2 {}
T {20.45k, loads Rc 0.8 %} 700 45 0 0 0.2 0.2 {}
T {ratio 31:3 to RC1||RC2} 300 250 0 0 0.2 0.2 {}
T {balances M1 drain} 910 -360 0 0 0.2 0.2 {}
T {mirror input, fT high} 1190 -360 0 0 0.2 0.2 {}
T {30 x MD2, 2.5 mA at fast} 1410 -360 0 0 0.2 0.2 {}
T {small gate load on SC} 720 195 0 0 0.2 0.2 {}
T {two bias units, 200 uA} 1140 320 0 0 0.2 0.2 {}
T {long L, Vsg near actuator} 1710 -360 0 0 0.2 0.2 {}
T {area: 1.7 mV sigma of CM} 1470 205 0 0 0.2 0.2 {}
T {one bias unit, 100 uA} 1910 320 0 0 0.2 0.2 {}
T {3.5 pF, sets crossover} 1975 -20 0 0 0.2 0.2 {}
T {9 mA at 0.2 V, GA 1.4 V} 2230 -360 0 0 0.2 0.2 {}
T {4 x 7.6 pF (PCell limit 8 pF)} 2470 200 0 0 0.2 0.2 {}
T {RB sets SC to 31/34 of the collector CM and the loop sets SC = SI, so the collectors sit
9.68 % above the input CM (150 mV at 1.55 V, 145 to 155 mV over 1.50 to 1.60 V).
The offset is a ratio of equal-width rppd and does not drift.} 180 450 0 0 0.2 0.2 {}
T {CF closes the integral path around MA (Miller), so its crossover is gm(M3)/CF and does
not follow the actuator. MF adds a proportional current into VTOP, which CM integrates;
where MA is in triode (2.375 V) VTOP has no low pole and the integral path crosses alone.} 1480 450 0 0 0.2 0.2 {}
