v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {-------------------------------------------------------------
vga_bias.sch  Bias mirrors and switch-rail replica loop
-------------------------------------------------------------} -40 -1440 0 0 0.4 0.4 {}
T {NMOS reference} -40 -240 0 0 0.3 0.3 {}
T {PMOS reference} 760 -1040 0 0 0.3 0.3 {}
T {Bias outputs} 1160 -1040 0 0 0.3 0.3 {}
T {Emitter common-mode copy} -40 1360 0 0 0.3 0.3 {}
T {Replica switch and reference} 1160 960 0 0 0.3 0.3 {}
T {Replica loop amplifier} 2360 560 0 0 0.3 0.3 {}
T {The switch carries five times the current of R_REFERENCE.
Equal drops then mean Ron = 0.2 x R_REFERENCE.
The 60 mV drop keeps amplifier and feed offsets small against it.} 1160 1960 0 0 0.2 0.2 {}
T {VGSENSE is joined to VGON at the ladder switches.} 1160 2080 0 0 0.2 0.2 {}
T {R_COLLECTOR keeps Q_COPY below 1.5 V of Vce at 2.625 V.} -40 2360 0 0 0.2 0.2 {}
T {A switch drop above the resistor drop raises VGON.} 2360 2360 0 0 0.2 0.2 {}
C {iopin.sym} -800 -1200 0 0 {name=p1 lab=VCC}
C {iopin.sym} -800 -1120 0 0 {name=p2 lab=VEE}
C {ipin.sym} -800 -1040 0 0 {name=p3 lab=IREF}
C {ipin.sym} -800 -960 0 0 {name=p4 lab=INP}
C {ipin.sym} -800 -880 0 0 {name=p5 lab=INN}
C {opin.sym} -800 -800 0 0 {name=p6 lab=NB_CORE}
C {opin.sym} -800 -720 0 0 {name=p7 lab=NB_BUF}
C {opin.sym} -800 -640 0 0 {name=p8 lab=NB_OTA}
C {opin.sym} -800 -560 0 0 {name=p9 lab=VGON}
C {ipin.sym} -800 -480 0 0 {name=p10 lab=VGSENSE}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RN_CAS w=1e-6 l=17.14e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
T {4.5 kohm cascode drop} -60 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=nmos_gate}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MN_REF_CAS l=1u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode, same size} -60 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 1 {name=l3 sig_type=std_logic lab=nmos_gate}
C {lab_pin.sym} -20 400 0 0 {name=l4 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 430 0 1 {name=l5 sig_type=std_logic lab=nmos_mid_ref}
C {lab_pin.sym} 20 400 0 1 {name=l6 sig_type=std_logic lab=VEE}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MN_REF l=1u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {wide: 0.2 V overdrive} -60 860 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 770 0 1 {name=l7 sig_type=std_logic lab=nmos_mid_ref}
C {lab_pin.sym} -20 800 0 0 {name=l8 sig_type=std_logic lab=nmos_gate}
C {lab_pin.sym} 20 830 0 1 {name=l9 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 20 800 0 1 {name=l10 sig_type=std_logic lab=VEE}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=MN_OUT_CAS l=1u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode, same size} 340 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 370 0 1 {name=l11 sig_type=std_logic lab=pmos_cascode}
C {lab_pin.sym} 380 400 0 0 {name=l12 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 420 430 0 1 {name=l13 sig_type=std_logic lab=nmos_mid_out}
C {lab_pin.sym} 420 400 0 1 {name=l14 sig_type=std_logic lab=VEE}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 800 0 0 {name=MN_OUT l=1u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {100 uA to PMOS side} 340 860 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 770 0 1 {name=l15 sig_type=std_logic lab=nmos_mid_out}
C {lab_pin.sym} 380 800 0 0 {name=l16 sig_type=std_logic lab=nmos_gate}
C {lab_pin.sym} 420 830 0 1 {name=l17 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 420 800 0 1 {name=l18 sig_type=std_logic lab=VEE}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -800 0 0 {name=MP_REF l=1u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
T {wide: low Vdsat} 740 -740 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -830 0 1 {name=l19 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 780 -800 0 0 {name=l20 sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 820 -770 0 1 {name=l21 sig_type=std_logic lab=pmos_mid_ref}
C {lab_pin.sym} 820 -800 0 1 {name=l22 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -400 0 0 {name=MP_REF_CAS l=1u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode, same size} 740 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -430 0 1 {name=l23 sig_type=std_logic lab=pmos_mid_ref}
C {lab_pin.sym} 780 -400 0 0 {name=l24 sig_type=std_logic lab=pmos_cascode}
C {lab_pin.sym} 820 -370 0 1 {name=l25 sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 820 -400 0 1 {name=l26 sig_type=std_logic lab=VCC}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RP_CAS w=1e-6 l=17.14e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
T {4.5 kohm cascode drop} 740 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 1 {name=l27 sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 800 30 0 1 {name=l28 sig_type=std_logic lab=pmos_cascode}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -800 0 0 {name=MP_CORE l=1u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
T {100 uA} 1140 -740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -830 0 1 {name=l29 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1180 -800 0 0 {name=l30 sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 1220 -770 0 1 {name=l31 sig_type=std_logic lab=pmos_mid_core}
C {lab_pin.sym} 1220 -800 0 1 {name=l32 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -400 0 0 {name=MP_CORE_CAS l=1u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode} 1140 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -430 0 1 {name=l33 sig_type=std_logic lab=pmos_mid_core}
C {lab_pin.sym} 1180 -400 0 0 {name=l34 sig_type=std_logic lab=pmos_cascode}
C {lab_pin.sym} 1220 -370 0 1 {name=l35 sig_type=std_logic lab=NB_CORE}
C {lab_pin.sym} 1220 -400 0 1 {name=l36 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MN_CORE l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {unit diode, fixed by consumers} 1140 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 1 {name=l37 sig_type=std_logic lab=NB_CORE}
C {lab_pin.sym} 1180 0 0 0 {name=l38 sig_type=std_logic lab=NB_CORE}
C {lab_pin.sym} 1220 30 0 1 {name=l39 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 1220 0 0 1 {name=l40 sig_type=std_logic lab=VEE}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -800 0 0 {name=MP_BUF l=1u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
T {100 uA} 1540 -740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -830 0 1 {name=l41 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1580 -800 0 0 {name=l42 sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 1620 -770 0 1 {name=l43 sig_type=std_logic lab=pmos_mid_buf}
C {lab_pin.sym} 1620 -800 0 1 {name=l44 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -400 0 0 {name=MP_BUF_CAS l=1u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode} 1540 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -430 0 1 {name=l45 sig_type=std_logic lab=pmos_mid_buf}
C {lab_pin.sym} 1580 -400 0 0 {name=l46 sig_type=std_logic lab=pmos_cascode}
C {lab_pin.sym} 1620 -370 0 1 {name=l47 sig_type=std_logic lab=NB_BUF}
C {lab_pin.sym} 1620 -400 0 1 {name=l48 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MN_BUF l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {unit diode, fixed by consumers} 1540 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -30 0 1 {name=l49 sig_type=std_logic lab=NB_BUF}
C {lab_pin.sym} 1580 0 0 0 {name=l50 sig_type=std_logic lab=NB_BUF}
C {lab_pin.sym} 1620 30 0 1 {name=l51 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 1620 0 0 1 {name=l52 sig_type=std_logic lab=VEE}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -800 0 0 {name=MP_OTA l=1u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
T {100 uA} 1940 -740 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -830 0 1 {name=l53 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1980 -800 0 0 {name=l54 sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 2020 -770 0 1 {name=l55 sig_type=std_logic lab=pmos_mid_ota}
C {lab_pin.sym} 2020 -800 0 1 {name=l56 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -400 0 0 {name=MP_OTA_CAS l=1u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode} 1940 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -430 0 1 {name=l57 sig_type=std_logic lab=pmos_mid_ota}
C {lab_pin.sym} 1980 -400 0 0 {name=l58 sig_type=std_logic lab=pmos_cascode}
C {lab_pin.sym} 2020 -370 0 1 {name=l59 sig_type=std_logic lab=NB_OTA}
C {lab_pin.sym} 2020 -400 0 1 {name=l60 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=MN_OTA l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {unit diode, fixed by consumers} 1940 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -30 0 1 {name=l61 sig_type=std_logic lab=NB_OTA}
C {lab_pin.sym} 1980 0 0 0 {name=l62 sig_type=std_logic lab=NB_OTA}
C {lab_pin.sym} 2020 30 0 1 {name=l63 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 2020 0 0 1 {name=l64 sig_type=std_logic lab=VEE}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=R_INP w=1e-6 l=77.13e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
T {20 kohm, no input load} -60 1660 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1570 0 1 {name=l65 sig_type=std_logic lab=INP}
C {lab_pin.sym} 0 1630 0 1 {name=l66 sig_type=std_logic lab=copy_base}
C {sg13g2_pr/rppd.sym} 400 1600 0 0 {name=R_INN w=1e-6 l=77.13e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
T {20 kohm, no input load} 340 1660 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 1570 0 1 {name=l67 sig_type=std_logic lab=INN}
C {lab_pin.sym} 400 1630 0 1 {name=l68 sig_type=std_logic lab=copy_base}
C {sg13g2_pr/rppd.sym} 800 1600 0 0 {name=R_COLLECTOR w=2e-6 l=11.34e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
T {Vce under 1.5 V} 740 1660 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 1570 0 1 {name=l69 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 800 1630 0 1 {name=l70 sig_type=std_logic lab=copy_collector}
C {sg13g2_pr/npn13G2.sym} 800 2000 0 0 {name=Q_COPY[1:0] model=npn13G2 spiceprefix=X Nx=1}
T {two units at pair density} 740 2060 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1970 0 1 {name=l71 sig_type=std_logic lab=copy_collector}
C {lab_pin.sym} 780 2000 0 0 {name=l72 sig_type=std_logic lab=copy_base}
C {lab_pin.sym} 820 2030 0 1 {name=l73 sig_type=std_logic lab=emitter_copy}
C {lab_pin.sym} 820 2000 0 1 {name=l74 sig_type=std_logic lab=VEE}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2400 0 0 {name=MN_SINK l=1u w=136u ng=34 m=1 model=sg13_hv_nmos spiceprefix=X}
T {follower and replica currents} 740 2460 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2370 0 1 {name=l75 sig_type=std_logic lab=emitter_copy}
C {lab_pin.sym} 780 2400 0 0 {name=l76 sig_type=std_logic lab=nmos_gate}
C {lab_pin.sym} 820 2430 0 1 {name=l77 sig_type=std_logic lab=VEE}
C {lab_pin.sym} 820 2400 0 1 {name=l78 sig_type=std_logic lab=VEE}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1200 0 0 {name=MP_REF_FEED l=4u w=256u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
T {long: ratio matching} 1140 1260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1170 0 1 {name=l79 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1180 1200 0 0 {name=l80 sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 1220 1230 0 1 {name=l81 sig_type=std_logic lab=reference_top}
C {lab_pin.sym} 1220 1200 0 1 {name=l82 sig_type=std_logic lab=VCC}
C {sg13g2_pr/rppd.sym} 1200 1600 0 0 {name=R_REFERENCE w=4e-6 l=11.34e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
T {750 ohm, wide for matching} 1140 1660 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1570 0 1 {name=l83 sig_type=std_logic lab=reference_top}
C {lab_pin.sym} 1200 1630 0 1 {name=l84 sig_type=std_logic lab=emitter_copy}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1200 0 0 {name=MP_SWITCH_FEED l=2u w=640u ng=64 m=1 model=sg13_hv_pmos spiceprefix=X}
T {five times MP_REF_FEED} 1540 1260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1170 0 1 {name=l85 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1580 1200 0 0 {name=l86 sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 1620 1230 0 1 {name=l87 sig_type=std_logic lab=switch_drain}
C {lab_pin.sym} 1620 1200 0 1 {name=l88 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1600 0 0 {name=M_SWITCH l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {ladder switch replica, 4 x area} 1540 1660 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1570 0 1 {name=l89 sig_type=std_logic lab=switch_drain}
C {lab_pin.sym} 1580 1600 0 0 {name=l90 sig_type=std_logic lab=VGSENSE}
C {lab_pin.sym} 1620 1630 0 1 {name=l91 sig_type=std_logic lab=emitter_copy}
C {lab_pin.sym} 1620 1600 0 1 {name=l92 sig_type=std_logic lab=VEE}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 800 0 0 {name=MP_TAIL l=1u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {50 uA tail} 2340 860 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 770 0 1 {name=l93 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 2380 800 0 0 {name=l94 sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 2420 830 0 1 {name=l95 sig_type=std_logic lab=ota_tail}
C {lab_pin.sym} 2420 800 0 1 {name=l96 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1200 0 0 {name=MP_IN_REF l=5u w=320u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
T {large pair: low offset, bulk at tail} 2340 1260 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 1170 0 1 {name=l97 sig_type=std_logic lab=ota_tail}
C {lab_pin.sym} 2380 1200 0 0 {name=l98 sig_type=std_logic lab=reference_top}
C {lab_pin.sym} 2420 1230 0 1 {name=l99 sig_type=std_logic lab=ota_mirror}
C {lab_pin.sym} 2420 1200 0 1 {name=l100 sig_type=std_logic lab=ota_tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1200 0 0 {name=MP_IN_SWITCH l=5u w=320u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
T {large pair: low offset, bulk at tail} 2740 1260 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 1170 0 1 {name=l101 sig_type=std_logic lab=ota_tail}
C {lab_pin.sym} 2780 1200 0 0 {name=l102 sig_type=std_logic lab=switch_drain}
C {lab_pin.sym} 2820 1230 0 1 {name=l103 sig_type=std_logic lab=ota_out}
C {lab_pin.sym} 2820 1200 0 1 {name=l104 sig_type=std_logic lab=ota_tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1600 0 0 {name=MN_LOAD_A l=4u w=32u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {degenerated mirror load} 2340 1660 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 1570 0 1 {name=l105 sig_type=std_logic lab=ota_mirror}
C {lab_pin.sym} 2380 1600 0 0 {name=l106 sig_type=std_logic lab=ota_mirror}
C {lab_pin.sym} 2420 1630 0 1 {name=l107 sig_type=std_logic lab=load_source_a}
C {lab_pin.sym} 2420 1600 0 1 {name=l108 sig_type=std_logic lab=VEE}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1600 0 0 {name=MN_LOAD_B l=4u w=32u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {degenerated mirror load} 2740 1660 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 1570 0 1 {name=l109 sig_type=std_logic lab=ota_out}
C {lab_pin.sym} 2780 1600 0 0 {name=l110 sig_type=std_logic lab=ota_mirror}
C {lab_pin.sym} 2820 1630 0 1 {name=l111 sig_type=std_logic lab=load_source_b}
C {lab_pin.sym} 2820 1600 0 1 {name=l112 sig_type=std_logic lab=VEE}
C {sg13g2_pr/rppd.sym} 2400 2000 0 0 {name=R_LOAD_A w=4e-6 l=122.5e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
T {8 kohm, wide for matching} 2340 2060 0 0 0.2 0.2 {}
C {lab_pin.sym} 2400 1970 0 1 {name=l113 sig_type=std_logic lab=load_source_a}
C {lab_pin.sym} 2400 2030 0 1 {name=l114 sig_type=std_logic lab=VEE}
C {sg13g2_pr/rppd.sym} 2800 2000 0 0 {name=R_LOAD_B w=4e-6 l=122.5e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
T {8 kohm, wide for matching} 2740 2060 0 0 0.2 0.2 {}
C {lab_pin.sym} 2800 1970 0 1 {name=l115 sig_type=std_logic lab=load_source_b}
C {lab_pin.sym} 2800 2030 0 1 {name=l116 sig_type=std_logic lab=VEE}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 800 0 0 {name=MP_STAGE2 l=1u w=160u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
T {200 uA pull-up} 3140 860 0 0 0.2 0.2 {}
C {lab_pin.sym} 3220 770 0 1 {name=l117 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 3180 800 0 0 {name=l118 sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 3220 830 0 1 {name=l119 sig_type=std_logic lab=VGON}
C {lab_pin.sym} 3220 800 0 1 {name=l120 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 1600 0 0 {name=MN_STAGE2 l=1u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {load density times eight} 3140 1660 0 0 0.2 0.2 {}
C {lab_pin.sym} 3220 1570 0 1 {name=l121 sig_type=std_logic lab=VGON}
C {lab_pin.sym} 3180 1600 0 0 {name=l122 sig_type=std_logic lab=ota_out}
C {lab_pin.sym} 3220 1630 0 1 {name=l123 sig_type=std_logic lab=stage2_source}
C {lab_pin.sym} 3220 1600 0 1 {name=l124 sig_type=std_logic lab=VEE}
C {sg13g2_pr/rppd.sym} 3200 2000 0 0 {name=R_STAGE2 w=4e-6 l=15.1e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
T {one eighth of R_LOAD} 3140 2060 0 0 0.2 0.2 {}
C {lab_pin.sym} 3200 1970 0 1 {name=l125 sig_type=std_logic lab=stage2_source}
C {lab_pin.sym} 3200 2030 0 1 {name=l126 sig_type=std_logic lab=VEE}
C {sg13g2_pr/rppd.sym} 3600 1200 0 0 {name=R_ZERO w=1e-6 l=29e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
T {nulling resistor} 3540 1260 0 0 0.2 0.2 {}
C {lab_pin.sym} 3600 1170 0 1 {name=l127 sig_type=std_logic lab=ota_out}
C {lab_pin.sym} 3600 1230 0 1 {name=l128 sig_type=std_logic lab=miller_mid}
C {sg13g2_pr/cap_cmim.sym} 3600 1600 0 0 {name=C_MILLER model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
T {1.35 pF Miller} 3540 1660 0 0 0.2 0.2 {}
C {lab_pin.sym} 3600 1570 0 1 {name=l129 sig_type=std_logic lab=miller_mid}
C {lab_pin.sym} 3600 1630 0 1 {name=l130 sig_type=std_logic lab=VGON}
C {sg13g2_pr/cap_cmim.sym} 4000 1600 0 0 {name=C_RAIL model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
T {3.75 pF rail reservoir} 3940 1660 0 0 0.2 0.2 {}
C {lab_pin.sym} 4000 1570 0 1 {name=l131 sig_type=std_logic lab=VGON}
C {lab_pin.sym} 4000 1630 0 1 {name=l132 sig_type=std_logic lab=VEE}
