v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Common-centroid npn13G2 pair, two fingers a side in ABBA order, a dummy at each end (every terminal on SUB).} -300 -260 0 0 0.3 0.3 {}
N 20 -60 20 -30 {lab=CA}
N -40 0 -20 0 {lab=BA}
N 20 0 60 0 {lab=SUB}
N 20 30 20 70 {lab=EA}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QA[1:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -60 0 0 {name=l4c lab=CA}
C {lab_pin.sym} -40 0 0 0 {name=l4b lab=BA}
C {lab_pin.sym} 60 0 0 1 {name=l4s lab=SUB}
C {lab_pin.sym} 20 70 0 1 {name=l4e lab=EA}
N 180 -60 180 -30 {lab=CB}
N 120 0 140 0 {lab=BB}
N 180 0 220 0 {lab=SUB}
N 180 30 180 70 {lab=EB}
C {sg13g2_pr/npn13G2.sym} 160 0 0 0 {name=QB[1:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 180 -60 0 0 {name=l5c lab=CB}
C {lab_pin.sym} 120 0 0 0 {name=l5b lab=BB}
C {lab_pin.sym} 220 0 0 1 {name=l5s lab=SUB}
C {lab_pin.sym} 180 70 0 1 {name=l5e lab=EB}
N 340 -60 340 -30 {lab=SUB}
N 280 0 300 0 {lab=SUB}
N 340 0 380 0 {lab=SUB}
N 340 30 340 70 {lab=SUB}
C {sg13g2_pr/npn13G2.sym} 320 0 0 0 {name=QD[1:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 -60 0 0 {name=l6c lab=SUB}
C {lab_pin.sym} 280 0 0 0 {name=l6b lab=SUB}
C {lab_pin.sym} 380 0 0 1 {name=l6s lab=SUB}
C {lab_pin.sym} 340 70 0 1 {name=l6e lab=SUB}
C {iopin.sym} -240 -160 0 0 {name=p0 lab=CA}
C {iopin.sym} -240 -130 0 0 {name=p1 lab=BA}
C {iopin.sym} -240 -100 0 0 {name=p2 lab=EA}
C {iopin.sym} -240 -70 0 0 {name=p3 lab=CB}
C {iopin.sym} -240 -40 0 0 {name=p4 lab=BB}
C {iopin.sym} -240 -10 0 0 {name=p5 lab=EB}
C {iopin.sym} -240 20 0 0 {name=p6 lab=SUB}
