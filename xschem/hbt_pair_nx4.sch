v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Neutralised npn13G2 pair for a detector stage, one emitter a side, a junction unit of 4 emitters a side from each collector to the opposite base (base and emitter tied), a replica of one side with its own terminals, and a dummy with every terminal on SUB.} -300 -260 0 0 0.3 0.3 {}
N 20 -60 20 -30 {lab=CA}
N -40 0 -20 0 {lab=BA}
N 20 0 60 0 {lab=SUB}
N 20 30 20 70 {lab=E}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QA model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -60 0 0 {name=l1c lab=CA}
C {lab_pin.sym} -40 0 0 0 {name=l1b lab=BA}
C {lab_pin.sym} 60 0 0 1 {name=l1s lab=SUB}
C {lab_pin.sym} 20 70 0 1 {name=l1e lab=E}
N 180 -60 180 -30 {lab=CB}
N 120 0 140 0 {lab=BB}
N 180 0 220 0 {lab=SUB}
N 180 30 180 70 {lab=E}
C {sg13g2_pr/npn13G2.sym} 160 0 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 180 -60 0 0 {name=l2c lab=CB}
C {lab_pin.sym} 120 0 0 0 {name=l2b lab=BB}
C {lab_pin.sym} 220 0 0 1 {name=l2s lab=SUB}
C {lab_pin.sym} 180 70 0 1 {name=l2e lab=E}
N 340 -60 340 -30 {lab=CA}
N 280 0 300 0 {lab=BB}
N 340 0 380 0 {lab=SUB}
N 340 30 340 70 {lab=BB}
C {sg13g2_pr/npn13G2.sym} 320 0 0 0 {name=KA model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 340 -60 0 0 {name=l3c lab=CA}
C {lab_pin.sym} 280 0 0 0 {name=l3b lab=BB}
C {lab_pin.sym} 380 0 0 1 {name=l3s lab=SUB}
C {lab_pin.sym} 340 70 0 1 {name=l3e lab=BB}
N 500 -60 500 -30 {lab=CB}
N 440 0 460 0 {lab=BA}
N 500 0 540 0 {lab=SUB}
N 500 30 500 70 {lab=BA}
C {sg13g2_pr/npn13G2.sym} 480 0 0 0 {name=KB model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 500 -60 0 0 {name=l4c lab=CB}
C {lab_pin.sym} 440 0 0 0 {name=l4b lab=BA}
C {lab_pin.sym} 540 0 0 1 {name=l4s lab=SUB}
C {lab_pin.sym} 500 70 0 1 {name=l4e lab=BA}
N 660 -60 660 -30 {lab=CR}
N 600 0 620 0 {lab=BR}
N 660 0 700 0 {lab=SUB}
N 660 30 660 70 {lab=ER}
C {sg13g2_pr/npn13G2.sym} 640 0 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 -60 0 0 {name=l5c lab=CR}
C {lab_pin.sym} 600 0 0 0 {name=l5b lab=BR}
C {lab_pin.sym} 700 0 0 1 {name=l5s lab=SUB}
C {lab_pin.sym} 660 70 0 1 {name=l5e lab=ER}
N 820 -60 820 -30 {lab=SUB}
N 760 0 780 0 {lab=SUB}
N 820 0 860 0 {lab=SUB}
N 820 30 820 70 {lab=SUB}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -60 0 0 {name=l6c lab=SUB}
C {lab_pin.sym} 760 0 0 0 {name=l6b lab=SUB}
C {lab_pin.sym} 860 0 0 1 {name=l6s lab=SUB}
C {lab_pin.sym} 820 70 0 1 {name=l6e lab=SUB}
C {iopin.sym} -240 -160 0 0 {name=p0 lab=CA}
C {iopin.sym} -240 -130 0 0 {name=p1 lab=BA}
C {iopin.sym} -240 -100 0 0 {name=p2 lab=CB}
C {iopin.sym} -240 -70 0 0 {name=p3 lab=BB}
C {iopin.sym} -240 -40 0 0 {name=p4 lab=E}
C {iopin.sym} -240 -10 0 0 {name=p5 lab=CR}
C {iopin.sym} -240 20 0 0 {name=p6 lab=BR}
C {iopin.sym} -240 50 0 0 {name=p7 lab=ER}
C {iopin.sym} -240 80 0 0 {name=p8 lab=SUB}
