v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Base-ballasted npn13G2 array, 8 fingers. 69.8 kohm in each base, three 0.5 x 45 um rppd strips in series, two shorted dummy strips.} -300 -260 0 0 0.3 0.3 {}
T {Fingers are single instances so that benches can probe each one by name.} -300 -220 0 0 0.25 0.25 {}
N 20 -60 20 -30 {lab=C}
N -40 0 -20 0 {lab=BF0}
N 20 0 60 0 {lab=SUB}
N 20 30 20 70 {lab=E}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -60 0 0 {name=pc0 lab=C}
C {lab_pin.sym} -40 0 0 0 {name=pb0 lab=BF0}
C {lab_pin.sym} 60 0 0 1 {name=ps0 lab=SUB}
C {lab_pin.sym} 20 70 0 1 {name=pe0 lab=E}
N 180 -60 180 -30 {lab=C}
N 120 0 140 0 {lab=BF1}
N 180 0 220 0 {lab=SUB}
N 180 30 180 70 {lab=E}
C {sg13g2_pr/npn13G2.sym} 160 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 180 -60 0 0 {name=pc1 lab=C}
C {lab_pin.sym} 120 0 0 0 {name=pb1 lab=BF1}
C {lab_pin.sym} 220 0 0 1 {name=ps1 lab=SUB}
C {lab_pin.sym} 180 70 0 1 {name=pe1 lab=E}
N 340 -60 340 -30 {lab=C}
N 280 0 300 0 {lab=BF2}
N 340 0 380 0 {lab=SUB}
N 340 30 340 70 {lab=E}
C {sg13g2_pr/npn13G2.sym} 320 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 -60 0 0 {name=pc2 lab=C}
C {lab_pin.sym} 280 0 0 0 {name=pb2 lab=BF2}
C {lab_pin.sym} 380 0 0 1 {name=ps2 lab=SUB}
C {lab_pin.sym} 340 70 0 1 {name=pe2 lab=E}
N 500 -60 500 -30 {lab=C}
N 440 0 460 0 {lab=BF3}
N 500 0 540 0 {lab=SUB}
N 500 30 500 70 {lab=E}
C {sg13g2_pr/npn13G2.sym} 480 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 -60 0 0 {name=pc3 lab=C}
C {lab_pin.sym} 440 0 0 0 {name=pb3 lab=BF3}
C {lab_pin.sym} 540 0 0 1 {name=ps3 lab=SUB}
C {lab_pin.sym} 500 70 0 1 {name=pe3 lab=E}
N 660 -60 660 -30 {lab=C}
N 600 0 620 0 {lab=BF4}
N 660 0 700 0 {lab=SUB}
N 660 30 660 70 {lab=E}
C {sg13g2_pr/npn13G2.sym} 640 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 -60 0 0 {name=pc4 lab=C}
C {lab_pin.sym} 600 0 0 0 {name=pb4 lab=BF4}
C {lab_pin.sym} 700 0 0 1 {name=ps4 lab=SUB}
C {lab_pin.sym} 660 70 0 1 {name=pe4 lab=E}
N 820 -60 820 -30 {lab=C}
N 760 0 780 0 {lab=BF5}
N 820 0 860 0 {lab=SUB}
N 820 30 820 70 {lab=E}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -60 0 0 {name=pc5 lab=C}
C {lab_pin.sym} 760 0 0 0 {name=pb5 lab=BF5}
C {lab_pin.sym} 860 0 0 1 {name=ps5 lab=SUB}
C {lab_pin.sym} 820 70 0 1 {name=pe5 lab=E}
N 980 -60 980 -30 {lab=C}
N 920 0 940 0 {lab=BF6}
N 980 0 1020 0 {lab=SUB}
N 980 30 980 70 {lab=E}
C {sg13g2_pr/npn13G2.sym} 960 0 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 -60 0 0 {name=pc6 lab=C}
C {lab_pin.sym} 920 0 0 0 {name=pb6 lab=BF6}
C {lab_pin.sym} 1020 0 0 1 {name=ps6 lab=SUB}
C {lab_pin.sym} 980 70 0 1 {name=pe6 lab=E}
N 1140 -60 1140 -30 {lab=C}
N 1080 0 1100 0 {lab=BF7}
N 1140 0 1180 0 {lab=SUB}
N 1140 30 1140 70 {lab=E}
C {sg13g2_pr/npn13G2.sym} 1120 0 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1140 -60 0 0 {name=pc7 lab=C}
C {lab_pin.sym} 1080 0 0 0 {name=pb7 lab=BF7}
C {lab_pin.sym} 1180 0 0 1 {name=ps7 lab=SUB}
C {lab_pin.sym} 1140 70 0 1 {name=pe7 lab=E}
N 20 200 20 230 {lab=BF7,BF6,BF5,BF4,BF3,BF2,BF1,BF0}
N 20 290 20 320 {lab=BM7,BM6,BM5,BM4,BM3,BM2,BM1,BM0}
C {sg13g2_pr/rppd.sym} 20 260 0 0 {name=R1[7:0] w=0.5e-6 l=45e-6 model=rppd body=SUB spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 200 0 0 {name=pr1 lab=BF7,BF6,BF5,BF4,BF3,BF2,BF1,BF0}
C {lab_pin.sym} 20 320 0 0 {name=pr2 lab=BM7,BM6,BM5,BM4,BM3,BM2,BM1,BM0}
N 100 200 100 230 {lab=BM7,BM6,BM5,BM4,BM3,BM2,BM1,BM0}
N 100 290 100 320 {lab=BN7,BN6,BN5,BN4,BN3,BN2,BN1,BN0}
C {sg13g2_pr/rppd.sym} 100 260 0 0 {name=R2[7:0] w=0.5e-6 l=45e-6 model=rppd body=SUB spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 200 0 0 {name=pr3 lab=BM7,BM6,BM5,BM4,BM3,BM2,BM1,BM0}
C {lab_pin.sym} 100 320 0 0 {name=pr4 lab=BN7,BN6,BN5,BN4,BN3,BN2,BN1,BN0}
N 180 200 180 230 {lab=BN7,BN6,BN5,BN4,BN3,BN2,BN1,BN0}
N 180 290 180 320 {lab=B}
C {sg13g2_pr/rppd.sym} 180 260 0 0 {name=R3[7:0] w=0.5e-6 l=45e-6 model=rppd body=SUB spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 200 0 0 {name=pr5 lab=BN7,BN6,BN5,BN4,BN3,BN2,BN1,BN0}
C {lab_pin.sym} 180 320 0 0 {name=pr6 lab=B}
C {sg13g2_pr/rppd.sym} 300 260 0 0 {name=RD[1:0] w=0.5e-6 l=45e-6 model=rppd body=SUB spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 230 0 0 {name=pd1 lab=SUB}
C {lab_pin.sym} 300 290 0 0 {name=pd2 lab=SUB}
C {iopin.sym} -240 -160 0 0 {name=p8 lab=C}
C {iopin.sym} -240 -130 0 0 {name=p9 lab=B}
C {iopin.sym} -240 -100 0 0 {name=p10 lab=E}
C {iopin.sym} -240 -70 0 0 {name=p11 lab=SUB}
