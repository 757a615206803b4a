v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rppd array, two resistors A and B of one 1 x 5 um strip each, side by side, a dummy strip at each end on SUB.} -300 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RA w=1e-6 l=5e-6 model=rppd body=SUB spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=lAt lab=A1}
C {lab_pin.sym} 0 30 0 0 {name=lAb lab=A2}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RB w=1e-6 l=5e-6 model=rppd body=SUB spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=lBt lab=B1}
C {lab_pin.sym} 200 30 0 0 {name=lBb lab=B2}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RD[1:0] w=1e-6 l=5e-6 model=rppd body=SUB spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=ld1 lab=SUB}
C {lab_pin.sym} 400 30 0 0 {name=ld2 lab=SUB}
C {iopin.sym} -240 -160 0 0 {name=p0 lab=A1}
C {iopin.sym} -240 -130 0 0 {name=p1 lab=A2}
C {iopin.sym} -240 -100 0 0 {name=p2 lab=B1}
C {iopin.sym} -240 -70 0 0 {name=p3 lab=B2}
C {iopin.sym} -240 -40 0 0 {name=p4 lab=SUB}
