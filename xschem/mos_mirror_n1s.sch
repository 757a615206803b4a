v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sg13_lv_nmos mirror of ratio 1 with the gates on G and the input drain on IN alone, built of units of two 4 um by 2 um fingers in BAAB order (A input, B output), with a dummy finger at each end whose gate and outer row are on S.} -300 -260 0 0 0.3 0.3 {}
N 20 -60 20 -30 {lab=IN}
N -40 0 -20 0 {lab=G}
N 20 0 60 0 {lab=SUB}
N 20 30 20 70 {lab=S}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MIN l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -60 0 0 {name=l1t lab=IN}
C {lab_pin.sym} -40 0 0 0 {name=l1g lab=G}
C {lab_pin.sym} 60 0 0 1 {name=l1b lab=SUB}
C {lab_pin.sym} 20 70 0 1 {name=l1d lab=S}
N 180 -60 180 -30 {lab=OUT}
N 120 0 140 0 {lab=G}
N 180 0 220 0 {lab=SUB}
N 180 30 180 70 {lab=S}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=MOUT l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -60 0 0 {name=l2t lab=OUT}
C {lab_pin.sym} 120 0 0 0 {name=l2g lab=G}
C {lab_pin.sym} 220 0 0 1 {name=l2b lab=SUB}
C {lab_pin.sym} 180 70 0 1 {name=l2d lab=S}
N 340 -60 340 -30 {lab=S}
N 280 0 300 0 {lab=S}
N 340 0 380 0 {lab=SUB}
N 340 30 340 70 {lab=S}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MD[1:0] l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -60 0 0 {name=l3t lab=S}
C {lab_pin.sym} 280 0 0 0 {name=l3g lab=S}
C {lab_pin.sym} 380 0 0 1 {name=l3b lab=SUB}
C {lab_pin.sym} 340 70 0 1 {name=l3d lab=S}
C {iopin.sym} -240 -160 0 0 {name=p0 lab=IN}
C {iopin.sym} -240 -130 0 0 {name=p1 lab=G}
C {iopin.sym} -240 -100 0 0 {name=p2 lab=OUT}
C {iopin.sym} -240 -70 0 0 {name=p3 lab=S}
C {iopin.sym} -240 -40 0 0 {name=p4 lab=SUB}
