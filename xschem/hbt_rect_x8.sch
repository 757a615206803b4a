v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {npn13G2 rectifier triplet: input devices A and B with their collectors joined, a reference device R of 8 units, all on one emitter, in the row DRRRRABRRRRD, a dummy at each end with every terminal on SUB.} -300 -260 0 0 0.3 0.3 {}
N 20 -60 20 -30 {lab=C}
N -40 0 -20 0 {lab=BA}
N 20 0 60 0 {lab=SUB}
N 20 30 20 70 {lab=E}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QA model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -60 0 0 {name=lac lab=C}
C {lab_pin.sym} -40 0 0 0 {name=lab lab=BA}
C {lab_pin.sym} 60 0 0 1 {name=las lab=SUB}
C {lab_pin.sym} 20 70 0 1 {name=lae lab=E}
N 180 -60 180 -30 {lab=C}
N 120 0 140 0 {lab=BB}
N 180 0 220 0 {lab=SUB}
N 180 30 180 70 {lab=E}
C {sg13g2_pr/npn13G2.sym} 160 0 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 180 -60 0 0 {name=lbc lab=C}
C {lab_pin.sym} 120 0 0 0 {name=lbb lab=BB}
C {lab_pin.sym} 220 0 0 1 {name=lbs lab=SUB}
C {lab_pin.sym} 180 70 0 1 {name=lbe lab=E}
N 340 -60 340 -30 {lab=CR}
N 280 0 300 0 {lab=BR}
N 340 0 380 0 {lab=SUB}
N 340 30 340 70 {lab=E}
C {sg13g2_pr/npn13G2.sym} 320 0 0 0 {name=QR[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 -60 0 0 {name=lrc lab=CR}
C {lab_pin.sym} 280 0 0 0 {name=lrb lab=BR}
C {lab_pin.sym} 380 0 0 1 {name=lrs lab=SUB}
C {lab_pin.sym} 340 70 0 1 {name=lre lab=E}
N 500 -60 500 -30 {lab=SUB}
N 440 0 460 0 {lab=SUB}
N 500 0 540 0 {lab=SUB}
N 500 30 500 70 {lab=SUB}
C {sg13g2_pr/npn13G2.sym} 480 0 0 0 {name=QD[1:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 -60 0 0 {name=ldc lab=SUB}
C {lab_pin.sym} 440 0 0 0 {name=ldb lab=SUB}
C {lab_pin.sym} 540 0 0 1 {name=lds lab=SUB}
C {lab_pin.sym} 500 70 0 1 {name=lde lab=SUB}
C {iopin.sym} -240 -160 0 0 {name=p0 lab=C}
C {iopin.sym} -240 -130 0 0 {name=p1 lab=BA}
C {iopin.sym} -240 -100 0 0 {name=p2 lab=BB}
C {iopin.sym} -240 -70 0 0 {name=p3 lab=CR}
C {iopin.sym} -240 -40 0 0 {name=p4 lab=BR}
C {iopin.sym} -240 -10 0 0 {name=p5 lab=E}
C {iopin.sym} -240 20 0 0 {name=p6 lab=SUB}
