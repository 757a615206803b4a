v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Detector limiting stage: cap_cmim coupling capacitors, top plate on the input and bottom plate on the base, rppd base bias resistors from VB (four strips in series a side), a neutralised npn13G2 pair with junction units of three emitters and a replica of one side, rppd loads of 550 ohm, an rppd resistor in the replica's emitter that takes up the replica's lower current density, and a sg13_lv_nmos tail mirror of ratio 8 whose reference drain is held at the tail's voltage by the replica.} -300 -300 0 0 0.3 0.3 {}
N 0 -60 0 -30 {lab=INA}
N 0 30 0 60 {lab=BA}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CCA model=cap_cmim w=11.49e-6 l=11.49e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -60 0 0 {name=l1t lab=INA}
C {lab_pin.sym} 0 60 0 0 {name=l1b lab=BA}
N 120 -60 120 -30 {lab=INB}
N 120 30 120 60 {lab=BB}
C {sg13g2_pr/cap_cmim.sym} 120 0 0 0 {name=CCB model=cap_cmim w=11.49e-6 l=11.49e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 -60 0 0 {name=l2t lab=INB}
C {lab_pin.sym} 120 60 0 0 {name=l2b lab=BB}
C {sg13g2_pr/rppd.sym} 240 0 0 0 {name=RBA0 w=0.5e-6 l=7.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -30 0 0 {name=l3t lab=VB}
C {lab_pin.sym} 240 30 0 0 {name=l3b lab=NBA0}
C {sg13g2_pr/rppd.sym} 240 100 0 0 {name=RBA1 w=0.5e-6 l=7.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 70 0 0 {name=l4t lab=NBA0}
C {lab_pin.sym} 240 130 0 0 {name=l4b lab=NBA1}
C {sg13g2_pr/rppd.sym} 240 200 0 0 {name=RBA2 w=0.5e-6 l=7.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 170 0 0 {name=l4ct lab=NBA1}
C {lab_pin.sym} 240 230 0 0 {name=l4cb lab=NBA2}
C {sg13g2_pr/rppd.sym} 240 300 0 0 {name=RBA3 w=0.5e-6 l=7.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 270 0 0 {name=l4dt lab=NBA2}
C {lab_pin.sym} 240 330 0 0 {name=l4db lab=BA}
C {sg13g2_pr/rppd.sym} 360 0 0 0 {name=RBB0 w=0.5e-6 l=7.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 -30 0 0 {name=l5t lab=VB}
C {lab_pin.sym} 360 30 0 0 {name=l5b lab=NBB0}
C {sg13g2_pr/rppd.sym} 360 100 0 0 {name=RBB1 w=0.5e-6 l=7.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 70 0 0 {name=l6t lab=NBB0}
C {lab_pin.sym} 360 130 0 0 {name=l6b lab=NBB1}
C {sg13g2_pr/rppd.sym} 360 200 0 0 {name=RBB2 w=0.5e-6 l=7.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 170 0 0 {name=l6ct lab=NBB1}
C {lab_pin.sym} 360 230 0 0 {name=l6cb lab=NBB2}
C {sg13g2_pr/rppd.sym} 360 300 0 0 {name=RBB3 w=0.5e-6 l=7.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 270 0 0 {name=l6dt lab=NBB2}
C {lab_pin.sym} 360 330 0 0 {name=l6db lab=BB}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=RBD[3:0] w=0.5e-6 l=7.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -30 0 0 {name=l7t lab=GND}
C {lab_pin.sym} 480 30 0 0 {name=l7b lab=GND}
N 20 240 20 270 {lab=OUTA}
N -40 300 -20 300 {lab=BA}
N 20 300 60 300 {lab=GND}
N 20 330 20 370 {lab=E}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=QA model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 240 0 0 {name=l8c lab=OUTA}
C {lab_pin.sym} -40 300 0 0 {name=l8b lab=BA}
C {lab_pin.sym} 60 300 0 1 {name=l8s lab=GND}
C {lab_pin.sym} 20 370 0 1 {name=l8e lab=E}
N 180 240 180 270 {lab=OUTB}
N 120 300 140 300 {lab=BB}
N 180 300 220 300 {lab=GND}
N 180 330 180 370 {lab=E}
C {sg13g2_pr/npn13G2.sym} 160 300 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 180 240 0 0 {name=l9c lab=OUTB}
C {lab_pin.sym} 120 300 0 0 {name=l9b lab=BB}
C {lab_pin.sym} 220 300 0 1 {name=l9s lab=GND}
C {lab_pin.sym} 180 370 0 1 {name=l9e lab=E}
N 340 240 340 270 {lab=OUTA}
N 280 300 300 300 {lab=BB}
N 340 300 380 300 {lab=GND}
N 340 330 340 370 {lab=BB}
C {sg13g2_pr/npn13G2.sym} 320 300 0 0 {name=KA model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 340 240 0 0 {name=l10c lab=OUTA}
C {lab_pin.sym} 280 300 0 0 {name=l10b lab=BB}
C {lab_pin.sym} 380 300 0 1 {name=l10s lab=GND}
C {lab_pin.sym} 340 370 0 1 {name=l10e lab=BB}
N 500 240 500 270 {lab=OUTB}
N 440 300 460 300 {lab=BA}
N 500 300 540 300 {lab=GND}
N 500 330 500 370 {lab=BA}
C {sg13g2_pr/npn13G2.sym} 480 300 0 0 {name=KB model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 500 240 0 0 {name=l11c lab=OUTB}
C {lab_pin.sym} 440 300 0 0 {name=l11b lab=BA}
C {lab_pin.sym} 540 300 0 1 {name=l11s lab=GND}
C {lab_pin.sym} 500 370 0 1 {name=l11e lab=BA}
N 660 240 660 270 {lab=IREF}
N 600 300 620 300 {lab=VB}
N 660 300 700 300 {lab=GND}
N 660 330 660 370 {lab=YE}
C {sg13g2_pr/npn13G2.sym} 640 300 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 240 0 0 {name=l12c lab=IREF}
C {lab_pin.sym} 600 300 0 0 {name=l12b lab=VB}
C {lab_pin.sym} 700 300 0 1 {name=l12s lab=GND}
C {lab_pin.sym} 660 370 0 1 {name=l12e lab=YE}
N 820 240 820 270 {lab=GND}
N 760 300 780 300 {lab=GND}
N 820 300 860 300 {lab=GND}
N 820 330 820 370 {lab=GND}
C {sg13g2_pr/npn13G2.sym} 800 300 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 240 0 0 {name=l13c lab=GND}
C {lab_pin.sym} 760 300 0 0 {name=l13b lab=GND}
C {lab_pin.sym} 860 300 0 1 {name=l13s lab=GND}
C {lab_pin.sym} 820 370 0 1 {name=l13e lab=GND}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RLA w=1e-6 l=1.87e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l14t lab=VCC}
C {lab_pin.sym} 0 630 0 0 {name=l14b lab=OUTA}
C {sg13g2_pr/rppd.sym} 120 600 0 0 {name=RLB w=1e-6 l=1.87e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 570 0 0 {name=l16t lab=VCC}
C {lab_pin.sym} 120 630 0 0 {name=l16b lab=OUTB}
C {sg13g2_pr/rppd.sym} 240 600 0 0 {name=RLD[1:0] w=1e-6 l=1.87e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 570 0 0 {name=l18t lab=GND}
C {lab_pin.sym} 240 630 0 0 {name=l18b lab=GND}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RE w=1e-6 l=2.2e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l22t lab=YE}
C {lab_pin.sym} 0 830 0 0 {name=l22b lab=Y}
C {sg13g2_pr/rppd.sym} 120 800 0 0 {name=RED[2:0] w=1e-6 l=2.2e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 770 0 0 {name=l23t lab=GND}
C {lab_pin.sym} 120 830 0 0 {name=l23b lab=GND}
N 420 540 420 570 {lab=Y}
N 360 600 380 600 {lab=IREF}
N 420 600 460 600 {lab=GND}
N 420 630 420 670 {lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MREF l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 540 0 0 {name=l19d lab=Y}
C {lab_pin.sym} 360 600 0 0 {name=l19g lab=IREF}
C {lab_pin.sym} 460 600 0 1 {name=l19b lab=GND}
C {lab_pin.sym} 420 670 0 1 {name=l19s lab=GND}
N 580 540 580 570 {lab=E}
N 520 600 540 600 {lab=IREF}
N 580 600 620 600 {lab=GND}
N 580 630 580 670 {lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 600 0 0 {name=MTAIL l=2u w=128u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 540 0 0 {name=l20d lab=E}
C {lab_pin.sym} 520 600 0 0 {name=l20g lab=IREF}
C {lab_pin.sym} 620 600 0 1 {name=l20b lab=GND}
C {lab_pin.sym} 580 670 0 1 {name=l20s lab=GND}
N 740 540 740 570 {lab=GND}
N 680 600 700 600 {lab=GND}
N 740 600 780 600 {lab=GND}
N 740 630 740 670 {lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 600 0 0 {name=MD[1:0] l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 540 0 0 {name=l21d lab=GND}
C {lab_pin.sym} 680 600 0 0 {name=l21g lab=GND}
C {lab_pin.sym} 780 600 0 1 {name=l21b lab=GND}
C {lab_pin.sym} 740 670 0 1 {name=l21s lab=GND}
C {iopin.sym} -240 -160 0 0 {name=p0 lab=INA}
C {iopin.sym} -240 -130 0 0 {name=p1 lab=INB}
C {iopin.sym} -240 -100 0 0 {name=p2 lab=OUTA}
C {iopin.sym} -240 -70 0 0 {name=p3 lab=OUTB}
C {iopin.sym} -240 -40 0 0 {name=p4 lab=VB}
C {iopin.sym} -240 -10 0 0 {name=p5 lab=IREF}
C {iopin.sym} -240 20 0 0 {name=p6 lab=VCC}
C {iopin.sym} -240 50 0 0 {name=p7 lab=GND}
