v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XBIAS"
}
V {}
S {}
E {}
L 4 -100 -160 100 -160 {}
L 4 -100 160 100 160 {}
L 4 -100 -160 -100 160 {}
L 4 100 -160 100 160 {}
L 4 0 -180 0 -160 {}
L 4 0 160 0 180 {}
L 4 -120 -120 -100 -120 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 -120 80 -100 80 {}
L 4 -120 120 -100 120 {}
L 4 100 -100 120 -100 {}
L 4 100 -60 120 -60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 100 60 120 60 {}
L 4 100 100 120 100 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=S1 dir=inout}
B 5 -122.5 -82.5 -117.5 -77.5 {name=S2 dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=S3 dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=S4 dir=inout}
B 5 -122.5 37.5 -117.5 42.5 {name=S5 dir=inout}
B 5 117.5 -102.5 122.5 -97.5 {name=T1 dir=inout}
B 5 117.5 -62.5 122.5 -57.5 {name=T2 dir=inout}
B 5 117.5 -22.5 122.5 -17.5 {name=T3 dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=T4 dir=inout}
B 5 117.5 57.5 122.5 62.5 {name=T5 dir=inout}
B 5 117.5 97.5 122.5 102.5 {name=T6 dir=inout}
B 5 -122.5 77.5 -117.5 82.5 {name=ZERO dir=inout}
B 5 -122.5 117.5 -117.5 122.5 {name=COMP dir=inout}
B 5 -2.5 -182.5 2.5 -177.5 {name=VCC dir=inout}
B 5 -2.5 177.5 2.5 182.5 {name=GND dir=inout}
T {S1} -95 -126 0 0 0.2 0.2 {}
T {S2} -95 -86 0 0 0.2 0.2 {}
T {S3} -95 -46 0 0 0.2 0.2 {}
T {S4} -95 -6 0 0 0.2 0.2 {}
T {S5} -95 34 0 0 0.2 0.2 {}
T {ZERO} -95 74 0 0 0.2 0.2 {}
T {COMP} -95 114 0 0 0.2 0.2 {}
T {T1} 95 -106 0 1 0.2 0.2 {}
T {T2} 95 -66 0 1 0.2 0.2 {}
T {T3} 95 -26 0 1 0.2 0.2 {}
T {T4} 95 14 0 1 0.2 0.2 {}
T {T5} 95 54 0 1 0.2 0.2 {}
T {T6} 95 94 0 1 0.2 0.2 {}
T {VCC} 5 -156 0 0 0.2 0.2 {}
T {GND} 5 144 0 0 0.2 0.2 {}
T {@symname} -40 -20 0 0 0.25 0.25 {}
T {@name} 105 -175 0 0 0.2 0.2 {}
