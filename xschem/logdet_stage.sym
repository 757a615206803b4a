v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XSTAGE"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -40 -80 -40 -60 {}
L 4 40 -80 40 -60 {}
L 4 -40 60 -40 80 {}
L 4 40 60 40 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=INA dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=INB dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=OUTA dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=OUTB dir=inout}
B 5 -42.5 77.5 -37.5 82.5 {name=VB dir=inout}
B 5 37.5 77.5 42.5 82.5 {name=IREF dir=inout}
B 5 -42.5 -82.5 -37.5 -77.5 {name=VCC dir=inout}
B 5 37.5 -82.5 42.5 -77.5 {name=GND dir=inout}
T {INA} -75 -26 0 0 0.2 0.2 {}
T {INB} -75 14 0 0 0.2 0.2 {}
T {OUTA} 75 -26 0 1 0.2 0.2 {}
T {OUTB} 75 14 0 1 0.2 0.2 {}
T {VB} -35 44 0 0 0.2 0.2 {}
T {IREF} 35 44 0 1 0.2 0.2 {}
T {VCC} -35 -56 0 0 0.2 0.2 {}
T {GND} 35 -56 0 1 0.2 0.2 {}
T {@symname} -40 -6 0 0 0.25 0.25 {}
T {@name} 85 -75 0 0 0.2 0.2 {}
