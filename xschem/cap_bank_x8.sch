v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two matched cap_cmim capacitors of 4 units of 10 x 10 um each, ABBA over BAAB, with a common bottom plate, in a ring of 16 dummy units (both plates on SUB).} -300 -260 0 0 0.3 0.3 {}
N 0 -60 0 -30 {lab=TA}
N 0 30 0 60 {lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CA[3:0] model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -60 0 0 {name=l1t lab=TA}
C {lab_pin.sym} 0 60 0 0 {name=l1b lab=BOT}
N 160 -60 160 -30 {lab=TB}
N 160 30 160 60 {lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 160 0 0 0 {name=CB[3:0] model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 -60 0 0 {name=l2t lab=TB}
C {lab_pin.sym} 160 60 0 0 {name=l2b lab=BOT}
N 320 -60 320 -30 {lab=SUB}
N 320 30 320 60 {lab=SUB}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=CD[15:0] model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 -60 0 0 {name=l3t lab=SUB}
C {lab_pin.sym} 320 60 0 0 {name=l3b lab=SUB}
C {iopin.sym} -240 -160 0 0 {name=p0 lab=TA}
C {iopin.sym} -240 -130 0 0 {name=p1 lab=TB}
C {iopin.sym} -240 -100 0 0 {name=p2 lab=BOT}
C {iopin.sym} -240 -70 0 0 {name=p3 lab=SUB}
