* a capacitor whose value is not a number
.subckt cell INA GND
Cw0 INA GND 1.5e-15
Cw1 INA GND twelve
.ends cell
