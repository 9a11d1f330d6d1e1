v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
vga_core.sch  Degenerated pair with parallel correction
------------------------------------------------------------} 160 -760 0 0 0.4 0.4 {}
T {w, l, ng, Nx and array widths are set by tools/vga_core_sch.py} 160 -640 0 0 0.25 0.25 {}
C {iopin.sym} 160 -400 0 0 {name=p1 lab=VCC}
C {iopin.sym} 160 680 0 0 {name=p2 lab=VEE}
C {ipin.sym} 160 0 0 0 {name=p3 lab=INP}
C {ipin.sym} 160 60 0 0 {name=p4 lab=INN}
C {opin.sym} 3400 -100 0 0 {name=p5 lab=CP}
C {opin.sym} 3400 -40 0 0 {name=p6 lab=CN}
C {iopin.sym} 160 -320 0 0 {name=p7 lab=VTOP}
C {ipin.sym} 260 1660 0 0 {name=p8 lab=NB_CORE}
C {ipin.sym} 160 2700 0 0 {name=p9 lab=VGON}
C {ipin.sym} 300 2900 0 0 {name=p10 lab=G0}
C {ipin.sym} 800 2900 0 0 {name=p11 lab=G1}
C {ipin.sym} 1300 2900 0 0 {name=p12 lab=G2}
C {ipin.sym} 1800 2900 0 0 {name=p13 lab=G3}
C {ipin.sym} 2300 2900 0 0 {name=p14 lab=G4}
C {ipin.sym} 2800 2900 0 0 {name=p15 lab=G5}
C {ipin.sym} 3300 2900 0 0 {name=p16 lab=G6}
C {opin.sym} 740 1600 0 1 {name=p17 lab=GT1}
C {opin.sym} 3600 1600 0 0 {name=p18 lab=GT2}
C {ipin.sym} 1000 2060 0 0 {name=p19 lab=GR1}
C {ipin.sym} 3340 2060 0 1 {name=p20 lab=GR2}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Qm1[11:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 700 0 0 0 {name=Qs1[4:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 700 -180 0 0 {name=Qd1[4:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rsil.sym} 720 60 0 0 {name=Rs1 w=2e-6 l=0.718e-6 model=rsil body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 720 -120 0 0 {name=Rsd1 w=2e-6 l=0.718e-6 model=rsil body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 2820 60 0 1 {name=Rs2 w=2e-6 l=0.718e-6 model=rsil body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 2820 -120 0 1 {name=Rsd2 w=2e-6 l=0.718e-6 model=rsil body=VEE spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 30 0 1 {name=l217 lab=ES1}
C {lab_pin.sym} 760 -150 0 1 {name=l218 lab=SD1}
C {lab_pin.sym} 2780 30 0 0 {name=l219 lab=ES2}
C {lab_pin.sym} 2780 -150 0 0 {name=l220 lab=SD2}
C {sg13g2_pr/rppd.sym} 420 -200 0 0 {name=Rc1 w=8e-6 l=4.397e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 560 0 0 {name=Mt1[3:0] l=0.5u w=4.17u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1000 265 0 0 {name=Re0 w=8e-6 l=6.731e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1220 160 0 0 {name=Ra1 w=8e-6 l=5.293e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 260 0 0 {name=Ms1 l=0.45u w=11.19u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1220 360 0 0 {name=Rb1 w=8e-6 l=5.293e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1440 160 0 0 {name=Ra2 w=8e-6 l=4.149e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 260 0 0 {name=Ms2 l=0.45u w=14.08u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1440 360 0 0 {name=Rb2 w=8e-6 l=4.149e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1660 160 0 0 {name=Ra3 w=8e-6 l=3.216e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 260 0 0 {name=Ms3 l=0.45u w=17.85u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1660 360 0 0 {name=Rb3 w=8e-6 l=3.216e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1880 160 0 0 {name=Ra4 w=8e-6 l=2.459e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 260 0 0 {name=Ms4 l=0.45u w=22.79u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1880 360 0 0 {name=Rb4 w=8e-6 l=2.459e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2100 160 0 0 {name=Ra5 w=8e-6 l=1.851e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 260 0 0 {name=Ms5 l=0.45u w=29.32u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2100 360 0 0 {name=Rb5 w=8e-6 l=1.851e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2320 160 0 0 {name=Ra6 w=8e-6 l=1.380e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 260 0 0 {name=Ms6 l=0.45u w=37.69u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2320 360 0 0 {name=Rb6 w=8e-6 l=1.380e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2540 160 0 0 {name=Ra7 w=8e-6 l=0.997e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 260 0 0 {name=Ms7 l=0.45u w=49.06u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2540 360 0 0 {name=Rb7 w=8e-6 l=0.997e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 2840 0 0 1 {name=Qs2[4:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 3140 0 0 1 {name=Qm2[11:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2840 -180 0 1 {name=Qd2[4:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 3120 -200 0 0 {name=Rc2 w=8e-6 l=4.397e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3140 560 0 1 {name=Mt2[3:0] l=0.5u w=4.17u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1300 0 0 {name=Mpb l=0.45u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1660 0 0 {name=Mnb l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 1100 1500 0 0 {name=Qc1[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 1300 0 0 {name=Mp1 l=0.45u w=132u ng=26 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 900 1400 0 1 {name=Qf1[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 880 1250 0 0 {name=Rfd1 w=2e-6 l=3.230e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 1800 0 0 {name=Mf1 l=0.45u w=18u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 1100 2060 0 0 {name=Qr1[2:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1400 1765 0 0 {name=Rr0 w=2e-6 l=3.229e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1620 1660 0 0 {name=Rra1 w=2e-6 l=6.337e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1760 0 0 {name=Mrs1 l=0.45u w=67.11u ng=13 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1620 1860 0 0 {name=Rrb1 w=2e-6 l=6.337e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1840 1660 0 0 {name=Rra2 w=2e-6 l=4.978e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1760 0 0 {name=Mrs2 l=0.45u w=84.49u ng=17 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1840 1860 0 0 {name=Rrb2 w=2e-6 l=4.978e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2060 1660 0 0 {name=Rra3 w=2e-6 l=3.870e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 1760 0 0 {name=Mrs3 l=0.45u w=107.08u ng=21 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2060 1860 0 0 {name=Rrb3 w=2e-6 l=3.870e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2280 1660 0 0 {name=Rra4 w=2e-6 l=2.971e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2260 1760 0 0 {name=Mrs4 l=0.45u w=136.76u ng=27 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2280 1860 0 0 {name=Rrb4 w=2e-6 l=2.971e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2500 1660 0 0 {name=Rra5 w=2e-6 l=2.249e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 1760 0 0 {name=Mrs5 l=0.45u w=175.95u ng=35 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2500 1860 0 0 {name=Rrb5 w=2e-6 l=2.249e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2720 1660 0 0 {name=Rra6 w=2e-6 l=1.689e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 1760 0 0 {name=Mrs6 l=0.45u w=226.13u ng=45 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2720 1860 0 0 {name=Rrb6 w=2e-6 l=1.689e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2940 1660 0 0 {name=Rra7 w=2e-6 l=1.235e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2920 1760 0 0 {name=Mrs7 l=0.45u w=294.34u ng=59 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2940 1860 0 0 {name=Rrb7 w=2e-6 l=1.235e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 3240 1500 0 1 {name=Qc2[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 3240 1300 0 1 {name=Mp2 l=0.45u w=132u ng=26 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 3440 1400 0 0 {name=Qf2[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 3460 1250 0 0 {name=Rfd2 w=2e-6 l=3.230e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3480 1800 0 1 {name=Mf2 l=0.45u w=18u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 3240 2060 0 1 {name=Qr2[2:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2800 0 0 {name=Mi1p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 3000 0 0 {name=Mi1n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2800 0 0 {name=Mo1p l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 3000 0 0 {name=Mo1n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2800 0 0 {name=Mi2p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 3000 0 0 {name=Mi2n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 2800 0 0 {name=Mo2p l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 3000 0 0 {name=Mo2n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 2800 0 0 {name=Mi3p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 3000 0 0 {name=Mi3n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2800 0 0 {name=Mo3p l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 3000 0 0 {name=Mo3n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 2800 0 0 {name=Mi4p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 3000 0 0 {name=Mi4n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2800 0 0 {name=Mo4p l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 3000 0 0 {name=Mo4n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 2800 0 0 {name=Mi5p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 3000 0 0 {name=Mi5n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 2800 0 0 {name=Mo5p l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 3000 0 0 {name=Mo5n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 2800 0 0 {name=Mi6p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 3000 0 0 {name=Mi6n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 2800 0 0 {name=Mo6p l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 3000 0 0 {name=Mo6n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 2800 0 0 {name=Mi7p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 3000 0 0 {name=Mi7n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 2800 0 0 {name=Mo7p l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 3000 0 0 {name=Mo7n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -100 0 1 {name=l1 lab=CN}
C {lab_pin.sym} 420 0 0 1 {name=l2 lab=VEE}
C {lab_pin.sym} 720 0 0 1 {name=l3 lab=VEE}
C {lab_pin.sym} 640 0 0 0 {name=l4 lab=INP}
C {lab_pin.sym} 780 -90 0 1 {name=l5 lab=S1}
C {lab_pin.sym} 720 -180 0 1 {name=l6 lab=VEE}
C {lab_pin.sym} 420 100 0 0 {name=l7 lab=E1}
C {lab_pin.sym} 340 560 0 0 {name=l8 lab=NT}
C {lab_pin.sym} 420 560 0 1 {name=l9 lab=VEE}
C {lab_pin.sym} 1220 210 0 0 {name=l10 lab=LA1}
C {lab_pin.sym} 1150 260 0 0 {name=l11 lab=SW1}
C {lab_pin.sym} 1220 260 0 1 {name=l12 lab=VEE}
C {lab_pin.sym} 1220 310 0 0 {name=l13 lab=LB1}
C {lab_pin.sym} 1440 210 0 0 {name=l14 lab=LA2}
C {lab_pin.sym} 1370 260 0 0 {name=l15 lab=SW2}
C {lab_pin.sym} 1440 260 0 1 {name=l16 lab=VEE}
C {lab_pin.sym} 1440 310 0 0 {name=l17 lab=LB2}
C {lab_pin.sym} 1660 210 0 0 {name=l18 lab=LA3}
C {lab_pin.sym} 1590 260 0 0 {name=l19 lab=SW3}
C {lab_pin.sym} 1660 260 0 1 {name=l20 lab=VEE}
C {lab_pin.sym} 1660 310 0 0 {name=l21 lab=LB3}
C {lab_pin.sym} 1880 210 0 0 {name=l22 lab=LA4}
C {lab_pin.sym} 1810 260 0 0 {name=l23 lab=SW4}
C {lab_pin.sym} 1880 260 0 1 {name=l24 lab=VEE}
C {lab_pin.sym} 1880 310 0 0 {name=l25 lab=LB4}
C {lab_pin.sym} 2100 210 0 0 {name=l26 lab=LA5}
C {lab_pin.sym} 2030 260 0 0 {name=l27 lab=SW5}
C {lab_pin.sym} 2100 260 0 1 {name=l28 lab=VEE}
C {lab_pin.sym} 2100 310 0 0 {name=l29 lab=LB5}
C {lab_pin.sym} 2320 210 0 0 {name=l30 lab=LA6}
C {lab_pin.sym} 2250 260 0 0 {name=l31 lab=SW6}
C {lab_pin.sym} 2320 260 0 1 {name=l32 lab=VEE}
C {lab_pin.sym} 2320 310 0 0 {name=l33 lab=LB6}
C {lab_pin.sym} 2540 210 0 0 {name=l34 lab=LA7}
C {lab_pin.sym} 2470 260 0 0 {name=l35 lab=SW7}
C {lab_pin.sym} 2540 260 0 1 {name=l36 lab=VEE}
C {lab_pin.sym} 2540 310 0 0 {name=l37 lab=LB7}
C {lab_pin.sym} 3120 100 0 1 {name=l38 lab=E2}
C {lab_pin.sym} 3200 0 0 1 {name=l39 lab=INN}
C {lab_pin.sym} 2900 0 0 1 {name=l40 lab=INN}
C {lab_pin.sym} 3120 0 0 0 {name=l41 lab=VEE}
C {lab_pin.sym} 2820 0 0 0 {name=l42 lab=VEE}
C {lab_pin.sym} 2820 -180 0 0 {name=l43 lab=VEE}
C {lab_pin.sym} 2760 -90 0 0 {name=l44 lab=S2}
C {lab_pin.sym} 3000 -320 0 0 {name=l45 lab=VTOP}
C {lab_pin.sym} 3300 -40 0 0 {name=l46 lab=CN}
C {lab_pin.sym} 3200 560 0 1 {name=l47 lab=NT}
C {lab_pin.sym} 3120 560 0 0 {name=l48 lab=VEE}
C {lab_pin.sym} 160 1100 0 0 {name=l49 lab=VCC}
C {lab_pin.sym} 160 2180 0 0 {name=l50 lab=VEE}
C {lab_pin.sym} 420 1300 0 1 {name=l51 lab=VCC}
C {lab_pin.sym} 480 1440 0 1 {name=l52 lab=PB}
C {lab_pin.sym} 420 1660 0 1 {name=l53 lab=VEE}
C {lab_pin.sym} 1040 1500 0 0 {name=l54 lab=S1}
C {lab_pin.sym} 1120 1500 0 1 {name=l55 lab=VEE}
C {lab_pin.sym} 1040 1300 0 0 {name=l56 lab=PB}
C {lab_pin.sym} 1120 1300 0 1 {name=l57 lab=VCC}
C {lab_pin.sym} 1020 1400 0 1 {name=l58 lab=Y1}
C {lab_pin.sym} 880 1325 0 0 {name=l59 lab=FD1}
C {lab_pin.sym} 880 1400 0 0 {name=l60 lab=VEE}
C {lab_pin.sym} 800 1800 0 0 {name=l61 lab=NB_CORE}
C {lab_pin.sym} 880 1800 0 0 {name=l62 lab=VEE}
C {lab_pin.sym} 1120 1600 0 0 {name=l63 lab=EC1}
C {lab_pin.sym} 1120 2060 0 1 {name=l64 lab=VEE}
C {lab_pin.sym} 1620 1710 0 0 {name=l65 lab=RA1}
C {lab_pin.sym} 1550 1760 0 0 {name=l66 lab=SW1}
C {lab_pin.sym} 1620 1760 0 1 {name=l67 lab=VEE}
C {lab_pin.sym} 1620 1810 0 0 {name=l68 lab=RB1}
C {lab_pin.sym} 1840 1710 0 0 {name=l69 lab=RA2}
C {lab_pin.sym} 1770 1760 0 0 {name=l70 lab=SW2}
C {lab_pin.sym} 1840 1760 0 1 {name=l71 lab=VEE}
C {lab_pin.sym} 1840 1810 0 0 {name=l72 lab=RB2}
C {lab_pin.sym} 2060 1710 0 0 {name=l73 lab=RA3}
C {lab_pin.sym} 1990 1760 0 0 {name=l74 lab=SW3}
C {lab_pin.sym} 2060 1760 0 1 {name=l75 lab=VEE}
C {lab_pin.sym} 2060 1810 0 0 {name=l76 lab=RB3}
C {lab_pin.sym} 2280 1710 0 0 {name=l77 lab=RA4}
C {lab_pin.sym} 2210 1760 0 0 {name=l78 lab=SW4}
C {lab_pin.sym} 2280 1760 0 1 {name=l79 lab=VEE}
C {lab_pin.sym} 2280 1810 0 0 {name=l80 lab=RB4}
C {lab_pin.sym} 2500 1710 0 0 {name=l81 lab=RA5}
C {lab_pin.sym} 2430 1760 0 0 {name=l82 lab=SW5}
C {lab_pin.sym} 2500 1760 0 1 {name=l83 lab=VEE}
C {lab_pin.sym} 2500 1810 0 0 {name=l84 lab=RB5}
C {lab_pin.sym} 2720 1710 0 0 {name=l85 lab=RA6}
C {lab_pin.sym} 2650 1760 0 0 {name=l86 lab=SW6}
C {lab_pin.sym} 2720 1760 0 1 {name=l87 lab=VEE}
C {lab_pin.sym} 2720 1810 0 0 {name=l88 lab=RB6}
C {lab_pin.sym} 2940 1710 0 0 {name=l89 lab=RA7}
C {lab_pin.sym} 2870 1760 0 0 {name=l90 lab=SW7}
C {lab_pin.sym} 2940 1760 0 1 {name=l91 lab=VEE}
C {lab_pin.sym} 2940 1810 0 0 {name=l92 lab=RB7}
C {lab_pin.sym} 3300 1500 0 1 {name=l93 lab=S2}
C {lab_pin.sym} 3220 1500 0 0 {name=l94 lab=VEE}
C {lab_pin.sym} 3300 1300 0 1 {name=l95 lab=PB}
C {lab_pin.sym} 3220 1300 0 0 {name=l96 lab=VCC}
C {lab_pin.sym} 3320 1400 0 0 {name=l97 lab=Y2}
C {lab_pin.sym} 3460 1325 0 1 {name=l98 lab=FD2}
C {lab_pin.sym} 3460 1400 0 1 {name=l99 lab=VEE}
C {lab_pin.sym} 3540 1800 0 1 {name=l100 lab=NB_CORE}
C {lab_pin.sym} 3460 1800 0 1 {name=l101 lab=VEE}
C {lab_pin.sym} 3220 1600 0 1 {name=l102 lab=EC2}
C {lab_pin.sym} 3220 2060 0 0 {name=l103 lab=VEE}
C {lab_pin.sym} 160 2600 0 0 {name=l104 lab=VCC}
C {lab_pin.sym} 160 3200 0 0 {name=l105 lab=VEE}
C {lab_pin.sym} 240 2700 0 1 {name=l106 lab=VGON}
C {lab_pin.sym} 420 2800 0 1 {name=l107 lab=VCC}
C {lab_pin.sym} 420 3000 0 1 {name=l108 lab=VEE}
C {lab_pin.sym} 500 2900 0 0 {name=l109 lab=GB1}
C {lab_pin.sym} 620 2720 0 1 {name=l110 lab=VGON}
C {lab_pin.sym} 620 2800 0 1 {name=l111 lab=VGON}
C {lab_pin.sym} 620 3000 0 1 {name=l112 lab=VEE}
C {lab_pin.sym} 680 2900 0 1 {name=l113 lab=SW1}
C {lab_pin.sym} 920 2800 0 1 {name=l114 lab=VCC}
C {lab_pin.sym} 920 3000 0 1 {name=l115 lab=VEE}
C {lab_pin.sym} 1000 2900 0 0 {name=l116 lab=GB2}
C {lab_pin.sym} 1120 2720 0 1 {name=l117 lab=VGON}
C {lab_pin.sym} 1120 2800 0 1 {name=l118 lab=VGON}
C {lab_pin.sym} 1120 3000 0 1 {name=l119 lab=VEE}
C {lab_pin.sym} 1180 2900 0 1 {name=l120 lab=SW2}
C {lab_pin.sym} 1420 2800 0 1 {name=l121 lab=VCC}
C {lab_pin.sym} 1420 3000 0 1 {name=l122 lab=VEE}
C {lab_pin.sym} 1500 2900 0 0 {name=l123 lab=GB3}
C {lab_pin.sym} 1620 2720 0 1 {name=l124 lab=VGON}
C {lab_pin.sym} 1620 2800 0 1 {name=l125 lab=VGON}
C {lab_pin.sym} 1620 3000 0 1 {name=l126 lab=VEE}
C {lab_pin.sym} 1680 2900 0 1 {name=l127 lab=SW3}
C {lab_pin.sym} 1920 2800 0 1 {name=l128 lab=VCC}
C {lab_pin.sym} 1920 3000 0 1 {name=l129 lab=VEE}
C {lab_pin.sym} 2000 2900 0 0 {name=l130 lab=GB4}
C {lab_pin.sym} 2120 2720 0 1 {name=l131 lab=VGON}
C {lab_pin.sym} 2120 2800 0 1 {name=l132 lab=VGON}
C {lab_pin.sym} 2120 3000 0 1 {name=l133 lab=VEE}
C {lab_pin.sym} 2180 2900 0 1 {name=l134 lab=SW4}
C {lab_pin.sym} 2420 2800 0 1 {name=l135 lab=VCC}
C {lab_pin.sym} 2420 3000 0 1 {name=l136 lab=VEE}
C {lab_pin.sym} 2500 2900 0 0 {name=l137 lab=GB5}
C {lab_pin.sym} 2620 2720 0 1 {name=l138 lab=VGON}
C {lab_pin.sym} 2620 2800 0 1 {name=l139 lab=VGON}
C {lab_pin.sym} 2620 3000 0 1 {name=l140 lab=VEE}
C {lab_pin.sym} 2680 2900 0 1 {name=l141 lab=SW5}
C {lab_pin.sym} 2920 2800 0 1 {name=l142 lab=VCC}
C {lab_pin.sym} 2920 3000 0 1 {name=l143 lab=VEE}
C {lab_pin.sym} 3000 2900 0 0 {name=l144 lab=GB6}
C {lab_pin.sym} 3120 2720 0 1 {name=l145 lab=VGON}
C {lab_pin.sym} 3120 2800 0 1 {name=l146 lab=VGON}
C {lab_pin.sym} 3120 3000 0 1 {name=l147 lab=VEE}
C {lab_pin.sym} 3180 2900 0 1 {name=l148 lab=SW6}
C {lab_pin.sym} 3420 2800 0 1 {name=l149 lab=VCC}
C {lab_pin.sym} 3420 3000 0 1 {name=l150 lab=VEE}
C {lab_pin.sym} 3500 2900 0 0 {name=l151 lab=GB7}
C {lab_pin.sym} 3620 2720 0 1 {name=l152 lab=VGON}
C {lab_pin.sym} 3620 2800 0 1 {name=l153 lab=VGON}
C {lab_pin.sym} 3620 3000 0 1 {name=l154 lab=VEE}
C {lab_pin.sym} 3680 2900 0 1 {name=l155 lab=SW7}
N 160 -400 720 -400 {}
N 720 -400 2820 -400 {}
N 2820 -400 2900 -400 {}
N 160 680 420 680 {}
N 420 680 3120 680 {}
N 3120 680 3200 680 {}
N 160 0 380 0 {}
N 160 -320 420 -320 {}
N 420 -320 420 -230 {}
N 420 -170 420 -100 {}
N 420 -100 420 -30 {}
N 420 -100 480 -100 {}
N 680 0 640 0 {}
N 720 -150 760 -150 {}
N 720 -90 720 -30 {}
N 720 -90 780 -90 {}
N 680 -180 660 -180 {}
N 660 -180 660 -250 {}
N 660 -250 720 -250 {}
N 720 -210 720 -250 {}
N 720 -250 720 -400 {}
N 420 30 420 100 {}
N 420 100 720 100 {}
N 720 100 1000 100 {}
N 720 90 720 100 {}
N 720 30 760 30 {}
N 420 100 420 530 {}
N 380 560 340 560 {}
N 420 590 420 680 {}
N 1000 100 1000 235 {}
N 1000 295 1000 430 {}
N 1000 100 1220 100 {}
N 1220 100 1220 130 {}
N 1220 190 1220 210 {}
N 1220 210 1220 230 {}
N 1180 260 1150 260 {}
N 1220 290 1220 310 {}
N 1220 310 1220 330 {}
N 1220 390 1220 430 {}
N 1220 430 1000 430 {}
N 1220 100 1440 100 {}
N 1440 100 1440 130 {}
N 1440 190 1440 210 {}
N 1440 210 1440 230 {}
N 1400 260 1370 260 {}
N 1440 290 1440 310 {}
N 1440 310 1440 330 {}
N 1440 390 1440 430 {}
N 1440 430 1220 430 {}
N 1440 100 1660 100 {}
N 1660 100 1660 130 {}
N 1660 190 1660 210 {}
N 1660 210 1660 230 {}
N 1620 260 1590 260 {}
N 1660 290 1660 310 {}
N 1660 310 1660 330 {}
N 1660 390 1660 430 {}
N 1660 430 1440 430 {}
N 1660 100 1880 100 {}
N 1880 100 1880 130 {}
N 1880 190 1880 210 {}
N 1880 210 1880 230 {}
N 1840 260 1810 260 {}
N 1880 290 1880 310 {}
N 1880 310 1880 330 {}
N 1880 390 1880 430 {}
N 1880 430 1660 430 {}
N 1880 100 2100 100 {}
N 2100 100 2100 130 {}
N 2100 190 2100 210 {}
N 2100 210 2100 230 {}
N 2060 260 2030 260 {}
N 2100 290 2100 310 {}
N 2100 310 2100 330 {}
N 2100 390 2100 430 {}
N 2100 430 1880 430 {}
N 2100 100 2320 100 {}
N 2320 100 2320 130 {}
N 2320 190 2320 210 {}
N 2320 210 2320 230 {}
N 2280 260 2250 260 {}
N 2320 290 2320 310 {}
N 2320 310 2320 330 {}
N 2320 390 2320 430 {}
N 2320 430 2100 430 {}
N 2320 100 2540 100 {}
N 2540 100 2540 130 {}
N 2540 190 2540 210 {}
N 2540 210 2540 230 {}
N 2500 260 2470 260 {}
N 2540 290 2540 310 {}
N 2540 310 2540 330 {}
N 2540 390 2540 430 {}
N 2540 430 2320 430 {}
N 2540 430 3120 430 {}
N 2820 90 2820 100 {}
N 2820 30 2780 30 {}
N 2820 100 3120 100 {}
N 3120 30 3120 100 {}
N 3120 100 3120 430 {}
N 3120 430 3120 530 {}
N 3160 0 3200 0 {}
N 2860 0 2900 0 {}
N 2820 -150 2780 -150 {}
N 2820 -90 2820 -30 {}
N 2820 -90 2760 -90 {}
N 2860 -180 2880 -180 {}
N 2880 -180 2880 -250 {}
N 2880 -250 2820 -250 {}
N 2820 -210 2820 -250 {}
N 2820 -250 2820 -400 {}
N 3000 -320 3120 -320 {}
N 3120 -320 3120 -230 {}
N 3120 -170 3120 -100 {}
N 3120 -100 3120 -30 {}
N 3120 -100 3400 -100 {}
N 3300 -40 3400 -40 {}
N 3160 560 3200 560 {}
N 3120 590 3120 680 {}
N 160 1100 420 1100 {}
N 420 1100 880 1100 {}
N 880 1100 1120 1100 {}
N 1120 1100 3220 1100 {}
N 3220 1100 3460 1100 {}
N 3460 1100 3520 1100 {}
N 160 2180 420 2180 {}
N 420 2180 880 2180 {}
N 880 2180 1120 2180 {}
N 1120 2180 3220 2180 {}
N 3220 2180 3460 2180 {}
N 3460 2180 3560 2180 {}
N 420 1100 420 1270 {}
N 420 1330 420 1370 {}
N 420 1370 420 1440 {}
N 420 1440 420 1630 {}
N 380 1300 360 1300 {}
N 360 1300 360 1370 {}
N 360 1370 420 1370 {}
N 420 1440 480 1440 {}
N 260 1660 380 1660 {}
N 420 1690 420 2180 {}
N 1080 1500 1040 1500 {}
N 1120 1100 1120 1270 {}
N 1080 1300 1040 1300 {}
N 1120 1330 1120 1400 {}
N 1120 1400 1120 1470 {}
N 920 1400 1020 1400 {}
N 1020 1400 1120 1400 {}
N 880 1100 880 1220 {}
N 880 1280 880 1325 {}
N 880 1325 880 1370 {}
N 880 1430 880 1600 {}
N 880 1600 880 1770 {}
N 880 1600 740 1600 {}
N 840 1800 800 1800 {}
N 880 1830 880 2180 {}
N 1120 1530 1120 1600 {}
N 1120 1600 1120 2030 {}
N 1080 2060 1000 2060 {}
N 1120 1600 1400 1600 {}
N 1400 1600 1400 1735 {}
N 1400 1795 1400 1930 {}
N 1400 1600 1620 1600 {}
N 1620 1600 1620 1630 {}
N 1620 1690 1620 1710 {}
N 1620 1710 1620 1730 {}
N 1580 1760 1550 1760 {}
N 1620 1790 1620 1810 {}
N 1620 1810 1620 1830 {}
N 1620 1890 1620 1930 {}
N 1620 1930 1400 1930 {}
N 1620 1600 1840 1600 {}
N 1840 1600 1840 1630 {}
N 1840 1690 1840 1710 {}
N 1840 1710 1840 1730 {}
N 1800 1760 1770 1760 {}
N 1840 1790 1840 1810 {}
N 1840 1810 1840 1830 {}
N 1840 1890 1840 1930 {}
N 1840 1930 1620 1930 {}
N 1840 1600 2060 1600 {}
N 2060 1600 2060 1630 {}
N 2060 1690 2060 1710 {}
N 2060 1710 2060 1730 {}
N 2020 1760 1990 1760 {}
N 2060 1790 2060 1810 {}
N 2060 1810 2060 1830 {}
N 2060 1890 2060 1930 {}
N 2060 1930 1840 1930 {}
N 2060 1600 2280 1600 {}
N 2280 1600 2280 1630 {}
N 2280 1690 2280 1710 {}
N 2280 1710 2280 1730 {}
N 2240 1760 2210 1760 {}
N 2280 1790 2280 1810 {}
N 2280 1810 2280 1830 {}
N 2280 1890 2280 1930 {}
N 2280 1930 2060 1930 {}
N 2280 1600 2500 1600 {}
N 2500 1600 2500 1630 {}
N 2500 1690 2500 1710 {}
N 2500 1710 2500 1730 {}
N 2460 1760 2430 1760 {}
N 2500 1790 2500 1810 {}
N 2500 1810 2500 1830 {}
N 2500 1890 2500 1930 {}
N 2500 1930 2280 1930 {}
N 2500 1600 2720 1600 {}
N 2720 1600 2720 1630 {}
N 2720 1690 2720 1710 {}
N 2720 1710 2720 1730 {}
N 2680 1760 2650 1760 {}
N 2720 1790 2720 1810 {}
N 2720 1810 2720 1830 {}
N 2720 1890 2720 1930 {}
N 2720 1930 2500 1930 {}
N 2720 1600 2940 1600 {}
N 2940 1600 2940 1630 {}
N 2940 1690 2940 1710 {}
N 2940 1710 2940 1730 {}
N 2900 1760 2870 1760 {}
N 2940 1790 2940 1810 {}
N 2940 1810 2940 1830 {}
N 2940 1890 2940 1930 {}
N 2940 1930 2720 1930 {}
N 3260 1500 3300 1500 {}
N 3220 1100 3220 1270 {}
N 3260 1300 3300 1300 {}
N 3220 1330 3220 1400 {}
N 3220 1400 3220 1470 {}
N 3420 1400 3320 1400 {}
N 3320 1400 3220 1400 {}
N 3460 1100 3460 1220 {}
N 3460 1280 3460 1325 {}
N 3460 1325 3460 1370 {}
N 3460 1430 3460 1600 {}
N 3460 1600 3460 1770 {}
N 3460 1600 3600 1600 {}
N 3500 1800 3540 1800 {}
N 3460 1830 3460 2180 {}
N 3220 1530 3220 1600 {}
N 3220 1600 3220 1930 {}
N 3220 1930 3220 2030 {}
N 3260 2060 3340 2060 {}
N 2940 1930 3220 1930 {}
N 160 2600 420 2600 {}
N 420 2600 920 2600 {}
N 920 2600 1420 2600 {}
N 1420 2600 1920 2600 {}
N 1920 2600 2420 2600 {}
N 2420 2600 2920 2600 {}
N 2920 2600 3420 2600 {}
N 3420 2600 3700 2600 {}
N 160 3200 420 3200 {}
N 420 3200 620 3200 {}
N 620 3200 920 3200 {}
N 920 3200 1120 3200 {}
N 1120 3200 1420 3200 {}
N 1420 3200 1620 3200 {}
N 1620 3200 1920 3200 {}
N 1920 3200 2120 3200 {}
N 2120 3200 2420 3200 {}
N 2420 3200 2620 3200 {}
N 2620 3200 2920 3200 {}
N 2920 3200 3120 3200 {}
N 3120 3200 3420 3200 {}
N 3420 3200 3620 3200 {}
N 3620 3200 3700 3200 {}
N 160 2700 240 2700 {}
N 300 2900 360 2900 {}
N 380 2800 360 2800 {}
N 360 2800 360 2900 {}
N 360 2900 360 3000 {}
N 360 3000 380 3000 {}
N 420 2600 420 2770 {}
N 420 2830 420 2900 {}
N 420 2900 420 2970 {}
N 420 3030 420 3200 {}
N 420 2900 500 2900 {}
N 500 2900 560 2900 {}
N 580 2800 560 2800 {}
N 560 2800 560 2900 {}
N 560 2900 560 3000 {}
N 560 3000 580 3000 {}
N 620 2770 620 2720 {}
N 620 2830 620 2900 {}
N 620 2900 620 2970 {}
N 620 3030 620 3200 {}
N 620 2900 680 2900 {}
N 800 2900 860 2900 {}
N 880 2800 860 2800 {}
N 860 2800 860 2900 {}
N 860 2900 860 3000 {}
N 860 3000 880 3000 {}
N 920 2600 920 2770 {}
N 920 2830 920 2900 {}
N 920 2900 920 2970 {}
N 920 3030 920 3200 {}
N 920 2900 1000 2900 {}
N 1000 2900 1060 2900 {}
N 1080 2800 1060 2800 {}
N 1060 2800 1060 2900 {}
N 1060 2900 1060 3000 {}
N 1060 3000 1080 3000 {}
N 1120 2770 1120 2720 {}
N 1120 2830 1120 2900 {}
N 1120 2900 1120 2970 {}
N 1120 3030 1120 3200 {}
N 1120 2900 1180 2900 {}
N 1300 2900 1360 2900 {}
N 1380 2800 1360 2800 {}
N 1360 2800 1360 2900 {}
N 1360 2900 1360 3000 {}
N 1360 3000 1380 3000 {}
N 1420 2600 1420 2770 {}
N 1420 2830 1420 2900 {}
N 1420 2900 1420 2970 {}
N 1420 3030 1420 3200 {}
N 1420 2900 1500 2900 {}
N 1500 2900 1560 2900 {}
N 1580 2800 1560 2800 {}
N 1560 2800 1560 2900 {}
N 1560 2900 1560 3000 {}
N 1560 3000 1580 3000 {}
N 1620 2770 1620 2720 {}
N 1620 2830 1620 2900 {}
N 1620 2900 1620 2970 {}
N 1620 3030 1620 3200 {}
N 1620 2900 1680 2900 {}
N 1800 2900 1860 2900 {}
N 1880 2800 1860 2800 {}
N 1860 2800 1860 2900 {}
N 1860 2900 1860 3000 {}
N 1860 3000 1880 3000 {}
N 1920 2600 1920 2770 {}
N 1920 2830 1920 2900 {}
N 1920 2900 1920 2970 {}
N 1920 3030 1920 3200 {}
N 1920 2900 2000 2900 {}
N 2000 2900 2060 2900 {}
N 2080 2800 2060 2800 {}
N 2060 2800 2060 2900 {}
N 2060 2900 2060 3000 {}
N 2060 3000 2080 3000 {}
N 2120 2770 2120 2720 {}
N 2120 2830 2120 2900 {}
N 2120 2900 2120 2970 {}
N 2120 3030 2120 3200 {}
N 2120 2900 2180 2900 {}
N 2300 2900 2360 2900 {}
N 2380 2800 2360 2800 {}
N 2360 2800 2360 2900 {}
N 2360 2900 2360 3000 {}
N 2360 3000 2380 3000 {}
N 2420 2600 2420 2770 {}
N 2420 2830 2420 2900 {}
N 2420 2900 2420 2970 {}
N 2420 3030 2420 3200 {}
N 2420 2900 2500 2900 {}
N 2500 2900 2560 2900 {}
N 2580 2800 2560 2800 {}
N 2560 2800 2560 2900 {}
N 2560 2900 2560 3000 {}
N 2560 3000 2580 3000 {}
N 2620 2770 2620 2720 {}
N 2620 2830 2620 2900 {}
N 2620 2900 2620 2970 {}
N 2620 3030 2620 3200 {}
N 2620 2900 2680 2900 {}
N 2800 2900 2860 2900 {}
N 2880 2800 2860 2800 {}
N 2860 2800 2860 2900 {}
N 2860 2900 2860 3000 {}
N 2860 3000 2880 3000 {}
N 2920 2600 2920 2770 {}
N 2920 2830 2920 2900 {}
N 2920 2900 2920 2970 {}
N 2920 3030 2920 3200 {}
N 2920 2900 3000 2900 {}
N 3000 2900 3060 2900 {}
N 3080 2800 3060 2800 {}
N 3060 2800 3060 2900 {}
N 3060 2900 3060 3000 {}
N 3060 3000 3080 3000 {}
N 3120 2770 3120 2720 {}
N 3120 2830 3120 2900 {}
N 3120 2900 3120 2970 {}
N 3120 3030 3120 3200 {}
N 3120 2900 3180 2900 {}
N 3300 2900 3360 2900 {}
N 3380 2800 3360 2800 {}
N 3360 2800 3360 2900 {}
N 3360 2900 3360 3000 {}
N 3360 3000 3380 3000 {}
N 3420 2600 3420 2770 {}
N 3420 2830 3420 2900 {}
N 3420 2900 3420 2970 {}
N 3420 3030 3420 3200 {}
N 3420 2900 3500 2900 {}
N 3500 2900 3560 2900 {}
N 3580 2800 3560 2800 {}
N 3560 2800 3560 2900 {}
N 3560 2900 3560 3000 {}
N 3560 3000 3580 3000 {}
N 3620 2770 3620 2720 {}
N 3620 2830 3620 2900 {}
N 3620 2900 3620 2970 {}
N 3620 3030 3620 3200 {}
N 3620 2900 3680 2900 {}
T {---- signal path: pair, degeneration ladder, loads ----} 160 -500 0 0 0.35 0.35 {}
T {load, 2.1 mA x 150 ohm} 180 -290 0 0 0.2 0.2 {}
T {= 0.32 V below VTOP} 180 -270 0 0 0.2 0.2 {}
T {main units, 0.18 mA each} 190 30 0 0 0.2 0.2 {}
T {sense units, f = 0.26;} 740 40 0 0 0.2 0.2 {}
T {Rs, rsil: Vt/5 at 0.74 mA} 740 60 0 0 0.2 0.2 {}
T {replica diodes at} 760 -140 0 0 0.2 0.2 {}
T {the sense units' density,} 760 -120 0 0 0.2 0.2 {}
T {behind Rsd = Rs} 760 -100 0 0 0.2 0.2 {}
T {static tails, 0.3 mA a side} 450 600 0 0 0.2 0.2 {}
T {from the reference} 450 620 0 0 0.2 0.2 {}
T {Re at code 0:} 1015 450 0 0 0.2 0.2 {}
T {0 dB through} 1015 470 0 0 0.2 0.2 {}
T {the buffer} 1015 490 0 0 0.2 0.2 {}
T {branches: 2 dB steps of summed conductance, trimmed per code;} 1235 450 0 0 0.2 0.2 {}
T {switch at 60 % of its branch, on-resistance held by VGON} 1235 470 0 0 0.2 0.2 {}
T {---- correction: converters, replica ladder, tail drive ----} 160 1000 0 0 0.35 0.35 {}
T {loop current mirror, 0.2 mA} 450 1200 0 0 0.2 0.2 {}
T {2 units of NB_CORE} 450 1720 0 0 0.2 0.2 {}
T {converters, held current} 1140 1540 0 0 0.2 0.2 {}
T {loop source: replica and EC sink, 2.2 mA} 1140 1210 0 0 0.2 0.2 {}
T {followers onto GT} 700 1460 0 0 0.2 0.2 {}
T {drops 0.45 V, Vce under 1.5 V} 580 1170 0 0 0.2 0.2 {}
T {follower sink, 1 mA} 660 1860 0 0 0.2 0.2 {}
T {replica units, 3 x 0.4 mA;} 1140 2110 0 0 0.2 0.2 {}
T {GR is joined to GT at the top level} 1140 2130 0 0 0.2 0.2 {}
T {replica ladder: main ladder x 2, six fingers over three units;} 1635 1950 0 0 0.2 0.2 {}
T {replica switches at 5 % of their branch} 1635 1970 0 0 0.2 0.2 {}
T {---- switch drivers: ladder switch gates at VGON or VEE ----} 160 2500 0 0 0.35 0.35 {}
T {input inverters, minimum size} 260 3240 0 0 0.2 0.2 {}
T {output inverters on VGON: the switch gate is VGON when on} 760 3240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 2090 0 1 {name=l156 lab=RE1}
C {lab_pin.sym} 3220 2090 0 0 {name=l157 lab=RE2}
C {sg13g2_pr/npn13G2.sym} 400 3950 0 0 {name=Qx1[5:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 3920 0 1 {name=l158 lab=E1}
C {lab_pin.sym} 380 3950 0 0 {name=l159 lab=GT1}
C {lab_pin.sym} 420 3950 0 1 {name=l160 lab=VEE}
N 420 3980 420 4020 {lab=XE1}
C {sg13g2_pr/rppd.sym} 420 4050 0 0 {name=Rx1 w=8e-6 l=1.025e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 4080 0 1 {name=l161 lab=VEE}
N 420 4020 520 4020 {lab=XE1}
C {sg13g2_pr/cap_cmim.sym} 520 4050 0 0 {name=Cx1 model=cap_cmim w=50.46e-6 l=50.46e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 4140 0 0 {name=Mx1 l=0.45u w=500u ng=100 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 4140 0 0 {name=l162 lab=G1}
C {lab_pin.sym} 520 4140 0 1 {name=l163 lab=VEE}
C {lab_pin.sym} 520 4170 0 1 {name=l164 lab=VEE}
C {lab_pin.sym} 700 3920 0 1 {name=l165 lab=RE1}
C {sg13g2_pr/rppd.sym} 700 3950 0 0 {name=Ry1 w=8e-6 l=2.322e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 3980 0 1 {name=l166 lab=VEE}
C {lab_pin.sym} 820 3920 0 1 {name=l167 lab=RE1}
C {sg13g2_pr/cap_cmim.sym} 820 3950 0 0 {name=Cy1 model=cap_cmim w=35.68e-6 l=35.68e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 4040 0 0 {name=My1 l=0.45u w=250u ng=50 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 4040 0 0 {name=l168 lab=G1}
C {lab_pin.sym} 820 4040 0 1 {name=l169 lab=VEE}
C {lab_pin.sym} 820 4070 0 1 {name=l170 lab=VEE}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 3950 0 0 {name=Mk1 l=1u w=111.11u ng=22 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3920 0 1 {name=l171 lab=EC1}
C {lab_pin.sym} 980 3950 0 0 {name=l172 lab=NT}
C {lab_pin.sym} 1020 3950 0 1 {name=l173 lab=VEE}
C {lab_pin.sym} 1020 3980 0 1 {name=l174 lab=VEE}
C {lab_pin.sym} 1200 3920 0 1 {name=l175 lab=Y1}
C {sg13g2_pr/rppd.sym} 1200 3950 0 0 {name=Rz1 w=8e-6 l=1.284e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1200 4010 0 0 {name=Cz1 model=cap_cmim w=20.00e-6 l=20.00e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 4100 0 0 {name=Mz1 l=0.45u w=60u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 4100 0 0 {name=l176 lab=GB2}
C {lab_pin.sym} 1200 4100 0 1 {name=l177 lab=VEE}
C {lab_pin.sym} 1200 4130 0 1 {name=l178 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 2200 3950 0 0 {name=Qx2[5:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 3920 0 1 {name=l179 lab=E2}
C {lab_pin.sym} 2180 3950 0 0 {name=l180 lab=GT2}
C {lab_pin.sym} 2220 3950 0 1 {name=l181 lab=VEE}
N 2220 3980 2220 4020 {lab=XE2}
C {sg13g2_pr/rppd.sym} 2220 4050 0 0 {name=Rx2 w=8e-6 l=1.025e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2220 4080 0 1 {name=l182 lab=VEE}
N 2220 4020 2320 4020 {lab=XE2}
C {sg13g2_pr/cap_cmim.sym} 2320 4050 0 0 {name=Cx2 model=cap_cmim w=50.46e-6 l=50.46e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 4140 0 0 {name=Mx2 l=0.45u w=500u ng=100 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 4140 0 0 {name=l183 lab=G1}
C {lab_pin.sym} 2320 4140 0 1 {name=l184 lab=VEE}
C {lab_pin.sym} 2320 4170 0 1 {name=l185 lab=VEE}
C {lab_pin.sym} 2500 3920 0 1 {name=l186 lab=RE2}
C {sg13g2_pr/rppd.sym} 2500 3950 0 0 {name=Ry2 w=8e-6 l=2.322e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 3980 0 1 {name=l187 lab=VEE}
C {lab_pin.sym} 2620 3920 0 1 {name=l188 lab=RE2}
C {sg13g2_pr/cap_cmim.sym} 2620 3950 0 0 {name=Cy2 model=cap_cmim w=35.68e-6 l=35.68e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 4040 0 0 {name=My2 l=0.45u w=250u ng=50 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 4040 0 0 {name=l189 lab=G1}
C {lab_pin.sym} 2620 4040 0 1 {name=l190 lab=VEE}
C {lab_pin.sym} 2620 4070 0 1 {name=l191 lab=VEE}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 3950 0 0 {name=Mk2 l=1u w=111.11u ng=22 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 3920 0 1 {name=l192 lab=EC2}
C {lab_pin.sym} 2780 3950 0 0 {name=l193 lab=NT}
C {lab_pin.sym} 2820 3950 0 1 {name=l194 lab=VEE}
C {lab_pin.sym} 2820 3980 0 1 {name=l195 lab=VEE}
C {lab_pin.sym} 3000 3920 0 1 {name=l196 lab=Y2}
C {sg13g2_pr/rppd.sym} 3000 3950 0 0 {name=Rz2 w=8e-6 l=1.284e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 3000 4010 0 0 {name=Cz2 model=cap_cmim w=20.00e-6 l=20.00e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2980 4100 0 0 {name=Mz2 l=0.45u w=60u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 4100 0 0 {name=l197 lab=GB2}
C {lab_pin.sym} 3000 4100 0 1 {name=l198 lab=VEE}
C {lab_pin.sym} 3000 4130 0 1 {name=l199 lab=VEE}
N 520 4080 520 4110 {lab=XB1}
N 820 3980 820 4010 {lab=BY1}
C {lab_pin.sym} 1200 3980 0 1 {name=l200 lab=YZ1}
C {lab_pin.sym} 420 4020 0 0 {name=l201 lab=XE1}
C {lab_pin.sym} 520 4080 0 1 {name=l202 lab=XB1}
C {lab_pin.sym} 820 3980 0 1 {name=l203 lab=BY1}
C {lab_pin.sym} 1200 4040 0 1 {name=l204 lab=ZB1}
N 1200 4040 1200 4070 {lab=ZB1}
N 2320 4080 2320 4110 {lab=XB2}
N 2620 3980 2620 4010 {lab=BY2}
C {lab_pin.sym} 3000 3980 0 1 {name=l205 lab=YZ2}
C {lab_pin.sym} 2220 4020 0 0 {name=l206 lab=XE2}
C {lab_pin.sym} 2320 4080 0 1 {name=l207 lab=XB2}
C {lab_pin.sym} 2620 3980 0 1 {name=l208 lab=BY2}
C {lab_pin.sym} 3000 4040 0 1 {name=l209 lab=ZB2}
N 3000 4040 3000 4070 {lab=ZB2}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 3950 0 0 {name=Mtp l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3280 3950 0 0 {name=l210 lab=PB}
C {lab_pin.sym} 3320 3920 0 1 {name=l211 lab=VCC}
C {lab_pin.sym} 3320 3950 0 1 {name=l212 lab=VCC}
N 3320 3980 3320 4030 {lab=NT}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 4060 0 0 {name=Mtb l=0.5u w=5.56u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 4060 0 1 {name=l213 lab=VEE}
C {lab_pin.sym} 3320 4090 0 1 {name=l214 lab=VEE}
C {lab_pin.sym} 3280 4060 0 0 {name=l215 lab=NT}
C {lab_pin.sym} 3320 4030 0 1 {name=l216 lab=NT}
T {correction fingers, replica emitters, EC sinks, Y compensation} 400 3820 0 0 0.4 0.4 {}
T {static tail gate} 3240 3820 0 0 0.4 0.4 {}
