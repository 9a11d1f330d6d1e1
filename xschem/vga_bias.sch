v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
vga_bias.sch  Bias mirrors and switch-rail replica loop
------------------------------------------------------------} 100 -300 0 0 0.4 0.4 {}
T {NMOS reference} 240 -90 0 0 0.3 0.3 {}
T {PMOS reference} 700 -90 0 0 0.3 0.3 {}
T {Bias outputs} 1100 -90 0 0 0.3 0.3 {}
T {Emitter common-mode copy} 140 1210 0 0 0.3 0.3 {}
T {Replica switch and reference} 900 1210 0 0 0.3 0.3 {}
T {Replica loop amplifier} 1600 1210 0 0 0.3 0.3 {}
T {Rail driver} 2400 1210 0 0 0.3 0.3 {}
T {4.5 kohm cascode drop} 415 484 0 0 0.2 0.2 {}
T {cascode, same size} 335 612 0 1 0.2 0.2 {}
T {wide: 0.2 V overdrive} 330 810 0 1 0.2 0.2 {}
T {wide: low Vdsat} 755 80 0 1 0.2 0.2 {}
T {cascode, same size} 745 265 0 1 0.2 0.2 {}
T {4.5 kohm cascode drop} 855 484 0 0 0.2 0.2 {}
T {cascode, same size} 965 585 0 0 0.2 0.2 {}
T {100 uA to PMOS side} 965 745 0 0 0.2 0.2 {}
T {100 uA each} 1965 105 0 0 0.2 0.2 {}
T {cascodes} 1965 265 0 0 0.2 0.2 {}
T {unit diodes, fixed by consumers} 1965 745 0 0 0.2 0.2 {}
T {20 kohm each, no input load} 285 1800 0 0 0.2 0.2 {}
T {keeps Q_COPY Vce under
1.5 V at 2.625 V} 735 1545 0 0 0.2 0.2 {}
T {two units at pair density} 735 1830 0 0 0.2 0.2 {}
T {follower and replica currents} 845 2085 0 0 0.2 0.2 {}
T {long: ratio matching} 1125 1405 0 0 0.2 0.2 {}
T {750 ohm, wide for matching} 1015 1745 0 0 0.2 0.2 {}
T {five times MP_REF_FEED} 1485 1405 0 0 0.2 0.2 {}
T {ladder switch replica: three in series,} 1485 1785 0 0 0.2 0.2 {}
T {three in parallel against the Vth draw} 1485 1805 0 0 0.2 0.2 {}
T {50 uA tail} 1975 1405 0 0 0.2 0.2 {}
T {large pair: low offset, bulk at tail} 1860 1530 0 0 0.2 0.2 {}
T {degenerated mirror loads} 2125 1885 0 0 0.2 0.2 {}
T {8 kohm each, wide for matching} 2015 2145 0 0 0.2 0.2 {}
T {200 uA pull-up} 2665 1405 0 0 0.2 0.2 {}
T {load density times eight} 2665 1885 0 0 0.2 0.2 {}
T {one eighth of R_LOAD} 2555 2145 0 0 0.2 0.2 {}
T {nulling resistor} 2360 1735 0 0 0.2 0.2 {}
T {1.35 pF Miller} 2360 1615 0 0 0.2 0.2 {}
T {3.75 pF rail reservoir} 2875 1845 0 0 0.2 0.2 {}
T {The switch carries five times the current of R_REFERENCE, so equal drops mean Ron = 0.2 x R_REFERENCE.
The 60 mV drop keeps amplifier and feed offsets small against it.
VGSENSE is joined to VGON at the ladder switches.} 900 2350 0 0 0.2 0.2 {}
T {A switch drop above the resistor drop raises VGON.} 1900 2350 0 0 0.2 0.2 {}
C {iopin.sym} 100 0 0 0 {name=p1 lab=VCC}
C {iopin.sym} 100 900 0 0 {name=p2 lab=VEE}
C {ipin.sym} 100 380 0 0 {name=p3 lab=IREF}
C {ipin.sym} 140 1600 0 0 {name=p4 lab=INP}
C {ipin.sym} 140 1540 0 0 {name=p5 lab=INN}
C {opin.sym} 1360 640 0 0 {name=p6 lab=NB_CORE}
C {opin.sym} 1660 640 0 0 {name=p7 lab=NB_BUF}
C {opin.sym} 1960 640 0 0 {name=p8 lab=NB_OTA}
C {opin.sym} 2980 1700 0 0 {name=p9 lab=VGON}
C {ipin.sym} 1240 1800 0 0 {name=p10 lab=VGSENSE}
C {sg13g2_pr/rppd.sym} 400 440 0 0 {name=RN_CAS w=1e-6 l=17.14e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 600 0 0 {name=MN_REF_CAS l=1u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 760 0 1 {name=MN_REF l=1u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 470 600 0 1 {name=l1 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 330 760 0 0 {name=l2 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 540 640 0 1 {name=l3 sig_type=std_logic lab=nmos_gate}
C {lab_pin.sym} 400 680 0 0 {name=l4 sig_type=std_logic lab=nmos_mid_ref}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 120 0 1 {name=MP_REF l=1u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 280 0 0 {name=MP_REF_CAS l=1u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 840 440 0 0 {name=RP_CAS w=1e-6 l=17.14e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 600 0 0 {name=MN_OUT_CAS l=1u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 760 0 0 {name=MN_OUT l=1u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 770 120 0 0 {name=l5 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 910 280 0 1 {name=l6 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 910 600 0 1 {name=l7 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 910 760 0 1 {name=l8 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 840 200 0 0 {name=l9 sig_type=std_logic lab=pmos_mid_ref}
C {lab_pin.sym} 840 680 0 1 {name=l10 sig_type=std_logic lab=nmos_mid_out}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 120 0 0 {name=MP_CORE l=1u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 280 0 0 {name=MP_CORE_CAS l=1u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 760 0 0 {name=MN_CORE l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1310 120 0 1 {name=l11 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1310 280 0 1 {name=l12 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1310 760 0 1 {name=l13 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 1240 230 0 1 {name=l14 sig_type=std_logic lab=pmos_mid_core}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 120 0 0 {name=MP_BUF l=1u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 280 0 0 {name=MP_BUF_CAS l=1u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 760 0 0 {name=MN_BUF l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1610 120 0 1 {name=l15 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1610 280 0 1 {name=l16 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1610 760 0 1 {name=l17 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 1540 230 0 1 {name=l18 sig_type=std_logic lab=pmos_mid_buf}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 120 0 0 {name=MP_OTA l=1u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 280 0 0 {name=MP_OTA_CAS l=1u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 760 0 0 {name=MN_OTA l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1910 120 0 1 {name=l19 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1910 280 0 1 {name=l20 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1910 760 0 1 {name=l21 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 1840 230 0 1 {name=l22 sig_type=std_logic lab=pmos_mid_ota}
C {lab_wire.sym} 1150 200 0 0 {name=l23 sig_type=std_logic lab=pmos_gate}
C {lab_wire.sym} 1150 520 0 0 {name=l24 sig_type=std_logic lab=pmos_cascode}
C {lab_pin.sym} 100 1300 0 0 {name=l25 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 100 2300 0 0 {name=l26 sig_type=std_logic lab=VEE}
C {sg13g2_pr/rppd.sym} 300 1700 0 0 {name=R_INP w=1e-6 l=77.13e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 480 1700 0 0 {name=R_INN w=1e-6 l=77.13e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {lab_wire.sym} 660 1780 0 0 {name=l27 sig_type=std_logic lab=copy_base}
C {sg13g2_pr/rppd.sym} 720 1500 0 0 {name=R_COLLECTOR w=2e-6 l=11.34e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 700 1780 0 0 {name=Q_COPY[1:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 790 1780 0 1 {name=l28 sig_type=std_logic lab=VEE}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 2100 0 0 {name=MN_SINK l=1u w=136u ng=34 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 790 2100 0 1 {name=l29 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 680 2100 0 0 {name=l30 sig_type=std_logic lab=nmos_gate}
C {lab_pin.sym} 720 1650 0 1 {name=l31 sig_type=std_logic lab=copy_collector}
C {lab_wire.sym} 980 1900 0 0 {name=l32 sig_type=std_logic lab=emitter_copy}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 1420 0 0 {name=MP_REF_FEED l=4u w=256u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1000 1700 0 0 {name=R_REFERENCE w=4e-6 l=11.34e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 1420 0 0 {name=MP_SWITCH_FEED l=2u w=640u ng=64 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 1750 0 0 {name=M_SWITCH_A[2:0] l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 1810 0 0 {name=M_SWITCH_B[2:0] l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 1870 0 0 {name=M_SWITCH_C[2:0] l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1390 1780 0 1 {name=l51 sig_type=std_logic lab=switch_a[2:0]}
C {lab_pin.sym} 1390 1840 0 1 {name=l52 sig_type=std_logic lab=switch_b[2:0]}
C {lab_pin.sym} 1430 1750 0 1 {name=l53 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 1430 1870 0 1 {name=l54 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 1070 1420 0 1 {name=l33 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1430 1420 0 1 {name=l34 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1430 1810 0 1 {name=l35 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 1000 1560 0 1 {name=l36 sig_type=std_logic lab=reference_top}
C {lab_pin.sym} 1360 1560 0 1 {name=l37 sig_type=std_logic lab=switch_drain}
C {sg13g2_pr/sg13_hv_pmos.sym} 1830 1420 0 0 {name=MP_TAIL l=1u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1660 0 0 {name=MP_IN_REF l=5u w=320u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1980 1660 0 0 {name=MP_IN_SWITCH l=5u w=320u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 1900 0 1 {name=MN_LOAD_A l=4u w=32u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 1900 0 0 {name=MN_LOAD_B l=4u w=32u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1700 2100 0 0 {name=R_LOAD_A w=4e-6 l=122.5e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2000 2100 0 0 {name=R_LOAD_B w=4e-6 l=122.5e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 1420 0 1 {name=l38 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1630 1900 0 0 {name=l39 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 2070 1900 0 1 {name=l40 sig_type=std_logic lab=VEE}
C {lab_wire.sym} 1770 1560 0 0 {name=l41 sig_type=std_logic lab=ota_tail}
C {lab_pin.sym} 1700 1760 0 1 {name=l42 sig_type=std_logic lab=ota_mirror}
C {lab_pin.sym} 2000 1760 0 1 {name=l43 sig_type=std_logic lab=ota_out}
C {lab_pin.sym} 1700 2000 0 1 {name=l44 sig_type=std_logic lab=load_source_a}
C {lab_pin.sym} 2000 2000 0 1 {name=l45 sig_type=std_logic lab=load_source_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 1420 0 0 {name=MP_STAGE2 l=1u w=160u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 1900 0 0 {name=MN_STAGE2 l=1u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2540 2100 0 0 {name=R_STAGE2 w=4e-6 l=15.1e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2220 1740 2 1 {name=R_ZERO w=1e-6 l=29e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2220 1620 2 1 {name=C_MILLER model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2860 1800 0 0 {name=C_RAIL model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2610 1420 0 1 {name=l46 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 2610 1900 0 1 {name=l47 sig_type=std_logic lab=VEE}
C {lab_wire.sym} 1220 1500 0 0 {name=l48 sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 2220 1680 0 0 {name=l49 sig_type=std_logic lab=miller_mid}
C {lab_pin.sym} 2540 2000 0 1 {name=l50 sig_type=std_logic lab=stage2_source}
N 100 0 2200 0 {}
N 100 900 2200 900 {}
N 400 600 470 600 {}
N 400 760 330 760 {}
N 100 380 400 380 {}
N 400 380 400 410 {}
N 340 380 340 600 {}
N 340 600 360 600 {}
N 400 470 400 570 {}
N 400 520 540 520 {}
N 540 520 540 760 {}
N 400 630 400 730 {}
N 400 790 400 900 {}
N 840 120 770 120 {}
N 840 280 910 280 {}
N 840 600 910 600 {}
N 840 760 910 760 {}
N 840 0 840 90 {}
N 840 150 840 250 {}
N 840 310 840 410 {}
N 840 470 840 570 {}
N 840 630 840 730 {}
N 840 790 840 900 {}
N 840 360 1000 360 {}
N 1000 360 1000 120 {}
N 1000 120 880 120 {}
N 800 280 760 280 {}
N 760 280 760 520 {}
N 760 520 840 520 {}
N 400 380 700 380 {}
N 700 380 700 600 {}
N 700 600 800 600 {}
N 440 760 800 760 {}
N 1240 120 1310 120 {}
N 1240 280 1310 280 {}
N 1240 760 1310 760 {}
N 1240 0 1240 90 {}
N 1240 150 1240 250 {}
N 1240 310 1240 730 {}
N 1240 790 1240 900 {}
N 1200 120 1180 120 {}
N 1180 120 1180 200 {}
N 1200 280 1180 280 {}
N 1180 280 1180 520 {}
N 1200 760 1140 760 {}
N 1140 760 1140 680 {}
N 1140 680 1240 680 {}
N 1240 640 1360 640 {}
N 1540 120 1610 120 {}
N 1540 280 1610 280 {}
N 1540 760 1610 760 {}
N 1540 0 1540 90 {}
N 1540 150 1540 250 {}
N 1540 310 1540 730 {}
N 1540 790 1540 900 {}
N 1500 120 1480 120 {}
N 1480 120 1480 200 {}
N 1500 280 1480 280 {}
N 1480 280 1480 520 {}
N 1500 760 1440 760 {}
N 1440 760 1440 680 {}
N 1440 680 1540 680 {}
N 1540 640 1660 640 {}
N 1840 120 1910 120 {}
N 1840 280 1910 280 {}
N 1840 760 1910 760 {}
N 1840 0 1840 90 {}
N 1840 150 1840 250 {}
N 1840 310 1840 730 {}
N 1840 790 1840 900 {}
N 1800 120 1780 120 {}
N 1780 120 1780 200 {}
N 1800 280 1780 280 {}
N 1780 280 1780 520 {}
N 1800 760 1740 760 {}
N 1740 760 1740 680 {}
N 1740 680 1840 680 {}
N 1840 640 1960 640 {}
N 1000 200 1780 200 {}
N 840 520 1780 520 {}
N 100 1300 3060 1300 {}
N 100 2300 3060 2300 {}
N 140 1600 300 1600 {}
N 300 1600 300 1670 {}
N 140 1540 480 1540 {}
N 480 1540 480 1670 {}
N 300 1730 300 1780 {}
N 300 1780 680 1780 {}
N 480 1730 480 1780 {}
N 720 1780 790 1780 {}
N 720 2100 790 2100 {}
N 720 1300 720 1470 {}
N 720 1530 720 1750 {}
N 720 1810 720 2070 {}
N 720 2130 720 2300 {}
N 720 1900 1360 1900 {}
N 1000 1420 1070 1420 {}
N 1360 1420 1430 1420 {}
N 1360 1750 1430 1750 {}
N 1360 1810 1430 1810 {}
N 1360 1870 1430 1870 {}
N 1360 1780 1390 1780 {}
N 1360 1840 1390 1840 {}
N 1000 1300 1000 1390 {}
N 1000 1450 1000 1670 {}
N 1000 1730 1000 1900 {}
N 1360 1300 1360 1390 {}
N 1360 1450 1360 1720 {}
N 1240 1800 1300 1800 {}
N 1300 1750 1300 1870 {}
N 1300 1750 1320 1750 {}
N 1300 1810 1320 1810 {}
N 1300 1870 1320 1870 {}
N 960 1420 940 1420 {}
N 940 1420 940 1500 {}
N 1320 1420 1300 1420 {}
N 1300 1420 1300 1500 {}
N 1850 1420 1920 1420 {}
N 1700 1900 1630 1900 {}
N 2000 1900 2070 1900 {}
N 1850 1300 1850 1390 {}
N 1850 1450 1850 1560 {}
N 1810 1420 1790 1420 {}
N 1790 1420 1790 1500 {}
N 1700 1560 2100 1560 {}
N 1700 1560 1700 1630 {}
N 2000 1560 2000 1630 {}
N 1700 1660 1800 1660 {}
N 1800 1660 1800 1560 {}
N 2000 1660 2100 1660 {}
N 2100 1660 2100 1560 {}
N 1000 1620 1640 1620 {}
N 1640 1620 1640 1660 {}
N 1640 1660 1660 1660 {}
N 1360 1720 1940 1720 {}
N 1940 1720 1940 1660 {}
N 1940 1660 1960 1660 {}
N 1700 1690 1700 1870 {}
N 2000 1690 2000 1870 {}
N 1740 1900 1960 1900 {}
N 1780 1900 1780 1800 {}
N 1780 1800 1700 1800 {}
N 1700 1930 1700 2070 {}
N 2000 1930 2000 2070 {}
N 1700 2130 1700 2300 {}
N 2000 2130 2000 2300 {}
N 2540 1420 2610 1420 {}
N 2540 1900 2610 1900 {}
N 2540 1300 2540 1390 {}
N 2540 1450 2540 1870 {}
N 2540 1930 2540 2070 {}
N 2540 2130 2540 2300 {}
N 2500 1420 2480 1420 {}
N 2480 1420 2480 1500 {}
N 940 1500 2480 1500 {}
N 2000 1800 2460 1800 {}
N 2460 1800 2460 1900 {}
N 2460 1900 2500 1900 {}
N 2220 1800 2220 1770 {}
N 2220 1710 2220 1650 {}
N 2220 1590 2220 1540 {}
N 2220 1540 2540 1540 {}
N 2540 1700 2980 1700 {}
N 2860 1700 2860 1770 {}
N 2860 1830 2860 2300 {}
