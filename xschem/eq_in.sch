v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
eq_in.sch  Equalizer first stage, bench load
------------------------------------------------------------} 160 -760 0 0 0.4 0.4 {}
T {w, l and ng are set by tools/eq_in_sch.py} 160 -640 0 0 0.25 0.25 {}
C {iopin.sym} 160 -400 0 0 {name=p1 lab=VCC}
C {iopin.sym} 160 300 0 0 {name=p2 lab=VEE}
C {ipin.sym} 160 -40 0 0 {name=p3 lab=INP}
C {ipin.sym} 160 20 0 0 {name=p4 lab=INN}
C {iopin.sym} 160 -160 0 0 {name=p5 lab=IBIAS}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -300 0 1 {name=Mb l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -300 0 0 {name=Mt l=1u w=40u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -40 0 0 {name=Mp l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -40 0 1 {name=Mn l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 860 140 0 0 {name=Rp w=1e-6 l=3.000e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 560 140 0 0 {name=Rn w=1e-6 l=3.000e-6 model=rppd body=VEE spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 -40 0 1 {name=l1 lab=INN}
C {lab_pin.sym} 500 40 0 0 {name=l2 lab=DN}
C {lab_pin.sym} 920 40 0 1 {name=l3 lab=DP}
C {lab_pin.sym} 700 -180 0 1 {name=l4 lab=T}
N 160 -400 360 -400 {}
N 360 -400 700 -400 {}
N 700 -400 1040 -400 {}
N 160 300 560 300 {}
N 560 300 860 300 {}
N 860 300 1040 300 {}
N 360 -300 360 -330 {}
N 700 -300 700 -330 {}
N 560 -40 560 -70 {}
N 860 -40 860 -70 {}
N 360 -400 360 -330 {}
N 700 -400 700 -330 {}
N 400 -300 420 -300 {}
N 420 -300 660 -300 {}
N 420 -300 420 -240 {}
N 420 -240 360 -240 {}
N 360 -270 360 -240 {}
N 360 -240 360 -160 {}
N 360 -160 160 -160 {}
N 700 -270 700 -180 {}
N 700 -180 700 -120 {}
N 560 -120 700 -120 {}
N 700 -120 860 -120 {}
N 560 -120 560 -70 {}
N 860 -120 860 -70 {}
N 160 -40 520 -40 {}
N 900 -40 940 -40 {}
N 560 -10 560 40 {}
N 560 40 560 110 {}
N 500 40 560 40 {}
N 860 -10 860 40 {}
N 860 40 860 110 {}
N 860 40 920 40 {}
N 560 170 560 300 {}
N 860 170 860 300 {}
T {bias mirror} 180 -380 0 0 0.3 0.3 {}
T {input pair and loads} 180 -120 0 0 0.3 0.3 {}
T {PMOS pair for an input common mode of 0.7 to 1.0 V} 180 -90 0 0 0.2 0.2 {}
T {reference, 100 uA} 190 -230 0 0 0.2 0.2 {}
T {tail 1 mA} 790 -260 0 0 0.2 0.2 {}
T {input pair, 50 fF a side} 590 60 0 0 0.2 0.2 {}
T {load 840 ohm} 460 140 0 0 0.2 0.2 {}
