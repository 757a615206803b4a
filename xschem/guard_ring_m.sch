v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Closed ptap ring on the substrate. Magic reads the ring as a substrate tie, so the cell holds no device.} -200 -120 0 0 0.3 0.3 {}
C {iopin.sym} -180 -40 0 0 {name=p1 lab=SUB}
