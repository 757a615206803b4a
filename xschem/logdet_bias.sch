v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Detector bias: a PTAT core on a 1:8 npn13G2 pair (QC1, QC8) with an rppd resistor in the eight-unit side and sg13_lv_pmos mirrors, a loop that holds the VBE of QC1 across R1 (follower MY into the zero-TC diode MZIN, PMOS feed MVOUT), five PTAT stage references, six tap references each summed from a PTAT part (PG line) and a VBE part (PD line), a zero-TC sink ZERO and the compensation current COMP (PTAT source less zero-TC sink), both sinks cascoded from NG, a start-up device QS from PG to X, and two cap_cmim (CMA, CMB) from NG to X, bottom plates on NG, that hold the loop steady. Every primitive's dummy devices and strips are drawn, with every terminal on its supply.} -300 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QC1 model=npn13G2 spiceprefix=X Nx=1}
N 20 -30 20 -60 {lab=NG}
C {lab_pin.sym} 20 -60 0 0 {name=l1 lab=NG}
N -20 0 -40 0 {lab=X}
C {lab_pin.sym} -40 0 0 0 {name=l2 lab=X}
N 20 0 60 0 {lab=GND}
C {lab_pin.sym} 60 0 0 1 {name=l3 lab=GND}
N 20 30 20 70 {lab=GND}
C {lab_pin.sym} 20 70 0 1 {name=l4 lab=GND}
C {sg13g2_pr/npn13G2.sym} 160 0 0 0 {name=QC8[7:0] model=npn13G2 spiceprefix=X Nx=1}
N 180 -30 180 -60 {lab=PG}
C {lab_pin.sym} 180 -60 0 0 {name=l5 lab=PG}
N 140 0 120 0 {lab=X}
C {lab_pin.sym} 120 0 0 0 {name=l6 lab=X}
N 180 0 220 0 {lab=GND}
C {lab_pin.sym} 220 0 0 1 {name=l7 lab=GND}
N 180 30 180 70 {lab=E8}
C {lab_pin.sym} 180 70 0 1 {name=l8 lab=E8}
C {sg13g2_pr/npn13G2.sym} 320 0 0 0 {name=QCD[5:0] model=npn13G2 spiceprefix=X Nx=1}
N 340 -30 340 -60 {lab=GND}
C {lab_pin.sym} 340 -60 0 0 {name=l9 lab=GND}
N 300 0 280 0 {lab=GND}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=GND}
N 340 0 380 0 {lab=GND}
C {lab_pin.sym} 380 0 0 1 {name=l11 lab=GND}
N 340 30 340 70 {lab=GND}
C {lab_pin.sym} 340 70 0 1 {name=l12 lab=GND}
C {sg13g2_pr/npn13G2.sym} 480 0 0 0 {name=QS model=npn13G2 spiceprefix=X Nx=1}
N 500 -30 500 -60 {lab=PG}
C {lab_pin.sym} 500 -60 0 0 {name=l13 lab=PG}
N 460 0 440 0 {lab=PG}
C {lab_pin.sym} 440 0 0 0 {name=l14 lab=PG}
N 500 0 540 0 {lab=GND}
C {lab_pin.sym} 540 0 0 1 {name=l15 lab=GND}
N 500 30 500 70 {lab=X}
C {lab_pin.sym} 500 70 0 1 {name=l16 lab=X}
C {sg13g2_pr/npn13G2.sym} 640 0 0 0 {name=QSB model=npn13G2 spiceprefix=X Nx=1}
N 660 -30 660 -60 {lab=GND}
C {lab_pin.sym} 660 -60 0 0 {name=l17 lab=GND}
N 620 0 600 0 {lab=GND}
C {lab_pin.sym} 600 0 0 0 {name=l18 lab=GND}
N 660 0 700 0 {lab=GND}
C {lab_pin.sym} 700 0 0 1 {name=l19 lab=GND}
N 660 30 660 70 {lab=GND}
C {lab_pin.sym} 660 70 0 1 {name=l20 lab=GND}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=QSD[1:0] model=npn13G2 spiceprefix=X Nx=1}
N 820 -30 820 -60 {lab=GND}
C {lab_pin.sym} 820 -60 0 0 {name=l21 lab=GND}
N 780 0 760 0 {lab=GND}
C {lab_pin.sym} 760 0 0 0 {name=l22 lab=GND}
N 820 0 860 0 {lab=GND}
C {lab_pin.sym} 860 0 0 1 {name=l23 lab=GND}
N 820 30 820 70 {lab=GND}
C {lab_pin.sym} 820 70 0 1 {name=l24 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=CMA model=cap_cmim w=11.49e-6 l=11.49e-6 m=1 spiceprefix=X}
N 960 -30 960 -60 {lab=X}
C {lab_pin.sym} 960 -60 0 0 {name=l901 lab=X}
N 960 30 960 60 {lab=NG}
C {lab_pin.sym} 960 60 0 1 {name=l902 lab=NG}
C {sg13g2_pr/cap_cmim.sym} 1080 0 0 0 {name=CMB model=cap_cmim w=11.49e-6 l=11.49e-6 m=1 spiceprefix=X}
N 1080 -30 1080 -60 {lab=X}
C {lab_pin.sym} 1080 -60 0 0 {name=l903 lab=X}
N 1080 30 1080 60 {lab=NG}
C {lab_pin.sym} 1080 60 0 1 {name=l904 lab=NG}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RCA w=1e-6 l=7.45e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
N 0 170 0 140 {lab=E8}
C {lab_pin.sym} 0 140 0 0 {name=l25 lab=E8}
N 0 230 0 260 {lab=RCM}
C {lab_pin.sym} 0 260 0 1 {name=l26 lab=RCM}
C {sg13g2_pr/rppd.sym} 120 200 0 0 {name=RCB w=1e-6 l=7.45e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
N 120 170 120 140 {lab=RCM}
C {lab_pin.sym} 120 140 0 0 {name=l27 lab=RCM}
N 120 230 120 260 {lab=GND}
C {lab_pin.sym} 120 260 0 1 {name=l28 lab=GND}
C {sg13g2_pr/rppd.sym} 240 200 0 0 {name=RCD[1:0] w=1e-6 l=7.45e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
N 240 170 240 140 {lab=GND}
C {lab_pin.sym} 240 140 0 0 {name=l29 lab=GND}
N 240 230 240 260 {lab=GND}
C {lab_pin.sym} 240 260 0 1 {name=l30 lab=GND}
C {sg13g2_pr/rppd.sym} 360 200 0 0 {name=R1A0 w=0.5e-6 l=16.8e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
N 360 170 360 140 {lab=X}
C {lab_pin.sym} 360 140 0 0 {name=l31 lab=X}
N 360 230 360 260 {lab=R1A0}
C {lab_pin.sym} 360 260 0 1 {name=l32 lab=R1A0}
C {sg13g2_pr/rppd.sym} 480 200 0 0 {name=R1A1 w=0.5e-6 l=16.8e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
N 480 170 480 140 {lab=R1A0}
C {lab_pin.sym} 480 140 0 0 {name=l33 lab=R1A0}
N 480 230 480 260 {lab=R1A1}
C {lab_pin.sym} 480 260 0 1 {name=l34 lab=R1A1}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=R1A2 w=0.5e-6 l=16.8e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
N 600 170 600 140 {lab=R1A1}
C {lab_pin.sym} 600 140 0 0 {name=l35 lab=R1A1}
N 600 230 600 260 {lab=R1A2}
C {lab_pin.sym} 600 260 0 1 {name=l36 lab=R1A2}
C {sg13g2_pr/rppd.sym} 720 200 0 0 {name=R1A3 w=0.5e-6 l=16.8e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
N 720 170 720 140 {lab=R1A2}
C {lab_pin.sym} 720 140 0 0 {name=l37 lab=R1A2}
N 720 230 720 260 {lab=R1M}
C {lab_pin.sym} 720 260 0 1 {name=l38 lab=R1M}
C {sg13g2_pr/rppd.sym} 840 200 0 0 {name=R1B0 w=0.5e-6 l=16.8e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
N 840 170 840 140 {lab=R1M}
C {lab_pin.sym} 840 140 0 0 {name=l39 lab=R1M}
N 840 230 840 260 {lab=R1B0}
C {lab_pin.sym} 840 260 0 1 {name=l40 lab=R1B0}
C {sg13g2_pr/rppd.sym} 960 200 0 0 {name=R1B1 w=0.5e-6 l=16.8e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
N 960 170 960 140 {lab=R1B0}
C {lab_pin.sym} 960 140 0 0 {name=l41 lab=R1B0}
N 960 230 960 260 {lab=R1B1}
C {lab_pin.sym} 960 260 0 1 {name=l42 lab=R1B1}
C {sg13g2_pr/rppd.sym} 1080 200 0 0 {name=R1B2 w=0.5e-6 l=16.8e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
N 1080 170 1080 140 {lab=R1B1}
C {lab_pin.sym} 1080 140 0 0 {name=l43 lab=R1B1}
N 1080 230 1080 260 {lab=R1B2}
C {lab_pin.sym} 1080 260 0 1 {name=l44 lab=R1B2}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=R1B3 w=0.5e-6 l=16.8e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
N 1200 170 1200 140 {lab=R1B2}
C {lab_pin.sym} 1200 140 0 0 {name=l45 lab=R1B2}
N 1200 230 1200 260 {lab=GND}
C {lab_pin.sym} 1200 260 0 1 {name=l46 lab=GND}
C {sg13g2_pr/rppd.sym} 1320 200 0 0 {name=R1D[1:0] w=0.5e-6 l=16.8e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
N 1320 170 1320 140 {lab=GND}
C {lab_pin.sym} 1320 140 0 0 {name=l47 lab=GND}
N 1320 230 1320 260 {lab=GND}
C {lab_pin.sym} 1320 260 0 1 {name=l48 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MCIN l=3u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 370 20 340 {lab=VCC}
C {lab_pin.sym} 20 340 0 0 {name=l49 lab=VCC}
N -20 400 -40 400 {lab=PG}
C {lab_pin.sym} -40 400 0 0 {name=l50 lab=PG}
N 20 400 60 400 {lab=VCC}
C {lab_pin.sym} 60 400 0 1 {name=l51 lab=VCC}
N 20 430 20 470 {lab=PG}
C {lab_pin.sym} 20 470 0 1 {name=l52 lab=PG}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 400 0 0 {name=MCOUT l=3u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 180 370 180 340 {lab=VCC}
C {lab_pin.sym} 180 340 0 0 {name=l53 lab=VCC}
N 140 400 120 400 {lab=PG}
C {lab_pin.sym} 120 400 0 0 {name=l54 lab=PG}
N 180 400 220 400 {lab=VCC}
C {lab_pin.sym} 220 400 0 1 {name=l55 lab=VCC}
N 180 430 180 470 {lab=S5}
C {lab_pin.sym} 180 470 0 1 {name=l56 lab=S5}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 400 0 0 {name=MCD[1:0] l=3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 340 370 340 340 {lab=VCC}
C {lab_pin.sym} 340 340 0 0 {name=l57 lab=VCC}
N 300 400 280 400 {lab=VCC}
C {lab_pin.sym} 280 400 0 0 {name=l58 lab=VCC}
N 340 400 380 400 {lab=VCC}
C {lab_pin.sym} 380 400 0 1 {name=l59 lab=VCC}
N 340 430 340 470 {lab=VCC}
C {lab_pin.sym} 340 470 0 1 {name=l60 lab=VCC}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=MFIN l=3u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 540 370 540 340 {lab=VCC}
C {lab_pin.sym} 540 340 0 0 {name=l61 lab=VCC}
N 500 400 480 400 {lab=PG}
C {lab_pin.sym} 480 400 0 0 {name=l62 lab=PG}
N 540 400 580 400 {lab=VCC}
C {lab_pin.sym} 580 400 0 1 {name=l63 lab=VCC}
N 540 430 540 470 {lab=NG}
C {lab_pin.sym} 540 470 0 1 {name=l64 lab=NG}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 400 0 0 {name=MFOUT l=3u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 700 370 700 340 {lab=VCC}
C {lab_pin.sym} 700 340 0 0 {name=l65 lab=VCC}
N 660 400 640 400 {lab=PG}
C {lab_pin.sym} 640 400 0 0 {name=l66 lab=PG}
N 700 400 740 400 {lab=VCC}
C {lab_pin.sym} 740 400 0 1 {name=l67 lab=VCC}
N 700 430 700 470 {lab=COMP}
C {lab_pin.sym} 700 470 0 1 {name=l68 lab=COMP}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 400 0 0 {name=MFD[1:0] l=3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 860 370 860 340 {lab=VCC}
C {lab_pin.sym} 860 340 0 0 {name=l69 lab=VCC}
N 820 400 800 400 {lab=VCC}
C {lab_pin.sym} 800 400 0 0 {name=l70 lab=VCC}
N 860 400 900 400 {lab=VCC}
C {lab_pin.sym} 900 400 0 1 {name=l71 lab=VCC}
N 860 430 860 470 {lab=VCC}
C {lab_pin.sym} 860 470 0 1 {name=l72 lab=VCC}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 400 0 0 {name=MSAIN l=3u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1060 370 1060 340 {lab=VCC}
C {lab_pin.sym} 1060 340 0 0 {name=l73 lab=VCC}
N 1020 400 1000 400 {lab=PG}
C {lab_pin.sym} 1000 400 0 0 {name=l74 lab=PG}
N 1060 400 1100 400 {lab=VCC}
C {lab_pin.sym} 1100 400 0 1 {name=l75 lab=VCC}
N 1060 430 1060 470 {lab=S1}
C {lab_pin.sym} 1060 470 0 1 {name=l76 lab=S1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MSAOUT l=3u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 370 1220 340 {lab=VCC}
C {lab_pin.sym} 1220 340 0 0 {name=l77 lab=VCC}
N 1180 400 1160 400 {lab=PG}
C {lab_pin.sym} 1160 400 0 0 {name=l78 lab=PG}
N 1220 400 1260 400 {lab=VCC}
C {lab_pin.sym} 1260 400 0 1 {name=l79 lab=VCC}
N 1220 430 1220 470 {lab=S2}
C {lab_pin.sym} 1220 470 0 1 {name=l80 lab=S2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 400 0 0 {name=MSAD[1:0] l=3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1380 370 1380 340 {lab=VCC}
C {lab_pin.sym} 1380 340 0 0 {name=l81 lab=VCC}
N 1340 400 1320 400 {lab=VCC}
C {lab_pin.sym} 1320 400 0 0 {name=l82 lab=VCC}
N 1380 400 1420 400 {lab=VCC}
C {lab_pin.sym} 1420 400 0 1 {name=l83 lab=VCC}
N 1380 430 1380 470 {lab=VCC}
C {lab_pin.sym} 1380 470 0 1 {name=l84 lab=VCC}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 400 0 0 {name=MSBIN l=3u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1580 370 1580 340 {lab=VCC}
C {lab_pin.sym} 1580 340 0 0 {name=l85 lab=VCC}
N 1540 400 1520 400 {lab=PG}
C {lab_pin.sym} 1520 400 0 0 {name=l86 lab=PG}
N 1580 400 1620 400 {lab=VCC}
C {lab_pin.sym} 1620 400 0 1 {name=l87 lab=VCC}
N 1580 430 1580 470 {lab=S3}
C {lab_pin.sym} 1580 470 0 1 {name=l88 lab=S3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 400 0 0 {name=MSBOUT l=3u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1740 370 1740 340 {lab=VCC}
C {lab_pin.sym} 1740 340 0 0 {name=l89 lab=VCC}
N 1700 400 1680 400 {lab=PG}
C {lab_pin.sym} 1680 400 0 0 {name=l90 lab=PG}
N 1740 400 1780 400 {lab=VCC}
C {lab_pin.sym} 1780 400 0 1 {name=l91 lab=VCC}
N 1740 430 1740 470 {lab=S4}
C {lab_pin.sym} 1740 470 0 1 {name=l92 lab=S4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 400 0 0 {name=MSBD[1:0] l=3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1900 370 1900 340 {lab=VCC}
C {lab_pin.sym} 1900 340 0 0 {name=l93 lab=VCC}
N 1860 400 1840 400 {lab=VCC}
C {lab_pin.sym} 1840 400 0 0 {name=l94 lab=VCC}
N 1900 400 1940 400 {lab=VCC}
C {lab_pin.sym} 1940 400 0 1 {name=l95 lab=VCC}
N 1900 430 1900 470 {lab=VCC}
C {lab_pin.sym} 1900 470 0 1 {name=l96 lab=VCC}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MVIN l=3u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 570 20 540 {lab=VCC}
C {lab_pin.sym} 20 540 0 0 {name=l97 lab=VCC}
N -20 600 -40 600 {lab=PD}
C {lab_pin.sym} -40 600 0 0 {name=l98 lab=PD}
N 20 600 60 600 {lab=VCC}
C {lab_pin.sym} 60 600 0 1 {name=l99 lab=VCC}
N 20 630 20 670 {lab=PD}
C {lab_pin.sym} 20 670 0 1 {name=l100 lab=PD}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 600 0 0 {name=MVOUT l=3u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 180 570 180 540 {lab=VCC}
C {lab_pin.sym} 180 540 0 0 {name=l101 lab=VCC}
N 140 600 120 600 {lab=PD}
C {lab_pin.sym} 120 600 0 0 {name=l102 lab=PD}
N 180 600 220 600 {lab=VCC}
C {lab_pin.sym} 220 600 0 1 {name=l103 lab=VCC}
N 180 630 180 670 {lab=X}
C {lab_pin.sym} 180 670 0 1 {name=l104 lab=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 600 0 0 {name=MVD[1:0] l=3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 340 570 340 540 {lab=VCC}
C {lab_pin.sym} 340 540 0 0 {name=l105 lab=VCC}
N 300 600 280 600 {lab=VCC}
C {lab_pin.sym} 280 600 0 0 {name=l106 lab=VCC}
N 340 600 380 600 {lab=VCC}
C {lab_pin.sym} 380 600 0 1 {name=l107 lab=VCC}
N 340 630 340 670 {lab=VCC}
C {lab_pin.sym} 340 670 0 1 {name=l108 lab=VCC}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=MTV1IN l=3u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 540 570 540 540 {lab=VCC}
C {lab_pin.sym} 540 540 0 0 {name=l109 lab=VCC}
N 500 600 480 600 {lab=PD}
C {lab_pin.sym} 480 600 0 0 {name=l110 lab=PD}
N 540 600 580 600 {lab=VCC}
C {lab_pin.sym} 580 600 0 1 {name=l111 lab=VCC}
N 540 630 540 670 {lab=T1}
C {lab_pin.sym} 540 670 0 1 {name=l112 lab=T1}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 600 0 0 {name=MTV1OUT l=3u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 700 570 700 540 {lab=VCC}
C {lab_pin.sym} 700 540 0 0 {name=l113 lab=VCC}
N 660 600 640 600 {lab=PD}
C {lab_pin.sym} 640 600 0 0 {name=l114 lab=PD}
N 700 600 740 600 {lab=VCC}
C {lab_pin.sym} 740 600 0 1 {name=l115 lab=VCC}
N 700 630 700 670 {lab=T2}
C {lab_pin.sym} 700 670 0 1 {name=l116 lab=T2}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 600 0 0 {name=MTV1D[1:0] l=3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 860 570 860 540 {lab=VCC}
C {lab_pin.sym} 860 540 0 0 {name=l117 lab=VCC}
N 820 600 800 600 {lab=VCC}
C {lab_pin.sym} 800 600 0 0 {name=l118 lab=VCC}
N 860 600 900 600 {lab=VCC}
C {lab_pin.sym} 900 600 0 1 {name=l119 lab=VCC}
N 860 630 860 670 {lab=VCC}
C {lab_pin.sym} 860 670 0 1 {name=l120 lab=VCC}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 600 0 0 {name=MTV2IN l=3u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1060 570 1060 540 {lab=VCC}
C {lab_pin.sym} 1060 540 0 0 {name=l121 lab=VCC}
N 1020 600 1000 600 {lab=PD}
C {lab_pin.sym} 1000 600 0 0 {name=l122 lab=PD}
N 1060 600 1100 600 {lab=VCC}
C {lab_pin.sym} 1100 600 0 1 {name=l123 lab=VCC}
N 1060 630 1060 670 {lab=T3}
C {lab_pin.sym} 1060 670 0 1 {name=l124 lab=T3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MTV2OUT l=3u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 570 1220 540 {lab=VCC}
C {lab_pin.sym} 1220 540 0 0 {name=l125 lab=VCC}
N 1180 600 1160 600 {lab=PD}
C {lab_pin.sym} 1160 600 0 0 {name=l126 lab=PD}
N 1220 600 1260 600 {lab=VCC}
C {lab_pin.sym} 1260 600 0 1 {name=l127 lab=VCC}
N 1220 630 1220 670 {lab=T4}
C {lab_pin.sym} 1220 670 0 1 {name=l128 lab=T4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 600 0 0 {name=MTV2D[1:0] l=3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1380 570 1380 540 {lab=VCC}
C {lab_pin.sym} 1380 540 0 0 {name=l129 lab=VCC}
N 1340 600 1320 600 {lab=VCC}
C {lab_pin.sym} 1320 600 0 0 {name=l130 lab=VCC}
N 1380 600 1420 600 {lab=VCC}
C {lab_pin.sym} 1420 600 0 1 {name=l131 lab=VCC}
N 1380 630 1380 670 {lab=VCC}
C {lab_pin.sym} 1380 670 0 1 {name=l132 lab=VCC}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 600 0 0 {name=MTV3IN l=3u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1580 570 1580 540 {lab=VCC}
C {lab_pin.sym} 1580 540 0 0 {name=l133 lab=VCC}
N 1540 600 1520 600 {lab=PD}
C {lab_pin.sym} 1520 600 0 0 {name=l134 lab=PD}
N 1580 600 1620 600 {lab=VCC}
C {lab_pin.sym} 1620 600 0 1 {name=l135 lab=VCC}
N 1580 630 1580 670 {lab=T5}
C {lab_pin.sym} 1580 670 0 1 {name=l136 lab=T5}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 600 0 0 {name=MTV3OUT l=3u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1740 570 1740 540 {lab=VCC}
C {lab_pin.sym} 1740 540 0 0 {name=l137 lab=VCC}
N 1700 600 1680 600 {lab=PD}
C {lab_pin.sym} 1680 600 0 0 {name=l138 lab=PD}
N 1740 600 1780 600 {lab=VCC}
C {lab_pin.sym} 1780 600 0 1 {name=l139 lab=VCC}
N 1740 630 1740 670 {lab=T6}
C {lab_pin.sym} 1740 670 0 1 {name=l140 lab=T6}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 600 0 0 {name=MTV3D[1:0] l=3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1900 570 1900 540 {lab=VCC}
C {lab_pin.sym} 1900 540 0 0 {name=l141 lab=VCC}
N 1860 600 1840 600 {lab=VCC}
C {lab_pin.sym} 1840 600 0 0 {name=l142 lab=VCC}
N 1900 600 1940 600 {lab=VCC}
C {lab_pin.sym} 1940 600 0 1 {name=l143 lab=VCC}
N 1900 630 1900 670 {lab=VCC}
C {lab_pin.sym} 1900 670 0 1 {name=l144 lab=VCC}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MTP1IN l=5u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 770 20 740 {lab=VCC}
C {lab_pin.sym} 20 740 0 0 {name=l145 lab=VCC}
N -20 800 -40 800 {lab=PG}
C {lab_pin.sym} -40 800 0 0 {name=l146 lab=PG}
N 20 800 60 800 {lab=VCC}
C {lab_pin.sym} 60 800 0 1 {name=l147 lab=VCC}
N 20 830 20 870 {lab=T1}
C {lab_pin.sym} 20 870 0 1 {name=l148 lab=T1}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 800 0 0 {name=MTP1OUT l=5u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 180 770 180 740 {lab=VCC}
C {lab_pin.sym} 180 740 0 0 {name=l149 lab=VCC}
N 140 800 120 800 {lab=PG}
C {lab_pin.sym} 120 800 0 0 {name=l150 lab=PG}
N 180 800 220 800 {lab=VCC}
C {lab_pin.sym} 220 800 0 1 {name=l151 lab=VCC}
N 180 830 180 870 {lab=T2}
C {lab_pin.sym} 180 870 0 1 {name=l152 lab=T2}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 800 0 0 {name=MTP1D[1:0] l=5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 340 770 340 740 {lab=VCC}
C {lab_pin.sym} 340 740 0 0 {name=l153 lab=VCC}
N 300 800 280 800 {lab=VCC}
C {lab_pin.sym} 280 800 0 0 {name=l154 lab=VCC}
N 340 800 380 800 {lab=VCC}
C {lab_pin.sym} 380 800 0 1 {name=l155 lab=VCC}
N 340 830 340 870 {lab=VCC}
C {lab_pin.sym} 340 870 0 1 {name=l156 lab=VCC}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 800 0 0 {name=MTP2IN l=5u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 540 770 540 740 {lab=VCC}
C {lab_pin.sym} 540 740 0 0 {name=l157 lab=VCC}
N 500 800 480 800 {lab=PG}
C {lab_pin.sym} 480 800 0 0 {name=l158 lab=PG}
N 540 800 580 800 {lab=VCC}
C {lab_pin.sym} 580 800 0 1 {name=l159 lab=VCC}
N 540 830 540 870 {lab=T3}
C {lab_pin.sym} 540 870 0 1 {name=l160 lab=T3}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 800 0 0 {name=MTP2OUT l=5u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 700 770 700 740 {lab=VCC}
C {lab_pin.sym} 700 740 0 0 {name=l161 lab=VCC}
N 660 800 640 800 {lab=PG}
C {lab_pin.sym} 640 800 0 0 {name=l162 lab=PG}
N 700 800 740 800 {lab=VCC}
C {lab_pin.sym} 740 800 0 1 {name=l163 lab=VCC}
N 700 830 700 870 {lab=T4}
C {lab_pin.sym} 700 870 0 1 {name=l164 lab=T4}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 800 0 0 {name=MTP2D[1:0] l=5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 860 770 860 740 {lab=VCC}
C {lab_pin.sym} 860 740 0 0 {name=l165 lab=VCC}
N 820 800 800 800 {lab=VCC}
C {lab_pin.sym} 800 800 0 0 {name=l166 lab=VCC}
N 860 800 900 800 {lab=VCC}
C {lab_pin.sym} 900 800 0 1 {name=l167 lab=VCC}
N 860 830 860 870 {lab=VCC}
C {lab_pin.sym} 860 870 0 1 {name=l168 lab=VCC}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 800 0 0 {name=MTP3IN l=5u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1060 770 1060 740 {lab=VCC}
C {lab_pin.sym} 1060 740 0 0 {name=l169 lab=VCC}
N 1020 800 1000 800 {lab=PG}
C {lab_pin.sym} 1000 800 0 0 {name=l170 lab=PG}
N 1060 800 1100 800 {lab=VCC}
C {lab_pin.sym} 1100 800 0 1 {name=l171 lab=VCC}
N 1060 830 1060 870 {lab=T5}
C {lab_pin.sym} 1060 870 0 1 {name=l172 lab=T5}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MTP3OUT l=5u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 770 1220 740 {lab=VCC}
C {lab_pin.sym} 1220 740 0 0 {name=l173 lab=VCC}
N 1180 800 1160 800 {lab=PG}
C {lab_pin.sym} 1160 800 0 0 {name=l174 lab=PG}
N 1220 800 1260 800 {lab=VCC}
C {lab_pin.sym} 1260 800 0 1 {name=l175 lab=VCC}
N 1220 830 1220 870 {lab=T6}
C {lab_pin.sym} 1220 870 0 1 {name=l176 lab=T6}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 800 0 0 {name=MTP3D[1:0] l=5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1380 770 1380 740 {lab=VCC}
C {lab_pin.sym} 1380 740 0 0 {name=l177 lab=VCC}
N 1340 800 1320 800 {lab=VCC}
C {lab_pin.sym} 1320 800 0 0 {name=l178 lab=VCC}
N 1380 800 1420 800 {lab=VCC}
C {lab_pin.sym} 1420 800 0 1 {name=l179 lab=VCC}
N 1380 830 1380 870 {lab=VCC}
C {lab_pin.sym} 1380 870 0 1 {name=l180 lab=VCC}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 800 0 0 {name=MZPIN l=5u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1580 770 1580 740 {lab=VCC}
C {lab_pin.sym} 1580 740 0 0 {name=l181 lab=VCC}
N 1540 800 1520 800 {lab=PG}
C {lab_pin.sym} 1520 800 0 0 {name=l182 lab=PG}
N 1580 800 1620 800 {lab=VCC}
C {lab_pin.sym} 1620 800 0 1 {name=l183 lab=VCC}
N 1580 830 1580 870 {lab=ZN}
C {lab_pin.sym} 1580 870 0 1 {name=l184 lab=ZN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 800 0 0 {name=MZPOUT l=5u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1740 770 1740 740 {lab=VCC}
C {lab_pin.sym} 1740 740 0 0 {name=l185 lab=VCC}
N 1700 800 1680 800 {lab=PG}
C {lab_pin.sym} 1680 800 0 0 {name=l186 lab=PG}
N 1740 800 1780 800 {lab=VCC}
C {lab_pin.sym} 1780 800 0 1 {name=l187 lab=VCC}
N 1740 830 1740 870 {lab=VCC}
C {lab_pin.sym} 1740 870 0 1 {name=l188 lab=VCC}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 800 0 0 {name=MZPD[1:0] l=5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1900 770 1900 740 {lab=VCC}
C {lab_pin.sym} 1900 740 0 0 {name=l189 lab=VCC}
N 1860 800 1840 800 {lab=VCC}
C {lab_pin.sym} 1840 800 0 0 {name=l190 lab=VCC}
N 1900 800 1940 800 {lab=VCC}
C {lab_pin.sym} 1940 800 0 1 {name=l191 lab=VCC}
N 1900 830 1900 870 {lab=VCC}
C {lab_pin.sym} 1900 870 0 1 {name=l192 lab=VCC}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MYIN l=2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 970 20 940 {lab=PD}
C {lab_pin.sym} 20 940 0 0 {name=l193 lab=PD}
N -20 1000 -40 1000 {lab=NG}
C {lab_pin.sym} -40 1000 0 0 {name=l194 lab=NG}
N 20 1000 60 1000 {lab=GND}
C {lab_pin.sym} 60 1000 0 1 {name=l195 lab=GND}
N 20 1030 20 1070 {lab=ZN}
C {lab_pin.sym} 20 1070 0 1 {name=l196 lab=ZN}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1000 0 0 {name=MYOUT l=2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 180 970 180 940 {lab=PD}
C {lab_pin.sym} 180 940 0 0 {name=l197 lab=PD}
N 140 1000 120 1000 {lab=NG}
C {lab_pin.sym} 120 1000 0 0 {name=l198 lab=NG}
N 180 1000 220 1000 {lab=GND}
C {lab_pin.sym} 220 1000 0 1 {name=l199 lab=GND}
N 180 1030 180 1070 {lab=ZN}
C {lab_pin.sym} 180 1070 0 1 {name=l200 lab=ZN}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1000 0 0 {name=MYD[1:0] l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 340 970 340 940 {lab=ZN}
C {lab_pin.sym} 340 940 0 0 {name=l201 lab=ZN}
N 300 1000 280 1000 {lab=ZN}
C {lab_pin.sym} 280 1000 0 0 {name=l202 lab=ZN}
N 340 1000 380 1000 {lab=GND}
C {lab_pin.sym} 380 1000 0 1 {name=l203 lab=GND}
N 340 1030 340 1070 {lab=ZN}
C {lab_pin.sym} 340 1070 0 1 {name=l204 lab=ZN}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1000 0 0 {name=MZIN l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 540 970 540 940 {lab=ZN}
C {lab_pin.sym} 540 940 0 0 {name=l205 lab=ZN}
N 500 1000 480 1000 {lab=ZN}
C {lab_pin.sym} 480 1000 0 0 {name=l206 lab=ZN}
N 540 1000 580 1000 {lab=GND}
C {lab_pin.sym} 580 1000 0 1 {name=l207 lab=GND}
N 540 1030 540 1070 {lab=GND}
C {lab_pin.sym} 540 1070 0 1 {name=l208 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1000 0 0 {name=MZOUT l=2u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
N 700 970 700 940 {lab=ZC}
C {lab_pin.sym} 700 940 0 0 {name=l209 lab=ZC}
N 660 1000 640 1000 {lab=ZN}
C {lab_pin.sym} 640 1000 0 0 {name=l210 lab=ZN}
N 700 1000 740 1000 {lab=GND}
C {lab_pin.sym} 740 1000 0 1 {name=l211 lab=GND}
N 700 1030 700 1070 {lab=GND}
C {lab_pin.sym} 700 1070 0 1 {name=l212 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1000 0 0 {name=MZD[1:0] l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 860 970 860 940 {lab=GND}
C {lab_pin.sym} 860 940 0 0 {name=l213 lab=GND}
N 820 1000 800 1000 {lab=GND}
C {lab_pin.sym} 800 1000 0 0 {name=l214 lab=GND}
N 860 1000 900 1000 {lab=GND}
C {lab_pin.sym} 900 1000 0 1 {name=l215 lab=GND}
N 860 1030 860 1070 {lab=GND}
C {lab_pin.sym} 860 1070 0 1 {name=l216 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1000 0 0 {name=MZCIN l=2u w=43.6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1060 970 1060 940 {lab=ZERO}
C {lab_pin.sym} 1060 940 0 0 {name=l217 lab=ZERO}
N 1020 1000 1000 1000 {lab=NG}
C {lab_pin.sym} 1000 1000 0 0 {name=l218 lab=NG}
N 1060 1000 1100 1000 {lab=GND}
C {lab_pin.sym} 1100 1000 0 1 {name=l219 lab=GND}
N 1060 1030 1060 1070 {lab=ZC}
C {lab_pin.sym} 1060 1070 0 1 {name=l220 lab=ZC}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MZCOUT l=2u w=43.6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 970 1220 940 {lab=ZERO}
C {lab_pin.sym} 1220 940 0 0 {name=l221 lab=ZERO}
N 1180 1000 1160 1000 {lab=NG}
C {lab_pin.sym} 1160 1000 0 0 {name=l222 lab=NG}
N 1220 1000 1260 1000 {lab=GND}
C {lab_pin.sym} 1260 1000 0 1 {name=l223 lab=GND}
N 1220 1030 1220 1070 {lab=ZC}
C {lab_pin.sym} 1220 1070 0 1 {name=l224 lab=ZC}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1000 0 0 {name=MZCD[1:0] l=2u w=5.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1380 970 1380 940 {lab=ZC}
C {lab_pin.sym} 1380 940 0 0 {name=l225 lab=ZC}
N 1340 1000 1320 1000 {lab=ZC}
C {lab_pin.sym} 1320 1000 0 0 {name=l226 lab=ZC}
N 1380 1000 1420 1000 {lab=GND}
C {lab_pin.sym} 1420 1000 0 1 {name=l227 lab=GND}
N 1380 1030 1380 1070 {lab=ZC}
C {lab_pin.sym} 1380 1070 0 1 {name=l228 lab=ZC}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MKIN l=2.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 1170 20 1140 {lab=CC}
C {lab_pin.sym} 20 1140 0 0 {name=l229 lab=CC}
N -20 1200 -40 1200 {lab=ZN}
C {lab_pin.sym} -40 1200 0 0 {name=l230 lab=ZN}
N 20 1200 60 1200 {lab=GND}
C {lab_pin.sym} 60 1200 0 1 {name=l231 lab=GND}
N 20 1230 20 1270 {lab=GND}
C {lab_pin.sym} 20 1270 0 1 {name=l232 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1200 0 0 {name=MKOUT l=2.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 180 1170 180 1140 {lab=CC}
C {lab_pin.sym} 180 1140 0 0 {name=l233 lab=CC}
N 140 1200 120 1200 {lab=ZN}
C {lab_pin.sym} 120 1200 0 0 {name=l234 lab=ZN}
N 180 1200 220 1200 {lab=GND}
C {lab_pin.sym} 220 1200 0 1 {name=l235 lab=GND}
N 180 1230 180 1270 {lab=GND}
C {lab_pin.sym} 180 1270 0 1 {name=l236 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1200 0 0 {name=MKD[1:0] l=2.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 340 1170 340 1140 {lab=GND}
C {lab_pin.sym} 340 1140 0 0 {name=l237 lab=GND}
N 300 1200 280 1200 {lab=GND}
C {lab_pin.sym} 280 1200 0 0 {name=l238 lab=GND}
N 340 1200 380 1200 {lab=GND}
C {lab_pin.sym} 380 1200 0 1 {name=l239 lab=GND}
N 340 1230 340 1270 {lab=GND}
C {lab_pin.sym} 340 1270 0 1 {name=l240 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1200 0 0 {name=MKCIN l=2u w=10.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 540 1170 540 1140 {lab=COMP}
C {lab_pin.sym} 540 1140 0 0 {name=l241 lab=COMP}
N 500 1200 480 1200 {lab=NG}
C {lab_pin.sym} 480 1200 0 0 {name=l242 lab=NG}
N 540 1200 580 1200 {lab=GND}
C {lab_pin.sym} 580 1200 0 1 {name=l243 lab=GND}
N 540 1230 540 1270 {lab=CC}
C {lab_pin.sym} 540 1270 0 1 {name=l244 lab=CC}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1200 0 0 {name=MKCOUT l=2u w=10.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 700 1170 700 1140 {lab=COMP}
C {lab_pin.sym} 700 1140 0 0 {name=l245 lab=COMP}
N 660 1200 640 1200 {lab=NG}
C {lab_pin.sym} 640 1200 0 0 {name=l246 lab=NG}
N 700 1200 740 1200 {lab=GND}
C {lab_pin.sym} 740 1200 0 1 {name=l247 lab=GND}
N 700 1230 700 1270 {lab=CC}
C {lab_pin.sym} 700 1270 0 1 {name=l248 lab=CC}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1200 0 0 {name=MKCD[1:0] l=2u w=2.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 860 1170 860 1140 {lab=CC}
C {lab_pin.sym} 860 1140 0 0 {name=l249 lab=CC}
N 820 1200 800 1200 {lab=CC}
C {lab_pin.sym} 800 1200 0 0 {name=l250 lab=CC}
N 860 1200 900 1200 {lab=GND}
C {lab_pin.sym} 900 1200 0 1 {name=l251 lab=GND}
N 860 1230 860 1270 {lab=CC}
C {lab_pin.sym} 860 1270 0 1 {name=l252 lab=CC}
C {iopin.sym} -240 -160 0 0 {name=p0 lab=S1}
C {iopin.sym} -240 -130 0 0 {name=p1 lab=S2}
C {iopin.sym} -240 -100 0 0 {name=p2 lab=S3}
C {iopin.sym} -240 -70 0 0 {name=p3 lab=S4}
C {iopin.sym} -240 -40 0 0 {name=p4 lab=S5}
C {iopin.sym} -240 -10 0 0 {name=p5 lab=T1}
C {iopin.sym} -240 20 0 0 {name=p6 lab=T2}
C {iopin.sym} -240 50 0 0 {name=p7 lab=T3}
C {iopin.sym} -240 80 0 0 {name=p8 lab=T4}
C {iopin.sym} -240 110 0 0 {name=p9 lab=T5}
C {iopin.sym} -240 140 0 0 {name=p10 lab=T6}
C {iopin.sym} -240 170 0 0 {name=p11 lab=ZERO}
C {iopin.sym} -240 200 0 0 {name=p12 lab=COMP}
C {iopin.sym} -240 230 0 0 {name=p13 lab=VCC}
C {iopin.sym} -240 260 0 0 {name=p14 lab=GND}
