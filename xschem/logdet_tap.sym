v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XTAP"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=INA dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=INB dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=SUM dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=VCC dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=IREF dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=GND dir=inout}
T {INA} -75 -46 0 0 0.2 0.2 {}
T {INB} -75 -26 0 0 0.2 0.2 {}
T {SUM} 75 -6 0 1 0.2 0.2 {}
T {VCC} 5 -56 0 0 0.2 0.2 {}
T {IREF} -75 34 0 0 0.2 0.2 {}
T {GND} 5 44 0 0 0.2 0.2 {}
T {@symname} -40 -20 0 0 0.25 0.25 {}
T {@name} 85 -75 0 0 0.2 0.2 {}
