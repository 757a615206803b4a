v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two separate cap_cmim capacitors of 8.11 x 8.11 um, A and B, each with both plates brought out, in a ptap ring.} -300 -260 0 0 0.3 0.3 {}
N 0 -60 0 -30 {lab=TA}
N 0 30 0 60 {lab=BA}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CA model=cap_cmim w=8.11e-6 l=8.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -60 0 0 {name=l1t lab=TA}
C {lab_pin.sym} 0 60 0 0 {name=l1b lab=BA}
N 160 -60 160 -30 {lab=TB}
N 160 30 160 60 {lab=BB}
C {sg13g2_pr/cap_cmim.sym} 160 0 0 0 {name=CB model=cap_cmim w=8.11e-6 l=8.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 -60 0 0 {name=l2t lab=TB}
C {lab_pin.sym} 160 60 0 0 {name=l2b lab=BB}
C {iopin.sym} -240 -160 0 0 {name=p0 lab=TA}
C {iopin.sym} -240 -130 0 0 {name=p1 lab=BA}
C {iopin.sym} -240 -100 0 0 {name=p2 lab=TB}
C {iopin.sym} -240 -70 0 0 {name=p3 lab=BB}
C {iopin.sym} -240 -40 0 0 {name=p4 lab=SUB}
