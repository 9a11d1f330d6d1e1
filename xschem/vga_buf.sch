v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
vga_buf.sch  Emitter followers fed from VTOP
------------------------------------------------------------} 160 -760 0 0 0.4 0.4 {}
T {w, l, ng, Nx and array widths are set by tools/vga_buf_sch.py} 160 -640 0 0 0.25 0.25 {}
C {iopin.sym} 160 -480 0 0 {name=p1 lab=VCC}
C {iopin.sym} 160 140 0 0 {name=p2 lab=VEE}
C {ipin.sym} 160 -160 0 0 {name=p3 lab=CP}
C {ipin.sym} 160 600 0 0 {name=p4 lab=CN}
C {opin.sym} 1000 -60 0 0 {name=p5 lab=OUTP}
C {opin.sym} 1000 700 0 0 {name=p6 lab=OUTN}
C {iopin.sym} 160 -400 0 0 {name=p7 lab=VTOP}
C {ipin.sym} 160 20 0 0 {name=p8 lab=NB_BUF}
C {sg13g2_pr/rppd.sym} 600 -300 0 0 {name=Rfp w=4e-6 l=0.817e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 580 -160 0 0 {name=Qp[5:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 20 0 0 {name=Msp l=1u w=120u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 600 460 0 0 {name=Rfn w=4e-6 l=0.817e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 580 600 0 0 {name=Qn[5:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 780 0 0 {name=Msn l=1u w=120u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -230 0 1 {name=l1 lab=FP}
C {lab_pin.sym} 680 -160 0 1 {name=l2 lab=VEE}
C {lab_pin.sym} 160 360 0 0 {name=l3 lab=VTOP}
C {lab_pin.sym} 160 900 0 0 {name=l4 lab=VEE}
C {lab_pin.sym} 160 780 0 0 {name=l5 lab=NB_BUF}
C {lab_pin.sym} 600 530 0 1 {name=l6 lab=FN}
C {lab_pin.sym} 680 600 0 1 {name=l7 lab=VEE}
N 160 -400 600 -400 {}
N 600 -400 1000 -400 {}
N 160 140 600 140 {}
N 600 140 1000 140 {}
N 600 -400 600 -330 {}
N 600 -270 600 -230 {}
N 600 -230 600 -190 {}
N 160 -160 560 -160 {}
N 600 -160 680 -160 {}
N 600 -130 600 -60 {}
N 600 -60 600 -10 {}
N 600 -60 1000 -60 {}
N 160 20 560 20 {}
N 600 20 600 50 {}
N 600 50 600 140 {}
N 160 360 600 360 {}
N 600 360 1000 360 {}
N 160 900 600 900 {}
N 600 900 1000 900 {}
N 600 360 600 430 {}
N 600 490 600 530 {}
N 600 530 600 570 {}
N 160 600 560 600 {}
N 600 600 680 600 {}
N 600 630 600 700 {}
N 600 700 600 750 {}
N 600 700 1000 700 {}
N 160 780 560 780 {}
N 600 780 600 810 {}
N 600 810 600 900 {}
T {follower OUTP} 180 -370 0 0 0.3 0.3 {}
T {feed 70 ohm, Vce 1.2 V at rest} 330 -320 0 0 0.2 0.2 {}
T {4 um wide for the 3 mA rating} 330 -300 0 0 0.2 0.2 {}
T {0.5 mA a unit, offset per instance} 760 -175 0 0 0.2 0.2 {}
T {sink 3 mA, 30 units} 760 10 0 0 0.2 0.2 {}
T {follower OUTN} 180 390 0 0 0.3 0.3 {}
T {feed 70 ohm, Vce 1.2 V at rest} 330 440 0 0 0.2 0.2 {}
T {4 um wide for the 3 mA rating} 330 460 0 0 0.2 0.2 {}
T {0.5 mA a unit, offset per instance} 760 585 0 0 0.2 0.2 {}
T {sink 3 mA, 30 units} 760 770 0 0 0.2 0.2 {}
T {port only: the followers run from VTOP} 250 -488 0 0 0.2 0.2 {}
