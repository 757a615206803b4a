* a negative capacitance
.subckt cell INA GND
Cw0 INA GND -1.5e-15
.ends cell
