v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
vga_buf.sch  Emitter followers fed from VTOP
------------------------------------------------------------} -400 -300 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VCC}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VEE}
C {ipin.sym} -300 80 0 0 {name=p3 lab=CP}
C {ipin.sym} -300 120 0 0 {name=p4 lab=CN}
C {opin.sym} -300 160 0 0 {name=p5 lab=OUTP}
C {opin.sym} -300 200 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -300 240 0 0 {name=p7 lab=VTOP}
C {ipin.sym} -300 280 0 0 {name=p8 lab=NB_BUF}
T {---- follower OUTP ----} 0 90 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 0 280 0 0 {name=Rfp w=4e-6 l=0.817e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 250 0 0 {name=l1 lab=VTOP}
C {lab_pin.sym} 0 310 0 0 {name=l2 lab=FP}
T {feed 70 ohm, Vce 1.2 V at rest} 45 320 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 280 0 0 {name=Qp0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 250 0 1 {name=l3 lab=FP}
C {lab_pin.sym} 400 280 0 0 {name=l4 lab=CP}
C {lab_pin.sym} 440 310 0 1 {name=l5 lab=OUTP}
C {lab_pin.sym} 440 280 0 1 {name=l6 lab=VEE}
T {six units, offset per instance} 465 320 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 280 0 0 {name=Qp1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 250 0 1 {name=l7 lab=FP}
C {lab_pin.sym} 820 280 0 0 {name=l8 lab=CP}
C {lab_pin.sym} 860 310 0 1 {name=l9 lab=OUTP}
C {lab_pin.sym} 860 280 0 1 {name=l10 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1260 280 0 0 {name=Qp2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1280 250 0 1 {name=l11 lab=FP}
C {lab_pin.sym} 1240 280 0 0 {name=l12 lab=CP}
C {lab_pin.sym} 1280 310 0 1 {name=l13 lab=OUTP}
C {lab_pin.sym} 1280 280 0 1 {name=l14 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1680 280 0 0 {name=Qp3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1700 250 0 1 {name=l15 lab=FP}
C {lab_pin.sym} 1660 280 0 0 {name=l16 lab=CP}
C {lab_pin.sym} 1700 310 0 1 {name=l17 lab=OUTP}
C {lab_pin.sym} 1700 280 0 1 {name=l18 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 2100 280 0 0 {name=Qp4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 250 0 1 {name=l19 lab=FP}
C {lab_pin.sym} 2080 280 0 0 {name=l20 lab=CP}
C {lab_pin.sym} 2120 310 0 1 {name=l21 lab=OUTP}
C {lab_pin.sym} 2120 280 0 1 {name=l22 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 2520 280 0 0 {name=Qp5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2540 250 0 1 {name=l23 lab=FP}
C {lab_pin.sym} 2500 280 0 0 {name=l24 lab=CP}
C {lab_pin.sym} 2540 310 0 1 {name=l25 lab=OUTP}
C {lab_pin.sym} 2540 280 0 1 {name=l26 lab=VEE}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 540 0 0 {name=Msp l=1u w=120u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l27 lab=OUTP}
C {lab_pin.sym} -20 540 0 0 {name=l28 lab=NB_BUF}
C {lab_pin.sym} 20 570 0 1 {name=l29 lab=VEE}
C {lab_pin.sym} 20 540 0 1 {name=l30 lab=VEE}
T {sink 3 mA, 30 units} 45 580 0 0 0.2 0.2 {}
T {---- follower OUTN ----} 0 690 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 0 880 0 0 {name=Rfn w=4e-6 l=0.817e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 850 0 0 {name=l31 lab=VTOP}
C {lab_pin.sym} 0 910 0 0 {name=l32 lab=FN}
T {feed 70 ohm, Vce 1.2 V at rest} 45 920 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 880 0 0 {name=Qn0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 850 0 1 {name=l33 lab=FN}
C {lab_pin.sym} 400 880 0 0 {name=l34 lab=CN}
C {lab_pin.sym} 440 910 0 1 {name=l35 lab=OUTN}
C {lab_pin.sym} 440 880 0 1 {name=l36 lab=VEE}
T {six units, offset per instance} 465 920 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 880 0 0 {name=Qn1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 850 0 1 {name=l37 lab=FN}
C {lab_pin.sym} 820 880 0 0 {name=l38 lab=CN}
C {lab_pin.sym} 860 910 0 1 {name=l39 lab=OUTN}
C {lab_pin.sym} 860 880 0 1 {name=l40 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1260 880 0 0 {name=Qn2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1280 850 0 1 {name=l41 lab=FN}
C {lab_pin.sym} 1240 880 0 0 {name=l42 lab=CN}
C {lab_pin.sym} 1280 910 0 1 {name=l43 lab=OUTN}
C {lab_pin.sym} 1280 880 0 1 {name=l44 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 1680 880 0 0 {name=Qn3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1700 850 0 1 {name=l45 lab=FN}
C {lab_pin.sym} 1660 880 0 0 {name=l46 lab=CN}
C {lab_pin.sym} 1700 910 0 1 {name=l47 lab=OUTN}
C {lab_pin.sym} 1700 880 0 1 {name=l48 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 2100 880 0 0 {name=Qn4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 850 0 1 {name=l49 lab=FN}
C {lab_pin.sym} 2080 880 0 0 {name=l50 lab=CN}
C {lab_pin.sym} 2120 910 0 1 {name=l51 lab=OUTN}
C {lab_pin.sym} 2120 880 0 1 {name=l52 lab=VEE}
C {sg13g2_pr/npn13G2.sym} 2520 880 0 0 {name=Qn5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2540 850 0 1 {name=l53 lab=FN}
C {lab_pin.sym} 2500 880 0 0 {name=l54 lab=CN}
C {lab_pin.sym} 2540 910 0 1 {name=l55 lab=OUTN}
C {lab_pin.sym} 2540 880 0 1 {name=l56 lab=VEE}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1140 0 0 {name=Msn l=1u w=120u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1110 0 1 {name=l57 lab=OUTN}
C {lab_pin.sym} -20 1140 0 0 {name=l58 lab=NB_BUF}
C {lab_pin.sym} 20 1170 0 1 {name=l59 lab=VEE}
C {lab_pin.sym} 20 1140 0 1 {name=l60 lab=VEE}
T {sink 3 mA, 30 units} 45 1180 0 0 0.2 0.2 {}
T {Generated by tools/vga_buf_sch.py; edit the generator, not this file.} -400 -220 0 0 0.25 0.25 {}
