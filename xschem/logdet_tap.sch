v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Rectifier tap: input devices QA and QB (collectors on SUM) and a reference device QR of four units (collector on VCC) on one tail, the reference base held at the inputs' common mode by two 50 kohm rppd resistors (eight 0.5 x 11.89 um strips in series each, drawn as two arrays of eight strips with a dummy at each end), and an sg13_lv_nmos tail mirror of ratio 4 (two 1 um by 5 um fingers in, eight out) fed at IREF. Dummy devices, strips and gates have every terminal on GND.} -300 -340 0 0 0.3 0.3 {}
N 20 -60 20 -30 {lab=SUM}
N -40 0 -20 0 {lab=INA}
N 20 0 60 0 {lab=GND}
N 20 30 20 70 {lab=TAIL}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QA model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -60 0 0 {name=lqa1 lab=SUM}
C {lab_pin.sym} -40 0 0 0 {name=lqa2 lab=INA}
C {lab_pin.sym} 60 0 0 1 {name=lqa3 lab=GND}
C {lab_pin.sym} 20 70 0 1 {name=lqa4 lab=TAIL}
N 180 -60 180 -30 {lab=SUM}
N 120 0 140 0 {lab=INB}
N 180 0 220 0 {lab=GND}
N 180 30 180 70 {lab=TAIL}
C {sg13g2_pr/npn13G2.sym} 160 0 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 180 -60 0 0 {name=lqb1 lab=SUM}
C {lab_pin.sym} 120 0 0 0 {name=lqb2 lab=INB}
C {lab_pin.sym} 220 0 0 1 {name=lqb3 lab=GND}
C {lab_pin.sym} 180 70 0 1 {name=lqb4 lab=TAIL}
N 340 -60 340 -30 {lab=VCC}
N 280 0 300 0 {lab=CM}
N 340 0 380 0 {lab=GND}
N 340 30 340 70 {lab=TAIL}
C {sg13g2_pr/npn13G2.sym} 320 0 0 0 {name=QR[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 -60 0 0 {name=lqr1 lab=VCC}
C {lab_pin.sym} 280 0 0 0 {name=lqr2 lab=CM}
C {lab_pin.sym} 380 0 0 1 {name=lqr3 lab=GND}
C {lab_pin.sym} 340 70 0 1 {name=lqr4 lab=TAIL}
N 500 -60 500 -30 {lab=GND}
N 440 0 460 0 {lab=GND}
N 500 0 540 0 {lab=GND}
N 500 30 500 70 {lab=GND}
C {sg13g2_pr/npn13G2.sym} 480 0 0 0 {name=QD[1:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 -60 0 0 {name=lqd1 lab=GND}
C {lab_pin.sym} 440 0 0 0 {name=lqd2 lab=GND}
C {lab_pin.sym} 540 0 0 1 {name=lqd3 lab=GND}
C {lab_pin.sym} 500 70 0 1 {name=lqd4 lab=GND}
C {sg13g2_pr/rppd.sym} 0 240 0 0 {name=RA0 w=0.5e-6 l=11.89e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 210 0 0 {name=lra0t lab=INA}
C {lab_pin.sym} 0 270 0 0 {name=lra0b lab=NA0}
C {sg13g2_pr/rppd.sym} 160 240 0 0 {name=RB0 w=0.5e-6 l=11.89e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 210 0 0 {name=lrb0t lab=INB}
C {lab_pin.sym} 160 270 0 0 {name=lrb0b lab=NB0}
C {sg13g2_pr/rppd.sym} 0 320 0 0 {name=RA1 w=0.5e-6 l=11.89e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 290 0 0 {name=lra1t lab=NA0}
C {lab_pin.sym} 0 350 0 0 {name=lra1b lab=NA1}
C {sg13g2_pr/rppd.sym} 160 320 0 0 {name=RB1 w=0.5e-6 l=11.89e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 290 0 0 {name=lrb1t lab=NB0}
C {lab_pin.sym} 160 350 0 0 {name=lrb1b lab=NB1}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RA2 w=0.5e-6 l=11.89e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=lra2t lab=NA1}
C {lab_pin.sym} 0 430 0 0 {name=lra2b lab=NA2}
C {sg13g2_pr/rppd.sym} 160 400 0 0 {name=RB2 w=0.5e-6 l=11.89e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 370 0 0 {name=lrb2t lab=NB1}
C {lab_pin.sym} 160 430 0 0 {name=lrb2b lab=NB2}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=RA3 w=0.5e-6 l=11.89e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 450 0 0 {name=lra3t lab=NA2}
C {lab_pin.sym} 0 510 0 0 {name=lra3b lab=NA3}
C {sg13g2_pr/rppd.sym} 160 480 0 0 {name=RB3 w=0.5e-6 l=11.89e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 450 0 0 {name=lrb3t lab=NB2}
C {lab_pin.sym} 160 510 0 0 {name=lrb3b lab=NB3}
C {sg13g2_pr/rppd.sym} 0 560 0 0 {name=RA4 w=0.5e-6 l=11.89e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 530 0 0 {name=lra4t lab=NA3}
C {lab_pin.sym} 0 590 0 0 {name=lra4b lab=NA4}
C {sg13g2_pr/rppd.sym} 160 560 0 0 {name=RB4 w=0.5e-6 l=11.89e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 530 0 0 {name=lrb4t lab=NB3}
C {lab_pin.sym} 160 590 0 0 {name=lrb4b lab=NB4}
C {sg13g2_pr/rppd.sym} 0 640 0 0 {name=RA5 w=0.5e-6 l=11.89e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 610 0 0 {name=lra5t lab=NA4}
C {lab_pin.sym} 0 670 0 0 {name=lra5b lab=NA5}
C {sg13g2_pr/rppd.sym} 160 640 0 0 {name=RB5 w=0.5e-6 l=11.89e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 610 0 0 {name=lrb5t lab=NB4}
C {lab_pin.sym} 160 670 0 0 {name=lrb5b lab=NB5}
C {sg13g2_pr/rppd.sym} 0 720 0 0 {name=RA6 w=0.5e-6 l=11.89e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 690 0 0 {name=lra6t lab=NA5}
C {lab_pin.sym} 0 750 0 0 {name=lra6b lab=NA6}
C {sg13g2_pr/rppd.sym} 160 720 0 0 {name=RB6 w=0.5e-6 l=11.89e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 690 0 0 {name=lrb6t lab=NB5}
C {lab_pin.sym} 160 750 0 0 {name=lrb6b lab=NB6}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RA7 w=0.5e-6 l=11.89e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=lra7t lab=NA6}
C {lab_pin.sym} 0 830 0 0 {name=lra7b lab=CM}
C {sg13g2_pr/rppd.sym} 160 800 0 0 {name=RB7 w=0.5e-6 l=11.89e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 770 0 0 {name=lrb7t lab=NB6}
C {lab_pin.sym} 160 830 0 0 {name=lrb7b lab=CM}
C {sg13g2_pr/rppd.sym} 320 240 0 0 {name=RD[3:0] w=0.5e-6 l=11.89e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 210 0 0 {name=lrdt lab=GND}
C {lab_pin.sym} 320 270 0 0 {name=lrdb lab=GND}
N 20 940 20 970 {lab=IREF}
N -40 1000 -20 1000 {lab=IREF}
N 20 1000 60 1000 {lab=GND}
N 20 1030 20 1070 {lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MIN l=5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 940 0 0 {name=lmi1 lab=IREF}
C {lab_pin.sym} -40 1000 0 0 {name=lmi2 lab=IREF}
C {lab_pin.sym} 60 1000 0 1 {name=lmi3 lab=GND}
C {lab_pin.sym} 20 1070 0 1 {name=lmi4 lab=GND}
N 180 940 180 970 {lab=TAIL}
N 120 1000 140 1000 {lab=IREF}
N 180 1000 220 1000 {lab=GND}
N 180 1030 180 1070 {lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1000 0 0 {name=MOUT l=5u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 940 0 0 {name=lmo1 lab=TAIL}
C {lab_pin.sym} 120 1000 0 0 {name=lmo2 lab=IREF}
C {lab_pin.sym} 220 1000 0 1 {name=lmo3 lab=GND}
C {lab_pin.sym} 180 1070 0 1 {name=lmo4 lab=GND}
N 340 940 340 970 {lab=GND}
N 280 1000 300 1000 {lab=GND}
N 340 1000 380 1000 {lab=GND}
N 340 1030 340 1070 {lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1000 0 0 {name=MD[1:0] l=5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 940 0 0 {name=lmd1 lab=GND}
C {lab_pin.sym} 280 1000 0 0 {name=lmd2 lab=GND}
C {lab_pin.sym} 380 1000 0 1 {name=lmd3 lab=GND}
C {lab_pin.sym} 340 1070 0 1 {name=lmd4 lab=GND}
C {iopin.sym} -240 -160 0 0 {name=p0 lab=INA}
C {iopin.sym} -240 -130 0 0 {name=p1 lab=INB}
C {iopin.sym} -240 -100 0 0 {name=p2 lab=SUM}
C {iopin.sym} -240 -70 0 0 {name=p3 lab=VCC}
C {iopin.sym} -240 -40 0 0 {name=p4 lab=IREF}
C {iopin.sym} -240 -10 0 0 {name=p5 lab=GND}
