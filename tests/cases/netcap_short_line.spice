* a capacitor line with no value
.subckt cell INA GND
Cw0 INA GND
.ends cell
