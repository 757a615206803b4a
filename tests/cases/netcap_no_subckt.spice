* capacitors outside any subcircuit
Cw0 INA GND 1.5e-15
